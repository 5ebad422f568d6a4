// ---------------------------------------------------------------------------
// test_recheck_pulse_rc_gate.cpp  pulse width recheck of rc_gate in ngspice
// ---------------------------------------------------------------------------
#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <optional>
#include <sstream>

#include <unistd.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"

#include "recheck/recheck.h"

using namespace nodelle;
namespace fs = std::filesystem;

namespace {

using probe::cases;

// rc_gate.spice: n charges from D through 10 kohm and the 1 ohm switch into
// 10 fF while CLK 150 ps late is below half the supply, and Q = n c2 / vdd
// with c2 CLK 50 ps late
constexpr double vdd = 1.8;
constexpr double tau = 10001 * 10e-15;
constexpr double switch_delay = 150e-12;
constexpr double line_delay = 50e-12;

// the recheck's placement rules, restated
constexpr double side_ramp = 0.05e-9 / 0.6;
constexpr double gap = 100e-12;
constexpr double estimate = 0.6e-9;

double ramp_of(double slew) { return slew * 1e-9 / 0.6; }

// A CLK pulse by the runt rule, times from its closing 50% crossing; the
// return edge, where there is one, has its 50% crossing at `back`
struct Pulse {
    double width = 0.0;
    double ramp = 0.0;
    bool high = true;
    std::optional<double> back;

