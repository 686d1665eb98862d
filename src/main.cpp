// ----------------------------------------------------------------------------
// main.cpp -- slipcq command line
// ----------------------------------------------------------------------------
#include <CLI/CLI.hpp>
#include <unistd.h>

#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>

#include "characterize/constraint.h"
#include "characterize/corner.h"
#include "characterize/curve.h"
#include "characterize/jobs.h"
#include "characterize/library.h"
#include "liberty/liberty.h"
#include "liberty/writer.h"
#include "report/report.h"
#include "search/search.h"

namespace fs = std::filesystem;
using namespace slipcq;
using namespace slipcq::characterize;

namespace {

// ----------------------------------------------------------------------------
// Setup shared by every command
// ----------------------------------------------------------------------------

struct Context {
    CornerConfig corner;
    liberty::Group shipped;
    liberty::Header header;
    WorkerSetup worker;
};

std::string absolute(const std::string& path) { return fs::absolute(path).lexically_normal().string(); }

Context load(const std::string& corner_file, const std::string& cell_file, const std::string& run_root) {
    Context context;
    context.corner = read_corner(corner_file);
    const auto& corner = context.corner;
    context.shipped = liberty::read_file(corner.liberty);
    context.header = liberty::read_header(context.shipped, corner.liberty);
    const auto& header = context.header;
    if (header.input_threshold_rise != 50 || header.input_threshold_fall != 50 ||
        header.output_threshold_rise != 50 || header.output_threshold_fall != 50)
        throw std::runtime_error(corner.liberty + ": delay thresholds other than 50 % are not built yet");

    auto& worker = context.worker;
    worker.run_root = absolute(run_root);
    worker.spiceinit = corner.spiceinit;
    worker.kit = corner.kit;
    worker.cell = read_cell(cell_file);
    worker.cell.ports = read_ports(corner.netlist, worker.cell.name);
    worker.cell.area = read_area(corner.lef, worker.cell.name);

    auto& bench = worker.bench;
    auto delay = header.templates.find(corner.delay_template);
    if (delay == header.templates.end())
        throw std::runtime_error(corner.liberty + ": no template " + corner.delay_template);
    const auto& loads = delay->second.index.at(1);
    if (corner.load_index < 0 || corner.load_index >= static_cast<int>(loads.size()))
        throw std::runtime_error(corner.file + ": load_index outside the delay template");
    bench.frame.vdd = header.nom_voltage;
    bench.frame.slew_span = (header.slew_upper_rise - header.slew_lower_rise) / 100;
    bench.frame.slew_derate = header.slew_derate;
    bench.frame.fast_slew = delay->second.index.at(0).front() * header.time_unit;
    bench.temperature = header.nom_temperature;
    bench.models = corner.models;
    bench.netlist = corner.netlist;
    bench.decks = absolute(std::string(SLIPCQ_SOURCE_DIR) + "/decks");
    bench.constraint_load = loads[corner.load_index] * header.capacitance_unit;
    bench.least_load = loads.front() * header.capacitance_unit;
    bench.max_step = corner.max_step;
    bench.delay_threshold = header.output_threshold_rise / 100;
    bench.slew_lower = header.slew_lower_rise / 100;
    bench.slew_upper = header.slew_upper_rise / 100;
    return context;
}

Grid make_grid(const Context& context, const std::string& name) {
    auto found = context.corner.grids.find(name);
    if (found == context.corner.grids.end())
        throw std::runtime_error(context.corner.file + ": no grid '" + name + "'");
    const auto& spec = found->second;
    const auto& delay = context.header.templates.at(context.corner.delay_template);
    double ns = context.header.time_unit, pf = context.header.capacitance_unit;
    Grid grid;
    grid.async_arcs = spec.async_arcs;
    for (double value : spec.constraint_axis(context.worker.cell.name)) grid.constraint.push_back(value * ns);
    for (double value : spec.delay_slew.empty() ? delay.index.at(0) : spec.delay_slew)
        grid.delay_slew.push_back(value * ns);
    const auto& loads = spec.load_axis(context.worker.cell.name);
    for (double value : loads.empty() ? delay.index.at(1) : loads) grid.delay_load.push_back(value * pf);
    return grid;
}

int default_workers() {
    long count = sysconf(_SC_NPROCESSORS_ONLN);
    return count > 0 ? static_cast<int>(count) : 1;
}

void write_file(const fs::path& path, const std::string& text) {
    if (path.has_parent_path()) fs::create_directories(path.parent_path());
    std::ofstream out(path);
    out << text;
    if (!out) throw std::runtime_error(path.string() + ": cannot write");
}

void print_ps(const std::string& name, double seconds) {
    std::cout << name << " = " << std::fixed << std::setprecision(3) << seconds * 1e12
              << std::defaultfloat << '\n';
}

long resident_kib() {
    std::ifstream in("/proc/self/status");
    std::string line;
    while (std::getline(in, line))
        if (line.rfind("VmRSS:", 0) == 0) return std::stol(line.substr(6));
    throw std::runtime_error("no VmRSS in /proc/self/status");
}

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------

int characterize_command(const std::string& corner_file, const std::vector<std::string>& cell_files,
                         const std::string& grid_name, const std::string& out, const std::string& report_dir,
                         const std::string& run_root, int workers, bool reuse, bool resume,
                         const std::string& arc_record) {
    LeftOutArcs left_out_arcs;
    if (!arc_record.empty()) left_out_arcs = read_arc_misses(arc_record);
    std::vector<Characterization> cells;
    Context context;
    for (const auto& cell_file : cell_files) {
        context = load(corner_file, cell_file, run_root);
        Characterization cell;
        cell.cell = context.worker.cell;
        cell.grid = make_grid(context, grid_name);
        auto jobs = job_list(cell.cell, cell.grid);
        auto start = std::chrono::steady_clock::now();
        auto stored = fs::path(run_root) / (cell.cell.name + "." + grid_name + ".records.tsv");
        if (reuse) {
            std::cerr << cell.cell.name << ": " << jobs.size() << " jobs read from " << stored.string() << "\n";
            cell.records = read_records(stored, jobs);
        } else if (resume) {
            // Stored records of jobs still on the list are kept, the rest run
            auto stored_records = fs::exists(stored) ? read_stored_records(stored)
                                                     : std::map<std::string, Record>{};
            auto missing = jobs_to_run(jobs, stored_records, cell.records);
            std::cerr << cell.cell.name << ": " << cell.records.size() << " jobs read from " << stored.string()
                      << ", " << missing.size() << " on " << workers << " workers\n";
            if (!missing.empty())
                for (auto& [key, record] : run_pool(context.worker, missing, workers)) cell.records[key] = record;
        } else {
            std::cerr << cell.cell.name << ": " << jobs.size() << " jobs on " << workers << " workers\n";
            cell.records = run_pool(context.worker, jobs, workers);
        }
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::cerr << cell.cell.name << ": done in " << std::fixed << std::setprecision(1) << seconds << " s\n";
        cells.push_back(cell);
    }

    // One library per criterion pair, the same delays and capacitances in each
    std::vector<Omission> left_out;
    std::vector<std::string> written;
    const auto& note = context.corner.grids.at(grid_name).note;
    for (auto criteria : {notes_criteria(), pushout_criteria()}) {
        criteria.comment = library_comment(criteria, cells, note);
        std::string name = context.corner.library + "_" + criteria.suffix;
        auto built = build_library(context.header, name, criteria, cells,
                                   context.corner.constraint_template, context.corner.delay_template,
                                   left_out_arcs);
        write_file(fs::path(out) / (name + ".lib"), liberty::write_library(built.model));
        written.push_back((fs::path(out) / (name + ".lib")).string());

        std::string omitted;
        for (const auto& item : built.omitted) {
            omitted += item.item + "\t" + item.reason + "\n";
            bool known = false;
            for (const auto& other : left_out) known |= other.item == item.item && other.reason == item.reason;
            if (!known) left_out.push_back(item);
        }
        write_file(fs::path(report_dir) / (name + ".omitted.tsv"), omitted);
    }
    const std::string generated = "Generated by slipcq characterize --grid " + grid_name +
                                  " from its own ngspice runs; do not edit.\n\n";
    write_file(fs::path(report_dir) / "comparison.txt",
               generated + report::comparison_text(cells, context.shipped, context.header,
                                       context.worker.bench.constraint_load));
    for (const auto& cell : cells) {
        std::string base = (fs::path(report_dir) / cell.cell.name).string();
        write_file(base + ".points.csv", report::points_csv(cell, context.shipped, context.header));
        write_file(base + ".delays.csv", report::delays_csv(cell, context.shipped, context.header));
        if (!cell.cell.async_arcs.empty() && cell.grid.async_arcs)
            write_file(base + ".async.csv", report::async_csv(cell, context.shipped, context.header));
        std::string records;
        for (const auto& [key, record] : cell.records) records += record.line() + "\n";
        if (!reuse)
            write_file(fs::path(run_root) / (cell.cell.name + "." + grid_name + ".records.tsv"), records);
        write_file(base + ".comparison.csv", report::comparison_csv(cell, context.shipped, context.header));
        write_file(base + ".summary.txt",
                   generated + report::summary(cell, context.shipped, context.header, left_out,
                                   context.worker.bench.constraint_load));
    }
    for (const auto& path : written) std::cout << "wrote " << path << '\n';
    for (const auto& item : left_out) std::cout << "left out " << item.item << ": " << item.reason << '\n';
    return 0;
}

// Chosen jobs of a grid on a pool of its own, their records printed by key
int rerun_command(const std::string& corner_file, const std::string& cell_file, const std::string& grid_name,
                  const std::string& jobs_file, const std::string& run_root, int workers) {
    Context context = load(corner_file, cell_file, run_root);
    auto grid = make_grid(context, grid_name);
    std::ifstream in(jobs_file);
    if (!in) throw std::runtime_error(jobs_file + ": cannot read");
    auto jobs = pick_jobs(in, job_list(context.worker.cell, grid), context.header.time_unit,
                          context.header.capacitance_unit, jobs_file);
    auto records = run_pool(context.worker, jobs, workers);
    int status = 0;
    for (const auto& [key, record] : records) {
        std::cout << record.line() << '\n';
        if (record.has("error")) status = 1;
    }
    return status;
}

int jobs_command(const std::string& corner_file, const std::string& cell_file, const std::string& grid_name) {
    Context context = load(corner_file, cell_file, "build/run");
    for (const auto& job : job_list(context.worker.cell, make_grid(context, grid_name))) std::cout << job.key() << '\n';
    return 0;
}

int point_command(const std::string& corner_file, const std::string& cell_file, const std::string& run_root,
                  const std::string& pin, const std::string& edge_name, double data_slew,
                  double clock_slew) {
    Context context = load(corner_file, cell_file, run_root);
    Edge edge = edge_name == "rise" ? Edge::rise : Edge::fall;
    double ns = context.header.time_unit;
    Job job{JobKind::constraint, pin, edge, data_slew * ns, clock_slew * ns};
    auto records = run_here(context.worker, {job}, fs::path(run_root) / "point");
    const auto& record = records.at(job.key());

    std::cout << "data_slew_ns = " << data_slew << "\nclock_slew_ns = " << clock_slew << "\nedge = "
              << edge_name << '\n';
    auto print_search = [&](const std::string& field) {
        print_ps(field + "_ps", record.number(field));
        std::cout << field << "_ok = " << record.text(field + "_ok") << '\n'
                  << field << "_at_window_end = " << record.text(field + "_at_window_end") << '\n'
                  << field << "_runs = " << record.text(field + "_runs") << '\n';
    };
    if (record.has("tccq")) print_ps("tccq_ps", record.number("tccq"));
    if (record.has("boundary")) print_search("boundary");
    if (record.has("setup")) print_search("setup");
    if (record.has("tpcq")) print_ps("tpcq_ps", record.number("tpcq"));
    if (record.has("hold")) print_search("hold");
    if (record.has("hold_clock_to_q")) print_ps("hold_clock_to_q_ps", record.number("hold_clock_to_q"));
    if (record.has("hold_clock_to_q_missing")) std::cout << "hold_clock_to_q_missing = 1\n";
    if (record.has("pushout_setup")) print_search("pushout_setup");
    if (record.has("pushout_setup_clock_to_q"))
        print_ps("pushout_setup_clock_to_q_ps", record.number("pushout_setup_clock_to_q"));
    if (record.has("hold_reference")) print_ps("hold_reference_ps", record.number("hold_reference"));
    if (record.has("pushout_hold")) print_search("pushout_hold");
    if (record.has("pushout_hold_clock_to_q"))
        print_ps("pushout_hold_clock_to_q_ps", record.number("pushout_hold_clock_to_q"));
    std::cout << "runs = " << record.text("runs") << '\n';
    if (record.has("error")) {
        std::cerr << "error: " << record.text("error") << '\n';
        return 1;
    }
    return 0;
}

int delay_command(const std::string& corner_file, const std::string& cell_file, const std::string& run_root,
                  const std::vector<std::string>& outputs, double slew, double load_value,
                  const std::string& related) {
    Context context = load(corner_file, cell_file, run_root);
    const auto& cell = context.worker.cell;
    std::vector<std::string> chosen = outputs;
    if (chosen.empty())
        for (const auto* output : cell.outputs()) chosen.push_back(output->name);
    std::vector<Job> jobs;
    for (const auto& output : chosen) {
        // A latch's arcs are delay arcs from D or its enable, the enable's by default
        JobKind kind = cell.latch() || related.empty() ? JobKind::delay : JobKind::async;
        std::string from = cell.latch() && related.empty() ? cell.clock : related;
        jobs.push_back({kind, output, Edge::rise, slew * context.header.time_unit,
                        load_value * context.header.capacitance_unit, from});
    }
    auto records = run_here(context.worker, jobs, fs::path(run_root) / "delay");
    int status = 0;
    for (const auto& job : jobs) {
        const auto& record = records.at(job.key());
        if (record.has("error")) {
            std::cerr << "error: " << job.pin << ": " << record.text("error") << '\n';
            status = 1;
            continue;
        }
        for (const char* name : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
            if (record.has(name)) print_ps(job.pin + "_" + name + "_ps", record.number(name));
        if (record.has("slowest_state")) std::cout << job.pin << "_slowest_state = " << record.text("slowest_state") << '\n';
    }
    return status;
}

int capacitance_command(const std::string& corner_file, const std::string& cell_file,
                        const std::string& run_root) {
    Context context = load(corner_file, cell_file, run_root);
    std::vector<Job> jobs;
    for (const auto* input : context.worker.cell.inputs())
        jobs.push_back({JobKind::capacitance, input->name, Edge::rise, 0, 0});
    auto records = run_here(context.worker, jobs, fs::path(run_root) / "capacitance");
    int status = 0;
    for (const auto& job : jobs) {
        const auto& record = records.at(job.key());
        if (record.has("error")) {
            std::cerr << "error: " << job.pin << ": " << record.text("error") << '\n';
            status = 1;
            continue;
        }
        for (const char* name : {"rise_capacitance", "fall_capacitance"})
            std::cout << "cap_" << job.pin << "_" << std::string(name).substr(0, 4) << "_ff = " << std::fixed
                      << std::setprecision(4) << record.number(name) * 1e15 << std::defaultfloat << '\n';
    }
    return status;
}

int memory_command(const std::string& corner_file, const std::string& cell_file, const std::string& run_root,
                   int runs) {
    Context context = load(corner_file, cell_file, run_root);
    LocalSession local(context.worker, fs::path(run_root) / "memory");
    FlopBench bench(local.session(), context.worker.cell, context.worker.bench);
    SlewPair slews{context.worker.bench.frame.fast_slew, context.worker.bench.frame.fast_slew};
    double tccq = bench.tccq("D", Edge::rise, slews);
    bench.capture("D", Edge::rise, slews, 0.2e-9, tccq);
    long first = resident_kib();
    for (int i = 0; i < runs; ++i) bench.capture("D", Edge::rise, slews, 0.2e-9 - i * 1e-12, tccq);
    long last = resident_kib();
    std::cout << "runs = " << runs << "\nresident_after_first_kib = " << first
              << "\nresident_after_runs_kib = " << last << "\ngrowth_kib = " << last - first << '\n';
    return 0;
}

int curve_command(const std::string& corner_file, const std::string& cell_file, const std::string& run_root,
                  const std::string& pin, const std::string& edge_name, double data_slew, double clock_slew,
                  double from_ps, double to_ps, int count, std::optional<double> hold_ps,
                  const std::string& waves) {
    Context context = load(corner_file, cell_file, run_root);
    double ns = context.header.time_unit;
    CurveRequest request;
    request.pin = pin;
    request.edge = edge_name == "rise" ? Edge::rise : Edge::fall;
    request.slews = {data_slew * ns, clock_slew * ns};
    request.from = from_ps * 1e-12;
    request.to = to_ps * 1e-12;
    request.count = count;
    if (hold_ps) request.hold = *hold_ps * 1e-12;
    request.waves = waves;
    return characterize::curve_command(context.worker, request, std::cout);
}

// Delay bench: the load-scaled step against a 0.1 ps step at the least and
// the search load, fastest and slowest clock, each slew threshold crossing
int delay_convergence(const Context& context, spice::Session& session) {
    const auto& delay = context.header.templates.at(context.corner.delay_template);
    double ns = context.header.time_unit, pf = context.header.capacitance_unit;
    const double bound = 0.2e-12;
    auto reference_setup = context.worker.bench;
    reference_setup.max_step = reference_setup.least_step = 0.1e-12;
    FlopBench reference(session, context.worker.cell, reference_setup);
    FlopBench ruled(session, context.worker.cell, context.worker.bench);

    std::cout << "\ndelay bench: load-scaled step against a 0.1 ps step\n"
              << "output  slew_ns  load_pf  edge  step_ps  first_ps  delay_ps  last_ps  error_ps\n";
    double worst = 0;
    for (double slew : {delay.index.at(0).front(), delay.index.at(0).back()})
        for (double load : {delay.index.at(1).front(), delay.index.at(1).at(context.corner.load_index)})
            for (const auto* output : context.worker.cell.outputs())
                for (Edge edge : {Edge::rise, Edge::fall}) {
                    auto fine = reference.delay(output->name, edge, slew * ns, load * pf, load * pf);
                    auto coarse = ruled.delay(output->name, edge, slew * ns, load * pf, load * pf);
                    double error = std::max({std::fabs(coarse.first - fine.first),
                                             std::fabs(coarse.delay - fine.delay),
                                             std::fabs(coarse.first + coarse.transition -
                                                       fine.first - fine.transition)});
                    worst = std::max(worst, error);
                    std::cout << std::defaultfloat << std::setprecision(6) << output->name << "  " << slew
                              << "  " << load << "  " << measure::edge_name(edge) << "  "
                              << ruled.delay_step(load * pf) * 1e12 << std::fixed << std::setprecision(3)
                              << "  " << coarse.first * 1e12 << "  " << coarse.delay * 1e12 << "  "
                              << (coarse.first + coarse.transition) * 1e12 << "  " << error * 1e12
                              << std::defaultfloat << '\n';
                }
    std::cout << "delay_worst_error_ps = " << worst * 1e12 << '\n';
    if (worst > bound) {
        std::cerr << "error: the delay bench's step rule misses " << bound * 1e12 << " ps\n";
        return 1;
    }
    return 0;
}

int convergence_command(const std::string& corner_file, const std::string& cell_file,
                        const std::string& run_root, const std::vector<double>& steps_ps,
                        bool searches) {
    Context context = load(corner_file, cell_file, run_root);
    LocalSession local(context.worker, fs::path(run_root) / "convergence");
    auto& session = local.session();

    const auto& grid = context.corner.grids.at("refined").constraint;
    double ns = context.header.time_unit;
    std::vector<SlewPair> pairs = {{grid.front() * ns, grid.front() * ns}, {grid.back() * ns, grid.back() * ns}};
    const double reference_step = 0.1e-12;
    const double bound = 0.2e-12;
    const double above_boundary = 20e-12;

    // Offsets fixed with the configured step: the capture boundary of each
    // pair and edge, plus 20 ps, where clock-to-Q is already pushed out
    struct Case {
        SlewPair slews;
        Edge edge;
        double setup;
    };
    std::vector<Case> cases;
    if (searches) {
        FlopBench bench(session, context.worker.cell, context.worker.bench);
        for (const auto& slews : pairs)
            for (Edge edge : {Edge::rise, Edge::fall}) {
                double tccq = bench.tccq("D", edge, slews);
                auto window = windows(context.worker.bench.frame, slews);
                auto boundary = search::bisect(
                    [&](double setup) { return bench.capture("D", edge, slews, setup, tccq).captured; },
                    window.setup_lo, window.setup_hi);
                if (!boundary.ok) throw std::runtime_error("convergence: " + boundary.error);
                cases.push_back({slews, edge, boundary.offset + above_boundary});
            }
    }

    std::cout << "step_ps  data_ns  clock_ns  edge  tccq_ps  cq_boundary_20ps_ps  seconds_per_run\n";
    std::vector<double> steps = {reference_step * 1e12};
    steps.insert(steps.end(), steps_ps.begin(), steps_ps.end());
    std::vector<std::pair<double, double>> reference(cases.size());
    std::map<double, double> worst;
    for (double step_ps : searches ? steps : std::vector<double>{}) {
        auto setup = context.worker.bench;
        setup.max_step = step_ps * 1e-12;
        FlopBench bench(session, context.worker.cell, setup);
        for (size_t k = 0; k < cases.size(); ++k) {
            const auto& item = cases[k];
            auto start = std::chrono::steady_clock::now();
            double tccq = bench.tccq("D", item.edge, item.slews);
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            auto pushed = bench.capture("D", item.edge, item.slews, item.setup, tccq);
            if (!pushed.captured) throw std::runtime_error("convergence: no capture 20 ps above the boundary");
            if (step_ps == steps.front()) reference[k] = {tccq, pushed.clock_to_q};
            double error = std::max(std::fabs(tccq - reference[k].first),
                                    std::fabs(pushed.clock_to_q - reference[k].second));
            worst[step_ps] = std::max(worst[step_ps], error);
            std::cout << std::defaultfloat << std::setprecision(6) << std::setw(7) << step_ps << "  "
                      << std::setw(7) << item.slews.data / ns << "  " << std::setw(8)
                      << item.slews.clock / ns << "  " << std::setw(4)
                      << measure::edge_name(item.edge) << "  " << std::fixed << std::setprecision(3)
                      << tccq * 1e12 << "  " << pushed.clock_to_q * 1e12 << "  " << std::setprecision(2)
                      << seconds << std::defaultfloat << '\n';
        }
    }

    if (!searches) {
        std::cout << "searches not run\n";
        return delay_convergence(context, session);
    }

    double chosen = 0;
    for (double step : steps_ps) {
        std::cout << "worst_error_ps[" << step << "] = " << worst[step] * 1e12 << '\n';
        if (worst[step] <= bound && step > chosen) chosen = step;
    }
    if (chosen == 0) {
        std::cerr << "error: no step within " << bound * 1e12 << " ps of the reference\n";
        return 1;
    }
    std::cout << "chosen_step_ps = " << chosen << '\n';
    return delay_convergence(context, session);
}

}  // namespace

int main(int argc, char** argv) {
    CLI::App app{"Slipcq: setup, hold and clock-to-Q characterization of sequential cells"};
    app.require_subcommand(1);

    std::string corner = "corners/typ.toml", run_root = "build/run";
    std::vector<std::string> cells = {"cells/sg13g2_dfrbp_1.toml"};

    auto* characterize = app.add_subcommand("characterize", "characterize cells into a Liberty library");
    std::string grid = "refined", out = "lib/typ", report_dir = "reports/typ";
    int workers = default_workers();
    characterize->add_option("--corner", corner)->check(CLI::ExistingFile);
    characterize->add_option("--cell", cells)->check(CLI::ExistingFile);
    characterize->add_option("--grid", grid);
    characterize->add_option("--out", out);
    characterize->add_option("--report", report_dir);
    characterize->add_option("--run-root", run_root);
    characterize->add_option("--workers", workers)->check(CLI::PositiveNumber);
    bool reuse = false;
    auto* reuse_flag = characterize->add_flag(
        "--reuse", reuse, "write libraries and reports from the records of an earlier run in --run-root");
    bool resume = false;
    characterize->add_flag("--resume", resume,
                           "keep the records of an earlier run in --run-root and run only the jobs they lack")
        ->excludes(reuse_flag);
    std::string arc_record;
    characterize->add_option("--leave-out-misses", arc_record,
                             "per-arc unseen-point record whose missed arcs are left out")
        ->check(CLI::ExistingFile);

    auto* point = app.add_subcommand("point", "searches at one slew point, printed as name = value");
    std::string cell = cells.front(), pin = "D", edge = "rise";
    double data_slew = 0, clock_slew = 0;
    point->add_option("--corner", corner)->check(CLI::ExistingFile);
    point->add_option("--cell", cell)->check(CLI::ExistingFile);
    point->add_option("--run-root", run_root);
    point->add_option("--pin", pin);
    point->add_option("--edge", edge)->check(CLI::IsMember({"rise", "fall"}));
    point->add_option("--data-slew", data_slew, "ns")->required()->check(CLI::PositiveNumber);
    point->add_option("--clock-slew", clock_slew, "ns")->required()->check(CLI::PositiveNumber);

    auto* rerun = app.add_subcommand("rerun", "chosen jobs of a grid, their records printed by key");
    std::string jobs_file;
    rerun->add_option("--corner", corner)->check(CLI::ExistingFile);
    rerun->add_option("--cell", cell)->check(CLI::ExistingFile);
    rerun->add_option("--grid", grid);
    rerun->add_option("--jobs", jobs_file, "job list file")->required()->check(CLI::ExistingFile);
    rerun->add_option("--run-root", run_root);
    rerun->add_option("--workers", workers)->check(CLI::PositiveNumber);

    auto* jobs = app.add_subcommand("jobs", "job keys of a cell's grid, one a line");
    jobs->add_option("--corner", corner)->check(CLI::ExistingFile);
    jobs->add_option("--cell", cell)->check(CLI::ExistingFile);
    jobs->add_option("--grid", grid);

    auto* delay = app.add_subcommand("delay", "clock-to-output, clear or preset delay and slew at one point");
    std::vector<std::string> outputs;
    std::string related;
    double slew = 0, load_value = 0;
    delay->add_option("--related", related,
                      "clear or preset pin, for its arc to each output; D or the enable on a latch");
    delay->add_option("--corner", corner)->check(CLI::ExistingFile);
    delay->add_option("--cell", cell)->check(CLI::ExistingFile);
    delay->add_option("--run-root", run_root);
    delay->add_option("--output", outputs, "outputs measured (default: every output of the cell)");
    delay->add_option("--slew", slew, "ns")->required()->check(CLI::PositiveNumber);
    delay->add_option("--load", load_value, "pF")->required()->check(CLI::PositiveNumber);

    auto* capacitance = app.add_subcommand("capacitance", "input capacitance by charge over swing");
    capacitance->add_option("--corner", corner)->check(CLI::ExistingFile);
    capacitance->add_option("--cell", cell)->check(CLI::ExistingFile);
    capacitance->add_option("--run-root", run_root);

    auto* memory = app.add_subcommand("memory", "resident size of one session after a count of runs");
    int runs = 40;
    memory->add_option("--corner", corner)->check(CLI::ExistingFile);
    memory->add_option("--cell", cell)->check(CLI::ExistingFile);
    memory->add_option("--run-root", run_root);
    memory->add_option("--runs", runs)->check(CLI::PositiveNumber);

    auto* convergence = app.add_subcommand("convergence", "transient step study");
    std::vector<double> steps = {1, 2, 5, 10, 20};
    convergence->add_option("--corner", corner)->check(CLI::ExistingFile);
    convergence->add_option("--cell", cell)->check(CLI::ExistingFile);
    convergence->add_option("--run-root", run_root);
    convergence->add_option("--steps", steps, "ps");
    bool delay_only = false;
    convergence->add_flag("--delay-only", delay_only, "study the delay bench's step rule alone");

    auto* curve = app.add_subcommand("curve", "capture bench across setup offsets as CSV, glitch waveforms at one hold");
    double from_ps = 0, to_ps = 0, hold_ps = 0;
    int count = 40;
    std::string waves;
    curve->add_option("--corner", corner)->check(CLI::ExistingFile);
    curve->add_option("--cell", cell)->check(CLI::ExistingFile);
    curve->add_option("--run-root", run_root);
    curve->add_option("--pin", pin);
    curve->add_option("--edge", edge)->check(CLI::IsMember({"rise", "fall"}));
    curve->add_option("--data-slew", data_slew, "ns")->required()->check(CLI::PositiveNumber);
    curve->add_option("--clock-slew", clock_slew, "ns")->required()->check(CLI::PositiveNumber);
    curve->add_option("--from-ps", from_ps, "first setup offset")->required();
    curve->add_option("--to-ps", to_ps, "last setup offset")->required();
    curve->add_option("--count", count, "offsets, both ends included")->check(CLI::Range(2, curve_limit));
    auto* hold_option = curve->add_option("--hold-ps", hold_ps, "hold offset of the glitch waveforms");
    auto* waves_option = curve->add_option("--waves", waves, "folder for the glitch waveforms");
    hold_option->needs(waves_option);
    waves_option->needs(hold_option);

    CLI11_PARSE(app, argc, argv);
    try {
        if (*characterize) return characterize_command(corner, cells, grid, out, report_dir, run_root, workers, reuse,
                                        resume, arc_record);
        if (*jobs) return jobs_command(corner, cell, grid);
        if (*rerun) return rerun_command(corner, cell, grid, jobs_file, run_root, workers);
        if (*point) return point_command(corner, cell, run_root, pin, edge, data_slew, clock_slew);
        if (*delay) return delay_command(corner, cell, run_root, outputs, slew, load_value, related);
        if (*capacitance) return capacitance_command(corner, cell, run_root);
        if (*memory) return memory_command(corner, cell, run_root, runs);
        if (*convergence) return convergence_command(corner, cell, run_root, steps, !delay_only);
        if (*curve)
            return curve_command(corner, cell, run_root, pin, edge, data_slew, clock_slew, from_ps, to_ps, count,
                                 hold_option->count() ? std::optional<double>(hold_ps) : std::nullopt, waves);
    } catch (const std::exception& error) {
        std::cerr << "slipcq: " << error.what() << '\n';
        return 2;
    }
    return 2;
}
