// ---------------------------------------------------------------------------
// deck.cpp  recheck deck of one cell's constraint tables
// ---------------------------------------------------------------------------
#include "recheck/deck.h"

#include <algorithm>
#include <cmath>
#include <regex>
#include <set>
#include <tuple>

#include <fmt/format.h>

#include "characterise/cell_deck.h"
#include "corner/units.h"
#include "spice/measure.h"
#include "spice/stimulus.h"

namespace nodelle::recheck {

namespace {

constexpr double sentinel = -1.0;

std::string picoseconds(double seconds) { return fmt::format("{:.3f}", seconds * 1e12); }

std::string verdict_text(bool pass) { return pass ? "pass" : "fail"; }

// Deck vectors are declared before the first tran so that they outlive its
// plot, and carry a prefix that no node of a cell can have.
const std::vector<std::string> scalars = {
    "rk_p",  "rk_lead", "rk_x",  "rk_tr", "rk_last", "rk_tend",  "rk_at",  "rk_from",
    "rk_ts", "rk_tt",   "rk_tf", "rk_lo", "rk_gap",  "rk_delay", "rk_low", "rk_dref", "rk_peak",
    "rk_ck", "rk_start", "rk_ps",
};

// echoed name and the deck vector behind it
const std::vector<std::pair<std::string, std::string>> echoes = {
    {"final", "rk_final"}, {"top", "rk_top"}, {"bottom", "rk_bottom"}, {"delay", "rk_delay"},
    {"peak", "rk_peak"},   {"gap", "rk_gap"}, {"low", "rk_low"},       {"p", "rk_p"},
    {"tr", "rk_tr"},       {"start", "rk_start"},
};

// ngspice names a node inside the DUT instance Xdut this way
const std::string dut_prefix = "xdut.";

std::string stored_name(std::size_t slot) { return fmt::format("stored{}", slot); }

std::string stored_vector(std::size_t slot) { return fmt::format("rk_stored{}", slot); }

std::string pin_vector(const std::string& pin, std::size_t size)
{
    return fmt::format("rk_w_{}_{}", pin, size);
}

// "base + c + k * rk_p", with the signs written out
std::string affine_text(const Affine& value, const std::string& base)
{
    std::string text = base;
    auto term = [&](double number, const std::string& factor) {
        if (text.empty()) {
            text = spice_number(number) + factor;
            return;
        }
        text += number < 0 ? " - " + spice_number(-number) + factor : " + " + spice_number(number) + factor;
    };
    if (base.empty() || value.constant != 0.0)
        term(value.constant, "");
    for (const auto& [factor, name] : {std::pair<double, std::string>{value.per_delay, "rk_p"},
                                       {value.per_settled, "rk_ps"}}) {
        if (factor == 1.0)
            text += " + " + name;
        else if (factor == -1.0)
            text += " - " + name;
        else if (factor != 0.0)
            term(factor, " * " + name);
    }
    return text;
}

std::string window_time(const Affine& value) { return affine_text(value, "rk_tr"); }

// an expression rounded to the time grid
std::string on_grid(const std::string& expression)
{
    const auto scale = fmt::format("{:.17g}", 1.0 / time_grid);
    return fmt::format("floor(({}) * {} + 0.5) / {}", expression, scale, scale);
}

// lines that leave in `target` the largest of the values
std::string largest(const std::string& target, const std::vector<std::string>& values)
{
    std::string lines = fmt::format("let {} = {}\n", target, values.at(0));
    for (std::size_t k = 1; k < values.size(); ++k)
        lines += fmt::format("let rk_x = {}\nif rk_x gt {}\nlet {} = rk_x\nend\n", values[k], target, target);
    return lines;
}

const ConstraintState& state_of(const GroupDeck& deck, const PlannedProbe& probe)
{
    return constraint_of(deck, probe).states.at(probe.state);
}

// the most stored nodes of any state in the deck
std::size_t stored_slots(const GroupDeck& deck)
{
    std::size_t slots = 0;
    for (const auto& probe : deck.probes)
        slots = std::max(slots, state_of(deck, probe).stored.size());
    return slots;
}

// ---------------------------------------------------------------------------
// probe lines
// ---------------------------------------------------------------------------
std::string placement_lines(const PlannedProbe& probe, const Placement& fixed)
{
    const auto& schedule = probe.schedule;
    std::string lines;
    lines += probe.measured_delay ? std::string("let rk_p = rk_dref\n")
                                  : fmt::format("let rk_p = {}\n", spice_number(first_estimate));
    lines += fmt::format("let rk_ps = rk_p\nif rk_ps lt {}\n  let rk_ps = {}\nend\n", spice_number(first_estimate),
                         spice_number(first_estimate));

    std::vector<std::string> leads;
    std::vector<std::string> ends;
    for (const auto& edge : schedule.edges) {
        if (!edge.window)
            continue;
        leads.push_back(affine_text(Affine{} - edge.start, ""));
        ends.push_back(affine_text(edge.start + edge.shape.ramp, ""));
    }
    lines += largest("rk_lead", leads);
    lines += fmt::format("let rk_tr = {} + rk_lead\n", affine_text(schedule.window_start, ""));
    lines += largest("rk_last", ends);
    lines += fmt::format("let rk_tend = {}\n", on_grid("rk_tr + rk_last + rk_p + " + spice_number(end_gap)));

    // The PWL goes to alter as a vector, because $& prints six digits (0.1 ps
    // at 10 ns) and so leaves the grid. Its times come from the deck's own P,
    // its levels and point count from the placement at E.
    for (const auto& source : fixed.sources) {
        const auto& points = source.points();
        const auto name = pin_vector(source.pin(), 2 * points.size());
        lines += fmt::format("let {}[0] = 0\nlet {}[1] = {}\n", name, name, spice_number(points[0].second));
        std::size_t index = 1;
        for (const auto& edge : schedule.edges) {
            if (edge.pin != source.pin())
                continue;
            const auto first = index;
            for (const auto& [time, share] : edge.shape.points) {
                (void)share;
                const auto at = edge.start + time;
                // A joined edge starts exactly one grid step after the last
                // point, which rounding each time on its own cannot promise.
                const auto when = edge.joined && index == first
                                      ? fmt::format("{}[{}] + {:.17g}", name, 2 * index - 2, time_grid)
                                      : on_grid(edge.window ? window_time(at) : affine_text(at, ""));
                if (edge.joined && index == first && index < 2)
                    throw RecheckError(fmt::format("pin {}: a joined edge follows no point", source.pin()));
                lines += fmt::format("let {}[{}] = {}\nlet {}[{}] = {}\n", name, 2 * index, when, name,
                                     2 * index + 1, spice_number(points.at(index).second));
                ++index;
            }
        }
        if (index != points.size())
            throw RecheckError(fmt::format("pin {}: {} PWL points placed, {} expected", source.pin(), index,
                                           points.size()));
        lines += fmt::format("alter @V{}[pwl] = {}\n", source.pin(), name);
    }
    return lines;
}

std::string measure_lines(const GroupDeck& deck, const PlannedProbe& probe, double vdd, double step)
{
    const auto& constraint = constraint_of(deck, probe);
    const auto& state = state_of(deck, probe);
    const auto& schedule = probe.schedule;
    const auto output = constraint.output;
    const int old_level = state.start.at(output);
    std::string lines;

    // start levels where the earlier of the probed and related ramps starts
    lines += fmt::format("let rk_start = {}\n", sentinel);
    for (std::size_t slot = 0; slot < stored_slots(deck); ++slot)
        lines += fmt::format("let {} = {}\n", stored_vector(slot), sentinel);
    if (schedule.level_check) {
        lines += fmt::format("let rk_ck = {}\n", window_time(*schedule.level_check));
        lines += fmt::format("meas tran rk_sv FIND v({}) AT=$&rk_ck\nlet rk_start = rk_sv\n", output);
        std::size_t slot = 0;
        for (const auto& [node, level] : state.stored) {
            (void)level;
            lines += fmt::format("meas tran rk_sn FIND v({}{}) AT=$&rk_ck\nlet {} = rk_sn\n", dut_prefix, node,
                                 stored_vector(slot++));
        }
    }

    lines += fmt::format("let rk_at = rk_tend - {}\n", spice_number(sample_lead));
    lines += fmt::format("let rk_from = {}\n", window_time(schedule.judged_from));
    lines += fmt::format("meas tran rk_final FIND v({}) AT=$&rk_at\n", output);
    lines += fmt::format("meas tran rk_top MAX v({}) FROM=$&rk_from TO=$&rk_at\n", output);
    lines += fmt::format("meas tran rk_bottom MIN v({}) FROM=$&rk_from TO=$&rk_at\n", output);
    lines += fmt::format("let rk_delay = {}\nlet rk_peak = {}\nlet rk_gap = {}\nlet rk_low = {}\n", sentinel,
                         sentinel, sentinel, sentinel);

    // The output's first 50% crossing after the trigger starts, only where it
    // is on the old side then and crosses later, because a meas that finds no
    // crossing prints an error line that ends the job.
    if (state.outcome == "follow" || state.outcome == "pulse") {
        const bool rising = state.outcome == "pulse" || old_level == 0;
        const auto& trigger = schedule.edges.at(schedule.trigger);
        const auto half = spice_number(0.5 * vdd);
        lines += fmt::format("let rk_ts = {}\n", window_time(trigger.start));
        lines += fmt::format("let rk_tt = rk_ts + {}\n", spice_number(trigger.shape.half));
        lines += fmt::format("meas tran rk_dv FIND v({}) AT=$&rk_ts\n", output);
        lines += fmt::format("meas tran rk_dx {} v({}) FROM=$&rk_ts TO=$&rk_at\n", rising ? "MAX" : "MIN", output);
        lines += fmt::format("if rk_dv {} {}\nif rk_dx {} {}\n", rising ? "lt" : "gt", half, rising ? "gt" : "lt",
                             half);
        lines += fmt::format("meas tran rk_dt WHEN v({})={} {}=1 TD=$&rk_ts\n", output, half, rising ? "RISE" : "FALL");
        lines += "let rk_delay = rk_dt - rk_tt\nend\nend\n";
    }

    // The peak from the trigger's start to the end, t90 as the first 90%
    // crossing after that start, and where t90 comes before the clock's fall
    // starts, the least output from t90 to that start.
    if (state.outcome == "pulse") {
        if (!schedule.fall)
            throw RecheckError(fmt::format("{} {} '{}': a pulse needs a falling clock edge to end it", deck.cell,
                                           constraint.name, state.name));
        const auto high = spice_number(0.9 * vdd);
        lines += fmt::format("let rk_tf = {}\n", window_time(schedule.edges.at(*schedule.fall).start));
        lines += fmt::format("meas tran rk_hv FIND v({}) AT=$&rk_ts\n", output);
        lines += fmt::format("meas tran rk_hx MAX v({}) FROM=$&rk_ts TO=$&rk_at\n", output);
        lines += "let rk_peak = rk_hx\n";
        lines += fmt::format("if rk_hv lt {}\nif rk_hx gt {}\n", high, high);
        lines += fmt::format("meas tran rk_t90 WHEN v({})={} RISE=1 TD=$&rk_ts\n", output, high);
        lines += "let rk_gap = rk_tf - rk_t90\nif rk_gap gt 0\n";
        lines += fmt::format("meas tran rk_lb FIND v({}) AT=$&rk_tf\n", output);
        lines += "let rk_low = rk_lb\n";
        lines += fmt::format("if rk_gap gt {}\nlet rk_lo = rk_t90 + {}\n", spice_number(pulse_hold),
                             spice_number(pulse_hold));
        lines += fmt::format("meas tran rk_la FIND v({}) AT=$&rk_lo\n", output);
        lines += "if rk_la lt rk_low\nlet rk_low = rk_la\nend\n";
        // A MIN over a window that holds no time step gives 0 without a word,
        // so the ends above are sampled on their own and the MIN runs only
        // over windows of two steps or more. The first picosecond after t90
        // is left to the samples, because the crossing itself can read a few
        // microvolts under 90%.
        lines += fmt::format("if rk_gap gt {}\n", spice_number(pulse_hold + 2 * step));
        lines += fmt::format("meas tran rk_lc MIN v({}) FROM=$&rk_lo TO=$&rk_tf\n", output);
        lines += "if rk_lc lt rk_low\nlet rk_low = rk_lc\nend\nend\n";
        lines += "end\nend\nend\nend\n";
    }
    return lines;
}

std::string echo_line(std::size_t index, std::size_t slots)
{
    std::string line = fmt::format("echo \"point {}", index);
    for (const auto& [name, vector] : echoes)
        line += fmt::format(" {}=$&{}", name, vector);
    for (std::size_t slot = 0; slot < slots; ++slot)
        line += fmt::format(" {}=$&{}", stored_name(slot), stored_vector(slot));
    return line + "\"\n";
}

// .ic lines for the storage nodes of a state and history that sets them so
std::string initial_lines(const ConstraintState& state, const std::string& history, double vdd)
{
    if (!state.set_by_initial_condition(history))
        return "";
    std::string lines = "\n* stored levels\n";
    for (const auto& [node, level] : state.stored)
        lines += fmt::format(".ic v({}{})={}\n", dut_prefix, node, spice_number(level * vdd));
    return lines;
}

// An output or a stored node that is not at its level before the searched
// edge leaves the probe judged against the wrong row of the criteria, so it
// stops the recheck.
void check_start_levels(const GroupDeck& deck, const PlannedProbe& probe, const PointValues& values,
                        const std::string& label, double vdd)
{
    const auto& state = state_of(deck, probe);
    auto value = [&](const std::string& name) {
        const auto found = values.find(name);
        if (found == values.end())
            throw RecheckError(fmt::format("{}: no {} echoed", label, name));
        return found->second;
    };
    auto check = [&](const std::string& node, double volts, int level) {
        if (!at_start_level(volts, level, vdd))
            throw RecheckError(fmt::format("{}: {} is at {:.4g} V before the searched edge, not within 10% of VDD "
                                           "of its start level {}",
                                           label, node, volts, level));
    };
    const auto& output = constraint_of(deck, probe).output;
    check(output, value("start"), state.start.at(output));
    std::size_t slot = 0;
    for (const auto& [node, level] : state.stored)
        check(dut_prefix + node, value(stored_name(slot++)), level);
}

std::optional<double> present(double value)
{
    if (value == sentinel)
        return std::nullopt;
    return value;
}

bool near(double a, double b, double relative)
{
    return std::fabs(a - b) <= relative * std::max(std::fabs(a), std::fabs(b)) + 1e-18;
}

}  // namespace

double transient_step(double time_step)
{
    if (!std::isfinite(time_step) || !(time_step >= time_grid))
        throw RecheckError(fmt::format("time step {} s is not a finite step of at least 2^-50 s", time_step));
    int exponent = 0;
    std::frexp(time_step, &exponent);
    return std::ldexp(1.0, exponent - 1);
}

std::string column_name(std::size_t column)
{
    return column == pass_fail_column ? "pass-fail" : "pushout";
}

const std::vector<std::string>& echoed_names()
{
    static const std::vector<std::string> names = [] {
        std::vector<std::string> list;
        for (const auto& echo : echoes)
            list.push_back(echo.first);
        return list;
    }();
    return names;
}

const ConstraintDescription& constraint_of(const GroupDeck& deck, const PlannedProbe& probe)
{
    return deck.constraints.at(probe.constraint);
}

std::string probe_label(const GroupDeck& deck, const PlannedProbe& probe)
{
    const auto& table = deck.tables.at(probe.table);
    const auto& point = table.points.at(probe.point).point;
    auto label = fmt::format("{} {} {} {} point {} state {}", deck.cell, constraint_of(deck, probe).name, table.table,
                             point.name, point_text(point), state_label(state_of(deck, probe).name, probe.history));
    if (probe.reference)
        return label + " reference";
    return label + fmt::format(" {} v {} 3 ps", column_name(probe.column), probe.sign > 0 ? "+" : "-");
}

// ---------------------------------------------------------------------------
// group_deck
// ---------------------------------------------------------------------------
namespace {

const ConstraintDescription& named_constraint(const CellDescription& cell, const std::string& name)
{
    for (const auto& constraint : cell.constraints)
        if (constraint.name == name)
            return constraint;
    throw RecheckError(fmt::format("{}: the probe list names constraint '{}', which the cell does not have", cell.name,
                                   name));
}

// a reference and v + 3, v - 3 ps in both columns
std::size_t point_probes(const TablePlan& plan)
{
    return plan.states.size() * plan.histories.size() * 5;
}

// The parser names a bad line by its point index, which is the probe's
// place in the deck, so the error is given again with the probe's label.
std::vector<PointValues> read_echoes(const std::string& log, const std::string& deck_name,
                                     const std::vector<std::string>& measures, const std::vector<std::string>& labels)
{
    try {
        return parse_measurements(log, measures, labels.size());
    } catch (const MeasureError& error) {
        static const std::regex point(R"(^point (\d{1,9})\b)");
        const std::string what = error.what();
        std::smatch match;
        if (std::regex_search(what, match, point) && std::stoul(match[1]) < labels.size())
            throw RecheckError(fmt::format("{}: {}", labels[std::stoul(match[1])], what));
        throw RecheckError(fmt::format("{}: {}", deck_name, what));
    }
}

}  // namespace

std::size_t probe_count(const TablePlan& plan)
{
    return plan.points.size() * point_probes(plan);
}

std::vector<std::vector<TablePlan>> initial_condition_groups(const CellDescription& cell,
                                                             const std::vector<TablePlan>& plans)
{
    std::vector<std::map<std::string, int>> keys;
    std::vector<std::vector<TablePlan>> groups;
    auto place = [&](const TablePlan& plan, std::size_t state, const std::vector<std::string>& histories,
                     const std::map<std::string, int>& key) {
        auto found = std::find(keys.begin(), keys.end(), key);
        if (found == keys.end()) {
            keys.push_back(key);
            groups.emplace_back();
            found = keys.end() - 1;
        }
        auto& group = groups[static_cast<std::size_t>(found - keys.begin())];
        if (group.empty() || group.back().constraint != plan.constraint || group.back().table != plan.table ||
            group.back().histories != histories) {
            group.push_back(plan);
            group.back().states.clear();
            group.back().histories = histories;
        }
        group.back().states.push_back(state);
    };

    // A state whose .ic holds in one history only is split by history,
    // because an .ic line holds for every transient of its deck.
    for (const auto& plan : plans) {
        const auto& constraint = named_constraint(cell, plan.constraint);
        for (const auto s : plan.states) {
            const auto& state = constraint.states.at(s);
            const auto everywhere =
                !state.initial_condition.empty() &&
                std::all_of(plan.histories.begin(), plan.histories.end(),
                            [&](const auto& history) { return state.set_by_initial_condition(history); });
            if (state.initial_condition.empty() || everywhere) {
                place(plan, s, plan.histories, everywhere ? state.stored : std::map<std::string, int>{});
                continue;
            }
            for (const auto& history : plan.histories)
                place(plan, s, {history},
                      state.set_by_initial_condition(history) ? state.stored : std::map<std::string, int>{});
        }
    }
    return groups;
}

std::vector<std::vector<TablePlan>> probe_parts(const std::vector<TablePlan>& group, std::size_t probes)
{
    if (probes == 0)
        throw RecheckError("a deck must be allowed at least one probe");
    std::vector<std::vector<TablePlan>> parts(1);
    std::size_t held = 0;
    for (const auto& plan : group) {
        const auto each = point_probes(plan);
        for (const auto& value : plan.points) {
            if (held > 0 && held + each > probes) {
                parts.emplace_back();
                held = 0;
            }
            auto& part = parts.back();
            if (part.empty() || part.back().constraint != plan.constraint || part.back().table != plan.table ||
                part.back().states != plan.states || part.back().histories != plan.histories) {
                part.push_back(plan);
                part.back().points.clear();
            }
            part.back().points.push_back(value);
            held += each;
        }
    }
    if (parts.back().empty())
        parts.pop_back();
    return parts;
}

GroupDeck group_deck(const CellDescription& cell, const std::vector<TablePlan>& tables, const Corner& corner,
                     const SimulationSetting& setting, const std::vector<std::string>& ports)
{
    GroupDeck deck;
    deck.cell = cell.name;
    deck.tables = tables;
    const double time_unit = seconds_per_time_unit(corner);

    // constraints in the order the tables name them
    std::vector<std::size_t> constraint_index;
    for (const auto& table : tables) {
        const auto& constraint = named_constraint(cell, table.constraint);
        const auto found = std::find_if(deck.constraints.begin(), deck.constraints.end(),
                                        [&](const auto& held) { return held.name == constraint.name; });
        constraint_index.push_back(static_cast<std::size_t>(found - deck.constraints.begin()));
        if (found == deck.constraints.end())
            deck.constraints.push_back(constraint);
    }

    // probes
    for (std::size_t t = 0; t < tables.size(); ++t) {
        const auto& constraint = deck.constraints.at(constraint_index[t]);
        if (tables[t].states.empty())
            throw RecheckError(fmt::format("{} {} {}: no state probes this table", cell.name, constraint.name,
                                           tables[t].table));
        if (tables[t].histories.empty())
            throw RecheckError(fmt::format("{} {} {}: no history to probe the table in", cell.name, constraint.name,
                                           tables[t].table));
        for (std::size_t p = 0; p < tables[t].points.size(); ++p) {
            const auto& value = tables[t].points[p];
            for (const auto s : tables[t].states) {
                if (s >= constraint.states.size())
                    throw RecheckError(fmt::format("{} {}: no state {} in {} states", cell.name, constraint.name, s,
                                                   constraint.states.size()));
                const auto& state = constraint.states[s];
                if (state.table != tables[t].table)
                    throw RecheckError(fmt::format("{} {}: state '{}' probes {}, not {}", cell.name, constraint.name,
                                                   state.name, state.table, tables[t].table));
                const bool measured = state.outcome == "follow" || state.outcome == "pulse";
                for (const auto& history : tables[t].histories) {
                    auto add = [&](bool reference, std::size_t column, int sign, double offset) {
                        PlannedProbe probe;
                        probe.constraint = constraint_index[t];
                        probe.table = t;
                        probe.point = p;
                        probe.state = s;
                        probe.history = history;
                        probe.reference = reference;
                        probe.column = column;
                        probe.sign = sign;
                        probe.offset = offset;
                        probe.measured_delay = measured && !reference;
                        probe.schedule = schedule_probe(cell, constraint, state, history, corner, value.point.related,
                                                        value.point.constrained, offset);
                        deck.probes.push_back(std::move(probe));
                    };
                    add(true, pass_fail_column, 0,
                        reference_offset(constraint, state, corner, value.point.related, value.point.constrained));
                    for (const auto column : {pass_fail_column, pushout_column})
                        for (const int sign : {1, -1})
                            add(false, column, sign, value.values[column] * time_unit + sign * margin);
                }
            }
        }
    }
    if (deck.probes.empty())
        throw RecheckError(fmt::format("{}: nothing to recheck", cell.name));

    // one initial condition a deck
    std::string initial;
    for (std::size_t k = 0; k < deck.probes.size(); ++k) {
        const auto& state = state_of(deck, deck.probes[k]);
        const auto lines = initial_lines(state, deck.probes[k].history, setting.vdd);
        if (k > 0 && lines != initial) {
            const auto& first = deck.probes.front();
            throw RecheckError(fmt::format("{}: state '{}' of {} and '{}' of {} set different initial conditions, "
                                           "so they need decks of their own",
                                           cell.name, state_of(deck, first).name, constraint_of(deck, first).name,
                                           state.name, constraint_of(deck, deck.probes[k]).name));
        }
        initial = lines;
    }

    // Placed at E before the run, so that a stimulus that cannot be built
    // stops here rather than in ngspice.
    std::vector<Placement> fixed;
    for (const auto& probe : deck.probes) {
        try {
            fixed.push_back(place(probe.schedule, first_estimate, setting.vdd));
        } catch (const std::exception& error) {
            throw RecheckError(fmt::format("{}: {}", probe_label(deck, probe), error.what()));
        }
    }

    // Every probe drives every input, so the sources of the first probe
    // serve the deck, and each probe reshapes all of them.
    std::string sources;
    std::set<std::string> driven;
    for (const auto& source : fixed.front().sources) {
        sources += fmt::format("V{} {} 0 {}\n", source.pin(), source.pin(), source.source_text());
        driven.insert(source.pin());
    }
    for (std::size_t k = 0; k < fixed.size(); ++k) {
        std::set<std::string> pins;
        for (const auto& source : fixed[k].sources)
            pins.insert(source.pin());
        if (pins != driven)
            throw RecheckError(fmt::format("{}: the probe drives other inputs than the deck's first probe",
                                           probe_label(deck, deck.probes[k])));
    }

    // declarations
    std::string control;
    for (const auto& name : scalars)
        control += fmt::format("let {} = 0\n", name);
    std::set<std::string> vectors;
    for (const auto& placement : fixed)
        for (const auto& source : placement.sources)
            vectors.insert(fmt::format("let {} = vector({})\n", pin_vector(source.pin(), 2 * source.points().size()),
                                       2 * source.points().size()));
    for (const auto& line : vectors)
        control += line;
    const auto slots = stored_slots(deck);
    for (std::size_t slot = 0; slot < slots; ++slot)
        control += fmt::format("let {} = 0\n", stored_vector(slot));

    // Only the nodes that a meas reads are kept: every constraint's output
    // and every state's stored nodes. The list holds for every tran of the
    // deck.
    std::set<std::string> kept;
    for (const auto& probe : deck.probes) {
        kept.insert(fmt::format("v({})", constraint_of(deck, probe).output));
        for (const auto& [node, level] : state_of(deck, probe).stored) {
            (void)level;
            kept.insert(fmt::format("v({}{})", dut_prefix, node));
        }
    }
    control += "save";
    for (const auto& name : kept)
        control += " " + name;
    control += "\n";

    // probes
    // $& prints six digits, so the stop time reaches tran off the grid,
    // within 0.05 ps at 10 ns.
    const double step = transient_step(setting.time_step);
    for (std::size_t k = 0; k < deck.probes.size(); ++k) {
        const auto& probe = deck.probes[k];
        control += fmt::format("\n* probe {}: {}\n", k, probe_label(deck, probe));
        control += placement_lines(probe, fixed[k]);
        control += fmt::format("tran {:.17g} $&rk_tend\n", step);
        control += measure_lines(deck, probe, setting.vdd, step);
        control += echo_line(k, slots);
        if (probe.reference && state_of(deck, probe).outcome != "stand")
            control += fmt::format("let rk_dref = rk_delay\nif rk_dref le 0\nlet rk_dref = {}\nend\n",
                                   spice_number(first_estimate));
        control += "destroy all\n";
    }

    std::string names;
    for (const auto& constraint : deck.constraints)
        names += (names.empty() ? "" : ", ") + constraint.name;
    const auto title = fmt::format("nodelle constraint recheck {}", cell.name);
    auto fields = deck_fields(cell, corner, setting, ports, title);
    fields["sources"] = sources;
    fields["loads"] = output_loads(cell, output_load) + initial;
    fields["probes"] = control;
    deck.job.name = title;
    deck.job.cell = cell.name;
    deck.job.arc = names;
    deck.job.deck = render(read_text(setting.decks + "/recheck.sp"), fields, "recheck.sp");
    deck.job.measures = echoed_names();
    for (std::size_t slot = 0; slot < slots; ++slot)
        deck.job.measures.push_back(stored_name(slot));
    deck.job.points = deck.probes.size();

    // the echoes are read in the run, so that a bad line names its probe
    std::vector<std::string> labels;
    for (const auto& probe : deck.probes)
        labels.push_back(probe_label(deck, probe));
    deck.job.accept = [labels, name = deck.job.name, measures = deck.job.measures](const std::string& log) {
        read_echoes(log, name, measures, labels);
    };
    return deck;
}

// ---------------------------------------------------------------------------
// reading
// ---------------------------------------------------------------------------
std::vector<ProbeOutcome> read_group(const GroupDeck& deck, const JobResult& result, double vdd)
{
    if (result.log.empty())
        throw RecheckError(fmt::format("{}: the run returned no log", deck.job.name));
    return read_group_log(deck, result.log, vdd);
}

std::vector<ProbeOutcome> read_group_log(const GroupDeck& deck, const std::string& log, double vdd)
{
    std::vector<std::string> labels;
    for (const auto& probe : deck.probes)
        labels.push_back(probe_label(deck, probe));
    const auto points = read_echoes(log, deck.job.name, deck.job.measures, labels);

    std::vector<ProbeOutcome> outcomes;
    std::optional<double> reference_delay;
    for (std::size_t k = 0; k < deck.probes.size(); ++k) {
        const auto& probe = deck.probes[k];
        const auto& state = state_of(deck, probe);
        const auto& label = labels[k];
        auto value = [&](const std::string& name) {
            const auto found = points[k].find(name);
            if (found == points[k].end())
                throw RecheckError(fmt::format("{}: no {} echoed", label, name));
            return found->second;
        };

        ProbeOutcome outcome;
        outcome.reading.final = value("final");
        outcome.reading.top = value("top");
        outcome.reading.bottom = value("bottom");
        outcome.reading.delay = present(value("delay"));
        outcome.reading.peak = present(value("peak"));
        outcome.reading.gap = present(value("gap"));
        outcome.reading.low = present(value("low"));
        outcome.delay = value("p");
        if (state.outcome == "pulse" && !outcome.reading.peak)
            throw RecheckError(fmt::format("{}: no peak was measured", label));

        // the deck's placement against the schedule's
        if (probe.reference)
            reference_delay.reset();
        const double expected = probe.measured_delay ? reference_delay.value_or(first_estimate) : first_estimate;
        if (!near(outcome.delay, expected, 1e-5))
            throw RecheckError(fmt::format("{}: placed with P = {} s, not {} s", label, outcome.delay, expected));
        Placement placement;
        try {
            placement = place(probe.schedule, outcome.delay, vdd);
        } catch (const std::exception& error) {
            throw RecheckError(fmt::format("{}: {}", label, error.what()));
        }
        if (!near(value("tr"), placement.related, 1e-5))
            throw RecheckError(fmt::format("{}: the deck placed the related edge at {} s, the schedule at {} s", label,
                                           value("tr"), placement.related));
        if (probe.schedule.level_check)
            check_start_levels(deck, probe, points[k], label, vdd);

        const int old_level = state.start.at(constraint_of(deck, probe).output);
        if (probe.reference) {
            outcome.reference_delay = outcome.reading.delay;
            outcome.verdict = judge(state.outcome, outcome.reading, old_level, vdd, outcome.reading.delay);
            const bool measured = state.outcome != "stand";
            if (!outcome.verdict.pass_fail || !outcome.verdict.pushout ||
                (measured && !(outcome.reading.delay && *outcome.reading.delay > 0.0)))
                throw RecheckError(fmt::format(
                    "{}: the reference probe at {:.3f} ps fails (final {} V, extremes {} and {} V, delay {})", label,
                    probe.offset * 1e12, outcome.reading.final, outcome.reading.top, outcome.reading.bottom,
                    outcome.reading.delay ? fmt::format("{:.3f} ps", *outcome.reading.delay * 1e12)
                                          : std::string("none")));
            if (measured)
                reference_delay = outcome.reading.delay;
        } else {
            outcome.reference_delay = reference_delay;
            outcome.verdict = judge(state.outcome, outcome.reading, old_level, vdd, reference_delay);
        }
        outcomes.push_back(outcome);
    }
    return outcomes;
}

// ---------------------------------------------------------------------------
// judging
// ---------------------------------------------------------------------------
namespace {

// One state and history at one point: v + 3 and v - 3 ps by column
struct Side {
    std::size_t state = 0;
    std::string history;
    std::size_t order = 0;             // place of the history in the description
    std::string label;
    std::optional<bool> plus[2];
    std::optional<bool> minus[2];
    std::optional<double> reference_delay;
};

// One table point of a constraint, gathered over every deck that probes it
struct PointCheck {
    const GroupDeck* deck = nullptr;
    const ConstraintDescription* constraint = nullptr;
    std::string table;
    PointValue value;
    std::vector<Side> sides;
};

using PointKey = std::tuple<std::string, std::string, std::string, double, double>;

}  // namespace

GroupResult judge_decks(const std::vector<GroupDeck>& decks, const std::vector<std::vector<ProbeOutcome>>& outcomes,
                        double time_unit)
{
    if (outcomes.size() != decks.size())
        throw RecheckError(fmt::format("{} outcome lists for {} decks", outcomes.size(), decks.size()));

    // every probe to its point and side
    std::vector<PointCheck> checks;
    std::map<PointKey, std::size_t> places;
    for (std::size_t d = 0; d < decks.size(); ++d) {
        const auto& deck = decks[d];
        if (outcomes[d].size() != deck.probes.size())
            throw RecheckError(fmt::format("{}: {} outcomes for {} probes", deck.job.name, outcomes[d].size(),
                                           deck.probes.size()));
        for (std::size_t k = 0; k < deck.probes.size(); ++k) {
            const auto& probe = deck.probes[k];
            const auto& constraint = constraint_of(deck, probe);
            const auto& table = deck.tables.at(probe.table);
            const auto& value = table.points.at(probe.point);
            const PointKey key{constraint.name, table.table, value.point.name, value.point.related,
                               value.point.constrained};
            auto place = places.find(key);
            if (place == places.end()) {
                place = places.emplace(key, checks.size()).first;
                PointCheck added;
                added.deck = &deck;
                added.constraint = &constraint;
                added.table = table.table;
                added.value = value;
                checks.push_back(added);
            }
            auto& check = checks[place->second];
            auto side = std::find_if(check.sides.begin(), check.sides.end(), [&](const Side& side) {
                return side.state == probe.state && side.history == probe.history;
            });
            if (side == check.sides.end()) {
                const auto& histories = constraint.histories;
                Side added;
                added.state = probe.state;
                added.history = probe.history;
                added.order = static_cast<std::size_t>(std::find(histories.begin(), histories.end(), probe.history) -
                                                       histories.begin());
                added.label = state_label(constraint.states.at(probe.state).name, probe.history);
                check.sides.push_back(added);
                side = check.sides.end() - 1;
            }
            const auto& verdict = outcomes[d][k].verdict;
            if (probe.reference) {
                side->reference_delay = outcomes[d][k].reference_delay;
                continue;
            }
            const bool pass = probe.column == pass_fail_column ? verdict.pass_fail : verdict.pushout;
            (probe.sign > 0 ? side->plus : side->minus)[probe.column] = pass;
        }
    }

    // every column of every point over its states and histories
    GroupResult result;
    for (auto& check : checks) {
        const auto& deck = *check.deck;
        const auto& constraint = *check.constraint;
        const auto& point = check.value.point;
        std::sort(check.sides.begin(), check.sides.end(), [](const Side& a, const Side& b) {
            return std::tie(a.state, a.order, a.history) < std::tie(b.state, b.order, b.history);
        });
        for (const auto column : {pass_fail_column, pushout_column}) {
            const double v = check.value.values[column] * time_unit;
            std::vector<bool> plus;
            std::vector<bool> minus;
            std::vector<std::string> rows;
            for (const auto& side : check.sides) {
                if (!side.plus[column] || !side.minus[column])
                    throw RecheckError(fmt::format("{} {} {} state {}: a probe is missing", deck.cell,
                                                   constraint.name, check.table, side.label));
                plus.push_back(*side.plus[column]);
                minus.push_back(*side.minus[column]);
                rows.push_back(fmt::format(
                    "| {} | {} | {} | {:.6g} | {} | {} | {} | {} | {} | {} | {} |", constraint.name, check.table,
                    point.name, point.related,
                    point.one_axis ? std::string("-") : fmt::format("{:.6g}", point.constrained), column_name(column),
                    picoseconds(v), side.label,
                    side.reference_delay ? picoseconds(*side.reference_delay) : std::string("-"),
                    verdict_text(*side.plus[column]), verdict_text(*side.minus[column])));
            }

            const bool held = holds(plus, minus);
            for (const auto& row : rows)
                result.rows += row + fmt::format(" {} |\n", held ? "holds" : "miss");
            if (held)
                continue;
            ++result.misses[{constraint.name, check.table}];
            const auto name = fmt::format("{} {} {} {} {} point {}: v = {} ps", deck.cell, constraint.name,
                                          check.table, column_name(column), point.name, point_text(point),
                                          picoseconds(v));
            std::string every_side;
            for (std::size_t i = 0; i < check.sides.size(); ++i) {
                if (!plus[i])
                    result.miss_lines.push_back(
                        fmt::format("{}, v + 3 ps fails in state {}", name, check.sides[i].label));
                every_side += fmt::format("{}{}", i ? ", " : "", check.sides[i].label);
            }
            if (std::all_of(minus.begin(), minus.end(), [](bool pass) { return pass; }))
                result.miss_lines.push_back(fmt::format("{}, v - 3 ps passes in every state{} ({})", name,
                                                        constraint.pulse_width() ? "" : " and history",
                                                        every_side));
        }
    }
    return result;
}

}  // namespace nodelle::recheck
