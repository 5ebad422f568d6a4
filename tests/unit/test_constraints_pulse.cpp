// ---------------------------------------------------------------------------
// test_constraints_pulse.cpp  pulse width searches against closed forms
// ---------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include <unistd.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"

#include "constraints/search.h"
#include "constraints/tables.h"

using namespace nodelle;
using namespace nodelle::constraints;
namespace fs = std::filesystem;

namespace {

using probe::cases;

// rc_gate: Q is CLK 50 ps late times n / vdd, and n follows D through
// 10 kohm and the 1 ohm switch into 10 fF while CLK, 150 ps late, is low
constexpr double tau = 10001 * 10e-15;
constexpr double slew = 0.05;                // ns
constexpr double ramp = slew * 1e-9 / 0.6;   // s, rail to rail

const std::vector<std::string> ports = {"CLK", "D", "VGND", "VPWR", "Q"};

struct Folder {
    Folder() : path(fs::temp_directory_path() / ("nodelle_pulse_" + std::to_string(::getpid()))) {}
    ~Folder() { fs::remove_all(path); }
    fs::path path;
};

std::string read(const std::string& path)
{
    std::ifstream stream(path);
    std::stringstream text;
    text << stream.rdbuf();
    return text.str();
}

SimulationSetting rc_setting()
{
    auto setting = probe::setting();
    setting.netlist = cases + "/rc_gate.spice";
    setting.time_step = 0.1e-12;
    setting.search_step = 0.1e-12;
    return setting;
}

const ConstraintState& state_of(const ConstraintDescription& constraint, const std::string& name)
{
    for (const auto& state : constraint.states)
        if (state.name == name)
            return state;
    throw std::runtime_error("rc_gate_pulse has no state " + name);
}

// Searches one state of the CLK pulse width at `slew`
PointResult search(const CellDescription& cell, const std::string& state_name)
{
    const auto& constraint = cell.constraints.at(0);
    const auto deck = make_search_deck(cell, constraint, state_of(constraint, state_name), history_none, probe::corner(),
                                       rc_setting(), ports, {{slew, slew, {}, first_half_width, {}, {}}});
    const Folder folder;
    Runner runner((folder.path / "runs").string(), 1, nullptr);
    const auto results = runner.run({deck.job});
    return read_search_log(deck, results.at(0).log).at(0);
}

CellDescription pulse_cell() { return load_description(cases + "/rc_gate_pulse.toml"); }

}  // namespace

// A high pulse narrower than its ramp is a runt whose top reaches
// 1/2 + w / 2T of the swing, and Q follows CLK, so Q reaches 90% from w = 0.8 T
TEST(ConstraintPulse, HighRuntPassesOnceItsTopReachesNinetyPercent)
{
    const auto result = search(pulse_cell(), "D held 1");
    const double boundary = 0.8 * ramp;
    std::cout << fmt::format("rc_gate CLK high pulse: {:.3f} ps searched, {:.3f} ps closed form, pushout {:.3f} ps\n",
                             result.pass_fail * 1e12, boundary * 1e12, result.pushout * 1e12);
    EXPECT_GE(result.pass_fail, boundary);
    EXPECT_LE(result.pass_fail, boundary + resolution);
    EXPECT_LE(result.pushout - result.pass_fail, resolution);
}

// Just past the 90% rule, either side of w = 0.8 T
TEST(ConstraintPulse, HighRuntJustPastTheNinetyPercentRule)
{
    const auto cell = pulse_cell();
    const auto& constraint = cell.constraints.at(0);
    const auto& state = state_of(constraint, "D held 1");
    const Folder folder;
    std::vector<Job> jobs;
    for (const double width : {0.8 * ramp - 1e-12, 0.8 * ramp + 1e-12}) {
        Job job;
        job.name = fmt::format("high pulse of {:.3f} ps", width * 1e12);
        job.deck = single_probe_deck(cell, constraint, state, history_none, probe::corner(), rc_setting(), ports, slew,
                                     slew, width,
                                     50e-12, 50e-12);
        job.accept = [](const std::string& log) { read_single_probe(log); };
        jobs.push_back(job);
    }
    Runner runner((folder.path / "runs").string(), 2, nullptr);
    const auto results = runner.run(jobs);
    EXPECT_FALSE(read_single_probe(results.at(0).log).pass_fail);
    EXPECT_TRUE(read_single_probe(results.at(1).log).pass_fail);
}

