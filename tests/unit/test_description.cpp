// ---------------------------------------------------------------------------
// test_description.cpp  cell description reading and its checks
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "characterise/description.h"

using namespace nodelle;

namespace {

const std::string head = R"(
name = "cell_a"
netlist = "kit"
side_slew = 0.05
capacitance_slew = 0.1
[[pin]]
name = "A"
direction = "input"
[[pin]]
name = "B"
direction = "input"
[[pin]]
name = "Y"
direction = "output"
[[pg_pin]]
name = "VPWR"
pg_type = "primary_power"
voltage_name = "VPWR"
[[capacitance]]
pin = "A"
hold = { B = 1 }
[[capacitance]]
pin = "B"
hold = { A = 1 }
)";

std::string arc(const std::string& start, const std::string& events)
{
    return head + R"(
[[arc]]
name = "a_to_y"
pin = "Y"
related_pin = "A"
timing_type = "combinational"
[[arc.state]]
name = "b high"
start = )" + start + R"(
events = [ )" + events + " ]\n";
}

const std::string good_events = R"({ pin = "A", to = 1, Y = 1, measure = true }, { pin = "A", to = 0, Y = 0, measure = true })";

}  // namespace

TEST(Description, ReadsAGoodCell)
{
    const auto cell = parse_description(arc("{ A = 0, B = 1, Y = 0 }", good_events), "good.toml");
    EXPECT_EQ(cell.name, "cell_a");
    ASSERT_EQ(cell.arcs.size(), 1u);
    EXPECT_EQ(cell.arcs[0].states[0].events.size(), 2u);
    EXPECT_EQ(cell.inputs(), (std::vector<std::string>{"A", "B"}));
}

TEST(Description, StartWithoutAnInputFails)
{
    EXPECT_THROW(parse_description(arc("{ A = 0, Y = 0 }", good_events), "bad.toml"), DescriptionError);
}

TEST(Description, MeasuredEdgeOnAnotherPinFails)
{
    const std::string events = R"({ pin = "B", to = 0, Y = 1, measure = true }, { pin = "A", to = 1, Y = 0, measure = true })";
    EXPECT_THROW(parse_description(arc("{ A = 0, B = 1, Y = 0 }", events), "bad.toml"), DescriptionError);
}

TEST(Description, MeasuredEdgeThatLeavesTheOutputFails)
{
    const std::string events = R"({ pin = "A", to = 1, Y = 0, measure = true }, { pin = "A", to = 0, Y = 0, measure = true })";
    EXPECT_THROW(parse_description(arc("{ A = 0, B = 1, Y = 0 }", events), "bad.toml"), DescriptionError);
}

TEST(Description, OnlyOneOutputDirectionFails)
{
    const std::string events = R"({ pin = "A", to = 1, Y = 1, measure = true }, { pin = "A", to = 0, Y = 0 })";
    EXPECT_THROW(parse_description(arc("{ A = 0, B = 1, Y = 0 }", events), "bad.toml"), DescriptionError);
}

TEST(Description, EventToTheLevelAlreadyHeldFails)
{
    const std::string events = R"({ pin = "A", to = 0, Y = 1, measure = true }, { pin = "A", to = 0, Y = 0, measure = true })";
    EXPECT_THROW(parse_description(arc("{ A = 0, B = 1, Y = 0 }", events), "bad.toml"), DescriptionError);
}

TEST(Description, LevelOtherThanZeroOrOneFails)
{
    EXPECT_THROW(parse_description(arc("{ A = 0, B = 2, Y = 0 }", good_events), "bad.toml"), DescriptionError);
}

TEST(Description, UnknownKeyAndGarbledTomlFail)
{
    EXPECT_THROW(parse_description(arc("{ A = 0, B = 1, Y = 0 }", good_events) + "colour = 1\n", "bad.toml"),
                 DescriptionError);
    EXPECT_THROW(parse_description("name = \"cell_a\nnetlist = ", "bad.toml"), DescriptionError);
}

TEST(Description, InputWithoutCapacitanceFails)
{
    auto text = arc("{ A = 0, B = 1, Y = 0 }", good_events);
    const auto cut = text.find("[[capacitance]]\npin = \"B\"");
    text.erase(cut, std::string("[[capacitance]]\npin = \"B\"\nhold = { A = 1 }\n").size());
    EXPECT_THROW(parse_description(text, "bad.toml"), DescriptionError);
}

TEST(Description, ProjectDescriptionsRead)
{
    for (const auto* name : {"sky130_fd_sc_hd__dlxtn_2", "sky130_fd_sc_hd__dlclkp_2"}) {
        const auto cell = load_description(std::string(NODELLE_SOURCE_DIR) + "/cells/" + name + ".toml");
        EXPECT_EQ(cell.name, name);
    }
}

TEST(Description, IncompleteLatchOrStatetableFails)
{
    const auto base = arc("{ A = 0, B = 1, Y = 0 }", good_events);
    EXPECT_THROW(parse_description(base + "[latch]\nvariables = [\"IQ\", \"IQ_N\"]\ndata_in = \"A\"\n", "bad.toml"),
                 DescriptionError);
    EXPECT_THROW(parse_description(base + "[latch]\nvariables = [\"IQ\"]\ndata_in = \"A\"\nenable = \"B\"\n",
                                   "bad.toml"),
                 DescriptionError);
    EXPECT_THROW(parse_description(base + "[statetable]\ninputs = \"A B\"\nstate = \"M0\"\n", "bad.toml"),
                 DescriptionError);
}
