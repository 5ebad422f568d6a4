// ---------------------------------------------------------------------------
// layout.cpp  edge placement of a constraint probe
// ---------------------------------------------------------------------------
#include "constraints/layout.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "corner/units.h"

namespace nodelle::constraints {

EdgeShape edge_shape(const Corner& corner, double slew, bool rising)
{
    const double unit = seconds_per_time_unit(corner);
    EdgeShape shape;
    for (const auto& [time, share] : input_edge(corner, slew, rising))
        shape.points.emplace_back(time * unit, share);
    if (shape.points.size() < 2)
        throw DescriptionError(fmt::format("an input edge of slew {} has fewer than two points", slew));

    // progress along the swing, whichever the direction
    const double first = shape.points.front().second;
    const double span = shape.points.back().second - first;
    shape.ramp = shape.points.back().first;
    for (std::size_t k = 1; k < shape.points.size(); ++k) {
        const double before = (shape.points[k - 1].second - first) / span;
        const double after = (shape.points[k].second - first) / span;
        if (before <= 0.5 && after >= 0.5 && after > before) {
            const double t0 = shape.points[k - 1].first;
            const double t1 = shape.points[k].first;
            shape.half = t0 + (0.5 - before) / (after - before) * (t1 - t0);
            return shape;
        }
    }
    throw DescriptionError(fmt::format("an input edge of slew {} never passes half its swing", slew));
}

double Term::at(double offset_value, double placement_value) const
{
    const double used = settled ? std::max(placement_value, delay_estimate) : placement_value;
    return constant + offset * offset_value + placement * used;
}

double PlacedEdge::at(double offset_value, double placement_value) const
{
    double value = middle.front().at(offset_value, placement_value);
    for (const auto& term : middle)
        value = earliest ? std::min(value, term.at(offset_value, placement_value))
                         : std::max(value, term.at(offset_value, placement_value));
    return value;
}

ProbeLayout make_layout(const CellDescription& cell, const ConstraintDescription& constraint,
                        const ConstraintState& state, const Corner& corner, double related_slew,
                        double constrained_slew, const std::string& history)
{
    ProbeLayout layout;
    const bool setup = constraint.setup();
    const bool data_rises = state.data_rises();
    const bool related_rises = constraint.related_rises(state);

    if (constraint.pulse_width() ? history != history_none
                                 : history != history_held && history != history_changed)
        throw DescriptionError(fmt::format("{} {} '{}': history '{}' does not fit a {}", cell.name, constraint.name,
                                           state.name, history, constraint.timing_type));
    const bool changed = history == history_changed;

    for (const auto& input : cell.inputs())
        layout.initial[input] = state.start.at(input);
    if (changed)
        layout.initial[constraint.pin] = data_rises ? 1 : 0;

    // prelude, from time 0
    double start = first_start;
    int count = 0;
    for (const auto& edge : state.prelude_in(history)) {
        if (edge.pin == constraint.pin && !constraint.pulse_width())
            throw DescriptionError(fmt::format("{} {} '{}': a prelude may not move the constrained pin", cell.name,
                                               constraint.name, state.name));
        const auto shape = edge_shape(corner, cell.side_slew, edge.to == 1);
        layout.edges.push_back(
            {edge.pin, edge.to == 1, {{start + shape.half, 0.0, double(count)}}, false, shape, false});
        start += shape.ramp + edge_gap;
        ++count;
    }
    layout.window_start = {start, 0.0, double(count)};

    // the window, relative to the related 50% crossing
    const auto related = edge_shape(corner, related_slew, related_rises);
    const auto probed = edge_shape(corner, constrained_slew, data_rises);
    const auto undo = edge_shape(corner, constrained_slew, !data_rises);
    layout.related_half = related.half;
    layout.reference_offset =
        std::max(minimum_reference, probed.ramp + related.half + delay_estimate + edge_gap);

    // The unsearched data edges keep P + 100 ps clear of the related and the
    // probed ramps: a setup's return edge starts that long after both end,
    // and the changed history's old-value edge ends that long before both
    // start, so that the output has answered the old value before a slow
    // related edge begins to close the cell.
    const auto& pin = constraint.pin;
    const double sign = setup ? -1.0 : 1.0;   // the probed 50% is t_r + sign * o

    // a pulse opens at t_r - w and closes at t_r, with edges in time order
    if (constraint.pulse_width()) {
        for (const auto* shape : {&related, &probed})
            for (const auto& [time, share] : shape->points)
                if (std::fabs(share - (shape->points.front().second +
                                       (shape->points.back().second - shape->points.front().second) * time /
                                           shape->ramp)) > 1e-6)
                    throw DescriptionError(fmt::format("{} {}: a pulse is built from linear ramps, and the edge of "
                                                       "slew {} is not one",
                                                       cell.name, constraint.name, related_slew));
        layout.pulse = true;
        layout.probed_edge = layout.edges.size();
        layout.edges.push_back({pin, data_rises, {{0.0, -1.0, 0.0}}, false, probed, true});
        layout.related_edge = layout.edges.size();
        layout.edges.push_back({pin, related_rises, {{}}, false, related, true});
        layout.related_return = layout.edges.size();
        if (constraint.returns(state)) {
            const auto back = edge_shape(corner, related_slew, !related_rises);
            layout.edges.push_back(
                {pin, !related_rises, {{related.ramp + edge_gap, 0.0, 1.0}}, false, back, true});
        }
        layout.old_value = layout.edges.size();
        return layout;
    }

    layout.related_edge = layout.edges.size();
    layout.edges.push_back({constraint.related_pin, related_rises, {{}}, false, related, true});

    // The old value's edge, changed history only. P is at least the first
    // estimate here, because a latch that takes the old value behind a weak
    // keeper can settle later than the reference delay: dlclkp_2's latch
    // node was still at 55% of VDD 235 ps after GATE fell.
    if (changed) {
        const double after = edge_gap + undo.ramp - undo.half;
        layout.old_value = layout.edges.size();
        layout.edges.push_back({pin, !data_rises,
                                {{-probed.half - after, sign, -1.0, true}, {-related.half - after, 0.0, -1.0, true}},
                                true, undo, true});
    }
    layout.probed_edge = layout.edges.size();
    layout.edges.push_back({pin, data_rises, {{0.0, sign, 0.0}}, false, probed, true});
    if (setup)
        layout.edges.push_back({pin, !data_rises,
                                {{probed.ramp + edge_gap, 0.0, 1.0},
                                 {probed.ramp - probed.half + edge_gap + undo.half, sign, 1.0},
                                 {related.ramp - related.half + edge_gap + undo.half, 0.0, 1.0}},
                                false, undo, true});

    // A clock gate's CLK stays high for a set time, so that a late but full
    // GCLK pulse is not cut by the falling clock and judged a failure.
    layout.related_return = layout.edges.size();
    if (constraint.returns(state)) {
        const auto back = edge_shape(corner, related_slew, !related_rises);
        const Term start = constraint.return_after > 0.0
                               ? Term{related.ramp - related.half + constraint.return_after * 1e-9 + back.half, 0.0, 0.0}
                               : Term{related.ramp + edge_gap, 0.0, 1.0};
        layout.edges.push_back({constraint.related_pin, !related_rises, {start}, false, back, true});
    }
    if (!changed)
        layout.old_value = layout.edges.size();
    return layout;
}

ProbeTimes place(const ProbeLayout& layout, double offset, double placement)
{
    double lead = -INFINITY;
    double tail = -INFINITY;
    for (const auto& edge : layout.edges) {
        if (!edge.window)
            continue;
        const double middle = edge.at(offset, placement);
        lead = std::max(lead, edge.shape.half - middle);
        tail = std::max(tail, middle - edge.shape.half + edge.shape.ramp);
    }

    ProbeTimes times;
    times.related = layout.window_start.at(offset, placement) + lead;
    for (std::size_t k = 0; k < layout.edges.size(); ++k) {
        const auto& edge = layout.edges[k];
        const double middle = edge.at(offset, placement) + (edge.window ? times.related : 0.0);
        times.starts.push_back(middle - edge.shape.half);
        if (k == layout.related_return)
            times.fall_start = times.starts.back();
    }
    times.end = times.related + tail + placement + settle_tail;
    return times;
}

double grid_step(double step)
{
    if (!(step > 1.0 / time_grid_steps))
        throw DescriptionError(fmt::format("a transient step of {} s is below the time grid", step));
    return std::exp2(std::floor(std::log2(step)));
}

}  // namespace nodelle::constraints
