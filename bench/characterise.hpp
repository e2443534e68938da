// Model bench: block measurements and the model parameter file
#pragma once

#include "deck.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace habsp {

// Columns of a wrdata file whose scale is named (time, frequency)
struct Table {
    std::string scale;
    std::vector<std::string> names;
    std::vector<double> x;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name) const;
};

Table parse_table(const std::string& text, const std::string& scale, const std::string& source);
Table read_table(const std::string& path, const std::string& scale);

// Linear interpolation of y(x) at at; x rising
double sample(const std::vector<double>& x, const std::vector<double>& y, double at);

// Crossings of threshold in one direction (rising when rising is true)
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, bool rising);

// Band table, f[band][point] in Hz at each vctrl point, 0 where the ring stops
struct BandTable {
    std::vector<double> vctrl;
    std::vector<std::vector<double>> hz;

    void check() const;
};

struct TargetPoint {
    int band = -1;
    double vctrl = 0;
    double slope = 0;  // Hz/V of the segment used
};

// The band whose interpolated VCTRL for target lies nearest centre, between measured points
TargetPoint target_point(const BandTable& table, double target, double centre);

// One secant step from a measured point
double secant_step(double vctrl, double measured, double slope, double target);

// Oscillator gain of a band between two control voltages of the table
double band_gain(const BandTable& table, int band, double low, double high);

// Capacitance from the voltage step that a known charge makes, delivered around at,
// from lines fitted before and after it
struct StepWindows {
    double before_from = 0;
    double before_to = 0;
    double after_from = 0;
    double after_to = 0;
    double at = 0;
};

double step_capacitance(const std::vector<double>& time, const std::vector<double>& voltage,
                        const StepWindows& windows, double charge);

// Least-squares slope and mean of y over from <= x <= to
struct LineFit {
    double slope = 0;
    double mean_x = 0;
    double mean_y = 0;
    int points = 0;
};
LineFit fit_line(const std::vector<double>& x, const std::vector<double>& y, double from, double to);

// Resistance between two capacitors from the rate at which their difference closes
double equaliser_resistance(const std::vector<double>& time, const std::vector<double>& va,
                            const std::vector<double>& vb, double ca, double cb, double from,
                            double to);

// Widths of the high pulses that start after from
std::vector<double> pulse_widths(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold, double from);

struct DividerTiming {
    double first_rise_periods = 0;  // from the first active CK edge after the release
    double guard_periods = 0;       // SHARE falling to the next DIV rising
    std::vector<double> div_periods;  // DIV periods after the first rise, in CK periods
};

DividerTiming divider_timing(const std::vector<double>& ck_active, double release,
                             const std::vector<double>& div_rises,
                             const std::vector<double>& share_falls, double period);

// Noise offsets, ten to the power 4, 4.5, ... 7.5 Hz
std::vector<double> standard_offsets();

// ngspice sweep that gives exactly these offsets, which must rise in equal steps per decade
std::string decade_sweep(const std::vector<double>& offsets);

// A2/Hz from a noise table of onoise_spectrum (A/sqrt(Hz) through a unit transresistance),
// checked against the offsets
std::vector<double> spectrum_at(const Table& table, const std::vector<double>& offsets);

// "measure NAME = VALUE" lines that a deck echoes into its log
std::map<std::string, double> parse_measures(const std::string& log, const std::string& source);

// Smallest SHARE guard over the divide ratios
double least_guard(const std::map<int, DividerTiming>& timings);

// Block decks; each writes its waveforms with wrdata under the given names
std::string oscillator_lines();
// Oscillator runs at (band, VCTRL) points; stop, when given, replaces the run length
// that the band guess sets
std::string band_deck(const DeckFiles& files, const std::vector<std::pair<int, double>>& points,
                      double vdd, const std::string& prefix, double stop = 0);
std::vector<std::pair<int, double>> band_deck_points(const BandTable& plan);
double band_guess(int band, double vctrl);
double band_run_stop(int band, double vctrl);
double band_run_step(int band, double vctrl);
// The cascoded ring runs about 0.7 % fast for its first 15 ns after the start pulse and
// settles to 0.05 % by 25 ns (ss, band 12 at 0.55 V, scratch period-versus-time deck), so
// the band runs read from 30 ns, as the loop bench's tuning runs do.
const double band_run_from = 30e-9;

