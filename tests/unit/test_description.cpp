// ---------------------------------------------------------------------------
// test_description.cpp  cell description reading and its checks
// ---------------------------------------------------------------------------
#include <fstream>
#include <map>
#include <sstream>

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

// ---------------------------------------------------------------------------
// constraint tables
// ---------------------------------------------------------------------------
namespace {

const std::string good_constraint = R"(
[[constraint]]
name = "a_setup"
pin = "A"
related_pin = "B"
timing_type = "setup_rising"
output = "Y"
related_returns = true
[[constraint.state]]
name = "a rises"
table = "rise_constraint"
start = { A = 0, B = 0, Y = 0 }
prelude = [ { pin = "A", to = 1 }, { pin = "A", to = 0 } ]
outcome = "pulse"
delay_from = "B"
[[constraint.state]]
name = "a falls"
table = "fall_constraint"
start = { A = 1, B = 0, Y = 1 }
outcome = "follow"
delay_from = "A"
)";

// the good constraint with each edit applied once
std::string constraint(const std::vector<std::pair<std::string, std::string>>& edits = {})
{
    auto text = good_constraint;
    for (const auto& [from, to] : edits) {
        const auto at = text.find(from);
        if (at == std::string::npos)
            throw std::logic_error("the constraint has no '" + from + "'");
        text.replace(at, from.size(), to);
    }
    return arc("{ A = 0, B = 1, Y = 0 }", good_events) + text;
}

void expect_constraint_error(const std::string& text, const std::string& what,
                             const std::string& name = "a_setup")
{
    try {
        parse_description(text, "bad.toml");
        ADD_FAILURE() << "no error, expected '" << what << "'";
    } catch (const DescriptionError& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("bad.toml constraint " + name), std::string::npos) << message;
        EXPECT_NE(message.find(what), std::string::npos) << message;
    }
}

}  // namespace

TEST(DescriptionConstraint, ReadsAGoodConstraint)
{
    const auto cell = parse_description(constraint(), "good.toml");
    ASSERT_EQ(cell.constraints.size(), 1u);
    const auto& item = cell.constraints[0];
    EXPECT_EQ(item.pin, "A");
    EXPECT_EQ(item.related_pin, "B");
    EXPECT_EQ(item.timing_type, "setup_rising");
    EXPECT_EQ(item.output, "Y");
    EXPECT_TRUE(item.related_returns);
    ASSERT_EQ(item.states.size(), 2u);

    const auto& rise = item.states[0];
    EXPECT_EQ(rise.name, "a rises");
    EXPECT_EQ(rise.table, "rise_constraint");
    EXPECT_EQ(rise.start, (std::map<std::string, int>{{"A", 0}, {"B", 0}, {"Y", 0}}));
    EXPECT_EQ(rise.outcome, "pulse");
    EXPECT_EQ(rise.delay_from, "B");
    ASSERT_EQ(rise.prelude.size(), 2u);
    EXPECT_EQ(rise.prelude[0].pin, "A");
    EXPECT_EQ(rise.prelude[0].to, 1);
    EXPECT_EQ(rise.prelude[1].to, 0);

    const auto& fall = item.states[1];
    EXPECT_EQ(fall.table, "fall_constraint");
    EXPECT_EQ(fall.outcome, "follow");
    EXPECT_EQ(fall.delay_from, "A");
    EXPECT_TRUE(fall.prelude.empty());
}

TEST(DescriptionConstraint, UnknownKeyFails)
{
    expect_constraint_error(constraint({{"related_returns = true\n", "related_returns = true\ncolour = 1\n"}}),
                            "unknown key 'colour'");
    expect_constraint_error(constraint({{"outcome = \"follow\"\n", "outcome = \"follow\"\ncolour = 1\n"}}),
                            "unknown key 'colour'");
}

TEST(DescriptionConstraint, TimingTypeOtherThanSetupOrHoldFails)
{
    expect_constraint_error(constraint({{"setup_rising", "recovery_rising"}}), "timing_type 'recovery_rising'");
    expect_constraint_error(constraint({{"setup_rising", "setup"}}), "timing_type 'setup'");
}

TEST(DescriptionConstraint, ConstrainedOutputOrRelatedSelfFails)
{
    expect_constraint_error(constraint({{"\npin = \"A\"\n", "\npin = \"Y\"\n"}}), "Y is not an input");
    expect_constraint_error(constraint({{"related_pin = \"B\"", "related_pin = \"A\""}}), "A is not another input");
}

