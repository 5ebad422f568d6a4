// ---------------------------------------------------------------------------
// test_kit_tables.cpp  kit constraint tables read for reports
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "liberty/liberty.h"
#include "report/kit_tables.h"

using namespace nodelle;

namespace {

const liberty::Group& kit()
{
    static const auto library =
        liberty::parse_file(std::string(NODELLE_SOURCE_DIR) + "/tests/cases/liberty/kit_constraints.lib");
    return library;
}

std::optional<Table> read(const std::string& cell, const std::string& timing_type,
                          const std::string& table = "rise_constraint")
{
    return kit_constraint_table(kit(), cell, "D", "G", timing_type, table);
}

std::string error_of(const std::string& cell, const std::string& timing_type)
{
    try {
        read(cell, timing_type);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "(no error)";
}

}  // namespace

TEST(KitTables, RelatedFirstTemplateReadsAsWritten)
{
    const auto table = read("latch_a", "setup_rising");
    ASSERT_TRUE(table);
    EXPECT_EQ(table->index_1, (std::vector<double>{0.01, 0.5, 1.5}));
    EXPECT_EQ(table->index_2, (std::vector<double>{0.02, 0.4, 1.2}));
    EXPECT_EQ(table->values, (std::vector<std::vector<double>>{
                                 {0.11, 0.12, 0.13}, {0.21, 0.22, 0.23}, {0.31, 0.32, 0.33}}));
}

TEST(KitTables, ConstrainedFirstTemplateComesBackRelatedByConstrained)
{
    const auto table = read("latch_a", "hold_rising");
    ASSERT_TRUE(table);
    EXPECT_EQ(table->index_1, (std::vector<double>{0.01, 0.5, 1.5}));
    EXPECT_EQ(table->index_2, (std::vector<double>{0.02, 0.4}));
    EXPECT_EQ(table->values, (std::vector<std::vector<double>>{{-0.11, -0.12}, {-0.21, -0.22}, {-0.31, -0.32}}));
}

TEST(KitTables, MissingTableGivesNothing)
{
    EXPECT_FALSE(read("latch_a", "setup_rising", "fall_constraint"));
    EXPECT_FALSE(read("latch_a", "setup_falling"));
    EXPECT_FALSE(read("missing_cell", "setup_rising"));
    EXPECT_FALSE(kit_constraint_table(kit(), "latch_a", "D", "CLK", "setup_rising", "rise_constraint"));
    EXPECT_FALSE(kit_constraint_table(kit(), "latch_a", "G", "D", "setup_rising", "rise_constraint"));
}

TEST(KitTables, TableWithoutValuesFails)
{
    EXPECT_NE(error_of("broken_a", "setup_rising").find("values need one row an index_1 entry"), std::string::npos);
}

TEST(KitTables, RowShortOfIndex2Fails)
{
    EXPECT_NE(error_of("broken_a", "hold_rising").find("a values row needs one entry an index_2 entry"),
              std::string::npos);
}

TEST(KitTables, TemplateWithoutBothVariablesFails)
{
    EXPECT_NE(error_of("broken_a", "setup_falling").find("template vio_related_only"), std::string::npos);
}

// Two tables of one kind in one timing group are a garbled kit, not a table
// that is missing
TEST(KitTables, TwoTablesOfOneKindFail)
{
    EXPECT_NE(error_of("broken_a", "hold_falling"), "(no error)");
}

TEST(KitTables, TableInTheSecondOfTwoTimingGroupsIsRead)
{
    const auto table = read("split_a", "setup_rising");
    ASSERT_TRUE(table);
    EXPECT_DOUBLE_EQ(table->values[2][1], 0.35);
    EXPECT_DOUBLE_EQ(read("split_a", "setup_rising", "fall_constraint")->values[0][2], 0.73);
}

TEST(KitTables, TableInTwoTimingGroupsFails)
{
    EXPECT_NE(error_of("split_a", "hold_rising").find("two timing groups hold the table"), std::string::npos);
}

TEST(KitTables, ValueOnTheGridOnly)
{
    const auto table = read("latch_a", "hold_rising");
    ASSERT_TRUE(table);
    EXPECT_EQ(kit_value_at(table, 0.01, 0.02), -0.11);
    EXPECT_EQ(kit_value_at(table, 1.5, 0.02), -0.31);
    EXPECT_EQ(kit_value_at(table, 0.01, 0.4), -0.12);
    EXPECT_EQ(kit_value_at(table, 1.5, 0.4), -0.32);

    // between the points, past the grid, and with the axes swapped
    EXPECT_FALSE(kit_value_at(table, 0.26, 0.02));
    EXPECT_FALSE(kit_value_at(table, 0.01, 0.21));
    EXPECT_FALSE(kit_value_at(table, 0.01, 1.2));
    EXPECT_FALSE(kit_value_at(table, 0.02, 0.01));
    EXPECT_FALSE(kit_value_at(std::nullopt, 0.01, 0.02));
}

// ---------------------------------------------------------------------------
// pulse widths and the header
// ---------------------------------------------------------------------------
namespace {

const liberty::Group& report_kit()
{
    static const auto library = liberty::parse_file(std::string(NODELLE_SOURCE_DIR) + "/tests/cases/report/kit.lib");
    return library;
}

std::optional<Table> pulse(const std::string& cell, const std::string& pin, const std::string& table)
{
    return kit_constraint_table(report_kit(), cell, pin, pin, "min_pulse_width", table);
}

std::string pulse_error(const std::string& pin, const std::string& table)
{
    try {
        pulse("broken_pulse", pin, table);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "(no error)";
}

}  // namespace

TEST(KitTables, PulseWidthReadsOneAxis)
{
    const auto table = pulse("cell_a", "G", "fall_constraint");
    ASSERT_TRUE(table);
    EXPECT_EQ(table->index_1, (std::vector<double>{0.01, 0.5, 1.5}));
    EXPECT_TRUE(table->index_2.empty());
    EXPECT_EQ(table->values, (std::vector<std::vector<double>>{{0.1467159}, {0.8333333}, {2.5}}));
}

TEST(KitTables, PulseWidthWithoutTheHighPulseGivesNothing)
{
    EXPECT_FALSE(pulse("cell_a", "G", "rise_constraint"));
    EXPECT_FALSE(pulse("cell_a", "D", "fall_constraint"));
}

TEST(KitTables, PulseValueOnTheSlewAlone)
{
    const auto table = pulse("cell_a", "G", "fall_constraint");
    EXPECT_EQ(kit_value_at(table, 0.01, 0.0), 0.1467159);
    EXPECT_EQ(kit_value_at(table, 1.5, 0.0), 2.5);
    EXPECT_EQ(kit_value_at(table, 0.5, 0.7), 0.8333333);
    EXPECT_FALSE(kit_value_at(table, 0.255, 0.0));
    EXPECT_FALSE(kit_value_at(table, 2.0, 0.0));
}

TEST(KitTables, PulseWidthWithTwoAxisTemplateFails)
{
    EXPECT_NE(pulse_error("G", "fall_constraint").find("does not index related_pin_transition alone"),
              std::string::npos);
}

TEST(KitTables, PulseWidthShortOfValuesFails)
{
    EXPECT_NE(pulse_error("G", "rise_constraint").find("2 values for 3 index_1 entries"), std::string::npos);
}

TEST(KitTables, PulseWidthWithTwoValueLinesFails)
{
    EXPECT_NE(pulse_error("H", "fall_constraint").find("one values line"), std::string::npos);
}

// 20% to 80% thresholds with derate 1: a 0.5 ns slew ramps rail to rail in
// 0.5 / 0.6 = 0.8333 ns, and 1.5 ns in 2.5 ns
TEST(KitTables, RampTimeFromTheHeader)
{
    EXPECT_NEAR(kit_ramp_time(report_kit(), 0.5, true), 0.833333333, 1e-9);
    EXPECT_NEAR(kit_ramp_time(report_kit(), 1.5, false), 2.5, 1e-12);
    EXPECT_DOUBLE_EQ(kit_time_unit(report_kit()), 1e-9);
}

TEST(KitTables, HeaderWithoutThresholdsOrUnitFails)
{
    EXPECT_THROW(kit_ramp_time(kit(), 0.5, true), std::runtime_error);
    EXPECT_THROW(kit_time_unit(kit()), std::runtime_error);
}
