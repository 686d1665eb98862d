// ----------------------------------------------------------------------------
// test_search.cpp -- bisection and narrowing sweep tests
// ----------------------------------------------------------------------------
#include "search/search.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <map>
#include <stdexcept>

using namespace slipcq::search;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

PassProbe passes_from(double root, int* calls = nullptr) {
    return [root, calls](double x) {
        if (calls) ++*calls;
        return x >= root;
    };
}

// Delay-like bowl with its least value at x0
ValueProbe bowl(double x0, int* calls = nullptr) {
    return [x0, calls](double x) -> std::optional<double> {
        if (calls) ++*calls;
        const double d = (x - x0) / ps;
        return 200 * ps + d * d * 1e-3 * ps;
    };
}

}  // namespace

// ============================================================================
// Bisection
// ============================================================================

TEST(SearchBisect, FindsKnownRoot) {
    const double root = 0.123456 * ns;
    int calls = 0;
    const Result result = bisect(passes_from(root, &calls), 0.0, 1 * ns);

    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_GE(result.offset, root);
    EXPECT_LE(result.offset - root, 1e-12);
    EXPECT_FALSE(result.at_window_end);
    EXPECT_EQ(result.widenings, 0);
    EXPECT_EQ(result.steps, 10);
    EXPECT_EQ(result.runs, 2 + result.steps);
    EXPECT_EQ(result.runs, calls);
}

TEST(SearchBisect, WidensOnceBelowAndAbove) {
    const Result below = bisect(passes_from(0.6 * ns), 1 * ns, 2 * ns);
    ASSERT_TRUE(below.ok) << below.error;
    EXPECT_EQ(below.widenings, 1);
    EXPECT_NEAR(below.offset, 0.6 * ns, 1e-12);

    const Result above = bisect(passes_from(1.4 * ns), 0.0, 1 * ns);
    ASSERT_TRUE(above.ok) << above.error;
    EXPECT_EQ(above.widenings, 1);
    EXPECT_NEAR(above.offset, 1.4 * ns, 1e-12);
}

TEST(SearchBisect, ThreeWideningsReachAndFourFail) {
    const Result reached = bisect(passes_from(3.7 * ns), 0.0, 1 * ns);
    ASSERT_TRUE(reached.ok) << reached.error;
    EXPECT_EQ(reached.widenings, 3);
    EXPECT_NEAR(reached.offset, 3.7 * ns, 1e-12);

    const Result short_above = bisect(passes_from(4.3 * ns), 0.0, 1 * ns);
    EXPECT_FALSE(short_above.ok);
    EXPECT_TRUE(short_above.at_window_end);
    EXPECT_EQ(short_above.widenings, 3);
    EXPECT_FALSE(short_above.error.empty());

    const Result short_below = bisect(passes_from(-3.3 * ns), 0.0, 1 * ns);
    EXPECT_FALSE(short_below.ok);
    EXPECT_TRUE(short_below.at_window_end);
    EXPECT_EQ(short_below.widenings, 3);

    BisectOptions none;
    none.max_widenings = 0;
    EXPECT_FALSE(bisect(passes_from(1.4 * ns), 0.0, 1 * ns, none).ok);
}

TEST(SearchBisect, StepLimitExactAndOneShort) {
    // Dyadic window and resolution keep every halving exact, so the count is 41
    const double width = std::ldexp(1.0, -30);
    const double root = 0.3 * width;
    BisectOptions options;
    options.resolution = std::ldexp(width, -41);

    options.max_steps = 40;
    const Result short_of = bisect(passes_from(root), 0.0, width, options);
    EXPECT_FALSE(short_of.ok);
    EXPECT_EQ(short_of.steps, 40);
    EXPECT_FALSE(short_of.error.empty());

    options.max_steps = 41;
    const Result enough = bisect(passes_from(root), 0.0, width, options);
    ASSERT_TRUE(enough.ok) << enough.error;
    EXPECT_EQ(enough.steps, 41);
    EXPECT_LE(enough.offset - root, options.resolution);
    EXPECT_GE(enough.offset, root);
}

