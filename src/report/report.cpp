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

// Histogram bins, ps for errors and % for relative errors
const double bin_low   = -100;
const double bin_high  = 100;
const double bin_width = 10;
const int bar_limit    = 50;

// ============================================================================
// Record access
// ============================================================================

const Record* find(const Characterization& cell, const Job& job) {
    auto found = cell.records.find(job.key());
    return found == cell.records.end() ? nullptr : &found->second;
}

bool ok(const Record* record, const std::string& name) {
    return record && record->has(name + "_ok") && record->text(name + "_ok") == "1";
}

std::optional<double> field(const Record* record, const std::string& name) {
    if (!record || !record->has(name)) return std::nullopt;
    if (record->has(name + "_ok") && record->text(name + "_ok") != "1") return std::nullopt;
    return record->number(name);
}

// Window-end flag of a search; anything but 0 or 1 is garbled
std::optional<bool> window_end(const Record* record, const std::string& search) {
    const std::string name = search + "_at_window_end";
    if (!record || !record->has(name)) return std::nullopt;
    const std::string flag = record->text(name);
    if (flag != "0" && flag != "1")
        throw std::runtime_error(record->key + ": field '" + name + "' is neither 0 nor 1: " + flag);
    return flag == "1";
}

std::string flag_text(std::optional<bool> flag) {
    return flag ? (*flag ? "1" : "0") : "-";
}

std::optional<long> count(const Record* record, const std::string& name) {
    if (!record || !record->has(name)) return std::nullopt;
    return std::lround(record->number(name));
}

std::string ps(std::optional<double> seconds, int digits = 1) {
    if (!seconds) return "-";
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << *seconds * 1e12;
    return text.str();
}

std::string fixed(double value, int digits = 2) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

std::string quoted(const std::string& text) {
    std::string out = "\"";
    for (char c : text) out += c == '"' ? std::string("\"\"") : std::string(1, c);
    return out + "\"";
}

// A CSV field, quoted only where it holds a comma or a quote
std::string csv_text(const std::string& text) {
    return text.find_first_of(",\"") == std::string::npos ? text : quoted(text);
}

