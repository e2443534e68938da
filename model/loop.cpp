#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace model {

namespace {

const double never = std::numeric_limits<double>::infinity();
const double pi = 3.14159265358979323846;

struct Groups {
    std::array<int, 4> id{0, 1, 2, 3};

    int find(int node) const
    {
        while (id[node] != node)
            node = id[node];
        return node;
    }

    void join(int a, int b)
    {
        const int ra = find(a);
        const int rb = find(b);
        if (ra != rb)
            id[std::max(ra, rb)] = std::min(ra, rb);
    }
};

}  // namespace

double Reference::edge(int k) const
{
    double t = start + k * period;
    if (frequency_step_cycle >= 0 && k > frequency_step_cycle)
        t = start + frequency_step_cycle * period +
            (k - frequency_step_cycle) * period / (1.0 + frequency_step);
    for (const auto& [cycle, size] : phase_steps)
        if (k >= cycle)
            t += size;
    if (modulation != 0.0)
        t += modulation * std::sin(2.0 * pi * modulation_hz * k * period);
    return t;
}

double Reference::deviation(int k) const { return edge(k) - start - k * period; }

Loop::Loop(const Params& params, Controller& logic, const Knobs& knobs,
           const Reference& reference, unsigned seed)
    : params_(params), logic_(logic), knobs_(knobs), reference_(reference), random_(seed)
{
    for (int b = 0; b < band_count; ++b)
        if (params.has_band(b))
            curves_[b] = TuningCurve(params.vctrl_v, params.band_hz[b]);

    caps_ = {params.cp_a_f * knobs.cap_a, params.cp_b_f * knobs.cap_b,
             params.ci_a_f * knobs.cap_a, params.ci_b_f * knobs.cap_b};
    volts_.fill(params.vmid_v);
    clear_at_ = never;
    next_ref_time_ = reference_.edge(0);
    next_fall_time_ = never;

    // Everything starts off, with the divider in reset holding DIV high and
    // DIVM low. The logic's registered outputs first act at REF edge 0.
    logic_.ref_clock(false);
    logic_.divm(false);
    controls_ = Controls();
    apply_controls();
}

// Filter groups -----------------------------------------------------------

std::array<double, 2> Loop::pump_currents() const
{
    if (!(controls_.pump_en && controls_.bias_en))
        return {0.0, 0.0};
    const int m = controls_.m;
    const double up = knobs_.up * knobs_.gain;
    const double down = knobs_.down * knobs_.gain;
    double main = (up_ ? params_.icp_up_a[m] * up : 0.0) - (down_ ? params_.icp_dn_a[m] * down : 0.0);
    double aux = 0.0;
    if (fast_)
        aux = knobs_.aux * ((up_ ? params_.icp_aux_up_a[m] * up * knobs_.aux_up : 0.0) -
                            (down_ ? params_.icp_aux_dn_a[m] * down : 0.0));

    // A pump has no headroom left at a rail. A node within a nanovolt of it counts
    // as there, because the time left to the rail can fall below what the event
    // time resolves, and the loop would stop advancing.
    const double margin = 1e-9;
    const double vdd = params_.vdd_v;
    if ((volts_[node_cp_a] >= vdd - margin && main > 0) || (volts_[node_cp_a] <= margin && main < 0))
        main = 0.0;
    if ((volts_[node_cp_b] >= vdd - margin && aux > 0) || (volts_[node_cp_b] <= margin && aux < 0))
        aux = 0.0;
    return {main, aux};
}

static Groups groups_of(bool precharge, bool share, bool fast)
{
    Groups groups;
    if (precharge) {
        groups.join(node_cp_a, node_cp_b);
        groups.join(node_cp_a, node_ci_a);
        groups.join(node_cp_a, node_ci_b);
        return groups;
    }
    if (share) {
        groups.join(node_cp_a, node_ci_a);
        groups.join(node_cp_b, node_ci_b);
    }
    if (!fast) {
        groups.join(node_cp_a, node_cp_b);
        groups.join(node_ci_a, node_ci_b);
    }
    return groups;
}

