// ---------------------------------------------------------------------------
// measure.h  parser for ngspice measurement output
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace nodelle {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One point's measurements, by name
using PointValues = std::map<std::string, double>;

// Reads the echo lines "point K name=value name=value ..." of an ngspice log.
// Every name in `expected` must appear exactly once for every point 0..points-1.
// A missing, duplicated, unknown or garbled value, a NaN, or a failed
// measurement is an error unless the name is listed in `may_fail`, in which
// case the point holds no entry for it.
std::vector<PointValues> parse_measurements(const std::string& log,
                                            const std::vector<std::string>& expected,
                                            std::size_t points,
                                            const std::vector<std::string>& may_fail = {});

// Lines of an ngspice log that must end a job: warnings and errors. The first
// "Circuit: " line, where ngspice echoes the deck title, is not scanned.
std::vector<std::string> log_faults(const std::string& log);

// As above, except the failure lines of measurements named in `may_fail`
std::vector<std::string> log_faults(const std::string& log,
                                    const std::vector<std::string>& may_fail);

}  // namespace nodelle
