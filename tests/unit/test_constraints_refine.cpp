// ---------------------------------------------------------------------------
// test_constraints_refine.cpp  constraint table refinement
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <vector>

#include <gtest/gtest.h>

#include "constraints/refine.h"
#include "constraints/search.h"

using namespace nodelle::constraints;

namespace {

constexpr double bound = 1.5e-3;             // ns, 1.5 ps

using Surface = std::function<double(double related, double constrained)>;

// Searches every needed point from `surface` (pushout 5 ps above pass-fail)
// until the refiner stops
TableRefiner refine(const Surface& surface, std::vector<double> related, std::vector<double> constrained)
{
    TableRefiner refiner(std::move(related), std::move(constrained), bound);
    for (int count = 0; count < 30 && !refiner.done(); ++count) {
        for (const auto& [point, role] : refiner.needed()) {
            (void)role;
            const double value = surface(point.first, point.second);
            refiner.supply(point, {value, value + 0.005});
        }
        refiner.advance();
    }
    return refiner;
}

const std::vector<double> kit = {0.01, 0.5, 1.5};

}  // namespace

// ---------------------------------------------------------------------------
// interpolation
// ---------------------------------------------------------------------------
TEST(ConstraintInterpolate, OffTheGridInBothAxesAndInTheLastInterval)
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

TEST(ConstraintInterpolate, OneAxisInTheLastInterval)
{
    const std::vector<double> related = {0.01, 0.5, 1.5};
    const std::vector<std::vector<double>> values = {{0.15}, {0.40}, {0.90}};
    EXPECT_NEAR(interpolate(related, {}, values, 0.8, 0.0), 0.40 + 0.3 * 0.50, 1e-12);
    EXPECT_NEAR(interpolate(related, {}, values, 0.01, 0.0), 0.15, 1e-12);
}

TEST(ConstraintInterpolate, OutsideTheGridOrGarbledFails)
{
    const std::vector<double> related = {0.01, 0.5, 1.5};
    const std::vector<std::vector<double>> values = {{0.15}, {0.40}, {0.90}};
    EXPECT_THROW(interpolate(related, {}, values, 1.6, 0.0), SearchError);
    EXPECT_THROW(interpolate(related, {}, {{0.15}, {0.40}}, 0.8, 0.0), SearchError);
    EXPECT_THROW(interpolate(related, {}, {{0.15}, {0.40, 0.5}, {0.9}}, 0.8, 0.0), SearchError);
}

// ---------------------------------------------------------------------------
// refinement
// ---------------------------------------------------------------------------
TEST(ConstraintRefine, BilinearSurfacePassesOnTheKitGrid)
{
    const auto refiner = refine([](double x, double y) { return 0.1 + 0.2 * x - 0.07 * y + 0.3 * x * y; }, kit, kit);
    EXPECT_TRUE(refiner.passed());
    EXPECT_EQ(refiner.rounds(), 0);
    EXPECT_EQ(refiner.related(), kit);
    EXPECT_EQ(refiner.constrained(), kit);
    EXPECT_EQ(refiner.centres().size(), 4u);
}

TEST(ConstraintRefine, CentreAtTheBoundPassesAndJustPastItRefines)
{
    // a bump of height h at the centre of the first cell alone
    auto bump = [](double height) {
        return [height](double x, double y) {
            return 0.1 + 0.2 * x + 0.1 * y + (x == 0.255 && y == 0.255 ? height : 0.0);
        };
    };
    const auto at_bound = refine(bump(bound), kit, kit);
    EXPECT_TRUE(at_bound.passed());
    EXPECT_NEAR(at_bound.worst_error(), bound, 1e-12);

    TableRefiner past(kit, kit, bound);
    for (const auto& [point, role] : past.needed()) {
        const double value = bump(bound + 1e-6)(point.first, point.second);
        past.supply(point, {value, value});
    }
    past.advance();
    EXPECT_FALSE(past.done());
    const auto edges = past.needed();
    ASSERT_EQ(edges.size(), 4u);
    for (const auto& [point, role] : edges)
        EXPECT_EQ(role, PointRole::edge);
}

TEST(ConstraintRefine, PushoutAloneCanMiss)
{
    TableRefiner refiner(kit, kit, bound);
    for (const auto& [point, role] : refiner.needed()) {
        (void)role;
        const double value = 0.1 + 0.2 * point.first;
        const double bend = point == TablePoint{1.0, 1.0} ? 0.002 : 0.0;
        refiner.supply(point, {value, value + 0.005 + bend});
    }
    refiner.advance();
    EXPECT_FALSE(refiner.done());
    EXPECT_NEAR(refiner.worst_error(), 0.002, 1e-12);
    EXPECT_NE(refiner.worst_where().find("pushout"), std::string::npos);
}

