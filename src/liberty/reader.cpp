// ----------------------------------------------------------------------------
// reader.cpp -- Liberty tokenizer and group parser
// ----------------------------------------------------------------------------
#include "liberty/liberty.h"

#include <cctype>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace slipcq::liberty {

namespace {

std::string error_text(const std::string& file, int line, const std::string& message) {
    if (line > 0)
        return file + ":" + std::to_string(line) + ": " + message;
    return file + ": " + message;
}

}  // namespace

ParseError::ParseError(const std::string& file, int line, const std::string& message)
    : std::runtime_error(error_text(file, line, message)), file(file), line(line) {}

// ----------------------------------------------------------------------------
// Group lookup
// ----------------------------------------------------------------------------

const Attribute* Group::attribute(const std::string& name) const {
    for (const auto& attr : attributes)
        if (attr.name == name)
            return &attr;
    return nullptr;
}

std::vector<const Group*> Group::children(const std::string& type) const {
    std::vector<const Group*> found;
    for (const auto& group : groups)
        if (group.type == type)
            found.push_back(&group);
    return found;
}

const Group* Group::child(const std::string& type, const std::string& name) const {
    for (const auto& group : groups)
        if (group.type == type && !group.names.empty() && group.names.front() == name)
            return &group;
    return nullptr;
}

namespace {

// ----------------------------------------------------------------------------
// Tokenizer
// ----------------------------------------------------------------------------

enum class Kind { word, string, open_paren, close_paren, open_brace, close_brace,
                  colon, semicolon, comma, end };

struct Token {
    Kind kind;
    std::string text;
    int line;
};

const char* kind_name(Kind kind) {
    switch (kind) {
    case Kind::word:        return "a name or number";
    case Kind::string:      return "a quoted string";
    case Kind::open_paren:  return "'('";
    case Kind::close_paren: return "')'";
    case Kind::open_brace:  return "'{'";
    case Kind::close_brace: return "'}'";
    case Kind::colon:       return "':'";
    case Kind::semicolon:   return "';'";
    case Kind::comma:       return "','";
    case Kind::end:         return "end of file";
    }
    return "token";
}

bool word_char(char c) {
    const auto u = static_cast<unsigned char>(c);
    return std::isalnum(u) || c == '_' || c == '.' || c == '+' || c == '-' || c == '!' ||
           c == '[' || c == ']';
}

class Lexer {
public:
    Lexer(const std::string& text, const std::string& file) : text_(text), file_(file) {}

    std::vector<Token> run() {
        std::vector<Token> tokens;
        tokens.reserve(text_.size() / 4);
        for (;;) {
            skip_blank();
            if (pos_ >= text_.size())
                break;
            tokens.push_back(next());
        }
        tokens.push_back({Kind::end, "", line_});
        return tokens;
    }

private:
    char peek(std::size_t ahead = 0) const {
        return pos_ + ahead < text_.size() ? text_[pos_ + ahead] : '\0';
    }

    // Backslash, optional trailing blanks and a newline; length or 0
    std::size_t continuation_length() const {
        std::size_t n = pos_ + 1;
        while (n < text_.size() && (text_[n] == ' ' || text_[n] == '\t' || text_[n] == '\r'))
            ++n;
        if (n < text_.size() && text_[n] == '\n')
            return n + 1 - pos_;
        return 0;
    }

    void skip_blank() {
        while (pos_ < text_.size()) {
            const char c = text_[pos_];
            if (c == '\n') {
                ++line_;
                ++pos_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++pos_;
            } else if (c == '\\') {
                const std::size_t n = continuation_length();
                if (n == 0)
                    throw ParseError(file_, line_, "backslash is not followed by a line end");
                pos_ += n;
                ++line_;
            } else if (c == '/' && peek(1) == '*') {
                const int start = line_;
                pos_ += 2;
                for (;;) {
                    if (pos_ >= text_.size())
                        throw ParseError(file_, start, "unterminated comment");
                    if (text_[pos_] == '*' && peek(1) == '/') {
                        pos_ += 2;
                        break;
                    }
                    if (text_[pos_] == '\n')
                        ++line_;
                    ++pos_;
                }
            } else if (c == '/' && peek(1) == '/') {
                while (pos_ < text_.size() && text_[pos_] != '\n')
                    ++pos_;
            } else {
                return;
            }
        }
    }

    Token next() {
        const char c = text_[pos_];
        const int line = line_;
        switch (c) {
        case '(': ++pos_; return {Kind::open_paren, "(", line};
        case ')': ++pos_; return {Kind::close_paren, ")", line};
        case '{': ++pos_; return {Kind::open_brace, "{", line};
        case '}': ++pos_; return {Kind::close_brace, "}", line};
        case ':': ++pos_; return {Kind::colon, ":", line};
        case ';': ++pos_; return {Kind::semicolon, ";", line};
        case ',': ++pos_; return {Kind::comma, ",", line};
        case '"': return quoted();
        default: break;
        }
        if (!word_char(c)) {
            char shown[8];
            if (std::isprint(static_cast<unsigned char>(c)))
                std::snprintf(shown, sizeof shown, "'%c'", c);
            else
                std::snprintf(shown, sizeof shown, "0x%02x", static_cast<unsigned char>(c));
            throw ParseError(file_, line, std::string("unexpected character ") + shown);
        }
        const std::size_t start = pos_;
        while (pos_ < text_.size() && word_char(text_[pos_]))
            ++pos_;
        return {Kind::word, text_.substr(start, pos_ - start), line};
    }

