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

// Reference edges of one loop run, counted in REF cycles. The logic releases the
// divider on REF edge 0, so cycle 1 is the first one the PFD compares.
struct Schedule {
    int m = 9;
    double ref_period = 20e-9;
    double first_edge = 60e-9;
    double start_offset = 0.0;
    int acquire_cycles = 12;
    int lock_cycles = 80;
    int final_cycles = 120;
    double step = 0.5e-9;
    // A check run has this many compared cycles and no phase step; its start offset
    // places its first compared cycle at a chosen phase. 0 is the full schedule.
    int check_cycles = 0;
    // A run that stops early, here, when above 0
    double stop_after = 0.0;

    int first_compared() const { return 1; }
    int fast_step_cycle() const { return first_compared() + acquire_cycles; }
    int normal_step_cycle() const { return fast_step_cycle() + lock_cycles; }
    int edges() const
    {
        return check_cycles > 0 ? first_compared() + check_cycles : normal_step_cycle() + final_cycles;
    }

    double edge_time(int cycle) const;
    double stop_time() const
    {
        return stop_after > 0 ? stop_after : edge_time(edges() - 1) + 0.5 * ref_period;
    }
    double target_frequency() const { return 2.0 * m / ref_period; }
    void check() const;
};

// Tuning runs start the ring from the operating point with its bias settled, so the
// window only waits for the ring's amplitude to build up after the start pulse.
const double tuning_stop = 60e-9;
const double tuning_from = 30e-9;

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

// Nets preset by .ic, by their flattened names
struct LoopPreset {
    int band = 0;
    double vctrl = 0;
    std::vector<std::string> filter_nets;                     // Cp_a, Cp_b, Ci_a, Ci_b
    std::vector<std::pair<std::string, double>> node_levels;  // further nets, in volts
    // Levels of the IP's control inputs in the logic's preset state, held in the
    // operating point because the logic's bridges only take their levels after it
    std::vector<std::pair<std::string, double>> input_levels;
};

// What sets a settling run or a transistor check run apart from the plain loop deck
struct LoopVariant {
    std::string top = "habsp";
    std::string extra;                        // deck lines such as models and includes
    std::vector<std::string> extra_vectors;   // saved after loop_vectors
    std::string logic;                        // compiled logic wrapper (.vvp) for d_cosim
    bool klu = false;                         // KLU in place of the default sparse solver
};

std::string loop_deck(const DeckFiles& files, const Schedule& schedule, const LoopPreset& preset,
                      double max_step, const std::string& wave_file,
                      const LoopVariant& variant = LoopVariant());

// The corner header with the kit's mismatch sections and a fixed seed in place of
// the nominal ones
std::string mismatch_header(const std::string& header, int seed);

// PFD and pump_filter with REF and DIV aligned, VCTRL held by a source and the pumps fed
// by the bias block. The log holds the net charge per cycle into VCTRL in the sampling
// window as "charge_per_cycle = value" and the bias block's unit current as
// "unit_current = value". With skews, DIV lags REF by skews[k] in the k-th window, and the
// log holds each window's charge as "skew_charge_K = value" as well.
std::string offset_deck(const DeckFiles& files, int m, double vctrl, double max_step,
                        const std::vector<double>& skews = {});

// Logic outputs in the order of the wrapper's output vector
extern const std::vector<std::string> logic_outputs;

// Vectors of the loop deck, in wrdata order, and the keys that find them
extern const std::vector<std::string> loop_vectors;
extern const std::vector<std::string> loop_vector_keys;

}  // namespace habsp
