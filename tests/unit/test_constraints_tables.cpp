// ---------------------------------------------------------------------------
// test_constraints_tables.cpp  largest state, setup-hold sums, table checks
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <functional>
#include <optional>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"

#include "constraints/tables.h"

using namespace nodelle;
using namespace nodelle::constraints;

namespace {

// ---------------------------------------------------------------------------
// largest over states
// ---------------------------------------------------------------------------
std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const SearchError& error) {
        return error.what();
    }
    return "no error";
}

// ---------------------------------------------------------------------------
// setup and hold tables
// ---------------------------------------------------------------------------
// A 2 by 2 table of one pin whose pass-fail values are `values` in ns and
// whose pushout values lie 5 ps later
ConstraintTable table_of(const std::string& timing_type, const std::string& pin,
                         const std::vector<std::vector<double>>& values)
{
    ConstraintTable table;
    table.constraint = timing_type.substr(0, timing_type.find('_'));
    table.pin = pin;
    table.related_pin = "CLK";
    table.timing_type = timing_type;
    table.table = "rise_constraint";
    table.related_index = {0.01, 0.5};
    table.constrained_index = {0.05, 1.5};
    for (const auto& row : values) {
        table.pass_fail.emplace_back();
        table.pushout.emplace_back();
        for (const double value : row) {
            table.pass_fail.back().push_back({value, "only", history_held});
            table.pushout.back().push_back({value + 0.005, "only", history_held});
        }
    }
    return table;
}

// The grid as the searched points that the sums are read from
void list_points(ConstraintTable& table)
{
    for (std::size_t i = 0; i < table.related_index.size(); ++i)
        for (std::size_t j = 0; j < table.constrained_index.size(); ++j) {
            SearchedPoint point;
            point.related = table.related_index[i];
            point.constrained = table.constrained_index[j];
            point.pass_fail = table.pass_fail[i][j];
            point.pushout = table.pushout[i][j];
            point.by_history[history_held] = {point.pass_fail.value, point.pushout.value};
            table.points.push_back(point);
        }
}

// Setup and hold of D that sum to `sum` ps at (0.5, 1.5 ns) in `column` and
// to at least 10 ps everywhere else, from a setup of 120.3 ps there
std::vector<ConstraintTable> sums_of(double sum, bool pushout_column)
{
    auto setup = table_of("setup_rising", "D", {{0.05, 0.06}, {0.07, 0.1203}});
    auto hold = table_of("hold_rising", "D", {{-0.04, -0.05}, {-0.06, -0.1103}});
    auto& cell = (pushout_column ? hold.pushout : hold.pass_fail)[1][1];
    cell.value = (pushout_column ? -0.1253 : -0.1203) + sum * 1e-3;
    list_points(setup);
    list_points(hold);
    return {setup, hold};
}

// ---------------------------------------------------------------------------
// finished tables
// ---------------------------------------------------------------------------
constexpr double step = 0.5e-12;             // s, the resolution

// The lines of one clean point search, values in seconds
std::string point_lines(std::size_t index, double pass_fail, double pushout,
                        const std::optional<KnownReference>& taken = std::nullopt)
{
    struct Echo {
        double offset;
        bool pass_fail;
        bool pushout;
        int phase;
    };
    const std::vector<Echo> probes = {{2e-9, true, true, 0},
                                      {pass_fail, true, pass_fail >= pushout, 1},
                                      {pass_fail - step, false, false, 1},
                                      {pushout, true, true, 2},
                                      {pushout - step, pushout - step >= pass_fail, false, 2}};
    std::string lines;
    for (std::size_t k = 0; k < probes.size(); ++k)
        if (k == 0 && taken)
            lines += fmt::format("probe {} 0 off={:.9g} fin=1.8 exc=1.8 dly=5e-11 met=-0.1 pf=1 po=1 pre=1 ph=0 "
                                 "from=check\n",
                                 index, taken->probe.offset);
        else
            lines += fmt::format("probe {} {} off={:.6g} fin=1.8 exc=1.8 dly=5e-11 met=0 pf={} po={} pre=1 ph={}\n",
                                 index, k, probes[k].offset, int(probes[k].pass_fail), int(probes[k].pushout),
                                 probes[k].phase);
    return lines + fmt::format("search {} st=0 pf={:.6g} po={:.6g} lo={:.6g} plo={:.6g} ref=5e-11 n1=2 n2=2 wid1=0 "
                               "wid2=0 w1=1e-10 w2=1e-10\n",
                               index, pass_fail, pushout, pass_fail - step, pushout - step);
}

// The lines of one clean check, each probe passing where it lies at or past
// the state's boundary in that column, values in seconds
std::string check_lines(std::size_t index, const CheckSpec& spec, double pass_fail, double pushout,
                        double reference_offset = 2e-9)
{
    std::string lines = fmt::format("probe {} 0 off={:.9g} fin=1.8 exc=1.8 dly=5e-11 met=-0.1 pf=1 po=1 pre=1 ph=0\n",
                                    index, reference_offset);
    const std::vector<double> offsets = {spec.pass_fail - check_margin, spec.pass_fail + check_margin,
                                         spec.pushout - check_margin, spec.pushout + check_margin};
    for (std::size_t k = 0; k < offsets.size(); ++k) {
        const bool passes = offsets[k] >= pass_fail;
        const bool pushes = passes && offsets[k] >= pushout;
        lines += fmt::format("probe {} {} off={:.9g} fin=1.8 exc=1.8 dly=5e-11 met={} pf={} po={} pre=1 ph=4\n",
                             index, k + 1, offsets[k], pushes ? -0.01 : 0.01, int(passes), int(pushes));
    }
    return lines + fmt::format("checked {} ref=5e-11\n", index);
}

