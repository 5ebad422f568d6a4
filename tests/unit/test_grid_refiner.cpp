// ---------------------------------------------------------------------------
// test_grid_refiner.cpp  one grid refiner for delay and constraint tables
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/cell.h"
#include "characterise/grid_refiner.h"

using namespace nodelle;

namespace {

using Surface = std::function<double(double, double)>;

// ---------------------------------------------------------------------------
// delay tables: every point simulated, centres held to the miss bound
// ---------------------------------------------------------------------------
GridRefiner delays(const Surface& surface, std::vector<double> x, std::vector<double> y,
                   GridLimits limits = delay_limits, std::size_t* simulated = nullptr)
{
    MissBound bound;
    bound.absolute = 1e-3;
    GridRefiner refiner(std::move(x), std::move(y), {"cell_rise"}, limits);
    std::size_t count = 0;
    for (int guard = 0; guard < 50 && !refiner.done(); ++guard) {
        auto points = refiner.unknown();
        for (const auto& [point, role] : refiner.pending())
            if (!refiner.known(point) && std::find(points.begin(), points.end(), point) == points.end())
                points.push_back(point);
        for (const auto& point : points) {
            refiner.supply(point, {{"cell_rise", surface(point.first, point.second)}});
            ++count;
        }
        for (const auto& [point, role] : refiner.pending())
            refiner.judge(point, delay_verdict(point, refiner.at(point), refiner.estimate(point), bound));
        refiner.advance();
    }
    if (simulated)
        *simulated = count;
    return refiner;
}

// ---------------------------------------------------------------------------
// constraint tables: grid points searched, centres and edges checked at
// the interpolated value plus and minus a margin against a true boundary
// ---------------------------------------------------------------------------
constexpr double margin = 2.5e-3;            // ns

CheckVerdict probe_check(double boundary, double estimate)
{
    // plus passes where the boundary lies at or below it, minus fails where the boundary lies above it
    CheckVerdict verdict;
    verdict.passed = boundary <= estimate + margin && boundary > estimate - margin;
    verdict.detail = verdict.passed ? "passes" : "fails";
    return verdict;
}

GridRefiner checked_grid(const Surface& surface, std::vector<double> x, std::vector<double> y,
                        GridLimits limits = constraint_limits, std::size_t* checks = nullptr)
{
    GridRefiner refiner(std::move(x), std::move(y), {"pass_fail", "pushout"}, limits);
    std::size_t count = 0;
    for (int guard = 0; guard < 60 && !refiner.done(); ++guard) {
        const auto unknown = refiner.unknown();
        if (!unknown.empty()) {
            for (const auto& point : unknown) {
                const double value = surface(point.first, point.second);
                refiner.supply(point, {{"pass_fail", value}, {"pushout", value + 0.005}});
            }
            continue;
        }
        for (const auto& [point, role] : refiner.pending()) {
            const auto estimate = refiner.estimate(point);
            const double value = surface(point.first, point.second);
            const auto pass_fail = probe_check(value, estimate.at("pass_fail"));
            const auto pushout = probe_check(value + 0.005, estimate.at("pushout"));
            refiner.judge(point, {pass_fail.passed && pushout.passed, 0.0, "check"});
            ++count;
        }
        refiner.advance();
    }
    if (checks)
        *checks = count;
    return refiner;
}

const std::vector<double> kit = {0.01, 0.5, 1.5};

bool holds(const std::vector<double>& axis, double value)
{
    return std::any_of(axis.begin(), axis.end(), [&](double x) { return std::fabs(x - value) < 1e-12; });
}

}  // namespace

// ---------------------------------------------------------------------------
// interpolation
// ---------------------------------------------------------------------------
TEST(GridInterpolate, OffTheGridInBothAxesAndInTheLastInterval)
{
    // corners that all differ, a surface that bilinear interpolation meets exactly
    const std::vector<double> related = {0.01, 0.5, 1.5};
    const std::vector<double> constrained = {0.01, 0.5, 1.5};
    auto surface = [](double x, double y) { return 0.1 + 0.2 * x - 0.07 * y + 0.3 * x * y; };
    std::vector<std::vector<double>> values;
    for (double x : related) {
        values.emplace_back();
        for (double y : constrained)
            values.back().push_back(surface(x, y));
    }
    // 30% of the last related and 70% of the last constrained interval
    EXPECT_NEAR(interpolate(related, constrained, values, 0.8, 1.2), surface(0.8, 1.2), 1e-12);
    EXPECT_NEAR(interpolate(related, constrained, values, 0.2, 1.1), surface(0.2, 1.1), 1e-12);
    EXPECT_NEAR(interpolate(related, constrained, values, 1.5, 1.5), surface(1.5, 1.5), 1e-12);

    // a bend between grid points is not seen: the value is that of the interval's plane
    values[2][2] += 0.01;
    EXPECT_NEAR(interpolate(related, constrained, values, 0.8, 1.2), surface(0.8, 1.2) + 0.01 * 0.3 * 0.7, 1e-12);
}

