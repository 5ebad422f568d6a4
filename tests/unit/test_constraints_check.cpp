// ---------------------------------------------------------------------------
// test_constraints_check.cpp  centre checks, their logs and start brackets
// ---------------------------------------------------------------------------
#include <functional>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "constraints/search.h"
#include "constraints/tables.h"

using namespace nodelle;
using namespace nodelle::constraints;

namespace {

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const SearchError& error) {
        return error.what();
    }
    return "no error";
}

// ---------------------------------------------------------------------------
// logs
// ---------------------------------------------------------------------------
CheckDeck one_point()
{
    CheckDeck deck;
    deck.cell = "judge_probe";
    deck.where = "follow rise_constraint 'QF rises' (held)";
    deck.points = {{0.05, 0.05, 100e-12, 110e-12}};
    return deck;
}

// The reference and the four probes at 97.5, 102.5, 107.5 and 112.5 ps,
// each passing at or past the boundaries
std::string check_log(double pass_fail = 101e-12, double pushout = 109e-12)
{
    std::string text = "probe 0 0 off=2e-09 fin=1.8 exc=1.8 dly=5e-11 met=-0.1 pf=1 po=1 pre=1 ph=0\n";
    const std::vector<double> offsets = {97.5e-12, 102.5e-12, 107.5e-12, 112.5e-12};
    for (std::size_t k = 0; k < offsets.size(); ++k) {
        const bool passes = offsets[k] >= pass_fail;
        const bool pushes = passes && offsets[k] >= pushout;
        text += fmt::format("probe 0 {} off={:.6g} fin=1.8 exc=1.8 dly=5e-11 met={} pf={} po={} pre=1 ph=4\n", k + 1,
                            offsets[k], pushes ? -0.01 : 0.01, int(passes), int(pushes));
    }
    return text + "checked 0 ref=5e-11\n";
}

std::string log_error(const std::string& log)
{
    return error_of([&] { read_check_log(one_point(), log); });
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("the log holds no " + from);
    return text.replace(at, from.size(), to);
}

// ---------------------------------------------------------------------------
// verdicts
// ---------------------------------------------------------------------------
// One state's check probes, each passing at or past its boundary (ps), at
// interpolated values of 100 ps (pass-fail) and 110 ps (pushout)
CheckedPoint probes_of(double pass_fail, double pushout)
{
    CheckedPoint point;
    for (const double offset : {97.5, 102.5, 107.5, 112.5}) {
        Probe probe;
        probe.offset = offset * 1e-12;
        probe.pass_fail = offset >= pass_fail;
        probe.pushout = probe.pass_fail && offset >= pushout;
        point.probes.push_back(probe);
    }
    return point;
}

CheckVerdict verdict_of(const std::vector<std::pair<std::string, CheckedPoint>>& states)
{
    std::vector<StateCheck> checks;
    for (const auto& [name, probes] : states)
        checks.push_back({name, history_held, &probes});
    return judge_check(checks, "centre at related 0.05 ns, constrained 0.05 ns");
}

}  // namespace

TEST(ConstraintCheckLog, GoodLogReadsItsProbes)
{
    const auto points = read_check_log(one_point(), check_log());
    ASSERT_EQ(points.size(), 1u);
    EXPECT_EQ(points[0].probes.size(), 4u);
    EXPECT_NEAR(points[0].reference, 50e-12, 1e-18);
    EXPECT_FALSE(points[0].probes[0].pass_fail);
    EXPECT_TRUE(points[0].probes[1].pass_fail);
    EXPECT_FALSE(points[0].probes[2].pushout);
    EXPECT_TRUE(points[0].probes[3].pushout);
    EXPECT_NEAR(points[0].probes[3].margin, -0.01, 1e-12);
}

