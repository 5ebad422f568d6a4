// ---------------------------------------------------------------------------
// test_recheck_cell_deck.cpp  one recheck deck for a cell's constraints
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <regex>
#include <set>

#include <unistd.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"

#include "recheck/deck.h"
#include "recheck/recheck.h"
#include "recheck_cases.h"

using namespace nodelle;
using namespace nodelle::recheck;
namespace fs = std::filesystem;

namespace {

constexpr double vdd = 1.8;

const std::vector<std::string> ports = {"CLK", "D", "VGND", "VPWR", "Q"};

// rc_gate with the CLK pulse width of rc_gate_pulse beside its setup and
// hold, so that some probes of one deck move D and CLK and others CLK alone
CellDescription three_constraints()
{
    auto cell = probe::rc_gate();
    cell.constraints.push_back(load_description(probe::cases + "/rc_gate_pulse.toml").constraints.at(0));
    return cell;
}

// rc_gate with lines of its description replaced
CellDescription edited(const std::vector<std::pair<std::string, std::string>>& replacements)
{
    auto text = read_text(probe::cases + "/rc_gate.toml");
    for (const auto& [from, to] : replacements) {
        const auto at = text.find(from);
        if (at == std::string::npos)
            throw std::runtime_error("no '" + from + "' in rc_gate.toml");
        text.replace(at, from.size(), to);
    }
    return parse_description(text, "rc_gate.toml");
}

TablePlan plan_of(const std::string& constraint, const std::string& table, const std::vector<std::size_t>& states,
                  const std::vector<std::string>& histories, const std::vector<PointValue>& points)
{
    TablePlan plan;
    plan.constraint = constraint;
    plan.table = table;
    plan.points = points;
    plan.states = states;
    plan.histories = histories;
    return plan;
}

// one point of each table that rc_gate's three constraints give
const TablePlan setup_rise =
    plan_of("d_setup", "rise_constraint", {0}, {history_held, history_changed}, {{{"grid", 0.01, 1.5}, {0.95, 0.95}}});
const TablePlan hold_fall =
    plan_of("d_hold", "fall_constraint", {1}, {history_changed}, {{{"grid", 0.5, 0.01}, {-0.1, -0.1}}});
const TablePlan pulse_rise =
    plan_of("clk_pulse", "rise_constraint", {2}, {history_none}, {{{"grid", 0.3, 0.3, true}, {0.4, 0.4}}});
const TablePlan pulse_fall =
    plan_of("clk_pulse", "fall_constraint", {0, 1}, {history_none}, {{{"grid", 0.1, 0.1, true}, {0.3, 0.3}}});

SimulationSetting rc_gate_setting()
{
    auto setting = probe::setting();
    setting.netlist = probe::cases + "/rc_gate.spice";
    return setting;
}

GroupDeck deck_of(const CellDescription& cell, const std::vector<TablePlan>& plans)
{
    return group_deck(cell, plans, probe::corner(), rc_gate_setting(), ports);
}

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const RecheckError& error) {
        return error.what();
    }
    return "no error";
}

bool close(std::optional<double> a, std::optional<double> b)
{
    if (!a || !b)
        return !a && !b;
    return std::fabs(*a - *b) <= 1e-5 * std::max(std::fabs(*a), std::fabs(*b));
}

struct Folder {
    Folder() : path(fs::temp_directory_path() / ("nodelle_recheck_cell_deck_" + std::to_string(::getpid()))) {}
    ~Folder() { fs::remove_all(path); }
    fs::path path;
};

// the stored node n set by .ic at a level, after a state's name line
std::pair<std::string, std::string> stored_by_ic(const std::string& state, int level)
{
    const auto line = fmt::format("name    = \"{}\"\n", state);
    return {line, line + fmt::format("stored  = {{ n = {} }}\ninitial_condition = true\n", level)};
}

}  // namespace

