// ---------------------------------------------------------------------------
// cache.cpp  run cache keyed by deck hash
// ---------------------------------------------------------------------------
#include "spice/cache.h"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <cstdint>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <thread>
#include <utility>

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <fmt/format.h>

#include "spice/sha256.h"

namespace nodelle {

namespace fs = std::filesystem;

namespace {

std::string read_file(const fs::path& path)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream) throw std::runtime_error(fmt::format("cannot read {}", path.string()));
    std::ostringstream text;
    text << stream.rdbuf();
    if (stream.bad()) throw std::runtime_error(fmt::format("cannot read {}", path.string()));
    return text.str();
}

void write_all(int fd, const std::string& text, const fs::path& path)
{
    const char* data = text.data();
    std::size_t left = text.size();
    while (left > 0) {
        const ssize_t written = ::write(fd, data, left);
        if (written < 0 && errno == EINTR) continue;
        if (written <= 0)
            throw std::runtime_error(fmt::format("cannot write {}: {}", path.string(), std::strerror(errno)));
        data += written;
        left -= static_cast<std::size_t>(written);
    }
}

}  // namespace

// ---------------------------------------------------------------------------
// RunCache
// ---------------------------------------------------------------------------
RunCache::RunCache(std::string folder, std::string context)
    : folder_(std::move(folder)), context_(std::move(context))
{
    if (folder_.empty()) throw std::invalid_argument("run cache folder is empty");
    if (context_.empty()) throw std::invalid_argument("run cache context is empty");
}

std::string RunCache::key(const std::string& deck) const
{
    // a NUL never occurs in deck text, so it cannot be confused with either part
    std::string text = deck;
    text.push_back('\0');
    text += context_;
    return sha256_hex(text);
}

std::string RunCache::entry_path(const std::string& deck) const
{
    return (fs::path(folder_) / (key(deck) + ".log")).string();
}

std::optional<std::string> RunCache::load(const std::string& deck) const
{
    const fs::path path = entry_path(deck);
    std::error_code error;
    if (!fs::exists(path, error)) {
        if (error) throw std::runtime_error(fmt::format("cannot look up {}: {}", path.string(), error.message()));
        return std::nullopt;
    }
    return read_file(path);
}

void RunCache::store(const std::string& deck, const std::string& log) const
{
    static std::atomic<unsigned long> serial{0};

    const std::string name = key(deck);
    fs::create_directories(folder_);
    const fs::path final_path = fs::path(folder_) / (name + ".log");
    const fs::path temporary = fs::path(folder_) /
        fmt::format(".{}.{}.{:x}.{}.tmp", name, ::getpid(),
                    std::hash<std::thread::id>{}(std::this_thread::get_id()), serial++);

    // write and sync
    const int fd = ::open(temporary.c_str(), O_WRONLY | O_CREAT | O_EXCL | O_CLOEXEC, 0644);
    if (fd < 0)
        throw std::runtime_error(fmt::format("cannot create {}: {}", temporary.string(), std::strerror(errno)));
    try {
        write_all(fd, log, temporary);
        if (::fsync(fd) != 0)
            throw std::runtime_error(fmt::format("cannot sync {}: {}", temporary.string(), std::strerror(errno)));
    } catch (...) {
        ::close(fd);
        ::unlink(temporary.c_str());
        throw;
    }
    if (::close(fd) != 0) {
        ::unlink(temporary.c_str());
        throw std::runtime_error(fmt::format("cannot close {}", temporary.string()));
    }

    // publish
    if (::rename(temporary.c_str(), final_path.c_str()) != 0) {
        const int saved = errno;
        ::unlink(temporary.c_str());
        throw std::runtime_error(fmt::format("cannot rename {} to {}: {}", temporary.string(),
                                             final_path.string(), std::strerror(saved)));
    }
}