void Loop::merge_switches()
{
    const Groups groups = groups_of(precharge_, share_, fast_);
    std::array<double, 4> charge{};
    std::array<double, 4> cap{};
    for (int n = 0; n < 4; ++n) {
        charge[groups.find(n)] += caps_[n] * volts_[n];
        cap[groups.find(n)] += caps_[n];
    }
    for (int n = 0; n < 4; ++n)
        volts_[n] = charge[groups.find(n)] / cap[groups.find(n)];
}

bool Loop::vctrl_coupled() const
{
    if (precharge_)
        return true;
    const Groups groups = groups_of(precharge_, share_, fast_);
    const int a = groups.find(node_cp_a);
    const int ia = groups.find(node_ci_a);
    const int ib = groups.find(node_ci_b);
    return ia != ib && (a == ia || a == ib);
}

std::array<double, 4> Loop::filter_after(double dt) const
{
    std::array<double, 4> result = volts_;
    if (dt <= 0)
        return result;
    const std::array<double, 2> pumps = pump_currents();
    std::array<double, 4> current{pumps[0], pumps[1], 0.0, 0.0};

    if (precharge_) {
        double cap = 0.0;
        double total = 0.0;
        for (int n = 0; n < 4; ++n) {
            cap += caps_[n];
            total += current[n];
        }
        const double settled = params_.vmid_v + total * params_.vmid_ohm;
        const double v = settled + (volts_[0] - settled) * std::exp(-dt / (params_.vmid_ohm * cap));
        result.fill(v);
        return result;
    }

    const Groups groups = groups_of(precharge_, share_, fast_);
    std::array<double, 4> cap{};
    std::array<double, 4> amps{};
    for (int n = 0; n < 4; ++n) {
        cap[groups.find(n)] += caps_[n];
        amps[groups.find(n)] += current[n];
    }

    std::array<double, 4> level{};
    for (int g = 0; g < 4; ++g)
        if (cap[g] > 0)
            level[g] = volts_[g] + amps[g] * dt / cap[g];

    // the equaliser between the integral halves when they are apart
    const int x = groups.find(node_ci_a);
    const int y = groups.find(node_ci_b);
    if (x != y) {
        const double c1 = cap[x];
        const double c2 = cap[y];
        const double charge = c1 * volts_[x] + c2 * volts_[y] + (amps[x] + amps[y]) * dt;
        const double rate = (1.0 / c1 + 1.0 / c2) / params_.ci_equaliser_ohm;
        const double settled = (amps[x] / c1 - amps[y] / c2) / rate;
        const double difference =
            settled + (volts_[x] - volts_[y] - settled) * std::exp(-rate * dt);
        level[x] = (charge + c2 * difference) / (c1 + c2);
        level[y] = (charge - c1 * difference) / (c1 + c2);
    }

    for (int n = 0; n < 4; ++n)
        result[n] = level[groups.find(n)];
    return result;
}

double Loop::rail_time() const
{
    if (precharge_)
        return never;
    const std::array<double, 2> pumps = pump_currents();
    const Groups groups = groups_of(precharge_, share_, fast_);
    const int x = groups.find(node_ci_a);
    const int y = groups.find(node_ci_b);
    double soonest = never;
    for (int node : {node_cp_a, node_cp_b}) {
        const int g = groups.find(node);
        if (x != y && (g == x || g == y))
            continue;  // the equaliser keeps this group slow
        double amps = 0.0;
        double cap = 0.0;
        for (int n = 0; n < 4; ++n) {
            if (groups.find(n) != g)
                continue;
            cap += caps_[n];
            if (n == node_cp_a)
                amps += pumps[0];
            if (n == node_cp_b)
                amps += pumps[1];
        }
        const double v = volts_[g];
        if (amps > 0)
            soonest = std::min(soonest, (params_.vdd_v - v) * cap / amps);
        else if (amps < 0)
            soonest = std::min(soonest, -v * cap / amps);
    }
    return std::max(soonest, 0.0);
}

// Stepping ------------------------------------------------------------------

