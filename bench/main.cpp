// Habsp loop bench

#include "characterise.hpp"
#include "deck.hpp"
#include "figures.hpp"
#include "jobs.hpp"
#include "measure.hpp"
#include "netlist.hpp"
#include "ngspice.hpp"
#include "program.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

namespace fs = std::filesystem;
using namespace habsp;

namespace {

const std::vector<std::string> cells = {"bias",   "pfd",    "pump_filter", "v2i",
                                        "ring",   "outbuf", "divider"};

const double window_low = 0.30;
const double window_centre = 0.55;
const double window_high = 0.80;

// Nets the loop deck presets, by their flattened names in the top level
const std::vector<std::string> filter_net_names = {"xpll.vctrl", "xpll.xpump.cpb",
                                                   "xpll.xpump.xfilt.cia", "xpll.xpump.xfilt.cib"};
const std::string gear_flop = "xpll.xpump.xfilt.xfgr";
const std::string precharge_flop = "xpll.xpump.xfilt.xfpr";

// Filter halves as designed, for the gear step
const double cp_half = 0.25e-12;
const double ci_half = 13e-12;

// The check run releases the divider 30 ns in, where the tuning runs begin to read the
// ring, and not at the settling run's 60 ns, a wait that its probe and the run itself
// would each simulate.
const double check_first_edge = tuning_from;

struct Options {
    std::string corner = "tt";
    std::string netlist;
    std::string work;
    std::set<std::string> behavioural;
    Schedule schedule;
    int steps_per_period = 50;
    int band = -1;
    double vctrl = std::numeric_limits<double>::quiet_NaN();
    std::vector<std::string> filter_nets = filter_net_names;
    bool tune_only = false;
    bool whole = false;
    int check_cycles = 10;
    // Phase of the check run's first compared cycle: inside LOCKWIN, and large enough
    // that the cycles after it are judged for their correction (over 50 ps)
    double check_start_phase = 300e-12;
    double settling_step = 200e-12;
    int samples = 20;
    int jobs = 3;
    std::string model_params;
    std::string model_bench;
};

const char* const usage_text =
    "usage: habsp_loop [options]\n"
    "  --behavioural LIST    blocks taken from behavioural/ (comma list, or all)\n"
    "  --corner NAME         tt, ss or ff when run outside signoff (default tt)\n"
    "  --netlist FILE        transistor subcircuits (default $SIGNOFF_NETLIST or spice/CELL.spice)\n"
    "  --work DIR            work folder (default $SIGNOFF_DIR or build/loop-CORNER)\n"
    "  --m N                 divide ratio M, 6 to 9 (default 9)\n"
    "  --start-ps X          REF edges after the release come this much early (default 0)\n"
    "  --acquire-cycles N    compared cycles before the fast-gear step (default 12)\n"
    "  --lock-cycles N       cycles from the fast-gear step to the normal-gear step, in which\n"
    "                        the logic returns the gear and asserts LOCK (default 80)\n"
    "  --final-cycles N      normal gear after its phase step (default 120)\n"
    "  --step-ps X           REF phase step, positive delays REF (default 500)\n"
    "  --steps-per-period N  largest time step as a share of the VCO period (default 50)\n"
    "  --band B --vctrl V    preset without measuring the oscillator\n"
    "  --ic-nodes LIST       filter nets Cp_a,Cp_b,Ci_a,Ci_b to preset (default\n"
    "                        xpll.vctrl,xpll.xpump.cpb,xpll.xpump.xfilt.cia,xpll.xpump.xfilt.cib)\n"
    "  --tune-only           measure the oscillator and stop\n"
    "  --whole               one loop run with every block as transistors, in place of the\n"
    "                        settling run and the transistor check run\n"
    "  --check-cycles N      compared cycles of the transistor check run (default 10)\n"
    "  --check-start-ps X    phase of the check run's first compared cycle (default 300)\n"
    "  --settling-step-ps X  largest time step of the settling run (default 200)\n"
    "  --samples N           mismatch samples of the static phase (default 20)\n"
    "  --jobs N              ngspice runs at once (default 3)\n"
    "  --model-params FILE   run the loop model with this parameter file on the same schedule\n"
    "                        for model_error_pct and the gear step\n"
    "  --model-bench PROGRAM measure the blocks with this model bench beside the loop runs, on\n"
    "                        one of the --jobs, for the parameter file of --model-params (default\n"
    "                        WORK/model/habsp.params)\n";

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream in(text);
    std::string item;
    while (std::getline(in, item, ','))
        if (!item.empty())
            items.push_back(item);
    return items;
}

double to_double(const std::string& text, const std::string& option)
{
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size())
        throw std::runtime_error(option + " needs a number, not '" + text + "'");
    return value;
}

