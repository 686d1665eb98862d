// ----------------------------------------------------------------------------
// header.cpp -- library units, thresholds and templates
// ----------------------------------------------------------------------------
#include "liberty/liberty.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <utility>

namespace slipcq::liberty {

// ----------------------------------------------------------------------------
// Numbers
// ----------------------------------------------------------------------------

namespace {

bool parse_double(const std::string& text, double& value) {
    if (text.empty())
        return false;
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end == begin + text.size() && errno == 0 && std::isfinite(value);
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

}  // namespace

double number_value(const Attribute& attr, std::size_t position, const std::string& file) {
    if (position >= attr.values.size())
        throw ParseError(file, attr.line, "attribute '" + attr.name + "' has no value " +
                                              std::to_string(position + 1));
    double value = 0;
    if (!parse_double(attr.values[position], value))
        throw ParseError(file, attr.line, "attribute '" + attr.name + "' is not a number: '" +
                                              attr.values[position] + "'");
    return value;
}

std::vector<double> number_list(const Attribute& attr, const std::string& file) {
    std::vector<double> list;
    for (const auto& text : attr.values) {
        std::size_t start = 0;
        for (;;) {
            const auto comma = text.find(',', start);
            const std::string entry =
                trim(text.substr(start, comma == std::string::npos ? std::string::npos
                                                                   : comma - start));
            double value = 0;
            if (entry.empty())
                throw ParseError(file, attr.line, "attribute '" + attr.name +
                                                      "' has an empty list entry");
            if (!parse_double(entry, value))
                throw ParseError(file, attr.line, "attribute '" + attr.name +
                                                      "' holds a non-number: '" + entry + "'");
            list.push_back(value);
            if (comma == std::string::npos)
                break;
            start = comma + 1;
        }
    }
    if (list.empty())
        throw ParseError(file, attr.line, "attribute '" + attr.name + "' is empty");
    return list;
}

namespace {

// ----------------------------------------------------------------------------
// Attribute access
// ----------------------------------------------------------------------------

std::string group_label(const Group& group) {
    std::string label = group.type + " (";
    for (std::size_t i = 0; i < group.names.size(); ++i)
        label += (i ? ", " : "") + group.names[i];
    return label + ")";
}

// The one attribute of that name, or nullptr; a repeat throws
const Attribute* single(const Group& group, const std::string& name, const std::string& file) {
    const Attribute* found = nullptr;
    for (const auto& attr : group.attributes) {
        if (attr.name != name)
            continue;
        if (found)
            throw ParseError(file, attr.line, "attribute '" + name + "' is repeated in " +
                                                  group_label(group));
        found = &attr;
    }
    return found;
}

const Attribute& required(const Group& group, const std::string& name, const std::string& file) {
    const Attribute* attr = single(group, name, file);
    if (!attr)
        throw ParseError(file, group.line, group_label(group) + " lacks attribute '" + name + "'");
    return *attr;
}

const std::string& simple_text(const Attribute& attr, const std::string& file) {
    if (attr.complex || attr.values.size() != 1)
        throw ParseError(file, attr.line, "attribute '" + attr.name +
                                              "' must be written as '" + attr.name +
                                              " : value ;'");
    if (attr.values.front().empty())
        throw ParseError(file, attr.line, "attribute '" + attr.name + "' is empty");
    return attr.values.front();
}

double simple_number(const Group& group, const std::string& name, const std::string& file) {
    const Attribute& attr = required(group, name, file);
    simple_text(attr, file);
    return number_value(attr, 0, file);
}

// ----------------------------------------------------------------------------
// Units
// ----------------------------------------------------------------------------

struct UnitName {
    const char* name;
    double scale;
};

const UnitName time_units[] = {
    {"s",  1.0},
    {"ms", 1e-3},
    {"us", 1e-6},
    {"ns", 1e-9},
    {"ps", 1e-12},
    {"fs", 1e-15},
};

const UnitName voltage_units[] = {
    {"V",  1.0},
    {"mV", 1e-3},
};

const UnitName capacitance_units[] = {
    {"nf", 1e-9},
    {"pf", 1e-12},
    {"ff", 1e-15},
    {"nF", 1e-9},
    {"pF", 1e-12},
    {"fF", 1e-15},
};

template <std::size_t N>
bool unit_scale(const UnitName (&units)[N], const std::string& name, double& scale) {
    for (const auto& unit : units) {
        if (name == unit.name) {
            scale = unit.scale;
            return true;
        }
    }
    return false;
}

// Multiplier and unit run together, as in "1ns" or "100ps"
template <std::size_t N>
double scaled_unit(const Attribute& attr, const UnitName (&units)[N], const std::string& file) {
    const std::string& text = simple_text(attr, file);
    std::size_t split = 0;
    while (split < text.size() && (std::isdigit(static_cast<unsigned char>(text[split])) ||
                                   text[split] == '.'))
        ++split;

    double multiplier = 0;
    double scale = 0;
    if (!parse_double(text.substr(0, split), multiplier) || !(multiplier > 0) ||
        !unit_scale(units, text.substr(split), scale))
        throw ParseError(file, attr.line, "attribute '" + attr.name +
                                              "' is not a known unit: '" + text + "'");
    return multiplier * scale;
}

double capacitance_unit(const Attribute& attr, const std::string& file) {
    if (!attr.complex || attr.values.size() != 2)
        throw ParseError(file, attr.line, "attribute '" + attr.name +
                                              "' must be written as '" + attr.name +
                                              " (1, pf) ;'");
    const double multiplier = number_value(attr, 0, file);
    double scale = 0;
    if (!(multiplier > 0) || !unit_scale(capacitance_units, attr.values[1], scale))
        throw ParseError(file, attr.line, "attribute '" + attr.name +
                                              "' is not a known unit: (" + attr.values[0] +
                                              ", " + attr.values[1] + ")");
    return multiplier * scale;
}

// ----------------------------------------------------------------------------
// Limits
// ----------------------------------------------------------------------------

double percent(const Group& library, const std::string& name, const std::string& file) {
    const double value = simple_number(library, name, file);
    if (value < 0 || value > 100)
        throw ParseError(file, library.attribute(name)->line,
                         "attribute '" + name + "' lies outside 0 to 100 percent");
    return value;
}

void check_slew_pair(const Group& library, double lower, double upper, const std::string& name,
                     const std::string& file) {
    if (!(lower < upper))
        throw ParseError(file, library.attribute(name)->line,
                         "attribute '" + name + "' must exceed the lower slew threshold");
}

// ----------------------------------------------------------------------------
// Templates
// ----------------------------------------------------------------------------

// Position N of 'prefix_N', or 0 where the name has another form
int numbered(const std::string& name, const std::string& prefix) {
    if (name.size() <= prefix.size() || name.compare(0, prefix.size(), prefix) != 0)
        return 0;
    int n = 0;
    for (std::size_t i = prefix.size(); i < name.size(); ++i) {
        if (!std::isdigit(static_cast<unsigned char>(name[i])) || n > 1000)
            return 0;
        n = n * 10 + (name[i] - '0');
    }
    return n;
}

void check_index(const std::vector<double>& index, const Attribute& attr,
                 const std::string& file) {
    for (std::size_t i = 1; i < index.size(); ++i)
        if (!(index[i] > index[i - 1]))
            throw ParseError(file, attr.line, "attribute '" + attr.name +
                                                  "' does not increase at entry " +
                                                  std::to_string(i + 1));
}

Template read_template(const Group& group, const std::string& file) {
    if (group.names.size() != 1 || group.names.front().empty())
        throw ParseError(file, group.line, group.type + " must carry exactly one name");

    Template tmpl;
    tmpl.name = group.names.front();
    tmpl.kind = group.type;

    const Attribute* variables[3] = {nullptr, nullptr, nullptr};
    const Attribute* indexes[3] = {nullptr, nullptr, nullptr};
    for (const auto& attr : group.attributes) {
        const int variable = numbered(attr.name, "variable_");
        const int index = numbered(attr.name, "index_");
        const int n = variable ? variable : index;
        if (n == 0)
            continue;
        if (n > 2)
            throw ParseError(file, attr.line, "template '" + tmpl.name + "' has '" + attr.name +
                                                  "', only one or two dimensions are supported");
        const Attribute*& slot = variable ? variables[n] : indexes[n];
        if (slot)
            throw ParseError(file, attr.line, "attribute '" + attr.name + "' is repeated in " +
                                                  group_label(group));
        slot = &attr;
    }

    if (!variables[1])
        throw ParseError(file, group.line, group_label(group) + " lacks attribute 'variable_1'");
    const int dimensions = variables[2] ? 2 : 1;
    for (int n = 1; n <= dimensions; ++n)
        tmpl.variables.push_back(simple_text(*variables[n], file));

    const int given = (indexes[1] ? 1 : 0) + (indexes[2] ? 1 : 0);
    if (indexes[2] && dimensions < 2)
        throw ParseError(file, indexes[2]->line, "template '" + tmpl.name +
                                                     "' has index_2 but no variable_2");
    if (given != 0 && given != dimensions)
        throw ParseError(file, group.line, group_label(group) +
                                               " must give an index for every variable or none");
    for (int n = 1; n <= given; ++n) {
        const Attribute& attr = *indexes[n];
        if (!attr.complex)
            throw ParseError(file, attr.line, "attribute '" + attr.name +
                                                  "' must be written as '" + attr.name +
                                                  " (\"...\") ;'");
        tmpl.index.push_back(number_list(attr, file));
        check_index(tmpl.index.back(), attr, file);
    }
    return tmpl;
}

}  // namespace

// ----------------------------------------------------------------------------
// Header
// ----------------------------------------------------------------------------

Header read_header(const Group& library, const std::string& file) {
    if (library.type != "library")
        throw ParseError(file, library.line, "expected a library group, found '" +
                                                 library.type + "'");
    if (library.names.size() != 1 || library.names.front().empty())
        throw ParseError(file, library.line, "library must carry exactly one name");

    Header header;
    header.file = file;
    header.library_name = library.names.front();

    // Units
    header.time_unit = scaled_unit(required(library, "time_unit", file), time_units, file);
    header.voltage_unit = scaled_unit(required(library, "voltage_unit", file), voltage_units, file);
    header.capacitance_unit = capacitance_unit(required(library, "capacitive_load_unit", file), file);
    header.current_unit = simple_text(required(library, "current_unit", file), file);
    header.leakage_power_unit = simple_text(required(library, "leakage_power_unit", file), file);
    header.pulling_resistance_unit =
        simple_text(required(library, "pulling_resistance_unit", file), file);

    // Thresholds
    header.input_threshold_rise  = percent(library, "input_threshold_pct_rise", file);
    header.input_threshold_fall  = percent(library, "input_threshold_pct_fall", file);
    header.output_threshold_rise = percent(library, "output_threshold_pct_rise", file);
    header.output_threshold_fall = percent(library, "output_threshold_pct_fall", file);
    header.slew_lower_rise       = percent(library, "slew_lower_threshold_pct_rise", file);
    header.slew_upper_rise       = percent(library, "slew_upper_threshold_pct_rise", file);
    header.slew_lower_fall       = percent(library, "slew_lower_threshold_pct_fall", file);
    header.slew_upper_fall       = percent(library, "slew_upper_threshold_pct_fall", file);
    check_slew_pair(library, header.slew_lower_rise, header.slew_upper_rise,
                    "slew_upper_threshold_pct_rise", file);
    check_slew_pair(library, header.slew_lower_fall, header.slew_upper_fall,
                    "slew_upper_threshold_pct_fall", file);

    header.slew_derate = simple_number(library, "slew_derate_from_library", file);
    if (!(header.slew_derate > 0 && header.slew_derate <= 1))
        throw ParseError(file, library.attribute("slew_derate_from_library")->line,
                         "attribute 'slew_derate_from_library' must lie in (0, 1]");

    // Nominal conditions
    header.nom_process = simple_number(library, "nom_process", file);
    header.nom_voltage = simple_number(library, "nom_voltage", file) * header.voltage_unit;
    header.nom_temperature = simple_number(library, "nom_temperature", file);
    if (!(header.nom_voltage > 0))
        throw ParseError(file, library.attribute("nom_voltage")->line,
                         "attribute 'nom_voltage' must be positive");

    const Attribute& conditions = required(library, "default_operating_conditions", file);
    header.operating_conditions = simple_text(conditions, file);
    if (!library.child("operating_conditions", header.operating_conditions))
        throw ParseError(file, conditions.line, "no operating_conditions group named '" +
                                                    header.operating_conditions + "'");

    // Templates
    for (const auto& group : library.groups) {
        if (group.type != "lu_table_template" && group.type != "power_lut_template")
            continue;
        Template tmpl = read_template(group, file);
        if (header.templates.count(tmpl.name))
            throw ParseError(file, group.line, "template '" + tmpl.name + "' is defined twice");
        header.templates.emplace(tmpl.name, std::move(tmpl));
    }
    return header;
}

}  // namespace slipcq::liberty
