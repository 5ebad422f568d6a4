// ---------------------------------------------------------------------------
// lef.cpp  cell area from the SIZE line of a LEF macro
// ---------------------------------------------------------------------------
#include <cmath>
#include <cstdlib>
#include <stdexcept>
#include <string>
#include <string_view>
#include <vector>

#include <fmt/format.h>

#include "corner/corner.h"

namespace nodelle {

namespace {

// whitespace separated words of one line, a '#' comment removed
void split_line(std::string_view line, std::vector<std::string_view>& words) {
    words.clear();
    auto hash = line.find('#');
    if (hash != std::string_view::npos) line = line.substr(0, hash);
    std::size_t i = 0;
    while (i < line.size()) {
        while (i < line.size() && (line[i] == ' ' || line[i] == '\t' || line[i] == '\r')) ++i;
        std::size_t start = i;
        while (i < line.size() && line[i] != ' ' && line[i] != '\t' && line[i] != '\r') ++i;
        if (i > start) words.push_back(line.substr(start, i - start));
    }
}

bool lef_number(std::string_view word, double& out) {
    std::string text(word);
    char* end = nullptr;
    out = std::strtod(text.c_str(), &end);
    return !text.empty() && end == text.c_str() + text.size() && std::isfinite(out);
}

}  // namespace

double lef_area(const std::string& lef_text, const std::string& cell, const std::string& file_name) {
    std::string_view text(lef_text);
    std::vector<std::string_view> words;
    bool inside = false;
    int macro_line = 0;
    int line_number = 0;
    std::size_t pos = 0;
    while (pos <= text.size()) {
        std::size_t end = text.find('\n', pos);
        if (end == std::string_view::npos) end = text.size();
        std::string_view line = text.substr(pos, end - pos);
        pos = end + 1;
        ++line_number;
        if (!inside) {
            // cheap filter before splitting
            if (line.find("MACRO") == std::string_view::npos) continue;
            split_line(line, words);
            if (words.size() >= 2 && words[0] == "MACRO" && words[1] == cell) {
                inside = true;
                macro_line = line_number;
            }
            continue;
        }
        split_line(line, words);
        if (words.empty()) continue;
        if (words[0] == "END" && words.size() >= 2 && words[1] == cell) {
            throw std::runtime_error(fmt::format("{}:{}: LEF macro {} (line {}) has no SIZE line", file_name,
                                                 line_number, cell, macro_line));
        }
        if (words[0] == "MACRO") break;  // next macro began without our END
        if (words[0] != "SIZE") continue;
        double width = 0.0;
        double height = 0.0;
        if (words.size() < 4 || words[2] != "BY" || !lef_number(words[1], width) ||
            !lef_number(words[3], height) || (words.size() > 4 && words[4] != ";")) {
            throw std::runtime_error(fmt::format("{}:{}: cannot read the SIZE line of LEF macro {}: '{}'",
                                                 file_name, line_number, cell, line));
        }
        if (width <= 0.0 || height <= 0.0) {
            throw std::runtime_error(fmt::format("{}:{}: LEF macro {} has a SIZE that is not positive",
                                                 file_name, line_number, cell));
        }
        // LEF sizes are multiples of 1/1000 um: the area is exact to 1e-6 um^2
        return std::round(width * height * 1e6) / 1e6;
    }
    if (inside) {
        throw std::runtime_error(fmt::format("{}: LEF macro {} (line {}) has no SIZE line before its end",
                                             file_name, cell, macro_line));
    }
    throw std::runtime_error(fmt::format("{}: no LEF macro {}", file_name, cell));
}

}  // namespace nodelle
