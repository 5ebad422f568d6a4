// ---------------------------------------------------------------------------
// test_delay.cpp  delay sweep decks and their reading
// ---------------------------------------------------------------------------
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
