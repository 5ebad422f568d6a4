// ---------------------------------------------------------------------------
// test_constraints_initial_condition.cpp  stored levels by prelude or by .ic
// ---------------------------------------------------------------------------
#include <algorithm>
#include <string>

#include <gtest/gtest.h>

#include "probe.h"

#include "characterise/description.h"
#include "constraints/layout.h"
#include "constraints/search.h"
#include "spice/deck.h"

using namespace nodelle;
using namespace nodelle::constraints;

namespace {

// rc_gate's rising setup with a CLK pulse before the window that sets n in
// the held history, and .ic that sets it in the changed one
CellDescription rc_gate_with(const std::string& initial_condition)
{
    auto text = read_text(probe::cases + "/rc_gate.toml");
    const std::string from = "name       = \"enable\"\n";
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no state 'enable' in rc_gate.toml");
    text.replace(at, from.size(),
                 from + "prelude    = [{ pin = \"CLK\", to = 1 }, { pin = \"CLK\", to = 0 }]\n"
                        "stored     = { n = 0 }\ninitial_condition = " + initial_condition + "\n");
    return parse_description(text, "rc_gate.toml");
}

std::size_t prelude_edges(const ProbeLayout& layout)
{
    return static_cast<std::size_t>(
        std::count_if(layout.edges.begin(), layout.edges.end(), [](const auto& edge) { return !edge.window; }));
}

std::string deck_text(const CellDescription& cell, const std::string& history)
{
    auto setting = probe::setting();
    setting.netlist = probe::cases + "/rc_gate.spice";
    const auto& constraint = cell.constraints.at(0);
    return make_search_deck(cell, constraint, constraint.states.at(0), history, probe::corner(), setting,
                            {"CLK", "D", "VGND", "VPWR", "Q"}, {{0.01, 1.5, {}, first_half_width, {}, {}}})
        .job.deck;
}

}  // namespace

TEST(ConstraintInitialCondition, PreludeRunsInOneHistoryAndInitialConditionInTheOther)
{
    const auto cell = rc_gate_with("\"changed\"");
    const auto& constraint = cell.constraints.at(0);
    const auto& state = constraint.states.at(0);
    const auto held = make_layout(cell, constraint, state, probe::corner(), 0.01, 1.5, history_held);
    const auto changed = make_layout(cell, constraint, state, probe::corner(), 0.01, 1.5, history_changed);
    EXPECT_EQ(prelude_edges(held), 2u);
    EXPECT_EQ(prelude_edges(changed), 0u);

    const auto held_deck = deck_text(cell, history_held);
    const auto changed_deck = deck_text(cell, history_changed);
    EXPECT_EQ(held_deck.find(".ic "), std::string::npos);
    EXPECT_NE(changed_deck.find("\n.ic v(xdut.n)=0\n"), std::string::npos);

    // the other way round
    const auto other = rc_gate_with("\"held\"");
    EXPECT_NE(deck_text(other, history_held).find("\n.ic v(xdut.n)=0\n"), std::string::npos);
    EXPECT_EQ(deck_text(other, history_changed).find(".ic "), std::string::npos);
    EXPECT_EQ(prelude_edges(make_layout(other, other.constraints.at(0), other.constraints.at(0).states.at(0),
                                        probe::corner(), 0.01, 1.5, history_changed)),
              2u);
}
