// ---------------------------------------------------------------------------
// test_recheck_written.cpp  written constraint tables and check points
// ---------------------------------------------------------------------------
#include <functional>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"

#include "recheck/probe.h"
#include "recheck/written.h"

using namespace nodelle;
using namespace nodelle::recheck;

namespace {

const std::string template_text = R"(
    lu_table_template ("vio_3_3") {
        variable_1 : related_pin_transition ;
        variable_2 : constrained_pin_transition ;
        index_1 ("1, 2, 3") ;
        index_2 ("1, 2, 3") ;
    }
    lu_table_template ("vio_flipped") {
        variable_1 : "constrained_pin_transition" ;
        variable_2 : "related_pin_transition" ;
        index_1 ("1, 2") ;
        index_2 ("1, 2, 3") ;
    })";

// rc_gate with its setup rise table written; `timing` replaces the timing groups of pin D
std::string liberty_text(const std::string& timing)
{
    return fmt::format(R"(library ("test") {{ {}
    cell ("rc_gate") {{
        pin ("CLK") {{
            direction : input ;
            timing () {{
                related_pin : "CLK" ;
                timing_type : minimum_period ;
                rise_constraint ("vio_3_3") {{
                    index_1 ("0.01, 0.5, 1.5") ;
                    values ("0.1, 0.8, 2.5") ;
                }}
            }}
        }}
        pin ("D") {{
            direction : input ; {}
        }}
    }}
}})",
                       template_text, timing);
}

const std::string setup_rise = R"(
            timing () {
                related_pin : "CLK" ;
                timing_type : setup_rising ;
                rise_constraint ("vio_3_3") {
                    index_1 ("0.01, 0.5, 1.5") ;
                    index_2 ("0.02, 0.6, 1.4") ;
                    values ("0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33") ;
                }
            })";

// A table left out keeps its searched grid; every value differs, and the
// pushout lies 5 ps on the safe side of the pass-fail value
nlohmann::json left_out(const std::string& table)
{
    return {{"table", table},
            {"written", false},
            {"reason", "left out by the search"},
            {"histories", {history_held, history_changed}},
            {"related_index", {0.01, 0.5, 1.5}},
            {"constrained_index", {0.02, 0.6, 0.9, 1.4}},
            {"pass_fail", {{0.41, 0.42, 0.43, 0.44}, {0.51, 0.52, 0.53, 0.54}, {0.61, 0.62, 0.63, 0.64}}},
            {"pushout", {{0.415, 0.425, 0.435, 0.445}, {0.515, 0.525, 0.535, 0.545}, {0.615, 0.625, 0.635, 0.645}}}};
}

nlohmann::json results_json()
{
    nlohmann::json written = {{"table", "rise_constraint"},
                              {"written", true},
                              {"reason", ""},
                              {"histories", {history_held, history_changed}},
                              {"related_index", {0.01, 0.5, 1.5}},
                              {"constrained_index", {0.02, 0.6, 1.4}},
                              {"pass_fail", {{0.1, 0.11, 0.12}, {0.2, 0.21, 0.22}, {0.3, 0.31, 0.32}}},
                              {"pushout", {{0.11, 0.12, 0.13}, {0.21, 0.22, 0.23}, {0.31, 0.32, 0.33}}}};
    nlohmann::json results;
    results["constraints"] = {{{"name", "d_setup"},
                               {"pin", "D"},
                               {"related_pin", "CLK"},
                               {"timing_type", "setup_rising"},
                               {"tables", {written, left_out("fall_constraint")}}},
                              {{"name", "d_hold"},
                               {"pin", "D"},
                               {"related_pin", "CLK"},
                               {"timing_type", "hold_rising"},
                               {"tables", {left_out("rise_constraint"), left_out("fall_constraint")}}}};
    return results;
}

WrittenCell read(const std::string& timing, const nlohmann::json& results)
{
    const auto cell = load_description(probe::cases + "/rc_gate.toml");
    return read_written(cell, liberty::parse(liberty_text(timing), "test.lib"), results, "test.lib", "test.json");
}

