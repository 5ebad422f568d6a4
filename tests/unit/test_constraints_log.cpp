// ---------------------------------------------------------------------------
// test_constraints_log.cpp  search log reader on written logs
// ---------------------------------------------------------------------------
#include <cmath>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "constraints/search.h"

using namespace nodelle;
using namespace nodelle::constraints;

namespace {

constexpr double step = 0.5e-12;             // s, the resolution

// One echoed probe
struct Echo {
    double offset = 0.0;
    bool pass_fail = false;
    bool pushout = false;
    int phase = 1;
    bool start_level = true;
    bool taken = false;
};

// The lines of one point: its probes in order and the summary, whose counts
// follow the probes
struct PointLog {
    std::size_t index = 0;
    std::vector<Echo> probes;
    int status = 0;
    double pass_fail = 0.0;
    double pushout = 0.0;
    int first_widening = 0;
    int second_widening = 0;
    double first_width = 100e-12;
    double second_width = 100e-12;

    std::string text() const
    {
        std::string lines;
        int first = 0;
        int second = 0;
        for (std::size_t k = 0; k < probes.size(); ++k) {
            const auto& probe = probes[k];
            lines += fmt::format("probe {} {} off={:.6g} fin={} exc=1.8 dly={} met=0 pf={} po={} pre={} ph={}{}\n",
                                 index, k, probe.offset, probe.pass_fail ? 1.8 : 0.0, probe.pass_fail ? "5e-11" : "-1",
                                 int(probe.pass_fail), int(probe.pushout), int(probe.start_level), probe.phase,
                                 probe.taken ? " from=check" : "");
            first += probe.phase == 1;
            second += probe.phase == 2;
        }
        lines += fmt::format("search {} st={} pf={:.6g} po={:.6g} lo={:.6g} plo={:.6g} ref=5e-11 n1={} n2={} wid1={} "
                             "wid2={} w1={:.6g} w2={:.6g}\n",
                             index, status, pass_fail, pushout, pass_fail - step, pushout - step, first, second,
                             first_widening, second_widening, first_width, second_width);
        return lines;
    }
};

// A clean search: the reference, pass-fail closed at `pass_fail`, then
// pushout closed at `pushout`
PointLog good_point(std::size_t index, double pass_fail, double pushout)
{
    PointLog point;
    point.index = index;
    point.pass_fail = pass_fail;
    point.pushout = pushout;
    point.probes = {{2e-9, true, true, 0},
                    {pass_fail, true, pass_fail >= pushout, 1},
                    {pass_fail - step, false, false, 1},
                    {pushout, true, true, 2},
                    {pushout - step, pushout - step >= pass_fail, false, 2}};
    return point;
}

SearchDeck two_points()
{
    SearchDeck deck;
    deck.cell = "judge_probe";
    deck.where = "follow rise_constraint 'QF rises'";
    deck.points = {{0.01, 0.05, {}, first_half_width, {}, {}}, {0.5, 1.5, {{0, 1.0}}, first_half_width, {}, {}}};
    return deck;
}

const std::string second_point = "judge_probe follow rise_constraint 'QF rises' at related 0.5 ns, constrained 1.5 ns";

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("the log holds no " + from);
    return text.replace(at, from.size(), to);
}

// The first point is clean; the second is the one under test, with `from`
// changed to `to` in its lines
std::string log_of(const PointLog& second, const std::string& from = "", const std::string& to = "")
{
    const auto lines = from.empty() ? second.text() : replaced(second.text(), from, to);
    return "Circuit: * nodelle constraint search\n" + good_point(0, 20e-12, 30e-12).text() + lines;
}

PointLog good_second() { return good_point(1, -15e-12, -10e-12); }

// The reader's message, or "no error"
std::string error_of(const std::string& log, const SearchDeck& deck = two_points())
{
    try {
        read_search_log(deck, log);
    } catch (const SearchError& error) {
        return error.what();
    }
    return "no error";
}

// The message names the second point and says `reason`
void expect_failure(const std::string& log, const std::string& reason, const SearchDeck& deck = two_points())
{
    const auto message = error_of(log, deck);
    EXPECT_NE(message.find(reason), std::string::npos) << message;
    EXPECT_NE(message.find(second_point), std::string::npos) << message;
}

}  // namespace

