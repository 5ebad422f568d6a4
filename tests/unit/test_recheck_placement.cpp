// ---------------------------------------------------------------------------
// test_recheck_placement.cpp  recheck probe edge placement
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <optional>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"

#include "recheck/probe.h"

using namespace nodelle;
using namespace nodelle::recheck;

namespace {

constexpr double vdd = 1.8;
constexpr double tolerance = 1e-16;

using probe::rc_gate;

// Every pair of edges on one pin, in time order, must leave a gap
void expect_apart(const Schedule& schedule, const Placement& placement, const std::string& where)
{
    for (std::size_t a = 0; a < schedule.edges.size(); ++a)
        for (std::size_t b = 0; b < schedule.edges.size(); ++b) {
            if (a == b || schedule.edges[a].pin != schedule.edges[b].pin || placement.starts[a] > placement.starts[b])
                continue;
            EXPECT_LT(placement.starts[a] + schedule.edges[a].shape.ramp, placement.starts[b]) << where;
        }
}

double middle(const Schedule& schedule, const Placement& placement, std::size_t edge)
{
    return placement.starts[edge] + schedule.edges[edge].shape.half;
}

double end(const Schedule& schedule, const Placement& placement, std::size_t edge)
{
    return placement.starts[edge] + schedule.edges[edge].shape.ramp;
}

// The probe corner with a driver waveform whose 50% lies at a fifth of the
// ramp, so that start to 50% and 50% to end differ
Corner shaped_corner()
{
    auto corner = probe::corner();
    DriverWaveform waveform;
    waveform.template_name = "driver_waveform_template";
    waveform.name = "fifth";
    waveform.slews = {0.01, 1.5};
    waveform.voltages = {0.0, 0.5, 1.0};
    waveform.times = {{0.0, 0.004, 0.02}, {0.0, 0.6, 3.0}};
    corner.driver_waveform = waveform;
    return corner;
}

// the constrained pin's two edges in time order
std::vector<std::size_t> data_edges(const Schedule& schedule, const std::string& pin)
{
    std::vector<std::size_t> data;
    for (std::size_t k = 0; k < schedule.edges.size(); ++k)
        if (schedule.edges[k].pin == pin)
            data.push_back(k);
    return data;
}

// Which of the bounds is the one taken, by more than 1 ps over the others
std::optional<std::size_t> taken(const std::vector<double>& bounds, double value)
{
    for (std::size_t k = 0; k < bounds.size(); ++k) {
        bool alone = std::fabs(bounds[k] - value) < 1e-15;
        for (std::size_t other = 0; other < bounds.size(); ++other)
            if (other != k && std::fabs(bounds[other] - value) < 1e-12)
                alone = false;
        if (alone)
            return k;
    }
    return std::nullopt;
}

}  // namespace

TEST(RecheckPlacement, NoEdgesOfOnePinOverlapFromMinusToPlusThreeNanoseconds)
{
    const std::vector<std::pair<double, double>> slews = {{0.01, 0.01}, {0.01, 1.5}, {1.5, 0.01}, {1.5, 1.5}};
    for (const auto& corner : {probe::corner(), shaped_corner()})
        for (const auto& constraint : rc_gate().constraints)
            for (const auto& state : constraint.states)
                for (const auto& history : constraint.histories)
                    for (const auto& [related, constrained] : slews)
                        for (int step = -60; step <= 60; ++step) {
                            const double offset = step * 50e-12;
                            const auto schedule = schedule_probe(rc_gate(), constraint, state, history, corner,
                                                                 related, constrained, offset);
                            for (const double delay : {first_estimate, 20e-12, 1.5e-9}) {
                                const auto where = fmt::format(
                                    "{} corner, {} '{}' ({}) at {}/{} ns, offset {} s, P {} s",
                                    corner.driver_waveform ? "shaped" : "straight", constraint.name, state.name,
                                    history, related, constrained, offset, delay);
                                Placement placement;
                                ASSERT_NO_THROW(placement = place(schedule, delay, vdd)) << where;
                                expect_apart(schedule, placement, where);
                                // the window starts at T0 without a prelude
                                const double first =
                                    *std::min_element(placement.starts.begin(), placement.starts.end());
                                EXPECT_NEAR(first, first_edge, tolerance) << where;
                            }
                        }
}