Options parse(int argc, char** argv)
{
    Options options;
    for (int i = 1; i < argc; ++i) {
        const std::string option = argv[i];
        if (option == "--help" || option == "-h") {
            std::cout << usage_text;
            std::exit(0);
        }
        if (option == "--tune-only") {
            options.tune_only = true;
            continue;
        }
        if (option == "--whole") {
            options.whole = true;
            continue;
        }
        if (i + 1 >= argc)
            throw std::runtime_error("option " + option + " needs a value\n" + usage_text);
        const std::string value = argv[++i];

        if (option == "--behavioural") {
            for (const std::string& cell : split_list(value)) {
                if (cell == "all") {
                    options.behavioural.insert(cells.begin(), cells.end());
                } else if (std::find(cells.begin(), cells.end(), cell) == cells.end()) {
                    throw std::runtime_error("no behavioural block named '" + cell + "'");
                } else {
                    options.behavioural.insert(cell);
                }
            }
        } else if (option == "--corner") {
            options.corner = value;
        } else if (option == "--netlist") {
            options.netlist = value;
        } else if (option == "--work") {
            options.work = value;
        } else if (option == "--m") {
            options.schedule.m = whole_number(value, option, 0, std::numeric_limits<int>::max());
        } else if (option == "--acquire-cycles") {
            options.schedule.acquire_cycles = whole_number(value, option, 0, std::numeric_limits<int>::max());
        } else if (option == "--lock-cycles") {
            options.schedule.lock_cycles = whole_number(value, option, 0, std::numeric_limits<int>::max());
        } else if (option == "--final-cycles") {
            options.schedule.final_cycles = whole_number(value, option, 0, std::numeric_limits<int>::max());
        } else if (option == "--start-ps") {
            options.schedule.start_offset = to_double(value, option) * 1e-12;
        } else if (option == "--step-ps") {
            options.schedule.step = to_double(value, option) * 1e-12;
        } else if (option == "--steps-per-period") {
            options.steps_per_period = whole_number(value, option, 0, std::numeric_limits<int>::max());
        } else if (option == "--band") {
            options.band = whole_number(value, option, 0, std::numeric_limits<int>::max());
        } else if (option == "--vctrl") {
            options.vctrl = to_double(value, option);
        } else if (option == "--check-cycles") {
            options.check_cycles = whole_number(value, option, 0, std::numeric_limits<int>::max());
        } else if (option == "--check-start-ps") {
            options.check_start_phase = to_double(value, option) * 1e-12;
        } else if (option == "--settling-step-ps") {
            options.settling_step = to_double(value, option) * 1e-12;
        } else if (option == "--ic-nodes") {
            options.filter_nets = split_list(value);
        } else if (option == "--samples") {
            options.samples = whole_number(value, option, 0, std::numeric_limits<int>::max());
        } else if (option == "--jobs") {
            options.jobs = whole_number(value, option, 0, std::numeric_limits<int>::max());
        } else if (option == "--model-params") {
            options.model_params = value;
        } else if (option == "--model-bench") {
            options.model_bench = value;
        } else {
            throw std::runtime_error("unknown option " + option + "\n" + usage_text);
        }
    }

    options.schedule.check();
    if (options.check_cycles < 5)
        throw std::runtime_error("--check-cycles must be at least 5");
    if (!(std::fabs(options.check_start_phase) <= 500e-12))
        throw std::runtime_error("--check-start-ps must lie within 500 ps, inside LOCKWIN");
    if (!(options.settling_step > 0))
        throw std::runtime_error("--settling-step-ps must be positive");
    if (options.steps_per_period < 10)
        throw std::runtime_error("--steps-per-period must be at least 10");
    if ((options.band >= 0) != !std::isnan(options.vctrl))
        throw std::runtime_error("--band and --vctrl go together");
    if (options.band > 15)
        throw std::runtime_error("--band must be 0 to 15");
    if (options.filter_nets.size() != 4)
        throw std::runtime_error("--ic-nodes needs four nets: Cp_a, Cp_b, Ci_a, Ci_b");
    if (options.samples < 1 || options.jobs < 1)
        throw std::runtime_error("--samples and --jobs must be at least 1");
    return options;
}

// Work folder, header, start-up file and netlists of one run
struct Setup {
    std::string work;
    DeckFiles files;
    double vdd = 0;
    Library library;
};

Setup prepare(const Options& options)
{
    Setup setup;
    const std::string pdk_root = environment("PDK_ROOT");
    if (pdk_root.empty())
        throw std::runtime_error("PDK_ROOT is not set");
    setenv("PDK", "ihp-sg13g2", 1);

    // work folder
    std::string work = environment("SIGNOFF_DIR");
    if (!options.work.empty())
        work = options.work;
    if (work.empty())
        work = "build/loop-" + options.corner;
    fs::create_directories(work);
    setup.work = absolute(work);

    // corner header
    std::string header = environment("SIGNOFF_HEADER");
    if (header.empty()) {
        header = setup.work + "/header.spice";
        write_file(header, corner_header(corner_by_name(options.corner), pdk_root));
    }
    setup.files.header = absolute(header);
    setup.vdd = header_vdd(read_text(setup.files.header));
    if (std::isnan(setup.vdd) && !environment("SIGNOFF_VDD").empty())
        setup.vdd = to_double(environment("SIGNOFF_VDD"), "SIGNOFF_VDD");
    if (std::isnan(setup.vdd) || setup.vdd <= 0)
        throw std::runtime_error("no supply voltage in " + header + " or SIGNOFF_VDD");

    // ngspice start-up file
    if (environment("SPICE_USERINIT_DIR").empty()) {
        const std::string folder = setup.work + "/init";
        fs::create_directories(folder);
        write_file(folder + "/.spiceinit",
                   read_text(pdk_root + "/ihp-sg13g2/libs.tech/ngspice/.spiceinit") +
                       "\nset num_threads=1\n");
        setenv("SPICE_USERINIT_DIR", folder.c_str(), 1);
    }

    // transistor netlist
    std::string netlist_text;
    std::string netlist = options.netlist.empty() ? environment("SIGNOFF_NETLIST") : options.netlist;
    if (!netlist.empty()) {
        netlist_text = read_text(netlist);
    } else {
        for (const std::string& cell : cells) {
            if (options.behavioural.count(cell))
                continue;
            const std::string path = "spice/" + cell + ".spice";
            if (!fs::exists(path))
                throw std::runtime_error(path + " does not exist; take the block from "
                                         "behavioural/ with --behavioural " + cell);
            netlist_text += ".include " + absolute(path) + "\n";
        }
    }

    // behavioural blocks in place of their transistor subcircuits
    // The netlist is copied only when blocks are replaced, because a copy elsewhere
    // would break relative .include paths inside it.
    std::string loop_netlist = "* loop netlist\n";
    if (options.behavioural.empty() && !netlist.empty())
        loop_netlist += ".include " + absolute(netlist) + "\n";
    else
        loop_netlist += without_subckts(netlist_text, options.behavioural);
    for (const std::string& cell : options.behavioural) {
        const std::string path = "behavioural/" + cell + ".spice";
        if (!fs::exists(path))
            throw std::runtime_error(path + " does not exist");
        loop_netlist += ".include " + absolute(path) + "\n";
    }
    setup.files.netlist = setup.work + "/loop_netlist.spice";
    write_file(setup.files.netlist, loop_netlist);
    setup.library.add_file(setup.files.netlist);

    // kit cells the netlist does not define already
    std::set<std::string> present;
    for (const auto& entry : setup.library.subckts)
        present.insert(entry.first);
    const std::string stdcells =
        pdk_root + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
    setup.files.stdcells = setup.work + "/stdcells.spice";
    write_file(setup.files.stdcells, without_subckts(read_text(stdcells), present));
    setup.library.add_file(setup.files.stdcells);

    setup.files.top = absolute("spice/habsp.spice");
    setup.library.add_file(setup.files.top);

    // every block once, with the ports of the top level
    for (const std::string& cell : cells)
        if (!setup.library.has(cell))
            throw std::runtime_error("no subcircuit " + cell + " in the netlist");
    for (const Element& element : setup.library.subckts.at("habsp").elements) {
        if (element.name[0] != 'x' || !setup.library.has(element.target))
            continue;
        const Subckt& child = setup.library.subckts.at(element.target);
        if (child.ports.size() != element.nodes.size())
            throw std::runtime_error(element.name + " in habsp has " +
                                     std::to_string(element.nodes.size()) + " nodes but " +
                                     child.name + " has " + std::to_string(child.ports.size()) +
                                     " ports");
    }
    return setup;
}

