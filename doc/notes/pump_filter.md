# Pumps and split filter: design notes

## Design

Each pump (spice/pump.spice) has binary sink and source legs (x1, x2, x4, x8 of 3.6 uA) behind a shared cascode, with current steering between OUT and a dummy node DUM. DUM is held at OUT by two 5T followers in parallel (NMOS and PMOS input, so one of them has headroom anywhere in the window) and by a 0.6 pF reservoir plate.

The legs and cascodes of both pumps run all the time. EN only decides where the currents go. Each pump takes one PFD output a side and makes the complement it needs itself, so the source and sink steer alike and no offset hangs on the skew or load of a complement wire from the PFD. On each side the two switch gates are a cross-coupled pair of kit gates:

| switch | drives | gate | enabled | disabled |
|---|---|---|---|---|
| XPO | source current into OUT | upon = sg13g2_nor2_2 (ut, upoff) | on while UP | off |
| XPD | source current into DUM | upoff = sg13g2_nor2_2 (ub, upon) | on while not UP | on |
| XNO | sink current from OUT | dnon = sg13g2_nand2_1 (dnoff, db) | on while DN | off |
| XND | sink current from DUM | dnoff = sg13g2_nand2_2 (dnon, DN) | on while not DN | on |

ub is sg13g2_nand2_2 (EN, UP) and ut its sg13g2_inv_2, and db is sg13g2_nand2_2 (DN, EN). Because upoff can rise only while upon is low, and upon only while upoff is low, the dummy switch opens only after the OUT switch has closed and closes again before the OUT switch opens. The NAND pair on the sink side does the same for XNO and XND. So the make-before-break overlap falls on both edges of both pulses, and source and sink go through the same kind of sequence. At tt with nominal devices, for example, XPO turns on 185 ps after UP rises and XPD turns off 117 ps later, and when UP falls XPD turns on again 121 ps before XPO turns off. The DN side shows 138 ps, 86 ps and 124 ps for the same steps (half-supply crossings in the pfd_pump deck on the extracted block, commit c3ca55d).

A disabled pump holds ub and db high. The NOR pair then keeps upon high and upoff low, and the NAND pair keeps dnon low and dnoff high, so both currents go into DUM, where they cancel, and turning a pump on or off moves none of the bias nodes that the two pumps share (VBN, VBP, VCP). EN reaches the sink side through db alone. DN low always resets the NAND pair, so a pump disabled in the middle of a DN pulse keeps XNO on until that pulse ends. The aux enable changes only at a SHARE edge, when no pulse is running. The cascode gates are tied straight to VCN and VCP.

The gates are _2 cells because the drawn steering nets carry 6 to 15 fF of wire. With _1 cells the chain from UP to upoff took longer than the 340 ps PFD pulse at tt, so XPD never opened (see the design failures). Two choices trim the offset: UP enters ub on its slower input (B), and dnon is a _1 cell. They were picked from the runs in the table below on the extracted block.

| variant (from the all-_2 set) | tt | ss | ff |
|---|---|---|---|
| all _2, UP and DN on input A (ps) | -2.9 | -13.6 | +2.6 |
| db as nand2_1 | +23.1 | +21.9 | +24.9 |
| db as nand2_1, ut as inv_1 | -3.5 | -18.9 | +6.5 |
| DN on the slower input of db | -0.9 | -10.3 | +3.5 |
| dnon as nand2_1 | -1.4 | +10.1 | +6.2 |
| dnoff as nand2_1 | +7.8 | +27.0 | -0.4 |
| ub as nand2_1 | -29.6 | -86.6 | -15.2 |
| dnon as nand2_1, UP on the slower input of ub (chosen) | -1.8 | +7.8 | +6.1 |
| the same, with the PFD's DIV half resized (committed) | -2.3 | -1.6 | +7.3 |

Each figure is signed_phase_ps of pfd_pump with nominal devices (`signoff sim signoff/habsp.toml pfd_pump --corner C --samples 0 -j 1`, after `make gds` with that variant, uncommitted working states of the pumps branch). The chosen set is the committed one, and the last row is with the PFD of commit 6bb1023.

pump_filter (spice/pump_filter.spice) holds the shared bias, two pumps and the filter. IREF_M and IREF_X each drop about 0.25 V across their own rhigh resistor and then meet on one 7.2 uA diode node. That drop is also the NMOS cascode gate voltage. The main and aux pumps use the same mirror, so the split of current between the two inputs does not matter. The aux pump is enabled by EN and the retimed gear.

The filter (spice/split_filter.spice) contains the four cmim plates, the sharing, joining and precharge transmission gates, an always-on rhigh equaliser between the integral halves (0.5 um by 4 um, 13 kOhm at ss), the switch driver, and a copy of the V-to-I input on Cp_b. GEAR and PRE are retimed by two sg13g2_dfrbpq_1 on the rising edge of SHARE. PRE also resets both flops, so it acts without SHARE running.

Each Cp plate is drawn at 10.5 um square (about 0.165 pF). With the pump outputs, the buffer inputs, the switches, the V-to-I input (or its copy) and the drawn wiring every half comes to about 0.26 pF at tt in the extracted block.

The copy on Cp_b is the V-to-I input device (sg13_lv_nmos, 10 um by 0.26 um in two fingers) over its rppd source resistor (0.5 um by 41 um), so Cp_b carries the same gate load as Cp_a. Its drain sits on a copy of the V-to-I diode (sg13_lv_pmos, 10 um by 1 um), which puts it at the same voltage as the real drain and gives the gate-drain overlap the same Miller gain. The copy draws what the real input draws (about 10 uA mid-window) from VDD to VSS through its own diode and loads no other node. If the V-to-I input or its diode changes, the copy must change with it.

The PFD that drives the pumps has its own note (PFD: design notes).

| pump port | meaning |
|---|---|
| UP DN | steering inputs from the PFD |
| M0..M3, M0B..M3B | leg selects and their complements |
| EN | pump enable |
| VBN | NMOS mirror gate (the 7.2 uA diode node) |
| VCN | NMOS cascode gate (IREF_M) |
| VBP VCP | PMOS mirror and cascode gates |
| OUT | Cp_a (main) or Cp_b (aux) |
| VDD VSS | supplies |

| split_filter port | meaning |
|---|---|
| CPA CPB | proportional halves (CPA is VCTRL) |
| SHARE GEAR PRE | from the divider and the logic |
| VMID | precharge level |
| FAST | retimed gear, high in the fast gear (drives the aux enable) |
| VDD VSS | supplies |

pump_filter has 240 transistors: 2 x 32 in the pumps and 36 in bias, switches, the V-to-I copy and the bias decoupling, which are drawn by hand, and 140 in kit cells (the two flops take 64 and the seven steering gates of each pump 26). It also has four rhigh (three in the pump reference and the equaliser) and one rppd. Making the complements in the pumps added 18 transistors to the earlier 212, and the bias decoupling of the redraw (see Bias decoupling) added ten MOS gates.

### Sizing queries

The steering gates are kit cells, and no device of our own was resized. For the earlier single enable gates the gm/ID inverter table gave 15 to 50 ps a gate, for an inverter the size of the gates' NMOS with the steering switch gate and its estimated wire as the load:

| query | tt | ss | ff |
|---|---|---|---|
| `habsp_gmid delay --wn 0.74 --load 6f --corner C` (XPO, XPD), tpd / tplh / tphl (ps) | 32.9 / 30.9 / 34.8 | 47.2 / 44.1 / 50.4 | 23.3 / 21.9 / 24.8 |
| `habsp_gmid delay --wn 0.74 --load 4f --corner C` (XND), tpd / tplh / tphl (ps) | 28.1 / 26.3 / 29.8 | 40.3 / 37.6 / 43.0 | 19.9 / 18.6 / 21.2 |
| `habsp_gmid delay --wn 1.48 --load 4f --corner C` (XNO), tpd / tplh / tphl (ps) | 22.4 / 21.0 / 23.8 | 32.0 / 30.1 / 33.9 | 15.9 / 14.9 / 17.0 |

On the extracted block the _1 cells of the new steering took 60 to 120 ps a gate with the slow PFD edges and the drawn wire, far above the table, so the strengths were chosen in simulation instead (see Design). The OUT switches now close 90 to 260 ps after the PFD edge, which still leaves more than 1.5 ns between the sharing switches opening and the first pump pulse (see the SHARE timing below).

## Results

All runs are plain ngspice on the schematics with wire loads, at the project's tt, ss and ff corners, with the static PFD and the V-to-I copy on Cp_b. Wherever VCTRL is not held by a source it carries a copy of the V-to-I input with its source resistor and diode, as the top level does, and 5 fF of wire. REF, DIV and SHARE come through sg13g2_buf_2 from 200 Ohm sources. The runs are:

| run | what it does |
|---|---|
| filt | PFD and pump_filter, REF leading DIV by 1 ns, M = 9, SHARE with 900 MHz timing (high from the DIV falling edge to 2.22 ns before the next DIV rising edge). EN at 15 ns, PRE and the gear released at the SHARE edge at 21 ns. Four fast-gear cycles, the return to the normal gear at the SHARE edge at 101 ns, then three normal-gear cycles. The nodes start at 0.55 V. |
| filt without the return | filt with GEAR held high |
| normal | filt with GEAR held low, to 220 ns |
| gear | filt starting in the normal gear, the aux pump turned on at the SHARE edge at 61 ns and off at 141 ns, to 220 ns |
| kick | filt with the pumps off and an ideal 32.4 uA, 1 ns current pulse into VCTRL at 50 ns (fast gear) and 130 ns (normal gear) |
| en | VCTRL and Cp_b held by sources, UP and DN low, EN and GEAR through sg13g2_buf_2 from 200 Ohm, the aux pump turned on at 21 ns and off at 101 ns |
| op | operating point with VCTRL and Cp_b held, fast gear, UP or DN held on |
| leak | op at ss in the normal gear, so the aux pump is disabled, with UP, DN or neither held on |

