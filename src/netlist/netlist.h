// ---------------------------------------------------------------------------
// netlist.h  subcircuit cutting and port lists
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace nodelle {

class NetlistError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// The .subckt ... .ends block of one cell, with continuation lines joined
std::string cut_subckt(const std::string& text, const std::string& cell, const std::string& file_name);

std::vector<std::string> subckt_ports(const std::string& text, const std::string& cell,
                                      const std::string& file_name);

}  // namespace nodelle