// Oscillator frequencies at each point, 0 where it does not run
std::vector<double> measure_points(const Setup& setup, const std::vector<Point>& points,
                                   double max_step, const std::string& tag)
{
    const std::string prefix = "tune_" + tag + "_";
    write_file(setup.work + "/tune_" + tag + ".sp",
               tuning_deck(setup.files, points, setup.vdd, max_step, prefix));
    const SpiceRun run = run_ngspice(setup.work, "tune_" + tag + ".sp", "tune_" + tag + ".log");
    check_run(run, "oscillator run " + tag);

    std::vector<double> frequencies;
    for (size_t i = 0; i < points.size(); ++i) {
        const Waveform wave = read_wrdata(setup.work + "/" + prefix + std::to_string(i) + ".txt");
        const std::vector<double> edges =
            rising_edges(wave.time, wave.column("clkout"), 0.5 * setup.vdd);
        double f = 0.0;
        double drift = 0.0;
        try {
            f = frequency(edges, tuning_from);
            const double middle = 0.5 * (tuning_from + tuning_stop);
            std::vector<double> early;
            for (double t : edges)
                if (t < middle)
                    early.push_back(t);
            drift = frequency(edges, middle) / frequency(early, tuning_from) - 1.0;
        } catch (const std::exception&) {
            f = 0.0;
        }
        frequencies.push_back(f);
        std::cerr << "  band " << points[i].band << "  VCTRL " << fixed(points[i].vctrl, 4)
                  << " V  " << fixed(f * 1e-6, 2) << " MHz\n";
        if (std::fabs(drift) > 0.005)
            std::cerr << "warning: the oscillator drifts by " << fixed(drift * 100, 2)
                      << " % within the measured window\n";
    }
    return frequencies;
}

struct Tuning {
    int band = 0;
    double vctrl = 0;
    double frequency = 0;
    double kvco = 0;
    std::vector<std::pair<double, double>> curve;  // (VCTRL, f) measured in the band
};

Tuning tune(const Setup& setup, const Options& options, double max_step)
{
    const double target = options.schedule.target_frequency();
    std::ofstream table(setup.work + "/tuning.csv");
    table << "band,vctrl_v,f_mhz\n";

    // Binary search for the lowest band that reaches the target at the window centre,
    // since the bands are monotonic (the tuning bench holds band_step)
    std::map<int, double> centre;
    auto centre_of = [&](int band) {
        if (!centre.count(band)) {
            centre[band] = measure_points(setup, {{band, window_centre}}, max_step,
                                          "band" + std::to_string(band))[0];
            table << band << "," << window_centre << "," << centre[band] * 1e-6 << "\n";
        }
        return centre[band];
    };
    std::cerr << "oscillator at VCTRL " << window_centre << " V\n";
    int low = 0;
    int high = 15;
    while (low < high) {
        const int middle = (low + high) / 2;
        if (centre_of(middle) >= target)
            high = middle;
        else
            low = middle + 1;
    }
    const int above = centre_of(low) >= target ? low : -1;
    const int below = above < 0 ? 15 : above - 1;
    std::vector<int> candidates;
    if (below >= 0 && centre_of(below) > 0)
        candidates.push_back(below);
    if (above >= 0)
        candidates.push_back(above);
    if (candidates.empty())
        throw std::runtime_error("the oscillator does not run in any band");

    std::cerr << "window edges of bands";
    std::vector<Point> edges;
    for (int band : candidates) {
        std::cerr << " " << band;
        edges.push_back({band, window_low});
        edges.push_back({band, window_high});
    }
    std::cerr << "\n";
    const std::vector<double> edge_f = measure_points(setup, edges, max_step, "window");

    Tuning best;
    double best_distance = std::numeric_limits<double>::infinity();
    for (size_t c = 0; c < candidates.size(); ++c) {
        const int band = candidates[c];
        table << band << "," << window_low << "," << edge_f[2 * c] * 1e-6 << "\n";
        table << band << "," << window_high << "," << edge_f[2 * c + 1] * 1e-6 << "\n";
        const std::vector<std::pair<double, double>> curve = {
            {window_low, edge_f[2 * c]}, {window_centre, centre.at(band)},
            {window_high, edge_f[2 * c + 1]}};
        double slope = 0;
        const double vctrl = vctrl_for(curve, target, slope);
        if (std::isnan(vctrl))
            continue;
        const double distance = std::fabs(vctrl - window_centre);
        if (distance < best_distance) {
            best_distance = distance;
            best = {band, vctrl, 0.0, slope, curve};
        }
    }
    if (std::isinf(best_distance))
        throw std::runtime_error("no band tunes through " + fixed(target * 1e-6, 1) + " MHz");

    // secant steps on the chosen band, ending on a measured point
    best.vctrl = std::min(std::max(best.vctrl, 0.0), setup.vdd);
    for (int attempt = 0; attempt < 3; ++attempt) {
        const std::vector<double> f = measure_points(setup, {{best.band, best.vctrl}}, max_step,
                                                     "check" + std::to_string(attempt));
        best.frequency = f[0];
        best.curve.push_back({best.vctrl, f[0]});
        table << best.band << "," << best.vctrl << "," << f[0] * 1e-6 << "\n";
        const double next =
            std::min(std::max(best.vctrl + (target - f[0]) / best.kvco, 0.0), setup.vdd);
        if (std::fabs(f[0] - target) < 0.3e6 || f[0] <= 0 || attempt == 2 ||
            std::fabs(next - best.vctrl) < 1e-4)
            break;
        best.vctrl = next;
    }
    if (best.vctrl < window_low || best.vctrl > window_high)
        std::cerr << "warning: the preset VCTRL of " << fixed(best.vctrl, 3)
                  << " V lies outside the control window\n";
    return best;
}

// f(VCTRL) of the chosen band as a d_osc model, from every point measured in it
std::string oscillator_model(const Setup& setup, Tuning& tuning, double max_step,
                             std::ostream& table)
{
    std::vector<std::pair<double, double>> curve = tuning.curve;
    std::vector<Point> more;
    for (double vctrl : {0.1, 0.2, 0.45, 0.65, 0.9, 1.1})
        more.push_back({tuning.band, vctrl});
    const std::vector<double> f = measure_points(setup, more, max_step, "fit");
    for (size_t i = 0; i < more.size(); ++i)
        curve.push_back({more[i].vctrl, f[i]});
    std::sort(curve.begin(), curve.end());

    // A stopped ring has no frequency to fit, and d_osc needs a rising table. Points
    // closer than 25 mV, such as the secant steps, are merged into their mean, because
    // the ring's residual drift in the measuring window can exceed the rise between them.
    std::vector<std::pair<double, double>> merged;
    int count = 0;
    for (const auto& point : curve) {
        table << tuning.band << "," << point.first << "," << point.second * 1e-6 << "\n";
        if (point.second <= 0)
            continue;
        if (count > 0 && point.first - merged.back().first / count < 25e-3) {
            merged.back().first += point.first;
            merged.back().second += point.second;
            ++count;
            continue;
        }
        if (count > 0)
            merged.back() = {merged.back().first / count, merged.back().second / count};
        merged.push_back(point);
        count = 1;
    }
    if (count > 0)
        merged.back() = {merged.back().first / count, merged.back().second / count};

    std::vector<std::pair<double, double>> kept;
    for (const auto& point : merged) {
        if (!kept.empty() && point.second <= kept.back().second)
            throw std::runtime_error("the oscillator frequency does not rise with VCTRL in band " +
                                     std::to_string(tuning.band) + " near " +
                                     fixed(point.first, 3) + " V");
        kept.push_back(point);
    }
    if (kept.size() < 4)
        throw std::runtime_error("too few running points to fit the oscillator");
    tuning.curve = kept;

    std::ostringstream model;
    model << ".model habsp_vco d_osc(cntl_array=[";
    for (const auto& point : kept)
        model << " " << point.first;
    model << " ] freq_array=[";
    for (const auto& point : kept)
        model << " " << std::setprecision(10) << point.second;
    model << " ] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)\n";
    return model.str();
}

