// ----------------------------------------------------------------------------
// search.h -- bisection and narrowing sweep over a probe
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <optional>
#include <string>
#include <vector>

namespace slipcq::search {

// Outcome of every search. A failed search has ok false and an error text;
// its offset is only informative and is never written to a table.
struct Result {
    bool ok = false;
    double offset = 0.0;         // seconds
    bool at_window_end = false;  // result touches an end of the searched window
    int runs = 0;                // probe calls
    int steps = 0;               // bisection halvings
    int rounds = 0;              // sweep rounds
    int moves = 0;               // sweep span moves
    int widenings = 0;           // bisection bracket widenings
    std::string error;
};

// Bisection probe: true where the offset passes. Passing is assumed to hold
// above the boundary and fail below it. A probe throws on a simulator error.
using PassProbe = std::function<bool(double offset)>;

struct BisectOptions {
    double resolution = 1e-12;  // stop when the bracket is this narrow
    int max_steps = 40;
    int max_widenings = 3;
};

// Simulates both ends first. Where they agree, the bracket is widened by its
// own width on the side that must change (lo downward when both pass, hi
// upward when both fail), at most max_widenings times. Returns the passing end
// of the final bracket. at_window_end is set when that end is still an end of
// the (widened) starting window or the failing end never moved.
Result bisect(const PassProbe& probe, double lo, double hi,
              const BisectOptions& options = {});

// Sweep probe: the measured value at an offset, or nullopt where the event
// never arrived (counts as infinite). A probe throws on a simulator error.
using ValueProbe = std::function<std::optional<double>(double offset)>;

struct SweepOptions {
    double span = 300e-12;       // first span, starting at 'start'
    int points = 10;             // points per round, both ends included
    double stop_span = 50e-12;   // the last round's span is at most this
    int max_rounds = 8;
    int max_moves = 3;
};

// Narrowing sweep for the least value. Each round samples 'points' evenly
// spaced offsets across the span. Where the least value lies at an end of the
// span, the span is moved by its own width in that direction (counted, at most
// max_moves, then the search fails with at_window_end set). An end point whose
// outer neighbour was probed in an earlier round and is no lower counts as
// inside the span, so a minimum next to a shared end is not swept back and
// forth. Otherwise, once the span is at most stop_span, the result is the
// vertex of the parabola through the least point and its two neighbours,
// clipped to those neighbours (the least point itself where a neighbour is
// infinite). Otherwise the next span is one step either side of the least
// point. Offsets already probed are reused and not counted again. Where several
// points share the least value, the earliest offset is taken.
Result narrowing_sweep(const ValueProbe& probe, double start,
                       const SweepOptions& options = {});

// The rounds of the last sweep, for reports and plots
struct SweepSample {
    double offset;
    std::optional<double> value;
    int round;
};

Result narrowing_sweep(const ValueProbe& probe, double start, const SweepOptions& options,
                       std::vector<SweepSample>& samples);

// Narrowing sweep for the least offset whose value lies no more than
// 'tolerance' above 'target', the latest data edge on a plateau. A value
// below the target counts as inside, because a D-to-Q that dips under the
// flat value before it rises is no degradation, and a two-sided band made
// the result depend on whether a sample fell into the dip. Each round
// samples the span as narrowing_sweep does. Where no point lies within the tolerance,
// the span moves up by its own width; where the least such point is the low
// end and its lower neighbour is not known to lie outside the tolerance, it
// moves down. Moves are counted as in narrowing_sweep. Otherwise the next
// span is one step either side of that point, and once the span is at most
// stop_span, that point of the last round is the result.
Result latest_within_sweep(const ValueProbe& probe, double start, double target, double tolerance,
                           const SweepOptions& options, std::vector<SweepSample>& samples);

}  // namespace slipcq::search
