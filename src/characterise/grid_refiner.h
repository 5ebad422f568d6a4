// ---------------------------------------------------------------------------
// grid_refiner.h  grid refinement of delay and constraint tables
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "characterise/table.h"

namespace nodelle {

struct GridLimits {
    int rounds = 3;
    std::size_t points = 12;     // an axis
};

constexpr GridLimits delay_limits{3, 12};
constexpr GridLimits constraint_limits{5, 12};

// Values of every table at one point, in the tables' own unit
using PointValues = std::map<std::string, double>;

enum class CheckRole { centre, edge };

// The outcome of checking one centre or edge midpoint against the grid's
// interpolated values
struct CheckVerdict {
    bool passed = false;
    double error = 0.0;          // the size of a measured miss, 0 where none was measured
    std::string detail;          // what failed, or the worst figure where it passed
};

// Grid refinement with the check of a point as the caller's job. The kit
// grid's values come first; then the centre of every grid cell is checked
// against its bilinear value. Where a centre fails, the four edge midpoints
// of its cell are checked against linear interpolation along their edges, and
// each axis that fails along an edge gains the interval's midpoint, both axes
// where neither edge alone fails. A one-axis table splits a failed interval
// directly. An axis stops at its point limit, and when more intervals ask for
// a point than an axis has room for, those asked for by the larger summed
// error (then by more cells, then the smaller slews) go first. Refinement
// stops after `rounds` splits, when no axis can gain a point, or when every
// centre passes. A verdict is kept while its point keeps its role and its
// interpolated values, so a cell that no split touched is not checked again.
class GridRefiner {
public:
    // index_2 empty: a one-axis table, whose points carry 0 as their second coordinate
    GridRefiner(std::vector<double> index_1, std::vector<double> index_2, std::vector<std::string> tables,
                GridLimits limits);

    bool one_axis() const { return index_2_.empty(); }

    // grid points with no values yet
    std::vector<GridPoint> unknown() const;
    // checks of the present phase still to judge, in grid order
    std::vector<std::pair<GridPoint, CheckRole>> pending() const;
    // the grid's interpolated values at a point, once the grid is known
    PointValues estimate(const GridPoint& point) const;

    void supply(const GridPoint& point, const PointValues& values);
    void judge(const GridPoint& point, const CheckVerdict& verdict);
    // moves on once every grid point is known and every check judged
    void advance();

    bool done() const { return done_; }
    bool passed() const { return passed_; }
    int rounds() const { return round_; }
    const std::string& stop_reason() const { return stop_reason_; }
    const std::vector<double>& index_1() const { return index_1_; }
    const std::vector<double>& index_2() const { return index_2_; }
    const std::vector<std::string>& tables() const { return tables_; }

    bool known(const GridPoint& point) const { return known_.count(point) != 0; }
    const PointValues& at(const GridPoint& point) const;
    Table table(const std::string& name) const;

    // centres of the present grid, and the verdict of each once judged
    std::vector<GridPoint> centres() const;
    const CheckVerdict* verdict(const GridPoint& point, CheckRole role) const;
    // the centre verdict with the largest error, or the first failing one
    const CheckVerdict* worst() const;

private:
    struct Judged {
        PointValues estimate;
        CheckVerdict verdict;
    };

    std::vector<GridPoint> edges() const;
    std::vector<std::pair<std::size_t, std::size_t>> failing_cells() const;
    bool split();

    std::vector<double> index_1_;
    std::vector<double> index_2_;
    std::vector<std::string> tables_;
    GridLimits limits_;
    std::map<GridPoint, PointValues> known_;
    std::map<std::pair<GridPoint, CheckRole>, Judged> judged_;
    bool edge_phase_ = false;
    int round_ = 0;
    bool done_ = false;
    bool passed_ = false;
    std::string stop_reason_;
};

// Linear interpolation on one axis (index_2 empty, one value a row) and
// bilinear on two, inside the grid only
double interpolate(const std::vector<double>& index_1, const std::vector<double>& index_2,
                   const std::vector<std::vector<double>>& values, double x, double y);

}  // namespace nodelle
