// ---------------------------------------------------------------------------
// test_recheck_rc_gate.cpp  recheck of a closed-form clock gate in ngspice
// ---------------------------------------------------------------------------
#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

#include <unistd.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"
#include "rc_charge.h"

#include "recheck/recheck.h"

using namespace nodelle;
namespace fs = std::filesystem;

namespace {

using probe::cases;

constexpr double line_delay = 50e-12;        // CLK to c2, so D_ref
constexpr double hold_delay = 150e-12;       // CLK to c3, after which n holds

using probe::charge;
using probe::solve;

// Setup of D rising against CLK, in ns, from straight ramps of slew / 0.6.
// Pass-fail: n reaches 0.9 vdd by t_r + 150 ps, where it starts to hold, and
// Q = n c2 / vdd then reaches it before the CLK fall starts at t_r + 150 ps +
// R_r / 2. Pushout adds Q's 50% crossing by t_r + 1.1 D_ref, where c2 is
// (0.5 + 0.1 D_ref / R_r) of the swing.
struct Boundary {
    double pass_fail;
    double pushout;
};

Boundary closed_form(double related_slew, double constrained_slew)
{
    const double related_ramp = related_slew * 1e-9 / 0.6;
    const double ramp = constrained_slew * 1e-9 / 0.6;
    const double pass_fail = solve(0.9, ramp) - ramp / 2 - hold_delay;
    const double c2 = std::min(1.0, 0.5 + 0.1 * line_delay / related_ramp);
    const double in_time = solve(0.5 / c2, ramp) - ramp / 2 - 1.1 * line_delay;
    return {pass_fail * 1e9, std::max(pass_fail, in_time) * 1e9};
}

std::string row(const std::vector<double>& values)
{
    return fmt::format("\"{:.9f}, {:.9f}, {:.9f}\"", values[0], values[1], values[2]);
}

// 3 by 3 tables on 0.01, 0.5, 1.5 ns whose two check points hold the closed
// form: the grid point (0.01, 1.5) and the off-grid point (0.8, 1.2), which
// lies inside the corners [1..2][1..2]
struct Written {
    std::vector<std::vector<double>> pass_fail;
    std::vector<std::vector<double>> pushout;
};

Written written_tables(double shift)
{
    const auto grid = closed_form(0.01, 1.5);
    const auto off = closed_form(0.8, 1.2);
    Written written;
    written.pass_fail = {{0.3, 0.4, grid.pass_fail},
                         {0.2, off.pass_fail, off.pass_fail},
                         {0.1, off.pass_fail, off.pass_fail}};
    written.pushout = {{0.3, 0.4, grid.pushout}, {0.2, off.pushout, off.pushout}, {0.1, off.pushout, off.pushout}};
    for (auto* table : {&written.pass_fail, &written.pushout})
        for (auto& line : *table)
            for (auto& value : line)
                value += shift;
    return written;
}

void write_text(const fs::path& path, const std::string& text)
{
    std::ofstream stream(path);
    stream << text;
}

// Only the setup rise table has a closed form, so the description keeps that
// table alone. A table left out leaves the Liberty and keeps its searched
// values in the results.
RecheckCell written_cell(const fs::path& folder, double shift, bool left_out = false,
                         const std::vector<std::string>& histories = {history_held, history_changed})
{
    const auto tables = written_tables(shift);
    fs::create_directories(folder);
    const auto timing = fmt::format(R"(
        pin ("D") {{
            direction : input ;
            timing () {{
                related_pin : "CLK" ;
                timing_type : setup_rising ;
                rise_constraint ("vio_3_3") {{
                    index_1 ("0.01, 0.5, 1.5") ;
                    index_2 ("0.01, 0.5, 1.5") ;
                    values ({}, {}, {}) ;
                }}
            }}
        }})",
                                    row(tables.pushout[0]), row(tables.pushout[1]), row(tables.pushout[2]));
    write_text(folder / "tt.lib", fmt::format(R"(library ("rc_gate_test") {{
    lu_table_template ("vio_3_3") {{
        variable_1 : related_pin_transition ;
        variable_2 : constrained_pin_transition ;
        index_1 ("1, 2, 3") ;
        index_2 ("1, 2, 3") ;
    }}
    cell ("rc_gate") {{{}
    }}
}}
)",
                                              left_out ? "" : timing));

    nlohmann::json results;
    results["constraints"] = {{{"name", "d_setup"},
                               {"pin", "D"},
                               {"related_pin", "CLK"},
                               {"timing_type", "setup_rising"},
                               {"tables",
                                {{{"table", "rise_constraint"},
                                  {"written", !left_out},
                                  {"reason", left_out ? "misses the interpolated value" : ""},
                                  {"histories", histories},
                                  {"related_index", {0.01, 0.5, 1.5}},
                                  {"constrained_index", {0.01, 0.5, 1.5}},
                                  {"pass_fail", tables.pass_fail},
                                  {"pushout", tables.pushout}}}}}};
    write_text(folder / "tt.json", results.dump(2));

    RecheckCell cell;
    cell.description = load_description(cases + "/rc_gate.toml");
    auto& constraints = cell.description.constraints;
    constraints.erase(std::remove_if(constraints.begin(), constraints.end(),
                                     [](const ConstraintDescription& constraint) { return constraint.name != "d_setup"; }),
                      constraints.end());
    auto& states = constraints.at(0).states;
    states.erase(std::remove_if(states.begin(), states.end(),
                                [](const ConstraintState& state) { return state.table != "rise_constraint"; }),
                 states.end());
    cell.setting = probe::setting();
    cell.setting.netlist = cases + "/rc_gate.spice";
    cell.ports = {"CLK", "D", "VGND", "VPWR", "Q"};
    cell.liberty_path = (folder / "tt.lib").string();
    cell.results_path = (folder / "tt.json").string();
    return cell;
}

