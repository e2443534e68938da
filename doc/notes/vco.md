# Oscillator chain

The oscillator is a three-stage differential ring with symmetric loads. Each stage's tail is one fine leg, mirrored from the V-to-I, plus four binary band legs (x1, x2, x4, x8) biased from VBB. Each band leg is 1, 2, 4 or 8 unit legs (a 24 um main in 8 um fingers under a 6 um cascode), drawn as one device pair whose fingers are the unit's, so every band step adds the same current. Every tail leg is cascoded, and the cascode of each band leg doubles as its band switch. v2i turns VCTRL into the fine current with a single source-degenerated NMOS (XIN), adds a base current from bias on the fine diode, and sets VBP with a replica half stage at 1/2 scale that copies the ring's tail legs and their cascodes, built from a replica unit leg in the same way. bias is a cascoded constant-gm reference on rppd, and it also gives the pump unit currents, VBB and VMID. Two outbuf instances turn P and N into CMOS clocks, one for CLKOUT and one for the divider.

| Block | Ports | Devices |
|---|---|---|
| bias | EN IREF_M IREF_X IREF_V VBB VMID VDD VSS | 29 transistors, 3 rppd, 1 cap_cmim |
| v2i | VCTRL BAND0 BAND1 BAND2 BAND3 VBB IREF EN VBN VBP VDD VSS | 33 transistors, 2 rppd, 4 cap_cmim |
| ring | VBN VBB VBP BAND0 BAND1 BAND2 BAND3 EN P N VDD VSS | 78 transistors, 5 cap_cmim |
| outbuf | P N EN OUT VDD VSS | 12 transistors |

## Supply rejection

The first cut pushed about 600 MHz/V. Half came from bias currents that rose with VDD and half from the plain tail legs, whose drains sit one pair VGS below the output common mode and so follow VDD. We now keep every current that sets the tail away from VDD:

- The bias core and all of its PMOS outputs are cascoded (vnc and vpc), with each diode taken across its cascode. IREF_V moved 52 %/V with VDD before and about 8 %/V after (scratch DC sweeps of bias alone, tt).
- The V-to-I mirror output is cascoded from VBP, which sits one load VSG below VDD.
- Each ring tail leg is a 1 um main device under a 0.26 um cascode. The band cascodes get their gates from small drivers that pass vcasc when the bit is set and pull to 0 V otherwise, so the band switch costs no extra headroom. Each band line has one driver, shared by the three stages and sized 1, 2, 4 or 8 times the unit driver in fingers.
- vcasc comes from a band-unit sink (cascoded by vcasc itself, with a start-up), a long PMOS mirror and two stacked diodes. It moves under 10 mV/V with VDD. v2i has its own copy for the replica.

Static pushing only covers part of the supply jitter. At 20 MHz the tail nodes drag vcasc through the cascodes' Cgd, and ripple reaches VBN through IREF and the mirror, so vcasc (14.7 pF in the ring, 2.4 pF in v2i), VBN (14.7 pF) and VBB (7.3 pF) are decoupled to VSS, and VBP (2.4 pF) to VDD. These capacitors add about 41 pF of cap_cmim.

VBP's decoupling capacitor (XCbp) and the replica must return to the ring's own VDD and VSS straps, and the layout must give them no separate strap. VBP sets the loads' gate voltage against VDD, so any difference between the replica's supply and the ring's acts directly on the loads, and the ring alone against a clean VBP pushes about 1.7 GHz/V.

The fine mirror ratio is 30:10 onto a fine diode of half a ring fine leg, the same gain as 15:10 onto a quarter, and the old per-band mirror legs are gone. With cascoded tails the frequency is close to linear in tail current, and the per-band legs made Kvco rise by a third from band 0 to band 15.

## Sizing

The new devices were sized from the gm/ID tables (`build/bin/habsp_gmid`, tables of `make sizing-tables`). Each row is the query as run and the table's answer.

| Query | Answer | Device |
|---|---|---|
| `width --type nmos --l 1 --gmid 16.5 --id 33u --vds 0.3` | W 24.48 um, VGS 296 mV, VDSAT 137 mV, gm/gds 24.4 | band unit main (24 um / 1 um, XMband0 and the fingers of XMband1 to XMband3), VBB diode at two units, replica band mains at 1/4 |
| `width --type nmos --l 0.26 --gmid 15 --id 33u --vds 0.3` | W 6.36 um, VGS 399 mV, VDSAT 145 mV, gm/gds 15.4 | band unit cascode and switch (6 um, XMsw0 and the fingers of XMsw1 to XMsw3) |
| `width --type nmos --l 1 --gmid 16.5 --id 280u --vds 0.3` | W 206.5 um, VGS 292 mV, VDSAT 137 mV | fine leg main (XMf, 192 um), fine diode XMd at 1/4 |
| `width --type nmos --l 0.26 --gmid 16.5 --id 280u --vds 0.3` | W 72.2 um, VGS 372 mV, gm/gds 15.7 | fine leg cascode (XMfc, 72 um) |
| `width --type nmos --l 0.26 --gmid 12 --id 400u --vds 0.3` | W 39.0 um, VGS 424 mV, VDSAT 160 mV | input pair (XM1, XM2, 40 um) |
| `width --type nmos --l 1 --gmid 16.5 --id 33u --vds 0.285 --corner ss` | W 68.6 um, VGS 210 mV, VDSAT 156 mV | check of the band main at ss (see Headroom) |
| `width --type nmos --l 0.5 --gmid 19 --id 7.6u` | W 4.94 um, VGS 298 mV, VDSAT 124 mV | bias NMOS cascodes (XMnc1, 4 um) |
| `width --type pmos --l 0.5 --gmid 13 --id 7.6u` | W 5.62 um, VGS 476 mV, VDSAT 156 mV | bias PMOS cascodes (XMpc1, 4 um) |
| `width --type pmos --l 0.5 --gmid 19 --id 20u` | W 45.0 um, VGS 406 mV, VDSAT 127 mV | V-to-I mirror cascode (XMp2c, 40 um) |
| `width --type nmos --l 0.5 --gmid 17 --id 10u` | W 4.53 um, VGS 320 mV | vcasc diodes (XMcd, XMcx, 4 um each) |

The widths were then trimmed in the chain itself: the vcasc diodes for about 0.57 V at every corner, XMp2 (15 um) for Kvco and the ss overlap, and the pump outputs (XMim, XMix, 2.16 um) back to 3.6 uA at tt after the cascodes lowered them.

## Operation

