// ---------------------------------------------------------------------------
// test_runner.cpp  ngspice workers on small RC decks
// ---------------------------------------------------------------------------
#include <cmath>
#include <cstdlib>
#include <optional>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "temp_folder.h"
#include "spice/cache.h"
#include "spice/runner.h"

namespace fs = std::filesystem;

using nodelle::Job;
using nodelle::RunCache;
using nodelle::RunError;
using nodelle::Runner;

namespace {

// a scratch folder of this test's own
class TempFolder : public probe::TempFolder {
public:
    TempFolder() : probe::TempFolder("nodelle-runner") {}
};

std::string read_text(const fs::path& path)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

std::string deck(const std::string& name)
{
    return read_text(fs::path(NODELLE_SOURCE_DIR) / "tests" / "cases" / "spice" / name);
}

// rc_two_point.sp with R1 set to `resistor`
std::string rc_deck(const std::string& resistor)
{
    std::string text = deck("rc_two_point.sp");
    const std::string line = "R1 in out 1k";
    const auto at = text.find(line);
    if (at == std::string::npos) throw std::runtime_error("rc_two_point.sp has no R1 line");
    return text.replace(at, line.size(), "R1 in out " + resistor);
}

Job rc_job(const std::string& name, const std::string& resistor)
{
    return {name, rc_deck(resistor), {"t50", "t90"}, 2, {}};
}

// A stand-in for ngspice, written as a shell script
std::string fake_ngspice(const fs::path& folder, const std::string& body)
{
    const fs::path path = folder / "fake-ngspice";
    std::ofstream(path) << "#!/bin/sh\n" << body << "\n";
    fs::permissions(path, fs::perms::owner_all);
    return path.string();
}

// The call must throw RunError, and its message must hold every part.
std::string expect_run_error(Runner& runner, const std::vector<Job>& jobs, const std::vector<std::string>& parts)
{
    try {
        runner.run(jobs);
    } catch (const RunError& error) {
        const std::string message = error.what();
        for (const auto& part : parts)
            EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
        return message;
    }
    ADD_FAILURE() << "no RunError";
    return {};
}

std::string context_for_tests()
{
    return "test context " + nodelle::ngspice_version_line();
}

}  // namespace

// ---------------------------------------------------------------------------
// simulated values against the RC hand values
// ---------------------------------------------------------------------------
// From the input midpoint, an RC step reaches 50% after ln(2) RC and 90%
// after ln(10) RC. The 10 ps input ramp moves both by well under 1%.
TEST(Runner, TwoJobsOnTwoWorkers)
{
    TempFolder temp;
    Runner runner((temp.path() / "runs").string(), 2, nullptr);
    const std::vector<Job> jobs = {rc_job("rc_1k", "1k"), rc_job("rc_2k", "2k")};
    const auto results = runner.run(jobs);

    ASSERT_EQ(results.size(), 2u);
    const double resistors[] = {1e3, 2e3};
    const double capacitors[] = {1e-12, 2e-12};
    for (std::size_t job = 0; job < 2; ++job) {
        EXPECT_FALSE(results[job].cached);
        ASSERT_EQ(results[job].points.size(), 2u);
        for (std::size_t point = 0; point < 2; ++point) {
            const double rc = resistors[job] * capacitors[point];
            EXPECT_NEAR(results[job].points[point].at("t50"), std::log(2.0) * rc, 0.02 * std::log(2.0) * rc);
            EXPECT_NEAR(results[job].points[point].at("t90"), std::log(10.0) * rc, 0.02 * std::log(10.0) * rc);
        }
    }
    EXPECT_EQ(runner.simulated(), 2u);
    EXPECT_EQ(runner.cached(), 0u);

    // worker i starts on job i
    EXPECT_EQ(read_text(temp.path() / "runs" / "w00" / "deck.sp"), jobs[0].deck);
    EXPECT_EQ(read_text(temp.path() / "runs" / "w01" / "deck.sp"), jobs[1].deck);
    EXPECT_TRUE(fs::exists(temp.path() / "runs" / "w01" / "run.log"));
}

