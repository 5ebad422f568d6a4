// ---------------------------------------------------------------------------
// test_committed_cell.cpp  committed delay arcs and capacitances
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "characterise/cell.h"

using namespace nodelle;

namespace {

const std::string scan_flop_path = std::string(NODELLE_SOURCE_DIR) + "/tests/cases/cells/scan_flop.toml";
const std::vector<std::string> table_names = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

// One arc on a 3 by 4 grid, every value of every table its own
CellResult flop_result()
{
    CellResult result;
    result.description = load_description(scan_flop_path);
    result.area = 20.0192;

    ArcResult arc;
    arc.arc = result.description.arcs.at(0);
    arc.index_1 = {0.01, 0.23, 1.5};
    arc.index_2 = {0.0005, 0.0127, 0.061, 0.3};
    for (std::size_t t = 0; t < table_names.size(); ++t) {
        Table table{arc.index_1, arc.index_2, {}};
        for (std::size_t i = 0; i < arc.index_1.size(); ++i) {
            table.values.emplace_back();
            for (std::size_t j = 0; j < arc.index_2.size(); ++j)
                table.values.back().push_back(0.1 + 0.1 * t + 0.01 * i + 0.001 * j);
        }
        arc.tables[table_names[t]] = table;
    }
    arc.slowest_state = {{"cell_rise", "D selected, Q unknown"},
                         {"cell_fall", "SI selected, Q known"},
                         {"rise_transition", "SI selected, Q known"},
                         {"fall_transition", "D selected, Q unknown"}};
    arc.slowest_count = {{"cell_rise", 7}, {"cell_fall", 12}, {"rise_transition", 3}, {"fall_transition", 9}};
    arc.kit_grid_transients = 196;
    arc.transients = 260;
    arc.sweeps = 14;
    arc.rounds = 2;
    arc.passed = true;
    arc.worst_error = 0.0183;
    arc.worst_where = "(0.23, 0.0127)";
    result.arcs = {arc};

    result.capacitance = {{"CLK", {0.0018, 0.0017}},
                          {"D", {0.0016, 0.0015}},
                          {"SI", {0.0021, 0.0019}},
                          {"SE", {0.0034, 0.0032}}};
    return result;
}

// The committed text as it is read from the file
nlohmann::json committed()
{
    return nlohmann::json::parse(committed_json(flop_result(), "make cells", "1b3fa9e").dump(2));
}

CellResult read_back(const nlohmann::json& json)
{
    CellResult result;
    result.description = load_description(scan_flop_path);
    read_committed_cell(json, result, "scan_flop committed results");
    return result;
}

void expect_error(const nlohmann::json& json, const std::string& what)
{
    try {
        read_back(json);
        ADD_FAILURE() << "no error, expected '" << what << "'";
    } catch (const DescriptionError& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("scan_flop committed results"), std::string::npos) << message;
        EXPECT_NE(message.find(what), std::string::npos) << message;
    }
}

nlohmann::json& first_arc(nlohmann::json& json) { return json["arcs"][0]; }

}  // namespace

TEST(CommittedCell, ArcsAndCapacitancesComeBackUnchanged)
{
    const auto written = flop_result();
    const auto json = committed();
    EXPECT_EQ(json.at("cell"), "scan_flop");
    const auto read = read_back(json);

    ASSERT_EQ(read.arcs.size(), 1u);
    const auto& arc = read.arcs[0];
    const auto& expected = written.arcs[0];
    EXPECT_EQ(arc.arc.name, "clk_to_q");
    EXPECT_EQ(arc.index_1, expected.index_1);
    EXPECT_EQ(arc.index_2, expected.index_2);
    ASSERT_EQ(arc.tables.size(), 4u);
    for (const auto& name : table_names) {
        EXPECT_EQ(arc.tables.at(name).index_1, expected.index_1) << name;
        EXPECT_EQ(arc.tables.at(name).index_2, expected.index_2) << name;
        EXPECT_EQ(arc.tables.at(name).values, expected.tables.at(name).values) << name;
    }
    EXPECT_EQ(arc.slowest_state, expected.slowest_state);
    EXPECT_EQ(arc.slowest_count, expected.slowest_count);
    EXPECT_EQ(arc.passed, expected.passed);
    EXPECT_EQ(arc.rounds, expected.rounds);
    EXPECT_EQ(arc.sweeps, expected.sweeps);
    EXPECT_EQ(arc.kit_grid_transients, expected.kit_grid_transients);
    EXPECT_EQ(arc.transients, expected.transients);
    EXPECT_EQ(arc.worst_error, expected.worst_error);
    EXPECT_EQ(arc.worst_where, expected.worst_where);

    ASSERT_EQ(read.capacitance.size(), 4u);
    for (const auto& [pin, capacitance] : written.capacitance) {
        EXPECT_EQ(read.capacitance.at(pin).rise, capacitance.rise) << pin;
        EXPECT_EQ(read.capacitance.at(pin).fall, capacitance.fall) << pin;
    }
}

