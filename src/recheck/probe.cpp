// ---------------------------------------------------------------------------
// probe.cpp  recheck probe stimulus and judges
// ---------------------------------------------------------------------------
#include "recheck/probe.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "corner/units.h"

namespace nodelle::recheck {

namespace {

// judge thresholds, shares of vdd
constexpr double settle_share   = 0.10;
constexpr double glitch_share   = 0.50;
constexpr double pushout_glitch = 0.10;
constexpr double pulse_share    = 0.90;
constexpr double delay_ratio    = 1.10;
constexpr double start_share    = 0.10;   // a level read before the searched edge

double crossing_time(const std::vector<std::pair<double, double>>& points)
{
    for (std::size_t k = 0; k + 1 < points.size(); ++k) {
        const auto& [t0, s0] = points[k];
        const auto& [t1, s1] = points[k + 1];
        if (s0 == 0.5)
            return t0;
        if ((s0 - 0.5) * (s1 - 0.5) < 0.0 || s1 == 0.5)
            return t0 + (0.5 - s0) / (s1 - s0) * (t1 - t0);
    }
    throw RecheckError("an input edge never crosses half its swing");
}

EdgeShape straight_edge(double ramp, bool rising)
{
    EdgeShape shape;
    shape.points = {{0.0, rising ? 0.0 : 1.0}, {ramp, rising ? 1.0 : 0.0}};
    shape.ramp = ramp;
    shape.half = ramp / 2;
    return shape;
}

// The runt rule holds for straight ramps only, so a driver waveform that
// bends is refused rather than straightened.
double straight_ramp(const Corner& corner, double slew, const std::string& where)
{
    const auto rising = edge_shape(corner, slew, true);
    const auto falling = edge_shape(corner, slew, false);
    for (const auto* shape : {&rising, &falling}) {
        const bool rises = shape == &rising;
        for (const auto& [time, share] : shape->points) {
            const double expected = rises ? time / shape->ramp : 1.0 - time / shape->ramp;
            if (std::fabs(share - expected) > 1e-6)
                throw RecheckError(fmt::format("{}: the {} edge at slew {} ns is not a straight ramp", where,
                                               rises ? "rising" : "falling", slew));
        }
    }
    if (std::fabs(rising.ramp - falling.ramp) > 1e-9 * rising.ramp)
        throw RecheckError(fmt::format("{}: rising and falling ramps at slew {} ns differ ({} and {} s)", where,
                                       slew, rising.ramp, falling.ramp));
    return rising.ramp;
}

}  // namespace

Affine operator+(Affine a, Affine b)
{
    return {a.constant + b.constant, a.per_delay + b.per_delay, a.per_settled + b.per_settled};
}
Affine operator-(Affine a, Affine b)
{
    return {a.constant - b.constant, a.per_delay - b.per_delay, a.per_settled - b.per_settled};
}
Affine operator+(Affine a, double b) { return {a.constant + b, a.per_delay, a.per_settled}; }
Affine operator-(Affine a, double b) { return {a.constant - b, a.per_delay, a.per_settled}; }

EdgeShape edge_shape(const Corner& corner, double slew, bool rising)
{
    EdgeShape shape;
    shape.points = input_edge(corner, slew, rising);
    const double time_unit = seconds_per_time_unit(corner);
    for (auto& point : shape.points)
        point.first *= time_unit;
    if (shape.points.size() < 2 || !(shape.points.back().first > 0.0))
        throw RecheckError(fmt::format("slew {} gives an edge of no length", slew));

    // two grid steps apart, so that the deck's rounding keeps the times increasing
    for (std::size_t k = 1; k < shape.points.size(); ++k)
        if (!(shape.points[k].first - shape.points[k - 1].first >= 2 * time_grid))
            throw RecheckError(fmt::format("slew {} gives edge points {} s apart, closer than the deck's time grid",
                                           slew, shape.points[k].first - shape.points[k - 1].first));
    shape.ramp = shape.points.back().first;
    shape.half = crossing_time(shape.points);
    return shape;
}

PulseEdges pulse_edges(double ramp, double width, bool opening_rises)
{
    if (!std::isfinite(width) || !(width > 0.0))
        throw RecheckError(fmt::format("a pulse width of {} ps is not positive", width * 1e12));
    if (!std::isfinite(ramp) || !(ramp >= 4 * time_grid))
        throw RecheckError(fmt::format("a pulse ramp of {} s is shorter than four time grid steps", ramp));

    PulseEdges pulse;
    pulse.opening_start = -width - ramp / 2;
    if (width - ramp >= 2 * time_grid) {
        pulse.opening = straight_edge(ramp, opening_rises);
        pulse.closing = straight_edge(ramp, !opening_rises);
        pulse.closing_start = -ramp / 2;
        return pulse;
    }

    // A top shorter than two grid steps could vanish in the deck's rounding,
    // so a pulse within that of its ramp keeps its full edges and joins them.
    pulse.joined = true;
    if (width >= ramp) {
        pulse.opening = straight_edge(ramp, opening_rises);
        pulse.closing = straight_edge(ramp, !opening_rises);
        pulse.closing_start = pulse.opening_start + ramp + time_grid;
        return pulse;
    }

    // runt
    const double rise = (ramp + width) / 2;
    const double fall = rise - time_grid;
    pulse.reach = 0.5 + width / (2 * ramp);
    pulse.opening.points = {{0.0, opening_rises ? 0.0 : 1.0}, {rise, opening_rises ? 1.0 : 0.0}};
    pulse.opening.ramp = rise;
    pulse.opening.half = ramp / 2;
    pulse.closing.points = {{0.0, opening_rises ? 1.0 : 0.0}, {fall, opening_rises ? 0.0 : 1.0}};
    pulse.closing.ramp = fall;
    pulse.closing.half = fall * width / (ramp + width);
    pulse.closing_start = pulse.opening_start + rise + time_grid;
    return pulse;
}

// ---------------------------------------------------------------------------
// placement
// ---------------------------------------------------------------------------
std::string state_label(const std::string& state, const std::string& history)
{
    if (history == history_none)
        return fmt::format("'{}'", state);
    return fmt::format("'{}' ({})", state, history);
}

Schedule schedule_probe(const CellDescription& cell, const ConstraintDescription& constraint,
                        const ConstraintState& state, const std::string& history, const Corner& corner,
                        double related_slew, double constrained_slew, double offset)
{
    const auto where = fmt::format("{} {} {}", cell.name, constraint.name, state_label(state.name, history));
    const bool setup = constraint.setup();
    const bool related_rises = constraint.related_rises(state);
    const bool data_rises = state.data_rises();
    const Affine delay{0.0, 1.0};

    if (constraint.pulse_width() ? history != history_none : history != history_held && history != history_changed)
        throw RecheckError(fmt::format("{}: history '{}' does not fit a {}", where, history, constraint.timing_type));
    const bool changed = history == history_changed;

    Schedule schedule;
    for (const auto& input : cell.inputs()) {
        const auto level = state.start.find(input);
        if (level == state.start.end())
            throw RecheckError(fmt::format("{}: no start level for {}", where, input));
        schedule.initial[input] = level->second;
    }
    // the changed history starts the constrained pin at its new level
    if (changed)
        schedule.initial[constraint.pin] = 1 - schedule.initial[constraint.pin];

    // prelude
    auto levels = schedule.initial;
    Affine at{first_edge, 0.0};
    const auto prelude = state.prelude_in(history);
    for (const auto& edge : prelude) {
        if (!constraint.pulse_width() && edge.pin == constraint.pin)
            throw RecheckError(fmt::format("{}: a prelude cannot move the constrained pin {}", where, edge.pin));
        if (!levels.count(edge.pin) || levels[edge.pin] == edge.to)
            throw RecheckError(fmt::format("{}: prelude edge of {} to {} leaves no level", where, edge.pin, edge.to));
        auto shape = edge_shape(corner, cell.side_slew, edge.to == 1);
        const double ramp = shape.ramp;
        schedule.edges.push_back({edge.pin, edge.to, std::move(shape), at, false});
        at = at + ramp + edge_gap + delay;
        levels[edge.pin] = edge.to;
    }
    if (levels != schedule.initial)
        throw RecheckError(fmt::format("{}: the prelude does not return every input to its start level", where));
    schedule.window_start = prelude.empty() ? Affine{first_edge, 0.0} : at;

    // pulse width window
    if (constraint.pulse_width()) {
        if (related_slew != constrained_slew)
            throw RecheckError(fmt::format("{}: a pulse width has one slew, not {} and {} ns", where, related_slew,
                                           constrained_slew));
        if (state.delay_from != "opening" && state.delay_from != "closing" && state.outcome != "stand")
            throw RecheckError(fmt::format("{}: delay_from '{}' is not opening or closing", where, state.delay_from));
        if (constraint.return_after > 0.0)
            throw RecheckError(fmt::format("{}: a pulse width takes no return_after", where));
        const auto& pin = constraint.pin;
        const int level = schedule.initial.at(pin);
        if (level != (data_rises ? 0 : 1))
            throw RecheckError(fmt::format("{}: {} starts at {} before a {} pulse", where, pin, level,
                                           data_rises ? "high" : "low"));
        const double ramp = straight_ramp(corner, related_slew, where);
        PulseEdges pulse;
        try {
            pulse = pulse_edges(ramp, offset, data_rises);
        } catch (const RecheckError& error) {
            throw RecheckError(fmt::format("{}: {}", where, error.what()));
        }

        const auto opening = schedule.edges.size();
        schedule.edges.push_back({pin, 1 - level, pulse.opening, {pulse.opening_start, 0.0}, true, pulse.reach});
        schedule.related = schedule.edges.size();
        schedule.edges.push_back({pin, level, pulse.closing, {pulse.closing_start, 0.0}, true, 1.0, pulse.joined});
        if (constraint.returns(state)) {
            auto back = straight_edge(ramp, data_rises);
            const Affine middle = Affine{ramp + edge_gap, 0.0} + delay;
            schedule.related_return = schedule.edges.size();
            schedule.edges.push_back({pin, 1 - level, back, middle - back.half, true});
        }
        schedule.trigger = state.delay_from == "opening" ? opening : schedule.related;
        schedule.fall = data_rises ? std::optional<std::size_t>(schedule.related) : schedule.related_return;
        schedule.judged_from = Affine{};
        return schedule;
    }

    // setup and hold window
    const int data_old = state.start.at(constraint.pin);
    const int related_old = state.start.at(constraint.related_pin);
    const auto related = edge_shape(corner, related_slew, related_rises);
    const auto probed = edge_shape(corner, constrained_slew, data_rises);
    const auto back = edge_shape(corner, constrained_slew, !data_rises);
    const double related_ramp = related.ramp;
    const double related_half = related.half;
    const double probed_ramp = probed.ramp;
    const double probed_half = probed.half;

    const double probed_start = setup ? -offset - probed_half : offset - probed_half;
    const double related_start = -related_half;
    const double earlier_start = std::min(probed_start, related_start);

    // The old-value edge ends P + 100 ps before the related and the probed
    // edge start, because an old-value edge placed from the related 50% alone
    // had not reached Q on dlxtn_2 when a 1.5 ns related edge began, and the
    // excursion measured from that start saw Q still moving. P is at least
    // the first estimate here: dlclkp_2's latch node, behind its keeper, was
    // still at 55% of VDD 235 ps after GATE fell.
    if (changed) {
        schedule.old_value = schedule.edges.size();
        const double end = earlier_start - edge_gap;
        schedule.edges.push_back(
            {constraint.pin, data_old, back, Affine{end - back.ramp, 0.0} - Affine{0.0, 0.0, 1.0}, true});
    }
    const std::size_t probed_index = schedule.edges.size();
    schedule.edges.push_back({constraint.pin, 1 - data_old, probed, {probed_start, 0.0}, true});

    // a setup's return edge keeps the same guard after the related and the probed edge
    if (setup) {
        const double clear = edge_gap + back.half;
        const double middle = std::max({probed_ramp + edge_gap, -offset + (probed_ramp - probed_half) + clear,
                                        (related_ramp - related_half) + clear});
        schedule.edges.push_back({constraint.pin, data_old, back, Affine{middle - back.half, 0.0} + delay, true});
    }

    schedule.related = schedule.edges.size();
    schedule.edges.push_back({constraint.related_pin, 1 - related_old, related, {related_start, 0.0}, true});

    // The related pin returns P + 100 ps after its ramp, or return_after
    // after the ramp ends where the description sets it. A clock gate's CLK
    // stays high 2 ns, so that a late but full GCLK pulse is not cut short.
    if (constraint.returns(state)) {
        const auto returning = edge_shape(corner, related_slew, !related_rises);
        const Affine start =
            constraint.return_after > 0.0
                ? Affine{related_start + related_ramp + constraint.return_after * return_unit, 0.0}
                : Affine{related_ramp + edge_gap - returning.half, 0.0} + delay;
        schedule.related_return = schedule.edges.size();
        schedule.edges.push_back({constraint.related_pin, related_old, returning, start, true});
    }
    schedule.trigger = state.delay_from == constraint.pin ? probed_index : schedule.related;
    schedule.fall = schedule.related_return;
    schedule.judged_from = schedule.edges[schedule.related].start;
    schedule.level_check = Affine{earlier_start, 0.0};
    return schedule;
}

double reference_offset(const ConstraintDescription& constraint, const ConstraintState& state,
                        const Corner& corner, double related_slew, double constrained_slew)
{
    const auto probed = edge_shape(corner, constrained_slew, state.data_rises());
    const auto related = edge_shape(corner, related_slew, constraint.related_rises(state));
    return std::max(reference_floor, probed.ramp + related.half + first_estimate + edge_gap);
}

double window_lead(const Schedule& schedule, double delay)
{
    std::optional<double> lead;
    for (const auto& edge : schedule.edges)
        if (edge.window && (!lead || -edge.start.at(delay) > *lead))
            lead = -edge.start.at(delay);
    if (!lead)
        throw RecheckError("a probe window has no edges");
    return *lead;
}

double window_last_end(const Schedule& schedule, double delay)
{
    std::optional<double> last;
    for (const auto& edge : schedule.edges)
        if (edge.window && (!last || edge.start.at(delay) + edge.shape.ramp > *last))
            last = edge.start.at(delay) + edge.shape.ramp;
    if (!last)
        throw RecheckError("a probe window has no edges");
    return *last;
}

Placement place(const Schedule& schedule, double delay, double vdd)
{
    Placement placement;
    placement.related = schedule.window_start.at(delay) + window_lead(schedule, delay);
    for (std::size_t k = 0; k < schedule.edges.size(); ++k) {
        const auto& edge = schedule.edges[k];
        if (!edge.joined) {
            placement.starts.push_back(edge.window ? placement.related + edge.start.at(delay) : edge.start.at(delay));
            continue;
        }
        std::optional<std::size_t> previous;
        for (std::size_t j = 0; j < k; ++j)
            if (schedule.edges[j].pin == edge.pin)
                previous = j;
        if (!previous)
            throw RecheckError(fmt::format("pin {}: a joined edge follows no edge", edge.pin));
        placement.starts.push_back(placement.starts[*previous] + schedule.edges[*previous].shape.ramp + time_grid);
    }
    placement.end = placement.related + window_last_end(schedule, delay) + delay + end_gap;

    placement.related_start = placement.starts.at(schedule.related);
    placement.trigger_start = placement.starts.at(schedule.trigger);
    placement.trigger = placement.trigger_start + schedule.edges.at(schedule.trigger).shape.half;
    if (schedule.fall)
        placement.fall_start = placement.starts.at(*schedule.fall);
    placement.judged_from = placement.related + schedule.judged_from.at(delay);
    if (schedule.level_check)
        placement.level_check = placement.related + schedule.level_check->at(delay);

    for (const auto& [pin, level] : schedule.initial) {
        Pwl source(pin, level * vdd);
        for (std::size_t k = 0; k < schedule.edges.size(); ++k) {
            const auto& edge = schedule.edges[k];
            if (edge.pin != pin)
                continue;
            const double from = source.level();
            source.add_edge(placement.starts[k], edge.shape.points, from, from + edge.reach * (edge.to * vdd - from));
        }
        placement.sources.push_back(std::move(source));
    }
    return placement;
}

// ---------------------------------------------------------------------------
// judges
// ---------------------------------------------------------------------------
Verdict judge(const std::string& outcome, const Reading& reading, int old_level, double vdd,
              std::optional<double> reference_delay)
{
    const double old_rail = old_level * vdd;
    const bool in_time = reading.delay && reference_delay && *reading.delay <= delay_ratio * *reference_delay;

    Verdict verdict;
    if (outcome == "follow") {
        const double new_rail = (1 - old_level) * vdd;
        verdict.pass_fail = std::fabs(reading.final - new_rail) <= settle_share * vdd;
        verdict.pushout = verdict.pass_fail && in_time;
    } else if (outcome == "stand") {
        const double excursion = std::max(std::fabs(reading.top - old_rail), std::fabs(reading.bottom - old_rail));
        verdict.pass_fail = std::fabs(reading.final - old_rail) <= settle_share * vdd && excursion < glitch_share * vdd;
        verdict.pushout = verdict.pass_fail && excursion < pushout_glitch * vdd;
    } else if (outcome == "pulse") {
        // a 90% crossing after the fall has started needs no hold
        const double high = pulse_share * vdd;
        const bool peaked = reading.peak && *reading.peak >= high;
        const bool held = reading.gap && (*reading.gap <= 0.0 || (reading.low && *reading.low >= high));
        verdict.pass_fail = peaked && held;
        verdict.pushout = verdict.pass_fail && in_time;
    } else {
        throw RecheckError(fmt::format("outcome '{}' is not follow, stand or pulse", outcome));
    }
    return verdict;
}

bool at_start_level(double volts, int level, double vdd)
{
    return std::fabs(volts - level * vdd) <= start_share * vdd;
}

bool holds(const std::vector<bool>& plus_passes, const std::vector<bool>& minus_passes)
{
    if (plus_passes.empty() || plus_passes.size() != minus_passes.size())
        throw RecheckError(fmt::format("{} states and histories at v + 3 ps against {} at v - 3 ps", plus_passes.size(),
                                       minus_passes.size()));
    const bool plus = std::all_of(plus_passes.begin(), plus_passes.end(), [](bool pass) { return pass; });
    const bool minus = std::any_of(minus_passes.begin(), minus_passes.end(), [](bool pass) { return !pass; });
    return plus && minus;
}

}  // namespace nodelle::recheck
