// ----------------------------------------------------------------------------
// cell.cpp -- cell descriptions and kit views
// ----------------------------------------------------------------------------
#include "characterize/cell.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace slipcq::characterize {

namespace {

std::string upper(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return text;
}

[[noreturn]] void fail(const std::string& file, const std::string& message) {
    throw std::runtime_error(file + ": " + message);
}

void only_keys(const toml::table& table, const std::set<std::string>& known,
               const std::string& file, const std::string& where) {
    for (const auto& [key, value] : table) {
        (void)value;
        if (!known.count(std::string(key.str())))
            fail(file, "unknown key '" + std::string(key.str()) + "' in " + where);
    }
}

std::string need_string(const toml::table& table, const std::string& key,
                        const std::string& file, const std::string& where) {
    auto value = table[key].value<std::string>();
    if (!value) fail(file, "missing string '" + key + "' in " + where);
    return *value;
}

// Levels of a TOML table of pin names, each 0 or 1
std::map<std::string, int> read_levels(const toml::table& table, const std::string& file,
                                       const std::string& where) {
    std::map<std::string, int> levels;
    for (const auto& [key, value] : table) {
        auto level = value.value<int64_t>();
        if (!level || (*level != 0 && *level != 1))
            fail(file, "level of " + std::string(key.str()) + " in " + where + " must be 0 or 1");
        levels[std::string(key.str())] = static_cast<int>(*level);
    }
    return levels;
}

std::string output_of(const CellDescription& cell, const std::string& function) {
    for (const auto* output : cell.outputs())
        if (output->function == function) return output->name;
    return "";
}

// Every constrained pin's states, with the output and its sense from the
// next-state function at the state's levels
void read_states(const toml::table& root, CellDescription& cell) {
    const auto& path = cell.file;
    std::map<std::string, std::vector<std::map<std::string, int>>> listed;
    if (auto* states = root["state"].as_array()) {
        for (const auto& entry : *states) {
            auto* table = entry.as_table();
            if (!table) fail(path, "[[state]] is not a table");
            only_keys(*table, {"pin", "side"}, path, "[[state]]");
            auto pin = need_string(*table, "pin", path, "[[state]]");
            if (std::find(cell.constrained.begin(), cell.constrained.end(), pin) == cell.constrained.end())
                fail(path, "[[state]] of " + pin + ", which is not constrained");
            auto* side = (*table)["side"].as_table();
            if (!side) fail(path, "[[state]] of " + pin + " needs a side table");
            listed[pin].push_back(read_levels(*side, path, "[[state]] of " + pin));
        }
    }

    std::string output = output_of(cell, cell.ff_state);
    if (output.empty()) fail(path, "no output has the function " + cell.ff_state);
    auto next_state = cell.next_state();
    for (const auto& pin : cell.constrained) {
        auto& states = listed[pin];
        if (states.empty()) states.push_back({});
        for (const auto& own : states) {
            ConstraintState state;
            state.pin = pin;
            state.output = output;
            state.side = cell.side;
            for (const auto& [name, level] : own) {
                if (name == pin || name == cell.clock) fail(path, "state of " + pin + " sets " + name);
                if (cell.pin(name).direction != "input") fail(path, "state of " + pin + " sets output " + name);
                state.side[name] = level;
            }
            for (const auto* input : cell.inputs())
                if (input->name != pin && input->name != cell.clock && !state.side.count(input->name))
                    fail(path, "state of " + pin + " leaves " + input->name + " without a level");

            auto levels = state.side;
            levels[cell.clock] = 0;
            for (const char* key : {"clear", "preset"}) {
                auto expression = cell.ff_attribute(key);
                if (!expression.empty() && evaluate(expression, levels))
                    fail(path, "state of " + pin + " holds the cell in " + key);
            }
            levels[pin] = 1;
            bool high = evaluate(next_state, levels);
            levels[pin] = 0;
            bool low = evaluate(next_state, levels);
            if (high == low) fail(path, "next_state does not follow " + pin + " in one of its states");
            state.inverted = low;

            state.label = pin;
            if (states.size() > 1) {
                std::string list;
                for (const auto& [name, level] : own) list += (list.empty() ? "" : ",") + name + "=" + std::to_string(level);
                state.label += "(" + list + ")";
            }
            for (const auto& earlier : cell.states)
                if (earlier.label == state.label) fail(path, "two states of " + pin + " are the same");
            cell.states.push_back(state);
        }
    }
}

// Clear and preset arcs to every output; the timing type follows the
// output's new level, and both clear and preset must be active-low or
// active-high single pins
void find_async_arcs(CellDescription& cell) {
    for (const char* key : {"clear", "preset"}) {
        auto expression = cell.ff_attribute(key);
        if (expression.empty()) continue;
        std::string name = expression;
        bool asserted_high = true;
        if (!name.empty() && name[0] == '!') {
            asserted_high = false;
            name = name.substr(1);
        }
        const auto& pin = cell.pin(name);
        if (pin.direction != "input") fail(cell.file, std::string("[ff] ") + key + " names no input");
        bool state_rises = std::string(key) == "preset";
        for (const auto* output : cell.outputs()) {
            bool negated = output->function == cell.ff_state_negated;
            if (!negated && output->function != cell.ff_state)
                fail(cell.file, "output " + output->name + " is neither the state nor its negation");
            AsyncArc arc;
            arc.pin = name;
            arc.output = output->name;
            arc.asserted_high = asserted_high;
            arc.output_rises = state_rises != negated;
            arc.timing_type = arc.output_rises ? "preset" : "clear";
            arc.timing_sense = arc.output_rises == asserted_high ? "positive_unate" : "negative_unate";
            cell.async_arcs.push_back(arc);
        }
    }
}

}  // namespace