    double at(double t) const
    {
        const double rest = high ? 0.0 : vdd;
        const double swing = high ? vdd : -vdd;
        const double opening = -width;
        double share = 0.0;
        if (width >= ramp) {
            share = std::clamp(std::min((t - opening) / ramp + 0.5, 0.5 - t / ramp), 0.0, 1.0);
        } else {
            const double apex = opening + width / 2;
            share = t <= apex ? std::max(0.0, (t - opening) / ramp + 0.5) : std::max(0.0, 0.5 - t / ramp);
        }
        if (back)
            share = std::max(share, std::clamp((t - *back) / ramp + 0.5, 0.0, 1.0));
        return rest + share * swing;
    }
};

// n across the pulse: it moves toward `target` with tau while CLK 150 ps late is low
double node(const Pulse& pulse, double start, double target, double t)
{
    const double on = -pulse.width + switch_delay;
    const double span = std::clamp(t - on, 0.0, pulse.width);
    return target + (start - target) * std::exp(-span / tau);
}

// the first time from `from` at which rising q reaches `level`
double first_reach(const std::function<double(double)>& q, double level, double from)
{
    double t = from;
    while (q(t) < level) {
        t += 0.05e-12;
        if (t > from + 10e-9)
            throw std::runtime_error("q never reaches the level");
    }
    double low = t - 0.05e-12;
    double high = t;
    for (int step = 0; step < 60; ++step) {
        const double middle = 0.5 * (low + high);
        (q(middle) < level ? low : high) = middle;
    }
    return high;
}

// the least width that passes, between 1 ps and 3 ns
double boundary(const std::function<bool(double)>& passes)
{
    double low = 1e-12;
    double high = 3e-9;
    if (passes(low) || !passes(high))
        throw std::runtime_error("no boundary between 1 ps and 3 ns");
    for (int step = 0; step < 60; ++step) {
        const double middle = 0.5 * (low + high);
        (passes(middle) ? high : low) = middle;
    }
    return high;
}

struct Columns {
    double pass_fail = 0.0;
    double pushout = 0.0;
};

// D held 1: Q is CLK 50 ps late, so the top of the pulse must reach 90%
Columns high_pulse(double slew)
{
    return {0.8 * ramp_of(slew), 0.8 * ramp_of(slew)};
}

// D changed to 1 while CLK high: n starts from what the prelude's CLK low
// left, charges for the width, and Q follows c2 once CLK closes. The probes
// are placed with the reference's own delay.
Columns low_pulse(double slew)
{
    const double ramp = ramp_of(slew);
    auto delay = [&](double width, double placement) {
        const double start = vdd * std::exp(-(side_ramp + gap + placement) / tau);
        const Pulse clk{width, ramp, false, ramp + gap + placement};
        auto q = [&](double t) { return node(clk, start, vdd, t) * clk.at(t - line_delay) / vdd; };
        const double trigger_start = width >= ramp ? -ramp / 2 : -width / 2;
        return first_reach(q, 0.5 * vdd, trigger_start);
    };
    const double reference = delay(std::max(2e-9, 1.5 * ramp + estimate + gap), estimate);
    const double start = vdd * std::exp(-(side_ramp + gap + reference) / tau);
    auto held = [&](double width) { return vdd - (vdd - start) * std::exp(-width / tau); };

    Columns columns;
    columns.pass_fail = boundary([&](double width) { return held(width) >= 0.9 * vdd; });
    columns.pushout = boundary(
        [&](double width) { return held(width) >= 0.9 * vdd && delay(width, reference) <= 1.1 * reference; });
    return columns;
}

// D changed to 0 while CLK high: Q was high, n discharges for the width, and
// from t_r Q must end within 10% of ground with its glitch under 50% (10%).
Columns low_stand(double slew)
{
    const double ramp = ramp_of(slew);
    const double start = vdd * -std::expm1(-(side_ramp + gap + estimate) / tau);
    auto glitch = [&](double width) {
        const Pulse clk{width, ramp, false, std::nullopt};
        double top = 0.0;
        const double last = std::max(switch_delay, ramp / 2 + line_delay) + 1e-12;
        for (double t = 0.0; t <= last; t += 0.02e-12)
            top = std::max(top, node(clk, start, 0.0, t) * clk.at(t - line_delay) / vdd);
        return top;
    };
    auto final_value = [&](double width) { return start * std::exp(-width / tau); };

    Columns columns;
    columns.pass_fail =
        boundary([&](double width) { return final_value(width) <= 0.1 * vdd && glitch(width) < 0.5 * vdd; });
    columns.pushout =
        boundary([&](double width) { return final_value(width) <= 0.1 * vdd && glitch(width) < 0.1 * vdd; });
    return columns;
}

const std::vector<double> slews = {0.01, 0.1, 0.3};
constexpr double off_grid = 0.16;                  // 30% of the last interval

std::string list(const std::vector<double>& values)
{
    std::string text;
    for (const double value : values)
        text += fmt::format("{}{:.9f}", text.empty() ? "" : ", ", value);
    return text;
}

void write_text(const fs::path& path, const std::string& text)
{
    std::ofstream stream(path);
    stream << text;
}

// One one-axis table on 0.01, 0.1, 0.3 ns, in ns. A table left out is not in
// the Liberty, and the results keep its values.
struct TableValues {
    std::vector<double> pass_fail;
    std::vector<double> pushout;
    bool left_out = false;
};

struct Written {
    TableValues rise;
    TableValues fall;
};

RecheckCell written_cell(const fs::path& folder, const Written& tables)
{
    fs::create_directories(folder);
    std::string groups;
    for (const auto& [name, values] : {std::pair{"rise_constraint", tables.rise}, std::pair{"fall_constraint", tables.fall}})
        if (!values.left_out)
            groups += fmt::format(R"(
                {} ("pulse_template_3") {{
                    index_1 ("{}") ;
                    values ("{}") ;
                }})",
                                  name, list(slews), list(values.pushout));
    write_text(folder / "tt.lib", fmt::format(R"(library ("rc_gate_pulse_test") {{
    lu_table_template ("pulse_template_3") {{
        variable_1 : related_pin_transition ;
        index_1 ("1, 2, 3") ;
    }}
    cell ("rc_gate") {{
        pin ("CLK") {{
            direction : input ;
            timing () {{
                related_pin : "CLK" ;
                timing_type : min_pulse_width ;{}
            }}
        }}
    }}
}}
)",
                                              groups));

    auto entry = [&](const std::string& name, const TableValues& values) {
        return nlohmann::json{{"table", name},
                              {"written", !values.left_out},
                              {"reason", values.left_out ? "misses the interpolated value" : ""},
                              {"histories", {history_none}},
                              {"related_index", slews},
                              {"constrained_index", nlohmann::json::array()},
                              {"pass_fail", values.pass_fail},
                              {"pushout", values.pushout}};
    };
    nlohmann::json results;
    results["constraints"] = {{{"name", "clk_pulse"},
                               {"pin", "CLK"},
                               {"related_pin", "CLK"},
                               {"timing_type", "min_pulse_width"},
                               {"tables", {entry("fall_constraint", tables.fall), entry("rise_constraint", tables.rise)}}}};
    write_text(folder / "tt.json", results.dump(2));

    RecheckCell cell;
    cell.description = load_description(cases + "/rc_gate_pulse.toml");
    cell.setting = probe::setting();
    cell.setting.netlist = cases + "/rc_gate.spice";
    cell.ports = {"CLK", "D", "VGND", "VPWR", "Q"};
    cell.liberty_path = (folder / "tt.lib").string();
    cell.results_path = (folder / "tt.json").string();
    return cell;
}

