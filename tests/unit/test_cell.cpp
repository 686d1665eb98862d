// ----------------------------------------------------------------------------
// test_cell.cpp -- cell descriptions and kit views
// ----------------------------------------------------------------------------
#include "characterize/cell.h"

#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace slipcq::characterize;
namespace fs = std::filesystem;

namespace {

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

const std::string cell_name = "sg13g2_dfrbp_1";

std::string source_path(const std::string& relative) {
    return std::string(SLIPCQ_SOURCE_DIR) + "/" + relative;
}

std::string description_path() { return source_path("cells/" + cell_name + ".toml"); }

std::string case_path(const std::string& name) {
    return source_path("tests/cases/characterize/" + name);
}

std::string file_text(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::size_t count_of(const std::string& text, const std::string& needle) {
    std::size_t count = 0;
    for (auto at = text.find(needle); at != std::string::npos; at = text.find(needle, at + 1))
        ++count;
    return count;
}

std::string replace_once(std::string text, const std::string& from, const std::string& to) {
    if (count_of(text, from) != 1)
        throw std::logic_error("expected exactly one '" + from + "' in the case text");
    return text.replace(text.find(from), from.size(), to);
}

std::string drop_line(const std::string& text, const std::string& needle) {
    if (count_of(text, needle) != 1)
        throw std::logic_error("expected exactly one '" + needle + "' in the case text");
    const auto at = text.find(needle);
    const auto begin = text.rfind('\n', at) + 1;
    const auto end = text.find('\n', at);
    return text.substr(0, begin) + text.substr(end + 1);
}

int line_of(const std::string& text, const std::string& needle) {
    if (count_of(text, needle) != 1)
        throw std::logic_error("expected exactly one '" + needle + "' in the case text");
    const auto at = text.find(needle);
    return 1 + static_cast<int>(std::count(text.begin(), text.begin() + at, '\n'));
}

// Fresh file under the temp folder, named after the running test
std::string scratch_file(const std::string& text, const std::string& extension) {
    const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
    const fs::path folder = fs::temp_directory_path() /
                            ("slipcq_unit_" + std::to_string(getpid()));
    fs::create_directories(folder);
    const fs::path path = folder / (std::string(info->test_suite_name()) + "_" + info->name() +
                                    extension);
    std::ofstream(path, std::ios::binary) << text;
    return path.string();
}

std::string failure(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

// Reads an edited copy of the real description and returns the message
struct Rejected {
    std::string path;
    std::string message;
};

Rejected read_edited(const std::string& text) {
    Rejected rejected;
    rejected.path = scratch_file(text, ".toml");
    rejected.message = failure([&] { read_cell(rejected.path); });
    return rejected;
}

void expect_named_failure(const Rejected& rejected, const std::string& phrase) {
    ASSERT_FALSE(rejected.message.empty()) << "no error for " << rejected.path;
    EXPECT_NE(rejected.message.find(rejected.path), std::string::npos) << rejected.message;
    EXPECT_NE(rejected.message.find(phrase), std::string::npos) << rejected.message;
}

std::string pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

std::string kit_netlist() {
    return pdk_root() + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
}

std::string kit_lef() {
    return pdk_root() + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
}

}  // namespace

// ============================================================================
// Cell description
// ============================================================================

TEST(CellRead, RealDescription) {
    const CellDescription cell = read_cell(description_path());
    EXPECT_EQ(cell.file, description_path());
    EXPECT_EQ(cell.name, cell_name);
    EXPECT_EQ(cell.kind, "flip_flop");
    EXPECT_EQ(cell.clock, "CLK");
    EXPECT_EQ(cell.clock_edge, "rise");
    EXPECT_EQ(cell.constrained, std::vector<std::string>{"D"});
    EXPECT_EQ(cell.side, (std::map<std::string, int>{{"RESET_B", 1}}));

    // Pins in file order
    std::vector<std::string> names;
    for (const auto& pin : cell.pins) names.push_back(pin.name);
    EXPECT_EQ(names, (std::vector<std::string>{"CLK", "D", "RESET_B", "Q", "Q_N"}));
    EXPECT_TRUE(cell.pin("CLK").clock);
    EXPECT_FALSE(cell.pin("D").clock);
    EXPECT_EQ(cell.pin("D").nextstate_type, "data");
    EXPECT_EQ(cell.pin("RESET_B").nextstate_type, "clear");
    EXPECT_EQ(cell.pin("Q").function, "IQ");
    EXPECT_EQ(cell.pin("Q").follows, "D");
    EXPECT_EQ(cell.pin("Q_N").function, "IQN");
    EXPECT_EQ(cell.pin("Q_N").follows, "!D");

    ASSERT_EQ(cell.outputs().size(), 2u);
    EXPECT_EQ(cell.outputs()[0]->name, "Q");
    EXPECT_EQ(cell.outputs()[1]->name, "Q_N");
    ASSERT_EQ(cell.inputs().size(), 3u);
    EXPECT_EQ(cell.inputs()[0]->name, "CLK");
    EXPECT_EQ(cell.inputs()[2]->name, "RESET_B");

    // Storage group
    EXPECT_EQ(cell.ff_state, "IQ");
    EXPECT_EQ(cell.ff_state_negated, "IQN");
    // toml++ keeps a table's keys sorted, so the file order is not kept
    std::vector<std::pair<std::string, std::string>> ff = cell.ff;
    std::sort(ff.begin(), ff.end());
    const std::vector<std::pair<std::string, std::string>> expected = {
        {"clear", "!RESET_B"}, {"clocked_on", "CLK"}, {"next_state", "D"}};
    EXPECT_EQ(ff, expected);
}

TEST(CellRead, UnknownPinThrows) {
    const CellDescription cell = read_cell(description_path());
    const std::string message = failure([&] { cell.pin("SCE"); });
    EXPECT_NE(message.find(description_path()), std::string::npos) << message;
}

TEST(CellRead, MissingFileIsNamed) {
    const std::string path = case_path("nokit_absent.toml");
    const std::string message = failure([&] { read_cell(path); });
    ASSERT_FALSE(message.empty());
    EXPECT_NE(message.find(path), std::string::npos) << message;
}

TEST(CellRead, GarbledLineIsNamed) {
    const std::string text = file_text(description_path());
    const std::string garbled = replace_once(text, "kind        = \"flip_flop\"",
                                             "kind        = \"flip_flop");
    const Rejected rejected = read_edited(garbled);
    expect_named_failure(rejected, rejected.path + ":" +
                                       std::to_string(line_of(text, "kind        =")) + ":");
}

TEST(CellRead, UnknownKeyThrows) {
    const std::string text = file_text(description_path());
    expect_named_failure(read_edited("speed = 1\n" + text), "unknown key 'speed'");
    expect_named_failure(read_edited(replace_once(text, "follows        = \"D\"",
                                                  "follows        = \"D\"\nspeed          = 1")),
                         "unknown key 'speed'");
    expect_named_failure(read_edited(replace_once(text, "clear         = \"!RESET_B\"",
                                                  "preclear      = \"!RESET_B\"")),
                         "unknown key 'preclear'");
}

TEST(CellRead, MissingConstrainedThrows) {
    const std::string text = file_text(description_path());
    expect_named_failure(read_edited(drop_line(text, "constrained =")), "constrained");
    expect_named_failure(read_edited(replace_once(text, "constrained = [\"D\"]", "constrained = []")),
                         "constrained");
}

TEST(CellRead, OutputWithoutFollowsThrows) {
    const std::string text = file_text(description_path());
    expect_named_failure(read_edited(drop_line(text, "follows        = \"!D\"")), "output Q_N");
    expect_named_failure(read_edited(drop_line(text, "function       = \"IQ\"")), "output Q needs");
}

TEST(CellRead, SideLevelLimits) {
    const std::string text = file_text(description_path());
    expect_named_failure(read_edited(replace_once(text, "RESET_B = 1", "RESET_B = 2")), "RESET_B");
    expect_named_failure(read_edited(replace_once(text, "RESET_B = 1", "RESET_B = -1")), "RESET_B");
    expect_named_failure(read_edited(replace_once(text, "RESET_B = 1", "RESET_B = \"1\"")), "RESET_B");

    // A side level that asserts the clear leaves nothing to search
    expect_named_failure(read_edited(replace_once(text, "RESET_B = 1", "RESET_B = 0")), "holds the cell in clear");
}

TEST(CellRead, ConstrainedPinMustExist) {
    const std::string text = file_text(description_path());
    expect_named_failure(read_edited(replace_once(text, "constrained = [\"D\"]", "constrained = [\"E\"]")),
                         "no pin E");
    expect_named_failure(read_edited(replace_once(text, "RESET_B = 1", "SET_B = 1")), "no pin SET_B");
}

TEST(CellRead, UnbuiltKindThrows) {
    const std::string text = file_text(description_path());
    expect_named_failure(read_edited(replace_once(text, "\"flip_flop\"", "\"latch\"")), "latch");
    expect_named_failure(read_edited(replace_once(text, "clock_edge  = \"rise\"", "clock_edge  = \"fall\"")),
                         "fall");
}

// ============================================================================
// Latch description
// ============================================================================

std::string latch_path() { return source_path("cells/sg13g2_dlhq_1.toml"); }

TEST(CellLatch, RealDescription) {
    const CellDescription cell = read_cell(latch_path());
    EXPECT_TRUE(cell.latch());
    EXPECT_EQ(std::string(cell.storage()), "latch");
    EXPECT_EQ(cell.clock, "GATE");
    EXPECT_EQ(cell.clock_edge, "fall");
    EXPECT_EQ(cell.next_state(), "D");
    std::vector<std::pair<std::string, std::string>> latch = cell.ff;
    std::sort(latch.begin(), latch.end());
    const std::vector<std::pair<std::string, std::string>> expected = {{"data_in", "D"}, {"enable", "GATE"}};
    EXPECT_EQ(latch, expected);

    // One state, measured on Q, which follows D
    ASSERT_EQ(cell.states.size(), 1u);
    EXPECT_EQ(cell.states[0].label, "D");
    EXPECT_EQ(cell.states[0].output, "Q");
    EXPECT_FALSE(cell.states[0].inverted);
    EXPECT_TRUE(cell.states[0].side.empty());
    EXPECT_TRUE(cell.async_arcs.empty());
}

TEST(CellLatch, GarbledDescriptionThrows) {
    const std::string text = file_text(latch_path());
    expect_named_failure(read_edited(replace_once(text, "[latch]", "[ff]")), "a latch takes [latch], not [ff]");
    expect_named_failure(read_edited(replace_once(text, "[latch]", "[ff]\nnext_state = \"D\"\n[latch]")),
                         "a latch takes [latch], not [ff]");
    expect_named_failure(read_edited(replace_once(text, "enable        = \"GATE\"", "enable        = \"D\"")),
                         "enable must be the clock pin GATE");
    expect_named_failure(read_edited(replace_once(text, "enable        = \"GATE\"", "enable        = \"!GATE\"")),
                         "enable must be the clock pin GATE");
    expect_named_failure(read_edited(drop_line(text, "enable        =")), "enable must be the clock pin");
    expect_named_failure(read_edited(drop_line(text, "data_in       =")), "[latch] needs data_in");
    expect_named_failure(read_edited(replace_once(text, "data_in       = \"D\"", "data_in       = \"D +\"")),
                         "[latch] data_in");
    expect_named_failure(read_edited(replace_once(text, "data_in       = \"D\"", "data_in       = \"GATE\"")),
                         "next_state does not follow D");
    expect_named_failure(read_edited(replace_once(text, "data_in       = \"D\"",
                                                  "data_in       = \"D\"\nclear         = \"!D\"")),
                         "unknown key 'clear' in [latch]");
    expect_named_failure(read_edited(replace_once(text, "clock_edge  = \"fall\"", "clock_edge  = \"rise\"")),
                         "clock_edge 'rise' of a latch");
    expect_named_failure(read_edited(text + "\n[test_cell]\nnext_state = \"D\"\n"), "[test_cell]");
    expect_named_failure(read_edited(drop_line(text, "state_negated =")), "[latch] needs state and state_negated");
}

TEST(CellLatch, FlipFlopRefusesLatchGroup) {
    const std::string text = file_text(description_path());
    expect_named_failure(read_edited(text + "\n[latch]\nenable = \"CLK\"\n"), "a flip_flop takes [ff], not [latch]");
}

// ============================================================================
// Kit views
// ============================================================================

TEST(CellKit, PortsFromKitNetlist) {
    ASSERT_TRUE(std::getenv("PDK_ROOT") && *std::getenv("PDK_ROOT")) << "PDK_ROOT is not set";
    EXPECT_EQ(read_ports(kit_netlist(), cell_name),
              (std::vector<std::string>{"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"}));
}

TEST(CellKit, UnknownSubcircuitThrows) {
    ASSERT_TRUE(std::getenv("PDK_ROOT") && *std::getenv("PDK_ROOT")) << "PDK_ROOT is not set";
    const std::string message = failure([] { read_ports(kit_netlist(), "nokit_dff"); });
    EXPECT_NE(message.find("nokit_dff"), std::string::npos) << message;
    EXPECT_NE(message.find(kit_netlist()), std::string::npos) << message;
    EXPECT_THROW(read_ports(case_path("nokit_absent.spice"), "nokit_dff"), std::runtime_error);
}

TEST(CellKit, PortsStopAtParameters) {
    EXPECT_EQ(read_ports(case_path("ports.spice"), "nokit_inv"),
              (std::vector<std::string>{"A", "Y", "VDD", "VSS"}));
    EXPECT_THROW(read_ports(case_path("ports.spice"), "nokit_bare"), std::runtime_error);
}

// A SPICE '+' line continues the port list; reading only the first line
// leaves a deck with too few ports.
TEST(CellKit, PortsOnContinuationLine) {
    EXPECT_EQ(read_ports(case_path("ports.spice"), "nokit_dff"),
              (std::vector<std::string>{"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"}));
}

TEST(CellKit, AreaFromKitLef) {
    ASSERT_TRUE(std::getenv("PDK_ROOT") && *std::getenv("PDK_ROOT")) << "PDK_ROOT is not set";
    EXPECT_NEAR(read_area(kit_lef(), cell_name), 13.92 * 3.78, 1e-9);
    EXPECT_THROW(read_area(kit_lef(), "nokit_dff"), std::runtime_error);
}

TEST(CellKit, GarbledSizeNamesLine) {
    const std::string path = case_path("sizes.lef");
    const std::string text = file_text(path);
    const std::string message = failure([&] { read_area(path, "nokit_garbled"); });
    const std::string line = std::to_string(line_of(text, "SIZE 1.0 X 2.0"));
    EXPECT_NE(message.find(path + ":" + line + ":"), std::string::npos) << message;

    EXPECT_DOUBLE_EQ(read_area(path, "nokit_good"), 1.5 * 2.0);
    EXPECT_THROW(read_area(path, "nokit_zero"), std::runtime_error);
    EXPECT_THROW(read_area(path, "nokit_short"), std::runtime_error);
    EXPECT_THROW(read_area(path, "nokit_sizeless"), std::runtime_error);
    EXPECT_THROW(read_area(case_path("nokit_absent.lef"), "nokit_good"), std::runtime_error);
}

// ============================================================================
// Environment expansion
// ============================================================================

TEST(CellExpand, ExpandsBothForms) {
    setenv("SLIPCQ_UNIT_ROOT", "alpha", 1);
    EXPECT_EQ(expand("$SLIPCQ_UNIT_ROOT/lib"), "alpha/lib");
    EXPECT_EQ(expand("${SLIPCQ_UNIT_ROOT}beta"), "alphabeta");
    EXPECT_EQ(expand("plain"), "plain");
    unsetenv("SLIPCQ_UNIT_ROOT");
}

TEST(CellExpand, UnsetVariableThrows) {
    unsetenv("SLIPCQ_UNIT_UNSET");
    const std::string message = failure([] { expand("$SLIPCQ_UNIT_UNSET/lib"); });
    EXPECT_NE(message.find("SLIPCQ_UNIT_UNSET"), std::string::npos) << message;
    EXPECT_THROW(expand("${SLIPCQ_UNIT_UNSET}"), std::runtime_error);

    setenv("SLIPCQ_UNIT_EMPTY", "", 1);
    EXPECT_THROW(expand("$SLIPCQ_UNIT_EMPTY"), std::runtime_error);
    unsetenv("SLIPCQ_UNIT_EMPTY");
}

TEST(CellExpand, GarbledReferenceThrows) {
    setenv("SLIPCQ_UNIT_ROOT", "alpha", 1);
    EXPECT_THROW(expand("${SLIPCQ_UNIT_ROOT"), std::runtime_error);
    EXPECT_THROW(expand("cost $"), std::runtime_error);
    EXPECT_THROW(expand("${}"), std::runtime_error);
    unsetenv("SLIPCQ_UNIT_ROOT");
}

// ============================================================================
// Constraint states and asynchronous arcs
// ============================================================================

namespace {

std::string scan_path() { return source_path("cells/sg13g2_sdfbbp_1.toml"); }

const AsyncArc& async_arc(const CellDescription& cell, const std::string& pin, const std::string& output) {
    for (const auto& arc : cell.async_arcs)
        if (arc.pin == pin && arc.output == output) return arc;
    throw std::logic_error("no arc " + pin + " to " + output);
}

}  // namespace

TEST(CellFunction, OperatorsAndPrecedence) {
    const std::map<std::string, int> levels = {{"A", 1}, {"B", 0}, {"C", 1}};
    EXPECT_TRUE(evaluate("A", levels));
    EXPECT_FALSE(evaluate("!A", levels));
    EXPECT_TRUE(evaluate("B'", levels));
    EXPECT_FALSE(evaluate("A*B", levels));
    EXPECT_FALSE(evaluate("A&B", levels));
    EXPECT_TRUE(evaluate("A+B", levels));
    EXPECT_TRUE(evaluate("B|C", levels));
    EXPECT_FALSE(evaluate("A^C", levels));
    EXPECT_TRUE(evaluate("B + A * C", levels));     // * binds tighter than +
    EXPECT_FALSE(evaluate("(B + A) * B", levels));
    EXPECT_TRUE(evaluate("!(A*B)", levels));
    EXPECT_TRUE(evaluate("1", levels));
    EXPECT_FALSE(evaluate("0 + B", levels));
}

TEST(CellFunction, ScanMuxAtEveryLevel) {
    const std::string mux = "(SCE*SCD)+(!SCE*D)";
    for (int sce : {0, 1})
        for (int scd : {0, 1})
            for (int d : {0, 1})
                EXPECT_EQ(evaluate(mux, {{"SCE", sce}, {"SCD", scd}, {"D", d}}), sce ? scd == 1 : d == 1)
                    << sce << scd << d;
}

TEST(CellFunction, GarbledOrUnknownThrows) {
    const std::map<std::string, int> levels = {{"A", 1}};
    for (const char* garbled : {"", "A*", "(A", "A)", "A B", "*A", "A # A", "B"})
        EXPECT_THROW(evaluate(garbled, levels), std::runtime_error) << "'" << garbled << "'";
}

TEST(CellStates, PlainFlopHasOneStatePerPin) {
    const CellDescription cell = read_cell(description_path());
    ASSERT_EQ(cell.states.size(), 1u);
    EXPECT_EQ(cell.states[0].label, "D");
    EXPECT_EQ(cell.states[0].output, "Q");
    EXPECT_FALSE(cell.states[0].inverted);
    EXPECT_EQ(cell.states[0].side, (std::map<std::string, int>{{"RESET_B", 1}}));
}

TEST(CellStates, ScanCellStatesAndSenses) {
    const CellDescription cell = read_cell(scan_path());
    ASSERT_EQ(cell.states.size(), 4u);
    EXPECT_EQ(cell.state("D").side,
              (std::map<std::string, int>{{"RESET_B", 1}, {"SCD", 0}, {"SCE", 0}, {"SET_B", 1}}));
    EXPECT_EQ(cell.state("SCD").side,
              (std::map<std::string, int>{{"D", 0}, {"RESET_B", 1}, {"SCE", 1}, {"SET_B", 1}}));
    EXPECT_FALSE(cell.state("D").inverted);
    EXPECT_FALSE(cell.state("SCD").inverted);

    // SCE rising moves the mux from D to SCD, so Q falls where D is high
    const auto& high_d = cell.state("SCE(D=1,SCD=0)");
    const auto& high_scd = cell.state("SCE(D=0,SCD=1)");
    EXPECT_TRUE(high_d.inverted);
    EXPECT_FALSE(high_scd.inverted);
    EXPECT_EQ(high_d.output, "Q");
    EXPECT_EQ(cell.states_of("SCE").size(), 2u);
    EXPECT_THROW(cell.state("SCE"), std::runtime_error);
}

TEST(CellStates, BadStatesAreNamed) {
    const std::string text = file_text(scan_path());
    const std::string d_state = "pin  = \"D\"\nside = { SCE = 0, SCD = 0 }";
    expect_named_failure(read_edited(replace_once(text, d_state, "pin  = \"D\"\nside = { SCE = 0 }")),
                         "leaves SCD without a level");
    expect_named_failure(read_edited(replace_once(text, d_state, "pin  = \"D\"\nside = { SCE = 1, SCD = 0 }")),
                         "does not follow D");
    expect_named_failure(read_edited(replace_once(text, d_state, "pin  = \"D\"\nside = { SCE = 0, SCD = 2 }")),
                         "must be 0 or 1");
    expect_named_failure(read_edited(replace_once(text, d_state, "pin  = \"D\"\nside = { SCE = 0, D = 0, SCD = 0 }")),
                         "sets D");
    expect_named_failure(read_edited(replace_once(text, d_state, "pin  = \"CLK\"\nside = { SCE = 0, SCD = 0 }")),
                         "not constrained");
    expect_named_failure(read_edited(replace_once(text, d_state, "pin  = \"D\"\nside = { SCE = 0, SCD = 0, SET_B = 0 }")),
                         "holds the cell in preset");
    expect_named_failure(read_edited(replace_once(text, d_state, "pin  = \"D\"\nside = { SCE = 0, SCD = 0, Q = 1 }")),
                         "sets output Q");
    expect_named_failure(read_edited(replace_once(text, "side = { D = 0, SCD = 1 }", "side = { D = 1, SCD = 0 }")),
                         "two states of SCE are the same");
    expect_named_failure(read_edited(replace_once(text, "pin  = \"D\"\nside", "pine = \"D\"\nside")),
                         "unknown key 'pine'");
    expect_named_failure(read_edited(replace_once(text, "next_state        = \"(SCE*SCD)+(!SCE*D)\"",
                                                  "next_state        = \"(SCE*SCD)+(!SCE*\"")),
                         "next_state");
    expect_named_failure(read_edited(drop_line(text, "next_state        =")), "next_state");
}

TEST(CellAsync, TimingTypeFollowsTheOutputsNewLevel) {
    const CellDescription flop = read_cell(description_path());
    ASSERT_EQ(flop.async_arcs.size(), 2u);
    const auto& clear_q = async_arc(flop, "RESET_B", "Q");
    EXPECT_EQ(clear_q.timing_type, "clear");
    EXPECT_EQ(clear_q.timing_sense, "positive_unate");
    EXPECT_FALSE(clear_q.output_rises);
    EXPECT_FALSE(clear_q.asserted_high);
    const auto& clear_qn = async_arc(flop, "RESET_B", "Q_N");
    EXPECT_EQ(clear_qn.timing_type, "preset");
    EXPECT_EQ(clear_qn.timing_sense, "negative_unate");
    EXPECT_TRUE(clear_qn.output_rises);

    const CellDescription scan = read_cell(scan_path());
    ASSERT_EQ(scan.async_arcs.size(), 4u);
    EXPECT_EQ(async_arc(scan, "SET_B", "Q").timing_type, "preset");
    EXPECT_EQ(async_arc(scan, "SET_B", "Q").timing_sense, "negative_unate");
    EXPECT_EQ(async_arc(scan, "SET_B", "Q_N").timing_type, "clear");
    EXPECT_EQ(async_arc(scan, "SET_B", "Q_N").timing_sense, "positive_unate");
    EXPECT_EQ(scan.ff_attribute("clear_preset_var1"), "H");

    const CellDescription q_only = read_cell(source_path("cells/sg13g2_dfrbpq_1.toml"));
    ASSERT_EQ(q_only.async_arcs.size(), 1u);
    EXPECT_EQ(q_only.async_arcs[0].output, "Q");
}

TEST(CellAsync, ActiveHighClearAndBadPinAreRead) {
    const std::string text = file_text(description_path());
    const std::string path = scratch_file(replace_once(replace_once(text, "clear         = \"!RESET_B\"",
                                                                    "clear         = \"RESET_B\""),
                                                       "RESET_B = 1", "RESET_B = 0"),
                                          ".toml");
    const CellDescription cell = read_cell(path);
    EXPECT_TRUE(cell.async_arcs.at(0).asserted_high);
    EXPECT_EQ(async_arc(cell, "RESET_B", "Q").timing_sense, "negative_unate");
    EXPECT_EQ(async_arc(cell, "RESET_B", "Q").timing_type, "clear");
    expect_named_failure(read_edited(replace_once(text, "clear         = \"!RESET_B\"", "clear         = \"!Q\"")),
                         "no level for Q");
}
