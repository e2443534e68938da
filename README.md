# Habsp

Habsp is a clock-multiplying PLL for IHP SG13G2 at 1.2 V. It multiplies a 50 MHz reference by N = 2M (M = 6 to 9) to give a 600, 700, 800 or 900 MHz fabric clock for a network-switch chip. The loop filter is a split half-duty sampled feedforward filter. The pump charges a small proportional capacitor Cp while the divided clock is high and shares that charge onto the integral capacitor Ci while it is low, so the filter acts as R = Tref/(2 Cp) in series with Cp + Ci with no ripple capacitor and no third pole. Both capacitors are split in halves. In the fast gear the main pump drives one half of each, which doubles the bandwidth, while a matched aux pump drives the idle halves so that they reconnect without a step when the loop returns to the normal gear.

```
 REF ──►┌─────┐ UP,DN ┌──────────────────────────┐ VCTRL ┌─────┐ VBN,VBP ┌──────┐ P,N ┌────────┐ CLKOUT
        │ pfd ├──────►│ pump_filter              ├──────►│ v2i ├────────►│ ring ├──┬─►│ outbuf ├───────►
 DIV ──►└─────┘       │ main pump, aux pump,     │       └─────┘         └──────┘  │  └────────┘
  ▲                   │ split sampled filter     │◄── VMID, IREF_M, IREF_X (bias) │  ┌────────┐ CK
  │                   └──────────▲───────────────┘                                 └─►│ outbuf ├──┐
  │        SHARE                 │                                                    └────────┘  │
  └────────────── divider: TSPC ÷M, toggle ÷2, SHARE, LOCKWIN ◄────────────────────────────────────┘
```

## Results

Every figure below is from schematic netlists (kit devices with estimated wire loads); nothing is extracted yet, and no model figure exists yet. "ci1" is a whole `bash .ci/run` on a clean clone of commit bbc2f65 with the shared documents beside it, on a machine that was also running other simulations, so its CPU times are about twice those of a quiet machine. "ci2" is the same for commit 7fa9a6b, which changed only the check run's measurement, the tuning bench's time limit and the open items. The specification's limit is given with each row.

| Row (limit) | tt | ss | ff | Run |
|---|---|---|---|---|
| range_low, fmin (at most 600 MHz) | 501.6 MHz | 514.3 MHz | 546.3 MHz | tuning bench, ci2 |
| range_high, fmax (at least 900 MHz) | 1214.3 MHz | 1143.8 MHz | 1365.8 MHz | tuning bench, ci2 |
| band_overlap (at least 20 %) | 42.5 % | 27.3 % | 51.3 % | tuning bench, ci2 |
| band_step (at least 10 %) | 36.6 % | 50.4 % | 30.8 % | tuning bench, ci2 |
| divide_ratio, divide errors (0) | 0 | 0 | 0 | tuning bench, ci2 |
| lock_typical and lock_corners, settled cycles (at least 20) | 58 | 54 | 66 | loop bench, settling run, ci2 |
| static_phase_error (at most 200 ps) | 13.8 ps | 26.4 ps | 8.7 ps | loop bench, settling run, ci2 |
| static_phase_mismatch, 20 samples (at most 200 ps) | 0.1 to 47.7 ps over the 57 samples that ran | | | pfd_pump bench, ci1 and ci2; 3 ss samples stopped, listed as open |
| power at 900 MHz (at most 15 mW, tt) | 3.86 mW | 3.58 mW | 4.49 mW | loop bench, check run on transistors alone, ci2 |
| gear_step, stretch (at most 50 ps) | 13.4 ps | 14.1 ps | 12.5 ps | loop bench, settling run, ci2 |

In ci1 the tuning bench at ff was stopped by signoff's 30-minute limit in its last divider run on the loaded machine, so signoff recorded the tuning rows as errors there. Its limit is now 60 minutes, and in ci2 every corner finished (in about 20 minutes). The reference spur, supply jitter, random jitter, bandwidth, peaking, lock time and model agreement rows have no bench or model yet, and the logic rows have no logic yet; `signoff/pending` lists them.

The check run on transistors alone divided every DIV period into exactly 18 CK periods at every corner, and its pump pulses moved VCTRL the right way in every judged cycle (8 at tt, 9 at ss and 9 at ff, ci2). ci2 ran the whole CI in 24 minutes and ended SIGNOFF OPEN, with every failing item on the pending list.

| Loop run cost (ngspice analysis time, ci2) | tt | ss | ff |
|---|---|---|---|
| settling run, 253 cycles (5.07 us) | 913 s | 905 s | 929 s |
| check run, 13 cycles (0.27 us) | 391 s | 386 s | 463 s |
| whole transistor loop, projected from the check run | 122 min | 121 min | 145 min |
| devices in habsp | 534 | 534 | 534 |

ci2 ran its benches side by side on 8 cores, so these times carry some contention; a quieter run at tt (t1) took 597 s and 248 s and projected 78 minutes. Either way a whole transistor loop takes well over 30 minutes a corner, so the loop bench uses the specification's two-run replacement, described below.

## How the loop works

The PFD compares rising edges of REF and DIV. DIV comes from a toggle flop after the TSPC divide-by-M, so it is high for exactly M VCO periods. In lock the pump pulses sit around the DIV rising edge, which falls in the sampling phase. The divider also makes SHARE, which is high from the DIV falling edge until two VCO periods before the next DIV rising edge, so every pump pulse of a locked loop lands on Cp alone. GEAR and PRE reach the filter switches through flops clocked at the rising edge of SHARE, when no pump is active.

