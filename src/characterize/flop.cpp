// ----------------------------------------------------------------------------
// flop.cpp -- flip-flop benches on one ngspice session
// ----------------------------------------------------------------------------
#include "characterize/flop.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace slipcq::characterize {

namespace {

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string node(const std::string& pin) { return lower(pin); }
std::string source(const std::string& pin) { return "v" + lower(pin); }
std::string load(const std::string& pin) { return "c" + lower(pin); }

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string replace_all(std::string text, const std::string& key, const std::string& value) {
    for (size_t at = text.find(key); at != std::string::npos; at = text.find(key, at + value.size()))
        text.replace(at, key.size(), value);
    return text;
}

spice::Points constant(double level) { return {{0.0, level}, {1e-9, level}}; }

// Outputs must sit on their rail when the test ramp starts
const double settled_share = 1e-3;

void check_settled(const measure::Waveform& wave, double rail, double vdd, double at,
                   const std::string& output) {
    auto value = measure::value_at(wave, at);
    if (std::fabs(value - rail) > settled_share * vdd)
        throw spice::SimulationError(output + " is at " + std::to_string(value) +
                                     " V when the test ramp starts, not settled on its rail");
}

// Time for a loaded output to settle, per farad of load (about three 20-80 %
// transitions of these output stages)
const double output_settle = 1.2e4;

}  // namespace

const double captured_fraction = 0.05;

void check_side_levels(const ConstraintState& state, const std::map<std::string, measure::Waveform>& nodes,
                       double vdd, double from) {
    for (const auto& [name, level] : state.side) {
        auto found = nodes.find(name);
        if (found == nodes.end()) throw spice::SimulationError(state.label + ": side pin " + name + " was not saved");
        const auto& wave = found->second;
        if (wave.time.empty()) throw spice::SimulationError(state.label + ": side pin " + name + " has no samples");

        // Every sample from 'from' on, and the level at 'from' itself
        double worst = measure::value_at(wave, std::max(from, wave.time.front()));
        for (size_t i = 0; i < wave.time.size(); ++i)
            if (wave.time[i] >= from && std::fabs(wave.value[i] - (level ? vdd : 0.0)) > std::fabs(worst - (level ? vdd : 0.0)))
                worst = wave.value[i];
        if (std::fabs(worst - (level ? vdd : 0.0)) > settled_share * vdd)
            throw spice::SimulationError(state.label + ": side pin " + name + " reaches " + std::to_string(worst) +
                                         " V, not at the state's level " + std::to_string(level));
    }
}

bool held_new_level(const measure::Waveform& q, Edge edge, double vdd) {
    if (q.value.empty()) throw std::invalid_argument("capture check on a waveform with no samples");
    double rail = edge == Edge::rise ? vdd : 0.0;
    return std::fabs(q.value.back() - rail) <= captured_fraction * vdd;
}

// ----------------------------------------------------------------------------
// Deck templates
// ----------------------------------------------------------------------------

