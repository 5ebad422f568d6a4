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

// ---------------------------------------------------------------------------
// constraint groups and pin limits
// ---------------------------------------------------------------------------
namespace {

const std::vector<std::string> related_first = {"related_pin_transition", "constrained_pin_transition"};
const std::vector<std::string> constrained_first = {"constrained_pin_transition", "related_pin_transition"};

// dlxtn_2 with both delay arcs passed and no constraint table yet
CellResult latch_result()
{
    CellResult result;
    result.description = load_description(cells + "sky130_fd_sc_hd__dlxtn_2.toml");
    result.area = 16.2656;
    result.arcs = {arc_result(result.description.arcs[0], true), arc_result(result.description.arcs[1], true)};
    result.capacitance = {{"D", {0.0013, 0.0012}}, {"GATE_N", {0.0017, 0.0016}}};
    return result;
}

liberty::Group latch_library(const CellResult& result)
{
    const auto corner = writer_corner(result.description.name,
                                      {{"Q", "D", "combinational", "positive_unate", "!GATE_N",
                                        {{"cell_rise", {"del_1_7_7", {}, {}}}}},
                                       {"Q", "GATE_N", "falling_edge", "non_unate", "",
                                        {{"cell_rise", {"del_1_7_7", {}, {}}}}}});
    return liberty::parse(liberty::print(cell_library(corner, result, "probe")), "written.lib");
}

// D against GATE_N on a 3 by 3 grid whose corners all differ. The pushout
// column is the one written, so pass-fail holds other values.
constraints::ConstraintTable latch_table(const std::string& constraint, const std::string& table,
                                         const std::vector<std::string>& variables, bool written = true)
{
    constraints::ConstraintTable result;
    result.constraint = constraint;
    result.pin = "D";
    result.related_pin = "GATE_N";
    result.timing_type = constraint == "d_setup" ? "setup_rising" : "hold_rising";
    result.table = table;
    result.variables = variables;
    result.related_index = {0.01, 0.5, 1.5};
    result.constrained_index = {0.02, 0.4, 1.2};
    for (int i = 1; i <= 3; ++i) {
        result.pushout.emplace_back();
        result.pass_fail.emplace_back();
        for (int j = 1; j <= 3; ++j) {
            result.pushout.back().push_back({0.1 * i + 0.01 * j, "state", "held"});
            result.pass_fail.back().push_back({-0.1 * i - 0.01 * j, "state", "held"});
        }
    }
    result.written = written;
    result.reason = written ? "" : "4.2 ps from bilinear at (0.26, 0.21)";
    return result;
}

const liberty::Group& written_pin(const liberty::Group& library, const std::string& name)
{
    for (const auto* pin : library.groups("cell").at(0)->groups("pin"))
        if (pin->arg() == name)
            return *pin;
    throw std::runtime_error("the written cell has no pin " + name);
}

std::string text_of(const liberty::Group& group, const std::string& name)
{
    const auto* attribute = group.find(name);
    return attribute ? attribute->values.at(0).text : "(absent)";
}

std::vector<std::string> rows_of(const liberty::Group& table)
{
    std::vector<std::string> rows;
    for (const auto& value : table.find("values")->values)
        rows.push_back(value.text);
    return rows;
}

const liberty::Group* template_of(const liberty::Group& library, const std::string& name)
{
    for (const auto* item : library.groups("lu_table_template"))
        if (item->arg() == name)
            return item;
    return nullptr;
}

}  // namespace