// the rise table, (4/3) s, with `shift` ns added at the last slew
TableValues rise_table(double shift)
{
    TableValues table;
    for (const double slew : slews) {
        table.pass_fail.push_back(high_pulse(slew).pass_fail * 1e9);
        table.pushout.push_back(high_pulse(slew).pushout * 1e9);
    }
    table.pass_fail.back() += shift;
    table.pushout.back() += shift;
    return table;
}

// the fall table from the closed forms at `at`, one slew an index, moved by `shift` ns
TableValues fall_table(const std::vector<double>& at, double shift)
{
    TableValues table;
    for (const double slew : at) {
        table.pass_fail.push_back(std::max(low_pulse(slew).pass_fail, low_stand(slew).pass_fail) * 1e9 + shift);
        table.pushout.push_back(std::max(low_pulse(slew).pushout, low_stand(slew).pushout) * 1e9 + shift);
    }
    return table;
}

// The fall table holds the closed form at 0.01 and at 0.16 ns, over its flat
// last two slews
TableValues fall_at_check_points(double shift) { return fall_table({slews[0], off_grid, off_grid}, shift); }

struct Folder {
    Folder() : path(fs::temp_directory_path() / ("nodelle_recheck_pulse_" + std::to_string(::getpid()))) {}
    ~Folder() { fs::remove_all(path); }
    fs::path path;
};

}  // namespace

// The closed forms at the two CI points, for the record and against slips
TEST(RecheckPulseRcGate, ClosedFormsAtTheCheckPoints)
{
    // n from 0.175 V after a 233 ps prelude low: tau ln((1.8 - n0) / 0.18)
    const double start = vdd * std::exp(-(side_ramp + gap + line_delay) / tau);
    EXPECT_NEAR(low_pulse(0.01).pass_fail, tau * std::log((vdd - start) / (0.1 * vdd)), 0.01e-12);
    // n must discharge from nearly the rail to 10%: tau ln 10
    EXPECT_NEAR(low_stand(0.01).pass_fail, tau * std::log(10.0), 0.1e-12);
    for (const double slew : {0.01, off_grid})
        std::cout << fmt::format("rc_gate clk_pulse at {} ns: pulse {:.2f}/{:.2f} ps, stand {:.2f}/{:.2f} ps, "
                                 "high {:.2f} ps\n",
                                 slew, low_pulse(slew).pass_fail * 1e12, low_pulse(slew).pushout * 1e12,
                                 low_stand(slew).pass_fail * 1e12, low_stand(slew).pushout * 1e12,
                                 high_pulse(slew).pass_fail * 1e12);
    // the off-grid high pulse is a runt at v + 3 ps, and so is the low one
    EXPECT_LT(high_pulse(off_grid).pass_fail + 3e-12, ramp_of(off_grid));
    EXPECT_LT(std::max(low_pulse(off_grid).pass_fail, low_stand(off_grid).pass_fail) + 3e-12, ramp_of(off_grid));
}

