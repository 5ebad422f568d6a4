// ---------------------------------------------------------------------------
// search.cpp  constraint search decks and their probe logs
// ---------------------------------------------------------------------------
#include "constraints/search.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <tuple>

#include <fmt/format.h>

#include "characterise/cell_deck.h"
#include "spice/stimulus.h"

namespace nodelle::constraints {

namespace {

// ---------------------------------------------------------------------------
// control-block text
// ---------------------------------------------------------------------------
std::string number(double value) { return spice_number(value); }

// 6 significant digits in the echo lines
constexpr double echo_tolerance = 0.02e-12;  // s, of an offset
constexpr double echo_share = 1e-5;          // of any other value

bool same_echo(double first, double second)
{
    return std::fabs(first - second) <= echo_share * std::max(std::fabs(first), std::fabs(second));
}

std::string term_text(const Term& term)
{
    std::string text = number(term.constant);
    auto add = [&](double factor, const char* name) {
        if (factor == 0.0)
            return;
        if (factor == 1.0)
            text += fmt::format(" + {}", name);
        else if (factor == -1.0)
            text += fmt::format(" - {}", name);
        else
            text += fmt::format(" + {} * {}", number(factor), name);
    };
    add(term.offset, "s_off");
    add(term.placement, term.settled ? "s_pls" : "s_pl");
    return "(" + text + ")";
}

// The largest (or the smallest) of several expressions into `name`
std::string extreme(const std::string& name, const std::vector<std::string>& values, bool smallest = false)
{
    std::string text = fmt::format("let {} = {}\n", name, values.front());
    for (std::size_t k = 1; k < values.size(); ++k)
        text += fmt::format("let s_cand = {}\nif s_cand {} {}\n  let {} = s_cand\nend\n", values[k],
                            smallest ? "lt" : "gt", name, name);
    return text;
}

std::string indent(const std::string& text, int depth)
{
    const std::string pad(2 * depth, ' ');
    std::string result;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line))
        result += (line.empty() ? "" : pad) + line + "\n";
    return result;
}

struct Judge {
    std::string output;
    std::string outcome;
    double vdd = 0.0;
    int old_level = 0;
    std::string trigger_pin;          // the delay_from pin
    bool trigger_rises = false;
    std::size_t trigger_edge = 0;     // index into the layout's edges
    double time_step = 1e-12;
    double largest_step = 1e-12;
    std::vector<std::pair<std::string, int>> start_levels;   // vector and level before the searched edge
};

