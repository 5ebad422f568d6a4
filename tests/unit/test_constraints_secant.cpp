// ---------------------------------------------------------------------------
// test_constraints_secant.cpp  search loop of the point deck on set margins
// ---------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "constraints/search.h"
#include "spice/deck.h"
#include "spice/runner.h"
#include "spice/stimulus.h"

using namespace nodelle;
using namespace nodelle::constraints;
namespace fs = std::filesystem;

namespace {

// The search loop of decks/constraint_point.sp with the transient replaced
// by set functions of the offset: pass-fail flips at 10 ps, and the pushout
// margin exp((30 ps - off) / 4 ps) - 1 is convex and crosses zero at 30 ps,
// so that a plain secant keeps its upper end
const std::string probe_text = R"(let s_fin = 1.8
let s_exc = 0
let s_pre = 1
let s_pf = s_off ge 10e-12
let s_d = -1
let s_met = 0
if s_pf
  let s_met = exp((30e-12 - s_off) / 4e-12) - 1
  let s_d = 1
end
let s_po = s_pf and (s_met le 0)
)";

const std::string echo_text = "echo \"probe 0 $&s_k off=$&s_off met=$&s_met pf=$&s_pf po=$&s_po ph=$&s_ph\"\n";

struct Trace {
    std::vector<std::pair<double, int>> probes;   // offset, phase
    std::map<std::string, double> summary;
};

Trace run_loop(double half_width, const std::string& known)
{
    const std::map<std::string, std::string> fields = {
        {"point", "0"},
        {"related", "0.05"},
        {"constrained", "0.05"},
        {"reference_offset", "2e-09"},
        {"estimate", "6e-10"},
        {"reference_probe", "let s_pf = 1\nlet s_po = 1\nlet s_met = -0.5\nlet s_ref = 1"},
        {"probe", probe_text},
        {"reference_echo", echo_text},
        {"echo", echo_text},
        {"placement", "* no placement"},
        {"guess", "0"},
        {"gap", "0"},
        {"half_width", spice_number(half_width)},
        {"known", known},
        {"step", spice_number(2 * half_width)},
        {"pushout_step", spice_number(half_width)},
        {"resolution", spice_number(resolution)},
        {"secant_margin", spice_number(0.2 * resolution)},
        {"widening_limit", std::to_string(widening_limit)},
        {"lowest_offset", "-3e-09"},
    };
    const auto body = render(read_text(std::string(NODELLE_SOURCE_DIR) + "/decks/constraint_point.sp"), fields,
                             "constraint_point.sp");
    const auto folder = fs::temp_directory_path() / ("nodelle_secant_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    {
        std::ofstream deck(folder / "deck.sp");
        deck << "* search loop on set margins\nV1 a 0 0\nR1 a 0 1k\n.control\n" << body << ".endc\n.end\n";
    }
    const auto command = fmt::format("cd {} && ngspice -n -b deck.sp > run.log 2>&1", folder.string());
    // a deck without a simulation ends with a status of 1, so the summary line decides
    (void)std::system(command.c_str());
    std::ifstream log(folder / "run.log");
    Trace trace;
    std::string line;
    while (std::getline(log, line)) {
        if (line.rfind("probe 0 ", 0) == 0) {
            const auto off = line.find("off=");
            const auto phase = line.find("ph=");
            trace.probes.emplace_back(std::stod(line.substr(off + 4)), std::stoi(line.substr(phase + 3)));
        }
        if (line.rfind("search 0 ", 0) == 0) {
            std::istringstream stream(line.substr(9));
            std::string token;
            while (stream >> token)
                trace.summary[token.substr(0, token.find('='))] = std::stod(token.substr(token.find('=') + 1));
        }
    }
    fs::remove_all(folder);
    if (trace.summary.empty())
        throw std::runtime_error("the search loop printed no summary");
    return trace;
}

}  // namespace

// After two secant steps that keep the lower end the next pushout probe is
// the bracket's midpoint, and the search closes within its own count limit
TEST(ConstraintSecant, TwoStepsOnOneSideAreFollowedByABisection)
{
    const auto trace = run_loop(50e-12, "* no probe known before the deck");
    ASSERT_FALSE(trace.summary.empty());
    EXPECT_EQ(trace.summary.at("st"), 0);
    EXPECT_NEAR(trace.summary.at("pf"), 10e-12, resolution);
    EXPECT_NEAR(trace.summary.at("po"), 30e-12, resolution);
    EXPECT_GE(trace.summary.at("po"), 30e-12 - 0.02e-12);

    // replay the pushout bracket and find a third probe after two on one side
    double low = -1e9;
    double high = 1e9;
    int same = 0;
    int side = 0;
    bool bisected = false;
    for (const auto& [offset, phase] : trace.probes) {
        if (phase != 2)
            continue;
        if (same >= 2 && low > -1e9 && high < 1e9) {
            EXPECT_NEAR(offset, 0.5 * (low + high), 0.01e-12);
            bisected = true;
            same = 0;
        }
        const bool passes = offset >= 30e-12;
        same = (passes ? side > 0 : side < 0) ? same + 1 : 1;
        side = passes ? 1 : -1;
        (passes ? high : low) = offset;
    }
    EXPECT_TRUE(bisected);
    EXPECT_LE(trace.summary.at("n2"), count_limit(int(trace.summary.at("wid2")), trace.summary.at("w2")));
}

// Ends known before the deck open the bracket, count as probes of neither
// criterion, and the limit comes from the known bracket's width
TEST(ConstraintSecant, KnownEndsStartTheBracketAndSetItsLimit)
{
    const auto known = "let s_lo = 8e-12\nlet s_hi = 12e-12\nlet s_lok = 1\nlet s_hik = 1\n"
                       "let s_plo = 28e-12\nlet s_plk = 1\nlet s_plm = 0.649\nlet s_plv = 1\n"
                       "let s_phi = 32e-12\nlet s_phk = 1\nlet s_phm = -0.393\n";
    const auto trace = run_loop(3e-12, known);
    EXPECT_EQ(trace.summary.at("st"), 0);
    EXPECT_NEAR(trace.summary.at("pf"), 10e-12, resolution);
    EXPECT_NEAR(trace.summary.at("po"), 30e-12, resolution);
    EXPECT_NEAR(trace.summary.at("w1"), 4e-12, 1e-18);
    EXPECT_NEAR(trace.summary.at("w2"), 4e-12, 1e-18);
    EXPECT_LE(trace.summary.at("n1"), 3);
    EXPECT_LE(trace.summary.at("n2"), count_limit(0, 4e-12));
    // every probe lies inside the known brackets
    for (const auto& [offset, phase] : trace.probes)
        EXPECT_TRUE(phase != 1 || (offset > 8e-12 && offset < 12e-12)) << offset;
}
