#include "characterise.hpp"

#include "netlist.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <limits>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace habsp {

namespace {

std::string number(double value)
{
    std::ostringstream out;
    out << std::setprecision(10) << value;
    return out.str();
}

double table_number(const std::string& token, const std::string& where)
{
    char* end = nullptr;
    const double value = std::strtod(token.c_str(), &end);
    if (token.empty() || end != token.c_str() + token.size() || !std::isfinite(value))
        throw std::runtime_error(where + ": not a number: '" + token + "'");
    return value;
}

void includes(std::ostringstream& deck, const DeckFiles& files)
{
    deck << ".include " << files.header << "\n";
    deck << ".include " << files.netlist << "\n";
    if (!files.stdcells.empty())
        deck << ".include " << files.stdcells << "\n";
}

void control_start(std::ostringstream& deck)
{
    deck << "\n.control\n";
    deck << "set num_threads=1\n";
    deck << "set wr_singlescale\n";
    deck << "set wr_vecnames\n";
}

void control_end(std::ostringstream& deck)
{
    deck << "quit\n";
    deck << ".endc\n";
    deck << ".end\n";
}

std::string bit_level(int code, int bit, double vdd)
{
    return ((code >> bit) & 1) ? number(vdd) : "0";
}

// Control inputs through kit buffers, each from its own bench source
void buffered(std::ostringstream& deck, const std::string& net, const std::string& source)
{
    deck << "v" << net << " " << net << "_src 0 " << source << "\n";
    deck << "xb" << net << " " << net << " " << net << "_src vbench 0 sg13g2_buf_4\n";
}

}  // namespace

// Tables

const std::vector<double>& Table::column(const std::string& name) const
{
    const std::string wanted = lower(name);
    for (size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == wanted || lower(names[i]) == "v(" + wanted + ")")
            return columns[i];
    throw std::runtime_error("vector '" + name + "' missing from the " + scale + " table");
}

Table parse_table(const std::string& text, const std::string& scale, const std::string& source)
{
    Table table;
    table.scale = scale;
    std::istringstream in(text);
    std::string line;
    size_t line_number = 0;
    bool header = false;
    while (std::getline(in, line)) {
        ++line_number;
        std::istringstream fields(line);
        std::vector<std::string> tokens;
        std::string token;
        while (fields >> token)
            tokens.push_back(token);
        if (tokens.empty())
            continue;
        const std::string where = source + ":" + std::to_string(line_number);
        if (!header) {
            if (lower(tokens[0]) != lower(scale) || tokens.size() < 2)
                throw std::runtime_error(where + ": expected a header '" + scale + " ...'");
            table.names.assign(tokens.begin() + 1, tokens.end());
            table.columns.resize(table.names.size());
            header = true;
            continue;
        }
        if (tokens.size() != table.names.size() + 1)
            throw std::runtime_error(where + ": " + std::to_string(tokens.size()) +
                                     " columns, expected " +
                                     std::to_string(table.names.size() + 1));
        const double x = table_number(tokens[0], where);
        // ngspice can write a time point twice at a breakpoint
        if (!table.x.empty() && x < table.x.back())
            throw std::runtime_error(where + ": " + scale + " falls");
        table.x.push_back(x);
        for (size_t i = 0; i < table.names.size(); ++i)
            table.columns[i].push_back(table_number(tokens[i + 1], where));
    }
    if (!header)
        throw std::runtime_error(source + ": empty simulation output");
    if (table.x.empty())
        throw std::runtime_error(source + ": no rows");
    return table;
}

Table read_table(const std::string& path, const std::string& scale)
{
    return parse_table(read_text(path), scale, path);
}

double sample(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (x.size() != y.size() || x.size() < 2)
        throw std::runtime_error("sample: bad waveform");
    if (at < x.front() || at > x.back())
        throw std::runtime_error("sample: " + number(at) + " lies outside the waveform");
    const size_t upper = static_cast<size_t>(std::upper_bound(x.begin(), x.end(), at) - x.begin());
    const size_t i = std::min(std::max<size_t>(upper, 1), x.size() - 1);
    const double span = x[i] - x[i - 1];
    if (span <= 0)
        return y[i];
    return y[i - 1] + (y[i] - y[i - 1]) * (at - x[i - 1]) / span;
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, bool rising)
{
    if (time.size() != value.size())
        throw std::runtime_error("crossings: time and value differ in length");
    std::vector<double> found;
    for (size_t i = 1; i < time.size(); ++i) {
        const double a = value[i - 1] - threshold;
        const double b = value[i] - threshold;
        const bool crossed = rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
        if (crossed)
            found.push_back(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b));
    }
    return found;
}

// Band table

void BandTable::check() const
{
    if (vctrl.size() < 2 || !std::is_sorted(vctrl.begin(), vctrl.end()) ||
        std::adjacent_find(vctrl.begin(), vctrl.end()) != vctrl.end())
        throw std::runtime_error("band table: the control voltages must rise");
    if (hz.size() != 16)
        throw std::runtime_error("band table: 16 bands expected, got " +
                                 std::to_string(hz.size()));
    for (const auto& band : hz) {
        if (band.size() != vctrl.size())
            throw std::runtime_error("band table: a band has the wrong number of points");
        for (double f : band)
            if (!std::isfinite(f) || f < 0)
                throw std::runtime_error("band table: bad frequency " + number(f));
    }
}

