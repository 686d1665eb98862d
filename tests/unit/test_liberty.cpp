// ----------------------------------------------------------------------------
// test_liberty.cpp -- Liberty reader, header, tables and writer
// ----------------------------------------------------------------------------
#include "liberty/liberty.h"
#include "liberty/writer.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>

using namespace slipcq::liberty;

namespace {

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

const std::string small_name = "small.lib";

std::string case_path(const std::string& name) {
    return std::string(SLIPCQ_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

std::string case_text(const std::string& name) {
    std::ifstream in(case_path(name), std::ios::binary);
    if (!in)
        throw std::runtime_error("test case missing: " + name);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::size_t count_of(const std::string& text, const std::string& needle) {
    std::size_t count = 0;
    for (auto at = text.find(needle); at != std::string::npos; at = text.find(needle, at + 1))
        ++count;
    return count;
}

// Replaces the one occurrence of from; anything else is a broken test
std::string replace_once(std::string text, const std::string& from, const std::string& to) {
    if (count_of(text, from) != 1)
        throw std::logic_error("expected exactly one '" + from + "' in the case text");
    return text.replace(text.find(from), from.size(), to);
}

// Line number of the one occurrence of needle
int line_of(const std::string& text, const std::string& needle) {
    if (count_of(text, needle) != 1)
        throw std::logic_error("expected exactly one '" + needle + "' in the case text");
    const auto at = text.find(needle);
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
}

// Drops the whole line holding needle
std::string drop_line(const std::string& text, const std::string& needle) {
    if (count_of(text, needle) != 1)
        throw std::logic_error("expected exactly one '" + needle + "' in the case text");
    const auto at = text.find(needle);
    const auto begin = text.rfind('\n', at) + 1;
    const auto end = text.find('\n', at);
    return text.substr(0, begin) + text.substr(end + 1);
}

ParseError parse_error(const std::function<void()>& action) {
    try {
        action();
    } catch (const ParseError& error) {
        return error;
    }
    throw std::logic_error("no ParseError was thrown");
}

ParseError header_error(const std::string& text) {
    return parse_error([&] { read_header(read_text(text, small_name), small_name); });
}

Header small_header(const Group& library) {
    return read_header(library, small_name);
}

std::string kit_library_path() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw std::runtime_error("PDK_ROOT is not set");
    return std::string(root) +
           "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
}

// Rows 1, 2, 4 by columns 10, 20, 40, 80, not bilinear across cells
Table grid_table() {
    Table table;
    table.template_name = "grid";
    table.index = {{1, 2, 4}, {10, 20, 40, 80}};
    table.values = {{1, 3, 7, 15}, {2, 5, 11, 23}, {6, 10, 19, 40}};
    return table;
}

Table line_table() {
    Table table;
    table.template_name = "line";
    table.index = {{0.1, 0.3, 0.9}};
    table.values = {{0.5, 0.75, 1.5}};
    return table;
}

}  // namespace

// ----------------------------------------------------------------------------
// Tokenizer and parser
// ----------------------------------------------------------------------------

TEST(LibertyReader, ReadsGroupsAttributesAndLines) {
    const std::string text = case_text(small_name);
    const Group library = read_file(case_path(small_name));

    EXPECT_EQ(library.type, "library");
    ASSERT_EQ(library.names.size(), 1u);
    EXPECT_EQ(library.names[0], "nokit_small");
    EXPECT_EQ(library.line, line_of(text, "library (nokit_small)"));

    const Attribute* comment = library.attribute("comment");
    ASSERT_NE(comment, nullptr);
    EXPECT_FALSE(comment->complex);
    EXPECT_EQ(comment->values, std::vector<std::string>{"reader test case"});
    EXPECT_EQ(comment->line, line_of(text, "comment : \"reader"));

    const Attribute* load = library.attribute("capacitive_load_unit");
    ASSERT_NE(load, nullptr);
    EXPECT_TRUE(load->complex);
    EXPECT_EQ(load->values, (std::vector<std::string>{"1", "ff"}));

    const Group* slow = library.child("operating_conditions", "nokit_slow");
    ASSERT_NE(slow, nullptr);
    EXPECT_EQ(slow->line, line_of(text, "operating_conditions (\"nokit_slow\")"));
    EXPECT_EQ(library.children("cell").size(), 2u);
    EXPECT_EQ(library.child("cell", "nokit_none"), nullptr);
}

TEST(LibertyReader, KeepsQuotedListAsOneValue) {
    const Group library = read_file(case_path(small_name));
    const Group* grid = library.child("lu_table_template", "delay_3x4");
    ASSERT_NE(grid, nullptr);
    const Attribute* index = grid->attribute("index_2");
    ASSERT_NE(index, nullptr);
    EXPECT_EQ(index->values, std::vector<std::string>{"10, 20, 40, 80"});

    const Group* cell = library.child("cell", "nokit_dff");
    ASSERT_NE(cell, nullptr);
    const Group* power = cell->child("pin", "Q")->children("internal_power").at(0);
    const Attribute* values = power->children("rise_power").at(0)->attribute("values");
    ASSERT_NE(values, nullptr);
    EXPECT_EQ(values->values, (std::vector<std::string>{"1.5, 2.5", "3.5, 4.75"}));
}

TEST(LibertyReader, JoinsContinuedLines) {
    const std::string text = case_text(small_name);
    const Group library = read_text(text, small_name);
    const Group* cell = library.child("cell", "nokit_dff");
    const Group* table = cell->child("pin", "D")->children("timing").at(0)->children(
        "rise_constraint").at(0);
    const Attribute* values = table->attribute("values");
    ASSERT_NE(values, nullptr);
    EXPECT_EQ(values->values.size(), 3u);
    EXPECT_EQ(values->values[2], "6, 10, 19, 40");
    EXPECT_EQ(values->line, line_of(text, "values ( \\\n            \"1, 3, 7, 15\""));

    // Line counting resumes after the continued string
    const Group* statetable = cell->children("statetable").at(0);
    EXPECT_EQ(statetable->names, (std::vector<std::string>{"CLK D", "IQ"}));
    const std::string rows = statetable->attribute("table")->values.at(0);
    EXPECT_EQ(rows.find('\n'), std::string::npos);
    EXPECT_EQ(rows.find('\\'), std::string::npos);
    EXPECT_NE(rows.find("R L : - : L ,"), std::string::npos);
    EXPECT_NE(rows.find("R H : - : H "), std::string::npos);
    EXPECT_EQ(cell->children("ff").at(0)->line, line_of(text, "ff (IQ,IQN)"));
}

TEST(LibertyReader, SkipsBothCommentForms) {
    const std::string text = case_text(small_name);
    const std::string commented = replace_once(
        text, "  area : 4;", "  /* area : 5;\n  */ area : 4; // area : 6;\n  // area : 7;");
    const Group library = read_text(commented, small_name);
    const Group* cell = library.child("cell", "nokit_and2");
    ASSERT_EQ(cell->attributes.size(), 1u);
    EXPECT_EQ(cell->attributes[0].values[0], "4");
    EXPECT_EQ(cell->attributes[0].line, line_of(text, "  area : 4;") + 1);
    EXPECT_EQ(cell->child("pin", "A")->line, line_of(text, "pin (A)") + 2);
}

TEST(LibertyReader, ErrorNamesFileAndLine) {
    const std::string text = replace_once(case_text(small_name), "area : 12.5;", "area : 12.5 @;");
    const ParseError error = parse_error([&] { read_text(text, "case_bad.lib"); });
    EXPECT_EQ(error.file, "case_bad.lib");
    EXPECT_EQ(error.line, line_of(text, "area : 12.5 @;"));
    const std::string what = error.what();
    EXPECT_NE(what.find("case_bad.lib:" + std::to_string(error.line) + ":"), std::string::npos);
}

TEST(LibertyReader, RefusesMissingSemicolon) {
    const std::string text = case_text(small_name);

    const std::string simple = replace_once(text, "area : 12.5;", "area : 12.5");
    EXPECT_EQ(parse_error([&] { read_text(simple, small_name); }).line,
              line_of(simple, "area : 12.5"));

    const std::string complex = replace_once(text, "capacitive_load_unit (1,ff);",
                                             "capacitive_load_unit (1,ff)");
    EXPECT_EQ(parse_error([&] { read_text(complex, small_name); }).line,
              line_of(complex, "capacitive_load_unit"));
}

TEST(LibertyReader, RefusesUnbalancedBraces) {
    const std::string text = case_text(small_name);

    const std::string unclosed = text.substr(0, text.rfind('}'));
    const ParseError open = parse_error([&] { read_text(unclosed, small_name); });
    EXPECT_EQ(open.line, line_of(text, "library (nokit_small)"));

    const std::string extra = text + "}\n";
    EXPECT_GT(parse_error([&] { read_text(extra, small_name); }).line,
              line_of(text, "cell (nokit_and2)"));

    const std::string inner = replace_once(text, "      next_state : \"D\";\n    }\n",
                                           "      next_state : \"D\";\n");
    EXPECT_EQ(parse_error([&] { read_text(inner, small_name); }).file, small_name);
}

TEST(LibertyReader, RefusesUnterminatedStringAndComment) {
    const std::string text = case_text(small_name);

    const std::string string = replace_once(text, "comment : \"reader test case\";",
                                            "comment : \"reader test case;");
    const ParseError quote = parse_error([&] { read_text(string, small_name); });
    EXPECT_EQ(quote.line, line_of(string, "comment : \"reader"));
    EXPECT_NE(std::string(quote.what()).find("unterminated string"), std::string::npos);

    const std::string at_end = text + "/* trailing";
    const ParseError comment = parse_error([&] { read_text(at_end, small_name); });
    EXPECT_EQ(comment.line, line_of(at_end, "/* trailing"));
    EXPECT_NE(std::string(comment.what()).find("unterminated comment"), std::string::npos);

    EXPECT_THROW(read_text(text + "\"", small_name), ParseError);
}

TEST(LibertyReader, RefusesGarbage) {
    const std::string text = case_text(small_name);
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"area : 12.5;", "area = 12.5;"},
        {"area : 12.5;", "area 12.5;"},
        {"area : 12.5;", "area : 12.5 13;"},
        {"area : 12.5;", "area : ;"},
        {"area : 12.5;", "# area : 12.5;"},
        {"area : 12.5;", "area : 12.5; \\ x"},
        {"area : 12.5;", "area (12.5, );"},
        {"area : 12.5;", "area ();"},
        {"area : 12.5;", "area (12.5 13);"},
        {"area : 12.5;", "\"area\" : 12.5;"},
        {"area : 12.5;", "area : 12.5;;"},
        {"area : 12.5;", "area : 12.5; }"},
    };
    for (const auto& [from, to] : cases) {
        const std::string bad = replace_once(text, from, to);
        const ParseError error = parse_error([&] { read_text(bad, small_name); });
        EXPECT_EQ(error.file, small_name) << to;
        EXPECT_GT(error.line, 0) << to;
    }
}

