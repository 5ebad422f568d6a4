// ---------------------------------------------------------------------------
// test_recheck_judge.cpp  recheck judges, the v +- 3 ps rule and echoes
// ---------------------------------------------------------------------------
#include <functional>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"

#include "recheck/deck.h"
#include "recheck_cases.h"

using namespace nodelle;
using namespace nodelle::recheck;

namespace {

constexpr double vdd = 1.8;

Reading settled(double final)
{
    return {final, final, final, std::nullopt, std::nullopt, std::nullopt, std::nullopt};
}

// a pulse that peaks at vdd; gap is t_fall_start - t90
Reading pulse(double gap, std::optional<double> low)
{
    return {0.0, vdd, 0.0, 50e-12, vdd, gap, low};
}

using cases::echo_log;
using cases::rc_gate_deck;

// the error that reading gives once probe `probe`'s line is changed
std::string read_error(const GroupDeck& deck, std::size_t probe, const std::function<void(std::string&)>& change)
{
    try {
        read_group_log(deck, echo_log(deck, [&](std::size_t k, std::string& line) {
                           if (k == probe)
                               change(line);
                       }),
                       vdd);
    } catch (const RecheckError& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

// ---------------------------------------------------------------------------
// judges
// ---------------------------------------------------------------------------
TEST(RecheckJudge, FollowFinalAtTenPercentOfTheSwing)
{
    EXPECT_TRUE(judge("follow", settled(vdd - 0.0999 * vdd), 0, vdd, 50e-12).pass_fail);
    EXPECT_FALSE(judge("follow", settled(vdd - 0.1001 * vdd), 0, vdd, 50e-12).pass_fail);
    EXPECT_TRUE(judge("follow", settled(0.0999 * vdd), 1, vdd, 50e-12).pass_fail);
    EXPECT_FALSE(judge("follow", settled(0.1001 * vdd), 1, vdd, 50e-12).pass_fail);
}

TEST(RecheckJudge, StandFinalAndExcursion)
{
    // final within 10% of the old rail
    EXPECT_TRUE(judge("stand", settled(0.0999 * vdd), 0, vdd, {}).pass_fail);
    EXPECT_FALSE(judge("stand", settled(0.1001 * vdd), 0, vdd, {}).pass_fail);

    // excursion under half the swing for pass-fail, above and below the rail
    Reading reading = settled(0.0);
    reading.top = 0.4999 * vdd;
    EXPECT_TRUE(judge("stand", reading, 0, vdd, {}).pass_fail);
    reading.top = 0.5 * vdd;
    EXPECT_FALSE(judge("stand", reading, 0, vdd, {}).pass_fail);
    reading = settled(vdd);
    reading.bottom = vdd - 0.4999 * vdd;
    EXPECT_TRUE(judge("stand", reading, 1, vdd, {}).pass_fail);
    reading.bottom = vdd - 0.5001 * vdd;
    EXPECT_FALSE(judge("stand", reading, 1, vdd, {}).pass_fail);

    // and under 10% for pushout
    reading = settled(0.0);
    reading.top = 0.0999 * vdd;
    EXPECT_TRUE(judge("stand", reading, 0, vdd, {}).pushout);
    reading.top = 0.1 * vdd;
    const auto verdict = judge("stand", reading, 0, vdd, {});
    EXPECT_TRUE(verdict.pass_fail);
    EXPECT_FALSE(verdict.pushout);
}

TEST(RecheckJudge, DelayRatioAtOnePointOne)
{
    const double reference = 80e-12;
    Reading reading = settled(vdd);
    reading.delay = 1.0999 * reference;
    EXPECT_TRUE(judge("follow", reading, 0, vdd, reference).pushout);
    reading.delay = 1.1001 * reference;
    const auto late = judge("follow", reading, 0, vdd, reference);
    EXPECT_TRUE(late.pass_fail);
    EXPECT_FALSE(late.pushout);

    // no output edge, or no reference, is no pushout pass
    reading.delay.reset();
    EXPECT_FALSE(judge("follow", reading, 0, vdd, reference).pushout);
    reading.delay = reference;
    EXPECT_FALSE(judge("follow", reading, 0, vdd, std::nullopt).pushout);

    Reading pulsed = pulse(10e-12, vdd);
    pulsed.delay = 1.0999 * reference;
    EXPECT_TRUE(judge("pulse", pulsed, 0, vdd, reference).pushout);
    pulsed.delay = 1.1001 * reference;
    EXPECT_FALSE(judge("pulse", pulsed, 0, vdd, reference).pushout);
}

TEST(RecheckJudge, PulsePeakReachesNinetyPercent)
{
    // the peak alone decides where the crossing comes after the fall starts
    Reading reading = pulse(-5e-12, std::nullopt);
    reading.peak = 0.9001 * vdd;
    EXPECT_TRUE(judge("pulse", reading, 0, vdd, 50e-12).pass_fail);
    reading.peak = 0.8999 * vdd;
    EXPECT_FALSE(judge("pulse", reading, 0, vdd, 50e-12).pass_fail);

    // and where it comes before, with a hold at the rail
    reading = pulse(10e-12, vdd);
    reading.peak = 0.9001 * vdd;
    EXPECT_TRUE(judge("pulse", reading, 0, vdd, 50e-12).pass_fail);
    reading.peak = 0.8999 * vdd;
    EXPECT_FALSE(judge("pulse", reading, 0, vdd, 50e-12).pass_fail);

    // no peak measured
    reading.peak.reset();
    EXPECT_FALSE(judge("pulse", reading, 0, vdd, 50e-12).pass_fail);
}

TEST(RecheckJudge, PulseHoldsNinetyPercentFromTheCrossingToTheFallStart)
{
    EXPECT_TRUE(judge("pulse", pulse(10e-12, 0.9 * vdd), 0, vdd, 50e-12).pass_fail);
    // a dip just below 90% before the fall starts
    EXPECT_FALSE(judge("pulse", pulse(10e-12, 0.8999 * vdd), 0, vdd, 50e-12).pass_fail);
    EXPECT_FALSE(judge("pulse", pulse(1e-15, 0.8999 * vdd), 0, vdd, 50e-12).pass_fail);
    // a crossing before the fall start with no hold measured
    EXPECT_FALSE(judge("pulse", pulse(10e-12, std::nullopt), 0, vdd, 50e-12).pass_fail);
    // a crossing at or after the fall start needs no hold
    EXPECT_TRUE(judge("pulse", pulse(0.0, std::nullopt), 0, vdd, 50e-12).pass_fail);
    EXPECT_TRUE(judge("pulse", pulse(-1e-15, 0.5 * vdd), 0, vdd, 50e-12).pass_fail);
    EXPECT_TRUE(judge("pulse", pulse(-200e-12, std::nullopt), 0, vdd, 50e-12).pass_fail);
    // never crossed 90%
    Reading runt = pulse(0.0, std::nullopt);
    runt.gap.reset();
    runt.peak = 1.6;
    EXPECT_FALSE(judge("pulse", runt, 0, vdd, 50e-12).pass_fail);
    // a final value at the rail does not make a pulse
    EXPECT_FALSE(judge("pulse", settled(vdd), 0, vdd, 50e-12).pass_fail);
}

TEST(RecheckJudge, UnknownOutcomeIsAnError)
{
    EXPECT_THROW(judge("glitch", settled(0.0), 0, vdd, {}), RecheckError);
}

// ---------------------------------------------------------------------------
// v + 3 ps and v - 3 ps
// ---------------------------------------------------------------------------
TEST(RecheckRule, TwoStatesOfUnequalBoundariesInBothOrders)
{
    const std::vector<std::vector<double>> orders = {{100.0, 120.0}, {120.0, 100.0}};
    for (const auto& boundaries : orders) {
        auto passes = [&](double offset) {
            std::vector<bool> flags;
            for (const double boundary : boundaries)
                flags.push_back(offset >= boundary);
            return flags;
        };
        auto check = [&](double v) { return holds(passes(v + 3.0), passes(v - 3.0)); };
        EXPECT_TRUE(check(120.0));      // v + 3 passes in both, v - 3 fails in the later one
        EXPECT_TRUE(check(122.0));
        EXPECT_FALSE(check(100.0));     // the earlier boundary: v + 3 fails in the later state
        EXPECT_FALSE(check(116.0));
        EXPECT_FALSE(check(124.0));     // v - 3 passes in every state
    }
}

TEST(RecheckRule, UnequalStateCountsAreAnError)
{
    EXPECT_THROW(holds({true, true}, {false}), RecheckError);
    EXPECT_THROW(holds({}, {}), RecheckError);
}

// ---------------------------------------------------------------------------
// echoes
// ---------------------------------------------------------------------------
TEST(RecheckEcho, EveryProbeIsRead)
{
    const auto deck = rc_gate_deck();
    ASSERT_EQ(deck.probes.size(), 10u);
    const auto outcomes = read_group_log(deck, echo_log(deck), vdd);
    ASSERT_EQ(outcomes.size(), 10u);
    EXPECT_TRUE(outcomes[0].verdict.pass_fail && outcomes[0].verdict.pushout);
    EXPECT_DOUBLE_EQ(*outcomes[1].reference_delay, 50e-12);
}

TEST(RecheckEcho, MissingOrGarbledEchoFails)
{
    const auto deck = rc_gate_deck();
    EXPECT_NE(read_error(deck, 3, [](std::string& line) { line.clear(); }).find("point line missing"),
              std::string::npos);
    EXPECT_NE(read_error(deck, 2, [](std::string& line) { line.replace(line.find("final=0"), 7, "final=0x"); })
                  .find("not a finite number"),
              std::string::npos);
    EXPECT_NE(read_error(deck, 4, [](std::string& line) { line.erase(line.find(" low="), 9); })
                  .find("measurement missing"),
              std::string::npos);
}

TEST(RecheckEcho, DeckPlacementOrFailedReferenceFails)
{
    const auto deck = rc_gate_deck();
    EXPECT_NE(read_error(deck, 2, [](std::string& line) { line.replace(line.find(" tr="), 4, " tr=1"); })
                  .find("the deck placed the related edge"),
              std::string::npos);
    EXPECT_NE(read_error(deck, 3, [](std::string& line) { line.replace(line.find(" p="), 3, " p=2"); })
                  .find("placed with P"),
              std::string::npos);
    // a reference probe that never pulses
    EXPECT_NE(read_error(deck, 5, [](std::string& line) { line.replace(line.find("gap=6E-10"), 9, "gap=-1"); })
                  .find("off-grid point (0.8, 1.2 ns) state 'enable' (held) reference: the reference probe"),
              std::string::npos);
}
