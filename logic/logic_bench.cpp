// Self-checking bench of habsp_ctrl, closed around the loop model at each corner

#include "controller.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "tuning.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

using namespace model;

namespace {

// Logic timing in REF cycles
const int bias_cycles = 64;
const int start_cycles = 32;
const int trial_cycles = 8 + 64;
const int search_window = 64;
const int search_target = 128;
const int longest_search_cycles = 5 * trial_cycles + 1;  // four trials, band 0's own trial, the choice
const int time_out_cycles = 256;
const int track_window = 64;

// Limits in REF cycles
const int lock_row_cycles = 150;  // the specification's 3 us lock time
const int cold_start_cycles = 1 + bias_cycles + start_cycles + longest_search_cycles + lock_row_cycles;
const int restart_cycles = longest_search_cycles + lock_row_cycles;
// ACQUIRE may pass on a slow slip of phase, and then TRACK times out instead
const int dead_pump_cycles = 2 * time_out_cycles + 8;
// dead pumps near the target: two attempts, each of which may hold LOCK for a while
const int near_dead_pump_cycles = 6000;
// the window the step falls in, two whole windows that miss, and the count path
const int drift_cycles = 3 * track_window + 8;
const int cal_fail_cycles = 1 + bias_cycles + start_cycles + 2 * longest_search_cycles;
const int hold_cycles = 5 * track_window;

const double drift = -0.025;
const int sweep_places = 10;
const std::vector<double> near_errors = {1e-4, 1e-3, 2e-2, -1e-4, -1e-3, -2e-2};

struct Corner {
    std::string name;
    std::string path;
    Params params;
};

// Search counts

// 64-cycle DIVM count of a band at VMID, with the band table scaled by scale
double ideal_count(const Params& params, int band, int m, double scale)
{
    check_m(m);
    if (band < 0 || band >= band_count)
        throw ModelError("band " + std::to_string(band) + " does not exist");
    const double f = TuningCurve(params.vctrl_v, params.band_hz[band]).frequency(params.vmid_v);
    return search_window * scale * f / (m * params.ref_hz);
}

struct BandChoice {
    int nearest = -1;    // band whose count lies nearest 128, the lower one on a tie
    int lower = -1;      // the pair around the target
    int upper = -1;
    double step = 0.0;   // counts between the pair
    double allowed = 0.0;  // half a step plus one count
};

BandChoice expected_band(const Params& params, int m, double scale)
{
    std::vector<double> counts(band_count);
    bool runs = false;
    for (int b = 0; b < band_count; ++b) {
        counts[b] = ideal_count(params, b, m, scale);
        runs = runs || counts[b] > 0;
    }
    if (!runs)
        throw ModelError(params.source + ": no band runs at VMID");

    BandChoice choice;
    for (int b = 0; b < band_count; ++b)
        if (choice.nearest < 0 ||
            std::fabs(counts[b] - search_target) < std::fabs(counts[choice.nearest] - search_target))
            choice.nearest = b;

    choice.lower = 0;
    for (int b = 0; b < band_count - 1; ++b)
        if (counts[b] < search_target)
            choice.lower = b;
    choice.upper = choice.lower + 1;
    choice.step = std::fabs(counts[choice.upper] - counts[choice.lower]);
    choice.allowed = 0.5 * choice.step + 1.0;
    return choice;
}

double search_miss(const Params& params, int band, int m, double scale)
{
    return std::fabs(ideal_count(params, band, m, scale) - search_target);
}

// Band table scale that puts 2M x fref at place (0 to 1) between a band and the next, at VMID
double scale_between(const Params& params, int m, int lower, double place)
{
    const double f0 = TuningCurve(params.vctrl_v, params.band_hz[lower]).frequency(params.vmid_v);
    const double f1 =
        TuningCurve(params.vctrl_v, params.band_hz[lower + 1]).frequency(params.vmid_v);
    const double f = f0 + place * (f1 - f0);
    if (!(f > 0))
        throw ModelError("bands " + std::to_string(lower) + " and " + std::to_string(lower + 1) +
                         " do not run at VMID");
    return params.target_hz(m) / f;
}

// Band whose VMID frequency lies just below 2M x fref, kept to 0 to 14
int band_below_target(const Params& params, int m)
{
    int lower = 0;
    for (int b = 0; b < band_count - 1; ++b)
        if (TuningCurve(params.vctrl_v, params.band_hz[b]).frequency(params.vmid_v) <
            params.target_hz(m))
            lower = b;
    return lower;
}

// Self-test of the count helpers on a table of known answers. Bands of
// 430 + 60b MHz, flat in VCTRL, put 900 MHz between band 7 (120.9 counts at
// M = 9) and band 8 (129.4 counts).
void self_test()
{
    Params table;
    table.source = "self-test table";
    table.ref_hz = 50e6;
    table.vmid_v = 0.55;
    table.vctrl_v = {0.1, 1.1};
    for (int b = 0; b < band_count; ++b)
        table.band_hz[b] = {430e6 + 60e6 * b, 430e6 + 60e6 * b};

    std::vector<std::string> errors;
    auto expect = [&](bool good, const std::string& what) {
        if (!good)
            errors.push_back(what);
    };
    auto near = [](double a, double b) { return std::fabs(a - b) < 1e-6; };

    expect(near(ideal_count(table, 8, 9, 1.0), 64.0 * 910e6 / 450e6), "count of band 8 at M = 9");
    expect(near(ideal_count(table, 3, 6, 1.0), 64.0 * 610e6 / 300e6), "count of band 3 at M = 6");
    expect(near(ideal_count(table, 8, 9, 900e6 / 910e6), 128.0), "count on frequency");

    BandChoice nine = expected_band(table, 9, 1.0);
    expect(nine.nearest == 8 && nine.lower == 7 && nine.upper == 8, "pair and choice at M = 9");
    expect(near(nine.step, 64.0 * 60e6 / 450e6), "band step at M = 9");
    expect(near(nine.allowed, 32.0 * 60e6 / 450e6 + 1.0), "allowed miss at M = 9");

    // the nearer band on either side of the target
    const double low_side = scale_between(table, 9, 7, 0.3);
    const double high_side = scale_between(table, 9, 7, 0.7);
    expect(expected_band(table, 9, low_side).nearest == 7, "target 0.3 of a step above band 7");
    expect(expected_band(table, 9, high_side).nearest == 8, "target 0.7 of a step above band 7");
    expect(near(search_miss(table, 7, 9, low_side), 0.3 * expected_band(table, 9, low_side).step),
           "miss of band 7 at 0.3 of a step");
    expect(near(search_miss(table, 8, 9, high_side), 0.3 * expected_band(table, 9, high_side).step),
           "miss of band 8 at 0.7 of a step");

    // ends of the band range
    expect(expected_band(table, 6, 2.0).lower == 0, "every band fast");
    expect(expected_band(table, 9, 0.5).upper == 15, "every band slow");
    expect(band_below_target(table, 6) == 2 && band_below_target(table, 9) == 7, "band below target");

    // inputs that must be refused
    bool refused = false;
    try {
        ideal_count(table, 8, 10, 1.0);
    } catch (const ModelError&) {
        refused = true;
    }
    expect(refused, "M = 10 accepted");
    refused = false;
    try {
        Params dead = table;
        for (auto& band : dead.band_hz)
            band = {0.0, 0.0};
        expected_band(dead, 9, 1.0);
    } catch (const ModelError&) {
        refused = true;
    }
    expect(refused, "a table with no running band accepted");

    if (!errors.empty()) {
        std::string message = "self-test of the count helpers failed:";
        for (const std::string& error : errors)
            message += "\n  " + error;
        throw ModelError(message);
    }
}

// Checked logic

// Tally of the output rules over every call into the logic at one corner
struct Watch {
    std::string where;
    long steps = 0;
    long edges = 0;
    long ratio_changes = 0;
    long precharge_faults = 0;
    long divider_faults = 0;
    long ratio_faults = 0;
    std::string first_precharge;
    std::string first_divider;
    std::string first_ratio;
};

// habsp_ctrl behind the model's interface, checked after every call that can
// move an output
class CheckedLogic : public Controller {
public:
    explicit CheckedLogic(Watch& watch) : inner_(make_verilated()), watch_(watch)
    {
        last_ = inner_->outputs();
        check();
    }

