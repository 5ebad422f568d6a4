// ---------------------------------------------------------------------------
// tables.cpp  constraint tables over states and points
// ---------------------------------------------------------------------------
#include "constraints/tables.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <tuple>

#include <fmt/format.h>
#include <fmt/ranges.h>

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

}  // namespace

Largest largest_over_states(const std::vector<Candidate>& values)
{
    if (values.empty())
        throw SearchError("no side state to pick the largest from");
    std::size_t best = 0;
    for (std::size_t k = 0; k < values.size(); ++k) {
        if (!std::isfinite(values[k].value))
            throw SearchError(fmt::format("state '{}' ({}) has no finite value", values[k].state, values[k].history));
        if (values[k].value > values[best].value)
            best = k;
    }
    return {values[best].value, values[best].state, values[best].history};
}

std::map<std::string, double> largest_by_history(const std::vector<Candidate>& values)
{
    std::map<std::string, double> result;
    for (const auto& item : values) {
        if (!std::isfinite(item.value))
            throw SearchError(fmt::format("state '{}' ({}) has no finite value", item.state, item.history));
        auto [place, fresh] = result.emplace(item.history, item.value);
        if (!fresh)
            place->second = std::max(place->second, item.value);
    }
    return result;
}

std::optional<HistoryDrop> history_to_drop(const ConstraintTable& table)
{
    if (table.histories.size() != 2)
        return std::nullopt;
    const auto at = fmt::format("{} {}", table.constraint, table.table);
    const auto kit_constrained = table.kit_constrained_index.empty() ? std::vector<double>{0.0}
                                                                     : table.kit_constrained_index;

    // the least margin by which each history lies below the other, in s
    double least[2] = {0.0, 0.0};
    std::string least_where[2];
    bool first = true;
    for (double x : table.kit_related_index)
        for (double y : kit_constrained) {
            const auto point = table.kit_constrained_index.empty()
                                   ? fmt::format("{} ns", x)
                                   : fmt::format("related {} ns, constrained {} ns", x, y);
            const auto searched = std::find_if(table.points.begin(), table.points.end(), [&](const auto& item) {
                return item.role == PointRole::grid && item.round == 0 && item.related == x && item.constrained == y;
            });
            if (searched == table.points.end())
                throw SearchError(fmt::format("{}: no first-round search at {}", at, point));
            std::pair<double, double> values[2];
            for (std::size_t k = 0; k < 2; ++k) {
                const auto found = searched->by_history.find(table.histories[k]);
                if (found == searched->by_history.end() || !std::isfinite(found->second.first) ||
                    !std::isfinite(found->second.second))
                    throw SearchError(fmt::format("{}: no {} value at {} in the first round", at,
                                                  table.histories[k], point));
                values[k] = found->second;
            }
            for (const auto& [column, pushout] : {std::pair<const char*, bool>{"pass-fail", false}, {"pushout", true}})
                for (std::size_t k = 0; k < 2; ++k) {
                    const double own = pushout ? values[k].second : values[k].first;
                    const double other = pushout ? values[1 - k].second : values[1 - k].first;
                    const double margin = (other - own) * table.time_unit;
                    if (first || margin < least[k]) {
                        least[k] = margin;
                        least_where[k] = fmt::format("{} at {}", column, point);
                    }
                }
            first = false;
        }
    if (first)
        throw SearchError(fmt::format("{}: no kit grid point", at));
    for (std::size_t k = 0; k < 2; ++k)
        if (least[k] > drop_margin + rounding)
            return HistoryDrop{table.histories[k], least[k] * 1e12, least_where[k]};
    return std::nullopt;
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
std::vector<TableWork> plan_tables(const CellDescription& cell, const Corner& corner)
{
    auto kit_cell = corner.cells.find(cell.name);
    if (kit_cell == corner.cells.end())
        throw SearchError(fmt::format("the corner file has no cell {}", cell.name));

    std::vector<TableWork> plans;
    for (const auto& constraint : cell.constraints) {
        const auto& kit_arc = find_kit_arc(kit_cell->second, constraint.pin, constraint.related_pin,
                                           constraint.timing_type, "");
        for (const std::string name : {"rise_constraint", "fall_constraint"}) {
            TableWork work;
            work.constraint = &constraint;
            for (const auto& state : constraint.states)
                if (state.table == name)
                    for (const auto& history : constraint.histories) {
                        work.states.push_back(&state);
                        work.histories.push_back(history);
                    }
            if (work.states.empty()) {
                if (constraint.pulse_width())
                    continue;
                throw SearchError(fmt::format("{} {}: no state searches {}", cell.name, constraint.name, name));
            }
            work.found.resize(work.states.size());
            work.checked.resize(work.states.size());
            auto& table = work.table;
            table.constraint = constraint.name;
            table.pin = constraint.pin;
            table.related_pin = constraint.related_pin;
            table.timing_type = constraint.timing_type;
            table.table = name;
            table.time_unit = seconds_per_time_unit(corner);
            table.histories = constraint.histories;
            for (std::size_t k = 0; k < work.states.size(); ++k)
                table.states.push_back({work.states[k]->name, work.histories[k], 0, 0, 0.0, true});

            // the kit's index lines, in the order that its template gives; a
            // pulse width's one line indexes the pin's own slew and serves both pulses
            auto index = kit_arc.tables.find(name);
            if (index == kit_arc.tables.end() && constraint.pulse_width() && kit_arc.tables.size() == 1)
                index = kit_arc.tables.begin();
            if (index == kit_arc.tables.end())
                throw SearchError(fmt::format("{} {}: the kit arc has no {}", cell.name, constraint.name, name));
            table.variables = find_template(corner, index->second.template_name).variables;
            if (constraint.pulse_width()) {
                if (table.variables != std::vector<std::string>{"related_pin_transition"} ||
                    !index->second.index_2.empty())
                    throw SearchError(fmt::format("{} {} {}: template {} does not index the pin's own "
                                                  "transition alone",
                                                  cell.name, constraint.name, name, index->second.template_name));
                table.kit_related_index = index->second.index_1;
            } else if (table.variables ==
                       std::vector<std::string>{"related_pin_transition", "constrained_pin_transition"}) {
                table.kit_related_index = index->second.index_1;
                table.kit_constrained_index = index->second.index_2;
            } else if (table.variables ==
                       std::vector<std::string>{"constrained_pin_transition", "related_pin_transition"}) {
                table.kit_related_index = index->second.index_2;
                table.kit_constrained_index = index->second.index_1;
            } else {
                throw SearchError(fmt::format("{} {} {}: template {} does not index related and constrained "
                                              "transitions",
                                              cell.name, constraint.name, name, index->second.template_name));
            }
            if (table.kit_related_index.size() < 2 ||
                (!constraint.pulse_width() && table.kit_constrained_index.size() < 2))
                throw SearchError(fmt::format("{} {} {}: the kit grid needs two points on each axis", cell.name,
                                              constraint.name, name));
            work.refiner = std::make_unique<GridRefiner>(table.kit_related_index, table.kit_constrained_index,
                                                         std::vector<std::string>{"pass_fail", "pushout"},
                                                         constraint_limits);
            plans.push_back(std::move(work));
        }
    }
    return plans;
}

namespace {

// One state's values on a grid searched whole, in s
std::vector<std::vector<double>> state_grid(const TableWork& work, std::size_t state, bool pushout)
{
    std::vector<std::vector<double>> values;
    for (double x : work.known_related) {
        values.emplace_back();
        auto add = [&](double y) {
            const auto& result = work.found[state].at({x, y});
            values.back().push_back(pushout ? result.pushout : result.pass_fail);
        };
        if (work.known_constrained.empty())
            add(0.0);
        for (double y : work.known_constrained)
            add(y);
    }
    return values;
}

// The kit grid in a snake, each point warm-started from the one before
std::vector<SearchPoint> first_points(const TableWork& work, const std::vector<TablePoint>& needed,
                                      std::vector<std::pair<TablePoint, PointRole>>& order)
{
    const auto& related = work.table.kit_related_index;
    const auto& constrained = work.table.kit_constrained_index;
    const bool one_axis = constrained.empty();
    const auto columns = one_axis ? 1 : constrained.size();

    std::vector<SearchPoint> points;
    for (std::size_t i = 0; i < related.size(); ++i) {
        for (std::size_t step = 0; step < columns; ++step) {
            const auto j = i % 2 ? columns - 1 - step : step;
            SearchPoint point{related[i], one_axis ? related[i] : constrained[j], {}, first_half_width, {}, {}};
            if (!points.empty())
                point.guess = {{points.size() - 1, 1.0}};
            points.push_back(point);
            order.emplace_back(TablePoint{related[i], one_axis ? 0.0 : constrained[j]}, PointRole::grid);
        }
    }
    if (order.size() != needed.size())
        throw SearchError(fmt::format("{} {}: the first round lists {} points, the refiner {}", work.table.constraint,
                                      work.table.table, order.size(), needed.size()));
    return points;
}

// Points searched from each state's last whole grid, with the probes of any
// check of the same point and state as bracket ends
std::vector<SearchPoint> warm_points(const TableWork& work, std::size_t state,
                                     const std::vector<std::pair<TablePoint, PointRole>>& order)
{
    const auto pass_fail = state_grid(work, state, false);
    const auto pushout = state_grid(work, state, true);
    std::vector<SearchPoint> points;
    for (const auto& [point, role] : order) {
        (void)role;
        const double y = work.refiner->one_axis() ? point.first : point.second;
        SearchPoint item{point.first, y, {}, refined_half_width, {}, {}};
        item.prior = std::pair<double, double>{
            interpolate(work.known_related, work.known_constrained, pass_fail, point.first, point.second),
            interpolate(work.known_related, work.known_constrained, pushout, point.first, point.second)};
        const auto probes = work.checked[state].find(point);
        if (probes != work.checked[state].end())
            item.known = probes->second;
        const auto reference = work.references.find({state, point});
        if (reference != work.references.end())
            item.reference = reference->second;
        points.push_back(item);
    }
    return points;
}

std::string round_label(const TableWork& work, const char* step)
{
    return fmt::format("round {} {}", work.refiner->rounds(), step);
}

// A centre or edge point as the deck reads it, interpolated values in s
CheckSpec check_spec(const TableWork& work, const TablePoint& point)
{
    const auto estimate = work.refiner->estimate(point);
    const double unit = work.table.time_unit;
    return {point.first, work.refiner->one_axis() ? point.first : point.second, estimate.at("pass_fail") * unit,
            estimate.at("pushout") * unit};
}

// The largest value over the states of each column at a searched point, in
// the library's unit, recorded in the table
SearchedPoint largest_at(TableWork& work, const TablePoint& point, PointRole role,
                         const std::vector<std::pair<std::size_t, const PointResult*>>& per_state)
{
    const double unit = work.table.time_unit;
    SearchedPoint searched;
    searched.related = point.first;
    searched.constrained = point.second;
    searched.round = work.refiner->rounds();
    searched.role = role;
    std::vector<Candidate> pass_fail;
    std::vector<Candidate> pushout;
    for (const auto& [state, found] : per_state) {
        const auto& result = *found;
        pass_fail.push_back({work.states[state]->name, work.histories[state], result.pass_fail / unit});
        pushout.push_back({work.states[state]->name, work.histories[state], result.pushout / unit});
        searched.transients += result.transients;
    }
    searched.pass_fail = largest_over_states(pass_fail);
    searched.pushout = largest_over_states(pushout);
    const auto pass_fail_by = largest_by_history(pass_fail);
    for (const auto& [history, value] : largest_by_history(pushout))
        searched.by_history[history] = {pass_fail_by.at(history), value};
    return searched;
}

}  // namespace

std::vector<std::size_t> TableWork::searched_states() const
{
    std::vector<std::size_t> result;
    for (std::size_t state = 0; state < states.size(); ++state)
        if (!table.dropped || histories.at(state) != table.dropped->history)
            result.push_back(state);
    return result;
}

std::vector<Job> TableWork::jobs() const
{
    std::vector<Job> result;
    for (const auto& deck : decks)
        result.push_back(deck.job);
    for (const auto& deck : check_decks)
        result.push_back(deck.job);
    return result;
}

void next_decks(TableWork& work, const CellDescription& cell, const Corner& corner, const SimulationSetting& setting,
                const std::vector<std::string>& ports)
{
    work.decks.clear();
    work.check_decks.clear();
    work.deck_points.clear();
    work.kind = DeckKind::none;
    auto& refiner = *work.refiner;

    // a table left out at its limits searches its failing centres for the miss
    if (refiner.done()) {
        if (refiner.passed() || work.missed)
            return;
        for (const auto& point : refiner.centres()) {
            const auto* verdict = refiner.verdict(point, CheckRole::centre);
            if (verdict && !verdict->passed)
                work.deck_points.emplace_back(point, PointRole::centre);
        }
        if (work.deck_points.empty())
            throw SearchError(fmt::format("{} {}: refinement stopped with no failing centre", work.table.constraint,
                                          work.table.table));
        work.kind = DeckKind::miss;
        for (const auto state : work.searched_states()) {
            work.decks.push_back(make_search_deck(cell, *work.constraint, *work.states[state], work.histories[state],
                                                  corner, setting, ports, warm_points(work, state, work.deck_points)));
            work.decks.back().job.arc += " " + round_label(work, "miss");
        }
        return;
    }

    // new grid points
    const auto unknown = refiner.unknown();
    if (!unknown.empty()) {
        work.kind = DeckKind::search;
        const bool first = work.known_related.empty();
        std::vector<SearchPoint> shared;
        if (first) {
            shared = first_points(work, unknown, work.deck_points);
        } else {
            for (const auto& point : unknown)
                work.deck_points.emplace_back(point, PointRole::grid);
        }
        for (const auto state : work.searched_states()) {
            work.decks.push_back(make_search_deck(cell, *work.constraint, *work.states[state], work.histories[state],
                                                  corner, setting, ports,
                                                  first ? shared : warm_points(work, state, work.deck_points)));
            work.decks.back().job.arc += " " + round_label(work, "search");
        }
        return;
    }

    // centre or edge checks
    const auto pending = refiner.pending();
    if (pending.empty())
        throw SearchError(fmt::format("{} {}: refinement has nothing to run and has not ended", work.table.constraint,
                                      work.table.table));
    work.kind = DeckKind::check;
    std::vector<CheckSpec> specs;
    for (const auto& [point, role] : pending) {
        work.deck_points.emplace_back(point, role == CheckRole::centre ? PointRole::centre : PointRole::edge);
        specs.push_back(check_spec(work, point));
    }
    const bool edges = pending.front().second == CheckRole::edge;
    for (const auto state : work.searched_states()) {
        work.check_decks.push_back(make_check_deck(cell, *work.constraint, *work.states[state], work.histories[state],
                                                   corner, setting, ports, specs));
        work.check_decks.back().job.arc += " " + round_label(work, edges ? "edges" : "centres");
    }
}

CheckVerdict judge_check(const std::vector<StateCheck>& states, const std::string& where)
{
    if (states.empty())
        throw SearchError(fmt::format("{}: a check needs at least one state", where));
    CheckVerdict verdict;
    verdict.passed = true;
    std::string failures;
    std::string passes;
    for (const auto& [column, verdict_of, minus, plus] :
         {std::tuple<const char*, bool Probe::*, std::size_t, std::size_t>{"pass-fail", &Probe::pass_fail, 0, 1},
          {"pushout", &Probe::pushout, 2, 3}}) {
        std::string plus_fails;
        std::string minus_fails;
        for (const auto& state : states) {
            if (!state.probes || state.probes->probes.size() != 4)
                throw SearchError(fmt::format("{}: state '{}' ({}) has no four check probes", where, state.state,
                                              state.history));
            const auto name = fmt::format("'{}' ({})", state.state, state.history);
            if (!(state.probes->probes[plus].*verdict_of))
                plus_fails += (plus_fails.empty() ? "" : ", ") + name;
            if (!(state.probes->probes[minus].*verdict_of) && minus_fails.empty())
                minus_fails = name;
        }
        const double value = 0.5 * (states.front().probes->probes[minus].offset +
                                    states.front().probes->probes[plus].offset);
        if (!plus_fails.empty())
            failures += fmt::format("{}{} at v + {} ps fails in {} (v = {:.2f} ps)", failures.empty() ? "" : "; ",
                                    column, check_margin * 1e12, plus_fails, value * 1e12);
        if (minus_fails.empty())
            failures += fmt::format("{}{} at v - {} ps passes in every state (v = {:.2f} ps)",
                                    failures.empty() ? "" : "; ", column, check_margin * 1e12, value * 1e12);
        if (!plus_fails.empty() || minus_fails.empty())
            verdict.passed = false;
        else
            passes += fmt::format("{}{} at v - {} ps fails in {}", passes.empty() ? "" : "; ", column,
                                  check_margin * 1e12, minus_fails);
    }
    verdict.detail = where + ": " + (verdict.passed ? passes : failures);
    return verdict;
}

void take_round(TableWork& work, const std::vector<JobResult>& results)
{
    auto& table = work.table;
    auto& refiner = *work.refiner;
    const auto searched = work.searched_states();
    const auto jobs = work.decks.size() + work.check_decks.size();
    if (results.size() != jobs || jobs != searched.size())
        throw SearchError(fmt::format("{} {}: {} decks run for {} states", table.constraint, table.table,
                                      results.size(), searched.size()));
    for (std::size_t k = 0; k < results.size(); ++k) {
        auto& run = table.states[searched[k]];
        run.decks += 1;
        run.cpu_seconds += results[k].cpu_seconds;
        run.cached = run.cached && results[k].cached;
    }

    if (work.kind == DeckKind::search || work.kind == DeckKind::miss) {
        std::vector<std::vector<PointResult>> per_state;
        for (std::size_t k = 0; k < work.decks.size(); ++k) {
            per_state.push_back(read_search_log(work.decks[k], results[k].log));
            for (const auto& point : per_state.back()) {
                table.states[searched[k]].transients += point.transients;
                table.states[searched[k]].search_transients += point.transients;
            }
        }
        for (std::size_t index = 0; index < work.deck_points.size(); ++index) {
            const auto& [point, role] = work.deck_points[index];
            std::vector<std::pair<std::size_t, const PointResult*>> found;
            for (std::size_t k = 0; k < per_state.size(); ++k) {
                work.found[searched[k]][point] = per_state[k].at(index);
                found.emplace_back(searched[k], &per_state[k].at(index));
            }
            const auto largest = largest_at(work, point, role, found);
            table.points.push_back(largest);
            if (work.kind == DeckKind::search) {
                refiner.supply(point, {{"pass_fail", largest.pass_fail.value}, {"pushout", largest.pushout.value}});
                continue;
            }
            // the latest centre check of the point
            for (auto check = table.checks.rbegin(); check != table.checks.rend(); ++check)
                if (check->role == PointRole::centre && check->related == point.first &&
                    check->constrained == point.second) {
                    check->searched = true;
                    check->pass_fail = largest.pass_fail;
                    check->pushout = largest.pushout;
                    check->transients += largest.transients;
                    break;
                }
        }
        if (work.kind == DeckKind::miss)
            work.missed = true;
    } else if (work.kind == DeckKind::check) {
        std::vector<std::vector<CheckedPoint>> per_state;
        for (std::size_t k = 0; k < work.check_decks.size(); ++k) {
            per_state.push_back(read_check_log(work.check_decks[k], results[k].log));
            table.states[searched[k]].transients += 5 * per_state.back().size();
            table.states[searched[k]].check_transients += 5 * per_state.back().size();
        }
        for (std::size_t index = 0; index < work.deck_points.size(); ++index) {
            const auto& [point, role] = work.deck_points[index];
            std::vector<StateCheck> states;
            for (std::size_t k = 0; k < per_state.size(); ++k) {
                const auto state = searched[k];
                const auto& checked = per_state[k].at(index);
                auto& known = work.checked[state][point];
                known.insert(known.end(), checked.probes.begin(), checked.probes.end());
                const auto& spec = work.check_decks[k].points.at(index);
                work.references[{state, point}] = {spec.related, spec.constrained, work.check_decks[k].where,
                                                   checked.reference, checked.reference_probe};
                states.push_back({work.states[state]->name, work.histories[state], &checked});
            }
            const auto where = refiner.one_axis()
                                   ? fmt::format("{} at {:.4g} ns", role == PointRole::centre ? "centre" : "edge",
                                                 point.first)
                                   : fmt::format("{} at related {:.4g} ns, constrained {:.4g} ns",
                                                 role == PointRole::centre ? "centre" : "edge", point.first,
                                                 point.second);
            const auto verdict = judge_check(states, where);
            const auto estimate = refiner.estimate(point);
            CentreCheck check;
            check.related = point.first;
            check.constrained = point.second;
            check.role = role;
            check.round = refiner.rounds();
            check.interpolated_pass_fail = estimate.at("pass_fail");
            check.interpolated_pushout = estimate.at("pushout");
            check.passed = verdict.passed;
            check.detail = verdict.detail;
            check.transients = 5 * per_state.size();
            table.checks.push_back(check);
            refiner.judge(point, verdict);
        }
    } else {
        throw SearchError(fmt::format("{} {}: no step in flight", table.constraint, table.table));
    }

    // a grid searched whole is what the next round's guesses come from, and
    // the first one decides whether a history is dropped
    if (work.kind == DeckKind::search && refiner.unknown().empty()) {
        if (work.known_related.empty())
            table.dropped = history_to_drop(table);
        work.known_related = refiner.index_1();
        work.known_constrained = refiner.index_2();
    }
    work.decks.clear();
    work.check_decks.clear();
    work.deck_points.clear();
    work.kind = DeckKind::none;
    while (!refiner.done() && refiner.unknown().empty() && refiner.pending().empty())
        refiner.advance();
}

void finish_table(TableWork& work)
{
    auto& table = work.table;
    const auto& refiner = *work.refiner;
    if (!refiner.done() || (!refiner.passed() && !work.missed))
        throw SearchError(fmt::format("{} {}: refinement has not ended", table.constraint, table.table));

    auto searched_at = [&](const TablePoint& point) -> const SearchedPoint& {
        for (const auto& item : table.points)
            if (item.related == point.first && item.constrained == point.second && item.role == PointRole::grid)
                return item;
        throw SearchError(fmt::format("{} {}: no search at {} ns, {} ns", table.constraint, table.table,
                                      point.first, point.second));
    };

    table.related_index = refiner.index_1();
    table.constrained_index = refiner.index_2();
    table.rounds = refiner.rounds();
    table.pass_fail.clear();
    table.pushout.clear();
    table.history_pass_fail.clear();
    table.history_pushout.clear();
    table.transients_at.clear();
    for (double x : table.related_index) {
        table.pass_fail.emplace_back();
        table.pushout.emplace_back();
        for (const auto& history : table.histories) {
            table.history_pass_fail[history].emplace_back();
            table.history_pushout[history].emplace_back();
        }
        table.transients_at.emplace_back();
        auto add = [&](double y) {
            const auto& item = searched_at({x, y});
            table.pass_fail.back().push_back(item.pass_fail);
            table.pushout.back().push_back(item.pushout);
            for (const auto& history : table.histories) {
                const auto found = item.by_history.find(history);
                if (found == item.by_history.end() && table.dropped && table.dropped->history == history) {
                    table.history_pass_fail[history].back().push_back(absent);
                    table.history_pushout[history].back().push_back(absent);
                    continue;
                }
                if (found == item.by_history.end())
                    throw SearchError(fmt::format("{} {}: no {} value at {} ns, {} ns", table.constraint, table.table,
                                                  history, x, y));
                table.history_pass_fail[history].back().push_back(found->second.first);
                table.history_pushout[history].back().push_back(found->second.second);
            }
            table.transients_at.back().push_back(item.transients);
        };
        if (table.one_axis())
            add(0.0);
        for (double y : table.constrained_index)
            add(y);
    }

    // the final grid's centres, and the worst searched miss of a table left out
    const auto centres = refiner.centres();
    std::size_t failing = 0;
    table.worst_miss = 0.0;
    table.worst_where.clear();
    std::set<TablePoint> seen;
    for (auto item = table.checks.rbegin(); item != table.checks.rend(); ++item) {
        auto& check = *item;
        const TablePoint point{check.related, check.constrained};
        if (check.role != PointRole::centre || std::find(centres.begin(), centres.end(), point) == centres.end() ||
            !seen.insert(point).second)
            continue;
        check.final = true;
        if (check.passed)
            continue;
        ++failing;
        if (!check.searched)
            throw SearchError(fmt::format("{} {}: the failing centre at {} ns, {} ns was not searched",
                                          table.constraint, table.table, check.related, check.constrained));
        for (const auto& [column, searched, interpolated] :
             {std::tuple<const char*, double, double>{"pass-fail", check.pass_fail.value, check.interpolated_pass_fail},
              {"pushout", check.pushout.value, check.interpolated_pushout}}) {
            const double miss = (searched - interpolated) * table.time_unit * 1e12;
            if (std::fabs(miss) >= std::fabs(table.worst_miss)) {
                table.worst_miss = miss;
                table.worst_where = table.one_axis()
                                        ? fmt::format("{} at {:.4g} ns: searched {:.1f} ps, linear {:.1f} ps", column,
                                                      check.related, searched * table.time_unit * 1e12,
                                                      interpolated * table.time_unit * 1e12)
                                        : fmt::format("{} at related {:.4g} ns, constrained {:.4g} ns: searched "
                                                      "{:.1f} ps, bilinear {:.1f} ps",
                                                      column, check.related, check.constrained,
                                                      searched * table.time_unit * 1e12,
                                                      interpolated * table.time_unit * 1e12);
            }
        }
    }
    table.refined = refiner.passed();
    table.written = refiner.passed();
    table.reason.clear();
    if (!table.written)
        table.reason = fmt::format(
            "the centre check fails at {} of {} centres of the refined {} grid; searched, the worst lies {:+.1f} ps "
            "from the interpolated value ({}); refinement ended because {}",
            failing, centres.size(),
            table.one_axis() ? fmt::format("{}-point", table.related_index.size())
                             : fmt::format("{} by {}", table.related_index.size(), table.constrained_index.size()),
            table.worst_miss, table.worst_where, refiner.stop_reason());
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

            // every point that both tables searched in one history, in any round
            for (const auto& one : setup.points) {
                for (const auto& other : hold.points) {
                    if (one.related != other.related || one.constrained != other.constrained)
                        continue;
                    for (const auto& [history, setup_values] : one.by_history) {
                        const auto hold_values = other.by_history.find(history);
                        if (hold_values == other.by_history.end())
                            continue;
                        for (const auto& [column, first, second] :
                             {std::tuple<const char*, double, double>{"pass-fail", setup_values.first,
                                                                      hold_values->second.first},
                              {"pushout", setup_values.second, hold_values->second.second}}) {
                            const double sum = (first + second) * setup.time_unit;
                            if (sum < -resolution - rounding)
                                throw SearchError(fmt::format(
                                    "{} {} {} {} ({}): setup {:.2f} ps and hold {:.2f} ps sum to {:.2f} ps at "
                                    "related {} ns, constrained {} ns, below minus the {} ps resolution",
                                    cell, setup.pin, setup.table, column, history, first * setup.time_unit * 1e12,
                                    second * setup.time_unit * 1e12, sum * 1e12, one.related, one.constrained,
                                    resolution * 1e12));
                        }
                    }
                }
            }
        }
    }
}