TEST(RecheckPlacement, ChangedHoldOldValueEdgeComesBeforeTheEarlierEdge)
{
    const auto corner = probe::corner();
    const auto& hold = rc_gate().constraints.at(1);
    ASSERT_EQ(hold.timing_type, "hold_rising");
    // -518 ps at 0.01/1.5 ns is the kit's far negative dlclkp_2 GATE fall hold
    for (const double offset : {-3e-9, -518e-12, -1e-12, 0.0, 40e-12, 3e-9})
        for (const auto& state : hold.states) {
            const auto schedule = schedule_probe(rc_gate(), hold, state, history_changed, corner, 0.01, 1.5, offset);
            const double delay = 50e-12;
            const auto placement = place(schedule, delay, vdd);
            // edges on D: the old-value edge, then the probed one
            const auto data = data_edges(schedule, "D");
            ASSERT_EQ(data.size(), 2u);
            ASSERT_EQ(schedule.old_value, data[0]);
            EXPECT_EQ(schedule.initial.at("D"), 1 - state.start.at("D"));
            EXPECT_EQ(schedule.edges[data[0]].to, state.start.at("D"));
            EXPECT_EQ(schedule.edges[data[1]].to, 1 - state.start.at("D"));

            const double related = middle(schedule, placement, schedule.related);
            EXPECT_NEAR(middle(schedule, placement, data[1]) - related, offset, 1e-15);
            const double earlier = std::min(placement.starts[data[1]], placement.starts[schedule.related]);
            EXPECT_NEAR(end(schedule, placement, data[0]) + std::max(delay, first_estimate) + edge_gap, earlier, 1e-15);
        }
}

TEST(RecheckPlacement, SetupReturnEdgesAndEndFollowTheRamps)
{
    const auto corner = probe::corner();
    const auto& setup = rc_gate().constraints.at(0);
    // the data ramp sets the return at 0.5/1.5 ns, the related ramp at 1.5/0.5 ns
    for (const auto& [related_slew, constrained_slew] : {std::pair{0.5, 1.5}, std::pair{1.5, 0.5}})
        for (const double offset : {-400e-12, 300e-12}) {
            const auto where = fmt::format("{}/{} ns, offset {} s", related_slew, constrained_slew, offset);
            const auto schedule =
                schedule_probe(rc_gate(), setup, setup.states[0], history_held, corner, related_slew,
                               constrained_slew, offset);
            const double delay = 70e-12;
            const auto placement = place(schedule, delay, vdd);
            const double related_ramp = related_slew * 1e-9 / 0.6;
            const double data_ramp = constrained_slew * 1e-9 / 0.6;

            const double related = middle(schedule, placement, schedule.related);
            EXPECT_NEAR(placement.related, related, 1e-15) << where;
            EXPECT_NEAR(middle(schedule, placement, schedule.trigger), related, 1e-15) << where;   // delay_from CLK
            EXPECT_NEAR(middle(schedule, placement, 0), related - offset, 1e-15) << where;
            const double back = std::max({related + data_ramp, related - offset + data_ramp,
                                          related + related_ramp / 2 + data_ramp / 2});
            EXPECT_NEAR(middle(schedule, placement, 1), back + delay + edge_gap, 1e-15) << where;
            ASSERT_TRUE(schedule.related_return);
            EXPECT_NEAR(middle(schedule, placement, *schedule.related_return),
                        related + delay + related_ramp + edge_gap, 1e-15)
                << where;
            EXPECT_NEAR(*placement.fall_start, related + delay + related_ramp / 2 + edge_gap, 1e-15) << where;

            double last = 0.0;
            for (std::size_t k = 0; k < schedule.edges.size(); ++k)
                last = std::max(last, end(schedule, placement, k));
            EXPECT_NEAR(placement.end, last + delay + end_gap, 1e-15) << where;
        }
}

