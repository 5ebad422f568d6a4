// ---------------------------------------------------------------------------
// deck.cpp  deck templates and the simulation setting
// ---------------------------------------------------------------------------
#include "spice/deck.h"

#include <fstream>
#include <set>
#include <sstream>

#include <fmt/format.h>

namespace nodelle {

std::string render(const std::string& template_text, const std::map<std::string, std::string>& values,
                   const std::string& template_name)
{
    std::string result;
    std::set<std::string> used;
    std::size_t position = 0;
    while (true) {
        const auto open = template_text.find("{{", position);
        if (open == std::string::npos) {
            result += template_text.substr(position);
            break;
        }
        const auto close = template_text.find("}}", open);
        if (close == std::string::npos)
            throw DeckError(fmt::format("{}: unclosed field at offset {}", template_name, open));
        const auto key = template_text.substr(open + 2, close - open - 2);
        auto found = values.find(key);
        if (found == values.end())
            throw DeckError(fmt::format("{}: no value for field {{{{{}}}}}", template_name, key));
        result += template_text.substr(position, open - position);
        result += found->second;
        used.insert(key);
        position = close + 2;
    }
    for (const auto& [key, value] : values) {
        (void)value;
        if (!used.count(key))
            throw DeckError(fmt::format("{}: the template has no field {{{{{}}}}}", template_name, key));
    }
    if (result.empty() || result[0] != '*')
        throw DeckError(fmt::format("{}: a deck must start with a title line", template_name));
    return result;
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw DeckError(fmt::format("cannot read {}", path));
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

}  // namespace nodelle
