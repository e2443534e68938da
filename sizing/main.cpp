// habsp_gmid: builds and queries the sg13_lv gm/ID, switch and inverter delay tables

#include "build.hpp"
#include "errors.hpp"
#include "query.hpp"
#include "units.hpp"
#include "verify.hpp"

#include <cstdio>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

using namespace sizing;

namespace {

const char* const usage = R"(usage: habsp_gmid COMMAND [OPTIONS]

Tables
  build  --corner tt|ss|ff --out DIR [--pdk-root DIR] [--ngspice CMD]
  info   [--type nmos|pmos|inverter]

Queries (values take SPICE suffixes: 10u, 20f, 1k)
  point  --type nmos|pmos --l UM --gmid S/A [--w UM (default 5)] [--vds V]
  width  --type nmos|pmos --l UM --gmid S/A --id A [--vds V]
  switch --type nmos|pmos|tgate --l UM --ron OHM [--vch V] [--ratio WP/WN]
  delay  --wn UM --load F
  verify --type nmos|pmos --l UM --gmid S/A --id A [--vds V] [--work DIR] [--pdk-root DIR]

Queries read the tables in --table DIR, or build/sizing/CORNER for --corner (default tt).
A query outside the table is refused with exit status 2.
)";

class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& allowed)
    {
        for (int i = 2; i < argc; ++i) {
            std::string name = argv[i];
            if (name.rfind("--", 0) != 0 || name.size() < 3)
                throw SizingError("unexpected argument '" + name + "'");
            name = name.substr(2);
            if (!allowed.count(name))
                throw SizingError("option --" + name + " does not apply here");
            if (i + 1 >= argc)
                throw SizingError("option --" + name + " needs a value");
            if (values_.count(name))
                throw SizingError("option --" + name + " given twice");
            values_[name] = argv[++i];
        }
    }

    bool has(const std::string& name) const { return values_.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw SizingError("missing option --" + name);
        return found->second;
    }

    std::string text_or(const std::string& name, const std::string& fallback) const
    {
        return has(name) ? text(name) : fallback;
    }

    double number(const std::string& name) const { return parse_value(text(name)); }

    std::optional<double> optional_number(const std::string& name) const
    {
        if (!has(name))
            return std::nullopt;
        return number(name);
    }

private:
    std::map<std::string, std::string> values_;
};

std::filesystem::path table_folder(const Options& options)
{
    if (options.has("table") && options.has("corner"))
        throw SizingError("give --table or --corner, not both");
    if (options.has("table"))
        return options.text("table");
    return std::filesystem::path("build") / "sizing" / corner_by_name(options.text_or("corner", "tt")).name;
}

MosTable load_mos(const Options& options, const std::string& type)
{
    std::filesystem::path folder = table_folder(options);
    if (type == "nmos")
        return read_mos_table(nmos_file(folder));
    if (type == "pmos")
        return read_mos_table(pmos_file(folder));
    throw SizingError("--type must be nmos or pmos");
}

void line(const std::string& name, const std::string& value)
{
    std::printf("%-8s %s\n", name.c_str(), value.c_str());
}

void heading(const TableInfo& info, const std::string& detail)
{
    std::printf("%s, corner %s (VDD %s V, %s C)%s\n", info.device.c_str(), info.corner.c_str(),
                format_number(info.vdd).c_str(), format_number(info.temperature).c_str(), detail.c_str());
}

std::string where(double l, double vds)
{
    return ", L = " + format_number(l) + " um, VDS = " + format_number(vds) + " V";
}

void print_bias(const BiasPoint& bias)
{
    line("gm/ID", format_number(bias.gm_id, 4) + " S/A");
    line("ID/W", format_si(bias.id_w, "A/um"));
    line("VGS", format_si(bias.vgs, "V"));
    line("VTH", format_si(bias.vth, "V"));
    line("VDSAT", format_si(bias.vdsat, "V"));
    line("gm/gds", format_number(bias.gm_id / bias.gds_id, 4));
    line("fT", format_si(bias.ft, "Hz"));
    line("Cgg/W", format_si(bias.cgg_w, "F/um"));
    line("Cdd/W", format_si(bias.cdd_w, "F/um"));
}

void finger_note(int fingers)
{
    if (fingers > 1)
        std::printf("note: Cgg and Cdd are for %d separate fingers, and the model gives less for shared ones\n",
                    fingers);
}

std::string width_text(double w, int fingers)
{
    std::string text = format_si(w * 1e-6, "m");
    if (fingers > 1)
        text += " (ng = " + std::to_string(fingers) + ", " + format_si(w / fingers * 1e-6, "m") + " each)";
    return text;
}

// Commands

int command_build(const Options& options)
{
    const Corner& corner = corner_by_name(options.text("corner"));
    Simulator simulator = Simulator::from_environment(options.text_or("pdk-root", ""));
    simulator.command = options.text_or("ngspice", "ngspice");
    build_tables(simulator, corner, SweepPlan{}, options.text("out"));
    return 0;
}

