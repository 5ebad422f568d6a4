// ---------------------------------------------------------------------------
// runner.h  ngspice workers, one run folder each
// ---------------------------------------------------------------------------
#pragma once

#include <exception>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "spice/cache.h"
#include "spice/measure.h"

namespace nodelle {

class RunError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Job {
    std::string name;                         // names the deck in errors
    std::string deck;
    std::vector<std::string> measures;        // names each point must echo
    std::size_t points = 0;
    std::vector<std::string> may_fail;
    const RunCache* cache = nullptr;          // the job's own cache, in place of the runner's
    std::string cell{}, arc{};                // progress labels, else the name is printed

    // Reads the whole log in place of the point parser, for decks that echo
    // their own lines (searches, checks and the recheck); measures and points
    // are then not used. A throw fails the job, and a log is cached only
    // after it was accepted.
    std::function<void(const std::string&)> accept{};
};

struct JobResult {
    std::vector<PointValues> points;
    bool cached = false;
    std::string log;                          // for jobs with accept
    double cpu_seconds = 0.0;                 // user and system time of ngspice, 0 from the cache
};

class Runner {
public:
    // workers: how many ngspice processes at once; folder: build/runs
    Runner(std::string folder, unsigned workers, const RunCache* cache,
           std::string ngspice = "ngspice");

    // Runs every job; each worker owns build/runs/wNN and runs one job at a time.
    // The first failure is thrown once all running jobs have ended. A line on
    // stderr reports each finished job.
    std::vector<JobResult> run(const std::vector<Job>& jobs);

    unsigned workers() const { return workers_; }
    std::size_t simulated() const { return simulated_; }
    std::size_t cached() const { return cached_; }

private:
    friend class JobQueue;

    JobResult run_one(const Job& job, unsigned worker);

    // "nodelle: LABEL done, N of M", or failed and the error
    static std::string progress_line(const Job& job, const std::exception_ptr& error, std::size_t finished,
                                     std::size_t total);

    std::string folder_;
    unsigned workers_;
    const RunCache* cache_;
    std::string ngspice_;
    std::size_t simulated_ = 0;
    std::size_t cached_ = 0;
};

}  // namespace nodelle
