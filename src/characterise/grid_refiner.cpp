// ---------------------------------------------------------------------------
// grid_refiner.cpp  grid refinement of delay and constraint tables
// ---------------------------------------------------------------------------
#include "characterise/grid_refiner.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <tuple>

#include <fmt/format.h>

namespace nodelle {

namespace {

double middle(double a, double b) { return 0.5 * (a + b); }

void check_axis(const std::vector<double>& axis, const char* name)
{
    for (std::size_t k = 1; k < axis.size(); ++k)
        if (!(axis[k] > axis[k - 1]))
            throw TableError(fmt::format("the {} index does not increase at point {}", name, k));
}

std::size_t interval_of(const std::vector<double>& axis, double value)
{
    if (!(value >= axis.front() && value <= axis.back()))
        throw TableError(fmt::format("{} lies outside the index {} .. {}", value, axis.front(), axis.back()));
    std::size_t k = 0;
    while (k + 2 < axis.size() && value > axis[k + 1])
        ++k;
    return k;
}

}  // namespace

double interpolate(const std::vector<double>& index_1, const std::vector<double>& index_2,
                   const std::vector<std::vector<double>>& values, double x, double y)
{
    if (index_1.size() < 2 || values.size() != index_1.size())
        throw TableError("an interpolated table needs two points on its first axis and a row for each");
    const auto i = interval_of(index_1, x);
    const double u = (x - index_1[i]) / (index_1[i + 1] - index_1[i]);
    if (index_2.empty()) {
        if (values[i].size() != 1 || values[i + 1].size() != 1)
            throw TableError("a one-axis table has one value a point");
        return (1 - u) * values[i][0] + u * values[i + 1][0];
    }
    return bilinear(Table{index_1, index_2, values}, x, y);
}

GridRefiner::GridRefiner(std::vector<double> index_1, std::vector<double> index_2, std::vector<std::string> tables,
                         GridLimits limits)
    : index_1_(std::move(index_1)), index_2_(std::move(index_2)), tables_(std::move(tables)), limits_(limits)
{
    if (index_1_.size() < 2 || index_2_.size() == 1)
        throw TableError("a refined table needs two points on each of its axes");
    if (index_1_.size() > limits_.points || index_2_.size() > limits_.points)
        throw TableError(fmt::format("the starting grid already has more than {} points an axis", limits_.points));
    if (tables_.empty())
        throw TableError("no table to refine");
    check_axis(index_1_, "first");
    check_axis(index_2_, "second");
}

// ---------------------------------------------------------------------------
// points
// ---------------------------------------------------------------------------
std::vector<GridPoint> GridRefiner::unknown() const
{
    std::vector<GridPoint> points;
    if (done_)
        return points;
    for (double x : index_1_) {
        if (one_axis() && !known({x, 0.0}))
            points.emplace_back(x, 0.0);
        for (double y : index_2_)
            if (!known({x, y}))
                points.emplace_back(x, y);
    }
    return points;
}

std::vector<GridPoint> GridRefiner::centres() const
{
    std::vector<GridPoint> points;
    for (std::size_t i = 0; i + 1 < index_1_.size(); ++i) {
        const double x = middle(index_1_[i], index_1_[i + 1]);
        if (one_axis())
            points.emplace_back(x, 0.0);
        for (std::size_t j = 0; j + 1 < index_2_.size(); ++j)
            points.emplace_back(x, middle(index_2_[j], index_2_[j + 1]));
    }
    return points;
}

std::vector<GridPoint> GridRefiner::edges() const
{
    std::vector<GridPoint> points;
    for (const auto& [i, j] : failing_cells()) {
        const double xm = middle(index_1_[i], index_1_[i + 1]);
        const double ym = middle(index_2_[j], index_2_[j + 1]);
        for (const GridPoint& point : {GridPoint{xm, index_2_[j]}, GridPoint{xm, index_2_[j + 1]},
                                       GridPoint{index_1_[i], ym}, GridPoint{index_1_[i + 1], ym}})
            if (std::find(points.begin(), points.end(), point) == points.end())
                points.push_back(point);
    }
    return points;
}

std::vector<std::pair<GridPoint, CheckRole>> GridRefiner::pending() const
{
    std::vector<std::pair<GridPoint, CheckRole>> result;
    if (done_)
        return result;
    const auto role = edge_phase_ ? CheckRole::edge : CheckRole::centre;
    const bool grid_known = unknown().empty();
    for (const auto& point : edge_phase_ ? edges() : centres()) {
        auto found = judged_.find({point, role});
        if (found != judged_.end() && grid_known && found->second.estimate == estimate(point))
            continue;
        result.emplace_back(point, role);
    }
    return result;
}

PointValues GridRefiner::estimate(const GridPoint& point) const
{
    PointValues values;
    for (const auto& name : tables_)
        values[name] = interpolate(index_1_, index_2_, table(name).values, point.first, point.second);
    return values;
}

void GridRefiner::supply(const GridPoint& point, const PointValues& values)
{
    for (const auto& name : tables_) {
        auto found = values.find(name);
        if (found == values.end() || !std::isfinite(found->second))
            throw TableError(fmt::format("the point at {}, {} has no {}", point.first, point.second, name));
    }
    known_[point] = values;
}

void GridRefiner::judge(const GridPoint& point, const CheckVerdict& verdict)
{
    const auto role = edge_phase_ ? CheckRole::edge : CheckRole::centre;
    const auto wanted = edge_phase_ ? edges() : centres();
    if (std::find(wanted.begin(), wanted.end(), point) == wanted.end())
        throw TableError(fmt::format("the point at {}, {} is not a {} of the grid", point.first, point.second,
                                     edge_phase_ ? "checked edge midpoint" : "centre"));
    judged_[{point, role}] = {estimate(point), verdict};
}

const PointValues& GridRefiner::at(const GridPoint& point) const
{
    auto found = known_.find(point);
    if (found == known_.end())
        throw TableError(fmt::format("the point at {}, {} has no values", point.first, point.second));
    return found->second;
}

Table GridRefiner::table(const std::string& name) const
{
    Table table;
    table.index_1 = index_1_;
    table.index_2 = index_2_;
    for (double x : index_1_) {
        table.values.emplace_back();
        if (one_axis())
            table.values.back().push_back(at({x, 0.0}).at(name));
        for (double y : index_2_)
            table.values.back().push_back(at({x, y}).at(name));
    }
    return table;
}

const CheckVerdict* GridRefiner::verdict(const GridPoint& point, CheckRole role) const
{
    auto found = judged_.find({point, role});
    return found == judged_.end() ? nullptr : &found->second.verdict;
}

const CheckVerdict* GridRefiner::worst() const
{
    const CheckVerdict* result = nullptr;
    for (const auto& point : centres()) {
        const auto* item = verdict(point, CheckRole::centre);
        if (!item)
            continue;
        if (!result || (!item->passed && result->passed) ||
            (item->passed == result->passed && item->error > result->error))
            result = item;
    }
    return result;
}

// ---------------------------------------------------------------------------
// rounds
// ---------------------------------------------------------------------------
std::vector<std::pair<std::size_t, std::size_t>> GridRefiner::failing_cells() const
{
    std::vector<std::pair<std::size_t, std::size_t>> cells;
    for (std::size_t i = 0; i + 1 < index_1_.size(); ++i) {
        const double x = middle(index_1_[i], index_1_[i + 1]);
        const std::size_t columns = one_axis() ? 1 : index_2_.size() - 1;
        for (std::size_t j = 0; j < columns; ++j) {
            const GridPoint point{x, one_axis() ? 0.0 : middle(index_2_[j], index_2_[j + 1])};
            const auto* item = verdict(point, CheckRole::centre);
            if (item && !item->passed)
                cells.emplace_back(i, j);
        }
    }
    return cells;
}

bool GridRefiner::split()
{
    // each interval's claim: summed error and count of the cells that ask for it
    std::map<std::size_t, std::pair<double, int>> wanted_1;
    std::map<std::size_t, std::pair<double, int>> wanted_2;
    auto want = [](std::map<std::size_t, std::pair<double, int>>& wanted, std::size_t interval, double error) {
        wanted[interval].first += error;
        wanted[interval].second += 1;
    };
    auto fails = [&](const GridPoint& point) {
        const auto* item = verdict(point, CheckRole::edge);
        if (!item)
            throw TableError(fmt::format("the edge midpoint at {}, {} was not checked", point.first, point.second));
        return !item->passed;
    };
    for (const auto& [i, j] : failing_cells()) {
        const double error = verdict(centres()[i * (one_axis() ? 1 : index_2_.size() - 1) + j], CheckRole::centre)->error;
        if (one_axis()) {
            want(wanted_1, i, error);
            continue;
        }
        const double xm = middle(index_1_[i], index_1_[i + 1]);
        const double ym = middle(index_2_[j], index_2_[j + 1]);
        bool along_1 = fails({xm, index_2_[j]}) || fails({xm, index_2_[j + 1]});
        bool along_2 = fails({index_1_[i], ym}) || fails({index_1_[i + 1], ym});
        if (!along_1 && !along_2)
            along_1 = along_2 = true;
        if (along_1)
            want(wanted_1, i, error);
        if (along_2)
            want(wanted_2, j, error);
    }

    auto take = [&](const std::map<std::size_t, std::pair<double, int>>& wanted, std::vector<double>& axis) {
        std::vector<std::tuple<double, int, std::size_t>> order;
        for (const auto& [interval, claim] : wanted)
            order.emplace_back(-claim.first, -claim.second, interval);
        std::sort(order.begin(), order.end());
        const std::size_t room = limits_.points > axis.size() ? limits_.points - axis.size() : 0;
        std::set<std::size_t> chosen;
        for (std::size_t k = 0; k < order.size() && k < room; ++k)
            chosen.insert(std::get<2>(order[k]));
        for (auto interval = chosen.rbegin(); interval != chosen.rend(); ++interval)
            axis = with_midpoint(axis, *interval);
        return !chosen.empty();
    };
    const bool grew_1 = take(wanted_1, index_1_);
    const bool grew_2 = take(wanted_2, index_2_);
    return grew_1 || grew_2;
}

void GridRefiner::advance()
{
    if (done_)
        return;
    if (!unknown().empty() || !pending().empty())
        throw TableError("refinement advanced before every point was known and every check judged");

    if (!edge_phase_) {
        if (failing_cells().empty()) {
            done_ = true;
            passed_ = true;
            return;
        }
        if (round_ >= limits_.rounds) {
            done_ = true;
            stop_reason_ = fmt::format("it had made its {} rounds", round_);
            return;
        }
        // with every axis full, the edge midpoints could decide nothing
        if (index_1_.size() >= limits_.points && (one_axis() || index_2_.size() >= limits_.points)) {
            done_ = true;
            stop_reason_ = fmt::format("every axis had reached its limit of {} points", limits_.points);
            return;
        }
        if (!one_axis()) {
            edge_phase_ = true;
            return;
        }
    }

    if (!split()) {
        done_ = true;
        stop_reason_ = fmt::format("every axis that would gain a point had reached its limit of {} points",
                                   limits_.points);
        edge_phase_ = false;
        return;
    }
    ++round_;
    edge_phase_ = false;
}

}  // namespace nodelle
