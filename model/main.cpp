// Habsp loop model

#include "controller.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "params.hpp"
#include "runs.hpp"
#include "transfer.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

using namespace model;

namespace {

const char* const usage_text =
    "usage: habsp_model --params FILE MODE [options]\n"
    "modes:\n"
    "  --figures               bandwidth, peaking, lock time, cold start, jitter, gear step\n"
    "  --step phase|frequency  step response of the loop held at its lock point\n"
    "  --schedule              the loop bench's schedule with the logic\n"
    "  --transfer              sampled transfer function against REF phase modulation\n"
    "  --pulses                PFD pulses of the fast gear in the worst acquisitions, to --csv\n"
    "  --fit-gain FILE         least-squares gain against a record of phase errors (cycle,phase_ps)\n"
    "options:\n"
    "  --m N                   divide ratio M, 6 to 9 (default 9)\n"
    "  --logic NAME            verilated or stand-in (default verilated when built in)\n"
    "  --seed N                seed of the VCO start phases (default 1)\n"
    "  --csv FILE              per-cycle phase errors (default model_step.csv or model_schedule.csv)\n"
    "  --up-scale X, --down-scale X, --aux-scale X, --aux-up-scale X, --cap-a-scale X,\n"
    "  --cap-b-scale X, --gain X\n"
    "                          mismatch and gain scales for --step and --schedule (default 1)\n"
    "step:\n"
    "  --gear normal|fast      gear held during the step (default normal)\n"
    "  --size X                phase step in ps (default 500) or frequency step in ppm (default 2000)\n"
    "  --settle N              cycles before the step (default 20)\n"
    "  --cycles N              cycles after the step (default 200)\n"
    "schedule (cycles counted from the REF edge that releases the divider):\n"
    "  --band B --vctrl V      preset band and VCTRL (default: searched band, 2M x fref)\n"
    "  --start-phase-ps X      phase error of the first compared edge (default as it falls)\n"
    "  --step-ps X             REF phase steps, positive delays REF (default 500)\n"
    "  --first-step N          cycle of the fast-gear step (default 20)\n"
    "  --second-step N         cycle of the normal-gear step (default 100)\n"
    "  --cycles N              cycles in all (default 250)\n"
    "  --join-step-v X         also print the phase excursion of a VCTRL step X at the join\n"
    "fit-gain (the record's first row is the stepped cycle, REF delayed by --step-ps from it on):\n"
    "  --band B                band of the record (required)\n"
    "  --settled-ps X          settled phase error of the run that made the record (required)\n"
    "  --filter-dv A,B,C,D     Cp_a, Cp_b, Ci_a and Ci_b 0.2 ns before that cycle's pulse, less\n"
    "                          the same in that run's settled state (required)\n"
    "  --gear normal|fast      gear held through the record (default normal)\n";

struct Options {
    std::string params;
    std::string mode;
    std::string step_kind;
    std::string logic;
    std::string csv;
    int m = 9;
    unsigned seed = 1;
    bool fast = false;
    double size = std::nan("");
    int settle = 20;
    int cycles = -1;
    int band = -1;
    double vctrl = std::nan("");
    double start_phase_ps = std::nan("");
    double step_ps = 500;
    int first_step = 20;
    int second_step = 100;
    double join_step_v = std::nan("");
    std::string record;
    std::vector<double> filter_dv;
    double settled_ps = std::nan("");
    Knobs knobs;
};

[[noreturn]] void usage(const std::string& message)
{
    throw ModelError(message + "\n" + usage_text);
}

double number(const std::string& text, const std::string& option)
{
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        usage("bad value '" + text + "' for " + option);
    return value;
}

int whole(const std::string& text, const std::string& option)
{
    const double value = number(text, option);
    if (value != std::floor(value) || std::fabs(value) > 1e9)
        usage("'" + text + "' for " + option + " is not a whole number");
    return static_cast<int>(value);
}

Options parse(int argc, char** argv)
{
    Options options;
    for (int i = 1; i < argc; ++i) {
        const std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc)
                usage(arg + " needs a value");
            return argv[++i];
        };
        auto set_mode = [&](const std::string& mode) {
            if (!options.mode.empty())
                usage("give one mode only");
            options.mode = mode;
        };

