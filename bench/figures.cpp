#include "figures.hpp"

#include <algorithm>
#include <fstream>
#include <iomanip>
#include <stdexcept>

namespace habsp {

namespace {

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    auto after = std::lower_bound(time.begin(), time.end(), t);
    if (after == time.begin())
        return value.front();
    if (after == time.end())
        return value.back();
    const size_t i = static_cast<size_t>(after - time.begin());
    const double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

// Last REF edge at or before a time, -1 before the first
int cycle_at(const std::vector<double>& ref_edges, double t)
{
    return static_cast<int>(std::upper_bound(ref_edges.begin(), ref_edges.end(), t) -
                            ref_edges.begin()) -
           1;
}

// Rising edges of REF at the IP and of DIV, at half the supply
struct RefDivEdges {
    std::vector<double> ref;
    std::vector<double> div;
};

RefDivEdges ref_div_edges(const Waveform& wave, double vdd)
{
    return {rising_edges(wave.time, wave.column("ref_ip"), 0.5 * vdd),
            rising_edges(wave.time, wave.column("xpll.div"), 0.5 * vdd)};
}

}  // namespace

LoopFigures loop_figures(const Waveform& wave, const Schedule& schedule, double vdd)
{
    for (const std::string& key : loop_vector_keys)
        wave.column(key);
    const double threshold = 0.5 * vdd;

    // phase error per reference cycle
    const RefDivEdges edges = ref_div_edges(wave, vdd);
    const std::vector<double>& ref_edges = edges.ref;
    const std::vector<double>& div_edges = edges.div;
    if (static_cast<int>(ref_edges.size()) != schedule.edges())
        throw std::runtime_error("expected " + std::to_string(schedule.edges()) +
                                 " REF edges, found " + std::to_string(ref_edges.size()));

    LoopFigures figures;
    for (const CyclePhase& cycle : phase_errors(ref_edges, div_edges, schedule.ref_period))
        if (cycle.cycle >= schedule.first_compared())
            figures.cycles.push_back(cycle);
    if (figures.cycles.size() < 20)
        throw std::runtime_error("only " + std::to_string(figures.cycles.size()) +
                                 " cycles have a DIV edge");

    std::vector<double> phase;
    for (const CyclePhase& cycle : figures.cycles) {
        phase.push_back(cycle.phase_ps);
        figures.vctrl.push_back(value_at(wave.time, wave.column("xpll.vctrl"), cycle.ref_time));
        figures.fast_gear.push_back(
            value_at(wave.time, wave.column("gear_ip"), cycle.ref_time) > threshold ? 1 : 0);
        figures.locked.push_back(
            value_at(wave.time, wave.column("v(lock)"), cycle.ref_time) > threshold ? 1 : 0);
    }

    // the logic's gear return and LOCK, as edges after the first REF edge
    const std::vector<double> gear = wave.column("gear_ip");
    std::vector<double> gear_low(gear.size());
    for (size_t i = 0; i < gear.size(); ++i)
        gear_low[i] = vdd - gear[i];
    for (double t : rising_edges(wave.time, gear_low, threshold)) {
        if (t > ref_edges.front()) {
            figures.return_time = t;
            figures.return_cycle = cycle_at(ref_edges, t);
            break;
        }
    }
    for (double t : rising_edges(wave.time, wave.column("v(lock)"), threshold)) {
        if (t > ref_edges.front()) {
            figures.lock_cycle = cycle_at(ref_edges, t);
            break;
        }
    }

    // An unlocked run has no settled cycle, so its loop phase and power are taken
    // over the last ten cycles instead.
    figures.settled = settled_cycles(phase);
    figures.averaged =
        figures.settled >= 2 ? figures.settled : std::min<int>(10, static_cast<int>(phase.size()));
    figures.loop_phase_ps = mean_phase(phase, figures.averaged);

    const double start = figures.cycles[figures.cycles.size() - figures.averaged].ref_time;
    const double stop = figures.cycles.back().ref_time;
    figures.power_w = average_power(wave.time, wave.column("vip"), vdd, start, stop);
    return figures;
}

JoinSample join_sample(const Waveform& wave, double return_time, const std::string& share_key,
                       const std::vector<std::string>& filter_keys, double vdd)
{
    if (filter_keys.size() != 4)
        throw std::runtime_error("join_sample: needs the four filter nets");
    JoinSample sample;
    bool found = false;
    for (double t : rising_edges(wave.time, wave.column(share_key), 0.5 * vdd)) {
        if (t > return_time) {
            sample.time = t;
            found = true;
            break;
        }
    }
    if (!found)
        throw std::runtime_error("no SHARE edge after the gear return");

    // The switches move a gate delay after SHARE crosses, so 0.2 ns before it the
    // halves still hold what the last pump pulse and sharing left.
    const double at = sample.time - 0.2e-9;
    double* values[] = {&sample.cp_a, &sample.cp_b, &sample.ci_a, &sample.ci_b};
    for (size_t i = 0; i < 4; ++i)
        *values[i] = value_at(wave.time, wave.column(filter_keys[i]), at);
    return sample;
}

double gear_residual(const LoopFigures& figures)
{
    for (size_t i = figures.cycles.size(); i-- > 0;)
        if (figures.cycles[i].cycle <= figures.return_cycle)
            return figures.cycles[i].phase_ps - figures.loop_phase_ps;
    throw std::runtime_error("no compared cycle before the gear return");
}

double probe_phase(const Waveform& wave, const Schedule& schedule, double vdd)
{
    const RefDivEdges edges = ref_div_edges(wave, vdd);
    for (const CyclePhase& cycle : phase_errors(edges.ref, edges.div, schedule.ref_period))
        if (cycle.cycle == schedule.first_compared())
            return cycle.phase_ps * 1e-12;
    throw std::runtime_error("the check probe has no DIV edge near REF edge " +
                             std::to_string(schedule.first_compared()) + " (" +
                             std::to_string(edges.ref.size()) + " REF and " +
                             std::to_string(edges.div.size()) + " DIV edges)");
}

CheckFigures check_figures(const Waveform& wave, const Schedule& schedule, double vdd)
{
    const double threshold = 0.5 * vdd;
    const RefDivEdges edges = ref_div_edges(wave, vdd);
    const std::vector<double>& ref_edges = edges.ref;
    const std::vector<double>& div_edges = edges.div;
    const std::vector<double> clock_edges =
        rising_edges(wave.time, wave.column("xpll.ck"), threshold);
    if (static_cast<int>(ref_edges.size()) != schedule.edges())
        throw std::runtime_error("expected " + std::to_string(schedule.edges()) +
                                 " REF edges, found " + std::to_string(ref_edges.size()));

    // The switch driver's flops take their first state at the first SHARE edge after the
    // release, which disturbs VCTRL in the first compared cycle, so that cycle is not judged.
    CheckFigures figures;
    std::vector<double> phase;
    std::vector<double> before;
    std::vector<double> after;
    std::vector<double> marks;
    const std::vector<double>& vctrl = wave.column("xpll.vctrl");
    for (const CyclePhase& cycle : phase_errors(ref_edges, div_edges, schedule.ref_period)) {
        if (cycle.cycle < schedule.first_compared())
            continue;
        figures.cycles.push_back(cycle);
        marks.push_back(cycle.div_time);
        if (cycle.cycle == schedule.first_compared())
            continue;
        phase.push_back(cycle.phase_ps);
        before.push_back(value_at(wave.time, vctrl, std::min(cycle.ref_time, cycle.div_time) - 0.2e-9));
        after.push_back(value_at(wave.time, vctrl, std::max(cycle.ref_time, cycle.div_time) + 1e-9));
    }
    if (static_cast<int>(figures.cycles.size()) < schedule.check_cycles - 1)
        throw std::runtime_error("only " + std::to_string(figures.cycles.size()) +
                                 " cycles of the check run have a DIV edge");

    figures.clock_counts = edges_per_interval(clock_edges, marks);
    for (int count : figures.clock_counts)
        if (count != 2 * schedule.m)
            ++figures.count_errors;
    figures.corrections = corrections(phase, before, after, 50.0);

    const std::vector<double>& lock = wave.column("v(lock)");
    figures.lock_held = true;
    for (size_t i = 0; i < wave.time.size(); ++i)
        if (wave.time[i] >= figures.cycles.front().ref_time && lock[i] < threshold)
            figures.lock_held = false;

    const size_t averaged = std::min<size_t>(5, figures.cycles.size() - 1);
    const double start = figures.cycles[figures.cycles.size() - 1 - averaged].ref_time;
    figures.power_w =
        average_power(wave.time, wave.column("vip"), vdd, start, figures.cycles.back().ref_time);
    return figures;
}

void write_phase_csv(const std::string& path, const LoopFigures& figures)
{
    std::ofstream csv(path);
    csv << "cycle,ref_ns,phase_ps,vctrl_v,fast_gear,lock,settled\n";
    csv << std::fixed;
    const size_t count = figures.cycles.size();
    for (size_t i = 0; i < count; ++i) {
        const CyclePhase& cycle = figures.cycles[i];
        csv << cycle.cycle << "," << std::setprecision(4) << cycle.ref_time * 1e9 << ","
            << std::setprecision(2) << cycle.phase_ps << "," << std::setprecision(5)
            << figures.vctrl[i] << "," << figures.fast_gear[i] << "," << figures.locked[i] << ","
            << (i + static_cast<size_t>(figures.settled) >= count ? 1 : 0) << "\n";
    }
    if (!csv)
        throw std::runtime_error("cannot write " + path);
}

}  // namespace habsp
