// ---------------------------------------------------------------------------
// test_recheck_pulse.cpp  pulse width stimulus, points and deck text
// ---------------------------------------------------------------------------
#include <cmath>
#include <limits>
#include <regex>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"

#include "recheck/deck.h"
#include "recheck/probe.h"
#include "recheck/written.h"

using namespace nodelle;
using namespace nodelle::recheck;

namespace {

constexpr double vdd = 1.8;

const CellDescription& pulse_cell()
{
    static const auto cell = load_description(probe::cases + "/rc_gate_pulse.toml");
    return cell;
}

const ConstraintDescription& clk_pulse() { return pulse_cell().constraints.at(0); }

const ConstraintState& state_named(const std::string& name)
{
    for (const auto& state : clk_pulse().states)
        if (state.name == name)
            return state;
    throw std::runtime_error("no state " + name);
}

const ConstraintState& high_pulse() { return state_named("D held 1"); }
const ConstraintState& low_pulse() { return state_named("D changed to 1 while CLK high"); }
const ConstraintState& low_stand() { return state_named("D changed to 0 while CLK high"); }

double ramp_of(double slew) { return slew * 1e-9 / 0.6; }

struct Probed {
    Schedule schedule;
    Placement placement;
    std::vector<std::pair<double, double>> points;   // CLK from the opening edge's start
};

Probed probe_pulse(const ConstraintState& state, double slew, double width, double delay = 50e-12)
{
    Probed probed;
    probed.schedule =
        schedule_probe(pulse_cell(), clk_pulse(), state, history_none, probe::corner(), slew, slew, width);
    probed.placement = place(probed.schedule, delay, vdd);
    const double opening = probed.placement.starts.at(probed.schedule.related - 1);
    for (const auto& source : probed.placement.sources)
        if (source.pin() == "CLK")
            for (const auto& point : source.points())
                if (point.first >= opening)
                    probed.points.push_back(point);
    return probed;
}

// every time the waveform crosses half the supply
std::vector<double> half_crossings(const std::vector<std::pair<double, double>>& points)
{
    std::vector<double> times;
    const double half = vdd / 2;
    for (std::size_t k = 0; k + 1 < points.size(); ++k) {
        const auto& [t0, v0] = points[k];
        const auto& [t1, v1] = points[k + 1];
        if ((v0 - half) * (v1 - half) < 0.0)
            times.push_back(t0 + (half - v0) / (v1 - v0) * (t1 - t0));
    }
    return times;
}

double slope(const std::pair<double, double>& a, const std::pair<double, double>& b)
{
    return (b.second - a.second) / (b.first - a.first);
}

}  // namespace

// ---------------------------------------------------------------------------
// the runt rule
// ---------------------------------------------------------------------------
TEST(RecheckPulseStimulus, RuntKeepsTheRampRatesAndItsCrossingsWidthApart)
{
    const double ramp = ramp_of(0.3);                  // 500 ps
    for (const auto* state : {&high_pulse(), &low_stand()}) {
        const bool high = state == &high_pulse();
        const double rail = high ? 0.0 : vdd;
        const double sign = high ? 1.0 : -1.0;
        for (const double width : {1e-12, 200e-12, 499e-12}) {
            const auto where = fmt::format("'{}' at {} ps", state->name, width * 1e12);
            const auto probed = probe_pulse(*state, 0.3, width);
            const double closing = probed.placement.related;
            const double opening = closing - width;
            const double top = rail + sign * vdd * (0.5 + width / (2 * ramp));

            ASSERT_EQ(probed.points.size(), 4u) << where;
            EXPECT_NEAR(probed.points[0].first, opening - ramp / 2, 1e-18) << where;
            EXPECT_DOUBLE_EQ(probed.points[0].second, rail) << where;
            EXPECT_NEAR(probed.points[1].first, opening + width / 2, 1e-18) << where;
            EXPECT_NEAR(probed.points[1].second, top, 1e-12) << where;
            EXPECT_EQ(probed.points[2].first - probed.points[1].first, time_grid) << where;
            EXPECT_NEAR(probed.points[2].second, top, 1e-12) << where;
            EXPECT_NEAR(probed.points[3].first, closing + ramp / 2, 1e-18) << where;
            EXPECT_DOUBLE_EQ(probed.points[3].second, rail) << where;

            // the ramp rates of a full edge, vdd / T
            EXPECT_NEAR(slope(probed.points[0], probed.points[1]), sign * vdd / ramp, 1e-9 * vdd / ramp) << where;
            EXPECT_NEAR(slope(probed.points[2], probed.points[3]), -sign * vdd / ramp, 1e-5 * vdd / ramp) << where;

            const auto crossings = half_crossings(probed.points);
            ASSERT_EQ(crossings.size(), 2u) << where;
            EXPECT_NEAR(crossings[0], opening, 1e-18) << where;
            EXPECT_NEAR(crossings[1] - crossings[0], width, 1e-15) << where;
            // and the schedule's own 50% times
            EXPECT_NEAR(probed.placement.starts[probed.schedule.related] +
                            probed.schedule.edges[probed.schedule.related].shape.half,
                        crossings[1], 1e-18)
                << where;
        }
    }
}