// Pump currents (operating points with UP or DN on) and output noise with both on,
// for M = 6 to 9. Presets are nodes held at a level (the switch driver's latches), and
// flops are the Q nets of the switch driver, echoed for a check. With no offsets the
// deck takes no noise.
std::string pump_deck(const DeckFiles& files, double vdd, double vctrl,
                      const std::vector<std::pair<std::string, double>>& presets,
                      const std::vector<std::string>& flops, const std::vector<double>& offsets,
                      const std::string& prefix);

struct FilterNets {
    std::string cpb = "xpf.cpb";
    std::string cia = "xpf.xfilt.cia";
    std::string cib = "xpf.xfilt.cib";
};

// Charge steps into the four filter nodes, then a split between the Ci halves
// The Cp halves take their charge while the Ci halves hold theirs, as a pump pulse in the
// sampling phase does, so the coupling between the two counts in Cp; the Ci halves take
// theirs 8 ns later.
struct FilterSchedule {
    double charge_at = 16e-9;
    double ci_charge_at = 24e-9;
    double charge_width = 2e-9;
    double settle = 1e-9;
    double fit_span = 4e-9;
    double split_at = 36e-9;
    double split_width = 2e-9;
    double fit_from = 40e-9;
    double fit_to = 70e-9;
    double vmid_step_at = 72e-9;
    double vmid_current = 1e-6;
    double stop = 80e-9;
    double cp_charge = 5e-15;
    double ci_charge = 260e-15;
    bool klu = false;  // KLU in place of the default sparse solver
};

// Fit windows of step_capacitance around a charge of the schedule that starts at at
StepWindows step_windows(const FilterSchedule& schedule, double at);

std::string filter_deck(const DeckFiles& files, const FilterNets& nets,
                        const std::vector<std::string>& flops, const FilterSchedule& schedule,
                        const std::string& wave);

std::string pfd_deck(const DeckFiles& files, const std::string& wave);
const double pfd_ref_period = 20e-9;
const int pfd_cycles = 3;

std::string divider_deck(const DeckFiles& files, double vdd, const std::vector<int>& ratios,
                         const std::string& prefix);
double divider_release(double period);
double divider_stop(int m, double period);

// Parameter file: every key of the interface, in order, numbers or lists of numbers
struct ParamEntry {
    std::string key;
    std::vector<double> values;
};

struct ParamFile {
    std::string first_line;
    std::string corner;
    std::vector<ParamEntry> entries;

    void set(const std::string& key, const std::vector<double>& values);
    void set(const std::string& key, double value) { set(key, std::vector<double>{value}); }
    const std::vector<double>& get(const std::string& key) const;
};

// Required keys and their list lengths; without noise offsets the noise lists are left out
// The keys of a parameter file in their order. bands and ratios, when given, make a file of the
// bands near one target with the targets of those divide ratios (the loop bench's comparison).
std::vector<std::pair<std::string, size_t>> required_keys(size_t points, size_t offsets,
                                                          const std::vector<int>& bands = {},
                                                          const std::vector<int>& ratios = {});

// Text of the parameter file; throws on a missing, repeated, empty or non-finite key,
// or a list of the wrong length
std::string format_params(const ParamFile& file);

// REF to DIV skews at which the model bench measures the PFD and pump charge, s
std::vector<double> pump_skews();

// Largest relative difference between two parameter files over what the logic bench reads:
// the band table, the oscillator gain at each target, the pump currents, the filter
// capacitances and the divider's timing. Throws when a key is missing or unreadable.
struct ParamDrift {
    double pct = 0;
    std::string key;
};

ParamDrift params_drift(const std::string& fresh, const std::string& committed,
                        const std::string& committed_source);

// "name = value" lines of a program's output; comment (# or *) and blank lines are
// skipped, and any other line is an error
std::vector<std::pair<std::string, std::string>> parse_figures(const std::string& text,
                                                               const std::string& source);

}  // namespace habsp
