// ---------------------------------------------------------------------------
// test_pending_results.cpp  result keys against the open-items list
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "report/pending.h"

using namespace nodelle;

namespace {

// one passed and one failed delay arc, one written and one left-out table
const char* results_text = R"json({
  "cell": "cell_a",
  "arcs": [
    { "name": "a_to_y", "passed": true,  "worst_where": "" },
    { "name": "b_to_y", "passed": false, "worst_where": "3.1% at (0.5, 0.1)" }
  ],
  "constraints": [
    { "name": "a_setup", "tables": [
        { "table": "rise_constraint", "written": true,  "reason": "" },
        { "table": "fall_constraint", "written": false, "reason": "4.2 ps from bilinear at (0.26, 0.21)" } ] }
  ]
})json";

struct Collected {
    std::vector<std::string> written;
    std::vector<LeftOut> left_out;
};

Collected collect(const nlohmann::json& results)
{
    Collected collected;
    collect_results(results, "build/cells/cell_a/tt.json", collected.written, collected.left_out);
    return collected;
}

std::string error_of(const nlohmann::json& results)
{
    try {
        collect(results);
    } catch (const PendingError& error) {
        return error.what();
    }
    return "(no error)";
}

}  // namespace

TEST(PendingResults, ArcAndTableKeysWrittenOrLeftOut)
{
    const auto collected = collect(nlohmann::json::parse(results_text));
    EXPECT_EQ(collected.written,
              (std::vector<std::string>{"model:cell_a/a_to_y", "model:cell_a/a_setup/rise_constraint"}));
    ASSERT_EQ(collected.left_out.size(), 2u);
    EXPECT_EQ(collected.left_out[0].key, "model:cell_a/b_to_y");
    EXPECT_EQ(collected.left_out[0].error, "3.1% at (0.5, 0.1)");
    EXPECT_EQ(collected.left_out[1].key, "model:cell_a/a_setup/fall_constraint");
    EXPECT_EQ(collected.left_out[1].error, "4.2 ps from bilinear at (0.26, 0.21)");
}

TEST(PendingResults, FileWithoutArcsOrConstraintsFails)
{
    for (const auto* key : {"arcs", "constraints"}) {
        auto results = nlohmann::json::parse(results_text);
        results.erase(key);
        EXPECT_NE(error_of(results).find("build/cells/cell_a/tt.json"), std::string::npos) << key;
    }
}

// null is not an empty list, so a garbled file must not read as one
TEST(PendingResults, NullArcsOrConstraintsFail)
{
    for (const auto* key : {"arcs", "constraints"}) {
        auto results = nlohmann::json::parse(results_text);
        results[key] = nullptr;
        EXPECT_NE(error_of(results).find("build/cells/cell_a/tt.json"), std::string::npos) << key;
    }
}

TEST(PendingResults, TableWithoutWrittenFails)
{
    auto results = nlohmann::json::parse(results_text);
    results["constraints"][0]["tables"][1].erase("written");
    EXPECT_NE(error_of(results).find("build/cells/cell_a/tt.json"), std::string::npos);

    results["constraints"][0]["tables"][1]["written"] = "no";
    EXPECT_NE(error_of(results).find("build/cells/cell_a/tt.json"), std::string::npos);
}

TEST(PendingResults, LeftOutTableNeedsItsRow)
{
    const auto collected = collect(nlohmann::json::parse(results_text));
    const auto arc_only = parse_pending("model:cell_a/b_to_y  3.1% at (0.5, 0.1)\n", "pending");
    const auto problems = check_pending(arc_only, collected.left_out, collected.written);
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_NE(problems[0].find("model:cell_a/a_setup/fall_constraint"), std::string::npos) << problems[0];

    const auto both = parse_pending("model:cell_a/b_to_y  3.1% at (0.5, 0.1)\n"
                                    "model:cell_a/a_setup/fall_constraint  4.2 ps from bilinear\n",
                                    "pending");
    EXPECT_TRUE(check_pending(both, collected.left_out, collected.written).empty());
}

TEST(PendingResults, RowOfAWrittenTableFails)
{
    const auto collected = collect(nlohmann::json::parse(results_text));
    const auto rows = parse_pending("model:cell_a/b_to_y  3.1% at (0.5, 0.1)\n"
                                    "model:cell_a/a_setup/fall_constraint  4.2 ps from bilinear\n"
                                    "model:cell_a/a_setup/rise_constraint  not written yet\n",
                                    "pending");
    const auto problems = check_pending(rows, collected.left_out, collected.written);
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_NE(problems[0].find("line 3: model:cell_a/a_setup/rise_constraint is written"), std::string::npos)
        << problems[0];
}