TEST(RecheckPulseStimulus, WidePulseIsATrapezoid)
{
    const double ramp = ramp_of(0.3);
    for (const double width : {ramp + 2 * time_grid, 700e-12, 3e-9}) {
        const auto where = fmt::format("{} ps", width * 1e12);
        const auto probed = probe_pulse(high_pulse(), 0.3, width);
        const double closing = probed.placement.related;
        const double opening = closing - width;
        ASSERT_EQ(probed.points.size(), 4u) << where;
        const std::vector<std::pair<double, double>> expected = {
            {opening - ramp / 2, 0.0}, {opening + ramp / 2, vdd}, {closing - ramp / 2, vdd}, {closing + ramp / 2, 0.0}};
        for (std::size_t k = 0; k < 4; ++k) {
            EXPECT_NEAR(probed.points[k].first, expected[k].first, 1e-18) << where << " point " << k;
            EXPECT_DOUBLE_EQ(probed.points[k].second, expected[k].second) << where << " point " << k;
        }
        const auto crossings = half_crossings(probed.points);
        ASSERT_EQ(crossings.size(), 2u) << where;
        EXPECT_NEAR(crossings[1] - crossings[0], width, 1e-17) << where;
    }
}

// Within two grid steps of the ramp, the full edges are joined by one step
TEST(RecheckPulseStimulus, PulseOfItsOwnRampJoinsFullEdges)
{
    const double ramp = ramp_of(0.3);
    for (const double width : {ramp, ramp + time_grid}) {
        const auto probed = probe_pulse(high_pulse(), 0.3, width);
        ASSERT_EQ(probed.points.size(), 4u);
        EXPECT_DOUBLE_EQ(probed.points[1].second, vdd);
        EXPECT_DOUBLE_EQ(probed.points[2].second, vdd);
        EXPECT_EQ(probed.points[2].first - probed.points[1].first, time_grid);
        const auto crossings = half_crossings(probed.points);
        ASSERT_EQ(crossings.size(), 2u);
        EXPECT_NEAR(crossings[1] - crossings[0], width, 2 * time_grid);
    }
}

TEST(RecheckPulseStimulus, WidthMustBePositive)
{
    const auto corner = probe::corner();
    for (const double width : {0.0, -1e-12, -2e-9, std::numeric_limits<double>::quiet_NaN()}) {
        EXPECT_THROW(schedule_probe(pulse_cell(), clk_pulse(), high_pulse(), history_none, corner, 0.3, 0.3, width),
                     RecheckError)
            << width;
        EXPECT_THROW(pulse_edges(ramp_of(0.3), width, true), RecheckError) << width;
    }
    EXPECT_NO_THROW(schedule_probe(pulse_cell(), clk_pulse(), high_pulse(), history_none, corner, 0.3, 0.3, 1e-15));
}

