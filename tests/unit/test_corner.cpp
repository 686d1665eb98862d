// ----------------------------------------------------------------------------
// test_corner.cpp -- corner configuration reader
// ----------------------------------------------------------------------------
#include "characterize/corner.h"

#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace slipcq::characterize;
namespace fs = std::filesystem;

namespace {

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

std::string corner_path() { return std::string(SLIPCQ_SOURCE_DIR) + "/corners/typ.toml"; }

std::string case_path() {
    return std::string(SLIPCQ_SOURCE_DIR) + "/tests/cases/characterize/corner.toml";
}

std::string file_text(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string replace_once(std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    if (at == std::string::npos || text.find(from, at + 1) != std::string::npos)
        throw std::logic_error("expected exactly one '" + from + "' in the case text");
    return text.replace(at, from.size(), to);
}

// Text up to the line holding needle
std::string cut_from(const std::string& text, const std::string& needle) {
    const auto at = text.find(needle);
    if (at == std::string::npos) throw std::logic_error("no '" + needle + "' in the case text");
    return text.substr(0, at);
}

bool kit_set() {
    const char* root = std::getenv("PDK_ROOT");
    return root && *root;
}

// Reads an edited copy of the case corner and returns the message
std::string rejection(const std::string& text, std::string* path_out = nullptr) {
    const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
    const fs::path folder = fs::temp_directory_path() /
                            ("slipcq_unit_" + std::to_string(getpid()));
    fs::create_directories(folder);
    const fs::path path = folder / (std::string(info->name()) + ".toml");
    std::ofstream(path, std::ios::binary) << text;
    if (path_out) *path_out = path.string();
    try {
        read_corner(path.string());
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

void expect_rejected(const std::string& text, const std::string& phrase) {
    std::string path;
    const std::string message = rejection(text, &path);
    ASSERT_FALSE(message.empty()) << "no error for " << path;
    EXPECT_NE(message.find(path), std::string::npos) << message;
    EXPECT_NE(message.find(phrase), std::string::npos) << message;
}

}  // namespace

// ============================================================================
// Typical corner
// ============================================================================

TEST(CornerRead, TypicalCorner) {
    ASSERT_TRUE(kit_set()) << "PDK_ROOT is not set";
    const std::string root = std::getenv("PDK_ROOT");
    const CornerConfig corner = read_corner(corner_path());

    EXPECT_EQ(corner.file, corner_path());
    EXPECT_EQ(corner.name, "typ");
    EXPECT_EQ(corner.kit, "ihp-sg13g2");
    EXPECT_EQ(corner.liberty,
              root + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    EXPECT_EQ(corner.spiceinit, root + "/ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    EXPECT_TRUE(fs::exists(corner.liberty)) << corner.liberty;
    EXPECT_TRUE(fs::exists(corner.netlist)) << corner.netlist;
    EXPECT_TRUE(fs::exists(corner.lef)) << corner.lef;
    EXPECT_TRUE(fs::exists(corner.spiceinit)) << corner.spiceinit;
    EXPECT_EQ(corner.models, ".lib cornerMOSlv.lib mos_tt");
    EXPECT_EQ(corner.library, "slipcq_sg13g2_typ_1p20V_25C");
    EXPECT_EQ(corner.constraint_template, "CONSTRAINT_4x4");
    EXPECT_EQ(corner.delay_template, "TIMING_DELAY_7x7ds1");
    EXPECT_GT(corner.max_step, 0.0);

    // Both grids span the shipped constraint index
    for (const char* name : {"refined", "sample"}) {
        ASSERT_EQ(corner.grids.count(name), 1u) << name;
        const GridSpec& grid = corner.grids.at(name);
        ASSERT_GE(grid.constraint.size(), 2u) << name;
        EXPECT_DOUBLE_EQ(grid.constraint.front(), 0.0186) << name;
        EXPECT_DOUBLE_EQ(grid.constraint.back(), 2.5074) << name;
    }
    EXPECT_EQ(corner.grids.at("sample").constraint, (std::vector<double>{0.0186, 2.5074}));

    // The sample's delays keep every other shipped slew and every load
    EXPECT_EQ(corner.grids.at("sample").delay_slew, (std::vector<double>{0.0186, 0.174, 0.6408, 2.5074}));
    EXPECT_TRUE(corner.grids.at("sample").delay_load.empty());
}

// ============================================================================
// Case corner
// ============================================================================

TEST(CornerRead, CaseCorner) {
    const CornerConfig corner = read_corner(case_path());
    EXPECT_EQ(corner.file, case_path());
    EXPECT_EQ(corner.name, "case");
    EXPECT_EQ(corner.kit, "nokit");
    EXPECT_EQ(corner.liberty, "nokit/lib/nokit_typ.lib");
    EXPECT_EQ(corner.spiceinit, "nokit/ngspice/.spiceinit");
    EXPECT_EQ(corner.models, ".lib nokit.lib typ");
    EXPECT_EQ(corner.library, "slipcq_nokit_typ");
    EXPECT_EQ(corner.load_index, 1);
    EXPECT_DOUBLE_EQ(corner.max_step, 5e-12);

    ASSERT_EQ(corner.grids.size(), 2u);
    const GridSpec& shipped = corner.grids.at("shipped");
    EXPECT_EQ(shipped.constraint, (std::vector<double>{0.0186, 0.51636, 1.263, 2.5074}));
    EXPECT_TRUE(shipped.delay_slew.empty());
    EXPECT_TRUE(shipped.delay_load.empty());
    const GridSpec& small = corner.grids.at("small");
    EXPECT_EQ(small.constraint, (std::vector<double>{0.0186, 2.5074}));
    EXPECT_EQ(small.delay_slew, (std::vector<double>{0.0186, 2.5074}));
    EXPECT_EQ(small.delay_load, (std::vector<double>{0.001, 0.3}));
}

TEST(CornerRead, CellLoadAxis) {
    const std::string text = file_text(case_path());
    const std::string small = "delay_load = [0.001, 0.3]\n";
    auto corner_of = [&](const std::string& extra) {
        std::string path;
        EXPECT_EQ(rejection(replace_once(text, small, small + extra), &path), "");
        return read_corner(path);
    };
    auto corner = corner_of("\n[grid.small.cell_delay_load]\nnokit_dff_2 = [0.001, 0.6]\n");
    const GridSpec& grid = corner.grids.at("small");
    EXPECT_EQ(grid.load_axis("nokit_dff_2"), (std::vector<double>{0.001, 0.6}));
    EXPECT_EQ(grid.load_axis("nokit_dff_1"), (std::vector<double>{0.001, 0.3}));
    EXPECT_TRUE(corner.grids.at("shipped").load_axis("nokit_dff_2").empty());

    expect_rejected(replace_once(text, small, small + "cell_delay_load = [0.001]\n"), "not a table");
    expect_rejected(replace_once(text, small, small + "\n[grid.small.cell_delay_load]\nnokit_dff_2 = [0.6, 0.001]\n"),
                    "not increasing");
    expect_rejected(replace_once(text, small, small + "\n[grid.small.cell_delay_load]\nnokit_dff_2 = []\n"),
                    "cell_delay_load.nokit_dff_2");
}

TEST(CornerRead, GridNote) {
    const std::string text = file_text(case_path());
    const std::string small = "[grid.small]\n";
    std::string path;
    ASSERT_EQ(rejection(replace_once(text, small, small + "note = \"CI artifact\"\n"), &path), "");
    EXPECT_EQ(read_corner(path).grids.at("small").note, "CI artifact");
    EXPECT_TRUE(read_corner(case_path()).grids.at("small").note.empty());
    expect_rejected(replace_once(text, small, small + "note = 3\n"), "note must be text");
    expect_rejected(replace_once(text, small, small + "note = \"\"\n"), "note must be text");
}

TEST(CornerTyp, SampleSaysItIsNoLibraryForTiming) {
    ASSERT_TRUE(kit_set()) << "PDK_ROOT is not set";
    const auto note = read_corner(corner_path()).grids.at("sample").note;
    EXPECT_NE(note.find("CI artifact on a 2 by 2 constraint sub-grid with delays on every other shipped slew, not a library for timing"), std::string::npos);
}

TEST(CornerRead, UnknownKeyThrows) {
    const std::string text = file_text(case_path());
    expect_rejected("voltage = 1.2\n" + text, "unknown key 'voltage'");
    expect_rejected(replace_once(text, "delay_load = [0.001, 0.3]",
                                 "delay_load = [0.001, 0.3]\nclock_slew = [0.0186]"),
                    "unknown key 'clock_slew'");
}

TEST(CornerRead, GridMustIncrease) {
    const std::string text = file_text(case_path());
    const std::string small = "constraint = [0.0186, 2.5074]";
    expect_rejected(replace_once(text, small, "constraint = [2.5074, 0.0186]"), "not increasing");
    expect_rejected(replace_once(text, small, "constraint = [0.0186, 0.0186]"), "not increasing");
    expect_rejected(replace_once(text, "delay_load = [0.001, 0.3]", "delay_load = [0.3, 0.001]"),
                    "not increasing");
    EXPECT_EQ(rejection(replace_once(text, small, "constraint = [0.0186, 0.0187]")), "");
}

TEST(CornerRead, GridEntriesMustBeNumbers) {
    const std::string text = file_text(case_path());
    const std::string small = "constraint = [0.0186, 2.5074]";
    expect_rejected(replace_once(text, small, "constraint = [0.0186, \"fast\"]"), "non-number");
    expect_rejected(replace_once(text, small, "constraint = []"), "constraint");
    expect_rejected(replace_once(text, small, "constraint = \"template\""), "must list its indices");
    expect_rejected(replace_once(text, "delay_slew = [0.0186, 2.5074]\n", ""), "delay_slew");
}

TEST(CornerRead, GridStringMustBeTemplate) {
    const std::string text = file_text(case_path());
    const std::string slew = "delay_slew = \"template\"";
    expect_rejected(replace_once(text, slew, "delay_slew = \"templates\""), "delay_slew");
    expect_rejected(replace_once(text, slew, "delay_slew = \"shipped\""), "delay_slew");
    expect_rejected(replace_once(text, "delay_load = \"template\"", "delay_load = \"Template\""),
                    "delay_load");
}

// Slews and loads must be positive. A negative load still simulates, so the
// error would only show in the written tables.
TEST(CornerRead, GridMustBePositive) {
    const std::string text = file_text(case_path());
    EXPECT_NE(rejection(replace_once(text, "delay_load = [0.001, 0.3]", "delay_load = [-0.001, 0.3]")),
              "");
    EXPECT_NE(rejection(replace_once(text, "constraint = [0.0186, 2.5074]", "constraint = [0.0, 2.5074]")),
              "");
}

TEST(CornerRead, MissingSearchThrows) {
    const std::string text = file_text(case_path());
    expect_rejected(cut_from(text, "[search]"), "[search]");
    expect_rejected(replace_once(text, "max_step_ps  = 5", "max_step_ps  = 0"), "max_step_ps");
    expect_rejected(replace_once(text, "load_index   = 1", "load_index   = \"1\""), "load_index");
    EXPECT_EQ(rejection(replace_once(text, "max_step_ps  = 5", "max_step_ps  = 0.001")), "");
}

TEST(CornerRead, MissingKeyThrows) {
    const std::string text = file_text(case_path());
    expect_rejected(replace_once(text, "delay_template      = \"TIMING_DELAY_7x7ds1\"\n", ""),
                    "delay_template");
    expect_rejected(replace_once(text, "name       = \"case\"", "name       = 3"), "name");
    expect_rejected(cut_from(text, "[grid.shipped]") + "[search]\nload_index = 1\nmax_step_ps = 5\n",
                    "grid");
}

TEST(CornerRead, GarbledOrMissingFileThrows) {
    const std::string text = file_text(case_path());
    const auto search = text.find("[search]");
    const int line = 1 + static_cast<int>(std::count(text.begin(), text.begin() + search, '\n'));
    expect_rejected(replace_once(text, "[search]", "[search"), ":" + std::to_string(line) + ":");

    const std::string absent = std::string(SLIPCQ_SOURCE_DIR) + "/corners/nokit.toml";
    try {
        read_corner(absent);
        ADD_FAILURE() << "no error for a missing corner";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(absent), std::string::npos) << error.what();
    }
}

TEST(CornerRead, UnsetVariableThrows) {
    const std::string text = file_text(case_path());
    unsetenv("SLIPCQ_UNIT_UNSET");
    const std::string message =
        rejection(replace_once(text, "spiceinit  = \"nokit", "spiceinit  = \"$SLIPCQ_UNIT_UNSET"));
    EXPECT_NE(message.find("SLIPCQ_UNIT_UNSET"), std::string::npos) << message;
}

TEST(CornerRead, CellConstraintAxisAndAsyncArcs) {
    const std::string text = file_text(case_path());
    const std::string small = "delay_load = [0.001, 0.3]\n";
    std::string path;
    ASSERT_EQ(rejection(replace_once(text, small, small + "async_arcs = false\n\n[grid.small.cell_constraint]\n"
                                                          "nokit_scan = [0.0186, 0.0739, 2.5074]\n"),
                        &path),
              "");
    const auto corner = read_corner(path);
    const GridSpec& grid = corner.grids.at("small");
    EXPECT_FALSE(grid.async_arcs);
    EXPECT_TRUE(corner.grids.at("shipped").async_arcs);
    EXPECT_EQ(grid.constraint_axis("nokit_scan"), (std::vector<double>{0.0186, 0.0739, 2.5074}));
    EXPECT_EQ(grid.constraint_axis("nokit_dff_1"), (std::vector<double>{0.0186, 2.5074}));

    expect_rejected(replace_once(text, small, small + "async_arcs = 1\n"), "async_arcs must be true or false");
    expect_rejected(replace_once(text, small, small + "cell_constraint = [0.0186]\n"), "not a table");
    expect_rejected(replace_once(text, small, small + "\n[grid.small.cell_constraint]\nnokit_scan = [2.5, 0.0186]\n"),
                    "not increasing");
}

TEST(CornerTyp, SampleLeavesOutAsyncArcsAndScanCellHasItsOwnAxis) {
    const auto corner = read_corner(std::string(SLIPCQ_SOURCE_DIR) + "/corners/typ.toml");
    EXPECT_FALSE(corner.grids.at("sample").async_arcs);
    EXPECT_TRUE(corner.grids.at("refined").async_arcs);
    const auto& axis = corner.grids.at("refined").constraint_axis("sg13g2_sdfbbp_1");
    for (double shipped : {0.0186, 0.51636, 1.263, 2.5074})
        EXPECT_NE(std::find(axis.begin(), axis.end(), shipped), axis.end()) << shipped;
}