// ---------------------------------------------------------------------------
// json
// ---------------------------------------------------------------------------
namespace {

// each history's largest values, flat on one axis, an absent value as null
nlohmann::json history_json(const ConstraintTable& table)
{
    auto value = [](double item) { return is_absent(item) ? nlohmann::json(nullptr) : nlohmann::json(item); };
    auto flat = [&](const std::vector<std::vector<double>>& grid) {
        nlohmann::json result = nlohmann::json::array();
        for (const auto& row : grid) {
            if (table.one_axis()) {
                result.push_back(value(row.at(0)));
                continue;
            }
            result.push_back(nlohmann::json::array());
            for (const double item : row)
                result.back().push_back(value(item));
        }
        return result;
    };
    nlohmann::json json = nlohmann::json::object();
    for (const auto& history : table.histories)
        json[history] = {{"pass_fail", flat(table.history_pass_fail.at(history))},
                         {"pushout", flat(table.history_pushout.at(history))}};
    return json;
}

nlohmann::json drop_json(const ConstraintTable& table)
{
    if (!table.dropped)
        return nullptr;
    return {{"history", table.dropped->history},
            {"margin_ps", table.dropped->margin},
            {"where", table.dropped->where}};
}

}  // namespace

nlohmann::json to_json(const ConstraintTable& table)
{
    // a one-axis table keeps one value a point
    auto column = [&](bool pushout_column) {
        const auto values = table.values(pushout_column);
        if (!table.one_axis())
            return nlohmann::json(values);
        nlohmann::json flat = nlohmann::json::array();
        for (const auto& row : values)
            flat.push_back(row.at(0));
        return flat;
    };
    auto states = [&](const std::vector<std::vector<Largest>>& grid, std::string Largest::*name) {
        nlohmann::json result = nlohmann::json::array();
        for (const auto& row : grid) {
            if (table.one_axis()) {
                result.push_back(row.at(0).*name);
                continue;
            }
            result.push_back(nlohmann::json::array());
            for (const auto& item : row)
                result.back().push_back(item.*name);
        }
        return result;
    };
    auto role_name = [](PointRole role) {
        return role == PointRole::grid ? "grid" : role == PointRole::centre ? "centre" : "edge";
    };

    nlohmann::json json;
    json["table"] = table.table;
    json["written"] = table.written;
    json["committed"] = table.committed;
    json["reason"] = table.reason;
    json["variables"] = table.variables;
    json["kit_related_index"] = table.kit_related_index;
    json["kit_constrained_index"] = table.kit_constrained_index;
    json["related_index"] = table.related_index;
    json["constrained_index"] = table.constrained_index;
    json["pass_fail"] = column(false);
    json["pushout"] = column(true);
    json["pass_fail_state"] = states(table.pass_fail, &Largest::state);
    json["pushout_state"] = states(table.pushout, &Largest::state);
    json["pass_fail_history"] = states(table.pass_fail, &Largest::history);
    json["pushout_history"] = states(table.pushout, &Largest::history);
    json["histories"] = table.histories;
    json["history_values"] = history_json(table);
    json["history_dropped"] = drop_json(table);
    json["rounds"] = table.rounds;
    json["worst_miss_ps"] = table.worst_miss;
    json["refined"] = table.refined;
    json["worst_where"] = table.worst_where;
    json["transients"] = table.transients();
    json["cpu_seconds"] = table.cpu_seconds();
    json["checks"] = nlohmann::json::array();
    for (const auto& check : table.checks) {
        nlohmann::json item = {{"related", check.related},
                               {"constrained", check.constrained},
                               {"role", role_name(check.role)},
                               {"round", check.round},
                               {"final", check.final},
                               {"passed", check.passed},
                               {"detail", check.detail},
                               {"transients", check.transients},
                               {"interpolated_pass_fail", check.interpolated_pass_fail},
                               {"interpolated_pushout", check.interpolated_pushout},
                               {"searched", check.searched}};
        if (check.searched) {
            item["pass_fail"] = check.pass_fail.value;
            item["pass_fail_state"] = check.pass_fail.state;
            item["pass_fail_history"] = check.pass_fail.history;
            item["pushout"] = check.pushout.value;
            item["pushout_state"] = check.pushout.state;
            item["pushout_history"] = check.pushout.history;
        }
        json["checks"].push_back(item);
    }
    json["points"] = nlohmann::json::array();
    for (const auto& point : table.points)
        json["points"].push_back({{"related", point.related},
                                  {"constrained", point.constrained},
                                  {"round", point.round},
                                  {"role", role_name(point.role)},
                                  {"pass_fail", point.pass_fail.value},
                                  {"pass_fail_state", point.pass_fail.state},
                                  {"pass_fail_history", point.pass_fail.history},
                                  {"pushout", point.pushout.value},
                                  {"pushout_state", point.pushout.state},
                                  {"pushout_history", point.pushout.history},
                                  {"transients", point.transients}});
    json["states"] = nlohmann::json::array();
    for (const auto& run : table.states)
        json["states"].push_back({{"name", run.state},
                                  {"history", run.history},
                                  {"transients", run.transients},
                                  {"search_transients", run.search_transients},
                                  {"check_transients", run.check_transients},
                                  {"decks", run.decks},
                                  {"cpu_seconds", run.cpu_seconds},
                                  {"cached", run.cached}});
    return json;
}

