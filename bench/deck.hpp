// Loop bench decks: corner header, oscillator tuning deck and closed-loop deck
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace habsp {

struct Corner {
    std::string name;
    std::string mos;
    std::string res;
    std::string cap;
    double temp;
    double vdd;
};

Corner corner_by_name(const std::string& name);
std::string corner_header(const Corner& corner, const std::string& pdk_root);

// Value of ".param vdd=..." in a header, or NaN
double header_vdd(const std::string& header);

// Reference edges and control events of one loop run, counted in REF cycles
struct Schedule {
    int m = 9;
    double ref_period = 20e-9;
    double first_edge = 20e-9;
    double vco_enable = 2e-9;
    int release_cycle = 2;
    double release_offset = 0.2e-9;
    int acquire_cycles = 40;
    int fast_cycles = 60;
    int normal_cycles = 30;
    int final_cycles = 120;
    double step = 0.5e-9;
    // A check run holds the fast gear for this many compared cycles, with no
    // phase step and no gear return; 0 is the full schedule.
    int check_cycles = 0;

    int first_compared() const { return release_cycle + 1; }
    int fast_step_cycle() const { return first_compared() + acquire_cycles; }
    int return_cycle() const { return fast_step_cycle() + fast_cycles; }
    int normal_step_cycle() const { return return_cycle() + normal_cycles; }
    int edges() const
    {
        return check_cycles > 0 ? first_compared() + check_cycles : normal_step_cycle() + final_cycles;
    }

    double edge_time(int cycle) const;
    double release_time() const { return edge_time(release_cycle) + release_offset; }
    double pump_enable_time() const { return edge_time(release_cycle) + 0.5 * ref_period; }
    double gear_return_time() const { return edge_time(return_cycle() - 1) + 0.25 * ref_period; }
    double stop_time() const { return edge_time(edges() - 1) + 0.5 * ref_period; }
    double target_frequency() const { return 2.0 * m / ref_period; }
    void check() const;
};

// Tuning runs last long enough for the transistor oscillator, whose frequency
// settles with a time constant of about 10 ns after VCO_EN
const double tuning_stop = 120e-9;
const double tuning_from = 80e-9;

struct Point {
    int band;
    double vctrl;
};

struct DeckFiles {
    std::string header;
    std::string netlist;
    std::string stdcells;  // empty when the netlist has the kit buffer already
    std::string top;
};

std::string tuning_deck(const DeckFiles& files, const std::vector<Point>& points, double vdd,
                        double max_step, const std::string& prefix);

struct LoopPreset {
    int band;
    double vctrl;
    std::vector<std::string> ic_nets;
    std::vector<std::pair<std::string, double>> node_levels;  // further .ic nodes, in volts
};

// What sets a settling run or a transistor check run apart from the plain loop deck
struct LoopVariant {
    std::string top = "habsp";
    std::string extra;                        // deck lines such as models and includes
    std::vector<std::string> extra_vectors;   // saved after loop_vectors
};

std::string loop_deck(const DeckFiles& files, const Schedule& schedule, const LoopPreset& preset,
                      double max_step, const std::string& wave_file,
                      const LoopVariant& variant = LoopVariant());

// Vectors of the loop deck, in wrdata order, and the keys that find them
extern const std::vector<std::string> loop_vectors;
extern const std::vector<std::string> loop_vector_keys;

}  // namespace habsp