        if (arg == "--help" || arg == "-h") {
            std::cout << usage_text;
            std::exit(0);
        } else if (arg == "--params") {
            options.params = value();
        } else if (arg == "--figures" || arg == "--schedule" || arg == "--transfer" ||
                   arg == "--pulses") {
            set_mode(arg.substr(2));
        } else if (arg == "--step") {
            set_mode("step");
            options.step_kind = value();
            if (options.step_kind != "phase" && options.step_kind != "frequency")
                usage("--step takes phase or frequency");
        } else if (arg == "--m") {
            options.m = whole(value(), arg);
        } else if (arg == "--logic") {
            options.logic = value();
            if (options.logic != "verilated" && options.logic != "stand-in")
                usage("--logic takes verilated or stand-in");
        } else if (arg == "--seed") {
            options.seed = static_cast<unsigned>(whole(value(), arg));
        } else if (arg == "--csv") {
            options.csv = value();
        } else if (arg == "--gear") {
            const std::string gear = value();
            if (gear != "normal" && gear != "fast")
                usage("--gear takes normal or fast");
            options.fast = gear == "fast";
        } else if (arg == "--size") {
            options.size = number(value(), arg);
        } else if (arg == "--settle") {
            options.settle = whole(value(), arg);
        } else if (arg == "--cycles") {
            options.cycles = whole(value(), arg);
        } else if (arg == "--band") {
            options.band = whole(value(), arg);
        } else if (arg == "--vctrl") {
            options.vctrl = number(value(), arg);
        } else if (arg == "--start-phase-ps") {
            options.start_phase_ps = number(value(), arg);
        } else if (arg == "--step-ps") {
            options.step_ps = number(value(), arg);
        } else if (arg == "--first-step") {
            options.first_step = whole(value(), arg);
        } else if (arg == "--second-step") {
            options.second_step = whole(value(), arg);
        } else if (arg == "--up-scale") {
            options.knobs.up = number(value(), arg);
        } else if (arg == "--down-scale") {
            options.knobs.down = number(value(), arg);
        } else if (arg == "--aux-scale") {
            options.knobs.aux = number(value(), arg);
        } else if (arg == "--aux-up-scale") {
            options.knobs.aux_up = number(value(), arg);
        } else if (arg == "--cap-a-scale") {
            options.knobs.cap_a = number(value(), arg);
        } else if (arg == "--cap-b-scale") {
            options.knobs.cap_b = number(value(), arg);
        } else if (arg == "--gain") {
            options.knobs.gain = number(value(), arg);
        } else if (arg == "--fit-gain") {
            set_mode("fit-gain");
            options.record = value();
        } else if (arg == "--filter-dv") {
            std::istringstream list(value());
            std::string item;
            while (std::getline(list, item, ','))
                options.filter_dv.push_back(number(item, arg));
            if (options.filter_dv.size() != 4)
                usage("--filter-dv takes four voltages");
        } else if (arg == "--settled-ps") {
            options.settled_ps = number(value(), arg);
        } else if (arg == "--join-step-v") {
            options.join_step_v = number(value(), arg);
        } else {
            usage("unknown argument '" + arg + "'");
        }
    }
    if (options.params.empty())
        usage("--params FILE is required");
    if (options.mode.empty())
        usage("give a mode");
    check_m(options.m);
    if (options.band >= band_count)
        usage("--band must be 0 to 15");
    for (double scale : {options.knobs.up, options.knobs.down, options.knobs.aux,
                         options.knobs.aux_up, options.knobs.cap_a, options.knobs.cap_b,
                         options.knobs.gain})
        if (!(scale > 0))
            usage("scales must be positive");
    return options;
}

void figure(const std::string& name, double value, int digits = 4)
{
    std::ostringstream text;
    text << std::setprecision(digits) << value;
    std::cout << name << " = " << text.str() << std::endl;
}

std::unique_ptr<Controller> logic_for(const Options& options)
{
    if (options.logic == "stand-in")
        return make_stand_in();
    if (options.logic == "verilated")
        return make_verilated();
    return make_logic();
}

std::string logic_name(const Options& options) { return logic_for(options)->name(); }

// Lock time in s, or the run length when LOCK is not held at its end
double lock_or_length(const Acquisition& run, double length, const std::string& what)
{
    if (std::isfinite(run.lock_time))
        return run.lock_time;
    std::cerr << what << ": no LOCK held at the end of the " << length * 1e6
              << " us run, counted as the run length" << (run.cal_fail ? " (CAL_FAIL)" : "")
              << "\n";
    return length;
}

