#include "noise.hpp"

#include "characterise.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace habsp {

namespace {

const double pi = 3.14159265358979323846;

std::string number(double value)
{
    std::ostringstream out;
    out << std::setprecision(10) << value;
    return out.str();
}

std::string bit_level(int code, int bit, double vdd)
{
    return ((code >> bit) & 1) ? number(vdd) : "0";
}

void oscillator_sources(std::ostringstream& deck, int band, double vdd)
{
    deck << "vdd vdd 0 {vdd}\n";
    deck << "vbias bias_en 0 {vdd}\n";
    deck << "vvco vco_en 0 {vdd}\n";
    for (int b = 0; b < 4; ++b)
        deck << "vband" << b << " band" << b << " 0 dc " << bit_level(band, b, vdd) << "\n";
}

}  // namespace

RingNodes ring_nodes(const Library& library, const std::string& instance)
{
    if (!library.has("ring"))
        throw std::runtime_error("no subcircuit ring in the netlist");
    const Subckt& ring = library.subckts.at("ring");
    std::map<std::string, std::string> ports;
    for (const std::string& port : ring.ports)
        ports[port] = port == "vss" ? "0" : port;

    auto net = [&](const std::string& node) {
        auto port = ports.find(node);
        if (port != ports.end())
            return port->second;
        return instance + "." + node;
    };

    RingNodes nodes;
    for (const Element& element : ring.elements) {
        if (element.name[0] != 'x' || !library.has(element.target))
            continue;
        const Subckt& stage = library.subckts.at(element.target);
        auto port_index = [&](const std::string& name) {
            const auto found = std::find(stage.ports.begin(), stage.ports.end(), name);
            return found == stage.ports.end() ? -1 : static_cast<int>(found - stage.ports.begin());
        };
        const int inp = port_index("inp");
        const int outp = port_index("outp");
        const int outn = port_index("outn");
        if (inp < 0 || outp < 0 || outn < 0)
            continue;

        // the tail is the source of the device whose gate is INP
        std::string tail;
        for (const Element& device : stage.elements)
            if (device.name[0] == 'x' && device.target.rfind("sg13_lv_nmos", 0) == 0 &&
                device.nodes.size() == 4 && device.nodes[1] == "inp")
                tail = device.nodes[2];
        if (tail.empty() || port_index(tail) >= 0)
            throw std::runtime_error("no tail node in ring stage " + stage.name);

        const std::string p = net(element.nodes[static_cast<size_t>(outp)]);
        const std::string n = net(element.nodes[static_cast<size_t>(outn)]);
        nodes.outputs.push_back(p);
        nodes.outputs.push_back(n);
        nodes.tails.push_back(instance + "." + element.name + "." + tail);
        if (nodes.reference_p.empty()) {
            nodes.reference_p = p;
            nodes.reference_n = n;
            nodes.kicked_tail = nodes.tails.back();
        }
    }
    if (nodes.tails.size() < 3)
        throw std::runtime_error("the ring has " + std::to_string(nodes.tails.size()) +
                                 " stages with INP, OUTP and OUTN ports, expected at least 3");
    std::set<std::string> unique(nodes.outputs.begin(), nodes.outputs.end());
    if (unique.size() != nodes.outputs.size())
        throw std::runtime_error("ring stages share an output node");
    return nodes;
}

std::vector<Kick> kick_schedule(const KickPlan& plan)
{
    if (!(plan.period > 0) || plan.phases < 4 || plan.spacing < 2 || plan.nodes < 1 ||
        !(plan.charge > 0) || !(plan.width > 0) || plan.width > 0.1 * plan.period)
        throw std::runtime_error("kick plan: bad period, phases, spacing, charge or width");
    std::vector<Kick> kicks;
    int index = 0;
    for (int phase = 0; phase < plan.phases; ++phase)
        for (int node = 0; node < plan.nodes; ++node)
            for (int sign : {1, -1}) {
                const double time = plan.start + index * plan.spacing * plan.period +
                                    plan.period * phase / plan.phases;
                kicks.push_back({time, node, phase, sign});
                ++index;
            }
    return kicks;
}

