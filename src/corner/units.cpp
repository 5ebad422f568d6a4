// ---------------------------------------------------------------------------
// units.cpp  Liberty units in SI
// ---------------------------------------------------------------------------
#include "corner/units.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <stdexcept>

#include <fmt/format.h>

namespace nodelle {

double unit_scale(const std::string& text, const std::string& base)
{
    static const std::map<std::string, double> prefixes = {
        {"", 1.0}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}, {"k", 1e3}};

    std::string lower;
    for (char c : text)
        if (!std::isspace(static_cast<unsigned char>(c)))
            lower += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));

    std::size_t digits = 0;
    while (digits < lower.size() && (std::isdigit(static_cast<unsigned char>(lower[digits])) || lower[digits] == '.'))
        ++digits;
    const auto number_text = lower.substr(0, digits);
    auto unit = lower.substr(digits);
    if (unit.size() < base.size() || unit.compare(unit.size() - base.size(), base.size(), base) != 0)
        throw std::runtime_error(fmt::format("unit '{}' is not in {}", text, base));
    const auto prefix = unit.substr(0, unit.size() - base.size());
    auto found = prefixes.find(prefix);
    if (found == prefixes.end())
        throw std::runtime_error(fmt::format("unit '{}' has an unknown prefix", text));

    double number = 1.0;
    if (!number_text.empty()) {
        std::size_t used = 0;
        number = std::stod(number_text, &used);
        if (used != number_text.size() || !(number > 0.0))
            throw std::runtime_error(fmt::format("unit '{}' has a garbled number", text));
    }
    return number * found->second;
}

double seconds_per_time_unit(const Corner& corner) { return unit_scale(corner.time_unit, "s"); }

double farads_per_load_unit(const Corner& corner)
{
    if (!(corner.capacitive_load_scale > 0.0))
        throw std::runtime_error("capacitive_load_unit has no positive scale");
    return corner.capacitive_load_scale * unit_scale(corner.capacitive_load_name, "f");
}

}  // namespace nodelle