// ---------------------------------------------------------------------------
// one deck a cell
// ---------------------------------------------------------------------------
// 30 probes: the setup in both histories, the hold in one, and the pulse
// width in three states. Each reading must be the one that the constraint's
// own deck gives, within the six digits of the echo.
TEST(RecheckCellDeck, ThreeConstraintsInOneDeckReadAsInDecksOfTheirOwn)
{
    const auto cell = three_constraints();
    const std::vector<TablePlan> plans = {setup_rise, hold_fall, pulse_rise, pulse_fall};
    const auto groups = initial_condition_groups(cell, plans);
    ASSERT_EQ(groups.size(), 1u);
    ASSERT_EQ(groups[0].size(), 4u);
    const auto together = deck_of(cell, groups[0]);
    ASSERT_EQ(together.constraints.size(), 3u);
    EXPECT_EQ(together.constraints[2].name, "clk_pulse");
    ASSERT_EQ(together.probes.size(), 30u);
    EXPECT_EQ(together.job.name, "nodelle constraint recheck rc_gate");
    EXPECT_EQ(together.job.arc, "d_setup, d_hold, clk_pulse");

    const std::vector<GroupDeck> apart = {deck_of(cell, {setup_rise}), deck_of(cell, {hold_fall}),
                                          deck_of(cell, {pulse_rise, pulse_fall})};
    std::vector<Job> jobs = {together.job};
    for (const auto& deck : apart)
        jobs.push_back(deck.job);
    const Folder folder;
    Runner runner((folder.path / "runs").string(), 1, nullptr);
    const auto results = runner.run(jobs);
    EXPECT_EQ(runner.simulated(), 4u);

    const auto joined = read_group(together, results.at(0), vdd);
    std::vector<ProbeOutcome> single;
    std::vector<std::string> labels;
    for (std::size_t d = 0; d < apart.size(); ++d) {
        const auto outcomes = read_group(apart[d], results.at(d + 1), vdd);
        single.insert(single.end(), outcomes.begin(), outcomes.end());
        for (const auto& probe : apart[d].probes)
            labels.push_back(probe_label(apart[d], probe));
    }
    ASSERT_EQ(single.size(), joined.size());
    for (std::size_t k = 0; k < joined.size(); ++k) {
        const auto label = probe_label(together, together.probes[k]);
        EXPECT_EQ(label, labels[k]);
        const auto& a = joined[k].reading;
        const auto& b = single[k].reading;
        EXPECT_TRUE(close(a.final, b.final) && close(a.top, b.top) && close(a.bottom, b.bottom)) << label;
        EXPECT_TRUE(close(a.delay, b.delay) && close(a.peak, b.peak)) << label;
        EXPECT_TRUE(close(a.gap, b.gap) && close(a.low, b.low)) << label;
        EXPECT_TRUE(close(joined[k].reference_delay, single[k].reference_delay)) << label;
        EXPECT_EQ(joined[k].verdict.pass_fail, single[k].verdict.pass_fail) << label;
        EXPECT_EQ(joined[k].verdict.pushout, single[k].verdict.pushout) << label;
    }

    // the pulse width's closing edge is placed from its own reference, not the setup's
    const auto& pulse_probe = together.probes.at(16);
    ASSERT_EQ(constraint_of(together, pulse_probe).name, "clk_pulse");
    ASSERT_TRUE(pulse_probe.measured_delay);
    EXPECT_TRUE(close(joined[16].reference_delay, joined[15].reading.delay));
}

