// ---------------------------------------------------------------------------
// constraints_report.cpp  constraint tables report from the run's results
// ---------------------------------------------------------------------------
#include "report/constraints_report.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <ostream>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "characterise/grid_refiner.h"
#include "constraints/search.h"
#include "report/kit_tables.h"

namespace fs = std::filesystem;

namespace nodelle {

using constraints::ConstraintTable;
using constraints::Largest;

namespace {

// ---------------------------------------------------------------------------
// results file
// ---------------------------------------------------------------------------
using Json = nlohmann::json;

const Json& member(const Json& object, const char* name, const std::string& where)
{
    if (!object.is_object())
        throw ReportError(fmt::format("{}: not an object", where));
    const auto found = object.find(name);
    if (found == object.end())
        throw ReportError(fmt::format("{}: no \"{}\"", where, name));
    return *found;
}

std::string text_member(const Json& object, const char* name, const std::string& where)
{
    const auto& value = member(object, name, where);
    if (!value.is_string())
        throw ReportError(fmt::format("{}: \"{}\" is not a string", where, name));
    return value.get<std::string>();
}

double number_of(const Json& value, const std::string& where)
{
    if (!value.is_number() || !std::isfinite(value.get<double>()))
        throw ReportError(fmt::format("{}: not a finite number", where));
    return value.get<double>();
}

double number_member(const Json& object, const char* name, const std::string& where)
{
    return number_of(member(object, name, where), fmt::format("{} \"{}\"", where, name));
}

std::size_t count_member(const Json& object, const char* name, const std::string& where)
{
    const auto& value = member(object, name, where);
    if (!value.is_number_integer() || value.get<long long>() < 0)
        throw ReportError(fmt::format("{}: \"{}\" is not a count", where, name));
    return value.get<std::size_t>();
}

bool flag_member(const Json& object, const char* name, const std::string& where)
{
    const auto& value = member(object, name, where);
    if (!value.is_boolean())
        throw ReportError(fmt::format("{}: \"{}\" is not true or false", where, name));
    return value.get<bool>();
}

const Json& array_member(const Json& object, const char* name, const std::string& where)
{
    const auto& value = member(object, name, where);
    if (!value.is_array())
        throw ReportError(fmt::format("{}: \"{}\" is not a list", where, name));
    return value;
}

// an index line: finite and increasing
std::vector<double> index_member(const Json& object, const char* name, const std::string& where)
{
    std::vector<double> result;
    for (const auto& item : array_member(object, name, where)) {
        result.push_back(number_of(item, fmt::format("{} \"{}\"", where, name)));
        if (result.size() > 1 && !(result.back() > result[result.size() - 2]))
            throw ReportError(fmt::format("{}: \"{}\" does not increase", where, name));
    }
    return result;
}

// Every entry of a [related][constrained] grid, or of a flat list on a
// one-axis table, each read by read(item, where)
template <typename Read>
auto grid_member(const Json& object, const char* name, std::size_t rows, std::size_t columns,
                 const std::string& where, Read read)
{
    using Item = decltype(read(Json(), std::string()));
    const auto& list = array_member(object, name, where);
    if (list.size() != rows)
        throw ReportError(fmt::format("{}: \"{}\" needs {} rows, one a related slew", where, name, rows));
    std::vector<std::vector<Item>> grid(rows);
    for (std::size_t i = 0; i < rows; ++i) {
        const auto row_at = fmt::format("{} \"{}\" row {}", where, name, i);
        if (columns == 0) {
            grid[i].push_back(read(list[i], row_at));
            continue;
        }
        if (!list[i].is_array() || list[i].size() != columns)
            throw ReportError(fmt::format("{}: \"{}\" row {} needs {} entries, one a constrained slew", where, name,
                                          i, columns));
        for (const auto& item : list[i])
            grid[i].push_back(read(item, row_at));
    }
    return grid;
}

bool same_point(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::fabs(a)); }

std::string state_of(const Json& value, const std::string& where)
{
    if (!value.is_string() || value.get<std::string>().empty())
        throw ReportError(fmt::format("{}: holds a state that is not a name", where));
    return value.get<std::string>();
}

// ---------------------------------------------------------------------------
// histories of the old value
// ---------------------------------------------------------------------------
bool listed_in(const std::vector<std::string>& names, const std::string& name)
{
    return std::find(names.begin(), names.end(), name) != names.end();
}

std::vector<std::string> history_names(const Json& entry, bool pulse, const std::string& where)
{
    std::vector<std::string> names;
    for (const auto& item : array_member(entry, "histories", where)) {
        if (!item.is_string())
            throw ReportError(fmt::format("{}: \"histories\" holds a value that is not a name", where));
        const auto name = item.get<std::string>();
        const bool searched = pulse ? name == history_none : name == history_held || name == history_changed;
        if (!searched)
            throw ReportError(fmt::format("{}: \"histories\" holds '{}', which a {} table does not search", where,
                                          name, pulse ? "pulse width" : "setup or hold"));
        if (listed_in(names, name))
            throw ReportError(fmt::format("{}: \"histories\" names '{}' twice", where, name));
        names.push_back(name);
    }
    if (names.empty())
        throw ReportError(fmt::format("{}: \"histories\" is empty", where));
    return names;
}

std::string history_of(const Json& value, const std::vector<std::string>& histories, const std::string& where)
{
    if (!value.is_string() || !listed_in(histories, value.get<std::string>()))
        throw ReportError(fmt::format("{}: holds {}, which \"histories\" does not list", where, value.dump()));
    return value.get<std::string>();
}

std::string history_member(const Json& object, const char* name, const std::vector<std::string>& histories,
                           const std::string& where)
{
    return history_of(member(object, name, where), histories, fmt::format("{} \"{}\"", where, name));
}

// Values with the state and history that set each
std::vector<std::vector<Largest>> largest_member(const Json& entry, const char* name,
                                                 const std::vector<std::string>& histories, std::size_t rows,
                                                 std::size_t columns, const std::string& where)
{
    const auto values = grid_member(entry, name, rows, columns, where, number_of);
    const auto states = grid_member(entry, (std::string(name) + "_state").c_str(), rows, columns, where, state_of);
    const auto set_by = grid_member(entry, (std::string(name) + "_history").c_str(), rows, columns, where,
                                    [&](const Json& value, const std::string& at) {
                                        return history_of(value, histories, at);
                                    });
    std::vector<std::vector<Largest>> grid(rows);
    for (std::size_t i = 0; i < rows; ++i)
        for (std::size_t j = 0; j < values[i].size(); ++j)
            grid[i].push_back({values[i][j], states[i][j], set_by[i][j]});
    return grid;
}

// The history dropped after the first round, null where none was
std::optional<constraints::HistoryDrop> drop_member(const Json& entry, const std::vector<std::string>& histories,
                                                    const std::string& where)
{
    const auto& value = member(entry, "history_dropped", where);
    if (value.is_null())
        return std::nullopt;
    const auto at = where + " \"history_dropped\"";
    constraints::HistoryDrop drop{history_member(value, "history", histories, at),
                                  number_member(value, "margin_ps", at), text_member(value, "where", at)};
    if (histories.size() != 2)
        throw ReportError(fmt::format("{}: a table of one history has none to drop", at));
    if (!(drop.margin * 1e-12 > constraints::drop_margin))
        throw ReportError(fmt::format("{}: a margin of {} ps is not past the {} ps that a drop needs", at,
                                      drop.margin, constraints::drop_margin * 1e12));
    return drop;
}

// Each history's largest values. The written value must be the one of the
// history that it names, and no history may lie above it. A dropped history
// holds null where it was not searched, and a value at every kit grid point.
void read_history_values(const Json& entry, ConstraintTable& table, const std::string& where)
{
    const auto rows = table.related_index.size();
    const auto columns = table.constrained_index.size();
    table.dropped = drop_member(entry, table.histories, where);
    const auto values_at = where + " \"history_values\"";
    const auto& values = member(entry, "history_values", where);
    if (!values.is_object())
        throw ReportError(fmt::format("{}: not an object", values_at));
    for (const auto& item : values.items())
        if (!listed_in(table.histories, item.key()))
            throw ReportError(fmt::format("{}: holds '{}', which \"histories\" does not list", values_at,
                                          item.key()));
    for (const auto& history : table.histories) {
        const auto& item = member(values, history.c_str(), values_at);
        const auto history_at = fmt::format("{} \"{}\"", values_at, history);
        const bool dropped = table.dropped && table.dropped->history == history;
        auto value_of = [&](const Json& value, const std::string& at) {
            if (value.is_null() && dropped)
                return constraints::absent;
            if (value.is_null())
                throw ReportError(fmt::format("{}: holds an absent value in a history that was not dropped", at));
            return number_of(value, at);
        };
        table.history_pass_fail[history] = grid_member(item, "pass_fail", rows, columns, history_at, value_of);
        table.history_pushout[history] = grid_member(item, "pushout", rows, columns, history_at, value_of);
    }
    if (table.dropped)
        for (double related : table.kit_related_index)
            for (double constrained : table.kit_constrained_index) {
                auto index_of = [&](const std::vector<double>& axis, double value) {
                    for (std::size_t k = 0; k < axis.size(); ++k)
                        if (same_point(axis[k], value))
                            return k;
                    throw ReportError(fmt::format("{}: the kit grid point at related {} ns, constrained {} ns is not "
                                                  "on the table's grid",
                                                  values_at, related, constrained));
                };
                const auto i = index_of(table.related_index, related);
                const auto j = index_of(table.constrained_index, constrained);
                for (const auto* grid : {&table.history_pass_fail, &table.history_pushout})
                    if (constraints::is_absent(grid->at(table.dropped->history)[i][j]))
                        throw ReportError(fmt::format("{}: the dropped '{}' history has no value at the kit grid "
                                                      "point at related {} ns, constrained {} ns",
                                                      values_at, table.dropped->history, related, constrained));
            }

    auto check = [&](const std::vector<std::vector<Largest>>& written,
                     const std::map<std::string, std::vector<std::vector<double>>>& by_history, const char* name) {
        for (std::size_t i = 0; i < rows; ++i)
            for (std::size_t j = 0; j < written[i].size(); ++j) {
                const auto& value = written[i][j];
                const auto point = columns ? fmt::format("related {} ns, constrained {} ns", table.related_index[i],
                                                         table.constrained_index[j])
                                           : fmt::format("slew {} ns", table.related_index[i]);
                if (!same_point(by_history.at(value.history)[i][j], value.value))
                    throw ReportError(fmt::format("{}: \"{}\" at {} is not the '{}' value that \"{}_history\" "
                                                  "names",
                                                  values_at, name, point, value.history, name));
                for (const auto& [history, grid] : by_history)
                    if (!constraints::is_absent(grid[i][j]) && grid[i][j] > value.value &&
                        !same_point(grid[i][j], value.value))
                        throw ReportError(fmt::format("{}: '{}' \"{}\" at {} lies above the written value",
                                                      values_at, history, name, point));
            }
    };
    check(table.pass_fail, table.history_pass_fail, "pass_fail");
    check(table.pushout, table.history_pushout, "pushout");
}

ConstraintTable table_from_json(const Json& group, const Json& entry, double time_unit, const std::string& where)
{
    ConstraintTable table;
    table.constraint = text_member(group, "name", where);
    table.pin = text_member(group, "pin", where);
    table.related_pin = text_member(group, "related_pin", where);
    table.timing_type = text_member(group, "timing_type", where);
    table.time_unit = time_unit;
    table.table = text_member(entry, "table", where);
    const auto at = fmt::format("{} {} {}", where, table.constraint, table.table);
    if (table.table != "rise_constraint" && table.table != "fall_constraint")
        throw ReportError(fmt::format("{}: \"table\" is not rise_constraint or fall_constraint", at));

    table.written = flag_member(entry, "written", at);
    table.committed = flag_member(entry, "committed", at);
    table.reason = text_member(entry, "reason", at);
    if (!table.written && table.reason.empty())
        throw ReportError(fmt::format("{}: a table left out needs a reason", at));
    for (const auto& item : array_member(entry, "variables", at)) {
        if (!item.is_string())
            throw ReportError(fmt::format("{}: \"variables\" holds a value that is not a name", at));
        table.variables.push_back(item.get<std::string>());
    }

    // grids
    table.kit_related_index = index_member(entry, "kit_related_index", at);
    table.kit_constrained_index = index_member(entry, "kit_constrained_index", at);
    table.related_index = index_member(entry, "related_index", at);
    table.constrained_index = index_member(entry, "constrained_index", at);
    const bool pulse = table.timing_type == "min_pulse_width";
    if (table.related_index.empty() || table.kit_related_index.empty())
        throw ReportError(fmt::format("{}: an empty related index", at));
    if (pulse != table.constrained_index.empty() || pulse != table.kit_constrained_index.empty())
        throw ReportError(fmt::format("{}: a {} table needs {} constrained index", at, table.timing_type,
                                      pulse ? "an empty" : "a"));
    const auto rows = table.related_index.size();
    const auto columns = table.constrained_index.size();
    table.histories = history_names(entry, pulse, at);
    table.pass_fail = largest_member(entry, "pass_fail", table.histories, rows, columns, at);
    table.pushout = largest_member(entry, "pushout", table.histories, rows, columns, at);
    read_history_values(entry, table, at);

    const auto rounds = member(entry, "rounds", at);
    if (!rounds.is_number_integer() || rounds.get<long long>() < 0)
        throw ReportError(fmt::format("{}: \"rounds\" is not a count", at));
    table.rounds = rounds.get<int>();
    table.worst_miss = number_member(entry, "worst_miss_ps", at);
    table.worst_where = text_member(entry, "worst_where", at);

    // A committed table was not searched in this run, so it may hold no runs.
    if (table.committed)
        for (const char* name : {"states", "points", "checks"})
            if (!array_member(entry, name, at).empty())
                throw ReportError(fmt::format("{}: a table read from the committed results holds \"{}\", which only "
                                              "a search in this run writes",
                                              at, name));

    // side states
    for (const auto& item : array_member(entry, "states", at)) {
        const auto state_at = at + " state";
        constraints::StateRun run;
        run.state = text_member(item, "name", state_at);
        run.history = history_member(item, "history", table.histories, state_at);
        run.transients = count_member(item, "transients", state_at);
        run.search_transients = count_member(item, "search_transients", state_at);
        run.check_transients = count_member(item, "check_transients", state_at);
        run.decks = count_member(item, "decks", state_at);
        run.cpu_seconds = number_member(item, "cpu_seconds", state_at);
        run.cached = flag_member(item, "cached", state_at);
        if (run.state.empty())
            throw ReportError(fmt::format("{}: a state without a name", at));
        table.states.push_back(run);
    }
    if (!table.committed) {
        if (table.states.empty())
            throw ReportError(fmt::format("{}: no side state", at));
        for (const auto& history : table.histories)
            if (std::none_of(table.states.begin(), table.states.end(),
                             [&](const auto& run) { return run.history == history; }))
                throw ReportError(fmt::format("{}: \"states\" holds no run in the '{}' history", at, history));
    }
    if (count_member(entry, "transients", at) != table.transients())
        throw ReportError(fmt::format("{}: \"transients\" is not the sum over the states", at));
    const double cpu = number_member(entry, "cpu_seconds", at);
    if (std::fabs(cpu - table.cpu_seconds()) > 1e-6 * std::max(1.0, cpu))
        throw ReportError(fmt::format("{}: \"cpu_seconds\" is not the sum over the states", at));

    // every searched point
    for (const auto& item : array_member(entry, "points", at)) {
        const auto point_at = at + " point";
        constraints::SearchedPoint point;
        point.related = number_member(item, "related", point_at);
        point.constrained = number_member(item, "constrained", point_at);
        point.pass_fail = {number_member(item, "pass_fail", point_at), text_member(item, "pass_fail_state", point_at),
                           history_member(item, "pass_fail_history", table.histories, point_at)};
        point.pushout = {number_member(item, "pushout", point_at), text_member(item, "pushout_state", point_at),
                         history_member(item, "pushout_history", table.histories, point_at)};
        point.transients = count_member(item, "transients", point_at);
        const auto& round = member(item, "round", point_at);
        if (!round.is_number_integer())
            throw ReportError(fmt::format("{}: \"round\" is not a whole number", point_at));
        point.round = round.get<int>();
        const auto role = text_member(item, "role", point_at);
        if (role == "grid")
            point.role = constraints::PointRole::grid;
        else if (role == "centre")
            point.role = constraints::PointRole::centre;
        else if (role == "edge")
            point.role = constraints::PointRole::edge;
        else
            throw ReportError(fmt::format("{}: unknown role '{}'", point_at, role));
        table.points.push_back(point);
    }
    auto searched_at = [&](double related, double constrained) -> const constraints::SearchedPoint& {
        for (const auto& point : table.points)
            if (same_point(point.related, related) && same_point(point.constrained, constrained))
                return point;
        throw ReportError(fmt::format("{}: no searched point at {} ns, {} ns", at, related, constrained));
    };
    if (table.committed)
        table.transients_at.assign(rows, std::vector<std::size_t>(pulse ? 1 : columns, 0));
    else
        for (double related : table.related_index) {
            table.transients_at.emplace_back();
            if (pulse)
                table.transients_at.back().push_back(searched_at(related, 0.0).transients);
            for (double constrained : table.constrained_index)
                table.transients_at.back().push_back(searched_at(related, constrained).transients);
        }

    // centre and edge checks of every round
    for (const auto& item : array_member(entry, "checks", at)) {
        const auto check_at = at + " check";
        constraints::CentreCheck check;
        check.related = number_member(item, "related", check_at);
        check.constrained = number_member(item, "constrained", check_at);
        const auto role = text_member(item, "role", check_at);
        if (role == "centre")
            check.role = constraints::PointRole::centre;
        else if (role == "edge")
            check.role = constraints::PointRole::edge;
        else
            throw ReportError(fmt::format("{}: unknown role '{}'", check_at, role));
        const auto& round = member(item, "round", check_at);
        if (!round.is_number_integer())
            throw ReportError(fmt::format("{}: \"round\" is not a whole number", check_at));
        check.round = round.get<int>();
        check.final = flag_member(item, "final", check_at);
        check.passed = flag_member(item, "passed", check_at);
        check.detail = text_member(item, "detail", check_at);
        check.transients = count_member(item, "transients", check_at);
        check.interpolated_pass_fail = number_member(item, "interpolated_pass_fail", check_at);
        check.interpolated_pushout = number_member(item, "interpolated_pushout", check_at);
        check.searched = flag_member(item, "searched", check_at);
        if (check.searched) {
            check.pass_fail = {number_member(item, "pass_fail", check_at),
                               text_member(item, "pass_fail_state", check_at),
                               history_member(item, "pass_fail_history", table.histories, check_at)};
            check.pushout = {number_member(item, "pushout", check_at), text_member(item, "pushout_state", check_at),
                             history_member(item, "pushout_history", table.histories, check_at)};
        }
        table.checks.push_back(check);
    }
    return table;
}

std::string read_file(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ReportError(fmt::format("cannot read {}", path));
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// "`make cells` at commit X" from the banner of the Liberty beside a results file
std::string run_of(const std::string& results_path)
{
    const auto liberty = fs::path(results_path).replace_extension(".lib");
    std::ifstream file(liberty);
    std::string line;
    if (!file || !std::getline(file, line))
        return "";
    static const std::regex banner(R"(^/\* Generated by (`[^`]+`) at commit (\S+)\. .*)");
    std::smatch match;
    if (!std::regex_match(line, match, banner))
        return "";
    return fmt::format("{} at commit {}", match[1].str(), match[2].str());
}

// ---------------------------------------------------------------------------
// figures
// ---------------------------------------------------------------------------
std::string ps(double picoseconds)
{
    auto text = fmt::format("{:.1f}", picoseconds);
    return text == "-0.0" ? "0.0" : text;
}

double in_ps(const ConstraintTable& table, double value) { return value * table.time_unit * 1e12; }

std::string axis_text(const std::vector<double>& axis)
{
    std::string text;
    for (double value : axis)
        text += fmt::format("{}{:.6g}", text.empty() ? "" : ", ", value);
    return text;
}

// "a", "a and b", "a, b and c"
std::string listed(const std::vector<std::string>& items)
{
    std::string text;
    for (std::size_t k = 0; k < items.size(); ++k)
        text += (k == 0 ? "" : k + 1 == items.size() ? " and " : ", ") + items[k];
    return text;
}

std::string plural(std::size_t count, const std::string& word)
{
    return fmt::format("{} {}{}", count, word, count == 1 ? "" : "s");
}

struct Point {
    double related = 0.0;
    double constrained = 0.0;                // 0 on a one-axis table
    Largest pass_fail;
    Largest pushout;
    std::size_t transients = 0;
};

std::vector<Point> grid_of(const ConstraintTable& table)
{
    const auto rows = table.related_index.size();
    const auto columns = table.one_axis() ? 1 : table.constrained_index.size();
    auto fits = [&](const auto& grid) {
        if (grid.size() != rows)
            return false;
        for (const auto& row : grid)
            if (row.size() != columns)
                return false;
        return true;
    };
    if (!rows || !fits(table.pass_fail) || !fits(table.pushout) || !fits(table.transients_at))
        throw ReportError(fmt::format("{} {}: the values do not fit the {} by {} grid", table.constraint, table.table,
                                      rows, columns));
    std::vector<Point> points;
    for (std::size_t i = 0; i < rows; ++i)
        for (std::size_t j = 0; j < columns; ++j)
            points.push_back({table.related_index[i], table.one_axis() ? 0.0 : table.constrained_index[j],
                              table.pass_fail[i][j], table.pushout[i][j], table.transients_at[i][j]});
    return points;
}

std::string where(const ConstraintTable& table, double related, double constrained)
{
    if (table.one_axis())
        return fmt::format("slew {} ns", related);
    return fmt::format("related {} ns, constrained {} ns", related, constrained);
}

std::string grid_size(const ConstraintTable& table)
{
    if (table.one_axis())
        return fmt::format("{}", table.related_index.size());
    return fmt::format("{} x {}", table.related_index.size(), table.constrained_index.size());
}

// "S (held)", or the state alone on a table without an old value
std::string named(const std::string& state, const std::string& history)
{
    if (history.empty())
        throw ReportError(fmt::format("state '{}' names no history", state));
    return history == history_none ? state : fmt::format("{} ({})", state, history);
}

std::string named(const Largest& value) { return named(value.state, value.history); }

std::string quoted(const std::string& state, const std::string& history)
{
    return named("'" + state + "'", history);
}

std::string quoted(const Largest& value) { return quoted(value.state, value.history); }

bool same_run(const Largest& one, const Largest& other)
{
    return one.state == other.state && one.history == other.history;
}

std::string set_by(const Largest& pass_fail, const Largest& pushout)
{
    if (same_run(pass_fail, pushout))
        return named(pushout);
    return fmt::format("{}, pass-fail {}", named(pushout), named(pass_fail));
}

std::string table_title(const ConstraintTable& table)
{
    if (table.timing_type == "min_pulse_width")
        return fmt::format("{} {} ({} of {}, {} pulse)", table.constraint, table.table, table.timing_type, table.pin,
                           table.table == "rise_constraint" ? "high" : "low");
    return fmt::format("{} {} ({} of {} against {})", table.constraint, table.table, table.timing_type, table.pin,
                       table.related_pin);
}

// Transients a searched point and state: the kit grid's first round, the
// points that refinement added, or every searched point. A point after the
// first round counts the states of the kept history alone where a history
// was dropped, because only those were searched there.
enum class Searched { kit, refined, all };

double per_point(const ConstraintTable& table, Searched which = Searched::all)
{
    const auto kept = table.dropped ? static_cast<std::size_t>(std::count_if(
                                          table.states.begin(), table.states.end(),
                                          [&](const auto& state) { return state.history != table.dropped->history; }))
                                    : table.states.size();
    std::size_t count = 0;
    std::size_t transients = 0;
    for (const auto& point : table.points) {
        const bool kit = point.round == 0 && point.role == constraints::PointRole::grid;
        if ((which == Searched::kit && !kit) || (which == Searched::refined && kit))
            continue;
        count += kit ? table.states.size() : kept;
        transients += point.transients;
    }
    return count ? double(transients) / double(count) : 0.0;
}

std::size_t check_transients(const ConstraintTable& table)
{
    std::size_t count = 0;
    for (const auto& state : table.states)
        count += state.check_transients;
    return count;
}

std::size_t final_centres(const ConstraintTable& table, bool passed)
{
    std::size_t count = 0;
    for (const auto& check : table.checks)
        count += check.final && check.passed == passed;
    return count;
}

std::size_t decks_of(const ConstraintTable& table)
{
    std::size_t count = 0;
    for (const auto& state : table.states)
        count += state.decks;
    return count;
}

std::size_t cached_states(const ConstraintTable& table)
{
    return std::count_if(table.states.begin(), table.states.end(), [](const auto& state) { return state.cached; });
}

// The kit's table and its unit, where a kit was read
struct KitTable {
    std::optional<Table> table;
    double unit = 1e-9;                      // s
};

KitTable kit_table(const liberty::Group* kit, const std::string& cell, const ConstraintTable& table)
{
    KitTable result;
    if (!kit)
        return result;
    result.unit = kit_time_unit(*kit);
    result.table = kit_constraint_table(*kit, cell, table.pin, table.related_pin, table.timing_type, table.table);
    return result;
}

std::optional<double> kit_ps(const KitTable& kit, double related, double constrained)
{
    const auto value = kit_value_at(kit.table, related, constrained);
    if (!value)
        return std::nullopt;
    return *value * kit.unit * 1e12;
}

// ---------------------------------------------------------------------------
// findings
// ---------------------------------------------------------------------------
std::vector<std::string> difference_findings(const ConstraintTable& table)
{
    const auto points = grid_of(table);
    std::size_t most = 0;
    std::size_t below = 0;
    std::size_t lowest = 0;
    for (std::size_t k = 0; k < points.size(); ++k) {
        const double difference = in_ps(table, points[k].pushout.value - points[k].pass_fail.value);
        const double largest = in_ps(table, points[most].pushout.value - points[most].pass_fail.value);
        if (std::fabs(difference) > std::fabs(largest))
            most = k;
        if (difference < -same_ps) {
            if (!below || difference < in_ps(table, points[lowest].pushout.value - points[lowest].pass_fail.value))
                lowest = k;
            ++below;
        }
    }

    std::vector<std::string> sentences;
    const auto& point = points[most];
    const double difference = in_ps(table, point.pushout.value - point.pass_fail.value);
    if (std::fabs(difference) < same_ps) {
        sentences.push_back(fmt::format("Pushout and pass-fail agree within {} ps at every one of the {} grid "
                                        "points.",
                                        same_ps, points.size()));
    } else {
        const auto states =
            same_run(point.pass_fail, point.pushout)
                ? fmt::format("{} sets both", quoted(point.pushout))
                : fmt::format("{} sets pushout and {} pass-fail", quoted(point.pushout), quoted(point.pass_fail));
        sentences.push_back(fmt::format("Pushout and pass-fail differ most at {}, where pushout is {} ps {} "
                                        "pass-fail ({} and {} ps) and {}.",
                                        where(table, point.related, point.constrained), ps(std::fabs(difference)),
                                        difference > 0 ? "above" : "below", ps(in_ps(table, point.pushout.value)),
                                        ps(in_ps(table, point.pass_fail.value)), states));
    }
    if (below) {
        const auto& low = points[lowest];
        sentences.push_back(fmt::format("Pushout lies below pass-fail at {} of the {} grid points, by up to {} ps "
                                        "at {}.",
                                        below, points.size(),
                                        ps(in_ps(table, low.pass_fail.value - low.pushout.value)),
                                        where(table, low.related, low.constrained)));
    }
    return sentences;
}

std::string missing_kit_sentence(const ConstraintTable& table)
{
    if (table.timing_type == "min_pulse_width")
        return fmt::format("The kit has no {} table ({} pulse) for min_pulse_width of {}, so no value is compared.",
                           table.table, table.table == "rise_constraint" ? "high" : "low", table.pin);
    return fmt::format("The kit has no {} table for {} of {} against {}, so no value is compared.", table.table,
                       table.timing_type, table.pin, table.related_pin);
}

std::string kit_finding(const ConstraintTable& table, const liberty::Group* kit, const KitTable& kit_values)
{
    if (!kit)
        return "No kit library was read, so no value is compared with the kit.";
    if (!kit_values.table)
        return missing_kit_sentence(table);

    // kit minus simulated pushout at every grid point on the kit's grid
    std::size_t compared = 0, larger = 0, smaller = 0;
    double most_larger = 0.0, most_smaller = 0.0;
    std::string at_larger, at_smaller;
    for (const auto& point : grid_of(table)) {
        const auto kit_value = kit_ps(kit_values, point.related, point.constrained);
        if (!kit_value)
            continue;
        ++compared;
        const double difference = *kit_value - in_ps(table, point.pushout.value);
        if (difference > same_ps) {
            if (!larger++ || difference > most_larger) {
                most_larger = difference;
                at_larger = where(table, point.related, point.constrained);
            }
        } else if (difference < -same_ps) {
            if (!smaller++ || -difference > most_smaller) {
                most_smaller = -difference;
                at_smaller = where(table, point.related, point.constrained);
            }
        }
    }
    if (!compared)
        return "No grid point lies on the kit's grid, so no value is compared.";

    auto text = larger ? fmt::format("The kit is larger (more pessimistic) than the simulated pushout at {} of the {} "
                                     "kit grid points, by up to {} ps at {}",
                                     larger, compared, ps(most_larger), at_larger)
                       : fmt::format("The kit is larger (more pessimistic) than the simulated pushout at none of the "
                                     "{} kit grid points",
                                     compared);
    text += smaller ? fmt::format(", and smaller at {}, by up to {} ps at {}", smaller, ps(most_smaller), at_smaller)
                    : std::string(", and smaller at none");
    const auto equal = compared - larger - smaller;
    if (equal)
        text += fmt::format(", and equal within {} ps at {}", same_ps, equal);
    return text + ".";
}

// Setup and hold of the same edge at the grid points that both tables hold
std::optional<std::string> sum_finding(const ConstraintTable& setup, const std::vector<ConstraintTable>& cell_tables)
{
    if (setup.timing_type.rfind("setup_", 0) != 0)
        return std::nullopt;
    const auto edge = setup.timing_type.substr(setup.timing_type.find('_'));
    const ConstraintTable* hold = nullptr;
    for (const auto& table : cell_tables)
        if (table.timing_type == "hold" + edge && table.pin == setup.pin && table.related_pin == setup.related_pin &&
            table.table == setup.table)
            hold = &table;
    if (!hold)
        return std::nullopt;

    struct Range {
        double least = 0.0;
        double most = 0.0;
        std::string at_most;
    };
    Range pass_fail, pushout;
    std::size_t count = 0;
    const auto hold_points = grid_of(*hold);
    for (const auto& one : grid_of(setup)) {
        for (const auto& other : hold_points) {
            if (!same_point(one.related, other.related) || !same_point(one.constrained, other.constrained))
                continue;
            const auto at = where(setup, one.related, one.constrained);
            auto take = [&](Range& range, double sum) {
                if (!count || sum < range.least)
                    range.least = sum;
                if (!count || sum > range.most) {
                    range.most = sum;
                    range.at_most = at;
                }
            };
            take(pass_fail, in_ps(setup, one.pass_fail.value) + in_ps(*hold, other.pass_fail.value));
            take(pushout, in_ps(setup, one.pushout.value) + in_ps(*hold, other.pushout.value));
            ++count;
        }
    }
    if (!count)
        return fmt::format("Setup and hold of the same edge ({}) share no grid point, so their sum is not formed.",
                           hold->constraint);
    return fmt::format("Setup plus hold of the same edge ({}), at the {} grid points of both tables, lies between {} "
                       "and {} ps under pass-fail (largest at {}) and between {} and {} ps under pushout (largest at "
                       "{}).",
                       hold->constraint, count, ps(pass_fail.least), ps(pass_fail.most), pass_fail.at_most,
                       ps(pushout.least), ps(pushout.most), pushout.at_most);
}

std::optional<std::string> state_finding(const ConstraintTable& table)
{
    const auto points = grid_of(table);

    // A committed table holds no runs, so its states are the ones that set a value.
    std::vector<Largest> runs;
    for (const auto& state : table.states)
        runs.push_back({0.0, state.state, state.history});
    if (table.committed)
        for (const auto& point : points)
            if (std::none_of(runs.begin(), runs.end(),
                             [&](const Largest& run) { return same_run(run, point.pushout); }))
                runs.push_back(point.pushout);
    if (runs.size() < 2)
        return std::nullopt;

    std::vector<std::string> parts;
    for (const auto& run : runs) {
        const auto count = std::count_if(points.begin(), points.end(),
                                         [&](const Point& point) { return same_run(point.pushout, run); });
        const auto times = count ? std::to_string(count) : std::string("none");
        const auto name = quoted(run);
        parts.push_back(parts.empty() ? fmt::format("{} at {} of the {} grid points", name, times, points.size())
                                      : fmt::format("{} at {}", name, times));
    }
    return "The pushout is set by " + listed(parts) + ".";
}

// ---------------------------------------------------------------------------
// history of the old value
// ---------------------------------------------------------------------------
bool has_old_value(const ConstraintTable& table) { return table.timing_type != "min_pulse_width"; }

// The one history of a table searched in one, nothing for one searched in both
std::optional<std::string> single_history(const ConstraintTable& table)
{
    const auto& names = table.histories;
    if (names.size() == 1 && (names[0] == history_held || names[0] == history_changed))
        return names[0];
    if (names.size() == 2 && listed_in(names, history_held) && listed_in(names, history_changed))
        return std::nullopt;
    if (names.empty())
        throw ReportError(fmt::format("{} {}: no history of the old value", table.constraint, table.table));
    std::vector<std::string> quoted_names;
    for (const auto& name : names)
        quoted_names.push_back("'" + name + "'");
    throw ReportError(fmt::format("{} {}: searched in the histories {}, which are neither held, changed nor both",
                                  table.constraint, table.table, listed(quoted_names)));
}

double held_ps(const HistorySpread& point, bool pushout)
{
    return pushout ? point.held_pushout : point.held_pass_fail;
}

double changed_ps(const HistorySpread& point, bool pushout)
{
    return pushout ? point.changed_pushout : point.changed_pass_fail;
}

double spread_ps(const HistorySpread& point, bool pushout) { return held_ps(point, pushout) - changed_ps(point, pushout); }

// The kit grid point where the histories lie furthest apart; the first wins a tie
const HistorySpread& widest(const std::vector<HistorySpread>& spreads, bool pushout)
{
    std::size_t best = 0;
    for (std::size_t k = 1; k < spreads.size(); ++k)
        if (std::fabs(spread_ps(spreads[k], pushout)) > std::fabs(spread_ps(spreads[best], pushout)))
            best = k;
    return spreads.at(best);
}

const char* larger_history(double spread)
{
    if (std::fabs(spread) < same_ps)
        return "equal";
    return spread > 0.0 ? history_held : history_changed;
}

std::string moved_text(const ConstraintTable& table, const HistorySpread& point, bool pushout)
{
    const char* column = pushout ? "pushout" : "pass-fail";
    const double spread = spread_ps(point, pushout);
    if (std::fabs(spread) < same_ps)
        return fmt::format("{} by less than {} ps", column, same_ps);
    return fmt::format("{} by up to {} ps at {} (held {} ps, changed {} ps, {} larger)", column, ps(std::fabs(spread)),
                       where(table, point.related, point.constrained), ps(held_ps(point, pushout)),
                       ps(changed_ps(point, pushout)), larger_history(spread));
}

std::optional<std::string> history_finding(const ConstraintTable& table)
{
    if (!has_old_value(table))
        return std::nullopt;
    if (const auto only = single_history(table))
        return fmt::format("The table is searched in the {} history of the old value only, so there is no spread.",
                           *only);
    const auto spreads = history_spreads(table);
    auto text = fmt::format("Over the {} kit grid points, the history of the old value moves {} and {}.",
                            spreads.size(), moved_text(table, widest(spreads, false), false),
                            moved_text(table, widest(spreads, true), true));
    if (table.dropped)
        text += fmt::format(" The {} history lay at least {:.2f} ps below the other at every kit grid point in both "
                            "columns (least in {}), so it was dropped after the first round and the later points "
                            "are searched and checked in the other history only.",
                            table.dropped->history, table.dropped->margin, table.dropped->where);
    return text;
}

std::string history_text(const ConstraintTable& table)
{
    if (!has_old_value(table) || single_history(table))
        return "";
    std::string text = "\nThe held and changed histories of the old value at the kit grid points are given below, "
                       "each value the largest over the states of its history. The spread is held minus changed.\n\n"
                       "| Related (ns) | Constrained (ns) | Pass-fail held (ps) | Pass-fail changed (ps) | Spread (ps) | "
                       "Larger | Pushout held (ps) | Pushout changed (ps) | Spread (ps) | Larger |\n"
                       "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& point : history_spreads(table)) {
        text += fmt::format("| {:.6g} | {:.6g} |", point.related, point.constrained);
        for (const bool pushout : {false, true})
            text += fmt::format(" {} | {} | {} | {} |", ps(held_ps(point, pushout)), ps(changed_ps(point, pushout)),
                                ps(spread_ps(point, pushout)), larger_history(spread_ps(point, pushout)));
        text += "\n";
    }
    return text;
}

// The grid points where the kit writes the rail-to-rail ramp of the slew
std::optional<std::string> ramp_sentence(const ConstraintTable& table, const liberty::Group* kit,
                                         const KitTable& kit_values)
{
    if (table.timing_type != "min_pulse_width" || !kit || !kit_values.table)
        return std::nullopt;
    const bool rising = table.table == "rise_constraint";
    std::vector<std::string> slews, ramps, found;
    bool all_found = true;
    for (std::size_t k = 0; k < kit_values.table->index_1.size(); ++k) {
        const double slew = kit_values.table->index_1[k];
        const double ramp = kit_ramp_time(*kit, slew, rising) * kit_values.unit * 1e12;
        if (std::fabs(kit_values.table->values[k].at(0) * kit_values.unit * 1e12 - ramp) > same_ps)
            continue;
        slews.push_back(fmt::format("{:.6g}", slew));
        ramps.push_back(ps(ramp));
        bool here = false;
        for (const auto& point : grid_of(table))
            if (same_point(point.related, slew)) {
                found.push_back(ps(in_ps(table, point.pushout.value)));
                here = true;
            }
        all_found = all_found && here;
    }
    if (slews.empty())
        return std::nullopt;
    const double divisor = 1.0 / kit_ramp_time(*kit, 1.0, rising);
    auto text = fmt::format("The kit writes exactly the rail-to-rail ramp time (slew / {:.4g}) at {} ns ({} ps), a "
                            "full-swing floor rather than a limit of the cell",
                            divisor, listed(slews), listed(ramps));
    if (all_found)
        text += fmt::format(", where the search finds {} ps", listed(found));
    return text + ".";
}

// ---------------------------------------------------------------------------
// scan enable against the other pins
// ---------------------------------------------------------------------------
const char* check_word(ScanCheck check) { return check == ScanCheck::setup ? "setup" : "hold"; }

const char* timing_type_of(ScanCheck check) { return check == ScanCheck::setup ? "setup_rising" : "hold_rising"; }

// One pin's rise and fall tables of a check, and the kit's
struct PinCheck {
    std::string constraint;
    std::string pin;
    std::string related_pin;
    const ConstraintTable* rise = nullptr;
    const ConstraintTable* fall = nullptr;
    KitTable kit_rise;
    KitTable kit_fall;
};

std::vector<PinCheck> pin_checks(const std::string& cell, const std::vector<ConstraintTable>& tables,
                                 ScanCheck check)
{
    std::vector<PinCheck> checks;
    for (const auto& table : tables) {
        if (table.timing_type != timing_type_of(check))
            continue;
        auto found = std::find_if(checks.begin(), checks.end(),
                                  [&](const PinCheck& item) { return item.constraint == table.constraint; });
        if (found == checks.end()) {
            PinCheck item;
            item.constraint = table.constraint;
            item.pin = table.pin;
            item.related_pin = table.related_pin;
            checks.push_back(item);
            found = std::prev(checks.end());
        }
        const auto at = fmt::format("{} {} {}", cell, table.constraint, table.table);
        if (found->pin != table.pin || found->related_pin != table.related_pin)
            throw ReportError(fmt::format("{}: pins {} against {} differ from the constraint's other table", at,
                                          table.pin, table.related_pin));
        if (table.table != "rise_constraint" && table.table != "fall_constraint")
            throw ReportError(fmt::format("{}: not rise_constraint or fall_constraint", at));
        auto& slot = table.table == "rise_constraint" ? found->rise : found->fall;
        if (slot)
            throw ReportError(fmt::format("{}: the table appears twice", at));
        slot = &table;
    }
    return checks;
}

// Both tables of a compared constraint, and the kit's where a kit was read
void take_kit(const std::string& cell, PinCheck& item, const liberty::Group* kit, ScanCheck check)
{
    if (!item.rise || !item.fall)
        throw ReportError(fmt::format("{} {} {}: no such table in the results, so SCE {} cannot be compared", cell,
                                      item.constraint, item.rise ? "fall_constraint" : "rise_constraint",
                                      check_word(check)));
    if (!kit)
        return;
    item.kit_rise = kit_table(kit, cell, *item.rise);
    item.kit_fall = kit_table(kit, cell, *item.fall);
    if (!item.kit_rise.table || !item.kit_fall.table) {
        const auto& name = item.kit_rise.table ? item.fall->table : item.rise->table;
        throw ReportError(fmt::format("{} {} {}: the kit has no {} table for {} of {} against {}", cell,
                                      item.constraint, name, name, timing_type_of(check), item.pin,
                                      item.related_pin));
    }
}

// The grid indices of a kit grid point, which every refined grid keeps
std::pair<std::size_t, std::size_t> kit_point_index(const ConstraintTable& table, double related, double constrained,
                                                    const std::string& at)
{
    auto index_of = [&](const std::vector<double>& axis, double value) {
        for (std::size_t k = 0; k < axis.size(); ++k)
            if (same_point(axis[k], value))
                return k;
        throw ReportError(fmt::format("{}: the kit grid point at related {} ns, constrained {} ns is not on the "
                                      "table's grid",
                                      at, related, constrained));
    };
    return {index_of(table.related_index, related), index_of(table.constrained_index, constrained)};
}

// A table's pushout at a kit grid point
double pushout_ps(const std::string& cell, const ConstraintTable& table, double related, double constrained)
{
    const auto at = fmt::format("{} {} {}", cell, table.constraint, table.table);
    if (table.one_axis())
        throw ReportError(fmt::format("{}: a {} table needs a constrained index", at, table.timing_type));
    const auto [i, j] = kit_point_index(table, related, constrained, at);
    if (i >= table.pushout.size() || j >= table.pushout[i].size())
        throw ReportError(fmt::format("{}: the pushout values do not fit the grid", at));
    return in_ps(table, table.pushout[i][j].value);
}

double kit_point_ps(const std::string& cell, const PinCheck& item, const KitTable& kit_values,
                    const ConstraintTable& table, double related, double constrained)
{
    const auto value = kit_ps(kit_values, related, constrained);
    if (!value)
        throw ReportError(fmt::format("{} {} {}: the kit grid point at related {} ns, constrained {} ns is not on "
                                      "the kit table's grid",
                                      cell, item.constraint, table.table, related, constrained));
    return *value;
}

// The value Liberty's checks bind: the larger of rise and fall
double bound_ps(const std::string& cell, const PinCheck& item, bool in_kit, double related, double constrained)
{
    if (in_kit)
        return std::max(kit_point_ps(cell, item, item.kit_rise, *item.rise, related, constrained),
                        kit_point_ps(cell, item, item.kit_fall, *item.fall, related, constrained));
    return std::max(pushout_ps(cell, *item.rise, related, constrained),
                    pushout_ps(cell, *item.fall, related, constrained));
}

// SCE and the cell's other pins of one check against the same clock
struct ScanComparison {
    ScanCheck check = ScanCheck::setup;
    PinCheck scan;
    std::vector<PinCheck> others;
    std::vector<std::string> elsewhere;      // pins of another clock, not compared
    bool kit = false;
};

std::optional<ScanComparison> scan_comparison(const std::string& cell, const std::vector<ConstraintTable>& tables,
                                              const liberty::Group* kit, ScanCheck check)
{
    auto checks = pin_checks(cell, tables, check);
    const auto scan = std::find_if(checks.begin(), checks.end(), [](const auto& item) { return item.pin == "SCE"; });
    if (scan == checks.end())
        return std::nullopt;
    for (auto other = std::next(scan); other != checks.end(); ++other)
        if (other->pin == "SCE")
            throw ReportError(fmt::format("{}: {} and {} are both {} of SCE", cell, scan->constraint,
                                          other->constraint, timing_type_of(check)));
    ScanComparison result;
    result.check = check;
    result.kit = kit != nullptr;
    result.scan = *scan;
    take_kit(cell, result.scan, kit, check);
    const auto& related = result.scan.rise->kit_related_index;
    const auto& constrained = result.scan.rise->kit_constrained_index;
    if (related.empty() || constrained.empty())
        throw ReportError(fmt::format("{} {} {}: no kit grid", cell, scan->constraint, scan->rise->table));

    for (auto& item : checks) {
        if (item.pin == "SCE")
            continue;
        if (item.related_pin != scan->related_pin) {
            result.elsewhere.push_back(fmt::format("{} {} (against {})", item.pin, check_word(check),
                                                   item.related_pin));
            continue;
        }
        for (const auto& other : result.others)
            if (other.pin == item.pin)
                throw ReportError(fmt::format("{}: {} and {} are both {} of {} against {}", cell, other.constraint,
                                              item.constraint, timing_type_of(check), item.pin, item.related_pin));
        take_kit(cell, item, kit, check);
        result.others.push_back(item);
    }
    return result;
}

// SCE minus another pin over the kit grid points
struct Spread {
    double least = 0.0;
    double greatest = 0.0;
    double middle = 0.0;
};

Spread spread_of(const std::string& cell, const PinCheck& scan, const PinCheck& other, bool in_kit)
{
    const auto& related = scan.rise->kit_related_index;
    const auto& constrained = scan.rise->kit_constrained_index;
    Spread spread;
    for (std::size_t i = 0; i < related.size(); ++i)
        for (std::size_t j = 0; j < constrained.size(); ++j) {
            const double difference = bound_ps(cell, scan, in_kit, related[i], constrained[j]) -
                                      bound_ps(cell, other, in_kit, related[i], constrained[j]);
            const bool first = i == 0 && j == 0;
            if (first || difference < spread.least)
                spread.least = difference;
            if (first || difference > spread.greatest)
                spread.greatest = difference;
            if (i == (related.size() - 1) / 2 && j == (constrained.size() - 1) / 2)
                spread.middle = difference;
        }
    return spread;
}

// "12.0 to 48.3 ps above D setup (30.1 ps ...)", with below and a range
// through zero in their own words
std::string spread_text(const Spread& spread, const std::string& other, const char* word,
                        const std::string& middle_words)
{
    const bool above = spread.least >= -same_ps;
    const bool below = spread.greatest <= same_ps;
    if (above && below)
        return fmt::format("level with {} {} within {} ps", other, word, same_ps);

    std::string range;
    if (above)
        range = ps(spread.least) == ps(spread.greatest)
                    ? fmt::format("{} ps above", ps(spread.greatest))
                    : fmt::format("{} to {} ps above", ps(spread.least), ps(spread.greatest));
    else if (below)
        range = ps(spread.least) == ps(spread.greatest)
                    ? fmt::format("{} ps below", ps(-spread.least))
                    : fmt::format("{} to {} ps below", ps(-spread.greatest), ps(-spread.least));
    else
        range = fmt::format("between {} ps below and {} ps above", ps(-spread.least), ps(spread.greatest));

    // the middle point's sense is said only where the range does not give it
    std::string sense;
    if (!above && !below && spread.middle > same_ps)
        sense = " above";
    else if (!above && !below && spread.middle < -same_ps)
        sense = " below";
    return fmt::format("{} {} {} ({} ps{}{})", range, other, word, ps(std::fabs(spread.middle)), sense,
                       middle_words);
}

std::string compared_text(const std::string& cell, const ScanComparison& comparison, bool in_kit)
{
    std::vector<std::string> parts;
    for (const auto& other : comparison.others)
        parts.push_back(spread_text(spread_of(cell, comparison.scan, other, in_kit), other.pin,
                                    check_word(comparison.check),
                                    parts.empty() && !in_kit ? " at the middle point" : ""));
    return listed(parts);
}

std::string comparison_sentences(const std::string& cell, const ScanComparison& comparison)
{
    const auto& scan = comparison.scan;
    const auto* word = check_word(comparison.check);
    if (comparison.others.empty())
        return fmt::format("SCE {} is the cell's only {} constraint against {}, so it is compared with no other.",
                           word, timing_type_of(comparison.check), scan.related_pin);

    const auto& related = scan.rise->kit_related_index;
    const auto& constrained = scan.rise->kit_constrained_index;
    auto text = fmt::format("SCE {} is compared with the cell's other {}s against {} at the {} kit grid points, each "
                            "value the larger of the rise and fall tables there (pushout in the simulated cell), and "
                            "the middle point is related {} ns, constrained {} ns. In the simulated cell it lies {}.",
                            word, word, scan.related_pin, related.size() * constrained.size(),
                            related[(related.size() - 1) / 2], constrained[(constrained.size() - 1) / 2],
                            compared_text(cell, comparison, false));
    text += comparison.kit ? fmt::format(" In the kit it lies {}.", compared_text(cell, comparison, true))
                           : std::string(" No kit library was read, so it is not compared in the kit.");

    // tables left out of the library still hold their searched values
    std::vector<const ConstraintTable*> compared = {scan.rise, scan.fall};
    for (const auto& other : comparison.others)
        compared.insert(compared.end(), {other.rise, other.fall});
    std::vector<std::string> left_out;
    std::vector<std::string> committed;
    for (const auto* table : compared) {
        if (!table->written)
            left_out.push_back(table->constraint + " " + table->table);
        if (table->committed)
            committed.push_back(table->constraint + " " + table->table);
    }
    if (left_out.size() == 1)
        text += fmt::format(" The simulated values of {} are its searched values, as the table is left out of the "
                            "library.",
                            left_out.front());
    else if (!left_out.empty())
        text += fmt::format(" The simulated values of {} are their searched values, as these tables are left out of "
                            "the library.",
                            listed(left_out));
    if (committed.size() == compared.size())
        text += " The simulated values of every compared table were read from the committed results and not "
                "searched in this run.";
    else if (!committed.empty())
        text += fmt::format(" The simulated values of {} were read from the committed results and not searched in "
                            "this run.",
                            listed(committed));
    if (!comparison.elsewhere.empty())
        text += fmt::format(" {} {} not compared.", listed(comparison.elsewhere),
                            comparison.elsewhere.size() == 1 ? "is" : "are");
    return text;
}

// SCE beside the other pins at every kit grid point, simulated and in the kit
std::string comparison_points(const std::string& cell, const ScanComparison& comparison)
{
    const auto& scan = comparison.scan;
    const auto* word = check_word(comparison.check);
    std::vector<bool> sides = {false};
    if (comparison.kit)
        sides.push_back(true);

    std::string text = fmt::format("\nSCE {} and the other {}s against {} at each kit grid point are given below, "
                                   "each value the larger of the rise and fall tables, simulated (pushout){}, with "
                                   "SCE minus each other pin.\n\n| Related (ns) | Constrained (ns) |",
                                   word, word, scan.related_pin, comparison.kit ? " and in the kit" : "");
    std::size_t columns = 2;
    for (const bool in_kit : sides) {
        const auto* prefix = in_kit ? "Kit " : "";
        text += fmt::format(" {}SCE (ps) |", prefix);
        for (const auto& other : comparison.others)
            text += fmt::format(" {}{} (ps) |", prefix, other.pin);
        for (const auto& other : comparison.others)
            text += fmt::format(" {}SCE minus {} (ps) |", prefix, other.pin);
        columns += 1 + 2 * comparison.others.size();
    }
    text += "\n|";
    for (std::size_t k = 0; k < columns; ++k)
        text += "---|";
    text += "\n";

    for (double related : scan.rise->kit_related_index)
        for (double constrained : scan.rise->kit_constrained_index) {
            text += fmt::format("| {:.6g} | {:.6g} |", related, constrained);
            for (const bool in_kit : sides) {
                const double value = bound_ps(cell, scan, in_kit, related, constrained);
                std::string values = fmt::format(" {} |", ps(value));
                std::string differences;
                for (const auto& other : comparison.others) {
                    const double other_value = bound_ps(cell, other, in_kit, related, constrained);
                    values += fmt::format(" {} |", ps(other_value));
                    differences += fmt::format(" {} |", ps(value - other_value));
                }
                text += values + differences;
            }
            text += "\n";
        }
    return text;
}

// ---------------------------------------------------------------------------
// tables
// ---------------------------------------------------------------------------
std::string searched_text(const ConstraintTable& table)
{
    std::vector<std::string> names;
    for (const auto& state : table.states)
        names.push_back(quoted(state.state, state.history));
    const auto cached = cached_states(table);
    const auto refined = std::count_if(table.points.begin(), table.points.end(), [](const auto& point) {
        return point.round > 0 || point.role != constraints::PointRole::grid;
    });
    return fmt::format(
        " Searched in {} in {} ({}): {} ({} of the kit grid at {:.1f} transients a point and state, {} added or "
        "searched for a miss at {:.1f}) and {} at {} transients, {} in all, {} and {:.0f} CPU s{}.",
        plural(std::size_t(table.rounds), "round"), plural(table.states.size(), "side state"), listed(names),
        plural(table.points.size(), "searched point"), table.points.size() - std::size_t(refined),
        per_point(table, Searched::kit), std::size_t(refined), per_point(table, Searched::refined),
        plural(table.checks.size(), "centre or edge check"), check_transients(table),
        plural(table.transients(), "transient"), plural(decks_of(table), "model load"), table.cpu_seconds(),
        cached ? fmt::format(", where the run cache served every deck of {} and its CPU time counts zero",
                             plural(cached, "state"))
               : "");
}

std::string summary_text(const ConstraintTable& table)
{
    const auto search = table.committed ? std::string(" in the committed search") : std::string();
    std::string text;
    if (table.written && table.committed)
        text = table.worst_where.empty()
                   ? fmt::format("Written, with the largest centre error {:+.1f} ps{}.", table.worst_miss, search)
                   : fmt::format("Written, with the largest centre error {:+.1f} ps ({}){}.", table.worst_miss,
                                 table.worst_where, search);
    else if (table.written)
        text = fmt::format("Written, with every one of the {} centres of its final grid passing the check at the "
                           "interpolated value plus and minus {} ps.",
                           final_centres(table, true), constraints::check_margin * 1e12);
    else
        text = "Left out: " + table.reason + ".";

    if (table.committed)
        text += fmt::format(" The values were read from the committed results and not searched in this run, so no "
                            "transients, CPU time, side states or centres are given for the table. The committed "
                            "search took {}.",
                            plural(std::size_t(table.rounds), "round"));
    else
        text += searched_text(table);

    if (table.one_axis())
        text += fmt::format(" The refined grid has {} ({} ns), from the kit's {}.",
                            plural(table.related_index.size(), "slew"), axis_text(table.related_index),
                            table.kit_related_index.size());
    else
        text += fmt::format(" The refined grid has {} ({} ns) and {} ({} ns), from the kit's {} by {}.",
                            plural(table.related_index.size(), "related slew"), axis_text(table.related_index),
                            plural(table.constrained_index.size(), "constrained slew"),
                            axis_text(table.constrained_index), table.kit_related_index.size(),
                            table.kit_constrained_index.size());
    return text + "\n";
}

std::string grid_text(const ConstraintTable& table, const KitTable& kit_values, bool detail)
{
    std::string text = "\nThe grid points are given below. The difference is pushout minus pass-fail, and the kit's "
                       "value is shown where the point lies on the kit's grid.\n\n";
    text += table.one_axis() ? "| Slew (ns) |" : "| Related (ns) | Constrained (ns) |";
    text += " Pass-fail (ps) | Pushout (ps) | Difference (ps) | Set by | Kit (ps) |";
    text += detail ? " Transients |\n" : "\n";
    text += table.one_axis() ? "|---|" : "|---|---|";
    text += "---|---|---|---|---|";
    text += detail ? "---|\n" : "\n";
    for (const auto& point : grid_of(table)) {
        const auto kit_value = kit_ps(kit_values, point.related, point.constrained);
        text += table.one_axis() ? fmt::format("| {:.6g} |", point.related)
                                 : fmt::format("| {:.6g} | {:.6g} |", point.related, point.constrained);
        text += fmt::format(" {} | {} | {} | {} | {} |", ps(in_ps(table, point.pass_fail.value)),
                            ps(in_ps(table, point.pushout.value)),
                            ps(in_ps(table, point.pushout.value - point.pass_fail.value)),
                            set_by(point.pass_fail, point.pushout), kit_value ? ps(*kit_value) : "-");
        text += detail ? fmt::format(" {} |\n", point.transients) : "\n";
    }
    return text;
}

std::string centre_text(const ConstraintTable& table, bool detail)
{
    if (final_centres(table, true) + final_centres(table, false) == 0)
        return "\nThe refined grid has no centre.\n";
    std::string text = fmt::format("\nThe centres of the final grid are given below with the {} value of each "
                                   "column, which the check probed at plus and minus {} ps in every state. A centre "
                                   "that failed was searched for its miss.\n\n",
                                   table.one_axis() ? "linear" : "bilinear", constraints::check_margin * 1e12);
    text += table.one_axis() ? "| Slew (ns) |" : "| Related (ns) | Constrained (ns) |";
    text += " Round | Interpolated pass-fail (ps) | Interpolated pushout (ps) | Check | Searched pass-fail (ps) | "
            "Searched pushout (ps) |";
    text += detail ? " Transients |\n" : "\n";
    text += table.one_axis() ? "|---|" : "|---|---|";
    text += "---|---|---|---|---|---|";
    text += detail ? "---|\n" : "\n";
    for (const auto& check : table.checks) {
        if (!check.final)
            continue;
        text += table.one_axis() ? fmt::format("| {:.4g} |", check.related)
                                 : fmt::format("| {:.4g} | {:.4g} |", check.related, check.constrained);
        text += fmt::format(" {} | {} | {} | {} | {} | {} |", check.round,
                            ps(in_ps(table, check.interpolated_pass_fail)),
                            ps(in_ps(table, check.interpolated_pushout)), check.passed ? "passes" : "fails",
                            check.searched ? ps(in_ps(table, check.pass_fail.value)) : std::string("-"),
                            check.searched ? ps(in_ps(table, check.pushout.value)) : std::string("-"));
        text += detail ? fmt::format(" {} |\n", check.transients) : "\n";
    }
    return text;
}

std::string detail_text(const ConstraintTable& table)
{
    std::string text = "\nThe side states are given below. A deck that the run cache served counts zero CPU "
                       "time.\n\n| State | Transients | Model loads | CPU s | Every deck from the cache |\n"
                       "|---|---|---|---|---|\n";
    for (const auto& state : table.states)
        text += fmt::format("| {} | {} | {} | {:.1f} | {} |\n", named(state.state, state.history), state.transients,
                            state.decks, state.cpu_seconds, state.cached ? "yes" : "no");

    text += "\nEvery centre and edge check is given below by round.\n\n| Round | Role |";
    text += table.one_axis() ? " Slew (ns) |" : " Related (ns) | Constrained (ns) |";
    text += " Check | Finding |\n|---|---|";
    text += table.one_axis() ? "---|" : "---|---|";
    text += "---|---|\n";
    for (const auto& check : table.checks) {
        text += fmt::format("| {} | {} |", check.round, check.role == constraints::PointRole::centre ? "centre" : "edge");
        text += table.one_axis() ? fmt::format(" {:.4g} |", check.related)
                                 : fmt::format(" {:.4g} | {:.4g} |", check.related, check.constrained);
        text += fmt::format(" {} | {} |\n", check.passed ? "passes" : "fails", check.detail);
    }

    text += "\nEvery searched point is given below by round, each the largest over the states.\n\n| Round | Role |";
    text += table.one_axis() ? " Slew (ns) |" : " Related (ns) | Constrained (ns) |";
    text += " Pass-fail (ps) | Pushout (ps) | Set by | Transients |\n|---|---|";
    text += table.one_axis() ? "---|" : "---|---|";
    text += "---|---|---|---|\n";
    for (const auto& point : table.points) {
        const char* role = point.role == constraints::PointRole::grid     ? "grid"
                           : point.role == constraints::PointRole::centre ? "centre"
                                                                          : "edge";
        text += fmt::format("| {} | {} |", point.round, role);
        text += table.one_axis() ? fmt::format(" {:.4g} |", point.related)
                                 : fmt::format(" {:.4g} | {:.4g} |", point.related, point.constrained);
        text += fmt::format(" {} | {} | {} | {} |\n", ps(in_ps(table, point.pass_fail.value)),
                            ps(in_ps(table, point.pushout.value)), set_by(point.pass_fail, point.pushout),
                            point.transients);
    }
    return text;
}

// ---------------------------------------------------------------------------
// report
// ---------------------------------------------------------------------------
std::string criteria_text()
{
    using namespace constraints;
    return fmt::format(
        "Setup, hold and minimum pulse width were searched under two criteria, and each value is the largest over "
        "the table's side states. Setup and hold tables are searched with the old value of the constrained pin held "
        "from the operating point (held), set by an edge shortly before the window (changed), or both, and each "
        "value names the state and history that set it. Pass-fail accepts a probe whose output ends within {:.0f}% of its new rail, or "
        "stands at its old rail with an excursion below {:.0f}% of the swing, and where GCLK must pulse, one whose "
        "GCLK reaches {:.0f}% of VDD and stays there until the falling CLK edge. Pushout also holds the output "
        "edge's delay to {:.2f} times its reference delay, or a standing output's excursion below {:.0f}% of the "
        "swing, and is the value written to the library. The centre of every grid cell is checked in every state "
        "and history by probes at the interpolated value v of each column plus and minus {} ps: v + {} ps must pass "
        "that column's criterion in every state and v - {} ps must fail it in at least one. A cell whose centre "
        "fails has its edge midpoints checked the same way against linear interpolation along the edge, and "
        "gains a point on each axis that fails there, up to {} points an axis and {} rounds. A table is written "
        "only where every centre of its final grid passes, and a table left out gives the miss found by searching "
        "its failing centres. The kit's value at the same point is read for comparison and written nowhere.\n",
        100.0 * final_share, 100.0 * glitch_pass_fail, 100.0 * pulse_share, pushout_ratio, 100.0 * glitch_pushout,
        check_margin * 1e12, check_margin * 1e12, check_margin * 1e12, constraint_limits.points,
        constraint_limits.rounds);
}

std::string run_text(const std::vector<CellConstraints>& cells)
{
    bool same = !cells.empty();
    for (const auto& cell : cells)
        same = same && !cell.run.empty() && cell.run == cells.front().run;
    if (same)
        return fmt::format("the results of {} ({})", cells.front().run, plural(cells.size(), "results file"));
    std::vector<std::string> parts;
    for (const auto& cell : cells)
        parts.push_back(cell.run.empty()
                            ? fmt::format("{}, whose run is not known because the Liberty beside it has no banner",
                                          cell.source)
                            : fmt::format("{} from {}", cell.source, cell.run));
    return "the results files " + listed(parts);
}

std::string overview_text(const std::vector<CellConstraints>& cells)
{
    std::string text = "The tables of every cell are given below. The grid is the refined grid's related by "
                       "constrained slews, or its slews for a pulse width, and the transients count every state and "
                       "round. A table left out gives its searched miss. The transients a searched point and "
                       "state are given for the kit grid and for the points that refinement added.\n\n| Cell | "
                       "Table | Written | Grid | Rounds | Centres passing | Transients | Transients a point and "
                       "state, kit and added | Checks | CPU s |\n|---|---|---|---|---|---|---|---|---|---|\n";
    std::size_t cached = 0;
    std::size_t committed = 0;
    for (const auto& cell : cells)
        for (const auto& table : cell.tables) {
            // a table whose every deck came from the cache has no CPU time of this run
            const bool all_cached = !table.states.empty() && cached_states(table) == table.states.size();
            const auto cpu = table.committed ? std::string("committed")
                             : all_cached    ? std::string("cached")
                                             : fmt::format("{:.0f}", table.cpu_seconds());
            const auto centres = final_centres(table, true) + final_centres(table, false);
            text += fmt::format("| {} | {} {} | {} | {} | {} | {} | {} | {} | {} | {} |\n", cell.cell,
                                table.constraint, table.table,
                                table.written ? "yes"
                                              : fmt::format("left out, misses by {:+.1f} ps", table.worst_miss),
                                grid_size(table), table.rounds,
                                table.committed ? std::string("-")
                                                : fmt::format("{} of {}", final_centres(table, true), centres),
                                table.committed ? std::string("-") : std::to_string(table.transients()),
                                table.committed ? std::string("-")
                                                : fmt::format("{:.1f}, {:.1f}", per_point(table, Searched::kit),
                                                              per_point(table, Searched::refined)),
                                table.committed ? std::string("-") : std::to_string(table.checks.size()), cpu);
            cached += cached_states(table);
            committed += table.committed ? 1 : 0;
        }
    if (cached)
        text += fmt::format("\nThe run cache served every deck of {}, whose CPU time counts zero; a table "
                            "served whole is marked cached.\n",
                            plural(cached, "side state"));
    if (committed)
        text += fmt::format("\n{} read from the committed results and not searched in this run {} marked "
                            "committed, with a dash for the transients. The rounds and worst centre error of such a "
                            "table are those of the committed search. Any point that the run searched again is named "
                            "in the run's log.\n",
                            committed == 1 ? std::string("The table") : fmt::format("The {} tables", committed),
                            committed == 1 ? "is" : "are");
    return text;
}

// The cell's tables read from the committed results, said once for the cell
std::string committed_cell_text(const std::vector<ConstraintTable>& tables)
{
    std::vector<std::string> names;
    for (const auto& table : tables)
        if (table.committed)
            names.push_back(table.constraint + " " + table.table);
    if (names.empty())
        return "";
    const auto which = names.size() == tables.size() ? std::string("Every table of this cell was")
                       : names.size() == 1            ? fmt::format("The table {} was", names.front())
                                                      : fmt::format("The tables {} were", listed(names));
    return fmt::format("\n{} read from the committed results and not searched in this run, so no transients, CPU "
                       "time, side states or centres are given for {}. The values, the state and history that set "
                       "each value and the comparison with the kit are given from the committed grid.\n",
                       which, names.size() == 1 ? "it" : "them");
}

// A recheck report's headings one level down, numbered under this section
std::string nested(const std::string& body, int section)
{
    static const std::regex heading(R"(^(#+) (?:(\d+(?:\.\d+)*) )?(.*)$)");
    std::istringstream lines(body);
    std::string line, text;
    bool fenced = false;
    while (std::getline(lines, line)) {
        if (line.rfind("```", 0) == 0)
            fenced = !fenced;
        std::smatch match;
        if (!fenced && std::regex_match(line, match, heading))
            line = match[2].matched
                       ? fmt::format("#{} {}.{} {}", match[1].str(), section, match[2].str(), match[3].str())
                       : fmt::format("#{} {}", match[1].str(), match[3].str());
        text += line + "\n";
    }
    return text;
}

std::string recheck_text(const RecheckText& recheck, int section)
{
    auto text = fmt::format("\n## {} {}\n\n", section, recheck.title);
    if (!recheck.body)
        return text + fmt::format("The {} (`{}`) was not run for this report: {} does not exist.\n",
                                  fmt::format("{}{}", char(std::tolower(recheck.title[0])), recheck.title.substr(1)),
                                  recheck.target, recheck.path);
    return text + fmt::format("The report of `{}` ({}) is given below as it was found, without its title line.\n\n",
                              recheck.target, recheck.path) +
           nested(*recheck.body, section);
}

void write_text(const std::string& path, const std::string& text)
{
    const auto parent = fs::path(path).parent_path();
    if (!parent.empty())
        fs::create_directories(parent);
    const auto temporary = path + ".tmp";
    {
        std::ofstream file(temporary);
        file << text;
        if (!file)
            throw ReportError(fmt::format("cannot write {}", temporary));
    }
    fs::rename(temporary, path);
}

std::string head_text(const std::string& command, const std::string& commit)
{
    return fmt::format("# Constraint tables\n\n<!-- Generated by `{}` at commit {}; copied here by `make commit-lib`. "
                       "-->\n\n",
                       command, commit);
}

}  // namespace