TargetPoint target_point(const BandTable& table, double target, double centre)
{
    table.check();
    TargetPoint best;
    double distance = std::numeric_limits<double>::infinity();
    for (int band = 0; band < 16; ++band) {
        const auto& f = table.hz[static_cast<size_t>(band)];
        for (size_t i = 0; i + 1 < f.size(); ++i) {
            if (f[i] <= 0 || f[i + 1] <= f[i] || target < f[i] || target > f[i + 1])
                continue;
            const double slope = (f[i + 1] - f[i]) / (table.vctrl[i + 1] - table.vctrl[i]);
            const double vctrl = table.vctrl[i] + (target - f[i]) / slope;
            if (std::fabs(vctrl - centre) < distance) {
                distance = std::fabs(vctrl - centre);
                best = {band, vctrl, slope};
            }
        }
    }
    if (best.band < 0)
        throw std::runtime_error("no band of the table reaches " + number(target * 1e-6) +
                                 " MHz");
    return best;
}

double secant_step(double vctrl, double measured, double slope, double target)
{
    if (!(slope > 0) || !(measured > 0))
        throw std::runtime_error("secant step needs a running point and a rising slope");
    return vctrl + (target - measured) / slope;
}

double band_gain(const BandTable& table, int band, double low, double high)
{
    table.check();
    if (band < 0 || band > 15)
        throw std::runtime_error("band out of range");
    const auto& f = table.hz[static_cast<size_t>(band)];
    const double f_low = sample(table.vctrl, f, low);
    const double f_high = sample(table.vctrl, f, high);
    if (!(high > low) || f_low <= 0 || f_high <= 0)
        throw std::runtime_error("band " + std::to_string(band) + " does not run over " +
                                 number(low) + " to " + number(high) + " V");
    return (f_high - f_low) / (high - low);
}

// Passive measurements

double step_capacitance(const std::vector<double>& time, const std::vector<double>& voltage,
                        const StepWindows& windows, double charge)
{
    // Lines through the windows before and after the charge are compared at its centre,
    // which removes the slow drift that leakage gives a floating node.
    const LineFit before = fit_line(time, voltage, windows.before_from, windows.before_to);
    const LineFit after = fit_line(time, voltage, windows.after_from, windows.after_to);
    const double step = (after.mean_y + after.slope * (windows.at - after.mean_x)) -
                        (before.mean_y + before.slope * (windows.at - before.mean_x));
    if (!(std::fabs(step) > 1e-6))
        throw std::runtime_error("no voltage step from the charge");
    const double farads = charge / step;
    if (!(farads > 0))
        throw std::runtime_error("the voltage stepped against the charge");
    return farads;
}

LineFit fit_line(const std::vector<double>& x, const std::vector<double>& y, double from,
                 double to)
{
    if (x.size() != y.size())
        throw std::runtime_error("fit_line: lengths differ");
    LineFit fit;
    double sx = 0, sy = 0;
    for (size_t i = 0; i < x.size(); ++i) {
        if (x[i] < from || x[i] > to)
            continue;
        sx += x[i];
        sy += y[i];
        ++fit.points;
    }
    if (fit.points < 3)
        throw std::runtime_error("fit_line: fewer than three points in the window");
    fit.mean_x = sx / fit.points;
    fit.mean_y = sy / fit.points;
    double sxx = 0, sxy = 0;
    for (size_t i = 0; i < x.size(); ++i) {
        if (x[i] < from || x[i] > to)
            continue;
        sxx += (x[i] - fit.mean_x) * (x[i] - fit.mean_x);
        sxy += (x[i] - fit.mean_x) * (y[i] - fit.mean_y);
    }
    if (!(sxx > 0))
        throw std::runtime_error("fit_line: no spread in the window");
    fit.slope = sxy / sxx;
    return fit;
}

double equaliser_resistance(const std::vector<double>& time, const std::vector<double>& va,
                            const std::vector<double>& vb, double ca, double cb, double from,
                            double to)
{
    const LineFit a = fit_line(time, va, from, to);
    const LineFit b = fit_line(time, vb, from, to);
    const double out_of_a = -ca * a.slope;
    const double into_b = cb * b.slope;
    const double difference = a.mean_y - b.mean_y;
    if (!(std::fabs(difference) > 1e-4))
        throw std::runtime_error("the Ci halves hold no difference to measure the equaliser");
    if (out_of_a * into_b <= 0 || out_of_a * difference <= 0)
        throw std::runtime_error("the Ci halves do not move towards each other");
    return difference / (0.5 * (out_of_a + into_b));
}

std::vector<double> pulse_widths(const std::vector<double>& time, const std::vector<double>& value,
                                 double threshold, double from)
{
    const std::vector<double> up = crossings(time, value, threshold, true);
    const std::vector<double> down = crossings(time, value, threshold, false);
    std::vector<double> widths;
    for (double start : up) {
        if (start < from)
            continue;
        const auto end = std::upper_bound(down.begin(), down.end(), start);
        if (end == down.end())
            break;
        widths.push_back(*end - start);
    }
    return widths;
}

DividerTiming divider_timing(const std::vector<double>& ck_active, double release,
                             const std::vector<double>& div_rises,
                             const std::vector<double>& share_falls, double period)
{
    if (!(period > 0))
        throw std::runtime_error("divider timing needs a clock period");
    const auto first_edge = std::upper_bound(ck_active.begin(), ck_active.end(), release);
    if (first_edge == ck_active.end())
        throw std::runtime_error("no active clock edge after the release");
    const auto first_rise = std::upper_bound(div_rises.begin(), div_rises.end(), *first_edge);
    if (div_rises.end() - first_rise < 2)
        throw std::runtime_error("fewer than two DIV rising edges after the release");

    DividerTiming timing;
    timing.first_rise_periods = (*first_rise - *first_edge) / period;
    for (auto rise = first_rise + 1; rise != div_rises.end(); ++rise)
        timing.div_periods.push_back((*rise - *(rise - 1)) / period);

    // guard before the second rise, when the divider runs in its steady cycle
    const double second = *(first_rise + 1);
    const auto after = std::lower_bound(share_falls.begin(), share_falls.end(), second);
    if (after == share_falls.begin() || *(after - 1) <= *first_rise)
        throw std::runtime_error("no SHARE falling edge before the second DIV rise");
    timing.guard_periods = (second - *(after - 1)) / period;
    return timing;
}