TEST(ConstraintSearchLog, GoodLogReadsBothPoints)
{
    const auto results = read_search_log(two_points(), log_of(good_second()));
    ASSERT_EQ(results.size(), 2u);
    EXPECT_DOUBLE_EQ(results[0].pass_fail, 20e-12);
    EXPECT_DOUBLE_EQ(results[0].pushout, 30e-12);
    EXPECT_DOUBLE_EQ(results[1].pass_fail, -15e-12);
    EXPECT_DOUBLE_EQ(results[1].pushout, -10e-12);
    EXPECT_DOUBLE_EQ(results[1].reference, 50e-12);
    EXPECT_EQ(results[1].probes.size(), 5u);
}

TEST(ConstraintSearchLog, MissingSummaryFails)
{
    const auto log = log_of(good_second());
    expect_failure(log.substr(0, log.find("search 1 ")), "printed no summary");
}

TEST(ConstraintSearchLog, EachFailedStatusFails)
{
    auto limit = good_second();
    limit.status = 1;
    expect_failure(log_of(limit), "count limit");

    auto never = good_second();
    never.status = 2;
    expect_failure(log_of(never), "never flips");

    auto reference = good_second();
    reference.status = 3;
    reference.probes = {{2e-9, false, false, 0}};
    expect_failure(log_of(reference), "reference probe");
}

TEST(ConstraintSearchLog, FailingReferenceProbeFails)
{
    auto point = good_second();
    point.probes.front().pushout = false;
    expect_failure(log_of(point), "reference probe");
}

TEST(ConstraintSearchLog, ProbeOutOfOrderFails)
{
    expect_failure(log_of(good_second(), "probe 1 3 ", "probe 1 4 "), "probe 4 out of order");
    expect_failure(log_of(good_second(), "ph=2\nprobe 1 4", "ph=0\nprobe 1 4"), "phase 0 out of order");
}

TEST(ConstraintSearchLog, GarbledOrUnknownEntryFails)
{
    expect_failure(log_of(good_second(), "probe 1 2 off=", "probe 1 2 off"), "garbled entry");
    expect_failure(log_of(good_second(), "probe 1 2 off=", "probe 1 2 offset="), "unknown entry");
}

TEST(ConstraintSearchLog, NonNumericValueFails)
{
    expect_failure(log_of(good_second(), "fin=1.8", "fin=1.8V"), "not a finite number");
    expect_failure(log_of(good_second(), "fin=1.8", "fin=nan"), "not a finite number");
}

TEST(ConstraintSearchLog, VerdictOtherThanZeroOrOneFails)
{
    expect_failure(log_of(good_second(), "pf=1 po=0 pre=1 ph=1", "pf=2 po=0 pre=1 ph=1"), "'pf' must be 0 or 1");
    expect_failure(log_of(good_second(), "pf=1 po=0 pre=1 ph=1", "pf=1 po=0.5 pre=1 ph=1"), "'po' must be 0 or 1");
    expect_failure(log_of(good_second(), "pf=1 po=0 pre=1 ph=1", "pf=1 po=0 pre=0.5 ph=1"), "'pre' must be 0 or 1");
}

// a wrong start level in any probe, the reference or a search probe, fails
TEST(ConstraintSearchLog, OutputAtTheWrongLevelBeforeTheSearchedEdgeFails)
{
    for (const std::size_t probe : {0u, 2u, 4u}) {
        auto point = good_second();
        point.probes.at(probe).start_level = false;
        expect_failure(log_of(point), "not at the state's level before the searched edge");
    }
    auto missing = good_second();
    expect_failure(log_of(missing, "pf=1 po=0 pre=1 ph=1", "pf=1 po=0 ph=1"), "entry 'pre' is missing");
}

TEST(ConstraintSearchLog, PassBelowAFailureFailsInEachCriterion)
{
    auto pass_fail = good_second();
    pass_fail.probes.insert(pass_fail.probes.begin() + 3, {-14e-12, false, false, 1});
    expect_failure(log_of(pass_fail), "pass-fail: not monotonic");

    auto pushout = good_second();
    pushout.probes.push_back({-9e-12, true, false, 2});
    expect_failure(log_of(pushout), "pushout: not monotonic");
}

