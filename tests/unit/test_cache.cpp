// ---------------------------------------------------------------------------
// test_cache.cpp  run cache store, load and context
// ---------------------------------------------------------------------------
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include <gtest/gtest.h>

#include "spice/cache.h"

namespace fs = std::filesystem;

using nodelle::cache_context;
using nodelle::ngspice_version_line;
using nodelle::RunCache;

namespace {

class TempFolder {
public:
    TempFolder()
    {
        std::string pattern = (fs::temp_directory_path() / "nodelle-cache-XXXXXX").string();
        if (!::mkdtemp(pattern.data())) throw std::runtime_error("mkdtemp failed");
        path_ = pattern;
    }
    ~TempFolder()
    {
        std::error_code ignored;
        fs::remove_all(path_, ignored);
    }
    const fs::path& path() const { return path_; }

private:
    fs::path path_;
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
    const fs::path netlist = temp.path() / "cells" / "dfxtp.spice";
    const fs::path models  = temp.path() / "models";
    write_text(models / "corner.spice", "* corner\n");
    write_text(netlist, ".subckt dff CLK D Q\n.ends\n");
    const std::string folder = (temp.path() / "cache").string();

    const RunCache before(folder, cache_context({netlist.string()}, kVersion, models.string()));
    before.store(kDeck, kLog);
    ASSERT_TRUE(before.load(kDeck).has_value());

    write_text(netlist, ".subckt dff CLK D Q\nR1 Q 0 1k\n.ends\n");
    const RunCache changed(folder, cache_context({netlist.string()}, kVersion, models.string()));
    EXPECT_FALSE(changed.load(kDeck).has_value());

    // an edit that keeps the length
    write_text(netlist, ".subckt dff CLK D X\n.ends\n");
    const RunCache same_size(folder, cache_context({netlist.string()}, kVersion, models.string()));
    EXPECT_FALSE(same_size.load(kDeck).has_value());

    // the same text again finds the entry, so the miss above came from the edit
    write_text(netlist, ".subckt dff CLK D Q\n.ends\n");
    const RunCache restored(folder, cache_context({netlist.string()}, kVersion, models.string()));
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
    write_text(temp.path() / "models" / "a.spice", "x");
    write_text(temp.path() / "one" / "cell.spice", "same text\n");
    write_text(temp.path() / "two" / "cell.spice", "same text\n");
    const std::string models = (temp.path() / "models").string();
    const std::string one = cache_context({(temp.path() / "one" / "cell.spice").string()}, kVersion, models);
    const std::string two = cache_context({(temp.path() / "two" / "cell.spice").string()}, kVersion, models);
    EXPECT_EQ(one, two);
    EXPECT_EQ(one.find(temp.path().string()), std::string::npos);
}

TEST(CacheContext, ModelListSortedRelativeWithSizes)
{
    TempFolder temp;
    const fs::path models = temp.path() / "models";
    write_text(models / "b.lib", "abc");
    write_text(models / "a" / "x.spice", "12345");
    write_text(models / "a" / "deeper" / "y.spice", "");

    const std::string context = cache_context({}, kVersion, models.string());
    EXPECT_NE(context.find("a/deeper/y.spice 0\na/x.spice 5\nb.lib 3\n"), std::string::npos) << context;
    EXPECT_NE(context.find(kVersion), std::string::npos);

    write_text(models / "b.lib", "abcd");
    EXPECT_NE(cache_context({}, kVersion, models.string()), context);
}

TEST(CacheContext, VersionLineTakesPart)
{
    TempFolder temp;
    write_text(temp.path() / "m" / "a.spice", "x");
    const std::string models = (temp.path() / "m").string();
    EXPECT_NE(cache_context({}, kVersion, models),
              cache_context({}, "** ngspice-44 : Circuit level simulation program", models));
}

TEST(CacheContext, MissingInputsThrow)
{
    TempFolder temp;
    write_text(temp.path() / "m" / "a.spice", "x");
    fs::create_directories(temp.path() / "empty");
    const std::string models = (temp.path() / "m").string();

    EXPECT_THROW(cache_context({(temp.path() / "nokit.spice").string()}, kVersion, models), std::runtime_error);
    EXPECT_THROW(cache_context({}, kVersion, (temp.path() / "nokit").string()), std::runtime_error);
    EXPECT_THROW(cache_context({}, kVersion, (temp.path() / "empty").string()), std::runtime_error);
    EXPECT_THROW(cache_context({}, kVersion, ""), std::runtime_error);
    EXPECT_THROW(cache_context({}, "", models), std::runtime_error);
    EXPECT_THROW(cache_context({}, "garbled version", models), std::runtime_error);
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
