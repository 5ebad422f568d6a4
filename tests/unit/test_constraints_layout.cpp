// ---------------------------------------------------------------------------
// test_constraints_layout.cpp  search probe edge placement
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <map>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"

#include "constraints/layout.h"

using namespace nodelle;
using namespace nodelle::constraints;

namespace {

constexpr double tolerance = 1e-18;          // s

using probe::rc_gate;

double end_of(const ProbeLayout& layout, const ProbeTimes& times, std::size_t edge)
{
    return times.starts[edge] + layout.edges[edge].shape.ramp;
}

double middle_of(const ProbeLayout& layout, const ProbeTimes& times, std::size_t edge)
{
    return times.starts[edge] + layout.edges[edge].shape.half;
}

// Every rule of one placed probe
void expect_placed(const ConstraintDescription& constraint, const ProbeLayout& layout, double offset,
                   double placement, const std::string& where)
{
    const auto times = place(layout, offset, placement);
    ASSERT_EQ(times.starts.size(), layout.edges.size()) << where;

    // no overlap on one pin
    std::map<std::string, std::vector<std::size_t>> by_pin;
    for (std::size_t k = 0; k < layout.edges.size(); ++k)
        by_pin[layout.edges[k].pin].push_back(k);
    for (auto& [pin, edges] : by_pin) {
        std::sort(edges.begin(), edges.end(), [&](auto a, auto b) { return times.starts[a] < times.starts[b]; });
        for (std::size_t k = 1; k < edges.size(); ++k)
            EXPECT_GT(times.starts[edges[k]], end_of(layout, times, edges[k - 1])) << where << ", pin " << pin;
    }

    // the window starts at T0
    const double first = *std::min_element(times.starts.begin(), times.starts.end());
    EXPECT_NEAR(first, first_start, tolerance) << where;
    for (const double start : times.starts)
        EXPECT_GE(start, first_start - tolerance) << where;

    // related and probed 50% crossings
    const auto related = layout.related_edge;
    const auto probed = layout.probed_edge;
    EXPECT_NEAR(middle_of(layout, times, related), times.related, tolerance) << where;
    const double sign = constraint.setup() ? -1.0 : 1.0;
    EXPECT_NEAR(middle_of(layout, times, probed), times.related + sign * offset, tolerance) << where;

    // the unsearched data edges keep P + 100 ps clear of both: a setup's
    // return after them, the changed history's old value before them
    const double gap = placement + edge_gap;
    std::size_t unsearched = 0;
    for (std::size_t other = 0; other < layout.edges.size(); ++other) {
        if (layout.edges[other].pin != constraint.pin || other == probed)
            continue;
        ++unsearched;
        if (other == layout.old_value) {
            EXPECT_LE(end_of(layout, times, other), times.starts[related] - gap + tolerance) << where;
            EXPECT_LE(end_of(layout, times, other), times.starts[probed] - gap + tolerance) << where;
        } else {
            EXPECT_TRUE(constraint.setup()) << where;
            EXPECT_GE(times.starts[other], end_of(layout, times, related) + gap - tolerance) << where;
            EXPECT_GE(times.starts[other], end_of(layout, times, probed) + gap - tolerance) << where;
        }
    }
    const bool changed = layout.old_value < layout.edges.size();
    EXPECT_EQ(unsearched, (constraint.setup() ? 1u : 0u) + (changed ? 1u : 0u)) << where;

    // the related return and the end
    ASSERT_LT(layout.related_return, layout.edges.size()) << where;
    EXPECT_EQ(times.fall_start, times.starts[layout.related_return]) << where;
    EXPECT_NEAR(middle_of(layout, times, layout.related_return),
                times.related + placement + layout.edges[related].shape.ramp + edge_gap, tolerance)
        << where;
    double last = 0.0;
    for (std::size_t k = 0; k < layout.edges.size(); ++k)
        last = std::max(last, end_of(layout, times, k));
    EXPECT_NEAR(times.end, last + placement + settle_tail, tolerance) << where;
}

}  // namespace

TEST(ConstraintLayout, EdgesKeepTheirGapsFromMinusToPlusThreeNanoseconds)
{
    const auto corner = probe::corner();
    for (const auto& constraint : rc_gate().constraints)
        for (const auto& state : constraint.states)
            for (const auto& [related, constrained] :
                 std::vector<std::pair<double, double>>{{0.01, 0.01}, {0.01, 1.5}, {1.5, 0.01}, {1.5, 1.5}}) {
                for (const auto& history : constraint.histories) {
                    const auto layout =
                        make_layout(rc_gate(), constraint, state, corner, related, constrained, history);
                    for (int step = -12; step <= 12; ++step)
                        for (const double placement : {50e-12, 600e-12}) {
                            const double offset = step * 250e-12;
                            expect_placed(constraint, layout, offset, placement,
                                          fmt::format("{} '{}' ({}) at {}/{} ns, offset {} ps, P {} ps",
                                                      constraint.name, state.name, history, related, constrained,
                                                      offset * 1e12, placement * 1e12));
                        }
                }
            }
}

TEST(ConstraintLayout, StraightRampRunsSlewOverSixTenths)
{
    const auto corner = probe::corner();
    for (const bool rising : {true, false})
        for (const double slew : {0.01, 0.05, 1.5}) {
            const auto shape = edge_shape(corner, slew, rising);
            const double ramp = slew * 1e-9 / 0.6;
            EXPECT_NEAR(shape.ramp, ramp, ramp * 1e-15);
            EXPECT_NEAR(shape.half, ramp / 2, ramp * 1e-15);
            ASSERT_EQ(shape.points.size(), 2u);
            EXPECT_EQ(shape.points.front().second, rising ? 0.0 : 1.0);
        }
}

