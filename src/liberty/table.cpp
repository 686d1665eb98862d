// ----------------------------------------------------------------------------
// table.cpp -- table lookup and interpolation
// ----------------------------------------------------------------------------
#include "liberty/liberty.h"

#include <cmath>
#include <sstream>

namespace slipcq::liberty {

const char* const scalar_template = "scalar";

namespace {

const Attribute* single(const Group& group, const std::string& name, const std::string& file) {
    const Attribute* found = nullptr;
    for (const auto& attr : group.attributes) {
        if (attr.name != name)
            continue;
        if (found)
            throw ParseError(file, attr.line, "attribute '" + name + "' is repeated in table '" +
                                                  group.type + "'");
        found = &attr;
    }
    return found;
}

const Attribute& values_of(const Group& group, const std::string& file) {
    const Attribute* values = single(group, "values", file);
    if (!values)
        throw ParseError(file, group.line, "table '" + group.type + "' lacks attribute 'values'");
    if (!values->complex)
        throw ParseError(file, values->line, "attribute 'values' must be written as "
                                             "'values (\"...\") ;'");
    return *values;
}

Table read_scalar(const Group& group, const std::string& file) {
    for (const auto& attr : group.attributes)
        if (attr.name.compare(0, 6, "index_") == 0)
            throw ParseError(file, attr.line, "scalar table '" + group.type + "' has '" +
                                                  attr.name + "'");
    const Attribute& values = values_of(group, file);
    const std::vector<double> numbers = number_list(values, file);
    if (values.values.size() != 1 || numbers.size() != 1)
        throw ParseError(file, values.line, "scalar table '" + group.type +
                                                "' must hold exactly one value");
    Table table;
    table.template_name = scalar_template;
    table.values = {numbers};
    return table;
}

}  // namespace

// ----------------------------------------------------------------------------
// Table reading
// ----------------------------------------------------------------------------

Table read_table(const Group& group, const Header& header) {
    const std::string& file = header.file;
    if (group.names.size() != 1)
        throw ParseError(file, group.line, "table '" + group.type + "' must name one template");

    const auto found = header.templates.find(group.names.front());
    if (found == header.templates.end()) {
        if (group.names.front() == scalar_template)
            return read_scalar(group, file);
        throw ParseError(file, group.line, "table '" + group.type + "' names unknown template '" +
                                               group.names.front() + "'");
    }
    const Template& tmpl = found->second;
    const std::size_t dimensions = tmpl.variables.size();

    Table table;
    table.template_name = tmpl.name;

    // Index, own or inherited
    for (const auto& attr : group.attributes) {
        if (attr.name.compare(0, 6, "index_") != 0)
            continue;
        const std::string number = attr.name.substr(6);
        if (number != "1" && (number != "2" || dimensions < 2))
            throw ParseError(file, attr.line, "table '" + group.type + "' has '" + attr.name +
                                                  "' but template '" + tmpl.name + "' has " +
                                                  std::to_string(dimensions) + " variable(s)");
    }
    for (std::size_t n = 0; n < dimensions; ++n) {
        const std::string name = "index_" + std::to_string(n + 1);
        const Attribute* own = single(group, name, file);
        if (own) {
            if (!own->complex)
                throw ParseError(file, own->line, "attribute '" + name +
                                                      "' must be written as '" + name +
                                                      " (\"...\") ;'");
            std::vector<double> index = number_list(*own, file);
            for (std::size_t i = 1; i < index.size(); ++i)
                if (!(index[i] > index[i - 1]))
                    throw ParseError(file, own->line, "attribute '" + name +
                                                          "' does not increase at entry " +
                                                          std::to_string(i + 1));
            table.index.push_back(std::move(index));
        } else if (n < tmpl.index.size()) {
            table.index.push_back(tmpl.index[n]);
        } else {
            throw ParseError(file, group.line, "table '" + group.type + "' has no " + name +
                                                   " and template '" + tmpl.name +
                                                   "' gives none");
        }
    }

    // Values, one quoted row per index_1 entry
    const Attribute* values = &values_of(group, file);
    const std::size_t rows = dimensions == 2 ? table.index[0].size() : 1;
    const std::size_t columns = table.index[dimensions - 1].size();
    if (values->values.size() != rows)
        throw ParseError(file, values->line, "table '" + group.type + "' has " +
                                                 std::to_string(values->values.size()) +
                                                 " value rows, expected " + std::to_string(rows));
    for (const auto& text : values->values) {
        const Attribute row{values->name, {text}, true, values->line};
        std::vector<double> numbers = number_list(row, file);
        if (numbers.size() != columns)
            throw ParseError(file, values->line, "table '" + group.type + "' has a row of " +
                                                     std::to_string(numbers.size()) +
                                                     " values, expected " + std::to_string(columns));
        table.values.push_back(std::move(numbers));
    }
    return table;
}

// ----------------------------------------------------------------------------
// Table lookup
// ----------------------------------------------------------------------------

namespace {

bool names_pin(const std::string& list, const std::string& pin) {
    std::istringstream words(list);
    std::string word;
    while (words >> word)
        if (word == pin)
            return true;
    return false;
}

std::string text_of(const Group& group, const std::string& name, const std::string& missing) {
    const Attribute* attr = group.attribute(name);
    if (!attr || attr->values.empty())
        return missing;
    return attr->values.front();
}

}  // namespace

std::optional<Table> find_table(const Group& library, const Header& header,
                                const std::string& cell, const std::string& pin,
                                const std::string& related_pin,
                                const std::string& timing_type,
                                const std::string& table_name) {
    return find_table(library, header, cell, pin, related_pin, timing_type, table_name, "");
}

std::optional<Table> find_table(const Group& library, const Header& header,
                                const std::string& cell, const std::string& pin,
                                const std::string& related_pin,
                                const std::string& timing_type,
                                const std::string& table_name,
                                const std::string& when) {
    const Group* cell_group = library.child("cell", cell);
    if (!cell_group)
        return std::nullopt;
    const Group* pin_group = cell_group->child("pin", pin);
    if (!pin_group)
        return std::nullopt;

    const Group* chosen = nullptr;
    for (const Group* timing : pin_group->children("timing")) {
        if (!names_pin(text_of(*timing, "related_pin", ""), related_pin) ||
            text_of(*timing, "timing_type", "combinational") != timing_type ||
            text_of(*timing, "when", "") != when)
            continue;
        for (const Group* table : timing->children(table_name)) {
            if (chosen)
                throw ParseError(header.file, table->line,
                                 "more than one '" + table_name + "' table for " + cell + "/" +
                                     pin + " related to " + related_pin + " (" + timing_type +
                                     ")");
            chosen = table;
        }
    }
    if (!chosen)
        return std::nullopt;
    return read_table(*chosen, header);
}

// ----------------------------------------------------------------------------
// Interpolation
// ----------------------------------------------------------------------------

namespace {

// Lower end of the interval used for value; the end intervals serve
// values outside the axis, so those are extrapolated
std::size_t interval(const std::vector<double>& axis, double value) {
    const std::size_t size = axis.size();
    if (size <= 1 || value <= axis.front())
        return 0;
    if (value >= axis.back())
        return size - 2;
    std::size_t lower = 0;
    std::size_t upper = size - 1;
    while (upper - lower > 1) {
        const std::size_t middle = (lower + upper) / 2;
        if (value >= axis[middle])
            lower = middle;
        else
            upper = middle;
    }
    return lower;
}

// Fraction of the way from axis[i] to axis[i + 1]; zero on a one-point axis
double fraction(const std::vector<double>& axis, std::size_t i, double value) {
    if (axis.size() <= 1)
        return 0.0;
    return (value - axis[i]) / (axis[i + 1] - axis[i]);
}

void check_shape(const Table& table) {
    const std::size_t dimensions = table.index.size();
    if (dimensions == 0) {
        if (table.values.size() != 1 || table.values[0].size() != 1)
            throw std::invalid_argument("table '" + table.template_name +
                                        "' has no index and more or less than one value");
        return;
    }
    if (dimensions > 2)
        throw std::invalid_argument("table '" + table.template_name + "' has " +
                                    std::to_string(dimensions) + " index axes, expected 1 or 2");
    for (const auto& axis : table.index) {
        if (axis.empty())
            throw std::invalid_argument("table '" + table.template_name + "' has an empty index");
        for (std::size_t i = 1; i < axis.size(); ++i)
            if (!(axis[i] > axis[i - 1]))
                throw std::invalid_argument("table '" + table.template_name +
                                            "' has an index that does not increase");
    }
    const std::size_t rows = dimensions == 2 ? table.index[0].size() : 1;
    const std::size_t columns = table.index[dimensions - 1].size();
    if (table.values.size() != rows)
        throw std::invalid_argument("table '" + table.template_name + "' has " +
                                    std::to_string(table.values.size()) + " value rows, expected " +
                                    std::to_string(rows));
    for (const auto& row : table.values)
        if (row.size() != columns)
            throw std::invalid_argument("table '" + table.template_name + "' has a row of " +
                                        std::to_string(row.size()) + " values, expected " +
                                        std::to_string(columns));
}

}  // namespace

double interpolate(const Table& table, double x, double y) {
    check_shape(table);
    if ((table.index.size() >= 1 && !std::isfinite(x)) ||
        (table.index.size() == 2 && !std::isfinite(y)))
        throw std::invalid_argument("table '" + table.template_name +
                                    "' looked up at a non-finite point");

    if (table.index.empty())
        return table.values[0][0];

    if (table.index.size() == 1) {
        const auto& axis = table.index[0];
        const auto& row = table.values[0];
        if (axis.size() == 1)
            return row[0];
        const std::size_t i = interval(axis, x);
        const double dx = fraction(axis, i, x);
        return (1 - dx) * row[i] + dx * row[i + 1];
    }

    // Same weights as OpenSTA's two-dimensional lookup, with one-point
    // axes reducing to a line or a constant
    const auto& axis1 = table.index[0];
    const auto& axis2 = table.index[1];
    const std::size_t i = interval(axis1, x);
    const std::size_t j = interval(axis2, y);
    const std::size_t i1 = axis1.size() > 1 ? i + 1 : i;
    const std::size_t j1 = axis2.size() > 1 ? j + 1 : j;
    const double dx = fraction(axis1, i, x);
    const double dy = fraction(axis2, j, y);

    const double y00 = table.values[i][j];
    const double y10 = table.values[i1][j];
    const double y01 = table.values[i][j1];
    const double y11 = table.values[i1][j1];
    return (1 - dx) * (1 - dy) * y00
         +      dx  * (1 - dy) * y10
         +      dx  *      dy  * y11
         + (1 - dx) *      dy  * y01;
}

}  // namespace slipcq::liberty