TEST(WriterConstraint, SetupTableInTheKitOrder)
{
    auto result = latch_result();
    result.constraints = {latch_table("d_setup", "rise_constraint", related_first)};
    const auto library = latch_library(result);

    const auto timings = written_pin(library, "D").groups("timing");
    ASSERT_EQ(timings.size(), 1u);
    EXPECT_EQ(text_of(*timings[0], "related_pin"), "GATE_N");
    EXPECT_EQ(text_of(*timings[0], "timing_type"), "setup_rising");
    ASSERT_EQ(timings[0]->groups("rise_constraint").size(), 1u);
    EXPECT_TRUE(timings[0]->groups("fall_constraint").empty());

    const auto& table = *timings[0]->groups("rise_constraint")[0];
    EXPECT_EQ(table.arg(), "constraint_template_3x3");
    EXPECT_EQ(text_of(table, "index_1"), "0.01, 0.5, 1.5");
    EXPECT_EQ(text_of(table, "index_2"), "0.02, 0.4, 1.2");
    EXPECT_EQ(rows_of(table), (std::vector<std::string>{"0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33"}));

    const auto* lu_template = template_of(library, "constraint_template_3x3");
    ASSERT_NE(lu_template, nullptr);
    EXPECT_EQ(text_of(*lu_template, "variable_1"), "related_pin_transition");
    EXPECT_EQ(text_of(*lu_template, "variable_2"), "constrained_pin_transition");

    // no constraint group lands on the related pin or the output
    EXPECT_TRUE(written_pin(library, "GATE_N").groups("timing").empty());
    EXPECT_EQ(written_pin(library, "Q").groups("timing").size(), 2u);
}

TEST(WriterConstraint, ConstrainedFirstTemplateTransposesTheTable)
{
    auto result = latch_result();
    result.constraints = {latch_table("d_setup", "rise_constraint", constrained_first)};
    const auto library = latch_library(result);

    const auto& table = *written_pin(library, "D").groups("timing").at(0)->groups("rise_constraint").at(0);
    EXPECT_EQ(table.arg(), "constraint_template_3x3_constrained_pin_transition");
    EXPECT_EQ(text_of(table, "index_1"), "0.02, 0.4, 1.2");
    EXPECT_EQ(text_of(table, "index_2"), "0.01, 0.5, 1.5");
    EXPECT_EQ(rows_of(table), (std::vector<std::string>{"0.11, 0.21, 0.31", "0.12, 0.22, 0.32", "0.13, 0.23, 0.33"}));

    const auto* lu_template = template_of(library, table.arg());
    ASSERT_NE(lu_template, nullptr);
    EXPECT_EQ(text_of(*lu_template, "variable_1"), "constrained_pin_transition");
    EXPECT_EQ(text_of(*lu_template, "variable_2"), "related_pin_transition");
}

// Two tables of one size in opposite orders must not share a template, or
// one of them is read transposed
TEST(WriterConstraint, TemplatesOfBothOrdersKeepTheirOwnVariables)
{
    for (const auto& [setup_order, hold_order] : {std::pair{related_first, constrained_first},
                                                  std::pair{constrained_first, related_first}}) {
        auto result = latch_result();
        result.constraints = {latch_table("d_setup", "rise_constraint", setup_order),
                              latch_table("d_hold", "rise_constraint", hold_order)};
        const auto library = latch_library(result);

        const auto timings = written_pin(library, "D").groups("timing");
        ASSERT_EQ(timings.size(), 2u);
        for (const auto* timing : timings) {
            const auto& table = *timing->groups("rise_constraint").at(0);
            const auto* lu_template = template_of(library, table.arg());
            ASSERT_NE(lu_template, nullptr) << table.arg();

            // the value at the first related and the last constrained slew
            const bool related_leads = text_of(*lu_template, "variable_1") == "related_pin_transition";
            const auto row = liberty::to_numbers(table.find("values")->values.at(related_leads ? 0 : 2), "row");
            EXPECT_DOUBLE_EQ(row.at(related_leads ? 2 : 0), 0.13) << text_of(*timing, "timing_type");
        }
    }
}

TEST(WriterConstraint, LeftOutTableIsAbsent)
{
    auto result = latch_result();
    result.constraints = {latch_table("d_setup", "rise_constraint", related_first, false),
                          latch_table("d_setup", "fall_constraint", related_first),
                          latch_table("d_hold", "rise_constraint", related_first, false),
                          latch_table("d_hold", "fall_constraint", related_first, false)};
    const auto library = latch_library(result);

    const auto timings = written_pin(library, "D").groups("timing");
    ASSERT_EQ(timings.size(), 1u);
    EXPECT_EQ(text_of(*timings[0], "timing_type"), "setup_rising");
    EXPECT_TRUE(timings[0]->groups("rise_constraint").empty());
    EXPECT_EQ(timings[0]->groups("fall_constraint").size(), 1u);

    // every table left out: no constraint group and no template
    for (auto& table : result.constraints)
        table.written = false;
    const auto none = latch_library(result);
    EXPECT_TRUE(written_pin(none, "D").groups("timing").empty());
    EXPECT_EQ(template_of(none, "constraint_template_3x3"), nullptr);
}

