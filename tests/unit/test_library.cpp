// ----------------------------------------------------------------------------
// test_library.cpp -- Liberty models from synthetic records
// ----------------------------------------------------------------------------
#include "characterize/library.h"
#include "report/report.h"

#include <gtest/gtest.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

using namespace slipcq::characterize;
namespace liberty = slipcq::liberty;

namespace {

// ----------------------------------------------------------------------------
// Synthetic characterization
// ----------------------------------------------------------------------------

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double pf = 1e-12;
constexpr double tolerance = 1e-12;   // ns or pF, after unit scaling

const std::string cell_name           = "sg13g2_dfrbp_1";
const std::string constraint_template = "CONSTRAINT_4x4";
const std::string delay_template      = "TIMING_DELAY_7x7ds1";

std::string source_path(const std::string& relative) {
    return std::string(SLIPCQ_SOURCE_DIR) + "/" + relative;
}

liberty::Header case_header() {
    const std::string path = source_path("tests/cases/characterize/header.lib");
    return liberty::read_header(liberty::read_file(path), path);
}

// Shipped constraint index, a 2 x 2 delay grid
Grid test_grid() {
    Grid grid;
    for (double value : {0.0186, 0.51636, 1.263, 2.5074}) grid.constraint.push_back(value * ns);
    for (double value : {0.0186, 2.5074}) grid.delay_slew.push_back(value * ns);
    for (double value : {0.001, 0.3}) grid.delay_load.push_back(value * pf);
    return grid;
}

// Unequal along both axes and between the edges
double setup_value(Edge edge, size_t data, size_t clock) {
    return (edge == Edge::rise ? 100 : 200) * ps + 10 * ps * data + 1 * ps * clock;
}

double hold_value(Edge edge, size_t data, size_t clock) {
    return (edge == Edge::rise ? -30 : -60) * ps + 2 * ps * data + 0.5 * ps * clock;
}

double delay_value(const std::string& table, const std::string& pin, size_t slew, size_t load) {
    double base = table == "cell_rise" ? 300 : table == "rise_transition" ? 40
                : table == "cell_fall" ? 350 : 45;
    return (base + (pin == "Q_N" ? 1000 : 0) + 20 * slew + 3 * load) * ps;
}

double async_value(const std::string& table, const std::string& pin, size_t slew, size_t load) {
    double base = table.rfind("cell_", 0) == 0 ? 250 : 60;
    return (base + (pin == "Q_N" ? 500 : 0) + 30 * slew + 4 * load) * ps;
}

double capacitance_value(const std::string& pin, Edge edge) {
    double base = pin == "CLK" ? 2.0 : pin == "D" ? 1.5 : 1.0;
    return (base + (edge == Edge::fall ? 0.25 : 0.0)) * 1e-15;
}

Record constraint_record(Edge edge, size_t data, size_t clock, const Grid& grid) {
    Record record;
    record.key = Job{JobKind::constraint, "D", edge, grid.constraint[data], grid.constraint[clock]}.key();
    record.set("setup_ok", "1");
    record.set("setup", setup_value(edge, data, clock));
    record.set("setup_at_window_end", "0");
    record.set("hold_ok", "1");
    record.set("hold", hold_value(edge, data, clock));
    record.set("hold_at_window_end", "0");
    record.set("tccq", 150 * ps);
    return record;
}

Characterization synthetic() {
    Characterization cell;
    cell.cell = read_cell(source_path("cells/" + cell_name + ".toml"));
    cell.cell.area = 13.92 * 3.78;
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
                    record.set(table, delay_value(table, pin, s, l));
                cell.records[record.key] = record;
            }
    for (const auto& arc : cell.cell.async_arcs)
        for (size_t s = 0; s < grid.delay_slew.size(); ++s)
            for (size_t l = 0; l < grid.delay_load.size(); ++l) {
                Record record;
                record.key = Job{JobKind::async, arc.output, Edge::rise, grid.delay_slew[s], grid.delay_load[l],
                                 arc.pin}.key();
                std::string edge = arc.output_rises ? "rise" : "fall";
                for (const std::string& table : {"cell_" + edge, edge + "_transition"})
                    record.set(table, async_value(table, arc.output, s, l));
                cell.records[record.key] = record;
            }
    for (const char* pin : {"CLK", "D", "RESET_B"}) {
        Record record;
        record.key = Job{JobKind::capacitance, pin, Edge::rise, 0, 0}.key();
        record.set("rise_capacitance", capacitance_value(pin, Edge::rise));
        record.set("fall_capacitance", capacitance_value(pin, Edge::fall));
        cell.records[record.key] = record;
    }
    return cell;
}

Record& constraint_at(Characterization& cell, Edge edge, size_t data, size_t clock) {
    return cell.records.at(
        Job{JobKind::constraint, "D", edge, cell.grid.constraint[data], cell.grid.constraint[clock]}.key());
}

Built build(const liberty::Header& header, const Characterization& cell) {
    return build_library(header, "nokit_built", notes_criteria(), {cell}, constraint_template,
                         delay_template);
}

// ----------------------------------------------------------------------------
// Model lookups
// ----------------------------------------------------------------------------

const liberty::PinModel* find_pin(const Built& built, const std::string& name) {
    for (const auto& pin : built.model.cells.at(0).pins)
        if (pin.name == name) return &pin;
    return nullptr;
}

const liberty::TimingModel* find_timing(const Built& built, const std::string& pin,
                                        const std::string& timing_type) {
    const auto* model = find_pin(built, pin);
    if (!model) return nullptr;
    for (const auto& timing : model->timings)
        if (timing.timing_type == timing_type) return &timing;
    return nullptr;
}

const liberty::Table* find_table(const liberty::TimingModel& timing, const std::string& name) {
    for (const auto& [table_name, table] : timing.tables)
        if (table_name == name) return &table;
    return nullptr;
}

const Omission* find_omission(const Built& built, const std::string& item) {
    for (const auto& omission : built.omitted)
        if (omission.item == item) return &omission;
    return nullptr;
}

std::string omission_list(const Built& built) {
    std::string text;
    for (const auto& omission : built.omitted) text += omission.item + ": " + omission.reason + "\n";
    return text;
}

