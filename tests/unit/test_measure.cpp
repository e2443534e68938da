// Known-answer tests of the loop bench measurements

#include "deck.hpp"
#include "figures.hpp"
#include "jobs.hpp"
#include "measure.hpp"
#include "netlist.hpp"
#include "ngspice.hpp"
#include "checks.hpp"

#include <atomic>
#include <cmath>
#include <functional>
#include <mutex>
#include <thread>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace habsp;

namespace {

std::string cases = "tests/cases/measure";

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

// Square wave sampled every step, edges at start + k * period
void clock(std::vector<double>& time, std::vector<double>& value, double start, double period,
           double step, double stop, double vdd)
{
    time.clear();
    value.clear();
    for (double t = 0; t <= stop; t += step) {
        double phase = std::fmod(t - start, period);
        if (phase < 0)
            phase += period;
        const double rise = 40e-12;
        double v = 0;
        if (t < start - 0.5 * rise)
            v = 0;
        else if (phase < 0.5 * rise)
            v = vdd * (0.5 + phase / rise);
        else if (phase > period - 0.5 * rise)
            v = vdd * (phase - period + 0.5 * rise) / rise;
        else if (phase < 0.5 * period - 0.5 * rise)
            v = vdd;
        else if (phase < 0.5 * period + 0.5 * rise)
            v = vdd * (1.0 - (phase - 0.5 * period + 0.5 * rise) / rise);
        time.push_back(t);
        value.push_back(v);
    }
}

void test_edges()
{
    // ramp through 0.6 V halfway between samples
    const std::vector<double> time = {0, 1e-9, 2e-9, 3e-9};
    const std::vector<double> ramp = {0, 0.2, 1.0, 1.2};
    std::vector<double> edges = rising_edges(time, ramp, 0.6);
    check(edges.size() == 1, "ramp gives one edge");
    near(edges.empty() ? 0 : edges[0], 1.5e-9, 1e-15, "ramp edge at 1.5 ns");

    // a quarter of the way through the interval
    edges = rising_edges(time, {0, 0.4, 1.2, 1.2}, 0.6);
    near(edges.empty() ? 0 : edges[0], 1.25e-9, 1e-15, "edge interpolated at 1.25 ns");

    // falling crossings are not rising edges
    edges = rising_edges(time, {1.2, 1.0, 0.2, 0}, 0.6);
    check(edges.empty(), "falling ramp gives no rising edge");

    edges = rising_edges({0, 1, 2, 3, 4}, {0, 1, 0, 1, 1}, 0.5);
    check(edges.size() == 2, "two rising edges in a pulse train");
    near(edges.size() == 2 ? edges[1] : 0, 2.5, 1e-12, "second edge at 2.5");

    throws([] { rising_edges({0, 1}, {0}, 0.5); }, "unequal lengths throw");
}

void test_phase()
{
    const double period = 20e-9;
    const double vdd = 1.2;
    std::vector<double> t_ref, v_ref, t_div, v_div;
    clock(t_ref, v_ref, 10e-9, period, 5e-12, 210e-9, vdd);

    // DIV lagging by 300 ps
    clock(t_div, v_div, 10.3e-9, period, 5e-12, 210e-9, vdd);
    std::vector<CyclePhase> cycles =
        phase_errors(rising_edges(t_ref, v_ref, 0.6), rising_edges(t_div, v_div, 0.6), period);
    check(cycles.size() == 10, "ten cycles when DIV lags");
    bool all = !cycles.empty();
    for (const CyclePhase& cycle : cycles)
        all = all && std::fabs(cycle.phase_ps - 300.0) < 0.5;
    check(all, "DIV lagging by 300 ps reads +300 ps");

    // DIV leading by 450 ps
    clock(t_div, v_div, 9.55e-9, period, 5e-12, 210e-9, vdd);
    cycles = phase_errors(rising_edges(t_ref, v_ref, 0.6), rising_edges(t_div, v_div, 0.6), period);
    all = !cycles.empty();
    for (const CyclePhase& cycle : cycles)
        all = all && std::fabs(cycle.phase_ps + 450.0) < 0.5;
    check(all, "DIV leading by 450 ps reads -450 ps");

    // cycles keep the REF edge index when DIV starts late
    const std::vector<double> ref_edges = {0, 20e-9, 40e-9, 60e-9};
    const std::vector<double> div_edges = {41e-9, 59.5e-9};
    cycles = phase_errors(ref_edges, div_edges, period);
    check(cycles.size() == 2, "REF edges without DIV are skipped");
    check(cycles.size() == 2 && cycles[0].cycle == 2 && cycles[1].cycle == 3,
          "cycle index follows REF");
    near(cycles.size() == 2 ? cycles[0].phase_ps : 0, 1000.0, 1e-6, "late DIV reads +1000 ps");
    near(cycles.size() == 2 ? cycles[1].phase_ps : 0, -500.0, 1e-6, "early DIV reads -500 ps");

    // a DIV edge half a period away belongs to no cycle
    cycles = phase_errors({0, 20e-9}, {10e-9}, period);
    check(cycles.empty(), "DIV half a period off is not paired");
}

void test_settled()
{
    // 500 ps halving each cycle, 20 cycles: cycles 6 to 19 lie within 10 ps of the final mean
    std::vector<double> decay;
    for (int k = 0; k < 20; ++k)
        decay.push_back(500.0 * std::pow(0.5, k));
    check(settled_cycles(decay) == 14, "decaying sequence settles at cycle 6");

    // the same decay from below
    for (double& value : decay)
        value = -value - 40.0;
    check(settled_cycles(decay) == 14, "decay from below settles at cycle 6");

    // only the unbroken run at the end counts
    std::vector<double> broken(30, 5.0);
    broken[25] = 20.0;
    check(settled_cycles(broken) == 4, "an outlier ends the settled run");

    // ringing of 12 ps never settles
    std::vector<double> ringing;
    for (int k = 0; k < 30; ++k)
        ringing.push_back(k % 2 ? 12.0 : -12.0);
    check(settled_cycles(ringing) == 0, "12 ps ringing is not settled");

    std::vector<double> quiet(25, -3.0);
    check(settled_cycles(quiet) == 25, "flat sequence is settled throughout");
    check(settled_cycles({}) == 0, "empty sequence has no settled cycle");
}

void test_mean_phase()
{
    const std::vector<double> negative = {400, 100, -29, -31, -30, -28, -32};
    near(mean_phase(negative, 5), -30.0, 1e-9, "mean of the last five is -30 ps");
    const std::vector<double> positive = {-400, 50, 25, 24, 26};
    near(mean_phase(positive, 3), 25.0, 1e-9, "mean of the last three is +25 ps");
    near(mean_phase({10, -10, 20, -20}, 4), 0.0, 1e-9, "symmetric errors cancel");
    throws([] { mean_phase({1, 2}, 0); }, "mean phase needs a cycle");
    throws([] { mean_phase({1, 2}, 3); }, "mean phase beyond the run throws");
}

SampledLoop nominal_loop()
{
    SampledLoop loop;
    loop.icp = 32.4e-6;
    loop.kvco = 180e6;
    loop.cp = 0.5e-12;
    loop.ci = 26e-12;
    loop.ref_period = 20e-9;
    loop.f0 = 900e6;
    return loop;
}

void test_join()
{
    // 1 mV on the integral node at 180 MHz/V runs DIV 4 ps early in the first cycle
    const SampledLoop loop = nominal_loop();
    near(join_excursion_ps(loop, 1e-3, 1), -4.0, 1e-6, "first cycle after a 1 mV step is -4 ps");

    // in the second the -4 ps pulse takes 0.259 mV off Cp and 4.9 uV off the integral node
    near(join_excursion_ps(loop, 1e-3, 2), -7.4718, 1e-3, "second cycle reads -7.47 ps");

    // the loop then turns the excursion round, and the sign follows the step
    const double peak = join_excursion_ps(loop, 1e-3);
    check(peak < -7.4718 && peak > -40.0, "the peak lies beyond the second cycle");
    near(join_excursion_ps(loop, -2e-3), -2.0 * peak, 1e-9, "a -2 mV step peaks at -2 times");

    SampledLoop dead = loop;
    dead.icp = 0;
    throws([&] { join_excursion_ps(dead, 1e-3); }, "no pump current refused");
    throws([&] { join_excursion_ps(loop, std::nan("")); }, "step that is not a number refused");

    // the b half 10.2 mV above the a half moves the joined VCTRL by 5.09 mV, either way round
    near(join_step(0.60, 0.62, 0.55, 0.56, 0.25e-12, 13e-12), 5.0943e-3, 1e-7,
         "join step is half the difference of the halves");
    near(join_step(0.62, 0.60, 0.56, 0.55, 0.25e-12, 13e-12), -5.0943e-3, 1e-7,
         "swapped halves step the other way");
    throws([] { join_step(0.6, 0.6, 0.6, 0.6, 0.25e-12, 0); }, "no integral capacitance refused");
}

void test_static_phase_spread()
{
    // offsets of -10, +20 and -40 ps at 32.4 uA
    const double nominal = 1e-16;
    const double icp = 32.4e-6;
    const std::vector<double> charges = {nominal + 3.24e-16, nominal - 6.48e-16, nominal + 1.296e-15};
    PhaseSpread spread = static_phase_spread(30.0, nominal, charges, icp);
    near(spread.offset_min_ps, -40.0, 1e-6, "smallest offset -40 ps");
    near(spread.offset_max_ps, 20.0, 1e-6, "largest offset +20 ps");
    near(spread.worst_ps, 50.0, 1e-6, "+30 ps loop phase and +20 ps reads 50 ps");

    const std::vector<double> reversed(charges.rbegin(), charges.rend());
    spread = static_phase_spread(30.0, nominal, reversed, icp);
    near(spread.offset_min_ps, -40.0, 1e-6, "smallest offset in reverse order");
    near(spread.offset_max_ps, 20.0, 1e-6, "largest offset in reverse order");
    near(spread.worst_ps, 50.0, 1e-6, "worst in reverse order");

    spread = static_phase_spread(-30.0, nominal, charges, icp);
    near(spread.worst_ps, 70.0, 1e-6, "-30 ps loop phase and -40 ps reads 70 ps");

    throws([&] { static_phase_spread(0, nominal, {}, icp); }, "no sample refused");
    throws([&] { static_phase_spread(0, nominal, {std::nan("")}, icp); }, "garbled sample refused");
    throws([&] { static_phase_spread(0, nominal, charges, 0); }, "no pump current refused");
}

void test_step_response_gap()
{
    const std::map<int, double> loop =
        parse_phase_csv("cycle,ref_ns,phase_ps,vctrl_v\n"
                        "4,80,10,0.5\n5,100,-490,0.5\n6,120,-300,0.5\n7,140,-100,0.5\n",
                        "loop");
    check(loop.size() == 4 && loop.at(5) == -490, "four cycles read");

    // the model 30 ps off throughout, then 50 ps further off in cycle 6
    const std::map<int, double> model = parse_phase_csv(
        "cycle,ref_time_ns,phase_ps,vctrl_v,fast_gear,lock\n"
        "4,80,40,0.5,1,0\n5,100,-460,0.5,1,0\n6,120,-220,0.5,1,0\n7,140,-70,0.5,1,0\n",
        "model");
    near(step_response_gap(model, loop, 5, 8, -500), 10.0, 1e-9, "50 ps of a 500 ps step is 10 %");
    near(step_response_gap(loop, model, 5, 8, -500), 10.0, 1e-9, "the same either way round");
    near(step_response_gap(model, loop, 5, 6, -500), 0.0, 1e-9, "a static offset is no gap");

    throws([&] { step_response_gap(model, loop, 4, 8, -500); }, "no cycle before the step");
    throws([&] { step_response_gap(model, loop, 5, 8, 0); }, "no step refused");
    throws([] { parse_phase_csv("cycle,phase\n1,2\n", "x"); }, "missing phase_ps column");
    throws([] { parse_phase_csv("cycle,phase_ps\n1,abc\n", "x"); }, "garbled phase");
    throws([] { parse_phase_csv("cycle,phase_ps\n1,2\n1,3\n", "x"); }, "cycle given twice");
    throws([] { parse_phase_csv("cycle,phase_ps\n1.5,2\n", "x"); }, "fractional cycle");
    throws([] { parse_phase_csv("cycle,phase_ps\n1,2,3\n", "x"); }, "extra field");
    throws([] { parse_phase_csv("cycle,phase_ps\n", "x"); }, "no cycles");
}

void test_named_value()
{
    const std::string log = "charge              =  1.47981e-13 from=  4.5e-08\n"
                            "charge_per_cycle = 4.932693e-14\n"
                            "gear_step_for_join_ps = 0.2721\n";
    near(named_value(log, "charge_per_cycle", "log"), 4.932693e-14, 1e-20, "charge per cycle read");
    near(named_value(log, "gear_step_for_join_ps", "log"), 0.2721, 1e-12, "gear step read");
    throws([&] { named_value(log, "charge_per", "log"); }, "a prefix of a name is not the name");
    throws([&] { named_value(log, "missing", "log"); }, "missing name refused");
    throws([] { named_value("a = 1x\n", "a", "log"); }, "garbled value refused");
    throws([] { named_value("a =\n", "a", "log"); }, "empty value refused");
    throws([] { named_value("a = 1\na = 2\n", "a", "log"); }, "name given twice refused");
}

// Window bounds of one offset deck line, or false when the line is not a window
bool offset_window(const std::string& line, double& from, double& to)
{
    if (line.rfind("meas tran window", 0) != 0)
        return false;
    const size_t f = line.find("from=");
    const size_t t = line.find(" to=");
    if (f == std::string::npos || t == std::string::npos)
        throw std::runtime_error("window without bounds: " + line);
    from = std::stod(line.substr(f + 5, t - f - 5));
    to = std::stod(line.substr(t + 4));
    return true;
}

void test_offset_deck()
{
    const DeckFiles files = {"header.spice", "netlist.spice", "", "top.spice"};
    const std::string deck = offset_deck(files, 9, 0.55, 200e-12);

    // the window from 0.5 ns before the REF edge to 0.5 ns before SHARE rises, in the second
    // enabled cycle; at M = 9 SHARE is low from 47.78 ns to 60 ns
    std::istringstream lines(deck);
    std::string line;
    std::vector<std::pair<double, double>> windows;
    while (std::getline(lines, line)) {
        double from = 0;
        double to = 0;
        if (offset_window(line, from, to))
            windows.emplace_back(from, to);
    }
    check(windows.size() == 1, "one window");
    for (size_t k = 0; k < windows.size() && k < 1; ++k) {
        near(windows[k].first, 49.5e-9 + 20e-9 * k, 1e-15, "window opens 0.5 ns before REF");
        near(windows[k].second, 59.5e-9 + 20e-9 * k, 1e-15, "window closes 0.5 ns before SHARE");
    }
    check(deck.find("xbias bias_en iref_m iref_x iref_v vbb vmid vdd 0 bias") != std::string::npos,
          "pumps fed from the bias block");
    check(deck.find("irm irx vmid vctrl") != std::string::npos, "pump inputs behind the meters");
    check(deck.find("let charge_per_cycle = charge / 1") != std::string::npos, "one window's charge");
    check(deck.find("print unit_current") != std::string::npos, "unit current printed");
    check(deck.find(" 3.6u") == std::string::npos && deck.find(" 4.3u") == std::string::npos,
          "no fixed pump reference");
    const size_t tight = deck.find("option trtol=0.03\n");
    const size_t tran = deck.find("tran 2e-10 ");
    check(tight != std::string::npos && tran != std::string::npos && tight < tran,
          "step set by a tight truncation error, at most 200 ps, before the run");
}

void test_mismatch_header()
{
    const std::string header = "* ss\n"
                               ".lib /kit/models/cornerMOSlv.lib mos_ss\n"
                               ".lib /kit/models/cornerMOShv.lib mos_ss\n"
                               ".lib /kit/models/cornerRES.lib res_wcs\n"
                               ".lib /kit/models/cornerCAP.lib cap_wcs\n"
                               ".option seed=1 \n"
                               ".temp 125\n"
                               ".param vdd=1.14\n";
    const std::string sampled = mismatch_header(header, 7);
    check(sampled.find("cornerMOSlv.lib mos_ss_mismatch\n") != std::string::npos,
          "MOS section with mismatch");
    check(sampled.find("cornerMOShv.lib mos_ss\n") != std::string::npos,
          "the thick-oxide section stays");
    check(sampled.find("cornerRES.lib res_wcs_mismatch\n") != std::string::npos &&
              sampled.find("cornerCAP.lib cap_wcs_mismatch\n") != std::string::npos,
          "resistor and capacitor sections with mismatch");
    check(sampled.find("seed=1") == std::string::npos &&
              sampled.find(".option seed=7\n") != std::string::npos,
          "the sample's own seed in place of the header's");
    check(sampled.find(".param vdd=1.14") != std::string::npos, "the rest of the header stays");
    check(mismatch_header(sampled, 7) == sampled, "a mismatch header is left as it is");
    throws([] { mismatch_header(".lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n", 1); },
           "a header without the passive sections is refused");
}

void test_power()
{
    const std::vector<double> time = {0, 1e-6, 2e-6, 3e-6};
    near(average_power(time, {-1e-3, -1e-3, -1e-3, -1e-3}, 1.2, 0, 3e-6), 1.2e-3, 1e-12,
         "1 mA at 1.2 V is 1.2 mW");
    const std::vector<double> step = {-1e-3, -1e-3, -3e-3, -3e-3};
    near(average_power(time, step, 1.2, 2e-6, 3e-6), 3.6e-3, 1e-12, "window after the step");
    near(average_power(time, step, 1.2, 0.5e-6, 1.5e-6), 1.2e-3 * 1.25, 1e-12,
         "window clipped inside a ramp");
    throws([&] { average_power(time, step, 1.2, 1e-6, 4e-6); }, "window past the run throws");
}

void test_frequency()
{
    std::vector<double> edges;
    for (int k = 0; k < 30; ++k)
        edges.push_back(1e-9 + k / 900e6);
    near(frequency(edges, 5e-9), 900e6, 1e-3, "edges 1/900 MHz apart read 900 MHz");
    throws([] { frequency({1e-9, 2e-9}, 0); }, "two edges are too few");

    // 180 MHz/V below the centre and 200 MHz/V above it
    const std::vector<std::pair<double, double>> curve = {
        {0.30, 855e6}, {0.55, 900e6}, {0.80, 950e6}};
    double slope = 0;
    near(vctrl_for(curve, 873e6, slope), 0.40, 1e-9, "VCTRL on the lower segment");
    near(slope, 180e6, 1e-3, "slope of the lower segment");
    near(vctrl_for(curve, 910e6, slope), 0.60, 1e-9, "VCTRL on the upper segment");
    near(slope, 200e6, 1e-3, "slope of the upper segment");
    near(vctrl_for(curve, 970e6, slope), 0.90, 1e-9, "extrapolated above the window");
    near(vctrl_for(curve, 837e6, slope), 0.20, 1e-9, "extrapolated below the window");
    check(std::isnan(vctrl_for({{0.3, 900e6}, {0.8, 880e6}}, 890e6, slope)),
          "falling curve gives no VCTRL");
}

void test_wrdata()
{
    const Waveform wave = read_wrdata(cases + "/wave_good.txt");
    check(wave.time.size() == 3 && wave.names.size() == 3, "good file has 3 rows and 3 vectors");
    near(wave.column("xpll.div")[1], 0.0, 1e-12, "DIV column read");
    near(wave.column("vip")[2], -3e-3, 1e-15, "supply column read");
    check(wave.column("ref_ip")[2] > 0 && wave.column("ref_ip")[2] < 1e-300, "denormal read");
    throws([&] { wave.column("xpll.vctrl"); }, "missing vector throws");
    throws([] { read_wrdata(cases + "/wave_missing_column.txt"); }, "missing column throws");
    throws([] { read_wrdata(cases + "/wave_garbled.txt"); }, "non-number throws");
    throws([] { read_wrdata(cases + "/wave_no_header.txt"); }, "missing header throws");
    throws([] { read_wrdata(cases + "/wave_empty.txt"); }, "empty file throws");
    throws([] { read_wrdata(cases + "/no_such_file.txt"); }, "absent file throws");
}

void test_log()
{
    const LogSummary good = scan_log(
        "Circuit: Habsp closed loop\nTransient timepoints = 123456\n"
        "Transient analysis time = 98.5\nngspice-45 done\n");
    check(good.errors.empty(), "clean log has no error");
    check(good.time_points == 123456, "time points read");
    near(good.analysis_seconds, 98.5, 1e-9, "analysis time read");

    const LogSummary bad = scan_log(
        "doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 1.25e-21\n"
        "tran simulation(s) aborted\n");
    check(bad.errors.size() == 2, "time step failure found");
    check(!scan_log("Error: unknown subckt: xpll.xpfd pfd\n").errors.empty(),
          "unknown subcircuit found");

    const LogSummary stepped = scan_log(
        "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
        "Warning: singular matrix:  check nodes xpll.xring.x and xpll.xring.y\n"
        "Note: Source stepping completed\n");
    check(stepped.errors.empty() && stepped.warnings.size() == 2,
          "recovered operating point is a warning");
    check(scan_log("Warning: source stepping failed\nError: no convergence in op\n").errors.size() == 1,
          "failed operating point is an error");
}

void test_netlist()
{
    near(spice_number("13p"), 13e-12, 1e-24, "13p");
    near(spice_number("2.5meg"), 2.5e6, 1e-6, "2.5meg");
    near(spice_number("0.13U"), 0.13e-6, 1e-18, "0.13U");
    throws([] { spice_number("abc"); }, "not a number throws");

    Library library;
    library.add_file(cases + "/devices.spice");
    check(count_devices(library, "leaf") == 2, "leaf has two transistors");
    check(count_devices(library, "filter") == 7, "filter has four transistors and three caps");
    throws([&] { count_devices(library, "nokit_cell"); }, "unknown subcircuit throws");

    const auto farads = net_capacitance(library, "filter", "xf", {{"top", "vctrl"}, {"vss", "0"}});
    near(farads.count("vctrl") ? farads.at("vctrl") : 0, 0.152e-12, 1e-16, "Cp net 0.152 pF");
    near(farads.count("xf.mid") ? farads.at("xf.mid") : 0, 10.802e-12, 1e-15, "Ci net 10.8 pF");
    check(farads.count("0") == 0, "ground carries no entry");

    check(missing_net(library, "filter", "xf.mid").empty(), "internal net found");
    check(missing_net(library, "filter", "xf.xl1.inner").empty(), "net two levels down found");
    check(!missing_net(library, "filter", "xf.top").empty(), "a port is not a net of its own");
    check(!missing_net(library, "filter", "xf.xl1.a").empty(), "a port below is refused too");
    check(!missing_net(library, "filter", "xf.xl9.inner").empty(), "unknown instance refused");
    check(!missing_net(library, "filter", "xf.xl1.nothing").empty(), "unknown net refused");
    check(!missing_net(library, "filter", "mid").empty(), "a net needs its instance");
    check(!missing_net(library, "nokit_cell", "xf.mid").empty(), "unknown subcircuit refused");

    check(resolve_net(library, "filter", "xf.xl1.inner") == "xf.xl1.inner", "schematic name kept");
    check(resolve_net(library, "filter_flat", "xf.xl1.inner") == "xf.xl1_inner",
          "extracted name joins the levels");
    check(resolve_net(library, "filter_flat", "xf.mid") == "xf.mid", "top-level net of a flat block");
    check(resolve_net(library, "filter", "xf.top").empty(), "a port resolves to nothing");
    check(resolve_net(library, "filter_flat", "xf.xl1.nothing").empty(), "unknown flat net refused");
    check(resolve_net(library, "filter", "xf.xl9.inner").empty(), "unknown instance refused");
    check(resolve_net(library, "nokit_cell", "xf.mid").empty(), "unknown subcircuit resolves to nothing");

    const std::string text = ".subckt a x\nr1 x 0 1k\n.ends a\n.subckt b y\nr2 y 0 1k\n.ends\n";
    const std::string kept = without_subckts(text, {"a"});
    check(kept.find("r1") == std::string::npos && kept.find("r2") != std::string::npos,
          "only the named subcircuit is removed");
}

void test_schedule()
{
    Schedule schedule;
    schedule.acquire_cycles = 20;
    schedule.lock_cycles = 50;
    schedule.final_cycles = 40;
    schedule.start_offset = 0.4e-9;
    const double period = schedule.ref_period;
    const int first = schedule.fast_step_cycle();
    const int second = schedule.normal_step_cycle();
    check(schedule.first_compared() == 1 && first == 21 && second == 71,
          "steps after 20 and 70 compared cycles");
    check(schedule.edges() == second + 40, "final cycles after the second step");
    near(schedule.edge_time(0), 60e-9, 1e-18, "the release edge at 60 ns");
    near(schedule.edge_time(1) - schedule.edge_time(0), period - 0.4e-9, 1e-18,
         "REF 0.4 ns early after the release");
    near(schedule.edge_time(first - 1) - schedule.edge_time(first - 2), period, 1e-18,
         "period before the first step");
    near(schedule.edge_time(first) - schedule.edge_time(first - 1), period + 0.5e-9, 1e-18,
         "first step delays REF by 0.5 ns");
    near(schedule.edge_time(second) - schedule.edge_time(second - 1), period + 0.5e-9, 1e-18,
         "second step delays REF by 0.5 ns");
    near(schedule.target_frequency(), 900e6, 1e-3, "M = 9 targets 900 MHz");

    Schedule check_run = schedule;
    check_run.check_cycles = 10;
    check(check_run.edges() == 11, "a check run has its release edge and ten compared edges");
    near(check_run.edge_time(5) - check_run.edge_time(1), 4 * period, 1e-18,
         "a check run has no step");
    near(check_run.edge_time(1) - check_run.edge_time(0), period - 0.4e-9, 1e-18,
         "a check run keeps its start offset after the release");
    near(check_run.stop_time(), check_run.edge_time(10) + 0.5 * period, 1e-18,
         "a check run stops half a period after its last edge");
    Schedule probe = check_run;
    probe.stop_after = check_run.edge_time(1) + 4e-9;
    near(probe.stop_time(), check_run.edge_time(1) + 4e-9, 1e-18, "a probe stops where it is told");

    near(header_vdd(".lib x mos_ss\n.temp 125\n.param vdd=1.14\n"), 1.14, 1e-12, "header vdd");
    near(header_vdd(".PARAM temp=27 VDD = 1.26\n"), 1.26, 1e-12, "header vdd with other params");
    check(std::isnan(header_vdd(".param vddio=3.3\n")), "vddio is not vdd");

    Schedule bad;
    bad.final_cycles = 5;
    throws([&] { bad.check(); }, "too few final cycles throws");
    Schedule early;
    early.first_edge = 5e-9;
    throws([&] { early.check(); }, "a first REF edge before one period throws");
}

// Rising crossings at the edges, high for half a reference period
double pulses(const std::vector<double>& edges, double t, double width, double vdd)
{
    const double ramp = 40e-12;
    for (double edge : edges) {
        if (t >= edge - 0.5 * ramp && t < edge + 0.5 * ramp)
            return vdd * (t - edge + 0.5 * ramp) / ramp;
        if (t >= edge + 0.5 * ramp && t < edge + width)
            return vdd;
    }
    return 0.0;
}

// Synthetic loop run: REF edges from the schedule, DIV edges at a programmed phase error
void test_loop_figures()
{
    Schedule schedule;
    schedule.acquire_cycles = 1;
    schedule.lock_cycles = 15;
    schedule.final_cycles = 20;
    const double vdd = 1.2;

    // cycles 1 to 36: 300 ps, 100 ps until the second step, then 19 and 21 ps alternately
    std::vector<double> phase = {300};
    phase.insert(phase.end(), 15, 100.0);
    phase.insert(phase.end(), {-400, -150});
    for (int k = 0; k < 18; ++k)
        phase.push_back(k % 2 ? 21.0 : 19.0);

    std::vector<double> ref_edges;
    std::vector<double> div_edges;
    for (int k = 0; k < schedule.edges(); ++k) {
        ref_edges.push_back(schedule.edge_time(k));
        if (k >= schedule.first_compared())
            div_edges.push_back(ref_edges.back() +
                                phase[static_cast<size_t>(k - schedule.first_compared())] * 1e-12);
    }

    // GEAR falls after REF edge 8, LOCK rises after edge 12, SHARE rises mid-cycle
    const double gear_fall = ref_edges[8] + 0.3e-9;
    const double lock_rise = ref_edges[12] + 0.3e-9;
    std::vector<double> share_edges;
    for (double edge : ref_edges)
        share_edges.push_back(edge + 10e-9);

    Waveform wave;
    wave.names = {"v(ref_ip)", "v(xpll.div)", "v(xpll.vctrl)", "v(gear_ip)", "i(vip)", "v(lock)",
                  "v(xpll.share)", "v(xpll.xpump.cpb)", "v(xpll.xpump.xfilt.cia)",
                  "v(xpll.xpump.xfilt.cib)"};
    wave.columns.resize(wave.names.size());
    for (double t = 0; t <= schedule.stop_time(); t += 10e-12) {
        wave.time.push_back(t);
        wave.columns[0].push_back(pulses(ref_edges, t, 10e-9, vdd));
        wave.columns[1].push_back(pulses(div_edges, t, 10e-9, vdd));
        wave.columns[2].push_back(0.6);
        wave.columns[3].push_back(t < gear_fall ? vdd : 0.0);
        wave.columns[4].push_back(-5e-3);
        wave.columns[5].push_back(t < lock_rise ? 0.0 : vdd);
        wave.columns[6].push_back(pulses(share_edges, t, 7e-9, vdd));
        wave.columns[7].push_back(0.62 + 1e6 * t);
        wave.columns[8].push_back(0.55);
        wave.columns[9].push_back(0.56);
    }

    const LoopFigures figures = loop_figures(wave, schedule, vdd);
    check(figures.cycles.size() == phase.size(), "one compared cycle per DIV edge");
    check(!figures.cycles.empty() && figures.cycles.front().cycle == 1, "first compared cycle is 1");
    check(figures.settled == 18, "18 settled cycles after the second step");
    near(figures.loop_phase_ps, 20.0, 0.05, "loop phase +20 ps");
    near(figures.power_w, 6e-3, 1e-9, "5 mA at 1.2 V is 6 mW");
    check(figures.return_cycle == 8, "gear returned after REF edge 8");
    check(figures.lock_cycle == 12, "LOCK rose after REF edge 12");
    check(figures.fast_gear.size() == phase.size() && figures.fast_gear[7] == 1 &&
              figures.fast_gear[8] == 0,
          "GEAR low from cycle 9");
    check(figures.locked.size() == phase.size() && figures.locked[11] == 0 &&
              figures.locked[12] == 1,
          "LOCK high from cycle 13");
    near(gear_residual(figures), 80.0, 0.05, "residual at the return 100 less 20 ps");

    // the first SHARE edge after the return is the one 10 ns after REF edge 8
    const JoinSample join = join_sample(
        wave, figures.return_time, "v(xpll.share)",
        {"xpll.vctrl", "xpll.xpump.cpb", "xpll.xpump.xfilt.cia", "xpll.xpump.xfilt.cib"}, vdd);
    near(join.time, ref_edges[8] + 10e-9, 1e-12, "joining SHARE edge");
    near(join.cp_b, 0.62 + 1e6 * (join.time - 0.2e-9), 1e-9, "halves read 0.2 ns before it");
    near(join.cp_a, 0.6, 1e-12, "Cp_a at the join");
    check(join.ci_a == 0.55 && join.ci_b == 0.56, "Ci halves at the join");
    throws([&] { join_sample(wave, schedule.stop_time(), "v(xpll.share)",
                             {"xpll.vctrl", "xpll.xpump.cpb", "xpll.xpump.xfilt.cia",
                              "xpll.xpump.xfilt.cib"}, vdd); },
           "no SHARE edge after the end throws");

    Waveform missing = wave;
    missing.names[4] = "v(other)";
    throws([&] { loop_figures(missing, schedule, vdd); }, "loop figures need the supply current");
    Waveform unlocked = wave;
    unlocked.names[5] = "v(other2)";
    throws([&] { loop_figures(unlocked, schedule, vdd); }, "loop figures need LOCK");
}

// Synthetic check run: DIV 100 ps behind REF, 18 CK edges a DIV period
void test_check_figures()
{
    Schedule schedule;
    schedule.check_cycles = 5;
    const double vdd = 1.2;
    std::vector<double> ref_edges;
    std::vector<double> div_edges;
    for (int k = 0; k < schedule.edges(); ++k) {
        ref_edges.push_back(schedule.edge_time(k));
        if (k >= 1)
            div_edges.push_back(ref_edges.back() + 100e-12);
    }
    const double vco_period = schedule.ref_period / 18;
    std::vector<double> clock_edges;
    for (double t = div_edges.front() + 0.5 * vco_period; t < schedule.stop_time(); t += vco_period)
        clock_edges.push_back(t);

    Waveform wave;
    wave.names = {"v(ref_ip)", "v(xpll.div)", "v(xpll.vctrl)", "v(gear_ip)", "i(vip)", "v(lock)",
                  "v(xpll.ck)"};
    wave.columns.resize(wave.names.size());
    for (double t = 0; t <= schedule.stop_time(); t += 5e-12) {
        wave.time.push_back(t);
        wave.columns[0].push_back(pulses(ref_edges, t, 10e-9, vdd));
        wave.columns[1].push_back(pulses(div_edges, t, 10e-9, vdd));
        wave.columns[2].push_back(0.6);
        wave.columns[3].push_back(0.0);
        wave.columns[4].push_back(-5e-3);
        wave.columns[5].push_back(vdd);
        wave.columns[6].push_back(pulses(clock_edges, t, 0.5 * vco_period, vdd));
    }
    CheckFigures figures = check_figures(wave, schedule, vdd);
    check(figures.cycles.size() == 5, "five compared cycles");
    near(figures.cycles.front().phase_ps, 100.0, 0.05, "first cycle 100 ps behind");
    check(figures.count_errors == 0 && figures.clock_counts.size() == 4, "18 CK edges a period");
    check(figures.lock_held, "LOCK held throughout");

    // LOCK low for a nanosecond in the third cycle
    for (size_t i = 0; i < wave.time.size(); ++i)
        if (wave.time[i] > ref_edges[3] + 2e-9 && wave.time[i] < ref_edges[3] + 3e-9)
            wave.columns[5][i] = 0.0;
    figures = check_figures(wave, schedule, vdd);
    check(!figures.lock_held, "LOCK dropped for a nanosecond is not held");
}

}  // namespace