TEST(CommittedCell, WrongCellFails)
{
    auto json = committed();
    json["cell"] = "other_flop";
    expect_error(json, "the file holds \"other_flop\", not scan_flop");
}

TEST(CommittedCell, MissingArcFails)
{
    auto json = committed();
    json["arcs"] = nlohmann::json::array();
    expect_error(json, "arc clk_to_q: missing");

    json = committed();
    first_arc(json)["name"] = "clk_to_qn";
    expect_error(json, "arc clk_to_q: missing");
}

TEST(CommittedCell, ExtraArcFails)
{
    auto json = committed();
    auto extra = first_arc(json);
    extra["name"] = "clk_to_q_extra";
    json["arcs"].push_back(extra);
    expect_error(json, "2 arcs, where the description has 1");

    // the same arc twice
    json = committed();
    const auto twin = first_arc(json);
    json["arcs"].push_back(twin);
    expect_error(json, "arc clk_to_q stands twice");
}

TEST(CommittedCell, PinsOrTypeOtherThanTheDescriptionFail)
{
    for (const auto& [key, value] : std::vector<std::pair<std::string, std::string>>{
             {"pin", "QN"}, {"related_pin", "D"}, {"timing_type", "falling_edge"}}) {
        auto json = committed();
        first_arc(json)[key] = value;
        expect_error(json, "differ from the description");
    }
}

TEST(CommittedCell, TableRowTooShortOrTooFewRowsFails)
{
    auto json = committed();
    first_arc(json)["tables"]["cell_fall"][1].erase(3);
    expect_error(json, "cell_fall is not 3 by 4");

    json = committed();
    first_arc(json)["tables"]["fall_transition"].erase(2);
    expect_error(json, "fall_transition is not 3 by 4");

    // a table of the grid transposed
    json = committed();
    auto transposed = nlohmann::json::array();
    for (std::size_t j = 0; j < 4; ++j) {
        transposed.push_back(nlohmann::json::array());
        for (std::size_t i = 0; i < 3; ++i)
            transposed[j].push_back(first_arc(json)["tables"]["rise_transition"][i][j]);
    }
    first_arc(json)["tables"]["rise_transition"] = transposed;
    expect_error(json, "rise_transition is not 3 by 4");
}

TEST(CommittedCell, MissingTableOrIndexFails)
{
    auto json = committed();
    first_arc(json)["tables"].erase("cell_rise");
    expect_error(json, "'cell_rise' is missing");

    json = committed();
    first_arc(json).erase("index_2");
    expect_error(json, "'index_2' is missing");

    json = committed();
    first_arc(json)["index_1"] = nlohmann::json::array();
    expect_error(json, "an index is empty");
}

TEST(CommittedCell, MissingSlowestEntryFails)
{
    auto json = committed();
    first_arc(json)["slowest_count"].erase("fall_transition");
    expect_error(json, "slowest_count: 'fall_transition' is missing");

    json = committed();
    first_arc(json)["slowest_state"].erase("cell_rise");
    expect_error(json, "slowest_state: 'cell_rise' is missing");
}