// ---------------------------------------------------------------------------
// reading
// ---------------------------------------------------------------------------
CellConstraints read_cell_constraints(const nlohmann::json& json, const std::string& source, double time_unit)
{
    CellConstraints result;
    result.source = source;
    result.cell = text_member(json, "cell", source);
    if (result.cell.empty())
        throw ReportError(fmt::format("{}: \"cell\" is empty", source));
    for (const auto& group : array_member(json, "constraints", source)) {
        const auto& tables = array_member(group, "tables", source + " constraint");
        if (tables.empty())
            throw ReportError(fmt::format("{}: constraint {} holds no table", source,
                                          text_member(group, "name", source + " constraint")));
        for (const auto& entry : tables)
            result.tables.push_back(table_from_json(group, entry, time_unit, source));
    }
    return result;
}

CellConstraints load_cell_constraints(const std::string& path, double time_unit)
{
    nlohmann::json json;
    try {
        json = nlohmann::json::parse(read_file(path));
    } catch (const nlohmann::json::exception& error) {
        throw ReportError(fmt::format("{}: {}", path, error.what()));
    }
    auto result = read_cell_constraints(json, path, time_unit);
    result.run = run_of(path);
    return result;
}

std::optional<std::string> recheck_body(const std::string& path)
{
    if (!fs::exists(path))
        return std::nullopt;
    std::istringstream lines(read_file(path));
    std::string line;
    while (std::getline(lines, line) && line.find_first_not_of(" \t\r") == std::string::npos) {
    }
    if (line.rfind("#", 0) != 0)
        throw ReportError(fmt::format("{}: the first line is not a title", path));
    std::string body;
    while (std::getline(lines, line))
        if (!body.empty() || line.find_first_not_of(" \t\r") != std::string::npos)
            body += line + "\n";
    if (body.empty())
        throw ReportError(fmt::format("{}: nothing below the title line", path));
    return body;
}

