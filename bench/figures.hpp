// Loop figures from the closed-loop waveforms
#pragma once

#include "deck.hpp"
#include "measure.hpp"

#include <string>
#include <vector>

namespace habsp {

struct LoopFigures {
    std::vector<CyclePhase> cycles;   // compared cycles, from the first after the release
    std::vector<double> vctrl;        // VCTRL at each REF edge
    std::vector<int> fast_gear;       // GEAR input high at each REF edge
    std::vector<int> locked;          // LOCK high at each REF edge
    int settled = 0;
    int averaged = 0;                 // cycles behind the loop phase and power
    double loop_phase_ps = 0;         // mean phase error over those cycles, signed
    double power_w = 0;
    int return_cycle = -1;            // last REF edge before GEAR fell, -1 if it did not
    int lock_cycle = -1;              // last REF edge before LOCK rose, -1 if it did not
    double return_time = 0;           // GEAR falling at the IP
};

LoopFigures loop_figures(const Waveform& wave, const Schedule& schedule, double vdd);

// Filter voltages just before the SHARE edge that joins the halves after the gear return
struct JoinSample {
    double time = 0;   // the SHARE edge
    double cp_a = 0;
    double cp_b = 0;
    double ci_a = 0;
    double ci_b = 0;
};

// share_key and filter_keys (Cp_a, Cp_b, Ci_a, Ci_b) name the waveform columns
JoinSample join_sample(const Waveform& wave, double return_time, const std::string& share_key,
                       const std::vector<std::string>& filter_keys, double vdd);

// Phase error of the last compared cycle before the return, less the settled loop phase
double gear_residual(const LoopFigures& figures);

// Figures of the short check run on transistors alone, started in lock
struct CheckFigures {
    std::vector<CyclePhase> cycles;
    std::vector<int> clock_counts;   // CK edges in each DIV period
    int count_errors = 0;            // DIV periods that are not 2M CK periods
    Corrections corrections;
    double power_w = 0;              // over the last five cycles
    bool lock_held = false;          // LOCK high from the first compared edge to the end
};

CheckFigures check_figures(const Waveform& wave, const Schedule& schedule, double vdd);

// Phase of the first compared cycle (DIV edge minus REF edge, seconds) in a probe run
// that stops a few nanoseconds after that REF edge; throws when either edge is missing.
double probe_phase(const Waveform& wave, const Schedule& schedule, double vdd);

void write_phase_csv(const std::string& path, const LoopFigures& figures);

}  // namespace habsp