The charge of each pump in filt, normal and gear is read with a 0 V source placed in series with the drains of XPO and XNO in a copy of the netlist, integrated from 0.5 ns before each REF edge to 3 ns after it. That is the charge the pump itself delivers, before its own buffer inputs and drains take their share.

### Pump currents (op)

| Figure | tt | ss | ff |
|---|---|---|---|
| Icp up and down at M = 9, VCTRL 0.55 V (uA) | 32.54, 32.62 | 32.52, 32.64 | 32.66, 32.64 |
| Icp up and down at M = 6, VCTRL 0.55 V (uA) | 21.83, 21.99 | 21.89, 22.09 | 21.94, 22.00 |
| UP/DN mismatch at 0.3, 0.55, 0.8 V, M = 9 (%) | +0.86, -0.23, -0.55 | +1.95, -0.37, -1.27 | +0.86, +0.08, -0.31 |
| UP/DN mismatch at 0.3, 0.55, 0.8 V, M = 6 (%) | +0.37, -0.72, -1.01 | +0.83, -0.90, -1.49 | +0.52, -0.27, -0.65 |
| main/aux mismatch, nominal devices, worst (%) | below 0.001 | below 0.001 | below 0.001 |

UP/DN mismatch stays inside the plan's 3 % over 0.3 to 0.8 V (worst 1.95 % at ss, 0.3 V, M = 9). The earlier idc runs, which held UP or DN in a transient and averaged over 700 to 800 ns, agree with the operating point within 0.01 point of mismatch at every point. We use the operating point now because a held UP or DN leaves one current unbalanced in DUM and the transient takes hundreds of ns to settle. With DN held in a transient at tt (M = 9, 0.55 V), the current averaged over 50 to 60 ns after EN is 1.0 % above its settled value, against 6 % with the earlier netlist. What is left comes from the held input, because the source current alone then drives DUM to 1.04 V. The PFD never holds a pulse that long. The main and aux pumps are identical with nominal devices, so the 1 % between them is a matter of mismatch, which was not run here.

### Enable edges (en)

Largest move of each shared bias node within 10 ns of the aux enable edge, and its move 50 ns after the edge:

| Figure | tt | ss | ff |
|---|---|---|---|
| vbn, on / off edge, peak (uV) | 10.5 / 11.5 | 18.5 / 19.7 | 6.0 / 7.1 |
| vbp, on / off edge, peak (uV) | 4.4 / 4.8 | 5.3 / 5.6 | 4.4 / 4.8 |
| vcp, on / off edge, peak (uV) | 261 / 309 | 251 / 302 | 265 / 331 |
| vbn, vbp, vcp 50 ns after either edge (uV) | 0.1 or less | 0.1 or less | 0.1 or less |

The vcp peak is a spike of under 0.25 ns from the gate edges coupling through the cascode gate capacitance, and it leaves nothing behind. With the earlier netlist, which took the cascode gates to the rails, the same run at tt moved vcp by 127 mV at the on edge, and 50 ns later vcp was still 7.6 mV (on) and 13.4 mV (off) away, vbn 1.0 and 1.4 mV and vbp 2.7 and 6.9 mV.

### Main pump charge per ns of lead (filt, normal, gear)

| Figure | tt | ss | ff |
|---|---|---|---|
| normal gear, settled (normal, cycle at 190 ns) (fC) | 31.11 | 31.93 | 30.98 |
| fast gear, settled (filt without the return, cycle at 130 ns) (fC) | 30.05 | 31.74 | 29.17 |
| aux on at 61 ns: gear against fast gear throughout, cycles at 110 and 130 ns (%) | -0.12, -0.05 | -0.18, -0.10 | -0.08, -0.02 |
| aux off at 141 ns: gear against normal gear throughout, cycles at 190 and 210 ns (%) | +0.17, +0.08 | +0.29, +0.18 | +0.11, +0.04 |
| return at 101 ns: filt against normal gear throughout, cycle at 150 ns (%) | +0.17 | +0.28 | +0.10 |

Fifty ns after the aux pump turns on or off, the main pump delivers what it delivers in a run that never left that gear, within 0.3 %. The first cycle after EN is 0.7 % (normal gear, ff) to 1.8 % (fast gear, ss) below the settled value, and the third is within 0.4 %. This happens in the normal run as well, with no gear change, and it hits the main and aux pumps alike, so the halves do not part.

The main pump charge differs between the two gears by 3.4 % at tt, 0.6 % at ss and 5.8 % at ff (normal against fast, settled). That is not a bias upset, because vbn, vbp and vcp return to their values after each edge. A fast-gear run at tt with the aux pump held off gives 30.27 fC, so about 0.7 % of the gap comes from the aux pump's own pulses on the shared bias. We put the rest down to the output swing, because Cp moves about twice as far during a pulse in the fast gear and the cascode drains (pcas, ncas) follow OUT and keep part of the charge. That part was not measured on its own. The loop sees this as a pump gain that is lower in the fast gear.

### Filter steps and the return (filt, kick)

| Figure | tt | ss | ff |
|---|---|---|---|
| Cp_a per half from kick, fast gear (pF) | 0.249 | 0.271 | 0.227 |
| joined halves from kick, normal gear (pF) | 0.484 | 0.528 | 0.442 |
| kick step, fast gear / normal gear (mV) | 130.2 / 67.0 | 119.6 / 61.4 | 142.5 / 73.4 |
| VCTRL step per ns, fast gear, Cp_a (mV) | 117.5 | 113.7 | 124.8 |
| Cp_b step per ns, fast gear, aux pump (mV) | 117.5 | 113.7 | 124.8 |
| VCTRL after sharing per ns, fast gear (mV) | 2.29 | 2.22 | 2.46 |
| VCTRL step per ns, normal gear, Cp_a alone (mV) | 66.7 | 72.0 | 67.0 |
| step per ns, normal gear, joined halves settled (mV) | 63.8 | 59.7 | 69.7 |
| VCTRL after sharing per ns, normal gear (mV) | 1.19 | 1.10 | 1.31 |
| Cp halves differ at the return (mV) | -0.0025 | -0.0025 | -0.0013 |
| Ci halves differ at the return (mV) | -0.0001 | -0.0001 | -0.0001 |
| VCTRL move at the return, against filt without the return (mV) | -0.044 | -0.056 | -0.053 |

The kick pulse is a measurement aid only. It gives 0.249 pF a half at tt, and the ss and ff values follow the cmim corners. The pump steps are read 0.2 ns before the REF edge and 1.2 ns after the pulses end, while Cp is isolated. They come out below 130 and 65 mV because the pump delivers 30.1 fC (fast) and 31.1 fC (normal) per ns of lead at tt rather than 32.4 fC. The normal-gear step on Cp_a alone is read while the joining switch still settles, so the mean of the joined halves 10 ns after the edge is the better figure. The return move is the difference between filt and the same run without the return, at 108.5 ns.

### Sharing switch against the DIV edge (review R9)

The delay from SHARE falling (after its kit buffer) to the half-supply crossing of the sharing switch gates, in filt at 900 MHz timing:

| Figure | tt | ss | ff |
|---|---|---|---|
| SHARE fall to NMOS gate (sh) falling (ps) | 101 | 142 | 72 |
| SHARE fall to PMOS gate (shb) rising (ps) | 53 | 74 | 38 |
| NMOS gate crossing to the DIV rising edge (ns) | 2.11 | 2.06 | 2.14 |

At ss the switches are open 2.06 ns before DIV rises and 1.06 ns before the REF edge that leads by 1 ns, so the first pump pulse lands on Cp alone.

### Leakage of the disabled aux pump (leak, ss, 125 C)

Current from the aux pump's switch drains into Cp_b, with the pump disabled and Cp_b held:

| Cp_b | UP held | DN held | neither |
|---|---|---|---|
| 0.3 V (nA) | 0.24 | 0.24 | 0.24 |
| 0.55 V (nA) | 0.17 | 0.17 | 0.17 |
| 0.8 V (nA) | 0.10 | 0.10 | 0.10 |

The figures are the same at M = 6 and 9 and do not depend on UP or DN, so they are junction leakage of the drains, which the enabled main pump carries as well. With the earlier netlist the disabled aux pump passed 6.7, 5.9 and 5.0 nA into Cp_b with UP held and -20.4, -27.4 and -32.6 nA with DN held, because its steering switches still followed the PFD onto a cascode that was only turned off.

### Static phase from PFD and pump mismatch (pfd_pump)

benches/pfd_pump.sp drives the PFD and the extracted pump_filter with REF and DIV aligned at 50 MHz, M = 9, the normal gear and SHARE with 900 MHz timing. The pumps' references and VMID come from the bias block, as in the top level, and a 0 V source in series with IREF_M and with IREF_X reads the unit current. VCTRL is held at 0.55 V through 100 Ohm, so the net charge of each cycle lands in the holding source.

The bench takes the net charge into VCTRL in the sampling window, from 0.5 ns before the REF edge to 0.5 ns before SHARE rises. The sharing switches are open for the whole window, so Cp is cut off from the integral halves, and the drain of Ci after the precharge, which lasts several cycles, stays outside. The first enabled cycle is left out (see the design failures). The figures in the table below come from the deck of commit 638837c, which averaged the windows of the second and third cycles and ran to 80 ns at a fixed 10 ps step; the deck now reads the second cycle's window alone and ends at 60 ns, with the step set by the truncation error (see Time step of the window benches). The phase is that charge over 9 times the unit current measured in the same run, the mean of IREF_M and IREF_X, because both feed one diode in pump_filter. The deck prints static_phase_ps (signed_phase_ps keeps the sign, negative for net sink charge), charge_fc, unit_current_ua, and its CPU and wall seconds as cpu_s and wall_s (ngspice's rusage, read by benches/run_time.py).