double kick_run_stop(const KickPlan& plan)
{
    const std::vector<Kick> kicks = kick_schedule(plan);
    return kicks.back().time + (plan.spacing + 0.5) * plan.period;
}

double period_between(const std::vector<double>& rising, double from, double to)
{
    std::vector<double> used;
    for (double t : rising)
        if (t >= from && t <= to)
            used.push_back(t);
    if (used.size() < 3)
        throw std::runtime_error("fewer than three oscillator periods before the first kick");
    return (used.back() - used.front()) / static_cast<double>(used.size() - 1);
}

KickResponse kick_responses(const std::vector<double>& rising, const std::vector<double>& falling,
                            const std::vector<Kick>& kicks, double settle)
{
    if (kicks.empty())
        throw std::runtime_error("no kicks");
    for (size_t i = 1; i < kicks.size(); ++i)
        if (!(kicks[i].time > kicks[i - 1].time))
            throw std::runtime_error("kick times must rise");

    KickResponse response;
    const double first = kicks.front().time;
    const double gap = kicks.size() > 1 ? kicks[1].time - first : 0;
    response.period = period_between(rising, first - std::max(gap, 4 * settle), first);
    const double period = response.period;
    const double half = 0.5 * period;
    if (!(settle > 0) || (kicks.size() > 1 && settle > gap - 0.6 * period))
        throw std::runtime_error("kick spacing leaves no settled window");

    // Every crossing from a few kick spacings before the first kick is numbered in half
    // periods, as an offset from its slot. Earlier ones are left out, because a ring
    // that starts from its balanced operating point crosses zero many times at first.
    const double from = first - 3 * std::max(gap, 3 * period);
    std::vector<double> all;
    for (const std::vector<double>* list : {&rising, &falling})
        for (double t : *list)
            if (t >= from)
                all.push_back(t);
    std::sort(all.begin(), all.end());
    std::vector<double> offset(all.size());
    long slot = 0;
    for (size_t i = 0; i < all.size(); ++i) {
        if (i > 0) {
            const double steps = (all[i] - all[i - 1]) / half;
            if (steps < 0.5)
                throw std::runtime_error("oscillator crossings closer than a quarter period");
            slot += std::lround(steps);
        }
        offset[i] = all[i] - slot * half;
    }

    auto window_mean = [&](double from, double to) {
        double sum = 0;
        int count = 0;
        for (size_t i = 0; i < all.size(); ++i)
            if (all[i] >= from && all[i] <= to) {
                sum += offset[i];
                ++count;
            }
        if (count < 2)
            throw std::runtime_error("fewer than two crossings between kicks near " +
                                     number(from * 1e9) + " ns");
        return sum / count;
    };

    const double margin = 0.05 * period;
    const double span = kicks.size() > 1 ? gap : 3 * period;
    double before = window_mean(first - span + settle, first - margin);
    for (size_t k = 0; k < kicks.size(); ++k) {
        const double start = kicks[k].time + settle;
        const double end = k + 1 < kicks.size() ? kicks[k + 1].time - margin
                                                : kicks[k].time + span - margin;
        const double after = window_mean(start, end);
        response.shift.push_back(-2.0 * pi * (after - before) / period);
        before = after;

        const auto last = std::upper_bound(rising.begin(), rising.end(), kicks[k].time);
        if (last == rising.begin())
            throw std::runtime_error("no rising crossing before a kick");
        double phase = (kicks[k].time - *(last - 1)) / period;
        phase -= std::floor(phase);
        response.phase.push_back(phase);
    }
    return response;
}

