// ---------------------------------------------------------------------------
// kit_tables.cpp  kit constraint tables, read for comparison only
// ---------------------------------------------------------------------------
#include "report/kit_tables.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "liberty/constraint_table.h"

namespace nodelle {

namespace {

std::string text_of(const liberty::Group& group, const std::string& name)
{
    const auto* attribute = group.find(name);
    return attribute && !attribute->values.empty() ? attribute->values.front().text : std::string();
}

}  // namespace

std::optional<Table> kit_constraint_table(const liberty::Group& library, const std::string& cell,
                                          const std::string& pin, const std::string& related_pin,
                                          const std::string& timing_type, const std::string& table)
{
    for (const auto* cell_group : library.groups("cell")) {
        if (cell_group->arg() != cell)
            continue;
        for (const auto* pin_group : cell_group->groups("pin")) {
            if (pin_group->arg() != pin)
                continue;
            for (const auto* timing : pin_group->groups("timing")) {
                if (text_of(*timing, "related_pin") != related_pin || text_of(*timing, "timing_type") != timing_type)
                    continue;
                const auto tables = timing->groups(table);
                const auto where = fmt::format("kit {} {} {} {}", cell, pin, timing_type, table);
                if (tables.empty())
                    return std::nullopt;
                if (tables.size() > 1)
                    throw std::runtime_error(where + ": two tables in one timing group");
                return liberty::constraint_table(library, *tables.front(), where);
            }
        }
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
    const auto j = find(table->index_2, constrained);
    if (!i || !j)
        return std::nullopt;
    return table->values[*i][*j];
}

}  // namespace nodelle