// The prelude's CLK low, ramp + 100 ps + P at c3, leaves n at n0, and the low
// pulse then charges n for exactly w. GCLK must reach 90% after the closing
// edge: w = tau ln(10 (1 - n0)), with P the reference delay of 50 ps.
TEST(ConstraintPulse, LowPulseThatMustEnableChargesNToNinetyPercent)
{
    const auto cell = pulse_cell();
    const auto result = search(cell, "D changed to 1 while CLK high");
    EXPECT_NEAR(result.reference, 50e-12, 0.05e-12);
    const double low = cell.side_slew * 1e-9 / 0.6 + 100e-12 + result.reference;
    const double start = std::exp(-low / tau);
    const double boundary = tau * std::log(10.0 * (1.0 - start));
    std::cout << fmt::format("rc_gate CLK low pulse, enable: {:.3f} ps searched, {:.3f} ps closed form (n0 {:.4f} of "
                             "the swing)\n",
                             result.pass_fail * 1e12, boundary * 1e12, start);
    EXPECT_GE(result.pass_fail, boundary);
    EXPECT_LE(result.pass_fail, boundary + resolution);
    EXPECT_GE(result.pushout, result.pass_fail);
}

// A standing Q keeps the first estimate of 0.6 ns as P, so the prelude leaves
// n at n0 = 1 - exp(-(ramp + 100 ps + 0.6 ns) / tau). Pass-fail needs Q to end
// below 10%, n0 exp(-w / tau) <= 0.1. Pushout also needs the bump after the
// closing edge below 10%: Q peaks as c2 ends its rise at t_r + 50 ps + T/2,
// while n is still falling until c3 rises at t_r + 150 ps.
TEST(ConstraintPulse, LowPulseThatMustDisableIsJudgedFromTheClosingEdge)
{
    const auto cell = pulse_cell();
    const auto result = search(cell, "D changed to 0 while CLK high");
    const double start = 1.0 - std::exp(-(cell.side_slew * 1e-9 / 0.6 + 100e-12 + delay_estimate) / tau);
    const double pass_fail = tau * std::log(10.0 * start);
    const double pushout = 100e-12 - ramp / 2 + tau * std::log(10.0 * start);
    std::cout << fmt::format("rc_gate CLK low pulse, disable: {:.3f} and {:.3f} ps searched, {:.3f} and {:.3f} ps "
                             "closed form\n",
                             result.pass_fail * 1e12, result.pushout * 1e12, pass_fail * 1e12, pushout * 1e12);
    EXPECT_GE(result.pass_fail, pass_fail);
    EXPECT_LE(result.pass_fail, pass_fail + resolution);
    EXPECT_GE(result.pushout, pushout);
    EXPECT_LE(result.pushout, pushout + resolution);
}

// With D held low Q stands at every width, so the search reaches its
// narrowest pulse still passing, and the bracket never flips
TEST(ConstraintPulse, SearchWhoseBracketNeverFlipsFails)
{
    auto text = read(cases + "/rc_gate_pulse.toml");
    const std::string held = "name       = \"D held 1\"\ntable      = \"rise_constraint\"\n"
                             "start      = { CLK = 0, D = 1, Q = 0 }\noutcome    = \"pulse\"\n"
                             "delay_from = \"opening\"\n";
    const auto at = text.find(held);
    ASSERT_NE(at, std::string::npos);
    text.replace(at, held.size(),
                 "name       = \"D held 0\"\ntable      = \"rise_constraint\"\n"
                 "start      = { CLK = 0, D = 0, Q = 0 }\noutcome    = \"stand\"\n");
    const auto cell = parse_description(text, "rc_gate_pulse.toml");
    try {
        search(cell, "D held 0");
        FAIL() << "a search that passes at every width returned a value";
    } catch (const std::exception& error) {
        EXPECT_NE(std::string(error.what()).find("never flips"), std::string::npos) << error.what();
    }
}