void print_statistics(const std::string& prefix, const SpiceRun& spice, double simulated)
{
    if (spice.summary.time_points >= 0)
        figure(prefix + "_time_points", std::to_string(spice.summary.time_points));
    if (spice.summary.analysis_seconds >= 0) {
        figure(prefix + "_cpu_s", fixed(spice.summary.analysis_seconds, 1));
        figure(prefix + "_cpu_s_per_us", fixed(spice.summary.analysis_seconds / (simulated * 1e6), 1));
    }
}

// Every preset net must exist, under its own name or under the name an extracted block
// gives it, so that a re-netted filter stops the run here rather than starting from the
// wrong state. Returns the preset with the names the simulator uses.
LoopPreset resolve_preset_nets(const Library& library, const std::string& top, LoopPreset preset)
{
    std::string missing;
    auto resolve = [&](std::string& net) {
        const std::string found = resolve_net(library, top, net);
        if (found.empty())
            missing += "\n  " + net + ": " + missing_net(library, top, net);
        else
            net = found;
    };
    for (std::string& net : preset.filter_nets)
        resolve(net);
    for (auto& node : preset.node_levels)
        resolve(node.first);
    if (!missing.empty())
        throw std::runtime_error("preset nets missing from " + top + ":" + missing +
                                 "\nname the filter nets with --ic-nodes");
    return preset;
}

// The retiming flops of the filter's switch driver keep their power-up state until
// the first rising edge of SHARE, which comes only after the divider is released. A
// precharge flop that comes up set drags the preset filter to VMID, so the slave latch
// of each (net5, with net2 its complement) is preset to the state the run starts in.
LoopPreset loop_preset(const Options& options, const Tuning& tuning, bool fast_gear, double vdd)
{
    LoopPreset preset;
    preset.band = tuning.band;
    preset.vctrl = tuning.vctrl;
    preset.filter_nets = options.filter_nets;
    const double gear = fast_gear ? vdd : 0.0;
    preset.node_levels = {{gear_flop + ".net5", gear},
                          {gear_flop + ".net2", vdd - gear},
                          {precharge_flop + ".net5", vdd},
                          {precharge_flop + ".net2", 0.0}};

    // The IP's bias has no operating point with BIAS_EN low and the filter preset, so
    // the control inputs start at the levels the logic's preset drives.
    std::map<std::string, double> levels = {{"bias_en", vdd}, {"vco_en", vdd}, {"pump_en", 0.0},
                                            {"div_rstb", 0.0}, {"pre", 0.0},   {"gear", gear}};
    for (int i = 0; i < 4; ++i) {
        levels["band" + std::to_string(i)] = ((tuning.band >> i) & 1) ? vdd : 0.0;
        levels["m" + std::to_string(i)] = ((options.schedule.m >> i) & 1) ? vdd : 0.0;
    }
    for (const auto& level : levels)
        preset.input_levels.push_back({level.first + "_ip", level.second});
    return preset;
}

// The wrapper around habsp_ctrl for one run, with its preset, compiled by Icarus
std::string build_logic(const Setup& setup, const std::string& name, const std::string& preset,
                        int band, int m)
{
    std::string wrapper = read_text("logic/cosim/habsp_cosim.sv.in");
    const std::vector<std::pair<std::string, std::string>> fills = {
        {"@PRESET@", preset}, {"@BAND@", "4'd" + std::to_string(band)},
        {"@M@", "4'd" + std::to_string(m)}};
    for (const auto& fill : fills) {
        size_t at = wrapper.find(fill.first);
        if (at == std::string::npos)
            throw std::runtime_error("logic/cosim/habsp_cosim.sv.in has no " + fill.first);
        for (; at != std::string::npos; at = wrapper.find(fill.first, at))
            wrapper.replace(at, fill.first.size(), fill.second);
    }
    const std::string source = setup.work + "/" + name + ".sv";
    write_file(source, "// Generated by habsp_loop from logic/cosim/habsp_cosim.sv.in\n" + wrapper);

    std::string command = "iverilog -g2012 -o " + shell_quote(setup.work + "/" + name + ".vvp") +
                          " " + shell_quote(source);
    std::istringstream list(read_text("logic/cosim/sources.f"));
    std::string line;
    int files = 0;
    while (std::getline(list, line)) {
        const size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '#')
            continue;
        const std::string path = line.substr(first, line.find_last_not_of(" \t\r") - first + 1);
        if (!fs::exists(path))
            throw std::runtime_error("logic/cosim/sources.f names " + path + ", which does not exist");
        command += " " + shell_quote(absolute(path));
        ++files;
    }
    if (files == 0)
        throw std::runtime_error("logic/cosim/sources.f names no source");
    const std::string log = setup.work + "/" + name + "_iverilog.log";
    const int status = std::system((command + " > " + shell_quote(log) + " 2>&1").c_str());
    if (status != 0)
        throw std::runtime_error("Icarus could not build the logic for " + name + " (log " + log +
                                 ")");
    return setup.work + "/" + name + ".vvp";
}

// The loop model on the settling run's schedule, from the same preset and first phase
struct ModelComparison {
    double gear_step_ps = std::numeric_limits<double>::quiet_NaN();
    double error_pct = 0;
};

