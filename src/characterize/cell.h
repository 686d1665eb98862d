// ----------------------------------------------------------------------------
// cell.h -- cell descriptions and kit views
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace slipcq::characterize {

struct Pin {
    std::string name;
    std::string direction;       // input or output
    bool clock = false;
    std::string nextstate_type;
    std::string function;        // outputs
    std::string follows;         // outputs: "D" or "!D"
    std::string signal_type;     // test_scan_in, test_scan_enable, ... of the test_cell group

    // Outputs: the input that the output follows, and whether it moves against it
    bool inverted() const { return follows.rfind("!", 0) == 0; }
    std::string followed() const { return inverted() ? follows.substr(1) : follows; }
};

// Side levels of one constrained pin's searches. A pin with several states
// is searched in each, and each state's tables are written under a when.
struct ConstraintState {
    std::string label;           // the pin, or PIN(A=1,B=0) where the pin has several states
    std::string pin;
    std::map<std::string, int> side;   // every input but the pin and the clock
    std::string output;          // output of the ff state, measured by the searches
    bool inverted = false;       // the output moves against the pin
};

// Asynchronous delay arc from a clear or preset pin to one output
struct AsyncArc {
    std::string pin;             // RESET_B, SET_B
    std::string output;
    bool asserted_high = false;  // level at which the pin acts
    bool output_rises = false;   // new level of the output
    std::string timing_type;     // clear where the output falls, preset where it rises
    std::string timing_sense;    // positive_unate where pin and output move alike
};

struct CellDescription {
    std::string file;
    std::string name;
    std::string kind;            // flip_flop, or latch
    std::string clock;           // CLK, or the latch's enable
    std::string clock_edge;      // capture edge: rise, or fall where a latch closes
    std::vector<std::string> constrained;
    std::map<std::string, int> side;   // held levels, 0 or 1
    std::vector<Pin> pins;
    // Storage group ([ff] or [latch]) less state and state_negated, sorted
    // by key, as TOML tables are read
    std::vector<std::pair<std::string, std::string>> ff;
    std::string ff_state;
    std::string ff_state_negated;
    std::string test_next_state;      // next_state of the test_cell group, empty for none
    std::vector<ConstraintState> states;
    std::vector<AsyncArc> async_arcs;

    // Filled from the kit
    std::vector<std::string> ports;   // subcircuit port order
    double area = 0;                  // um2

    const Pin& pin(const std::string& name) const;
    std::vector<const Pin*> outputs() const;
    std::vector<const Pin*> inputs() const;
    const ConstraintState& state(const std::string& label) const;
    std::vector<const ConstraintState*> states_of(const std::string& pin) const;
    std::string ff_attribute(const std::string& key) const;   // empty where absent
    bool latch() const { return kind == "latch"; }
    const char* storage() const { return latch() ? "latch" : "ff"; }

    // next_state of the ff group, data_in of the latch group
    std::string next_state() const;
};

// Value of a Liberty function ('!', postfix "'", '*', '&', '+', '|', '^',
// parentheses, 0 and 1) at the given levels. An unknown name or a garbled
// expression throws.
bool evaluate(const std::string& function, const std::map<std::string, int>& levels);

// Throws std::runtime_error naming the file on a missing or unknown key
CellDescription read_cell(const std::string& path);

// Subcircuit port order from the kit's SPICE netlist
std::vector<std::string> read_ports(const std::string& netlist, const std::string& cell);

// SIZE W BY H of the cell's MACRO in the kit's LEF, in um2
double read_area(const std::string& lef, const std::string& cell);

// Expands $NAME and ${NAME} from the environment; an unset name throws
std::string expand(const std::string& text);

}  // namespace slipcq::characterize
