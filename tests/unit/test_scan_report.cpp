// ---------------------------------------------------------------------------
// test_scan_report.cpp  SCE comparison and history spreads in both reports
// ---------------------------------------------------------------------------
#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "liberty/liberty.h"
#include "report/cell_report.h"
#include "report/constraints_report.h"

using namespace nodelle;
namespace fs = std::filesystem;

namespace {

// ---------------------------------------------------------------------------
// the made-up scan cell
// ---------------------------------------------------------------------------
// cell_s (tests/cases/report/cell_s, written by its make_tt.py) has D, SCD and
// SCE setup and hold against CLK on a 2 by 2 grid, slews 0.01 and 0.5 ns.
// Its kit indexes hold tables constrained slew first. Pushout, ps, the larger
// of rise and fall at [related][constrained]:
//
//   setup  SCE {{108, 143}, {167, 215}}  D {{61, 121}, {126, 188}}  SCD {{131, 158}, {175, 224}}
//   kit    SCE {{160, 250}, {170, 290}}  D {{135, 241}, {166, 278}} SCD {{125, 220}, {140, 255}}
//   hold   SCE {{-28, -12}, {-41, -19}}  D {{-52, -33}, {-68, -46}} SCD {{-18, 7}, {-35, -6}}
//   kit    SCE {{-40, -18}, {-58, -35}}  D {{-50, -27}, {-70, -45}} SCD {{-22, -5}, {-42, -12}}
const std::string folder = std::string(NODELLE_SOURCE_DIR) + "/tests/cases/report/cell_s";

std::string file_text(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

const std::vector<constraints::ConstraintTable>& scan_cell()
{
    static const auto cell = load_cell_constraints(folder + "/tt.json", 1e-9);
    return cell.tables;
}

const liberty::Group& scan_kit()
{
    static const auto library = liberty::parse_file(folder + "/kit.lib");
    return library;
}

constraints::ConstraintTable& table_in(std::vector<constraints::ConstraintTable>& tables,
                                       const std::string& constraint, const std::string& table)
{
    for (auto& item : tables)
        if (item.constraint == constraint && item.table == table)
            return item;
    throw std::runtime_error("no table " + constraint + " " + table);
}

std::vector<constraints::ConstraintTable> without(std::vector<constraints::ConstraintTable> tables,
                                                  const std::string& constraint, const std::string& table)
{
    tables.erase(std::remove_if(tables.begin(), tables.end(),
                                [&](const auto& item) { return item.constraint == constraint && item.table == table; }),
                 tables.end());
    return tables;
}

std::string findings(const std::vector<constraints::ConstraintTable>& tables,
                     const liberty::Group* kit = &scan_kit())
{
    return cell_findings_text("cell_s", tables, kit);
}

std::string error_of(const std::vector<constraints::ConstraintTable>& tables, const liberty::Group& kit)
{
    try {
        findings(tables, &kit);
    } catch (const ReportError& error) {
        return error.what();
    }
    return "(no error)";
}

// The kit's text from the block of one table of a pin's timing group on
std::size_t block_of(const std::string& text, const std::string& pin, const std::string& timing_type,
                     const std::string& table)
{
    const auto at = text.find(table, text.find("timing_type : " + timing_type, text.find("pin (" + pin + ")")));
    if (at == std::string::npos)
        throw std::runtime_error("no kit block " + pin + " " + timing_type + " " + table);
    return at;
}

liberty::Group kit_without(const std::string& pin, const std::string& timing_type, const std::string& table)
{
    auto text = file_text(folder + "/kit.lib");
    const auto start = block_of(text, pin, timing_type, table);
    const std::string close = "                }\n";
    const auto end = text.find(close, start) + close.size();
    text.erase(start, end - start);
    return liberty::parse(text, "kit without " + pin + " " + timing_type + " " + table);
}

// The kit with one index line of a table moved
liberty::Group kit_moved(const std::string& pin, const std::string& timing_type, const std::string& table,
                         const std::string& index, const std::string& values)
{
    auto text = file_text(folder + "/kit.lib");
    const auto old_line = index + " (\"0.01, 0.5\")";
    const auto line = text.find(old_line, block_of(text, pin, timing_type, table));
    text.replace(line, old_line.size(), index + " (\"" + values + "\")");
    return liberty::parse(text, "kit with a moved index");
}

CellResult cell_result(const std::vector<constraints::ConstraintTable>& tables)
{
    CellResult result;
    result.description.name = "cell_s";
    result.constraints = tables;
    return result;
}

const std::string setup_header =
    "| Related (ns) | Constrained (ns) | SCE (ps) | D (ps) | SCD (ps) | SCE minus D (ps) | SCE minus SCD (ps) | Kit "
    "SCE (ps) | Kit D (ps) | Kit SCD (ps) | Kit SCE minus D (ps) | Kit SCE minus SCD (ps) |\n"
    "|---|---|---|---|---|---|---|---|---|---|---|---|\n";

}  // namespace

// ---------------------------------------------------------------------------
// SCE against the other pins
// ---------------------------------------------------------------------------
TEST(ScanReport, SetupTableGivesEveryKitGridPoint)
{
    const auto text = findings(scan_cell());
    EXPECT_NE(text.find("\nSCE setup and the other setups against CLK at each kit grid point are given below, each "
                        "value the larger of the rise and fall tables, simulated (pushout) and in the kit, with SCE "
                        "minus each other pin.\n\n" +
                        setup_header +
                        "| 0.01 | 0.01 | 108.0 | 61.0 | 131.0 | 47.0 | -23.0 | 160.0 | 135.0 | 125.0 | 25.0 | 35.0 |\n"
                        "| 0.01 | 0.5 | 143.0 | 121.0 | 158.0 | 22.0 | -15.0 | 250.0 | 241.0 | 220.0 | 9.0 | 30.0 |\n"
                        "| 0.5 | 0.01 | 167.0 | 126.0 | 175.0 | 41.0 | -8.0 | 170.0 | 166.0 | 140.0 | 4.0 | 30.0 |\n"
                        "| 0.5 | 0.5 | 215.0 | 188.0 | 224.0 | 27.0 | -9.0 | 290.0 | 278.0 | 255.0 | 12.0 | 35.0 |\n"),
              std::string::npos)
        << text;
}

TEST(ScanReport, HoldTableGivesEveryKitGridPoint)
{
    const auto text = findings(scan_cell());
    EXPECT_NE(text.find("\nSCE hold and the other holds against CLK at each kit grid point are given below, each "
                        "value the larger of the rise and fall tables, simulated (pushout) and in the kit, with SCE "
                        "minus each other pin.\n\n"
                        "| Related (ns) | Constrained (ns) | SCE (ps) | D (ps) | SCD (ps) | SCE minus D (ps) | SCE "
                        "minus SCD (ps) | Kit SCE (ps) | Kit D (ps) | Kit SCD (ps) | Kit SCE minus D (ps) | Kit SCE "
                        "minus SCD (ps) |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n"
                        "| 0.01 | 0.01 | -28.0 | -52.0 | -18.0 | 24.0 | -10.0 | -40.0 | -50.0 | -22.0 | 10.0 | -18.0 |\n"
                        "| 0.01 | 0.5 | -12.0 | -33.0 | 7.0 | 21.0 | -19.0 | -18.0 | -27.0 | -5.0 | 9.0 | -13.0 |\n"
                        "| 0.5 | 0.01 | -41.0 | -68.0 | -35.0 | 27.0 | -6.0 | -58.0 | -70.0 | -42.0 | 12.0 | -16.0 |\n"
                        "| 0.5 | 0.5 | -19.0 | -46.0 | -6.0 | 27.0 | -13.0 | -35.0 | -45.0 | -12.0 | 10.0 | -23.0 |\n"),
              std::string::npos)
        << text;
}

// At related 0.01 ns, constrained 0.01 ns, from make_tt.py and kit.lib: SCE
// setup pushout is rise 101 and fall 108 ps, D setup rise 61 (held, above
// changed 55) and fall 57, so SCE minus D is 108 - 61 = 47 ps. Rise alone
// would give 40 and fall alone 51. In the kit SCE is rise 150 and fall 160,
// D rise 135 and fall 130, so 160 - 135 = 25 ps. For hold at related 0.01 ns,
// constrained 0.5 ns the kit gives SCE max(-20, -18) and D max(-30, -27), so
// 9 ps; the kit's constrained-first axes read the wrong way round would give
// max(-60, -58) - max(-75, -70) = 12 ps.
TEST(ScanReport, SceMinusDMatchesHandCalculation)
{
    const double simulated = std::max(101.0, 108.0) - std::max(std::max(61.0, 55.0), 57.0);
    const double in_kit = std::max(150.0, 160.0) - std::max(135.0, 130.0);
    const double hold_in_kit = std::max(-20.0, -18.0) - std::max(-30.0, -27.0);
    const auto text = findings(scan_cell());
    EXPECT_NE(text.find(fmt::format("| 0.01 | 0.01 | 108.0 | 61.0 | 131.0 | {:.1f} | -23.0 | 160.0 | 135.0 | 125.0 | "
                                    "{:.1f} | 35.0 |\n",
                                    simulated, in_kit)),
              std::string::npos);
    EXPECT_NE(text.find(fmt::format("| 0.01 | 0.5 | -12.0 | -33.0 | 7.0 | 21.0 | -19.0 | -18.0 | -27.0 | -5.0 | {:.1f} "
                                    "| -13.0 |\n",
                                    hold_in_kit)),
              std::string::npos);
    EXPECT_DOUBLE_EQ(simulated, 47.0);
    EXPECT_DOUBLE_EQ(in_kit, 25.0);
    EXPECT_DOUBLE_EQ(hold_in_kit, 9.0);
}

TEST(ScanReport, SummaryGivesLeastAndGreatestForSetupAndHold)
{
    const auto text = findings(scan_cell());
    EXPECT_NE(text.find("\nSCE setup is compared with the cell's other setups against CLK at the 4 kit grid points, "
                        "each value the larger of the rise and fall tables there (pushout in the simulated cell), "
                        "and the middle point is related 0.01 ns, constrained 0.01 ns. In the simulated cell it lies "
                        "22.0 to 47.0 ps above D setup (47.0 ps at the middle point) and 8.0 to 23.0 ps below SCD "
                        "setup (23.0 ps). In the kit it lies 4.0 to 25.0 ps above D setup (25.0 ps) and 30.0 to 35.0 "
                        "ps above SCD setup (35.0 ps). The simulated values of sce_setup rise_constraint are its "
                        "searched values, as the table is left out of the library. The simulated values of every "
                        "compared table were read from the committed results and not searched in this run.\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("\nSCE hold is compared with the cell's other holds against CLK at the 4 kit grid points, "
                        "each value the larger of the rise and fall tables there (pushout in the simulated cell), "
                        "and the middle point is related 0.01 ns, constrained 0.01 ns. In the simulated cell it lies "
                        "21.0 to 27.0 ps above D hold (24.0 ps at the middle point) and 6.0 to 19.0 ps below SCD hold "
                        "(10.0 ps). In the kit it lies 9.0 to 12.0 ps above D hold (10.0 ps) and 13.0 to 23.0 ps "
                        "below SCD hold (18.0 ps). The simulated values of every compared table were read from the "
                        "committed results and not searched in this run.\n"),
              std::string::npos)
        << text;
}

// A clock gate compares SCE with GATE alone
TEST(ScanReport, OnePinBesideSceGivesItsOwnColumns)
{
    auto tables = scan_cell();
    for (const char* constraint : {"scd_setup", "scd_hold"})
        for (const char* table : {"rise_constraint", "fall_constraint"})
            tables = without(tables, constraint, table);
    const auto text = findings(tables);
    EXPECT_NE(text.find("| Related (ns) | Constrained (ns) | SCE (ps) | D (ps) | SCE minus D (ps) | Kit SCE (ps) | "
                        "Kit D (ps) | Kit SCE minus D (ps) |\n|---|---|---|---|---|---|---|---|\n"
                        "| 0.01 | 0.01 | 108.0 | 61.0 | 47.0 | 160.0 | 135.0 | 25.0 |\n"),
              std::string::npos)
        << text;
    EXPECT_EQ(text.find("SCD"), std::string::npos);
}

TEST(ScanReport, WithoutKitGivesTheSimulatedColumnsAndSaysSo)
{
    const auto text = findings(scan_cell(), nullptr);
    EXPECT_NE(text.find("| Related (ns) | Constrained (ns) | SCE (ps) | D (ps) | SCD (ps) | SCE minus D (ps) | SCE "
                        "minus SCD (ps) |\n|---|---|---|---|---|---|---|\n"
                        "| 0.01 | 0.01 | 108.0 | 61.0 | 131.0 | 47.0 | -23.0 |\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("(10.0 ps). No kit library was read, so it is not compared in the kit."), std::string::npos);
    EXPECT_EQ(text.find("Kit "), std::string::npos);
}

TEST(ScanReport, SceWithoutHoldSaysSo)
{
    const auto tables = without(without(scan_cell(), "sce_hold", "rise_constraint"), "sce_hold", "fall_constraint");
    const auto text = findings(tables);
    EXPECT_NE(text.find("\nThe results hold no hold_rising table of SCE, so SCE hold is not compared.\n"),
              std::string::npos);
    EXPECT_NE(text.find(setup_header), std::string::npos);
}

// ---------------------------------------------------------------------------
// missing values
// ---------------------------------------------------------------------------
TEST(ScanReport, MissingTableFailsNamingCellAndTable)
{
    EXPECT_EQ(error_of(without(scan_cell(), "sce_hold", "fall_constraint"), scan_kit()),
              "cell_s sce_hold fall_constraint: no such table in the results, so SCE hold cannot be compared");
    EXPECT_EQ(error_of(without(scan_cell(), "d_hold", "rise_constraint"), scan_kit()),
              "cell_s d_hold rise_constraint: no such table in the results, so SCE hold cannot be compared");
}

TEST(ScanReport, MissingKitTableFailsNamingCellAndTable)
{
    EXPECT_EQ(error_of(scan_cell(), kit_without("SCD", "hold_rising", "fall_constraint")),
              "cell_s scd_hold fall_constraint: the kit has no fall_constraint table for hold_rising of SCD against "
              "CLK");
    EXPECT_EQ(error_of(scan_cell(), kit_without("SCE", "setup_rising", "rise_constraint")),
              "cell_s sce_setup rise_constraint: the kit has no rise_constraint table for setup_rising of SCE against "
              "CLK");
}

// The hold template indexes the constrained slew first, so index_2 is related
TEST(ScanReport, KitPointOffTheKitGridFailsNamingThePoint)
{
    EXPECT_EQ(error_of(scan_cell(), kit_moved("D", "hold_rising", "rise_constraint", "index_2", "0.01, 0.4")),
              "cell_s d_hold rise_constraint: the kit grid point at related 0.5 ns, constrained 0.01 ns is not on "
              "the kit table's grid");
    EXPECT_EQ(error_of(scan_cell(), kit_moved("SCD", "setup_rising", "fall_constraint", "index_2", "0.01, 0.4")),
              "cell_s scd_setup fall_constraint: the kit grid point at related 0.01 ns, constrained 0.5 ns is not on "
              "the kit table's grid");
}

TEST(ScanReport, SimulatedPointOffTheGridFailsNamingThePoint)
{
    auto tables = scan_cell();
    table_in(tables, "d_hold", "fall_constraint").related_index[1] = 0.6;
    EXPECT_EQ(error_of(tables, scan_kit()),
              "cell_s d_hold fall_constraint: the kit grid point at related 0.5 ns, constrained 0.01 ns is not on "
              "the table's grid");
}

TEST(ScanReport, MissingKitTableStopsTheConstraintsReport)
{
    const auto out = fs::path(testing::TempDir()) / "nodelle_scan_report";
    fs::remove_all(out);
    fs::create_directories(out);
    auto text = file_text(folder + "/kit.lib");
    const auto start = block_of(text, "SCD", "hold_rising", "fall_constraint");
    const std::string close = "                }\n";
    text.erase(start, text.find(close, start) + close.size() - start);
    std::ofstream((out / "kit.lib").string()) << text;

    ConstraintsReportOptions options;
    options.kit_liberty = (out / "kit.lib").string();
    options.check = std::string(NODELLE_SOURCE_DIR) + "/tests/cases/report/check.md";
    options.allow_missing = {"check-full"};
    options.check_full = (out / "constraints-full.md").string();
    options.out = (out / "constraints.md").string();
    options.results = {folder + "/tt.json"};
    std::ostringstream stdout_text, stderr_text;
    EXPECT_EQ(run_constraints_report(options, stdout_text, stderr_text), 1);
    EXPECT_NE(file_text(options.out).find("The report stopped: cell_s scd_hold fall_constraint: the kit has no "
                                          "fall_constraint table for hold_rising of SCD against CLK"),
              std::string::npos);
    const auto kit = kit_without("SCD", "hold_rising", "fall_constraint");
    EXPECT_THROW(cell_report(cell_result(scan_cell()), &kit, "make cells", "0123abc"), ReportError);
}

// ---------------------------------------------------------------------------
// history spread
// ---------------------------------------------------------------------------
// d_setup rise, held minus changed, ps: pass-fail {{3, -2}, {2, 6}}, pushout
// {{6, -7}, {-3, 5}}. d_hold rise: pass-fail {{-9, 2}, {2, -3}}, pushout
// {{6, -4}, {-3, 4}}. So held is larger where pass-fail spreads most on
// d_setup and pushout on d_hold, and changed in the other two.
TEST(ScanReport, SpreadTakesTheLargerInBothOrders)
{
    const auto text = findings(scan_cell());
    EXPECT_NE(text.find("| d_setup rise_constraint | held and changed | 6.0 | related 0.5, constrained 0.5 | -7.0 | "
                        "related 0.01, constrained 0.5 |\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| d_hold rise_constraint | held and changed | -9.0 | related 0.01, constrained 0.01 | 6.0 | "
                        "related 0.01, constrained 0.01 |\n"),
              std::string::npos);

    // the same table with its histories swapped
    auto tables = scan_cell();
    auto swapped = table_in(tables, "d_setup", "rise_constraint");
    for (auto* by_history : {&swapped.history_pass_fail, &swapped.history_pushout})
        std::swap((*by_history)["held"], (*by_history)["changed"]);
    for (auto* grid : {&swapped.pass_fail, &swapped.pushout})
        for (auto& row : *grid)
            for (auto& value : row)
                value.history = value.history == "held" ? "changed" : "held";
    EXPECT_NE(history_spread_summary({swapped}).find("| d_setup rise_constraint | held and changed | -6.0 | related "
                                                     "0.5, constrained 0.5 | 7.0 | related 0.01, constrained 0.5 |\n"),
              std::string::npos);
}

TEST(ScanReport, OneHistoryTablesSaySoPlainly)
{
    const auto text = findings(scan_cell());
    EXPECT_NE(text.find("| d_setup fall_constraint | held only, changed not searched | no spread | none | no spread "
                        "| none |\n"),
              std::string::npos);
    EXPECT_NE(text.find("| sce_hold fall_constraint | changed only, held not searched | no spread | none | no spread "
                        "| none |\n"),
              std::string::npos);
    EXPECT_NE(text.find("\nThe values of every table above were read from the committed results and not searched in "
                        "this run.\n"),
              std::string::npos);
}

// Every point 0.04 ps apart takes no side; 0.06 ps apart gives the first point
TEST(ScanReport, SpreadWithinHalfTheDigitSaysSo)
{
    auto spread_row = [](double apart) {
        auto tables = scan_cell();
        auto& table = table_in(tables, "d_setup", "rise_constraint");
        for (auto* by_history : {&table.history_pass_fail, &table.history_pushout}) {
            auto& changed = (*by_history)["changed"];
            changed = (*by_history)["held"];
            for (auto& row : changed)
                for (auto& value : row)
                    value += apart * 1e-3;
        }
        for (auto* grid : {&table.pass_fail, &table.pushout})
            for (std::size_t i = 0; i < grid->size(); ++i)
                for (std::size_t j = 0; j < (*grid)[i].size(); ++j) {
                    auto& by_history = grid == &table.pass_fail ? table.history_pass_fail : table.history_pushout;
                    (*grid)[i][j].value = by_history["changed"][i][j];
                    (*grid)[i][j].history = "changed";
                }
        const auto text = history_spread_summary({table});
        const auto at = text.find("| d_setup rise_constraint");
        return text.substr(at, text.find('\n', at) + 1 - at);
    };
    EXPECT_EQ(spread_row(0.04), "| d_setup rise_constraint | held and changed | 0.0 | every point within 0.05 ps | "
                                "0.0 | every point within 0.05 ps |\n");
    EXPECT_EQ(spread_row(0.06), "| d_setup rise_constraint | held and changed | -0.1 | related 0.01, constrained "
                                "0.01 | -0.1 | related 0.01, constrained 0.01 |\n");
}

// ---------------------------------------------------------------------------
// both reports
// ---------------------------------------------------------------------------
TEST(ScanReport, BothReportsCarryTheSameFindings)
{
    const auto text = findings(scan_cell());
    CellConstraints cell;
    cell.cell = "cell_s";
    cell.source = "cell_s tt.json";
    cell.tables = scan_cell();
    const auto report = constraints_report({cell}, scan_kit(), {}, "make constraints-report", "abc1234");
    EXPECT_NE(report.find("\n## 2 cell_s\n"), std::string::npos);
    EXPECT_NE(report.find(text), std::string::npos);

    const auto cell_text = cell_report(cell_result(scan_cell()), &scan_kit(), "make cells", "0123abc");
    EXPECT_NE(cell_text.find("comparison only.\n" + text + "\n### d_setup rise_constraint\n"), std::string::npos)
        << cell_text;
}