// Stimulus, transient, measurements and verdicts of one probe at `off`
std::string probe_text(const ProbeLayout& layout, const Judge& judge, bool reference)
{
    std::string text;

    // P for the edges that must have settled, no less than the first estimate
    text += fmt::format("let s_pls = s_pl\nif s_pls lt {}\n  let s_pls = {}\nend\n", number(delay_estimate),
                        number(delay_estimate));

    // edge times, each on the time grid
    auto grid = [](const std::string& value) {
        return fmt::format("floor(({}) * {:.17g} + 0.5) / {:.17g}", value, time_grid_steps, time_grid_steps);
    };
    std::vector<std::string> lead;
    std::vector<std::string> tail;
    for (std::size_t k = 0; k < layout.edges.size(); ++k) {
        const auto& edge = layout.edges[k];
        std::vector<std::string> terms;
        for (const auto& term : edge.middle)
            terms.push_back(term_text(term));
        text += extreme(fmt::format("s_m{}", k), terms, edge.earliest);
        if (edge.window) {
            lead.push_back(fmt::format("{} - s_m{}", number(edge.shape.half), k));
            tail.push_back(fmt::format("s_m{} + {}", k, number(edge.shape.ramp - edge.shape.half)));
        }
    }
    text += extreme("s_lead", lead);
    text += fmt::format("let s_tr = {}\n", grid(term_text(layout.window_start) + " + s_lead"));
    text += extreme("s_tail", tail);
    text += fmt::format("let s_tend = {}\n", grid(fmt::format("s_tr + s_tail + s_pl + {}", number(settle_tail))));
    text += "let s_tm = s_tend - 1p\n";
    for (std::size_t k = 0; k < layout.edges.size(); ++k) {
        const auto& edge = layout.edges[k];
        text += fmt::format("let s_e{} = {}\n", k,
                            grid(fmt::format("{}s_m{} - {}", edge.window ? "s_tr + " : "", k,
                                             number(edge.shape.half))));
        for (std::size_t j = 1; j < edge.shape.points.size(); ++j)
            text += fmt::format("let s_e{}p{} = {}\n", k, j,
                                grid(fmt::format("s_e{} + {}", k, number(edge.shape.points[j].first))));
    }

    // A pulse narrower than its ramp is a runt with the same ramp rates and its
    // 50% crossings w apart. Its two peak points stay one grid step apart so
    // that the PWL times keep increasing.
    if (layout.pulse) {
        const auto& opening = layout.edges[layout.probed_edge];
        const auto& closing = layout.edges[layout.related_edge];
        const double ramp = opening.shape.ramp;
        const double from = opening.rising ? 0.0 : judge.vdd;
        text += fmt::format("let s_pa = s_off / 2\nif s_pa gt {}\n  let s_pa = {}\nend\n", number(0.5 * ramp),
                            number(0.5 * ramp));
        text += fmt::format("let s_pk1 = {}\n", grid(fmt::format("s_e{} + {} + s_pa", layout.probed_edge,
                                                                  number(opening.shape.half))));
        text += fmt::format("let s_pk2 = {}\n", grid(fmt::format("s_e{} + {} - s_pa", layout.related_edge,
                                                                  number(closing.shape.half))));
        text += fmt::format("if s_pk2 le s_pk1\n  let s_pk2 = s_pk1 + {:.17g}\nend\n", 1.0 / time_grid_steps);
        text += fmt::format("let s_pv = {} + {} * (s_pa + {}) / {}\n", number(from),
                            number((opening.rising ? 1.0 : -1.0) * judge.vdd), number(0.5 * ramp), number(ramp));
    }

    // sources of the pins that move, as vectors so that no time is rounded in print
    std::map<std::string, std::vector<std::size_t>> by_pin;
    for (std::size_t k = 0; k < layout.edges.size(); ++k)
        by_pin[layout.edges[k].pin].push_back(k);
    for (const auto& [pin, edges] : by_pin) {
        std::vector<std::pair<std::string, std::string>> points = {
            {"0", number(layout.initial.at(pin) * judge.vdd)}};
        for (const auto k : edges) {
            const auto& edge = layout.edges[k];
            const double from = edge.rising ? 0.0 : judge.vdd;
            const double to = judge.vdd - from;
            const auto last = edge.shape.points.size() - 1;
            if (layout.pulse && k == layout.probed_edge) {
                points.emplace_back(fmt::format("s_e{}", k), number(from));
                points.emplace_back("s_pk1", "s_pv");
                continue;
            }
            if (layout.pulse && k == layout.related_edge) {
                points.emplace_back("s_pk2", "s_pv");
                points.emplace_back(fmt::format("s_e{}p{}", k, last), number(to));
                continue;
            }
            const double first = edge.shape.points.front().second;
            const double span = edge.shape.points.back().second - first;
            for (std::size_t j = 0; j < edge.shape.points.size(); ++j) {
                const double progress = (edge.shape.points[j].second - first) / span;
                points.emplace_back(fmt::format("s_e{}{}", k, j ? fmt::format("p{}", j) : ""),
                                    number(from + progress * (to - from)));
            }
        }
        for (std::size_t j = 0; j < points.size(); ++j)
            text += fmt::format("let s_w{}[{}] = {}\nlet s_w{}[{}] = {}\n", pin, 2 * j, points[j].first, pin, 2 * j + 1,
                                points[j].second);
        text += fmt::format("alter @V{}[pwl] = s_w{}\n", pin, pin);
    }

    // transient and the measures that always exist
    const double half = 0.5 * judge.vdd;
    const double old_rail = judge.old_level * judge.vdd;
    if (judge.largest_step > judge.time_step)
        text += fmt::format("tran {:.17g} $&s_tend 0 {:.17g}\n", judge.time_step, judge.largest_step);
    else
        text += fmt::format("tran {:.17g} $&s_tend\n", judge.time_step);
    // a pulse width's standing output is judged from the closing edge's 50% crossing
    if (layout.pulse && judge.outcome == "stand")
        text += "let s_rs = s_tr\n";
    else
        text += fmt::format("let s_rs = s_e{}\n", layout.related_edge);
    text += fmt::format("meas tran s_mfin FIND v({}) AT=$&s_tm\n", judge.output);
    text += fmt::format("meas tran s_mext {} v({}) FROM=$&s_rs TO=$&s_tm\n", judge.old_level ? "MIN" : "MAX",
                        judge.output);
    text += "let s_fin = s_mfin\n";

    // the output and the stored nodes before the earlier of the searched edges
    text += "let s_pre = 1\n";
    if (!judge.start_levels.empty()) {
        text += fmt::format("let s_t0 = s_e{}\nif s_e{} lt s_t0\n  let s_t0 = s_e{}\nend\n", layout.probed_edge,
                            layout.related_edge, layout.related_edge);
        for (std::size_t k = 0; k < judge.start_levels.size(); ++k) {
            const auto& [vector, level] = judge.start_levels[k];
            text += fmt::format("meas tran s_mlv{} FIND v({}) AT=$&s_t0\n", k, vector);
            text += fmt::format("if abs(s_mlv{} - {}) gt {}\n  let s_pre = 0\nend\n", k, number(level * judge.vdd),
                                number(final_share * judge.vdd));
        }
    }
    text += fmt::format("let s_exc = abs(s_mext - {})\n", number(old_rail));
    text += "let s_d = -1\nlet s_met = 0\n";

    // the delay is measured only where the output made its edge, because a
    // failed meas prints an error line
    const bool output_rises = judge.outcome == "pulse" || (judge.outcome == "follow" && judge.old_level == 0);
    const std::string delay = fmt::format(
        "let s_ts = s_e{}\n"
        "meas tran s_mdly TRIG v({}) VAL={} {}=1 TD=$&s_ts TARG v({}) VAL={} {}=1 TD=$&s_ts\n"
        "let s_d = s_mdly\n"
        "{}let s_met = s_d / s_ref - {}\n",
        judge.trigger_edge, judge.trigger_pin, number(half), judge.trigger_rises ? "RISE" : "FALL", judge.output,
        number(half), output_rises ? "RISE" : "FALL", reference ? "let s_ref = s_d\n" : "", number(pushout_ratio));

    if (judge.outcome == "follow") {
        const double new_rail = judge.vdd - old_rail;
        text += fmt::format("let s_pf = abs(s_fin - {}) le {}\n", number(new_rail), number(final_share * judge.vdd));
        text += "if s_pf\n" + indent(delay, 1) + "end\n";
        text += "let s_po = s_pf and (s_met le 0)\n";
    } else if (judge.outcome == "stand") {
        text += fmt::format("let s_pf = (abs(s_fin - {}) le {}) and (s_exc lt {})\n", number(old_rail),
                            number(final_share * judge.vdd), number(glitch_pass_fail * judge.vdd));
        text += fmt::format("let s_met = s_exc / {} - {}\n", number(judge.vdd), number(glitch_pushout));
        text += fmt::format("let s_po = s_pf and (s_exc lt {})\n", number(glitch_pushout * judge.vdd));
    } else {
        // GCLK must reach 90% after the trigger edge starts, and once there it
        // must stay until the clock starts to fall: at the return edge, or at
        // the closing edge of a high pulse (its peak, for a runt)
        const double high = pulse_share * judge.vdd;
        if (layout.pulse && judge.trigger_edge == layout.probed_edge)
            text += "let s_tf = s_pk2\n";
        else
            text += fmt::format("let s_tf = s_e{}\n", layout.related_return);
        text += fmt::format("let s_tt = s_e{}\n", judge.trigger_edge);
        text += fmt::format("meas tran s_mpk MAX v({}) FROM=$&s_tt TO=$&s_tm\n", judge.output);
        text += "let s_pf = 0\n";
        text += fmt::format("if s_mpk ge {}\n", number(high));
        text += fmt::format("  meas tran s_mt90 WHEN v({})={} RISE=1 TD=$&s_tt\n", judge.output, number(high));
        text += "  let s_pf = 1\n";
        // a window shorter than two largest steps may hold no time point,
        // where MIN would give 0, so it is judged by its end sample
        text += "  let s_tq = s_mt90 + 1p\n  if s_tq lt s_tf\n";
        text += fmt::format("    if (s_tf - s_tq) ge {:.17g}\n", 2.0 * judge.largest_step);
        text += fmt::format("      meas tran s_mmn MIN v({}) FROM=$&s_tq TO=$&s_tf\n", judge.output);
        text += "    else\n";
        text += fmt::format("      meas tran s_mmn FIND v({}) AT=$&s_tf\n", judge.output);
        text += "    end\n";
        text += fmt::format("    let s_pf = s_mmn ge {}\n", number(high));
        text += "  end\nend\n";
        text += "if s_pf\n" + indent(delay, 1) + "end\n";
        text += "let s_po = s_pf and (s_met le 0)\n";
    }
    return text;
}

