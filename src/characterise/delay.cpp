// ---------------------------------------------------------------------------
// delay.cpp  delay sweep decks and their results
// ---------------------------------------------------------------------------
#include "characterise/delay.h"

#include <cmath>

#include <fmt/format.h>

#include "corner/units.h"
#include "spice/stimulus.h"

namespace nodelle {

namespace {

// edge gaps, before the spacing factor
constexpr double settle_base = 0.5e-9;       // s after every edge
constexpr double settle_resistance = 20e3;   // ohm, times the load, after an output edge
constexpr double first_edge = 0.5e-9;        // s, lets the operating point rest
constexpr double sample_lead = 1e-12;        // s, settle sample before the next edge

double threshold(double percent, double vdd) { return percent / 100.0 * vdd; }

// -1 where the state leaves the output unknown until its first edge
int start_level(const SideState& state, const std::string& output)
{
    const auto found = state.start.find(output);
    return found == state.start.end() ? -1 : found->second;
}

std::string direction(bool rising) { return rising ? "RISE" : "FALL"; }

}  // namespace

StatePlan plan_state(const CellDescription& cell, const ArcDescription& arc, const SideState& state,
                     const Corner& corner, double vdd, const SweepPoint& point)
{
    StatePlan plan;
    for (const auto& input : cell.inputs())
        plan.sources.emplace_back(input, state.start.at(input) * vdd);

    auto source = [&](const std::string& pin) -> Pwl& {
        for (auto& item : plan.sources)
            if (item.pin() == pin)
                return item;
        throw DescriptionError(fmt::format("{}: no source for {}", cell.name, pin));
    };

    const double load = point.load * farads_per_load_unit(corner);
    const double time_unit = seconds_per_time_unit(corner);
    double time = first_edge;
    int output = start_level(state, arc.pin);
    for (const auto& event : state.events) {
        const double slew = event.pin == arc.related_pin ? point.slew : cell.side_slew;
        const bool rising = event.to == 1;
        auto shape = input_edge(corner, slew, rising);
        for (auto& step : shape)
            step.first *= time_unit;
        auto& pwl = source(event.pin);
        pwl.add_edge(time, shape, pwl.level(), event.to * vdd);
        plan.event_times.push_back(time);

        double gap = shape.back().first + settle_base;
        if (event.output != output)
            gap += settle_resistance * load;
        output = event.output;
        time += point.spacing * gap;
    }
    plan.stop = time;
    return plan;
}

Trigger trigger_for(const CellDescription& cell, const SideState& state, const StatePlan& plan,
                    std::size_t event)
{
    (void)cell;
    const auto& item = state.events.at(event);
    return {item.pin, item.to == 1, plan.event_times.at(event)};
}

DelaySweep make_delay_sweep(const CellDescription& cell, const ArcDescription& arc, const SideState& state,
                            const Corner& corner, const SimulationSetting& setting,
                            const std::vector<std::string>& ports, const std::vector<SweepPoint>& points)
{
    if (points.empty())
        throw DeckError(fmt::format("{} {} {}: a sweep needs at least one point", cell.name, arc.name,
                                    state.name));
    const double vdd = setting.vdd;
    DelaySweep sweep;
    sweep.points = points;

    // measured edges
    int level = start_level(state, arc.pin);
    for (std::size_t k = 0; k < state.events.size(); ++k) {
        const auto& event = state.events[k];
        if (event.measure)
            sweep.edges.push_back({k, event.output == 1 && level == 0, fmt::format("d{}", k + 1),
                                   fmt::format("s{}", k + 1)});
        level = event.output;
    }

    std::string point_lines;
    std::vector<std::string> names;
    for (const auto& edge : sweep.edges) {
        names.push_back(edge.delay_name);
        names.push_back(edge.slew_name);
    }
    for (std::size_t k = 0; k <= state.events.size(); ++k)
        names.push_back(fmt::format("v{}", k));

    StatePlan first;
    for (std::size_t index = 0; index < points.size(); ++index) {
        const auto& point = points[index];
        const auto plan = plan_state(cell, arc, state, corner, vdd, point);
        if (index == 0)
            first = plan;

        std::string lines = fmt::format("* point {} slew {} ns load {} pF spacing {}\n", index,
                                        spice_number(point.slew), spice_number(point.load),
                                        spice_number(point.spacing));
        for (const auto& pwl : plan.sources)
            lines += fmt::format("alter @V{}[pwl] = {}\n", pwl.pin(), pwl.alter_vector());
        lines += fmt::format("alter Cload {}\n", spice_number(point.load * farads_per_load_unit(corner)));
        lines += fmt::format("tran {} {}\n", spice_number(setting.time_step), spice_number(plan.stop));

        // delay and slew of each measured edge
        for (const auto& edge : sweep.edges) {
            const auto trigger = trigger_for(cell, state, plan, edge.event);
            const double input_threshold =
                threshold(trigger.rising ? corner.input_threshold_rise : corner.input_threshold_fall, vdd);
            const double output_threshold =
                threshold(edge.output_rises ? corner.output_threshold_rise : corner.output_threshold_fall, vdd);
            const double start = plan.event_times[edge.event];
            lines += fmt::format("meas tran {} TRIG v({}) VAL={} {}=1 TD={} TARG v({}) VAL={} {}=1 TD={}\n",
                                 edge.delay_name, trigger.pin, spice_number(input_threshold),
                                 direction(trigger.rising), spice_number(trigger.time), arc.pin,
                                 spice_number(output_threshold), direction(edge.output_rises),
                                 spice_number(start));
            const double lower = threshold(edge.output_rises ? corner.slew_lower_rise : corner.slew_lower_fall, vdd);
            const double upper = threshold(edge.output_rises ? corner.slew_upper_rise : corner.slew_upper_fall, vdd);
            lines += fmt::format("meas tran {} TRIG v({}) VAL={} {}=1 TD={} TARG v({}) VAL={} {}=1 TD={}\n",
                                 edge.slew_name, arc.pin, spice_number(edge.output_rises ? lower : upper),
                                 direction(edge.output_rises), spice_number(start), arc.pin,
                                 spice_number(edge.output_rises ? upper : lower), direction(edge.output_rises),
                                 spice_number(start));
        }

        // output level before each edge and at the end
        std::vector<SettleSample> samples;
        int output = start_level(state, arc.pin);
        for (std::size_t k = 0; k <= state.events.size(); ++k) {
            const double at = k < state.events.size() ? plan.event_times[k] - sample_lead : plan.stop - sample_lead;
            const auto name = fmt::format("v{}", k);
            lines += fmt::format("meas tran {} FIND v({}) AT={}\n", name, arc.pin, spice_number(at));
            if (output >= 0)
                samples.push_back({name, output * vdd,
                                   k == 0 ? std::string("start")
                                          : fmt::format("{} to {}", state.events[k - 1].pin, state.events[k - 1].to)});
            if (k < state.events.size())
                output = state.events[k].output;
        }
        sweep.settle.push_back(samples);

        std::string echo = fmt::format("echo \"point {}", index);
        for (const auto& name : names)
            echo += fmt::format(" {}=$&{}", name, name);
        lines += echo + "\"\n";
        point_lines += lines;
    }

    std::string sources;
    for (const auto& pwl : first.sources)
        sources += fmt::format("V{} {} 0 {}\n", pwl.pin(), pwl.pin(), pwl.source_text());

    const auto title = fmt::format("nodelle delay sweep {} {} '{}'", cell.name, arc.name, state.name);
    auto fields = deck_fields(cell, corner, setting, ports, title);
    fields["sources"] = sources;
    fields["output"] = arc.pin;
    fields["load"] = spice_number(points.front().load * farads_per_load_unit(corner));
    fields["points"] = point_lines;
    sweep.job.name = title;
    sweep.job.deck = render(read_text(setting.decks + "/delay.sp"), fields, "delay.sp");
    sweep.job.measures = names;
    sweep.job.points = points.size();
    return sweep;
}

std::vector<PointOutcome> read_delay_sweep(const DelaySweep& sweep, const JobResult& result,
                                           const Corner& corner, double vdd)
{
    if (result.points.size() != sweep.points.size())
        throw MeasureError(fmt::format("{}: {} points read, {} expected", sweep.job.name,
                                       result.points.size(), sweep.points.size()));
    std::vector<PointOutcome> outcomes;
    for (std::size_t index = 0; index < sweep.points.size(); ++index) {
        const auto& values = result.points[index];
        auto value = [&](const std::string& name) {
            auto found = values.find(name);
            if (found == values.end())
                throw MeasureError(fmt::format("{}: point {} has no {}", sweep.job.name, index, name));
            return found->second;
        };

        PointOutcome outcome;
        for (const auto& sample : sweep.settle[index]) {
            const double volts = value(sample.name);
            if (std::fabs(volts - sample.volts) > settle_share * vdd && outcome.settled) {
                outcome.settled = false;
                outcome.unsettled = fmt::format("output at {} V, not {} V, after {}", volts, sample.volts,
                                                sample.after);
            }
        }
        for (const auto& edge : sweep.edges) {
            const auto delay_key = edge.output_rises ? "cell_rise" : "cell_fall";
            const auto slew_key = edge.output_rises ? "rise_transition" : "fall_transition";
            if (outcome.values.count(delay_key))
                throw MeasureError(fmt::format("{}: two measured {} edges", sweep.job.name, delay_key));
            const double time_unit = seconds_per_time_unit(corner);
            outcome.values[delay_key] = value(edge.delay_name) / time_unit;
            outcome.values[slew_key] = written_slew(corner, value(edge.slew_name) / time_unit, edge.output_rises);
        }
        outcomes.push_back(outcome);
    }
    return outcomes;
}

}  // namespace nodelle
