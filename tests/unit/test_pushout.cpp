// ----------------------------------------------------------------------------
// test_pushout.cpp -- clock-to-Q pushout search and the capture rule
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

#include "characterize/constraint.h"
#include "characterize/flop.h"

using namespace slipcq;
using namespace slipcq::characterize;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

// Clock-to-Q that grows as the offset nears a capture boundary:
// reference * (1 + knee / (offset - boundary)), no capture at or below it.
// The pushout root lies where knee / (offset - boundary) = 0.10.
CaptureProbe knee_probe(double reference, double boundary, double knee, int* calls = nullptr) {
    return [=](double offset) {
        if (calls) ++*calls;
        CaptureRun run;
        if (offset <= boundary) return run;
        run.captured = true;
        run.clock_to_q = reference * (1 + knee / (offset - boundary));
        return run;
    };
}

measure::Waveform settling(double start, double end) {
    measure::Waveform wave;
    for (int i = 0; i <= 10; ++i) {
        wave.time.push_back(i * 0.1 * ns);
        wave.value.push_back(start + (end - start) * i / 10.0);
    }
    return wave;
}

}  // namespace

// ----------------------------------------------------------------------------
// Limit
// ----------------------------------------------------------------------------

TEST(PushoutLimit, AtTheLimitPassesAndJustPastFails) {
    const double reference = 237.176 * ps;
    EXPECT_FALSE(pushed_out(1.10 * reference, reference));
    EXPECT_TRUE(pushed_out(1.10 * reference * (1 + 1e-9), reference));
    EXPECT_FALSE(pushed_out(0.5 * reference, reference));
}