// The return edge's 50% is the largest of t_r + P + R_c + 100 ps and the
// 50% of an edge that starts P + 100 ps after the probed or the related edge
// ends. Every bound must be the one taken somewhere in the sweep.
TEST(RecheckPlacement, SetupReturnStartsAfterTheRelatedAndTheProbedEdgeEnd)
{
    const auto& setup = rc_gate().constraints.at(0);
    ASSERT_EQ(setup.timing_type, "setup_rising");
    std::vector<int> counts(3, 0);
    for (const auto& corner : {probe::corner(), shaped_corner()})
        for (const auto& state : setup.states)
            for (const double related_slew : {0.01, 1.5})
                for (const double constrained_slew : {0.01, 1.5})
                    for (int step = -60; step <= 60; ++step) {
                        const double offset = step * 50e-12;
                        const auto schedule = schedule_probe(rc_gate(), setup, state, history_held, corner,
                                                             related_slew, constrained_slew, offset);
                        const auto data = data_edges(schedule, "D");
                        ASSERT_EQ(data.size(), 2u);
                        const auto& probed = schedule.edges[data[0]];
                        const auto& back = schedule.edges[data[1]];
                        EXPECT_EQ(probed.to, 1 - state.start.at("D"));
                        EXPECT_EQ(back.to, state.start.at("D"));

                        for (const double delay : {first_estimate, 20e-12, 1.5e-9}) {
                            const auto where = fmt::format("{} corner, '{}' at {}/{} ns, offset {} s, P {} s",
                                                           corner.driver_waveform ? "shaped" : "straight",
                                                           state.name, related_slew, constrained_slew, offset,
                                                           delay);
                            const auto placement = place(schedule, delay, vdd);
                            const double related = middle(schedule, placement, schedule.related);
                            EXPECT_NEAR(middle(schedule, placement, data[0]), related - offset, 1e-15) << where;

                            const double gap = delay + edge_gap;
                            const double start = placement.starts[data[1]];
                            EXPECT_GE(start - end(schedule, placement, data[0]), gap - 1e-15) << where;
                            EXPECT_GE(start - end(schedule, placement, schedule.related), gap - 1e-15) << where;

                            const std::vector<double> bounds = {
                                related + gap + probed.shape.ramp,
                                end(schedule, placement, data[0]) + gap + back.shape.half,
                                end(schedule, placement, schedule.related) + gap + back.shape.half,
                            };
                            const double returned = middle(schedule, placement, data[1]);
                            EXPECT_NEAR(returned, *std::max_element(bounds.begin(), bounds.end()), 1e-15) << where;
                            if (const auto bound = taken(bounds, returned))
                                ++counts[*bound];
                        }
                    }
    for (std::size_t k = 0; k < counts.size(); ++k)
        EXPECT_GT(counts[k], 0) << "bound " << k << " is never the one taken";
}

// In the changed history the old-value edge of a setup or a hold ends P +
// 100 ps before the probed or the related edge starts, whichever is
// earlier, with P no less than the first estimate. Both must be the one
// taken somewhere in the sweep.
TEST(RecheckPlacement, ChangedOldValueEdgeEndsBeforeTheRelatedAndTheProbedEdgeStart)
{
    std::vector<int> counts(2, 0);
    for (const auto& constraint : rc_gate().constraints)
        for (const auto& corner : {probe::corner(), shaped_corner()})
            for (const auto& state : constraint.states)
                for (const double related_slew : {0.01, 1.5})
                    for (const double constrained_slew : {0.01, 1.5})
                        for (int step = -60; step <= 60; step += 3) {
                            const double offset = step * 50e-12;
                            const auto schedule = schedule_probe(rc_gate(), constraint, state, history_changed,
                                                                 corner, related_slew, constrained_slew, offset);
                            const auto data = data_edges(schedule, "D");
                            ASSERT_EQ(data.size(), constraint.setup() ? 3u : 2u);
                            ASSERT_EQ(schedule.old_value, data[0]);
                            EXPECT_EQ(schedule.edges[data[0]].to, state.start.at("D"));

                            for (const double delay : {first_estimate, 20e-12}) {
                                const auto where =
                                    fmt::format("{} '{}' at {}/{} ns, offset {} s, P {} s", constraint.name,
                                                state.name, related_slew, constrained_slew, offset, delay);
                                const auto placement = place(schedule, delay, vdd);
                                const std::vector<double> bounds = {
                                    placement.starts[data[1]] - std::max(delay, first_estimate) - edge_gap,
                                    placement.starts[schedule.related] - std::max(delay, first_estimate) - edge_gap,
                                };
                                const double finish = end(schedule, placement, data[0]);
                                EXPECT_NEAR(finish, *std::min_element(bounds.begin(), bounds.end()), 1e-15) << where;
                                if (const auto bound = taken(bounds, finish))
                                    ++counts[*bound];
                            }
                        }
    for (std::size_t k = 0; k < counts.size(); ++k)
        EXPECT_GT(counts[k], 0) << "bound " << k << " is never the one taken";
}