With the pumps' own complements (see Design) and the PFD's DIV half sized as its REF half (PFD: design notes), the runs are `signoff sim signoff/habsp.toml pfd_pump --corner C --samples 20 -j 2 --out build/signoff/pfd_pump2-C` on commit 6bb1023, and the same with `--samples 0 -j 1` for nominal devices, for C = tt, ss and ff, after `make gds`.

| Figure | tt | ss | ff |
|---|---|---|---|
| static_phase_ps over 20 samples, smallest to largest (ps) | 1.7 to 29.9 | 1.3 to 41.7 | 0.7 to 24.2 |
| signed_phase_ps over 20 samples (ps) | -29.9 to +16.6 | -41.7 to +27.6 | -20.0 to +24.2 |
| worst sample | 2 | 3 | 8 |
| signed_phase_ps with nominal devices (ps) | -2.3 | -1.6 | +7.3 |
| unit current over the samples (uA) | 3.52 to 3.88 | 4.46 to 4.81 | 3.09 to 3.50 |
| cpu_s a sample (s) | 13.9 to 23.9 | 14.8 to 24.0 | 16.2 to 26.6 |

The samples fall on both sides of zero at every corner. Before the PFD's DIV half was resized (commit c3ca55d, same commands) the nominal figures were -1.8, +7.8 and +6.1 ps and the samples 2.6 to 32.3, 2.2 to 41.8 and 2.0 to 22.9 ps. The same deck on commit b24b61d, with the PFD's UPB and DNB, read -43.8 ps with nominal devices at tt, and run ci15 gave 18.8 to 74.2 ps at tt, 4.4 to 50.6 ps at ss and 1.2 to 52.0 ps at ff over its samples.

The figures below come from the deck of commit 638837c (earlier pumps, the earlier deck described above):

| Figure | tt | ss | ff |
|---|---|---|---|
| static_phase_ps over 20 samples, smallest to largest (ps) | 20.6 to 60.2 | 0.3 to 39.2 | 12.1 to 41.5 |
| signed_phase_ps with nominal devices (ps) | -38.4 | -4.8 | -26.8 |
| unit current, nominal devices (uA) | 4.255 | 5.308 | 3.776 |

### Static phase of the drawn block (pump_filter bench)

benches/pump_filter.sp serves the row static_phase_error of the drawn block's own configuration. Bench sources give equal, aligned UP and DN pulses of the PFD's reset width at tt (340 ps at VDD/2), through sg13g2_buf_2. M, gear, SHARE, hold, bias, windows and printed figures are those of pfd_pump. The bias block is not a cell of that configuration, so the deck brings in its schematic with `.include $ROOT/spice/bias.spice`, which signoff expands into each run deck.

With the pumps' own complements, the nominal devices give signed_phase_ps of +3.8 ps at tt, +29.2 ps at ss and +14.1 ps at ff (`signoff sim signoff/pump_filter.toml pump_filter --corner C --samples 0 -j 1`, commit c3ca55d). Its 20-sample runs on that drawing were not repeated, and those on the redrawn block are under Redraw (design review W13). The table below is from the earlier pumps, with runs `signoff sim signoff/pump_filter.toml pump_filter --corner C --samples 20 -j 2 --out build/signoff/pump_filter-C`, and the same with `--samples 0`, for C = tt, ss and ff on commit 638837c, after `make gds`.

| Figure | tt | ss | ff |
|---|---|---|---|
| static_phase_ps over 20 samples, smallest to largest (ps) | 6.6 to 54.8 | 23.2 to 63.7 | 1.5 to 47.8 |
| worst sample | 20 | 20 | 20 |
| signed_phase_ps with nominal devices (ps) | -24.2 | -40.4 | -11.3 |
| unit current, nominal devices (uA) | 4.255 | 5.308 | 3.776 |
| cpu_s a sample (s) | 35.6 to 41.3 | 36.4 to 47.0 | 35.9 to 49.6 |
| 20 samples at -j 2, wall time | 6 min 39 s | 7 min 0 s | 7 min 16 s |

The UP and DN widths read 340 ps at every corner, since the pulses come from the bench. With bench pulses in place of the PFD the sign of the nominal offset is the same as in pfd_pump, but its size follows a different corner order, so the PFD's own edges carry part of the pfd_pump figure.

The same block gave 0.3 to 26.8 ps at tt with the earlier bench (`signoff run signoff/pump_filter.toml` on commit 6a0f937). The window of that earlier deck, with its ideal 4.3 uA sources and VMID from 0.55 V through 5 kOhm, reads -0.910 fC a cycle with nominal devices at tt (23.5 ps at 38.7 uA), against -0.928 fC (24.2 ps) with the bias block, so the bench change moves the nominal figure by less than 1 ps. The mismatch samples are not the same draws as before, because the bias block's devices now take their share of the fixed seeds, and its mirror mismatch now splits the current between IREF_M and IREF_X, which sets the NMOS cascode gate. The earlier deck with seed 20, read in the window, gave -1.571 fC (40.6 ps), already above the earlier bench's largest sample, against -2.101 fC (54.8 ps) in the bench. Whether the draws, the split or the earlier bench's whole cycles make the difference was not run down.

### Long runs against the window

Each bench's nominal figure was checked at tt against one long run: the circuit of the bench deck, with nominal devices, run to 1 us at the same 10 ps step in plain ngspice, with the windows of every cycle and the whole cycles after the drain integrated side by side. The decks are those of commit 6a23c98, which differ from the final ones only in their measure lines.

| Run at tt, nominal devices | pfd_pump, fC a cycle | pfd_pump, ps | pump_filter, fC a cycle | pump_filter, ps |
|---|---|---|---|---|
| the bench, windows of cycles 2 and 3 (80 ns) | -1.469 | 38.35 | -0.928 | 24.25 |
| 1 us run, windows of cycles 30 to 49 | -1.458 | 38.06 | -0.919 | 24.00 |
| 1 us run, whole cycles after the drain (30 to 48 for pfd_pump, 30 to 49 for pump_filter) | -1.468 | 38.33 | -0.929 | 24.26 |
| bench with the stimulus off (REF and DIV, or UP and DN, held low), windows of cycles 2 and 3 | +0.0035 | 0.09 | +0.0034 | 0.09 |

The unit current read 4.2548 uA in every run. The windows creep by about 0.01 fC (0.2 to 0.3 ps) from cycle 3 to cycle 30 with a time constant of about two cycles, and the whole cycles include the sharing edges, which the windows leave out, so the three figures agree within 0.3 ps. The whole cycles of pump_filter are those of the old bench, 615 to 1015 ns with the edges half way between pulse and SHARE. On the same pfd_pump deck at tt the windows of cycles 2 and 3 read 37.96 ps with 5 ps steps, 38.35 ps with 10 ps and 39.64 ps with 20 ps, so the benches keep 10 ps.

### Time step of the window benches

