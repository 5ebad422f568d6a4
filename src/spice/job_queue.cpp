// ---------------------------------------------------------------------------
// job_queue.cpp  groups of jobs on the runner's workers
// ---------------------------------------------------------------------------
#include "spice/job_queue.h"

#include <iostream>
#include <stdexcept>
#include <thread>
#include <utility>

namespace nodelle {

JobQueue::JobQueue(Runner& runner) : runner_(runner) {}

void JobQueue::add_lead(std::vector<Job> jobs, Done done)
{
    queue(std::move(jobs), std::move(done), true);
}

void JobQueue::add(std::vector<Job> jobs, Done done)
{
    queue(std::move(jobs), std::move(done), false);
}

void JobQueue::queue(std::vector<Job> jobs, Done done, bool lead)
{
    std::lock_guard<std::mutex> lock(mutex_);
    const std::size_t index = groups_.size();
    Group& group = groups_.emplace_back();
    group.jobs = std::move(jobs);
    group.done = std::move(done);
    group.results.resize(group.jobs.size());
    group.open = group.jobs.size();
    group.first = queued_;

    std::vector<Slot> slots;
    for (std::size_t job = 0; job < group.jobs.size(); ++job)
        slots.push_back({index, job, queued_++});
    if (lead) {
        waiting_.insert(waiting_.begin() + static_cast<long>(leading_), slots.begin(), slots.end());
        leading_ += slots.size();
    } else {
        waiting_.insert(waiting_.end(), slots.begin(), slots.end());
    }
    if (slots.empty())
        ended_.push_back(index);
    changed_.notify_all();
}

// Called with the lock held
void JobQueue::fail(std::exception_ptr error, std::size_t number)
{
    if (!failure_ || number < failure_number_) {
        failure_ = std::move(error);
        failure_number_ = number;
    }
    stopping_ = true;
}

// ---------------------------------------------------------------------------
// workers
// ---------------------------------------------------------------------------
void JobQueue::work(unsigned worker)
{
    std::unique_lock<std::mutex> lock(mutex_);
    while (true) {
        changed_.wait(lock, [&] { return stopping_ || !waiting_.empty(); });
        if (stopping_)
            return;
        const Slot slot = waiting_.front();
        waiting_.pop_front();
        if (leading_ > 0)
            --leading_;
        Group& group = groups_[slot.group];
        const Job& job = group.jobs[slot.job];
        ++running_;
        lock.unlock();

        JobResult result;
        std::exception_ptr error;
        try {
            result = runner_.run_one(job, worker);
        } catch (...) {
            error = std::current_exception();
        }

        lock.lock();
        --running_;
        ++finished_;
        std::cerr << Runner::progress_line(job, error, finished_, queued_);
        if (error) {
            fail(error, slot.number);
        } else {
            group.results[slot.job] = std::move(result);
            if (--group.open == 0)
                ended_.push_back(slot.group);
        }
        changed_.notify_all();
    }
}

// ---------------------------------------------------------------------------
// groups ended, on the calling thread
// ---------------------------------------------------------------------------
void JobQueue::run()
{
    {
        std::lock_guard<std::mutex> lock(mutex_);
        if (stopping_)
            throw std::logic_error("a job queue runs once");
    }
    const unsigned count = runner_.workers();
    std::vector<std::thread> threads;
    auto stop = [&] {
        {
            std::lock_guard<std::mutex> lock(mutex_);
            stopping_ = true;
        }
        changed_.notify_all();
        for (auto& thread : threads)
            thread.join();
    };
    try {
        for (unsigned worker = 0; worker < count; ++worker)
            threads.emplace_back(&JobQueue::work, this, worker);
    } catch (...) {
        stop();
        throw;
    }

    std::unique_lock<std::mutex> lock(mutex_);
    while (true) {
        changed_.wait(lock, [&] { return stopping_ || !ended_.empty() || (waiting_.empty() && running_ == 0); });
        if (stopping_ || ended_.empty())
            break;
        Group& group = groups_[ended_.front()];
        ended_.pop_front();
        lock.unlock();

        try {
            if (group.done)
                group.done(group.results);
        } catch (...) {
            lock.lock();
            fail(std::current_exception(), group.first);
            lock.unlock();
        }

        // a group that has ended holds no worker, so its decks and logs can go
        lock.lock();
        group.jobs.clear();
        group.results.clear();
        group.done = nullptr;
    }
    lock.unlock();
    stop();

    if (failure_)
        std::rethrow_exception(failure_);
}

}  // namespace nodelle