Isf node_isf(const KickResponse& response, const std::vector<Kick>& kicks, int node, double charge)
{
    if (response.shift.size() != kicks.size() || response.phase.size() != kicks.size())
        throw std::runtime_error("kick responses and kicks differ in number");
    if (!(charge > 0))
        throw std::runtime_error("kick charge must be positive");
    std::map<int, std::pair<int, int>> pairs;  // phase -> (positive, negative) kick
    for (size_t i = 0; i < kicks.size(); ++i) {
        if (kicks[i].node != node)
            continue;
        auto& pair = pairs.emplace(kicks[i].phase, std::make_pair(-1, -1)).first->second;
        (kicks[i].sign > 0 ? pair.first : pair.second) = static_cast<int>(i);
    }
    if (pairs.empty())
        throw std::runtime_error("no kicks on node " + std::to_string(node));

    std::vector<std::pair<double, double>> points;
    for (const auto& entry : pairs) {
        const int plus = entry.second.first;
        const int minus = entry.second.second;
        if (plus < 0 || minus < 0)
            throw std::runtime_error("a kick phase lacks its positive or negative kick");
        // The difference of the pair cancels any drift common to both windows and the
        // even part of the response to the kick size.
        const double h = (response.shift[static_cast<size_t>(plus)] -
                          response.shift[static_cast<size_t>(minus)]) /
                         (2.0 * charge);
        double a = response.phase[static_cast<size_t>(plus)];
        double b = response.phase[static_cast<size_t>(minus)];
        if (b - a > 0.5)
            b -= 1.0;
        if (a - b > 0.5)
            a -= 1.0;
        double phase = 0.5 * (a + b);
        phase -= std::floor(phase);
        points.push_back({phase, h});
    }
    std::sort(points.begin(), points.end());
    Isf isf;
    for (const auto& point : points) {
        isf.phase.push_back(point.first);
        isf.rad_per_coulomb.push_back(point.second);
    }
    return isf;
}

double isf_at(const Isf& isf, double phase)
{
    const size_t count = isf.phase.size();
    if (count < 2)
        throw std::runtime_error("an ISF needs two points");
    for (size_t i = 0; i < count; ++i) {
        const size_t j = (i + 1) % count;
        double a = isf.phase[i];
        double b = isf.phase[j] + (j == 0 ? 1.0 : 0.0);
        double x = phase;
        if (x < a)
            x += 1.0;
        if (x >= a && x <= b)
            return isf.rad_per_coulomb[i] +
                   (isf.rad_per_coulomb[j] - isf.rad_per_coulomb[i]) * (x - a) / (b - a);
    }
    throw std::runtime_error("ISF phase outside its samples");
}

double line_sensitivity(const std::vector<LineStep>& steps, bool& uneven)
{
    const LineStep* even = nullptr;
    const LineStep* usable = nullptr;
    for (const LineStep& step : steps) {
        const double centre = step.reference;
        if (!(step.current > 0) || !(centre > 0) || step.plus <= 0 || step.minus <= 0)
            continue;
        const double up = step.plus - centre;
        const double down = centre - step.minus;
        if (std::fabs(up) > 0.05 * centre || std::fabs(down) > 0.05 * centre)
            continue;
        if (!usable || step.current > usable->current)
            usable = &step;
        if (up * down <= 0 || std::fabs(up) > 2 * std::fabs(down) ||
            std::fabs(down) > 2 * std::fabs(up))
            continue;
        if (!even || step.current > even->current)
            even = &step;
    }
    if (!usable)
        throw std::runtime_error("no line current keeps the ring running within 5 %");
    uneven = !even;
    const LineStep& chosen = even ? *even : *usable;
    return 2.0 * pi * (chosen.plus - chosen.minus) / (2.0 * chosen.current);
}

std::vector<LineRun> line_runs(const LinePlan& plan)
{
    if (!(plan.period > 0) || plan.lines < 1 || !(plan.current > 0) ||
        !(plan.early_from > 0) || !(plan.late_from > plan.early_from) ||
        !(plan.stop > plan.late_from))
        throw std::runtime_error("line plan: bad period, lines, current or windows");
    if (plan.late_from - plan.early_from < 3 * plan.period ||
        plan.stop - plan.late_from < 3 * plan.period)
        throw std::runtime_error("line plan: a window shorter than three periods");
    std::vector<LineRun> runs = {{-1, 0}};
    for (int line = 0; line < plan.lines; ++line)
        for (int sign : {1, -1})
            runs.push_back({line, sign});
    return runs;
}

