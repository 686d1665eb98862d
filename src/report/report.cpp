// ----------------------------------------------------------------------------
// report.cpp -- point tables, data tables and kit comparison
// ----------------------------------------------------------------------------
#include "report/report.h"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <map>
#include <optional>
#include <sstream>
#include <stdexcept>

namespace slipcq::report {

using characterize::Edge;
using characterize::Job;
using characterize::JobKind;
using characterize::Record;

namespace {

// Relative errors are taken against the shipped value, and only where it
// is at least this far from zero
const double relative_floor = 10e-12;

const Record* find(const Characterization& cell, const Job& job) {
    auto found = cell.records.find(job.key());
    return found == cell.records.end() ? nullptr : &found->second;
}

std::optional<double> field(const Record* record, const std::string& name) {
    if (!record || !record->has(name)) return std::nullopt;
    if (record->has(name + "_ok") && record->text(name + "_ok") != "1") return std::nullopt;
    return record->number(name);
}

std::string ps(std::optional<double> seconds, int digits = 1) {
    if (!seconds) return "-";
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << *seconds * 1e12;
    return text.str();
}

std::string quoted(const std::string& text) {
    std::string out = "\"";
    for (char c : text) out += c == '"' ? std::string("\"\"") : std::string(1, c);
    return out + "\"";
}

bool on_index(const std::vector<double>& index, double value) {
    for (double entry : index)
        if (std::fabs(entry - value) < 1e-9 * std::max(1.0, std::fabs(entry))) return true;
    return false;
}

// Shipped value in seconds at a shipped index point, else nullopt
std::optional<double> shipped_value(const liberty::Group& shipped, const liberty::Header& header,
                                    const std::string& cell, const std::string& pin,
                                    const std::string& related, const std::string& timing_type,
                                    const std::string& table_name, double x, double y,
                                    double y_unit) {
    auto table = liberty::find_table(shipped, header, cell, pin, related, timing_type, table_name);
    if (!table) return std::nullopt;
    double xs = x / header.time_unit, ys = y / y_unit;
    if (!on_index(table->index.at(0), xs) || !on_index(table->index.at(1), ys)) return std::nullopt;
    return liberty::interpolate(*table, xs, ys) * header.time_unit;
}

}  // namespace

double median(std::vector<double> values) {
    if (values.empty()) throw std::invalid_argument("median of an empty list");
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

std::string data_table(const Characterization& cell, double data_slew, double clock_slew) {
    std::ostringstream text;
    text << "Characterization Data Table, " << cell.cell.name << ", D " << data_slew * 1e9
         << " ns, " << cell.cell.clock << " " << clock_slew * 1e9 << " ns (ps)\n";
    text << std::left << std::setw(18) << "Output direction" << std::right << std::setw(10) << "Tccq"
         << std::setw(10) << "Tpcq" << std::setw(10) << "Tsetup" << std::setw(10) << "Thold" << '\n';
    for (Edge edge : {Edge::rise, Edge::fall}) {
        const Record* record = find(cell, {JobKind::constraint, cell.cell.constrained.front(), edge,
                                           data_slew, clock_slew});
        text << std::left << std::setw(18) << (edge == Edge::rise ? "Rising" : "Falling") << std::right
             << std::setw(10) << ps(field(record, "tccq")) << std::setw(10) << ps(field(record, "tpcq"))
             << std::setw(10) << ps(field(record, "setup")) << std::setw(10) << ps(field(record, "hold"))
             << '\n';
    }
    return text.str();
}

std::string points_csv(const Characterization& cell, const liberty::Group& shipped,
                       const liberty::Header& header) {
    std::ostringstream text;
    text << "pin,edge,data_slew_ns,clock_slew_ns,tccq_ps,boundary_ps,min_dq_setup_ps,setup_at_window_end,"
            "tpcq_ps,glitch_hold_ps,hold_at_window_end,hold_q_held_ps,hold_q_other_ps,hold_clock_to_q_ps,"
            "runs_tccq,runs_boundary,"
            "runs_setup,runs_hold,runs_total,shipped_setup_ps,setup_error_ps,shipped_hold_ps,"
            "hold_error_ps,error\n";
    for (const auto& pin : cell.cell.constrained)
        for (Edge edge : {Edge::rise, Edge::fall})
            for (double data : cell.grid.constraint)
                for (double clock : cell.grid.constraint) {
                    const Record* record = find(cell, {JobKind::constraint, pin, edge, data, clock});
                    std::string table = edge == Edge::rise ? "rise_constraint" : "fall_constraint";
                    auto setup = field(record, "setup");
                    auto hold = field(record, "hold");
                    auto kit_setup = shipped_value(shipped, header, cell.cell.name, pin, cell.cell.clock,
                                                   "setup_rising", table, data, clock, header.time_unit);
                    auto kit_hold = shipped_value(shipped, header, cell.cell.name, pin, cell.cell.clock,
                                                  "hold_rising", table, data, clock, header.time_unit);
                    auto difference = [](std::optional<double> a, std::optional<double> b) {
                        return a && b ? std::optional<double>(*a - *b) : std::nullopt;
                    };
                    auto runs = [&](const char* name) {
                        return record && record->has(name) ? record->text(name) : std::string("-");
                    };
                    text << pin << ',' << measure::edge_name(edge) << ',' << data * 1e9 << ','
                         << clock * 1e9 << ',' << ps(field(record, "tccq"), 2) << ','
                         << ps(field(record, "boundary"), 2) << ',' << ps(setup, 2) << ','
                         << runs("setup_at_window_end") << ',' << ps(field(record, "tpcq"), 2) << ','
                         << ps(hold, 2) << ',' << runs("hold_at_window_end") << ','
                         << ps(field(record, "hold_held"), 2) << ',' << ps(field(record, "hold_other"), 2)
                         << ',' << (record && record->has("hold_clock_to_q_missing")
                                        ? std::string("none")
                                        : ps(field(record, "hold_clock_to_q"), 2)) << ',' << runs("tccq_runs") << ','
                         << runs("boundary_runs") << ',' << runs("setup_runs") << ','
                         << runs("hold_runs") << ',' << runs("runs") << ',' << ps(kit_setup, 2) << ','
                         << ps(difference(setup, kit_setup), 2) << ',' << ps(kit_hold, 2) << ','
                         << ps(difference(hold, kit_hold), 2) << ','
                         << (record && record->has("error") ? quoted(record->text("error")) : "")
                         << '\n';
                }
    return text.str();
}

std::string delays_csv(const Characterization& cell, const liberty::Group& shipped,
                       const liberty::Header& header) {
    std::ostringstream text;
    text << "output,table,slew_ns,load_pf,slipcq_ps,shipped_ps,error_ps,error_pct\n";
    const char* names[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    for (const auto* output : cell.cell.outputs())
        for (const char* name : names)
            for (double slew : cell.grid.delay_slew)
                for (double load : cell.grid.delay_load) {
                    const Record* record = find(cell, {JobKind::delay, output->name, Edge::rise, slew, load});
                    auto value = field(record, name);
                    auto kit = shipped_value(shipped, header, cell.cell.name, output->name,
                                             cell.cell.clock, "rising_edge", name, slew, load,
                                             header.capacitance_unit);
                    text << output->name << ',' << name << ',' << slew * 1e9 << ',' << load * 1e12
                         << ',' << ps(value, 2) << ',' << ps(kit, 2) << ',';
                    if (value && kit) {
                        text << ps(*value - *kit, 2) << ',';
                        if (std::fabs(*kit) >= relative_floor) {
                            std::ostringstream percent;
                            percent << std::fixed << std::setprecision(2)
                                    << 100 * (*value - *kit) / std::fabs(*kit);
                            text << percent.str();
                        }
                    } else {
                        text << "-,";
                    }
                    text << '\n';
                }
    return text.str();
}

std::string summary(const Characterization& cell, const liberty::Group& shipped,
                    const liberty::Header& header,
                    const std::vector<characterize::Omission>& omitted, double load) {
    std::ostringstream text;
    const auto& grid = cell.grid;
    const auto& pin = cell.cell.constrained.front();
    text << "Cell " << cell.cell.name << ", constraint load " << load * 1e15 << " fF on every output.\n\n";

    // Data tables at the fastest and slowest slew pairs
    for (double data : {grid.constraint.front(), grid.constraint.back()})
        for (double clock : {grid.constraint.front(), grid.constraint.back()})
            text << data_table(cell, data, clock) << '\n';

    // Runs per point
    text << "Simulations per constraint point (both data edges, each search)\n";
    text << std::left << std::setw(24) << "slew pair (ns)" << std::right << std::setw(8) << "edge"
         << std::setw(8) << "tccq" << std::setw(10) << "boundary" << std::setw(8) << "min_dq"
         << std::setw(8) << "glitch" << std::setw(8) << "total" << '\n';
    for (double data : {grid.constraint.front(), grid.constraint.back()})
        for (double clock : {grid.constraint.front(), grid.constraint.back()})
            for (Edge edge : {Edge::rise, Edge::fall}) {
                const Record* record = find(cell, {JobKind::constraint, pin, edge, data, clock});
                auto runs = [&](const char* name) {
                    return record && record->has(name) ? record->text(name) : std::string("-");
                };
                std::ostringstream pair;
                pair << data * 1e9 << " / " << clock * 1e9;
                text << std::left << std::setw(24) << pair.str() << std::right << std::setw(8)
                     << measure::edge_name(edge) << std::setw(8) << runs("tccq_runs") << std::setw(10)
                     << runs("boundary_runs") << std::setw(8) << runs("setup_runs") << std::setw(8)
                     << runs("hold_runs") << std::setw(8) << runs("runs") << '\n';
            }

    // Kit medians
    std::map<std::string, std::vector<double>> errors;
    for (Edge edge : {Edge::rise, Edge::fall})
        for (double data : grid.constraint)
            for (double clock : grid.constraint) {
                const Record* record = find(cell, {JobKind::constraint, pin, edge, data, clock});
                std::string table = edge == Edge::rise ? "rise_constraint" : "fall_constraint";
                for (auto [kind, name] : {std::pair<const char*, const char*>{"setup_rising", "setup"},
                                          {"hold_rising", "hold"}}) {
                    auto value = field(record, name);
                    auto kit = shipped_value(shipped, header, cell.cell.name, pin, cell.cell.clock, kind,
                                             table, data, clock, header.time_unit);
                    if (value && kit) errors[std::string(kind) + " (ps)"].push_back(std::fabs(*value - *kit) * 1e12);
                }
            }
    const char* names[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    for (const auto* output : cell.cell.outputs())
        for (const char* name : names)
            for (double slew : grid.delay_slew)
                for (double load_value : grid.delay_load) {
                    const Record* record = find(cell, {JobKind::delay, output->name, Edge::rise, slew, load_value});
                    auto value = field(record, name);
                    auto kit = shipped_value(shipped, header, cell.cell.name, output->name,
                                             cell.cell.clock, "rising_edge", name, slew, load_value,
                                             header.capacitance_unit);
                    if (value && kit && std::fabs(*kit) >= relative_floor)
                        errors["delays and slews (%)"].push_back(100 * std::fabs(*value - *kit) / std::fabs(*kit));
                }
    text << "\nMedian absolute error against the shipped tables, at shipped index points\n";
    for (const auto& [name, list] : errors)
        text << "  " << std::left << std::setw(24) << name << std::right << std::setw(10)
             << ps(median(list) * 1e-12, 2) << "  (" << list.size() << " points)\n";

    text << "\nLeft out of the written library\n";
    if (omitted.empty()) text << "  none\n";
    for (const auto& item : omitted) text << "  " << item.item << ": " << item.reason << '\n';
    return text.str();
}

}  // namespace slipcq::report
