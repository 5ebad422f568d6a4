// ---------------------------------------------------------------------------
// deck.h  deck templates and the simulation setting
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>

namespace nodelle {

class DeckError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Fills {{key}} fields; a field with no value, or a value with no field, is an error
std::string render(const std::string& template_text, const std::map<std::string, std::string>& values,
                   const std::string& template_name);

std::string read_text(const std::string& path);

// What every deck of a run shares
struct SimulationSetting {
    std::string models;          // the model library file
    std::string section;         // tt
    std::string netlist;         // the cell netlist file
    std::string decks;           // folder of deck templates
    double vdd = 0.0;
    double temperature = 0.0;
    double time_step = 1e-12;    // tran step, which ngspice also takes as the largest step
    // The constraint search's step, from the step trial of fifteen points
    // (Constraint search step, Section 7): at 2 ps and 4 ps a point moved by
    // more than 0.1 ps from its value at 1 ps
    double search_step = 1e-12;
    // Its largest step (ngspice's TMAX), the search step where not set, and
    // truncation-error factor (TRTOL). No larger step with a tighter trtol
    // held every point within 0.1 ps of the fixed 1 ps step (Constraint search
    // tolerance, Section 7), so the step stays fixed.
    std::optional<double> search_largest_step;
    double search_trtol = 7.0;
};

}  // namespace nodelle
