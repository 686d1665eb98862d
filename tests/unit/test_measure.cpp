// ----------------------------------------------------------------------------
// test_measure.cpp -- waveform measurement tests
// ----------------------------------------------------------------------------
#include "measure/waveform.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>
#include <unistd.h>

using namespace slipcq::measure;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double vdd = 1.2;

// Rise 0 to vdd over 100 ps at 1 ns, fall over 400 ps at 3 ns
Waveform pulse() {
    return {{0.0, 1.0 * ns, 1.1 * ns, 3.0 * ns, 3.4 * ns, 5.0 * ns},
            {0.0, 0.0, vdd, vdd, 0.0, 0.0}};
}

// Triangle from rail 0 to height at 2 ns, 1 ns base each side
Waveform hump(double height) {
    return {{0.0, 1.0 * ns, 2.0 * ns, 3.0 * ns, 4.0 * ns}, {0.0, 0.0, height, 0.0, 0.0}};
}

std::string case_file(const std::string& name) {
    return std::string(SLIPCQ_SOURCE_DIR) + "/tests/cases/" + name;
}

// Scratch file under the test temporary directory
std::string scratch(const std::string& name, const std::string& text) {
    const std::filesystem::path path = std::filesystem::path(::testing::TempDir()) /
                                       ("slipcq_" + std::to_string(::getpid()) + "_" + name);
    std::ofstream(path) << text;
    return path.string();
}

void expect_csv_error(const std::string& name, const std::string& text, int line) {
    const std::string path = scratch(name, text);
    try {
        read_csv(path);
        ADD_FAILURE() << name << " was accepted";
    } catch (const std::runtime_error& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find(path), std::string::npos) << message;
        if (line > 0) {
            EXPECT_NE(message.find(":" + std::to_string(line) + ":"), std::string::npos)
                << message;
        }
    }
    std::filesystem::remove(path);
}

}  // namespace

// ============================================================================
// Sample checks
// ============================================================================

TEST(MeasureCheck, RejectsGarbledWaveforms) {
    EXPECT_THROW(check_waveform({}), std::invalid_argument);
    EXPECT_THROW(check_waveform({{0.0, 1.0}, {0.0}}), std::invalid_argument);
    EXPECT_THROW(check_waveform({{0.0, 1.0, 1.0}, {0.0, 0.0, 0.0}}), std::invalid_argument);
    EXPECT_THROW(check_waveform({{0.0, 2.0, 1.0}, {0.0, 0.0, 0.0}}), std::invalid_argument);
    EXPECT_THROW(check_waveform({{0.0, 1.0}, {0.0, std::nan("")}}), std::invalid_argument);
    EXPECT_NO_THROW(check_waveform({{0.0}, {0.0}}));
    EXPECT_NO_THROW(check_waveform(pulse()));
}

TEST(MeasureCheck, MeasuresRejectGarbledWaveforms) {
    const Waveform bad{{0.0, 1.0}, {0.0}};
    EXPECT_THROW(crossing(bad, 0.6, Edge::rise), std::invalid_argument);
    EXPECT_THROW(transition(bad, vdd, 0.2, 0.8, Edge::rise, 0.0), std::invalid_argument);
    EXPECT_THROW(glitch_height(bad, 0.0, 0.0, 1.0), std::invalid_argument);
}

TEST(MeasureCheck, EdgeNames) {
    EXPECT_EQ(opposite(Edge::rise), Edge::fall);
    EXPECT_EQ(opposite(Edge::fall), Edge::rise);
    EXPECT_STREQ(edge_name(Edge::rise), "rise");
    EXPECT_STREQ(edge_name(Edge::fall), "fall");
}

// ============================================================================
// Crossings
// ============================================================================

TEST(MeasureCrossing, RiseAndFallDiffer) {
    const Waveform wave = pulse();
    const auto rise = crossing(wave, 0.6, Edge::rise);
    const auto fall = crossing(wave, 0.6, Edge::fall);
    ASSERT_TRUE(rise && fall);
    EXPECT_NEAR(*rise, 1.05 * ns, 1e-15);
    EXPECT_NEAR(*fall, 3.2 * ns, 1e-15);

    // Quarter and three-quarter levels separate the two edges further
    EXPECT_NEAR(*crossing(wave, 0.3, Edge::rise), 1.025 * ns, 1e-15);
    EXPECT_NEAR(*crossing(wave, 0.3, Edge::fall), 3.3 * ns, 1e-15);
}

