// ---------------------------------------------------------------------------
// test_constraints_drop.cpp  history dropped after a table's first round
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "probe.h"

#include "constraints/layout.h"
#include "constraints/tables.h"
#include "report/constraints_report.h"

using namespace nodelle;
using namespace nodelle::constraints;

namespace {

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "no error";
}

// ---------------------------------------------------------------------------
// first rounds
// ---------------------------------------------------------------------------
const std::vector<double> kit_related = {0.01, 0.5, 1.5};
const std::vector<double> kit_constrained = {0.05, 0.5, 1.5};

// A setup table whose nine kit grid points were searched in both histories,
// held at 10 + 10 i + 5 j ps in pass-fail and 5 ps later in pushout, and
// changed `below` ps under held, where below(i, j, pushout) gives it
using Below = std::function<double(std::size_t i, std::size_t j, bool pushout)>;

ConstraintTable first_round(const Below& below, const std::vector<std::string>& histories = {history_held,
                                                                                                history_changed})
{
    ConstraintTable table;
    table.constraint = "d_setup";
    table.table = "rise_constraint";
    table.timing_type = "setup_rising";
    table.kit_related_index = kit_related;
    table.kit_constrained_index = kit_constrained;
    table.histories = histories;
    for (std::size_t i = 0; i < 3; ++i)
        for (std::size_t j = 0; j < 3; ++j) {
            SearchedPoint point;
            point.related = kit_related[i];
            point.constrained = kit_constrained[j];
            const double held = 10.0 + 10.0 * i + 5.0 * j;
            point.by_history[history_held] = {held * 1e-3, (held + 5.0) * 1e-3};
            point.by_history[history_changed] = {(held - below(i, j, false)) * 1e-3,
                                                 (held + 5.0 - below(i, j, true)) * 1e-3};
            table.points.push_back(point);
        }
    return table;
}

// ---------------------------------------------------------------------------
// tables run through next_decks
// ---------------------------------------------------------------------------
constexpr double step = 0.5e-12;             // s, the resolution

// The lines of one clean point search, values in s
std::string search_lines(std::size_t index, double pass_fail, double pushout,
                         const std::optional<KnownReference>& taken = std::nullopt)
{
    std::string lines =
        taken ? fmt::format("probe {} 0 off={:.9g} fin=1.8 exc=1.8 dly=5e-11 met=-0.1 pf=1 po=1 pre=1 ph=0 "
                            "from=check\n",
                            index, taken->probe.offset)
              : fmt::format("probe {} 0 off=2e-09 fin=1.8 exc=1.8 dly=5e-11 met=0 pf=1 po=1 pre=1 ph=0\n", index);
    lines += fmt::format("probe {} 1 off={:.9g} fin=1.8 exc=1.8 dly=5e-11 met=0 pf=1 po=0 pre=1 ph=1\n", index,
                         pass_fail);
    lines += fmt::format("probe {} 2 off={:.9g} fin=1.8 exc=1.8 dly=5e-11 met=0 pf=0 po=0 pre=1 ph=1\n", index,
                         pass_fail - step);
    lines += fmt::format("probe {} 3 off={:.9g} fin=1.8 exc=1.8 dly=5e-11 met=0 pf=1 po=1 pre=1 ph=2\n", index,
                         pushout);
    lines += fmt::format("probe {} 4 off={:.9g} fin=1.8 exc=1.8 dly=5e-11 met=0 pf=1 po=0 pre=1 ph=2\n", index,
                         pushout - step);
    return lines + fmt::format("search {} st=0 pf={:.9g} po={:.9g} lo={:.9g} plo={:.9g} ref=5e-11 n1=2 n2=2 wid1=0 "
                               "wid2=0 w1=1e-10 w2=1e-10\n",
                               index, pass_fail, pushout, pass_fail - step, pushout - step);
}

