// ----------------------------------------------------------------------------
// report.h -- point tables, data tables and kit comparison
// ----------------------------------------------------------------------------
#pragma once

#include <optional>
#include <string>
#include <vector>

#include "characterize/library.h"
#include "liberty/liberty.h"

namespace slipcq::report {

using characterize::Characterization;

// The reference notes' Characterization Data Table at one slew point, one
// row per output direction (rising output from the rising data edge),
// followed by the glitch hold's clock-to-Q and the pushout criterion
std::string data_table(const Characterization& cell, double data_slew, double clock_slew,
                       const std::string& state = "");

// Every constraint point: criteria, implied clock-to-Q, runs, and the
// shipped value where the point is a shipped index
std::string points_csv(const Characterization& cell, const liberty::Group& shipped,
                       const liberty::Header& header);

// Delay and slew tables against the shipped ones at shipped index points
std::string delays_csv(const Characterization& cell, const liberty::Group& shipped,
                       const liberty::Header& header);

// Clear and preset tables against the shipped ones, with the slowest side
// state of each point
std::string async_csv(const Characterization& cell, const liberty::Group& shipped,
                      const liberty::Header& header);

// Runs per point of each search, medians of the kit errors and omissions
std::string summary(const Characterization& cell, const liberty::Group& shipped,
                    const liberty::Header& header,
                    const std::vector<characterize::Omission>& omitted, double load);

// Three-way comparison of the criteria at every point, each with its implied
// clock-to-Q and runs, and per criterion and table kind the error against the
// shipped tables with its histogram and median. The opening sentence names
// the constraint load (F) when it is given.
std::string comparison_text(const std::vector<Characterization>& cells, const liberty::Group& shipped,
                            const liberty::Header& header, std::optional<double> load = std::nullopt);

// One row per point, criterion and constraint, for plots
std::string comparison_csv(const Characterization& cell, const liberty::Group& shipped,
                           const liberty::Header& header);

// Median of a list; throws on an empty list
double median(std::vector<double> values);

// Fixed bins of equal width from low to high, with an underflow and an
// overflow bin. A value on an edge is counted in the bin above it.
struct Histogram {
    double low = 0;
    double width = 0;
    std::vector<int> counts;
    int under = 0;
    int over = 0;
};

Histogram histogram(const std::vector<double>& values, double low, double high, double width);

// One line per bin, '#' bars, empty bins at either end left out
std::string draw(const Histogram& bins, const std::string& unit);

}  // namespace slipcq::report