void expect_constraint_table(const liberty::TimingModel& timing, const std::string& table_name,
                             Edge edge, double (*value)(Edge, size_t, size_t), size_t size) {
    const liberty::Table* table = find_table(timing, table_name);
    ASSERT_NE(table, nullptr) << table_name;
    EXPECT_EQ(table->template_name, constraint_template);
    ASSERT_EQ(table->values.size(), size);
    for (size_t i = 0; i < size; ++i) {
        ASSERT_EQ(table->values[i].size(), size);
        for (size_t j = 0; j < size; ++j)
            EXPECT_NEAR(table->values[i][j], value(edge, i, j) / ns, tolerance)
                << timing.timing_type << " " << table_name << " [" << i << "][" << j << "]";
    }
}

}  // namespace

// ============================================================================
// Library from good records
// ============================================================================

TEST(LibraryBuild, AllPointsGood) {
    const liberty::Header header = case_header();
    const Characterization cell = synthetic();
    const Built built = build(header, cell);
    EXPECT_TRUE(built.omitted.empty()) << omission_list(built);

    ASSERT_EQ(built.model.cells.size(), 1u);
    EXPECT_EQ(built.model.cells[0].name, cell_name);
    EXPECT_DOUBLE_EQ(built.model.cells[0].area, 13.92 * 3.78);

    // Setup and hold on D
    const size_t size = cell.grid.constraint.size();
    const auto* setup = find_timing(built, "D", "setup_rising");
    const auto* hold = find_timing(built, "D", "hold_rising");
    ASSERT_NE(setup, nullptr);
    ASSERT_NE(hold, nullptr);
    EXPECT_EQ(setup->related_pin, "CLK");
    expect_constraint_table(*setup, "rise_constraint", Edge::rise, setup_value, size);
    expect_constraint_table(*setup, "fall_constraint", Edge::fall, setup_value, size);
    expect_constraint_table(*hold, "rise_constraint", Edge::rise, hold_value, size);
    expect_constraint_table(*hold, "fall_constraint", Edge::fall, hold_value, size);
    EXPECT_EQ(find_timing(built, "CLK", "setup_rising"), nullptr);
    EXPECT_EQ(find_timing(built, "RESET_B", "hold_rising"), nullptr);

    // Clock-to-output tables
    for (const char* pin : {"Q", "Q_N"}) {
        const auto* timing = find_timing(built, pin, "rising_edge");
        ASSERT_NE(timing, nullptr) << pin;
        EXPECT_EQ(timing->timing_sense, "non_unate");
        for (const char* name : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
            const liberty::Table* table = find_table(*timing, name);
            ASSERT_NE(table, nullptr) << pin << " " << name;
            EXPECT_EQ(table->template_name, "slipcq_delay_2x2");
            for (size_t s = 0; s < 2; ++s)
                for (size_t l = 0; l < 2; ++l)
                    EXPECT_NEAR(table->values.at(s).at(l), delay_value(name, pin, s, l) / ns, tolerance)
                        << pin << " " << name << " [" << s << "][" << l << "]";
        }
        EXPECT_NEAR(*find_pin(built, pin)->max_capacitance, 0.3, tolerance);
    }

    // Input capacitance in pF
    for (const char* pin : {"CLK", "D", "RESET_B"}) {
        const auto* model = find_pin(built, pin);
        ASSERT_TRUE(model->rise_capacitance && model->fall_capacitance && model->capacitance) << pin;
        EXPECT_NEAR(*model->rise_capacitance, capacitance_value(pin, Edge::rise) / pf, tolerance);
        EXPECT_NEAR(*model->fall_capacitance, capacitance_value(pin, Edge::fall) / pf, tolerance);
        EXPECT_NEAR(*model->capacitance,
                    0.5 * (capacitance_value(pin, Edge::rise) + capacitance_value(pin, Edge::fall)) / pf,
                    tolerance);
        EXPECT_NEAR(*model->max_transition, 2.5074, tolerance);
    }

    // Storage group
    ASSERT_TRUE(built.model.cells[0].sequential.has_value());
    EXPECT_EQ(built.model.cells[0].sequential->state, "IQ");
    EXPECT_EQ(built.model.cells[0].sequential->attributes.size(), 3u);

    // Templates: the shipped constraint index is kept under its name
    ASSERT_EQ(built.templates.size(), 2u);
    EXPECT_EQ(built.templates[0].name, constraint_template);
    EXPECT_EQ(built.templates[1].name, "slipcq_delay_2x2");
    const std::string text = liberty::write_library(built.model);
    EXPECT_NE(text.find("setup_rising"), std::string::npos);
    EXPECT_NE(text.find("lu_table_template (CONSTRAINT_4x4)"), std::string::npos);
}

TEST(LibraryBuild, SwappedEdgeIsCaught) {
    const liberty::Header header = case_header();
    Characterization cell = synthetic();
    const Built good = build(header, cell);
    const auto* setup = find_timing(good, "D", "setup_rising");
    ASSERT_NE(setup, nullptr);
    EXPECT_NE(find_table(*setup, "rise_constraint")->values,
              find_table(*setup, "fall_constraint")->values);

    // Records filed under the other edge change the tables
    for (size_t i = 0; i < 4; ++i)
        for (size_t j = 0; j < 4; ++j)
            std::swap(constraint_at(cell, Edge::rise, i, j).fields,
                      constraint_at(cell, Edge::fall, i, j).fields);
    const Built swapped = build(header, cell);
    const auto* turned = find_timing(swapped, "D", "setup_rising");
    ASSERT_NE(turned, nullptr);
    EXPECT_EQ(find_table(*turned, "rise_constraint")->values,
              find_table(*setup, "fall_constraint")->values);
}

// ============================================================================
// Omitted arcs and pins
// ============================================================================

TEST(LibraryBuild, WindowEndOmitsArc) {
    const liberty::Header header = case_header();
    Characterization cell = synthetic();
    constraint_at(cell, Edge::rise, 1, 2).set("setup_at_window_end", "1");
    const Built built = build(header, cell);

    EXPECT_EQ(find_timing(built, "D", "setup_rising"), nullptr);
    EXPECT_NE(find_timing(built, "D", "hold_rising"), nullptr);
    ASSERT_EQ(built.omitted.size(), 1u) << omission_list(built);
    const Omission* omission = find_omission(built, cell_name + "/D/setup_rising");
    ASSERT_NE(omission, nullptr) << omission_list(built);
    EXPECT_NE(omission->reason.find("rise at 0.51636/1.263 ns"), std::string::npos) << omission->reason;
    EXPECT_NE(omission->reason.find("window end"), std::string::npos) << omission->reason;
}

