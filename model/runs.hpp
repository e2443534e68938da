// Standard runs of the loop model: acquisitions with the logic, and the analog loop held locked
#pragma once

#include "loop.hpp"
#include "measure.hpp"
#include "params.hpp"
#include "transfer.hpp"

#include <array>
#include <limits>
#include <vector>

namespace model {

// Band whose frequency at VMID lies nearest 2M x fref, as the band search picks it
int searched_band(const Params& params, int m);

// VCTRL at which a band runs at 2M x fref x (1 + error)
double vctrl_for_error(const Params& params, int band, int m, double error);

// Half a band step plus one count of the search, as a share of 2M x fref
double search_residual(const Params& params, int band, int m);

struct AcquireSetup {
    int m = 9;
    int band = -1;  // -1 runs the band search from a cold start
    double vctrl = std::numeric_limits<double>::quiet_NaN();  // preset as ACQUIRE closes the loop
    double first_phase = std::numeric_limits<double>::quiet_NaN();  // s, first DIV edge after the release
    Knobs knobs;
    double length = 10e-6;  // s after the start
    unsigned seed = 1;
    std::vector<std::pair<int, double>> phase_steps;  // cycles after the release edge, s
};

struct Acquisition {
    double start_time = std::numeric_limits<double>::quiet_NaN();  // ACQUIRE entry, or CTRL.enable
    int start_cycle = -1;
    int release_cycle = -1;  // REF edge that released the divider in ACQUIRE
    double lock_time = std::numeric_limits<double>::quiet_NaN();   // s, NaN without LOCK at the end
    int band = -1;
    bool cal_fail = false;
    long events = 0;
    std::vector<CycleRecord> cycles;
    std::vector<CyclePhase> phases;
    std::vector<JoinRecord> joins;
    std::vector<PulseRecord> pulses;
};

Acquisition acquire(const Params& params, Controller& logic, const AcquireSetup& setup);

// The analog loop with the logic's outputs held: locked at the lock point,
// normal or fast gear, pumps on
struct HeldSetup {
    int m = 9;
    bool fast = false;
    Knobs knobs;
    Reference reference;  // period and start are set from the parameters
};

struct HeldRun {
    std::vector<CyclePhase> phases;
    std::vector<CycleRecord> cycles;
    Reference reference;
    long events = 0;
};

HeldRun run_held(const Params& params, const HeldSetup& setup, int cycles,
                 int step_cycle = -1, double step_volts = 0.0);

// The held loop restarted from a state read off another run: its filter nodes just before
// the pulse of cycle 1, the phase error of that cycle and a REF step on it. It gives the
// phase errors of cycles 1 to cycles, in s.
struct ReplaySetup {
    int m = 9;
    int band = 0;
    bool fast = false;
    std::array<double, 4> volts{};  // Cp_a, Cp_b, Ci_a, Ci_b
    double first_phase = 0.0;       // s, of cycle 1, against the stepped REF
    double step = 0.0;              // s, REF delay from edge 1 on
    Knobs knobs;
};

std::vector<double> replay(const Params& params, const ReplaySetup& setup, int cycles);

// Least-squares gain of a replay against a measured record of phase errors (s) from cycle 1
struct GainFit {
    double gain = 1.0;
    double rms = 0.0;          // s, at the fitted gain
    double rms_at_unity = 0.0; // s, at the measured blocks' gain
};

GainFit fit_gain(const Params& params, ReplaySetup setup, const std::vector<double>& measured);

// |DIV phase / REF phase| at hz from a sinusoidal REF phase modulation
double measured_magnitude(const Params& params, int m, bool fast, double gain, double hz,
                          double amplitude = 20e-12, int settle = 400, int cycles = 1000);

// Largest phase excursion, in s, per volt of a step on all four filter nodes at a SHARE edge
double phase_per_volt(const Params& params, int m);

}  // namespace model
