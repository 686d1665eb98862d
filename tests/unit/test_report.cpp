// ----------------------------------------------------------------------------
// test_report.cpp -- point tables, delay tables and summary
// ----------------------------------------------------------------------------
#include "report/report.h"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace slipcq::characterize;
namespace liberty = slipcq::liberty;
namespace report = slipcq::report;

namespace {

// ----------------------------------------------------------------------------
// Synthetic characterization
// ----------------------------------------------------------------------------

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double pf = 1e-12;

const std::string cell_name = "sg13g2_dfrbp_1";

std::string source_path(const std::string& relative) {
    return std::string(SLIPCQ_SOURCE_DIR) + "/" + relative;
}

const std::string shipped_path = source_path("tests/cases/report/shipped.lib");

// The middle constraint slew and load are off the shipped index
Grid test_grid() {
    Grid grid;
    for (double value : {0.0186, 0.1846, 2.5074}) grid.constraint.push_back(value * ns);
    for (double value : {0.0186, 2.5074}) grid.delay_slew.push_back(value * ns);
    for (double value : {0.001, 0.0085, 0.3}) grid.delay_load.push_back(value * pf);
    return grid;
}

// Constraint results in ps, [data slew][clock slew]
using ConstraintValues = double[3][3];

const ConstraintValues setup_rise = {{92.5, 90.0, 71.0}, {120.0, 118.0, 100.0}, {262.0, 259.0, 205.0}};
const ConstraintValues setup_fall = {{183.0, 180.0, 158.5}, {200.0, 198.0, 175.0}, {349.0, 340.0, 296.0}};
const ConstraintValues hold_rise  = {{-17.0, -10.0, 16.0}, {-30.0, -25.0, 0.0}, {-96.0, -80.0, -53.0}};
const ConstraintValues hold_fall  = {{-40.0, -35.0, -9.0}, {-70.0, -60.0, -40.0}, {-150.0, -130.0, -102.0}};

double setup_ps(Edge edge, size_t data, size_t clock) {
    return (edge == Edge::rise ? setup_rise : setup_fall)[data][clock];
}

double hold_ps(Edge edge, size_t data, size_t clock) {
    return (edge == Edge::rise ? hold_rise : hold_fall)[data][clock];
}

// Delay results of Q in ps, [slew][load]
using DelayValues = double[2][3];

const DelayValues cell_rise       = {{330.0, 360.0, 510.0}, {412.0, 450.0, 663.4}};
const DelayValues rise_transition = {{9.5, 30.0, 190.0}, {56.0, 70.0, 249.6}};
const DelayValues cell_fall       = {{257.6, 300.0, 477.0}, {376.2, 420.0, 610.4}};
const DelayValues fall_transition = {{44.4, 80.0, 171.0}, {67.8, 90.0, 207.0}};

double delay_ps(const std::string& table, const std::string& pin, size_t slew, size_t load) {
    const DelayValues& values = table == "cell_rise"         ? cell_rise
                           : table == "rise_transition" ? rise_transition
                           : table == "cell_fall"       ? cell_fall
                                                        : fall_transition;
    return values[slew][load] + (pin == "Q_N" ? 1000.0 : 0.0);
}

// Search result fields as run_job writes them
void put(Record& record, const std::string& prefix, double offset, int runs) {
    record.set(prefix + "_ok", "1");
    record.set(prefix, offset);
    record.set(prefix + "_at_window_end", "0");
    record.set(prefix + "_runs", runs);
    record.set(prefix + "_steps", runs - 2);
    record.set(prefix + "_rounds", 0);
    record.set(prefix + "_moves", 0);
    record.set(prefix + "_widenings", 0);
}

Record constraint_record(Edge edge, size_t data, size_t clock, const Grid& grid) {
    const bool rise = edge == Edge::rise;
    const double hold = hold_ps(edge, data, clock);
    Record record;
    record.key = Job{JobKind::constraint, "D", edge, grid.constraint[data], grid.constraint[clock]}.key();
    record.set("tccq", (rise ? 150.0 : 165.0) * ps);
    record.set("tccq_runs", 1);
    put(record, "boundary", (setup_ps(edge, data, clock) - 30.0) * ps, rise ? 13 : 14);
    put(record, "setup", setup_ps(edge, data, clock) * ps, rise ? 20 : 30);
    put(record, "hold", hold * ps, rise ? 26 : 28);
    put(record, "hold_held", (rise ? hold : hold - 3.0) * ps, rise ? 12 : 13);
    put(record, "hold_other", (rise ? hold - 4.0 : hold) * ps, rise ? 14 : 15);
    record.set("tpcq", (rise ? 160.0 : 178.0) * ps);
    record.set("hold_clock_to_q", (rise ? 171.0 : 184.0) * ps);
    put(record, "pushout_setup", (setup_ps(edge, data, clock) - (rise ? 2.0 : 4.5)) * ps, rise ? 11 : 12);
    record.set("pushout_setup_clock_to_q", (rise ? 164.0 : 181.5) * ps);
    record.set("hold_reference", (rise ? 140.0 : 152.0) * ps);
    put(record, "pushout_hold", (hold + (rise ? 7.0 : 8.0)) * ps, rise ? 10 : 9);
    record.set("pushout_hold_clock_to_q", (rise ? 153.0 : 167.0) * ps);
    record.set("sweep", std::string());
    record.set("runs", rise ? 84 : 97);
    return record;
}

Characterization synthetic() {
    Characterization cell;
    cell.cell = read_cell(source_path("cells/" + cell_name + ".toml"));
    cell.grid = test_grid();
    const Grid& grid = cell.grid;

    for (Edge edge : {Edge::rise, Edge::fall})
        for (size_t i = 0; i < grid.constraint.size(); ++i)
            for (size_t j = 0; j < grid.constraint.size(); ++j) {
                Record record = constraint_record(edge, i, j, grid);
                cell.records[record.key] = record;
            }
    for (const char* pin : {"Q", "Q_N"})
        for (size_t s = 0; s < grid.delay_slew.size(); ++s)
            for (size_t l = 0; l < grid.delay_load.size(); ++l) {
                Record record;
                record.key = Job{JobKind::delay, pin, Edge::rise, grid.delay_slew[s], grid.delay_load[l]}.key();
                for (const char* table : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
                    record.set(table, delay_ps(table, pin, s, l) * ps);
                record.set("runs", 6);
                cell.records[record.key] = record;
            }
    return cell;
}

Record& constraint_at(Characterization& cell, Edge edge, size_t data, size_t clock) {
    return cell.records.at(
        Job{JobKind::constraint, "D", edge, cell.grid.constraint[data], cell.grid.constraint[clock]}.key());
}

Record& delay_at(Characterization& cell, const std::string& pin, size_t slew, size_t load) {
    return cell.records.at(
        Job{JobKind::delay, pin, Edge::rise, cell.grid.delay_slew[slew], cell.grid.delay_load[load]}.key());
}

// ----------------------------------------------------------------------------
// Shipped library
// ----------------------------------------------------------------------------

struct Shipped {
    liberty::Group library;
    liberty::Header header;
};

Shipped shipped() {
    Shipped kit;
    kit.library = liberty::read_file(shipped_path);
    kit.header = liberty::read_header(kit.library, shipped_path);
    return kit;
}

std::string shipped_text() {
    std::ifstream file(shipped_path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// Shipped case with one piece of text replaced
Shipped shipped_with(const std::string& from, const std::string& to) {
    std::string text = shipped_text();
    const auto at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("no '" + from + "' in the shipped case");
    text.replace(at, from.size(), to);
    Shipped kit;
    kit.library = liberty::read_text(text, "shipped_edit.lib");
    kit.header = liberty::read_header(kit.library, "shipped_edit.lib");
    return kit;
}

// ----------------------------------------------------------------------------
// CSV access
// ----------------------------------------------------------------------------

std::vector<std::string> split_csv(const std::string& line) {
    std::vector<std::string> fields(1);
    bool quoted = false;
    for (size_t i = 0; i < line.size(); ++i) {
        const char c = line[i];
        if (quoted) {
            if (c == '"' && i + 1 < line.size() && line[i + 1] == '"') {
                fields.back() += '"';
                ++i;
            } else if (c == '"') {
                quoted = false;
            } else {
                fields.back() += c;
            }
        } else if (c == '"') {
            quoted = true;
        } else if (c == ',') {
            fields.emplace_back();
        } else {
            fields.back() += c;
        }
    }
    return fields;
}

using Row = std::map<std::string, std::string>;

struct Csv {
    std::vector<std::string> columns;
    std::vector<Row> rows;
    std::vector<size_t> widths;
};

Csv parse_csv(const std::string& text) {
    Csv csv;
    std::istringstream lines(text);
    std::string line;
    std::getline(lines, line);
    csv.columns = split_csv(line);
    while (std::getline(lines, line)) {
        const auto fields = split_csv(line);
        csv.widths.push_back(fields.size());
        Row row;
        for (size_t i = 0; i < fields.size() && i < csv.columns.size(); ++i) row[csv.columns[i]] = fields[i];
        csv.rows.push_back(row);
    }
    return csv;
}

bool same_number(const std::string& text, double value) {
    return std::fabs(std::stod(text) - value) < 1e-9;
}

Row point_row(const Csv& csv, const std::string& edge, double data_ns, double clock_ns) {
    for (const auto& row : csv.rows)
        if (row.at("pin") == "D" && row.at("edge") == edge && same_number(row.at("data_slew_ns"), data_ns) &&
            same_number(row.at("clock_slew_ns"), clock_ns))
            return row;
    ADD_FAILURE() << "no point row " << edge << " " << data_ns << "/" << clock_ns;
    return {};
}

Row delay_row(const Csv& csv, const std::string& output, const std::string& table, double slew_ns,
              double load_pf) {
    for (const auto& row : csv.rows)
        if (row.at("output") == output && row.at("table") == table && same_number(row.at("slew_ns"), slew_ns) &&
            same_number(row.at("load_pf"), load_pf))
            return row;
    ADD_FAILURE() << "no delay row " << output << " " << table << " " << slew_ns << "/" << load_pf;
    return {};
}

std::string points(const Characterization& cell) {
    const Shipped kit = shipped();
    return report::points_csv(cell, kit.library, kit.header);
}

std::string delays(const Characterization& cell) {
    const Shipped kit = shipped();
    return report::delays_csv(cell, kit.library, kit.header);
}

std::string summary(const Characterization& cell, const std::vector<Omission>& omitted = {}) {
    const Shipped kit = shipped();
    return report::summary(cell, kit.library, kit.header, omitted, 5e-15);
}

// Value and point count of one median line of the summary
struct MedianLine {
    double value = std::nan("");
    int count = -1;
};

MedianLine median_line(const std::string& text, const std::string& name) {
    MedianLine line;
    const auto at = text.find("\n  " + name);
    if (at == std::string::npos) return line;
    const auto begin = at + 3 + name.size();
    std::istringstream rest(text.substr(begin, text.find('\n', begin) - begin));
    std::string open;
    rest >> line.value >> open;
    if (open.size() > 1 && open[0] == '(') line.count = std::stoi(open.substr(1));
    return line;
}


std::string comparison(const Characterization& cell, std::optional<double> load = 23.4e-15) {
    const Shipped kit = shipped();
    return report::comparison_text({cell}, kit.library, kit.header, load);
}

std::string comparison_rows(const Characterization& cell) {
    const Shipped kit = shipped();
    return report::comparison_csv(cell, kit.library, kit.header);
}

Row criterion_row(const Csv& csv, const std::string& edge, double data_ns, double clock_ns,
                  const std::string& criterion, const std::string& constraint) {
    for (const auto& row : csv.rows)
        if (row.at("pin") == "D" && row.at("edge") == edge && same_number(row.at("data_slew_ns"), data_ns) &&
            same_number(row.at("clock_slew_ns"), clock_ns) && row.at("criterion") == criterion &&
            row.at("constraint") == constraint)
            return row;
    ADD_FAILURE() << "no comparison row " << edge << " " << data_ns << "/" << clock_ns << " " << criterion
                  << " " << constraint;
    return {};
}

// Shipped case holding a second cell with the same tables
Shipped shipped_two_cells(const std::string& other) {
    std::string text = shipped_text();
    const auto begin = text.find("  cell (" + cell_name + ")");
    const auto end = text.rfind('}');
    if (begin == std::string::npos) throw std::logic_error("no cell group in the shipped case");
    std::string copy = text.substr(begin, end - begin);
    copy.replace(copy.find(cell_name), cell_name.size(), other);
    text.insert(end, copy);
    Shipped kit;
    kit.library = liberty::read_text(text, "shipped_two.lib");
    kit.header = liberty::read_header(kit.library, "shipped_two.lib");
    return kit;
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(' ');
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(' ') - first + 1);
}

// Label and value lines of one statistics block of the comparison text;
// histogram bins are keyed "bin <label>", and "no points" counts its lines
std::map<std::string, std::string> block(const std::string& text, const std::string& title) {
    std::map<std::string, std::string> lines;
    const auto at = text.find("\n" + title + "\n");
    if (at == std::string::npos) {
        ADD_FAILURE() << "no block '" << title << "'";
        return lines;
    }
    std::istringstream rest(text.substr(at + title.size() + 2));
    std::string line;
    while (std::getline(rest, line) && !line.empty()) {
        if (line == "  no points") {
            lines["no points"] = std::to_string(lines.count("no points") ? std::stoi(lines["no points"]) + 1 : 1);
        } else if (line.rfind("    ", 0) == 0) {
            std::istringstream words(line.substr(22));
            std::string number;
            words >> number;
            lines["bin " + trim(line.substr(4, 18))] = number;
        } else {
            lines[trim(line.substr(2, 40))] = trim(line.substr(42));
        }
    }
    return lines;
}

std::string title(const std::string& criterion, const std::string& kind, const std::string& scope = "") {
    const std::string against = criterion.find("setup") != std::string::npos ? "setup_rising" : "hold_rising";
    return criterion + " against " + against + " " + kind + ", " +
           (scope.empty() ? "all cells (" + cell_name + ")" : scope);
}

// Words of the per-point table row of one point
std::vector<std::string> table_row(const std::string& text, const std::string& edge, double data_ns,
                                   double clock_ns) {
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::vector<std::string> row;
        for (std::string word; words >> word;) row.push_back(word);
        if (row.size() >= 16 && row[0] == "D" && row[1] == edge && same_number(row[2], data_ns) &&
            same_number(row[3], clock_ns))
            return row;
    }
    ADD_FAILURE() << "no table row " << edge << " " << data_ns << "/" << clock_ns;
    return std::vector<std::string>(18);
}

}  // namespace

// ============================================================================
// Constraint points
// ============================================================================

TEST(ReportPoints, OneRowPerPointAndEdge) {
    const Csv csv = parse_csv(points(synthetic()));
    ASSERT_EQ(csv.columns.size(), 35u);
    EXPECT_EQ(csv.columns.front(), "pin");
    EXPECT_EQ(csv.columns.back(), "error");
    EXPECT_EQ(csv.rows.size(), 18u);
    for (size_t width : csv.widths) EXPECT_EQ(width, 35u);
}

TEST(ReportPoints, ColumnsFollowRecords) {
    const Csv csv = parse_csv(points(synthetic()));

    const Row rise = point_row(csv, "rise", 0.0186, 2.5074);
    EXPECT_EQ(rise.at("tccq_ps"), "150.00");
    EXPECT_EQ(rise.at("boundary_ps"), "41.00");
    EXPECT_EQ(rise.at("min_dq_setup_ps"), "71.00");
    EXPECT_EQ(rise.at("setup_at_window_end"), "0");
    EXPECT_EQ(rise.at("tpcq_ps"), "160.00");
    EXPECT_EQ(rise.at("glitch_hold_ps"), "16.00");
    EXPECT_EQ(rise.at("hold_at_window_end"), "0");
    EXPECT_EQ(rise.at("hold_q_held_ps"), "16.00");
    EXPECT_EQ(rise.at("hold_q_other_ps"), "12.00");
    EXPECT_EQ(rise.at("hold_clock_to_q_ps"), "171.00");
    EXPECT_EQ(rise.at("runs_tccq"), "1");
    EXPECT_EQ(rise.at("runs_boundary"), "13");
    EXPECT_EQ(rise.at("runs_setup"), "20");
    EXPECT_EQ(rise.at("runs_hold"), "26");
    EXPECT_EQ(rise.at("runs_total"), "84");
    EXPECT_EQ(rise.at("error"), "");

    const Row fall = point_row(csv, "fall", 0.0186, 2.5074);
    EXPECT_EQ(fall.at("tccq_ps"), "165.00");
    EXPECT_EQ(fall.at("min_dq_setup_ps"), "158.50");
    EXPECT_EQ(fall.at("tpcq_ps"), "178.00");
    EXPECT_EQ(fall.at("glitch_hold_ps"), "-9.00");
    EXPECT_EQ(fall.at("hold_q_held_ps"), "-12.00");
    EXPECT_EQ(fall.at("hold_q_other_ps"), "-9.00");
    EXPECT_EQ(fall.at("hold_clock_to_q_ps"), "184.00");
    EXPECT_EQ(fall.at("runs_setup"), "30");
    EXPECT_EQ(fall.at("runs_total"), "97");

    // Data slew along rows, clock slew along columns
    EXPECT_EQ(point_row(csv, "rise", 2.5074, 0.0186).at("min_dq_setup_ps"), "262.00");
}

TEST(ReportPoints, SetupErrorIsSlipcqMinusShipped) {
    const Csv csv = parse_csv(points(synthetic()));
    struct Expected {
        const char* edge;
        double data, clock;
        const char* shipped;
        const char* error;
    };
    for (const Expected& point : {Expected{"rise", 0.0186, 0.0186, "80.00", "12.50"},
                                  Expected{"rise", 0.0186, 2.5074, "60.00", "11.00"},
                                  Expected{"rise", 2.5074, 0.0186, "250.00", "12.00"},
                                  Expected{"rise", 2.5074, 2.5074, "210.00", "-5.00"},
                                  Expected{"fall", 0.0186, 0.0186, "170.00", "13.00"},
                                  Expected{"fall", 0.0186, 2.5074, "150.00", "8.50"},
                                  Expected{"fall", 2.5074, 0.0186, "330.00", "19.00"},
                                  Expected{"fall", 2.5074, 2.5074, "300.00", "-4.00"}}) {
        const Row row = point_row(csv, point.edge, point.data, point.clock);
        EXPECT_EQ(row.at("shipped_setup_ps"), point.shipped) << point.edge << " " << point.data << "/" << point.clock;
        EXPECT_EQ(row.at("setup_error_ps"), point.error) << point.edge << " " << point.data << "/" << point.clock;
    }
}

TEST(ReportPoints, HoldErrorIsSlipcqMinusShipped) {
    const Csv csv = parse_csv(points(synthetic()));
    struct Expected {
        const char* edge;
        double data, clock;
        const char* shipped;
        const char* error;
    };
    for (const Expected& point : {Expected{"rise", 0.0186, 0.0186, "-20.00", "3.00"},
                                  Expected{"rise", 0.0186, 2.5074, "10.00", "6.00"},
                                  Expected{"rise", 2.5074, 0.0186, "-90.00", "-6.00"},
                                  Expected{"rise", 2.5074, 2.5074, "-50.00", "-3.00"},
                                  Expected{"fall", 0.0186, 0.0186, "-45.00", "5.00"},
                                  Expected{"fall", 0.0186, 2.5074, "-15.00", "6.00"},
                                  Expected{"fall", 2.5074, 0.0186, "-140.00", "-10.00"},
                                  Expected{"fall", 2.5074, 2.5074, "-100.00", "-2.00"}}) {
        const Row row = point_row(csv, point.edge, point.data, point.clock);
        EXPECT_EQ(row.at("shipped_hold_ps"), point.shipped) << point.edge << " " << point.data << "/" << point.clock;
        EXPECT_EQ(row.at("hold_error_ps"), point.error) << point.edge << " " << point.data << "/" << point.clock;
    }
}

TEST(ReportPoints, OffIndexPointHasNoShippedValue) {
    const Csv csv = parse_csv(points(synthetic()));
    for (const char* edge : {"rise", "fall"})
        for (auto [data, clock] : {std::pair{0.1846, 0.0186}, std::pair{0.0186, 0.1846},
                                   std::pair{0.1846, 0.1846}, std::pair{2.5074, 0.1846}}) {
            const Row row = point_row(csv, edge, data, clock);
            EXPECT_NE(row.at("min_dq_setup_ps"), "-");
            EXPECT_EQ(row.at("shipped_setup_ps"), "-") << edge << " " << data << "/" << clock;
            EXPECT_EQ(row.at("setup_error_ps"), "-") << edge << " " << data << "/" << clock;
            EXPECT_EQ(row.at("shipped_hold_ps"), "-") << edge << " " << data << "/" << clock;
            EXPECT_EQ(row.at("hold_error_ps"), "-") << edge << " " << data << "/" << clock;
        }
    EXPECT_EQ(point_row(csv, "rise", 0.1846, 2.5074).at("min_dq_setup_ps"), "100.00");
}

TEST(ReportPoints, FailedSearchPrintsDash) {
    Characterization cell = synthetic();
    Record& setup = constraint_at(cell, Edge::rise, 2, 2);
    setup.set("setup_ok", "0");
    setup.set("setup_error", "least value at the end of the span");
    Record& hold = constraint_at(cell, Edge::fall, 0, 0);
    hold.set("hold_ok", "0");
    hold.set("hold_other_ok", "0");
    hold.set("hold_error", "no passing offset within the window");
    const Csv csv = parse_csv(points(cell));

    const Row rise = point_row(csv, "rise", 2.5074, 2.5074);
    EXPECT_EQ(rise.at("min_dq_setup_ps"), "-");
    EXPECT_EQ(rise.at("setup_error_ps"), "-");
    EXPECT_EQ(rise.at("shipped_setup_ps"), "210.00");
    EXPECT_EQ(rise.at("glitch_hold_ps"), "-53.00");
    EXPECT_EQ(rise.at("hold_error_ps"), "-3.00");

    const Row fall = point_row(csv, "fall", 0.0186, 0.0186);
    EXPECT_EQ(fall.at("glitch_hold_ps"), "-");
    EXPECT_EQ(fall.at("hold_q_other_ps"), "-");
    EXPECT_EQ(fall.at("hold_q_held_ps"), "-43.00");
    EXPECT_EQ(fall.at("hold_error_ps"), "-");
    EXPECT_EQ(fall.at("shipped_hold_ps"), "-45.00");
    EXPECT_EQ(fall.at("min_dq_setup_ps"), "183.00");

    // Any text other than "1" is a failure
    setup.set("setup_ok", "yes");
    EXPECT_EQ(point_row(parse_csv(points(cell)), "rise", 2.5074, 2.5074).at("min_dq_setup_ps"), "-");
}

TEST(ReportPoints, WindowEndIsFlagged) {
    Characterization cell = synthetic();
    constraint_at(cell, Edge::fall, 2, 0).set("hold_at_window_end", "1");
    const Csv csv = parse_csv(points(cell));
    EXPECT_EQ(point_row(csv, "fall", 2.5074, 0.0186).at("hold_at_window_end"), "1");
    EXPECT_EQ(point_row(csv, "rise", 2.5074, 0.0186).at("hold_at_window_end"), "0");
}

TEST(ReportPoints, MissingClockToQPrintsNone) {
    Characterization cell = synthetic();
    Record& record = constraint_at(cell, Edge::fall, 2, 2);
    record.fields.erase("hold_clock_to_q");
    record.set("hold_clock_to_q_missing", "1");
    constraint_at(cell, Edge::rise, 2, 2).fields.erase("hold_clock_to_q");
    const Csv csv = parse_csv(points(cell));
    EXPECT_EQ(point_row(csv, "fall", 2.5074, 2.5074).at("hold_clock_to_q_ps"), "none");
    EXPECT_EQ(point_row(csv, "rise", 2.5074, 2.5074).at("hold_clock_to_q_ps"), "-");
    EXPECT_EQ(point_row(csv, "fall", 0.0186, 2.5074).at("hold_clock_to_q_ps"), "184.00");
}

TEST(ReportPoints, PushoutHoldWithoutCapturePrintsNone) {
    Characterization cell = synthetic();
    constraint_at(cell, Edge::fall, 2, 2).fields.erase("pushout_hold_clock_to_q");
    Record& failed = constraint_at(cell, Edge::rise, 2, 2);
    failed.fields.erase("pushout_hold_clock_to_q");
    failed.set("pushout_hold_ok", "0");
    const Csv csv = parse_csv(points(cell));
    EXPECT_EQ(point_row(csv, "fall", 2.5074, 2.5074).at("pushout_hold_clock_to_q_ps"), "none");
    EXPECT_EQ(point_row(csv, "rise", 2.5074, 2.5074).at("pushout_hold_clock_to_q_ps"), "-");
    EXPECT_NE(point_row(csv, "fall", 0.0186, 2.5074).at("pushout_hold_clock_to_q_ps"), "none");
}

TEST(ReportPoints, MissingRecordPrintsDash) {
    Characterization cell = synthetic();
    cell.records.erase(constraint_at(cell, Edge::rise, 0, 0).key);
    const Csv csv = parse_csv(points(cell));
    ASSERT_EQ(csv.rows.size(), 18u);
    const Row row = point_row(csv, "rise", 0.0186, 0.0186);
    for (const char* column : {"tccq_ps", "boundary_ps", "min_dq_setup_ps", "setup_at_window_end", "tpcq_ps",
                               "glitch_hold_ps", "hold_clock_to_q_ps", "runs_total", "setup_error_ps",
                               "hold_error_ps"})
        EXPECT_EQ(row.at(column), "-") << column;
    EXPECT_EQ(row.at("shipped_setup_ps"), "80.00");
    EXPECT_EQ(point_row(csv, "fall", 0.0186, 0.0186).at("min_dq_setup_ps"), "183.00");
}

TEST(ReportPoints, ErrorTextIsQuoted) {
    Characterization cell = synthetic();
    constraint_at(cell, Edge::rise, 1, 1).set("error", "min_dq setup: no capture, D 300 ps ahead");
    const Csv csv = parse_csv(points(cell));
    for (size_t width : csv.widths) EXPECT_EQ(width, 35u);
    EXPECT_EQ(point_row(csv, "rise", 0.1846, 0.1846).at("error"), "min_dq setup: no capture, D 300 ps ahead");
}

TEST(ReportPoints, GarbledInputThrows) {
    Characterization cell = synthetic();
    constraint_at(cell, Edge::fall, 1, 2).set("setup", std::string("fast"));
    EXPECT_THROW(points(cell), std::runtime_error);

    cell = synthetic();
    constraint_at(cell, Edge::rise, 0, 0).set("tccq", std::string(""));
    EXPECT_THROW(points(cell), std::runtime_error);

    // A shipped table whose shape disagrees with its index
    const Shipped kit = shipped_with("\"0.080, 0.075, 0.070, 0.060\", \\", "\"0.080, 0.075, 0.070\", \\");
    EXPECT_THROW(report::points_csv(synthetic(), kit.library, kit.header), std::runtime_error);
}

// A point whose tccq measurement threw comes back from run_job without a
// tccq field and with an error. The table prints no clock-to-Q for it.
TEST(ReportPoints, FailedTccqPrintsDash) {
    Characterization cell = synthetic();
    Record& record = constraint_at(cell, Edge::rise, 0, 0);
    const std::string key = record.key;
    record = Record{};
    record.key = key;
    for (const char* search : {"boundary", "setup", "hold", "hold_held", "hold_other"}) {
        put(record, search, 0.0, 0);
        record.set(std::string(search) + "_ok", "0");
    }
    record.set("sweep", std::string());
    record.set("error", "tccq: no capture with D 300.000000 ps ahead of the clock");
    record.set("runs", 1);

    const Row row = point_row(parse_csv(points(cell)), "rise", 0.0186, 0.0186);
    EXPECT_EQ(row.at("min_dq_setup_ps"), "-");
    EXPECT_EQ(row.at("tccq_ps"), "-");
}

// A quote inside an error text must be doubled, or the row is garbled
TEST(ReportPoints, QuoteInErrorIsDoubled) {
    Characterization cell = synthetic();
    constraint_at(cell, Edge::fall, 1, 0).set("error", "tpcq: unknown vector \"q_follower\"");
    const std::string text = points(cell);
    EXPECT_NE(text.find("\"tpcq: unknown vector \"\"q_follower\"\"\""), std::string::npos) << text;
}

TEST(ReportPoints, OldColumnsKeepTheirOrder) {
    const Csv csv = parse_csv(points(synthetic()));
    const std::vector<std::string> expected = {
        "pin", "edge", "data_slew_ns", "clock_slew_ns", "tccq_ps", "boundary_ps", "min_dq_setup_ps",
        "setup_at_window_end", "tpcq_ps", "glitch_hold_ps", "hold_at_window_end", "hold_q_held_ps",
        "hold_q_other_ps", "hold_clock_to_q_ps", "runs_tccq", "runs_boundary", "runs_setup", "runs_hold",
        "runs_total", "shipped_setup_ps", "setup_error_ps", "shipped_hold_ps", "hold_error_ps",
        "pushout_setup_ps", "pushout_setup_at_window_end", "pushout_setup_clock_to_q_ps", "hold_reference_ps",
        "pushout_hold_ps", "pushout_hold_at_window_end", "pushout_hold_clock_to_q_ps", "runs_pushout_setup",
        "runs_pushout_hold", "pushout_setup_error_ps", "pushout_hold_error_ps", "error"};
    EXPECT_EQ(csv.columns, expected);
}

TEST(ReportPoints, PushoutColumnsFollowRecords) {
    const Csv csv = parse_csv(points(synthetic()));

    const Row rise = point_row(csv, "rise", 0.0186, 2.5074);
    EXPECT_EQ(rise.at("pushout_setup_ps"), "69.00");
    EXPECT_EQ(rise.at("pushout_setup_at_window_end"), "0");
    EXPECT_EQ(rise.at("pushout_setup_clock_to_q_ps"), "164.00");
    EXPECT_EQ(rise.at("hold_reference_ps"), "140.00");
    EXPECT_EQ(rise.at("pushout_hold_ps"), "23.00");
    EXPECT_EQ(rise.at("pushout_hold_at_window_end"), "0");
    EXPECT_EQ(rise.at("pushout_hold_clock_to_q_ps"), "153.00");
    EXPECT_EQ(rise.at("runs_pushout_setup"), "11");
    EXPECT_EQ(rise.at("runs_pushout_hold"), "10");
    EXPECT_EQ(rise.at("min_dq_setup_ps"), "71.00");
    EXPECT_EQ(rise.at("glitch_hold_ps"), "16.00");

    const Row fall = point_row(csv, "fall", 0.0186, 2.5074);
    EXPECT_EQ(fall.at("pushout_setup_ps"), "154.00");
    EXPECT_EQ(fall.at("pushout_setup_clock_to_q_ps"), "181.50");
    EXPECT_EQ(fall.at("hold_reference_ps"), "152.00");
    EXPECT_EQ(fall.at("pushout_hold_ps"), "-1.00");
    EXPECT_EQ(fall.at("pushout_hold_clock_to_q_ps"), "167.00");
    EXPECT_EQ(fall.at("runs_pushout_setup"), "12");
    EXPECT_EQ(fall.at("runs_pushout_hold"), "9");
}

TEST(ReportPoints, PushoutErrorIsSlipcqMinusShipped) {
    const Csv csv = parse_csv(points(synthetic()));
    struct Expected {
        const char* edge;
        double data, clock;
        const char* setup_error;
        const char* hold_error;
    };
    for (const Expected& point : {Expected{"rise", 0.0186, 0.0186, "10.50", "10.00"},
                                  Expected{"rise", 2.5074, 2.5074, "-7.00", "4.00"},
                                  Expected{"fall", 0.0186, 0.0186, "8.50", "13.00"},
                                  Expected{"fall", 2.5074, 0.0186, "14.50", "-2.00"},
                                  Expected{"fall", 2.5074, 2.5074, "-8.50", "6.00"}}) {
        const Row row = point_row(csv, point.edge, point.data, point.clock);
        EXPECT_EQ(row.at("pushout_setup_error_ps"), point.setup_error) << point.edge << " " << point.data << "/"
                                                                       << point.clock;
        EXPECT_EQ(row.at("pushout_hold_error_ps"), point.hold_error) << point.edge << " " << point.data << "/"
                                                                     << point.clock;
    }
    const Row off = point_row(csv, "rise", 0.1846, 0.1846);
    EXPECT_EQ(off.at("pushout_setup_error_ps"), "-");
    EXPECT_EQ(off.at("pushout_hold_error_ps"), "-");
}

TEST(ReportPoints, FailedAndFlaggedPushout) {
    Characterization cell = synthetic();
    Record& failed = constraint_at(cell, Edge::rise, 0, 0);
    failed.set("pushout_hold_ok", "0");
    failed.fields.erase("pushout_hold_clock_to_q");
    constraint_at(cell, Edge::fall, 2, 2).set("pushout_setup_at_window_end", "1");
    const Csv csv = parse_csv(points(cell));

    const Row rise = point_row(csv, "rise", 0.0186, 0.0186);
    EXPECT_EQ(rise.at("pushout_hold_ps"), "-");
    EXPECT_EQ(rise.at("pushout_hold_error_ps"), "-");
    EXPECT_EQ(rise.at("pushout_hold_clock_to_q_ps"), "-");
    EXPECT_EQ(rise.at("pushout_setup_ps"), "90.50");
    EXPECT_EQ(rise.at("glitch_hold_ps"), "-17.00");

    const Row fall = point_row(csv, "fall", 2.5074, 2.5074);
    EXPECT_EQ(fall.at("pushout_setup_at_window_end"), "1");
    EXPECT_EQ(fall.at("setup_at_window_end"), "0");
    EXPECT_EQ(fall.at("pushout_hold_at_window_end"), "0");
    EXPECT_EQ(fall.at("pushout_setup_error_ps"), "-8.50");
}

TEST(ReportPoints, GarbledWindowEndThrows) {
    Characterization cell = synthetic();
    constraint_at(cell, Edge::rise, 1, 1).set("pushout_hold_at_window_end", "yes");
    EXPECT_THROW(points(cell), std::runtime_error);

    cell = synthetic();
    constraint_at(cell, Edge::fall, 0, 1).set("pushout_setup_clock_to_q", std::string("260 ps"));
    EXPECT_THROW(points(cell), std::runtime_error);
}

// ============================================================================
// Delay tables
// ============================================================================

TEST(ReportDelays, OneRowPerTableAndPoint) {
    const Csv csv = parse_csv(delays(synthetic()));
    ASSERT_EQ(csv.columns.size(), 8u);
    EXPECT_EQ(csv.columns.back(), "error_pct");
    EXPECT_EQ(csv.rows.size(), 2u * 4u * 2u * 3u);
    for (size_t width : csv.widths) EXPECT_EQ(width, 8u);
}

TEST(ReportDelays, RelativeErrorOnShippedValue) {
    const Csv csv = parse_csv(delays(synthetic()));
    struct Expected {
        const char* table;
        double slew, load;
        const char* slipcq;
        const char* shipped;
        const char* error;
        const char* percent;
    };
    for (const Expected& point : {Expected{"cell_rise", 0.0186, 0.001, "330.00", "300.00", "30.00", "10.00"},
                                  Expected{"cell_rise", 2.5074, 0.3, "663.40", "620.00", "43.40", "7.00"},
                                  Expected{"rise_transition", 0.0186, 0.3, "190.00", "200.00", "-10.00", "-5.00"},
                                  Expected{"rise_transition", 2.5074, 0.001, "56.00", "50.00", "6.00", "12.00"},
                                  Expected{"cell_fall", 0.0186, 0.001, "257.60", "280.00", "-22.40", "-8.00"},
                                  Expected{"cell_fall", 2.5074, 0.001, "376.20", "380.00", "-3.80", "-1.00"},
                                  Expected{"fall_transition", 0.0186, 0.3, "171.00", "150.00", "21.00", "14.00"},
                                  Expected{"fall_transition", 2.5074, 0.3, "207.00", "180.00", "27.00", "15.00"}}) {
        const Row row = delay_row(csv, "Q", point.table, point.slew, point.load);
        EXPECT_EQ(row.at("slipcq_ps"), point.slipcq) << point.table << " " << point.slew << "/" << point.load;
        EXPECT_EQ(row.at("shipped_ps"), point.shipped) << point.table << " " << point.slew << "/" << point.load;
        EXPECT_EQ(row.at("error_ps"), point.error) << point.table << " " << point.slew << "/" << point.load;
        EXPECT_EQ(row.at("error_pct"), point.percent) << point.table << " " << point.slew << "/" << point.load;
    }
}

TEST(ReportDelays, SmallShippedValueHasNoPercentage) {
    const Row row = delay_row(parse_csv(delays(synthetic())), "Q", "rise_transition", 0.0186, 0.001);
    EXPECT_EQ(row.at("shipped_ps"), "8.00");
    EXPECT_EQ(row.at("error_ps"), "1.50");
    EXPECT_EQ(row.at("error_pct"), "");
}

TEST(ReportDelays, PercentageFloorAtTenPicoseconds) {
    const Characterization cell = synthetic();
    for (auto [shipped, percent] : {std::pair{"0.0099", ""}, std::pair{"0.0101", "-5.94"}}) {
        const Shipped kit = shipped_with("\"0.008, 0.200\"", std::string("\"") + shipped + ", 0.200\"");
        const Row row = delay_row(parse_csv(report::delays_csv(cell, kit.library, kit.header)), "Q",
                                  "rise_transition", 0.0186, 0.001);
        EXPECT_EQ(row.at("error_pct"), percent) << shipped;
    }
}

TEST(ReportDelays, OffIndexLoadAndUnshippedOutputHaveNoShippedValue) {
    const Csv csv = parse_csv(delays(synthetic()));
    for (const char* table : {"cell_rise", "fall_transition"}) {
        const Row row = delay_row(csv, "Q", table, 2.5074, 0.0085);
        EXPECT_NE(row.at("slipcq_ps"), "-") << table;
        EXPECT_EQ(row.at("shipped_ps"), "-") << table;
        EXPECT_EQ(row.at("error_ps"), "-") << table;
        EXPECT_EQ(row.at("error_pct"), "") << table;
    }
    const Row other = delay_row(csv, "Q_N", "cell_rise", 0.0186, 0.001);
    EXPECT_EQ(other.at("slipcq_ps"), "1330.00");
    EXPECT_EQ(other.at("shipped_ps"), "-");
    EXPECT_EQ(other.at("error_ps"), "-");
}

TEST(ReportDelays, MissingValuePrintsDash) {
    Characterization cell = synthetic();
    delay_at(cell, "Q", 1, 2).fields.erase("cell_fall");
    cell.records.erase(delay_at(cell, "Q", 0, 0).key);
    const Csv csv = parse_csv(delays(cell));

    Row row = delay_row(csv, "Q", "cell_fall", 2.5074, 0.3);
    EXPECT_EQ(row.at("slipcq_ps"), "-");
    EXPECT_EQ(row.at("shipped_ps"), "560.00");
    EXPECT_EQ(row.at("error_ps"), "-");
    EXPECT_EQ(delay_row(csv, "Q", "cell_rise", 2.5074, 0.3).at("slipcq_ps"), "663.40");

    row = delay_row(csv, "Q", "cell_rise", 0.0186, 0.001);
    EXPECT_EQ(row.at("slipcq_ps"), "-");
    EXPECT_EQ(row.at("error_ps"), "-");
}

TEST(ReportDelays, GarbledValueThrows) {
    Characterization cell = synthetic();
    delay_at(cell, "Q_N", 0, 1).set("rise_transition", std::string("slow"));
    EXPECT_THROW(delays(cell), std::runtime_error);
}

// ============================================================================
// Summary
// ============================================================================

TEST(ReportSummary, MediansOfAbsoluteErrors) {
    const std::string text = summary(synthetic());

    // Setup: 12.5 11 12 5 13 8.5 19 4, hold: 3 6 6 3 5 6 10 2
    const MedianLine setup = median_line(text, "D setup_rising min_dq (ps)");
    EXPECT_NEAR(setup.value, 11.5, 1e-9) << text;
    EXPECT_EQ(setup.count, 8) << text;
    const MedianLine hold = median_line(text, "D hold_rising glitch (ps)");
    EXPECT_NEAR(hold.value, 5.5, 1e-9) << text;
    EXPECT_EQ(hold.count, 8) << text;

    // Pushout setup: 10.5 9 10 7 8.5 4 14.5 8.5, hold: 10 13 1 4 13 14 2 6
    const MedianLine late_setup = median_line(text, "D setup_rising pushout (ps)");
    EXPECT_NEAR(late_setup.value, 8.75, 1e-9) << text;
    EXPECT_EQ(late_setup.count, 8) << text;
    const MedianLine late_hold = median_line(text, "D hold_rising pushout (ps)");
    EXPECT_NEAR(late_hold.value, 8.0, 1e-9) << text;
    EXPECT_EQ(late_hold.count, 8) << text;

    // Delays and slews 1 % to 15 %, the 8 ps shipped slew left out
    const MedianLine delay = median_line(text, "delays and slews (%)");
    EXPECT_NEAR(delay.value, 8.0, 1e-9) << text;
    EXPECT_EQ(delay.count, 15) << text;
}

TEST(ReportSummary, FailedPointsLeaveTheMedians) {
    Characterization cell = synthetic();
    constraint_at(cell, Edge::rise, 0, 0).set("setup_ok", "0");
    delay_at(cell, "Q", 1, 2).fields.erase("fall_transition");
    const std::string text = summary(cell);

    const MedianLine setup = median_line(text, "D setup_rising min_dq (ps)");
    EXPECT_NEAR(setup.value, 11.0, 1e-9) << text;
    EXPECT_EQ(setup.count, 7) << text;
    EXPECT_EQ(median_line(text, "D hold_rising glitch (ps)").count, 8) << text;
    EXPECT_EQ(median_line(text, "D setup_rising pushout (ps)").count, 8) << text;
    const MedianLine delay = median_line(text, "delays and slews (%)");
    EXPECT_NEAR(delay.value, 7.5, 1e-9) << text;
    EXPECT_EQ(delay.count, 14) << text;
}

TEST(ReportSummary, SwappedEdgeChangesMedians) {
    Characterization cell = synthetic();
    for (size_t i = 0; i < 3; ++i)
        for (size_t j = 0; j < 3; ++j)
            std::swap(constraint_at(cell, Edge::rise, i, j).fields, constraint_at(cell, Edge::fall, i, j).fields);
    for (size_t s = 0; s < 2; ++s)
        for (size_t l = 0; l < 3; ++l) {
            Record& record = delay_at(cell, "Q", s, l);
            std::swap(record.fields["cell_rise"], record.fields["cell_fall"]);
        }
    const std::string text = summary(cell);
    EXPECT_GT(median_line(text, "D setup_rising min_dq (ps)").value, 50.0) << text;
    EXPECT_GT(median_line(text, "D hold_rising glitch (ps)").value, 20.0) << text;
    EXPECT_GT(median_line(text, "D setup_rising pushout (ps)").value, 50.0) << text;
    EXPECT_GT(median_line(text, "D hold_rising pushout (ps)").value, 20.0) << text;
    EXPECT_NE(median_line(text, "delays and slews (%)").value, 8.0) << text;
}

TEST(ReportSummary, HeadlineTablesAndRuns) {
    const std::string text = summary(synthetic());
    EXPECT_NE(text.find("Cell sg13g2_dfrbp_1, constraint load 5 fF on every output."), std::string::npos)
        << text;
    for (const char* pair : {"D 0.0186 ns, CLK 0.0186 ns", "D 0.0186 ns, CLK 2.5074 ns",
                             "D 2.5074 ns, CLK 0.0186 ns", "D 2.5074 ns, CLK 2.5074 ns",
                             "RESET_B=1  (Q follows D)"})
        EXPECT_NE(text.find(pair), std::string::npos) << pair;
    EXPECT_EQ(text.find("0.1846 ns"), std::string::npos) << text;

    // Runs per point: rise and fall differ in every search
    std::istringstream lines(text);
    std::string line;
    int rise_rows = 0, fall_rows = 0;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string state, data, slash, clock, edge, tccq, boundary, setup, hold, late_setup, late_hold, total;
        if (!(words >> state >> data >> slash >> clock >> edge >> tccq >> boundary >> setup >> hold >>
              late_setup >> late_hold >> total))
            continue;
        if (slash != "/") continue;
        EXPECT_EQ(state, "D") << line;
        const std::string runs =
            boundary + " " + setup + " " + hold + " " + late_setup + " " + late_hold + " " + total;
        if (edge == "rise") {
            ++rise_rows;
            EXPECT_EQ(runs, "13 20 26 11 10 84") << line;
        } else if (edge == "fall") {
            ++fall_rows;
            EXPECT_EQ(runs, "14 30 28 12 9 97") << line;
        }
    }
    EXPECT_EQ(rise_rows, 4) << text;
    EXPECT_EQ(fall_rows, 4) << text;
}

