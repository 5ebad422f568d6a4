// ---------------------------------------------------------------------------
// corner.h  corner definition read from the kit header
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace nodelle {

struct TableIndex {
    std::string template_name;
    std::vector<double> index_1;
    std::vector<double> index_2;
};

// One kit timing group; only its index lines are kept
struct KitArc {
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string timing_sense;
    std::string when;
    std::map<std::string, TableIndex> tables;   // cell_rise, rise_constraint, ...
};

struct KitCell {
    std::string name;
    double area = 0.0;                          // from the LEF SIZE line
    std::vector<KitArc> arcs;
};

struct LuTemplate {
    std::string name;
    std::vector<std::string> variables;
};

struct DriverWaveform {
    std::string template_name;
    std::string name;                           // driver_waveform_name
    std::vector<double> slews;                  // index_1
    std::vector<double> voltages;               // index_2, share of swing
    std::vector<std::vector<double>> times;     // values, one row a slew
};

struct OperatingConditions {
    std::string name;
    double process = 0.0;
    double voltage = 0.0;
    double temperature = 0.0;
    std::string tree_type;
};

struct Corner {
    std::string name;                           // tt
    std::string kit_library;                    // library group name of the kit file
    std::string delay_model;
    std::string time_unit;
    std::string voltage_unit;
    std::string current_unit;
    std::string leakage_power_unit;
    std::string pulling_resistance_unit;
    double capacitive_load_scale = 0.0;         // capacitive_load_unit (1, pf)
    std::string capacitive_load_name;

    double input_threshold_rise = 0.0;          // percent
    double input_threshold_fall = 0.0;
    double output_threshold_rise = 0.0;
    double output_threshold_fall = 0.0;
    double slew_lower_rise = 0.0;
    double slew_upper_rise = 0.0;
    double slew_lower_fall = 0.0;
    double slew_upper_fall = 0.0;
    double slew_derate = 0.0;

    double nom_process = 0.0;
    double nom_voltage = 0.0;
    double nom_temperature = 0.0;
    std::string default_operating_conditions;
    std::vector<OperatingConditions> operating_conditions;
    std::vector<std::pair<std::string, double>> voltage_map;
    std::vector<LuTemplate> templates;
    std::optional<DriverWaveform> driver_waveform;

    std::map<std::string, KitCell> cells;
};

// reading
Corner read_corner(const std::string& name, const std::string& liberty_path,
                   const std::string& lef_path, const std::vector<std::string>& cells);
double lef_area(const std::string& lef_text, const std::string& cell, const std::string& file_name);

nlohmann::json to_json(const Corner& corner);
Corner corner_from_json(const nlohmann::json& json);
Corner load_corner(const std::string& path);

// slew arithmetic: a library slew s spans s * derate between the slew thresholds
double ramp_time(const Corner& corner, double slew, bool rising);
double written_slew(const Corner& corner, double threshold_time, bool rising);

// The input edge as (time, share of swing) pairs, from the driver waveform
// where the header has one, else a straight ramp
std::vector<std::pair<double, double>> input_edge(const Corner& corner, double slew, bool rising);

// The one kit arc that matches all four keys, where an empty `when` matches an
// arc without one. Failing that, a sole kit arc without when serves any `when`.
const KitArc& find_kit_arc(const KitCell& cell, const std::string& pin, const std::string& related_pin,
                           const std::string& timing_type, const std::string& when);

}  // namespace nodelle
