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

// index_1 is the related slew and index_2 the constrained slew, in ns. A
// one-axis table (min_pulse_width) has no index_2 and one value a row.
struct WrittenTable {
    std::string constraint;          // the description's name
    std::string table;               // rise_constraint or fall_constraint
    bool one_axis = false;
    bool written = false;
    std::string reason;              // why a table was left out
    std::vector<std::string> histories;   // searched in: held, changed, or none on a pulse width
    Table pass_fail;                 // from the results
    Table pushout;                   // from the Liberty, or from the results where left out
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

// A point of a table. A one-axis point has its one slew in both fields.
struct CheckPoint {
    std::string name;
    double related = 0.0;
    double constrained = 0.0;
    bool one_axis = false;
};

// "(related, constrained ns)", or "(slew ns)" on one axis
std::string point_text(const CheckPoint& point);

// CI points: the grid point of the first related and the last constrained
// slew, and the point at 30% of the last related and 70% of the last
// constrained interval
std::vector<CheckPoint> check_points(const std::vector<double>& related_index,
                                     const std::vector<double>& constrained_index);

// CI points of a one-axis table: its first index and 30% of its last interval
std::vector<CheckPoint> one_axis_check_points(const std::vector<double>& index);

// Every grid point, then the centre of every grid cell
std::vector<CheckPoint> full_points(const std::vector<double>& related_index,
                                    const std::vector<double>& constrained_index);

// Every index, then the midpoint of every interval
std::vector<CheckPoint> one_axis_full_points(const std::vector<double>& index);

// A table that the search left out is probed on its grid alone, because its
// interpolation is what failed. CI takes the grid point of the first related
// and the last constrained slew, or the first index on one axis.
std::vector<CheckPoint> left_out_check_points(const std::vector<double>& related_index,
                                              const std::vector<double>& constrained_index);
std::vector<CheckPoint> one_axis_left_out_check_points(const std::vector<double>& index);

// Every grid point of a table left out, and no centre
std::vector<CheckPoint> left_out_full_points(const std::vector<double>& related_index,
                                             const std::vector<double>& constrained_index);
std::vector<CheckPoint> one_axis_left_out_full_points(const std::vector<double>& index);

// The value that a table holds at one of its own grid points, read as it
// stands; a point off the grid is an error
double grid_value(const Table& table, const CheckPoint& point);

// The linear value of a one-axis table inside its index
double linear(const Table& table, double x);

// The table's value at a point: bilinear, or linear on one axis
double value_at(const Table& table, const CheckPoint& point);

// A constraint table group read through its lu_table_template, whatever the
// order of the template's variables
Table liberty_constraint_table(const liberty::Group& library, const liberty::Group& table,
                               const std::string& where);

// A one-axis min_pulse_width table on related_pin_transition
Table liberty_pulse_table(const liberty::Group& library, const liberty::Group& table, const std::string& where);

WrittenCell read_written(const CellDescription& cell, const liberty::Group& library, const nlohmann::json& results,
                         const std::string& liberty_name, const std::string& results_name);

WrittenCell load_written(const CellDescription& cell, const std::string& liberty_path,
                         const std::string& results_path);

}  // namespace nodelle::recheck
