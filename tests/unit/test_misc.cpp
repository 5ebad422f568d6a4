// ---------------------------------------------------------------------------
// test_misc.cpp  deck fields, netlist cutting, units, pending list
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "corner/units.h"
#include "netlist/netlist.h"
#include "report/pending.h"
#include "spice/deck.h"

using namespace nodelle;

TEST(Render, FillsEveryField)
{
    EXPECT_EQ(render("* {{title}}\nR1 a 0 {{value}}\n", {{"title", "t"}, {"value", "1k"}}, "t.sp"), "* t\nR1 a 0 1k\n");
}

TEST(Render, MissingUnusedOrUnclosedFieldFails)
{
    EXPECT_THROW(render("* {{title}} {{value}}\n", {{"title", "t"}}, "t.sp"), DeckError);
    EXPECT_THROW(render("* {{title}}\n", {{"title", "t"}, {"value", "1"}}, "t.sp"), DeckError);
    EXPECT_THROW(render("* {{title\n", {{"title", "t"}}, "t.sp"), DeckError);
}

TEST(Render, DeckWithoutTitleLineFails)
{
    EXPECT_THROW(render("R1 a 0 {{value}}\n", {{"value", "1"}}, "t.sp"), DeckError);
}

TEST(Netlist, CutsOneSubcircuitWithContinuations)
{
    const std::string text = ".subckt other A Y\nX1 A Y n\n.ends\n.subckt cell_a A B\n+ VGND Y\nX0 A Y VGND n w=1\n.ends\n";
    const auto block = cut_subckt(text, "cell_a", "kit.spice");
    EXPECT_NE(block.find("X0 A Y VGND n w=1"), std::string::npos);
    EXPECT_EQ(block.find("X1"), std::string::npos);
    EXPECT_EQ(subckt_ports(text, "cell_a", "kit.spice"), (std::vector<std::string>{"A", "B", "VGND", "Y"}));
}

TEST(Netlist, MissingDuplicatedOrUnendedSubcircuitFails)
{
    EXPECT_THROW(cut_subckt(".subckt other A\n.ends\n", "cell_a", "kit.spice"), NetlistError);
    EXPECT_THROW(cut_subckt(".subckt cell_a A\n.ends\n.subckt cell_a A\n.ends\n", "cell_a", "kit.spice"), NetlistError);
    EXPECT_THROW(cut_subckt(".subckt cell_a A\nX0 A n\n", "cell_a", "kit.spice"), NetlistError);
}

TEST(Units, ScalesAndGarbledUnits)
{
    EXPECT_DOUBLE_EQ(unit_scale("1ns", "s"), 1e-9);
    EXPECT_DOUBLE_EQ(unit_scale("1ps", "s"), 1e-12);
    EXPECT_DOUBLE_EQ(unit_scale("pf", "f"), 1e-12);
    EXPECT_DOUBLE_EQ(unit_scale("10ns", "s"), 1e-8);
    EXPECT_THROW(unit_scale("1nv", "s"), std::runtime_error);
    EXPECT_THROW(unit_scale("1xs", "s"), std::runtime_error);
}

TEST(Pending, ParsesRowsAndRefusesGarbledOnes)
{
    const auto rows = parse_pending("# open items\nplan:cell:x   not built yet\n\nmodel:c/a  3.1% at (0.5, 0.1)\n", "p");
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[1].key, "model:c/a");
    EXPECT_EQ(rows[1].reason, "3.1% at (0.5, 0.1)");
    EXPECT_THROW(parse_pending("plan:cell:x\n", "p"), PendingError);
    EXPECT_THROW(parse_pending("plan:x a\nplan:x b\n", "p"), PendingError);
}

TEST(Pending, LeftOutArcNeedsItsRow)
{
    const auto rows = parse_pending("plan:cell:x  not built yet\n", "p");
    EXPECT_EQ(check_pending(rows, {{"model:c/a", "3%"}}, {}).size(), 1u);
    const auto listed = parse_pending("model:c/a  3% at the centre\n", "p");
    EXPECT_TRUE(check_pending(listed, {{"model:c/a", "3%"}}, {}).empty());
}

TEST(Pending, RowOfAWrittenOrUnknownArcFails)
{
    const auto rows = parse_pending("model:c/a  3% at the centre\n", "p");
    EXPECT_EQ(check_pending(rows, {}, {"model:c/a"}).size(), 1u);
    EXPECT_EQ(check_pending(rows, {}, {}).size(), 1u);
}

TEST(Pending, AccuracyGateMayNotStand)
{
    for (const auto* key : {"nodelle:reference", "nodelle:arcs:x", "gate:recheck"}) {
        const auto rows = parse_pending(std::string(key) + "  reason\n", "p");
        EXPECT_EQ(check_pending(rows, {}, {}).size(), 1u) << key;
    }
}
