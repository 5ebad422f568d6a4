// ---------------------------------------------------------------------------
// test_merge.cpp  merging whole libraries
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>

#include "liberty/liberty.h"
#include "liberty/merge.h"

using namespace nodelle::liberty;

namespace {

std::string header(const std::string& name, const std::string& time_unit = "1ns") {
    return "library (\"" + name + "\") {\n"
           "    delay_model : table_lookup ;\n"
           "    time_unit : \"" + time_unit + "\" ;\n"
           "    voltage_map (VPWR, 1.8) ;\n"
           "    voltage_map (VGND, 0) ;\n"
           "    operating_conditions (tt) {\n"
           "        voltage : 1.8 ;\n"
           "    }\n";
}

std::string templ(const std::string& name, const std::string& index = "1, 2") {
    return "    lu_table_template (" + name + ") {\n"
           "        variable_1 : input_net_transition ;\n"
           "        index_1 (\"" + index + "\") ;\n"
           "    }\n";
}

std::string cell(const std::string& name, const std::string& area = "1.0") {
    return "    cell (" + name + ") {\n"
           "        area : " + area + " ;\n"
           "    }\n";
}

Group lib(const std::string& text) { return parse(text + "}\n", "test.lib"); }

std::vector<std::string> cell_names(const Group& g) {
    std::vector<std::string> names;
    for (const Group* c : g.groups("cell")) names.push_back(c->arg(0));
    return names;
}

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

}  // namespace

TEST(Merge, TwoLibraries) {
    Group a = lib(header("lib_a") + templ("t1") + templ("t2") + cell("c1") + cell("c2"));
    Group b = lib(header("lib_b") + templ("t2") + templ("t3", "4, 5") + cell("c3"));
    Group merged = merge_libraries({a, b}, "merged_lib");

    EXPECT_EQ(merged.type, "library");
    EXPECT_EQ(merged.arg(0), "merged_lib");
    EXPECT_EQ(cell_names(merged), (std::vector<std::string>{"c1", "c2", "c3"}));
    auto templates = merged.groups("lu_table_template");
    ASSERT_EQ(templates.size(), 3u);
    EXPECT_EQ(templates[0]->arg(0), "t1");
    EXPECT_EQ(templates[1]->arg(0), "t2");
    EXPECT_EQ(templates[2]->arg(0), "t3");
    // the header once, in the first input's order
    ASSERT_NE(merged.find("time_unit"), nullptr);
    EXPECT_EQ(merged.find("time_unit")->values[0].text, "1ns");
    std::size_t maps = 0;
    for (const auto& s : merged.body) maps += !s.is_group && s.attribute.name == "voltage_map";
    EXPECT_EQ(maps, 2u);
    EXPECT_EQ(merged.groups("operating_conditions").size(), 1u);
    EXPECT_EQ(merged.body[0].attribute.name, "delay_model");
    // templates come before the cells
    std::size_t last_template = 0, first_cell = merged.body.size();
    for (std::size_t i = 0; i < merged.body.size(); ++i) {
        const auto& s = merged.body[i];
        if (!s.is_group) continue;
        if (s.group->type == "lu_table_template") last_template = i;
        if (s.group->type == "cell" && i < first_cell) first_cell = i;
    }
    EXPECT_LT(last_template, first_cell);

    // the merged library prints and reads back
    Group again = parse(print(merged), "merged.lib");
    EXPECT_TRUE(same_content(merged, again));

    // the inputs are left as they were
    EXPECT_EQ(a.arg(0), "lib_a");
    Group& first = *merged.body.back().group;
    first.add_simple("changed", "1");
    EXPECT_EQ(b.groups("cell").front()->find("changed"), nullptr);
}

TEST(Merge, OneLibraryAndLibrariesWithoutTemplates) {
    Group a = lib(header("lib_a") + cell("c1"));
    Group b = lib(header("lib_b") + cell("c2"));
    Group merged = merge_libraries({a, b}, "m");
    EXPECT_EQ(cell_names(merged), (std::vector<std::string>{"c1", "c2"}));
    EXPECT_TRUE(merged.groups("lu_table_template").empty());

    Group single = merge_libraries({a}, "renamed");
    EXPECT_EQ(single.arg(0), "renamed");
    EXPECT_EQ(cell_names(single), (std::vector<std::string>{"c1"}));

    EXPECT_THROW(merge_libraries({}, "none"), std::runtime_error);
}