std::optional<double> difference(std::optional<double> a, std::optional<double> b) {
    return a && b ? std::optional<double>(*a - *b) : std::nullopt;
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

// ============================================================================
// Criteria
// ============================================================================

struct Criterion {
    const char* criterion;     // min_dq, glitch, pushout
    const char* constraint;    // setup, hold
    const char* field;         // record field of the offset
    const char* implied;       // record field of its clock-to-Q
    const char* timing_type;   // shipped table it is compared with
    std::string name() const { return std::string(criterion) + " " + constraint; }
};

const Criterion min_dq_setup  = {"min_dq",  "setup", "setup",         "tpcq",                     "setup_rising"};
const Criterion glitch_hold   = {"glitch",  "hold",  "hold",          "hold_clock_to_q",          "hold_rising"};
const Criterion pushout_setup = {"pushout", "setup", "pushout_setup", "pushout_setup_clock_to_q", "setup_rising"};
const Criterion pushout_hold  = {"pushout", "hold",  "pushout_hold",  "pushout_hold_clock_to_q",  "hold_rising"};

// Implied clock-to-Q, none where the pulse closing at a hold did not
// capture. A latch's pushout hold is a band search, so its implied run can
// fail the capture as the glitch hold's can.
std::string implied_ps(const Record* record, const Criterion& criterion, int digits) {
    const std::string implied = criterion.implied;
    if (record && implied == "hold_clock_to_q" && record->has("hold_clock_to_q_missing")) return "none";
    if (record && implied == "pushout_hold_clock_to_q" && ok(record, "pushout_hold") &&
        !record->has("pushout_hold_clock_to_q"))
        return "none";
    return ps(field(record, criterion.implied), digits);
}

// Transient runs behind one criterion at one point. A clock-to-Q run after
// a search is counted only where the search succeeded, because only then
// is it made. A point whose Tccq failed ran no search and has no count.
std::optional<long> criterion_runs(const Record* record, const Criterion& criterion) {
    auto tccq = count(record, "tccq_runs");
    auto search = count(record, std::string(criterion.field) + "_runs");
    if (!tccq || !search) return std::nullopt;
    const std::string name = criterion.field;
    if (name == "setup") {
        auto boundary = count(record, "boundary_runs");
        if (!boundary) return std::nullopt;
        return *tccq + *boundary + *search + (ok(record, "setup") ? 1 : 0);
    }
    if (name == "hold") return *search + (ok(record, "hold") ? 1 : 0);
    if (name == "pushout_setup") return *tccq + *search;

    // Pushout hold and its hold reference run
    return *search + 1;
}

std::string runs_text(std::optional<long> runs) {
    return runs ? std::to_string(*runs) : std::string("-");
}

// A latch's checks are against its enable's closing edge
std::string constraint_type(const Characterization& cell, const std::string& timing_type) {
    if (!cell.cell.latch()) return timing_type;
    auto at = timing_type.rfind("_rising");
    return at == std::string::npos ? timing_type : timing_type.substr(0, at) + "_falling";
}

std::optional<double> shipped_constraint(const Characterization& cell, const liberty::Group& shipped,
                                         const liberty::Header& header, const std::string& pin,
                                         const char* timing_type, Edge edge, double data, double clock) {
    return shipped_value(shipped, header, cell.cell.name, pin, cell.cell.clock, constraint_type(cell, timing_type),
                         characterize::constraint_table(edge), data, clock, header.time_unit);
}

// Delay arcs into an output: a flip-flop's from its clock, keyed without the
// related pin, and a latch's from D and from its enable
struct OutputArc {
    std::string keyed;
    std::string related;
    std::string timing_type;
};

std::vector<OutputArc> output_arcs(const characterize::CellDescription& cell, const characterize::Pin& output) {
    if (!cell.latch()) return {{"", cell.clock, "rising_edge"}};
    std::string data = output.followed();
    return {{data, data, "combinational"}, {cell.clock, cell.clock, "rising_edge"}};
}

// Value that OpenSTA checks at a grid point: the larger over the pin's
// states, with the window-end flag of any state. Empty where a state has no
// value.
struct Written {
    std::optional<double> value;
    bool flagged = false;
    bool missing = false;
};

Written written_value(const Characterization& cell, const std::string& pin, const char* name, Edge edge,
                      double data, double clock) {
    Written result;
    bool first = true;
    for (const auto* state : cell.cell.states_of(pin)) {
        const Record* record = find(cell, {JobKind::constraint, state->label, edge, data, clock});
        if (!record) {
            result.missing = true;
            result.value.reset();
            return result;
        }
        auto value = field(record, name);
        if (!value) {
            result.value.reset();
            return result;
        }
        auto flag = window_end(record, name);
        if (!flag) throw std::runtime_error(record->key + ": no field '" + std::string(name) + "_at_window_end'");
        result.flagged |= *flag;
        result.value = first ? *value : std::max(*result.value, *value);
        first = false;
    }
    return result;
}

// ============================================================================
// Error statistics
// ============================================================================

struct Tally {
    int shipped_points = 0;
    int failed = 0;
    int flagged = 0;
    int missing = 0;
    int near_zero = 0;
    std::vector<double> errors;     // ps
    std::vector<double> relative;   // %

    void add(const Tally& other) {
        shipped_points += other.shipped_points;
        failed += other.failed;
        flagged += other.flagged;
        missing += other.missing;
        near_zero += other.near_zero;
        errors.insert(errors.end(), other.errors.begin(), other.errors.end());
        relative.insert(relative.end(), other.relative.begin(), other.relative.end());
    }
};

// Errors are rounded to 1e-6 of their unit, so a difference of two decimal
// table values lands in the bin its printed value names.
double clean(double value) {
    return std::round(value * 1e6) / 1e6;
}

Tally tally(const Characterization& cell, const liberty::Group& shipped, const liberty::Header& header,
            const Criterion& criterion, Edge edge) {
    Tally result;
    for (const auto& pin : cell.cell.constrained)
        for (double data : cell.grid.constraint)
            for (double clock : cell.grid.constraint) {
                auto kit = shipped_constraint(cell, shipped, header, pin, criterion.timing_type, edge, data, clock);
                if (!kit) continue;
                ++result.shipped_points;
                auto written = written_value(cell, pin, criterion.field, edge, data, clock);
                if (written.missing) {
                    ++result.missing;
                    continue;
                }
                auto value = written.value;
                if (!value) {
                    ++result.failed;
                    continue;
                }
                if (written.flagged) {
                    ++result.flagged;
                    continue;
                }
                result.errors.push_back(clean((*value - *kit) * 1e12));
                if (std::fabs(*kit) >= relative_floor)
                    result.relative.push_back(clean(100 * (*value - *kit) / std::fabs(*kit)));
                else
                    ++result.near_zero;
            }
    return result;
}

std::vector<double> absolute(std::vector<double> values) {
    for (double& value : values) value = std::fabs(value);
    return values;
}

void line(std::ostream& text, const std::string& label, const std::string& value) {
    text << "  " << std::left << std::setw(40) << label << std::right << std::setw(10) << value << '\n';
}

void print_tally(std::ostream& text, const std::string& title, const Tally& result) {
    text << title << '\n';
    line(text, "shipped index points", std::to_string(result.shipped_points));
    line(text, "left out, search failed", std::to_string(result.failed));
    line(text, "left out, at a window end", std::to_string(result.flagged));
    line(text, "left out, no record", std::to_string(result.missing));

    line(text, "error points", std::to_string(result.errors.size()));
    if (result.errors.empty()) {
        text << "  no points\n";
    } else {
        line(text, "median |error| (ps)", fixed(median(absolute(result.errors))));
        line(text, "median error (ps)", fixed(median(result.errors)));
        text << draw(histogram(result.errors, bin_low, bin_high, bin_width), "ps");
    }

    line(text, "relative error points", std::to_string(result.relative.size()));
    line(text, "left out, |shipped| below 10 ps", std::to_string(result.near_zero));
    if (result.relative.empty()) {
        text << "  no points\n";
    } else {
        line(text, "median |relative error| (%)", fixed(median(absolute(result.relative))));
        text << draw(histogram(result.relative, bin_low, bin_high, bin_width), "%");
    }
    text << '\n';
}

void print_statistics(std::ostream& text, const std::vector<const Characterization*>& cells,
                      const liberty::Group& shipped, const liberty::Header& header, const std::string& scope) {
    text << std::string(80, '=') << '\n'
         << "Error against the shipped tables, " << scope << '\n'
         << std::string(80, '=') << "\n\n";
    bool latches = false;
    for (const auto* cell : cells) latches |= cell->cell.latch();
    for (const Criterion* criterion : {&min_dq_setup, &pushout_setup, &glitch_hold, &pushout_hold}) {
        std::string against = criterion->timing_type;
        if (latches) against += " (" + constraint_type(*cells.front(), criterion->timing_type) + " on a latch)";
        Tally both;
        for (Edge edge : {Edge::rise, Edge::fall}) {
            Tally kind;
            for (const auto* cell : cells) kind.add(tally(*cell, shipped, header, *criterion, edge));
            print_tally(text, criterion->name() + " against " + against + " " + characterize::constraint_table(edge) + ", " + scope,
                        kind);
            both.add(kind);
        }
        print_tally(text, criterion->name() + " against " + against + " rise_constraint and fall_constraint, " + scope,
                    both);
    }
}

// ============================================================================
// Per-point table
// ============================================================================

std::string offset_text(const Record* record, const Criterion& criterion) {
    auto value = field(record, criterion.field);
    if (!value) return "-";
    auto flag = window_end(record, criterion.field);
    return ps(value, 2) + (flag && *flag ? "*" : "");
}

void print_points(std::ostream& text, const Characterization& cell) {
    const Criterion* order[] = {&min_dq_setup, &pushout_setup, &glitch_hold, &pushout_hold};
    const char* implied[] = {"Tpcq", "clock-to-Q", "clock-to-Q", "clock-to-Q"};

    text << std::string(80, '=') << '\n'
         << "Criteria at every point, " << cell.cell.name << " (ps)\n"
         << std::string(80, '=') << "\n\n";
    text << std::setw(30) << "";
    for (const Criterion* criterion : order) text << std::setw(28) << criterion->name();
    text << '\n';
    text << std::left << std::setw(6) << "state" << std::setw(6) << "edge" << std::right << std::setw(9)
         << "D (ns)" << std::setw(9) << "CLK (ns)";
    for (size_t i = 0; i < 4; ++i)
        text << std::setw(11) << order[i]->constraint << std::setw(11) << implied[i] << std::setw(6) << "runs";
    text << '\n';

    for (const auto& state : cell.cell.states)
        for (Edge edge : {Edge::rise, Edge::fall})
            for (double data : cell.grid.constraint)
                for (double clock : cell.grid.constraint) {
                    const Record* record = find(cell, {JobKind::constraint, state.label, edge, data, clock});
                    text << std::left << std::setw(6) << state.label << std::setw(6) << measure::edge_name(edge)
                         << std::right << std::setw(9) << data * 1e9 << std::setw(9) << clock * 1e9;
                    for (const Criterion* criterion : order)
                        text << std::setw(11) << offset_text(record, *criterion) << std::setw(11)
                             << implied_ps(record, *criterion, 2) << std::setw(6)
                             << runs_text(criterion_runs(record, *criterion));
                    text << (record ? "" : "  no record") << '\n';
                }
    text << '\n';
}

}  // namespace