// A 2 by 2 kit grid whose corners all differ, searched in one or more side
// states from logs of the values that `value` gives in ps
const std::vector<double> related_index = {0.01, 0.5};
const std::vector<double> constrained_index = {0.05, 1.5};
const std::vector<std::vector<double>> corner_pass_fail = {{10.0, 20.0}, {30.0, 50.0}};

using Values = std::function<std::pair<double, double>(std::size_t state, const TablePoint& point)>;

// The bilinear surface through the corners, pushout 5 ps later
std::pair<double, double> plane(const TablePoint& point)
{
    const double u = (point.first - related_index[0]) / (related_index[1] - related_index[0]);
    const double v = (point.second - constrained_index[0]) / (constrained_index[1] - constrained_index[0]);
    const auto& g = corner_pass_fail;
    const double pass_fail =
        g[0][0] * (1 - u) * (1 - v) + g[1][0] * u * (1 - v) + g[0][1] * (1 - u) * v + g[1][1] * u * v;
    return {pass_fail, pass_fail + 5.0};
}

// A bend along the related axis alone, 4 ps at the centre of the kit grid
std::pair<double, double> bent(std::size_t, const TablePoint& point)
{
    auto values = plane(point);
    const double u = (point.first - related_index[0]) / (related_index[1] - related_index[0]);
    values.first += 16.0 * u * (1 - u);
    values.second += 16.0 * u * (1 - u);
    return values;
}

struct Work {
    std::vector<ConstraintState> states;
    TableWork work;
    std::function<double(const TablePoint&)> reference_offset = [](const TablePoint&) { return 2e-9; };
};

void start(Work& item, const std::vector<std::string>& names,
           const std::vector<std::string>& histories = {history_held})
{
    auto& table = item.work.table;
    table.constraint = "follow";
    table.pin = "D";
    table.related_pin = "CLK";
    table.timing_type = "setup_rising";
    table.table = "rise_constraint";
    table.variables = {"related_pin_transition", "constrained_pin_transition"};
    table.kit_related_index = related_index;
    table.kit_constrained_index = constrained_index;
    table.time_unit = 1e-9;
    for (const auto& name : names) {
        ConstraintState state;
        state.name = name;
        state.table = "rise_constraint";
        item.states.push_back(state);
    }
    table.histories = histories;
    for (const auto& state : item.states)
        for (const auto& history : histories) {
            item.work.states.push_back(&state);
            item.work.histories.push_back(history);
            table.states.push_back({state.name, history, 0, 0, 0.0, true});
        }
    item.work.found.resize(item.work.states.size());
    item.work.checked.resize(item.work.states.size());
    item.work.refiner = std::make_unique<GridRefiner>(related_index, constrained_index,
                                                      std::vector<std::string>{"pass_fail", "pushout"},
                                                      constraint_limits);
}

bool finished(const Work& item)
{
    const auto& refiner = *item.work.refiner;
    return refiner.done() && (refiner.passed() || item.work.missed);
}

// One step of a round as next_decks would choose it, with the logs that
// its decks would echo
void round(Work& item, const Values& value)
{
    auto& work = item.work;
    auto& refiner = *work.refiner;
    work.decks.clear();
    work.check_decks.clear();
    work.deck_points.clear();
    if (refiner.done()) {
        work.kind = DeckKind::miss;
        for (const auto& point : refiner.centres())
            if (const auto* verdict = refiner.verdict(point, CheckRole::centre); verdict && !verdict->passed)
                work.deck_points.emplace_back(point, PointRole::centre);
    } else if (!refiner.unknown().empty()) {
        work.kind = DeckKind::search;
        for (const auto& point : refiner.unknown())
            work.deck_points.emplace_back(point, PointRole::grid);
    } else {
        work.kind = DeckKind::check;
        for (const auto& [point, role] : refiner.pending())
            work.deck_points.emplace_back(point, role == CheckRole::centre ? PointRole::centre : PointRole::edge);
    }

    std::vector<JobResult> results;
    for (const auto state : work.searched_states()) {
        const auto where =
            fmt::format("{} rise_constraint '{}' ({})", work.table.constraint, work.states[state]->name,
                        work.histories[state]);
        JobResult result;
        result.log = "Circuit: * nodelle constraint search\n";
        SearchDeck deck{{}, "judge_probe", where, {}, {}};
        CheckDeck check{{}, "judge_probe", where, {}};
        for (std::size_t index = 0; index < work.deck_points.size(); ++index) {
            const auto& point = work.deck_points[index].first;
            const auto [pass_fail, pushout] = value(state, point);
            if (work.kind == DeckKind::check) {
                const auto estimate = refiner.estimate(point);
                const CheckSpec spec{point.first, point.second, estimate.at("pass_fail") * 1e-9,
                                     estimate.at("pushout") * 1e-9};
                check.points.push_back(spec);
                result.log += check_lines(index, spec, pass_fail * 1e-12, pushout * 1e-12,
                                          item.reference_offset(point));
            } else {
                deck.points.push_back({point.first, point.second, {}, first_half_width, {}, {}});
                result.log += point_lines(index, pass_fail * 1e-12, pushout * 1e-12);
            }
        }
        if (work.kind == DeckKind::check)
            work.check_decks.push_back(check);
        else
            work.decks.push_back(deck);
        results.push_back(result);
    }
    take_round(work, results);
}