ModelComparison compare_with_model(const Setup& setup, const Options& options,
                                   const std::string& model_params, const Tuning& tuning,
                                   const LoopFigures& figures, double join_volts)
{
    const Schedule& schedule = options.schedule;
    const std::string program = absolute("build/bin/habsp_model");
    if (!fs::exists(program))
        throw std::runtime_error(program + " is not built (make programs)");
    const std::string csv = setup.work + "/model_schedule.csv";
    const std::string out = setup.work + "/model_schedule.out";
    std::ostringstream command;
    command << std::setprecision(10) << shell_quote(program) << " --params "
            << shell_quote(absolute(model_params)) << " --schedule --m " << schedule.m
            << " --band " << tuning.band << " --vctrl " << tuning.vctrl << " --start-phase-ps "
            << figures.cycles.front().phase_ps << " --step-ps " << schedule.step * 1e12
            << " --first-step " << schedule.fast_step_cycle() << " --second-step "
            << schedule.normal_step_cycle() << " --cycles " << schedule.edges() - 1 << " --csv "
            << shell_quote(csv);
    if (std::isfinite(join_volts))
        command << " --join-step-v " << join_volts;
    command << " > " << shell_quote(out) << " 2> " << shell_quote(setup.work + "/model_schedule.err");
    fs::remove(csv);
    if (std::system(command.str().c_str()) != 0)
        throw std::runtime_error("the loop model failed (" + setup.work + "/model_schedule.err)");

    ModelComparison comparison;
    if (std::isfinite(join_volts))
        comparison.gear_step_ps = named_value(read_text(out), "gear_step_for_join_ps", out);

    // the fast-gear step up to the return, and the normal-gear step to the end
    const std::map<int, double> model = parse_phase_csv(read_text(csv), csv);
    std::map<int, double> loop;
    for (const CyclePhase& cycle : figures.cycles)
        loop[cycle.cycle] = cycle.phase_ps;
    const int fast_end = figures.return_cycle > schedule.fast_step_cycle()
                             ? figures.return_cycle + 1
                             : schedule.normal_step_cycle();
    const double step_ps = -schedule.step * 1e12;
    comparison.error_pct =
        std::max(step_response_gap(model, loop, schedule.fast_step_cycle(), fast_end, step_ps),
                 step_response_gap(model, loop, schedule.normal_step_cycle(), schedule.edges(),
                                   step_ps));
    return comparison;
}

// The loop model restarted at a phase step of the settling run from that run's phase and
// filter nodes, with its gain fitted by least squares to every later cycle of the gear
struct GainFitFigures {
    double gain = 0;
    double rms_ps = 0;
    double rms_at_unity_ps = 0;
    int cycles = 0;
};

GainFitFigures fit_model_gain(const Setup& setup, const Options& options,
                              const std::string& model_params, const Tuning& tuning,
                              const LoopFigures& figures, const Waveform& wave,
                              const std::vector<std::string>& filter_nets, bool fast)
{
    const Schedule& schedule = options.schedule;
    const int first = fast ? schedule.fast_step_cycle() : schedule.normal_step_cycle();
    const int last = fast ? figures.return_cycle : schedule.edges() - 1;
    const std::string tag = fast ? "fast" : "normal";
    const std::string record = setup.work + "/gain_fit_" + tag + "_record.csv";
    std::ofstream out(record);
    out << "cycle,phase_ps\n" << std::setprecision(10);
    const CyclePhase* start = nullptr;
    int rows = 0;
    for (const CyclePhase& cycle : figures.cycles) {
        if (cycle.cycle < first || cycle.cycle > last)
            continue;
        if (!start)
            start = &cycle;
        out << cycle.cycle << "," << cycle.phase_ps << "\n";
        ++rows;
    }
    out.close();
    if (!start || start->cycle != first || rows != last - first + 1)
        throw std::runtime_error("the settling run lacks cycles " + std::to_string(first) + " to " +
                                 std::to_string(last) + " for the " + tag + "-gear gain fit");

    // The nodes 0.2 ns before the step cycle's pulse, with SHARE low, and the phase, each
    // less the same in the settled state at the end of the run (the last cycle's nodes and the
    // mean phase of the last ten cycles)
    const CyclePhase& end = figures.cycles.back();
    auto before_pulse = [&](const CyclePhase& cycle, size_t net) {
        const double at = std::min(cycle.ref_time, cycle.div_time) - 0.2e-9;
        return sample(wave.time, wave.column(filter_nets[net]), at);
    };
    std::ostringstream volts;
    volts << std::setprecision(10);
    for (size_t i = 0; i < filter_nets.size(); ++i)
        volts << (i ? "," : "") << before_pulse(*start, i) - before_pulse(end, i);
    if (figures.cycles.size() < 10)
        throw std::runtime_error("the settling run has fewer than ten cycles");
    double settled_ps = 0.0;
    for (size_t i = figures.cycles.size() - 10; i < figures.cycles.size(); ++i)
        settled_ps += figures.cycles[i].phase_ps / 10.0;

    const std::string program = absolute("build/bin/habsp_model");
    const std::string out_file = setup.work + "/gain_fit_" + tag + ".out";
    std::ostringstream command;
    command << std::setprecision(10) << shell_quote(program) << " --params "
            << shell_quote(absolute(model_params)) << " --fit-gain " << shell_quote(record)
            << " --m " << schedule.m << " --band " << tuning.band << " --gear " << tag
            << " --step-ps " << schedule.step * 1e12 << " --settled-ps " << settled_ps
            << " --filter-dv " << volts.str() << " --csv "
            << shell_quote(setup.work + "/gain_fit_" + tag + ".csv") << " > "
            << shell_quote(out_file) << " 2> " << shell_quote(setup.work + "/gain_fit_" + tag + ".err");
    if (std::system(command.str().c_str()) != 0)
        throw std::runtime_error("the " + tag + "-gear gain fit failed (" + setup.work + "/gain_fit_" +
                                 tag + ".err)");
    const std::string text = read_text(out_file);
    GainFitFigures fit;
    fit.gain = named_value(text, "gain_ratio", out_file);
    fit.rms_ps = named_value(text, "fit_rms_ps", out_file);
    fit.rms_at_unity_ps = named_value(text, "fit_rms_at_unity_ps", out_file);
    fit.cycles = rows;
    return fit;
}

// The bench's share of the cores: the tuning and deck preparation on one slot, the model
// bench on another once the tuning has chosen the band, then the loop runs on every free slot
class Cores {
public:
    Cores(const Options& options) : slots(options.jobs)
    {
        slots.acquire(slots.ticket());
        main_held_ = true;
    }

    // The model bench measures the bands next to the loop's band and the target of its M,
    // all that the comparison reads, unless the parameters are given
    void start_model(const Setup& setup, const Options& options, int band)
    {
        params_ = options.model_params;
        if (options.model_bench.empty())
            return;
        if (params_.empty())
            params_ = setup.work + "/model/habsp.params";
        const long ticket = slots.ticket();
        model_ = std::thread([this, ticket, setup, options, band] {
            slots.acquire(ticket);
            model_ok_ = run_model_bench(setup, options, params_, band);
            slots.release();
        });
    }

