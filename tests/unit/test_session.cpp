// ----------------------------------------------------------------------------
// test_session.cpp -- libngspice session on small decks
// ----------------------------------------------------------------------------
#include "spice/session.h"

#include <gtest/gtest.h>
#include <ngspice/sharedspice.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

using namespace slipcq::spice;
namespace fs = std::filesystem;
namespace spice = slipcq::spice;

namespace {

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;

const double step = 10 * ps;
const double stop = 20 * ns;   // 20 RC time constants

// RC low-pass driven by a PWL source to 'level'
std::vector<std::string> rc_deck(double level) {
    std::ostringstream source;
    source << "vin in 0 pwl(0 0 1n 0 1.1n " << level << ")";
    return {"* rc low-pass", source.str(), "r1 in out 1k", "c1 out 0 1p", ".end"};
}

// Resident set in kB from /proc/self/status, or -1 where it cannot be read
long resident_kb() {
    std::ifstream in("/proc/self/status");
    std::string line;
    while (std::getline(in, line))
        if (line.rfind("VmRSS:", 0) == 0) return std::stol(line.substr(6));
    return -1;
}

}  // namespace

// ============================================================================
// One session for the whole suite
// ============================================================================

// libngspice holds one instance per process, so every test here shares the
// session made by the first one and they run in order.
class SessionTest : public ::testing::Test {
protected:
    static void SetUpTestSuite() {
        const char* root = std::getenv("PDK_ROOT");
        if (!root || !*root) return;
        setenv("PDK", "ihp-sg13g2", 1);
        setenv("OMP_NUM_THREADS", "1", 1);

        home_ = fs::current_path();
        folder_ = fs::temp_directory_path() / ("slipcq_session_" + std::to_string(getpid()));
        fs::remove_all(folder_);
        fs::create_directories(folder_);
        fs::copy_file(fs::path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder_ / ".spiceinit");
        log_ = std::make_unique<std::ofstream>(folder_ / "ngspice.log");

        // A folder without the kit's .spiceinit is refused before ngspice starts
        fs::create_directories(folder_ / "bare");
        try {
            Session bare(folder_ / "bare", *log_);
        } catch (const SimulationError&) {
            bare_refused_ = true;
        }
        session_ = std::make_unique<Session>(folder_, *log_);
    }

    static void TearDownTestSuite() {
        session_.reset();
        log_.reset();
        if (!home_.empty()) fs::current_path(home_);
    }

    void SetUp() override {
        ASSERT_NE(session_, nullptr) << "PDK_ROOT is not set";
        ASSERT_TRUE(session_->alive());
    }

    Session& session() { return *session_; }

    static fs::path home_;
    static fs::path folder_;
    static bool bare_refused_;
    static std::unique_ptr<std::ofstream> log_;
    static std::unique_ptr<Session> session_;
};

fs::path SessionTest::home_;
fs::path SessionTest::folder_;
bool SessionTest::bare_refused_ = false;
std::unique_ptr<std::ofstream> SessionTest::log_;
std::unique_ptr<Session> SessionTest::session_;

TEST_F(SessionTest, StartsInRunFolderWithKitInit) {
    EXPECT_EQ(fs::canonical(fs::current_path()), fs::canonical(folder_));
    std::ifstream in(folder_ / "ngspice.log");
    std::ostringstream text;
    text << in.rdbuf();
    EXPECT_EQ(text.str().find("rror"), std::string::npos) << text.str();
}

TEST_F(SessionTest, MissingInitAndSecondSessionRefused) {
    EXPECT_TRUE(bare_refused_);
    EXPECT_THROW(Session(folder_, *log_), std::logic_error);
    EXPECT_TRUE(session().alive());
}

