// ---------------------------------------------------------------------------
// test_recheck_left_out.cpp  grid points of tables left out by the search
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "recheck/probe.h"
#include "recheck/written.h"

using namespace nodelle;
using namespace nodelle::recheck;

namespace {

// unequal axes, so that a swap shows
const std::vector<double> related = {0.01, 0.1325, 0.5, 1.5};
const std::vector<double> constrained = {0.02, 0.6, 1.4};

// every value differs
Table two_axis()
{
    Table table;
    table.index_1 = related;
    table.index_2 = constrained;
    table.values = {{1, 2, 3}, {4, 5, 7}, {11, 13, 17}, {19, 23, 29}};
    return table;
}

Table one_axis()
{
    Table table;
    table.index_1 = related;
    table.values = {{0.131}, {0.169}, {0.267}, {0.337}};
    return table;
}

}  // namespace

// ---------------------------------------------------------------------------
// points
// ---------------------------------------------------------------------------
TEST(RecheckLeftOutPoints, CiTakesTheGridPointOfTheFirstRelatedAndTheLastConstrainedSlew)
{
    const auto points = left_out_check_points(related, constrained);
    ASSERT_EQ(points.size(), 1u);
    EXPECT_EQ(points[0].name, "grid");
    EXPECT_FALSE(points[0].one_axis);
    EXPECT_EQ(points[0].related, 0.01);
    EXPECT_EQ(points[0].constrained, 1.4);
    EXPECT_EQ(grid_value(two_axis(), points[0]), 3.0);
}

TEST(RecheckLeftOutPoints, FullTakesEveryGridPointAndNoCentre)
{
    const auto points = left_out_full_points(related, constrained);
    ASSERT_EQ(points.size(), 12u);
    const auto table = two_axis();
    for (std::size_t i = 0; i < related.size(); ++i)
        for (std::size_t j = 0; j < constrained.size(); ++j) {
            const auto& point = points[i * constrained.size() + j];
            EXPECT_EQ(point.name, "grid");
            EXPECT_EQ(point.related, related[i]);
            EXPECT_EQ(point.constrained, constrained[j]);
            EXPECT_EQ(grid_value(table, point), table.values[i][j]);
        }
}

TEST(RecheckLeftOutPoints, OneAxisCiTakesTheFirstIndex)
{
    const auto points = one_axis_left_out_check_points(related);
    ASSERT_EQ(points.size(), 1u);
    EXPECT_EQ(points[0].name, "grid");
    EXPECT_TRUE(points[0].one_axis);
    EXPECT_EQ(points[0].related, 0.01);
    EXPECT_EQ(grid_value(one_axis(), points[0]), 0.131);
}

TEST(RecheckLeftOutPoints, OneAxisFullTakesEveryIndexAndNoMidpoint)
{
    const auto points = one_axis_left_out_full_points(related);
    ASSERT_EQ(points.size(), 4u);
    const auto table = one_axis();
    for (std::size_t k = 0; k < related.size(); ++k) {
        EXPECT_EQ(points[k].name, "grid");
        EXPECT_TRUE(points[k].one_axis);
        EXPECT_EQ(points[k].related, related[k]);
        EXPECT_EQ(grid_value(table, points[k]), table.values[k][0]);
    }
}

// A searched grid of one point has no interval but is still a grid value
TEST(RecheckLeftOutPoints, SinglePointIndexIsAGridPoint)
{
    ASSERT_EQ(left_out_check_points({0.5}, {0.3}).size(), 1u);
    ASSERT_EQ(one_axis_left_out_full_points({0.5}).size(), 1u);
}

TEST(RecheckLeftOutPoints, EmptyOrNonIncreasingIndexIsAnError)
{
    EXPECT_THROW(left_out_check_points({}, constrained), RecheckError);
    EXPECT_THROW(left_out_check_points(related, {}), RecheckError);
    EXPECT_THROW(left_out_check_points({0.5, 0.01}, constrained), RecheckError);
    EXPECT_THROW(left_out_full_points(related, {0.6, 0.6}), RecheckError);
    EXPECT_THROW(one_axis_left_out_check_points({0.1, 0.01}), RecheckError);
    EXPECT_THROW(one_axis_left_out_full_points({}), RecheckError);
}

// ---------------------------------------------------------------------------
// values
// ---------------------------------------------------------------------------
TEST(RecheckLeftOutValues, PointOffTheGridOrOfTheOtherShapeIsAnError)
{
    const auto table = two_axis();
    EXPECT_THROW(grid_value(table, {"grid", 0.02, 1.4}), RecheckError);
    EXPECT_THROW(grid_value(table, {"grid", 0.01, 1.3}), RecheckError);
    // swapped axes miss the grid
    EXPECT_THROW(grid_value(table, {"grid", 1.4, 0.01}), RecheckError);
    EXPECT_THROW(grid_value(table, {"grid", 0.01, 0.01, true}), RecheckError);
    EXPECT_THROW(grid_value(one_axis(), {"grid", 0.01, 0.02}), RecheckError);
    EXPECT_THROW(grid_value(one_axis(), {"grid", 0.011, 0.011, true}), RecheckError);

    // a row shorter than the index
    auto short_row = table;
    short_row.values[0].pop_back();
    EXPECT_THROW(grid_value(short_row, {"grid", 0.01, 1.4}), RecheckError);
}
