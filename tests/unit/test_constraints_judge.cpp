// ---------------------------------------------------------------------------
// test_constraints_judge.cpp  search deck judges at their thresholds
// ---------------------------------------------------------------------------
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include <unistd.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"

#include "constraints/search.h"

using namespace nodelle;
using namespace nodelle::constraints;
namespace fs = std::filesystem;

namespace {

using probe::cases;

constexpr double vdd = 1.8;
constexpr double line_delay = 50e-12;        // CLK to c2, so the delay of QF

const CellDescription& judge_probe()
{
    static const auto cell = load_description(cases + "/judge_probe.toml");
    return cell;
}

const ConstraintDescription& constraint(const std::string& name)
{
    for (const auto& item : judge_probe().constraints)
        if (item.name == name)
            return item;
    throw std::runtime_error("judge_probe has no constraint " + name);
}

// Heights of judge_probe's outputs, set as global parameters
struct Heights {
    double kf = 1.0;
    double ks = 0.0;
    double fs = 0.0;
    double kp = 1.0;
    double dip = 0.0;
};

// One probe of the rise table at 0.05 ns on both pins, offset 0.5 ns
struct Case {
    std::string name;
    std::string constraint;
    Heights heights;
    double placement = delay_estimate;
    double reference = 1e-9;
};

struct Folder {
    Folder() : path(fs::temp_directory_path() / ("nodelle_judge_" + std::to_string(::getpid()))) {}
    ~Folder() { fs::remove_all(path); }
    fs::path path;
};

// The probe that each case's deck echoes, run four at a time
std::vector<Probe> run_cases(const std::vector<Case>& cases_to_run)
{
    const Folder folder;
    fs::create_directories(folder.path);
    std::vector<Job> jobs;
    for (std::size_t k = 0; k < cases_to_run.size(); ++k) {
        const auto& item = cases_to_run[k];
        const auto netlist = folder.path / fmt::format("judge_probe_{}.spice", k);
        std::ofstream(netlist) << fmt::format(".param kf={} ks={} fs={} kp={} dip={}\n.include {}\n", item.heights.kf,
                                              item.heights.ks, item.heights.fs, item.heights.kp, item.heights.dip,
                                              cases + "/judge_probe.spice");
        auto setting = probe::setting();
        setting.netlist = netlist.string();
        const auto& tested = constraint(item.constraint);
        const auto& state = tested.states.front();

        Job job;
        job.name = item.name;
        job.deck = single_probe_deck(judge_probe(), tested, state, probe::closed_form_history(tested), probe::corner(),
                                     setting,
                                     {"CLK", "D", "VGND", "VPWR", "QF", "QS", "QP"}, 0.05, 0.05, 0.5e-9,
                                     item.placement, item.reference);
        job.accept = [](const std::string& log) { read_single_probe(log); };
        jobs.push_back(job);
    }

    Runner runner((folder.path / "runs").string(), 4, nullptr);
    std::vector<Probe> probes;
    for (const auto& result : runner.run(jobs))
        probes.push_back(read_single_probe(result.log));
    return probes;
}

}  // namespace

// Cases just inside and just outside each threshold, margins 1% of the swing
// or of the delay ratio
TEST(ConstraintJudge, FollowFinalValueFlipsAtATenthOfTheSwing)
{
    const auto probes = run_cases({{"follow final inside", "follow", {0.91, 0, 0, 1, 0}},
                                   {"follow final outside", "follow", {0.89, 0, 0, 1, 0}}});
    EXPECT_NEAR(probes[0].final, 0.91 * vdd, 1e-3);
    EXPECT_TRUE(probes[0].pass_fail);
    EXPECT_TRUE(probes[0].pushout);
    EXPECT_NEAR(probes[1].final, 0.89 * vdd, 1e-3);
    EXPECT_FALSE(probes[1].pass_fail);
    EXPECT_FALSE(probes[1].pushout);
}