**A fixed step paid for the quiet part of every cycle, and its error was not even small.** With `tran 10p 80n 0 10p` every one of the 8000 points cost the same, although the pumps act for under a nanosecond of each 20 ns cycle, and a sample took 46 to 49 CPU s alone and 70 to 90 s with the machine full. The fixed step was not the accurate choice either: in the loop's offset decks (fixed 20 ps) samples 1 and 13 at tt read -0.5039 and -0.6734 fC a cycle, where a fixed 5 ps step gives -0.5542 and -0.5750 fC, so the error moved by 0.1 fC (2.6 ps) from sample to sample. Fix: the decks let ngspice's truncation-error control set the step, held tight with trtol 0.03 (ngspice's default is 7) and capped at 200 ps, so the step is short through the pulses and the SHARE edges and long between them. Runs in plain ngspice on the decks that `signoff sim` wrote (schematic bias and PFD, extracted pump_filter), one thread each:

| Deck and sample | fixed 5 ps | fixed 10 ps (old pfd_pump, pump_filter) | fixed 20 ps (old offset decks) | trtol 0.03, at most 200 ps |
|---|---|---|---|---|
| pfd_pump, tt nominal (fC a cycle) | -1.4458 | -1.4611 | -1.5104 | -1.4510 |
| pfd_pump, ss sample 1 | -1.6964 | -1.7038 | | -1.6987 |
| pfd_pump, ss sample 2 | -0.4323 | -0.4411 | | -0.4327 |
| offset deck, tt sample 1 | -0.5542 | -0.5752 | -0.5039 | -0.5596 |
| offset deck, tt sample 13 | -0.5750 | -0.5936 | -0.6734 | -0.5758 |
| CPU a run (s) | 92 to 126 | 46 to 61 | 40 | 18 to 25 |

Looser settings cost little less and read further off: trtol 0.1 at most 200 ps read -1.4612 fC at tt but -0.6111 fC in offset sample 1, trtol 0.3 read 0.02 to 0.05 fC more, and a fixed 50 ps step 0.15 fC more. pump_filter's nominal deck at tt reads -0.9098 fC a cycle (23.76 ps) against -0.9217 fC (24.09 ps) with the fixed 10 ps step, and 24.00 ps in the 1 us run above; pfd_pump at ff reads 26.19 ps against 26.53 ps. The join bench's deck takes the same setting: at ss with nominal devices every windowed charge moved by at most 0.06 fC, the largest main and aux difference by at most 0.003 fC, and join.halves_mv read 0.1663 against 0.1657 mV, in 63.5 CPU s against 91.9 s. The loop's settling run did not gain: at tt to 1.2 us it took 265 CPU s as it is (tmax 100 ps), and with trtol 0.03 it was still running after 320 s at tmax 200 ps and 400 ps, so it keeps ngspice's default.

**The third cycle added a quarter of the run and nothing to the figure.** The windows of the second and third enabled cycles differed by at most 0.006 fC in the pfd_pump runs of the table above, and by at most 0.042 fC (1.1 ps at tt) in the 63 offset decks of run ci9 (the loop benches of the clean-clone CI run on commit 9a14350), against static-phase figures of tens of picoseconds and a limit of 200 ps. pfd_pump, pump_filter and the loop's offset decks now read the second cycle's window alone and end at 60 ns. With nominal devices at tt (`signoff sim ... --samples 0`, on commit f63cdef) pfd_pump reads 37.97 ps in 16 CPU s and pump_filter 23.74 ps in 9 s; the loop bench at tt (`signoff sim signoff/habsp.toml loop --corner tt -j 3`, f63cdef) read static_phase_ps 73.3 ps against 73.1 ps in run ci8, with its 21 offset decks taking 240 s of analysis time against 652 s in ci9.

### Cp_b copy against the V-to-I input

Gate capacitance at 1 MHz, read from the AC current into the gate of the real v2i block and of the copy in split_filter, side by side in one deck.

| VCTRL | tt, v2i / copy (fF) | ss, v2i / copy (fF) | ff, v2i / copy (fF) |
|---|---|---|---|
| 0.3 V | 12.632 / 12.633 | 12.211 / 12.212 | 12.747 / 12.748 |
| 0.55 V | 10.828 / 10.828 | 10.872 / 10.872 | 10.850 / 10.850 |
| 0.8 V | 10.797 / 10.797 | 11.192 / 11.193 | 10.808 / 10.808 |

The drain of the copy sat within 1 uV of the real drain, and the copy drew 10.2 uA at 0.55 V (tt).

### Halves at the join (join bench, review W9 and W18)

The join bench (`doc/join_bench.md`) measures the charge of the main and aux pumps for pulse pairs of 0.35 to 4 ns of both signs (up to 8 ns in the runs below) on the extracted block, with the bias block and the V-to-I, and sums it over the loop model's worst acquisitions at M = 9 with the equaliser it measures. Runs: `signoff sim signoff/habsp.toml join --corner C --samples 20 -j 1` (tt, ss, ff), and `--samples 0` for the nominal devices, on commit 56400b3 (rhigh equaliser of 0.5 um by 4 um).

| Figure | tt | ss | ff |
|---|---|---|---|
| capacitance-weighted halves at the join, nominal devices (mV) | 0.131 | 0.166 | 0.094 |
| the same, 20 samples (mV) | 0.080 to 0.460 | 0.130 to 0.818 | 0.076 to 0.344 |
| phase of the worst sample's VCTRL step (ps) | 4.51 | 6.70 | 3.56 |
| main less aux, aligned pair, 20 samples (fC) | -1.02 to +0.63 | -1.78 to +1.70 | -0.82 to +0.58 |
| equaliser, nominal devices (kOhm) | 13.4 | 13.2 | 11.8 |
| equaliser time constant on the halves, nominal devices (us) | 0.089 | 0.097 | 0.071 |

fast_gear_hold (at most 2 mV) is now met at every corner. On commit 1a431ed, with the transmission-gate equaliser, the same runs gave 0.160 to 1.731, 1.257 to 4.370 and 0.097 to 1.203 mV at tt, ss and ff, and 2.112 mV at ss with nominal devices. What is left comes from the main and aux pumps' net charge in an aligned pair, up to 1.8 fC a cycle at ss, which the equaliser now sheds within about five cycles instead of carrying through the fast gear.

The equaliser does not disturb the loop. While the halves see the same pulses they move together and no current flows through it. In the join deck at ss with nominal devices the Ci halves never part by more than 0.33 mV, and over the ten cycles the equaliser carries at most 25 nA and under 2 fC in all, against 3 to 166 fC for a pulse pair, so each pump still charges its own half. In the normal gear the joining switches close the Ci halves anyway, and the equaliser only sits across them. The loop model's fast-gear pulses at ss move by under 0.02 ps when its equaliser is set to 13.2 kOhm instead of the 183 kOhm in the committed parameter file (`habsp_model --pulses --m 9` on a copy of model/params/ss.params). The normal-gear benches at tt moved as follows, before on commit 9f6467c and after on commit 56400b3. signoff refuses `--samples 0` for the pump_filter deck, since it asks for the mismatch models, so that bench ran two samples (`signoff sim signoff/pump_filter.toml pump_filter --corner tt --samples 2 -j 1`). The spur bench is `signoff sim signoff/habsp.toml spur --corner tt`.

| Figure at tt | before | after |
|---|---|---|
| pump_filter.static_phase_ps, samples 1 and 2 (ps) | 18.481, 41.675 | 18.753, 30.756 |
| spur: ref_spur_dbc (dBc) | -47.765 | -47.751 |
| spur: ref_ripple_mv, fundamental and second (mV) | 23.961, 2.300, 0.693 | 24.102, 2.337, 0.700 |
| spur: lock_vctrl_v (V), lock_band, lock_freq_mhz | 0.50558, 14, 899.96 | 0.50599, 14, 900.02 |
| spur: lock_shift_ps, residual_ps | -15.443, 6.656 | -15.300, 6.622 |

#### With the pumps' own complements

The join bench (which has no PFD) on commit f89dc7f gives fast_gear_hold of 0.142 to 0.463 mV at tt over its 20 samples (`signoff sim signoff/habsp.toml join --corner tt -j 2`), against 0.090 to 0.451 mV in run ci15. The bench prints main less aux (q_diff) for each pulse pair. As a share of the main pump's charge it reads as follows, with a negative figure where the aux pump delivers more:

| pair | nominal devices, this commit (%) | nominal devices, commit b24b61d (%) | 20 samples, this commit (%) |
|---|---|---|---|
| UP leads by 1 ns | -2.2 | -1.3 | -5.4 to +1.8 |
| DN leads by 1 ns | -2.8 | -2.0 | -8.0 to +2.8 |
| UP leads by 2 ns | -1.4 | -0.9 | -3.2 to +0.8 |
| DN leads by 2 ns | -1.3 | -1.3 | -4.0 to +2.2 |

The nominal runs are `--samples 0`, the one on commit b24b61d from a plain export of that commit with its own `make gds`. With nominal devices the aux pump delivers 0.45 to 0.71 fC more than the main pump in every pair, before and after the change, so the main and aux pumps do not match within 1 % at 1 ns leads in either version. The steering made it about 0.2 fC worse at 1 ns. The cause (the unmatched wiring of the two pumps' steering nets or the two Cp nodes) was not run down, and only tt was run.

The spur bench gives ref_spur_dbc of -42.4 dBc at tt on commit 6bb1023 and -42.5 dBc on commit c3ca55d (`signoff sim signoff/habsp.toml spur --corner tt -j 1`, 544 and 505 CPU s), against -47.6 dBc in run ci15. The ss and ff corners were not run.

#### Attempts on fast_gear_hold at ss

Three attempts were made, starting from commit 9f6467c. Each join figure is `signoff sim signoff/habsp.toml join --corner ss --samples 20 -j 1`, or `--samples 0` for the nominal devices.

| Attempt | Change | halves at ss, nominal; 20 samples (mV) | Commit | Kept |
|---|---|---|---|---|
| 1 | the transmission gate replaced by an rhigh of 0.5 um by 10 um (32.6 kOhm and 0.24 us at ss) | 0.448; 0.392 to 1.897 | d654556 | shortened in attempt 3 |
| 2 | the steering-gate nets of the main and aux pumps given the same wire capacitance, in the extracted netlist only | 0.272 (against 0.448); not run | none, the netlist of attempt 1 edited by hand | not drawn |
| 3 | the rhigh shortened to 0.5 um by 4 um (13.2 kOhm and 0.097 us at ss) | 0.166; 0.130 to 0.818 | 56400b3 | yes |

Attempt 1 met the row at ss with little room, since sample 7 gave -1.897 mV. The time constant of attempt 3 is about five cycles at ss. Both resistors fit in the resistors row, and the block stays at 24079 um2.

Attempt 2 looked for the systematic part of the aligned pair's main less aux charge. With nominal devices at ss it is +0.353 fC on the extracted block and +0.010 fC on the schematic (`--schematic`), so it comes from the drawing. The bench program was then run by hand (`build/bin/habsp_join_bench --corner ss` with the run's header) on copies of the extracted netlist of attempt 1 with groups of wiring capacitors removed:

| Extracted netlist at ss, nominal devices | main less aux, aligned pair (fC) |
|---|---|
| as extracted | +0.353 |
| every wiring capacitor removed | +0.002 |
| the pumps' own nets left without wiring | +0.079 |
| the steering-gate nets (upon, upoff, dnon, dnoff of both pumps) left without wiring | -0.002 |
| the cascode and leg nets left without wiring | +0.341 |
| the dummy node and follower nets left without wiring | +0.389 |
| as extracted, with 1.0 fF to ground added on the main upon, 0.31 fF on the aux dnon, 0.60 fF on the aux dnoff and 0.05 fF on the aux upoff | +0.049 |

The steering-gate nets carry 5.93 and 6.93 fF (upon, main and aux), 6.81 and 6.76 fF (upoff), 3.39 and 3.08 fF (dnon) and 3.82 and 3.22 fF (dnoff). The aux UP switch therefore turns on later than the main one and the main DN switch later than the aux one, and at 32.5 uA the 0.35 fC is about 11 ps of pulse width. Matching these loads in the drawing would take the nominal halves at ss from 0.448 to 0.272 mV with the equaliser of attempt 1. It was not drawn, because the channels place every track by net and the loads can only be matched by routing the main and aux nets alike. With the equaliser of attempt 3 the row holds without it.

On commit 1a431ed, with the transmission-gate equaliser, one sample of the 256-cycle hold (benches/hold.sp, seed 1, tt) gave -0.631 mV for the halves weighted by 0.25 and 13 pF, and 6.24 mV for its own figure, the larger of the Cp and Ci differences. The join bench's aligned pair for the same seed, summed over 256 cycles with its equaliser, gives -0.720 mV. Its acquisition figure for that seed is 1.298 mV. Two tt samples of the hold on an earlier drawing, with the 1 um sharing switches, had given 3.1 and 3.2 mV for its own figure.

The hold deck now takes its pump currents and VMID from the bias block (design review X7), where it had ideal 3.72 uA sources and 0.55 V through 5 kOhm. Sample 1 at tt gave the figures below, before on commit 19a07a4 and after on commit d3ec7a3, from `make hold`'s configuration run as `signoff sim build/hold.toml hold --corner tt --samples 2 -j 1` with the second sample stopped. The bias block's own devices now draw from the same seed, so the pump and filter devices may not carry the same mismatch in the two runs.

| Figure, tt sample 1 | ideal sources | bias block |
|---|---|---|
| halves_mv (larger of the Cp and Ci differences before the join) | 3.723 | 4.592 |
| Cp_a less Cp_b, Ci_a less Ci_b, before the join (mV) | -3.723, +0.053 | -4.592, -0.030 |
| Cp_a less Cp_b after the last sharing (mV) | -4.129 | -4.164 |
| halves weighted by 0.25 and 13 pF (mV) | -0.018 | -0.116 |
| VCTRL drift over the hold, move at the join (mV) | -13.82, +1.99 | -2.48, +2.03 |
| analysis time (s) | 1821 | 2288 |

The other 19 samples were not run, since each takes about half an hour on this machine.

### Earlier figures

These come from earlier netlists (dynamic PFD, PMOS stand-in for the V-to-I gate) and were not repeated:

| Figure | tt | ss | ff |
|---|---|---|---|
| IREF_M and IREF_X voltage (V) | 0.60 | 0.60 | 0.56 |
| precharge error at 0.7 us, from 0 V (mV) | 4 to 5 | 8 to 11 | 1 to 2 |

## Layout

The block is drawn by layout/pump_filter.py (`make gds`, then `make layout` for DRC and LVS through signoff). The script asks KLayout's Python for the kit's PCells (nmos, pmos, rhigh, rppd, cmim), takes the standard cells from the kit's GDS, and places and wires everything itself with gdstk. Nothing is routed by a tool. The GDS goes to build/layout/ and is never committed. doc/pump_filter_layout.png is made from it by layout/plot.py (`make layout-plot`).

The transistors sit in six rows under the filter plates:

| row | contents | gates |
|---|---|---|
| resistors | the three rhigh of the pump reference, the rppd of the V-to-I copy and the rhigh equaliser, laid along x | none |
| legs_n | every 4 um by 2 um sink leg of both pumps, the three reference legs and the follower tails, one finger each | below |
| switches_n | NMOS switches, cascodes, steering, followers, filter switches, the V-to-I copy and the VCN decoupling | above (flipped) |
| logic | the kit cells, each placed over or under the switches it drives, or beside the gates it drives when it drives no transistor of a row | |
| switches_p | the PMOS counterparts, with the two follower pairs in wells of their own tied to their tails | below |
| legs_p | every 8 um by 1 um source leg, the PMOS reference, the follower tails and the vcp and vbp decoupling | above (flipped) |

The two leg rows put the main and aux pumps on one mirror. Units are placed in pairs outwards from the middle of the row, a main unit on one side and an aux unit on the other, swapping sides from pair to pair. The x1 legs take the two middle slots, aux on the left and main on the right. Because the main unit of each later leg is on the left in its first pair and on the right in its second, the x2, x4 and x8 legs and the x1 leg of the main pump all have their centroid half a pitch right of the middle, and those of the aux pump half a pitch left. A single unit cannot sit closer than that. In legs_n the IREF_M and IREF_X reference legs form the next pair and the PMOS reference leg rp pairs with a dummy, and in legs_p the reference leg rq pairs with a dummy. A dummy finger closes each end, and substrate or well taps sit every five (NMOS) or seven (PMOS) units, mirrored about the middle.

Between two rows is a channel of horizontal Metal3 tracks, one per net, which the Metal2 stubs from the pads of the rows reach. A net on both sides of a channel shares one track unless its stubs would cross another's, and each net that needs more than one track gets one vertical Metal4 trunk. The switching nets (UP, DN, SHARE, the sharing-switch drives and the fourteen steering nets of the two pumps) get an empty track on each side, and two empty trunk slots separate any two of their trunks. The trunks of dnon and dnoff, the sink side's cross-coupled pair, keep three (see Redraw). The quiet nets take the bottom of each channel in the order VCTRL, Ci_a, the bias nets, VMID, Ci_b, Cp_b. VCTRL and Cp_b also get an empty track on each side, except that VCTRL keeps Ci_a beside it, so the two never run on neighbouring tracks and Cp_b carries no more wiring than it needs. Flipping switches_n and legs_p puts the steering gates next to the kit cells that drive them, and the leg drains next to the switches they feed.

The logic row holds two groups. The leg-select inverters sit at its left end. Every other cell (the pump enables, the steering gates, the SHARE inverters and the two SHARE-clocked flops with their inverters) sits in a substrate ring of its own, each cell near the switches it drives. These cells toggle every reference cycle, and the ring keeps their substrate current away from the mirror legs. The ring closes 1.8 um outside the cells and ends the row, so a longer list of cells only moves the right side of the ring. The row is 99.6 um long and the widest row is 149.8 um, which leaves about 50 um for more cells. The aux pump's switches, followers and cells repeat the main pump's 23.52 um to the right, and its steering and driver nets share the main pump's tracks (see Redraw).

The filter plates are on Metal5 and TopMetal1 above the rows. The four Ci plates form a cross-quad, Ci_a at the lower left and upper right and Ci_b at the upper left and lower right, so both halves have their centroid at the middle. Each plate is 70 um by 61.85 um, the area of the earlier 65.8 um square, and reaches its trunk through an island of Metal5 in the gap between the columns. A band between the lower and upper pair holds the two reservoirs and the two Cp plates, mirrored about the middle, with Cp_a and Cp_b side by side over the sharing and joining switches. All bottom plates are tied to VSS by a Metal5 bar along each side of the band. A substrate guard ring surrounds the rows.

The block takes 23795 um2 (pump_filter.area_um2, see Redraw).

### Bias decoupling

VCN, vcp and vbp are decoupled with MOS gates of 10 um by 2 um in two fingers. Each gives about 0.23 pF at its node's bias at tt (0.233 pF for an NMOS gate at 0.58 V, 0.241 pF and 0.217 pF for a PMOS gate at 0.45 V and 0.70 V, from an AC run at 1 MHz in plain ngspice).

| node | decoupling | to | reason |
|---|---|---|---|
| VCN (IREF_M) | four NMOS gates, 0.93 pF | VSS | The cascode and reference cascode gates come to about 0.13 pF, and the leg select edges kick the node through XNC. The decoupling makes it about seven times stiffer. |
| vcp | four PMOS gates, 0.96 pF | VDD | The source cascode gates and their wiring come to about 0.18 pF, and the enable edges spiked vcp by up to 0.33 mV (Enable edges). The decoupling makes it about six times stiffer. |
| vbp | two PMOS gates, 0.43 pF | VDD | The source legs' own gates already hold vbp to VDD with about 4 pF, so a tenth more is enough. |

The enable-edge run was not repeated with the decoupling. Removing the decoupling from the extracted netlist moves the nominal PFD and pump offset by +3.1 to +4.7 ps (see Redraw). Note that the VCN decoupling also slows the start of the pump reference. At the bias block's 4.3 uA it takes about 0.15 us to charge 0.93 pF to 0.6 V.

### Redraw (design review W13)

The redraw moved the Ci plates into a cross-quad, put the Cp plates and reservoirs in a band over the filter switches (they were in a strip above the Ci plates, and VCTRL and Cp_b reached them over 125 um trunks), moved VCTRL and Cp_b off neighbouring tracks, put the x1 legs in the two middle slots (the main one had been two pitches left of the middle and the aux one two right), put the cells that toggle every cycle in a substrate ring of their own and added the bias decoupling. It was first drawn on the pumps that took UPB and DNB from the PFD (commit bbe429f) and then merged with the pumps that make their own complements (commit c8cbb4e). The merge kept main's pump circuits and cell lists and the redrawn floorplan, so the seven steering gates of each pump sit in the ring with the aux enable, the SHARE inverters and the two SHARE-clocked flops.

#### Wiring of VCTRL and Cp_b

On the first redraw Cp_b carried 21 fF more wiring than VCTRL. Its trunk sits beside the outer edge of its plate, about 20 um past the last device on Cp_b, so its tracks run further than VCTRL's, and they ran beside Ci_b, the VCN decoupling's track and a VSS or VDD track. Ci barely moves within a cycle, so the coupling to it acts as capacitance on Cp_b. On the merge the join bench read Cp_b 15.5 fF (5.4 %) above Cp_a at tt with nominal devices. VCTRL and Cp_b now get an empty track on each side, except that VCTRL keeps Ci_a beside it. That leaves Cp_b about 7 fF more wiring than VCTRL, which the 5 fF wire that the join bench puts on VCTRL for the route to the V-to-I roughly balances.

The sums of the extracted capacitors on each net at tt, read from the extracted netlist of each commit, are:

| net (fF) | b24b61d | bbe429f | c8cbb4e | e129ac4 |
|---|---|---|---|---|
| VCTRL, all | 75.56 | 71.31 | 73.16 | 65.93 |
| Cp_b, all | 84.35 | 92.38 | 94.12 | 72.70 |
| VCTRL to Cp_b | 18.99 | 8.65 | 8.65 | 8.81 |
| VCTRL to Ci_a | 8.64 | 13.43 | 13.44 | 10.92 |
| Cp_b to Ci_b | 11.32 | 21.96 | 21.96 | 15.81 |
| VCTRL to VCN | 1.14 | 7.95 | 7.95 | 2.49 |
| Cp_b to VCN | 0.00 | 9.33 | 9.33 | 2.97 |
| VCTRL to VSS | 23.36 | 14.92 | 16.12 | 17.73 |
| Cp_b to VSS | 26.83 | 28.50 | 29.95 | 24.99 |
| VCTRL to VDD | 2.02 | 1.75 | 1.73 | 1.75 |
| Cp_b to VDD | 1.65 | 7.13 | 7.17 | 3.11 |

| Join bench, tt, nominal devices | c8cbb4e | e129ac4 |
|---|---|---|
| cp_a_ff, cp_b_ff (fF) | 285.18, 300.70 | 277.69, 279.76 |
| Cp_b above Cp_a (%) | 5.4 | 0.75 |

The join figures are `signoff sim signoff/habsp.toml join --corner tt --samples 0 -j 1`. Over the 20 mismatch samples of the join run below, Cp_b sits 0.56 to 0.94 % above Cp_a on commit e129ac4. Spacing Cp_b alone, with Ci_b still beside it, gave 285.63 and 285.10 fF but left VCTRL at 74.1 fF of wiring (an uncommitted state of this branch), so VCTRL was spaced as well.

#### PFD and pump offset on the redrawn block

With main's pumps the redrawn block read a nominal PFD and pump offset of -11.3 ps at tt on the merge (commit c8cbb4e, run on a plain export of it) and -11.7 ps with the Cp_b spacing (commit 920c163), against -2.3 ps on main. Hand runs of the nominal pfd_pump deck at tt, with its extracted netlist edited (an uncommitted copy of the tree with the sink pair's trunks two slots apart), found two parts. Without the bias decoupling the figure is 4.7 ps less negative, because main's gate choices were made on a block without it. The rest comes from the steering nets, which moved by 0.3 to 1.4 fF each against main's drawing. Those nets are sensitive, for example 1 fF more to VSS on db moves the figure by +4.4 ps, on dnon by +3.2 ps, on ut by -2.3 ps and on upon by -1.5 ps. The decoupling stays, since W13 asks for it.