// Offsets and logs

std::vector<double> standard_offsets()
{
    std::vector<double> offsets;
    for (int k = 0; k < 8; ++k)
        offsets.push_back(1e4 * std::pow(10.0, 0.5 * k));
    return offsets;
}

std::string decade_sweep(const std::vector<double>& offsets)
{
    if (offsets.size() < 2 || !(offsets[0] > 0))
        throw std::runtime_error("noise offsets: at least two, above 0 Hz");
    const double ratio = std::log10(offsets[1] / offsets[0]);
    const int points = ratio > 0 ? static_cast<int>(std::lround(1.0 / ratio)) : 0;
    if (points < 1)
        throw std::runtime_error("noise offsets must rise by a whole fraction of a decade");
    for (size_t i = 1; i < offsets.size(); ++i)
        if (std::fabs(std::log10(offsets[i] / offsets[i - 1]) * points - 1.0) > 1e-6)
            throw std::runtime_error("noise offsets must rise in equal steps per decade");
    std::ostringstream out;
    out << "dec " << points << " " << number(offsets.front()) << " "
        << number(offsets.back() * 1.0001);
    return out.str();
}

std::vector<double> spectrum_at(const Table& table, const std::vector<double>& offsets)
{
    const std::vector<double>& amplitude = table.column("onoise_spectrum");
    if (table.x.size() != offsets.size())
        throw std::runtime_error("noise table has " + std::to_string(table.x.size()) +
                                 " frequencies, expected " + std::to_string(offsets.size()));
    std::vector<double> density;
    for (size_t i = 0; i < offsets.size(); ++i) {
        if (std::fabs(table.x[i] / offsets[i] - 1.0) > 1e-4)
            throw std::runtime_error("noise table frequency " + number(table.x[i]) +
                                     " Hz differs from " + number(offsets[i]) + " Hz");
        density.push_back(amplitude[i] * amplitude[i]);
    }
    return density;
}

std::map<std::string, double> parse_measures(const std::string& log, const std::string& source)
{
    static const std::regex pattern(R"(^\s*measure\s+([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$)");
    std::map<std::string, double> values;
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::smatch match;
        if (!std::regex_match(line, match, pattern))
            continue;
        const double value = table_number(match[2].str(), source);
        if (!values.emplace(match[1].str(), value).second)
            throw std::runtime_error(source + ": measure " + match[1].str() + " given twice");
    }
    return values;
}

double least_guard(const std::map<int, DividerTiming>& timings)
{
    if (timings.empty())
        throw std::runtime_error("no divider timing");
    double least = std::numeric_limits<double>::infinity();
    for (const auto& entry : timings)
        least = std::min(least, entry.second.guard_periods);
    if (!(least > 0))
        throw std::runtime_error("the SHARE guard is not positive");
    return least;
}

// Decks

std::string oscillator_lines()
{
    return "xbias bias_en iref_m iref_x iref_v vbb vmid vdd 0 bias\n"
           "xv2i vctrl band0 band1 band2 band3 vbb iref_v vco_en vbn vbp vdd 0 v2i\n"
           "xring vbn vbb vbp band0 band1 band2 band3 vco_en p n vdd 0 ring\n"
           "xout p n vco_en clkout vdd 0 outbuf\n"
           "xckbuf p n vco_en ck vdd 0 outbuf\n"
           "\n* next stages: pump reference diodes, pad, divider clock input\n"
           "xmpumpm iref_m iref_m 0 0 sg13_lv_nmos w=2u l=1u ng=1\n"
           "xmpumpx iref_x iref_x 0 0 sg13_lv_nmos w=2u l=1u ng=1\n"
           "cclkout clkout 0 100f\n"
           "cckin ck 0 7f\n"
           "\n* wire loads of the top level\n"
           "cwvctrl vctrl 0 5f\n"
           "cwirefm iref_m 0 6f\n"
           "cwirefx iref_x 0 6f\n"
           "cwirefv iref_v 0 6f\n"
           "cwvbb vbb 0 8f\n"
           "cwvmid vmid 0 8f\n"
           "cwvbn vbn 0 6f\n"
           "cwvbp vbp 0 6f\n"
           "cwp p 0 6f\n"
           "cwn n 0 6f\n"
           "cwck ck 0 8f\n";
}

std::vector<std::pair<int, double>> band_deck_points(const BandTable& plan)
{
    std::vector<std::pair<int, double>> points;
    for (int band = 0; band < 16; ++band)
        for (double vctrl : plan.vctrl)
            points.push_back({band, vctrl});
    return points;
}

// A rough f(band, VCTRL) near the typical corner sets each run: the step is a fiftieth
// of a period 5 % above it, and the run covers four periods 40 % below it, which still
// leaves three at the slow corner. The reading starts at band_run_from.
double band_guess(int band, double vctrl)
{
    return (480e6 + 43e6 * band) * (1.0 + 0.33 * (vctrl - 0.3));
}

double band_run_stop(int band, double vctrl)
{
    return band_run_from + 4.0 / (0.6 * band_guess(band, vctrl));
}