void run(Work& item, const std::vector<std::string>& names, const Values& value,
         const std::vector<std::string>& histories = {history_held})
{
    start(item, names, histories);
    for (int count = 0; count < 60 && !finished(item); ++count)
        round(item, value);
    finish_table(item.work);
}

}  // namespace

// ---------------------------------------------------------------------------
// tests
// ---------------------------------------------------------------------------
TEST(ConstraintLargest, LargerStateWinsInEitherOrder)
{
    const auto first = largest_over_states({{"low", "held", 0.010}, {"high", "held", 0.012}});
    EXPECT_EQ(first.value, 0.012);
    EXPECT_EQ(first.state, "high");
    const auto second = largest_over_states({{"high", "held", 0.012}, {"low", "held", 0.010}});
    EXPECT_EQ(second.value, 0.012);
    EXPECT_EQ(second.state, "high");
    const auto negative = largest_over_states({{"far", "held", -0.3}, {"near", "held", -0.1}});
    EXPECT_EQ(negative.state, "near");
}

TEST(ConstraintLargest, LargerHistoryWinsInEitherOrderAndIsNamed)
{
    const auto first = largest_over_states({{"one", "held", -0.1720}, {"one", "changed", -0.1680}});
    EXPECT_EQ(first.value, -0.1680);
    EXPECT_EQ(first.history, "changed");
    const auto second = largest_over_states({{"one", "changed", 0.1684}, {"one", "held", 0.1723}});
    EXPECT_EQ(second.value, 0.1723);
    EXPECT_EQ(second.history, "held");
    EXPECT_EQ(second.state, "one");
}

TEST(ConstraintLargest, EachHistoryKeepsItsOwnLargestState)
{
    for (const bool reversed : {false, true}) {
        std::vector<Candidate> values = {{"rise", "held", 0.30}, {"fall", "held", 0.32}, {"rise", "changed", 0.29},
                                         {"fall", "changed", 0.28}};
        if (reversed)
            std::reverse(values.begin(), values.end());
        const auto by_history = largest_by_history(values);
        ASSERT_EQ(by_history.size(), 2u);
        EXPECT_EQ(by_history.at("held"), 0.32);
        EXPECT_EQ(by_history.at("changed"), 0.29);
    }
}

TEST(ConstraintLargest, TieKeepsTheFirstState)
{
    EXPECT_EQ(largest_over_states({{"one", "held", 0.02}, {"two", "held", 0.02}}).state, "one");
    EXPECT_EQ(largest_over_states({{"two", "held", 0.02}, {"one", "held", 0.02}}).state, "two");
}

TEST(ConstraintLargest, NanOrNoStateThrows)
{
    EXPECT_NE(error_of([] { largest_over_states({{"one", "held", 0.02}, {"two", "changed", NAN}}); })
                  .find("state 'two' (changed)"),
              std::string::npos);
    EXPECT_NE(error_of([] { largest_over_states({{"one", "held", NAN}, {"two", "held", 0.02}}); }).find("state 'one'"),
              std::string::npos);
    EXPECT_NE(error_of([] { largest_over_states({}); }), "no error");
    EXPECT_NE(error_of([] { largest_by_history({{"one", "held", NAN}}); }), "no error");
}

TEST(ConstraintSetupHoldSums, SumAtMinusTheResolutionPassesInEachColumn)
{
    for (const double sum : {-0.49, -0.5})
        for (const bool pushout_column : {false, true})
            EXPECT_EQ(error_of([&] { check_setup_hold_sums("judge_probe", sums_of(sum, pushout_column)); }),
                      "no error");
}

TEST(ConstraintSetupHoldSums, SumJustBelowMinusTheResolutionThrowsNamingThePoint)
{
    for (const bool pushout_column : {false, true}) {
        const auto message =
            error_of([&] { check_setup_hold_sums("judge_probe", sums_of(-0.51, pushout_column)); });
        EXPECT_NE(message.find(pushout_column ? "pushout" : "pass-fail"), std::string::npos) << message;
        EXPECT_NE(message.find("sum to -0.51 ps at related 0.5 ns, constrained 1.5 ns"), std::string::npos)
            << message;
    }
}

TEST(ConstraintSetupHoldSums, OtherPinIsNotCompared)
{
    auto tables = sums_of(-10.0, false);
    tables[1].pin = "E";
    EXPECT_EQ(error_of([&] { check_setup_hold_sums("judge_probe", tables); }), "no error");
}

