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

pump_filter is drawn, and every figure below that involves it comes from its extracted netlist (capacitance only) with the other blocks as schematics with estimated wire loads, or from the loop model with parameters measured on those netlists. "ci19" is a whole `bash .ci/run` on a clean clone of commit 8cce9d4 with the shared documents beside it and no HOME, on 8 cores. It exited 0 with SIGNOFF PASS for habsp and for pump_filter, in 38.2 minutes (2290 s). Rows with samples give the smallest and largest of the 20 samples. The specification's limit is given with each row.

| Row (limit) | tt | ss | ff | Source, run |
|---|---|---|---|---|
| range_low, fmin (at most 600 MHz) | 411.3 MHz | 466.3 MHz | 401.6 MHz | schematic, tuning bench, ci19 |
| range_high, fmax (at least 900 MHz) | 946.6 MHz | 980.0 MHz | 958.1 MHz | schematic, tuning bench, ci19 |
| band_overlap (at least 20 %) | 62.5 % | 45.4 % | 70.3 % | schematic, tuning bench, ci19 |
| band_step (at least 10 %) | 29.1 % | 45.3 % | 22.7 % | schematic, tuning bench, ci19 |
| divide_ratio, divide errors (0) | 0 | 0 | 0 | schematic, tuning bench, ci19 |
| static_phase_error (at most 200 ps) | 42.4 ps | 45.7 ps | 34.0 ps | extracted pump_filter, loop bench (settling run and 20 offset samples), ci19 |
| static_phase_mismatch, 20 samples (at most 200 ps) | 1.0 to 35.0 ps | 2.7 to 31.2 ps | 0.9 to 25.3 ps | extracted pump_filter with the bias block, pfd_pump bench, ci19 |
| reference_spur (at most -35 dBc) | -61.3 dBc | -58.5 dBc | -49.3 dBc | extracted pump_filter, spur bench, ci19 |
| supply_jitter (at most 25 ps) | 11.70 ps | 17.02 ps | 12.82 ps | schematic, supply bench (ripple-on edges less ripple-off edges), ci19 |
| random_jitter, estimate (at most 12 ps, ss) | | 11.02 ps | | model estimate with each bias line's settled sensitivity, model bench, ci19 (worst at M = 6: 7.18 ps from the ring, 8.29 ps from the V-to-I and bias, 1.10 ps from the pumps; the row is set at ss only, and signoff's model bench takes the noise runs there alone) |
| bandwidth_low, smallest over M (at least 0.8 MHz) | 1.703 MHz | 1.670 MHz | 1.788 MHz | model on the extracted pump_filter, model bench, ci19 |
| bandwidth_high, largest over M (at most 2.4 MHz) | 1.777 MHz | 2.024 MHz | 1.978 MHz | model on the extracted pump_filter, model bench, ci19 |
| peaking (at most 2.5 dB) | 1.406 dB | 1.390 dB | 1.397 dB | model on the extracted pump_filter, model bench, ci19 |
| lock_time, worst over M and +-2 % (at most 3 us) | 1.38 us | 2.02 us | 1.38 us | model, model bench, ci19 |
| power at 900 MHz (at most 15 mW, tt) | 4.633 mW | | | extracted pump_filter, loop bench check run, ci19 |
| cold_start, stretch (at most 15 us) | 9.1 us | 9.1 us | 9.1 us | model, model bench, ci19 |
| lock_typical and lock_corners, settled cycles (at least 20) | 57 | 55 | 59 | extracted pump_filter and behavioural oscillator, loop bench settling run, ci19 |
| gear_step, stretch (at most 50 ps) | 0.2 ps | 0.7 ps | 0.1 ps | extracted pump_filter, loop bench settling run with the model's phase per volt, ci19 |
| fast_gear_hold, 20 samples (at most 2 mV) | 0.023 to 0.399 mV | 0.031 to 0.683 mV | 0.021 to 0.274 mV | extracted pump_filter with the bias block and the model's worst acquisitions, join bench, ci19 |
| model_agreement (at most 20 %) | 8.1 % | 5.8 % | 7.9 % | model against the loop bench's settling run, ci19 |
| model_gain (0.9 to 1.1) | 0.995 | 1.001 | 0.950 | model restarted at the settling run's normal-gear step and fitted to it, loop bench, ci19 |
| model_params_current (at most 1 %) | 0 % | 0 % | 0 % | model bench against `model/params/`, ci19 |
| logic_bench, failed checks (0) | 0 | | | model with the three corners' parameter files, logic bench, ci19; signoff's fault (a dropped window rule) makes it fail |
| logic_reset, unknown outputs (0) | 0 | | | Icarus, RTL and gates, logic bench, ci19 |
| pump_filter static_phase_error, 20 samples (at most 200 ps) | 1.6 to 26.0 ps | 9.6 to 88.5 ps | 0.8 to 27.7 ps | extracted pump_filter alone with the bias block, pump_filter sign-off, ci19 |
| logic_setup_slack, slow corner with a 5 % derate (at least 0) | 0.599 ns | | | habsp_ctrl routed by the stock OpenROAD flow, flow bench, ci19 |
| logic_hold_slack, fast corner with a 5 % derate (at least 0) | 0.060 ns | | | the same, ci19 |
| logic_route, routing and antenna violations (0) | 0 | | | the same, ci19 |