// ---------------------------------------------------------------------------
// committed tables
// ---------------------------------------------------------------------------
namespace {

// values (no name) or the state or history of each, flat on one axis
nlohmann::json grid_json(const std::vector<std::vector<Largest>>& grid, bool one_axis,
                         std::string Largest::*name = nullptr)
{
    auto item_json = [&](const Largest& item) {
        return name ? nlohmann::json(item.*name) : nlohmann::json(item.value);
    };
    nlohmann::json result = nlohmann::json::array();
    for (const auto& row : grid) {
        if (one_axis) {
            result.push_back(item_json(row.at(0)));
            continue;
        }
        result.push_back(nlohmann::json::array());
        for (const auto& item : row)
            result.back().push_back(item_json(item));
    }
    return result;
}

const nlohmann::json& need(const nlohmann::json& object, const std::string& key, const std::string& where)
{
    if (!object.is_object() || !object.contains(key))
        throw SearchError(fmt::format("{}: '{}' is missing", where, key));
    return object.at(key);
}

std::vector<double> numbers(const nlohmann::json& value, const std::string& where)
{
    if (!value.is_array())
        throw SearchError(fmt::format("{}: not a list of numbers", where));
    std::vector<double> result;
    for (const auto& item : value) {
        if (!item.is_number() || !std::isfinite(item.get<double>()))
            throw SearchError(fmt::format("{}: not a list of numbers", where));
        result.push_back(item.get<double>());
    }
    return result;
}

std::vector<std::vector<Largest>> grid_of(const nlohmann::json& values, const nlohmann::json& states,
                                          const nlohmann::json& histories, const std::vector<std::string>& allowed,
                                          std::size_t rows, std::size_t columns, const std::string& where)
{
    const bool one_axis = columns == 0;
    if (!values.is_array() || !states.is_array() || !histories.is_array() || values.size() != rows ||
        states.size() != rows || histories.size() != rows)
        throw SearchError(fmt::format("{}: the grid does not have {} rows", where, rows));
    std::vector<std::vector<Largest>> grid;
    for (std::size_t i = 0; i < rows; ++i) {
        grid.emplace_back();
        const auto row = one_axis ? nlohmann::json::array({values[i]}) : values[i];
        const auto names = one_axis ? nlohmann::json::array({states[i]}) : states[i];
        const auto kinds = one_axis ? nlohmann::json::array({histories[i]}) : histories[i];
        if (!row.is_array() || !names.is_array() || !kinds.is_array() || row.size() != (one_axis ? 1 : columns) ||
            names.size() != row.size() || kinds.size() != row.size())
            throw SearchError(fmt::format("{}: row {} does not have {} values", where, i, columns));
        for (std::size_t j = 0; j < row.size(); ++j) {
            if (!row[j].is_number() || !std::isfinite(row[j].get<double>()) || !names[j].is_string() ||
                !kinds[j].is_string())
                throw SearchError(fmt::format("{}: row {} holds a value that is not a number, a state and a history",
                                              where, i));
            const auto history = kinds[j].get<std::string>();
            if (std::find(allowed.begin(), allowed.end(), history) == allowed.end())
                throw SearchError(fmt::format("{}: row {} names history '{}', which the table was not searched in",
                                              where, i, history));
            grid.back().push_back({row[j].get<double>(), names[j].get<std::string>(), history});
        }
    }
    return grid;
}

// one history's values, rows by columns (one column on one axis); null is
// an absent value, which only a dropped history may hold
std::vector<std::vector<double>> values_of(const nlohmann::json& values, std::size_t rows, std::size_t columns,
                                           bool dropped, const std::string& where)
{
    const bool one_axis = columns == 0;
    if (!values.is_array() || values.size() != rows)
        throw SearchError(fmt::format("{}: the grid does not have {} rows", where, rows));
    std::vector<std::vector<double>> grid;
    for (std::size_t i = 0; i < rows; ++i) {
        const auto row = one_axis ? nlohmann::json::array({values[i]}) : values[i];
        if (!row.is_array() || row.size() != (one_axis ? 1 : columns))
            throw SearchError(fmt::format("{}: row {} does not have {} values", where, i, columns));
        grid.emplace_back();
        for (const auto& item : row) {
            if (item.is_null() && dropped) {
                grid.back().push_back(absent);
                continue;
            }
            if (item.is_null())
                throw SearchError(fmt::format("{} row {}: an absent value in a history that was not dropped", where,
                                              i));
            if (!item.is_number() || !std::isfinite(item.get<double>()))
                throw SearchError(fmt::format("{} row {}: not a list of numbers", where, i));
            grid.back().push_back(item.get<double>());
        }
    }
    return grid;
}

// The dropped history, null where none was. Results committed before the
// drop was built carry no entry, which reads as none.
std::optional<HistoryDrop> drop_of(const nlohmann::json& entry, const std::vector<std::string>& histories,
                                   const std::string& where)
{
    if (!entry.contains("history_dropped") || entry.at("history_dropped").is_null())
        return std::nullopt;
    const auto& item = entry.at("history_dropped");
    const auto drop_where = where + " history_dropped";
    const auto& history = need(item, "history", drop_where);
    const auto& margin = need(item, "margin_ps", drop_where);
    const auto& at = need(item, "where", drop_where);
    if (!history.is_string() || !margin.is_number() || !std::isfinite(margin.get<double>()) || !at.is_string())
        throw SearchError(fmt::format("{}: needs a history name, a margin in ps and where it lay", drop_where));
    const auto name = history.get<std::string>();
    if (histories.size() != 2 || std::find(histories.begin(), histories.end(), name) == histories.end())
        throw SearchError(fmt::format("{}: '{}' is not one of two histories searched [{}]", drop_where, name,
                                      fmt::join(histories, ", ")));
    if (margin.get<double>() * 1e-12 <= drop_margin)
        throw SearchError(fmt::format("{}: a margin of {} ps is not past the {} ps that a drop needs", drop_where,
                                      margin.get<double>(), drop_margin * 1e12));
    return HistoryDrop{name, margin.get<double>(), at.get<std::string>()};
}

// A dropped history must hold its values at every kit grid point
void check_kit_values(const ConstraintTable& table, const std::string& where)
{
    const auto kit_constrained = table.one_axis() ? std::vector<double>{0.0} : table.kit_constrained_index;
    auto index_of = [&](const std::vector<double>& index, double value, const char* axis) {
        for (std::size_t k = 0; k < index.size(); ++k)
            if (std::fabs(index[k] - value) <= 1e-12)
                return k;
        throw SearchError(fmt::format("{}: the kit's {} slew {} ns is not on the grid", where, axis, value));
    };
    for (double x : table.kit_related_index)
        for (double y : kit_constrained) {
            const auto i = index_of(table.related_index, x, "related");
            const auto j = table.one_axis() ? 0 : index_of(table.constrained_index, y, "constrained");
            for (const auto* grid : {&table.history_pass_fail, &table.history_pushout})
                for (const auto& [history, values] : *grid)
                    if (is_absent(values.at(i).at(j)))
                        throw SearchError(fmt::format("{}: the {} history has no value at the kit grid point {}",
                                                      where, history,
                                                      table.one_axis() ? fmt::format("{} ns", x)
                                                                       : fmt::format("related {} ns, constrained {} ns",
                                                                                     x, y)));
        }
}

}  // namespace