TEST(RecheckPulseStimulus, OneSlewAndStraightRampsOnly)
{
    EXPECT_THROW(
        schedule_probe(pulse_cell(), clk_pulse(), high_pulse(), history_none, probe::corner(), 0.1, 0.3, 100e-12),
        RecheckError);

    // a driver waveform whose 50% lies at a fifth of the ramp
    auto corner = probe::corner();
    DriverWaveform waveform;
    waveform.template_name = "driver_waveform_template";
    waveform.name = "fifth";
    waveform.slews = {0.01, 1.5};
    waveform.voltages = {0.0, 0.5, 1.0};
    waveform.times = {{0.0, 0.004, 0.02}, {0.0, 0.6, 3.0}};
    corner.driver_waveform = waveform;
    EXPECT_THROW(schedule_probe(pulse_cell(), clk_pulse(), high_pulse(), history_none, corner, 0.3, 0.3, 100e-12),
                 RecheckError);

    // a straight one of three points, as the kit writes it, is taken
    waveform.times = {{0.0, 0.01 / 1.2, 0.01 / 0.6}, {0.0, 1.5 / 1.2, 1.5 / 0.6}};
    corner.driver_waveform = waveform;
    const auto schedule =
        schedule_probe(pulse_cell(), clk_pulse(), high_pulse(), history_none, corner, 0.3, 0.3, 100e-12);
    EXPECT_NEAR(schedule.edges[schedule.related].shape.points.back().first, (ramp_of(0.3) + 100e-12) / 2 - time_grid,
                1e-18);
}

// ---------------------------------------------------------------------------
// edges around the pulse
// ---------------------------------------------------------------------------
TEST(RecheckPulsePlacement, TriggerFallAndJudgedWindow)
{
    const double ramp = ramp_of(0.1);
    const double delay = 70e-12;
    const double width = 300e-12;

    // high pulse timed from its opening; the closing edge ends the 90% hold
    auto probed = probe_pulse(high_pulse(), 0.1, width, delay);
    EXPECT_FALSE(probed.schedule.related_return);
    EXPECT_NEAR(probed.placement.trigger, probed.placement.related - width, 1e-18);
    ASSERT_TRUE(probed.placement.fall_start);
    EXPECT_NEAR(*probed.placement.fall_start, probed.placement.related - ramp / 2, 1e-18);
    EXPECT_NEAR(probed.placement.judged_from, probed.placement.related, 1e-18);

    // low pulse timed from its closing edge; the third edge ends the hold
    probed = probe_pulse(low_pulse(), 0.1, width, delay);
    ASSERT_TRUE(probed.schedule.related_return);
    const auto back = *probed.schedule.related_return;
    const auto& edge = probed.schedule.edges[back];
    EXPECT_EQ(edge.pin, "CLK");
    EXPECT_EQ(edge.to, 0);
    EXPECT_NEAR(edge.shape.ramp, ramp, 1e-18);
    EXPECT_NEAR(probed.placement.starts[back] + edge.shape.half, probed.placement.related + ramp + edge_gap + delay,
                1e-18);
    ASSERT_TRUE(probed.placement.fall_start);
    EXPECT_NEAR(*probed.placement.fall_start, probed.placement.starts[back], 1e-18);
    EXPECT_NEAR(probed.placement.trigger, probed.placement.related, 1e-18);
    EXPECT_NEAR(probed.placement.end, probed.placement.starts[back] + ramp + delay + end_gap, 1e-18);

    // a standing output is judged from the closing 50% crossing
    probed = probe_pulse(low_stand(), 0.1, width, delay);
    EXPECT_FALSE(probed.schedule.related_return);
    EXPECT_FALSE(probed.placement.fall_start);
    EXPECT_NEAR(probed.placement.judged_from, probed.placement.related, 1e-18);

    // setup and hold stay judged from the related edge's start
    const auto rc_gate = load_description(probe::cases + "/rc_gate.toml");
    const auto& setup = rc_gate.constraints.at(0);
    const auto schedule =
        schedule_probe(rc_gate, setup, setup.states.at(1), history_held, probe::corner(), 0.5, 0.1, 50e-12);
    const auto placement = place(schedule, delay, vdd);
    EXPECT_NEAR(placement.judged_from, placement.related_start, 1e-18);
}

