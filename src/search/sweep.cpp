// ----------------------------------------------------------------------------
// sweep.cpp -- narrowing sweep for the least value
// ----------------------------------------------------------------------------
#include "search/search.h"

#include <cmath>
#include <exception>
#include <sstream>
#include <stdexcept>

namespace slipcq::search {

namespace {

constexpr double same_offset = 1e-16;  // seconds

struct Point {
    double offset;
    std::optional<double> value;
};

Result failed(Result result, const std::string& error) {
    result.ok = false;
    result.error = error;
    return result;
}

// Vertex of the parabola through three points, or the middle point where the
// three are collinear or the curvature is not positive
double vertex(const Point& left, const Point& middle, const Point& right) {
    const double x0 = left.offset, x1 = middle.offset, x2 = right.offset;
    const double y0 = *left.value, y1 = *middle.value, y2 = *right.value;

    const double slope_left = (y1 - y0) / (x1 - x0);
    const double slope_right = (y2 - y1) / (x2 - x1);
    const double curvature = (slope_right - slope_left) / (x2 - x0);
    if (!(curvature > 0.0) || !std::isfinite(curvature))
        return x1;

    // y = y1 + s (x - x1) + c (x - x1)^2 with s the central slope
    const double slope = slope_left + curvature * (x1 - x0);
    double x = x1 - slope / (2.0 * curvature);
    if (!std::isfinite(x))
        return x1;
    if (x < x0) x = x0;
    if (x > x2) x = x2;
    return x;
}

// Text of the first bad sweep option, empty where all are good
std::string options_error(const SweepOptions& options, const std::string& search) {
    if (!(options.span > 0.0) || !std::isfinite(options.span))
        return search + ": span must be positive";
    if (!(options.stop_span > 0.0) || !std::isfinite(options.stop_span))
        return search + ": stop span must be positive";
    if (options.points < 3)
        return search + ": at least 3 points per round are needed";
    if (options.max_rounds < 1 || options.max_moves < 0)
        return search + ": need max_rounds of 1 or more and max_moves of 0 or more";
    return "";
}

// Probe with a cache of earlier offsets, each sample tagged with its round
class Sampler {
public:
    Sampler(const ValueProbe& probe, Result& result, std::vector<SweepSample>& samples)
        : probe_(probe), result_(result), samples_(samples) {}

    const SweepSample* known(double offset) const {
        for (const SweepSample& sample : samples_)
            if (std::fabs(sample.offset - offset) <= same_offset)
                return &sample;
        return nullptr;
    }