void test_clock_counts()
{
    // 18 clock edges a period, then one period of 17 and one of 19
    std::vector<double> clock_edges;
    for (int k = 0; k < 18 * 4; ++k)
        clock_edges.push_back(1e-9 + k * 1.1e-9);
    const std::vector<double> marks = {0.5e-9, 0.5e-9 + 18 * 1.1e-9, 0.5e-9 + 35 * 1.1e-9,
                                       0.5e-9 + 54 * 1.1e-9};
    const std::vector<int> counts = edges_per_interval(clock_edges, marks);
    check(counts.size() == 3, "three intervals between four marks");
    check(counts.size() == 3 && counts[0] == 18 && counts[1] == 17 && counts[2] == 19,
          "clock edges per interval 18, 17, 19");

    // an edge exactly on a mark belongs to the interval that it ends
    const std::vector<int> on_mark = edges_per_interval({1.0, 2.0, 3.0}, {0.0, 2.0, 3.0});
    check(on_mark.size() == 2 && on_mark[0] == 2 && on_mark[1] == 1, "edge on a mark ends it");

    throws([] { edges_per_interval({2.0, 1.0}, {0.0, 3.0}); }, "falling clock edges refused");
    throws([] { edges_per_interval({1.0, 2.0}, {3.0, 0.0}); }, "falling marks refused");
}

