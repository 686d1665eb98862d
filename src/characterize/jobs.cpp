// ----------------------------------------------------------------------------
// jobs.cpp -- job list, result records and worker pool
// ----------------------------------------------------------------------------
#include "characterize/jobs.h"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <memory>
#include <sstream>
#include <stdexcept>

#include "characterize/constraint.h"

namespace slipcq::characterize {

namespace {

std::string number17(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.17g", value);
    return text;
}

const char* kind_name(JobKind kind) {
    switch (kind) {
    case JobKind::constraint: return "constraint";
    case JobKind::delay: return "delay";
    case JobKind::capacitance: return "capacitance";
    case JobKind::async: return "async";
    }
    return "?";
}

void put(Record& record, const std::string& prefix, const search::Result& result) {
    record.set(prefix + "_ok", result.ok ? "1" : "0");
    record.set(prefix, result.offset);
    record.set(prefix + "_at_window_end", result.at_window_end ? "1" : "0");
    record.set(prefix + "_runs", result.runs);
    record.set(prefix + "_steps", result.steps);
    record.set(prefix + "_rounds", result.rounds);
    record.set(prefix + "_moves", result.moves);
    record.set(prefix + "_widenings", result.widenings);
    if (!result.error.empty()) record.set(prefix + "_error", result.error);
}

// Loads of the other outputs besides the point's own: the grid's least load
// and none. At the least load the two coincide, so that run is made once.
std::vector<double> other_loads(const FlopBench& bench, double load) {
    std::vector<double> others;
    if (bench.cell().outputs().size() < 2) return others;
    if (bench.least_load() != load) others.push_back(bench.least_load());
    others.push_back(0.0);
    return others;
}

}  // namespace

// ----------------------------------------------------------------------------
// Jobs
// ----------------------------------------------------------------------------

std::string Job::key() const {
    std::ostringstream text;
    text << kind_name(kind) << ' ' << pin;
    if (kind == JobKind::async || (kind == JobKind::delay && !related.empty())) text << ' ' << related;
    if (kind == JobKind::constraint) text << ' ' << measure::edge_name(edge);
    if (kind != JobKind::capacitance) text << ' ' << number17(x) << ' ' << number17(y);
    return text.str();
}

std::vector<Job> job_list(const CellDescription& cell, const Grid& grid) {
    std::vector<Job> jobs;
    for (const auto& state : cell.states)
        for (Edge edge : {Edge::rise, Edge::fall})
            for (double data : grid.constraint)
                for (double clock : grid.constraint)
                    jobs.push_back({JobKind::constraint, state.label, edge, data, clock});

    // A flip-flop's outputs from the clock; a latch's from D and from its enable
    for (const auto* output : cell.outputs()) {
        std::vector<std::string> related = {""};
        if (cell.latch()) related = {output->followed(), cell.clock};
        for (const auto& from : related)
            for (double slew : grid.delay_slew)
                for (double load : grid.delay_load)
                    jobs.push_back({JobKind::delay, output->name, Edge::rise, slew, load, from});
    }
    for (const auto* input : cell.inputs())
        jobs.push_back({JobKind::capacitance, input->name, Edge::rise, 0, 0});
    if (grid.async_arcs)
        for (const auto& arc : cell.async_arcs)
            for (double slew : grid.delay_slew)
                for (double load : grid.delay_load)
                    jobs.push_back({JobKind::async, arc.output, Edge::rise, slew, load, arc.pin});
    return jobs;
}

std::vector<Job> pick_jobs(std::istream& in, const std::vector<Job>& list, double time_unit,
                           double capacitance_unit, const std::string& source) {
    std::vector<Job> picked;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        auto where = source + ":" + std::to_string(number);
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream split(line);
        std::vector<std::string> words;
        for (std::string word; split >> word;) words.push_back(word);
        if (words.empty()) continue;

        auto value = [&](const std::string& text, double unit) {
            char* end = nullptr;
            double parsed = std::strtod(text.c_str(), &end);
            if (end == text.c_str() || *end != '\0' || !(parsed > 0))
                throw std::runtime_error(where + ": '" + text + "' is not a positive number");
            return parsed * unit;
        };
        Job job;
        if (words[0] == "constraint" && words.size() == 5) {
            if (words[2] != "rise" && words[2] != "fall")
                throw std::runtime_error(where + ": edge '" + words[2] + "' is not rise or fall");
            job = {JobKind::constraint, words[1], words[2] == "rise" ? Edge::rise : Edge::fall,
                   value(words[3], time_unit), value(words[4], time_unit)};
        } else if (words[0] == "delay" && words.size() == 4) {
            job = {JobKind::delay, words[1], Edge::rise, value(words[2], time_unit),
                   value(words[3], capacitance_unit)};
        } else if (words[0] == "delay" && words.size() == 5) {
            job = {JobKind::delay, words[1], Edge::rise, value(words[3], time_unit),
                   value(words[4], capacitance_unit), words[2]};
        } else if (words[0] == "capacitance" && words.size() == 2) {
            job = {JobKind::capacitance, words[1], Edge::rise, 0, 0};
        } else if (words[0] == "async" && words.size() == 5) {
            job = {JobKind::async, words[1], Edge::rise, value(words[3], time_unit),
                   value(words[4], capacitance_unit), words[2]};
        } else {
            throw std::runtime_error(where + ": garbled job '" + line + "'");
        }

        bool known = false;
        for (const auto& candidate : list) known |= candidate.key() == job.key();
        if (!known) throw std::runtime_error(where + ": '" + job.key() + "' is not a job of the grid");
        for (const auto& earlier : picked)
            if (earlier.key() == job.key()) throw std::runtime_error(where + ": job named twice");
        picked.push_back(job);
    }
    if (picked.empty()) throw std::runtime_error(source + ": no job");
    return picked;
}

