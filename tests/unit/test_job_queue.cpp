// ---------------------------------------------------------------------------
// test_job_queue.cpp  groups of jobs on shared workers
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "temp_folder.h"
#include "spice/job_queue.h"
#include "spice/runner.h"

namespace fs = std::filesystem;

using nodelle::Job;
using nodelle::JobQueue;
using nodelle::JobResult;
using nodelle::RunError;
using nodelle::Runner;

namespace {

// a scratch folder of this test's own
class TempFolder : public probe::TempFolder {
public:
    TempFolder() : probe::TempFolder("nodelle-queue") {}
};

// A stand-in for ngspice. It appends "start NAME" and "end NAME" to the
// order file and leaves a mark of each, and a deck line "wait MARK" holds
// the job until that mark exists. The wait is bounded by a count of polls,
// so that a queue that never starts the awaited job shows up in the order
// rather than hanging the test.
class FakeSpice {
public:
    explicit FakeSpice(const fs::path& folder) : folder_(folder)
    {
        fs::create_directories(folder / "marks");
        program_ = (folder / "fake-ngspice").string();
        std::ofstream(program_)
            << "#!/bin/sh\n"
            << "order='" << (folder / "order").string() << "'\n"
            << "marks='" << (folder / "marks").string() << "'\n"
            << "name=$(sed -n 1p deck.sp)\n"
            << "echo \"start $name\" >> \"$order\"\n"
            << "touch \"$marks/started_$name\"\n"
            << "wait=$(sed -n 's/^wait //p' deck.sp)\n"
            << "polls=0\n"
            << "while [ -n \"$wait\" ] && [ ! -e \"$marks/$wait\" ] && [ $polls -lt 3000 ]; do\n"
            << "    sleep 0.01; polls=$((polls + 1))\n"
            << "done\n"
            << "echo \"end $name\" >> \"$order\"\n"
            << "touch \"$marks/ended_$name\"\n"
            << "grep -q '^fail' deck.sp && exit 2\n"
            << "value=$(sed -n 's/^value //p' deck.sp)\n"
            << "echo \"point 0 x=${value:-1}\"\n";
        fs::permissions(program_, fs::perms::owner_all);
    }

    const std::string& program() const { return program_; }

    std::vector<std::string> order() const
    {
        std::ifstream stream(folder_ / "order");
        std::vector<std::string> lines;
        for (std::string line; std::getline(stream, line);)
            lines.push_back(line);
        return lines;
    }

    // position of a line in the order file, or the line count when it is absent
    std::size_t at(const std::string& line) const
    {
        const auto lines = order();
        return static_cast<std::size_t>(std::find(lines.begin(), lines.end(), line) - lines.begin());
    }

private:
    fs::path folder_;
    std::string program_;
};

Job fake_job(const std::string& name, const std::string& lines = "")
{
    return {name, name + "\n" + lines, {"x"}, 1, {}};
}

double value_of(const JobResult& result)
{
    return result.points.at(0).at("x");
}

}  // namespace

// ---------------------------------------------------------------------------
// scheduling
// ---------------------------------------------------------------------------
TEST(JobQueue, SecondGroupsNextStepStartsBeforeTheFirstGroupsLongJobEnds)
{
    TempFolder temp;
    const FakeSpice spice(temp.path());
    Runner runner((temp.path() / "runs").string(), 2, nullptr, spice.program());
    JobQueue queue(runner);

    std::vector<std::size_t> first_done;
    queue.add({fake_job("first_long", "wait started_second_next\n"), fake_job("first_short")},
              [&](const std::vector<JobResult>& results) { first_done.push_back(results.size()); });
    queue.add({fake_job("second")}, [&](const std::vector<JobResult>&) {
        queue.add({fake_job("second_next")}, nullptr);
    });
    testing::internal::CaptureStderr();
    queue.run();
    testing::internal::GetCapturedStderr();

    EXPECT_LT(spice.at("end second"), spice.at("start second_next"));
    EXPECT_LT(spice.at("start second_next"), spice.at("end first_long"));
    EXPECT_LT(spice.at("end first_long"), spice.order().size());
    EXPECT_EQ(first_done, std::vector<std::size_t>{2});
}

TEST(JobQueue, ResultsReturnToTheirGroupInJobOrder)
{
    TempFolder temp;
    const FakeSpice spice(temp.path());
    Runner runner((temp.path() / "runs").string(), 3, nullptr, spice.program());
    JobQueue queue(runner);

    std::vector<double> first, second;
    queue.add({fake_job("a0", "wait ended_a2\nvalue 10\n"), fake_job("a1", "value 11\n"), fake_job("a2", "value 12\n")},
              [&](const std::vector<JobResult>& results) {
                  for (const auto& result : results)
                      first.push_back(value_of(result));
              });
    queue.add({fake_job("b0", "value 20\n"), fake_job("b1", "value 21\n")}, [&](const std::vector<JobResult>& results) {
        for (const auto& result : results)
            second.push_back(value_of(result));
    });
    testing::internal::CaptureStderr();
    queue.run();
    const std::string progress = testing::internal::GetCapturedStderr();

    // a0 ended after a2, yet comes back first
    EXPECT_LT(spice.at("end a2"), spice.at("end a0"));
    EXPECT_EQ(first, (std::vector<double>{10, 11, 12}));
    EXPECT_EQ(second, (std::vector<double>{20, 21}));
    EXPECT_EQ(std::count(progress.begin(), progress.end(), '\n'), 5);
    EXPECT_NE(progress.find(" done, 5 of 5\n"), std::string::npos) << progress;
}