    int state() const { return state_; }
    Controls actual() const { return inner_->outputs(); }

    // rst_n resets the M flops and DIV_RSTB together, so the ratio rule holds only out of reset
    void set_reset(bool rst_n) override
    {
        inner_->set_reset(rst_n);
        in_reset_ = !rst_n;
        state_ = status_state(inner_->read(reg_status));
        check();
    }

    void ref_clock(bool level) override
    {
        inner_->ref_clock(level);
        if (level) {
            const int previous = state_;
            state_ = status_state(inner_->read(reg_status));
            ++watch_.edges;
            check_divider(previous);
            divide_presented_ = false;
        }
        check();
    }

    void divm(bool level) override
    {
        inner_->divm(level);
        check();
    }

    void lockwin(bool level) override
    {
        inner_->lockwin(level);
        check();
    }

    void write(int address, int data) override
    {
        divide_presented_ = address == reg_divide && data >= first_m && data <= last_m;
        inner_->write(address, data);
    }
    int read(int address) override { return inner_->read(address); }

    Controls outputs() const override { return inner_->outputs(); }

    std::string name() const override { return inner_->name(); }

private:
    void check()
    {
        ++watch_.steps;
        const Controls controls = inner_->outputs();
        if (controls.pump_en && controls.pre) {
            if (watch_.precharge_faults == 0)
                watch_.first_precharge = watch_.where + ", state " + std::to_string(state_);
            ++watch_.precharge_faults;
        }

        // M may only move while the divider is held in reset, before and after the change
        if (controls.m != last_.m && !in_reset_) {
            ++watch_.ratio_changes;
            if (last_.div_rstb || controls.div_rstb) {
                if (watch_.ratio_faults == 0)
                    watch_.first_ratio = watch_.where + ", state " + std::to_string(state_) +
                                         ", M " + std::to_string(last_.m) + " to " +
                                         std::to_string(controls.m);
                ++watch_.ratio_faults;
            }
        }
        last_ = controls;
    }

    // DIV_RSTB is high from START on, except in the first cycle of ACQUIRE and in the
    // cycle after an accepted DIVIDE write
    void check_divider(int previous)
    {
        if (state_ == state_reset || state_ == state_bias)
            return;
        const bool first_acquire = state_ == state_acquire && previous != state_acquire;
        const bool low = first_acquire || divide_presented_;
        if (inner_->outputs().div_rstb == low) {
            if (watch_.divider_faults == 0)
                watch_.first_divider = watch_.where + ", state " + std::to_string(state_) +
                                       (first_acquire ? ", first ACQUIRE cycle" : "") +
                                       (divide_presented_ ? ", DIVIDE written" : "");
            ++watch_.divider_faults;
        }
    }

    std::unique_ptr<Controller> inner_;
    Watch& watch_;
    int state_ = state_reset;
    Controls last_;
    bool divide_presented_ = false;
    bool in_reset_ = true;
};

// One run of the loop

Reference reference_for(const Params& params)
{
    Reference reference;
    reference.period = params.ref_period();
    return reference;
}

Knobs dead_pumps()
{
    Knobs knobs;
    knobs.up = 0.0;
    knobs.down = 0.0;
    return knobs;
}

// One attempt from an entry to ACQUIRE to the next search, FAIL or the end of the run
struct Attempt {
    int band = -1;
    int start_cycle = -1;
    int end_cycle = -1;
    size_t first_div = 0;
    size_t end_div = 0;
    double error = std::numeric_limits<double>::quiet_NaN();  // from the DIV period it ran at
};

class Trial {
public:
    Trial(const Params& params, Watch& watch, unsigned seed, double scale = 1.0,
          const Knobs& knobs = Knobs())
        : params_(params), scale_(scale), logic_(watch),
          loop_(params, logic_, knobs, reference_for(params), seed)
    {
        loop_.scale_vco(scale);
        loop_.on_ref_edge = [this](Loop&, int) { record(); };
    }

