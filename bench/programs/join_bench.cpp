// Habsp join bench: the filter halves at the return to the normal gear, one corner and sample

#include "characterise.hpp"
#include "deck.hpp"
#include "join.hpp"
#include "netlist.hpp"
#include "ngspice.hpp"
#include "program.hpp"

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <exception>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/resource.h>
#include <sys/wait.h>
#include <vector>

namespace fs = std::filesystem;
using namespace habsp;

namespace {

const std::vector<std::string> cells = {"bias", "pump_filter", "v2i"};
const int ratio = 9;

const char* const usage_text =
    "usage: habsp_join_bench [options]\n"
    "  --corner NAME        tt, ss or ff when run outside signoff (default $SIGNOFF_CORNER or tt)\n"
    "  --netlist FILE       transistor subcircuits (default $SIGNOFF_NETLIST or spice/CELL.spice)\n"
    "  --work DIR           work folder (default $SIGNOFF_DIR or build/join-CORNER)\n"
    "  --params FILE        the model's parameter file (default model/params/CORNER.params)\n"
    "  --model PROGRAM      the loop model (default habsp_model beside this program)\n";

struct Options {
    std::string corner;
    std::string netlist;
    std::string work;
    std::string params;
    std::string model;
};

Options parse(int argc, char** argv)
{
    Options options;
    for (int i = 1; i < argc; ++i) {
        const std::string option = argv[i];
        if (option == "--help" || option == "-h") {
            std::cout << usage_text;
            std::exit(0);
        }
        if (i + 1 >= argc)
            throw std::runtime_error("option " + option + " needs a value\n" + usage_text);
        const std::string value = argv[++i];
        if (option == "--corner")
            options.corner = value;
        else if (option == "--netlist")
            options.netlist = value;
        else if (option == "--work")
            options.work = value;
        else if (option == "--params")
            options.params = value;
        else if (option == "--model")
            options.model = value;
        else
            throw std::runtime_error("unknown option " + option + "\n" + usage_text);
    }
    return options;
}

double cpu_seconds(int who)
{
    struct rusage usage;
    if (getrusage(who, &usage) != 0)
        throw std::runtime_error("cannot read the CPU time");
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
           1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

struct Setup {
    std::string work;
    std::string corner;
    double vdd = 0;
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
        work = "build/join-" + setup.corner;
    fs::create_directories(work);
    setup.work = absolute(work);

    // corner header, with the sample's mismatch when signoff gives one
    std::string header = environment("SIGNOFF_HEADER");
    if (header.empty()) {
        header = setup.work + "/header.spice";
        write_file(header, corner_header(corner_by_name(setup.corner), pdk_root));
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

    std::string netlist = options.netlist.empty() ? environment("SIGNOFF_NETLIST") : options.netlist;
    std::string text = "* join bench netlist\n";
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
    setup.files.netlist = setup.work + "/join_netlist.spice";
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

std::string net(const Library& library, const std::string& name)
{
    const std::string found = resolve_net(library, "pump_filter", name);
    if (found.empty())
        throw std::runtime_error("net " + name + " not found under pump_filter");
    return found;
}

// The model's fast-gear pulses of the worst acquisitions, and its phase per volt at the join
struct ModelRun {
    std::vector<ModelAcquisition> acquisitions;
    double phase_per_mv_ps = 0;
};

ModelRun run_model(const Setup& setup, const std::string& program, const std::string& params)
{
    const std::string csv = setup.work + "/model_pulses.csv";
    const std::string log = setup.work + "/model.log";
    const std::string command = shell_quote(program) + " --params " + shell_quote(params) +
                                " --pulses --m " + std::to_string(ratio) + " --csv " +
                                shell_quote(csv) + " > " + shell_quote(log) + " 2> " +
                                shell_quote(log + ".err");
    std::cerr << "habsp_model --pulses\n";
    const int status = std::system(command.c_str());
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error("the loop model failed (log " + log + " and " + log + ".err)");

    ModelRun run;
    run.acquisitions = parse_model_pulses(read_text(csv), csv);
    bool found = false;
    for (const auto& [name, value] : parse_figures(read_text(log), log)) {
        if (name != "phase_per_mv_ps")
            continue;
        run.phase_per_mv_ps = spice_number(value);
        found = true;
    }
    if (!found || !(run.phase_per_mv_ps > 0))
        throw std::runtime_error(log + ": no positive phase_per_mv_ps");
    return run;
}

double reset_width(const std::string& params)
{
    for (const auto& [name, value] : parse_figures(read_text(params), params))
        if (name == "pfd_td_s") {
            const double td = spice_number(value);
            if (!(td > 0))
                throw std::runtime_error(params + ": pfd_td_s is not positive");
            return td;
        }
    throw std::runtime_error(params + ": no pfd_td_s");
}

struct Filter {
    HalfCaps caps;
    double equaliser = 0;
};

Filter measure_filter(const Setup& setup, const FilterNets& nets, const std::string& fast)
{
    // The run ends after the equaliser fit, because the VMID step that follows serves the
    // model bench alone.
    FilterSchedule s;
    s.stop = s.fit_to + 0.5e-9;
    s.klu = true;
    run_deck(setup, "filter", filter_deck(setup.files, nets, {fast}, s, "filter_wave.txt"));
    const Table wave = read_table(setup.work + "/filter_wave.txt", "time");
    if (sample(wave.x, wave.column(fast), s.charge_at) < 0.5 * setup.vdd)
        throw std::runtime_error("filter run: the filter is not in the fast gear");

    // Cp and Ci take their charges 8 ns apart, so each pair is read around its own.
    const StepWindows cp_windows = step_windows(s, s.charge_at);
    const StepWindows ci_windows = step_windows(s, s.ci_charge_at);
    Filter filter;
    filter.caps.cp_a = step_capacitance(wave.x, wave.column("vctrl"), cp_windows, s.cp_charge);
    filter.caps.cp_b = step_capacitance(wave.x, wave.column(nets.cpb), cp_windows, s.cp_charge);
    filter.caps.ci_a = step_capacitance(wave.x, wave.column(nets.cia), ci_windows, s.ci_charge);
    filter.caps.ci_b = step_capacitance(wave.x, wave.column(nets.cib), ci_windows, s.ci_charge);

    // The halves hardly move with a wrong Ci, so a misread one must stop the run here.
    for (double cp : {filter.caps.cp_a, filter.caps.cp_b})
        if (!(cp > 0.1e-12 && cp < 1e-12))
            throw std::runtime_error("filter run: a Cp half reads " + fixed(cp * 1e15, 1) + " fF");
    for (double ci : {filter.caps.ci_a, filter.caps.ci_b})
        if (!(ci > 5e-12 && ci < 50e-12))
            throw std::runtime_error("filter run: a Ci half reads " + fixed(ci * 1e12, 2) + " pF");
    filter.equaliser = equaliser_resistance(wave.x, wave.column(nets.cia), wave.column(nets.cib),
                                            filter.caps.ci_a, filter.caps.ci_b, s.fit_from,
                                            s.fit_to);
    return filter;
}

// The filter nodes at every window boundary, and the steps of Cp_a and Cp_b while they
// are apart from Ci (from each window's start to just before SHARE rises)
struct PulseRun {
    std::vector<HalfVolts> bounds;
    std::vector<double> cp_a_steps, cp_b_steps;
};

PulseRun measure_pulses(const Setup& setup, const JoinSchedule& schedule, const FilterNets& nets,
                        const std::string& fast)
{
    run_deck(setup, "join", join_deck(setup.files, schedule, nets, fast, "join_wave.txt"));
    const Table wave = read_table(setup.work + "/join_wave.txt", "time");
    const int cycles = static_cast<int>(schedule.pulses.size());
    if (wave.x.empty() || wave.x.back() < schedule.window_to(cycles - 1))
        throw std::runtime_error("join run: the waveform ends before the last window");
    if (sample(wave.x, wave.column(fast), schedule.window_from(0)) < 0.5 * setup.vdd)
        throw std::runtime_error("join run: the filter is not in the fast gear");

    const std::vector<double>& cp_a = wave.column("vctrl");
    const std::vector<double>& cp_b = wave.column(nets.cpb);
    const std::vector<double>& ci_a = wave.column(nets.cia);
    const std::vector<double>& ci_b = wave.column(nets.cib);
    PulseRun run;
    for (int k = 0; k <= cycles; ++k) {
        const double t = k < cycles ? schedule.window_from(k) : schedule.window_to(cycles - 1);
        run.bounds.push_back({t, sample(wave.x, cp_a, t), sample(wave.x, ci_a, t),
                              sample(wave.x, cp_b, t), sample(wave.x, ci_b, t)});
    }
    for (int k = 0; k < cycles; ++k) {
        const double from = schedule.window_from(k);
        const double to = schedule.share_rise(k) - schedule.margin;
        run.cp_a_steps.push_back(sample(wave.x, cp_a, to) - sample(wave.x, cp_a, from));
        run.cp_b_steps.push_back(sample(wave.x, cp_b, to) - sample(wave.x, cp_b, from));
    }
    return run;
}

std::string pulse_label(const JoinPulse& pulse)
{
    if (!pulse.measured)
        return "first";
    if (pulse.sign == 0)
        return "aligned";
    const int ns = static_cast<int>(std::lround(pulse.width * 1e9));
    return std::string(pulse.sign > 0 ? "up" : "dn") + std::to_string(ns);
}

int run(const Options& options)
{
    const auto wall_start = std::chrono::steady_clock::now();
    const double cpu_start = cpu_seconds(RUSAGE_SELF) + cpu_seconds(RUSAGE_CHILDREN);
    const Setup setup = prepare(options);

    const std::string params = absolute(
        options.params.empty() ? "model/params/" + setup.corner + ".params" : options.params);
    const std::string model =
        options.model.empty()
            ? (fs::canonical("/proc/self/exe").parent_path() / "habsp_model").string()
            : options.model;
    const double reset = reset_width(params);
    const ModelRun model_run = run_model(setup, model, params);

    FilterNets nets;
    for (std::string* name : {&nets.cpb, &nets.cia, &nets.cib})
        *name = net(setup.library, *name);
    const std::string fast = net(setup.library, "xpf.fast");

    const double longest = longest_lead(model_run.acquisitions);
    const JoinSchedule schedule = standard_join_schedule(reset, longest);

    // one ngspice at a time, so two samples side by side use two cores
    const PulseRun pulses = measure_pulses(setup, schedule, nets, fast);
    const Filter filter = measure_filter(setup, nets, fast);

    // charge of every pulse pair, the first printed and left out of the table
    std::vector<ChargePoint> points;
    for (size_t k = 0; k < schedule.pulses.size(); ++k) {
        const ChargePoint point =
            window_charge(pulses.bounds[k], pulses.bounds[k + 1], filter.caps, filter.equaliser,
                          schedule.lead(static_cast<int>(k)));
        const std::string label = pulse_label(schedule.pulses[k]);
        figure("cp_step_main_" + label + "_mv", fixed(pulses.cp_a_steps[k] * 1e3, 3));
        figure("cp_step_aux_" + label + "_mv", fixed(pulses.cp_b_steps[k] * 1e3, 3));
        figure("q_main_" + label + "_fc", fixed(point.main * 1e15, 3));
        figure("q_aux_" + label + "_fc", fixed(point.aux * 1e15, 3));
        figure("q_diff_" + label + "_fc", fixed((point.main - point.aux) * 1e15, 4));
        if (schedule.pulses[k].measured)
            points.push_back(point);
    }
    const ChargeTable table(points);

    // the acquisitions
    std::vector<double> halves;
    for (const ModelAcquisition& acquisition : model_run.acquisitions) {
        halves.push_back(halves_at_join(acquisition, table, filter.caps, filter.equaliser));
        std::cout << "* acquisition " << halves.size() << ": " << acquisition.name << ", "
                  << acquisition.pulses.size() << " fast-gear pulses, halves "
                  << fixed(halves.back() * 1e3, 4) << " mV" << std::endl;
    }
    const size_t worst = worst_index(halves);
    const double a = filter.caps.cp_a + filter.caps.ci_a;
    const double b = filter.caps.cp_b + filter.caps.ci_b;
    const double step = -halves[worst] * b / (a + b);
    std::cout << "* worst acquisition: " << model_run.acquisitions[worst].name << std::endl;
    figure("worst_acquisition", std::to_string(worst + 1));
    figure("halves_mv", fixed(std::fabs(halves[worst]) * 1e3, 4));
    figure("halves_signed_mv", fixed(halves[worst] * 1e3, 4));
    figure("join_step_mv", fixed(step * 1e3, 4));
    figure("phase_ps", fixed(std::fabs(step) * 1e3 * model_run.phase_per_mv_ps, 3));
    figure("phase_per_mv_ps", fixed(model_run.phase_per_mv_ps, 3));
    figure("longest_lead_ns", fixed(longest * 1e9, 3));
    figure("reset_ps", fixed(reset * 1e12, 1));
    figure("cp_a_ff", fixed(filter.caps.cp_a * 1e15, 2));
    figure("cp_b_ff", fixed(filter.caps.cp_b * 1e15, 2));
    figure("ci_a_pf", fixed(filter.caps.ci_a * 1e12, 4));
    figure("ci_b_pf", fixed(filter.caps.ci_b * 1e12, 4));
    figure("equaliser_kohm", fixed(filter.equaliser * 1e-3, 2));
    figure("equaliser_tau_us", fixed(filter.equaliser * a * b / (a + b) * 1e6, 4));

    const double cpu = cpu_seconds(RUSAGE_SELF) + cpu_seconds(RUSAGE_CHILDREN) - cpu_start;
    const double wall =
        std::chrono::duration<double>(std::chrono::steady_clock::now() - wall_start).count();
    figure("cpu_s", fixed(cpu, 1));
    figure("wall_s", fixed(wall, 1));
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(parse(argc, argv));
    } catch (const std::exception& error) {
        std::cerr << "habsp_join_bench: " << error.what() << "\n";
        return 1;
    }
}