double window_frequency(const std::vector<double>& edges, double from, double to)
{
    std::vector<double> used;
    for (double t : edges)
        if (t >= from && t <= to)
            used.push_back(t);
    if (used.size() < 3)
        return 0.0;
    return static_cast<double>(used.size() - 1) / (used.back() - used.front());
}

std::vector<LineStep> line_steps(const LinePlan& plan,
                                 const std::vector<std::vector<double>>& edges, double from,
                                 double to)
{
    const std::vector<LineRun> runs = line_runs(plan);
    if (edges.size() != runs.size())
        throw std::runtime_error("line runs: " + std::to_string(edges.size()) + " runs read, " +
                                 std::to_string(runs.size()) + " planned");
    const double reference = window_frequency(edges[0], from, to);
    if (!(reference > 0))
        throw std::runtime_error("the ring does not run in the line run without current");

    std::vector<LineStep> steps(static_cast<size_t>(plan.lines));
    for (size_t k = 1; k < runs.size(); ++k) {
        LineStep& step = steps[static_cast<size_t>(runs[k].line)];
        step.current = plan.current;
        step.reference = reference;
        (runs[k].sign > 0 ? step.plus : step.minus) = window_frequency(edges[k], from, to);
    }
    return steps;
}

std::vector<LineSensitivity> settled_line_sensitivities(
    const LinePlan& plan, const std::vector<std::vector<double>>& edges)
{
    const std::vector<LineStep> early = line_steps(plan, edges, plan.early_from, plan.late_from);
    const std::vector<LineStep> late = line_steps(plan, edges, plan.late_from, plan.stop);
    std::vector<LineSensitivity> result(late.size());
    for (size_t l = 0; l < late.size(); ++l) {
        bool early_uneven = false;
        const double early_value = line_sensitivity({early[l]}, early_uneven);
        result[l].rad_per_coulomb = line_sensitivity({late[l]}, result[l].uneven);
        const double late_value = result[l].rad_per_coulomb;
        if (std::fabs(late_value - early_value) > 0.02 * std::fabs(late_value))
            throw std::runtime_error("line " + std::to_string(l) +
                                     " has not settled: its two windows differ by more than 2 %");
    }
    return result;
}

double largest_phase_gap(const std::vector<double>& phase)
{
    if (phase.empty())
        throw std::runtime_error("no phases");
    std::vector<double> sorted(phase);
    std::sort(sorted.begin(), sorted.end());
    double gap = sorted.front() + 1.0 - sorted.back();
    for (size_t i = 1; i < sorted.size(); ++i)
        gap = std::max(gap, sorted[i] - sorted[i - 1]);
    return gap;
}

double ssb_dbc_hz(double phase_rate_density, double offset)
{
    if (!(phase_rate_density > 0) || !(offset > 0) || !std::isfinite(phase_rate_density))
        throw std::runtime_error("phase noise needs a positive density and offset");
    const double omega = 2.0 * pi * offset;
    return 10.0 * std::log10(phase_rate_density / (2.0 * omega * omega));
}

std::vector<double> cycle_weights(const std::vector<double>& phase)
{
    const size_t count = phase.size();
    if (count < 2)
        throw std::runtime_error("a cycle average needs two points");
    for (size_t i = 0; i < count; ++i)
        if (phase[i] < 0 || phase[i] >= 1 || (i > 0 && !(phase[i] > phase[i - 1])))
            throw std::runtime_error("cycle phases must rise within 0 to 1");
    std::vector<double> weight(count);
    for (size_t i = 0; i < count; ++i) {
        const double previous = i == 0 ? phase[count - 1] - 1.0 : phase[i - 1];
        const double next = i + 1 == count ? phase[0] + 1.0 : phase[i + 1];
        weight[i] = 0.5 * (next - previous);
    }
    return weight;
}