TEST(Runner, MoreJobsThanWorkers)
{
    TempFolder temp;
    Runner runner((temp.path() / "runs").string(), 2, nullptr);
    const auto results = runner.run({rc_job("a", "1k"), rc_job("b", "2k"), rc_job("c", "1.5k")});
    EXPECT_NEAR(results[2].points[1].at("t50"), std::log(2.0) * 3e-9, 0.02 * std::log(2.0) * 3e-9);
    EXPECT_EQ(runner.simulated(), 3u);
    EXPECT_FALSE(fs::exists(temp.path() / "runs" / "w02"));
}

// ---------------------------------------------------------------------------
// cache
// ---------------------------------------------------------------------------
TEST(Runner, SecondRunServedFromCache)
{
    TempFolder temp;
    const RunCache cache((temp.path() / "cache").string(), context_for_tests());
    Runner runner((temp.path() / "runs").string(), 2, &cache);
    const std::vector<Job> jobs = {rc_job("rc_1k", "1k"), rc_job("rc_2k", "2k")};

    const auto first = runner.run(jobs);
    EXPECT_EQ(runner.simulated(), 2u);
    const auto second = runner.run(jobs);
    EXPECT_EQ(runner.simulated(), 2u);
    EXPECT_EQ(runner.cached(), 2u);
    for (std::size_t job = 0; job < 2; ++job) {
        EXPECT_TRUE(second[job].cached);
        EXPECT_EQ(second[job].points, first[job].points);
    }

    // a runner whose simulator cannot start still serves every job
    Runner offline((temp.path() / "offline").string(), 1, &cache, "nodelle-no-such-program");
    EXPECT_EQ(offline.run(jobs)[1].points, first[1].points);
    EXPECT_EQ(offline.simulated(), 0u);
    EXPECT_EQ(offline.cached(), 2u);
}

TEST(Runner, FailedJobIsNotStored)
{
    TempFolder temp;
    const RunCache cache((temp.path() / "cache").string(), context_for_tests());
    Runner runner((temp.path() / "runs").string(), 1, &cache);
    const Job job{"pwl", deck("rc_pwl_backward.sp"), {"t50"}, 2, {}};
    EXPECT_THROW(runner.run({job}), RunError);
    EXPECT_FALSE(cache.load(job.deck).has_value());
    EXPECT_THROW(runner.run({job}), RunError);
    EXPECT_EQ(runner.simulated(), 2u);
}

TEST(Runner, CachedLogIsCheckedAgain)
{
    TempFolder temp;
    const RunCache cache((temp.path() / "cache").string(), context_for_tests());
    const Job job = rc_job("rc_1k", "1k");
    cache.store(job.deck, read_text(fs::path(NODELLE_SOURCE_DIR) / "tests/cases/spice/rc_pwl_backward.out"));
    Runner runner((temp.path() / "runs").string(), 1, &cache);
    expect_run_error(runner, {job}, {"rc_1k", "cached log", "non-increasing PWL time points"});
    EXPECT_EQ(runner.simulated(), 0u);
}

// ---------------------------------------------------------------------------
// failing decks
// ---------------------------------------------------------------------------
TEST(Runner, BackwardPwlWarning)
{
    TempFolder temp;
    Runner runner((temp.path() / "runs").string(), 1, nullptr);
    const std::string deck_path = (temp.path() / "runs" / "w00" / "deck.sp").string();
    expect_run_error(runner, {{"pwl_job", deck("rc_pwl_backward.sp"), {"t50"}, 2, {}}},
                     {"pwl_job", deck_path,
                      "Warning : voltage source v1 has non-increasing PWL time points."});
}

TEST(Runner, NgspiceSyntaxError)
{
    TempFolder temp;
    Runner runner((temp.path() / "runs").string(), 1, nullptr);
    expect_run_error(runner, {{"syntax_job", deck("rc_bad_syntax.sp"), {"t50"}, 2, {}}},
                     {"syntax_job", "w00/deck.sp", "exited with status 1", "Error on line 5"});
}