// ----------------------------------------------------------------------------
// Records
// ----------------------------------------------------------------------------

void Record::set(const std::string& name, double value) { fields[name] = number17(value); }

void Record::set(const std::string& name, const std::string& value) {
    std::string clean = value;
    for (auto& c : clean)
        if (c == '\t' || c == '\n' || c == '\r') c = ' ';
    fields[name] = clean;
}

double Record::number(const std::string& name) const {
    auto found = fields.find(name);
    if (found == fields.end()) throw std::runtime_error(key + ": no field '" + name + "'");
    char* end = nullptr;
    double value = std::strtod(found->second.c_str(), &end);
    if (end == found->second.c_str() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(key + ": field '" + name + "' is not a number: " + found->second);
    return value;
}

std::string Record::text(const std::string& name) const {
    auto found = fields.find(name);
    if (found == fields.end()) throw std::runtime_error(key + ": no field '" + name + "'");
    return found->second;
}

std::string Record::line() const {
    std::string out = key;
    for (const auto& [name, value] : fields) out += "\t" + name + "=" + value;
    return out;
}

Record Record::parse(const std::string& line) {
    std::istringstream split(line);
    Record record;
    std::string part;
    if (!std::getline(split, record.key, '\t') || record.key.empty())
        throw std::runtime_error("garbled record: '" + line + "'");
    while (std::getline(split, part, '\t')) {
        auto equal = part.find('=');
        if (equal == std::string::npos || equal == 0)
            throw std::runtime_error("garbled field '" + part + "' in record " + record.key);
        record.fields[part.substr(0, equal)] = part.substr(equal + 1);
    }
    return record;
}

namespace {

// Records of a file, one a line, merged by key; a garbled line throws
void merge_records(std::istream& in, std::map<std::string, Record>& records) {
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty()) continue;
        Record record = Record::parse(line);
        records[record.key] = record;
    }
}

}  // namespace

std::map<std::string, Record> read_stored_records(const std::filesystem::path& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path.string() + ": cannot read stored records");
    std::map<std::string, Record> records;
    merge_records(in, records);
    return records;
}

std::vector<Job> jobs_to_run(const std::vector<Job>& jobs, const std::map<std::string, Record>& stored,
                             std::map<std::string, Record>& kept) {
    std::vector<Job> missing;
    for (const auto& job : jobs) {
        auto found = stored.find(job.key());
        if (found == stored.end()) missing.push_back(job);
        else kept[job.key()] = found->second;
    }
    return missing;
}

std::map<std::string, Record> read_records(const std::filesystem::path& path,
                                           const std::vector<Job>& jobs) {
    auto records = read_stored_records(path);
    for (const auto& job : jobs)
        if (!records.count(job.key()))
            throw std::runtime_error(path.string() + ": no record for job '" + job.key() + "'");
    return records;
}

// ----------------------------------------------------------------------------
// One job
// ----------------------------------------------------------------------------

