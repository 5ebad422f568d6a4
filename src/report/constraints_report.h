// ---------------------------------------------------------------------------
// constraints_report.h  constraint tables report from the run's results
// ---------------------------------------------------------------------------
#pragma once

#include <iosfwd>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "constraints/tables.h"
#include "liberty/liberty.h"

namespace nodelle {

class ReportError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Differences below half the printed digit count as equal
constexpr double same_ps = 0.05;

// One cell's constraint tables as its results file holds them
struct CellConstraints {
    std::string cell;
    std::string source;                      // the results file
    std::string run;                         // "`make cells` at commit X", empty where unknown
    std::vector<constraints::ConstraintTable> tables;
};

// A results file's "constraints", with values in the given time unit (s). A
// table read from the committed results ("committed" true) holds no side
// states, searched points or centres. A missing, mistyped or misshapen entry
// is an error that names the file and the table.
CellConstraints read_cell_constraints(const nlohmann::json& json, const std::string& source, double time_unit);

// The same from build/cells/CELL/tt.json; the run is named from the banner of
// the tt.lib beside it, where there is one
CellConstraints load_cell_constraints(const std::string& path, double time_unit);

// A recheck report, named in the report whether or not it exists
struct RecheckText {
    std::string title;                       // section title
    std::string target;                      // the make target that writes it
    std::string path;
    std::optional<std::string> body;         // below its title line, nothing where the file is missing
};

// The text of a recheck report below its title line, or nothing where the
// file does not exist. A file without a title line or body is an error.
std::optional<std::string> recheck_body(const std::string& path);

// Both histories of the old value at one kit grid point, ps
struct HistorySpread {
    double related = 0.0;                    // ns
    double constrained = 0.0;                // ns
    double held_pass_fail = 0.0;
    double changed_pass_fail = 0.0;
    double held_pushout = 0.0;
    double changed_pushout = 0.0;
};

// The held and changed values of a setup or hold table at every kit grid
// point, which the refined grid keeps. A table not searched in both
// histories, a kit grid point off the grid or a history's missing values is
// an error that names the table.
std::vector<HistorySpread> history_spreads(const constraints::ConstraintTable& table);

// The largest held minus changed of each setup and hold table over its kit
// grid points and the point where it lies, in Markdown with its lead
// sentence. A table searched in one history is named as such.
std::string history_spread_summary(const std::vector<constraints::ConstraintTable>& tables);

// One table in Markdown: summary, grid points with both criteria and the kit's
// value, centres, the pulse width's ramp comparison, both histories at the kit
// grid points and the findings. `detail`
// adds transients a point, the side states and every searched point. A table
// read from the committed results gives its grid and findings only.
std::string constraint_table_text(const std::string& cell, const constraints::ConstraintTable& table,
                                  const std::vector<constraints::ConstraintTable>& cell_tables,
                                  const liberty::Group* kit, const std::string& heading, bool detail);

// One generated sentence a finding
std::vector<std::string> constraint_findings(const std::string& cell, const constraints::ConstraintTable& table,
                                             const std::vector<constraints::ConstraintTable>& cell_tables,
                                             const liberty::Group* kit);

enum class ScanCheck { setup, hold };

// SCE setup (setup_rising) or hold (hold_rising) against the cell's other
// constraints of that type and clock at the kit grid points, each side the
// larger of its rise and fall tables, in the simulated pushout and, where a
// kit was read, in the kit. Nothing where the cell has no such table of SCE.
// A missing table, kit table or grid point is an error that names the cell,
// constraint, table and point.
std::optional<std::string> scan_enable_finding(const std::string& cell,
                                               const std::vector<constraints::ConstraintTable>& tables,
                                               const liberty::Group* kit, ScanCheck check);

// Both findings above, each followed by SCE and the other pins at every kit
// grid point, in Markdown. Empty where the cell has no setup or hold of SCE.
std::string scan_enable_text(const std::string& cell, const std::vector<constraints::ConstraintTable>& tables,
                             const liberty::Group* kit);

// What both reports give for a cell ahead of its tables: the SCE comparison
// and the history spread of every setup and hold table
std::string cell_findings_text(const std::string& cell, const std::vector<constraints::ConstraintTable>& tables,
                               const liberty::Group* kit);

// doc/reports/constraints.md
std::string constraints_report(const std::vector<CellConstraints>& cells, const liberty::Group& kit,
                               const std::vector<RecheckText>& rechecks, const std::string& command,
                               const std::string& commit);

struct ConstraintsReportOptions {
    std::string kit_liberty;
    std::string check;                       // build/checks/constraints.md
    std::string check_full;                  // build/checks/constraints-full.md
    std::vector<std::string> allow_missing;  // "check", "check-full"
    std::string command = "make constraints-report";
    std::string commit = "unknown";
    std::string out;
    std::vector<std::string> results;        // build/cells/CELL/tt.json
};

// Writes the report and returns the exit status: 1 where a recheck report
// that may not be missing is missing, or where an input fails to read, in
// which case the report holds the error in place of the tables
int run_constraints_report(const ConstraintsReportOptions& options, std::ostream& out, std::ostream& err);

}  // namespace nodelle
