// Known-answer tests of the model bench measurements and the noise estimate

#include "characterise.hpp"
#include "netlist.hpp"
#include "noise.hpp"
#include "checks.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace habsp;

namespace {

const std::string cases = "tests/cases/characterise";
const double pi = 3.14159265358979323846;

void throws(const std::function<void()>& action, const std::string& name)
{
    bool thrown = false;
    try {
        action();
    } catch (const std::exception&) {
        thrown = true;
    }
    check(thrown, name);
}

std::vector<double> span(double from, double to, double step)
{
    std::vector<double> x;
    for (double t = from; t <= to + 1e-3 * step; t += step)
        x.push_back(t);
    return x;
}

// Tables and crossings

void test_tables()
{
    const Table table = read_table(cases + "/noise_good.txt", "frequency");
    check(table.x.size() == 3, "noise table rows");
    near(table.column("onoise_spectrum")[1], 2e-11, 1e-20, "noise table value");
    throws([] { read_table(cases + "/noise_garbled.txt", "frequency"); }, "garbled table fails");
    throws([] { read_table(cases + "/noise_empty.txt", "frequency"); }, "empty table fails");
    throws([] { read_table(cases + "/noise_falling.txt", "frequency"); }, "falling scale fails");
    throws([] { read_table(cases + "/noise_good.txt", "time"); }, "wrong scale fails");
    throws([] { read_table(cases + "/does_not_exist.txt", "time"); }, "missing table fails");
    throws([&] { table.column("inoise_spectrum"); }, "missing column fails");

    const std::vector<double> offsets = {1e4, 1e5, 1e6};
    const std::vector<double> density = spectrum_at(table, offsets);
    near(density[1], 4e-22, 1e-30, "spectrum squared");
    throws([&] { spectrum_at(table, {1e4, 1e5, 2e6}); }, "spectrum at other offsets fails");
    throws([&] { spectrum_at(table, {1e4, 1e5}); }, "spectrum of another length fails");

    const std::vector<double> t = {0, 1, 2, 3, 4};
    const std::vector<double> v = {0, 1, 0, 1, 0};
    const std::vector<double> up = crossings(t, v, 0.5, true);
    const std::vector<double> down = crossings(t, v, 0.5, false);
    check(up.size() == 2 && down.size() == 2, "crossing counts");
    near(up[0], 0.5, 1e-12, "first rising crossing");
    near(down[0], 1.5, 1e-12, "first falling crossing");
    near(sample(t, v, 2.25), 0.25, 1e-12, "interpolated sample");
    throws([&] { sample(t, v, 5.0); }, "sample outside fails");

    near(sample({0, 1}, {0, 10}, 0.3), 3.0, 1e-12, "two-point sample");
    check(decade_sweep(standard_offsets()).rfind("dec 2 10000 3162", 0) == 0, "standard sweep");
    throws([] { decade_sweep({1e4, 3e4, 1e5}); }, "unequal offset steps fail");
}

void test_measures()
{
    const auto values = parse_measures(read_text(cases + "/pump.log"), "pump.log");
    near(values.at("main_up_m9"), 3.2e-5, 1e-12, "measure read");
    near(values.at("main_dn_m9"), -3.1e-5, 1e-12, "negative measure read");
    throws([] { parse_measures("measure a = 1\nmeasure a = 2\n", "log"); }, "repeated measure fails");
    throws([] { parse_measures("measure a = 1x\n", "log"); }, "garbled measure fails");
}

// Band table, target and secant

BandTable linear_table()
{
    // band b runs at 500 + 60 b MHz at 0.3 V with 200 MHz/V, and stops at 0.1 V
    BandTable table;
    table.vctrl = {0.1, 0.3, 0.55, 0.8, 1.1};
    for (int b = 0; b < 16; ++b) {
        std::vector<double> f;
        for (double v : table.vctrl)
            f.push_back(v < 0.2 ? 0.0 : (500e6 + 60e6 * b + 200e6 * (v - 0.3)));
        table.hz.push_back(f);
    }
    return table;
}

void test_bands()
{
    const BandTable table = linear_table();
    // 710 MHz: band 3 needs 0.45 V, band 2 needs 0.75 V, band 4 would need 0.15 V (stopped)
    const TargetPoint point = target_point(table, 710e6, 0.55);
    check(point.band == 3, "target band nearest the centre");
    near(point.vctrl, 0.45, 1e-9, "target VCTRL");
    // 770 MHz: band 4 needs 0.45 V, band 3 needs 0.75 V
    near(target_point(table, 770e6, 0.55).band, 4, 0, "target band one step up");
    near(point.slope, 200e6, 1.0, "target slope");
    near(band_gain(table, 5, 0.3, 0.8), 200e6, 1.0, "band gain");
    near(secant_step(0.4, 690e6, 200e6, 700e6), 0.45, 1e-12, "secant step up");
    near(secant_step(0.4, 710e6, 200e6, 700e6), 0.35, 1e-12, "secant step down");
    throws([] { secant_step(0.4, 0.0, 200e6, 700e6); }, "secant from a stopped ring fails");
    throws([&] { target_point(table, 5e9, 0.55); }, "unreachable target fails");

    BandTable short_band = table;
    short_band.hz[3].pop_back();
    throws([&] { short_band.check(); }, "band of the wrong length fails");
    BandTable fifteen = table;
    fifteen.hz.pop_back();
    throws([&] { fifteen.check(); }, "fifteen bands fail");
    BandTable falling = table;
    falling.vctrl = {0.1, 0.3, 0.3, 0.8, 1.1};
    throws([&] { falling.check(); }, "repeated control voltage fails");
}

// Capacitance, equaliser, pulses and divider timing

void test_passives()
{
    // 0.25 pF takes 5 fC as a 20 mV step at 1 ns, on a node that leaks 0.1 mV/ns
    const std::vector<double> t = span(0, 2e-9, 1e-11);
    StepWindows windows;
    windows.before_from = 0.2e-9;
    windows.before_to = 0.9e-9;
    windows.after_from = 1.1e-9;
    windows.after_to = 1.8e-9;
    windows.at = 1e-9;
    std::vector<double> v, down, flat;
    for (double x : t) {
        v.push_back(0.55 - 1e5 * x + (x > 1e-9 ? 0.02 : 0.0));
        down.push_back(0.55 - (x > 1e-9 ? 0.02 : 0.0));
        flat.push_back(0.55 - 1e5 * x);
    }
    near(step_capacitance(t, v, windows, 5e-15), 0.25e-12, 1e-16, "step capacitance");
    throws([&] { step_capacitance(t, down, windows, 5e-15); }, "step against the charge fails");
    throws([&] { step_capacitance(t, flat, windows, 5e-15); }, "no step fails");
    StepWindows outside = windows;
    outside.after_from = 3e-9;
    outside.after_to = 4e-9;
    throws([&] { step_capacitance(t, v, outside, 5e-15); }, "window outside the run fails");

    // 13 pF halves 40 mV apart through 150 kOhm close at 40 mV / (150 kOhm x 13 pF)
    const double r = 150e3, c = 13e-12;
    const std::vector<double> time = span(0, 30e-9, 1e-10);
    std::vector<double> a, b;
    for (double x : time) {
        const double difference = 0.04 * std::exp(-x * 2.0 / (r * c));
        a.push_back(0.55 + 0.5 * difference);
        b.push_back(0.55 - 0.5 * difference);
    }
    near(equaliser_resistance(time, a, b, c, c, 0, 30e-9), r, 0.01 * r, "equaliser resistance");
    near(equaliser_resistance(time, b, a, c, c, 0, 30e-9), r, 0.01 * r,
         "equaliser resistance with the halves swapped");
    throws([&] { equaliser_resistance(time, a, a, c, c, 0, 30e-9); }, "equal halves fail");
    std::vector<double> apart_a, apart_b;
    for (double x : time) {
        apart_a.push_back(0.57 + 1e3 * x);
        apart_b.push_back(0.53 - 1e3 * x);
    }
    throws([&] { equaliser_resistance(time, apart_a, apart_b, c, c, 0, 30e-9); },
           "halves moving apart fail");

    // pulses of 300 ps and 350 ps, the first before the window
    const std::vector<double> pt = span(0, 30e-9, 1e-12);
    std::vector<double> pv;
    for (double x : pt) {
        const bool high = (x > 1e-9 && x < 1.2e-9) || (x > 10e-9 && x < 10.3e-9) ||
                          (x > 20e-9 && x < 20.35e-9);
        pv.push_back(high ? 1.2 : 0.0);
    }
    const std::vector<double> widths = pulse_widths(pt, pv, 0.6, 5e-9);
    check(widths.size() == 2, "pulse count after the window start");
    near(widths.at(0), 300e-12, 2e-12, "first pulse width");
    near(widths.at(1), 350e-12, 2e-12, "second pulse width");

    // CK period 1 ns, release at 5.5 ns, first active edge at 6 ns, DIV rises 14 and 12 periods on
    const double period = 1e-9;
    std::vector<double> ck;
    for (int k = 0; k < 60; ++k)
        ck.push_back(k * period);
    const std::vector<double> rises = {20e-9, 32e-9, 44e-9};
    const std::vector<double> shares = {8e-9, 30e-9, 42e-9};
    const DividerTiming timing = divider_timing(ck, 5.5e-9, rises, shares, period);
    near(timing.first_rise_periods, 14.0, 1e-9, "first rise in periods");
    near(timing.guard_periods, 2.0, 1e-9, "SHARE guard in periods");
    check(timing.div_periods.size() == 2, "DIV periods after the first");
    near(timing.div_periods.at(0), 12.0, 1e-9, "DIV period");
    throws([&] { divider_timing(ck, 5.5e-9, {20e-9}, shares, period); }, "one DIV edge fails");

    DividerTiming wide, narrow;
    wide.guard_periods = 2.1;
    narrow.guard_periods = 1.9;
    near(least_guard({{6, wide}, {9, narrow}}), 1.9, 1e-12, "least guard, smaller last");
    near(least_guard({{6, narrow}, {9, wide}}), 1.9, 1e-12, "least guard, smaller first");
    throws([] { least_guard({}); }, "no guard fails");
    throws([&] { divider_timing(ck, 80e-9, rises, shares, period); }, "no edge after release fails");
    throws([&] { divider_timing(ck, 5.5e-9, rises, {8e-9}, period); }, "no SHARE fall fails");
}

// Kicks and the impulse sensitivity function

// Crossings of an oscillator of period T whose phase steps by h(x) q at each kick
void oscillator_with_kicks(const std::vector<Kick>& kicks, double period, double charge,
                           const std::function<double(double, int)>& h, double stop,
                           std::vector<double>& rising, std::vector<double>& falling)
{
    rising.clear();
    falling.clear();
    double shift = 0;  // seconds the edges have moved earlier
    size_t next = 0;
    for (int k = 0;; ++k) {
        const double nominal = 0.13e-9 + 0.5 * period * k;
        while (next < kicks.size() && kicks[next].time < nominal - shift) {
            double phase = std::fmod(kicks[next].time + shift - 0.13e-9, period) / period;
            if (phase < 0)
                phase += 1;
            const double step = h(phase, kicks[next].node) * kicks[next].sign * charge;
            shift += step / (2 * pi) * period;
            ++next;
        }
        const double t = nominal - shift;
        if (t > stop)
            break;
        (k % 2 == 0 ? rising : falling).push_back(t);
    }
}

void test_isf()
{
    KickPlan plan;
    plan.period = 1.4e-9;
    plan.start = 20e-9;
    plan.phases = 20;
    plan.charge = 2e-15;
    const std::vector<Kick> kicks = kick_schedule(plan);
    check(kicks.size() == 80, "kick count: 20 phases, two nodes, two signs");
    KickPlan defaults;
    defaults.period = plan.period;
    check(kick_schedule(defaults).size() == 40, "default plan: 40 kicks in one run");
    check(kicks[0].sign == 1 && kicks[1].sign == -1 && kicks[2].node == 1, "kick order");
    near(kicks[4].time - kicks[0].time, 4 * 3 * plan.period + plan.period / 20, 1e-18,
         "kick spacing moves one phase step");

    // output node: 2e12 sin(2 pi x) + 3e11 rad/C; tail: -1e12 cos(4 pi x) rad/C
    auto h = [](double x, int node) {
        return node == 0 ? 2e12 * std::sin(2 * pi * x) + 3e11 : -1e12 * std::cos(4 * pi * x);
    };
    std::vector<double> rising, falling;
    oscillator_with_kicks(kicks, plan.period, plan.charge, h, kick_run_stop(plan), rising, falling);
    const KickResponse response = kick_responses(rising, falling, kicks, 1.5 * plan.period);
    near(response.period, plan.period, 1e-15, "period before the kicks");
    near(response.shift[0], h(response.phase[0], 0) * plan.charge, 1e-6, "first kick shift");
    near(response.shift[1], -h(response.phase[1], 0) * plan.charge, 1e-6, "negative kick shift");

    const Isf output = node_isf(response, kicks, 0, plan.charge);
    const Isf tail = node_isf(response, kicks, 1, plan.charge);
    check(output.phase.size() == 20 && tail.phase.size() == 20, "ISF points");
    double worst = 0, mean = 0;
    for (size_t k = 0; k < output.phase.size(); ++k) {
        worst = std::max(worst, std::fabs(output.rad_per_coulomb[k] - h(output.phase[k], 0)));
        mean += output.rad_per_coulomb[k] / output.phase.size();
    }
    check(worst < 0.02e12, "output ISF matches at every phase");
    near(mean, 3e11, 0.02e12, "output ISF dc value");
    near(tail.rad_per_coulomb[0], h(tail.phase[0], 1), 0.02e12, "tail ISF");

    // A slow drift of the period moves each window by 0.4 mrad, which alone would read
    // as 0.2e12 rad/C, but it is common to both kicks of a pair and cancels.
    std::vector<double> drifting_rising, drifting_falling;
    for (double t : rising)
        drifting_rising.push_back(t + 2e-5 * (t - 20e-9) * (t > 20e-9));
    for (double t : falling)
        drifting_falling.push_back(t + 2e-5 * (t - 20e-9) * (t > 20e-9));
    const Isf drifting = node_isf(kick_responses(drifting_rising, drifting_falling, kicks,
                                                 1.5 * plan.period),
                                  kicks, 0, plan.charge);
    near(drifting.rad_per_coulomb[5], h(drifting.phase[5], 0), 0.05e12, "drift cancels in pairs");

    Isf coarse;
    coarse.phase = {0.1, 0.5, 0.9};
    coarse.rad_per_coulomb = {1.0, 3.0, -1.0};
    near(isf_at(coarse, 0.3), 2.0, 1e-12, "ISF between points");
    near(isf_at(coarse, 0.95), -0.5, 1e-12, "ISF across the wrap, after the last point");
    near(isf_at(coarse, 0.05), 0.5, 1e-12, "ISF across the wrap, before the first point");
    throws([] { isf_at(Isf{{0.5}, {1.0}}, 0.2); }, "one-point ISF fails");
    near(largest_phase_gap({0.1, 0.5, 0.9}), 0.4, 1e-12, "largest phase gap");
    near(largest_phase_gap({0.3, 0.4, 0.5}), 0.8, 1e-12, "largest phase gap across the wrap");
    near(largest_phase_gap({0.5, 0.4, 0.3}), 0.8, 1e-12, "largest phase gap, phases in any order");
    near(largest_phase_gap(output.phase), 0.05, 0.01, "kicks of a known period spread evenly");

    // a start-up that crosses zero several times in a few picoseconds is left out
    std::vector<double> startup_rising = {1e-12, 3e-12};
    std::vector<double> startup_falling = {2e-12, 4e-12};
    startup_rising.insert(startup_rising.end(), rising.begin(), rising.end());
    startup_falling.insert(startup_falling.end(), falling.begin(), falling.end());
    const KickResponse started =
        kick_responses(startup_rising, startup_falling, kicks, 1.5 * plan.period);
    near(started.shift[0], response.shift[0], 1e-12, "start-up crossings left out");

    throws([&] { kick_responses({}, {}, kicks, 1.5 * plan.period); }, "no crossings fail");
    std::vector<Kick> unordered = kicks;
    std::swap(unordered[3], unordered[4]);
    throws([&] { kick_responses(rising, falling, unordered, 1.5 * plan.period); },
           "unordered kicks fail");
    std::vector<Kick> unpaired = kicks;
    unpaired[1].sign = 1;
    throws([&] { node_isf(response, unpaired, 0, plan.charge); }, "unpaired kick fails");
    KickPlan wide = plan;
    wide.width = 0.5 * plan.period;
    throws([&] { kick_schedule(wide); }, "kick wider than a tenth of a period fails");

    // the deck gives each kicked node its own source with one triangle per kick
    DeckFiles files{"header.spice", "netlist.spice", "", ""};
    KickDeck setup;
    setup.band = 5;
    setup.vctrl = 0.6;
    setup.plan = plan;
    setup.kicked = {"xring.p1", "xring.xs1.tail"};
    setup.saved = {"xring.p1", "xring.n1"};
    const std::string deck = kick_deck(files, setup, 1.2, "kick.txt");
    check(deck.find("ikick0 0 xring.p1 pwl(") != std::string::npos, "kick source on the output");
    check(deck.find("ikick1 0 xring.xs1.tail pwl(") != std::string::npos, "kick source on the tail");
    check(deck.find("vband0 band0 0 dc 1.2") != std::string::npos &&
              deck.find("vband1 band1 0 dc 0") != std::string::npos &&
              deck.find("vband2 band2 0 dc 1.2") != std::string::npos,
          "band 5 code");
    KickDeck one_node = setup;
    one_node.kicked.pop_back();
    throws([&] { kick_deck(files, one_node, 1.2, "kick.txt"); }, "kick node missing fails");
    KickDeck early = setup;
    early.plan.start = 8e-9;
    throws([&] { kick_deck(files, early, 1.2, "kick.txt"); }, "kicks before the ring settles fail");

    LinePlan lines;
    lines.period = plan.period;
    lines.lines = 1;
    const std::string line_text = line_deck(files, 5, 0.6, {"vbn"}, lines, 1.2, "line_");
    check(line_text.find("iline0 0 vbn dc 0\n") != std::string::npos, "line current source");
    check(line_text.find("alter iline0 dc = 3e-06\n") != std::string::npos &&
              line_text.find("alter iline0 dc = -3e-06\n") != std::string::npos,
          "line current both ways");
    {
        // one run for each planned run, each from its own operating point
        size_t runs = 0;
        for (size_t at = line_text.find("\ntran "); at != std::string::npos;
             at = line_text.find("\ntran ", at + 1))
            ++runs;
        check(runs == 3, "line deck: a run without current and one each way");
        check(line_text.find("wrdata line_2.txt v(clkout)") != std::string::npos,
              "line deck names each run's wave");
    }
    throws([&] { line_deck(files, 5, 0.6, {"vbn", "vbb"}, lines, 1.2, "line_"); },
           "more lines than the plan fails");

    NoiseDeck noise;
    noise.held = {"xring.p1", "vbn"};
    noise.levels = {{0.8, 0.5}, {0.7, 0.5}};
    noise.sensed = {"xring.p1"};
    noise.lines = {"vbn"};
    noise.offsets = standard_offsets();
    noise.carrier = 7e8;
    const std::string noise_text = noise_deck(files, noise, 1.2, "n_");
    check(noise_text.find("alter vhold0 dc = 0.7") != std::string::npos, "second bias point");
    check(noise_text.find("lin 1 700000000 700000000") != std::string::npos, "noise at the carrier");
    NoiseDeck unheld = noise;
    unheld.sensed = {"xring.n1"};
    throws([&] { noise_deck(files, unheld, 1.2, "n_"); }, "sensing an unheld node fails");
    NoiseDeck short_level = noise;
    short_level.levels[1].pop_back();
    throws([&] { noise_deck(files, short_level, 1.2, "n_"); }, "bias point without every level fails");

    // the pump deck takes its noise only when it is given offsets
    auto count = [](const std::string& text, const std::string& line) {
        int found = 0;
        for (size_t at = text.find("\n" + line); at != std::string::npos;
             at = text.find("\n" + line, at + 1))
            ++found;
        return found;
    };
    const std::string pump_noise = pump_deck(files, 1.2, 0.55, {}, {}, standard_offsets(), "pn_m");
    const std::string pump_quiet = pump_deck(files, 1.2, 0.55, {}, {}, {}, "pn_m");
    check(count(pump_noise, "noise ") == 4 && count(pump_noise, "op\n") == 8,
          "pump deck with offsets: noise at each M beside its operating points");
    check(count(pump_quiet, "noise ") == 0 && count(pump_quiet, "op\n") == 8,
          "pump deck without offsets: the operating points alone");
}

// Phase noise combination

void test_phase_noise()
{
    // 1e12 rad/C and 1e-22 A2/Hz give 1e2 rad2/s2/Hz, L(1 MHz) = 10 log(100 / (2 (2 pi 1e6)^2))
    const double expected = 10 * std::log10(100.0 / (2 * std::pow(2 * pi * 1e6, 2)));
    near(ssb_dbc_hz(100.0, 1e6), expected, 1e-9, "ssb from phase-rate density");
    near(expected, -118.97, 0.01, "ssb reference value");
    throws([] { ssb_dbc_hz(0.0, 1e6); }, "zero density fails");

    const std::vector<double> offsets = {1e5, 1e6};
    NodeNoise white;
    white.copies = 1;
    white.phase = {0.0, 0.25, 0.5, 0.75};
    white.isf = {1e12, 1e12, -1e12, -1e12};
    white.white = std::vector<double>(4, 1e-22);
    white.at = std::vector<std::vector<double>>(4, {1e-22, 1e-22});
    const std::vector<double> l = ring_phase_noise({white}, offsets);
    near(l[1], expected, 1e-6, "white noise through the ISF's mean square");
    near(l[0] - l[1], 20.0, 1e-6, "white noise falls 20 dB a decade");

    // six copies add 7.8 dB
    NodeNoise six = white;
    six.copies = 6;
    near(ring_phase_noise({six}, offsets)[1] - expected, 10 * std::log10(6.0), 1e-6, "copies add");

    // flicker reaches the phase only through the ISF's dc value: a zero-mean ISF adds nothing
    NodeNoise flicker = white;
    flicker.at = std::vector<std::vector<double>>(4, {1e-20, 1e-21});
    near(ring_phase_noise({flicker}, offsets)[1], expected, 1e-6, "flicker cancels with zero dc ISF");

    // dc value 0.5e12 with 9e-22 A2/Hz of flicker above white adds 0.25e24 x 9e-22 = 225
    NodeNoise offset = flicker;
    offset.isf = {1.5e12, 1.5e12, -0.5e12, -0.5e12};
    offset.at = std::vector<std::vector<double>>(4, {1e-20, 10e-22});
    const double mean_square = (2 * 2.25e24 + 2 * 0.25e24) / 4 * 1e-22;
    const double with_flicker = ssb_dbc_hz(mean_square + 0.25e24 * 9e-22, 1e6);
    near(ring_phase_noise({offset}, offsets)[1], with_flicker, 1e-6, "flicker through the dc ISF");

    // the same dc value with the opposite sign gives the same noise
    NodeNoise negative = offset;
    for (double& value : negative.isf)
        value = -value;
    near(ring_phase_noise({negative}, offsets)[1], with_flicker, 1e-6, "sign of the dc ISF");

    // uneven bias points are weighted by the part of the cycle each one stands for
    NodeNoise uneven = offset;
    uneven.phase = {0.0, 0.1, 0.5, 0.6};
    uneven.isf = {1.5e12, 1.5e12, -0.5e12, -0.5e12};
    near(ring_phase_noise({uneven}, offsets)[1], with_flicker, 1e-6, "uneven points, same halves");
    const std::vector<double> weights = cycle_weights({0.0, 0.1, 0.5, 0.6});
    near(weights[0], 0.25, 1e-12, "weight of a point after a long gap");
    near(weights[1], 0.25, 1e-12, "weight of a point before a long gap");
    near(weights[0] + weights[1] + weights[2] + weights[3], 1.0, 1e-12, "weights sum to one");
    throws([] { cycle_weights({0.5, 0.2}); }, "falling phases fail");
    throws([] { cycle_weights({0.2, 1.2}); }, "phase beyond the cycle fails");

    NodeNoise short_rows = white;
    short_rows.at[2] = {1e-22};
    throws([&] { ring_phase_noise({short_rows}, offsets); }, "row of the wrong length fails");
    NodeNoise missing = white;
    missing.white.pop_back();
    throws([&] { ring_phase_noise({missing}, offsets); }, "missing bias point fails");
    NodeNoise negative_density = white;
    negative_density.at[0][0] = -1e-22;
    throws([&] { ring_phase_noise({negative_density}, offsets); }, "negative density fails");

    // 2 uA moves 600 MHz by +-6 MHz, 0.1 uA by +-0.3 MHz: 2 pi x 3 MHz/uA
    const double slope = 2 * pi * 3e12;
    const LineStep large{2e-6, 606e6, 594e6, 600e6};
    const LineStep small{0.1e-6, 600.3e6, 599.7e6, 600e6};
    bool flagged = true;
    near(line_sensitivity({large, small}, flagged), slope, 1e-6 * slope,
         "line sensitivity from the larger current");
    check(!flagged, "even steps are not flagged");
    near(line_sensitivity({small, large}, flagged), slope, 1e-6 * slope,
         "line sensitivity, currents in the other order");
    near(line_sensitivity({{2e-6, 0.0, 594e6, 600e6}, small}, flagged), slope, 1e-6 * slope,
         "stopped ring falls back to the smaller current");
    near(line_sensitivity({{2e-6, 660e6, 540e6, 600e6}, small}, flagged), slope, 1e-6 * slope,
         "large step falls back to the smaller current");
    near(line_sensitivity({{2e-6, 612e6, 597e6, 600e6}, small}, flagged), slope, 1e-6 * slope,
         "uneven step falls back to an even one");
    check(!flagged, "an even step found is not flagged");
    near(line_sensitivity({{2e-6, 612e6, 597e6, 600e6}}, flagged), 2 * pi * 3.75e12, 1e3,
         "uneven step alone gives the mean slope");
    check(flagged, "uneven step alone is flagged");
    near(line_sensitivity({{2e-6, 594e6, 606e6, 600e6}}, flagged), -slope, 1e-6 * slope,
         "a line that slows the ring gives a negative sensitivity");
    throws([&] { line_sensitivity({{2e-6, 0.0, 0.0, 600e6}}, flagged); }, "no usable current fails");
    throws([&] { line_sensitivity({{2e-6, 606e6, 594e6, 0.0}}, flagged); }, "no reference fails");
    throws([&] { line_sensitivity({}, flagged); }, "no steps fail");

    // Runs of a 1 GHz ring whose line moves it by 3 MHz/uA once settled. Each run leaves
    // its operating point with a start-up transient that depends on the current and dies
    // with a slow pole, as a line's own pole does.
    auto line_edges = [](double current, double settled_slope, double tau, double stop) {
        std::vector<double> edges;
        for (double t = 0; t < stop;) {
            edges.push_back(t);
            const double f = 1e9 + settled_slope * current * (1.0 - std::exp(-t / tau));
            t += 1.0 / f;
        }
        return edges;
    };
    LinePlan settle;
    settle.period = 1e-9;
    settle.lines = 2;
    check(line_runs(settle).size() == 5, "line runs: none, then each line up and down");
    check(line_runs(settle)[0].line == -1 && line_runs(settle)[1].sign == 1 &&
              line_runs(settle)[2].sign == -1 && line_runs(settle)[4].line == 1,
          "line run order");
    auto runs_of = [&](double tau) {
        // line 0 speeds the ring up, line 1 slows it down by half as much
        std::vector<std::vector<double>> edges;
        for (const LineRun& run : line_runs(settle)) {
            const double slope = run.line == 1 ? -1.5e12 : 3e12;
            const double current = run.line < 0 ? 0.0 : run.sign * settle.current;
            edges.push_back(line_edges(current, slope, tau, settle.stop));
        }
        return edges;
    };

    // a 5 ns pole has died by the windows: the settled 3 MHz/uA, not a part of it
    const auto fast = settled_line_sensitivities(settle, runs_of(5e-9));
    near(fast[0].rad_per_coulomb, 2 * pi * 3e12, 0.005 * 2 * pi * 3e12,
         "settled line sensitivity");
    near(fast[1].rad_per_coulomb, -2 * pi * 1.5e12, 0.005 * 2 * pi * 1.5e12,
         "settled sensitivity of a line that slows the ring");
    check(!fast[0].uneven && !fast[1].uneven, "settled lines move the ring evenly");

    // a 50 ns pole is still moving between the windows, which must fail rather than give
    // the part that has settled (about 80 % in the later window)
    throws([&] { settled_line_sensitivities(settle, runs_of(50e-9)); },
           "a line still settling in its windows fails");
    {
        const auto slow = line_steps(settle, runs_of(50e-9), settle.late_from, settle.stop);
        const bool part =
            (slow[0].plus - slow[0].minus) / (2 * settle.current) < 0.9 * 3e12;
        check(part, "the slow pole reads short of the settled slope in one window");
    }

    // a run that stopped, a run missing, and a plan whose windows are too short
    auto stopped = runs_of(5e-9);
    stopped[0] = {0.0, 1e-9};
    throws([&] { settled_line_sensitivities(settle, stopped); }, "a stopped ring fails");
    auto missing_run = runs_of(5e-9);
    missing_run.pop_back();
    throws([&] { settled_line_sensitivities(settle, missing_run); }, "a missing line run fails");
    LinePlan short_windows = settle;
    short_windows.stop = short_windows.late_from + 2e-9;
    throws([&] { line_runs(short_windows); }, "a window under three periods fails");

    std::vector<double> edges;
    for (double t = 0; t < 10e-9; t += 1e-9)
        edges.push_back(t);
    near(window_frequency(edges, 0, 5e-9), 1e9, 1e3, "window frequency");
    near(window_frequency(edges, 0, 1.5e-9), 0.0, 0, "too few edges read as stopped");

    LineNoise line;
    line.rad_per_coulomb = 1e12;
    line.density = {1e-22, 1e-22};
    near(line_phase_noise({line}, offsets)[1], expected, 1e-6, "bias line noise");
    LineNoise doubled = line;
    doubled.rad_per_coulomb = 2e12;
    near(line_phase_noise({doubled}, offsets)[1] - expected, 20 * std::log10(2.0), 1e-6,
         "bias line sensitivity enters squared");
    line.density.pop_back();
    throws([&] { line_phase_noise({line}, offsets); }, "line density of the wrong length fails");
}

// Ring nodes from a netlist

void test_ring_nodes()
{
    Library library;
    library.add_file(cases + "/ring.spice");
    const RingNodes nodes = ring_nodes(library, "xring");
    check(nodes.outputs.size() == 6 && nodes.tails.size() == 3, "ring node counts");
    check(nodes.reference_p == "xring.p1" && nodes.reference_n == "xring.n1", "reference outputs");
    check(nodes.kicked_tail == "xring.xs1.tail", "first stage tail");
    check(nodes.outputs.back() == "n", "last stage drives the ring ports");

    Library two;
    two.add_file(cases + "/ring_two_stages.spice");
    throws([&] { ring_nodes(two, "xring"); }, "two-stage ring fails");
    Library empty;
    throws([&] { ring_nodes(empty, "xring"); }, "missing ring fails");
}

// Parameter file and model output

ParamFile full_file(bool noise = true)
{
    ParamFile file;
    file.first_line = "Generated by habsp_model_bench at corner tt";
    file.corner = "tt";
    const std::vector<double> offsets = standard_offsets();
    for (const auto& key : required_keys(5, noise ? offsets.size() : 0)) {
        if (key.first == "vctrl_v")
            file.set(key.first, {0.1, 0.3, 0.55, 0.8, 1.1});
        else if (key.first == "noise_offset_hz")
            file.set(key.first, offsets);
        else if (key.first == "pump_skew_s")
            file.set(key.first, pump_skews());
        else
            file.set(key.first, std::vector<double>(key.second, 1.5));
    }
    return file;
}

void test_params()
{
    const std::string text = format_params(full_file());
    check(text.rfind("# Generated by habsp_model_bench at corner tt\ncorner = tt\nvdd_v = 1.5\n", 0) ==
              0,
          "first lines of the parameter file");
    check(text.find("\nvctrl_v = 0.1 0.3 0.55 0.8 1.1\n") != std::string::npos, "list written");
    check(text.find("\nband_15_hz = 1.5 1.5 1.5 1.5 1.5\n") != std::string::npos, "band written");
    check(text.find("\nband_for_target_m9 = 1.5\n") != std::string::npos, "last key written");

    ParamFile missing = full_file();
    missing.entries.erase(missing.entries.begin() + 10);
    throws([&] { format_params(missing); }, "missing key fails");
    ParamFile repeated = full_file();
    throws([&] { repeated.set("cp_a_f", 1e-12); }, "repeated key fails");
    ParamFile unknown = full_file();
    unknown.set("nokit_hz", 1.0);
    throws([&] { format_params(unknown); }, "unknown key fails");
    ParamFile wrong_length = full_file();
    for (ParamEntry& entry : wrong_length.entries)
        if (entry.key == "band_3_hz")
            entry.values.pop_back();
    throws([&] { format_params(wrong_length); }, "list of the wrong length fails");
    ParamFile not_finite = full_file();
    for (ParamEntry& entry : not_finite.entries)
        if (entry.key == "pfd_td_s")
            entry.values = {std::nan("")};
    throws([&] { format_params(not_finite); }, "non-finite value fails");
    ParamFile falling = full_file();
    for (ParamEntry& entry : falling.entries)
        if (entry.key == "vctrl_v")
            entry.values = {0.1, 0.55, 0.3, 0.8, 1.1};
    throws([&] { format_params(falling); }, "falling control voltages fail");
    ParamFile bad_corner = full_file();
    bad_corner.corner = "t t";
    throws([&] { format_params(bad_corner); }, "corner with a space fails");

    // the loop bench's file: no noise lists, everything else as in the full file
    const std::string quiet = format_params(full_file(false));
    check(quiet.find("noise") == std::string::npos && quiet.find("_pn_") == std::string::npos,
          "no noise lists without noise offsets");
    check(quiet.find("\nlockwin_periods = 1.5\nvctrl_for_target_v_m6 = 1.5\n") != std::string::npos,
          "targets follow the divider keys without noise lists");
    check(quiet.find("\nband_for_target_m9 = 1.5\n") != std::string::npos &&
              quiet.find("\nband_15_hz = 1.5 1.5 1.5 1.5 1.5\n") != std::string::npos,
          "band table and targets written without noise lists");
    size_t lines = 0;
    for (char c : text)
        lines += c == '\n';
    size_t quiet_lines = 0;
    for (char c : quiet)
        quiet_lines += c == '\n';
    check(lines == quiet_lines + 13, "the noise group is 13 lines");

    // the bands near one target: bands 13 to 15 and the target of M = 9 alone
    ParamFile near = full_file(false);
    std::vector<ParamEntry> kept;
    for (const ParamEntry& entry : near.entries) {
        const bool other_band = entry.key.rfind("band_", 0) == 0 &&
                                entry.key.rfind("band_for_target", 0) != 0 &&
                                entry.key != "band_13_hz" && entry.key != "band_14_hz" &&
                                entry.key != "band_15_hz";
        const bool other_target = (entry.key.find("for_target") != std::string::npos ||
                                   entry.key.rfind("pump_charge_c", 0) == 0) &&
                                  entry.key.find("_m9") == std::string::npos;
        if (!other_band && !other_target)
            kept.push_back(entry);
    }
    near.entries = kept;
    throws([&] { format_params(near); }, "a part of the band table without its list fails");
    near.set("bands_measured", {13, 14, 15});
    near.set("target_ratios", 9.0);
    const std::string part = format_params(near);
    check(part.find("\nvctrl_v = 0.1 0.3 0.55 0.8 1.1\nbands_measured = 13 14 15\ntarget_ratios = 9\n"
                    "band_13_hz = ") != std::string::npos,
          "partial file names its bands and ratios before the table");
    check(part.find("band_12_hz") == std::string::npos &&
              part.find("band_for_target_m8") == std::string::npos &&
              part.find("vctrl_for_target_v_m6") == std::string::npos &&
              part.find("\nband_for_target_m9 = 1.5\n") != std::string::npos,
          "partial file holds its bands and its target alone");
    ParamFile near_no_ratio = near;
    near_no_ratio.entries.erase(std::find_if(
        near_no_ratio.entries.begin(), near_no_ratio.entries.end(),
        [](const ParamEntry& entry) { return entry.key == "target_ratios"; }));
    throws([&] { format_params(near_no_ratio); }, "bands without divide ratios fail");

    ParamFile part_noise = full_file(false);
    part_noise.set("ring_pn_dbc_hz_m7", standard_offsets());
    throws([&] { format_params(part_noise); }, "a noise list without offsets fails");
    ParamFile offsets_only = full_file(false);
    offsets_only.set("noise_offset_hz", standard_offsets());
    throws([&] { format_params(offsets_only); }, "offsets without noise lists fail");
    ParamFile one_missing = full_file();
    for (size_t i = 0; i < one_missing.entries.size(); ++i)
        if (one_missing.entries[i].key == "v2i_pn_dbc_hz_m8")
            one_missing.entries.erase(one_missing.entries.begin() + static_cast<long>(i));
    throws([&] { format_params(one_missing); }, "one missing noise list fails");

    // drift against a committed file: 2 % on one pump current, then a steeper band 7
    const std::string base = format_params(full_file());
    const ParamDrift same = params_drift(base, base, "committed");
    ::near(same.pct, 0.0, 1e-12, "no drift between equal files");
    ParamFile pump = full_file();
    for (ParamEntry& entry : pump.entries)
        if (entry.key == "icp_dn_a_m7")
            entry.values = {1.53};
    const ParamDrift pumped = params_drift(format_params(pump), base, "committed");
    ::near(pumped.pct, 2.0, 1e-9, "pump current drift");
    check(pumped.key == "icp_dn_a_m7", "pump current drift names its key");
    ParamFile steep = full_file();
    for (ParamEntry& entry : steep.entries) {
        if (entry.key == "band_7_hz")
            entry.values = {1.0, 1.2, 1.5, 1.8, 2.1};
        if (entry.key.rfind("band_for_target", 0) == 0)
            entry.values = {7};
        if (entry.key.rfind("vctrl_for_target_v", 0) == 0)
            entry.values = {0.6};
    }
    ParamFile steeper = steep;
    for (ParamEntry& entry : steeper.entries)
        if (entry.key == "band_7_hz")
            entry.values = {1.0, 1.2, 1.5, 1.83, 2.1};
    const ParamDrift bent = params_drift(format_params(steeper), format_params(steep), "committed");
    // band 7 at 0.8 V rises 1.7 %, and the slope from 0.55 to 0.8 V by 10 %
    ::near(bent.pct, 10.0, 1e-6, "oscillator gain drift");
    check(bent.key == "kvco_m6", "oscillator gain drift names its key");
    // the join bench rests on the PFD's reset delay and the equaliser, so both count
    for (const char* key : {"pfd_td_s", "ci_equaliser_ohm"}) {
        ParamFile moved = full_file();
        for (ParamEntry& entry : moved.entries)
            if (entry.key == key)
                entry.values = {1.5 * 1.04};
        const ParamDrift shifted = params_drift(format_params(moved), base, "committed");
        ::near(shifted.pct, 4.0, 1e-9, std::string(key) + " drift");
        check(shifted.key == key, std::string(key) + " drift names its key");
    }
    std::string without = base;
    const size_t line = without.find("\ncp_b_f = ");
    without.erase(line, without.find('\n', line + 1) - line);
    throws([&] { params_drift(base, without, "committed"); }, "a committed file without a key fails");

    const auto figures = parse_figures(read_text(cases + "/model_good.out"), "model_good.out");
    check(figures.size() == 3, "model figures read");
    check(figures[0].first == "bw_min_mhz" && figures[0].second == "0.93", "model figure name");
    check(figures[2].second == "1.1 2.2", "model list figure");
    throws([] { parse_figures(read_text(cases + "/model_garbled.out"), "model_garbled.out"); },
           "garbled model output fails");
    throws([] { parse_figures("# nothing\n\n", "empty"); }, "model output without figures fails");
}

}  // namespace

int main()
{
    const std::vector<std::pair<std::string, std::function<void()>>> groups = {
        {"tables", test_tables},   {"measures", test_measures}, {"bands", test_bands},
        {"passives", test_passives}, {"isf", test_isf},         {"phase noise", test_phase_noise},
        {"ring nodes", test_ring_nodes}, {"params", test_params}};
    for (const auto& group : groups) {
        try {
            group.second();
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "FAIL " << group.first << ": " << error.what() << "\n";
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