TEST(LibraryBuild, WindowEndOnFallEdgeOmitsHold) {
    const liberty::Header header = case_header();
    Characterization cell = synthetic();
    constraint_at(cell, Edge::fall, 3, 0).set("hold_at_window_end", "1");
    const Built built = build(header, cell);

    EXPECT_NE(find_timing(built, "D", "setup_rising"), nullptr);
    EXPECT_EQ(find_timing(built, "D", "hold_rising"), nullptr);
    const Omission* omission = find_omission(built, cell_name + "/D/hold_rising");
    ASSERT_NE(omission, nullptr) << omission_list(built);
    EXPECT_NE(omission->reason.find("fall at 2.5074/0.0186 ns"), std::string::npos) << omission->reason;
}

TEST(LibraryBuild, FailedSearchOmitsArc) {
    const liberty::Header header = case_header();
    Characterization cell = synthetic();
    constraint_at(cell, Edge::fall, 2, 1).set("setup_ok", "0");
    Built built = build(header, cell);

    EXPECT_EQ(find_timing(built, "D", "setup_rising"), nullptr);
    EXPECT_NE(find_timing(built, "D", "hold_rising"), nullptr);
    const Omission* omission = find_omission(built, cell_name + "/D/setup_rising");
    ASSERT_NE(omission, nullptr) << omission_list(built);
    EXPECT_NE(omission->reason.find("fall at 1.263/0.51636 ns"), std::string::npos) << omission->reason;

    // The search's own message is carried
    constraint_at(cell, Edge::fall, 2, 1).set("setup_error", "no capture within the window");
    built = build(header, cell);
    omission = find_omission(built, cell_name + "/D/setup_rising");
    ASSERT_NE(omission, nullptr);
    EXPECT_NE(omission->reason.find("no capture within the window"), std::string::npos) << omission->reason;
}

TEST(LibraryBuild, FirstTroubleNamesEarliestPoint) {
    const liberty::Header header = case_header();
    Characterization cell = synthetic();
    constraint_at(cell, Edge::rise, 3, 3).set("setup_ok", "0");
    constraint_at(cell, Edge::rise, 0, 1).set("setup_at_window_end", "1");
    const Built built = build(header, cell);
    const Omission* omission = find_omission(built, cell_name + "/D/setup_rising");
    ASSERT_NE(omission, nullptr) << omission_list(built);
    EXPECT_NE(omission->reason.find("rise at 0.0186/0.51636 ns"), std::string::npos) << omission->reason;
    EXPECT_EQ(built.omitted.size(), 1u) << omission_list(built);
}

TEST(LibraryBuild, MissingConstraintRecordOmitsBothArcs) {
    const liberty::Header header = case_header();
    Characterization cell = synthetic();
    cell.records.erase(constraint_at(cell, Edge::fall, 0, 0).key);
    const Built built = build(header, cell);
    EXPECT_EQ(find_timing(built, "D", "setup_rising"), nullptr);
    EXPECT_EQ(find_timing(built, "D", "hold_rising"), nullptr);
    const Omission* omission = find_omission(built, cell_name + "/D/hold_rising");
    ASSERT_NE(omission, nullptr) << omission_list(built);
    EXPECT_NE(omission->reason.find("no record"), std::string::npos) << omission->reason;
}

TEST(LibraryBuild, MissingCapacitanceOmitsPinCapacitance) {
    const liberty::Header header = case_header();
    Characterization cell = synthetic();
    cell.records.erase(Job{JobKind::capacitance, "D", Edge::rise, 0, 0}.key());
    const Built built = build(header, cell);

    const auto* d = find_pin(built, "D");
    ASSERT_NE(d, nullptr);
    EXPECT_FALSE(d->capacitance.has_value());
    EXPECT_FALSE(d->rise_capacitance.has_value());
    EXPECT_FALSE(d->fall_capacitance.has_value());
    EXPECT_TRUE(find_pin(built, "CLK")->capacitance.has_value());
    EXPECT_NE(find_timing(built, "D", "setup_rising"), nullptr);

    ASSERT_EQ(built.omitted.size(), 1u) << omission_list(built);
    EXPECT_EQ(built.omitted[0].item, cell_name + "/D/capacitance");
    EXPECT_NE(built.omitted[0].reason.find("no record"), std::string::npos);
}

TEST(LibraryBuild, FailedDelayOmitsClockToOutput) {
    const liberty::Header header = case_header();
    Characterization cell = synthetic();
    const Grid& grid = cell.grid;
    Record& record = cell.records.at(
        Job{JobKind::delay, "Q_N", Edge::rise, grid.delay_slew[1], grid.delay_load[0]}.key());
    record.fields.erase("fall_transition");
    record.set("error", "Q_N fall incomplete by the end of the delay run");
    const Built built = build(header, cell);

    EXPECT_NE(find_timing(built, "Q", "rising_edge"), nullptr);
    EXPECT_EQ(find_timing(built, "Q_N", "rising_edge"), nullptr);
    const Omission* omission = find_omission(built, cell_name + "/Q_N/rising_edge");
    ASSERT_NE(omission, nullptr) << omission_list(built);
    EXPECT_NE(omission->reason.find("incomplete"), std::string::npos) << omission->reason;
}

TEST(LibraryBuild, GarbledRecordThrows) {
    const liberty::Header header = case_header();
    Characterization cell = synthetic();
    constraint_at(cell, Edge::rise, 0, 0).set("setup", std::string("fast"));
    EXPECT_THROW(build(header, cell), std::runtime_error);
}

// ============================================================================
// Templates
// ============================================================================

TEST(LibraryTemplates, ShippedIndexKeepsName) {
    const liberty::Header header = case_header();
    Grid grid = test_grid();
    grid.delay_slew.clear();
    grid.delay_load.clear();
    for (double value : header.templates.at(delay_template).index[0]) grid.delay_slew.push_back(value * ns);
    for (double value : header.templates.at(delay_template).index[1]) grid.delay_load.push_back(value * pf);

    const auto templates = grid_templates(header, grid, constraint_template, delay_template);
    ASSERT_EQ(templates.size(), 2u);
    EXPECT_EQ(templates[0].name, constraint_template);
    EXPECT_EQ(templates[1].name, delay_template);
    EXPECT_EQ(templates[1].index, header.templates.at(delay_template).index);
}