TEST(MeasureCrossing, StartsAtFromTime) {
    const Waveform wave{{0.0, 1.0, 2.0, 3.0, 4.0}, {0.0, 1.0, 0.0, 1.0, 0.0}};
    EXPECT_DOUBLE_EQ(*crossing(wave, 0.5, Edge::rise), 0.5);
    EXPECT_DOUBLE_EQ(*crossing(wave, 0.5, Edge::rise, 0.5), 0.5);
    EXPECT_DOUBLE_EQ(*crossing(wave, 0.5, Edge::rise, 0.5000001), 2.5);
    EXPECT_DOUBLE_EQ(*crossing(wave, 0.5, Edge::fall, 0.0), 1.5);
    EXPECT_FALSE(crossing(wave, 0.5, Edge::rise, 2.6).has_value());
    EXPECT_FALSE(crossing(wave, 2.0, Edge::rise).has_value());
}

TEST(MeasureCrossing, SampleAtLevel) {
    // Reached from below, so a rising crossing at the sample time
    const Waveform up{{0.0, 1.0, 2.0}, {0.0, 0.5, 1.0}};
    EXPECT_DOUBLE_EQ(*crossing(up, 0.5, Edge::rise), 1.0);
    EXPECT_FALSE(crossing(up, 0.5, Edge::fall).has_value());

    // Starting on the level is no crossing
    const Waveform from_level{{0.0, 1.0}, {0.5, 1.0}};
    EXPECT_FALSE(crossing(from_level, 0.5, Edge::rise).has_value());

    // Touching the level and turning back counts once, from the side it came
    const Waveform touch{{0.0, 1.0, 2.0}, {0.0, 0.5, 0.0}};
    EXPECT_DOUBLE_EQ(*crossing(touch, 0.5, Edge::rise), 1.0);
    EXPECT_FALSE(crossing(touch, 0.5, Edge::fall).has_value());
}

// ============================================================================
// Transitions
// ============================================================================

TEST(MeasureTransition, RiseAndFallDiffer) {
    const Waveform wave = pulse();
    const auto rise = transition(wave, vdd, 0.2, 0.8, Edge::rise, 0.0);
    const auto fall = transition(wave, vdd, 0.2, 0.8, Edge::fall, 0.0);
    ASSERT_TRUE(rise && fall);
    EXPECT_NEAR(*rise, 60 * ps, 1e-16);
    EXPECT_NEAR(*fall, 240 * ps, 1e-16);

    const auto derated = transition(wave, vdd, 0.2, 0.8, Edge::fall, 0.0, 0.6);
    ASSERT_TRUE(derated);
    EXPECT_NEAR(*derated, 400 * ps, 1e-16);
}

TEST(MeasureTransition, NoEdgeAfterFromTime) {
    const Waveform wave = pulse();
    EXPECT_FALSE(transition(wave, vdd, 0.2, 0.8, Edge::rise, 2.0 * ns).has_value());

    // Edge cut off by the end of the waveform
    const Waveform cut{{0.0, 1.0 * ns, 1.1 * ns}, {0.0, 0.0, 0.6}};
    EXPECT_FALSE(transition(cut, vdd, 0.2, 0.8, Edge::rise, 0.0).has_value());
}

TEST(MeasureTransition, RuntBeforeFullEdge) {
    // A runt to 0.5 V crosses only the lower threshold, then the full edge
    const Waveform wave{{0.0, 1.0 * ns, 1.1 * ns, 1.2 * ns, 2.0 * ns, 2.1 * ns, 3.0 * ns},
                        {0.0, 0.0, 0.5, 0.0, 0.0, vdd, vdd}};
    const auto rise = transition(wave, vdd, 0.2, 0.8, Edge::rise, 0.0);
    ASSERT_TRUE(rise);
    EXPECT_NEAR(*rise, 60 * ps, 1e-16);
}

TEST(MeasureTransition, GarbledSettingsThrow) {
    const Waveform wave = pulse();
    EXPECT_THROW(transition(wave, 0.0, 0.2, 0.8, Edge::rise, 0.0), std::invalid_argument);
    EXPECT_THROW(transition(wave, vdd, 0.8, 0.2, Edge::rise, 0.0), std::invalid_argument);
    EXPECT_THROW(transition(wave, vdd, 0.2, 0.8, Edge::rise, 0.0, 0.0), std::invalid_argument);
}

