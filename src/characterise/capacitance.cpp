// ---------------------------------------------------------------------------
// capacitance.cpp  input pin capacitance by charge over swing
// ---------------------------------------------------------------------------
#include "characterise/capacitance.h"

#include <cmath>

#include <fmt/format.h>

#include "characterise/cell_deck.h"
#include "characterise/table.h"
#include "corner/units.h"
#include "spice/stimulus.h"

namespace nodelle {

namespace {

constexpr double first_edge = 0.5e-9;     // s
constexpr double settle = 1.0e-9;         // s after each edge, inside the integral
constexpr double output_load = 1e-15;     // F on every output

}  // namespace

CapacitanceSweep make_capacitance_sweep(const CellDescription& cell, const Corner& corner,
                                        const SimulationSetting& setting, const std::vector<std::string>& ports)
{
    const double vdd = setting.vdd;
    const double time_unit = seconds_per_time_unit(corner);
    CapacitanceSweep sweep;
    std::string point_lines;
    std::string first_sources;

    for (std::size_t index = 0; index < cell.capacitances.size(); ++index) {
        const auto& entry = cell.capacitances[index];
        sweep.pins.push_back(entry.pin);


        auto rise = input_edge(corner, cell.capacitance_slew, true);
        auto fall = input_edge(corner, cell.capacitance_slew, false);
        for (auto& step : rise)
            step.first *= time_unit;
        for (auto& step : fall)
            step.first *= time_unit;
        const double rise_start = first_edge;
        const double rise_end = rise_start + rise.back().first + settle;
        const double fall_start = rise_end + first_edge;
        const double fall_end = fall_start + fall.back().first + settle;
        const auto sources = pulsed_sources(cell, entry, vdd, rise_start, rise, fall_start, fall);

        std::string lines = fmt::format("* pin {}\n", entry.pin);
        for (const auto& pwl : sources)
            lines += fmt::format("alter @V{}[pwl] = {}\n", pwl.pin(), pwl.alter_vector());
        lines += fmt::format("tran {} {}\n", spice_number(setting.time_step), spice_number(fall_end + first_edge));
        lines += fmt::format("meas tran qr INTEG i(V{}) FROM={} TO={}\n", entry.pin, spice_number(rise_start),
                             spice_number(rise_end));
        lines += fmt::format("meas tran qf INTEG i(V{}) FROM={} TO={}\n", entry.pin, spice_number(fall_start),
                             spice_number(fall_end));
        lines += fmt::format("echo \"point {} qr=$&qr qf=$&qf\"\n", index);
        point_lines += lines;

        if (index == 0)
            for (const auto& pwl : sources)
                first_sources += fmt::format("V{} {} 0 {}\n", pwl.pin(), pwl.pin(), pwl.source_text());
    }

    const auto title = fmt::format("nodelle capacitance {}", cell.name);
    sweep.job = input_pin_job(cell, corner, setting, ports, title, "capacitance.sp", first_sources, point_lines,
                              output_load, {"qr", "qf"});
    return sweep;
}

std::map<std::string, PinCapacitance> read_capacitance_sweep(const CapacitanceSweep& sweep,
                                                             const JobResult& result, const Corner& corner,
                                                             double vdd)
{
    if (result.points.size() != sweep.pins.size())
        throw MeasureError(fmt::format("{}: {} points read, {} expected", sweep.job.name, result.points.size(),
                                       sweep.pins.size()));
    const double unit = farads_per_load_unit(corner);
    std::vector<PinCapacitance> capacitances;
    for (std::size_t index = 0; index < sweep.pins.size(); ++index) {
        const auto& values = result.points[index];
        // the source delivers charge on a rising edge and takes it back on a falling one
        const double rise_charge = -values.at("qr");
        const double fall_charge = values.at("qf");
        if (!(rise_charge > 0.0) || !(fall_charge > 0.0))
            throw MeasureError(fmt::format("{}: pin {} charge has the wrong sign (rise {} C, fall {} C)",
                                           sweep.job.name, sweep.pins[index], rise_charge, fall_charge));
        capacitances.push_back({rise_charge / vdd / unit, fall_charge / vdd / unit});
    }
    return largest_per_pin(sweep.pins, capacitances);
}

std::map<std::string, PinCapacitance> largest_per_pin(const std::vector<std::string>& pins,
                                                      const std::vector<PinCapacitance>& values)
{
    if (pins.size() != values.size())
        throw MeasureError("capacitance states and values differ in number");
    std::map<std::string, std::vector<double>> rises;
    std::map<std::string, std::vector<double>> falls;
    for (std::size_t index = 0; index < pins.size(); ++index) {
        rises[pins[index]].push_back(values[index].rise);
        falls[pins[index]].push_back(values[index].fall);
    }
    std::map<std::string, PinCapacitance> result;
    for (const auto& [pin, rise] : rises)
        result[pin] = {slowest(rise).first, slowest(falls.at(pin)).first};
    return result;
}

}  // namespace nodelle
