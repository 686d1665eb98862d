// ----------------------------------------------------------------------------
// test_records.cpp -- result records and the job list
// ----------------------------------------------------------------------------
#include "characterize/jobs.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace slipcq::characterize;

namespace {

constexpr double ns = 1e-9;
constexpr double pf = 1e-12;

std::string description_path() {
    return std::string(SLIPCQ_SOURCE_DIR) + "/cells/sg13g2_dfrbp_1.toml";
}

// First and last index on every axis, in seconds and farads
Grid sample_grid() {
    Grid grid;
    for (double value : {0.0186, 2.5074}) grid.constraint.push_back(value * ns);
    for (double value : {0.0186, 2.5074}) grid.delay_slew.push_back(value * ns);
    for (double value : {0.001, 0.3}) grid.delay_load.push_back(value * pf);
    grid.async_arcs = false;
    return grid;
}

Record sample_record() {
    Record record;
    record.key = "constraint D rise 1.86e-11 2.5074e-09";
    record.set("setup", 123.456e-12);
    record.set("hold", -1.0 / 3.0 * 1e-10);
    record.set("setup_ok", "1");
    record.set("runs", 17);
    return record;
}

}  // namespace

// ============================================================================
// Records
// ============================================================================

TEST(RecordLine, RoundTrip) {
    const Record record = sample_record();
    const Record back = Record::parse(record.line());
    EXPECT_EQ(back.key, record.key);
    EXPECT_EQ(back.fields, record.fields);
    EXPECT_EQ(back.number("setup"), 123.456e-12);
    EXPECT_EQ(back.number("hold"), -1.0 / 3.0 * 1e-10);
    EXPECT_EQ(back.number("runs"), 17.0);
    EXPECT_EQ(back.text("setup_ok"), "1");
    EXPECT_EQ(back.line(), record.line());
}

TEST(RecordLine, KeyOnlyAndEmptyValue) {
    Record record;
    record.key = "capacitance D";
    EXPECT_EQ(Record::parse(record.line()).fields.size(), 0u);

    record.set("error", "");
    const Record back = Record::parse(record.line());
    EXPECT_TRUE(back.has("error"));
    EXPECT_EQ(back.text("error"), "");
}

TEST(RecordLine, TextKeepsOneLine) {
    Record record = sample_record();
    record.set("error", "tran failed\n\tTimestep too small\r");
    EXPECT_EQ(record.line().find('\n'), std::string::npos);
    const Record back = Record::parse(record.line());
    EXPECT_EQ(back.text("error"), "tran failed  Timestep too small ");
    EXPECT_EQ(back.fields.size(), record.fields.size());
}

TEST(RecordLine, ValueMayHoldEquals) {
    Record record = sample_record();
    record.set("error", "stop=5.2e-09 step=1e-11");
    EXPECT_EQ(Record::parse(record.line()).text("error"), "stop=5.2e-09 step=1e-11");
}

TEST(RecordLine, GarbledLineThrows) {
    EXPECT_THROW(Record::parse(""), std::runtime_error);
    EXPECT_THROW(Record::parse("\tsetup=1"), std::runtime_error);
    EXPECT_THROW(Record::parse("constraint D rise 1 2\tsetup"), std::runtime_error);
    EXPECT_THROW(Record::parse("constraint D rise 1 2\t=1"), std::runtime_error);
    EXPECT_THROW(Record::parse("constraint D rise 1 2\tsetup=1\thold"), std::runtime_error);
}

TEST(RecordNumber, MissingOrGarbledFieldThrows) {
    Record record = sample_record();
    EXPECT_THROW(record.number("tccq"), std::runtime_error);
    EXPECT_THROW(record.text("tccq"), std::runtime_error);
    for (const char* garbled : {"", "abc", "1.5e-10x", " ", "inf", "nan", "1e400"}) {
        record.set("tccq", std::string(garbled));
        EXPECT_THROW(record.number("tccq"), std::runtime_error) << "'" << garbled << "'";
    }
    record.set("tccq", std::string("-4.5e-11"));
    EXPECT_DOUBLE_EQ(record.number("tccq"), -4.5e-11);
}

// ============================================================================
// Job list
// ============================================================================