// ============================================================================
// Helpers
// ============================================================================

double median(std::vector<double> values) {
    if (values.empty()) throw std::invalid_argument("median of an empty list");
    std::sort(values.begin(), values.end());
    size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

Histogram histogram(const std::vector<double>& values, double low, double high, double width) {
    if (!(width > 0) || !(high > low)) throw std::invalid_argument("histogram needs a positive width and range");
    Histogram bins;
    bins.low = low;
    bins.width = width;
    bins.counts.assign(static_cast<size_t>(std::lround((high - low) / width)), 0);
    const double top = low + width * bins.counts.size();
    for (double value : values) {
        if (!std::isfinite(value)) throw std::invalid_argument("histogram of a value that is not finite");
        if (value < low) {
            ++bins.under;
        } else if (value >= top) {
            ++bins.over;
        } else {
            auto index = static_cast<size_t>(std::floor((value - low) / width));
            ++bins.counts[std::min(index, bins.counts.size() - 1)];
        }
    }
    return bins;
}

std::string draw(const Histogram& bins, const std::string& unit) {
    std::vector<std::pair<std::string, int>> rows;
    const double top = bins.low + bins.width * bins.counts.size();
    auto number = [](double value) {
        std::ostringstream text;
        text << value;
        return text.str();
    };
    rows.emplace_back("below " + number(bins.low) + " " + unit, bins.under);
    for (size_t i = 0; i < bins.counts.size(); ++i)
        rows.emplace_back("[" + number(bins.low + bins.width * i) + ", " + number(bins.low + bins.width * (i + 1)) +
                              ") " + unit,
                          bins.counts[i]);
    rows.emplace_back(number(top) + " " + unit + " and above", bins.over);

    size_t first = 0, last = rows.size();
    while (first < rows.size() && rows[first].second == 0) ++first;
    while (last > first && rows[last - 1].second == 0) --last;
    int most = 0;
    for (const auto& row : rows) most = std::max(most, row.second);
    const int per_mark = std::max(1, (most + bar_limit - 1) / bar_limit);

    std::ostringstream text;
    if (per_mark > 1) text << "    each # is " << per_mark << " points\n";
    for (size_t i = first; i < last; ++i) {
        text << "    " << std::left << std::setw(18) << rows[i].first << std::right << std::setw(6)
             << rows[i].second;
        if (rows[i].second > 0) text << "  " << std::string((rows[i].second + per_mark - 1) / per_mark, '#');
        text << '\n';
    }
    return text.str();
}

// ============================================================================
// Tables
// ============================================================================

std::string data_table(const Characterization& cell, double data_slew, double clock_slew,
                       const std::string& label) {
    const std::string& state = label.empty() ? cell.cell.states.front().label : label;
    std::ostringstream text;
    text << "Characterization Data Table, " << cell.cell.name << ", " << state << " " << data_slew * 1e9
         << " ns, " << cell.cell.clock << " " << clock_slew * 1e9 << " ns (ps)\n";
    text << std::setw(18) << "" << std::setw(40) << "reference notes" << std::setw(10) << "glitch"
         << std::setw(20) << "pushout setup" << std::setw(20) << "pushout hold" << '\n';
    text << std::left << std::setw(18) << "Output direction" << std::right;
    for (const char* name : {"Tccq", "Tpcq", "Tsetup", "Thold", "Tcq", "Tsetup", "Tcq", "Thold", "Tcq"})
        text << std::setw(10) << name;
    text << '\n';
    for (Edge edge : {Edge::rise, Edge::fall}) {
        const Record* record = find(cell, {JobKind::constraint, state, edge, data_slew, clock_slew});
        bool rising = (edge == Edge::rise) != cell.cell.state(state).inverted;
        text << std::left << std::setw(18) << (rising ? "Rising" : "Falling") << std::right
             << std::setw(10) << ps(field(record, "tccq")) << std::setw(10) << ps(field(record, "tpcq"))
             << std::setw(10) << ps(field(record, "setup")) << std::setw(10) << ps(field(record, "hold"))
             << std::setw(10) << implied_ps(record, glitch_hold, 1)
             << std::setw(10) << ps(field(record, "pushout_setup"))
             << std::setw(10) << implied_ps(record, pushout_setup, 1)
             << std::setw(10) << ps(field(record, "pushout_hold"))
             << std::setw(10) << implied_ps(record, pushout_hold, 1) << '\n';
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
            "hold_error_ps,pushout_setup_ps,pushout_setup_at_window_end,pushout_setup_clock_to_q_ps,"
            "hold_reference_ps,pushout_hold_ps,pushout_hold_at_window_end,pushout_hold_clock_to_q_ps,"
            "runs_pushout_setup,runs_pushout_hold,pushout_setup_error_ps,pushout_hold_error_ps,error\n";
    for (const auto& state : cell.cell.states)
        for (Edge edge : {Edge::rise, Edge::fall})
            for (double data : cell.grid.constraint)
                for (double clock : cell.grid.constraint) {
                    const auto& pin = state.pin;
                    const Record* record = find(cell, {JobKind::constraint, state.label, edge, data, clock});
                    auto setup = field(record, "setup");
                    auto hold = field(record, "hold");
                    auto late_setup = field(record, "pushout_setup");
                    auto late_hold = field(record, "pushout_hold");
                    auto kit_setup = shipped_constraint(cell, shipped, header, pin, "setup_rising", edge, data, clock);
                    auto kit_hold = shipped_constraint(cell, shipped, header, pin, "hold_rising", edge, data, clock);
                    auto runs = [&](const char* name) {
                        return record && record->has(name) ? record->text(name) : std::string("-");
                    };
                    text << csv_text(state.label) << ',' << measure::edge_name(edge) << ',' << data * 1e9 << ','
                         << clock * 1e9 << ',' << ps(field(record, "tccq"), 2) << ','
                         << ps(field(record, "boundary"), 2) << ',' << ps(setup, 2) << ','
                         << flag_text(window_end(record, "setup")) << ',' << ps(field(record, "tpcq"), 2)
                         << ',' << ps(hold, 2) << ',' << flag_text(window_end(record, "hold")) << ','
                         << ps(field(record, "hold_held"), 2) << ',' << ps(field(record, "hold_other"), 2)
                         << ',' << implied_ps(record, glitch_hold, 2) << ',' << runs("tccq_runs") << ','
                         << runs("boundary_runs") << ',' << runs("setup_runs") << ','
                         << runs("hold_runs") << ',' << runs("runs") << ',' << ps(kit_setup, 2) << ','
                         << ps(difference(setup, kit_setup), 2) << ',' << ps(kit_hold, 2) << ','
                         << ps(difference(hold, kit_hold), 2) << ',';

                    // Pushout criterion
                    text << ps(late_setup, 2) << ',' << flag_text(window_end(record, "pushout_setup")) << ','
                         << implied_ps(record, pushout_setup, 2) << ',' << ps(field(record, "hold_reference"), 2)
                         << ',' << ps(late_hold, 2) << ',' << flag_text(window_end(record, "pushout_hold")) << ','
                         << implied_ps(record, pushout_hold, 2) << ',' << runs("pushout_setup_runs") << ','
                         << runs("pushout_hold_runs") << ',' << ps(difference(late_setup, kit_setup), 2) << ','
                         << ps(difference(late_hold, kit_hold), 2) << ','
                         << (record && record->has("error") ? quoted(record->text("error")) : "")
                         << '\n';
                }
    return text.str();
}

std::string delays_csv(const Characterization& cell, const liberty::Group& shipped,
                       const liberty::Header& header) {
    std::ostringstream text;
    // A latch has two arcs into its output, so its rows name the related pin
    bool latch = cell.cell.latch();
    text << (latch ? "related_pin," : "") << "output,table,slew_ns,load_pf,slipcq_ps,shipped_ps,error_ps,error_pct\n";
    const char* names[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    for (const auto* output : cell.cell.outputs())
        for (const auto& arc : output_arcs(cell.cell, *output))
        for (const char* name : names)
            for (double slew : cell.grid.delay_slew)
                for (double load : cell.grid.delay_load) {
                    const Record* record =
                        find(cell, {JobKind::delay, output->name, Edge::rise, slew, load, arc.keyed});
                    auto value = field(record, name);
                    auto kit = shipped_value(shipped, header, cell.cell.name, output->name, arc.related,
                                             arc.timing_type, name, slew, load, header.capacitance_unit);
                    if (latch) text << arc.related << ',';
                    text << output->name << ',' << name << ',' << slew * 1e9 << ',' << load * 1e12
                         << ',' << ps(value, 2) << ',' << ps(kit, 2) << ',';
                    if (value && kit) {
                        text << ps(*value - *kit, 2) << ',';
                        if (std::fabs(*kit) >= relative_floor)
                            text << fixed(100 * (*value - *kit) / std::fabs(*kit));
                    } else {
                        text << "-,";
                    }
                    text << '\n';
                }
    return text.str();
}

namespace {

struct AsyncRow {
    std::string table;
    double slew = 0;
    double load = 0;
    std::optional<double> value;
    std::optional<double> kit;
    std::string state;
};

// Every table point of one clear or preset arc, with the shipped value of
// the same arc where the point is a shipped index
std::vector<AsyncRow> async_rows(const Characterization& cell, const liberty::Group& shipped,
                                 const liberty::Header& header, const characterize::AsyncArc& arc) {
    std::vector<AsyncRow> rows;
    std::string edge = arc.output_rises ? "rise" : "fall";
    for (const std::string& table : {"cell_" + edge, edge + "_transition"})
        for (double slew : cell.grid.delay_slew)
            for (double load : cell.grid.delay_load) {
                const Record* record = find(cell, {JobKind::async, arc.output, Edge::rise, slew, load, arc.pin});
                AsyncRow row{table, slew, load, field(record, table),
                             shipped_value(shipped, header, cell.cell.name, arc.output, arc.pin, arc.timing_type,
                                           table, slew, load, header.capacitance_unit),
                             record && record->has("slowest_state") ? record->text("slowest_state") : ""};
                rows.push_back(row);
            }
    return rows;
}

}  // namespace

std::string async_csv(const Characterization& cell, const liberty::Group& shipped,
                      const liberty::Header& header) {
    std::ostringstream text;
    text << "related_pin,output,timing_type,table,slew_ns,load_pf,slipcq_ps,shipped_ps,error_ps,error_pct,"
            "slowest_state\n";
    for (const auto& arc : cell.cell.async_arcs)
        for (const auto& row : async_rows(cell, shipped, header, arc)) {
            text << arc.pin << ',' << arc.output << ',' << arc.timing_type << ',' << row.table << ','
                 << row.slew * 1e9 << ',' << row.load * 1e12 << ',' << ps(row.value, 2) << ',' << ps(row.kit, 2)
                 << ',';
            if (row.value && row.kit) {
                text << ps(*row.value - *row.kit, 2) << ',';
                if (std::fabs(*row.kit) >= relative_floor) text << fixed(100 * (*row.value - *row.kit) / std::fabs(*row.kit));
            } else {
                text << "-,";
            }
            text << ',' << row.state << '\n';
        }
    return text.str();
}

// ============================================================================
// Summary
// ============================================================================

std::string summary(const Characterization& cell, const liberty::Group& shipped,
                    const liberty::Header& header,
                    const std::vector<characterize::Omission>& omitted, double load) {
    std::ostringstream text;
    const auto& grid = cell.grid;
    text << "Cell " << cell.cell.name << ", constraint load " << load * 1e15 << " fF on every output.\n\n";

    // Side levels of each constrained state
    text << "Side levels held by the searches of each constrained state\n";
    for (const auto& state : cell.cell.states) {
        text << "  " << std::left << std::setw(18) << state.label << std::right;
        for (const auto& [name, level] : state.side) text << " " << name << "=" << level;
        text << "  (" << state.output << (state.inverted ? " moves against " : " follows ") << state.pin << ")\n";
    }
    text << '\n';

    // Data tables at the fastest and slowest slew pairs
    text << "Tcq is the clock-to-Q at the offset of the criterion named above it, and none marks a hold\n"
            "whose pulse did not capture.\n\n";
    for (const auto& state : cell.cell.states)
        for (double data : {grid.constraint.front(), grid.constraint.back()})
            for (double clock : {grid.constraint.front(), grid.constraint.back()})
                text << data_table(cell, data, clock, state.label) << '\n';

    // Runs per point
    text << "Simulations per constraint point (both data edges, each search). The total also counts\n"
            "Tpcq, the glitch hold's clock-to-Q run and the hold reference run.\n";
    text << std::setw(68) << "" << std::setw(8) << "min_dq" << std::setw(8) << "glitch" << std::setw(10)
         << "pushout" << std::setw(10) << "pushout" << '\n';
    text << std::left << std::setw(18) << "state" << std::setw(24) << "slew pair (ns)" << std::right << std::setw(8)
         << "edge" << std::setw(8) << "tccq" << std::setw(10) << "boundary" << std::setw(8) << "setup"
         << std::setw(8) << "hold" << std::setw(10) << "setup" << std::setw(10) << "hold" << std::setw(8)
         << "total" << '\n';
    for (const auto& state : cell.cell.states)
        for (double data : {grid.constraint.front(), grid.constraint.back()})
            for (double clock : {grid.constraint.front(), grid.constraint.back()})
                for (Edge edge : {Edge::rise, Edge::fall}) {
                    const Record* record = find(cell, {JobKind::constraint, state.label, edge, data, clock});
                    auto runs = [&](const char* name) {
                        return record && record->has(name) ? record->text(name) : std::string("-");
                    };
                    std::ostringstream pair;
                    pair << data * 1e9 << " / " << clock * 1e9;
                    text << std::left << std::setw(18) << state.label << std::setw(24) << pair.str() << std::right
                         << std::setw(8) << measure::edge_name(edge) << std::setw(8) << runs("tccq_runs")
                         << std::setw(10) << runs("boundary_runs") << std::setw(8) << runs("setup_runs")
                         << std::setw(8) << runs("hold_runs") << std::setw(10) << runs("pushout_setup_runs")
                         << std::setw(10) << runs("pushout_hold_runs") << std::setw(8) << runs("runs") << '\n';
                }

    // Kit medians of the written values, per pin
    std::map<std::string, std::vector<double>> errors;
    for (const auto& pin : cell.cell.constrained)
        for (Edge edge : {Edge::rise, Edge::fall})
            for (double data : grid.constraint)
                for (double clock : grid.constraint)
                    for (const Criterion* criterion : {&min_dq_setup, &glitch_hold, &pushout_setup, &pushout_hold}) {
                        auto value = written_value(cell, pin, criterion->field, edge, data, clock).value;
                        auto kit = shipped_constraint(cell, shipped, header, pin, criterion->timing_type, edge,
                                                      data, clock);
                        if (value && kit)
                            errors[pin + " " + constraint_type(cell, criterion->timing_type) + " " +
                                   criterion->criterion + " (ps)"]
                                .push_back(std::fabs(*value - *kit) * 1e12);
                    }
    const char* names[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    for (const auto* output : cell.cell.outputs())
        for (const auto& arc : output_arcs(cell.cell, *output))
        for (const char* name : names)
            for (double slew : grid.delay_slew)
                for (double load_value : grid.delay_load) {
                    const Record* record =
                        find(cell, {JobKind::delay, output->name, Edge::rise, slew, load_value, arc.keyed});
                    auto value = field(record, name);
                    auto kit = shipped_value(shipped, header, cell.cell.name, output->name, arc.related,
                                             arc.timing_type, name, slew, load_value, header.capacitance_unit);
                    std::string key = cell.cell.latch() ? arc.related + " " + arc.timing_type + " delays and slews (%)"
                                                        : "delays and slews (%)";
                    if (value && kit && std::fabs(*kit) >= relative_floor)
                        errors[key].push_back(100 * std::fabs(*value - *kit) / std::fabs(*kit));
                }
    for (const auto& arc : cell.cell.async_arcs)
        for (const auto& row : async_rows(cell, shipped, header, arc))
            if (row.value && row.kit && std::fabs(*row.kit) >= relative_floor)
                errors[arc.timing_type + " arcs (%)"].push_back(100 * std::fabs(*row.value - *row.kit) /
                                                                std::fabs(*row.kit));
    text << "\nMedian absolute error against the shipped tables, at shipped index points\n";
    for (const auto& [name, list] : errors)
        text << "  " << std::left << std::setw(28) << name << std::right << std::setw(10) << fixed(median(list))
             << "  (" << list.size() << " points)\n";

    text << "\nLeft out of the written library\n";
    if (omitted.empty()) text << "  none\n";
    for (const auto& item : omitted) text << "  " << item.item << ": " << item.reason << '\n';
    return text.str();
}

// ============================================================================
// Comparison
// ============================================================================

std::string comparison_text(const std::vector<Characterization>& cells, const liberty::Group& shipped,
                            const liberty::Header& header, std::optional<double> load) {
    std::ostringstream text;
    std::ostringstream loaded;
    if (load)
        loaded << "with every output loaded by " << *load * 1e15 << " fF";
    else
        loaded << "with every output loaded by the constraint load stated in each cell's summary";
    text << "Setup and hold were found by three criteria, least D-to-Q delay (min_dq) for setup, a Q glitch of "
            "5 % of VDD for hold, and clock-to-Q pushout to 1.10 times its reference for both, "
         << loaded.str() << ".\n\n";

    text << "Values are in ps. A value marked * lies at a window end, and - marks a failed search or a\n"
            "missing record. The runs column counts the transient simulations behind each criterion at\n"
            "the point. The min_dq setup counts Tccq, the capture boundary bisection, the narrowing sweep\n"
            "and the Tpcq run. The pushout setup counts Tccq and its bisection, whose last passing run\n"
            "gives its clock-to-Q. The glitch hold counts both bisections (Q held and Q from the other\n"
            "level) and its clock-to-Q run. The pushout hold counts its bisection and the hold reference\n"
            "run. A clock-to-Q run after a search is counted only where the search succeeded, because\n"
            "only then is it made, and Tccq is counted under both setup criteria.\n\n"
            "Errors are Slipcq minus shipped, taken at the shipped index points only, with setup\n"
            "criteria against setup_rising and hold criteria against hold_rising. The rising data edge\n"
            "is compared with rise_constraint and the falling edge with fall_constraint. The relative\n"
            "error is the error divided by |shipped|, and it is left out where |shipped| is below 10 ps.\n"
            "Failed searches, results at a window end and missing records are left out of the\n"
            "statistics and counted. Histogram bins are 10 ps (or 10 %) wide from -100 to 100 with an\n"
            "underflow and an overflow bin. A value on an edge is counted in the bin above it, and empty\n"
            "bins at either end are not printed.\n\n";

    for (const auto& cell : cells) print_points(text, cell);

    std::vector<const Characterization*> all;
    for (const auto& cell : cells) all.push_back(&cell);
    if (cells.size() > 1)
        for (const auto& cell : cells) print_statistics(text, {&cell}, shipped, header, cell.cell.name);
    std::string scope = "all cells";
    if (cells.size() == 1) scope += " (" + cells.front().cell.name + ")";
    print_statistics(text, all, shipped, header, scope);
    return text.str();
}

std::string comparison_csv(const Characterization& cell, const liberty::Group& shipped,
                           const liberty::Header& header) {
    std::ostringstream text;
    text << "cell,pin,edge,data_slew_ns,clock_slew_ns,criterion,constraint,value_ps,at_window_end,"
            "implied_clock_to_q_ps,runs,shipped_ps,error_ps,error_pct\n";
    for (const auto& state : cell.cell.states)
        for (Edge edge : {Edge::rise, Edge::fall})
            for (double data : cell.grid.constraint)
                for (double clock : cell.grid.constraint) {
                    const auto& pin = state.pin;
                    const Record* record = find(cell, {JobKind::constraint, state.label, edge, data, clock});
                    for (const Criterion* criterion : {&min_dq_setup, &glitch_hold, &pushout_setup, &pushout_hold}) {
                        auto value = field(record, criterion->field);
                        auto kit = shipped_constraint(cell, shipped, header, pin, criterion->timing_type, edge,
                                                      data, clock);
                        text << cell.cell.name << ',' << csv_text(state.label) << ',' << measure::edge_name(edge) << ','
                             << data * 1e9 << ',' << clock * 1e9 << ',' << criterion->criterion << ','
                             << criterion->constraint << ',' << ps(value, 2) << ','
                             << flag_text(window_end(record, criterion->field)) << ','
                             << implied_ps(record, *criterion, 2) << ','
                             << runs_text(criterion_runs(record, *criterion)) << ',' << ps(kit, 2) << ',';
                        if (value && kit) {
                            text << ps(*value - *kit, 2) << ',';
                            if (std::fabs(*kit) >= relative_floor)
                                text << fixed(100 * (*value - *kit) / std::fabs(*kit));
                        } else {
                            text << "-,-";
                        }
                        text << '\n';
                    }
                }
    return text.str();
}

}  // namespace slipcq::report