TEST(CommittedCell, MissingOrExtraCapacitancePinFails)
{
    auto json = committed();
    json["capacitance"].erase("SE");
    expect_error(json, "capacitance: 'SE' is missing");

    json = committed();
    json["capacitance"]["SE"].erase("fall");
    expect_error(json, "capacitance SE: 'fall' is missing");

    json = committed();
    json["capacitance"]["Q"] = {{"rise", 0.001}, {"fall", 0.001}};
    expect_error(json, "5 pins, where the description has 4 inputs");
}

TEST(CommittedCell, CapacitanceJustAboveZeroPassesAndZeroOrBelowFails)
{
    auto json = committed();
    json["capacitance"]["D"]["rise"] = 1e-9;
    json["capacitance"]["D"]["fall"] = 1e-9;
    EXPECT_EQ(read_back(json).capacitance.at("D").rise, 1e-9);

    for (const auto* key : {"rise", "fall"}) {
        for (const double value : {0.0, -0.0016}) {
            json = committed();
            json["capacitance"]["D"][key] = value;
            expect_error(json, "capacitance D: not positive");
        }
    }
}

TEST(CommittedCell, StringForANumberFails)
{
    auto json = committed();
    json["capacitance"]["CLK"]["rise"] = "0.0018";
    expect_error(json, "capacitance CLK: 'rise' has the wrong type");

    json = committed();
    first_arc(json)["tables"]["cell_rise"][0][2] = "0.102";
    expect_error(json, "'cell_rise' has the wrong type");

    json = committed();
    first_arc(json)["index_1"][1] = "0.23";
    expect_error(json, "'index_1' has the wrong type");

    json = committed();
    first_arc(json)["slowest_count"]["cell_fall"] = "12";
    expect_error(json, "'cell_fall' has the wrong type");

    json = committed();
    first_arc(json)["worst_error"] = "0.0183";
    expect_error(json, "'worst_error' has the wrong type");
}

TEST(CommittedCell, GarbledFileFails)
{
    expect_error(nlohmann::json::array(), "'cell' is missing");
    auto json = committed();
    json["arcs"] = nlohmann::json::object();
    expect_error(json, "'arcs' is not a list");
    json = committed();
    json.erase("capacitance");
    expect_error(json, "'capacitance' is missing");
}

TEST(CommittedCell, StrayEntryFails)
{
    auto json = committed();
    first_arc(json)["tables"]["cell_extra"] = first_arc(json)["tables"]["cell_rise"];
    expect_error(json, "tables: 5 entries, where 4 belong");

    json = committed();
    first_arc(json)["slowest_state"]["cell_extra"] = "D selected, Q unknown";
    expect_error(json, "slowest_state: 5 entries, where 4 belong");

    json = committed();
    json["capacitance"]["D"]["mean"] = 0.00155;
    expect_error(json, "capacitance D: 3 entries, where 2 belong");
}

TEST(CommittedCell, CountOtherThanAWholeNumberFails)
{
    auto json = committed();
    first_arc(json)["slowest_count"]["cell_rise"] = -3;
    expect_error(json, "'cell_rise' has the wrong type (not a count)");

    json = committed();
    first_arc(json)["slowest_count"]["cell_rise"] = 2.5;
    expect_error(json, "'cell_rise' has the wrong type (not a count)");

    json = committed();
    first_arc(json)["transients"] = -1;
    expect_error(json, "'transients' has the wrong type (not a count)");
}

TEST(CommittedCell, SlowestStateOutsideTheArcFails)
{
    auto json = committed();
    first_arc(json)["slowest_state"]["cell_fall"] = "SI selected, Q stale";
    expect_error(json, "the slowest state of cell_fall, 'SI selected, Q stale', is not a state of the arc");
}

TEST(CommittedCell, IndexThatDoesNotRiseFails)
{
    auto json = committed();
    first_arc(json)["index_1"] = {0.23, 0.01, 1.5};
    expect_error(json, "an index is empty or does not rise");

    json = committed();
    first_arc(json)["index_2"] = {0.0005, 0.0127, 0.0127, 0.3};
    expect_error(json, "an index is empty or does not rise");
}