TEST(ReportSummary, ListsOmissions) {
    const Characterization cell = synthetic();
    std::string text = summary(cell);
    const std::string heading = "Left out of the written library\n";
    ASSERT_NE(text.find(heading), std::string::npos) << text;
    EXPECT_EQ(text.substr(text.find(heading) + heading.size()), "  none\n");

    const std::vector<Omission> omitted = {
        {cell_name + "/D/setup_rising", "rise at 0.0186/2.5074 ns: result at a window end"},
        {cell_name + "/Q_N/rising_edge", "no record"}};
    text = summary(cell, omitted);
    EXPECT_EQ(text.substr(text.find(heading) + heading.size()),
              "  " + cell_name + "/D/setup_rising: rise at 0.0186/2.5074 ns: result at a window end\n"
              "  " + cell_name + "/Q_N/rising_edge: no record\n");
}

TEST(ReportSummary, GarbledInputThrows) {
    Characterization cell = synthetic();
    constraint_at(cell, Edge::rise, 2, 0).set("hold", std::string("1e-12ps"));
    EXPECT_THROW(summary(cell), std::runtime_error);

    cell = synthetic();
    delay_at(cell, "Q", 0, 2).set("cell_fall", std::string("nan"));
    EXPECT_THROW(summary(cell), std::runtime_error);
}