TEST(LibraryTemplates, OtherGridGetsOwnName) {
    const liberty::Header header = case_header();
    Grid grid = test_grid();
    grid.constraint = {0.0186 * ns, 2.5074 * ns};
    const auto templates = grid_templates(header, grid, constraint_template, delay_template);
    ASSERT_EQ(templates.size(), 2u);
    EXPECT_EQ(templates[0].name, "slipcq_constraint_2x2");
    ASSERT_EQ(templates[0].index.size(), 2u);
    EXPECT_NEAR(templates[0].index[0][1], 2.5074, tolerance);
    EXPECT_EQ(templates[0].index[0], templates[0].index[1]);
    EXPECT_EQ(templates[0].variables, header.templates.at(constraint_template).variables);
    EXPECT_EQ(templates[1].name, "slipcq_delay_2x2");
    EXPECT_NEAR(templates[1].index[1][1], 0.3, tolerance);

    // One shipped index point moved by 1 fs is another grid
    grid = test_grid();
    grid.constraint[2] += 1e-15;
    EXPECT_EQ(grid_templates(header, grid, constraint_template, delay_template)[0].name,
              "slipcq_constraint_4x4");
}

TEST(LibraryTemplates, SameSizeOnOtherLoadsGetsVariantName) {
    const liberty::Header header = case_header();
    Characterization first = synthetic();
    Characterization second = synthetic();
    second.cell.name = "nokit_dff_2";
    for (double& load : second.grid.delay_load) load *= 2;
    Characterization third = synthetic();
    third.cell.name = "nokit_dff_3";
    auto remap = [](Characterization& cell, const Grid& from) {
        std::map<std::string, Record> records;
        for (const char* pin : {"Q", "Q_N"})
            for (size_t s = 0; s < from.delay_slew.size(); ++s)
                for (size_t l = 0; l < from.delay_load.size(); ++l) {
                    Record record = cell.records.at(
                        Job{JobKind::delay, pin, Edge::rise, from.delay_slew[s], from.delay_load[l]}.key());
                    record.key = Job{JobKind::delay, pin, Edge::rise, cell.grid.delay_slew[s],
                                     cell.grid.delay_load[l]}.key();
                    records[record.key] = record;
                }
        for (const auto& arc : cell.cell.async_arcs)
            for (size_t s = 0; s < from.delay_slew.size(); ++s)
                for (size_t l = 0; l < from.delay_load.size(); ++l) {
                    Record record = cell.records.at(Job{JobKind::async, arc.output, Edge::rise, from.delay_slew[s],
                                                        from.delay_load[l], arc.pin}.key());
                    record.key = Job{JobKind::async, arc.output, Edge::rise, cell.grid.delay_slew[s],
                                     cell.grid.delay_load[l], arc.pin}.key();
                    records[record.key] = record;
                }
        for (const auto& [key, record] : cell.records)
            if (key.rfind("delay", 0) != 0 && key.rfind("async", 0) != 0) records[key] = record;
        cell.records = records;
    };
    remap(second, first.grid);

    const Built built = build_library(header, "nokit_built", notes_criteria(), {first, second, third},
                                      constraint_template, delay_template);
    EXPECT_TRUE(built.omitted.empty()) << omission_list(built);
    ASSERT_EQ(built.templates.size(), 3u);
    EXPECT_EQ(built.templates[1].name, "slipcq_delay_2x2");
    EXPECT_EQ(built.templates[2].name, "slipcq_delay_2x2_1");
    EXPECT_NEAR(built.templates[2].index[1][1], 2 * built.templates[1].index[1][1], tolerance);

    // The second cell's tables name the variant, the third cell's the first
    auto table_template = [&](size_t cell) {
        for (const auto& pin : built.model.cells.at(cell).pins)
            for (const auto& timing : pin.timings)
                if (timing.timing_type == "rising_edge") return timing.tables.at(0).second.template_name;
        return std::string();
    };
    EXPECT_EQ(table_template(0), "slipcq_delay_2x2");
    EXPECT_EQ(table_template(1), "slipcq_delay_2x2_1");
    EXPECT_EQ(table_template(2), "slipcq_delay_2x2");
}

TEST(LibraryBuild, QOnlyCellHasNoQN) {
    const liberty::Header header = case_header();
    Characterization cell = synthetic();
    cell.cell = read_cell(source_path("cells/sg13g2_dfrbpq_1.toml"));
    const Built built = build(header, cell);
    EXPECT_TRUE(built.omitted.empty()) << omission_list(built);
    EXPECT_NE(find_timing(built, "Q", "rising_edge"), nullptr);
    EXPECT_EQ(find_pin(built, "Q_N"), nullptr);
    EXPECT_EQ(liberty::write_library(built.model).find("Q_N"), std::string::npos);
}

// ============================================================================
// Arcs left out by the per-arc record
// ============================================================================

namespace {

std::string record_file(const std::string& name, const std::string& text) {
    auto path = std::filesystem::temp_directory_path() / ("slipcq_unit_" + std::to_string(getpid()) + "_" + name);
    std::ofstream(path) << text;
    return path.string();
}

const std::string record_header = "# generated\narc\tcriterion\tworst_error\tunit\tbound\tverdict\thash\n";

}  // namespace

TEST(ArcMisses, OnlyMissedRowsAreLeftOut) {
    auto misses = read_arc_misses(record_file(
        "misses.tsv", record_header + "c/D/CLK/setup_rising/rise_constraint\tmin_dq\t+6.100\tps\t5\tmiss\tab\n"
                                      "c/D/CLK/setup_rising/fall_constraint\tmin_dq\t-4.990\tps\t5\tpass\tcd\n"
                                      "c/Q/CLK/rising_edge/cell_rise\tdelay\t5.200\t%\t5\tmiss\tef\n"));
    ASSERT_EQ(misses.size(), 2u);
    EXPECT_EQ(misses.count("c/D/CLK/setup_rising/rise_constraint min_dq"), 1u);
    EXPECT_NE(misses.at("c/Q/CLK/rising_edge/cell_rise delay").find("5.200 %"), std::string::npos);
}