TEST(ConstraintSearchLog, BracketJustPastTheResolutionFailsInEachCriterion)
{
    auto pass_fail = good_second();
    pass_fail.probes[2].offset = -15.53e-12;
    expect_failure(log_of(pass_fail), "pass-fail: the bracket");

    auto pushout = good_second();
    pushout.probes[4].offset = -10.53e-12;
    expect_failure(log_of(pushout), "pushout: the bracket");
}

TEST(ConstraintSearchLog, PushoutPassWherePassFailFailsFails)
{
    auto point = good_second();
    point.probes.push_back({-20e-12, false, true, 2});
    expect_failure(log_of(point), "pushout passes at -20.00 ps where pass-fail does not");
}

TEST(ConstraintSearchLog, SummaryThatDiffersFromTheProbesFails)
{
    auto pass_fail = good_second();
    pass_fail.pass_fail = -14.97e-12;
    expect_failure(log_of(pass_fail), "differ from the probes");

    auto pushout = good_second();
    pushout.pushout = -10.03e-12;
    expect_failure(log_of(pushout), "differ from the probes");

    // six digits of the echo are within the tolerance
    auto echoed = good_second();
    echoed.pass_fail = -15.01e-12;
    EXPECT_EQ(error_of(log_of(echoed)), "no error");
}

TEST(ConstraintSearchLog, CountLimitHoldsInEachPhase)
{
    EXPECT_EQ(count_limit(0, 100e-12), 12);
    EXPECT_EQ(count_limit(1, 100e-12), 13);
    EXPECT_EQ(count_limit(0, 4e-12), 7);
    EXPECT_EQ(count_limit(0, 4.01e-12), 8);

    // pass-fail probes over a 100 ps bracket after one widening: 13 allowed
    auto first = good_second();
    first.first_widening = 1;
    for (int k = 1; k <= 11; ++k) {
        const bool pass = k % 2 == 1;
        const double offset = pass ? -15e-12 + k * 1e-12 : -15.5e-12 - k * 1e-12;
        first.probes.insert(first.probes.begin() + 3, {offset, pass, pass && offset > -10.25e-12, 1});
    }
    EXPECT_EQ(error_of(log_of(first)), "no error");
    first.probes.insert(first.probes.begin() + 3, {-40e-12, false, false, 1});
    expect_failure(log_of(first), "14 pass-fail and 2 pushout probes against limits of 13 and 12");

    // pushout probes over a 4 ps bracket: 7 allowed
    auto second = good_second();
    second.second_width = 4e-12;
    for (int k = 1; k <= 5; ++k)
        second.probes.push_back({k % 2 ? -10e-12 + k * 0.1e-12 : -10.5e-12 - k * 0.1e-12, true, k % 2 == 1, 2});
    EXPECT_EQ(error_of(log_of(second)), "no error");
    second.probes.push_back({-12e-12, true, false, 2});
    expect_failure(log_of(second), "2 pass-fail and 8 pushout probes against limits of 12 and 7");
}

// Each criterion counts against its own limit: pass-fail at its limit of 13
// and pushout at its limit of 7 pass together, though the sum passes both
TEST(ConstraintSearchLog, PushoutProbesDoNotSpendThePassFailLimit)
{
    auto point = good_second();
    point.first_widening = 1;
    point.second_width = 4e-12;
    for (int k = 1; k <= 11; ++k) {
        const bool pass = k % 2 == 1;
        const double offset = pass ? -15e-12 + k * 1e-12 : -15.5e-12 - k * 1e-12;
        point.probes.insert(point.probes.begin() + 3, {offset, pass, pass && offset > -10.25e-12, 1});
    }
    for (int k = 1; k <= 5; ++k)
        point.probes.push_back({k % 2 ? -10e-12 + k * 0.1e-12 : -10.5e-12 - k * 0.1e-12, true, k % 2 == 1, 2});
    EXPECT_EQ(error_of(log_of(point)), "no error");

    // one more pushout probe fails on pushout's limit alone
    point.probes.push_back({-12e-12, true, false, 2});
    expect_failure(log_of(point), "13 pass-fail and 8 pushout probes against limits of 13 and 7");
}