TEST(ReportSummary, DataTableHasPushoutColumns) {
    const std::string table = report::data_table(synthetic(), 0.0186 * ns, 0.0186 * ns);
    std::istringstream lines(table);
    std::string line;
    std::map<std::string, std::string> rows;
    while (std::getline(lines, line))
        if (line.rfind("Rising", 0) == 0 || line.rfind("Falling", 0) == 0) rows[line.substr(0, line.find(' '))] = line;
    ASSERT_EQ(rows.size(), 2u) << table;

    // Tccq Tpcq Tsetup Thold, glitch Tcq, pushout Tsetup Tcq Thold Tcq
    auto words = [](const std::string& text) {
        std::istringstream split(text);
        std::vector<std::string> out;
        for (std::string word; split >> word;) out.push_back(word);
        return out;
    };
    EXPECT_EQ(words(rows["Rising"]), (std::vector<std::string>{"Rising", "150.0", "160.0", "92.5", "-17.0", "171.0",
                                                                 "90.5", "164.0", "-10.0", "153.0"}));
    EXPECT_EQ(words(rows["Falling"]), (std::vector<std::string>{"Falling", "165.0", "178.0", "183.0", "-40.0",
                                                                  "184.0", "178.5", "181.5", "-32.0", "167.0"}));
    EXPECT_NE(table.find("pushout setup"), std::string::npos) << table;
    EXPECT_NE(table.find("pushout hold"), std::string::npos) << table;
}

