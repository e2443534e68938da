// Habsp model bench: block measurements at one corner, the model's parameters, the model

#include "characterise.hpp"
#include "deck.hpp"
#include "jobs.hpp"
#include "measure.hpp"
#include "netlist.hpp"
#include "ngspice.hpp"
#include "program.hpp"
#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iomanip>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/resource.h>
#include <thread>
#include <unistd.h>
#include <vector>

namespace fs = std::filesystem;
using namespace habsp;

namespace {

const std::vector<std::string> cells = {"bias", "pfd",    "pump_filter", "v2i",
                                        "ring", "outbuf", "divider"};
const std::vector<int> ratios = {6, 7, 8, 9};
const std::vector<double> band_points = {0.1, 0.3, 0.45, 0.55, 0.65, 0.8, 1.1};
const double window_low = 0.30;
const double window_centre = 0.55;
const double window_high = 0.80;
const double ref_hz = 50e6;
const double pi = 3.14159265358979323846;

struct Options {
    std::string corner;
    std::string netlist;
    std::string work;
    std::string params_out;
    std::string model;
    std::string regenerate;
    std::string committed;
    FilterNets filter;
    int jobs = 3;
    bool loop_only = false;
    std::vector<std::string> noise_corners;  // empty: every corner
    int loop_band = -1;                      // with --loop-only: the bands near this one
    int loop_m = -1;                         // with --loop-only: this divide ratio's target
};

const char* const usage_text =
    "usage: habsp_model_bench [options]\n"
    "  --corner NAME        tt, ss or ff when run outside signoff (default $SIGNOFF_CORNER or tt)\n"
    "  --netlist FILE       transistor subcircuits (default $SIGNOFF_NETLIST or spice/CELL.spice)\n"
    "  --work DIR           work folder (default $SIGNOFF_DIR or build/model-CORNER)\n"
    "  --params-out FILE    parameter file (default WORK/habsp.params)\n"
    "  --model PROGRAM      the loop model (default habsp_model beside this program)\n"
    "  --filter-nets A,B,C  Cp_b, Ci_a and Ci_b nets under the pump_filter instance xpf\n"
    "                       (default xpf.cpb,xpf.xfilt.cia,xpf.xfilt.cib)\n"
    "  --regenerate TEXT    command named on the parameter file's first line\n"
    "  --committed FILE     committed parameter file to compare with (default\n"
    "                       model/params/CORNER.params; not read with --loop-only)\n"
    "  --jobs N             ngspice runs at once (default 3)\n"
    "  --loop-only          what the loop bench reads: no noise runs and no model run\n"
    "  --noise-corners A,B  run the noise runs only at these corners (default every corner)\n"
    "  --loop-band B        with --loop-only and --loop-m: bands B-1 to B+1 and the target of\n"
    "  --loop-m M           M alone, which is all the loop bench's comparison reads\n";

Options parse(int argc, char** argv)
{
    Options options;
    std::ostringstream command;
    for (int i = 0; i < argc; ++i)
        command << (i ? " " : "") << argv[i];
    options.regenerate = command.str();
    for (int i = 1; i < argc; ++i) {
        const std::string option = argv[i];
        if (option == "--help" || option == "-h") {
            std::cout << usage_text;
            std::exit(0);
        }
        if (option == "--loop-only") {
            options.loop_only = true;
            continue;
        }
        if (i + 1 >= argc)
            throw std::runtime_error("option " + option + " needs a value\n" + usage_text);
        const std::string value = argv[++i];
        if (option == "--corner") {
            options.corner = value;
        } else if (option == "--netlist") {
            options.netlist = value;
        } else if (option == "--work") {
            options.work = value;
        } else if (option == "--params-out") {
            options.params_out = value;
        } else if (option == "--model") {
            options.model = value;
        } else if (option == "--regenerate") {
            options.regenerate = value;
        } else if (option == "--committed") {
            options.committed = value;
        } else if (option == "--loop-band") {
            options.loop_band = whole_number(value, option, 0, 15);
        } else if (option == "--loop-m") {
            options.loop_m = whole_number(value, option, 6, 9);
        } else if (option == "--noise-corners") {
            std::istringstream list(value);
            std::string corner;
            while (std::getline(list, corner, ','))
                if (!corner.empty())
                    options.noise_corners.push_back(corner);
            if (options.noise_corners.empty())
                throw std::runtime_error("--noise-corners needs at least one corner");
        } else if (option == "--jobs") {
            options.jobs = whole_number(value, option, 1, 64);
        } else if (option == "--filter-nets") {
            std::vector<std::string> nets;
            std::stringstream in(value);
            std::string net;
            while (std::getline(in, net, ','))
                nets.push_back(lower(net));
            if (nets.size() != 3)
                throw std::runtime_error("--filter-nets needs three nets: Cp_b, Ci_a, Ci_b");
            options.filter = {nets[0], nets[1], nets[2]};
        } else {
            throw std::runtime_error("unknown option " + option + "\n" + usage_text);
        }
    }
    if ((options.loop_band >= 0) != (options.loop_m >= 0))
        throw std::runtime_error("--loop-band and --loop-m come together");
    if (options.loop_band >= 0 && !options.loop_only)
        throw std::runtime_error("--loop-band and --loop-m serve --loop-only alone");
    return options;
}

// CPU seconds of every finished child process, ngspice runs included
double child_cpu_seconds()
{
    struct rusage usage;
    if (getrusage(RUSAGE_CHILDREN, &usage) != 0)
        throw std::runtime_error("cannot read the CPU time of the ngspice runs");
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
           1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

struct Setup {
    std::string work;
    std::string corner;
    double vdd = 0;
    double temp = 0;
    DeckFiles files;
    Library library;
};

Setup prepare(const Options& options)
{
    Setup setup;
    const std::string pdk_root = environment("PDK_ROOT");
    if (pdk_root.empty())
        throw std::runtime_error("PDK_ROOT is not set");
    setenv("PDK", "ihp-sg13g2", 1);

    setup.corner = options.corner;
    if (setup.corner.empty())
        setup.corner = environment("SIGNOFF_CORNER");
    if (setup.corner.empty())
        setup.corner = "tt";

    std::string work = options.work;
    if (work.empty())
        work = environment("SIGNOFF_DIR");
    if (work.empty())
        work = "build/model-" + setup.corner;
    fs::create_directories(work);
    setup.work = absolute(work);

    // corner header, supply and temperature
    std::string header = environment("SIGNOFF_HEADER");
    if (header.empty()) {
        const Corner corner = corner_by_name(setup.corner);
        header = setup.work + "/header.spice";
        write_file(header, corner_header(corner, pdk_root));
        setup.temp = corner.temp;
    } else {
        const std::string temp = environment("SIGNOFF_TEMP");
        if (temp.empty())
            throw std::runtime_error("SIGNOFF_HEADER is set but SIGNOFF_TEMP is not");
        setup.temp = spice_number(temp);
    }
    setup.files.header = absolute(header);
    setup.vdd = header_vdd(read_text(setup.files.header));
    if (std::isnan(setup.vdd) && !environment("SIGNOFF_VDD").empty())
        setup.vdd = spice_number(environment("SIGNOFF_VDD"));
    if (std::isnan(setup.vdd) || setup.vdd <= 0)
        throw std::runtime_error("no supply voltage in " + header + " or SIGNOFF_VDD");

    if (environment("SPICE_USERINIT_DIR").empty()) {
        const std::string folder = setup.work + "/init";
        fs::create_directories(folder);
        write_file(folder + "/.spiceinit",
                   read_text(pdk_root + "/ihp-sg13g2/libs.tech/ngspice/.spiceinit") +
                       "\nset num_threads=1\n");
        setenv("SPICE_USERINIT_DIR", folder.c_str(), 1);
    }

    // transistor netlist, included where it lies so its own includes still resolve
    std::string netlist = options.netlist.empty() ? environment("SIGNOFF_NETLIST") : options.netlist;
    std::string text = "* model bench netlist\n";
    if (!netlist.empty()) {
        text += ".include " + absolute(netlist) + "\n";
    } else {
        for (const std::string& cell : cells) {
            const std::string path = "spice/" + cell + ".spice";
            if (!fs::exists(path))
                throw std::runtime_error(path + " does not exist");
            text += ".include " + absolute(path) + "\n";
        }
    }
    setup.files.netlist = setup.work + "/model_netlist.spice";
    write_file(setup.files.netlist, text);
    setup.library.add_file(setup.files.netlist);
    for (const std::string& cell : cells)
        if (!setup.library.has(cell))
            throw std::runtime_error("no subcircuit " + cell + " in the netlist");

    std::set<std::string> present;
    for (const auto& entry : setup.library.subckts)
        present.insert(entry.first);
    const std::string stdcells =
        pdk_root + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
    setup.files.stdcells = setup.work + "/stdcells.spice";
    write_file(setup.files.stdcells, without_subckts(read_text(stdcells), present));
    setup.library.add_file(setup.files.stdcells);
    return setup;
}

SpiceRun run_deck(const Setup& setup, const std::string& name, const std::string& text)
{
    write_file(setup.work + "/" + name + ".sp", text);
    std::cerr << "ngspice " << name << ".sp\n";
    const SpiceRun run = run_ngspice(setup.work, name + ".sp", name + ".log");
    check_run(run, name + " run");
    return run;
}

// Frequency of CLKOUT in a wrdata file, 0 when the ring does not run
double clock_frequency(const std::string& path, double vdd, double from)
{
    const Waveform wave = read_wrdata(path);
    const std::vector<double> edges = rising_edges(wave.time, wave.column("clkout"), 0.5 * vdd);
    try {
        return frequency(edges, from);
    } catch (const std::exception&) {
        return 0.0;
    }
}

// The switch driver's flops under the pump_filter instance xpf, named so that they are
// found in an extracted pump_filter too: the slave latch node (net5 in the kit's flop,
// which Q follows) and Q. Q high is the fast gear for the gear flop and precharge off
// for the precharge flop.
struct SwitchFlop {
    std::string latch;
    std::string q;
};

std::vector<SwitchFlop> switch_flops(const Library& library)
{
    const std::vector<std::pair<std::string, std::string>> named = {
        {"xpf.xfilt.xfgr.net5", "xpf.fast"}, {"xpf.xfilt.xfpr.net5", "xpf.xfilt.prcb"}};
    std::vector<SwitchFlop> flops;
    for (const auto& [latch, q] : named) {
        const SwitchFlop flop{resolve_net(library, "pump_filter", latch),
                              resolve_net(library, "pump_filter", q)};
        if (flop.latch.empty() || flop.q.empty())
            throw std::runtime_error("switch driver flop nets " + latch + " and " + q +
                                     " not found under pump_filter");
        flops.push_back(flop);
    }
    return flops;
}

// Block measurements that need no band table
struct Blocks {
    std::map<int, double> up, dn, aux_up, aux_dn;
    std::map<int, std::vector<double>> pump_noise;
    double cp_a = 0, cp_b = 0, ci_a = 0, ci_b = 0, equaliser = 0, vmid = 0, vmid_ohm = 0;
    double td = 0, td_up = 0, td_dn = 0;
    std::map<int, DividerTiming> divider;
};

void measure_pump(const Setup& setup, const std::vector<double>& offsets, Blocks& blocks)
{
    const std::vector<SwitchFlop> flops = switch_flops(setup.library);
    std::vector<std::pair<std::string, double>> presets;
    std::vector<std::string> outputs;
    for (const SwitchFlop& flop : flops) {
        presets.push_back({flop.latch, setup.vdd});
        outputs.push_back(flop.q);
    }
    const SpiceRun run =
        run_deck(setup, "pump",
                 pump_deck(setup.files, setup.vdd, window_centre, presets, outputs, offsets,
                           "pump_noise_m"));
    const auto values = parse_measures(read_text(run.log_path), run.log_path);
    auto value = [&](const std::string& key) {
        auto found = values.find(key);
        if (found == values.end())
            throw std::runtime_error("pump run: no measure " + key + " in " + run.log_path);
        return found->second;
    };
    for (int m : ratios) {
        for (const char* pulse : {"up", "dn"}) {
            const std::string name = std::string(pulse) + "_m" + std::to_string(m);
            for (size_t f = 0; f < outputs.size(); ++f)
                if (value("flop" + std::to_string(f) + "_" + name) < 0.5 * setup.vdd)
                    throw std::runtime_error("pump run: switch driver flop " + flops[f].q +
                                             " did not hold its fast-gear state");
        }
        const std::string suffix = "_m" + std::to_string(m);
        // the holds take the current that the pumps push into each output
        blocks.up[m] = value("main_up" + suffix);
        blocks.dn[m] = -value("main_dn" + suffix);
        blocks.aux_up[m] = value("aux_up" + suffix);
        blocks.aux_dn[m] = -value("aux_dn" + suffix);
        for (double current : {blocks.up[m], blocks.dn[m], blocks.aux_up[m], blocks.aux_dn[m]})
            if (!(current > 0))
                throw std::runtime_error("pump run: a pump current at M = " + std::to_string(m) +
                                         " has the wrong sign or is zero");
        if (offsets.empty())
            continue;
        blocks.pump_noise[m] = spectrum_at(
            read_table(setup.work + "/pump_noise_m" + std::to_string(m) + ".txt", "frequency"),
            offsets);
    }
}

void measure_filter(const Setup& setup, const Options& options, Blocks& blocks)
{
    // the named nets must exist, so a renamed filter stops the bench; an extracted
    // pump_filter names them its own way
    FilterNets nets = options.filter;
    for (std::string* net : {&nets.cpb, &nets.cia, &nets.cib}) {
        const std::string found = resolve_net(setup.library, "pump_filter", *net);
        if (found.empty())
            throw std::runtime_error("filter node " + *net + " not found under pump_filter; name "
                                     "the nodes with --filter-nets");
        *net = found;
    }

    std::vector<std::string> flops;
    for (const SwitchFlop& flop : switch_flops(setup.library))
        flops.push_back(flop.q);
    const FilterSchedule s;
    run_deck(setup, "filter", filter_deck(setup.files, nets, flops, s, "filter_wave.txt"));
    const Table wave = read_table(setup.work + "/filter_wave.txt", "time");
    for (const std::string& flop : flops)
        if (sample(wave.x, wave.column(flop), s.charge_at) < 0.5 * setup.vdd)
            throw std::runtime_error("filter run: flop output " + flop +
                                     " is low, so the filter is not in the fast gear");

    const StepWindows cp_windows = step_windows(s, s.charge_at);
    const StepWindows ci_windows = step_windows(s, s.ci_charge_at);
    blocks.cp_a = step_capacitance(wave.x, wave.column("vctrl"), cp_windows, s.cp_charge);
    blocks.cp_b = step_capacitance(wave.x, wave.column(nets.cpb), cp_windows, s.cp_charge);
    blocks.ci_a = step_capacitance(wave.x, wave.column(nets.cia), ci_windows, s.ci_charge);
    blocks.ci_b = step_capacitance(wave.x, wave.column(nets.cib), ci_windows, s.ci_charge);
    blocks.equaliser = equaliser_resistance(wave.x, wave.column(nets.cia),
                                            wave.column(nets.cib), blocks.ci_a,
                                            blocks.ci_b, s.fit_from, s.fit_to);
    const std::vector<double>& vmid = wave.column("vmid");
    blocks.vmid = sample(wave.x, vmid, s.vmid_step_at - 0.2e-9);
    blocks.vmid_ohm = (sample(wave.x, vmid, s.stop) - blocks.vmid) / s.vmid_current;
    if (!(blocks.vmid_ohm > 0))
        throw std::runtime_error("filter run: VMID did not rise with the injected current");
}

void measure_pfd(const Setup& setup, Blocks& blocks)
{
    run_deck(setup, "pfd", pfd_deck(setup.files, "pfd_wave.txt"));
    const Table wave = read_table(setup.work + "/pfd_wave.txt", "time");
    // the first cycle starts from the operating point, so it is left out
    const double from = 2e-9 + 0.5 * pfd_ref_period;
    const std::vector<double> up = pulse_widths(wave.x, wave.column("up"), 0.5 * setup.vdd, from);
    const std::vector<double> dn = pulse_widths(wave.x, wave.column("dn"), 0.5 * setup.vdd, from);
    if (up.size() != static_cast<size_t>(pfd_cycles - 1) || dn.size() != up.size())
        throw std::runtime_error("pfd run: expected " + std::to_string(pfd_cycles - 1) +
                                 " UP and DN pulses, got " + std::to_string(up.size()) + " and " +
                                 std::to_string(dn.size()));
    double sum_up = 0, sum_dn = 0;
    for (size_t i = 0; i < up.size(); ++i) {
        sum_up += up[i];
        sum_dn += dn[i];
    }
    blocks.td_up = sum_up / up.size();
    blocks.td_dn = sum_dn / dn.size();
    blocks.td = 0.5 * (blocks.td_up + blocks.td_dn);
}

void measure_divider(const Setup& setup, Blocks& blocks)
{
    run_deck(setup, "divider", divider_deck(setup.files, setup.vdd, ratios, "divider_m"));
    for (int m : ratios) {
        const double period = 1.0 / (2.0 * m * ref_hz);
        const Table wave =
            read_table(setup.work + "/divider_m" + std::to_string(m) + ".txt", "time");
        const double half = 0.5 * setup.vdd;
        const std::vector<double> releases = crossings(wave.x, wave.column("rstb"), half, true);
        if (releases.empty())
            throw std::runtime_error("divider run: RSTB never rose");
        const DividerTiming timing =
            divider_timing(crossings(wave.x, wave.column("ck"), half, false), releases.front(),
                           crossings(wave.x, wave.column("div"), half, true),
                           crossings(wave.x, wave.column("share"), half, false), period);
        for (double cycle : timing.div_periods)
            if (std::fabs(cycle - 2.0 * m) > 0.25)
                throw std::runtime_error("divider run: a DIV period of " + fixed(cycle, 2) +
                                         " CK periods at M = " + std::to_string(m));
        blocks.divider[m] = timing;
    }
}

// The band table as four decks of four bands, which can run side by side
const int band_decks = 4;

std::vector<Job> band_jobs(const Setup& setup, BandTable& table, const std::vector<int>& bands)
{
    table.vctrl = band_points;
    table.hz.assign(16, std::vector<double>(band_points.size(), 0.0));
    std::vector<std::pair<int, double>> points;
    for (const auto& point : band_deck_points(table))
        if (std::find(bands.begin(), bands.end(), point.first) != bands.end())
            points.push_back(point);
    const auto parts = split_even(points, std::min(band_decks, static_cast<int>(bands.size())));
    std::vector<Job> jobs;
    for (size_t k = 0; k < parts.size(); ++k) {
        const std::string name = "bands_" + std::to_string(k);
        jobs.push_back({name + " run", [&setup, &table, points = parts[k], name] {
                            const std::string prefix = name + "_";
                            run_deck(setup, name, band_deck(setup.files, points, setup.vdd, prefix));
                            for (size_t i = 0; i < points.size(); ++i) {
                                const size_t band = static_cast<size_t>(points[i].first);
                                const auto column = std::find(band_points.begin(),
                                                              band_points.end(), points[i].second);
                                table.hz[band][static_cast<size_t>(column - band_points.begin())] =
                                    clock_frequency(setup.work + "/" + prefix +
                                                        std::to_string(i) + ".txt",
                                                    setup.vdd, band_run_from);
                            }
                        }});
    }
    return jobs;
}

void write_bands(const Setup& setup, const BandTable& table, const std::vector<int>& bands)
{
    std::ofstream csv(setup.work + "/bands.csv");
    csv << "band,vctrl_v,f_mhz\n";
    for (int band : bands) {
        const auto& row = table.hz[static_cast<size_t>(band)];
        for (size_t column = 0; column < table.vctrl.size(); ++column)
            csv << band << "," << table.vctrl[column] << "," << row[column] * 1e-6 << "\n";
    }
    table.check();
}

// The target runs read about 14 periods after band_run_from
const double probe_stop = band_run_from + 15e-9;

// The cascoded ring's frequency creeps by a few percent over its first 160 ns, and
// kicks placed from an early period drift through the cycle. The kicks therefore start
// at 200 ns, and their period is read just before.
const double kick_start = 200e-9;
const double kick_probe_from = 180e-9;

struct Target {
    int band = 0;
    double vctrl = 0;
    double period = 0;
    double first_vctrl = 0;
    double first_hz = 0;
    double slope = 0;
};

// Each M is one job: the table's point, a secant step from a short run there, and with
// the noise runs a probe that reads the period where the kicks begin
std::map<int, Target> find_targets(const Setup& setup, const BandTable& table,
                                   const std::vector<int>& wanted, bool probe, int jobs)
{
    std::map<int, Target> targets;
    std::vector<Job> work;
    for (int m : wanted) {
        const TargetPoint point = target_point(table, 2.0 * m * ref_hz, window_centre);
        Target& target = targets[m];
        target.band = point.band;
        target.vctrl = point.vctrl;
        target.first_vctrl = point.vctrl;
        target.slope = point.slope;
        work.push_back({"target run of M = " + std::to_string(m), [&setup, &target, m, probe] {
            const std::string tag = "_m" + std::to_string(m);
            run_deck(setup, "target" + tag,
                     band_deck(setup.files, {{target.band, target.vctrl}}, setup.vdd,
                               "target" + tag + "_", probe_stop));
            target.first_hz = clock_frequency(setup.work + "/target" + tag + "_0.txt", setup.vdd,
                                              band_run_from);
            target.vctrl = secant_step(target.first_vctrl, target.first_hz, target.slope,
                                       2.0 * m * ref_hz);
            target.vctrl = std::min(std::max(target.vctrl, 0.0), setup.vdd);
            if (!probe)
                return;

            // The kicks are placed from this period, read where the kicks begin. A period
            // 1 % off put every kick of a run at one phase at ss.
            run_deck(setup, "probe" + tag,
                     band_deck(setup.files, {{target.band, target.vctrl}}, setup.vdd,
                               "probe" + tag + "_", kick_start));
            const double f = clock_frequency(setup.work + "/probe" + tag + "_0.txt", setup.vdd,
                                             kick_probe_from);
            if (!(f > 0))
                throw std::runtime_error("the ring does not run at the target point of M = " +
                                         std::to_string(m));
            target.period = 1.0 / f;
        }});
    }
    run_jobs(jobs, work);
    return targets;
}

struct NoiseResult {
    double frequency = 0;
    double period = 0;
    Isf output, tail;
    std::vector<double> line_sensitivity;
    int uneven_lines = 0;
    std::vector<double> ring_dbc, v2i_dbc;
};

const std::vector<std::string> bias_lines = {"vbn", "vbb", "vbp"};

// Bias line sensitivity, 2 pi df/dI, from a DC current into each line both ways
void measure_lines(const Setup& setup, int m, const Target& target, NoiseResult& result)
{
    const std::string tag = "m" + std::to_string(m);
    LinePlan line_plan;
    line_plan.period = target.period;
    line_plan.lines = static_cast<int>(bias_lines.size());
    run_deck(setup, "line_" + tag,
             line_deck(setup.files, target.band, target.vctrl, bias_lines, line_plan, setup.vdd,
                       "line_" + tag + "_"));

    std::vector<std::vector<double>> edges;
    for (size_t k = 0; k < line_runs(line_plan).size(); ++k) {
        const Waveform wave =
            read_wrdata(setup.work + "/line_" + tag + "_" + std::to_string(k) + ".txt");
        edges.push_back(rising_edges(wave.time, wave.column("clkout"), 0.5 * setup.vdd));
    }
    std::vector<LineSensitivity> lines;
    try {
        lines = settled_line_sensitivities(line_plan, edges);
    } catch (const std::exception& error) {
        throw std::runtime_error("bias lines at M = " + std::to_string(m) + ": " + error.what());
    }
    for (size_t i = 0; i < bias_lines.size(); ++i) {
        result.line_sensitivity.push_back(lines[i].rad_per_coulomb);
        if (lines[i].uneven)
            std::cerr << "warning: " << bias_lines[i] << " at M = " << m
                      << " moves the ring by uneven steps up and down; its sensitivity is the "
                         "mean of the two\n";
        result.uneven_lines += lines[i].uneven ? 1 : 0;
    }
}

// The kick run for the ISF, then .noise at the bias points of the cycle; the V-to-I part
// needs the line sensitivities of measure_lines and comes in line_noise
void measure_ring_noise(const Setup& setup, int m, const Target& target,
                        const std::vector<double>& offsets, NoiseResult& result)
{
    const RingNodes ring = ring_nodes(setup.library, "xring");
    const std::string tag = "m" + std::to_string(m);

    KickDeck kick;
    kick.band = target.band;
    kick.vctrl = target.vctrl;
    kick.plan.period = target.period;
    kick.plan.start = kick_start;
    kick.kicked = {ring.reference_p, ring.kicked_tail};
    kick.saved = ring.outputs;
    kick.saved.insert(kick.saved.end(), ring.tails.begin(), ring.tails.end());
    kick.saved.insert(kick.saved.end(), bias_lines.begin(), bias_lines.end());
    run_deck(setup, "kick_" + tag, kick_deck(setup.files, kick, setup.vdd, "kick_" + tag + ".txt"));

    const Table wave = read_table(setup.work + "/kick_" + tag + ".txt", "time");
    std::vector<double> difference(wave.x.size());
    const std::vector<double>& p = wave.column(ring.reference_p);
    const std::vector<double>& n = wave.column(ring.reference_n);
    for (size_t i = 0; i < difference.size(); ++i)
        difference[i] = p[i] - n[i];
    const std::vector<double> rising = crossings(wave.x, difference, 0.0, true);
    const std::vector<double> falling = crossings(wave.x, difference, 0.0, false);
    const std::vector<Kick> kicks = kick_schedule(kick.plan);
    const KickResponse response = kick_responses(rising, falling, kicks, 1.5 * kick.plan.period);
    result.period = response.period;
    result.frequency = 1.0 / response.period;
    result.output = node_isf(response, kicks, 0, kick.plan.charge);
    result.tail = node_isf(response, kicks, 1, kick.plan.charge);
    for (const Isf* isf : {&result.output, &result.tail})
        if (largest_phase_gap(isf->phase) > 0.25)
            throw std::runtime_error("the kicks at M = " + std::to_string(m) +
                                     " leave a quarter of the cycle without a point");

    std::ofstream csv(setup.work + "/isf_" + tag + ".csv");
    csv << "phase,output_rad_per_fc,tail_rad_per_fc\n";
    for (size_t k = 0; k < result.output.phase.size(); ++k)
        csv << result.output.phase[k] << "," << result.output.rad_per_coulomb[k] * 1e-15 << ","
            << isf_at(result.tail, result.output.phase[k]) * 1e-15 << "\n";

    // bias points: one clean period before the first kick, at the phases of the ISF
    double reference = -1;
    for (double t : rising)
        if (t + 1.1 * result.period < kicks.front().time)
            reference = t;
    if (reference < 0)
        throw std::runtime_error("no clean period before the kicks");
    NoiseDeck noise;
    noise.band = target.band;
    noise.vctrl = target.vctrl;
    noise.carrier = result.frequency;
    noise.held = kick.saved;
    noise.sensed = {ring.reference_p, ring.kicked_tail};
    noise.lines = bias_lines;
    noise.offsets = offsets;
    for (double phase : result.output.phase) {
        std::vector<double> row;
        for (const std::string& node : noise.held)
            row.push_back(sample(wave.x, wave.column(node), reference + phase * result.period));
        noise.levels.push_back(row);
    }
    run_deck(setup, "noise_" + tag, noise_deck(setup.files, noise, setup.vdd, "noise_" + tag + "_"));

    std::vector<NodeNoise> nodes(2);
    nodes[0].copies = static_cast<double>(ring.outputs.size());
    nodes[1].copies = static_cast<double>(ring.tails.size());
    for (size_t k = 0; k < noise.levels.size(); ++k) {
        const double phase = result.output.phase[k];
        nodes[0].phase.push_back(phase);
        nodes[1].phase.push_back(phase);
        nodes[0].isf.push_back(result.output.rad_per_coulomb[k]);
        nodes[1].isf.push_back(isf_at(result.tail, phase));
        for (size_t s = 0; s < 2; ++s) {
            const std::string base =
                setup.work + "/noise_" + tag + "_p" + std::to_string(k) + "_s" + std::to_string(s);
            nodes[s].at.push_back(spectrum_at(read_table(base + "_offset.txt", "frequency"), offsets));
            const Table carrier = read_table(base + "_carrier.txt", "frequency");
            if (carrier.x.size() != 1)
                throw std::runtime_error(base + "_carrier.txt: one frequency expected");
            const double amplitude = carrier.column("onoise_spectrum")[0];
            nodes[s].white.push_back(amplitude * amplitude);
        }
    }
    result.ring_dbc = ring_phase_noise(nodes, offsets);
}

void line_noise(const Setup& setup, int m, const std::vector<double>& offsets,
                NoiseResult& result)
{
    const std::string tag = "m" + std::to_string(m);
    std::vector<LineNoise> lines;
    for (size_t l = 0; l < bias_lines.size(); ++l) {
        LineNoise line;
        line.rad_per_coulomb = result.line_sensitivity[l];
        line.density = spectrum_at(
            read_table(setup.work + "/noise_" + tag + "_line" + std::to_string(l) + ".txt",
                       "frequency"),
            offsets);
        lines.push_back(line);
    }
    result.v2i_dbc = line_phase_noise(lines, offsets);
}

std::string model_program(const Options& options)
{
    if (!options.model.empty())
        return options.model;
    std::error_code error;
    const fs::path self = fs::read_symlink("/proc/self/exe", error);
    if (error)
        throw std::runtime_error("cannot find this program's folder; name the model with --model");
    return (self.parent_path() / "habsp_model").string();
}

double value_at(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    for (size_t i = 0; i < x.size(); ++i)
        if (std::fabs(x[i] / at - 1.0) < 1e-9)
            return y[i];
    throw std::runtime_error("no value at " + std::to_string(at));
}

int run(const Options& options)
{
    const double cpu_start = child_cpu_seconds();
    const Setup setup = prepare(options);
    const std::vector<double> offsets = standard_offsets();
    const std::string model = model_program(options);

    std::cout << "* model bench, corner " << setup.corner
              << ", every block as transistors (schematic); noise figures are estimates"
              << std::endl;

    // The band table: all 16 bands, or for the loop bench's comparison the bands next to its
    // own and the target of its M alone, which is all that comparison reads
    std::vector<int> bands;
    std::vector<int> target_ratios = ratios;
    if (options.loop_band >= 0) {
        for (int band = std::max(0, options.loop_band - 1);
             band <= std::min(15, options.loop_band + 1); ++band)
            bands.push_back(band);
        target_ratios = {options.loop_m};
    } else {
        for (int band = 0; band < 16; ++band)
            bands.push_back(band);
    }

    // The random_jitter row is set at the slow corner alone, so signoff's run takes the noise
    // runs there only (--noise-corners ss) and says so at the other corners.
    const bool noise_here =
        options.noise_corners.empty() ||
        std::find(options.noise_corners.begin(), options.noise_corners.end(), setup.corner) !=
            options.noise_corners.end();
    const bool with_noise = !options.loop_only && noise_here;

    // band table and block decks, the long band decks first; the pump's noise serves the
    // noise runs alone
    Blocks blocks;
    BandTable table;
    std::vector<Job> jobs = band_jobs(setup, table, bands);
    const std::vector<double> pump_offsets = with_noise ? offsets : std::vector<double>();
    jobs.push_back({"pump run", [&] { measure_pump(setup, pump_offsets, blocks); }});
    jobs.push_back({"filter run", [&] { measure_filter(setup, options, blocks); }});
    jobs.push_back({"pfd run", [&] { measure_pfd(setup, blocks); }});
    jobs.push_back({"divider run", [&] { measure_divider(setup, blocks); }});
    run_jobs(options.jobs, jobs);
    write_bands(setup, table, bands);

    if (!options.loop_only && !noise_here)
        std::cout << "note: no noise runs at " << setup.corner
                  << ", since --noise-corners names only the corners where a row reads them; "
                     "no random jitter estimate here"
                  << std::endl;
    const std::map<int, Target> targets =
        find_targets(setup, table, target_ratios, with_noise, options.jobs);

    // PFD and pump charge against skew at each target: the loop bench's nominal offset deck
    // with DIV from a second buffer, one window a skew
    const std::vector<double> skews = pump_skews();
    std::map<int, std::vector<double>> pump_charge;
    jobs.clear();
    for (const auto& [m, target] : targets) {
        pump_charge[m] = {};
        jobs.push_back({"skew run of M = " + std::to_string(m), [&, m = m, vctrl = target.vctrl] {
                            const std::string name = "skew_m" + std::to_string(m);
                            const SpiceRun spice = run_deck(
                                setup, name, offset_deck(setup.files, m, vctrl, 200e-12, skews));
                            const std::string log = read_text(spice.log_path);
                            std::vector<double>& charge = pump_charge.at(m);
                            for (size_t k = 0; k < skews.size(); ++k)
                                charge.push_back(named_value(log, "skew_charge_" + std::to_string(k),
                                                             spice.log_path));
                        }});
    }
    run_jobs(options.jobs, jobs);

    // Each M has a kick run followed by its noise run, and a line run beside them. The
    // longer pairs go first.
    std::map<int, NoiseResult> noise;
    if (with_noise) {
        for (int m : ratios)
            noise[m] = NoiseResult();
        jobs.clear();
        for (int m : ratios)
            jobs.push_back({"kick and noise runs of M = " + std::to_string(m), [&, m] {
                                measure_ring_noise(setup, m, targets.at(m), offsets, noise.at(m));
                            }});
        for (int m : ratios)
            jobs.push_back({"line run of M = " + std::to_string(m),
                            [&, m] { measure_lines(setup, m, targets.at(m), noise.at(m)); }});
        run_jobs(options.jobs, jobs);
        for (int m : ratios)
            line_noise(setup, m, offsets, noise.at(m));
    }
    const double ngspice_cpu = child_cpu_seconds() - cpu_start;

    // parameter file
    ParamFile file;
    file.corner = setup.corner;
    file.first_line = "Generated by habsp_model_bench at corner " + setup.corner +
                      "; regenerate with: " + options.regenerate;
    file.set("vdd_v", setup.vdd);
    file.set("temp_c", setup.temp);
    file.set("ref_hz", ref_hz);
    file.set("vctrl_v", table.vctrl);
    if (options.loop_band >= 0) {
        file.set("bands_measured", std::vector<double>(bands.begin(), bands.end()));
        file.set("target_ratios", std::vector<double>(target_ratios.begin(), target_ratios.end()));
    }
    for (int b : bands)
        file.set("band_" + std::to_string(b) + "_hz", table.hz[static_cast<size_t>(b)]);
    for (int m : ratios) {
        const std::string suffix = "_m" + std::to_string(m);
        file.set("icp_up_a" + suffix, blocks.up.at(m));
        file.set("icp_dn_a" + suffix, blocks.dn.at(m));
        file.set("icp_aux_up_a" + suffix, blocks.aux_up.at(m));
        file.set("icp_aux_dn_a" + suffix, blocks.aux_dn.at(m));
    }
    file.set("cp_a_f", blocks.cp_a);
    file.set("cp_b_f", blocks.cp_b);
    file.set("ci_a_f", blocks.ci_a);
    file.set("ci_b_f", blocks.ci_b);
    file.set("ci_equaliser_ohm", blocks.equaliser);
    file.set("vmid_v", blocks.vmid);
    file.set("vmid_ohm", blocks.vmid_ohm);
    file.set("pfd_td_s", blocks.td);
    // The guard should not depend on M; the smallest one is the one that counts.
    const double guard = least_guard(blocks.divider);
    file.set("share_guard_periods", guard);
    file.set("pump_skew_s", skews);
    for (int m : ratios)
        file.set("div_first_rise_periods_m" + std::to_string(m),
                 blocks.divider.at(m).first_rise_periods);
    file.set("lockwin_periods", 1.0);
    if (with_noise)
        file.set("noise_offset_hz", offsets);
    for (int m : ratios) {
        const std::string suffix = "_m" + std::to_string(m);
        if (with_noise) {
            file.set("ring_pn_dbc_hz" + suffix, noise.at(m).ring_dbc);
            file.set("v2i_pn_dbc_hz" + suffix, noise.at(m).v2i_dbc);
            file.set("pump_noise_a2_hz" + suffix, blocks.pump_noise.at(m));
        }
        if (targets.count(m)) {
            file.set("vctrl_for_target_v" + suffix, targets.at(m).vctrl);
            file.set("pump_charge_c" + suffix, pump_charge.at(m));
            file.set("band_for_target" + suffix, targets.at(m).band);
        }
    }
    const std::string params = options.params_out.empty() ? setup.work + "/habsp.params"
                                                          : absolute(options.params_out);
    if (fs::path(params).has_parent_path())
        fs::create_directories(fs::path(params).parent_path());
    const std::string params_text = format_params(file);
    write_file(params, params_text);
    std::cerr << "parameters in " << params << "\n";

    // the committed file of this corner, which the logic bench reads
    if (!options.loop_only) {
        const std::string committed = options.committed.empty()
                                          ? "model/params/" + setup.corner + ".params"
                                          : options.committed;
        if (!fs::exists(committed))
            throw std::runtime_error("no committed parameter file " + committed +
                                     " to compare with (make model-params writes it)");
        const ParamDrift drift = params_drift(params_text, read_text(committed), committed);
        std::cout << "* largest difference to " << committed << " in " << drift.key << std::endl;
        figure("params_drift_pct", fixed(drift.pct, 3));
    }

    // measured figures
    for (int m : ratios) {
        const std::string suffix = "_m" + std::to_string(m);
        if (targets.count(m)) {
            const Target& target = targets.at(m);
            figure("model_band" + suffix, std::to_string(target.band));
            figure("model_vctrl_v" + suffix, fixed(target.vctrl, 4));
            if (with_noise)
                figure("model_f_mhz" + suffix, fixed(noise.at(m).frequency * 1e-6, 2));
            figure("model_kvco_mhz_per_v" + suffix,
                   fixed(band_gain(table, target.band, window_low, window_high) * 1e-6, 1));
            // charge with REF and DIV aligned, and per picosecond between -30 and +30 ps
            const std::vector<double>& charge = pump_charge.at(m);
            const size_t zero = static_cast<size_t>(
                std::find(skews.begin(), skews.end(), 0.0) - skews.begin());
            figure("model_offset_fc" + suffix, fixed(charge.at(zero) * 1e15, 4));
            figure("model_charge_gain_ua" + suffix,
                   fixed((charge.at(zero + 1) - charge.at(zero - 1)) /
                             (skews.at(zero + 1) - skews.at(zero - 1)) * 1e6, 3));
        }
        figure("model_icp_ua" + suffix, fixed(blocks.up.at(m) * 1e6, 3));
        figure("model_icp_dn_ua" + suffix, fixed(blocks.dn.at(m) * 1e6, 3));
        figure("model_icp_aux_ua" + suffix, fixed(blocks.aux_up.at(m) * 1e6, 3));
        figure("model_div_first_rise_periods" + suffix,
               fixed(blocks.divider.at(m).first_rise_periods, 2));
    }
    figure("model_cp_a_pf", fixed(blocks.cp_a * 1e12, 4));
    figure("model_cp_b_pf", fixed(blocks.cp_b * 1e12, 4));
    figure("model_ci_a_pf", fixed(blocks.ci_a * 1e12, 3));
    figure("model_ci_b_pf", fixed(blocks.ci_b * 1e12, 3));
    figure("model_equaliser_kohm", fixed(blocks.equaliser * 1e-3, 1));
    figure("model_vmid_v", fixed(blocks.vmid, 4));
    figure("model_vmid_kohm", fixed(blocks.vmid_ohm * 1e-3, 2));
    figure("model_td_ps", fixed(blocks.td * 1e12, 1));
    figure("model_td_up_ps", fixed(blocks.td_up * 1e12, 1));
    figure("model_td_dn_ps", fixed(blocks.td_dn * 1e12, 1));
    figure("model_share_guard_periods", fixed(guard, 2));
    for (const auto& [m, result] : noise) {
        const std::string suffix = "_m" + std::to_string(m);
        const double ring = value_at(offsets, result.ring_dbc, 1e6);
        const double v2i = value_at(offsets, result.v2i_dbc, 1e6);
        const double total = 10.0 * std::log10(std::pow(10.0, ring / 10) + std::pow(10.0, v2i / 10));
        figure("model_l1m_dbc_hz" + suffix, fixed(total, 1));
        figure("model_l1m_ring_dbc_hz" + suffix, fixed(ring, 1));
        figure("model_l1m_v2i_dbc_hz" + suffix, fixed(v2i, 1));
        figure("model_uneven_lines" + suffix, std::to_string(result.uneven_lines));
        for (size_t l = 0; l < bias_lines.size(); ++l)
            figure("model_line_mhz_per_ua_" + bias_lines[l] + suffix,
                   fixed(result.line_sensitivity[l] / (2.0 * pi) * 1e-12, 4));
        figure("model_pump_noise_1m_pa_rthz" + suffix,
               fixed(std::sqrt(value_at(offsets, blocks.pump_noise.at(m), 1e6)) * 1e12, 3));
    }
    figure("model_cpu_s", fixed(ngspice_cpu, 1));
    if (options.loop_only)
        return 0;

    // the loop model on these parameters
    if (!fs::exists(model))
        throw std::runtime_error("the loop model " + model +
                                 " does not exist; build it before this bench");
    const std::string out = setup.work + "/habsp_model.out";
    const std::string command = shell_quote(model) + " --params " + shell_quote(params) +
                                " --figures > " + shell_quote(out) + " 2> " +
                                shell_quote(setup.work + "/habsp_model.err");
    std::cerr << "running " << model << "\n";
    const int status = std::system(command.c_str());
    if (status != 0)
        throw std::runtime_error("habsp_model failed (status " + std::to_string(status) +
                                 "); see " + setup.work + "/habsp_model.err");
    // every line is read first, so a garbled output fails before anything is passed on
    const std::string text = read_text(out);
    parse_figures(text, out);
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line))
        if (line.find_first_not_of(" \t\r") != std::string::npos)
            std::cout << line << std::endl;
    figure("model_total_cpu_s", fixed(child_cpu_seconds() - cpu_start, 1));
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    int status = 1;
    try {
        status = run(parse(argc, argv));
    } catch (const std::exception& error) {
        std::cerr << "habsp_model_bench: " << error.what() << "\n";
    }
    try {
        figure("bench_wall_s", fixed(wall_seconds(), 1));
        figure("bench_cpu_s", fixed(cpu_seconds(), 1));
    } catch (const std::exception& error) {
        std::cerr << "habsp_model_bench: " << error.what() << "\n";
        status = 1;
    }
    return status;
}
