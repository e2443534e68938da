// Known-answer tests of the loop bench measurements

#include "deck.hpp"
#include "figures.hpp"
#include "measure.hpp"
#include "netlist.hpp"
#include "ngspice.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace habsp;

namespace {

int passed = 0;
int failed = 0;
std::string cases = "tests/cases/measure";

void check(bool condition, const std::string& name)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << name << "\n";
    }
}

void near(double value, double expected, double tolerance, const std::string& name)
{
    const bool ok = std::fabs(value - expected) <= tolerance;
    if (!ok)
        std::cout << "  " << name << ": got " << value << ", expected " << expected << "\n";
    check(ok, name);
}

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

void test_static_phase()
{
    const std::vector<double> negative = {400, 100, -29, -31, -30, -28, -32};
    near(static_phase(negative, 5), 30.0, 1e-9, "static phase of a -30 ps mean is 30 ps");
    const std::vector<double> positive = {-400, 50, 25, 24, 26};
    near(static_phase(positive, 3), 25.0, 1e-9, "static phase of a +25 ps mean is 25 ps");
    near(static_phase({10, -10, 20, -20}, 4), 0.0, 1e-9, "symmetric errors cancel");
    throws([] { static_phase({1, 2}, 0); }, "static phase needs a cycle");
    throws([] { static_phase({1, 2}, 3); }, "static phase beyond the run throws");
}

void test_gear_step()
{
    // ten cycles at 100 ps before the return, then the disturbance
    std::vector<double> high(10, 100.0);
    std::vector<double> low = high;
    high.insert(high.end(), {100, 130, 80, 100, 500});
    low.insert(low.end(), {100, 80, 130, 100, 500});
    near(gear_step(high, 10, 14, 10), 30.0, 1e-9, "gear step +30 then -20 reads 30");
    near(gear_step(low, 10, 14, 10), 30.0, 1e-9, "gear step -20 then +30 reads 30");

    std::vector<double> down(10, -50.0);
    down.insert(down.end(), {-50, -90, -20});
    near(gear_step(down, 10, 13, 10), 40.0, 1e-9, "gear step downwards reads 40");

    // the mean before the return is the reference, not the first cycle after it
    std::vector<double> sloped = {90, 92, 94, 96, 98, 102, 104, 106, 108, 110, 100, 100};
    near(gear_step(sloped, 10, 12, 10), 0.0, 1e-9, "mean before the return is the reference");

    throws([] { gear_step(std::vector<double>(20, 0.0), 5, 10, 10); },
           "gear window before the run throws");
    throws([] { gear_step(std::vector<double>(20, 0.0), 15, 25, 10); },
           "gear window past the run throws");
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

    const std::string text = ".subckt a x\nr1 x 0 1k\n.ends a\n.subckt b y\nr2 y 0 1k\n.ends\n";
    const std::string kept = without_subckts(text, {"a"});
    check(kept.find("r1") == std::string::npos && kept.find("r2") != std::string::npos,
          "only the named subcircuit is removed");
}

void test_schedule()
{
    Schedule schedule;
    schedule.acquire_cycles = 20;
    schedule.fast_cycles = 30;
    schedule.normal_cycles = 20;
    schedule.final_cycles = 40;
    const double period = schedule.ref_period;
    const int first = schedule.fast_step_cycle();
    const int second = schedule.normal_step_cycle();
    near(schedule.edge_time(first - 1) - schedule.edge_time(first - 2), period, 1e-18,
         "period before the first step");
    near(schedule.edge_time(first) - schedule.edge_time(first - 1), period + 0.5e-9, 1e-18,
         "first step delays REF by 0.5 ns");
    near(schedule.edge_time(second) - schedule.edge_time(second - 1), period + 0.5e-9, 1e-18,
         "second step delays REF by 0.5 ns");
    check(schedule.return_cycle() == first + 30 && second == first + 50, "gear return between the steps");
    check(schedule.edges() == second + 40, "final cycles after the second step");
    near(schedule.target_frequency(), 900e6, 1e-3, "M = 9 targets 900 MHz");

    near(header_vdd(".lib x mos_ss\n.temp 125\n.param vdd=1.14\n"), 1.14, 1e-12, "header vdd");
    near(header_vdd(".PARAM temp=27 VDD = 1.26\n"), 1.26, 1e-12, "header vdd with other params");
    check(std::isnan(header_vdd(".param vddio=3.3\n")), "vddio is not vdd");

    Schedule bad;
    bad.final_cycles = 5;
    throws([&] { bad.check(); }, "too few final cycles throws");
}

// Synthetic loop run: REF edges from the schedule, DIV edges at a programmed phase error
void test_loop_figures()
{
    Schedule schedule;
    schedule.acquire_cycles = 1;
    schedule.fast_cycles = 11;
    schedule.normal_cycles = 2;
    schedule.final_cycles = 20;
    const double vdd = 1.2;

    // cycles 3 to 36: 100 ps in the fast gear, +40 and -30 ps at the return,
    // the second step, then 19 and 21 ps alternately
    std::vector<double> phase = {300};
    phase.insert(phase.end(), 11, 100.0);
    phase.insert(phase.end(), {140, 70, -400, -150});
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

    const double ramp = 40e-12;
    auto level = [&](const std::vector<double>& edges, double t) {
        for (double edge : edges) {
            if (t >= edge - 0.5 * ramp && t < edge + 0.5 * ramp)
                return vdd * (t - edge + 0.5 * ramp) / ramp;
            if (t >= edge + 0.5 * ramp && t < edge + 0.5 * schedule.ref_period)
                return vdd;
        }
        return 0.0;
    };

    Waveform wave;
    wave.names = {"v(ref_ip)", "v(xpll.div)", "v(xpll.vctrl)", "v(gear_ip)", "i(vip)"};
    wave.columns.resize(5);
    for (double t = 0; t <= schedule.stop_time(); t += 10e-12) {
        wave.time.push_back(t);
        wave.columns[0].push_back(level(ref_edges, t));
        wave.columns[1].push_back(level(div_edges, t));
        wave.columns[2].push_back(0.6);
        wave.columns[3].push_back(t < schedule.gear_return_time() ? vdd : 0.0);
        wave.columns[4].push_back(-5e-3);
    }

    const LoopFigures figures = loop_figures(wave, schedule, vdd);
    check(figures.cycles.size() == phase.size(), "one compared cycle per DIV edge");
    check(!figures.cycles.empty() && figures.cycles.front().cycle == 3, "first compared cycle is 3");
    check(figures.settled == 18, "18 settled cycles after the second step");
    near(figures.static_phase_ps, 20.0, 0.05, "static phase 20 ps");
    near(figures.gear_step_ps, 40.0, 0.05, "gear step 40 ps");
    near(figures.power_w, 6e-3, 1e-9, "5 mA at 1.2 V is 6 mW");
    check(figures.fast_gear.size() == phase.size() && figures.fast_gear[11] == 1 &&
              figures.fast_gear[12] == 0,
          "GEAR low from the return cycle");

    Waveform missing = wave;
    missing.names[4] = "v(other)";
    throws([&] { loop_figures(missing, schedule, vdd); }, "loop figures need the supply current");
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

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];

    const std::vector<std::function<void()>> tests = {
        test_edges,     test_phase,    test_settled, test_static_phase, test_gear_step,
        test_power,     test_frequency, test_wrdata, test_log,          test_netlist,
        test_schedule,  test_loop_figures, test_clock_counts, test_corrections};
    for (const auto& test : tests) {
        try {
            test();
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "FAIL unexpected exception: " << error.what() << "\n";
        }
    }

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
