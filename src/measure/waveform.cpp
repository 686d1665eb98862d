// ----------------------------------------------------------------------------
// waveform.cpp -- crossings, delays, slews and glitch height
// ----------------------------------------------------------------------------
#include "measure/waveform.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace slipcq::measure {

const double glitch_fraction = 0.05;

Edge opposite(Edge edge) {
    return edge == Edge::rise ? Edge::fall : Edge::rise;
}

const char* edge_name(Edge edge) {
    return edge == Edge::rise ? "rise" : "fall";
}

void check_waveform(const Waveform& wave) {
    if (wave.time.empty())
        throw std::invalid_argument("waveform has no samples");
    if (wave.time.size() != wave.value.size())
        throw std::invalid_argument("waveform has " + std::to_string(wave.time.size()) +
                                    " times but " + std::to_string(wave.value.size()) +
                                    " values");
    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        if (!std::isfinite(wave.time[i]) || !std::isfinite(wave.value[i]))
            throw std::invalid_argument("waveform sample " + std::to_string(i) +
                                        " is not a finite number");
        if (i > 0 && !(wave.time[i] > wave.time[i - 1]))
            throw std::invalid_argument("waveform time does not increase at sample " +
                                        std::to_string(i));
    }
}

namespace {

// Every crossing of level in the given direction, in time order. A sample
// exactly at level counts once, when it is reached from the far side.
std::vector<double> crossings(const Waveform& wave, double level, Edge edge) {
    std::vector<double> found;
    const auto& t = wave.time;
    const auto& v = wave.value;

    // Signed distance from level, positive once the edge has passed it
    auto past = [&](std::size_t i) { return edge == Edge::rise ? v[i] - level : level - v[i]; };

    for (std::size_t i = 1; i < t.size(); ++i) {
        const double before = past(i - 1);
        const double after = past(i);
        if (!(before < 0.0 && after >= 0.0))
            continue;
        if (after == 0.0) {
            found.push_back(t[i]);
            continue;
        }
        const double share = -before / (after - before);
        found.push_back(t[i - 1] + share * (t[i] - t[i - 1]));
    }
    return found;
}

// Value at time t, linear between samples; t must lie inside the waveform
double interpolated(const Waveform& wave, double t) {
    const auto upper = std::lower_bound(wave.time.begin(), wave.time.end(), t);
    const std::size_t i = upper - wave.time.begin();
    if (wave.time[i] == t)
        return wave.value[i];
    const double t0 = wave.time[i - 1], t1 = wave.time[i];
    const double v0 = wave.value[i - 1], v1 = wave.value[i];
    return v0 + (t - t0) / (t1 - t0) * (v1 - v0);
}

}  // namespace

std::optional<double> crossing(const Waveform& wave, double level, Edge edge, double t_from) {
    check_waveform(wave);
    for (double t : crossings(wave, level, edge))
        if (t >= t_from)
            return t;
    return std::nullopt;
}

std::optional<double> transition(const Waveform& wave, double vdd, double lower, double upper,
                                 Edge edge, double t_from, double derate) {
    check_waveform(wave);
    if (!(vdd > 0.0))
        throw std::invalid_argument("transition: vdd must be positive");
    if (!(lower >= 0.0 && lower < upper && upper <= 1.0))
        throw std::invalid_argument("transition: thresholds must satisfy 0 <= lower < upper <= 1");
    if (!(derate > 0.0))
        throw std::invalid_argument("transition: derate must be positive");

    const double first_level = (edge == Edge::rise ? lower : upper) * vdd;
    const double second_level = (edge == Edge::rise ? upper : lower) * vdd;

    const auto start = crossing(wave, first_level, edge, t_from);
    if (!start)
        return std::nullopt;
    const auto end = crossing(wave, second_level, edge, *start);
    if (!end)
        return std::nullopt;

    // A runt that turned back before the second threshold is not part of the
    // edge, so the start is taken from the last first-threshold crossing.
    double begin = *start;
    for (double t : crossings(wave, first_level, edge))
        if (t > begin && t <= *end)
            begin = t;

    return (*end - begin) / derate;
}

