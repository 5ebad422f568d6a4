// ---------------------------------------------------------------------------
// test_constraints_rc_gate.cpp  searched clock gate against its closed form
// ---------------------------------------------------------------------------
#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <sstream>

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

constexpr double line_delay = 50e-12;        // CLK to c2
constexpr double hold_delay = 150e-12;       // CLK to c3, after which n holds
constexpr double slew = 0.05;                // ns, both pins
constexpr double ramp = slew * 1e-9 / 0.6;   // s, rail to rail

double charge(double u) { return probe::charge(u, ramp); }

double solve(double share) { return probe::solve(share, ramp); }

// Setup of D rising: n must reach 0.9 vdd by t_r + 150 ps, where it starts
// to hold, and D's ramp starts o + T/2 before t_r
double setup_boundary() { return solve(0.9) - ramp / 2 - hold_delay; }

// Hold of D falling: D rose on the old-value edge, whose 50% lies P + 100 ps
// + T before t_r with P no less than the first estimate, and falls from t_r
// + o - T/2. n is the difference of the two ramp responses and must be at
// least 0.9 vdd at t_r + 150 ps.
double hold_boundary(double placement)
{
    placement = std::max(placement, delay_estimate);
    const double risen = charge(hold_delay + placement + 100e-12 + 1.5 * ramp);
    return hold_delay + ramp / 2 - solve(risen - 0.9);
}

