#include "join.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <map>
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

double parse_number(const std::string& text, const std::string& where)
{
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw std::runtime_error(where + ": '" + text + "' is not a number");
    }
    if (used != text.size() || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + text + "' is not a number");
    return value;
}

// PWL of a signal that is high over each [start, end], 50 % points on the times
std::string pulse_train(const std::vector<std::pair<double, double>>& highs, double edge)
{
    const std::string low = "0";
    const std::string high = "{vdd}";
    std::ostringstream out;
    out << "pwl(0 " << low;
    for (const auto& [start, end] : highs)
        out << " " << number(start - 0.5 * edge) << " " << low << " " << number(start + 0.5 * edge)
            << " " << high << " " << number(end - 0.5 * edge) << " " << high << " "
            << number(end + 0.5 * edge) << " " << low;
    out << ")";
    return out.str();
}

}  // namespace

// Schedule -----------------------------------------------------------------------------

double JoinSchedule::lead(int cycle) const
{
    const JoinPulse& pulse = pulses.at(static_cast<size_t>(cycle));
    if (pulse.sign == 0)
        return 0.0;
    return pulse.sign * (pulse.width - reset);
}

void JoinSchedule::check() const
{
    if (pulses.empty())
        throw std::runtime_error("join schedule: no cycles");
    if (!(reset > 0 && period > 0 && share_high > 0 && share_high < period && edge > 0 &&
          margin > 0 && max_step > 0))
        throw std::runtime_error("join schedule: bad timing");
    if (!(pulse_delay - margin > 2 * edge))
        throw std::runtime_error("join schedule: the window starts before SHARE has fallen");
    if (!(first_share > 2 * edge + 5e-9))
        throw std::runtime_error("join schedule: PRE needs 5 ns before the first SHARE edge");
    for (size_t k = 0; k < pulses.size(); ++k) {
        const JoinPulse& pulse = pulses[k];
        const int cycle = static_cast<int>(k);
        if (!(pulse.width > 0))
            throw std::runtime_error("join schedule: a cycle without a pulse width");
        if (!pulse.measured && k > 0)
            throw std::runtime_error("join schedule: only the first cycle may go unmeasured");
        if (pulse.sign < -1 || pulse.sign > 1)
            throw std::runtime_error("join schedule: sign must be -1, 0 or 1");
        if (pulse.sign != 0 && !(pulse.width > reset))
            throw std::runtime_error("join schedule: a leading pulse no wider than the reset");
        const double width = pulse.sign == 0 ? reset : pulse.width;
        if (pulse_start(cycle) + width + margin > share_rise(cycle))
            throw std::runtime_error("join schedule: the pulse of cycle " + std::to_string(cycle) +
                                     " runs into SHARE");
    }
}

JoinSchedule standard_join_schedule(double reset, double longest_lead)
{
    JoinSchedule schedule;
    schedule.reset = reset;
    schedule.pulses = {{0, reset, false}, {0, reset, true}};
    for (double width : {1e-9, 2e-9, 4e-9}) {
        schedule.pulses.push_back({1, width});
        schedule.pulses.push_back({-1, width});
        if (width - reset >= longest_lead)
            break;
    }
    schedule.check();
    return schedule;
}

// Deck ---------------------------------------------------------------------------------

