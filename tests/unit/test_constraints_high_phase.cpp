// ---------------------------------------------------------------------------
// test_constraints_high_phase.cpp  clock gate setup against the CLK high phase
// ---------------------------------------------------------------------------
#include <chrono>
#include <cmath>
#include <filesystem>
#include <iostream>

#include <unistd.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"
#include "rc_charge.h"

#include "constraints/search.h"

using namespace nodelle;
using namespace nodelle::constraints;
namespace fs = std::filesystem;

namespace {

using probe::cases;

constexpr double hold_delay = 150e-12;       // CLK to c3, after which n holds
constexpr double slew = 0.05;                // ns, both pins
constexpr double ramp = slew * 1e-9 / 0.6;   // s, rail to rail
constexpr double least_cut = 5e-12;          // s, the short phase's boundary above the closed form

double solve(double share) { return probe::solve(share, ramp); }

// With CLK high for 2 ns, GCLK settles at the held n long before CLK falls,
// and it pulses exactly when n has reached 0.9 vdd by t_r + 150 ps. GATE's
// ramp starts o + T/2 before t_r.
double setup_boundary() { return solve(0.9) - ramp / 2 - hold_delay; }

struct Folder {
    Folder() : path(fs::temp_directory_path() / ("nodelle_high_phase_" + std::to_string(::getpid()))) {}
    ~Folder() { fs::remove_all(path); }
    fs::path path;
};

ConstraintDescription gate_setup(const CellDescription& cell)
{
    for (const auto& constraint : cell.constraints)
        if (constraint.name == "gate_setup")
            return constraint;
    throw std::runtime_error("gclk_cut has no gate_setup");
}

// Searches GATE rise setup at (0.05, 0.05 ns) with a 0.1 ps step, held history
PointResult search_rise(const CellDescription& cell, const ConstraintDescription& constraint)
{
    auto setting = probe::setting();
    setting.netlist = cases + "/gclk_cut.spice";
    setting.time_step = 0.1e-12;
    setting.search_step = 0.1e-12;
    for (const auto& state : constraint.states) {
        if (state.table != "rise_constraint")
            continue;
        const auto deck = make_search_deck(cell, constraint, state, history_held, probe::corner(), setting,
                                           {"CLK", "GATE", "VGND", "VPWR", "GCLK"},
                                           {{slew, slew, {}, first_half_width, {}, {}}});
        const Folder folder;
        Runner runner((folder.path / "runs").string(), 1, nullptr);
        const auto results = runner.run({deck.job});
        return read_search_log(deck, results.at(0).log).at(0);
    }
    throw std::runtime_error("gclk_cut gate_setup has no rise_constraint state");
}

void report(const std::string& label, const PointResult& result, double seconds)
{
    std::cout << fmt::format("gclk_cut setup rise, {}: {:.3f} ps searched, {:.3f} ps closed form, reference "
                             "{:.3f} ps, {} probes in {:.2f} s\n",
                             label, result.pass_fail * 1e12, setup_boundary() * 1e12, result.reference * 1e12,
                             result.probes.size(), seconds);
}

}  // namespace

TEST(ConstraintHighPhase, TwoNanosecondPhaseGivesTheClosedFormSetup)
{
    const auto cell = load_description(cases + "/gclk_cut.toml");
    const auto constraint = gate_setup(cell);
    ASSERT_EQ(constraint.return_after, 2.0);

    const auto start = std::chrono::steady_clock::now();
    const auto result = search_rise(cell, constraint);
    report("CLK high 2 ns", result, std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());

    EXPECT_GE(result.pass_fail, setup_boundary());
    EXPECT_LE(result.pass_fail, setup_boundary() + resolution);
}

// The return then starts P + 100 ps after the CLK ramp. The deck's judge
// passes a 90% crossing that comes after the fall has started, so the cut
// shows where c2 falls before GCLK's RC has brought it up to 90%.
TEST(ConstraintHighPhase, ShortPhaseCutsTheLatePulseAndRaisesTheSetup)
{
    const auto cell = load_description(cases + "/gclk_cut.toml");
    auto constraint = gate_setup(cell);
    constraint.return_after = 0.0;

    const auto start = std::chrono::steady_clock::now();
    const auto result = search_rise(cell, constraint);
    report("CLK high P + 100 ps", result,
           std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());

    EXPECT_GT(result.pass_fail, setup_boundary() + least_cut);
}
