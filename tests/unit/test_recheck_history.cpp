// ---------------------------------------------------------------------------
// test_recheck_history.cpp  recheck histories, clock return and start levels
// ---------------------------------------------------------------------------
#include <algorithm>
#include <filesystem>
#include <map>

#include <unistd.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"

#include "recheck/deck.h"
#include "recheck/probe.h"
#include "recheck_cases.h"

using namespace nodelle;
using namespace nodelle::recheck;
namespace fs = std::filesystem;

namespace {

constexpr double vdd = 1.8;
constexpr double delay = 70e-12;

using probe::rc_gate;

const ConstraintDescription& setup() { return rc_gate().constraints.at(0); }
const ConstraintDescription& hold() { return rc_gate().constraints.at(1); }

double ramp_of(double slew) { return slew * 1e-9 / 0.6; }

std::vector<std::size_t> edges_on(const Schedule& schedule, const std::string& pin)
{
    std::vector<std::size_t> edges;
    for (std::size_t k = 0; k < schedule.edges.size(); ++k)
        if (schedule.edges[k].pin == pin)
            edges.push_back(k);
    return edges;
}

double end_of(const Schedule& schedule, const Placement& placement, std::size_t edge)
{
    return placement.starts[edge] + schedule.edges[edge].shape.ramp;
}

// rc_gate with lines of its description replaced
CellDescription edited(const std::vector<std::pair<std::string, std::string>>& replacements)
{
    auto text = read_text(probe::cases + "/rc_gate.toml");
    for (const auto& [from, to] : replacements) {
        const auto at = text.find(from);
        if (at == std::string::npos)
            throw std::runtime_error("no '" + from + "' in rc_gate.toml");
        text.replace(at, from.size(), to);
    }
    return parse_description(text, "rc_gate.toml");
}

// the enable state's name line, with n stored at 0 by .ic after it
const std::string enable = "name       = \"enable\"\n";
const std::pair<std::string, std::string> stored_by_ic = {enable,
                                                          enable + "stored = { n = 0 }\ninitial_condition = true\n"};

GroupDeck one_point_deck(const CellDescription& cell, const std::string& table, std::size_t state,
                         const std::string& history)
{
    TablePlan plan;
    plan.constraint = cell.constraints.at(0).name;
    plan.table = table;
    plan.points = {{{"grid", 0.01, 0.5}, {0.3, 0.3}}};
    plan.states = {state};
    plan.histories = {history};
    auto setting = probe::setting();
    setting.netlist = probe::cases + "/rc_gate.spice";
    return group_deck(cell, {plan}, probe::corner(), setting,
                      {"CLK", "D", "VGND", "VPWR", "Q"});
}

struct Folder {
    Folder() : path(fs::temp_directory_path() / ("nodelle_recheck_history_" + std::to_string(::getpid()))) {}
    ~Folder() { fs::remove_all(path); }
    fs::path path;
};

}  // namespace

// ---------------------------------------------------------------------------
// placement by history
// ---------------------------------------------------------------------------
TEST(RecheckHistory, HeldHoldStartsAtTheOldLevelWithNoEdgeBeforeTheProbedOne)
{
    for (const auto& state : hold().states) {
        const auto schedule =
            schedule_probe(rc_gate(), hold(), state, history_held, probe::corner(), 0.5, 1.5, -200e-12);
        const auto placement = place(schedule, delay, vdd);
        EXPECT_FALSE(schedule.old_value);
        EXPECT_EQ(schedule.initial.at("D"), state.start.at("D"));
        const auto data = edges_on(schedule, "D");
        ASSERT_EQ(data.size(), 1u);
        EXPECT_EQ(schedule.edges[data[0]].to, 1 - state.start.at("D"));

        // the pin stands at its old level until the probed edge starts
        const auto& source = placement.sources.at(1);
        ASSERT_EQ(source.pin(), "D");
        EXPECT_EQ(source.points()[0].second, state.start.at("D") * vdd);
        EXPECT_NEAR(source.points()[1].first, placement.starts[data[0]], 1e-18);
        EXPECT_EQ(*placement.level_check, std::min(placement.starts[data[0]], placement.related_start));
    }
}