TEST(ReportSummary, DataTableMissingGlitchClockToQ) {
    Characterization cell = synthetic();
    Record& record = constraint_at(cell, Edge::rise, 2, 2);
    record.fields.erase("hold_clock_to_q");
    record.set("hold_clock_to_q_missing", "1");
    record.set("pushout_setup_ok", "0");
    const std::string table = report::data_table(cell, 2.5074 * ns, 2.5074 * ns);
    const auto at = table.find("Rising");
    ASSERT_NE(at, std::string::npos) << table;
    std::istringstream words(table.substr(at, table.find('\n', at) - at));
    std::vector<std::string> row;
    for (std::string word; words >> word;) row.push_back(word);
    ASSERT_EQ(row.size(), 10u) << table;
    EXPECT_EQ(row[5], "none");
    EXPECT_EQ(row[6], "-");
    EXPECT_EQ(row[7], "164.0");
}

// ============================================================================
// Comparison, one row per criterion
// ============================================================================

TEST(ReportComparisonCsv, HeaderAndRowOrder) {
    const std::string text = comparison_rows(synthetic());
    EXPECT_EQ(text.substr(0, text.find('\n')),
              "cell,pin,edge,data_slew_ns,clock_slew_ns,criterion,constraint,value_ps,at_window_end,"
              "implied_clock_to_q_ps,runs,shipped_ps,error_ps,error_pct");
    const Csv csv = parse_csv(text);
    ASSERT_EQ(csv.rows.size(), 2u * 9u * 4u);
    for (size_t width : csv.widths) EXPECT_EQ(width, 14u);

    const char* order[][2] = {{"min_dq", "setup"}, {"glitch", "hold"}, {"pushout", "setup"}, {"pushout", "hold"}};
    for (size_t i = 0; i < csv.rows.size(); ++i) {
        EXPECT_EQ(csv.rows[i].at("criterion"), order[i % 4][0]) << i;
        EXPECT_EQ(csv.rows[i].at("constraint"), order[i % 4][1]) << i;
        EXPECT_EQ(csv.rows[i].at("cell"), cell_name) << i;
    }
    EXPECT_EQ(csv.rows.front().at("edge"), "rise");
    EXPECT_EQ(csv.rows.back().at("edge"), "fall");
}