TEST(DescriptionConstraint, StartWithoutAnInputOrTheOutputFails)
{
    expect_constraint_error(constraint({{"{ A = 1, B = 0, Y = 1 }", "{ A = 1, Y = 1 }"}}),
                            "start has no level for input B");
    expect_constraint_error(constraint({{"{ A = 1, B = 0, Y = 1 }", "{ A = 1, B = 0 }"}}),
                            "start has no level for output Y");
}

TEST(DescriptionConstraint, ConstrainedPinAwayFromItsOldLevelFails)
{
    expect_constraint_error(constraint({{"{ A = 0, B = 0, Y = 0 }", "{ A = 1, B = 0, Y = 0 }"}}),
                            "A must start at 0 for a rise_constraint");
    expect_constraint_error(constraint({{"{ A = 1, B = 0, Y = 1 }", "{ A = 0, B = 0, Y = 1 }"}}),
                            "A must start at 1 for a fall_constraint");
}

TEST(DescriptionConstraint, RelatedPinAfterItsEdgeFails)
{
    expect_constraint_error(constraint({{"{ A = 0, B = 0, Y = 0 }", "{ A = 0, B = 1, Y = 0 }"}}),
                            "B must start at 0 for setup_rising");
    expect_constraint_error(constraint({{"setup_rising", "setup_falling"}}), "B must start at 1 for setup_falling");
}

TEST(DescriptionConstraint, UnknownOutcomeFails)
{
    expect_constraint_error(constraint({{"outcome = \"follow\"", "outcome = \"rise\""}}),
                            "outcome 'rise' is not follow, stand or pulse");
}

TEST(DescriptionConstraint, DelayFromMissingOrOnAThirdPinFails)
{
    expect_constraint_error(constraint({{"delay_from = \"A\"\n", ""}}), "delay_from must be A or B");
    expect_constraint_error(constraint({{"delay_from = \"B\"\n", ""}}), "delay_from must be A or B");
    expect_constraint_error(constraint({{"delay_from = \"A\"", "delay_from = \"Y\""}}), "delay_from must be A or B");
}

TEST(DescriptionConstraint, StandWithDelayFromFails)
{
    expect_constraint_error(constraint({{"outcome = \"follow\"", "outcome = \"stand\""}}),
                            "a standing output has no delay_from");
}

TEST(DescriptionConstraint, PulseWithoutReturnOnFallingRelatedOrFromHighFails)
{
    expect_constraint_error(constraint({{"related_returns = true\n", ""}}),
                            "a pulse needs a rising related pin that returns");
    expect_constraint_error(constraint({{"setup_rising", "setup_falling"},
                                        {"{ A = 0, B = 0, Y = 0 }", "{ A = 0, B = 1, Y = 0 }"},
                                        {"{ A = 1, B = 0, Y = 1 }", "{ A = 1, B = 1, Y = 1 }"}}),
                            "a pulse needs a rising related pin that returns");
    expect_constraint_error(constraint({{"{ A = 0, B = 0, Y = 0 }", "{ A = 0, B = 0, Y = 1 }"}}),
                            "a pulse starts with Y low");
}

TEST(DescriptionConstraint, PreludeEdgeToTheHeldLevelFails)
{
    expect_constraint_error(constraint({{"{ pin = \"A\", to = 1 }, { pin = \"A\", to = 0 }", "{ pin = \"A\", to = 0 }"}}),
                            "prelude edge 1: A is already at 0");
}

TEST(DescriptionConstraint, PreludeLeavingAnInputOffItsStartFails)
{
    expect_constraint_error(constraint({{"{ pin = \"A\", to = 1 }, { pin = \"A\", to = 0 }", "{ pin = \"A\", to = 1 }"}}),
                            "the prelude leaves A at 1");
}

TEST(DescriptionConstraint, TwoStatesOfOneNameFail)
{
    expect_constraint_error(constraint({{"name = \"a falls\"", "name = \"a rises\""}}),
                            "the state name stands twice");
}

TEST(DescriptionConstraint, StatesOfOneTableOnlyFail)
{
    expect_constraint_error(constraint({{"table = \"fall_constraint\"\nstart = { A = 1, B = 0, Y = 1 }",
                                         "table = \"rise_constraint\"\nstart = { A = 0, B = 0, Y = 1 }"}}),
                            "the states must cover rise_constraint and fall_constraint");
    expect_constraint_error(
        constraint({{"table = \"rise_constraint\"\nstart = { A = 0, B = 0, Y = 0 }\n"
                     "prelude = [ { pin = \"A\", to = 1 }, { pin = \"A\", to = 0 } ]",
                     "table = \"fall_constraint\"\nstart = { A = 1, B = 0, Y = 0 }"}}),
        "the states must cover rise_constraint and fall_constraint");
}

