// ----------------------------------------------------------------------------
// test_stimulus.cpp -- bench timelines and their checks
// ----------------------------------------------------------------------------
#include "characterize/stimulus.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

using namespace slipcq::characterize;
using slipcq::spice::Points;

namespace {

constexpr double ns = 1e-9;
constexpr double tiny = 1e-18;   // s, rounding of sums of nanoseconds

const double vdd         = 1.2;
const double data_slew   = 0.0186 * ns;
const double clock_slew  = 2.5074 * ns;
const double setup_time  = 0.25 * ns;
const double hold_time   = 0.05 * ns;
const double observe     = 1.5 * ns;

Frame typical_frame() {
    Frame frame;
    frame.vdd = vdd;
    frame.fast_slew = 0.0186 * ns;
    return frame;
}

// Rail-to-rail ramp at a 20 to 80 % slew
double full_ramp(double slew) { return slew / 0.6; }

bool at(double value, double level) { return std::fabs(value - level) < 1e-12; }

// Index of the first source point of the last ramp
size_t last_ramp(const Points& points) { return points.size() - 2; }

// Ramp start of the first data edge, found from the levels alone
double first_data_start(const Points& data) {
    for (size_t i = 1; i < data.size(); ++i)
        if (!at(data[i].second, data[i - 1].second)) return data[i - 1].first;
    return data.back().first;
}

// Midpoint of data ramp n (0 for the first edge)
double data_midpoint(const Points& data, size_t n) {
    return 0.5 * (data.at(1 + 2 * n).first + data.at(2 + 2 * n).first);
}

std::string bench_error(const Frame& frame, const Stimulus& stimulus) {
    try {
        check_stimulus(frame, stimulus);
    } catch (const BenchError& error) {
        return error.what();
    }
    return "";
}

Stimulus setup_bench(Edge edge) {
    return build_stimulus(typical_frame(), clock_slew, edge == Edge::fall,
                          {{-setup_time, edge, data_slew}}, observe);
}

// Checks every rule of a valid bench on its own points
void expect_valid_timeline(const Frame& frame, const Stimulus& stimulus) {
    EXPECT_NO_THROW(check_stimulus(frame, stimulus));

    // Test ramp
    const auto& clock = stimulus.clock;
    const size_t test = last_ramp(clock);
    EXPECT_NEAR(clock[test].first, stimulus.test_start, tiny);
    EXPECT_DOUBLE_EQ(clock[test].second, 0.0);
    EXPECT_DOUBLE_EQ(clock[test + 1].second, vdd);
    EXPECT_NEAR(clock[test + 1].first - clock[test].first, full_ramp(clock_slew), tiny);
    EXPECT_NEAR(0.5 * (clock[test].first + clock[test + 1].first), stimulus.test_edge, tiny);

    // Both rails and the quiet low phase before the test ramp
    bool high = false;
    double fall_end = -1;
    double prep_end = -1;
    for (size_t i = 0; i < test; ++i) {
        if (at(clock[i].second, vdd)) {
            if (!high) prep_end = clock[i].first;
            high = true;
        } else if (high && at(clock[i].second, 0.0) && fall_end < 0) {
            fall_end = clock[i].first;
        }
    }
    EXPECT_TRUE(high);
    ASSERT_GT(fall_end, 0.0);
    EXPECT_GE(stimulus.test_start - fall_end, 1 * ns - tiny);
    EXPECT_GE(first_data_start(stimulus.data) - prep_end, 1 * ns - tiny);
    EXPECT_GT(stimulus.stop, stimulus.test_edge);
}

}  // namespace

// ============================================================================
// Bench construction
// ============================================================================

