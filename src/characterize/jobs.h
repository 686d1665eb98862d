// ----------------------------------------------------------------------------
// jobs.h -- job list, result records and worker pool
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <fstream>
#include <memory>
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "characterize/cell.h"
#include "characterize/flop.h"

namespace slipcq::characterize {

enum class JobKind { constraint, delay, capacitance, async };

// One unit of work. Constraint: state label, data edge, x = data slew,
// y = clock slew. Delay: output pin, both edges, x = clock slew, y = load,
// and on a latch the related pin (D or the enable) and its slew.
// Capacitance: input pin, both edges. Async: output pin, related clear or
// preset pin, x = its slew, y = load.
struct Job {
    Job() = default;
    Job(JobKind kind_, std::string pin_, Edge edge_, double x_, double y_, std::string related_ = "")
        : kind(kind_), pin(std::move(pin_)), edge(edge_), x(x_), y(y_), related(std::move(related_)) {}

    JobKind kind = JobKind::constraint;
    std::string pin;
    Edge edge = Edge::rise;
    double x = 0;
    double y = 0;
    std::string related;
    std::string key() const;
};

struct Grid {
    std::vector<double> constraint;   // s, both axes
    std::vector<double> delay_slew;   // s, also the clear and preset pins' slews
    std::vector<double> delay_load;   // F
    bool async_arcs = true;           // clear and preset arcs on this grid
};

std::vector<Job> job_list(const CellDescription& cell, const Grid& grid);

// Jobs named one a line in a job list file, in the header's units:
//   constraint PIN rise|fall DATA_SLEW CLOCK_SLEW
//   delay OUTPUT CLOCK_SLEW LOAD
//   delay OUTPUT RELATED SLEW LOAD      (a latch's arcs)
//   capacitance PIN
//   async OUTPUT PIN SLEW LOAD
// Blank lines and lines from '#' are skipped. Each job must be one of 'list'
// and named once; a garbled line, an unknown job or an empty list throws.
std::vector<Job> pick_jobs(std::istream& in, const std::vector<Job>& list, double time_unit,
                           double capacitance_unit, const std::string& source);

// Result of a job as named fields. Numbers are kept as text written with
// 17 significant digits, so merged files do not depend on the worker.
struct Record {
    std::string key;
    std::map<std::string, std::string> fields;

    void set(const std::string& name, double value);
    void set(const std::string& name, const std::string& value);
    bool has(const std::string& name) const { return fields.count(name) > 0; }
    double number(const std::string& name) const;   // throws when absent or garbled
    std::string text(const std::string& name) const;
    std::string line() const;
    static Record parse(const std::string& line);   // throws on a garbled line
};

Record run_job(FlopBench& bench, const Job& job);

// Records of an earlier run, one per job of the list. A missing or garbled
// file, or a job without a record, throws.
std::map<std::string, Record> read_records(const std::filesystem::path& path,
                                           const std::vector<Job>& jobs);

// Every record of a stored file, whatever job list it came from
std::map<std::string, Record> read_stored_records(const std::filesystem::path& path);

// Splits a job list against stored records: the records of listed jobs go
// to 'kept', and the jobs without one are returned in list order. Records
// of jobs no longer on the list are dropped.
std::vector<Job> jobs_to_run(const std::vector<Job>& jobs, const std::map<std::string, Record>& stored,
                             std::map<std::string, Record>& kept);

// Everything a worker needs to start its own session
struct WorkerSetup {
    std::filesystem::path run_root;     // build/run
    std::filesystem::path spiceinit;    // the kit's
    std::string kit;                    // PDK value, e.g. ihp-sg13g2
    CellDescription cell;
    BenchSetup bench;
};

// Forks 'workers' processes, each with its own run folder wK and session,
// hands out jobs through a pipe and merges the records by key. Every job
// must come back; a job that failed comes back with an 'error' field.
std::map<std::string, Record> run_pool(const WorkerSetup& setup, const std::vector<Job>& jobs,
                                       int workers);

// A session of this process in its own run folder, with the kit's
// .spiceinit, PDK and one thread
class LocalSession {
public:
    LocalSession(const WorkerSetup& setup, const std::filesystem::path& folder);
    spice::Session& session() { return *session_; }

private:
    std::ofstream log_;
    std::unique_ptr<spice::Session> session_;
};

// Brings the process back to the folder it was in, however the scope ends,
// because a session starts in its own run folder
class ReturnToFolder {
public:
    ReturnToFolder() : home_(std::filesystem::current_path()) {}
    ~ReturnToFolder() {
        std::error_code ignored;
        std::filesystem::current_path(home_, ignored);
    }

private:
    std::filesystem::path home_;
};

// Runs jobs in this process on a session of its own (single-point commands)
std::map<std::string, Record> run_here(const WorkerSetup& setup, const std::vector<Job>& jobs,
                                       const std::filesystem::path& folder);

}  // namespace slipcq::characterize