std::string probe_echo(std::size_t point)
{
    return fmt::format("echo \"probe {} $&s_k off=$&s_off fin=$&s_fin exc=$&s_exc dly=$&s_d met=$&s_met "
                       "pf=$&s_pf po=$&s_po pre=$&s_pre ph=$&s_ph\"\n"
                       "destroy $curplot\n",
                       point);
}

// The check's reference probe in place of the deck's own, echoed with a
// marker so that the log shows it was not run here
std::string known_reference_text(const KnownReference& known)
{
    const auto& probe = known.probe;
    return fmt::format("* reference taken from the check of this point, state and history\n"
                       "let s_fin = {}\nlet s_exc = {}\nlet s_d = {}\nlet s_met = {}\n"
                       "let s_pf = {}\nlet s_po = {}\nlet s_pre = {}\nlet s_ref = {}\n",
                       number(probe.final), number(probe.excursion), number(probe.delay), number(probe.margin),
                       int(probe.pass_fail), int(probe.pushout), int(probe.start_level), number(known.reference));
}

std::string known_reference_echo(std::size_t point)
{
    return fmt::format("echo \"probe {} $&s_k off=$&s_off fin=$&s_fin exc=$&s_exc dly=$&s_d met=$&s_met "
                       "pf=$&s_pf po=$&s_po pre=$&s_pre ph=$&s_ph from=check\"\n",
                       point);
}

// Known bracket ends, set before the search loop
std::string known_text(const SearchPoint& point)
{
    if (point.known.empty())
        return "* no probe known before the deck";
    if (!point.prior)
        throw SearchError("known probes need a guess known before the deck");
    const auto start =
        start_bracket(point.prior->first, point.prior->second - point.prior->first, point.half_width, point.known);
    std::string text = "* ends known from the probes of a check\n";
    text += fmt::format("let s_lo = {}\nlet s_hi = {}\nlet s_lok = {}\nlet s_hik = {}\n", number(start.low),
                        number(start.high), int(start.low_known), int(start.high_known));
    if (start.push_low_known)
        text += fmt::format("let s_plo = {}\nlet s_plk = 1\nlet s_plm = {}\nlet s_plv = {}\n", number(start.push_low),
                            number(start.push_low_margin), int(start.push_low_passes));
    if (start.push_high_known)
        text += fmt::format("let s_phi = {}\nlet s_phk = 1\nlet s_phm = {}\n", number(start.push_high),
                            number(start.push_high_margin));
    return text;
}

// P after the reference probe
std::string placement_text(const Judge& judge)
{
    return judge.outcome == "stand" ? "* a standing output keeps the first estimate as P" : "let s_pl = s_ref";
}

// The bracketed search of one point, from decks/constraint_point.sp
std::string point_text(const std::string& point_template, std::size_t index, const SearchPoint& point,
                       const ProbeLayout& layout, const Judge& judge)
{
    // guesses from earlier points
    std::string guess = "0";
    std::string gap = "0";
    if (point.prior) {
        guess = number(point.prior->first);
        gap = number(point.prior->second - point.prior->first);
    } else if (!point.guess.empty()) {
        guess.clear();
        gap.clear();
        for (const auto& [earlier, weight] : point.guess) {
            guess += fmt::format("{}{} * s_pfr{}", guess.empty() ? "" : " + ", number(weight), earlier);
            gap += fmt::format("{}{} * (s_por{} - s_pfr{})", gap.empty() ? "" : " + ", number(weight), earlier,
                               earlier);
        }
    }

    const std::map<std::string, std::string> fields = {
        {"point", std::to_string(index)},
        {"related", number(point.related)},
        {"constrained", number(point.constrained)},
        {"reference_offset", number(layout.reference_offset)},
        {"estimate", number(delay_estimate)},
        {"reference_probe", point.reference ? known_reference_text(*point.reference) : probe_text(layout, judge, true)},
        {"reference_echo", point.reference ? known_reference_echo(index) : indent(probe_echo(index), 2)},
        {"probe", indent(probe_text(layout, judge, false), 2)},
        {"echo", indent(probe_echo(index), 2)},
        {"placement", placement_text(judge)},
        {"guess", guess},
        {"gap", gap},
        {"half_width", number(point.half_width)},
        {"known", known_text(point)},
        {"step", number(2.0 * point.half_width)},
        {"pushout_step",
         number(point.guess.empty() && !point.prior ? point.half_width : 0.2 * point.half_width)},
        {"resolution", number(resolution)},
        {"secant_margin", number(0.2 * resolution)},
        {"widening_limit", std::to_string(widening_limit)},
        {"lowest_offset", number(layout.pulse ? lowest_width : -layout.reference_offset - 1e-6)},
    };
    return render(point_template, fields, "constraint_point.sp");
}

// Every vector of the control block, declared before the first transient so
// that it outlives each transient's plot
std::string declarations(const std::string& body)
{
    std::set<std::string> names;
    std::istringstream stream(body);
    std::string line;
    while (std::getline(stream, line)) {
        const auto first = line.find_first_not_of(' ');
        if (first == std::string::npos || line.compare(first, 4, "let ") != 0)
            continue;
        const auto end = line.find(' ', first + 4);
        names.insert(line.substr(first + 4, end - first - 4));
    }
    std::string text;
    for (const auto& name : names)
        if (name.find('[') == std::string::npos)
            text += fmt::format("let {} = 0\n", name);
    return text;
}

}  // namespace

