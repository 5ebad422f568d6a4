// ---------------------------------------------------------------------------
// test_constraints_report.cpp  constraints report from results files
// ---------------------------------------------------------------------------
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

#include <gtest/gtest.h>

#include "liberty/liberty.h"
#include "report/cell_report.h"
#include "report/constraints_report.h"

using namespace nodelle;
namespace fs = std::filesystem;

namespace {

const std::string cases = std::string(NODELLE_SOURCE_DIR) + "/tests/cases/report";
const std::string results_path = cases + "/cell_a/tt.json";

// cell_a's rows of the history spread summary
const char* const spread_row = "| d_setup rise_constraint | held and changed | -4.7 | related 0.01, constrained 0.5 | "
                               "5.1 | related 0.01, constrained 0.5 |\n";
const char* const one_history_row = "| d_hold rise_constraint | changed only, held not searched | no spread | none | "
                                    "no spread | none |\n";

const liberty::Group& kit()
{
    static const auto library = liberty::parse_file(cases + "/kit.lib");
    return library;
}

const CellConstraints& cell_a()
{
    static const auto cell = load_cell_constraints(results_path, 1e-9);
    return cell;
}

const std::string& report()
{
    static const auto text = constraints_report(
        {cell_a()}, kit(),
        {{"Recheck in CI", "make check", cases + "/check.md", recheck_body(cases + "/check.md")},
         {"Full recheck", "make check-full", "build/checks/constraints-full.md", std::nullopt}},
        "make constraints-report", "abc1234");
    return text;
}

const constraints::ConstraintTable& table_of(const std::string& constraint, const std::string& table)
{
    for (const auto& item : cell_a().tables)
        if (item.constraint == constraint && item.table == table)
            return item;
    throw std::runtime_error("no table " + constraint + " " + table);
}

std::string section_of(const std::string& constraint, const std::string& table)
{
    return constraint_table_text("cell_a", table_of(constraint, table), cell_a().tables, &kit(), "###", false);
}

bool has(const std::vector<std::string>& items, const std::string& text)
{
    return std::find(items.begin(), items.end(), text) != items.end();
}

// A 2 by 2 setup table on the kit's grid of cell_a D, one state in the held
// history
constraints::ConstraintTable two_axis(const std::vector<std::vector<double>>& pass_fail,
                                      const std::vector<std::vector<double>>& pushout)
{
    constraints::ConstraintTable table;
    table.constraint = "d_setup";
    table.pin = "D";
    table.related_pin = "G";
    table.timing_type = "setup_rising";
    table.table = "rise_constraint";
    table.related_index = table.kit_related_index = {0.01, 0.5};
    table.constrained_index = table.kit_constrained_index = {0.01, 0.5};
    for (std::size_t i = 0; i < 2; ++i) {
        table.pass_fail.emplace_back();
        table.pushout.emplace_back();
        table.transients_at.push_back({10, 10});
        for (std::size_t j = 0; j < 2; ++j) {
            table.pass_fail.back().push_back({pass_fail[i][j], "S", "held"});
            table.pushout.back().push_back({pushout[i][j], "S", "held"});
        }
    }
    table.histories = {"held"};
    table.history_pass_fail["held"] = pass_fail;
    table.history_pushout["held"] = pushout;
    table.states.push_back({"S", "held", 40, 1, 1.0, false});
    table.written = true;
    return table;
}

// The same table searched in both histories, pushout 5 ps above pass-fail in
// each, and each written value the larger history's
constraints::ConstraintTable both_histories(const std::vector<std::vector<double>>& held,
                                            const std::vector<std::vector<double>>& changed)
{
    auto table = two_axis(held, held);
    table.histories = {"held", "changed"};
    table.states.push_back({"S", "changed", 40, 1, 1.0, false});
    for (const auto& [history, grid] : {std::pair{"held", &held}, {"changed", &changed}}) {
        table.history_pass_fail[history] = table.history_pushout[history] = *grid;
        for (auto& row : table.history_pushout[history])
            for (auto& value : row)
                value += 0.005;
    }
    for (std::size_t i = 0; i < 2; ++i)
        for (std::size_t j = 0; j < 2; ++j) {
            const bool held_larger = held[i][j] >= changed[i][j];
            table.pass_fail[i][j] = {std::max(held[i][j], changed[i][j]), "S", held_larger ? "held" : "changed"};
            table.pushout[i][j] = {table.pass_fail[i][j].value + 0.005, "S", table.pass_fail[i][j].history};
        }
    return table;
}

std::vector<std::string> findings_of(const constraints::ConstraintTable& table)
{
    return constraint_findings("cell_a", table, {table}, &kit());
}

// The results file with one change, read back
void read_changed(const std::function<void(nlohmann::json&)>& change)
{
    std::ifstream file(results_path);
    auto json = nlohmann::json::parse(file);
    change(json);
    read_cell_constraints(json, "changed tt.json", 1e-9);
}

std::string error_of(const std::function<void(nlohmann::json&)>& change)
{
    try {
        read_changed(change);
    } catch (const ReportError& error) {
        return error.what();
    }
    return "(no error)";
}

nlohmann::json& setup_entry(nlohmann::json& json) { return json["constraints"][0]["tables"][0]; }
nlohmann::json& low_pulse_entry(nlohmann::json& json) { return json["constraints"][2]["tables"][1]; }

// The d_setup rise table as a run that read it from the committed results
// writes it: no runs, no points, no centres
void without_runs(nlohmann::json& json, bool committed)
{
    auto& entry = setup_entry(json);
    entry["committed"] = committed;
    entry["states"] = entry["points"] = entry["checks"] = nlohmann::json::array();
    entry["transients"] = 0;
    entry["cpu_seconds"] = 0.0;
}

CellConstraints committed_cell()
{
    std::ifstream file(results_path);
    auto json = nlohmann::json::parse(file);
    without_runs(json, true);
    return read_cell_constraints(json, "committed tt.json", 1e-9);
}

std::string temporary_folder(const std::string& name)
{
    const auto folder = fs::path(testing::TempDir()) / ("nodelle_constraints_report_" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder.string();
}

std::string file_text(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

ConstraintsReportOptions options_in(const std::string& folder)
{
    ConstraintsReportOptions options;
    options.kit_liberty = cases + "/kit.lib";
    options.check = cases + "/check.md";
    options.check_full = folder + "/constraints-full.md";
    options.commit = "abc1234";
    options.out = folder + "/constraints.md";
    options.results = {results_path};
    return options;
}


// ---------------------------------------------------------------------------
// scan cell fixture
// ---------------------------------------------------------------------------
using Grid = std::vector<std::vector<double>>;     // ps, [related][constrained] on the kit grid

const std::vector<double> scan_kit_index = {0.01, 0.5, 1.5};

// A setup table against CLK refined to a 4 by 3 grid from the kit's 3 by 3.
// The refined row at related 0.255 ns holds 999 ps, which no kit grid point
// reads, and pass-fail is half of pushout. Setups are searched in the held
// history only and holds in the changed, as the scan cells are.
constraints::ConstraintTable scan_table(const std::string& constraint, const std::string& pin,
                                        const std::string& name, const Grid& pushout)
{
    constraints::ConstraintTable table;
    table.constraint = constraint;
    table.pin = pin;
    table.related_pin = "CLK";
    table.timing_type = constraint.find("hold") == std::string::npos ? "setup_rising" : "hold_rising";
    const std::string history = table.timing_type == "setup_rising" ? "held" : "changed";
    table.table = name;
    table.kit_related_index = table.kit_constrained_index = table.constrained_index = scan_kit_index;
    table.related_index = {0.01, 0.255, 0.5, 1.5};
    const Grid rows = {pushout[0], {999.0, 999.0, 999.0}, pushout[1], pushout[2]};
    for (const auto& row : rows) {
        table.pass_fail.emplace_back();
        table.pushout.emplace_back();
        table.transients_at.push_back({10, 10, 10});
        for (double value : row) {
            table.pass_fail.back().push_back({value * 0.5e-3, "S", history});
            table.pushout.back().push_back({value * 1e-3, "S", history});
        }
    }
    table.histories = {history};
    for (const auto& row : table.pass_fail) {
        table.history_pass_fail[history].emplace_back();
        table.history_pushout[history].emplace_back();
        for (const auto& value : row) {
            table.history_pass_fail[history].back().push_back(value.value);
            table.history_pushout[history].back().push_back(2.0 * value.value);
        }
    }
    table.states.push_back({"S", history, 120, 1, 1.0, false});
    table.written = true;
    return table;
}

Grid shifted(const Grid& grid, double by)
{
    auto result = grid;
    for (auto& row : result)
        for (auto& value : row)
            value += by;
    return result;
}

// Simulated pushout, every corner different. At the middle point fall is the
// larger for SCE and D and rise for SCD; at related 0.01 ns, constrained 0.5 ns
// it is the other way round for SCE and D.
const Grid sce_rise = {{100, 140, 200}, {130, 170, 230}, {180, 220, 290}};
const Grid sce_fall = {{110, 130, 190}, {125, 175.4, 225}, {170, 230, 280}};
const Grid scd_rise = {{80, 100, 150}, {90, 139.9, 170}, {120, 160, 220}};
const Grid scd_fall = {{70, 110, 140}, {95, 130, 180}, {115, 170, 210}};
const Grid d_rise = {{20, 75, 130}, {80, 120, 190}, {110, 195, 270}};
const Grid d_fall = {{15, 80, 125}, {70, 130.2, 185}, {125, 190, 260}};

// In description order, with a hold table that the finding must not read
std::vector<constraints::ConstraintTable> scan_tables(const Grid& d_rise_ps = d_rise, const Grid& d_fall_ps = d_fall)
{
    return {scan_table("d_setup", "D", "rise_constraint", d_rise_ps),
            scan_table("d_setup", "D", "fall_constraint", d_fall_ps),
            scan_table("d_hold", "D", "rise_constraint", {{-900, -900, -900}, {-900, -900, -900}, {-900, -900, -900}}),
            scan_table("scd_setup", "SCD", "rise_constraint", scd_rise),
            scan_table("scd_setup", "SCD", "fall_constraint", scd_fall),
            scan_table("sce_setup", "SCE", "rise_constraint", sce_rise),
            scan_table("sce_setup", "SCE", "fall_constraint", sce_fall)};
}

struct KitSetup {
    std::string pin;
    Grid rise;                                     // empty where the kit has no table
    Grid fall;
};

// The kit's values, ps. SCE minus D crosses zero.
const std::vector<KitSetup> scan_kit_setups = {
    {"D", {{135, 235, 410}, {160, 278, 425}, {195, 275, 455}}, {{130, 240, 400}, {165, 270, 430}, {190, 280, 450}}},
    {"SCD", {{120, 220, 370}, {140, 250, 400}, {170, 270, 420}}, {{125, 215, 360}, {135, 255, 395}, {175, 265, 415}}},
    {"SCE", {{150, 250, 400}, {170, 280, 420}, {200, 300, 450}}, {{160, 240, 390}, {160, 290, 430}, {210, 290, 440}}},
};

std::string kit_values_text(const Grid& grid)
{
    std::ostringstream text;
    text << "values (";
    for (std::size_t i = 0; i < grid.size(); ++i) {
        text << (i ? ", \\\n                            \"" : "\"");
        for (std::size_t j = 0; j < grid[i].size(); ++j)
            text << (j ? ", " : "") << grid[i][j] * 1e-3;
        text << "\"";
    }
    text << ") ;\n";
    return text.str();
}

std::string scan_kit_text(const std::vector<KitSetup>& setups)
{
    std::string text = "library (scan_kit) {\n    time_unit : \"1ns\" ;\n"
                       "    lu_table_template (vio_3_3) {\n"
                       "        variable_1 : \"related_pin_transition\" ;\n"
                       "        variable_2 : \"constrained_pin_transition\" ;\n"
                       "        index_1 (\"1, 2, 3\") ;\n        index_2 (\"1, 2, 3\") ;\n    }\n"
                       "    cell (cell_s) {\n";
    for (const auto& setup : setups) {
        text += "        pin (" + setup.pin + ") {\n            direction : input ;\n            timing () {\n"
                "                related_pin : \"CLK\" ;\n                timing_type : setup_rising ;\n";
        for (const auto& [name, grid] : {std::pair{"rise_constraint", &setup.rise}, {"fall_constraint", &setup.fall}}) {
            if (grid->empty())
                continue;
            text += std::string("                ") + name + " (vio_3_3) {\n"
                    "                    index_1 (\"0.01, 0.5, 1.5\") ;\n"
                    "                    index_2 (\"0.01, 0.5, 1.5\") ;\n                    " +
                    kit_values_text(*grid) + "                }\n";
        }
        text += "            }\n        }\n";
    }
    return text + "    }\n}\n";
}

const liberty::Group& scan_kit()
{
    static const auto library = liberty::parse(scan_kit_text(scan_kit_setups), "scan kit");
    return library;
}

std::string scan_finding(const std::vector<constraints::ConstraintTable>& tables,
                         const liberty::Group& kit = scan_kit())
{
    const auto finding = scan_enable_finding("cell_s", tables, &kit, ScanCheck::setup);
    return finding ? *finding : "(no finding)";
}

std::string scan_error(const std::vector<constraints::ConstraintTable>& tables,
                       const liberty::Group& kit = scan_kit())
{
    try {
        scan_enable_finding("cell_s", tables, &kit, ScanCheck::setup);
    } catch (const ReportError& error) {
        return error.what();
    }
    return "(no error)";
}

std::vector<constraints::ConstraintTable> without(std::vector<constraints::ConstraintTable> tables,
                                                  const std::string& constraint, const std::string& table)
{
    tables.erase(std::remove_if(tables.begin(), tables.end(),
                                [&](const auto& item) { return item.constraint == constraint && item.table == table; }),
                 tables.end());
    return tables;
}
}  // namespace

// ---------------------------------------------------------------------------
// reading
// ---------------------------------------------------------------------------
TEST(ConstraintsReport, ReadsEveryTableOfTheResults)
{
    const auto& cell = cell_a();
    EXPECT_EQ(cell.cell, "cell_a");
    EXPECT_EQ(cell.run, "`make cells` at commit 0123abc");
    ASSERT_EQ(cell.tables.size(), 4u);

    const auto& setup = table_of("d_setup", "rise_constraint");
    EXPECT_EQ(setup.related_index, (std::vector<double>{0.01, 0.255, 0.5}));
    EXPECT_EQ(setup.pushout[1][1].value, 0.152);
    EXPECT_EQ(setup.pass_fail[2][1].state, "D rises late");
    EXPECT_EQ(setup.histories, (std::vector<std::string>{"held", "changed"}));
    EXPECT_EQ(setup.pass_fail[2][1].history, "changed");
    EXPECT_EQ(setup.pushout[0][0].history, "changed");
    EXPECT_EQ(setup.history_pass_fail.at("held")[1][0], 0.0762);
    EXPECT_EQ(setup.history_pushout.at("changed")[0][1], 0.1512);
    EXPECT_EQ(setup.states.at(1).history, "changed");
    EXPECT_EQ(setup.points.at(6).pushout.history, "changed");
    EXPECT_TRUE(setup.checks.at(0).passed);
    EXPECT_FALSE(setup.checks.at(0).searched);
    EXPECT_EQ(setup.transients_at[1][0], 20u);
    const auto& hold = table_of("d_hold", "rise_constraint");
    ASSERT_EQ(hold.checks.size(), 1u);
    EXPECT_FALSE(hold.checks.at(0).passed);
    EXPECT_EQ(hold.checks.at(0).pass_fail.history, "changed");

    const auto& low = table_of("g_pulse", "fall_constraint");
    EXPECT_TRUE(low.one_axis());
    EXPECT_EQ(low.pushout.size(), 4u);
    EXPECT_EQ(low.pushout[3][0].value, 0.4305);
    EXPECT_EQ(low.pushout[1][0].state, "D changed to 0 while closed");
    EXPECT_EQ(low.histories, (std::vector<std::string>{"none"}));
    EXPECT_EQ(low.history_pushout.at("none")[3][0], 0.4305);
}

TEST(ConstraintsReport, RunIsUnknownWithoutTheLibertyBanner)
{
    const auto folder = temporary_folder("banner");
    fs::copy_file(results_path, folder + "/tt.json");
    EXPECT_EQ(load_cell_constraints(folder + "/tt.json", 1e-9).run, "");
    std::ofstream(folder + "/tt.lib") << "library (x) {\n}\n";
    EXPECT_EQ(load_cell_constraints(folder + "/tt.json", 1e-9).run, "");
}

TEST(ConstraintsReport, MissingOrUnreadableResultsFail)
{
    EXPECT_THROW(load_cell_constraints(cases + "/no_such/tt.json", 1e-9), ReportError);
    EXPECT_THROW(load_cell_constraints(cases + "/garbled.json", 1e-9), ReportError);
}

TEST(ConstraintsReport, MissingEntryFails)
{
    EXPECT_NE(error_of([](auto& json) { json.erase("cell"); }).find("no \"cell\""), std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json).erase("pushout"); }).find("no \"pushout\""),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json).erase("checks"); }).find("no \"checks\""),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { json["constraints"][1].erase("timing_type"); }).find("no \"timing_type\""),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["states"][0].erase("cached"); }).find("no \"cached\""),
              std::string::npos);

    // a grid point that no search found
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["points"].erase(5); }).find("no searched point"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { json["constraints"][2]["tables"] = nlohmann::json::array(); })
                  .find("holds no table"),
              std::string::npos);
}

