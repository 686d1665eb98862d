// ----------------------------------------------------------------------------
// test_curve.cpp -- offsets and tables of the plot sweep
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

#include "characterize/curve.h"

using namespace slipcq::characterize;

namespace {

constexpr double ps = 1e-12;

CurveRequest request(double from, double to, int count) {
    CurveRequest value;
    value.from = from;
    value.to = to;
    value.count = count;
    return value;
}

}  // namespace

TEST(CurveOffsets, EvenlySpacedWithBothEnds) {
    auto offsets = curve_offsets(request(80 * ps, 140 * ps, 4));
    ASSERT_EQ(offsets.size(), 4u);
    EXPECT_DOUBLE_EQ(offsets[0], 80 * ps);
    EXPECT_NEAR(offsets[1], 100 * ps, 1e-24);
    EXPECT_NEAR(offsets[2], 120 * ps, 1e-24);
    EXPECT_DOUBLE_EQ(offsets[3], 140 * ps);
}

TEST(CurveOffsets, CountLimitsExactAndOnePast) {
    EXPECT_EQ(curve_offsets(request(0, 1 * ps, 2)).size(), 2u);
    EXPECT_THROW(curve_offsets(request(0, 1 * ps, 1)), std::invalid_argument);
    EXPECT_EQ(curve_offsets(request(0, 1 * ps, curve_limit)).size(), static_cast<size_t>(curve_limit));
    EXPECT_THROW(curve_offsets(request(0, 1 * ps, curve_limit + 1)), std::invalid_argument);
}

TEST(CurveOffsets, EmptyOrGarbledRangeThrows) {
    EXPECT_THROW(curve_offsets(request(1 * ps, 1 * ps, 4)), std::invalid_argument);
    EXPECT_THROW(curve_offsets(request(2 * ps, 1 * ps, 4)), std::invalid_argument);
    EXPECT_THROW(curve_offsets(request(std::nan(""), 1 * ps, 4)), std::invalid_argument);
}

TEST(CurveTable, NoCaptureIsNone) {
    CurveSample captured{100 * ps, {true, 260 * ps, 360 * ps}};
    CurveSample missed{90 * ps, {}};
    auto text = curve_csv({missed, captured});
    EXPECT_EQ(text.rfind("setup_ps,captured,clock_to_q_ps,data_to_q_ps\n", 0), 0u);
    EXPECT_NE(text.find("none"), std::string::npos);
    EXPECT_NE(text.find("260"), std::string::npos);
}

TEST(CurveSource, HeldBeyondEndsAndLinearBetween) {
    slipcq::spice::Points points = {{0.0, 0.0}, {1e-9, 0.0}, {2e-9, 1.2}};
    EXPECT_DOUBLE_EQ(source_at(points, -1e-9), 0.0);
    EXPECT_NEAR(source_at(points, 1.5e-9), 0.6, 1e-12);
    EXPECT_DOUBLE_EQ(source_at(points, 5e-9), 1.2);
}