std::vector<double> ring_phase_noise(const std::vector<NodeNoise>& nodes,
                                     const std::vector<double>& offsets)
{
    if (nodes.empty() || offsets.empty())
        throw std::runtime_error("ring noise needs nodes and offsets");
    for (const NodeNoise& node : nodes) {
        const size_t points = node.isf.size();
        if (points == 0 || node.white.size() != points || node.at.size() != points ||
            node.phase.size() != points)
            throw std::runtime_error("ring noise: ISF and densities differ in bias points");
        for (const auto& row : node.at)
            if (row.size() != offsets.size())
                throw std::runtime_error("ring noise: densities and offsets differ in number");
        for (size_t k = 0; k < points; ++k) {
            if (!std::isfinite(node.isf[k]) || !(node.white[k] >= 0))
                throw std::runtime_error("ring noise: bad ISF or white density");
            for (double value : node.at[k])
                if (!(value >= 0) || !std::isfinite(value))
                    throw std::runtime_error("ring noise: bad density");
        }
        if (!(node.copies > 0))
            throw std::runtime_error("ring noise: a node class stands for no node");
    }

    std::vector<double> result;
    for (size_t f = 0; f < offsets.size(); ++f) {
        double density = 0;
        for (const NodeNoise& node : nodes) {
            const std::vector<double> weight = cycle_weights(node.phase);
            double mean_square = 0;
            double dc = 0;
            for (size_t k = 0; k < node.isf.size(); ++k) {
                const double h = node.isf[k];
                mean_square += weight[k] * h * h * node.white[k];
                dc += weight[k] * h * std::sqrt(std::max(0.0, node.at[k][f] - node.white[k]));
            }
            density += node.copies * (mean_square + dc * dc);
        }
        result.push_back(ssb_dbc_hz(density, offsets[f]));
    }
    return result;
}

std::vector<double> line_phase_noise(const std::vector<LineNoise>& lines,
                                     const std::vector<double>& offsets)
{
    if (lines.empty() || offsets.empty())
        throw std::runtime_error("line noise needs lines and offsets");
    for (const LineNoise& line : lines) {
        if (line.density.size() != offsets.size())
            throw std::runtime_error("line noise: densities and offsets differ in number");
        if (!std::isfinite(line.rad_per_coulomb))
            throw std::runtime_error("line noise: bad sensitivity");
        for (double value : line.density)
            if (!(value >= 0) || !std::isfinite(value))
                throw std::runtime_error("line noise: bad density");
    }
    std::vector<double> result;
    for (size_t f = 0; f < offsets.size(); ++f) {
        double density = 0;
        for (const LineNoise& line : lines)
            density += line.rad_per_coulomb * line.rad_per_coulomb * line.density[f];
        result.push_back(ssb_dbc_hz(density, offsets[f]));
    }
    return result;
}

