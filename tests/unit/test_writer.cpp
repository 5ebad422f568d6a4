// ---------------------------------------------------------------------------
// test_writer.cpp  Liberty groups written from results
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "liberty/liberty.h"
#include "liberty/writer.h"

using namespace nodelle;

namespace {

const std::string cells = std::string(NODELLE_SOURCE_DIR) + "/cells/";

Corner writer_corner(const std::string& cell, const std::vector<KitArc>& arcs)
{
    Corner corner;
    corner.name = "tt";
    corner.delay_model = "table_lookup";
    corner.time_unit = "1ns";
    corner.voltage_unit = "1V";
    corner.current_unit = "1mA";
    corner.leakage_power_unit = "1nW";
    corner.pulling_resistance_unit = "1kohm";
    corner.capacitive_load_scale = 1.0;
    corner.capacitive_load_name = "pf";
    corner.slew_derate = 1.0;
    corner.default_operating_conditions = "tt_025C_1v80";
    corner.operating_conditions = {{"tt_025C_1v80", 1.0, 1.8, 25.0, "balanced_tree"}};
    corner.voltage_map = {{"VGND", 0.0}, {"VNB", 0.0}, {"VPB", 1.8}, {"VPWR", 1.8}};
    corner.templates = {{"del_1_7_7", {"input_net_transition", "total_output_net_capacitance"}}};
    corner.cells[cell] = {cell, 18.768, arcs};
    return corner;
}

ArcResult arc_result(const ArcDescription& arc, bool passed)
{
    ArcResult result;
    result.arc = arc;
    result.passed = passed;
    result.index_1 = {0.01, 0.5, 1.5};
    result.index_2 = {0.0005, 0.01, 0.3};
    for (const auto* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        Table table{result.index_1, result.index_2, {{0.11, 0.12, 0.53}, {0.14, 0.16, 0.58}, {0.21, 0.25, 0.71}}};
        result.tables[name] = table;
    }
    result.tables["cell_fall"].values[2][2] = 0.777;
    return result;
}

}  // namespace

TEST(Writer, ClockGateCarriesItsGroups)
{
    CellResult result;
    result.description = load_description(cells + "sky130_fd_sc_hd__dlclkp_2.toml");
    result.area = 18.768;
    result.arcs = {arc_result(result.description.arcs[0], true)};
    result.capacitance = {{"CLK", {0.0043, 0.0042}}, {"GATE", {0.0019, 0.0018}}};
    const auto corner = writer_corner(result.description.name,
                                      {{"GCLK", "CLK", "combinational", "positive_unate", "",
                                        {{"cell_rise", {"del_1_7_7", {}, {}}}}}});

    const auto text = liberty::print(cell_library(corner, result, "probe"));
    const auto library = liberty::parse(text, "written.lib");
    const auto* cell = library.groups("cell").at(0);
    EXPECT_EQ(cell->find("clock_gating_integrated_cell")->values.at(0).text, "latch_posedge");
    EXPECT_EQ(cell->find("area")->values.at(0).text, "18.768");
    EXPECT_EQ(cell->groups("statetable").size(), 1u);
    EXPECT_EQ(cell->groups("pg_pin").size(), 4u);

    std::map<std::string, const liberty::Group*> pins;
    for (const auto* pin : cell->groups("pin"))
        pins[pin->arg()] = pin;
    EXPECT_EQ(pins.at("CLK")->find("clock_gate_clock_pin")->values.at(0).text, "true");
    EXPECT_EQ(pins.at("GATE")->find("clock_gate_enable_pin")->values.at(0).text, "true");
    EXPECT_EQ(pins.at("GCLK")->find("state_function")->values.at(0).text, "(CLK*M0)");
    EXPECT_EQ(pins.at("M0")->find("internal_node")->values.at(0).text, "M0");
    EXPECT_EQ(pins.at("CLK")->find("rise_capacitance")->values.at(0).text, "0.0043");
    EXPECT_EQ(pins.at("CLK")->find("fall_capacitance")->values.at(0).text, "0.0042");
    EXPECT_EQ(pins.at("CLK")->find("capacitance")->values.at(0).text, "0.00425");
    EXPECT_EQ(pins.at("GCLK")->find("max_capacitance")->values.at(0).text, "0.3");

    // the table keeps slew on index_1 and load on index_2, row by row
    const auto* timing = pins.at("GCLK")->groups("timing").at(0);
    const auto* fall = timing->groups("cell_fall").at(0);
    EXPECT_EQ(fall->find("index_1")->values.at(0).text, "0.01, 0.5, 1.5");
    EXPECT_EQ(fall->find("index_2")->values.at(0).text, "0.0005, 0.01, 0.3");
    EXPECT_EQ(fall->find("values")->values.at(2).text, "0.21, 0.25, 0.777");
    EXPECT_EQ(timing->find("timing_sense")->values.at(0).text, "positive_unate");
}

TEST(Writer, LatchArcsAndLeftOutArc)
{
    CellResult result;
    result.description = load_description(cells + "sky130_fd_sc_hd__dlxtn_2.toml");
    result.area = 16.2656;
    result.arcs = {arc_result(result.description.arcs[0], true), arc_result(result.description.arcs[1], false)};
    result.capacitance = {{"D", {0.0013, 0.0013}}, {"GATE_N", {0.0013, 0.0013}}};
    const auto corner = writer_corner(result.description.name,
                                      {{"Q", "D", "combinational", "positive_unate", "",
                                        {{"cell_rise", {"del_1_7_7", {}, {}}}}},
                                       {"Q", "GATE_N", "falling_edge", "non_unate", "",
                                        {{"cell_rise", {"del_1_7_7", {}, {}}}}}});

    const auto library = liberty::parse(liberty::print(cell_library(corner, result, "probe")), "written.lib");
    const auto* cell = library.groups("cell").at(0);
    const auto* latch = cell->groups("latch").at(0);
    EXPECT_EQ(latch->args.at(0).text, "IQ");
    EXPECT_EQ(latch->args.at(1).text, "IQ_N");
    EXPECT_EQ(latch->find("enable")->values.at(0).text, "!GATE_N");
    for (const auto* pin : cell->groups("pin")) {
        if (pin->arg() != "Q")
            continue;
        const auto timings = pin->groups("timing");
        ASSERT_EQ(timings.size(), 1u);
        EXPECT_EQ(timings[0]->find("related_pin")->values.at(0).text, "D");
        EXPECT_EQ(timings[0]->find("when")->values.at(0).text, "!GATE_N");
    }
}
