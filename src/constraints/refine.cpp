// ---------------------------------------------------------------------------
// refine.cpp  grid refinement of one constraint table
// ---------------------------------------------------------------------------
#include "constraints/refine.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <tuple>

#include <fmt/format.h>

#include "characterise/table.h"
#include "constraints/search.h"

namespace nodelle::constraints {

namespace {

double middle(double a, double b) { return 0.5 * (a + b); }

void check_axis(const std::vector<double>& axis, const char* name)
{
    for (std::size_t k = 1; k < axis.size(); ++k)
        if (!(axis[k] > axis[k - 1]))
            throw SearchError(fmt::format("the {} index does not increase at point {}", name, k));
}

std::size_t interval_of(const std::vector<double>& axis, double value)
{
    if (value < axis.front() || value > axis.back())
        throw SearchError(fmt::format("{} lies outside the index {} .. {}", value, axis.front(), axis.back()));
    std::size_t k = 0;
    while (k + 2 < axis.size() && value > axis[k + 1])
        ++k;
    return k;
}

}  // namespace

double interpolate(const std::vector<double>& related, const std::vector<double>& constrained,
                   const std::vector<std::vector<double>>& values, double at_related, double at_constrained)
{
    if (related.size() < 2 || values.size() != related.size())
        throw SearchError("an interpolated table needs two related points and a row for each");
    const auto i = interval_of(related, at_related);
    const double u = (at_related - related[i]) / (related[i + 1] - related[i]);
    if (constrained.empty()) {
        if (values[i].size() != 1 || values[i + 1].size() != 1)
            throw SearchError("a one-axis table has one value a point");
        return (1 - u) * values[i][0] + u * values[i + 1][0];
    }
    Table table{related, constrained, values};
    return bilinear(table, at_related, at_constrained);
}

TableRefiner::TableRefiner(std::vector<double> related, std::vector<double> constrained, double bound, int rounds,
                           std::size_t points)
    : related_(std::move(related)), constrained_(std::move(constrained)), bound_(bound), round_limit_(rounds),
      point_limit_(points)
{
    if (related_.size() < 2 || constrained_.size() == 1)
        throw SearchError("a refined table needs two points on each of its axes");
    if (related_.size() > point_limit_ || constrained_.size() > point_limit_)
        throw SearchError(fmt::format("a kit grid already has more than {} points an axis", point_limit_));
    check_axis(related_, "related");
    check_axis(constrained_, "constrained");
    if (!(bound_ > 0.0))
        throw SearchError("the refinement bound must be positive");
}

std::vector<TablePoint> TableRefiner::grid_points() const
{
    std::vector<TablePoint> points;
    for (double x : related_) {
        if (one_axis())
            points.emplace_back(x, 0.0);
        for (double y : constrained_)
            points.emplace_back(x, y);
    }
    return points;
}

std::vector<TablePoint> TableRefiner::centre_points() const
{
    std::vector<TablePoint> points;
    for (std::size_t i = 0; i + 1 < related_.size(); ++i) {
        const double x = middle(related_[i], related_[i + 1]);
        if (one_axis())
            points.emplace_back(x, 0.0);
        for (std::size_t j = 0; j + 1 < constrained_.size(); ++j)
            points.emplace_back(x, middle(constrained_[j], constrained_[j + 1]));
    }
    return points;
}

std::vector<TablePoint> TableRefiner::edge_points() const
{
    std::vector<TablePoint> points;
    for (const auto& [cell, error] : missing_) {
        (void)error;
        const auto [i, j] = cell;
        const double xm = middle(related_[i], related_[i + 1]);
        const double ym = middle(constrained_[j], constrained_[j + 1]);
        points.emplace_back(xm, constrained_[j]);
        points.emplace_back(xm, constrained_[j + 1]);
        points.emplace_back(related_[i], ym);
        points.emplace_back(related_[i + 1], ym);
    }
    return points;
}

std::vector<std::pair<TablePoint, PointRole>> TableRefiner::needed() const
{
    std::vector<std::pair<TablePoint, PointRole>> result;
    if (done_)
        return result;
    auto add = [&](const std::vector<TablePoint>& points, PointRole role) {
        for (const auto& point : points) {
            if (known_.count(point))
                continue;
            bool listed = false;
            for (const auto& item : result)
                listed |= item.first == point;
            if (!listed)
                result.emplace_back(point, role);
        }
    };
    if (phase_ == Phase::grid) {
        add(grid_points(), PointRole::grid);
        add(centre_points(), PointRole::centre);
    } else {
        add(edge_points(), PointRole::edge);
    }
    return result;
}

void TableRefiner::supply(const TablePoint& point, const TableValues& values)
{
    if (!std::isfinite(values.pass_fail) || !std::isfinite(values.pushout))
        throw SearchError(fmt::format("the point at {} ns, {} ns has no finite value", point.first, point.second));
    known_[point] = values;
}

const TableValues& TableRefiner::at(const TablePoint& point) const
{
    auto found = known_.find(point);
    if (found == known_.end())
        throw SearchError(fmt::format("the point at {} ns, {} ns was not searched", point.first, point.second));
    return found->second;
}

std::vector<std::vector<double>> TableRefiner::grid(bool pushout) const
{
    std::vector<std::vector<double>> values;
    for (double x : related_) {
        values.emplace_back();
        if (one_axis())
            values.back().push_back(pushout ? at({x, 0.0}).pushout : at({x, 0.0}).pass_fail);
        for (double y : constrained_)
            values.back().push_back(pushout ? at({x, y}).pushout : at({x, y}).pass_fail);
    }
    return values;
}

std::vector<TableRefiner::Centre> TableRefiner::centres() const
{
    const auto pass_fail = grid(false);
    const auto pushout = grid(true);
    std::vector<Centre> result;
    for (const auto& point : centre_points())
        result.push_back({point, at(point),
                          {interpolate(related_, constrained_, pass_fail, point.first, point.second),
                           interpolate(related_, constrained_, pushout, point.first, point.second)}});
    return result;
}

void TableRefiner::check_centres()
{
    missing_.clear();
    worst_error_ = 0.0;
    worst_where_.clear();
    const auto all = centres();
    std::size_t index = 0;
    for (std::size_t i = 0; i + 1 < related_.size(); ++i) {
        const std::size_t columns = one_axis() ? 1 : constrained_.size() - 1;
        for (std::size_t j = 0; j < columns; ++j, ++index) {
            const auto& centre = all[index];
            double larger = 0.0;
            for (const auto& [column, searched, interpolated] :
                 {std::tuple<const char*, double, double>{"pass-fail", centre.searched.pass_fail,
                                                          centre.interpolated.pass_fail},
                  {"pushout", centre.searched.pushout, centre.interpolated.pushout}}) {
                const double error = searched - interpolated;
                larger = std::max(larger, std::fabs(error));
                if (std::fabs(error) > std::fabs(worst_error_)) {
                    worst_error_ = error;
                    worst_where_ = one_axis()
                                       ? fmt::format("{} at {:.4g} ns: searched {:.4f} ns, linear {:.4f} ns",
                                                     column, centre.point.first, searched, interpolated)
                                       : fmt::format("{} at related {:.4g} ns, constrained {:.4g} ns: searched "
                                                     "{:.4f} ns, bilinear {:.4f} ns",
                                                     column, centre.point.first, centre.point.second, searched,
                                                     interpolated);
                }
            }
            // an error exactly at the bound passes; decimals read back from the deck can sit an ulp over it
            if (larger > bound_ * (1.0 + 1e-9))
                missing_.push_back({{i, j}, larger});
        }
    }
}

bool TableRefiner::split()
{
    // intervals that each axis would gain, with the summed error of the
    // cells that ask for them, so that a split serving several cells goes first
    std::map<std::size_t, double> wanted_related;
    std::map<std::size_t, double> wanted_constrained;
    auto want = [](std::map<std::size_t, double>& wanted, std::size_t interval, double error) {
        wanted[interval] += error;
    };
    for (const auto& [cell, error] : missing_) {
        const auto [i, j] = cell;
        if (one_axis()) {
            want(wanted_related, i, error);
            continue;
        }
        const double xm = middle(related_[i], related_[i + 1]);
        const double ym = middle(constrained_[j], constrained_[j + 1]);
        bool along_related = false;
        bool along_constrained = false;
        for (const bool pushout : {false, true}) {
            auto value = [&](double x, double y) { return pushout ? at({x, y}).pushout : at({x, y}).pass_fail; };
            for (double y : {constrained_[j], constrained_[j + 1]})
                along_related |= std::fabs(value(xm, y) - middle(value(related_[i], y), value(related_[i + 1], y))) >
                                 bound_ * (1.0 + 1e-9);
            for (double x : {related_[i], related_[i + 1]})
                along_constrained |=
                    std::fabs(value(x, ym) - middle(value(x, constrained_[j]), value(x, constrained_[j + 1]))) >
                    bound_ * (1.0 + 1e-9);
        }
        if (!along_related && !along_constrained)
            along_related = along_constrained = true;
        if (along_related)
            want(wanted_related, i, error);
        if (along_constrained)
            want(wanted_constrained, j, error);
    }

    // the largest errors first, up to each axis's limit
    auto take = [&](const std::map<std::size_t, double>& wanted, std::vector<double>& axis) {
        std::vector<std::pair<double, std::size_t>> order;
        for (const auto& [interval, error] : wanted)
            order.emplace_back(-error, interval);
        std::sort(order.begin(), order.end());
        const std::size_t room = point_limit_ > axis.size() ? point_limit_ - axis.size() : 0;
        std::set<std::size_t> chosen;
        for (std::size_t k = 0; k < order.size() && k < room; ++k)
            chosen.insert(order[k].second);
        for (auto interval = chosen.rbegin(); interval != chosen.rend(); ++interval)
            axis = with_midpoint(axis, *interval);
        return !chosen.empty();
    };
    const bool grew_related = take(wanted_related, related_);
    const bool grew_constrained = take(wanted_constrained, constrained_);
    return grew_related || grew_constrained;
}

void TableRefiner::advance()
{
    if (done_)
        return;
    if (!needed().empty())
        throw SearchError("refinement advanced before every point was searched");

    if (phase_ == Phase::grid) {
        check_centres();
        if (missing_.empty()) {
            done_ = true;
            passed_ = true;
            return;
        }
        if (round_ >= round_limit_) {
            done_ = true;
            stop_reason_ = fmt::format("it had made its {} rounds", round_);
            return;
        }
        // with every axis full, the edge midpoints could decide nothing
        if (related_.size() >= point_limit_ && (one_axis() || constrained_.size() >= point_limit_)) {
            done_ = true;
            stop_reason_ = fmt::format("every axis had reached its limit of {} points", point_limit_);
            return;
        }
        if (!one_axis()) {
            phase_ = Phase::edges;
            return;
        }
    }

    if (!split()) {
        done_ = true;
        stop_reason_ = fmt::format("every axis that would gain a point had reached its limit of {} points", point_limit_);
        return;
    }
    ++round_;
    phase_ = Phase::grid;
}

}  // namespace nodelle::constraints