// ---------------------------------------------------------------------------
// deck
// ---------------------------------------------------------------------------
namespace {

// Constraint, table, state and history, for titles and messages
std::string deck_where(const ConstraintDescription& constraint, const ConstraintState& state,
                       const std::string& history)
{
    return history == history_none
               ? fmt::format("{} {} '{}'", constraint.name, state.table, state.name)
               : fmt::format("{} {} '{}' ({})", constraint.name, state.table, state.name, history);
}

// A stored node inside the cell, as ngspice names it in a flattened deck
std::string stored_vector(const std::string& node) { return "xdut." + node; }

Judge make_judge(const ConstraintDescription& constraint, const ConstraintState& state,
                 const SimulationSetting& setting)
{
    Judge judge;
    judge.output = constraint.output;
    if (!constraint.pulse_width()) {
        judge.start_levels.emplace_back(constraint.output, state.start.at(constraint.output));
        for (const auto& [node, level] : state.stored)
            judge.start_levels.emplace_back(stored_vector(node), level);
    }
    judge.outcome = state.outcome;
    judge.vdd = setting.vdd;
    judge.old_level = state.start.at(constraint.output);
    check_step_setting(setting);
    judge.time_step = grid_step(setting.search_step);
    judge.largest_step = grid_step(setting.search_largest_step.value_or(setting.search_step));
    if (state.outcome != "stand") {
        judge.trigger_pin = constraint.pulse_width() ? constraint.pin : state.delay_from;
        if (constraint.pulse_width())
            judge.trigger_rises = (state.delay_from == "opening") == state.data_rises();
        else
            judge.trigger_rises =
                state.delay_from == constraint.pin ? state.data_rises() : constraint.related_rises(state);
    }
    return judge;
}

std::size_t trigger_edge(const ConstraintDescription& constraint, const ConstraintState& state,
                         const ProbeLayout& layout)
{
    if (constraint.pulse_width())
        return state.delay_from == "opening" ? layout.probed_edge : layout.related_edge;
    return state.delay_from == constraint.pin ? layout.probed_edge : layout.related_edge;
}

std::string render_deck(const CellDescription& cell, const ConstraintDescription& constraint,
                        const ConstraintState& state, const std::string& history, const Corner& corner,
                        const SimulationSetting& setting,
                        const std::vector<std::string>& ports, const ProbeLayout& layout, const std::string& title,
                        const std::string& body)
{
    // sources at their initial levels, reshaped per probe
    std::string sources;
    for (const auto& input : cell.inputs())
        sources += fmt::format("V{} {} 0 pwl(0 {})\n", input, input, number(layout.initial.at(input) * setting.vdd));

    // every moving pin's PWL vector, and only the probed pins and the output kept
    std::string vectors;
    std::map<std::string, std::size_t> lengths;
    for (const auto& edge : layout.edges)
        lengths[edge.pin] += 2 * edge.shape.points.size();
    for (const auto& [pin, length] : lengths)
        vectors += fmt::format("let s_w{} = vector({})\n", pin, length + 2);
    std::set<std::string> kept = {constraint.output, constraint.pin, constraint.related_pin};
    if (!constraint.pulse_width())
        for (const auto& [node, level] : state.stored)
            kept.insert(stored_vector(node));
    std::string save = "save";
    for (const auto& name : kept)
        save += " " + name;

    // stored levels that no prelude can set
    std::string loads = output_loads(cell, probe_load);
    if (state.set_by_initial_condition(history))
        for (const auto& [node, level] : state.stored)
            loads += fmt::format(".ic v({})={}\n", stored_vector(node), number(level * setting.vdd));

    // trtol at ngspice's default is left unwritten, so that the deck and its
    // cache entry stay as they were before the setting
    std::string options;
    if (setting.search_trtol != default_trtol)
        options = fmt::format("option trtol={}\n", setting.search_trtol);

    auto fields = deck_fields(cell, corner, setting, ports, title);
    fields["sources"] = sources;
    fields["loads"] = loads;
    fields["search"] = options + declarations(body) + vectors + save + "\n" + body;
    return render(read_text(setting.decks + "/constraint.sp"), fields, "constraint.sp");
}

}  // namespace

void check_step_setting(const SimulationSetting& setting)
{
    const double step = setting.search_step;
    const double largest = setting.search_largest_step.value_or(step);
    const double trtol = setting.search_trtol;
    if (!std::isfinite(step) || !(step > 0.0))
        throw SearchError(fmt::format("the search step of {:g} ps is not a positive step", step * 1e12));
    if (!std::isfinite(largest) || !(largest >= step))
        throw SearchError(fmt::format("the search's largest step of {:g} ps is below its step of {:g} ps", largest * 1e12,
                                      step * 1e12));
    if (!(largest <= largest_step_limit))
        throw SearchError(fmt::format("the search's largest step of {:g} ps is above the {:g} ps limit", largest * 1e12,
                                      largest_step_limit * 1e12));
    if (!std::isfinite(trtol) || !(trtol > 0.0) || !(trtol <= default_trtol))
        throw SearchError(
            fmt::format("the search's trtol of {:g} is not above 0 and at most {:g}", trtol, default_trtol));
}

SearchDeck make_search_deck(const CellDescription& cell, const ConstraintDescription& constraint,
                            const ConstraintState& state, const std::string& history, const Corner& corner,
                            const SimulationSetting& setting, const std::vector<std::string>& ports,
                            const std::vector<SearchPoint>& points)
{
    if (points.empty())
        throw SearchError(fmt::format("{} {} {}: a search needs at least one point", cell.name, constraint.name,
                                      state.table));
    SearchDeck deck;
    deck.cell = cell.name;
    deck.where = deck_where(constraint, state, history);
    deck.points = points;

    auto judge = make_judge(constraint, state, setting);
    const auto point_template = read_text(setting.decks + "/constraint_point.sp");
    std::string body;
    for (std::size_t index = 0; index < points.size(); ++index) {
        const auto& point = points[index];
        for (const auto& [earlier, weight] : point.guess)
            if (earlier >= index)
                throw SearchError(fmt::format("{} {}: point {} guesses from point {}, which comes later", cell.name,
                                              deck.where, index, earlier));
        auto layout = make_layout(cell, constraint, state, corner, point.related, point.constrained, history);
        if (point.reference) {
            const auto where = fmt::format("{} {} at related {} ns, constrained {} ns", cell.name, deck.where,
                                           point.related, point.constrained);
            try {
                check_known_reference(point, deck.where);
            } catch (const SearchError& error) {
                throw SearchError(fmt::format("{}: {}", where, error.what()));
            }
            if (std::fabs(point.reference->probe.offset - layout.reference_offset) > echo_tolerance)
                throw SearchError(fmt::format("{}: the known reference ran at {:.2f} ps, the point's at {:.2f} ps",
                                              where, point.reference->probe.offset * 1e12,
                                              layout.reference_offset * 1e12));
        }
        judge.trigger_edge = trigger_edge(constraint, state, layout);
        body += point_text(point_template, index, point, layout, judge);
        deck.layouts.push_back(std::move(layout));
    }

    const auto title = fmt::format("nodelle constraint search {} {}", cell.name, deck.where);
    deck.job.name = title;
    deck.job.cell = cell.name;
    deck.job.arc = deck.where;
    deck.job.deck =
        render_deck(cell, constraint, state, history, corner, setting, ports, deck.layouts.front(), title, body);

    // the runner caches a log only once its probes read cleanly
    SearchDeck header;
    header.cell = deck.cell;
    header.where = deck.where;
    header.points = deck.points;
    deck.job.accept = [header](const std::string& log) { read_search_log(header, log); };
    return deck;
}