TEST(PushoutLimit, GarbledReferenceThrows) {
    EXPECT_THROW(pushed_out(200 * ps, 0.0), std::invalid_argument);
    EXPECT_THROW(pushed_out(200 * ps, -1 * ps), std::invalid_argument);
    EXPECT_THROW(pushed_out(std::nan(""), 200 * ps), std::invalid_argument);
    EXPECT_THROW(pushed_out(200 * ps, INFINITY), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// Search
// ----------------------------------------------------------------------------

TEST(PushoutSearch, FindsKnownRootWithItsClockToQ) {
    const double reference = 237.176 * ps, boundary = 94.41 * ps, knee = 2 * ps;
    const double root = boundary + knee / 0.10;
    int calls = 0;
    auto result = pushout_search(knee_probe(reference, boundary, knee, &calls), reference,
                                 -0.5 * ns, 1.03 * ns);

    ASSERT_TRUE(result.search.ok) << result.search.error;
    EXPECT_FALSE(result.search.at_window_end);
    EXPECT_GE(result.search.offset, root);
    EXPECT_LE(result.search.offset - root, 1 * ps);
    EXPECT_EQ(result.search.runs, calls);
    ASSERT_TRUE(result.clock_to_q);
    EXPECT_LE(*result.clock_to_q, 1.10 * reference);
    EXPECT_NEAR(*result.clock_to_q, reference * (1 + knee / (result.search.offset - boundary)), 1e-18);
}

TEST(PushoutSearch, HoldSideRootBelowZero) {
    const double reference = 209.764 * ps, boundary = -70 * ps, knee = 2.2 * ps;
    auto result = pushout_search(knee_probe(reference, boundary, knee), reference, -0.58 * ns, 1.03 * ns);
    ASSERT_TRUE(result.search.ok) << result.search.error;
    EXPECT_NEAR(result.search.offset, boundary + knee / 0.10, 1 * ps);
    EXPECT_LT(result.search.offset, 0.0);
}

TEST(PushoutSearch, NoCaptureAnywhereFailsWithoutClockToQ) {
    auto never = [](double) { return CaptureRun{}; };
    auto result = pushout_search(never, 200 * ps, -0.5 * ns, 1.03 * ns);
    EXPECT_FALSE(result.search.ok);
    EXPECT_TRUE(result.search.at_window_end);
    EXPECT_FALSE(result.clock_to_q);
}

TEST(PushoutSearch, PushedOutEverywhereFails) {
    auto slow = [](double) {
        CaptureRun run;
        run.captured = true;
        run.clock_to_q = 300 * ps;
        return run;
    };
    auto result = pushout_search(slow, 200 * ps, -0.5 * ns, 1.03 * ns);
    EXPECT_FALSE(result.search.ok);
    EXPECT_TRUE(result.search.at_window_end);
    ASSERT_TRUE(result.clock_to_q);
    EXPECT_DOUBLE_EQ(*result.clock_to_q, 300 * ps);
}

TEST(PushoutSearch, BadReferenceFailsBeforeAnyRun) {
    int calls = 0;
    auto result = pushout_search(knee_probe(200 * ps, 0.0, 1 * ps, &calls), 0.0, -0.5 * ns, 1 * ns);
    EXPECT_FALSE(result.search.ok);
    EXPECT_EQ(calls, 0);
}

TEST(PushoutSearch, ThrowingProbeFails) {
    auto broken = [](double offset) -> CaptureRun {
        if (offset > 0.5 * ns) throw std::runtime_error("timestep too small");
        return {};
    };
    auto result = pushout_search(broken, 200 * ps, -0.5 * ns, 1.03 * ns);
    EXPECT_FALSE(result.search.ok);
    EXPECT_NE(result.search.error.find("timestep too small"), std::string::npos);
}

// ----------------------------------------------------------------------------
// Capture must hold the new level
// ----------------------------------------------------------------------------

TEST(CaptureHeld, EndWithinFivePercentCountsAndJustPastDoesNot) {
    const double vdd = 1.2;
    EXPECT_TRUE(held_new_level(settling(0.0, vdd * 0.951), Edge::rise, vdd));
    EXPECT_FALSE(held_new_level(settling(0.0, vdd * 0.949), Edge::rise, vdd));
    EXPECT_TRUE(held_new_level(settling(vdd, vdd * 0.049), Edge::fall, vdd));
    EXPECT_FALSE(held_new_level(settling(vdd, vdd * 0.051), Edge::fall, vdd));
}

TEST(CaptureHeld, CrossingThatFallsBackIsNoCapture) {
    measure::Waveform wave{{0, 1 * ns, 2 * ns, 3 * ns}, {0.0, 0.9, 0.7, 0.1}};
    EXPECT_TRUE(measure::crossing(wave, 0.6, Edge::rise, 0.0));
    EXPECT_FALSE(held_new_level(wave, Edge::rise, 1.2));
}

TEST(CaptureHeld, EmptyWaveformThrows) {
    EXPECT_THROW(held_new_level({}, Edge::rise, 1.2), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// Latch forms
// ----------------------------------------------------------------------------

TEST(LatchPushoutHold, TenPercentBandJustInsideAndJustPast) {
    const double vdd = 1.2;
    GlitchRun inside{false, 0.0999 * vdd};
    GlitchRun at{false, 0.10 * vdd};
    GlitchRun past{false, 0.1001 * vdd};
    EXPECT_FALSE(latch_pushout_disturbed(inside, vdd));
    EXPECT_TRUE(latch_pushout_disturbed(at, vdd));
    EXPECT_TRUE(latch_pushout_disturbed(past, vdd));

    // Wider than the notes library's 5 % glitch band
    GlitchRun between{false, 0.07 * vdd};
    EXPECT_GT(latch_pushout_fraction, measure::glitch_fraction);
    EXPECT_FALSE(latch_pushout_disturbed(between, vdd));

    EXPECT_THROW(latch_pushout_disturbed(inside, 0.0), std::invalid_argument);
    EXPECT_THROW(latch_pushout_disturbed(GlitchRun{false, std::nan("")}, vdd), std::invalid_argument);
}

TEST(LatchMinDq, FlatToleranceIsOnePicosecond) {
    EXPECT_DOUBLE_EQ(flat_tolerance, 1 * ps);
}

// ----------------------------------------------------------------------------
// Side levels of a constrained state
// ----------------------------------------------------------------------------

TEST(SideLevels, WithinATenthOfAPercentPassesAndJustPastFails) {
    const double vdd = 1.2;
    ConstraintState state;
    state.label = "SCE(D=1,SCD=0)";
    state.side = {{"D", 1}, {"SCD", 0}};
    auto flat = [](double level) { return measure::Waveform{{0, 1 * ns, 2 * ns}, {level, level, level}}; };
    std::map<std::string, measure::Waveform> nodes = {{"D", flat(vdd * 0.9991)}, {"SCD", flat(vdd * 0.0009)}};
    EXPECT_NO_THROW(check_side_levels(state, nodes, vdd, 0.0));

    nodes["D"] = flat(vdd * 0.9989);
    EXPECT_THROW(check_side_levels(state, nodes, vdd, 0.0), spice::SimulationError);
    nodes["D"] = flat(vdd);
    nodes["SCD"] = flat(vdd * 0.0011);
    EXPECT_THROW(check_side_levels(state, nodes, vdd, 0.0), spice::SimulationError);

    // A pulse on a side pin between the samples' ends fails, also where the
    // pin is back at its level by the end
    nodes["SCD"] = measure::Waveform{{0, 1 * ns, 1.5 * ns, 2 * ns}, {0.0, 0.6, 0.0, 0.0}};
    EXPECT_THROW(check_side_levels(state, nodes, vdd, 0.0), spice::SimulationError);
    EXPECT_NO_THROW(check_side_levels(state, nodes, vdd, 1.5 * ns));

    // A pin that was not saved fails
    nodes.erase("SCD");
    EXPECT_THROW(check_side_levels(state, nodes, vdd, 0.0), spice::SimulationError);
}
