// Loop bench measurements on ngspice waveforms
#pragma once

#include <string>
#include <utility>
#include <vector>

namespace habsp {

// Columns of a wrdata file written with wr_singlescale and wr_vecnames
struct Waveform {
    std::vector<std::string> names;
    std::vector<double> time;
    std::vector<std::vector<double>> columns;

    // Index of the column whose name contains key (case-insensitive), or -1
    int find(const std::string& key) const;
    const std::vector<double>& column(const std::string& key) const;
};

Waveform read_wrdata(const std::string& path);
Waveform parse_wrdata(const std::string& text, const std::string& source);

std::vector<double> rising_edges(const std::vector<double>& time,
                                 const std::vector<double>& value, double threshold);

struct CyclePhase {
    int cycle;          // index of the REF rising edge in the run
    double ref_time;    // s
    double div_time;    // s
    double phase_ps;    // DIV edge minus REF edge, positive when DIV lags
};

std::vector<CyclePhase> phase_errors(const std::vector<double>& ref_edges,
                                     const std::vector<double>& div_edges, double ref_period);

int settled_cycles(const std::vector<double>& phase_ps, double tolerance_ps = 10.0,
                   int window = 10);

double static_phase(const std::vector<double>& phase_ps, int settled);

double gear_step(const std::vector<double>& phase_ps, int return_index, int end_index,
                 int window);

double average_power(const std::vector<double>& time, const std::vector<double>& supply_current,
                     double vdd, double start, double stop);

double frequency(const std::vector<double>& edges, double after);

// Clock edges in each interval (marks[i], marks[i + 1]]
std::vector<int> edges_per_interval(const std::vector<double>& clock_edges,
                                    const std::vector<double>& marks);

struct Corrections {
    int judged = 0;  // cycles whose phase error was large enough to judge
    int wrong = 0;   // of those, cycles whose pump pulse moved VCTRL the wrong way
};

// A DIV edge that lags REF (positive phase error) must raise VCTRL across the
// cycle's pump pulse, and one that leads must lower it. before[i] and after[i]
// are VCTRL just before and just after the pulse of cycle i.
Corrections corrections(const std::vector<double>& phase_ps, const std::vector<double>& before,
                        const std::vector<double>& after, double least_ps);

// VCTRL that gives the target frequency on the piecewise-linear curve through
// (VCTRL, f) points in rising VCTRL, extrapolated from the end segments; NaN
// where the segment used does not rise
double vctrl_for(const std::vector<std::pair<double, double>>& curve, double target,
                 double& slope);

}  // namespace habsp