double band_run_step(int band, double vctrl)
{
    return 1.0 / (50.0 * 1.05 * band_guess(band, vctrl));
}

std::string band_deck(const DeckFiles& files, const std::vector<std::pair<int, double>>& points,
                      double vdd, const std::string& prefix, double stop)
{
    std::ostringstream deck;
    deck << "Habsp model bench: band table\n";
    includes(deck, files);
    deck << "\n* supply, enables, control through the filter's 20 kOhm into Cp\n";
    deck << "vdd vdd 0 {vdd}\n";
    deck << "vbias bias_en 0 {vdd}\n";
    deck << "vvco vco_en 0 {vdd}\n";
    deck << "vctl vctl_set 0 dc 0.55\n";
    deck << "rfilt vctl_set vctrl 20k\n";
    deck << "cfilt vctrl 0 0.5p\n";
    for (int b = 0; b < 4; ++b)
        deck << "vband" << b << " band" << b << " 0 dc 0\n";
    deck << "\n* oscillator chain\n" << oscillator_lines();
    deck << "\n* Each point starts from the operating point, where the ring sits balanced,\n"
            "* and this 60 fC pulse starts it.\n";
    deck << "ikick p 0 pwl(0 0 0.1n 0 0.2n 200u 0.4n 200u 0.5n 0)\n";
    deck << ".options method=trap\n";

    control_start(deck);
    deck << "save v(clkout)\n";
    for (size_t i = 0; i < points.size(); ++i) {
        const int band = points[i].first;
        deck << "alter vctl dc = " << number(points[i].second) << "\n";
        for (int b = 0; b < 4; ++b)
            deck << "alter vband" << b << " dc = " << bit_level(band, b, vdd) << "\n";
        const double step = band_run_step(band, points[i].second);
        const double length = stop > 0 ? stop : band_run_stop(band, points[i].second);
        deck << "tran " << number(step) << " " << number(length) << " 0 "
             << number(step) << "\n";
        deck << "wrdata " << prefix << i << ".txt v(clkout)\n";
        deck << "destroy all\n";
    }
    control_end(deck);
    return deck.str();
}

std::string pump_deck(const DeckFiles& files, double vdd, double vctrl,
                      const std::vector<std::pair<std::string, double>>& presets,
                      const std::vector<std::string>& flops, const std::vector<double>& offsets,
                      const std::string& prefix)
{
    std::ostringstream deck;
    deck << "Habsp model bench: pump currents and noise\n";
    includes(deck, files);
    deck << "\n* supplies\n";
    deck << "vdd vdd 0 {vdd}\n";
    deck << "vbenchsup vbench 0 {vdd}\n";
    deck << "vbias bias_en 0 {vdd}\n";
    deck << "\n* bias and pump_filter, controls through kit buffers\n";
    deck << "xbias bias_en iref_m iref_x iref_v vbb vmid vdd 0 bias\n";
    deck << "xpf up dn m0 m1 m2 m3 pump_en gear pre share iref_m iref_x vmid vctrl vdd 0 "
            "pump_filter\n";
    for (const char* net : {"up", "dn", "m0", "m1", "m2", "m3"})
        buffered(deck, net, "dc 0");
    buffered(deck, "pump_en", "dc {vdd}");
    buffered(deck, "gear", "dc {vdd}");
    buffered(deck, "pre", "dc 0");
    buffered(deck, "share", "dc 0");
    deck << "\n* the V-to-I current input, which this deck does not otherwise need\n";
    deck << "rirefv iref_v 0 5k\n";
    deck << "\n* Both pump outputs are held at the control voltage, and the held currents\n"
            "* are read through unit transresistances for the noise runs.\n";
    deck << "vhcpa vctrl 0 dc " << number(vctrl) << " ac 1\n";
    deck << "hscpa scpa 0 vhcpa 1\n";
    deck << "vhcpb xpf.cpb 0 dc " << number(vctrl) << "\n";
    deck << "\n* The switch driver's flops are held in the fast gear with precharge off, as\n"
            "* after a SHARE edge with GEAR high and PRE low, by holding the latch node\n"
            "* that their output follows. A nodeset alone lets the operating point drop them.\n";
    for (size_t i = 0; i < presets.size(); ++i)
        deck << "vpreset" << i << " " << presets[i].first << " 0 dc " << number(presets[i].second)
             << "\n";

    control_start(deck);
    for (int m = 6; m <= 9; ++m) {
        for (int b = 0; b < 4; ++b)
            deck << "alter vm" << b << " dc = " << bit_level(m, b, vdd) << "\n";
        for (int pulse = 0; pulse < 2; ++pulse) {
            const bool up = pulse == 0;
            deck << "alter vup dc = " << (up ? number(vdd) : "0") << "\n";
            deck << "alter vdn dc = " << (up ? "0" : number(vdd)) << "\n";
            deck << "op\n";
            const std::string name = std::string(up ? "up" : "dn") + "_m" + std::to_string(m);
            deck << "let main = i(vhcpa)\n";
            deck << "let aux = i(vhcpb)\n";
            deck << "echo \"measure main_" << name << " = $&main\"\n";
            deck << "echo \"measure aux_" << name << " = $&aux\"\n";
            for (size_t f = 0; f < flops.size(); ++f) {
                deck << "let flop = v(" << flops[f] << ")\n";
                deck << "echo \"measure flop" << f << "_" << name << " = $&flop\"\n";
            }
            deck << "destroy all\n";
        }
        if (offsets.empty())
            continue;
        deck << "alter vup dc = " << number(vdd) << "\n";
        deck << "alter vdn dc = " << number(vdd) << "\n";
        deck << "noise v(scpa) vhcpa " << decade_sweep(offsets) << "\n";
        deck << "setplot noise1\n";
        deck << "wrdata " << prefix << m << ".txt onoise_spectrum\n";
        deck << "destroy all\n";
    }
    control_end(deck);
    return deck.str();
}

