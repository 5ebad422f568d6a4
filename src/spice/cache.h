// ---------------------------------------------------------------------------
// cache.h  run cache keyed by deck hash
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace nodelle {

class RunCache {
public:
    // `context` holds what besides the deck decides a result: netlist text,
    // ngspice version line, model file list with sizes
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

// The text that makes the context: file contents and the simulator's version line
std::string cache_context(const std::vector<std::string>& netlists,
                          const std::string& ngspice_version,
                          const std::string& model_root);

std::string ngspice_version_line();

// Same, for the simulator at `program` (a name searched on PATH, or a path)
std::string ngspice_version_line(const std::string& program);

}  // namespace nodelle