std::string single_probe_deck(const CellDescription& cell, const ConstraintDescription& constraint,
                              const ConstraintState& state, const std::string& history, const Corner& corner,
                              const SimulationSetting& setting, const std::vector<std::string>& ports,
                              double related, double constrained, double offset, double placement, double reference)
{
    auto judge = make_judge(constraint, state, setting);
    const auto layout = make_layout(cell, constraint, state, corner, related, constrained, history);
    judge.trigger_edge = trigger_edge(constraint, state, layout);
    const auto body = fmt::format("let s_k = 0\nlet s_ph = 1\nlet s_off = {}\nlet s_pl = {}\nlet s_ref = {}\n",
                                  number(offset), number(placement), number(reference)) +
                      probe_text(layout, judge, false) + probe_echo(0);
    return render_deck(cell, constraint, state, history, corner, setting, ports, layout,
                       fmt::format("nodelle single probe {} {} '{}' ({})", cell.name, constraint.name, state.name,
                                   history),
                       body);
}

CheckDeck make_check_deck(const CellDescription& cell, const ConstraintDescription& constraint,
                          const ConstraintState& state, const std::string& history, const Corner& corner,
                          const SimulationSetting& setting, const std::vector<std::string>& ports,
                          const std::vector<CheckSpec>& points)
{
    if (points.empty())
        throw SearchError(fmt::format("{} {} {}: a check needs at least one point", cell.name, constraint.name,
                                      state.table));
    CheckDeck deck;
    deck.cell = cell.name;
    deck.where = deck_where(constraint, state, history);
    deck.points = points;

    auto judge = make_judge(constraint, state, setting);
    const auto point_template = read_text(setting.decks + "/constraint_check.sp");
    std::string body;
    std::optional<ProbeLayout> first;
    for (std::size_t index = 0; index < points.size(); ++index) {
        const auto& point = points[index];
        const auto layout = make_layout(cell, constraint, state, corner, point.related, point.constrained, history);
        judge.trigger_edge = trigger_edge(constraint, state, layout);
        std::string probes;
        for (const double offset : {point.pass_fail - check_margin, point.pass_fail + check_margin,
                                    point.pushout - check_margin, point.pushout + check_margin})
            probes += fmt::format("let s_off = {}\n", number(offset)) + probe_text(layout, judge, false) +
                      "let s_k = s_k + 1\n" + probe_echo(index);
        const std::map<std::string, std::string> fields = {
            {"point", std::to_string(index)},
            {"related", number(point.related)},
            {"constrained", number(point.constrained)},
            {"reference_offset", number(layout.reference_offset)},
            {"estimate", number(delay_estimate)},
            {"reference_probe", probe_text(layout, judge, true)},
            {"echo", probe_echo(index)},
            {"placement", placement_text(judge)},
            {"pass_fail", number(point.pass_fail)},
            {"pushout", number(point.pushout)},
            {"margin", number(check_margin)},
            {"probes", probes},
        };
        body += render(point_template, fields, "constraint_check.sp");
        if (!first)
            first = layout;
    }

    const auto title = fmt::format("nodelle constraint check {} {}", cell.name, deck.where);
    deck.job.name = title;
    deck.job.cell = cell.name;
    deck.job.arc = deck.where + " check";
    deck.job.deck = render_deck(cell, constraint, state, history, corner, setting, ports, *first, title, body);

    CheckDeck header;
    header.cell = deck.cell;
    header.where = deck.where;
    header.points = deck.points;
    deck.job.accept = [header](const std::string& log) { read_check_log(header, log); };
    return deck;
}

StartBracket start_bracket(double guess, double gap, double half_width, const std::vector<Probe>& known)
{
    if (!(half_width > 0.0) || !std::isfinite(guess) || !std::isfinite(gap))
        throw SearchError("a start bracket needs a finite guess and a positive half width");
    StartBracket start;
    start.low = guess - half_width;
    start.high = guess + half_width;

    // the lowest pass and highest failure of each criterion
    const Probe* pass = nullptr;
    const Probe* fail = nullptr;
    const Probe* push_pass = nullptr;
    const Probe* push_fail = nullptr;
    for (const auto& probe : known) {
        if (!std::isfinite(probe.offset))
            throw SearchError("a known probe has no finite offset");
        if (probe.pushout && !probe.pass_fail)
            throw SearchError(fmt::format("a known probe at {:.2f} ps passes pushout but not pass-fail",
                                          probe.offset * 1e12));
        auto& side = probe.pass_fail ? pass : fail;
        if (!side || (probe.pass_fail ? probe.offset < side->offset : probe.offset > side->offset))
            side = &probe;
        auto& push_side = probe.pushout ? push_pass : push_fail;
        if (!push_side || (probe.pushout ? probe.offset < push_side->offset : probe.offset > push_side->offset))
            push_side = &probe;
    }
    if ((pass && fail && fail->offset >= pass->offset) ||
        (push_pass && push_fail && push_fail->offset >= push_pass->offset))
        throw SearchError("the known probes are not monotonic in the offset");

    // ends inside the window replace it
    if (pass && pass->offset <= start.high) {
        start.high = pass->offset;
        start.high_known = true;
    }
    if (fail && fail->offset >= start.low) {
        start.low = fail->offset;
        start.low_known = true;
    }
    if (start.high_known && !start.low_known && start.low >= start.high)
        start.low = start.high - 2.0 * half_width;
    if (start.low_known && !start.high_known && start.high <= start.low)
        start.high = start.low + 2.0 * half_width;

    const double push_guess = guess + gap;
    if (push_pass && push_pass->offset <= push_guess + half_width) {
        start.push_high = push_pass->offset;
        start.push_high_known = true;
        start.push_high_margin = push_pass->margin;
    }
    if (push_fail && push_fail->offset >= push_guess - half_width) {
        start.push_low = push_fail->offset;
        start.push_low_known = true;
        start.push_low_margin = push_fail->margin;
        start.push_low_passes = push_fail->pass_fail;
    }
    return start;
}

// ---------------------------------------------------------------------------
// log
// ---------------------------------------------------------------------------
int count_limit(int widening, double width)
{
    if (!(width > 0.0))
        return widening + 4;
    return widening + static_cast<int>(std::ceil(std::log2(width / resolution) - 1e-9)) + 4;
}