std::string join_deck(const DeckFiles& files, const JoinSchedule& s, const FilterNets& nets,
                      const std::string& fast, const std::string& wave)
{
    s.check();
    std::vector<std::pair<double, double>> up, down;
    for (size_t k = 0; k < s.pulses.size(); ++k) {
        const JoinPulse& pulse = s.pulses[k];
        const double start = s.pulse_start(static_cast<int>(k));
        const double end = start + (pulse.sign == 0 ? s.reset : pulse.width);
        const double late = end - s.reset;
        up.push_back({pulse.sign >= 0 ? start : late, end});
        down.push_back({pulse.sign <= 0 ? start : late, end});
    }

    std::ostringstream deck;
    deck << "Habsp join bench: main and aux pump charge in the fast gear\n";
    deck << ".include " << files.header << "\n";
    deck << ".include " << files.netlist << "\n";
    if (!files.stdcells.empty())
        deck << ".include " << files.stdcells << "\n";

    deck << "\n* supplies\n";
    deck << "vdd vdd 0 {vdd}\n";
    deck << "vbias bias_en 0 {vdd}\n";
    deck << "vvco vco_en 0 0\n";

    deck << "\n* bias, pump_filter and the V-to-I on VCTRL (ring stopped)\n";
    deck << "xbias bias_en iref_m iref_x iref_v vbb vmid vdd 0 bias\n";
    deck << "xpf up dn m0 m1 m2 m3 pump_en gear pre share iref_m iref_x vmid vctrl vdd 0 "
            "pump_filter\n";
    deck << "xv2i vctrl band0 band1 band2 band3 vbb iref_v vco_en vbn vbp vdd 0 v2i\n";
    for (int b = 0; b < 4; ++b)
        deck << "vband" << b << " band" << b << " 0 dc 0\n";

    deck << "\n* wire loads as in the top level\n";
    deck << "cwvctrl vctrl 0 5f\ncwvmid vmid 0 8f\ncwirefv iref_v 0 6f\ncwvbn vbn 0 6f\n"
            "cwvbp vbp 0 6f\ncwvbb vbb 0 8f\ncwirefm iref_m 0 6f\ncwirefx iref_x 0 6f\n"
            "cwup up 0 8f\ncwdn dn 0 8f\ncwshare share 0 10f\n";

    // The control lines see the 1 kOhm of a logic output. Held on ideal sources or kit
    // buffers, the extracted coupling to SHARE stopped the run at a SHARE edge with too
    // small a time step.
    deck << "\n* M = 9, pumps on, GEAR high; PRE lets go before the first SHARE edge, which\n"
            "* takes the fast gear and opens the precharge switches\n";
    for (const auto& [line, level] : std::vector<std::pair<std::string, std::string>>{
             {"m0", "dc {vdd}"},
             {"m1", "dc 0"},
             {"m2", "dc 0"},
             {"m3", "dc {vdd}"},
             {"pump_en", "dc {vdd}"},
             {"gear", "dc {vdd}"},
             {"pre", "pwl(0 {vdd} " + number(s.first_share - 5e-9) + " {vdd} " +
                         number(s.first_share - 5e-9 + s.edge) + " 0)"}}) {
        deck << "v" << line << " " << line << "_src 0 " << level << "\n";
        deck << "r" << line << " " << line << "_src " << line << " 1k\n";
    }

    deck << "\n* SHARE with 900 MHz timing at M = 9\n";
    deck << "vshare share_src 0 pulse(0 {vdd} " << number(s.first_share - 0.5 * s.edge) << " "
         << number(s.edge) << " " << number(s.edge) << " " << number(s.share_high - s.edge) << " "
         << number(s.period) << ")\n";
    deck << "rshare share_src share_in 200\n";
    deck << "xbshare share share_in vdd 0 sg13g2_buf_2\n";

    deck << "\n* UP and DN, one pair a cycle\n";
    const std::vector<std::pair<std::string, const std::vector<std::pair<double, double>>*>> lines = {
        {"up", &up}, {"dn", &down}};
    for (const auto& [net, highs] : lines) {
        deck << "v" << net << " " << net << "_src 0 " << pulse_train(*highs, s.edge) << "\n";
        deck << "r" << net << " " << net << "_src " << net << "_in 200\n";
        deck << "xb" << net << " " << net << " " << net << "_in vdd 0 sg13g2_buf_2\n";
    }
    // KLU in place of ngspice's default sparse solver takes about a sixth off the run and
    // moves no pump's charge by more than 0.003 fC.
    deck << ".options method=trap klu\n";

    deck << "\n.control\n";
    deck << "set num_threads=1\n";
    deck << "set wr_singlescale\n";
    deck << "set wr_vecnames\n";
    std::ostringstream vectors;
    vectors << " v(vctrl) v(" << nets.cpb << ") v(" << nets.cia << ") v(" << nets.cib
            << ") v(share) v(" << fast << ")";
    deck << "save" << vectors.str() << "\n";
    // The step follows the local truncation error, held tight (trtol 0.03 against ngspice's 7)
    // and at most max_step, so it is fine through the pulses and the SHARE edges and long
    // between them, as in the static-phase benches.
    deck << "option trtol=0.03\n";
    deck << "tran 20p " << number(s.stop()) << " 0 " << number(s.max_step) << "\n";
    deck << "wrdata " << wave << vectors.str() << "\n";
    deck << "rusage time\n";
    deck << "quit\n";
    deck << ".endc\n";
    deck << ".end\n";
    return deck.str();
}

