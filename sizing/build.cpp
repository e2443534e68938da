#include "build.hpp"

#include "errors.hpp"
#include "units.hpp"

#include <chrono>
#include <cmath>
#include <iostream>
#include <sstream>

namespace sizing {

namespace {

const double pi = 3.14159265358979323846;

// Op variables saved per instance, in the order read back
const std::vector<std::string> op_variables = {
    "ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cdd", "cjd", "vth", "vdss"};
const std::vector<std::string> switch_variables = {"ids", "cgg", "cgsol", "cgdol"};

std::string device_name(bool pmos)
{
    return pmos ? "sg13_lv_pmos" : "sg13_lv_nmos";
}

std::string models_text(const Corner& corner)
{
    return "cornerMOSlv.lib " + corner.section;
}

std::string um(double value)
{
    return format_number(value) + "u";
}

std::string op_vector(std::size_t instance, bool pmos, const std::string& variable)
{
    return "@n.xm" + std::to_string(instance) + "." + (pmos ? "nsg13_lv_pmos" : "nsg13_lv_nmos") + "[" +
           variable + "]";
}

std::string vector_list(std::size_t instance, bool pmos, const std::vector<std::string>& variables)
{
    std::string list;
    for (const std::string& variable : variables)
        list += " " + op_vector(instance, pmos, variable);
    return list;
}

void deck_head(std::ostream& out, const std::string& title, const Corner& corner,
               const std::filesystem::path& library)
{
    out << "* " << title << ", corner " << corner.name << "\n";
    out << ".lib " << library.string() << " " << corner.section << "\n";
    out << ".temp " << format_number(corner.temperature) << "\n\n";
}

void control_head(std::ostream& out)
{
    out << "\n.control\n";
    out << "set num_threads=1\n";
    out << "set wr_singlescale\n";
    out << "set wr_vecnames\n";
}

std::string gmid_file(std::size_t instance, std::size_t vds_index)
{
    return "gmid_" + std::to_string(instance) + "_v" + std::to_string(vds_index) + ".txt";
}

std::string switch_file(std::size_t instance)
{
    return "switch_" + std::to_string(instance) + ".txt";
}

// One instance per length and width, width index running fastest
void device_instances(std::ostream& out, const SweepPlan& plan, bool pmos, const std::string& nodes)
{
    std::size_t instance = 0;
    for (double l : plan.lengths)
        for (double w : plan.widths)
            out << "xm" << instance++ << " " << nodes << " " << device_name(pmos) << " w=" << um(w) << " l=" << um(l)
                << " ng=1\n";
}

std::size_t instance_count(const SweepPlan& plan)
{
    return plan.lengths.size() * plan.widths.size();
}

std::string inverter_file_name(std::size_t chain)
{
    return "inverter_" + std::to_string(chain) + ".txt";
}

double elapsed_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::vector<double> vds_values(const Corner& corner, const SweepPlan& plan)
{
    std::vector<double> values;
    for (double fraction : plan.vds_fractions)
        values.push_back(std::round(corner.vdd * fraction * 1e4) / 1e4);
    return values;
}

// Table assembly

GmidCurve read_gmid_curve(const std::filesystem::path& file, double l, double w, double vds)
{
    WaveData data = read_wrdata(file, 1 + op_variables.size());
    require_varying(data, 1, file);

    // Columns follow op_variables after the sweep value. The capacitances include the
    // overlaps (and the drain junction for Cdd), which makes fT equal to the model's own fug.
    GmidCurve curve{l, w, vds, {}};
    for (const std::vector<double>& row : data.rows) {
        double ids = std::fabs(row[1]);
        double gm = std::fabs(row[2]);
        double gds = std::fabs(row[3]);
        double cgg = row[4] + row[5] + row[6];
        double cdd = row[7] + row[6] + row[8];

        BiasPoint p;
        p.vgs = row[0];
        p.vth = std::fabs(row[9]);
        p.vdsat = std::fabs(row[10]);
        p.id_w = ids / w;
        p.gm_id = gm / ids;
        p.gds_id = gds / ids;
        p.ft = gm / (2 * pi * cgg);
        p.cgg_w = cgg / w;
        p.cdd_w = cdd / w;
        curve.points.push_back(p);
    }
    return curve;
}

SwitchCurve read_switch_curve(const std::filesystem::path& file, double l, double w, const SweepPlan& plan)
{
    WaveData data = read_wrdata(file, 1 + switch_variables.size());
    require_varying(data, 1, file);

    SwitchCurve curve{l, w, {}};
    for (const std::vector<double>& row : data.rows) {
        double cgg = row[2] + row[3] + row[4];
        curve.points.push_back(SwitchPoint{row[0], std::fabs(row[1]) / plan.switch_drop / w, cgg / w});
    }
    return curve;
}

TableInfo table_info(const Corner& corner, const std::string& device, const std::string& simulator)
{
    TableInfo info;
    info.device = device;
    info.corner = corner.name;
    info.vdd = corner.vdd;
    info.temperature = corner.temperature;
    info.models = models_text(corner);
    info.simulator = simulator;
    return info;
}

MosTable sweep_device(const Simulator& simulator, const Corner& corner, const SweepPlan& plan, bool pmos,
                      const std::filesystem::path& run, const std::string& version)
{
    const std::string device = device_name(pmos);
    const std::string prefix = pmos ? "pmos" : "nmos";
    MosTable table;
    table.info = table_info(corner, device, version);
    table.lengths = plan.lengths;
    table.widths = plan.widths;
    table.vds = vds_values(corner, plan);

    auto start = std::chrono::steady_clock::now();
    std::filesystem::path folder = run / (prefix + "_gmid");
    simulator.run(folder, prefix + "_gmid", gmid_deck(corner, plan, pmos, simulator.mos_library()));

    std::size_t instance = 0;
    for (double l : plan.lengths) {
        for (double w : plan.widths) {
            for (std::size_t k = 0; k < table.vds.size(); ++k)
                table.gmid.push_back(read_gmid_curve(folder / gmid_file(instance, k), l, w, table.vds[k]));
            ++instance;
        }
    }
    std::cout << device << " gm/ID sweep: " << format_number(elapsed_since(start), 3) << " s\n";

    start = std::chrono::steady_clock::now();
    folder = run / (prefix + "_switch");
    simulator.run(folder, prefix + "_switch", switch_deck(corner, plan, pmos, simulator.mos_library()));
    instance = 0;
    for (double l : plan.lengths)
        for (double w : plan.widths)
            table.switches.push_back(read_switch_curve(folder / switch_file(instance++), l, w, plan));
    std::cout << device << " switch sweep: " << format_number(elapsed_since(start), 3) << " s\n";

    validate(table);
    return table;
}

InverterTable sweep_inverters(const Simulator& simulator, const Corner& corner, const SweepPlan& plan,
                              const std::filesystem::path& run, const std::string& version)
{
    InverterTable table;
    table.info = table_info(corner, "inverter", version);
    table.l = plan.inverter_l;
    table.wp_ratio = plan.wp_ratio;
    table.widths = plan.inverter_widths;
    table.loads = plan.loads;

    auto start = std::chrono::steady_clock::now();
    std::filesystem::path folder = run / "inverter";
    simulator.run(folder, "inverter", inverter_deck(corner, plan, simulator.mos_library()));

    std::size_t chain = 0;
    for (double wn : plan.inverter_widths) {
        for (double load : plan.loads) {
            std::filesystem::path file = folder / inverter_file_name(chain++);
            WaveData data = read_wrdata(file, 3);
            DelayPoint point;
            try {
                point = measure_inverter(data.column(0), data.column(1), data.column(2), corner.vdd, plan);
            } catch (const SizingError& error) {
                throw SizingError(file.string() + ": " + error.what());
            }
            point.wn = wn;
            point.load = load;
            table.grid.push_back(point);
        }
    }
    std::cout << "inverter transients: " << format_number(elapsed_since(start), 3) << " s\n";

    validate(table);
    return table;
}

}  // namespace

const std::vector<Corner>& corners()
{
    static const std::vector<Corner> list = {
        {"tt", 1.2, 27.0, "mos_tt"},
        {"ss", 1.14, 125.0, "mos_ss"},
        {"ff", 1.26, -40.0, "mos_ff"},
    };
    return list;
}

const Corner& corner_by_name(const std::string& name)
{
    for (const Corner& corner : corners())
        if (corner.name == name)
            return corner;
    throw SizingError("unknown corner '" + name + "' (use tt, ss or ff)");
}

std::string gmid_deck(const Corner& corner, const SweepPlan& plan, bool pmos, const std::filesystem::path& library)
{
    const std::string device = device_name(pmos);
    std::ostringstream out;
    deck_head(out, device + " gm/ID sweep", corner, library);

    // The PMOS source and bulk sit on VDD, and vg and vd hold VSG and VSD
    std::vector<double> vds = vds_values(corner, plan);
    if (pmos) {
        out << "vdd vdd 0 " << format_number(corner.vdd) << "\n";
        out << "vg vdd g 0\n";
        out << "vd vdd d " << format_number(vds.front()) << "\n";
    } else {
        out << "vg g 0 0\n";
        out << "vd d 0 " << format_number(vds.front()) << "\n";
    }
    device_instances(out, plan, pmos, pmos ? "d g vdd vdd" : "d g 0 0");

    control_head(out);
    for (std::size_t i = 0; i < instance_count(plan); ++i)
        out << "save" << vector_list(i, pmos, op_variables) << "\n";
    for (std::size_t k = 0; k < vds.size(); ++k) {
        out << "alter vd dc = " << format_number(vds[k]) << "\n";
        out << "dc vg 0 " << format_number(corner.vdd) << " " << format_number(plan.vgs_step) << "\n";
        for (std::size_t i = 0; i < instance_count(plan); ++i)
            out << "wrdata " << gmid_file(i, k) << vector_list(i, pmos, op_variables) << "\n";
    }
    out << ".endc\n.end\n";
    return out.str();
}

std::string switch_deck(const Corner& corner, const SweepPlan& plan, bool pmos, const std::filesystem::path& library)
{
    const std::string device = device_name(pmos);
    std::ostringstream out;
    deck_head(out, device + " switch sweep", corner, library);

    // Gate fully on, channel swept across the rails with a small drop from d to s
    out << "vdd vdd 0 " << format_number(corner.vdd) << "\n";
    out << "vgate g 0 " << (pmos ? "0" : format_number(corner.vdd)) << "\n";
    out << "vch s 0 0\n";
    out << "vdrop d s " << format_number(plan.switch_drop) << "\n";
    device_instances(out, plan, pmos, pmos ? "d g s vdd" : "d g s 0");

    control_head(out);
    for (std::size_t i = 0; i < instance_count(plan); ++i)
        out << "save" << vector_list(i, pmos, switch_variables) << "\n";
    out << "dc vch 0 " << format_number(corner.vdd) << " " << format_number(plan.vch_step) << "\n";
    for (std::size_t i = 0; i < instance_count(plan); ++i)
        out << "wrdata " << switch_file(i) << vector_list(i, pmos, switch_variables) << "\n";
    out << ".endc\n.end\n";
    return out.str();
}

std::string inverter_deck(const Corner& corner, const SweepPlan& plan, const std::filesystem::path& library)
{
    std::ostringstream out;
    deck_head(out, "inverter delay transients", corner, library);

    // Each chain is a driver inverter of the same size feeding the measured one
    double rise = plan.first_edge;
    double fall = plan.first_edge + plan.half_period;
    std::string vdd = format_number(corner.vdd);
    out << "vdd vdd 0 " << vdd << "\n";
    out << "vin in 0 pwl(0 0 " << format_number(rise) << " 0 " << format_number(rise + plan.edge_time) << " "
        << vdd << " " << format_number(fall) << " " << vdd << " " << format_number(fall + plan.edge_time)
        << " 0)\n";

    std::size_t chain = 0;
    for (double wn : plan.inverter_widths) {
        std::string l = um(plan.inverter_l);
        std::string n = um(wn);
        std::string p = um(wn * plan.wp_ratio);
        for (double load : plan.loads) {
            std::string a = "a" + std::to_string(chain);
            std::string y = "y" + std::to_string(chain);
            out << "\n* Wn " << format_number(wn) << " um, load " << format_si(load, "F") << "\n";
            out << "xdp" << chain << " " << a << " in vdd vdd sg13_lv_pmos w=" << p << " l=" << l << " ng=1\n";
            out << "xdn" << chain << " " << a << " in 0 0 sg13_lv_nmos w=" << n << " l=" << l << " ng=1\n";
            out << "xtp" << chain << " " << y << " " << a << " vdd vdd sg13_lv_pmos w=" << p << " l=" << l
                << " ng=1\n";
            out << "xtn" << chain << " " << y << " " << a << " 0 0 sg13_lv_nmos w=" << n << " l=" << l
                << " ng=1\n";
            if (load > 0.0)
                out << "cl" << chain << " " << y << " 0 " << format_number(load) << "\n";
            ++chain;
        }
    }

    control_head(out);
    out << "tran 1p " << format_number(fall + plan.half_period) << " 0 " << format_number(plan.max_step) << "\n";
    for (std::size_t k = 0; k < chain; ++k)
        out << "wrdata " << inverter_file_name(k) << " v(a" << k << ") v(y" << k << ")\n";
    out << ".endc\n.end\n";
    return out.str();
}

double crossing_time(const std::vector<double>& time, const std::vector<double>& value, double level,
                     bool rising, double after)
{
    if (time.size() != value.size())
        throw SizingError("waveform has mismatched time and value lengths");

    for (std::size_t k = 0; k + 1 < time.size(); ++k) {
        if (time[k + 1] <= after)
            continue;
        double a = value[k] - level;
        double b = value[k + 1] - level;
        bool crosses = rising ? (a < 0.0 && b >= 0.0) : (a > 0.0 && b <= 0.0);
        if (crosses) {
            double t = time[k] + (time[k + 1] - time[k]) * a / (a - b);
            if (t >= after)
                return t;
        }
    }

    std::ostringstream message;
    message << "no " << (rising ? "rising" : "falling") << " crossing of " << format_number(level, 4)
            << " V after " << format_si(after, "s");
    throw SizingError(message.str());
}

DelayPoint measure_inverter(const std::vector<double>& time, const std::vector<double>& input,
                            const std::vector<double>& output, double vdd, const SweepPlan& plan)
{
    double rise = plan.first_edge;
    double fall = plan.first_edge + plan.half_period;
    double end = fall + plan.half_period;

    // Both edges must settle within the half period, else the next edge starts from the wrong level
    auto value_at = [&](const std::vector<double>& wave, double t) {
        std::size_t k = 0;
        while (k + 1 < time.size() && time[k + 1] <= t)
            ++k;
        return wave[k];
    };
    if (time.empty() || time.back() < end * 0.999)
        throw SizingError("transient ended early");
    if (value_at(output, fall) < 0.95 * vdd || value_at(output, end * 0.999) > 0.05 * vdd)
        throw SizingError("inverter output did not settle within the half period");

    // Measured input falls on the first edge, so the output rises
    auto at = [&](const std::vector<double>& wave, double fraction, bool rising, double after) {
        return crossing_time(time, wave, fraction * vdd, rising, after);
    };
    DelayPoint point;
    point.tplh = at(output, 0.5, true, rise) - at(input, 0.5, false, rise);
    point.tphl = at(output, 0.5, false, fall) - at(input, 0.5, true, fall);
    point.trise = at(output, 0.9, true, rise) - at(output, 0.1, true, rise);
    point.tfall = at(output, 0.1, false, fall) - at(output, 0.9, false, fall);
    return point;
}

void build_tables(const Simulator& simulator, const Corner& corner, const SweepPlan& plan,
                  const std::filesystem::path& out)
{
    std::filesystem::create_directories(out);
    for (const std::filesystem::path& old : {nmos_file(out), pmos_file(out), inverter_file(out)})
        std::filesystem::remove(old);

    simulator.check();

    std::filesystem::path run = out / "run";
    std::filesystem::create_directories(run);
    std::string version = simulator.version(run);

    auto start = std::chrono::steady_clock::now();
    MosTable nmos = sweep_device(simulator, corner, plan, false, run, version);
    MosTable pmos = sweep_device(simulator, corner, plan, true, run, version);
    InverterTable inverter = sweep_inverters(simulator, corner, plan, run, version);

    write_mos_table(nmos_file(out), nmos);
    write_mos_table(pmos_file(out), pmos);
    write_inverter_table(inverter_file(out), inverter);
    std::cout << "corner " << corner.name << " tables written to " << out.string() << " in "
              << format_number(elapsed_since(start), 3) << " s\n";
}

}  // namespace sizing