TEST(WriterLimits, InputTakesTheLargestLastIndexOfItsWrittenGrids)
{
    // D is a delay related pin and the constrained pin, GATE_N both related pins
    struct Case {
        double d_to_q_slew, constrained_last, gate_n_to_q_slew, related_last;
        const char* d_max;
        const char* gate_n_max;
    };
    for (const auto& item : {Case{1.5, 1.2, 1.1, 1.3, "1.5", "1.3"}, Case{1.1, 1.4, 1.6, 1.3, "1.4", "1.6"}}) {
        auto result = latch_result();
        result.arcs[0].index_1.back() = item.d_to_q_slew;
        result.arcs[1].index_1.back() = item.gate_n_to_q_slew;
        auto table = latch_table("d_setup", "rise_constraint", related_first);
        table.constrained_index.back() = item.constrained_last;
        table.related_index.back() = item.related_last;

        // a left-out table with larger indices does not count
        auto left_out = latch_table("d_hold", "rise_constraint", related_first, false);
        left_out.constrained_index.back() = 2.5;
        left_out.related_index.back() = 2.5;
        result.constraints = {table, left_out};

        const auto library = latch_library(result);
        EXPECT_EQ(text_of(written_pin(library, "D"), "max_transition"), item.d_max);
        EXPECT_EQ(text_of(written_pin(library, "GATE_N"), "max_transition"), item.gate_n_max);
    }
}

TEST(WriterLimits, FailedArcDoesNotSetAnInputLimit)
{
    auto result = latch_result();
    result.arcs[1].passed = false;
    result.arcs[1].index_1.back() = 3.0;
    auto table = latch_table("d_setup", "rise_constraint", related_first);
    table.related_index.back() = 1.3;
    result.constraints = {table};

    const auto library = latch_library(result);
    EXPECT_EQ(text_of(written_pin(library, "GATE_N"), "max_transition"), "1.3");
}

TEST(WriterLimits, OutputTakesTheLastLoadAndSlewOfItsPassedArcs)
{
    // the larger slew and the larger load sit on different arcs, in both orders
    for (const auto& [first, second] : {std::pair{0, 1}, std::pair{1, 0}}) {
        auto result = latch_result();
        result.arcs[first].index_1.back() = 1.5;
        result.arcs[first].index_2.back() = 0.25;
        result.arcs[second].index_1.back() = 1.2;
        result.arcs[second].index_2.back() = 0.3;
        const auto library = latch_library(result);
        EXPECT_EQ(text_of(written_pin(library, "Q"), "max_transition"), "1.5") << first;
        EXPECT_EQ(text_of(written_pin(library, "Q"), "max_capacitance"), "0.3") << first;

        // the arc that fails no longer counts
        result.arcs[first].passed = false;
        const auto without = latch_library(result);
        EXPECT_EQ(text_of(written_pin(without, "Q"), "max_transition"), "1.2") << first;
        EXPECT_EQ(text_of(written_pin(without, "Q"), "max_capacitance"), "0.3") << first;
    }
}

// ---------------------------------------------------------------------------
// flip-flops and test cells
// ---------------------------------------------------------------------------
namespace {

// the made-up scan flop with its delay arc passed, printed and read back
std::string scan_flop_text(const CellDescription& description)
{
    CellResult result;
    result.description = description;
    result.area = 20.0192;
    result.arcs = {arc_result(result.description.arcs[0], true)};
    result.capacitance = {{"CLK", {0.0018, 0.0017}},
                          {"D", {0.0016, 0.0015}},
                          {"SI", {0.0017, 0.0016}},
                          {"SE", {0.0034, 0.0032}}};
    const auto corner = writer_corner(result.description.name,
                                      {{"Q", "CLK", "rising_edge", "non_unate", "",
                                        {{"cell_rise", {"del_1_7_7", {}, {}}}}}});
    return liberty::print(cell_library(corner, result, "probe"));
}

const std::string scan_flop_path = std::string(NODELLE_SOURCE_DIR) + "/tests/cases/cells/scan_flop.toml";

}  // namespace

