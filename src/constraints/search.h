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
constexpr double refined_half_width = 3e-12; // s, around a refined point's interpolated value
constexpr double refine_half_width = 10e-12; // s, around a committed value searched again
constexpr int widening_limit = 6;            // doublings of a bracket side
constexpr double lowest_width = 1e-12;       // s, the narrowest pulse probed

// Limits of the search's step setting. No largest step above 16 ps was
// tried. From 2^-35 s a build of ngspice without XSPICE would also merge
// breakpoints one 2^-50 s grid step apart, because it clears breakpoints
// closer than 5e-5 of the largest step.
constexpr double largest_step_limit = 16e-12;   // s
constexpr double default_trtol = 7.0;           // ngspice's own

// Throws where the largest step is below the step or above its limit, or
// trtol is not above 0 and at most its default
void check_step_setting(const SimulationSetting& setting);

// One echoed probe
struct Probe {
    double offset = 0.0;
    double final = 0.0;
    double excursion = 0.0;
    double delay = -1.0;
    double margin = 0.0;                     // delay over reference less 1.10, or excursion share less 0.10
    bool pass_fail = false;
    bool pushout = false;
    bool start_level = true;                 // output and stored nodes at their levels before the searched edge
    int phase = 0;                           // 0 reference, 1 pass-fail, 2 pushout, 4 check
    bool taken = false;                      // echoed from a check's log, not run in this deck
};

// The reference probe of a check at the same point, state and history,
// which a search deck echoes in place of running it again
struct KnownReference {
    double related = 0.0;                    // ns
    double constrained = 0.0;                // ns
    std::string where;                       // constraint, table, state and history of the check
    double reference = 0.0;                  // s, the check's reference delay, 0 for a standing output
    Probe probe;
};

// A searched point. The bracket opens around a guess: zero, a weighted sum
// of earlier points' results in the same deck (the nearest neighbour, or the
// bilinear value of a grid cell's corners), or values known before the deck
// (an earlier round's grid). Probes of the same point and state made before
// the deck (a centre or edge check) close either end of a bracket where they
// lie inside its window, and count as probes of neither criterion. A
// reference known from such a check replaces the deck's reference probe.
struct SearchPoint {
    double related = 0.0;                    // ns
    double constrained = 0.0;                // ns
    std::vector<std::pair<std::size_t, double>> guess;
    double half_width = first_half_width;    // s
    std::optional<std::pair<double, double>> prior;   // pass-fail and pushout, s
    std::vector<Probe> known;
    std::optional<KnownReference> reference = std::nullopt;
};

// Throws a SearchError unless the point's known reference, if any, is a
// clean reference probe of the same point in the deck's state and history
void check_known_reference(const SearchPoint& point, const std::string& where);

// The ends that known probes give a bracket whose window is guess plus and
// minus half_width: the lowest pass and the highest failure of each
// criterion inside it, with the margin of each pushout end
struct StartBracket {
    double low = 0.0;                        // s, fails pass-fail
    double high = 0.0;                       // passes
    bool low_known = false;
    bool high_known = false;
    double push_low = 0.0;                   // fails pushout
    double push_high = 0.0;
    bool push_low_known = false;
    bool push_high_known = false;
    double push_low_margin = 0.0;
    double push_high_margin = 0.0;
    bool push_low_passes = false;            // the push_low probe passed pass-fail, so its margin was measured
};

StartBracket start_bracket(double guess, double gap, double half_width, const std::vector<Probe>& known);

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

struct PointResult {
    double pass_fail = 0.0;                  // s
    double pushout = 0.0;                    // s
    double reference = 0.0;                  // s, reference delay, 0 for a standing output
    std::vector<Probe> probes;
    std::size_t transients = 0;              // probes run in the deck, a taken reference not among them
};

// Reads and checks the echoed probes of a search deck: every point present,
// the deck's status clean, outcomes monotonic in the offset, both brackets
// closed to the resolution and the count within its limit. A point with a
// known reference must echo exactly that probe, marked from=check, and a
// point without one must run its own.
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

// A centre or edge check: the interpolated values of both columns, each
// probed at plus and minus check_margin
constexpr double check_margin = 2.5e-12;     // s

struct CheckSpec {
    double related = 0.0;                    // ns
    double constrained = 0.0;                // ns, the related slew again on a pulse width
    double pass_fail = 0.0;                  // s, interpolated
    double pushout = 0.0;
};

struct CheckDeck {
    Job job;
    std::string cell;
    std::string where;
    std::vector<CheckSpec> points;
};

// One deck a state and history: each point's reference probe, then its
// probes at pass-fail minus and plus the margin and pushout minus and plus
CheckDeck make_check_deck(const CellDescription& cell, const ConstraintDescription& constraint,
                          const ConstraintState& state, const std::string& history, const Corner& corner,
                          const SimulationSetting& setting, const std::vector<std::string>& ports,
                          const std::vector<CheckSpec>& points);

struct CheckedPoint {
    double reference = 0.0;                  // s, reference delay, 0 for a standing output
    Probe reference_probe;
    std::vector<Probe> probes;               // in the order of make_check_deck
};

// Every point's probes, each start level clean and the reference passing
std::vector<CheckedPoint> read_check_log(const CheckDeck& deck, const std::string& log);

}  // namespace nodelle::constraints