With EN high the fine leg carries about 250 uA in band 0 at VCTRL = 0.3 V (tt), and each band unit adds 33 uA. VBP follows the replica, so the swing is the load's diode voltage at the full tail current. XIN is an NMOS (sg13_lv_nmos, w = 10 um, l = 0.26 um, ng = 2) with 21 kOhm of rppd in its source, unchanged from the first cut, and its gate is the only load that v2i puts on VCTRL.

When EN is low, v2i holds VBN at VSS and the ring passes VBB through a gate that pulls the band legs' gates low, so no tail current flows. The cascode gate generators, the input branch and the replica stay biased while EN is low, so that vcasc, the mirror and VBP are ready when EN rises once BIAS_EN has been high for a few microseconds. After the logic's 64 BIAS cycles vcasc is still charging, so the ring starts slow, and at ss it has not started by the first search count. A weak NMOS holds stage 1 out of balance, so the ring always starts the same way. The outbufs rest with OUT low.

| bias output (scratch DC, 0.55 V on IREF_X, 0.3 V on IREF_V) | tt | ss | ff |
|---|---|---|---|
| IREF_M, IREF_X (uA) | 3.63 | 4.58 | 3.23 |
| IREF_V (uA) | 51.8 | 66.2 | 45.2 |
| VBB (V) | 0.285 | 0.291 | 0.273 |
| VMID (V) | 0.554 | 0.528 | 0.581 |

## Results

All figures are schematic runs. The tuning rows come from `signoff sim signoff/habsp.toml tuning --corner C` (benches/tuning.sp), the supply rows from `signoff sim signoff/habsp.toml supply --corner C` (benches/supply.sp). The others come from scratch decks built on the same cells and loads as the benches.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| fmin_mhz (band 0, 0.3 V) | 411.9 | 467.0 | 402.6 | at most 600 |
| fmax_mhz (band 15, 0.8 V) | 948.8 | 982.2 | 961.2 | at least 900 |
| overlap_pct | 62.5 | 45.0 | 70.1 | at least 20 |
| band_step_min_pct | 29.4 | 45.5 | 22.9 | at least 10 |
| divide_errors | 0 | 0 | 0 | 0 |
| Kvco over the window, all bands (MHz/V) | 167 to 178 | 106 to 130 | 207 to 225 | |
| Kvco of the earlier 900 MHz band (MHz/V) | 171 | 113 | 215 | |
| Band and VCTRL for 900 MHz | 14, 0.502 V | 12, 0.550 V | 13, 0.599 V | |
| Band and VCTRL for 600 MHz | 4, 0.525 V | 3, 0.519 V | 4, 0.481 V | |
| pushing_600_mhz_per_v | 59.1 | 94.7 | 53.5 | at most 100 |
| pushing_900_mhz_per_v | 81.2 | 162.7 | 72.4 | at most 100 |
| dj_600_ps | 11.75 | 13.33 | 12.69 | |
| dj_900_ps | 13.41 | 22.19 | 12.23 | |
| dj_pp_ps | 13.41 | 22.19 | 12.69 | at most 25 |
| dj_pp_ps with the ripple off | 0.10 | 0 | 0 | under 1 (bench check) |

The tuning rows come from the tuning bench on commit 1ed7599, with the band legs drawn as fingers of the unit leg and the replica at a quarter of the ring (see Even bands below). The band, VCTRL, pushing and jitter rows come from the supply bench on commit 0e06bc8 (`signoff sim signoff/habsp.toml supply --corner C`, and with `--at ripple_mv=0` for the ripple-off row). The Kvco rows were not rerun with this bench. The second is for the 900 MHz bands that the supply bench found before the bias filter (13 at 0.625 V at tt, 12 at 0.457 V at ss, 13 at 0.572 V at ff). A supply corner takes 660 to 724 CPU seconds (`cpu_s`) and 683 to 729 wall seconds (`wall_s`), and each tuning corner took 539 to 627 s, with other runs on the machine.

