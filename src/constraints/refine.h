// ---------------------------------------------------------------------------
// refine.h  grid refinement of one constraint table
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace nodelle::constraints {

// refinement of the specification, in seconds and points
constexpr double refine_bound = 1.5e-12;     // s, centre against bilinear value
constexpr int refine_rounds = 3;
constexpr std::size_t refine_points = 7;     // an axis

// (related, constrained) in the library's time unit; a one-axis table (a pulse
// width) keeps constrained at 0
using TablePoint = std::pair<double, double>;

struct TableValues {
    double pass_fail = 0.0;
    double pushout = 0.0;
};

enum class PointRole { grid, centre, edge };

// Searches the kit grid and the centre of every grid cell. Where either
// column's bilinear value misses a centre by more than the bound, the four
// edge midpoints of that cell are searched, and each axis whose linear value
// misses along an edge gains the interval's midpoint (both axes where neither
// edge alone misses). A one-axis table splits the missed interval directly.
// An axis stops at its point limit: when more intervals miss than it has room
// for, those whose missed cells add up to the largest centre error are split
// first, and a table that can split nothing more stops with its miss. At most
// `rounds` splits are made.
class TableRefiner {
public:
    TableRefiner(std::vector<double> related, std::vector<double> constrained, double bound,
                 int rounds = refine_rounds, std::size_t points = refine_points);

    bool one_axis() const { return constrained_.empty(); }

    // points to search before advance() can decide, with their roles
    std::vector<std::pair<TablePoint, PointRole>> needed() const;
    void supply(const TablePoint& point, const TableValues& values);
    void advance();

    bool done() const { return done_; }
    bool passed() const { return passed_; }
    int rounds() const { return round_; }
    double worst_error() const { return worst_error_; }     // signed, searched minus interpolated
    const std::string& worst_where() const { return worst_where_; }
    const std::string& stop_reason() const { return stop_reason_; }
    const std::vector<double>& related() const { return related_; }
    const std::vector<double>& constrained() const { return constrained_; }

    // the grid as values[related][constrained]; one column for a one-axis table
    std::vector<std::vector<double>> grid(bool pushout) const;
    const TableValues& at(const TablePoint& point) const;
    bool known(const TablePoint& point) const { return known_.count(point) != 0; }

    // centres of the present grid, with the interpolated value of each column
    struct Centre {
        TablePoint point;
        TableValues searched;
        TableValues interpolated;
    };
    std::vector<Centre> centres() const;

private:
    enum class Phase { grid, edges };

    std::vector<TablePoint> grid_points() const;
    std::vector<TablePoint> centre_points() const;
    std::vector<TablePoint> edge_points() const;
    void check_centres();
    bool split();

    std::vector<double> related_;
    std::vector<double> constrained_;
    double bound_ = 0.0;
    int round_limit_ = 0;
    std::size_t point_limit_ = 0;
    std::map<TablePoint, TableValues> known_;
    // cells (or one-axis intervals) whose centre misses, with the larger error of the two columns
    std::vector<std::pair<std::pair<std::size_t, std::size_t>, double>> missing_;
    Phase phase_ = Phase::grid;
    int round_ = 0;
    bool done_ = false;
    bool passed_ = false;
    double worst_error_ = 0.0;
    std::string worst_where_;
    std::string stop_reason_;
};

// Linear interpolation on one axis, and bilinear on two, of a grid that
// TableRefiner::grid returns
double interpolate(const std::vector<double>& related, const std::vector<double>& constrained,
                   const std::vector<std::vector<double>>& values, double at_related, double at_constrained);

}  // namespace nodelle::constraints