nlohmann::json committed_json(const CellDescription& cell, const std::vector<ConstraintTable>& tables,
                              const std::string& command, const std::string& commit)
{
    nlohmann::json json;
    json["generated"] = fmt::format("by `{}` at commit {}; edit the cell description, not this file", command, commit);
    json["cell"] = cell.name;
    json["groups"] = nlohmann::json::array();
    for (const auto& constraint : cell.constraints) {
        nlohmann::json group = {{"name", constraint.name},
                                {"pin", constraint.pin},
                                {"related_pin", constraint.related_pin},
                                {"timing_type", constraint.timing_type},
                                {"tables", nlohmann::json::array()}};
        for (const auto& table : tables) {
            if (table.constraint != constraint.name)
                continue;
            group["tables"].push_back({{"table", table.table},
                                       {"written", table.written},
                                       {"reason", table.reason},
                                       {"variables", table.variables},
                                       {"kit_related_index", table.kit_related_index},
                                       {"kit_constrained_index", table.kit_constrained_index},
                                       {"related_index", table.related_index},
                                       {"constrained_index", table.constrained_index},
                                       {"pass_fail", grid_json(table.pass_fail, table.one_axis())},
                                       {"pushout", grid_json(table.pushout, table.one_axis())},
                                       {"pass_fail_state", grid_json(table.pass_fail, table.one_axis(), &Largest::state)},
                                       {"pushout_state", grid_json(table.pushout, table.one_axis(), &Largest::state)},
                                       {"pass_fail_history",
                                        grid_json(table.pass_fail, table.one_axis(), &Largest::history)},
                                       {"pushout_history", grid_json(table.pushout, table.one_axis(), &Largest::history)},
                                       {"histories", table.histories},
                                       {"history_values", history_json(table)},
                                       {"history_dropped", drop_json(table)},
                                       {"rounds", table.rounds},
                                       {"worst_miss_ps", table.worst_miss},
                                       {"refined", table.refined},
                                       {"worst_where", table.worst_where}});
        }
        json["groups"].push_back(group);
    }
    return json;
}

