// ---------------------------------------------------------------------------
// stimulus.h  PWL sources with checked edges
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace nodelle {

class StimulusError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One pin's piecewise-linear waveform. Edges must follow each other without
// overlap, because ngspice accepts non-increasing PWL times with a warning
// and then simulates another waveform.
class Pwl {
public:
    Pwl(std::string pin, double initial_volts);

    // shape: (time, share of swing) pairs from input_edge, starting at time 0;
    // a falling shape runs from share 1 to 0
    void add_edge(double start, const std::vector<std::pair<double, double>>& shape,
                  double from_volts, double to_volts);

    const std::string& pin() const { return pin_; }
    double level() const { return level_; }
    double end_of_last_edge() const { return end_; }
    const std::vector<std::pair<double, double>>& points() const { return points_; }

    // "[ t v t v ... ]" for alter, with every time strictly increasing
    std::string alter_vector() const;
    // "pwl(t v ...)" for the source line
    std::string source_text() const;

private:
    std::string pin_;
    double level_;
    double end_ = 0.0;
    std::vector<std::pair<double, double>> points_;
};

// Refuses any list of points whose times do not strictly increase
void check_increasing(const std::string& pin, const std::vector<std::pair<double, double>>& points);

std::string spice_number(double value);

}  // namespace nodelle
