// ---------------------------------------------------------------------------
// test_liberty.cpp  Liberty reader and printer
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <sstream>
#include <string>

#include "liberty/liberty.h"

using namespace nodelle::liberty;

namespace {

std::string case_path(const std::string& name) {
    return std::string(NODELLE_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

std::string read_case(const std::string& name) {
    std::ifstream in(case_path(name));
    EXPECT_TRUE(in.good()) << "cannot open " << case_path(name);
    std::ostringstream out;
    out << in.rdbuf();
    return out.str();
}

const Group* only_group(const Group& g, const std::string& type) {
    auto found = g.groups(type);
    EXPECT_EQ(found.size(), 1u) << "groups of type " << type << " in " << g.type;
    return found.empty() ? nullptr : found.front();
}

// the message of the ParseError that parsing text throws
ParseError parse_error(const std::string& text, const std::string& file = "bad.lib") {
    try {
        parse(text, file);
    } catch (const ParseError& e) {
        return e;
    }
    ADD_FAILURE() << "no ParseError for:\n" << text;
    return ParseError(file, 0, "none");
}

}  // namespace

TEST(LibertyParse, ReadsTheSmallLibrary) {
    Group lib = parse_file(case_path("small.lib"));
    EXPECT_EQ(lib.type, "library");
    EXPECT_EQ(lib.arg(0), "small_lib");
    EXPECT_FALSE(lib.args[0].quoted);
    EXPECT_EQ(lib.line, 3);

    const Attribute* define = lib.find("define");
    ASSERT_NE(define, nullptr);
    EXPECT_TRUE(define->complex);
    ASSERT_EQ(define->values.size(), 3u);
    EXPECT_EQ(define->values[2].text, "string");
    EXPECT_EQ(define->line, 4);

    const Attribute* technology = lib.find("technology");
    ASSERT_NE(technology, nullptr);
    EXPECT_TRUE(technology->values[0].quoted);
    EXPECT_EQ(technology->values[0].text, "cmos");

    const Attribute* delay_model = lib.find("delay_model");
    ASSERT_NE(delay_model, nullptr);
    EXPECT_FALSE(delay_model->complex);
    EXPECT_FALSE(delay_model->values[0].quoted);
    EXPECT_EQ(delay_model->values[0].text, "table_lookup");
    EXPECT_EQ(delay_model->line, 6);

    const Attribute* cap = lib.find("capacitive_load_unit");
    ASSERT_NE(cap, nullptr);
    ASSERT_EQ(cap->values.size(), 2u);
    EXPECT_FALSE(cap->values[0].quoted);
    EXPECT_TRUE(cap->values[1].quoted);

    EXPECT_EQ(lib.find("no_such_attribute"), nullptr);
    EXPECT_EQ(lib.arg(5), "");

    // statement order is kept
    ASSERT_GE(lib.body.size(), 8u);
    EXPECT_EQ(lib.body[0].attribute.name, "define");
    EXPECT_EQ(lib.body[1].attribute.name, "technology");
    EXPECT_TRUE(lib.body[6].is_group);
    EXPECT_EQ(lib.body[6].group->type, "lu_table_template");
    EXPECT_EQ(lib.body[7].group->type, "normalized_driver_waveform");

    const Group* waveform = only_group(lib, "normalized_driver_waveform");
    ASSERT_NE(waveform, nullptr);
    const Attribute* rows = waveform->find("values");
    ASSERT_NE(rows, nullptr);
    ASSERT_EQ(rows->values.size(), 2u);
    EXPECT_EQ(rows->values[1].text, "0, 0.1875, 0.375");
    EXPECT_EQ(rows->line, 20);

    const Group* cell = only_group(lib, "cell");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->line, 23);
    const Group* leakage = only_group(*cell, "leakage_power");
    ASSERT_NE(leakage, nullptr);
    EXPECT_TRUE(leakage->args.empty());
    const Group* pin = only_group(*cell, "pin");
    ASSERT_NE(pin, nullptr);
    const Group* timing = only_group(*pin, "timing");
    ASSERT_NE(timing, nullptr);
    const Group* rise = only_group(*timing, "cell_rise");
    ASSERT_NE(rise, nullptr);
    // a continuation inside a quoted string is removed
    EXPECT_EQ(rise->find("index_2")->values[0].text, "0.001, 0.01, 0.1");
    EXPECT_EQ(rise->find("values")->values.size(), 2u);
    EXPECT_EQ(rise->find("values")->line, 39);
    const Group* statetable = only_group(*cell, "statetable");
    ASSERT_NE(statetable, nullptr);
    ASSERT_EQ(statetable->args.size(), 2u);
    EXPECT_EQ(statetable->args[0].text, "A B");
    EXPECT_EQ(statetable->find("table")->values[0].text, "L L : - : L, H H : - : H");
}

TEST(LibertyParse, RoundTripsThroughPrint) {
    Group lib = parse_file(case_path("small.lib"));
    std::string printed = print(lib);
    Group again = parse(printed, "printed.lib");
    EXPECT_TRUE(same_content(lib, again)) << printed;
    // printing is stable
    EXPECT_EQ(print(again), printed);

    EXPECT_NE(printed.find("library (small_lib) {\n"), std::string::npos) << printed;
    EXPECT_NE(printed.find("\n    delay_model : table_lookup ;\n"), std::string::npos) << printed;
    EXPECT_NE(printed.find("\n    time_unit : \"1ns\" ;\n"), std::string::npos) << printed;
    EXPECT_NE(printed.find("\n    capacitive_load_unit (1, \"pf\") ;\n"), std::string::npos) << printed;
    EXPECT_NE(printed.find("\n        leakage_power () {\n"), std::string::npos) << printed;
    EXPECT_NE(printed.find("\n                    values (\"0.1, 0.2, 0.3\", \\\n"
                           "                        \"0.4, 0.5, 0.6\") ;\n"),
              std::string::npos)
        << printed;
}

TEST(LibertyParse, SameContentSeesDifferences) {
    Group a = parse_file(case_path("small.lib"));
    Group b = parse_file(case_path("small.lib"));
    EXPECT_TRUE(same_content(a, b));
    b.body[1].attribute.values[0].quoted = false;
    EXPECT_FALSE(same_content(a, b));
}

TEST(LibertyParse, BuildsAndPrintsATree) {
    Group lib;
    lib.type = "library";
    lib.args = {Value{"built", true}};
    lib.add_simple("delay_model", "table_lookup");
    lib.add_simple("time_unit", "1ns", true);
    lib.add_complex("capacitive_load_unit", {Value{"1", false}, Value{"pf", true}});
    Group& cell = lib.add_group("cell", {Value{"c1", true}});
    cell.add_simple("area", "1.5");
    Group& table = cell.add_group("cell_rise", {Value{"t", true}});
    table.add_complex("values", {Value{"1, 2", true}, Value{"3, 4", true}});

    std::string printed = print(lib);
    EXPECT_EQ(printed,
              "library (\"built\") {\n"
              "    delay_model : table_lookup ;\n"
              "    time_unit : \"1ns\" ;\n"
              "    capacitive_load_unit (1, \"pf\") ;\n"
              "    cell (\"c1\") {\n"
              "        area : 1.5 ;\n"
              "        cell_rise (\"t\") {\n"
              "            values (\"1, 2\", \\\n"
              "                \"3, 4\") ;\n"
              "        }\n"
              "    }\n"
              "}\n");
    EXPECT_TRUE(same_content(parse(printed, "built.lib"), lib));
}

TEST(LibertyParse, MissingSemicolonNamesTheLine) {
    const std::string text =
        "library (x) {\n"          // 1
        "    delay_model : table_lookup ;\n"  // 2
        "    time_unit : \"1ns\" ;\n"         // 3
        "    voltage_unit : \"1V\"\n"         // 4  no semicolon
        "    current_unit : \"1mA\" ;\n"      // 5
        "}\n";
    ParseError e = parse_error(text, "garbled.lib");
    EXPECT_EQ(e.line, 4);
    std::string what = e.what();
    EXPECT_NE(what.find("garbled.lib:4:"), std::string::npos) << what;
    EXPECT_NE(what.find("voltage_unit"), std::string::npos) << what;
}

TEST(LibertyParse, MissingSemicolonAfterComplexAttribute) {
    const std::string text =
        "library (x) {\n"
        "    technology (cmos)\n"  // 2
        "    delay_model : table_lookup ;\n"
        "}\n";
    ParseError e = parse_error(text);
    EXPECT_EQ(e.line, 2);
    EXPECT_NE(std::string(e.what()).find("bad.lib:2:"), std::string::npos) << e.what();
}

TEST(LibertyParse, MissingColonNamesTheLine) {
    const std::string text =
        "library (x) {\n"
        "    delay_model : table_lookup ;\n"
        "    time_unit \"1ns\" ;\n"  // 3
        "}\n";
    ParseError e = parse_error(text);
    EXPECT_EQ(e.line, 3);
    EXPECT_NE(std::string(e.what()).find("bad.lib:3:"), std::string::npos) << e.what();
}

TEST(LibertyParse, UnbalancedParenthesisNamesTheLine) {
    const std::string text =
        "library (x) {\n"
        "    technology (\"cmos\" ;\n"  // 2
        "}\n";
    ParseError e = parse_error(text);
    EXPECT_EQ(e.line, 2);
    EXPECT_NE(std::string(e.what()).find("bad.lib:2:"), std::string::npos) << e.what();

    ParseError extra = parse_error("library (x) {\n    a : b ;\n}\n}\n");  // a '}' too many on line 4
    EXPECT_EQ(extra.line, 4);
    EXPECT_NE(std::string(extra.what()).find("bad.lib:4:"), std::string::npos) << extra.what();
}

TEST(LibertyParse, UnexpectedTokens) {
    EXPECT_EQ(parse_error("library (x) {\n  : b ;\n}\n").line, 2);
    EXPECT_EQ(parse_error("library (x) {\n  a : b c ;\n}\n").line, 2);
    EXPECT_EQ(parse_error("library (x) {\n  a : ;\n}\n").line, 2);
    EXPECT_EQ(parse_error("library (x) {\n  a (1,, 2) ;\n}\n").line, 2);
    EXPECT_EQ(parse_error("library (x) {\n\n  a (1 2) ;\n}\n").line, 3);
    EXPECT_EQ(parse_error("library (x) {\n  a : b ; \\ c\n}\n").line, 2);
    EXPECT_EQ(parse_error("").line, 1);
    EXPECT_EQ(parse_error("delay_model : table_lookup ;\n").line, 1);
    EXPECT_EQ(parse_error("library (x) {\n}\nlibrary (y) {\n}\n").line, 3);
}

TEST(LibertyParse, TruncatedFileNamesTheLine) {
    std::string text = read_case("small.lib");
    // cut inside the cell group, after "area : 3.5 ;" (line 24)
    auto cut = text.find("        my_flag");
    ASSERT_NE(cut, std::string::npos);
    ParseError e = parse_error(text.substr(0, cut), "truncated.lib");
    EXPECT_EQ(e.line, 25);
    std::string what = e.what();
    EXPECT_NE(what.find("truncated.lib:25:"), std::string::npos) << what;
    EXPECT_NE(what.find("end of file"), std::string::npos) << what;
    EXPECT_NE(what.find("line 23"), std::string::npos) << what;  // where the cell began
}

TEST(LibertyParse, TruncatedInsideStringOrCommentOrList) {
    ParseError in_string = parse_error("library (x) {\n  a : \"abc\n\n");
    EXPECT_NE(std::string(in_string.what()).find("string opened at line 2"), std::string::npos)
        << in_string.what();
    EXPECT_EQ(in_string.line, 4);
    EXPECT_NE(std::string(in_string.what()).find("bad.lib:4:"), std::string::npos) << in_string.what();

    ParseError in_comment = parse_error("library (x) {\n  /* open\n\n");
    EXPECT_NE(std::string(in_comment.what()).find("comment opened at line 2"), std::string::npos)
        << in_comment.what();

    ParseError in_list = parse_error("library (x) {\n  values (\"1, 2\", \\\n");
    EXPECT_NE(std::string(in_list.what()).find("opened at line 2"), std::string::npos) << in_list.what();

    ParseError after_name = parse_error("library (x) {\n  cell");
    EXPECT_EQ(after_name.line, 2);
}

TEST(LibertyParse, DropCellValuesKeepsTheHeaderWaveform) {
    ParseOptions options;
    options.drop_cell_values = true;
    Group lib = parse_file(case_path("small.lib"), options);

    const Group* waveform = only_group(lib, "normalized_driver_waveform");
    ASSERT_NE(waveform, nullptr);
    ASSERT_NE(waveform->find("values"), nullptr);
    EXPECT_EQ(waveform->find("values")->values.size(), 2u);

    const Group* cell = only_group(lib, "cell");
    ASSERT_NE(cell, nullptr);
    const Group* rise = only_group(*only_group(*only_group(*cell, "pin"), "timing"), "cell_rise");
    ASSERT_NE(rise, nullptr);
    EXPECT_EQ(rise->find("values"), nullptr);
    ASSERT_NE(rise->find("index_1"), nullptr);
    ASSERT_NE(rise->find("index_2"), nullptr);
    EXPECT_EQ(rise->body.size(), 2u);
    // other cell attributes stay
    EXPECT_NE(cell->find("area"), nullptr);
    EXPECT_NE(only_group(*cell, "leakage_power")->find("value"), nullptr);

    // without the option the values are there
    Group full = parse_file(case_path("small.lib"));
    EXPECT_NE(only_group(*only_group(*only_group(*only_group(full, "cell"), "pin"), "timing"), "cell_rise")
                  ->find("values"),
              nullptr);
}

TEST(LibertyParse, DroppedValuesMustStillBeWellFormed) {
    ParseOptions options;
    options.drop_cell_values = true;
    const std::string text =
        "library (x) {\n"
        "  cell (c) {\n"
        "    t () {\n"
        "      values (\"1, 2\" \"3\") ;\n"  // 4: missing comma
        "    }\n"
        "  }\n"
        "}\n";
    try {
        parse(text, "drop.lib", options);
        FAIL() << "no ParseError";
    } catch (const ParseError& e) {
        EXPECT_EQ(e.line, 4);
    }
}

TEST(LibertyParse, MissingFileThrows) {
    EXPECT_THROW(parse_file(case_path("no_such_file.lib")), std::runtime_error);
}

TEST(LibertyNumbers, ToNumberAndToNumbers) {
    EXPECT_DOUBLE_EQ(to_number(Value{"1.5", false}, "ctx"), 1.5);
    EXPECT_DOUBLE_EQ(to_number(Value{" -2e-3 ", true}, "ctx"), -2e-3);
    EXPECT_DOUBLE_EQ(to_number(Value{"+4", false}, "ctx"), 4.0);

    std::vector<double> list = to_numbers(Value{"0.01, 0.5,1.5 ,  2", true}, "ctx");
    ASSERT_EQ(list.size(), 4u);
    EXPECT_DOUBLE_EQ(list[0], 0.01);
    EXPECT_DOUBLE_EQ(list[1], 0.5);
    EXPECT_DOUBLE_EQ(list[2], 1.5);
    EXPECT_DOUBLE_EQ(list[3], 2.0);
    EXPECT_EQ(to_numbers(Value{"7", true}, "ctx").size(), 1u);

    for (const char* bad : {"abc", "1.0x", "nan", "inf", "-inf", "", "1e999", "0x1p3", "1 2"}) {
        try {
            to_number(Value{bad, false}, "my_context");
            ADD_FAILURE() << "no throw for '" << bad << "'";
        } catch (const std::runtime_error& e) {
            EXPECT_NE(std::string(e.what()).find("my_context"), std::string::npos) << e.what();
        }
    }
    for (const char* bad : {"1, abc", "1,, 2", "1, 2,", "", "1 2, 3", "nan, 1", "1, inf"}) {
        try {
            to_numbers(Value{bad, true}, "list_context");
            ADD_FAILURE() << "no throw for '" << bad << "'";
        } catch (const std::runtime_error& e) {
            EXPECT_NE(std::string(e.what()).find("list_context"), std::string::npos) << e.what();
        }
    }
}

TEST(LibertyNumbers, FormatRoundTrips) {
    EXPECT_EQ(format_number(0.1), "0.1");
    EXPECT_EQ(format_number(1.5), "1.5");
    EXPECT_EQ(format_number(0.0), "0");
    EXPECT_EQ(format_number(-0.0), "0");
    EXPECT_EQ(format_number(-2.25), "-2.25");
    EXPECT_EQ(format_list({0.01, 0.5, 1.5}), "0.01, 0.5, 1.5");
    EXPECT_EQ(format_list({}), "");

    for (double v : {1.0 / 3.0, 2.0 / 3.0 * 1e-4, 123456.789012345, -0.0123456789123, 1e-15, 6.02e23}) {
        double back = to_number(Value{format_number(v), false}, "round trip");
        // ten significant digits: within half a unit of the tenth digit
        EXPECT_LE(std::fabs(back - v), 5e-10 * std::fabs(v)) << format_number(v);
    }
    std::vector<double> list = {0.0100000001, 0.0230506, 1.5};
    std::vector<double> back = to_numbers(Value{format_list(list), true}, "round trip");
    ASSERT_EQ(back.size(), list.size());
    for (std::size_t i = 0; i < list.size(); ++i) EXPECT_LE(std::fabs(back[i] - list[i]), 5e-10 * list[i]);
}
