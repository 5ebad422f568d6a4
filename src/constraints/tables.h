// ---------------------------------------------------------------------------
// tables.h  constraint tables over states and points
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/description.h"
#include "constraints/refine.h"
#include "constraints/search.h"
#include "corner/corner.h"
#include "spice/deck.h"
#include "spice/runner.h"

namespace nodelle::constraints {

// A searched value at one point, largest over the states and histories
struct Largest {
    double value = 0.0;                      // ns
    std::string state;
    std::string history;                     // held, changed, or none on a pulse width
};

// One state's value in one history
struct Candidate {
    std::string state;
    std::string history;
    double value = 0.0;
};

// The largest of several states' values; the first wins a tie
Largest largest_over_states(const std::vector<Candidate>& values);

// The largest value of each history
std::map<std::string, double> largest_by_history(const std::vector<Candidate>& values);

// A centre of the final grid, searched and held against the grid's
// bilinear (one axis: linear) value
struct CheckPoint {
    double related = 0.0;                    // ns
    double constrained = 0.0;                // ns, 0 on a one-axis table
    Largest pass_fail;
    Largest pushout;
    double interpolated_pass_fail = 0.0;     // ns
    double interpolated_pushout = 0.0;
    std::size_t transients = 0;              // every state
};

// Every point searched in every round, largest over the states
struct SearchedPoint {
    double related = 0.0;                    // ns
    double constrained = 0.0;
    Largest pass_fail;
    Largest pushout;
    std::map<std::string, std::pair<double, double>> by_history;   // pass-fail and pushout, ns
    std::size_t transients = 0;              // every state
    int round = 0;                           // the grid it was searched for
    PointRole role = PointRole::grid;
};

struct StateRun {
    std::string state;
    std::string history;
    std::size_t transients = 0;
    std::size_t decks = 0;                   // model loads
    double cpu_seconds = 0.0;
    bool cached = true;                      // every deck came from the cache
};

struct ConstraintTable {
    std::string constraint;                  // the description's name
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string table;                       // rise_constraint, fall_constraint
    std::vector<std::string> variables;      // the kit template's, in index order
    std::vector<double> kit_related_index;   // ns, the grid the search started from
    std::vector<double> kit_constrained_index;
    std::vector<double> related_index;       // ns, the refined grid
    std::vector<double> constrained_index;   // empty on a one-axis table (a pulse width)
    std::vector<std::vector<Largest>> pass_fail;   // [related][constrained], one column on one axis
    std::vector<std::vector<Largest>> pushout;
    std::vector<std::string> histories;      // searched, in the description's order
    // the largest over states within each history, per grid point
    std::map<std::string, std::vector<std::vector<double>>> history_pass_fail;
    std::map<std::string, std::vector<std::vector<double>>> history_pushout;
    std::vector<std::vector<std::size_t>> transients_at;   // every state, per grid point
    std::vector<CheckPoint> checks;          // centres of the refined grid
    std::vector<SearchedPoint> points;
    std::vector<StateRun> states;
    int rounds = 0;
    double worst_miss = 0.0;                 // ps, the largest |searched - interpolated| at the centres
    bool refined = false;                    // every centre within refine_bound
    std::string worst_where;
    bool written = false;
    bool committed = false;                  // read from the committed results, not searched in this run
    std::string reason;                      // why a table is left out
    double time_unit = 1e-9;                 // seconds per library time unit