TEST(ConstraintLayout, GridStepIsThePowerOfTwoBelowTheStep)
{
    EXPECT_EQ(grid_step(1e-12), std::exp2(-40));
    EXPECT_EQ(grid_step(1e-13), std::exp2(-44));
    EXPECT_EQ(grid_step(std::exp2(-49)), std::exp2(-49));
    EXPECT_THROW(grid_step(std::exp2(-51)), DescriptionError);
    EXPECT_THROW(grid_step(1e-16), DescriptionError);
    EXPECT_THROW(grid_step(0.0), DescriptionError);
    EXPECT_THROW(grid_step(NAN), DescriptionError);
}

TEST(ConstraintLayout, PreludeThatMovesTheConstrainedPinThrows)
{
    const auto& constraint = rc_gate().constraints.at(0);
    auto state = constraint.states.at(0);
    state.prelude = {{"D", 1}, {"D", 0}};
    try {
        make_layout(rc_gate(), constraint, state, probe::corner(), 0.05, 0.05, history_held);
        FAIL() << "a prelude on D was laid out";
    } catch (const DescriptionError& error) {
        EXPECT_NE(std::string(error.what()).find("may not move the constrained pin"), std::string::npos)
            << error.what();
    }
}

// A prelude on CLK: its edges start at T0 and one gap apart, and the window
// follows P + 100 ps after the last of them ends
TEST(ConstraintLayout, PreludeEdgesComeFirstAndTheWindowFollowsThem)
{
    const auto& constraint = rc_gate().constraints.at(0);
    auto state = constraint.states.at(0);
    state.prelude = {{"CLK", 1}, {"CLK", 0}};
    const auto layout = make_layout(rc_gate(), constraint, state, probe::corner(), 0.05, 0.05, history_held);
    const double side = rc_gate().side_slew * 1e-9 / 0.6;
    for (const double placement : {50e-12, 600e-12}) {
        const auto times = place(layout, 100e-12, placement);
        EXPECT_NEAR(times.starts[0], first_start, tolerance);
        EXPECT_NEAR(times.starts[1], first_start + side + placement + edge_gap, tolerance);
        double window = INFINITY;
        for (std::size_t k = 2; k < layout.edges.size(); ++k)
            window = std::min(window, times.starts[k]);
        EXPECT_NEAR(window, times.starts[1] + side + placement + edge_gap, tolerance);
    }
}

// The old value's edge in the changed history ends P + 100 ps before the
// earlier of the related and probed ramps, with P at least the first estimate
TEST(ConstraintLayout, ChangedHistoryEndsTheOldValueBeforeTheEarlierRamp)
{
    for (const auto& constraint : rc_gate().constraints) {
        if (constraint.pulse_width())
            continue;
        const auto& state = constraint.states.front();
        const auto layout = make_layout(rc_gate(), constraint, state, probe::corner(), 0.05, 1.5, history_changed);
        ASSERT_LT(layout.old_value, layout.edges.size()) << constraint.name;
        EXPECT_EQ(layout.initial.at(constraint.pin), state.data_rises() ? 1 : 0) << constraint.name;
        for (const double offset : {-400e-12, 300e-12, 2e-9}) {
            for (const double placement : {200e-12, 700e-12}) {
                const auto times = place(layout, offset, placement);
                const double earlier = std::min(times.starts[layout.related_edge], times.starts[layout.probed_edge]);
                EXPECT_NEAR(end_of(layout, times, layout.old_value),
                            earlier - std::max(placement, delay_estimate) - edge_gap, tolerance)
                    << constraint.name << " at " << offset * 1e12 << " ps, P " << placement * 1e12 << " ps";
            }
        }
    }
}

TEST(ConstraintLayout, HeldHistoryStartsAtTheOldLevelWithNoEdgeBefore)
{
    for (const auto& constraint : rc_gate().constraints) {
        if (constraint.pulse_width())
            continue;
        const auto& state = constraint.states.front();
        const auto layout = make_layout(rc_gate(), constraint, state, probe::corner(), 0.05, 1.5, history_held);
        EXPECT_EQ(layout.old_value, layout.edges.size()) << constraint.name;
        EXPECT_EQ(layout.initial.at(constraint.pin), state.start.at(constraint.pin)) << constraint.name;
    }
}

TEST(ConstraintLayout, HistoryThatDoesNotFitTheTableThrows)
{
    const auto& setup = rc_gate().constraints.at(0);
    EXPECT_THROW(make_layout(rc_gate(), setup, setup.states.at(0), probe::corner(), 0.05, 0.05, history_none),
                 DescriptionError);
    EXPECT_THROW(make_layout(rc_gate(), setup, setup.states.at(0), probe::corner(), 0.05, 0.05, "nokit"),
                 DescriptionError);
}

// CLK stays high 2 ns after its ramp ends, whatever P is
TEST(ConstraintLayout, ReturnAfterHoldsTheRelatedPinForItsTime)
{
    auto constraint = rc_gate().constraints.at(0);
    constraint.related_returns = true;
    constraint.return_after = 2.0;
    const auto layout =
        make_layout(rc_gate(), constraint, constraint.states.at(0), probe::corner(), 0.05, 0.05, history_held);
    ASSERT_LT(layout.related_return, layout.edges.size());
    for (const double placement : {50e-12, 600e-12}) {
        const auto times = place(layout, 100e-12, placement);
        EXPECT_NEAR(times.fall_start, end_of(layout, times, layout.related_edge) + 2e-9, tolerance)
            << "P " << placement * 1e12 << " ps";
    }
}
