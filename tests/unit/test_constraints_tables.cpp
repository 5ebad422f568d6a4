// ---------------------------------------------------------------------------
// test_constraints_tables.cpp  largest state, setup-hold sums, table checks
// ---------------------------------------------------------------------------
#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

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
            table.pass_fail.back().push_back({value, "only"});
            table.pushout.back().push_back({value + 0.005, "only"});
        }
    }
    return table;
}

// Setup and hold of D that sum to `sum` ps at (0.5, 1.5 ns) in `column` and
// to at least 10 ps everywhere else, from a setup of 120.3 ps there
std::vector<ConstraintTable> sums_of(double sum, bool pushout_column)
{
    auto setup = table_of("setup_rising", "D", {{0.05, 0.06}, {0.07, 0.1203}});
    auto hold = table_of("hold_rising", "D", {{-0.04, -0.05}, {-0.06, -0.1103}});
    auto& cell = (pushout_column ? hold.pushout : hold.pass_fail)[1][1];
    cell.value = (pushout_column ? -0.1253 : -0.1203) + sum * 1e-3;
    return {setup, hold};
}

// ---------------------------------------------------------------------------
// finished tables
// ---------------------------------------------------------------------------
constexpr double step = 0.5e-12;             // s, the resolution

// The lines of one clean point search, values in seconds
std::string point_lines(std::size_t index, double pass_fail, double pushout)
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
        lines += fmt::format("probe {} {} off={:.6g} fin=1.8 exc=1.8 dly=5e-11 pf={} po={} ph={}\n", index, k,
                             probes[k].offset, int(probes[k].pass_fail), int(probes[k].pushout), probes[k].phase);
    return lines + fmt::format("search {} st=0 pf={:.6g} po={:.6g} lo={:.6g} plo={:.6g} ref=5e-11 n1=2 n2=2 wid1=0 "
                               "wid2=0 w1=1e-10 w2=1e-10\n",
                               index, pass_fail, pushout, pass_fail - step, pushout - step);
}

// Searched values of one state, in ps: the grid as [related][constrained],
// then the check point
struct StateValues {
    std::string name;
    std::vector<std::vector<double>> pass_fail;
    std::vector<std::vector<double>> pushout;
    double check_pass_fail = 0.0;
    double check_pushout = 0.0;
};

// Grid corners that all differ, and the check point at 30% of the related
// and 70% of the constrained interval
const std::vector<double> related_index = {0.01, 0.5};
const std::vector<double> constrained_index = {0.05, 1.5};
const std::vector<std::vector<double>> corner_pass_fail = {{10.0, 20.0}, {30.0, 50.0}};
const std::vector<std::vector<double>> corner_pushout = {{15.0, 25.0}, {35.0, 55.0}};
constexpr double u = 0.3;
constexpr double v = 0.7;

double bilinear_of(const std::vector<std::vector<double>>& grid)
{
    return grid[0][0] * (1 - u) * (1 - v) + grid[1][0] * u * (1 - v) + grid[0][1] * (1 - u) * v + grid[1][1] * u * v;
}

StateValues exact_state(const std::string& name)
{
    return {name, corner_pass_fail, corner_pushout, bilinear_of(corner_pass_fail), bilinear_of(corner_pushout)};
}

// A plan of the 2 by 2 grid in a snake and its check point, one deck a state,
// finished from logs of the given values
struct Finished {
    std::vector<ConstraintState> states;
    TablePlan plan;
};

void finish(Finished& finished, const std::vector<StateValues>& values)
{
    auto& plan = finished.plan;
    auto& table = plan.table;
    table.constraint = "follow";
    table.pin = "D";
    table.related_pin = "CLK";
    table.timing_type = "setup_rising";
    table.table = "rise_constraint";
    table.variables = {"related_pin_transition", "constrained_pin_transition"};
    table.related_index = related_index;
    table.constrained_index = constrained_index;

    const std::vector<std::pair<std::size_t, std::size_t>> snake = {{0, 0}, {0, 1}, {1, 1}, {1, 0}};
    for (const auto& [i, j] : snake)
        plan.points.push_back({related_index[i], constrained_index[j], {}, first_half_width});
    CheckPoint check;
    check.related = related_index[0] + u * (related_index[1] - related_index[0]);
    check.constrained = constrained_index[0] + v * (constrained_index[1] - constrained_index[0]);
    table.checks = {check};
    plan.points.push_back({check.related, check.constrained, {{0, 1.0}}, check_bound + step});

    finished.states.clear();
    for (const auto& state : values) {
        ConstraintState description;
        description.name = state.name;
        description.table = "rise_constraint";
        finished.states.push_back(description);
    }

    std::vector<JobResult> results;
    for (std::size_t k = 0; k < values.size(); ++k) {
        const auto& state = values[k];
        plan.states.push_back(&finished.states[k]);
        SearchDeck deck;
        deck.cell = "judge_probe";
        deck.where = fmt::format("follow rise_constraint '{}'", state.name);
        deck.points = plan.points;
        plan.decks.push_back(deck);

        JobResult result;
        result.log = "Circuit: * nodelle constraint search\n";
        for (std::size_t index = 0; index < snake.size(); ++index) {
            const auto [i, j] = snake[index];
            result.log += point_lines(index, state.pass_fail[i][j] * 1e-12, state.pushout[i][j] * 1e-12);
        }
        result.log += point_lines(snake.size(), state.check_pass_fail * 1e-12, state.check_pushout * 1e-12);
        results.push_back(result);
    }
    finish_table(plan, results);
}

}  // namespace