// 30 probes a run: both tables at two points, a reference and v + 3, v - 3 ps
// in both columns for each of three states; a second run with the fall table moved
TEST(RecheckPulseRcGate, ClosedFormTablesHoldAtTheCheckPoints)
{
    const Folder folder;
    const RunCache cache((folder.path / "cache").string(), "rc_gate_pulse");
    Runner runner((folder.path / "runs").string(), 1, nullptr);

    const Written tables{rise_table(0.0), fall_at_check_points(0.0)};
    auto cell = written_cell(folder.path / "exact", tables);
    cell.cache = &cache;

    const auto start = std::chrono::steady_clock::now();
    const auto summary = recheck_constraints({cell}, probe::corner(), runner, "test", "none");
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << fmt::format("rc_gate pulse recheck: 30 probes in {:.2f} s\n", seconds);
    EXPECT_EQ(summary.tables, 2u);
    EXPECT_EQ(summary.points, 4u);
    EXPECT_EQ(summary.misses, 0u) << summary.report;
    EXPECT_EQ(runner.simulated(), 1u);
    EXPECT_NE(summary.report.find("| clk_pulse | rise_constraint | written | 0.01, 0.1, 0.3 | - | 1 grid, 1 off-grid | 2 "
                                  "| 1 | none | 0 |"),
              std::string::npos)
        << summary.report;
    EXPECT_NE(summary.report.find("| clk_pulse | fall_constraint | off-grid | 0.16 | - | pushout |"), std::string::npos)
        << summary.report;

    // the fall table 6 ps early: v + 3 ps fails in the state that sets it
    const Written early{rise_table(0.0), fall_at_check_points(-0.006)};
    auto shifted = written_cell(folder.path / "early", early);
    shifted.cache = &cache;
    const auto missed = recheck_constraints({shifted}, probe::corner(), runner, "test", "none");
    EXPECT_EQ(missed.misses, 4u) << missed.report;
    const std::vector<std::string> expected = {
        fmt::format("rc_gate clk_pulse fall_constraint pass-fail grid point (0.01 ns): v = {:.3f} ps, v + 3 ps fails "
                    "in state 'D changed to 0 while CLK high'",
                    early.fall.pass_fail[0] * 1e3),
        fmt::format("rc_gate clk_pulse fall_constraint pushout grid point (0.01 ns): v = {:.3f} ps, v + 3 ps fails in "
                    "state 'D changed to 0 while CLK high'",
                    early.fall.pushout[0] * 1e3),
        fmt::format("rc_gate clk_pulse fall_constraint pass-fail off-grid point (0.16 ns): v = {:.3f} ps, v + 3 ps "
                    "fails in state 'D changed to 0 while CLK high'",
                    early.fall.pass_fail[1] * 1e3),
        fmt::format("rc_gate clk_pulse fall_constraint pushout off-grid point (0.16 ns): v = {:.3f} ps, v + 3 ps fails "
                    "in state 'D changed to 1 while CLK high'",
                    early.fall.pushout[1] * 1e3),
    };
    EXPECT_EQ(missed.miss_lines, expected) << missed.report;
}

