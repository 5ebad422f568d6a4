// ---------------------------------------------------------------------------
// test_recheck_pulse_written.cpp  written pulse width tables, read and refused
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

const std::string folder = std::string(NODELLE_SOURCE_DIR) + "/tests/cases/recheck";

const CellDescription& pulse_cell()
{
    static const auto cell = load_description(probe::cases + "/rc_gate_pulse.toml");
    return cell;
}

std::string liberty_case() { return read_text(folder + "/rc_gate_pulse.lib"); }

nlohmann::json results_case() { return nlohmann::json::parse(read_text(folder + "/rc_gate_pulse.json")); }

WrittenCell read(const std::string& liberty, const nlohmann::json& results,
                 const CellDescription& cell = pulse_cell())
{
    return read_written(cell, liberty::parse(liberty, "test.lib"), results, "test.lib", "test.json");
}

std::string read_error(const std::string& liberty, const nlohmann::json& results,
                       const CellDescription& cell = pulse_cell())
{
    try {
        read(liberty, results, cell);
    } catch (const RecheckError& error) {
        return error.what();
    } catch (const std::exception& error) {
        return std::string("not a recheck error: ") + error.what();
    }
    return "no error";
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    const auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + from + "' in the case");
    return text.replace(at, from.size(), to);
}

// the case's rise_constraint entry
nlohmann::json& rise_entry(nlohmann::json& results) { return results["constraints"][0]["tables"][1]; }

const std::string rise_group = R"(
                rise_constraint ("pulse_template_3") {
                    index_1 ("0.01, 0.1, 0.3") ;
                    values ("0.0134, 0.1335, 0.4003") ;
                })";

}  // namespace

// ---------------------------------------------------------------------------
// reading
// ---------------------------------------------------------------------------
TEST(RecheckPulseWritten, BothColumnsOfEachTableFromTheirOwnFile)
{
    const auto written = read(liberty_case(), results_case());
    ASSERT_EQ(written.tables.size(), 2u);
    EXPECT_TRUE(written.unchecked.empty());
    const std::vector<double> index = {0.01, 0.1, 0.3};
    for (const auto& table : written.tables) {
        EXPECT_EQ(table.constraint, "clk_pulse");
        EXPECT_TRUE(table.one_axis);
        EXPECT_TRUE(table.written);
        EXPECT_EQ(table.pushout.index_1, index);
        EXPECT_EQ(table.pass_fail.index_1, index);
        EXPECT_TRUE(table.pushout.index_2.empty());
        EXPECT_TRUE(table.pass_fail.index_2.empty());
    }
    // the description lists the fall table first
    EXPECT_EQ(written.tables[0].table, "fall_constraint");
    EXPECT_EQ(written.tables[0].pushout.values, (std::vector<std::vector<double>>{{0.3221}, {0.3262}, {0.3387}}));
    EXPECT_EQ(written.tables[0].pass_fail.values, (std::vector<std::vector<double>>{{0.2302}, {0.2303}, {0.2305}}));
    EXPECT_EQ(written.tables[1].table, "rise_constraint");
    EXPECT_EQ(written.tables[1].pushout.values, (std::vector<std::vector<double>>{{0.0134}, {0.1335}, {0.4003}}));
    EXPECT_EQ(written.tables[1].pass_fail.values, (std::vector<std::vector<double>>{{0.0133}, {0.1334}, {0.4001}}));

    // the CI points take the linear value of each column
    const auto points = one_axis_check_points(written.tables[1].pass_fail.index_1);
    EXPECT_NEAR(value_at(written.tables[1].pass_fail, points[1]), 0.7 * 0.1334 + 0.3 * 0.4001, 1e-15);
    EXPECT_NEAR(value_at(written.tables[1].pushout, points[1]), 0.7 * 0.1335 + 0.3 * 0.4003, 1e-15);
}

// The case's rise table left out: its searched values differ from the
// Liberty's, which must not carry it
nlohmann::json left_out_results()
{
    auto results = results_case();
    auto& entry = rise_entry(results);
    entry["written"] = false;
    entry["reason"] = "misses the interpolated value";
    entry["pass_fail"] = {0.0141, 0.1422, 0.4207};
    entry["pushout"] = {0.0152, 0.1439, 0.4236};
    return results;
}

std::string left_out_error(const std::function<void(nlohmann::json&)>& change)
{
    auto results = left_out_results();
    change(rise_entry(results));
    return read_error(replaced(liberty_case(), rise_group, ""), results);
}

