// ---------------------------------------------------------------------------
// test_corner.cpp  corner reader, LEF area, slew arithmetic
// ---------------------------------------------------------------------------
#include <algorithm>
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>

#include "corner/corner.h"

using namespace nodelle;

namespace {

std::string case_path(const std::string& relative) {
    return std::string(NODELLE_SOURCE_DIR) + "/tests/cases/" + relative;
}

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    EXPECT_TRUE(in.good()) << "cannot open " << path;
    std::ostringstream out;
    out << in.rdbuf();
    return out.str();
}

std::string write_temp(const std::string& name, const std::string& text) {
    std::string path = ::testing::TempDir() + "nodelle_corner_" + name;
    std::ofstream out(path);
    out << text;
    return path;
}

const std::string kLib = "liberty/corner_small.lib";
const std::string kLef = "lef/small.lef";

Corner small_corner() {
    return read_corner("tt", case_path(kLib), case_path(kLef), {"made_up_latch", "made_up_gate"});
}

// the message of the exception that f throws
template <typename F>
std::string error_of(F f) {
    try {
        f();
    } catch (const std::exception& e) {
        return e.what();
    }
    ADD_FAILURE() << "no exception";
    return std::string();
}

void expect_vector(const std::vector<double>& got, const std::vector<double>& want) {
    ASSERT_EQ(got.size(), want.size());
    for (std::size_t i = 0; i < want.size(); ++i) EXPECT_NEAR(got[i], want[i], 1e-12) << "at " << i;
}

Corner ramp_corner(double lower, double upper, double derate) {
    Corner c;
    c.name = "ramp";
    c.slew_lower_rise = lower;
    c.slew_upper_rise = upper;
    c.slew_lower_fall = lower;
    c.slew_upper_fall = upper;
    c.slew_derate = derate;
    return c;
}

}  // namespace

// ---------------------------------------------------------------------------
// header and cells of the made-up library
// ---------------------------------------------------------------------------

TEST(Corner, ReadsTheHeader) {
    Corner c = small_corner();
    EXPECT_EQ(c.name, "tt");
    EXPECT_EQ(c.kit_library, "made_up_tt");
    EXPECT_EQ(c.delay_model, "table_lookup");
    EXPECT_EQ(c.time_unit, "1ns");
    EXPECT_EQ(c.voltage_unit, "1V");
    EXPECT_EQ(c.current_unit, "1mA");
    EXPECT_EQ(c.leakage_power_unit, "1nW");
    EXPECT_EQ(c.pulling_resistance_unit, "1kohm");
    EXPECT_DOUBLE_EQ(c.capacitive_load_scale, 1.0);
    EXPECT_EQ(c.capacitive_load_name, "pf");

    EXPECT_DOUBLE_EQ(c.input_threshold_rise, 50.0);
    EXPECT_DOUBLE_EQ(c.input_threshold_fall, 50.0);
    EXPECT_DOUBLE_EQ(c.output_threshold_rise, 55.0);
    EXPECT_DOUBLE_EQ(c.output_threshold_fall, 45.0);
    EXPECT_DOUBLE_EQ(c.slew_lower_rise, 30.0);
    EXPECT_DOUBLE_EQ(c.slew_upper_rise, 70.0);
    EXPECT_DOUBLE_EQ(c.slew_lower_fall, 30.0);
    EXPECT_DOUBLE_EQ(c.slew_upper_fall, 70.0);
    EXPECT_DOUBLE_EQ(c.slew_derate, 0.75);

    EXPECT_DOUBLE_EQ(c.nom_process, 1.0);
    EXPECT_DOUBLE_EQ(c.nom_voltage, 1.5);
    EXPECT_DOUBLE_EQ(c.nom_temperature, 27.0);
    EXPECT_EQ(c.default_operating_conditions, "tt_made_up");
    ASSERT_EQ(c.operating_conditions.size(), 2u);
    EXPECT_EQ(c.operating_conditions[0].name, "tt_made_up");
    EXPECT_DOUBLE_EQ(c.operating_conditions[0].voltage, 1.5);
    EXPECT_DOUBLE_EQ(c.operating_conditions[0].process, 1.0);
    EXPECT_DOUBLE_EQ(c.operating_conditions[0].temperature, 27.0);
    EXPECT_EQ(c.operating_conditions[0].tree_type, "balanced_tree");
    EXPECT_EQ(c.operating_conditions[1].name, "other");
    EXPECT_DOUBLE_EQ(c.operating_conditions[1].temperature, 85.0);

    ASSERT_EQ(c.voltage_map.size(), 3u);
    EXPECT_EQ(c.voltage_map[0].first, "VPWR");
    EXPECT_DOUBLE_EQ(c.voltage_map[0].second, 1.5);
    EXPECT_EQ(c.voltage_map[1].first, "VGND");
    EXPECT_DOUBLE_EQ(c.voltage_map[1].second, 0.0);
    EXPECT_EQ(c.voltage_map[2].first, "VPB");

    ASSERT_EQ(c.templates.size(), 4u);
    EXPECT_EQ(c.templates[0].name, "delay_3x2");
    EXPECT_EQ(c.templates[0].variables,
              (std::vector<std::string>{"input_net_transition", "total_output_net_capacitance"}));
    EXPECT_EQ(c.templates[1].name, "setup_2x2");
    EXPECT_EQ(c.templates[1].variables,
              (std::vector<std::string>{"related_pin_transition", "constrained_pin_transition"}));
    EXPECT_EQ(c.templates[2].name, "pulse_2");
    EXPECT_EQ(c.templates[2].variables, (std::vector<std::string>{"related_pin_transition"}));
    EXPECT_EQ(c.templates[3].name, "waveform_tmpl");

    ASSERT_TRUE(c.driver_waveform.has_value());
    const DriverWaveform& w = *c.driver_waveform;
    EXPECT_EQ(w.template_name, "waveform_tmpl");
    EXPECT_EQ(w.name, "ramp");
    expect_vector(w.slews, {0.02, 0.2, 1.0});
    expect_vector(w.voltages, {0.0, 0.25, 1.0});
    ASSERT_EQ(w.times.size(), 3u);
    expect_vector(w.times[2], {0.0, 0.6, 2.0});
}

