// ---------------------------------------------------------------------------
// description.cpp  cell descriptions from cells/CELL.toml
// ---------------------------------------------------------------------------
#include "characterise/description.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include <fmt/format.h>
#include <toml++/toml.hpp>

namespace nodelle {

// ---------------------------------------------------------------------------
// stored state of a constraint probe
// ---------------------------------------------------------------------------
bool ConstraintState::set_by_initial_condition(const std::string& history) const
{
    return std::find(initial_condition.begin(), initial_condition.end(), history) != initial_condition.end();
}

std::vector<PreludeEdge> ConstraintState::prelude_in(const std::string& history) const
{
    return set_by_initial_condition(history) ? std::vector<PreludeEdge>{} : prelude;
}


namespace {

std::string need_string(const toml::table& table, const std::string& key, const std::string& where)
{
    auto value = table[key].value<std::string>();
    if (!value || value->empty())
        throw DescriptionError(fmt::format("{}: '{}' is missing or not a string", where, key));
    return *value;
}

std::string get_string(const toml::table& table, const std::string& key)
{
    return table[key].value_or(std::string());
}

int need_level(const toml::node_view<const toml::node>& node, const std::string& where)
{
    auto value = node.value<int64_t>();
    if (!value || (*value != 0 && *value != 1))
        throw DescriptionError(fmt::format("{}: a level must be 0 or 1", where));
    return static_cast<int>(*value);
}

std::map<std::string, std::string> string_map(const toml::table& table, const std::string& where)
{
    std::map<std::string, std::string> result;
    for (const auto& [key, node] : table) {
        if (auto text = node.value<std::string>())
            result[std::string(key.str())] = *text;
        else if (auto array = node.as_array()) {
            std::string joined;
            for (const auto& item : *array) {
                auto text_item = item.value<std::string>();
                if (!text_item)
                    throw DescriptionError(fmt::format("{}: '{}' must hold strings", where, key.str()));
                joined += (joined.empty() ? "" : ",") + *text_item;
            }
            result[std::string(key.str())] = joined;
        } else {
            throw DescriptionError(fmt::format("{}: '{}' must be a string", where, key.str()));
        }
    }
    return result;
}

std::map<std::string, int> level_map(const toml::table& table, const std::string& where)
{
    std::map<std::string, int> result;
    for (const auto& [key, node] : table) {
        auto value = node.value<int64_t>();
        if (!value || (*value != 0 && *value != 1))
            throw DescriptionError(fmt::format("{}: '{}' must be 0 or 1", where, key.str()));
        result[std::string(key.str())] = static_cast<int>(*value);
    }
    return result;
}

// "IQ,IQ_N": two names, neither empty
bool two_names(const std::string& joined)
{
    const auto comma = joined.find(',');
    return comma != std::string::npos && comma > 0 && comma + 1 < joined.size() &&
           joined.find(',', comma + 1) == std::string::npos;
}

void check_keys(const toml::table& table, const std::set<std::string>& allowed, const std::string& where)
{
    for (const auto& [key, node] : table) {
        (void)node;
        if (!allowed.count(std::string(key.str())))
            throw DescriptionError(fmt::format("{}: unknown key '{}'", where, key.str()));
    }
}

const toml::array& need_array(const toml::table& table, const std::string& key, const std::string& where)
{
    auto array = table[key].as_array();
    if (!array || array->empty())
        throw DescriptionError(fmt::format("{}: '{}' is missing or empty", where, key));
    return *array;
}

const toml::table& as_table(const toml::node& node, const std::string& where)
{
    auto table = node.as_table();
    if (!table)
        throw DescriptionError(fmt::format("{}: expected a table", where));
    return *table;
}

double need_positive(const toml::table& table, const std::string& key, const std::string& where)
{
    auto value = table[key].value<double>();
    if (!value || !(*value > 0.0))
        throw DescriptionError(fmt::format("{}: '{}' must be a positive number", where, key));
    return *value;
}

// Each state must start with every input given, and each measured event
// must move the output
void check_state(const CellDescription& cell, const ArcDescription& arc, const SideState& state,
                 const std::string& where)
{
    for (const auto& input : cell.inputs())
        if (!state.start.count(input))
            throw DescriptionError(fmt::format("{}: start has no level for input {}", where, input));
    if (!state.start.count(arc.pin) && !cell.ff)
        throw DescriptionError(fmt::format("{}: start has no level for output {}", where, arc.pin));
    if (!state.start.count(arc.pin) && state.events.front().measure)
        throw DescriptionError(fmt::format("{}: the first edge sets {}, which starts unknown, and cannot be measured",
                                           where, arc.pin));
    for (const auto& [pin, level] : state.start) {
        (void)level;
        const auto& description = cell.pin(pin);
        if (description.direction != "input" && pin != arc.pin)
            throw DescriptionError(fmt::format("{}: start names {}, which is not an input", where, pin));
    }

    auto levels = state.start;
    for (std::size_t i = 0; i < state.events.size(); ++i) {
        const auto& event = state.events[i];
        const auto event_where = fmt::format("{} event {}", where, i + 1);
        if (cell.pin(event.pin).direction != "input")
            throw DescriptionError(fmt::format("{}: {} is not an input", event_where, event.pin));
        if (levels[event.pin] == event.to)
            throw DescriptionError(fmt::format("{}: {} is already at {}", event_where, event.pin, event.to));
        if (event.measure) {
            if (!levels.count(arc.pin))
                throw DescriptionError(fmt::format("{}: {} is unknown before a measured edge", event_where, arc.pin));
            if (event.pin != arc.related_pin)
                throw DescriptionError(fmt::format("{}: a measured edge must be on {}", event_where,
                                                   arc.related_pin));
            if (event.output == levels[arc.pin])
                throw DescriptionError(fmt::format("{}: the measured edge leaves {} at {}", event_where,
                                                   arc.pin, event.output));
        }
        levels[event.pin] = event.to;
        levels[arc.pin] = event.output;
    }
}

// The probed edge leaves the constrained pin's old level, the related pin
// starts where its edge begins, and the prelude hands every input back at
// its start level
void check_constraint_state(const CellDescription& cell, const ConstraintDescription& constraint,
                            const ConstraintState& state, const std::string& where)
{
    for (const auto& input : cell.inputs())
        if (!state.start.count(input))
            throw DescriptionError(fmt::format("{}: start has no level for input {}", where, input));
    if (!state.start.count(constraint.output))
        throw DescriptionError(fmt::format("{}: start has no level for output {}", where, constraint.output));
    for (const auto& [pin, level] : state.start) {
        (void)level;
        if (cell.pin(pin).direction != "input" && pin != constraint.output)
            throw DescriptionError(fmt::format("{}: start names {}, which is not an input", where, pin));
    }

    if (state.table != "rise_constraint" && state.table != "fall_constraint")
        throw DescriptionError(fmt::format("{}: table must be rise_constraint or fall_constraint", where));
    if (state.start.at(constraint.pin) != (state.data_rises() ? 0 : 1))
        throw DescriptionError(fmt::format("{}: {} must start at {} for a {}", where, constraint.pin,
                                           state.data_rises() ? 0 : 1, state.table));
    if (!constraint.pulse_width() && state.start.at(constraint.related_pin) != (constraint.related_rises(state) ? 0 : 1))
        throw DescriptionError(fmt::format("{}: {} must start at {} for {}", where, constraint.related_pin,
                                           constraint.related_rises(state) ? 0 : 1, constraint.timing_type));

    if (state.outcome != "follow" && state.outcome != "stand" && state.outcome != "pulse")
        throw DescriptionError(fmt::format("{}: outcome '{}' is not follow, stand or pulse", where, state.outcome));
    if (state.outcome == "stand") {
        if (!state.delay_from.empty())
            throw DescriptionError(fmt::format("{}: a standing output has no delay_from", where));
    } else if (constraint.pulse_width()) {
        if (state.delay_from != "opening" && state.delay_from != "closing")
            throw DescriptionError(fmt::format("{}: delay_from must be opening or closing", where));
    } else if (state.delay_from != constraint.pin && state.delay_from != constraint.related_pin) {
        throw DescriptionError(fmt::format("{}: delay_from must be {} or {}", where, constraint.pin,
                                           constraint.related_pin));
    }

    // GCLK pulses after a rising edge and falls with the next edge of the clock
    if (state.outcome == "pulse") {
        const bool trigger_rises = constraint.pulse_width()
                                       ? (state.delay_from == "opening") == state.data_rises()
                                       : constraint.related_rises(state);
        if (!trigger_rises || (!constraint.pulse_width() && !constraint.related_returns))
            throw DescriptionError(fmt::format("{}: a pulse needs a rising related pin that returns", where));
        if (state.start.at(constraint.output) != 0)
            throw DescriptionError(fmt::format("{}: a pulse starts with {} low", where, constraint.output));
    }

    // storage nodes are checked before the searched edge of a setup or hold
    for (const auto& [node, level] : state.stored) {
        (void)level;
        if (node.empty() || node.find_first_of(" \t#().=") != std::string::npos)
            throw DescriptionError(fmt::format("{}: stored node '{}' is not a plain netlist node name", where, node));
        for (const auto& pin : cell.pins)
            if (pin.name == node && pin.direction != "internal")
                throw DescriptionError(fmt::format("{}: stored names {}, which is a pin", where, node));
    }
    if (!state.stored.empty() && constraint.pulse_width())
        throw DescriptionError(fmt::format("{}: a pulse width's state takes no stored levels", where));
    if (!state.initial_condition.empty() && state.stored.empty())
        throw DescriptionError(fmt::format("{}: an initial condition needs stored levels", where));
    if (state.initial_condition.size() > 1 && !state.prelude.empty())
        throw DescriptionError(fmt::format("{}: an initial condition in every history leaves no room for a prelude",
                                           where));
    if (state.initial_condition.size() == 1 && state.prelude.empty())
        throw DescriptionError(fmt::format("{}: an initial condition in the {} history needs a prelude for the other",
                                           where, state.initial_condition.front()));

    auto levels = state.start;
    for (std::size_t i = 0; i < state.prelude.size(); ++i) {
        const auto& edge = state.prelude[i];
        const auto edge_where = fmt::format("{} prelude edge {}", where, i + 1);
        if (cell.pin(edge.pin).direction != "input")
            throw DescriptionError(fmt::format("{}: {} is not an input", edge_where, edge.pin));
        if (levels[edge.pin] == edge.to)
            throw DescriptionError(fmt::format("{}: {} is already at {}", edge_where, edge.pin, edge.to));
        levels[edge.pin] = edge.to;
    }
    for (const auto& input : cell.inputs())
        if (levels.at(input) != state.start.at(input))
            throw DescriptionError(fmt::format("{}: the prelude leaves {} at {}, not at its start level", where,
                                               input, levels.at(input)));
}

ConstraintDescription parse_constraint(const CellDescription& cell, const toml::table& table,
                                       const std::string& file_name)
{
    ConstraintDescription constraint;
    constraint.name = need_string(table, "name", file_name + " constraint");
    const auto where = fmt::format("{} constraint {}", file_name, constraint.name);
    check_keys(table,
               {"name", "pin", "related_pin", "timing_type", "output", "related_returns", "return_after", "histories",
                "state"},
               where);
    constraint.pin = need_string(table, "pin", where);
    constraint.related_pin = need_string(table, "related_pin", where);
    constraint.timing_type = need_string(table, "timing_type", where);
    constraint.output = need_string(table, "output", where);
    if (table.contains("related_returns")) {
        auto value = table["related_returns"].value<bool>();
        if (!value || !table["related_returns"].is_boolean())
            throw DescriptionError(fmt::format("{}: 'related_returns' must be true or false", where));
        constraint.related_returns = *value;
    }
    for (const auto& name : {constraint.pin, constraint.related_pin, constraint.output}) {
        try {
            cell.pin(name);
        } catch (const DescriptionError& error) {
            throw DescriptionError(fmt::format("{}: {}", where, error.what()));
        }
    }
    if (constraint.timing_type != "setup_rising" && constraint.timing_type != "hold_rising" &&
        constraint.timing_type != "setup_falling" && constraint.timing_type != "hold_falling" &&
        !constraint.pulse_width())
        throw DescriptionError(fmt::format("{}: timing_type '{}' is not setup or hold, rising or falling, or "
                                           "min_pulse_width",
                                           where, constraint.timing_type));
    if (cell.pin(constraint.pin).direction != "input")
        throw DescriptionError(fmt::format("{}: {} is not an input", where, constraint.pin));
    if (constraint.pulse_width()) {
        if (constraint.related_pin != constraint.pin)
            throw DescriptionError(fmt::format("{}: a pulse width is related to its own pin", where));
        if (constraint.related_returns)
            throw DescriptionError(fmt::format("{}: a pulse width takes no related_returns; a pulse timed from "
                                               "the closing edge brings the pin back",
                                               where));
    } else if (cell.pin(constraint.related_pin).direction != "input" || constraint.related_pin == constraint.pin) {
        throw DescriptionError(fmt::format("{}: {} is not another input", where, constraint.related_pin));
    }
    if (cell.pin(constraint.output).direction != "output")
        throw DescriptionError(fmt::format("{}: {} is not an output", where, constraint.output));

    // the related pin's high (or low) phase before it returns
    if (table.contains("return_after")) {
        auto value = table["return_after"].value<double>();
        if (!value || !std::isfinite(*value) || *value <= 0.0)
            throw DescriptionError(fmt::format("{}: 'return_after' must be a positive number of ns", where));
        if (!constraint.related_returns)
            throw DescriptionError(fmt::format("{}: 'return_after' needs related_returns = true", where));
        constraint.return_after = *value;
    }

    // the histories of the old value, both unless the description narrows them
    if (constraint.pulse_width()) {
        if (table.contains("histories"))
            throw DescriptionError(fmt::format("{}: a pulse width has no old value, so no histories", where));
        constraint.histories = {history_none};
    } else if (table.contains("histories")) {
        auto array = table["histories"].as_array();
        if (!array || array->empty())
            throw DescriptionError(fmt::format("{}: 'histories' must list held, changed or both", where));
        for (const auto& node : *array) {
            auto name = node.value<std::string>();
            if (!name || (*name != history_held && *name != history_changed))
                throw DescriptionError(fmt::format("{}: 'histories' must list held, changed or both", where));
            if (std::find(constraint.histories.begin(), constraint.histories.end(), *name) !=
                constraint.histories.end())
                throw DescriptionError(fmt::format("{}: history {} stands twice", where, *name));
            constraint.histories.push_back(*name);
        }
    } else {
        constraint.histories = {history_held, history_changed};
    }

    bool rise = false;
    bool fall = false;
    for (const auto& node : need_array(table, "state", where)) {
        const auto& state_table = as_table(node, where + " state");
        ConstraintState state;
        state.name = need_string(state_table, "name", where + " state");
        const auto state_where = fmt::format("{} state '{}'", where, state.name);
        check_keys(state_table,
                   {"name", "table", "start", "prelude", "outcome", "delay_from", "stored", "initial_condition"},
                   state_where);
        state.table = need_string(state_table, "table", state_where);
        state.outcome = need_string(state_table, "outcome", state_where);
        state.delay_from = get_string(state_table, "delay_from");
        auto start = state_table["start"].as_table();
        if (!start)
            throw DescriptionError(fmt::format("{}: 'start' is missing", state_where));
        state.start = level_map(*start, state_where + " start");
        if (auto prelude = state_table["prelude"].as_array()) {
            for (const auto& edge_node : *prelude) {
                const auto& edge_table = as_table(edge_node, state_where + " prelude");
                check_keys(edge_table, {"pin", "to"}, state_where + " prelude");
                state.prelude.push_back({need_string(edge_table, "pin", state_where + " prelude"),
                                         need_level(edge_table["to"], state_where + " prelude 'to'")});
            }
        }
        if (auto stored = state_table["stored"].as_table())
            state.stored = level_map(*stored, state_where + " stored");
        else if (state_table.contains("stored"))
            throw DescriptionError(fmt::format("{}: 'stored' must be a table of node levels", state_where));
        if (state_table.contains("initial_condition")) {
            const auto& node = state_table["initial_condition"];
            const auto flag = node.value<bool>();
            const auto history = node.value<std::string>();
            if (node.is_boolean() && flag) {
                if (*flag)
                    state.initial_condition = {history_held, history_changed};
            } else if (node.is_string() && history && (*history == history_held || *history == history_changed)) {
                state.initial_condition = {*history};
            } else {
                throw DescriptionError(fmt::format("{}: 'initial_condition' must be true, false, \"{}\" or \"{}\"",
                                                   state_where, history_held, history_changed));
            }
        }
        check_constraint_state(cell, constraint, state, state_where);
        for (const auto& other : constraint.states)
            if (other.name == state.name)
                throw DescriptionError(fmt::format("{}: the state name stands twice", state_where));
        rise |= state.data_rises();
        fall |= !state.data_rises();
        constraint.states.push_back(state);
    }
    if (!constraint.pulse_width() && (!rise || !fall))
        throw DescriptionError(fmt::format("{}: the states must cover rise_constraint and fall_constraint", where));
    return constraint;
}

}  // namespace

const PinDescription& CellDescription::pin(const std::string& pin_name) const
{
    for (const auto& item : pins)
        if (item.name == pin_name)
            return item;
    throw DescriptionError(fmt::format("cell {} has no pin {}", name, pin_name));
}

std::vector<std::string> CellDescription::inputs() const
{
    std::vector<std::string> result;
    for (const auto& item : pins)
        if (item.direction == "input")
            result.push_back(item.name);
    return result;
}

CellDescription parse_description(const std::string& text, const std::string& file_name)
{
    toml::table root;
    try {
        root = toml::parse(text, file_name);
    } catch (const toml::parse_error& error) {
        throw DescriptionError(fmt::format("{}:{}: {}", file_name, error.source().begin.line,
                                           error.description()));
    }

    check_keys(root, {"name", "netlist", "side_slew", "capacitance_slew", "pin", "pg_pin", "cell_attributes",
                      "latch", "statetable", "ff", "test_cell", "arc", "constraint", "capacitance"}, file_name);

    CellDescription cell;
    cell.name = need_string(root, "name", file_name);
    cell.netlist = need_string(root, "netlist", file_name);
    if (cell.netlist != "kit" && cell.netlist != "extracted")
        throw DescriptionError(fmt::format("{}: netlist must be kit or extracted", file_name));
    cell.side_slew = need_positive(root, "side_slew", file_name);
    cell.capacitance_slew = need_positive(root, "capacitance_slew", file_name);

    // pins
    for (const auto& node : need_array(root, "pin", file_name)) {
        const auto& table = as_table(node, file_name + " pin");
        PinDescription pin;
        pin.name = need_string(table, "name", file_name + " pin");
        const auto where = fmt::format("{} pin {}", file_name, pin.name);
        check_keys(table, {"name", "direction", "clock", "function", "state_function", "internal_node", "attributes"},
                   where);
        pin.direction = need_string(table, "direction", where);
        if (pin.direction != "input" && pin.direction != "output" && pin.direction != "internal")
            throw DescriptionError(fmt::format("{}: direction '{}' is not input, output or internal",
                                               where, pin.direction));
        pin.clock = table["clock"].value_or(false);
        pin.function = get_string(table, "function");
        pin.state_function = get_string(table, "state_function");
        pin.internal_node = get_string(table, "internal_node");
        if (auto attributes = table["attributes"].as_table())
            pin.attributes = string_map(*attributes, where);
        cell.pins.push_back(pin);
    }

    for (const auto& node : need_array(root, "pg_pin", file_name)) {
        const auto& table = as_table(node, file_name + " pg_pin");
        PgPinDescription pg;
        pg.name = need_string(table, "name", file_name + " pg_pin");
        const auto where = fmt::format("{} pg_pin {}", file_name, pg.name);
        check_keys(table, {"name", "pg_type", "voltage_name", "related_bias_pin", "physical_connection"}, where);
        pg.pg_type = need_string(table, "pg_type", where);
        pg.voltage_name = need_string(table, "voltage_name", where);
        pg.related_bias_pin = get_string(table, "related_bias_pin");
        pg.physical_connection = get_string(table, "physical_connection");
        cell.pg_pins.push_back(pg);
    }

    if (auto attributes = root["cell_attributes"].as_table())
        cell.cell_attributes = string_map(*attributes, file_name + " cell_attributes");
    if (auto latch = root["latch"].as_table()) {
        check_keys(*latch, {"variables", "data_in", "enable"}, file_name + " latch");
        cell.latch = string_map(*latch, file_name + " latch");
        if (cell.latch->size() != 3 || !two_names(cell.latch->at("variables")))
            throw DescriptionError(fmt::format("{} latch: needs two variables, data_in and enable", file_name));
    }
    if (auto statetable = root["statetable"].as_table()) {
        check_keys(*statetable, {"inputs", "state", "table"}, file_name + " statetable");
        cell.statetable = string_map(*statetable, file_name + " statetable");
        if (cell.statetable->size() != 3)
            throw DescriptionError(fmt::format("{} statetable: needs inputs, state and table", file_name));
    }

    if (auto ff = root["ff"].as_table()) {
        check_keys(*ff, {"variables", "clocked_on", "next_state"}, file_name + " ff");
        cell.ff = string_map(*ff, file_name + " ff");
        if (cell.ff->size() != 3 || !two_names(cell.ff->at("variables")))
            throw DescriptionError(fmt::format("{} ff: needs two variables, clocked_on and next_state", file_name));
        if (cell.pin(cell.ff->at("clocked_on")).direction != "input")
            throw DescriptionError(fmt::format("{} ff: clocked_on {} is not an input", file_name,
                                               cell.ff->at("clocked_on")));
    }
    if (auto test_cell = root["test_cell"].as_table()) {
        const auto where = file_name + " test_cell";
        check_keys(*test_cell, {"next_state", "signal_type"}, where);
        if (!cell.ff)
            throw DescriptionError(fmt::format("{}: a test cell needs the cell's ff", where));
        cell.test_cell = std::map<std::string, std::string>{{"next_state", need_string(*test_cell, "next_state", where)}};
        auto types = (*test_cell)["signal_type"].as_table();
        if (!types)
            throw DescriptionError(fmt::format("{}: 'signal_type' is missing", where));
        cell.signal_types = string_map(*types, where + " signal_type");
        for (const auto& [pin, type] : cell.signal_types) {
            const bool output = type == "test_scan_out";
            if (type != "test_scan_in" && type != "test_scan_enable" && !output)
                throw DescriptionError(fmt::format("{}: signal_type '{}' of {} is not a scan type", where, type, pin));
            const auto found = std::find_if(cell.pins.begin(), cell.pins.end(),
                                            [&](const PinDescription& item) { return item.name == pin; });
            if (found == cell.pins.end() || found->direction != (output ? "output" : "input"))
                throw DescriptionError(fmt::format("{}: {} is not an {} of the cell, as {} needs", where, pin,
                                                   output ? "output" : "input", type));
        }
    }
    if (cell.latch && cell.ff)
        throw DescriptionError(fmt::format("{}: a cell is a latch or a flip-flop, not both", file_name));

    // arcs and their side states
    for (const auto& node : need_array(root, "arc", file_name)) {
        const auto& table = as_table(node, file_name + " arc");
        ArcDescription arc;
        arc.name = need_string(table, "name", file_name + " arc");
        const auto where = fmt::format("{} arc {}", file_name, arc.name);
        check_keys(table, {"name", "pin", "related_pin", "timing_type", "timing_sense", "when", "state"}, where);
        arc.pin = need_string(table, "pin", where);
        arc.related_pin = need_string(table, "related_pin", where);
        arc.timing_type = need_string(table, "timing_type", where);
        arc.timing_sense = get_string(table, "timing_sense");
        arc.when = get_string(table, "when");
        if (cell.pin(arc.pin).direction != "output")
            throw DescriptionError(fmt::format("{}: {} is not an output", where, arc.pin));
        if (cell.pin(arc.related_pin).direction != "input")
            throw DescriptionError(fmt::format("{}: {} is not an input", where, arc.related_pin));

        bool measures_rise = false;
        bool measures_fall = false;
        for (const auto& state_node : need_array(table, "state", where)) {
            const auto& state_table = as_table(state_node, where + " state");
            SideState state;
            state.name = need_string(state_table, "name", where + " state");
            const auto state_where = fmt::format("{} state '{}'", where, state.name);
            check_keys(state_table, {"name", "start", "events"}, state_where);
            auto start = state_table["start"].as_table();
            if (!start)
                throw DescriptionError(fmt::format("{}: 'start' is missing", state_where));
            state.start = level_map(*start, state_where + " start");

            for (const auto& event_node : need_array(state_table, "events", state_where)) {
                const auto& event_table = as_table(event_node, state_where + " event");
                Event event;
                event.pin = need_string(event_table, "pin", state_where + " event");
                event.to = need_level(event_table["to"], state_where + " event 'to'");
                if (!event_table.contains(arc.pin))
                    throw DescriptionError(fmt::format("{}: an event gives no level for {}",
                                                       state_where, arc.pin));
                event.output = need_level(event_table[arc.pin], state_where + " event output");
                event.measure = event_table["measure"].value_or(false);
                for (const auto& [key, value] : event_table) {
                    (void)value;
                    const std::string name(key.str());
                    if (name != "pin" && name != "to" && name != "measure" && name != arc.pin)
                        throw DescriptionError(fmt::format("{}: unknown event key '{}'", state_where, name));
                }
                state.events.push_back(event);
            }
            check_state(cell, arc, state, state_where);

            int level = state.start.count(arc.pin) ? state.start.at(arc.pin) : -1;
            for (const auto& event : state.events) {
                if (event.measure) {
                    measures_rise |= event.output == 1 && level == 0;
                    measures_fall |= event.output == 0 && level == 1;
                }
                level = event.output;
            }
            arc.states.push_back(state);
        }
        if (!measures_rise || !measures_fall)
            throw DescriptionError(fmt::format("{}: the states must measure both a rising and a falling {}",
                                               where, arc.pin));
        cell.arcs.push_back(arc);
    }

    // constraint arcs
    if (auto array = root["constraint"].as_array()) {
        for (const auto& node : *array) {
            auto constraint = parse_constraint(cell, as_table(node, file_name + " constraint"), file_name);
            for (const auto& other : cell.constraints)
                if (other.name == constraint.name || (other.pin == constraint.pin &&
                                                       other.related_pin == constraint.related_pin &&
                                                       other.timing_type == constraint.timing_type))
                    throw DescriptionError(fmt::format("{} constraint {}: a second {} of {} against {}", file_name,
                                                       constraint.name, constraint.timing_type, constraint.pin,
                                                       constraint.related_pin));
            cell.constraints.push_back(constraint);
        }
    }

    // capacitance states
    if (auto array = root["capacitance"].as_array()) {
        for (const auto& node : *array) {
            const auto& table = as_table(node, file_name + " capacitance");
            CapacitanceDescription capacitance;
            capacitance.pin = need_string(table, "pin", file_name + " capacitance");
            const auto where = fmt::format("{} capacitance {}", file_name, capacitance.pin);
            check_keys(table, {"pin", "hold"}, where);
            if (cell.pin(capacitance.pin).direction != "input")
                throw DescriptionError(fmt::format("{}: not an input", where));
            if (auto hold = table["hold"].as_table())
                capacitance.hold = level_map(*hold, where + " hold");
            for (const auto& input : cell.inputs())
                if (input != capacitance.pin && !capacitance.hold.count(input))
                    throw DescriptionError(fmt::format("{}: hold has no level for {}", where, input));
            cell.capacitances.push_back(capacitance);
        }
    }
    for (const auto& input : cell.inputs()) {
        auto found = std::find_if(cell.capacitances.begin(), cell.capacitances.end(),
                                  [&](const auto& item) { return item.pin == input; });
        if (found == cell.capacitances.end())
            throw DescriptionError(fmt::format("{}: input {} has no capacitance entry", file_name, input));
    }
    return cell;
}

CellDescription load_description(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw DescriptionError(fmt::format("cannot read cell description {}", path));
    std::stringstream text;
    text << file.rdbuf();
    return parse_description(text.str(), path);
}

}  // namespace nodelle
