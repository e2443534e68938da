#include "ngspice.hpp"

#include "netlist.hpp"

#include <cctype>
#include <cstdlib>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>

namespace habsp {

namespace {

bool after_equals(const std::string& line, const std::string& key, std::string& value)
{
    if (line.compare(0, key.size(), key) != 0)
        return false;
    const size_t equal = line.find('=', key.size());
    if (equal == std::string::npos)
        return false;
    value = line.substr(equal + 1);
    return true;
}

}  // namespace

LogSummary scan_log(const std::string& text)
{
    // A singular matrix during gmin or source stepping is not listed, because
    // ngspice reports the operating point as failed in its own words when the
    // stepping does not recover.
    static const std::vector<std::string> failures = {
        "error",         "timestep too small", "aborted",       "no convergence",
        "iteration limit", "no such vector",   "unknown subckt", "could not find",
        "can't find",    "not found"};

    LogSummary summary;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        const std::string low = lower(line);
        if (low.compare(0, 8, "warning:") == 0)
            summary.warnings.push_back(line);
        for (const std::string& failure : failures) {
            if (low.find(failure) != std::string::npos) {
                summary.errors.push_back(line);
                break;
            }
        }

        std::string value;
        try {
            if (after_equals(line, "Transient timepoints", value))
                summary.time_points = std::stol(value);
            else if (after_equals(line, "Transient analysis time", value))
                summary.analysis_seconds = std::stod(value);
        } catch (const std::exception&) {
            summary.errors.push_back("unreadable statistics line: " + line);
        }
    }
    return summary;
}

std::string shell_quote(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text) {
        if (c == '\'')
            quoted += "'\\''";
        else
            quoted += c;
    }
    return quoted + "'";
}

SpiceRun run_ngspice(const std::string& folder, const std::string& deck, const std::string& log)
{
    // Standard error goes to a file of its own. In one file, ngspice's notes on standard
    // error landed inside a line that it had buffered on standard output, and split a
    // measure from its value.
    const std::string errors = log + ".err";
    const std::string command = "cd " + shell_quote(folder) + " && ngspice -b " +
                                shell_quote(deck) + " > " + shell_quote(log) + " 2> " +
                                shell_quote(errors);
    const int status = std::system(command.c_str());
    if (status == -1)
        throw std::runtime_error("cannot start ngspice");

    SpiceRun run;
    run.exit_code = WIFEXITED(status) ? WEXITSTATUS(status) : 128;
    run.log_path = folder + "/" + log;
    run.error_path = folder + "/" + errors;
    run.summary = scan_log(read_text(run.log_path) + "\n" + read_text(run.error_path));
    return run;
}

}  // namespace habsp