// ---------------------------------------------------------------------------
// rendering
// ---------------------------------------------------------------------------
std::vector<std::string> constraint_findings(const std::string& cell, const ConstraintTable& table,
                                             const std::vector<ConstraintTable>& cell_tables,
                                             const liberty::Group* kit)
{
    const auto kit_values = kit_table(kit, cell, table);
    auto findings = difference_findings(table);
    findings.push_back(kit_finding(table, kit, kit_values));
    if (const auto sum = sum_finding(table, cell_tables))
        findings.push_back(*sum);
    if (const auto states = state_finding(table))
        findings.push_back(*states);
    if (const auto history = history_finding(table))
        findings.push_back(*history);
    return findings;
}

std::vector<HistorySpread> history_spreads(const ConstraintTable& table)
{
    const auto at = fmt::format("{} {}", table.constraint, table.table);
    if (!has_old_value(table) || single_history(table))
        throw ReportError(fmt::format("{}: not searched in both the held and changed histories", at));
    using Values = std::vector<std::vector<double>>;
    auto values_of = [&](const std::map<std::string, Values>& by_history, const char* history,
                         const char* column) -> const Values& {
        const auto found = by_history.find(history);
        if (found == by_history.end())
            throw ReportError(fmt::format("{}: no {} values in the {} history", at, column, history));
        return found->second;
    };
    const auto& held_pass_fail = values_of(table.history_pass_fail, history_held, "pass-fail");
    const auto& changed_pass_fail = values_of(table.history_pass_fail, history_changed, "pass-fail");
    const auto& held_pushout = values_of(table.history_pushout, history_held, "pushout");
    const auto& changed_pushout = values_of(table.history_pushout, history_changed, "pushout");

    std::vector<HistorySpread> spreads;
    for (double related : table.kit_related_index)
        for (double constrained : table.kit_constrained_index) {
            const auto index = kit_point_index(table, related, constrained, at);
            const auto i = index.first;
            const auto j = index.second;
            auto value_at = [&](const Values& values, const char* column, const char* history) {
                if (i >= values.size() || j >= values[i].size())
                    throw ReportError(fmt::format("{}: the {} values of the {} history do not fit the grid", at,
                                                  column, history));
                if (constraints::is_absent(values[i][j]))
                    throw ReportError(fmt::format("{}: the {} history has no {} value at the kit grid point at "
                                                  "related {} ns, constrained {} ns",
                                                  at, history, column, related, constrained));
                return in_ps(table, values[i][j]);
            };
            spreads.push_back({related, constrained, value_at(held_pass_fail, "pass-fail", history_held),
                               value_at(changed_pass_fail, "pass-fail", history_changed),
                               value_at(held_pushout, "pushout", history_held),
                               value_at(changed_pushout, "pushout", history_changed)});
        }
    if (spreads.empty())
        throw ReportError(fmt::format("{}: no kit grid point", at));
    return spreads;
}

