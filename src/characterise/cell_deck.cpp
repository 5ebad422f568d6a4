// ---------------------------------------------------------------------------
// cell_deck.cpp  parts shared by every deck of a cell
// ---------------------------------------------------------------------------
#include "characterise/cell_deck.h"

#include <fmt/format.h>

namespace nodelle {

std::string supply_lines(const CellDescription& cell, const Corner& corner)
{
    std::string text;
    for (const auto& pg : cell.pg_pins) {
        bool found = false;
        for (const auto& [name, volts] : corner.voltage_map) {
            if (name == pg.voltage_name) {
                text += fmt::format("V{} {} 0 {}\n", pg.name, pg.name, spice_number(volts));
                found = true;
            }
        }
        if (!found)
            throw DescriptionError(fmt::format("{}: voltage_map has no {}", cell.name, pg.voltage_name));
    }
    return text;
}

std::string port_list(const std::vector<std::string>& ports)
{
    std::string text;
    for (const auto& port : ports)
        text += (text.empty() ? "" : " ") + port;
    return text;
}

std::map<std::string, std::string> deck_fields(const CellDescription& cell, const Corner& corner,
                                               const SimulationSetting& setting,
                                               const std::vector<std::string>& ports, const std::string& title)
{
    return {
        {"title", title},
        {"models", setting.models},
        {"section", setting.section},
        {"netlist", setting.netlist},
        {"temperature", spice_number(setting.temperature)},
        {"supplies", supply_lines(cell, corner)},
        {"ports", port_list(ports)},
        {"cell", cell.name},
    };
}

std::vector<Pwl> pulsed_sources(const CellDescription& cell, const CapacitanceDescription& entry, double vdd,
                                double rise_start, const std::vector<std::pair<double, double>>& rise,
                                double fall_start, const std::vector<std::pair<double, double>>& fall)
{
    std::vector<Pwl> sources;
    for (const auto& input : cell.inputs()) {
        sources.emplace_back(input, input == entry.pin ? 0.0 : entry.hold.at(input) * vdd);
        if (input == entry.pin) {
            sources.back().add_edge(rise_start, rise, 0.0, vdd);
            sources.back().add_edge(fall_start, fall, vdd, 0.0);
        }
    }
    return sources;
}

std::string output_loads(const CellDescription& cell, double farads)
{
    std::string loads;
    for (const auto& pin : cell.pins)
        if (pin.direction == "output")
            loads += fmt::format("Cload_{} {} 0 {}\n", pin.name, pin.name, spice_number(farads));
    return loads;
}

Job input_pin_job(const CellDescription& cell, const Corner& corner, const SimulationSetting& setting,
                  const std::vector<std::string>& ports, const std::string& title, const std::string& deck_template,
                  const std::string& sources, const std::string& points, double output_load,
                  const std::vector<std::string>& measures)
{
    auto fields = deck_fields(cell, corner, setting, ports, title);
    fields["sources"] = sources;
    fields["loads"] = output_loads(cell, output_load);
    fields["points"] = points;

    Job job;
    job.name = title;
    job.deck = render(read_text(setting.decks + "/" + deck_template), fields, deck_template);
    job.measures = measures;
    job.points = cell.capacitances.size();
    return job;
}

}  // namespace nodelle
