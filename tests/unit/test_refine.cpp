// ---------------------------------------------------------------------------
// test_refine.cpp  grid refinement on known surfaces
// ---------------------------------------------------------------------------
#include <cmath>
#include <algorithm>
#include <functional>

#include <gtest/gtest.h>

#include "characterise/refine.h"

using namespace nodelle;

namespace {

using Surface = std::function<double(double, double)>;

ArcRefiner run(const Surface& surface, std::vector<double> x, std::vector<double> y, RefineLimits limits = {},
               std::size_t* simulated = nullptr)
{
    limits.bound.absolute = 1e-3;
    ArcRefiner refiner(std::move(x), std::move(y), {"cell_rise"}, limits);
    std::size_t count = 0;
    for (int guard = 0; guard < 50 && !refiner.done(); ++guard) {
        for (const auto& point : refiner.needed()) {
            refiner.supply(point, {{"cell_rise", surface(point.first, point.second)}});
            ++count;
        }
        refiner.advance();
    }
    if (simulated)
        *simulated = count;
    return refiner;
}

}  // namespace

TEST(Refine, BilinearSurfaceNeedsNoPoint)
{
    std::size_t simulated = 0;
    const auto refiner = run([](double x, double y) { return 0.1 + 0.3 * x + 2.0 * y + 0.5 * x * y; },
                             {0.01, 0.5, 1.5}, {0.001, 0.01, 0.1}, {}, &simulated);
    EXPECT_TRUE(refiner.passed());
    EXPECT_EQ(refiner.rounds(), 0);
    EXPECT_EQ(simulated, 9u + 4u);
    EXPECT_EQ(refiner.index_1().size(), 3u);
}

TEST(Refine, CurvatureInSlewSplitsOnlyTheSlewAxis)
{
    const auto refiner = run([](double x, double y) { return 0.1 + 0.2 * x * x + 2.0 * y; }, {0.01, 0.5, 1.5},
                             {0.001, 0.01, 0.1});
    EXPECT_TRUE(refiner.passed());
    EXPECT_GT(refiner.index_1().size(), 3u);
    EXPECT_EQ(refiner.index_2().size(), 3u);
    // the last interval bends most, so it is split first
    EXPECT_NE(std::find(refiner.index_1().begin(), refiner.index_1().end(), 1.0), refiner.index_1().end());
}

TEST(Refine, CurvatureInLoadSplitsOnlyTheLoadAxis)
{
    const auto refiner = run([](double x, double y) { return 0.1 + 0.2 * x + 30.0 * y * y; }, {0.01, 0.5, 1.5},
                             {0.001, 0.01, 0.1});
    EXPECT_TRUE(refiner.passed());
    EXPECT_EQ(refiner.index_1().size(), 3u);
    EXPECT_GT(refiner.index_2().size(), 3u);
}

TEST(Refine, TooSharpABendFailsAfterThreeRounds)
{
    const auto refiner = run([](double x, double y) { return 0.1 + std::fabs(std::sin(40.0 * x)) + y; },
                             {0.01, 0.5, 1.5}, {0.001, 0.01, 0.1});
    EXPECT_TRUE(refiner.done());
    EXPECT_FALSE(refiner.passed());
    EXPECT_GT(refiner.worst_error(), 0.025);
    EXPECT_FALSE(refiner.worst_where().empty());
}

TEST(Refine, PointLimitStopsRefinement)
{
    RefineLimits limits;
    limits.points_per_axis = 4;
    const auto refiner = run([](double x, double y) { return 0.1 + 0.2 * x * x * x * x + y; },
                             {0.01, 0.5, 1.0, 1.5}, {0.001, 0.1}, limits);
    EXPECT_FALSE(refiner.passed());
    EXPECT_NE(refiner.worst_where().find("more than 4 points"), std::string::npos);
}

TEST(Refine, MissingTableValueFails)
{
    ArcRefiner refiner({0.01, 0.5}, {0.001, 0.01}, {"cell_rise", "cell_fall"}, {});
    EXPECT_THROW(refiner.supply({0.01, 0.001}, {{"cell_rise", 0.1}}), TableError);
    EXPECT_THROW(refiner.advance(), TableError);
}
