// Join bench: fast-gear pump charge per pulse, and the filter halves at the join
#pragma once

#include "characterise.hpp"
#include "deck.hpp"

#include <string>
#include <vector>

namespace habsp {

// One cycle of the join deck. The leading signal (UP for sign +1, DN for -1) is high
// for width and the other for the PFD's reset width, and both fall together, as the
// PFD resets them. Sign 0 is the aligned pair, both high for the reset width. A cycle
// that is not measured runs in the deck and stays out of the charge table.
struct JoinPulse {
    int sign = 0;
    double width = 0;  // s
    bool measured = true;
};

struct JoinSchedule {
    double reset = 340e-12;       // PFD reset width, s
    double period = 20e-9;
    double first_share = 10e-9;   // SHARE rising edge that takes the fast gear
    double share_high = 7.78e-9;  // DIV falling to two VCO periods before DIV rising, 900 MHz, M = 9
    double pulse_delay = 1e-9;    // from SHARE falling to the leading edge
    double margin = 0.5e-9;       // windows start and end this long before a leading edge
    double edge = 50e-12;
    double max_step = 200e-12;    // longest step; the truncation error sets the rest
    std::vector<JoinPulse> pulses;

    double share_fall(int cycle) const { return first_share + cycle * period + share_high; }
    double pulse_start(int cycle) const { return share_fall(cycle) + pulse_delay; }
    double share_rise(int cycle) const { return first_share + (cycle + 1) * period; }
    // A window runs from before its pulse to before the next cycle's, so Cp is apart from
    // Ci and settled after sharing at both ends.
    double window_from(int cycle) const { return pulse_start(cycle) - margin; }
    double window_to(int cycle) const { return window_from(cycle + 1); }
    double lead(int cycle) const;  // s, positive when UP leads
    double stop() const { return window_to(static_cast<int>(pulses.size()) - 1) + margin; }
    void check() const;
};

// An aligned pair that is not measured, then the aligned pair and pairs of 1, 2 and 4 ns
// with UP and with DN leading, up to the first width whose lead reaches longest_lead.
// The first pulse after the SHARE edge that enables the aux pump can carry extra sink
// charge, so the measured aligned pair is the second, as in the static-phase decks.
JoinSchedule standard_join_schedule(double reset, double longest_lead);

// bias, pump_filter as xpf in the fast gear at M = 9, the V-to-I on VCTRL with the ring
// stopped; UP, DN and SHARE from bench sources through kit buffers. fast is the gear
// flop's output, saved for a check.
std::string join_deck(const DeckFiles& files, const JoinSchedule& schedule,
                      const FilterNets& nets, const std::string& fast, const std::string& wave);

// Charge of the main and aux pumps in one window, at the lead of its pulse pair
struct ChargePoint {
    double lead = 0;  // s, positive when UP leads
    double main = 0;  // C into Cp_a
    double aux = 0;   // C into Cp_b
};

// Charge against lead, linear between measured leads. The aligned point at lead 0
// must be there, so UP-leading and DN-leading pulses are never interpolated across
// each other. A lead outside the measured ones is an error.
class ChargeTable {
public:
    explicit ChargeTable(std::vector<ChargePoint> points);
    ChargePoint at(double lead) const;
    const std::vector<ChargePoint>& points() const { return points_; }

private:
    std::vector<ChargePoint> points_;
};

struct HalfCaps {
    double cp_a = 0, ci_a = 0, cp_b = 0, ci_b = 0;  // F
};

// The four filter nodes at one time
struct HalfVolts {
    double time = 0;  // s
    double cp_a = 0, ci_a = 0, cp_b = 0, ci_b = 0;  // V
};

// Charge that the main and aux pumps put into their halves between two times, from the
// change of each half's charge over its Cp and Ci, with what the equaliser carried from
// one Ci half to the other in between (the mean of its currents at the two ends) put back
ChargePoint window_charge(const HalfVolts& start, const HalfVolts& end, const HalfCaps& caps,
                          double equaliser_ohm, double lead);

struct PulsePair {
    double time = 0;  // s, the reset
    double up = 0;    // s, high time
    double down = 0;
};

// Fast-gear pulses of one acquisition of the model, up to its join
struct ModelAcquisition {
    std::string name;
    std::vector<PulsePair> pulses;
    double join_time = 0;
};

// The model's pulse file: acquisition,kind,cycle,time_ns,up_ns,down_ns with kind pulse
// or join, each acquisition ending in its join
std::vector<ModelAcquisition> parse_model_pulses(const std::string& text, const std::string& source);

// Largest |UP - DN| over every pulse of the acquisitions, s
double longest_lead(const std::vector<ModelAcquisition>& acquisitions);

// Capacitance-weighted difference between the halves at the join, main (a) less aux
// (b), in V. Each pulse pair adds main / (Cp_a + Ci_a) - aux / (Cp_b + Ci_b), and the
// equaliser closes the difference with the time constant of its resistance into the
// two halves in series, between pulses and up to the join.
double halves_at_join(const ModelAcquisition& acquisition, const ChargeTable& table,
                      const HalfCaps& caps, double equaliser_ohm);

// Index of the largest magnitude, the first of equals
size_t worst_index(const std::vector<double>& values);

}  // namespace habsp