TEST(Corner, ReadsCellsAreasAndGrids) {
    Corner c = small_corner();
    ASSERT_EQ(c.cells.size(), 2u);
    const KitCell& latch = c.cells.at("made_up_latch");
    EXPECT_EQ(latch.name, "made_up_latch");
    EXPECT_NEAR(latch.area, 4.6 * 2.72, 1e-9);  // from the LEF, not the Liberty's 11.11
    EXPECT_NEAR(c.cells.at("made_up_gate").area, 1.38 * 2.72, 1e-9);
    ASSERT_EQ(latch.arcs.size(), 4u);

    const KitArc& setup = find_kit_arc(latch, "D", "G", "setup_falling", "");
    EXPECT_EQ(setup.timing_sense, "");
    EXPECT_EQ(setup.when, "");
    ASSERT_EQ(setup.tables.size(), 2u);
    EXPECT_EQ(setup.tables.at("rise_constraint").template_name, "setup_2x2");
    expect_vector(setup.tables.at("rise_constraint").index_1, {0.03, 0.9});
    expect_vector(setup.tables.at("rise_constraint").index_2, {0.04, 0.8});
    expect_vector(setup.tables.at("fall_constraint").index_2, {0.04, 0.8});

    const KitArc& pulse = find_kit_arc(latch, "G", "G", "min_pulse_width", "");
    ASSERT_EQ(pulse.tables.size(), 1u);
    EXPECT_EQ(pulse.tables.at("rise_constraint").template_name, "pulse_2");
    expect_vector(pulse.tables.at("rise_constraint").index_1, {0.05, 0.7});
    EXPECT_TRUE(pulse.tables.at("rise_constraint").index_2.empty());

    const KitArc& clock_to_q = find_kit_arc(latch, "Q", "G", "rising_edge", "");
    EXPECT_EQ(clock_to_q.timing_sense, "positive_unate");
    ASSERT_EQ(clock_to_q.tables.size(), 2u);
    EXPECT_EQ(clock_to_q.tables.at("cell_rise").template_name, "delay_3x2");
    expect_vector(clock_to_q.tables.at("cell_rise").index_1, {0.02, 0.2, 1.0});
    expect_vector(clock_to_q.tables.at("rise_transition").index_2, {0.001, 0.05});

    // no timing_type: Liberty's default, combinational
    const KitArc& d_to_q = find_kit_arc(latch, "Q", "D", "combinational", "G");
    EXPECT_EQ(d_to_q.when, "G");
    EXPECT_EQ(d_to_q.tables.count("cell_fall"), 1u);

    const KitArc& gate = find_kit_arc(c.cells.at("made_up_gate"), "Y", "A", "combinational", "");
    EXPECT_EQ(gate.timing_sense, "negative_unate");
}