TEST(RecheckPulseWritten, LeftOutTableCarriesItsReasonAndBothColumns)
{
    const auto written = read(replaced(liberty_case(), rise_group, ""), left_out_results());
    ASSERT_EQ(written.tables.size(), 2u);
    const auto& table = written.tables[1];
    EXPECT_FALSE(table.written);
    EXPECT_TRUE(table.one_axis);
    EXPECT_EQ(table.reason, "misses the interpolated value");
    const std::vector<double> index = {0.01, 0.1, 0.3};
    EXPECT_EQ(table.pass_fail.index_1, index);
    EXPECT_EQ(table.pushout.index_1, index);
    EXPECT_TRUE(table.pass_fail.index_2.empty());
    EXPECT_TRUE(table.pushout.index_2.empty());
    EXPECT_EQ(table.pass_fail.values, (std::vector<std::vector<double>>{{0.0141}, {0.1422}, {0.4207}}));
    EXPECT_EQ(table.pushout.values, (std::vector<std::vector<double>>{{0.0152}, {0.1439}, {0.4236}}));

    // both columns at the first index
    const auto points = one_axis_left_out_check_points(table.pass_fail.index_1);
    ASSERT_EQ(points.size(), 1u);
    EXPECT_EQ(grid_value(table.pass_fail, points[0]), 0.0141);
    EXPECT_EQ(grid_value(table.pushout, points[0]), 0.0152);

    // but the Liberty must not carry it
    EXPECT_NE(read_error(liberty_case(), left_out_results()).find("test.lib carries it but test.json marks it left out"),
              std::string::npos);
}

TEST(RecheckPulseWritten, LeftOutTableWithoutItsValuesFails)
{
    for (const auto* key : {"related_index", "constrained_index", "pass_fail", "pushout"}) {
        const auto error = left_out_error([&](nlohmann::json& entry) { entry.erase(key); });
        EXPECT_NE(error.find(fmt::format("test.json constraint clk_pulse rise_constraint: no '{}'", key)),
                  std::string::npos)
            << key << ": " << error;
    }
}

