// ---------------------------------------------------------------------------
// kit_tables.cpp  kit constraint tables, read for comparison only
// ---------------------------------------------------------------------------
#include "report/kit_tables.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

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
                const auto& group = *tables.front();

                // the template's variable order
                std::vector<std::string> variables;
                for (const auto* item : library.groups("lu_table_template"))
                    if (item->arg() == group.arg())
                        for (const char* name : {"variable_1", "variable_2"})
                            variables.push_back(text_of(*item, name));
                const bool related_first = variables.size() == 2 && variables[0] == "related_pin_transition" &&
                                           variables[1] == "constrained_pin_transition";
                const bool constrained_first = variables.size() == 2 &&
                                               variables[0] == "constrained_pin_transition" &&
                                               variables[1] == "related_pin_transition";
                if (!related_first && !constrained_first)
                    throw std::runtime_error(fmt::format("{}: template {} has no related and constrained transitions",
                                                         where, group.arg()));

                const auto* index_1 = group.find("index_1");
                const auto* index_2 = group.find("index_2");
                const auto* values = group.find("values");
                if (!index_1 || !index_2 || !values)
                    throw std::runtime_error(where + ": index_1, index_2 or values missing");
                Table result;
                result.index_1 = liberty::to_numbers(index_1->values.at(0), where);
                result.index_2 = liberty::to_numbers(index_2->values.at(0), where);
                for (const auto& row : values->values)
                    result.values.push_back(liberty::to_numbers(row, where));
                if (result.values.size() != result.index_1.size())
                    throw std::runtime_error(where + ": rows do not match index_1");
                for (const auto& row : result.values)
                    if (row.size() != result.index_2.size())
                        throw std::runtime_error(where + ": columns do not match index_2");
                if (related_first)
                    return result;

                Table swapped{result.index_2, result.index_1, {}};
                for (std::size_t j = 0; j < result.index_2.size(); ++j) {
                    swapped.values.emplace_back();
                    for (std::size_t i = 0; i < result.index_1.size(); ++i)
                        swapped.values.back().push_back(result.values[i][j]);
                }
                return swapped;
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
