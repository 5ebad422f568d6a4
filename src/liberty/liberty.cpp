// ---------------------------------------------------------------------------
// liberty.cpp  Liberty syntax tree, reader and printer
// ---------------------------------------------------------------------------
#include "liberty/liberty.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <cstring>
#include <fstream>
#include <sstream>
#include <string_view>

#include <fmt/format.h>

namespace nodelle::liberty {

// ---------------------------------------------------------------------------
// Group lookups and building
// ---------------------------------------------------------------------------

const Attribute* Group::find(const std::string& name) const {
    for (const auto& statement : body) {
        if (!statement.is_group && statement.attribute.name == name) return &statement.attribute;
    }
    return nullptr;
}

std::vector<const Group*> Group::groups(const std::string& group_type) const {
    std::vector<const Group*> found;
    for (const auto& statement : body) {
        if (statement.is_group && statement.group && statement.group->type == group_type) {
            found.push_back(statement.group.get());
        }
    }
    return found;
}

std::string Group::arg(std::size_t index) const {
    return index < args.size() ? args[index].text : std::string();
}

Attribute& Group::add_simple(const std::string& name, const std::string& value, bool quoted) {
    Statement statement;
    statement.attribute.name = name;
    statement.attribute.complex = false;
    statement.attribute.values.push_back(Value{value, quoted});
    body.push_back(std::move(statement));
    return body.back().attribute;
}

Attribute& Group::add_complex(const std::string& name, const std::vector<Value>& values) {
    Statement statement;
    statement.attribute.name = name;
    statement.attribute.complex = true;
    statement.attribute.values = values;
    body.push_back(std::move(statement));
    return body.back().attribute;
}

Group& Group::add_group(const std::string& group_type, const std::vector<Value>& group_args) {
    Statement statement;
    statement.is_group = true;
    statement.group = std::make_shared<Group>();
    statement.group->type = group_type;
    statement.group->args = group_args;
    body.push_back(std::move(statement));
    return *body.back().group;
}

// ---------------------------------------------------------------------------
// Comparison (ignores line numbers)
// ---------------------------------------------------------------------------

bool same_values(const std::vector<Value>& a, const std::vector<Value>& b) {
    if (a.size() != b.size()) return false;
    for (std::size_t i = 0; i < a.size(); ++i) {
        if (a[i].text != b[i].text || a[i].quoted != b[i].quoted) return false;
    }
    return true;
}

bool same_content(const Attribute& a, const Attribute& b) {
    return a.name == b.name && a.complex == b.complex && same_values(a.values, b.values);
}

bool same_content(const Group& a, const Group& b) {
    if (a.type != b.type || !same_values(a.args, b.args) || a.body.size() != b.body.size()) {
        return false;
    }
    for (std::size_t i = 0; i < a.body.size(); ++i) {
        const Statement& x = a.body[i];
        const Statement& y = b.body[i];
        if (x.is_group != y.is_group) return false;
        if (x.is_group) {
            if (!x.group || !y.group) {
                if (x.group || y.group) return false;
                continue;
            }
            if (!same_content(*x.group, *y.group)) return false;
        } else if (!same_content(x.attribute, y.attribute)) {
            return false;
        }
    }
    return true;
}

// ---------------------------------------------------------------------------
// ParseError
// ---------------------------------------------------------------------------

ParseError::ParseError(const std::string& file, int line_number, const std::string& what)
    : std::runtime_error(fmt::format("{}:{}: {}", file, line_number, what)), line(line_number) {}

// ---------------------------------------------------------------------------
// Lexer
// ---------------------------------------------------------------------------

namespace {

enum class Kind { Word, String, LParen, RParen, LBrace, RBrace, Colon, Semicolon, Comma, End };

struct Token {
    Kind kind = Kind::End;
    std::string_view text;   // Word, String (content without quotes)
    std::string owned;       // String content when a continuation had to be removed
    int line = 0;