StepWindows step_windows(const FilterSchedule& schedule, double at)
{
    StepWindows windows;
    windows.before_to = at - 0.1e-9;
    windows.before_from = windows.before_to - schedule.fit_span;
    windows.after_from = at + schedule.charge_width + schedule.settle;
    windows.after_to = windows.after_from + schedule.fit_span;
    windows.at = at + 0.5 * schedule.charge_width;
    return windows;
}

std::string filter_deck(const DeckFiles& files, const FilterNets& nets,
                        const std::vector<std::string>& flops, const FilterSchedule& s,
                        const std::string& wave)
{
    auto pulse = [&](double at, double width, double charge) {
        // trapezoid with 100 ps ramps, whose area is the charge
        const double ramp = 100e-12;
        const double level = charge / (width - ramp);
        std::ostringstream out;
        out << "pwl(0 0 " << number(at) << " 0 " << number(at + ramp) << " " << number(level) << " "
            << number(at + width - ramp) << " " << number(level) << " " << number(at + width)
            << " 0)";
        return out.str();
    };
    std::ostringstream deck;
    deck << "Habsp model bench: filter node capacitance, equaliser and VMID\n";
    includes(deck, files);
    deck << "\n* supplies\n";
    deck << "vdd vdd 0 {vdd}\n";
    deck << "vbenchsup vbench 0 {vdd}\n";
    deck << "vbias bias_en 0 {vdd}\n";
    deck << "vvco vco_en 0 0\n";
    deck << "\n* bias, pump_filter and the V-to-I on VCTRL (ring stopped)\n";
    deck << "xbias bias_en iref_m iref_x iref_v vbb vmid vdd 0 bias\n";
    deck << "xpf up dn m0 m1 m2 m3 pump_en gear pre share iref_m iref_x vmid vctrl vdd 0 "
            "pump_filter\n";
    deck << "xv2i vctrl band0 band1 band2 band3 vbb iref_v vco_en vbn vbp vdd 0 v2i\n";
    deck << "cwvctrl vctrl 0 5f\n";
    deck << "cwvmid vmid 0 8f\n";
    deck << "cwirefv iref_v 0 6f\n";
    deck << "cwvbn vbn 0 6f\n";
    deck << "cwvbp vbp 0 6f\n";
    deck << "cwvbb vbb 0 8f\n";
    for (int b = 0; b < 4; ++b)
        deck << "vband" << b << " band" << b << " 0 dc 0\n";

    deck << "\n* pumps idle at M = 9; PRE clears the flops, then one SHARE pulse with GEAR\n"
            "* high sets the fast gear and opens the precharge switches\n";
    for (const char* net : {"up", "dn", "m1", "m2"})
        buffered(deck, net, "dc 0");
    for (const char* net : {"m0", "m3", "pump_en", "gear"})
        buffered(deck, net, "dc {vdd}");
    buffered(deck, "pre", "pwl(0 {vdd} 3n {vdd} 3.1n 0)");
    buffered(deck, "share", "pwl(0 0 5n 0 5.1n {vdd} 9n {vdd} 9.1n 0)");

    deck << "\n* known charges into each node, then a split between the Ci halves, then a\n"
            "* current into VMID\n";
    deck << "iqcpa 0 vctrl " << pulse(s.charge_at, s.charge_width, s.cp_charge) << "\n";
    deck << "iqcpb 0 " << nets.cpb << " " << pulse(s.charge_at, s.charge_width, s.cp_charge) << "\n";
    deck << "iqcia 0 " << nets.cia << " " << pulse(s.ci_charge_at, s.charge_width, s.ci_charge) << "\n";
    deck << "iqcib 0 " << nets.cib << " " << pulse(s.ci_charge_at, s.charge_width, s.ci_charge) << "\n";
    deck << "isplita 0 " << nets.cia << " " << pulse(s.split_at, s.split_width, s.ci_charge) << "\n";
    deck << "isplitb " << nets.cib << " 0 " << pulse(s.split_at, s.split_width, s.ci_charge) << "\n";
    deck << "ivmid 0 vmid pwl(0 0 " << number(s.vmid_step_at) << " 0 "
         << number(s.vmid_step_at + 0.1e-9) << " " << number(s.vmid_current) << ")\n";
    deck << ".options method=trap" << (s.klu ? " klu" : "") << "\n";

    control_start(deck);
    std::ostringstream vectors;
    vectors << " v(vctrl) v(" << nets.cpb << ") v(" << nets.cia << ") v(" << nets.cib << ") v(vmid)";
    for (const std::string& flop : flops)
        vectors << " v(" << flop << ")";
    deck << "save" << vectors.str() << "\n";
    deck << "tran 20p " << number(s.stop) << " 0 50p\n";
    deck << "wrdata " << wave << vectors.str() << "\n";
    control_end(deck);
    return deck.str();
}