std::string kick_deck(const DeckFiles& files, const KickDeck& setup, double vdd,
                      const std::string& wave)
{
    const KickPlan& plan = setup.plan;
    const std::vector<Kick> kicks = kick_schedule(plan);
    if (static_cast<int>(setup.kicked.size()) != plan.nodes)
        throw std::runtime_error("kick deck: one node for each kicked node of the plan");
    if (plan.start < 12e-9)
        throw std::runtime_error("kick deck: the first kick comes before the ring has settled");

    std::ostringstream deck;
    deck << "Habsp model bench: ring impulse sensitivity\n";
    deck << ".include " << files.header << "\n";
    deck << ".include " << files.netlist << "\n";
    if (!files.stdcells.empty())
        deck << ".include " << files.stdcells << "\n";
    deck << "\n* supply, enables, band and control through the filter's 20 kOhm into Cp\n";
    oscillator_sources(deck, setup.band, vdd);
    deck << "vctl vctl_set 0 dc " << number(setup.vctrl) << "\n";
    deck << "rfilt vctl_set vctrl 20k\n";
    deck << "cfilt vctrl 0 0.5p\n";
    deck << "\n* oscillator chain\n" << oscillator_lines();
    deck << "\n* start from the balanced operating point\n";
    deck << "ikick p 0 pwl(0 0 0.1n 0 0.2n 200u 0.4n 200u 0.5n 0)\n";

    deck << "\n* Kicks are triangles whose area is the charge; a positive kick puts charge\n"
            "* into the node.\n";
    for (int node = 0; node < plan.nodes; ++node) {
        deck << "ikick" << node << " 0 " << setup.kicked[static_cast<size_t>(node)] << " pwl(0 0";
        for (const Kick& kick : kicks) {
            if (kick.node != node)
                continue;
            const double peak = kick.sign * 2.0 * plan.charge / plan.width;
            deck << "\n+ " << number(kick.time - 0.5 * plan.width) << " 0 " << number(kick.time)
                 << " " << number(peak) << " " << number(kick.time + 0.5 * plan.width) << " 0";
        }
        deck << ")\n";
    }
    deck << ".options method=trap\n";

    deck << "\n.control\n";
    deck << "set num_threads=1\n";
    deck << "set wr_singlescale\n";
    deck << "set wr_vecnames\n";
    std::ostringstream vectors;
    for (const std::string& node : setup.saved)
        vectors << " v(" << node << ")";
    deck << "save" << vectors.str() << "\n";
    const double step = plan.period / 80.0;
    deck << "tran " << number(step) << " " << number(kick_run_stop(plan)) << " 0 " << number(step)
         << "\n";
    deck << "wrdata " << wave << vectors.str() << "\n";
    deck << "quit\n";
    deck << ".endc\n";
    deck << ".end\n";
    return deck.str();
}

std::string line_deck(const DeckFiles& files, int band, double vctrl,
                      const std::vector<std::string>& lines, const LinePlan& plan, double vdd,
                      const std::string& prefix)
{
    if (static_cast<int>(lines.size()) != plan.lines)
        throw std::runtime_error("line deck: one node for each line of the plan");
    const std::vector<LineRun> runs = line_runs(plan);

    std::ostringstream deck;
    deck << "Habsp model bench: bias line sensitivity\n";
    deck << ".include " << files.header << "\n";
    deck << ".include " << files.netlist << "\n";
    if (!files.stdcells.empty())
        deck << ".include " << files.stdcells << "\n";
    deck << "\n* supply, enables, band and control through the filter's 20 kOhm into Cp\n";
    oscillator_sources(deck, band, vdd);
    deck << "vctl vctl_set 0 dc " << number(vctrl) << "\n";
    deck << "rfilt vctl_set vctrl 20k\n";
    deck << "cfilt vctrl 0 0.5p\n";
    deck << "\n* oscillator chain\n" << oscillator_lines();
    deck << "\n* start from the balanced operating point\n";
    deck << "ikick p 0 pwl(0 0 0.1n 0 0.2n 200u 0.4n 200u 0.5n 0)\n";
    deck << "\n* The currents are DC, so every line has settled with its current in the\n"
            "* operating point before the ring starts. A current stepped while the ring ran\n"
            "* reached VBB and VBN through poles of tens of nanoseconds.\n";
    for (int line = 0; line < plan.lines; ++line)
        deck << "iline" << line << " 0 " << lines[static_cast<size_t>(line)] << " dc 0\n";
    deck << ".options method=trap\n";

    deck << "\n.control\n";
    deck << "set num_threads=1\n";
    deck << "set wr_singlescale\n";
    deck << "set wr_vecnames\n";
    deck << "save v(clkout)\n";
    const double step = plan.period / 50.0;
    for (size_t k = 0; k < runs.size(); ++k) {
        for (int line = 0; line < plan.lines; ++line)
            deck << "alter iline" << line << " dc = "
                 << number(line == runs[k].line ? runs[k].sign * plan.current : 0.0) << "\n";
        deck << "tran " << number(step) << " " << number(plan.stop) << " 0 " << number(step)
             << "\n";
        deck << "wrdata " << prefix << k << ".txt v(clkout)\n";
        deck << "destroy all\n";
    }
    deck << "quit\n";
    deck << ".endc\n";
    deck << ".end\n";
    return deck.str();
}