// Figures ---------------------------------------------------------------------

void transfer_figures(const Params& params)
{
    for (bool fast : {false, true}) {
        std::vector<double> bandwidths;
        std::vector<double> peaks;
        for (int m = first_m; m <= last_m; ++m) {
            const SampledLoop loop(loop_constants(params, m, fast));
            auto magnitude = [&](double hz) { return loop.magnitude(hz); };
            bandwidths.push_back(bandwidth_hz(magnitude, loop.nyquist()));
            peaks.push_back(peaking_db(magnitude, loop.nyquist()));
            std::cerr << (fast ? "fast" : "normal") << " gear, M = " << m << ": "
                      << bandwidths.back() / 1e6 << " MHz, " << peaks.back() << " dB, Kvco "
                      << lock_point(params, m).kvco / 1e6 << " MHz/V\n";
        }
        const std::string prefix = fast ? "fast_" : "";
        figure(prefix + "bw_min_mhz", smallest(bandwidths).value / 1e6);
        figure(prefix + "bw_max_mhz", largest(bandwidths).value / 1e6);
        figure(prefix + "peaking_db", largest(peaks).value);
    }
}

void lock_figures(const Params& params, const Options& options)
{
    const double length = 10e-6;
    std::vector<double> times;
    for (int m = first_m; m <= last_m; ++m) {
        const int band = searched_band(params, m);
        for (double error : {0.02, -0.02}) {
            AcquireSetup setup;
            setup.m = m;
            setup.band = band;
            setup.vctrl = vctrl_for_error(params, band, m, error);
            setup.length = length;
            setup.seed = options.seed;
            std::unique_ptr<Controller> logic = logic_for(options);
            const Acquisition run = acquire(params, *logic, setup);
            const std::string what = "lock, M = " + std::to_string(m) + ", band " +
                                     std::to_string(band) + ", error " +
                                     std::to_string(static_cast<int>(error * 100)) + " %";
            times.push_back(lock_or_length(run, length, what));
            std::cerr << what << ": " << times.back() * 1e6 << " us\n";
        }
    }
    figure("lock_time_us", largest(times).value * 1e6);
}

void cold_start_figures(const Params& params, const Options& options)
{
    const double length = 40e-6;
    std::vector<double> times;
    for (int m = first_m; m <= last_m; ++m) {
        AcquireSetup setup;
        setup.m = m;
        setup.length = length;
        setup.seed = options.seed;
        std::unique_ptr<Controller> logic = logic_for(options);
        const Acquisition run = acquire(params, *logic, setup);
        const std::string what = "cold start, M = " + std::to_string(m);
        times.push_back(lock_or_length(run, length, what));
        std::cerr << what << ": band " << run.band << ", " << times.back() * 1e6 << " us\n";
    }
    figure("cold_start_us", largest(times).value * 1e6);
}

void jitter_figures(const Params& params)
{
    if (!params.has_noise) {
        std::cerr << "no noise lists in " << params.source << ", so no random jitter estimate\n";
        return;
    }
    std::vector<double> totals;
    std::vector<JitterEstimate> estimates;
    for (int m = first_m; m <= last_m; ++m) {
        const LoopConstants constants = loop_constants(params, m, false);
        const SampledLoop loop(constants);
        estimates.push_back(estimate_jitter(
            params.noise[m], [&](double hz) { return loop.closed(hz); }, constants.f0,
            constants.icp, params.pfd_td_s, constants.ref_period));
        totals.push_back(estimates.back().total_s);
        std::cerr << "random jitter estimate, M = " << m << ": " << totals.back() * 1e12
                  << " ps rms\n";
    }
    const Worst worst = largest(totals);
    std::cout << "* rj figures are estimates from the phase-noise lists of " << params.source
              << ", at M = " << first_m + static_cast<int>(worst.index) << std::endl;
    figure("rj_rms_ps", worst.value * 1e12);
    figure("rj_ring_ps", estimates[worst.index].ring_s * 1e12);
    figure("rj_v2i_ps", estimates[worst.index].v2i_s * 1e12);
    figure("rj_pump_ps", estimates[worst.index].pump_s * 1e12);
}

