// ---------------------------------------------------------------------------
// constraint_table.cpp  constraint tables read in their template's order
// ---------------------------------------------------------------------------
#include "liberty/constraint_table.h"

#include <stdexcept>

#include <fmt/format.h>

namespace nodelle::liberty {

namespace {

constexpr const char* related_variable = "related_pin_transition";
constexpr const char* constrained_variable = "constrained_pin_transition";

// find() takes the first of a repeated attribute, so a repeat is refused
const Attribute* single(const Group& group, const std::string& name, const std::string& where)
{
    const Attribute* found = nullptr;
    for (const auto& statement : group.body) {
        if (statement.is_group || statement.attribute.name != name)
            continue;
        if (found)
            throw std::runtime_error(fmt::format("{}: {} stands twice", where, name));
        found = &statement.attribute;
    }
    return found;
}

std::string simple_value(const Group& group, const std::string& name, const std::string& where)
{
    const auto* attribute = single(group, name, where);
    if (!attribute)
        return "";
    if (attribute->values.size() != 1)
        throw std::runtime_error(fmt::format("{}: {} does not hold one value", where, name));
    return attribute->values[0].text;
}

std::vector<double> index_values(const Group& table, const Group& table_template,
                                 const std::string& name, const std::string& where)
{
    const auto* attribute = single(table, name, where);
    if (!attribute)
        attribute = single(table_template, name, where);
    if (!attribute || attribute->values.size() != 1)
        throw std::runtime_error(fmt::format("{}: no single {} in the table or its template", where, name));
    return to_numbers(attribute->values[0], where + " " + name);
}

}  // namespace

Table constraint_table(const Group& library, const Group& table, const std::string& where)
{
    const auto name = table.arg();
    const Group* table_template = nullptr;
    for (const auto* candidate : library.groups("lu_table_template")) {
        if (candidate->arg() != name)
            continue;
        if (table_template)
            throw std::runtime_error(fmt::format("{}: template {} is defined twice", where, name));
        table_template = candidate;
    }
    if (!table_template)
        throw std::runtime_error(fmt::format("{}: unknown template '{}'", where, name));

    const auto first = simple_value(*table_template, "variable_1", where + " template " + name);
    const auto second = simple_value(*table_template, "variable_2", where + " template " + name);
    const bool related_first = first == related_variable && second == constrained_variable;
    if (!related_first && !(first == constrained_variable && second == related_variable))
        throw std::runtime_error(fmt::format("{}: template {} has variables '{}' and '{}', not {} and {}", where,
                                             name, first, second, related_variable, constrained_variable));

    const auto index_1 = index_values(table, *table_template, "index_1", where);
    const auto index_2 = index_values(table, *table_template, "index_2", where);
    const auto* values = single(table, "values", where);
    if (!values || values->values.size() != index_1.size())
        throw std::runtime_error(fmt::format("{}: values need one row an index_1 entry", where));
    std::vector<std::vector<double>> rows;
    for (const auto& row : values->values) {
        rows.push_back(to_numbers(row, where + " values"));
        if (rows.back().size() != index_2.size())
            throw std::runtime_error(fmt::format("{}: a values row needs one entry an index_2 entry", where));
    }

    Table result;
    if (related_first) {
        result.index_1 = index_1;
        result.index_2 = index_2;
        result.values = rows;
        return result;
    }
    result.index_1 = index_2;
    result.index_2 = index_1;
    result.values.assign(index_2.size(), std::vector<double>(index_1.size()));
    for (std::size_t i = 0; i < index_2.size(); ++i)
        for (std::size_t j = 0; j < index_1.size(); ++j)
            result.values[i][j] = rows[j][i];
    return result;
}

}  // namespace nodelle::liberty