The coupling between the two trunks of each cross-coupled pair proved to be the knob that needs no change to main's gates. Each figure below is signed_phase_ps of `signoff sim signoff/habsp.toml pfd_pump --corner C --samples 0 -j 1`. The chosen row is commit e129ac4, and the others are uncommitted copies of the tree with only the trunk spacing changed.

| Empty slots between switching trunks | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| one for every pair (commit 920c163) | -11.7 | +6.6 | -2.7 |
| one, the sink pair two | -11.8 | -0.1 | -2.8 |
| two | -9.6 | +7.1 | -1.6 |
| two, the source pair three | -8.9 | +9.8 | -1.2 |
| two, both pairs three | -6.2 | +11.4 | +0.3 |
| two, the sink pair three (chosen) | -7.0 | +8.7 | -0.1 |
| two, the sink pair four | -6.6 | +9.0 | +0.3 |

Moving tt further in moved ss out, and the chosen row leaves 3.0 ps to the bound at tt and 1.3 ps at ss. The trunk spacing moved the steering nets' own wiring as follows:

| steering net, main and aux (fF) | c8cbb4e | e129ac4 |
|---|---|---|
| ub | 9.20, 13.96 | 9.24, 14.01 |
| ut | 4.16, 5.98 | 4.17, 5.98 |
| upon | 11.66, 13.72 | 10.83, 13.92 |
| upoff | 12.16, 13.18 | 11.31, 13.29 |
| db | 4.69, 6.68 | 4.69, 6.72 |
| dnon | 10.88, 13.87 | 10.99, 15.51 |
| dnoff | 11.59, 14.42 | 10.80, 13.70 |
| upon to upoff | 3.14, 2.04 | 2.22, 2.05 |
| dnon to dnoff | 3.23, 1.91 | 1.61, 1.97 |

