#include "deck.hpp"

#include <cmath>
#include <iomanip>
#include <limits>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace habsp {

const std::vector<std::string> loop_vectors = {"v(ref_ip)", "v(xpll.div)", "v(xpll.vctrl)",
                                               "v(gear_ip)", "i(vip)"};
const std::vector<std::string> loop_vector_keys = {"ref_ip", "xpll.div", "xpll.vctrl", "gear_ip",
                                                   "vip"};

namespace {

std::string number(double value)
{
    std::ostringstream out;
    out << std::setprecision(10) << value;
    return out.str();
}

// Wire loads as on the same nets in the top level
const char* const oscillator_loads =
    "cvctrl vctrl 0 5f\n"
    "cirefv iref_v 0 6f\n"
    "cvbb vbb 0 8f\n"
    "cvmid vmid 0 8f\n"
    "cvbn vbn 0 6f\n"
    "cvbp vbp 0 6f\n"
    "cp p 0 6f\n"
    "cn n 0 6f\n"
    "cck ck 0 8f\n";

void includes(std::ostringstream& deck, const DeckFiles& files, bool with_top)
{
    deck << ".include " << files.header << "\n";
    deck << ".include " << files.netlist << "\n";
    if (!files.stdcells.empty())
        deck << ".include " << files.stdcells << "\n";
    if (with_top)
        deck << ".include " << files.top << "\n";
}

}  // namespace

Corner corner_by_name(const std::string& name)
{
    if (name == "tt")
        return {"tt", "mos_tt", "res_typ", "cap_typ", 27.0, 1.2};
    if (name == "ss")
        return {"ss", "mos_ss", "res_wcs", "cap_wcs", 125.0, 1.14};
    if (name == "ff")
        return {"ff", "mos_ff", "res_bcs", "cap_bcs", -40.0, 1.26};
    throw std::runtime_error("unknown corner '" + name + "' (tt, ss or ff)");
}

std::string corner_header(const Corner& corner, const std::string& pdk_root)
{
    const std::string models = pdk_root + "/ihp-sg13g2/libs.tech/ngspice/models/";
    std::ostringstream out;
    out << "* corner " << corner.name << "\n";
    out << ".lib " << models << "cornerMOSlv.lib " << corner.mos << "\n";
    out << ".lib " << models << "cornerRES.lib " << corner.res << "\n";
    out << ".lib " << models << "cornerCAP.lib " << corner.cap << "\n";
    out << ".temp " << number(corner.temp) << "\n";
    out << ".param vdd=" << number(corner.vdd) << "\n";
    return out.str();
}

double header_vdd(const std::string& header)
{
    static const std::regex pattern(R"(^\s*\.param\s+(?:.*\s)?vdd\s*=\s*\{?\s*([-+0-9.eE]+))",
                                    std::regex::icase | std::regex::multiline);
    std::smatch match;
    if (std::regex_search(header, match, pattern))
        return std::stod(match[1].str());
    return std::numeric_limits<double>::quiet_NaN();
}

double Schedule::edge_time(int cycle) const
{
    double shift = 0.0;
    if (check_cycles > 0)
        return first_edge + cycle * ref_period;
    if (cycle >= fast_step_cycle())
        shift += step;
    if (cycle >= normal_step_cycle())
        shift += step;
    return first_edge + cycle * ref_period + shift;
}

void Schedule::check() const
{
    if (m < 6 || m > 9)
        throw std::runtime_error("M must be 6 to 9");
    if (check_cycles < 0 || (check_cycles > 0 && check_cycles < 5))
        throw std::runtime_error("a check run needs at least 5 compared cycles");
    if (acquire_cycles < 1 || fast_cycles < 11 || normal_cycles < 1 || final_cycles < 11)
        throw std::runtime_error(
            "cycle counts too small: the gear and settling windows need at least 11 cycles");
    if (release_cycle < 1)
        throw std::runtime_error("the divider must be released after the first REF edge");
    if (std::fabs(step) >= 0.25 * ref_period || std::fabs(release_offset) >= 0.25 * ref_period)
        throw std::runtime_error("step and release offset must stay under a quarter period");
}