// Charge table -----------------------------------------------------------------------------

ChargeTable::ChargeTable(std::vector<ChargePoint> points) : points_(std::move(points))
{
    if (points_.size() < 2)
        throw std::runtime_error("charge table: fewer than two points");
    for (const ChargePoint& point : points_)
        if (!std::isfinite(point.lead) || !std::isfinite(point.main) || !std::isfinite(point.aux))
            throw std::runtime_error("charge table: a value is not a number");
    std::sort(points_.begin(), points_.end(),
              [](const ChargePoint& a, const ChargePoint& b) { return a.lead < b.lead; });
    int aligned = 0;
    for (size_t i = 0; i < points_.size(); ++i) {
        if (points_[i].lead == 0.0)
            ++aligned;
        if (i > 0 && !(points_[i].lead - points_[i - 1].lead > 1e-12))
            throw std::runtime_error("charge table: two points at one lead");
    }
    if (aligned != 1)
        throw std::runtime_error("charge table: no aligned point at lead 0");
}

ChargePoint ChargeTable::at(double lead) const
{
    if (!std::isfinite(lead) || lead < points_.front().lead || lead > points_.back().lead)
        throw std::runtime_error("charge table: lead " + number(lead * 1e9) +
                                 " ns lies outside the measured " +
                                 number(points_.front().lead * 1e9) + " to " +
                                 number(points_.back().lead * 1e9) + " ns");
    auto above = std::lower_bound(points_.begin(), points_.end(), lead,
                                  [](const ChargePoint& p, double x) { return p.lead < x; });
    if (above->lead == lead)
        return *above;
    const ChargePoint& low = *(above - 1);
    const ChargePoint& high = *above;
    const double share = (lead - low.lead) / (high.lead - low.lead);
    ChargePoint result;
    result.lead = lead;
    result.main = low.main + share * (high.main - low.main);
    result.aux = low.aux + share * (high.aux - low.aux);
    return result;
}

ChargePoint window_charge(const HalfVolts& start, const HalfVolts& end, const HalfCaps& caps,
                          double equaliser_ohm, double lead)
{
    if (!(caps.cp_a > 0 && caps.ci_a > 0 && caps.cp_b > 0 && caps.ci_b > 0 && equaliser_ohm > 0))
        throw std::runtime_error("window charge: capacitances and equaliser must be positive");
    if (!(end.time > start.time))
        throw std::runtime_error("window charge: the window does not run forward");
    auto charge_a = [&](const HalfVolts& v) { return caps.cp_a * v.cp_a + caps.ci_a * v.ci_a; };
    auto charge_b = [&](const HalfVolts& v) { return caps.cp_b * v.cp_b + caps.ci_b * v.ci_b; };
    const double across = 0.5 * ((start.ci_a - start.ci_b) + (end.ci_a - end.ci_b));
    const double carried = across / equaliser_ohm * (end.time - start.time);
    ChargePoint point;
    point.lead = lead;
    point.main = charge_a(end) - charge_a(start) + carried;
    point.aux = charge_b(end) - charge_b(start) - carried;
    for (double value : {point.main, point.aux})
        if (!std::isfinite(value))
            throw std::runtime_error("window charge: a voltage is not a number");
    return point;
}

// Model pulses -----------------------------------------------------------------------------

