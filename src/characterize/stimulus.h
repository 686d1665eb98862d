// ----------------------------------------------------------------------------
// stimulus.h -- bench timelines and their checks
// ----------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "measure/waveform.h"
#include "spice/session.h"

namespace slipcq::characterize {

using measure::Edge;

// Bench that breaks the rules of a valid timeline, found before any run
struct BenchError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Electrical frame shared by every bench of a corner
struct Frame {
    double vdd = 0;
    double slew_span = 0.6;      // (upper - lower) threshold share of the swing
    double slew_derate = 1.0;
    double fast_slew = 0;        // smallest index transition, seconds
    double lead = 0.2e-9;        // quiet time before the first edge
    double settle = 1e-9;        // data or clock quiet before an edge
    double high_time = 0.5e-9;   // preparatory clock pulse width
    double after_edge = 0.5e-9;  // observation beyond the test edge, plus 3 Tccq

    // Full rail-to-rail ramp of a straight edge whose measured slew is 'slew'
    double ramp(double slew) const { return slew * slew_derate / slew_span; }
};

// A data transition, timed at its 50 % point
struct DataEdge {
    double time;   // relative to the test edge
    Edge edge;
    double slew;
};

// Source points of one run, with the absolute test edge time
struct Stimulus {
    spice::Points clock;
    spice::Points data;
    double test_edge = 0;        // 50 % of the clock's test edge
    double test_start = 0;       // start of its ramp
    double stop = 0;
};

// Builds clock and data sources for a rising test edge with the given clock
// slew, preceded by a fast preparatory rise and fall. 'initial' is D before
// its first edge. 'observe' is how long after the later of the test edge's
// and the last data edge's 50 % points the run goes on.
Stimulus build_stimulus(const Frame& frame, double clock_slew, bool initial,
                        const std::vector<DataEdge>& edges, double observe);

// Latch timeline for a falling test edge of the enable: one fast opening
// rise a settle time ahead of the first data edge and of the test ramp, so
// that Q takes D's old level through the open latch, then the closing edge
// with the given slew. 'clock' holds the enable's points.
Stimulus build_latch_stimulus(const Frame& frame, double gate_slew, bool initial,
                              const std::vector<DataEdge>& edges, double observe);

// Pulse timeline keyed on the late edge: D takes the captured level a settle
// time and one ramp ahead of the test edge, or of the late edge where that
// comes first, and leaves it with the late edge at 'hold'. A latch's pulse
// runs on the latch timeline.
Stimulus pulse_stimulus(const Frame& frame, double data_slew, double clock_slew, Edge late_edge,
                        double hold, double observe, bool latch = false);

// Start of the first data ramp, where a latch's Q must still hold D's old level
double first_data_start(const Stimulus& stimulus);

// Throws BenchError when source times are not increasing, when the clock
// does not reach both rails before the test edge, when the clock's fall ends
// less than 'settle' before the test ramp, when the preparatory pulse is high
// for less than 'high_time', or when the preparatory edge is less than
// 'settle' before the first data edge.
void check_stimulus(const Frame& frame, const Stimulus& stimulus);

// Throws BenchError when source times are not increasing, when the enable
// is not low at the start and high before the test ramp, when it opens less
// than 'settle' before the test ramp or the first data edge, or when the
// run stops before the test edge
void check_latch_stimulus(const Frame& frame, const Stimulus& stimulus);

}  // namespace slipcq::characterize