    CheckedLogic& logic() { return logic_; }
    Loop& loop() { return loop_; }

    void step(int cycles = 1) { loop_.run_cycles(cycles); }

    bool step_until(const std::function<bool()>& done, int limit)
    {
        for (int k = 0; k < limit; ++k) {
            step();
            if (done())
                return true;
        }
        return false;
    }

    int cycle() const { return loop_.ref_edges() - 1; }
    int state() const { return logic_.state(); }
    Controls outputs() const { return logic_.actual(); }
    bool locked() const { return outputs().lock; }
    bool failed() const { return outputs().cal_fail; }

    // A write is taken at the next REF edge
    void write(int address, int data)
    {
        logic_.write(address, data);
        step();
    }

    int read(int address) { return logic_.read(address); }

    // Reset released, DIVIDE written, then CTRL.enable
    void bring_up(int m)
    {
        step(2);
        logic_.set_reset(true);
        step(2);
        enable(m);
    }

    // The dead-pump cases: the ring scaled to the error at every entry to ACQUIRE
    void bring_up_with_error(int m, double error)
    {
        error_at_acquire = true;
        acquire_error = error;
        bring_up(m);
    }

    void enable(int m)
    {
        write(reg_divide, m);
        write(reg_ctrl, ctrl_enable);
        enable_cycle = cycle();
    }

    // When set, the filter is put at the VCTRL that gives 2M x fref in the chosen
    // band at the REF edge where ACQUIRE closes the loop, and the DIV edges are
    // moved onto REF two cycles later
    bool preset_on_frequency = false;

    // When set, the ring is scaled at every entry to ACQUIRE, with the divider in
    // reset, so that the band entered runs at 2M x fref x (1 + acquire_error)
    bool error_at_acquire = false;
    double acquire_error = 0.0;

    // Closes the attempt that is still running
    void finish()
    {
        if (!attempts.empty() && attempts.back().end_cycle < 0)
            close_attempt();
    }

    int enable_cycle = -1;
    int searches = 0;
    bool cal_fail_seen = false;
    bool lock_seen = false;
    int lock_rises = 0;
    int longest_lock = 0;  // REF cycles
    std::vector<int> chosen_bands;  // band at each entry to ACQUIRE
    std::vector<int> acquire_cycles;
    std::vector<Attempt> attempts;

private:
    static bool closed_loop(int state)
    {
        return state == state_acquire || state == state_track || state == state_locked;
    }

    void close_attempt()
    {
        Attempt& attempt = attempts.back();
        attempt.end_cycle = cycle();
        attempt.end_div = loop_.div_times().size();
        const std::vector<double>& rises = loop_.div_times();
        if (attempt.end_div >= attempt.first_div + 3) {
            const size_t periods = attempt.end_div - 1 - attempt.first_div;
            const double mean = (rises[attempt.end_div - 1] - rises[attempt.first_div]) / periods;
            attempt.error = params_.ref_period() / mean - 1.0;
        }
    }

    void record()
    {
        const int state = logic_.state();
        const Controls controls = logic_.actual();
        if (closed_loop(previous_) && !closed_loop(state))
            close_attempt();
        if (state == state_acquire && previous_ != state_acquire) {
            chosen_bands.push_back(controls.band);
            acquire_cycles.push_back(cycle());
            if (error_at_acquire) {
                const double base = TuningCurve(params_.vctrl_v, params_.band_hz[controls.band])
                                        .frequency(loop_.vctrl());
                if (!(base > 0))
                    throw ModelError("band " + std::to_string(controls.band) +
                                     " does not run at ACQUIRE");
                loop_.scale_vco((1.0 + acquire_error) * params_.target_hz(controls.m) / base);
            }
            Attempt attempt;
            attempt.band = controls.band;
            attempt.start_cycle = cycle();
            attempt.first_div = loop_.div_times().size();
            attempts.push_back(attempt);
        }
        if (controls.lock) {
            if (lock_run_ == 0)
                ++lock_rises;
            ++lock_run_;
            longest_lock = std::max(longest_lock, lock_run_);
        } else {
            lock_run_ = 0;
        }
        if (preset_on_frequency && state == state_acquire && previous_ == state_acquire &&
            cycle() == acquire_cycles.back() + 1) {
            const double vctrl = TuningCurve(params_.vctrl_v, params_.band_hz[controls.band])
                                     .vctrl_for(params_.target_hz(controls.m) / scale_);
            if (!std::isfinite(vctrl))
                throw ModelError("band " + std::to_string(controls.band) + " never reaches " +
                                 std::to_string(params_.target_hz(controls.m)) + " Hz");
            loop_.preset_filter(vctrl);
            loop_.preset_switch_driver(false, controls.gear);
        }

        // Placed at the release itself, the first DIV edge still came 2.2 VCO
        // periods late with a divider whose first edge follows 2M + 2.2 periods
        // after it (ss), so we place it once the divider runs.
        if (preset_on_frequency && state == state_acquire && !acquire_cycles.empty() &&
            cycle() == acquire_cycles.back() + 3)
            loop_.place_next_div_rise(loop_.reference().edge(cycle() + 1));
        if (state == state_search && previous_ != state_search)
            ++searches;
        cal_fail_seen = cal_fail_seen || controls.cal_fail;
        lock_seen = lock_seen || controls.lock;
        previous_ = state;
    }

