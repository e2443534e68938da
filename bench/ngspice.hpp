// Running ngspice in batch mode and reading its log
#pragma once

#include <string>
#include <vector>

namespace habsp {

struct LogSummary {
    std::vector<std::string> errors;
    std::vector<std::string> warnings;
    long time_points = -1;         // last "Transient timepoints"
    double analysis_seconds = -1;  // last "Transient analysis time"
};

LogSummary scan_log(const std::string& text);

struct SpiceRun {
    int exit_code = 0;
    LogSummary summary;
    std::string log_path;    // standard output
    std::string error_path;  // standard error
};

// Runs "ngspice -b deck" in folder with its standard output in log and its standard
// error in log + ".err"; the summary scans both. Throws when ngspice cannot be started.
SpiceRun run_ngspice(const std::string& folder, const std::string& deck, const std::string& log);

std::string shell_quote(const std::string& text);

}  // namespace habsp