// The reference delay: in the reference probe the old-value edge ends 0.6 ns
// + 100 ps before CLK starts, and Q = n c2 / vdd crosses half the supply
// just after c2 does
double hold_reference()
{
    const double rise_start = -(delay_estimate + 100e-12 + 1.5 * ramp);
    auto q = [&](double t) {
        const double c2 = std::clamp((t - line_delay + ramp / 2) / ramp, 0.0, 1.0);
        return charge(t - rise_start) * c2;
    };
    double low = line_delay - ramp / 2;
    double high = line_delay + ramp / 2;
    for (int step = 0; step < 200; ++step) {
        const double middle = 0.5 * (low + high);
        (q(middle) < 0.5 ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

struct Folder {
    Folder() : path(fs::temp_directory_path() / ("nodelle_search_" + std::to_string(::getpid()))) {}
    ~Folder() { fs::remove_all(path); }
    fs::path path;
};

// Searches one rc_gate table at (0.05, 0.05 ns) with a 0.1 ps step
PointResult search(const std::string& constraint_name, const std::string& table)
{
    const auto cell = load_description(cases + "/rc_gate.toml");
    auto setting = probe::setting();
    setting.netlist = cases + "/rc_gate.spice";
    setting.time_step = 0.1e-12;
    setting.search_step = 0.1e-12;
    for (const auto& constraint : cell.constraints) {
        if (constraint.name != constraint_name)
            continue;
        for (const auto& state : constraint.states) {
            if (state.table != table)
                continue;
            const auto deck = make_search_deck(cell, constraint, state, probe::closed_form_history(constraint),
                                               probe::corner(), setting,
                                               {"CLK", "D", "VGND", "VPWR", "Q"}, {{slew, slew, {}, first_half_width, {}, {}}});
            const Folder folder;
            Runner runner((folder.path / "runs").string(), 1, nullptr);
            const auto results = runner.run({deck.job});
            return read_search_log(deck, results.at(0).log).at(0);
        }
    }
    throw std::runtime_error(fmt::format("rc_gate has no {} {}", constraint_name, table));
}

}  // namespace

TEST(ConstraintSearchRcGate, SetupRiseLiesWithinTheResolutionAboveItsClosedForm)
{
    const auto start = std::chrono::steady_clock::now();
    const auto result = search("d_setup", "rise_constraint");
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    const double boundary = setup_boundary();
    std::cout << fmt::format("rc_gate setup rise: {:.3f} ps searched, {:.3f} ps closed form, {} probes in {:.2f} s\n",
                             result.pass_fail * 1e12, boundary * 1e12, result.probes.size(), seconds);
    EXPECT_GE(result.pass_fail, boundary);
    EXPECT_LE(result.pass_fail, boundary + resolution);
}

TEST(ConstraintSearchRcGate, HoldFallLiesWithinTheResolutionAboveItsClosedForm)
{
    const auto start = std::chrono::steady_clock::now();
    const auto result = search("d_hold", "fall_constraint");
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    EXPECT_NEAR(result.reference, hold_reference(), 0.05e-12);
    const double boundary = hold_boundary(hold_reference());
    std::cout << fmt::format("rc_gate hold fall: {:.3f} ps searched, {:.3f} ps closed form, reference {:.3f} ps, "
                             "{} probes in {:.2f} s\n",
                             result.pass_fail * 1e12, boundary * 1e12, result.reference * 1e12, result.probes.size(),
                             seconds);
    EXPECT_GE(result.pass_fail, boundary);
    EXPECT_LE(result.pass_fail, boundary + resolution);
}

// The enable node n stands at D's level while CLK is low, and Q at 0. A
// state that declares either at the other level fails at its first probe,
// in both histories, and one that declares them right is searched.
TEST(ConstraintSearchRcGate, WrongLevelBeforeTheSearchedEdgeFailsNamingTheState)
{
    const auto cell = load_description(cases + "/rc_gate.toml");
    auto setting = probe::setting();
    setting.netlist = cases + "/rc_gate.spice";
    const auto& constraint = cell.constraints.at(0);
    const auto& disable = constraint.states.at(1);
    ASSERT_EQ(disable.name, "disable");

    auto run = [&](const ConstraintState& state, const std::string& history) {
        const auto deck = make_search_deck(cell, constraint, state, history, probe::corner(), setting,
                                           {"CLK", "D", "VGND", "VPWR", "Q"}, {{slew, slew, {}, first_half_width, {}, {}}});
        const Folder folder;
        Runner runner((folder.path / "runs").string(), 1, nullptr);
        try {
            const auto results = runner.run({deck.job});
            read_search_log(deck, results.at(0).log);
        } catch (const std::exception& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };

    auto right = disable;
    right.stored = {{"n", 1}};
    EXPECT_EQ(run(right, history_held), "no error");

    auto wrong_node = disable;
    wrong_node.stored = {{"n", 0}};
    auto wrong_output = disable;
    wrong_output.start["Q"] = 1;
    for (const auto* state : {&wrong_node, &wrong_output})
        for (const auto& history : {history_held, history_changed}) {
            const auto message = run(*state, history);
            EXPECT_NE(message.find(fmt::format("d_setup fall_constraint 'disable' ({})", history)), std::string::npos)
                << message;
            EXPECT_NE(message.find("not at the state's level before the searched edge"), std::string::npos)
                << message;
        }
}

// ---------------------------------------------------------------------------
// centre checks and warm-started points
// ---------------------------------------------------------------------------
namespace {

// One check of rc_gate's D setup rise at (0.05, 0.05 ns) with both columns
// at the given values, run with a 0.1 ps step
CheckedPoint check(double pass_fail, double pushout)
{
    const auto& cell = probe::rc_gate();
    auto setting = probe::setting();
    setting.netlist = cases + "/rc_gate.spice";
    setting.time_step = 0.1e-12;
    setting.search_step = 0.1e-12;
    const auto& constraint = cell.constraints.at(0);
    const auto& state = constraint.states.at(0);
    const auto deck = make_check_deck(cell, constraint, state, history_held, probe::corner(), setting,
                                      {"CLK", "D", "VGND", "VPWR", "Q"}, {{slew, slew, pass_fail, pushout}});
    const Folder folder;
    Runner runner((folder.path / "runs").string(), 1, nullptr);
    const auto results = runner.run({deck.job});
    return read_check_log(deck, results.at(0).log).at(0);
}

}  // namespace

// The plus probe lies past the closed-form boundary by 0.05 ps or short of
// it by 0.05 ps, and so does the minus probe; the pushout column sits at its
// searched value, where plus passes and minus fails
TEST(ConstraintCheckRcGate, ProbesJustPastEitherMarginSideWithTheBoundary)
{
    const auto searched = search("d_setup", "rise_constraint");
    const double boundary = setup_boundary();
    const double edge = 0.05e-12;
    struct Case {
        double value;
        bool plus_passes;
        bool minus_fails;
    };
    for (const auto& [value, plus_passes, minus_fails] :
         {Case{boundary - check_margin + edge, true, true}, Case{boundary - check_margin - edge, false, true},
          Case{boundary + check_margin - edge, true, true}, Case{boundary + check_margin + edge, true, false}}) {
        const auto checked = check(value, searched.pushout);
        ASSERT_EQ(checked.probes.size(), 4u);
        EXPECT_EQ(checked.probes[1].pass_fail, plus_passes) << value * 1e12;
        EXPECT_EQ(!checked.probes[0].pass_fail, minus_fails) << value * 1e12;
        EXPECT_TRUE(checked.probes[3].pushout);
        EXPECT_FALSE(checked.probes[2].pushout);
        EXPECT_TRUE(checked.reference_probe.pass_fail && checked.reference_probe.pushout);
    }
}

// A point warm-started from a check's probes lands where a cold search does,
// with fewer probes
TEST(ConstraintCheckRcGate, CheckProbesServeAsTheBracketEndsOfTheSearch)
{
    const auto cold = search("d_setup", "rise_constraint");
    const auto checked = check(cold.pass_fail + 0.3e-12, cold.pushout - 0.3e-12);

    const auto& cell = probe::rc_gate();
    auto setting = probe::setting();
    setting.netlist = cases + "/rc_gate.spice";
    setting.time_step = 0.1e-12;
    setting.search_step = 0.1e-12;
    const auto& constraint = cell.constraints.at(0);
    SearchPoint point{slew, slew, {}, refined_half_width, std::pair<double, double>{cold.pass_fail, cold.pushout},
                      checked.probes};
    const auto deck = make_search_deck(cell, constraint, constraint.states.at(0), history_held, probe::corner(),
                                       setting, {"CLK", "D", "VGND", "VPWR", "Q"}, {point});
    const Folder folder;
    Runner runner((folder.path / "runs").string(), 1, nullptr);
    const auto warm = read_search_log(deck, runner.run({deck.job}).at(0).log).at(0);
    const double boundary = setup_boundary();
    std::cout << fmt::format("rc_gate setup rise: cold {:.3f} ps in {} probes, warm {:.3f} ps in {} probes\n",
                             cold.pass_fail * 1e12, cold.probes.size(), warm.pass_fail * 1e12, warm.probes.size());
    EXPECT_GE(warm.pass_fail, boundary);
    EXPECT_LE(warm.pass_fail, boundary + resolution);
    EXPECT_NEAR(warm.pushout, cold.pushout, resolution);
    EXPECT_LT(warm.probes.size(), cold.probes.size());
    EXPECT_LE(warm.probes.size(), 10u);
}

// ---------------------------------------------------------------------------
// reference taken from the check
// ---------------------------------------------------------------------------
namespace {

const std::vector<std::string> ports = {"CLK", "D", "VGND", "VPWR", "Q"};

const ConstraintState& state_of(const ConstraintDescription& constraint, const std::string& table)
{
    for (const auto& state : constraint.states)
        if (state.table == table)
            return state;
    throw std::runtime_error(fmt::format("rc_gate has no {} {}", constraint.name, table));
}

const ConstraintDescription& constraint_of(const std::string& name)
{
    for (const auto& constraint : probe::rc_gate().constraints)
        if (constraint.name == name)
            return constraint;
    throw std::runtime_error("rc_gate has no " + name);
}

std::string log_of(const Job& job)
{
    const Folder folder;
    Runner runner((folder.path / "runs").string(), 1, nullptr);
    return runner.run({job}).at(0).log;
}

}  // namespace

// The check's reference probe is the one that the search would run, so a
// point that takes it over is searched as one that runs it again, with one
// transient fewer. Run on a pulse in the held history (setup), on a pulse in
// the changed history, where P places the old-value edge (hold fall), and on
// a standing output, whose reference has no delay (hold rise). The taken
// reference delay has the six digits of the check's echo, so the margins of
// later probes may differ from the run one's in the sixth digit.
TEST(ConstraintCheckRcGate, ReferenceTakenFromTheCheckSearchesAsTheOneRunAgain)
{
    const auto& cell = probe::rc_gate();
    auto setting = probe::setting();
    setting.netlist = cases + "/rc_gate.spice";
    setting.time_step = 0.1e-12;
    setting.search_step = 0.1e-12;
    for (const auto& [name, table] : std::vector<std::pair<std::string, std::string>>{
             {"d_setup", "rise_constraint"}, {"d_hold", "fall_constraint"}, {"d_hold", "rise_constraint"}}) {
        const auto& constraint = constraint_of(name);
        const auto& state = state_of(constraint, table);
        const auto history = probe::closed_form_history(constraint);
        auto search = [&](const SearchPoint& point) {
            const auto deck = make_search_deck(cell, constraint, state, history, probe::corner(), setting, ports,
                                               {point});
            return read_search_log(deck, log_of(deck.job)).at(0);
        };

        // a cold search, then a check 0.3 ps off its values
        const auto cold = search({slew, slew, {}, first_half_width, {}, {}});
        const auto check_deck = make_check_deck(cell, constraint, state, history, probe::corner(), setting, ports,
                                                {{slew, slew, cold.pass_fail + 0.3e-12, cold.pushout - 0.3e-12}});
        const auto checked = read_check_log(check_deck, log_of(check_deck.job)).at(0);

        // the point warm from the check, with its reference run again and taken over
        SearchPoint point{slew, slew, {}, refined_half_width, std::pair<double, double>{cold.pass_fail, cold.pushout},
                          checked.probes};
        const auto again = search(point);
        point.reference = KnownReference{slew, slew, check_deck.where, checked.reference, checked.reference_probe};
        const auto taken = search(point);
        std::cout << fmt::format("rc_gate {} {} ({}): pass-fail {:.3f} and {:.3f} ps, pushout {:.3f} and {:.3f} ps, "
                                 "reference {:.3f} and {:.3f} ps, {} and {} transients\n",
                                 name, table, history, again.pass_fail * 1e12, taken.pass_fail * 1e12,
                                 again.pushout * 1e12, taken.pushout * 1e12, again.reference * 1e12,
                                 taken.reference * 1e12, again.transients, taken.transients);

        // the search's own reference probe is the check's
        const auto& own = again.probes.front();
        const auto& known = checked.reference_probe;
        EXPECT_FALSE(own.taken);
        EXPECT_EQ(own.offset, known.offset) << name << " " << table;
        EXPECT_EQ(own.final, known.final) << name << " " << table;
        EXPECT_EQ(own.excursion, known.excursion) << name << " " << table;
        EXPECT_EQ(own.delay, known.delay) << name << " " << table;
        EXPECT_EQ(own.margin, known.margin) << name << " " << table;
        EXPECT_EQ(again.reference, checked.reference) << name << " " << table;

        // the same probes and values, and one transient fewer
        ASSERT_EQ(taken.probes.size(), again.probes.size()) << name << " " << table;
        EXPECT_TRUE(taken.probes.front().taken);
        for (std::size_t k = 0; k < taken.probes.size(); ++k) {
            EXPECT_EQ(taken.probes[k].offset, again.probes[k].offset) << name << " " << table << " probe " << k;
            EXPECT_EQ(taken.probes[k].pass_fail, again.probes[k].pass_fail) << name << " " << table << " probe " << k;
            EXPECT_EQ(taken.probes[k].pushout, again.probes[k].pushout) << name << " " << table << " probe " << k;
            EXPECT_EQ(taken.probes[k].delay, again.probes[k].delay) << name << " " << table << " probe " << k;
            EXPECT_LE(std::fabs(taken.probes[k].margin - again.probes[k].margin),
                      1e-5 * std::max(std::fabs(taken.probes[k].margin), std::fabs(again.probes[k].margin)))
                << name << " " << table << " probe " << k;
        }
        EXPECT_EQ(taken.pass_fail, again.pass_fail) << name << " " << table;
        EXPECT_EQ(taken.pushout, again.pushout) << name << " " << table;
        EXPECT_EQ(taken.reference, again.reference) << name << " " << table;
        EXPECT_EQ(again.transients, again.probes.size());
        EXPECT_EQ(taken.transients + 1, again.transients) << name << " " << table;
    }
}

// A deck that takes a known reference runs no transient for it, and refuses
// one that another point, history or layout ran, naming the point
TEST(ConstraintCheckRcGate, DeckRefusesAKnownReferenceThatIsNotThePoints)
{
    const auto& cell = probe::rc_gate();
    auto setting = probe::setting();
    setting.netlist = cases + "/rc_gate.spice";
    const auto& constraint = constraint_of("d_setup");
    const auto& state = state_of(constraint, "rise_constraint");
    const auto layout = make_layout(cell, constraint, state, probe::corner(), slew, slew, history_held);

    KnownReference known;
    known.related = slew;
    known.constrained = slew;
    known.where = "d_setup rise_constraint 'enable' (held)";
    known.reference = 50e-12;
    known.probe.offset = layout.reference_offset;
    known.probe.final = 1.8;
    known.probe.delay = 50e-12;
    known.probe.margin = -0.1;
    known.probe.pass_fail = true;
    known.probe.pushout = true;

    // the deck holds one transient statement fewer, the loop's probe alone
    auto transients = [](const std::string& deck) {
        std::size_t count = 0;
        std::istringstream lines(deck);
        std::string line;
        while (std::getline(lines, line))
            count += line.compare(std::min(line.find_first_not_of(' '), line.size()), 5, "tran ") == 0;
        return count;
    };
    SearchPoint point{slew, slew, {}, first_half_width, {}, {}};
    const auto run = make_search_deck(cell, constraint, state, history_held, probe::corner(), setting, ports, {point});
    point.reference = known;
    const auto taken =
        make_search_deck(cell, constraint, state, history_held, probe::corner(), setting, ports, {point});
    EXPECT_EQ(transients(run.job.deck), 2u);
    EXPECT_EQ(transients(taken.job.deck), 1u);
    EXPECT_NE(taken.job.deck.find("reference taken from the check"), std::string::npos);
    EXPECT_EQ(run.job.deck.find("from=check"), std::string::npos);

    auto deck_error = [&](const KnownReference& reference) {
        point.reference = reference;
        try {
            make_search_deck(cell, constraint, state, history_held, probe::corner(), setting, ports, {point});
        } catch (const SearchError& error) {
            return std::string(error.what());
        }
        return std::string("no error");
    };

    const std::string named = "rc_gate d_setup rise_constraint 'enable' (held) at related 0.05 ns, constrained 0.05 ns";
    auto offset = known;
    offset.probe.offset += 0.03e-12;
    auto related = known;
    related.related = 0.1;
    auto history = known;
    history.where = "d_setup rise_constraint 'enable' (changed)";
    for (const auto& [reference, reason] : std::vector<std::pair<KnownReference, std::string>>{
             {offset, "the known reference ran at"},
             {related, "from the check at related 0.1 ns"},
             {history, "from the check of d_setup rise_constraint 'enable' (changed)"}}) {
        const auto message = deck_error(reference);
        EXPECT_NE(message.find(named), std::string::npos) << message;
        EXPECT_NE(message.find(reason), std::string::npos) << message;
    }
}