TEST(ConstraintFinishTable, CentreJustInsideTheMarginIsWrittenOnTheKitGrid)
{
    for (const double miss : {2.49, -2.49})
        for (const bool pushout_column : {false, true}) {
            Work item;
            run(item, {"QF rises"}, [&](std::size_t, const TablePoint& point) {
                auto values = plane(point);
                if (point == TablePoint{0.255, 0.775})
                    (pushout_column ? values.second : values.first) += miss;
                return values;
            });
            const auto& table = item.work.table;
            EXPECT_TRUE(table.written) << table.reason;
            EXPECT_EQ(table.related_index, related_index);
            EXPECT_EQ(table.rounds, 0);
            ASSERT_EQ(table.checks.size(), 1u);
            EXPECT_TRUE(table.checks[0].final);
            EXPECT_FALSE(table.checks[0].searched);
            EXPECT_EQ(table.points.size(), 4u);
        }
}

TEST(ConstraintFinishTable, CentreJustPastTheMarginChecksItsEdges)
{
    for (const double miss : {2.51, -2.51})
        for (const bool pushout_column : {false, true}) {
            Work item;
            start(item, {"QF rises"});
            auto value = [&](std::size_t, const TablePoint& point) {
                auto values = plane(point);
                if (point == TablePoint{0.255, 0.775})
                    (pushout_column ? values.second : values.first) += miss;
                return values;
            };
            round(item, value);
            round(item, value);
            EXPECT_FALSE(item.work.refiner->done());
            const auto edges = item.work.refiner->pending();
            ASSERT_EQ(edges.size(), 4u) << miss;
            for (const auto& [point, role] : edges)
                EXPECT_EQ(role, CheckRole::edge);
            EXPECT_NE(item.work.table.checks.at(0).detail.find(pushout_column ? "pushout" : "pass-fail"),
                      std::string::npos)
                << item.work.table.checks.at(0).detail;
        }
}

TEST(ConstraintFinishTable, CentrePastTheMarginRefinesItsCell)
{
    Work item;
    run(item, {"QF rises"}, bent);
    const auto& table = item.work.table;
    EXPECT_TRUE(table.written) << table.reason;
    EXPECT_EQ(table.related_index.size(), 3u);
    EXPECT_EQ(table.constrained_index, constrained_index);
    EXPECT_EQ(table.rounds, 1);
    EXPECT_NEAR(table.related_index[1], 0.255, 1e-12);
}

TEST(ConstraintFinishTable, TableThatNeverSettlesIsLeftOutWithItsSearchedMiss)
{
    // a kink at 0.3 ns that no grid of 12 points meets within 2.5 ps
    Work item;
    run(item, {"QF rises"}, [](std::size_t, const TablePoint& point) {
        auto values = plane(point);
        const double kink = 4000.0 * std::fabs(point.first - 0.3);
        return std::pair<double, double>{values.first + kink, values.second + kink};
    });
    const auto& table = item.work.table;
    EXPECT_FALSE(table.written);
    EXPECT_TRUE(item.work.missed);
    EXPECT_GT(std::fabs(table.worst_miss), 2.5);
    EXPECT_NE(table.reason.find("from the interpolated value"), std::string::npos) << table.reason;
    EXPECT_LE(table.related_index.size(), 12u);
    EXPECT_LE(table.rounds, 5);
    const auto failing = std::count_if(table.checks.begin(), table.checks.end(),
                                       [](const auto& check) { return check.final && !check.passed; });
    const auto searched = std::count_if(table.checks.begin(), table.checks.end(),
                                        [](const auto& check) { return check.final && check.searched; });
    EXPECT_GT(failing, 0);
    EXPECT_EQ(searched, failing);
}

TEST(ConstraintFinishTable, LargerStateIsWrittenInEitherOrder)
{
    // the later state is 2 ps later at (0.5, 1.5 ns) in both columns
    for (const bool late_first : {false, true}) {
        Work item;
        const std::vector<std::string> names = late_first ? std::vector<std::string>{"late", "early"}
                                                          : std::vector<std::string>{"early", "late"};
        run(item, names, [&](std::size_t state, const TablePoint& point) {
            auto values = plane(point);
            if (names[state] == "late" && point == TablePoint{0.5, 1.5}) {
                values.first += 2.0;
                values.second += 2.0;
            }
            return values;
        });
        const auto& table = item.work.table;
        ASSERT_EQ(table.states.size(), 2u);
        EXPECT_NEAR(table.pass_fail[1][1].value, 0.052, 1e-12);
        EXPECT_EQ(table.pass_fail[1][1].state, "late");
        EXPECT_NEAR(table.pushout[1][1].value, 0.057, 1e-12);
        EXPECT_EQ(table.pushout[1][1].state, "late");
        // the other corners tie, so the first state keeps them
        EXPECT_EQ(table.pass_fail[0][1].state, late_first ? "late" : "early");
        EXPECT_NEAR(table.pass_fail[0][1].value, 0.020, 1e-12);
        EXPECT_NEAR(table.pass_fail[1][0].value, 0.030, 1e-12);
    }
}