    std::optional<double> operator()(double offset) {
        if (const SweepSample* sample = known(offset))
            return sample->value;
        ++result_.runs;
        std::optional<double> value = probe_(offset);
        if (value && (std::isnan(*value) || (std::isinf(*value) && *value < 0.0))) {
            std::ostringstream text;
            text << "probe returned " << *value << " at " << offset << " s";
            throw std::runtime_error(text.str());
        }
        samples_.push_back({offset, value, result_.rounds});
        return value;
    }

private:
    const ValueProbe& probe_;
    Result& result_;
    std::vector<SweepSample>& samples_;
};

}  // namespace

Result narrowing_sweep(const ValueProbe& probe, double start, const SweepOptions& options,
                       std::vector<SweepSample>& samples) {
    Result result;
    result.offset = start;
    samples.clear();

    // Arguments
    if (!probe)
        return failed(result, "sweep: no probe");
    if (!std::isfinite(start))
        return failed(result, "sweep: start must be finite");
    if (auto error = options_error(options, "sweep"); !error.empty())
        return failed(result, error);

    Sampler value_at(probe, result, samples);
    auto known = [&](double offset) { return value_at.known(offset); };

    double low = start;
    double span = options.span;
    const int last = options.points - 1;

    try {
        for (;;) {
            if (result.rounds == options.max_rounds) {
                std::ostringstream text;
                text << "sweep: no result within " << options.max_rounds << " rounds (span "
                     << span << " s)";
                return failed(result, text.str());
            }
            ++result.rounds;

            // One round
            std::vector<Point> points;
            points.reserve(options.points);
            for (int k = 0; k <= last; ++k) {
                const double offset = low + k * span / last;
                points.push_back({offset, value_at(offset)});
            }

            // Least value, earliest offset on a tie
            int least = -1;
            for (int k = 0; k <= last; ++k) {
                if (!points[k].value || std::isinf(*points[k].value))
                    continue;
                if (least < 0 || *points[k].value < *points[least].value)
                    least = k;
            }
            if (least < 0) {
                std::ostringstream text;
                text << "sweep: no finite value in round " << result.rounds << " ("
                     << low << " s to " << low + span << " s)";
                return failed(result, text.str());
            }
            result.offset = points[least].offset;

            // Outer neighbour of an end point
            // A span that has just been moved shares its end with the span
            // before, whose next point is already known. Where that point is no
            // lower, the least point is a true minimum and is kept, because a move
            // back would only sweep the earlier span again.
            const bool at_end = least == 0 || least == last;
            std::optional<Point> outer;
            if (at_end) {
                const double step = span / last;
                const double beyond = least == 0 ? points[0].offset - step
                                                 : points[last].offset + step;
                const SweepSample* sample = known(beyond);
                if (sample && (!sample->value || std::isinf(*sample->value) ||
                               *sample->value >= *points[least].value))
                    outer = Point{beyond, sample->value};
            }

            // Span move
            if (at_end && !outer) {
                if (result.moves == options.max_moves) {
                    result.at_window_end = true;
                    std::ostringstream text;
                    text << "sweep: least value still at the "
                         << (least == 0 ? "low" : "high") << " end (" << result.offset
                         << " s) after " << options.max_moves << " moves";
                    return failed(result, text.str());
                }
                ++result.moves;
                low += least == 0 ? -span : span;
                continue;
            }

            // Final round
            const Point left = least == 0 ? *outer : points[least - 1];
            const Point right = least == last ? *outer : points[least + 1];
            if (span <= options.stop_span) {
                const bool both_finite = left.value && right.value &&
                                         std::isfinite(*left.value) &&
                                         std::isfinite(*right.value);
                result.offset = both_finite ? vertex(left, points[least], right)
                                            : points[least].offset;
                result.ok = true;
                return result;
            }

            // Narrowing
            low = left.offset;
            span = right.offset - left.offset;
        }
    } catch (const std::exception& error) {
        return failed(result, std::string("sweep: probe failed: ") + error.what());
    } catch (...) {
        return failed(result, "sweep: probe failed with an unknown exception");
    }
}

Result latest_within_sweep(const ValueProbe& probe, double start, double target, double tolerance,
                           const SweepOptions& options, std::vector<SweepSample>& samples) {
    Result result;
    result.offset = start;
    samples.clear();

    // Arguments
    if (!probe)
        return failed(result, "plateau sweep: no probe");
    if (!std::isfinite(start) || !std::isfinite(target))
        return failed(result, "plateau sweep: start and target must be finite");
    if (!(tolerance >= 0.0) || !std::isfinite(tolerance))
        return failed(result, "plateau sweep: tolerance must not be negative");
    if (auto error = options_error(options, "plateau sweep"); !error.empty())
        return failed(result, error);

    Sampler value_at(probe, result, samples);
    auto known = [&](double offset) { return value_at.known(offset); };
    auto within = [&](const std::optional<double>& value) {
        return value && std::isfinite(*value) && *value - target <= tolerance;
    };

    double low = start;
    double span = options.span;
    const int last = options.points - 1;

    try {
        for (;;) {
            if (result.rounds == options.max_rounds) {
                std::ostringstream text;
                text << "plateau sweep: no result within " << options.max_rounds << " rounds (span " << span
                     << " s)";
                return failed(result, text.str());
            }
            ++result.rounds;

            // One round, and its least offset within the tolerance
            const double step = span / last;
            int first = -1;
            for (int k = 0; k <= last; ++k)
                if (within(value_at(low + k * step)) && first < 0)
                    first = k;
            if (first >= 0)
                result.offset = low + first * step;

            // Span move: up where the plateau was not reached, down where
            // it may begin below the span
            bool down = false;
            if (first == 0) {
                const SweepSample* below = known(low - step);
                down = !below || within(below->value);
            }
            if (first < 0 || down) {
                if (result.moves == options.max_moves) {
                    result.at_window_end = true;
                    std::ostringstream text;
                    text << "plateau sweep: " << (first < 0 ? "no value within the tolerance up to "
                                                            : "values within the tolerance down to ")
                         << (first < 0 ? low + span : low) << " s after " << options.max_moves << " moves";
                    return failed(result, text.str());
                }
                ++result.moves;
                low += first < 0 ? span : -span;
                continue;
            }

            // Final round
            if (span <= options.stop_span) {
                result.ok = true;
                return result;
            }

            // Narrowing
            low = result.offset - step;
            span = 2 * step;
        }
    } catch (const std::exception& error) {
        return failed(result, std::string("plateau sweep: probe failed: ") + error.what());
    } catch (...) {
        return failed(result, "plateau sweep: probe failed with an unknown exception");
    }
}

Result narrowing_sweep(const ValueProbe& probe, double start, const SweepOptions& options) {
    std::vector<SweepSample> samples;
    return narrowing_sweep(probe, start, options, samples);
}

}  // namespace slipcq::search