void gear_step_figures(const Params& params, const Options& options)
{
    struct Case {
        const char* name;
        Knobs knobs;
    };
    std::vector<Case> cases;
    for (double aux : {0.01, -0.01, 0.03, -0.03}) {
        Knobs knobs;
        knobs.aux = 1.0 + aux;
        cases.push_back({aux > 0 ? "aux pump high" : "aux pump low", knobs});
    }
    for (double aux_up : {0.01, -0.01, 0.03, -0.03}) {
        Knobs knobs;
        knobs.aux_up = 1.0 + aux_up;
        cases.push_back({aux_up > 0 ? "aux UP high" : "aux UP low", knobs});
    }
    for (double cap : {0.01, -0.01}) {
        Knobs knobs;
        knobs.cap_b = 1.0 + cap;
        cases.push_back({cap > 0 ? "b half capacitors high" : "b half capacitors low", knobs});
    }

    std::vector<double> steps;
    for (int m : {first_m, last_m}) {
        const int band = searched_band(params, m);
        const double residual = search_residual(params, band, m);
        const double per_volt = phase_per_volt(params, m);
        for (double sign : {1.0, -1.0}) {
            for (const Case& item : cases) {
                AcquireSetup setup;
                setup.m = m;
                setup.band = band;
                setup.vctrl = vctrl_for_error(params, band, m, sign * residual);
                setup.knobs = item.knobs;
                setup.length = 12e-6;
                setup.seed = options.seed;
                std::unique_ptr<Controller> logic = logic_for(options);
                const Acquisition run = acquire(params, *logic, setup);
                std::ostringstream what;
                what << "gear step, M = " << m << ", error " << std::setprecision(3)
                     << sign * residual * 100 << " %, " << item.name << " by "
                     << std::fabs(item.knobs.aux * item.knobs.aux_up * item.knobs.cap_b - 1.0) * 100
                     << " %";
                if (run.joins.empty())
                    throw ModelError(what.str() + ": the logic did not return to the normal gear");
                const JoinRecord& join = run.joins.front();
                const double step = join.vctrl_after - join.vctrl_before;
                steps.push_back(std::fabs(step) * per_volt);
                std::cerr << what.str() << ": halves " << (join.other_half - join.vctrl_before) * 1e3
                          << " mV apart at cycle " << join.cycle - run.start_cycle
                          << ", VCTRL step " << step * 1e3 << " mV, " << steps.back() * 1e12
                          << " ps\n";
            }
        }
    }
    figure("gear_step_ps", largest(steps).value * 1e12);
}

int run_figures(const Params& params, const Options& options)
{
    transfer_figures(params);
    lock_figures(params, options);
    cold_start_figures(params, options);
    jitter_figures(params);
    gear_step_figures(params, options);
    return 0;
}

// Step response -----------------------------------------------------------------

void write_csv(const std::string& path, const std::vector<CyclePhase>& phases,
               const std::vector<CycleRecord>& cycles, int origin)
{
    std::ofstream out(path);
    if (!out)
        throw ModelError("cannot write " + path);
    out << "cycle,ref_time_ns,phase_ps,vctrl_v,fast_gear,lock\n";
    for (const CyclePhase& phase : phases) {
        const CycleRecord& record = cycles.at(static_cast<size_t>(phase.cycle));
        out << phase.cycle - origin << "," << std::setprecision(10) << phase.ref_time * 1e9
            << "," << std::setprecision(6) << phase.phase_ps << "," << record.vctrl << ","
            << (record.fast ? 1 : 0) << "," << (record.lock ? 1 : 0) << "\n";
    }
    if (!out)
        throw ModelError("failed writing " + path);
}

void settle_summary(const std::vector<CyclePhase>& phases, int from)
{
    std::vector<double> tail;
    for (const CyclePhase& phase : phases)
        if (phase.cycle >= from)
            tail.push_back(phase.phase_ps);
    if (tail.empty())
        throw ModelError("no compared cycles after the step");
    double peak = 0.0;
    for (double value : tail)
        if (std::fabs(value) > std::fabs(peak))
            peak = value;
    const int settled = settled_cycles(tail);
    figure("peak_phase_ps", peak);
    figure("settled_cycles", settled);
    if (settled > 0)
        figure("static_phase_ps", static_phase(tail, settled));
}

