// ---------------------------------------------------------------------------
// runner.cpp  ngspice workers, one run folder each
// ---------------------------------------------------------------------------
#include "spice/runner.h"

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <cstring>
#include <exception>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <mutex>
#include <sstream>
#include <thread>
#include <utility>

#include <fcntl.h>
#include <signal.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <fmt/format.h>

extern char** environ;

namespace nodelle {

namespace fs = std::filesystem;

namespace {

// Guards simulated_ and cached_ while workers run; the header keeps them as
// plain counters, so the lock lives here.
std::mutex count_mutex;

// one whole progress line at a time
std::mutex progress_mutex;

std::string read_log(const fs::path& path)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream) throw std::runtime_error(fmt::format("cannot read {}", path.string()));
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

void write_deck(const fs::path& path, const std::string& deck)
{
    std::ofstream stream(path, std::ios::binary | std::ios::trunc);
    stream << deck;
    stream.close();
    if (!stream) throw std::runtime_error(fmt::format("cannot write {}", path.string()));
}

// ---------------------------------------------------------------------------
// ngspice process
// ---------------------------------------------------------------------------
struct Exit {
    bool signalled = false;
    int code = 0;
    double cpu_seconds = 0.0;
};

// Runs `program -n -b deck.sp` in `folder` with stdout and stderr in run.log.
// Throws when the program cannot be started.
Exit run_ngspice(const std::string& program, const fs::path& folder, const fs::path& log_path)
{
    // arguments and environment, built before fork
    const std::string executable =
        program.find('/') == std::string::npos ? program : fs::absolute(program).string();
    const std::string work_folder = fs::absolute(folder).string();
    // -n: a .spiceinit in HOME or the run folder would otherwise set options unseen
    std::vector<std::string> arguments = {executable, "-n", "-b", "deck.sp"};
    std::vector<char*> argv;
    for (auto& argument : arguments) argv.push_back(argument.data());
    argv.push_back(nullptr);

    std::vector<std::string> variables;
    for (char** entry = environ; entry && *entry; ++entry) {
        if (std::strncmp(*entry, "OMP_NUM_THREADS=", 16) != 0) variables.emplace_back(*entry);
    }
    variables.emplace_back("OMP_NUM_THREADS=1");
    std::vector<char*> envp;
    for (auto& variable : variables) envp.push_back(variable.data());
    envp.push_back(nullptr);

    // files and the exec report pipe, all close-on-exec
    const int log_fd = ::open(log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    if (log_fd < 0)
        throw std::runtime_error(fmt::format("cannot create {}: {}", log_path.string(), std::strerror(errno)));
    const int null_input = ::open("/dev/null", O_RDONLY | O_CLOEXEC);
    int report[2];
    if (null_input < 0 || ::pipe2(report, O_CLOEXEC) != 0) {
        ::close(log_fd);
        if (null_input >= 0) ::close(null_input);
        throw std::runtime_error("cannot open /dev/null or a pipe");
    }

    const pid_t child = ::fork();
    if (child == 0) {
        // only async-signal-safe calls between fork and exec
        int failure[2] = {0, 0};
        if (::chdir(work_folder.c_str()) != 0) {
            failure[0] = 1;
        } else {
            ::dup2(null_input, 0);
            ::dup2(log_fd, 1);
            ::dup2(log_fd, 2);
            ::execvpe(executable.c_str(), argv.data(), envp.data());
            failure[0] = 2;
        }
        failure[1] = errno;
        [[maybe_unused]] ssize_t ignored = ::write(report[1], failure, sizeof failure);
        ::_exit(127);
    }
    ::close(report[1]);
    ::close(log_fd);
    ::close(null_input);
    if (child < 0) {
        ::close(report[0]);
        throw std::runtime_error(fmt::format("cannot fork: {}", std::strerror(errno)));
    }

    // exec report, then exit status
    int failure[2] = {0, 0};
    ssize_t count;
    do count = ::read(report[0], failure, sizeof failure);
    while (count < 0 && errno == EINTR);
    ::close(report[0]);
    int status = 0;
    struct rusage usage {};
    while (::wait4(child, &status, 0, &usage) < 0) {
        if (errno != EINTR) throw std::runtime_error(fmt::format("cannot wait for {}", program));
    }
    const double cpu_seconds = static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
                               1e-6 * static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);

    if (count == sizeof failure) {
        const char* stage = failure[0] == 1 ? "cannot enter" : "cannot run";
        const std::string target = failure[0] == 1 ? work_folder : program;
        throw std::runtime_error(fmt::format("{} {}: {}", stage, target, std::strerror(failure[1])));
    }
    if (WIFSIGNALED(status)) return {true, WTERMSIG(status), cpu_seconds};
    return {false, WEXITSTATUS(status), cpu_seconds};
}

}  // namespace

// ---------------------------------------------------------------------------
// Runner
// ---------------------------------------------------------------------------
Runner::Runner(std::string folder, unsigned workers, const RunCache* cache, std::string ngspice)
    : folder_(std::move(folder)), workers_(workers), cache_(cache), ngspice_(std::move(ngspice))
{
    if (folder_.empty()) throw std::invalid_argument("run folder is empty");
    // worker folders are named with two digits
    if (workers_ == 0 || workers_ > 99)
        throw std::invalid_argument(fmt::format("worker count {} is outside 1..99", workers_));
    if (ngspice_.empty()) throw std::invalid_argument("ngspice program name is empty");
}