TEST(Corner, JsonHoldsNoTableValues) {
    Corner c = small_corner();
    std::string text = to_json(c).dump(2);
    for (const char* value : {"7.777", "8.888", "9.999"}) {
        EXPECT_EQ(text.find(value), std::string::npos) << value << " leaked into\n" << text;
    }
    // and the grids are there
    EXPECT_NE(text.find("0.001"), std::string::npos);
    EXPECT_NE(text.find("setup_2x2"), std::string::npos);
}

TEST(Corner, JsonRoundTrips) {
    Corner c = small_corner();
    nlohmann::json j = to_json(c);
    Corner back = corner_from_json(j);
    EXPECT_EQ(to_json(back), j);
    EXPECT_EQ(back.voltage_map, c.voltage_map);
    EXPECT_EQ(back.cells.at("made_up_latch").arcs.size(), 4u);
    EXPECT_DOUBLE_EQ(back.slew_derate, 0.75);

    std::string path = write_temp("corner.json", j.dump(2));
    Corner loaded = load_corner(path);
    EXPECT_EQ(to_json(loaded), j);

    // without a driver waveform
    c.driver_waveform.reset();
    Corner plain = corner_from_json(to_json(c));
    EXPECT_FALSE(plain.driver_waveform.has_value());

    // broken JSON names the file
    std::string broken = write_temp("broken.json", "{\"name\": ");
    EXPECT_NE(error_of([&] { load_corner(broken); }).find(broken), std::string::npos);
    nlohmann::json missing = j;
    missing.erase("slew_derate");
    EXPECT_NE(error_of([&] { corner_from_json(missing); }).find("slew_derate"), std::string::npos);
}

TEST(Corner, MissingRequiredAttributeFailsNamingIt) {
    const std::string text = read_text(case_path(kLib));
    for (const std::string name : {"slew_derate_from_library", "delay_model", "time_unit", "capacitive_load_unit",
                                   "slew_upper_threshold_pct_fall", "input_threshold_pct_rise", "nom_voltage",
                                   "default_operating_conditions"}) {
        auto begin = text.find("    " + name);
        ASSERT_NE(begin, std::string::npos) << name;
        auto end = text.find('\n', begin);
        std::string cut = text.substr(0, begin) + text.substr(end + 1);
        std::string path = write_temp("no_" + name + ".lib", cut);
        std::string what = error_of([&] { read_corner("tt", path, case_path(kLef), {"made_up_gate"}); });
        EXPECT_NE(what.find(name), std::string::npos) << what;
        EXPECT_NE(what.find(path), std::string::npos) << what;
    }
}

TEST(Corner, BadHeaderValuesFail) {
    std::string text = read_text(case_path(kLib));
    std::string garbled = text;
    garbled.replace(garbled.find("slew_derate_from_library : 0.75"), 31, "slew_derate_from_library : abc");
    std::string path = write_temp("bad_derate.lib", garbled);
    EXPECT_NE(error_of([&] { read_corner("tt", path, case_path(kLef), {}); }).find("slew_derate_from_library"),
              std::string::npos);

    std::string syntax = text;
    syntax.replace(syntax.find("nom_voltage : 1.5 ;"), 19, "nom_voltage : 1.5");
    path = write_temp("bad_syntax.lib", syntax);
    EXPECT_NE(error_of([&] { read_corner("tt", path, case_path(kLef), {}); }).find(path + ":"),
              std::string::npos);
}

