// ----------------------------------------------------------------------------
// curve.h -- setup sweep and glitch waveforms for plots
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include "characterize/flop.h"
#include "characterize/jobs.h"

namespace slipcq::characterize {

// Most offsets one sweep may run
extern const int curve_limit;

struct CurveRequest {
    std::string pin = "D";
    Edge edge = Edge::rise;            // data edge, and the late edge of the hold benches
    SlewPair slews;                    // s
    double from = 0;                   // s, first setup offset
    double to = 0;                     // s, last setup offset
    int count = 0;                     // offsets from 'from' to 'to', both included
    std::optional<double> hold;        // s, offset of the glitch waveforms
    std::filesystem::path waves;       // folder for the waveform files
};

struct CurveSample {
    double setup = 0;                  // s
    CaptureRun run;
};

// Evenly spaced offsets of a request; throws on a count outside 2 to
// curve_limit or an empty range
std::vector<double> curve_offsets(const CurveRequest& request);

// Capture bench at every offset, stop times set by 'tccq' as in the searches
std::vector<CurveSample> setup_curve(FlopBench& bench, const CurveRequest& request, double tccq);

// setup_ps,captured,clock_to_q_ps,data_to_q_ps, with 'none' where Q did not capture
std::string curve_csv(const std::vector<CurveSample>& samples);

// Piecewise-linear source value at a time, held beyond its ends
double source_at(const spice::Points& points, double time);

// time_ps,clock_v,data_v,q_v of one run, time from the clock's test edge
std::string trace_csv(const BenchTrace& trace);

// Both glitch benches at 'hold': held.csv, other.csv and glitch.csv (verdicts)
// in 'folder'
void write_glitch_waves(FlopBench& bench, const CurveRequest& request, double hold, double tccq,
                        const std::filesystem::path& folder);

// The whole command on a session of this process: the CSV goes to 'out'
int curve_command(const WorkerSetup& setup, const CurveRequest& request, std::ostream& out);

}  // namespace slipcq::characterize
