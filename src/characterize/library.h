// ----------------------------------------------------------------------------
// library.h -- Liberty models from characterization records
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterize/jobs.h"
#include "liberty/liberty.h"
#include "liberty/writer.h"

namespace slipcq::characterize {

// Criteria written by one library
struct Criteria {
    std::string suffix;          // notes, pushout
    std::string setup_field;     // record field of the setup offset
    std::string hold_field;
    std::string comment;
    std::string setup_criterion; // criterion name in the per-arc record
    std::string hold_criterion;
    std::string latch_comment;   // added where the library holds a latch
};

// Arcs left out because they missed their unseen-point bound, keyed by
// "cell/pin/related_pin/timing_type/table criterion", with the reason
using LeftOutArcs = std::map<std::string, std::string>;

// Rows of the per-arc unseen-point record whose verdict is not pass. The
// file is tab-separated with a header row naming at least arc, criterion,
// worst_error, unit and verdict; lines from '#' are comments. A missing
// file, a garbled row or an unknown verdict throws.
LeftOutArcs read_arc_misses(const std::string& path);

// rise_constraint or fall_constraint, by the constrained edge
const char* constraint_table(Edge edge);

Criteria notes_criteria();
Criteria pushout_criteria();

// One characterized cell at one grid
struct Characterization {
    CellDescription cell;
    Grid grid;
    std::map<std::string, Record> records;
};

// An item left out of the written library, with its reason
struct Omission {
    std::string item;            // cell/pin/timing_type or cell/pin/capacitance
    std::string reason;
};

struct Built {
    liberty::LibraryModel model;
    std::vector<liberty::Template> templates;
    std::vector<Omission> omitted;
};

// Templates of a grid: the shipped ones where the grid equals their index
std::vector<liberty::Template> grid_templates(const liberty::Header& header, const Grid& grid,
                                              const std::string& constraint_template,
                                              const std::string& delay_template);

// Library comment: the criteria, the latch forms where a cell is a latch,
// and the grid's note
std::string library_comment(const Criteria& criteria, const std::vector<Characterization>& cells,
                            const std::string& note);

// Builds the library. A table with any failed or window-end point is left
// out and listed in 'omitted', and so is every table named in 'left_out'.
Built build_library(const liberty::Header& header, const std::string& name,
                    const Criteria& criteria, const std::vector<Characterization>& cells,
                    const std::string& constraint_template, const std::string& delay_template,
                    const LeftOutArcs& left_out = {});

}  // namespace slipcq::characterize
