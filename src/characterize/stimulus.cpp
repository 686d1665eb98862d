// ----------------------------------------------------------------------------
// stimulus.cpp -- bench timelines and their checks
// ----------------------------------------------------------------------------
#include "characterize/stimulus.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace slipcq::characterize {

namespace {

std::string picoseconds(double seconds) {
    std::ostringstream text;
    text.precision(6);
    text << seconds * 1e12 << " ps";
    return text.str();
}

// Data source points from 'initial', each edge a straight ramp about its
// 50 % time, shifted by 'shift'
spice::Points data_points(const Frame& frame, bool initial, std::vector<DataEdge> edges, double shift) {
    double high = frame.vdd;
    double level = initial ? high : 0.0;
    spice::Points points = {{0.0, level}};
    std::sort(edges.begin(), edges.end(), [](const DataEdge& a, const DataEdge& b) { return a.time < b.time; });
    for (const auto& edge : edges) {
        double ramp = frame.ramp(edge.slew);
        double target = edge.edge == Edge::rise ? high : 0.0;
        if (target == level)
            throw BenchError("data edge " + std::string(measure::edge_name(edge.edge)) +
                             " does not change the level");
        points.emplace_back(shift + edge.time - ramp / 2, level);
        points.emplace_back(shift + edge.time + ramp / 2, target);
        level = target;
    }
    return points;
}

}  // namespace

Stimulus build_stimulus(const Frame& frame, double clock_slew, bool initial,
                        const std::vector<DataEdge>& edges, double observe) {
    if (clock_slew <= 0 || frame.fast_slew <= 0 || frame.vdd <= 0)
        throw BenchError("bench needs positive slews and supply");
    double fast = frame.ramp(frame.fast_slew);
    double clock_ramp = frame.ramp(clock_slew);

    // Clock relative to the test edge at 0
    double test_start = -clock_ramp / 2;
    double fall_end = test_start - frame.settle;
    double fall_start = fall_end - fast;
    double prep_end = fall_start - frame.high_time;

    double first_data = 0, last_data = 0;
    bool any = false;
    for (const auto& edge : edges) {
        double start = edge.time - frame.ramp(edge.slew) / 2;
        first_data = any ? std::min(first_data, start) : start;
        last_data = any ? std::max(last_data, edge.time) : edge.time;
        any = true;
    }
    if (any) prep_end = std::min(prep_end, first_data - frame.settle);
    double prep_start = prep_end - fast;

    // Shift so that the first ramp starts after the quiet lead
    double shift = frame.lead - prep_start;
    Stimulus stimulus;
    stimulus.test_edge = shift;
    stimulus.test_start = shift + test_start;

    double high = frame.vdd;
    stimulus.clock = {
        {0.0, 0.0},
        {shift + prep_start, 0.0},
        {shift + prep_end, high},
        {shift + fall_start, high},
        {shift + fall_end, 0.0},
        {shift + test_start, 0.0},
        {shift + clock_ramp / 2, high},
    };

    stimulus.data = data_points(frame, initial, edges, shift);

    // Observation runs from the later 50 % point of the test and data edges
    double latest = std::max(0.0, any ? last_data : 0.0);
    stimulus.stop = shift + latest + observe;
    return stimulus;
}

Stimulus build_latch_stimulus(const Frame& frame, double gate_slew, bool initial,
                              const std::vector<DataEdge>& edges, double observe) {
    if (gate_slew <= 0 || frame.fast_slew <= 0 || frame.vdd <= 0)
        throw BenchError("bench needs positive slews and supply");
    double fast = frame.ramp(frame.fast_slew);
    double gate_ramp = frame.ramp(gate_slew);

    // Enable relative to the test edge at 0
    double test_start = -gate_ramp / 2;
    double open_end = test_start - frame.settle;
    double last_data = 0;
    for (const auto& edge : edges) {
        open_end = std::min(open_end, edge.time - frame.ramp(edge.slew) / 2 - frame.settle);
        last_data = std::max(last_data, edge.time);
    }
    double open_start = open_end - fast;

    double shift = frame.lead - open_start;
    Stimulus stimulus;
    stimulus.test_edge = shift;
    stimulus.test_start = shift + test_start;
    double high = frame.vdd;
    stimulus.clock = {
        {0.0, 0.0},
        {shift + open_start, 0.0},
        {shift + open_end, high},
        {shift + test_start, high},
        {shift + gate_ramp / 2, 0.0},
    };
    stimulus.data = data_points(frame, initial, edges, shift);
    stimulus.stop = shift + last_data + observe;
    return stimulus;
}