TEST(GridInterpolate, OneAxisInTheLastInterval)
{
    const std::vector<double> related = {0.01, 0.5, 1.5};
    const std::vector<std::vector<double>> values = {{0.15}, {0.40}, {0.90}};
    EXPECT_NEAR(interpolate(related, {}, values, 0.8, 0.0), 0.40 + 0.3 * 0.50, 1e-12);
    EXPECT_NEAR(interpolate(related, {}, values, 0.01, 0.0), 0.15, 1e-12);
}

TEST(GridInterpolate, OutsideTheGridOrGarbledFails)
{
    const std::vector<double> related = {0.01, 0.5, 1.5};
    const std::vector<std::vector<double>> values = {{0.15}, {0.40}, {0.90}};
    EXPECT_THROW(interpolate(related, {}, values, 1.6, 0.0), TableError);
    EXPECT_THROW(interpolate(related, {}, {{0.15}, {0.40}}, 0.8, 0.0), TableError);
    EXPECT_THROW(interpolate(related, {}, {{0.15}, {0.40, 0.5}, {0.9}}, 0.8, 0.0), TableError);
}

// ---------------------------------------------------------------------------
// delay tables
// ---------------------------------------------------------------------------
TEST(GridRefinerDelay, BilinearSurfaceNeedsNoPoint)
{
    std::size_t simulated = 0;
    const auto refiner = delays([](double x, double y) { return 0.1 + 0.3 * x + 2.0 * y + 0.5 * x * y; },
                                {0.01, 0.5, 1.5}, {0.001, 0.01, 0.1}, delay_limits, &simulated);
    EXPECT_TRUE(refiner.passed());
    EXPECT_EQ(refiner.rounds(), 0);
    EXPECT_EQ(simulated, 9u + 4u);
    EXPECT_EQ(refiner.index_1().size(), 3u);
}

TEST(GridRefinerDelay, CurvatureInSlewSplitsOnlyTheSlewAxis)
{
    const auto refiner = delays([](double x, double y) { return 0.1 + 0.2 * x * x + 2.0 * y; }, {0.01, 0.5, 1.5},
                                {0.001, 0.01, 0.1});
    EXPECT_TRUE(refiner.passed());
    EXPECT_GT(refiner.index_1().size(), 3u);
    EXPECT_EQ(refiner.index_2().size(), 3u);
    // the last interval bends most, so it is split first
    EXPECT_TRUE(holds(refiner.index_1(), 1.0));
}

TEST(GridRefinerDelay, CurvatureInLoadSplitsOnlyTheLoadAxis)
{
    const auto refiner = delays([](double x, double y) { return 0.1 + 0.2 * x + 30.0 * y * y; }, {0.01, 0.5, 1.5},
                                {0.001, 0.01, 0.1});
    EXPECT_TRUE(refiner.passed());
    EXPECT_EQ(refiner.index_1().size(), 3u);
    EXPECT_GT(refiner.index_2().size(), 3u);
}

TEST(GridRefinerDelay, TooSharpABendStopsAfterThreeRounds)
{
    const auto refiner = delays([](double x, double y) { return 0.1 + std::fabs(std::sin(40.0 * x)) + y; },
                                {0.01, 0.5, 1.5}, {0.001, 0.01, 0.1});
    EXPECT_TRUE(refiner.done());
    EXPECT_FALSE(refiner.passed());
    EXPECT_LE(refiner.rounds(), 3);
    ASSERT_NE(refiner.worst(), nullptr);
    EXPECT_FALSE(refiner.worst()->passed);
    EXPECT_GT(refiner.worst()->error, 0.025);
    EXPECT_FALSE(refiner.stop_reason().empty());
}

