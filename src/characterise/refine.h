// ---------------------------------------------------------------------------
// refine.h  grid refinement of one arc's tables
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "characterise/table.h"

namespace nodelle {

struct RefineLimits {
    int rounds = 3;
    std::size_t points_per_axis = 12;
    MissBound bound;            // in the unit of the values
};

// Values of every table at one point, worst over the side states
using PointTables = std::map<std::string, double>;

// Simulates the kit grid and the centre of every grid cell. Where bilinear
// interpolation of a cell's corners misses its simulated centre, the four
// edge midpoints of that cell are simulated too, and each axis whose linear
// interpolation misses along an edge gains the interval's midpoint (both
// axes where neither edge alone misses). This repeats for at most
// limits.rounds insertions; the grid after the last one is checked again.
class ArcRefiner {
public:
    ArcRefiner(std::vector<double> index_1, std::vector<double> index_2,
               std::vector<std::string> tables, RefineLimits limits);

    // points still to simulate before advance() can decide
    std::vector<GridPoint> needed() const;
    void supply(const GridPoint& point, const PointTables& values);
    void advance();

    bool done() const { return done_; }
    bool passed() const { return passed_; }
    int rounds() const { return round_; }
    double worst_error() const { return worst_error_; }
    const std::string& worst_where() const { return worst_where_; }
    const std::vector<double>& index_1() const { return index_1_; }
    const std::vector<double>& index_2() const { return index_2_; }

    Table table(const std::string& name) const;
    const PointTables& at(const GridPoint& point) const;

private:
    enum class Phase { grid, edges };

    std::vector<GridPoint> grid_points() const;
    std::vector<GridPoint> centres() const;
    std::vector<GridPoint> edge_points() const;
    void check_centres();
    void split_axes();

    std::vector<double> index_1_;
    std::vector<double> index_2_;
    std::vector<std::string> tables_;
    RefineLimits limits_;
    std::map<GridPoint, PointTables> known_;
    std::vector<std::pair<std::size_t, std::size_t>> missing_cells_;
    Phase phase_ = Phase::grid;
    int round_ = 0;
    bool done_ = false;
    bool passed_ = false;
    double worst_error_ = 0.0;
    std::string worst_where_;
};

}  // namespace nodelle