// The lines of one clean check, each probe passing at or past the boundary
std::string check_lines(std::size_t index, const CheckSpec& spec, double pass_fail, double pushout,
                        double reference_offset)
{
    std::string lines = fmt::format(
        "probe {} 0 off={:.9g} fin=1.8 exc=1.8 dly=5e-11 met=-0.1 pf=1 po=1 pre=1 ph=0\n", index, reference_offset);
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

// Held bends along the related axis by 50 ps at the middle of the kit's
// span, so the first centres fail and the grid gains related points; changed
// lies `below` ps under held everywhere. Values in ps.
std::pair<double, double> bent(const std::string& history, const TablePoint& point, double below)
{
    const double u = (point.first - kit_related.front()) / (kit_related.back() - kit_related.front());
    const double v = (point.second - kit_constrained.front()) / (kit_constrained.back() - kit_constrained.front());
    double pass_fail = 20.0 + 30.0 * u + 10.0 * v + 200.0 * u * (1 - u);
    if (history == history_changed)
        pass_fail -= below;
    return {pass_fail, pass_fail + 5.0};
}

struct Refined {
    CellDescription cell = load_description(probe::cases + "/rc_gate.toml");
    TableWork work;
    std::vector<std::size_t> decks;          // built at each step
    std::vector<std::string> where;          // of every deck built after the first step
};

void start(Refined& run, GridLimits limits)
{
    const auto& constraint = run.cell.constraints.at(0);
    auto& table = run.work.table;
    table.constraint = constraint.name;
    table.pin = constraint.pin;
    table.related_pin = constraint.related_pin;
    table.timing_type = constraint.timing_type;
    table.table = "rise_constraint";
    table.variables = {"related_pin_transition", "constrained_pin_transition"};
    table.kit_related_index = kit_related;
    table.kit_constrained_index = kit_constrained;
    table.histories = {history_held, history_changed};
    run.work.constraint = &constraint;
    for (const auto& history : table.histories) {
        run.work.states.push_back(&constraint.states.at(0));
        run.work.histories.push_back(history);
        table.states.push_back({constraint.states.at(0).name, history, 0, 0, 0.0, true});
    }
    run.work.found.resize(2);
    run.work.checked.resize(2);
    run.work.refiner = std::make_unique<GridRefiner>(kit_related, kit_constrained,
                                                     std::vector<std::string>{"pass_fail", "pushout"}, limits);
}

// Every step through next_decks, each deck answered with the logs of the
// values that bent gives its history
void refine(Refined& run, double below, GridLimits limits = constraint_limits)
{
    start(run, limits);
    auto setting = probe::setting();
    setting.netlist = probe::cases + "/rc_gate.spice";
    auto& work = run.work;
    for (int count = 0; count < 60; ++count) {
        next_decks(work, run.cell, probe::corner(), setting, {"CLK", "D", "VGND", "VPWR", "Q"});
        if (work.kind == DeckKind::none)
            break;
        run.decks.push_back(work.decks.size() + work.check_decks.size());
        const auto searched = work.searched_states();
        std::vector<JobResult> results;
        for (std::size_t k = 0; k < searched.size(); ++k) {
            const auto& history = work.histories[searched[k]];
            JobResult result;
            result.log = "Circuit: * nodelle constraint search\n";
            if (work.kind == DeckKind::check) {
                const auto& deck = work.check_decks.at(k);
                for (std::size_t index = 0; index < deck.points.size(); ++index) {
                    const auto& spec = deck.points[index];
                    const auto [pass_fail, pushout] = bent(history, {spec.related, spec.constrained}, below);
                    const auto& constraint = run.cell.constraints.at(0);
                    const auto offset = make_layout(run.cell, constraint, *work.states[searched[k]], probe::corner(),
                                                    spec.related, spec.constrained, history)
                                            .reference_offset;
                    result.log += check_lines(index, spec, pass_fail * 1e-12, pushout * 1e-12, offset);
                }
                if (run.decks.size() > 1)
                    run.where.push_back(deck.where);
            } else {
                const auto& deck = work.decks.at(k);
                for (std::size_t index = 0; index < deck.points.size(); ++index) {
                    const auto [pass_fail, pushout] = bent(history, work.deck_points[index].first, below);
                    result.log += search_lines(index, pass_fail * 1e-12, pushout * 1e-12,
                                               deck.points[index].reference);
                }
                if (run.decks.size() > 1)
                    run.where.push_back(deck.where);
            }
            results.push_back(result);
        }
        take_round(work, results);
    }
    finish_table(work);
}

std::size_t index_of(const std::vector<double>& index, double value)
{
    for (std::size_t k = 0; k < index.size(); ++k)
        if (std::fabs(index[k] - value) < 1e-12)
            return k;
    return index.size();
}

bool on_kit_grid(const ConstraintTable& table, std::size_t i, std::size_t j)
{
    return index_of(kit_related, table.related_index[i]) < 3 && index_of(kit_constrained, table.constrained_index[j]) < 3;
}

// The first row of the refined grid that the kit grid does not have
std::size_t added_row(const ConstraintTable& table)
{
    for (std::size_t i = 0; i < table.related_index.size(); ++i)
        if (index_of(kit_related, table.related_index[i]) == kit_related.size())
            return i;
    throw std::runtime_error("the grid gained no related slew");
}

CellDescription drop_cell()
{
    auto cell = load_description(probe::cases + "/rc_gate.toml");
    cell.constraints.resize(1);
    cell.constraints[0].states.resize(1);
    cell.constraints[0].histories = {history_held, history_changed};
    return cell;
}

Corner ns_corner()
{
    Corner corner;
    corner.time_unit = "1ns";
    return corner;
}

}  // namespace