    const Params& params_;
    double scale_;
    CheckedLogic logic_;
    Loop loop_;
    int previous_ = state_reset;
    int lock_run_ = 0;
};

// Reporting

struct Tally {
    int cases = 0;
    int failures = 0;
};

Tally tally;

void report(const std::string& corner, const std::string& name, bool pass, const std::string& figure)
{
    ++tally.cases;
    if (!pass)
        ++tally.failures;
    std::printf("%-3s %-26s %-4s %s\n", corner.c_str(), name.c_str(), pass ? "pass" : "FAIL",
                figure.c_str());
    std::fflush(stdout);
}

std::string fixed(double value, int digits)
{
    std::ostringstream out;
    out.setf(std::ios::fixed);
    out.precision(digits);
    out << value;
    return out.str();
}

std::string microseconds(const Params& params, int cycles)
{
    return fixed(cycles * params.ref_period() * 1e6, 2) + " us";
}

std::string band_list(const std::vector<int>& bands)
{
    std::string text;
    for (int band : bands)
        text += (text.empty() ? "" : "/") + std::to_string(band);
    return text.empty() ? "none" : text;
}

// LOCK held with every window count 127 to 129, once a whole window has run in lock
struct Hold {
    bool held = true;
    int low = std::numeric_limits<int>::max();
    int high = std::numeric_limits<int>::min();

