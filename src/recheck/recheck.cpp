// ---------------------------------------------------------------------------
// recheck.cpp  constraint recheck at v + 3 ps and v - 3 ps
// ---------------------------------------------------------------------------
#include "recheck/recheck.h"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <map>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "characterise/table.h"
#include "corner/units.h"
#include "recheck/deck.h"
#include "recheck/written.h"

namespace nodelle {

namespace fs = std::filesystem;

namespace {

using namespace recheck;

struct PlannedTable {
    std::string constraint;
    TablePlan plan;
    const WrittenTable* written = nullptr;
};

struct CellWork {
    const RecheckCell* cell = nullptr;
    WrittenCell written;
    std::vector<PlannedTable> tables;
    std::vector<GroupDeck> decks;
    std::size_t conditions = 0;        // initial conditions that its states set
};

std::vector<CheckPoint> table_points(const WrittenTable& table, RecheckMode mode)
{
    const auto& related = table.pass_fail.index_1;
    const auto& constrained = table.pass_fail.index_2;
    const bool full = mode == RecheckMode::full;
    if (!table.written && table.one_axis)
        return full ? one_axis_left_out_full_points(related) : one_axis_left_out_check_points(related);
    if (!table.written)
        return full ? left_out_full_points(related, constrained) : left_out_check_points(related, constrained);
    if (table.one_axis)
        return full ? one_axis_full_points(related) : one_axis_check_points(related);
    return full ? full_points(related, constrained) : check_points(related, constrained);
}

// a written table's value is interpolated, one left out is read on its grid
double table_value(const WrittenTable& table, const Table& column, const CheckPoint& point)
{
    return table.written ? value_at(column, point) : grid_value(column, point);
}

std::vector<TablePlan> table_plans(const RecheckCell& cell, const ConstraintDescription& constraint,
                                   const WrittenCell& written, RecheckMode mode)
{
    std::vector<TablePlan> plans;
    for (const auto& table : written.tables) {
        if (table.constraint != constraint.name)
            continue;
        const auto where = fmt::format("{} {} {}", cell.description.name, constraint.name, table.table);
        TablePlan plan;
        plan.constraint = constraint.name;
        plan.table = table.table;
        try {
            for (const auto& point : table_points(table, mode)) {
                PointValue value;
                value.point = point;
                value.values[pass_fail_column] = table_value(table, table.pass_fail, point);
                value.values[pushout_column] = table_value(table, table.pushout, point);
                plan.points.push_back(value);
            }
        } catch (const RecheckError& error) {
            throw RecheckError(fmt::format("{}: {}", where, error.what()));
        }
        for (std::size_t s = 0; s < constraint.states.size(); ++s)
            if (constraint.states[s].table == table.table)
                plan.states.push_back(s);
        plan.histories = table.histories;
        plans.push_back(plan);
    }
    return plans;
}

// CI runs one deck a cell and initial condition. A full recheck cuts each
// of those into parts of whole table points, so that the workers share the
// probes.
std::vector<std::vector<TablePlan>> deck_plans(const CellDescription& cell, const std::vector<TablePlan>& plans,
                                               RecheckMode mode)
{
    const auto groups = initial_condition_groups(cell, plans);
    if (mode == RecheckMode::ci)
        return groups;
    std::vector<std::vector<TablePlan>> decks;
    for (const auto& group : groups)
        for (auto& part : probe_parts(group, full_deck_probes))
            decks.push_back(std::move(part));
    return decks;
}

std::string report_head(const std::string& command, const std::string& commit, RecheckMode mode)
{
    const auto written = fmt::format("Written by `{}` at commit {}.\n\n", command, commit);
    const std::string rule =
        "There v is the table's value at the point. The pass-fail column is read from the results, and the pushout "
        "column from the Liberty where the table is written and from the results where it was left out. A column "
        "holds at a point when the probe at v + 3 ps passes that column's criterion in every side state and "
        "history of the table and the probe at v - 3 ps fails it in at least one. A setup or hold is probed in "
        "each history that its table was searched in, with the constrained pin's old value held from the "
        "operating point (held) or set by an edge that ends P + 100 ps before the probe's first ramp, with P no "
        "less than 0.6 ns (changed). "
        "Every setup and hold probe reads the output and the state's storage nodes where that first ramp starts, "
        "and a level further than 10% of VDD from its rail stops the recheck with an error.";
    if (mode == RecheckMode::full)
        return "# Constraint recheck at every point\n\n" + written +
               "Each written constraint table is probed at every grid point and at every refinement centre. The "
               "centres of a two-axis table are the centres of the cells of its written grid, with the bilinear "
               "value, and those of a one-axis table (min_pulse_width) are the midpoints of its intervals, with the "
               "linear value. A table that the search left out of the library is probed at every grid point alone, "
               "with its searched values, because its interpolation is what failed. " +
               rule + "\n";
    return "# Constraint recheck\n\n" + written +
           "Each written constraint table is probed at two points taken from its own indices. A two-axis table is "
           "probed at the grid point of the first related and the last constrained slew, and at the point at 30% "
           "of the last related and 70% of the last constrained interval, with the bilinear value. A one-axis "
           "table (min_pulse_width) is probed at its first index and at 30% of its last interval, with the linear "
           "value. A table that the search left out of the library is probed at the same grid point, or at its "
           "first index on one axis, with its searched values. It gets no point off the grid, because its "
           "interpolation is what failed. " +
           rule + " D_ref is the output delay of the reference probe where the outcome has an output edge.\n";
}

void write_report(const std::string& path, const std::string& text)
{
    const auto parent = fs::path(path).parent_path();
    if (!parent.empty())
        fs::create_directories(parent);
    const auto temporary = path + ".tmp";
    {
        std::ofstream stream(temporary);
        stream << text;
        if (!stream)
            throw std::runtime_error(fmt::format("cannot write {}", temporary));
    }
    fs::rename(temporary, path);
}

// "9 grid, 4 centre" in the order the names first appear
std::string point_counts(const TablePlan& plan)
{
    std::vector<std::pair<std::string, std::size_t>> counts;
    for (const auto& value : plan.points) {
        auto found = std::find_if(counts.begin(), counts.end(),
                                  [&](const auto& count) { return count.first == value.point.name; });
        if (found == counts.end())
            counts.push_back({value.point.name, 1});
        else
            ++found->second;
    }
    std::string text;
    for (const auto& [name, count] : counts)
        text += fmt::format("{}{} {}", text.empty() ? "" : ", ", count, name);
    return text;
}

}  // namespace

std::string deck_sentence(std::size_t probes, std::size_t decks, std::size_t conditions, RecheckMode mode)
{
    if (decks == 1)
        return fmt::format("The cell's {} probes ran in one deck, so the models were loaded once.", probes);
    const auto apart =
        conditions > 1
            ? fmt::format(" Its states set {} different initial conditions, which cannot share a deck because an "
                          ".ic line holds for every transient of the deck.",
                          conditions)
            : std::string();
    if (mode == RecheckMode::ci)
        return fmt::format("The cell's {} probes ran in {} decks, one for each initial condition.{}", probes, decks,
                           apart);
    return fmt::format("The cell's {} probes ran in {} decks of at most {} probes, each holding whole table points.{}",
                       probes, decks, full_deck_probes, apart);
}

// ---------------------------------------------------------------------------
// recheck_constraints
// ---------------------------------------------------------------------------
RecheckSummary recheck_constraints(const std::vector<RecheckCell>& cells, const Corner& corner, Runner& runner,
                                   const std::string& command, const std::string& commit, RecheckMode mode)
{
    if (cells.empty())
        throw RecheckError("no cells to recheck");
    const double time_unit = seconds_per_time_unit(corner);

    // decks
    std::vector<CellWork> work;
    std::vector<Job> jobs;
    for (const auto& cell : cells) {
        CellWork item;
        item.cell = &cell;
        item.written = load_written(cell.description, cell.liberty_path, cell.results_path);
        std::vector<TablePlan> plans;
        for (const auto& constraint : cell.description.constraints)
            for (const auto& plan : table_plans(cell, constraint, item.written, mode)) {
                item.tables.push_back({constraint.name, plan, nullptr});
                plans.push_back(plan);
            }
        const auto parts =
            plans.empty() ? std::vector<std::vector<TablePlan>>{} : deck_plans(cell.description, plans, mode);
        item.conditions = plans.empty() ? 0 : initial_condition_groups(cell.description, plans).size();
        for (std::size_t part = 0; part < parts.size(); ++part) {
            auto deck = group_deck(cell.description, parts[part], corner, cell.setting, cell.ports);
            if (parts.size() > 1) {
                deck.job.name += fmt::format(" part {} of {}", part + 1, parts.size());
                deck.job.arc = fmt::format("part {} of {}", part + 1, parts.size());
            }
            deck.job.cache = cell.cache;
            jobs.push_back(deck.job);
            item.decks.push_back(std::move(deck));
        }
        work.push_back(std::move(item));
    }
    for (auto& item : work)
        for (auto& table : item.tables)
            for (const auto& written : item.written.tables)
                if (written.constraint == table.constraint && written.table == table.plan.table)
                    table.written = &written;

    const auto simulated = runner.simulated();
    const auto cached = runner.cached();
    const auto results = jobs.empty() ? std::vector<JobResult>{} : runner.run(jobs);

    // verdicts and report
    RecheckSummary summary;
    summary.decks = jobs.size();
    summary.simulated_decks = runner.simulated() - simulated;
    summary.cached_decks = runner.cached() - cached;
    summary.report = report_head(command, commit, mode);
    std::size_t job = 0;
    std::size_t section = 0;
    for (const auto& item : work) {
        const auto& cell = *item.cell;
        summary.report += fmt::format("\n## {} {}\n\n", ++section, cell.description.name);

        std::vector<std::vector<ProbeOutcome>> outcomes;
        for (const auto& deck : item.decks)
            outcomes.push_back(read_group(deck, results.at(job++), cell.setting.vdd));
        auto judged = judge_decks(item.decks, outcomes, time_unit);
        const auto& rows = judged.rows;
        auto& table_misses = judged.misses;
        for (const auto& [table, count] : table_misses)
            summary.misses += count;
        summary.miss_lines.insert(summary.miss_lines.end(), judged.miss_lines.begin(), judged.miss_lines.end());

        if (item.tables.empty()) {
            summary.report += "The cell has no constraint table.\n";
        } else {
            std::size_t probes = 0;
            for (const auto& deck : item.decks)
                probes += deck.probes.size();
            summary.report += deck_sentence(probes, item.decks.size(), item.conditions, mode) + "\n\n";
            std::string counts;
            for (const auto& [constraint, plan, written] : item.tables) {
                if (!written)
                    throw RecheckError(fmt::format("{} {} {}: the table is lost", cell.description.name,
                                                   constraint, plan.table));
                const auto& index = written->pass_fail;
                const auto constrained =
                    written->one_axis ? std::string("-") : fmt::format("{:.10g}", fmt::join(index.index_2, ", "));
                const auto misses = table_misses[{constraint, plan.table}];
                counts += fmt::format("| {} | {} | {} | {:.10g} | {} | {} | {} | {} | {} | {} | {} | {} |\n",
                                      constraint, plan.table, written->written ? "written" : "left out",
                                      fmt::join(index.index_1, ", "), constrained, point_counts(plan),
                                      plan.points.size(), plan.states.size(), fmt::join(plan.histories, ", "),
                                      misses, cell.results_path,
                                      written->written ? cell.liberty_path : cell.results_path);
                summary.points += plan.points.size();
                ++summary.tables;
                if (!written->written) {
                    summary.left_out_points += plan.points.size();
                    summary.left_out_misses += misses;
                    ++summary.left_out_tables;
                }
            }
            summary.report += "The points checked in each constraint table are given below, with the table's own "
                              "indices and the files that its values were read from. Each point is probed in both "
                              "columns and every state and history.\n\n"
                              "| Constraint | Table | Library | Related index (ns) | Constrained index (ns) | Points | "
                              "Count | States | Histories | Misses | Pass-fail from | Pushout from |\n"
                              "|---|---|---|---|---|---|---|---|---|---|---|---|\n" +
                              counts;
            if (mode == RecheckMode::ci)
                summary.report += "\nThe probes of every table are given below.\n\n"
                                  "| Constraint | Table | Point | Related (ns) | Constrained (ns) | Column | v (ps) | "
                                  "State | D_ref (ps) | v + 3 ps | v - 3 ps | Result |\n"
                                  "|---|---|---|---|---|---|---|---|---|---|---|---|\n" +
                                  rows;
        }

        std::string left_out;
        for (const auto& table : item.written.tables)
            if (!table.written)
                left_out += fmt::format("| {} | {} | {} |\n", table.constraint, table.table, table.reason);
        if (!left_out.empty())
            summary.report += "\nThe search left the tables below out of the library, for the reasons given. They "
                              "were rechecked on their grid alone, with both columns read from the results.\n\n"
                              "| Constraint | Table | Reason |\n|---|---|---|\n" +
                              left_out;

        std::string unchecked;
        for (const auto& table : item.written.unchecked)
            unchecked += fmt::format("| {} | {} | {} | {} |\n", table.pin, table.related_pin, table.timing_type,
                                     table.table);
        if (!unchecked.empty())
            summary.report += "\nThe Liberty tables below have no probe in the recheck and were not rechecked.\n\n"
                              "| Pin | Related pin | Timing type | Table |\n|---|---|---|---|\n" +
                              unchecked;
    }

    auto count = [](std::size_t number, const char* one, const char* many) {
        return fmt::format("{} {}", number, number == 1 ? one : many);
    };
    summary.report += fmt::format(
        "\n## {} Summary\n\n{} of {} were rechecked at {}, with {}. Of these, {} written to the library "
        "{} rechecked at {}, with {}, and {} left out by the search at {}, with {}.\n",
        ++section, count(summary.tables, "table", "tables"), count(cells.size(), "cell", "cells"),
        count(summary.points, "point", "points"), count(summary.misses, "miss", "misses"),
        count(summary.tables - summary.left_out_tables, "table", "tables"),
        summary.tables - summary.left_out_tables == 1 ? "was" : "were",
        count(summary.points - summary.left_out_points, "point", "points"),
        count(summary.misses - summary.left_out_misses, "miss", "misses"),
        count(summary.left_out_tables, "table", "tables"), count(summary.left_out_points, "point", "points"),
        count(summary.left_out_misses, "miss", "misses"));
    summary.report += fmt::format("\nThe probes ran in {}, of which {} {} simulated, each with one load of the "
                                  "models, and {} read from the run cache.\n",
                                  count(summary.decks, "deck", "decks"), summary.simulated_decks,
                                  summary.simulated_decks == 1 ? "was" : "were", summary.cached_decks);
    if (!summary.miss_lines.empty()) {
        summary.report += "\nThe misses are listed below by table and point.\n\n";
        for (const auto& line : summary.miss_lines)
            summary.report += "- " + line + "\n";
    }
    return summary;
}

int run_recheck(const std::vector<RecheckCell>& cells, const Corner& corner, Runner& runner,
                const std::string& command, const std::string& commit, const std::string& report_path,
                std::ostream& out, std::ostream& err, RecheckMode mode)
{
    std::string report;
    int status = 1;
    try {
        const auto summary = recheck_constraints(cells, corner, runner, command, commit, mode);
        report = summary.report;
        for (const auto& line : summary.miss_lines)
            err << "miss: " << line << "\n";
        status = summary.misses == 0 ? 0 : 1;
    } catch (const std::exception& error) {
        err << "constraint recheck: " << error.what() << "\n";
        // an old report must not outlive a failed run
        report = report_head(command, commit, mode) +
                 fmt::format("\n## 1 Error\n\nThe recheck stopped: {}\n", error.what());
    }
    try {
        write_report(report_path, report);
    } catch (const std::exception& error) {
        err << "constraint recheck: " << error.what() << "\n";
        status = 1;
    }
    out << report;
    return status;
}

}  // namespace nodelle
