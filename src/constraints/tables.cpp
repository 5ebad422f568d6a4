// ---------------------------------------------------------------------------
// tables.cpp  constraint tables over states and points
// ---------------------------------------------------------------------------
#include "constraints/tables.h"

#include <cmath>
#include <map>
#include <tuple>

#include <fmt/format.h>

#include "characterise/table.h"
#include "corner/units.h"

namespace nodelle::constraints {

namespace {

const LuTemplate& find_template(const Corner& corner, const std::string& name)
{
    for (const auto& item : corner.templates)
        if (item.name == name)
            return item;
    throw SearchError(fmt::format("the corner file has no template {}", name));
}

// Bilinear weights of a point inside grid cell (i, j), by snake index
std::vector<std::pair<std::size_t, double>> weights(const std::vector<std::vector<std::size_t>>& order,
                                                    std::size_t i, std::size_t j, double u, double v)
{
    return {{order[i][j], (1 - u) * (1 - v)},
            {order[i + 1][j], u * (1 - v)},
            {order[i][j + 1], (1 - u) * v},
            {order[i + 1][j + 1], u * v}};
}

Table grid_table(const ConstraintTable& table, bool pushout_column)
{
    return {table.related_index, table.constrained_index, table.values(pushout_column)};
}

}  // namespace

Largest largest_over_states(const std::vector<std::pair<std::string, double>>& values)
{
    if (values.empty())
        throw SearchError("no side state to pick the largest from");
    std::size_t best = 0;
    for (std::size_t k = 0; k < values.size(); ++k) {
        if (!std::isfinite(values[k].second))
            throw SearchError(fmt::format("state '{}' has no finite value", values[k].first));
        if (values[k].second > values[best].second)
            best = k;
    }
    return {values[best].second, values[best].first};
}

std::size_t ConstraintTable::transients() const
{
    std::size_t count = 0;
    for (const auto& state : states)
        count += state.transients;
    return count;
}

double ConstraintTable::cpu_seconds() const
{
    double seconds = 0.0;
    for (const auto& state : states)
        seconds += state.cpu_seconds;
    return seconds;
}

std::vector<std::vector<double>> ConstraintTable::values(bool pushout_column) const
{
    std::vector<std::vector<double>> result;
    for (const auto& row : pushout_column ? pushout : pass_fail) {
        result.emplace_back();
        for (const auto& item : row)
            result.back().push_back(item.value);
    }
    return result;
}

// ---------------------------------------------------------------------------
// plans
// ---------------------------------------------------------------------------
std::vector<TablePlan> plan_tables(const CellDescription& cell, const Corner& corner,
                                   const SimulationSetting& setting, const std::vector<std::string>& ports)
{
    auto kit_cell = corner.cells.find(cell.name);
    if (kit_cell == corner.cells.end())
        throw SearchError(fmt::format("the corner file has no cell {}", cell.name));

    std::vector<TablePlan> plans;
    for (const auto& constraint : cell.constraints) {
        const auto& kit_arc = find_kit_arc(kit_cell->second, constraint.pin, constraint.related_pin,
                                           constraint.timing_type, "");
        for (const std::string name : {"rise_constraint", "fall_constraint"}) {
            TablePlan plan;
            auto& table = plan.table;
            table.constraint = constraint.name;
            table.pin = constraint.pin;
            table.related_pin = constraint.related_pin;
            table.timing_type = constraint.timing_type;
            table.table = name;

            // the kit's index lines, in the order that its template gives
            auto index = kit_arc.tables.find(name);
            if (index == kit_arc.tables.end())
                throw SearchError(fmt::format("{} {}: the kit arc has no {}", cell.name, constraint.name, name));
            table.variables = find_template(corner, index->second.template_name).variables;
            if (table.variables == std::vector<std::string>{"related_pin_transition", "constrained_pin_transition"}) {
                table.related_index = index->second.index_1;
                table.constrained_index = index->second.index_2;
            } else if (table.variables ==
                       std::vector<std::string>{"constrained_pin_transition", "related_pin_transition"}) {
                table.related_index = index->second.index_2;
                table.constrained_index = index->second.index_1;
            } else {
                throw SearchError(fmt::format("{} {} {}: template {} does not index related and constrained "
                                              "transitions",
                                              cell.name, constraint.name, name, index->second.template_name));
            }
            const auto rows = table.related_index.size();
            const auto columns = table.constrained_index.size();
            if (rows < 2 || columns < 2)
                throw SearchError(fmt::format("{} {} {}: the kit grid needs two points on each axis", cell.name,
                                              constraint.name, name));

            // the grid in a snake, so that each point follows a neighbour
            std::vector<std::vector<std::size_t>> order(rows, std::vector<std::size_t>(columns));
            for (std::size_t i = 0; i < rows; ++i) {
                for (std::size_t step = 0; step < columns; ++step) {
                    const auto j = i % 2 ? columns - 1 - step : step;
                    order[i][j] = plan.points.size();
                    SearchPoint point{table.related_index[i], table.constrained_index[j], {}, first_half_width};
                    if (!plan.points.empty())
                        point.guess = {{plan.points.size() - 1, 1.0}};
                    plan.points.push_back(point);
                }
            }

            // check points, opened around their bilinear guess at the class bound
            auto check = [&](std::size_t i, std::size_t j, double u, double v) {
                const double related =
                    table.related_index[i] + u * (table.related_index[i + 1] - table.related_index[i]);
                const double constrained =
                    table.constrained_index[j] + v * (table.constrained_index[j + 1] - table.constrained_index[j]);
                plan.points.push_back({related, constrained, weights(order, i, j, u, v), check_bound + resolution});
                CheckPoint point;
                point.related = related;
                point.constrained = constrained;
                table.checks.push_back(point);
            };
            for (std::size_t i = 0; i + 1 < rows; ++i)
                for (std::size_t j = 0; j + 1 < columns; ++j)
                    check(i, j, 0.5, 0.5);
            check(rows - 2, columns - 2, 0.3, 0.7);

            for (const auto& state : constraint.states) {
                if (state.table != name)
                    continue;
                plan.states.push_back(&state);
                plan.decks.push_back(make_search_deck(cell, constraint, state, corner, setting, ports, plan.points));
            }
            table.time_unit = seconds_per_time_unit(corner);
            plans.push_back(std::move(plan));
        }
    }
    return plans;
}

// ---------------------------------------------------------------------------
// results
// ---------------------------------------------------------------------------
void finish_table(TablePlan& plan, const std::vector<JobResult>& results)
{
    auto& table = plan.table;
    if (results.size() != plan.decks.size())
        throw SearchError(fmt::format("{} {}: {} searches run for {} states", table.constraint, table.table,
                                      results.size(), plan.decks.size()));
    table.states.clear();
    for (std::size_t k = 0; k < plan.decks.size(); ++k) {
        StateRun run;
        run.state = plan.states[k]->name;
        run.points = read_search_log(plan.decks[k], results[k].log);
        for (const auto& point : run.points)
            run.transients += point.probes.size();
        run.cpu_seconds = results[k].cpu_seconds;
        run.cached = results[k].cached;
        table.states.push_back(std::move(run));
    }

    // largest over states, in the library's time unit
    const double unit = table.time_unit;
    auto probes_at = [&](std::size_t point) {
        std::size_t count = 0;
        for (const auto& run : table.states)
            count += run.points.at(point).probes.size();
        return count;
    };
    auto at = [&](std::size_t point, bool pushout_column) {
        std::vector<std::pair<std::string, double>> values;
        for (const auto& run : table.states) {
            const auto& result = run.points.at(point);
            values.emplace_back(run.state, (pushout_column ? result.pushout : result.pass_fail) / unit);
        }
        return largest_over_states(values);
    };

    const auto rows = table.related_index.size();
    const auto columns = table.constrained_index.size();
    table.pass_fail.assign(rows, std::vector<Largest>(columns));
    table.pushout.assign(rows, std::vector<Largest>(columns));
    table.transients_at.assign(rows, std::vector<std::size_t>(columns));
    std::size_t index = 0;
    for (; index < rows * columns; ++index) {
        const auto& point = plan.points[index];
        std::size_t i = 0, j = 0;
        while (table.related_index[i] != point.related)
            ++i;
        while (table.constrained_index[j] != point.constrained)
            ++j;
        table.pass_fail[i][j] = at(index, false);
        table.pushout[i][j] = at(index, true);
        table.transients_at[i][j] = probes_at(index);
    }

    // the check points against the grid
    const auto pass_fail_grid = grid_table(table, false);
    const auto pushout_grid = grid_table(table, true);
    table.worst_miss = 0.0;
    table.worst_where.clear();
    for (auto& check : table.checks) {
        check.pass_fail = at(index, false);
        check.pushout = at(index, true);
        check.transients = probes_at(index);
        ++index;
        check.interpolated_pass_fail = bilinear(pass_fail_grid, check.related, check.constrained);
        check.interpolated_pushout = bilinear(pushout_grid, check.related, check.constrained);
        for (const auto& [column, searched, interpolated] :
             {std::tuple<const char*, double, double>{"pass-fail", check.pass_fail.value, check.interpolated_pass_fail},
              {"pushout", check.pushout.value, check.interpolated_pushout}}) {
            const double miss = (searched - interpolated) * unit * 1e12;
            if (std::fabs(miss) > std::fabs(table.worst_miss)) {
                table.worst_miss = miss;
                table.worst_where = fmt::format("{} at related {:.4g} ns, constrained {:.4g} ns: searched {:.1f} ps, "
                                                "bilinear {:.1f} ps",
                                                column, check.related, check.constrained, searched * unit * 1e12,
                                                interpolated * unit * 1e12);
            }
        }
    }
    table.written = std::fabs(table.worst_miss) * 1e-12 <= check_bound + rounding;
    table.reason = table.written ? std::string()
                                 : fmt::format("misses bilinear interpolation by {:.1f} ps ({}), beyond {} ps",
                                               table.worst_miss, table.worst_where, check_bound * 1e12);
}

void check_setup_hold_sums(const std::string& cell, const std::vector<ConstraintTable>& tables)
{
    auto edge = [](const std::string& type) { return type.substr(type.find('_')); };
    for (const auto& setup : tables) {
        if (setup.timing_type.rfind("setup_", 0) != 0)
            continue;
        for (const auto& hold : tables) {
            if (hold.timing_type.rfind("hold_", 0) != 0 || hold.pin != setup.pin ||
                hold.related_pin != setup.related_pin || hold.table != setup.table ||
                edge(hold.timing_type) != edge(setup.timing_type))
                continue;

            // every point that both tables searched
            std::vector<std::tuple<double, double, Largest, Largest, Largest, Largest>> pairs;
            for (std::size_t i = 0; i < setup.related_index.size(); ++i)
                for (std::size_t j = 0; j < setup.constrained_index.size(); ++j)
                    for (std::size_t a = 0; a < hold.related_index.size(); ++a)
                        for (std::size_t b = 0; b < hold.constrained_index.size(); ++b)
                            if (hold.related_index[a] == setup.related_index[i] &&
                                hold.constrained_index[b] == setup.constrained_index[j])
                                pairs.emplace_back(setup.related_index[i], setup.constrained_index[j],
                                                   setup.pass_fail[i][j], hold.pass_fail[a][b], setup.pushout[i][j],
                                                   hold.pushout[a][b]);
            for (const auto& one : setup.checks)
                for (const auto& other : hold.checks)
                    if (one.related == other.related && one.constrained == other.constrained)
                        pairs.emplace_back(one.related, one.constrained, one.pass_fail, other.pass_fail, one.pushout,
                                           other.pushout);

            for (const auto& [related, constrained, setup_pf, hold_pf, setup_po, hold_po] : pairs) {
                for (const auto& [column, first, second] :
                     {std::tuple<const char*, Largest, Largest>{"pass-fail", setup_pf, hold_pf},
                      {"pushout", setup_po, hold_po}}) {
                    const double sum = (first.value + second.value) * setup.time_unit;
                    if (sum < -resolution - rounding)
                        throw SearchError(fmt::format(
                            "{} {} {} {}: setup {:.2f} ps ('{}') and hold {:.2f} ps ('{}') sum to {:.2f} ps at "
                            "related {} ns, constrained {} ns, below minus the {} ps resolution",
                            cell, setup.pin, setup.table, column, first.value * setup.time_unit * 1e12, first.state,
                            second.value * setup.time_unit * 1e12, second.state, sum * 1e12, related, constrained,
                            resolution * 1e12));
                }
            }
        }
    }
}

// ---------------------------------------------------------------------------
// json
// ---------------------------------------------------------------------------
nlohmann::json to_json(const ConstraintTable& table)
{
    nlohmann::json json;
    json["table"] = table.table;
    json["written"] = table.written;
    json["reason"] = table.reason;
    json["variables"] = table.variables;
    json["related_index"] = table.related_index;
    json["constrained_index"] = table.constrained_index;
    json["pass_fail"] = table.values(false);
    json["pushout"] = table.values(true);
    for (const auto& [key, grid] : {std::pair<const char*, const std::vector<std::vector<Largest>>*>{
                                        "pass_fail_state", &table.pass_fail},
                                    {"pushout_state", &table.pushout}}) {
        json[key] = nlohmann::json::array();
        for (const auto& row : *grid) {
            json[key].push_back(nlohmann::json::array());
            for (const auto& item : row)
                json[key].back().push_back(item.state);
        }
    }
    json["worst_miss_ps"] = table.worst_miss;
    json["worst_where"] = table.worst_where;
    json["checks"] = nlohmann::json::array();
    for (const auto& check : table.checks)
        json["checks"].push_back({{"related", check.related},
                                  {"constrained", check.constrained},
                                  {"pass_fail", check.pass_fail.value},
                                  {"pass_fail_state", check.pass_fail.state},
                                  {"pushout", check.pushout.value},
                                  {"pushout_state", check.pushout.state},
                                  {"bilinear_pass_fail", check.interpolated_pass_fail},
                                  {"bilinear_pushout", check.interpolated_pushout}});
    json["states"] = nlohmann::json::array();
    for (const auto& run : table.states) {
        nlohmann::json state = {{"name", run.state},
                                {"transients", run.transients},
                                {"cpu_seconds", run.cpu_seconds},
                                {"cached", run.cached}};
        state["points"] = nlohmann::json::array();
        for (const auto& point : run.points)
            state["points"].push_back({{"pass_fail", point.pass_fail / table.time_unit},
                                       {"pushout", point.pushout / table.time_unit},
                                       {"reference", point.reference / table.time_unit},
                                       {"probes", point.probes.size()}});
        json["states"].push_back(state);
    }
    return json;
}

}  // namespace nodelle::constraints