Every row is met at the sign-off's typical, slow and fast corners. Rows 1 and 6 fail at the cold crossings and at fast and hot (`signoff/pending`). The parts of the specification not built yet (the datasheet, the sweeps, the crossings and the two circuit faults) and the open design items are listed with their reasons in `signoff/pending`. Random jitter is an estimate. The static-phase rows are on the scale of the nominal pump current (the charge in the window over M times the unit current), except the loop's settling phase inside static_phase_error, which the loop sets through the true charge slope (design review X4, not yet done).

The static-phase benches read the charge in the sampling window of one settled cycle, and the supply bench subtracts the ripple-off edges from the ripple-on ones (design review W3, and the pump and filter and oscillator notes). The history of earlier figures, the CI runs before this one and their costs are in `doc/notes/ci.md` and the notes of each block.

### Run cost

Every bench prints its own wall and CPU seconds (`bench_wall_s` and `bench_cpu_s`, or `cpu_s` and `wall_s` for decks). The costs of ci19, summed over each bench's samples, were:

| Bench (ci19) | tt CPU / wall (s) | ss CPU / wall (s) | ff CPU / wall (s) |
|---|---|---|---|
| loop (settling and check runs, 21 offset decks, its own model bench, the gain fits; two processes) | 1746 / 1336 | 1672 / 1256 | 1879 / 1406 |
| model (noise runs at ss only; two processes) | 931 / 694 | 1527 / 1037 | 944 / 660 |
| join, 20 samples | 798 / 1114 | 903 / 1182 | 791 / 918 |
| supply | 441 / 647 | 442 / 625 | 456 / 625 |
| spur | 357 / 490 | 366 / 514 | 410 / 605 |
| tuning | 374 / 605 | 319 / 527 | 410 / 670 |
| pfd_pump, 20 samples | 452 / 486 | 505 / 546 | 510 / 546 |
| flow (slow and fast timing in one run, eight threads) | 567 / 166 | | |
| logic | 3 / 5 | | |

The habsp sign-off's simulations took 16,802 CPU s by these counts, and its spec check 2230 s of wall time. pump_filter's own sign-off (DRC, LVS, extraction and 60 samples, run beside it) took 659 s of spec time on two processes. The tuning and supply benches, whose circuits changed little, took 1.45 times less CPU than in ci18, so the machine ran about as fast as in ci17 (16,500 CPU s). The model bench's line runs at ss, which now read each bias line settled from separate operating points, add about 350 CPU s. The sign-off stays above the 15,000 CPU s that would leave room for the two circuit faults (design review X8 and X12). The cuts made and tried for each bench, each with its check against the old figure, are in `doc/notes/ci.md`.

## How the loop works

The PFD compares rising edges of REF and DIV. DIV comes from a toggle flop after the TSPC divide-by-M, so it is high for exactly M VCO periods. In lock the pump pulses sit around the DIV rising edge, which falls in the sampling phase. The divider also makes SHARE, which is high from the DIV falling edge until two VCO periods before the next DIV rising edge, so every pump pulse of a locked loop lands on Cp alone. GEAR and PRE reach the filter switches through flops clocked at the rising edge of SHARE, when no pump is active.

| Quantity | Normal gear | Fast gear |
|---|---|---|
| Pump current | 3.7 uA x M, main pump (at tt); the PFD and pump carry 1.2 to 1.35 times that per second of skew near lock | the same, main and aux pump each |
| Cp seen by the loop | 0.50 pF | 0.25 pF |
| Ci | 26 pF | 13 pF |
| Equivalent resistance Tref/(2 Cp) | 20 kOhm | 40 kOhm |

The oscillator is a three-stage differential ring with symmetric loads. Its tail is a fine leg driven by the V-to-I and four binary band legs, each built from one unit leg repeated, so the 16 bands tile the range in even steps and the loop tunes within one band over the control window of 0.30 to 0.80 V.

