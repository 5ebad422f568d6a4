// ---------------------------------------------------------------------------
// merge.cpp  merge whole Liberty libraries into one
// ---------------------------------------------------------------------------
#include "liberty/merge.h"

#include <map>
#include <memory>
#include <stdexcept>

#include <fmt/format.h>

namespace nodelle::liberty {

namespace {

bool is_cell(const Statement& s) { return s.is_group && s.group && s.group->type == "cell"; }
bool is_template(const Statement& s) {
    return s.is_group && s.group && s.group->type == "lu_table_template";
}

std::string args_text(const std::vector<Value>& args) {
    std::string out;
    for (std::size_t i = 0; i < args.size(); ++i) {
        if (i) out += ", ";
        out += args[i].text;
    }
    return out;
}

// A header statement's key: its name (group: type and arguments) and, for a
// name that repeats, its occurrence number
std::string describe_statement(const Statement& s) {
    if (s.is_group) return fmt::format("group {} ({})", s.group->type, args_text(s.group->args));
    return fmt::format("attribute '{}'", s.attribute.name);
}

std::string value_text(const Value& v) { return v.quoted ? "\"" + v.text + "\"" : v.text; }

std::string statement_text(const Statement& s) {
    if (s.is_group) return print(*s.group);
    const Attribute& a = s.attribute;
    if (!a.complex) return a.values.empty() ? std::string() : value_text(a.values.front());
    std::string out = "(";
    for (std::size_t i = 0; i < a.values.size(); ++i) {
        if (i) out += ", ";
        out += value_text(a.values[i]);
    }
    return out + ")";
}

std::shared_ptr<Group> deep_copy(const Group& g) {
    auto copy = std::make_shared<Group>();
    copy->type = g.type;
    copy->args = g.args;
    copy->line = g.line;
    copy->body.reserve(g.body.size());
    for (const auto& s : g.body) {
        Statement c;
        c.is_group = s.is_group;
        c.attribute = s.attribute;
        if (s.group) c.group = deep_copy(*s.group);
        copy->body.push_back(std::move(c));
    }
    return copy;
}

bool same_statement(const Statement& a, const Statement& b) {
    if (a.is_group != b.is_group) return false;
    if (a.is_group) return same_content(*a.group, *b.group);
    return same_content(a.attribute, b.attribute);
}

struct Header {
    std::vector<std::string> order;                 // keys in order
    std::map<std::string, const Statement*> by_key;
};

Header header_of(const Group& library) {
    Header header;
    std::map<std::string, int> seen;
    for (const auto& s : library.body) {
        if (is_cell(s) || is_template(s)) continue;
        if (s.is_group && !s.group) continue;
        std::string base = s.is_group ? "group " + s.group->type + " (" + args_text(s.group->args) + ")"
                                      : "attribute " + s.attribute.name;
        int n = ++seen[base];
        std::string key = n == 1 ? base : fmt::format("{} #{}", base, n);
        header.order.push_back(key);
        header.by_key[key] = &s;
    }
    return header;
}

std::string key_label(const std::string& key, const Statement& s) {
    auto hash = key.rfind(" #");
    std::string label = describe_statement(s);
    if (hash != std::string::npos) label += fmt::format(" (occurrence {})", key.substr(hash + 2));
    return label;
}

}  // namespace

Group merge_libraries(const std::vector<Group>& libraries, const std::string& library_name,
                      const std::vector<std::string>& sources) {
    if (libraries.empty()) throw std::runtime_error("merge_libraries: no library to merge");
    if (!sources.empty() && sources.size() != libraries.size()) {
        throw std::runtime_error("merge_libraries: the number of source names differs from the libraries");
    }
    auto source = [&](std::size_t i) {
        if (!sources.empty()) return sources[i];
        return fmt::format("input {} (library {})", i + 1, libraries[i].arg(0));
    };

    // header equality, every input against the first
    std::vector<Header> headers;
    headers.reserve(libraries.size());
    for (const auto& library : libraries) headers.push_back(header_of(library));
    const Header& first = headers.front();
    for (std::size_t i = 1; i < libraries.size(); ++i) {
        const Header& other = headers[i];
        for (const auto& key : first.order) {
            const Statement& a = *first.by_key.at(key);
            auto found = other.by_key.find(key);
            if (found == other.by_key.end()) {
                throw std::runtime_error(fmt::format(
                    "cannot merge libraries: header {} is in {} ({}) but not in {}", key_label(key, a),
                    source(0), statement_text(a), source(i)));
            }
            const Statement& b = *found->second;
            if (!same_statement(a, b)) {
                throw std::runtime_error(fmt::format(
                    "cannot merge libraries: header {} differs: {} has {} but {} has {}", key_label(key, a),
                    source(0), statement_text(a), source(i), statement_text(b)));
            }
        }
        for (const auto& key : other.order) {
            if (!first.by_key.count(key)) {
                const Statement& b = *other.by_key.at(key);
                throw std::runtime_error(fmt::format(
                    "cannot merge libraries: header {} is in {} ({}) but not in {}", key_label(key, b),
                    source(i), statement_text(b), source(0)));
            }
        }
    }

    // templates united by name
    std::vector<const Group*> templates;
    std::map<std::string, std::size_t> template_source;
    std::map<std::string, const Group*> template_by_name;
    for (std::size_t i = 0; i < libraries.size(); ++i) {
        for (const auto& s : libraries[i].body) {
            if (!is_template(s)) continue;
            const Group& t = *s.group;
            std::string name = t.arg(0);
            auto found = template_by_name.find(name);
            if (found == template_by_name.end()) {
                template_by_name[name] = &t;
                template_source[name] = i;
                templates.push_back(&t);
            } else if (!same_content(*found->second, t)) {
                throw std::runtime_error(fmt::format(
                    "cannot merge libraries: lu_table_template {} differs between {} and {}:\n{}---\n{}", name,
                    source(template_source[name]), source(i), print(*found->second), print(t)));
            }
        }
    }

    // cells in input order
    std::vector<const Statement*> cells;
    std::map<std::string, std::size_t> cell_source;
    for (std::size_t i = 0; i < libraries.size(); ++i) {
        for (const auto& s : libraries[i].body) {
            if (!is_cell(s)) continue;
            std::string name = s.group->arg(0);
            auto [it, inserted] = cell_source.emplace(name, i);
            if (!inserted) {
                throw std::runtime_error(fmt::format("cannot merge libraries: cell {} is in both {} and {}", name,
                                                     source(it->second), source(i)));
            }
            cells.push_back(&s);
        }
    }

    Group result;
    result.type = libraries.front().type.empty() ? "library" : libraries.front().type;
    result.args.push_back(Value{library_name, true});
    bool templates_placed = false;
    auto place_templates = [&] {
        for (const Group* t : templates) {
            Statement s;
            s.is_group = true;
            s.group = deep_copy(*t);
            result.body.push_back(std::move(s));
        }
        templates_placed = true;
    };
    for (const auto& s : libraries.front().body) {
        if (is_cell(s)) continue;
        if (is_template(s)) {
            if (!templates_placed) place_templates();
            continue;
        }
        if (s.is_group && !s.group) continue;
        Statement copy = s;
        if (copy.is_group) copy.group = deep_copy(*s.group);
        result.body.push_back(std::move(copy));
    }
    if (!templates_placed) place_templates();
    for (const Statement* s : cells) {
        Statement copy;
        copy.is_group = true;
        copy.group = deep_copy(*s->group);
        result.body.push_back(std::move(copy));
    }
    return result;
}

Group merge_libraries(const std::vector<Group>& libraries, const std::string& library_name) {
    return merge_libraries(libraries, library_name, {});
}

}  // namespace nodelle::liberty