namespace {

struct SearchLine {
    int status = 0;
    double pass_fail = 0.0;
    double pushout = 0.0;
    double reference = 0.0;
    int first_count = 0;
    int second_count = 0;
    int first_widening = 0;
    int second_widening = 0;
    double first_width = 0.0;
    double second_width = 0.0;
};

std::map<std::string, std::string> fields_of(std::istringstream& stream, const std::string& line,
                                             const std::vector<std::string>& names,
                                             const std::vector<std::string>& optional = {})
{
    std::map<std::string, std::string> fields;
    std::string token;
    while (stream >> token) {
        const auto equals = token.find('=');
        if (equals == std::string::npos || equals == 0)
            throw SearchError(fmt::format("garbled entry '{}' in line: {}", token, line));
        const auto name = token.substr(0, equals);
        if (std::find(names.begin(), names.end(), name) == names.end() &&
            std::find(optional.begin(), optional.end(), name) == optional.end())
            throw SearchError(fmt::format("unknown entry '{}' in line: {}", name, line));
        if (!fields.emplace(name, token.substr(equals + 1)).second)
            throw SearchError(fmt::format("entry '{}' stands twice in line: {}", name, line));
    }
    for (const auto& name : names)
        if (!fields.count(name))
            throw SearchError(fmt::format("entry '{}' is missing in line: {}", name, line));
    return fields;
}

double value_of(const std::map<std::string, std::string>& fields, const std::string& name, const std::string& line)
{
    const auto& text = fields.at(name);
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size() || !std::isfinite(value))
        throw SearchError(fmt::format("'{}={}' is not a finite number in line: {}", name, text, line));
    return value;
}

bool flag_of(const std::map<std::string, std::string>& fields, const std::string& name, const std::string& line)
{
    const double value = value_of(fields, name, line);
    if (value != 0.0 && value != 1.0)
        throw SearchError(fmt::format("'{}' must be 0 or 1 in line: {}", name, line));
    return value == 1.0;
}

int whole_of(const std::map<std::string, std::string>& fields, const std::string& name, const std::string& line)
{
    const double value = value_of(fields, name, line);
    if (value != std::floor(value) || value < 0.0 || value > 1e6)
        throw SearchError(fmt::format("'{}' must be a count in line: {}", name, line));
    return static_cast<int>(value);
}

std::size_t index_of(std::istringstream& stream, std::size_t points, const std::string& line)
{
    std::string text;
    stream >> text;
    if (text.empty() || text.size() > 6 || !std::all_of(text.begin(), text.end(), ::isdigit))
        throw SearchError(fmt::format("no point index in line: {}", line));
    const auto index = std::stoul(text);
    if (index >= points)
        throw SearchError(fmt::format("point {} is out of range in line: {}", index, line));
    return index;
}

Probe probe_of(std::istringstream& stream, const std::string& line)
{
    const auto fields =
        fields_of(stream, line, {"off", "fin", "exc", "dly", "met", "pf", "po", "pre", "ph"}, {"from"});
    Probe probe;
    probe.offset = value_of(fields, "off", line);
    probe.final = value_of(fields, "fin", line);
    probe.excursion = value_of(fields, "exc", line);
    probe.delay = value_of(fields, "dly", line);
    probe.margin = value_of(fields, "met", line);
    probe.pass_fail = flag_of(fields, "pf", line);
    probe.pushout = flag_of(fields, "po", line);
    probe.start_level = flag_of(fields, "pre", line);
    probe.phase = whole_of(fields, "ph", line);
    if (const auto from = fields.find("from"); from != fields.end()) {
        if (from->second != "check")
            throw SearchError(fmt::format("'from={}' names no check in line: {}", from->second, line));
        probe.taken = true;
    }
    return probe;
}

// The smallest passing and the largest failing offset of one criterion, with
// every pass above every failure
std::pair<double, double> bracket(const std::vector<Probe>& probes, bool Probe::*verdict, const char* name)
{
    double lowest_pass = INFINITY;
    double highest_fail = -INFINITY;
    for (const auto& probe : probes) {
        if (probe.*verdict)
            lowest_pass = std::min(lowest_pass, probe.offset);
        else
            highest_fail = std::max(highest_fail, probe.offset);
    }
    if (!std::isfinite(lowest_pass) || !std::isfinite(highest_fail))
        throw SearchError(fmt::format("{}: the bracket never flips", name));
    if (highest_fail >= lowest_pass)
        throw SearchError(fmt::format("{}: not monotonic, a probe passes at {:.2f} ps below one that fails at "
                                      "{:.2f} ps",
                                      name, lowest_pass * 1e12, highest_fail * 1e12));
    if (lowest_pass - highest_fail > resolution + echo_tolerance)
        throw SearchError(fmt::format("{}: the bracket {:.2f} to {:.2f} ps is wider than {} ps", name,
                                      highest_fail * 1e12, lowest_pass * 1e12, resolution * 1e12));
    return {lowest_pass, highest_fail};
}

}  // namespace

void check_known_reference(const SearchPoint& point, const std::string& where)
{
    if (!point.reference)
        return;
    const auto& known = *point.reference;
    const auto& probe = known.probe;
    if (known.related != point.related || known.constrained != point.constrained)
        throw SearchError(fmt::format("the known reference is from the check at related {} ns, constrained {} ns",
                                      known.related, known.constrained));
    if (known.where != where)
        throw SearchError(fmt::format("the known reference is from the check of {}", known.where));
    if (probe.phase != 0 || probe.taken)
        throw SearchError(fmt::format("the known reference is a probe of phase {}{}, not a check's own reference",
                                      probe.phase, probe.taken ? " taken from elsewhere" : ""));
    for (const double value : {probe.offset, probe.final, probe.excursion, probe.delay, probe.margin, known.reference})
        if (!std::isfinite(value))
            throw SearchError("the known reference holds a value that is not finite");
    if (!probe.pass_fail || !probe.pushout || !probe.start_level)
        throw SearchError(fmt::format("the known reference at {:.1f} ps does not pass (pf={} po={} pre={})",
                                      probe.offset * 1e12, int(probe.pass_fail), int(probe.pushout),
                                      int(probe.start_level)));
    const bool standing = known.reference == 0.0 && probe.delay == -1.0;
    if (!standing && !(known.reference > 0.0 && same_echo(known.reference, probe.delay)))
        throw SearchError(fmt::format("the known reference delay {:.6g} s is not its probe's {:.6g} s",
                                      known.reference, probe.delay));
}