std::string history_spread_summary(const std::vector<ConstraintTable>& tables)
{
    std::vector<const ConstraintTable*> compared;
    for (const auto& table : tables)
        if (has_old_value(table))
            compared.push_back(&table);
    if (compared.empty())
        return "\nThe cell has no setup or hold table, so no history of the old value is compared.\n";

    std::string text = "\nThe largest spread between the held and changed histories of the old value over the kit "
                       "grid points of each setup and hold table, and the point where it lies, is given below. The "
                       "spread is held minus changed, so a positive spread means that the held history sets the "
                       "larger value. A table searched in one history has no spread.\n\n"
                       "| Table | Histories | Pass-fail spread (ps) | Pass-fail at (ns) | Pushout spread (ps) | "
                       "Pushout at (ns) |\n|---|---|---|---|---|---|\n";
    std::vector<std::string> committed;
    for (const auto* table : compared) {
        if (table->committed)
            committed.push_back(table->constraint + " " + table->table);
        if (const auto only = single_history(*table)) {
            text += fmt::format("| {} {} | {} only, {} not searched | no spread | none | no spread | none |\n",
                                table->constraint, table->table, *only,
                                *only == history_held ? history_changed : history_held);
            continue;
        }
        const auto spreads = history_spreads(*table);
        text += fmt::format("| {} {} | held and changed |", table->constraint, table->table);
        for (const bool pushout : {false, true}) {
            const auto& point = widest(spreads, pushout);
            const double spread = spread_ps(point, pushout);
            const auto at = std::fabs(spread) < same_ps
                                ? fmt::format("every point within {} ps", same_ps)
                                : fmt::format("related {:.6g}, constrained {:.6g}", point.related, point.constrained);
            text += fmt::format(" {} | {} |", ps(spread), at);
        }
        text += "\n";
    }
    if (committed.size() == compared.size())
        text += "\nThe values of every table above were read from the committed results and not searched in this "
                "run.\n";
    else if (!committed.empty())
        text += fmt::format("\nThe values of {} were read from the committed results and not searched in this run.\n",
                            listed(committed));
    return text;
}

