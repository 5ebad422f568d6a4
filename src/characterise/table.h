// ---------------------------------------------------------------------------
// table.h  lookup tables, interpolation and refinement rules
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace nodelle {

class TableError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// index_1 is the input slew (ns), index_2 the output load (pF)
struct Table {
    std::vector<double> index_1;
    std::vector<double> index_2;
    std::vector<std::vector<double>> values;   // values[i][j] at index_1[i], index_2[j]
};

double bilinear(const Table& table, double x, double y);

// The refinement bound: half the arc bound of 5% or 2 ps
struct MissBound {
    double fraction = 0.025;
    double absolute = 1e-12;     // s
};
bool misses(double simulated, double interpolated, const MissBound& bound = {});
double miss_error(double simulated, double interpolated);   // |sim - interp| / |sim|

// Inserts the midpoint of [axis[interval], axis[interval + 1]], keeping order
std::vector<double> with_midpoint(const std::vector<double>& axis, std::size_t interval);

// The slowest of several side states at one point: the largest value wins,
// and the first state wins a tie
std::pair<double, std::size_t> slowest(const std::vector<double>& per_state);

// A grid point or a probe point, keyed for result maps
using GridPoint = std::pair<double, double>;

}  // namespace nodelle
