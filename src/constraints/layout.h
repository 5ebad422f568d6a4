// ---------------------------------------------------------------------------
// layout.h  edge placement of a constraint probe
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "characterise/description.h"
#include "corner/corner.h"

namespace nodelle::constraints {

// An input edge in seconds: (time from its start, share of swing) pairs
struct EdgeShape {
    std::vector<std::pair<double, double>> points;
    double half = 0.0;     // start to 50%
    double ramp = 0.0;     // start to end
};

EdgeShape edge_shape(const Corner& corner, double slew, bool rising);

// A time in seconds as a + b o + c P, where o is the probed offset and P the
// placement delay. Each edge's 50% crossing is the largest (or the smallest)
// of a few such terms, which keeps the layout one piece of arithmetic for C++
// and for the deck's control block.
struct Term {
    double constant = 0.0;
    double offset = 0.0;
    double placement = 0.0;
    bool settled = false;      // P no less than delay_estimate

    double at(double offset_value, double placement_value) const;
};

struct PlacedEdge {
    std::string pin;
    bool rising = false;
    std::vector<Term> middle;   // prelude edges from time 0, window edges from the related 50%
    bool earliest = false;      // the smallest of the terms, else the largest
    EdgeShape shape;
    bool window = true;

    double at(double offset_value, double placement_value) const;
};

// Constants of the specification
constexpr double delay_estimate = 0.6e-9;    // s, 0.5 ns plus 20 kohm times 5 fF
constexpr double probe_load = 5e-15;         // F on every output
constexpr double first_start = 0.2e-9;       // s, rest after the operating point
constexpr double edge_gap = 100e-12;         // s
constexpr double settle_tail = 500e-12;      // s after the last edge, plus P
constexpr double minimum_reference = 2e-9;   // s

// Every edge time lies on a grid of 2^-50 s, and the transient's largest step
// is a power of two below the setting's step (2^-40 s for 1 ps), so that time
// advanced in whole steps meets each breakpoint exactly. With a 1 ps step and
// breakpoints at whole picoseconds, rounding left ngspice a few ulp short of a
// breakpoint, and the step it took to reach it ended the run with "timestep
// too small".
constexpr double time_grid_steps = 1125899906842624.0;   // 2^50 a second
double grid_step(double step);

// Every edge of one probe at one point, in time order per pin. The window's
// earliest edge starts at W0, and the probe ends P + 500 ps after its last
// edge ends.
struct ProbeLayout {
    std::map<std::string, int> initial;      // level of every input at time 0
    std::vector<PlacedEdge> edges;
    Term window_start;                       // W0, from time 0
    double related_half = 0.0;               // start of the related edge before its 50%
    double reference_offset = 0.0;           // A
    std::size_t related_edge = 0;            // index into edges
    std::size_t probed_edge = 0;
    std::size_t related_return = 0;          // index, or edges.size() when the related pin stays
    std::size_t old_value = 0;               // index of the edge that sets the old value, or edges.size()
    bool pulse = false;                      // the probed edge opens a pulse that the related edge closes
};

// history is held, changed or none (a pulse width). In the changed history
// the constrained pin starts at its new level and an edge sets the old one,
// its ramp ending P + 100 ps before the earlier of the related and probed
// ramps.
ProbeLayout make_layout(const CellDescription& cell, const ConstraintDescription& constraint,
                        const ConstraintState& state, const Corner& corner, double related_slew,
                        double constrained_slew, const std::string& history);

// Absolute times of one probe, for tests and reports
struct ProbeTimes {
    double related = 0.0;                    // related 50%
    std::vector<double> starts;              // per edge
    double fall_start = -1.0;                // start of the related return, or -1
    double end = 0.0;
};

ProbeTimes place(const ProbeLayout& layout, double offset, double placement);


}  // namespace nodelle::constraints
