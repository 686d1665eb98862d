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
};

struct CellDescription {
    std::string file;
    std::string name;
    std::string kind;            // flip_flop
    std::string clock;
    std::string clock_edge;      // rise
    std::vector<std::string> constrained;
    std::map<std::string, int> side;   // held levels, 0 or 1
    std::vector<Pin> pins;
    std::vector<std::pair<std::string, std::string>> ff;  // sorted by key, as TOML tables are read
    std::string ff_state;
    std::string ff_state_negated;

    // Filled from the kit
    std::vector<std::string> ports;   // subcircuit port order
    double area = 0;                  // um2

    const Pin& pin(const std::string& name) const;
    std::vector<const Pin*> outputs() const;
    std::vector<const Pin*> inputs() const;
};

// Throws std::runtime_error naming the file on a missing or unknown key
CellDescription read_cell(const std::string& path);

// Subcircuit port order from the kit's SPICE netlist
std::vector<std::string> read_ports(const std::string& netlist, const std::string& cell);

// SIZE W BY H of the cell's MACRO in the kit's LEF, in um2
double read_area(const std::string& lef, const std::string& cell);

// Expands $NAME and ${NAME} from the environment; an unset name throws
std::string expand(const std::string& text);

}  // namespace slipcq::characterize