Record run_job(FlopBench& bench, const Job& job) {
    Record record;
    record.key = job.key();
    int before = bench.runs();
    try {
        if (job.kind == JobKind::constraint) {
            record.set("side", bench.side_text(job.pin));
            auto point = characterize_point(bench, job.pin, job.edge, {job.x, job.y});
            if (point.tccq_runs > 0) {
                record.set("tccq", point.tccq);
                record.set("tccq_runs", point.tccq_runs);
            }
            put(record, "boundary", point.boundary);
            put(record, "setup", point.setup);
            put(record, "hold", point.hold);
            put(record, "hold_held", point.hold_held);
            put(record, "hold_other", point.hold_other);
            if (point.tpcq) record.set("tpcq", *point.tpcq);
            if (point.hold_clock_to_q) record.set("hold_clock_to_q", *point.hold_clock_to_q);
            if (point.hold_clock_to_q_missing) record.set("hold_clock_to_q_missing", "1");
            put(record, "pushout_setup", point.pushout_setup);
            if (point.pushout_setup_clock_to_q)
                record.set("pushout_setup_clock_to_q", *point.pushout_setup_clock_to_q);
            if (point.hold_reference) record.set("hold_reference", *point.hold_reference);
            put(record, "pushout_hold", point.pushout_hold);
            if (point.pushout_hold_clock_to_q)
                record.set("pushout_hold_clock_to_q", *point.pushout_hold_clock_to_q);
            std::string sweep;
            for (const auto& sample : point.sweep)
                sweep += (sweep.empty() ? "" : " ") + number17(sample.offset) + ":" +
                         (sample.value ? number17(*sample.value) : std::string("inf")) + ":" +
                         std::to_string(sample.round);
            record.set("sweep", sweep);
            if (!point.error.empty()) record.set("error", point.error);
        } else if (job.kind == JobKind::delay && bench.cell().latch()) {
            for (Edge edge : {Edge::rise, Edge::fall}) {
                auto run = bench.latch_delay(job.pin, job.related, edge, job.x, job.y);
                std::string name = measure::edge_name(edge);
                record.set("cell_" + name, run.delay);
                record.set(name + "_transition", run.transition);
            }
        } else if (job.kind == JobKind::delay) {
            // Slowest of the other outputs' loads that sign-off simulates:
            // the same load, the grid's least load, and none
            std::vector<double> others = {job.y};
            for (double other : other_loads(bench, job.y)) others.push_back(other);
            for (Edge edge : {Edge::rise, Edge::fall}) {
                DelayRun slowest;
                for (double other : others) {
                    auto run = bench.delay(job.pin, edge, job.x, job.y, other);
                    slowest.delay = std::max(slowest.delay, run.delay);
                    slowest.transition = std::max(slowest.transition, run.transition);
                }
                std::string name = measure::edge_name(edge);
                record.set("cell_" + name, slowest.delay);
                record.set(name + "_transition", slowest.transition);
            }
        } else if (job.kind == JobKind::async) {
            // The slowest side state (clock idle low or high, data low or
            // high) with the other output at the same load, then the
            // slowest of the other outputs' loads in that state. The slew is
            // the largest of every run.
            const AsyncArc* arc = nullptr;
            for (const auto& candidate : bench.cell().async_arcs)
                if (candidate.pin == job.related && candidate.output == job.pin) arc = &candidate;
            if (!arc) throw std::runtime_error("no clear or preset arc from " + job.related + " to " + job.pin);
            DelayRun slowest;
            double largest_transition = 0;
            int slowest_clock = 0, slowest_data = 0;
            bool first = true;
            for (int clock : {0, 1})
                for (int data : {0, 1}) {
                    auto run = bench.async_delay(*arc, clock, data, job.x, job.y, job.y);
                    largest_transition = std::max(largest_transition, run.transition);
                    if (first || run.delay > slowest.delay) {
                        slowest = run;
                        slowest_clock = clock;
                        slowest_data = data;
                        first = false;
                    }
                }
            slowest.transition = largest_transition;
            for (double other : other_loads(bench, job.y)) {
                auto run = bench.async_delay(*arc, slowest_clock, slowest_data, job.x, job.y, other);
                slowest.delay = std::max(slowest.delay, run.delay);
                slowest.transition = std::max(slowest.transition, run.transition);
            }
            std::string slowest_state = "CLK=" + std::to_string(slowest_clock) + " data=" + std::to_string(slowest_data);
            std::string name = arc->output_rises ? "rise" : "fall";
            record.set("cell_" + name, slowest.delay);
            record.set(name + "_transition", slowest.transition);
            record.set("slowest_state", slowest_state);
        } else {
            record.set("rise_capacitance", bench.capacitance(job.pin, Edge::rise));
            record.set("fall_capacitance", bench.capacitance(job.pin, Edge::fall));
        }
    } catch (const std::exception& error) {
        record.set("error", error.what());
    }
    record.set("runs", bench.runs() - before);
    return record;
}

// ----------------------------------------------------------------------------
// Worker processes
// ----------------------------------------------------------------------------

