#include "transfer.hpp"

#include "tuning.hpp"

#include <cmath>
#include <vector>

namespace model {

namespace {

const double pi = 3.14159265358979323846;

std::vector<double> log_grid(double low, double high, int points)
{
    std::vector<double> grid;
    for (int i = 0; i < points; ++i)
        grid.push_back(low * std::pow(high / low, static_cast<double>(i) / (points - 1)));
    return grid;
}

}  // namespace

LockPoint lock_point(const Params& params, int m)
{
    check_m(m);
    const int band = params.band_for_target[m];
    if (!params.has_band(band))
        throw ModelError(params.source + " holds no target for M = " + std::to_string(m));
    const TuningCurve curve(params.vctrl_v, params.band_hz[band]);
    const double vctrl = curve.vctrl_for(params.target_hz(m));
    if (!std::isfinite(vctrl))
        throw ModelError(params.source + ": band " + std::to_string(band) + " never reaches " +
                         std::to_string(params.target_hz(m) / 1e6) + " MHz");
    const double kvco = curve.slope(vctrl);
    if (!(kvco > 0))
        throw ModelError(params.source + ": no oscillator gain at the lock point of M = " +
                         std::to_string(m));
    return {band, vctrl, kvco};
}

LoopConstants loop_constants(const Params& params, int m, bool fast_gear, double gain)
{
    const LockPoint point = lock_point(params, m);
    LoopConstants constants;
    constants.ref_period = params.ref_period();
    constants.f0 = params.target_hz(m);
    constants.kvco = point.kvco;
    constants.icp = pump_charge_gain(params, m) * gain;
    constants.cp = fast_gear ? params.cp_a_f : params.cp_a_f + params.cp_b_f;
    constants.ci = fast_gear ? params.ci_a_f : params.ci_a_f + params.ci_b_f;
    return constants;
}

SampledLoop::SampledLoop(const LoopConstants& constants) : constants_(constants)
{
    if (!(constants.ref_period > 0 && constants.f0 > 0 && constants.kvco > 0 &&
          constants.icp > 0 && constants.cp > 0 && constants.ci > 0))
        throw ModelError("sampled loop needs positive constants");
}

std::complex<double> SampledLoop::open(double hz) const
{
    const LoopConstants& c = constants_;
    const double t = c.ref_period;
    const double total = c.cp + c.ci;
    const double a = c.kvco / c.f0;
    const double integral = t * c.icp / total;
    const double proportional = 0.5 * t * c.icp * (1.0 / c.cp + 1.0 / total);
    const std::complex<double> z = std::polar(1.0, 2.0 * pi * hz * t);
    const std::complex<double> delay = z - 1.0;
    return a * (proportional * delay + integral) / (delay * delay);
}

std::complex<double> SampledLoop::closed(double hz) const
{
    const std::complex<double> g = open(hz);
    return g / (1.0 + g);
}

double bandwidth_hz(const std::function<double(double)>& magnitude, double limit_hz)
{
    const double corner = 1.0 / std::sqrt(2.0);
    const std::vector<double> grid = log_grid(limit_hz * 1e-5, limit_hz, 4000);
    if (!(magnitude(grid.front()) > corner))
        throw ModelError("transfer function has no pass band at " +
                         std::to_string(grid.front()) + " Hz");
    for (size_t i = 1; i < grid.size(); ++i) {
        if (magnitude(grid[i]) >= corner)
            continue;
        double low = grid[i - 1];
        double high = grid[i];
        for (int step = 0; step < 60; ++step) {
            const double middle = 0.5 * (low + high);
            (magnitude(middle) >= corner ? low : high) = middle;
        }
        return 0.5 * (low + high);
    }
    throw ModelError("transfer function stays above -3 dB up to " + std::to_string(limit_hz) +
                     " Hz");
}

double peaking_db(const std::function<double(double)>& magnitude, double limit_hz)
{
    const std::vector<double> grid = log_grid(limit_hz * 1e-5, limit_hz, 4000);
    size_t best = 0;
    for (size_t i = 1; i < grid.size(); ++i)
        if (magnitude(grid[i]) > magnitude(grid[best]))
            best = i;

    // golden-section refinement between the neighbours of the best point
    double low = grid[best == 0 ? 0 : best - 1];
    double high = grid[best + 1 < grid.size() ? best + 1 : best];
    const double ratio = 0.5 * (std::sqrt(5.0) - 1.0);
    for (int step = 0; step < 80; ++step) {
        const double left = high - ratio * (high - low);
        const double right = low + ratio * (high - low);
        if (magnitude(left) > magnitude(right))
            high = right;
        else
            low = left;
    }
    const double peak = std::max(magnitude(0.5 * (low + high)), magnitude(grid[best]));
    return 20.0 * std::log10(peak);
}

}  // namespace model