// ---------------------------------------------------------------------------
// committed tables and research points
// ---------------------------------------------------------------------------
namespace {

CellDescription committed_cell()
{
    CellDescription cell;
    cell.name = "judge_probe";
    ConstraintDescription constraint;
    constraint.name = "follow";
    constraint.pin = "D";
    constraint.related_pin = "CLK";
    constraint.timing_type = "setup_rising";
    ConstraintState early;
    early.name = "early";
    early.table = "rise_constraint";
    ConstraintState late = early;
    late.name = "late";
    constraint.states = {early, late};
    constraint.histories = {history_held};
    cell.constraints = {constraint};
    return cell;
}

Corner ns_corner()
{
    Corner corner;
    corner.time_unit = "1ns";
    return corner;
}

}  // namespace

TEST(ConstraintCommitted, TablesComeBackAsTheyWereWritten)
{
    const auto cell = committed_cell();
    Work item;
    run(item, {"early", "late"}, [](std::size_t state, const TablePoint& point) {
        auto values = plane(point);
        if (state == 1 && point == TablePoint{0.5, 1.5})
            values = {values.first + 2.0, values.second + 2.0};
        return values;
    });
    const auto json = committed_json(cell, {item.work.table}, "make cells", "abc1234");
    const auto back = read_committed(cell, ns_corner(), json, "committed");
    ASSERT_EQ(back.size(), 1u);
    EXPECT_EQ(back[0].related_index, item.work.table.related_index);
    EXPECT_EQ(back[0].values(true), item.work.table.values(true));
    EXPECT_EQ(back[0].values(false), item.work.table.values(false));
    EXPECT_EQ(back[0].pushout[1][1].state, "late");
    EXPECT_EQ(back[0].written, item.work.table.written);
    EXPECT_NE(json.at("generated").get<std::string>().find("abc1234"), std::string::npos);
}

// Committed tables come back in the order that plan_tables searches them,
// rise before fall, whatever the order of the file, so that a library
// written from them lists its templates as the searched one does
TEST(ConstraintCommitted, TablesComeBackInTheSearchOrder)
{
    auto cell = committed_cell();
    auto fall = cell.constraints[0].states[0];
    fall.table = "fall_constraint";
    cell.constraints[0].states.push_back(fall);
    Work item;
    run(item, {"early", "late"}, [](std::size_t, const TablePoint& point) { return plane(point); });
    auto falling = item.work.table;
    falling.table = "fall_constraint";
    for (const bool fall_first : {true, false}) {
        const auto tables = fall_first ? std::vector<ConstraintTable>{falling, item.work.table}
                                       : std::vector<ConstraintTable>{item.work.table, falling};
        const auto back = read_committed(cell, ns_corner(), committed_json(cell, tables, "make cells", "abc1234"),
                                         "committed");
        ASSERT_EQ(back.size(), 2u);
        EXPECT_EQ(back[0].table, "rise_constraint");
        EXPECT_EQ(back[1].table, "fall_constraint");
    }
}

TEST(ConstraintCommitted, MissingOrGarbledEntryFails)
{
    const auto cell = committed_cell();
    Work item;
    run(item, {"early", "late"}, [](std::size_t, const TablePoint& point) { return plane(point); });
    const auto json = committed_json(cell, {item.work.table}, "make cells", "abc1234");

    auto broken = json;
    broken["groups"][0]["tables"][0].erase("pushout");
    EXPECT_NE(error_of([&] { read_committed(cell, ns_corner(), broken, "committed"); }).find("'pushout' is missing"),
              std::string::npos);
    broken = json;
    broken["groups"][0]["tables"][0]["pass_fail"][1][0] = "fast";
    EXPECT_NE(error_of([&] { read_committed(cell, ns_corner(), broken, "committed"); }).find("not a number"),
              std::string::npos);
    broken = json;
    broken["groups"][0]["tables"][0]["pushout"][1].erase(0);
    EXPECT_NE(error_of([&] { read_committed(cell, ns_corner(), broken, "committed"); }).find("does not have"),
              std::string::npos);
    for (const auto* key : {"pass_fail", "pass_fail_history", "pushout_history", "histories", "history_values"}) {
        broken = json;
        broken["groups"][0]["tables"][0].erase(key);
        const auto message = error_of([&] { read_committed(cell, ns_corner(), broken, "committed"); });
        EXPECT_NE(message.find(fmt::format("committed follow rise_constraint: '{}' is missing", key)),
                  std::string::npos)
            << message;
    }
    broken = json;
    broken["groups"][0]["tables"][0]["pushout_history"][1][1] = "changed";
    EXPECT_NE(error_of([&] { read_committed(cell, ns_corner(), broken, "committed"); })
                  .find("names history 'changed', which the table was not searched in"),
              std::string::npos);
    broken = json;
    broken["groups"][0]["tables"][0]["histories"] = {"held", "changed"};
    EXPECT_NE(error_of([&] { read_committed(cell, ns_corner(), broken, "committed"); }).find("the description's [held]"),
              std::string::npos);
    broken = json;
    broken["groups"][0]["tables"][0]["history_values"]["held"].erase("pushout");
    EXPECT_NE(error_of([&] { read_committed(cell, ns_corner(), broken, "committed"); })
                  .find("history_values held: 'pushout' is missing"),
              std::string::npos);
    broken = json;
    broken["cell"] = "nokit_cell";
    EXPECT_NE(error_of([&] { read_committed(cell, ns_corner(), broken, "committed"); }).find("not judge_probe"),
              std::string::npos);
    broken = json;
    broken["groups"][0]["tables"].clear();
    EXPECT_NE(error_of([&] { read_committed(cell, ns_corner(), broken, "committed"); }).find("table is missing"),
              std::string::npos);
}

