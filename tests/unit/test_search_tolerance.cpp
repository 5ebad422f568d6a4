// ---------------------------------------------------------------------------
// test_search_tolerance.cpp  largest step and trtol of the search decks
// ---------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <iostream>
#include <limits>
#include <sstream>

#include <unistd.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"

#include "constraints/search.h"

using namespace nodelle;
using namespace nodelle::constraints;
namespace fs = std::filesystem;

namespace {

using probe::cases;

constexpr double slew = 0.05;                // ns
constexpr double ramp = slew * 1e-9 / 0.6;   // s, rail to rail

const std::vector<std::string> ports = {"CLK", "D", "VGND", "VPWR", "Q"};

struct Folder {
    Folder() : path(fs::temp_directory_path() / ("nodelle_tolerance_" + std::to_string(::getpid()))) {}
    ~Folder() { fs::remove_all(path); }
    fs::path path;
};

SimulationSetting rc_setting(double largest_step, double trtol)
{
    auto setting = probe::setting();
    setting.netlist = cases + "/rc_gate.spice";
    setting.search_step = 1e-12;
    setting.search_largest_step = largest_step;
    setting.search_trtol = trtol;
    return setting;
}

CellDescription pulse_cell() { return load_description(cases + "/rc_gate_pulse.toml"); }

const ConstraintState& state_of(const ConstraintDescription& constraint, const std::string& name)
{
    for (const auto& state : constraint.states)
        if (state.name == name)
            return state;
    throw std::runtime_error("rc_gate_pulse has no state " + name);
}

std::vector<std::string> lines_starting(const std::string& deck, const std::string& start)
{
    std::vector<std::string> found;
    std::istringstream stream(deck);
    std::string line;
    while (std::getline(stream, line)) {
        const auto first = line.find_first_not_of(' ');
        if (first != std::string::npos && line.compare(first, start.size(), start) == 0)
            found.push_back(line.substr(first));
    }
    return found;
}

// The search and the check deck of the high pulse, whose judge holds the
// MIN window that the largest step sizes
std::pair<std::string, std::string> pulse_decks(const SimulationSetting& setting)
{
    const auto cell = pulse_cell();
    const auto& constraint = cell.constraints.at(0);
    const auto& state = state_of(constraint, "D held 1");
    const auto search = make_search_deck(cell, constraint, state, history_none, probe::corner(), setting, ports,
                                         {{slew, slew, {}, first_half_width, {}, {}}});
    const auto check = make_check_deck(cell, constraint, state, history_none, probe::corner(), setting, ports,
                                       {{slew, slew, 20e-12, 21e-12}});
    return {search.job.deck, check.job.deck};
}

SimulationSetting steps(double step, double largest_step, double trtol)
{
    SimulationSetting setting;
    setting.search_step = step;
    setting.search_largest_step = largest_step;
    setting.search_trtol = trtol;
    return setting;
}

std::string refusal(const SimulationSetting& setting)
{
    try {
        check_step_setting(setting);
    } catch (const SearchError& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(SearchTolerance, DefaultSettingWritesTheFixedStepAndNoTrtol)
{
    const auto [search, check] = pulse_decks(rc_setting(1e-12, 7.0));
    for (const auto& deck : {search, check}) {
        const auto trans = lines_starting(deck, "tran ");
        ASSERT_FALSE(trans.empty());
        for (const auto& line : trans)
            EXPECT_EQ(line, "tran 9.0949470177292824e-13 $&s_tend");
        EXPECT_TRUE(lines_starting(deck, "option").empty());
        EXPECT_EQ(lines_starting(deck, "if (s_tf - s_tq) ge 1.8189894035458565e-12").size(),
                  lines_starting(deck, "if (s_tf - s_tq) ge").size());
    }
}

// The unit tests' 0.1 ps search step must stay a fixed step
TEST(SearchTolerance, SearchStepSetAloneIsAlsoTheLargestStep)
{
    auto setting = rc_setting(1e-12, 7.0);
    setting.search_largest_step.reset();
    setting.search_step = 0.1e-12;
    const auto [search, check] = pulse_decks(setting);
    for (const auto& deck : {search, check}) {
        const auto trans = lines_starting(deck, "tran ");
        ASSERT_FALSE(trans.empty());
        for (const auto& line : trans)
            EXPECT_EQ(line, "tran 5.6843418860808015e-14 $&s_tend");
    }
}

TEST(SearchTolerance, LargestStepAndTrtolAreWrittenIntoSearchAndCheckDecks)
{
    const auto [search, check] = pulse_decks(rc_setting(8e-12, 1.0));
    for (const auto& deck : {search, check}) {
        const auto trans = lines_starting(deck, "tran ");
        ASSERT_FALSE(trans.empty());
        for (const auto& line : trans)
            EXPECT_EQ(line, "tran 9.0949470177292824e-13 $&s_tend 0 7.2759576141834259e-12");
        const auto options = lines_starting(deck, "option");
        ASSERT_EQ(options.size(), 1u);
        EXPECT_EQ(options.front(), "option trtol=1");
        EXPECT_LT(deck.find("option trtol=1"), deck.find("tran "));

        // MIN needs two largest steps of window
        const auto windows = lines_starting(deck, "if (s_tf - s_tq) ge");
        ASSERT_FALSE(windows.empty());
        for (const auto& line : windows)
            EXPECT_EQ(line, "if (s_tf - s_tq) ge 1.4551915228366852e-11");
    }
}

TEST(SearchTolerance, LargestStepIsRoundedDownToAPowerOfTwoSeconds)
{
    const auto [search, check] = pulse_decks(rc_setting(16e-12, 0.5));
    EXPECT_EQ(lines_starting(search, "tran ").front(), "tran 9.0949470177292824e-13 $&s_tend 0 1.4551915228366852e-11");
    EXPECT_EQ(lines_starting(check, "option").front(), "option trtol=0.5");
}

TEST(SearchTolerance, EachLimitIsTakenAndAValueJustPastItRefused)
{
    EXPECT_EQ(refusal(steps(1e-12, 1e-12, 7.0)), "");
    EXPECT_EQ(refusal(steps(1e-12, 16e-12, 1e-3)), "");
    EXPECT_NE(refusal(steps(1e-12, 0.999e-12, 7.0)).find("largest step of 0.999 ps is below its step of 1 ps"),
              std::string::npos);
    EXPECT_NE(refusal(steps(1e-12, 16.001e-12, 7.0)).find("largest step of 16.001 ps is above the 16 ps limit"),
              std::string::npos);
    EXPECT_NE(refusal(steps(1e-12, 8e-12, 7.001)).find("trtol of 7.001 is not above 0 and at most 7"),
              std::string::npos);
    EXPECT_NE(refusal(steps(1e-12, 8e-12, 0.0)).find("trtol of 0 is not above 0"), std::string::npos);
}

TEST(SearchTolerance, MissingOrGarbledValuesAreRefused)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    EXPECT_NE(refusal(steps(nan, 8e-12, 1.0)), "");
    EXPECT_NE(refusal(steps(0.0, 8e-12, 1.0)), "");
    EXPECT_NE(refusal(steps(1e-12, nan, 1.0)), "");
    EXPECT_NE(refusal(steps(1e-12, inf, 1.0)), "");
    EXPECT_NE(refusal(steps(1e-12, 8e-12, nan)), "");
    EXPECT_NE(refusal(steps(1e-12, 8e-12, -1.0)), "");

    // the decks refuse them too
    EXPECT_THROW(pulse_decks(rc_setting(0.5e-12, 7.0)), SearchError);
    EXPECT_THROW(pulse_decks(rc_setting(8e-12, 8.0)), SearchError);
}

// The high runt at the 16 ps limit. Its two peak points lie one 2^-50 s
// grid step apart at the narrowest widths, so every transient must still meet
// its breakpoints, and the search ends within its resolution of the closed
// form w = 0.8 T where trtol is tight enough.
PointResult high_runt(double trtol, std::string& log)
{
    const auto cell = pulse_cell();
    const auto& constraint = cell.constraints.at(0);
    const auto deck = make_search_deck(cell, constraint, state_of(constraint, "D held 1"), history_none,
                                       probe::corner(), rc_setting(16e-12, trtol), ports,
                                       {{slew, slew, {}, first_half_width, {}, {}}});
    const Folder folder;
    Runner runner((folder.path / "runs").string(), 1, nullptr);
    const auto results = runner.run({deck.job});
    log = results.at(0).log;
    const auto result = read_search_log(deck, log).at(0);
    std::cout << fmt::format("rc_gate CLK high pulse at a 16 ps largest step and trtol {}: {:.3f} ps searched, "
                             "{:.3f} ps closed form\n",
                             trtol, result.pass_fail * 1e12, 0.8 * ramp * 1e12);
    return result;
}

TEST(SearchTolerance, HighRuntAtTheLargestStepLimitAndTightTrtolMatchesItsClosedForm)
{
    std::string log;
    const auto result = high_runt(0.01, log);
    EXPECT_GE(result.pass_fail, 0.8 * ramp);
    EXPECT_LE(result.pass_fail, 0.8 * ramp + resolution);
    EXPECT_EQ(log.find("too small"), std::string::npos);
}

// Listed miss. Q is n times CLK through a lossless line, and the top of its
// runt is no breakpoint, so at trtol 1 the steps stay near 14.6 ps across it
// and MAX reads it low. The search then ends about 4.8 ps past the closed
// form (0.9 ps at a 1 ps fixed step). The case holds the miss so that a
// change to it shows.
TEST(SearchTolerance, HighRuntAtTheLargestStepLimitAndTrtolOneMissesItsClosedForm)
{
    std::string log;
    const auto result = high_runt(1.0, log);
    EXPECT_GT(result.pass_fail, 0.8 * ramp + resolution);
    EXPECT_EQ(log.find("too small"), std::string::npos);
}