std::string tuning_deck(const DeckFiles& files, const std::vector<Point>& points, double vdd,
                        double max_step, const std::string& prefix)
{
    std::ostringstream deck;
    deck << "Habsp oscillator tuning\n";
    includes(deck, files, false);
    deck << "\n* supply and controls\n";
    deck << "vdd vdd 0 {vdd}\n";
    deck << "vbias bias_en 0 {vdd}\n";
    deck << "vvco vco_en 0 pwl(0 0 2n 0 2.1n {vdd})\n";
    deck << "vvctrl vctrl 0 dc 0.55\n";
    for (int i = 0; i < 4; ++i)
        deck << "vband" << i << " band" << i << " 0 dc 0\n";

    deck << "\n* oscillator as in the top level\n";
    deck << "xbias bias_en iref_m iref_x iref_v vbb vmid vdd 0 bias\n";
    deck << "xv2i vctrl band0 band1 band2 band3 vbb iref_v vco_en vbn vbp vdd 0 v2i\n";
    deck << "xring vbn vbb vbp band0 band1 band2 band3 vco_en p n vdd 0 ring\n";
    deck << "xout p n vco_en clkout vdd 0 outbuf\n";
    deck << "xckbuf p n vco_en ck vdd 0 outbuf\n";
    deck << "\n* loads\n";
    deck << "cclkout clkout 0 100f\n";
    deck << "cckin ck 0 10f\n";
    deck << "rirefm iref_m 0 120k\n";
    deck << "rirefx iref_x 0 120k\n";
    deck << oscillator_loads;

    deck << "\n.control\n";
    deck << "set num_threads=1\n";
    deck << "set wr_singlescale\n";
    deck << "set wr_vecnames\n";
    for (size_t i = 0; i < points.size(); ++i) {
        const Point& point = points[i];
        deck << "alter vvctrl dc = " << number(point.vctrl) << "\n";
        for (int b = 0; b < 4; ++b)
            deck << "alter vband" << b << " dc = " << (((point.band >> b) & 1) ? number(vdd) : "0")
                 << "\n";
        deck << "tran " << number(max_step) << " " << number(tuning_stop) << " 0 "
             << number(max_step) << "\n";
        deck << "wrdata " << prefix << i << ".txt v(clkout)\n";
        deck << "destroy all\n";
    }
    deck << "quit\n";
    deck << ".endc\n";
    deck << ".end\n";
    return deck.str();
}