int run_step(const Params& params, const Options& options)
{
    const bool phase = options.step_kind == "phase";
    const double size = std::isfinite(options.size) ? options.size : (phase ? 500.0 : 2000.0);
    const int after = options.cycles > 0 ? options.cycles : 200;
    if (options.settle < 2)
        usage("--settle must be at least 2");

    HeldSetup setup;
    setup.m = options.m;
    setup.fast = options.fast;
    setup.knobs = options.knobs;
    if (phase)
        setup.reference.phase_steps.push_back({options.settle, size * 1e-12});
    else {
        setup.reference.frequency_step_cycle = options.settle;
        setup.reference.frequency_step = size * 1e-6;
    }
    const HeldRun run = run_held(params, setup, options.settle + after);

    const std::string path = options.csv.empty() ? "model_step.csv" : options.csv;
    write_csv(path, run.phases, run.cycles, options.settle);
    std::cerr << "wrote " << path << " (" << run.phases.size() << " cycles, " << run.events
              << " events)\n";

    const LockPoint point = lock_point(params, options.m);
    figure("step_band", point.band);
    figure("step_vctrl_v", point.vctrl);
    figure("step_kvco_mhz_per_v", point.kvco / 1e6);
    settle_summary(run.phases, options.settle);
    return 0;
}

// Loop bench schedule -------------------------------------------------------------

int run_schedule(const Params& params, const Options& options)
{
    const int total = options.cycles > 0 ? options.cycles : 250;
    if (!(0 < options.first_step && options.first_step < options.second_step &&
          options.second_step < total))
        usage("the schedule needs 0 < first step < second step < cycles");

    AcquireSetup setup;
    setup.m = options.m;
    setup.band = options.band >= 0 ? options.band : lock_point(params, options.m).band;
    setup.vctrl = std::isfinite(options.vctrl)
                      ? options.vctrl
                      : vctrl_for_error(params, setup.band, options.m, 0.0);
    if (std::isfinite(options.start_phase_ps))
        setup.first_phase = options.start_phase_ps * 1e-12;
    setup.seed = options.seed;
    setup.knobs = options.knobs;
    setup.phase_steps = {{options.first_step, options.step_ps * 1e-12},
                         {options.second_step, options.step_ps * 1e-12}};
    setup.length = (total + 2) * params.ref_period();

    std::unique_ptr<Controller> logic = logic_for(options);
    const Acquisition run = acquire(params, *logic, setup);
    const int origin = run.release_cycle;
    if (origin < 0)
        throw ModelError("the logic never closed the loop in ACQUIRE");

    std::vector<CyclePhase> phases;
    for (const CyclePhase& phase : run.phases)
        if (phase.cycle > origin && phase.cycle <= origin + total)
            phases.push_back(phase);
    const std::string path = options.csv.empty() ? "model_schedule.csv" : options.csv;
    write_csv(path, phases, run.cycles, origin);
    std::cerr << "wrote " << path << " (" << phases.size() << " cycles, " << run.events
              << " events)\n";

    figure("schedule_band", setup.band);
    figure("schedule_vctrl_v", setup.vctrl);
    if (!phases.empty())
        figure("first_phase_ps", phases.front().phase_ps);

    // the join and what it does to the phase
    const double per_volt = phase_per_volt(params, options.m);
    figure("phase_per_mv_ps", per_volt * 1e-3 * 1e12);
    if (run.joins.empty()) {
        std::cerr << "the logic did not return to the normal gear in this run\n";
    } else {
        const JoinRecord& join = run.joins.front();
        const double step = join.vctrl_after - join.vctrl_before;
        figure("return_cycle", join.cycle - origin);
        for (const CyclePhase& phase : phases)
            if (phase.cycle == join.cycle)
                figure("return_phase_ps", phase.phase_ps);
        figure("join_halves_mv", (join.other_half - join.vctrl_before) * 1e3);
        figure("join_step_mv", step * 1e3);
        figure("gear_step_ps", std::fabs(step) * per_volt * 1e12);
    }
    if (std::isfinite(options.join_step_v))
        figure("gear_step_for_join_ps", std::fabs(options.join_step_v) * per_volt * 1e12);

    std::vector<CyclePhase> final_part;
    for (const CyclePhase& phase : phases)
        if (phase.cycle > origin + options.second_step)
            final_part.push_back(phase);
    settle_summary(final_part, origin + options.second_step);
    figure("lock_at_end", run.cycles.back().lock ? 1 : 0);
    return 0;
}

// Fast-gear pulses --------------------------------------------------------------------