double glitch_height(const Waveform& wave, double rail, double t_from, double t_to) {
    check_waveform(wave);
    if (!(t_from <= t_to))
        throw std::invalid_argument("glitch window starts after it ends");
    if (t_from < wave.time.front() || t_to > wave.time.back()) {
        std::ostringstream text;
        text << "glitch window " << t_from << " s to " << t_to
             << " s is not covered by the waveform (" << wave.time.front() << " s to "
             << wave.time.back() << " s)";
        throw std::invalid_argument(text.str());
    }

    double height = std::max(std::fabs(interpolated(wave, t_from) - rail),
                             std::fabs(interpolated(wave, t_to) - rail));
    for (std::size_t i = 0; i < wave.time.size(); ++i)
        if (wave.time[i] >= t_from && wave.time[i] <= t_to)
            height = std::max(height, std::fabs(wave.value[i] - rail));
    return height;
}

bool glitch_disturbed(const Waveform& wave, double rail, double vdd, double t_from,
                      double t_to) {
    if (!(vdd > 0.0))
        throw std::invalid_argument("glitch check: vdd must be positive");
    return glitch_height(wave, rail, t_from, t_to) >= glitch_fraction * vdd;
}

double value_at(const Waveform& wave, double time) {
    check_waveform(wave);
    if (time < wave.time.front() || time > wave.time.back())
        throw std::invalid_argument("time outside the waveform");
    return interpolated(wave, time);
}

bool settled_glitch_disturbed(const Waveform& wave, double rail, double vdd, double t_from,
                              double t_to) {
    return settled_glitch_disturbed(wave, rail, vdd, t_from, t_to, t_to);
}

bool settled_glitch_disturbed(const Waveform& wave, double rail, double vdd, double t_from,
                              double t_to, double enter_by) {
    if (!(vdd > 0.0))
        throw std::invalid_argument("glitch check: vdd must be positive");
    check_waveform(wave);
    if (!(t_from <= t_to) || t_from < wave.time.front() || t_to > wave.time.back())
        throw std::invalid_argument("settled glitch window is reversed or not covered by the waveform");
    double limit = glitch_fraction * vdd;

    // First sample inside the band around the captured rail
    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        if (wave.time[i] < t_from || wave.time[i] > std::min(t_to, enter_by)) continue;
        if (std::fabs(wave.value[i] - rail) < limit)
            return glitch_height(wave, rail, wave.time[i], t_to) >= limit;
    }
    return true;
}

namespace {

bool parse_number(const std::string& field, double& number) {
    const auto first = field.find_first_not_of(" \t");
    if (first == std::string::npos)
        return false;
    const auto last = field.find_last_not_of(" \t");
    const std::string text = field.substr(first, last - first + 1);

    const char* begin = text.c_str();
    char* stop = nullptr;
    errno = 0;
    number = std::strtod(begin, &stop);
    return stop == begin + text.size() && errno != ERANGE && std::isfinite(number);
}

bool parse_row(const std::string& line, double& time, double& value) {
    std::vector<std::string> fields;
    if (line.find(',') != std::string::npos) {
        std::size_t from = 0;
        for (;;) {
            const auto comma = line.find(',', from);
            fields.push_back(line.substr(from, comma - from));
            if (comma == std::string::npos)
                break;
            from = comma + 1;
        }
    } else {
        std::istringstream words(line);
        std::string word;
        while (words >> word)
            fields.push_back(word);
    }
    return fields.size() == 2 && parse_number(fields[0], time) && parse_number(fields[1], value);
}

}  // namespace

Waveform read_csv(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open waveform file");

    Waveform wave;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        const auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '#')
            continue;

        const std::string where = path + ":" + std::to_string(number) + ": ";
        double time = 0.0, value = 0.0;
        if (!parse_row(line, time, value))
            throw std::runtime_error(where + "expected two numbers, got '" + line + "'");
        if (!wave.time.empty() && !(time > wave.time.back()))
            throw std::runtime_error(where + "time does not increase");
        wave.time.push_back(time);
        wave.value.push_back(value);
    }
    if (file.bad())
        throw std::runtime_error(path + ": read error after line " + std::to_string(number));
    if (wave.time.empty())
        throw std::runtime_error(path + ": no samples");
    return wave;
}

}  // namespace slipcq::measure