TEST(ConstraintJudge, FollowDelayFlipsPushoutAtElevenTenthsOfTheReference)
{
    const double reference = line_delay / 1.10;
    const auto probes = run_cases({{"follow delay inside", "follow", {}, line_delay, reference * 1.01},
                                   {"follow delay outside", "follow", {}, line_delay, reference * 0.99}});
    EXPECT_NEAR(probes[0].delay, line_delay, 0.1e-12);
    EXPECT_TRUE(probes[0].pass_fail);
    EXPECT_TRUE(probes[0].pushout);
    EXPECT_NEAR(probes[1].delay, line_delay, 0.1e-12);
    EXPECT_TRUE(probes[1].pass_fail);
    EXPECT_FALSE(probes[1].pushout);
}

TEST(ConstraintJudge, StandExcursionFlipsPassFailAtHalfAndPushoutAtATenth)
{
    const auto probes = run_cases({{"stand excursion below half", "stand", {1, 0.49, 0, 1, 0}},
                                   {"stand excursion above half", "stand", {1, 0.51, 0, 1, 0}},
                                   {"stand excursion below a tenth", "stand", {1, 0.09, 0, 1, 0}},
                                   {"stand excursion above a tenth", "stand", {1, 0.11, 0, 1, 0}}});
    const std::vector<std::pair<bool, bool>> verdicts = {{true, false}, {false, false}, {true, true}, {true, false}};
    const std::vector<double> heights = {0.49, 0.51, 0.09, 0.11};
    for (std::size_t k = 0; k < probes.size(); ++k) {
        EXPECT_NEAR(probes[k].excursion, heights[k] * vdd, 1e-3) << k;
        EXPECT_NEAR(probes[k].final, 0.0, 1e-3) << k;
        EXPECT_EQ(probes[k].pass_fail, verdicts[k].first) << k;
        EXPECT_EQ(probes[k].pushout, verdicts[k].second) << k;
    }
}

TEST(ConstraintJudge, StandFinalValueFlipsAtATenthOfTheSwing)
{
    const auto probes = run_cases({{"stand final inside", "stand", {1, 0, 0.09, 1, 0}},
                                   {"stand final outside", "stand", {1, 0, 0.11, 1, 0}}});
    EXPECT_NEAR(probes[0].final, 0.09 * vdd, 1e-3);
    EXPECT_TRUE(probes[0].pass_fail);
    EXPECT_NEAR(probes[1].final, 0.11 * vdd, 1e-3);
    EXPECT_FALSE(probes[1].pass_fail);
}

TEST(ConstraintJudge, PulseFlipsAtNineTenthsOfTheSwing)
{
    const auto probes = run_cases({{"pulse top inside", "pulse", {1, 0, 0, 0.91, 0}},
                                   {"pulse top outside", "pulse", {1, 0, 0, 0.89, 0}}});
    EXPECT_NEAR(probes[0].excursion, 0.91 * vdd, 1e-3);
    EXPECT_TRUE(probes[0].pass_fail);
    EXPECT_TRUE(probes[0].pushout);
    EXPECT_NEAR(probes[1].excursion, 0.89 * vdd, 1e-3);
    EXPECT_FALSE(probes[1].pass_fail);
    EXPECT_FALSE(probes[1].pushout);
}

// The dip lies between 100 ps and 300 ps after CLK rises, and CLK starts to
// fall 0.74 ns after its 50% crossing
TEST(ConstraintJudge, PulseThatDipsBelowNineTenthsBeforeTheFallFails)
{
    const auto probes = run_cases({{"pulse dips to 95%", "pulse", {1, 0, 0, 1, 0.05}},
                                   {"pulse dips to 80%", "pulse", {1, 0, 0, 1, 0.2}}});
    EXPECT_TRUE(probes[0].pass_fail);
    EXPECT_NEAR(probes[1].excursion, vdd, 1e-3);
    EXPECT_FALSE(probes[1].pass_fail);
    EXPECT_FALSE(probes[1].pushout);
}