    std::string_view value() const { return owned.empty() ? text : std::string_view(owned); }
};

const char* kind_name(Kind kind) {
    switch (kind) {
        case Kind::Word: return "word";
        case Kind::String: return "string";
        case Kind::LParen: return "'('";
        case Kind::RParen: return "')'";
        case Kind::LBrace: return "'{'";
        case Kind::RBrace: return "'}'";
        case Kind::Colon: return "':'";
        case Kind::Semicolon: return "';'";
        case Kind::Comma: return "','";
        case Kind::End: return "end of file";
    }
    return "token";
}

std::string describe(const Token& token) {
    if (token.kind == Kind::Word) return fmt::format("'{}'", token.value());
    if (token.kind == Kind::String) {
        std::string_view v = token.value();
        if (v.size() > 40) return fmt::format("string \"{}...\"", v.substr(0, 40));
        return fmt::format("string \"{}\"", v);
    }
    return kind_name(token.kind);
}

bool is_word_char(char c) {
    switch (c) {
        case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"':
        case '\\': case ' ': case '\t': case '\n': case '\r': case '\f': case '\v':
            return false;
        default:
            return true;
    }
}

class Lexer {
public:
    Lexer(std::string_view text, const std::string& file) : text_(text), file_(file) {}

    Token next() {
        skip_space();
        Token token;
        token.line = line_;
        if (pos_ >= text_.size()) {
            token.kind = Kind::End;
            return token;
        }
        char c = text_[pos_];
        switch (c) {
            case '(': token.kind = Kind::LParen; ++pos_; return token;
            case ')': token.kind = Kind::RParen; ++pos_; return token;
            case '{': token.kind = Kind::LBrace; ++pos_; return token;
            case '}': token.kind = Kind::RBrace; ++pos_; return token;
            case ':': token.kind = Kind::Colon; ++pos_; return token;
            case ';': token.kind = Kind::Semicolon; ++pos_; return token;
            case ',': token.kind = Kind::Comma; ++pos_; return token;
            case '"': read_string(token); return token;
            default: break;
        }
        if (!is_word_char(c)) {
            throw ParseError(file_, line_, fmt::format("unexpected character '{}'", c));
        }
        std::size_t start = pos_;
        while (pos_ < text_.size() && is_word_char(text_[pos_])) {
            if (text_[pos_] == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') break;
            ++pos_;
        }
        token.kind = Kind::Word;
        token.text = text_.substr(start, pos_ - start);
        return token;
    }

    int line() const { return line_; }

private:
    // a backslash, optional blanks, then a newline: returns the position after the newline
    std::size_t continuation_end(std::size_t at) const {
        std::size_t p = at + 1;
        while (p < text_.size() && (text_[p] == ' ' || text_[p] == '\t' || text_[p] == '\r')) ++p;
        if (p < text_.size() && text_[p] == '\n') return p + 1;
        return std::string_view::npos;
    }

    void skip_space() {
        while (pos_ < text_.size()) {
            char c = text_[pos_];
            if (c == '\n') {
                ++line_;
                ++pos_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++pos_;
            } else if (c == '\\') {
                std::size_t end = continuation_end(pos_);
                if (end == std::string_view::npos) return;  // reported by next()
                ++line_;
                pos_ = end;
            } else if (c == '/' && pos_ + 1 < text_.size() && text_[pos_ + 1] == '*') {
                int start_line = line_;
                std::size_t close = text_.find("*/", pos_ + 2);
                if (close == std::string_view::npos) {
                    throw ParseError(file_, count_to_end(),
                                     fmt::format("end of file inside the comment opened at line {}",
                                                 start_line));
                }
                for (std::size_t i = pos_; i < close; ++i) {
                    if (text_[i] == '\n') ++line_;
                }
                pos_ = close + 2;
            } else {
                return;
            }
        }
    }

    int count_to_end() const {
        int n = line_;
        for (std::size_t i = pos_; i < text_.size(); ++i) {
            if (text_[i] == '\n') ++n;
        }
        return n;
    }

    void read_string(Token& token) {
        int start_line = line_;
        std::size_t start = ++pos_;
        bool spliced = false;
        while (pos_ < text_.size()) {
            char c = text_[pos_];
            if (c == '"') {
                token.kind = Kind::String;
                if (spliced) {
                    token.owned = splice(text_.substr(start, pos_ - start));
                    if (token.owned.empty()) token.text = std::string_view();
                } else {
                    token.text = text_.substr(start, pos_ - start);
                }
                ++pos_;
                return;
            }
            if (c == '\n') {
                ++line_;
            } else if (c == '\\' && pos_ + 1 < text_.size()) {
                std::size_t end = continuation_end(pos_);
                if (end != std::string_view::npos) {
                    spliced = true;
                    ++line_;
                    pos_ = end;
                    continue;
                }
                ++pos_;  // keep an escaped character, the quote in \" among them
            }
            ++pos_;
        }
        throw ParseError(file_, line_,
                         fmt::format("end of file inside the string opened at line {}", start_line));
    }

    // remove backslash-newline continuations from the content of a string
    std::string splice(std::string_view raw) const {
        std::string out;
        out.reserve(raw.size());
        for (std::size_t i = 0; i < raw.size(); ++i) {
            if (raw[i] == '\\' && i + 1 < raw.size()) {
                std::size_t p = i + 1;
                while (p < raw.size() && (raw[p] == ' ' || raw[p] == '\t' || raw[p] == '\r')) ++p;
                if (p < raw.size() && raw[p] == '\n') {
                    i = p;
                    continue;
                }
                out += raw[i];
                out += raw[i + 1];
                ++i;
                continue;
            }
            out += raw[i];
        }
        return out;
    }

    std::string_view text_;
    const std::string& file_;
    std::size_t pos_ = 0;
    int line_ = 1;
};

// ---------------------------------------------------------------------------
// Parser
// ---------------------------------------------------------------------------

class Parser {
public:
    Parser(std::string_view text, const std::string& file, const ParseOptions& options)
        : lexer_(text, file), file_(file), options_(options) {
        advance();
    }