TEST(RecheckPulsePlacement, PreludeAtTheSideSlewAndAClearWindow)
{
    const double delay = 80e-12;
    const double side = ramp_of(pulse_cell().side_slew);
    const auto probed = probe_pulse(low_stand(), 1.5, 400e-12, delay);
    const auto& schedule = probed.schedule;
    ASSERT_EQ(low_stand().prelude.size(), 4u);
    double at = first_edge;
    for (std::size_t k = 0; k < 4; ++k) {
        EXPECT_FALSE(schedule.edges[k].window);
        EXPECT_NEAR(schedule.edges[k].shape.ramp, side, 1e-18) << k;
        EXPECT_NEAR(probed.placement.starts[k], at, 1e-18) << k;
        at += side + edge_gap + delay;
    }
    EXPECT_NEAR(probed.placement.starts[4], at, 1e-18);
}

TEST(RecheckPulsePlacement, ReferenceWidthIsTwoNanosecondsOrTheRamps)
{
    const auto corner = probe::corner();
    EXPECT_DOUBLE_EQ(reference_offset(clk_pulse(), high_pulse(), corner, 0.01, 0.01), 2e-9);
    // T + T / 2 + E + 100 ps at 2.5 ns ramps
    EXPECT_NEAR(reference_offset(clk_pulse(), low_pulse(), corner, 1.5, 1.5), 4.45e-9, 1e-18);
}

// ---------------------------------------------------------------------------
// one-axis and full points
// ---------------------------------------------------------------------------
TEST(RecheckPulsePoints, FirstIndexAndThirtyPercentOfTheLastInterval)
{
    const std::vector<double> index = {0.01, 0.1, 0.3};
    const auto points = one_axis_check_points(index);
    ASSERT_EQ(points.size(), 2u);
    EXPECT_EQ(points[0].name, "grid");
    EXPECT_TRUE(points[0].one_axis);
    EXPECT_DOUBLE_EQ(points[0].related, 0.01);
    EXPECT_EQ(points[1].name, "off-grid");
    EXPECT_DOUBLE_EQ(points[1].related, 0.16);
    EXPECT_DOUBLE_EQ(points[1].constrained, points[1].related);
    EXPECT_GT(points[1].related, index[1]);
    EXPECT_LT(points[1].related, index[2]);
    EXPECT_EQ(point_text(points[1]), "(0.16 ns)");
}

TEST(RecheckPulsePoints, LinearValueOffTheGridOnATableWhoseValuesAllDiffer)
{
    Table table;
    table.index_1 = {0.01, 0.1, 0.3};
    table.values = {{0.02}, {0.05}, {0.13}};
    const auto points = one_axis_check_points(table.index_1);
    EXPECT_DOUBLE_EQ(value_at(table, points[0]), 0.02);
    EXPECT_NEAR(value_at(table, points[1]), 0.7 * 0.05 + 0.3 * 0.13, 1e-15);
    // the first interval, the grid and the ends
    EXPECT_NEAR(linear(table, 0.055), 0.035, 1e-15);
    EXPECT_DOUBLE_EQ(linear(table, 0.1), 0.05);
    EXPECT_DOUBLE_EQ(linear(table, 0.3), 0.13);
    EXPECT_THROW(linear(table, 0.31), RecheckError);
    EXPECT_THROW(linear(table, 0.0), RecheckError);

    // the values reversed give the mirrored value, so no end is favoured
    table.values = {{0.13}, {0.05}, {0.02}};
    EXPECT_NEAR(value_at(table, points[1]), 0.7 * 0.05 + 0.3 * 0.02, 1e-15);
}

TEST(RecheckPulsePoints, OneAxisTableWithoutALastIntervalIsAnError)
{
    EXPECT_THROW(one_axis_check_points({0.5}), RecheckError);
    EXPECT_THROW(one_axis_check_points({}), RecheckError);
    EXPECT_THROW(one_axis_check_points({0.5, 0.5}), RecheckError);
    EXPECT_THROW(one_axis_full_points({0.5, 0.1}), RecheckError);
    Table garbled;
    garbled.index_1 = {0.01, 0.1};
    garbled.values = {{0.02, 0.03}, {0.05, 0.06}};
    EXPECT_THROW(linear(garbled, 0.05), RecheckError);
}

