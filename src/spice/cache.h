// ---------------------------------------------------------------------------
// cache.h  run cache keyed by deck hash
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace nodelle {

class RunCache {
public:
    // `context` holds what besides the deck decides a result: netlist text,
    // ngspice version line, model file hashes
    RunCache(std::string folder, std::string context);

    std::string key(const std::string& deck) const;
    // where the entry for `deck` is or would be stored
    std::string entry_path(const std::string& deck) const;
    std::optional<std::string> load(const std::string& deck) const;
    // written to a temporary name and renamed
    void store(const std::string& deck, const std::string& log) const;

private:
    std::string folder_;
    std::string context_;
};

// ---------------------------------------------------------------------------
// model files
// ---------------------------------------------------------------------------
// The files that a `.lib FILE SECTION` line loads, found by following .include
// and .lib lines. Each file is read and hashed once for the object's lifetime,
// so one object serves a whole run.
class ModelFiles {
public:
    // A .include, .lib or .endl line of a model file
    struct Directive {
        enum Kind { include, library_call, section_begin, section_end };
        Kind kind;
        std::vector<std::string> arguments;
        std::size_t line;
    };
    struct File {
        std::string hash;
        std::vector<Directive> directives;
    };

    // Path relative to the library's folder, and SHA-256 of the content
    std::map<std::string, std::string> loaded(const std::string& library, const std::string& section);

    // The file at an absolute, normal path
    const File& file(const std::string& path);

private:
    std::map<std::string, File> files_;
};

// The text that makes the context: netlist contents, the simulator's version
// line and the model files that `.lib model_library section` loads
std::string cache_context(const std::vector<std::string>& netlists,
                          const std::string& ngspice_version,
                          const std::string& model_library,
                          const std::string& section,
                          ModelFiles& models);

std::string ngspice_version_line();

// Same, for the simulator at `program` (a name searched on PATH, or a path)
std::string ngspice_version_line(const std::string& program);

}  // namespace nodelle