std::optional<std::string> scan_enable_finding(const std::string& cell, const std::vector<ConstraintTable>& tables,
                                               const liberty::Group* kit, ScanCheck check)
{
    const auto comparison = scan_comparison(cell, tables, kit, check);
    if (!comparison)
        return std::nullopt;
    return comparison_sentences(cell, *comparison);
}

std::string scan_enable_text(const std::string& cell, const std::vector<ConstraintTable>& tables,
                             const liberty::Group* kit)
{
    const auto setup = scan_comparison(cell, tables, kit, ScanCheck::setup);
    const auto hold = scan_comparison(cell, tables, kit, ScanCheck::hold);
    if (!setup && !hold)
        return "";
    std::string text;
    for (const auto check : {ScanCheck::setup, ScanCheck::hold}) {
        const auto& comparison = check == ScanCheck::setup ? setup : hold;
        if (!comparison) {
            text += fmt::format("\nThe results hold no {} table of SCE, so SCE {} is not compared.\n",
                                timing_type_of(check), check_word(check));
            continue;
        }
        text += "\n" + comparison_sentences(cell, *comparison) + "\n";
        if (!comparison->others.empty())
            text += comparison_points(cell, *comparison);
    }
    return text;
}

std::string cell_findings_text(const std::string& cell, const std::vector<ConstraintTable>& tables,
                               const liberty::Group* kit)
{
    return scan_enable_text(cell, tables, kit) + history_spread_summary(tables);
}

