// ----------------------------------------------------------------------------
// writer.h -- Liberty library writer
// ----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "liberty/liberty.h"

namespace slipcq::liberty {

// Tables here hold Liberty units (ns, pF), as written
struct TimingModel {
    std::string related_pin;
    std::string timing_type;     // rising_edge, setup_rising, hold_rising, ...
    std::string timing_sense;    // empty where Liberty leaves it out
    std::string when;            // empty for none
    std::string sdf_cond;        // written only with a when
    std::vector<std::pair<std::string, Table>> tables;  // cell_rise, rise_constraint, ...
};

struct PinModel {
    std::string name;
    std::string direction;       // input or output
    std::string function;        // outputs only
    bool clock = false;
    std::string nextstate_type;  // data, clear, preset, ... (inputs of a sequential cell)
    std::string signal_type;     // test_scan_in, ... (pins of a test_cell group only)
    std::optional<double> capacitance;       // pF
    std::optional<double> rise_capacitance;  // pF
    std::optional<double> fall_capacitance;  // pF
    std::optional<double> max_transition;    // ns
    std::optional<double> max_capacitance;   // pF
    std::vector<TimingModel> timings;
};

struct SequentialModel {
    std::string group;           // ff or latch
    std::string state;           // IQ
    std::string state_negated;   // IQN
    std::vector<std::pair<std::string, std::string>> attributes;  // clocked_on, next_state, clear, ...
};

// Non-scan view of a scan cell: its pins' roles and the storage group with
// scan disabled
struct TestCellModel {
    std::vector<PinModel> pins;  // name, direction, function and signal_type only
    SequentialModel sequential;
};

struct CellModel {
    std::string name;
    double area = 0;
    std::string comment;
    std::vector<PinModel> pins;
    std::optional<SequentialModel> sequential;
    std::optional<TestCellModel> test_cell;
};

struct LibraryModel {
    std::string name;
    std::string comment;
    const Header* header = nullptr;           // units, thresholds, nominal conditions
    std::vector<Template> templates;          // written in this order
    std::vector<CellModel> cells;
};

// Text of the whole library. Numbers are written with six significant
// digits. Throws std::invalid_argument on a table whose shape disagrees with
// its index or whose template is not in the library.
std::string write_library(const LibraryModel& library);

}  // namespace slipcq::liberty
