// ----------------------------------------------------------------------------
// constraint.h -- setup and hold searches at one slew point
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "characterize/flop.h"
#include "search/search.h"

namespace slipcq::characterize {

// Criteria of the reference notes, Parts IIIa and IIIb, and the clock-to-Q
// pushout criterion
struct ConstraintPoint {
    std::string pin;
    Edge edge = Edge::rise;       // data edge; the late edge for holds
    SlewPair slews;

    double tccq = 0;              // s
    int tccq_runs = 0;
    search::Result boundary;      // least setup that still captures
    search::Result setup;         // min_dq
    std::optional<double> tpcq;   // clock-to-Q at the min_dq setup
    search::Result hold;          // 5 % glitch, the later of the two below
    search::Result hold_held;     // Q already at the captured level
    search::Result hold_other;    // Q starting at the other level
    std::optional<double> hold_clock_to_q;  // pulse capture closing at the hold
    bool hold_clock_to_q_missing = false;   // no Q edge within the observation window
    search::Result pushout_setup;                   // clock-to-Q at 1.10 Tccq
    std::optional<double> pushout_setup_clock_to_q;
    std::optional<double> hold_reference;           // pulse clock-to-Q, late edge far after
    search::Result pushout_hold;                    // pulse clock-to-Q at 1.10 the reference
    std::optional<double> pushout_hold_clock_to_q;
    std::vector<search::SweepSample> sweep;
    std::string error;            // first failure, empty when every figure stands
};

// Pushout limit as a share of the reference clock-to-Q
extern const double pushout_ratio;

// True where a clock-to-Q lies beyond pushout_ratio times the reference
bool pushed_out(double clock_to_q, double reference);

// Bisection for the offset at which a capture's clock-to-Q reaches the
// pushout limit of 'reference'. Passing runs keep their clock-to-Q, so the
// passing end gives the implied delay without another run.
using CaptureProbe = std::function<CaptureRun(double offset)>;

struct PushoutResult {
    search::Result search;
    std::optional<double> clock_to_q;   // at the returned offset, where it was a capture
};

PushoutResult pushout_search(const CaptureProbe& probe, double reference, double lo, double hi);

// Search windows of the plan, from the slews of the point
struct Windows {
    double setup_lo, setup_hi;    // capture boundary bracket
    double hold_lo, hold_hi;      // glitch hold bracket
};
Windows windows(const Frame& frame, const SlewPair& slews);

// The later of the two glitch holds. A failure or a window-end flag of
// either level carries over, because the other level's value alone may be
// the optimistic one.
search::Result later_hold(const search::Result& held, const search::Result& other);

// A latch's min_dq setup is the latest data edge whose D-to-Q lies within
// this of the flat D-to-Q, and its pushout hold keeps Q within this share of
// VDD of the captured level
extern const double flat_tolerance;
extern const double latch_pushout_fraction;
bool latch_pushout_disturbed(const GlitchRun& run, double vdd);

// Every criterion at one slew point. On a latch, tccq holds the flat D-to-Q
// and every implied delay (tpcq, the hold and pushout delays) is a D-to-Q.
ConstraintPoint characterize_point(FlopBench& bench, const std::string& pin, Edge edge,
                                   const SlewPair& slews);

}  // namespace slipcq::characterize