TEST(Runner, MeasurementWithoutCrossing)
{
    TempFolder temp;
    Runner runner((temp.path() / "runs").string(), 1, nullptr);
    expect_run_error(runner, {{"crossing_job", deck("rc_no_crossing.sp"), {"t50", "tnever"}, 2, {}}},
                     {"crossing_job", "w00/deck.sp", "tnever"});
}

TEST(Runner, MeasurementWithoutCrossingMayFail)
{
    TempFolder temp;
    Runner runner((temp.path() / "runs").string(), 1, nullptr);
    const auto results = runner.run({{"crossing_job", deck("rc_no_crossing.sp"), {"t50", "tnever"}, 2, {"tnever"}}});
    EXPECT_EQ(results[0].points[0].count("tnever"), 0u);
    EXPECT_NEAR(results[0].points[1].at("t50"), std::log(2.0) * 2e-9, 0.02 * std::log(2.0) * 2e-9);
}

TEST(Runner, MeasurementNotEchoed)
{
    TempFolder temp;
    Runner runner((temp.path() / "runs").string(), 1, nullptr);
    expect_run_error(runner, {{"echo_job", rc_deck("1k"), {"t50", "t90", "t75"}, 2, {}}},
                     {"echo_job", "t75", "missing", "point 0 t50="});
}

TEST(Runner, FewerPointsThanExpected)
{
    TempFolder temp;
    Runner runner((temp.path() / "runs").string(), 1, nullptr);
    expect_run_error(runner, {{"points_job", rc_deck("1k"), {"t50", "t90"}, 3, {}}}, {"points_job", "point 2"});
}

TEST(Runner, EveryJobRunsAndFirstFailureIsThrown)
{
    TempFolder temp;
    Runner runner((temp.path() / "runs").string(), 2, nullptr);
    const std::vector<Job> jobs = {
        rc_job("good", "1k"),
        {"first_bad", deck("rc_bad_syntax.sp"), {"t50"}, 2, {}},
        {"second_bad", deck("rc_pwl_backward.sp"), {"t50"}, 2, {}},
        rc_job("last_good", "2k"),
    };
    const std::string message = expect_run_error(runner, jobs, {"first_bad"});
    EXPECT_EQ(message.find("second_bad"), std::string::npos);
    EXPECT_EQ(runner.simulated(), 4u);
}

TEST(Runner, JobWithoutPoints)
{
    TempFolder temp;
    Runner runner((temp.path() / "runs").string(), 1, nullptr);
    expect_run_error(runner, {{"empty_job", rc_deck("1k"), {"t50"}, 0, {}}}, {"empty_job", "no points"});
    EXPECT_EQ(runner.simulated(), 0u);
}

// ---------------------------------------------------------------------------
// process handling
// ---------------------------------------------------------------------------
TEST(Runner, MissingNgspice)
{
    TempFolder temp;
    Runner runner((temp.path() / "runs").string(), 1, nullptr, "nodelle-no-such-program");
    expect_run_error(runner, {rc_job("lost_job", "1k")}, {"lost_job", "w00/deck.sp", "cannot run", "nodelle-no-such-program"});
}

TEST(Runner, LaunchContract)
{
    TempFolder temp;
    const std::string program = fake_ngspice(temp.path(),
        "[ \"$#\" = 3 ] && [ \"$1\" = -n ] && [ \"$2\" = -b ] && [ \"$3\" = deck.sp ] && [ -f deck.sp ] || exit 4\n"
        "case \"$PWD\" in */runs/w00) ;; *) exit 5 ;; esac\n"
        "echo \"point 0 omp=$OMP_NUM_THREADS\"\n"
        "echo \"point 1 omp=$OMP_NUM_THREADS\" >&2");
    // a value already set is replaced
    struct Setting {
        Setting() { ::setenv("OMP_NUM_THREADS", "8", 1); }
        ~Setting() { ::unsetenv("OMP_NUM_THREADS"); }
    } setting;
    Runner runner((temp.path() / "runs").string(), 1, nullptr, program);
    const auto results = runner.run({{"contract", "title\n.end\n", {"omp"}, 2, {}}});
    EXPECT_DOUBLE_EQ(results[0].points[0].at("omp"), 1.0);
    EXPECT_DOUBLE_EQ(results[0].points[1].at("omp"), 1.0);
}