// 25 probes for the written rise table at its three slews and two
// midpoints, and 30 for the fall table left out, at its three slews in two
// states, all in one deck; the second run simulates that deck once more
TEST(RecheckPulseRcGate, FullRecheckListsEveryPointAndEachMiss)
{
    const Folder folder;
    const RunCache cache((folder.path / "cache").string(), "rc_gate_pulse");
    Runner runner((folder.path / "runs").string(), 1, nullptr);
    const auto report = folder.path / "constraints-full.md";

    std::ostringstream out;
    std::ostringstream err;
    auto fall = fall_table(slews, 0.0);
    fall.left_out = true;
    auto cell = written_cell(folder.path / "exact", {rise_table(0.0), fall});
    cell.cache = &cache;
    EXPECT_EQ(run_recheck({cell}, probe::corner(), runner, "make check-full", "abc1234", report.string(), out, err,
                          RecheckMode::full),
              0)
        << err.str() << out.str();
    const auto text = read_text(report.string());
    EXPECT_EQ(text.rfind("# Constraint recheck at every point\n\nWritten by `make check-full` at commit abc1234.", 0),
              0u);
    EXPECT_NE(text.find(fmt::format("| clk_pulse | rise_constraint | written | 0.01, 0.1, 0.3 | - | 3 grid, 2 centre "
                                    "| 5 | 1 | none | 0 | {} | {} |",
                                    cell.results_path, cell.liberty_path)),
              std::string::npos)
        << text;
    EXPECT_NE(text.find(fmt::format("| clk_pulse | fall_constraint | left out | 0.01, 0.1, 0.3 | - | 3 grid | 3 | 2 "
                                    "| none | 0 | {} | {} |",
                                    cell.results_path, cell.results_path)),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| clk_pulse | fall_constraint | misses the interpolated value |"), std::string::npos) << text;
    EXPECT_NE(text.find("The cell's 55 probes ran in one deck, so the models were loaded once."), std::string::npos)
        << text;
    EXPECT_NE(text.find("2 tables of 1 cell were rechecked at 8 points, with 0 misses. Of these, 1 table written to "
                        "the library was rechecked at 5 points, with 0 misses, and 1 table left out by the search at "
                        "3 points, with 0 misses."),
              std::string::npos)
        << text;
    const auto simulated = runner.simulated();

    // 10 ps late at 0.3 ns: the last grid point and the last centre miss
    std::ostringstream late_out;
    std::ostringstream late_err;
    auto late = written_cell(folder.path / "late", {rise_table(0.010), fall});
    late.cache = &cache;
    EXPECT_EQ(run_recheck({late}, probe::corner(), runner, "make check-full", "abc1234", report.string(), late_out,
                          late_err, RecheckMode::full),
              1);
    EXPECT_EQ(runner.simulated(), simulated + 1);
    const auto missed = read_text(report.string());
    EXPECT_NE(missed.find("| clk_pulse | rise_constraint | written | 0.01, 0.1, 0.3 | - | 3 grid, 2 centre | 5 | 1 "
                          "| none | 4 |"),
              std::string::npos)
        << missed;
    for (const auto* column : {"pass-fail", "pushout"}) {
        EXPECT_NE(missed.find(fmt::format("- rc_gate clk_pulse rise_constraint {} grid point (0.3 ns): v = {:.3f} ps, "
                                          "v - 3 ps passes in every state ('D held 1')",
                                          column, 0.8 * ramp_of(0.3) * 1e12 + 10.0)),
                  std::string::npos)
            << missed;
        EXPECT_NE(missed.find(fmt::format("- rc_gate clk_pulse rise_constraint {} centre point (0.2 ns): v = {:.3f} "
                                          "ps, v - 3 ps passes in every state ('D held 1')",
                                          column, 0.8 * ramp_of(0.2) * 1e12 + 5.0)),
                  std::string::npos)
            << missed;
    }
    EXPECT_EQ(missed.find("point (0.1 ns): v"), std::string::npos);
    EXPECT_EQ(missed.find("- rc_gate clk_pulse fall_constraint"), std::string::npos);
}

// 15 probes in one run: both tables left out, each at its first index alone.
// The rise table holds; the fall table 6 ps early misses in both columns, and
// the miss names the state that sets it.
TEST(RecheckPulseRcGate, LeftOutTablesAreProbedAtTheirFirstIndex)
{
    const Folder folder;
    Runner runner((folder.path / "runs").string(), 1, nullptr);
    const auto report = folder.path / "constraints.md";

    auto rise = rise_table(0.0);
    rise.left_out = true;
    auto fall = fall_table(slews, -0.006);
    fall.left_out = true;
    const auto cell = written_cell(folder.path / "left_out", {rise, fall});

    std::ostringstream out;
    std::ostringstream err;
    const auto start = std::chrono::steady_clock::now();
    EXPECT_EQ(run_recheck({cell}, probe::corner(), runner, "make check", "abc1234", report.string(), out, err), 1)
        << err.str();
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << fmt::format("rc_gate left-out pulse recheck: 15 probes in {:.2f} s\n", seconds);
    EXPECT_EQ(runner.simulated(), 1u);

    const auto text = read_text(report.string());
    EXPECT_NE(text.find(fmt::format("| clk_pulse | fall_constraint | left out | 0.01, 0.1, 0.3 | - | 1 grid | 1 | 2 "
                                    "| none | 2 | {} | {} |",
                                    cell.results_path, cell.results_path)),
              std::string::npos)
        << text;
    EXPECT_NE(text.find(fmt::format("| clk_pulse | rise_constraint | left out | 0.01, 0.1, 0.3 | - | 1 grid | 1 | 1 "
                                    "| none | 0 | {} | {} |",
                                    cell.results_path, cell.results_path)),
              std::string::npos)
        << text;
    EXPECT_NE(text.find(fmt::format("| clk_pulse | rise_constraint | grid | 0.01 | - | pass-fail | {:.3f} "
                                    "| 'D held 1' |",
                                    rise.pass_fail[0] * 1e3)),
              std::string::npos)
        << text;
    EXPECT_EQ(text.find("off-grid"), std::string::npos) << text;
    EXPECT_EQ(text.find("| grid | 0.1 |"), std::string::npos) << text;
    EXPECT_NE(text.find("2 tables of 1 cell were rechecked at 2 points, with 2 misses. Of these, 0 tables written to "
                        "the library were rechecked at 0 points, with 0 misses, and 2 tables left out by the search at "
                        "2 points, with 2 misses."),
              std::string::npos)
        << text;

    for (const auto& [column, value] : {std::pair{"pass-fail", fall.pass_fail[0]}, std::pair{"pushout", fall.pushout[0]}})
        EXPECT_NE(err.str().find(fmt::format("miss: rc_gate clk_pulse fall_constraint {} grid point (0.01 ns): v = "
                                             "{:.3f} ps, v + 3 ps fails in state 'D changed to 0 while CLK high'\n",
                                             column, value * 1e3)),
                  std::string::npos)
            << err.str();
    EXPECT_EQ(err.str().find("rise_constraint"), std::string::npos) << err.str();
}

// A left-out table whose index does not increase fails before any deck runs
TEST(RecheckPulseRcGate, LeftOutTableWithAnUnusableIndexFails)
{
    const Folder folder;
    Runner runner((folder.path / "runs").string(), 1, nullptr);
    auto rise = rise_table(0.0);
    rise.left_out = true;
    const auto cell = written_cell(folder.path / "garbled", {rise, fall_at_check_points(0.0)});
    auto results = nlohmann::json::parse(read_text(cell.results_path));
    results["constraints"][0]["tables"][1]["related_index"] = {0.01, 0.3, 0.1};
    write_text(cell.results_path, results.dump(2));

    try {
        recheck_constraints({cell}, probe::corner(), runner, "test", "none");
        ADD_FAILURE() << "no error";
    } catch (const RecheckError& error) {
        EXPECT_NE(std::string(error.what()).find("rc_gate clk_pulse rise_constraint: the pulse width index (0.01, 0.3, "
                                                 "0.1) does not increase"),
                  std::string::npos)
            << error.what();
    }
    EXPECT_EQ(runner.simulated(), 0u);
}