// Each history keeps its own largest state, the larger history is written
// with its name, and both reach the results in either order
TEST(ConstraintHistories, LargerHistoryIsWrittenAndEachIsKept)
{
    for (const bool changed_larger : {false, true}) {
        Work item;
        run(item, {"one"}, [&](std::size_t state, const TablePoint& point) {
            auto values = plane(point);
            const bool changed = state == 1;
            const double shift = changed == changed_larger ? 4.0 : 0.0;
            return std::pair<double, double>{values.first + shift, values.second + shift};
        }, {history_held, history_changed});
        const auto& table = item.work.table;
        const auto larger = changed_larger ? history_changed : history_held;
        const auto smaller = changed_larger ? history_held : history_changed;
        EXPECT_EQ(table.pass_fail[1][1].history, larger);
        EXPECT_NEAR(table.pass_fail[1][1].value, 0.054, 1e-12);
        EXPECT_NEAR(table.history_pass_fail.at(smaller)[1][1], 0.050, 1e-12);
        EXPECT_NEAR(table.history_pushout.at(larger)[0][0], 0.019, 1e-12);

        const auto json = to_json(table);
        EXPECT_EQ(json.at("histories"), nlohmann::json({history_held, history_changed}));
        EXPECT_EQ(json.at("pushout_history")[0][1], larger);
        EXPECT_NEAR(json.at("history_values").at(smaller).at("pass_fail")[1][1].get<double>(), 0.050, 1e-12);
        EXPECT_EQ(json.at("states")[1].at("history"), history_changed);
    }
}

TEST(ConstraintResearch, PointsParseAndGarbledOnesFail)
{
    const auto point = parse_research("clk_pulse/rise_constraint/0");
    EXPECT_EQ(point.constraint, "clk_pulse");
    EXPECT_EQ(point.table, "rise_constraint");
    EXPECT_EQ(point.related, 0u);
    EXPECT_EQ(parse_research("gate_setup/fall_constraint/1/2").constrained, 2u);
    for (const auto* text : {"clk_pulse/rise_constraint", "clk_pulse/high/0", "clk_pulse/rise_constraint/x",
                             "clk_pulse/rise_constraint/0/1/2", "/rise_constraint/0", "clk_pulse/rise_constraint/-1"})
        EXPECT_THROW(parse_research(text), SearchError) << text;
}

TEST(ConstraintResearch, LargerStateReplacesTheCommittedPointInEitherOrder)
{
    const auto cell = committed_cell();
    Work item;
    run(item, {"early", "late"}, [](std::size_t, const TablePoint& point) { return plane(point); });
    for (const bool late_larger : {false, true}) {
        auto committed = item.work.table;
        const Research research{"follow", "rise_constraint", 1, 0};
        auto work = research_work(cell, committed, research);
        ASSERT_EQ(work.states.size(), 2u);
        PointResult small;
        small.pass_fail = 31e-12;
        small.pushout = 36e-12;
        PointResult large;
        large.pass_fail = 33e-12;
        large.pushout = 38e-12;
        work.found[0][{0.5, 0.05}] = late_larger ? small : large;
        work.found[1][{0.5, 0.05}] = late_larger ? large : small;
        apply_research(committed, research, work);
        EXPECT_NEAR(committed.pass_fail[1][0].value, 0.033, 1e-12);
        EXPECT_NEAR(committed.pushout[1][0].value, 0.038, 1e-12);
        EXPECT_EQ(committed.pushout[1][0].state, late_larger ? "late" : "early");
        // the other points keep their committed values
        EXPECT_NEAR(committed.pass_fail[0][0].value, 0.010, 1e-12);
    }
    EXPECT_THROW(research_work(cell, item.work.table, {"follow", "rise_constraint", 2, 0}), SearchError);
    EXPECT_EQ(resolve_research(parse_research("follow/rise_constraint/last/last"), item.work.table).related, 1u);
    EXPECT_EQ(resolve_research(parse_research("follow/rise_constraint/0/last"), item.work.table).constrained, 1u);
    EXPECT_THROW(research_work(cell, item.work.table, {"nokit", "rise_constraint", 0, 0}), SearchError);
}

// ---------------------------------------------------------------------------
// decks of later rounds
// ---------------------------------------------------------------------------
namespace {

// rc_gate's D setup rise in the state 'enable', after the kit grid, its
// centre check and the edge check, with the new points' decks made
void later_round(Work& item, const CellDescription& cell)
{
    const auto& constraint = cell.constraints.at(0);
    start(item, {"enable"});
    item.work.constraint = &constraint;
    item.work.table.constraint = constraint.name;
    item.work.states.assign(1, &constraint.states.at(0));
    item.reference_offset = [&cell, &constraint](const TablePoint& point) {
        return make_layout(cell, constraint, constraint.states.at(0), probe::corner(), point.first, point.second,
                           history_held)
            .reference_offset;
    };
    round(item, bent);
    round(item, bent);
    round(item, bent);
    ASSERT_FALSE(item.work.refiner->unknown().empty());

    auto setting = probe::setting();
    setting.netlist = probe::cases + "/rc_gate.spice";
    next_decks(item.work, cell, probe::corner(), setting, {"CLK", "D", "VGND", "VPWR", "Q"});
}

}  // namespace