TEST(Runner, NonZeroExitWithCleanLog)
{
    TempFolder temp;
    const std::string program = fake_ngspice(temp.path(), "echo \"point 0 x=1\"\nexit 3");
    Runner runner((temp.path() / "runs").string(), 1, nullptr, program);
    expect_run_error(runner, {{"exit_job", "title\n.end\n", {"x"}, 1, {}}},
                     {"exit_job", "status 3", "no fault line"});
}

TEST(Runner, EndedBySignal)
{
    TempFolder temp;
    const std::string program = fake_ngspice(temp.path(), "echo \"point 0 x=1\"\nkill -KILL $$");
    Runner runner((temp.path() / "runs").string(), 1, nullptr, program);
    expect_run_error(runner, {{"signal_job", "title\n.end\n", {"x"}, 1, {}}}, {"signal_job", "signal 9"});
}

TEST(Runner, WorkerCountLimits)
{
    EXPECT_THROW(Runner("runs", 0, nullptr), std::invalid_argument);
    EXPECT_THROW(Runner("runs", 100, nullptr), std::invalid_argument);
    EXPECT_NO_THROW(Runner("runs", 99, nullptr));
}

TEST(Runner, JobCacheKeepsCellsApart)
{
    // two cells' caches in one folder: each job is served only by its own context
    TempFolder temp;
    const RunCache first_cell((temp.path() / "cache").string(), context_for_tests() + "netlist of one cell\n");
    const RunCache second_cell((temp.path() / "cache").string(), context_for_tests() + "netlist of another\n");
    Runner runner((temp.path() / "runs").string(), 1, nullptr);
    auto job = rc_job("rc_1k", "1k");
    job.cache = &first_cell;
    runner.run({job});
    EXPECT_EQ(runner.simulated(), 1u);

    runner.run({job});
    EXPECT_EQ(runner.simulated(), 1u);
    EXPECT_EQ(runner.cached(), 1u);

    job.cache = &second_cell;
    runner.run({job});
    EXPECT_EQ(runner.simulated(), 2u);
}

// ---------------------------------------------------------------------------
// start-up files
// ---------------------------------------------------------------------------
namespace {

// Echoes whether a .spiceinit in HOME or in the run folder set its variable
const std::string kSpiceinitDeck =
    "* spiceinit probe\n"
    "R1 a 0 1k\n"
    "V1 a 0 1\n"
    ".control\n"
    "set num_threads=1\n"
    "op\n"
    "echo \"point 0 home=$?from_home folder=$?from_folder\"\n"
    ".endc\n"
    ".end\n";

// HOME for the lifetime of the object
class HomeSetting {
public:
    explicit HomeSetting(const fs::path& home)
    {
        if (const char* old = std::getenv("HOME")) old_ = old;
        ::setenv("HOME", home.c_str(), 1);
    }
    ~HomeSetting()
    {
        if (old_)
            ::setenv("HOME", old_->c_str(), 1);
        else
            ::unsetenv("HOME");
    }

private:
    std::optional<std::string> old_;
};

// ngspice without -n on the probe deck in `folder`, as the control case
std::string plain_ngspice(const fs::path& folder)
{
    std::ofstream(folder / "plain.sp") << kSpiceinitDeck;
    const std::string command = "cd '" + folder.string() + "' && ngspice -b plain.sp > plain.log 2>&1";
    if (std::system(command.c_str()) != 0) throw std::runtime_error("ngspice -b plain.sp failed");
    return read_text(folder / "plain.log");
}

}  // namespace