std::vector<std::string> instantiate(const std::string& template_path, const CellDescription& cell,
                                     const BenchSetup& setup, const std::vector<std::string>& saves) {
    std::ifstream in(template_path);
    if (!in) throw std::runtime_error(template_path + ": cannot open deck template");
    std::stringstream buffer;
    buffer << in.rdbuf();
    std::string text = buffer.str();

    // Ports in subcircuit order
    std::string ports;
    for (const auto& port : cell.ports) {
        std::string name;
        if (port == "VDD") name = "vdd";
        else if (port == "VSS") name = "0";
        else name = node(cell.pin(port).name);
        ports += (ports.empty() ? "" : " ") + name;
    }
    for (const auto& pin : cell.pins)
        if (std::find(cell.ports.begin(), cell.ports.end(), pin.name) == cell.ports.end())
            throw std::runtime_error(cell.file + ": pin " + pin.name + " is not a port of " + cell.name);

    std::string sources, loads;
    for (const auto* pin : cell.inputs()) {
        auto side = cell.side.find(pin->name);
        double level = side != cell.side.end() && side->second ? setup.frame.vdd : 0.0;
        sources += source(pin->name) + " " + node(pin->name) + " 0 pwl(0 " + number(level) +
                   " 1n " + number(level) + ")\n";
    }
    for (const auto* pin : cell.outputs())
        loads += load(pin->name) + " " + node(pin->name) + " 0 " + number(setup.constraint_load) + "\n";

    std::string save_list;
    for (const auto& save : saves) save_list += (save_list.empty() ? "" : " ") + save;

    std::string data = cell.constrained.empty() ? "" : cell.constrained.front();
    text = replace_all(text, "{cell}", cell.name);
    text = replace_all(text, "{data}", data);
    text = replace_all(text, "{clock}", cell.clock);
    text = replace_all(text, "{models}", setup.models);
    text = replace_all(text, "{netlist}", setup.netlist);
    text = replace_all(text, "{temp}", number(setup.temperature));
    text = replace_all(text, "{vdd}", number(setup.frame.vdd));
    text = replace_all(text, "{sources}", sources);
    text = replace_all(text, "{ports}", ports);
    text = replace_all(text, "{loads}", loads);
    text = replace_all(text, "{saves}", save_list);
    if (text.find('{') != std::string::npos)
        throw std::runtime_error(template_path + ": unfilled placeholder");

    std::vector<std::string> lines;
    std::istringstream split(text);
    for (std::string line; std::getline(split, line);) lines.push_back(line);
    return lines;
}

// ----------------------------------------------------------------------------
// Bench setup
// ----------------------------------------------------------------------------

FlopBench::FlopBench(spice::Session& session, const CellDescription& cell, const BenchSetup& setup)
    : session_(session), cell_(cell), setup_(setup) {
    if (cell.states.empty()) throw std::runtime_error(cell.file + ": no constrained state");

    // Searches save the measured outputs and every held input, which each
    // run checks against its state
    std::vector<std::string> measured, outputs, currents;
    for (const auto* pin : cell.outputs()) {
        outputs.push_back("v(" + node(pin->name) + ")");
        for (const auto& state : cell.states)
            if (state.output == pin->name) {
                measured.push_back(outputs.back());
                break;
            }
    }
    for (const auto* pin : cell.inputs()) {
        currents.push_back("i(" + source(pin->name) + ")");
        if (pin->name != cell.clock) measured.push_back("v(" + node(pin->name) + ")");
    }

    auto path = [&](const char* name) { return setup.decks + "/" + name; };
    capture_ = {session.load(instantiate(path("capture.sp"), cell, setup, measured)), "capture"};
    hold_ = {session.load(instantiate(path("hold.sp"), cell, setup, measured)), "hold"};
    delay_ = {session.load(instantiate(path("delay.sp"), cell, setup, outputs)), "delay"};
    if (!cell.async_arcs.empty()) {
        std::vector<std::string> async_saves = outputs;
        for (const auto* pin : cell.inputs()) async_saves.push_back("v(" + node(pin->name) + ")");
        async_ = {session.load(instantiate(path("async.sp"), cell, setup, async_saves)), "async"};
    }
    pincap_ = {session.load(instantiate(path("pincap.sp"), cell, setup, currents)), "pincap"};
}

void FlopBench::select(const Circuit& circuit) {
    if (selected_ == circuit.number) return;
    session_.select(circuit.number);
    selected_ = circuit.number;
}

Stimulus FlopBench::timeline(double clock_slew, bool initial, const std::vector<DataEdge>& edges,
                             double observe) const {
    return cell_.latch() ? build_latch_stimulus(setup_.frame, clock_slew, initial, edges, observe)
                         : build_stimulus(setup_.frame, clock_slew, initial, edges, observe);
}

double FlopBench::watch_from(const Stimulus& stimulus) const {
    // An open latch passes D to Q ahead of the closing edge
    if (!cell_.latch() || stimulus.data.size() < 2) return stimulus.test_start;
    return std::min(stimulus.test_start, first_data_start(stimulus));
}