TEST(ReportComparisonCsv, ValuesFollowRecords) {
    const Csv csv = parse_csv(comparison_rows(synthetic()));
    struct Expected {
        const char* edge;
        const char* criterion;
        const char* constraint;
        const char* value;
        const char* implied;
        const char* runs;
        const char* shipped;
        const char* error;
        const char* percent;
    };
    // Runs: min_dq = tccq + boundary + sweep + Tpcq, glitch = bisections + clock-to-Q,
    // pushout setup = tccq + bisection, pushout hold = bisection + hold reference
    for (const Expected& row : {Expected{"rise", "min_dq", "setup", "71.00", "160.00", "35", "60.00", "11.00", "18.33"},
                                Expected{"rise", "glitch", "hold", "16.00", "171.00", "27", "10.00", "6.00", "60.00"},
                                Expected{"rise", "pushout", "setup", "69.00", "164.00", "12", "60.00", "9.00", "15.00"},
                                Expected{"rise", "pushout", "hold", "23.00", "153.00", "11", "10.00", "13.00", "130.00"},
                                Expected{"fall", "min_dq", "setup", "158.50", "178.00", "46", "150.00", "8.50", "5.67"},
                                Expected{"fall", "glitch", "hold", "-9.00", "184.00", "29", "-15.00", "6.00", "40.00"},
                                Expected{"fall", "pushout", "setup", "154.00", "181.50", "13", "150.00", "4.00", "2.67"},
                                Expected{"fall", "pushout", "hold", "-1.00", "167.00", "10", "-15.00", "14.00", "93.33"}}) {
        const Row found = criterion_row(csv, row.edge, 0.0186, 2.5074, row.criterion, row.constraint);
        const std::string name = std::string(row.edge) + " " + row.criterion + " " + row.constraint;
        EXPECT_EQ(found.at("value_ps"), row.value) << name;
        EXPECT_EQ(found.at("at_window_end"), "0") << name;
        EXPECT_EQ(found.at("implied_clock_to_q_ps"), row.implied) << name;
        EXPECT_EQ(found.at("runs"), row.runs) << name;
        EXPECT_EQ(found.at("shipped_ps"), row.shipped) << name;
        EXPECT_EQ(found.at("error_ps"), row.error) << name;
        EXPECT_EQ(found.at("error_pct"), row.percent) << name;
    }
}

