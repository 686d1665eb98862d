// ----------------------------------------------------------------------------
// curve.cpp -- setup sweep and glitch waveforms for plots
// ----------------------------------------------------------------------------
#include "characterize/curve.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>

namespace slipcq::characterize {

namespace {

std::string fixed(double value, int digits) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::string picoseconds(double seconds) { return fixed(seconds * 1e12, 4); }

void write_text(const std::filesystem::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    out.close();
    if (!out) throw std::runtime_error(path.string() + ": cannot write");
}

}  // namespace

const int curve_limit = 1000;

// ----------------------------------------------------------------------------
// Setup sweep
// ----------------------------------------------------------------------------

std::vector<double> curve_offsets(const CurveRequest& request) {
    if (request.count < 2 || request.count > curve_limit)
        throw std::invalid_argument("curve: count must lie between 2 and " + std::to_string(curve_limit));
    if (!std::isfinite(request.from) || !std::isfinite(request.to) || !(request.from < request.to))
        throw std::invalid_argument("curve: the first offset must lie below the last");
    std::vector<double> offsets;
    double step = (request.to - request.from) / (request.count - 1);
    for (int i = 0; i < request.count; ++i)
        offsets.push_back(i + 1 == request.count ? request.to : request.from + i * step);
    return offsets;
}

std::vector<CurveSample> setup_curve(FlopBench& bench, const CurveRequest& request, double tccq) {
    std::vector<CurveSample> samples;
    for (double setup : curve_offsets(request))
        samples.push_back({setup, bench.capture(request.pin, request.edge, request.slews, setup, tccq)});
    return samples;
}

std::string curve_csv(const std::vector<CurveSample>& samples) {
    std::string text = "setup_ps,captured,clock_to_q_ps,data_to_q_ps\n";
    for (const auto& sample : samples) {
        text += picoseconds(sample.setup) + ",";
        if (sample.run.captured)
            text += "1," + picoseconds(sample.run.clock_to_q) + "," + picoseconds(sample.run.data_to_q) + "\n";
        else
            text += "0,none,none\n";
    }
    return text;
}

// ----------------------------------------------------------------------------
// Glitch waveforms
// ----------------------------------------------------------------------------

double source_at(const spice::Points& points, double time) {
    if (points.empty()) throw std::invalid_argument("source with no points");
    if (time <= points.front().first) return points.front().second;
    for (size_t i = 1; i < points.size(); ++i) {
        const auto& [t0, v0] = points[i - 1];
        const auto& [t1, v1] = points[i];
        if (time > t1) continue;
        if (t1 <= t0) return v1;
        return v0 + (v1 - v0) * (time - t0) / (t1 - t0);
    }
    return points.back().second;
}

std::string trace_csv(const BenchTrace& trace) {
    measure::check_waveform(trace.q);
    std::string text = "time_ps,clock_v,data_v,q_v\n";
    for (size_t i = 0; i < trace.q.time.size(); ++i) {
        double time = trace.q.time[i];
        text += picoseconds(time - trace.stimulus.test_edge) + "," +
                fixed(source_at(trace.stimulus.clock, time), 6) + "," +
                fixed(source_at(trace.stimulus.data, time), 6) + "," + fixed(trace.q.value[i], 6) + "\n";
    }
    return text;
}

void write_glitch_waves(FlopBench& bench, const CurveRequest& request, double hold, double tccq,
                        const std::filesystem::path& folder) {
    const auto& pin = request.pin;
    Edge edge = request.edge;
    const auto& slews = request.slews;
    double vdd = bench.setup().frame.vdd;

    auto held = bench.glitch_trace(pin, edge, slews, hold, tccq);
    auto other = bench.glitch_from_other_trace(pin, edge, slews, hold, tccq);

    std::filesystem::create_directories(folder);
    write_text(folder / "held.csv", trace_csv(held));
    write_text(folder / "other.csv", trace_csv(other));

    // Rail each bench's Q must stay near, and the time by which the other
    // level must be inside the band
    double held_rail = edge == Edge::fall ? vdd : 0.0;
    double other_rail = edge == Edge::rise ? 0.0 : vdd;
    double enter_by = other.q.time.back() - tccq - other.stimulus.test_edge;
    double band = measure::glitch_fraction * vdd;
    std::string text = "bench,hold_ps,disturbed,rail_v,band_v,enter_by_ps,excursion_v\n";
    text += "held," + picoseconds(hold) + "," + (held.glitch.disturbed ? "1" : "0") + "," +
            fixed(held_rail, 6) + "," + fixed(band, 6) + ",-," + fixed(held.glitch.height, 6) + "\n";
    text += "other," + picoseconds(hold) + "," + (other.glitch.disturbed ? "1" : "0") + "," +
            fixed(other_rail, 6) + "," + fixed(band, 6) + "," + picoseconds(enter_by) + ",-\n";
    write_text(folder / "glitch.csv", text);
}

// ----------------------------------------------------------------------------
// Command
// ----------------------------------------------------------------------------

int curve_command(const WorkerSetup& setup, const CurveRequest& request, std::ostream& out) {
    curve_offsets(request);
    if (request.hold && request.waves.empty())
        throw std::invalid_argument("curve: a hold offset needs a folder for the waveforms");

    // Paths are fixed before the session moves into its run folder
    ReturnToFolder back;
    auto waves = request.waves.empty() ? request.waves : std::filesystem::absolute(request.waves);

    LocalSession local(setup, setup.run_root / "curve");
    FlopBench bench(local.session(), setup.cell, setup.bench);
    double tccq = bench.tccq(request.pin, request.edge, request.slews);
    auto samples = setup_curve(bench, request, tccq);
    if (request.hold) write_glitch_waves(bench, request, *request.hold, tccq, waves);
    out << curve_csv(samples) << std::flush;
    return out ? 0 : 1;
}

}  // namespace slipcq::characterize
