// ---------------------------------------------------------------------------
// test_cache.cpp  run cache store, load and context
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include <gtest/gtest.h>

#include "temp_folder.h"
#include "spice/cache.h"
#include "spice/sha256.h"

namespace fs = std::filesystem;

using nodelle::cache_context;
using nodelle::ModelFiles;
using nodelle::ngspice_version_line;
using nodelle::RunCache;

namespace {

// a scratch folder of this test's own
class TempFolder : public probe::TempFolder {
public:
    TempFolder() : probe::TempFolder("nodelle-cache") {}
};

void write_text(const fs::path& path, const std::string& text)
{
    fs::create_directories(path.parent_path());
    std::ofstream(path, std::ios::binary) << text;
}

std::vector<std::string> names_in(const fs::path& folder)
{
    std::vector<std::string> names;
    for (const auto& entry : fs::directory_iterator(folder)) names.push_back(entry.path().filename().string());
    return names;
}

const std::string kVersion = "** ngspice-45 : Circuit level simulation program";
const std::string kDeck    = "title\nR1 a 0 1k\n.end\n";
const std::string kLog     = "point 0 t50=1e-9\n";

// A model tree whose tt section calls a section of a second library, which
// includes a file from another folder; the ff section is never loaded.
struct ModelTree {
    explicit ModelTree(const fs::path& root)
        : library(root / "pdk" / "combined" / "models.lib"),
          parameters(root / "pdk" / "shared" / "nested" / "parameters.spice"),
          fast(root / "pdk" / "combined" / "fast.spice")
    {
        write_text(library,
                   "* made-up model library\n"
                   ".lib tt\n"
                   "* .include never_read.spice\n"
                   "  .LIB 'corners.lib' typical\n"
                   ".endl tt\n"
                   ".lib ff\n"
                   ".include fast.spice\n"
                   ".endl ff\n");
        write_text(root / "pdk" / "combined" / "corners.lib",
                   ".lib slow\n"
                   ".inc ../shared/slow.spice\n"
                   ".endl slow\n"
                   ".lib typical\n"
                   ".Include \"../shared/typical.spice\"\n"
                   ".endl typical\n");
        write_text(root / "pdk" / "shared" / "typical.spice", ".param vth=0.4\n.inc nested/parameters.spice\n");
        write_text(parameters, ".param tox=4.1e-9\n");
        write_text(root / "pdk" / "shared" / "slow.spice", ".param vth=0.5\n");
        write_text(fast, ".param vth=0.3\n");
    }

    std::string context(const std::string& section = "tt") const
    {
        ModelFiles models;
        return cache_context({}, kVersion, library.string(), section, models);
    }

    fs::path library;
    fs::path parameters;
    fs::path fast;
};

}  // namespace

// ---------------------------------------------------------------------------
// store and load
// ---------------------------------------------------------------------------
TEST(RunCache, StoreThenLoad)
{
    TempFolder temp;
    const RunCache cache((temp.path() / "cache").string(), "context");
    EXPECT_FALSE(cache.load(kDeck).has_value());

    cache.store(kDeck, kLog);
    const auto log = cache.load(kDeck);
    ASSERT_TRUE(log.has_value());
    EXPECT_EQ(*log, kLog);
    EXPECT_EQ(cache.key(kDeck).size(), 64u);
    EXPECT_EQ(fs::path(cache.entry_path(kDeck)).filename().string(), cache.key(kDeck) + ".log");
}

TEST(RunCache, NoTemporaryFileLeft)
{
    TempFolder temp;
    const RunCache cache(temp.path().string(), "context");
    cache.store(kDeck, kLog);
    cache.store(kDeck, "point 0 t50=2e-9\n");
    EXPECT_EQ(names_in(temp.path()), std::vector<std::string>{cache.key(kDeck) + ".log"});
    EXPECT_EQ(*cache.load(kDeck), "point 0 t50=2e-9\n");
}

