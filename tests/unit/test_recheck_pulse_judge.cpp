// ---------------------------------------------------------------------------
// test_recheck_pulse_judge.cpp  recheck pulse measurement in ngspice
// ---------------------------------------------------------------------------
#include <filesystem>
#include <fstream>
#include <optional>

#include <unistd.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"

#include "recheck/deck.h"

using namespace nodelle;
using namespace nodelle::recheck;
namespace fs = std::filesystem;

namespace {

using probe::cases;

constexpr double vdd = 1.8;

struct Folder {
    Folder() : path(fs::temp_directory_path() / ("nodelle_recheck_judge_" + std::to_string(::getpid()))) {}
    ~Folder() { fs::remove_all(path); }
    fs::path path;
};

std::optional<double> present(double value)
{
    if (value == -1.0)
        return std::nullopt;
    return value;
}

Reading reading_of(const PointValues& values)
{
    Reading reading;
    reading.final = values.at("final");
    reading.top = values.at("top");
    reading.bottom = values.at("bottom");
    reading.delay = present(values.at("delay"));
    reading.peak = present(values.at("peak"));
    reading.gap = present(values.at("gap"));
    reading.low = present(values.at("low"));
    return reading;
}

// judge_probe's QP is kp CLK less dip (c100 - c300), a step down from 100 ps
// to 300 ps after CLK rises, which is complete 142 ps after CLK's 50%
// crossing. CLK starts to fall at 142 ps plus P. One hold probe of the rise table at 0.05 ns; the deck's
// five probes see the same QP.
struct Case {
    double kp = 1.0;
    double dip = 0.0;
};

std::vector<std::vector<PointValues>> run_cases(const std::vector<Case>& cases_to_run)
{
    const Folder folder;
    fs::create_directories(folder.path);
    const auto cell = load_description(cases + "/judge_probe.toml");
    const ConstraintDescription* pulse = nullptr;
    for (const auto& constraint : cell.constraints)
        if (constraint.name == "pulse")
            pulse = &constraint;
    if (!pulse)
        throw std::runtime_error("judge_probe has no pulse constraint");

    std::vector<Job> jobs;
    for (std::size_t k = 0; k < cases_to_run.size(); ++k) {
        const auto netlist = folder.path / fmt::format("judge_probe_{}.spice", k);
        std::ofstream(netlist) << fmt::format(".param kf=1 ks=0 fs=0 kp={} dip={}\n.include {}\n",
                                              cases_to_run[k].kp, cases_to_run[k].dip, cases + "/judge_probe.spice");
        auto setting = probe::setting();
        setting.netlist = netlist.string();
        TablePlan plan;
        plan.constraint = pulse->name;
        plan.table = "rise_constraint";
        plan.points = {{{"grid", 0.05, 0.05}, {0.5, 0.5}}};
        plan.states.push_back(0);
        plan.histories = {history_changed};
        auto deck = group_deck(cell, {plan}, probe::corner(), setting,
                               {"CLK", "D", "VGND", "VPWR", "QF", "QS", "QP"});
        deck.job.name += fmt::format(" case {}", k);
        jobs.push_back(deck.job);
    }
    Runner runner((folder.path / "runs").string(), 3, nullptr);
    // the deck's own reader takes the log, so the echoes are parsed here
    const auto finished = runner.run(jobs);
    std::vector<std::vector<PointValues>> results;
    for (std::size_t k = 0; k < jobs.size(); ++k)
        results.push_back(parse_measurements(finished.at(k).log, jobs[k].measures, jobs[k].points));
    return results;
}

}  // namespace