spice::Run FlopBench::run(const Stimulus& stimulus, const std::string& data_pin,
                          const std::vector<std::string>& nodes, double step) {
    if (cell_.latch()) check_latch_stimulus(setup_.frame, stimulus);
    else check_stimulus(setup_.frame, stimulus);
    drive(cell_.clock, stimulus.clock);
    drive(data_pin, stimulus.data);
    return session_.tran(step, stimulus.stop, nodes);
}

void FlopBench::drive(const std::string& pin, const spice::Points& points) {
    session_.alter_pwl(source(pin), points);
    held_[selected_].erase(pin);
}

void FlopBench::hold_side(const std::map<std::string, int>& side) {
    // Sources keep their points between runs, so only a changed level is altered
    auto& held = held_[selected_];
    for (const auto& [name, level] : side) {
        auto found = held.find(name);
        if (found != held.end() && found->second == level) continue;
        session_.alter_pwl(source(name), constant(level ? setup_.frame.vdd : 0.0));
        held[name] = level;
    }
}

spice::Run FlopBench::run_state(const ConstraintState& state, const Stimulus& stimulus, double step) {
    hold_side(state.side);
    std::vector<std::string> nodes = {node(state.output)};
    for (const auto& [name, level] : state.side) nodes.push_back(node(name));
    auto result = run(stimulus, state.pin, nodes, step);
    check_side(state, result, 0.0);
    return result;
}

void FlopBench::check_side(const ConstraintState& state, const spice::Run& result, double from) const {
    std::map<std::string, measure::Waveform> nodes;
    for (const auto& [name, level] : state.side) nodes[name] = {result.time, result.at(node(name))};
    check_side_levels(state, nodes, setup_.frame.vdd, from);
}

std::string FlopBench::side_text(const std::string& label) const {
    std::string text;
    for (const auto& [name, level] : cell_.state(label).side)
        text += (text.empty() ? "" : " ") + name + "=" + std::to_string(level);
    return text;
}

double FlopBench::delay_step(double load_value) const {
    return std::clamp(load_value * setup_.delay_step_per_farad, setup_.least_step, setup_.max_step);
}

double FlopBench::reference_observe(const SlewPair& slews) const {
    // Long enough for the slowest clock-to-Q of the grid at the search load
    return setup_.frame.after_edge + 3e-9 + setup_.frame.ramp(slews.clock) / 2;
}

// ----------------------------------------------------------------------------
// Capture bench
// ----------------------------------------------------------------------------

CaptureRun FlopBench::capture(const std::string& pin, Edge data_edge, const SlewPair& slews,
                              double setup, double tccq) {
    select(capture_);
    const auto& state = cell_.state(pin);
    Edge q_edge = state.inverted ? measure::opposite(data_edge) : data_edge;
    double observe = tccq > 0 ? setup_.frame.after_edge + 3 * tccq : reference_observe(slews);
    auto stimulus = timeline(slews.clock, data_edge == Edge::fall, {{-setup, data_edge, slews.data}}, observe);
    auto result = run_state(state, stimulus, setup_.max_step);

    measure::Waveform q{result.time, result.at(node(state.output))};
    double from = watch_from(stimulus);
    check_settled(q, q_edge == Edge::rise ? 0.0 : setup_.frame.vdd, setup_.frame.vdd, from, state.output);
    auto crossing = measure::crossing(q, setup_.delay_threshold * setup_.frame.vdd, q_edge, from);
    CaptureRun capture;
    if (!crossing || !held_new_level(q, q_edge, setup_.frame.vdd)) return capture;
    capture.captured = true;
    capture.clock_to_q = *crossing - stimulus.test_edge;
    capture.data_to_q = *crossing - (stimulus.test_edge - setup);
    return capture;
}

double FlopBench::tccq(const std::string& pin, Edge data_edge, const SlewPair& slews) {
    auto reference = early_capture(pin, data_edge, slews);
    return cell_.latch() ? reference.data_to_q : reference.clock_to_q;
}