std::string constraint_table_text(const std::string& cell, const ConstraintTable& table,
                                  const std::vector<ConstraintTable>& cell_tables, const liberty::Group* kit,
                                  const std::string& heading, bool detail)
{
    const auto kit_values = kit_table(kit, cell, table);
    auto text = fmt::format("\n{} {}\n\n", heading, table_title(table));
    text += summary_text(table);

    // a committed table has no runs of its own
    const bool searched = !table.committed;
    text += grid_text(table, kit_values, detail && searched);
    if (const auto ramp = ramp_sentence(table, kit, kit_values))
        text += "\n" + *ramp + "\n";
    if (searched)
        text += centre_text(table, detail);
    text += history_text(table);
    if (detail && searched)
        text += detail_text(table);
    text += "\nThe numbers above give the findings below.\n\n";
    for (const auto& finding : constraint_findings(cell, table, cell_tables, kit))
        text += "- " + finding + "\n";
    return text;
}

std::string constraints_report(const std::vector<CellConstraints>& cells, const liberty::Group& kit,
                               const std::vector<RecheckText>& rechecks, const std::string& command,
                               const std::string& commit)
{
    auto text = head_text(command, commit);
    text += fmt::format("Written by `{}` at commit {} from {}. ", command, commit, run_text(cells));
    text += criteria_text();

    int section = 0;
    text += fmt::format("\n## {} Overview\n\n", ++section);
    text += overview_text(cells);
    for (const auto& cell : cells) {
        text += fmt::format("\n## {} {}\n", ++section, cell.cell);
        if (cell.tables.empty()) {
            text += "\nThe results hold no constraint table for this cell.\n";
            continue;
        }
        text += committed_cell_text(cell.tables);
        text += cell_findings_text(cell.cell, cell.tables, &kit);
        int subsection = 0;
        for (const auto& table : cell.tables)
            text += constraint_table_text(cell.cell, table, cell.tables, &kit,
                                          fmt::format("### {}.{}", section, ++subsection), false);
    }
    for (const auto& recheck : rechecks)
        text += recheck_text(recheck, ++section);
    return text;
}

