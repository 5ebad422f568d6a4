// ---------------------------------------------------------------------------
// liberty.h  Liberty syntax tree, reader and printer
// ---------------------------------------------------------------------------
#pragma once

#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace nodelle::liberty {

// A value as written: quoted strings keep their quotes when printed again
struct Value {
    std::string text;
    bool quoted = false;
};

struct Group;

// Simple attribute (name : value ;) or complex attribute (name (v, v) ;)
struct Attribute {
    std::string name;
    bool complex = false;
    std::vector<Value> values;
    int line = 0;
};

struct Statement {
    bool is_group = false;
    Attribute attribute;
    std::shared_ptr<Group> group;
};

struct Group {
    std::string type;
    std::vector<Value> args;
    std::vector<Statement> body;
    int line = 0;

    // lookups
    const Attribute* find(const std::string& name) const;
    std::vector<const Group*> groups(const std::string& type) const;
    std::string arg(std::size_t index = 0) const;

    // building
    Attribute& add_simple(const std::string& name, const std::string& value, bool quoted = false);
    Attribute& add_complex(const std::string& name, const std::vector<Value>& values);
    Group& add_group(const std::string& type, const std::vector<Value>& args);
};

class ParseError : public std::runtime_error {
public:
    ParseError(const std::string& file, int line, const std::string& what);
    int line;
};

struct ParseOptions {
    // drop every values attribute inside a cell group while reading
    bool drop_cell_values = false;
};

Group parse(const std::string& text, const std::string& file_name,
            const ParseOptions& options = {});
Group parse_file(const std::string& path, const ParseOptions& options = {});

std::string print(const Group& group);

// structural equality: types, arguments, names, values and quote flags, in
// order; line numbers are not compared
bool same_values(const std::vector<Value>& a, const std::vector<Value>& b);
bool same_content(const Attribute& a, const Attribute& b);
bool same_content(const Group& a, const Group& b);

// numbers in Liberty
double to_number(const Value& value, const std::string& context);
std::vector<double> to_numbers(const Value& value, const std::string& context);
std::string format_number(double value);
std::string format_list(const std::vector<double>& values);

}  // namespace nodelle::liberty
