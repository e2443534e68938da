// gm/ID, switch and inverter delay tables and their text files
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace sizing {

// Corner and models that made a table
struct TableInfo {
    std::string device;
    std::string corner;
    double vdd = 0.0;
    double temperature = 0.0;
    std::string models;
    std::string simulator;
};

// One VGS point, normalized to width. PMOS values are magnitudes.
struct BiasPoint {
    double vgs = 0.0;      // V
    double vth = 0.0;      // V
    double vdsat = 0.0;    // V
    double id_w = 0.0;     // A/um
    double gm_id = 0.0;    // S/A
    double gds_id = 0.0;   // S/A
    double ft = 0.0;       // Hz
    double cgg_w = 0.0;    // F/um, overlaps included
    double cdd_w = 0.0;    // F/um, overlap and junction included
};

// VGS sweep of one length and width at one VDS, VGS ascending
struct GmidCurve {
    double l = 0.0;    // um
    double w = 0.0;    // um, one finger
    double vds = 0.0;  // V
    std::vector<BiasPoint> points;
};

// Switch fully on, with both channel ends at vch
struct SwitchPoint {
    double vch = 0.0;    // V
    double gon_w = 0.0;  // S/um
    double cgg_w = 0.0;  // F/um
};

struct SwitchCurve {
    double l = 0.0;
    double w = 0.0;
    std::vector<SwitchPoint> points;
};

// Every length is swept at every width, and every length and width at every VDS
struct MosTable {
    TableInfo info;
    std::vector<double> lengths;
    std::vector<double> widths;
    std::vector<double> vds;
    std::vector<GmidCurve> gmid;        // by length, then width, then VDS
    std::vector<SwitchCurve> switches;  // by length, then width

    bool is_pmos() const;
    const GmidCurve& curve(std::size_t length, std::size_t width, std::size_t vds_index) const;
    const SwitchCurve& switch_curve(std::size_t length, std::size_t width) const;
};

struct DelayPoint {
    double wn = 0.0;     // um
    double load = 0.0;   // F
    double tplh = 0.0;   // s, output rising
    double tphl = 0.0;   // s, output falling
    double trise = 0.0;  // s, 10 to 90 %
    double tfall = 0.0;  // s, 90 to 10 %
};

// Delay grid, load index running fastest
struct InverterTable {
    TableInfo info;
    double l = 0.0;         // um
    double wp_ratio = 0.0;  // Wp / Wn
    std::vector<double> widths;
    std::vector<double> loads;
    std::vector<DelayPoint> grid;

    const DelayPoint& at(std::size_t width_index, std::size_t load_index) const;
};

// File names inside a table folder
std::filesystem::path nmos_file(const std::filesystem::path& folder);
std::filesystem::path pmos_file(const std::filesystem::path& folder);
std::filesystem::path inverter_file(const std::filesystem::path& folder);

// Readers check the whole file and throw SizingError naming the file and line
MosTable read_mos_table(const std::filesystem::path& path);
InverterTable read_inverter_table(const std::filesystem::path& path);

// Writers go through a temporary file and a rename, so a reader never sees half a table
void write_mos_table(const std::filesystem::path& path, const MosTable& table);
void write_inverter_table(const std::filesystem::path& path, const InverterTable& table);

// Checks that a reader would apply, for tables built in memory
void validate(const MosTable& table);
void validate(const InverterTable& table);

}  // namespace sizing