std::string axis_text(const std::vector<double>& axis)
{
    std::string text;
    for (double value : axis)
        text += (text.empty() ? "" : " ") + format_number(value);
    return text;
}

int command_info(const Options& options)
{
    std::filesystem::path folder = table_folder(options);
    std::string type = options.text_or("type", "");
    if (!type.empty() && type != "nmos" && type != "pmos" && type != "inverter")
        throw SizingError("--type must be nmos, pmos or inverter");

    for (const std::string& device : {std::string("nmos"), std::string("pmos")}) {
        if (!type.empty() && type != device)
            continue;
        MosTable table = load_mos(options, device);
        heading(table.info, ", models " + table.info.models + ", " + table.info.simulator);
        std::printf("  L (um)    %s\n", axis_text(table.lengths).c_str());
        std::printf("  W (um)    %s\n", axis_text(table.widths).c_str());
        std::printf("  VDS (V)   %s\n", axis_text(table.vds).c_str());

        // gm/ID reach of the narrowest and widest finger at VDD/2
        double vds = pick_vds(table, std::nullopt);
        std::size_t k = 0;
        while (table.vds[k] != vds)
            ++k;
        for (std::size_t i = 0; i < table.lengths.size(); ++i) {
            std::string text;
            for (std::size_t j : {std::size_t(0), table.widths.size() - 1}) {
                const GmidCurve& curve = table.curve(i, j, k);
                Branch branch = gmid_branch(curve);
                text += "  W = " + format_number(curve.w) + " um: " +
                        format_number(curve.points[branch.last].gm_id, 3) + " to " +
                        format_number(curve.points[branch.first].gm_id, 3) + " S/A";
            }
            std::printf("  gm/ID at L = %-4s um, VDS = %s V:%s\n", format_number(table.lengths[i]).c_str(),
                        format_number(vds).c_str(), text.c_str());
        }
    }

    if (type.empty() || type == "inverter") {
        InverterTable table = read_inverter_table(inverter_file(folder));
        heading(table.info, ", L = " + format_number(table.l) + " um, Wp/Wn = " + format_number(table.wp_ratio));
        std::printf("  Wn (um)   %s\n", axis_text(table.widths).c_str());
        std::vector<double> femtofarads;
        for (double load : table.loads)
            femtofarads.push_back(load * 1e15);
        std::printf("  load (fF) %s\n", axis_text(femtofarads).c_str());
    }
    return 0;
}

int command_point(const Options& options)
{
    MosTable table = load_mos(options, options.text("type"));
    double l = options.number("l");
    double w = options.has("w") ? options.number("w") : 5.0;
    double vds = pick_vds(table, options.optional_number("vds"));
    BiasPoint bias = bias_at_gmid(table, l, w, vds, options.number("gmid"));

    heading(table.info, where(l, vds) + ", W = " + format_number(w) + " um");
    print_bias(bias);
    return 0;
}

int command_width(const Options& options)
{
    MosTable table = load_mos(options, options.text("type"));
    double l = options.number("l");
    double vds = pick_vds(table, options.optional_number("vds"));
    DeviceSizing device = size_device(table, l, vds, options.number("gmid"), options.number("id"));

    heading(table.info, where(l, vds));
    line("W", width_text(device.w, device.fingers));
    line("ID", format_si(device.id, "A"));
    print_bias(device.bias);
    line("gm", format_si(device.gm(), "S"));
    line("gds", format_si(device.gds(), "S"));
    line("rout", format_si(1 / device.gds(), "Ohm"));
    line("Cgg", format_si(device.cgg(), "F"));
    line("Cdd", format_si(device.cdd(), "F"));
    finger_note(device.fingers);
    return 0;
}

int command_switch(const Options& options)
{
    std::string type = options.text("type");
    double l = options.number("l");
    double ron = options.number("ron");
    std::optional<double> vch = options.optional_number("vch");

    SwitchSizing sizing;
    TableInfo info;
    if (type == "tgate") {
        MosTable nmos = load_mos(options, "nmos");
        MosTable pmos = load_mos(options, "pmos");
        double ratio = options.has("ratio") ? options.number("ratio") : 2.0;
        sizing = size_tgate(nmos, pmos, l, ron, ratio, vch);
        info = nmos.info;
        info.device = "transmission gate";
    } else {
        if (options.has("ratio"))
            throw SizingError("--ratio applies to --type tgate only");
        if (!vch)
            throw SizingError("a single-device switch needs --vch");
        MosTable table = load_mos(options, type);
        sizing = size_switch(table, l, ron, *vch);
        info = table.info;
    }

    heading(info, ", L = " + format_number(l) + " um");
    line("Ron", format_si(sizing.ron, "Ohm") + (vch ? "" : " (worst channel voltage)"));
    line("Vch", format_si(sizing.vch, "V"));
    if (sizing.wn > 0.0) {
        line("Wn", width_text(sizing.wn, sizing.fingers_n));
        line("Cgg n", format_si(sizing.cgg_n, "F"));
    }
    if (sizing.wp > 0.0) {
        line("Wp", width_text(sizing.wp, sizing.fingers_p));
        line("Cgg p", format_si(sizing.cgg_p, "F"));
    }
    return 0;
}