TEST(Runner, SpiceinitIsNotRead)
{
    TempFolder temp;
    const fs::path folder = temp.path() / "runs" / "w00";
    fs::create_directories(folder);
    fs::create_directories(temp.path() / "home");
    std::ofstream(folder / ".spiceinit") << "set from_folder\n";
    std::ofstream(temp.path() / "home" / ".spiceinit") << "set from_home\n";
    const HomeSetting home(temp.path() / "home");
    Runner runner((temp.path() / "runs").string(), 1, nullptr);
    const Job job{"spiceinit", kSpiceinitDeck, {"home", "folder"}, 1, {}};

    // ngspice reads the folder's file in place of the one in HOME
    EXPECT_NE(plain_ngspice(folder).find("point 0 home=0 folder=1"), std::string::npos);
    auto point = runner.run({job})[0].points[0];
    EXPECT_DOUBLE_EQ(point.at("folder"), 0.0);
    EXPECT_DOUBLE_EQ(point.at("home"), 0.0);

    fs::remove(folder / ".spiceinit");
    EXPECT_NE(plain_ngspice(folder).find("point 0 home=1 folder=0"), std::string::npos);
    point = runner.run({job})[0].points[0];
    EXPECT_DOUBLE_EQ(point.at("home"), 0.0);
    EXPECT_DOUBLE_EQ(point.at("folder"), 0.0);
}

// ---------------------------------------------------------------------------
// deck title
// ---------------------------------------------------------------------------
TEST(Runner, TitleWordsAreNotFaults)
{
    TempFolder temp;
    Runner runner((temp.path() / "runs").string(), 1, nullptr);
    std::string text = rc_deck("1k");
    text.replace(0, text.find('\n'), "* RC step, no error and no warning expected");
    const auto results = runner.run({{"title_job", text, {"t50", "t90"}, 2, {}}});
    EXPECT_EQ(results[0].points.size(), 2u);
    EXPECT_NE(read_text(temp.path() / "runs" / "w00" / "run.log").find("Circuit: * rc step, no error"),
              std::string::npos);
}

// ---------------------------------------------------------------------------
// progress
// ---------------------------------------------------------------------------
TEST(Runner, OneProgressLineEachJob)
{
    TempFolder temp;
    const std::string program = fake_ngspice(temp.path(), "grep -q bad deck.sp && exit 2\necho \"point 0 x=1\"");
    Runner runner((temp.path() / "runs").string(), 1, nullptr, program);
    Job labelled{"first", "title\n.end\n", {"x"}, 1, {}};
    labelled.cell = "sky130_fd_sc_hd__dlxtn_2";
    labelled.arc = "d_to_q";
    const Job plain{"second", "title\n.end\n", {"x"}, 1, {}};

    testing::internal::CaptureStderr();
    runner.run({labelled, plain});
    EXPECT_EQ(testing::internal::GetCapturedStderr(),
              "nodelle: sky130_fd_sc_hd__dlxtn_2 d_to_q done, 1 of 2\n"
              "nodelle: second done, 2 of 2\n");

    // a failed job is finished too, and its line ends in the error
    const Job bad{"bad_job", "bad title\n.end\n", {"x"}, 1, {}};
    std::string message;
    testing::internal::CaptureStderr();
    try {
        runner.run({plain, bad});
    } catch (const RunError& error) {
        message = error.what();
    }
    const std::string text = testing::internal::GetCapturedStderr();
    EXPECT_NE(message.find("job bad_job"), std::string::npos) << message;
    EXPECT_NE(message.find("ngspice exited with status 2"), std::string::npos) << message;
    EXPECT_EQ(text, "nodelle: second done, 1 of 2\n"
                    "nodelle: bad_job failed, 2 of 2: " +
                        message + "\n");
}

TEST(Runner, ProgressCountsOnTwoWorkers)
{
    TempFolder temp;
    Runner runner((temp.path() / "runs").string(), 2, nullptr);
    testing::internal::CaptureStderr();
    runner.run({rc_job("rc_1k", "1k"), rc_job("rc_2k", "2k")});
    const std::string text = testing::internal::GetCapturedStderr();
    EXPECT_NE(text.find(" done, 1 of 2\n"), std::string::npos) << text;
    EXPECT_NE(text.find(" done, 2 of 2\n"), std::string::npos) << text;
    EXPECT_NE(text.find("nodelle: rc_1k done"), std::string::npos) << text;
    EXPECT_NE(text.find("nodelle: rc_2k done"), std::string::npos) << text;
    EXPECT_EQ(std::count(text.begin(), text.end(), '\n'), 2);
}