void Loop::schedule(double theta, Event event)
{
    Scheduled item{theta, event};
    auto place = std::upper_bound(pending_.begin(), pending_.end(), item,
                                  [](const Scheduled& a, const Scheduled& b) {
                                      return a.theta < b.theta;
                                  });
    pending_.insert(place, item);
}

double Loop::vco_frequency() const
{
    return vco_on_ ? vco_scale_ * curves_[controls_.band].frequency(volts_[node_cp_a]) : 0.0;
}

void Loop::run_cycles(int cycles)
{
    const int last = next_ref_ + cycles;
    while (next_ref_ < last)
        run_until(next_ref_time_);
}

void Loop::run_until(double stop)
{
    // VCTRL follows an exponential only through the equaliser or the precharge
    // resistor. Phase is integrated along the chord there, and steps of 250 ps
    // keep its error under 0.1 fs a step even for precharge from 0 V.
    const double chord_step = std::min(250e-12, reference_.period / 80.0);
    int stalled = 0;

    while (true) {
        // time events due now, also those reached through a divider event
        if (time_ == clear_at_)
            pfd_clear();
        if (time_ == next_fall_time_)
            ref_fall();
        if (time_ == next_ref_time_)
            ref_rise();
        if (time_ >= stop)
            break;

        ++events_;
        double next = std::min({stop, next_ref_time_, next_fall_time_, clear_at_});
        next = std::min(next, time_ + rail_time());
        if (vctrl_coupled())
            next = std::min(next, time_ + chord_step);
        double dt = next - time_;
        stalled = dt > 0 ? 0 : stalled + 1;
        if (stalled > 1000)
            throw ModelError("loop model stuck at t = " + std::to_string(time_ * 1e6) + " us");

        std::array<double, 4> after = filter_after(dt);
        double rate = dt > 0 ? (after[node_cp_a] - volts_[node_cp_a]) / dt : 0.0;
        const TuningCurve& curve = curves_[controls_.band];

        if (vco_on_ && !pending_.empty()) {
            const Scheduled first = pending_.front();
            const double need = first.theta - theta_;
            const double reach = curve.time_to(volts_[node_cp_a], rate, need / vco_scale_, dt);
            if (reach <= dt) {
                volts_ = filter_after(reach);
                time_ = reach < dt ? time_ + reach : next;
                theta_ = first.theta;
                pending_.erase(pending_.begin());
                for (double& v : volts_)
                    v = std::clamp(v, 0.0, params_.vdd_v);
                divider_event(first.event);
                continue;
            }
        }

        if (vco_on_)
            theta_ += vco_scale_ * curve.phase(volts_[node_cp_a], rate, dt);
        volts_ = after;
        for (double& v : volts_)
            v = std::clamp(v, 0.0, params_.vdd_v);
        time_ = next;
    }
}

// REF, PFD and logic ----------------------------------------------------------

void Loop::pfd_check()
{
    if (up_ && down_ && clear_at_ == never)
        clear_at_ = time_ + params_.pfd_td_s;
}

void Loop::pfd_clear()
{
    if (up_ || down_)
        pulses_.push_back({next_ref_, time_, up_ ? time_ - up_since_ : 0.0,
                           down_ ? time_ - down_since_ : 0.0, fast_});
    if (up_ && down_ && time_ == clear_at_)
        inject_offset();
    up_ = false;
    down_ = false;
    clear_at_ = never;
}

// The pulse pair's currents carry Iup (e + td) - Idn td, and the charge table gives what the
// transistor PFD and pump carry at that skew, so the difference goes onto Cp_a's group at the
// reset. It scales with the pump gain and with the mean of the UP and DN scales, so dead
// pumps carry nothing. In the fast gear the aux pump takes the same pulses, so Cp_b's group
// gets the same correction in proportion to the aux pump's current.
void Loop::inject_offset()
{
    const int m = controls_.m;
    const double skew = down_since_ - up_since_;
    const double td = params_.pfd_td_s;
    const double carried = params_.icp_up_a[m] * (std::max(skew, 0.0) + td) -
                           params_.icp_dn_a[m] * (std::max(-skew, 0.0) + td);
    const double extra = pump_charge(params_, m, skew) - carried;
    add_charge(node_cp_a, knobs_.gain * 0.5 * (knobs_.up + knobs_.down) * extra);

    if (!fast_)
        return;
    const double ratio = (params_.icp_aux_up_a[m] + params_.icp_aux_dn_a[m]) /
                         (params_.icp_up_a[m] + params_.icp_dn_a[m]);
    const double aux_scale =
        knobs_.gain * knobs_.aux * 0.5 * (knobs_.up * knobs_.aux_up + knobs_.down);
    add_charge(node_cp_b, aux_scale * ratio * extra);
}