TEST(ConstraintRefine, CurvatureAlongOneAxisSplitsOnlyThatAxis)
{
    const auto refiner = refine([](double x, double y) { return 0.1 + 0.05 * x * x + 0.1 * y; }, kit, kit);
    EXPECT_TRUE(refiner.passed());
    EXPECT_GT(refiner.related().size(), 3u);
    EXPECT_EQ(refiner.constrained(), kit);
}

TEST(ConstraintRefine, AxisStopsAtSevenPoints)
{
    // a kink in the related axis that no grid of 7 points meets
    const auto refiner = refine([](double x, double y) { return 0.1 + 0.4 * std::fabs(x - 0.3) + 0.1 * y; }, kit,
                                kit);
    EXPECT_TRUE(refiner.done());
    EXPECT_FALSE(refiner.passed());
    EXPECT_LE(refiner.related().size(), refine_points);
    EXPECT_GT(std::fabs(refiner.worst_error()), bound);
    EXPECT_FALSE(refiner.stop_reason().empty());
}

TEST(ConstraintRefine, AxisAtItsLimitGainsNothingMore)
{
    // 7 points already: a miss can split nothing, and the table stops
    const std::vector<double> full = {0.01, 0.1, 0.2, 0.5, 0.8, 1.1, 1.5};
    const auto refiner = refine([](double x, double y) { return 0.1 + 0.04 * std::fabs(x - 0.3) + 0.001 * y; },
                                full, {0.01, 1.5});
    EXPECT_FALSE(refiner.passed());
    EXPECT_EQ(refiner.related().size(), 7u);
    EXPECT_NE(refiner.stop_reason().find("limit of 7 points"), std::string::npos) << refiner.stop_reason();
}

TEST(ConstraintRefine, LargerMissIsSplitFirstWhenRoomIsShort)
{
    // 6 related points and two one-axis intervals that miss by unequal
    // amounts: the single free point goes to the larger miss, in either order
    const std::vector<double> six = {0.01, 0.2, 0.4, 0.6, 0.8, 1.5};
    for (const bool first_larger : {false, true}) {
        TableRefiner refiner(six, {}, bound);
        for (const auto& [point, role] : refiner.needed()) {
            (void)role;
            double value = 0.1 + 0.2 * point.first;
            if (std::fabs(point.first - 0.105) < 1e-12)
                value += first_larger ? 0.004 : 0.002;
            if (std::fabs(point.first - 1.15) < 1e-12)
                value += first_larger ? 0.002 : 0.004;
            refiner.supply(point, {value, value});
        }
        refiner.advance();
        ASSERT_EQ(refiner.related().size(), 7u);
        const double added = first_larger ? 0.105 : 1.15;
        const auto& axis = refiner.related();
        EXPECT_TRUE(std::any_of(axis.begin(), axis.end(), [&](double x) { return std::fabs(x - added) < 1e-12; }));
        EXPECT_FALSE(std::any_of(axis.begin(), axis.end(),
                                 [&](double x) { return std::fabs(x - (first_larger ? 1.15 : 0.105)) < 1e-12; }));
    }
}

TEST(ConstraintRefine, OneAxisTableSplitsItsMissedInterval)
{
    const auto refiner = refine([](double x, double) { return 0.1 + 0.08 * x * x; }, kit, {});
    EXPECT_TRUE(refiner.passed());
    EXPECT_TRUE(refiner.one_axis());
    EXPECT_GT(refiner.related().size(), 3u);
    for (const auto& centre : refiner.centres())
        EXPECT_LE(std::fabs(centre.searched.pass_fail - centre.interpolated.pass_fail), bound * (1 + 1e-9));
}

TEST(ConstraintRefine, MissingOrGarbledInputFails)
{
    EXPECT_THROW(TableRefiner({0.5}, {0.01, 1.5}, bound), SearchError);
    EXPECT_THROW(TableRefiner({0.5, 0.01}, {0.01, 1.5}, bound), SearchError);
    EXPECT_THROW(TableRefiner(kit, {0.01}, bound), SearchError);
    EXPECT_THROW(TableRefiner(kit, kit, 0.0), SearchError);

    TableRefiner refiner(kit, kit, bound);
    EXPECT_THROW(refiner.supply({0.01, 0.01}, {std::numeric_limits<double>::quiet_NaN(), 0.1}), SearchError);
    EXPECT_THROW(refiner.advance(), SearchError);
    EXPECT_THROW(refiner.at({0.7, 0.7}), SearchError);
}

TEST(ConstraintRefine, ThreeRoundsAtMost)
{
    // a kink near the first point asks for one more split of the first
    // interval every round, and the axis never reaches its point limit
    const auto refiner = refine([](double x, double) { return 0.4 * std::fabs(x - 0.02); }, {0.01, 1.5}, {});
    EXPECT_FALSE(refiner.passed());
    EXPECT_EQ(refiner.rounds(), refine_rounds);
    EXPECT_EQ(refiner.related().size(), 5u);
    EXPECT_NE(refiner.stop_reason().find("made its 3 rounds"), std::string::npos) << refiner.stop_reason();
}
