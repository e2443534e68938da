// Helpers shared by the bench programs
#pragma once

#include "ngspice.hpp"

#include <string>

namespace habsp {

std::string environment(const char* name);
std::string absolute(const std::string& path);
void write_file(const std::string& path, const std::string& text);
std::string fixed(double value, int digits);

// An option's whole-number value from low to high; throws naming the option otherwise
int whole_number(const std::string& text, const std::string& option, int low, int high);

// One figure on standard output, as "name = value"
void figure(const std::string& name, const std::string& value);

// Copies the run's warnings to standard error, and throws when ngspice failed
void check_run(const SpiceRun& run, const std::string& what);

}  // namespace habsp