// Every input has a source, every altered PWL a declared vector, and every
// node that a meas reads is saved: the outputs and the stored nodes of all
// three constraints
TEST(RecheckCellDeck, SourcesVectorsAndSaveListServeEveryConstraint)
{
    auto cell = three_constraints();
    cell.constraints[1].states[1].stored = {{"n", 1}};
    const auto deck = deck_of(cell, {setup_rise, hold_fall, pulse_rise, pulse_fall});
    const auto& text = deck.job.deck;

    for (const auto& pin : {"CLK", "D"})
        EXPECT_TRUE(std::regex_search(text, std::regex(fmt::format("\nV{} {} 0 pwl\\(", pin, pin)))) << pin;

    std::set<std::string> declared;
    const std::regex declaration(R"(let (rk_w_\w+) = vector\(\d+\))");
    for (auto at = std::sregex_iterator(text.begin(), text.end(), declaration); at != std::sregex_iterator(); ++at)
        declared.insert((*at)[1]);
    std::size_t alters = 0;
    const std::regex alter(R"(alter @V\w+\[pwl\] = (rk_w_\w+))");
    for (auto at = std::sregex_iterator(text.begin(), text.end(), alter); at != std::sregex_iterator(); ++at) {
        EXPECT_TRUE(declared.count((*at)[1])) << (*at)[0];
        ++alters;
    }
    EXPECT_EQ(alters, 2 * deck.probes.size());

    std::smatch save;
    ASSERT_TRUE(std::regex_search(text, save, std::regex(R"(\nsave ([^\n]+)\n)")));
    EXPECT_EQ(save[1], "v(Q) v(xdut.n)");
    std::set<std::string> saved;
    std::istringstream names(save[1]);
    for (std::string name; names >> name;)
        saved.insert(name);
    const std::regex measured(R"(meas tran \w+ (?:FIND|MAX|MIN|WHEN) (v\([^)]+\)))");
    std::size_t measures = 0;
    for (auto at = std::sregex_iterator(text.begin(), text.end(), measured); at != std::sregex_iterator(); ++at) {
        EXPECT_TRUE(saved.count((*at)[1])) << (*at)[0];
        ++measures;
    }
    EXPECT_GT(measures, deck.probes.size());
    EXPECT_NE(text.find("meas tran rk_sn FIND v(xdut.n) AT=$&rk_ck\n"), std::string::npos);
    EXPECT_EQ(std::count(deck.job.measures.begin(), deck.job.measures.end(), "stored0"), 1);
}

// ---------------------------------------------------------------------------
// initial conditions
// ---------------------------------------------------------------------------
// n at 0 by .ic for the rising D of both constraints, and at 1 for the
// setup's falling D: two decks, the first shared by setup and hold. The
// hold's falling D without .ic takes a third.
TEST(RecheckCellDeck, StatesOfDifferentInitialConditionsTakeADeckEach)
{
    const auto cell = edited({{"name       = \"enable\"\n",
                               "name       = \"enable\"\nstored  = { n = 0 }\ninitial_condition = true\n"},
                              stored_by_ic("disable", 1), stored_by_ic("Q stays low as D rises", 0)});
    const auto setup_fall = plan_of("d_setup", "fall_constraint", {1}, {history_held},
                                    {{{"grid", 0.01, 1.5}, {0.5, 0.5}}});
    const auto hold_rise = plan_of("d_hold", "rise_constraint", {0}, {history_held},
                                   {{{"grid", 0.01, 1.5}, {-0.5, -0.5}}});

    const auto groups = initial_condition_groups(cell, {setup_rise, setup_fall, hold_rise});
    ASSERT_EQ(groups.size(), 2u);
    ASSERT_EQ(groups[0].size(), 2u);
    EXPECT_EQ(groups[0][0].constraint, "d_setup");
    EXPECT_EQ(groups[0][1].constraint, "d_hold");
    ASSERT_EQ(groups[1].size(), 1u);
    EXPECT_EQ(groups[1][0].table, "fall_constraint");

    const auto low = deck_of(cell, groups[0]);
    const auto high = deck_of(cell, groups[1]);
    EXPECT_EQ(low.constraints.size(), 2u);
    EXPECT_NE(low.job.deck.find("\n.ic v(xdut.n)=0\n"), std::string::npos);
    EXPECT_EQ(low.job.deck.find(".ic v(xdut.n)=1.8"), std::string::npos);
    EXPECT_NE(high.job.deck.find("\n.ic v(xdut.n)=1.8\n"), std::string::npos);
    EXPECT_EQ(high.job.deck.find(".ic v(xdut.n)=0\n"), std::string::npos);

    // a state without .ic needs a deck of its own too
    const auto with_hold_fall = initial_condition_groups(cell, {setup_rise, setup_fall, hold_rise, hold_fall});
    ASSERT_EQ(with_hold_fall.size(), 3u);
    EXPECT_EQ(with_hold_fall[2][0].constraint, "d_hold");
    EXPECT_EQ(deck_of(cell, with_hold_fall[2]).job.deck.find(".ic "), std::string::npos);

    // and both in one deck are refused, with both states named
    EXPECT_EQ(error_of([&] { deck_of(cell, {hold_rise, setup_fall}); }),
              "rc_gate: state 'Q stays low as D rises' of d_hold and 'disable' of d_setup set different initial "
              "conditions, so they need decks of their own");
}