TEST(JobsList, SampleGridOrderAndCount) {
    const CellDescription cell = read_cell(description_path());
    const Grid grid = sample_grid();
    const std::vector<Job> jobs = job_list(cell, grid);

    // 2 edges x 4 points, 2 x 2 per output, one per input
    ASSERT_EQ(jobs.size(), 8u + 2 * 4u + 3u);
    const auto& c = grid.constraint;
    size_t n = 0;
    for (Edge edge : {Edge::rise, Edge::fall})
        for (double data : c)
            for (double clock : c) {
                const Job& job = jobs[n++];
                EXPECT_EQ(job.kind, JobKind::constraint);
                EXPECT_EQ(job.pin, "D");
                EXPECT_EQ(job.edge, edge);
                EXPECT_EQ(job.x, data);
                EXPECT_EQ(job.y, clock);
            }
    for (const char* output : {"Q", "Q_N"})
        for (double slew : grid.delay_slew)
            for (double load : grid.delay_load) {
                const Job& job = jobs[n++];
                EXPECT_EQ(job.kind, JobKind::delay);
                EXPECT_EQ(job.pin, output);
                EXPECT_EQ(job.x, slew);
                EXPECT_EQ(job.y, load);
            }
    for (const char* input : {"CLK", "D", "RESET_B"}) {
        const Job& job = jobs[n++];
        EXPECT_EQ(job.kind, JobKind::capacitance);
        EXPECT_EQ(job.pin, input);
    }
}

TEST(JobsList, KeysAreUnique) {
    const std::vector<Job> jobs = job_list(read_cell(description_path()), sample_grid());
    std::set<std::string> keys;
    for (const auto& job : jobs) keys.insert(job.key());
    EXPECT_EQ(keys.size(), jobs.size());
}

TEST(JobsKey, LatchDelayNamesItsRelatedPin) {
    const Job flop{JobKind::delay, "Q", Edge::rise, 0.0186 * ns, 0.3 * pf};
    const Job through{JobKind::delay, "Q", Edge::rise, 0.0186 * ns, 0.3 * pf, "D"};
    const Job opening{JobKind::delay, "Q", Edge::rise, 0.0186 * ns, 0.3 * pf, "GATE"};
    EXPECT_EQ(flop.key().rfind("delay Q 1.8", 0), 0u) << flop.key();
    EXPECT_EQ(through.key().rfind("delay Q D 1.8", 0), 0u) << through.key();
    EXPECT_NE(through.key(), opening.key());
    EXPECT_NE(through.key(), flop.key());
}

TEST(JobsList, LatchArcsFromDataAndEnable) {
    const auto latch = read_cell(std::string(SLIPCQ_SOURCE_DIR) + "/cells/sg13g2_dlhq_1.toml");
    const Grid grid = sample_grid();
    const std::vector<Job> jobs = job_list(latch, grid);
    const size_t constraints = 2 * grid.constraint.size() * grid.constraint.size();
    const size_t delays = grid.delay_slew.size() * grid.delay_load.size();
    ASSERT_EQ(jobs.size(), constraints + 2 * delays + 2);
    for (size_t n = 0; n < constraints; ++n) EXPECT_EQ(jobs[n].pin, "D");
    EXPECT_EQ(jobs[constraints].related, "D");
    EXPECT_EQ(jobs[constraints + delays].related, "GATE");
    EXPECT_EQ(jobs[constraints].pin, "Q");
    EXPECT_EQ(jobs.back().kind, JobKind::capacitance);

    // Each latch arc is named in a job list by its related pin
    std::istringstream in("delay Q GATE 0.0186 0.3\ndelay Q D 2.5074 0.001\n");
    auto picked = pick_jobs(in, jobs, ns, pf, "case");
    ASSERT_EQ(picked.size(), 2u);
    EXPECT_EQ(picked[0].related, "GATE");
    EXPECT_EQ(picked[1].related, "D");
    std::istringstream unknown("delay Q CLK 0.0186 0.3\n");
    EXPECT_THROW(pick_jobs(unknown, jobs, ns, pf, "case"), std::runtime_error);
}

TEST(JobsKey, RiseAndFallDiffer) {
    const double fast = 0.0186 * ns, slow = 2.5074 * ns;
    const Job rise{JobKind::constraint, "D", Edge::rise, fast, slow};
    const Job fall{JobKind::constraint, "D", Edge::fall, fast, slow};
    EXPECT_NE(rise.key(), fall.key());
    EXPECT_EQ(rise.key().rfind("constraint D rise ", 0), 0u) << rise.key();
    EXPECT_EQ(fall.key().rfind("constraint D fall ", 0), 0u) << fall.key();

    // Data and clock slews in both orders
    const Job swapped{JobKind::constraint, "D", Edge::rise, slow, fast};
    EXPECT_NE(rise.key(), swapped.key());
}

TEST(JobsKey, KeyHoldsFullPrecision) {
    const double x = 0.0186 * ns;
    const double next = std::nextafter(x, 1.0);
    const Job a{JobKind::delay, "Q", Edge::rise, x, 0.001 * pf};
    const Job b{JobKind::delay, "Q", Edge::rise, next, 0.001 * pf};
    EXPECT_NE(a.key(), b.key());
    EXPECT_EQ(a.key().rfind("delay Q ", 0), 0u) << a.key();
}

