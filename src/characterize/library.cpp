// ----------------------------------------------------------------------------
// library.cpp -- Liberty models from characterization records
// ----------------------------------------------------------------------------
#include "characterize/library.h"

#include <cmath>
#include <fstream>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace slipcq::characterize {

namespace {

const char* constraint_name = "slipcq_constraint";
const char* delay_name = "slipcq_delay";

bool same_index(const std::vector<double>& a, const std::vector<double>& b) {
    if (a.size() != b.size()) return false;
    for (size_t i = 0; i < a.size(); ++i)
        if (std::fabs(a[i] - b[i]) > 1e-9 * std::max(1.0, std::fabs(b[i]))) return false;
    return true;
}

std::vector<double> scaled(const std::vector<double>& values, double unit) {
    std::vector<double> out;
    for (double value : values) out.push_back(value / unit);
    return out;
}

std::string size_name(const std::string& base, size_t rows, size_t columns) {
    return base + "_" + std::to_string(rows) + "x" + std::to_string(columns);
}

const Record* lookup(const Characterization& cell, const Job& job) {
    auto found = cell.records.find(job.key());
    return found == cell.records.end() ? nullptr : &found->second;
}

std::string problem(const Record* record, const std::string& field) {
    if (!record) return "no record";
    if (record->has(field + "_ok")) {
        if (record->text(field + "_ok") != "1")
            return record->has(field + "_error") ? record->text(field + "_error") : "search failed";
        if (record->text(field + "_at_window_end") == "1") return "result at a window end";
        return "";
    }
    if (record->has("error")) return record->text("error");
    if (!record->has(field)) return "no " + field;
    return "";
}

// when and sdf_cond of one side state: the side levels in which the pin's
// states differ, in the order of the side map
std::pair<std::string, std::string> state_condition(const ConstraintState& state,
                                                    const std::vector<const ConstraintState*>& states) {
    std::string when;
    std::string sdf_cond;
    for (const auto& [pin, level] : state.side) {
        bool differs = false;
        for (const auto* other : states) {
            auto found = other->side.find(pin);
            differs |= found == other->side.end() || found->second != level;
        }
        if (!differs) continue;
        when += (when.empty() ? "" : " & ") + std::string(level ? "" : "!") + pin;
        sdf_cond += (sdf_cond.empty() ? "" : " && ") + pin + " == 1'b" + std::to_string(level);
    }
    if (when.empty())
        throw std::runtime_error(state.label + ": side levels equal to another state's of " + state.pin);
    return {when, sdf_cond};
}

}  // namespace

const char* constraint_table(Edge edge) {
    return edge == Edge::rise ? "rise_constraint" : "fall_constraint";
}

Criteria notes_criteria() {
    return {"notes", "setup", "hold",
            "Setup by least D-to-Q delay (narrowing sweep to a span of 50 ps or less); hold by "
            "5 % Q glitch, the later of Q held at the captured level and Q captured from the "
            "other level. Characterized by Slipcq on plain netlists with ngspice.",
            "min_dq", "glitch",
            "On a latch, setup and hold are checked against the enable's closing edge; setup is "
            "the latest data edge whose D-to-Q lies at most 1 ps above the flat D-to-Q through "
            "the open latch, and hold is the same 5 % Q glitch."};
}

Criteria pushout_criteria() {
    return {"pushout", "pushout_setup", "pushout_hold",
            "Setup and hold by clock-to-Q pushout: the offset at which clock-to-Q reaches "
            "1.10 times its reference (Tccq with D 1 ns plus one data ramp ahead of the clock "
            "for setup; the data pulse's clock-to-Q with the late edge 1 ns plus one data ramp "
            "after the clock for hold), bisected to 1 ps. Characterized by Slipcq on plain "
            "netlists with ngspice.",
            "pushout", "pushout",
            "On a latch, setup and hold are checked against the enable's closing edge; setup is "
            "the offset at which D-to-Q reaches 1.10 times the flat D-to-Q through the open latch, "
            "and hold is the least offset at which Q stays within 10 % of VDD of the captured "
            "level."};
}

std::string library_comment(const Criteria& criteria, const std::vector<Characterization>& cells,
                            const std::string& note) {
    std::string comment = criteria.comment;
    bool latch = false;
    for (const auto& cell : cells) latch |= cell.cell.latch();
    if (latch) comment += " " + criteria.latch_comment;
    if (!note.empty()) comment += " " + note;
    return comment;
}