Stimulus pulse_stimulus(const Frame& frame, double data_slew, double clock_slew, Edge late_edge,
                        double hold, double observe, bool latch) {
    // At the bracket's far end the late edge comes first, and the pulse
    // still has to be valid (one that cannot capture)
    bool initial = late_edge == Edge::rise;
    double early = frame.settle + frame.ramp(data_slew);
    double arrival = std::min(0.0, hold) - early;
    std::vector<DataEdge> edges = {{arrival, measure::opposite(late_edge), data_slew},
                                   {hold, late_edge, data_slew}};
    return latch ? build_latch_stimulus(frame, clock_slew, initial, edges, observe)
                 : build_stimulus(frame, clock_slew, initial, edges, observe);
}

double first_data_start(const Stimulus& stimulus) {
    if (stimulus.data.size() < 2) throw BenchError("run has no data edge");
    return stimulus.data[1].first;
}

namespace {

void increasing(const spice::Points& points, const char* name) {
    if (points.empty() || points.front().first != 0.0)
        throw BenchError(std::string(name) + " source must start at time 0");
    for (size_t i = 1; i < points.size(); ++i)
        if (!(points[i].first > points[i - 1].first))
            throw BenchError(std::string(name) + " source times are not increasing at point " +
                             std::to_string(i) + " (" + picoseconds(points[i].first) + ")");
}

}  // namespace

void check_latch_stimulus(const Frame& frame, const Stimulus& stimulus) {
    increasing(stimulus.clock, "enable");
    increasing(stimulus.data, "data");

    // Closed at the start, open and settled before the test ramp
    double tolerance = 1e-15;
    const auto& gate = stimulus.clock;
    if (gate.size() != 5 || std::fabs(gate[0].second) > 1e-9 || std::fabs(gate[2].second - frame.vdd) > 1e-9 ||
        std::fabs(gate[3].second - frame.vdd) > 1e-9 || std::fabs(gate[4].second) > 1e-9)
        throw BenchError("enable does not open once from low and close at the test edge");
    double open_end = gate[2].first;
    if (stimulus.test_start - open_end < frame.settle - tolerance)
        throw BenchError("enable opens " + picoseconds(stimulus.test_start - open_end) +
                         " before the test ramp, less than " + picoseconds(frame.settle));
    if (stimulus.data.size() > 1 && first_data_start(stimulus) - open_end < frame.settle - tolerance)
        throw BenchError("enable opens " + picoseconds(first_data_start(stimulus) - open_end) +
                         " before the first data edge, less than " + picoseconds(frame.settle));
    if (stimulus.stop <= stimulus.test_edge) throw BenchError("run stops before the test edge");
}

void check_stimulus(const Frame& frame, const Stimulus& stimulus) {
    increasing(stimulus.clock, "clock");
    increasing(stimulus.data, "data");

    // Both rails before the test ramp, and a quiet low phase
    double tolerance = 1e-15;
    bool high = false, low_after_high = false;
    double fall_end = -1;
    for (const auto& [time, value] : stimulus.clock) {
        if (time > stimulus.test_start + tolerance) break;
        if (std::fabs(value - frame.vdd) < 1e-9) high = true;
        if (high && std::fabs(value) < 1e-9 && !low_after_high) {
            low_after_high = true;
            fall_end = time;
        }
    }
    if (!high || !low_after_high)
        throw BenchError("clock does not reach both rails before the test edge");
    if (stimulus.test_start - fall_end < frame.settle - tolerance)
        throw BenchError("clock fall ends " + picoseconds(stimulus.test_start - fall_end) +
                         " before the test ramp, less than " + picoseconds(frame.settle));

    // Preparatory pulse wide enough to store the old value
    double prep_end = stimulus.clock.at(2).first;
    double high_phase = stimulus.clock.at(3).first - prep_end;
    if (high_phase < frame.high_time - tolerance)
        throw BenchError("preparatory clock pulse is high for " + picoseconds(high_phase) +
                         ", less than " + picoseconds(frame.high_time));

    // Preparatory edge ahead of every data edge
    if (stimulus.data.size() > 1) {
        double first_data = stimulus.data.at(1).first;
        if (first_data - prep_end < frame.settle - tolerance)
            throw BenchError("preparatory edge ends " + picoseconds(first_data - prep_end) +
                             " before the first data edge, less than " + picoseconds(frame.settle));
    }
    if (stimulus.stop <= stimulus.test_edge)
        throw BenchError("run stops before the test edge");
}

}  // namespace slipcq::characterize