TEST(DescriptionConstraint, SecondConstraintOfOnePinPairAndTypeFails)
{
    const auto again = [](const std::string& name, const std::string& type) {
        auto text = good_constraint;
        text.replace(text.find("a_setup"), 7, name);
        text.replace(text.find("setup_rising"), 12, type);
        return text;
    };
    expect_constraint_error(constraint() + again("a_setup_again", "setup_rising"),
                            "a second setup_rising of A against B", "a_setup_again");

    // the same pins under hold_rising are another constraint
    const auto cell = parse_description(constraint() + again("a_hold", "hold_rising"), "good.toml");
    EXPECT_EQ(cell.constraints.size(), 2u);
}

// With no pulse state nothing else stops a related_returns that is not a
// boolean, so it must fail on its own rather than read as false
TEST(DescriptionConstraint, RelatedReturnsThatIsNotABooleanFails)
{
    for (const auto* value : {"\"yes\"", "1"}) {
        expect_constraint_error(constraint({{"related_returns = true", std::string("related_returns = ") + value},
                                            {"outcome = \"pulse\"", "outcome = \"follow\""}}),
                                "related_returns");
    }

    // the same constraint with a boolean reads
    const auto cell = parse_description(constraint({{"related_returns = true", "related_returns = false"},
                                                    {"outcome = \"pulse\"", "outcome = \"follow\""}}),
                                        "good.toml");
    EXPECT_FALSE(cell.constraints.at(0).related_returns);
}

TEST(DescriptionConstraint, HistoriesAreBothUnlessNarrowed)
{
    EXPECT_EQ(parse_description(constraint(), "good.toml").constraints.at(0).histories,
              (std::vector<std::string>{history_held, history_changed}));
    const auto held = parse_description(constraint({{"related_returns = true", "related_returns = true\nhistories = [\"held\"]"}}),
                                        "good.toml");
    EXPECT_EQ(held.constraints.at(0).histories, std::vector<std::string>{history_held});
    for (const auto* value : {"[]", "[\"none\"]", "[\"held\", \"held\"]", "\"held\"", "[\"nokit\"]"})
        expect_constraint_error(constraint({{"related_returns = true",
                                             std::string("related_returns = true\nhistories = ") + value}}),
                                "histor");
}

TEST(DescriptionConstraint, ReturnAfterNeedsARelatedReturnAndAPositiveTime)
{
    const auto cell =
        parse_description(constraint({{"related_returns = true", "related_returns = true\nreturn_after = 2.0"}}),
                          "good.toml");
    EXPECT_EQ(cell.constraints.at(0).return_after, 2.0);
    for (const auto* value : {"0.0", "-1.0", "\"2 ns\""})
        expect_constraint_error(constraint({{"related_returns = true",
                                             std::string("related_returns = true\nreturn_after = ") + value}}),
                                "return_after");
    expect_constraint_error(constraint({{"related_returns = true", "related_returns = false\nreturn_after = 2.0"},
                                        {"outcome = \"pulse\"", "outcome = \"follow\""}}),
                            "needs related_returns");
}

TEST(DescriptionConstraint, StoredLevelsAndTheirInitialCondition)
{
    const auto cell = parse_description(
        constraint({{"delay_from = \"A\"", "delay_from = \"A\"\nstored = { n1 = 1, n2 = 0 }\ninitial_condition = true"}}),
        "good.toml");
    const auto& state = cell.constraints.at(0).states.at(1);
    EXPECT_EQ(state.stored, (std::map<std::string, int>{{"n1", 1}, {"n2", 0}}));
    EXPECT_EQ(state.initial_condition, (std::vector<std::string>{"held", "changed"}));
    EXPECT_TRUE(state.prelude_in("held").empty());
    EXPECT_TRUE(state.prelude_in("changed").empty());

    // a node of another form, a pin, a level other than 0 or 1, or an
    // initial condition in every history beside a prelude or without stored levels
    expect_constraint_error(constraint({{"delay_from = \"A\"", "delay_from = \"A\"\nstored = { \"a_1#\" = 1 }"}}),
                            "not a plain netlist node name");
    expect_constraint_error(constraint({{"delay_from = \"A\"", "delay_from = \"A\"\nstored = { Y = 1 }"}}),
                            "which is a pin");
    expect_constraint_error(constraint({{"delay_from = \"A\"", "delay_from = \"A\"\nstored = { n1 = 2 }"}}), "n1");
    expect_constraint_error(constraint({{"delay_from = \"B\"", "delay_from = \"B\"\nstored = { n1 = 1 }\n"
                                                                 "initial_condition = true"}}),
                            "an initial condition in every history leaves no room for a prelude");
    expect_constraint_error(constraint({{"delay_from = \"A\"", "delay_from = \"A\"\ninitial_condition = true"}}),
                            "an initial condition needs stored levels");
    expect_constraint_error(constraint({{"delay_from = \"A\"", "delay_from = \"A\"\ninitial_condition = 1"}}),
                            "'initial_condition' must be true, false, \"held\" or \"changed\"");
    expect_constraint_error(constraint({{"delay_from = \"A\"", "delay_from = \"A\"\nstored = { n1 = 1 }\n"
                                                                 "initial_condition = \"none\""}}),
                            "'initial_condition' must be true, false, \"held\" or \"changed\"");
}

