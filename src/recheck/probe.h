// ---------------------------------------------------------------------------
// probe.h  recheck probe stimulus and judges
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "characterise/description.h"
#include "corner/corner.h"
#include "spice/stimulus.h"

namespace nodelle {

class RecheckError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

namespace recheck {

// ---------------------------------------------------------------------------
// constants (s)
// ---------------------------------------------------------------------------
constexpr double first_estimate  = 0.6e-9;    // E, 0.5 ns plus 20 kohm times 5 fF
constexpr double reference_floor = 2e-9;      // least reference offset
constexpr double first_edge      = 0.2e-9;    // T0
constexpr double edge_gap        = 100e-12;
constexpr double end_gap         = 500e-12;
constexpr double sample_lead     = 1e-12;     // final sample before t_end
constexpr double pulse_hold      = 1e-12;     // t90 to the start of the pulse's least-value window
constexpr double output_load     = 5e-15;     // F on every output
constexpr double margin          = 3e-12;     // the recheck's offset from a written value
constexpr double return_unit     = 1e-9;      // return_after is given in ns

// Every PWL time and the deck's stop time are rounded to this grid, and the
// tran step is a power of two, so that whole steps add up to a breakpoint
// without rounding. With 1 ps steps a breakpoint on a whole picosecond was
// reached a few ulp short, and ngspice stopped with "Timestep too small".
constexpr double time_grid       = 0x1p-50;

// A time that moves with the placement delay P: constant + per_delay * P
struct Affine {
    double constant = 0.0;
    double per_delay = 0.0;
    double per_settled = 0.0;   // times P, no less than the first estimate

    double at(double delay) const
    {
        return constant + per_delay * delay + per_settled * (delay < first_estimate ? first_estimate : delay);
    }
};

Affine operator+(Affine a, Affine b);
Affine operator-(Affine a, Affine b);
Affine operator+(Affine a, double b);
Affine operator-(Affine a, double b);

// One input edge in seconds: ramp is its rail-to-rail time, half its start-to-50% time
struct EdgeShape {
    std::vector<std::pair<double, double>> points;
    double ramp = 0.0;
    double half = 0.0;
};

EdgeShape edge_shape(const Corner& corner, double slew, bool rising);

// A pulse pin's opening and closing edge by the runt rule, starts from the
// closing 50% crossing t_r. A pulse narrower than its ramp T keeps the ramp
// rates and stops short of the far rail, at reach of the swing, and its
// closing edge then starts one time grid step after the opening edge ends.
struct PulseEdges {
    EdgeShape opening;
    EdgeShape closing;
    double opening_start = 0.0;
    double closing_start = 0.0;
    double reach = 1.0;
    bool joined = false;
};

// ramp: T; width: w between the 50% crossings, positive
PulseEdges pulse_edges(double ramp, double width, bool opening_rises);

struct ScheduledEdge {
    std::string pin;
    int to = 0;
    EdgeShape shape;
    Affine start;           // from t_r in the window, from time 0 in the prelude
    bool window = true;
    double reach = 1.0;     // share of the way from the pin's level to `to`
    bool joined = false;    // starts one grid step after the pin's previous edge ends
};

// A probe's stimulus with the placement delay left open, so that a deck can
// place it from a delay that it measures itself. Edges stand in time order on
// each pin.
struct Schedule {
    std::vector<ScheduledEdge> edges;
    std::map<std::string, int> initial;          // every input at time 0
    Affine window_start;                         // W0
    std::size_t related = 0;                     // the related edge, a pulse's closing edge
    std::size_t trigger = 0;                     // the delay_from edge
    std::optional<std::size_t> related_return;
    std::optional<std::size_t> fall;             // the clock fall that ends a pulse's hold at 90%
    std::optional<std::size_t> old_value;        // the edge that sets the old value (changed history)
    Affine judged_from;                          // start of a standing output's window, from t_r
    std::optional<Affine> level_check;           // where the start levels are read, from t_r (setup, hold)
};

// "'STATE' (HISTORY)", or "'STATE'" for a pulse width, whose one history is none
std::string state_label(const std::string& state, const std::string& history);

// offset: the constraint value in s, data before the related edge for setup
// and after it for hold, the width for a pulse. A pulse width takes the one
// slew of its pin in both slew arguments. history: held or changed for setup
// and hold, none for a pulse width.
Schedule schedule_probe(const CellDescription& cell, const ConstraintDescription& constraint,
                        const ConstraintState& state, const std::string& history, const Corner& corner,
                        double related_slew, double constrained_slew, double offset);

// A: the reference probe's offset
double reference_offset(const ConstraintDescription& constraint, const ConstraintState& state,
                        const Corner& corner, double related_slew, double constrained_slew);

// The window's lead and its latest edge end, from t_r, at one delay
double window_lead(const Schedule& schedule, double delay);
double window_last_end(const Schedule& schedule, double delay);

// A schedule at one placement delay, all times in s
struct Placement {
    double related = 0.0;           // t_r
    double related_start = 0.0;
    double trigger = 0.0;           // 50% of the delay_from edge
    double trigger_start = 0.0;
    std::optional<double> fall_start;
    double judged_from = 0.0;
    std::optional<double> level_check;
    double end = 0.0;               // t_end
    std::vector<double> starts;     // every edge
    std::vector<Pwl> sources;       // every input
};

// Refuses, through Pwl, a stimulus whose edges on one pin overlap
Placement place(const Schedule& schedule, double delay, double vdd);

// ---------------------------------------------------------------------------
// judges
// ---------------------------------------------------------------------------
struct Reading {
    double final = 0.0;
    double top = 0.0;               // extremes from judged_from to the end
    double bottom = 0.0;
    std::optional<double> delay;    // s, where the output made its edge
    std::optional<double> peak;     // pulse: most output from the trigger's start to the end
    std::optional<double> gap;      // pulse: t_fall_start - t90, where the output reached 90%
    std::optional<double> low;      // pulse: least output from t90 to t_fall_start, where gap > 0
};

struct Verdict {
    bool pass_fail = false;
    bool pushout = false;
};

// A level read before the searched edge against its expected rail, 0 or 1
bool at_start_level(double volts, int level, double vdd);

// old_level: the output's start level; reference_delay: D_ref (follow, pulse)
Verdict judge(const std::string& outcome, const Reading& reading, int old_level, double vdd,
              std::optional<double> reference_delay);

// One column at one point: v + 3 ps must pass in every state and history,
// and v - 3 ps fail in at least one. Each list holds one pass flag a state
// and history.
bool holds(const std::vector<bool>& plus_passes, const std::vector<bool>& minus_passes);

}  // namespace recheck
}  // namespace nodelle