// ----------------------------------------------------------------------------
// Liberty functions
// ----------------------------------------------------------------------------

namespace {

class FunctionParser {
public:
    FunctionParser(const std::string& text, const std::map<std::string, int>& levels)
        : text_(text), levels_(levels) {}

    bool parse() {
        bool value = any();
        skip();
        if (at_ < text_.size()) garbled("unexpected '" + std::string(1, text_[at_]) + "'");
        return value;
    }

private:
    [[noreturn]] void garbled(const std::string& why) {
        throw std::runtime_error("function \"" + text_ + "\": " + why);
    }
    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }
    bool take(char c) {
        skip();
        if (at_ < text_.size() && text_[at_] == c) {
            ++at_;
            return true;
        }
        return false;
    }
    bool any() {
        bool value = exclusive();
        while (take('+') || take('|')) value = exclusive() || value;
        return value;
    }
    bool exclusive() {
        bool value = all();
        while (take('^')) value = all() != value;
        return value;
    }
    bool all() {
        bool value = negated();
        while (take('*') || take('&')) value = negated() && value;
        return value;
    }
    bool negated() {
        if (take('!')) return !negated();
        bool value = atom();
        while (take('\'')) value = !value;
        return value;
    }
    bool atom() {
        skip();
        if (take('(')) {
            bool value = any();
            if (!take(')')) garbled("unclosed parenthesis");
            return value;
        }
        size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            ++at_;
        std::string name = text_.substr(start, at_ - start);
        if (name.empty()) garbled(at_ < text_.size() ? "unexpected '" + std::string(1, text_[at_]) + "'"
                                                     : "ends early");
        if (name == "0" || name == "1") return name == "1";
        auto found = levels_.find(name);
        if (found == levels_.end()) garbled("no level for " + name);
        return found->second != 0;
    }

    const std::string& text_;
    const std::map<std::string, int>& levels_;
    size_t at_ = 0;
};

}  // namespace

bool evaluate(const std::string& function, const std::map<std::string, int>& levels) {
    return FunctionParser(function, levels).parse();
}

const ConstraintState& CellDescription::state(const std::string& label) const {
    for (const auto& candidate : states)
        if (candidate.label == label) return candidate;
    throw std::runtime_error(file + ": no constrained pin or state " + label);
}

std::vector<const ConstraintState*> CellDescription::states_of(const std::string& pin_name) const {
    std::vector<const ConstraintState*> list;
    for (const auto& candidate : states)
        if (candidate.pin == pin_name) list.push_back(&candidate);
    return list;
}

std::string CellDescription::next_state() const {
    return ff_attribute(latch() ? "data_in" : "next_state");
}

std::string CellDescription::ff_attribute(const std::string& key) const {
    for (const auto& [name, value] : ff)
        if (name == key) return value;
    return "";
}

const Pin& CellDescription::pin(const std::string& pin_name) const {
    for (const auto& candidate : pins)
        if (candidate.name == pin_name) return candidate;
    throw std::runtime_error(file + ": no pin " + pin_name);
}

std::vector<const Pin*> CellDescription::outputs() const {
    std::vector<const Pin*> list;
    for (const auto& candidate : pins)
        if (candidate.direction == "output") list.push_back(&candidate);
    return list;
}