TEST(LibertyReader, RefusesFileWithoutOneGroup) {
    const std::string text = case_text(small_name);
    EXPECT_THROW(read_text("", small_name), ParseError);
    EXPECT_THROW(read_text("  /* nothing */ \n // still nothing\n", small_name), ParseError);
    EXPECT_THROW(read_text(text + text, small_name), ParseError);

    const std::string body = text.substr(text.find("library (nokit_small)"));
    EXPECT_THROW(read_text("comment : \"alone\";\n" + body, small_name), ParseError);
    EXPECT_NO_THROW(read_text(body, small_name));
}

TEST(LibertyReader, RefusesDeepNesting) {
    std::string text;
    for (int i = 0; i < 70; ++i)
        text += "g () {\n";
    for (int i = 0; i < 70; ++i)
        text += "}\n";
    EXPECT_THROW(read_text(text, small_name), ParseError);
}

TEST(LibertyReader, MissingFileThrowsWithName) {
    const auto path = (std::filesystem::temp_directory_path() / "slipcq_no_such.lib").string();
    std::filesystem::remove(path);
    const ParseError error = parse_error([&] { read_file(path); });
    EXPECT_EQ(error.file, path);
    EXPECT_NE(std::string(error.what()).find(path), std::string::npos);
}

TEST(LibertyReader, EmptyFileThrows) {
    const auto path = (std::filesystem::temp_directory_path() / "slipcq_empty.lib").string();
    std::ofstream(path).close();
    const ParseError error = parse_error([&] { read_file(path); });
    std::filesystem::remove(path);
    EXPECT_EQ(error.file, path);
    EXPECT_NE(std::string(error.what()).find("empty"), std::string::npos);
}

// ----------------------------------------------------------------------------
// Header
// ----------------------------------------------------------------------------

TEST(LibertyHeader, ReadsEveryField) {
    const Header header = small_header(read_file(case_path(small_name)));
    EXPECT_EQ(header.file, small_name);
    EXPECT_EQ(header.library_name, "nokit_small");
    EXPECT_DOUBLE_EQ(header.time_unit, 1e-10);
    EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-15);
    EXPECT_DOUBLE_EQ(header.voltage_unit, 1.0);
    EXPECT_EQ(header.current_unit, "1mA");
    EXPECT_EQ(header.leakage_power_unit, "1nW");
    EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
    EXPECT_EQ(header.input_threshold_rise, 55);
    EXPECT_EQ(header.input_threshold_fall, 45);
    EXPECT_EQ(header.output_threshold_rise, 60);
    EXPECT_EQ(header.output_threshold_fall, 40);
    EXPECT_EQ(header.slew_lower_rise, 10);
    EXPECT_EQ(header.slew_upper_rise, 90);
    EXPECT_EQ(header.slew_lower_fall, 30);
    EXPECT_EQ(header.slew_upper_fall, 70);
    EXPECT_EQ(header.slew_derate, 0.5);
    EXPECT_EQ(header.nom_process, 1.5);
    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.32);
    EXPECT_EQ(header.nom_temperature, -40);
    EXPECT_EQ(header.operating_conditions, "nokit_fast");

    ASSERT_EQ(header.templates.size(), 3u);
    const Template& delay = header.templates.at("delay_3x4");
    EXPECT_EQ(delay.kind, "lu_table_template");
    EXPECT_EQ(delay.variables, (std::vector<std::string>{"input_net_transition",
                                                         "total_output_net_capacitance"}));
    EXPECT_EQ(delay.index, (std::vector<std::vector<double>>{{1, 2, 4}, {10, 20, 40, 80}}));
    const Template& pulse = header.templates.at("pulse_3");
    EXPECT_EQ(pulse.variables.size(), 1u);
    EXPECT_EQ(pulse.index, (std::vector<std::vector<double>>{{0.1, 0.3, 0.9}}));
    EXPECT_EQ(header.templates.at("energy_2x2").kind, "power_lut_template");
}

