// ---------------------------------------------------------------------------
// test_recheck_deck.cpp  recheck deck step and time grid
// ---------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <limits>
#include <regex>
#include <sstream>

#include <unistd.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"

#include "recheck/deck.h"
#include "recheck_cases.h"

using namespace nodelle;
using namespace nodelle::recheck;
namespace fs = std::filesystem;

namespace {

const std::string grid_scale = "1125899906842624";    // 2^50

using cases::rc_gate_deck;

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);
    return lines;
}

struct Folder {
    Folder() : path(fs::temp_directory_path() / ("nodelle_recheck_deck_" + std::to_string(::getpid()))) {}
    ~Folder() { fs::remove_all(path); }
    fs::path path;
};

}  // namespace

// ---------------------------------------------------------------------------
// transient step
// ---------------------------------------------------------------------------
TEST(RecheckStep, LargestPowerOfTwoNotAboveTheSetting)
{
    EXPECT_EQ(transient_step(1e-12), 0x1p-40);
    EXPECT_EQ(transient_step(1e-13), 0x1p-44);
    EXPECT_EQ(transient_step(0x1p-40), 0x1p-40);
    EXPECT_EQ(transient_step(std::nextafter(0x1p-40, 1.0)), 0x1p-40);
    EXPECT_EQ(transient_step(std::nextafter(0x1p-40, 0.0)), 0x1p-41);
    EXPECT_EQ(fmt::format("{:.17g}", transient_step(1e-12)), "9.0949470177292824e-13");
}

TEST(RecheckStep, StepBelowTheGridOrNotANumberFails)
{
    EXPECT_EQ(transient_step(time_grid), time_grid);
    EXPECT_THROW(transient_step(std::nextafter(time_grid, 0.0)), RecheckError);
    EXPECT_THROW(transient_step(0.0), RecheckError);
    EXPECT_THROW(transient_step(-1e-12), RecheckError);
    EXPECT_THROW(transient_step(std::numeric_limits<double>::quiet_NaN()), RecheckError);
    EXPECT_THROW(transient_step(std::numeric_limits<double>::infinity()), RecheckError);
    EXPECT_THROW(rc_gate_deck(1e-16), RecheckError);
}

// ---------------------------------------------------------------------------
// deck text
// ---------------------------------------------------------------------------
TEST(RecheckGrid, EveryPwlTimeAndTheStopTimeAreRounded)
{
    const auto deck = rc_gate_deck(1e-12);
    const std::regex time_line(R"(let rk_w_\w+_\d+\[(\d+)\] = (.*))");
    const std::string rounded = R"(floor\(\(.+\) \* )" + grid_scale + R"( \+ 0\.5\) / )" + grid_scale;
    std::size_t times = 0;
    std::size_t stops = 0;
    std::size_t transients = 0;
    for (const auto& line : lines_of(deck.job.deck)) {
        std::smatch match;
        if (std::regex_match(line, match, time_line) && std::stoul(match[1]) % 2 == 0 && match[1] != "0") {
            EXPECT_TRUE(std::regex_match(match[2].str(), std::regex(rounded))) << line;
            ++times;
        }
        if (line.rfind("let rk_tend = ", 0) == 0 && line != "let rk_tend = 0") {
            EXPECT_TRUE(std::regex_match(line.substr(14), std::regex(rounded))) << line;
            ++stops;
        }
        if (line.rfind("tran ", 0) == 0) {
            EXPECT_EQ(line, "tran 9.0949470177292824e-13 $&rk_tend");
            ++transients;
        }
    }
    // 10 probes, each with four points on CLK and four on D
    EXPECT_EQ(times, 80u);
    EXPECT_EQ(stops, 10u);
    EXPECT_EQ(transients, 10u);
    EXPECT_EQ(deck.job.deck.find("1.12589991e+15"), std::string::npos);
}

TEST(RecheckGrid, FinerSettingGivesAFinerStep)
{
    const auto deck = rc_gate_deck(1e-13);
    EXPECT_NE(deck.job.deck.find("\ntran 5.6843418860808015e-14 $&rk_tend\n"), std::string::npos);
}

// The deck's rounding, run in ngspice: after every alter, each PWL time that
// the source holds is read back and its distance from the grid echoed.
TEST(RecheckGrid, SourcesHoldGridTimesInNgspice)
{
    const Folder folder;
    auto deck = rc_gate_deck(1e-12);
    const std::regex alter_line(R"(alter @V(\w+)\[pwl\] = rk_w_\w+_(\d+))");
    std::string text;
    std::size_t expected = 0;
    for (const auto& line : lines_of(deck.job.deck)) {
        text += line + "\n";
        std::smatch match;
        if (!std::regex_match(line, match, alter_line))
            continue;
        text += fmt::format("let rk_source = @V{}[pwl]\n", match[1].str());
        for (std::size_t k = 2; k < std::stoul(match[2]); k += 2) {
            text += fmt::format("let rk_x = rk_source[{}] * {}\n", k, grid_scale);
            text += fmt::format("let rk_x = abs(rk_x - floor(rk_x + 0.5))\necho \"grid {} {} $&rk_x\"\n",
                                match[1].str(), k);
            ++expected;
        }
    }
    ASSERT_EQ(expected, 80u);

    std::vector<std::string> distances;
    Job job = deck.job;
    job.deck = text;
    job.accept = [&](const std::string& log) {
        for (const auto& line : lines_of(log))
            if (line.rfind("grid ", 0) == 0)
                distances.push_back(line);
    };
    Runner runner((folder.path / "runs").string(), 1, nullptr);
    runner.run({job});
    ASSERT_EQ(distances.size(), expected);
    for (const auto& line : distances)
        EXPECT_EQ(line.substr(line.rfind(' ') + 1), "0") << line;
}