// Slipcq below the kit gives a negative error, and the percentage keeps
// that sign against a negative shipped value
TEST(ReportComparisonCsv, ErrorIsSlipcqMinusShipped) {
    const Csv csv = parse_csv(comparison_rows(synthetic()));
    struct Expected {
        const char* criterion;
        const char* constraint;
        const char* shipped;
        const char* error;
        const char* percent;
    };
    for (const Expected& row : {Expected{"min_dq", "setup", "210.00", "-5.00", "-2.38"},
                                Expected{"pushout", "setup", "210.00", "-7.00", "-3.33"},
                                Expected{"glitch", "hold", "-50.00", "-3.00", "-6.00"},
                                Expected{"pushout", "hold", "-50.00", "4.00", "8.00"}}) {
        const Row found = criterion_row(csv, "rise", 2.5074, 2.5074, row.criterion, row.constraint);
        EXPECT_EQ(found.at("shipped_ps"), row.shipped) << row.criterion << " " << row.constraint;
        EXPECT_EQ(found.at("error_ps"), row.error) << row.criterion << " " << row.constraint;
        EXPECT_EQ(found.at("error_pct"), row.percent) << row.criterion << " " << row.constraint;
    }
}

TEST(ReportComparisonCsv, PercentageFloorAtTenPicoseconds) {
    const Characterization cell = synthetic();
    struct Expected {
        const char* shipped;
        const char* glitch_error;
        const char* glitch_percent;
        const char* pushout_error;
        const char* pushout_percent;
    };
    for (const Expected& point : {Expected{"0.0101", "5.90", "58.42", "12.90", "127.72"},
                                  Expected{"0.0099", "6.10", "", "13.10", ""}}) {
        const Shipped kit = shipped_with("\"-0.020, -0.010, 0.000, 0.010\"",
                                         std::string("\"-0.020, -0.010, 0.000, ") + point.shipped + "\"");
        const Csv csv = parse_csv(report::comparison_csv(cell, kit.library, kit.header));
        const Row glitch = criterion_row(csv, "rise", 0.0186, 2.5074, "glitch", "hold");
        EXPECT_EQ(glitch.at("error_ps"), point.glitch_error) << point.shipped;
        EXPECT_EQ(glitch.at("error_pct"), point.glitch_percent) << point.shipped;
        const Row pushout = criterion_row(csv, "rise", 0.0186, 2.5074, "pushout", "hold");
        EXPECT_EQ(pushout.at("error_ps"), point.pushout_error) << point.shipped;
        EXPECT_EQ(pushout.at("error_pct"), point.pushout_percent) << point.shipped;
    }
}

TEST(ReportComparisonCsv, OffIndexPointHasNoShippedValue) {
    const Csv csv = parse_csv(comparison_rows(synthetic()));
    for (const char* criterion : {"min_dq", "pushout"}) {
        const Row row = criterion_row(csv, "fall", 0.1846, 2.5074, criterion, "setup");
        EXPECT_NE(row.at("value_ps"), "-") << criterion;
        EXPECT_EQ(row.at("shipped_ps"), "-") << criterion;
        EXPECT_EQ(row.at("error_ps"), "-") << criterion;
        EXPECT_EQ(row.at("error_pct"), "-") << criterion;
    }
}

