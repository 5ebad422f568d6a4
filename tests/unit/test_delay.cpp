// ---------------------------------------------------------------------------
// test_delay.cpp  delay sweep decks and their reading
// ---------------------------------------------------------------------------
#include <algorithm>

#include <gtest/gtest.h>

#include "probe.h"

#include "characterise/delay.h"
#include "spice/stimulus.h"

using namespace nodelle;

namespace {

using probe::cases;

const std::vector<std::string> probe_ports = {"A", "B", "VGND", "VPWR", "Y"};

DelaySweep probe_sweep(const std::vector<SweepPoint>& points)
{
    const auto cell = load_description(cases + "/cap_probe.toml");
    const auto& arc = cell.arcs[0];
    return make_delay_sweep(cell, arc, arc.states[0], probe::corner(), probe::setting(), probe_ports, points);
}

std::size_t count(const std::string& text, const std::string& part)
{
    std::size_t found = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++found;
    return found;
}

}  // namespace

TEST(DelaySweep, OneModelLoadAndOneThreadForAllPoints)
{
    const auto sweep = probe_sweep({{0.1, 0.01, 1.0}, {1.5, 0.3, 1.0}});
    const auto& deck = sweep.job.deck;
    EXPECT_EQ(deck.rfind("* nodelle delay sweep cap_probe a_to_y", 0), 0u);
    EXPECT_EQ(count(deck, "\n.lib "), 1u);
    EXPECT_EQ(count(deck, "\n.include "), 1u);
    EXPECT_EQ(count(deck, "tran 1e-12 "), 2u);
    EXPECT_LT(deck.find("set num_threads=1"), deck.find("tran "));
    EXPECT_EQ(sweep.job.points, 2u);
    EXPECT_EQ(sweep.edges.size(), 2u);
}

TEST(DelaySweep, ThresholdsAndEdgesFollowTheCorner)
{
    const auto sweep = probe_sweep({{0.6, 0.01, 1.0}});
    const auto& deck = sweep.job.deck;
    // delay at 50% of 1.8 V, rising input to rising output, from the edge start
    EXPECT_NE(deck.find("meas tran d1 TRIG v(A) VAL=0.9 RISE=1 TD=5e-10 TARG v(Y) VAL=0.9 RISE=1 TD=5e-10"),
              std::string::npos);
    // slew between 20% and 80%, the falling one from the upper threshold down
    EXPECT_NE(deck.find("meas tran s1 TRIG v(Y) VAL=0.36 RISE=1"), std::string::npos);
    EXPECT_NE(deck.find("VAL=1.44 FALL=1"), std::string::npos);
    // a 0.6 ns library slew is a 1 ns ramp from rail to rail
    EXPECT_NE(deck.find("alter @VA[pwl] = [ 0 0 5e-10 0 1.5e-09 1.8"), std::string::npos);
    EXPECT_NE(deck.find("alter Cload 1e-14"), std::string::npos);
}

TEST(DelaySweep, OverlappingEdgesAreRefused)
{
    // a spacing of zero puts the second edge of A on top of the first
    EXPECT_THROW(probe_sweep({{0.1, 0.01, 0.0}}), StimulusError);
    EXPECT_THROW(probe_sweep({{0.1, 0.01, -1.0}}), StimulusError);
}

TEST(DelaySweep, ReadsValuesAndFlagsAnUnsettledOutput)
{
    const auto corner = probe::corner();
    const auto sweep = probe_sweep({{0.1, 0.01, 1.0}, {0.1, 0.02, 1.0}});
    JobResult result;
    const PointValues settled = {{"d1", 1.2e-10}, {"s1", 6e-11}, {"d2", 1.1e-10}, {"s2", 5e-11},
                                 {"v0", 0.0},     {"v1", 1.79},  {"v2", 0.01}};
    auto unsettled = settled;
    unsettled["v1"] = 1.70;   // 5% short of the rail, past the 2% limit
    result.points = {settled, unsettled};

    const auto outcomes = read_delay_sweep(sweep, result, corner, 1.8);
    EXPECT_TRUE(outcomes[0].settled);
    EXPECT_NEAR(outcomes[0].values.at("cell_rise"), 0.12, 1e-12);
    EXPECT_NEAR(outcomes[0].values.at("cell_fall"), 0.11, 1e-12);
    EXPECT_NEAR(outcomes[0].values.at("rise_transition"), 0.06, 1e-12);
    EXPECT_NEAR(outcomes[0].values.at("fall_transition"), 0.05, 1e-12);
    EXPECT_FALSE(outcomes[1].settled);
    EXPECT_NE(outcomes[1].unsettled.find("A to 1"), std::string::npos) << outcomes[1].unsettled;
}

TEST(DelaySweep, SettleLimitJustInsideAndJustPast)
{
    const auto corner = probe::corner();
    const auto sweep = probe_sweep({{0.1, 0.01, 1.0}, {0.1, 0.02, 1.0}});
    JobResult result;
    const PointValues inside = {{"d1", 1.2e-10}, {"s1", 6e-11}, {"d2", 1.1e-10}, {"s2", 5e-11},
                                {"v0", 0.035},   {"v1", 1.8},   {"v2", 0.0}};
    auto past = inside;
    past["v0"] = 0.037;   // 2% of 1.8 V is 36 mV
    result.points = {inside, past};
    const auto outcomes = read_delay_sweep(sweep, result, corner, 1.8);
    EXPECT_TRUE(outcomes[0].settled);
    EXPECT_FALSE(outcomes[1].settled);
}

