// Known-answer tests of the loop model, its transfer function and its measurements

#include "controller.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "params.hpp"
#include "runs.hpp"
#include "transfer.hpp"
#include "tuning.hpp"
#include "checks.hpp"

#include <cmath>
#include <complex>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace model;

namespace {

std::string cases = "tests/cases/model";
const double pi = 3.14159265358979323846;

// The message must hold every part of contains
void throws(const std::function<void()>& action, const std::string& name,
            const std::vector<std::string>& contains = {})
{
    std::string message;
    bool thrown = false;
    try {
        action();
    } catch (const std::exception& error) {
        thrown = true;
        message = error.what();
    }
    bool ok = thrown;
    for (const std::string& part : contains)
        ok = ok && message.find(part) != std::string::npos;
    if (thrown && !ok)
        std::cout << "  " << name << ": message was '" << message << "'\n";
    check(ok, name);
}

std::string nominal_text()
{
    std::ifstream in(cases + "/nominal.params");
    if (!in)
        throw std::runtime_error("cannot read " + cases + "/nominal.params");
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

// The text with the line of key replaced by replacement (empty removes it)
std::string with_line(const std::string& text, const std::string& key,
                      const std::string& replacement)
{
    std::istringstream in(text);
    std::ostringstream out;
    std::string line;
    bool found = false;
    while (std::getline(in, line)) {
        if (line.rfind(key + " =", 0) == 0) {
            found = true;
            if (!replacement.empty())
                out << replacement << "\n";
            continue;
        }
        out << line << "\n";
    }
    if (!found)
        throw std::runtime_error("test text has no key " + key);
    return out.str();
}

Params nominal() { return parse_params(nominal_text(), "nominal.params"); }

// Band 7 bent, so that Kvco at the M = 9 lock point differs from the other bands
std::string curved_text()
{
    std::ostringstream band;
    band << "band_7_hz =";
    for (double v : {0.1, 0.2, 0.3, 0.4, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1}) {
        const double x = v - 0.55;
        band << " " << 878e6 + 240e6 * x - 120e6 * x * x;
    }
    std::string text = with_line(nominal_text(), "band_7_hz", band.str());
    text = with_line(text, "icp_up_a_m9", "icp_up_a_m9 = 33.0e-6");
    text = with_line(text, "icp_dn_a_m9", "icp_dn_a_m9 = 32.0e-6");
    return text;
}

// Parameter file -------------------------------------------------------------
// The loop bench's file: bands 6 to 8 and the target of M = 9 alone
std::string partial_text()
{
    std::string text = nominal_text();
    for (int b = 0; b < 16; ++b)
        if (b < 6 || b > 8)
            text = with_line(text, "band_" + std::to_string(b) + "_hz", "");
    for (int m = 6; m <= 8; ++m) {
        text = with_line(text, "band_for_target_m" + std::to_string(m), "");
        text = with_line(text, "vctrl_for_target_v_m" + std::to_string(m), "");
        text = with_line(text, "pump_charge_c_m" + std::to_string(m), "");
    }
    return text + "bands_measured = 6 7 8\ntarget_ratios = 9\n";
}

void test_partial_params()
{
    const std::string text = partial_text();
    const Params params = parse_params(text, "loop.params");
    check(!params.whole_table, "a file with bands_measured is partial");
    check(params.has_band(6) && params.has_band(7) && params.has_band(8), "measured bands read");
    check(!params.has_band(5) && !params.has_band(9) && !params.has_band(-1) && !params.has_band(16),
          "other bands absent");
    check(params.band_for_target[9] == 7 && params.band_for_target[6] == -1,
          "target of M = 9 alone");
    check(nominal().whole_table, "a file without bands_measured is whole");
    throws([&] { lock_point(params, 6); }, "no lock point without a target", {"M = 6"});
    near(lock_point(params, 9).vctrl, lock_point(nominal(), 9).vctrl, 1e-12,
         "lock point of M = 9 as from the whole file");

    throws([&] { parse_params(with_line(text, "target_ratios", ""), "a.params"); },
           "bands_measured alone fails", {"come together"});
    throws([&] { parse_params(with_line(text, "bands_measured", "bands_measured = 7 8"), "a.params"); },
           "a band key not listed fails", {"band_6_hz"});
    throws([&] { parse_params(with_line(text, "bands_measured", "bands_measured = 6 7 7"), "a.params"); },
           "a band named twice fails", {"twice"});
    throws([&] { parse_params(with_line(text, "bands_measured", "bands_measured = 6 7 16"), "a.params"); },
           "a band out of range fails", {"0 to 15"});
    throws([&] { parse_params(with_line(text, "band_for_target_m9", "band_for_target_m9 = 5"), "a.params"); },
           "a target outside the measured bands fails", {"leaves out"});
    throws([&] { parse_params(with_line(text, "band_8_hz", ""), "a.params"); },
           "a listed band missing fails", {"band_8_hz"});

    // the oscillator may not run in a band the file leaves out
    HeldController held;
    held.held = {true, true, true, true, false, false, 9, 9, false, false};
    Reference reference;
    throws([&] {
        Loop loop(params, held, Knobs(), reference);
        loop.run_cycles(2);
    }, "running in an absent band fails", {"band 9"});
    held.held.band = 7;
    Loop loop(params, held, Knobs(), reference);
    loop.set_start_phase(1.0 - 1e-9);
    loop.preset_filter(lock_point(params, 9).vctrl);
    loop.preset_switch_driver(false, false);
    loop.run_cycles(30);
    check(loop.div_times().size() >= 28, "the loop runs in a measured band");
}


void test_params()
{
    const Params params = nominal();
    near(params.ref_hz, 50e6, 0, "ref_hz read");
    near(params.icp_up_a[9], 32.4e-6, 1e-12, "icp_up_a_m9 read");
    near(params.icp_dn_a[6], 21.6e-6, 1e-12, "icp_dn_a_m6 read");
    near(params.band_hz[7][5], 878e6, 1, "band_7_hz at 0.55 V read");
    check(params.band_for_target[9] == 7, "band_for_target_m9 read");
    check(!params.has_noise, "no noise lists in nominal.params");

    const std::string text = nominal_text();
    throws([&] { parse_params(with_line(text, "cp_b_f", ""), "a.params"); }, "missing key fails",
           {"a.params", "cp_b_f"});
    throws([&] { parse_params(with_line(text, "vmid_v", "vmid_v = 0.55V"), "a.params"); },
           "garbled number fails with its line", {"a.params:", "0.55V"});
    throws([&] { parse_params(with_line(text, "band_3_hz", "band_3_hz = 1e9 2e9"), "a.params"); },
           "short band list fails", {"band_3_hz", "expected 12"});
    throws([&] { parse_params(text + "pfd_td_s = 3e-10\n", "a.params"); }, "duplicate key fails",
           {"twice"});
    throws([&] { parse_params(text + "pfd_tdd_s = 3e-10\n", "a.params"); }, "unknown key fails",
           {"pfd_tdd_s"});
    throws([&] { parse_params(with_line(text, "corner", "corner = nokit"), "a.params"); },
           "unknown corner fails", {"corner"});
    throws([&] { parse_params(with_line(text, "vctrl_v", "vctrl_v = 0.1 0.3 0.2 0.4 0.5 0.55 0.6 0.7 0.8 0.9 1 1.1"), "a.params"); },
           "falling vctrl_v fails", {"rise"});
    throws([&] { parse_params(text + "noise_offset_hz = 1e3 1e8\n", "a.params"); },
           "partial noise lists fail", {"ring_pn_dbc_hz_m6"});
    throws([&] { parse_params(text + "this line has no equals\n", "a.params"); },
           "line without '=' fails", {"a.params:"});
    throws([] { read_params("tests/cases/model/no_such.params"); }, "missing file fails",
           {"no_such.params"});

    // a whole noise group is taken
    std::string noisy = text + "noise_offset_hz = 1e3 1e5 1e8\n";
    for (int m = 6; m <= 9; ++m) {
        noisy += "ring_pn_dbc_hz_m" + std::to_string(m) + " = -60 -100 -140\n";
        noisy += "v2i_pn_dbc_hz_m" + std::to_string(m) + " = -70 -110 -150\n";
        noisy += "pump_noise_a2_hz_m" + std::to_string(m) + " = 1e-22 1e-22 1e-22\n";
    }
    const Params with_noise = parse_params(noisy, "noisy.params");
    check(with_noise.has_noise && with_noise.noise[8].ring_dbc_hz[1] == -100,
          "noise lists read");
    throws([&] { parse_params(with_line(noisy, "noise_offset_hz", "noise_offset_hz = 1e5 1e6 1e8"), "a.params"); },
           "noise offsets short of 10 kHz fail", {"cover"});
}

// Tuning curve ------------------------------------------------------------------

void test_tuning()
{
    // 100 MHz at 0.2 V, 300 MHz at 0.4 V, 400 MHz at 0.6 V
    const TuningCurve curve({0.2, 0.4, 0.6}, {100e6, 300e6, 400e6});
    near(curve.frequency(0.3), 200e6, 1e-3, "interpolated frequency");
    near(curve.slope(0.5), 500e6, 1e-3, "slope of the upper piece");
    near(curve.frequency(0.1), 0.0, 1e-3, "extension reaches zero at 0.1 V");
    near(curve.frequency(0.0), 0.0, 1e-3, "never below zero");
    near(curve.frequency(0.8), 500e6, 1e-3, "upper extension");
    near(curve.vctrl_for(250e6), 0.35, 1e-12, "VCTRL for 250 MHz");

    // constant VCTRL
    near(curve.phase(0.3, 0.0, 10e-9), 2.0, 1e-12, "2 periods in 10 ns at 200 MHz");

    // ramp from 0.3 to 0.5 V in 10 ns across the break at 0.4 V: 1/2 (200 + 300) MHz
    // for 5 ns and 1/2 (300 + 350) MHz for 5 ns
    const double rate = 0.2 / 10e-9;
    near(curve.phase(0.3, rate, 10e-9), 1.25 + 1.625, 1e-12, "exact phase across a break");
    near(curve.phase(0.5, -rate, 10e-9), 1.625 + 1.25, 1e-12, "falling ramp across a break");

    // the same by fine sub-steps
    double summed = 0.0;
    const int steps = 100000;
    for (int i = 0; i < steps; ++i) {
        const double t = (i + 0.5) * 10e-9 / steps;
        summed += curve.frequency(0.3 + rate * t) * 10e-9 / steps;
    }
    near(curve.phase(0.3, rate, 10e-9), summed, 1e-7, "phase agrees with fine sub-steps");

    // a ramp down through zero frequency stops the phase
    near(curve.phase(0.2, -0.2 / 10e-9, 10e-9), 0.5 * 100e6 * 5e-9, 1e-12,
         "phase stops where the ring stops");

    // inverse: time to reach a phase is the duration that gives it
    const double phase = curve.phase(0.3, rate, 7e-9);
    near(curve.time_to(0.3, rate, phase, 10e-9), 7e-9, 1e-20, "time_to inverts phase");
    check(std::isinf(curve.time_to(0.3, rate, 100.0, 10e-9)), "time_to beyond the horizon");
    check(std::isinf(TuningCurve({0.1, 1.1}, {0, 0}).time_to(0.5, 0, 1.0, 1.0)),
          "a stopped ring reaches no phase");

    throws([] { TuningCurve({0.1}, {1e6}); }, "one point fails");
    throws([] { TuningCurve({0.2, 0.1}, {1e6, 2e6}); }, "falling VCTRL fails");
}

// Transfer function ----------------------------------------------------------------

void test_transfer()
{
    const Params params = nominal();

    // the plan's sampled-loop figures
    const SampledLoop normal(loop_constants(params, 9, false));
    auto normal_magnitude = [&](double hz) { return normal.magnitude(hz); };
    near(bandwidth_hz(normal_magnitude, normal.nyquist()) / 1e6, 1.410, 0.005, "normal gear 1.41 MHz");
    near(peaking_db(normal_magnitude, normal.nyquist()), 1.485, 0.01, "normal gear 1.49 dB");
    const SampledLoop fast(loop_constants(params, 9, true));
    auto fast_magnitude = [&](double hz) { return fast.magnitude(hz); };
    near(bandwidth_hz(fast_magnitude, fast.nyquist()) / 1e6, 2.740, 0.005, "fast gear 2.74 MHz");
    near(peaking_db(fast_magnitude, fast.nyquist()), 0.881, 0.01, "fast gear 0.88 dB");
    const SampledLoop low(loop_constants(params, 6, false, 0.55));
    near(bandwidth_hz([&](double hz) { return low.magnitude(hz); }, low.nyquist()) / 1e6, 0.869,
         0.005, "0.55 times gain 0.87 MHz");
    const SampledLoop high(loop_constants(params, 6, false, 1.6));
    near(bandwidth_hz([&](double hz) { return high.magnitude(hz); }, high.nyquist()) / 1e6,
         2.181, 0.005, "1.6 times gain 2.18 MHz");
    near(std::abs(normal.closed(1e3)), 1.0, 1e-4, "unity at low frequency");

    // Butterworth at 1 MHz, and a resonance with Q = 2
    auto butterworth = [](double hz) {
        const double x = hz / 1e6;
        return 1.0 / std::sqrt(1.0 + x * x * x * x);
    };
    near(bandwidth_hz(butterworth, 25e6), 1e6, 1, "Butterworth -3 dB at 1 MHz");
    near(peaking_db(butterworth, 25e6), 0.0, 1e-6, "Butterworth has no peak");
    auto resonance = [](double hz) {
        const double x = hz / 1e6;
        return 1.0 / std::abs(std::complex<double>(1.0 - x * x, x / 2.0));
    };
    near(peaking_db(resonance, 25e6), 20.0 * std::log10(2.0 / std::sqrt(1.0 - 1.0 / 16.0)), 1e-6,
         "Q = 2 peaks by 6.30 dB");

    throws([] { bandwidth_hz([](double) { return 0.5; }, 25e6); }, "no pass band fails");
    throws([] { bandwidth_hz([](double) { return 1.0; }, 25e6); }, "no -3 dB point fails");
    throws([] { bandwidth_hz([](double) { return std::nan(""); }, 25e6); }, "NaN magnitude fails");
}

// Event-driven loop ------------------------------------------------------------------

void test_held_lock()
{
    const Params params = nominal();
    HeldSetup setup;
    setup.m = 9;
    const HeldRun run = run_held(params, setup, 40);
    check(run.phases.size() >= 38, "every cycle of a held lock has its DIV edge");
    double worst = 0.0;
    for (const CyclePhase& phase : run.phases)
        worst = std::max(worst, std::fabs(phase.phase_ps));
    near(worst, 0.0, 0.01, "a loop preset at its lock point stays at zero phase");

    // DIV period of 2M VCO periods
    HeldController held;
    held.held = {true, true, true, true, false, false, 7, 9, false, false};
    Reference reference;
    Loop loop(params, held, Knobs(), reference);
    loop.set_start_phase(1.0 - 1e-9);
    loop.preset_filter(lock_point(params, 9).vctrl);
    loop.preset_switch_driver(false, false);
    loop.run_cycles(30);
    const std::vector<double>& div = loop.div_times();
    check(div.size() >= 28, "DIV runs");
    if (div.size() >= 28)
        near(div[27] - div[26], 20e-9, 1e-15, "DIV period 20 ns on frequency");
    check(loop.lockwin(), "LOCKWIN high in lock");

    // the first DIV edge after the release follows div_first_rise_periods
    const Params late = parse_params(
        with_line(nominal_text(), "div_first_rise_periods_m9", "div_first_rise_periods_m9 = 20"),
        "late.params");
    Loop delayed(late, held, Knobs(), reference);
    delayed.set_start_phase(1.0 - 1e-9);
    delayed.preset_filter(lock_point(late, 9).vctrl);
    delayed.preset_switch_driver(false, false);
    delayed.run_cycles(4);
    const std::vector<CyclePhase> first =
        phase_errors(delayed.ref_times(), delayed.div_times(), late.ref_period());
    check(!first.empty() && first.front().cycle == 1, "first DIV edge at REF 1");
    // the UP pulse that starts at REF 1 pulls DIV in by about 31 ps before it comes
    if (!first.empty())
        near(first.front().phase_ps, 2e12 / 900e6 - 31.0, 5.0,
             "two extra periods put the first DIV edge 2.19 ns late");

    // A held run starts in lock whatever the fraction of the first DIV edge: 18.4 periods
    // would otherwise put it 444 ps after REF 1.
    const Params fraction = parse_params(
        with_line(nominal_text(), "div_first_rise_periods_m9", "div_first_rise_periods_m9 = 18.4"),
        "fraction.params");
    const HeldRun exact = run_held(fraction, setup, 40);
    check(!exact.phases.empty() && exact.phases.front().cycle == 1,
          "held run with a fractional first edge: first DIV edge at REF 1");
    double off = 0.0;
    for (const CyclePhase& phase : exact.phases)
        off = std::max(off, std::fabs(phase.phase_ps));
    near(off, 0.0, 0.01, "held run with a fractional first edge stays at zero phase");
}

// The plan's pumps with -1.5 fC of offset at every skew, M = 9
std::string offset_table()
{
    std::ostringstream line;
    line << "pump_charge_c_m9 =";
    for (double skew : {-300e-12, -100e-12, -30e-12, 0.0, 30e-12, 100e-12, 300e-12})
        line << " " << 32.4e-6 * skew - 1.5e-15;
    return line.str();
}

// A measured offset of -1.5 fC a cycle settles DIV late by 1.5 fC over the UP current
void test_offset()
{
    const Params params = parse_params(
        with_line(nominal_text(), "pump_charge_c_m9", offset_table()), "offset.params");
    const double expected = 1.5e-15 / params.icp_up_a[9];
    near(settled_phase(params, 9) * 1e12, expected * 1e12, 1e-9, "settled phase of the offset");

    HeldSetup setup;
    setup.m = 9;
    const HeldRun run = run_held(params, setup, 200);
    // The pulse pair lifts VCTRL for its own length, so the integral node moves about a
    // millivolt from the preset and the phase a picosecond from where it starts.
    check(!run.phases.empty() && run.phases.front().cycle == 1, "held run with an offset runs");
    if (!run.phases.empty())
        near(run.phases.front().phase_ps, expected * 1e12, 0.05,
             "a held run with an offset starts at its settled phase");
    double worst = 0.0;
    for (const CyclePhase& phase : run.phases)
        worst = std::max(worst, std::fabs(phase.phase_ps - expected * 1e12));
    near(worst, 0.0, 2.0, "a held run with an offset stays near its settled phase");

    // the offset scales with the gain, so the settled phase stays
    setup.knobs.gain = 1.3;
    setup.reference.phase_steps.push_back({20, 500e-12});
    const HeldRun stepped = run_held(params, setup, 400);
    const std::vector<double> tail = [&] {
        std::vector<double> values;
        for (const CyclePhase& phase : stepped.phases)
            if (phase.cycle >= 380)
                values.push_back(phase.phase_ps);
        return values;
    }();
    double mean = 0.0;
    for (double value : tail)
        mean += value / tail.size();
    near(mean, expected * 1e12, 0.1, "settled phase after a step at 1.3 times the gain");
}

// A replay at 1.2 times the gain is fitted back to 1.2 in both gears
void test_gain_fit()
{
    const Params params = parse_params(
        with_line(nominal_text(), "pump_charge_c_m9", offset_table()), "offset.params");
    const LockPoint point = lock_point(params, 9);
    for (bool fast : {false, true}) {
        ReplaySetup setup;
        setup.m = 9;
        setup.band = point.band;
        setup.fast = fast;
        setup.volts = {point.vctrl, point.vctrl, point.vctrl, point.vctrl};
        setup.first_phase = settled_phase(params, 9) - 500e-12;
        setup.step = 500e-12;
        setup.knobs.gain = 1.2;
        const std::vector<double> record = replay(params, setup, 120);
        near(record.front(), setup.first_phase, 1e-15, "replay starts at the given phase");
        setup.knobs.gain = 1.0;
        const GainFit fit = fit_gain(params, setup, record);
        const std::string gear = fast ? "fast gear" : "normal gear";
        near(fit.gain, 1.2, 1e-3, gear + ": gain fitted back");
        near(fit.rms, 0.0, 0.01e-12, gear + ": no residual at the fitted gain");
        check(fit.rms_at_unity > 1e-12, gear + ": the unity gain misses the record");
    }
}

// A measured M = 9 table, shaped like the tt corner's: -1.34 fC at zero skew, and
// about 1.2 times the DC current within 100 ps
std::string measured_table()
{
    return "pump_charge_c_m9 = -1.19e-14 -5.08e-15 -2.52e-15 -1.34e-15 -9e-17 2.59e-15 9.32e-15";
}

// Matched pumps take the same pulses in the fast gear, so the halves meet at the join
void test_aux_offset()
{
    const Params params = parse_params(
        with_line(nominal_text(), "pump_charge_c_m9", measured_table()), "measured.params");
    const int band = searched_band(params, 9);
    const double residual = search_residual(params, band, 9);
    for (double sign : {1.0, -1.0}) {
        AcquireSetup setup;
        setup.m = 9;
        setup.band = band;
        setup.vctrl = vctrl_for_error(params, band, 9, sign * residual);
        setup.length = 12e-6;
        std::unique_ptr<Controller> logic = make_stand_in();
        const Acquisition run = acquire(params, *logic, setup);
        const std::string side = sign > 0 ? "fast start" : "slow start";
        check(!run.joins.empty(), side + ": the loop returns to the normal gear");
        if (run.joins.empty())
            continue;
        const JoinRecord& join = run.joins.front();
        near((join.other_half - join.vctrl_before) * 1e3, 0.0, 0.01,
             side + ": matched pumps with a measured table leave the halves within 0.01 mV");
    }
}

// A REF edge 500 ps early makes a 500 ps UP pulse on Cp, then shares it with Ci
void test_charge(bool fast, const Knobs& knobs = Knobs())
{
    const Params params = nominal();
    const LockPoint point = lock_point(params, 9);
    HeldController held;
    held.held = {true, true, true, true, false, fast, point.band, 9, false, false};
    Reference reference;
    reference.phase_steps.push_back({10, -500e-12});
    Loop loop(params, held, knobs, reference);
    loop.set_start_phase(1.0 - 1e-9);
    loop.preset_filter(point.vctrl);
    loop.preset_switch_driver(false, fast);
    loop.run_cycles(10);
    const double edge = reference.edge(10);
    loop.run_until(edge - 1e-9);
    const double before = loop.vctrl();
    const double before_b = loop.volts()[node_cp_b];
    loop.run_until(edge + 5e-9);
    const double q = 32.4e-6 * 500e-12;
    const double cp = fast ? 0.25e-12 : 0.5e-12;
    const double ci = fast ? 13e-12 : 26e-12;
    const std::string gear = fast ? "fast gear: " : "normal gear: ";
    near(loop.vctrl() - before, q / cp, 0.02 * q / cp, gear + "pulse moves VCTRL by Q/Cp");
    loop.run_until(edge + 15e-9);
    near(loop.vctrl() - before, q / (cp + ci), 0.02 * q / (cp + ci),
         gear + "sharing leaves Q/(Cp + Ci)");
    // UP is on for the 500 ps and then for td with DN, so the aux UP scale s
    // leaves (s (500 + 300) - 300) / 500 of the charge
    const double moved = loop.vctrl() - before;
    const double share = knobs.aux * (knobs.aux_up * 800.0 - 300.0) / 500.0;
    if (fast)
        near((loop.volts()[node_cp_b] - before_b) / moved, share, 0.01,
             "aux pump moves the b half by its own share");
}

void test_charge_both()
{
    test_charge(false);
    test_charge(true);
    Knobs strong;
    strong.aux = 1.03;
    test_charge(true, strong);
    Knobs weak_up;
    weak_up.aux_up = 0.97;
    test_charge(true, weak_up);
}

// The ring 2.5 % slow: the loop settles with VCTRL higher by 23.1 MHz over 180 MHz/V
void test_vco_scale()
{
    const Params params = nominal();
    const LockPoint point = lock_point(params, 9);
    HeldController held;
    held.held = {true, true, true, true, false, false, point.band, 9, false, false};
    Loop loop(params, held, Knobs(), Reference());
    loop.set_start_phase(1.0 - 1e-9);
    loop.preset_filter(point.vctrl);
    loop.preset_switch_driver(false, false);
    loop.run_cycles(5);
    loop.scale_vco(0.975);
    loop.run_cycles(600);
    near(loop.vctrl() - point.vctrl, (900e6 / 0.975 - 900e6) / 180e6, 1e-4,
         "a 2.5 % slower ring settles 128 mV higher");
    throws([&] { loop.scale_vco(0.0); }, "a zero VCO scale fails");
}

// A REF 2000 ppm fast: VCTRL settles 10 mV higher and the phase error returns to zero
void test_frequency_step()
{
    const Params params = nominal();
    HeldSetup setup;
    setup.reference.frequency_step_cycle = 20;
    setup.reference.frequency_step = 2000e-6;
    const HeldRun run = run_held(params, setup, 700);
    check(run.cycles.size() >= 700 && run.phases.size() > 600, "frequency step run complete");
    if (run.cycles.size() < 700 || run.phases.empty())
        return;
    near(run.cycles.back().vctrl - lock_point(params, 9).vctrl, 2000e-6 * 900e6 / 180e6, 2e-4,
         "VCTRL follows a 2000 ppm REF step by 10 mV");
    near(run.phases.back().phase_ps, 0.0, 1.0, "no phase error left after a frequency step");
    double peak = 0.0;
    for (const CyclePhase& phase : run.phases)
        peak = std::max(peak, phase.phase_ps);
    check(peak > 50.0, "a faster REF makes DIV lag first");
}

// REF phase modulation through the event-driven loop against |H|
void test_modulation()
{
    const Params params = parse_params(curved_text(), "curved.params");
    const LockPoint point = lock_point(params, 9);
    check(std::fabs(point.kvco - 180e6) > 20e6, "curved band moves Kvco off 180 MHz/V");

    double worst = 0.0;
    for (bool fast : {false, true}) {
        for (double gain : {0.55, 1.0, 1.6}) {
            const SampledLoop loop(loop_constants(params, 9, fast, gain));
            const double bandwidth =
                bandwidth_hz([&](double hz) { return loop.magnitude(hz); }, loop.nyquist());
            for (double share : {0.5, 1.0, 2.0}) {
                const double grid = 1.0 / (1000 * params.ref_period());
                const double hz = std::round(share * bandwidth / grid) * grid;
                const double measured = measured_magnitude(params, 9, fast, gain, hz);
                worst = std::max(worst, std::fabs(measured / loop.magnitude(hz) - 1.0));
            }
        }
    }
    check(worst < 0.03, "modulation agrees with |H| within 3 % at 0.55, 1 and 1.6 times gain");
    std::cout << "  modulation against |H|: worst " << worst * 100 << " %\n";

    // the same check would see a gain off by a factor of two
    const SampledLoop doubled(loop_constants(params, 9, false, 2.0));
    const double hz = 1.4e6;
    check(std::fabs(measured_magnitude(params, 9, false, 1.0, hz) / doubled.magnitude(hz) - 1.0) >
              0.03,
          "a doubled gain misses by more than 3 %");
}

void test_acquisition()
{
    const Params params = nominal();
    const int band = searched_band(params, 9);
    check(band == 7, "searched band for 900 MHz is 7");
    near(vctrl_for_error(params, band, 9, 0.02), 0.6722 + 18e6 / 180e6, 1e-3,
         "VCTRL for a 2 % error");

    for (double error : {0.02, -0.02}) {
        AcquireSetup setup;
        setup.m = 9;
        setup.band = band;
        setup.vctrl = vctrl_for_error(params, band, 9, error);
        setup.length = 6e-6;
        std::unique_ptr<Controller> logic = make_stand_in();
        const Acquisition run = acquire(params, *logic, setup);
        check(std::isfinite(run.lock_time) && run.lock_time < 3e-6,
              "stand-in logic locks within 3 us from a 2 % error");
        check(run.joins.size() == 1, "one return to the normal gear");
    }

    AcquireSetup cold;
    cold.m = 6;
    cold.length = 30e-6;
    std::unique_ptr<Controller> logic = make_stand_in();
    const Acquisition run = acquire(params, *logic, cold);
    check(run.band == searched_band(params, 6), "cold start picks the nearest band");
    check(std::isfinite(run.lock_time) && run.lock_time < 15e-6, "cold start locks");
}

// Measurements ---------------------------------------------------------------------

void test_phase_errors()
{
    std::vector<double> ref;
    std::vector<double> late;
    std::vector<double> early;
    for (int k = 0; k < 10; ++k) {
        ref.push_back(k * 20e-9);
        late.push_back(k * 20e-9 + 300e-12);
        early.push_back(k * 20e-9 - 450e-12);
    }
    std::vector<CyclePhase> cycles = phase_errors(ref, late, 20e-9);
    check(cycles.size() == 10, "every REF edge paired");
    near(cycles.empty() ? 0 : cycles[3].phase_ps, 300.0, 1e-6, "DIV lagging by 300 ps reads +300");
    cycles = phase_errors(ref, early, 20e-9);
    near(cycles.empty() ? 0 : cycles[3].phase_ps, -450.0, 1e-6, "DIV leading by 450 ps reads -450");
    check(phase_errors({0, 20e-9}, {10e-9}, 20e-9).empty(), "half a period off is not paired");

    // 500 ps halving each cycle: cycles 6 to 19 lie within 10 ps of the last ten
    std::vector<double> decay;
    for (int k = 0; k < 20; ++k)
        decay.push_back(500.0 * std::pow(0.5, k));
    check(settled_cycles(decay) == 14, "14 settled cycles in a halving decay");
    check(settled_cycles({}) == 0, "no cycles, none settled");
    near(static_phase({5, 1, 2, 3}, 3), 2.0, 1e-12, "static phase is the mean of the settled");
    near(static_phase({5, -1, -2, -3}, 3), -2.0, 1e-12, "static phase keeps its sign");
    throws([] { static_phase({1, 2}, 3); }, "static phase over too many cycles fails");
}

void test_lock_time()
{
    const std::vector<double> times = {0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6};
    near(lock_time(times, {false, false, true, true, true, true}, 0.0), 2e-6, 1e-15,
         "lock from 2 us");
    near(lock_time(times, {false, true, false, false, true, true}, 0.5e-6), 3.5e-6, 1e-15,
         "a lost lock counts from the last rise");
    check(std::isnan(lock_time(times, {false, true, true, true, true, false}, 0.0)),
          "no LOCK at the end gives NaN");
    throws([&] { lock_time(times, {true, true}, 0.0); }, "unequal lengths fail");
    throws([] { lock_time({}, {}, 0.0); }, "no samples fail");
    throws([] { lock_time({0, 2e-6, 1e-6}, {false, true, true}, 0.0); }, "unsorted times fail");
}

void test_tones()
{
    // 0.7 cos(2 pi 0.05 k + 0.3) on a DC offset
    std::vector<double> sequence;
    for (int k = 0; k < 1000; ++k)
        sequence.push_back(4.0 + 0.7 * std::cos(2 * pi * 0.05 * k + 0.3));
    const std::complex<double> tone = sequence_tone(sequence, 0.05);
    near(std::abs(tone), 0.7, 1e-9, "sequence tone amplitude");
    near(std::arg(tone), 0.3, 1e-9, "sequence tone phase");
    throws([] { sequence_tone({1, 2, 3}, 0.05); }, "a sequence shorter than a period fails");
    throws([&] { sequence_tone(sequence, 0.6); }, "a tone above half the rate fails");

    // 1 mV at 50 MHz and 3 mV at 100 MHz on 0.55 V, uneven samples over just
    // beyond 200 ns, so both tones hold whole periods in either window
    std::vector<double> time;
    std::vector<double> value;
    for (double t = 0; t <= 200.02e-9; t += (time.size() % 2 ? 7e-12 : 13e-12)) {
        time.push_back(t);
        value.push_back(0.55 + 1e-3 * std::sin(2 * pi * 50e6 * t + 1.0) +
                        3e-3 * std::sin(2 * pi * 100e6 * t));
    }
    near(tone_amplitude(time, value, 50e6), 1e-3, 2e-7, "1 mV ripple at 50 MHz");
    near(tone_amplitude(time, value, 100e6), 3e-3, 2e-7, "3 mV at 100 MHz");
    throws([&] { tone_amplitude({0, 1e-9}, {0, 1}, 50e6); }, "a waveform under one period fails");
    throws([&] { tone_amplitude({0, 1e-9, 0.5e-9}, {0, 1, 1}, 1e9); }, "falling time fails");

    near(spur_dbc(3e-3, 180e6, 50e6), 20 * std::log10(180e6 * 3e-3 / 100e6), 1e-12,
         "3 mV at 180 MHz/V");
    near(spur_dbc(3e-3, 180e6, 50e6), -45.35, 0.01, "3 mV gives -45.35 dBc");
    throws([] { spur_dbc(0.0, 180e6, 50e6); }, "zero ripple fails");
}

void test_jitter()
{
    NoiseLists noise;
    noise.offset_hz = {1e3, 1e6, 1e8};
    noise.ring_dbc_hz = {-100, -100, -100};
    noise.v2i_dbc_hz = {-110, -110, -110};
    noise.pump_a2_hz = {1e-22, 1e-22, 1e-22};
    const double f0 = 900e6;
    const double band = 25e6 - 10e3;

    // loop open: only the VCO, unshaped
    JitterEstimate open = estimate_jitter(noise, [](double) { return 0.0; }, f0, 32.4e-6, 300e-12, 20e-9);
    near(open.ring_s, std::sqrt(2e-10 * band) / (2 * pi * f0), 1e-16, "flat -100 dBc/Hz ring");
    near(open.v2i_s, std::sqrt(2e-11 * band) / (2 * pi * f0), 1e-16, "flat -110 dBc/Hz V-to-I");
    near(open.pump_s, 0.0, 1e-18, "no pump noise through H = 0");

    // H = 1: only the pump, gated to td each cycle
    JitterEstimate closed = estimate_jitter(noise, [](double) { return 1.0; }, f0, 32.4e-6, 300e-12, 20e-9);
    const double pump = std::sqrt(1e-22 * 300e-12 * 20e-9 / (32.4e-6 * 32.4e-6) * band);
    near(closed.pump_s, pump, 1e-3 * pump, "gated pump noise referred to the input");
    near(closed.ring_s, 0.0, 1e-18, "no VCO noise through 1 - H = 0");
    near(open.total_s, std::hypot(open.ring_s, open.v2i_s), 1e-18, "total adds in power");

    // lists that end exactly on the band edges
    NoiseLists exact = noise;
    exact.offset_hz = {10e3, 1e6, 25e6};
    near(estimate_jitter(exact, [](double) { return 0.0; }, f0, 32.4e-6, 300e-12, 20e-9).ring_s,
         open.ring_s, 1e-16, "lists from 10 kHz to exactly 25 MHz");

    NoiseLists short_list = noise;
    short_list.offset_hz = {1e5, 1e6, 1e8};
    throws([&] { estimate_jitter(short_list, [](double) { return 0.0; }, f0, 32e-6, 3e-10, 2e-8); },
           "a list short of 10 kHz fails");
    throws([&] { estimate_jitter(NoiseLists(), [](double) { return 0.0; }, f0, 32e-6, 3e-10, 2e-8); },
           "no lists fail");
}

void test_worst()
{
    check(largest({1.0, 3.0}).value == 3.0 && largest({1.0, 3.0}).index == 1, "largest, rising");
    check(largest({3.0, 1.0}).value == 3.0 && largest({3.0, 1.0}).index == 0, "largest, falling");
    check(smallest({1.0, 3.0}).value == 1.0 && smallest({3.0, 1.0}).index == 1,
          "smallest in both orders");
    throws([] { largest({}); }, "largest of nothing fails");
    throws([] { smallest({1.0, std::nan("")}); }, "NaN in a worst fails");
}

void test_gear_step_scale()
{
    const Params params = nominal();
    const double m9 = phase_per_volt(params, 9);
    const double m6 = phase_per_volt(params, 6);
    check(m9 > 0, "a VCTRL step moves the phase");
    // Kvco / f0 is larger at 600 MHz, by 1.5 at the same Kvco
    near(m6 / m9, 1.5, 0.05, "the same step moves 600 MHz 1.5 times as far");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];

    const std::vector<std::function<void()>> tests = {
        test_params,         test_partial_params, test_tuning,     test_transfer,    test_held_lock, test_offset, test_gain_fit,
        test_charge_both,    test_aux_offset, test_vco_scale,  test_frequency_step, test_modulation,
        test_acquisition,    test_phase_errors, test_lock_time, test_tones,
        test_jitter,         test_worst,      test_gear_step_scale};
    return run_tests(tests);
}