// The acquisitions that part the filter halves most, at M: 2 % either side of the
// target and half a band step plus one count either side. Every PFD pulse pair of the
// fast gear up to the join goes to the CSV, with the join as its last row.
int run_pulses(const Params& params, const Options& options)
{
    if (options.csv.empty())
        usage("--pulses needs --csv FILE");
    const int band = searched_band(params, options.m);
    const double residual = search_residual(params, band, options.m);
    const std::vector<std::pair<std::string, double>> cases = {{"error_plus_2pct", 0.02},
                                                               {"error_minus_2pct", -0.02},
                                                               {"band_plus", residual},
                                                               {"band_minus", -residual}};

    std::ofstream out(options.csv);
    if (!out)
        throw ModelError("cannot write " + options.csv);
    out << "acquisition,kind,cycle,time_ns,up_ns,down_ns\n";
    for (const auto& [name, error] : cases) {
        AcquireSetup setup;
        setup.m = options.m;
        setup.band = band;
        setup.vctrl = vctrl_for_error(params, band, options.m, error);
        setup.knobs = options.knobs;
        setup.length = 12e-6;
        setup.seed = options.seed;
        std::unique_ptr<Controller> logic = logic_for(options);
        const Acquisition run = acquire(params, *logic, setup);
        if (run.joins.empty())
            throw ModelError(name + ": the logic did not return to the normal gear");
        const JoinRecord& join = run.joins.front();

        int count = 0;
        double longest = 0.0;
        for (const PulseRecord& pulse : run.pulses) {
            if (!pulse.fast || pulse.time > join.time)
                continue;
            out << name << ",pulse," << pulse.cycle << "," << std::setprecision(12)
                << pulse.time * 1e9 << "," << std::setprecision(8) << pulse.up * 1e9 << ","
                << pulse.down * 1e9 << "\n";
            longest = std::max(longest, std::fabs(pulse.up - pulse.down));
            ++count;
        }
        out << name << ",join," << join.cycle << "," << std::setprecision(12) << join.time * 1e9
            << ",0,0\n";
        if (count == 0)
            throw ModelError(name + ": no PFD pulse in the fast gear");
        figure(name + "_vctrl_v", setup.vctrl);
        figure(name + "_pulses", count);
        figure(name + "_longest_lead_ns", longest * 1e9);
        figure(name + "_join_cycle", join.cycle - run.start_cycle);
        figure(name + "_model_halves_mv", (join.other_half - join.vctrl_before) * 1e3);
    }
    if (!out)
        throw ModelError("failed writing " + options.csv);
    figure("band", band);
    figure("band_residual_pct", residual * 100);
    figure("phase_per_mv_ps", phase_per_volt(params, options.m) * 1e-3 * 1e12);
    return 0;
}

// Gain fit against another run ---------------------------------------------------------

// cycle,phase_ps rows with a header line, cycles consecutive
std::vector<std::pair<int, double>> read_record(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw ModelError("cannot read " + path);
    std::vector<std::pair<int, double>> rows;
    std::string line;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        if (number_of_line == 1 || line.empty())
            continue;
        const size_t comma = line.find(',');
        char* end = nullptr;
        const long cycle = comma == std::string::npos ? 0 : std::strtol(line.c_str(), &end, 10);
        const bool cycle_ok = comma != std::string::npos && end == line.c_str() + comma;
        const std::string phase_text = cycle_ok ? line.substr(comma + 1) : "";
        const double phase = std::strtod(phase_text.c_str(), &end);
        if (!cycle_ok || phase_text.empty() || *end != '\0' || !std::isfinite(phase))
            throw ModelError(path + ":" + std::to_string(number_of_line) + ": not cycle,phase_ps");
        if (!rows.empty() && cycle != rows.back().first + 1)
            throw ModelError(path + ":" + std::to_string(number_of_line) + ": cycle " +
                             std::to_string(cycle) + " does not follow " +
                             std::to_string(rows.back().first));
        rows.push_back({static_cast<int>(cycle), phase * 1e-12});
    }
    return rows;
}

