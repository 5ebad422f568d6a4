// ---------------------------------------------------------------------------
// recheck_cases.h  rc_gate recheck deck shared by the recheck tests
// ---------------------------------------------------------------------------
#pragma once

#include "characterise/description.h"
#include "probe.h"
#include "recheck/deck.h"

namespace nodelle::recheck::cases {

// rc_gate's setup rise table at two points, built without ngspice
inline GroupDeck rc_gate_deck(double time_step = 1e-12, const std::vector<std::string>& histories = {history_held})
{
    const auto cell = load_description(probe::cases + "/rc_gate.toml");
    const auto& constraint = cell.constraints.at(0);
    TablePlan plan;
    plan.table = "rise_constraint";
    plan.points = {{{"grid", 0.01, 1.5}, {0.95, 0.95}}, {{"off-grid", 0.8, 1.2}, {0.75, 1.135}}};
    plan.states.push_back(0);
    plan.histories = histories;
    auto setting = probe::setting();
    setting.netlist = probe::cases + "/rc_gate.spice";
    setting.time_step = time_step;
    return group_deck(cell, constraint, {plan}, probe::corner(), setting, {"CLK", "D", "VGND", "VPWR", "Q"});
}

}  // namespace nodelle::recheck::cases
