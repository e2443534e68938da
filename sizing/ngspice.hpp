// Running ngspice in batch and reading what it writes
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace sizing {

struct Simulator {
    std::filesystem::path pdk_root;
    std::string command = "ngspice";

    // PDK_ROOT from the environment unless given
    static Simulator from_environment(const std::string& pdk_root = "");

    std::filesystem::path kit() const;
    std::filesystem::path mos_library() const;
    std::filesystem::path spiceinit() const;

    // Checks that the kit files are there before anything runs
    void check() const;

    // "ngspice-45", from `ngspice -v`
    std::string version(const std::filesystem::path& folder) const;

    // Writes NAME.sp into folder beside the kit's .spiceinit, runs it and checks NAME.log.
    // Throws SizingError when ngspice exits non-zero or prints an error.
    void run(const std::filesystem::path& folder, const std::string& name, const std::string& deck) const;
};

// Lines of an ngspice log that mean the run cannot be trusted
std::vector<std::string> log_errors(const std::string& log);

// Output of `wrdata` with wr_singlescale and wr_vecnames set
struct WaveData {
    std::vector<std::string> names;
    std::vector<std::vector<double>> rows;

    std::vector<double> column(std::size_t index) const;
};
WaveData read_wrdata(const std::filesystem::path& path, std::size_t expected_columns);

// An op variable that ngspice was not told to save holds one value on every row of a
// sweep, without any warning. Throws SizingError when a column never changes.
void require_varying(const WaveData& data, std::size_t column, const std::filesystem::path& path);

}  // namespace sizing