// ---------------------------------------------------------------------------
// tests
// ---------------------------------------------------------------------------
TEST(ConstraintLargest, LargerStateWinsInEitherOrder)
{
    const auto first = largest_over_states({{"low", 0.010}, {"high", 0.012}});
    EXPECT_EQ(first.value, 0.012);
    EXPECT_EQ(first.state, "high");
    const auto second = largest_over_states({{"high", 0.012}, {"low", 0.010}});
    EXPECT_EQ(second.value, 0.012);
    EXPECT_EQ(second.state, "high");
    const auto negative = largest_over_states({{"far", -0.3}, {"near", -0.1}});
    EXPECT_EQ(negative.state, "near");
}

TEST(ConstraintLargest, TieKeepsTheFirstState)
{
    EXPECT_EQ(largest_over_states({{"one", 0.02}, {"two", 0.02}}).state, "one");
    EXPECT_EQ(largest_over_states({{"two", 0.02}, {"one", 0.02}}).state, "two");
}

TEST(ConstraintLargest, NanOrNoStateThrows)
{
    EXPECT_NE(error_of([] { largest_over_states({{"one", 0.02}, {"two", NAN}}); }).find("state 'two'"),
              std::string::npos);
    EXPECT_NE(error_of([] { largest_over_states({{"one", NAN}, {"two", 0.02}}); }).find("state 'one'"),
              std::string::npos);
    EXPECT_NE(error_of([] { largest_over_states({}); }), "no error");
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

TEST(ConstraintFinishTable, CheckPointWithinTheBoundIsWritten)
{
    for (const double miss : {2.49, 2.5})
        for (const bool pushout_column : {false, true}) {
            auto values = exact_state("QF rises");
            (pushout_column ? values.check_pushout : values.check_pass_fail) += miss;
            Finished finished;
            finish(finished, {values});
            EXPECT_TRUE(finished.plan.table.written) << finished.plan.table.reason;
            EXPECT_NEAR(finished.plan.table.worst_miss, miss, 1e-9);
        }
}

TEST(ConstraintFinishTable, CheckPointPastTheBoundIsLeftOutWithItsMiss)
{
    auto values = exact_state("QF rises");
    values.check_pass_fail += 2.6;
    Finished pass_fail;
    finish(pass_fail, {values});
    const auto& table = pass_fail.plan.table;
    EXPECT_FALSE(table.written);
    EXPECT_NE(table.reason.find("misses bilinear interpolation by 2.6 ps (pass-fail at related 0.157 ns, "
                                "constrained 1.065 ns: searched 27.7 ps, bilinear 25.1 ps)"),
              std::string::npos)
        << table.reason;

    values = exact_state("QF rises");
    values.check_pushout += 2.6;
    Finished pushout;
    finish(pushout, {values});
    EXPECT_FALSE(pushout.plan.table.written);
    EXPECT_NE(pushout.plan.table.reason.find("by 2.6 ps (pushout at related 0.157 ns"), std::string::npos)
        << pushout.plan.table.reason;
}

TEST(ConstraintFinishTable, LargerStateIsWrittenInEitherOrder)
{
    // the later state is 2 ps later at (0.5, 1.5 ns) in both columns
    auto early = exact_state("QF rises early");
    auto late = exact_state("QF rises late");
    late.pass_fail[1][1] += 2.0;
    late.pushout[1][1] += 2.0;

    for (const bool late_first : {false, true}) {
        Finished finished;
        finish(finished, late_first ? std::vector<StateValues>{late, early} : std::vector<StateValues>{early, late});
        const auto& table = finished.plan.table;
        ASSERT_EQ(table.states.size(), 2u);
        EXPECT_NEAR(table.pass_fail[1][1].value, 0.052, 1e-12);
        EXPECT_EQ(table.pass_fail[1][1].state, "QF rises late");
        EXPECT_NEAR(table.pushout[1][1].value, 0.057, 1e-12);
        EXPECT_EQ(table.pushout[1][1].state, "QF rises late");
        // the other corners tie, so the first state keeps them
        EXPECT_EQ(table.pass_fail[0][1].state, late_first ? "QF rises late" : "QF rises early");
        EXPECT_NEAR(table.pass_fail[0][1].value, 0.020, 1e-12);
        EXPECT_NEAR(table.pass_fail[1][0].value, 0.030, 1e-12);
    }
}
