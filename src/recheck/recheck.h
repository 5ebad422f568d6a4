// ---------------------------------------------------------------------------
// recheck.h  constraint recheck at v + 3 ps and v - 3 ps
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <ostream>
#include <string>
#include <vector>

#include "characterise/description.h"
#include "corner/corner.h"
#include "recheck/probe.h"
#include "spice/cache.h"
#include "spice/deck.h"
#include "spice/runner.h"

namespace nodelle {

struct RecheckCell {
    CellDescription description;
    SimulationSetting setting;
    std::vector<std::string> ports;
    const RunCache* cache = nullptr;
    std::string liberty_path;           // build/cells/CELL/tt.lib, the written pushout values
    std::string results_path;           // build/cells/CELL/tt.json, pass-fail, and pushout where left out
};

// CI: two points of every written table and one grid point of every table
// left out; full: every grid point, and every refinement centre of a written table
enum class RecheckMode { ci, full };

// A full recheck cuts a cell's probes into decks of this many or fewer, so
// that eight workers share even one cell. A sdfxtp_1 recheck probe took
// about 2.5 s in the CI sample, so such a deck runs about 7 minutes, against
// about 6 s to load the models.
constexpr std::size_t full_deck_probes = 160;

// The report's sentence on the decks that a cell's probes ran in
std::string deck_sentence(std::size_t probes, std::size_t decks, std::size_t conditions, RecheckMode mode);

// The totals count both kinds of table, and the left_out fields the tables
// that the search left out of the library alone.
struct RecheckSummary {
    std::size_t tables = 0;             // rechecked
    std::size_t points = 0;             // table points rechecked
    std::size_t misses = 0;             // table points and columns that miss
    std::size_t left_out_tables = 0;
    std::size_t left_out_points = 0;
    std::size_t left_out_misses = 0;
    std::size_t decks = 0;
    std::size_t simulated_decks = 0;    // each one load of the models
    std::size_t cached_decks = 0;
    std::vector<std::string> miss_lines;
    std::string report;                 // Markdown
};

// Throws RecheckError on a missing or inconsistent input and RunError on a
// failed deck; a miss is a result, not an error.
RecheckSummary recheck_constraints(const std::vector<RecheckCell>& cells, const Corner& corner, Runner& runner,
                                   const std::string& command, const std::string& commit,
                                   RecheckMode mode = RecheckMode::ci);

// Writes the report to report_path and `out`, every miss and any error to
// `err`, and returns 0 only when every table holds
int run_recheck(const std::vector<RecheckCell>& cells, const Corner& corner, Runner& runner,
                const std::string& command, const std::string& commit, const std::string& report_path,
                std::ostream& out, std::ostream& err, RecheckMode mode = RecheckMode::ci);

}  // namespace nodelle
