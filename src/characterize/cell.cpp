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

}  // namespace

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
    only_keys(root, {"name", "kind", "clock", "clock_edge", "constrained", "side", "pin", "ff"},
              path, "cell");

    CellDescription cell;
    cell.file = path;
    cell.name = need_string(root, "name", path, "cell");
    cell.kind = need_string(root, "kind", path, "cell");
    cell.clock = need_string(root, "clock", path, "cell");
    cell.clock_edge = need_string(root, "clock_edge", path, "cell");
    if (cell.kind != "flip_flop") fail(path, "kind '" + cell.kind + "' is not built yet");
    if (cell.clock_edge != "rise") fail(path, "clock_edge '" + cell.clock_edge + "' is not built yet");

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
        only_keys(*table, {"name", "direction", "clock", "nextstate_type", "function", "follows"},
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
        if (pin.direction == "output" && (pin.function.empty() || pin.follows.empty()))
            fail(path, "output " + pin.name + " needs function and follows");
        cell.pins.push_back(pin);
    }

    // Storage group
    auto* ff = root["ff"].as_table();
    if (!ff) fail(path, "missing [ff]");
    for (const auto& [key, value] : *ff) {
        auto text = value.value<std::string>();
        if (!text) fail(path, "[ff] " + std::string(key.str()) + " is not a string");
        std::string name(key.str());
        if (name == "state") cell.ff_state = *text;
        else if (name == "state_negated") cell.ff_state_negated = *text;
        else if (name == "clocked_on" || name == "next_state" || name == "clear" || name == "preset")
            cell.ff.emplace_back(name, *text);
        else fail(path, "unknown key '" + name + "' in [ff]");
    }
    if (cell.ff_state.empty() || cell.ff_state_negated.empty())
        fail(path, "[ff] needs state and state_negated");

    // Cross checks
    cell.pin(cell.clock);
    for (const auto& name : cell.constrained) cell.pin(name);
    for (const auto& [name, level] : cell.side) {
        (void)level;
        cell.pin(name);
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