    ~Cores()
    {
        release_main();
        if (model_.joinable())
            model_.join();
    }

    void release_main()
    {
        if (main_held_)
            slots.release();
        main_held_ = false;
    }

    // The parameter file for the comparison, once the model bench has written it; empty
    // when that bench failed
    std::string model_params()
    {
        if (model_.joinable()) {
            model_.join();
            if (!model_ok_)
                params_.clear();
        }
        return params_;
    }

    Slots slots;

private:
    static bool run_model_bench(const Setup& setup, const Options& options,
                                const std::string& params, int band)
    {
        const std::string folder = setup.work + "/model";
        std::string command = shell_quote(options.model_bench) +
                              " --jobs 1 --loop-only --loop-band " + std::to_string(band) +
                              " --loop-m " + std::to_string(options.schedule.m) + " --work " +
                              shell_quote(folder) + " --params-out " + shell_quote(params);
        if (environment("SIGNOFF_HEADER").empty())
            command += " --corner " + shell_quote(options.corner);
        if (!options.netlist.empty())
            command += " --netlist " + shell_quote(absolute(options.netlist));
        command += " > " + shell_quote(folder + "/model_bench.out") + " 2> " +
                   shell_quote(folder + "/model_bench.err");
        std::error_code error;
        fs::create_directories(folder, error);
        fs::remove(params, error);
        const int status = std::system(command.c_str());
        if (status == 0 && fs::exists(params))
            return true;
        // The loop figures do not depend on the model, so the loop goes on without it and
        // model_error_pct is missing from the output.
        std::cerr << "loop bench: the model bench failed at this corner (see " << folder
                  << "/model_bench.err); no model comparison\n";
        return false;
    }

    std::thread model_;
    bool model_ok_ = false;
    bool main_held_ = false;
    std::string params_;
};

