// ---------------------------------------------------------------------------
// pending.h  the open-items list and left-out arcs
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace nodelle {

class PendingError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct PendingRow {
    std::string key;
    std::string reason;
    int line = 0;
};

std::vector<PendingRow> parse_pending(const std::string& text, const std::string& file_name);

struct LeftOut {
    std::string key;        // model:CELL/ARC
    std::string error;      // measured error, for the message
};

// The keys of one cell's results: model:CELL/ARC for a delay arc and
// model:CELL/CONSTRAINT/TABLE for a constraint table, each either written or
// left out with its measured error. A result file without its arcs or
// constraints is an error.
void collect_results(const nlohmann::json& results, const std::string& file_name, std::vector<std::string>& written,
                     std::vector<LeftOut>& left_out);

// Problems with the list: a left-out arc without its row, a model: row for
// an arc that was written, or an accuracy gate standing on the list
std::vector<std::string> check_pending(const std::vector<PendingRow>& rows, const std::vector<LeftOut>& left_out,
                                       const std::vector<std::string>& written_arcs);

}  // namespace nodelle
