// ----------------------------------------------------------------------------
// waveform.h -- crossings, delays, slews and glitch height
// ----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace slipcq::measure {

enum class Edge { rise, fall };

Edge opposite(Edge edge);
const char* edge_name(Edge edge);

// Sampled waveform, time in seconds, value in volts
struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// Throws std::invalid_argument on empty, unequal or non-increasing samples
void check_waveform(const Waveform& wave);

// First crossing of level in the given direction at or after t_from,
// linearly interpolated between samples
std::optional<double> crossing(const Waveform& wave, double level, Edge edge,
                               double t_from = -1.0);

// Time between the lower and upper slew thresholds (fractions of vdd) of the
// first full edge after t_from, divided by the slew derate
std::optional<double> transition(const Waveform& wave, double vdd, double lower,
                                 double upper, Edge edge, double t_from,
                                 double derate = 1.0);

// Value at a time inside the waveform, linearly interpolated; throws outside
double value_at(const Waveform& wave, double time);

// Largest excursion from rail over [t_from, t_to], in volts
double glitch_height(const Waveform& wave, double rail, double t_from, double t_to);

// Share of vdd that a glitch must stay below to leave Q undisturbed
extern const double glitch_fraction;

// True when the largest excursion from rail reaches glitch_fraction * vdd
bool glitch_disturbed(const Waveform& wave, double rail, double vdd, double t_from,
                      double t_to);

// Same threshold for an output that starts at the other rail: disturbed
// unless it enters the band around rail within the window and stays there
bool settled_glitch_disturbed(const Waveform& wave, double rail, double vdd, double t_from,
                              double t_to);

// The same, where Q must also be inside the band by 'enter_by'
bool settled_glitch_disturbed(const Waveform& wave, double rail, double vdd, double t_from,
                              double t_to, double enter_by);

// Two-column CSV (time in s, value in V), '#' comments allowed.
// Throws std::runtime_error naming file and line on a garbled line.
Waveform read_csv(const std::string& path);

}  // namespace slipcq::measure