void Loop::add_charge(int node, double charge)
{
    if (charge == 0.0)
        return;
    const Groups groups = groups_of(precharge_, share_, fast_);
    const int group = groups.find(node);
    double cap = 0.0;
    for (int n = 0; n < 4; ++n)
        if (groups.find(n) == group)
            cap += caps_[n];
    for (int n = 0; n < 4; ++n)
        if (groups.find(n) == group)
            volts_[n] += charge / cap;
}

void Loop::ref_rise()
{
    const int k = next_ref_;
    ref_times_.push_back(time_);
    if (controls_.pump_en && controls_.bias_en && !up_) {
        up_ = true;
        up_since_ = time_;
        pfd_check();
    }

    logic_.ref_clock(true);
    controls_ = logic_.outputs();
    apply_controls();

    cycles_.push_back({k, time_, volts_[node_cp_a], fast_, controls_.lock,
                       record_state ? status_state(logic_.read(reg_status)) : -1});
    ++next_ref_;
    next_ref_time_ = reference_.edge(next_ref_);
    next_fall_time_ = std::min(time_ + 0.5 * reference_.period, next_ref_time_);
    if (next_fall_time_ == next_ref_time_)
        next_fall_time_ = never;

    if (on_ref_edge)
        on_ref_edge(*this, k);
}

void Loop::ref_fall()
{
    next_fall_time_ = never;
    logic_.ref_clock(false);
}

void Loop::apply_controls()
{
    check_m(controls_.m);
    if (controls_.band < 0 || controls_.band >= band_count)
        throw ModelError("band " + std::to_string(controls_.band) + " from the logic");

    if (!(controls_.pump_en && controls_.bias_en))
        pfd_clear();

    // PRE sets both retiming flops at once, and they clear only at a SHARE edge
    if (controls_.pre && !(precharge_ && !fast_)) {
        precharge_ = true;
        fast_ = false;
        merge_switches();
    }

    // bias settling is taken as instantaneous
    const bool running = controls_.vco_en && controls_.bias_en;
    if (running && !params_.has_band(controls_.band))
        throw ModelError("the oscillator runs in band " + std::to_string(controls_.band) + ", which " +
                         params_.source + " does not hold (it holds the bands near one target)");
    if (running && !vco_on_) {
        std::uniform_real_distribution<double> uniform(0.0, 1.0);
        theta_ += start_phase_ >= 0 ? start_phase_ : uniform(random_);
    }
    vco_on_ = running;

    const bool released = !div_ || !pending_.empty();
    if (!controls_.div_rstb && released) {
        // reset holds DIV high, SHARE low and DIVM low
        if (!div_ && controls_.pump_en && controls_.bias_en && !down_) {
            down_ = true;
            down_since_ = time_;
            pfd_check();
        }
        div_ = true;
        share_ = false;
        pending_.clear();
        up_sample_low_ = false;
        down_sample_low_ = false;
        if (divm_) {
            divm_ = false;
            logic_.divm(false);
        }
    } else if (controls_.div_rstb && !released) {
        release_divider();
    }
}

// Divider ---------------------------------------------------------------------

void Loop::release_divider()
{
    const int m = controls_.m;
    const double first = std::floor(theta_) + 1.0;
    const double rise = first + params_.div_first_rise_periods[m];
    schedule(rise - m, div_fall);
    schedule(rise - m + m / 2, divm_fall);
    schedule(rise - params_.share_guard_periods, share_fall);
    schedule(rise - params_.lockwin_periods, sample_up);
    schedule(rise, div_rise);
}

