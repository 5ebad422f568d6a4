// ---------------------------------------------------------------------------
// measure.cpp  parser for ngspice measurement output
// ---------------------------------------------------------------------------
#include "spice/measure.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <optional>
#include <set>
#include <sstream>

#include <fmt/format.h>

namespace nodelle {

namespace {

// ---------------------------------------------------------------------------
// text helpers
// ---------------------------------------------------------------------------
std::vector<std::string> split_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::vector<std::string> words(const std::string& text)
{
    std::vector<std::string> result;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word) result.push_back(word);
    return result;
}

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.compare(0, prefix.size(), prefix) == 0;
}

bool all_digits(const std::string& text)
{
    return !text.empty() &&
           std::all_of(text.begin(), text.end(), [](unsigned char c) { return std::isdigit(c); });
}

// ---------------------------------------------------------------------------
// measurement failure lines
// ---------------------------------------------------------------------------
// Recognises the three lines ngspice prints for a measurement that failed:
//   Error: measure  NAME  trig(TARG) : out of interval
//   Error: &NAME: no such variable.
//    meas tran NAME ... failed!
// ngspice lowercases the name in these lines while the echo keeps the deck's
// spelling, so the name is returned in lower case.
std::optional<std::string> failed_measure(const std::string& line)
{
    const std::string text = lower(line);
    const std::vector<std::string> tokens = words(text);
    if (tokens.size() >= 3 && tokens[0] == "error:" && tokens[1] == "measure") return tokens[2];
    if (tokens.size() >= 2 && tokens[0] == "error:" && starts_with(tokens[1], "&")) {
        const auto ampersand = text.find('&');
        const auto colon = text.find(':', ampersand);
        if (colon != std::string::npos && colon > ampersand + 1 &&
            text.find("no such variable", colon) != std::string::npos)
            return text.substr(ampersand + 1, colon - ampersand - 1);
    }
    if (tokens.size() >= 4 && (tokens[0] == "meas" || tokens[0] == "measure") &&
        (tokens.back() == "failed!" || tokens.back() == "failed"))
        return tokens[2];
    return std::nullopt;
}

bool is_fault(const std::string& line)
{
    static const char* const markers[] = {
        "warning",
        "error",
        "doanalyses",
        "simulation(s) aborted",
        "timestep too small",
        "no such command",
        "failed",
        "singular matrix",
        "iteration limit",
    };
    const std::string text = lower(line);
    return std::any_of(std::begin(markers), std::end(markers),
                       [&](const char* marker) { return text.find(marker) != std::string::npos; });
}

// ---------------------------------------------------------------------------
// values
// ---------------------------------------------------------------------------
std::optional<double> finite_number(const std::string& text)
{
    // Only plain decimals pass, because strtod alone also takes nan, inf and hex.
    std::size_t at = 0;
    auto digits = [&] {
        const std::size_t begin = at;
        while (at < text.size() && std::isdigit(static_cast<unsigned char>(text[at]))) ++at;
        return at - begin;
    };
    if (at < text.size() && (text[at] == '+' || text[at] == '-')) ++at;
    std::size_t mantissa = digits();
    if (at < text.size() && text[at] == '.') {
        ++at;
        mantissa += digits();
    }
    if (mantissa == 0) return std::nullopt;
    if (at < text.size() && (text[at] == 'e' || text[at] == 'E')) {
        ++at;
        if (at < text.size() && (text[at] == '+' || text[at] == '-')) ++at;
        if (digits() == 0) return std::nullopt;
    }
    if (at != text.size()) return std::nullopt;

    const double value = std::strtod(text.c_str(), nullptr);
    if (!std::isfinite(value)) return std::nullopt;
    return value;
}

[[noreturn]] void reject(const std::string& point, const std::string& name,
                         const std::string& what, const std::string& line)
{
    std::string message = "point " + point;
    if (!name.empty()) message += ", measurement " + name;
    message += ": " + what;
    if (!line.empty()) message += " in line: " + line;
    throw MeasureError(message);
}

struct Failure {
    std::string name;
    std::string line;
    std::optional<std::size_t> next_point;   // index of the point line that follows
    bool reported = false;
};

}  // namespace