// 0.01 ns related and 0.5 ns data edges 300 ps ahead: the probed edge starts first
TEST(RecheckHistory, ChangedSetupSetsTheOldValueBeforeAnEarlierProbedEdge)
{
    const auto& state = setup().states.at(0);
    const auto schedule =
        schedule_probe(rc_gate(), setup(), state, history_changed, probe::corner(), 0.01, 0.5, 300e-12);
    const auto placement = place(schedule, delay, vdd);
    EXPECT_EQ(schedule.initial.at("D"), 1);
    const auto data = edges_on(schedule, "D");
    ASSERT_EQ(data.size(), 3u);
    ASSERT_EQ(schedule.old_value, data[0]);
    EXPECT_EQ(schedule.edges[data[0]].to, 0);
    EXPECT_EQ(schedule.edges[data[1]].to, 1);
    EXPECT_EQ(schedule.edges[data[2]].to, 0);

    const double probed_start = placement.related - 300e-12 - ramp_of(0.5) / 2;
    EXPECT_NEAR(placement.starts[data[1]], probed_start, 1e-18);
    EXPECT_LT(probed_start, placement.related_start);
    EXPECT_NEAR(end_of(schedule, placement, data[0]), probed_start - first_estimate - edge_gap, 1e-18);
    EXPECT_NEAR(*placement.level_check, probed_start, 1e-18);
    EXPECT_NEAR(placement.starts[data[0]], first_edge, 1e-18);
}

// 1.5 ns related and 0.01 ns data edges 100 ps ahead: the related edge starts first
TEST(RecheckHistory, ChangedSetupSetsTheOldValueBeforeAnEarlierRelatedEdge)
{
    const auto& state = setup().states.at(1);
    const auto schedule =
        schedule_probe(rc_gate(), setup(), state, history_changed, probe::corner(), 1.5, 0.01, 100e-12);
    const auto placement = place(schedule, delay, vdd);
    EXPECT_EQ(schedule.initial.at("D"), 0);
    const auto data = edges_on(schedule, "D");
    ASSERT_EQ(data.size(), 3u);
    ASSERT_EQ(schedule.old_value, data[0]);
    EXPECT_EQ(schedule.edges[data[0]].to, 1);

    const double related_start = placement.related - ramp_of(1.5) / 2;
    EXPECT_NEAR(placement.related_start, related_start, 1e-18);
    EXPECT_LT(related_start, placement.starts[data[1]]);
    EXPECT_NEAR(end_of(schedule, placement, data[0]), related_start - first_estimate - edge_gap, 1e-18);
    EXPECT_NEAR(*placement.level_check, related_start, 1e-18);
}

TEST(RecheckHistory, PulseWidthsHaveNoLevelCheck)
{
    const auto cell = load_description(probe::cases + "/rc_gate_pulse.toml");
    const auto& pulse = cell.constraints.at(0);
    const auto schedule =
        schedule_probe(cell, pulse, pulse.states.at(0), history_none, probe::corner(), 0.1, 0.1, 300e-12);
    EXPECT_FALSE(schedule.level_check);
    EXPECT_FALSE(schedule.old_value);
    EXPECT_THROW(schedule_probe(cell, pulse, pulse.states.at(0), history_held, probe::corner(), 0.1, 0.1, 300e-12),
                 RecheckError);
}

// ---------------------------------------------------------------------------
// related return
// ---------------------------------------------------------------------------
TEST(RecheckReturn, ReturnAfterStartsTheReturnTwoNanosecondsAfterTheRelatedRampEnds)
{
    auto constraint = setup();
    constraint.return_after = 2.0;
    for (const auto& history : {history_held, history_changed})
        for (const double placed : {20e-12, 600e-12}) {
            const auto where = fmt::format("{}, P {} s", history, placed);
            const auto schedule = schedule_probe(rc_gate(), constraint, constraint.states.at(0), history,
                                                 probe::corner(), 0.5, 0.1, 150e-12);
            const auto placement = place(schedule, placed, vdd);
            ASSERT_TRUE(schedule.related_return) << where;
            const auto back = *schedule.related_return;
            const double related_end = end_of(schedule, placement, schedule.related);
            EXPECT_NEAR(placement.starts[back], related_end + 2e-9, 1e-18) << where;
            EXPECT_EQ(*placement.fall_start, placement.starts[back]) << where;
            EXPECT_NEAR(placement.end, end_of(schedule, placement, back) + placed + end_gap, 1e-18) << where;
        }
}