#### Figures before and after

Main's figures are the records above (pfd_pump on commit 6bb1023, join on commit f89dc7f, spur on commit 6bb1023), on main's drawing with the same pumps. The figures after are on commit e129ac4, after `make gds`, with `signoff sim signoff/habsp.toml BENCH --corner tt -j 2` unless the row says otherwise.

| Figure at tt unless given | main | e129ac4 |
|---|---|---|
| pfd_pump: signed_phase_ps with nominal devices, tt, ss, ff (`--samples 0 -j 1`) (ps) | -2.3, -1.6, +7.3 | -7.0, +8.7, -0.1 |
| pfd_pump: static_phase_ps over 20 samples (ps) | 1.7 to 29.9 | 2.4 to 39.0 |
| pfd_pump: signed_phase_ps over 20 samples (ps) | -29.9 to +16.6 | -39.0 to +18.8 |
| pfd_pump: worst sample | 2 | 5 |
| pfd_pump: cpu_s a sample (s) | 13.9 to 23.9 | 16.7 to 24.1 |
| join: fast_gear_hold over 20 samples (mV) | 0.142 to 0.463 | 0.077 to 0.623 |
| join: main less aux as a share of main, nominal devices, UP 1 ns, DN 1 ns, UP 2 ns, DN 2 ns (%) | -2.2, -2.8, -1.4, -1.3 | -3.7, 0.0, -1.8, +0.6 |
| join: cpu_s a sample (s) | not recorded | 54.9 to 81.3 |
| spur: ref_spur_dbc, ref_spur2_dbc (dBc) | -42.4, not recorded | -60.5, -67.1 |
| spur: ref_ripple_mv, fundamental and second (mV) | not recorded | 25.33, 0.526, 0.493 |
| spur: lock_vctrl_v (V), lock_band, lock_freq_mhz | not recorded | 0.5264, 15, 900.0 |
| spur: bench_cpu_s (s) | 544 | 523 |

The samples of pfd_pump follow the nominal offset, which sits 4.7 ps further from zero than on main, so the worst sample is 9 ps larger. The main and aux figures use the sign convention of Halves at the join (negative where the aux pump delivers more), and on the merge they read -3.9, -0.9, -2.5 and -0.8 %. The UP pairs still miss the plan's 1 %, and the aux pump's steering nets carry 1.8 to 4.8 fF more wiring than the main pump's, because the two pumps' nets are not routed alike (Halves at the join, attempt 2). The join cpu figures were taken with other helpers' benches on the machine.

The block's own sign-off (`signoff run signoff/pump_filter.toml -j 2` on commit e129ac4, 8 min 44 s wall and 17 CPU minutes) passed in full: DRC, LVS, extraction, area 23795 um2 (0.0238 mm2, within the 0.025 mm2 limit), the layout fault ci_plate_via_dropped, whose hunk moved to its new line and which fails LVS, and static_phase_error over 20 samples at each corner, 0.5 to 22.3 ps at tt, 15.4 to 66.7 ps at ss and 0.6 to 22.1 ps at ff, in 11.5 to 22.6 CPU s a sample. That bench drives the block with bench pulses in place of the PFD, and with main's pumps it read +29.2 ps at ss with nominal devices on main's drawing.

On the earlier pumps the first redraw (commit bbe429f against b24b61d, the same benches at tt with `-j 1`) had taken the pfd_pump samples from 18.8 to 74.2 ps to 4.2 to 74.2 ps and ref_spur_dbc from -47.6 to -57.3 dBc, and its own sign-off had passed with static_phase_error 10.0 to 54.1 ps at tt, 16.5 to 57.2 ps at ss and 2.4 to 49.1 ps at ff.

#### Main and aux pumps routed alike

On commit e129ac4 the aux pump's steering and driver nets carried 1.8 to 4.8 fF more wiring than the main pump's, and the join bench read main against aux at -3.7, 0.0, -1.8 and +0.6 % for the four pairs at tt. The two pumps' cells and tracks were placed independently, so the aux nets ran longer, under the first reservoir plate and beside other neighbours.

The aux pump is now a translated copy of the main pump. Its switches in switches_n and switches_p, its follower pair and its seven kit cells sit 23.52 um right of the main pump's (56 trunk pitches and 49 cell sites), with a spacer before each aux group taking up the difference. Each aux steering or driver net runs on the same track as its main twin in every channel, and its trunk is placed at the twin's slot plus the offset. Four things around the pumps were changed so that both copies see the same surroundings:

- The aux enable (enx) takes the track right after EN, and its track reaches over the main pump's stubs as EN's reaches over the aux pump's.
- The VSS trunk comes up at x = 8 um, left of both pumps, where it used to pass over the main pump's gates at x = 30 um.
- A Metal5 sheet on VSS lies over the main pump's gates at the place of the first reservoir plate less the offset, because that plate's bottom plate covers the aux pump's upper tracks.
- The sink pair's trunks are sought leftwards only. Searching both ways put dnon's trunk right of dnoff's, which raised their coupling from 1.6 to 2.2 fF and took the PFD and pump offset to -11.2 ps at tt (commit 53d3963). Five empty slots instead of three, searching both ways, still gave 2.1 fF (an uncommitted state, extraction only). With the leftward search dnon's trunk is left of dnoff's as on e129ac4, with the three empty slots kept.