// ---------------------------------------------------------------------------
// the rule
// ---------------------------------------------------------------------------
TEST(ConstraintHistoryDrop, HistoryJustPastOnePicosecondBelowAtEveryKitPointIsDropped)
{
    const auto drop = history_to_drop(first_round([](std::size_t i, std::size_t j, bool pushout) {
        return i == 2 && j == 1 && pushout ? 1.01 : 1.5;
    }));
    ASSERT_TRUE(drop);
    EXPECT_EQ(drop->history, history_changed);
    EXPECT_NEAR(drop->margin, 1.01, 1e-6);
    EXPECT_EQ(drop->where, "pushout at related 1.5 ns, constrained 0.5 ns");
}

TEST(ConstraintHistoryDrop, HistoryJustInsideOnePicosecondAtOnePointIsKeptInEachColumn)
{
    for (const bool pushout_column : {false, true}) {
        const auto drop = history_to_drop(first_round([&](std::size_t i, std::size_t j, bool pushout) {
            return i == 1 && j == 2 && pushout == pushout_column ? 0.99 : 5.0;
        }));
        EXPECT_FALSE(drop) << (pushout_column ? "pushout" : "pass-fail");
    }
    EXPECT_FALSE(history_to_drop(first_round([](std::size_t, std::size_t, bool) { return 1.0; })));
}

TEST(ConstraintHistoryDrop, LowerHistoryIsDroppedWhicheverItIsAndInEitherOrder)
{
    for (const bool changed_lower : {true, false})
        for (const bool held_first : {true, false}) {
            const auto histories = held_first ? std::vector<std::string>{history_held, history_changed}
                                              : std::vector<std::string>{history_changed, history_held};
            const auto drop = history_to_drop(first_round(
                [&](std::size_t, std::size_t, bool) { return changed_lower ? 2.0 : -2.0; }, histories));
            ASSERT_TRUE(drop);
            EXPECT_EQ(drop->history, changed_lower ? history_changed : history_held);
            EXPECT_NEAR(drop->margin, 2.0, 1e-6);
        }
}