TEST(StimulusBuild, SetupBenchAtFastDataSlowClock) {
    const Frame frame = typical_frame();
    const Stimulus stimulus = setup_bench(Edge::rise);
    expect_valid_timeline(frame, stimulus);

    ASSERT_EQ(stimulus.data.size(), 3u);
    EXPECT_NEAR(data_midpoint(stimulus.data, 0), stimulus.test_edge - setup_time, tiny);
    EXPECT_NEAR(stimulus.data[2].first - stimulus.data[1].first, full_ramp(data_slew), tiny);
    EXPECT_NEAR(stimulus.stop, stimulus.test_edge + observe, tiny);
}

TEST(StimulusBuild, HoldBenchAtFastDataSlowClock) {
    const Frame frame = typical_frame();
    const Stimulus stimulus = build_stimulus(frame, clock_slew, true,
                                             {{hold_time, Edge::fall, data_slew}}, observe);
    expect_valid_timeline(frame, stimulus);

    ASSERT_EQ(stimulus.data.size(), 3u);
    EXPECT_NEAR(data_midpoint(stimulus.data, 0), stimulus.test_edge + hold_time, tiny);

    // Observation counts from the later data edge
    EXPECT_NEAR(stimulus.stop, stimulus.test_edge + hold_time + observe, tiny);
}

TEST(StimulusBuild, QuietLeadBeforeFirstRamp) {
    const Frame frame = typical_frame();
    const Stimulus stimulus = setup_bench(Edge::rise);
    EXPECT_NEAR(stimulus.clock[1].first, frame.lead, tiny);
    EXPECT_DOUBLE_EQ(stimulus.clock[1].second, 0.0);
}

TEST(StimulusBuild, RisingSetupStartsLow) {
    const Stimulus stimulus = setup_bench(Edge::rise);
    ASSERT_EQ(stimulus.data.size(), 3u);
    EXPECT_DOUBLE_EQ(stimulus.data[0].second, 0.0);
    EXPECT_DOUBLE_EQ(stimulus.data[1].second, 0.0);
    EXPECT_DOUBLE_EQ(stimulus.data[2].second, vdd);
    EXPECT_NEAR(data_midpoint(stimulus.data, 0), stimulus.test_edge - setup_time, tiny);
}

TEST(StimulusBuild, FallingSetupStartsHigh) {
    const Stimulus stimulus = setup_bench(Edge::fall);
    ASSERT_EQ(stimulus.data.size(), 3u);
    EXPECT_DOUBLE_EQ(stimulus.data[0].second, vdd);
    EXPECT_DOUBLE_EQ(stimulus.data[1].second, vdd);
    EXPECT_DOUBLE_EQ(stimulus.data[2].second, 0.0);
    EXPECT_NEAR(data_midpoint(stimulus.data, 0), stimulus.test_edge - setup_time, tiny);
}

TEST(StimulusBuild, PulseEdgesInEitherListOrder) {
    const Frame frame = typical_frame();
    const double early = frame.settle + frame.ramp(data_slew);

    // Rise then fall from 0 V, and fall then rise from vdd
    struct Case {
        bool initial;
        Edge captured;
        Edge late;
    };
    for (const Case& pulse : {Case{false, Edge::rise, Edge::fall}, Case{true, Edge::fall, Edge::rise}}) {
        const DataEdge first{-early, pulse.captured, data_slew};
        const DataEdge second{hold_time, pulse.late, data_slew};
        const Stimulus forward = build_stimulus(frame, clock_slew, pulse.initial, {first, second}, observe);
        const Stimulus backward = build_stimulus(frame, clock_slew, pulse.initial, {second, first}, observe);
        SCOPED_TRACE(pulse.initial ? "starts high" : "starts low");

        expect_valid_timeline(frame, forward);
        EXPECT_EQ(forward.data, backward.data);
        EXPECT_EQ(forward.clock, backward.clock);
        EXPECT_DOUBLE_EQ(forward.stop, backward.stop);

        const double start = pulse.initial ? vdd : 0.0;
        const double other = pulse.initial ? 0.0 : vdd;
        ASSERT_EQ(forward.data.size(), 5u);
        EXPECT_DOUBLE_EQ(forward.data[0].second, start);
        EXPECT_DOUBLE_EQ(forward.data[2].second, other);
        EXPECT_DOUBLE_EQ(forward.data[4].second, start);
        EXPECT_NEAR(data_midpoint(forward.data, 0), forward.test_edge - early, tiny);
        EXPECT_NEAR(data_midpoint(forward.data, 1), forward.test_edge + hold_time, tiny);
        EXPECT_NEAR(forward.stop, forward.test_edge + hold_time + observe, tiny);
    }
}