    Group parse_library() {
        if (current_.kind == Kind::End) {
            throw ParseError(file_, current_.line, "no library group in the file");
        }
        Group root;
        parse_statement(root, false, nullptr);
        if (current_.kind != Kind::End) {
            throw error(current_, fmt::format("unexpected {} after the top level group",
                                              describe(current_)));
        }
        if (root.body.size() != 1 || !root.body.front().is_group) {
            throw ParseError(file_, root.body.front().attribute.line,
                             "the file must hold one top level group, found an attribute");
        }
        Group library = std::move(*root.body.front().group);
        return library;
    }

private:
    ParseError error(const Token& at, const std::string& what) const {
        return ParseError(file_, at.line, what);
    }

    void advance() { current_ = lexer_.next(); }

    static Value to_value(const Token& token) {
        return Value{std::string(token.value()), token.kind == Kind::String};
    }

    // parse one statement into parent; enclosing is the group being filled (for messages)
    void parse_statement(Group& parent, bool in_cell, const Group* enclosing) {
        if (current_.kind != Kind::Word) {
            throw error(current_, fmt::format("unexpected {}, expected an attribute or group name",
                                              describe(current_)));
        }
        std::string name(current_.value());
        int line = current_.line;
        advance();

        if (current_.kind == Kind::Colon) {
            advance();
            if (current_.kind != Kind::Word && current_.kind != Kind::String) {
                throw error(current_, fmt::format("unexpected {}, expected the value of '{}'",
                                                  describe(current_), name));
            }
            Value value = to_value(current_);
            int value_line = current_.line;
            advance();
            if (current_.kind != Kind::Semicolon) {
                throw ParseError(file_, value_line,
                                 fmt::format("missing ';' after attribute '{}' (found {} at line {})",
                                             name, describe(current_), current_.line));
            }
            advance();
            Statement statement;
            statement.attribute.name = std::move(name);
            statement.attribute.values.push_back(std::move(value));
            statement.attribute.line = line;
            parent.body.push_back(std::move(statement));
            return;
        }

        if (current_.kind != Kind::LParen) {
            if (current_.kind == Kind::End) {
                throw unexpected_end(enclosing);
            }
            throw error(current_, fmt::format("unexpected {} after '{}', expected ':' or '('",
                                              describe(current_), name));
        }
        int open_line = current_.line;
        advance();

        bool drop = options_.drop_cell_values && in_cell && name == "values";
        std::vector<Value> values;
        if (current_.kind != Kind::RParen) {
            for (;;) {
                if (current_.kind == Kind::Word || current_.kind == Kind::String) {
                    if (!drop) values.push_back(to_value(current_));
                    advance();
                } else if (current_.kind == Kind::End) {
                    throw ParseError(file_, current_.line,
                                     fmt::format("end of file inside the parenthesis of '{}' opened at line {}",
                                                 name, open_line));
                } else {
                    throw error(current_, fmt::format("unexpected {} in the list of '{}' (opened at line {})",
                                                      describe(current_), name, open_line));
                }
                if (current_.kind == Kind::Comma) {
                    advance();
                    continue;
                }
                if (current_.kind == Kind::RParen) break;
                if (current_.kind == Kind::End) {
                    throw ParseError(file_, current_.line,
                                     fmt::format("end of file inside the parenthesis of '{}' opened at line {}",
                                                 name, open_line));
                }
                throw error(current_, fmt::format("unexpected {} in the list of '{}' (opened at line {}), "
                                                  "expected ',' or ')'",
                                                  describe(current_), name, open_line));
            }
        }
        int close_line = current_.line;
        advance();  // ')'

        if (current_.kind == Kind::Semicolon) {
            advance();
            if (drop) return;
            Statement statement;
            statement.attribute.name = std::move(name);
            statement.attribute.complex = true;
            statement.attribute.values = std::move(values);
            statement.attribute.line = line;
            parent.body.push_back(std::move(statement));
            return;
        }
        if (current_.kind != Kind::LBrace) {
            throw ParseError(file_, close_line,
                             fmt::format("missing ';' after attribute '{}' (found {} at line {})",
                                         name, describe(current_), current_.line));
        }
        advance();  // '{'

        Statement statement;
        statement.is_group = true;
        statement.group = std::make_shared<Group>();
        Group& group = *statement.group;
        group.type = std::move(name);
        group.args = std::move(values);
        group.line = line;
        bool child_in_cell = in_cell || group.type == "cell";
        while (current_.kind != Kind::RBrace) {
            if (current_.kind == Kind::End) throw unexpected_end(&group);
            parse_statement(group, child_in_cell, &group);
        }
        advance();  // '}'
        parent.body.push_back(std::move(statement));
    }