struct Folder {
    Folder() : path(fs::temp_directory_path() / ("nodelle_recheck_" + std::to_string(::getpid()))) {}
    ~Folder() { fs::remove_all(path); }
    fs::path path;
};

}  // namespace

// 20 probes a run: two points of one table in one state and both
// histories, a reference and v + 3, v - 3 ps in both columns. The changed
// history's D edge before the probe has decayed from n long before the 1.2
// and 1.5 ns data ramps end, so the held closed form holds in both.
TEST(RecheckRcGate, ClosedFormTableHoldsAndAShiftedOneMisses)
{
    const Folder folder;
    const auto corner = probe::corner();
    const RunCache cache((folder.path / "cache").string(), "rc_gate");
    Runner runner((folder.path / "runs").string(), 1, nullptr);

    auto cell = written_cell(folder.path / "exact", 0.0);
    cell.cache = &cache;
    const auto start = std::chrono::steady_clock::now();
    const auto summary = recheck_constraints({cell}, corner, runner, "test", "none");
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << fmt::format("rc_gate recheck: 20 probes in {:.2f} s\n", seconds);
    EXPECT_EQ(summary.tables, 1u);
    EXPECT_EQ(summary.misses, 0u) << summary.report;
    EXPECT_NE(summary.report.find(fmt::format("| d_setup | rise_constraint | written | 0.01, 0.5, 1.5 | 0.01, 0.5, 1.5 "
                                              "| 1 grid, 1 off-grid | 2 | 1 | held, changed | 0 | {} | {} |",
                                              cell.results_path, cell.liberty_path)),
              std::string::npos)
        << summary.report;
    EXPECT_EQ(runner.simulated(), 1u);
    EXPECT_NE(summary.report.find("\n\nThe cell's 20 probes ran in one deck, so the models were loaded once.\n\n"),
              std::string::npos)
        << summary.report;
    EXPECT_NE(summary.report.find("\nThe probes ran in 1 deck, of which 1 was simulated, each with one load of the "
                                  "models, and 0 read from the run cache.\n"),
              std::string::npos)
        << summary.report;

    // unchanged inputs come from the cache
    const auto again = recheck_constraints({cell}, corner, runner, "test", "none");
    EXPECT_EQ(runner.simulated(), 1u);
    EXPECT_EQ(runner.cached(), 1u);
    EXPECT_EQ(again.misses, 0u);
    EXPECT_NE(again.report.find("The probes ran in 1 deck, of which 0 were simulated, each with one load of the "
                                "models, and 1 read from the run cache."),
              std::string::npos)
        << again.report;

    // 10 ps late: v - 3 ps passes in the only state and both histories, in both columns at both points
    auto shifted = written_cell(folder.path / "shifted", 0.010);
    shifted.cache = &cache;
    const auto missed = recheck_constraints({shifted}, corner, runner, "test", "none");
    EXPECT_EQ(missed.misses, 4u) << missed.report;
    const auto grid = closed_form(0.01, 1.5);
    const auto expected = fmt::format(
        "rc_gate d_setup rise_constraint pass-fail grid point (0.01, 1.5 ns): v = {:.3f} ps, v - 3 ps passes in "
        "every state and history ('enable' (held), 'enable' (changed))",
        (grid.pass_fail + 0.010) * 1e3);
    ASSERT_FALSE(missed.miss_lines.empty());
    EXPECT_EQ(missed.miss_lines.front(), expected);

    // the command's form: report file and stdout, misses on stderr, non-zero
    std::ostringstream out;
    std::ostringstream err;
    const auto report = folder.path / "checks" / "constraints.md";
    EXPECT_EQ(run_recheck({shifted}, corner, runner, "nodelle recheck", "abc1234", report.string(), out, err), 1);
    EXPECT_EQ(out.str().rfind("# Constraint recheck\n\nWritten by `nodelle recheck` at commit abc1234.", 0), 0u);
    EXPECT_EQ(read_text(report.string()), out.str());
    EXPECT_NE(err.str().find("miss: " + expected + "\n"), std::string::npos);
}