std::vector<PointResult> read_search_log(const SearchDeck& deck, const std::string& log)
{
    const auto count = deck.points.size();
    std::vector<PointResult> results(count);
    std::vector<bool> searched(count, false);
    std::vector<SearchLine> summaries(count);

    auto where = [&](std::size_t index) {
        return fmt::format("{} {} at related {} ns, constrained {} ns", deck.cell, deck.where,
                           deck.points[index].related, deck.points[index].constrained);
    };

    // one probe or summary line of a point
    auto read_line = [&](std::istringstream& stream, const std::string& line, bool probe_line, std::size_t index) {
        if (searched[index])
            throw SearchError(fmt::format("a line after the point's summary: {}", line));
        if (probe_line) {
            std::string number_text;
            stream >> number_text;
            if (number_text != std::to_string(results[index].probes.size()))
                throw SearchError(fmt::format("probe {} out of order in line: {}", number_text, line));
            const auto probe = probe_of(stream, line);
            if (probe.phase > 2 || (probe.phase == 0) != results[index].probes.empty())
                throw SearchError(fmt::format("phase {} out of order in line: {}", probe.phase, line));
            if (probe.taken && probe.phase != 0)
                throw SearchError(fmt::format("a search probe marked from=check in line: {}", line));
            results[index].probes.push_back(probe);
            return;
        }
        const auto fields =
            fields_of(stream, line, {"st", "pf", "po", "lo", "plo", "ref", "n1", "n2", "wid1", "wid2", "w1", "w2"});
        auto& summary = summaries[index];
        summary.status = whole_of(fields, "st", line);
        summary.pass_fail = value_of(fields, "pf", line);
        summary.pushout = value_of(fields, "po", line);
        summary.reference = value_of(fields, "ref", line);
        summary.first_count = whole_of(fields, "n1", line);
        summary.second_count = whole_of(fields, "n2", line);
        summary.first_widening = whole_of(fields, "wid1", line);
        summary.second_widening = whole_of(fields, "wid2", line);
        summary.first_width = value_of(fields, "w1", line);
        summary.second_width = value_of(fields, "w2", line);
        searched[index] = true;
    };

    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        const bool probe_line = line.rfind("probe ", 0) == 0;
        const bool search_line = line.rfind("search ", 0) == 0;
        if (!probe_line && !search_line)
            continue;
        std::istringstream stream(line.substr(probe_line ? 6 : 7));
        const auto index = index_of(stream, count, line);
        try {
            read_line(stream, line, probe_line, index);
        } catch (const SearchError& error) {
            throw SearchError(fmt::format("{}: {}", where(index), error.what()));
        }
    }

    for (std::size_t index = 0; index < count; ++index) {
        if (!searched[index])
            throw SearchError(fmt::format("{}: the search printed no summary", where(index)));
        const auto& summary = summaries[index];
        auto& result = results[index];
        if (result.probes.empty())
            throw SearchError(fmt::format("{}: no probe was printed", where(index)));
        for (const auto& probe : result.probes)
            if (!probe.start_level)
                throw SearchError(fmt::format("{}: the output or a stored node is not at the state's level before "
                                              "the searched edge (probe at {:.2f} ps)",
                                              where(index), probe.offset * 1e12));

        // a reference known from the check is echoed as it was, not run again
        const auto& point = deck.points[index];
        const auto& reference = result.probes.front();
        try {
            check_known_reference(point, deck.where);
        } catch (const SearchError& error) {
            throw SearchError(fmt::format("{}: {}", where(index), error.what()));
        }
        if (point.reference && !reference.taken)
            throw SearchError(fmt::format("{}: the deck ran its own reference probe, where the check's is known",
                                          where(index)));
        if (!point.reference && reference.taken)
            throw SearchError(fmt::format("{}: the reference is marked from=check, where the deck knows none",
                                          where(index)));
        if (point.reference) {
            const auto& known = point.reference->probe;
            if (std::fabs(reference.offset - known.offset) > echo_tolerance ||
                !same_echo(reference.final, known.final) || !same_echo(reference.excursion, known.excursion) ||
                !same_echo(reference.delay, known.delay) || !same_echo(reference.margin, known.margin) ||
                reference.pass_fail != known.pass_fail || reference.pushout != known.pushout ||
                reference.start_level != known.start_level || !same_echo(summary.reference, point.reference->reference))
                throw SearchError(fmt::format("{}: the echoed reference (off={:.6g} dly={:.6g} met={:.6g} ref={:.6g}) "
                                              "is not the check's (off={:.6g} dly={:.6g} met={:.6g} ref={:.6g})",
                                              where(index), reference.offset, reference.delay, reference.margin,
                                              summary.reference, known.offset, known.delay, known.margin,
                                              point.reference->reference));
        }
        if (summary.status == 3 || !reference.pass_fail || !reference.pushout)
            throw SearchError(fmt::format("{}: the reference probe at {:.1f} ps fails (final {} V, excursion {} V)",
                                          where(index), reference.offset * 1e12, reference.final,
                                          reference.excursion));
        if (summary.status == 2)
            throw SearchError(fmt::format("{}: the bracket never flips within {} widening steps", where(index),
                                          widening_limit));
        if (summary.status == 1)
            throw SearchError(fmt::format("{}: the search hit its count limit after {} probes", where(index),
                                          result.probes.size()));
        if (summary.status != 0)
            throw SearchError(fmt::format("{}: unknown search status {}", where(index), summary.status));

        // counts against the limit of each criterion
        int first = 0;
        int second = 0;
        for (const auto& probe : result.probes) {
            first += probe.phase == 1;
            second += probe.phase == 2;
        }
        if (first != summary.first_count || second != summary.second_count)
            throw SearchError(fmt::format("{}: {} and {} probes printed, {} and {} counted", where(index), first,
                                          second, summary.first_count, summary.second_count));
        const int first_limit = count_limit(summary.first_widening, summary.first_width);
        const int second_limit = count_limit(summary.second_widening, summary.second_width);
        if (first > first_limit || second > second_limit)
            throw SearchError(fmt::format("{}: {} pass-fail and {} pushout probes against limits of {} and {}",
                                          where(index), first, second, first_limit, second_limit));

        // the known probes that the deck took as bracket ends take part in both brackets
        auto judged = result.probes;
        if (!point.known.empty()) {
            const auto start = start_bracket(point.prior->first, point.prior->second - point.prior->first,
                                             point.half_width, point.known);
            for (const auto& probe : point.known)
                if ((start.low_known && probe.offset == start.low) || (start.high_known && probe.offset == start.high) ||
                    (start.push_low_known && probe.offset == start.push_low) ||
                    (start.push_high_known && probe.offset == start.push_high))
                    judged.push_back(probe);
        }
        for (const auto& probe : judged)
            if (probe.pushout && !probe.pass_fail)
                throw SearchError(fmt::format("{}: pushout passes at {:.2f} ps where pass-fail does not",
                                              where(index), probe.offset * 1e12));
        const auto pass_fail = bracket(judged, &Probe::pass_fail, (where(index) + " pass-fail").c_str());
        const auto pushout = bracket(judged, &Probe::pushout, (where(index) + " pushout").c_str());

        // every other known probe must agree with the closed brackets
        for (const auto& probe : point.known)
            for (const auto& [verdict, ends, name] :
                 {std::tuple<bool, std::pair<double, double>, const char*>{probe.pass_fail, pass_fail, "pass-fail"},
                  {probe.pushout, pushout, "pushout"}})
                if (verdict ? probe.offset <= ends.second : probe.offset >= ends.first)
                    throw SearchError(fmt::format("{}: a known probe at {:.2f} ps {} {} against the searched "
                                                  "bracket {:.2f} to {:.2f} ps",
                                                  where(index), probe.offset * 1e12, verdict ? "passes" : "fails",
                                                  name, ends.second * 1e12, ends.first * 1e12));
        if (std::fabs(pass_fail.first - summary.pass_fail) > echo_tolerance ||
            std::fabs(pushout.first - summary.pushout) > echo_tolerance)
            throw SearchError(fmt::format("{}: the summary's {:.2f} and {:.2f} ps differ from the probes' {:.2f} and "
                                          "{:.2f} ps",
                                          where(index), summary.pass_fail * 1e12, summary.pushout * 1e12,
                                          pass_fail.first * 1e12, pushout.first * 1e12));
        result.pass_fail = pass_fail.first;
        result.pushout = pushout.first;
        result.reference = summary.reference;
        result.transients = static_cast<std::size_t>(
            std::count_if(result.probes.begin(), result.probes.end(), [](const Probe& probe) { return !probe.taken; }));
    }
    return results;
}