// ---------------------------------------------------------------------------
// parse_measurements
// ---------------------------------------------------------------------------
std::vector<PointValues> parse_measurements(const std::string& log,
                                            const std::vector<std::string>& expected,
                                            std::size_t points,
                                            const std::vector<std::string>& may_fail)
{
    // argument checks
    const std::set<std::string> expected_set(expected.begin(), expected.end());
    if (expected_set.size() != expected.size())
        throw MeasureError("expected measurement names are not unique");
    for (const auto& name : expected) {
        if (name.empty() || name.find_first_of("= \t") != std::string::npos)
            throw MeasureError(fmt::format("expected measurement name '{}' is not a plain word", name));
    }
    std::set<std::string> may_fail_lower;
    for (const auto& name : may_fail) {
        if (!expected_set.count(name))
            throw MeasureError(fmt::format("may_fail name '{}' is not an expected measurement", name));
        may_fail_lower.insert(lower(name));
    }

    // failure lines, each tied to the point line that follows it
    const std::vector<std::string> lines = split_lines(log);
    std::vector<Failure> failures;
    std::size_t pending = 0;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        if (auto name = failed_measure(lines[i])) {
            failures.push_back({*name, lines[i], std::nullopt, false});
        } else if (starts_with(lines[i], "point ")) {
            for (; pending < failures.size(); ++pending) failures[pending].next_point = i;
        }
    }

    // point lines
    std::vector<PointValues> values(points);
    std::vector<bool> seen(points, false);
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const std::string& line = lines[i];
        if (!starts_with(line, "point ")) continue;

        std::istringstream stream(line.substr(6));
        std::string index_text;
        stream >> index_text;
        if (!all_digits(index_text)) reject(index_text, "", "point index is not a number", line);
        if (index_text.size() > 9 || std::stoul(index_text) >= points) {
            const std::string range = points == 0 ? std::string("is given but no points are expected")
                                                  : fmt::format("is out of range 0..{}", points - 1);
            reject(index_text, "", "point index " + range, line);
        }
        const std::size_t point = std::stoul(index_text);
        if (seen[point]) reject(index_text, "", "duplicated point line", line);
        seen[point] = true;

        std::set<std::string> named;
        std::string token;
        while (stream >> token) {
            const auto equals = token.find('=');
            if (equals == std::string::npos || equals == 0)
                reject(index_text, "", fmt::format("garbled entry '{}'", token), line);
            const std::string name  = token.substr(0, equals);
            const std::string value = token.substr(equals + 1);
            if (!expected_set.count(name)) reject(index_text, name, "unknown measurement", line);
            if (!named.insert(name).second) reject(index_text, name, "duplicated measurement", line);

            if (value.empty()) {
                // Prefer the failure line just before this point line. stderr is
                // unbuffered and stdout is not, so the line can also land earlier.
                const std::string key = lower(name);
                const Failure* cause = nullptr;
                for (auto& failure : failures) {
                    if (failure.name != key) continue;
                    if (failure.next_point == i) failure.reported = true;
                    if (!cause || (failure.next_point == i && cause->next_point != i)) cause = &failure;
                }
                if (!cause) reject(index_text, name, "empty value", line);
                if (may_fail_lower.count(key)) continue;
                reject(index_text, name, fmt::format("measurement failed ({})", cause->line), line);
            }

            const auto number = finite_number(value);
            if (!number) reject(index_text, name, fmt::format("value '{}' is not a finite number", value), line);
            values[point][name] = *number;
        }

        for (const auto& name : expected) {
            if (!named.count(name)) reject(index_text, name, "measurement missing", line);
        }
    }

    // failures not seen through an empty value
    for (const auto& failure : failures) {
        if (failure.reported || may_fail_lower.count(failure.name)) continue;
        const std::string point = failure.next_point
            ? lines[*failure.next_point].substr(6, lines[*failure.next_point].find(' ', 6) - 6)
            : std::string("after the last");
        reject(point, failure.name, "measurement failed", failure.line);
    }

    // missing points
    for (std::size_t point = 0; point < points; ++point) {
        if (!seen[point]) reject(std::to_string(point), "", "point line missing", "");
    }
    return values;
}

// ---------------------------------------------------------------------------
// log_faults
// ---------------------------------------------------------------------------
std::vector<std::string> log_faults(const std::string& log)
{
    return log_faults(log, {});
}

std::vector<std::string> log_faults(const std::string& log, const std::vector<std::string>& may_fail)
{
    std::set<std::string> excused;
    for (const auto& name : may_fail) excused.insert(lower(name));

    // ngspice echoes the deck title once as "Circuit: TITLE", and a title may
    // hold any word, so that first echo is not scanned
    bool title_seen = false;
    std::vector<std::string> faults;
    for (const auto& line : split_lines(log)) {
        if (!title_seen && starts_with(line, "Circuit: ")) {
            title_seen = true;
            continue;
        }
        if (!is_fault(line)) continue;
        const auto name = failed_measure(line);
        if (name && excused.count(*name)) continue;
        faults.push_back(line);
    }
    return faults;
}

}  // namespace nodelle
