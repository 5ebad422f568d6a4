// ---------------------------------------------------------------------------
// test_constraint_table.cpp  constraint tables read in template order
// ---------------------------------------------------------------------------
#include <string>

#include <gtest/gtest.h>

#include "liberty/constraint_table.h"
#include "liberty/liberty.h"

using namespace nodelle;

namespace {

// One table on a related-first template, with `extra` inside the table group
Table read(const std::string& extra)
{
    const auto library = liberty::parse(
        "library (cases) {\n"
        "  lu_table_template (t) { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition;\n"
        "    index_1 (\"1, 2\"); index_2 (\"1, 2\"); }\n"
        "  rise_constraint (t) { index_1 (\"0.01, 0.5\"); index_2 (\"0.05, 1.5\");\n"
        "    values (\"0.1, 0.2\", \"0.3, 0.5\"); " + extra + " }\n"
        "}\n",
        "cases.lib");
    return liberty::constraint_table(library, *library.groups("rise_constraint").at(0), "case");
}

}  // namespace

TEST(ConstraintTableRead, RelatedFirstTableReadsAsWritten)
{
    const auto table = read("");
    EXPECT_EQ(table.index_1, (std::vector<double>{0.01, 0.5}));
    EXPECT_EQ(table.index_2, (std::vector<double>{0.05, 1.5}));
    EXPECT_DOUBLE_EQ(table.values[0][1], 0.2);
    EXPECT_DOUBLE_EQ(table.values[1][0], 0.3);
}

// The first of a repeated attribute would otherwise be read without a word
TEST(ConstraintTableRead, RepeatedIndexOrValuesFails)
{
    EXPECT_THROW(read("index_1 (\"0.01, 0.6\");"), std::runtime_error);
    EXPECT_THROW(read("index_2 (\"0.05, 1.4\");"), std::runtime_error);
    EXPECT_THROW(read("values (\"0.1, 0.2\", \"0.3, 0.6\");"), std::runtime_error);
}