TEST(ConstraintsReport, GarbledEntryFails)
{
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["pushout"][1].erase(1); }).find("needs 2 entries"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["pass_fail"].erase(0); }).find("needs 3 rows"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["pushout_state"][0][0] = 3; }).find("not a name"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["pushout"][0][0] = nullptr; })
                  .find("not a finite number"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["written"] = "yes"; }).find("not true or false"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { json["constraints"][1]["tables"][0]["reason"] = ""; }).find("needs a reason"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["transients"] = 191; }).find("sum over the states"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["states"][1]["transients"] = -90; }).find("not a count"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["points"][0]["role"] = "corner"; }).find("unknown role"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["related_index"] = {0.01, 0.5, 0.255}; })
                  .find("does not increase"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["table"] = "setup_constraint"; })
                  .find("not rise_constraint or fall_constraint"),
              std::string::npos);

    // a pulse width is one axis, with flat lists
    EXPECT_NE(error_of([](auto& json) { low_pulse_entry(json)["constrained_index"] = {0.01, 0.5}; })
                  .find("needs an empty constrained index"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { low_pulse_entry(json)["pushout"][0] = nlohmann::json::array({0.131}); })
                  .find("not a finite number"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["constrained_index"] = nlohmann::json::array(); })
                  .find("needs a constrained index"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// tables read from the committed results
// ---------------------------------------------------------------------------
TEST(ConstraintsReport, CommittedTableIsGivenFromItsGridAlone)
{
    const auto cell = committed_cell();
    const auto& table = cell.tables.at(0);
    ASSERT_TRUE(table.committed);
    const auto text = constraint_table_text("cell_a", table, cell.tables, &kit(), "###", true);
    EXPECT_NE(text.find("Written, with the largest centre error +1.2 ps (pushout at related 0.1325 ns, constrained "
                        "0.255 ns: searched 0.1301, bilinear 0.1290) in the committed search. The values were read "
                        "from the committed results and not searched in this run, so no transients, CPU time, side "
                        "states or centres are given for the table. The committed search took 2 rounds."),
              std::string::npos);
    EXPECT_NE(text.find("| 0.01 | 0.01 | 100.0 | 108.0 | 8.0 | D rises early (changed), pass-fail D rises early "
                        "(held) | 120.0 |\n"),
              std::string::npos);
    EXPECT_NE(text.find("The held and changed histories of the old value at the kit grid points"), std::string::npos);
    EXPECT_NE(text.find("- The kit is larger (more pessimistic) than the simulated pushout"), std::string::npos);
    EXPECT_EQ(text.find("Searched in"), std::string::npos);
    EXPECT_EQ(text.find("The centres of the refined grid"), std::string::npos);
    EXPECT_EQ(text.find("The side states are given below"), std::string::npos);
}

TEST(ConstraintsReport, CommittedTableIsNamedInTheOverviewAndItsCell)
{
    const auto text = constraints_report({committed_cell()}, kit(), {}, "make constraints-report", "abc1234");
    EXPECT_NE(text.find("| cell_a | d_setup rise_constraint | yes | 3 x 2 | 2 | - | - | - | - | committed |\n"),
              std::string::npos);
    EXPECT_NE(text.find("The table read from the committed results and not searched in this run is marked "
                        "committed, with a dash for the transients."),
              std::string::npos);
    EXPECT_NE(text.find("## 2 cell_a\n\nThe table d_setup rise_constraint was read from the committed results and "
                        "not searched in this run, so no transients, CPU time, side states or centres are given for "
                        "it."),
              std::string::npos);
    EXPECT_NE(text.find(spread_row), std::string::npos);
    EXPECT_NE(text.find("\nThe values of d_setup rise_constraint were read from the committed results and not "
                        "searched in this run.\n"),
              std::string::npos);
}

// The committed table names its states from the grid, each once, in the
// order they first set a value
TEST(ConstraintsReport, CommittedTableCountsTheStatesOnItsGrid)
{
    const auto cell = committed_cell();
    const auto findings = constraint_findings("cell_a", cell.tables.at(0), cell.tables, &kit());
    EXPECT_TRUE(has(findings, "The pushout is set by 'D rises early' (changed) at 3 of the 6 grid points and 'D "
                              "rises early' (held) at 3."));
}

TEST(ConstraintsReport, TableWithoutStateRunsFailsUnlessCommitted)
{
    EXPECT_NE(error_of([](auto& json) { without_runs(json, false); }).find("d_setup rise_constraint: no side state"),
              std::string::npos);
    EXPECT_EQ(error_of([](auto& json) { without_runs(json, true); }), "(no error)");
}

TEST(ConstraintsReport, MissingOrGarbledCommittedFlagFailsNamingFileAndKey)
{
    EXPECT_EQ(error_of([](auto& json) { setup_entry(json).erase("committed"); }),
              "changed tt.json d_setup rise_constraint: no \"committed\"");
    EXPECT_EQ(error_of([](auto& json) { setup_entry(json)["committed"] = "yes"; }),
              "changed tt.json d_setup rise_constraint: \"committed\" is not true or false");
    EXPECT_EQ(error_of([](auto& json) { setup_entry(json)["committed"] = 1; }),
              "changed tt.json d_setup rise_constraint: \"committed\" is not true or false");
}

TEST(ConstraintsReport, CommittedTableHoldingRunsFails)
{
    for (const char* name : {"states", "points", "checks"})
        EXPECT_NE(error_of([&](auto& json) {
                      const auto searched = setup_entry(json)[name];
                      without_runs(json, true);
                      setup_entry(json)[name] = searched;
                  }).find(std::string("committed results holds \"") + name + "\""),
                  std::string::npos)
            << name;
}

TEST(ConstraintsReport, CellReportGivesACommittedTableWithoutRuns)
{
    CellResult result;
    result.description.name = "cell_a";
    result.constraints = committed_cell().tables;
    const auto text = cell_report(result, &kit(), "make cells", "0123abc");
    EXPECT_NE(text.find("### d_setup rise_constraint\n\nRead from the committed results and not searched in this "
                        "run"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// tables
// ---------------------------------------------------------------------------
TEST(ConstraintsReport, TwoAxisRefinedTableRendersValuesAndStates)
{
    const auto text = section_of("d_setup", "rise_constraint");

    // kit grid points carry the kit's value, refined ones a dash
    EXPECT_NE(text.find("| 0.01 | 0.01 | 100.0 | 108.0 | 8.0 | D rises early (changed), pass-fail D rises early "
                        "(held) | 120.0 |\n"),
              std::string::npos);
    EXPECT_NE(text.find("| 0.255 | 0.5 | 140.0 | 152.0 | 12.0 | D rises early (changed), pass-fail D rises late "
                        "(held) | - |\n"),
              std::string::npos);
    EXPECT_NE(text.find("| 0.5 | 0.01 | 80.0 | 89.0 | 9.0 | D rises early (held) | 95.0 |\n"), std::string::npos);
    EXPECT_NE(text.find("The refined grid has 3 related slews (0.01, 0.255, 0.5 ns) and 2 constrained slews "
                        "(0.01, 0.5 ns), from the kit's 2 by 2."),
              std::string::npos);

    // centres with their bilinear values and checks
    EXPECT_NE(text.find("| 0.3775 | 0.255 | 2 | 108.8 | 117.6 | passes | - | - |\n"), std::string::npos);
    EXPECT_NE(text.find("Written, with every one of the 2 centres of its final grid passing the check at the "
                        "interpolated value plus and minus 2.5 ps."),
              std::string::npos);
}

TEST(ConstraintsReport, OneAxisTableRendersValuesAndStates)
{
    const auto text = section_of("g_pulse", "fall_constraint");
    EXPECT_NE(text.find("### g_pulse fall_constraint (min_pulse_width of G, low pulse)"), std::string::npos);
    EXPECT_NE(text.find("| Slew (ns) | Pass-fail (ps) | Pushout (ps) |"), std::string::npos);
    EXPECT_NE(text.find("| 1.5 | 410.0 | 430.5 | 20.5 | D changed to 1 while closed | 2500.0 |\n"),
              std::string::npos);
    EXPECT_NE(text.find("| 0.255 | 180.0 | 187.0 | 7.0 | D changed to 0 while closed | - |\n"), std::string::npos);
    EXPECT_NE(text.find("| 0.3775 | 2 | 205.0 | 215.5 | passes | - | - |\n"), std::string::npos);
    EXPECT_NE(text.find("The refined grid has 4 slews (0.01, 0.255, 0.5, 1.5 ns), from the kit's 3."),
              std::string::npos);

    // the kit's ramp time, where it writes one
    EXPECT_NE(text.find("The kit writes exactly the rail-to-rail ramp time (slew / 0.6) at 0.5 and 1.5 ns (833.3 "
                        "and 2500.0 ps), a full-swing floor rather than a limit of the cell, where the search finds "
                        "244.0 and 430.5 ps."),
              std::string::npos);
    EXPECT_NE(text.find("- The kit is larger (more pessimistic) than the simulated pushout at 3 of the 3 kit grid "
                        "points, by up to 2069.5 ps at slew 1.5 ns, and smaller at none."),
              std::string::npos);
    EXPECT_NE(text.find("- The pushout is set by 'D changed to 1 while closed' at 3 of the 4 grid points and 'D "
                        "changed to 0 while closed' at 1."),
              std::string::npos);
}

TEST(ConstraintsReport, HighPulseWithoutKitTableSaysSo)
{
    const auto text = section_of("g_pulse", "rise_constraint");
    EXPECT_NE(text.find("| 0.5 | 140.0 | 150.0 | 10.0 | D held 1 | - |\n"), std::string::npos);
    EXPECT_NE(text.find("The kit has no rise_constraint table (high pulse) for min_pulse_width of G, so no value is "
                        "compared."),
              std::string::npos);
    EXPECT_EQ(text.find("ramp time"), std::string::npos);
    EXPECT_NE(text.find("Left out: misses the interpolated value by 3.2 ps"), std::string::npos);
}

TEST(ConstraintsReport, DetailAddsTransientsStatesAndPoints)
{
    const auto& setup = table_of("d_setup", "rise_constraint");
    const auto text = constraint_table_text("cell_a", setup, cell_a().tables, &kit(), "###", true);
    EXPECT_NE(text.find("| 0.255 | 0.5 | 140.0 | 152.0 | 12.0 | D rises early (changed), pass-fail D rises late "
                        "(held) | - | 22 |\n"),
              std::string::npos);
    EXPECT_NE(text.find("| D rises late (changed) | 44 | 1 | 5.5 | yes |\n"), std::string::npos);
    EXPECT_NE(text.find("| 1 | edge | 0.255 | 0.01 | 90.0 | 99.5 | D rises early (held), pass-fail D rises early "
                        "(changed) | 20 |\n"),
              std::string::npos);
    EXPECT_EQ(section_of("d_setup", "rise_constraint").find("| 1 | edge |"), std::string::npos);
}

TEST(ConstraintsReport, CellReportCarriesEveryTableInDetail)
{
    CellResult result;
    result.description.name = "cell_a";
    result.constraints = cell_a().tables;
    const auto text = cell_report(result, &kit(), "make cells", "0123abc");
    EXPECT_NE(text.find("### g_pulse fall_constraint (min_pulse_width of G, low pulse)"), std::string::npos);
    EXPECT_NE(text.find("| 1.5 | 410.0 | 430.5 | 20.5 | D changed to 1 while closed | 2500.0 | 13 |\n"),
              std::string::npos);
    EXPECT_NE(text.find("| 1 | centre | 0.1325 | 150.5 | 158.2 | D changed to 1 while closed | 8 |\n"),
              std::string::npos);
    EXPECT_NE(text.find("searched to 0.5 ps under both criteria"), std::string::npos);
    EXPECT_NE(text.find("| D rises late (changed) | 44 | 1 | 5.5 | yes |\n"), std::string::npos);
    EXPECT_NE(text.find(spread_row), std::string::npos);
    EXPECT_NE(text.find(one_history_row), std::string::npos);
}

// The spread of a table read from the committed results is given from its
// committed values and named as such
TEST(ConstraintsReport, CellReportGivesTheSpreadOfCommittedTablesToo)
{
    CellResult result;
    result.description.name = "cell_a";
    result.constraints = cell_a().tables;
    result.constraints[1].committed = true;
    const auto text = cell_report(result, &kit(), "make cells", "0123abc");
    EXPECT_NE(text.find(spread_row), std::string::npos);
    EXPECT_NE(text.find(std::string(one_history_row) +
                        "\nThe values of d_hold rise_constraint were read from the committed results and not "
                        "searched in this run.\n"),
              std::string::npos);
}

TEST(ConstraintsReport, CellReportOfATableWithoutHistoriesFails)
{
    CellResult result;
    result.description.name = "cell_a";
    result.constraints = cell_a().tables;
    result.constraints[0].histories.clear();
    try {
        cell_report(result, &kit(), "make cells", "0123abc");
        ADD_FAILURE() << "no error";
    } catch (const ReportError& error) {
        EXPECT_EQ(std::string(error.what()), "d_setup rise_constraint: no history of the old value");
    }
    result.constraints[0] = cell_a().tables[0];
    result.constraints[0].pushout[1][1].history.clear();
    EXPECT_THROW(cell_report(result, &kit(), "make cells", "0123abc"), ReportError);
}

TEST(ConstraintsReport, WithoutKitSaysNothingIsCompared)
{
    const auto& setup = table_of("d_setup", "rise_constraint");
    EXPECT_TRUE(has(constraint_findings("cell_a", setup, cell_a().tables, nullptr),
                    "No kit library was read, so no value is compared with the kit."));
}

// ---------------------------------------------------------------------------
// findings
// ---------------------------------------------------------------------------
TEST(ConstraintsReport, FindingsOfTheCaseTables)
{
    const auto setup = constraint_findings("cell_a", table_of("d_setup", "rise_constraint"), cell_a().tables, &kit());
    EXPECT_TRUE(has(setup, "Pushout and pass-fail differ most at related 0.255 ns, constrained 0.5 ns, where pushout "
                           "is 12.0 ps above pass-fail (152.0 and 140.0 ps) and 'D rises early' (changed) sets "
                           "pushout and 'D rises late' (held) pass-fail."));
    EXPECT_TRUE(has(setup, "The kit is larger (more pessimistic) than the simulated pushout at 2 of the 4 kit grid "
                           "points, by up to 12.0 ps at related 0.01 ns, constrained 0.01 ns, and smaller at 2, by up "
                           "to 20.0 ps at related 0.5 ns, constrained 0.5 ns."));

    // the hold kit table's template is constrained first
    const auto hold = constraint_findings("cell_a", table_of("d_hold", "rise_constraint"), cell_a().tables, &kit());
    EXPECT_TRUE(has(hold, "The kit is larger (more pessimistic) than the simulated pushout at 2 of the 4 kit grid "
                          "points, by up to 8.5 ps at related 0.5 ns, constrained 0.01 ns, and smaller at 2, by up to "
                          "11.0 ps at related 0.01 ns, constrained 0.5 ns."));
    EXPECT_TRUE(has(hold, "Pushout and pass-fail differ most at related 0.5 ns, constrained 0.01 ns, where pushout is "
                          "0.5 ps above pass-fail (-78.5 and -79.0 ps) and 'Q holds 0 as D rises' (changed) sets "
                          "both."));
    EXPECT_EQ(hold.size(), 3u);
}

// Setup plus hold under pushout at related 0.5 ns, constrained 0.01 ns, by
// hand: setup 0.089 ns and hold -0.0785 ns sum to 10.5 ps, the largest of
// 108.0 - 98.0 = 10.0, 156.3 - 149.0 = 7.3, 10.5 and 130.0 - 120.0 = 10.0.
// Under pass-fail: 2.0, 1.0, 1.0 and 125.0 - 120.0 = 5.0.
TEST(ConstraintsReport, SetupPlusHoldMatchesHandCalculation)
{
    const auto setup = constraint_findings("cell_a", table_of("d_setup", "rise_constraint"), cell_a().tables, &kit());
    EXPECT_TRUE(has(setup, "Setup plus hold of the same edge (d_hold), at the 4 grid points of both tables, lies "
                           "between 1.0 and 5.0 ps under pass-fail (largest at related 0.5 ns, constrained 0.5 ns) "
                           "and between 7.3 and 10.5 ps under pushout (largest at related 0.5 ns, constrained 0.01 "
                           "ns)."));
}

TEST(ConstraintsReport, LargestDifferenceInBothOrders)
{
    const std::vector<std::vector<double>> flat = {{0.100, 0.100}, {0.100, 0.100}};
    EXPECT_TRUE(has(findings_of(two_axis(flat, {{0.110, 0.100}, {0.100, 0.105}})),
                    "Pushout and pass-fail differ most at related 0.01 ns, constrained 0.01 ns, where pushout is "
                    "10.0 ps above pass-fail (110.0 and 100.0 ps) and 'S' (held) sets both."));
    EXPECT_TRUE(has(findings_of(two_axis(flat, {{0.105, 0.100}, {0.100, 0.110}})),
                    "Pushout and pass-fail differ most at related 0.5 ns, constrained 0.5 ns, where pushout is "
                    "10.0 ps above pass-fail (110.0 and 100.0 ps) and 'S' (held) sets both."));

    // pushout below pass-fail is named, and counted
    const auto below = findings_of(two_axis(flat, {{0.103, 0.100}, {0.100, 0.092}}));
    EXPECT_TRUE(has(below, "Pushout and pass-fail differ most at related 0.5 ns, constrained 0.5 ns, where pushout "
                           "is 8.0 ps below pass-fail (92.0 and 100.0 ps) and 'S' (held) sets both."));
    EXPECT_TRUE(has(below, "Pushout lies below pass-fail at 1 of the 4 grid points, by up to 8.0 ps at related 0.5 "
                           "ns, constrained 0.5 ns."));
    EXPECT_TRUE(has(findings_of(two_axis(flat, flat)),
                    "Pushout and pass-fail agree within 0.05 ps at every one of the 4 grid points."));
}

TEST(ConstraintsReport, KitComparisonInBothOrders)
{
    // kit 120, 150 at related 0.01 ns and 95, 110 at 0.5 ns
    const std::vector<std::vector<double>> flat = {{0.050, 0.050}, {0.050, 0.050}};
    EXPECT_TRUE(has(findings_of(two_axis(flat, {{0.108, 0.160}, {0.089, 0.1125}})),
                    "The kit is larger (more pessimistic) than the simulated pushout at 2 of the 4 kit grid points, "
                    "by up to 12.0 ps at related 0.01 ns, constrained 0.01 ns, and smaller at 2, by up to 10.0 ps at "
                    "related 0.01 ns, constrained 0.5 ns."));
    EXPECT_TRUE(has(findings_of(two_axis(flat, {{0.114, 0.1525}, {0.083, 0.120}})),
                    "The kit is larger (more pessimistic) than the simulated pushout at 2 of the 4 kit grid points, "
                    "by up to 12.0 ps at related 0.5 ns, constrained 0.01 ns, and smaller at 2, by up to 10.0 ps at "
                    "related 0.5 ns, constrained 0.5 ns."));
    EXPECT_TRUE(has(findings_of(two_axis(flat, {{0.100, 0.100}, {0.090, 0.100}})),
                    "The kit is larger (more pessimistic) than the simulated pushout at 4 of the 4 kit grid points, "
                    "by up to 50.0 ps at related 0.01 ns, constrained 0.5 ns, and smaller at none."));
    EXPECT_TRUE(has(findings_of(two_axis(flat, {{0.120, 0.1595}, {0.100, 0.115}})),
                    "The kit is larger (more pessimistic) than the simulated pushout at none of the 4 kit grid "
                    "points, and smaller at 3, by up to 9.5 ps at related 0.01 ns, constrained 0.5 ns, and equal "
                    "within 0.05 ps at 1."));
}

// Differences below half the printed digit, 0.05 ps, count as equal
TEST(ConstraintsReport, EqualJustBelowHalfTheDigit)
{
    const std::vector<std::vector<double>> flat = {{0.100, 0.100}, {0.100, 0.100}};
    EXPECT_TRUE(has(findings_of(two_axis(flat, {{0.10004, 0.100}, {0.100, 0.100}})),
                    "Pushout and pass-fail agree within 0.05 ps at every one of the 4 grid points."));
    EXPECT_TRUE(has(findings_of(two_axis(flat, {{0.10006, 0.100}, {0.100, 0.100}})),
                    "Pushout and pass-fail differ most at related 0.01 ns, constrained 0.01 ns, where pushout is "
                    "0.1 ps above pass-fail (100.1 and 100.0 ps) and 'S' (held) sets both."));

    // kit 120 ps at related 0.01 ns, constrained 0.01 ns
    EXPECT_TRUE(has(findings_of(two_axis(flat, {{0.11996, 0.1}, {0.09, 0.1}})),
                    "The kit is larger (more pessimistic) than the simulated pushout at 3 of the 4 kit grid points, "
                    "by up to 50.0 ps at related 0.01 ns, constrained 0.5 ns, and smaller at none, and equal within "
                    "0.05 ps at 1."));
    EXPECT_TRUE(has(findings_of(two_axis(flat, {{0.11994, 0.1}, {0.09, 0.1}})),
                    "The kit is larger (more pessimistic) than the simulated pushout at 4 of the 4 kit grid points, "
                    "by up to 50.0 ps at related 0.01 ns, constrained 0.5 ns, and smaller at none."));
}

TEST(ConstraintsReport, RampTimeJustPastHalfTheDigitIsNotTheRamp)
{
    auto text = file_text(cases + "/kit.lib");
    const std::string values = "values (\"0.1467159, 0.8333333, 2.5\")";
    ASSERT_NE(text.find(values), std::string::npos);
    text.replace(text.find(values), values.size(), "values (\"0.1467159, 0.8333933, 2.50004\")");
    const auto shifted = liberty::parse(text, "shifted kit.lib");
    const auto section = constraint_table_text("cell_a", table_of("g_pulse", "fall_constraint"), cell_a().tables,
                                               &shifted, "###", false);
    EXPECT_NE(section.find("The kit writes exactly the rail-to-rail ramp time (slew / 0.6) at 1.5 ns (2500.0 ps), a "
                           "full-swing floor rather than a limit of the cell, where the search finds 430.5 ps."),
              std::string::npos);
}

TEST(ConstraintsReport, StatesCountedInTheirOwnOrder)
{
    auto table = two_axis({{0.1, 0.1}, {0.1, 0.1}}, {{0.1, 0.1}, {0.1, 0.1}});
    table.states.push_back({"T", "held", 40, 1, 1.0, false});
    table.pushout[1][0].state = "T";
    EXPECT_TRUE(has(findings_of(table),
                    "The pushout is set by 'S' (held) at 3 of the 4 grid points and 'T' (held) at 1."));
    table.pushout[0][0].state = table.pushout[0][1].state = table.pushout[1][1].state = "T";
    EXPECT_TRUE(has(findings_of(table),
                    "The pushout is set by 'S' (held) at none of the 4 grid points and 'T' (held) at 4."));
}

// ---------------------------------------------------------------------------
// history of the old value
// ---------------------------------------------------------------------------
// cell_a D setup at its four kit grid points, ps, held then changed:
// pass-fail 100.0 and 95.8, 145.3 and 150.0, 80.0 and 76.7, 121.2 and 125.0;
// pushout 103.5 and 108.0, 156.3 and 151.2, 89.0 and 86.2, 125.1 and 130.0.
// The refined row at related 0.255 ns spreads 13.8 ps under pass-fail, which
// no kit grid point reads.
TEST(ConstraintsReport, HistorySpreadOfTheCaseSetupAtItsKitPoints)
{
    const auto text = section_of("d_setup", "rise_constraint");
    EXPECT_NE(text.find("| 0.01 | 0.01 | 100.0 | 95.8 | 4.2 | held | 103.5 | 108.0 | -4.5 | changed |\n"),
              std::string::npos);
    EXPECT_NE(text.find("| 0.5 | 0.5 | 121.2 | 125.0 | -3.8 | changed | 125.1 | 130.0 | -4.9 | changed |\n"),
              std::string::npos);
    EXPECT_EQ(text.find("| 0.255 | 0.01 | 76.2 |"), std::string::npos);
    EXPECT_TRUE(has(constraint_findings("cell_a", table_of("d_setup", "rise_constraint"), cell_a().tables, &kit()),
                    "Over the 4 kit grid points, the history of the old value moves pass-fail by up to 4.7 ps at "
                    "related 0.01 ns, constrained 0.5 ns (held 145.3 ps, changed 150.0 ps, changed larger) and "
                    "pushout by up to 5.1 ps at related 0.01 ns, constrained 0.5 ns (held 156.3 ps, changed 151.2 "
                    "ps, held larger)."));
    EXPECT_NE(report().find(spread_row), std::string::npos);
}

// Held 4.2 ps above changed at the first point and 4.7 ps below it at the
// last, then the same with the histories or the corners swapped
TEST(ConstraintsReport, LargestHistorySpreadInBothOrders)
{
    const std::vector<std::vector<double>> first = {{0.1000, 0.1}, {0.1, 0.1000}};
    const std::vector<std::vector<double>> second = {{0.0958, 0.1}, {0.1, 0.1047}};
    auto moved = [](const constraints::ConstraintTable& table) { return findings_of(table).back(); };
    EXPECT_EQ(moved(both_histories(first, second)),
              "Over the 4 kit grid points, the history of the old value moves pass-fail by up to 4.7 ps at related "
              "0.5 ns, constrained 0.5 ns (held 100.0 ps, changed 104.7 ps, changed larger) and pushout by up to 4.7 "
              "ps at related 0.5 ns, constrained 0.5 ns (held 105.0 ps, changed 109.7 ps, changed larger).");
    EXPECT_NE(moved(both_histories(second, first)).find("pass-fail by up to 4.7 ps at related 0.5 ns, constrained "
                                                        "0.5 ns (held 104.7 ps, changed 100.0 ps, held larger)"),
              std::string::npos);

    const std::vector<std::vector<double>> swapped = {{0.1047, 0.1}, {0.1, 0.0958}};
    EXPECT_NE(moved(both_histories(first, swapped)).find("pass-fail by up to 4.7 ps at related 0.01 ns, constrained "
                                                         "0.01 ns (held 100.0 ps, changed 104.7 ps, changed larger)"),
              std::string::npos);

    const auto spreads = history_spreads(both_histories(first, second));
    ASSERT_EQ(spreads.size(), 4u);
    EXPECT_NEAR(spreads[0].held_pass_fail - spreads[0].changed_pass_fail, 4.2, 1e-9);
    EXPECT_NEAR(spreads[3].held_pushout - spreads[3].changed_pushout, -4.7, 1e-9);
}

// A constrained slew added by refinement, where the histories lie 100 ps
// apart, is no kit grid point
TEST(ConstraintsReport, HistorySpreadReadsTheKitGridPointsOnly)
{
    auto table = both_histories({{0.1, 0.1}, {0.1, 0.1}}, {{0.0958, 0.1}, {0.1, 0.1}});
    table.constrained_index = {0.01, 0.255, 0.5};
    auto widen = [](auto& grid, auto middle) {
        for (auto& row : grid)
            row.insert(row.begin() + 1, middle);
    };
    for (auto* values : {&table.history_pass_fail, &table.history_pushout}) {
        widen((*values)["held"], 0.2);
        widen((*values)["changed"], 0.1);
    }
    widen(table.pass_fail, constraints::Largest{0.2, "S", "held"});
    widen(table.pushout, constraints::Largest{0.2, "S", "held"});
    widen(table.transients_at, std::size_t(10));

    EXPECT_EQ(history_spreads(table).size(), 4u);
    EXPECT_NE(findings_of(table).back().find("pass-fail by up to 4.2 ps at related 0.01 ns, constrained 0.01 ns"),
              std::string::npos)
        << findings_of(table).back();
}

// Spreads below half the printed digit, 0.05 ps, take no side
TEST(ConstraintsReport, HistorySpreadEqualJustBelowHalfTheDigit)
{
    const std::vector<std::vector<double>> flat = {{0.1, 0.1}, {0.1, 0.1}};
    auto section = [&](double first) {
        auto held = flat;
        held[0][0] = first;
        const auto table = both_histories(held, flat);
        return constraint_table_text("cell_a", table, {table}, &kit(), "###", false);
    };
    EXPECT_NE(section(0.10004).find("| 0.01 | 0.01 | 100.0 | 100.0 | 0.0 | equal |"), std::string::npos);
    EXPECT_NE(section(0.10004).find("moves pass-fail by less than 0.05 ps and pushout by less than 0.05 ps."),
              std::string::npos);
    EXPECT_NE(section(0.10006).find("| 0.01 | 0.01 | 100.1 | 100.0 | 0.1 | held |"), std::string::npos);
    EXPECT_NE(section(0.10006).find("moves pass-fail by up to 0.1 ps at related 0.01 ns, constrained 0.01 ns (held "
                                    "100.1 ps, changed 100.0 ps, held larger)"),
              std::string::npos);
}

TEST(ConstraintsReport, OneHistoryTableSaysSoWithoutASpread)
{
    const auto hold = constraint_findings("cell_a", table_of("d_hold", "rise_constraint"), cell_a().tables, &kit());
    EXPECT_TRUE(has(hold, "The table is searched in the changed history of the old value only, so there is no "
                          "spread."));
    EXPECT_EQ(section_of("d_hold", "rise_constraint").find("Pass-fail held (ps)"), std::string::npos);
    EXPECT_NE(report().find(one_history_row), std::string::npos);
    EXPECT_THROW(history_spreads(table_of("d_hold", "rise_constraint")), ReportError);
}

TEST(ConstraintsReport, PulseWidthNamesItsStateAloneAndHasNoSpread)
{
    const auto text = section_of("g_pulse", "rise_constraint");
    EXPECT_EQ(text.find("(none)"), std::string::npos);
    EXPECT_EQ(text.find("history of the old value"), std::string::npos);
    EXPECT_EQ(report().find("\n| g_pulse "), std::string::npos);
}

TEST(ConstraintsReport, KitPointOffTheGridFailsTheSpread)
{
    auto table = both_histories({{0.1, 0.1}, {0.1, 0.1}}, {{0.1, 0.1}, {0.1, 0.1}});
    table.related_index[1] = 0.6;
    try {
        history_spreads(table);
        ADD_FAILURE() << "no error";
    } catch (const ReportError& error) {
        EXPECT_NE(std::string(error.what()).find("d_setup rise_constraint: the kit grid point at related 0.5 ns, "
                                                 "constrained 0.01 ns is not on the table's grid"),
                  std::string::npos)
            << error.what();
    }
    table.related_index[1] = 0.5;
    table.history_pushout.erase("changed");
    EXPECT_THROW(history_spreads(table), ReportError);
}

TEST(ConstraintsReport, MissingHistoryEntryFailsNamingFileAndKey)
{
    EXPECT_EQ(error_of([](auto& json) { setup_entry(json).erase("histories"); }),
              "changed tt.json d_setup rise_constraint: no \"histories\"");
    EXPECT_EQ(error_of([](auto& json) { setup_entry(json).erase("pass_fail_history"); }),
              "changed tt.json d_setup rise_constraint: no \"pass_fail_history\"");
    EXPECT_EQ(error_of([](auto& json) { setup_entry(json)["history_values"].erase("changed"); }),
              "changed tt.json d_setup rise_constraint \"history_values\": no \"changed\"");
    EXPECT_EQ(error_of([](auto& json) { setup_entry(json)["points"][2].erase("pushout_history"); }),
              "changed tt.json d_setup rise_constraint point: no \"pushout_history\"");
    EXPECT_EQ(error_of([](auto& json) { setup_entry(json)["states"][3].erase("history"); }),
              "changed tt.json d_setup rise_constraint state: no \"history\"");
}

TEST(ConstraintsReport, GarbledHistoryEntryFails)
{
    EXPECT_NE(error_of([](auto& json) { json["constraints"][1]["tables"][0]["pushout_history"][1][0] = "held"; })
                  .find("\"pushout_history\" row 1: holds \"held\", which \"histories\" does not list"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { low_pulse_entry(json)["histories"] = nlohmann::json::array({"held"}); })
                  .find("\"histories\" holds 'held', which a pulse width table does not search"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["histories"] = nlohmann::json::array({"held", "held"}); })
                  .find("names 'held' twice"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["histories"] = nlohmann::json::array(); })
                  .find("\"histories\" is empty"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["history_values"]["none"] = nlohmann::json::object(); })
                  .find("holds 'none', which \"histories\" does not list"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["history_values"]["held"]["pushout"][2].erase(0); })
                  .find("\"history_values\" \"held\": \"pushout\" row 2 needs 2 entries"),
              std::string::npos);

    // the written value is its history's own, and the largest
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["pushout_history"][0][0] = "held"; })
                  .find("\"pushout\" at related 0.01 ns, constrained 0.01 ns is not the 'held' value"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) { setup_entry(json)["history_values"]["changed"]["pass_fail"][0][0] = 0.1001; })
                  .find("'changed' \"pass_fail\" at related 0.01 ns, constrained 0.01 ns lies above the written "
                        "value"),
              std::string::npos);
    EXPECT_NE(error_of([](auto& json) {
                  setup_entry(json)["states"][1]["history"] = "held";
                  setup_entry(json)["states"][3]["history"] = "held";
              })
                  .find("\"states\" holds no run in the 'changed' history"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// scan enable setup
// ---------------------------------------------------------------------------
const std::string scan_opening =
    "SCE setup is compared with the cell's other setups against CLK at the 9 kit grid points, each value the larger "
    "of the rise and fall tables there (pushout in the simulated cell), and the middle point is related 0.5 ns, "
    "constrained 0.5 ns. ";

// At related 0.5 ns, constrained 0.5 ns, by hand: SCE max(170.0, 175.4) =
// 175.4, D max(120.0, 130.2) = 130.2 and SCD max(139.9, 130.0) = 139.9, so
// SCE lies 45.2 ps above D and 35.5 ps above SCD. In the kit SCE max(280,
// 290) = 290, D max(278, 270) = 278 and SCD max(250, 255) = 255 give 12.0 and
// 35.0 ps. Over the grid SCE minus D runs from 90 (first point) down to 20
// (last), SCE minus SCD from 30 (first) up to 70 (last), and in the kit SCE
// minus D from -10 to 25.
TEST(ConstraintsReport, ScanEnableSetupMatchesHandCalculation)
{
    EXPECT_EQ(scan_finding(scan_tables()),
              scan_opening + "In the simulated cell it lies 20.0 to 90.0 ps above D setup (45.2 ps at the middle "
                             "point) and 30.0 to 70.0 ps above SCD setup (35.5 ps). In the kit it lies between 10.0 ps "
                             "below and 25.0 ps above D setup (12.0 ps above) and 30.0 to 35.0 ps above SCD setup "
                             "(35.0 ps).");
}

// Taking rise alone would give 50.0 and 30.1 ps at the middle point, fall
// alone 45.2 and 45.4 ps, so the larger of the two is taken in either order
TEST(ConstraintsReport, ScanEnableSetupTakesTheLargerOfRiseAndFallInBothOrders)
{
    auto swapped = scan_tables();
    for (auto& table : swapped)
        table.table = table.table == "rise_constraint" ? "fall_constraint" : "rise_constraint";
    auto swapped_kit = scan_kit_setups;
    for (auto& setup : swapped_kit)
        std::swap(setup.rise, setup.fall);
    const auto kit = liberty::parse(scan_kit_text(swapped_kit), "swapped scan kit");
    EXPECT_EQ(scan_finding(swapped, kit), scan_finding(scan_tables()));
    EXPECT_NE(scan_finding(scan_tables()).find("(45.2 ps at the middle point)"), std::string::npos);
}

TEST(ConstraintsReport, ScanEnableSetupBelowAnotherSetup)
{
    const auto text = scan_finding(scan_tables(shifted(d_rise, 500.0), shifted(d_fall, 500.0)));
    EXPECT_NE(text.find("In the simulated cell it lies 410.0 to 480.0 ps below D setup (454.8 ps at the middle "
                        "point) and 30.0 to 70.0 ps above SCD setup (35.5 ps)."),
              std::string::npos)
        << text;
}

// Differences within 0.05 ps of zero take no side
TEST(ConstraintsReport, ScanEnableSetupLevelJustInsideHalfTheDigit)
{
    // D as SCE, but for SCE minus D at the first point
    auto level = [](double corner) {
        auto rise = sce_rise, fall = sce_fall;
        rise[0][0] = fall[0][0] = 110.0 - corner;
        return scan_finding(scan_tables(rise, fall));
    };
    EXPECT_NE(level(0.04).find("it lies level with D setup within 0.05 ps and"), std::string::npos) << level(0.04);
    EXPECT_NE(level(-0.04).find("it lies level with D setup within 0.05 ps and"), std::string::npos);
    EXPECT_NE(level(0.06).find("it lies 0.0 to 0.1 ps above D setup (0.0 ps at the middle point)"),
              std::string::npos)
        << level(0.06);
    EXPECT_NE(level(-0.06).find("it lies 0.0 to 0.1 ps below D setup (0.0 ps at the middle point)"),
              std::string::npos);

    // a range through zero once a side passes the half digit
    auto d_with = [](double corner) {
        auto rise = d_rise, fall = d_fall;
        rise[0][0] = fall[0][0] = 110.0 + corner;
        return scan_finding(scan_tables(rise, fall));
    };
    EXPECT_NE(d_with(0.04).find("it lies 0.0 to 70.0 ps above D setup (45.2 ps at the middle point)"),
              std::string::npos)
        << d_with(0.04);
    EXPECT_NE(d_with(0.06).find("it lies between 0.1 ps below and 70.0 ps above D setup (45.2 ps above at the "
                                "middle point)"),
              std::string::npos)
        << d_with(0.06);
}

TEST(ConstraintsReport, ScanEnableSetupNamesTablesLeftOut)
{
    auto tables = scan_tables();
    tables[0].written = false;
    tables[6].written = false;
    const auto text = scan_finding(tables);
    EXPECT_EQ(text, scan_finding(scan_tables()) +
                        " The simulated values of sce_setup fall_constraint and d_setup rise_constraint are their "
                        "searched values, as these tables are left out of the library.");
    tables[0].written = true;
    EXPECT_NE(scan_finding(tables).find(" The simulated values of sce_setup fall_constraint are its searched values, "
                                        "as the table is left out of the library."),
              std::string::npos);
}

TEST(ConstraintsReport, ScanEnableSetupNamesTablesReadFromTheCommittedResults)
{
    auto tables = scan_tables();
    tables[1].committed = tables[5].committed = true;
    EXPECT_EQ(scan_finding(tables), scan_finding(scan_tables()) +
                                        " The simulated values of sce_setup rise_constraint and d_setup "
                                        "fall_constraint were read from the committed results and not searched in "
                                        "this run.");
    for (auto& table : tables)
        table.committed = true;
    EXPECT_EQ(scan_finding(tables), scan_finding(scan_tables()) +
                                        " The simulated values of every compared table were read from the committed "
                                        "results and not searched in this run.");
}

TEST(ConstraintsReport, ScanEnableSetupOnlyWhereSceHasSetup)
{
    EXPECT_FALSE(scan_enable_finding("cell_a", cell_a().tables, &kit(), ScanCheck::setup));
    auto tables = without(without(scan_tables(), "sce_setup", "rise_constraint"), "sce_setup", "fall_constraint");
    EXPECT_FALSE(scan_enable_finding("cell_s", tables, &scan_kit(), ScanCheck::setup));
    EXPECT_EQ(report().find("SCE setup"), std::string::npos);
}

TEST(ConstraintsReport, ScanEnableSetupWithAMissingTableFails)
{
    EXPECT_NE(scan_error(without(scan_tables(), "sce_setup", "fall_constraint"))
                  .find("cell_s sce_setup fall_constraint: no such table"),
              std::string::npos);
    EXPECT_NE(scan_error(without(scan_tables(), "scd_setup", "rise_constraint"))
                  .find("cell_s scd_setup rise_constraint: no such table"),
              std::string::npos);
}

TEST(ConstraintsReport, ScanEnableSetupWithAMissingKitTableFails)
{
    auto setups = scan_kit_setups;
    setups[0].fall.clear();
    const auto kit = liberty::parse(scan_kit_text(setups), "scan kit without D fall");
    EXPECT_NE(scan_error(scan_tables(), kit)
                  .find("cell_s d_setup fall_constraint: the kit has no fall_constraint table for setup_rising of D "
                        "against CLK"),
              std::string::npos);
    setups.erase(setups.begin() + 2);
    const auto no_sce = liberty::parse(scan_kit_text(setups), "scan kit without SCE");
    EXPECT_NE(scan_error(scan_tables(), no_sce).find("cell_s sce_setup rise_constraint: the kit has no"),
              std::string::npos);
}

TEST(ConstraintsReport, ScanEnableSetupOffAGridFails)
{
    auto tables = scan_tables();
    tables[3].related_index[2] = 0.6;
    EXPECT_NE(scan_error(tables).find("cell_s scd_setup rise_constraint: the kit grid point at related 0.5 ns, "
                                      "constrained 0.01 ns is not on the table's grid"),
              std::string::npos);

    auto text = scan_kit_text(scan_kit_setups);
    const std::string index = "index_2 (\"0.01, 0.5, 1.5\")";
    const auto last = text.rfind(index);
    text.replace(last, index.size(), "index_2 (\"0.01, 0.4, 1.5\")");
    const auto kit = liberty::parse(text, "scan kit off the grid");
    EXPECT_NE(scan_error(scan_tables(), kit).find("cell_s sce_setup fall_constraint: the kit grid point at related "
                                                  "0.01 ns, constrained 0.5 ns is not on the kit table's grid"),
              std::string::npos);
}

TEST(ConstraintsReport, ScanEnableSetupStandsOnceAtTheTopOfItsCell)
{
    CellConstraints cell;
    cell.cell = "cell_s";
    cell.source = "cell_s tt.json";
    cell.tables = scan_tables();
    const auto text = constraints_report({cell}, scan_kit(), {}, "make constraints-report", "abc1234");
    const auto finding = scan_finding(scan_tables());
    const auto at = text.find("## 2 cell_s\n\n" + finding + "\n\nSCE setup and the other setups against CLK at each "
                              "kit grid point are given below");
    EXPECT_NE(at, std::string::npos) << text.substr(0, 3000);
    EXPECT_EQ(text.find(scan_opening, at + finding.size()), std::string::npos);
    EXPECT_EQ(text.find(scan_opening), at + std::string("## 2 cell_s\n\n").size());
    EXPECT_NE(text.find("\nThe results hold no hold_rising table of SCE, so SCE hold is not compared.\n\nThe largest "
                        "spread between the held",
                        at),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// report
// ---------------------------------------------------------------------------
TEST(ConstraintsReport, HeadNamesReportAndRun)
{
    EXPECT_EQ(report().rfind("# Constraint tables\n\n<!-- Generated by `make constraints-report` at commit abc1234", 0),
              0u);
    EXPECT_NE(report().find("Written by `make constraints-report` at commit abc1234 from the results of `make cells` "
                            "at commit 0123abc (1 results file)."),
              std::string::npos);
    EXPECT_NE(report().find("Pushout also holds the output edge's delay to 1.10 times its reference delay"),
              std::string::npos);
}

// d_setup: 87 transients over 4 kit points in 4 states (2 states in 2
// histories) is 5.4 a point and state, 103 over the 5 added points 5.2; the
// CPU time is 6.5 + 6.0 + 5.5 + 5.5 = 23.5 s. g_pulse fall: 36 over 3 kit
// points and 34 over 4 added points in 2 states, 6.0 and 4.25
TEST(ConstraintsReport, OverviewMatchesHandCalculation)
{
    const auto& text = report();
    EXPECT_NE(text.find("| cell_a | d_setup rise_constraint | yes | 3 x 2 | 2 | 2 of 2 | 190 | 5.4, 5.2 | 2 | 24 |\n"),
              std::string::npos);
    EXPECT_NE(text.find("| cell_a | d_hold rise_constraint | left out, misses by -4.0 ps | 2 x 2 | 3 | 0 of 1 | 50 | "
                        "10.0, 10.0 | 1 | 7 |\n"),
              std::string::npos);
    EXPECT_NE(text.find("| cell_a | g_pulse fall_constraint | yes | 4 | 2 | 3 of 3 | 160 | 6.0, 4.2 | 3 | 40 |\n"),
              std::string::npos);
    EXPECT_NE(text.find("The run cache served every deck of 2 side states, whose CPU time counts zero; a table "
                        "served whole is marked cached."),
              std::string::npos);
    EXPECT_NE(text.find("### 2.3 g_pulse rise_constraint"), std::string::npos);
}

// A table whose every state came from the run cache has no CPU time of the
// run, and the overview says so rather than giving 0
TEST(ConstraintsReport, TableServedWholeByTheCacheIsMarkedCached)
{
    auto cell = cell_a();
    for (auto& table : cell.tables)
        if (table.constraint == "d_hold")
            for (auto& state : table.states)
                state.cached = true;
    const auto text = constraints_report({cell}, kit(), {}, "make constraints-report", "abc1234");
    EXPECT_NE(text.find("| cell_a | d_hold rise_constraint | left out, misses by -4.0 ps | 2 x 2 | 3 | 0 of 1 | 50 | "
                        "10.0, 10.0 | 1 | cached |\n"),
              std::string::npos);
    // d_setup keeps one state simulated, so its CPU time stands
    EXPECT_NE(text.find("| cell_a | d_setup rise_constraint | yes | 3 x 2 | 2 | 2 of 2 | 190 | 5.4, 5.2 | 2 | 24 |\n"),
              std::string::npos);
}

TEST(ConstraintsReport, RecheckBodiesNestUnderTheirSections)
{
    const auto& text = report();
    EXPECT_NE(text.find("## 3 Recheck in CI\n"), std::string::npos);
    EXPECT_NE(text.find("Written by `make check` at commit 0123abc."), std::string::npos);
    EXPECT_NE(text.find("### 3.1 cell_a\n"), std::string::npos);
    EXPECT_NE(text.find("### 3.2 Summary\n"), std::string::npos);
    EXPECT_EQ(text.find("# Constraint recheck"), std::string::npos);
    EXPECT_NE(text.find("## 4 Full recheck\n\nThe full recheck (`make check-full`) was not run for this report: "
                        "build/checks/constraints-full.md does not exist.\n"),
              std::string::npos);
}

TEST(ConstraintsReport, RecheckReportWithoutTitleOrBodyFails)
{
    EXPECT_FALSE(recheck_body(cases + "/no_such.md"));
    EXPECT_THROW(recheck_body(cases + "/untitled.md"), ReportError);
    EXPECT_THROW(recheck_body(cases + "/empty_body.md"), ReportError);
}

TEST(ConstraintsReport, MissingCheckReportFailsWithoutTheFlag)
{
    const auto folder = temporary_folder("missing");
    const auto options = options_in(folder);
    std::ostringstream out, err;
    EXPECT_EQ(run_constraints_report(options, out, err), 1);
    EXPECT_NE(err.str().find("constraints-full.md does not exist"), std::string::npos);
    EXPECT_NE(file_text(options.out).find("The full recheck (`make check-full`) was not run for this report"),
              std::string::npos);

    // the flag for the other report does not cover it
    auto other = options;
    other.allow_missing = {"check"};
    EXPECT_EQ(run_constraints_report(other, out, err), 1);
}

TEST(ConstraintsReport, MissingCheckReportIsSaidPlainlyWithTheFlag)
{
    const auto folder = temporary_folder("allowed");
    auto options = options_in(folder);
    options.allow_missing = {"check-full"};
    std::ostringstream out, err;
    EXPECT_EQ(run_constraints_report(options, out, err), 0) << err.str();
    const auto text = file_text(options.out);
    EXPECT_NE(text.find("## 4 Full recheck\n\nThe full recheck (`make check-full`) was not run for this report: " +
                        options.check_full + " does not exist.\n"),
              std::string::npos);
    EXPECT_NE(text.find("### 3.2 Summary"), std::string::npos);

    // the CI recheck stays required
    options.check = folder + "/constraints.md.missing";
    EXPECT_EQ(run_constraints_report(options, out, err), 1);
    EXPECT_NE(file_text(options.out).find("The recheck in CI (`make check`) was not run for this report"),
              std::string::npos);
}

TEST(ConstraintsReport, GarbledResultsReplaceTheReportWithTheError)
{
    const auto folder = temporary_folder("garbled");
    auto options = options_in(folder);
    options.allow_missing = {"check-full"};
    std::ofstream(options.out) << "an old report\n";
    options.results.push_back(cases + "/garbled.json");
    std::ostringstream out, err;
    EXPECT_EQ(run_constraints_report(options, out, err), 1);
    const auto text = file_text(options.out);
    EXPECT_EQ(text.find("an old report"), std::string::npos);
    EXPECT_NE(text.find("The report stopped: "), std::string::npos);
    EXPECT_NE(text.find("garbled.json"), std::string::npos);
}

// A point searched after the first round of a table that dropped a history
// ran in the kept history's states alone, so its transients are shared
// among those states and not among every state of the table.
TEST(ConstraintsReport, AddedPointsOfADroppedHistoryCountTheKeptStatesAlone)
{
    auto table = table_of("d_setup", "rise_constraint");
    ASSERT_EQ(table.states.size(), 4u);     // two states, each in both histories
    ASSERT_GE(table.points.size(), 2u);
    table.points.resize(2);
    table.points[0].round = 0;
    table.points[0].role = constraints::PointRole::grid;
    table.points[0].transients = 20;
    table.points[1].round = 1;
    table.points[1].role = constraints::PointRole::grid;
    table.points[1].transients = 6;

    const auto counts = [&] { return constraint_table_text("cell_a", table, cell_a().tables, &kit(), "###", true); };
    EXPECT_NE(counts().find("1 of the kit grid at 5.0 transients a point and state, 1 added or searched for a miss "
                            "at 1.5)"),
              std::string::npos);
    table.dropped = constraints::HistoryDrop{"changed", 2.0, "pushout at related 0.01 ns, constrained 0.01 ns"};
    EXPECT_NE(counts().find("1 of the kit grid at 5.0 transients a point and state, 1 added or searched for a miss "
                            "at 3.0)"),
              std::string::npos);
}