TEST(StimulusBuild, EarlyDataPushesPreparatoryEdge) {
    const Frame frame = typical_frame();
    const double early = 3 * ns;
    const Stimulus stimulus = build_stimulus(frame, clock_slew, false,
                                             {{-early, Edge::rise, data_slew}}, observe);
    expect_valid_timeline(frame, stimulus);
    EXPECT_NEAR(first_data_start(stimulus.data) - stimulus.clock[2].first, frame.settle, tiny);
}

TEST(StimulusBuild, RejectsMissingSlewOrSupply) {
    Frame frame = typical_frame();
    EXPECT_THROW(build_stimulus(frame, 0.0, false, {}, observe), BenchError);
    EXPECT_THROW(build_stimulus(frame, -clock_slew, false, {}, observe), BenchError);

    frame.fast_slew = 0;
    EXPECT_THROW(build_stimulus(frame, clock_slew, false, {}, observe), BenchError);

    frame = typical_frame();
    frame.vdd = 0;
    EXPECT_THROW(build_stimulus(frame, clock_slew, false, {}, observe), BenchError);
}

TEST(StimulusBuild, DataEdgeMustChangeLevel) {
    const Frame frame = typical_frame();
    EXPECT_THROW(build_stimulus(frame, clock_slew, true, {{-setup_time, Edge::rise, data_slew}},
                                observe),
                 BenchError);
    EXPECT_THROW(build_stimulus(frame, clock_slew, false, {{-setup_time, Edge::fall, data_slew}},
                                observe),
                 BenchError);
    EXPECT_THROW(build_stimulus(frame, clock_slew, false,
                                {{-setup_time, Edge::rise, data_slew}, {hold_time, Edge::rise, data_slew}},
                                observe),
                 BenchError);
}

// ============================================================================
// Bench checks
// ============================================================================

TEST(StimulusCheck, RejectsNonIncreasingDataTimes) {
    const Frame frame = typical_frame();
    Stimulus stimulus = setup_bench(Edge::rise);
    stimulus.data[2].first = stimulus.data[1].first;
    EXPECT_NE(bench_error(frame, stimulus).find("not increasing"), std::string::npos);

    stimulus = setup_bench(Edge::rise);
    std::swap(stimulus.data[1].first, stimulus.data[2].first);
    EXPECT_THROW(check_stimulus(frame, stimulus), BenchError);
}

TEST(StimulusCheck, RejectsOverlappingDataEdges) {
    const Frame frame = typical_frame();
    const Stimulus stimulus = build_stimulus(
        frame, clock_slew, false,
        {{-setup_time, Edge::rise, data_slew}, {-setup_time + 0.01 * ns, Edge::fall, data_slew}},
        observe);
    EXPECT_THROW(check_stimulus(frame, stimulus), BenchError);
}

TEST(StimulusCheck, RejectsNonIncreasingClockTimes) {
    const Frame frame = typical_frame();
    Stimulus stimulus = setup_bench(Edge::rise);
    stimulus.clock[3].first = stimulus.clock[2].first;
    EXPECT_THROW(check_stimulus(frame, stimulus), BenchError);
}

TEST(StimulusCheck, RejectsSourceNotStartingAtZero) {
    const Frame frame = typical_frame();
    Stimulus stimulus = setup_bench(Edge::rise);
    stimulus.data.front().first = 1e-12;
    EXPECT_THROW(check_stimulus(frame, stimulus), BenchError);

    stimulus = setup_bench(Edge::rise);
    stimulus.clock.clear();
    EXPECT_THROW(check_stimulus(frame, stimulus), BenchError);
}

