// Habsp loop bench

#include "deck.hpp"
#include "figures.hpp"
#include "measure.hpp"
#include "netlist.hpp"
#include "ngspice.hpp"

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

struct Options {
    std::string corner = "tt";
    std::string netlist;
    std::string work;
    std::set<std::string> behavioural;
    Schedule schedule;
    int steps_per_period = 50;
    int band = -1;
    double vctrl = std::numeric_limits<double>::quiet_NaN();
    std::vector<std::string> ic_nets;
    bool tune_only = false;
    bool whole = false;
    int check_cycles = 10;
    double settling_step = 100e-12;
};

const char* const usage_text =
    "usage: habsp_loop [options]\n"
    "  --behavioural LIST    blocks taken from behavioural/ (comma list, or all)\n"
    "  --corner NAME         tt, ss or ff when run outside signoff (default tt)\n"
    "  --netlist FILE        transistor subcircuits (default $SIGNOFF_NETLIST or spice/CELL.spice)\n"
    "  --work DIR            work folder (default $SIGNOFF_DIR or build/loop-CORNER)\n"
    "  --m N                 divide ratio M, 6 to 9 (default 9)\n"
    "  --acquire-cycles N    fast gear before its phase step (default 40)\n"
    "  --fast-cycles N       fast gear after its phase step (default 60)\n"
    "  --normal-cycles N     normal gear before its phase step (default 30)\n"
    "  --final-cycles N      normal gear after its phase step (default 120)\n"
    "  --step-ps X           REF phase step, positive delays REF (default 500)\n"
    "  --release-ps X        divider release after its REF edge (default 200)\n"
    "  --steps-per-period N  largest time step as a share of the VCO period (default 50)\n"
    "  --band B --vctrl V    preset without measuring the oscillator\n"
    "  --ic-nodes LIST       filter nodes to preset (default: found in the netlist)\n"
    "  --tune-only           measure the oscillator and stop\n"
    "  --whole               one loop run with every block as transistors, in place of the\n"
    "                        settling run and the transistor check run\n"
    "  --check-cycles N      compared cycles of the transistor check run (default 10)\n"
    "  --settling-step-ps X  largest time step of the settling run (default 100)\n";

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

int to_int(const std::string& text, const std::string& option)
{
    size_t used = 0;
    int value = 0;
    try {
        value = std::stoi(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size())
        throw std::runtime_error(option + " needs a whole number, not '" + text + "'");
    return value;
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
            options.schedule.m = to_int(value, option);
        } else if (option == "--acquire-cycles") {
            options.schedule.acquire_cycles = to_int(value, option);
        } else if (option == "--fast-cycles") {
            options.schedule.fast_cycles = to_int(value, option);
        } else if (option == "--normal-cycles") {
            options.schedule.normal_cycles = to_int(value, option);
        } else if (option == "--final-cycles") {
            options.schedule.final_cycles = to_int(value, option);
        } else if (option == "--step-ps") {
            options.schedule.step = to_double(value, option) * 1e-12;
        } else if (option == "--release-ps") {
            options.schedule.release_offset = to_double(value, option) * 1e-12;
        } else if (option == "--steps-per-period") {
            options.steps_per_period = to_int(value, option);
        } else if (option == "--band") {
            options.band = to_int(value, option);
        } else if (option == "--vctrl") {
            options.vctrl = to_double(value, option);
        } else if (option == "--check-cycles") {
            options.check_cycles = to_int(value, option);
        } else if (option == "--settling-step-ps") {
            options.settling_step = to_double(value, option) * 1e-12;
        } else if (option == "--ic-nodes") {
            options.ic_nets = split_list(value);
        } else {
            throw std::runtime_error("unknown option " + option + "\n" + usage_text);
        }
    }

    options.schedule.check();
    if (options.check_cycles < 5)
        throw std::runtime_error("--check-cycles must be at least 5");
    if (!(options.settling_step > 0))
        throw std::runtime_error("--settling-step-ps must be positive");
    if (options.steps_per_period < 10)
        throw std::runtime_error("--steps-per-period must be at least 10");
    if ((options.band >= 0) != !std::isnan(options.vctrl))
        throw std::runtime_error("--band and --vctrl go together");
    if (options.band > 15)
        throw std::runtime_error("--band must be 0 to 15");
    return options;
}

std::string environment(const char* name)
{
    const char* value = std::getenv(name);
    return value ? value : "";
}

std::string absolute(const std::string& path)
{
    return fs::absolute(path).lexically_normal().string();
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path);
}

std::string fixed(double value, int digits)
{
    std::ostringstream out;
    out << std::fixed << std::setprecision(digits) << value;
    return out.str();
}

void figure(const std::string& name, const std::string& value)
{
    std::cout << name << " = " << value << std::endl;
}

