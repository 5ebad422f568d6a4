// ---------------------------------------------------------------------------
// corner.cpp  corner definition read from the kit header
// ---------------------------------------------------------------------------
#include "corner/corner.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "liberty/liberty.h"

namespace nodelle {

namespace lib = nodelle::liberty;

namespace {

const char* const kTableTypes[] = {"cell_rise",       "cell_fall",       "rise_transition",
                                   "fall_transition", "rise_constraint", "fall_constraint"};

std::string read_text(const std::string& path, const char* what) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error(fmt::format("cannot open {} file {}", what, path));
    std::ostringstream buffer;
    buffer << in.rdbuf();
    if (in.bad()) throw std::runtime_error(fmt::format("cannot read {} file {}", what, path));
    return buffer.str();
}

class HeaderReader {
public:
    HeaderReader(const lib::Group& library, const std::string& file) : library_(library), file_(file) {}

    const lib::Attribute& required(const std::string& name, bool complex) const {
        const lib::Attribute* a = library_.find(name);
        if (!a) {
            throw std::runtime_error(
                fmt::format("{}: the library header has no {} attribute, which is required", file_, name));
        }
        if (a->complex != complex || a->values.empty()) {
            throw std::runtime_error(fmt::format("{}:{}: {} is not written as {}", file_, a->line, name,
                                                 complex ? "name (value, ...) ;" : "name : value ;"));
        }
        return *a;
    }

    std::string text(const std::string& name) const { return required(name, false).values.front().text; }

    double number(const std::string& name) const {
        const lib::Attribute& a = required(name, false);
        return lib::to_number(a.values.front(), context(a));
    }