CaptureRun FlopBench::early_capture(const std::string& pin, Edge data_edge, const SlewPair& slews) {
    double early = setup_.frame.settle + setup_.frame.ramp(slews.data);
    auto reference = capture(pin, data_edge, slews, early, 0);
    if (!reference.captured)
        throw spice::SimulationError("no capture with D " + std::to_string(early * 1e12) +
                                     " ps ahead of the clock");
    return reference;
}

// ----------------------------------------------------------------------------
// Hold benches
// ----------------------------------------------------------------------------

GlitchRun FlopBench::glitch(const std::string& pin, Edge late_edge, const SlewPair& slews,
                            double hold, double tccq) {
    return glitch_trace(pin, late_edge, slews, hold, tccq).glitch;
}

measure::Waveform FlopBench::pulse_run(const std::string& pin, Edge late_edge, const SlewPair& slews,
                                       double hold, double tccq, Stimulus& stimulus) {
    select(hold_);
    const auto& state = cell_.state(pin);
    stimulus = characterize::pulse_stimulus(setup_.frame, slews.data, slews.clock, late_edge, hold,
                                            setup_.frame.after_edge + 3 * tccq, cell_.latch());
    auto result = run_state(state, stimulus, setup_.max_step);

    // Q starts at the level opposite to the one the pulse captures
    measure::Waveform q{result.time, result.at(node(state.output))};
    bool high = (late_edge == Edge::rise) != state.inverted;
    check_settled(q, high ? setup_.frame.vdd : 0.0, setup_.frame.vdd, watch_from(stimulus), state.output);
    return q;
}

GlitchRun FlopBench::glitch_from_other(const std::string& pin, Edge late_edge, const SlewPair& slews,
                                       double hold, double tccq) {
    return glitch_from_other_trace(pin, late_edge, slews, hold, tccq).glitch;
}

CaptureRun FlopBench::pulse(const std::string& pin, Edge late_edge, const SlewPair& slews,
                            double hold, double tccq) {
    Stimulus stimulus;
    auto q = pulse_run(pin, late_edge, slews, hold, tccq, stimulus);
    Edge q_edge = cell_.state(pin).inverted ? late_edge : measure::opposite(late_edge);
    auto crossing = measure::crossing(q, setup_.delay_threshold * setup_.frame.vdd, q_edge,
                                      watch_from(stimulus));
    CaptureRun capture;
    if (!crossing || !held_new_level(q, q_edge, setup_.frame.vdd)) return capture;
    double arrival = std::min(0.0, hold) - setup_.frame.settle - setup_.frame.ramp(slews.data);
    capture.captured = true;
    capture.clock_to_q = *crossing - stimulus.test_edge;
    capture.data_to_q = *crossing - (stimulus.test_edge + arrival);
    return capture;
}

BenchTrace FlopBench::glitch_trace(const std::string& pin, Edge late_edge, const SlewPair& slews,
                                   double hold, double tccq) {
    select(hold_);
    const auto& state = cell_.state(pin);
    bool initial = late_edge == Edge::fall;
    BenchTrace trace;
    trace.stimulus = timeline(slews.clock, initial, {{hold, late_edge, slews.data}},
                              setup_.frame.after_edge + 3 * tccq);
    auto result = run_state(state, trace.stimulus, setup_.max_step);

    trace.q = {result.time, result.at(node(state.output))};
    double rail = initial != state.inverted ? setup_.frame.vdd : 0.0;
    double start = watch_from(trace.stimulus);
    check_settled(trace.q, rail, setup_.frame.vdd, start, state.output);
    trace.glitch.height = measure::glitch_height(trace.q, rail, start, result.time.back());
    trace.glitch.disturbed =
        measure::glitch_disturbed(trace.q, rail, setup_.frame.vdd, start, result.time.back());
    return trace;
}

BenchTrace FlopBench::glitch_from_other_trace(const std::string& pin, Edge late_edge,
                                              const SlewPair& slews, double hold, double tccq) {
    BenchTrace trace;
    trace.q = pulse_run(pin, late_edge, slews, hold, tccq, trace.stimulus);
    double rail = (late_edge == Edge::rise) != cell_.state(pin).inverted ? 0.0 : setup_.frame.vdd;
    double end = trace.q.time.back();

    // Q must be inside the band one Tccq before the window ends, so the
    // written hold does not sit where the capture only just completes
    trace.glitch.disturbed = measure::settled_glitch_disturbed(
        trace.q, rail, setup_.frame.vdd, watch_from(trace.stimulus), end, end - tccq);
    return trace;
}

