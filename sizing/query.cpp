#include "query.hpp"

#include "errors.hpp"
#include "units.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <utility>

namespace sizing {

namespace {

const int max_fingers = 1000;
const int max_iterations = 200;

struct Bracket {
    std::size_t low = 0;
    std::size_t high = 0;
};

bool close_to(double a, double b)
{
    return std::fabs(a - b) <= 1e-6 * std::max(std::fabs(a), std::fabs(b));
}

std::string show(double value, const std::string& unit)
{
    if (unit == "um" || unit == "V")
        return format_number(value, 6) + " " + unit;
    return format_si(value, unit);
}

// Neighbours of x on an ascending axis; low == high when x sits on a point
Bracket locate(const std::vector<double>& axis, double x, const std::string& name, const std::string& unit)
{
    if (axis.empty())
        throw SizingError("empty axis for " + name);

    for (std::size_t i = 0; i < axis.size(); ++i)
        if (close_to(axis[i], x))
            return Bracket{i, i};

    if (!(x > axis.front()) || !(x < axis.back()))
        throw RangeError(name + " = " + show(x, unit) + " is outside the table (" + show(axis.front(), unit) +
                         " to " + show(axis.back(), unit) + ")");

    std::size_t high = 1;
    while (axis[high] < x)
        ++high;
    return Bracket{high - 1, high};
}

double linear(double a, double b, double t)
{
    return a + (b - a) * t;
}

// Straight line on log-log axes; linear in the same fraction when a value is not positive
double power_law(double a, double b, double s)
{
    if (a > 0.0 && b > 0.0)
        return std::exp(linear(std::log(a), std::log(b), s));
    return linear(a, b, s);
}

double log_fraction(double x, double low, double high)
{
    return std::log(x / low) / std::log(high / low);
}

template <typename Blend>
BiasPoint combine(const BiasPoint& a, const BiasPoint& b, Blend blend)
{
    BiasPoint r;
    r.vgs = blend(a.vgs, b.vgs);
    r.vth = blend(a.vth, b.vth);
    r.vdsat = blend(a.vdsat, b.vdsat);
    r.id_w = blend(a.id_w, b.id_w);
    r.gm_id = blend(a.gm_id, b.gm_id);
    r.gds_id = blend(a.gds_id, b.gds_id);
    r.ft = blend(a.ft, b.ft);
    r.cgg_w = blend(a.cgg_w, b.cgg_w);
    r.cdd_w = blend(a.cdd_w, b.cdd_w);
    return r;
}

SwitchPoint combine(const SwitchPoint& a, const SwitchPoint& b, double s)
{
    return SwitchPoint{a.vch, power_law(a.gon_w, b.gon_w, s), power_law(a.cgg_w, b.cgg_w, s)};
}

BiasPoint bias_on_curve(const GmidCurve& curve, double gm_id)
{
    Branch branch = gmid_branch(curve);
    const BiasPoint& top = curve.points[branch.first];
    const BiasPoint& bottom = curve.points[branch.last];

    if (gm_id > top.gm_id * (1 + 1e-9) || gm_id < bottom.gm_id * (1 - 1e-9)) {
        std::ostringstream out;
        out << "gm/ID = " << format_number(gm_id, 6) << " S/A is outside the sweep at L = " << curve.l
            << " um, W = " << curve.w << " um, VDS = " << curve.vds << " V (" << format_number(bottom.gm_id, 4)
            << " to " << format_number(top.gm_id, 4) << " S/A)";
        throw RangeError(out.str());
    }

    std::size_t k = branch.first;
    while (k + 1 < branch.last && curve.points[k + 1].gm_id > gm_id)
        ++k;

    const BiasPoint& a = curve.points[k];
    const BiasPoint& b = curve.points[k + 1];
    double t = std::clamp((a.gm_id - gm_id) / (a.gm_id - b.gm_id), 0.0, 1.0);
    BiasPoint result = combine(a, b, [t](double x, double y) { return linear(x, y, t); });
    result.gm_id = gm_id;
    return result;
}

SwitchPoint switch_on_curve(const SwitchCurve& curve, double vch)
{
    std::vector<double> axis;
    for (const SwitchPoint& p : curve.points)
        axis.push_back(p.vch);

    Bracket at = locate(axis, vch, "channel voltage", "V");
    const SwitchPoint& a = curve.points[at.low];
    const SwitchPoint& b = curve.points[at.high];
    double t = at.low == at.high ? 0.0 : (vch - a.vch) / (b.vch - a.vch);
    return SwitchPoint{vch, linear(a.gon_w, b.gon_w, t), linear(a.cgg_w, b.cgg_w, t)};
}

std::size_t vds_index(const MosTable& table, double vds)
{
    for (std::size_t k = 0; k < table.vds.size(); ++k)
        if (close_to(table.vds[k], vds))
            return k;
    throw RangeError("VDS = " + format_number(vds, 6) + " V is not in the table");
}

void check_positive(double value, const std::string& name)
{
    if (!(value > 0.0) || !std::isfinite(value))
        throw SizingError(name + " must be a positive number");
}

// Iterates w = next(w) until it settles
template <typename Next>
double fixed_point(double start, Next next)
{
    double w = start;
    for (int i = 0; i < max_iterations; ++i) {
        double updated = next(w);
        if (std::fabs(updated - w) <= 1e-9 * w)
            return updated;
        w = updated;
    }
    throw SizingError("width iteration did not settle");
}

double clamp_finger(const MosTable& table, double w, int fingers)
{
    return std::clamp(w / fingers, table.widths.front(), table.widths.back());
}

void check_narrowest(const MosTable& table, double finger, const std::string& what)
{
    if (finger < table.widths.front() * (1 - 1e-9))
        throw RangeError(what + " needs a finger of " + format_number(finger, 4) +
                         " um, narrower than the table (" + format_number(table.widths.front()) + " um)");
}

// Total width that needs(finger width) asks for, with fingers added until each one
// is no wider than the widest sweep. During the iteration the finger is held inside
// the table, and the answer is refused if it settles outside.
template <typename Needs>
std::pair<double, int> solve_width(const MosTable& table, Needs needs, const std::string& what)
{
    const double widest = table.widths.back();
    for (int fingers = 1; fingers <= max_fingers; ++fingers) {
        double w = fixed_point(fingers * widest,
                               [&](double total) { return needs(clamp_finger(table, total, fingers)); });
        check_narrowest(table, w / fingers, what);
        if (w / fingers <= widest * (1 + 1e-9))
            return {w, fingers};
    }
    throw RangeError(what + " needs more than " + std::to_string(max_fingers) + " fingers");
}

}  // namespace

Branch gmid_branch(const GmidCurve& curve)
{
    const std::vector<BiasPoint>& points = curve.points;
    Branch branch;
    for (std::size_t k = 1; k < points.size(); ++k)
        if (points[k].gm_id > points[branch.first].gm_id)
            branch.first = k;

    branch.last = branch.first;
    while (branch.last + 1 < points.size() && points[branch.last + 1].gm_id < points[branch.last].gm_id)
        ++branch.last;

    if (branch.last == branch.first) {
        std::ostringstream out;
        out << "sweep at L = " << curve.l << " um, W = " << curve.w << " um, VDS = " << curve.vds
            << " V has no falling gm/ID branch";
        throw RangeError(out.str());
    }
    return branch;
}

double pick_vds(const MosTable& table, std::optional<double> vds)
{
    if (!vds) {
        double best = table.vds.front();
        for (double v : table.vds)
            if (std::fabs(v - table.info.vdd / 2) < std::fabs(best - table.info.vdd / 2))
                best = v;
        return best;
    }

    for (double v : table.vds)
        if (std::fabs(v - *vds) <= 1e-3)
            return v;

    std::ostringstream out;
    out << "VDS = " << format_number(*vds, 6) << " V is not in the table (swept:";
    for (std::size_t i = 0; i < table.vds.size(); ++i)
        out << (i ? ", " : " ") << format_number(table.vds[i], 6);
    out << " V)";
    throw RangeError(out.str());
}

BiasPoint bias_at_gmid(const MosTable& table, double l, double w, double vds, double gm_id)
{
    check_positive(l, "L");
    check_positive(w, "W");
    check_positive(gm_id, "gm/ID");

    Bracket at_l = locate(table.lengths, l, "L", "um");
    Bracket at_w = locate(table.widths, w, "W", "um");
    std::size_t k = vds_index(table, vds);

    auto at_length = [&](std::size_t i) {
        BiasPoint a = bias_on_curve(table.curve(i, at_w.low, k), gm_id);
        if (at_w.low == at_w.high)
            return a;
        BiasPoint b = bias_on_curve(table.curve(i, at_w.high, k), gm_id);
        double s = log_fraction(w, table.widths[at_w.low], table.widths[at_w.high]);
        return combine(a, b, [s](double x, double y) { return power_law(x, y, s); });
    };

    BiasPoint result = at_length(at_l.low);
    if (at_l.low != at_l.high) {
        double s = log_fraction(l, table.lengths[at_l.low], table.lengths[at_l.high]);
        result = combine(result, at_length(at_l.high), [s](double x, double y) { return power_law(x, y, s); });
    }
    result.gm_id = gm_id;
    return result;
}

DeviceSizing size_device(const MosTable& table, double l, double vds, double gm_id, double id)
{
    check_positive(id, "ID");

    auto needs = [&](double finger) { return id / bias_at_gmid(table, l, finger, vds, gm_id).id_w; };
    std::pair<double, int> width = solve_width(table, needs, "ID = " + format_si(id, "A"));

    DeviceSizing sizing;
    sizing.l = l;
    sizing.vds = vds;
    sizing.id = id;
    sizing.w = width.first;
    sizing.fingers = width.second;
    sizing.bias = bias_at_gmid(table, l, sizing.finger_width(), vds, gm_id);
    return sizing;
}

SwitchPoint switch_at(const MosTable& table, double l, double w, double vch)
{
    check_positive(l, "L");
    check_positive(w, "W");

    Bracket at_l = locate(table.lengths, l, "L", "um");
    Bracket at_w = locate(table.widths, w, "W", "um");

    auto at_length = [&](std::size_t i) {
        SwitchPoint a = switch_on_curve(table.switch_curve(i, at_w.low), vch);
        if (at_w.low == at_w.high)
            return a;
        SwitchPoint b = switch_on_curve(table.switch_curve(i, at_w.high), vch);
        return combine(a, b, log_fraction(w, table.widths[at_w.low], table.widths[at_w.high]));
    };

    SwitchPoint result = at_length(at_l.low);
    if (at_l.low != at_l.high)
        result = combine(result, at_length(at_l.high),
                         log_fraction(l, table.lengths[at_l.low], table.lengths[at_l.high]));
    return result;
}

SwitchSizing size_switch(const MosTable& table, double l, double ron, double vch)
{
    check_positive(ron, "on-resistance");

    auto needs = [&](double finger) {
        SwitchPoint point = switch_at(table, l, finger, vch);
        if (!(point.gon_w > 0.0))
            throw RangeError(table.info.device + " does not conduct at a channel voltage of " +
                             format_number(vch, 4) + " V");
        return 1.0 / (ron * point.gon_w);
    };
    std::pair<double, int> width = solve_width(table, needs, "Ron = " + format_si(ron, "Ohm"));
    SwitchPoint point = switch_at(table, l, width.first / width.second, vch);

    SwitchSizing sizing;
    sizing.l = l;
    sizing.ron = ron;
    sizing.vch = vch;
    if (table.is_pmos()) {
        sizing.wp = width.first;
        sizing.fingers_p = width.second;
        sizing.cgg_p = point.cgg_w * width.first;
    } else {
        sizing.wn = width.first;
        sizing.fingers_n = width.second;
        sizing.cgg_n = point.cgg_w * width.first;
    }
    return sizing;
}

SwitchSizing size_tgate(const MosTable& nmos, const MosTable& pmos, double l, double ron, double ratio,
                        std::optional<double> vch)
{
    check_positive(ron, "on-resistance");
    check_positive(ratio, "Wp/Wn");
    if (nmos.is_pmos() || !pmos.is_pmos())
        throw SizingError("a transmission gate needs an NMOS and a PMOS table");
    if (nmos.info.corner != pmos.info.corner || nmos.info.vdd != pmos.info.vdd ||
        nmos.info.temperature != pmos.info.temperature)
        throw SizingError("the NMOS and PMOS tables come from different corners");

    // Candidate channel voltages. Both conductances are piecewise linear in vch, so the
    // weakest point of their sum sits on a grid point of one of them.
    std::vector<double> candidates;
    if (vch) {
        candidates.push_back(*vch);
    } else {
        double low = -1e9;
        double high = 1e9;
        for (const MosTable* table : {&nmos, &pmos})
            for (const SwitchCurve& curve : table->switches) {
                low = std::max(low, curve.points.front().vch);
                high = std::min(high, curve.points.back().vch);
                for (const SwitchPoint& p : curve.points)
                    candidates.push_back(p.vch);
            }
        candidates.erase(std::remove_if(candidates.begin(), candidates.end(),
                                        [low, high](double v) { return v < low || v > high; }),
                         candidates.end());
        std::sort(candidates.begin(), candidates.end());
        candidates.erase(std::unique(candidates.begin(), candidates.end()), candidates.end());
        if (candidates.empty())
            throw RangeError("the NMOS and PMOS switch tables share no channel voltage");
    }

    // Weakest conductance per um of Wn over the candidates
    struct Worst {
        double g = 0.0;
        double vch = 0.0;
        SwitchPoint n;
        SwitchPoint p;
    };
    auto worst = [&](double wn, int fingers_n, int fingers_p) {
        double finger_n = clamp_finger(nmos, wn, fingers_n);
        double finger_p = clamp_finger(pmos, ratio * wn, fingers_p);
        Worst result;
        for (std::size_t i = 0; i < candidates.size(); ++i) {
            SwitchPoint n = switch_at(nmos, l, finger_n, candidates[i]);
            SwitchPoint p = switch_at(pmos, l, finger_p, candidates[i]);
            double g = n.gon_w + ratio * p.gon_w;
            if (i == 0 || g < result.g)
                result = Worst{g, candidates[i], n, p};
        }
        if (!(result.g > 0.0))
            throw RangeError("the transmission gate does not conduct at a channel voltage of " +
                             format_number(result.vch, 4) + " V");
        return result;
    };

    const std::string what = "Ron = " + format_si(ron, "Ohm");
    int fingers_n = 1;
    int fingers_p = 1;
    while (fingers_n <= max_fingers && fingers_p <= max_fingers) {
        double wn = fixed_point(fingers_n * nmos.widths.back(),
                                [&](double w) { return 1.0 / (ron * worst(w, fingers_n, fingers_p).g); });
        double wp = ratio * wn;
        if (wn / fingers_n > nmos.widths.back() * (1 + 1e-9)) {
            ++fingers_n;
            continue;
        }
        if (wp / fingers_p > pmos.widths.back() * (1 + 1e-9)) {
            ++fingers_p;
            continue;
        }
        check_narrowest(nmos, wn / fingers_n, what);
        check_narrowest(pmos, wp / fingers_p, what);

        Worst at = worst(wn, fingers_n, fingers_p);
        SwitchSizing sizing;
        sizing.l = l;
        sizing.ron = ron;
        sizing.vch = at.vch;
        sizing.wn = wn;
        sizing.wp = wp;
        sizing.fingers_n = fingers_n;
        sizing.fingers_p = fingers_p;
        sizing.cgg_n = at.n.cgg_w * wn;
        sizing.cgg_p = at.p.cgg_w * wp;
        return sizing;
    }
    throw RangeError(what + " needs more than " + std::to_string(max_fingers) + " fingers");
}

DelayPoint delay_at(const InverterTable& table, double wn, double load)
{
    check_positive(wn, "Wn");
    if (!(load >= 0.0))
        throw SizingError("load must not be negative");

    Bracket w = locate(table.widths, wn, "Wn", "um");
    Bracket c = locate(table.loads, load, "load", "F");

    double tw = 0.0;
    if (w.low != w.high)
        tw = (1 / wn - 1 / table.widths[w.low]) / (1 / table.widths[w.high] - 1 / table.widths[w.low]);
    double tc = 0.0;
    if (c.low != c.high)
        tc = (load - table.loads[c.low]) / (table.loads[c.high] - table.loads[c.low]);

    auto blend = [&](double DelayPoint::*field) {
        double narrow = linear(table.at(w.low, c.low).*field, table.at(w.low, c.high).*field, tc);
        double wide = linear(table.at(w.high, c.low).*field, table.at(w.high, c.high).*field, tc);
        return linear(narrow, wide, tw);
    };

    DelayPoint result;
    result.wn = wn;
    result.load = load;
    result.tplh = blend(&DelayPoint::tplh);
    result.tphl = blend(&DelayPoint::tphl);
    result.trise = blend(&DelayPoint::trise);
    result.tfall = blend(&DelayPoint::tfall);
    return result;
}

}  // namespace sizing
