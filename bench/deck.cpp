#include "deck.hpp"

#include <cmath>
#include <iomanip>
#include <limits>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace habsp {

const std::vector<std::string> loop_vectors = {"v(ref_ip)", "v(xpll.div)", "v(xpll.vctrl)",
                                               "v(gear_ip)", "i(vip)",       "v(lock)"};
const std::vector<std::string> loop_vector_keys = {"ref_ip", "xpll.div", "xpll.vctrl",
                                                   "gear_ip", "vip",      "v(lock)"};

const std::vector<std::string> logic_outputs = {
    "bias_en", "vco_en", "pump_en", "div_rstb", "pre", "gear", "band3", "band2",
    "band1",   "band0",  "m3",      "m2",       "m1",  "m0",   "lock",  "cal_fail"};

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
    double time = first_edge + cycle * ref_period;
    if (cycle >= first_compared())
        time -= start_offset;
    if (check_cycles > 0)
        return time;
    if (cycle >= fast_step_cycle())
        time += step;
    if (cycle >= normal_step_cycle())
        time += step;
    return time;
}

void Schedule::check() const
{
    if (m < 6 || m > 9)
        throw std::runtime_error("M must be 6 to 9");
    if (check_cycles < 0 || (check_cycles > 0 && check_cycles < 5))
        throw std::runtime_error("a check run needs at least 5 compared cycles");
    if (acquire_cycles < 1 || lock_cycles < 1 || final_cycles < 11)
        throw std::runtime_error(
            "cycle counts too small: the settling window needs at least 11 final cycles");
    if (first_edge < ref_period)
        throw std::runtime_error("the first REF edge must come a period or more into the run");
    if (std::fabs(step) >= 0.25 * ref_period || std::fabs(start_offset) >= 0.25 * ref_period)
        throw std::runtime_error("step and start offset must stay under a quarter period");
}