std::string pfd_deck(const DeckFiles& files, const std::string& wave)
{
    const double rise = 50e-12;
    std::ostringstream edges;
    edges << "pwl(0 0";
    for (int k = 0; k < pfd_cycles; ++k) {
        const double up = 2e-9 + k * pfd_ref_period;
        const double down = up + 0.5 * pfd_ref_period;
        edges << " " << number(up) << " 0 " << number(up + rise) << " {vdd} " << number(down)
              << " {vdd} " << number(down + rise) << " 0";
    }
    edges << ")";

    std::ostringstream deck;
    deck << "Habsp model bench: PFD reset delay\n";
    includes(deck, files);
    deck << "\n* supplies\n";
    deck << "vdd vdd 0 {vdd}\n";
    deck << "vbenchsup vbench 0 {vdd}\n";
    deck << "vbias bias_en 0 {vdd}\n";
    deck << "\n* REF and DIV from identical sources and buffers, so their edges are aligned\n";
    deck << "rref ref_in ref_res 50\n";
    deck << "vref ref_res 0 " << edges.str() << "\n";
    deck << "xbref ref ref_in vbench 0 sg13g2_buf_4\n";
    deck << "rdiv div_in div_res 50\n";
    deck << "vdiv div_res 0 " << edges.str() << "\n";
    deck << "xbdiv div div_in vbench 0 sg13g2_buf_4\n";
    deck << "\n* PFD loaded by pump_filter (precharged, M = 9) and the divider's sample inputs\n";
    deck << "xpfd ref div pump_en up dn vdd 0 pfd\n";
    deck << "xbias bias_en iref_m iref_x iref_v vbb vmid vdd 0 bias\n";
    deck << "xpf up dn m0 m1 m2 m3 pump_en gear pre share iref_m iref_x vmid vctrl vdd 0 "
            "pump_filter\n";
    for (const char* net : {"m1", "m2", "gear", "share"})
        buffered(deck, net, "dc 0");
    for (const char* net : {"m0", "m3", "pump_en", "pre"})
        buffered(deck, net, "dc {vdd}");
    deck << "cvctrl vctrl 0 5f\n";
    deck << "rirefv iref_v 0 5k\n";
    deck << "cup up 0 10f\n";
    deck << "cdn dn 0 10f\n";
    deck << "cdiv div 0 10f\n";
    deck << ".options method=trap\n";

    control_start(deck);
    deck << "save v(up) v(dn)\n";
    deck << "tran 5p " << number(2e-9 + (pfd_cycles - 0.75) * pfd_ref_period) << " 0 20p\n";
    deck << "wrdata " << wave << " v(up) v(dn)\n";
    control_end(deck);
    return deck.str();
}

// RSTB rises a tenth of a period after a rising CK edge. Released on that edge, the
// two breakpoints together stopped the ss run with a time step too small.
double divider_release(double period)
{
    return 0.5e-9 + 5.1 * period;
}

double divider_stop(int m, double period)
{
    return divider_release(period) + (4.0 * m + 8.0) * period;
}

std::string divider_deck(const DeckFiles& files, double vdd, const std::vector<int>& ratios,
                         const std::string& prefix)
{
    std::ostringstream deck;
    deck << "Habsp model bench: divider first rise and SHARE guard\n";
    includes(deck, files);
    deck << "\n* supplies\n";
    deck << "vdd vdd 0 {vdd}\n";
    deck << "vbenchsup vbench 0 {vdd}\n";
    deck << "\n* clock and reset through kit buffers; the divider acts on falling CK edges\n";
    deck << "vck ck_src 0 pulse(0 {vdd} 0.5n 30p 30p 1n 2n)\n";
    deck << "xbck ck ck_src vbench 0 sg13g2_buf_4\n";
    deck << "vrstb rstb_src 0 pwl(0 0 1n 0 1.03n {vdd})\n";
    deck << "xbrstb rstb rstb_src vbench 0 sg13g2_buf_4\n";
    for (const char* net : {"m0", "m1", "m2", "m3", "updn"})
        buffered(deck, net, "dc 0");
    deck << "xdiv ck m0 m1 m2 m3 rstb updn updn div divm share lockwin vdd 0 divider\n";
    deck << "\n* next stages: PFD input, switch driver, counter and LOCKWIN inputs, wires\n";
    deck << "xdivload divload div vdd 0 sg13g2_inv_1\n";
    deck << "xshareload shareload share vdd 0 sg13g2_inv_2\n";
    deck << "xdivmload divmload divm vdd 0 sg13g2_inv_1\n";
    deck << "xlwload lwload lockwin vdd 0 sg13g2_inv_1\n";
    deck << "cdiv div 0 10f\n";
    deck << "cshare share 0 10f\n";
    deck << "cdivm divm 0 5f\n";
    deck << "clockwin lockwin 0 5f\n";
    deck << "cck ck 0 8f\n";
    deck << ".options method=trap\n";

    control_start(deck);
    deck << "save v(ck) v(rstb) v(div) v(share)\n";
    for (int m : ratios) {
        const double period = 1.0 / (2.0 * m * 50e6);
        const double release = divider_release(period);
        for (int b = 0; b < 4; ++b)
            deck << "alter vm" << b << " dc = " << bit_level(m, b, vdd) << "\n";
        deck << "alter @vck[pulse] = [ 0 " << number(vdd) << " 0.5n 30p 30p "
             << number(0.5 * period - 30e-12) << " " << number(period) << " ]\n";
        deck << "alter @vrstb[pwl] = [ 0 0 " << number(release) << " 0 "
             << number(release + 30e-12) << " " << number(vdd) << " ]\n";
        const double step = period / 50.0;
        deck << "tran " << number(step) << " " << number(divider_stop(m, period)) << " 0 "
             << number(step) << "\n";
        deck << "wrdata " << prefix << m << ".txt v(ck) v(rstb) v(div) v(share)\n";
        deck << "destroy all\n";
    }
    control_end(deck);
    return deck.str();
}

// Parameter file