// After the kit grid, its centre check and the edge check, the new points
// are searched at their own related and constrained slews, each from its
// state's grid value there, with the edge check's probes as bracket ends
// and its reference probe in place of their own
TEST(ConstraintNextDecks, NewPointsStartFromTheirStateAndTheEdgeCheck)
{
    const auto cell = load_description(probe::cases + "/rc_gate.toml");
    Work item;
    later_round(item, cell);
    ASSERT_EQ(item.work.kind, DeckKind::search);
    ASSERT_EQ(item.work.decks.size(), 1u);
    const auto& points = item.work.decks[0].points;
    ASSERT_EQ(points.size(), 2u);
    ASSERT_EQ(item.work.deck_points.size(), 2u);
    for (std::size_t k = 0; k < points.size(); ++k) {
        const auto& [point, role] = item.work.deck_points[k];
        EXPECT_EQ(role, PointRole::grid);
        EXPECT_NEAR(point.first, 0.255, 1e-12);
        EXPECT_EQ(points[k].related, point.first);
        EXPECT_EQ(points[k].constrained, point.second);
        ASSERT_TRUE(points[k].prior);
        EXPECT_NEAR(points[k].prior->first, plane(point).first * 1e-12, 1e-15);
        EXPECT_EQ(points[k].half_width, refined_half_width);
        EXPECT_TRUE(points[k].guess.empty());
        EXPECT_EQ(points[k].known.size(), 4u);
        ASSERT_TRUE(points[k].reference);
        EXPECT_EQ(points[k].reference->related, point.first);
        EXPECT_EQ(points[k].reference->constrained, point.second);
        EXPECT_EQ(points[k].reference->where, "d_setup rise_constraint 'enable' (held)");
        EXPECT_DOUBLE_EQ(points[k].reference->reference, 50e-12);
    }
    // the new points lie at unequal slews
    EXPECT_NE(points[0].related, points[0].constrained);
    const auto& deck = item.work.decks[0].job.deck;
    EXPECT_NE(deck.find("ends known from the probes of a check"), std::string::npos);
    EXPECT_NE(deck.find("reference taken from the check of this point"), std::string::npos);
    EXPECT_NE(deck.find("from=check"), std::string::npos);
}

// The taken reference is echoed but not run, so each new point adds four
// transients to the state's counts where its log echoes five probes
TEST(ConstraintNextDecks, TakenReferenceIsNoTransientOfTheSearch)
{
    const auto cell = load_description(probe::cases + "/rc_gate.toml");
    Work item;
    later_round(item, cell);
    ASSERT_EQ(item.work.kind, DeckKind::search);
    const auto& run = item.work.table.states.at(0);
    const auto transients = run.transients;
    const auto search_transients = run.search_transients;
    const auto searched = item.work.table.points.size();

    JobResult result;
    result.log = "Circuit: * nodelle constraint search\n";
    const auto points = item.work.decks.at(0).points;
    for (std::size_t index = 0; index < points.size(); ++index) {
        const auto [pass_fail, pushout] = bent(0, item.work.deck_points[index].first);
        result.log += point_lines(index, pass_fail * 1e-12, pushout * 1e-12, points[index].reference);
    }
    take_round(item.work, {result});
    EXPECT_EQ(run.transients - transients, 4 * points.size());
    EXPECT_EQ(run.search_transients - search_transients, 4 * points.size());
    ASSERT_EQ(item.work.table.points.size(), searched + points.size());
    for (std::size_t k = searched; k < item.work.table.points.size(); ++k)
        EXPECT_EQ(item.work.table.points[k].transients, 4u);
}

// A table stopped at its limits with a failing centre is left out, and its
// miss is the failing centre searched, above or below the interpolated value
TEST(ConstraintFinishTable, TableStoppedAtItsLimitsCarriesItsSearchedMiss)
{
    for (const double miss : {2.49, 2.51, -2.49, -2.51}) {
        Work item;
        start(item, {"QF rises"});
        item.work.refiner = std::make_unique<GridRefiner>(related_index, constrained_index,
                                                          std::vector<std::string>{"pass_fail", "pushout"},
                                                          GridLimits{0, 12});
        auto value = [&](std::size_t, const TablePoint& point) {
            auto values = plane(point);
            if (point == TablePoint{0.255, 0.775})
                values.first += miss;
            return values;
        };
        for (int count = 0; count < 5 && !finished(item); ++count)
            round(item, value);
        ASSERT_TRUE(finished(item));
        finish_table(item.work);
        const auto& table = item.work.table;
        const bool inside = std::fabs(miss) < 2.5;
        EXPECT_EQ(table.written, inside) << miss << ": " << table.reason;
        EXPECT_EQ(item.work.missed, !inside);
        if (!inside) {
            EXPECT_NEAR(table.worst_miss, miss, 1e-6) << table.reason;
            EXPECT_NE(table.reason.find("made its 0 rounds"), std::string::npos) << table.reason;
        }
    }
}

