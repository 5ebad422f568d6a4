// ---------------------------------------------------------------------------
// cache.cpp  run cache keyed by deck hash
// ---------------------------------------------------------------------------
#include "spice/cache.h"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <functional>
#include <optional>
#include <set>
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
// model files
// ---------------------------------------------------------------------------
namespace {

using Directive = ModelFiles::Directive;

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

// Words of a line, where a word may be quoted with " or '; nothing for an unclosed quote
std::optional<std::vector<std::string>> split_words(const std::string& line)
{
    std::vector<std::string> words;
    std::size_t at = 0;
    while (true) {
        while (at < line.size() && std::isspace(static_cast<unsigned char>(line[at]))) ++at;
        if (at == line.size()) return words;
        if (line[at] == '"' || line[at] == '\'') {
            const auto close = line.find(line[at], at + 1);
            if (close == std::string::npos) return std::nullopt;
            words.push_back(line.substr(at + 1, close - at - 1));
            at = close + 1;
        } else {
            const std::size_t begin = at;
            while (at < line.size() && !std::isspace(static_cast<unsigned char>(line[at]))) ++at;
            words.push_back(line.substr(begin, at - begin));
        }
    }
}

ModelFiles::File read_model_file(const std::string& path)
{
    const std::string text = read_file(path);
    ModelFiles::File file;
    file.hash = sha256_hex(text);

    std::istringstream lines(text);
    std::string line;
    std::size_t number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] != '.') continue;
        const auto end = line.find_first_of(" \t\r", first);
        const std::string keyword = lower(line.substr(first, end == std::string::npos ? end : end - first));
        if (keyword != ".include" && keyword != ".inc" && keyword != ".lib" && keyword != ".endl") continue;

        auto words = split_words(line.substr(first));
        if (!words) throw std::runtime_error(fmt::format("{}:{}: unclosed quote", path, number));
        std::vector<std::string> arguments(words->begin() + 1, words->end());
        Directive directive{Directive::include, arguments, number};
        if (keyword == ".endl") {
            directive.kind = Directive::section_end;
        } else if (keyword == ".lib" && arguments.size() == 1) {
            directive.kind = Directive::section_begin;
        } else if (keyword == ".lib" && arguments.size() == 2) {
            directive.kind = Directive::library_call;
        } else if (keyword == ".lib") {
            throw std::runtime_error(fmt::format("{}:{}: .lib takes a section name, or a file and a section",
                                                 path, number));
        } else if (arguments.size() != 1) {
            throw std::runtime_error(fmt::format("{}:{}: {} takes one file name", path, number, keyword));
        }
        file.directives.push_back(std::move(directive));
    }
    return file;
}

fs::path normal(const fs::path& path)
{
    return fs::absolute(path).lexically_normal();
}

// One walk from a .lib line through everything it loads
class ModelWalk {
public:
    ModelWalk(ModelFiles& files, fs::path root) : files_(files), root_(std::move(root)) {}

    void whole(const fs::path& path)
    {
        if (!whole_.insert(path.string()).second) return;
        const auto& file = read(path);
        const Directive* open = nullptr;
        for (const auto& directive : file.directives) {
            switch (directive.kind) {
            case Directive::section_begin:
                if (open) throw nested(path, *open, directive);
                open = &directive;
                break;
            case Directive::section_end:
                if (!open)
                    throw std::runtime_error(fmt::format("{}:{}: .endl without .lib", path.string(), directive.line));
                open = nullptr;
                break;
            default:
                // a section definition loads nothing until a .lib line calls it
                if (!open) follow(path, directive);
            }
        }
        if (open) throw unclosed(path, *open);
    }

    void section(const fs::path& path, const std::string& name)
    {
        if (!sections_.emplace(path.string(), lower(name)).second) return;
        const auto& file = read(path);
        const auto& directives = file.directives;
        auto at = std::find_if(directives.begin(), directives.end(), [&](const Directive& directive) {
            return directive.kind == Directive::section_begin && lower(directive.arguments[0]) == lower(name);
        });
        if (at == directives.end())
            throw std::runtime_error(fmt::format("{}: no section {}", path.string(), name));
        const Directive& open = *at;
        for (++at; at != directives.end(); ++at) {
            if (at->kind == Directive::section_end) return;
            if (at->kind == Directive::section_begin) throw nested(path, open, *at);
            follow(path, *at);
        }
        throw unclosed(path, open);
    }

    std::map<std::string, std::string> loaded;

private:
    const ModelFiles::File& read(const fs::path& path)
    {
        const auto& file = files_.file(path.string());
        const auto relative = path.lexically_relative(root_);
        loaded[relative.empty() ? path.generic_string() : relative.generic_string()] = file.hash;
        return file;
    }

    void follow(const fs::path& from, const Directive& directive)
    {
        fs::path target = directive.arguments[0];
        if (target.is_relative()) target = from.parent_path() / target;
        target = normal(target);
        if (!fs::is_regular_file(target))
            throw std::runtime_error(fmt::format("{}:{}: cannot read {}", from.string(), directive.line,
                                                 target.string()));
        if (directive.kind == Directive::include)
            whole(target);
        else
            section(target, directive.arguments[1]);
    }

    static std::runtime_error nested(const fs::path& path, const Directive& open, const Directive& inner)
    {
        return std::runtime_error(fmt::format("{}:{}: section {} opens inside section {} of line {}",
                                              path.string(), inner.line, inner.arguments[0],
                                              open.arguments[0], open.line));
    }

    static std::runtime_error unclosed(const fs::path& path, const Directive& open)
    {
        return std::runtime_error(fmt::format("{}:{}: section {} has no .endl", path.string(), open.line,
                                              open.arguments[0]));
    }

    ModelFiles& files_;
    fs::path root_;
    std::set<std::string> whole_;
    std::set<std::pair<std::string, std::string>> sections_;
};

}  // namespace

const ModelFiles::File& ModelFiles::file(const std::string& path)
{
    auto found = files_.find(path);
    if (found == files_.end()) found = files_.emplace(path, read_model_file(path)).first;
    return found->second;
}

std::map<std::string, std::string> ModelFiles::loaded(const std::string& library, const std::string& section)
{
    if (library.empty()) throw std::runtime_error("model library file name is empty");
    if (section.empty()) throw std::runtime_error("model section name is empty");
    const fs::path path = normal(library);
    if (!fs::is_regular_file(path))
        throw std::runtime_error(fmt::format("model library {} is missing", library));

    ModelWalk walk(*this, path.parent_path());
    walk.section(path, section);
    return walk.loaded;
}

// ---------------------------------------------------------------------------
// context
// ---------------------------------------------------------------------------
std::string cache_context(const std::vector<std::string>& netlists,
                          const std::string& ngspice_version,
                          const std::string& model_library,
                          const std::string& section,
                          ModelFiles& models)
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

    // model files and their hashes
    const auto files = models.loaded(model_library, section);
    text += fmt::format("models {} section {}\n", files.size(), section);
    for (const auto& [path, hash] : files) text += fmt::format("{} {}\n", path, hash);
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