    bool one_axis() const { return constrained_index.empty(); }
    std::size_t transients() const;
    double cpu_seconds() const;
    std::vector<std::vector<double>> values(bool pushout_column) const;
};

// A refined table is written once every centre of its final grid lies within
// the 3 ps class bound less the search resolution of its interpolated value,
// which the recheck at +3 and -3 ps can then confirm. Refinement itself splits
// at 1.5 ps (refine_bound).
constexpr double write_bound = 2.5e-12;      // s

// Values are decimals read back from the deck and the library unit, so a sum
// or difference that is exactly at a bound can land an ulp past it; the
// comparisons against the bounds allow this much.
constexpr double rounding = 1e-18;           // s

// One table under refinement: its states, the refiner and what each state
// found at each point. Each round searches the refiner's needed points in one
// deck a state.
struct TableWork {
    ConstraintTable table;
    const ConstraintDescription* constraint = nullptr;
    std::vector<const ConstraintState*> states;   // one a state and history
    std::vector<std::string> histories;           // beside states
    std::unique_ptr<TableRefiner> refiner;
    std::vector<std::map<TablePoint, PointResult>> found;    // per state, in s
    std::vector<double> known_related;       // the last grid searched whole
    std::vector<double> known_constrained;

    // the round in flight
    std::vector<SearchDeck> decks;           // one a state
    std::vector<std::pair<TablePoint, PointRole>> deck_points;
};

std::vector<TableWork> plan_tables(const CellDescription& cell, const Corner& corner);

// The decks of the table's next round, empty once it is done. The kit grid is
// searched in a snake, each point warm-started from the one before and each
// centre from its corners; later points start from the state's last whole
// grid.
std::vector<SearchDeck>& next_decks(TableWork& work, const CellDescription& cell, const Corner& corner,
                                    const SimulationSetting& setting, const std::vector<std::string>& ports);

// Reads one round's searches, gives the refiner the largest over states and
// advances it
void take_round(TableWork& work, const std::vector<JobResult>& results);

// The refined table, its centres and whether it is written
void finish_table(TableWork& work);

// Setup and hold of one edge are one boundary seen from both sides, so at
// every point that both searched their sum is at least minus the resolution
// in either column. Throws a SearchError naming the first point that is not.
void check_setup_hold_sums(const std::string& cell, const std::vector<ConstraintTable>& tables);

nlohmann::json to_json(const ConstraintTable& table);

// The committed form of a cell's constraint tables (lib/tt/CELL.constraints.json):
// each timing group with its tables' grids, both columns, their states and
// whether each is written, without the searched points
nlohmann::json committed_json(const CellDescription& cell, const std::vector<ConstraintTable>& tables,
                              const std::string& command, const std::string& commit);

// Reads the committed tables back for a cell whose constraints CI does not
// search (Section 13.3). Every table of the description must be there, in
// the library's time unit of the corner.
std::vector<ConstraintTable> read_committed(const CellDescription& cell, const Corner& corner,
                                            const nlohmann::json& committed, const std::string& where);

// A grid point of a committed table searched again in every state and
// history. Its values either replace the committed ones there (a planted
// fault's build), or must land within again_bound of them (the CI sample).
struct Research {
    std::string constraint;
    std::string table;
    std::size_t related = 0;                 // index into the written grid
    std::size_t constrained = 0;
    bool compare = false;                    // hold to the committed values, keep them
};

constexpr double again_bound = 1e-12;        // s, twice the search resolution

// Research points as CONSTRAINT/TABLE/I or CONSTRAINT/TABLE/I/J, where an
// index may be 'last'
Research parse_research(const std::string& text);

// The point with 'last' replaced by the committed grid's last index
Research resolve_research(const Research& research, const ConstraintTable& committed);

// The states and the point of a research point, without decks
TableWork research_work(const CellDescription& cell, const ConstraintTable& committed, const Research& research);

// One deck a state for a research point, warm-started from the committed value
std::vector<SearchDeck>& research_decks(TableWork& work, const CellDescription& cell, const ConstraintTable& committed,
                                        const Research& research, const Corner& corner,
                                        const SimulationSetting& setting, const std::vector<std::string>& ports);

// Reads the research decks' searches into the work, a result a state
void take_research(TableWork& work, const std::vector<JobResult>& results);

// The research point's largest values written into the committed table, or
// held to it within again_bound, which throws a SearchError past the bound
// and otherwise returns a line for the log
std::string apply_research(ConstraintTable& committed, const Research& research, const TableWork& work);

}  // namespace nodelle::constraints