void Loop::place_next_div_rise(double at)
{
    for (const Scheduled& item : pending_) {
        if (item.event != div_rise)
            continue;
        const double f = vco_frequency();
        if (!(f > 0))
            throw ModelError("place_next_div_rise: the oscillator is not running");
        shift_divider(theta_ + f * (at - time_) - item.theta);
        return;
    }
    throw ModelError("place_next_div_rise: the divider has no DIV edge pending");
}

void Loop::scale_vco(double factor)
{
    if (!(factor > 0))
        throw ModelError("scale_vco: the factor must be positive");
    vco_scale_ = factor;
}

void Loop::add_phase_step(int cycle, double seconds)
{
    if (cycle <= next_ref_)
        throw ModelError("phase step at REF edge " + std::to_string(cycle) +
                         " comes after that edge was placed");
    reference_.phase_steps.push_back({cycle, seconds});
}

void Loop::shift_divider(double periods)
{
    for (Scheduled& item : pending_)
        item.theta += periods;
}

void Loop::divider_event(Event event)
{
    const int m = controls_.m;
    switch (event) {
    case div_rise: {
        div_ = true;
        div_times_.push_back(time_);
        divm_ = true;
        logic_.divm(true);
        if (controls_.pump_en && controls_.bias_en && !down_) {
            down_ = true;
            down_since_ = time_;
            pfd_check();
        }
        const double rise = theta_;
        schedule(rise + params_.lockwin_periods, sample_down);
        schedule(rise + m / 2, divm_fall);
        schedule(rise + m, div_fall);
        schedule(rise + m + m / 2, divm_fall);
        schedule(rise + 2 * m - params_.share_guard_periods, share_fall);
        schedule(rise + 2 * m - params_.lockwin_periods, sample_up);
        schedule(rise + 2 * m, div_rise);
        break;
    }
    case div_fall: {
        div_ = false;
        lockwin_ = up_sample_low_ && down_sample_low_;
        logic_.lockwin(lockwin_);
        divm_ = true;
        logic_.divm(true);

        // the switch driver's flops take PRE and GEAR at the SHARE rising edge
        if (!controls_.pre) {
            if (fast_ && !controls_.gear) {
                JoinRecord join;
                join.time = time_;
                join.cycle = next_ref_;
                join.vctrl_before = (caps_[node_cp_a] * volts_[node_cp_a] +
                                     caps_[node_ci_a] * volts_[node_ci_a]) /
                                    (caps_[node_cp_a] + caps_[node_ci_a]);
                join.other_half = (caps_[node_cp_b] * volts_[node_cp_b] +
                                   caps_[node_ci_b] * volts_[node_ci_b]) /
                                  (caps_[node_cp_b] + caps_[node_ci_b]);
                double charge = 0.0;
                double cap = 0.0;
                for (int n = 0; n < 4; ++n) {
                    charge += caps_[n] * volts_[n];
                    cap += caps_[n];
                }
                join.vctrl_after = charge / cap;
                joins_.push_back(join);
            }
            precharge_ = false;
            fast_ = controls_.gear;
        }
        if (share_step_ != 0.0) {
            for (double& v : volts_)
                v += share_step_;
            share_step_ = 0.0;
        }
        share_ = true;
        merge_switches();
        break;
    }
    case share_fall:
        share_ = false;
        break;
    case sample_up:
        up_sample_low_ = !up_;
        break;
    case sample_down:
        down_sample_low_ = !down_;
        break;
    case divm_rise:
        divm_ = true;
        logic_.divm(true);
        break;
    case divm_fall:
        divm_ = false;
        logic_.divm(false);
        break;
    }
}

void Loop::preset_filter(double vctrl) { volts_.fill(vctrl); }

void Loop::preset_filter(const std::array<double, 4>& volts) { volts_ = volts; }

void Loop::preset_switch_driver(bool precharge, bool fast)
{
    precharge_ = precharge;
    fast_ = fast;
    merge_switches();
}

}  // namespace model
