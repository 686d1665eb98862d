// ----------------------------------------------------------------------------
// corner.h -- corner configuration
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "characterize/jobs.h"

namespace slipcq::characterize {

struct GridSpec {
    std::vector<double> constraint;   // ns
    std::vector<double> delay_slew;   // ns, empty for the template's
    std::vector<double> delay_load;   // pF, empty for the template's
    std::map<std::string, std::vector<double>> cell_delay_load;   // pF, by cell name
    std::map<std::string, std::vector<double>> cell_constraint;   // ns, by cell name
    std::string note;                 // added to the comment of libraries on this grid
    bool async_arcs = true;           // clear and preset arcs

    // The cell's own load axis where one is given, else delay_load
    const std::vector<double>& load_axis(const std::string& cell) const;
    const std::vector<double>& constraint_axis(const std::string& cell) const;
};

struct CornerConfig {
    std::string file;
    std::string name;
    std::string kit;
    std::string liberty;              // expanded paths
    std::string netlist;
    std::string lef;
    std::string spiceinit;
    std::string models;
    std::string library;              // base name of written libraries
    std::string constraint_template;
    std::string delay_template;
    std::map<std::string, GridSpec> grids;
    int load_index = 1;
    double max_step = 10e-12;         // s
};

// Throws std::runtime_error naming the file on a missing or unknown key
CornerConfig read_corner(const std::string& path);

}  // namespace slipcq::characterize