    std::string context(const lib::Attribute& a) const {
        return fmt::format("{}:{}: {}", file_, a.line, a.name);
    }
    std::string context(const lib::Group& g, const std::string& what) const {
        return fmt::format("{}:{}: {} ({}) {}", file_, g.line, g.type, g.arg(0), what);
    }

private:
    const lib::Group& library_;
    const std::string& file_;
};

double simple_number(const lib::Group& group, const std::string& name, const HeaderReader& reader,
                     bool required) {
    const lib::Attribute* a = group.find(name);
    if (!a) {
        if (required) throw std::runtime_error(reader.context(group, "has no " + name));
        return 0.0;
    }
    if (a->values.size() != 1) throw std::runtime_error(reader.context(*a) + ": expected one value");
    return lib::to_number(a->values.front(), reader.context(*a));
}

std::vector<double> index_line(const lib::Group& table, const std::string& name,
                               const HeaderReader& reader) {
    const lib::Attribute* a = table.find(name);
    if (!a) return {};
    if (!a->complex || a->values.size() != 1) {
        throw std::runtime_error(reader.context(*a) + ": expected one quoted list");
    }
    return lib::to_numbers(a->values.front(), reader.context(*a));
}

void check_increasing(const std::vector<double>& v, const std::string& context) {
    for (std::size_t i = 1; i < v.size(); ++i) {
        if (!(v[i] > v[i - 1])) throw std::runtime_error(context + ": values are not increasing");
    }
}

DriverWaveform read_driver_waveform(const lib::Group& g, const HeaderReader& reader) {
    DriverWaveform w;
    w.template_name = g.arg(0);
    if (const lib::Attribute* name = g.find("driver_waveform_name")) {
        if (name->values.size() != 1) throw std::runtime_error(reader.context(*name) + ": expected one value");
        w.name = name->values.front().text;
    }
    w.slews = index_line(g, "index_1", reader);
    w.voltages = index_line(g, "index_2", reader);
    if (w.slews.empty() || w.voltages.size() < 2) {
        throw std::runtime_error(reader.context(g, "needs index_1 and an index_2 of at least two voltages"));
    }
    check_increasing(w.slews, reader.context(g, "index_1"));
    check_increasing(w.voltages, reader.context(g, "index_2"));
    if (w.voltages.front() != 0.0 || w.voltages.back() != 1.0) {
        throw std::runtime_error(reader.context(g, "index_2: normalized voltages must run from 0 to 1"));
    }
    const lib::Attribute* values = g.find("values");
    if (!values) throw std::runtime_error(reader.context(g, "has no values"));
    for (const auto& row : values->values) {
        w.times.push_back(lib::to_numbers(row, reader.context(*values)));
    }
    if (w.times.size() != w.slews.size()) {
        throw std::runtime_error(fmt::format("{}: {} rows for {} slews", reader.context(*values),
                                             w.times.size(), w.slews.size()));
    }
    for (const auto& row : w.times) {
        if (row.size() != w.voltages.size()) {
            throw std::runtime_error(fmt::format("{}: a row of {} times for {} voltages",
                                                 reader.context(*values), row.size(), w.voltages.size()));
        }
        for (std::size_t i = 1; i < row.size(); ++i) {
            if (row[i] < row[i - 1]) throw std::runtime_error(reader.context(*values) + ": times decrease");
        }
    }
    return w;
}

std::string optional_text(const lib::Group& g, const std::string& name) {
    const lib::Attribute* a = g.find(name);
    return a && !a->values.empty() ? a->values.front().text : std::string();
}

KitCell read_cell(const lib::Group& cell, const HeaderReader& reader, const std::string& file) {
    KitCell kit;
    kit.name = cell.arg(0);
    for (const lib::Group* pin : cell.groups("pin")) {
        for (const lib::Group* timing : pin->groups("timing")) {
            KitArc arc;
            arc.pin = pin->arg(0);
            const lib::Attribute* related = timing->find("related_pin");
            if (!related || related->values.empty()) {
                throw std::runtime_error(fmt::format("{}:{}: cell {} pin {}: timing group has no related_pin",
                                                     file, timing->line, kit.name, arc.pin));
            }
            arc.related_pin = related->values.front().text;
            // Liberty's default timing_type is combinational
            arc.timing_type = optional_text(*timing, "timing_type");
            if (arc.timing_type.empty()) arc.timing_type = "combinational";
            arc.timing_sense = optional_text(*timing, "timing_sense");
            arc.when = optional_text(*timing, "when");
            for (const char* type : kTableTypes) {
                auto tables = timing->groups(type);
                if (tables.empty()) continue;
                if (tables.size() > 1) {
                    throw std::runtime_error(fmt::format("{}:{}: cell {} pin {}: two {} tables in one timing group",
                                                         file, tables[1]->line, kit.name, arc.pin, type));
                }
                const lib::Group& table = *tables.front();
                TableIndex index;
                index.template_name = table.arg(0);
                index.index_1 = index_line(table, "index_1", reader);
                index.index_2 = index_line(table, "index_2", reader);
                if (index.index_1.empty() && index.template_name != "scalar") {
                    throw std::runtime_error(fmt::format("{}:{}: cell {} pin {}: {} table has no index_1", file,
                                                         table.line, kit.name, arc.pin, type));
                }
                if (index.index_1.empty() && !index.index_2.empty()) {
                    throw std::runtime_error(fmt::format("{}:{}: cell {} pin {}: {} table has index_2 "
                                                         "without index_1",
                                                         file, table.line, kit.name, arc.pin, type));
                }
                arc.tables[type] = std::move(index);
            }
            kit.arcs.push_back(std::move(arc));
        }
    }
    return kit;
}

}  // namespace

// ---------------------------------------------------------------------------
// reading
// ---------------------------------------------------------------------------

