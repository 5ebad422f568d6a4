// ---------------------------------------------------------------------------
// written.h  written constraint tables and their check points
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/description.h"
#include "characterise/table.h"
#include "liberty/liberty.h"

namespace nodelle::recheck {

// index_1 is the related slew and index_2 the constrained slew, in ns
struct WrittenTable {
    std::string constraint;          // the description's name
    std::string table;               // rise_constraint or fall_constraint
    bool written = false;
    std::string reason;              // why a table was left out
    Table pass_fail;                 // from the results
    Table pushout;                   // from the Liberty
};

// A Liberty table that the recheck has no probe for
struct UncheckedTable {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string table;
};

struct WrittenCell {
    std::vector<WrittenTable> tables;
    std::vector<UncheckedTable> unchecked;
};

// The grid point of the first related and the last constrained slew, and the
// point at 30% of the last related and 70% of the last constrained interval
struct CheckPoint {
    std::string name;
    double related = 0.0;
    double constrained = 0.0;
};

std::vector<CheckPoint> check_points(const std::vector<double>& related_index,
                                     const std::vector<double>& constrained_index);

// A constraint table group read through its lu_table_template, whatever the
// order of the template's variables
Table liberty_constraint_table(const liberty::Group& library, const liberty::Group& table,
                               const std::string& where);

WrittenCell read_written(const CellDescription& cell, const liberty::Group& library, const nlohmann::json& results,
                         const std::string& liberty_name, const std::string& results_name);

WrittenCell load_written(const CellDescription& cell, const std::string& liberty_path,
                         const std::string& results_path);

}  // namespace nodelle::recheck
