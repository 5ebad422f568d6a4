// ---------------------------------------------------------------------------
// written.cpp  written constraint tables and their check points
// ---------------------------------------------------------------------------
#include "recheck/written.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "liberty/constraint_table.h"
#include "recheck/probe.h"

namespace nodelle::recheck {

namespace {

// a Liberty index printed to ten digits against the full value in the results
bool same_index(const std::vector<double>& a, const std::vector<double>& b)
{
    if (a.size() != b.size())
        return false;
    for (std::size_t k = 0; k < a.size(); ++k)
        if (std::fabs(a[k] - b[k]) > 1e-9 * std::max(std::fabs(a[k]), std::fabs(b[k])) + 1e-15)
            return false;
    return true;
}

std::string list_text(const std::vector<double>& values)
{
    return fmt::format("{:.10g}", fmt::join(values, ", "));
}

// ---------------------------------------------------------------------------
// Liberty
// ---------------------------------------------------------------------------
std::string simple_value(const liberty::Group& group, const std::string& name, const std::string& where)
{
    const auto* attribute = group.find(name);
    if (!attribute)
        return "";
    if (attribute->values.size() != 1)
        throw RecheckError(fmt::format("{}: {} does not hold one value", where, name));
    return attribute->values[0].text;
}

// The one attribute of that name in a group, or none; a second is an error
const liberty::Attribute* single(const liberty::Group& group, const std::string& name, const std::string& where)
{
    const liberty::Attribute* found = nullptr;
    for (const auto& statement : group.body) {
        if (statement.is_group || statement.attribute.name != name)
            continue;
        if (found)
            throw RecheckError(fmt::format("{}: {} stands twice", where, name));
        found = &statement.attribute;
    }
    return found;
}

// One rise_constraint or fall_constraint group of a timing group
struct LibertyTable {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string table;
    const liberty::Group* group = nullptr;
};

std::vector<LibertyTable> liberty_tables(const liberty::Group& cell, const std::string& where)
{
    std::vector<LibertyTable> tables;
    for (const auto* pin : cell.groups("pin")) {
        for (const auto& name : pin->args) {
            for (const auto* timing : pin->groups("timing")) {
                const auto timing_where = fmt::format("{} pin {} timing group of line {}", where, name.text,
                                                      timing->line);
                for (const auto* table_type : {"rise_constraint", "fall_constraint"}) {
                    const auto groups = timing->groups(table_type);
                    if (groups.size() > 1)
                        throw RecheckError(fmt::format("{}: {} {} groups", timing_where, groups.size(), table_type));
                    if (groups.empty())
                        continue;
                    tables.push_back({name.text, simple_value(*timing, "related_pin", timing_where),
                                      simple_value(*timing, "timing_type", timing_where), table_type, groups[0]});
                }
            }
        }
    }
    return tables;
}

// ---------------------------------------------------------------------------
// results
// ---------------------------------------------------------------------------
const nlohmann::json& member(const nlohmann::json& object, const std::string& name, const std::string& where)
{
    if (!object.is_object() || !object.contains(name))
        throw RecheckError(fmt::format("{}: no '{}'", where, name));
    return object.at(name);
}

std::string text_member(const nlohmann::json& object, const std::string& name, const std::string& where)
{
    const auto& value = member(object, name, where);
    if (!value.is_string())
        throw RecheckError(fmt::format("{}: '{}' is not a string", where, name));
    return value.get<std::string>();
}

std::vector<double> number_list(const nlohmann::json& value, const std::string& where)
{
    if (!value.is_array() || value.empty())
        throw RecheckError(fmt::format("{}: not a list of numbers", where));
    std::vector<double> numbers;
    for (const auto& item : value) {
        if (!item.is_number() || !std::isfinite(item.get<double>()))
            throw RecheckError(fmt::format("{}: '{}' is not a finite number", where, item.dump()));
        numbers.push_back(item.get<double>());
    }
    return numbers;
}

struct ResultTable {
    bool written = false;
    std::string reason;
    std::vector<std::string> histories;
    std::vector<double> related_index;
    std::vector<double> constrained_index;
    std::vector<std::vector<double>> pass_fail;
    std::vector<std::vector<double>> pushout;     // read only for a table left out
};

// One column of a results entry, as rows by related slew; a one-axis table
// holds a flat list of one value a slew
std::vector<std::vector<double>> result_column(const nlohmann::json& entry, const std::string& name,
                                               const ResultTable& table, bool one_axis, const std::string& where)
{
    const auto column_where = fmt::format("{} {}", where, name);
    std::vector<std::vector<double>> rows;
    if (one_axis) {
        const auto values = number_list(member(entry, name, where), column_where);
        if (values.size() != table.related_index.size())
            throw RecheckError(fmt::format("{}: {} holds {} values for {} slews", where, name, values.size(),
                                           table.related_index.size()));
        for (const double value : values)
            rows.push_back({value});
        return rows;
    }

    const auto& list = member(entry, name, where);
    if (!list.is_array() || list.size() != table.related_index.size())
        throw RecheckError(fmt::format("{}: {} needs one row a related slew", where, name));
    for (const auto& row : list) {
        rows.push_back(number_list(row, column_where));
        if (rows.back().size() != table.constrained_index.size())
            throw RecheckError(fmt::format("{}: a {} row needs one value a constrained slew", where, name));
    }
    return rows;
}

// The histories that a table was searched in, each one the description allows
std::vector<std::string> history_list(const nlohmann::json& entry, const ConstraintDescription& constraint,
                                      const std::string& where)
{
    const auto& list = member(entry, "histories", where);
    const auto allowed = fmt::format("{}", fmt::join(constraint.histories, ", "));
    if (!list.is_array() || list.empty())
        throw RecheckError(fmt::format("{}: 'histories' is not a list of histories ({})", where, allowed));
    std::vector<std::string> histories;
    for (const auto& item : list) {
        if (!item.is_string())
            throw RecheckError(fmt::format("{}: 'histories' holds {}, which is not a history name", where,
                                           item.dump()));
        const auto name = item.get<std::string>();
        if (name != history_held && name != history_changed && name != history_none)
            throw RecheckError(fmt::format("{}: 'histories' names '{}', which is not held, changed or none", where,
                                           name));
        if (std::find(constraint.histories.begin(), constraint.histories.end(), name) == constraint.histories.end())
            throw RecheckError(fmt::format("{}: 'histories' names {}, which the description of {} does not allow ({})",
                                           where, name, constraint.name, allowed));
        if (std::find(histories.begin(), histories.end(), name) != histories.end())
            throw RecheckError(fmt::format("{}: 'histories' names {} twice", where, name));
        histories.push_back(name);
    }
    return histories;
}

ResultTable result_table(const nlohmann::json& entry, const ConstraintDescription& constraint,
                         const std::string& where)
{
    const bool one_axis = constraint.pulse_width();
    ResultTable table;
    const auto& written = member(entry, "written", where);
    if (!written.is_boolean())
        throw RecheckError(fmt::format("{}: 'written' is not true or false", where));
    table.written = written.get<bool>();
    if (!table.written) {
        table.reason = text_member(entry, "reason", where);
        if (table.reason.empty())
            throw RecheckError(fmt::format("{}: a table left out needs a reason", where));
    }
    table.histories = history_list(entry, constraint, where);
    table.related_index = number_list(member(entry, "related_index", where), where + " related_index");

    // a pulse width: no constrained index
    if (one_axis) {
        const auto& constrained = member(entry, "constrained_index", where);
        if (!constrained.is_array() || !constrained.empty())
            throw RecheckError(fmt::format("{}: a pulse width's constrained_index must be empty, not {}", where,
                                           constrained.dump()));
    } else {
        table.constrained_index =
            number_list(member(entry, "constrained_index", where), where + " constrained_index");
    }

    // A written table's pushout column comes from the Liberty. One left out
    // is not in the Liberty, so both columns come from here.
    table.pass_fail = result_column(entry, "pass_fail", table, one_axis, where);
    if (!table.written)
        table.pushout = result_column(entry, "pushout", table, one_axis, where);
    return table;
}

}  // namespace

// ---------------------------------------------------------------------------
// check points
// ---------------------------------------------------------------------------
namespace {

void check_increasing(const std::vector<double>& index, const std::string& name)
{
    if (index.empty())
        throw RecheckError(fmt::format("the {} index is empty", name));
    for (std::size_t k = 1; k < index.size(); ++k)
        if (!(index[k] > index[k - 1]))
            throw RecheckError(fmt::format("the {} index ({}) does not increase", name, list_text(index)));
}

void check_axis(const std::vector<double>& index, const std::string& name)
{
    if (index.size() < 2)
        throw RecheckError(fmt::format("a {} index of {} slews has no last interval", name, index.size()));
    check_increasing(index, name);
}

// the place of x in an index, which must hold it exactly
std::size_t grid_place(const std::vector<double>& index, double x, const std::string& name)
{
    const auto found = std::find(index.begin(), index.end(), x);
    if (found == index.end())
        throw RecheckError(fmt::format("{} slew {} ns is not on the grid ({})", name, x, list_text(index)));
    return static_cast<std::size_t>(found - index.begin());
}

}  // namespace

std::string point_text(const CheckPoint& point)
{
    if (point.one_axis)
        return fmt::format("({:.6g} ns)", point.related);
    return fmt::format("({:.6g}, {:.6g} ns)", point.related, point.constrained);
}

std::vector<CheckPoint> check_points(const std::vector<double>& related_index,
                                     const std::vector<double>& constrained_index)
{
    const auto n = related_index.size();
    const auto m = constrained_index.size();
    if (n < 2 || m < 2)
        throw RecheckError(fmt::format("a constraint table of {} by {} slews has no last interval", n, m));
    const double related = related_index[n - 2] + 0.3 * (related_index[n - 1] - related_index[n - 2]);
    const double constrained = constrained_index[m - 2] + 0.7 * (constrained_index[m - 1] - constrained_index[m - 2]);
    return {{"grid", related_index.front(), constrained_index.back()}, {"off-grid", related, constrained}};
}

std::vector<CheckPoint> one_axis_check_points(const std::vector<double>& index)
{
    check_axis(index, "pulse width");
    const auto n = index.size();
    const double off = index[n - 2] + 0.3 * (index[n - 1] - index[n - 2]);
    return {{"grid", index.front(), index.front(), true}, {"off-grid", off, off, true}};
}

std::vector<CheckPoint> full_points(const std::vector<double>& related_index,
                                    const std::vector<double>& constrained_index)
{
    check_axis(related_index, "related");
    check_axis(constrained_index, "constrained");
    auto points = left_out_full_points(related_index, constrained_index);
    for (std::size_t i = 0; i + 1 < related_index.size(); ++i)
        for (std::size_t j = 0; j + 1 < constrained_index.size(); ++j)
            points.push_back({"centre", 0.5 * (related_index[i] + related_index[i + 1]),
                              0.5 * (constrained_index[j] + constrained_index[j + 1])});
    return points;
}

std::vector<CheckPoint> one_axis_full_points(const std::vector<double>& index)
{
    check_axis(index, "pulse width");
    auto points = one_axis_left_out_full_points(index);
    for (std::size_t k = 0; k + 1 < index.size(); ++k) {
        const double middle = 0.5 * (index[k] + index[k + 1]);
        points.push_back({"centre", middle, middle, true});
    }
    return points;
}

std::vector<CheckPoint> left_out_check_points(const std::vector<double>& related_index,
                                              const std::vector<double>& constrained_index)
{
    check_increasing(related_index, "related");
    check_increasing(constrained_index, "constrained");
    return {{"grid", related_index.front(), constrained_index.back()}};
}

std::vector<CheckPoint> one_axis_left_out_check_points(const std::vector<double>& index)
{
    check_increasing(index, "pulse width");
    return {{"grid", index.front(), index.front(), true}};
}

std::vector<CheckPoint> left_out_full_points(const std::vector<double>& related_index,
                                             const std::vector<double>& constrained_index)
{
    check_increasing(related_index, "related");
    check_increasing(constrained_index, "constrained");
    std::vector<CheckPoint> points;
    for (const double related : related_index)
        for (const double constrained : constrained_index)
            points.push_back({"grid", related, constrained});
    return points;
}

std::vector<CheckPoint> one_axis_left_out_full_points(const std::vector<double>& index)
{
    check_increasing(index, "pulse width");
    std::vector<CheckPoint> points;
    for (const double slew : index)
        points.push_back({"grid", slew, slew, true});
    return points;
}

double grid_value(const Table& table, const CheckPoint& point)
{
    if (point.one_axis != table.index_2.empty())
        throw RecheckError(fmt::format("point {} does not fit a table of {} axes", point_text(point),
                                       table.index_2.empty() ? 1 : 2));
    const auto row = grid_place(table.index_1, point.related, "related");
    const auto column = point.one_axis ? 0 : grid_place(table.index_2, point.constrained, "constrained");
    if (row >= table.values.size() || column >= table.values[row].size())
        throw RecheckError(fmt::format("the table holds no value at {}", point_text(point)));
    return table.values[row][column];
}

double linear(const Table& table, double x)
{
    const auto& index = table.index_1;
    if (index.size() < 2 || table.values.size() != index.size() || !table.index_2.empty())
        throw RecheckError(fmt::format("a one-axis table of {} slews and {} rows cannot be interpolated",
                                       index.size(), table.values.size()));
    for (const auto& row : table.values)
        if (row.size() != 1)
            throw RecheckError("a one-axis table needs one value a slew");
    if (!(x >= index.front() && x <= index.back()))
        throw RecheckError(fmt::format("slew {} ns lies outside the table's {} ... {} ns", x, index.front(),
                                       index.back()));
    std::size_t k = 0;
    while (k + 2 < index.size() && x > index[k + 1])
        ++k;
    const double share = (x - index[k]) / (index[k + 1] - index[k]);
    return table.values[k][0] + share * (table.values[k + 1][0] - table.values[k][0]);
}

double value_at(const Table& table, const CheckPoint& point)
{
    if (point.one_axis)
        return linear(table, point.related);
    try {
        return bilinear(table, point.related, point.constrained);
    } catch (const TableError& error) {
        throw RecheckError(error.what());
    }
}

// ---------------------------------------------------------------------------
// Liberty tables
// ---------------------------------------------------------------------------
Table liberty_constraint_table(const liberty::Group& library, const liberty::Group& table, const std::string& where)
{
    // the shared reader takes the first of a doubled attribute
    for (const auto* name : {"index_1", "index_2", "values"})
        single(table, name, where);
    try {
        return liberty::constraint_table(library, table, where);
    } catch (const std::runtime_error& error) {
        throw RecheckError(error.what());
    }
}

Table liberty_pulse_table(const liberty::Group& library, const liberty::Group& table, const std::string& where)
{
    const auto name = table.arg();
    const liberty::Group* table_template = nullptr;
    for (const auto* candidate : library.groups("lu_table_template")) {
        if (candidate->arg() != name)
            continue;
        if (table_template)
            throw RecheckError(fmt::format("{}: template {} is defined twice", where, name));
        table_template = candidate;
    }
    if (!table_template)
        throw RecheckError(fmt::format("{}: unknown template '{}'", where, name));
    const auto template_where = fmt::format("{} template {}", where, name);
    const auto* variable_1 = single(*table_template, "variable_1", template_where);
    const auto variable = variable_1 && variable_1->values.size() == 1 ? variable_1->values[0].text : std::string();
    if (variable != "related_pin_transition" || table_template->find("variable_2") ||
        table_template->find("variable_3"))
        throw RecheckError(fmt::format("{}: a pulse width template needs variable_1 related_pin_transition alone, "
                                       "not '{}'",
                                       template_where, variable));

    Table result;
    try {
        const auto* index = single(table, "index_1", where);
        if (!index)
            index = single(*table_template, "index_1", template_where);
        if (!index || index->values.size() != 1)
            throw RecheckError(fmt::format("{}: no single index_1 in the table or its template", where));
        result.index_1 = liberty::to_numbers(index->values[0], where + " index_1");
        if (table.find("index_2"))
            throw RecheckError(fmt::format("{}: a pulse width table has no index_2", where));
        const auto* values = single(table, "values", where);
        if (!values || values->values.size() != 1)
            throw RecheckError(fmt::format("{}: values need one row", where));
        const auto row = liberty::to_numbers(values->values[0], where + " values");
        if (row.size() != result.index_1.size())
            throw RecheckError(fmt::format("{}: values hold {} entries for {} slews", where, row.size(),
                                           result.index_1.size()));
        for (const double value : row)
            result.values.push_back({value});
    } catch (const RecheckError&) {
        throw;
    } catch (const std::runtime_error& error) {
        throw RecheckError(error.what());
    }
    return result;
}

// ---------------------------------------------------------------------------
// both files
// ---------------------------------------------------------------------------
WrittenCell read_written(const CellDescription& cell, const liberty::Group& library, const nlohmann::json& results,
                         const std::string& liberty_name, const std::string& results_name)
{
    // cell group
    const liberty::Group* cell_group = nullptr;
    for (const auto* candidate : library.groups("cell")) {
        if (candidate->arg() != cell.name)
            continue;
        if (cell_group)
            throw RecheckError(fmt::format("{}: cell {} stands twice", liberty_name, cell.name));
        cell_group = candidate;
    }
    if (!cell_group)
        throw RecheckError(fmt::format("{}: no cell {}", liberty_name, cell.name));

    // results by constraint and table
    std::map<std::pair<std::string, std::string>, ResultTable> results_tables;
    if (!results.is_object())
        throw RecheckError(fmt::format("{}: not a JSON object", results_name));
    if (!cell.constraints.empty() && !results.contains("constraints"))
        throw RecheckError(fmt::format("{}: no constraints, while {} describes {}", results_name, cell.name,
                                       cell.constraints.size()));
    if (results.contains("constraints")) {
        const auto& entries = results.at("constraints");
        if (!entries.is_array())
            throw RecheckError(fmt::format("{}: constraints is not a list", results_name));
        std::set<std::string> names;
        for (const auto& entry : entries) {
            const auto name = text_member(entry, "name", results_name + " constraint");
            const auto where = fmt::format("{} constraint {}", results_name, name);
            const ConstraintDescription* described = nullptr;
            for (const auto& constraint : cell.constraints)
                if (constraint.name == name)
                    described = &constraint;
            if (!described)
                throw RecheckError(fmt::format("{}: {} describes no such constraint", where, cell.name));
            if (!names.insert(name).second)
                throw RecheckError(fmt::format("{}: listed twice", where));
            if (text_member(entry, "pin", where) != described->pin ||
                text_member(entry, "related_pin", where) != described->related_pin ||
                text_member(entry, "timing_type", where) != described->timing_type)
                throw RecheckError(fmt::format("{}: pin, related_pin or timing_type differ from the description",
                                               where));

            const auto& tables = member(entry, "tables", where);
            if (!tables.is_array())
                throw RecheckError(fmt::format("{}: tables is not a list", where));
            for (const auto& table_entry : tables) {
                const auto table = text_member(table_entry, "table", where + " table");
                const auto table_where = fmt::format("{} {}", where, table);
                const bool described_table = std::any_of(
                    described->states.begin(), described->states.end(),
                    [&](const ConstraintState& state) { return state.table == table; });
                if (!described_table)
                    throw RecheckError(fmt::format("{}: no state of the description has this table", table_where));
                if (!results_tables
                         .emplace(std::make_pair(name, table),
                                  result_table(table_entry, *described, table_where))
                         .second)
                    throw RecheckError(fmt::format("{}: listed twice", table_where));
            }
        }
    }

    // the Liberty's constraint groups
    WrittenCell written;
    std::map<std::pair<std::string, std::string>, const liberty::Group*> liberty_groups;
    const auto where = fmt::format("{} cell {}", liberty_name, cell.name);
    for (const auto& table : liberty_tables(*cell_group, where)) {
        if (table.timing_type == "minimum_period") {
            written.unchecked.push_back({table.pin, table.related_pin, table.timing_type, table.table});
            continue;
        }
        const ConstraintDescription* described = nullptr;
        for (const auto& constraint : cell.constraints)
            if (constraint.pin == table.pin && constraint.related_pin == table.related_pin &&
                constraint.timing_type == table.timing_type)
                described = &constraint;
        const auto table_where = fmt::format("{} pin {} {} against {} {}", where, table.pin, table.timing_type,
                                             table.related_pin, table.table);
        if (!described)
            throw RecheckError(fmt::format("{}: no constraint description covers it", table_where));
        if (!liberty_groups.emplace(std::make_pair(described->name, table.table), table.group).second)
            throw RecheckError(fmt::format("{}: stands twice", table_where));
    }

    // every described table, from both files
    for (const auto& constraint : cell.constraints) {
        std::vector<std::string> names;
        for (const auto& state : constraint.states)
            if (std::find(names.begin(), names.end(), state.table) == names.end())
                names.push_back(state.table);
        for (const auto& name : names) {
            const auto key = std::make_pair(constraint.name, name);
            const auto table_where = fmt::format("{} {} {}", cell.name, constraint.name, name);
            const auto result = results_tables.find(key);
            if (result == results_tables.end())
                throw RecheckError(fmt::format("{}: {} does not list it", table_where, results_name));
            const auto group = liberty_groups.find(key);

            WrittenTable table;
            table.constraint = constraint.name;
            table.table = name;
            table.one_axis = constraint.pulse_width();
            table.written = result->second.written;
            table.reason = result->second.reason;
            table.histories = result->second.histories;
            if (!table.written) {
                if (group != liberty_groups.end())
                    throw RecheckError(fmt::format("{}: {} carries it but {} marks it left out", table_where,
                                                   liberty_name, results_name));
                table.pass_fail = {result->second.related_index, result->second.constrained_index,
                                   result->second.pass_fail};
                table.pushout = {result->second.related_index, result->second.constrained_index,
                                 result->second.pushout};
                written.tables.push_back(table);
                continue;
            }
            if (group == liberty_groups.end())
                throw RecheckError(fmt::format("{}: {} marks it written but {} lacks it", table_where, results_name,
                                               liberty_name));
            table.pushout = table.one_axis ? liberty_pulse_table(library, *group->second, table_where)
                                           : liberty_constraint_table(library, *group->second, table_where);
            table.pass_fail = {result->second.related_index, result->second.constrained_index,
                               result->second.pass_fail};
            if (!same_index(table.pushout.index_1, table.pass_fail.index_1) ||
                !same_index(table.pushout.index_2, table.pass_fail.index_2))
                throw RecheckError(fmt::format(
                    "{}: indices differ, related ({}) and constrained ({}) in {} against ({}) and ({}) in {}",
                    table_where, list_text(table.pushout.index_1), list_text(table.pushout.index_2), liberty_name,
                    list_text(table.pass_fail.index_1), list_text(table.pass_fail.index_2), results_name));
            written.tables.push_back(table);
        }
    }
    return written;
}

WrittenCell load_written(const CellDescription& cell, const std::string& liberty_path,
                         const std::string& results_path)
{
    liberty::Group library;
    try {
        library = liberty::parse_file(liberty_path);
    } catch (const std::runtime_error& error) {
        throw RecheckError(error.what());
    }

    std::ifstream stream(results_path);
    if (!stream)
        throw RecheckError(fmt::format("cannot open {}", results_path));
    nlohmann::json results;
    try {
        results = nlohmann::json::parse(stream);
    } catch (const nlohmann::json::exception& error) {
        throw RecheckError(fmt::format("{}: {}", results_path, error.what()));
    }
    return read_written(cell, library, results, liberty_path, results_path);
}

}  // namespace nodelle::recheck