TEST(Corner, RequestedCellMissingFails) {
    std::string what =
        error_of([&] { read_corner("tt", case_path(kLib), case_path(kLef), {"made_up_gate", "no_such_cell"}); });
    EXPECT_NE(what.find("no_such_cell"), std::string::npos) << what;
    EXPECT_NE(what.find("corner_small.lib"), std::string::npos) << what;
}

TEST(Corner, CellMissingFromTheLefFails) {
    std::string lef = write_temp("other.lef", "VERSION 5.7 ;\nMACRO something_else\n  SIZE 1 BY 1 ;\n"
                                              "END something_else\nEND LIBRARY\n");
    std::string what = error_of([&] { read_corner("tt", case_path(kLib), lef, {"made_up_gate"}); });
    EXPECT_NE(what.find("made_up_gate"), std::string::npos) << what;
    EXPECT_NE(what.find(lef), std::string::npos) << what;
}

TEST(Corner, FindKitArcNamesEverythingWhenMissing) {
    Corner c = small_corner();
    std::string what = error_of([&] { find_kit_arc(c.cells.at("made_up_latch"), "Q", "D", "hold_rising", ""); });
    for (const char* part : {"made_up_latch", "Q", "D", "hold_rising"}) {
        EXPECT_NE(what.find(part), std::string::npos) << part << " in " << what;
    }
}

namespace {

KitArc conditional_arc(const std::string& when, const std::string& template_name) {
    KitArc arc;
    arc.pin = "Q";
    arc.related_pin = "D";
    arc.timing_type = "combinational";
    arc.when = when;
    arc.tables["cell_rise"].template_name = template_name;
    return arc;
}

}  // namespace

TEST(Corner, FindKitArcKeysOnWhen) {
    // both orders, so the first match is never the answer by position alone
    for (bool swapped : {false, true}) {
        KitCell cell;
        cell.name = "made_up_latch";
        cell.arcs = {conditional_arc("G", "open"), conditional_arc("!G", "closed")};
        if (swapped) std::swap(cell.arcs[0], cell.arcs[1]);
        EXPECT_EQ(find_kit_arc(cell, "Q", "D", "combinational", "G").tables.at("cell_rise").template_name, "open");
        EXPECT_EQ(find_kit_arc(cell, "Q", "D", "combinational", "!G").tables.at("cell_rise").template_name,
                  "closed");

        // no arc without when, so an empty when picks neither
        std::string what = error_of([&] { find_kit_arc(cell, "Q", "D", "combinational", ""); });
        for (const char* part : {"made_up_latch", "without when", "when \"G\"", "when \"!G\""}) {
            EXPECT_NE(what.find(part), std::string::npos) << part << " in " << what;
        }
        what = error_of([&] { find_kit_arc(cell, "Q", "D", "combinational", "G&D"); });
        EXPECT_NE(what.find("when \"G&D\""), std::string::npos) << what;
    }
}

TEST(Corner, FindKitArcEmptyWhenMatchesTheArcWithout) {
    KitCell cell;
    cell.name = "made_up_latch";
    cell.arcs = {conditional_arc("G", "conditional"), conditional_arc("", "plain")};
    EXPECT_EQ(find_kit_arc(cell, "Q", "D", "combinational", "").tables.at("cell_rise").template_name, "plain");
    EXPECT_EQ(find_kit_arc(cell, "Q", "D", "combinational", "G").tables.at("cell_rise").template_name,
              "conditional");
}

TEST(Corner, FindKitArcSoleUnconditionalArcServesAnyWhen) {
    KitCell cell;
    cell.name = "made_up_latch";
    cell.arcs = {conditional_arc("", "plain")};
    EXPECT_EQ(find_kit_arc(cell, "Q", "D", "combinational", "!G").tables.at("cell_rise").template_name, "plain");

    // not when the sole arc has a condition of its own
    cell.arcs = {conditional_arc("G", "conditional")};
    std::string what = error_of([&] { find_kit_arc(cell, "Q", "D", "combinational", "!G"); });
    EXPECT_NE(what.find("when \"G\""), std::string::npos) << what;

    // nor when a conditional arc sits beside it, in either order
    for (bool swapped : {false, true}) {
        cell.arcs = {conditional_arc("", "plain"), conditional_arc("G", "conditional")};
        if (swapped) std::swap(cell.arcs[0], cell.arcs[1]);
        what = error_of([&] { find_kit_arc(cell, "Q", "D", "combinational", "!G"); });
        for (const char* part : {"no kit timing arc", "when \"!G\"", "without when", "when \"G\""}) {
            EXPECT_NE(what.find(part), std::string::npos) << part << " in " << what;
        }
    }
}