TEST(RecheckRcGate, MissingResultsFailTheRunAndReplaceTheReport)
{
    const Folder folder;
    Runner runner((folder.path / "runs").string(), 1, nullptr);
    auto cell = written_cell(folder.path / "cell", 0.0);
    cell.results_path = (folder.path / "cell" / "missing.json").string();
    const auto report = folder.path / "constraints.md";
    write_text(report, "an old report");

    std::ostringstream out;
    std::ostringstream err;
    EXPECT_EQ(run_recheck({cell}, probe::corner(), runner, "test", "none", report.string(), out, err), 1);
    EXPECT_NE(err.str().find("cannot open " + cell.results_path), std::string::npos);
    EXPECT_NE(read_text(report.string()).find("The recheck stopped: cannot open"), std::string::npos);
    EXPECT_EQ(runner.simulated(), 0u);
}

// 5 probes: the closed-form table left out is probed at its grid point of the
// first related and the last constrained slew alone, in the held history
// alone, with both columns from the results; 6 ps early, v + 3 ps fails in
// its only state
TEST(RecheckRcGate, LeftOutTableIsProbedOnItsGridFromTheResults)
{
    const Folder folder;
    Runner runner((folder.path / "runs").string(), 1, nullptr);
    const auto grid = closed_form(0.01, 1.5);

    const auto exact = written_cell(folder.path / "exact", 0.0, true, {history_held});
    const auto summary = recheck_constraints({exact}, probe::corner(), runner, "test", "none");
    EXPECT_EQ(summary.misses, 0u) << summary.report;
    EXPECT_EQ(summary.tables, 1u);
    EXPECT_EQ(summary.left_out_tables, 1u);
    EXPECT_EQ(summary.points, 1u);
    EXPECT_EQ(summary.left_out_points, 1u);
    EXPECT_NE(summary.report.find(fmt::format("| d_setup | rise_constraint | left out | 0.01, 0.5, 1.5 | 0.01, 0.5, 1.5 "
                                              "| 1 grid | 1 | 1 | held | 0 | {} | {} |",
                                              exact.results_path, exact.results_path)),
              std::string::npos)
        << summary.report;
    EXPECT_NE(summary.report.find(fmt::format("| d_setup | rise_constraint | grid | 0.01 | 1.5 | pushout | {:.3f} |",
                                              grid.pushout * 1e3)),
              std::string::npos)
        << summary.report;
    EXPECT_NE(summary.report.find("| d_setup | rise_constraint | misses the interpolated value |"), std::string::npos)
        << summary.report;

    const auto early = written_cell(folder.path / "early", -0.006, true, {history_held});
    const auto missed = recheck_constraints({early}, probe::corner(), runner, "test", "none");
    const std::vector<std::string> expected = {
        fmt::format("rc_gate d_setup rise_constraint pass-fail grid point (0.01, 1.5 ns): v = {:.3f} ps, v + 3 ps "
                    "fails in state 'enable' (held)",
                    (grid.pass_fail - 0.006) * 1e3),
        fmt::format("rc_gate d_setup rise_constraint pushout grid point (0.01, 1.5 ns): v = {:.3f} ps, v + 3 ps fails "
                    "in state 'enable' (held)",
                    (grid.pushout - 0.006) * 1e3)};
    EXPECT_EQ(missed.miss_lines, expected) << missed.report;
    EXPECT_EQ(missed.left_out_misses, 2u);
    EXPECT_EQ(runner.simulated(), 2u);
}