TEST(ReportComparisonCsv, FailedFlaggedAndMissing) {
    Characterization cell = synthetic();
    Record& failed = constraint_at(cell, Edge::rise, 0, 0);
    failed.set("pushout_setup_ok", "0");
    failed.fields.erase("pushout_setup_clock_to_q");
    constraint_at(cell, Edge::fall, 0, 0).set("pushout_hold_at_window_end", "1");
    Record& glitch = constraint_at(cell, Edge::fall, 2, 2);
    glitch.fields.erase("hold_clock_to_q");
    glitch.set("hold_clock_to_q_missing", "1");
    cell.records.erase(constraint_at(cell, Edge::rise, 2, 0).key);
    const Csv csv = parse_csv(comparison_rows(cell));
    ASSERT_EQ(csv.rows.size(), 72u);

    Row row = criterion_row(csv, "rise", 0.0186, 0.0186, "pushout", "setup");
    EXPECT_EQ(row.at("value_ps"), "-");
    EXPECT_EQ(row.at("at_window_end"), "0");
    EXPECT_EQ(row.at("implied_clock_to_q_ps"), "-");
    EXPECT_EQ(row.at("runs"), "12");
    EXPECT_EQ(row.at("shipped_ps"), "80.00");
    EXPECT_EQ(row.at("error_ps"), "-");
    EXPECT_EQ(row.at("error_pct"), "-");
    EXPECT_EQ(criterion_row(csv, "rise", 0.0186, 0.0186, "min_dq", "setup").at("error_ps"), "12.50");

    // A flagged result keeps its value and errors in the table
    row = criterion_row(csv, "fall", 0.0186, 0.0186, "pushout", "hold");
    EXPECT_EQ(row.at("at_window_end"), "1");
    EXPECT_EQ(row.at("error_ps"), "13.00");

    row = criterion_row(csv, "fall", 2.5074, 2.5074, "glitch", "hold");
    EXPECT_EQ(row.at("implied_clock_to_q_ps"), "none");
    EXPECT_EQ(row.at("value_ps"), "-102.00");

    for (const char* criterion : {"min_dq", "pushout"}) {
        row = criterion_row(csv, "rise", 2.5074, 0.0186, criterion, "setup");
        for (const char* column : {"value_ps", "at_window_end", "implied_clock_to_q_ps", "runs", "error_ps"})
            EXPECT_EQ(row.at(column), "-") << criterion << " " << column;
        EXPECT_EQ(row.at("shipped_ps"), "250.00") << criterion;
    }
}

// A failed search makes no clock-to-Q run, so that run is not counted
TEST(ReportComparisonCsv, RunsCountOnlyRunsMade) {
    Characterization cell = synthetic();
    constraint_at(cell, Edge::rise, 1, 1).set("setup_ok", "0");
    constraint_at(cell, Edge::rise, 1, 1).set("hold_ok", "0");
    const Csv csv = parse_csv(comparison_rows(cell));
    EXPECT_EQ(criterion_row(csv, "rise", 0.1846, 0.1846, "min_dq", "setup").at("runs"), "34");
    EXPECT_EQ(criterion_row(csv, "rise", 0.1846, 0.1846, "glitch", "hold").at("runs"), "26");
    EXPECT_EQ(criterion_row(csv, "rise", 0.1846, 0.1846, "pushout", "setup").at("runs"), "12");
    EXPECT_EQ(criterion_row(csv, "rise", 0.1846, 0.0186, "min_dq", "setup").at("runs"), "35");

    // No Tccq, no search
    constraint_at(cell, Edge::fall, 1, 1).fields.erase("tccq_runs");
    const Row row = criterion_row(parse_csv(comparison_rows(cell)), "fall", 0.1846, 0.1846, "pushout", "hold");
    EXPECT_EQ(row.at("runs"), "-");
}

TEST(ReportComparisonCsv, GarbledInputThrows) {
    Characterization cell = synthetic();
    constraint_at(cell, Edge::fall, 1, 2).set("pushout_hold", std::string("fast"));
    EXPECT_THROW(comparison_rows(cell), std::runtime_error);

    cell = synthetic();
    constraint_at(cell, Edge::rise, 0, 0).set("pushout_setup_runs", std::string("twelve"));
    EXPECT_THROW(comparison_rows(cell), std::runtime_error);

    cell = synthetic();
    constraint_at(cell, Edge::rise, 0, 0).set("pushout_setup_at_window_end", std::string(""));
    EXPECT_THROW(comparison_rows(cell), std::runtime_error);
}

// ============================================================================
// Comparison text
// ============================================================================

TEST(ReportComparisonText, OpensWithCriteriaAndLoad) {
    const std::string text = comparison(synthetic());
    EXPECT_EQ(text.substr(0, text.find('\n')),
              "Setup and hold were found by three criteria, least D-to-Q delay (min_dq) for setup, a Q glitch "
              "of 5 % of VDD for hold, and clock-to-Q pushout to 1.10 times its reference for both, with every "
              "output loaded by 23.4 fF.");
    for (const char* rule : {"The runs column counts", "divided by |shipped|", "below 10 ps",
                             "Slipcq minus shipped", "left out of the\nstatistics and counted"})
        EXPECT_NE(text.find(rule), std::string::npos) << rule;

    const std::string unloaded = comparison(synthetic(), std::nullopt);
    EXPECT_NE(unloaded.find("the constraint load stated in each cell's summary."), std::string::npos);
}

TEST(ReportComparisonText, TableHasEveryPointAndCriterion) {
    const std::string text = comparison(synthetic());
    // min_dq setup, Tpcq, runs, pushout setup, clock-to-Q, runs, glitch hold, ..., pushout hold, ...
    EXPECT_EQ(table_row(text, "rise", 0.0186, 2.5074),
              (std::vector<std::string>{"D", "rise", "0.0186", "2.5074", "71.00", "160.00", "35", "69.00",
                                        "164.00", "12", "16.00", "171.00", "27", "23.00", "153.00", "11"}));
    EXPECT_EQ(table_row(text, "fall", 0.1846, 0.0186),
              (std::vector<std::string>{"D", "fall", "0.1846", "0.0186", "200.00", "178.00", "46", "195.50",
                                        "181.50", "13", "-70.00", "184.00", "29", "-62.00", "167.00", "10"}));
    int rows = 0;
    for (const char* edge : {"rise", "fall"})
        for (double data : {0.0186, 0.1846, 2.5074})
            for (double clock : {0.0186, 0.1846, 2.5074}) rows += table_row(text, edge, data, clock)[0] == "D";
    EXPECT_EQ(rows, 18);
}

TEST(ReportComparisonText, TableMarksFlaggedFailedAndMissing) {
    Characterization cell = synthetic();
    constraint_at(cell, Edge::rise, 0, 0).set("pushout_hold_at_window_end", "1");
    constraint_at(cell, Edge::rise, 0, 0).set("pushout_setup_ok", "0");
    Record& glitch = constraint_at(cell, Edge::fall, 1, 1);
    glitch.fields.erase("hold_clock_to_q");
    glitch.set("hold_clock_to_q_missing", "1");
    cell.records.erase(constraint_at(cell, Edge::rise, 2, 2).key);
    const std::string text = comparison(cell);

    const auto flagged = table_row(text, "rise", 0.0186, 0.0186);
    EXPECT_EQ(flagged[7], "-");
    EXPECT_EQ(flagged[13], "-10.00*");
    EXPECT_EQ(table_row(text, "fall", 0.1846, 0.1846)[11], "none");
    const auto missing = table_row(text, "rise", 2.5074, 2.5074);
    for (size_t i = 4; i < 16; ++i) EXPECT_EQ(missing[i], "-") << i;
    EXPECT_EQ(missing.back(), "record");
}

TEST(ReportComparisonText, StatisticsPerCriterionAndKind) {
    const std::string text = comparison(synthetic());

    // Setup errors 12.5 11 12 -5
    auto lines = block(text, title("min_dq setup", "rise_constraint"));
    EXPECT_EQ(lines["shipped index points"], "4");
    EXPECT_EQ(lines["error points"], "4");
    EXPECT_EQ(lines["median |error| (ps)"], "11.50");
    EXPECT_EQ(lines["median error (ps)"], "11.50");
    EXPECT_EQ(lines["relative error points"], "4");
    EXPECT_EQ(lines["left out, |shipped| below 10 ps"], "0");
    EXPECT_EQ(lines["bin [10, 20) ps"], "3");
    EXPECT_EQ(lines["bin [-10, 0) ps"], "1");
    EXPECT_EQ(lines["bin [0, 10) ps"], "0");

    // Glitch hold errors 3 6 -6 -3, with the falling edge 5 6 -10 -2
    lines = block(text, title("glitch hold", "rise_constraint"));
    EXPECT_EQ(lines["median |error| (ps)"], "4.50");
    EXPECT_EQ(lines["median error (ps)"], "0.00");
    lines = block(text, title("glitch hold", "rise_constraint and fall_constraint"));
    EXPECT_EQ(lines["shipped index points"], "8");
    EXPECT_EQ(lines["error points"], "8");
    EXPECT_EQ(lines["median |error| (ps)"], "5.50");
    EXPECT_EQ(lines["median error (ps)"], "0.50");
    // -10 ps lies on an edge and is counted in the bin above it
    EXPECT_EQ(lines["bin [-10, 0) ps"], "4");
    EXPECT_EQ(lines["bin [0, 10) ps"], "4");
    EXPECT_EQ(lines.count("bin [-20, -10) ps"), 0u);

    // Pushout hold rising 10 13 1 4 against -20 10 -90 -50 ps: 50 130 1.11 8 %
    lines = block(text, title("pushout hold", "rise_constraint"));
    EXPECT_EQ(lines["median |error| (ps)"], "7.00");
    EXPECT_EQ(lines["median |relative error| (%)"], "29.00");
    EXPECT_EQ(lines["bin 100 % and above"], "1");

    // Pushout setup falling 8.5 4 14.5 -8.5
    lines = block(text, title("pushout setup", "fall_constraint"));
    EXPECT_EQ(lines["median |error| (ps)"], "8.50");
    EXPECT_EQ(lines["median error (ps)"], "6.25");

    for (const char* criterion : {"min_dq setup", "pushout setup", "glitch hold", "pushout hold"})
        for (const char* kind : {"rise_constraint", "fall_constraint", "rise_constraint and fall_constraint"})
            EXPECT_EQ(block(text, title(criterion, kind))["no points"], "") << criterion << " " << kind;
}