TEST(RecheckPlacement, PreludeEdgesComeFirstAndTheWindowFollows)
{
    auto text = read_text(probe::cases + "/rc_gate.toml");
    const std::string marker = "outcome    = \"pulse\"\ndelay_from = \"CLK\"\n";
    const auto at = text.find(marker);
    ASSERT_NE(at, std::string::npos);
    text.insert(at + marker.size(), "prelude    = [ { pin = \"CLK\", to = 1 }, { pin = \"CLK\", to = 0 } ]\n");
    const auto cell = parse_description(text, "rc_gate.toml");
    const auto& setup = cell.constraints.at(0);
    ASSERT_EQ(setup.states[0].prelude.size(), 2u);

    const auto corner = probe::corner();
    const double delay = 60e-12;
    const double ramp = cell.side_slew * 1e-9 / 0.6;   // every prelude edge at the side slew
    const auto schedule = schedule_probe(cell, setup, setup.states[0], history_held, corner, 0.01, 0.5, 200e-12);
    const auto placement = place(schedule, delay, vdd);
    EXPECT_NEAR(placement.starts[0], first_edge, tolerance);
    EXPECT_NEAR(placement.starts[1], first_edge + ramp + delay + edge_gap, tolerance);
    const double window = placement.starts[1] + ramp + delay + edge_gap;
    double earliest = 1.0;
    for (std::size_t k = 2; k < schedule.edges.size(); ++k)
        earliest = std::min(earliest, placement.starts[k]);
    EXPECT_NEAR(earliest, window, tolerance);
    expect_apart(schedule, placement, "prelude");
}

TEST(RecheckPlacement, ReferenceOffsetIsTwoNanosecondsOrTheRamps)
{
    const auto corner = probe::corner();
    const auto& setup = rc_gate().constraints.at(0);
    EXPECT_DOUBLE_EQ(reference_offset(setup, setup.states[0], corner, 0.01, 0.01), 2e-9);
    // 2.5 ns ramp, 1.25 ns to the related 50%, E and 100 ps
    EXPECT_NEAR(reference_offset(setup, setup.states[0], corner, 1.5, 1.5), 4.45e-9, 1e-18);
}

TEST(RecheckPlacement, PreludeOnTheConstrainedPinIsRefusedInEveryHistory)
{
    auto text = read_text(probe::cases + "/rc_gate.toml");
    for (const std::string marker : {"name       = \"enable\"\n", "name    = \"Q stays low as D rises\"\n"}) {
        const auto at = text.find(marker);
        ASSERT_NE(at, std::string::npos);
        text.insert(at + marker.size(), "prelude = [ { pin = \"D\", to = 1 }, { pin = \"D\", to = 0 } ]\n");
    }
    const auto cell = parse_description(text, "rc_gate.toml");
    for (const auto& constraint : cell.constraints)
        for (const auto& history : {history_held, history_changed})
            EXPECT_THROW(
                schedule_probe(cell, constraint, constraint.states[0], history, probe::corner(), 0.01, 0.5, 0.0),
                RecheckError)
                << constraint.name << " " << history;
}

TEST(RecheckPlacement, HistoryThatDoesNotFitTheTimingTypeIsRefused)
{
    const auto& setup = rc_gate().constraints.at(0);
    for (const auto* history : {history_none, "settled", ""})
        EXPECT_THROW(schedule_probe(rc_gate(), setup, setup.states[0], history, probe::corner(), 0.01, 0.5, 0.0),
                     RecheckError)
            << history;
}

TEST(RecheckPlacement, EdgePointsCloserThanTwoGridStepsAreRefused)
{
    // a straight ramp of slew / 0.6 in this corner, so one interval
    const auto corner = probe::corner();
    const double slew = 2 * time_grid * 0.6 / 1e-9;   // ns
    EXPECT_NO_THROW(edge_shape(corner, 1.01 * slew, true));
    EXPECT_THROW(edge_shape(corner, 0.99 * slew, true), RecheckError);
    EXPECT_THROW(edge_shape(corner, 0.99 * slew, false), RecheckError);
}