int run_constraints_report(const ConstraintsReportOptions& options, std::ostream& out, std::ostream& err)
{
    int status = 0;
    std::string text;
    try {
        for (const auto& name : options.allow_missing)
            if (name != "check" && name != "check-full")
                throw ReportError(fmt::format("--allow-missing-check takes check or check-full, not '{}'", name));
        if (options.results.empty())
            throw ReportError("no results file");

        const auto kit = liberty::parse_file(options.kit_liberty);
        const double time_unit = kit_time_unit(kit);
        std::vector<CellConstraints> cells;
        for (const auto& path : options.results)
            cells.push_back(load_cell_constraints(path, time_unit));

        std::vector<RecheckText> rechecks = {{"Recheck in CI", "make check", options.check, std::nullopt},
                                             {"Full recheck", "make check-full", options.check_full, std::nullopt}};
        const std::vector<std::string> names = {"check", "check-full"};
        for (std::size_t k = 0; k < rechecks.size(); ++k) {
            rechecks[k].body = recheck_body(rechecks[k].path);
            const bool allowed =
                std::find(options.allow_missing.begin(), options.allow_missing.end(), names[k]) !=
                options.allow_missing.end();
            if (!rechecks[k].body && !allowed) {
                err << fmt::format("constraints report: {} does not exist, so `{}` was not run for it\n",
                                   rechecks[k].path, rechecks[k].target);
                status = 1;
            }
        }
        text = constraints_report(cells, kit, rechecks, options.command, options.commit);
    } catch (const std::exception& error) {
        // an old report must not outlive a failed run
        err << "constraints report: " << error.what() << "\n";
        text = head_text(options.command, options.commit) +
               fmt::format("Written by `{}` at commit {}. The report stopped: {}\n", options.command, options.commit,
                           error.what());
        status = 1;
    }
    write_text(options.out, text);
    out << fmt::format("wrote {}\n", options.out);
    return status;
}

}  // namespace nodelle
