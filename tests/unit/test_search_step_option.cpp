// ---------------------------------------------------------------------------
// test_search_step_option.cpp  nodelle characterise --search-step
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

// The option is parsed in main(), which the test binary does not link, so
// the nodelle binary beside it is run instead.
Outcome characterise_with_step(const std::string& step)
{
    const auto nodelle = fs::read_symlink("/proc/self/exe").parent_path() / "nodelle";
    if (!fs::exists(nodelle))
        return {-1, "no nodelle binary at " + nodelle.string()};
    const auto command = nodelle.string() + " characterise --corner nokit.json --models nokit.lib --search-step '" +
                         step + "' nokit.toml 2>&1";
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

}  // namespace

TEST(SearchStepOption, GarbledOrNonPositiveValueIsRefusedByName)
{
    for (const std::string step : {"4ps", "abc", "", "0", "-0.5", "nan", "inf"}) {
        const auto outcome = characterise_with_step(step);
        EXPECT_NE(outcome.status, 0) << step;
        EXPECT_NE(outcome.text.find("search step '" + step + "' is not a positive number of ps"), std::string::npos)
            << outcome.text;
    }
}

TEST(SearchStepOption, PositiveValueIsTakenAndTheRunGoesOnToTheCorner)
{
    for (const std::string step : {"0.001", "2", "16"}) {
        const auto outcome = characterise_with_step(step);
        EXPECT_EQ(outcome.text.find("search step"), std::string::npos) << outcome.text;
        EXPECT_NE(outcome.text.find("cannot open corner file nokit.json"), std::string::npos) << outcome.text;
        EXPECT_NE(outcome.status, 0);
    }
}
