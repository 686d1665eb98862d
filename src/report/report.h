// ----------------------------------------------------------------------------
// report.h -- point tables, data tables and kit comparison
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "characterize/library.h"
#include "liberty/liberty.h"

namespace slipcq::report {

using characterize::Characterization;

// The reference notes' Characterization Data Table at one slew point, one
// row per output direction (rising output from the rising data edge)
std::string data_table(const Characterization& cell, double data_slew, double clock_slew);

// Every constraint point: criteria, implied clock-to-Q, runs, and the
// shipped value where the point is a shipped index
std::string points_csv(const Characterization& cell, const liberty::Group& shipped,
                       const liberty::Header& header);

// Delay and slew tables against the shipped ones at shipped index points
std::string delays_csv(const Characterization& cell, const liberty::Group& shipped,
                       const liberty::Header& header);

// Runs per point of each search, medians of the kit errors and omissions
std::string summary(const Characterization& cell, const liberty::Group& shipped,
                    const liberty::Header& header,
                    const std::vector<characterize::Omission>& omitted, double load);

// Median of a list; throws on an empty list
double median(std::vector<double> values);

}  // namespace slipcq::report