TEST(LibertyHeader, ScalesUnits) {
    const std::string text = case_text(small_name);
    struct Case {
        std::string from, to;
        double Header::*field;
        double expected;
    };
    const std::vector<Case> cases = {
        {"time_unit : \"100ps\"", "time_unit : \"1ns\"", &Header::time_unit, 1e-9},
        {"time_unit : \"100ps\"", "time_unit : \"10ps\"", &Header::time_unit, 1e-11},
        {"capacitive_load_unit (1,ff)", "capacitive_load_unit (1,pf)",
         &Header::capacitance_unit, 1e-12},
        {"capacitive_load_unit (1,ff)", "capacitive_load_unit (10, ff)",
         &Header::capacitance_unit, 1e-14},
        {"voltage_unit : \"1V\"", "voltage_unit : \"1mV\"", &Header::voltage_unit, 1e-3},
        {"voltage_unit : \"1V\"", "voltage_unit : \"1mV\"", &Header::nom_voltage, 1.32e-3},
    };
    for (const auto& c : cases) {
        const Header header = small_header(read_text(replace_once(text, c.from, c.to), small_name));
        EXPECT_DOUBLE_EQ(header.*c.field, c.expected) << c.to;
    }
}

TEST(LibertyHeader, RefusesUnknownUnits) {
    const std::string text = case_text(small_name);
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"time_unit : \"100ps\"", "time_unit : \"1xs\""},
        {"time_unit : \"100ps\"", "time_unit : \"0ns\""},
        {"time_unit : \"100ps\"", "time_unit : \"ns\""},
        {"time_unit : \"100ps\"", "time_unit (1, ns)"},
        {"voltage_unit : \"1V\"", "voltage_unit : \"1A\""},
        {"capacitive_load_unit (1,ff)", "capacitive_load_unit (1,qf)"},
        {"capacitive_load_unit (1,ff)", "capacitive_load_unit (1)"},
        {"capacitive_load_unit (1,ff)", "capacitive_load_unit (-1,ff)"},
        {"capacitive_load_unit (1,ff)", "capacitive_load_unit : \"1ff\""},
    };
    for (const auto& [from, to] : cases) {
        const std::string bad = replace_once(text, from, to);
        const ParseError error = header_error(bad);
        EXPECT_EQ(error.line, line_of(bad, to)) << to;
    }
}

TEST(LibertyHeader, MissingAttributeNamesLibraryLine) {
    const std::string text = case_text(small_name);
    const int library_line = line_of(text, "library (nokit_small)");
    const std::vector<std::string> names = {
        "time_unit", "voltage_unit", "capacitive_load_unit", "current_unit",
        "leakage_power_unit", "pulling_resistance_unit",
        "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature",
        "default_operating_conditions",
    };
    for (const auto& name : names) {
        const std::string needle =
            "  " + name + (name == "capacitive_load_unit" ? " (" : " :");
        const ParseError error = header_error(drop_line(text, needle));
        EXPECT_EQ(error.file, small_name) << name;
        EXPECT_EQ(error.line, library_line) << name;
        EXPECT_NE(std::string(error.what()).find("'" + name + "'"), std::string::npos) << name;
    }
}

TEST(LibertyHeader, RefusesGarbledNumbers) {
    const std::string text = case_text(small_name);
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"nom_voltage : 1.32;", "nom_voltage : abc;"},
        {"nom_voltage : 1.32;", "nom_voltage : 1.32V;"},
        {"nom_process : 1.5;", "nom_process : \"\";"},
        {"nom_temperature : -40;", "nom_temperature : nan;"},
        {"nom_temperature : -40;", "nom_temperature : 1e999;"},
        {"input_threshold_pct_rise : 55;", "input_threshold_pct_rise : 55%;"},
        {"nom_process : 1.5;", "nom_process (1.5, 2);"},
    };
    for (const auto& [from, to] : cases) {
        const std::string bad = replace_once(text, from, to);
        EXPECT_EQ(header_error(bad).line, line_of(bad, to)) << to;
    }
}

TEST(LibertyHeader, ChecksLimits) {
    const std::string text = case_text(small_name);
    const std::vector<std::pair<std::string, std::string>> good = {
        {"input_threshold_pct_rise : 55;", "input_threshold_pct_rise : 100;"},
        {"input_threshold_pct_rise : 55;", "input_threshold_pct_rise : 0;"},
        {"slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : 89.99;"},
        {"slew_derate_from_library : 0.5;", "slew_derate_from_library : 1;"},
        {"nom_voltage : 1.32;", "nom_voltage : 0.001;"},
    };
    for (const auto& [from, to] : good)
        EXPECT_NO_THROW(small_header(read_text(replace_once(text, from, to), small_name))) << to;

    const std::vector<std::pair<std::string, std::string>> bad = {
        {"input_threshold_pct_rise : 55;", "input_threshold_pct_rise : 100.01;"},
        {"output_threshold_pct_fall : 40;", "output_threshold_pct_fall : -0.01;"},
        {"slew_derate_from_library : 0.5;", "slew_derate_from_library : 1.01;"},
        {"slew_derate_from_library : 0.5;", "slew_derate_from_library : 0;"},
        {"nom_voltage : 1.32;", "nom_voltage : 0;"},
    };
    for (const auto& [from, to] : bad) {
        const std::string changed = replace_once(text, from, to);
        EXPECT_EQ(header_error(changed).line, line_of(changed, to)) << to;
    }

    // Lower slew threshold reaching the upper one, for rise and for fall
    const std::string rise = replace_once(text, "slew_lower_threshold_pct_rise : 10;",
                                          "slew_lower_threshold_pct_rise : 90;");
    EXPECT_EQ(header_error(rise).line, line_of(rise, "slew_upper_threshold_pct_rise"));
    const std::string fall = replace_once(text, "slew_upper_threshold_pct_fall : 70;",
                                          "slew_upper_threshold_pct_fall : 29;");
    EXPECT_EQ(header_error(fall).line, line_of(fall, "slew_upper_threshold_pct_fall"));
}