TEST(SearchBisect, RootInLastStepSetsWindowEnd) {
    // The last bracket is 1 ns / 1024 wide, just under the 1 ps resolution
    const Result at_high = bisect(passes_from(1 * ns - 0.5 * ps), 0.0, 1 * ns);
    ASSERT_TRUE(at_high.ok) << at_high.error;
    EXPECT_TRUE(at_high.at_window_end);
    EXPECT_EQ(at_high.offset, 1 * ns);

    const Result inside_high = bisect(passes_from(1 * ns - 1.5 * ps), 0.0, 1 * ns);
    ASSERT_TRUE(inside_high.ok) << inside_high.error;
    EXPECT_FALSE(inside_high.at_window_end);

    const Result at_low = bisect(passes_from(0.5 * ps), 0.0, 1 * ns);
    ASSERT_TRUE(at_low.ok) << at_low.error;
    EXPECT_TRUE(at_low.at_window_end);

    const Result inside_low = bisect(passes_from(1.5 * ps), 0.0, 1 * ns);
    ASSERT_TRUE(inside_low.ok) << inside_low.error;
    EXPECT_FALSE(inside_low.at_window_end);
}

TEST(SearchBisect, WidenedWindowEndIsFlagged) {
    // After one widening the low end is the new window end
    const Result result = bisect(passes_from(0.5 * ps), 1 * ns, 2 * ns);
    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_EQ(result.widenings, 1);
    EXPECT_TRUE(result.at_window_end);
}

TEST(SearchBisect, ThrowingProbeFails) {
    int calls = 0;
    auto probe = [&calls](double x) {
        if (++calls == 3)
            throw std::runtime_error("timestep too small");
        return x >= 0.4 * ns;
    };
    const Result result = bisect(probe, 0.0, 1 * ns);
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.error.find("timestep too small"), std::string::npos);
    EXPECT_EQ(result.runs, 3);

    auto at_once = [](double) -> bool { throw std::runtime_error("no convergence"); };
    const Result first = bisect(at_once, 0.0, 1 * ns);
    EXPECT_FALSE(first.ok);
    EXPECT_NE(first.error.find("no convergence"), std::string::npos);
}

TEST(SearchBisect, GarbledArgumentsFail) {
    const auto probe = passes_from(0.5 * ns);
    EXPECT_FALSE(bisect(probe, 1 * ns, 1 * ns).ok);
    EXPECT_FALSE(bisect(probe, 1 * ns, 0.0).ok);
    EXPECT_FALSE(bisect(probe, std::nan(""), 1 * ns).ok);
    EXPECT_FALSE(bisect(PassProbe{}, 0.0, 1 * ns).ok);

    BisectOptions zero;
    zero.resolution = 0.0;
    EXPECT_FALSE(bisect(probe, 0.0, 1 * ns, zero).ok);
}

TEST(SearchBisect, InvertedProbeFails) {
    auto probe = [](double x) { return x < 0.5 * ns; };
    const Result result = bisect(probe, 0.0, 1 * ns);
    EXPECT_FALSE(result.ok);
    EXPECT_FALSE(result.error.empty());
}

// ============================================================================
// Narrowing sweep
// ============================================================================

TEST(SearchSweep, FindsBowlMinimumInThreeRounds) {
    const double x0 = 137 * ps;
    int calls = 0;
    const Result result = narrowing_sweep(bowl(x0, &calls), 0.0);

    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_NEAR(result.offset, x0, 5 * ps);
    EXPECT_EQ(result.rounds, 3);
    EXPECT_EQ(result.moves, 0);
    EXPECT_FALSE(result.at_window_end);
    EXPECT_EQ(result.runs, calls);
}

TEST(SearchSweep, FindsVeeMinimum) {
    const double x0 = 171 * ps;
    auto probe = [x0](double x) -> std::optional<double> { return 150 * ps + std::fabs(x - x0); };
    const Result result = narrowing_sweep(probe, 0.0);
    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_NEAR(result.offset, x0, 5 * ps);
}

TEST(SearchSweep, FindsSawtoothMinimum) {
    // No capture below the boundary b, then setup plus a clock-to-Q delay
    // that grows as the boundary is approached; least sum at b + sqrt(a)
    const double b = 80 * ps;
    const double a = 30 * ps * 30 * ps;
    auto probe = [=](double s) -> std::optional<double> {
        if (s <= b)
            return std::nullopt;
        return s + a / (s - b);
    };
    const Result result = narrowing_sweep(probe, 0.0);
    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_NEAR(result.offset, b + std::sqrt(a), 5 * ps);
    EXPECT_FALSE(result.at_window_end);
}

TEST(SearchSweep, RoundLimitExactAndOneShort) {
    // Spans 300 ps, 66.7 ps and 14.8 ps
    SweepOptions options;
    options.max_rounds = 3;
    const Result enough = narrowing_sweep(bowl(137 * ps), 0.0, options);
    ASSERT_TRUE(enough.ok) << enough.error;
    EXPECT_EQ(enough.rounds, 3);

    options.max_rounds = 2;
    const Result short_of = narrowing_sweep(bowl(137 * ps), 0.0, options);
    EXPECT_FALSE(short_of.ok);
    EXPECT_EQ(short_of.rounds, 2);
    EXPECT_FALSE(short_of.error.empty());
}