TEST(RunCache, ConcurrentStoresLeaveOneWholeEntry)
{
    TempFolder temp;
    const RunCache cache(temp.path().string(), "context");
    const std::string first(200000, 'a');
    const std::string second(200000, 'b');
    std::vector<std::thread> threads;
    for (int i = 0; i < 8; ++i)
        threads.emplace_back([&, i] { cache.store(kDeck, i % 2 ? first : second); });
    for (auto& thread : threads) thread.join();

    EXPECT_EQ(names_in(temp.path()).size(), 1u);
    const std::string log = *cache.load(kDeck);
    EXPECT_TRUE(log == first || log == second);
}

TEST(RunCache, DeckOrContextChangeMisses)
{
    TempFolder temp;
    const RunCache cache(temp.path().string(), "context");
    const RunCache other(temp.path().string(), "context2");
    cache.store(kDeck, kLog);
    EXPECT_FALSE(cache.load(kDeck + " ").has_value());
    EXPECT_FALSE(other.load(kDeck).has_value());
    EXPECT_NE(cache.key(kDeck), other.key(kDeck));
}

TEST(RunCache, ChangedNetlistIsNotReused)
{
    TempFolder temp;
    const ModelTree tree(temp.path());
    const fs::path netlist = temp.path() / "cells" / "dfxtp.spice";
    write_text(netlist, ".subckt dff CLK D Q\n.ends\n");
    const std::string folder = (temp.path() / "cache").string();
    ModelFiles models;
    auto context = [&] { return cache_context({netlist.string()}, kVersion, tree.library.string(), "tt", models); };

    const RunCache before(folder, context());
    before.store(kDeck, kLog);
    ASSERT_TRUE(before.load(kDeck).has_value());

    write_text(netlist, ".subckt dff CLK D Q\nR1 Q 0 1k\n.ends\n");
    const RunCache changed(folder, context());
    EXPECT_FALSE(changed.load(kDeck).has_value());

    // an edit that keeps the length
    write_text(netlist, ".subckt dff CLK D X\n.ends\n");
    const RunCache same_size(folder, context());
    EXPECT_FALSE(same_size.load(kDeck).has_value());

    // the same text again finds the entry, so the miss above came from the edit
    write_text(netlist, ".subckt dff CLK D Q\n.ends\n");
    const RunCache restored(folder, context());
    EXPECT_TRUE(restored.load(kDeck).has_value());
}

TEST(RunCache, SameSizeModelEditIsNotReused)
{
    TempFolder temp;
    const ModelTree tree(temp.path());
    const std::string folder = (temp.path() / "cache").string();
    const RunCache before(folder, tree.context());
    before.store(kDeck, kLog);

    write_text(tree.parameters, ".param tox=4.2e-9\n");
    const RunCache edited(folder, tree.context());
    EXPECT_FALSE(edited.load(kDeck).has_value());

    write_text(tree.parameters, ".param tox=4.1e-9\n");
    const RunCache restored(folder, tree.context());
    EXPECT_TRUE(restored.load(kDeck).has_value());
}

TEST(RunCache, EmptyContextOrFolderRejected)
{
    EXPECT_THROW(RunCache("folder", ""), std::invalid_argument);
    EXPECT_THROW(RunCache("", "context"), std::invalid_argument);
}

// ---------------------------------------------------------------------------
// context
// ---------------------------------------------------------------------------
TEST(CacheContext, NetlistPathDoesNotMatter)
{
    TempFolder temp;
    const ModelTree tree(temp.path());
    write_text(temp.path() / "one" / "cell.spice", "same text\n");
    write_text(temp.path() / "two" / "cell.spice", "same text\n");
    ModelFiles models;
    const std::string library = tree.library.string();
    const std::string one =
        cache_context({(temp.path() / "one" / "cell.spice").string()}, kVersion, library, "tt", models);
    const std::string two =
        cache_context({(temp.path() / "two" / "cell.spice").string()}, kVersion, library, "tt", models);
    EXPECT_EQ(one, two);
    EXPECT_EQ(one.find(temp.path().string()), std::string::npos);
}