std::string read_error(const std::string& timing, const nlohmann::json& results)
{
    try {
        read(timing, results);
    } catch (const RecheckError& error) {
        return error.what();
    }
    return "no error";
}

void replace(std::string& text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    ASSERT_NE(at, std::string::npos) << from;
    text.replace(at, from.size(), to);
}

}  // namespace

// ---------------------------------------------------------------------------
// check points
// ---------------------------------------------------------------------------
TEST(RecheckPoints, GridAndOffGridFromUnequalSlews)
{
    const auto points = check_points({0.01, 0.5, 1.5}, {0.02, 0.6, 1.4});
    ASSERT_EQ(points.size(), 2u);
    EXPECT_EQ(points[0].name, "grid");
    EXPECT_DOUBLE_EQ(points[0].related, 0.01);
    EXPECT_DOUBLE_EQ(points[0].constrained, 1.4);
    EXPECT_EQ(points[1].name, "off-grid");
    EXPECT_DOUBLE_EQ(points[1].related, 0.8);
    EXPECT_DOUBLE_EQ(points[1].constrained, 0.6 + 0.7 * 0.8);
}

// The off-grid point lies in the last interval of both axes, off every
// index, so every one of its four corners weighs in
TEST(RecheckPoints, OffGridValueOnATableWhoseCornersAllDiffer)
{
    Table table;
    table.index_1 = {0.01, 0.5, 1.5};
    table.index_2 = {0.02, 0.6, 1.4};
    table.values = {{1, 2, 3}, {4, 5, 7}, {11, 13, 17}};
    const auto points = check_points(table.index_1, table.index_2);
    EXPECT_DOUBLE_EQ(bilinear(table, points[0].related, points[0].constrained), 3.0);
    const double expected = 0.7 * 0.3 * 5 + 0.3 * 0.3 * 13 + 0.7 * 0.7 * 7 + 0.3 * 0.7 * 17;
    EXPECT_NEAR(bilinear(table, points[1].related, points[1].constrained), expected, 1e-12);
    for (const double related : table.index_1)
        EXPECT_NE(points[1].related, related);
    for (const double constrained : table.index_2)
        EXPECT_NE(points[1].constrained, constrained);
}

TEST(RecheckPoints, TableWithoutALastIntervalIsAnError)
{
    EXPECT_THROW(check_points({0.5}, {0.01, 0.5}), RecheckError);
    EXPECT_THROW(check_points({0.01, 0.5}, {}), RecheckError);
}

// ---------------------------------------------------------------------------
// templates
// ---------------------------------------------------------------------------
TEST(RecheckTemplate, ConstrainedFirstGivesTheTransposedReading)
{
    const auto library = liberty::parse(liberty_text(R"(
            timing () {
                related_pin : "CLK" ;
                timing_type : setup_rising ;
                rise_constraint ("vio_flipped") {
                    index_1 ("0.05, 1.0") ;
                    index_2 ("0.01, 0.5, 1.5") ;
                    values ("1, 2, 3", "4, 5, 6") ;
                }
            })"),
                                        "test.lib");
    const auto* group = library.groups("cell")[0]->groups("pin")[1]->groups("timing")[0]->groups("rise_constraint")[0];
    const auto table = liberty_constraint_table(library, *group, "test");
    EXPECT_EQ(table.index_1, (std::vector<double>{0.01, 0.5, 1.5}));
    EXPECT_EQ(table.index_2, (std::vector<double>{0.05, 1.0}));
    EXPECT_EQ(table.values, (std::vector<std::vector<double>>{{1, 4}, {2, 5}, {3, 6}}));
}