TEST(LibertyHeader, RefusesRepeatsAndDanglingNames) {
    const std::string text = case_text(small_name);

    const std::string repeated = replace_once(text, "  nom_voltage : 1.32;\n",
                                              "  nom_voltage : 1.32;\n  nom_voltage : 1.2;\n");
    EXPECT_EQ(header_error(repeated).line, line_of(repeated, "nom_voltage : 1.2;"));

    const std::string dangling = replace_once(text, "default_operating_conditions : nokit_fast;",
                                              "default_operating_conditions : nokit_none;");
    EXPECT_EQ(header_error(dangling).line, line_of(dangling, "nokit_none"));

    const std::string quoted = replace_once(text, "default_operating_conditions : nokit_fast;",
                                            "default_operating_conditions : \"nokit_slow\";");
    EXPECT_EQ(small_header(read_text(quoted, small_name)).operating_conditions, "nokit_slow");

    const Group library = read_text(text, small_name);
    const Group* cell = library.child("cell", "nokit_dff");
    EXPECT_EQ(parse_error([&] { read_header(*cell, small_name); }).line, cell->line);
}

TEST(LibertyHeader, RefusesMalformedTemplates) {
    const std::string text = case_text(small_name);
    const std::string pulse = "    variable_1 : constrained_pin_transition;\n"
                              "    index_1 (\"0.1, 0.3, 0.9\");\n";
    const std::vector<std::pair<std::string, std::string>> cases = {
        {pulse, pulse + "    variable_2 : related_pin_transition;\n"},
        {pulse, pulse + "    index_2 (\"1, 2\");\n"},
        {pulse, pulse + "    variable_3 : time;\n"},
        {pulse, "    index_1 (\"0.1, 0.3, 0.9\");\n"},
        {pulse, "    variable_1 : constrained_pin_transition;\n    index_1 (\"0.1, 0.3, 0.3\");\n"},
        {pulse, "    variable_1 : constrained_pin_transition;\n    index_1 (\"0.3, 0.1, 0.9\");\n"},
        {pulse, "    variable_1 : constrained_pin_transition;\n    index_1 (\"0.1, , 0.9\");\n"},
        {pulse, "    variable_1 : constrained_pin_transition;\n    index_1 (\"0.1, 0.3x\");\n"},
        {pulse, "    variable_1 : constrained_pin_transition;\n    index_1 : 0.1;\n"},
        {pulse, pulse + "    variable_1 : time;\n"},
        {"lu_table_template (pulse_3)", "lu_table_template (delay_3x4)"},
        {"lu_table_template (pulse_3)", "lu_table_template ()"},
    };
    for (const auto& [from, to] : cases)
        EXPECT_EQ(header_error(replace_once(text, from, to)).file, small_name) << to;

    // A template with no index at all is legal Liberty
    const std::string bare = replace_once(text, pulse,
                                          "    variable_1 : constrained_pin_transition;\n");
    const Group library = read_text(bare, small_name);
    const Header header = small_header(library);
    EXPECT_TRUE(header.templates.at("pulse_3").index.empty());

    // Tables on it must then carry their own index
    const ParseError error = parse_error([&] {
        find_table(library, header, "nokit_dff", "CLK", "CLK", "min_pulse_width",
                   "rise_constraint");
    });
    EXPECT_EQ(error.line, line_of(bare, "rise_constraint (pulse_3)"));
}

// ----------------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------------

TEST(LibertyTable, ReadsInheritedAndOwnIndex) {
    const Group library = read_file(case_path(small_name));
    const Header header = small_header(library);

    const auto rise = find_table(library, header, "nokit_dff", "D", "CLK", "setup_rising",
                                 "rise_constraint");
    ASSERT_TRUE(rise.has_value());
    EXPECT_EQ(rise->template_name, "delay_3x4");
    EXPECT_EQ(rise->index, grid_table().index);
    EXPECT_EQ(rise->values, grid_table().values);

    const auto fall = find_table(library, header, "nokit_dff", "D", "CLK", "setup_rising",
                                 "fall_constraint");
    ASSERT_TRUE(fall.has_value());
    EXPECT_EQ(fall->index, (std::vector<std::vector<double>>{{0.5, 1.5, 3}, {5, 15, 25, 35}}));
    EXPECT_EQ(fall->values[2][3], -12);
    EXPECT_EQ(fall->values[0][1], -2);

    const auto pulse = find_table(library, header, "nokit_dff", "CLK", "CLK", "min_pulse_width",
                                  "rise_constraint");
    ASSERT_TRUE(pulse.has_value());
    EXPECT_EQ(pulse->index, line_table().index);
    EXPECT_EQ(pulse->values, line_table().values);

    const Group* power = library.child("cell", "nokit_dff")->child("pin", "Q")
                             ->children("internal_power").at(0)->children("rise_power").at(0);
    const Table energy = read_table(*power, header);
    EXPECT_EQ(energy.values, (std::vector<std::vector<double>>{{1.5, 2.5}, {3.5, 4.75}}));
}

TEST(LibertyTable, ReadsScalarTable) {
    const std::string text = replace_once(case_text(small_name),
                                          "rise_constraint (pulse_3) {\n"
                                          "          values (\"0.5, 0.75, 1.5\");",
                                          "rise_constraint (scalar) {\n"
                                          "          values (\"0.625\");");
    const Group library = read_text(text, small_name);
    const auto table = find_table(library, small_header(library), "nokit_dff", "CLK", "CLK",
                                  "min_pulse_width", "rise_constraint");
    ASSERT_TRUE(table.has_value());
    EXPECT_TRUE(table->index.empty());
    EXPECT_EQ(table->values, (std::vector<std::vector<double>>{{0.625}}));
    EXPECT_EQ(interpolate(*table, 7, 9), 0.625);

    const std::string two = replace_once(text, "values (\"0.625\");", "values (\"0.625, 1\");");
    const Group bad = read_text(two, small_name);
    EXPECT_THROW(find_table(bad, small_header(bad), "nokit_dff", "CLK", "CLK",
                            "min_pulse_width", "rise_constraint"),
                 ParseError);
}

TEST(LibertyTable, FindsByWhenInBothOrders) {
    const Group library = read_file(case_path(small_name));
    const Header header = small_header(library);

    // Q lists the plain group first, QN lists it last
    const auto q_plain = find_table(library, header, "nokit_dff", "Q", "CLK", "rising_edge",
                                    "cell_rise");
    const auto q_when = find_table(library, header, "nokit_dff", "Q", "CLK", "rising_edge",
                                   "cell_rise", "D");
    const auto qn_plain = find_table(library, header, "nokit_dff", "QN", "CLK", "rising_edge",
                                     "cell_fall");
    const auto qn_when = find_table(library, header, "nokit_dff", "QN", "CLK", "rising_edge",
                                    "cell_fall", "D");
    ASSERT_TRUE(q_plain && q_when && qn_plain && qn_when);
    EXPECT_EQ(q_plain->values[0][0], 11);
    EXPECT_EQ(q_when->values[0][0], 111);
    EXPECT_EQ(qn_plain->values[0][0], 311);
    EXPECT_EQ(qn_when->values[0][0], 211);
}