// ----------------------------------------------------------------------------
// Delay bench
// ----------------------------------------------------------------------------

DelayRun FlopBench::delay(const std::string& output, Edge output_edge, double clock_slew,
                          double load_value, double other_load) {
    select(delay_);
    if (cell_.latch()) throw std::runtime_error(cell_.name + ": a latch's arcs run on the latch delay bench");
    const auto& pin = cell_.pin(output);
    if (pin.direction != "output") throw std::runtime_error(output + " is not an output");
    bool inverted = pin.inverted();
    std::string data = pin.followed();
    Edge data_edge = inverted ? measure::opposite(output_edge) : output_edge;

    for (const auto* other : cell_.outputs())
        session_.alter(load(other->name), other->name == output ? load_value : other_load);

    // The preparatory capture must finish slewing the loaded outputs before
    // the test edge, or the measured edge starts from a moving node
    double settle = std::max(load_value, other_load) * output_settle;
    Frame frame = setup_.frame;
    frame.high_time += settle;

    double fast = frame.fast_slew;
    double early = frame.settle + frame.ramp(fast);
    double observe = frame.after_edge + frame.ramp(clock_slew) / 2 + 1e-9 + settle;
    auto stimulus = build_stimulus(frame, clock_slew, data_edge == Edge::fall,
                                   {{-early, data_edge, fast}}, observe);
    auto result = run(stimulus, data, {node(output)}, delay_step(load_value));

    measure::Waveform wave{result.time, result.at(node(output))};
    double vdd = setup_.frame.vdd;
    check_settled(wave, output_edge == Edge::rise ? 0.0 : vdd, vdd, stimulus.test_start, output);
    auto crossing = measure::crossing(wave, setup_.delay_threshold * vdd, output_edge,
                                      stimulus.test_start);
    auto transition = measure::transition(wave, vdd, setup_.slew_lower, setup_.slew_upper,
                                          output_edge, stimulus.test_start,
                                          setup_.frame.slew_derate);
    auto first = measure::crossing(wave, (output_edge == Edge::rise ? setup_.slew_lower : setup_.slew_upper) * vdd,
                                   output_edge, stimulus.test_start);
    if (!crossing || !transition || !first)
        throw spice::SimulationError(output + " " + measure::edge_name(output_edge) +
                                     " incomplete by the end of the delay run");
    return {*crossing - stimulus.test_edge, *transition, *first - stimulus.test_edge};
}

// ----------------------------------------------------------------------------
// Latch delay bench
// ----------------------------------------------------------------------------