TEST(StimulusCheck, RejectsClockNeverHigh) {
    const Frame frame = typical_frame();
    Stimulus stimulus = setup_bench(Edge::rise);
    const size_t test = last_ramp(stimulus.clock);
    for (size_t i = 0; i < test; ++i) stimulus.clock[i].second = 0.0;
    EXPECT_NE(bench_error(frame, stimulus).find("both rails"), std::string::npos);
}

TEST(StimulusCheck, RejectsClockNeverLowAgain) {
    const Frame frame = typical_frame();
    Stimulus stimulus = setup_bench(Edge::rise);
    const size_t test = last_ramp(stimulus.clock);
    for (size_t i = 2; i <= test; ++i) stimulus.clock[i].second = vdd;
    EXPECT_THROW(check_stimulus(frame, stimulus), BenchError);
}

TEST(StimulusCheck, ClockFallSettleLimit) {
    const Frame frame = typical_frame();
    const double fast = frame.ramp(frame.fast_slew);
    auto with_fall_end = [&](double gap) {
        Stimulus stimulus = setup_bench(Edge::rise);
        stimulus.clock[4].first = stimulus.test_start - gap;
        stimulus.clock[3].first = stimulus.clock[4].first - fast;
        return stimulus;
    };

    EXPECT_EQ(bench_error(frame, with_fall_end(1.000 * ns)), "");
    EXPECT_NE(bench_error(frame, with_fall_end(0.999 * ns)).find("clock fall ends"),
              std::string::npos);
}

TEST(StimulusCheck, PreparatoryEdgeSettleLimit) {
    const Frame frame = typical_frame();
    const double early = 3 * ns;
    auto with_gap = [&](double gap) {
        Stimulus stimulus = build_stimulus(frame, clock_slew, false,
                                           {{-early, Edge::rise, data_slew}}, observe);
        const double ramp = stimulus.data[2].first - stimulus.data[1].first;
        stimulus.data[1].first = stimulus.clock[2].first + gap;
        stimulus.data[2].first = stimulus.data[1].first + ramp;
        return stimulus;
    };

    EXPECT_EQ(bench_error(frame, with_gap(1.000 * ns)), "");
    EXPECT_NE(bench_error(frame, with_gap(0.999 * ns)).find("preparatory edge"), std::string::npos);
}

TEST(StimulusCheck, PreparatoryHighTimeLimit) {
    const Frame frame = typical_frame();
    auto with_high = [&](double high) {
        Stimulus stimulus = setup_bench(Edge::rise);
        const double rise = stimulus.clock[2].first - stimulus.clock[1].first;
        stimulus.clock[2].first = stimulus.clock[3].first - high;
        stimulus.clock[1].first = stimulus.clock[2].first - rise;
        return stimulus;
    };

    EXPECT_EQ(bench_error(frame, with_high(0.500 * ns)), "");
    EXPECT_NE(bench_error(frame, with_high(0.499 * ns)).find("preparatory clock pulse"),
              std::string::npos);
}

// The second review's case: fastest slews and a 100 ps setup, where a
// preparatory edge tied to the data edge would leave a pulse of 69 ps
TEST(StimulusBuild, PreparatoryPulseKeepsItsHighTimeAtFastestSlews) {
    const Frame frame = typical_frame();
    const double fastest = 0.0186 * ns;
    for (double setup : {0.1 * ns, 0.0 * ns, -0.4 * ns}) {
        SCOPED_TRACE(setup);
        const Stimulus stimulus = build_stimulus(frame, fastest, false,
                                                 {{-setup, Edge::rise, fastest}}, observe);
        EXPECT_NO_THROW(check_stimulus(frame, stimulus));
        EXPECT_GE(stimulus.clock[3].first - stimulus.clock[2].first, frame.high_time - tiny);
        EXPECT_GE(first_data_start(stimulus.data) - stimulus.clock[2].first, frame.settle - tiny);
        EXPECT_GE(stimulus.test_start - stimulus.clock[4].first, frame.settle - tiny);
    }
}

