// ---------------------------------------------------------------------------
// cell_deck.h  parts shared by every deck of a cell
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "characterise/description.h"
#include "corner/corner.h"
#include "spice/deck.h"
#include "spice/runner.h"
#include "spice/stimulus.h"

namespace nodelle {

std::string supply_lines(const CellDescription& cell, const Corner& corner);
std::string port_list(const std::vector<std::string>& ports);

// Fields that every deck template shares
std::map<std::string, std::string> deck_fields(const CellDescription& cell, const Corner& corner,
                                               const SimulationSetting& setting,
                                               const std::vector<std::string>& ports, const std::string& title);

// Every input at its held level, and the measured one pulsed from 0 V to vdd and back
std::vector<Pwl> pulsed_sources(const CellDescription& cell, const CapacitanceDescription& entry, double vdd,
                                double rise_start, const std::vector<std::pair<double, double>>& rise,
                                double fall_start, const std::vector<std::pair<double, double>>& fall);

// A fixed load on every output, for decks that measure inputs
std::string output_loads(const CellDescription& cell, double farads);

// A deck that pulses each input pin in turn, one point a capacitance entry
Job input_pin_job(const CellDescription& cell, const Corner& corner, const SimulationSetting& setting,
                  const std::vector<std::string>& ports, const std::string& title, const std::string& deck_template,
                  const std::string& sources, const std::string& points, double output_load,
                  const std::vector<std::string>& measures);

}  // namespace nodelle