TEST(ConstraintHistoryDrop, EqualHistoriesOrOneLowerInPassFailAloneAreKept)
{
    EXPECT_FALSE(history_to_drop(first_round([](std::size_t, std::size_t, bool) { return 0.0; })));
    for (const double pushout_below : {0.0, -3.0})
        EXPECT_FALSE(history_to_drop(
            first_round([&](std::size_t, std::size_t, bool pushout) { return pushout ? pushout_below : 3.0; })));
}

TEST(ConstraintHistoryDrop, TableOfOneHistoryDropsNothing)
{
    auto table = first_round([](std::size_t, std::size_t, bool) { return 5.0; }, {history_held});
    EXPECT_FALSE(history_to_drop(table));
    table.histories = {history_none};
    table.timing_type = "min_pulse_width";
    EXPECT_FALSE(history_to_drop(table));
}

TEST(ConstraintHistoryDrop, FirstRoundWithAMissingValueFailsNamingThePoint)
{
    const auto whole = first_round([](std::size_t, std::size_t, bool) { return 5.0; });
    auto table = whole;
    table.points[4].by_history.erase(history_changed);
    EXPECT_EQ(error_of([&] { history_to_drop(table); }),
              "d_setup rise_constraint: no changed value at related 0.5 ns, constrained 0.5 ns in the first round");
    table = whole;
    table.points[8].by_history[history_held].second = std::nan("");
    EXPECT_EQ(error_of([&] { history_to_drop(table); }),
              "d_setup rise_constraint: no held value at related 1.5 ns, constrained 1.5 ns in the first round");
    table = whole;
    table.points.erase(table.points.begin() + 2);
    EXPECT_EQ(error_of([&] { history_to_drop(table); }),
              "d_setup rise_constraint: no first-round search at related 0.01 ns, constrained 1.5 ns");
}

// ---------------------------------------------------------------------------
// later rounds
// ---------------------------------------------------------------------------
// After the first round every step builds one deck, in the held history
TEST(ConstraintHistoryDrop, LaterDecksAreBuiltForTheKeptHistoryOnly)
{
    Refined run;
    refine(run, 3.0);
    const auto& table = run.work.table;
    ASSERT_TRUE(table.dropped);
    EXPECT_EQ(table.dropped->history, history_changed);
    EXPECT_NEAR(table.dropped->margin, 3.0, 1e-6);
    ASSERT_GE(run.decks.size(), 4u) << "the kit grid, its centres, the edges and the new points";
    EXPECT_EQ(run.decks[0], 2u);
    for (std::size_t k = 1; k < run.decks.size(); ++k)
        EXPECT_EQ(run.decks[k], 1u) << "step " << k;
    for (const auto& where : run.where)
        EXPECT_NE(where.find("(held)"), std::string::npos) << where;
    EXPECT_EQ(table.states[0].decks, run.decks.size());
    EXPECT_EQ(table.states[1].decks, 1u);
    EXPECT_GT(table.related_index.size(), 3u);
    EXPECT_TRUE(table.written) << table.reason;
}

// Without the drop both histories take every step, so the count above is the drop's
TEST(ConstraintHistoryDrop, HistoriesJustInsideTheMarginTakeEveryStep)
{
    Refined run;
    refine(run, 0.99);
    EXPECT_FALSE(run.work.table.dropped);
    for (const auto count : run.decks)
        EXPECT_EQ(count, 2u);
    EXPECT_GT(run.work.table.related_index.size(), 3u);
}

TEST(ConstraintHistoryDrop, FailingCentresOfATableLeftOutAreSearchedInTheKeptHistoryOnly)
{
    Refined run;
    refine(run, 3.0, GridLimits{0, 12});
    ASSERT_TRUE(run.work.table.dropped);
    EXPECT_TRUE(run.work.missed);
    EXPECT_FALSE(run.work.table.written);
    EXPECT_EQ(run.decks, (std::vector<std::size_t>{2, 1, 1}));
    EXPECT_NE(run.work.table.reason.find("made its 0 rounds"), std::string::npos) << run.work.table.reason;
}

