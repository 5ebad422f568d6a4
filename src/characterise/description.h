// ---------------------------------------------------------------------------
// description.h  cell descriptions from cells/CELL.toml
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace nodelle {

class DescriptionError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct PinDescription {
    std::string name;
    std::string direction;              // input, output, internal
    bool clock = false;
    std::string function;               // output function
    std::string state_function;         // clock gate output
    std::string internal_node;          // internal pin
    std::map<std::string, std::string> attributes;   // clock_gate_*_pin and the like
};

struct PgPinDescription {
    std::string name;
    std::string pg_type;
    std::string voltage_name;
    std::string related_bias_pin;
    std::string physical_connection;
};

// One input edge of a state's sequence and the output level that must follow
struct Event {
    std::string pin;
    int to = 0;
    int output = 0;
    bool measure = false;
};

// A flip-flop's output is unknown at the operating point, so its start may
// leave the output out; the first edge then sets it and is not measured.
struct SideState {
    std::string name;
    std::map<std::string, int> start;   // every input, and the output's level where known
    std::vector<Event> events;
};

struct ArcDescription {
    std::string name;
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string timing_sense;
    std::string when;
    std::vector<SideState> states;
};

// One input edge that sets up the stored state before a constraint probe
struct PreludeEdge {
    std::string pin;
    int to = 0;
};

// The probe of one constraint table in one side state. `start` holds every
// input and the output just before the probed edge, so the constrained pin is
// at its old level there. The outcome names what the output must do:
//   follow  end at the other rail (latch setup, flop capture)
//   stand   keep its level (latch hold, clock gate disable)
//   pulse   reach 90% of the swing and stay until the clock falls
// A pulse width's probed edge is the pulse's opening edge and its related
// edge the closing one. There the output's start level is the level once the
// opening edge has acted, and delay_from names the edge, opening or closing.
//
// `stored` gives the level of storage nodes of the netlist (inside Xdut)
// just before the searched edge. Every setup and hold probe measures them
// there, with the output, and a wrong level is an error. Where a prelude
// cannot set them without moving the constrained pin, `initial_condition`
// sets them by .ic, in every history (true, and the state has no prelude)
// or in one (its name, and the prelude runs in the other). A flop's prelude
// clock pulse captures the constrained pin's level, which is the old one in
// the held history and the new one in the changed history.
struct ConstraintState {
    std::string name;
    std::string table;                  // rise_constraint or fall_constraint
    std::map<std::string, int> start;
    std::vector<PreludeEdge> prelude;
    std::string outcome;
    std::string delay_from;             // pin or pulse edge that times the output edge (follow, pulse)
    std::map<std::string, int> stored;  // storage node and its level before the searched edge
    std::vector<std::string> initial_condition;   // histories whose stored levels .ic sets

    bool data_rises() const { return table == "rise_constraint"; }
    bool set_by_initial_condition(const std::string& history) const;
    // the prelude of one history, empty where .ic sets the stored levels
    std::vector<PreludeEdge> prelude_in(const std::string& history) const;
};

// The old value of a setup or hold's constrained pin comes from the
// operating point (held) or from an edge shortly before the window
// (changed). A pulse width has no old value to search, and its one history
// is none.
constexpr const char* history_held = "held";
constexpr const char* history_changed = "changed";
constexpr const char* history_none = "none";

struct ConstraintDescription {
    std::string name;
    std::string pin;                    // constrained pin
    std::string related_pin;
    std::string timing_type;            // setup_rising, hold_rising, setup_falling, hold_falling
    std::string output;
    bool related_returns = false;       // the related pin goes back once the output has answered
    double return_after = 0.0;          // ns from the end of the related ramp to the start of its return;
                                        // 0 places the return P + 100 ps after the ramp
    std::vector<std::string> histories; // held and changed, or none for a pulse width
    std::vector<ConstraintState> states;

    bool pulse_width() const { return timing_type == "min_pulse_width"; }
    bool setup() const
    {
        return timing_type == "setup_rising" || timing_type == "setup_falling" || pulse_width();
    }
    // the related edge's direction; a pulse's closing edge goes against its opening one
    bool related_rises(const ConstraintState& state) const
    {
        return pulse_width() ? !state.data_rises() : timing_type == "setup_rising" || timing_type == "hold_rising";
    }
    // a pulse that GCLK makes after the closing edge needs the pin to go back
    bool returns(const ConstraintState& state) const
    {
        return pulse_width() ? state.outcome == "pulse" && state.delay_from == "closing" : related_returns;
    }
};

struct CapacitanceDescription {
    std::string pin;
    std::map<std::string, int> hold;    // the other inputs
};

struct CellDescription {
    std::string name;
    std::string netlist;                // "kit" or "extracted"
    std::vector<PinDescription> pins;
    std::vector<PgPinDescription> pg_pins;
    std::map<std::string, std::string> cell_attributes;   // e.g. clock_gating_integrated_cell
    std::optional<std::map<std::string, std::string>> latch;   // variables, data_in, enable
    std::optional<std::map<std::string, std::string>> statetable;  // inputs, state, table
    std::optional<std::map<std::string, std::string>> ff;          // variables, clocked_on, next_state
    std::optional<std::map<std::string, std::string>> test_cell;   // next_state of the ff without scan
    std::map<std::string, std::string> signal_types;               // test_cell pins: test_scan_in and the like
    std::vector<ArcDescription> arcs;
    std::vector<ConstraintDescription> constraints;
    std::vector<CapacitanceDescription> capacitances;
    double side_slew = 0.0;             // library slew of pins other than the related one
    double capacitance_slew = 0.0;

    const PinDescription& pin(const std::string& name) const;
    std::vector<std::string> inputs() const;
};

CellDescription parse_description(const std::string& text, const std::string& file_name);
CellDescription load_description(const std::string& path);

}  // namespace nodelle
