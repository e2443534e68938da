#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <map>

namespace model {

int searched_band(const Params& params, int m)
{
    check_m(m);
    int best = -1;
    double nearest = 0.0;
    for (int b = 0; b < band_count; ++b) {
        const double f = TuningCurve(params.vctrl_v, params.band_hz[b]).frequency(params.vmid_v);
        if (!(f > 0))
            continue;
        const double distance = std::fabs(f - params.target_hz(m));
        if (best < 0 || distance < nearest) {
            best = b;
            nearest = distance;
        }
    }
    if (best < 0)
        throw ModelError(params.source + ": no band runs at VMID");
    return best;
}

double vctrl_for_error(const Params& params, int band, int m, double error)
{
    const TuningCurve curve(params.vctrl_v, params.band_hz[band]);
    const double v = curve.vctrl_for(params.target_hz(m) * (1.0 + error));
    if (!std::isfinite(v))
        throw ModelError("band " + std::to_string(band) + " cannot run " +
                         std::to_string(100 * error) + " % off 2M x fref for M = " +
                         std::to_string(m));
    return v;
}

double search_residual(const Params& params, int band, int m)
{
    const int other = band < band_count - 1 ? band + 1 : band - 1;
    const double f = TuningCurve(params.vctrl_v, params.band_hz[band]).frequency(params.vmid_v);
    const double g = TuningCurve(params.vctrl_v, params.band_hz[other]).frequency(params.vmid_v);
    return 0.5 * std::fabs(g - f) / params.target_hz(m) + 1.0 / 128.0;
}

Acquisition acquire(const Params& params, Controller& logic, const AcquireSetup& setup)
{
    check_m(setup.m);
    Reference reference;
    reference.period = params.ref_period();
    Loop loop(params, logic, setup.knobs, reference, setup.seed);
    loop.record_state = true;
    logic.set_reset(false);

    const int enable_cycle = 6;
    Acquisition result;
    bool preset = false;
    loop.on_ref_edge = [&](Loop& run, int k) {
        if (k == 1)
            run.logic().set_reset(true);
        if (k == enable_cycle - 2)
            run.logic().write(reg_divide, setup.m);
        if (k == enable_cycle - 1) {
            int ctrl = ctrl_enable;
            if (setup.band >= 0)
                ctrl |= ctrl_band_override | (setup.band << 4);
            run.logic().write(reg_ctrl, ctrl);
        }
        const CycleRecord& cycle = run.cycles().back();
        if (result.start_cycle < 0 &&
            (setup.band < 0 ? k == enable_cycle : cycle.state == state_acquire)) {
            result.start_cycle = k;
            result.start_time = run.time();
        }

        // the first REF edge of ACQUIRE that closes the loop releases the divider
        const Controls controls = run.controls();
        if (!preset && cycle.state == state_acquire && !controls.pre && controls.pump_en) {
            preset = true;
            result.release_cycle = k;
            if (std::isfinite(setup.vctrl)) {
                run.preset_filter(setup.vctrl);
                run.preset_switch_driver(false, controls.gear);
            }
            if (std::isfinite(setup.first_phase))
                run.place_next_div_rise(run.reference().edge(k + 1) + setup.first_phase);
            for (const auto& [after, size] : setup.phase_steps)
                run.add_phase_step(k + after, size);
        }
    };

    // logic start-up, then the run proper
    const double period = params.ref_period();
    while (result.start_cycle < 0 && loop.ref_edges() < 5000)
        loop.run_cycles(1);
    if (result.start_cycle < 0)
        throw ModelError("the logic never reached ACQUIRE with the band override");
    loop.run_until(result.start_time + setup.length + 0.25 * period);

    result.events = loop.events();
    result.cycles = loop.cycles();
    result.joins = loop.joins();
    result.pulses = loop.pulses();
    result.phases = phase_errors(loop.ref_times(), loop.div_times(), period);
    const Controls last = loop.controls();
    result.band = last.band;
    result.cal_fail = last.cal_fail;

    std::vector<double> times;
    std::vector<bool> lock;
    for (const CycleRecord& cycle : result.cycles) {
        if (cycle.cycle < result.start_cycle)
            continue;
        times.push_back(cycle.ref_time);
        lock.push_back(cycle.lock);
    }
    result.lock_time = lock_time(times, lock, result.start_time);
    return result;
}

// The logic's outputs in lock with the pumps on
static Controls locked_outputs(int band, int m, bool fast)
{
    Controls outputs;
    outputs.bias_en = true;
    outputs.vco_en = true;
    outputs.pump_en = true;
    outputs.div_rstb = true;
    outputs.pre = false;
    outputs.gear = fast;
    outputs.band = band;
    outputs.m = m;
    return outputs;
}

HeldRun run_held(const Params& params, const HeldSetup& setup, int cycles, int step_cycle,
                 double step_volts)
{
    const LockPoint point = lock_point(params, setup.m);
    HeldController held;
    held.held = locked_outputs(point.band, setup.m, setup.fast);

    HeldRun result;
    result.reference = setup.reference;
    result.reference.period = params.ref_period();
    Loop loop(params, held, setup.knobs, result.reference);

    // The divider is released on REF edge 0, and its first DIV edge, a fractional number of
    // VCO periods later, is moved to the settled phase after REF edge 1 so that the run
    // starts in lock.
    loop.set_start_phase(1.0 - 1e-9);
    loop.preset_filter(point.vctrl);
    loop.preset_switch_driver(false, setup.fast);
    loop.on_ref_edge = [&](Loop& run, int k) {
        if (k == 0)
            run.place_next_div_rise(run.reference().edge(1) + settled_phase(params, setup.m));
        if (k == step_cycle)
            run.step_at_share(step_volts);
    };
    loop.run_cycles(cycles);

    result.phases = phase_errors(loop.ref_times(), loop.div_times(), params.ref_period());
    result.cycles = loop.cycles();
    result.events = loop.events();
    return result;
}

std::vector<double> replay(const Params& params, const ReplaySetup& setup, int cycles)
{
    check_m(setup.m);
    if (!params.has_band(setup.band))
        throw ModelError("replay: " + params.source + " does not hold band " +
                         std::to_string(setup.band));
    HeldController held;
    held.held = locked_outputs(setup.band, setup.m, setup.fast);

    Reference reference;
    reference.period = params.ref_period();
    if (setup.step != 0.0)
        reference.phase_steps.push_back({1, setup.step});
    Loop loop(params, held, setup.knobs, reference);
    loop.set_start_phase(1.0 - 1e-9);
    loop.preset_filter(setup.volts);
    loop.preset_switch_driver(false, setup.fast);

    // The divider starts on REF edge 0, and SHARE joins Cp and Ci once before cycle 1, so
    // the state is put on the nodes again after SHARE falls, 0.2 ns before the pulse.
    const double first_div = reference.edge(1) + setup.first_phase;
    loop.on_ref_edge = [&](Loop& run, int k) {
        if (k == 0)
            run.place_next_div_rise(first_div);
    };
    const double restart = std::min(reference.edge(1), first_div) - 0.2e-9;
    loop.run_until(restart);
    loop.preset_filter(setup.volts);
    loop.place_next_div_rise(first_div);
    loop.run_until(reference.edge(cycles) + 0.5 * reference.period);

    std::vector<double> phases(static_cast<size_t>(cycles), std::nan(""));
    for (const CyclePhase& phase : phase_errors(loop.ref_times(), loop.div_times(), reference.period))
        if (phase.cycle >= 1 && phase.cycle <= cycles)
            phases[static_cast<size_t>(phase.cycle - 1)] = phase.phase_ps * 1e-12;
    for (int k = 0; k < cycles; ++k)
        if (!std::isfinite(phases[static_cast<size_t>(k)]))
            throw ModelError("replay: cycle " + std::to_string(k + 1) + " has no DIV edge");
    return phases;
}

GainFit fit_gain(const Params& params, ReplaySetup setup, const std::vector<double>& measured)
{
    if (measured.size() < 10)
        throw ModelError("fit_gain: a record of " + std::to_string(measured.size()) +
                         " cycles is too short");
    const double base = setup.knobs.gain;
    auto rms_at = [&](double gain) {
        setup.knobs.gain = base * gain;
        const std::vector<double> model = replay(params, setup, static_cast<int>(measured.size()));
        double sum = 0.0;
        for (size_t k = 1; k < measured.size(); ++k)
            sum += (model[k] - measured[k]) * (model[k] - measured[k]);
        return std::sqrt(sum / static_cast<double>(measured.size() - 1));
    };

    // a grid of log steps for the bracket, then golden sections within it
    const double low = std::log(0.25);
    const double high = std::log(4.0);
    const int points = 41;
    std::vector<double> grid(points);
    int best = 0;
    for (int i = 0; i < points; ++i) {
        grid[i] = rms_at(std::exp(low + (high - low) * i / (points - 1)));
        if (grid[i] < grid[best])
            best = i;
    }
    if (best == 0 || best == points - 1)
        throw ModelError("fit_gain: the best gain lies at the edge of 0.25 to 4");
    double a = low + (high - low) * (best - 1) / (points - 1);
    double b = low + (high - low) * (best + 1) / (points - 1);
    const double ratio = 0.5 * (std::sqrt(5.0) - 1.0);
    double c = b - ratio * (b - a);
    double d = a + ratio * (b - a);
    double fc = rms_at(std::exp(c));
    double fd = rms_at(std::exp(d));
    while (b - a > 1e-5) {
        if (fc < fd) {
            b = d;
            d = c;
            fd = fc;
            c = b - ratio * (b - a);
            fc = rms_at(std::exp(c));
        } else {
            a = c;
            c = d;
            fc = fd;
            d = a + ratio * (b - a);
            fd = rms_at(std::exp(d));
        }
    }
    GainFit fit;
    fit.gain = std::exp(0.5 * (a + b));
    fit.rms = rms_at(fit.gain);
    fit.rms_at_unity = rms_at(1.0);
    return fit;
}

double measured_magnitude(const Params& params, int m, bool fast, double gain, double hz,
                          double amplitude, int settle, int cycles)
{
    HeldSetup setup;
    setup.m = m;
    setup.fast = fast;
    setup.knobs.gain = gain;
    setup.reference.modulation = amplitude;
    setup.reference.modulation_hz = hz;
    const HeldRun run = run_held(params, setup, settle + cycles + 2);

    // DIV edge deviation x = e + r over the measured cycles
    std::vector<double> deviation;
    for (const CyclePhase& cycle : run.phases) {
        if (cycle.cycle < settle || cycle.cycle >= settle + cycles)
            continue;
        if (cycle.cycle != settle + static_cast<int>(deviation.size()))
            throw ModelError("modulation run lost a DIV edge at cycle " +
                             std::to_string(cycle.cycle));
        deviation.push_back(cycle.phase_ps * 1e-12 + run.reference.deviation(cycle.cycle));
    }
    if (static_cast<int>(deviation.size()) != cycles)
        throw ModelError("modulation run has " + std::to_string(deviation.size()) +
                         " cycles, expected " + std::to_string(cycles));
    return std::abs(sequence_tone(deviation, hz * params.ref_period())) / amplitude;
}

double phase_per_volt(const Params& params, int m)
{
    const double step = 1e-3;
    const int before = 40;
    const int length = 400;
    HeldSetup setup;
    setup.m = m;
    const HeldRun plain = run_held(params, setup, length);
    const HeldRun stepped = run_held(params, setup, length, before, step);

    // the last REF edge may lack its DIV edge in one run and not the other
    std::map<int, double> reference;
    for (const CyclePhase& phase : plain.phases)
        reference[phase.cycle] = phase.phase_ps;
    double worst = 0.0;
    int compared = 0;
    for (const CyclePhase& phase : stepped.phases) {
        auto found = reference.find(phase.cycle);
        if (found == reference.end())
            continue;
        worst = std::max(worst, std::fabs(phase.phase_ps - found->second));
        ++compared;
    }
    if (compared < length - before - 10)
        throw ModelError("phase_per_volt: the runs share only " + std::to_string(compared) +
                         " cycles");
    return worst * 1e-12 / step;
}

}  // namespace model
