// ----------------------------------------------------------------------------
// constraint.cpp -- setup and hold searches at one slew point
// ----------------------------------------------------------------------------
#include "characterize/constraint.h"

#include <cmath>
#include <map>
#include <stdexcept>

namespace slipcq::characterize {

const double pushout_ratio = 1.10;

bool pushed_out(double clock_to_q, double reference) {
    if (!(reference > 0) || !std::isfinite(reference) || !std::isfinite(clock_to_q))
        throw std::invalid_argument("pushout needs a positive reference and a finite clock-to-Q");
    return clock_to_q > pushout_ratio * reference;
}

PushoutResult pushout_search(const CaptureProbe& probe, double reference, double lo, double hi) {
    PushoutResult pushout;
    if (!(reference > 0) || !std::isfinite(reference)) {
        pushout.search.error = "pushout: reference clock-to-Q is not positive";
        return pushout;
    }
    std::map<double, double> clock_to_q;
    pushout.search = search::bisect(
        [&](double offset) {
            auto run = probe(offset);
            if (!run.captured) return false;
            clock_to_q[offset] = run.clock_to_q;
            return !pushed_out(run.clock_to_q, reference);
        },
        lo, hi);
    auto found = clock_to_q.find(pushout.search.offset);
    if (found != clock_to_q.end()) pushout.clock_to_q = found->second;
    return pushout;
}

Windows windows(const Frame& frame, const SlewPair& slews) {
    double data_ramp = frame.ramp(slews.data);
    double clock_ramp = frame.ramp(slews.clock);
    Windows window;
    window.setup_lo = -(0.5e-9 + clock_ramp);
    window.setup_hi = 1e-9 + data_ramp;
    window.hold_lo = -(0.5e-9 + data_ramp + clock_ramp);
    window.hold_hi = 1e-9 + data_ramp;
    return window;
}

search::Result later_hold(const search::Result& held, const search::Result& other) {
    search::Result hold = held.offset >= other.offset ? held : other;
    hold.ok = held.ok && other.ok;
    hold.at_window_end = held.at_window_end || other.at_window_end;
    hold.runs = held.runs + other.runs;
    hold.steps = held.steps + other.steps;
    hold.widenings = held.widenings + other.widenings;
    if (!hold.ok && hold.error.empty()) hold.error = held.ok ? other.error : held.error;
    return hold;
}

const double flat_tolerance = 1e-12;
const double latch_pushout_fraction = 0.10;

bool latch_pushout_disturbed(const GlitchRun& run, double vdd) {
    if (!(vdd > 0) || !std::isfinite(run.height) || run.height < 0)
        throw std::invalid_argument("latch pushout hold needs a positive supply and a glitch height");
    return run.height >= latch_pushout_fraction * vdd;
}

namespace {

// First failure of a point's searches
void note(ConstraintPoint& point, const std::string& what, const search::Result& result) {
    if (!result.ok && point.error.empty()) point.error = what + ": " + result.error;
}

// A point with its reference delay, or with the error that stopped it
ConstraintPoint reference_point(FlopBench& bench, const std::string& pin, Edge edge, const SlewPair& slews,
                                const std::string& reference) {
    ConstraintPoint point;
    point.pin = pin;
    point.edge = edge;
    point.slews = slews;
    int before = bench.runs();
    try {
        point.tccq = bench.tccq(pin, edge, slews);
    } catch (const std::exception& error) {
        point.error = reference + ": " + error.what();
        return point;
    }
    point.tccq_runs = bench.runs() - before;
    return point;
}

// Glitch holds of a point from both levels of Q, and the later of the two
void glitch_holds(FlopBench& bench, ConstraintPoint& point, const Windows& window, double reference) {
    const auto& pin = point.pin;
    point.hold_held = search::bisect(
        [&](double hold) { return !bench.glitch(pin, point.edge, point.slews, hold, reference).disturbed; },
        window.hold_lo, window.hold_hi);
    note(point, "glitch hold, Q held", point.hold_held);
    point.hold_other = search::bisect(
        [&](double hold) {
            return !bench.glitch_from_other(pin, point.edge, point.slews, hold, reference).disturbed;
        },
        window.hold_lo, window.hold_hi);
    note(point, "glitch hold, Q from the other level", point.hold_other);
    point.hold = later_hold(point.hold_held, point.hold_other);
}

// Latch forms of the three criteria. The reference is the transparent
// D-to-Q with D in the middle of the open phase, and every implied delay is
// a D-to-Q, because Q has followed D before the enable closes.
ConstraintPoint characterize_latch_point(FlopBench& bench, const std::string& pin, Edge edge,
                                         const SlewPair& slews) {
    // Flat D-to-Q through the open latch
    ConstraintPoint point = reference_point(bench, pin, edge, slews, "flat D-to-Q");
    if (!point.error.empty()) return point;
    auto window = windows(bench.setup().frame, slews);
    double vdd = bench.setup().frame.vdd;
    double flat = point.tccq;
    auto capture = [&](double setup) { return bench.capture(pin, edge, slews, setup, flat); };

    // Capture boundary seeds the plateau sweep
    point.boundary = search::bisect([&](double setup) { return capture(setup).captured; }, window.setup_lo,
                                    window.setup_hi);
    note(point, "capture boundary", point.boundary);

    // Latest data edge whose D-to-Q is the flat value
    if (point.boundary.ok) {
        point.setup = search::latest_within_sweep(
            [&](double setup) -> std::optional<double> {
                auto run = capture(setup);
                if (!run.captured) return std::nullopt;
                return run.data_to_q;
            },
            point.boundary.offset, flat, flat_tolerance, {}, point.sweep);
        note(point, "min_dq setup", point.setup);
    }
    if (point.setup.ok) {
        try {
            auto run = capture(point.setup.offset);
            if (run.captured) point.tpcq = run.data_to_q;
            else if (point.error.empty()) point.error = "D-to-Q: no capture at the min_dq setup";
        } catch (const std::exception& error) {
            if (point.error.empty()) point.error = std::string("D-to-Q at the min_dq setup: ") + error.what();
        }
    }

    // D-to-Q pushout setup against the flat value
    auto setup_pushout = pushout_search(
        [&](double setup) {
            auto run = capture(setup);
            run.clock_to_q = run.data_to_q;
            return run;
        },
        flat, window.setup_lo, window.setup_hi);
    point.pushout_setup = setup_pushout.search;
    point.pushout_setup_clock_to_q = setup_pushout.clock_to_q;
    note(point, "pushout setup", point.pushout_setup);

    // Glitch hold from both levels of Q, the later written
    glitch_holds(bench, point, window, flat);

    // Pushout hold: Q held within the wider band of the latch's pushout library
    point.pushout_hold = search::bisect(
        [&](double hold) { return !latch_pushout_disturbed(bench.glitch(pin, edge, slews, hold, flat), vdd); },
        window.hold_lo, window.hold_hi);
    note(point, "pushout hold", point.pushout_hold);

    // D-to-Q of a capture whose data window closes at each hold, reported
    // as missing where that capture fails
    auto implied = [&](const search::Result& hold, std::optional<double>& delay) {
        if (!hold.ok) return;
        try {
            auto run = bench.pulse(pin, edge, slews, hold.offset, flat);
            if (run.captured) delay = run.data_to_q;
        } catch (const std::exception& error) {
            if (point.error.empty()) point.error = std::string("D-to-Q at the hold: ") + error.what();
        }
    };
    implied(point.hold, point.hold_clock_to_q);
    point.hold_clock_to_q_missing = point.hold.ok && !point.hold_clock_to_q;
    implied(point.pushout_hold, point.pushout_hold_clock_to_q);
    return point;
}

}  // namespace

ConstraintPoint characterize_point(FlopBench& bench, const std::string& pin, Edge edge,
                                   const SlewPair& slews) {
    if (bench.cell().latch()) return characterize_latch_point(bench, pin, edge, slews);

    // Reference clock-to-Q
    ConstraintPoint point = reference_point(bench, pin, edge, slews, "tccq");
    if (!point.error.empty()) return point;
    auto window = windows(bench.setup().frame, slews);
    double tccq = point.tccq;

    // Capture boundary seeds the sweep
    point.boundary = search::bisect(
        [&](double setup) { return bench.capture(pin, edge, slews, setup, tccq).captured; },
        window.setup_lo, window.setup_hi);
    note(point, "capture boundary", point.boundary);

    // Least D-to-Q delay
    if (point.boundary.ok) {
        point.setup = search::narrowing_sweep(
            [&](double setup) -> std::optional<double> {
                auto run = bench.capture(pin, edge, slews, setup, tccq);
                if (!run.captured) return std::nullopt;
                return run.data_to_q;
            },
            point.boundary.offset, {}, point.sweep);
        note(point, "min_dq setup", point.setup);
    }
    if (point.setup.ok) {
        try {
            auto run = bench.capture(pin, edge, slews, point.setup.offset, tccq);
            if (run.captured) point.tpcq = run.clock_to_q;
            else if (point.error.empty()) point.error = "tpcq: no capture at the min_dq setup";
        } catch (const std::exception& error) {
            if (point.error.empty()) point.error = std::string("tpcq: ") + error.what();
        }
    }

    // Clock-to-Q pushout setup
    auto setup_pushout = pushout_search(
        [&](double setup) { return bench.capture(pin, edge, slews, setup, tccq); }, tccq,
        window.setup_lo, window.setup_hi);
    point.pushout_setup = setup_pushout.search;
    point.pushout_setup_clock_to_q = setup_pushout.clock_to_q;
    note(point, "pushout setup", point.pushout_setup);

    // Glitch hold from both levels of Q. With Q already at the captured level
    // the slave's charge helps a marginal master, so that search alone can
    // return a hold at which a capture of the other level still fails.
    glitch_holds(bench, point, window, tccq);
    if (point.hold.ok) {
        try {
            // A capture of the opposite level can fail at the glitch hold, because
            // the slave's old charge pulls a marginal master back. That is a
            // finding about the criterion, reported, not an error of the point.
            auto run = bench.pulse(pin, edge, slews, point.hold.offset, tccq);
            if (run.captured) point.hold_clock_to_q = run.clock_to_q;
            else point.hold_clock_to_q_missing = true;
        } catch (const std::exception& error) {
            if (point.error.empty()) point.error = std::string("hold clock-to-Q: ") + error.what();
        }
    }

    // Clock-to-Q pushout hold on the pulse bench, against the pulse's own
    // clock-to-Q with the late edge a settle time and one ramp after the clock
    try {
        double far = bench.setup().frame.settle + bench.setup().frame.ramp(slews.data);
        auto reference = bench.pulse(pin, edge, slews, far, tccq);
        if (reference.captured) point.hold_reference = reference.clock_to_q;
        else if (point.error.empty()) point.error = "hold reference: no capture with the late edge far after the clock";
    } catch (const std::exception& error) {
        if (point.error.empty()) point.error = std::string("hold reference: ") + error.what();
    }
    if (point.hold_reference) {
        auto hold_pushout = pushout_search(
            [&](double hold) { return bench.pulse(pin, edge, slews, hold, tccq); },
            *point.hold_reference, window.hold_lo, window.hold_hi);
        point.pushout_hold = hold_pushout.search;
        point.pushout_hold_clock_to_q = hold_pushout.clock_to_q;
        note(point, "pushout hold", point.pushout_hold);
    } else {
        point.pushout_hold.error = "no hold reference clock-to-Q";
    }
    return point;
}

}  // namespace slipcq::characterize