std::vector<ConstraintTable> read_committed(const CellDescription& cell, const Corner& corner,
                                            const nlohmann::json& committed, const std::string& where)
{
    if (need(committed, "cell", where) != cell.name)
        throw SearchError(fmt::format("{}: the file holds {}, not {}", where, committed.at("cell").dump(), cell.name));
    const auto& groups = need(committed, "groups", where);
    if (!groups.is_array())
        throw SearchError(fmt::format("{}: 'groups' is not a list", where));

    std::vector<ConstraintTable> tables;
    for (const auto& constraint : cell.constraints) {
        const nlohmann::json* found = nullptr;
        for (const auto& group : groups)
            if (group.is_object() && group.value("name", "") == constraint.name)
                found = &group;
        if (!found)
            throw SearchError(fmt::format("{}: no committed group {}", where, constraint.name));
        const auto group_where = fmt::format("{} {}", where, constraint.name);
        for (const auto* key : {"pin", "related_pin", "timing_type"})
            if (need(*found, key, group_where) !=
                (std::string(key) == "pin" ? constraint.pin
                                           : std::string(key) == "related_pin" ? constraint.related_pin
                                                                               : constraint.timing_type))
                throw SearchError(fmt::format("{}: '{}' differs from the description", group_where, key));

        // in the order that plan_tables searches them, so that a library
        // written from committed tables lists its templates as the searched one does
        std::vector<std::string> names;
        for (const std::string name : {"rise_constraint", "fall_constraint"})
            if (std::any_of(constraint.states.begin(), constraint.states.end(),
                            [&](const auto& state) { return state.table == name; }))
                names.push_back(name);
        for (const auto& name : names) {
            const nlohmann::json* entry = nullptr;
            for (const auto& item : need(*found, "tables", group_where))
                if (item.is_object() && item.value("table", "") == name)
                    entry = &item;
            const auto table_where = fmt::format("{} {}", group_where, name);
            if (!entry)
                throw SearchError(fmt::format("{}: the table is missing", table_where));

            ConstraintTable table;
            table.constraint = constraint.name;
            table.pin = constraint.pin;
            table.related_pin = constraint.related_pin;
            table.timing_type = constraint.timing_type;
            table.table = name;
            table.time_unit = seconds_per_time_unit(corner);
            const auto& written = need(*entry, "written", table_where);
            if (!written.is_boolean())
                throw SearchError(fmt::format("{}: 'written' is not true or false", table_where));
            table.written = written.get<bool>();
            table.reason = need(*entry, "reason", table_where).get<std::string>();
            for (const auto& variable : need(*entry, "variables", table_where))
                table.variables.push_back(variable.get<std::string>());
            table.kit_related_index = numbers(need(*entry, "kit_related_index", table_where), table_where);
            table.kit_constrained_index = numbers(need(*entry, "kit_constrained_index", table_where), table_where);
            table.related_index = numbers(need(*entry, "related_index", table_where), table_where);
            table.constrained_index = numbers(need(*entry, "constrained_index", table_where), table_where);
            if (table.related_index.size() < 2 || table.constrained_index.size() == 1 ||
                constraint.pulse_width() != table.constrained_index.empty())
                throw SearchError(fmt::format("{}: the grid's indices do not fit a {} table", table_where,
                                              constraint.timing_type));
            const auto rows = table.related_index.size();
            const auto columns = table.constrained_index.size();

            // histories, which must be the description's
            const auto& histories = need(*entry, "histories", table_where);
            if (!histories.is_array())
                throw SearchError(fmt::format("{}: 'histories' is not a list", table_where));
            for (const auto& history : histories) {
                if (!history.is_string())
                    throw SearchError(fmt::format("{}: 'histories' holds a name that is not text", table_where));
                table.histories.push_back(history.get<std::string>());
            }
            if (table.histories != constraint.histories)
                throw SearchError(fmt::format("{}: 'histories' is [{}], the description's [{}]", table_where,
                                              fmt::join(table.histories, ", "), fmt::join(constraint.histories, ", ")));
            table.pass_fail = grid_of(need(*entry, "pass_fail", table_where),
                                      need(*entry, "pass_fail_state", table_where),
                                      need(*entry, "pass_fail_history", table_where), table.histories, rows, columns,
                                      table_where);
            table.pushout = grid_of(need(*entry, "pushout", table_where), need(*entry, "pushout_state", table_where),
                                    need(*entry, "pushout_history", table_where), table.histories, rows, columns,
                                    table_where);
            const auto& by_history = need(*entry, "history_values", table_where);
            if (!by_history.is_object() || by_history.size() != table.histories.size())
                throw SearchError(fmt::format("{}: 'history_values' must hold each of [{}] and nothing else",
                                              table_where, fmt::join(table.histories, ", ")));
            table.dropped = drop_of(*entry, table.histories, table_where);
            for (const auto& history : table.histories) {
                const auto history_where = fmt::format("{} history_values {}", table_where, history);
                const auto& values = need(by_history, history, table_where + " history_values");
                const bool dropped = table.dropped && table.dropped->history == history;
                table.history_pass_fail[history] = values_of(need(values, "pass_fail", history_where), rows, columns,
                                                             dropped, history_where + " pass_fail");
                table.history_pushout[history] = values_of(need(values, "pushout", history_where), rows, columns,
                                                           dropped, history_where + " pushout");
            }
            if (table.dropped)
                check_kit_values(table, table_where);
            table.rounds = need(*entry, "rounds", table_where).get<int>();
            table.worst_miss = need(*entry, "worst_miss_ps", table_where).get<double>();
            table.refined = need(*entry, "refined", table_where).get<bool>();
            table.committed = true;
            table.transients_at.assign(rows, std::vector<std::size_t>(columns ? columns : 1, 0));
            table.worst_where = need(*entry, "worst_where", table_where).get<std::string>();
            tables.push_back(std::move(table));
        }
    }
    return tables;
}