TEST(StimulusCheck, RejectsStopNotAfterTestEdge) {
    const Frame frame = typical_frame();
    const Stimulus early_stop = build_stimulus(frame, clock_slew, false,
                                               {{-setup_time, Edge::rise, data_slew}}, -1 * ns);
    EXPECT_NE(bench_error(frame, early_stop).find("stops before"), std::string::npos);

    Stimulus stimulus = setup_bench(Edge::rise);
    stimulus.stop = stimulus.test_edge;
    EXPECT_THROW(check_stimulus(frame, stimulus), BenchError);

    stimulus.stop = stimulus.test_edge + 1e-12;
    EXPECT_NO_THROW(check_stimulus(frame, stimulus));
}

// ============================================================================
// Latch timeline
// ============================================================================

namespace {

std::string latch_error(const Stimulus& stimulus) {
    try {
        check_latch_stimulus(typical_frame(), stimulus);
    } catch (const BenchError& error) {
        return error.what();
    }
    return "";
}

Stimulus latch_setup(double setup, double gate_slew = clock_slew) {
    return build_latch_stimulus(typical_frame(), gate_slew, false, {{-setup, Edge::rise, data_slew}}, observe);
}

}  // namespace

TEST(StimulusLatch, OpensOnceAndClosesAtTheTestEdge) {
    const Stimulus stimulus = latch_setup(setup_time);
    EXPECT_EQ(latch_error(stimulus), "");

    // Closed at the start, a fast opening, then the closing ramp at the slew
    const auto& gate = stimulus.clock;
    ASSERT_EQ(gate.size(), 5u);
    EXPECT_DOUBLE_EQ(gate[1].second, 0.0);
    EXPECT_DOUBLE_EQ(gate[2].second, vdd);
    EXPECT_NEAR(gate[2].first - gate[1].first, full_ramp(0.0186 * ns), tiny);
    EXPECT_NEAR(gate[1].first, typical_frame().lead, tiny);
    EXPECT_NEAR(gate[3].first, stimulus.test_start, tiny);
    EXPECT_DOUBLE_EQ(gate[4].second, 0.0);
    EXPECT_NEAR(gate[4].first - gate[3].first, full_ramp(clock_slew), tiny);
    EXPECT_NEAR(0.5 * (gate[3].first + gate[4].first), stimulus.test_edge, tiny);

    // D rises the setup ahead of the closing edge, a settle time after the opening
    ASSERT_EQ(stimulus.data.size(), 3u);
    EXPECT_NEAR(data_midpoint(stimulus.data, 0), stimulus.test_edge - setup_time, tiny);
    EXPECT_GE(first_data_start(stimulus.data) - gate[2].first, 1 * ns - tiny);
    EXPECT_GE(stimulus.test_start - gate[2].first, 1 * ns - tiny);
    EXPECT_NEAR(stimulus.stop, stimulus.test_edge + observe, tiny);
}

TEST(StimulusLatch, EarlyDataOpensEarlier) {
    // With a fast closing edge the test ramp no longer sets the opening,
    // and the opening follows the data edge
    const Stimulus near = latch_setup(0.5 * ns, 0.0186 * ns);
    const Stimulus early = latch_setup(2.0 * ns, 0.0186 * ns);
    EXPECT_EQ(latch_error(near), "");
    EXPECT_EQ(latch_error(early), "");
    for (const auto* stimulus : {&near, &early})
        EXPECT_NEAR(first_data_start(stimulus->data) - stimulus->clock[2].first, 1 * ns, 1e-15);
    EXPECT_NEAR((early.test_edge - early.clock[2].first) - (near.test_edge - near.clock[2].first), 1.5 * ns,
                1e-15);
}