// A pulse width is one axis; the wider of two states' pulses is written at each
// slew and names its state, whichever state comes first
TEST(ConstraintFinishTable, WiderPulseOfTwoStatesIsWrittenInEitherOrder)
{
    for (const bool late_first : {false, true}) {
        const std::vector<std::string> names = late_first ? std::vector<std::string>{"D to 0", "D to 1"}
                                                          : std::vector<std::string>{"D to 1", "D to 0"};
        Work item;
        start(item, names);
        auto& table = item.work.table;
        table.timing_type = "min_pulse_width";
        table.table = "fall_constraint";
        table.variables = {"related_pin_transition"};
        table.kit_constrained_index.clear();
        item.work.refiner = std::make_unique<GridRefiner>(related_index, std::vector<double>{},
                                                          std::vector<std::string>{"pass_fail", "pushout"},
                                                          constraint_limits);
        for (int count = 0; count < 20 && !finished(item); ++count)
            round(item, [&](std::size_t state, const TablePoint& point) {
                // linear in slew, 'D to 0' 3 ps wider at the last slew only
                double width = 150.0 + 100.0 * point.first;
                if (names[state] == "D to 0" && point.first == 0.5)
                    width += 3.0;
                return std::pair<double, double>{width, width + 2.0};
            });
        finish_table(item.work);
        ASSERT_TRUE(table.one_axis());
        EXPECT_NEAR(table.pass_fail.back().at(0).value, 0.203, 1e-12);
        EXPECT_EQ(table.pass_fail.back().at(0).state, "D to 0");
        EXPECT_NEAR(table.pushout.back().at(0).value, 0.205, 1e-12);
        EXPECT_EQ(table.pushout.back().at(0).state, "D to 0");
        // the first slew ties, so the first state keeps it
        EXPECT_EQ(table.pushout.front().at(0).state, names.front());
    }
}

// The research decks' logs land at the research point in each state, and a
// result count that does not match the states fails
TEST(ConstraintResearch, SearchesAreReadAtTheResearchPoint)
{
    const auto cell = committed_cell();
    Work item;
    run(item, {"early", "late"}, [](std::size_t, const TablePoint& point) { return plane(point); });
    const Research research{"follow", "rise_constraint", 1, 0};
    auto work = research_work(cell, item.work.table, research);
    std::vector<JobResult> results;
    for (std::size_t state = 0; state < work.states.size(); ++state) {
        SearchDeck deck;
        deck.cell = "judge_probe";
        deck.where = "follow rise_constraint research";
        deck.points = {{0.5, 0.05, {}, refine_half_width, {}, {}}};
        work.decks.push_back(deck);
        JobResult result;
        result.log = point_lines(0, (31.0 + state) * 1e-12, (36.0 + state) * 1e-12);
        results.push_back(result);
    }
    EXPECT_THROW(take_research(work, {results.front()}), SearchError);
    take_research(work, results);
    EXPECT_NEAR(work.found.at(1).at({0.5, 0.05}).pass_fail, 32e-12, 1e-15);
    apply_research(item.work.table, research, work);
    EXPECT_NEAR(item.work.table.pushout[1][0].value, 0.037, 1e-9);
    EXPECT_EQ(item.work.table.pushout[1][0].state, "late");
}

// The CI sample's search again keeps the committed values and fails once
// either column lands more than 1 ps away, above or below
TEST(ConstraintResearch, SearchAgainJustPastOnePicosecondFailsInEachColumn)
{
    const auto cell = committed_cell();
    Work item;
    run(item, {"early", "late"}, [](std::size_t, const TablePoint& point) { return plane(point); });
    // committed at (0.5, 0.05 ns): pass-fail 30 ps, pushout 35 ps
    for (const bool pushout_column : {false, true})
        for (const double shift : {0.99, 1.01, -0.99, -1.01}) {
            auto committed = item.work.table;
            Research research{"follow", "rise_constraint", 1, 0};
            research.compare = true;
            auto work = research_work(cell, committed, research);
            PointResult result;
            result.pass_fail = (30.0 + (pushout_column ? 0.0 : shift)) * 1e-12;
            result.pushout = (35.0 + (pushout_column ? shift : 0.0)) * 1e-12;
            PointResult lower;
            lower.pass_fail = 20e-12;
            lower.pushout = 25e-12;
            work.found[0][{0.5, 0.05}] = lower;
            work.found[1][{0.5, 0.05}] = result;
            const auto where = fmt::format("{} {:+} ps", pushout_column ? "pushout" : "pass-fail", shift);
            std::string message = "no error";
            try {
                apply_research(committed, research, work);
            } catch (const SearchError& error) {
                message = error.what();
            }
            if (std::fabs(shift) > 1.0)
                EXPECT_NE(message.find(fmt::format("searched again {:.2f} ps from the committed value", std::fabs(shift))),
                          std::string::npos)
                    << where << ": " << message;
            else
                EXPECT_EQ(message, "no error") << where;
            EXPECT_NEAR(committed.pass_fail[1][0].value, 0.030, 1e-12) << where;
            EXPECT_NEAR(committed.pushout[1][0].value, 0.035, 1e-12) << where;
        }
}
