// ---------------------------------------------------------------------------
// recheck_cases.h  rc_gate recheck deck shared by the recheck tests
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>

#include <fmt/format.h>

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
    plan.constraint = constraint.name;
    plan.table = "rise_constraint";
    plan.points = {{{"grid", 0.01, 1.5}, {0.95, 0.95}}, {{"off-grid", 0.8, 1.2}, {0.75, 1.135}}};
    plan.states.push_back(0);
    plan.histories = histories;
    auto setting = probe::setting();
    setting.netlist = probe::cases + "/rc_gate.spice";
    setting.time_step = time_step;
    return group_deck(cell, {plan}, probe::corner(), setting, {"CLK", "D", "VGND", "VPWR", "Q"});
}

// Echo lines as a deck would print them for a pulse that passes; `change`
// edits one probe's line
inline std::string echo_log(const GroupDeck& deck,
                            const std::function<void(std::size_t, std::string&)>& change = {})
{
    constexpr double vdd = 1.8;
    constexpr double reference_delay = 50e-12;
    std::string log = "Circuit: * nodelle constraint recheck\n";
    for (std::size_t k = 0; k < deck.probes.size(); ++k) {
        const auto& probe = deck.probes[k];
        const double delay = probe.measured_delay ? reference_delay : first_estimate;
        const auto placement = place(probe.schedule, delay, vdd);
        auto line = fmt::format(
            "point {} final=0 top=1.8 bottom=0 delay={:.6G} peak=1.8 gap=6E-10 low=1.75 p={:.6G} tr={:.6G} start=0",
            k, reference_delay, delay, placement.related);
        if (change)
            change(k, line);
        log += line + "\n";
    }
    return log;
}

}  // namespace nodelle::recheck::cases