int run_fit_gain(const Params& params, const Options& options)
{
    if (options.band < 0 || options.filter_dv.size() != 4 || !std::isfinite(options.settled_ps))
        usage("--fit-gain needs --band, --settled-ps and --filter-dv");

    // The record and the model are each taken from their own settled state, because the
    // model's lock point lies where its five-point table puts it and its settled phase where
    // the measured offset puts it.
    const double settled = settled_phase(params, options.m);
    const double lock_vctrl = vctrl_for_error(params, options.band, options.m, 0.0);
    const std::vector<std::pair<int, double>> rows = read_record(options.record);
    std::vector<double> measured;
    for (const auto& row : rows)
        measured.push_back(row.second - options.settled_ps * 1e-12 + settled);

    ReplaySetup setup;
    setup.m = options.m;
    setup.band = options.band;
    setup.fast = options.fast;
    for (size_t i = 0; i < 4; ++i)
        setup.volts[i] = lock_vctrl + options.filter_dv[i];
    setup.first_phase = measured.front();
    setup.step = options.step_ps * 1e-12;
    setup.knobs = options.knobs;
    const GainFit fit = fit_gain(params, setup, measured);

    if (!options.csv.empty()) {
        const std::vector<double> unity = replay(params, setup, static_cast<int>(measured.size()));
        setup.knobs.gain *= fit.gain;
        const std::vector<double> fitted = replay(params, setup, static_cast<int>(measured.size()));
        std::ofstream out(options.csv);
        out << "cycle,measured_ps,model_ps,fitted_ps\n";
        for (size_t k = 0; k < measured.size(); ++k)
            out << rows[k].first << "," << measured[k] * 1e12 << "," << unity[k] * 1e12 << ","
                << fitted[k] * 1e12 << "\n";
        if (!out)
            throw ModelError("failed writing " + options.csv);
    }
    figure("fit_cycles", static_cast<double>(measured.size()));
    figure("model_settled_phase_ps", settled * 1e12);
    figure("model_lock_vctrl_v", lock_vctrl);
    figure("gain_ratio", fit.gain);
    figure("fit_rms_ps", fit.rms * 1e12);
    figure("fit_rms_at_unity_ps", fit.rms_at_unity * 1e12);
    return 0;
}

// Transfer function check ------------------------------------------------------------

int run_transfer(const Params& params, const Options& options)
{
    double worst = 0.0;
    for (bool fast : {false, true}) {
        for (double gain : {0.55, 1.0, 1.6}) {
            const SampledLoop loop(loop_constants(params, options.m, fast, gain));
            const double bandwidth =
                bandwidth_hz([&](double hz) { return loop.magnitude(hz); }, loop.nyquist());
            for (double share : {0.5, 1.0, 1.5, 2.0}) {
                // on the grid of the 1000-cycle record, so it holds whole periods
                const double grid = 1.0 / (1000 * params.ref_period());
                const double hz = std::max(1.0, std::round(share * bandwidth / grid)) * grid;
                const double expected = loop.magnitude(hz);
                const double measured = measured_magnitude(params, options.m, fast, gain, hz);
                const double error = 100.0 * (measured / expected - 1.0);
                worst = std::max(worst, std::fabs(error));
                std::cerr << (fast ? "fast" : "normal") << " gear, gain " << gain << ", "
                          << std::setprecision(4) << hz / 1e6 << " MHz: |H| " << expected
                          << ", measured " << measured << ", error " << std::setprecision(2)
                          << error << " %\n";
            }
        }
    }
    figure("transfer_error_pct", worst, 3);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        const Options options = parse(argc, argv);
        const Params params = read_params(options.params);
        if (!params.whole_table && options.mode != "schedule" && options.mode != "fit-gain")
            throw ModelError(options.params + " holds only the bands near one target, which "
                             "serves --schedule and --fit-gain alone");
        const bool held =
            options.mode == "step" || options.mode == "transfer" || options.mode == "fit-gain";
        if (options.mode == "pulses")
            std::cout << "* loop model, logic: " << logic_name(options) << ", parameters: "
                      << options.params << " (corner " << params.corner << ")" << std::endl;
        if (options.mode == "pulses")
            return run_pulses(params, options);
        const std::string logic = held ? "outputs held at the lock point" : logic_name(options);
        std::cout << "* loop model, logic: " << logic << ", parameters: "
                  << options.params << " (corner " << params.corner << ")" << std::endl;
        if (options.mode == "figures")
            return run_figures(params, options);
        if (options.mode == "step")
            return run_step(params, options);
        if (options.mode == "schedule")
            return run_schedule(params, options);
        if (options.mode == "fit-gain")
            return run_fit_gain(params, options);
        return run_transfer(params, options);
    } catch (const std::exception& error) {
        std::cerr << "habsp_model: " << error.what() << "\n";
        return 1;
    }
}
