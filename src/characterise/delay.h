// ---------------------------------------------------------------------------
// delay.h  delay sweep decks and their results
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/cell_deck.h"
#include "characterise/description.h"
#include "corner/corner.h"
#include "spice/deck.h"
#include "spice/runner.h"
#include "spice/stimulus.h"

namespace nodelle {

// slew in ns and load in pF as Liberty gives them; spacing scales every edge gap
struct SweepPoint {
    double slew = 0.0;
    double load = 0.0;
    double spacing = 1.0;
};

struct MeasuredEdge {
    std::size_t event = 0;            // index into the state's events
    bool output_rises = false;
    std::string delay_name;
    std::string slew_name;
};

struct SettleSample {
    std::string name;
    double volts = 0.0;               // the rail that the output must be near
    std::string after;                // what was last applied, for messages
};

struct DelaySweep {
    Job job;
    std::vector<SweepPoint> points;
    std::vector<MeasuredEdge> edges;
    std::vector<std::vector<SettleSample>> settle;   // one list a point
};

// The input edge that a measured output edge is timed from
struct Trigger {
    std::string pin;
    bool rising = false;
    double time = 0.0;                // start of that edge
};

struct StatePlan {
    std::vector<Pwl> sources;
    std::vector<double> event_times;  // start of each event's edge
    double stop = 0.0;
};

StatePlan plan_state(const CellDescription& cell, const ArcDescription& arc, const SideState& state,
                     const Corner& corner, double vdd, const SweepPoint& point);

Trigger trigger_for(const CellDescription& cell, const SideState& state, const StatePlan& plan,
                    std::size_t event);

DelaySweep make_delay_sweep(const CellDescription& cell, const ArcDescription& arc, const SideState& state,
                            const Corner& corner, const SimulationSetting& setting,
                            const std::vector<std::string>& ports, const std::vector<SweepPoint>& points);

// cell_rise, cell_fall, rise_transition, fall_transition as measured, in seconds
struct PointOutcome {
    bool settled = true;
    std::string unsettled;
    std::map<std::string, double> values;
};

std::vector<PointOutcome> read_delay_sweep(const DelaySweep& sweep, const JobResult& result,
                                           const Corner& corner, double vdd);

// settle limit: the output must lie within this share of the swing of its rail
constexpr double settle_share = 0.02;

}  // namespace nodelle