Sharing tracks also shortened the channels, so the block is 153.2 um by 131.8 um from 153.2 um by 137.4 um in the script's own count. The twin nets' wiring, summed over the extracted capacitors of each net at tt, is:

| net | e129ac4, main and aux (fF) | e129ac4, aux less main (fF) | a25d1c4, main and aux (fF) | a25d1c4, aux less main (fF) |
|---|---|---|---|---|
| ub | 9.24, 14.01 | +4.77 | 9.99, 10.21 | +0.23 |
| ut | 4.17, 5.98 | +1.80 | 4.43, 4.59 | +0.16 |
| upon | 10.83, 13.92 | +3.08 | 11.51, 11.38 | -0.14 |
| upoff | 11.31, 13.29 | +1.97 | 11.38, 11.41 | +0.03 |
| db | 4.69, 6.72 | +2.03 | 4.87, 4.92 | +0.05 |
| dnon | 10.99, 15.51 | +4.52 | 10.98, 11.06 | +0.07 |
| dnoff | 10.80, 13.70 | +2.90 | 10.54, 10.21 | -0.33 |
| dnon to dnoff | 1.61, 1.97 | | 1.59, 1.58 | |

The remaining 0.33 fF on dnoff is to VSS and was not traced. The nets of the legs and followers were not routed alike, and they moved with the spacers. For example the aux pump's bp1 now carries 38.0 fF against 26.0 fF on the main pump, and its bnt 26.5 fF against 46.4 fF.

The join figures are `signoff sim signoff/habsp.toml join --corner C --samples 0 -j 1` on commit a25d1c4, with main less aux as a share of the main pump's charge (the convention of Halves at the join).

| Join bench, nominal devices | tt | ss | ff |
|---|---|---|---|
| UP leads by 1 ns (%) | -0.17 | +0.05 | +0.11 |
| DN leads by 1 ns (%) | +1.66 | +0.80 | +2.16 |
| UP leads by 2 ns (%) | +0.43 | +0.33 | +0.71 |
| DN leads by 2 ns (%) | +0.98 | +0.36 | +1.41 |
| halves_mv (mV) | 0.034 | 0.044 | 0.089 |
| cp_a_ff, cp_b_ff (fF) | 282.74, 279.39 | 301.37, 298.55 | 264.16, 260.29 |

The UP pairs now match within 1 % at every corner, but the DN pairs do not at tt and ff. In the DN pairs the main pump delivers 0.33 to 0.52 fC more at tt, almost the same for 1, 2 and 4 ns, so the difference is an edge effect and not a current ratio. Two hand runs of the join bench program at tt (build/bin/habsp_join_bench on copies of the extracted netlist with capacitors to VSS added) looked for its source:

| Extracted netlist at tt, nominal devices | UP 1 ns, DN 1 ns, UP 2 ns, DN 2 ns (%) |
|---|---|
| as extracted | -0.17, +1.66, +0.43, +0.98 |
| 12 fF on the main bp1 and 19.9 fF on the aux bnt, which equalise the followers | -0.20, +1.62, +0.35, +0.95 |
| 3.4 to 10.4 fF on the aux ncas, nsum and ns0 to ns3, which equalise the leg and cascode nets | +0.70, +2.26, +0.99, +1.96 |

The followers do not account for it, and the leg and cascode nets push the other way, so equalising them would make the DN pairs worse. The DN source was not found in the time given.

The nominal PFD and pump offset (`signoff sim signoff/habsp.toml pfd_pump --corner C --samples 0 -j 1`, commit a25d1c4) is -8.6 ps at tt, +4.6 ps at ss and -0.9 ps at ff, against -7.0, +8.7 and -0.1 ps on e129ac4.

The block's own sign-off (`signoff run signoff/pump_filter.toml -j 2` on commit a25d1c4, 10 min 40 s wall and 21 CPU minutes) passed in full: DRC, LVS, extraction, area 23795 um2, the fault ci_plate_via_dropped (its hunk at its new line) and static_phase_error over 20 samples at each corner, 0.8 to 33.7 ps at tt, 13.5 to 90.8 ps at ss and 0.1 to 38.3 ps at ff. These are wider than on e129ac4 (22.3, 66.7 and 22.1 ps at most), which that bench's nominal run was not repeated to explain.

With `signoff sim signoff/habsp.toml join --corner tt -j 2` on commit a25d1c4, fast_gear_hold reads 0.007 to 0.153 mV over its 20 samples (0.077 to 0.623 mV on e129ac4), main less aux ranges over -1.5 to +2.0, -3.4 to +3.6, -0.9 to +1.8 and -2.7 to +2.3 % for the four pairs, and a sample takes 55.0 to 67.3 CPU s.

The pfd_pump and spur benches were run side by side at tt with `-j 1` each on commit a25d1c4. pfd_pump reads static_phase_ps of 0.7 to 46.3 ps over its 20 samples (2.4 to 39.0 ps on e129ac4), with the worst sample 15 and 16.0 to 27.6 CPU s a sample. spur reads ref_spur_dbc -58.2 dBc and ref_spur2_dbc -66.5 dBc (-60.5 and -67.1 dBc on e129ac4), ref_ripple_mv 23.84 mV with 0.680 and 0.522 mV at the fundamental and second, lock at 0.5264 V in band 15 at 900.0 MHz, in 480 CPU s.

## Design failures

**Pump current slope was a bench error.** In idc at tt the output current seemed to change by 2.6 % across the window. Ci_a had been precharged to 0.55 V and was still settling through the sharing switch 300 ns later. The bench now precharges VMID to the held VCTRL.

**Pump sources in triode.** In idc at tt, DN rose from 31.9 to 33.5 uA over the window. The 1.5 um by 2 um sources had 0.12 to 0.15 V across them, below their saturation voltage. They were widened to weak inversion (4 um per unit), and the cascode gate voltage now comes from the rhigh drop.

**IREF port at 0.32 V.** With the port on the gate of a low-voltage cascode diode, IREF_M sat at 0.316 V at tt, at the lower limit. The rhigh drop now lifts the port to 0.56 to 0.60 V.

**Dummy node collapsed.** In filt at tt, a 1 ns UP pulse pulled DUM from 0.55 to 0.11 V, because the 3.6 uA buffers could not absorb the unsteered DN current. When DN switched in, its cascode node shared charge with VCTRL, and the step was 42 mV per ns instead of 65. The buffers now have three-unit tails, DUM has a 0.6 pF plate, and the cascodes and switches are smaller.

**Smaller cascode lost the window at ss.** After that change, idc at ss gave 4.5 % UP/DN mismatch at 0.3 V (M = 9). A longer rhigh (21 um to 25 um) raised the source headroom, which gives 2.1 %.

**Precharge too slow.** In pre at tt, Ci was still 21 mV short of VMID at 0.7 us with 0.5 um switches. The Ci precharge gates are now 2 um and 4 um. Most of what is left comes from 5 kOhm into 26.5 pF.

**Cp_b dummy of the wrong type.** The first load copy on Cp_b was a 4 um by 1 um PMOS, a stand-in for the V-to-I input before that was sized. Its gate capacitance was not that of the real NMOS input. It is now the copy described above.

**Short idc runs read 6 % high.** With the current averaged over 50 to 60 ns after EN, idc gave up to 7.8 % UP/DN mismatch (M = 9, 0.8 V, tt). The pump bias had not settled, and over 700 to 800 ns the same point gives -0.55 %.

**Enabling a pump upset the shared bias.** EN used to take the cascode gates to the rails and back. Each edge dumped the gate charge onto vcp and VCN, which both pumps share and which are high-impedance nodes. In filt at tt vcp sat at 0.484 V in the fast gear and 0.529 V 30 ns after the return, and the main pump then delivered about 26 fC per ns of lead against 31 fC in a run that stayed in the normal gear. The first fast-gear cycle left 2.2 mV between the Ci halves, and in idc the current was 6 % high 50 ns after EN. A trial with series enable switches in the sum nodes fixed the halves but not the steps, because the leg drains still jumped at each enable. The pump now keeps its legs and cascodes running and only steers both currents into DUM when disabled. In filt the halves now differ by under 0.003 mV at the return, and the charge per cycle is within 0.3 % of a run that stays in one gear.

**Enable gates shifted the static phase.** With a nor2_1 on XNO, pfd_pump with nominal devices (5 ps steps) gave 8.5 ps at tt, 17.1 ps at ss and 18.3 ps at ff, against 1.8, 2.6 and 12.8 ps before the gating. The NOR turns XNO on through two PMOS in series, so at tt each DN pulse lost about 8 ps more than UP lost in its NAND, and the net charge per cycle went positive. XNO is now driven by a nor2_2, which gives 1.2, 8.8 and 13.9 ps.

**Cp halves were 0.20 pF.** The Cp plates had been drawn at 0.16 pF with the PMOS stand-in on each half, which had more gate capacitance than the real input. With the real loads, kick at tt moved Cp_a by 160.8 mV for 32.4 fC, so each half was about 0.20 pF and the fast-gear step was 152 to 170 mV per ns. The plates were made 11.75 um square, and kick at tt gave 0.249 pF a half on the schematic with its estimated wire loads.