    ParseError unexpected_end(const Group* group) const {
        if (group) {
            return ParseError(file_, current_.line,
                              fmt::format("end of file inside group '{}{}' opened at line {}", group->type,
                                          group->args.empty() ? std::string()
                                                              : " (" + group->args.front().text + ")",
                                          group->line));
        }
        return ParseError(file_, current_.line, "unexpected end of file");
    }

    Lexer lexer_;
    const std::string& file_;
    const ParseOptions& options_;
    Token current_;
};

// ---------------------------------------------------------------------------
// Printer
// ---------------------------------------------------------------------------

void put_value(std::string& out, const Value& value) {
    if (value.quoted) {
        out += '"';
        out += value.text;
        out += '"';
    } else {
        out += value.text;
    }
}

void put_list(std::string& out, const std::vector<Value>& values) {
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (i) out += ", ";
        put_value(out, values[i]);
    }
}

void print_group(std::string& out, const Group& group, int depth) {
    std::string indent(static_cast<std::size_t>(depth) * 4, ' ');
    out += indent;
    out += group.type;
    out += " (";
    put_list(out, group.args);
    out += ") {\n";
    std::string inner = indent + "    ";
    for (const auto& statement : group.body) {
        if (statement.is_group) {
            if (statement.group) print_group(out, *statement.group, depth + 1);
            continue;
        }
        const Attribute& a = statement.attribute;
        out += inner;
        out += a.name;
        if (!a.complex) {
            out += " : ";
            if (!a.values.empty()) put_value(out, a.values.front());
            out += " ;\n";
            continue;
        }
        out += " (";
        if (a.name == "values" && a.values.size() > 1) {
            for (std::size_t i = 0; i < a.values.size(); ++i) {
                if (i) {
                    out += ", \\\n";
                    out += inner;
                    out += "    ";
                }
                put_value(out, a.values[i]);
            }
        } else {
            put_list(out, a.values);
        }
        out += ") ;\n";
    }
    out += indent;
    out += "}\n";
}

std::string_view trim(std::string_view s) {
    while (!s.empty() && std::isspace(static_cast<unsigned char>(s.front()))) s.remove_prefix(1);
    while (!s.empty() && std::isspace(static_cast<unsigned char>(s.back()))) s.remove_suffix(1);
    return s;
}

bool parse_double(std::string_view s, double& out) {
    s = trim(s);
    if (!s.empty() && s.front() == '+') s.remove_prefix(1);
    if (s.empty()) return false;
    auto result = std::from_chars(s.data(), s.data() + s.size(), out);
    if (result.ec != std::errc() || result.ptr != s.data() + s.size()) return false;
    return std::isfinite(out);
}

}  // namespace

// ---------------------------------------------------------------------------
// Public entry points
// ---------------------------------------------------------------------------

Group parse(const std::string& text, const std::string& file_name, const ParseOptions& options) {
    Parser parser(text, file_name, options);
    return parser.parse_library();
}

Group parse_file(const std::string& path, const ParseOptions& options) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error(fmt::format("cannot open Liberty file {}", path));
    std::ostringstream buffer;
    buffer << in.rdbuf();
    if (in.bad()) throw std::runtime_error(fmt::format("cannot read Liberty file {}", path));
    return parse(buffer.str(), path, options);
}