TEST(RecheckFullPoints, EveryGridPointAndCellCentreOfAThreeByFourTable)
{
    const std::vector<double> related = {0.01, 0.5, 1.5};
    const std::vector<double> constrained = {0.02, 0.1, 0.6, 1.4};
    const auto points = full_points(related, constrained);
    ASSERT_EQ(points.size(), 18u);
    std::size_t k = 0;
    for (const double x : related)
        for (const double y : constrained) {
            EXPECT_EQ(points[k].name, "grid");
            EXPECT_DOUBLE_EQ(points[k].related, x);
            EXPECT_DOUBLE_EQ(points[k].constrained, y);
            EXPECT_FALSE(points[k].one_axis);
            ++k;
        }
    for (const double x : {0.255, 1.0})
        for (const double y : {0.06, 0.35, 1.0}) {
            EXPECT_EQ(points[k].name, "centre");
            EXPECT_DOUBLE_EQ(points[k].related, x);
            EXPECT_DOUBLE_EQ(points[k].constrained, y);
            ++k;
        }
    EXPECT_THROW(full_points({0.01}, constrained), RecheckError);
    EXPECT_THROW(full_points(related, {0.1, 0.02}), RecheckError);
}

TEST(RecheckFullPoints, EveryIndexAndIntervalMidpointOfAFourPointTable)
{
    const auto points = one_axis_full_points({0.01, 0.1, 0.3, 1.5});
    ASSERT_EQ(points.size(), 7u);
    const std::vector<std::pair<std::string, double>> expected = {
        {"grid", 0.01}, {"grid", 0.1}, {"grid", 0.3}, {"grid", 1.5}, {"centre", 0.055}, {"centre", 0.2}, {"centre", 0.9}};
    for (std::size_t k = 0; k < expected.size(); ++k) {
        EXPECT_EQ(points[k].name, expected[k].first) << k;
        EXPECT_DOUBLE_EQ(points[k].related, expected[k].second) << k;
        EXPECT_TRUE(points[k].one_axis) << k;
    }
}

// ---------------------------------------------------------------------------
// deck text
// ---------------------------------------------------------------------------
TEST(RecheckPulseDeck, JoinedEdgeStandAndFallLines)
{
    TablePlan rise;
    rise.constraint = clk_pulse().name;
    rise.table = "rise_constraint";
    rise.points = {{{"grid", 0.3, 0.3, true}, {0.2, 0.2}}};
    rise.states = {2};
    rise.histories = {history_none};
    TablePlan fall;
    fall.constraint = clk_pulse().name;
    fall.table = "fall_constraint";
    fall.points = {{{"grid", 0.1, 0.1, true}, {0.1, 0.1}}};
    fall.states = {0, 1};
    fall.histories = {history_none};
    auto setting = probe::setting();
    setting.netlist = probe::cases + "/rc_gate.spice";
    const auto deck = group_deck(pulse_cell(), {rise, fall}, probe::corner(), setting,
                                 {"CLK", "D", "VGND", "VPWR", "Q"});
    ASSERT_EQ(deck.probes.size(), 15u);
    const auto& text = deck.job.deck;

    // the runt's closing edge starts one grid step after its top
    const std::regex joined(R"(let (rk_w_CLK_\d+)\[6\] = (rk_w_CLK_\d+)\[4\] \+ 8\.8817841970012523e-16\n)");
    std::smatch match;
    ASSERT_TRUE(std::regex_search(text, match, joined));
    EXPECT_EQ(match[1], match[2]);

    // the standing state, probed last, is judged from t_r and measures no t90
    const auto stand = text.find("state 'D changed to 0 while CLK high' pass-fail v + 3 ps");
    ASSERT_NE(stand, std::string::npos);
    const auto stand_from = text.find("let rk_from = ", stand);
    ASSERT_NE(stand_from, std::string::npos);
    EXPECT_EQ(text.compare(stand_from, 20, "let rk_from = rk_tr\n"), 0);
    EXPECT_EQ(text.find("rk_t90", stand), std::string::npos);

    // the low pulse holds until its third edge starts, which moves with P
    EXPECT_TRUE(std::regex_search(text, std::regex(R"(let rk_tf = rk_tr \+ [0-9.e+-]+ \+ rk_p\n)")));
    EXPECT_NE(probe_label(deck, deck.probes[0]).find("grid point (0.3 ns) state 'D held 1' reference"),
              std::string::npos);
}