TEST(StimulusLatch, LateEdgeAfterTheClosingEdge) {
    const Stimulus stimulus =
        build_latch_stimulus(typical_frame(), clock_slew, true, {{hold_time, Edge::fall, data_slew}}, observe);
    EXPECT_EQ(latch_error(stimulus), "");
    EXPECT_NEAR(stimulus.test_start - stimulus.clock[2].first, 1 * ns, 1e-15);
    EXPECT_NEAR(data_midpoint(stimulus.data, 0), stimulus.test_edge + hold_time, tiny);
    EXPECT_NEAR(stimulus.stop, stimulus.test_edge + hold_time + observe, tiny);
}

TEST(StimulusLatch, PulseRunsOnTheLatchTimeline) {
    const Frame frame = typical_frame();
    const Stimulus stimulus = pulse_stimulus(frame, data_slew, clock_slew, Edge::rise, hold_time, observe, true);
    EXPECT_EQ(latch_error(stimulus), "");
    ASSERT_EQ(stimulus.data.size(), 5u);

    // D is 1, falls a settle time and one ramp ahead of the closing edge, and rises at the hold
    EXPECT_DOUBLE_EQ(stimulus.data[0].second, vdd);
    EXPECT_NEAR(data_midpoint(stimulus.data, 0),
                stimulus.test_edge - 1 * ns - full_ramp(data_slew), tiny);
    EXPECT_NEAR(data_midpoint(stimulus.data, 1), stimulus.test_edge + hold_time, tiny);
    EXPECT_NEAR(first_data_start(stimulus), stimulus.data[1].first, tiny);
    EXPECT_NE(latch_error(pulse_stimulus(frame, data_slew, clock_slew, Edge::rise, hold_time, observe)), "");
}

TEST(StimulusLatch, OpeningSettleLimits) {
    const Stimulus valid = latch_setup(setup_time);
    const double limit = 1 * ns;

    // Opening just inside and just past the settle time before the test ramp
    Stimulus inside = valid;
    Stimulus past = valid;
    const double open_end = valid.test_start - limit;
    inside.clock[2].first = open_end;
    past.clock[2].first = open_end + 1e-12;
    inside.clock[1].first = past.clock[1].first = open_end - full_ramp(0.0186 * ns);
    inside.data[1].first = past.data[1].first = std::max(valid.data[1].first, open_end + limit + 1e-12);
    inside.data[2].first = past.data[2].first = inside.data[1].first + full_ramp(data_slew);
    EXPECT_EQ(latch_error(inside), "");
    EXPECT_NE(latch_error(past).find("before the test ramp"), std::string::npos) << latch_error(past);

    // Opening just past the settle time before the first data edge
    Stimulus early_data = valid;
    early_data.data[1].first = valid.clock[2].first + limit - 1e-12;
    EXPECT_NE(latch_error(early_data).find("before the first data edge"), std::string::npos)
        << latch_error(early_data);
}

TEST(StimulusLatch, MalformedEnableOrStopFails) {
    const Stimulus valid = latch_setup(setup_time);

    Stimulus never_closes = valid;
    never_closes.clock[4].second = vdd;
    EXPECT_NE(latch_error(never_closes).find("close at the test edge"), std::string::npos);

    Stimulus open_at_start = valid;
    open_at_start.clock[0].second = vdd;
    EXPECT_NE(latch_error(open_at_start).find("open once"), std::string::npos);

    Stimulus backwards = valid;
    backwards.clock[3].first = backwards.clock[2].first;
    EXPECT_NE(latch_error(backwards).find("not increasing"), std::string::npos);

    Stimulus short_run = valid;
    short_run.stop = valid.test_edge;
    EXPECT_NE(latch_error(short_run).find("stops before the test edge"), std::string::npos);

    // A flip-flop timeline is no latch timeline
    EXPECT_NE(latch_error(setup_bench(Edge::rise)), "");
}