TEST(LibertyTable, FindsCombinationalAndPinLists) {
    const Group library = read_file(case_path(small_name));
    const Header header = small_header(library);
    for (const std::string pin : {"A", "B"}) {
        const auto table = find_table(library, header, "nokit_and2", "Y", pin, "combinational",
                                      "cell_rise");
        ASSERT_TRUE(table.has_value()) << pin;
        EXPECT_EQ(table->values[0][2], 7);
    }
}

TEST(LibertyTable, AbsentTableIsNullopt) {
    const Group library = read_file(case_path(small_name));
    const Header header = small_header(library);
    EXPECT_FALSE(find_table(library, header, "nokit_none", "D", "CLK", "setup_rising",
                            "rise_constraint"));
    EXPECT_FALSE(find_table(library, header, "nokit_dff", "E", "CLK", "setup_rising",
                            "rise_constraint"));
    EXPECT_FALSE(find_table(library, header, "nokit_dff", "D", "Q", "setup_rising",
                            "rise_constraint"));
    EXPECT_FALSE(find_table(library, header, "nokit_dff", "D", "CLK", "hold_rising",
                            "rise_constraint"));
    EXPECT_FALSE(find_table(library, header, "nokit_dff", "D", "CLK", "setup_rising",
                            "cell_rise"));
    EXPECT_FALSE(find_table(library, header, "nokit_dff", "Q", "CLK", "rising_edge",
                            "cell_rise", "!D"));
    EXPECT_FALSE(find_table(library, header, "nokit_dff", "Q", "CL", "rising_edge",
                            "cell_rise"));
}

TEST(LibertyTable, AmbiguousTableThrows) {
    const std::string text = drop_line(case_text(small_name),
                                       "when : \"D\";\n        cell_rise");
    const Group library = read_text(text, small_name);
    const ParseError error = parse_error([&] {
        find_table(library, small_header(library), "nokit_dff", "Q", "CLK", "rising_edge",
                   "cell_rise");
    });
    EXPECT_EQ(error.line, line_of(text, "cell_rise (delay_3x4) {\n          values (\"111"));
}

TEST(LibertyTable, RefusesShapeMismatch) {
    const std::string text = case_text(small_name);
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"\"2, 5, 11, 23\"", "\"2, 5, 11\""},
        {"\"2, 5, 11, 23\"", "\"2, 5, 11, 23, 47\""},
        {"            \"2, 5, 11, 23\", \\\n", ""},
        {"\"6, 10, 19, 40\" \\\n", "\"6, 10, 19, 40\", \\\n            \"7, 11, 20, 41\" \\\n"},
        {"\"2, 5, 11, 23\"", "\"2, 5, x, 23\""},
        {"\"2, 5, 11, 23\"", "\"2, 5,, 23\""},
    };
    for (const auto& [from, to] : cases) {
        const std::string bad = replace_once(text, from, to);
        const Group library = read_text(bad, small_name);
        const ParseError error = parse_error([&] {
            find_table(library, small_header(library), "nokit_dff", "D", "CLK", "setup_rising",
                       "rise_constraint");
        });
        EXPECT_EQ(error.line, line_of(bad, "values ( \\\n            \"1, 3, 7, 15\"")) << to;
    }

    const std::string line = replace_once(text, "values (\"0.5, 0.75, 1.5\");",
                                          "values (\"0.5, 0.75\");");
    const Group library = read_text(line, small_name);
    EXPECT_THROW(find_table(library, small_header(library), "nokit_dff", "CLK", "CLK",
                            "min_pulse_width", "rise_constraint"),
                 ParseError);
}

TEST(LibertyTable, RefusesBadIndexAndTemplate) {
    const std::string text = case_text(small_name);
    const std::string own = "index_1 (\"0.5, 1.5, 3\");";
    const std::vector<std::pair<std::string, std::string>> cases = {
        {own, "index_1 (\"0.5, 1.5\");"},
        {own, "index_1 (\"0.5, 3, 1.5\");"},
        {own, own + " index_3 (\"1, 2\");"},
        {own, own + " index_1 (\"0.5, 1.5, 3\");"},
        {own, "index_1 : 0.5;"},
        {"fall_constraint (delay_3x4)", "fall_constraint (delay_9x9)"},
        {"fall_constraint (delay_3x4)", "fall_constraint (delay_3x4, pulse_3)"},
        {"            \"-5, -6, -7, -8\", \\\n", ""},
    };
    for (const auto& [from, to] : cases) {
        const Group library = read_text(replace_once(text, from, to), small_name);
        EXPECT_THROW(find_table(library, small_header(library), "nokit_dff", "D", "CLK",
                                "setup_rising", "fall_constraint"),
                     ParseError)
            << to;
    }

    const std::string second = replace_once(text, "values (\"0.5, 0.75, 1.5\");",
                                            "index_2 (\"1, 2\"); values (\"0.5, 0.75, 1.5\");");
    const Group library = read_text(second, small_name);
    EXPECT_THROW(find_table(library, small_header(library), "nokit_dff", "CLK", "CLK",
                            "min_pulse_width", "rise_constraint"),
                 ParseError);

    const std::string none = replace_once(text, "values (\"0.5, 0.75, 1.5\");", "");
    const Group empty = read_text(none, small_name);
    EXPECT_THROW(find_table(empty, small_header(empty), "nokit_dff", "CLK", "CLK",
                            "min_pulse_width", "rise_constraint"),
                 ParseError);
}

// ----------------------------------------------------------------------------
// Interpolation
// ----------------------------------------------------------------------------

TEST(LibertyInterpolate, HitsGridPoints) {
    const Table table = grid_table();
    EXPECT_DOUBLE_EQ(interpolate(table, 1, 10), 1);
    EXPECT_DOUBLE_EQ(interpolate(table, 2, 20), 5);
    EXPECT_DOUBLE_EQ(interpolate(table, 4, 10), 6);
    EXPECT_DOUBLE_EQ(interpolate(table, 1, 80), 15);
    EXPECT_DOUBLE_EQ(interpolate(table, 4, 80), 40);
}

TEST(LibertyInterpolate, OffGridInBothAxes) {
    const Table table = grid_table();
    // Cell rows 1..2, columns 10..20: dx 0.5, dy 0.5 over corners 1, 2, 3, 5
    EXPECT_DOUBLE_EQ(interpolate(table, 1.5, 15), 2.75);
    // Cell rows 1..2, columns 20..40: dx 0.25, dy 0.5 over corners 3, 5, 7, 11
    EXPECT_DOUBLE_EQ(interpolate(table, 1.25, 30), 5.75);
    // Last interval of both axes: dx 0.5, dy 0.5 over corners 11, 19, 23, 40
    EXPECT_DOUBLE_EQ(interpolate(table, 3, 60), 23.25);
    // Last interval, unequal weights: dx 0.75, dy 0.25 over the same corners
    EXPECT_DOUBLE_EQ(interpolate(table, 3.5, 50),
                     0.25 * 0.75 * 11 + 0.75 * 0.75 * 19 + 0.75 * 0.25 * 40 + 0.25 * 0.25 * 23);
}