// ---------------------------------------------------------------------------
// log-reading jobs
// ---------------------------------------------------------------------------
namespace {

// An RC job whose log is read whole; `calls` counts the reads
Job log_job(const std::string& name, int& calls)
{
    Job job;
    job.name = name;
    job.deck = rc_deck("1k");
    job.accept = [&calls](const std::string& log) {
        ++calls;
        if (log.find("point 1 t50=") == std::string::npos) throw std::runtime_error("no point 1 line");
    };
    return job;
}

}  // namespace

TEST(Runner, AcceptGetsTheLog)
{
    TempFolder temp;
    Runner runner((temp.path() / "runs").string(), 1, nullptr);
    int calls = 0;
    const auto results = runner.run({log_job("probe_job", calls)});
    EXPECT_EQ(calls, 1);
    EXPECT_EQ(results[0].log, read_text(temp.path() / "runs" / "w00" / "run.log"));
    EXPECT_NE(results[0].log.find("point 0 t50="), std::string::npos);
    EXPECT_TRUE(results[0].points.empty());
    EXPECT_FALSE(results[0].cached);
}

TEST(Runner, AcceptThatThrowsFailsAndStoresNothing)
{
    TempFolder temp;
    const RunCache cache((temp.path() / "cache").string(), context_for_tests());
    Runner runner((temp.path() / "runs").string(), 1, &cache);
    Job job;
    job.name = "probe_job";
    job.deck = rc_deck("1k");
    job.accept = [](const std::string&) { throw std::runtime_error("probe 3 unclassified"); };
    expect_run_error(runner, {job}, {"probe_job", "w00/deck.sp", "ngspice log", "probe 3 unclassified"});
    EXPECT_FALSE(cache.load(job.deck).has_value());
    EXPECT_EQ(runner.simulated(), 1u);

    // a fault line ends the job before the log is read
    int calls = 0;
    job.deck = deck("rc_pwl_backward.sp");
    job.accept = [&calls](const std::string&) { ++calls; };
    expect_run_error(runner, {job}, {"probe_job", "non-increasing PWL time points"});
    EXPECT_EQ(calls, 0);
    EXPECT_FALSE(cache.load(job.deck).has_value());
}

TEST(Runner, CachedLogIsAcceptedAgain)
{
    TempFolder temp;
    const RunCache cache((temp.path() / "cache").string(), context_for_tests());
    Runner runner((temp.path() / "runs").string(), 1, &cache);
    int calls = 0;
    const Job job = log_job("probe_job", calls);
    const auto first = runner.run({job});
    const auto second = runner.run({job});
    EXPECT_EQ(calls, 2);
    EXPECT_TRUE(second[0].cached);
    EXPECT_EQ(second[0].log, first[0].log);
    EXPECT_EQ(runner.simulated(), 1u);

    // the cached log must pass the reader as well
    Job strict = job;
    strict.accept = [](const std::string&) { throw std::runtime_error("probe 0 unclassified"); };
    expect_run_error(runner, {strict}, {"probe_job", "cached log", "probe 0 unclassified"});
    EXPECT_EQ(runner.simulated(), 1u);
}

// ---------------------------------------------------------------------------
// CPU time
// ---------------------------------------------------------------------------
TEST(Runner, CpuSecondsOfSimulatedJobsOnly)
{
    TempFolder temp;
    const RunCache cache((temp.path() / "cache").string(), context_for_tests());
    Runner runner((temp.path() / "runs").string(), 1, &cache);
    const Job job = rc_job("rc_1k", "1k");
    const auto simulated = runner.run({job});
    EXPECT_GT(simulated[0].cpu_seconds, 0.0);
    EXPECT_LT(simulated[0].cpu_seconds, 60.0);
    const auto cached = runner.run({job});
    ASSERT_TRUE(cached[0].cached);
    EXPECT_EQ(cached[0].cpu_seconds, 0.0);
}