// A flop's prelude clock pulse captures the constrained pin's level, so the
// stored level that the state needs comes from the prelude in one history
// and from .ic in the other.
TEST(DescriptionConstraint, InitialConditionInOneHistoryKeepsThePreludeInTheOther)
{
    const auto cell = parse_description(
        constraint({{"delay_from = \"B\"", "delay_from = \"B\"\nstored = { n1 = 1 }\ninitial_condition = \"changed\""}}),
        "good.toml");
    const ConstraintState* state = nullptr;
    for (const auto& candidate : cell.constraints.at(0).states)
        if (!candidate.initial_condition.empty())
            state = &candidate;
    ASSERT_NE(state, nullptr);
    EXPECT_FALSE(state->prelude.empty());
    EXPECT_EQ(state->initial_condition, std::vector<std::string>{"changed"});
    EXPECT_TRUE(state->set_by_initial_condition("changed"));
    EXPECT_FALSE(state->set_by_initial_condition("held"));
    EXPECT_TRUE(state->prelude_in("changed").empty());
    EXPECT_EQ(state->prelude_in("held").size(), state->prelude.size());

    // one history with no prelude for the other
    expect_constraint_error(constraint({{"delay_from = \"A\"", "delay_from = \"A\"\nstored = { n1 = 1 }\n"
                                                                 "initial_condition = \"held\""}}),
                            "an initial condition in the held history needs a prelude for the other");
}

// ---------------------------------------------------------------------------
// pulse widths
// ---------------------------------------------------------------------------
namespace {

const std::string good_pulse = R"(
[[constraint]]
name = "b_pulse"
pin = "B"
related_pin = "B"
timing_type = "min_pulse_width"
output = "Y"
[[constraint.state]]
name = "a changed to 1 while b high"
table = "fall_constraint"
start = { A = 1, B = 1, Y = 0 }
prelude = [ { pin = "A", to = 0 }, { pin = "B", to = 0 }, { pin = "B", to = 1 }, { pin = "A", to = 1 } ]
outcome = "pulse"
delay_from = "closing"
[[constraint.state]]
name = "a held 1"
table = "rise_constraint"
start = { A = 1, B = 0, Y = 0 }
outcome = "pulse"
delay_from = "opening"
)";

std::string pulse(const std::vector<std::pair<std::string, std::string>>& edits = {})
{
    auto text = good_pulse;
    for (const auto& [from, to] : edits) {
        const auto at = text.find(from);
        if (at == std::string::npos)
            throw std::logic_error("the pulse has no '" + from + "'");
        text.replace(at, from.size(), to);
    }
    return arc("{ A = 0, B = 1, Y = 0 }", good_events) + text;
}

}  // namespace

TEST(DescriptionPulseWidth, ReadsAGoodPulseWidth)
{
    const auto cell = parse_description(pulse(), "good.toml");
    ASSERT_EQ(cell.constraints.size(), 1u);
    const auto& item = cell.constraints[0];
    EXPECT_TRUE(item.pulse_width());
    EXPECT_TRUE(item.setup());
    ASSERT_EQ(item.states.size(), 2u);
    // a low pulse closes on a rise and, timed from it, comes back down
    EXPECT_TRUE(item.related_rises(item.states[0]));
    EXPECT_TRUE(item.returns(item.states[0]));
    EXPECT_FALSE(item.related_rises(item.states[1]));
    EXPECT_FALSE(item.returns(item.states[1]));
}