void ParamFile::set(const std::string& key, const std::vector<double>& values)
{
    for (const ParamEntry& entry : entries)
        if (entry.key == key)
            throw std::runtime_error("parameter " + key + " given twice");
    entries.push_back({key, values});
}

const std::vector<double>& ParamFile::get(const std::string& key) const
{
    for (const ParamEntry& entry : entries)
        if (entry.key == key)
            return entry.values;
    throw std::runtime_error("parameter " + key + " missing");
}

std::vector<std::pair<std::string, size_t>> required_keys(size_t points, size_t offsets,
                                                          const std::vector<int>& bands,
                                                          const std::vector<int>& ratios)
{
    std::vector<std::pair<std::string, size_t>> keys = {
        {"vdd_v", 1}, {"temp_c", 1}, {"ref_hz", 1}, {"vctrl_v", points}};
    // a file of bands near one target names them and the divide ratios of its targets
    const bool partial = !bands.empty();
    if (partial) {
        if (ratios.empty())
            throw std::runtime_error("parameter file: bands near a target but no divide ratio");
        keys.push_back({"bands_measured", bands.size()});
        keys.push_back({"target_ratios", ratios.size()});
    }
    for (int b = 0; b < 16; ++b)
        if (!partial || std::find(bands.begin(), bands.end(), b) != bands.end())
            keys.push_back({"band_" + std::to_string(b) + "_hz", points});
    for (int m = 6; m <= 9; ++m) {
        const std::string suffix = "_m" + std::to_string(m);
        keys.push_back({"icp_up_a" + suffix, 1});
        keys.push_back({"icp_dn_a" + suffix, 1});
        keys.push_back({"icp_aux_up_a" + suffix, 1});
        keys.push_back({"icp_aux_dn_a" + suffix, 1});
    }
    for (const char* key : {"cp_a_f", "cp_b_f", "ci_a_f", "ci_b_f", "ci_equaliser_ohm", "vmid_v",
                            "vmid_ohm", "pfd_td_s", "share_guard_periods"})
        keys.push_back({key, 1});
    keys.push_back({"pump_skew_s", pump_skews().size()});
    for (int m = 6; m <= 9; ++m)
        keys.push_back({"div_first_rise_periods_m" + std::to_string(m), 1});
    keys.push_back({"lockwin_periods", 1});
    if (offsets > 0)
        keys.push_back({"noise_offset_hz", offsets});
    for (int m = 6; m <= 9; ++m) {
        const std::string suffix = "_m" + std::to_string(m);
        if (offsets > 0) {
            keys.push_back({"ring_pn_dbc_hz" + suffix, offsets});
            keys.push_back({"v2i_pn_dbc_hz" + suffix, offsets});
            keys.push_back({"pump_noise_a2_hz" + suffix, offsets});
        }
        if (!partial || std::find(ratios.begin(), ratios.end(), m) != ratios.end()) {
            keys.push_back({"vctrl_for_target_v" + suffix, 1});
            keys.push_back({"pump_charge_c" + suffix, pump_skews().size()});
            keys.push_back({"band_for_target" + suffix, 1});
        }
    }
    return keys;
}

std::vector<double> pump_skews()
{
    return {-300e-12, -100e-12, -30e-12, 0.0, 30e-12, 100e-12, 300e-12};
}

ParamDrift params_drift(const std::string& fresh, const std::string& committed,
                        const std::string& committed_source)
{
    using Lists = std::map<std::string, std::vector<double>>;
    auto lists = [](const std::string& text, const std::string& source) {
        Lists result;
        for (const auto& [key, value] : parse_figures(text, source)) {
            if (key == "corner")
                continue;
            std::istringstream items(value);
            std::string item;
            while (items >> item) {
                char* end = nullptr;
                const double number = std::strtod(item.c_str(), &end);
                if (*end != '\0' || !std::isfinite(number))
                    throw std::runtime_error(source + ": '" + key + "' holds '" + item +
                                             "', not a number");
                result[key].push_back(number);
            }
        }
        return result;
    };
    const Lists now = lists(fresh, "the fresh parameter file");
    const Lists before = lists(committed, committed_source);
    auto get = [&](const Lists& file, const std::string& key, const std::string& source) {
        auto found = file.find(key);
        if (found == file.end() || found->second.empty())
            throw std::runtime_error(source + " has no '" + key + "'");
        return found->second;
    };

    ParamDrift drift;
    auto compare = [&](const std::string& key, double a, double b) {
        if (a == 0 && b == 0)
            return;
        const double pct = b == 0 ? 100.0 : 100.0 * std::fabs(a - b) / std::fabs(b);
        if (pct > drift.pct || drift.key.empty()) {
            drift.pct = pct;
            drift.key = key;
        }
    };
    auto compare_key = [&](const std::string& key) {
        const std::vector<double> a = get(now, key, "the fresh parameter file");
        const std::vector<double> b = get(before, key, committed_source);
        if (a.size() != b.size())
            throw std::runtime_error("'" + key + "' has " + std::to_string(a.size()) +
                                     " values in the fresh file and " + std::to_string(b.size()) +
                                     " in " + committed_source);
        for (size_t i = 0; i < a.size(); ++i)
            compare(a.size() > 1 ? key + "[" + std::to_string(i) + "]" : key, a[i], b[i]);
    };

    // Oscillator gain at the target of M: the slope of the table's segment around its VCTRL
    auto kvco = [&](const Lists& file, int m, const std::string& source) {
        const std::string suffix = "_m" + std::to_string(m);
        const int band = static_cast<int>(get(file, "band_for_target" + suffix, source).front());
        const double vctrl = get(file, "vctrl_for_target_v" + suffix, source).front();
        const std::vector<double> x = get(file, "vctrl_v", source);
        const std::vector<double> f = get(file, "band_" + std::to_string(band) + "_hz", source);
        size_t i = 1;
        while (i + 1 < x.size() && x[i] < vctrl)
            ++i;
        return (f[i] - f[i - 1]) / (x[i] - x[i - 1]);
    };

    // Charge per second of skew through the PFD and pump, between -100 and +100 ps
    auto charge_gain = [&](const Lists& file, int m, const std::string& source) {
        const std::vector<double> x = get(file, "pump_skew_s", source);
        const std::vector<double> q = get(file, "pump_charge_c_m" + std::to_string(m), source);
        const std::vector<double> skews = pump_skews();
        if (x.size() != skews.size())
            throw std::runtime_error(source + ": 'pump_skew_s' does not hold the bench's skews");
        const size_t low = 1;
        const size_t high = skews.size() - 2;
        return (q[high] - q[low]) / (x[high] - x[low]);
    };

    compare_key("vctrl_v");
    for (int band = 0; band < 16; ++band)
        compare_key("band_" + std::to_string(band) + "_hz");
    for (int m = 6; m <= 9; ++m) {
        const std::string suffix = "_m" + std::to_string(m);
        for (const char* stem : {"icp_up_a", "icp_dn_a", "icp_aux_up_a", "icp_aux_dn_a",
                                 "div_first_rise_periods"})
            compare_key(stem + suffix);
        compare("kvco" + suffix, kvco(now, m, "the fresh parameter file"),
                kvco(before, m, committed_source));
        compare("charge_gain" + suffix, charge_gain(now, m, "the fresh parameter file"),
                charge_gain(before, m, committed_source));
    }
    for (const char* key : {"cp_a_f", "cp_b_f", "ci_a_f", "ci_b_f", "ci_equaliser_ohm", "pfd_td_s",
                            "share_guard_periods"})
        compare_key(key);
    return drift;
}