std::string loop_deck(const DeckFiles& files, const Schedule& schedule, const LoopPreset& preset,
                      double max_step, const std::string& wave_file, const LoopVariant& variant)
{
    const double rise = 100e-12;
    std::ostringstream deck;
    deck << "Habsp closed loop\n";
    includes(deck, files, true);
    deck << variant.extra;
    deck << ".option method=trap\n";

    deck << "\n* schedule\n";
    deck << ".param loop_m=" << schedule.m << " loop_band=" << preset.band
         << " loop_vctrl=" << number(preset.vctrl) << "\n";
    deck << ".param loop_acquire_cycles=" << schedule.acquire_cycles
         << " loop_fast_cycles=" << schedule.fast_cycles
         << " loop_normal_cycles=" << schedule.normal_cycles
         << " loop_final_cycles=" << schedule.final_cycles << "\n";

    deck << "\n* IP and bench supplies\n";
    deck << "vip vdd_ip 0 {vdd}\n";
    deck << "vbench vdd_bench 0 {vdd}\n";

    deck << "\n* IP\n";
    deck << "xpll ref_ip high_ip vco_en_ip pump_en_ip div_rstb_ip low_ip gear_ip";
    for (int i = 0; i < 4; ++i)
        deck << " " << (((preset.band >> i) & 1) ? "high_ip" : "low_ip");
    for (int i = 0; i < 4; ++i)
        deck << " " << (((schedule.m >> i) & 1) ? "high_ip" : "low_ip");
    deck << " clkout divm lockwin vdd_ip 0 " << variant.top << "\n";
    deck << "cclkout clkout 0 100f\n";
    deck << "cdivm divm 0 5f\n";
    deck << "clockwin lockwin 0 5f\n";

    deck << "\n* reference\n";
    deck << "vref ref_src 0 pwl(0 0";
    for (int k = 0; k < schedule.edges(); ++k) {
        const double up = schedule.edge_time(k);
        const double down = up + 0.5 * schedule.ref_period;
        deck << "\n+ " << number(up - 0.5 * rise) << " 0 " << number(up + 0.5 * rise) << " {vdd} "
             << number(down - 0.5 * rise) << " {vdd} " << number(down + 0.5 * rise) << " 0";
    }
    deck << ")\n";
    deck << "rref ref_src ref_in 50\n";
    deck << "xbref ref_ip ref_in vdd_bench 0 sg13g2_buf_4\n";

    deck << "\n* controls\n";
    auto step_up = [&](const std::string& name, double at) {
        deck << "v" << name << " " << name << "_src 0 pwl(0 0 " << number(at - 0.5 * rise) << " 0 "
             << number(at + 0.5 * rise) << " {vdd})\n";
    };
    auto level = [&](const std::string& name, const std::string& value) {
        deck << "v" << name << " " << name << "_src 0 " << value << "\n";
    };
    auto step_down = [&](const std::string& name, double at) {
        deck << "v" << name << " " << name << "_src 0 pwl(0 {vdd} " << number(at - 0.5 * rise)
             << " {vdd} " << number(at + 0.5 * rise) << " 0)\n";
    };
    // Inputs that hold one level share a high and a low buffer, because every kit
    // transistor in the bench costs as much time as one in the IP.
    step_up("vco_en", schedule.vco_enable);
    step_up("pump_en", schedule.pump_enable_time());
    step_up("div_rstb", schedule.release_time());
    if (schedule.check_cycles > 0)
        level("gear", "{vdd}");
    else
        step_down("gear", schedule.gear_return_time());
    level("high", "{vdd}");
    level("low", "0");
    for (const char* name : {"vco_en", "pump_en", "div_rstb", "gear", "high", "low"})
        deck << "xb" << name << " " << name << "_ip " << name << "_src vdd_bench 0 sg13g2_buf_4\n";
    deck << "\n* preset filter\n";
    deck << ".ic";
    for (const std::string& net : preset.ic_nets)
        deck << " v(" << net << ")=" << number(preset.vctrl);
    deck << "\n";
    if (!preset.node_levels.empty()) {
        deck << ".ic";
        for (const auto& node : preset.node_levels)
            deck << " v(" << node.first << ")=" << number(node.second);
        deck << "\n";
    }

    deck << "\n.control\n";
    deck << "set num_threads=1\n";
    std::vector<std::string> saved = loop_vectors;
    saved.insert(saved.end(), variant.extra_vectors.begin(), variant.extra_vectors.end());
    deck << "save";
    for (const std::string& vector : saved)
        deck << " " << vector;
    deck << "\n";
    deck << "tran " << number(max_step) << " " << number(schedule.stop_time()) << " 0 "
         << number(max_step) << "\n";
    deck << "rusage all\n";
    deck << "set wr_singlescale\n";
    deck << "set wr_vecnames\n";
    deck << "wrdata " << wave_file;
    for (const std::string& vector : saved)
        deck << " " << vector;
    deck << "\n";
    deck << "quit\n";
    deck << ".endc\n";
    deck << ".end\n";
    return deck.str();
}

}  // namespace habsp
