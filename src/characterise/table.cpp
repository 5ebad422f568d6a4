// ---------------------------------------------------------------------------
// table.cpp  lookup tables, interpolation and refinement rules
// ---------------------------------------------------------------------------
#include "characterise/table.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

namespace nodelle {

namespace {

std::size_t interval_of(const std::vector<double>& axis, double value, const char* name)
{
    if (axis.size() < 2)
        throw TableError(fmt::format("{} has fewer than two points", name));
    for (std::size_t i = 1; i < axis.size(); ++i)
        if (!(axis[i] > axis[i - 1]))
            throw TableError(fmt::format("{} does not increase at point {}", name, i));
    if (value < axis.front() || value > axis.back())
        throw TableError(fmt::format("{} value {} lies outside {} .. {}", name, value, axis.front(),
                                     axis.back()));
    auto upper = std::upper_bound(axis.begin(), axis.end(), value);
    std::size_t interval = static_cast<std::size_t>(upper - axis.begin());
    if (interval == 0)
        interval = 1;
    if (interval >= axis.size())
        interval = axis.size() - 1;
    return interval - 1;
}

}  // namespace

double bilinear(const Table& table, double x, double y)
{
    if (table.values.size() != table.index_1.size())
        throw TableError("table rows do not match index_1");
    for (const auto& row : table.values)
        if (row.size() != table.index_2.size())
            throw TableError("table columns do not match index_2");

    const auto i = interval_of(table.index_1, x, "index_1");
    const auto j = interval_of(table.index_2, y, "index_2");
    const double x0 = table.index_1[i], x1 = table.index_1[i + 1];
    const double y0 = table.index_2[j], y1 = table.index_2[j + 1];
    const double u = (x - x0) / (x1 - x0);
    const double v = (y - y0) / (y1 - y0);

    return (1 - u) * (1 - v) * table.values[i][j] + u * (1 - v) * table.values[i + 1][j]
         + (1 - u) * v * table.values[i][j + 1] + u * v * table.values[i + 1][j + 1];
}

bool misses(double simulated, double interpolated, const MissBound& bound)
{
    if (!std::isfinite(simulated) || !std::isfinite(interpolated))
        throw TableError("a compared value is not finite");
    const double allowed = std::max(bound.fraction * std::fabs(simulated), bound.absolute);
    return std::fabs(simulated - interpolated) > allowed;
}

double miss_error(double simulated, double interpolated)
{
    if (simulated == 0.0)
        throw TableError("relative error of a zero value");
    return std::fabs(simulated - interpolated) / std::fabs(simulated);
}

std::vector<double> with_midpoint(const std::vector<double>& axis, std::size_t interval)
{
    if (interval + 1 >= axis.size())
        throw TableError(fmt::format("interval {} is past the last of {} points", interval, axis.size()));
    auto result = axis;
    result.insert(result.begin() + static_cast<long>(interval) + 1,
                  0.5 * (axis[interval] + axis[interval + 1]));
    return result;
}

std::pair<double, std::size_t> slowest(const std::vector<double>& per_state)
{
    if (per_state.empty())
        throw TableError("no side state to pick from");
    std::size_t best = 0;
    for (std::size_t i = 0; i < per_state.size(); ++i) {
        if (!std::isfinite(per_state[i]))
            throw TableError(fmt::format("side state {} has no finite value", i));
        if (per_state[i] > per_state[best])
            best = i;
    }
    return {per_state[best], best};
}

}  // namespace nodelle