// ---------------------------------------------------------------------------
// context
// ---------------------------------------------------------------------------
std::string cache_context(const std::vector<std::string>& netlists,
                          const std::string& ngspice_version,
                          const std::string& model_root)
{
    std::string text;

    // netlist contents, without their paths
    for (const auto& netlist : netlists) {
        if (!fs::is_regular_file(netlist))
            throw std::runtime_error(fmt::format("netlist file {} is missing", netlist));
        const std::string content = read_file(netlist);
        text += fmt::format("netlist {} bytes\n", content.size());
        text += content;
        text += '\n';
    }

    // simulator
    if (ngspice_version.find("ngspice-") == std::string::npos)
        throw std::runtime_error(fmt::format("'{}' is not an ngspice version line", ngspice_version));
    text += "simulator " + ngspice_version + '\n';

    // model files and sizes
    if (model_root.empty() || !fs::is_directory(model_root))
        throw std::runtime_error(fmt::format("model folder '{}' is missing", model_root));
    std::vector<std::pair<std::string, std::uintmax_t>> files;
    for (const auto& entry : fs::recursive_directory_iterator(
             model_root, fs::directory_options::follow_directory_symlink)) {
        if (!entry.is_regular_file()) continue;
        files.emplace_back(fs::relative(entry.path(), model_root).generic_string(), entry.file_size());
    }
    if (files.empty()) throw std::runtime_error(fmt::format("model folder '{}' holds no files", model_root));
    std::sort(files.begin(), files.end());
    text += fmt::format("models {}\n", files.size());
    for (const auto& [path, size] : files) text += fmt::format("{} {}\n", path, size);
    return text;
}

// ---------------------------------------------------------------------------
// ngspice version
// ---------------------------------------------------------------------------
std::string ngspice_version_line()
{
    return ngspice_version_line("ngspice");
}

std::string ngspice_version_line(const std::string& program)
{
    int output[2];
    int exec_status[2];
    if (::pipe2(output, O_CLOEXEC) != 0) throw std::runtime_error("cannot create a pipe");
    if (::pipe2(exec_status, O_CLOEXEC) != 0) {
        ::close(output[0]);
        ::close(output[1]);
        throw std::runtime_error("cannot create a pipe");
    }
    const int null_input = ::open("/dev/null", O_RDONLY | O_CLOEXEC);

    const pid_t child = ::fork();
    if (child == 0) {
        // only async-signal-safe calls between fork and exec
        if (null_input >= 0) ::dup2(null_input, 0);
        ::dup2(output[1], 1);
        ::dup2(output[1], 2);
        char* const argv[] = {const_cast<char*>(program.c_str()), const_cast<char*>("-v"), nullptr};
        ::execvp(program.c_str(), argv);
        const int error = errno;
        [[maybe_unused]] ssize_t ignored = ::write(exec_status[1], &error, sizeof error);
        ::_exit(127);
    }
    ::close(output[1]);
    ::close(exec_status[1]);
    if (null_input >= 0) ::close(null_input);
    if (child < 0) {
        ::close(output[0]);
        ::close(exec_status[0]);
        throw std::runtime_error("cannot fork");
    }

    // output, then exec result, then exit status
    std::string text;
    char buffer[4096];
    for (;;) {
        const ssize_t count = ::read(output[0], buffer, sizeof buffer);
        if (count < 0 && errno == EINTR) continue;
        if (count <= 0) break;
        text.append(buffer, static_cast<std::size_t>(count));
    }
    ::close(output[0]);
    int exec_error = 0;
    ssize_t count;
    do count = ::read(exec_status[0], &exec_error, sizeof exec_error);
    while (count < 0 && errno == EINTR);
    ::close(exec_status[0]);
    int status = 0;
    while (::waitpid(child, &status, 0) < 0 && errno == EINTR) {}

    if (count == sizeof exec_error)
        throw std::runtime_error(fmt::format("cannot run {}: {}", program, std::strerror(exec_error)));
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error(fmt::format("{} -v did not exit cleanly", program));

    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (line.find("ngspice-") == std::string::npos) continue;
        while (!line.empty() && std::isspace(static_cast<unsigned char>(line.back()))) line.pop_back();
        return line;
    }
    throw std::runtime_error(fmt::format("{} -v printed no ngspice- version line", program));
}

}  // namespace nodelle