LeftOutArcs read_arc_misses(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot read the per-arc record");
    auto split = [](const std::string& line) {
        std::vector<std::string> fields;
        std::string field;
        std::istringstream parts(line);
        while (std::getline(parts, field, '\t')) fields.push_back(field);
        return fields;
    };

    LeftOutArcs misses;
    std::map<std::string, size_t> column;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        if (line.empty() || line[0] == '#') continue;
        auto fields = split(line);
        std::string where = path + ":" + std::to_string(number);
        if (column.empty()) {
            for (size_t i = 0; i < fields.size(); ++i) column[fields[i]] = i;
            for (const char* name : {"arc", "criterion", "worst_error", "unit", "verdict"})
                if (!column.count(name)) throw std::runtime_error(where + ": header names no '" + name + "'");
            continue;
        }
        if (fields.size() != column.size()) throw std::runtime_error(where + ": garbled row");
        const auto& verdict = fields[column["verdict"]];
        if (verdict == "pass") continue;
        if (verdict != "miss") throw std::runtime_error(where + ": verdict '" + verdict + "'");
        misses[fields[column["arc"]] + " " + fields[column["criterion"]]] =
            "unseen-point error " + fields[column["worst_error"]] + " " + fields[column["unit"]] +
            " over its bound";
    }
    if (column.empty()) throw std::runtime_error(path + ": no header row");
    return misses;
}

std::vector<liberty::Template> grid_templates(const liberty::Header& header, const Grid& grid,
                                              const std::string& constraint_template,
                                              const std::string& delay_template) {
    auto shipped = [&](const std::string& name) -> const liberty::Template& {
        auto found = header.templates.find(name);
        if (found == header.templates.end())
            throw std::runtime_error(header.file + ": no template " + name);
        return found->second;
    };
    const auto& constraint = shipped(constraint_template);
    const auto& delay = shipped(delay_template);

    std::vector<liberty::Template> templates;
    auto constraint_index = scaled(grid.constraint, header.time_unit);
    liberty::Template written = constraint;
    written.kind = "lu_table_template";
    if (!(same_index(constraint.index.at(0), constraint_index) &&
          same_index(constraint.index.at(1), constraint_index))) {
        written.name = size_name(constraint_name, constraint_index.size(), constraint_index.size());
        written.index = {constraint_index, constraint_index};
    }
    templates.push_back(written);

    auto slews = scaled(grid.delay_slew, header.time_unit);
    auto loads = scaled(grid.delay_load, header.capacitance_unit);
    written = delay;
    written.kind = "lu_table_template";
    if (!(same_index(delay.index.at(0), slews) && same_index(delay.index.at(1), loads))) {
        written.name = size_name(delay_name, slews.size(), loads.size());
        written.index = {slews, loads};
    }
    templates.push_back(written);
    return templates;
}