int command_delay(const Options& options)
{
    InverterTable table = read_inverter_table(inverter_file(table_folder(options)));
    DelayPoint point = delay_at(table, options.number("wn"), options.number("load"));

    heading(table.info, ", L = " + format_number(table.l) + " um, Wn = " + format_number(point.wn) +
                            " um, Wp = " + format_number(point.wn * table.wp_ratio) + " um, load " +
                            format_si(point.load, "F"));
    line("tpd", format_si((point.tplh + point.tphl) / 2, "s"));
    line("tplh", format_si(point.tplh, "s"));
    line("tphl", format_si(point.tphl, "s"));
    line("trise", format_si(point.trise, "s"));
    line("tfall", format_si(point.tfall, "s"));
    return 0;
}

int command_verify(const Options& options)
{
    std::filesystem::path folder = table_folder(options);
    MosTable table = load_mos(options, options.text("type"));
    double l = options.number("l");
    double vds = pick_vds(table, options.optional_number("vds"));
    DeviceSizing device = size_device(table, l, vds, options.number("gmid"), options.number("id"));

    Simulator simulator = Simulator::from_environment(options.text_or("pdk-root", ""));
    std::filesystem::path work = folder / "run" / "verify";
    if (options.has("work"))
        work = options.text("work");
    Comparison result = verify_sizing(simulator, table, device, work);

    heading(table.info, where(l, vds) + ", W = " + format_number(device.w, 4) + " um, ng = " +
                            std::to_string(device.fingers));
    std::printf("%-8s %-12s %-12s %s\n", "", "table", "ngspice", "difference");
    auto row = [](const std::string& name, double table_value, double simulated, const std::string& unit) {
        std::printf("%-8s %-12s %-12s %+.2f %%\n", name.c_str(), format_si(table_value, unit).c_str(),
                    format_si(simulated, unit).c_str(), 100 * (simulated / table_value - 1));
    };

    std::printf("at the table's VGS\n");
    row("ID", device.id, result.at_vgs.id, "A");
    row("gm/ID", device.bias.gm_id, result.at_vgs.gm / result.at_vgs.id, "S/A");

    const SimulatedPoint& at = result.at_id;
    std::printf("at the table's ID\n");
    std::printf("%-8s %-12s %-12s %+.1f mV\n", "VGS", format_si(device.bias.vgs, "V").c_str(),
                format_si(at.vgs, "V").c_str(), 1e3 * (at.vgs - device.bias.vgs));
    row("gm/ID", device.bias.gm_id, at.gm / at.id, "S/A");
    row("gm/gds", device.gain(), at.gm / at.gds, "");
    row("fT", device.bias.ft, at.ft(), "Hz");
    row("Cgg", device.cgg(), at.cgg, "F");
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2 || std::string(argv[1]) == "help" || std::string(argv[1]) == "--help") {
        std::cout << usage;
        return argc < 2 ? 1 : 0;
    }

    const std::map<std::string, std::pair<std::set<std::string>, int (*)(const Options&)>> commands = {
        {"build", {{"corner", "out", "pdk-root", "ngspice"}, command_build}},
        {"info", {{"table", "corner", "type"}, command_info}},
        {"point", {{"table", "corner", "type", "l", "w", "gmid", "vds"}, command_point}},
        {"width", {{"table", "corner", "type", "l", "gmid", "id", "vds"}, command_width}},
        {"switch", {{"table", "corner", "type", "l", "ron", "vch", "ratio"}, command_switch}},
        {"delay", {{"table", "corner", "wn", "load"}, command_delay}},
        {"verify", {{"table", "corner", "type", "l", "gmid", "id", "vds", "work", "pdk-root"}, command_verify}},
    };

    std::string name = argv[1];
    auto command = commands.find(name);
    if (command == commands.end()) {
        std::cerr << "habsp_gmid: unknown command '" << name << "'\n" << usage;
        return 1;
    }

    try {
        Options options(argc, argv, command->second.first);
        return command->second.second(options);
    } catch (const RangeError& error) {
        std::cerr << "habsp_gmid: refused: " << error.what() << "\n";
        return 2;
    } catch (const SizingError& error) {
        std::cerr << "habsp_gmid: " << error.what() << "\n";
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "habsp_gmid: " << error.what() << "\n";
        return 1;
    }
}