TEST(JobsKey, CapacitanceKeyIsPinOnly) {
    const Job rise{JobKind::capacitance, "D", Edge::rise, 0, 0};
    const Job fall{JobKind::capacitance, "D", Edge::fall, 1, 2};
    EXPECT_EQ(rise.key(), "capacitance D");
    EXPECT_EQ(rise.key(), fall.key());
}

// ----------------------------------------------------------------------------
// Stored records
// ----------------------------------------------------------------------------

namespace {

std::filesystem::path stored_file(const std::string& name, const std::string& text) {
    auto folder = std::filesystem::temp_directory_path() / "slipcq_test_records";
    std::filesystem::create_directories(folder);
    auto path = folder / name;
    std::ofstream(path) << text;
    return path;
}

std::vector<Job> two_jobs() {
    return {{JobKind::constraint, "D", Edge::rise, 0.0186 * ns, 0.0186 * ns},
            {JobKind::capacitance, "CLK", Edge::rise, 0, 0}};
}

}  // namespace

TEST(RecordsStored, EveryJobFoundInAnyOrder) {
    auto jobs = two_jobs();
    Record first, second;
    first.key = jobs[1].key();
    first.set("rise_capacitance", 1.7e-15);
    second.key = jobs[0].key();
    second.set("tccq", 237e-12);
    auto path = stored_file("good.tsv", first.line() + "\n\n" + second.line() + "\n");
    auto records = read_records(path, jobs);
    ASSERT_EQ(records.size(), 2u);
    EXPECT_DOUBLE_EQ(records.at(jobs[0].key()).number("tccq"), 237e-12);
}

TEST(RecordsStored, MissingJobThrows) {
    auto jobs = two_jobs();
    Record only;
    only.key = jobs[0].key();
    auto path = stored_file("short.tsv", only.line() + "\n");
    EXPECT_THROW(read_records(path, jobs), std::runtime_error);
}

TEST(RecordsStored, MissingOrGarbledFileThrows) {
    EXPECT_THROW(read_records(stored_file("x", "") / "absent.tsv", two_jobs()), std::runtime_error);
    auto jobs = two_jobs();
    auto path = stored_file("garbled.tsv", jobs[0].key() + "\tno_equals\n" + jobs[1].key() + "\n");
    EXPECT_THROW(read_records(path, jobs), std::runtime_error);
}

// ============================================================================
// Jobs picked from a list
// ============================================================================

namespace {

std::vector<Job> picked(const std::string& text) {
    auto cell = read_cell(description_path());
    std::istringstream in(text);
    return pick_jobs(in, job_list(cell, sample_grid()), ns, pf, "case");
}

}  // namespace

TEST(PickJobs, EachKindByItsGridValues) {
    auto jobs = picked("# chosen jobs\n\nconstraint D fall 2.5074 0.0186\ndelay Q_N 0.0186 0.3  # load\n"
                       "capacitance RESET_B\n");
    ASSERT_EQ(jobs.size(), 3u);
    EXPECT_EQ(jobs[0].key(), (Job{JobKind::constraint, "D", Edge::fall, 2.5074 * ns, 0.0186 * ns}.key()));
    EXPECT_EQ(jobs[1].key(), (Job{JobKind::delay, "Q_N", Edge::rise, 0.0186 * ns, 0.3 * pf}.key()));
    EXPECT_EQ(jobs[2].key(), (Job{JobKind::capacitance, "RESET_B", Edge::rise, 0, 0}.key()));
}

TEST(PickJobs, JobOffTheGridThrows) {
    EXPECT_THROW(picked("constraint D rise 0.0187 0.0186\n"), std::runtime_error);
    EXPECT_THROW(picked("delay Q 0.0186 0.0234\n"), std::runtime_error);
    EXPECT_THROW(picked("constraint Q rise 0.0186 0.0186\n"), std::runtime_error);
    EXPECT_THROW(picked("capacitance Q\n"), std::runtime_error);
}

TEST(PickJobs, GarbledRepeatedOrEmptyThrows) {
    EXPECT_THROW(picked("constraint D rise 0.0186\n"), std::runtime_error);
    EXPECT_THROW(picked("constraint D up 0.0186 0.0186\n"), std::runtime_error);
    EXPECT_THROW(picked("delay Q 0.0186 fast\n"), std::runtime_error);
    EXPECT_THROW(picked("delay Q -0.0186 0.3\n"), std::runtime_error);
    EXPECT_THROW(picked("transient Q 0.0186 0.3\n"), std::runtime_error);
    EXPECT_THROW(picked("delay Q 0.0186 0.3\ndelay Q 0.0186 0.3\n"), std::runtime_error);
    EXPECT_THROW(picked("# nothing\n\n"), std::runtime_error);
}