TEST(Merge, DifferingHeaderAttributeFailsInBothOrders) {
    Group ns = lib(header("lib_ns", "1ns") + cell("c1"));
    Group ps = lib(header("lib_ps", "1ps") + cell("c2"));

    std::string forward = error_of([&] { merge_libraries({ns, ps}, "m", {"ns.lib", "ps.lib"}); });
    std::string backward = error_of([&] { merge_libraries({ps, ns}, "m", {"ps.lib", "ns.lib"}); });
    for (const std::string& what : {forward, backward}) {
        EXPECT_NE(what.find("time_unit"), std::string::npos) << what;
        EXPECT_NE(what.find("ns.lib"), std::string::npos) << what;
        EXPECT_NE(what.find("ps.lib"), std::string::npos) << what;
        EXPECT_NE(what.find("\"1ns\""), std::string::npos) << what;
        EXPECT_NE(what.find("\"1ps\""), std::string::npos) << what;
    }

    // without source names the inputs are named by their library
    std::string unnamed = error_of([&] { merge_libraries({ns, ps}, "m"); });
    EXPECT_NE(unnamed.find("lib_ns"), std::string::npos) << unnamed;
    EXPECT_NE(unnamed.find("lib_ps"), std::string::npos) << unnamed;
}

TEST(Merge, HeaderAttributePresentInOneOnlyFailsInBothOrders) {
    Group plain = lib(header("a") + cell("c1"));
    Group extra = lib(header("b") + "    nom_voltage : 1.8 ;\n" + cell("c2"));
    for (const auto& order : {std::vector<Group>{plain, extra}, std::vector<Group>{extra, plain}}) {
        std::string what = error_of([&] { merge_libraries(order, "m"); });
        EXPECT_NE(what.find("nom_voltage"), std::string::npos) << what;
    }
    // a repeated attribute counts by occurrence
    Group three_maps = lib(header("c") + "    voltage_map (VPB, 1.8) ;\n" + cell("c3"));
    std::string what = error_of([&] { merge_libraries({plain, three_maps}, "m"); });
    EXPECT_NE(what.find("voltage_map"), std::string::npos) << what;
    // a differing header group
    std::string other = header("d");
    other.replace(other.find("voltage : 1.8"), 13, "voltage : 1.6");
    what = error_of([&] { merge_libraries({plain, lib(other + cell("c4"))}, "m"); });
    EXPECT_NE(what.find("operating_conditions"), std::string::npos) << what;
}

TEST(Merge, DuplicateCellFails) {
    Group a = lib(header("a") + cell("c1") + cell("shared"));
    Group b = lib(header("b") + cell("shared", "2.0"));
    std::string what = error_of([&] { merge_libraries({a, b}, "m", {"a.lib", "b.lib"}); });
    EXPECT_NE(what.find("shared"), std::string::npos) << what;
    EXPECT_NE(what.find("a.lib"), std::string::npos) << what;
    EXPECT_NE(what.find("b.lib"), std::string::npos) << what;
    // twice in one input too
    Group twice = lib(header("t") + cell("x") + cell("x"));
    EXPECT_NE(error_of([&] { merge_libraries({twice}, "m"); }).find("x"), std::string::npos);
}

TEST(Merge, TemplateConflictFails) {
    Group a = lib(header("a") + templ("del", "1, 2") + cell("c1"));
    Group b = lib(header("b") + templ("del", "1, 2, 3") + cell("c2"));
    std::string what = error_of([&] { merge_libraries({a, b}, "m", {"a.lib", "b.lib"}); });
    EXPECT_NE(what.find("del"), std::string::npos) << what;
    EXPECT_NE(what.find("a.lib"), std::string::npos) << what;
    EXPECT_NE(what.find("b.lib"), std::string::npos) << what;
    // the same template twice is fine
    Group c = lib(header("c") + templ("del", "1, 2") + cell("c3"));
    EXPECT_EQ(merge_libraries({a, c}, "m").groups("lu_table_template").size(), 1u);
}