    // A raw line end inside quotes is refused, so a lost closing quote is
    // reported where the string began instead of many lines further on.
    Token quoted() {
        const int start = line_;
        std::string value;
        ++pos_;
        for (;;) {
            if (pos_ >= text_.size())
                throw ParseError(file_, start, "unterminated string");
            const char c = text_[pos_];
            if (c == '"') {
                ++pos_;
                return {Kind::string, value, start};
            }
            if (c == '\n')
                throw ParseError(file_, start, "unterminated string");
            if (c == '\\') {
                const std::size_t n = continuation_length();
                if (n > 0) {
                    pos_ += n;
                    ++line_;
                    continue;
                }
                if (pos_ + 1 >= text_.size() || text_[pos_ + 1] == '\n')
                    throw ParseError(file_, start, "unterminated string");
                value += c;
                value += text_[pos_ + 1];
                pos_ += 2;
                continue;
            }
            value += c;
            ++pos_;
        }
    }

    const std::string& text_;
    const std::string& file_;
    std::size_t pos_ = 0;
    int line_ = 1;
};

// ----------------------------------------------------------------------------
// Parser
// ----------------------------------------------------------------------------

const int max_depth = 64;

class Parser {
public:
    Parser(std::vector<Token> tokens, const std::string& file)
        : tokens_(std::move(tokens)), file_(file) {}

    Group run() {
        if (at().kind == Kind::end)
            throw ParseError(file_, at().line, "empty file");

        Group top;
        Attribute attr;
        if (!statement(top, attr, 0))
            throw ParseError(file_, attr.line, "file must hold one group, not attribute '" +
                                                   attr.name + "'");
        if (at().kind != Kind::end)
            throw ParseError(file_, at().line, "text after the end of group '" + top.type + "'");
        return top;
    }

private:
    const Token& at() const { return tokens_[pos_]; }

    const Token& take(Kind kind, const std::string& where) {
        const Token& token = tokens_[pos_];
        if (token.kind != kind)
            throw ParseError(file_, token.line, "expected " + std::string(kind_name(kind)) +
                                                    " " + where + ", found " + describe(token));
        ++pos_;
        return token;
    }

    static std::string describe(const Token& token) {
        if (token.kind == Kind::word)
            return "'" + token.text + "'";
        if (token.kind == Kind::string)
            return "\"" + token.text + "\"";
        return kind_name(token.kind);
    }

    // A lost ';' is reported on the attribute's own line, not where the
    // next statement happens to start
    void end_of_attribute(const Token& name) {
        if (at().kind != Kind::semicolon)
            throw ParseError(file_, name.line, "expected ';' after attribute '" + name.text +
                                                   "', found " + describe(at()));
        ++pos_;
    }

    bool is_value(const Token& token) const {
        return token.kind == Kind::word || token.kind == Kind::string;
    }

    // Reads one statement into group or attr; true for a group
    bool statement(Group& group, Attribute& attr, int depth) {
        const Token& name = take(Kind::word, "at the start of a statement");
        const Token& after = at();

        if (after.kind == Kind::colon) {
            ++pos_;
            if (!is_value(at()))
                throw ParseError(file_, at().line, "expected a value after '" + name.text +
                                                       " :', found " + describe(at()));
            attr.name = name.text;
            attr.values = {at().text};
            attr.complex = false;
            attr.line = name.line;
            ++pos_;
            end_of_attribute(name);
            return false;
        }

        if (after.kind != Kind::open_paren)
            throw ParseError(file_, after.line, "expected ':' or '(' after '" + name.text +
                                                    "', found " + describe(after));
        ++pos_;

        std::vector<std::string> args;
        if (at().kind != Kind::close_paren) {
            for (;;) {
                if (!is_value(at()))
                    throw ParseError(file_, at().line, "expected a value in the list of '" +
                                                           name.text + "', found " +
                                                           describe(at()));
                args.push_back(at().text);
                ++pos_;
                if (at().kind == Kind::comma) {
                    ++pos_;
                    continue;
                }
                break;
            }
        }
        take(Kind::close_paren, "to close the list of '" + name.text + "'");

        if (at().kind == Kind::open_brace) {
            if (depth >= max_depth)
                throw ParseError(file_, name.line, "groups nested too deep");
            ++pos_;
            group.type = name.text;
            group.names = std::move(args);
            group.line = name.line;
            body(group, depth + 1);
            return true;
        }

        if (args.empty())
            throw ParseError(file_, name.line, "attribute '" + name.text + "' has no values");
        end_of_attribute(name);
        attr.name = name.text;
        attr.values = std::move(args);
        attr.complex = true;
        attr.line = name.line;
        return false;
    }

    void body(Group& group, int depth) {
        for (;;) {
            const Token& token = at();
            if (token.kind == Kind::close_brace) {
                ++pos_;
                return;
            }
            if (token.kind == Kind::end)
                throw ParseError(file_, group.line, "group '" + group.type +
                                                        "' is not closed before the end of file");
            Group inner;
            Attribute attr;
            if (statement(inner, attr, depth))
                group.groups.push_back(std::move(inner));
            else
                group.attributes.push_back(std::move(attr));
        }
    }

    std::vector<Token> tokens_;
    const std::string& file_;
    std::size_t pos_ = 0;
};

}  // namespace

// ----------------------------------------------------------------------------
// Entry points
// ----------------------------------------------------------------------------

Group read_text(const std::string& text, const std::string& file_name) {
    Parser parser(Lexer(text, file_name).run(), file_name);
    return parser.run();
}

Group read_file(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw ParseError(path, 0, "cannot open file");
    std::ostringstream buffer;
    buffer << in.rdbuf();
    if (in.bad())
        throw ParseError(path, 0, "cannot read file");
    return read_text(buffer.str(), path);
}

}  // namespace slipcq::liberty
