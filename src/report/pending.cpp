// ---------------------------------------------------------------------------
// pending.cpp  the open-items list and left-out arcs
// ---------------------------------------------------------------------------
#include "report/pending.h"

#include <algorithm>
#include <set>
#include <sstream>

#include <fmt/format.h>

namespace nodelle {

namespace {

// accuracy gates, which fail CI and never stand on the list
const std::vector<std::string> gate_prefixes = {"nodelle:reference", "nodelle:arcs", "gate:"};

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.compare(0, prefix.size(), prefix) == 0;
}

}  // namespace

std::vector<PendingRow> parse_pending(const std::string& text, const std::string& file_name)
{
    std::vector<PendingRow> rows;
    std::set<std::string> keys;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        const auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '#')
            continue;
        const auto end_of_key = line.find_first_of(" \t", first);
        if (end_of_key == std::string::npos)
            throw PendingError(fmt::format("{}:{}: row '{}' has no reason", file_name, number, line));
        PendingRow row;
        row.key = line.substr(first, end_of_key - first);
        const auto reason = line.find_first_not_of(" \t", end_of_key);
        if (reason == std::string::npos)
            throw PendingError(fmt::format("{}:{}: row '{}' has no reason", file_name, number, row.key));
        row.reason = line.substr(reason);
        row.line = number;
        if (!keys.insert(row.key).second)
            throw PendingError(fmt::format("{}:{}: key {} stands twice", file_name, number, row.key));
        rows.push_back(row);
    }
    return rows;
}

void collect_results(const nlohmann::json& results, const std::string& file_name, std::vector<std::string>& written,
                     std::vector<LeftOut>& left_out)
{
    auto list = [&](const nlohmann::json& node, const char* name) -> const nlohmann::json& {
        const auto& value = node.at(name);
        if (!value.is_array())
            throw PendingError(fmt::format("{}: '{}' is not a list", file_name, name));
        return value;
    };
    try {
        const auto cell = results.at("cell").get<std::string>();
        for (const auto& arc : list(results, "arcs")) {
            const auto key = fmt::format("model:{}/{}", cell, arc.at("name").get<std::string>());
            if (arc.at("passed").get<bool>())
                written.push_back(key);
            else
                left_out.push_back({key, arc.at("worst_where").get<std::string>()});
        }
        for (const auto& constraint : list(results, "constraints")) {
            if (list(constraint, "tables").empty())
                throw PendingError(fmt::format("{}: constraint {} has no tables", file_name,
                                               constraint.at("name").get<std::string>()));
            for (const auto& table : list(constraint, "tables")) {
                const auto key = fmt::format("model:{}/{}/{}", cell, constraint.at("name").get<std::string>(),
                                             table.at("table").get<std::string>());
                if (table.at("written").get<bool>())
                    written.push_back(key);
                else
                    left_out.push_back({key, table.at("reason").get<std::string>()});
            }
        }
    } catch (const nlohmann::json::exception& error) {
        throw PendingError(fmt::format("{}: {}", file_name, error.what()));
    }
}

std::vector<std::string> check_pending(const std::vector<PendingRow>& rows, const std::vector<LeftOut>& left_out,
                                       const std::vector<std::string>& written_arcs)
{
    std::vector<std::string> problems;
    for (const auto& row : rows)
        for (const auto& prefix : gate_prefixes)
            if (starts_with(row.key, prefix))
                problems.push_back(fmt::format("line {}: {} is an accuracy gate and may not be pending", row.line,
                                               row.key));

    for (const auto& item : left_out) {
        auto found = std::find_if(rows.begin(), rows.end(), [&](const auto& row) { return row.key == item.key; });
        if (found == rows.end())
            problems.push_back(fmt::format("{} was left out of the library ({}) but has no row", item.key,
                                           item.error));
    }
    for (const auto& row : rows) {
        if (!starts_with(row.key, "model:"))
            continue;
        const bool written = std::find(written_arcs.begin(), written_arcs.end(), row.key) != written_arcs.end();
        const bool left = std::any_of(left_out.begin(), left_out.end(),
                                      [&](const auto& item) { return item.key == row.key; });
        if (written)
            problems.push_back(fmt::format("line {}: {} is written to the library, so its row must go", row.line,
                                           row.key));
        else if (!left)
            problems.push_back(fmt::format("line {}: {} names no arc that was characterised", row.line, row.key));
    }
    return problems;
}

}  // namespace nodelle