std::vector<ModelAcquisition> parse_model_pulses(const std::string& text, const std::string& source)
{
    std::istringstream in(text);
    std::string line;
    if (!std::getline(in, line) || line != "acquisition,kind,cycle,time_ns,up_ns,down_ns")
        throw std::runtime_error(source + ": not a pulse file of the loop model");

    std::vector<ModelAcquisition> result;
    std::map<std::string, bool> joined;
    int number_of_line = 1;
    while (std::getline(in, line)) {
        ++number_of_line;
        if (line.empty())
            continue;
        const std::string where = source + " line " + std::to_string(number_of_line);
        std::vector<std::string> fields;
        std::stringstream split(line);
        std::string field;
        while (std::getline(split, field, ','))
            fields.push_back(field);
        if (fields.size() != 6 || fields[0].empty())
            throw std::runtime_error(where + ": expected six fields");
        const std::string& name = fields[0];
        const std::string& kind = fields[1];
        parse_number(fields[2], where);
        const double time = parse_number(fields[3], where) * 1e-9;
        const double up = parse_number(fields[4], where) * 1e-9;
        const double down = parse_number(fields[5], where) * 1e-9;

        if (joined.count(name) && joined[name])
            throw std::runtime_error(where + ": " + name + " goes on after its join");
        if (result.empty() || result.back().name != name) {
            if (joined.count(name))
                throw std::runtime_error(where + ": " + name + " is split");
            result.push_back({name, {}, 0.0});
            joined[name] = false;
        }
        ModelAcquisition& acquisition = result.back();
        const double last = acquisition.pulses.empty() ? -1.0 : acquisition.pulses.back().time;
        if (!(time > last))
            throw std::runtime_error(where + ": times do not rise");
        if (kind == "pulse") {
            if (up < 0 || down < 0 || (up == 0 && down == 0))
                throw std::runtime_error(where + ": a pulse needs UP or DN high");
            acquisition.pulses.push_back({time, up, down});
        } else if (kind == "join") {
            if (acquisition.pulses.empty())
                throw std::runtime_error(where + ": " + name + " has no pulses before its join");
            acquisition.join_time = time;
            joined[name] = true;
        } else {
            throw std::runtime_error(where + ": kind must be pulse or join");
        }
    }
    if (result.empty())
        throw std::runtime_error(source + ": no acquisitions");
    for (const auto& [name, done] : joined)
        if (!done)
            throw std::runtime_error(source + ": " + name + " has no join");
    return result;
}

double longest_lead(const std::vector<ModelAcquisition>& acquisitions)
{
    double longest = 0.0;
    for (const ModelAcquisition& acquisition : acquisitions)
        for (const PulsePair& pulse : acquisition.pulses)
            longest = std::max(longest, std::fabs(pulse.up - pulse.down));
    return longest;
}

// Halves at the join ---------------------------------------------------------------------

double halves_at_join(const ModelAcquisition& acquisition, const ChargeTable& table,
                      const HalfCaps& caps, double equaliser_ohm)
{
    const double a = caps.cp_a + caps.ci_a;
    const double b = caps.cp_b + caps.ci_b;
    if (!(caps.cp_a > 0 && caps.ci_a > 0 && caps.cp_b > 0 && caps.ci_b > 0 && equaliser_ohm > 0))
        throw std::runtime_error("halves at the join: capacitances and equaliser must be positive");
    if (acquisition.pulses.empty())
        throw std::runtime_error("halves at the join: " + acquisition.name + " has no pulses");
    const double tau = equaliser_ohm * a * b / (a + b);

    double difference = 0.0;
    double time = acquisition.pulses.front().time;
    for (const PulsePair& pulse : acquisition.pulses) {
        if (pulse.time < time)
            throw std::runtime_error("halves at the join: pulse times of " + acquisition.name +
                                     " do not rise");
        difference *= std::exp(-(pulse.time - time) / tau);
        time = pulse.time;
        const ChargePoint charge = table.at(pulse.up - pulse.down);
        difference += charge.main / a - charge.aux / b;
    }
    if (acquisition.join_time < time)
        throw std::runtime_error("halves at the join: " + acquisition.name +
                                 " joins before its last pulse");
    return difference * std::exp(-(acquisition.join_time - time) / tau);
}

size_t worst_index(const std::vector<double>& values)
{
    if (values.empty())
        throw std::runtime_error("worst of no values");
    size_t worst = 0;
    for (size_t i = 0; i < values.size(); ++i) {
        if (!std::isfinite(values[i]))
            throw std::runtime_error("worst of a value that is not a number");
        if (std::fabs(values[i]) > std::fabs(values[worst]))
            worst = i;
    }
    return worst;
}

}  // namespace habsp