| Quantity | Normal gear | Fast gear |
|---|---|---|
| Pump current | 3.6 uA x M, main pump | the same, main and aux pump each |
| Cp seen by the loop | 0.50 pF | 0.25 pF |
| Ci | 26 pF | 13 pF |
| Equivalent resistance Tref/(2 Cp) | 20 kOhm | 40 kOhm |

The oscillator is a three-stage differential ring with symmetric loads. Its tail is a fine leg driven by the V-to-I and four binary band legs, so the 16 bands tile the range and the loop tunes within one band over the control window of 0.30 to 0.80 V.

## Blocks

Every block is one hand-written SPICE subcircuit in `spice/`, built from sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd, rhigh and kit standard cells, with an estimated wire capacitance on each internal net. `spice/habsp.spice` joins them.

| Block | File | Ports |
|---|---|---|
| pfd | `spice/pfd.spice` | REF DIV EN UP UPB DN DNB VDD VSS |
| pump_filter | `spice/pump_filter.spice` (with `pump.spice` and `split_filter.spice`) | UP UPB DN DNB M0 M1 M2 M3 EN GEAR PRE SHARE IREF_M IREF_X VMID VCTRL VDD VSS |
| v2i | `spice/v2i.spice` | VCTRL BAND0 BAND1 BAND2 BAND3 VBB IREF EN VBN VBP VDD VSS |
| ring | `spice/ring.spice` | VBN VBB VBP BAND0 BAND1 BAND2 BAND3 EN P N VDD VSS |
| divider | `spice/divider.spice` | CK M0 M1 M2 M3 RSTB UP DN DIV DIVM SHARE LOCKWIN VDD VSS |
| bias | `spice/bias.spice` | EN IREF_M IREF_X IREF_V VBB VMID VDD VSS |
| outbuf | `spice/outbuf.spice` | P N EN OUT VDD VSS |
| habsp | `spice/habsp.spice` | REF BIAS_EN VCO_EN PUMP_EN DIV_RSTB PRE GEAR BAND0..3 M0..3 CLKOUT DIVM LOCKWIN VDD VSS |

The control logic (habsp_ctrl), the C++ loop model, the layout of the pumps and filter and the datasheet are not built yet. Until the logic exists, the loop bench drives BIAS_EN, VCO_EN, PUMP_EN, DIV_RSTB, PRE, GEAR, BAND and M from bench sources through kit buffers.

## Verification

`signoff/habsp.toml` includes the specification's rows from `signoff/habsp.limits.toml` and names the benches.

The tuning bench (`benches/tuning.sp`) runs bias, V-to-I, ring, both output buffers and the divider. It measures every band at both edges of the control window, and the divider at M = 6 to 9 at both ends of the tuning range.

The loop bench (`build/bin/habsp_loop`, described in `doc/loop_bench.md`) first measures the oscillator at the corner and presets the band and VCTRL for 900 MHz. A whole transistor loop through both phase steps would take over an hour a corner, so the bench uses the two runs that the specification allows in its place, side by side:

- The settling run has the PFD, both pumps, the split filter and the bias as transistors, and the oscillator and divider as one behavioural block. Its frequency table is the transistor ring's f(VCTRL), measured in the chosen band at the same corner. It runs the whole schedule (a 0.5 ns step in the fast gear, the return to the normal gear and a 0.5 ns step in the normal gear) and gives settled_cycles, static_phase_ps and gear_step_ps.
- The check run has every block as transistors and runs ten reference cycles from the preset. It gives the divide count of every DIV period, the sign of the correction in every cycle with more than 50 ps of phase error, the power, and the CPU rate from which the bench projects the time of a whole transistor run.

Behavioural blocks live in `behavioural/` and are never part of a signoff bench except as the settling run's oscillator and divider. They were used to close the loop first and to swap the transistor blocks in one at a time (`doc/notes/loop.md`).

The gm/ID helper (`build/bin/habsp_gmid`, `doc/sizing.md`) builds gm/ID, switch and inverter delay tables from ngspice sweeps at a corner and answers sizing queries from them.

Design failures met on the way, each with its cause and fix, are in `doc/notes/`. The design review and the test that covers each finding are in `doc/design_review.rst`. Items not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI prints.

## Running it

Set-up and the main job, the closed transistor loop at the typical corner:

```
make loop CORNER=tt
```

The tests, as CI runs them (build, unit tests, the whole sign-off, the open items):

```
bash .ci/run
```

`signoff` is a tool this project needs. It is installed on the project's machines (`signoff help`) and is not part of this repository. It runs the benches of `signoff/habsp.toml` at the typical, slow and fast corners and holds each figure to the specification. The last line of its report is the verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

| Make target | What it does |
|---|---|
| `programs` | builds the loop bench and the sizing helper |
| `unit-tests` | builds and runs the C++ unit tests |
| `sizing-tables CORNER=tt` | makes the gm/ID, switch and inverter delay tables at a corner |
| `blocks CORNER=tt` | runs the tuning bench (ring, V-to-I, bias, buffers) at a corner |
| `loop CORNER=tt` | runs the closed transistor loop at a corner |
| `signoff` | runs the whole sign-off |
| `pending` | prints the open items |
