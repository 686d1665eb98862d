// ----------------------------------------------------------------------------
// bisect.cpp -- pass/fail boundary bisection
// ----------------------------------------------------------------------------
#include "search/search.h"

#include <cmath>
#include <exception>
#include <sstream>

namespace slipcq::search {

namespace {

Result failed(Result result, const std::string& error) {
    result.ok = false;
    result.error = error;
    return result;
}

}  // namespace

Result bisect(const PassProbe& probe, double lo, double hi, const BisectOptions& options) {
    Result result;
    result.offset = hi;

    // Arguments
    if (!probe)
        return failed(result, "bisect: no probe");
    if (!std::isfinite(lo) || !std::isfinite(hi) || !(lo < hi))
        return failed(result, "bisect: window must satisfy lo < hi with finite ends");
    if (!(options.resolution > 0.0) || !std::isfinite(options.resolution))
        return failed(result, "bisect: resolution must be positive");
    if (options.max_steps < 0 || options.max_widenings < 0)
        return failed(result, "bisect: step and widening limits must not be negative");

    auto run = [&](double offset) {
        ++result.runs;
        return probe(offset);
    };

    try {
        // Both ends
        bool lo_passes = run(lo);
        bool hi_passes = run(hi);
        double window_lo = lo;
        double window_hi = hi;

        // Widening
        while (lo_passes == hi_passes) {
            if (result.widenings == options.max_widenings) {
                result.offset = lo_passes ? lo : hi;
                result.at_window_end = true;
                std::ostringstream text;
                text << "bisect: no pass/fail boundary within " << options.max_widenings
                     << " widenings (" << (lo_passes ? "all pass" : "all fail")
                     << " over " << window_lo << " s to " << window_hi << " s)";
                return failed(result, text.str());
            }
            const double width = hi - lo;
            ++result.widenings;

            // The end that agreed becomes the inner end, so the bracket keeps its width.
            if (lo_passes) {
                hi = lo;
                lo -= width;
                window_lo = lo;
                lo_passes = run(lo);
            } else {
                lo = hi;
                hi += width;
                window_hi = hi;
                hi_passes = run(hi);
            }
        }

        if (lo_passes) {
            result.offset = hi;
            return failed(result, "bisect: passes at the low end and fails at the high end");
        }

        // Halving
        while (hi - lo > options.resolution) {
            if (result.steps == options.max_steps) {
                result.offset = hi;
                std::ostringstream text;
                text << "bisect: bracket still " << (hi - lo) << " s wide after "
                     << options.max_steps << " steps (resolution " << options.resolution
                     << " s)";
                return failed(result, text.str());
            }
            const double middle = lo + 0.5 * (hi - lo);
            if (!(middle > lo && middle < hi)) {
                result.offset = hi;
                return failed(result, "bisect: resolution below the spacing of doubles");
            }
            ++result.steps;
            if (run(middle))
                hi = middle;
            else
                lo = middle;
        }

        result.ok = true;
        result.offset = hi;
        result.at_window_end = hi == window_hi || lo == window_lo;
        return result;
    } catch (const std::exception& error) {
        return failed(result, std::string("bisect: probe failed: ") + error.what());
    } catch (...) {
        return failed(result, "bisect: probe failed with an unknown exception");
    }
}

}  // namespace slipcq::search
