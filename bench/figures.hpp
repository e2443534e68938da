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
    int settled = 0;
    int averaged = 0;                 // cycles behind static phase and power
    double static_phase_ps = 0;
    double gear_step_ps = 0;
    double power_w = 0;
};

LoopFigures loop_figures(const Waveform& wave, const Schedule& schedule, double vdd);

// Figures of the short check run on transistors alone, started near lock
struct CheckFigures {
    std::vector<CyclePhase> cycles;
    std::vector<int> clock_counts;   // CK edges in each DIV period
    int count_errors = 0;            // DIV periods that are not 2M CK periods
    Corrections corrections;
    double power_w = 0;              // over the last five cycles
};

CheckFigures check_figures(const Waveform& wave, const Schedule& schedule, double vdd);

void write_phase_csv(const std::string& path, const LoopFigures& figures);

}  // namespace habsp