namespace {

constexpr std::size_t last_index = static_cast<std::size_t>(-1);

}  // namespace

Research parse_research(const std::string& text)
{
    std::vector<std::string> parts;
    std::size_t start = 0;
    while (true) {
        const auto slash = text.find('/', start);
        parts.push_back(text.substr(start, slash - start));
        if (slash == std::string::npos)
            break;
        start = slash + 1;
    }
    auto index = [&](const std::string& part) {
        if (part == "last")
            return last_index;
        if (part.empty() || part.size() > 2 || !std::all_of(part.begin(), part.end(), ::isdigit))
            throw SearchError(fmt::format("research point '{}': '{}' is not a grid index", text, part));
        return static_cast<std::size_t>(std::stoul(part));
    };
    if (parts.size() < 3 || parts.size() > 4 || parts[0].empty() ||
        (parts[1] != "rise_constraint" && parts[1] != "fall_constraint"))
        throw SearchError(fmt::format("research point '{}' is not CONSTRAINT/TABLE/I or CONSTRAINT/TABLE/I/J", text));
    Research research{parts[0], parts[1], index(parts[2]), 0};
    if (parts.size() == 4)
        research.constrained = index(parts[3]);
    return research;
}

Research resolve_research(const Research& research, const ConstraintTable& committed)
{
    auto resolved = research;
    if (resolved.related == last_index)
        resolved.related = committed.related_index.size() - 1;
    if (resolved.constrained == last_index) {
        if (committed.one_axis())
            throw SearchError(fmt::format("{} {}: a pulse width has no constrained index", research.constraint,
                                          research.table));
        resolved.constrained = committed.constrained_index.size() - 1;
    }
    return resolved;
}