// ============================================================================
// Glitches
// ============================================================================

TEST(MeasureGlitch, HumpOfQuarterSupplyIsDisturbed) {
    const Waveform q = read_csv(case_file("glitch_hump_25pct.csv"));
    EXPECT_NEAR(glitch_height(q, 0.0, 3.5 * ns, 5.0 * ns), 0.30, 1e-3);
    EXPECT_TRUE(glitch_disturbed(q, 0.0, 1.2, 3.5 * ns, 5.0 * ns));
}

TEST(MeasureGlitch, HumpOutsideWindowIsIgnored) {
    const Waveform q = read_csv(case_file("glitch_hump_25pct.csv"));
    EXPECT_EQ(glitch_height(q, 0.0, 0.0, 4.0 * ns), 0.0);
    EXPECT_FALSE(glitch_disturbed(q, 0.0, 1.2, 0.0, 4.0 * ns));
}

TEST(MeasureGlitch, LimitAtSixtyMillivolts) {
    EXPECT_TRUE(glitch_disturbed(hump(0.0601), 0.0, vdd, 0.0, 4.0 * ns));
    EXPECT_FALSE(glitch_disturbed(hump(0.0599), 0.0, vdd, 0.0, 4.0 * ns));

    // Same limit measured down from the upper rail
    const Waveform dip{{0.0, 1.0 * ns, 2.0 * ns}, {vdd, vdd - 0.0601, vdd}};
    EXPECT_TRUE(glitch_disturbed(dip, vdd, vdd, 0.0, 2.0 * ns));
    const Waveform shallow{{0.0, 1.0 * ns, 2.0 * ns}, {vdd, vdd - 0.0599, vdd}};
    EXPECT_FALSE(glitch_disturbed(shallow, vdd, vdd, 0.0, 2.0 * ns));
}

TEST(MeasureGlitch, WindowEndsAreInterpolated) {
    const Waveform wave = hump(1.0);
    EXPECT_DOUBLE_EQ(glitch_height(wave, 0.0, 0.0, 1.5 * ns), 0.5);
    EXPECT_DOUBLE_EQ(glitch_height(wave, 0.0, 2.5 * ns, 4.0 * ns), 0.5);
    EXPECT_DOUBLE_EQ(glitch_height(wave, 0.0, 0.0, 1.0 * ns), 0.0);
    EXPECT_DOUBLE_EQ(glitch_height(wave, 0.0, 1.0 * ns, 3.0 * ns), 1.0);
    EXPECT_DOUBLE_EQ(glitch_height(wave, 0.0, 1.75 * ns, 1.75 * ns), 0.75);
}

TEST(MeasureGlitch, LargerExcursionInBothOrders) {
    const Waveform up_first{{0.0, 1.0, 2.0, 3.0, 4.0}, {0.0, 0.1, 0.0, -0.2, 0.0}};
    const Waveform down_first{{0.0, 1.0, 2.0, 3.0, 4.0}, {0.0, -0.1, 0.0, 0.2, 0.0}};
    EXPECT_DOUBLE_EQ(glitch_height(up_first, 0.0, 0.0, 4.0), 0.2);
    EXPECT_DOUBLE_EQ(glitch_height(down_first, 0.0, 0.0, 4.0), 0.2);

    const Waveform large_first{{0.0, 1.0, 2.0, 3.0, 4.0}, {0.0, 0.3, 0.0, 0.1, 0.0}};
    EXPECT_DOUBLE_EQ(glitch_height(large_first, 0.0, 0.0, 4.0), 0.3);
}

TEST(MeasureGlitch, UncoveredWindowThrows) {
    const Waveform wave = hump(0.1);
    EXPECT_THROW(glitch_height(wave, 0.0, -1.0 * ns, 2.0 * ns), std::invalid_argument);
    EXPECT_THROW(glitch_height(wave, 0.0, 1.0 * ns, 4.5 * ns), std::invalid_argument);
    EXPECT_THROW(glitch_height(wave, 0.0, 3.0 * ns, 1.0 * ns), std::invalid_argument);
    EXPECT_THROW(glitch_disturbed(wave, 0.0, 0.0, 0.0, 4.0 * ns), std::invalid_argument);
}