// The dropped history keeps its values at the kit grid points and is absent
// at every point added later, where the held history sets the written value
TEST(ConstraintHistoryDrop, DroppedHistoryIsAbsentAwayFromTheKitGrid)
{
    Refined run;
    refine(run, 3.0);
    const auto& table = run.work.table;
    std::size_t absent_values = 0;
    for (std::size_t i = 0; i < table.related_index.size(); ++i)
        for (std::size_t j = 0; j < table.constrained_index.size(); ++j) {
            const auto at = fmt::format("{} ns, {} ns", table.related_index[i], table.constrained_index[j]);
            const double changed = table.history_pass_fail.at(history_changed)[i][j];
            EXPECT_EQ(is_absent(changed), !on_kit_grid(table, i, j)) << at;
            EXPECT_EQ(is_absent(table.history_pushout.at(history_changed)[i][j]), is_absent(changed)) << at;
            EXPECT_FALSE(is_absent(table.history_pass_fail.at(history_held)[i][j])) << at;
            EXPECT_EQ(table.pass_fail[i][j].history, history_held) << at;
            if (!is_absent(changed)) {
                EXPECT_NEAR(table.history_pass_fail.at(history_held)[i][j] - changed, 0.003, 1e-9) << at;
            }
            absent_values += is_absent(changed);
        }
    EXPECT_GT(absent_values, 0u);
}

// ---------------------------------------------------------------------------
// results files
// ---------------------------------------------------------------------------
TEST(ConstraintHistoryDrop, CommittedTableRoundTripsWithAbsentValues)
{
    Refined run;
    refine(run, 3.0);
    const auto cell = drop_cell();
    const auto json = committed_json(cell, {run.work.table}, "make cells", "abc1234");
    const auto& entry = json["groups"][0]["tables"][0];
    EXPECT_EQ(entry.at("history_dropped").at("history"), history_changed);
    const auto row = added_row(run.work.table);
    EXPECT_TRUE(entry.at("history_values").at(history_changed).at("pass_fail")[row][0].is_null());

    const auto back = read_committed(cell, ns_corner(), json, "committed");
    ASSERT_EQ(back.size(), 1u);
    ASSERT_TRUE(back[0].dropped);
    EXPECT_EQ(back[0].dropped->history, history_changed);
    EXPECT_NEAR(back[0].dropped->margin, run.work.table.dropped->margin, 1e-9);
    EXPECT_EQ(back[0].dropped->where, run.work.table.dropped->where);
    for (const auto& history : {history_held, history_changed})
        for (std::size_t i = 0; i < back[0].related_index.size(); ++i)
            for (std::size_t j = 0; j < back[0].constrained_index.size(); ++j) {
                const double written = run.work.table.history_pushout.at(history)[i][j];
                const double read = back[0].history_pushout.at(history)[i][j];
                EXPECT_EQ(is_absent(read), is_absent(written));
                if (!is_absent(written)) {
                    EXPECT_EQ(read, written);
                }
            }

    // committed before the drop was built: no entry and no absent value
    auto older = json;
    older["groups"][0]["tables"][0].erase("history_dropped");
    EXPECT_NE(error_of([&] { read_committed(cell, ns_corner(), older, "committed"); })
                  .find("an absent value in a history that was not dropped"),
              std::string::npos);
}