Built build_library(const liberty::Header& header, const std::string& name,
                    const Criteria& criteria, const std::vector<Characterization>& cells,
                    const std::string& constraint_template, const std::string& delay_template,
                    const LeftOutArcs& left_out) {
    Built built;
    built.model.name = name;
    built.model.comment = criteria.comment;
    built.model.header = &header;
    double ns = header.time_unit;
    double pf = header.capacitance_unit;

    for (const auto& cell : cells) {
        // A grid of the same size on other indices gets a name of its own
        auto templates = grid_templates(header, cell.grid, constraint_template, delay_template);
        for (auto& candidate : templates) {
            std::string base = candidate.name;
            for (int variant = 1;; ++variant) {
                const liberty::Template* same = nullptr;
                for (const auto& existing : built.templates)
                    if (existing.name == candidate.name) same = &existing;
                if (!same) {
                    built.templates.push_back(candidate);
                    break;
                }
                bool equal = same->index.size() == candidate.index.size();
                for (size_t axis = 0; equal && axis < candidate.index.size(); ++axis)
                    equal = same_index(same->index[axis], candidate.index[axis]);
                if (equal) break;
                candidate.name = base + "_" + std::to_string(variant);
            }
        }
        const auto& constraint = templates[0];
        const auto& delay = templates[1];

        // Reason that a table missed its unseen-point bound, or none
        auto missed = [&](const std::string& pin, const std::string& related, const std::string& timing_type,
                          const std::string& table, const std::string& criterion) -> const std::string* {
            std::string arc = cell.cell.name + "/" + pin + "/" + related + "/" + timing_type + "/" + table;
            auto found = left_out.find(arc + " " + criterion);
            if (found == left_out.end()) return nullptr;
            built.omitted.push_back({arc, criterion + " " + found->second});
            return &found->second;
        };

        // Delay or slew table of one output on the cell's delay grid; the
        // first point without a value names the trouble in 'why'
        auto delay_table = [&](const std::string& table_name, JobKind kind, const std::string& output,
                               const std::string& related, std::string& why) {
            liberty::Table table;
            table.template_name = delay.name;
            table.index = delay.index;
            // A flip-flop's clock arcs are keyed without their related pin
            std::string keyed = kind == JobKind::delay && !cell.cell.latch() ? "" : related;
            for (double slew : cell.grid.delay_slew) {
                std::vector<double> row;
                for (double load : cell.grid.delay_load) {
                    const Record* record = lookup(cell, {kind, output, Edge::rise, slew, load, keyed});
                    std::string trouble = problem(record, table_name);
                    if (!trouble.empty() && why.empty()) why = trouble;
                    row.push_back(trouble.empty() ? record->number(table_name) / ns : 0);
                }
                table.values.push_back(row);
            }
            return table;
        };

        // Delay and slew tables of one output edge. OpenSTA reads a delay
        // table only with its slew table, so a pair goes out together when
        // either missed its unseen-point bound.
        auto delay_pair = [&](const std::string& edge, JobKind kind, const std::string& output,
                              const std::string& related, const std::string& timing_type, std::string& why) {
            std::vector<std::pair<std::string, liberty::Table>> pair;
            const std::string names[] = {"cell_" + edge, edge + "_transition"};
            bool out[2];
            for (int k = 0; k < 2; ++k) {
                pair.emplace_back(names[k], delay_table(names[k], kind, output, related, why));
                out[k] = missed(output, related, timing_type, names[k], "delay") != nullptr;
            }
            for (int k = 0; k < 2; ++k)
                if (out[1 - k] && !out[k])
                    built.omitted.push_back({cell.cell.name + "/" + output + "/" + related + "/" + timing_type + "/" +
                                                 names[k],
                                             "delay left out with " + names[1 - k] + ", which missed its bound"});
            if (out[0] || out[1]) pair.clear();
            return pair;
        };

        liberty::CellModel model;
        model.name = cell.cell.name;
        model.area = cell.cell.area;

        for (const auto& pin : cell.cell.pins) {
            liberty::PinModel out;
            out.name = pin.name;
            out.direction = pin.direction;
            out.clock = pin.clock;
            out.nextstate_type = pin.nextstate_type;
            out.function = pin.function;

            if (pin.direction == "input") {
                out.max_transition = cell.grid.constraint.back() / ns;
                const Record* record = lookup(cell,
                                              {JobKind::capacitance, pin.name, Edge::rise, 0, 0});
                std::string why = problem(record, "rise_capacitance");
                if (why.empty()) {
                    double rise = record->number("rise_capacitance") / pf;
                    double fall = record->number("fall_capacitance") / pf;
                    out.rise_capacitance = rise;
                    out.fall_capacitance = fall;
                    out.capacitance = 0.5 * (rise + fall);
                } else {
                    built.omitted.push_back({cell.cell.name + "/" + pin.name + "/capacitance", why});
                }
            } else {
                out.max_capacitance = cell.grid.delay_load.back() / pf;
            }

            // Setup and hold on constrained pins
            bool constrained = false;
            for (const auto& name_of : cell.cell.constrained) constrained |= name_of == pin.name;
            if (constrained) {
                struct Kind {
                    const char* timing_type;
                    std::string field;
                    std::string criterion;
                };
                // A latch is checked against its enable's closing edge
                const char* setup_type = cell.cell.latch() ? "setup_falling" : "setup_rising";
                const char* hold_type = cell.cell.latch() ? "hold_falling" : "hold_rising";
                const auto states = cell.cell.states_of(pin.name);
                for (const Kind& kind : {Kind{setup_type, criteria.setup_field, criteria.setup_criterion},
                                         Kind{hold_type, criteria.hold_field, criteria.hold_criterion}}) {
                    std::map<Edge, bool> left;
                    for (Edge edge : {Edge::rise, Edge::fall})
                        left[edge] = missed(pin.name, cell.cell.clock, kind.timing_type, constraint_table(edge),
                                            kind.criterion) != nullptr;

                    // Each side state keeps its own group under a when, and
                    // OpenSTA checks the larger after interpolating each. The
                    // larger taken point by point is not bilinear where the
                    // larger state changes inside an interval.
                    std::vector<liberty::TimingModel> groups;
                    std::string why;
                    for (const auto* state : states) {
                        liberty::TimingModel timing;
                        timing.related_pin = cell.cell.clock;
                        timing.timing_type = kind.timing_type;
                        if (states.size() > 1) {
                            auto [when, sdf_cond] = state_condition(*state, states);
                            timing.when = when;
                            timing.sdf_cond = sdf_cond;
                        }
                        for (Edge edge : {Edge::rise, Edge::fall}) {
                            liberty::Table table;
                            table.template_name = constraint.name;
                            table.index = constraint.index;
                            for (double data : cell.grid.constraint) {
                                std::vector<double> row;
                                for (double clock : cell.grid.constraint) {
                                    const Record* record =
                                        lookup(cell, {JobKind::constraint, state->label, edge, data, clock});
                                    std::string trouble = problem(record, kind.field);
                                    if (!trouble.empty() && why.empty()) {
                                        std::ostringstream text;
                                        text << state->label << " " << measure::edge_name(edge) << " at "
                                             << data / ns << "/" << clock / ns << " ns: " << trouble;
                                        why = text.str();
                                    }
                                    row.push_back(trouble.empty() ? record->number(kind.field) / ns : 0);
                                }
                                table.values.push_back(row);
                            }
                            if (!left[edge]) timing.tables.emplace_back(constraint_table(edge), table);
                        }
                        groups.push_back(timing);
                    }

                    // A state without a value leaves every state's group out
                    if (!why.empty())
                        built.omitted.push_back({cell.cell.name + "/" + pin.name + "/" + kind.timing_type, why});
                    else
                        for (const auto& timing : groups)
                            if (!timing.tables.empty()) out.timings.push_back(timing);
                }
            }

            // Clock-to-output tables, and a latch's arc from D through the
            // open latch
            if (pin.direction == "output") {
                std::vector<std::tuple<std::string, std::string, std::string>> arcs = {
                    {cell.cell.clock, "rising_edge", "non_unate"}};
                if (cell.cell.latch())
                    arcs.insert(arcs.begin(), {pin.followed(), "combinational",
                                               pin.inverted() ? "negative_unate" : "positive_unate"});
                for (const auto& [related, timing_type, sense] : arcs) {
                    liberty::TimingModel timing;
                    timing.related_pin = related;
                    timing.timing_type = timing_type;
                    timing.timing_sense = sense;
                    std::string why;
                    for (const std::string edge : {"rise", "fall"})
                        for (auto& [table_name, table] :
                             delay_pair(edge, JobKind::delay, pin.name, related, timing_type, why))
                            timing.tables.emplace_back(table_name, table);
                    std::string item = cell.cell.name + "/" + pin.name + "/" +
                                       (cell.cell.latch() ? related + "/" : "") + timing_type;
                    if (!why.empty())
                        built.omitted.push_back({item, why});
                    else if (!timing.tables.empty())
                        out.timings.push_back(timing);
                }
            }
            // Clear and preset arcs into this output
            if (pin.direction == "output") {
                for (const auto& arc : cell.cell.async_arcs) {
                    if (arc.output != pin.name) continue;
                    liberty::TimingModel timing;
                    timing.related_pin = arc.pin;
                    timing.timing_type = arc.timing_type;
                    timing.timing_sense = arc.timing_sense;
                    std::string edge = arc.output_rises ? "rise" : "fall";
                    std::string why;
                    for (auto& [table_name, table] :
                         delay_pair(edge, JobKind::async, pin.name, arc.pin, arc.timing_type, why))
                        timing.tables.emplace_back(table_name, table);
                    std::string item = cell.cell.name + "/" + pin.name + "/" + arc.pin + "/" + arc.timing_type;
                    if (!cell.grid.async_arcs)
                        built.omitted.push_back({item, "not on this grid"});
                    else if (!why.empty())
                        built.omitted.push_back({item, why});
                    else if (!timing.tables.empty())
                        out.timings.push_back(timing);
                }
            }
            model.pins.push_back(out);
        }

        liberty::SequentialModel ff;
        ff.group = cell.cell.storage();
        ff.state = cell.cell.ff_state;
        ff.state_negated = cell.cell.ff_state_negated;
        ff.attributes = cell.cell.ff;
        model.sequential = ff;
        if (!cell.cell.test_next_state.empty()) {
            liberty::TestCellModel test;
            for (const auto& pin : cell.cell.pins) {
                liberty::PinModel view;
                view.name = pin.name;
                view.direction = pin.direction;
                view.function = pin.function;
                view.signal_type = pin.signal_type;
                test.pins.push_back(view);
            }
            test.sequential = ff;
            for (auto& [name, value] : test.sequential.attributes)
                if (name == "next_state") value = cell.cell.test_next_state;
            model.test_cell = test;
        }
        built.model.cells.push_back(model);
    }
    built.model.templates = built.templates;
    return built;
}

}  // namespace slipcq::characterize