std::string noise_deck(const DeckFiles& files, const NoiseDeck& setup, double vdd,
                       const std::string& prefix)
{
    if (setup.levels.empty())
        throw std::runtime_error("noise deck: no bias points");
    for (const auto& row : setup.levels)
        if (row.size() != setup.held.size())
            throw std::runtime_error("noise deck: a bias point does not give every held node");
    auto index_of = [&](const std::string& node) {
        const auto found = std::find(setup.held.begin(), setup.held.end(), node);
        if (found == setup.held.end())
            throw std::runtime_error("noise deck: " + node + " is read but not held");
        return static_cast<size_t>(found - setup.held.begin());
    };
    const std::string sweep = decade_sweep(setup.offsets);

    std::ostringstream deck;
    deck << "Habsp model bench: device noise at the ring's bias points\n";
    deck << ".include " << files.header << "\n";
    deck << ".include " << files.netlist << "\n";
    if (!files.stdcells.empty())
        deck << ".include " << files.stdcells << "\n";
    deck << "\n* supply, enables, band; VCTRL straight from a source, so the filter adds no noise\n";
    oscillator_sources(deck, setup.band, vdd);
    deck << "vctl vctrl 0 dc " << number(setup.vctrl) << " ac 1\n";
    deck << "\n* oscillator chain\n" << oscillator_lines();
    deck << "\n* Every ring node and bias line is held at its value at the bias point, and the\n"
            "* current in a hold is read through a unit transresistance. A held node takes\n"
            "* the short-circuit noise current of every device that reaches it.\n";
    for (size_t i = 0; i < setup.held.size(); ++i)
        deck << "vhold" << i << " " << setup.held[i] << " 0 dc " << number(setup.levels[0][i])
             << "\n";
    std::set<size_t> read;
    for (const std::string& node : setup.sensed)
        read.insert(index_of(node));
    for (const std::string& node : setup.lines)
        read.insert(index_of(node));
    for (size_t i : read)
        deck << "hsense" << i << " sense" << i << " 0 vhold" << i << " 1\n";

    deck << "\n.control\n";
    deck << "set num_threads=1\n";
    deck << "set wr_singlescale\n";
    deck << "set wr_vecnames\n";
    for (size_t k = 0; k < setup.levels.size(); ++k) {
        for (size_t i = 0; i < setup.held.size(); ++i)
            deck << "alter vhold" << i << " dc = " << number(setup.levels[k][i]) << "\n";
        for (size_t s = 0; s < setup.sensed.size(); ++s) {
            const size_t i = index_of(setup.sensed[s]);
            deck << "noise v(sense" << i << ") vctl " << sweep << "\n";
            deck << "setplot noise1\n";
            deck << "wrdata " << prefix << "p" << k << "_s" << s << "_offset.txt onoise_spectrum\n";
            deck << "destroy all\n";
            deck << "noise v(sense" << i << ") vctl lin 1 " << number(setup.carrier) << " "
                 << number(setup.carrier) << "\n";
            deck << "setplot noise1\n";
            deck << "wrdata " << prefix << "p" << k << "_s" << s << "_carrier.txt onoise_spectrum\n";
            deck << "destroy all\n";
        }
        if (k == 0) {
            for (size_t l = 0; l < setup.lines.size(); ++l) {
                deck << "noise v(sense" << index_of(setup.lines[l]) << ") vctl " << sweep << "\n";
                deck << "setplot noise1\n";
                deck << "wrdata " << prefix << "line" << l << ".txt onoise_spectrum\n";
                deck << "destroy all\n";
            }
        }
    }
    deck << "quit\n";
    deck << ".endc\n";
    deck << ".end\n";
    return deck.str();
}

}  // namespace habsp