Corner read_corner(const std::string& name, const std::string& liberty_path, const std::string& lef_path,
                   const std::vector<std::string>& cells) {
    lib::ParseOptions options;
    options.drop_cell_values = true;
    lib::Group library = lib::parse_file(liberty_path, options);
    if (library.type != "library") {
        throw std::runtime_error(fmt::format("{}:{}: the top level group is {}, not library", liberty_path,
                                             library.line, library.type));
    }
    HeaderReader h(library, liberty_path);

    Corner c;
    c.name = name;
    c.kit_library = library.arg(0);
    c.delay_model = h.text("delay_model");
    c.time_unit = h.text("time_unit");
    c.voltage_unit = h.text("voltage_unit");
    c.current_unit = h.text("current_unit");
    c.leakage_power_unit = h.text("leakage_power_unit");
    c.pulling_resistance_unit = h.text("pulling_resistance_unit");
    {
        const lib::Attribute& cap = h.required("capacitive_load_unit", true);
        if (cap.values.size() != 2) {
            throw std::runtime_error(h.context(cap) + ": expected (scale, unit)");
        }
        c.capacitive_load_scale = lib::to_number(cap.values[0], h.context(cap));
        c.capacitive_load_name = cap.values[1].text;
    }
    c.input_threshold_rise = h.number("input_threshold_pct_rise");
    c.input_threshold_fall = h.number("input_threshold_pct_fall");
    c.output_threshold_rise = h.number("output_threshold_pct_rise");
    c.output_threshold_fall = h.number("output_threshold_pct_fall");
    c.slew_lower_rise = h.number("slew_lower_threshold_pct_rise");
    c.slew_upper_rise = h.number("slew_upper_threshold_pct_rise");
    c.slew_lower_fall = h.number("slew_lower_threshold_pct_fall");
    c.slew_upper_fall = h.number("slew_upper_threshold_pct_fall");
    c.slew_derate = h.number("slew_derate_from_library");
    if (!(c.slew_upper_rise > c.slew_lower_rise) || !(c.slew_upper_fall > c.slew_lower_fall)) {
        throw std::runtime_error(fmt::format("{}: the upper slew thresholds must be above the lower ones",
                                             liberty_path));
    }
    if (!(c.slew_derate > 0.0)) {
        throw std::runtime_error(fmt::format("{}: slew_derate_from_library must be positive", liberty_path));
    }
    c.nom_process = h.number("nom_process");
    c.nom_voltage = h.number("nom_voltage");
    c.nom_temperature = h.number("nom_temperature");
    c.default_operating_conditions = h.text("default_operating_conditions");

    const lib::Group* waveform = nullptr;
    for (const auto& s : library.body) {
        if (!s.is_group) {
            if (s.attribute.name == "voltage_map") {
                const lib::Attribute& a = s.attribute;
                if (!a.complex || a.values.size() != 2) {
                    throw std::runtime_error(h.context(a) + ": expected (name, voltage)");
                }
                c.voltage_map.emplace_back(a.values[0].text, lib::to_number(a.values[1], h.context(a)));
            }
            continue;
        }
        const lib::Group& g = *s.group;
        if (g.type == "operating_conditions") {
            OperatingConditions oc;
            oc.name = g.arg(0);
            oc.process = simple_number(g, "process", h, true);
            oc.voltage = simple_number(g, "voltage", h, true);
            oc.temperature = simple_number(g, "temperature", h, true);
            oc.tree_type = optional_text(g, "tree_type");
            c.operating_conditions.push_back(std::move(oc));
        } else if (g.type == "lu_table_template") {
            LuTemplate t;
            t.name = g.arg(0);
            for (int n = 1;; ++n) {
                const lib::Attribute* v = g.find(fmt::format("variable_{}", n));
                if (!v) break;
                if (v->values.size() != 1) throw std::runtime_error(h.context(*v) + ": expected one value");
                t.variables.push_back(v->values.front().text);
            }
            c.templates.push_back(std::move(t));
        } else if (g.type == "normalized_driver_waveform") {
            if (waveform) {
                throw std::runtime_error(fmt::format("{}:{}: a second normalized_driver_waveform (first at line "
                                                     "{}); only one is supported",
                                                     liberty_path, g.line, waveform->line));
            }
            waveform = &g;
        }
    }
    if (waveform) c.driver_waveform = read_driver_waveform(*waveform, h);
    if (!c.default_operating_conditions.empty() && !c.operating_conditions.empty()) {
        bool found = std::any_of(c.operating_conditions.begin(), c.operating_conditions.end(),
                                 [&](const OperatingConditions& oc) {
                                     return oc.name == c.default_operating_conditions;
                                 });
        if (!found) {
            throw std::runtime_error(fmt::format("{}: default_operating_conditions {} names no "
                                                 "operating_conditions group",
                                                 liberty_path, c.default_operating_conditions));
        }
    }

    std::string lef_text;
    if (!cells.empty()) lef_text = read_text(lef_path, "LEF");
    auto kit_cells = library.groups("cell");
    for (const auto& cell_name : cells) {
        auto found = std::find_if(kit_cells.begin(), kit_cells.end(),
                                  [&](const lib::Group* g) { return g->arg(0) == cell_name; });
        if (found == kit_cells.end()) {
            throw std::runtime_error(fmt::format("{}: no cell {} in the library", liberty_path, cell_name));
        }
        KitCell kit = read_cell(**found, h, liberty_path);
        kit.area = lef_area(lef_text, cell_name, lef_path);
        c.cells[cell_name] = std::move(kit);
    }
    return c;
}