TEST(LibertyInterpolate, ExtrapolatesBeyondBothEnds) {
    const Table table = grid_table();
    // Below both axes: first cell, dx -1, dy -0.5
    EXPECT_DOUBLE_EQ(interpolate(table, 0, 5), -0.5);
    // Above both axes: last cell, dx 2, dy 1.5
    EXPECT_DOUBLE_EQ(interpolate(table, 6, 100), 72);
    // Below x, above y: corners 7, 11, 15, 23 with dx -1, dy 1.5
    EXPECT_DOUBLE_EQ(interpolate(table, 0, 100), 9);
    // Above x, below y: corners 2, 6, 5, 10 with dx 2, dy -0.5
    EXPECT_DOUBLE_EQ(interpolate(table, 6, 5),
                     (-1) * 1.5 * 2 + 2 * 1.5 * 6 + 2 * (-0.5) * 10 + (-1) * (-0.5) * 5);
}

TEST(LibertyInterpolate, OneDimensionUsesX) {
    const Table table = line_table();
    EXPECT_DOUBLE_EQ(interpolate(table, 0.3, 0), 0.75);
    EXPECT_DOUBLE_EQ(interpolate(table, 0.2, 1e9), 0.625);
    EXPECT_DOUBLE_EQ(interpolate(table, 0.6, -1e9), 1.125);
    EXPECT_DOUBLE_EQ(interpolate(table, 1.2, 0), 1.875);
    EXPECT_DOUBLE_EQ(interpolate(table, 0, 0), 0.375);
}

TEST(LibertyInterpolate, OnePointAxes) {
    Table row;
    row.template_name = "row";
    row.index = {{2}, {10, 20}};
    row.values = {{1, 3}};
    EXPECT_DOUBLE_EQ(interpolate(row, 99, 15), 2);
    EXPECT_DOUBLE_EQ(interpolate(row, -99, 30), 5);

    Table column;
    column.template_name = "column";
    column.index = {{10, 20}, {2}};
    column.values = {{1}, {3}};
    EXPECT_DOUBLE_EQ(interpolate(column, 5, 99), 0);

    Table point;
    point.template_name = "point";
    point.index = {{0.5}};
    point.values = {{4}};
    EXPECT_DOUBLE_EQ(interpolate(point, 3, 0), 4);
}