TEST(WriterFlop, FfGroupCarriesClockAndNextState)
{
    const auto text = scan_flop_text(load_description(scan_flop_path));
    const auto library = liberty::parse(text, "written.lib");
    const auto* cell = library.groups("cell").at(0);

    const auto flops = cell->groups("ff");
    ASSERT_EQ(flops.size(), 1u);
    ASSERT_EQ(flops[0]->args.size(), 2u);
    EXPECT_EQ(flops[0]->args[0].text, "IQ");
    EXPECT_EQ(flops[0]->args[1].text, "IQ_N");
    EXPECT_EQ(text_of(*flops[0], "clocked_on"), "CLK");
    EXPECT_EQ(text_of(*flops[0], "next_state"), "(D&!SE) | (SI&SE)");
    EXPECT_TRUE(cell->groups("latch").empty());
    EXPECT_EQ(text_of(written_pin(library, "Q"), "function"), "IQ");
    EXPECT_EQ(written_pin(library, "Q").groups("timing").size(), 1u);
}

TEST(WriterFlop, TestCellHoldsTheFfWithoutScanAndTheSignalTypes)
{
    // an internal pin stays out of the test cell
    auto description = load_description(scan_flop_path);
    PinDescription internal;
    internal.name = "M0";
    internal.direction = "internal";
    internal.internal_node = "M0";
    description.pins.push_back(internal);

    const auto text = scan_flop_text(description);
    const auto library = liberty::parse(text, "written.lib");
    const auto* cell = library.groups("cell").at(0);
    const auto test_cells = cell->groups("test_cell");
    ASSERT_EQ(test_cells.size(), 1u);
    const auto& test_cell = *test_cells[0];

    const auto flops = test_cell.groups("ff");
    ASSERT_EQ(flops.size(), 1u);
    EXPECT_EQ(flops[0]->arg(0), "IQ");
    EXPECT_EQ(flops[0]->arg(1), "IQ_N");
    EXPECT_EQ(text_of(*flops[0], "clocked_on"), "CLK");
    EXPECT_EQ(text_of(*flops[0], "next_state"), "D");

    std::map<std::string, const liberty::Group*> pins;
    for (const auto* pin : test_cell.groups("pin"))
        pins[pin->arg()] = pin;
    ASSERT_EQ(pins.size(), 5u);
    EXPECT_EQ(pins.count("M0"), 0u);
    EXPECT_EQ(text_of(*pins.at("SI"), "signal_type"), "test_scan_in");
    EXPECT_EQ(text_of(*pins.at("SE"), "signal_type"), "test_scan_enable");
    EXPECT_EQ(text_of(*pins.at("Q"), "signal_type"), "test_scan_out");
    EXPECT_EQ(text_of(*pins.at("D"), "signal_type"), "(absent)");
    EXPECT_EQ(text_of(*pins.at("CLK"), "signal_type"), "(absent)");
    EXPECT_EQ(text_of(*pins.at("Q"), "direction"), "output");
    EXPECT_EQ(text_of(*pins.at("SI"), "direction"), "input");
    EXPECT_EQ(text_of(*pins.at("Q"), "function"), "IQ");
    EXPECT_EQ(text_of(*pins.at("D"), "function"), "(absent)");

    // the test cell's pins carry no timing or capacitance
    for (const auto& [name, pin] : pins) {
        EXPECT_TRUE(pin->groups("timing").empty()) << name;
        EXPECT_EQ(pin->find("capacitance"), nullptr) << name;
    }

    // the cell itself keeps the internal pin
    EXPECT_EQ(text_of(written_pin(library, "M0"), "internal_node"), "M0");

    // the printed text reads back to the same groups
    EXPECT_TRUE(liberty::same_content(library, liberty::parse(liberty::print(library), "again.lib")));
}

TEST(WriterFlop, CellWithoutFfHasNoFfOrTestCell)
{
    const auto library = latch_library(latch_result());
    const auto* cell = library.groups("cell").at(0);
    EXPECT_TRUE(cell->groups("ff").empty());
    EXPECT_TRUE(cell->groups("test_cell").empty());
}
