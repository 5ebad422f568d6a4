// ---------------------------------------------------------------------------
// tables.h  constraint tables over states and points
// ---------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <limits>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/description.h"
#include "characterise/grid_refiner.h"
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

// (related, constrained) in the library's time unit; a one-axis table (a pulse
// width) keeps constrained at 0
using TablePoint = GridPoint;

enum class PointRole { grid, centre, edge };

// A centre or edge midpoint checked by probes at its interpolated value plus
// and minus check_margin in every state and history still searched. A failing
// centre of a table left out at its limits is searched as well, for its miss.
struct CentreCheck {
    double related = 0.0;                    // ns
    double constrained = 0.0;                // ns, 0 on a one-axis table
    PointRole role = PointRole::centre;
    int round = 0;
    double interpolated_pass_fail = 0.0;     // ns
    double interpolated_pushout = 0.0;
    bool passed = false;
    std::string detail;
    std::size_t transients = 0;              // every state
    bool final = false;                      // a centre of the final grid
    bool searched = false;
    Largest pass_fail;                       // searched, where searched
    Largest pushout;
};

// A history left out of a table's later rounds, because it lay more than
// drop_margin below the other at every point of the first round in both columns
struct HistoryDrop {
    std::string history;                     // held or changed
    double margin = 0.0;                     // ps, the least it lay below, over the points and columns
    std::string where;                       // the column and point of that margin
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
    std::size_t search_transients = 0;       // of searched points, the kit grid's and refined ones
    std::size_t check_transients = 0;        // of centre and edge checks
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
    std::optional<HistoryDrop> dropped;      // left out after the first round
    // the largest over states within each history, per grid point; a dropped
    // history's values are absent (NaN) at the points it was not searched at
    std::map<std::string, std::vector<std::vector<double>>> history_pass_fail;
    std::map<std::string, std::vector<std::vector<double>>> history_pushout;
    std::vector<std::vector<std::size_t>> transients_at;   // every state, per grid point
    std::vector<CentreCheck> checks;         // every centre and edge check of every round
    std::vector<SearchedPoint> points;
    std::vector<StateRun> states;
    int rounds = 0;
    double worst_miss = 0.0;                 // ps, searched minus interpolated at the worst failing centre
    bool refined = false;                    // every centre of the final grid passed its check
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

// Values are decimals read back from the deck and the library unit, so a sum
// or difference that is exactly at a bound can land an ulp past it; the
// comparisons against the bounds allow this much.
constexpr double rounding = 1e-18;           // s

constexpr double drop_margin = 1e-12;        // s, a history this far below the other is dropped

// A history's value at a point it was not searched at
constexpr double absent = std::numeric_limits<double>::quiet_NaN();
inline bool is_absent(double value) { return std::isnan(value); }

// One table under refinement: its states, the refiner and what each state
// found at each point. Each step of a round runs one deck a state: the
// search of the grid's new points, the check of its centres, the check of
// the edge midpoints of the cells whose centre failed, and at the end the
// search of the failing centres of a table left out.
enum class DeckKind { none, search, check, miss };

struct TableWork {
    ConstraintTable table;
    const ConstraintDescription* constraint = nullptr;
    std::vector<const ConstraintState*> states;   // one a state and history
    std::vector<std::string> histories;           // beside states
    std::unique_ptr<GridRefiner> refiner;
    std::vector<std::map<TablePoint, PointResult>> found;          // per state, in s
    std::vector<std::map<TablePoint, std::vector<Probe>>> checked; // per state, check probes at each point
    std::map<std::pair<std::size_t, TablePoint>, KnownReference> references;  // check references by state, point
    std::vector<double> known_related;       // the last grid searched whole
    std::vector<double> known_constrained;
    bool missed = false;                     // the failing centres of a stopped table were searched

    // the step in flight
    DeckKind kind = DeckKind::none;
    std::vector<SearchDeck> decks;           // one a state
    std::vector<CheckDeck> check_decks;      // one a state
    std::vector<std::pair<TablePoint, PointRole>> deck_points;

    // the states whose history is still searched, one deck each a step
    std::vector<std::size_t> searched_states() const;
    std::vector<Job> jobs() const;
};

// The history to leave out of a table's later rounds: the one whose largest
// value over the states lies more than drop_margin below the other's at every
// kit grid point in both columns. Nothing on a table of one history, or where
// neither lies that far below. A kit grid point without a first-round search
// or a value of either history is an error that names the point.
std::optional<HistoryDrop> history_to_drop(const ConstraintTable& table);

std::vector<TableWork> plan_tables(const CellDescription& cell, const Corner& corner);

// The decks of the table's next step, none once it is done, one a state
// whose history is still searched. The kit grid is searched in a snake, each
// point warm-started from the one before. A later point starts from the
// state's interpolated value on its last whole grid, with the probes of the
// check that found it as bracket ends.
void next_decks(TableWork& work, const CellDescription& cell, const Corner& corner, const SimulationSetting& setting,
                const std::vector<std::string>& ports);

// Reads one step's decks, gives the refiner the largest values over states
// or the verdicts of its checks, and advances it. After the first round it
// records the history that history_to_drop names, if any.
void take_round(TableWork& work, const std::vector<JobResult>& results);

// A check passes under a column's criterion when the probe at the
// interpolated value plus check_margin passes in every state and history
// given and the probe at minus check_margin fails in at least one; a check
// passes when both columns do. A table that dropped a history gives the
// states of the kept one only. Probes are in the order of make_check_deck.
struct StateCheck {
    std::string state;
    std::string history;
    const CheckedPoint* probes = nullptr;
};
CheckVerdict judge_check(const std::vector<StateCheck>& states, const std::string& where);

// The refined table, its centres and whether it is written
void finish_table(TableWork& work);

// Setup and hold of one edge are one boundary seen from both sides, so at
// every point that both searched in one history their sum is at least minus
// the resolution in either column. A point where either table dropped the
// history is not summed. Throws a SearchError naming the first point that is not.
void check_setup_hold_sums(const std::string& cell, const std::vector<ConstraintTable>& tables);

nlohmann::json to_json(const ConstraintTable& table);

// The committed form of a cell's constraint tables (lib/tt/CELL.constraints.json):
// each timing group with its tables' grids, both columns, their states and
// whether each is written, without the searched points
nlohmann::json committed_json(const CellDescription& cell, const std::vector<ConstraintTable>& tables,
                              const std::string& command, const std::string& commit);

// Reads the committed tables back for a cell whose constraints CI does not
// search (Section 13.3). Every table of the description must be there, in
// the library's time unit of the corner. A null history value is absent, and
// only the dropped history may hold one, never at a kit grid point.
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