## Blocks

Every analog block is one hand-written SPICE subcircuit in `spice/`, built from sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd, rhigh and kit standard cells. pump_filter is drawn, and every bench simulates its extracted netlist. The other blocks are still schematics with an estimated wire capacitance on each internal net. `spice/habsp.spice` joins them. The control logic is synthesisable SystemVerilog in `rtl/`.

| Block | File | Ports |
|---|---|---|
| pfd | `spice/pfd.spice` | REF DIV EN UP DN VDD VSS |
| pump_filter | `spice/pump_filter.spice` (with `pump.spice` and `split_filter.spice`) | UP DN M0 M1 M2 M3 EN GEAR PRE SHARE IREF_M IREF_X VMID VCTRL VDD VSS |
| v2i | `spice/v2i.spice` | VCTRL BAND0 BAND1 BAND2 BAND3 VBB IREF EN VBN VBP VDD VSS |
| ring | `spice/ring.spice` | VBN VBB VBP BAND0 BAND1 BAND2 BAND3 EN P N VDD VSS |
| divider | `spice/divider.spice` | CK M0 M1 M2 M3 RSTB UP DN DIV DIVM SHARE LOCKWIN VDD VSS |
| bias | `spice/bias.spice` | EN IREF_M IREF_X IREF_V VBB VMID VDD VSS |
| outbuf | `spice/outbuf.spice` | P N EN OUT VDD VSS |
| habsp | `spice/habsp.spice` | REF BIAS_EN VCO_EN PUMP_EN DIV_RSTB PRE GEAR BAND0..3 M0..3 CLKOUT DIVM LOCKWIN VDD VSS |
| habsp_ctrl | `rtl/habsp_ctrl.sv` | ref_clk rst_n reg_write reg_addr reg_wdata reg_rdata divm lockwin bias_en vco_en pump_en div_rstb pre gear band m lock cal_fail |

habsp_ctrl brings the bias and the ring up, finds the band by counting DIVM against REF, closes the loop in the fast gear and returns to the normal gear once frequency and phase are in, and watches LOCKWIN and the count for lock and loss of lock (`doc/logic.md`, with its registers). The design notes of each block, with the failures met on the way, are in `doc/notes/`. The datasheet is not built yet.

## Layout

pump_filter is drawn by `layout/pump_filter.py`, a gdstk script that takes the kit's PCells through KLayout's Python and the kit's standard cells, and places and wires them in rows under the filter plates (`make gds`, design notes in `doc/notes/pump_filter.md`). Its drawn shapes span 153.2 um by 131.8 um (0.0202 mm2, from the script), and signoff gives pump_filter.area_um2 = 23795 (`signoff run signoff/pump_filter.toml`, commit a25d1c4), within the 0.025 mm2 the plan gives it. The four Ci plates form a cross-quad of the two halves, and the Cp plates sit in a band over the sharing and joining switches. The main and aux pump legs share one mirror in common-centroid rows with dummies and the x1 legs in the middle. The steering gates of both pumps and the two SHARE-clocked flops sit in a substrate ring of their own, away from the mirror legs, and VCN, vcp and vbp carry MOS decoupling.

![pump_filter layout](doc/pump_filter_layout.png)

## Verification

`signoff/habsp.toml` includes the specification's rows from `signoff/habsp.limits.toml` and names the benches.

| Bench | Kind | What it runs | Main figures |
|---|---|---|---|
| tuning | deck `benches/tuning.sp` | bias, V-to-I, ring, both buffers and the divider | every band at both window edges, division at M = 6 to 9 |
| pfd | deck `benches/pfd.sp` | PFD loaded by pump_filter and the divider inputs | reset delay td and skews |
| pfd_pump | deck `benches/pfd_pump.sp` | PFD, pump_filter and bias with 20 mismatch samples | net charge per cycle in the sampling window, as static phase at the measured unit current |
| divider | deck `benches/divider.sp` | divider at the top and bottom of its clock range | divide errors, SHARE guard, first DIV rise after release |
| spur | deck `benches/spur.sp` | PFD, pumps and filter in lock, with the ring's measured gain | reference spur |
| supply | deck `benches/supply.sp` | the oscillator chain with 10 mV pp at 20 MHz on its supply, less the same run without it | deterministic jitter, and pushing of bias, ring with v2i and buffers, at 600 and 900 MHz |
| join | `build/bin/habsp_join_bench` | bias, the extracted pump_filter in the fast gear and the V-to-I with pulse pairs of 0.35 to 4 ns of both signs and 20 mismatch samples, then a sum over the loop model's worst acquisitions at M = 9 | capacitance-weighted difference between the filter halves at the join, and its phase |
| model | `build/bin/habsp_model_bench` | every block measured at the corner, then the loop model | bandwidth, peaking, lock time, cold start, random jitter estimate |
| loop | `benches/loop.sh` (`build/bin/habsp_loop` with the model bench beside it) | the closed loop with habsp_ctrl through d_cosim | settled cycles, static phase, gear step, power, model agreement |
| logic | `logic/bench.sh` | habsp_ctrl in Icarus (RTL and gates) and around the model | unknown outputs after reset, failed checks |
| flow | `logic/flow/flow.sh` | habsp_ctrl through the stock OpenROAD flow for ihp-sg13g2 with `logic/flow/habsp_ctrl.sdc`, then OpenSTA on the routed netlist with the slow and the fast Liberty | setup and hold slack with a 5 % derate, the two crossings' slack, routing and antenna violations, cells, area |

