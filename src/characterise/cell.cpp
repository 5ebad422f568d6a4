// ---------------------------------------------------------------------------
// cell.cpp  characterisation of whole cells with table refinement
// ---------------------------------------------------------------------------
#include "characterise/cell.h"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <memory>
#include <type_traits>

#include <fmt/format.h>

#include "characterise/delay.h"
#include "spice/job_queue.h"

namespace nodelle {

namespace {

const std::vector<std::string> delay_tables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

struct Pending {
    std::size_t state = 0;
    std::vector<GridPoint> points;
    DelaySweep sweep;
};

struct ArcWork {
    std::size_t cell = 0;
    std::size_t arc = 0;
    std::unique_ptr<GridRefiner> refiner;
    // per point, per state, the measured values
    std::map<GridPoint, std::vector<std::map<std::string, double>>> states;
    ArcResult result;
    bool kit_grid = true;                 // the step in flight is on the kit grid
    std::vector<Pending> sweeps;          // in flight
};

// Worst over the states that measured each table, and which state that was
PointValues combine(const std::vector<std::map<std::string, double>>& per_state,
                    std::map<std::string, std::size_t>* chosen)
{
    PointValues combined;
    for (const auto& name : delay_tables) {
        std::vector<double> values;
        std::vector<std::size_t> owners;
        for (std::size_t state = 0; state < per_state.size(); ++state) {
            auto found = per_state[state].find(name);
            if (found != per_state[state].end()) {
                values.push_back(found->second);
                owners.push_back(state);
            }
        }
        const auto [value, index] = slowest(values);
        combined[name] = value;
        if (chosen)
            (*chosen)[name] = owners[index];
    }
    return combined;
}

// The grid points and the checks of the present phase that have no values yet
std::vector<GridPoint> delay_points(const GridRefiner& refiner)
{
    auto points = refiner.unknown();
    for (const auto& [point, role] : refiner.pending())
        if (!refiner.known(point) && std::find(points.begin(), points.end(), point) == points.end())
            points.push_back(point);
    return points;
}

void judge_delays(GridRefiner& refiner, const MissBound& bound)
{
    if (!refiner.unknown().empty())
        return;
    for (const auto& [point, role] : refiner.pending())
        refiner.judge(point, delay_verdict(point, refiner.at(point), refiner.estimate(point), bound));
}

// ---------------------------------------------------------------------------
// rounds on the job queue
// ---------------------------------------------------------------------------
// Each constraint table and delay arc queues its next step once its own
// decks of the step before have been read, so that no table waits for the
// longest deck of another.
class Rounds {
public:
    Rounds(const std::vector<CellSetup>& cells, const Corner& corner, const DelayRefinement& refinement,
           std::vector<CellResult>& results, JobQueue& queue)
        : cells_(cells), corner_(corner), refinement_(refinement), results_(results), queue_(queue)
    {
    }

    void next_table_step(std::size_t cell, constraints::TableWork& table);
    void next_arc_step(ArcWork& item);

private:
    void take_table_step(std::size_t cell, constraints::TableWork& table, const std::vector<JobResult>& own);
    void queue_sweeps(ArcWork& item, std::vector<Pending> sweeps);
    void take_sweeps(ArcWork& arc_work, const std::vector<JobResult>& outputs);
    void end_arc_step(ArcWork& item);