TEST(SearchSweep, MovesOncePerSpanWidth) {
    const double span = 300 * ps;
    for (int widths = 1; widths <= 3; ++widths) {
        const double above = span + (widths - 0.5) * span;
        const Result up = narrowing_sweep(bowl(above), 0.0);
        ASSERT_TRUE(up.ok) << up.error;
        EXPECT_EQ(up.moves, widths);
        EXPECT_NEAR(up.offset, above, 5 * ps);
        EXPECT_FALSE(up.at_window_end);

        const double below = -(widths - 0.5) * span;
        const Result down = narrowing_sweep(bowl(below), 0.0);
        ASSERT_TRUE(down.ok) << down.error;
        EXPECT_EQ(down.moves, widths);
        EXPECT_NEAR(down.offset, below, 5 * ps);
    }
}

TEST(SearchSweep, FourthMoveFailsAtWindowEnd) {
    const double span = 300 * ps;
    const Result up = narrowing_sweep(bowl(span + 3.5 * span), 0.0);
    EXPECT_FALSE(up.ok);
    EXPECT_TRUE(up.at_window_end);
    EXPECT_EQ(up.moves, 3);
    EXPECT_NEAR(up.offset, 4 * span, 1e-16);

    const Result down = narrowing_sweep(bowl(-3.5 * span), 0.0);
    EXPECT_FALSE(down.ok);
    EXPECT_TRUE(down.at_window_end);
    EXPECT_EQ(down.moves, 3);
    EXPECT_NEAR(down.offset, -3 * span, 1e-16);
}

TEST(SearchSweep, LeastNextToEndDoesNotMove) {
    // 280 ps is nearer the ninth point (266.7 ps) than the last (300 ps)
    const Result inside = narrowing_sweep(bowl(280 * ps), 0.0);
    ASSERT_TRUE(inside.ok) << inside.error;
    EXPECT_EQ(inside.moves, 0);
    EXPECT_NEAR(inside.offset, 280 * ps, 5 * ps);

    const Result past = narrowing_sweep(bowl(290 * ps), 0.0);
    ASSERT_TRUE(past.ok) << past.error;
    EXPECT_EQ(past.moves, 1);
    EXPECT_NEAR(past.offset, 290 * ps, 5 * ps);
}

TEST(SearchSweep, DeeperOfTwoMinimaInBothOrders) {
    auto two_dips = [](double deep_at, double shallow_at) {
        return [=](double x) -> std::optional<double> {
            const double deep = 100 * ps + std::fabs(x - deep_at);
            const double shallow = 120 * ps + std::fabs(x - shallow_at);
            return std::min(deep, shallow);
        };
    };
    const Result first = narrowing_sweep(two_dips(100 * ps, 200 * ps), 0.0);
    ASSERT_TRUE(first.ok) << first.error;
    EXPECT_NEAR(first.offset, 100 * ps, 5 * ps);

    const Result second = narrowing_sweep(two_dips(200 * ps, 100 * ps), 0.0);
    ASSERT_TRUE(second.ok) << second.error;
    EXPECT_NEAR(second.offset, 200 * ps, 5 * ps);
}

TEST(SearchSweep, TieGoesToEarliestOffset) {
    // Values snapped to 1 fs so both dips are exactly equal
    auto probe = [](double x) -> std::optional<double> {
        const double d = std::min(std::fabs(x - 100 * ps), std::fabs(x - 200 * ps));
        return (100e3 + std::round(d / 1e-15)) * 1e-15;
    };
    const Result result = narrowing_sweep(probe, 0.0);
    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_NEAR(result.offset, 100 * ps, 5 * ps);
}

TEST(SearchSweep, AllInfiniteFails) {
    auto never = [](double) -> std::optional<double> { return std::nullopt; };
    const Result result = narrowing_sweep(never, 0.0);
    EXPECT_FALSE(result.ok);
    EXPECT_EQ(result.rounds, 1);
    EXPECT_FALSE(result.error.empty());

    auto infinite = [](double) -> std::optional<double> {
        return std::numeric_limits<double>::infinity();
    };
    EXPECT_FALSE(narrowing_sweep(infinite, 0.0).ok);
}