TEST(GridRefinerDelay, CentreJustPastTheBoundFailsAndAtItPasses)
{
    // 1 ps absolute bound on a value of 10 ps: 2.5% is 0.25 ps, so 1 ps rules
    const MissBound bound{0.025, 1e-3};
    EXPECT_TRUE(delay_verdict({0.5, 0.01}, {{"cell_rise", 0.010 + 0.999e-3}}, {{"cell_rise", 0.010}}, bound).passed);
    EXPECT_FALSE(delay_verdict({0.5, 0.01}, {{"cell_rise", 0.010 + 1.001e-3}}, {{"cell_rise", 0.010}}, bound).passed);
    EXPECT_FALSE(delay_verdict({0.5, 0.01}, {{"cell_rise", 0.010 - 1.001e-3}}, {{"cell_rise", 0.010}}, bound).passed);
    EXPECT_THROW(delay_verdict({0.5, 0.01}, {}, {{"cell_rise", 0.010}}, bound), TableError);
}

TEST(GridRefinerDelay, MissingTableValueFails)
{
    GridRefiner refiner({0.01, 0.5}, {0.001, 0.01}, {"cell_rise", "cell_fall"}, delay_limits);
    EXPECT_THROW(refiner.supply({0.01, 0.001}, {{"cell_rise", 0.1}}), TableError);
    EXPECT_THROW(refiner.supply({0.01, 0.001}, {{"cell_rise", 0.1}, {"cell_fall", NAN}}), TableError);
    EXPECT_THROW(refiner.advance(), TableError);
    EXPECT_THROW(refiner.estimate({0.2, 0.005}), TableError);
}

// ---------------------------------------------------------------------------
// constraint tables
// ---------------------------------------------------------------------------
TEST(GridRefinerConstraint, BilinearSurfacePassesOnTheKitGrid)
{
    std::size_t checks = 0;
    const auto refiner = checked_grid([](double x, double y) { return 0.1 + 0.2 * x - 0.07 * y + 0.3 * x * y; }, kit,
                                     kit, constraint_limits, &checks);
    EXPECT_TRUE(refiner.passed());
    EXPECT_EQ(refiner.rounds(), 0);
    EXPECT_EQ(refiner.index_1(), kit);
    EXPECT_EQ(checks, 4u);
}

TEST(GridRefinerConstraint, CentreJustInsideTheMarginPassesAndJustPastItChecksEdges)
{
    // a bump at the centre of the first cell alone, above and below
    for (const double sign : {1.0, -1.0}) {
        auto bump = [sign](double height) {
            return [sign, height](double x, double y) {
                return 0.1 + 0.2 * x + 0.1 * y + (x == 0.255 && y == 0.255 ? sign * height : 0.0);
            };
        };
        EXPECT_TRUE(checked_grid(bump(margin - 1e-6), kit, kit).passed());

        GridRefiner past(kit, kit, {"pass_fail", "pushout"}, constraint_limits);
        for (const auto& point : past.unknown()) {
            const double value = bump(margin + 1e-6)(point.first, point.second);
            past.supply(point, {{"pass_fail", value}, {"pushout", value}});
        }
        for (const auto& [point, role] : past.pending()) {
            const double value = bump(margin + 1e-6)(point.first, point.second);
            past.judge(point, probe_check(value, past.estimate(point).at("pass_fail")));
        }
        past.advance();
        EXPECT_FALSE(past.done());
        const auto edges = past.pending();
        ASSERT_EQ(edges.size(), 4u);
        for (const auto& [point, role] : edges)
            EXPECT_EQ(role, CheckRole::edge);
    }
}

TEST(GridRefinerConstraint, UncheckedCellsKeepTheirVerdict)
{
    // a bend along the related axis in the first interval only: the cells of
    // the last related interval are checked once
    std::size_t checks = 0;
    const auto refiner = checked_grid([](double x, double y) { return 0.1 + (x < 0.5 ? 0.05 * x * x * 100 : 1.25 * x) + 0.1 * y; },
                                     {0.01, 0.5, 1.5}, {0.01, 1.5}, constraint_limits, &checks);
    EXPECT_GT(refiner.index_1().size(), 3u);
    EXPECT_FALSE(holds(refiner.index_1(), 1.0));
    EXPECT_EQ(refiner.index_2().size(), 2u);
    EXPECT_LT(checks, 4u * 2u * refiner.index_1().size());
}

TEST(GridRefinerConstraint, AxisStopsAtTwelvePoints)
{
    // a kink that no grid meets: the related axis fills to 12 and stops
    const auto refiner = checked_grid([](double x, double y) { return 0.1 + 40.0 * std::fabs(x - 0.3) + 0.1 * y; },
                                     kit, kit);
    EXPECT_TRUE(refiner.done());
    EXPECT_FALSE(refiner.passed());
    EXPECT_LE(refiner.index_1().size(), 12u);
    EXPECT_LE(refiner.rounds(), 5);
    EXPECT_FALSE(refiner.stop_reason().empty());
}