DelayRun FlopBench::latch_delay(const std::string& output, const std::string& related, Edge output_edge,
                                double slew, double load_value) {
    select(delay_);
    if (!cell_.latch()) throw std::runtime_error(cell_.name + " is not a latch");
    const auto& pin = cell_.pin(output);
    if (pin.direction != "output") throw std::runtime_error(output + " is not an output");
    bool inverted = pin.inverted();
    std::string data = pin.followed();
    if (related != data && related != cell_.clock)
        throw std::runtime_error(related + " has no delay arc to " + output + " on " + cell_.name);
    Edge data_edge = inverted ? measure::opposite(output_edge) : output_edge;
    session_.alter(load(output), load_value);

    // The latch opens fast with D at its old level, and the output settles.
    // Through the open latch D then moves with the slew. For the enable's
    // arc the latch closes, D moves fast, and the enable opens with the slew.
    const auto& frame = setup_.frame;
    double vdd = frame.vdd;
    double fast = frame.ramp(frame.fast_slew);
    double ramp = frame.ramp(slew);
    double settle = load_value * output_settle;
    double old_level = data_edge == Edge::rise ? 0.0 : vdd;
    double open_end = frame.lead + fast;
    double quiet = open_end + frame.high_time + settle;
    spice::Points gate = {{0.0, 0.0}, {frame.lead, 0.0}, {open_end, vdd}};
    spice::Points data_points = {{0.0, old_level}};
    double test_start = quiet + frame.settle;
    if (related == data) {
        data_points.emplace_back(test_start, old_level);
        data_points.emplace_back(test_start + ramp, vdd - old_level);
    } else {
        gate.emplace_back(quiet, vdd);
        gate.emplace_back(quiet + fast, 0.0);
        double move = quiet + fast + frame.settle;
        data_points.emplace_back(move, old_level);
        data_points.emplace_back(move + fast, vdd - old_level);
        test_start = move + fast + frame.settle;
        gate.emplace_back(test_start, 0.0);
        gate.emplace_back(test_start + ramp, vdd);
    }
    double test_edge = test_start + ramp / 2;
    double stop = test_edge + ramp / 2 + frame.after_edge + 1e-9 + settle;

    drive(cell_.clock, gate);
    drive(data, data_points);
    auto result = session_.tran(delay_step(load_value), stop, {node(output)});

    measure::Waveform wave{result.time, result.at(node(output))};
    check_settled(wave, output_edge == Edge::rise ? 0.0 : vdd, vdd, test_start, output);
    auto crossing = measure::crossing(wave, setup_.delay_threshold * vdd, output_edge, test_start);
    auto transition = measure::transition(wave, vdd, setup_.slew_lower, setup_.slew_upper, output_edge, test_start,
                                          frame.slew_derate);
    auto first = measure::crossing(wave, (output_edge == Edge::rise ? setup_.slew_lower : setup_.slew_upper) * vdd,
                                   output_edge, test_start);
    if (!crossing || !transition || !first)
        throw spice::SimulationError(related + " to " + output + " " + measure::edge_name(output_edge) +
                                     " incomplete by the end of the run");
    return {*crossing - test_edge, *transition, *first - test_edge};
}

// ----------------------------------------------------------------------------
// Clear and preset bench
// ----------------------------------------------------------------------------

