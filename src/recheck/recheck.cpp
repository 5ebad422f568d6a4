// ---------------------------------------------------------------------------
// recheck.cpp  constraint recheck at v + 3 ps and v - 3 ps
// ---------------------------------------------------------------------------
#include "recheck/recheck.h"

#include <algorithm>
#include <filesystem>
#include <fstream>

#include <fmt/format.h>

#include "characterise/table.h"
#include "corner/units.h"
#include "recheck/deck.h"
#include "recheck/written.h"

namespace nodelle {

namespace fs = std::filesystem;

namespace {

using namespace recheck;

struct CellWork {
    const RecheckCell* cell = nullptr;
    WrittenCell written;
    std::vector<GroupDeck> decks;
};

std::string picoseconds(double seconds) { return fmt::format("{:.3f}", seconds * 1e12); }

std::string verdict_text(bool pass) { return pass ? "pass" : "fail"; }

std::vector<TablePlan> table_plans(const RecheckCell& cell, const ConstraintDescription& constraint,
                                   const WrittenCell& written)
{
    std::vector<TablePlan> plans;
    for (const auto& table : written.tables) {
        if (table.constraint != constraint.name || !table.written)
            continue;
        const auto where = fmt::format("{} {} {}", cell.description.name, constraint.name, table.table);
        TablePlan plan;
        plan.table = table.table;
        try {
            for (const auto& point : check_points(table.pass_fail.index_1, table.pass_fail.index_2)) {
                PointValue value;
                value.point = point;
                value.values[pass_fail_column] = bilinear(table.pass_fail, point.related, point.constrained);
                value.values[pushout_column] = bilinear(table.pushout, point.related, point.constrained);
                plan.points.push_back(value);
            }
        } catch (const TableError& error) {
            throw RecheckError(fmt::format("{}: {}", where, error.what()));
        }
        for (std::size_t s = 0; s < constraint.states.size(); ++s)
            if (constraint.states[s].table == table.table)
                plan.states.push_back(s);
        plans.push_back(plan);
    }
    return plans;
}

// ---------------------------------------------------------------------------
// judging a group
// ---------------------------------------------------------------------------
struct GroupResult {
    std::string rows;               // report table rows
    std::size_t misses = 0;
    std::vector<std::string> miss_lines;
};

GroupResult judge_group(const GroupDeck& deck, const std::vector<ProbeOutcome>& outcomes, double time_unit)
{
    GroupResult result;
    const auto& states = deck.constraint.states;
    for (std::size_t t = 0; t < deck.tables.size(); ++t) {
        const auto& table = deck.tables[t];
        for (std::size_t p = 0; p < table.points.size(); ++p) {
            const auto& value = table.points[p];
            for (const auto column : {pass_fail_column, pushout_column}) {
                const double v = value.values[column] * time_unit;
                std::vector<bool> plus;
                std::vector<bool> minus;
                std::vector<std::string> rows;
                for (const auto s : table.states) {
                    std::optional<bool> plus_pass;
                    std::optional<bool> minus_pass;
                    std::optional<double> reference_delay;
                    for (std::size_t k = 0; k < deck.probes.size(); ++k) {
                        const auto& probe = deck.probes[k];
                        if (probe.table != t || probe.point != p || probe.state != s)
                            continue;
                        if (probe.reference) {
                            reference_delay = outcomes[k].reference_delay;
                            continue;
                        }
                        if (probe.column != column)
                            continue;
                        const bool pass = column == pass_fail_column ? outcomes[k].verdict.pass_fail
                                                                     : outcomes[k].verdict.pushout;
                        (probe.sign > 0 ? plus_pass : minus_pass) = pass;
                    }
                    if (!plus_pass || !minus_pass)
                        throw RecheckError(fmt::format("{} {} {} state '{}': a probe is missing", deck.cell,
                                                       deck.constraint.name, table.table, states[s].name));
                    plus.push_back(*plus_pass);
                    minus.push_back(*minus_pass);
                    rows.push_back(fmt::format("| {} | {} | {} | {:.6g} | {:.6g} | {} | {} | {} | {} | {} | {} |",
                                               deck.constraint.name, table.table, value.point.name,
                                               value.point.related, value.point.constrained, column_name(column),
                                               picoseconds(v), states[s].name,
                                               reference_delay ? picoseconds(*reference_delay) : std::string("-"),
                                               verdict_text(*plus_pass), verdict_text(*minus_pass)));
                }

                const bool held = holds(plus, minus);
                for (const auto& row : rows)
                    result.rows += row + fmt::format(" {} |\n", held ? "holds" : "miss");
                if (held)
                    continue;
                ++result.misses;
                const auto name = fmt::format("{} {} {} {} {} point ({:.6g}, {:.6g} ns): v = {} ps", deck.cell,
                                              deck.constraint.name, table.table, column_name(column),
                                              value.point.name, value.point.related, value.point.constrained,
                                              picoseconds(v));
                std::string all_states;
                for (std::size_t i = 0; i < table.states.size(); ++i) {
                    if (!plus[i])
                        result.miss_lines.push_back(fmt::format("{}, v + 3 ps fails in state '{}'", name,
                                                                states[table.states[i]].name));
                    all_states += fmt::format("{}'{}'", i ? ", " : "", states[table.states[i]].name);
                }
                if (std::all_of(minus.begin(), minus.end(), [](bool pass) { return pass; }))
                    result.miss_lines.push_back(
                        fmt::format("{}, v - 3 ps passes in every state ({})", name, all_states));
            }
        }
    }
    return result;
}

std::string report_head(const std::string& command, const std::string& commit)
{
    return fmt::format(
        "# Constraint recheck\n\n"
        "Written by `{}` at commit {}.\n\n"
        "Each written constraint table is probed at two points taken from its own indices: the grid point of "
        "the first related and the last constrained slew, and the point at 30% of the last related and 70% of "
        "the last constrained interval. There v is the table's bilinear value, read from the results for the "
        "pass-fail column and from the Liberty for the pushout column. A column holds at a point when the probe "
        "at v + 3 ps passes that column's criterion in every side state of the table and the probe at v - 3 ps "
        "fails it in at least one. D_ref is the output delay of the reference probe where the outcome has an "
        "output edge.\n",
        command, commit);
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

}  // namespace

// ---------------------------------------------------------------------------
// recheck_constraints
// ---------------------------------------------------------------------------
RecheckSummary recheck_constraints(const std::vector<RecheckCell>& cells, const Corner& corner, Runner& runner,
                                   const std::string& command, const std::string& commit)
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
        for (const auto& constraint : cell.description.constraints) {
            const auto plans = table_plans(cell, constraint, item.written);
            if (plans.empty())
                continue;
            auto deck = group_deck(cell.description, constraint, plans, corner, cell.setting, cell.ports);
            deck.job.cache = cell.cache;
            jobs.push_back(deck.job);
            item.decks.push_back(std::move(deck));
        }
        work.push_back(std::move(item));
    }