TEST(ConstraintHistoryDrop, GarbledAbsentValueOrDropFailsTheCommittedReader)
{
    Refined run;
    refine(run, 3.0);
    const auto cell = drop_cell();
    const auto json = committed_json(cell, {run.work.table}, "make cells", "abc1234");
    auto read = [&](const std::function<void(nlohmann::json&)>& change) {
        auto broken = json;
        change(broken["groups"][0]["tables"][0]);
        return error_of([&] { read_committed(cell, ns_corner(), broken, "committed"); });
    };
    const auto row = added_row(run.work.table);
    EXPECT_EQ(read([](auto&) {}), "no error");
    EXPECT_NE(read([&](auto& entry) { entry["history_values"]["changed"]["pass_fail"][row][0] = "absent"; })
                  .find(fmt::format("history_values changed pass_fail row {}: not a list of numbers", row)),
              std::string::npos);
    EXPECT_NE(read([&](auto& entry) { entry["history_values"]["held"]["pushout"][row][0] = nullptr; })
                  .find(fmt::format("history_values held pushout row {}: an absent value in a history that was not "
                                    "dropped",
                                    row)),
              std::string::npos);
    EXPECT_NE(read([](auto& entry) { entry["history_values"]["changed"]["pushout"][0][0] = nullptr; })
                  .find("the changed history has no value at the kit grid point related 0.01 ns, constrained "
                        "0.05 ns"),
              std::string::npos);
    EXPECT_NE(read([](auto& entry) { entry["history_dropped"] = nullptr; }).find("not dropped"), std::string::npos);
    EXPECT_NE(read([](auto& entry) { entry["history_dropped"]["history"] = "none"; })
                  .find("'none' is not one of two histories searched"),
              std::string::npos);
    EXPECT_NE(read([](auto& entry) { entry["history_dropped"]["margin_ps"] = 1.0; }).find("is not past the 1 ps"),
              std::string::npos);
    EXPECT_NE(read([](auto& entry) { entry["history_dropped"]["margin_ps"] = "3"; }).find("a margin in ps"),
              std::string::npos);
    EXPECT_NE(read([](auto& entry) { entry["history_dropped"].erase("where"); }).find("'where' is missing"),
              std::string::npos);
}

// The results committed before the drop was built carry no drop entry and
// still read back whole
TEST(ConstraintHistoryDrop, CommittedResultsOfEveryCellStillRead)
{
    for (const std::string name : {"dlclkp_2", "dlxtn_2", "sdfxtp_1", "sdlclkp_4"}) {
        const auto root = std::string(NODELLE_SOURCE_DIR);
        const auto cell = load_description(root + "/cells/sky130_fd_sc_hd__" + name + ".toml");
        std::ifstream file(root + "/lib/tt/sky130_fd_sc_hd__" + name + ".results.json");
        ASSERT_TRUE(file) << name;
        const auto json = nlohmann::json::parse(file);
        std::vector<ConstraintTable> tables;
        EXPECT_EQ(error_of([&] { tables = read_committed(cell, ns_corner(), json, name); }), "no error");
        EXPECT_FALSE(tables.empty()) << name;
        // a drop names one of the table's histories, at least the margin below the other
        for (const auto& table : tables) {
            if (!table.dropped)
                continue;
            const auto where = name + " " + table.constraint + " " + table.table;
            EXPECT_EQ(table.histories.size(), 2u) << where;
            EXPECT_NE(std::find(table.histories.begin(), table.histories.end(), table.dropped->history),
                      table.histories.end())
                << where;
            EXPECT_GT(table.dropped->margin, drop_margin * 1e12) << where;
        }
    }
}