    const std::vector<CellSetup>& cells_;
    const Corner& corner_;
    const DelayRefinement& refinement_;
    std::vector<CellResult>& results_;
    JobQueue& queue_;
};

// constraint searches are the longest jobs, so they lead the queue
void Rounds::next_table_step(std::size_t cell, constraints::TableWork& table)
{
    const auto& setup = cells_[cell];
    constraints::next_decks(table, setup.description, corner_, setup.setting, setup.ports);
    auto jobs = table.jobs();
    if (jobs.empty())
        return;
    for (auto& job : jobs)
        job.cache = setup.cache;
    queue_.add_lead(std::move(jobs), [this, cell, &table](const std::vector<JobResult>& own) {
        take_table_step(cell, table, own);
        next_table_step(cell, table);
    });
}

void Rounds::take_table_step(std::size_t cell, constraints::TableWork& table, const std::vector<JobResult>& own)
{
    const char* step = table.kind == constraints::DeckKind::search  ? "searched"
                       : table.kind == constraints::DeckKind::check ? "checked"
                                                                    : "searched for its miss";
    const auto points = table.deck_points.size();
    const bool had_drop = table.table.dropped.has_value();
    constraints::take_round(table, own);
    if (!had_drop && table.table.dropped)
        std::cout << fmt::format("nodelle: {} {} {}: the {} history lies at least {:.2f} ps below the other at every "
                                 "kit grid point (least in {}), so the later rounds leave it out\n",
                                 cells_[cell].description.name, table.table.constraint, table.table.table,
                                 table.table.dropped->history, table.table.dropped->margin,
                                 table.table.dropped->where);
    results_[cell].model_loads += own.size();
    const auto& refiner = *table.refiner;
    std::cout << fmt::format("nodelle: {} {} {}: {} {} point{}, {} by {} grid after {} round{}, {}\n",
                             cells_[cell].description.name, table.table.constraint, table.table.table, step, points,
                             points == 1 ? "" : "s", refiner.index_1().size(),
                             std::max<std::size_t>(refiner.index_2().size(), 1), refiner.rounds(),
                             refiner.rounds() == 1 ? "" : "s",
                             refiner.done() ? (refiner.passed() ? "every centre passes"
                                                                : "stopped because " + refiner.stop_reason())
                                            : "going on")
              << std::flush;
}

void Rounds::next_arc_step(ArcWork& item)
{
    while (!item.refiner->done()) {
        const auto points = delay_points(*item.refiner);
        if (points.empty()) {
            end_arc_step(item);
            continue;
        }
        const auto& setup = cells_[item.cell];
        const auto& arc = setup.description.arcs[item.arc];
        std::vector<SweepPoint> sweep_points;
        for (const auto& [slew, load] : points)
            sweep_points.push_back({slew, load, 1.0});
        std::vector<Pending> sweeps;
        for (std::size_t s = 0; s < arc.states.size(); ++s) {
            sweeps.push_back({s, points,
                              make_delay_sweep(setup.description, arc, arc.states[s], corner_, setup.setting,
                                               setup.ports, sweep_points)});
            sweeps.back().sweep.job.cache = setup.cache;
            sweeps.back().sweep.job.cell = setup.description.name;
            sweeps.back().sweep.job.arc = fmt::format("{} '{}'", arc.name, arc.states[s].name);
        }
        queue_sweeps(item, std::move(sweeps));
        return;
    }
}

void Rounds::queue_sweeps(ArcWork& item, std::vector<Pending> sweeps)
{
    std::vector<Job> jobs;
    for (const auto& pending : sweeps)
        jobs.push_back(pending.sweep.job);
    item.sweeps = std::move(sweeps);
    queue_.add(std::move(jobs), [this, &item](const std::vector<JobResult>& outputs) { take_sweeps(item, outputs); });
}

// Reads the arc's sweeps and runs the points that did not settle once more
// before the step ends
void Rounds::take_sweeps(ArcWork& arc_work, const std::vector<JobResult>& outputs)
{
    const auto& setup = cells_[arc_work.cell];
    std::vector<Pending> retries;
    for (std::size_t index = 0; index < arc_work.sweeps.size(); ++index) {
        auto& item = arc_work.sweeps[index];
        const auto outcomes = read_delay_sweep(item.sweep, outputs[index], corner_, setup.setting.vdd);
        results_[arc_work.cell].model_loads += 1;
        arc_work.result.sweeps += 1;
        arc_work.result.transients += item.points.size();

        Pending retry{item.state, {}, {}};
        std::vector<SweepPoint> retry_points;
        for (std::size_t point = 0; point < outcomes.size(); ++point) {
            if (!outcomes[point].settled) {
                // one more run with twice the spacing, then it is an error
                if (item.sweep.points[point].spacing > 1.0)
                    throw RunError(fmt::format("{}: point {} (slew {} load {}) does not settle: {}",
                                               item.sweep.job.name, point, item.sweep.points[point].slew,
                                               item.sweep.points[point].load, outcomes[point].unsettled));
                retry.points.push_back(item.points[point]);
                auto again = item.sweep.points[point];
                again.spacing = 2.0;
                retry_points.push_back(again);
                continue;
            }
            auto& slot = arc_work.states[item.points[point]];
            slot.resize(setup.description.arcs[arc_work.arc].states.size());
            slot[item.state] = outcomes[point].values;
        }
        if (!retry.points.empty()) {
            const auto& description = setup.description;
            const auto& arc = description.arcs[arc_work.arc];
            retry.sweep = make_delay_sweep(description, arc, arc.states[item.state], corner_, setup.setting,
                                           setup.ports, retry_points);
            retry.sweep.job.cache = setup.cache;
            retry.sweep.job.cell = description.name;
            retry.sweep.job.arc = fmt::format("{} '{}' at twice the spacing", arc.name, arc.states[item.state].name);
            retries.push_back(std::move(retry));
        }
    }
    if (!retries.empty()) {
        queue_sweeps(arc_work, std::move(retries));
        return;
    }
    end_arc_step(arc_work);
    next_arc_step(arc_work);
}

void Rounds::end_arc_step(ArcWork& item)
{
    for (const auto& point : delay_points(*item.refiner))
        item.refiner->supply(point, combine(item.states.at(point), nullptr));
    if (item.kit_grid) {
        item.result.kit_grid_transients = item.result.transients;
        item.kit_grid = false;
    }
    judge_delays(*item.refiner, refinement_.bound);
    item.refiner->advance();
}

}  // namespace

CheckVerdict delay_verdict(const GridPoint& point, const PointValues& simulated, const PointValues& estimate,
                           const MissBound& bound)
{
    CheckVerdict verdict;
    verdict.passed = true;
    for (const auto& [name, value] : estimate) {
        auto found = simulated.find(name);
        if (found == simulated.end() || !std::isfinite(found->second))
            throw TableError(fmt::format("the point at {}, {} has no simulated {}", point.first, point.second, name));
        const double error = miss_error(found->second, value);
        if (misses(found->second, value, bound))
            verdict.passed = false;
        if (error > verdict.error || verdict.detail.empty()) {
            verdict.error = error;
            verdict.detail = fmt::format("{} at ({:.6g}, {:.6g}): simulated {:.6g}, interpolated {:.6g}", name,
                                         point.first, point.second, found->second, value);
        }
    }
    return verdict;
}

std::vector<CellResult> characterise(const std::vector<CellSetup>& cells, const Corner& corner, Runner& runner,
                                     const DelayRefinement& refinement)
{
    std::vector<CellResult> results(cells.size());
    std::vector<ArcWork> work;

    // kit grids
    for (std::size_t c = 0; c < cells.size(); ++c) {
        const auto& description = cells[c].description;
        auto found = corner.cells.find(description.name);
        if (found == corner.cells.end())
            throw DescriptionError(fmt::format("the corner file has no cell {}", description.name));
        results[c].description = description;
        results[c].area = found->second.area;
        if (cells[c].committed_cell) {
            read_committed_cell(*cells[c].committed_constraints, results[c], cells[c].committed_path);
            continue;
        }
        for (std::size_t a = 0; a < description.arcs.size(); ++a) {
            const auto& arc = description.arcs[a];
            const auto& kit_arc = find_kit_arc(found->second, arc.pin, arc.related_pin, arc.timing_type, arc.when);
            auto table = kit_arc.tables.find("cell_rise");
            if (table == kit_arc.tables.end())
                throw DescriptionError(fmt::format("{} {}: the kit arc has no cell_rise index", description.name,
                                                   arc.name));
            ArcWork item;
            item.cell = c;
            item.arc = a;
            item.refiner = std::make_unique<GridRefiner>(table->second.index_1, table->second.index_2,
                                                         delay_tables, refinement.limits);
            item.result.arc = arc;
            item.result.kit_index_1 = table->second.index_1;
            item.result.kit_index_2 = table->second.index_2;
            work.push_back(std::move(item));
        }
    }

    // constraint tables, refined round by round
    std::vector<std::vector<constraints::TableWork>> tables;
    std::vector<std::vector<constraints::TableWork>> research(cells.size());
    std::vector<std::vector<constraints::Research>> research_points(cells.size());
    for (std::size_t c = 0; c < cells.size(); ++c) {
        const auto& setup = cells[c];
        if (!setup.committed_constraints) {
            if (!setup.research.empty())
                throw DescriptionError(fmt::format("{}: research points need committed constraint tables",
                                                   setup.description.name));
            tables.push_back(constraints::plan_tables(setup.description, corner));
            continue;
        }
        tables.emplace_back();
        results[c].constraints = constraints::read_committed(setup.description, corner, *setup.committed_constraints,
                                                             setup.committed_path);

        // each research point, one deck a state, warm-started from the committed value
        for (const auto& point : setup.research) {
            const constraints::ConstraintTable* committed = nullptr;
            for (const auto& table : results[c].constraints)
                if (table.constraint == point.constraint && table.table == point.table)
                    committed = &table;
            if (!committed)
                throw DescriptionError(fmt::format("{}: no committed table {} {} to search again",
                                                   setup.description.name, point.constraint, point.table));
            const auto resolved = constraints::resolve_research(point, *committed);
            auto work = constraints::research_work(setup.description, *committed, resolved);
            constraints::research_decks(work, setup.description, *committed, resolved, corner, setup.setting,
                                        setup.ports);
            research[c].push_back(std::move(work));
            research_points[c].push_back(resolved);
        }
    }

    std::vector<CapacitanceSweep> capacitance_sweeps;
    std::vector<std::size_t> measured_cells;
    for (std::size_t c = 0; c < cells.size(); ++c) {
        const auto& setup = cells[c];
        if (setup.committed_cell)
            continue;
        capacitance_sweeps.push_back(make_capacitance_sweep(setup.description, corner, setup.setting, setup.ports));
        capacitance_sweeps.back().job.cache = setup.cache;
        capacitance_sweeps.back().job.cell = setup.description.name;
        capacitance_sweeps.back().job.arc = "pin capacitance";
        measured_cells.push_back(c);
    }

    // refinement rounds, each table and arc on its own
    JobQueue queue(runner);
    Rounds rounds(cells, corner, refinement, results, queue);
    for (std::size_t c = 0; c < cells.size(); ++c)
        for (auto& table : tables[c])
            rounds.next_table_step(c, table);

    // research points of a cell, applied in their order
    for (std::size_t c = 0; c < cells.size(); ++c) {
        if (research[c].empty())
            continue;
        std::vector<Job> jobs;
        for (auto& work : research[c])
            for (auto& deck : work.decks) {
                deck.job.cache = cells[c].cache;
                jobs.push_back(deck.job);
            }
        queue.add_lead(std::move(jobs), [&, c](const std::vector<JobResult>& outputs) {
            std::size_t next = 0;
            for (std::size_t k = 0; k < research[c].size(); ++k) {
                auto& work = research[c][k];
                const auto count = work.decks.size();
                constraints::take_research(work, {outputs.begin() + static_cast<long>(next),
                                                  outputs.begin() + static_cast<long>(next + count)});
                next += count;
                results[c].model_loads += count;
                for (auto& table : results[c].constraints)
                    if (table.constraint == research_points[c][k].constraint &&
                        table.table == research_points[c][k].table)
                        std::cout << fmt::format("nodelle: {} {}\n", cells[c].description.name,
                                                 constraints::apply_research(table, research_points[c][k], work))
                                  << std::flush;
            }
        });
    }

    // pin capacitance
    for (std::size_t k = 0; k < measured_cells.size(); ++k) {
        queue.add_lead({capacitance_sweeps[k].job}, [&, k](const std::vector<JobResult>& outputs) {
            const auto c = measured_cells[k];
            results[c].capacitance =
                read_capacitance_sweep(capacitance_sweeps[k], outputs.at(0), corner, cells[c].setting.vdd);
            results[c].model_loads += 1;
        });
    }

    // delay arcs, behind every lead group
    for (auto& item : work)
        rounds.next_arc_step(item);
    queue.run();

    for (std::size_t c = 0; c < cells.size(); ++c) {
        if (cells[c].committed_constraints)
            continue;
        for (auto& table : tables[c]) {
            constraints::finish_table(table);
            results[c].constraints.push_back(table.table);
        }
        constraints::check_setup_hold_sums(cells[c].description.name, results[c].constraints);
    }

    // tables and the slowest state of each
    for (auto& item : work) {
        auto& result = item.result;
        const auto& refiner = *item.refiner;
        result.passed = refiner.passed();
        result.rounds = refiner.rounds();
        if (const auto* worst = refiner.worst()) {
            result.worst_error = worst->error;
            result.worst_where = worst->detail;
        }
        if (!refiner.passed())
            result.worst_where += fmt::format("; refinement stopped because {}", refiner.stop_reason());
        result.index_1 = refiner.index_1();
        result.index_2 = refiner.index_2();
        for (const auto& [point, per_state] : item.states)
            result.points[point] = combine(per_state, nullptr);
        for (const auto& name : delay_tables)
            result.tables[name] = refiner.table(name);

        std::map<std::string, std::map<std::size_t, std::size_t>> counts;
        for (double x : result.index_1) {
            for (double y : result.index_2) {
                std::map<std::string, std::size_t> chosen;
                combine(item.states.at({x, y}), &chosen);
                for (const auto& [name, state] : chosen)
                    counts[name][state] += 1;
            }
        }
        const auto& states = cells[item.cell].description.arcs[item.arc].states;
        for (const auto& [name, tally] : counts) {
            std::size_t best = tally.begin()->first;
            for (const auto& [state, count] : tally)
                if (count > tally.at(best))
                    best = state;
            result.slowest_state[name] = states[best].name;
            result.slowest_count[name] = tally.at(best);
        }
        results[item.cell].arcs.push_back(result);
    }
    return results;
}

}  // namespace nodelle