TableWork research_work(const CellDescription& cell, const ConstraintTable& committed, const Research& research)
{
    TableWork work;
    for (const auto& constraint : cell.constraints)
        if (constraint.name == research.constraint)
            work.constraint = &constraint;
    if (!work.constraint)
        throw SearchError(fmt::format("{}: research point of unknown constraint {}", cell.name, research.constraint));
    for (const auto& state : work.constraint->states)
        if (state.table == research.table)
            for (const auto& history : committed.histories) {
                work.states.push_back(&state);
                work.histories.push_back(history);
            }
    if (research.related >= committed.related_index.size() ||
        (committed.one_axis() ? research.constrained != 0 : research.constrained >= committed.constrained_index.size()))
        throw SearchError(fmt::format("{} {} {}: research point {}/{} lies off the written grid", cell.name,
                                      research.constraint, research.table, research.related, research.constrained));
    work.table = committed;
    work.found.resize(work.states.size());
    const double related = committed.related_index[research.related];
    const double constrained = committed.one_axis() ? 0.0 : committed.constrained_index[research.constrained];
    work.deck_points = {{{related, constrained}, PointRole::grid}};
    return work;
}

std::vector<SearchDeck>& research_decks(TableWork& work, const CellDescription& cell, const ConstraintTable& committed,
                                        const Research& research, const Corner& corner,
                                        const SimulationSetting& setting, const std::vector<std::string>& ports)
{
    const auto& [related, constrained] = work.deck_points.at(0).first;
    const auto column = committed.one_axis() ? 0 : research.constrained;
    SearchPoint point{related, committed.one_axis() ? related : constrained, {}, refine_half_width, {}, {}};
    point.prior = std::pair<double, double>{committed.pass_fail.at(research.related).at(column).value * committed.time_unit,
                                            committed.pushout.at(research.related).at(column).value * committed.time_unit};
    work.decks.clear();
    for (std::size_t k = 0; k < work.states.size(); ++k) {
        work.decks.push_back(make_search_deck(cell, *work.constraint, *work.states[k], work.histories[k], corner,
                                              setting, ports, {point}));
        work.decks.back().job.arc += research.compare ? " searched again" : " research";
    }
    return work.decks;
}

