// Making the tables from ngspice sweeps
#pragma once

#include "ngspice.hpp"
#include "table.hpp"

#include <filesystem>
#include <string>
#include <vector>

namespace sizing {

struct Corner {
    std::string name;
    double vdd = 0.0;
    double temperature = 0.0;
    std::string section;  // in cornerMOSlv.lib
};

const std::vector<Corner>& corners();
const Corner& corner_by_name(const std::string& name);

struct SweepPlan {
    // gm/ID sweeps, one finger per width
    std::vector<double> lengths = {0.13, 0.18, 0.26, 0.36, 0.5, 0.75, 1.0, 2.0, 4.0};
    std::vector<double> widths = {0.15, 0.3, 0.6, 1.2, 2.5, 5.0, 10.0};
    std::vector<double> vds_fractions = {0.25, 0.5, 1.0};
    double vgs_step = 0.005;

    // Switch sweeps
    double vch_step = 0.01;
    double switch_drop = 0.005;

    // Inverter transients
    double inverter_l = 0.13;
    double wp_ratio = 2.0;
    std::vector<double> inverter_widths = {0.5, 1.0, 2.0, 4.0};
    std::vector<double> loads = {0.0, 2e-15, 5e-15, 10e-15, 20e-15, 50e-15, 100e-15};
    double first_edge = 0.2e-9;
    double half_period = 4e-9;
    double edge_time = 20e-12;
    double max_step = 2e-12;
};

// Decks, each complete with models, corner and control block
std::string gmid_deck(const Corner& corner, const SweepPlan& plan, bool pmos, const std::filesystem::path& library);
std::string switch_deck(const Corner& corner, const SweepPlan& plan, bool pmos, const std::filesystem::path& library);
std::string inverter_deck(const Corner& corner, const SweepPlan& plan, const std::filesystem::path& library);

// Time where a waveform crosses level in the given direction, first after time `after`,
// interpolated between samples. Throws SizingError when there is none.
double crossing_time(const std::vector<double>& time, const std::vector<double>& value, double level,
                     bool rising, double after);

// Delay and edge times of one inverter from its input (a) and output (y) waveforms
DelayPoint measure_inverter(const std::vector<double>& time, const std::vector<double>& input,
                            const std::vector<double>& output, double vdd, const SweepPlan& plan);

// Runs every sweep in out/run and writes nmos.tbl, pmos.tbl and inverter.tbl to out.
// Old tables are removed first, and new ones are written only when every run passed.
void build_tables(const Simulator& simulator, const Corner& corner, const SweepPlan& plan,
                  const std::filesystem::path& out);

}  // namespace sizing