// ============================================================================
// Jobs left to run after a stored run
// ============================================================================

TEST(JobsToRun, StoredRecordsAreKeptAndTheRestRun) {
    auto cell = read_cell(description_path());
    auto jobs = job_list(cell, sample_grid());
    std::map<std::string, Record> stored;
    for (size_t i = 0; i < jobs.size(); i += 2) {
        Record record;
        record.key = jobs[i].key();
        record.set("runs", static_cast<double>(i));
        stored[record.key] = record;
    }
    Record stale;
    stale.key = "constraint D rise 1 1";
    stored[stale.key] = stale;

    std::map<std::string, Record> kept;
    auto missing = jobs_to_run(jobs, stored, kept);
    EXPECT_EQ(kept.size(), (jobs.size() + 1) / 2);
    EXPECT_EQ(kept.count(stale.key), 0u);
    ASSERT_EQ(missing.size(), jobs.size() / 2);
    for (size_t i = 0; i < missing.size(); ++i) EXPECT_EQ(missing[i].key(), jobs[2 * i + 1].key());
    EXPECT_EQ(kept.at(jobs[2].key()).text("runs"), stored.at(jobs[2].key()).text("runs"));

    // Nothing stored runs everything, everything stored runs nothing
    kept.clear();
    EXPECT_EQ(jobs_to_run(jobs, {}, kept).size(), jobs.size());
    EXPECT_TRUE(kept.empty());
    std::map<std::string, Record> all;
    for (const auto& job : jobs) all[job.key()] = Record{job.key(), {}};
    EXPECT_TRUE(jobs_to_run(jobs, all, kept).empty());
    EXPECT_EQ(kept.size(), jobs.size());
}

// ============================================================================
// Side states and clear and preset jobs
// ============================================================================

TEST(JobsList, StatesAndAsyncArcsOfTheScanCell) {
    const CellDescription cell = read_cell(std::string(SLIPCQ_SOURCE_DIR) + "/cells/sg13g2_sdfbbp_1.toml");
    Grid grid = sample_grid();
    grid.async_arcs = true;
    const auto jobs = job_list(cell, grid);

    // 4 states x 2 edges x 4 points, 2 outputs x 4, 6 inputs, 4 arcs x 4
    ASSERT_EQ(jobs.size(), 32u + 8u + 6u + 16u);
    std::vector<std::string> labels;
    for (const auto& job : jobs)
        if (job.kind == JobKind::constraint && (labels.empty() || labels.back() != job.pin)) labels.push_back(job.pin);
    EXPECT_EQ(labels, (std::vector<std::string>{"D", "SCD", "SCE(D=1,SCD=0)", "SCE(D=0,SCD=1)"}));
    const Job& last = jobs.back();
    EXPECT_EQ(last.kind, JobKind::async);
    EXPECT_EQ(last.key(), "async Q_N SET_B 2.5074000000000003e-09 2.9999999999999998e-13");

    grid.async_arcs = false;
    EXPECT_EQ(job_list(cell, grid).size(), 32u + 8u + 6u);
}

TEST(PickJobs, AsyncAndStateLabels) {
    Grid grid = sample_grid();
    grid.async_arcs = true;
    const CellDescription cell = read_cell(std::string(SLIPCQ_SOURCE_DIR) + "/cells/sg13g2_sdfbbp_1.toml");
    std::istringstream in("async Q_N RESET_B 0.0186 0.3\nconstraint SCE(D=0,SCD=1) rise 0.0186 2.5074\n");
    const auto jobs = pick_jobs(in, job_list(cell, grid), ns, pf, "case");
    ASSERT_EQ(jobs.size(), 2u);
    EXPECT_EQ(jobs[0].key(), (Job{JobKind::async, "Q_N", Edge::rise, 0.0186 * ns, 0.3 * pf, "RESET_B"}.key()));
    EXPECT_EQ(jobs[1].pin, "SCE(D=0,SCD=1)");

    for (const char* bad : {"async Q_N 0.0186 0.3\n", "async Q_N CLK 0.0186 0.3\n", "async Q_N RESET_B 0.0187 0.3\n",
                            "constraint SCE rise 0.0186 0.0186\n"}) {
        std::istringstream garbled(bad);
        EXPECT_THROW(pick_jobs(garbled, job_list(cell, grid), ns, pf, "case"), std::runtime_error) << bad;
    }
}