**First floorplan gave 107 ps of static phase.** With the kit cells in one row above all the transistors and a track and trunk for every net, pfd_pump on the extracted block at tt gave 2.9 to 107.4 ps over its 20 samples, against 0.4 to 40.2 ps on the schematic without wire loads (`signoff sim signoff/habsp.toml pfd_pump --corner tt`, with and without `--schematic`). The eight steering-gate nets carried 16 to 27 fF instead of the 1.5 fF estimated, and the trunks of dnoff and upoff ran side by side with 10 fF between them, so an aligned UP and DN pair no longer switched together. In the worst sample, moving that coupling to ground alone gave 58.7 ps, removing the steering nets' capacitance 46.6 ps, and removing that of UP, UPB, DN and DNB 41.2 ps. The kit cells now sit between the switch rows, two rows are flipped so each gate net meets its driver in one channel, and every switching net has an empty track and trunk slot on each side. The steering nets carry 3.2 to 6.9 fF, and pfd_pump on the extracted block gives 2.8 to 44.4 ps at tt, 1.5 to 41.9 ps at ss and 0.7 to 30.7 ps at ff (same command, `--corner tt`, `ss`, `ff`).

**pfd_pump stopped at a SHARE edge.** The first extracted pfd_pump runs ended at 80 ns with a time step too small on the M3 source, in every sample. The control lines were held straight on ideal sources, and the extracted netlist couples them to SHARE and the flops. Each control line now has the 1 kOhm of a logic output, and the runs complete. A reltol of 1e-4 or a chgtol of 1e-16 also let the run through, but would change every bench.

**Drawn wiring added 32 to 41 fF to each Cp half.** With the plates at 11.75 um, the model bench on the extracted block gave Cp_a 0.316 pF at ss against 0.274 pF on the schematic, and with it bandwidth 1.110 to 1.328 MHz, peaking 2.049 dB and a random-jitter estimate of 12.17 ps, over its 12 ps row (`signoff sim signoff/habsp.toml model --corner ss`). Plates of 10.7 um gave back 0.2775 pF, 1.196 to 1.445 MHz, 1.694 dB and 11.29 ps.

**Sharing and joining switches were 9 kOhm at ss.** The loop bench on the extracted block gave model_agreement 20.7 % at ss and 15 % at tt, over and near its 20 % row. In its settling run a 392 ps step in the normal gear moved VCTRL by 60 mV while Cp_b took about 5 ns to follow, and charge went into Ci with a time constant of 2.3 ns, so the ring saw a larger and longer kick than the model, which moves charge at once. The 1 um and 2 um switches, sized for 1 kOhm, were about 9 kOhm mid-window at 1.14 V and 125 C. The sharing and joining switches are now 6 um and 12 um, and the plates 10.5 um. The loop bench then gave model_agreement 11.2 % at ss and 13 % at tt, static phase 53.6 ps at ss and 63 ps at tt, gear_step 4.5 and 2.5 ps (`signoff sim signoff/habsp.toml loop --corner ss`, `--corner tt`). The model bench measured Cp_a at 0.286 pF at ss and 0.267 pF at tt, about 4 % over the schematic's, and the random-jitter estimate at 11.51 ps at ss.

**Static phase benches read the drain of Ci.** pfd_pump integrated whole cycles 2 to 4 after the precharge, while Ci still drained into the held VCTRL through the sharing switches with a time constant of about 2.5 cycles, and fed the pumps from ideal 3.6 uA sources. With nominal devices at tt that deck read 62.5 ps, and its mismatch samples 27.2 to 88.6 ps at tt, 3.9 to 81.2 ps at ss and 11.4 to 61.0 ps at ff (run ci7). The windows of the same deck read -1.472 fC a cycle, 45.4 ps at 32.4 uA, so 17.0 ps of the nominal figure was the drain. Fed from the bias block (4.255 uA at tt), the window charge hardly moves (-1.469 fC), and the phase falls to 38.4 ps because the charge is divided by 38.3 uA and not 32.4 uA. At ss the bias block gives about 5.3 uA, a further quarter. pump_filter.sp waited the drain out with 1015 ns at a 10 ps step, about 9 CPU minutes a sample. Both benches now read the sampling window (see Results) in an 80 ns run.

**First enabled pulse carried more sink charge.** The first window runs averaged the first three enabled cycles. At ss the first window of every pfd_pump sample read 0.12 to 0.22 fC more sink charge than the second, while the second and third agreed within 0.001 fC; at tt and ff the first window differed by 0.02 to 0.03 fC. With VCTRL held at VMID, so that Ci carried no drain at all, the first window at ss (nominal devices) still read 0.16 fC more, and the difference arose in the 1.5 ns after the pulse. The first PFD pulse after EN was 3.9 ps wider on UP and 3.5 ps on DN than the later ones, which accounts for only about 0.02 fC. Which pump node holds the rest was not found. The benches now leave the first enabled cycle out.

**Join bench took the Cp steps for charge.** The first join bench took each pump's charge as the step of its Cp node over a window that ended 0.5 ns before SHARE rose, times the Cp that the filter deck's known charges give. With nominal devices at tt it put the main half 1.09 mV above the aux half, because Cp_a came out at 266.95 fF and Cp_b at 260.27 fF while the two steps agreed within 0.2 %. The halves themselves said the opposite. After the sharing that follows a 1 ns UP lead, Ci_b had risen 1.4 % more than Ci_a. The Cp steps also move without any pulse: at ss, in the cycle without pulses that follows the 8 ns DN pair, Cp_a fell 5.2 mV (1.5 fC at its capacitance) while the charge of its half moved by 0.11 fC. So part of a Cp step is charge that leaves the plate for the nodes around it during the window and comes back at the sharing, and a small-signal capacitance does not turn a step of up to 0.6 V into charge. The bench now takes the charge from Cp and Ci of each half at both ends of a window that spans the sharing, and with nominal devices at tt gives the main half 0.70 mV below the aux half (`signoff sim signoff/habsp.toml join --corner tt --samples 0`, first version uncommitted, second on commit 1a431ed). The Cp steps are still printed.

**Join deck stopped at a SHARE edge.** The first join deck drove M, PUMP_EN, GEAR and PRE through sg13g2_buf_4 from ideal sources, as the model bench's filter deck does. At tt with nominal devices it stopped at 127.8 ns, at the sixth SHARE falling edge, with a time step too small on the supply of the bench's buffers. These lines now come through 1 kOhm each, as in benches/hold.sp and pfd_pump, and every run of the join bench since has completed.

**fast_gear_hold missed at ss.** The join bench on commit 1a431ed gave 1.257 to 4.370 mV at ss over 20 samples and 2.112 mV with nominal devices, against 2 mV. The equaliser between the Ci halves was a 0.15 um by 2 um transmission gate, about 184 kOhm at 1.14 V and 125 C, and its time constant on the halves (1.35 us) was as long as the 68-cycle fast gear at ss. Each cycle's main and aux difference of an aligned pair (up to 1.66 fC) therefore piled up until the join. The equaliser is now an rhigh of 0.5 um by 4 um, 13.2 kOhm at ss, whose time constant is about 0.1 us (see Halves at the join).

**Steering skew broke with the drawn wiring (design review W1).** The pumps used to take UP, UPB, DN and DNB from the PFD, with the overlap on UP's leading edge and on DN's trailing edge, and the PFD held its complements slow to cancel the difference (PFD: design notes, design failures). On the extracted block the nominal offset was -43.8 ps at tt (pfd_pump, `--samples 0`, commit b24b61d). Each pump now makes its own complements, with a cross-coupled pair of gates on each side (see Design).

**Kit _1 cells were too slow for the cross-coupled steering.** The first version of the new steering used _1 cells throughout (a nand3_1 for dnoff, with EN on its third input). On the extracted block each gate took 60 to 120 ps, and at tt upon fell only 310 ps after UP rose, when UP was already falling. upoff never rose, so XPD stayed on beside XPO, and dnoff fell only to 0.55 V. pfd_pump with nominal devices read -116.7 ps at tt, and -103.9 ps once the gates that drive only other gates were placed beside the gates they drive (they had gone to the left end of the row). With _2 cells, and EN taken to db alone, the same run read -2.9 ps.

**The sharing switches' gate line ran beside VCTRL.** In run ci17 the model and the transistor loop parted by 21.6 % at ff (model_agreement, limit 20 %) and 19.2 % at tt. The settling run at ff showed VCTRL stepping by -13 mV every time SHARE fell, while Cp_b stepped by -4 mV and the integral halves did not move. In the old floorplan the NMOS gate line of the sharing switches (xfilt_sh) ran beside VCTRL for 2.46 fF of coupling, so its 1.26 V fall put about -11 mV on Cp_a, on top of the switches' own injection (+2.9 mV on the schematic). VCTRL then sat 13 mV low for the half of each cycle with SHARE low, the loop ran slower than its model from the first fast-gear cycle (120 ps of phase in the first cycle against the model's 193 ps), and the same step was the largest source of the reference spur. In the redraw that coupling is 0.17 fF. The loop bench at ff on commit bcbc0e8 (`signoff sim signoff/habsp.toml loop --corner ff`, parameter files regenerated on the redrawn block) gave model_agreement 8.3 % and model_gain 0.941, and the spur bench at tt on e129ac4 read -60.5 dBc against -42.4 dBc.

## Not done

The main and aux pumps differ by up to 1.66 % at tt and 2.16 % at ff on DN pairs, from a 0.33 to 0.52 fC edge charge of the main pump that was not traced (Main and aux pumps routed alike), against the plan's 1 %. The nominal PFD and pump offset keeps 1.4 ps to its 10 ps bound at tt (-8.6 ps on commit a25d1c4). The 256-cycle hold (benches/hold.sp, `make hold`) stays outside CI, and one sample at tt was run on an earlier drawing. The precharge run was not repeated with the current netlists. The gear-dependent pump charge (0.6 to 5.8 % lower in the fast gear) is not removed. The leg and follower nets of the two pumps are not routed alike, and the x2, x4 and x8 legs of each pump still sit half a pitch off the middle of their row.