TEST_F(SessionTest, RcDeckSettlesAtSourceLevel) {
    session().load(rc_deck(1.2));
    const spice::Run run = session().tran(step, stop, {"out", "in"});

    ASSERT_GE(run.time.size(), 2u);
    EXPECT_NEAR(run.time.back(), safe_stop(stop, step), 1e-3 * step);
    ASSERT_EQ(run.at("out").size(), run.time.size());
    EXPECT_NEAR(run.at("in").back(), 1.2, 1e-9);
    EXPECT_NEAR(run.at("out").back(), 1.2, 1e-3);
    EXPECT_NEAR(run.at("out").front(), 0.0, 1e-9);

    // One time constant after the source's midpoint, 1 - 1/e of the level
    size_t k = 0;
    while (k + 1 < run.time.size() && run.time[k] < 2.05 * ns) ++k;
    EXPECT_NEAR(run.time[k], 2.05 * ns, step);
    EXPECT_NEAR(run.at("out")[k], 1.2 * (1 - std::exp(-1.0)), 0.01);
}

TEST_F(SessionTest, AlterPwlChangesResult) {
    session().load(rc_deck(1.2));
    const double before = session().tran(step, stop, {"out"}).at("out").back();

    session().alter_pwl("vin", {{0, 0}, {1 * ns, 0}, {1.1 * ns, 0.6}});
    const double after = session().tran(step, stop, {"out"}).at("out").back();
    EXPECT_NEAR(before, 1.2, 1e-3);
    EXPECT_NEAR(after, 0.6, 1e-3);

    // A falling source, written the other way round
    session().alter_pwl("vin", {{0, 0.9}, {1 * ns, 0.9}, {1.1 * ns, 0.3}});
    const spice::Run falling = session().tran(step, stop, {"out"});
    EXPECT_NEAR(falling.at("out").front(), 0.9, 1e-3);
    EXPECT_NEAR(falling.at("out").back(), 0.3, 1e-3);
}

TEST_F(SessionTest, SelectPicksCircuit) {
    const int high = session().load(rc_deck(1.0));
    const int low = session().load(rc_deck(0.4));
    EXPECT_NE(high, low);
    EXPECT_NEAR(session().tran(step, stop, {"out"}).at("out").back(), 0.4, 1e-3);

    session().select(high);
    EXPECT_NEAR(session().tran(step, stop, {"out"}).at("out").back(), 1.0, 1e-3);
    session().select(low);
    EXPECT_NEAR(session().tran(step, stop, {"out"}).at("out").back(), 0.4, 1e-3);
}

TEST_F(SessionTest, UnsavedNodeThrows) {
    session().load(rc_deck(1.2));
    EXPECT_THROW(session().tran(step, stop, {"nosuch"}), SimulationError);

    const spice::Run run = session().tran(step, stop, {"out"});
    EXPECT_THROW(run.at("in"), SimulationError);
    EXPECT_NEAR(run.at("out").back(), 1.2, 1e-3);
}

TEST_F(SessionTest, AlterOnMissingSourceThrows) {
    session().load(rc_deck(1.2));
    EXPECT_THROW(session().alter_pwl("vnosuch", {{0, 0}, {1 * ns, 1.2}}), SimulationError);
    EXPECT_NEAR(session().tran(step, stop, {"out"}).at("out").back(), 1.2, 1e-3);
}

TEST_F(SessionTest, SelectAfterFailedLoad) {
    const int first = session().load(rc_deck(0.9));
    const std::vector<std::string> deck = {"* unknown model", "vin in 0 dc 0.5", "r1 in out 1k",
                                           "d1 out 0 nokit_diode", ".end"};
    EXPECT_THROW(session().load(deck), SimulationError);
    ASSERT_TRUE(session().alive());
    const int second = session().load(rc_deck(0.3));

    session().select(first);
    EXPECT_NEAR(session().tran(step, stop, {"out"}).at("out").back(), 0.9, 1e-3);
    session().select(second);
    EXPECT_NEAR(session().tran(step, stop, {"out"}).at("out").back(), 0.3, 1e-3);
}

// ngspice drops a malformed element line with a warning on stderr
// ("is not a valid resistor instance line, ignored") and runs the rest of
// the deck, which the session does not count as an error.
TEST_F(SessionTest, SyntaxErrorNeverReturnsData) {
    session().load(rc_deck(1.2));
    const std::vector<std::string> broken = {"* broken deck", "vin in 0 pwl(0 0 1n 0.7)",
                                             "r1 in out 1k", "r2 out", "c1 out 0 1p", ".end"};
    bool failed = false;
    try {
        session().load(broken);
        const spice::Run run = session().tran(step, stop, {"out"});
        ADD_FAILURE() << "broken deck returned data ending at " << run.at("out").back() << " V";
    } catch (const SimulationError&) {
        failed = true;
    }
    EXPECT_TRUE(failed);

    // The session still runs a good deck afterwards
    session().load(rc_deck(0.8));
    EXPECT_NEAR(session().tran(step, stop, {"out"}).at("out").back(), 0.8, 1e-3);
}