TEST(RecheckPulseWritten, LeftOutTableWithGarbledValuesFails)
{
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["pushout"][2] = nullptr; })
                  .find("rise_constraint pushout: 'null' is not a finite number"),
              std::string::npos);
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["pushout"] = {0.0152, 0.1439}; })
                  .find("pushout holds 2 values for 3 slews"),
              std::string::npos);
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["pushout"] = {{0.0152}, {0.1439}, {0.4236}}; })
                  .find("is not a finite number"),
              std::string::npos);
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["pass_fail"] = "0.0141, 0.1422, 0.4207"; })
                  .find("pass_fail: not a list of numbers"),
              std::string::npos);
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["related_index"] = nlohmann::json::array(); })
                  .find("related_index: not a list of numbers"),
              std::string::npos);
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["constrained_index"] = {0.01, 0.1, 0.3}; })
                  .find("constrained_index must be empty"),
              std::string::npos);
    EXPECT_NE(left_out_error([](nlohmann::json& entry) { entry["reason"] = 7; }).find("'reason' is not a string"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// the results file
// ---------------------------------------------------------------------------
TEST(RecheckPulseWritten, MissingResultsEntryFails)
{
    auto results = results_case();
    results["constraints"][0]["tables"].erase(1);
    EXPECT_NE(read_error(liberty_case(), results).find("rc_gate clk_pulse rise_constraint: test.json does not list it"),
              std::string::npos);

    results = results_case();
    results["constraints"].erase(0);
    EXPECT_NE(read_error(liberty_case(), results).find("clk_pulse fall_constraint: test.json does not list it"),
              std::string::npos);

    for (const auto* key : {"pass_fail", "related_index", "constrained_index", "written", "histories"}) {
        results = results_case();
        rise_entry(results).erase(key);
        EXPECT_NE(read_error(liberty_case(), results).find(fmt::format("no '{}'", key)), std::string::npos) << key;
    }
}

TEST(RecheckPulseWritten, GarbledResultsEntryFails)
{
    auto garbled = [](const std::function<void(nlohmann::json&)>& change) {
        auto results = results_case();
        change(rise_entry(results));
        return read_error(liberty_case(), results);
    };
    EXPECT_NE(garbled([](nlohmann::json& entry) { entry["pass_fail"] = {{0.0133}, {0.1334}, {0.4001}}; })
                  .find("is not a finite number"),
              std::string::npos);
    EXPECT_NE(garbled([](nlohmann::json& entry) { entry["pass_fail"] = {0.0133, 0.1334}; })
                  .find("pass_fail holds 2 values for 3 slews"),
              std::string::npos);
    EXPECT_NE(garbled([](nlohmann::json& entry) { entry["pass_fail"][1] = "0.1334"; }).find("is not a finite number"),
              std::string::npos);
    EXPECT_NE(garbled([](nlohmann::json& entry) { entry["pass_fail"] = nlohmann::json::array(); })
                  .find("not a list of numbers"),
              std::string::npos);
    EXPECT_NE(garbled([](nlohmann::json& entry) { entry["constrained_index"] = {0.01, 0.1, 0.3}; })
                  .find("constrained_index must be empty"),
              std::string::npos);
    EXPECT_NE(garbled([](nlohmann::json& entry) { entry["written"] = "yes"; }).find("'written' is not true or false"),
              std::string::npos);
    EXPECT_NE(garbled([](nlohmann::json& entry) { entry["histories"] = {history_held}; })
                  .find("'histories' names held, which the description of clk_pulse does not allow (none)"),
              std::string::npos);
    EXPECT_NE(garbled([](nlohmann::json& entry) { entry["related_index"] = {0.01, 0.1, 0.5}; })
                  .find("indices differ"),
              std::string::npos);

    auto results = results_case();
    results["constraints"][0]["timing_type"] = "setup_rising";
    EXPECT_NE(read_error(liberty_case(), results).find("differ from the description"), std::string::npos);
}

// ---------------------------------------------------------------------------
// the Liberty
// ---------------------------------------------------------------------------
TEST(RecheckPulseWritten, MissingLibertyTableFails)
{
    EXPECT_NE(read_error(replaced(liberty_case(), rise_group, ""), results_case())
                  .find("rc_gate clk_pulse rise_constraint: test.json marks it written but test.lib lacks it"),
              std::string::npos);
}

TEST(RecheckPulseWritten, GarbledLibertyTableFails)
{
    const auto text = liberty_case();
    const auto results = results_case();
    EXPECT_NE(read_error(replaced(text, "0.1335,", "0.13x5,"), results).find("0.13x5"), std::string::npos);
    EXPECT_NE(read_error(replaced(text, "\"0.0134, 0.1335, 0.4003\"", "\"0.0134, 0.1335\""), results)
                  .find("values hold 2 entries for 3 slews"),
              std::string::npos);
    EXPECT_NE(read_error(replaced(text, "\"0.0134, 0.1335, 0.4003\"", "\"0.0134, 0.1335, 0.4003\", \"1, 2, 3\""),
                         results)
                  .find("values need one row"),
              std::string::npos);
    EXPECT_NE(read_error(replaced(text, "values (\"0.0134, 0.1335, 0.4003\") ;", ""), results)
                  .find("values need one row"),
              std::string::npos);
    EXPECT_NE(read_error(replaced(text, "values (\"0.0134", "index_2 (\"1, 2, 3\") ;\n values (\"0.0134"), results)
                  .find("has no index_2"),
              std::string::npos);
    EXPECT_NE(read_error(replaced(text, "rise_constraint (\"pulse_template_3\")", "rise_constraint (\"pulse_9\")"),
                         results)
                  .find("unknown template 'pulse_9'"),
              std::string::npos);
    EXPECT_NE(read_error(replaced(text, "        index_1 (\"1, 2, 3\") ;\n    }",
                                  "        variable_2 : \"constrained_pin_transition\" ;\n"
                                  "        index_1 (\"1, 2, 3\") ;\n    }"),
                         results)
                  .find("needs variable_1 related_pin_transition alone"),
              std::string::npos);
    EXPECT_NE(read_error(replaced(text, "variable_1 : \"related_pin_transition\"", "variable_1 : \"input_net_transition\""),
                         results)
                  .find("not 'input_net_transition'"),
              std::string::npos);
    EXPECT_NE(read_error(replaced(text, "0.3387\") ;", "0.3387\") ;\n values (\"1, 2, 3\") ;"), results)
                  .find("values stands twice"),
              std::string::npos);
    EXPECT_NE(read_error(replaced(text, "index_1 (\"0.01, 0.1, 0.3\") ;", "index_1 (\"0.01, 0.1, 0.3\") ;\n index_1 (\"1\") ;"),
                         results)
                  .find("index_1 stands twice"),
              std::string::npos);
}

TEST(RecheckPulseWritten, DoubledOrUndescribedLibertyTableFails)
{
    const auto text = liberty_case();
    EXPECT_NE(read_error(replaced(text, "                fall_constraint", rise_group + "\n                fall_constraint"),
                         results_case())
                  .find("2 rise_constraint groups"),
              std::string::npos);

    // a min_pulse_width that no description covers is no longer set aside
    const auto rc_gate = load_description(probe::cases + "/rc_gate.toml");
    auto searched = [](const std::string& table) {
        return nlohmann::json{{"table", table},
                              {"written", false},
                              {"reason", "not in this test"},
                              {"histories", {history_held, history_changed}},
                              {"related_index", {0.01, 0.5}},
                              {"constrained_index", {0.01, 0.5}},
                              {"pass_fail", {{0.1, 0.2}, {0.3, 0.4}}},
                              {"pushout", {{0.11, 0.21}, {0.31, 0.41}}}};
    };
    const auto left_out = searched("rise_constraint");
    const auto left_out_fall = searched("fall_constraint");
    nlohmann::json results;
    results["constraints"] = {{{"name", "d_setup"},
                               {"pin", "D"},
                               {"related_pin", "CLK"},
                               {"timing_type", "setup_rising"},
                               {"tables", {left_out, left_out_fall}}},
                              {{"name", "d_hold"},
                               {"pin", "D"},
                               {"related_pin", "CLK"},
                               {"timing_type", "hold_rising"},
                               {"tables", {left_out, left_out_fall}}}};
    EXPECT_NE(read_error(text, results, rc_gate).find("pin CLK min_pulse_width against CLK rise_constraint: no "
                                                      "constraint description covers it"),
              std::string::npos);
}
