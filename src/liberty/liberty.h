// ----------------------------------------------------------------------------
// liberty.h -- Liberty groups, header and tables
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <memory>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace slipcq::liberty {

// Error naming the file and line where reading stopped
struct ParseError : std::runtime_error {
    ParseError(const std::string& file, int line, const std::string& message);
    std::string file;
    int line;
};

// Parsed Liberty syntax
struct Attribute {
    std::string name;
    std::vector<std::string> values;  // one for 'a : b;', several for 'a (b, c);'
    bool complex = false;             // written as 'a (...)'
    int line = 0;
};

struct Group {
    std::string type;                 // library, cell, pin, timing, ...
    std::vector<std::string> names;   // the group's arguments, unquoted
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;

    const Attribute* attribute(const std::string& name) const;
    std::vector<const Group*> children(const std::string& type) const;
    const Group* child(const std::string& type, const std::string& name) const;
};

// Whole-file reader. Quoted strings, line continuations with '\', comments
// (/* */ and //) are accepted. Any other malformation throws ParseError.
Group read_file(const std::string& path);
Group read_text(const std::string& text, const std::string& file_name);

// Table template and index grid
struct Template {
    std::string name;
    std::string kind;                     // lu_table_template or power_lut_template
    std::vector<std::string> variables;   // variable_1, variable_2
    std::vector<std::vector<double>> index;
};

// Header facts that characterization needs. Times in seconds, capacitances
// in farads, voltages in volts after unit scaling.
struct Header {
    std::string file;
    std::string library_name;
    double time_unit = 0;                 // seconds per Liberty time unit
    double capacitance_unit = 0;          // farads per Liberty capacitance unit
    double voltage_unit = 0;
    std::string current_unit;             // as written
    std::string leakage_power_unit;
    std::string pulling_resistance_unit;
    double input_threshold_rise = 0;      // percent
    double input_threshold_fall = 0;
    double output_threshold_rise = 0;
    double output_threshold_fall = 0;
    double slew_lower_rise = 0;
    double slew_upper_rise = 0;
    double slew_lower_fall = 0;
    double slew_upper_fall = 0;
    double slew_derate = 0;
    double nom_process = 0;
    double nom_voltage = 0;               // volts
    double nom_temperature = 0;
    std::string operating_conditions;     // name of default operating conditions
    std::map<std::string, Template> templates;
};

// Reads and checks the header of a shipped library. Every attribute above is
// required; a missing one throws ParseError naming the file and the library
// group's line.
Header read_header(const Group& library, const std::string& file);

// Two-dimensional table in Liberty units as written: values[i][j] belongs to
// index[0][i] and index[1][j]. A one-dimensional table holds a single row,
// values[0][i] for index[0][i], as Liberty writes it. A table on Liberty's
// built-in template 'scalar' has no index and the single value values[0][0].
struct Table {
    std::string template_name;
    std::vector<std::vector<double>> index;
    std::vector<std::vector<double>> values;
};

// Reads a table group (cell_rise, rise_constraint, ...); index_N falls back
// to the template's. Throws ParseError on a shape mismatch.
Table read_table(const Group& table, const Header& header);

// Finds the table of a cell: pin, related_pin, timing_type and table name
// (e.g. "D", "CLK", "setup_rising", "rise_constraint"). nullopt if absent.
// Only timing groups without 'when' are searched.
std::optional<Table> find_table(const Group& library, const Header& header,
                                const std::string& cell, const std::string& pin,
                                const std::string& related_pin,
                                const std::string& timing_type,
                                const std::string& table_name);

// Same, for the timing group whose 'when' is exactly the given condition.
// An empty condition selects the group without 'when'. A missing
// timing_type counts as combinational. Two matching groups that both hold
// the table throw ParseError.
std::optional<Table> find_table(const Group& library, const Header& header,
                                const std::string& cell, const std::string& pin,
                                const std::string& related_pin,
                                const std::string& timing_type,
                                const std::string& table_name,
                                const std::string& when);

// Bilinear interpolation with linear extrapolation outside the grid, on a
// one- or two-dimensional table. x runs along index_1 and y along index_2.
// y is ignored on a one-dimensional table, and a scalar table gives its
// value. Throws std::invalid_argument on a table whose shape disagrees with
// its index or on a non-finite point.
double interpolate(const Table& table, double x, double y);

// Liberty's built-in template of a one-value table
extern const char* const scalar_template;

// Value checks shared by the header and table readers. Both throw
// ParseError at the attribute's line.
double number_value(const Attribute& attr, std::size_t position, const std::string& file);
std::vector<double> number_list(const Attribute& attr, const std::string& file);

}  // namespace slipcq::liberty
