// ----------------------------------------------------------------------------
// test_hold.cpp -- two-level glitch hold and its pulse timeline
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "characterize/constraint.h"
#include "characterize/stimulus.h"
#include "measure/waveform.h"

using namespace slipcq;
using namespace slipcq::characterize;

namespace {

search::Result found(double offset, bool flagged = false) {
    search::Result result;
    result.ok = true;
    result.offset = offset;
    result.at_window_end = flagged;
    result.runs = 14;
    return result;
}

Frame frame() {
    Frame value;
    value.vdd = 1.2;
    value.fast_slew = 0.0186e-9;
    return value;
}

}  // namespace

// ----------------------------------------------------------------------------
// Later of two levels
// ----------------------------------------------------------------------------

TEST(HoldLater, PicksTheLaterInBothOrders) {
    EXPECT_DOUBLE_EQ(later_hold(found(-93.7e-12), found(-69.6e-12)).offset, -69.6e-12);
    EXPECT_DOUBLE_EQ(later_hold(found(-69.6e-12), found(-93.7e-12)).offset, -69.6e-12);
    EXPECT_EQ(later_hold(found(-93.7e-12), found(-69.6e-12)).runs, 28);
}

TEST(HoldLater, FlagOfEitherLevelCarriesOver) {
    EXPECT_TRUE(later_hold(found(-93.7e-12, true), found(-69.6e-12)).at_window_end);
    EXPECT_TRUE(later_hold(found(-69.6e-12), found(-93.7e-12, true)).at_window_end);
    EXPECT_FALSE(later_hold(found(-69.6e-12), found(-93.7e-12)).at_window_end);
}

TEST(HoldLater, FailureOfEitherLevelFails) {
    search::Result failed = found(10e-12);
    failed.ok = false;
    failed.error = "bisect: probe failed";
    for (const auto& hold : {later_hold(failed, found(-50e-12)), later_hold(found(-50e-12), failed)}) {
        EXPECT_FALSE(hold.ok);
        EXPECT_EQ(hold.error, "bisect: probe failed");
    }
}

// ----------------------------------------------------------------------------
// Pulse timeline across the hold bracket
// ----------------------------------------------------------------------------

TEST(HoldPulse, ValidAcrossTheBracketAtTheSlowestPair) {
    Frame bench = frame();
    double slew = 2.5074e-9;
    auto window = windows(bench, {slew, slew});
    double width = window.hold_hi - window.hold_lo;

    // Both ends, and the low end after three widenings
    for (double hold : {window.hold_lo, window.hold_hi, window.hold_lo - 3 * width})
        for (Edge late : {Edge::rise, Edge::fall}) {
            auto stimulus = pulse_stimulus(bench, slew, slew, late, hold, 2e-9);
            EXPECT_NO_THROW(check_stimulus(bench, stimulus)) << hold;
            ASSERT_EQ(stimulus.data.size(), 5u);

            // Late edge's 50 % point at the test edge plus the hold
            double late_mid = 0.5 * (stimulus.data[3].first + stimulus.data[4].first);
            EXPECT_NEAR(late_mid, stimulus.test_edge + hold, 1e-15);
            EXPECT_DOUBLE_EQ(stimulus.data[4].second, late == Edge::rise ? 1.2 : 0.0);
        }
}

TEST(HoldPulse, CapturedLevelArrivesASettleAheadOfTheEarlierEdge) {
    Frame bench = frame();
    double slew = 0.0186e-9, ramp = bench.ramp(slew);
    for (double hold : {-0.5e-9, 0.2e-9}) {
        auto stimulus = pulse_stimulus(bench, slew, slew, Edge::rise, hold, 1e-9);
        double first_mid = 0.5 * (stimulus.data[1].first + stimulus.data[2].first);
        double expected = stimulus.test_edge + std::min(0.0, hold) - bench.settle - ramp;
        EXPECT_NEAR(first_mid, expected, 1e-15);
        EXPECT_DOUBLE_EQ(stimulus.data[0].second, 1.2);
        EXPECT_DOUBLE_EQ(stimulus.data[2].second, 0.0);
    }
}

// ----------------------------------------------------------------------------
// Band entry limit
// ----------------------------------------------------------------------------

TEST(HoldSettled, EnteringAfterTheLimitIsDisturbed) {
    measure::Waveform wave;
    for (int i = 0; i <= 100; ++i) {
        wave.time.push_back(i * 1e-11);
        wave.value.push_back(i < 60 ? 1.2 : 0.0);
    }
    double end = wave.time.back();
    EXPECT_TRUE(measure::settled_glitch_disturbed(wave, 0.0, 1.2, 0.0, end, 0.58e-9));
    EXPECT_FALSE(measure::settled_glitch_disturbed(wave, 0.0, 1.2, 0.0, end, 0.61e-9));
}

TEST(HoldSettled, ValueOutsideTheWaveformThrows) {
    measure::Waveform wave{{0.0, 1e-9}, {0.0, 1.2}};
    EXPECT_DOUBLE_EQ(measure::value_at(wave, 0.5e-9), 0.6);
    EXPECT_THROW(measure::value_at(wave, 1.1e-9), std::invalid_argument);
    EXPECT_THROW(measure::value_at(wave, -1e-12), std::invalid_argument);
}
