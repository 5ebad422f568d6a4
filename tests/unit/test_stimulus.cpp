// ---------------------------------------------------------------------------
// test_stimulus.cpp  PWL edges, overlap and ordering checks
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "spice/stimulus.h"

using namespace nodelle;

namespace {
const std::vector<std::pair<double, double>> ramp = {{0.0, 0.0}, {1e-10, 1.0}};
}

TEST(Pwl, TwoEdgesInOrder)
{
    Pwl pwl("D", 0.0);
    pwl.add_edge(1e-9, ramp, 0.0, 1.8);
    pwl.add_edge(2e-9, ramp, 1.8, 0.0);
    EXPECT_EQ(pwl.alter_vector(), "[ 0 0 1e-09 0 1.1e-09 1.8 2e-09 1.8 2.1e-09 0 ]");
    EXPECT_DOUBLE_EQ(pwl.level(), 0.0);
}

TEST(Pwl, OverlappingEdgeIsRefused)
{
    Pwl pwl("D", 0.0);
    pwl.add_edge(1e-9, ramp, 0.0, 1.8);
    EXPECT_THROW(pwl.add_edge(1.05e-9, ramp, 1.8, 0.0), StimulusError);
}

TEST(Pwl, EdgeStartingAtTheLastPointIsRefused)
{
    Pwl pwl("D", 0.0);
    pwl.add_edge(1e-9, ramp, 0.0, 1.8);
    EXPECT_THROW(pwl.add_edge(1.1e-9, ramp, 1.8, 0.0), StimulusError);
}

TEST(Pwl, EdgeFromTheWrongLevelIsRefused)
{
    Pwl pwl("D", 0.0);
    EXPECT_THROW(pwl.add_edge(1e-9, ramp, 1.8, 0.0), StimulusError);
}

TEST(Pwl, BackwardTimesAreRefused)
{
    EXPECT_THROW(check_increasing("D", {{0.0, 0.0}, {2e-9, 0.0}, {1e-9, 1.8}}), StimulusError);
    EXPECT_THROW(check_increasing("D", {{0.0, 0.0}, {1e-9, 0.0}, {1e-9, 1.8}}), StimulusError);
    EXPECT_NO_THROW(check_increasing("D", {{0.0, 0.0}, {1e-9, 0.0}, {1.1e-9, 1.8}}));
}

TEST(Pwl, TimesEqualAsPrintedAreRefused)
{
    EXPECT_THROW(check_increasing("D", {{0.0, 0.0}, {1e-9, 0.0}, {1e-9 + 1e-22, 1.8}}), StimulusError);
}

TEST(Pwl, FallingShapeFromInputEdgeRunsDown)
{
    Pwl pwl("D", 1.8);
    pwl.add_edge(1e-9, {{0.0, 1.0}, {5e-11, 0.5}, {1e-10, 0.0}}, 1.8, 0.0);
    EXPECT_EQ(pwl.alter_vector(), "[ 0 1.8 1e-09 1.8 1.05e-09 0.9 1.1e-09 0 ]");
}

TEST(Pwl, ShapeShortOfTheSwingIsRefused)
{
    Pwl pwl("D", 0.0);
    EXPECT_THROW(pwl.add_edge(1e-9, {{0.0, 0.0}, {1e-10, 0.8}}, 0.0, 1.8), StimulusError);
}
