// ---------------------------------------------------------------------------
// search.h  constraint search decks and their probe logs
// ---------------------------------------------------------------------------
#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "characterise/description.h"
#include "constraints/layout.h"
#include "corner/corner.h"
#include "spice/deck.h"
#include "spice/runner.h"

namespace nodelle::constraints {

class SearchError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// criteria of the specification, as shares of the swing
constexpr double final_share = 0.10;         // the final value's distance from its rail
constexpr double glitch_pass_fail = 0.50;    // a standing output's excursion, pass-fail
constexpr double glitch_pushout = 0.10;      // and pushout
constexpr double pulse_share = 0.90;         // a pulse reaches and holds this
constexpr double pushout_ratio = 1.10;       // edge delay over its reference

constexpr double resolution = 0.5e-12;       // s, both criteria
constexpr double first_half_width = 50e-12;  // s, the warm-started bracket
constexpr double centre_half_width = 10e-12; // s, around a grid cell's bilinear value
constexpr double refine_half_width = 10e-12; // s, around an earlier grid's value
constexpr int widening_limit = 6;            // doublings of a bracket side
constexpr double lowest_width = 1e-12;       // s, the narrowest pulse probed

// A searched point. The bracket opens around a guess: zero, a weighted sum
// of earlier points' results in the same deck (the nearest neighbour, or the
// bilinear value of a grid cell's corners), or values known before the deck
// (an earlier round's grid).
struct SearchPoint {
    double related = 0.0;                    // ns
    double constrained = 0.0;                // ns
    std::vector<std::pair<std::size_t, double>> guess;
    double half_width = first_half_width;    // s
    std::optional<std::pair<double, double>> prior;   // pass-fail and pushout, s
};

struct SearchDeck {
    Job job;
    std::string cell;
    std::string where;                       // constraint, table and state, for messages
    std::vector<SearchPoint> points;
    std::vector<ProbeLayout> layouts;
};

SearchDeck make_search_deck(const CellDescription& cell, const ConstraintDescription& constraint,
                            const ConstraintState& state, const std::string& history, const Corner& corner,
                            const SimulationSetting& setting, const std::vector<std::string>& ports,
                            const std::vector<SearchPoint>& points);

// One echoed probe
struct Probe {
    double offset = 0.0;
    double final = 0.0;
    double excursion = 0.0;
    double delay = -1.0;
    bool pass_fail = false;
    bool pushout = false;
    bool start_level = true;                 // output and stored nodes at their levels before the searched edge
    int phase = 0;                           // 0 reference, 1 pass-fail, 2 pushout
};

struct PointResult {
    double pass_fail = 0.0;                  // s
    double pushout = 0.0;                    // s
    double reference = 0.0;                  // s, reference delay, 0 for a standing output
    std::vector<Probe> probes;
};

// Reads and checks the echoed probes of a search deck: every point present,
// the deck's status clean, outcomes monotonic in the offset, both brackets
// closed to the resolution and the count within its limit
std::vector<PointResult> read_search_log(const SearchDeck& deck, const std::string& log);

// widening steps plus ceil(log2(width / resolution)) plus 4
int count_limit(int widening, double width);

// One probe at a set offset, placement delay and reference delay, echoed as
// probe 0 0, so that tests can hold the deck's judge to each threshold
std::string single_probe_deck(const CellDescription& cell, const ConstraintDescription& constraint,
                              const ConstraintState& state, const std::string& history, const Corner& corner,
                              const SimulationSetting& setting,
                              const std::vector<std::string>& ports, double related, double constrained,
                              double offset, double placement, double reference);

// The echoed probe of such a deck
Probe read_single_probe(const std::string& log);

}  // namespace nodelle::constraints