TEST(JobQueue, LeadGroupsStartAheadOfPlainGroupsQueuedBefore)
{
    TempFolder temp;
    const FakeSpice spice(temp.path());
    Runner runner((temp.path() / "runs").string(), 1, nullptr, spice.program());
    JobQueue queue(runner);

    queue.add({fake_job("plain_1")}, nullptr);
    queue.add_lead({fake_job("lead_1")}, [&](const std::vector<JobResult>&) {
        queue.add_lead({fake_job("lead_3")}, nullptr);
    });
    queue.add({fake_job("plain_2")}, nullptr);
    queue.add_lead({fake_job("lead_2")}, nullptr);
    testing::internal::CaptureStderr();
    queue.run();
    testing::internal::GetCapturedStderr();

    // the worker takes lead_2 as soon as lead_1 ends, before lead_1's done adds lead_3
    std::vector<std::string> starts;
    for (const auto& line : spice.order())
        if (line.rfind("start ", 0) == 0)
            starts.push_back(line.substr(6));
    EXPECT_EQ(starts, (std::vector<std::string>{"lead_1", "lead_2", "lead_3", "plain_1", "plain_2"}));
}

TEST(JobQueue, EmptyGroupIsDoneWithNoResults)
{
    TempFolder temp;
    Runner runner((temp.path() / "runs").string(), 1, nullptr, "nodelle-no-such-program");
    JobQueue queue(runner);
    std::size_t calls = 0;
    queue.add({}, [&](const std::vector<JobResult>& results) {
        calls += 1;
        EXPECT_TRUE(results.empty());
    });
    queue.run();
    EXPECT_EQ(calls, 1u);
    EXPECT_THROW(queue.run(), std::logic_error);
}

// ---------------------------------------------------------------------------
// failures
// ---------------------------------------------------------------------------
TEST(JobQueue, FailedJobStopsTheQueueAndIsNamedOnceTheRunningJobsEnd)
{
    TempFolder temp;
    const FakeSpice spice(temp.path());
    Runner runner((temp.path() / "runs").string(), 2, nullptr, spice.program());
    JobQueue queue(runner);

    std::vector<std::string> done;
    auto record = [&](const std::string& group) {
        return [&done, group](const std::vector<JobResult>&) { done.push_back(group); };
    };
    queue.add({fake_job("long", "wait ended_bad\n")}, record("long"));
    queue.add({fake_job("bad", "fail\n"), fake_job("bad_sibling")}, record("bad"));
    queue.add({fake_job("later")}, record("later"));

    std::string message;
    std::size_t lines_at_throw = 0;
    testing::internal::CaptureStderr();
    try {
        queue.run();
    } catch (const RunError& error) {
        message = error.what();
        lines_at_throw = spice.order().size();
    }
    const std::string progress = testing::internal::GetCapturedStderr();

    EXPECT_NE(message.find("job bad "), std::string::npos) << message;
    EXPECT_NE(message.find("status 2"), std::string::npos) << message;
    EXPECT_NE(progress.find("bad failed"), std::string::npos) << progress;

    // the long job ended before the throw, and nothing started after the failure
    EXPECT_LT(spice.at("end long"), lines_at_throw);
    EXPECT_EQ(lines_at_throw, 4u);
    EXPECT_EQ(spice.at("start bad_sibling"), spice.order().size());
    EXPECT_EQ(spice.at("start later"), spice.order().size());
    EXPECT_TRUE(done.empty());
}

TEST(JobQueue, TwoFailuresNameTheJobQueuedFirst)
{
    TempFolder temp;
    const FakeSpice spice(temp.path());
    Runner runner((temp.path() / "runs").string(), 2, nullptr, spice.program());
    JobQueue queue(runner);

    // the job queued first fails last
    queue.add({fake_job("early_bad", "wait ended_late_bad\nfail\n")}, nullptr);
    queue.add({fake_job("late_bad", "fail\n")}, nullptr);
    std::string message;
    testing::internal::CaptureStderr();
    try {
        queue.run();
    } catch (const RunError& error) {
        message = error.what();
    }
    testing::internal::GetCapturedStderr();
    EXPECT_LT(spice.at("end late_bad"), spice.at("end early_bad"));
    EXPECT_NE(message.find("job early_bad "), std::string::npos) << message;
}

TEST(JobQueue, DoneThatThrowsStopsTheQueue)
{
    TempFolder temp;
    const FakeSpice spice(temp.path());
    Runner runner((temp.path() / "runs").string(), 1, nullptr, spice.program());
    JobQueue queue(runner);

    bool later_done = false;
    queue.add({fake_job("refused")},
              [](const std::vector<JobResult>&) { throw std::runtime_error("table refused its decks"); });
    queue.add({fake_job("later")}, [&](const std::vector<JobResult>&) {
        later_done = true;
        queue.add({fake_job("after_later")}, nullptr);
    });
    testing::internal::CaptureStderr();
    EXPECT_THROW(
        {
            try {
                queue.run();
            } catch (const std::runtime_error& error) {
                EXPECT_STREQ(error.what(), "table refused its decks");
                throw;
            }
        },
        std::runtime_error);
    testing::internal::GetCapturedStderr();
    EXPECT_FALSE(later_done);
    EXPECT_EQ(spice.at("start after_later"), spice.order().size());
}
