// Known-answer tests of the join bench measurements

#include "join.hpp"
#include "checks.hpp"

#include <cmath>
#include <functional>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace habsp;

namespace {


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

const double ns = 1e-9;
const double fc = 1e-15;

// main and aux differ by 1 fC a ns of UP lead and 2 fC a ns of DN lead
ChargeTable skewed_table()
{
    return ChargeTable({{-2 * ns, -60 * fc, -56 * fc},
                        {0.0, 0.0, 0.0},
                        {1 * ns, 30 * fc, 29 * fc},
                        {3 * ns, 80 * fc, 77 * fc},
                        {-1 * ns, -30 * fc, -28 * fc}});
}

void test_charge_table()
{
    const ChargeTable table = skewed_table();
    near(table.points().front().lead, -2 * ns, 1e-18, "table sorted by lead");

    // exact points and interpolation on each side of the aligned point
    near(table.at(1 * ns).main, 30 * fc, 1e-21, "table at a point, main");
    near(table.at(1 * ns).aux, 29 * fc, 1e-21, "table at a point, aux");
    near(table.at(2 * ns).main, 55 * fc, 1e-21, "table between UP points, main");
    near(table.at(2 * ns).aux, 53 * fc, 1e-21, "table between UP points, aux");
    near(table.at(0.5 * ns).main - table.at(0.5 * ns).aux, 0.5 * fc, 1e-21,
         "table between aligned and UP");
    near(table.at(-0.5 * ns).main - table.at(-0.5 * ns).aux, -1 * fc, 1e-21,
         "table between aligned and DN, sign kept");
    near(table.at(-1.5 * ns).main, -45 * fc, 1e-21, "table between DN points");

    throws([&] { table.at(3.01 * ns); }, "lead past the longest UP point");
    throws([&] { table.at(-2.01 * ns); }, "lead past the longest DN point");
    throws([&] { table.at(NAN); }, "lead not a number");
    throws([] { ChargeTable({{1 * ns, 1 * fc, 1 * fc}, {2 * ns, 2 * fc, 2 * fc}}); },
           "table without the aligned point");
    throws([] { ChargeTable({{0.0, 0.0, 0.0}}); }, "table of one point");
    throws([] { ChargeTable({{0.0, 0.0, 0.0}, {1 * ns, 1 * fc, 1 * fc}, {1 * ns, 2 * fc, 1 * fc}}); },
           "table with a lead twice");
    throws([] { ChargeTable({{0.0, 0.0, 0.0}, {1 * ns, NAN, 1 * fc}}); }, "table with a NaN");
}

HalfCaps caps(double a, double b)
{
    HalfCaps c;
    c.cp_a = 0.25e-12;
    c.ci_a = a - 0.25e-12;
    c.cp_b = 0.25e-12;
    c.ci_b = b - 0.25e-12;
    return c;
}

ModelAcquisition acquisition(const std::vector<double>& leads, double period, double tail)
{
    ModelAcquisition result;
    result.name = "case";
    const double reset = 0.35 * ns;
    for (size_t k = 0; k < leads.size(); ++k) {
        PulsePair pulse;
        pulse.time = 100 * ns + k * period;
        pulse.up = reset + std::max(leads[k], 0.0);
        pulse.down = reset + std::max(-leads[k], 0.0);
        result.pulses.push_back(pulse);
    }
    result.join_time = result.pulses.back().time + tail;
    return result;
}

void test_halves()
{
    const ChargeTable table = skewed_table();
    const HalfCaps equal = caps(10e-12, 10e-12);
    const double slow = 1e12;  // an equaliser that does nothing over the run

    // three 1 ns UP leads add 3 fC, one 2 ns DN lead takes 4 fC: -1 fC on 10 pF
    const ModelAcquisition mixed = acquisition({1 * ns, 1 * ns, 1 * ns, -2 * ns}, 20 * ns, 10 * ns);
    near(halves_at_join(mixed, table, equal, slow), -0.1e-3, 1e-9, "halves, known answer");

    // UP only gives the main half the higher voltage
    const ModelAcquisition up = acquisition({1 * ns, 2 * ns}, 20 * ns, 10 * ns);
    near(halves_at_join(up, table, equal, slow), (1 + 2) * fc / 10e-12, 1e-9,
         "halves, UP leads, sign and size");

    // the same charge on unequal halves: 30 fC over 10 pF against 29 fC over 9 pF
    const ModelAcquisition one = acquisition({1 * ns}, 20 * ns, 10 * ns);
    near(halves_at_join(one, table, caps(10e-12, 9e-12), slow), 30 * fc / 10e-12 - 29 * fc / 9e-12,
         1e-9, "halves, unequal capacitors");

    // equaliser: 100 kOhm into 10 pF and 10 pF in series is 0.5 us; one pulse then 0.5 us
    const ModelAcquisition held = acquisition({1 * ns}, 20 * ns, 0.5e-6);
    near(halves_at_join(held, table, equal, 100e3), 1 * fc / 10e-12 * std::exp(-1.0), 1e-9,
         "halves, equaliser over one time constant");
    const ModelAcquisition two = acquisition({1 * ns, 1 * ns}, 0.5e-6, 0.0);
    near(halves_at_join(two, table, equal, 100e3), 1 * fc / 10e-12 * (1 + std::exp(-1.0)), 1e-9,
         "halves, equaliser between pulses");

    throws([&] { halves_at_join(acquisition({4 * ns}, 20 * ns, 10 * ns), table, equal, slow); },
           "halves, lead beyond the table");
    throws([&] { halves_at_join(mixed, table, caps(10e-12, 10e-12), 0.0); },
           "halves, no equaliser");
    ModelAcquisition late = mixed;
    late.join_time = late.pulses.back().time - 1 * ns;
    throws([&] { halves_at_join(late, table, equal, slow); }, "halves, join before a pulse");
    ModelAcquisition empty = mixed;
    empty.pulses.clear();
    throws([&] { halves_at_join(empty, table, equal, slow); }, "halves, no pulses");
}

void test_window_charge()
{
    HalfCaps c;
    c.cp_a = 0.25e-12;
    c.ci_a = 10e-12;
    c.cp_b = 0.20e-12;
    c.ci_b = 12e-12;
    HalfVolts start{1e-9, 0.55, 0.55, 0.55, 0.55};
    HalfVolts end{21e-9, 0.552, 0.552, 0.551, 0.551};

    // no difference across the equaliser at either end: plain charge change
    HalfVolts flat_start = start;
    HalfVolts flat_end{21e-9, 0.552, 0.552, 0.552, 0.552};
    const ChargePoint flat = window_charge(flat_start, flat_end, c, 100e3, 1 * ns);
    near(flat.main, 10.25e-12 * 2e-3, 1e-21, "window charge, both halves moved together");
    near(flat.aux, 12.2e-12 * 2e-3, 1e-21, "window charge, aux moved together");
    check(flat.lead == 1 * ns, "window charge keeps the lead");

    // 1 mV across the equaliser at the end only, 0.5 mV on average: 0.1 fC carried
    const ChargePoint p = window_charge(start, end, c, 100e3, -1 * ns);
    near(p.main, 10.25e-12 * 2e-3 + 0.5e-3 / 100e3 * 20e-9, 1e-21, "window charge, main");
    near(p.aux, 12.2e-12 * 1e-3 - 0.5e-3 / 100e3 * 20e-9, 1e-21, "window charge, aux");

    // Cp alone moved: its charge, not the half's
    HalfVolts cp_only{21e-9, 0.56, 0.55, 0.55, 0.55};
    near(window_charge(start, cp_only, c, 1e12, 0.0).main, 2.5 * fc, 1e-21,
         "window charge, Cp weighted by its own capacitance");

    throws([&] { window_charge(end, start, c, 100e3, 0.0); }, "window charge, time runs back");
    throws([&] { window_charge(start, end, HalfCaps(), 100e3, 0.0); }, "window charge, no caps");
    HalfVolts broken = end;
    broken.ci_b = NAN;
    throws([&] { window_charge(start, broken, c, 100e3, 0.0); }, "window charge, NaN voltage");
}

void test_worst()
{
    check(worst_index({0.5e-3, -1.5e-3, 1.0e-3}) == 1, "worst, negative largest");
    check(worst_index({-1.5e-3, 0.5e-3, 1.0e-3}) == 0, "worst, largest first");
    check(worst_index({0.5e-3, 1.0e-3, -1.5e-3}) == 2, "worst, largest last");
    check(worst_index({2e-3, -2e-3}) == 0, "worst, first of equals");
    throws([] { worst_index({}); }, "worst of nothing");
    throws([] { worst_index({1.0, NAN}); }, "worst with a NaN");
}

const char* const good_pulses =
    "acquisition,kind,cycle,time_ns,up_ns,down_ns\n"
    "fast,pulse,106,2105.6,0.6,0.34\n"
    "fast,pulse,107,2125.3,0.34,0.53\n"
    "fast,join,108,2134.6,0,0\n"
    "slow,pulse,106,2106.4,1.4,0.34\n"
    "slow,join,107,2115.3,0,0\n";

void test_model_pulses()
{
    const std::vector<ModelAcquisition> runs = parse_model_pulses(good_pulses, "good");
    check(runs.size() == 2, "pulse file, two acquisitions");
    check(runs[0].name == "fast" && runs[1].name == "slow", "pulse file, names");
    check(runs[0].pulses.size() == 2 && runs[1].pulses.size() == 1, "pulse file, pulse counts");
    near(runs[0].pulses[1].down, 0.53e-9, 1e-18, "pulse file, DN width in s");
    near(runs[0].pulses[1].up - runs[0].pulses[1].down, -0.19e-9, 1e-18, "pulse file, DN leads");
    near(runs[0].join_time, 2134.6e-9, 1e-15, "pulse file, join time");

    const std::string header = "acquisition,kind,cycle,time_ns,up_ns,down_ns\n";
    throws([] { parse_model_pulses("", "empty"); }, "pulse file empty");
    throws([&] { parse_model_pulses(header, "header"); }, "pulse file with no rows");
    throws([] { parse_model_pulses("a,b,c\nfast,pulse,1,2,3,4\n", "header"); },
           "pulse file with a wrong header");
    throws([&] { parse_model_pulses(header + "fast,pulse,1,10,0.5,0.3\n", "no join"); },
           "pulse file without a join");
    throws([&] { parse_model_pulses(header + "fast,pulse,1,10,0.5\nfast,join,2,20,0,0\n", "short"); },
           "pulse file with a short row");
    throws([&] { parse_model_pulses(header + "fast,pulse,1,10,0.5x,0.3\nfast,join,2,20,0,0\n", "x"); },
           "pulse file with a garbled number");
    throws([&] { parse_model_pulses(header + "fast,pulse,1,10,0.5,0.3\nfast,edge,2,20,0,0\n", "k"); },
           "pulse file with an unknown kind");
    throws([&] { parse_model_pulses(header + "fast,pulse,1,10,0.5,0.3\nfast,pulse,2,9,0.5,0.3\n"
                                                 "fast,join,3,30,0,0\n", "t"); },
           "pulse file with times running back");
    throws([&] { parse_model_pulses(header + "fast,pulse,1,10,0.5,0.3\nfast,join,2,20,0,0\n"
                                                 "fast,pulse,3,30,0.5,0.3\n", "after"); },
           "pulse file with a pulse after the join");
    throws([&] { parse_model_pulses(header + "fast,join,2,20,0,0\n", "bare"); },
           "pulse file with a join and no pulses");
    throws([&] { parse_model_pulses(header + "fast,pulse,1,10,0,0\nfast,join,2,20,0,0\n", "none"); },
           "pulse file with neither UP nor DN");
}

void test_longest_lead()
{
    const std::vector<ModelAcquisition> runs = {
        acquisition({0.2 * ns, -1.3 * ns, 0.0}, 20 * ns, 5 * ns),
        acquisition({0.9 * ns, 0.1 * ns}, 20 * ns, 5 * ns)};
    near(longest_lead(runs), 1.3 * ns, 1e-18, "longest lead, either sign");
    near(longest_lead({}), 0.0, 1e-18, "longest lead of no acquisitions");
}

void test_schedule()
{
    const JoinSchedule s = standard_join_schedule(0.34e-9, 1.71e-9);
    check(s.pulses.size() == 8, "schedule, two aligned pairs and six leads");
    check(!s.pulses[0].measured, "schedule, first aligned pair not measured");
    for (size_t k = 1; k < s.pulses.size(); ++k)
        check(s.pulses[k].measured, "schedule, cycle " + std::to_string(k) + " measured");
    near(s.lead(0), 0.0, 1e-18, "schedule, first pair aligned");
    near(s.lead(1), 0.0, 1e-18, "schedule, aligned lead");
    near(s.lead(2), 1e-9 - 0.34e-9, 1e-18, "schedule, UP lead is width less reset");
    near(s.lead(3), -(1e-9 - 0.34e-9), 1e-18, "schedule, DN lead negative");
    near(s.lead(7), -(4e-9 - 0.34e-9), 1e-18, "schedule, longest DN lead");
    check(s.window_to(3) == s.window_from(4), "schedule, windows follow on");
    check(s.pulse_start(6) + 4e-9 < s.share_rise(6), "schedule, 4 ns pulse ends before SHARE rises");
    check(s.window_from(0) > s.share_fall(0), "schedule, window starts with SHARE low");
    JoinSchedule wide = s;
    wide.pulses[2].width = 12e-9;
    throws([&] { wide.check(); }, "schedule, pulse into SHARE");
    JoinSchedule narrow = s;
    narrow.pulses[2].width = 0.2e-9;
    throws([&] { narrow.check(); }, "schedule, leading pulse under the reset width");
    JoinSchedule empty = s;
    empty.pulses[3].width = 0;
    throws([&] { empty.check(); }, "schedule, cycle without a pulse");
    JoinSchedule late = s;
    late.pulses[4].measured = false;
    throws([&] { late.check(); }, "schedule, a later cycle not measured");

    // leading pairs up to the first that reaches the longest lead
    auto cycles = [](double longest) {
        return standard_join_schedule(0.34e-9, longest).pulses.size();
    };
    check(cycles(1.28e-9) == 6, "schedule, 2 ns reaches 1.28 ns");
    check(cycles(1.6599e-9) == 6, "schedule, 2 ns just reaches");
    check(cycles(1.6601e-9) == 8, "schedule, 4 ns past 2 ns");
    check(cycles(0.3e-9) == 4, "schedule, 1 ns alone");
    check(cycles(5e-9) == 8, "schedule, every pair past 4 ns");
}

}  // namespace

int main()
{
    const std::vector<std::function<void()>> tests = {test_charge_table, test_halves,
                                                      test_window_charge, test_worst,
                                                      test_model_pulses, test_longest_lead,
                                                      test_schedule};
    return run_tests(tests);
}