std::vector<const Pin*> CellDescription::inputs() const {
    std::vector<const Pin*> list;
    for (const auto& candidate : pins)
        if (candidate.direction == "input") list.push_back(&candidate);
    return list;
}

CellDescription read_cell(const std::string& path) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        std::ostringstream text;
        text << path << ":" << error.source().begin.line << ": " << error.description();
        throw std::runtime_error(text.str());
    }
    only_keys(root, {"name", "kind", "clock", "clock_edge", "constrained", "side", "state", "pin", "ff", "latch",
                     "test_cell"},
              path, "cell");

    CellDescription cell;
    cell.file = path;
    cell.name = need_string(root, "name", path, "cell");
    cell.kind = need_string(root, "kind", path, "cell");
    cell.clock = need_string(root, "clock", path, "cell");
    cell.clock_edge = need_string(root, "clock_edge", path, "cell");
    if (cell.kind != "flip_flop" && cell.kind != "latch") fail(path, "kind '" + cell.kind + "' is not built yet");

    // A flip-flop captures on the rising clock, a latch open while its
    // enable is high on the enable's fall
    const std::string capture_edge = cell.latch() ? "fall" : "rise";
    if (cell.clock_edge != capture_edge)
        fail(path, "clock_edge '" + cell.clock_edge + "' of a " + cell.kind + " is not built yet");

    auto* constrained = root["constrained"].as_array();
    if (!constrained || constrained->empty()) fail(path, "missing list 'constrained'");
    for (const auto& entry : *constrained) {
        auto value = entry.value<std::string>();
        if (!value) fail(path, "'constrained' holds a non-string");
        cell.constrained.push_back(*value);
    }

    // Side pins
    if (auto* side = root["side"].as_table()) {
        for (const auto& [key, value] : *side) {
            auto level = value.value<int64_t>();
            if (!level || (*level != 0 && *level != 1))
                fail(path, "side level of " + std::string(key.str()) + " must be 0 or 1");
            cell.side[std::string(key.str())] = static_cast<int>(*level);
        }
    }

    // Pins
    auto* pins = root["pin"].as_array();
    if (!pins || pins->empty()) fail(path, "missing [[pin]] entries");
    for (const auto& entry : *pins) {
        auto* table = entry.as_table();
        if (!table) fail(path, "[[pin]] is not a table");
        only_keys(*table, {"name", "direction", "clock", "nextstate_type", "function", "follows", "signal_type"},
                  path, "[[pin]]");
        Pin pin;
        pin.name = need_string(*table, "name", path, "[[pin]]");
        pin.direction = need_string(*table, "direction", path, "pin " + pin.name);
        if (pin.direction != "input" && pin.direction != "output")
            fail(path, "pin " + pin.name + " has direction '" + pin.direction + "'");
        pin.clock = (*table)["clock"].value_or(false);
        pin.nextstate_type = (*table)["nextstate_type"].value_or(std::string());
        pin.function = (*table)["function"].value_or(std::string());
        pin.follows = (*table)["follows"].value_or(std::string());
        pin.signal_type = (*table)["signal_type"].value_or(std::string());
        if (pin.direction == "output" && (pin.function.empty() || pin.follows.empty()))
            fail(path, "output " + pin.name + " needs function and follows");
        cell.pins.push_back(pin);
    }

    // Storage group
    const std::string group = std::string("[") + cell.storage() + "]";
    const std::set<std::string> storage_keys =
        cell.latch() ? std::set<std::string>{"enable", "data_in"}
                     : std::set<std::string>{"clocked_on", "next_state", "clear", "preset", "clear_preset_var1",
                                             "clear_preset_var2"};
    if (root.contains(cell.latch() ? "ff" : "latch"))
        fail(path, "a " + cell.kind + " takes " + group + ", not [" + (cell.latch() ? "ff" : "latch") + "]");
    auto* storage = root[cell.storage()].as_table();
    if (!storage) fail(path, "missing " + group);
    for (const auto& [key, value] : *storage) {
        auto text = value.value<std::string>();
        if (!text) fail(path, group + " " + std::string(key.str()) + " is not a string");
        std::string name(key.str());
        if (name == "state") cell.ff_state = *text;
        else if (name == "state_negated") cell.ff_state_negated = *text;
        else if (storage_keys.count(name)) cell.ff.emplace_back(name, *text);
        else fail(path, "unknown key '" + name + "' in " + group);
    }
    if (cell.ff_state.empty() || cell.ff_state_negated.empty())
        fail(path, group + " needs state and state_negated");

    // Non-scan view of a scan cell
    if (root.contains("test_cell")) {
        if (cell.latch()) fail(path, "[test_cell] is for scan flip-flops");
        auto* test = root["test_cell"].as_table();
        if (!test) fail(path, "[test_cell] is not a table");
        only_keys(*test, {"next_state"}, path, "[test_cell]");
        cell.test_next_state = need_string(*test, "next_state", path, "[test_cell]");
    }

    // Cross checks
    cell.pin(cell.clock);
    for (const auto& name : cell.constrained) cell.pin(name);
    for (const auto& [name, level] : cell.side) {
        (void)level;
        cell.pin(name);
    }
    if (cell.next_state().empty()) fail(path, group + " needs " + (cell.latch() ? "data_in" : "next_state"));

    // The latch is open while its enable is high, and only its clock opens it
    if (cell.latch() && cell.ff_attribute("enable") != cell.clock)
        fail(path, "[latch] enable must be the clock pin " + cell.clock + ", high while open");

    // Functions of the storage group must parse over the inputs alone
    std::map<std::string, int> inputs;
    for (const auto* input : cell.inputs()) inputs[input->name] = 0;
    for (const char* key : {"next_state", "data_in", "clear", "preset", "test_next_state"}) {
        auto expression = std::string(key) == "test_next_state" ? cell.test_next_state : cell.ff_attribute(key);
        if (expression.empty()) continue;
        try {
            evaluate(expression, inputs);
        } catch (const std::runtime_error& error) {
            fail(path, group + " " + key + ": " + error.what());
        }
    }
    try {
        read_states(root, cell);
        find_async_arcs(cell);
    } catch (const std::runtime_error& error) {
        std::string message = error.what();
        if (message.rfind(path, 0) == 0) throw;
        fail(path, message);
    }
    return cell;
}

