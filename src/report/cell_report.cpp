// ---------------------------------------------------------------------------
// cell_report.cpp  Markdown reports of characterisation runs
// ---------------------------------------------------------------------------
#include "report/cell_report.h"

#include <cmath>

#include <fmt/format.h>

#include "report/kit_tables.h"

namespace nodelle {

namespace {

std::string picoseconds(double value, double unit) { return fmt::format("{:.1f}", value * unit * 1e12); }

std::string kit_text(const std::optional<double>& value, double unit)
{
    return value ? picoseconds(*value, unit) : std::string("-");
}

std::optional<Table> kit_table(const liberty::Group* kit, const std::string& cell,
                               const constraints::ConstraintTable& table)
{
    if (!kit)
        return std::nullopt;
    return kit_constraint_table(*kit, cell, table.pin, table.related_pin, table.timing_type, table.table);
}

// Every grid point of one table, both criteria side by side
std::string grid_rows(const std::string& cell, const constraints::ConstraintTable& table, const liberty::Group* kit)
{
    const auto kit_values = kit_table(kit, cell, table);
    const double unit = table.time_unit;
    std::string text = "| Related (ns) | Constrained (ns) | Pass-fail (ps) | Pushout (ps) | Difference (ps) | "
                       "Set by | Kit (ps) | Transients |\n|---|---|---|---|---|---|---|---|\n";
    for (std::size_t i = 0; i < table.related_index.size(); ++i) {
        for (std::size_t j = 0; j < table.constrained_index.size(); ++j) {
            const auto& pass_fail = table.pass_fail[i][j];
            const auto& pushout = table.pushout[i][j];
            const auto state = pass_fail.state == pushout.state
                                   ? pushout.state
                                   : fmt::format("{} (pass-fail: {})", pushout.state, pass_fail.state);
            text += fmt::format("| {} | {} | {} | {} | {} | {} | {} | {} |\n", table.related_index[i],
                                table.constrained_index[j], picoseconds(pass_fail.value, unit),
                                picoseconds(pushout.value, unit), picoseconds(pushout.value - pass_fail.value, unit),
                                state, kit_text(kit_value_at(kit_values, table.related_index[i],
                                                             table.constrained_index[j]), unit),
                                table.transients_at[i][j]);
        }
    }
    return text;
}

std::string table_title(const constraints::ConstraintTable& table)
{
    return fmt::format("{} {} ({} of {} against {})", table.constraint, table.table, table.timing_type, table.pin,
                       table.related_pin);
}

std::size_t searched_points(const constraints::ConstraintTable& table)
{
    return table.related_index.size() * table.constrained_index.size() + table.checks.size();
}

bool from_cache(const constraints::ConstraintTable& table)
{
    for (const auto& state : table.states)
        if (state.cached)
            return true;
    return false;
}

std::string table_summary(const constraints::ConstraintTable& table)
{
    const auto points = searched_points(table);
    return fmt::format("{}. Searched at {} points ({} on the grid, {} between) in {} side state{}, {} transients "
                       "({:.1f} a point and state), {} model load{}, {:.0f} CPU s{}.\n",
                       table.written ? fmt::format("Written; the check points lie within {:.1f} ps of the bilinear "
                                                   "value", std::fabs(table.worst_miss))
                                     : "Left out: " + table.reason,
                       points, points - table.checks.size(), table.checks.size(), table.states.size(),
                       table.states.size() == 1 ? "" : "s", table.transients(),
                       double(table.transients()) / double(points * table.states.size()), table.states.size(),
                       table.states.size() == 1 ? "" : "s", table.cpu_seconds(),
                       from_cache(table) ? " (the run cache served some decks, which count zero)" : "");
}

std::string check_rows(const constraints::ConstraintTable& table)
{
    const double unit = table.time_unit;
    std::string text = "\nThe check points between the grid points hold the searched value against the bilinear "
                       "value of the grid.\n\n| Related (ns) | Constrained (ns) | Pass-fail (ps) | Bilinear (ps) | "
                       "Pushout (ps) | Bilinear (ps) | Set by | Transients |\n|---|---|---|---|---|---|---|---|\n";
    for (const auto& check : table.checks)
        text += fmt::format("| {:.4g} | {:.4g} | {} | {} | {} | {} | {} | {} |\n", check.related, check.constrained,
                            picoseconds(check.pass_fail.value, unit), picoseconds(check.interpolated_pass_fail, unit),
                            picoseconds(check.pushout.value, unit), picoseconds(check.interpolated_pushout, unit),
                            check.pushout.state, check.transients);
    return text;
}

// one line a table, for the head of a report
std::string overview(const std::vector<const CellResult*>& results)
{
    std::string text = "| Cell | Table | Written | Worst check point (ps) | Transients | Transients a point | "
                       "CPU s |\n|---|---|---|---|---|---|---|\n";
    for (const auto* result : results)
        for (const auto& table : result->constraints)
            text += fmt::format("| {} | {} {} | {} | {:+.1f} | {} | {:.1f} | {:.0f} |\n", result->description.name,
                                table.constraint, table.table, table.written ? "yes" : "no", table.worst_miss,
                                table.transients(),
                                double(table.transients()) / double(searched_points(table) * table.states.size()),
                                table.cpu_seconds());
    return text;
}

}  // namespace

std::string cell_report(const CellResult& result, const liberty::Group* kit, const std::string& command,
                        const std::string& commit)
{
    std::string text = fmt::format("# {}\n\nWritten by `{}` at commit {}.\n\n", result.description.name, command,
                                   commit);

    // delay tables
    text += "## Delay and slew tables\n\n";
    text += "| Arc | Grid | Rounds | Sweeps | Transients (kit grid) | Transients (all) | Worst centre error | "
            "Written |\n|---|---|---|---|---|---|---|---|\n";
    for (const auto& arc : result.arcs)
        text += fmt::format("| {} | {} x {} | {} | {} | {} | {} | {:.2f}% | {} |\n", arc.arc.name, arc.index_1.size(),
                            arc.index_2.size(), arc.rounds, arc.sweeps, arc.kit_grid_transients, arc.transients,
                            100.0 * arc.worst_error, arc.passed ? "yes" : "no");
    text += "\nThe slowest side state of each table, and at how many grid points it was slowest, is given below.\n\n"
            "| Arc | Table | Slowest state | Points |\n|---|---|---|---|\n";
    for (const auto& arc : result.arcs)
        for (const auto& [table, state] : arc.slowest_state)
            text += fmt::format("| {} | {} | {} | {} of {} |\n", arc.arc.name, table, state,
                                arc.slowest_count.at(table), arc.index_1.size() * arc.index_2.size());

    // constraint tables
    if (!result.constraints.empty()) {
        text += "\n## Constraint tables\n\nEach value is the largest over the table's side states, searched to "
                "0.5 ps under both criteria. The pushout value is written. The kit's value is read for comparison "
                "only.\n";
        for (const auto& table : result.constraints) {
            text += fmt::format("\n### {}\n\n{}\n", table_title(table), table_summary(table));
            text += grid_rows(result.description.name, table, kit);
            text += check_rows(table);
        }
    }

    text += "\n## Pin capacitance\n\nCharge over swing (pF).\n\n| Pin | Rise | Fall |\n|---|---|---|\n";
    for (const auto& [pin, capacitance] : result.capacitance)
        text += fmt::format("| {} | {:.6f} | {:.6f} |\n", pin, capacitance.rise, capacitance.fall);
    text += fmt::format("\nModel loads: {} (one a sweep or search deck).\n", result.model_loads);
    return text;
}

std::string constraints_report(const std::vector<CellResult>& results, const liberty::Group* kit,
                               const std::string& command, const std::string& commit)
{
    std::string text = fmt::format(
        "# Constraint tables\n\n<!-- Generated by `{}` at commit {}; copied here by `make commit-lib`. -->\n\n"
        "Setup and hold were searched by `{}` at commit {} on the kit's 3 by 3 grid of related and constrained "
        "slews, at tt, 25 C and 1.8 V with 5 fF on the output. Each value is the largest over the table's side "
        "states. Pass-fail asks only for the right final outcome; pushout also holds the output edge to 1.10 "
        "times its reference delay, or a standing output's glitch below 10% of the swing, and is the value "
        "written to the library. The kit's value at the same point is read for comparison and written nowhere.\n\n"
        "A table is written only where the searched value at every check point between the grid points lies within "
        "2.5 ps of the grid's bilinear value. The tables are listed below.\n\n",
        command, commit, command, commit);
    std::vector<const CellResult*> pointers;
    for (const auto& result : results)
        pointers.push_back(&result);
    text += overview(pointers);
    for (const auto& result : results) {
        if (result.constraints.empty())
            continue;
        text += fmt::format("\n## {}\n", result.description.name);
        for (const auto& table : result.constraints) {
            text += fmt::format("\n### {}\n\n{}\n", table_title(table), table_summary(table));
            text += grid_rows(result.description.name, table, kit);
            text += check_rows(table);
        }
    }
    return text;
}

}  // namespace nodelle
