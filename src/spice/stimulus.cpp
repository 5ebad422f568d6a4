// ---------------------------------------------------------------------------
// stimulus.cpp  PWL sources with checked edges
// ---------------------------------------------------------------------------
#include "spice/stimulus.h"

#include <cmath>

#include <fmt/format.h>

namespace nodelle {

Pwl::Pwl(std::string pin, double initial_volts) : pin_(std::move(pin)), level_(initial_volts)
{
    points_.emplace_back(0.0, initial_volts);
}

void Pwl::add_edge(double start, const std::vector<std::pair<double, double>>& shape,
                   double from_volts, double to_volts)
{
    if (shape.size() < 2 || shape.front().first != 0.0)
        throw StimulusError(fmt::format("pin {}: an edge shape must start at time 0", pin_));
    if (std::fabs(from_volts - level_) > 1e-12)
        throw StimulusError(fmt::format("pin {}: edge at {} starts from {} V but the pin is at {} V",
                                        pin_, start, from_volts, level_));
    if (!(start > points_.back().first))
        throw StimulusError(fmt::format("pin {}: edge at {} s overlaps the edge that ends at {} s",
                                        pin_, start, points_.back().first));

    // shares are of the swing, so a falling shape runs from 1 to 0
    const double first_share = shape.front().second;
    const double span = shape.back().second - first_share;
    if (std::fabs(std::fabs(span) - 1.0) > 1e-9)
        throw StimulusError(fmt::format("pin {}: an edge shape must cover the whole swing", pin_));
    std::vector<std::pair<double, double>> added;
    for (const auto& [time, share] : shape) {
        const double progress = (share - first_share) / span;
        added.emplace_back(start + time, from_volts + progress * (to_volts - from_volts));
    }

    auto joined = points_;
    joined.insert(joined.end(), added.begin(), added.end());
    check_increasing(pin_, joined);

    points_ = std::move(joined);
    level_ = to_volts;
    end_ = points_.back().first;
}

std::string Pwl::alter_vector() const
{
    check_increasing(pin_, points_);
    std::string text = "[";
    for (const auto& [time, volts] : points_)
        text += " " + spice_number(time) + " " + spice_number(volts);
    return text + " ]";
}

std::string Pwl::source_text() const
{
    check_increasing(pin_, points_);
    std::string text = "pwl(";
    for (std::size_t i = 0; i < points_.size(); ++i)
        text += (i ? " " : "") + spice_number(points_[i].first) + " " + spice_number(points_[i].second);
    return text + ")";
}

void check_increasing(const std::string& pin, const std::vector<std::pair<double, double>>& points)
{
    for (std::size_t i = 1; i < points.size(); ++i) {
        // compare as printed, so two times that round to one value are refused too
        if (!(std::stod(spice_number(points[i].first)) > std::stod(spice_number(points[i - 1].first))))
            throw StimulusError(fmt::format("pin {}: PWL time {} does not increase past {}",
                                            pin, points[i].first, points[i - 1].first));
    }
}

std::string spice_number(double value)
{
    if (!std::isfinite(value))
        throw StimulusError("a stimulus value is not finite");
    return fmt::format("{:.9g}", value);
}

}  // namespace nodelle