Power at 900 MHz, tt (band 13 at 0.625 V, scratch pushing deck with the benches' loads, mean of the runs at 1.18 and 1.22 V):

| Block | Power (mW) | Budget (mW) |
|---|---|---|
| ring | 2.14 | |
| v2i with replica | 0.12 | |
| ring, replica and V-to-I together | 2.26 | 5 |
| outbuf pair (CLKOUT 100 fF, divider clock 28 fF) | 1.31 | 3 |
| bias | 0.26 | 0.5 |
| chain total | 3.83 | |

## Even bands

Each band leg is now the unit leg placed 1, 2, 4 or 8 times, in the ring and in the replica, and each unit leg has its own cascode gate driver. Before, the x1, x2, x4 and x8 legs were single devices of 3, 5, 10 and 20 fingers, so the wider legs gave slightly more than their share, and the step was largest where the code carries. The table gives the tuning bench before the change (commit 9379829, the bench's new figures on the old circuit) and after it (commit 2a6294a). Both ran as `signoff sim signoff/habsp.toml tuning --corner tt,ss,ff -j 2`. A band pair is named by its lower band, so 7 stands for bands 7 and 8.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| fmin_mhz | 408.3 | 409.3 | 460.8 | 462.3 | 404.5 | 404.8 |
| fmax_mhz | 976.0 | 951.3 | 1006.9 | 969.1 | 996.7 | 985.6 |
| overlap_pct | 54.7 | 60.1 | 25.0 | 45.0 | 62.4 | 62.6 |
| overlap_min_pair | 1 | 0 | 7 | 0 | 1 | 14 |
| band_step_min_pct | 29.1 | 36.6 | 44.1 | 48.7 | 24.0 | 33.7 |
| band_step_max_pct | 45.4 | 39.5 | 75.7 | 54.5 | 38.0 | 36.4 |
| band_step_max_pair | 1 | 0 | 7 | 0 | 1 | 14 |
| divide_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| tail_margin_band15_mv | 22.0 | 25.2 | -63.8 | -62.7 | 66.6 | 67.5 |
| tail_point_900_band | 14 | 14 | 12 | 13 | 13 | 13 |
| tail_point_900_vctrl_v | 0.496 | 0.628 | 0.539 | 0.624 | 0.608 | 0.620 |
| tail_margin_900_mv | 23.2 | 26.3 | -55.2 | -60.0 | 72.9 | 71.9 |
| bench_cpu_s | 428.4 | 661.0 | 355.6 | 535.6 | 481.7 | 761.9 |

Every step now lies within 3 points of the others at each corner (36.6 to 39.5 % at tt, 48.7 to 54.5 % at ss, 33.7 to 36.4 % at ff), and the steps shrink smoothly towards the top bands. Before, at tt, the steps into an even band (1 to 2, 3 to 4) read 37 to 45 % against 29 to 40 % for the others, and at ss the step from 7 to 8 read 75.7 %. The figures before agree with run ci15 to the digits that the README gives.

fmax fell by 25 to 38 MHz, because the old x2 to x8 legs, and at ss the x8 leg's gate line (see Design failures), gave more current than their share. On that commit the lowest margin on range_high was 51 MHz at tt.

The unit legs and drivers cost CPU time. The ring went from 78 to 166 transistors and v2i from 33 to 66. The bench's own CPU figures above rose by half, but the machine carried a load of about 2 during the runs before and about 5 during those after, and the number of time points was the same within 1 %. A scratch copy of the tuning deck at ss with bands 12 to 15 alone, run in turn on the old and new cells, took 51.8 and 54.4 CPU s on the old cells and 63.3 and 69.3 s on the new, so the circuit itself adds about a quarter. Every bench that simulates the ring will slow by about as much.

The supply bench at ss on commit a30c403 (`signoff sim signoff/habsp.toml supply --corner ss -j 1`, whose circuit is that of 2a6294a) reads 23.38 ps of supply jitter against 22.25 ps in run ci15. The 900 MHz point moved from band 12 at 0.55 V to band 13 at 0.592 V, and its pushing rose from 162.7 to 220.6 MHz/V, of which the ring with v2i gives 180.7 (122.3 before) and bias 39.6.

| Figure (supply bench, ss) | ci15 | a30c403 |
|---|---|---|
| pushing_600_mhz_per_v | 94.7 | 95.8 |
| pushing_ring_v2i_600_mhz_per_v | 69.7 | 70.9 |
| pushing_900_mhz_per_v | 162.7 | 220.6 |
| pushing_ring_v2i_900_mhz_per_v | 122.3 | 180.7 |
| pushing_bias_900_mhz_per_v | 41.7 | 39.6 |
| dj_600_ps | 13.33 | 13.48 |
| dj_900_ps | 22.25 | 23.38 |
| dj_pp_ps | 22.25 | 23.38 |
| cpu_s | | 682.8 |

We traced the rise to the replica. A scratch copy of the supply deck at ss ran the core pushing alone (ring and v2i, 40 mV) in band 12 at 0.55 V on mixed cells:

| Cells (scratch pushing deck, ss, band 12, 0.55 V) | Frequency (MHz) | Pushing (MHz/V) |
|---|---|---|
| ring and v2i of 9379829 | 899.3 | 122 |
| ring of 2a6294a, v2i of 9379829 | 883.0 | 116 |
| ring with unit legs and the old gate drivers, v2i of 2a6294a | 869.4 | 161 |
| ring and v2i of 2a6294a | 865.7 | 160 |
| the same with the replica switches at 0.4 or 0.3 um | 865.7 | 161 |
| the same with the replica at 1/4 of the ring | 878.1 | 123 |

The ring's unit legs do not raise the pushing, and the replica's eighth-scale unit (a 3 um main under a 0.75 um cascode) does. At 1/8 the unit's cascode is a single 0.75 um finger, where the old x8 replica leg had the ring unit's own geometry, and it tracks the ring's cascodes poorly. The replica is now a quarter of the ring (unit leg 6 um under 1.5 um, switch 1.2 um), commit 059950b, which doubles its current (about 0.1 mW more at 900 MHz, estimated, not simulated).

The quarter-scale replica moved the band table again. The table gives the tuning bench (`signoff sim signoff/habsp.toml tuning --corner C -j 1`) and the supply bench at ss (`signoff sim signoff/habsp.toml supply --corner ss -j 1`) on commit 059950b.

| Figure (059950b) | tt | ss | ff |
|---|---|---|---|
| fmin_mhz | 415.4 | 469.0 | 406.5 |
| fmax_mhz | 948.9 | 984.5 | 960.7 |
| overlap_pct (pair) | 62.9 (0) | 44.7 (0) | 70.5 (0) |
| band_step_min_pct | 29.1 | 45.3 | 22.7 |
| band_step_max_pct (pair) | 37.2 (0) | 54.2 (0) | 29.6 (0) |
| divide_errors | 0 | 0 | 0 |
| tail_margin_band15_mv | 29.0 | -56.7 | 68.6 |
| 900 MHz point (band, VCTRL) | 15, 0.521 V | 13, 0.512 V | 15, 0.529 V |
| tail_margin_900_mv | 29.8 | -54.6 | 73.4 |
| bench_cpu_s | 761.3 | 481.4 | 759.8 |
| pushing_ring_v2i_900_mhz_per_v | | 129.8 | |
| pushing_bias_900_mhz_per_v | | 41.4 | |
| pushing_900_mhz_per_v | | 169.8 | |
| pushing_600_mhz_per_v | | 91.2 | |
| dj_600_ps | | 12.48 | |
| dj_900_ps | | 17.33 | |
| dj_pp_ps | | 17.33 | |
| supply cpu_s | | 688.5 | |

At ss the steps fall smoothly from 54.2 % (bands 0 and 1) to 45.3 % (bands 14 and 15), and at tt from 37.2 to 29.1 %. The supply bench found the 900 MHz point in band 13 at 0.523 V, and its jitter fell from 22.25 ps in run ci15 to 17.33 ps, although the total static pushing there (169.8 MHz/V) is close to the old 162.7. We did not look into where the jitter went, and the supply bench was not run at tt or ff.

The unit legs first went in as repeated instances (one instance per unit leg and per unit gate driver), which put 166 transistors in the ring and 66 in v2i and made every bench that simulates the ring about a quarter slower. Since commit 1ed7599 each xk leg is one device pair whose fingers are exactly the unit's (for example x4 is a 96 um main in 12 fingers under a 24 um cascode in 4 fingers), the replica legs are drawn the same way, and each band line has one gate driver of k unit fingers. The ring is back to 78 transistors and v2i to 33. The table gives the tuning bench (`signoff sim signoff/habsp.toml tuning --corner C -j 1`, three corners side by side) and the supply bench at ss (`signoff sim signoff/habsp.toml supply --corner ss -j 1`, at the same time) on commit 1ed7599, against the runs on 059950b above.

| Figure | tt 059950b | tt 1ed7599 | ss 059950b | ss 1ed7599 | ff 059950b | ff 1ed7599 |
|---|---|---|---|---|---|---|
| fmin_mhz | 415.4 | 411.9 | 469.0 | 467.0 | 406.5 | 402.6 |
| fmax_mhz | 948.9 | 948.8 | 984.5 | 982.2 | 960.7 | 961.2 |
| overlap_pct (pair) | 62.9 (0) | 62.5 (0) | 44.7 (0) | 45.0 (0) | 70.5 (0) | 70.1 (0) |
| band_step_min_pct | 29.1 | 29.4 | 45.3 | 45.5 | 22.7 | 22.9 |
| band_step_max_pct (pair) | 37.2 (0) | 37.6 (0) | 54.2 (0) | 54.6 (0) | 29.6 (0) | 30.1 (0) |
| divide_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| tail_margin_band15_mv | 29.0 | 29.0 | -56.7 | -56.7 | 68.6 | 68.6 |
| 900 MHz point (band, VCTRL) | 15, 0.521 V | 15, 0.520 V | 13, 0.512 V | 13, 0.530 V | 15, 0.529 V | 15, 0.525 V |
| tail_margin_900_mv | 29.8 | 29.8 | -54.6 | -54.6 | 73.4 | 73.5 |
| bench_cpu_s | 761.3 | 440.2 | 481.4 | 367.6 | 759.8 | 493.3 |
| pushing_ring_v2i_900_mhz_per_v | | | 129.8 | 125.4 | | |
| pushing_bias_900_mhz_per_v | | | 41.4 | 41.6 | | |
| pushing_900_mhz_per_v | | | 169.8 | 165.4 | | |
| pushing_600_mhz_per_v | | | 91.2 | 90.7 | | |
| dj_600_ps | | | 12.48 | 12.17 | | |
| dj_900_ps | | | 17.33 | 16.41 | | |
| dj_pp_ps | | | 17.33 | 16.41 | | |
| supply cpu_s | | | 688.5 | 487.7 | | |

Every row is still met. The steps, overlaps and tail margins moved by less than the bench's error pair by pair (about 1 point, see the CI notes on the tuning bench). fmin did not. It fell by 2.0 to 3.9 MHz, where the bench reads fmin within about 0.5 MHz of its settled reference, and fmax at ss fell by 2.3 MHz. The shift is largest in band 0 and shrinks towards band 15, so it comes from the legs that are switched off. A scratch copy of the tuning deck at tt with band 0 alone read 411.889 MHz with the new ring and either v2i, and 415.359 MHz with the old cells, so the ring causes it and the replica does not. We expect it is the kit's junction areas. With as and ad left unset, the model shares the inner source and drain regions of a multi-finger device, so the fingered cascodes put less drain area on the tail node than separate units. This was not checked further. The bench CPU figures above are not comparable one to one because the machine's load differed.

The band table changed, so the committed model parameter files (model/params) no longer match the circuit and must be made again. The loop and model benches were not run on this change.

## The supply bench

benches/supply.sp puts bias, v2i, ring and both buffers on the oscillator supply, a DC source with a 20 MHz sine in series (`ripple_mv`, 10 mV peak-to-peak by default). Each group of blocks then hangs below that supply on a series source of its own, which sits at 0 V except in the pushing runs. The groups are bias, the ring with v2i, and the two buffers. The ring and v2i stay together because VBP must sit on the ring's own VDD (a ring against a clean VBP pushes about 1.7 GHz/V). The band bits and enables come through kit buffers on the clean supply, VCTRL comes through 20 kOhm into 0.5 pF as in the tuning bench, CLKOUT drives 100 fF, and the divider hangs on the second buffer with its own clean supply.

For each target (600 and 900 MHz) the deck searches the band at VCTRL = 0.55 V by bisection, takes the nearer of the last band and the one above, and then moves VCTRL by secant steps until the frequency is within 0.3 %. Every run starts from the operating point with the ripple off, and a 60 fC pulse on P starts the ring.

Pushing is the frequency change for 40 mV, with one group's supply 20 mV below and then 20 mV above nominal while the other groups stay at nominal. The total (`pushing_600_mhz_per_v`, `pushing_900_mhz_per_v`) moves all three groups together. The frequency is taken over 12 CLKOUT periods from 8 ns. The ring is still drifting there after its start, but the drift is the same in both runs and drops out of the difference.

The jitter is measured from two runs at the same band and VCTRL, both with the divider running and at least 100 steps a VCO period. The first has the ripple off and the second has it on. We take the CLKOUT rising edges over two ripple periods from 15 ns in the first run, and the same edges in the second run, counted from half a period before the first one so that an edge moved across 15 ns by the ripple cannot break the pairing. The ripple-off edge times are subtracted from the ripple-on ones edge by edge, which removes the ring's start-up drift, and the straight line through the first and last difference is taken out. dj is the peak-to-peak of what remains. The first and last edges lie two ripple periods apart, so that line carries no part of the modulation. A least-squares line would, and on one period of a 1 ps sine it read 1.50 ps of the 2 ps peak-to-peak, while the endpoint line reads 1.98 ps on two periods sampled 15 times each. The bench also prints each run's own error against its endpoint line (`tie_on_run_*`, `tie_off_run_*`). `tie_on_run` is what the bench read before the subtraction, and `tie_off_run` is the drift that the subtraction removes.

With `--at ripple_mv=0` both runs are the same circuit and dj should be zero. It reads 0 at ss and ff and 0.10 ps at tt at 900 MHz, where the second run of the deck does not repeat every time step of the first. That is the bench's numerical floor. With the 100-step runs it read 0.10 ps at tt again (`signoff sim signoff/habsp.toml supply --corner tt --at ripple_mv=0`, 503 CPU s).

The deck prints its CPU seconds (`cpu_s`) and wall seconds (`wall_s`). ngspice's `rusage` on this build counts wall time as analysis time: a scratch run that shared one core with a busy loop read 6.87 s of analysis time against 3.44 s of CPU time from the kernel. The deck therefore takes its CPU time from the kernel's count for its own process (/proc, user and system time) and its wall time from /proc/uptime. A corner takes 660 to 724 CPU seconds (654 to 734 with the ripple-off runs), against 585 to 634 wall seconds for the old bench. The rise comes from the second jitter run and the six extra pushing runs of each target. Since run sv1 (below) a corner takes about 450 to 500 CPU s alone.

The deck carries .nodeset hints for the bias core and the cascode gates. Without them one operating point after a transient failed outright at tt (band 6 at 0.55 V), after gmin and source stepping.

| Figure | tt | ss | ff |
|---|---|---|---|
| pushing_bias_600_mhz_per_v | 15.1 | 27.7 | 10.0 |
| pushing_ring_v2i_600_mhz_per_v | 47.8 | 69.7 | 48.9 |
| pushing_buffers_600_mhz_per_v | -3.7 | -2.8 | -5.3 |
| pushing_600_mhz_per_v (all together) | 59.1 | 94.7 | 53.5 |
| pushing_bias_900_mhz_per_v | 23.3 | 41.7 | 15.0 |
| pushing_ring_v2i_900_mhz_per_v | 60.4 | 122.3 | 61.5 |
| pushing_buffers_900_mhz_per_v | -2.6 | -1.1 | -4.6 |
| pushing_900_mhz_per_v (all together) | 81.2 | 162.7 | 72.4 |
| tie_on_run_600_ps | 14.97 | 15.57 | 18.57 |
| tie_on_run_900_ps | 15.42 | 28.85 | 16.41 |
| tie_off_run_600_ps | 7.71 | 5.22 | 14.87 |
| tie_off_run_900_ps | 4.89 | 16.11 | 9.80 |
| dj_pp_ps | 13.41 | 22.19 | 12.69 |
| cpu_s | 695.7 | 660.0 | 723.8 |
| wall_s | 717.1 | 683.3 | 728.6 |

All figures come from `signoff sim signoff/habsp.toml supply --corner C` on commit 0e06bc8. The three groups add up to the total within 0.4 MHz/V at every point. The buffers' static pushing is small and negative, and it only covers their load on the ring. The change of their delay with their own supply adds to the jitter without moving the ring's frequency, and this bench does not split the jitter by group.

The subtraction was checked against a settled window. A scratch copy of the bench's deck at tt and ss (same search, only the total pushing, commit 0e06bc8) moved both jitter runs to 215 to 315 ns, where the ripple-off run alone reads 1.1 to 1.6 ps. The subtracted figures there agree with the bench's to within 0.07 ps:

| dj (ps) | bench, 15 to 115 ns | scratch, 215 to 315 ns | ripple-on run alone, 215 to 315 ns |
|---|---|---|---|
| tt, 600 MHz | 11.75 | 11.78 | 12.15 |
| tt, 900 MHz | 13.41 | 13.38 | 13.86 |
| ss, 600 MHz | 13.33 | 13.26 | 13.58 |
| ss, 900 MHz | 22.19 | 22.15 | 22.48 |

## The tuning bench

benches/tuning.sp runs 32 transients, one for each band at VCTRL = 0.3 V and 0.8 V. VCTRL comes through 20 kOhm into 0.5 pF, as the filter presents it. Every point starts from the settled operating point with VCO_EN high, where the ring sits balanced, and a 60 fC current pulse on P starts it. The frequency is taken from four CLKOUT periods after 8 ns, with a time step of at least 50 points a cycle. The divider hangs on the second output buffer, and divide_errors counts DIV periods that are not 2M CK periods at M = 6 to 9, with band 0 at VCTRL = 0 V and band 15 at VCTRL = VDD. The intermediate `meas` results (lo_first, lo_last, hi_first, hi_last) also appear in the log, and no row judges them. The deck runs on KLU in place of ngspice's sparse solver, which takes about 6 % off it at tt, mostly in the operating points (CI time notes, Fourth round).

For every pair of adjacent bands the bench logs the step between the band centres and the overlap, each as a share of the lower band's width. Besides the smallest overlap and step it prints the largest step (`band_step_max_pct`), and the pairs of the largest step and the smallest overlap (`band_step_max_pair`, `overlap_min_pair`), each named by its lower band.

After the band runs the bench takes two operating points and prints the smallest VDS - VDSAT over the tail mains of the three stages that carry current (fine mains and band unit mains). The first is band 15 at VCTRL = 0.8 V (`tail_margin_band15_mv`). The second is the 900 MHz point (`tail_margin_900_mv`), taken in the band whose centre lies nearest 900 MHz, at the VCTRL that a straight line through that band's two edges gives (`tail_point_900_band`, `tail_point_900_vctrl_v`). These are balanced operating points, not the running ring. In the scratch headroom deck below, the mean over a cycle sat 5 to 13 mV above the operating point for the mains. The margin is printed at every corner, and the headroom check reads it at ss.

## Design failures

**The band step was uneven where the code carries.** At ss the smallest overlap was 25.0 %, between bands 7 and 8, where the other pairs had 37 to 54 % (tuning bench, commit 9379829). The binary legs were single devices of 3, 5, 10 and 20 fingers (8 um fingers in x1, 9.6 um in the others), the switches had 1, 2, 3 and 5 fingers, and the replica's switches were 0.6, 1, 1.6 and 3 um, so the larger legs gave more than their share. Each bit's cascode gate line also had a single 0.5 um driver whatever its load. The ring's swing reaches that line through the cascodes' Cgd and rectifies to a level above vcasc, so with 24 cascode gates on one driver g3 sat at 0.569 V against 0.549 V on g0 (ss, bands 6 to 9 at 0.8 V). At ss the band mains sit below saturation, and those 20 mV raised the x8 leg's current. Every band leg is now one unit leg repeated, in the ring and in the replica, and every unit leg has a gate driver of its own. With the unit legs and the old drivers the step from 7 to 8 at ss fell from 75.7 to 60.3 % (overlap 39.0 %), and with the drivers as well to 50.3 % (overlap 48.9 %). Runs: tuning bench at ss on 9379829 and 2a6294a, the same bench on 2a6294a's legs with the old drivers, and a scratch copy of the tuning deck that logs the gate lines' averages.

**The first ring latched.** Both outputs of every stage sat still. Each stage was wired non-inverting from P to P, so the loop of three stages had no net inversion. Swapping the pair's drains made each stage invert. Run: scratch ring deck with ideal tail currents, tt.

**A constant-swing replica stopped the ring.** To make f proportional to I, VBP was driven by a loop that held the replica's swing at 0.5 V. The crossing point of the outputs rose to about 1.1 V, the loads sat in deep triode, the stage gain fell below 2, and the ring did not oscillate at any current. We went back to the plain symmetric replica and moved the correction into the V-to-I. Run: scratch ring deck with an ideal replica amplifier, tt.

**Frequencies read 30 % low.** The first tables were taken 12 to 15 ns after VCO_EN, before the biases had settled. VBP floated to VDD while EN was low and the replica needed about 10 ns to pull it down. The XIN mirror gate settled slowly at 2 uA, and switching IREF pushed the bias PMOS into triode and kicked the shared gate vp. The input branch and the replica now stay biased while EN is low, IREF is no longer switched, and the bench starts every point from the settled operating point. Run: scratch period-versus-time deck, tt, band 15 at 0.3 V, which showed the frequency still moving from 900 to 1540 MHz over 60 ns.

**The tuning range collapsed at ss.** Band 0 tuned only 31 MHz and band 15 only 10 MHz, and adjacent bands did not overlap. The NMOS pass gate that joined IREF to the fine diode had its source at VBN (0.52 V), so the body effect left it little overdrive at 125 C and it saturated. The bias PMOS then went into triode, and the base current fell as VCTRL rose, which cancelled most of the tuning current. IREF now joins VBN through a 260 Ohm rppd, and VBN's pull-down sinks it while EN is low. Run: scratch band table at ss, the same points as the tuning bench.

**The frequency drifted after start-up.** In band 15 the frequency fell 2 % over 15 ns after the ring started. The tail node steps up by 70 mV when the oscillation starts, this coupled through the band legs' drain capacitance into their gates, and a 33 uA bias diode recharged that with a time constant of 6 to 8 ns. The VBB diode then got two units (66 uA) and the ring's VBB pass gate got wider. The cascodes now keep the tail step off the band mains altogether. Run: scratch probe deck, tt, band 15 at 0.8 V.

**The stop state drew 0.3 mA too much.** The start-up transistor on stage 1 (1 um wide, minimum length) worked against that output's diode load while EN was low. It is now 0.3 um by 1 um and draws about 20 uA. Run: scratch recovery deck, tt.

**Cascodes alone did not lower the pushing.** With the ring's tails cascoded from a fixed vcasc and bias and v2i unchanged, the chain still pushed 466 MHz/V at tt (band 8, 0.5 V). The bias currents and the uncascoded replica legs still followed VDD, so VBB, IREF_V and VBP moved. With bias on a clean supply the ring's own current still rose 41 %/V, because the fine main ran in triode under a vcasc of 0.56 V. Cascoding bias, the V-to-I mirror and every replica leg, and raising vcasc, took the pushing with a clean bias to 40 to 60 MHz/V. Run: scratch pushing deck (supply stepped by 40 mV), tt.

**vcasc from a PMOS on VBP moved with VDD.** The first generator was a PMOS with its gate on VBP feeding a diode. Its VSD followed VDD, and vcasc moved 37 mV/V, which put 0.094 V/V on the band mains' drains. A later version cascoded that PMOS from VBP, and in one sizing the cascode starved the mirror (30 mV across the mirror device), so the current followed VBP alone. A cascoded sink with a start-up, a long PMOS mirror and two stacked diodes now hold vcasc within 10 mV/V at every corner. Run: scratch pushing deck with node probes, tt.

**vcasc had the wrong corner trend.** A Sooch-style generator (diode over a triode device) gave 0.58 V at tt, 0.75 V at ss and 0.49 V at ff, and a PMOS source follower on VBB gave 0.83 V at tt and 0.91 V at ss. At ss the tail has the least room, so the cascodes fell into triode and the pushing reached 350 to 380 MHz/V there. Two stacked NMOS diodes of 4 um by 0.5 um stay between 0.53 and 0.58 V over the corners (0.578 V at tt in band 13, 0.551 V at ss in band 15). Run: scratch pushing deck, tt, ss and ff, bands 3 and 10 at 0.55 V.

**A longer cascode made it worse.** With 0.5 um cascodes (twice as wide) the ring current stopped following VDD, but the pushing rose to 500 to 1000 MHz/V. The extra VGS left the cascodes in triode around the output crossings, and the tail's waveform then changed with VDD. We kept 0.26 um. Run: scratch pushing deck, ss band 10 and tt band 10 at 0.55 V.

**The operating point failed in the supply bench.** At tt, band 6 at 0.55 V, Newton, gmin stepping, source stepping and the transient operating point all failed after the previous transient. Two loops had a second state with no current: the bias cascode gates, whose generators were cascoded from each other, and the vcasc generators, whose PMOS mirror was cascoded from VBP while VBP needs the replica and the replica needs vcasc. Both generators are now uncascoded where the loop closed, and the supply deck gives .nodeset hints. Gmin stepping still fails at some band codes in a fresh operating point and source stepping recovers, so the hints stay. Run: supply bench, tt, and scratch operating-point decks at nine band codes.

**Static pushing under 100 MHz/V still gave 89 ps of supply jitter.** The first supply-bench run at ss read 97 ps at 600 MHz with 99 MHz/V of static pushing, where the formula gives 13 ps. The ripple reached vcasc through the cascodes' Cgd and VBN through IREF and the mirror, and VBP lagged VDD by 2.3 mVpp. With 7.3 pF on each of vcasc, VBN and VBB and 2.4 pF from VBP to VDD, a scratch ripple deck at ss and 600 MHz went from 89 ps to 18 ps. With the final values the supply bench reads 15 ps there, against 97 ps before. Run: supply bench, ss, and scratch ripple decks (50 edges) at ss and ff.

**The V-to-I cascode starved the mirror in the low bands.** The first cascode on the mirror output (10 um, gate on VBP) needed most of the headroom when VBP sat high, as it does in the low bands. The mirror device then went into triode, and band 0 tuned at 52 MHz/V at ss and 87 MHz/V at ff. At 40 um the cascode needs about 0.3 V. Run: scratch copy of the tuning bench's frequency part, bands 0, 1, 8 and 15, tt, ss and ff.

**The per-band Kvco legs overcorrected.** After the cascodes went in, Kvco at tt rose from 128 MHz/V in band 0 to 171 MHz/V in band 15, and at ss band 0 tuned 43 MHz against a 42 MHz step to band 1, which left 4 % of overlap. The cascoded tail makes f nearly linear in I, so the per-band mirror legs were removed and the mirror ratio went from 10:10 to 14:10. Run: scratch copy of the tuning bench's frequency part, bands 0, 1, 8 and 15, tt, ss and ff.

**The ss overlap fell to 19.2 %.** With the 14:10 mirror and the final vcasc generator, the tuning bench at ss read 19.2 % of overlap against the specification's 20 %. The mirror is now 15:10, which widens every band by about 7 %. Run: tuning bench, ss.

**Random jitter at ss, 17.3 ps against 12 ps.** The estimate at ss (run ci3) put 14.0 ps on the V-to-I and bias, 10.0 ps on the ring and 1.7 ps on the pumps. A scratch .noise deck of bias and v2i at ss read 41 nV/rtHz on VBN at 1 MHz, and 6 nV/rtHz with the V-to-I's base current taken from an ideal source, so nearly all of it was the bias core's noise carried by IREF_V, a mirror of about eight core units. Three changes were made and each was run through the model bench at ss (`signoff sim signoff/habsp.toml model --corner ss`, and then the loop bench's own model bench at every corner):
1. The core runs four times its current (every core and cascode-gate device four times as wide, R1 a quarter), which takes 6 dB off the core's noise in every output, and IREF_V's gate takes vp through 100 kOhm of rhigh and 1.8 pF to VDD. A longer time constant (150 kOhm and 2.4 pF) took 3 dB more off at 1 MHz but left IREF_V at 93 % of its value 2.0 us after BIAS_EN, when the first search count starts; this one reaches 99.6 %. The estimate went to 12.62 ps (V-to-I and bias 7.5 ps).
2. The band-leg bias VBB, whose noise current was now the largest of the three lines, takes its PMOS gate from the same filtered node: 12.49 ps (V-to-I and bias 7.3 ps). What remains of the line noise is mostly VBP, from the replica, which sits inside the loop's path and cannot be filtered the same way.
3. The pump unit current went from 3.6 to 4.3 uA, which raises the loop's bandwidth at ss from 1.09-1.26 to 1.20-1.44 MHz and suppresses more of the oscillator's noise. A scratch copy of the parameter file with 1.25 times the pump current put the estimate at 10.84 ps, but a scratch pump deck at ss (M = 9) showed the DN current 5.0 % down at VCTRL = 0.30 V at 1.25 times, the edge of the control window's 5 %, so the step is 1.2 times, where the same deck reads 4.8 % at ss and under 4 % at tt and ff. The loop bench's model bench then read 11.3 ps at ss (ring 9.1, V-to-I and bias 6.5, pumps 1.5 ps), with the bandwidth at ff up to 1.84-2.11 MHz against the 2.4 MHz limit.
The bias now draws about 0.1 mW more.

**Random jitter at ss, 20.9 ps once the bias lines were read settled.** The model bench took each line's sensitivity from a 1 uA step read 10 ns later, but VBN and VBB reach the ring through poles of tens of nanoseconds (vcasc and the replica), so at M = 9 it read 0.25 of VBN's settled sensitivity and 0.15 of VBB's, and the estimate at ss was 10.38 ps (run ci18). With DC currents in the operating point (the model bench's notes) the same circuit read 20.94 ps, 20.18 ps of it from the V-to-I and bias (model bench at ss with line runs of 1 uA read in 20 ns windows, on the circuit of commit 028a7a8). A scratch .noise deck at ss in band 13 showed the cause: the 100 kOhm gate filter's own resistor gave 36 % of the noise on VBN and 40 % on VBB at 1 MHz, and the core behind it about 40 % more, because the filter's pole at 0.9 MHz sat inside the loop's band. Three changes were run through the model bench at ss (`signoff sim signoff/habsp.toml model --corner ss`), each on top of the one before:
1. The gate filter is 1 MOhm into 10 pF, shorted by a switch for about 1 us after EN so that both lines still settle before the first search count. The cascode gates of both outputs take 100 kOhm into 1.9 pF, and the VBB diode runs at twice its current. The 10 pF on vp kept the core from starting (4 us at tt), so the start-up now pulls vp and vpc down directly. The estimate fell to 12.89 ps at M = 6 (line runs of 1 uA), with 10.62 ps from the V-to-I and bias, where VBN and the replica's load flicker on VBP were now the largest parts.
2. The replica runs at half the ring in place of a quarter: 12.12 ps (V-to-I and bias 9.70 ps). Its first run stopped the bench, because with 1 uA VBP moved by 2.7 % between the two reading windows, and the line runs now use 3 uA and 30 ns windows.
3. The V-to-I's output mirror, fine diode and base current run at twice their current, with the diode at half a ring fine leg. The input branch keeps its size, because XIN's gate is part of Cp. 11.02 ps (ring 7.18, V-to-I and bias 8.29, pumps 1.10 ps), met.
The bias and v2i now draw about 0.3 mW more at tt (balanced operating point of the chain, scratch deck), and the filters add about 8,100 um2 of cap_cmim.

**The supply bench read the ring's start-up drift as jitter.** The old bench took the TIE of one ripple-on run over 15 to 115 ns. Every run starts from the balanced operating point, and after the ring starts its frequency keeps drifting for some hundred nanoseconds, as the start-up from VCO_EN does since the decoupling went in (see Open points; the node that sets this time has not been probed). The endpoint line takes out the mean period but not the curvature of the drift. With the ripple off the old window reads 4.9 to 16.1 ps (`tie_off_run`), and a window from 215 ns reads 1.1 to 1.6 ps. Waiting out the drift would cost several hundred nanoseconds at 200 steps a period in every jitter run, so the bench now runs the ripple off and on from the same start and subtracts the edges one by one. At ss and 900 MHz the figure went from 28.85 to 22.19 ps. Run: supply bench, tt, ss and ff, on commit 0e06bc8.

**The supply bench paid for steps that its figures did not need.** In run ci9 the bench took 782 to 817 CPU s a corner, the most of any block bench: two jitter runs of 118 ns at 200 steps a VCO period and eight pushing runs at a fixed 10 ps step for each of the two targets. Run sv1: the decks that ci9 wrote at tt and ss, run in plain ngspice with the pushing runs at the search's 16 ps and the jitter runs at 100 steps a period. dj_pp_ps read 13.49 ps against 13.41 ps at tt and 22.25 against 22.19 ps at ss (dj_600_ps 11.98 against 11.75 and 13.34 against 13.33 ps), every pushing figure moved by at most 0.5 MHz/V (for example 22.80 against 23.28 MHz/V for bias at 900 MHz and tt, 122.03 against 122.28 for ring and V-to-I at ss), and a corner took 454 to 475 CPU s. The bench now runs so.

**The tuning bench reads fmax about 1 MHz high.** Every frequency run starts from the balanced operating point and a kick on P. When the ring starts, the mean of the tail node in stage 1 rises by 86 mV (band 15 at 0.8 V, tt), and some of that step still reaches VBB, which is 1.16 mV above its operating point 2 to 4 ns after the kick. VBB then relaxes with a time constant of about 3 ns. The band mains sit close to weak inversion, so the ring's current follows VBB closely, and the period is still growing between 8 ns and the fifth edge of the window. In a 160-step run of band 15 at 0.8 V the period grows from 1.0212 ns at 7.8 ns to 1.0249 ns at 13.9 ns and settles at 1.0257 ns after 25 ns. We held VBB at its operating point with an ideal source in a scratch copy, and the period then settled by about 10 ns (1.0256 ns at 7.8 ns and 1.0259 ns from 11 ns on, 80 steps). Holding VBP instead changed nothing, so VBB alone carries the drift. The effect on the figures comes from the 160-step reference run in the CI notes (CI cost of the deck benches, tuning). Read in the bench's window, fmax is 976.52 MHz at 160 steps and 976.02 MHz at the bench's 80 steps, against 974.97 MHz after 30 ns, and fmin is 408.55 and 408.31 MHz against 408.10 MHz.

We tried to start each run from a settled state instead. A snapshot of every node of a settled run (band 15 at 0.8 V, taken at a CLKOUT edge near 38 ns), given to the same point as `.ic` without the kick, runs at 1.0263 ns from the first period to the last (80 steps). The same snapshot given to band 14 at 0.8 V drifts for longer than the kick start does (1.0569 to 1.0544 ns over 25 ns), and given to band 0 at 0.3 V it starts at 1.58 ns and is still at 2.24 ns after 37 ns. ngspice reads `.ic` only from the netlist, so every one of the 32 points would need a snapshot of its own, taken from a settled run of that same point, which is the wait we wanted to avoid. The error therefore stays. It reads fmax high, towards passing, by about 1 MHz against a margin of 75 MHz. Runs: scratch probe, hold and snapshot decks in plain ngspice, on the circuit that signoff wrote for the tuning bench at tt (commits da83e4f and 419f3d3, whose decks differ only in the divider runs).

## Open points

The bands do not cover the range at the crossings of supply and temperature with process. With typical and slow transistors at -40 C the highest band stays under 900 MHz, and with fast transistors at 125 C the lowest band stays over 600 MHz, adjacent bands overlap by only 9.5 to 13 % of a band, and the normal-gear bandwidth reaches 2.54 MHz at M = 7, so rows 1 and 6 fail there (`signoff/pending`).

The supply jitter row is met at every corner with the corrected bench (13.41, 22.19 and 12.69 ps at tt, ss and ff on commit 0e06bc8), but at ss only by 2.8 ps. There the 900 MHz point pushes 163 MHz/V against the plan's 100, of which the ring with v2i gives 122 and bias 42. At ss, 1.14 V and 125 C the tail has only 0.33 to 0.4 V under the pair, and a main device plus a cascode do not both fit in saturation there. Before the bias filter the old bench also read more than the limit at ff, where the static pushing is low (about 55 to 70 MHz/V) and the 20 MHz ripple reached the tail through a path that the decoupling above did not cover. A scratch ripple deck at ff, 600 MHz read 27.3 ps with the buffers on the rippled supply and 27.9 ps with them on the clean supply, so the output buffer is not that path. Those figures were read with the old window and include its drift. Attempts that did not close the gap are in Design failures. The local regulator for the ring, which the specification lists as later work, would remove the tail's dependence on VDD altogether.

The headroom check at ss, 1.14 V, 125 C fails. The tuning bench now prints it (see Even bands): on commit 059950b the tail mains sit 56.7 mV under saturation in band 15 at 0.8 V and 54.6 mV at the 900 MHz point (band 13, 0.512 V), at the balanced operating point. The table below comes from an older scratch deck on the circuit before the unit legs, in band 15 at VCTRL = 0.8 V. Every tail device sits below the model's saturation voltage (vdss). The band mains were sized at tt for gm/ID = 16.5, and the same current needs 69 um instead of 24 um to keep that gm/ID at ss.

| Device (stage 1) | VDS at the balanced operating point (V) | vdss (V) | Margin (V) | Margin, mean over the running cycle (V) | Margin, lowest in the cycle (V) |
|---|---|---|---|---|---|
| XMf, fine main | 0.135 | 0.189 | -0.055 | -0.042 | -0.047 |
| XMfc, fine cascode | 0.110 | 0.182 | -0.072 | +0.021 | -0.045 |
| XMband0, x1 main | 0.120 | 0.179 | -0.059 | -0.048 | -0.052 |
| XMsw0, x1 cascode | 0.124 | 0.184 | -0.060 | +0.034 | -0.033 |
| XMband1, x2 main | 0.117 | 0.181 | -0.064 | -0.053 | -0.057 |
| XMsw1, x2 cascode | 0.128 | 0.186 | -0.058 | +0.036 | -0.031 |
| XMband2, x4 main | 0.122 | 0.181 | -0.059 | -0.047 | -0.052 |
| XMsw2, x4 cascode | 0.123 | 0.187 | -0.064 | +0.030 | -0.038 |
| XMband3, x8 main | 0.125 | 0.181 | -0.056 | -0.042 | -0.048 |
| XMsw3, x8 cascode | 0.119 | 0.187 | -0.068 | +0.024 | -0.047 |

In that run the ring ran at 1020 MHz, the tail node averaged 0.346 V (0.277 V at its lowest) and vcasc sat at 0.551 V.

The bias core currents still rise about 8 %/V with VDD with every device cascoded, and about 1.8 %/V of that remains with an ideal PMOS mirror (scratch core deck). We did not find the rest.

The decoupling adds about 41 pF of cap_cmim (about 0.027 mm2), well over the plan's area, which counted only the loop filter's 26.5 pF.

The cascodes lowered the bias outputs, and the pump outputs were widened to give 3.63 uA at tt again. Their spread over corners is now 3.23 to 4.58 uA (3.56 to 4.17 uA before).

The decoupling slows the start-up from VCO_EN. At tt in band 13 at 0.625 V the period is within 3 % of its final value about 100 ns after VCO_EN and within 1 % by 124 ns, against 31 ns before (scratch start-up deck). Which node sets that time has not been probed. A bench that measures frequency shortly after VCO_EN must wait for it.

Phase noise has not been simulated. The tail now has wide, 1 um main devices at gm/ID of about 16, and their current noise reaches the ring directly.

With VCO_EN low and BIAS_EN high the chain now also keeps both vcasc generators biased. That current has not been measured.

## Divider in the tuning bench

**The operating point failed with the divider attached.** With the TSPC divider on the clock buffer, Newton, gmin and source stepping all failed at most points, and the frequencies came out empty or NaN. The divider's dynamic nodes have no DC path in many states. Its supply now comes from its own source, which stays at 0 V for the frequency runs and ramps up in the first nanosecond of the divider runs (`alter @vsupdiv[pwl]`), so the operating point never includes the TSPC nodes. Run: signoff sim of the tuning bench, tt.

**One DIV period in three read short at the low end.** At band 0 every M showed one period of the three that missed 2M. RSTB was released at 4 ns, under two CK periods after the divider's supply came up, so the four-stage retiming register had not filled and the first DIV edge came from the reset transient. The reset is now held for 12 ns, five CK periods at the bottom of the range, and the first DIV rising edge then comes 2M + 2 periods after the release. Run: scratch copy of the tuning deck, tt, band 0 at 0 V, M = 6.

**A comparison inside `let` gave an empty vector.** `let miss = (a > 0.5) + ...` printed nothing, because `>` in a `let` line is read as output redirection. The bench uses `if gap > 0.5` blocks instead. Run: scratch ngspice control deck.