namespace {

void start_environment(const WorkerSetup& setup) {
    setenv("PDK", setup.kit.c_str(), 1);
    setenv("OMP_NUM_THREADS", "1", 1);
}

void prepare_folder(const WorkerSetup& setup, const std::filesystem::path& folder) {
    std::filesystem::create_directories(folder);
    std::filesystem::copy_file(setup.spiceinit, folder / ".spiceinit",
                               std::filesystem::copy_options::overwrite_existing);
    std::filesystem::remove(folder / "records.tsv");
}

// Runs jobs handed out by 'next' until it returns false; a dead session is
// started again and the job in hand fails.
template <typename Next>
void work(const WorkerSetup& setup, const std::vector<Job>& jobs,
          const std::filesystem::path& folder, Next next) {
    start_environment(setup);
    std::ofstream log(folder / "ngspice.log");
    std::ofstream records(folder / "records.tsv");

    std::unique_ptr<spice::Session> session;
    std::unique_ptr<FlopBench> bench;
    auto start = [&] {
        bench.reset();
        session.reset();
        session = std::make_unique<spice::Session>(folder, log);
        bench = std::make_unique<FlopBench>(*session, setup.cell, setup.bench);
    };
    start();

    size_t index = 0;
    while (next(index)) {
        if (index >= jobs.size()) throw std::runtime_error("job index out of range");
        Record record = run_job(*bench, jobs[index]);
        if (!session->alive()) {
            if (!record.has("error")) record.set("error", "ngspice session died");
            start();
        }
        records << record.line() << '\n' << std::flush;
    }
}

std::map<std::string, Record> collect(const std::vector<Job>& jobs,
                                      const std::vector<std::filesystem::path>& folders) {
    std::map<std::string, Record> merged;
    for (const auto& folder : folders) {
        std::ifstream in(folder / "records.tsv");
        merge_records(in, merged);
    }
    for (const auto& job : jobs)
        if (!merged.count(job.key())) {
            Record missing;
            missing.key = job.key();
            missing.set("error", "worker returned no record");
            merged[missing.key] = missing;
        }
    return merged;
}

}  // namespace

LocalSession::LocalSession(const WorkerSetup& setup, const std::filesystem::path& folder) {
    auto absolute = std::filesystem::absolute(folder);
    prepare_folder(setup, absolute);
    start_environment(setup);
    log_.open(absolute / "ngspice.log");
    session_ = std::make_unique<spice::Session>(absolute, log_);
}

std::map<std::string, Record> run_here(const WorkerSetup& setup, const std::vector<Job>& jobs,
                                       const std::filesystem::path& folder) {
    ReturnToFolder back;

    auto absolute = std::filesystem::absolute(folder);
    prepare_folder(setup, absolute);
    size_t cursor = 0;
    work(setup, jobs, absolute, [&](size_t& index) {
        if (cursor >= jobs.size()) return false;
        index = cursor++;
        return true;
    });
    return collect(jobs, {absolute});
}

std::map<std::string, Record> run_pool(const WorkerSetup& setup, const std::vector<Job>& jobs,
                                       int workers) {
    if (workers < 1) throw std::invalid_argument("at least one worker");
    std::vector<std::filesystem::path> folders;
    for (int k = 0; k < workers; ++k) {
        folders.push_back(setup.run_root / ("w" + std::to_string(k)));
        prepare_folder(setup, folders.back());
    }

    int channel[2];
    if (pipe(channel) != 0) throw std::runtime_error(std::string("pipe: ") + std::strerror(errno));

    std::vector<pid_t> children;
    for (int k = 0; k < workers; ++k) {
        pid_t child = fork();
        if (child < 0) throw std::runtime_error(std::string("fork: ") + std::strerror(errno));
        if (child == 0) {
            close(channel[1]);
            int status = 0;
            try {
                work(setup, jobs, folders[k], [&](size_t& index) {
                    uint32_t value = 0;
                    // Reads of at most PIPE_BUF bytes are atomic, so each job goes to one worker
                    ssize_t got = read(channel[0], &value, sizeof value);
                    if (got == 0) return false;
                    if (got != sizeof value) throw std::runtime_error("short read from job pipe");
                    index = value;
                    return true;
                });
            } catch (const std::exception& error) {
                std::ofstream(folders[k] / "worker.err") << error.what() << '\n';
                status = 3;
            }
            _exit(status);
        }
        children.push_back(child);
    }

    close(channel[0]);
    for (uint32_t index = 0; index < jobs.size(); ++index)
        if (write(channel[1], &index, sizeof index) != sizeof index)
            throw std::runtime_error(std::string("job pipe: ") + std::strerror(errno));
    close(channel[1]);

    std::string failures;
    for (size_t k = 0; k < children.size(); ++k) {
        int status = 0;
        waitpid(children[k], &status, 0);
        if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) {
            std::ifstream in(folders[k] / "worker.err");
            std::string reason;
            std::getline(in, reason);
            failures += "worker w" + std::to_string(k) + " failed" +
                        (reason.empty() ? std::string() : ": " + reason) + "\n";
        }
    }
    auto merged = collect(jobs, folders);
    if (!failures.empty()) {
        for (auto& [key, record] : merged)
            if (record.has("error") && record.text("error") == "worker returned no record")
                record.set("error", "worker returned no record; " + failures);
    }
    return merged;
}

}  // namespace slipcq::characterize