namespace nodelle {

namespace {

nlohmann::json arc_json(const ArcResult& arc)
{
    nlohmann::json item;
    item["name"] = arc.arc.name;
    item["pin"] = arc.arc.pin;
    item["related_pin"] = arc.arc.related_pin;
    item["timing_type"] = arc.arc.timing_type;
    item["passed"] = arc.passed;
    item["rounds"] = arc.rounds;
    item["sweeps"] = arc.sweeps;
    item["kit_grid_transients"] = arc.kit_grid_transients;
    item["transients"] = arc.transients;
    item["worst_error"] = arc.worst_error;
    item["worst_where"] = arc.worst_where;
    item["index_1"] = arc.index_1;
    item["index_2"] = arc.index_2;
    for (const auto& [name, table] : arc.tables)
        item["tables"][name] = table.values;
    for (const auto& [name, state] : arc.slowest_state)
        item["slowest_state"][name] = state;
    for (const auto& [name, count] : arc.slowest_count)
        item["slowest_count"][name] = count;
    return item;
}

const nlohmann::json& member(const nlohmann::json& object, const std::string& key, const std::string& where)
{
    if (!object.is_object() || !object.contains(key))
        throw DescriptionError(fmt::format("{}: '{}' is missing", where, key));
    return object.at(key);
}

// exactly these keys, so that a stray entry is not passed over
void only_keys(const nlohmann::json& object, std::size_t count, const std::string& where)
{
    if (!object.is_object() || object.size() != count)
        throw DescriptionError(fmt::format("{}: {} entries, where {} belong", where,
                                           object.is_object() ? object.size() : 0, count));
}

template <typename T>
T value_of(const nlohmann::json& object, const std::string& key, const std::string& where)
{
    const auto& value = member(object, key, where);
    if constexpr (std::is_same_v<T, std::size_t>) {
        if (!value.is_number_unsigned())
            throw DescriptionError(fmt::format("{}: '{}' has the wrong type (not a count)", where, key));
    }
    try {
        return value.get<T>();
    } catch (const nlohmann::json::exception& error) {
        throw DescriptionError(fmt::format("{}: '{}' has the wrong type ({})", where, key, error.what()));
    }
}

bool rising(const std::vector<double>& index)
{
    for (std::size_t k = 1; k < index.size(); ++k)
        if (!(index[k] > index[k - 1]))
            return false;
    return !index.empty();
}

}  // namespace

nlohmann::json committed_json(const CellResult& result, const std::string& command, const std::string& commit)
{
    auto json = constraints::committed_json(result.description, result.constraints, command, commit);
    json["arcs"] = nlohmann::json::array();
    for (const auto& arc : result.arcs)
        json["arcs"].push_back(arc_json(arc));
    json["capacitance"] = nlohmann::json::object();
    for (const auto& [pin, capacitance] : result.capacitance)
        json["capacitance"][pin] = {{"rise", capacitance.rise}, {"fall", capacitance.fall}};
    return json;
}

void read_committed_cell(const nlohmann::json& committed, CellResult& result, const std::string& where)
{
    const auto& cell = result.description;
    if (value_of<std::string>(committed, "cell", where) != cell.name)
        throw DescriptionError(fmt::format("{}: the file holds {}, not {}", where, committed.at("cell").dump(),
                                           cell.name));

    // delay arcs
    const auto& arcs = member(committed, "arcs", where);
    if (!arcs.is_array())
        throw DescriptionError(fmt::format("{}: 'arcs' is not a list", where));
    for (const auto& arc : cell.arcs) {
        const nlohmann::json* found = nullptr;
        for (const auto& item : arcs)
            if (item.is_object() && item.value("name", "") == arc.name) {
                if (found)
                    throw DescriptionError(fmt::format("{}: arc {} stands twice", where, arc.name));
                found = &item;
            }
        const auto arc_where = fmt::format("{} arc {}", where, arc.name);
        if (!found)
            throw DescriptionError(fmt::format("{}: missing", arc_where));
        const auto& item = *found;
        if (value_of<std::string>(item, "pin", arc_where) != arc.pin ||
            value_of<std::string>(item, "related_pin", arc_where) != arc.related_pin ||
            value_of<std::string>(item, "timing_type", arc_where) != arc.timing_type)
            throw DescriptionError(fmt::format("{}: pin, related_pin or timing_type differ from the description",
                                               arc_where));

        ArcResult read;
        read.arc = arc;
        read.passed = value_of<bool>(item, "passed", arc_where);
        read.rounds = value_of<int>(item, "rounds", arc_where);
        read.sweeps = value_of<std::size_t>(item, "sweeps", arc_where);
        read.kit_grid_transients = value_of<std::size_t>(item, "kit_grid_transients", arc_where);
        read.transients = value_of<std::size_t>(item, "transients", arc_where);
        read.worst_error = value_of<double>(item, "worst_error", arc_where);
        read.worst_where = value_of<std::string>(item, "worst_where", arc_where);
        read.index_1 = value_of<std::vector<double>>(item, "index_1", arc_where);
        read.index_2 = value_of<std::vector<double>>(item, "index_2", arc_where);
        if (!rising(read.index_1) || !rising(read.index_2))
            throw DescriptionError(fmt::format("{}: an index is empty or does not rise", arc_where));
        const auto& tables = member(item, "tables", arc_where);
        for (const auto& name : delay_tables) {
            Table table{read.index_1, read.index_2, value_of<std::vector<std::vector<double>>>(tables, name, arc_where)};
            bool shaped = table.values.size() == read.index_1.size();
            for (const auto& row : table.values)
                shaped = shaped && row.size() == read.index_2.size();
            if (!shaped)
                throw DescriptionError(fmt::format("{}: {} is not {} by {}", arc_where, name, read.index_1.size(),
                                                   read.index_2.size()));
            read.tables[name] = table;
        }
        only_keys(tables, delay_tables.size(), arc_where + " tables");
        const auto& states = member(item, "slowest_state", arc_where);
        const auto& counts = member(item, "slowest_count", arc_where);
        for (const auto& name : delay_tables) {
            read.slowest_state[name] = value_of<std::string>(states, name, arc_where + " slowest_state");
            read.slowest_count[name] = value_of<std::size_t>(counts, name, arc_where + " slowest_count");
            if (std::none_of(arc.states.begin(), arc.states.end(),
                             [&](const SideState& state) { return state.name == read.slowest_state[name]; }))
                throw DescriptionError(fmt::format("{}: the slowest state of {}, '{}', is not a state of the arc",
                                                   arc_where, name, read.slowest_state[name]));
        }
        only_keys(states, delay_tables.size(), arc_where + " slowest_state");
        only_keys(counts, delay_tables.size(), arc_where + " slowest_count");
        result.arcs.push_back(read);
    }
    if (arcs.size() != cell.arcs.size())
        throw DescriptionError(fmt::format("{}: {} arcs, where the description has {}", where, arcs.size(),
                                           cell.arcs.size()));

    // pin capacitances
    const auto& capacitance = member(committed, "capacitance", where);
    for (const auto& input : cell.inputs()) {
        const auto pin_where = fmt::format("{} capacitance {}", where, input);
        const auto& pin = member(capacitance, input, where + " capacitance");
        result.capacitance[input] = {value_of<double>(pin, "rise", pin_where), value_of<double>(pin, "fall", pin_where)};
        only_keys(pin, 2, pin_where);
        if (!(result.capacitance[input].rise > 0.0) || !(result.capacitance[input].fall > 0.0))
            throw DescriptionError(fmt::format("{}: not positive", pin_where));
    }
    if (capacitance.size() != cell.inputs().size())
        throw DescriptionError(fmt::format("{}: {} pins, where the description has {} inputs", where,
                                           capacitance.size(), cell.inputs().size()));
}

nlohmann::json to_json(const CellResult& result)
{
    nlohmann::json json;
    json["cell"] = result.description.name;
    json["area"] = result.area;
    json["model_loads"] = result.model_loads;
    for (const auto& [pin, capacitance] : result.capacitance)
        json["capacitance"][pin] = {{"rise", capacitance.rise}, {"fall", capacitance.fall}};
    json["arcs"] = nlohmann::json::array();
    for (const auto& arc : result.arcs) {
        json["arcs"].push_back(arc_json(arc));

        // the starting grid and every simulated point, so that a refinement can be replayed
        json["arcs"].back()["kit_index_1"] = arc.kit_index_1;
        json["arcs"].back()["kit_index_2"] = arc.kit_index_2;
        auto& points = json["arcs"].back()["points"];
        points = nlohmann::json::array();
        for (const auto& [point, values] : arc.points)
            points.push_back({{"index_1", point.first}, {"index_2", point.second}, {"values", values}});
    }

    // constraint tables, grouped by timing group
    json["constraints"] = nlohmann::json::array();
    for (const auto& constraint : result.description.constraints) {
        nlohmann::json group = {{"name", constraint.name},
                                {"pin", constraint.pin},
                                {"related_pin", constraint.related_pin},
                                {"timing_type", constraint.timing_type},
                                {"tables", nlohmann::json::array()}};
        for (const auto& table : result.constraints)
            if (table.constraint == constraint.name)
                group["tables"].push_back(constraints::to_json(table));
        json["constraints"].push_back(group);
    }
    return json;
}

}  // namespace nodelle