TEST(CacheContext, ModelFilesOfTheSectionWithHashes)
{
    TempFolder temp;
    const ModelTree tree(temp.path());
    const std::string context = tree.context();
    const std::string expected =
        "models 4 section tt\n"
        "../shared/nested/parameters.spice " + nodelle::sha256_hex(".param tox=4.1e-9\n") + "\n"
        "../shared/typical.spice " + nodelle::sha256_hex(".param vth=0.4\n.inc nested/parameters.spice\n") + "\n"
        "corners.lib ";
    EXPECT_NE(context.find(expected), std::string::npos) << context;
    EXPECT_NE(context.find("\nmodels.lib "), std::string::npos) << context;
    EXPECT_EQ(context.find("slow.spice"), std::string::npos) << context;
    EXPECT_EQ(context.find("fast.spice"), std::string::npos) << context;
    EXPECT_NE(context.find(kVersion), std::string::npos);

    // the ff section loads its own file
    EXPECT_NE(tree.context("FF").find("\nfast.spice "), std::string::npos);
}

TEST(CacheContext, FileOutsideTheSectionDoesNotTakePart)
{
    TempFolder temp;
    const ModelTree tree(temp.path());
    const std::string context = tree.context();
    write_text(tree.fast, ".param vth=0.2\n");
    EXPECT_EQ(tree.context(), context);
    fs::remove(tree.fast);
    EXPECT_EQ(tree.context(), context);
    write_text(temp.path() / "pdk" / "shared" / "unused.spice", "x");
    EXPECT_EQ(tree.context(), context);
}

TEST(CacheContext, VersionLineTakesPart)
{
    TempFolder temp;
    const ModelTree tree(temp.path());
    ModelFiles models;
    const std::string library = tree.library.string();
    EXPECT_NE(cache_context({}, kVersion, library, "tt", models),
              cache_context({}, "** ngspice-44 : Circuit level simulation program", library, "tt", models));
}

TEST(CacheContext, MissingInputsThrow)
{
    TempFolder temp;
    const ModelTree tree(temp.path());
    const std::string library = tree.library.string();
    ModelFiles models;

    EXPECT_THROW(cache_context({(temp.path() / "nokit.spice").string()}, kVersion, library, "tt", models),
                 std::runtime_error);
    EXPECT_THROW(cache_context({}, kVersion, (temp.path() / "nokit.lib").string(), "tt", models),
                 std::runtime_error);
    EXPECT_THROW(cache_context({}, kVersion, "", "tt", models), std::runtime_error);
    EXPECT_THROW(cache_context({}, kVersion, library, "", models), std::runtime_error);
    EXPECT_THROW(cache_context({}, "", library, "tt", models), std::runtime_error);
    EXPECT_THROW(cache_context({}, "garbled version", library, "tt", models), std::runtime_error);
}

// ---------------------------------------------------------------------------
// model files
// ---------------------------------------------------------------------------
namespace {

// The call must throw, and its message must hold every part.
void expect_model_error(const fs::path& library, const std::string& section, const std::vector<std::string>& parts)
{
    try {
        ModelFiles models;
        models.loaded(library.string(), section);
    } catch (const std::runtime_error& error) {
        const std::string message = error.what();
        for (const auto& part : parts)
            EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
        return;
    }
    ADD_FAILURE() << "no error";
}

}  // namespace

TEST(ModelFiles, MissingIncludeFails)
{
    TempFolder temp;
    const ModelTree tree(temp.path());
    fs::remove(tree.parameters);
    expect_model_error(tree.library, "tt", {"typical.spice:2", "parameters.spice"});
}

TEST(ModelFiles, MissingSectionFails)
{
    TempFolder temp;
    const ModelTree tree(temp.path());
    expect_model_error(tree.library, "nokit", {"models.lib", "no section nokit"});

    // a called section that is missing
    write_text(tree.library, ".lib tt\n.lib corners.lib nokit\n.endl\n");
    expect_model_error(tree.library, "tt", {"corners.lib", "no section nokit"});
}