// A check's probe that lies outside the window of a warm-started point is
// not a bracket end of the deck, so the deck's own bracket stands; it must
// still agree with that bracket
TEST(ConstraintSearchLog, KnownProbeOutsideTheWindowIsHeldToTheBracketOnly)
{
    auto deck = two_points();
    auto& point = deck.points[1];
    point.guess.clear();
    point.prior = std::pair<double, double>{-20e-12, -15e-12};
    point.half_width = 3e-12;
    // the pass-fail window is -23 to -17 ps: a pass at -14.9 ps lies above it, a failure at -22 ps inside it
    Probe pass;
    pass.offset = -14.9e-12;
    pass.pass_fail = true;
    pass.pushout = false;
    Probe fail;
    fail.offset = -22e-12;
    point.known = {pass, fail};

    auto read = [&](const PointLog& second) {
        try {
            read_search_log(deck, log_of(second));
        } catch (const SearchError& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };
    // the deck closes pass-fail at -15 ps and pushout at -10 ps, past the known pass at -14.9 ps
    auto second = good_second();
    second.probes.at(3) = {-10e-12, true, true, 2};
    EXPECT_EQ(read(second), "no error");

    // a known pass below the deck's highest failure disagrees
    point.known[0].offset = -15.6e-12;
    const auto message = read(second);
    EXPECT_NE(message.find("-15.60 ps"), std::string::npos) << message;
    EXPECT_NE(message.find(second_point), std::string::npos) << message;
}

// ---------------------------------------------------------------------------
// reference known from a check
// ---------------------------------------------------------------------------
namespace {

// The reference probe of a check at the second point, as good_point echoes it
KnownReference second_reference()
{
    KnownReference known;
    known.related = 0.5;
    known.constrained = 1.5;
    known.where = two_points().where;
    known.reference = 50e-12;
    known.probe.offset = 2e-9;
    known.probe.final = 1.8;
    known.probe.excursion = 1.8;
    known.probe.delay = 50e-12;
    known.probe.pass_fail = true;
    known.probe.pushout = true;
    return known;
}

SearchDeck known_deck(const KnownReference& known = second_reference())
{
    auto deck = two_points();
    deck.points[1].reference = known;
    return deck;
}

// The second point echoing the check's reference in place of its own
PointLog taken_second()
{
    auto point = good_second();
    point.probes.front().taken = true;
    return point;
}

}  // namespace

TEST(ConstraintSearchLog, TakenAndRunReferencesReadInOneDeck)
{
    const auto results = read_search_log(known_deck(), log_of(taken_second()));
    ASSERT_EQ(results.size(), 2u);
    EXPECT_FALSE(results[0].probes.front().taken);
    EXPECT_EQ(results[0].transients, 5u);
    EXPECT_TRUE(results[1].probes.front().taken);
    EXPECT_EQ(results[1].probes.size(), 5u);
    EXPECT_EQ(results[1].transients, 4u);
    EXPECT_DOUBLE_EQ(results[1].reference, 50e-12);
    EXPECT_DOUBLE_EQ(results[1].pass_fail, -15e-12);
    EXPECT_DOUBLE_EQ(results[1].pushout, -10e-12);

    // without a known reference both points run their own
    const auto cold = read_search_log(two_points(), log_of(good_second()));
    EXPECT_EQ(cold[1].transients, 5u);
}

TEST(ConstraintSearchLog, KnownReferenceRunAgainOrMissingFails)
{
    expect_failure(log_of(good_second()), "the deck ran its own reference probe, where the check's is known",
                   known_deck());
    auto dropped = taken_second();
    dropped.probes.erase(dropped.probes.begin());
    expect_failure(log_of(dropped), "phase 1 out of order", known_deck());
}

TEST(ConstraintSearchLog, TakenReferenceWhereNoneIsKnownFails)
{
    expect_failure(log_of(taken_second()), "marked from=check, where the deck knows none");
}

TEST(ConstraintSearchLog, GarbledTakenReferenceFails)
{
    const auto deck = known_deck();
    expect_failure(log_of(taken_second(), "from=check", "from=chek"), "'from=chek' names no check", deck);
    expect_failure(log_of(taken_second(), "from=check", "from="), "names no check", deck);
    expect_failure(log_of(taken_second(), "dly=5e-11", "dly=5.001e-11"), "is not the check's", deck);
    expect_failure(log_of(taken_second(), "met=0 pf=1 po=1 pre=1 ph=0", "met=0.01 pf=1 po=1 pre=1 ph=0"),
                   "is not the check's", deck);
    expect_failure(log_of(taken_second(), "ref=5e-11", "ref=5.1e-11"), "is not the check's", deck);

    // six digits of the echo lie within the tolerance, and a step past it does not
    EXPECT_EQ(error_of(log_of(taken_second(), "dly=5e-11", "dly=5.00004e-11"), deck), "no error");
    expect_failure(log_of(taken_second(), "dly=5e-11", "dly=5.00006e-11"), "is not the check's", deck);
    EXPECT_EQ(error_of(log_of(taken_second(), "off=2e-09", "off=2.00001e-09"), deck), "no error");
    expect_failure(log_of(taken_second(), "off=2e-09", "off=2.00003e-09"), "is not the check's", deck);

    // the marker belongs to the reference alone
    auto search = good_second();
    search.probes.at(2).taken = true;
    expect_failure(log_of(search), "a search probe marked from=check");
}

TEST(ConstraintSearchLog, ReferenceOfAnotherPointFails)
{
    // the log echoes another point's reference
    expect_failure(log_of(taken_second(), "off=2e-09", "off=2.1e-09"), "is not the check's", known_deck());

    // the deck was handed another point's, state's or history's
    auto related = second_reference();
    related.related = 0.01;
    expect_failure(log_of(taken_second()), "from the check at related 0.01 ns, constrained 1.5 ns",
                   known_deck(related));
    auto constrained = second_reference();
    constrained.constrained = 0.05;
    expect_failure(log_of(taken_second()), "constrained 0.05 ns", known_deck(constrained));
    auto history = second_reference();
    history.where = "follow rise_constraint 'QF rises' (changed)";
    expect_failure(log_of(taken_second()), "from the check of follow rise_constraint 'QF rises' (changed)",
                   known_deck(history));
}

TEST(ConstraintSearchLog, GarbledKnownReferenceFails)
{
    auto failing = second_reference();
    failing.probe.pushout = false;
    expect_failure(log_of(taken_second()), "does not pass", known_deck(failing));
    auto level = second_reference();
    level.probe.start_level = false;
    expect_failure(log_of(taken_second()), "does not pass", known_deck(level));
    auto check_probe = second_reference();
    check_probe.probe.phase = 4;
    expect_failure(log_of(taken_second()), "not a check's own reference", known_deck(check_probe));
    auto undefined = second_reference();
    undefined.probe.delay = std::nan("");
    expect_failure(log_of(taken_second()), "not finite", known_deck(undefined));
    auto delay = second_reference();
    delay.reference = 51e-12;
    expect_failure(log_of(taken_second()), "is not its probe's", known_deck(delay));
    auto standing = second_reference();
    standing.reference = 0.0;
    expect_failure(log_of(taken_second()), "is not its probe's", known_deck(standing));
}

// A standing output's reference has no delay, and its search echoes a
// reference delay of 0
TEST(ConstraintSearchLog, StandingReferenceWithoutDelayIsTaken)
{
    auto known = second_reference();
    known.reference = 0.0;
    known.probe.delay = -1.0;
    auto log = log_of(taken_second(), "dly=5e-11 met=0 pf=1 po=1 pre=1 ph=0", "dly=-1 met=0 pf=1 po=1 pre=1 ph=0");
    const auto deck = known_deck(known);
    expect_failure(log, "is not the check's", deck);
    log.replace(log.rfind("ref=5e-11"), 9, "ref=0");
    EXPECT_EQ(error_of(log, deck), "no error");
}
