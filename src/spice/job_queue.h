// ---------------------------------------------------------------------------
// job_queue.h  groups of jobs on the runner's workers
// ---------------------------------------------------------------------------
#pragma once

#include <condition_variable>
#include <cstddef>
#include <deque>
#include <exception>
#include <functional>
#include <mutex>
#include <vector>

#include "spice/runner.h"

namespace nodelle {

// Every worker takes the next waiting job of any group, so that one long
// job holds only its own worker. A group's `done` is called on the thread
// of run() once the last of its jobs has ended, with the results in the
// group's job order, and may add further groups. No job starts and no
// `done` is called after the first failure, and run() throws once the
// running jobs have ended.
class JobQueue {
public:
    using Done = std::function<void(const std::vector<JobResult>&)>;

    explicit JobQueue(Runner& runner);

    // A lead group waits behind the lead groups already queued and ahead of
    // every other group; a plain group waits behind all of them.
    void add_lead(std::vector<Job> jobs, Done done);
    void add(std::vector<Job> jobs, Done done);

    // Runs until no group is waiting or running, once for each queue. Of
    // several failures, that of the job queued first is thrown; a `done`
    // that throws counts as its group's first job.
    void run();

private:
    struct Group {
        std::vector<Job> jobs;
        Done done;
        std::vector<JobResult> results;
        std::size_t open = 0;                  // jobs not yet ended
        std::size_t first = 0;                 // queue number of the first job
    };
    struct Slot {
        std::size_t group = 0;
        std::size_t job = 0;
        std::size_t number = 0;                // in the order of add
    };

    void queue(std::vector<Job> jobs, Done done, bool lead);
    void work(unsigned worker);
    void fail(std::exception_ptr error, std::size_t number);

    Runner& runner_;
    std::mutex mutex_;
    std::condition_variable changed_;
    std::deque<Group> groups_;                 // a deque, so that a running job's group stays in place
    std::deque<Slot> waiting_;
    std::size_t leading_ = 0;                  // lead slots at the front of waiting_
    std::deque<std::size_t> ended_;            // groups whose jobs have all ended
    std::size_t running_ = 0;
    std::size_t queued_ = 0;
    std::size_t finished_ = 0;
    bool stopping_ = false;
    std::exception_ptr failure_;
    std::size_t failure_number_ = 0;
};

}  // namespace nodelle
