// ----------------------------------------------------------------------------
// writer.cpp -- Liberty library text from characterized cells
// ----------------------------------------------------------------------------
#include "liberty/writer.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace slipcq::liberty {

namespace {

// ----------------------------------------------------------------------------
// Text pieces
// ----------------------------------------------------------------------------

std::string number(double value, const std::string& what) {
    if (!std::isfinite(value))
        throw std::invalid_argument(what + " is not a finite number");
    if (value == 0)
        return "0";
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

void check_text(const std::string& text, const std::string& what) {
    if (text.empty())
        throw std::invalid_argument(what + " is empty");
    for (char c : text)
        if (c == '"' || c == '\\' || c == '\n' || c == '\r')
            throw std::invalid_argument(what + " holds a quote, backslash or line end");
}

std::string quoted(const std::string& text, const std::string& what) {
    check_text(text, what);
    return "\"" + text + "\"";
}

bool plain_word(const std::string& text) {
    if (text.empty())
        return false;
    for (char c : text) {
        const auto u = static_cast<unsigned char>(c);
        if (!(std::isalnum(u) || c == '_' || c == '.' || c == '-' || c == '[' || c == ']'))
            return false;
    }
    return true;
}

// Group names stay bare where the reader takes them as one word
std::string group_name(const std::string& text, const std::string& what) {
    check_text(text, what);
    return plain_word(text) ? text : "\"" + text + "\"";
}

std::string joined(const std::vector<double>& values, const std::string& what) {
    std::string text;
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (i)
            text += ", ";
        text += number(values[i], what);
    }
    return text;
}

// ----------------------------------------------------------------------------
// Units
// ----------------------------------------------------------------------------

struct UnitName {
    const char* name;
    double scale;
};

const UnitName time_units[] = {{"s", 1.0}, {"ms", 1e-3}, {"us", 1e-6},
                               {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
const UnitName voltage_units[] = {{"V", 1.0}, {"mV", 1e-3}};
const UnitName capacitance_units[] = {{"pf", 1e-12}, {"ff", 1e-15}};

// Largest unit that gives a multiplier of 1, 10 or 100
template <std::size_t N>
std::pair<std::string, std::string> unit_parts(double value, const UnitName (&units)[N],
                                               const std::string& what) {
    if (std::isfinite(value) && value > 0) {
        for (const auto& unit : units) {
            const double multiplier = value / unit.scale;
            for (const double step : {1.0, 10.0, 100.0})
                if (std::fabs(multiplier - step) <= 1e-9 * step)
                    return {number(step, what), unit.name};
        }
    }
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    throw std::invalid_argument(what + " has no Liberty spelling: " + text);
}

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------

const std::set<std::string> table_names = {
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "rise_constraint", "fall_constraint",
};

const std::set<std::string> directions = {"input", "output", "inout", "internal"};

const std::map<std::string, std::set<std::string>> sequential_attributes = {
    {"ff",    {"clocked_on", "next_state", "clear", "preset", "clear_preset_var1",
               "clear_preset_var2", "clocked_on_also"}},
    {"latch", {"enable", "data_in", "clear", "preset", "clear_preset_var1",
               "clear_preset_var2"}},
};

const std::map<std::string, std::vector<std::string>> sequential_required = {
    {"ff",    {"clocked_on", "next_state"}},
    {"latch", {"enable", "data_in"}},
};

void check_index(const std::vector<double>& axis, const std::string& what) {
    if (axis.empty())
        throw std::invalid_argument(what + " is empty");
    for (std::size_t i = 0; i < axis.size(); ++i) {
        number(axis[i], what);
        if (i > 0 && !(axis[i] > axis[i - 1]))
            throw std::invalid_argument(what + " does not increase at entry " +
                                        std::to_string(i + 1));
    }
}

void check_template(const Template& tmpl) {
    const std::string what = "template '" + tmpl.name + "'";
    check_text(tmpl.name, "template name");
    if (tmpl.kind != "lu_table_template" && tmpl.kind != "power_lut_template")
        throw std::invalid_argument(what + " has unknown kind '" + tmpl.kind + "'");
    if (tmpl.variables.empty() || tmpl.variables.size() > 2)
        throw std::invalid_argument(what + " must have one or two variables");
    for (const auto& variable : tmpl.variables)
        if (!plain_word(variable))
            throw std::invalid_argument(what + " has a malformed variable '" + variable + "'");
    if (!tmpl.index.empty() && tmpl.index.size() != tmpl.variables.size())
        throw std::invalid_argument(what + " must give an index for every variable or none");
    for (std::size_t n = 0; n < tmpl.index.size(); ++n)
        check_index(tmpl.index[n], what + " index_" + std::to_string(n + 1));
}

void check_table(const Table& table, const std::map<std::string, const Template*>& templates,
                 const std::string& what) {
    const auto found = templates.find(table.template_name);
    if (found == templates.end() && table.template_name == scalar_template) {
        if (!table.index.empty() || table.values.size() != 1 || table.values[0].size() != 1)
            throw std::invalid_argument(what + " is a scalar table, so it needs one value "
                                               "and no index");
        number(table.values[0][0], what);
        return;
    }
    if (found == templates.end())
        throw std::invalid_argument(what + " names template '" + table.template_name +
                                    "', which the library does not define");
    const std::size_t dimensions = found->second->variables.size();
    if (table.index.size() != dimensions)
        throw std::invalid_argument(what + " has " + std::to_string(table.index.size()) +
                                    " index axes, template '" + table.template_name +
                                    "' has " + std::to_string(dimensions));
    for (std::size_t n = 0; n < dimensions; ++n)
        check_index(table.index[n], what + " index_" + std::to_string(n + 1));

    const std::size_t rows = dimensions == 2 ? table.index[0].size() : 1;
    const std::size_t columns = table.index[dimensions - 1].size();
    if (table.values.size() != rows)
        throw std::invalid_argument(what + " has " + std::to_string(table.values.size()) +
                                    " value rows, its index needs " + std::to_string(rows));
    for (const auto& row : table.values) {
        if (row.size() != columns)
            throw std::invalid_argument(what + " has a row of " + std::to_string(row.size()) +
                                        " values, its index needs " + std::to_string(columns));
        for (double value : row)
            number(value, what);
    }
}

// ----------------------------------------------------------------------------
// Output
// ----------------------------------------------------------------------------

class Writer {
public:
    explicit Writer(const LibraryModel& library) : library_(library) {}

    std::string run() {
        if (!library_.header)
            throw std::invalid_argument("library '" + library_.name + "' has no header");
        for (const auto& tmpl : library_.templates) {
            check_template(tmpl);
            if (!templates_.emplace(tmpl.name, &tmpl).second)
                throw std::invalid_argument("template '" + tmpl.name + "' is given twice");
        }

        line(0, "library (" + group_name(library_.name, "library name") + ") {");
        write_header();
        for (const auto& tmpl : library_.templates)
            write_template(tmpl);

        std::set<std::string> cells;
        for (const auto& cell : library_.cells) {
            if (!cells.insert(cell.name).second)
                throw std::invalid_argument("cell '" + cell.name + "' is given twice");
            write_cell(cell);
        }
        line(0, "}");
        return out_.str();
    }

private:
    void line(int depth, const std::string& text) {
        out_ << std::string(2 * depth, ' ') << text << '\n';
    }

    void simple(int depth, const std::string& name, const std::string& value) {
        line(depth, name + " : " + value + ";");
    }

    void write_header() {
        const Header& header = *library_.header;

        if (!library_.comment.empty())
            simple(1, "comment", quoted(library_.comment, "library comment"));
        simple(1, "delay_model", "table_lookup");

        // Units
        const auto time = unit_parts(header.time_unit, time_units, "time unit");
        const auto voltage = unit_parts(header.voltage_unit, voltage_units, "voltage unit");
        const auto load = unit_parts(header.capacitance_unit, capacitance_units,
                                     "capacitance unit");
        simple(1, "time_unit", "\"" + time.first + time.second + "\"");
        simple(1, "voltage_unit", "\"" + voltage.first + voltage.second + "\"");
        simple(1, "current_unit", quoted(header.current_unit, "current unit"));
        simple(1, "leakage_power_unit", quoted(header.leakage_power_unit, "leakage power unit"));
        simple(1, "pulling_resistance_unit",
               quoted(header.pulling_resistance_unit, "pulling resistance unit"));
        line(1, "capacitive_load_unit (" + load.first + "," + load.second + ");");

        // Thresholds
        const std::pair<const char*, double> thresholds[] = {
            {"input_threshold_pct_rise",      header.input_threshold_rise},
            {"input_threshold_pct_fall",      header.input_threshold_fall},
            {"output_threshold_pct_rise",     header.output_threshold_rise},
            {"output_threshold_pct_fall",     header.output_threshold_fall},
            {"slew_lower_threshold_pct_rise", header.slew_lower_rise},
            {"slew_upper_threshold_pct_rise", header.slew_upper_rise},
            {"slew_lower_threshold_pct_fall", header.slew_lower_fall},
            {"slew_upper_threshold_pct_fall", header.slew_upper_fall},
            {"slew_derate_from_library",      header.slew_derate},
        };
        for (const auto& [name, value] : thresholds)
            simple(1, name, number(value, name));

        // Nominal conditions
        simple(1, "nom_process", number(header.nom_process, "nom_process"));
        const std::string nom_voltage =
            number(header.nom_voltage / header.voltage_unit, "nom_voltage");
        simple(1, "nom_voltage", nom_voltage);
        simple(1, "nom_temperature", number(header.nom_temperature, "nom_temperature"));
        const std::string conditions =
            group_name(header.operating_conditions, "operating conditions name");
        line(1, "operating_conditions (" + conditions + ") {");
        simple(2, "process", number(header.nom_process, "nom_process"));
        simple(2, "temperature", number(header.nom_temperature, "nom_temperature"));
        simple(2, "voltage", nom_voltage);
        line(1, "}");
        simple(1, "default_operating_conditions", conditions);
    }

    void write_template(const Template& tmpl) {
        line(1, tmpl.kind + " (" + group_name(tmpl.name, "template name") + ") {");
        for (std::size_t n = 0; n < tmpl.variables.size(); ++n)
            simple(2, "variable_" + std::to_string(n + 1), tmpl.variables[n]);
        for (std::size_t n = 0; n < tmpl.index.size(); ++n)
            line(2, "index_" + std::to_string(n + 1) + " (\"" +
                        joined(tmpl.index[n], "template index") + "\");");
        line(1, "}");
    }

    void write_cell(const CellModel& cell) {
        const std::string what = "cell '" + cell.name + "'";
        line(1, "cell (" + group_name(cell.name, "cell name") + ") {");
        if (!(cell.area >= 0))
            throw std::invalid_argument(what + " has a negative or missing area");
        simple(2, "area", number(cell.area, what + " area"));
        if (!cell.comment.empty())
            simple(2, "comment", quoted(cell.comment, what + " comment"));

        std::set<std::string> pins;
        for (const auto& pin : cell.pins)
            if (!pins.insert(pin.name).second)
                throw std::invalid_argument(what + " has pin '" + pin.name + "' twice");
        for (const auto& pin : cell.pins)
            write_pin(cell, pin, pins);

        if (cell.sequential)
            write_sequential(*cell.sequential, what, 2);
        if (cell.test_cell)
            write_test_cell(*cell.test_cell, what, pins);
        line(1, "}");
    }

    void write_test_cell(const TestCellModel& test, const std::string& cell_what, const std::set<std::string>& pins) {
        const std::string what = cell_what + " test_cell";
        line(2, "test_cell () {");
        for (const auto& pin : test.pins) {
            const std::string pin_what = what + " pin '" + pin.name + "'";
            if (!pins.count(pin.name))
                throw std::invalid_argument(pin_what + " is not a pin of the cell");
            if (!directions.count(pin.direction))
                throw std::invalid_argument(pin_what + " has unknown direction '" + pin.direction + "'");
            line(3, "pin (" + group_name(pin.name, "pin name") + ") {");
            simple(4, "direction", pin.direction);
            if (!pin.function.empty())
                simple(4, "function", quoted(pin.function, pin_what + " function"));
            if (!pin.signal_type.empty())
                simple(4, "signal_type", group_name(pin.signal_type, pin_what + " signal_type"));
            line(3, "}");
        }
        write_sequential(test.sequential, what, 3);
        line(2, "}");
    }

    void write_pin(const CellModel& cell, const PinModel& pin, const std::set<std::string>& pins) {
        const std::string what = "pin '" + cell.name + "/" + pin.name + "'";
        line(2, "pin (" + group_name(pin.name, "pin name") + ") {");
        if (!directions.count(pin.direction))
            throw std::invalid_argument(what + " has unknown direction '" + pin.direction + "'");
        simple(3, "direction", pin.direction);
        if (pin.clock)
            simple(3, "clock", "true");
        if (!pin.nextstate_type.empty())
            simple(3, "nextstate_type", group_name(pin.nextstate_type, what + " nextstate_type"));

        const std::pair<const char*, const std::optional<double>*> loads[] = {
            {"capacitance",      &pin.capacitance},
            {"rise_capacitance", &pin.rise_capacitance},
            {"fall_capacitance", &pin.fall_capacitance},
            {"max_transition",   &pin.max_transition},
            {"max_capacitance",  &pin.max_capacitance},
        };
        for (const auto& [name, value] : loads) {
            if (!value->has_value())
                continue;
            if (!(**value >= 0))
                throw std::invalid_argument(what + " has a negative " + name);
            simple(3, name, number(**value, what + " " + name));
        }

        if (!pin.function.empty()) {
            if (pin.direction == "input")
                throw std::invalid_argument(what + " is an input with a function");
            simple(3, "function", quoted(pin.function, what + " function"));
        }

        for (const auto& timing : pin.timings)
            write_timing(timing, what, pins);
        line(2, "}");
    }

    void write_timing(const TimingModel& timing, const std::string& pin_what,
                      const std::set<std::string>& pins) {
        const std::string what = pin_what + " timing to '" + timing.related_pin + "'";
        if (!pins.count(timing.related_pin))
            throw std::invalid_argument(what + " relates to a pin the cell does not have");
        if (!plain_word(timing.timing_type))
            throw std::invalid_argument(what + " has a malformed timing_type");
        if (timing.tables.empty())
            throw std::invalid_argument(what + " has no tables");

        line(3, "timing () {");
        simple(4, "related_pin", quoted(timing.related_pin, what + " related_pin"));
        simple(4, "timing_type", timing.timing_type);
        if (!timing.timing_sense.empty()) {
            if (!plain_word(timing.timing_sense))
                throw std::invalid_argument(what + " has a malformed timing_sense");
            simple(4, "timing_sense", timing.timing_sense);
        }
        if (!timing.when.empty())
            simple(4, "when", quoted(timing.when, what + " when"));
        if (!timing.sdf_cond.empty()) {
            if (timing.when.empty())
                throw std::invalid_argument(what + " has an sdf_cond without a when");
            simple(4, "sdf_cond", quoted(timing.sdf_cond, what + " sdf_cond"));
        }

        std::set<std::string> seen;
        for (const auto& [name, table] : timing.tables) {
            const std::string table_what = what + " " + name;
            if (!table_names.count(name))
                throw std::invalid_argument(table_what + " is not a known table name");
            if (!seen.insert(name).second)
                throw std::invalid_argument(table_what + " is given twice");
            check_table(table, templates_, table_what);
            write_table(name, table);
        }
        line(3, "}");
    }

    void write_table(const std::string& name, const Table& table) {
        line(4, name + " (" + group_name(table.template_name, "template name") + ") {");
        for (std::size_t n = 0; n < table.index.size(); ++n)
            line(5, "index_" + std::to_string(n + 1) + " (\"" +
                        joined(table.index[n], name + " index") + "\");");
        line(5, "values ( \\");
        for (std::size_t i = 0; i < table.values.size(); ++i) {
            const bool last = i + 1 == table.values.size();
            line(6, "\"" + joined(table.values[i], name + " values") + (last ? "\" \\" : "\", \\"));
        }
        line(5, ");");
        line(4, "}");
    }

    void write_sequential(const SequentialModel& sequential, const std::string& cell_what, int depth) {
        const std::string what = cell_what + " " + sequential.group + " group";
        const auto allowed = sequential_attributes.find(sequential.group);
        if (allowed == sequential_attributes.end())
            throw std::invalid_argument(cell_what + " has unknown sequential group '" +
                                        sequential.group + "'");

        std::string names = group_name(sequential.state, what + " state");
        if (!sequential.state_negated.empty())
            names += "," + group_name(sequential.state_negated, what + " negated state");

        std::set<std::string> seen;
        for (const auto& [name, value] : sequential.attributes) {
            if (!allowed->second.count(name))
                throw std::invalid_argument(what + " has unknown attribute '" + name + "'");
            if (!seen.insert(name).second)
                throw std::invalid_argument(what + " has attribute '" + name + "' twice");
            check_text(value, what + " " + name);
        }
        for (const auto& name : sequential_required.at(sequential.group))
            if (!seen.count(name))
                throw std::invalid_argument(what + " lacks attribute '" + name + "'");

        line(depth, sequential.group + " (" + names + ") {");
        for (const auto& [name, value] : sequential.attributes)
            simple(depth + 1, name, quoted(value, what + " " + name));
        line(depth, "}");
    }

    const LibraryModel& library_;
    std::map<std::string, const Template*> templates_;
    std::ostringstream out_;
};

}  // namespace

std::string write_library(const LibraryModel& library) {
    return Writer(library).run();
}

}  // namespace slipcq::liberty