void test_corrections()
{
    // DIV late by 300 ps raises VCTRL across its pulse, DIV early by 200 ps lowers it,
    // and 20 ps is below the threshold
    const std::vector<double> phase = {300, -200, 20, 120};
    const std::vector<double> before = {0.50, 0.52, 0.51, 0.49};
    const std::vector<double> after = {0.53, 0.50, 0.50, 0.50};
    Corrections found = corrections(phase, before, after, 50.0);
    check(found.judged == 3 && found.wrong == 0, "corrections of the right sign");

    // the same moves with the phase errors' signs swapped are all wrong
    found = corrections({-300, 200, -20, -120}, before, after, 50.0);
    check(found.judged == 3 && found.wrong == 3, "swapped sign counted wrong");

    // swapping before and after turns every judged cycle wrong
    found = corrections(phase, after, before, 50.0);
    check(found.judged == 3 && found.wrong == 3, "swapped samples counted wrong");

    throws([] { corrections({100, 200}, {0.5, 0.6}, {0.5}, 50.0); }, "unequal lengths refused");
}

void test_jobs()
{
    // at most the width at once, every job run
    std::atomic<int> running(0);
    std::atomic<int> most(0);
    std::atomic<int> done(0);
    std::vector<Job> jobs;
    for (int i = 0; i < 9; ++i)
        jobs.push_back({"job " + std::to_string(i), [&] {
                            const int now = ++running;
                            for (int seen = most; now > seen && !most.compare_exchange_weak(seen, now);)
                                ;
                            for (int k = 0; k < 2000; ++k)
                                std::this_thread::yield();
                            --running;
                            ++done;
                        }});
    run_jobs(2, jobs);
    check(done == 9, "every job runs");
    check(most >= 1 && most <= 2, "no more than two jobs at once");

    // one slot: queue order, so the first job queued (the longest chain) starts first
    std::mutex mutex;
    std::vector<int> order;
    jobs.clear();
    for (int i = 0; i < 6; ++i)
        jobs.push_back({"job " + std::to_string(i), [&, i] {
                            std::lock_guard<std::mutex> lock(mutex);
                            order.push_back(i);
                        }});
    run_jobs(1, jobs);
    check(order == std::vector<int>({0, 1, 2, 3, 4, 5}), "one slot runs the jobs in order");

    // a slot held elsewhere, as the model bench holds one, leaves the others
    Slots slots(2);
    slots.acquire(slots.ticket());
    order.clear();
    running = 0;
    most = 0;
    for (Job& job : jobs) {
        auto work = job.work;
        job.work = [&, work] {
            const int now = ++running;
            for (int seen = most; now > seen && !most.compare_exchange_weak(seen, now);)
                ;
            work();
            --running;
        };
    }
    run_jobs(slots, jobs);
    slots.release();
    check(most == 1, "one free slot of two runs one job at a time");
    check(order == std::vector<int>({0, 1, 2, 3, 4, 5}), "queue order behind a held slot");

    // the first failure in queue order, named after its job, after every job has run
    for (bool swapped : {false, true}) {
        done = 0;
        const std::string first = swapped ? "check run" : "settling run";
        const std::string second = swapped ? "settling run" : "check run";
        std::vector<Job> failing = {
            {"offset_1", [&] { ++done; }},
            {first, [&] { ++done; throw std::runtime_error("first"); }},
            {second, [&] { ++done; throw std::runtime_error("second"); }},
            {"offset_2", [&] { ++done; }}};
        std::string message;
        try {
            run_jobs(3, failing);
        } catch (const std::exception& error) {
            message = error.what();
        }
        check(message == first + ": first", "first failure in queue order, named: " + first);
        check(done == 4, "every job runs despite a failure");
    }
    throws([] { Slots none(0); }, "no slot at all fails");

    // even split in order
    std::vector<int> items;
    for (int i = 0; i < 80; ++i)
        items.push_back(i);
    const auto four = split_even(items, 4);
    check(four.size() == 4 && four[0].size() == 20 && four[3].size() == 20, "80 items in four");
    check(four[1].front() == 20 && four[3].back() == 79, "split keeps the order");
    const auto uneven = split_even(std::vector<int>(10, 0), 4);
    check(uneven.size() == 4 && uneven[0].size() == 3 && uneven[1].size() == 3 &&
              uneven[2].size() == 2 && uneven[3].size() == 2,
          "10 items in four: 3, 3, 2, 2");
    check(split_even(std::vector<int>(2, 0), 4).size() == 2, "fewer items than parts");
    check(split_even(std::vector<int>(), 4).empty(), "no items, no parts");
    check(split_even(items, 0).size() == 1, "zero parts is one part");

    // cost figures
    const double wall = wall_seconds();
    check(wall >= 0 && wall_seconds() >= wall, "wall seconds run forward");
    check(cpu_seconds() >= 0, "CPU seconds readable");
}

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];

    const std::vector<std::function<void()>> tests = {
        test_edges,         test_phase,          test_settled,      test_mean_phase,
        test_join,          test_static_phase_spread, test_step_response_gap,
        test_named_value,   test_mismatch_header, test_offset_deck, test_power,
        test_frequency,     test_wrdata,         test_log,          test_netlist,
        test_schedule,      test_loop_figures,   test_check_figures, test_clock_counts,
        test_corrections,   test_jobs};
    return run_tests(tests);
}