// ---------------------------------------------------------------------------
// JSON
// ---------------------------------------------------------------------------

namespace {

nlohmann::json index_json(const TableIndex& t) {
    return {{"template_name", t.template_name}, {"index_1", t.index_1}, {"index_2", t.index_2}};
}

TableIndex index_from(const nlohmann::json& j) {
    TableIndex t;
    t.template_name = j.at("template_name").get<std::string>();
    t.index_1 = j.at("index_1").get<std::vector<double>>();
    t.index_2 = j.at("index_2").get<std::vector<double>>();
    return t;
}

}  // namespace

nlohmann::json to_json(const Corner& c) {
    nlohmann::json j;
    j["name"] = c.name;
    j["kit_library"] = c.kit_library;
    j["delay_model"] = c.delay_model;
    j["time_unit"] = c.time_unit;
    j["voltage_unit"] = c.voltage_unit;
    j["current_unit"] = c.current_unit;
    j["leakage_power_unit"] = c.leakage_power_unit;
    j["pulling_resistance_unit"] = c.pulling_resistance_unit;
    j["capacitive_load_scale"] = c.capacitive_load_scale;
    j["capacitive_load_name"] = c.capacitive_load_name;
    j["input_threshold_rise"] = c.input_threshold_rise;
    j["input_threshold_fall"] = c.input_threshold_fall;
    j["output_threshold_rise"] = c.output_threshold_rise;
    j["output_threshold_fall"] = c.output_threshold_fall;
    j["slew_lower_rise"] = c.slew_lower_rise;
    j["slew_upper_rise"] = c.slew_upper_rise;
    j["slew_lower_fall"] = c.slew_lower_fall;
    j["slew_upper_fall"] = c.slew_upper_fall;
    j["slew_derate"] = c.slew_derate;
    j["nom_process"] = c.nom_process;
    j["nom_voltage"] = c.nom_voltage;
    j["nom_temperature"] = c.nom_temperature;
    j["default_operating_conditions"] = c.default_operating_conditions;

    nlohmann::json ocs = nlohmann::json::array();
    for (const auto& oc : c.operating_conditions) {
        ocs.push_back({{"name", oc.name},
                       {"process", oc.process},
                       {"voltage", oc.voltage},
                       {"temperature", oc.temperature},
                       {"tree_type", oc.tree_type}});
    }
    j["operating_conditions"] = ocs;

    nlohmann::json vmap = nlohmann::json::array();
    for (const auto& [name, voltage] : c.voltage_map) vmap.push_back({{"name", name}, {"voltage", voltage}});
    j["voltage_map"] = vmap;

    nlohmann::json templates = nlohmann::json::array();
    for (const auto& t : c.templates) templates.push_back({{"name", t.name}, {"variables", t.variables}});
    j["templates"] = templates;

    if (c.driver_waveform) {
        const DriverWaveform& w = *c.driver_waveform;
        j["driver_waveform"] = {{"template_name", w.template_name},
                                {"name", w.name},
                                {"slews", w.slews},
                                {"voltages", w.voltages},
                                {"times", w.times}};
    } else {
        j["driver_waveform"] = nullptr;
    }

    nlohmann::json cells = nlohmann::json::object();
    for (const auto& [name, cell] : c.cells) {
        nlohmann::json arcs = nlohmann::json::array();
        for (const auto& arc : cell.arcs) {
            nlohmann::json tables = nlohmann::json::object();
            for (const auto& [type, index] : arc.tables) tables[type] = index_json(index);
            arcs.push_back({{"pin", arc.pin},
                            {"related_pin", arc.related_pin},
                            {"timing_type", arc.timing_type},
                            {"timing_sense", arc.timing_sense},
                            {"when", arc.when},
                            {"tables", tables}});
        }
        cells[name] = {{"name", cell.name}, {"area", cell.area}, {"arcs", arcs}};
    }
    j["cells"] = cells;
    return j;
}