TEST(ArcMisses, GarbledRecordThrows) {
    EXPECT_THROW(read_arc_misses("/nonexistent/record.tsv"), std::runtime_error);
    EXPECT_THROW(read_arc_misses(record_file("empty.tsv", "# only a comment\n")), std::runtime_error);
    EXPECT_THROW(read_arc_misses(record_file("noverdict.tsv", "arc\tcriterion\tworst_error\tunit\n")),
                 std::runtime_error);
    EXPECT_THROW(read_arc_misses(record_file("short.tsv", record_header + "c/D\tmin_dq\t1\tps\n")),
                 std::runtime_error);
    EXPECT_THROW(read_arc_misses(record_file(
                     "verdict.tsv", record_header + "c/D/CLK/setup_rising/rise_constraint\tmin_dq\t1\tps\t5\tok\tab\n")),
                 std::runtime_error);
}

TEST(ArcMisses, LeftOutTablesLeaveTheRest) {
    const liberty::Header header = case_header();
    const Characterization cell = synthetic();
    const std::string setup_rise = cell_name + "/D/CLK/setup_rising/rise_constraint";
    LeftOutArcs left_out = {{setup_rise + " min_dq", "unseen-point error +6.1 ps over its bound"},
                            {cell_name + "/Q/CLK/rising_edge/cell_rise delay", "unseen-point error 5.2 % over its bound"}};
    Built built = build_library(header, "nokit_built", notes_criteria(), {cell}, constraint_template,
                                delay_template, left_out);
    const auto* setup = find_timing(built, "D", "setup_rising");
    ASSERT_NE(setup, nullptr);
    EXPECT_EQ(find_table(*setup, "rise_constraint"), nullptr);
    EXPECT_NE(find_table(*setup, "fall_constraint"), nullptr);
    const auto* clock_to_q = find_timing(built, "Q", "rising_edge");
    ASSERT_NE(clock_to_q, nullptr);
    EXPECT_EQ(find_table(*clock_to_q, "cell_rise"), nullptr);
    EXPECT_NE(find_table(*clock_to_q, "cell_fall"), nullptr);
    ASSERT_NE(find_omission(built, setup_rise), nullptr);
    EXPECT_NE(find_omission(built, setup_rise)->reason.find("+6.1 ps"), std::string::npos);

    // Another criterion's library keeps the table
    built = build_library(header, "nokit_built", pushout_criteria(), {cell}, constraint_template,
                          delay_template, {{setup_rise + " min_dq", "miss"}});
    EXPECT_EQ(find_omission(built, setup_rise), nullptr);

    // Both tables left out drop the group
    left_out = {{setup_rise + " min_dq", "miss"},
                {cell_name + "/D/CLK/setup_rising/fall_constraint min_dq", "miss"}};
    built = build_library(header, "nokit_built", notes_criteria(), {cell}, constraint_template,
                          delay_template, left_out);
    EXPECT_EQ(find_timing(built, "D", "setup_rising"), nullptr);
    EXPECT_NE(find_timing(built, "D", "hold_rising"), nullptr);
}

TEST(LibraryTemplates, UnknownTemplateThrows) {
    const liberty::Header header = case_header();
    EXPECT_THROW(grid_templates(header, test_grid(), "CONSTRAINT_5x5", delay_template), std::runtime_error);
    EXPECT_THROW(grid_templates(header, test_grid(), constraint_template, "nokit_delay"), std::runtime_error);
}

// ============================================================================
// Report helpers
// ============================================================================

TEST(LibraryMedian, EmptyListThrows) {
    EXPECT_THROW(slipcq::report::median({}), std::invalid_argument);
}

TEST(LibraryMedian, OddAndEvenInAnyOrder) {
    using slipcq::report::median;
    EXPECT_DOUBLE_EQ(median({3, 1, 2}), 2.0);
    EXPECT_DOUBLE_EQ(median({1, 2, 3}), 2.0);
    EXPECT_DOUBLE_EQ(median({2, 3, 1}), 2.0);
    EXPECT_DOUBLE_EQ(median({1, 2, 3, 4}), 2.5);
    EXPECT_DOUBLE_EQ(median({4, 3, 2, 1}), 2.5);
    EXPECT_DOUBLE_EQ(median({3, 1, 4, 2}), 2.5);
    EXPECT_DOUBLE_EQ(median({7}), 7.0);
}

TEST(LibraryDataTable, RowsFollowDataEdge) {
    const Characterization cell = synthetic();
    const std::string table = slipcq::report::data_table(cell, cell.grid.constraint[0],
                                                         cell.grid.constraint[0]);
    const auto rising = table.find("Rising");
    const auto falling = table.find("Falling");
    ASSERT_NE(rising, std::string::npos) << table;
    ASSERT_NE(falling, std::string::npos) << table;
    const std::string rise_row = table.substr(rising, table.find('\n', rising) - rising);
    const std::string fall_row = table.substr(falling, table.find('\n', falling) - falling);
    EXPECT_NE(rise_row.find("100.0"), std::string::npos) << rise_row;
    EXPECT_NE(rise_row.find("-30.0"), std::string::npos) << rise_row;
    EXPECT_NE(fall_row.find("200.0"), std::string::npos) << fall_row;
    EXPECT_NE(fall_row.find("-60.0"), std::string::npos) << fall_row;
    EXPECT_NE(fall_row.find(" - "), std::string::npos) << fall_row;
}

// ============================================================================
// Side states and clear and preset arcs
// ============================================================================