std::string format_params(const ParamFile& file)
{
    if (file.corner.empty() || file.corner.find_first_of(" \t\n#=") != std::string::npos)
        throw std::runtime_error("parameter file: bad corner name '" + file.corner + "'");
    if (file.first_line.find('\n') != std::string::npos)
        throw std::runtime_error("parameter file: the first line holds a line break");

    std::set<std::string> seen;
    for (const ParamEntry& entry : file.entries)
        if (!seen.insert(entry.key).second)
            throw std::runtime_error("parameter " + entry.key + " given twice");

    auto length_of = [&](const std::string& key, bool needed) {
        for (const ParamEntry& entry : file.entries)
            if (entry.key == key)
                return entry.values.size();
        if (needed)
            throw std::runtime_error("parameter " + key + " missing");
        return size_t(0);
    };
    // the noise lists come as a group or not at all, as the loop model reads them
    const size_t offsets = length_of("noise_offset_hz", false);
    std::vector<int> bands;
    std::vector<int> ratios;
    for (const ParamEntry& entry : file.entries)
        for (double value : entry.values) {
            if (entry.key == "bands_measured")
                bands.push_back(static_cast<int>(value));
            if (entry.key == "target_ratios")
                ratios.push_back(static_cast<int>(value));
        }
    const auto keys = required_keys(length_of("vctrl_v", true), offsets, bands, ratios);
    if (keys.size() != file.entries.size()) {
        for (const ParamEntry& entry : file.entries) {
            bool known = false;
            for (const auto& key : keys)
                known = known || key.first == entry.key;
            if (!known)
                throw std::runtime_error("parameter " + entry.key + " is not in the interface");
        }
    }

    std::ostringstream out;
    out << "# " << file.first_line << "\n";
    out << "corner = " << file.corner << "\n";
    for (const auto& key : keys) {
        const std::vector<double>& values = file.get(key.first);
        if (values.empty())
            throw std::runtime_error("parameter " + key.first + " has no value");
        if (values.size() != key.second)
            throw std::runtime_error("parameter " + key.first + " has " +
                                     std::to_string(values.size()) + " values, expected " +
                                     std::to_string(key.second));
        out << key.first << " =";
        for (double value : values) {
            if (!std::isfinite(value))
                throw std::runtime_error("parameter " + key.first + " is not a finite number");
            out << " " << std::setprecision(8) << value;
        }
        out << "\n";
    }
    for (const char* key : {"vctrl_v", "noise_offset_hz"}) {
        if (std::string(key) == "noise_offset_hz" && offsets == 0)
            continue;
        const std::vector<double>& list = file.get(key);
        for (size_t i = 1; i < list.size(); ++i)
            if (!(list[i] > list[i - 1]))
                throw std::runtime_error("parameter file: vctrl_v and noise_offset_hz must rise");
    }
    return out.str();
}

std::vector<std::pair<std::string, std::string>> parse_figures(const std::string& text,
                                                               const std::string& source)
{
    static const std::regex line_pattern(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S(?:.*\S)?)\s*$)");
    std::vector<std::pair<std::string, std::string>> figures;
    std::istringstream in(text);
    std::string line;
    size_t number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        const size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#' || line[first] == '*')
            continue;
        std::smatch match;
        if (!std::regex_match(line, match, line_pattern))
            throw std::runtime_error(source + ":" + std::to_string(number_of_line) +
                                     ": not a 'name = value' line: " + line);
        figures.push_back({match[1].str(), match[2].str()});
    }
    if (figures.empty())
        throw std::runtime_error(source + ": no figures");
    return figures;
}

}  // namespace habsp