Corner corner_from_json(const nlohmann::json& j) {
    Corner c;
    try {
        c.name = j.at("name").get<std::string>();
        c.kit_library = j.at("kit_library").get<std::string>();
        c.delay_model = j.at("delay_model").get<std::string>();
        c.time_unit = j.at("time_unit").get<std::string>();
        c.voltage_unit = j.at("voltage_unit").get<std::string>();
        c.current_unit = j.at("current_unit").get<std::string>();
        c.leakage_power_unit = j.at("leakage_power_unit").get<std::string>();
        c.pulling_resistance_unit = j.at("pulling_resistance_unit").get<std::string>();
        c.capacitive_load_scale = j.at("capacitive_load_scale").get<double>();
        c.capacitive_load_name = j.at("capacitive_load_name").get<std::string>();
        c.input_threshold_rise = j.at("input_threshold_rise").get<double>();
        c.input_threshold_fall = j.at("input_threshold_fall").get<double>();
        c.output_threshold_rise = j.at("output_threshold_rise").get<double>();
        c.output_threshold_fall = j.at("output_threshold_fall").get<double>();
        c.slew_lower_rise = j.at("slew_lower_rise").get<double>();
        c.slew_upper_rise = j.at("slew_upper_rise").get<double>();
        c.slew_lower_fall = j.at("slew_lower_fall").get<double>();
        c.slew_upper_fall = j.at("slew_upper_fall").get<double>();
        c.slew_derate = j.at("slew_derate").get<double>();
        c.nom_process = j.at("nom_process").get<double>();
        c.nom_voltage = j.at("nom_voltage").get<double>();
        c.nom_temperature = j.at("nom_temperature").get<double>();
        c.default_operating_conditions = j.at("default_operating_conditions").get<std::string>();
        for (const auto& o : j.at("operating_conditions")) {
            OperatingConditions oc;
            oc.name = o.at("name").get<std::string>();
            oc.process = o.at("process").get<double>();
            oc.voltage = o.at("voltage").get<double>();
            oc.temperature = o.at("temperature").get<double>();
            oc.tree_type = o.at("tree_type").get<std::string>();
            c.operating_conditions.push_back(std::move(oc));
        }
        for (const auto& v : j.at("voltage_map")) {
            c.voltage_map.emplace_back(v.at("name").get<std::string>(), v.at("voltage").get<double>());
        }
        for (const auto& t : j.at("templates")) {
            c.templates.push_back(
                LuTemplate{t.at("name").get<std::string>(), t.at("variables").get<std::vector<std::string>>()});
        }
        const auto& w = j.at("driver_waveform");
        if (!w.is_null()) {
            DriverWaveform d;
            d.template_name = w.at("template_name").get<std::string>();
            d.name = w.at("name").get<std::string>();
            d.slews = w.at("slews").get<std::vector<double>>();
            d.voltages = w.at("voltages").get<std::vector<double>>();
            d.times = w.at("times").get<std::vector<std::vector<double>>>();
            c.driver_waveform = std::move(d);
        }
        for (const auto& [name, cj] : j.at("cells").items()) {
            KitCell cell;
            cell.name = cj.at("name").get<std::string>();
            cell.area = cj.at("area").get<double>();
            for (const auto& aj : cj.at("arcs")) {
                KitArc arc;
                arc.pin = aj.at("pin").get<std::string>();
                arc.related_pin = aj.at("related_pin").get<std::string>();
                arc.timing_type = aj.at("timing_type").get<std::string>();
                arc.timing_sense = aj.at("timing_sense").get<std::string>();
                arc.when = aj.at("when").get<std::string>();
                for (const auto& [type, tj] : aj.at("tables").items()) arc.tables[type] = index_from(tj);
                cell.arcs.push_back(std::move(arc));
            }
            c.cells[name] = std::move(cell);
        }
    } catch (const nlohmann::json::exception& e) {
        throw std::runtime_error(fmt::format("corner JSON: {}", e.what()));
    }
    return c;
}

Corner load_corner(const std::string& path) {
    std::string text = read_text(path, "corner");
    try {
        return corner_from_json(nlohmann::json::parse(text));
    } catch (const std::exception& e) {
        throw std::runtime_error(fmt::format("{}: {}", path, e.what()));
    }
}

// ---------------------------------------------------------------------------
// slew arithmetic
// ---------------------------------------------------------------------------

