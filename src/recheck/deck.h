// ---------------------------------------------------------------------------
// deck.h  recheck deck of one cell's constraint tables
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
    std::string constraint;            // its name in the cell description
    std::string table;
    std::vector<PointValue> points;
    std::vector<std::size_t> states;   // the constraint's states of this table
    std::vector<std::string> histories;   // held, changed, or none on a pulse width
};

struct PlannedProbe {
    std::size_t constraint = 0;        // into GroupDeck::constraints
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
    std::vector<ConstraintDescription> constraints;   // in the order the tables name them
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
// probe of the tables, which may belong to several constraints of the cell.
// Probes come in the order table, point, state, history, then the reference
// and v + 3, v - 3 ps of each column. The states of one deck must share their
// initial condition, because an .ic line holds for every transient of the
// deck.
GroupDeck group_deck(const CellDescription& cell, const std::vector<TablePlan>& tables, const Corner& corner,
                     const SimulationSetting& setting, const std::vector<std::string>& ports);

// The tables split into groups whose states share one initial condition,
// each for a deck of its own, in the order the states first appear. Tables
// of different constraints share a group where their states allow it.
std::vector<std::vector<TablePlan>> initial_condition_groups(const CellDescription& cell,
                                                             const std::vector<TablePlan>& plans);

// A group cut into parts of whole table points, each part holding at most
// `probes` probes where a single point allows it
std::vector<std::vector<TablePlan>> probe_parts(const std::vector<TablePlan>& group, std::size_t probes);

// The probes that a table's points give: five a point, state and history
std::size_t probe_count(const TablePlan& plan);

struct ProbeOutcome {
    Reading reading;
    Verdict verdict;
    double delay = 0.0;                // P the deck placed the probe with
    std::optional<double> reference_delay;
};

const ConstraintDescription& constraint_of(const GroupDeck& deck, const PlannedProbe& probe);
std::string probe_label(const GroupDeck& deck, const PlannedProbe& probe);

// A reference probe that fails either criterion, a placement that the deck
// and the schedule disagree on, an output or stored node off its start level
// before the searched edge, or an unreadable echo is an error that names the
// probe. The runner hands the deck's log to the job's accept, which reads it
// the same way, so that a bad echo stops the run with the probe's name.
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