void take_research(TableWork& work, const std::vector<JobResult>& results)
{
    if (results.size() != work.decks.size())
        throw SearchError(fmt::format("{} {}: {} research searches run for {} states", work.table.constraint,
                                      work.table.table, results.size(), work.decks.size()));
    for (std::size_t state = 0; state < work.decks.size(); ++state)
        work.found.at(state)[work.deck_points.at(0).first] = read_search_log(work.decks[state], results[state].log).at(0);
}

std::string apply_research(ConstraintTable& committed, const Research& research, const TableWork& work)
{
    const auto column = committed.one_axis() ? 0 : research.constrained;
    std::vector<Candidate> pass_fail;
    std::vector<Candidate> pushout;
    for (std::size_t state = 0; state < work.states.size(); ++state) {
        const auto& result = work.found.at(state).begin()->second;
        pass_fail.push_back({work.states[state]->name, work.histories[state], result.pass_fail / committed.time_unit});
        pushout.push_back({work.states[state]->name, work.histories[state], result.pushout / committed.time_unit});
    }
    const auto found_pass_fail = largest_over_states(pass_fail);
    const auto found_pushout = largest_over_states(pushout);
    auto& old_pass_fail = committed.pass_fail.at(research.related).at(column);
    auto& old_pushout = committed.pushout.at(research.related).at(column);

    const double related = committed.related_index.at(research.related);
    const auto where = committed.one_axis()
                           ? fmt::format("{} {} at {} ns", research.constraint, research.table, related)
                           : fmt::format("{} {} at related {} ns, constrained {} ns", research.constraint,
                                         research.table, related, committed.constrained_index.at(column));
    auto ps = [&](double value) { return value * committed.time_unit * 1e12; };
    const auto line = fmt::format("{}: pass-fail {:.2f} ps ('{}', {}) against {:.2f} ps committed, pushout {:.2f} ps "
                                  "('{}', {}) against {:.2f} ps",
                                  where, ps(found_pass_fail.value), found_pass_fail.state, found_pass_fail.history,
                                  ps(old_pass_fail.value), ps(found_pushout.value), found_pushout.state,
                                  found_pushout.history, ps(old_pushout.value));
    if (!research.compare) {
        old_pass_fail = found_pass_fail;
        old_pushout = found_pushout;
        for (const auto& [history, value] : largest_by_history(pass_fail))
            committed.history_pass_fail.at(history).at(research.related).at(column) = value;
        for (const auto& [history, value] : largest_by_history(pushout))
            committed.history_pushout.at(history).at(research.related).at(column) = value;
        return "searched again and written: " + line;
    }

    // the CI sample's search again, held to the committed values
    for (const auto& [found, old] : {std::pair<double, double>{found_pass_fail.value, old_pass_fail.value},
                                     {found_pushout.value, old_pushout.value}})
        if (std::fabs(found - old) * committed.time_unit > again_bound + rounding)
            throw SearchError(fmt::format("searched again {} ps from the committed value, past {} ps: {}",
                                          fmt::format("{:.2f}", std::fabs(ps(found - old))), again_bound * 1e12,
                                          line));
    return "searched again within " + fmt::format("{}", again_bound * 1e12) + " ps: " + line;
}

}  // namespace nodelle::constraints