TEST(ConstraintCheckLog, MissingOrGarbledLinesFail)
{
    const auto good = check_log();
    EXPECT_NE(log_error(replaced(good, "checked 0 ref=5e-11\n", "")).find("printed no summary"), std::string::npos);
    EXPECT_NE(log_error(replaced(good, "checked 0 ref=5e-11", "checked 0 ref=five")).find("not a finite number"),
              std::string::npos);
    EXPECT_NE(log_error(replaced(good, "probe 0 4 ", "probe 0 5 ")).find("out of order"), std::string::npos);
    EXPECT_NE(log_error(good.substr(0, good.find("probe 0 4 ")) + "checked 0 ref=5e-11\n")
                  .find("where a reference and four belong"),
              std::string::npos);
    EXPECT_NE(log_error(replaced(good, "off=1.025e-10", "off=1.035e-10")).find("not at 102.50 ps"),
              std::string::npos);
    EXPECT_NE(log_error(replaced(good, "pf=1 po=1 pre=1 ph=0", "pf=0 po=0 pre=1 ph=0")).find("reference probe"),
              std::string::npos);
    EXPECT_NE(log_error(replaced(good, "pre=1 ph=4", "pre=0 ph=4")).find("not at the state's level"),
              std::string::npos);
    EXPECT_NE(log_error(replaced(good, "pre=1 ph=4", "pre=1 ph=2")).find("phase 2 out of order"), std::string::npos);
    EXPECT_NE(log_error(replaced(good, " met=0.01 ", " ")).find("'met' is missing"), std::string::npos);
    EXPECT_NE(log_error(good + "probe 0 5 off=1e-10 fin=1.8 exc=1.8 dly=5e-11 met=0 pf=1 po=1 pre=1 ph=4\n")
                  .find("after the point's summary"),
              std::string::npos);
}

TEST(ConstraintCheck, BoundariesJustInsideEitherMarginPassInEveryColumn)
{
    // pass-fail boundary just below 102.5 and just above 97.5 ps, pushout likewise
    EXPECT_TRUE(verdict_of({{"one", probes_of(102.49, 112.49)}}).passed);
    EXPECT_TRUE(verdict_of({{"one", probes_of(97.51, 107.51)}}).passed);
}

TEST(ConstraintCheck, BoundaryJustPastEitherMarginFailsInEachColumn)
{
    for (const auto& [pass_fail, pushout, column] :
         std::vector<std::tuple<double, double, std::string>>{{102.51, 110.0, "pass-fail at v + 2.5 ps fails"},
                                                              {97.49, 110.0, "pass-fail at v - 2.5 ps passes"},
                                                              {100.0, 112.51, "pushout at v + 2.5 ps fails"},
                                                              {100.0, 107.49, "pushout at v - 2.5 ps passes"}}) {
        const auto verdict = verdict_of({{"one", probes_of(pass_fail, pushout)}});
        EXPECT_FALSE(verdict.passed) << pass_fail << " " << pushout;
        EXPECT_NE(verdict.detail.find(column), std::string::npos) << verdict.detail;
    }
}

TEST(ConstraintCheck, PlusFailingInEitherStateFailsAndNamesIt)
{
    for (const bool late_first : {false, true}) {
        std::vector<std::pair<std::string, CheckedPoint>> states = {{"early", probes_of(99.0, 109.0)},
                                                                    {"late", probes_of(103.0, 109.0)}};
        if (late_first)
            std::swap(states[0], states[1]);
        const auto verdict = verdict_of(states);
        EXPECT_FALSE(verdict.passed);
        EXPECT_NE(verdict.detail.find("pass-fail at v + 2.5 ps fails in 'late' (held)"), std::string::npos)
            << verdict.detail;
        EXPECT_EQ(verdict.detail.find("'early'"), std::string::npos) << verdict.detail;
    }
}

TEST(ConstraintCheck, MinusFailingInOneStateIsEnoughInEitherOrder)
{
    // 'low' passes the minus probe, 'high' fails it and sets the value
    for (const bool high_first : {false, true}) {
        std::vector<std::pair<std::string, CheckedPoint>> states = {{"low", probes_of(90.0, 100.0)},
                                                                    {"high", probes_of(101.0, 111.0)}};
        if (high_first)
            std::swap(states[0], states[1]);
        const auto verdict = verdict_of(states);
        EXPECT_TRUE(verdict.passed) << verdict.detail;
        EXPECT_NE(verdict.detail.find("pass-fail at v - 2.5 ps fails in 'high' (held)"), std::string::npos)
            << verdict.detail;
    }
    // with both states low the minus probe passes everywhere
    EXPECT_FALSE(verdict_of({{"low", probes_of(90.0, 100.0)}, {"lower", probes_of(80.0, 90.0)}}).passed);
}