TEST(RecheckTemplate, RelatedFirstReadsAsWritten)
{
    const auto written = read(setup_rise, results_json());
    ASSERT_EQ(written.tables.size(), 4u);
    const auto& table = written.tables[0];
    EXPECT_TRUE(table.written);
    EXPECT_EQ(table.pushout.index_2, (std::vector<double>{0.02, 0.6, 1.4}));
    EXPECT_DOUBLE_EQ(table.pushout.values[2][0], 0.31);
    EXPECT_DOUBLE_EQ(table.pass_fail.values[2][0], 0.3);
    EXPECT_FALSE(written.tables[1].written);
    EXPECT_EQ(written.tables[1].reason, "left out by the search");
    EXPECT_EQ(written.tables[1].pushout.values[0][3], 0.445);
    // the minimum period has no probe and is listed
    ASSERT_EQ(written.unchecked.size(), 1u);
    EXPECT_EQ(written.unchecked[0].timing_type, "minimum_period");
}

TEST(RecheckTemplate, UnknownTemplateOrOtherVariablesAreErrors)
{
    auto timing = setup_rise;
    replace(timing, "(\"vio_3_3\")", "(\"vio_9_9\")");
    EXPECT_NE(read_error(timing, results_json()).find("unknown template 'vio_9_9'"), std::string::npos);

    timing = setup_rise;
    replace(timing, "(\"vio_3_3\")", "(\"vio_flipped\")");
    auto text = liberty_text(timing);
    replace(text, "variable_2 : \"related_pin_transition\"", "variable_2 : \"input_net_transition\"");
    const auto cell = load_description(probe::cases + "/rc_gate.toml");
    EXPECT_THROW(read_written(cell, liberty::parse(text, "test.lib"), results_json(), "test.lib", "test.json"),
                 RecheckError);
}

// ---------------------------------------------------------------------------
// the two files against each other
// ---------------------------------------------------------------------------
TEST(RecheckWritten, WrittenInTheResultsButNotInTheLiberty)
{
    EXPECT_NE(read_error("", results_json())
                  .find("d_setup rise_constraint: test.json marks it written but test.lib lacks it"),
              std::string::npos);
}

TEST(RecheckWritten, InTheLibertyButLeftOutInTheResults)
{
    auto results = results_json();
    results["constraints"][0]["tables"][0] = left_out("rise_constraint");
    EXPECT_NE(read_error(setup_rise, results).find("test.lib carries it but test.json marks it left out"),
              std::string::npos);
}

TEST(RecheckWritten, IndicesThatDifferAreAnError)
{
    auto results = results_json();
    results["constraints"][0]["tables"][0]["constrained_index"] = {0.02, 0.6, 1.5};
    EXPECT_NE(read_error(setup_rise, results).find("indices differ"), std::string::npos);
}

TEST(RecheckWritten, GarbledNumbersAreErrors)
{
    auto timing = setup_rise;
    replace(timing, "0.22,", "0.2x2,");
    EXPECT_NE(read_error(timing, results_json()).find("0.2x2"), std::string::npos);

    auto results = results_json();
    results["constraints"][0]["tables"][0]["pass_fail"][1][1] = "0.21";
    EXPECT_NE(read_error(setup_rise, results).find("is not a finite number"), std::string::npos);

    timing = setup_rise;
    replace(timing, "values (", "values (\"1, 1, 1\", \"1, 1, 1\", \"1, 1, 1\") ;\n values (");
    EXPECT_NE(read_error(timing, results_json()).find("values stands twice"), std::string::npos);

    results = results_json();
    results["constraints"][0]["tables"][0]["pass_fail"][1] = {0.2, 0.21};
    EXPECT_NE(read_error(setup_rise, results).find("one value a constrained slew"), std::string::npos);
}

TEST(RecheckWritten, UnlistedOrUndescribedTablesAreErrors)
{
    // the results lack a described constraint
    auto results = results_json();
    results["constraints"].erase(1);
    EXPECT_NE(read_error(setup_rise, results).find("d_hold rise_constraint: test.json does not list it"),
              std::string::npos);

    // a Liberty timing group that no description covers
    EXPECT_NE(read_error(setup_rise + R"(
            timing () {
                related_pin : "CLK" ;
                timing_type : removal_rising ;
                rise_constraint ("vio_3_3") {
                    index_1 ("0.01, 0.5, 1.5") ;
                    index_2 ("0.02, 0.6, 1.4") ;
                    values ("1, 1, 1", "1, 1, 1", "1, 1, 1") ;
                }
            })",
                         results_json())
                  .find("no constraint description covers it"),
              std::string::npos);

    // a table left out without a reason
    results = results_json();
    results["constraints"][1]["tables"][0]["reason"] = "";
    EXPECT_NE(read_error(setup_rise, results).find("needs a reason"), std::string::npos);

    // no constraints at all in the results
    EXPECT_NE(read_error(setup_rise, nlohmann::json::object()).find("no constraints"), std::string::npos);
}