namespace {

// Scan cell with every job's record; the two SCE states take turns at
// being the larger, by point and by edge
double state_offset(const std::string& label, Edge edge, size_t data, size_t clock) {
    if (label == "SCE(D=1,SCD=0)") return ((data + clock) % 2 ? 7 : -7) * ps * (edge == Edge::rise ? 1 : -1);
    if (label == "SCE(D=0,SCD=1)") return 0;
    return label == "SCD" ? 3 * ps : 0;
}

Characterization scan_synthetic() {
    Characterization cell = synthetic();
    cell.cell = read_cell(source_path("cells/sg13g2_sdfbbp_1.toml"));
    cell.cell.area = 63.504;
    cell.records.clear();
    const Grid& grid = cell.grid;
    for (const auto& state : cell.cell.states)
        for (Edge edge : {Edge::rise, Edge::fall})
            for (size_t i = 0; i < grid.constraint.size(); ++i)
                for (size_t j = 0; j < grid.constraint.size(); ++j) {
                    Record record;
                    record.key = Job{JobKind::constraint, state.label, edge, grid.constraint[i], grid.constraint[j]}.key();
                    double shift = state_offset(state.label, edge, i, j);
                    for (const char* field : {"setup", "hold"}) {
                        double base = std::string(field) == "setup" ? setup_value(edge, i, j) : hold_value(edge, i, j);
                        record.set(std::string(field) + "_ok", "1");
                        record.set(field, base + shift);
                        record.set(std::string(field) + "_at_window_end", "0");
                    }
                    cell.records[record.key] = record;
                }
    for (const char* pin : {"Q", "Q_N"})
        for (size_t s = 0; s < grid.delay_slew.size(); ++s)
            for (size_t l = 0; l < grid.delay_load.size(); ++l) {
                Record record;
                record.key = Job{JobKind::delay, pin, Edge::rise, grid.delay_slew[s], grid.delay_load[l]}.key();
                for (const char* table : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
                    record.set(table, delay_value(table, pin, s, l));
                cell.records[record.key] = record;
            }
    for (const auto& arc : cell.cell.async_arcs)
        for (size_t s = 0; s < grid.delay_slew.size(); ++s)
            for (size_t l = 0; l < grid.delay_load.size(); ++l) {
                Record record;
                record.key =
                    Job{JobKind::async, arc.output, Edge::rise, grid.delay_slew[s], grid.delay_load[l], arc.pin}.key();
                std::string edge = arc.output_rises ? "rise" : "fall";
                double shift = arc.pin == "SET_B" ? 100 * ps : 0;
                for (const std::string& table : {"cell_" + edge, edge + "_transition"})
                    record.set(table, async_value(table, arc.output, s, l) + shift);
                cell.records[record.key] = record;
            }
    for (const auto* input : cell.cell.inputs()) {
        Record record;
        record.key = Job{JobKind::capacitance, input->name, Edge::rise, 0, 0}.key();
        record.set("rise_capacitance", 1e-15);
        record.set("fall_capacitance", 1.1e-15);
        cell.records[record.key] = record;
    }
    return cell;
}

const liberty::TimingModel* find_related(const Built& built, const std::string& pin, const std::string& related) {
    const auto* model = find_pin(built, pin);
    if (!model) return nullptr;
    for (const auto& timing : model->timings)
        if (timing.related_pin == related) return &timing;
    return nullptr;
}

}  // namespace

// Timing groups of one type on a pin, in written order
std::vector<const liberty::TimingModel*> timings_of(const Built& built, const std::string& pin,
                                                     const std::string& timing_type) {
    std::vector<const liberty::TimingModel*> found;
    if (const auto* model = find_pin(built, pin))
        for (const auto& timing : model->timings)
            if (timing.timing_type == timing_type) found.push_back(&timing);
    return found;
}

TEST(LibraryStates, EachStateKeepsItsOwnGroup) {
    const liberty::Header header = case_header();
    const Characterization cell = scan_synthetic();
    const Built built = build(header, cell);
    EXPECT_TRUE(built.omitted.empty()) << omission_list(built);
    struct State {
        const char* label;
        const char* when;
        const char* sdf_cond;
    };
    const State states[] = {{"SCE(D=1,SCD=0)", "D & !SCD", "D == 1'b1 && SCD == 1'b0"},
                            {"SCE(D=0,SCD=1)", "!D & SCD", "D == 1'b0 && SCD == 1'b1"}};
    for (const char* timing_type : {"setup_rising", "hold_rising"}) {
        const auto groups = timings_of(built, "SCE", timing_type);
        ASSERT_EQ(groups.size(), 2u) << timing_type;
        for (size_t k = 0; k < 2; ++k) {
            EXPECT_EQ(groups[k]->when, states[k].when);
            EXPECT_EQ(groups[k]->sdf_cond, states[k].sdf_cond);
            EXPECT_EQ(groups[k]->related_pin, "CLK");
            for (Edge edge : {Edge::rise, Edge::fall}) {
                const auto* table = find_table(*groups[k], edge == Edge::rise ? "rise_constraint" : "fall_constraint");
                ASSERT_NE(table, nullptr);
                for (size_t i = 0; i < cell.grid.constraint.size(); ++i)
                    for (size_t j = 0; j < cell.grid.constraint.size(); ++j) {
                        double base = std::string(timing_type) == "setup_rising" ? setup_value(edge, i, j)
                                                                                 : hold_value(edge, i, j);
                        double own = base + state_offset(states[k].label, edge, i, j);
                        EXPECT_NEAR(table->values[i][j], own / ns, tolerance) << timing_type << " " << i << j;
                    }
            }
        }
    }

    // A pin with one state keeps one group without a condition
    const auto scd = timings_of(built, "SCD", "setup_rising");
    ASSERT_EQ(scd.size(), 1u);
    EXPECT_TRUE(scd[0]->when.empty());
    EXPECT_TRUE(scd[0]->sdf_cond.empty());
    EXPECT_NEAR(find_table(*scd[0], "rise_constraint")->values[1][2], (setup_value(Edge::rise, 1, 2) + 3 * ps) / ns,
                tolerance);

    // Written with both conditions, and read back as two groups
    const std::string text = liberty::write_library(built.model);
    EXPECT_NE(text.find("when : \"D & !SCD\";\n        sdf_cond : \"D == 1'b1 && SCD == 1'b0\";"),
              std::string::npos);
    EXPECT_NE(text.find("when : \"!D & SCD\";\n        sdf_cond : \"D == 1'b0 && SCD == 1'b1\";"),
              std::string::npos);
}

TEST(LibraryStates, LeftOutTableLeavesEveryStatesGroup) {
    const liberty::Header header = case_header();
    const Characterization cell = scan_synthetic();
    LeftOutArcs left_out = {{"sg13g2_sdfbbp_1/SCE/CLK/setup_rising/fall_constraint min_dq", "-6.000 ps"}};
    const Built built = build_library(header, "nokit_built", notes_criteria(), {cell}, constraint_template,
                                      delay_template, left_out);
    const auto groups = timings_of(built, "SCE", "setup_rising");
    ASSERT_EQ(groups.size(), 2u);
    for (const auto* group : groups) {
        EXPECT_NE(find_table(*group, "rise_constraint"), nullptr);
        EXPECT_EQ(find_table(*group, "fall_constraint"), nullptr);
    }
    size_t listed = 0;
    for (const auto& item : built.omitted) listed += item.item == "sg13g2_sdfbbp_1/SCE/CLK/setup_rising/fall_constraint";
    EXPECT_EQ(listed, 1u) << omission_list(built);
}

TEST(LibraryStates, FailedStateLeavesThePinsTableOut) {
    const liberty::Header header = case_header();
    Characterization cell = scan_synthetic();
    auto& record = cell.records.at(
        Job{JobKind::constraint, "SCE(D=0,SCD=1)", Edge::fall, cell.grid.constraint[1], cell.grid.constraint[0]}.key());
    record.set("hold_at_window_end", "1");
    const Built built = build(header, cell);
    const auto* omission = find_omission(built, "sg13g2_sdfbbp_1/SCE/hold_rising");
    ASSERT_NE(omission, nullptr) << omission_list(built);
    EXPECT_NE(omission->reason.find("SCE(D=0,SCD=1) fall"), std::string::npos) << omission->reason;
    EXPECT_TRUE(timings_of(built, "SCE", "hold_rising").empty());
    EXPECT_EQ(timings_of(built, "SCE", "setup_rising").size(), 2u);
}

TEST(LibraryAsync, ClearAndPresetGroupsByTheOutputsNewLevel) {
    const liberty::Header header = case_header();
    const Characterization cell = scan_synthetic();
    const Built built = build(header, cell);
    struct Expected {
        const char* output;
        const char* related;
        const char* timing_type;
        const char* sense;
        const char* table;
    };
    for (const Expected& expected : {Expected{"Q", "RESET_B", "clear", "positive_unate", "cell_fall"},
                                     Expected{"Q_N", "RESET_B", "preset", "negative_unate", "cell_rise"},
                                     Expected{"Q", "SET_B", "preset", "negative_unate", "cell_rise"},
                                     Expected{"Q_N", "SET_B", "clear", "positive_unate", "cell_fall"}}) {
        const auto* timing = find_related(built, expected.output, expected.related);
        ASSERT_NE(timing, nullptr) << expected.output << " " << expected.related;
        EXPECT_EQ(timing->timing_type, expected.timing_type);
        EXPECT_EQ(timing->timing_sense, expected.sense);
        ASSERT_EQ(timing->tables.size(), 2u);
        EXPECT_EQ(timing->tables[0].first, expected.table);
        const auto& table = timing->tables[0].second;
        EXPECT_EQ(table.template_name, "slipcq_delay_2x2");
        double shift = std::string(expected.related) == "SET_B" ? 100 * ps : 0;
        EXPECT_NEAR(table.values[1][0], (async_value(expected.table, expected.output, 1, 0) + shift) / ns, tolerance);
        EXPECT_NEAR(table.values[0][1], (async_value(expected.table, expected.output, 0, 1) + shift) / ns, tolerance);
    }
}

TEST(LibraryAsync, MissedOrMissingTablesAreLeftOut) {
    const liberty::Header header = case_header();
    Characterization cell = scan_synthetic();
    const std::string arc = "sg13g2_sdfbbp_1/Q_N/SET_B/clear/fall_transition";
    Built built = build_library(header, "nokit_built", notes_criteria(), {cell}, constraint_template,
                                delay_template, {{arc + " delay", "unseen-point error 5.3 % over its bound"}});
    // A slew table goes out with its delay table, because OpenSTA reads
    // one only with the other
    EXPECT_EQ(find_related(built, "Q_N", "SET_B"), nullptr);
    ASSERT_NE(find_omission(built, arc), nullptr) << omission_list(built);
    const auto* partner = find_omission(built, "sg13g2_sdfbbp_1/Q_N/SET_B/clear/cell_fall");
    ASSERT_NE(partner, nullptr) << omission_list(built);
    EXPECT_NE(partner->reason.find("with fall_transition"), std::string::npos) << partner->reason;
    EXPECT_NE(find_related(built, "Q_N", "RESET_B"), nullptr);

    // The same holds for a clock-to-output pair, and the other edge stays
    built = build_library(header, "nokit_built", notes_criteria(), {cell}, constraint_template, delay_template,
                          {{"sg13g2_sdfbbp_1/Q/CLK/rising_edge/cell_fall delay", "miss"}});
    const auto* clock_to_q = find_related(built, "Q", "CLK");
    ASSERT_NE(clock_to_q, nullptr);
    ASSERT_EQ(clock_to_q->tables.size(), 2u);
    EXPECT_EQ(clock_to_q->tables[0].first, "cell_rise");
    EXPECT_EQ(clock_to_q->tables[1].first, "rise_transition");
    EXPECT_NE(find_omission(built, "sg13g2_sdfbbp_1/Q/CLK/rising_edge/fall_transition"), nullptr);

    cell.records.erase(Job{JobKind::async, "Q", Edge::rise, cell.grid.delay_slew[1], cell.grid.delay_load[1], "RESET_B"}.key());
    built = build(header, cell);
    EXPECT_EQ(find_related(built, "Q", "RESET_B"), nullptr);
    ASSERT_NE(find_omission(built, "sg13g2_sdfbbp_1/Q/RESET_B/clear"), nullptr) << omission_list(built);

    cell.grid.async_arcs = false;
    built = build(header, cell);
    EXPECT_EQ(find_related(built, "Q_N", "SET_B"), nullptr);
    ASSERT_NE(find_omission(built, "sg13g2_sdfbbp_1/Q_N/SET_B/clear"), nullptr);
    EXPECT_EQ(find_omission(built, "sg13g2_sdfbbp_1/Q_N/SET_B/clear")->reason, "not on this grid");
}

TEST(LibraryStates, TestCellOfTheScanCell) {
    const liberty::Header header = case_header();
    const Built built = build(header, scan_synthetic());
    const auto& cell = built.model.cells.at(0);
    ASSERT_TRUE(cell.test_cell.has_value());
    const auto& attributes = cell.test_cell->sequential.attributes;
    bool found = false;
    for (const auto& [name, value] : attributes)
        if (name == "next_state") {
            EXPECT_EQ(value, "D");
            found = true;
        }
    EXPECT_TRUE(found);
    EXPECT_EQ(cell.sequential->attributes.size(), attributes.size());

    const std::string text = liberty::write_library(built.model);
    EXPECT_NE(text.find("test_cell () {"), std::string::npos);
    EXPECT_NE(text.find("signal_type : test_scan_enable;"), std::string::npos);
    EXPECT_NE(text.find("next_state : \"(SCE*SCD)+(!SCE*D)\";"), std::string::npos);
    if (const char* dump = std::getenv("SLIPCQ_DUMP_LIBRARY")) std::ofstream(dump) << text;

    // Plain flip-flops have none
    EXPECT_FALSE(build(header, synthetic()).model.cells.at(0).test_cell.has_value());
}

// ============================================================================
// Latch views
// ============================================================================

namespace {

// Arc from D unequal to the enable's, so a swapped arc shows
double latch_delay_value(const std::string& table, const std::string& related, size_t slew, size_t load) {
    return delay_value(table, "Q", slew, load) + (related == "D" ? 7 : 0) * ps;
}

Characterization synthetic_latch() {
    Characterization cell;
    cell.cell = read_cell(source_path("cells/sg13g2_dlhq_1.toml"));
    cell.cell.area = 30.8448;
    cell.grid = test_grid();
    const Grid& grid = cell.grid;
    for (Edge edge : {Edge::rise, Edge::fall})
        for (size_t i = 0; i < grid.constraint.size(); ++i)
            for (size_t j = 0; j < grid.constraint.size(); ++j) {
                Record record = constraint_record(edge, i, j, grid);
                cell.records[record.key] = record;
            }
    for (const char* related : {"D", "GATE"})
        for (size_t s = 0; s < grid.delay_slew.size(); ++s)
            for (size_t l = 0; l < grid.delay_load.size(); ++l) {
                Record record;
                record.key = Job{JobKind::delay, "Q", Edge::rise, grid.delay_slew[s], grid.delay_load[l], related}.key();
                for (const char* table : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
                    record.set(table, latch_delay_value(table, related, s, l));
                cell.records[record.key] = record;
            }
    for (const char* pin : {"D", "GATE"}) {
        Record record;
        record.key = Job{JobKind::capacitance, pin, Edge::rise, 0, 0}.key();
        record.set("rise_capacitance", capacitance_value(pin, Edge::rise));
        record.set("fall_capacitance", capacitance_value(pin, Edge::fall));
        cell.records[record.key] = record;
    }
    return cell;
}

}  // namespace

TEST(LibraryLatch, ChecksOnTheClosingEdgeAndArcsFromDataAndEnable) {
    const liberty::Header header = case_header();
    const Characterization cell = synthetic_latch();
    const Built built = build(header, cell);
    EXPECT_TRUE(built.omitted.empty()) << omission_list(built);

    // Setup and hold against GATE falling
    const size_t size = cell.grid.constraint.size();
    EXPECT_EQ(find_timing(built, "D", "setup_rising"), nullptr);
    const auto* setup = find_timing(built, "D", "setup_falling");
    const auto* hold = find_timing(built, "D", "hold_falling");
    ASSERT_NE(setup, nullptr);
    ASSERT_NE(hold, nullptr);
    EXPECT_EQ(setup->related_pin, "GATE");
    expect_constraint_table(*setup, "rise_constraint", Edge::rise, setup_value, size);
    expect_constraint_table(*hold, "fall_constraint", Edge::fall, hold_value, size);

    // D to Q through the open latch, and GATE to Q on opening
    const auto* through = find_timing(built, "Q", "combinational");
    const auto* opening = find_timing(built, "Q", "rising_edge");
    ASSERT_NE(through, nullptr);
    ASSERT_NE(opening, nullptr);
    EXPECT_EQ(through->related_pin, "D");
    EXPECT_EQ(through->timing_sense, "positive_unate");
    EXPECT_EQ(opening->related_pin, "GATE");
    for (const auto* timing : {through, opening})
        for (const char* name : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
            const liberty::Table* table = find_table(*timing, name);
            ASSERT_NE(table, nullptr) << timing->related_pin << " " << name;
            for (size_t s = 0; s < 2; ++s)
                for (size_t l = 0; l < 2; ++l)
                    EXPECT_NEAR(table->values.at(s).at(l), latch_delay_value(name, timing->related_pin, s, l) / ns,
                                tolerance)
                        << timing->related_pin << " " << name << " [" << s << "][" << l << "]";
        }

    // Latch group
    ASSERT_TRUE(built.model.cells[0].sequential.has_value());
    EXPECT_EQ(built.model.cells[0].sequential->group, "latch");
    const std::string text = slipcq::liberty::write_library(built.model);
    EXPECT_NE(text.find("latch (IQ,IQN) {"), std::string::npos);
    EXPECT_NE(text.find("enable : \"GATE\";"), std::string::npos) << text;
    EXPECT_NE(text.find("data_in : \"D\";"), std::string::npos);
}

TEST(LibraryLatch, CommentNamesTheLatchFormsOnlyWhereALatchIsWritten) {
    const Characterization latch = synthetic_latch();
    for (const Criteria& criteria : {notes_criteria(), pushout_criteria()}) {
        const std::string with = library_comment(criteria, {latch}, "CI note.");
        EXPECT_EQ(with, criteria.comment + " " + criteria.latch_comment + " CI note.");
        EXPECT_EQ(library_comment(criteria, {}, ""), criteria.comment);
    }
    EXPECT_NE(notes_criteria().latch_comment.find("at most 1 ps above the flat D-to-Q"), std::string::npos);
    EXPECT_NE(pushout_criteria().latch_comment.find("within 10 % of VDD"), std::string::npos);
    EXPECT_NE(pushout_criteria().latch_comment.find("1.10 times the flat D-to-Q"), std::string::npos);
}

TEST(LibraryLatch, MissingArcLeavesOnlyThatArcOut) {
    const liberty::Header header = case_header();
    Characterization cell = synthetic_latch();
    cell.records.erase(Job{JobKind::delay, "Q", Edge::rise, cell.grid.delay_slew[1], cell.grid.delay_load[0], "D"}.key());
    const Built built = build(header, cell);
    EXPECT_EQ(find_timing(built, "Q", "combinational"), nullptr);
    EXPECT_NE(find_timing(built, "Q", "rising_edge"), nullptr);
    EXPECT_NE(find_omission(built, "sg13g2_dlhq_1/Q/D/combinational"), nullptr) << omission_list(built);
}