std::string print(const Group& group) {
    std::string out;
    print_group(out, group, 0);
    return out;
}

double to_number(const Value& value, const std::string& context) {
    double number = 0.0;
    if (!parse_double(value.text, number)) {
        throw std::runtime_error(fmt::format("{}: '{}' is not a finite number", context, value.text));
    }
    return number;
}

std::vector<double> to_numbers(const Value& value, const std::string& context) {
    std::vector<double> numbers;
    std::string_view rest(value.text);
    if (trim(rest).empty()) {
        throw std::runtime_error(fmt::format("{}: empty list of numbers", context));
    }
    for (;;) {
        std::size_t comma = rest.find(',');
        std::string_view item = rest.substr(0, comma);
        double number = 0.0;
        if (!parse_double(item, number)) {
            throw std::runtime_error(fmt::format("{}: '{}' in \"{}\" is not a finite number", context,
                                                 trim(item), value.text));
        }
        numbers.push_back(number);
        if (comma == std::string_view::npos) break;
        rest.remove_prefix(comma + 1);
    }
    return numbers;
}

std::string format_number(double value) {
    if (value == 0.0) return "0";  // also folds -0
    return fmt::format("{:.10g}", value);
}

std::string format_list(const std::vector<double>& values) {
    std::string out;
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (i) out += ", ";
        out += format_number(values[i]);
    }
    return out;
}

}  // namespace nodelle::liberty
