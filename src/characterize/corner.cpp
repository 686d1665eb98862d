// ----------------------------------------------------------------------------
// corner.cpp -- corner configuration
// ----------------------------------------------------------------------------
#include "characterize/corner.h"

#include <toml++/toml.hpp>

#include <set>
#include <sstream>
#include <stdexcept>

#include "characterize/cell.h"

namespace slipcq::characterize {

namespace {

[[noreturn]] void fail(const std::string& file, const std::string& message) {
    throw std::runtime_error(file + ": " + message);
}

std::string need(const toml::table& table, const std::string& key, const std::string& file) {
    auto value = table[key].value<std::string>();
    if (!value) fail(file, "missing string '" + key + "'");
    return *value;
}

std::vector<double> numbers(toml::node_view<toml::node> node, const std::string& what,
                            const std::string& file) {
    std::vector<double> values;
    if (node.value<std::string>() && *node.value<std::string>() == "template") return values;
    auto* array = node.as_array();
    if (!array || array->empty()) fail(file, what + " must be a list of numbers or \"template\"");
    for (const auto& entry : *array) {
        auto value = entry.value<double>();
        if (!value) fail(file, what + " holds a non-number");
        if (!(*value > 0)) fail(file, what + " holds a value that is not positive");
        if (!values.empty() && !(*value > values.back())) fail(file, what + " is not increasing");
        values.push_back(*value);
    }
    return values;
}

}  // namespace

const std::vector<double>& GridSpec::load_axis(const std::string& cell) const {
    auto found = cell_delay_load.find(cell);
    return found == cell_delay_load.end() ? delay_load : found->second;
}

const std::vector<double>& GridSpec::constraint_axis(const std::string& cell) const {
    auto found = cell_constraint.find(cell);
    return found == cell_constraint.end() ? constraint : found->second;
}

CornerConfig read_corner(const std::string& path) {
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        std::ostringstream text;
        text << path << ":" << error.source().begin.line << ": " << error.description();
        throw std::runtime_error(text.str());
    }
    static const std::set<std::string> known = {
        "name", "kit", "liberty", "netlist", "lef", "spiceinit", "models", "library",
        "constraint_template", "delay_template", "grid", "search"};
    for (const auto& [key, value] : root) {
        (void)value;
        if (!known.count(std::string(key.str()))) fail(path, "unknown key '" + std::string(key.str()) + "'");
    }

    CornerConfig corner;
    corner.file = path;
    corner.name = need(root, "name", path);
    corner.kit = need(root, "kit", path);
    corner.liberty = expand(need(root, "liberty", path));
    corner.netlist = expand(need(root, "netlist", path));
    corner.lef = expand(need(root, "lef", path));
    corner.spiceinit = expand(need(root, "spiceinit", path));
    corner.models = need(root, "models", path);
    corner.library = need(root, "library", path);
    corner.constraint_template = need(root, "constraint_template", path);
    corner.delay_template = need(root, "delay_template", path);

    auto* grids = root["grid"].as_table();
    if (!grids || grids->empty()) fail(path, "missing [grid.NAME] tables");
    for (const auto& [name, node] : *grids) {
        auto* table = const_cast<toml::table*>(node.as_table());
        if (!table) fail(path, "grid." + std::string(name.str()) + " is not a table");
        std::string where = "grid." + std::string(name.str());
        for (const auto& [key, value] : *table) {
            (void)value;
            std::string text(key.str());
            if (text != "constraint" && text != "delay_slew" && text != "delay_load" &&
                text != "cell_delay_load" && text != "cell_constraint" && text != "note" &&
                text != "async_arcs")
                fail(path, "unknown key '" + text + "' in " + where);
        }
        GridSpec grid;
        grid.constraint = numbers((*table)["constraint"], where + ".constraint", path);
        if (grid.constraint.empty()) fail(path, where + ".constraint must list its indices");
        grid.delay_slew = numbers((*table)["delay_slew"], where + ".delay_slew", path);
        grid.delay_load = numbers((*table)["delay_load"], where + ".delay_load", path);
        if (table->contains("async_arcs")) {
            auto* flag = (*table)["async_arcs"].as_boolean();
            if (!flag) fail(path, where + ".async_arcs must be true or false");
            grid.async_arcs = flag->get();
        }
        if (table->contains("note")) {
            auto note = (*table)["note"].value<std::string>();
            if (!note || note->empty()) fail(path, where + ".note must be text");
            grid.note = *note;
        }
        for (const char* key : {"cell_delay_load", "cell_constraint"}) {
            auto& axes = std::string(key) == "cell_delay_load" ? grid.cell_delay_load : grid.cell_constraint;
            if (auto* cells = (*table)[key].as_table()) {
                for (const auto& [cell, values] : *cells) {
                    (void)values;
                    std::string what = where + "." + key + "." + std::string(cell.str());
                    auto axis = numbers((*cells)[cell.str()], what, path);
                    if (axis.empty()) fail(path, what + " must list its indices");
                    axes[std::string(cell.str())] = axis;
                }
            } else if ((*table).contains(key)) {
                fail(path, where + "." + key + " is not a table");
            }
        }
        corner.grids[std::string(name.str())] = grid;
    }

    auto* search = root["search"].as_table();
    if (!search) fail(path, "missing [search]");
    auto load_index = (*search)["load_index"].value<int64_t>();
    auto step = (*search)["max_step_ps"].value<double>();
    if (!load_index || !step || *step <= 0) fail(path, "[search] needs load_index and max_step_ps");
    corner.load_index = static_cast<int>(*load_index);
    corner.max_step = *step * 1e-12;
    return corner;
}

}  // namespace slipcq::characterize