TEST(GridRefinerConstraint, AxisAtItsLimitGainsNothingMore)
{
    // 12 points already: a failing centre can split nothing, and the table stops
    const std::vector<double> full = {0.01, 0.05, 0.1, 0.15, 0.2, 0.3, 0.5, 0.7, 0.8, 1.0, 1.1, 1.5};
    const auto refiner = checked_grid([](double x, double) { return 0.1 + 0.4 * std::fabs(x - 0.4); }, full, {});
    EXPECT_FALSE(refiner.passed());
    EXPECT_EQ(refiner.index_1().size(), 12u);
    EXPECT_EQ(refiner.rounds(), 0);
    EXPECT_NE(refiner.stop_reason().find("limit of 12 points"), std::string::npos) << refiner.stop_reason();
}

TEST(GridRefinerConstraint, FiveRoundsAtMost)
{
    // a kink near the first point asks for one more split of the first
    // interval every round, and the axis never reaches its point limit
    const auto refiner = checked_grid([](double x, double) { return 0.4 * std::fabs(x - 0.02); }, {0.01, 1.5}, {});
    EXPECT_FALSE(refiner.passed());
    EXPECT_EQ(refiner.rounds(), 5);
    EXPECT_EQ(refiner.index_1().size(), 7u);
    EXPECT_NE(refiner.stop_reason().find("made its 5 rounds"), std::string::npos) << refiner.stop_reason();

    // one round fewer allowed stops one split earlier
    const auto shorter =
        checked_grid([](double x, double) { return 0.4 * std::fabs(x - 0.02); }, {0.01, 1.5}, {}, {4, 12});
    EXPECT_EQ(shorter.rounds(), 4);
    EXPECT_EQ(shorter.index_1().size(), 6u);
}

TEST(GridRefinerConstraint, LargerClaimIsSplitFirstWhenRoomIsShort)
{
    // 11 related points and two failing intervals, one asked for by two
    // cells and one by a single cell: the free point goes to the larger claim
    const std::vector<double> eleven = {0.01, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.5};
    for (const bool low_first : {false, true}) {
        GridRefiner refiner(eleven, {0.01, 0.5, 1.5}, {"pass_fail"}, constraint_limits);
        for (const auto& point : refiner.unknown())
            refiner.supply(point, {{"pass_fail", point.first}});
        const double busy = low_first ? 0.055 : 1.2;
        const double quiet = low_first ? 1.2 : 0.055;
        for (const auto& [point, role] : refiner.pending()) {
            const bool fails = std::fabs(point.first - busy) < 1e-12 ||
                               (std::fabs(point.first - quiet) < 1e-12 && point.second < 0.5);
            refiner.judge(point, {!fails, 0.0, ""});
        }
        refiner.advance();
        for (const auto& [point, role] : refiner.pending())
            refiner.judge(point, {std::fabs(point.first - busy) >= 1e-12 && std::fabs(point.first - quiet) >= 1e-12,
                                  0.0, ""});
        refiner.advance();
        ASSERT_EQ(refiner.index_1().size(), 12u);
        EXPECT_TRUE(holds(refiner.index_1(), busy == 0.055 ? 0.055 : 1.2));
        EXPECT_FALSE(holds(refiner.index_1(), quiet == 0.055 ? 0.055 : 1.2));
    }
}

TEST(GridRefinerConstraint, MissingOrGarbledInputFails)
{
    EXPECT_THROW(GridRefiner({0.5}, {0.01, 1.5}, {"pass_fail"}, constraint_limits), TableError);
    EXPECT_THROW(GridRefiner({0.5, 0.01}, {0.01, 1.5}, {"pass_fail"}, constraint_limits), TableError);
    EXPECT_THROW(GridRefiner(kit, {0.01}, {"pass_fail"}, constraint_limits), TableError);
    EXPECT_THROW(GridRefiner(kit, kit, {}, constraint_limits), TableError);

    GridRefiner refiner(kit, kit, {"pass_fail"}, constraint_limits);
    EXPECT_THROW(refiner.supply({0.01, 0.01}, {{"pass_fail", std::numeric_limits<double>::quiet_NaN()}}),
                 TableError);
    EXPECT_THROW(refiner.advance(), TableError);
    EXPECT_THROW(refiner.at({0.7, 0.7}), TableError);
    for (const auto& point : refiner.unknown())
        refiner.supply(point, {{"pass_fail", 0.1}});
    EXPECT_THROW(refiner.judge({0.7, 0.7}, {true, 0.0, ""}), TableError);
    EXPECT_THROW(refiner.advance(), TableError);
}