TEST(ModelFiles, GarbledLinesFail)
{
    TempFolder temp;
    const fs::path library = temp.path() / "models.lib";
    write_text(library, ".lib tt\n.include \"unclosed.spice\n.endl tt\n");
    expect_model_error(library, "tt", {"models.lib:2", "unclosed quote"});
    write_text(library, ".lib tt\n.lib a.lib b c\n.endl tt\n");
    expect_model_error(library, "tt", {"models.lib:2", ".lib"});
    write_text(library, ".lib tt\n.include a.spice b.spice\n.endl tt\n");
    expect_model_error(library, "tt", {"models.lib:2", "one file name"});
    write_text(library, ".lib tt\n.param x=1\n");
    expect_model_error(library, "tt", {"models.lib:1", "no .endl"});
    write_text(library, ".lib tt\n.lib ff\n.endl\n.endl\n");
    expect_model_error(library, "tt", {"models.lib:2", "inside section tt"});
}

TEST(ModelFiles, SectionInsideAnIncludedFileLoadsNothing)
{
    TempFolder temp;
    const fs::path library = temp.path() / "models.lib";
    write_text(library, ".lib tt\n.include whole.spice\n.endl tt\n");
    write_text(temp.path() / "whole.spice", ".include a.spice\n.lib unused\n.include b.spice\n.endl unused\n");
    write_text(temp.path() / "a.spice", "");
    ModelFiles models;
    const auto files = models.loaded(library.string(), "tt");
    EXPECT_EQ(files.count("a.spice"), 1u);
    EXPECT_EQ(files.count("b.spice"), 0u);
    EXPECT_EQ(files.size(), 3u);
}

TEST(ModelFiles, IncludeCycleEnds)
{
    TempFolder temp;
    const fs::path library = temp.path() / "models.lib";
    write_text(library, ".lib tt\n.include a.spice\n.lib models.lib tt\n.endl tt\n");
    write_text(temp.path() / "a.spice", ".include ./a.spice\n.lib models.lib tt\n");
    ModelFiles models;
    EXPECT_EQ(models.loaded(library.string(), "tt").size(), 2u);
}

TEST(ModelFiles, EachFileHashedOnce)
{
    TempFolder temp;
    const ModelTree tree(temp.path());
    ModelFiles models;
    const auto first = models.loaded(tree.library.string(), "tt");
    write_text(tree.parameters, ".param tox=4.2e-9\n");
    EXPECT_EQ(models.loaded(tree.library.string(), "tt"), first);

    ModelFiles fresh;
    EXPECT_NE(fresh.loaded(tree.library.string(), "tt"), first);
}

// PDK_ROOT must be set: a missing kit is a failure
TEST(ModelFiles, TypicalSectionOfTheKit)
{
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set; the kit test needs sky130A";
    ModelFiles models;
    const auto files = models.loaded(std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice", "tt");
    EXPECT_EQ(files.count("sky130.lib.spice"), 1u);
    EXPECT_EQ(files.count("continuous/parameters_fet_tt.spice"), 1u);
    EXPECT_EQ(files.count("corners/tt.spice"), 1u);
    EXPECT_EQ(files.count("continuous/parameters_fet_ff.spice"), 0u);
    EXPECT_EQ(files.count("corners/ff.spice"), 0u);
    const auto outside = std::count_if(files.begin(), files.end(), [](const auto& file) {
        return file.first.rfind("../../libs.ref/sky130_fd_pr/spice/", 0) == 0;
    });
    EXPECT_GT(outside, 0);
}

// ---------------------------------------------------------------------------
// ngspice version
// ---------------------------------------------------------------------------
TEST(NgspiceVersion, InstalledSimulator)
{
    const std::string line = ngspice_version_line();
    EXPECT_NE(line.find("ngspice-"), std::string::npos);
    EXPECT_EQ(line.find('\n'), std::string::npos);
}

TEST(NgspiceVersion, MissingProgramThrows)
{
    EXPECT_THROW(ngspice_version_line("nodelle-no-such-program"), std::runtime_error);
}

TEST(NgspiceVersion, ProgramWithoutVersionLineThrows)
{
    // true exits cleanly and prints nothing
    EXPECT_THROW(ngspice_version_line("true"), std::runtime_error);
}