// The settling run (transistor bias, PFD, pumps and filter, behavioural oscillator and
// divider fitted here) gives the settling figures, and the check run on transistors alone
// gives the count, the sign of the correction, LOCK held and the power. The offset decks
// of the PFD and pumps with mismatch run beside them.
int run_split(const Setup& setup, const Options& options, Tuning tuning, double max_step,
              std::ofstream& table, Cores& cores)
{
    const Schedule& schedule = options.schedule;
    Schedule check = schedule;
    check.first_edge = check_first_edge;
    check.check_cycles = options.check_cycles;
    check.start_offset = 0.0;
    check.check();

    // settling run, started in ACQUIRE in the fast gear
    Library settling_library = setup.library;
    settling_library.add_file(absolute("behavioural/osc_divider.spice"));
    settling_library.add_file(absolute("behavioural/habsp_settling.spice"));
    const LoopPreset settling_preset = resolve_preset_nets(
        settling_library, "habsp_settling", loop_preset(options, tuning, true, setup.vdd));
    LoopVariant settling;
    settling.top = "habsp_settling";
    settling.extra = oscillator_model(setup, tuning, max_step, table) + ".include " +
                     absolute("behavioural/osc_divider.spice") + "\n.include " +
                     absolute("behavioural/habsp_settling.spice") + "\n";
    if (!(tuning.kvco > 0)) {
        vctrl_for(tuning.curve, schedule.target_frequency(), tuning.kvco);
        if (!(tuning.kvco > 0))
            throw std::runtime_error("no oscillator gain at the target frequency");
        figure("loop_kvco_mhz_per_v", fixed(tuning.kvco * 1e-6, 1));
    }
    settling.extra_vectors = {"v(xpll.share)"};
    for (const std::string& net : settling_preset.filter_nets)
        if (net != "xpll.vctrl")
            settling.extra_vectors.push_back("v(" + net + ")");
    settling.logic = build_logic(setup, "settling_logic", "preset_acquire", tuning.band, schedule.m);
    write_file(setup.work + "/settling.sp",
               loop_deck(setup.files, schedule, settling_preset, options.settling_step,
                         "settling_wave.txt", settling));

    // check run, started in LOCKED in the normal gear
    const LoopPreset check_preset =
        resolve_preset_nets(setup.library, "habsp", loop_preset(options, tuning, false, setup.vdd));
    const std::string ring_node = missing_net(setup.library, "habsp", "xpll.p");
    if (!ring_node.empty())
        throw std::runtime_error("the check run's start pulse needs xpll.p: " + ring_node);
    LoopVariant transistors;
    // The operating point leaves the ring balanced with its bias settled, and a 60 fC
    // pulse on its P node starts it, as in the tuning runs, long before REF edge 0.
    transistors.extra = "ikick xpll.p 0 pwl(0 0 0.1n 0 0.2n 200u 0.4n 200u 0.5n 0)\n";
    transistors.extra_vectors = {"v(xpll.ck)"};
    // KLU takes about a quarter off the check run and its probe with the same counts and
    // power. The settling run keeps the sparse solver, because KLU moved its phase figures
    // by as much as the time grid does.
    transistors.klu = true;
    transistors.logic = build_logic(setup, "check_logic", "preset_locked", tuning.band, check.m);
    // The divider's first DIV edge comes 2M CK edges after its release, and the release
    // falls anywhere within a CK period, so the first phase lies anywhere in one VCO
    // period after the divider's own delay. A probe, the same deck stopped 4 ns after
    // REF edge 1, finds that edge, and the check run's REF edges from edge 1 on move so
    // that its first compared cycle lies at --check-start-ps, inside LOCKWIN. The probe's
    // REF edge 1 turns UP on until the DIV edge, which moves that edge by a few
    // picoseconds at most.
    Schedule probe = check;
    probe.stop_after = check.edge_time(check.first_compared()) + 4e-9;
    write_file(setup.work + "/check_probe.sp",
               loop_deck(setup.files, probe, check_preset, max_step, "check_probe_wave.txt",
                         transistors));

    // offset decks, nominal first, each with its step set by the truncation error up to 200 ps
    const double offset_max_step = 200e-12;
    std::vector<std::string> names = {"settling", "offset_nominal"};
    DeckFiles offset_files = setup.files;
    write_file(setup.work + "/offset_nominal.sp",
               offset_deck(offset_files, schedule.m, tuning.vctrl, offset_max_step));
    const std::string header = read_text(setup.files.header);
    for (int k = 1; k <= options.samples; ++k) {
        const std::string name = "offset_" + std::to_string(k);
        offset_files.header = setup.work + "/header_" + name + ".spice";
        write_file(offset_files.header, mismatch_header(header, k));
        write_file(setup.work + "/" + name + ".sp",
                   offset_deck(offset_files, schedule.m, tuning.vctrl, offset_max_step));
        names.push_back(name);
    }

    fs::remove(setup.work + "/settling_wave.txt");
    fs::remove(setup.work + "/check_probe_wave.txt");
    fs::remove(setup.work + "/check_wave.txt");
    std::cerr << "settling run, " << fixed(schedule.stop_time() * 1e6, 2)
              << " us, check probe and check run, " << fixed(check.stop_time() * 1e6, 2)
              << " us, and " << options.samples + 1 << " offset decks, at most "
              << cores.slots.count() << " ngspice at once with the model bench, in " << setup.work
              << "\n";

    // The settling run is the longest chain, so it is queued first, then the probe with
    // the check run that it places, then the offset decks.
    SpiceRun probe_run;
    double probe_first_phase = 0.0;
    SpiceRun check_spice;
    std::vector<SpiceRun> runs(names.size());
    std::vector<Job> jobs;
    jobs.push_back({"settling run", [&] {
                        runs[0] = run_ngspice(setup.work, "settling.sp", "settling.log");
                    }});
    jobs.push_back({"check run", [&] {
                        probe_run = run_ngspice(setup.work, "check_probe.sp", "check_probe.log");
                        check_run(probe_run, "check probe");
                        const Waveform probe_wave =
                            read_wrdata(setup.work + "/check_probe_wave.txt");
                        probe_first_phase = probe_phase(probe_wave, probe, setup.vdd);
                        check.start_offset = options.check_start_phase - probe_first_phase;
                        check.check();
                        write_file(setup.work + "/check.sp",
                                   loop_deck(setup.files, check, check_preset, max_step,
                                             "check_wave.txt", transistors));
                        check_spice = run_ngspice(setup.work, "check.sp", "check.log");
                    }});
    for (size_t i = 1; i < names.size(); ++i)
        jobs.push_back({names[i], [&, i] {
                            runs[i] = run_ngspice(setup.work, names[i] + ".sp",
                                                  names[i] + ".log");
                        }});
    cores.release_main();
    run_jobs(cores.slots, jobs);
    figure("check_probe_phase_ps", fixed(probe_first_phase * 1e12, 1));
    figure("check_probe_cpu_s", fixed(probe_run.summary.analysis_seconds, 1));
    // settling, check, then the offset decks, nominal first
    runs.insert(runs.begin() + 1, check_spice);
    names.insert(names.begin() + 1, "check");

    figure("loop_cycles", std::to_string(schedule.edges()));
    print_statistics("loop", runs[0], schedule.stop_time());
    figure("check_cycles", std::to_string(check.edges()));
    print_statistics("check", runs[1], check.stop_time());
    check_run(runs[0], "settling run");
    check_run(runs[1], "check run");
    for (const SpiceRun* spice : {&runs[0], &runs[1]})
        if (spice->summary.time_points < 0 || spice->summary.analysis_seconds < 0)
            throw std::runtime_error("no run statistics in " + spice->log_path);
    double offset_seconds = 0;
    for (size_t i = 2; i < runs.size(); ++i) {
        check_run(runs[i], names[i]);
        offset_seconds += std::max(0.0, runs[i].summary.analysis_seconds);
    }
    figure("offset_cpu_s", fixed(offset_seconds, 1));

    // A whole transistor loop costs what the check run costs for each simulated microsecond.
    const double rate = runs[1].summary.analysis_seconds / (check.stop_time() * 1e6);
    figure("whole_loop_projected_min", fixed(rate * schedule.stop_time() * 1e6 / 60.0, 1));

    // settling figures
    const Waveform wave = read_wrdata(setup.work + "/settling_wave.txt");
    const LoopFigures figures = loop_figures(wave, schedule, setup.vdd);
    write_phase_csv(setup.work + "/loop_phase.csv", figures);
    figure("loop_first_phase_ps", fixed(figures.cycles.front().phase_ps, 1));
    if (figures.return_cycle >= 0)
        figure("gear_return_cycle", std::to_string(figures.return_cycle));
    if (figures.lock_cycle >= 0)
        figure("lock_cycle", std::to_string(figures.lock_cycle));
    const bool lock_before_step =
        figures.lock_cycle >= 0 && figures.lock_cycle < schedule.normal_step_cycle();
    figure("loop_lock_before_step", lock_before_step ? "1" : "0");
    figure("settled_cycles", std::to_string(figures.settled));
    figure("loop_phase_ps", fixed(figures.loop_phase_ps, 1));

    // static phase with the mismatch samples
    auto offset_charge = [](const SpiceRun& run) {
        return named_value(read_text(run.log_path), "charge_per_cycle", run.log_path);
    };
    const double nominal = offset_charge(runs[2]);
    std::vector<double> samples;
    for (size_t i = 3; i < runs.size(); ++i)
        samples.push_back(offset_charge(runs[i]));
    const double unit_current =
        named_value(read_text(runs[2].log_path), "unit_current", runs[2].log_path);
    if (!(unit_current > 0))
        throw std::runtime_error("the nominal offset deck read no unit current (" +
                                 runs[2].log_path + ")");
    figure("offset_unit_current_ua", fixed(unit_current * 1e6, 3));
    const PhaseSpread spread = static_phase_spread(figures.loop_phase_ps, nominal, samples,
                                                   unit_current * schedule.m);
    figure("sample_offset_min_ps", fixed(spread.offset_min_ps, 1));
    figure("sample_offset_max_ps", fixed(spread.offset_max_ps, 1));
    figure("static_phase_ps", fixed(spread.worst_ps, 1));

    // gear step from the filter halves at the joining SHARE edge
    double join_volts = std::numeric_limits<double>::quiet_NaN();
    if (figures.return_cycle >= 0) {
        const JoinSample join = join_sample(wave, figures.return_time, "v(xpll.share)",
                                            settling_preset.filter_nets, setup.vdd);
        join_volts = join_step(join.cp_a, join.cp_b, join.ci_a, join.ci_b, cp_half, ci_half);
        figure("gear_join_mv", fixed(join_volts * 1e3, 3));
    }
    const std::string model_params = cores.model_params();
    if (!model_params.empty()) {
        const ModelComparison model =
            compare_with_model(setup, options, model_params, tuning, figures, join_volts);
        if (std::isfinite(join_volts))
            figure("gear_step_ps", fixed(model.gear_step_ps, 1));
        figure("model_error_pct", fixed(model.error_pct, 1));

        // gain fits, the normal gear judged and the fast gear printed beside it
        const GainFitFigures normal = fit_model_gain(setup, options, model_params, tuning, figures,
                                                     wave, settling_preset.filter_nets, false);
        figure("gain_ratio", fixed(normal.gain, 3));
        figure("gain_fit_cycles", std::to_string(normal.cycles));
        figure("gain_fit_rms_ps", fixed(normal.rms_ps, 2));
        figure("gain_fit_rms_at_unity_ps", fixed(normal.rms_at_unity_ps, 2));
        if (figures.return_cycle > schedule.fast_step_cycle() + 10) {
            try {
                const GainFitFigures fast = fit_model_gain(setup, options, model_params, tuning,
                                                           figures, wave, settling_preset.filter_nets,
                                                           true);
                figure("fast_gain_ratio", fixed(fast.gain, 3));
                figure("fast_gain_fit_cycles", std::to_string(fast.cycles));
                figure("fast_gain_fit_rms_ps", fixed(fast.rms_ps, 2));
                figure("fast_gain_fit_rms_at_unity_ps", fixed(fast.rms_at_unity_ps, 2));
            } catch (const std::exception& error) {
                std::cerr << "habsp_loop: no fast-gear gain fit, which is printed and not judged: "
                          << error.what() << "\n";
            }
        } else {
            std::cerr << "habsp_loop: the gear returned within 10 cycles of the fast-gear step, "
                         "too few for its gain fit\n";
        }
    } else if (std::isfinite(join_volts)) {
        // The sampled loop takes the unit current of the nominal offset deck at this corner.
        SampledLoop loop;
        loop.icp = unit_current * schedule.m;
        loop.kvco = tuning.kvco;
        loop.cp = 2 * cp_half;
        loop.ci = 2 * ci_half;
        loop.ref_period = schedule.ref_period;
        loop.f0 = schedule.target_frequency();
        figure("gear_step_ps", fixed(std::fabs(join_excursion_ps(loop, join_volts)), 1));
    }
    if (std::isfinite(join_volts))
        figure("gear_residual_ps", fixed(gear_residual(figures), 1));

    // check run
    const CheckFigures checked =
        check_figures(read_wrdata(setup.work + "/check_wave.txt"), check, setup.vdd);
    figure("check_first_phase_ps", fixed(checked.cycles.front().phase_ps, 1));
    figure("check_lock_held", checked.lock_held ? "1" : "0");
    figure("check_divide_errors", std::to_string(checked.count_errors));
    figure("check_corrections", std::to_string(checked.corrections.judged));
    figure("check_wrong_corrections", std::to_string(checked.corrections.wrong));
    figure("power_mw", fixed(checked.power_w * 1e3, 3));
    std::ofstream csv(setup.work + "/check_phase.csv");
    csv << "cycle,ref_ns,phase_ps,ck_edges\n";
    for (size_t i = 0; i < checked.cycles.size(); ++i)
        csv << checked.cycles[i].cycle << "," << checked.cycles[i].ref_time * 1e9 << ","
            << checked.cycles[i].phase_ps << ","
            << (i < checked.clock_counts.size() ? std::to_string(checked.clock_counts[i]) : "")
            << "\n";

    if (!std::isfinite(join_volts)) {
        std::cerr << "habsp_loop: the logic never returned the gear, so the gear step could not "
                     "be measured\n";
        return 1;
    }
    return 0;
}

