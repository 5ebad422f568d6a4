// ---------------------------------------------------------------------------
// rc_capacitance.h  pin capacitance from an RC delay, second method
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/capacitance.h"
#include "characterise/description.h"
#include "corner/corner.h"
#include "spice/deck.h"
#include "spice/runner.h"

namespace nodelle {

// Each input is stepped through a known resistor, and C = t50 / (R ln 2)
constexpr double rc_resistance = 100e3;   // ohm

struct RcSweep {
    Job job;
    std::vector<std::string> pins;
};

RcSweep make_rc_sweep(const CellDescription& cell, const Corner& corner, const SimulationSetting& setting,
                      const std::vector<std::string>& ports);

std::map<std::string, PinCapacitance> read_rc_sweep(const RcSweep& sweep, const JobResult& result,
                                                    const Corner& corner);

// The RC delay reaches 50% on the charge of half the swing, which differs
// between edges where the gate capacitance changes with voltage, so the mean
// of both edges is held to the written capacitance. A pin further than
// `bound` (a share) off, or missing on either side, is a failure.
struct CapacitanceComparison {
    std::vector<std::string> lines;
    std::vector<std::string> failures;
};

CapacitanceComparison compare_capacitance(const std::map<std::string, PinCapacitance>& written,
                                          const std::map<std::string, PinCapacitance>& second, double bound);

}  // namespace nodelle
