// ----------------------------------------------------------------------------
// session.cpp -- libngspice session with callbacks
// ----------------------------------------------------------------------------
#include "spice/session.h"

#include <ngspice/sharedspice.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <cstring>
#include <sstream>

namespace slipcq::spice {

namespace {

// libngspice has one instance per process
Session* active = nullptr;

int send_char(char* text, int, void*) {
    if (active) active->on_output(text);
    return 0;
}

int send_stat(char* text, int, void*) {
    if (active) active->on_output(text);
    return 0;
}

int controlled_exit(int status, NG_BOOL, NG_BOOL, int, void*) {
    if (active) active->on_exit(status);
    return 0;
}

int background_running(NG_BOOL running, int, void*) {
    if (active) active->on_background(!running);
    return 0;
}

std::string format_number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

bool is_error_line(const std::string& line) {
    static const char* markers[] = {
        "error",          "Error",         "ERROR",          "Timestep too small",
        "singular matrix", "not converge", "aborted",        "no such vector",
        "Warning: gmin stepping failed", "source stepping failed",
        "ignored",  // an unreadable element line is dropped, and the rest would run
    };
    for (const char* marker : markers)
        if (line.find(marker) != std::string::npos) return true;
    return false;
}

}  // namespace

const std::vector<double>& Run::at(const std::string& node) const {
    auto found = vectors.find(node);
    if (found == vectors.end()) throw SimulationError("vector '" + node + "' was not saved");
    return found->second;
}

double safe_stop(double stop, double max_step) {
    if (!(max_step > 0) || !(stop > 0))
        throw std::invalid_argument("transient needs a positive stop time and step");
    double steps = std::ceil(stop / max_step);
    return (steps + 0.5) * max_step;
}

Session::Session(const std::filesystem::path& run_folder, std::ostream& log)
    : folder_(run_folder), log_(log) {
    if (active) throw std::logic_error("one ngspice session per process");
    if (!std::filesystem::exists(folder_ / ".spiceinit"))
        throw SimulationError("no .spiceinit in " + folder_.string());

    // Start in the run folder so that ngspice reads its .spiceinit
    std::filesystem::current_path(folder_);
    active = this;
    if (ngSpice_Init(send_char, send_stat, controlled_exit, nullptr, nullptr,
                     background_running, nullptr) != 0) {
        active = nullptr;
        throw SimulationError("ngSpice_Init failed");
    }
    alive_ = true;
    throw_if_failed("session start");

    // ngspice sets its own OpenMP thread count when a circuit is loaded,
    // whatever OMP_NUM_THREADS says, so one thread per run is asked for here
    command("set num_threads=1");
}

Session::~Session() {
    if (alive_) ngSpice_Command(const_cast<char*>("remcirc"));
    active = nullptr;
}

void Session::on_output(const char* text) {
    std::string line = text ? text : "";
    log_ << line << '\n';
    if (line.rfind("stderr", 0) == 0 && is_error_line(line)) errors_.push_back(line);
    else if (line.find("Timestep too small") != std::string::npos) errors_.push_back(line);
}

void Session::on_exit(int status) {
    alive_ = false;
    errors_.push_back("ngspice exited with status " + std::to_string(status));
}

void Session::on_background(bool running) { background_ = running; }

void Session::clear_errors() { errors_.clear(); }

void Session::throw_if_failed(const std::string& what) {
    if (!alive_) throw SimulationError(what + ": ngspice session is dead");
    if (errors_.empty()) return;
    std::string message = what + ": " + errors_.front();
    errors_.clear();
    throw SimulationError(message);
}

void Session::command(const std::string& text) {
    if (!alive_) throw SimulationError(text + ": ngspice session is dead");
    clear_errors();
    log_ << "> " << text << '\n';
    std::vector<char> buffer(text.begin(), text.end());
    buffer.push_back('\0');
    int status = ngSpice_Command(buffer.data());
    if (status != 0) errors_.push_back("command returned " + std::to_string(status));
    throw_if_failed(text.substr(0, 60));
}

int Session::load(const std::vector<std::string>& lines) {
    if (!alive_) throw SimulationError("load: ngspice session is dead");
    clear_errors();
    std::vector<std::vector<char>> storage;
    std::vector<char*> pointers;
    storage.reserve(lines.size() + 1);
    for (const auto& line : lines) {
        storage.emplace_back(line.begin(), line.end());
        storage.back().push_back('\0');
        pointers.push_back(storage.back().data());
    }
    pointers.push_back(nullptr);
    if (ngSpice_Circ(pointers.data()) != 0) errors_.push_back("ngSpice_Circ failed");
    throw_if_failed("load " + (lines.empty() ? std::string("deck") : lines.front()));
    return ++circuits_;
}

void Session::select(int circuit) {
    // setcirc counts circuits from the most recently loaded one
    command("setcirc " + std::to_string(circuits_ - circuit + 1));
}

void Session::alter_pwl(const std::string& source, const Points& points) {
    std::ostringstream text;
    text << "alter @" << source << "[pwl] = [";
    for (const auto& [time, value] : points)
        text << ' ' << format_number(time) << ' ' << format_number(value);
    text << " ]";
    command(text.str());
}

void Session::alter(const std::string& device, const std::string& parameter, double value) {
    command("alter " + device + " " + parameter + " = " + format_number(value));
}

void Session::alter(const std::string& device, double value) {
    command("alter " + device + " = " + format_number(value));
}

namespace {

// Time named by a 'timestep too small' message, or a negative value
double failure_time(const std::string& message) {
    if (message.find("Timestep too small") == std::string::npos) return -1;
    auto at = message.find("time = ");
    if (at == std::string::npos) return -1;
    return std::strtod(message.c_str() + at + 7, nullptr);
}

}  // namespace

Run Session::tran(double max_step, double stop, const std::vector<std::string>& nodes) {
    // ngspice 45 can fail with 'timestep too small' exactly at the stop time,
    // by rounding of the last step. Where that happens the run is repeated
    // once with the stop moved by 0.3 of a step; any other failure stands.
    double end = safe_stop(stop, max_step);
    for (int attempt = 0;; ++attempt) {
        try {
            command("tran " + format_number(max_step) + " " + format_number(end) + " 0 " +
                    format_number(max_step));
            ++runs_;
            break;
        } catch (const SimulationError& error) {
            ++runs_;
            double at = failure_time(error.what());
            bool at_stop = at > 0 && std::fabs(at - end) < 1e-3 * max_step;
            bool retry = attempt == 0 && at_stop && alive_;

            // The failed run's partial plot goes too, or a session that meets
            // many failures keeps their vectors. The run's own error is the
            // one reported, so a failure of this cleanup is passed over.
            if (alive_) {
                try {
                    command("destroy all");
                } catch (const SimulationError&) {
                    if (retry) throw;
                }
            }
            if (!retry) throw;
            end += 0.3 * max_step;
        }
    }

    Run run;
    auto copy = [&](const std::string& name) {
        pvector_info info = ngGet_Vec_Info(const_cast<char*>(name.c_str()));
        if (!info || !info->v_realdata || info->v_length < 2)
            throw SimulationError("tran: no vector '" + name + "'");
        return std::vector<double>(info->v_realdata, info->v_realdata + info->v_length);
    };
    try {
        run.time = copy("time");
        for (const auto& node : nodes) run.vectors[node] = copy(node);
    } catch (...) {
        command("destroy all");
        throw;
    }
    command("destroy all");

    if (std::fabs(run.time.back() - end) > 1e-3 * max_step)
        throw SimulationError("tran stopped at " + format_number(run.time.back()) +
                              " s, before " + format_number(end) + " s");
    return run;
}

}  // namespace slipcq::spice