int run_whole(const Setup& setup, const Options& options, const Tuning& tuning, double max_step)
{
    const Schedule& schedule = options.schedule;
    const LoopPreset preset =
        resolve_preset_nets(setup.library, "habsp", loop_preset(options, tuning, true, setup.vdd));
    LoopVariant variant;
    variant.logic = build_logic(setup, "loop_logic", "preset_acquire", tuning.band, schedule.m);

    // closed loop
    const std::string wave_file = "loop_wave.txt";
    fs::remove(setup.work + "/" + wave_file);
    write_file(setup.work + "/loop.sp",
               loop_deck(setup.files, schedule, preset, max_step, wave_file, variant));
    std::cerr << "loop run, " << fixed(schedule.stop_time() * 1e6, 2) << " us in " << setup.work
              << "/loop.sp\n";
    const SpiceRun spice = run_ngspice(setup.work, "loop.sp", "loop.log");
    figure("loop_cycles", std::to_string(schedule.edges()));
    print_statistics("loop", spice, schedule.stop_time());
    check_run(spice, "loop run");
    if (spice.summary.time_points < 0 || spice.summary.analysis_seconds < 0)
        throw std::runtime_error("no run statistics in " + spice.log_path);

    const Waveform wave = read_wrdata(setup.work + "/" + wave_file);
    const LoopFigures figures = loop_figures(wave, schedule, setup.vdd);
    if (figures.return_cycle >= 0)
        figure("gear_return_cycle", std::to_string(figures.return_cycle));
    if (figures.lock_cycle >= 0)
        figure("lock_cycle", std::to_string(figures.lock_cycle));
    figure("settled_cycles", std::to_string(figures.settled));
    figure("loop_phase_ps", fixed(figures.loop_phase_ps, 1));
    figure("power_mw", fixed(figures.power_w * 1e3, 3));
    write_phase_csv(setup.work + "/loop_phase.csv", figures);
    return 0;
}

int run(const Options& options)
{
    Setup setup = prepare(options);
    const Schedule& schedule = options.schedule;
    const double max_step = 1.0 / (schedule.target_frequency() * options.steps_per_period);

    std::cout << "* loop bench, " << (options.whole ? "one run" : "settling and check runs") << ", "
              << (options.behavioural.empty() ? "every block as transistors"
                                              : "behavioural blocks:");
    for (const std::string& cell : options.behavioural)
        std::cout << " " << cell;
    std::cout << std::endl;

    const long devices = count_devices(setup.library, "habsp");
    Cores cores(options);

    // preset band and VCTRL
    Tuning tuning;
    if (options.band >= 0) {
        tuning.band = options.band;
        tuning.vctrl = options.vctrl;
    } else {
        tuning = tune(setup, options, max_step);
        figure("loop_f_preset_mhz", fixed(tuning.frequency * 1e-6, 2));
        figure("loop_kvco_mhz_per_v", fixed(tuning.kvco * 1e-6, 1));
    }
    figure("loop_band", std::to_string(tuning.band));
    figure("loop_vctrl_v", fixed(tuning.vctrl, 4));
    figure("loop_devices", std::to_string(devices));
    if (options.tune_only)
        return 0;
    cores.start_model(setup, options, tuning.band);
    if (options.whole)
        return run_whole(setup, options, tuning, max_step);
    std::ofstream table(setup.work + "/tuning.csv", std::ios::app);
    return run_split(setup, options, tuning, max_step, table, cores);
}

}  // namespace

int main(int argc, char** argv)
{
    int status = 1;
    try {
        status = run(parse(argc, argv));
    } catch (const std::exception& error) {
        std::cerr << "habsp_loop: " << error.what() << "\n";
    }
    try {
        figure("bench_wall_s", fixed(wall_seconds(), 1));
        figure("bench_cpu_s", fixed(cpu_seconds(), 1));
    } catch (const std::exception& error) {
        std::cerr << "habsp_loop: " << error.what() << "\n";
        status = 1;
    }
    return status;
}