std::string mismatch_header(const std::string& header, int seed)
{
    static const std::regex section(
        R"(^(\s*\.lib\s+\S*corner(?:MOSlv|RES|CAP)\.lib\s+)(\w+?)(_mismatch)?\s*$)",
        std::regex::icase);
    static const std::regex seed_option(R"(^\s*\.options?\s+seed\s*=.*$)", std::regex::icase);

    std::istringstream in(header);
    std::ostringstream out;
    std::string line;
    int sections = 0;
    while (std::getline(in, line)) {
        std::smatch match;
        if (std::regex_match(line, match, section)) {
            out << match[1].str() << match[2].str() << "_mismatch\n";
            ++sections;
        } else if (!std::regex_match(line, seed_option)) {
            out << line << "\n";
        }
    }
    if (sections != 3)
        throw std::runtime_error("the corner header does not name the MOS, resistor and capacitor "
                                 "sections of the kit (found " + std::to_string(sections) + ")");
    out << ".option seed=" << seed << "\n";
    return out.str();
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
    deck << "vvco vco_en 0 {vdd}\n";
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
    deck << "\n* Each point starts from the operating point with VCO_EN high, where the ring\n"
            "* sits balanced with its bias settled, and this 60 fC pulse starts it.\n";
    deck << "ikick p 0 pwl(0 0 0.1n 0 0.2n 200u 0.4n 200u 0.5n 0)\n";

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

std::string offset_deck(const DeckFiles& files, int m, double vctrl, double max_step,
                        const std::vector<double>& skews)
{
    const double period = 20e-9;
    const double vco_period = period / (2.0 * m);
    const double ref_edge = 10e-9;
    const double share_edge = 20e-9;
    const bool skewed = !skews.empty();
    const int cycles = skewed ? static_cast<int>(skews.size()) : 1;
    std::ostringstream deck;
    deck << "Habsp static offset of the PFD and pumps\n";
    includes(deck, files, false);

    deck << "\n* supply and bias as in the top level, the unit currents read in series\n";
    deck << "vdd vdd 0 {vdd}\n";
    deck << "vbias bias_en 0 {vdd}\n";
    deck << "xbias bias_en iref_m iref_x iref_v vbb vmid vdd 0 bias\n";
    deck << "vsirm iref_m irm 0\n";
    deck << "vsirx iref_x irx 0\n";
    deck << "xmirv iref_v iref_v 0 0 sg13_lv_nmos w=8u l=1u ng=1\n";
    deck << "vhold vctrl 0 " << number(vctrl) << "\n";

    // REF and DIV come from one buffer, so mismatch in the bench cannot skew them. With
    // skews, DIV comes from an identical second buffer and lags REF by skew k in cycle k + 2.
    deck << "\n* REF and DIV, SHARE as the divider makes it\n";
    deck << "vclk clk_src 0 pulse(0 {vdd} " << number(ref_edge) << " 50p 50p "
         << number(0.5 * period - 50e-12) << " " << number(period) << ")\n";
    deck << "vsh share_src 0 pulse(0 {vdd} " << number(share_edge) << " 50p 50p "
         << number((m - 2) * vco_period - 50e-12) << " " << number(period) << ")\n";
    deck << "rclk clk_src clk_in 200\n";
    deck << "rsh share_src share_in 200\n";
    deck << "xbclk clk clk_in vdd 0 sg13g2_buf_4\n";
    deck << "xbsh share share_in vdd 0 sg13g2_buf_2\n";
    std::string div = "clk";
    if (skewed) {
        div = "div";
        deck << "vdiv div_src 0 pwl(0 0";
        for (int k = 0; k < cycles + 2; ++k) {
            const double delay = k < 2 ? 0.0 : skews[static_cast<size_t>(k - 2)];
            // edges of 50 ps from the same start points as REF's pulse source
            const double rise = ref_edge + k * period + delay;
            const double fall = ref_edge + (k + 0.5) * period;
            deck << "\n+ " << number(rise) << " 0 " << number(rise + 50e-12) << " {vdd} "
                 << number(fall) << " {vdd} " << number(fall + 50e-12) << " 0";
        }
        deck << ")\n";
        deck << "rdiv div_src div_in 200\n";
        deck << "xbdiv div div_in vdd 0 sg13g2_buf_4\n";
        deck << "cdiv div 0 10f\n";
    }

    deck << "\n* precharge released before the first SHARE edge, pumps on, normal gear\n";
    deck << "vpre pre 0 pwl(0 {vdd} 15n {vdd} 15.05n 0)\n";
    deck << "ven en 0 pwl(0 0 15n 0 15.05n {vdd})\n";
    deck << "vgear gear 0 0\n";
    for (int i = 0; i < 4; ++i)
        deck << "vm" << i << " m" << i << " 0 " << (((m >> i) & 1) ? "{vdd}" : "0") << "\n";

    deck << "\n* blocks with the loads of the top level\n";
    deck << "xpfd clk " << div << " en up dn vdd 0 pfd\n";
    deck << "xpf up dn m0 m1 m2 m3 en gear pre share irm irx vmid vctrl vdd 0 "
            "pump_filter\n";
    deck << "cup up 0 8f\ncdn dn 0 8f\n";
    deck << "cclk clk 0 10f\ncshare share 0 10f\n";
    deck << "cupd up 0 10f\ncdnd dn 0 10f\n";
    deck << "cirefm iref_m 0 6f\ncirefx iref_x 0 6f\ncirefv iref_v 0 6f\n";
    deck << "cvbb vbb 0 8f\ncvmid vmid 0 8f\n";

    // The window runs from 0.5 ns before the pump pulse to 0.5 ns before SHARE rises.
    // The sharing switches are open there, so the integral halves and their drain after
    // the precharge stay outside. The first enabled cycle is left out, because its pulse
    // carried up to 0.17 fC more sink charge at ss than every later one (pfd_pump). In the
    // 63 offset decks of run ci9 the windows of the second and third cycles differed by at
    // most 0.042 fC (1.1 ps), so the deck ends after the second.
    const double first = ref_edge + 2 * period - 0.5e-9;
    const double width = share_edge - ref_edge;
    const double stop = first + (cycles - 1) * period + width;
    deck << "\n.control\n";
    deck << "set num_threads=1\n";
    deck << "save i(vhold) i(vsirm) i(vsirx)\n";
    // The step follows the local truncation error, held tight (trtol 0.03 against ngspice's 7)
    // and at most max_step. Against a fixed 5 ps step, samples 1 and 13 at tt read -0.5596
    // and -0.5758 fC a cycle against -0.5542 and -0.5750 fC, where the former fixed 20 ps step
    // read -0.5039 and -0.6734 fC, in 23 CPU s a deck in place of 40. The stop time lies half a
    // step off the step grid, because a stop on a whole number of fixed 20 ps steps ended the
    // nominal deck at tt on a last step of 1e-23 s (time step too small).
    deck << "option trtol=0.03\n";
    deck << "tran " << number(max_step) << " " << number(stop + 0.2e-9 + 0.5 * max_step) << " 0 "
         << number(max_step) << "\n";
    deck << "let charge = 0\n";
    for (int k = 0; k < cycles; ++k) {
        const double from = first + k * period;
        deck << "meas tran window" << k << " integ i(vhold) from=" << number(from)
             << " to=" << number(from + width) << "\n";
        deck << "let charge = charge + window" << k << "\n";
        if (skewed)
            deck << "let skew_charge_" << k << " = window" << k << "\nprint skew_charge_" << k << "\n";
    }
    deck << "meas tran irm_avg avg i(vsirm) from=" << number(first) << " to=" << number(stop)
         << "\n";
    deck << "meas tran irx_avg avg i(vsirx) from=" << number(first) << " to=" << number(stop)
         << "\n";
    deck << "let charge_per_cycle = charge / " << cycles << "\n";
    deck << "let unit_current = (irm_avg + irx_avg) / 2\n";
    deck << "print charge_per_cycle\n";
    deck << "print unit_current\n";
    deck << "rusage all\n";
    deck << "quit\n";
    deck << ".endc\n";
    deck << ".end\n";
    return deck.str();
}

std::string loop_deck(const DeckFiles& files, const Schedule& schedule, const LoopPreset& preset,
                      double max_step, const std::string& wave_file, const LoopVariant& variant)
{
    if (variant.logic.empty())
        throw std::runtime_error("a loop deck needs the compiled logic");
    const double rise = 100e-12;
    std::ostringstream deck;
    deck << "Habsp closed loop\n";
    includes(deck, files, true);
    deck << variant.extra;
    deck << ".option method=trap" << (variant.klu ? " klu" : "") << "\n";

    deck << "\n* schedule\n";
    deck << ".param loop_m=" << schedule.m << " loop_band=" << preset.band
         << " loop_vctrl=" << number(preset.vctrl) << "\n";
    deck << ".param loop_acquire_cycles=" << schedule.acquire_cycles
         << " loop_lock_cycles=" << schedule.lock_cycles
         << " loop_final_cycles=" << schedule.final_cycles << "\n";

    deck << "\n* IP and bench supplies\n";
    deck << "vip vdd_ip 0 {vdd}\n";
    deck << "vbench vdd_bench 0 {vdd}\n";

    deck << "\n* IP\n";
    deck << "xpll ref_ip bias_en_ip vco_en_ip pump_en_ip div_rstb_ip pre_ip gear_ip";
    for (int i = 0; i < 4; ++i)
        deck << " band" << i << "_ip";
    for (int i = 0; i < 4; ++i)
        deck << " m" << i << "_ip";
    deck << " clkout divm lockwin vdd_ip 0 " << variant.top << "\n";
    deck << "cclkout clkout 0 100f\n";
    deck << "cdivm divm 0 5f\n";
    deck << "clockwin lockwin 0 5f\n";

    deck << "\n* reference, low until its first edge\n";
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

    // The bridges' delays are set here because XSPICE defaults to 1 ns. The outputs
    // sit at 0 V in the operating point and take their preset levels right after it.
    deck << "\n* logic through d_cosim, clocked by REF as the IP sees it\n";
    deck << ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p "
            "fall_delay=1p)\n";
    deck << ".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p "
            "t_fall=50p)\n";
    deck << ".model habsp_logic d_cosim simulation=\"ivlng\" sim_args=[\"" << variant.logic
         << "\"] delay=1p\n";
    deck << "alogic_in [ref_ip divm lockwin] [ref_d divm_d lockwin_d] logic_in\n";
    deck << "alogic [ref_d divm_d lockwin_d] [";
    for (const std::string& name : logic_outputs)
        deck << (name == logic_outputs.front() ? "" : " ") << name << "_d";
    deck << "] null habsp_logic\n";
    deck << "alogic_out [";
    for (const std::string& name : logic_outputs)
        deck << (name == logic_outputs.front() ? "" : " ") << name << "_d";
    deck << "] [";
    for (const std::string& name : logic_outputs) {
        const bool bench_only = name == "lock" || name == "cal_fail";
        deck << (name == logic_outputs.front() ? "" : " ") << name << (bench_only ? "" : "_src");
    }
    deck << "] logic_out\n";

    deck << "\n* logic outputs to the IP through kit buffers\n";
    for (const std::string& name : logic_outputs)
        if (name != "lock" && name != "cal_fail")
            deck << "xb" << name << " " << name << "_ip " << name << "_src vdd_bench 0 sg13g2_buf_4\n";

    deck << "\n* preset filter, switch driver and control inputs\n";
    deck << ".ic";
    for (const std::string& net : preset.filter_nets)
        deck << " v(" << net << ")=" << number(preset.vctrl);
    deck << "\n";
    for (const auto* levels : {&preset.node_levels, &preset.input_levels}) {
        if (levels->empty())
            continue;
        deck << ".ic";
        for (const auto& node : *levels)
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