TEST(LibertyInterpolate, RefusesShapeMismatch) {
    Table rows = grid_table();
    rows.values.pop_back();
    EXPECT_THROW(interpolate(rows, 1, 10), std::invalid_argument);

    Table columns = grid_table();
    columns.values[1].push_back(47);
    EXPECT_THROW(interpolate(columns, 1, 10), std::invalid_argument);

    Table short_row = grid_table();
    short_row.values[2].pop_back();
    EXPECT_THROW(interpolate(short_row, 1, 10), std::invalid_argument);

    Table line = line_table();
    line.values.push_back({1, 2, 3});
    EXPECT_THROW(interpolate(line, 0.2, 0), std::invalid_argument);

    Table flat = grid_table();
    flat.index[1] = {10, 20, 20, 80};
    EXPECT_THROW(interpolate(flat, 1, 10), std::invalid_argument);

    Table empty;
    EXPECT_THROW(interpolate(empty, 1, 10), std::invalid_argument);

    Table cube = grid_table();
    cube.index.push_back({1, 2});
    EXPECT_THROW(interpolate(cube, 1, 10), std::invalid_argument);

    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(interpolate(grid_table(), nan, 10), std::invalid_argument);
    EXPECT_THROW(interpolate(grid_table(), 1, nan), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// Shipped library
// ----------------------------------------------------------------------------

TEST(LibertyKit, ParsesTypicalLibraryQuickly) {
    const std::string path = kit_library_path();
    const auto start = std::chrono::steady_clock::now();
    const Group library = read_file(path);
    const Header header = read_header(library, path);
    const double seconds =
        std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    EXPECT_LT(seconds, 2.0);

    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header.voltage_unit, 1.0);
    EXPECT_EQ(header.operating_conditions, header.library_name);
    EXPECT_GT(header.nom_voltage, 0);
    EXPECT_LT(header.slew_lower_rise, header.slew_upper_rise);
    EXPECT_FALSE(header.templates.empty());

    // Every timing and power table of every cell reads with a consistent shape
    std::size_t tables = 0;
    for (const Group* cell : library.children("cell")) {
        for (const Group* pin : cell->children("pin")) {
            for (const auto& arc : pin->groups) {
                if (arc.type != "timing" && arc.type != "internal_power")
                    continue;
                for (const auto& group : arc.groups) {
                    const Table table = read_table(group, header);
                    ASSERT_NO_THROW(interpolate(table, 0.1, 0.01)) << cell->names[0];
                    ++tables;
                }
            }
        }
    }
    EXPECT_GT(tables, 1000u);

    const auto setup = find_table(library, header, "sg13g2_dfrbp_1", "D", "CLK", "setup_rising",
                                  "rise_constraint");
    ASSERT_TRUE(setup.has_value());
    ASSERT_EQ(setup->index.size(), 2u);
    EXPECT_DOUBLE_EQ(interpolate(*setup, setup->index[0][1], setup->index[1][2]),
                     setup->values[1][2]);
}

// ----------------------------------------------------------------------------
// Writer
// ----------------------------------------------------------------------------

namespace {

Header writer_header() {
    Header header;
    header.file = "case_dfrbp.lib";
    header.library_name = "case_dfrbp_typ";
    header.time_unit = 1e-9;
    header.capacitance_unit = 1e-12;
    header.voltage_unit = 1.0;
    header.current_unit = "1uA";
    header.leakage_power_unit = "1pW";
    header.pulling_resistance_unit = "1kohm";
    header.input_threshold_rise = 50;
    header.input_threshold_fall = 50;
    header.output_threshold_rise = 50;
    header.output_threshold_fall = 50;
    header.slew_lower_rise = 20;
    header.slew_upper_rise = 80;
    header.slew_lower_fall = 20;
    header.slew_upper_fall = 80;
    header.slew_derate = 1;
    header.nom_process = 1;
    header.nom_voltage = 1.2;
    header.nom_temperature = 25;
    header.operating_conditions = "case_typ";
    return header;
}

Template delay_template() {
    return {"delay_3x3", "lu_table_template",
            {"input_net_transition", "total_output_net_capacitance"},
            {{0.02, 0.5, 2.5}, {0.001, 0.05, 0.3}}};
}

Template constraint_template() {
    return {"constraint_3x3", "lu_table_template",
            {"constrained_pin_transition", "related_pin_transition"},
            {{0.02, 0.5, 2.5}, {0.02, 0.5, 2.5}}};
}

Table delay_table(double base) {
    const Template tmpl = delay_template();
    return {tmpl.name, tmpl.index,
            {{base, base + 0.21, base + 0.93},
             {base + 0.05, base + 0.27, base + 1.01},
             {base + 0.18, base + 0.42, base + 1.22}}};
}

Table constraint_table(double base) {
    const Template tmpl = constraint_template();
    return {tmpl.name, tmpl.index,
            {{base, base - 0.02, base - 0.07},
             {base + 0.06, base + 0.03, base - 0.01},
             {base + 0.19, base + 0.15, base + 0.08}}};
}

PinModel output_pin(const std::string& name, const std::string& function, double base) {
    PinModel pin;
    pin.name = name;
    pin.direction = "output";
    pin.function = function;
    pin.max_capacitance = 0.3;
    TimingModel timing;
    timing.related_pin = "CLK";
    timing.timing_type = "rising_edge";
    timing.timing_sense = "non_unate";
    timing.tables = {{"cell_rise", delay_table(base)},
                     {"rise_transition", delay_table(base / 4)},
                     {"cell_fall", delay_table(base + 0.011)},
                     {"fall_transition", delay_table(base / 5)}};
    pin.timings.push_back(timing);
    return pin;
}

CellModel dfrbp_cell() {
    CellModel cell;
    cell.name = "case_dfrbp";
    cell.area = 52.6176;
    cell.comment = "rising edge flip-flop with low reset";

    PinModel clk;
    clk.name = "CLK";
    clk.direction = "input";
    clk.clock = true;
    clk.capacitance = 0.0028;
    clk.rise_capacitance = 0.00297;
    clk.fall_capacitance = 0.00254;
    clk.max_transition = 2.5;

    PinModel d;
    d.name = "D";
    d.direction = "input";
    d.nextstate_type = "data";
    d.capacitance = 0.00155;
    d.max_transition = 2.5;
    TimingModel setup;
    setup.related_pin = "CLK";
    setup.timing_type = "setup_rising";
    setup.tables = {{"rise_constraint", constraint_table(0.081)},
                    {"fall_constraint", constraint_table(0.124)}};
    TimingModel hold;
    hold.related_pin = "CLK";
    hold.timing_type = "hold_rising";
    hold.tables = {{"rise_constraint", constraint_table(-0.036)},
                   {"fall_constraint", constraint_table(-0.052)}};
    d.timings = {setup, hold};

    PinModel reset;
    reset.name = "RESET_B";
    reset.direction = "input";
    reset.capacitance = 0.00513;
    reset.max_transition = 2.5;

    cell.pins = {output_pin("Q", "IQ", 0.19), output_pin("Q_N", "IQN", 0.23), clk, d, reset};
    cell.sequential = SequentialModel{
        "ff", "IQ", "IQN", {{"clocked_on", "CLK"}, {"next_state", "D"}, {"clear", "!RESET_B"}}};
    return cell;
}

struct WriterCase {
    Header header = writer_header();
    LibraryModel library;

    WriterCase() {
        library.name = "case_dfrbp_typ";
        library.comment = "writer test case";
        library.header = &header;
        library.templates = {delay_template(), constraint_template()};
        library.cells = {dfrbp_cell()};
    }
};

std::vector<std::pair<std::string, Table>>& q_tables(LibraryModel& library) {
    return library.cells[0].pins[0].timings[0].tables;
}

}  // namespace

TEST(LibertyWriter, MatchesCaseLibrary) {
    WriterCase model;
    EXPECT_EQ(write_library(model.library), case_text("case_dfrbp.lib"));
}

TEST(LibertyWriter, RoundTrips) {
    WriterCase model;
    const std::string text = write_library(model.library);
    EXPECT_EQ(write_library(model.library), text);

    const Group library = read_text(text, "round_trip.lib");
    const Header header = read_header(library, "round_trip.lib");
    const Header& source = model.header;
    EXPECT_EQ(header.library_name, model.library.name);
    EXPECT_DOUBLE_EQ(header.time_unit, source.time_unit);
    EXPECT_DOUBLE_EQ(header.capacitance_unit, source.capacitance_unit);
    EXPECT_DOUBLE_EQ(header.voltage_unit, source.voltage_unit);
    EXPECT_EQ(header.current_unit, source.current_unit);
    EXPECT_EQ(header.leakage_power_unit, source.leakage_power_unit);
    EXPECT_EQ(header.pulling_resistance_unit, source.pulling_resistance_unit);
    EXPECT_EQ(header.input_threshold_rise, source.input_threshold_rise);
    EXPECT_EQ(header.input_threshold_fall, source.input_threshold_fall);
    EXPECT_EQ(header.output_threshold_rise, source.output_threshold_rise);
    EXPECT_EQ(header.output_threshold_fall, source.output_threshold_fall);
    EXPECT_EQ(header.slew_lower_rise, source.slew_lower_rise);
    EXPECT_EQ(header.slew_upper_rise, source.slew_upper_rise);
    EXPECT_EQ(header.slew_lower_fall, source.slew_lower_fall);
    EXPECT_EQ(header.slew_upper_fall, source.slew_upper_fall);
    EXPECT_EQ(header.slew_derate, source.slew_derate);
    EXPECT_EQ(header.nom_process, source.nom_process);
    EXPECT_DOUBLE_EQ(header.nom_voltage, source.nom_voltage);
    EXPECT_EQ(header.nom_temperature, source.nom_temperature);
    EXPECT_EQ(header.operating_conditions, source.operating_conditions);

    ASSERT_EQ(header.templates.size(), 2u);
    for (const auto& tmpl : model.library.templates) {
        const Template& read = header.templates.at(tmpl.name);
        EXPECT_EQ(read.kind, tmpl.kind);
        EXPECT_EQ(read.variables, tmpl.variables);
        EXPECT_EQ(read.index, tmpl.index);
    }

    const CellModel& cell = model.library.cells[0];
    std::size_t compared = 0;
    for (const auto& pin : cell.pins) {
        for (const auto& timing : pin.timings) {
            for (const auto& [name, table] : timing.tables) {
                const auto read = find_table(library, header, cell.name, pin.name,
                                             timing.related_pin, timing.timing_type, name);
                ASSERT_TRUE(read.has_value()) << pin.name << " " << name;
                EXPECT_EQ(read->template_name, table.template_name);
                EXPECT_EQ(read->index, table.index);
                ASSERT_EQ(read->values.size(), table.values.size());
                for (std::size_t i = 0; i < table.values.size(); ++i)
                    for (std::size_t j = 0; j < table.values[i].size(); ++j)
                        EXPECT_NEAR(read->values[i][j], table.values[i][j],
                                    5e-6 * std::fabs(table.values[i][j]));
                ++compared;
            }
        }
    }
    EXPECT_EQ(compared, 12u);

    const Group* written = library.child("cell", cell.name);
    ASSERT_NE(written, nullptr);
    EXPECT_EQ(written->attribute("area")->values[0], "52.6176");
    EXPECT_EQ(written->child("pin", "Q")->attribute("function")->values[0], "IQ");
    EXPECT_EQ(written->child("pin", "CLK")->attribute("clock")->values[0], "true");
    EXPECT_EQ(written->child("pin", "D")->attribute("nextstate_type")->values[0], "data");
    const Group* ff = written->child("ff", "IQ");
    ASSERT_NE(ff, nullptr);
    EXPECT_EQ(ff->names, (std::vector<std::string>{"IQ", "IQN"}));
    EXPECT_EQ(ff->attribute("clear")->values[0], "!RESET_B");
}

TEST(LibertyWriter, WritesSixSignificantDigits) {
    WriterCase model;
    q_tables(model.library)[0].second.values[1][1] = 0.123456789;
    q_tables(model.library)[0].second.values[1][2] = 1234567.8;
    q_tables(model.library)[0].second.values[2][0] = -0.0;
    const std::string text = write_library(model.library);
    EXPECT_NE(text.find("\"0.24, 0.123457, 1.23457e+06\""), std::string::npos);
    EXPECT_NE(text.find("\"0, 0.61, 1.41\""), std::string::npos);
}

TEST(LibertyWriter, KeepsSequentialOrder) {
    WriterCase forward;
    const std::string first = write_library(forward.library);
    EXPECT_LT(first.find("clocked_on"), first.find("next_state"));
    EXPECT_LT(first.find("next_state : \"D\""), first.find("clear : \"!RESET_B\""));

    WriterCase reverse;
    auto& attributes = reverse.library.cells[0].sequential->attributes;
    std::reverse(attributes.begin(), attributes.end());
    const std::string second = write_library(reverse.library);
    EXPECT_GT(second.find("clocked_on"), second.find("next_state"));
    EXPECT_GT(second.find("next_state : \"D\""), second.find("clear : \"!RESET_B\""));
}

TEST(LibertyWriter, WritesUnits) {
    WriterCase model;
    model.header.time_unit = 1e-10;
    model.header.capacitance_unit = 1e-15;
    model.header.voltage_unit = 1e-3;
    model.header.nom_voltage = 1.2;
    const std::string text = write_library(model.library);
    EXPECT_NE(text.find("time_unit : \"100ps\";"), std::string::npos);
    EXPECT_NE(text.find("capacitive_load_unit (1,ff);"), std::string::npos);
    EXPECT_NE(text.find("voltage_unit : \"1mV\";"), std::string::npos);
    EXPECT_NE(text.find("nom_voltage : 1200;"), std::string::npos);
    EXPECT_DOUBLE_EQ(read_header(read_text(text, "units.lib"), "units.lib").nom_voltage, 1.2);

    for (const double bad : {3e-9, 0.0, -1e-9}) {
        WriterCase odd;
        odd.header.time_unit = bad;
        EXPECT_THROW(write_library(odd.library), std::invalid_argument) << bad;
    }
}

TEST(LibertyWriter, WritesScalarTable) {
    WriterCase model;
    Table scalar;
    scalar.template_name = scalar_template;
    scalar.values = {{0.375}};
    q_tables(model.library).push_back({"rise_constraint", scalar});
    const std::string text = write_library(model.library);
    const Group library = read_text(text, "scalar.lib");
    const auto read = find_table(library, read_header(library, "scalar.lib"), "case_dfrbp", "Q",
                                 "CLK", "rising_edge", "rise_constraint");
    ASSERT_TRUE(read.has_value());
    EXPECT_EQ(read->values, scalar.values);

    q_tables(model.library).back().second.values = {{0.375, 0.5}};
    EXPECT_THROW(write_library(model.library), std::invalid_argument);
}

TEST(LibertyWriter, RefusesShapeMismatch) {
    const std::vector<std::function<void(Table&)>> breaks = {
        [](Table& t) { t.values.pop_back(); },
        [](Table& t) { t.values.push_back({1, 2, 3}); },
        [](Table& t) { t.values[1].pop_back(); },
        [](Table& t) { t.values[2].push_back(9); },
        [](Table& t) { t.index.pop_back(); },
        [](Table& t) { t.index[0] = {0.02, 0.5, 0.5}; },
        [](Table& t) { t.values[0][0] = std::numeric_limits<double>::infinity(); },
    };
    for (std::size_t n = 0; n < breaks.size(); ++n) {
        WriterCase model;
        breaks[n](q_tables(model.library)[2].second);
        EXPECT_THROW(write_library(model.library), std::invalid_argument) << n;
    }
}

TEST(LibertyWriter, RefusesUnknownTemplate) {
    WriterCase model;
    q_tables(model.library)[1].second.template_name = "delay_9x9";
    EXPECT_THROW(write_library(model.library), std::invalid_argument);

    WriterCase dropped;
    dropped.library.templates.pop_back();
    EXPECT_THROW(write_library(dropped.library), std::invalid_argument);

    WriterCase twice;
    twice.library.templates.push_back(delay_template());
    EXPECT_THROW(write_library(twice.library), std::invalid_argument);

    WriterCase kind;
    kind.library.templates[0].kind = "lu_table";
    EXPECT_THROW(write_library(kind.library), std::invalid_argument);
}

TEST(LibertyWriter, RefusesMalformedModel) {
    const std::vector<std::function<void(LibraryModel&)>> breaks = {
        [](LibraryModel& m) { m.header = nullptr; },
        [](LibraryModel& m) { m.name = ""; },
        [](LibraryModel& m) { m.comment = "say \"hi\""; },
        [](LibraryModel& m) { m.cells.push_back(m.cells[0]); },
        [](LibraryModel& m) { m.cells[0].area = -1; },
        [](LibraryModel& m) { m.cells[0].pins.push_back(m.cells[0].pins[0]); },
        [](LibraryModel& m) { m.cells[0].pins[2].direction = "sideways"; },
        [](LibraryModel& m) { m.cells[0].pins[2].function = "IQ"; },
        [](LibraryModel& m) { m.cells[0].pins[2].capacitance = -0.001; },
        [](LibraryModel& m) { m.cells[0].pins[0].timings[0].related_pin = "CK"; },
        [](LibraryModel& m) { m.cells[0].pins[0].timings[0].timing_type = ""; },
        [](LibraryModel& m) { m.cells[0].pins[0].timings[0].tables.clear(); },
        [](LibraryModel& m) { m.cells[0].pins[0].timings[0].sdf_cond = "D == 1'b1"; },
        [](LibraryModel& m) { m.cells[0].pins[0].timings[0].when = "say \"D\""; },
        [](LibraryModel& m) { q_tables(m)[1].first = "cell_rise"; },
        [](LibraryModel& m) { q_tables(m)[1].first = "cell_sideways"; },
        [](LibraryModel& m) { m.cells[0].sequential->group = "flop"; },
        [](LibraryModel& m) { m.cells[0].sequential->state = ""; },
        [](LibraryModel& m) { m.cells[0].sequential->attributes.erase(
                                  m.cells[0].sequential->attributes.begin()); },
        [](LibraryModel& m) { m.cells[0].sequential->attributes.push_back({"clear", "1"}); },
        [](LibraryModel& m) { m.cells[0].sequential->attributes.push_back({"reset", "1"}); },
        [](LibraryModel& m) { m.cells[0].sequential->attributes[1].second = ""; },
    };
    for (std::size_t n = 0; n < breaks.size(); ++n) {
        WriterCase model;
        breaks[n](model.library);
        EXPECT_THROW(write_library(model.library), std::invalid_argument) << n;
    }
}