TEST(Corner, FindKitArcTwoEqualArcsFail) {
    KitCell cell;
    cell.name = "made_up_latch";
    cell.arcs = {conditional_arc("G", "first"), conditional_arc("G", "second")};
    std::string what = error_of([&] { find_kit_arc(cell, "Q", "D", "combinational", "G"); });
    for (const char* part : {"made_up_latch", "two kit timing arcs", "Q", "D", "combinational", "when \"G\""}) {
        EXPECT_NE(what.find(part), std::string::npos) << part << " in " << what;
    }
}

// ---------------------------------------------------------------------------
// LEF
// ---------------------------------------------------------------------------

TEST(Lef, AreaOfAMacro) {
    std::string path = case_path(kLef);
    std::string text = read_text(path);
    EXPECT_DOUBLE_EQ(lef_area(text, "made_up_latch", path), 12.512);
    EXPECT_DOUBLE_EQ(lef_area(text, "made_up_gate", path), 3.7536);
}

TEST(Lef, MissingMacroOrSizeThrows) {
    std::string path = case_path(kLef);
    std::string text = read_text(path);
    std::string what = error_of([&] { lef_area(text, "no_such_macro", path); });
    EXPECT_NE(what.find("no_such_macro"), std::string::npos) << what;
    EXPECT_NE(what.find("small.lef"), std::string::npos) << what;

    what = error_of([&] { lef_area(text, "made_up_nosize", path); });
    EXPECT_NE(what.find("made_up_nosize"), std::string::npos) << what;
    EXPECT_NE(what.find("SIZE"), std::string::npos) << what;

    // a prefix of a macro name is not the macro
    EXPECT_THROW(lef_area(text, "made_up", path), std::runtime_error);
    // a garbled SIZE line
    EXPECT_THROW(lef_area("MACRO m\n  SIZE 1.0 2.0 ;\nEND m\n", "m", "x.lef"), std::runtime_error);
    EXPECT_THROW(lef_area("MACRO m\n  SIZE 1.0 BY abc ;\nEND m\n", "m", "x.lef"), std::runtime_error);
}

// ---------------------------------------------------------------------------
// slew arithmetic
// ---------------------------------------------------------------------------

TEST(Slew, RampAndWrittenSlewAtDerateOne) {
    Corner c = ramp_corner(20.0, 80.0, 1.0);
    for (bool rising : {true, false}) {
        for (double s : {0.01, 0.5, 1.5}) {
            double ramp = ramp_time(c, s, rising);
            EXPECT_NEAR(ramp, s / 0.6, 1e-15);
            // a straight ramp crosses 20% and 80% 0.6 of its length apart
            EXPECT_NEAR(written_slew(c, ramp * 0.6, rising), s, 1e-15);
        }
    }
}

TEST(Slew, RampAndWrittenSlewAtDerateThreeQuarters) {
    Corner c = ramp_corner(30.0, 70.0, 0.75);
    for (bool rising : {true, false}) {
        for (double s : {0.02, 0.2, 1.0}) {
            double ramp = ramp_time(c, s, rising);
            EXPECT_NEAR(ramp, s * 0.75 / 0.4, 1e-15);
            EXPECT_NEAR(written_slew(c, ramp * 0.4, rising), s, 1e-15);
        }
    }
    // rise and fall thresholds are used separately
    c.slew_lower_fall = 10.0;
    c.slew_upper_fall = 90.0;
    EXPECT_NEAR(ramp_time(c, 0.8, true), 0.8 * 0.75 / 0.4, 1e-15);
    EXPECT_NEAR(ramp_time(c, 0.8, false), 0.8 * 0.75 / 0.8, 1e-15);
}