TEST(RecheckWritten, MissingFilesAreErrors)
{
    const auto cell = load_description(probe::cases + "/rc_gate.toml");
    EXPECT_THROW(load_written(cell, "/nonexistent/tt.lib", "/nonexistent/tt.json"), RecheckError);
}

// ---------------------------------------------------------------------------
// tables left out by the search
// ---------------------------------------------------------------------------
namespace {

// d_setup fall_constraint, left out
nlohmann::json& left_out_entry(nlohmann::json& results) { return results["constraints"][0]["tables"][1]; }

std::string left_out_error(const std::function<void(nlohmann::json&)>& change)
{
    auto results = results_json();
    change(left_out_entry(results));
    return read_error(setup_rise, results);
}

}  // namespace

TEST(RecheckLeftOut, BothColumnsComeFromTheResults)
{
    const auto written = read(setup_rise, results_json());
    const auto& table = written.tables[1];
    EXPECT_EQ(table.constraint, "d_setup");
    EXPECT_EQ(table.table, "fall_constraint");
    EXPECT_FALSE(table.written);
    EXPECT_FALSE(table.one_axis);
    for (const auto* column : {&table.pass_fail, &table.pushout}) {
        EXPECT_EQ(column->index_1, (std::vector<double>{0.01, 0.5, 1.5}));
        EXPECT_EQ(column->index_2, (std::vector<double>{0.02, 0.6, 0.9, 1.4}));
        ASSERT_EQ(column->values.size(), 3u);
    }
    EXPECT_EQ(table.pass_fail.values[1], (std::vector<double>{0.51, 0.52, 0.53, 0.54}));
    EXPECT_EQ(table.pushout.values[2], (std::vector<double>{0.615, 0.625, 0.635, 0.645}));

    // the CI point and its values, as the results hold them
    const auto points = left_out_check_points(table.pass_fail.index_1, table.pass_fail.index_2);
    ASSERT_EQ(points.size(), 1u);
    EXPECT_DOUBLE_EQ(grid_value(table.pass_fail, points[0]), 0.44);
    EXPECT_DOUBLE_EQ(grid_value(table.pushout, points[0]), 0.445);
}

TEST(RecheckLeftOut, MissingListIsAnError)
{
    for (const auto* key : {"related_index", "constrained_index", "pass_fail", "pushout"}) {
        const auto error = left_out_error([&](nlohmann::json& entry) { entry.erase(key); });
        EXPECT_NE(error.find(fmt::format("test.json constraint d_setup fall_constraint: no '{}'", key)),
                  std::string::npos)
            << key << ": " << error;
    }
}

