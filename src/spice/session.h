// ----------------------------------------------------------------------------
// session.h -- libngspice session with callbacks
// ----------------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <ostream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace slipcq::spice {

// A run that failed: simulator error, non-convergence or dead session
struct SimulationError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using Points = std::vector<std::pair<double, double>>;  // (time s, value V)

// Copied vectors of one transient run
struct Run {
    std::vector<double> time;
    std::map<std::string, std::vector<double>> vectors;  // by node name, lower case
    const std::vector<double>& at(const std::string& node) const;
};

// One ngspice session per worker process. The run folder must hold the
// kit's .spiceinit, and PDK must name the kit before the session starts,
// because .spiceinit loads its OSDI models through $PDK.
class Session {
public:
    Session(const std::filesystem::path& run_folder, std::ostream& log);
    ~Session();
    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    // Loads a deck and returns its circuit number for select()
    int load(const std::vector<std::string>& lines);
    void select(int circuit);

    void alter_pwl(const std::string& source, const Points& points);
    void alter(const std::string& device, const std::string& parameter, double value);
    void alter(const std::string& device, double value);

    // Transient with a fixed maximum step; copies the named nodes and frees
    // the plot. Throws SimulationError on any failure.
    Run tran(double max_step, double stop, const std::vector<std::string>& nodes);

    bool alive() const { return alive_; }
    int runs() const { return runs_; }

    // Callback targets
    void on_output(const char* text);
    void on_exit(int status);
    void on_background(bool running);

private:
    void command(const std::string& text);
    void clear_errors();
    void throw_if_failed(const std::string& what);

    std::filesystem::path folder_;
    std::ostream& log_;
    bool alive_ = false;
    bool background_ = false;
    int runs_ = 0;
    int circuits_ = 0;
    std::vector<std::string> errors_;
};

// Starting stop time for a transient. ngspice 45 can fail with
// 'timestep too small' when the stop time is a whole multiple of the maximum
// step, so the stop is placed half a step past the next multiple.
double safe_stop(double stop, double max_step);

}  // namespace slipcq::spice