// A run that fails leaves no plot behind, or a session that meets many
// failures keeps their vectors
TEST_F(SessionTest, FailedRunLeavesNoPlot) {
    auto plots = [] {
        int count = 0;
        for (char** name = ngSpice_AllPlots(); name && *name; ++name) ++count;
        return count;
    };
    session().load(rc_deck(1.2));
    session().tran(step, stop, {"out"});
    const int before = plots();

    // Two sources forcing one node to different levels
    session().load({"* source loop", "v1 a 0 1", "v2 a 0 2", "r1 a 0 1k", ".end"});
    for (int i = 0; i < 3; ++i) EXPECT_THROW(session().tran(step, stop, {"a"}), SimulationError);
    EXPECT_EQ(plots(), before);
    ASSERT_TRUE(session().alive());

    session().load(rc_deck(0.6));
    EXPECT_NEAR(session().tran(step, stop, {"out"}).at("out").back(), 0.6, 1e-3);
}

TEST_F(SessionTest, PlotsAreFreed) {
    session().load(rc_deck(1.2));
    const double fine = 1 * ps;   // 20000 points a run, so a kept plot shows
    session().tran(fine, stop, {"out", "in"});
    const long first = resident_kb();
    ASSERT_GT(first, 0) << "no VmRSS in /proc/self/status";

    for (int i = 0; i < 40; ++i) session().tran(fine, stop, {"out", "in"});
    const long last = resident_kb();
    EXPECT_LT(last - first, 2048) << "VmRSS " << first << " kB after the first run, " << last
                                  << " kB after 40 more";
    EXPECT_GE(session().runs(), 41);
}

// A missing include makes libngspice give up until it is reset, so this
// test must stay the last of the suite.
TEST_F(SessionTest, FatalLoadLeavesSessionDead) {
    const std::vector<std::string> deck = {"* missing include", ".include nokit_absent.lib",
                                           "vin in 0 dc 0.5", "r1 in 0 1k", ".end"};
    EXPECT_THROW(session().load(deck), SimulationError);
    EXPECT_FALSE(session().alive());
    EXPECT_THROW(session().load(rc_deck(1.2)), SimulationError);
    EXPECT_THROW(session().tran(step, stop, {"out"}), SimulationError);
    EXPECT_THROW(session().alter_pwl("vin", {{0, 0}, {1 * ns, 1.2}}), SimulationError);
}

// ============================================================================
// Stop time
// ============================================================================

TEST(SessionStop, HalfStepPastMultiple) {
    EXPECT_NEAR(safe_stop(5.2e-9, 10e-12), 5.205e-9, 1e-21);
    EXPECT_NEAR(safe_stop(5.2e-9 + 1e-15, 10e-12), 5.215e-9, 1e-21);
    EXPECT_NEAR(safe_stop(5.195e-9, 10e-12), 5.205e-9, 1e-21);
}

TEST(SessionStop, NeverWholeMultipleOfStep) {
    for (double step_size : {1e-12, 10e-12, 0.1e-12, 7e-12})
        for (double end : {1e-9, 5.2e-9, 5.205e-9, 20e-9, 123.4567e-9, 3e-12}) {
            const double safe = safe_stop(end, step_size);
            const double steps = safe / step_size;
            EXPECT_GE(safe, end);
            EXPECT_NEAR(steps - std::floor(steps), 0.5, 1e-6) << end << " s at " << step_size << " s";
        }
}

// A zero or negative step gives NaN or a negative stop instead of an error
TEST(SessionStop, BadStepThrows) {
    EXPECT_ANY_THROW(safe_stop(5.2e-9, 0.0));
    EXPECT_ANY_THROW(safe_stop(5.2e-9, -10e-12));
}