// Pushout setup rising errors are 10.5 9 10 -7 ps; the 10 ps one lies on an edge
TEST(ReportComparisonText, HistogramEdgeAndOverflow) {
    Characterization cell = synthetic();
    auto lines = block(comparison(cell), title("pushout setup", "rise_constraint"));
    EXPECT_EQ(lines["bin [10, 20) ps"], "2");
    EXPECT_EQ(lines["bin [0, 10) ps"], "1");
    EXPECT_EQ(lines["bin [-10, 0) ps"], "1");
    EXPECT_EQ(lines.count("bin 100 ps and above"), 0u);

    // 100 ps on the top edge and 100.5 ps just past it
    constraint_at(cell, Edge::rise, 2, 0).set("pushout_setup", 350.5 * ps);
    constraint_at(cell, Edge::rise, 0, 0).set("pushout_setup", 180.0 * ps);
    lines = block(comparison(cell), title("pushout setup", "rise_constraint"));
    EXPECT_EQ(lines["bin 100 ps and above"], "2");
    EXPECT_EQ(lines["bin [90, 100) ps"], "0");
    EXPECT_EQ(lines["bin [0, 10) ps"], "1");
    EXPECT_EQ(lines.count("bin below -100 ps"), 0u);
}

TEST(ReportComparisonText, FailedAndFlaggedPushoutLeaveTheStatistics) {
    Characterization cell = synthetic();
    constraint_at(cell, Edge::rise, 0, 0).set("pushout_setup_ok", "0");
    constraint_at(cell, Edge::rise, 2, 2).set("pushout_setup_at_window_end", "1");
    constraint_at(cell, Edge::fall, 2, 0).set("pushout_hold_at_window_end", "1");
    const std::string text = comparison(cell);

    auto lines = block(text, title("pushout setup", "rise_constraint"));
    EXPECT_EQ(lines["shipped index points"], "4");
    EXPECT_EQ(lines["left out, search failed"], "1");
    EXPECT_EQ(lines["left out, at a window end"], "1");
    EXPECT_EQ(lines["left out, no record"], "0");
    EXPECT_EQ(lines["error points"], "2");
    EXPECT_EQ(lines["median |error| (ps)"], "9.50");

    lines = block(text, title("pushout hold", "rise_constraint and fall_constraint"));
    EXPECT_EQ(lines["left out, at a window end"], "1");
    EXPECT_EQ(lines["error points"], "7");

    // The other criteria at the same points keep every point
    lines = block(text, title("min_dq setup", "rise_constraint"));
    EXPECT_EQ(lines["error points"], "4");
    EXPECT_EQ(lines["left out, search failed"], "0");
    EXPECT_EQ(lines["left out, at a window end"], "0");
}

TEST(ReportComparisonText, MissingRecordIsCounted) {
    Characterization cell = synthetic();
    cell.records.erase(constraint_at(cell, Edge::fall, 0, 2).key);
    const std::string text = comparison(cell);
    for (const char* criterion : {"min_dq setup", "pushout setup", "glitch hold", "pushout hold"}) {
        auto lines = block(text, title(criterion, "fall_constraint"));
        EXPECT_EQ(lines["left out, no record"], "1") << criterion;
        EXPECT_EQ(lines["error points"], "3") << criterion;
        EXPECT_EQ(block(text, title(criterion, "rise_constraint"))["left out, no record"], "0") << criterion;
    }
}

TEST(ReportComparisonText, NearZeroShippedIsCounted) {
    const Shipped kit = shipped_with("\"-0.020, -0.010, 0.000, 0.010\"", "\"-0.020, -0.010, 0.000, 0.0099\"");
    const std::string text = report::comparison_text({synthetic()}, kit.library, kit.header, 23.4e-15);
    auto lines = block(text, title("glitch hold", "rise_constraint"));
    EXPECT_EQ(lines["error points"], "4");
    EXPECT_EQ(lines["relative error points"], "3");
    EXPECT_EQ(lines["left out, |shipped| below 10 ps"], "1");
    lines = block(text, title("min_dq setup", "rise_constraint"));
    EXPECT_EQ(lines["left out, |shipped| below 10 ps"], "0");
}

TEST(ReportComparisonText, EmptyListsPrintNoPoints) {
    const Shipped kit = shipped();
    const std::string none = report::comparison_text({}, kit.library, kit.header, 23.4e-15);
    EXPECT_EQ(block(none, title("min_dq setup", "rise_constraint", "all cells"))["no points"], "2") << none;

    Characterization cell = synthetic();
    for (Edge edge : {Edge::rise, Edge::fall})
        for (size_t i = 0; i < 3; ++i)
            for (size_t j = 0; j < 3; ++j) constraint_at(cell, edge, i, j).set("pushout_hold_ok", "0");
    const std::string text = comparison(cell);
    auto lines = block(text, title("pushout hold", "rise_constraint and fall_constraint"));
    EXPECT_EQ(lines["left out, search failed"], "8");
    EXPECT_EQ(lines["error points"], "0");
    EXPECT_EQ(lines["no points"], "2");
    EXPECT_EQ(block(text, title("glitch hold", "rise_constraint"))["error points"], "4");
}

TEST(ReportComparisonText, SectionPerCellAndOverall) {
    const std::string other = "sg13g2_dfrbp_2";
    const Shipped kit = shipped_two_cells(other);
    Characterization first = synthetic();
    Characterization second = synthetic();
    second.cell.name = other;
    constraint_at(second, Edge::rise, 0, 0).set("setup", 180.0 * ps);
    const std::string text = report::comparison_text({first, second}, kit.library, kit.header, 23.4e-15);

    auto lines = block(text, title("min_dq setup", "rise_constraint", cell_name));
    EXPECT_EQ(lines["error points"], "4");
    EXPECT_EQ(lines["median error (ps)"], "11.50");
    lines = block(text, title("min_dq setup", "rise_constraint", other));
    EXPECT_EQ(lines["error points"], "4");
    EXPECT_EQ(lines["median error (ps)"], "11.50");
    EXPECT_EQ(lines["bin 100 ps and above"], "1");
    lines = block(text, title("min_dq setup", "rise_constraint", "all cells"));
    EXPECT_EQ(lines["shipped index points"], "8");
    EXPECT_EQ(lines["error points"], "8");
    EXPECT_EQ(lines["median error (ps)"], "11.50");
    EXPECT_NE(text.find("Criteria at every point, " + other), std::string::npos);
    EXPECT_NE(text.find("Criteria at every point, " + cell_name), std::string::npos);
}

TEST(ReportComparisonText, GarbledInputThrows) {
    Characterization cell = synthetic();
    constraint_at(cell, Edge::rise, 2, 2).set("pushout_setup", std::string("1e-10s"));
    EXPECT_THROW(comparison(cell), std::runtime_error);

    cell = synthetic();
    constraint_at(cell, Edge::fall, 0, 0).set("hold_at_window_end", std::string("2"));
    EXPECT_THROW(comparison(cell), std::runtime_error);

    cell = synthetic();
    constraint_at(cell, Edge::fall, 0, 0).fields.erase("pushout_hold_at_window_end");
    EXPECT_THROW(comparison(cell), std::runtime_error);
}

// ============================================================================
// Histogram and median
// ============================================================================

TEST(ReportHistogram, EdgesGoToTheBinAbove) {
    const report::Histogram bins =
        report::histogram({-100.0, -100.001, -90.0, -0.0, 10.0, 99.999, 100.0, 100.001}, -100, 100, 10);
    ASSERT_EQ(bins.counts.size(), 20u);
    EXPECT_EQ(bins.under, 1);
    EXPECT_EQ(bins.counts[0], 1);
    EXPECT_EQ(bins.counts[1], 1);
    EXPECT_EQ(bins.counts[10], 1);
    EXPECT_EQ(bins.counts[11], 1);
    EXPECT_EQ(bins.counts[19], 1);
    EXPECT_EQ(bins.over, 2);
}

TEST(ReportHistogram, DrawLeavesOutEmptyEnds) {
    const std::string text = report::draw(report::histogram({-5.0, 12.0, 12.5, 18.0}, -100, 100, 10), "ps");
    EXPECT_EQ(text,
              "    [-10, 0) ps            1  #\n"
              "    [0, 10) ps             0\n"
              "    [10, 20) ps            3  ###\n");

    // Long bars are scaled
    const std::string wide = report::draw(report::histogram(std::vector<double>(120, 1.0), -100, 100, 10), "%");
    EXPECT_EQ(wide, "    each # is 3 points\n    [0, 10) %            120  " + std::string(40, '#') + "\n");
}

TEST(ReportHistogram, BadInputThrows) {
    EXPECT_THROW(report::histogram({1.0}, -100, 100, 0), std::invalid_argument);
    EXPECT_THROW(report::histogram({1.0}, 100, -100, 10), std::invalid_argument);
    EXPECT_THROW(report::histogram({std::nan("")}, -100, 100, 10), std::invalid_argument);
}

TEST(ReportMedian, UnequalValuesInBothOrders) {
    EXPECT_DOUBLE_EQ(report::median({1.0, 4.0}), 2.5);
    EXPECT_DOUBLE_EQ(report::median({4.0, 1.0}), 2.5);
    EXPECT_DOUBLE_EQ(report::median({-3.0, 9.0, 2.0}), 2.0);
    EXPECT_DOUBLE_EQ(report::median({9.0, 2.0, -3.0}), 2.0);
    EXPECT_THROW(report::median({}), std::invalid_argument);
}
