// ---------------------------------------------------------------------------
// writer.cpp  Liberty groups from characterisation results
// ---------------------------------------------------------------------------
#include "liberty/writer.h"

#include <algorithm>

#include <fmt/format.h>

namespace nodelle {

namespace {

using liberty::Group;
using liberty::Value;
using liberty::format_list;
using liberty::format_number;

Value quoted(const std::string& text) { return {text, true}; }
Value plain(const std::string& text) { return {text, false}; }

const LuTemplate& kit_template(const Corner& corner, const std::string& name)
{
    for (const auto& item : corner.templates)
        if (item.name == name)
            return item;
    throw std::runtime_error(fmt::format("the corner file has no template {}", name));
}

std::string placeholder_index(std::size_t size)
{
    std::string text;
    for (std::size_t i = 1; i <= size; ++i)
        text += (i > 1 ? ", " : "") + std::to_string(i);
    return text;
}

void add_header(Group& library, const Corner& corner)
{
    library.add_complex("technology", {quoted("cmos")});
    library.add_simple("delay_model", corner.delay_model);
    library.add_simple("time_unit", corner.time_unit, true);
    library.add_simple("voltage_unit", corner.voltage_unit, true);
    library.add_simple("current_unit", corner.current_unit, true);
    library.add_simple("leakage_power_unit", corner.leakage_power_unit, true);
    library.add_simple("pulling_resistance_unit", corner.pulling_resistance_unit, true);
    library.add_complex("capacitive_load_unit",
                        {plain(format_number(corner.capacitive_load_scale)), plain(corner.capacitive_load_name)});

    library.add_simple("input_threshold_pct_rise", format_number(corner.input_threshold_rise));
    library.add_simple("input_threshold_pct_fall", format_number(corner.input_threshold_fall));
    library.add_simple("output_threshold_pct_rise", format_number(corner.output_threshold_rise));
    library.add_simple("output_threshold_pct_fall", format_number(corner.output_threshold_fall));
    library.add_simple("slew_lower_threshold_pct_rise", format_number(corner.slew_lower_rise));
    library.add_simple("slew_upper_threshold_pct_rise", format_number(corner.slew_upper_rise));
    library.add_simple("slew_lower_threshold_pct_fall", format_number(corner.slew_lower_fall));
    library.add_simple("slew_upper_threshold_pct_fall", format_number(corner.slew_upper_fall));
    library.add_simple("slew_derate_from_library", format_number(corner.slew_derate));

    library.add_simple("nom_process", format_number(corner.nom_process));
    library.add_simple("nom_temperature", format_number(corner.nom_temperature));
    library.add_simple("nom_voltage", format_number(corner.nom_voltage));
    for (const auto& conditions : corner.operating_conditions) {
        auto& group = library.add_group("operating_conditions", {quoted(conditions.name)});
        group.add_simple("process", format_number(conditions.process));
        group.add_simple("temperature", format_number(conditions.temperature));
        group.add_simple("voltage", format_number(conditions.voltage));
        if (!conditions.tree_type.empty())
            group.add_simple("tree_type", conditions.tree_type, true);
    }
    library.add_simple("default_operating_conditions", corner.default_operating_conditions, true);
    for (const auto& [name, volts] : corner.voltage_map)
        library.add_complex("voltage_map", {quoted(name), plain(format_number(volts))});
}

// A template is named by its kind and size, and by its first variable where
// that is not the kind's usual one, so that two orders never share a name
std::string template_name(std::size_t rows, std::size_t columns, const std::vector<std::string>& variables,
                          const char* kind = "delay")
{
    const char* usual = std::string(kind) == "delay" ? "input_net_transition" : "related_pin_transition";
    const auto name = fmt::format("{}_template_{}x{}", kind, rows, columns);
    return variables.at(0) == usual ? name : name + "_" + variables.at(0);
}

void add_template(Group& library, const std::vector<std::string>& variables, std::size_t rows, std::size_t columns,
                  const char* kind = "delay")
{
    const auto name = template_name(rows, columns, variables, kind);
    for (const auto* existing : library.groups("lu_table_template"))
        if (existing->arg() == name)
            return;
    auto& group = library.add_group("lu_table_template", {quoted(name)});
    group.add_simple("variable_1", variables.at(0));
    group.add_simple("variable_2", variables.at(1));
    group.add_complex("index_1", {quoted(placeholder_index(rows))});
    group.add_complex("index_2", {quoted(placeholder_index(columns))});
}

void add_table(Group& timing, const std::string& kind, const Table& table, const std::vector<std::string>& variables,
               const char* template_kind = "delay")
{
    auto& group = timing.add_group(
        kind, {quoted(template_name(table.index_1.size(), table.index_2.size(), variables, template_kind))});
    group.add_complex("index_1", {quoted(format_list(table.index_1))});
    group.add_complex("index_2", {quoted(format_list(table.index_2))});
    std::vector<Value> rows;
    for (const auto& row : table.values)
        rows.push_back(quoted(format_list(row)));
    group.add_complex("values", rows);
}

// A pulse width indexes the pin's own slew alone
void add_pulse_template(Group& library, std::size_t points)
{
    const auto name = fmt::format("pulse_template_{}", points);
    for (const auto* existing : library.groups("lu_table_template"))
        if (existing->arg() == name)
            return;
    auto& group = library.add_group("lu_table_template", {quoted(name)});
    group.add_simple("variable_1", "related_pin_transition");
    group.add_complex("index_1", {quoted(placeholder_index(points))});
}

void add_pulse_table(Group& timing, const constraints::ConstraintTable& table)
{
    auto& group = timing.add_group(table.table, {quoted(fmt::format("pulse_template_{}", table.related_index.size()))});
    group.add_complex("index_1", {quoted(format_list(table.related_index))});
    std::vector<double> values;
    for (const auto& row : table.values(true))
        values.push_back(row.at(0));
    group.add_complex("values", {quoted(format_list(values))});
}

// The kit template's variables of a delay arc, which the tables follow as
// input slew by load
const std::vector<std::string>& delay_variables(const Corner& corner, const KitCell& kit_cell, const ArcResult& arc)
{
    const auto& kit_arc = find_kit_arc(kit_cell, arc.arc.pin, arc.arc.related_pin, arc.arc.timing_type, arc.arc.when);
    const auto& variables = kit_template(corner, kit_arc.tables.at("cell_rise").template_name).variables;
    if (variables.size() != 2 || variables[0] != "input_net_transition" ||
        variables[1] != "total_output_net_capacitance")
        throw std::runtime_error(fmt::format("{}: the kit's delay template does not index input slew by load",
                                             arc.arc.name));
    return variables;
}

// A constraint table in its template's index order
Table constraint_table(const constraints::ConstraintTable& table)
{
    Table result{table.related_index, table.constrained_index, table.values(true)};
    if (table.variables.at(0) == "related_pin_transition")
        return result;
    Table swapped{table.constrained_index, table.related_index, {}};
    for (std::size_t j = 0; j < table.constrained_index.size(); ++j) {
        swapped.values.emplace_back();
        for (std::size_t i = 0; i < table.related_index.size(); ++i)
            swapped.values.back().push_back(result.values[i][j]);
    }
    return swapped;
}

std::string power_pin(const CellDescription& cell, const std::string& type)
{
    for (const auto& pg : cell.pg_pins)
        if (pg.pg_type == type)
            return pg.name;
    throw std::runtime_error(fmt::format("{} has no {} pin", cell.name, type));
}

void add_ff(Group& parent, const std::map<std::string, std::string>& ff, const std::string& next_state)
{
    const auto& variables = ff.at("variables");
    const auto comma = variables.find(',');
    auto& group = parent.add_group("ff", {quoted(variables.substr(0, comma)), quoted(variables.substr(comma + 1))});
    group.add_simple("clocked_on", ff.at("clocked_on"), true);
    group.add_simple("next_state", next_state, true);
}

}  // namespace

liberty::Group cell_library(const Corner& corner, const CellResult& result, const std::string& library_name)
{
    const auto& cell = result.description;
    Group library;
    library.type = "library";
    library.args = {quoted(library_name)};
    add_header(library, corner);

    const auto& kit_cell = corner.cells.at(cell.name);
    for (const auto& arc : result.arcs) {
        if (!arc.passed)
            continue;
        const auto& variables = delay_variables(corner, kit_cell, arc);
        add_template(library, variables, arc.index_1.size(), arc.index_2.size());
    }
    for (const auto& table : result.constraints) {
        if (!table.written)
            continue;
        if (table.one_axis())
            add_pulse_template(library, table.related_index.size());
        else
            add_template(library, table.variables, constraint_table(table).index_1.size(),
                         constraint_table(table).index_2.size(), "constraint");
    }

    auto& group = library.add_group("cell", {quoted(cell.name)});
    group.add_simple("area", format_number(result.area));
    for (const auto& [name, value] : cell.cell_attributes)
        group.add_simple(name, value, true);

    for (const auto& pg : cell.pg_pins) {
        auto& pin = group.add_group("pg_pin", {quoted(pg.name)});
        pin.add_simple("pg_type", pg.pg_type);
        pin.add_simple("voltage_name", pg.voltage_name, true);
        if (!pg.related_bias_pin.empty())
            pin.add_simple("related_bias_pin", pg.related_bias_pin, true);
        if (!pg.physical_connection.empty())
            pin.add_simple("physical_connection", pg.physical_connection);
    }

    if (cell.latch) {
        const auto& latch = *cell.latch;
        const auto variables = latch.at("variables");
        const auto comma = variables.find(',');
        auto& group_latch = group.add_group("latch", {quoted(variables.substr(0, comma)),
                                                      quoted(variables.substr(comma + 1))});
        group_latch.add_simple("data_in", latch.at("data_in"), true);
        group_latch.add_simple("enable", latch.at("enable"), true);
    }
    if (cell.ff)
        add_ff(group, *cell.ff, cell.ff->at("next_state"));

    const auto power = power_pin(cell, "primary_power");
    const auto ground = power_pin(cell, "primary_ground");
    for (const auto& pin : cell.pins) {
        auto& pin_group = group.add_group("pin", {quoted(pin.name)});
        pin_group.add_simple("direction", pin.direction);
        for (const auto& [name, value] : pin.attributes)
            pin_group.add_simple(name, value, true);
        if (pin.direction == "internal") {
            pin_group.add_simple("internal_node", pin.internal_node, true);
            continue;
        }
        pin_group.add_simple("related_power_pin", power, true);
        pin_group.add_simple("related_ground_pin", ground, true);

        if (pin.direction == "input") {
            if (pin.clock)
                pin_group.add_simple("clock", "true");
            const auto& capacitance = result.capacitance.at(pin.name);
            pin_group.add_simple("capacitance", format_number(capacitance.mean()));
            pin_group.add_simple("rise_capacitance", format_number(capacitance.rise));
            pin_group.add_simple("fall_capacitance", format_number(capacitance.fall));

            // the largest slew that a written table indexes for this pin
            double max_slew = 0.0;
            for (const auto& arc : result.arcs)
                if (arc.passed && arc.arc.related_pin == pin.name)
                    max_slew = std::max(max_slew, arc.index_1.back());
            for (const auto& table : result.constraints) {
                if (table.written && table.pin == pin.name && !table.one_axis())
                    max_slew = std::max(max_slew, table.constrained_index.back());
                if (table.written && table.related_pin == pin.name)
                    max_slew = std::max(max_slew, table.related_index.back());
            }
            if (max_slew > 0.0)
                pin_group.add_simple("max_transition", format_number(max_slew));

            for (const auto& constraint : cell.constraints) {
                if (constraint.pin != pin.name)
                    continue;
                std::vector<const constraints::ConstraintTable*> written;
                for (const auto& table : result.constraints)
                    if (table.written && table.constraint == constraint.name)
                        written.push_back(&table);
                if (written.empty())
                    continue;
                auto& timing = pin_group.add_group("timing", {});
                timing.add_simple("related_pin", constraint.related_pin, true);
                timing.add_simple("timing_type", constraint.timing_type);
                for (const auto* table : written) {
                    if (table->one_axis())
                        add_pulse_table(timing, *table);
                    else
                        add_table(timing, table->table, constraint_table(*table), table->variables, "constraint");
                }
            }
            continue;
        }

        if (!pin.function.empty())
            pin_group.add_simple("function", pin.function, true);
        if (!pin.state_function.empty())
            pin_group.add_simple("state_function", pin.state_function, true);
        double max_load = 0.0;
        double max_slew = 0.0;
        for (const auto& arc : result.arcs) {
            if (arc.arc.pin == pin.name && arc.passed) {
                max_load = std::max(max_load, arc.index_2.back());
                max_slew = std::max(max_slew, arc.index_1.back());
            }
        }
        if (max_load > 0.0)
            pin_group.add_simple("max_capacitance", format_number(max_load));
        if (max_slew > 0.0)
            pin_group.add_simple("max_transition", format_number(max_slew));

        for (const auto& arc : result.arcs) {
            if (arc.arc.pin != pin.name || !arc.passed)
                continue;
            auto& timing = pin_group.add_group("timing", {});
            timing.add_simple("related_pin", arc.arc.related_pin, true);
            if (!arc.arc.timing_sense.empty())
                timing.add_simple("timing_sense", arc.arc.timing_sense);
            timing.add_simple("timing_type", arc.arc.timing_type);
            if (!arc.arc.when.empty())
                timing.add_simple("when", arc.arc.when, true);
            const auto& variables = delay_variables(corner, kit_cell, arc);
            for (const char* kind : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
                add_table(timing, kind, arc.tables.at(kind), variables);
        }
    }

    if (cell.statetable) {
        const auto& table = *cell.statetable;
        auto& statetable = group.add_group("statetable", {quoted(table.at("inputs")), quoted(table.at("state"))});
        statetable.add_simple("table", table.at("table"), true);
    }

    // the cell without its scan path
    if (cell.test_cell) {
        auto& test_cell = group.add_group("test_cell", {});
        add_ff(test_cell, *cell.ff, cell.test_cell->at("next_state"));
        for (const auto& pin : cell.pins) {
            if (pin.direction == "internal")
                continue;
            auto& test_pin = test_cell.add_group("pin", {quoted(pin.name)});
            test_pin.add_simple("direction", pin.direction);
            if (!pin.function.empty())
                test_pin.add_simple("function", pin.function, true);
            const auto type = cell.signal_types.find(pin.name);
            if (type != cell.signal_types.end())
                test_pin.add_simple("signal_type", type->second, true);
        }
    }
    return library;
}

std::string generated_banner(const std::string& command, const std::string& commit)
{
    return fmt::format("/* Generated by `{}` at commit {}. Edit the cell description, not this file. */\n",
                       command, commit);
}

}  // namespace nodelle