std::vector<JobResult> Runner::run(const std::vector<Job>& jobs)
{
    std::vector<JobResult> results(jobs.size());
    std::vector<std::exception_ptr> errors(jobs.size());

    // progress
    std::size_t finished = 0;
    auto report = [&](const Job& job, const std::exception_ptr& error) {
        std::lock_guard<std::mutex> lock(progress_mutex);
        ++finished;
        std::cerr << progress_line(job, error, finished, jobs.size());
    };

    // Worker i starts on job i and then takes the next free job in order.
    std::atomic<std::size_t> next{workers_};
    auto work = [&](unsigned worker) {
        for (std::size_t index = worker; index < jobs.size(); index = next++) {
            try {
                results[index] = run_one(jobs[index], worker);
            } catch (...) {
                errors[index] = std::current_exception();
            }
            report(jobs[index], errors[index]);
        }
    };

    // threads
    const unsigned count = static_cast<unsigned>(std::min<std::size_t>(workers_, jobs.size()));
    std::vector<std::thread> threads;
    try {
        for (unsigned worker = 0; worker < count; ++worker) threads.emplace_back(work, worker);
    } catch (...) {
        next = jobs.size();
        for (auto& thread : threads) thread.join();
        throw;
    }
    for (auto& thread : threads) thread.join();

    // first failure in job order
    for (const auto& error : errors) {
        if (error) std::rethrow_exception(error);
    }
    return results;
}

std::string Runner::progress_line(const Job& job, const std::exception_ptr& error, std::size_t finished,
                                  std::size_t total)
{
    std::string label = job.cell;
    if (!job.arc.empty()) label += (label.empty() ? "" : " ") + job.arc;
    if (label.empty()) label = job.name;

    // a failure is named at once, because the run ends only later
    std::string why;
    if (error) {
        try {
            std::rethrow_exception(error);
        } catch (const std::exception& caught) {
            why = fmt::format(": {}", caught.what());
        } catch (...) {
            why = ": not a standard exception";
        }
    }
    return fmt::format("nodelle: {} {}, {} of {}{}\n", label, error ? "failed" : "done", finished, total, why);
}

JobResult Runner::run_one(const Job& job, unsigned worker)
{
    const fs::path folder    = fs::path(folder_) / fmt::format("w{:02}", worker);
    const fs::path deck_path = folder / "deck.sp";
    const fs::path log_path  = folder / "run.log";
    auto failure = [&](const std::string& what) {
        return RunError(fmt::format("job {} (deck {}): {}", job.name, deck_path.string(), what));
    };

    auto check = [&](const std::string& log, const std::string& source, JobResult& result) {
        const auto faults = log_faults(log, job.may_fail);
        if (!faults.empty()) throw failure(fmt::format("{} line: {}", source, faults.front()));
        if (job.accept) {
            try {
                job.accept(log);
            } catch (const std::exception& error) {
                throw failure(fmt::format("{}: {}", source, error.what()));
            } catch (...) {
                throw failure(source + ": the log reader threw a value that is not an exception");
            }
            result.log = log;
            return;
        }
        try {
            result.points = parse_measurements(log, job.measures, job.points, job.may_fail);
        } catch (const MeasureError& error) {
            throw failure(fmt::format("{}: {}", source, error.what()));
        }
    };

    try {
        if (!job.accept && job.points == 0) throw failure("job has no points");
        fs::create_directories(folder);
        write_deck(deck_path, job.deck);

        // cache hit
        const RunCache* cache = job.cache ? job.cache : cache_;
        if (cache) {
            if (auto log = cache->load(job.deck)) {
                fs::remove(log_path);
                JobResult result;
                result.cached = true;
                check(*log, "cached log " + cache->entry_path(job.deck), result);
                std::lock_guard<std::mutex> lock(count_mutex);
                ++cached_;
                return result;
            }
        }

        // simulation
        const Exit exit = run_ngspice(ngspice_, folder, log_path);
        {
            std::lock_guard<std::mutex> lock(count_mutex);
            ++simulated_;
        }
        const std::string log = read_log(log_path);
        if (exit.signalled || exit.code != 0) {
            const auto faults = log_faults(log);
            const std::string ending = exit.signalled
                ? fmt::format("ngspice ended by signal {} ({})", exit.code, ::strsignal(exit.code))
                : fmt::format("ngspice exited with status {}", exit.code);
            const std::string first = faults.empty() ? std::string("run.log shows no fault line")
                                                     : "first fault line: " + faults.front();
            throw failure(ending + ", " + first);
        }
        JobResult result;
        result.cpu_seconds = exit.cpu_seconds;
        check(log, "ngspice log", result);

        // only a passed job is stored
        if (cache) cache->store(job.deck, log);
        return result;
    } catch (const RunError&) {
        throw;
    } catch (const std::exception& error) {
        throw failure(error.what());
    }
}

}  // namespace nodelle