TEST(SearchSweep, InfiniteNeighbourKeepsLeastPoint) {
    // One round only; the point below the least never captured
    SweepOptions options;
    options.stop_span = 1 * ns;
    auto probe = [](double x) -> std::optional<double> {
        if (x < 150 * ps)
            return std::nullopt;
        return x;
    };
    const Result result = narrowing_sweep(probe, 0.0, options);
    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_EQ(result.rounds, 1);
    EXPECT_NEAR(result.offset, 5 * 300 * ps / 9, 1e-16);
}

TEST(SearchSweep, ThrowingProbeFails) {
    int calls = 0;
    auto probe = [&calls](double x) -> std::optional<double> {
        if (++calls == 12)
            throw std::runtime_error("singular matrix");
        return x;
    };
    const Result result = narrowing_sweep(probe, 0.0);
    EXPECT_FALSE(result.ok);
    EXPECT_NE(result.error.find("singular matrix"), std::string::npos);

    auto not_a_number = [](double) -> std::optional<double> { return std::nan(""); };
    EXPECT_FALSE(narrowing_sweep(not_a_number, 0.0).ok);
}

TEST(SearchSweep, GarbledOptionsFail) {
    const auto probe = bowl(137 * ps);
    SweepOptions options;
    options.points = 2;
    EXPECT_FALSE(narrowing_sweep(probe, 0.0, options).ok);

    options = {};
    options.span = 0.0;
    EXPECT_FALSE(narrowing_sweep(probe, 0.0, options).ok);

    options = {};
    options.max_rounds = 0;
    EXPECT_FALSE(narrowing_sweep(probe, 0.0, options).ok);

    EXPECT_FALSE(narrowing_sweep(ValueProbe{}, 0.0).ok);
    EXPECT_FALSE(narrowing_sweep(probe, std::nan("")).ok);
}

TEST(SearchSweep, SamplesRecordEveryProbeOnce) {
    std::map<double, int> probed;
    auto probe = [&probed](double x) -> std::optional<double> {
        ++probed[x];
        const double d = (x - 450 * ps) / ps;
        return 200 * ps + d * d * 1e-3 * ps;
    };
    std::vector<SweepSample> samples;
    const Result result = narrowing_sweep(probe, 0.0, SweepOptions{}, samples);

    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_EQ(result.moves, 1);
    EXPECT_EQ(result.rounds, 4);
    ASSERT_EQ(static_cast<int>(samples.size()), result.runs);

    // The shared end of a moved span and the ends of a narrowed span are reused
    EXPECT_EQ(result.runs, 10 + 9 + 8 + 8);
    for (const auto& [offset, count] : probed)
        EXPECT_EQ(count, 1) << offset;

    for (int k = 0; k < 10; ++k) {
        EXPECT_EQ(samples[k].round, 1);
        EXPECT_NEAR(samples[k].offset, k * 300 * ps / 9, 1e-16);
        ASSERT_TRUE(samples[k].value.has_value());
    }
    int round = 1;
    for (const SweepSample& sample : samples) {
        EXPECT_GE(sample.round, round);
        round = sample.round;
    }
    EXPECT_EQ(round, 4);
}

// ============================================================================
// Plateau sweep
// ============================================================================

namespace {

constexpr double flat = 150 * ps;

// Latch-like D-to-Q: no capture below the boundary, pushed out above it and
// decaying to the flat value
ValueProbe pushed_out_plateau(double boundary) {
    return [boundary](double x) -> std::optional<double> {
        if (x < boundary) return std::nullopt;
        return flat + 50 * ps * std::exp(-(x - boundary) / (20 * ps));
    };
}

// Value 'outside' below 'edge' and 'inside' from it on
ValueProbe step_at(double edge, double outside, double inside) {
    return [=](double x) -> std::optional<double> { return x < edge ? outside : inside; };
}

Result plateau(const ValueProbe& probe, double start, const SweepOptions& options = {}) {
    std::vector<SweepSample> samples;
    return latest_within_sweep(probe, start, flat, 1 * ps, options, samples);
}

}  // namespace

TEST(SearchPlateau, FindsLatestPointWithinTolerance) {
    // 50 exp(-u / 20) falls to 1 ps at u = 20 ln 50 = 78.24 ps
    const double boundary = 40 * ps;
    const Result result = plateau(pushed_out_plateau(boundary), boundary);
    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_FALSE(result.at_window_end);
    const double edge = boundary + 20 * ps * std::log(50.0);
    EXPECT_GE(result.offset, edge - 1e-16);
    EXPECT_LE(result.offset - edge, 50 * ps / 9);
    EXPECT_EQ(result.moves, 0);
}