// The run's tt.json goes through the report's reader with the absent values
// and the drop, and the report states the drop with its margin
TEST(ConstraintHistoryDrop, ResultsRoundTripThroughTheReportReader)
{
    Refined run;
    refine(run, 3.0);
    const auto& table = run.work.table;
    nlohmann::json results = {{"cell", "rc_gate"},
                              {"constraints",
                               {{{"name", table.constraint},
                                 {"pin", table.pin},
                                 {"related_pin", table.related_pin},
                                 {"timing_type", table.timing_type},
                                 {"tables", {to_json(table)}}}}}};
    const auto row = added_row(table);
    const auto& entry = results["constraints"][0]["tables"][0];
    EXPECT_EQ(entry.at("history_dropped").at("where"), table.dropped->where);
    EXPECT_TRUE(entry.at("history_values").at(history_changed).at("pushout")[row][0].is_null());

    const auto back = read_cell_constraints(results, "tt.json", 1e-9);
    ASSERT_EQ(back.tables.size(), 1u);
    const auto& read = back.tables[0];
    ASSERT_TRUE(read.dropped);
    EXPECT_EQ(read.dropped->history, history_changed);
    EXPECT_TRUE(is_absent(read.history_pass_fail.at(history_changed)[row][0]));
    EXPECT_FALSE(is_absent(read.history_pass_fail.at(history_changed)[0][0]));
    EXPECT_EQ(history_spreads(read).size(), 9u);

    const auto findings = constraint_findings("rc_gate", read, back.tables, nullptr);
    const auto sentence = fmt::format("The changed history lay at least 3.00 ps below the other at every kit grid "
                                      "point in both columns (least in {}), so it was dropped after the first round",
                                      table.dropped->where);
    EXPECT_TRUE(std::any_of(findings.begin(), findings.end(),
                            [&](const auto& finding) { return finding.find(sentence) != std::string::npos; }))
        << sentence;

    auto broken = results;
    broken["constraints"][0]["tables"][0]["history_values"]["changed"]["pass_fail"][row][0] = "absent";
    EXPECT_NE(error_of([&] { read_cell_constraints(broken, "tt.json", 1e-9); }).find("not a finite number"),
              std::string::npos);
    broken = results;
    broken["constraints"][0]["tables"][0]["history_values"]["changed"]["pass_fail"][0][0] = nullptr;
    EXPECT_NE(error_of([&] { read_cell_constraints(broken, "tt.json", 1e-9); })
                  .find("the dropped 'changed' history has no value at the kit grid point"),
              std::string::npos);
    broken = results;
    broken["constraints"][0]["tables"][0]["history_dropped"] = nullptr;
    EXPECT_NE(error_of([&] { read_cell_constraints(broken, "tt.json", 1e-9); })
                  .find("an absent value in a history that was not dropped"),
              std::string::npos);
    broken = results;
    broken["constraints"][0]["tables"][0].erase("history_dropped");
    EXPECT_NE(error_of([&] { read_cell_constraints(broken, "tt.json", 1e-9); }).find("no \"history_dropped\""),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// setup plus hold
// ---------------------------------------------------------------------------
// A hold whose changed value would sum to -10 ps with the setup's at a point
// where the setup dropped that history is not summed there, and is at a
// point where both searched it
TEST(ConstraintHistoryDrop, SetupHoldSumSkipsAPointWhereEitherTableDroppedTheHistory)
{
    auto table_at = [](const std::string& timing_type, double pass_fail, bool with_changed) {
        ConstraintTable table;
        table.constraint = timing_type;
        table.pin = "D";
        table.related_pin = "CLK";
        table.timing_type = timing_type;
        table.table = "rise_constraint";
        SearchedPoint point;
        point.related = 0.255;
        point.constrained = 0.5;
        point.by_history[history_held] = {pass_fail, pass_fail};
        if (with_changed)
            point.by_history[history_changed] = {pass_fail - 0.005, pass_fail - 0.005};
        table.points.push_back(point);
        return table;
    };
    for (const bool setup_dropped : {true, false}) {
        const auto setup = table_at("setup_rising", 0.1, !setup_dropped);
        const auto hold = table_at("hold_rising", -0.1, setup_dropped);
        EXPECT_EQ(error_of([&] { check_setup_hold_sums("rc_gate", {setup, hold}); }), "no error");
    }
    const auto message = error_of([&] {
        check_setup_hold_sums("rc_gate", {table_at("setup_rising", 0.1, true), table_at("hold_rising", -0.1, true)});
    });
    EXPECT_NE(message.find("(changed)"), std::string::npos) << message;
    EXPECT_NE(message.find("related 0.255 ns, constrained 0.5 ns"), std::string::npos) << message;
}
