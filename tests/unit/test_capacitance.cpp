// ---------------------------------------------------------------------------
// test_capacitance.cpp  both capacitance methods on known capacitors
// ---------------------------------------------------------------------------
#include <cmath>
#include <filesystem>

#include <unistd.h>

#include <gtest/gtest.h>

#include "probe.h"

#include "characterise/capacitance.h"
#include "characterise/rc_capacitance.h"
#include "netlist/netlist.h"

using namespace nodelle;
namespace fs = std::filesystem;

namespace {

using probe::cases;

struct Probe {
    std::map<std::string, PinCapacitance> charge;
    std::map<std::string, PinCapacitance> delay;
};

Probe measure_probe()
{
    const auto cell = load_description(cases + "/cap_probe.toml");
    const auto corner = probe::corner();
    const auto setting = probe::setting();
    const auto ports = subckt_ports(read_text(setting.netlist), cell.name, setting.netlist);
    const auto folder = fs::temp_directory_path() / ("nodelle_capacitance_" + std::to_string(::getpid()));
    fs::remove_all(folder);
    Runner runner(folder.string(), 2, nullptr);
    const auto charge_sweep = make_capacitance_sweep(cell, corner, setting, ports);
    const auto delay_sweep = make_rc_sweep(cell, corner, setting, ports);
    const auto results = runner.run({charge_sweep.job, delay_sweep.job});
    Probe probe{read_capacitance_sweep(charge_sweep, results[0], corner, setting.vdd),
                read_rc_sweep(delay_sweep, results[1], corner)};
    fs::remove_all(folder);
    return probe;
}

}  // namespace

// 2 fF and 5 fF, given in pF, by hand
TEST(Capacitance, BothMethodsGiveTheProbeCapacitors)
{
    const auto probe = measure_probe();
    EXPECT_NEAR(probe.charge.at("A").rise, 0.002, 0.002 * 0.005);
    EXPECT_NEAR(probe.charge.at("A").fall, 0.002, 0.002 * 0.005);
    EXPECT_NEAR(probe.charge.at("B").rise, 0.005, 0.005 * 0.005);
    EXPECT_NEAR(probe.charge.at("B").fall, 0.005, 0.005 * 0.005);
    EXPECT_NEAR(probe.delay.at("A").rise, 0.002, 0.002 * 0.01);
    EXPECT_NEAR(probe.delay.at("B").fall, 0.005, 0.005 * 0.01);
}

TEST(CapacitanceComparison, JustInsideAndJustPastTheBound)
{
    const std::map<std::string, PinCapacitance> written = {{"A", {0.0020, 0.0020}}};
    EXPECT_TRUE(compare_capacitance(written, {{"A", {0.002398, 0.002398}}}, 0.20).failures.empty());
    EXPECT_EQ(compare_capacitance(written, {{"A", {0.002402, 0.002402}}}, 0.20).failures.size(), 1u);
    EXPECT_TRUE(compare_capacitance(written, {{"A", {0.001602, 0.001602}}}, 0.20).failures.empty());
    EXPECT_EQ(compare_capacitance(written, {{"A", {0.001598, 0.001598}}}, 0.20).failures.size(), 1u);
}

TEST(CapacitanceComparison, ScaleOfTheWrongSwingFails)
{
    // charge divided by the 20% to 80% swing instead of the whole one
    const std::map<std::string, PinCapacitance> written = {{"A", {0.002 / 0.6, 0.002 / 0.6}}};
    EXPECT_EQ(compare_capacitance(written, {{"A", {0.002, 0.002}}}, 0.20).failures.size(), 1u);
}

TEST(CapacitanceComparison, MissingPinOnEitherSideFails)
{
    const std::map<std::string, PinCapacitance> one = {{"A", {0.002, 0.002}}};
    const std::map<std::string, PinCapacitance> two = {{"A", {0.002, 0.002}}, {"B", {0.003, 0.003}}};
    EXPECT_EQ(compare_capacitance(one, two, 0.20).failures.size(), 1u);
    EXPECT_EQ(compare_capacitance(two, one, 0.20).failures.size(), 1u);
}

TEST(CapacitanceComparison, NonPositiveValueFails)
{
    EXPECT_EQ(compare_capacitance({{"A", {0.002, 0.0}}}, {{"A", {0.002, 0.002}}}, 0.20).failures.size(), 1u);
}

TEST(CapacitanceStates, LargestOfEachEdgeInBothOrders)
{
    const auto first = largest_per_pin({"A", "A", "B"}, {{0.0020, 0.0031}, {0.0024, 0.0027}, {0.001, 0.001}});
    EXPECT_DOUBLE_EQ(first.at("A").rise, 0.0024);
    EXPECT_DOUBLE_EQ(first.at("A").fall, 0.0031);
    const auto second = largest_per_pin({"A", "A", "B"}, {{0.0024, 0.0027}, {0.0020, 0.0031}, {0.001, 0.001}});
    EXPECT_DOUBLE_EQ(second.at("A").rise, 0.0024);
    EXPECT_DOUBLE_EQ(second.at("A").fall, 0.0031);
    EXPECT_DOUBLE_EQ(second.at("B").rise, 0.001);
}

TEST(CapacitanceStates, CountMismatchOrNotFiniteFails)
{
    EXPECT_THROW(largest_per_pin({"A"}, {}), MeasureError);
    EXPECT_THROW(largest_per_pin({"A", "A"}, {{0.002, 0.002}, {std::nan(""), 0.002}}), std::exception);
}