    bool counts_good() const { return low >= search_target - 1 && high <= search_target + 1; }
    std::string text() const
    {
        if (!held)
            return "LOCK dropped";
        return "counts " + std::to_string(low) + " to " + std::to_string(high);
    }
};

Hold hold_lock(Trial& trial, int cycles)
{
    Hold hold;
    for (int k = 1; k <= cycles; ++k) {
        trial.step();
        if (!trial.locked())
            hold.held = false;
        if (k > track_window) {
            const int count = trial.read(reg_count);
            hold.low = std::min(hold.low, count);
            hold.high = std::max(hold.high, count);
        }
    }
    return hold;
}

unsigned next_seed()
{
    static unsigned seed = 1;
    return seed++;
}

// Cases

std::string where(const Corner& corner, const std::string& name)
{
    return corner.name + " " + name;
}

void cold_start(const Corner& corner, Watch& watch, int m)
{
    const std::string name = "cold_start_m" + std::to_string(m);
    watch.where = where(corner, name);
    const Params& params = corner.params;
    const BandChoice expected = expected_band(params, m, 1.0);

    Trial trial(params, watch, next_seed());
    trial.bring_up(m);
    const bool locked = trial.step_until([&] { return trial.locked(); }, cold_start_cycles);
    const int lock_cycles = trial.cycle() - trial.enable_cycle;
    const Hold hold = locked ? hold_lock(trial, hold_cycles) : Hold();

    bool bands_good = !trial.chosen_bands.empty();
    for (int band : trial.chosen_bands)
        bands_good = bands_good && search_miss(params, band, m, 1.0) <=
                                       search_miss(params, expected.nearest, m, 1.0) + 2.0;

    const bool pass = locked && hold.held && hold.counts_good() && bands_good && !trial.cal_fail_seen;
    std::string figure = locked ? "LOCK at " + microseconds(params, lock_cycles)
                                : "no LOCK in " + microseconds(params, cold_start_cycles);
    figure += ", band " + band_list(trial.chosen_bands) + " (nearest " +
              std::to_string(expected.nearest) + ")" + (locked ? ", " + hold.text() : "");
    report(corner.name, name, pass, figure);
}

void sweep(const Corner& corner, Watch& watch, int m)
{
    const std::string name = "sweep_m" + std::to_string(m);
    watch.where = where(corner, name);
    const Params& params = corner.params;
    const int lower = band_below_target(params, m);

    bool pass = true;
    double worst_ratio = 0.0;
    std::string worst_text;
    std::string failed_text;
    for (int place = 0; place < sweep_places; ++place) {
        const double fraction = (place + 0.5) / sweep_places;
        const double scale = scale_between(params, m, lower, fraction);
        const BandChoice expected = expected_band(params, m, scale);
        watch.where = where(corner, name) + " at " + fixed(fraction, 2);

        Trial trial(params, watch, next_seed(), scale);
        trial.bring_up(m);
        const int limit = 2 * cold_start_cycles + time_out_cycles;
        const bool locked =
            trial.step_until([&] { return trial.locked() || trial.failed(); }, limit) &&
            trial.locked();

        bool good = locked && !trial.cal_fail_seen && !trial.chosen_bands.empty();
        for (int band : trial.chosen_bands) {
            const double miss = search_miss(params, band, m, scale);
            good = good && miss <= expected.allowed;
            const double ratio = miss / expected.allowed;
            if (ratio > worst_ratio) {
                worst_ratio = ratio;
                worst_text = "worst miss " + fixed(miss, 1) + " of " + fixed(expected.allowed, 1) +
                             " counts at " + fixed(fraction, 2) + " of the step, band " +
                             std::to_string(band);
            }
        }
        if (!good && failed_text.empty())
            failed_text = "at " + fixed(fraction, 2) + " of the step: bands " +
                          band_list(trial.chosen_bands) + (trial.cal_fail_seen ? ", CAL_FAIL" : "") +
                          (locked ? "" : ", no LOCK") + "; ";
        pass = pass && good;
    }
    report(corner.name, name, pass,
           failed_text + worst_text + ", bands " + std::to_string(lower) + " and " +
               std::to_string(lower + 1));
}

void band_zero(const Corner& corner, Watch& watch)
{
    const int m = 6;
    const std::string name = "band0_m6";
    watch.where = where(corner, name);
    const Params& params = corner.params;

    // the target a quarter step above band 0, so that every trial reads fast
    const double scale = scale_between(params, m, 0, 0.25);
    const BandChoice expected = expected_band(params, m, scale);

    Trial trial(params, watch, next_seed(), scale);
    trial.bring_up(m);
    const bool locked = trial.step_until([&] { return trial.locked() || trial.failed(); },
                                         cal_fail_cycles + time_out_cycles) &&
                        trial.locked();
    const int lock_cycles = trial.cycle() - trial.enable_cycle;
    const double miss = trial.chosen_bands.empty()
                            ? std::numeric_limits<double>::infinity()
                            : search_miss(params, trial.chosen_bands.front(), m, scale);
    const bool pass = locked && !trial.cal_fail_seen && trial.chosen_bands.size() == 1 &&
                      trial.chosen_bands.front() == 0 && expected.nearest == 0 &&
                      miss <= expected.allowed && lock_cycles <= cold_start_cycles;
    report(corner.name, name, pass,
           "band " + band_list(trial.chosen_bands) + ", miss " + fixed(miss, 1) + " of " +
               fixed(expected.allowed, 1) + " counts, " +
               (locked ? "LOCK at " + microseconds(params, lock_cycles) : "no LOCK") +
               " (table scaled by " + fixed(scale, 3) + ")");
}

std::string percent(double value, int digits)
{
    return (value >= 0 ? "+" : "") + fixed(100 * value, digits) + " %";
}

// Band and measured error of every attempt
std::string attempt_list(const Trial& trial, int digits)
{
    std::string text;
    for (const Attempt& attempt : trial.attempts)
        text += (text.empty() ? "" : ", ") + std::string("band ") + std::to_string(attempt.band) +
                " at " + (std::isfinite(attempt.error) ? percent(attempt.error, digits) : "no DIV edges");
    return text.empty() ? "no ACQUIRE" : text;
}

// Every attempt ran at the error it was given, within a tenth of it
bool errors_as_set(const Trial& trial, double error)
{
    for (const Attempt& attempt : trial.attempts)
        if (!(std::fabs(attempt.error - error) <= 0.1 * std::fabs(error)))
            return false;
    return !trial.attempts.empty();
}

// Dead pumps from the start. The search sees the corner's own table, and the error
// is applied as each ACQUIRE starts.
void dead_pump(const Corner& corner, Watch& watch, int m, double error, const std::string& name)
{
    watch.where = where(corner, name);
    const Params& params = corner.params;

    Trial trial(params, watch, next_seed(), 1.0, dead_pumps());
    trial.bring_up_with_error(m, error);
    const bool acquiring = trial.step_until(
        [&] { return !trial.acquire_cycles.empty(); }, cold_start_cycles);
    int reaction = -1;
    if (acquiring) {
        const int start = trial.acquire_cycles.front();
        if (trial.step_until([&] { return trial.searches > 1 || trial.failed(); }, dead_pump_cycles))
            reaction = trial.cycle() - start;
    }
    trial.step_until([&] { return trial.failed(); }, cal_fail_cycles);
    trial.finish();

    const bool as_set = errors_as_set(trial, error);
    const bool pass = reaction >= 0 && !trial.lock_seen && as_set;
    std::string figure = reaction >= 0 ? "new search " + std::to_string(reaction) +
                                             " cycles after ACQUIRE"
                                       : "no new search in " + std::to_string(dead_pump_cycles) +
                                             " cycles";
    figure += std::string(trial.failed() ? ", then CAL_FAIL" : ", no CAL_FAIL") +
              (trial.lock_seen ? ", LOCK was set" : "") + ", " + attempt_list(trial, 2) +
              (as_set ? "" : " (set " + percent(error, 2) + ")");
    report(corner.name, name, pass, figure);
}

// Dead pumps with the band close to the target. LOCK may come and go, but a failed
// attempt must not be forgotten, so the second one ends in CAL_FAIL. The second attempt
// may fail at its search's band check, before ACQUIRE, when the error it carries from the
// first is more than half a step plus one count there; a forgotten failure shows as a
// third search.
void near_dead_pump(const Corner& corner, Watch& watch, int m, double error)
{
    const std::string name = "dead_pump_" + std::string(error > 0 ? "fast_" : "slow_") +
                             fixed(100 * std::fabs(error), std::fabs(error) < 1e-3   ? 2
                                                           : std::fabs(error) < 1e-2 ? 1
                                                                                     : 0) +
                             "pct_m" + std::to_string(m);
    watch.where = where(corner, name);
    const Params& params = corner.params;

    Trial trial(params, watch, next_seed(), 1.0, dead_pumps());
    trial.bring_up_with_error(m, error);
    const bool failed = trial.step_until([&] { return trial.failed(); }, near_dead_pump_cycles);
    const int fail_cycles = trial.cycle() - trial.enable_cycle;
    trial.finish();

    const bool as_set = errors_as_set(trial, error);
    const bool pass = failed && as_set && trial.searches == 2;
    std::string figure = failed ? "CAL_FAIL " + std::to_string(fail_cycles) + " cycles after enable"
                                : "no CAL_FAIL in " + std::to_string(near_dead_pump_cycles) + " cycles";
    figure += ", " + std::to_string(trial.searches) + " searches, " + attempt_list(trial, 3) +
              (as_set ? "" : " (set " + percent(error, 3) + ")") +
              ", LOCK set " + std::to_string(trial.lock_rises) + " times, longest " +
              std::to_string(trial.longest_lock) + " cycles";
    report(corner.name, name, pass, figure);
}

// Locked with dead pumps and VCTRL held, then f(VCTRL) steps by -2.5 %
void drift_after_lock(const Corner& corner, Watch& watch, int m)
{
    const std::string name = "drift_after_lock_m" + std::to_string(m);
    watch.where = where(corner, name);
    const Params& params = corner.params;

    // With no pump current the loop holds lock only from a filter preset on frequency
    Trial trial(params, watch, next_seed(), 1.0, dead_pumps());
    trial.preset_on_frequency = true;
    trial.bring_up(m);
    const bool locked = trial.step_until([&] { return trial.locked(); }, cold_start_cycles);
    int reaction = -1;
    int unlock = -1;
    if (locked) {
        trial.step(track_window + 17);
        const int step_cycle = trial.cycle();
        const int searches = trial.searches;
        trial.loop().scale_vco(1.0 + drift);
        for (int k = 1; k <= drift_cycles && reaction < 0; ++k) {
            trial.step();
            if (unlock < 0 && !trial.locked())
                unlock = k;
            if (trial.searches > searches || trial.failed())
                reaction = trial.cycle() - step_cycle;
        }
    }
    const bool pass = locked && reaction >= 0;
    std::string figure;
    if (!locked)
        figure = "no LOCK before the step";
    else if (reaction < 0)
        figure = "no new search in " + std::to_string(drift_cycles) + " cycles";
    else
        figure = std::string(trial.failed() ? "CAL_FAIL " : "new search ") +
                 std::to_string(reaction) + " cycles after the step, LOCK cleared after " +
                 std::to_string(unlock) + " cycles";
    report(corner.name, name, pass, figure);
}

// Refused DIVIDE values in lock, then a good one that restarts the search
void divide_writes(const Corner& corner, Watch& watch)
{
    const std::string name = "divide_writes";
    watch.where = where(corner, name);
    const Params& params = corner.params;
    const int first = 9;
    const int second = 6;

    Trial trial(params, watch, next_seed());
    trial.bring_up(first);
    bool good = trial.step_until([&] { return trial.locked(); }, cold_start_cycles);
    std::string problem = good ? "" : "no LOCK at M = 9";
    if (good)
        trial.step(track_window);

    for (int value : {0, 5, 10, 15, 0x16, 0x106, 0xffff}) {
        if (!good)
            break;
        trial.write(reg_divide, value);
        trial.step(3);
        const int status = trial.read(reg_status);
        const bool kept = (status & 4) && trial.read(reg_divide) == first &&
                          trial.outputs().m == first && trial.locked() &&
                          status_state(status) == state_locked && trial.searches == 1;
        if (!kept) {
            good = false;
            problem = "write of " + std::to_string(value) + " gave STATUS " + std::to_string(status) +
                      ", DIVIDE " + std::to_string(trial.read(reg_divide));
        }
    }

    int relock = -1;
    if (good) {
        trial.write(reg_divide, second);
        const int write_cycle = trial.cycle();
        const int status = trial.read(reg_status);
        const bool reset = !trial.outputs().div_rstb;
        trial.step();
        if (status_state(status) != state_search || (status & 4) || trial.read(reg_divide) != second ||
            !reset || trial.outputs().m != second) {
            good = false;
            problem = "valid write gave STATUS " + std::to_string(status) +
                      (reset ? "" : ", DIV_RSTB high") + ", M " + std::to_string(trial.outputs().m);
        } else if (trial.step_until([&] { return trial.locked(); }, restart_cycles)) {
            relock = trial.cycle() - write_cycle;
            const Hold hold = hold_lock(trial, 2 * track_window);
            const int band = trial.chosen_bands.back();
            const BandChoice expected = expected_band(params, second, 1.0);
            good = hold.held && hold.counts_good() &&
                   search_miss(params, band, second, 1.0) <=
                       search_miss(params, expected.nearest, second, 1.0) + 2.0;
            problem = "band " + std::to_string(band) + " (nearest " +
                      std::to_string(expected.nearest) + "), " + hold.text();
        } else {
            good = false;
            problem = "no LOCK at M = 6 in " + std::to_string(restart_cycles) + " cycles";
        }
    }
    report(corner.name, name, good,
           relock >= 0 ? "7 values refused, LOCK at M = 6 " + microseconds(params, relock) +
                             " after the write, " + problem
                       : problem);
}

const char* const state_names[] = {"reset", "bias", "start", "search",
                                   "acquire", "track", "locked", "fail"};

// Cycles well inside each state; TRACK lasts 32 cycles when the loop locks
const std::map<int, int> inside_state = {{state_reset, 0},   {state_bias, 20},   {state_start, 10},
                                         {state_search, 100}, {state_acquire, 5}, {state_track, 5},
                                         {state_locked, 40},  {state_fail, 20}};

// Band table scale under which every band is too slow, so the logic reaches FAIL
double fail_scale(const Params& params, int m)
{
    double fastest = 0.0;
    for (const auto& band : params.band_hz)
        for (double f : band)
            fastest = std::max(fastest, f);
    return 0.7 * params.target_hz(m) / fastest;
}

// Steps until the logic is in the target state and some way into it
bool reach_state(Trial& trial, int target)
{
    const bool reached =
        trial.state() == target ||
        trial.step_until([&] { return trial.state() == target; }, cal_fail_cycles + time_out_cycles);
    if (!reached)
        return false;
    trial.step(inside_state.at(target));
    return trial.state() == target;
}

// An accepted DIVIDE write in one state, from M to 15 - M, so every bit of M changes
void divide_in_state(const Corner& corner, Watch& watch, int target)
{
    const std::string name = std::string("divide_in_") + state_names[target];
    watch.where = where(corner, name);
    const Params& params = corner.params;
    const int first = first_m + target % 4;
    const int second = 15 - first;

    Trial trial(params, watch, next_seed(), target == state_fail ? fail_scale(params, first) : 1.0);
    trial.bring_up(first);
    if (!reach_state(trial, target)) {
        report(corner.name, name, false, "state " + std::to_string(target) + " not reached");
        return;
    }

    // the write edge, then the edge that releases the divider
    const size_t bands = trial.chosen_bands.size();
    trial.write(reg_divide, second);
    const int write_cycle = trial.cycle();
    const Controls at_write = trial.outputs();
    const int state_after = trial.state();
    trial.step();
    const Controls released = trial.outputs();

    const bool running = target != state_reset && target != state_bias;
    const bool restarts = target >= state_search && target <= state_locked;
    std::string problem;
    if (at_write.div_rstb)
        problem = "DIV_RSTB high in the cycle after the write";
    else if (at_write.m != first)
        problem = "M changed on the write edge";
    else if (released.m != second || trial.read(reg_divide) != second)
        problem = "M " + std::to_string(released.m) + " after the divider reset";
    else if (running && !released.div_rstb && trial.state() != state_acquire)
        problem = "DIV_RSTB still low a cycle after the write";
    else if (restarts && state_after != state_search)
        problem = "no restart of the search, state " + std::to_string(state_after);
    else if (!restarts && target != state_reset && state_after != target)
        problem = "left the state, now " + std::to_string(state_after);

    // FAIL holds until the next enable, which then runs at the new M
    if (problem.empty() && target == state_fail) {
        bool held = true;
        for (int k = 0; k < 2 * track_window; ++k) {
            trial.step();
            held = held && trial.failed() && trial.state() == state_fail && !trial.outputs().pump_en;
        }
        if (!held)
            problem = "left FAIL after the write";
        trial.loop().scale_vco(1.0);
        trial.write(reg_ctrl, 0);
        trial.step(2);
        trial.write(reg_ctrl, ctrl_enable);
    }

    const bool locked = problem.empty() &&
                        trial.step_until([&] { return trial.locked(); }, cold_start_cycles);
    const int lock_cycles = trial.cycle() - write_cycle;
    Hold hold;
    if (locked)
        hold = hold_lock(trial, 2 * track_window);
    bool band_good = locked && trial.chosen_bands.size() > bands;
    if (band_good) {
        const BandChoice expected = expected_band(params, second, 1.0);
        band_good = search_miss(params, trial.chosen_bands.back(), second, 1.0) <=
                    search_miss(params, expected.nearest, second, 1.0) + 2.0;
    }
    const bool pass = problem.empty() && locked && hold.held && hold.counts_good() && band_good &&
                      trial.outputs().m == second;
    std::string figure = "M " + std::to_string(first) + " to " + std::to_string(second);
    if (!problem.empty())
        figure += ", " + problem;
    else if (!locked)
        figure += ", divider reset for one cycle, no LOCK in " + std::to_string(cold_start_cycles) +
                  " cycles";
    else
        figure += ", divider reset for one cycle, LOCK " + microseconds(params, lock_cycles) +
                  " after the write, band " + std::to_string(trial.chosen_bands.back()) + ", " +
                  hold.text();
    report(corner.name, name, pass, figure);
}

// Reset asserted in one state, then a clean start
void reset_in_state(const Corner& corner, Watch& watch, int target)
{
    const std::string name = std::string("reset_in_") + state_names[target];
    watch.where = where(corner, name);
    const Params& params = corner.params;
    const int m = first_m + target % 4;

    Trial trial(params, watch, next_seed(), target == state_fail ? fail_scale(params, m) : 1.0);
    trial.bring_up(m);
    if (!reach_state(trial, target)) {
        report(corner.name, name, false, "state " + std::to_string(target) + " not reached");
        return;
    }

    auto at_reset = [&](std::string& problem) {
        const Controls out = trial.outputs();
        const bool outputs = !out.bias_en && !out.vco_en && !out.pump_en && !out.div_rstb &&
                             out.pre && !out.gear && out.band == 8 && out.m == 9 && !out.lock &&
                             !out.cal_fail;
        const int ctrl = trial.read(reg_ctrl);
        const int divide = trial.read(reg_divide);
        const int status = trial.read(reg_status);
        const int count = trial.read(reg_count);
        const bool registers = ctrl == 0 && divide == 9 && status == 0x0800 && count == 0;
        if (!(outputs && registers) && problem.empty()) {
            std::ostringstream text;
            text << "at reset: CTRL " << ctrl << ", DIVIDE " << divide << ", STATUS 0x" << std::hex
                 << status << std::dec << ", COUNT " << count << ", outputs "
                 << (outputs ? "good" : "wrong");
            problem = text.str();
        }
    };

    std::string problem;
    trial.logic().set_reset(false);
    at_reset(problem);
    for (int k = 0; k < 8; ++k) {
        trial.step();
        at_reset(problem);
    }

    trial.loop().scale_vco(1.0);
    trial.logic().set_reset(true);
    trial.step(2);
    at_reset(problem);
    const size_t bands = trial.chosen_bands.size();
    trial.enable(m);
    const bool locked = trial.step_until([&] { return trial.locked(); }, cold_start_cycles);
    const int lock_cycles = trial.cycle() - trial.enable_cycle;
    Hold hold;
    if (locked)
        hold = hold_lock(trial, 2 * track_window);
    bool band_good = trial.chosen_bands.size() == bands + 1;
    if (band_good) {
        const BandChoice expected = expected_band(params, m, 1.0);
        band_good = search_miss(params, trial.chosen_bands.back(), m, 1.0) <=
                    search_miss(params, expected.nearest, m, 1.0) + 2.0;
    }
    const bool pass = problem.empty() && locked && hold.held && hold.counts_good() && band_good &&
                      !trial.failed();
    std::string figure = problem.empty() ? "reset values held" : problem;
    figure += locked ? ", restart LOCK at " + microseconds(params, lock_cycles) + " at M = " +
                           std::to_string(m) + ", band " + std::to_string(trial.chosen_bands.back()) +
                           ", " + hold.text()
                     : ", no LOCK after the restart";
    report(corner.name, name, pass, figure);
}

// A band table that no band can bring to the target
void unreachable(const Corner& corner, Watch& watch, int m, bool slow)
{
    const std::string name = std::string(slow ? "unreachable_slow_m" : "unreachable_fast_m") +
                             std::to_string(m);
    watch.where = where(corner, name);
    const Params& params = corner.params;

    // slowest running and fastest point of the whole table
    double slowest = std::numeric_limits<double>::infinity();
    double fastest = 0.0;
    for (const auto& band : params.band_hz)
        for (double f : band) {
            if (f > 0)
                slowest = std::min(slowest, f);
            fastest = std::max(fastest, f);
        }
    const double scale =
        slow ? 0.7 * params.target_hz(m) / fastest : 1.3 * params.target_hz(m) / slowest;

    Trial trial(params, watch, next_seed(), scale);
    trial.bring_up(m);
    const bool failed = trial.step_until([&] { return trial.failed(); }, cal_fail_cycles + 1);
    const int fail_cycles = trial.cycle() - trial.enable_cycle;

    bool pumps_off = true;
    bool stays = true;
    for (int k = 0; failed && k < 2 * track_window; ++k) {
        const Controls out = trial.outputs();
        pumps_off = pumps_off && !out.pump_en && out.pre;
        stays = stays && out.cal_fail && trial.state() == state_fail;
        trial.step();
    }
    const bool pass = failed && fail_cycles <= cal_fail_cycles && pumps_off && stays &&
                      !trial.lock_seen && trial.chosen_bands.empty();
    std::string figure = failed ? "CAL_FAIL " + std::to_string(fail_cycles) + " cycles after enable"
                                : "no CAL_FAIL in " + std::to_string(cal_fail_cycles) + " cycles";
    figure += std::string(", ") + (pumps_off ? "pumps off" : "pumps on in FAIL") + (stays ? "" : ", left FAIL") +
              (trial.lock_seen ? ", LOCK was set" : "") + ", bands " +
              band_list(trial.chosen_bands);
    report(corner.name, name, pass, figure);
}

void output_rules(const Corner& corner, const Watch& watch)
{
    report(corner.name, "pumps_off_in_precharge", watch.precharge_faults == 0,
           std::to_string(watch.precharge_faults) + " of " + std::to_string(watch.steps) +
               " steps with PUMP_EN and PRE high" +
               (watch.first_precharge.empty() ? "" : ", first in " + watch.first_precharge));
    report(corner.name, "divider_reset", watch.divider_faults == 0,
           std::to_string(watch.divider_faults) + " of " + std::to_string(watch.edges) +
               " REF edges with DIV_RSTB wrong" +
               (watch.first_divider.empty() ? "" : ", first in " + watch.first_divider));
    report(corner.name, "ratio_change_in_reset", watch.ratio_faults == 0 && watch.ratio_changes > 0,
           std::to_string(watch.ratio_faults) + " of " + std::to_string(watch.ratio_changes) +
               " changes of M with the divider running" +
               (watch.first_ratio.empty() ? "" : ", first in " + watch.first_ratio));
}

void run_corner(const Corner& corner)
{
    Watch watch;
    for (int m = first_m; m <= last_m; ++m)
        cold_start(corner, watch, m);
    for (int m = first_m; m <= last_m; ++m)
        sweep(corner, watch, m);
    if (corner.name == "ff")
        band_zero(corner, watch);
    for (int m = first_m; m <= last_m; ++m)
        dead_pump(corner, watch, m, drift, "dead_pump_m" + std::to_string(m));
    dead_pump(corner, watch, last_m, -0.01, "dead_pump_1pct_m9");
    for (int m : {first_m, last_m})
        for (double error : near_errors)
            near_dead_pump(corner, watch, m, error);
    for (int m = first_m; m <= last_m; ++m)
        drift_after_lock(corner, watch, m);
    divide_writes(corner, watch);
    for (int state = state_reset; state <= state_fail; ++state)
        divide_in_state(corner, watch, state);
    for (int state = state_reset; state <= state_fail; ++state)
        reset_in_state(corner, watch, state);
    for (int m : {first_m, last_m}) {
        unreachable(corner, watch, m, true);
        unreachable(corner, watch, m, false);
    }
    output_rules(corner, watch);
}

const char* const usage_text =
    "usage: habsp_logic_bench [--params-dir DIR] [--params CORNER=FILE] [--corners LIST]\n"
    "  --params-dir DIR      folder of tt.params, ss.params and ff.params (default model/params)\n"
    "  --params CORNER=FILE  another file for one corner\n"
    "  --corners LIST        comma-separated corners (default tt,ss,ff)\n";

}  // namespace

