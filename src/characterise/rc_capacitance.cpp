// ---------------------------------------------------------------------------
// rc_capacitance.cpp  pin capacitance from an RC delay, second method
// ---------------------------------------------------------------------------
#include "characterise/rc_capacitance.h"

#include <cmath>

#include <fmt/format.h>

#include "characterise/cell_deck.h"
#include "corner/units.h"
#include "spice/stimulus.h"

namespace nodelle {

namespace {

constexpr double first_edge = 0.5e-9;     // s
constexpr double step = 1e-12;            // s, edge of the source behind the resistor
constexpr double settle = 3e-9;           // s, about ten RC for 3 fF
constexpr double output_load = 1e-15;     // F on every output

}  // namespace

RcSweep make_rc_sweep(const CellDescription& cell, const Corner& corner, const SimulationSetting& setting,
                      const std::vector<std::string>& ports)
{
    const double vdd = setting.vdd;
    const double threshold = 0.5 * vdd;
    RcSweep sweep;
    std::string point_lines;
    std::string first_sources;
    const std::vector<std::pair<double, double>> rise = {{0.0, 0.0}, {step, 1.0}};
    const std::vector<std::pair<double, double>> fall = {{0.0, 1.0}, {step, 0.0}};

    for (std::size_t index = 0; index < cell.capacitances.size(); ++index) {
        const auto& entry = cell.capacitances[index];
        sweep.pins.push_back(entry.pin);

        const double rise_start = first_edge;
        const double fall_start = rise_start + step + settle;
        const double stop = fall_start + step + settle;
        const auto sources = pulsed_sources(cell, entry, vdd, rise_start, rise, fall_start, fall);

        std::string lines = fmt::format("* pin {}\n", entry.pin);
        for (const auto& pwl : sources)
            lines += fmt::format("alter @Vdrive_{}[pwl] = {}\n", pwl.pin(), pwl.alter_vector());
        lines += fmt::format("tran {} {}\n", spice_number(setting.time_step), spice_number(stop));
        lines += fmt::format("meas tran tr TRIG v(drive_{0}) VAL={1} RISE=1 TARG v({0}) VAL={1} RISE=1\n", entry.pin,
                             spice_number(threshold));
        lines += fmt::format("meas tran tf TRIG v(drive_{0}) VAL={1} FALL=1 TARG v({0}) VAL={1} FALL=1\n", entry.pin,
                             spice_number(threshold));
        lines += fmt::format("echo \"point {} tr=$&tr tf=$&tf\"\n", index);
        point_lines += lines;

        if (index == 0)
            for (const auto& pwl : sources)
                first_sources += fmt::format("Vdrive_{0} drive_{0} 0 {1}\nRdrive_{0} drive_{0} {0} {2}\n", pwl.pin(),
                                             pwl.source_text(), spice_number(rc_resistance));
    }

    const auto title = fmt::format("nodelle RC capacitance {}", cell.name);
    sweep.job = input_pin_job(cell, corner, setting, ports, title, "rc_capacitance.sp", first_sources, point_lines,
                              output_load, {"tr", "tf"});
    return sweep;
}

std::map<std::string, PinCapacitance> read_rc_sweep(const RcSweep& sweep, const JobResult& result,
                                                    const Corner& corner)
{
    if (result.points.size() != sweep.pins.size())
        throw MeasureError(fmt::format("{}: {} points read, {} expected", sweep.job.name, result.points.size(),
                                       sweep.pins.size()));
    const double unit = farads_per_load_unit(corner);
    std::vector<PinCapacitance> capacitances;
    for (std::size_t index = 0; index < sweep.pins.size(); ++index) {
        const auto& values = result.points[index];
        const double rise = values.at("tr");
        const double fall = values.at("tf");
        if (!(rise > 0.0) || !(fall > 0.0))
            throw MeasureError(fmt::format("{}: pin {} has a delay that is not positive (rise {} s, fall {} s)",
                                           sweep.job.name, sweep.pins[index], rise, fall));
        const double scale = rc_resistance * std::log(2.0) * unit;
        capacitances.push_back({rise / scale, fall / scale});
    }
    return largest_per_pin(sweep.pins, capacitances);
}

CapacitanceComparison compare_capacitance(const std::map<std::string, PinCapacitance>& written,
                                          const std::map<std::string, PinCapacitance>& second, double bound)
{
    CapacitanceComparison comparison;
    for (const auto& [pin, value] : written) {
        auto found = second.find(pin);
        if (found == second.end()) {
            comparison.failures.push_back(fmt::format("{}: no second value", pin));
            continue;
        }
        const double charge = value.mean();
        const double delay = found->second.mean();
        if (!(value.rise > 0.0) || !(value.fall > 0.0) || !(found->second.rise > 0.0) ||
            !(found->second.fall > 0.0)) {
            comparison.failures.push_back(fmt::format("{}: a value is not positive", pin));
            continue;
        }
        const double error = (delay - charge) / charge;
        const auto line = fmt::format("{}: charge over swing {:.6f} (rise {:.6f}, fall {:.6f}), RC delay {:.6f} "
                                      "(rise {:.6f}, fall {:.6f}), {:+.1f}%",
                                      pin, charge, value.rise, value.fall, delay, found->second.rise,
                                      found->second.fall, 100.0 * error);
        comparison.lines.push_back(line);
        if (std::fabs(error) > bound)
            comparison.failures.push_back(line + fmt::format(" (bound {:.0f}%)", 100.0 * bound));
    }
    for (const auto& [pin, value] : second) {
        (void)value;
        if (!written.count(pin))
            comparison.failures.push_back(fmt::format("{}: no written value", pin));
    }
    return comparison;
}

}  // namespace nodelle
