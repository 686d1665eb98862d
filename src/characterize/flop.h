// ----------------------------------------------------------------------------
// flop.h -- flip-flop benches on one ngspice session
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "characterize/cell.h"
#include "characterize/stimulus.h"
#include "spice/session.h"

namespace slipcq::characterize {

// Slews of one constraint point, as Liberty index values in seconds
struct SlewPair {
    double data = 0;
    double clock = 0;
};

struct CaptureRun {
    bool captured = false;
    double clock_to_q = 0;   // s, from the clock's 50 % to Q's
    double data_to_q = 0;    // s, from D's 50 % to Q's
};

struct GlitchRun {
    bool disturbed = false;
    double height = 0;       // V, largest excursion from the held rail (Q held only)
};

// One hold bench run as sampled, with its sources and verdict
struct BenchTrace {
    Stimulus stimulus;
    measure::Waveform q;
    GlitchRun glitch;
};

struct DelayRun {
    double delay = 0;        // s
    double transition = 0;   // s, by the slew thresholds and derate
    double first = 0;        // s, first slew threshold crossing after the clock's 50 %
};

struct BenchSetup {
    Frame frame;
    double temperature = 25;
    std::string models;          // .lib line
    std::string netlist;         // kit SPICE
    std::string decks;           // folder of deck templates
    double constraint_load = 0;  // F, on every output during searches
    double least_load = 0;       // F, first load of the delay template
    double max_step = 10e-12;
    double delay_step_per_farad = 1e2;  // delay bench step per farad of output load
    double least_step = 0.5e-12;
    double delay_threshold = 0.5;
    double slew_lower = 0.2;
    double slew_upper = 0.8;
};

// A capture counts only where Q ends the run within this share of VDD of
// the new level, because an output that crosses 50 % and falls back has lost
// the data
extern const double captured_fraction;
bool held_new_level(const measure::Waveform& q, Edge edge, double vdd);

// Throws spice::SimulationError naming the pin where a side node of the
// state is more than 0.1 % of VDD off its level anywhere from 'from' on
void check_side_levels(const ConstraintState& state, const std::map<std::string, measure::Waveform>& nodes,
                       double vdd, double from);

// Deck text for a template, with the cell's sources, ports and loads filled in
std::vector<std::string> instantiate(const std::string& template_path, const CellDescription& cell,
                                     const BenchSetup& setup, const std::vector<std::string>& saves);

class FlopBench {
public:
    FlopBench(spice::Session& session, const CellDescription& cell, const BenchSetup& setup);
    const CellDescription& cell() const { return cell_; }

    // Every bench below takes a constrained state's label (the pin, or
    // PIN(A=1,...) where the pin has several states), holds its side levels
    // and measures its output, whose edge follows the state's sense.

    // Capture bench: one D edge 'setup' ahead of the test edge. 'tccq' sets
    // the stop time; a zero tccq runs the long reference window.
    CaptureRun capture(const std::string& pin, Edge data_edge, const SlewPair& slews, double setup,
                       double tccq);
    // Clock-to-Q with D a settle time and one ramp ahead of the test edge.
    // On a latch, D then changes in the middle of the open phase, and the
    // transparent D-to-Q is returned in its place.
    double tccq(const std::string& pin, Edge data_edge, const SlewPair& slews);

    // Glitch bench: D holds its old level across the test edge and makes its
    // late edge 'hold' after it. Q must stay within the glitch threshold.
    GlitchRun glitch(const std::string& pin, Edge late_edge, const SlewPair& slews, double hold,
                     double tccq);

    // Glitch from the other level: Q starts at the opposite rail and must
    // settle within the glitch threshold of the captured level and stay there
    GlitchRun glitch_from_other(const std::string& pin, Edge late_edge, const SlewPair& slews,
                                double hold, double tccq);

    // Pulse bench: D takes the captured level 1 ns plus one ramp ahead of the
    // test edge and leaves it 'hold' after it. Returns the capture.
    CaptureRun pulse(const std::string& pin, Edge late_edge, const SlewPair& slews, double hold,
                     double tccq);

    // Delay bench: clock-to-output at one clock slew and output load, with
    // every other output at 'other_load'
    DelayRun delay(const std::string& output, Edge output_edge, double clock_slew, double load,
                   double other_load);

    // Latch arcs to its output: from D through the open latch, and from the
    // enable opening on a new D, at the related pin's slew and one load
    DelayRun latch_delay(const std::string& output, const std::string& related, Edge output_edge, double slew,
                         double load);

    // Clear or preset arc: the clock idle at 'clock_level', the output
    // stored at the level it leaves, the data pin of the output at
    // 'data_level', and the asynchronous pin asserted with 'slew'
    DelayRun async_delay(const AsyncArc& arc, int clock_level, int data_level, double slew, double load,
                         double other_load);

    // Side levels of the last constraint run, as NAME=LEVEL words
    std::string side_text(const std::string& label) const;

    // Step of the delay bench at a load: fast edges into small loads need a
    // finer step than the searches, whose loads are fixed
    double delay_step(double load) const;

    // Rise or fall input capacitance by charge over swing, in F
    double capacitance(const std::string& pin, Edge edge);

    // The two glitch benches with Q and the stimulus kept, for plots
    BenchTrace glitch_trace(const std::string& pin, Edge late_edge, const SlewPair& slews, double hold,
                            double tccq);
    BenchTrace glitch_from_other_trace(const std::string& pin, Edge late_edge, const SlewPair& slews,
                                       double hold, double tccq);

    int runs() const { return session_.runs(); }
    double least_load() const { return setup_.least_load; }
    const BenchSetup& setup() const { return setup_; }

private:
    struct Circuit {
        int number = 0;
        std::string name;
    };

    void select(const Circuit& circuit);
    Stimulus timeline(double clock_slew, bool initial, const std::vector<DataEdge>& edges, double observe) const;
    double watch_from(const Stimulus& stimulus) const;
    CaptureRun early_capture(const std::string& pin, Edge data_edge, const SlewPair& slews);
    spice::Run run(const Stimulus& stimulus, const std::string& data_pin,
                   const std::vector<std::string>& nodes, double step);
    spice::Run run_state(const ConstraintState& state, const Stimulus& stimulus, double step);
    void hold_side(const std::map<std::string, int>& side);
    void drive(const std::string& pin, const spice::Points& points);
    void check_side(const ConstraintState& state, const spice::Run& result, double from) const;
    double reference_observe(const SlewPair& slews) const;
    measure::Waveform pulse_run(const std::string& pin, Edge late_edge, const SlewPair& slews,
                                double hold, double tccq, Stimulus& stimulus);

    spice::Session& session_;
    const CellDescription& cell_;
    BenchSetup setup_;
    Circuit capture_, hold_, delay_, async_, pincap_;
    int selected_ = 0;
    std::map<int, std::map<std::string, int>> held_;   // side levels on each circuit's sources
};

}  // namespace slipcq::characterize