DelayRun FlopBench::async_delay(const AsyncArc& arc, int clock_level, int data_level, double slew,
                                double load_value, double other_load) {
    select(async_);
    const auto& pin = cell_.pin(arc.output);
    bool inverted = pin.inverted();
    std::string data = pin.followed();
    bool before = !arc.output_rises;
    int stored = before != inverted ? 1 : 0;

    // Every other input at its side level, the arc's own pin released
    std::map<std::string, int> side;
    for (const auto* input : cell_.inputs()) {
        if (input->name == cell_.clock || input->name == data || input->name == arc.pin) continue;
        auto found = cell_.side.find(input->name);
        side[input->name] = found == cell_.side.end() ? 0 : found->second;
    }
    auto released = cell_.side.find(arc.pin);
    if (released == cell_.side.end() || released->second != (arc.asserted_high ? 0 : 1))
        throw std::runtime_error(cell_.file + ": [side] must hold " + arc.pin + " released");
    hold_side(side);
    for (const auto* other : cell_.outputs())
        session_.alter(load(other->name), other->name == arc.output ? load_value : other_load);

    // Fast store, the clock left at its idle level, D moved to its level,
    // then the asserting edge with the index slew
    const auto& frame = setup_.frame;
    double vdd = frame.vdd;
    double fast = frame.ramp(frame.fast_slew);
    double settle = std::max(load_value, other_load) * output_settle;
    double rise = frame.lead;
    double high_end = rise + fast + frame.high_time + settle;
    spice::Points clock = {{0.0, 0.0}, {rise, 0.0}, {rise + fast, vdd}};
    double quiet = high_end;
    if (clock_level == 0) {
        clock.emplace_back(high_end, vdd);
        clock.emplace_back(high_end + fast, 0.0);
        quiet = high_end + fast;
    }
    spice::Points data_points = {{0.0, stored ? vdd : 0.0}};
    if (data_level != stored) {
        double move = quiet + frame.settle;
        data_points.emplace_back(move, stored ? vdd : 0.0);
        data_points.emplace_back(move + fast, data_level ? vdd : 0.0);
        quiet = move + fast;
    }
    double ramp = frame.ramp(slew);
    double test_start = quiet + frame.settle;
    double test_edge = test_start + ramp / 2;
    double idle = arc.asserted_high ? 0.0 : vdd;
    spice::Points asserted = {{0.0, idle}, {test_start, idle}, {test_start + ramp, vdd - idle}};
    double stop = test_edge + ramp / 2 + frame.after_edge + 1e-9 + settle;

    drive(cell_.clock, clock);
    drive(data, data_points);
    drive(arc.pin, asserted);
    std::vector<std::string> nodes = {node(arc.output)};
    for (const auto& [name, level] : side) nodes.push_back(node(name));
    auto result = session_.tran(delay_step(load_value), stop, nodes);

    // Every other input stays at its side level through the run
    ConstraintState held;
    held.label = arc.pin + " to " + arc.output;
    held.side = side;
    std::map<std::string, measure::Waveform> levels;
    for (const auto& [name, level] : side) levels[name] = {result.time, result.at(node(name))};
    check_side_levels(held, levels, setup_.frame.vdd, 0.0);

    measure::Waveform wave{result.time, result.at(node(arc.output))};
    Edge edge = arc.output_rises ? Edge::rise : Edge::fall;
    check_settled(wave, arc.output_rises ? 0.0 : vdd, vdd, test_start, arc.output);
    auto crossing = measure::crossing(wave, setup_.delay_threshold * vdd, edge, test_start);
    auto transition = measure::transition(wave, vdd, setup_.slew_lower, setup_.slew_upper, edge, test_start,
                                          frame.slew_derate);
    auto first = measure::crossing(wave, (arc.output_rises ? setup_.slew_lower : setup_.slew_upper) * vdd, edge,
                                   test_start);
    if (!crossing || !transition || !first)
        throw spice::SimulationError(arc.pin + " to " + arc.output + " " + measure::edge_name(edge) +
                                     " incomplete by the end of the run");
    return {*crossing - test_edge, *transition, *first - test_edge};
}

// ----------------------------------------------------------------------------
// Input capacitance
// ----------------------------------------------------------------------------

double FlopBench::capacitance(const std::string& pin, Edge edge) {
    select(pincap_);
    const auto& frame = setup_.frame;
    double vdd = frame.vdd;
    double ramp = frame.ramp(frame.fast_slew);
    double start = frame.lead + frame.settle;
    double window = ramp + 0.5e-9;

    // Every other input holds its side level, the clock low
    for (const auto* input : cell_.inputs()) {
        if (input->name == pin) continue;
        auto side = cell_.side.find(input->name);
        double level = side != cell_.side.end() && side->second ? vdd : 0.0;
        drive(input->name, constant(level));
    }
    double from = edge == Edge::rise ? 0.0 : vdd;
    double to = vdd - from;
    drive(pin, {{0.0, from}, {start, from}, {start + ramp, to}});
    std::string current = source(pin) + "#branch";
    auto result = session_.tran(setup_.max_step / 4, start + window, {current});

    // Charge drawn from the source across the ramp and its settling
    const auto& time = result.time;
    const auto& amps = result.at(current);
    double charge = 0;
    for (size_t i = 1; i < time.size(); ++i) {
        if (time[i] <= start) continue;
        double t0 = std::max(time[i - 1], start);
        double a0 = amps[i - 1] + (amps[i] - amps[i - 1]) * (t0 - time[i - 1]) / (time[i] - time[i - 1]);
        charge += 0.5 * (a0 + amps[i]) * (time[i] - t0);
    }
    // The source's branch current is negative while it charges the pin
    double value = (edge == Edge::rise ? -charge : charge) / vdd;
    if (!(value > 0))
        throw spice::SimulationError("pin " + pin + " " + measure::edge_name(edge) +
                                     " capacitance is not positive");
    return value;
}

}  // namespace slipcq::characterize
