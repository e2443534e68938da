// Model bench: ring phase noise estimate from the impulse sensitivity function
#pragma once

#include "deck.hpp"
#include "netlist.hpp"

#include <string>
#include <utility>
#include <vector>

namespace habsp {

// Signal nodes of the ring found through its stages, flattened under the instance
struct RingNodes {
    std::vector<std::string> outputs;  // every stage's OUTP and OUTN
    std::vector<std::string> tails;    // every stage's tail, where the input pair meets
    std::string reference_p;           // first stage's outputs: phase reference and kicked node
    std::string reference_n;
    std::string kicked_tail;
};

RingNodes ring_nodes(const Library& library, const std::string& instance);

// Charge kicks in one transient: at each phase, on each node, a positive and a
// negative kick, each some whole periods after the one before
struct KickPlan {
    double start = 14e-9;
    double period = 0;
    int phases = 10;
    int spacing = 3;
    double charge = 2e-15;
    double width = 20e-12;
    int nodes = 2;
};

struct Kick {
    double time;
    int node;
    int phase;
    int sign;
};

std::vector<Kick> kick_schedule(const KickPlan& plan);
double kick_run_stop(const KickPlan& plan);

// Phase step that each kick leaves, in radians (positive when the edges come earlier),
// and its phase within the period (0 to 1 from a rising crossing of the reference)
struct KickResponse {
    std::vector<double> shift;
    std::vector<double> phase;
    double period = 0;
};

KickResponse kick_responses(const std::vector<double>& rising, const std::vector<double>& falling,
                            const std::vector<Kick>& kicks, double settle);

// Period from the rising crossings in [from, to]
double period_between(const std::vector<double>& rising, double from, double to);

// Impulse sensitivity of one node in rad/C at each phase, from the kick pairs
struct Isf {
    std::vector<double> phase;
    std::vector<double> rad_per_coulomb;
};

Isf node_isf(const KickResponse& response, const std::vector<Kick>& kicks, int node,
             double charge);

// Largest gap between neighbouring phases of a cycle, across the wrap
double largest_phase_gap(const std::vector<double>& phase);

// ISF at a phase, interpolated over the cycle's wrap
double isf_at(const Isf& isf, double phase);

// Noise current into one class of equivalent nodes at bias points over the cycle
struct NodeNoise {
    double copies = 1;                    // nodes of the ring that this one stands for
    std::vector<double> phase;            // bias points in the cycle, 0 to 1, rising
    std::vector<double> isf;              // rad/C at each bias point
    std::vector<double> white;            // A^2/Hz at each bias point, taken at the carrier
    std::vector<std::vector<double>> at;  // A^2/Hz [bias point][offset]
};

// A bias line shared by every stage: dc sensitivity in rad/C and noise current in A^2/Hz
struct LineNoise {
    double rad_per_coulomb = 0;
    std::vector<double> density;
};

// Frequencies with a DC current into a bias line, both ways, and without it, read in the
// same window of runs that are alike but for the current
struct LineStep {
    double current = 0;
    double plus = 0;       // Hz, 0 when the ring stopped
    double minus = 0;
    double reference = 0;
};

// 2 pi df/dI in rad/C from the largest current that keeps the ring running within 5 %
// of its reference, preferring one that moves it by similar amounts both ways (within a
// factor of 2); uneven is set when none does. Throws when no current is usable.
double line_sensitivity(const std::vector<LineStep>& steps, bool& uneven);

// Oscillator runs with a DC current into one bias line, each from its own operating
// point, in which every line has settled with its current. The ring starts after that,
// and its frequency is read in two windows after the start.
struct LinePlan {
    double period = 0;
    int lines = 3;
    double current = 3e-6;
    double early_from = 40e-9;
    double late_from = 70e-9;
    double stop = 100e-9;
};

// One run without current, then each line with the current up and down
struct LineRun {
    int line;  // -1 without current
    int sign;
};

std::vector<LineRun> line_runs(const LinePlan& plan);

// Frequency from the rising edges within [from, to], 0 when fewer than three
double window_frequency(const std::vector<double>& edges, double from, double to);

// Steps of each line read in [from, to], from each run's rising edges in the order of
// line_runs
std::vector<LineStep> line_steps(const LinePlan& plan,
                                 const std::vector<std::vector<double>>& edges, double from,
                                 double to);

// Sensitivity of each line from the later window. A line whose earlier window gives a
// sensitivity more than 2 % away has not settled, and that throws.
struct LineSensitivity {
    double rad_per_coulomb = 0;
    bool uneven = false;
};

std::vector<LineSensitivity> settled_line_sensitivities(
    const LinePlan& plan, const std::vector<std::vector<double>>& edges);

// Single-sideband phase noise from a phase-rate density in rad^2/s^2/Hz
double ssb_dbc_hz(double phase_rate_density, double offset);

// Weights of points at rising phases in one cycle for a periodic trapezoid average
std::vector<double> cycle_weights(const std::vector<double>& phase);

// L(f) of the ring's own devices: white noise through the mean square of the ISF, and
// the part above it through the dc value of the ISF
std::vector<double> ring_phase_noise(const std::vector<NodeNoise>& nodes,
                                     const std::vector<double>& offsets);

// L(f) of noise on the bias lines, which follow it at every offset
std::vector<double> line_phase_noise(const std::vector<LineNoise>& lines,
                                     const std::vector<double>& offsets);

// Kick deck: the oscillator at one band and VCTRL with kicks on the named nodes
struct KickDeck {
    int band = 0;
    double vctrl = 0.55;
    KickPlan plan;
    std::vector<std::string> kicked;      // one node for each plan node
    std::vector<std::string> saved;       // node voltages kept for the bias points
};

std::string kick_deck(const DeckFiles& files, const KickDeck& setup, double vdd,
                      const std::string& wave);

// Line deck: the runs of the plan at one band and VCTRL, each written to PREFIX<run>.txt
std::string line_deck(const DeckFiles& files, int band, double vctrl,
                      const std::vector<std::string>& lines, const LinePlan& plan, double vdd,
                      const std::string& prefix);

// Noise deck: every ring node and bias line held at its value at each bias point
struct NoiseDeck {
    int band = 0;
    double vctrl = 0.55;
    double carrier = 0;
    std::vector<std::string> held;                 // nodes, in the order of each level row
    std::vector<std::vector<double>> levels;       // [bias point][held node]
    std::vector<std::string> sensed;               // held nodes read at every bias point
    std::vector<std::string> lines;                // held nodes read at the first bias point
    std::vector<double> offsets;
};

std::string noise_deck(const DeckFiles& files, const NoiseDeck& setup, double vdd,
                       const std::string& prefix);

}  // namespace habsp