TEST(RecheckLeftOut, GarbledListIsAnError)
{
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["pushout"][1][2] = "0.535"; })
                  .find("pushout: '\"0.535\"' is not a finite number"),
              std::string::npos);
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["pushout"][1][2] = nullptr; })
                  .find("is not a finite number"),
              std::string::npos);
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["pass_fail"][0][0] = true; })
                  .find("pass_fail: 'true' is not a finite number"),
              std::string::npos);
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["pushout"][2] = {0.615, 0.625, 0.635}; })
                  .find("a pushout row needs one value a constrained slew"),
              std::string::npos);
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["pushout"][2] = nlohmann::json::array(); })
                  .find("not a list of numbers"),
              std::string::npos);
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["pushout"].erase(2); })
                  .find("pushout needs one row a related slew"),
              std::string::npos);
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["pass_fail"] = 0.44; })
                  .find("pass_fail needs one row a related slew"),
              std::string::npos);
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["constrained_index"] = nlohmann::json::array(); })
                  .find("constrained_index: not a list of numbers"),
              std::string::npos);
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["related_index"][1] = "0.5"; })
                  .find("related_index: '\"0.5\"' is not a finite number"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// histories
// ---------------------------------------------------------------------------
namespace {

// d_setup rise_constraint, written
nlohmann::json& written_entry(nlohmann::json& results) { return results["constraints"][0]["tables"][0]; }

std::string history_error(const std::function<void(nlohmann::json&)>& change,
                          const CellDescription& cell = load_description(probe::cases + "/rc_gate.toml"))
{
    auto results = results_json();
    change(written_entry(results));
    try {
        read_written(cell, liberty::parse(liberty_text(setup_rise), "test.lib"), results, "test.lib", "test.json");
    } catch (const RecheckError& error) {
        return error.what();
    }
    return "no error";
}

}  // namespace

TEST(RecheckWrittenHistory, HistoriesAreReadForEveryTable)
{
    auto results = results_json();
    written_entry(results)["histories"] = {history_changed};
    const auto written = read(setup_rise, results);
    ASSERT_EQ(written.tables.size(), 4u);
    EXPECT_EQ(written.tables[0].histories, (std::vector<std::string>{history_changed}));
    for (std::size_t k = 1; k < 4; ++k)
        EXPECT_EQ(written.tables[k].histories, (std::vector<std::string>{history_held, history_changed})) << k;
}

TEST(RecheckWrittenHistory, MissingGarbledOrUnknownHistoriesFailWithFileAndKey)
{
    const std::string where = "test.json constraint d_setup rise_constraint: ";
    EXPECT_EQ(history_error([](nlohmann::json& entry) { entry.erase("histories"); }), where + "no 'histories'");
    for (const auto& garbled : {nlohmann::json("held"), nlohmann::json::array(), nlohmann::json::object()})
        EXPECT_EQ(history_error([&](nlohmann::json& entry) { entry["histories"] = garbled; }),
                  where + "'histories' is not a list of histories (held, changed)")
            << garbled.dump();
    EXPECT_EQ(history_error([](nlohmann::json& entry) { entry["histories"] = {history_held, 1}; }),
              where + "'histories' holds 1, which is not a history name");
    EXPECT_EQ(history_error([](nlohmann::json& entry) { entry["histories"] = {"settled"}; }),
              where + "'histories' names 'settled', which is not held, changed or none");
    EXPECT_EQ(history_error([](nlohmann::json& entry) { entry["histories"] = {history_held, history_held}; }),
              where + "'histories' names held twice");

    // a table left out is read the same way
    auto results = results_json();
    results["constraints"][1]["tables"][1].erase("histories");
    EXPECT_NE(read_error(setup_rise, results).find("test.json constraint d_hold fall_constraint: no 'histories'"),
              std::string::npos);
}

TEST(RecheckWrittenHistory, HistoryTheDescriptionDoesNotAllowFails)
{
    EXPECT_EQ(history_error([](nlohmann::json& entry) { entry["histories"] = {history_none}; }),
              "test.json constraint d_setup rise_constraint: 'histories' names none, which the description of "
              "d_setup does not allow (held, changed)");

    auto text = read_text(probe::cases + "/rc_gate.toml");
    const std::string marker = "name            = \"d_setup\"\n";
    text.insert(text.find(marker) + marker.size(), "histories       = [\"held\"]\n");
    const auto narrowed = parse_description(text, "rc_gate.toml");
    EXPECT_EQ(history_error([](nlohmann::json&) {}, narrowed),
              "test.json constraint d_setup rise_constraint: 'histories' names changed, which the description of "
              "d_setup does not allow (held)");
    EXPECT_EQ(history_error([](nlohmann::json& entry) { entry["histories"] = {history_held}; }, narrowed),
              "test.json constraint d_setup fall_constraint: 'histories' names changed, which the description of "
              "d_setup does not allow (held)");
}