void check_run(const SpiceRun& run, const std::string& what)
{
    for (const std::string& warning : run.summary.warnings)
        std::cerr << what << ": " << warning << "\n";
    if (run.exit_code == 0 && run.summary.errors.empty())
        return;
    std::ostringstream message;
    message << what << " failed (ngspice exit " << run.exit_code << ", log " << run.log_path
            << ")";
    const size_t shown = std::min<size_t>(run.summary.errors.size(), 5);
    for (size_t i = 0; i < shown; ++i)
        message << "\n  " << run.summary.errors[i];
    throw std::runtime_error(message.str());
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

std::vector<std::string> filter_nets(const Setup& setup)
{
    // only the ground matters here, since the filter nets are all inside xpll
    std::map<std::string, std::string> ports;
    for (const std::string& port : setup.library.subckts.at("habsp").ports)
        ports[port] = port == "vss" ? "0" : "bench." + port;

    const std::map<std::string, double> farads =
        net_capacitance(setup.library, "habsp", "xpll", ports);
    const std::string vctrl = "xpll.vctrl";
    const double cp = farads.count(vctrl) ? farads.at(vctrl) : 0.0;
    if (cp < 0.1e-12)
        throw std::runtime_error("no proportional capacitor found on VCTRL; name the filter "
                                 "nodes with --ic-nodes");

    // the other Cp half matches VCTRL, the Ci halves are the big ones
    std::vector<std::string> nets = {vctrl};
    std::vector<std::string> proportional;
    std::vector<std::string> integral;
    for (const auto& entry : farads) {
        if (entry.first.rfind("xpll.xpump.", 0) != 0)
            continue;
        if (entry.second >= 5e-12)
            integral.push_back(entry.first);
        else if (entry.second >= 0.5 * cp && entry.second <= 2.0 * cp)
            proportional.push_back(entry.first);
    }
    if (integral.size() != 2 || proportional.size() != 1) {
        std::ostringstream message;
        message << "filter nodes not identified (" << proportional.size()
                << " like Cp_a, " << integral.size() << " over 5 pF); name them with --ic-nodes";
        throw std::runtime_error(message.str());
    }
    nets.push_back(proportional[0]);
    nets.insert(nets.end(), integral.begin(), integral.end());
    return nets;
}

// f(VCTRL) of the chosen band as a d_osc model, from every point measured in it
std::string oscillator_model(const Setup& setup, const Tuning& tuning, double max_step,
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

    // A stopped ring has no frequency to fit, and d_osc needs a rising table.
    std::vector<std::pair<double, double>> kept;
    for (const auto& point : curve) {
        table << tuning.band << "," << point.first << "," << point.second * 1e-6 << "\n";
        if (point.second <= 0)
            continue;
        if (!kept.empty() && point.first - kept.back().first < 1e-3)
            continue;
        if (!kept.empty() && point.second <= kept.back().second)
            throw std::runtime_error("the oscillator frequency does not rise with VCTRL in band " +
                                     std::to_string(tuning.band) + " near " +
                                     fixed(point.first, 3) + " V");
        kept.push_back(point);
    }
    if (kept.size() < 4)
        throw std::runtime_error("too few running points to fit the oscillator");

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

// Both runs at once, each ngspice on one thread
std::pair<SpiceRun, SpiceRun> run_pair(const std::string& folder, const std::string& first,
                                       const std::string& second)
{
    SpiceRun other;
    std::exception_ptr failure;
    std::thread worker([&] {
        try {
            other = run_ngspice(folder, second + ".sp", second + ".log");
        } catch (...) {
            failure = std::current_exception();
        }
    });
    SpiceRun one;
    try {
        one = run_ngspice(folder, first + ".sp", first + ".log");
    } catch (...) {
        worker.join();
        throw;
    }
    worker.join();
    if (failure)
        std::rethrow_exception(failure);
    return {one, other};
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

// The retiming flops of the filter's switch driver keep their power-up state until
// the first rising edge of SHARE, which comes only after the divider is released. A
// precharge flop that comes up set drags the preset filter to VMID, so each kit flop
// under xpll.xpump has its slave latch preset to the level its D input will give it,
// with GEAR high and PRE low.
std::vector<std::pair<std::string, double>> switch_driver_states(const Setup& setup)
{
    std::map<std::string, std::string> ports;
    for (const std::string& port : setup.library.subckts.at("habsp").ports)
        ports[port] = port == "vss" ? "0" : "bench." + port;
    const std::vector<Placed> cells = find_instances(setup.library, "habsp", "xpll", ports,
                                                     {"sg13g2_inv_", "sg13g2_dfrbpq_"});

    std::map<std::string, int> level = {{"bench.gear", 1}, {"bench.pre", 0}};
    for (int pass = 0; pass < 4; ++pass)
        for (const Placed& cell : cells)
            if (cell.target.rfind("sg13g2_inv_", 0) == 0 && level.count(cell.nets.at(1)))
                level[cell.nets.at(0)] = 1 - level[cell.nets.at(1)];

    std::vector<std::pair<std::string, double>> states;
    for (const Placed& cell : cells) {
        if (cell.target.rfind("sg13g2_dfrbpq_", 0) != 0 || cell.path.rfind("xpll.xpump.", 0) != 0)
            continue;
        auto d = level.find(cell.nets.at(2));
        if (d == level.end()) {
            std::cerr << "warning: no start level for the D input of " << cell.path << "\n";
            continue;
        }
        states.push_back({cell.path + ".net5", d->second * setup.vdd});
        states.push_back({cell.path + ".net2", (1 - d->second) * setup.vdd});
    }
    return states;
}

// The settling run (transistor bias, PFD, pumps and filter, behavioural oscillator and
// divider fitted here) gives the settling figures, and the check run on transistors alone
// gives the count, the sign of the correction and the power.
int run_split(const Setup& setup, const Options& options, const Tuning& tuning, double max_step,
              std::ofstream& table)
{
    LoopPreset preset;
    preset.band = tuning.band;
    preset.vctrl = tuning.vctrl;
    preset.ic_nets = options.ic_nets.empty() ? filter_nets(setup) : options.ic_nets;
    preset.node_levels = switch_driver_states(setup);

    LoopVariant settling;
    settling.top = "habsp_settling";
    settling.extra = oscillator_model(setup, tuning, max_step, table) + ".include " +
                     absolute("behavioural/osc_divider.spice") + "\n.include " +
                     absolute("behavioural/habsp_settling.spice") + "\n";
    const Schedule& schedule = options.schedule;
    write_file(setup.work + "/settling.sp",
               loop_deck(setup.files, schedule, preset, options.settling_step, "settling_wave.txt",
                         settling));

    LoopVariant transistors;
    transistors.extra_vectors = {"v(xpll.ck)"};
    Schedule check = schedule;
    check.check_cycles = options.check_cycles;
    check.check();
    write_file(setup.work + "/check.sp",
               loop_deck(setup.files, check, preset, max_step, "check_wave.txt", transistors));

    fs::remove(setup.work + "/settling_wave.txt");
    fs::remove(setup.work + "/check_wave.txt");
    std::cerr << "settling run, " << fixed(schedule.stop_time() * 1e6, 2) << " us, and check run, "
              << fixed(check.stop_time() * 1e6, 2) << " us, in " << setup.work << "\n";
    const auto runs = run_pair(setup.work, "settling", "check");

    figure("loop_cycles", std::to_string(schedule.edges()));
    print_statistics("loop", runs.first, schedule.stop_time());
    figure("check_cycles", std::to_string(check.edges()));
    print_statistics("check", runs.second, check.stop_time());
    check_run(runs.first, "settling run");
    check_run(runs.second, "check run");
    for (const SpiceRun* spice : {&runs.first, &runs.second})
        if (spice->summary.time_points < 0 || spice->summary.analysis_seconds < 0)
            throw std::runtime_error("no run statistics in " + spice->log_path);

    // A whole transistor loop costs what the check run costs for each simulated microsecond.
    const double rate = runs.second.summary.analysis_seconds / (check.stop_time() * 1e6);
    figure("whole_loop_projected_min", fixed(rate * schedule.stop_time() * 1e6 / 60.0, 1));

    const LoopFigures figures =
        loop_figures(read_wrdata(setup.work + "/settling_wave.txt"), schedule, setup.vdd);
    figure("settled_cycles", std::to_string(figures.settled));
    figure("static_phase_ps", fixed(figures.static_phase_ps, 1));
    figure("gear_step_ps", fixed(figures.gear_step_ps, 1));
    write_phase_csv(setup.work + "/loop_phase.csv", figures);

    const CheckFigures checked =
        check_figures(read_wrdata(setup.work + "/check_wave.txt"), check, setup.vdd);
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
    return 0;
}

int run_whole(const Setup& setup, const Options& options, const Tuning& tuning, double max_step)
{
    const Schedule& schedule = options.schedule;
    LoopPreset preset;
    preset.band = tuning.band;
    preset.vctrl = tuning.vctrl;
    preset.ic_nets = options.ic_nets.empty() ? filter_nets(setup) : options.ic_nets;
    preset.node_levels = switch_driver_states(setup);
    std::cerr << "preset nodes:";
    for (const std::string& net : preset.ic_nets)
        std::cerr << " " << net;
    for (const auto& node : preset.node_levels)
        std::cerr << " " << node.first << "=" << fixed(node.second, 2);
    std::cerr << "\n";

    // closed loop
    const std::string wave_file = "loop_wave.txt";
    fs::remove(setup.work + "/" + wave_file);
    write_file(setup.work + "/loop.sp", loop_deck(setup.files, schedule, preset, max_step, wave_file));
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
    figure("settled_cycles", std::to_string(figures.settled));
    figure("static_phase_ps", fixed(figures.static_phase_ps, 1));
    figure("gear_step_ps", fixed(figures.gear_step_ps, 1));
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
    if (options.whole)
        return run_whole(setup, options, tuning, max_step);
    std::ofstream table(setup.work + "/tuning.csv", std::ios::app);
    return run_split(setup, options, tuning, max_step, table);
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(parse(argc, argv));
    } catch (const std::exception& error) {
        std::cerr << "habsp_loop: " << error.what() << "\n";
        return 1;
    }
}
