// ---------------------------------------------------------------------------
// netlist.cpp  subcircuit cutting and port lists
// ---------------------------------------------------------------------------
#include "netlist/netlist.h"

#include <algorithm>
#include <cctype>
#include <sstream>

#include <fmt/format.h>

namespace nodelle {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::vector<std::string> words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> result;
    std::string word;
    while (stream >> word)
        result.push_back(word);
    return result;
}

// SPICE continuation lines start with '+'
std::vector<std::string> logical_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (!line.empty() && line[0] == '+' && !lines.empty())
            lines.back() += " " + line.substr(1);
        else
            lines.push_back(line);
    }
    return lines;
}

}  // namespace

std::string cut_subckt(const std::string& text, const std::string& cell, const std::string& file_name)
{
    const auto wanted = lower(cell);
    std::string result;
    bool inside = false;
    int found = 0;
    for (const auto& line : logical_lines(text)) {
        const auto fields = words(line);
        if (!inside && fields.size() >= 2 && lower(fields[0]) == ".subckt" && lower(fields[1]) == wanted) {
            inside = true;
            ++found;
        }
        if (inside) {
            result += line + "\n";
            if (!fields.empty() && lower(fields[0]) == ".ends") {
                inside = false;
            }
        }
    }
    if (found == 0)
        throw NetlistError(fmt::format("{}: no subcircuit {}", file_name, cell));
    if (found > 1)
        throw NetlistError(fmt::format("{}: subcircuit {} is defined {} times", file_name, cell, found));
    if (inside)
        throw NetlistError(fmt::format("{}: subcircuit {} has no .ends", file_name, cell));
    return result;
}

std::vector<std::string> subckt_ports(const std::string& text, const std::string& cell,
                                      const std::string& file_name)
{
    const auto block = cut_subckt(text, cell, file_name);
    const auto first = logical_lines(block).front();
    auto fields = words(first);
    std::vector<std::string> ports(fields.begin() + 2, fields.end());
    ports.erase(std::remove_if(ports.begin(), ports.end(),
                               [](const std::string& item) { return item.find('=') != std::string::npos; }),
                ports.end());
    if (ports.empty())
        throw NetlistError(fmt::format("{}: subcircuit {} has no ports", file_name, cell));
    return ports;
}

}  // namespace nodelle