TEST(Slew, InputEdgeWithoutWaveformIsARamp) {
    Corner c = ramp_corner(20.0, 80.0, 1.0);
    auto rise = input_edge(c, 0.3, true);
    ASSERT_EQ(rise.size(), 2u);
    EXPECT_DOUBLE_EQ(rise[0].first, 0.0);
    EXPECT_DOUBLE_EQ(rise[0].second, 0.0);
    EXPECT_NEAR(rise[1].first, 0.5, 1e-15);
    EXPECT_DOUBLE_EQ(rise[1].second, 1.0);
    auto fall = input_edge(c, 0.3, false);
    ASSERT_EQ(fall.size(), 2u);
    EXPECT_DOUBLE_EQ(fall[0].second, 1.0);
    EXPECT_NEAR(fall[1].first, 0.5, 1e-15);
    EXPECT_DOUBLE_EQ(fall[1].second, 0.0);
}

TEST(Slew, InputEdgeFromTheDriverWaveform) {
    Corner c = small_corner();
    // on the grid
    auto on = input_edge(c, 0.2, true);
    ASSERT_EQ(on.size(), 3u);
    EXPECT_NEAR(on[1].first, 0.1, 1e-15);
    EXPECT_NEAR(on[2].first, 0.4, 1e-15);
    // off the grid, first interval: halfway between 0.02 and 0.2
    auto off = input_edge(c, 0.11, true);
    ASSERT_EQ(off.size(), 3u);
    EXPECT_DOUBLE_EQ(off[0].first, 0.0);
    EXPECT_DOUBLE_EQ(off[0].second, 0.0);
    EXPECT_NEAR(off[1].first, 0.055, 1e-12);
    EXPECT_DOUBLE_EQ(off[1].second, 0.25);
    EXPECT_NEAR(off[2].first, 0.22, 1e-12);
    EXPECT_DOUBLE_EQ(off[2].second, 1.0);
    // last interval, a quarter of the way from 0.2 to 1.0
    auto last = input_edge(c, 0.4, false);
    ASSERT_EQ(last.size(), 3u);
    EXPECT_NEAR(last[1].first, 0.1 + 0.25 * 0.5, 1e-12);
    EXPECT_NEAR(last[2].first, 0.4 + 0.25 * 1.6, 1e-12);
    EXPECT_DOUBLE_EQ(last[0].second, 1.0);
    EXPECT_DOUBLE_EQ(last[1].second, 0.75);
    EXPECT_DOUBLE_EQ(last[2].second, 0.0);
    // the ends of the grid
    auto top = input_edge(c, 1.0, true);
    EXPECT_NEAR(top[2].first, 2.0, 1e-12);
    auto bottom = input_edge(c, 0.02, true);
    EXPECT_NEAR(bottom[2].first, 0.04, 1e-12);
    // out of range
    EXPECT_THROW(input_edge(c, 0.01, true), std::runtime_error);
    EXPECT_THROW(input_edge(c, 1.01, false), std::runtime_error);
    EXPECT_NE(error_of([&] { input_edge(c, 2.0, true); }).find("outside"), std::string::npos);
}

// ---------------------------------------------------------------------------
// the real kit (PDK_ROOT must be set: a missing kit is a failure)
// ---------------------------------------------------------------------------

