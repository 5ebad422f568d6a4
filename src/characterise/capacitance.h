// ---------------------------------------------------------------------------
// capacitance.h  input pin capacitance by charge over swing
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterise/description.h"
#include "corner/corner.h"
#include "spice/deck.h"
#include "spice/runner.h"

namespace nodelle {

struct PinCapacitance {
    double rise = 0.0;       // library load unit
    double fall = 0.0;
    double mean() const { return 0.5 * (rise + fall); }
};

struct CapacitanceSweep {
    Job job;
    std::vector<std::string> pins;   // one point an entry; a pin may have several states
};

// The largest rise and the largest fall over a pin's states, each on its own
std::map<std::string, PinCapacitance> largest_per_pin(const std::vector<std::string>& pins,
                                                      const std::vector<PinCapacitance>& values);

CapacitanceSweep make_capacitance_sweep(const CellDescription& cell, const Corner& corner,
                                        const SimulationSetting& setting, const std::vector<std::string>& ports);

// C = |Q| / swing, with Q the charge that the pin's source delivers over the
// whole edge and the settling after it
std::map<std::string, PinCapacitance> read_capacitance_sweep(const CapacitanceSweep& sweep,
                                                             const JobResult& result, const Corner& corner,
                                                             double vdd);

}  // namespace nodelle