// ============================================================================
// Settling glitch
// ============================================================================

namespace {

// Q leaves the far rail at 1 ns and reaches the near one at 1.1 ns. A bounce
// of the given size toward the far rail peaks at 2.1 ns.
Waveform settle(double far, double near, double bounce) {
    const double toward = far > near ? 1.0 : -1.0;
    return {{0.0, 1.0 * ns, 1.1 * ns, 2.0 * ns, 2.1 * ns, 2.2 * ns, 4.0 * ns},
            {far, far, near, near, near + toward * bounce, near, near}};
}

}  // namespace

TEST(MeasureSettled, FallThatStaysIsUndisturbed) {
    EXPECT_FALSE(settled_glitch_disturbed(settle(vdd, 0.0, 0.0), 0.0, vdd, 0.0, 4.0 * ns));
}

TEST(MeasureSettled, BounceLimitAtSixtyMillivolts) {
    EXPECT_TRUE(settled_glitch_disturbed(settle(vdd, 0.0, 0.0601), 0.0, vdd, 0.0, 4.0 * ns));
    EXPECT_FALSE(settled_glitch_disturbed(settle(vdd, 0.0, 0.0599), 0.0, vdd, 0.0, 4.0 * ns));
}

TEST(MeasureSettled, NeverInBandIsDisturbed) {
    const Waveform held{{0.0, 4.0 * ns}, {vdd, vdd}};
    EXPECT_TRUE(settled_glitch_disturbed(held, 0.0, vdd, 0.0, 4.0 * ns));

    // A fall that stops 1 mV short of the band
    EXPECT_TRUE(settled_glitch_disturbed(settle(vdd, 0.061, 0.0), 0.0, vdd, 0.0, 4.0 * ns));
    EXPECT_FALSE(settled_glitch_disturbed(settle(vdd, 0.059, 0.0), 0.0, vdd, 0.0, 4.0 * ns));
}

TEST(MeasureSettled, BandReachedAfterWindowIsDisturbed) {
    const Waveform late{{0.0, 4.0 * ns, 4.1 * ns, 6.0 * ns}, {vdd, vdd, 0.0, 0.0}};
    EXPECT_TRUE(settled_glitch_disturbed(late, 0.0, vdd, 0.0, 4.0 * ns));
    EXPECT_FALSE(settled_glitch_disturbed(late, 0.0, vdd, 0.0, 4.1 * ns));

    // Settled before the window opens counts from the window start
    EXPECT_FALSE(settled_glitch_disturbed(settle(vdd, 0.0, 0.0), 0.0, vdd, 1.5 * ns, 4.0 * ns));
    EXPECT_FALSE(settled_glitch_disturbed(settle(vdd, 0.0, 0.0601), 0.0, vdd, 2.2 * ns, 4.0 * ns));
}

TEST(MeasureSettled, RiseToUpperRail) {
    EXPECT_FALSE(settled_glitch_disturbed(settle(0.0, vdd, 0.0), vdd, vdd, 0.0, 4.0 * ns));
    EXPECT_TRUE(settled_glitch_disturbed(settle(0.0, vdd, 0.0601), vdd, vdd, 0.0, 4.0 * ns));
    EXPECT_FALSE(settled_glitch_disturbed(settle(0.0, vdd, 0.0599), vdd, vdd, 0.0, 4.0 * ns));

    const Waveform held{{0.0, 4.0 * ns}, {0.0, 0.0}};
    EXPECT_TRUE(settled_glitch_disturbed(held, vdd, vdd, 0.0, 4.0 * ns));
    const Waveform late{{0.0, 4.0 * ns, 4.1 * ns, 6.0 * ns}, {0.0, 0.0, vdd, vdd}};
    EXPECT_TRUE(settled_glitch_disturbed(late, vdd, vdd, 0.0, 4.0 * ns));
}

TEST(MeasureSettled, SwappedRailIsCaught) {
    EXPECT_TRUE(settled_glitch_disturbed(settle(vdd, 0.0, 0.0), vdd, vdd, 0.0, 4.0 * ns));
    EXPECT_TRUE(settled_glitch_disturbed(settle(0.0, vdd, 0.0), 0.0, vdd, 0.0, 4.0 * ns));
}

