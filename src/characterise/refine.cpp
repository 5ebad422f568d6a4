// ---------------------------------------------------------------------------
// refine.cpp  grid refinement of one arc's tables
// ---------------------------------------------------------------------------
#include "characterise/refine.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

namespace nodelle {

namespace {

double middle(double a, double b) { return 0.5 * (a + b); }

double linear(double a, double b) { return 0.5 * (a + b); }

}  // namespace

ArcRefiner::ArcRefiner(std::vector<double> index_1, std::vector<double> index_2,
                       std::vector<std::string> tables, RefineLimits limits)
    : index_1_(std::move(index_1)), index_2_(std::move(index_2)), tables_(std::move(tables)), limits_(limits)
{
    if (index_1_.size() < 2 || index_2_.size() < 2)
        throw TableError("a refined table needs two points on each axis");
    if (tables_.empty())
        throw TableError("no table to refine");
}

std::vector<GridPoint> ArcRefiner::grid_points() const
{
    std::vector<GridPoint> points;
    for (double x : index_1_)
        for (double y : index_2_)
            points.emplace_back(x, y);
    return points;
}

std::vector<GridPoint> ArcRefiner::centres() const
{
    std::vector<GridPoint> points;
    for (std::size_t i = 0; i + 1 < index_1_.size(); ++i)
        for (std::size_t j = 0; j + 1 < index_2_.size(); ++j)
            points.emplace_back(middle(index_1_[i], index_1_[i + 1]), middle(index_2_[j], index_2_[j + 1]));
    return points;
}

std::vector<GridPoint> ArcRefiner::edge_points() const
{
    std::vector<GridPoint> points;
    for (const auto& [i, j] : missing_cells_) {
        const double xm = middle(index_1_[i], index_1_[i + 1]);
        const double ym = middle(index_2_[j], index_2_[j + 1]);
        points.emplace_back(xm, index_2_[j]);
        points.emplace_back(xm, index_2_[j + 1]);
        points.emplace_back(index_1_[i], ym);
        points.emplace_back(index_1_[i + 1], ym);
    }
    return points;
}

std::vector<GridPoint> ArcRefiner::needed() const
{
    if (done_)
        return {};
    std::vector<GridPoint> candidates;
    if (phase_ == Phase::grid) {
        candidates = grid_points();
        const auto more = centres();
        candidates.insert(candidates.end(), more.begin(), more.end());
    } else {
        candidates = edge_points();
    }
    std::vector<GridPoint> result;
    for (const auto& point : candidates)
        if (!known_.count(point) && std::find(result.begin(), result.end(), point) == result.end())
            result.push_back(point);
    return result;
}

void ArcRefiner::supply(const GridPoint& point, const PointTables& values)
{
    for (const auto& name : tables_) {
        auto found = values.find(name);
        if (found == values.end() || !std::isfinite(found->second))
            throw TableError(fmt::format("point ({}, {}) has no {}", point.first, point.second, name));
    }
    known_[point] = values;
}

const PointTables& ArcRefiner::at(const GridPoint& point) const
{
    auto found = known_.find(point);
    if (found == known_.end())
        throw TableError(fmt::format("point ({}, {}) was not simulated", point.first, point.second));
    return found->second;
}

Table ArcRefiner::table(const std::string& name) const
{
    Table table;
    table.index_1 = index_1_;
    table.index_2 = index_2_;
    for (double x : index_1_) {
        std::vector<double> row;
        for (double y : index_2_)
            row.push_back(at({x, y}).at(name));
        table.values.push_back(row);
    }
    return table;
}

void ArcRefiner::check_centres()
{
    missing_cells_.clear();
    worst_error_ = 0.0;
    worst_where_.clear();
    for (const auto& name : tables_) {
        const auto grid = table(name);
        for (std::size_t i = 0; i + 1 < index_1_.size(); ++i) {
            for (std::size_t j = 0; j + 1 < index_2_.size(); ++j) {
                const double x = middle(index_1_[i], index_1_[i + 1]);
                const double y = middle(index_2_[j], index_2_[j + 1]);
                const double simulated = at({x, y}).at(name);
                const double interpolated = bilinear(grid, x, y);
                const double error = miss_error(simulated, interpolated);
                if (error > worst_error_) {
                    worst_error_ = error;
                    worst_where_ = fmt::format("{} at ({:.6g}, {:.6g}): simulated {:.6g}, interpolated {:.6g}",
                                               name, x, y, simulated, interpolated);
                }
                if (misses(simulated, interpolated, limits_.bound)) {
                    const std::pair<std::size_t, std::size_t> cell{i, j};
                    if (std::find(missing_cells_.begin(), missing_cells_.end(), cell) == missing_cells_.end())
                        missing_cells_.push_back(cell);
                }
            }
        }
    }
}

void ArcRefiner::split_axes()
{
    std::set<std::size_t> split_1;
    std::set<std::size_t> split_2;
    for (const auto& [i, j] : missing_cells_) {
        const double xm = middle(index_1_[i], index_1_[i + 1]);
        const double ym = middle(index_2_[j], index_2_[j + 1]);
        bool along_1 = false;
        bool along_2 = false;
        for (const auto& name : tables_) {
            for (double y : {index_2_[j], index_2_[j + 1]}) {
                const double estimate = linear(at({index_1_[i], y}).at(name), at({index_1_[i + 1], y}).at(name));
                along_1 |= misses(at({xm, y}).at(name), estimate, limits_.bound);
            }
            for (double x : {index_1_[i], index_1_[i + 1]}) {
                const double estimate = linear(at({x, index_2_[j]}).at(name), at({x, index_2_[j + 1]}).at(name));
                along_2 |= misses(at({x, ym}).at(name), estimate, limits_.bound);
            }
        }
        if (!along_1 && !along_2)
            along_1 = along_2 = true;
        if (along_1)
            split_1.insert(i);
        if (along_2)
            split_2.insert(j);
    }

    for (auto interval = split_1.rbegin(); interval != split_1.rend(); ++interval)
        index_1_ = with_midpoint(index_1_, *interval);
    for (auto interval = split_2.rbegin(); interval != split_2.rend(); ++interval)
        index_2_ = with_midpoint(index_2_, *interval);
}

void ArcRefiner::advance()
{
    if (done_)
        return;
    if (!needed().empty())
        throw TableError("refinement advanced before every point was simulated");

    if (phase_ == Phase::grid) {
        check_centres();
        if (missing_cells_.empty()) {
            done_ = true;
            passed_ = true;
            return;
        }
        if (round_ >= limits_.rounds) {
            done_ = true;
            worst_where_ = fmt::format("{} after {} rounds", worst_where_, round_);
            return;
        }
        phase_ = Phase::edges;
        return;
    }

    split_axes();
    ++round_;
    phase_ = Phase::grid;
    if (index_1_.size() > limits_.points_per_axis || index_2_.size() > limits_.points_per_axis) {
        done_ = true;
        worst_where_ = fmt::format("{}; an axis would need more than {} points", worst_where_,
                                   limits_.points_per_axis);
    }
}

}  // namespace nodelle