double ramp_time(const Corner& corner, double slew, bool rising) {
    double lower = rising ? corner.slew_lower_rise : corner.slew_lower_fall;
    double upper = rising ? corner.slew_upper_rise : corner.slew_upper_fall;
    double span = (upper - lower) / 100.0;
    if (!(span > 0.0)) {
        throw std::runtime_error(fmt::format("corner {}: slew thresholds {} ... {} span nothing", corner.name,
                                             lower, upper));
    }
    return slew * corner.slew_derate / span;
}

double written_slew(const Corner& corner, double threshold_time, bool rising) {
    (void)rising;  // the derate is one for both edges
    if (!(corner.slew_derate > 0.0)) {
        throw std::runtime_error(fmt::format("corner {}: slew derate {} is not positive", corner.name,
                                             corner.slew_derate));
    }
    return threshold_time / corner.slew_derate;
}

std::vector<std::pair<double, double>> input_edge(const Corner& corner, double slew, bool rising) {
    std::vector<std::pair<double, double>> edge;
    if (!corner.driver_waveform) {
        double t = ramp_time(corner, slew, rising);
        edge.emplace_back(0.0, rising ? 0.0 : 1.0);
        edge.emplace_back(t, rising ? 1.0 : 0.0);
        return edge;
    }
    const DriverWaveform& w = *corner.driver_waveform;
    const auto& s = w.slews;
    if (s.empty() || w.times.size() != s.size()) {
        throw std::runtime_error(fmt::format("corner {}: malformed driver waveform", corner.name));
    }
    if (!(slew >= s.front() && slew <= s.back())) {
        throw std::runtime_error(fmt::format("corner {}: slew {} is outside the driver waveform's slews {} ... {}",
                                             corner.name, slew, s.front(), s.back()));
    }
    std::vector<double> times;
    if (s.size() == 1) {
        times = w.times.front();
    } else {
        // the interval [s[i], s[i+1]] holding slew; the last one for slew == s.back()
        std::size_t i = static_cast<std::size_t>(std::upper_bound(s.begin(), s.end(), slew) - s.begin());
        i = i == 0 ? 0 : i - 1;
        if (i >= s.size() - 1) i = s.size() - 2;
        double f = (slew - s[i]) / (s[i + 1] - s[i]);
        const auto& a = w.times[i];
        const auto& b = w.times[i + 1];
        if (a.size() != w.voltages.size() || b.size() != w.voltages.size()) {
            throw std::runtime_error(fmt::format("corner {}: malformed driver waveform", corner.name));
        }
        times.resize(a.size());
        for (std::size_t k = 0; k < a.size(); ++k) times[k] = a[k] + f * (b[k] - a[k]);
    }
    double t0 = times.empty() ? 0.0 : times.front();
    for (std::size_t k = 0; k < times.size(); ++k) {
        double v = w.voltages[k];
        edge.emplace_back(times[k] - t0, rising ? v : 1.0 - v);
    }
    return edge;
}

const KitArc& find_kit_arc(const KitCell& cell, const std::string& pin, const std::string& related_pin,
                           const std::string& timing_type, const std::string& when) {
    auto condition = [](const std::string& text) {
        return text.empty() ? std::string("without when") : fmt::format("when \"{}\"", text);
    };
    const std::string arc_name = fmt::format("on pin {} related to pin {} of type {} {}", pin, related_pin,
                                             timing_type, condition(when));

    std::vector<const KitArc*> candidates;
    const KitArc* found = nullptr;
    for (const auto& arc : cell.arcs) {
        if (arc.pin != pin || arc.related_pin != related_pin || arc.timing_type != timing_type) continue;
        candidates.push_back(&arc);
        if (arc.when != when) continue;
        if (found) throw std::runtime_error(fmt::format("cell {}: two kit timing arcs {}", cell.name, arc_name));
        found = &arc;
    }
    if (found) return *found;

    // A kit arc without when holds in every state, so when it is the only one
    // it also gives the grid of a conditional arc (dlxtn Q from D, written
    // with when "!GATE_N", has an unconditional kit arc).
    if (candidates.size() == 1 && candidates.front()->when.empty()) return *candidates.front();

    std::string message = fmt::format("cell {}: no kit timing arc {}", cell.name, arc_name);
    if (!candidates.empty()) {
        std::vector<std::string> others;
        for (const KitArc* arc : candidates) others.push_back(condition(arc->when));
        message += fmt::format("; the kit has this arc {}", fmt::join(others, ", "));
    }
    throw std::runtime_error(message);
}

}  // namespace nodelle