TEST(DelaySweep, MissingValueOrPointFails)
{
    const auto corner = probe::corner();
    const auto sweep = probe_sweep({{0.1, 0.01, 1.0}});
    JobResult result;
    result.points = {{{"d1", 1.2e-10}, {"s1", 6e-11}, {"v0", 0.0}, {"v1", 1.8}, {"v2", 0.0}}};
    EXPECT_THROW(read_delay_sweep(sweep, result, corner, 1.8), MeasureError);
    result.points.clear();
    EXPECT_THROW(read_delay_sweep(sweep, result, corner, 1.8), MeasureError);
}

// ---------------------------------------------------------------------------
// flip-flop states with the output unknown at start
// ---------------------------------------------------------------------------
namespace {

const std::vector<std::string> flop_ports = {"CLK", "D", "SE", "SI", "VGND", "VPWR", "Q"};

DelaySweep flop_sweep(std::size_t state, const std::vector<SweepPoint>& points)
{
    const auto cell = load_description(cases + "/scan_flop.toml");
    const auto& arc = cell.arcs[0];
    return make_delay_sweep(cell, arc, arc.states.at(state), probe::corner(), probe::setting(), flop_ports, points);
}

std::vector<std::string> sample_names(const std::vector<SettleSample>& samples)
{
    std::vector<std::string> names;
    for (const auto& sample : samples)
        names.push_back(sample.name);
    return names;
}

}  // namespace

TEST(DelaySweepFlop, UnknownStartSkipsTheFirstSettleSampleOnly)
{
    // seven events: v0 before the first edge, v7 at the end
    const auto sweep = flop_sweep(0, {{0.1, 0.01, 1.0}, {0.5, 0.1, 1.0}});
    ASSERT_EQ(sweep.settle.size(), 2u);
    for (const auto& samples : sweep.settle) {
        EXPECT_EQ(sample_names(samples), (std::vector<std::string>{"v1", "v2", "v3", "v4", "v5", "v6", "v7"}));
        EXPECT_DOUBLE_EQ(samples.at(0).volts, 1.8);
        EXPECT_EQ(samples.at(0).after, "CLK to 1");
        EXPECT_DOUBLE_EQ(samples.at(3).volts, 0.0);
    }

    // the deck still measures and echoes v0
    EXPECT_NE(sweep.job.deck.find("meas tran v0 FIND v(Q)"), std::string::npos);
    EXPECT_NE(std::find(sweep.job.measures.begin(), sweep.job.measures.end(), "v0"), sweep.job.measures.end());

    // the edges are taken from the level that the first edge set
    ASSERT_EQ(sweep.edges.size(), 2u);
    EXPECT_EQ(sweep.edges[0].event, 3u);
    EXPECT_FALSE(sweep.edges[0].output_rises);
    EXPECT_EQ(sweep.edges[1].event, 6u);
    EXPECT_TRUE(sweep.edges[1].output_rises);
}

TEST(DelaySweepFlop, KnownStartKeepsTheFirstSettleSample)
{
    const auto sweep = flop_sweep(1, {{0.1, 0.01, 1.0}});
    ASSERT_EQ(sweep.settle.size(), 1u);
    const auto& samples = sweep.settle[0];
    EXPECT_EQ(sample_names(samples), (std::vector<std::string>{"v0", "v1", "v2", "v3", "v4", "v5"}));
    EXPECT_DOUBLE_EQ(samples.at(0).volts, 0.0);
    EXPECT_EQ(samples.at(0).after, "start");
}

TEST(DelaySweepFlop, OutputAtMidRailBeforeTheFirstEdgeIsNotJudged)
{
    const auto corner = probe::corner();
    const auto sweep = flop_sweep(0, {{0.1, 0.01, 1.0}, {0.1, 0.02, 1.0}});
    JobResult result;
    const PointValues settled = {{"d4", 1.1e-10}, {"s4", 5e-11}, {"d7", 1.2e-10}, {"s7", 6e-11},
                                 {"v0", 0.9},     {"v1", 1.8},   {"v2", 1.8},     {"v3", 1.8},
                                 {"v4", 0.0},     {"v5", 0.0},   {"v6", 0.0},     {"v7", 1.8}};
    auto unsettled = settled;
    unsettled["v1"] = 1.75;   // 50 mV short of the rail after the first edge, past the 36 mV limit
    result.points = {settled, unsettled};

    const auto outcomes = read_delay_sweep(sweep, result, corner, 1.8);
    EXPECT_TRUE(outcomes[0].settled) << outcomes[0].unsettled;
    EXPECT_NEAR(outcomes[0].values.at("cell_fall"), 0.11, 1e-12);
    EXPECT_NEAR(outcomes[0].values.at("cell_rise"), 0.12, 1e-12);
    EXPECT_FALSE(outcomes[1].settled);
    EXPECT_NE(outcomes[1].unsettled.find("CLK to 1"), std::string::npos) << outcomes[1].unsettled;
}
