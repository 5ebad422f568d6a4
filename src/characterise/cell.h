// ---------------------------------------------------------------------------
// cell.h  characterisation of whole cells with table refinement
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "characterise/capacitance.h"
#include "characterise/description.h"
#include "characterise/grid_refiner.h"
#include "characterise/table.h"
#include "constraints/tables.h"
#include "corner/corner.h"
#include "spice/deck.h"
#include "spice/runner.h"

namespace nodelle {

struct ArcResult {
    ArcDescription arc;
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::map<std::string, Table> tables;               // cell_rise, cell_fall, rise_transition, fall_transition
    std::map<std::string, std::string> slowest_state;  // per table, the state slowest at most points
    std::map<std::string, std::size_t> slowest_count;  // points at which that state was slowest
    std::size_t kit_grid_transients = 0;               // grid and centres of the kit grid, every state
    std::size_t transients = 0;                        // all, every state
    std::size_t sweeps = 0;
    int rounds = 0;
    bool passed = false;
    double worst_error = 0.0;                          // worst centre error of the last round, relative
    std::string worst_where;
    std::map<GridPoint, PointValues> points;           // every point simulated, slowest over the states
    std::vector<double> kit_index_1;                   // the grid that refinement started from
    std::vector<double> kit_index_2;
};

// The grid limits of delay tables and the bound that their centres and edge
// midpoints are checked against
struct DelayRefinement {
    GridLimits limits = delay_limits;
    MissBound bound;                                   // in the library's units
};

// A centre or edge midpoint of a delay table fails where any table misses
// its interpolated value; the error is the largest relative miss
CheckVerdict delay_verdict(const GridPoint& point, const PointValues& simulated, const PointValues& estimate,
                           const MissBound& bound);

struct CellResult {
    CellDescription description;
    double area = 0.0;
    std::vector<ArcResult> arcs;
    std::map<std::string, PinCapacitance> capacitance;
    std::vector<constraints::ConstraintTable> constraints;
    std::size_t model_loads = 0;                       // one a sweep or search deck
};

struct CellSetup {
    CellDescription description;
    SimulationSetting setting;
    std::vector<std::string> ports;
    const RunCache* cache = nullptr;   // keyed by this cell's own netlist
    // constraint tables read from the committed copy rather than searched
    // (the CI sample), and grid points of them searched again
    std::optional<nlohmann::json> committed_constraints;
    std::string committed_path;        // the file they were read from, for messages
    std::vector<constraints::Research> research;
    // a cell read whole from its committed results: delay tables,
    // capacitances and constraint tables, with nothing simulated but the
    // research points
    bool committed_cell = false;
};

// Characterises every cell, sharing the runner's workers among all sweeps
std::vector<CellResult> characterise(const std::vector<CellSetup>& cells, const Corner& corner,
                                     Runner& runner, const DelayRefinement& refinement);

nlohmann::json to_json(const CellResult& result);

// The committed form of a cell (lib/tt/CELL.results.json): its constraint
// tables as constraints::committed_json gives them, its delay arcs and its
// pin capacitances
nlohmann::json committed_json(const CellResult& result, const std::string& command, const std::string& commit);

// Delay arcs and capacitances of a committed cell, each checked against the
// description; a missing or misshapen entry is an error that names it
void read_committed_cell(const nlohmann::json& committed, CellResult& result, const std::string& where);

}  // namespace nodelle