TEST(SearchPlateau, ToleranceJustInsideAndJustPast) {
    // Points at exactly 1 ps above the target are inside, 1.001 ps outside
    const double edge = 101 * ps;
    const Result inside = plateau(step_at(edge, flat + 1.001 * ps, flat + 1.0 * ps), 0.0);
    ASSERT_TRUE(inside.ok) << inside.error;
    EXPECT_GE(inside.offset, edge);
    EXPECT_LT(inside.offset - edge, 50 * ps / 9);

    // Below the target is inside, however far
    const Result below = plateau(step_at(edge, flat + 1.001 * ps, flat - 25 * ps), 0.0);
    ASSERT_TRUE(below.ok) << below.error;
    EXPECT_GE(below.offset, edge);
    EXPECT_LT(below.offset - edge, 50 * ps / 9);

    // Nothing inside the tolerance: the span moves up three times and fails
    const Result none = plateau(step_at(edge, flat + 1.001 * ps, flat + 1.002 * ps), 0.0);
    EXPECT_FALSE(none.ok);
    EXPECT_TRUE(none.at_window_end);
    EXPECT_EQ(none.moves, 3);
}

TEST(SearchPlateau, LatestOfTwoPointsInBothValueOrders) {
    // Two plateau points with unequal values: the earlier offset is kept
    // whichever of the two lies nearer the target
    for (double sign : {1.0, -1.0}) {
        auto probe = [sign](double x) -> std::optional<double> {
            if (x < 100 * ps) return flat + 5 * ps;
            return flat + sign * (x < 200 * ps ? 0.9 * ps : 0.1 * ps);
        };
        std::vector<SweepSample> samples;
        const Result result = latest_within_sweep(probe, 0.0, flat, 1 * ps, {}, samples);
        ASSERT_TRUE(result.ok) << result.error;
        EXPECT_GE(result.offset, 100 * ps);
        EXPECT_LT(result.offset - 100 * ps, 50 * ps / 9);
    }
}

TEST(SearchPlateau, DipUnderTheFlatValueDoesNotMoveTheResult) {
    // The rising D-to-Q of sg13g2_dlhq_1 at D and GATE 0.0186 ns: pushed out
    // below 110.6 ps, 1.9 ps under the flat value from 110.6 to 128 ps, flat
    // above. The result is the upper end of the pushed-out region, whichever
    // samples fall into the dip.
    for (double start : {89.1 * ps, 95 * ps, 104 * ps}) {
        auto probe = [](double x) -> std::optional<double> {
            if (x < 110.6 * ps) return flat + 3 * ps;
            return x < 128 * ps ? flat - 1.9 * ps : flat;
        };
        std::vector<SweepSample> samples;
        const Result result = latest_within_sweep(probe, start, flat, 1 * ps, {}, samples);
        ASSERT_TRUE(result.ok) << result.error;
        EXPECT_GE(result.offset, 110.6 * ps);
        EXPECT_LT(result.offset - 110.6 * ps, 50 * ps / 9);
    }
}

TEST(SearchPlateau, PlateauFromTheStartMovesDown) {
    // Inside the tolerance from the first point: the span moves down once
    // and finds the edge below the start
    const double edge = -120 * ps;
    std::vector<SweepSample> samples;
    const Result result =
        latest_within_sweep(step_at(edge, flat + 3 * ps, flat), 0.0, flat, 1 * ps, {}, samples);
    ASSERT_TRUE(result.ok) << result.error;
    EXPECT_EQ(result.moves, 1);
    EXPECT_GE(result.offset, edge);
    EXPECT_LT(result.offset - edge, 50 * ps / 9);
}

TEST(SearchPlateau, GarbledInputFails) {
    std::vector<SweepSample> samples;
    auto nan_probe = [](double) -> std::optional<double> { return std::nan(""); };
    const Result nan_value = latest_within_sweep(nan_probe, 0.0, flat, 1 * ps, {}, samples);
    EXPECT_FALSE(nan_value.ok);
    EXPECT_NE(nan_value.error.find("probe returned"), std::string::npos) << nan_value.error;

    auto throwing = [](double) -> std::optional<double> { throw std::runtime_error("simulator error"); };
    EXPECT_FALSE(latest_within_sweep(throwing, 0.0, flat, 1 * ps, {}, samples).ok);
    EXPECT_FALSE(latest_within_sweep(pushed_out_plateau(0.0), 0.0, flat, -1 * ps, {}, samples).ok);
    EXPECT_FALSE(latest_within_sweep(nullptr, 0.0, flat, 1 * ps, {}, samples).ok);
    SweepOptions two_points;
    two_points.points = 2;
    EXPECT_FALSE(latest_within_sweep(pushed_out_plateau(0.0), 0.0, flat, 1 * ps, two_points, samples).ok);
}