// .ic in the changed history only: the setup's rising D splits into a held
// deck that runs the prelude and a changed deck that sets n instead
TEST(RecheckCellDeck, InitialConditionOfOneHistorySplitsItsStateByHistory)
{
    const auto cell = edited({{"name       = \"enable\"\n",
                               "name       = \"enable\"\nprelude    = [{ pin = \"CLK\", to = 1 }, { pin = \"CLK\", to = 0 }]\n"
                               "stored  = { n = 0 }\ninitial_condition = \"changed\"\n"}});
    const auto groups = initial_condition_groups(cell, {setup_rise});
    ASSERT_EQ(groups.size(), 2u);
    ASSERT_EQ(groups[0].size(), 1u);
    ASSERT_EQ(groups[1].size(), 1u);
    EXPECT_EQ(groups[0][0].histories, std::vector<std::string>{history_held});
    EXPECT_EQ(groups[1][0].histories, std::vector<std::string>{history_changed});

    const auto held = deck_of(cell, groups[0]);
    const auto changed = deck_of(cell, groups[1]);
    EXPECT_EQ(held.job.deck.find(".ic "), std::string::npos);
    EXPECT_NE(changed.job.deck.find("\n.ic v(xdut.n)=0\n"), std::string::npos);

    // the prelude's two CLK edges run in the held history alone
    ASSERT_FALSE(held.probes.empty());
    ASSERT_FALSE(changed.probes.empty());
    const auto clock_edges = [](const PlannedProbe& probe) {
        return std::count_if(probe.schedule.edges.begin(), probe.schedule.edges.end(),
                             [](const auto& edge) { return edge.pin == "CLK"; });
    };
    EXPECT_EQ(clock_edges(held.probes.front()), clock_edges(changed.probes.front()) + 2);

    // both histories in one deck are refused
    EXPECT_NE(error_of([&] { deck_of(cell, {setup_rise}); }).find("set different initial conditions"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// probe lists and echoes
// ---------------------------------------------------------------------------
TEST(RecheckCellDeck, ProbeListNamingAConstraintTheCellLacksFails)
{
    const auto cell = probe::rc_gate();
    auto recovery = setup_rise;
    recovery.constraint = "reset_recovery";
    const std::string expected = "rc_gate: the probe list names constraint 'reset_recovery', which the cell does not "
                                 "have";
    EXPECT_EQ(error_of([&] { deck_of(cell, {setup_rise, recovery}); }), expected);
    EXPECT_EQ(error_of([&] { initial_condition_groups(cell, {setup_rise, recovery}); }), expected);

    // a state past the constraint's own
    auto past = hold_fall;
    past.states.assign(1, std::size_t{2});
    EXPECT_EQ(error_of([&] { deck_of(cell, {setup_rise, past}); }), "rc_gate d_hold: no state 2 in 2 states");
}

TEST(RecheckCellDeck, GarbledOrMissingEchoOfTheSecondConstraintNamesIt)
{
    const auto deck = deck_of(probe::rc_gate(), {setup_rise, hold_fall});
    ASSERT_EQ(deck.probes.size(), 15u);
    ASSERT_EQ(constraint_of(deck, deck.probes[11]).name, "d_hold");
    EXPECT_EQ(read_group_log(deck, cases::echo_log(deck), vdd).size(), 15u);

    const auto garbled = cases::echo_log(deck, [](std::size_t k, std::string& line) {
        if (k == 11)
            line.replace(line.find("final=0"), 7, "final=0x");
    });
    const std::string label = "rc_gate d_hold fall_constraint grid point (0.5, 0.01 ns) state 'Q pulses as D falls' "
                              "(changed) pass-fail v + 3 ps: point 11, measurement final: value '0x' is not a finite "
                              "number";
    EXPECT_EQ(error_of([&] { read_group_log(deck, garbled, vdd); }).rfind(label, 0), 0u);

    // the runner hands the log to the deck's own reader, which names the probe too
    EXPECT_EQ(error_of([&] { deck.job.accept(garbled); }).rfind(label, 0), 0u);

    const auto missing = cases::echo_log(deck, [](std::size_t k, std::string& line) {
        if (k == 14)
            line.clear();
    });
    EXPECT_EQ(error_of([&] { read_group_log(deck, missing, vdd); }),
              "rc_gate d_hold fall_constraint grid point (0.5, 0.01 ns) state 'Q pulses as D falls' (changed) "
              "pushout v - 3 ps: point 14: point line missing");

    // a line past the last probe names the deck
    EXPECT_EQ(error_of([&] { read_group_log(deck, cases::echo_log(deck) + "point 15 final=0\n", vdd); })
                  .rfind("nodelle constraint recheck rc_gate: point 15: point index is out of range 0..14", 0),
              0u);
}

// ---------------------------------------------------------------------------
// full recheck parts
// ---------------------------------------------------------------------------
namespace {

// a table of `points` grid points probed in states x histories
TablePlan sized(const std::string& table, std::size_t points, std::size_t states, std::size_t histories)
{
    TablePlan plan;
    plan.constraint = "d_setup";
    plan.table = table;
    for (std::size_t k = 0; k < points; ++k)
        plan.points.push_back({{"grid", 0.01 * (k + 1), 0.5}, {0.1, 0.1}});
    for (std::size_t s = 0; s < states; ++s)
        plan.states.push_back(s);
    plan.histories = histories == 2 ? std::vector<std::string>{history_held, history_changed}
                                    : std::vector<std::string>{history_held};
    return plan;
}

std::vector<std::size_t> part_probes(const std::vector<std::vector<TablePlan>>& parts)
{
    std::vector<std::size_t> probes;
    for (const auto& part : parts) {
        std::size_t count = 0;
        for (const auto& plan : part)
            count += probe_count(plan);
        probes.push_back(count);
    }
    return probes;
}

}  // namespace

// 20 probes a point of the rise table and 5 of the fall table
TEST(RecheckCellDeckParts, WholePointsFillEachPartUpToTheLimit)
{
    const std::vector<TablePlan> group = {sized("rise_constraint", 9, 2, 2), sized("fall_constraint", 3, 1, 1)};
    const auto parts = probe_parts(group, 160);
    EXPECT_EQ(part_probes(parts), (std::vector<std::size_t>{160, 35}));
    ASSERT_EQ(parts[1].size(), 2u);
    EXPECT_EQ(parts[1][0].table, "rise_constraint");
    EXPECT_EQ(parts[1][0].points.size(), 1u);
    EXPECT_DOUBLE_EQ(parts[1][0].points[0].point.related, 0.09);
    EXPECT_EQ(parts[1][1].points.size(), 3u);

    // just under the limit, the eighth point moves on
    EXPECT_EQ(part_probes(probe_parts(group, 159)), (std::vector<std::size_t>{140, 55}));
    EXPECT_EQ(part_probes(probe_parts(group, 195)), (std::vector<std::size_t>{195}));
}

TEST(RecheckCellDeckParts, PointLargerThanTheLimitTakesAPartAlone)
{
    const auto parts = probe_parts({sized("rise_constraint", 2, 2, 2), sized("fall_constraint", 1, 1, 1)}, 10);
    EXPECT_EQ(part_probes(parts), (std::vector<std::size_t>{20, 20, 5}));
    EXPECT_TRUE(probe_parts({}, 160).empty());
    EXPECT_EQ(error_of([] { probe_parts({sized("rise_constraint", 1, 1, 1)}, 0); }),
              "a deck must be allowed at least one probe");
}

// ---------------------------------------------------------------------------
// report
// ---------------------------------------------------------------------------
TEST(RecheckCellDeckReport, SentenceGivesTheDecksAndWhy)
{
    EXPECT_EQ(deck_sentence(420, 1, 1, RecheckMode::ci),
              "The cell's 420 probes ran in one deck, so the models were loaded once.");
    EXPECT_EQ(deck_sentence(420, 2, 2, RecheckMode::ci),
              "The cell's 420 probes ran in 2 decks, one for each initial condition. Its states set 2 different "
              "initial conditions, which cannot share a deck because an .ic line holds for every transient of the "
              "deck.");
    EXPECT_EQ(deck_sentence(3000, 19, 1, RecheckMode::full),
              "The cell's 3000 probes ran in 19 decks of at most 160 probes, each holding whole table points.");
}