std::vector<std::string> read_ports(const std::string& netlist, const std::string& cell) {
    std::ifstream in(netlist);
    if (!in) throw std::runtime_error(netlist + ": cannot open");
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        if (upper(keyword) != ".SUBCKT" || name != cell) continue;

        // Header with its '+' continuation lines
        std::string header = line;
        while (in.peek() == '+' && std::getline(in, line)) {
            ++number;
            header += " " + line.substr(1);
        }
        std::istringstream all(header);
        all >> keyword >> name;
        std::vector<std::string> ports;
        std::string port;
        while (all >> port) {
            if (port.find('=') != std::string::npos || upper(port) == "PARAMS:") break;
            ports.push_back(port);
        }
        if (ports.empty()) throw std::runtime_error(netlist + ":" + std::to_string(number) +
                                                    ": subcircuit " + cell + " has no ports");
        return ports;
    }
    throw std::runtime_error(netlist + ": no subcircuit " + cell);
}

double read_area(const std::string& lef, const std::string& cell) {
    std::ifstream in(lef);
    if (!in) throw std::runtime_error(lef + ": cannot open");
    std::string line;
    bool inside = false;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream words(line);
        std::string keyword;
        words >> keyword;
        if (keyword == "MACRO") {
            std::string name;
            words >> name;
            inside = (name == cell);
        } else if (inside && keyword == "SIZE") {
            double width = 0, height = 0;
            std::string by;
            if (!(words >> width >> by >> height) || by != "BY" || width <= 0 || height <= 0)
                throw std::runtime_error(lef + ":" + std::to_string(number) + ": garbled SIZE");
            return width * height;
        } else if (inside && keyword == "END") {
            std::string name;
            words >> name;
            if (name == cell) break;
        }
    }
    throw std::runtime_error(lef + ": no SIZE for MACRO " + cell);
}

std::string expand(const std::string& text) {
    std::string out;
    for (size_t i = 0; i < text.size(); ++i) {
        if (text[i] != '$') {
            out += text[i];
            continue;
        }
        size_t start = i + 1;
        bool braced = start < text.size() && text[start] == '{';
        if (braced) ++start;
        size_t end = start;
        while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) ||
                                     text[end] == '_'))
            ++end;
        std::string name = text.substr(start, end - start);
        if (name.empty()) throw std::runtime_error("bad variable in '" + text + "'");
        if (braced) {
            if (end >= text.size() || text[end] != '}')
                throw std::runtime_error("unclosed ${ in '" + text + "'");
            ++end;
        }
        const char* value = std::getenv(name.c_str());
        if (!value || !*value) throw std::runtime_error("$" + name + " is not set, needed by '" + text + "'");
        out += value;
        i = end - 1;
    }
    return out;
}

}  // namespace slipcq::characterize