`signoff/pump_filter.toml` judges the drawn block on its own: zero DRC errors in the kit's deck, an LVS match, capacitance-only extraction, and the row static_phase_error on the extracted block from equal, aligned UP and DN pulses of the PFD's reset width (`benches/pump_filter.sp`, 20 mismatch samples). Its fault drops the TopVia1 of one Ci plate on each side, which LVS must catch.

The loop bench (`doc/loop_bench.md`) uses the specification's two-run replacement at every corner, because a whole transistor loop costs well over 30 minutes a corner. The settling run has the PFD, both pumps, the split filter and the bias as transistors, and the oscillator and divider as one behavioural block fitted to the transistor ring at that corner. It starts with the logic in ACQUIRE and runs through the fast-gear step, the logic's return to the normal gear and LOCK, and the normal-gear step. The check run has every block as transistors, starts with the logic in LOCKED and runs ten reference cycles. habsp_ctrl acts in both runs through ngspice's d_cosim with Icarus, and drives GEAR, PUMP_EN, PRE and DIV_RSTB.

The loop model (`doc/model.md`) is an event-driven C++ simulator around the Verilated habsp_ctrl. It runs from a parameter file that the model bench writes at each corner (`doc/model_bench.md`), and `model/params/` holds the files of tt, ss and ff, generated by `make model-params` from the drawn block as signoff runs the model bench, for the logic bench (`doc/logic_bench.md`) and the join bench. The model bench prints how far its fresh file lies from the committed one (row model_params_current), and the loop bench fits the model's gain to the transistor loop's normal-gear step (row model_gain). Random jitter is an estimate from the impulse sensitivity function of the ring and .noise at its bias points, since ngspice has no periodic noise analysis.

Behavioural blocks live in `behavioural/` and are never part of a signoff bench except as the settling run's oscillator and divider. The gm/ID helper (`build/bin/habsp_gmid`, `doc/sizing.md`) builds gm/ID, switch and inverter delay tables from ngspice sweeps at a corner and answers sizing queries from them. The design review and the test that covers each finding are in `doc/design_review.rst`. Items not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI prints.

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
| `programs` | builds the loop bench, the model bench, the loop model, the logic bench and the sizing helper |
| `unit-tests` | builds and runs the C++ unit tests |
| `model CORNER=ss STEP=phase` | runs the loop model's phase-step response from `model/params/CORNER.params` |
| `model-params` | runs the model bench through `signoff sim` at tt, ss and ff, side by side, and writes `model/params/` |
| `logic` | runs the logic bench (reset test and the bench around the model) |
| `logic-sequences` | runs ctrl_tb, habsp_ctrl's own sequences in Icarus, as CI does |
| `flow` | takes habsp_ctrl through the stock OpenROAD flow and times it at the slow and fast corners (about three minutes on eight threads) |
| `rtl-lint` | Verilator lint of habsp_ctrl |
| `sizing-tables CORNER=tt` | makes the gm/ID, switch and inverter delay tables at a corner |
| `blocks CORNER=tt` | runs the tuning bench (ring, V-to-I, bias, buffers) at a corner |
| `loop CORNER=tt` | runs the closed transistor loop at a corner |
| `gds` | draws pump_filter into `build/layout/pump_filter.gds` (installs gdstk from PyPI into `build/python` first) |
| `layout` | draws pump_filter and runs its DRC and LVS through signoff |
| `layout-plot` | writes `doc/pump_filter_layout.png` from the GDS |
| `hold CORNER=tt` | the 256-cycle fast-gear hold of the drawn pump_filter with 20 mismatch samples (outside CI) |
| `signoff` | runs the whole sign-off |
| `pending` | prints the open items |
