// Lookups on the tables: bias point, device width, switch width, inverter delay
#pragma once

#include "table.hpp"

#include <cstddef>
#include <optional>

namespace sizing {

// Part of a VGS sweep where gm/ID falls strictly with VGS. Below its first point
// leakage makes gm/ID fold back, so a gm/ID there would have two answers.
struct Branch {
    std::size_t first = 0;
    std::size_t last = 0;
};
Branch gmid_branch(const GmidCurve& curve);

// Swept VDS to use: the one nearest VDD/2 by default, else the one asked for (within 1 mV)
double pick_vds(const MosTable& table, std::optional<double> vds);

// Per-width values of one finger of width w at a gm/ID, L and VDS. Linear in gm/ID
// along each sweep, and a power law in W and in L between the swept values around them.
BiasPoint bias_at_gmid(const MosTable& table, double l, double w, double vds, double gm_id);

struct DeviceSizing {
    double l = 0.0;    // um
    double vds = 0.0;  // V
    double id = 0.0;   // A
    double w = 0.0;    // um, all fingers
    int fingers = 1;
    BiasPoint bias;

    double finger_width() const { return w / fingers; }
    double gm() const { return bias.gm_id * id; }
    double gds() const { return bias.gds_id * id; }
    double gain() const { return bias.gm_id / bias.gds_id; }
    double cgg() const { return bias.cgg_w * w; }
    double cdd() const { return bias.cdd_w * w; }
};

// Width for a drain current at a gm/ID. The table's own values depend on the finger
// width, so W is found by iteration, and fingers are added above the widest sweep.
DeviceSizing size_device(const MosTable& table, double l, double vds, double gm_id, double id);

// On-conductance and gate capacitance per width of one finger at a channel voltage
SwitchPoint switch_at(const MosTable& table, double l, double w, double vch);

struct SwitchSizing {
    double l = 0.0;    // um
    double ron = 0.0;  // ohm, met at vch
    double vch = 0.0;  // V, where the resistance is highest
    double wn = 0.0;   // um, 0 when no NMOS
    double wp = 0.0;   // um, 0 when no PMOS
    int fingers_n = 0;
    int fingers_p = 0;
    double cgg_n = 0.0;  // F
    double cgg_p = 0.0;  // F
};

// One device at a given channel voltage
SwitchSizing size_switch(const MosTable& table, double l, double ron, double vch);

// Transmission gate with Wp = ratio * Wn. Without vch the resistance is met at the
// worst channel voltage in the table.
SwitchSizing size_tgate(const MosTable& nmos, const MosTable& pmos, double l, double ron, double ratio,
                        std::optional<double> vch);

// Bilinear in load and 1/Wn, which is exact for a delay of the form t0 + k * C / Wn
DelayPoint delay_at(const InverterTable& table, double wn, double load);

}  // namespace sizing
