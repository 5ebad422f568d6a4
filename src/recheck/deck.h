// ---------------------------------------------------------------------------
// deck.h  recheck deck of one constraint timing group
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "characterise/description.h"
#include "corner/corner.h"
#include "recheck/probe.h"
#include "recheck/written.h"
#include "spice/deck.h"
#include "spice/runner.h"

namespace nodelle::recheck {

constexpr std::size_t pass_fail_column = 0;
constexpr std::size_t pushout_column = 1;

std::string column_name(std::size_t column);

// The values that one table holds at one check point, in ns
struct PointValue {
    CheckPoint point;
    double values[2] = {0.0, 0.0};     // by column
};

struct TablePlan {
    std::string table;
    std::vector<PointValue> points;
    std::vector<std::size_t> states;   // the constraint's states of this table
    std::vector<std::string> histories;   // held, changed, or none on a pulse width
};

struct PlannedProbe {
    std::size_t table = 0;             // into GroupDeck::tables
    std::size_t point = 0;
    std::size_t state = 0;             // into the constraint's states
    std::string history;
    bool reference = false;
    std::size_t column = 0;
    int sign = 0;                      // v + 3 ps or v - 3 ps
    double offset = 0.0;               // s
    bool measured_delay = false;       // placed from the reference's D_ref
    Schedule schedule;
};

struct GroupDeck {
    std::string cell;
    ConstraintDescription constraint;
    std::vector<TablePlan> tables;
    std::vector<PlannedProbe> probes;
    Job job;
};

// The tran step: the largest power of two not above time_step, and no finer
// than the time grid
double transient_step(double time_step);

// The names that every probe echoes; a deck adds one a stored node
const std::vector<std::string>& echoed_names();

// One deck, so one model load, for every table, point, state, history and
// probe of a constraint. Probes come in the order table, point, state,
// history, then the reference and v + 3, v - 3 ps of each column. The states
// of one deck must share their initial condition, because an .ic line holds
// for every transient of the deck.
GroupDeck group_deck(const CellDescription& cell, const ConstraintDescription& constraint,
                     const std::vector<TablePlan>& tables, const Corner& corner, const SimulationSetting& setting,
                     const std::vector<std::string>& ports);

// The tables split into groups whose states share one initial condition,
// each for a deck of its own, in the order the states first appear
std::vector<std::vector<TablePlan>> initial_condition_groups(const ConstraintDescription& constraint,
                                                             const std::vector<TablePlan>& plans);

struct ProbeOutcome {
    Reading reading;
    Verdict verdict;
    double delay = 0.0;                // P the deck placed the probe with
    std::optional<double> reference_delay;
};

std::string probe_label(const GroupDeck& deck, const PlannedProbe& probe);

// A reference probe that fails either criterion, a placement that the deck
// and the schedule disagree on, an output or stored node off its start level
// before the searched edge, or an unreadable echo is an error.
std::vector<ProbeOutcome> read_group(const GroupDeck& deck, const JobResult& result, double vdd);
std::vector<ProbeOutcome> read_group_log(const GroupDeck& deck, const std::string& log, double vdd);

// Report rows, misses by constraint and table, and a line a miss
struct GroupResult {
    std::string rows;
    std::map<std::pair<std::string, std::string>, std::size_t> misses;
    std::vector<std::string> miss_lines;
};

// The verdicts of every table point that the decks probe, each judged over
// all its states and histories, whichever decks they ran in; outcomes holds
// one list a deck, and time_unit is s per table unit.
GroupResult judge_decks(const std::vector<GroupDeck>& decks, const std::vector<std::vector<ProbeOutcome>>& outcomes,
                        double time_unit);

}  // namespace nodelle::recheck