TEST(ConstraintCheck, NoStateOrMissingProbesFails)
{
    EXPECT_NE(error_of([] { judge_check({}, "centre"); }), "no error");
    CheckedPoint short_point;
    short_point.probes.resize(3);
    EXPECT_NE(error_of([&] { judge_check({{"one", history_held, &short_point}}, "centre"); })
                  .find("has no four check probes"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// start brackets
// ---------------------------------------------------------------------------
namespace {

Probe known(double offset_ps, bool pass_fail, bool pushout, double margin = 0.0)
{
    Probe probe;
    probe.offset = offset_ps * 1e-12;
    probe.pass_fail = pass_fail;
    probe.pushout = pushout;
    probe.margin = margin;
    return probe;
}

}  // namespace

TEST(ConstraintStartBracket, ProbesInsideTheWindowCloseItsEnds)
{
    // guess 100 ps and a 3 ps half width; checks at 97.5, 102.5 (pass-fail) and 107.5, 112.5 ps (pushout)
    const auto start = start_bracket(100e-12, 10e-12, 3e-12,
                                     {known(97.5, false, false), known(102.5, true, false, 0.3),
                                      known(107.5, true, false, 0.1), known(112.5, true, true, -0.2)});
    EXPECT_TRUE(start.low_known && start.high_known);
    EXPECT_NEAR(start.low, 97.5e-12, 1e-18);
    EXPECT_NEAR(start.high, 102.5e-12, 1e-18);
    EXPECT_TRUE(start.push_low_known && start.push_high_known);
    EXPECT_NEAR(start.push_low, 107.5e-12, 1e-18);
    EXPECT_NEAR(start.push_low_margin, 0.1, 1e-12);
    EXPECT_TRUE(start.push_low_passes);
    EXPECT_NEAR(start.push_high, 112.5e-12, 1e-18);
    EXPECT_NEAR(start.push_high_margin, -0.2, 1e-12);
}

TEST(ConstraintStartBracket, ProbesOutsideTheWindowLeaveItOpen)
{
    // a state far below the largest passes every check probe at 147.5 ps and up
    const auto start = start_bracket(100e-12, 10e-12, 3e-12,
                                     {known(147.5, true, true), known(152.5, true, true)});
    EXPECT_FALSE(start.low_known || start.high_known || start.push_low_known || start.push_high_known);
    EXPECT_NEAR(start.low, 97e-12, 1e-18);
    EXPECT_NEAR(start.high, 103e-12, 1e-18);

    // a pass just inside the window's top closes that end alone, and the low end moves below it
    const auto top = start_bracket(100e-12, 0.0, 3e-12, {known(102.9, true, true)});
    EXPECT_TRUE(top.high_known);
    EXPECT_FALSE(top.low_known);
    EXPECT_NEAR(top.high, 102.9e-12, 1e-18);
    // a pass below the window closes the top there and opens the low end a window lower
    const auto below = start_bracket(100e-12, 0.0, 3e-12, {known(96.0, true, true)});
    EXPECT_TRUE(below.high_known);
    EXPECT_FALSE(below.low_known);
    EXPECT_NEAR(below.high, 96e-12, 1e-18);
    EXPECT_NEAR(below.low, 90e-12, 1e-18);
    const auto above = start_bracket(100e-12, 0.0, 3e-12, {known(96.5, false, false)});
    EXPECT_FALSE(above.low_known);
    const auto raised = start_bracket(100e-12, 0.0, 3e-12, {known(102.0, false, false)});
    EXPECT_TRUE(raised.low_known);
    EXPECT_GT(raised.high, raised.low);
}

TEST(ConstraintStartBracket, GarbledProbesFail)
{
    EXPECT_NE(error_of([] { start_bracket(100e-12, 0.0, 3e-12, {known(99.0, true, true), known(101.0, false, false)}); })
                  .find("not monotonic"),
              std::string::npos);
    EXPECT_NE(error_of([] { start_bracket(100e-12, 0.0, 3e-12, {known(99.0, false, true)}); }).find("pushout but not"),
              std::string::npos);
    EXPECT_NE(error_of([] { start_bracket(100e-12, 0.0, 0.0, {}); }), "no error");
}