    const auto results = jobs.empty() ? std::vector<JobResult>{} : runner.run(jobs);

    // verdicts and report
    RecheckSummary summary;
    summary.report = report_head(command, commit);
    std::size_t job = 0;
    std::size_t section = 0;
    for (const auto& item : work) {
        const auto& cell = *item.cell;
        summary.report += fmt::format("\n## {} {}\n\n", ++section, cell.description.name);

        std::string rows;
        for (const auto& deck : item.decks) {
            const auto outcomes = read_group(deck, results.at(job++), cell.setting.vdd);
            auto group = judge_group(deck, outcomes, time_unit);
            rows += group.rows;
            summary.misses += group.misses;
            summary.miss_lines.insert(summary.miss_lines.end(), group.miss_lines.begin(), group.miss_lines.end());
            summary.tables += deck.tables.size();
        }
        if (rows.empty()) {
            summary.report += "No constraint table of this cell is written.\n";
        } else {
            summary.report += "The probes of the written tables are given below.\n\n"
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
            summary.report += "\nThe tables below were left out by the search and were not rechecked.\n\n"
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

    summary.report += fmt::format("\n## {} Summary\n\n{} tables of {} cells were rechecked, with {} misses.\n",
                                  ++section, summary.tables, cells.size(), summary.misses);
    if (!summary.miss_lines.empty()) {
        summary.report += "\nThe misses are listed below.\n\n";
        for (const auto& line : summary.miss_lines)
            summary.report += "- " + line + "\n";
    }
    return summary;
}

int run_recheck(const std::vector<RecheckCell>& cells, const Corner& corner, Runner& runner,
                const std::string& command, const std::string& commit, const std::string& report_path,
                std::ostream& out, std::ostream& err)
{
    std::string report;
    int status = 1;
    try {
        const auto summary = recheck_constraints(cells, corner, runner, command, commit);
        report = summary.report;
        for (const auto& line : summary.miss_lines)
            err << "miss: " << line << "\n";
        status = summary.misses == 0 ? 0 : 1;
    } catch (const std::exception& error) {
        err << "constraint recheck: " << error.what() << "\n";
        // an old report must not outlive a failed run
        report = report_head(command, commit) + fmt::format("\n## 1 Error\n\nThe recheck stopped: {}\n", error.what());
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
