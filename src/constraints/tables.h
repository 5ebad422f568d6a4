// ---------------------------------------------------------------------------
// tables.h  constraint tables over states and points
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/description.h"
#include "constraints/search.h"
#include "corner/corner.h"
#include "spice/deck.h"
#include "spice/runner.h"

namespace nodelle::constraints {

// A searched value at one point, largest over the states
struct Largest {
    double value = 0.0;                      // ns
    std::string state;
};

// The larger of several states' values; the first wins a tie
Largest largest_over_states(const std::vector<std::pair<std::string, double>>& values);

// Points between the grid points, where the table's bilinear value is held
// against a search: every grid cell's centre, and the point at 30% of the
// last related and 70% of the last constrained interval
struct CheckPoint {
    double related = 0.0;                    // ns
    double constrained = 0.0;
    Largest pass_fail;
    Largest pushout;
    double interpolated_pass_fail = 0.0;     // ns
    double interpolated_pushout = 0.0;
    std::size_t transients = 0;              // every state
};

struct StateRun {
    std::string state;
    std::vector<PointResult> points;         // grid points, then check points
    std::size_t transients = 0;
    double cpu_seconds = 0.0;
    bool cached = false;
};

struct ConstraintTable {
    std::string constraint;                  // the description's name
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string table;                       // rise_constraint, fall_constraint
    std::vector<std::string> variables;      // the kit template's, in index order
    std::vector<double> related_index;       // ns
    std::vector<double> constrained_index;
    std::vector<std::vector<Largest>> pass_fail;   // [related][constrained]
    std::vector<std::vector<Largest>> pushout;
    std::vector<std::vector<std::size_t>> transients_at;   // every state, per grid point
    std::vector<CheckPoint> checks;
    std::vector<StateRun> states;
    double worst_miss = 0.0;                 // ps, largest |searched - bilinear| at the check points
    std::string worst_where;
    bool written = false;
    std::string reason;                      // why a table is left out
    double time_unit = 1e-9;                 // seconds per library time unit

    std::size_t transients() const;
    double cpu_seconds() const;
    std::vector<std::vector<double>> values(bool pushout_column) const;
};

// bound between the bilinear value and a search at a check point: the 3 ps
// class bound less the search resolution
constexpr double check_bound = 2.5e-12;      // s

// Values are decimals read back from the deck and the library unit, so a sum
// or difference that is exactly at a bound can land an ulp past it; the
// comparisons against the bounds allow this much.
constexpr double rounding = 1e-18;           // s

// The searched points of one table: the kit grid in a snake, each point
// warm-started from the one before, then the check points
struct TablePlan {
    ConstraintTable table;
    std::vector<SearchPoint> points;
    std::vector<const ConstraintState*> states;
    std::vector<SearchDeck> decks;           // one a state
};

std::vector<TablePlan> plan_tables(const CellDescription& cell, const Corner& corner,
                                   const SimulationSetting& setting, const std::vector<std::string>& ports);

// Reads one plan's searches into its table: largest over states, the check
// points against bilinear interpolation, and whether the table is written
void finish_table(TablePlan& plan, const std::vector<JobResult>& results);

// Setup and hold of one edge are one boundary seen from both sides, so at
// every point that both searched their sum is at least minus the resolution
// in either column. Throws a SearchError naming the first point that is not.
void check_setup_hold_sums(const std::string& cell, const std::vector<ConstraintTable>& tables);

nlohmann::json to_json(const ConstraintTable& table);

}  // namespace nodelle::constraints
