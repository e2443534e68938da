// Helpers shared by the bench programs

#include "program.hpp"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <stdexcept>

namespace habsp {

std::string environment(const char* name)
{
    const char* value = std::getenv(name);
    return value ? value : "";
}

std::string absolute(const std::string& path)
{
    return std::filesystem::absolute(path).lexically_normal().string();
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

std::string fixed(double value, int digits)
{
    std::ostringstream out;
    out << std::fixed << std::setprecision(digits) << value;
    return out.str();
}

void figure(const std::string& name, const std::string& value)
{
    std::cout << name << " = " << value << std::endl;
}

void check_run(const SpiceRun& run, const std::string& what)
{
    for (const std::string& warning : run.summary.warnings)
        std::cerr << what << ": " << warning << "\n";
    if (run.exit_code == 0 && run.summary.errors.empty())
        return;
    std::ostringstream message;
    message << what << " failed (ngspice exit " << run.exit_code << ", log " << run.log_path
            << " and " << run.error_path << ")";
    const size_t shown = std::min<size_t>(run.summary.errors.size(), 5);
    for (size_t i = 0; i < shown; ++i)
        message << "\n  " << run.summary.errors[i];
    throw std::runtime_error(message.str());
}

int whole_number(const std::string& text, const std::string& option, int low, int high)
{
    size_t used = 0;
    int value = 0;
    try {
        value = std::stoi(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size() || value < low || value > high)
        throw std::runtime_error(option + " takes a whole number from " + std::to_string(low) +
                                 " to " + std::to_string(high) + ", not '" + text + "'");
    return value;
}

}  // namespace habsp