TEST(DescriptionPulseWidth, OneTableAloneIsEnough)
{
    const auto cell = parse_description(
        pulse({{"outcome = \"pulse\"\ndelay_from = \"opening\"", "outcome = \"stand\""},
               {"name = \"a held 1\"\ntable = \"rise_constraint\"", "name = \"a held 1\"\ntable = \"fall_constraint\""},
               {"start = { A = 1, B = 0, Y = 0 }", "start = { A = 1, B = 1, Y = 0 }"}}),
        "good.toml");
    EXPECT_EQ(cell.constraints.at(0).states.size(), 2u);
}

TEST(DescriptionPulseWidth, RelatedToAnotherPinFails)
{
    expect_constraint_error(pulse({{"related_pin = \"B\"", "related_pin = \"A\""}}),
                            "a pulse width is related to its own pin", "b_pulse");
}

TEST(DescriptionPulseWidth, HistoriesOrStoredLevelsFail)
{
    EXPECT_EQ(parse_description(pulse(), "good.toml").constraints.at(0).histories,
              std::vector<std::string>{history_none});
    expect_constraint_error(pulse({{"timing_type = \"min_pulse_width\"",
                                    "timing_type = \"min_pulse_width\"\nhistories = [\"held\"]"}}),
                            "a pulse width has no old value", "b_pulse");
}

TEST(DescriptionPulseWidth, RelatedReturnsFails)
{
    expect_constraint_error(pulse({{"output = \"Y\"", "output = \"Y\"\nrelated_returns = true"}}),
                            "takes no related_returns", "b_pulse");
}

TEST(DescriptionPulseWidth, DelayFromAPinFails)
{
    expect_constraint_error(pulse({{"delay_from = \"closing\"", "delay_from = \"B\""}}),
                            "delay_from must be opening or closing", "b_pulse");
}

TEST(DescriptionPulseWidth, PulseAfterAFallingEdgeFails)
{
    // a high pulse timed from its closing edge would ask GCLK to rise as the clock falls
    expect_constraint_error(pulse({{"delay_from = \"opening\"", "delay_from = \"closing\""}}),
                            "a pulse needs a rising related pin that returns", "b_pulse");
}

TEST(DescriptionPulseWidth, PinOffThePulseBaseFails)
{
    expect_constraint_error(pulse({{"start = { A = 1, B = 0, Y = 0 }", "start = { A = 1, B = 1, Y = 0 }"}}),
                            "B must start at 0 for a rise_constraint", "b_pulse");
}

// ---------------------------------------------------------------------------
// flip-flops and test cells
// ---------------------------------------------------------------------------
namespace {

const std::string scan_flop_path = std::string(NODELLE_SOURCE_DIR) + "/tests/cases/cells/scan_flop.toml";

// the made-up scan flop with each edit applied once
std::string scan_flop(const std::vector<std::pair<std::string, std::string>>& edits = {})
{
    std::ifstream file(scan_flop_path);
    if (!file)
        throw std::logic_error("cannot read " + scan_flop_path);
    std::stringstream stream;
    stream << file.rdbuf();
    auto text = stream.str();
    for (const auto& [from, to] : edits) {
        const auto at = text.find(from);
        if (at == std::string::npos)
            throw std::logic_error("the scan flop has no '" + from + "'");
        text.replace(at, from.size(), to);
    }
    return text;
}

void expect_error(const std::string& text, const std::string& what)
{
    try {
        parse_description(text, "bad.toml");
        ADD_FAILURE() << "no error, expected '" << what << "'";
    } catch (const DescriptionError& error) {
        EXPECT_NE(std::string(error.what()).find(what), std::string::npos) << error.what();
    }
}

const std::string ff_block = R"toml([ff]
variables  = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "(D&!SE) | (SI&SE)"
)toml";

}  // namespace

TEST(DescriptionFlop, ReadsFfAndTestCell)
{
    const auto cell = parse_description(scan_flop(), "good.toml");
    ASSERT_TRUE(cell.ff.has_value());
    EXPECT_EQ(*cell.ff, (std::map<std::string, std::string>{{"variables", "IQ,IQ_N"},
                                                             {"clocked_on", "CLK"},
                                                             {"next_state", "(D&!SE) | (SI&SE)"}}));
    ASSERT_TRUE(cell.test_cell.has_value());
    EXPECT_EQ(*cell.test_cell, (std::map<std::string, std::string>{{"next_state", "D"}}));
    EXPECT_EQ(cell.signal_types, (std::map<std::string, std::string>{
                                     {"Q", "test_scan_out"}, {"SE", "test_scan_enable"}, {"SI", "test_scan_in"}}));
    EXPECT_FALSE(cell.latch.has_value());
}

