// Loop model parameters, read from a corner's name = value file
#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

class ModelError : public std::runtime_error {
public:
    explicit ModelError(const std::string& message) : std::runtime_error(message) {}
};

const int first_m = 6;
const int last_m = 9;
const int band_count = 16;

struct NoiseLists {
    std::vector<double> offset_hz;
    std::vector<double> ring_dbc_hz;
    std::vector<double> v2i_dbc_hz;
    std::vector<double> pump_a2_hz;
};

struct Params {
    std::string source;
    std::string corner;
    double vdd_v = 0;
    double temp_c = 0;
    double ref_hz = 0;

    std::vector<double> vctrl_v;
    std::array<std::vector<double>, band_count> band_hz;  // empty where a band was not measured

    // A file of the loop bench holds only the bands near its target and the target of its own
    // M ('bands_measured' and 'target_ratios'); it serves the schedule run alone. Every other
    // file holds all 16 bands and the targets of M = 6 to 9.
    bool whole_table = true;

    // indexed by M, entries 0 to 5 unused
    std::array<double, 10> icp_up_a{};
    std::array<double, 10> icp_dn_a{};
    std::array<double, 10> icp_aux_up_a{};
    std::array<double, 10> icp_aux_dn_a{};
    std::array<double, 10> div_first_rise_periods{};
    std::array<double, 10> vctrl_for_target_v{};
    std::array<int, 10> band_for_target{};  // -1 where a partial file has no target for M
    // Net charge into VCTRL per cycle of the PFD and main pump at the lock point, against the
    // skew of DIV behind REF: skew, mismatch, injection and leakage together
    std::vector<double> pump_skew_s;
    std::array<std::vector<double>, 10> pump_charge_c;

    double cp_a_f = 0;
    double cp_b_f = 0;
    double ci_a_f = 0;
    double ci_b_f = 0;
    double ci_equaliser_ohm = 0;
    double vmid_v = 0;
    double vmid_ohm = 0;
    double pfd_td_s = 0;
    double share_guard_periods = 0;
    double lockwin_periods = 0;

    bool has_noise = false;
    std::array<NoiseLists, 10> noise;

    bool has_band(int band) const
    {
        return band >= 0 && band < band_count && !band_hz[static_cast<size_t>(band)].empty();
    }
    double ref_period() const { return 1.0 / ref_hz; }
    double target_hz(int m) const { return 2.0 * m * ref_hz; }
};

Params parse_params(const std::string& text, const std::string& source);

// Net charge of the PFD and main pump per cycle at a skew (s, DIV behind REF): the measured
// table within its range, and beyond it the table's end plus the pump's own current
double pump_charge(const Params& params, int m, double skew);

// Skew, in s, at which that charge is zero, where the loop settles
double settled_phase(const Params& params, int m);

// Charge per second of skew at the settled phase, the pump current of the small-signal loop
double pump_charge_gain(const Params& params, int m);
Params read_params(const std::string& path);

void check_m(int m);

}  // namespace model
