// ---------------------------------------------------------------------------
// test_search_tolerance_option.cpp  largest step and trtol options
// ---------------------------------------------------------------------------
#include <sys/wait.h>

#include <array>
#include <cstdio>
#include <filesystem>
#include <string>

#include <gtest/gtest.h>

namespace fs = std::filesystem;

namespace {

struct Outcome {
    int status = -1;
    std::string text;
};

// The options are parsed in main(), which the test binary does not link, so
// the nodelle binary beside it is run instead.
Outcome characterise_with(const std::string& options)
{
    const auto nodelle = fs::read_symlink("/proc/self/exe").parent_path() / "nodelle";
    if (!fs::exists(nodelle))
        return {-1, "no nodelle binary at " + nodelle.string()};
    const auto command =
        nodelle.string() + " characterise --corner nokit.json --models nokit.lib " + options + " nokit.toml 2>&1";
    Outcome outcome;
    FILE* pipe = ::popen(command.c_str(), "r");
    if (!pipe)
        return outcome;
    std::array<char, 256> buffer{};
    while (std::fgets(buffer.data(), buffer.size(), pipe))
        outcome.text += buffer.data();
    const int status = ::pclose(pipe);
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return outcome;
}

void expect_refused(const std::string& options, const std::string& message)
{
    const auto outcome = characterise_with(options);
    EXPECT_NE(outcome.status, 0) << options;
    EXPECT_NE(outcome.text.find(message), std::string::npos) << options << "\n" << outcome.text;
    EXPECT_EQ(outcome.text.find("cannot open corner file"), std::string::npos) << options << "\n" << outcome.text;
}

void expect_taken(const std::string& options)
{
    const auto outcome = characterise_with(options);
    EXPECT_EQ(outcome.text.find("search"), std::string::npos) << options << "\n" << outcome.text;
    EXPECT_NE(outcome.text.find("cannot open corner file nokit.json"), std::string::npos) << options << "\n"
                                                                                          << outcome.text;
    EXPECT_NE(outcome.status, 0);
}

}  // namespace

TEST(SearchToleranceOption, GarbledOrNonPositiveValuesAreRefusedByName)
{
    for (const std::string value : {"8ps", "abc", "", "0", "-4", "nan", "inf"}) {
        expect_refused("--search-largest-step '" + value + "'",
                       "search largest step '" + value + "' is not a positive number of ps");
        expect_refused("--search-trtol '" + value + "'", "search trtol '" + value + "' is not a positive number");
    }
}

TEST(SearchToleranceOption, LargestStepJustBelowTheSearchStepIsRefused)
{
    expect_refused("--search-largest-step 0.999", "largest step of 0.999 ps is below its step of 1 ps");
    expect_refused("--search-step 4 --search-largest-step 3.999",
                   "largest step of 3.999 ps is below its step of 4 ps");
}

TEST(SearchToleranceOption, LargestStepJustPastSixteenPicosecondsIsRefused)
{
    expect_refused("--search-largest-step 16.001", "largest step of 16.001 ps is above the 16 ps limit");
}

// A search step given alone is also the largest step
TEST(SearchToleranceOption, SearchStepAloneIsHeldToTheLargestStepLimit)
{
    expect_taken("--search-step 16");
    expect_refused("--search-step 16.001", "largest step of 16.001 ps is above the 16 ps limit");
}

TEST(SearchToleranceOption, TrtolJustPastSevenIsRefused)
{
    expect_refused("--search-trtol 7.001", "trtol of 7.001 is not above 0 and at most 7");
}

TEST(SearchToleranceOption, ValuesAtEachLimitAreTakenAndTheRunGoesOnToTheCorner)
{
    for (const std::string options : {"--search-largest-step 1", "--search-largest-step 16",
                                      "--search-step 4 --search-largest-step 4", "--search-trtol 7",
                                      "--search-trtol 0.001", "--search-largest-step 8 --search-trtol 1"})
        expect_taken(options);
}