TEST(RecheckReturn, WithoutReturnAfterTheReturnFollowsTheReferenceDelay)
{
    ASSERT_EQ(setup().return_after, 0.0);
    for (const auto& history : {history_held, history_changed}) {
        const auto schedule =
            schedule_probe(rc_gate(), setup(), setup().states.at(0), history, probe::corner(), 0.5, 0.1, 150e-12);
        const auto placement = place(schedule, delay, vdd);
        const auto back = *schedule.related_return;
        EXPECT_NEAR(placement.starts[back] + schedule.edges[back].shape.half,
                    placement.related + ramp_of(0.5) + edge_gap + delay, 1e-18)
            << history;
    }
}

// ---------------------------------------------------------------------------
// decks
// ---------------------------------------------------------------------------
TEST(RecheckHistoryDeck, ProbesSpanStatesAndHistoriesAndNameBoth)
{
    const auto deck = cases::rc_gate_deck(1e-12, {history_held, history_changed});
    ASSERT_EQ(deck.probes.size(), 20u);
    EXPECT_EQ(deck.probes[4].history, history_held);
    EXPECT_EQ(deck.probes[5].history, history_changed);
    EXPECT_TRUE(deck.probes[5].reference);
    EXPECT_NE(probe_label(deck, deck.probes[5]).find("state 'enable' (changed) reference"), std::string::npos);
    EXPECT_NE(deck.job.deck.find("meas tran rk_sv FIND v(Q) AT=$&rk_ck\n"), std::string::npos);
    EXPECT_EQ(deck.job.deck.find(".ic "), std::string::npos);
}

TEST(RecheckHistoryDeck, InitialConditionSetsStoredNodesInsideTheDut)
{
    const auto cell = edited({stored_by_ic});
    const auto deck = one_point_deck(cell, "rise_constraint", 0, history_held);
    EXPECT_NE(deck.job.deck.find("\n.ic v(xdut.n)=0\n"), std::string::npos);
    EXPECT_NE(deck.job.deck.find("meas tran rk_sn FIND v(xdut.n) AT=$&rk_ck\nlet rk_stored0 = rk_sn\n"),
              std::string::npos);
    EXPECT_NE(std::find(deck.job.measures.begin(), deck.job.measures.end(), "stored0"), deck.job.measures.end());

    // a state without it needs a deck of its own
    TablePlan rise;
    rise.constraint = "d_setup";
    rise.table = "rise_constraint";
    rise.points = {{{"grid", 0.01, 0.5}, {0.3, 0.3}}};
    rise.states = {0};
    rise.histories = {history_held};
    auto fall = rise;
    fall.table = "fall_constraint";
    fall.states = {1};
    EXPECT_THROW(group_deck(cell, {rise, fall}, probe::corner(), probe::setting(),
                            {"CLK", "D", "VGND", "VPWR", "Q"}),
                 RecheckError);
    const auto groups = initial_condition_groups(cell, {rise, fall});
    ASSERT_EQ(groups.size(), 2u);
    EXPECT_EQ(groups[0].size(), 1u);
    EXPECT_EQ(groups[0][0].table, "rise_constraint");
    EXPECT_EQ(groups[1][0].table, "fall_constraint");
}

// 10 probes in two decks: rc_gate's n follows D while CLK is low, so it
// stands at 0 before a rising D, where .ic also puts it; a declared start
// of Q = 1 before a falling D is wrong and stops the recheck
TEST(RecheckStartLevel, OutputOffItsDeclaredStartLevelIsAnErrorNamingStateAndHistory)
{
    const Folder folder;
    Runner runner((folder.path / "runs").string(), 1, nullptr);
    const auto cell = edited({stored_by_ic,
                              {"start   = { CLK = 0, D = 1, Q = 0 }\noutcome = \"stand\"",
                               "start   = { CLK = 0, D = 1, Q = 1 }\noutcome = \"stand\""}});
    const auto stored = one_point_deck(cell, "rise_constraint", 0, history_held);
    const auto wrong = one_point_deck(cell, "fall_constraint", 1, history_changed);
    const auto results = runner.run({stored.job, wrong.job});

    EXPECT_NO_THROW(read_group(stored, results.at(0), vdd));
    std::string error = "no error";
    try {
        read_group(wrong, results.at(1), vdd);
    } catch (const RecheckError& caught) {
        error = caught.what();
    }
    EXPECT_NE(error.find("rc_gate d_setup fall_constraint grid point (0.01, 0.5 ns) state 'disable' (changed) "
                         "reference: Q is at "),
              std::string::npos)
        << error;
    EXPECT_NE(error.find("not within 10% of VDD of its start level 1"), std::string::npos) << error;
}