int main(int argc, char** argv)
{
    try {
        std::string folder = "model/params";
        std::map<std::string, std::string> files;
        std::vector<std::string> names = {"tt", "ss", "ff"};
        for (int i = 1; i < argc; ++i) {
            const std::string option = argv[i];
            if (option == "--help" || option == "-h") {
                std::cout << usage_text;
                return 0;
            }
            if (i + 1 >= argc)
                throw ModelError("missing value after " + option + "\n" + usage_text);
            const std::string value = argv[++i];
            if (option == "--params-dir") {
                folder = value;
            } else if (option == "--params") {
                const size_t equals = value.find('=');
                if (equals == std::string::npos || equals == 0)
                    throw ModelError("--params takes CORNER=FILE, not " + value);
                files[value.substr(0, equals)] = value.substr(equals + 1);
            } else if (option == "--corners") {
                names.clear();
                std::stringstream list(value);
                std::string name;
                while (std::getline(list, name, ','))
                    if (!name.empty())
                        names.push_back(name);
                if (names.empty())
                    throw ModelError("--corners names no corner");
            } else {
                throw ModelError("unknown option " + option + "\n" + usage_text);
            }
        }

        self_test();
        if (!have_verilated())
            throw ModelError("this build has no Verilated habsp_ctrl");

        // every file is read before the first case, so a missing corner stops the run
        std::vector<Corner> corners;
        for (const std::string& name : names) {
            Corner corner;
            corner.name = name;
            corner.path = files.count(name) ? files[name] : folder + "/" + name + ".params";
            corner.params = read_params(corner.path);
            corners.push_back(corner);
        }

        std::cout << "logic: " << make_verilated()->name() << "\n";
        for (const Corner& corner : corners)
            std::cout << "corner " << corner.name << ": " << corner.path << " (corner "
                      << corner.params.corner << ", " << corner.params.vdd_v << " V, "
                      << corner.params.temp_c << " C)\n";
        for (const Corner& corner : corners)
            run_corner(corner);

        std::cout << tally.cases << " cases run\n";
        std::cout << "failures = " << tally.failures << "\n";
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "habsp_logic_bench: " << error.what() << "\n";
        return 1;
    }
}