TEST(DescriptionFlop, UnknownKeyInFfFails)
{
    expect_error(scan_flop({{"clocked_on = \"CLK\"", "clocked_on = \"CLK\"\nclear      = \"SE\""}}),
                 "bad.toml ff: unknown key 'clear'");
}

TEST(DescriptionFlop, FfWithoutClockedOnFails)
{
    expect_error(scan_flop({{"clocked_on = \"CLK\"\n", ""}}), "needs two variables, clocked_on and next_state");
}

TEST(DescriptionFlop, FfWithOneOrThreeVariablesFails)
{
    expect_error(scan_flop({{"[\"IQ\", \"IQ_N\"]", "[\"IQ\"]"}}), "needs two variables");
    expect_error(scan_flop({{"[\"IQ\", \"IQ_N\"]", "[\"IQ\", \"IQ_N\", \"IQ_X\"]"}}), "needs two variables");
}

TEST(DescriptionFlop, TestCellWithoutFfFails)
{
    expect_error(scan_flop({{ff_block, ""}}), "a test cell needs the cell's ff");
}

TEST(DescriptionFlop, UnknownSignalTypeFails)
{
    expect_error(scan_flop({{"SE = \"test_scan_enable\"", "SE = \"scan_enable\""}}),
                 "signal_type 'scan_enable' of SE is not a scan type");
}

TEST(DescriptionFlop, SignalTypeOnAMissingPinFails)
{
    expect_error(scan_flop({{"SI = \"test_scan_in\"", "SX = \"test_scan_in\""}}),
                 "test_cell: SX is not an input of the cell");
}

TEST(DescriptionFlop, SignalTypeAgainstThePinDirectionFails)
{
    expect_error(scan_flop({{"Q = \"test_scan_out\"", "Q = \"test_scan_in\""}}), "Q is not an input");
    expect_error(scan_flop({{"SI = \"test_scan_in\"", "SI = \"test_scan_out\""}}), "SI is not an output");
}

TEST(DescriptionFlop, EmptyVariableFails)
{
    expect_error(scan_flop({{"[\"IQ\", \"IQ_N\"]", "[\"IQ\", \"\"]"}}), "needs two variables");
}

TEST(DescriptionFlop, ClockedOnOtherThanAnInputFails)
{
    expect_error(scan_flop({{"clocked_on = \"CLK\"", "clocked_on = \"CLKX\""}}), "has no pin CLKX");
    expect_error(scan_flop({{"clocked_on = \"CLK\"", "clocked_on = \"Q\""}}), "clocked_on Q is not an input");
}

TEST(DescriptionFlop, LatchAndFfTogetherFail)
{
    expect_error(scan_flop() + "\n[latch]\nvariables = [\"IQ\", \"IQ_N\"]\ndata_in = \"D\"\nenable = \"CLK\"\n",
                 "a latch or a flip-flop, not both");
}

TEST(DescriptionFlop, FfStateMayLeaveTheOutputUnknown)
{
    const auto cell = parse_description(scan_flop(), "good.toml");
    ASSERT_EQ(cell.arcs.at(0).states.size(), 2u);
    EXPECT_EQ(cell.arcs[0].states[0].start.count("Q"), 0u);
    EXPECT_EQ(cell.arcs[0].states[1].start.at("Q"), 0);
}

TEST(DescriptionFlop, FirstEdgeFromAnUnknownOutputCannotBeMeasured)
{
    expect_error(scan_flop({{"{ pin = \"CLK\", to = 1, Q = 1 },", "{ pin = \"CLK\", to = 1, Q = 1, measure = true },"}}),
                 "state 'D selected, Q unknown': the first edge sets Q, which starts unknown");
}

TEST(DescriptionFlop, StateWithoutTheOutputFailsOutsideAFlop)
{
    expect_error(arc("{ A = 0, B = 1 }", good_events), "start has no level for output Y");

    // the scan flop itself, once its ff and test cell are taken out
    const auto test_cell = "[test_cell]\nnext_state  = \"D\"\n"
                           "signal_type = { SI = \"test_scan_in\", SE = \"test_scan_enable\", Q = \"test_scan_out\" }\n";
    expect_error(scan_flop({{ff_block, ""}, {test_cell, ""}}), "start has no level for output Q");
}