// ---------------------------------------------------------------------------
// every state and history
// ---------------------------------------------------------------------------
namespace {

// Outcomes of rc_gate_deck whose v + 3 and v - 3 ps probes pass as given by history
std::vector<ProbeOutcome> outcomes_of(const GroupDeck& deck, const std::map<std::string, std::pair<bool, bool>>& passes)
{
    std::vector<ProbeOutcome> outcomes(deck.probes.size());
    for (std::size_t k = 0; k < deck.probes.size(); ++k) {
        const auto& probe = deck.probes[k];
        const auto& [plus, minus] = passes.at(probe.history);
        const bool pass = probe.reference || (probe.sign > 0 ? plus : minus);
        outcomes[k].verdict = {pass, pass};
    }
    return outcomes;
}

GroupResult judged(const std::map<std::string, std::pair<bool, bool>>& passes)
{
    const auto deck = cases::rc_gate_deck(1e-12, {history_held, history_changed});
    return judge_decks({deck}, {outcomes_of(deck, passes)}, 1e-9);
}

}  // namespace

TEST(RecheckHistoryRule, PlusFailingInOneHistoryOnlyIsAMissInBothOrders)
{
    for (const auto& [failing, passing] : {std::pair{history_held, history_changed},
                                          std::pair{history_changed, history_held}}) {
        const auto result = judged({{failing, {false, false}}, {passing, {true, false}}});
        EXPECT_EQ(result.misses.at({"d_setup", "rise_constraint"}), 4u) << failing;
        ASSERT_EQ(result.miss_lines.size(), 4u) << failing;
        EXPECT_EQ(result.miss_lines[0],
                  fmt::format("rc_gate d_setup rise_constraint pass-fail grid point (0.01, 1.5 ns): v = 950.000 ps, "
                              "v + 3 ps fails in state 'enable' ({})",
                              failing));
    }
}

TEST(RecheckHistoryRule, MinusFailingInOneHistoryOnlyHoldsInBothOrders)
{
    for (const auto& [failing, passing] : {std::pair{history_held, history_changed},
                                          std::pair{history_changed, history_held}}) {
        const auto result = judged({{failing, {true, false}}, {passing, {true, true}}});
        EXPECT_TRUE(result.misses.empty()) << failing;
        EXPECT_TRUE(result.miss_lines.empty()) << failing;
        EXPECT_NE(result.rows.find(fmt::format("| 'enable' ({}) | - | pass | pass | holds |", passing)),
                  std::string::npos)
            << result.rows;
    }

    const auto result = judged({{history_held, {true, true}}, {history_changed, {true, true}}});
    ASSERT_EQ(result.miss_lines.size(), 4u);
    EXPECT_NE(result.miss_lines[0].find(
                  "v - 3 ps passes in every state and history ('enable' (held), 'enable' (changed))"),
              std::string::npos)
        << result.miss_lines[0];
}

// The two histories of one point, probed in two decks, are judged together
TEST(RecheckHistoryRule, HistoriesInTwoDecksAreJudgedTogether)
{
    const auto held = cases::rc_gate_deck(1e-12, {history_held});
    const auto changed = cases::rc_gate_deck(1e-12, {history_changed});
    const auto result = judge_decks({held, changed},
                                    {outcomes_of(held, {{history_held, {true, false}}}),
                                     outcomes_of(changed, {{history_changed, {true, true}}})},
                                    1e-9);
    EXPECT_TRUE(result.miss_lines.empty());
    EXPECT_EQ(std::count(result.rows.begin(), result.rows.end(), '\n'), 8);
}
