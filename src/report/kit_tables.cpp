// ---------------------------------------------------------------------------
// kit_tables.cpp  kit constraint tables, read for comparison only
// ---------------------------------------------------------------------------
#include "report/kit_tables.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "corner/units.h"
#include "liberty/constraint_table.h"

namespace nodelle {

namespace {

std::string text_of(const liberty::Group& group, const std::string& name)
{
    const auto* attribute = group.find(name);
    return attribute && !attribute->values.empty() ? attribute->values.front().text : std::string();
}

const liberty::Group& find_template(const liberty::Group& library, const std::string& name, const std::string& where)
{
    const liberty::Group* found = nullptr;
    for (const auto* candidate : library.groups("lu_table_template")) {
        if (candidate->arg() != name)
            continue;
        if (found)
            throw std::runtime_error(fmt::format("{}: template {} is defined twice", where, name));
        found = candidate;
    }
    if (!found)
        throw std::runtime_error(fmt::format("{}: unknown template '{}'", where, name));
    return *found;
}

// one index line a table, one value an index entry
Table pulse_table(const liberty::Group& library, const liberty::Group& table, const std::string& where)
{
    const auto& table_template = find_template(library, table.arg(), where);
    if (text_of(table_template, "variable_1") != "related_pin_transition" || table_template.find("variable_2"))
        throw std::runtime_error(fmt::format("{}: template {} does not index related_pin_transition alone", where,
                                             table.arg()));
    if (table.find("index_2"))
        throw std::runtime_error(fmt::format("{}: a pulse width table has an index_2", where));

    const auto* index = table.find("index_1");
    if (!index)
        index = table_template.find("index_1");
    if (!index || index->values.size() != 1)
        throw std::runtime_error(fmt::format("{}: no single index_1 in the table or its template", where));
    const auto* values = table.find("values");
    if (!values || values->values.size() != 1)
        throw std::runtime_error(fmt::format("{}: a pulse width table needs one values line", where));

    Table result;
    result.index_1 = liberty::to_numbers(index->values.front(), where + " index_1");
    const auto row = liberty::to_numbers(values->values.front(), where + " values");
    if (row.size() != result.index_1.size())
        throw std::runtime_error(fmt::format("{}: {} values for {} index_1 entries", where, row.size(),
                                             result.index_1.size()));
    for (double value : row)
        result.values.push_back({value});
    return result;
}

double header_number(const liberty::Group& library, const std::string& name)
{
    const auto* attribute = library.find(name);
    if (!attribute || attribute->values.size() != 1)
        throw std::runtime_error(fmt::format("kit library: no single {} in the header", name));
    return liberty::to_number(attribute->values.front(), "kit library " + name);
}

}  // namespace

std::optional<Table> kit_constraint_table(const liberty::Group& library, const std::string& cell,
                                          const std::string& pin, const std::string& related_pin,
                                          const std::string& timing_type, const std::string& table)
{
    for (const auto* cell_group : library.groups("cell")) {
        if (cell_group->arg() != cell)
            continue;
        // every matching timing group, so that a second one holding the table is not passed over
        const auto where = fmt::format("kit {} {} {} {}", cell, pin, timing_type, table);
        const liberty::Group* found = nullptr;
        for (const auto* pin_group : cell_group->groups("pin")) {
            if (pin_group->arg() != pin)
                continue;
            for (const auto* timing : pin_group->groups("timing")) {
                if (text_of(*timing, "related_pin") != related_pin || text_of(*timing, "timing_type") != timing_type)
                    continue;
                const auto tables = timing->groups(table);
                if (tables.size() > 1)
                    throw std::runtime_error(where + ": two tables in one timing group");
                if (tables.empty())
                    continue;
                if (found)
                    throw std::runtime_error(where + ": two timing groups hold the table");
                found = tables.front();
            }
        }
        if (!found)
            return std::nullopt;
        if (timing_type == "min_pulse_width")
            return pulse_table(library, *found, where);
        return liberty::constraint_table(library, *found, where);
    }
    return std::nullopt;
}

std::optional<double> kit_value_at(const std::optional<Table>& table, double related, double constrained)
{
    if (!table)
        return std::nullopt;
    auto find = [](const std::vector<double>& axis, double value) -> std::optional<std::size_t> {
        for (std::size_t k = 0; k < axis.size(); ++k)
            if (std::fabs(axis[k] - value) <= 1e-9 * std::max(1.0, std::fabs(value)))
                return k;
        return std::nullopt;
    };
    const auto i = find(table->index_1, related);
    if (!i)
        return std::nullopt;
    if (table->index_2.empty())
        return table->values.at(*i).at(0);
    const auto j = find(table->index_2, constrained);
    if (!j)
        return std::nullopt;
    return table->values[*i][*j];
}

double kit_time_unit(const liberty::Group& library)
{
    const auto* attribute = library.find("time_unit");
    if (!attribute || attribute->values.size() != 1)
        throw std::runtime_error("kit library: no single time_unit in the header");
    return unit_scale(attribute->values.front().text, "s");
}

double kit_ramp_time(const liberty::Group& library, double slew, bool rising)
{
    const std::string edge = rising ? "rise" : "fall";
    const double lower = header_number(library, "slew_lower_threshold_pct_" + edge);
    const double upper = header_number(library, "slew_upper_threshold_pct_" + edge);
    const double derate = header_number(library, "slew_derate_from_library");
    if (!(upper > lower) || !(derate > 0.0))
        throw std::runtime_error(fmt::format("kit library: slew thresholds {}% to {}% with derate {} give no ramp",
                                             lower, upper, derate));
    return slew * derate / ((upper - lower) / 100.0);
}

}  // namespace nodelle
