// ---------------------------------------------------------------------------
// probe.h  corner and setting for the probe cell of ideal parts
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "characterise/description.h"
#include "corner/corner.h"
#include "spice/deck.h"

namespace nodelle::probe {

inline const std::string cases = std::string(NODELLE_SOURCE_DIR) + "/tests/cases/cells";

inline Corner corner()
{
    Corner corner;
    corner.name = "tt";
    corner.time_unit = "1ns";
    corner.capacitive_load_scale = 1.0;
    corner.capacitive_load_name = "pf";
    corner.input_threshold_rise = corner.input_threshold_fall = 50.0;
    corner.output_threshold_rise = corner.output_threshold_fall = 50.0;
    corner.slew_lower_rise = corner.slew_lower_fall = 20.0;
    corner.slew_upper_rise = corner.slew_upper_fall = 80.0;
    corner.slew_derate = 1.0;
    corner.voltage_map = {{"VGND", 0.0}, {"VPWR", 1.8}};
    return corner;
}

inline SimulationSetting setting()
{
    SimulationSetting setting;
    setting.models = cases + "/no_models.lib";
    setting.section = "tt";
    setting.netlist = cases + "/cap_probe.spice";
    setting.decks = std::string(NODELLE_SOURCE_DIR) + "/decks";
    setting.vdd = 1.8;
    setting.temperature = 25.0;
    return setting;
}

// The ideal clock gate of tests/cases/cells, read once
inline const CellDescription& rc_gate()
{
    static const auto cell = load_description(cases + "/rc_gate.toml");
    return cell;
}

// The history that the closed forms of the probe cells assume: a setup's
// old value from the operating point, a hold's from an edge
inline std::string closed_form_history(const ConstraintDescription& constraint)
{
    if (constraint.pulse_width())
        return history_none;
    return constraint.setup() ? history_held : history_changed;
}

}  // namespace nodelle::probe