TEST(Kit, ReadsTheTypicalCorner) {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set; the kit test needs sky130A";
    std::string base = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd";
    std::string lib = base + "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    std::string lef = base + "/lef/sky130_fd_sc_hd.lef";
    ASSERT_TRUE(std::ifstream(lib).good()) << "missing " << lib;
    ASSERT_TRUE(std::ifstream(lef).good()) << "missing " << lef;

    auto start = std::chrono::steady_clock::now();
    Corner c = read_corner("tt", lib, lef, {"sky130_fd_sc_hd__dlxtn_2", "sky130_fd_sc_hd__dlclkp_2"});
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    RecordProperty("kit_read_seconds", std::to_string(seconds));
    std::cout << "kit read in " << seconds << " s\n";
    EXPECT_LT(seconds, 5.0);

    EXPECT_EQ(c.kit_library, "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_EQ(c.time_unit, "1ns");
    EXPECT_EQ(c.capacitive_load_name, "pf");
    EXPECT_DOUBLE_EQ(c.slew_derate, 1.0);
    EXPECT_DOUBLE_EQ(c.slew_lower_rise, 20.0);
    EXPECT_DOUBLE_EQ(c.slew_lower_fall, 20.0);
    EXPECT_DOUBLE_EQ(c.slew_upper_rise, 80.0);
    EXPECT_DOUBLE_EQ(c.slew_upper_fall, 80.0);
    EXPECT_DOUBLE_EQ(c.input_threshold_rise, 50.0);
    EXPECT_DOUBLE_EQ(c.input_threshold_fall, 50.0);
    EXPECT_DOUBLE_EQ(c.output_threshold_rise, 50.0);
    EXPECT_DOUBLE_EQ(c.output_threshold_fall, 50.0);
    EXPECT_DOUBLE_EQ(c.nom_voltage, 1.8);
    EXPECT_EQ(c.default_operating_conditions, "tt_025C_1v80");
    ASSERT_TRUE(c.driver_waveform.has_value());
    EXPECT_EQ(c.driver_waveform->slews.size(), c.driver_waveform->times.size());
    EXPECT_FALSE(c.voltage_map.empty());

    const KitCell& gate = c.cells.at("sky130_fd_sc_hd__dlclkp_2");
    EXPECT_NEAR(gate.area, 18.768, 1e-9);
    const KitArc& arc = find_kit_arc(gate, "GCLK", "CLK", "combinational", "");
    ASSERT_EQ(arc.tables.count("cell_rise"), 1u);
    const TableIndex& rise = arc.tables.at("cell_rise");
    ASSERT_EQ(rise.index_1.size(), 7u);
    ASSERT_EQ(rise.index_2.size(), 7u);
    EXPECT_DOUBLE_EQ(rise.index_1.front(), 0.01);
    EXPECT_DOUBLE_EQ(rise.index_1.back(), 1.5);
    EXPECT_EQ(c.cells.at("sky130_fd_sc_hd__dlxtn_2").arcs.empty(), false);

    // the ramp from the driver waveform agrees with the straight ramp at 20/80
    auto edge = input_edge(c, 0.5, true);
    EXPECT_NEAR(edge.back().first, ramp_time(c, 0.5, true), 1e-6);

    // the corner JSON round-trips
    EXPECT_EQ(to_json(corner_from_json(to_json(c))), to_json(c));
}

// the reader's message names the file and the line of the fault
TEST(Corner, GarbledHeaderNamesTheLine) {
    const std::string text = read_text(case_path(kLib));
    const auto at = text.find("nom_voltage : 1.5 ;");
    ASSERT_NE(at, std::string::npos);
    const auto line = 1 + std::count(text.begin(), text.begin() + static_cast<long>(at), '\n');
    std::string garbled = text;
    garbled.replace(at, 19, "nom_voltage 1.5 ;");
    const std::string path = write_temp("garbled_header.lib", garbled);
    const std::string what = error_of([&] { read_corner("tt", path, case_path(kLef), {}); });
    EXPECT_NE(what.find(path + ":" + std::to_string(line)), std::string::npos) << what;
}

TEST(Corner, TruncatedHeaderNamesTheLine) {
    const std::string text = read_text(case_path(kLib));
    const auto cut = text.find("nom_voltage");
    ASSERT_NE(cut, std::string::npos);
    const std::string truncated = text.substr(0, cut);
    const auto last_line = std::count(truncated.begin(), truncated.end(), '\n');
    const std::string path = write_temp("truncated_header.lib", truncated);
    const std::string what = error_of([&] { read_corner("tt", path, case_path(kLef), {}); });
    EXPECT_NE(what.find(path + ":"), std::string::npos) << what;
    EXPECT_TRUE(what.find(":" + std::to_string(last_line)) != std::string::npos ||
                what.find(":" + std::to_string(last_line + 1)) != std::string::npos)
        << what;
}