std::vector<CheckedPoint> read_check_log(const CheckDeck& deck, const std::string& log)
{
    const auto count = deck.points.size();
    std::vector<CheckedPoint> results(count);
    std::vector<std::vector<Probe>> echoed(count);
    std::vector<bool> closed(count, false);
    auto where = [&](std::size_t index) {
        return fmt::format("{} {} check at related {} ns, constrained {} ns", deck.cell, deck.where,
                           deck.points[index].related, deck.points[index].constrained);
    };

    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        const bool probe_line = line.rfind("probe ", 0) == 0;
        const bool summary_line = line.rfind("checked ", 0) == 0;
        if (!probe_line && !summary_line)
            continue;
        std::istringstream stream(line.substr(probe_line ? 6 : 8));
        const auto index = index_of(stream, count, line);
        try {
            if (closed[index])
                throw SearchError(fmt::format("a line after the point's summary: {}", line));
            if (summary_line) {
                const auto fields = fields_of(stream, line, {"ref"});
                results[index].reference = value_of(fields, "ref", line);
                closed[index] = true;
                continue;
            }
            std::string number_text;
            stream >> number_text;
            if (number_text != std::to_string(echoed[index].size()))
                throw SearchError(fmt::format("probe {} out of order in line: {}", number_text, line));
            const auto probe = probe_of(stream, line);
            if (probe.taken)
                throw SearchError(fmt::format("a check probe marked from=check in line: {}", line));
            if (probe.phase != (echoed[index].empty() ? 0 : 4))
                throw SearchError(fmt::format("phase {} out of order in line: {}", probe.phase, line));
            echoed[index].push_back(probe);
        } catch (const SearchError& error) {
            throw SearchError(fmt::format("{}: {}", where(index), error.what()));
        }
    }

    for (std::size_t index = 0; index < count; ++index) {
        const auto& point = deck.points[index];
        const auto& probes = echoed[index];
        if (!closed[index])
            throw SearchError(fmt::format("{}: the check printed no summary", where(index)));
        if (probes.size() != 5)
            throw SearchError(fmt::format("{}: {} probes printed, where a reference and four belong", where(index),
                                          probes.size()));
        for (const auto& probe : probes)
            if (!probe.start_level)
                throw SearchError(fmt::format("{}: the output or a stored node is not at the state's level before "
                                              "the searched edge (probe at {:.2f} ps)",
                                              where(index), probe.offset * 1e12));
        if (!probes[0].pass_fail || !probes[0].pushout)
            throw SearchError(fmt::format("{}: the reference probe at {:.1f} ps fails (final {} V, excursion {} V)",
                                          where(index), probes[0].offset * 1e12, probes[0].final,
                                          probes[0].excursion));
        const std::vector<double> offsets = {point.pass_fail - check_margin, point.pass_fail + check_margin,
                                             point.pushout - check_margin, point.pushout + check_margin};
        for (std::size_t k = 0; k < offsets.size(); ++k) {
            const auto& probe = probes[k + 1];
            if (std::fabs(probe.offset - offsets[k]) > echo_tolerance)
                throw SearchError(fmt::format("{}: probe {} ran at {:.2f} ps, not at {:.2f} ps", where(index), k + 1,
                                              probe.offset * 1e12, offsets[k] * 1e12));
            if (probe.pushout && !probe.pass_fail)
                throw SearchError(fmt::format("{}: pushout passes at {:.2f} ps where pass-fail does not",
                                              where(index), probe.offset * 1e12));
        }
        results[index].reference_probe = probes[0];
        results[index].probes.assign(probes.begin() + 1, probes.end());
    }
    return results;
}

Probe read_single_probe(const std::string& log)
{
    std::istringstream lines(log);
    std::string line;
    std::optional<Probe> found;
    while (std::getline(lines, line)) {
        if (line.rfind("probe ", 0) != 0)
            continue;
        if (found)
            throw SearchError(fmt::format("a second probe line: {}", line));
        std::istringstream stream(line.substr(6));
        std::string point, number_text;
        stream >> point >> number_text;
        if (point != "0" || number_text != "0")
            throw SearchError(fmt::format("not the probe 0 0: {}", line));
        found = probe_of(stream, line);
        if (found->taken)
            throw SearchError(fmt::format("a single probe marked from=check: {}", line));
    }
    if (!found)
        throw SearchError("the log holds no probe line");
    return *found;
}

}  // namespace nodelle::constraints
