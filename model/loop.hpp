// Event-driven Habsp loop around the logic
#pragma once

#include "controller.hpp"
#include "params.hpp"
#include "tuning.hpp"

#include <array>
#include <functional>
#include <random>
#include <utility>
#include <vector>

namespace model {

// Scales on the measured parameters, for mismatch and gain cases
struct Knobs {
    double up = 1.0;         // UP current of both pumps
    double down = 1.0;       // DN current of both pumps
    double aux = 1.0;        // aux pump against the main pump
    double aux_up = 1.0;     // aux pump UP current alone
    double cap_a = 1.0;      // Cp_a and Ci_a
    double cap_b = 1.0;      // Cp_b and Ci_b
    double gain = 1.0;       // Kvco * Icp, applied to the pump currents
};

// REF rising edges: a clean clock with an optional phase step, frequency step
// and sinusoidal phase modulation
struct Reference {
    double period = 20e-9;
    double start = 5e-9;
    std::vector<std::pair<int, double>> phase_steps;  // from that edge on, s, positive delays REF
    int frequency_step_cycle = -1;
    double frequency_step = 0.0;   // relative, positive raises the frequency
    double modulation = 0.0;       // s, peak
    double modulation_hz = 0.0;

    double edge(int k) const;
    double deviation(int k) const;  // edge(k) - start - k * period
};

struct CycleRecord {
    int cycle;        // REF edge index
    double ref_time;  // s
    double vctrl;     // V at the REF edge
    bool fast;        // retimed gear at the REF edge
    bool lock;
    int state;        // STATUS state field
};

struct JoinRecord {
    double time;
    int cycle;            // REF edges before it
    double vctrl_before;  // the a half after its own sharing
    double other_half;    // the b half after its own sharing
    double vctrl_after;   // all four nodes joined
};

// One PFD pulse pair, from the first edge to the reset of both
struct PulseRecord {
    int cycle;     // REF edges before the reset
    double time;   // s, the reset
    double up;     // s, UP high, 0 without UP
    double down;   // s, DN high, 0 without DN
    bool fast;     // filter halves apart, aux pump on
};

enum Node { node_cp_a = 0, node_cp_b = 1, node_ci_a = 2, node_ci_b = 3 };

class Loop {
public:
    Loop(const Params& params, Controller& logic, const Knobs& knobs, const Reference& reference,
         unsigned seed = 1);

    // Called after every REF rising edge is processed, with its index
    std::function<void(Loop&, int)> on_ref_edge;

    void run_until(double stop);
    void run_cycles(int cycles);

    // Presets, as the loop bench puts them on the transistor loop
    void preset_filter(double vctrl);
    void preset_filter(const std::array<double, 4>& volts);
    void preset_switch_driver(bool precharge, bool fast);
    void shift_divider(double periods);  // moves every pending divider edge
    void place_next_div_rise(double at);  // at a time, taking VCTRL as it is now
    void add_phase_step(int cycle, double seconds);
    void scale_vco(double factor);  // f(band, VCTRL) times factor from now on
    void step_at_share(double volts) { share_step_ = volts; }  // all four nodes, next SHARE rise
    void set_start_phase(double periods) { start_phase_ = periods; }

    double time() const { return time_; }
    double vctrl() const { return volts_[node_cp_a]; }
    const std::array<double, 4>& volts() const { return volts_; }
    int ref_edges() const { return next_ref_; }
    double vco_frequency() const;
    Controls controls() const { return controls_; }
    bool fast() const { return fast_; }
    bool precharge() const { return precharge_; }
    bool lockwin() const { return lockwin_; }
    Controller& logic() { return logic_; }
    const Params& params() const { return params_; }
    const Reference& reference() const { return reference_; }
    long events() const { return events_; }

    const std::vector<double>& ref_times() const { return ref_times_; }
    const std::vector<double>& div_times() const { return div_times_; }
    const std::vector<CycleRecord>& cycles() const { return cycles_; }
    const std::vector<JoinRecord>& joins() const { return joins_; }
    const std::vector<PulseRecord>& pulses() const { return pulses_; }
    bool record_state = false;

private:
    enum Event {
        div_rise,
        div_fall,
        share_fall,
        sample_up,
        sample_down,
        divm_rise,
        divm_fall
    };
    struct Scheduled {
        double theta;
        Event event;
    };

    void schedule(double theta, Event event);
    void advance_to(double stop, double theta_target);
    std::array<double, 4> filter_after(double dt) const;
    bool vctrl_coupled() const;
    double rail_time() const;
    std::array<double, 2> pump_currents() const;
    void merge_switches();
    void inject_offset();
    void add_charge(int node, double charge);  // onto the node's group of joined capacitors

    void ref_rise();
    void ref_fall();
    void pfd_clear();
    void divider_event(Event event);
    void apply_controls();
    void release_divider();
    void pfd_check();

    const Params& params_;
    Controller& logic_;
    Knobs knobs_;
    Reference reference_;
    std::mt19937 random_;
    std::array<TuningCurve, band_count> curves_;

    double time_ = 0.0;
    double theta_ = 0.0;
    double start_phase_ = -1.0;  // negative draws it from the seed
    bool vco_on_ = false;
    double vco_scale_ = 1.0;
    long events_ = 0;

    std::array<double, 4> caps_{};
    std::array<double, 4> volts_{};
    bool share_ = false;
    bool fast_ = false;
    bool precharge_ = true;
    double share_step_ = 0.0;
    std::array<bool, 4> railed_{};

    bool div_ = true;
    bool divm_ = false;
    bool lockwin_ = false;
    bool up_sample_low_ = false;
    bool down_sample_low_ = false;
    std::vector<Scheduled> pending_;

    bool up_ = false;
    bool down_ = false;
    double up_since_ = 0.0;
    double down_since_ = 0.0;
    double clear_at_;

    int next_ref_ = 0;
    double next_ref_time_;
    double next_fall_time_;

    Controls controls_;

    std::vector<double> ref_times_;
    std::vector<double> div_times_;
    std::vector<CycleRecord> cycles_;
    std::vector<JoinRecord> joins_;
    std::vector<PulseRecord> pulses_;
};

}  // namespace model
