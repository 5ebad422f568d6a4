// ---------------------------------------------------------------------------
// test_table.cpp  interpolation, miss bound and slowest-state pick
// ---------------------------------------------------------------------------
#include <cmath>

#include <gtest/gtest.h>

#include "characterise/table.h"

using namespace nodelle;

namespace {

// corners all differ, and the surface is not bilinear across cells
Table sample()
{
    Table table;
    table.index_1 = {0.01, 0.5, 1.5};
    table.index_2 = {0.001, 0.01, 0.1};
    table.values = {{0.10, 0.13, 0.41}, {0.17, 0.22, 0.53}, {0.29, 0.36, 0.77}};
    return table;
}

}  // namespace

TEST(Bilinear, OnGridPoints)
{
    const auto table = sample();
    for (std::size_t i = 0; i < 3; ++i)
        for (std::size_t j = 0; j < 3; ++j)
            EXPECT_DOUBLE_EQ(bilinear(table, table.index_1[i], table.index_2[j]), table.values[i][j]);
}

TEST(Bilinear, OffGridBothAxesFirstInterval)
{
    // u = 0.25, v = 0.5 worked by hand
    const double x = 0.01 + 0.25 * 0.49;
    const double y = 0.001 + 0.5 * 0.009;
    const double expected = 0.75 * 0.5 * 0.10 + 0.25 * 0.5 * 0.17 + 0.75 * 0.5 * 0.13 + 0.25 * 0.5 * 0.22;
    EXPECT_NEAR(bilinear(sample(), x, y), expected, 1e-12);
}

TEST(Bilinear, OffGridLastIntervalOfBothAxes)
{
    // u = 0.3, v = 0.7 in the last interval of each axis
    const double x = 0.5 + 0.3 * 1.0;
    const double y = 0.01 + 0.7 * 0.09;
    const double expected = 0.7 * 0.3 * 0.22 + 0.3 * 0.3 * 0.36 + 0.7 * 0.7 * 0.53 + 0.3 * 0.7 * 0.77;
    EXPECT_NEAR(bilinear(sample(), x, y), expected, 1e-12);
}

TEST(Bilinear, AxesAreNotSwapped)
{
    // index_1 low with index_2 high differs from the opposite pair
    const auto table = sample();
    EXPECT_DOUBLE_EQ(bilinear(table, 0.01, 0.1), 0.41);
    EXPECT_DOUBLE_EQ(bilinear(table, 1.5, 0.001), 0.29);
}

TEST(Bilinear, OutsideTheTableFails)
{
    EXPECT_THROW(bilinear(sample(), 1.6, 0.01), TableError);
    EXPECT_THROW(bilinear(sample(), 0.5, 0.0005), TableError);
}

TEST(Bilinear, GarbledTableFails)
{
    auto table = sample();
    table.values[1].pop_back();
    EXPECT_THROW(bilinear(table, 0.5, 0.01), TableError);
    table = sample();
    table.index_1 = {0.01, 0.01, 1.5};
    EXPECT_THROW(bilinear(table, 0.5, 0.01), TableError);
}

TEST(MissBound, PercentJustInsideAndJustPast)
{
    // 2.5% of 100 ps is 2.5 ps, above the 1 ps floor
    const MissBound bound{0.025, 1e-3};
    EXPECT_FALSE(misses(0.100, 0.100 + 0.00249, bound));
    EXPECT_TRUE(misses(0.100, 0.100 + 0.00251, bound));
    EXPECT_TRUE(misses(0.100, 0.100 - 0.00251, bound));
}

TEST(MissBound, AbsoluteFloorJustInsideAndJustPast)
{
    // 2.5% of 20 ps is 0.5 ps, so the 1 ps floor decides
    const MissBound bound{0.025, 1e-3};
    EXPECT_FALSE(misses(0.020, 0.020 + 0.00099, bound));
    EXPECT_TRUE(misses(0.020, 0.020 + 0.00101, bound));
}

TEST(MissBound, NotFiniteFails)
{
    EXPECT_THROW(misses(std::nan(""), 0.1), TableError);
}

TEST(Midpoint, InsertsInPlaceAndInTheLastInterval)
{
    const std::vector<double> axis = {0.01, 0.5, 1.5};
    EXPECT_EQ(with_midpoint(axis, 0), (std::vector<double>{0.01, 0.255, 0.5, 1.5}));
    EXPECT_EQ(with_midpoint(axis, 1), (std::vector<double>{0.01, 0.5, 1.0, 1.5}));
    EXPECT_THROW(with_midpoint(axis, 2), TableError);
}

TEST(Slowest, LargerWinsInBothOrders)
{
    EXPECT_EQ(slowest({0.150, 0.210}), std::make_pair(0.210, std::size_t{1}));
    EXPECT_EQ(slowest({0.210, 0.150}), std::make_pair(0.210, std::size_t{0}));
}

TEST(Slowest, EmptyOrNotFiniteFails)
{
    EXPECT_THROW(slowest({}), TableError);
    EXPECT_THROW(slowest({0.1, std::nan("")}), TableError);
}