// The peak just above and below 90%, and a dip just below and above 90%
// before the fall starts; each probe after the reference is judged
TEST(RecheckPulseJudge, MeasuredPeakAndDipFlipAtNinetyPercent)
{
    // kp below 1 puts the output's 50% crossing, so P, after CLK's
    const auto results = run_cases({{0.91, 0.0}, {0.89, 0.0}, {0.95, 0.04}, {0.95, 0.06}});
    ASSERT_EQ(results.size(), 4u);
    const std::vector<bool> passes = {true, false, true, false};
    for (std::size_t c = 0; c < results.size(); ++c) {
        ASSERT_EQ(results[c].size(), 5u);
        for (std::size_t k = 1; k < 5; ++k) {
            const auto reading = reading_of(results[c][k]);
            const auto where = fmt::format("case {} probe {}", c, k);
            ASSERT_TRUE(reading.peak) << where;
            ASSERT_TRUE(reading.delay) << where;
            const auto verdict = judge("pulse", reading, 0, vdd, reading.delay);
            EXPECT_EQ(verdict.pass_fail, passes[c]) << where;
            if (c < 2) {
                EXPECT_NEAR(*reading.peak, (c == 0 ? 0.91 : 0.89) * vdd, 1e-3) << where;
            } else {
                ASSERT_TRUE(reading.gap && reading.low) << where;
                EXPECT_GT(*reading.gap, 0.0) << where;
                EXPECT_NEAR(*reading.low, (c == 2 ? 0.91 : 0.89) * vdd, 1e-3) << where;
            }
        }
    }
    // below 90% there is no crossing to hold from
    EXPECT_FALSE(present(results[1][1].at("gap")));
}

// rc_gate's Q is CLK 50 ps late, so a runt CLK high pulse whose top is just
// above 90% crosses 90% about 48 ps after its closing edge starts, and one
// just below never crosses
TEST(RecheckPulseJudge, RuntCrossingAfterTheFallStartNeedsOnlyItsPeak)
{
    const Folder folder;
    const auto cell = load_description(cases + "/rc_gate_pulse.toml");
    const double slew = 0.16;
    const double ramp = slew * 1e-9 / 0.6;
    const double width = 0.8 * ramp;                 // top at 90%
    TablePlan plan;
    plan.constraint = cell.constraints.at(0).name;
    plan.table = "rise_constraint";
    plan.points = {{{"off-grid", slew, slew, true}, {width * 1e9, width * 1e9}}};
    plan.states.push_back(2);
    plan.histories = {history_none};
    auto setting = probe::setting();
    setting.netlist = cases + "/rc_gate.spice";
    const auto deck = group_deck(cell, {plan}, probe::corner(), setting,
                                 {"CLK", "D", "VGND", "VPWR", "Q"});
    Runner runner((folder.path / "runs").string(), 1, nullptr);
    const auto outcomes = read_group(deck, runner.run({deck.job}).at(0), vdd);
    ASSERT_EQ(outcomes.size(), 5u);
    EXPECT_NEAR(*outcomes[0].reference_delay, 50e-12, 0.1e-12);

    for (std::size_t k = 1; k < 5; ++k) {
        const auto& probe = deck.probes[k];
        const auto& reading = outcomes[k].reading;
        const double top = vdd * (0.5 + probe.offset / (2 * ramp));
        const auto where = probe_label(deck, probe);
        // The delayed apex falls between time steps, so the largest sample
        // can lie up to half a step of the ramp below it.
        const double corner = 0.5 * transient_step(setting.time_step) * vdd / ramp;
        ASSERT_TRUE(reading.peak) << where;
        EXPECT_LE(*reading.peak, top + 0.5e-3) << where;
        EXPECT_GE(*reading.peak, top - corner) << where;
        if (probe.sign > 0) {
            ASSERT_TRUE(reading.gap) << where;
            EXPECT_NEAR(*reading.gap, -(50e-12 - 1.5e-12), 0.5e-12) << where;
            EXPECT_TRUE(outcomes[k].verdict.pass_fail) << where;
            EXPECT_TRUE(outcomes[k].verdict.pushout) << where;
        } else {
            EXPECT_LT(*reading.peak, 0.9 * vdd) << where;
            EXPECT_FALSE(reading.gap) << where;
            EXPECT_FALSE(outcomes[k].verdict.pass_fail) << where;
            EXPECT_FALSE(outcomes[k].verdict.pushout) << where;
        }
    }
}
