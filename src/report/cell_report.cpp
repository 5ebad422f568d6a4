// ---------------------------------------------------------------------------
// cell_report.cpp  Markdown reports of characterisation runs
// ---------------------------------------------------------------------------
#include "report/cell_report.h"

#include <vector>

#include <fmt/format.h>

#include "report/constraints_report.h"

namespace nodelle {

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
        text += fmt::format("\n## Constraint tables\n\nEach value is the largest over the table's side states and "
                            "histories of the old value, searched to {} ps under both criteria, and names the state "
                            "and history that set it. The pushout value is written. The kit's value is read for "
                            "comparison only.\n",
                            constraints::resolution * 1e12);

        text += cell_findings_text(result.description.name, result.constraints, kit);
        for (const auto& table : result.constraints) {
            if (!table.committed) {
                text += constraint_table_text(result.description.name, table, result.constraints, kit, "###", true);
                continue;
            }
            text += fmt::format("\n### {} {}\n\nRead from the committed results and not searched in this run, "
                                "except for any point searched again; {} on a {} by {} grid.\n",
                                table.constraint, table.table, table.written ? "written" : "left out",
                                table.related_index.size(), std::max<std::size_t>(table.constrained_index.size(), 1));
        }
    }

    text += "\n## Pin capacitance\n\nCharge over swing (pF).\n\n| Pin | Rise | Fall |\n|---|---|---|\n";
    for (const auto& [pin, capacitance] : result.capacitance)
        text += fmt::format("| {} | {:.6f} | {:.6f} |\n", pin, capacitance.rise, capacitance.fall);
    text += fmt::format("\nModel loads: {} (one a sweep or search deck).\n", result.model_loads);
    return text;
}

}  // namespace nodelle
