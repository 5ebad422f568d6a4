// ---------------------------------------------------------------------------
// test_refine_replay.cpp  shared refiner replayed on simulated delay points
// ---------------------------------------------------------------------------
#include <fstream>
#include <map>
#include <string>

#include <fmt/format.h>
#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "characterise/cell.h"
#include "characterise/grid_refiner.h"

using namespace nodelle;

namespace {

const std::string points_path = std::string(NODELLE_SOURCE_DIR) + "/tests/cases/refine/delay_points.json";

// The refiner's run on recorded values, as characterise() drives it: one
// batch of grid points and checks a phase, a check judged against the bound
// of the flow (2.5% or 1 ps)
GridRefiner replay(const nlohmann::json& arc)
{
    std::map<GridPoint, PointValues> recorded;
    for (const auto& point : arc.at("points"))
        recorded[{point.at("index_1").get<double>(), point.at("index_2").get<double>()}] =
            point.at("values").get<PointValues>();

    const MissBound bound{0.025, 1e-3};
    GridRefiner refiner(arc.at("kit_index_1").get<std::vector<double>>(),
                        arc.at("kit_index_2").get<std::vector<double>>(),
                        {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}, delay_limits);
    for (int guard = 0; guard < 20 && !refiner.done(); ++guard) {
        auto points = refiner.unknown();
        for (const auto& [point, role] : refiner.pending())
            if (!refiner.known(point))
                points.push_back(point);
        for (const auto& point : points) {
            const auto found = recorded.find(point);
            if (found == recorded.end())
                throw TableError(fmt::format("the replay asks for ({}, {}), which the run did not simulate",
                                             point.first, point.second));
            refiner.supply(point, found->second);
        }
        for (const auto& [point, role] : refiner.pending())
            refiner.judge(point, delay_verdict(point, refiner.at(point), refiner.estimate(point), bound));
        refiner.advance();
    }
    return refiner;
}

}  // namespace

TEST(RefineReplay, DelayArcsKeepTheirCommittedGrids)
{
    std::ifstream stream(points_path);
    ASSERT_TRUE(stream) << "cannot read " << points_path;
    const auto cases = nlohmann::json::parse(stream);
    ASSERT_GE(cases.at("arcs").size(), 3u);
    for (const auto& arc : cases.at("arcs")) {
        const auto name = fmt::format("{} {}", arc.at("cell").get<std::string>(), arc.at("arc").get<std::string>());
        const auto refiner = replay(arc);
        EXPECT_TRUE(refiner.done()) << name;
        EXPECT_TRUE(refiner.passed()) << name << ": " << refiner.stop_reason();
        EXPECT_EQ(refiner.index_1(), arc.at("committed_index_1").get<std::vector<double>>()) << name;
        EXPECT_EQ(refiner.index_2(), arc.at("committed_index_2").get<std::vector<double>>()) << name;
    }
}

TEST(RefineReplay, PointTheRunDidNotSimulateFails)
{
    nlohmann::json arc = {{"kit_index_1", {0.01, 1.5}},
                          {"kit_index_2", {0.0005, 0.3}},
                          {"points", nlohmann::json::array()}};
    for (const double x : {0.01, 1.5})
        for (const double y : {0.0005, 0.3})
            arc["points"].push_back({{"index_1", x},
                                     {"index_2", y},
                                     {"values", {{"cell_rise", 0.1}, {"cell_fall", 0.1}, {"rise_transition", 0.1},
                                                 {"fall_transition", 0.1}}}});
    EXPECT_THROW(replay(arc), TableError);
}