TEST(MeasureSettled, GarbledInputThrows) {
    const Waveform wave = settle(vdd, 0.0, 0.0);
    EXPECT_THROW(settled_glitch_disturbed(wave, 0.0, 0.0, 0.0, 4.0 * ns), std::invalid_argument);
    EXPECT_THROW(settled_glitch_disturbed(wave, 0.0, -vdd, 0.0, 4.0 * ns), std::invalid_argument);
    EXPECT_THROW(settled_glitch_disturbed(wave, 0.0, std::nan(""), 0.0, 4.0 * ns),
                 std::invalid_argument);
    EXPECT_THROW(settled_glitch_disturbed({{0.0, 1.0}, {0.0}}, 0.0, vdd, 0.0, 1.0),
                 std::invalid_argument);
    EXPECT_THROW(settled_glitch_disturbed({}, 0.0, vdd, 0.0, 1.0), std::invalid_argument);
}

// A window the waveform does not cover, or one that ends before it starts,
// must throw as it does for glitch_disturbed
TEST(MeasureSettled, UncoveredWindowThrows) {
    const Waveform wave = settle(vdd, 0.0, 0.0);
    EXPECT_THROW(settled_glitch_disturbed(wave, 0.0, vdd, -1.0 * ns, 4.0 * ns),
                 std::invalid_argument);
    EXPECT_THROW(settled_glitch_disturbed(wave, 0.0, vdd, 3.0 * ns, 1.0 * ns),
                 std::invalid_argument);

    const Waveform held{{0.0, 4.0 * ns}, {vdd, vdd}};
    EXPECT_THROW(settled_glitch_disturbed(held, 0.0, vdd, 0.0, 5.0 * ns), std::invalid_argument);
}

// ============================================================================
// CSV input
// ============================================================================

TEST(MeasureCsv, ReadsCommaAndWhitespaceColumns) {
    const std::string path = scratch("good.csv",
                                     "# time, value\n"
                                     "\n"
                                     "0, 0.0\n"
                                     "1e-12,0.5\r\n"
                                     "   # indented comment\n"
                                     "2e-12 \t 1.2\n");
    const Waveform wave = read_csv(path);
    ASSERT_EQ(wave.time.size(), 3u);
    EXPECT_DOUBLE_EQ(wave.time[1], 1e-12);
    EXPECT_DOUBLE_EQ(wave.value[1], 0.5);
    EXPECT_DOUBLE_EQ(wave.time[2], 2e-12);
    EXPECT_DOUBLE_EQ(wave.value[2], 1.2);
    std::filesystem::remove(path);
}

TEST(MeasureCsv, CaseFileHasEverySample) {
    const Waveform q = read_csv(case_file("glitch_hump_25pct.csv"));
    ASSERT_EQ(q.time.size(), 3001u);
    EXPECT_DOUBLE_EQ(q.time.front(), 0.0);
    EXPECT_NEAR(q.time.back(), 6.0 * ns, 1e-18);
}

TEST(MeasureCsv, MissingFileThrows) {
    const std::string path = case_file("no_such_waveform.csv");
    try {
        read_csv(path);
        ADD_FAILURE() << "missing file was accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("no_such_waveform.csv"), std::string::npos);
    }
}

TEST(MeasureCsv, GarbledLinesThrowWithLineNumber) {
    expect_csv_error("one_column.csv", "# q\n0,0\n1e-12\n", 3);
    expect_csv_error("three_columns.csv", "0,0\n1e-12,0.1,0.2\n", 2);
    expect_csv_error("three_words.csv", "0 0\n1e-12 0.1 0.2\n", 2);
    expect_csv_error("not_number.csv", "0,0\n1e-12,high\n", 2);
    expect_csv_error("trailing_text.csv", "0,0\n1e-12,0.1V\n", 2);
    expect_csv_error("empty_field.csv", "0,0\n,0.1\n", 2);
    expect_csv_error("header_row.csv", "time,value\n0,0\n", 1);
    expect_csv_error("time_repeats.csv", "0,0\n1e-12,0.1\n1e-12,0.2\n", 3);
    expect_csv_error("time_falls.csv", "0,0\n2e-12,0.1\n1e-12,0.2\n", 3);
}

TEST(MeasureCsv, EmptyFileThrows) {
    expect_csv_error("empty.csv", "", 0);
    expect_csv_error("comments_only.csv", "# nothing\n\n", 0);
}
