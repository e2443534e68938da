# Oscillator chain

The oscillator is a three-stage differential ring with symmetric loads. Each stage's tail is one fine leg, mirrored from the V-to-I, plus four binary band legs (x1, x2, x4, x8) biased from VBB and switched by BAND0 to BAND3. v2i turns VCTRL into the fine current with a single source-degenerated NMOS (XIN), adds a base current from bias on the fine diode, and sets VBP with a replica half stage at 1/8 scale that copies the fine and band legs. bias is a constant-gm reference on rppd, and it also gives the pump unit currents, VBB and VMID. Two outbuf instances turn P and N into CMOS clocks, one for CLKOUT and one for the divider.

A symmetric-load ring does not run at a frequency proportional to its tail current. In these stages f goes roughly as I^0.7, so a fixed fine current gives fewer MHz/V in the upper bands. We hold Kvco flat in two ways. A 37 fF MIM capacitor across each stage's outputs makes the node capacitance mostly linear, and the V-to-I mirror adds 2.5 % of its tuning current for every band step (four binary legs switched by the BAND bits). At tt every band then tunes 89 to 92 MHz over the control window.

| Block | Ports | Transistors |
|---|---|---|
| bias | EN IREF_M IREF_X IREF_V VBB VMID VDD VSS | 17, and 3 rppd |
| v2i | VCTRL BAND0 BAND1 BAND2 BAND3 VBB IREF EN VBN VBP VDD VSS | 26, and 2 rppd |
| ring | VBN VBB VBP BAND0 BAND1 BAND2 BAND3 EN P N VDD VSS | 50, and 3 cap_cmim |
| outbuf | P N EN OUT VDD VSS | 12 |

Sizes come from ngspice sweeps of the whole chain, not yet from the gm/ID tables.

## Operation

With EN high the fine leg carries about 250 uA in band 0 at VCTRL = 0.3 V (tt), and each band unit adds 33 uA. VBP follows the replica, so the swing is the load's diode voltage at the full tail current (0.45 V in band 0, 0.56 V in band 15). XIN is an NMOS (sg13_lv_nmos, w = 10 um, l = 0.26 um, ng = 2) with 21 kOhm of rppd in its source. Its gate is the only load that v2i puts on VCTRL.

When EN is low, v2i holds VBN at VSS and the ring passes VBB through a gate that pulls the band legs' gates low, so no tail current flows. A weak NMOS holds stage 1 out of balance, so the ring always starts the same way. The input branch and the replica stay biased while EN is low, so that the mirror and VBP are ready when EN rises. The outbufs rest with OUT low.

For VCTRL from 0 V to VDD the frequency rises monotonically in band 0 and band 15 at every corner, and the chain recovers from VCTRL held at VDD or at 0 V. Below about 0.3 V XIN reaches its knee and Kvco falls (88 MHz/V between 0.15 and 0.3 V at tt). Above 0.8 V the frequency still rises, by 18 to 80 MHz up to VCTRL = VDD.

## Results

All figures are schematic runs. The first four rows come from `signoff sim signoff/habsp.toml tuning --corner C` with benches/tuning.sp. The others come from scratch decks built on the same cells and loads as the bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_mhz (band 0, 0.3 V) | 501.7 | 514.1 | 546.3 |
| fmax_mhz (band 15, 0.8 V) | 1214.3 | 1143.7 | 1365.7 |
| overlap_pct | 42.5 | 27.4 | 51.4 |
| band_step_min_pct | 36.6 | 50.3 | 30.7 |
| Kvco over the window, all bands (MHz/V) | 177 to 184 | 113 to 132 | 239 to 249 |
| Band and VCTRL for 900 MHz | 8, 0.50 V | 8, 0.68 V | 5, 0.65 V |
| Kvco at 900 MHz (MHz/V) | 181 | 125 | 249 |
| Highest frequency, band 15 at VCTRL = VDD (MHz) | 1259 | 1162 | 1445 |
| Start-up from EN to within 1 % of final frequency (ns) | 31 | 29 | 28 |
| CLKOUT duty at 900 MHz (%) | 50.4 | 49.9 | 51.8 |
| Supply pushing at 900 MHz (MHz/V) | 605 | 618 | 551 |

At ss band 9 also reaches 900 MHz, at about 0.38 V. CLKOUT and the divider clock stay within 48.3 % to 53.6 % duty from band 0 at 0.3 V up to the highest frequency, at every corner.

Power at 900 MHz, split by block supply:

| Block | tt (mW) | ss (mW) | ff (mW) |
|---|---|---|---|
| ring | 1.96 | 2.08 | 1.84 |
| v2i with replica | 0.10 | 0.11 | 0.11 |
| outbuf, CLKOUT (100 fF) | 0.67 | 0.45 | 1.05 |
| outbuf, divider clock (20 fF) | 0.56 | 0.36 | 0.93 |
| bias | 0.27 | 0.27 | 0.29 |

bias gives IREF_M and IREF_X of 3.68 uA at tt (4.17 uA at ss, 3.56 uA at ff) into a diode-connected NMOS, and the current moves 3 % between port voltages of 0.3 and 0.8 V. VMID is 0.554 V (0.528 V at ss, 0.581 V at ff) with 3.6 to 4.6 kOhm of source resistance, and it charges 26 pF from 0 V to within 0.5 % in 0.62 us at ss.

## The tuning bench

benches/tuning.sp runs 32 transients, one for each band at VCTRL = 0.3 V and 0.8 V. VCTRL comes through 20 kOhm into 0.5 pF, as the filter presents it. Every point starts from the settled operating point with VCO_EN high, where the ring sits balanced, and a 60 fC current pulse on P starts it. Starting every point from VCO_EN would add about 20 ns of bias settling. The frequency is taken from four CLKOUT periods after 8 ns, with a time step of at least 50 points a cycle. A corner takes about 1.6 minutes. The divider hangs on the second output buffer, and divide_errors counts DIV periods that are not 2M CK periods at M = 6 to 9, with band 0 at VCTRL = 0 V and band 15 at VCTRL = VDD. The intermediate `meas` results (lo_first, lo_last, hi_first, hi_last) also appear in the log, and no row judges them.

## Design failures

**The first ring latched.** Both outputs of every stage sat still. Each stage was wired non-inverting from P to P, so the loop of three stages had no net inversion. Swapping the pair's drains made each stage invert. Run: scratch ring deck with ideal tail currents, tt.

**A constant-swing replica stopped the ring.** To make f proportional to I, VBP was driven by a loop that held the replica's swing at 0.5 V. The crossing point of the outputs rose to about 1.1 V, the loads sat in deep triode, the stage gain fell below 2, and the ring did not oscillate at any current. We went back to the plain symmetric replica and moved the correction into the V-to-I. Run: scratch ring deck with an ideal replica amplifier, tt.

**Frequencies read 30 % low.** The first tables were taken 12 to 15 ns after VCO_EN, before the biases had settled. VBP floated to VDD while EN was low and the replica needed about 10 ns to pull it down. The XIN mirror gate settled slowly at 2 uA, and switching IREF pushed the bias PMOS into triode and kicked the shared gate vp. The input branch and the replica now stay biased while EN is low, IREF is no longer switched, and the bench starts every point from the settled operating point. Run: scratch period-versus-time deck, tt, band 15 at 0.3 V, which showed the frequency still moving from 900 to 1540 MHz over 60 ns.

**The tuning range collapsed at ss.** Band 0 tuned only 31 MHz and band 15 only 10 MHz, and adjacent bands did not overlap. The NMOS pass gate that joined IREF to the fine diode had its source at VBN (0.52 V), so the body effect left it little overdrive at 125 C and it saturated. The bias PMOS then went into triode, and the base current fell as VCTRL rose, which cancelled most of the tuning current. IREF now joins VBN through a 260 Ohm rppd, and VBN's pull-down sinks it while EN is low. Run: scratch band table at ss, the same points as the tuning bench.

**The frequency drifted after start-up.** In band 15 the frequency fell 2 % over 15 ns after the ring started. The tail node steps up by 70 mV when the oscillation starts, this couples through the band legs' drain capacitance into their gates (1.4 pF on VBB), and a 33 uA bias diode recharged that with a time constant of 6 to 8 ns. The VBB diode now carries two units (66 uA) and the ring's VBB pass gate is wider, so the time constant is about 3 ns and the error at the bench's measurement window is under 0.1 %. Run: scratch probe deck, tt, band 15 at 0.8 V.

**The stop state drew 0.3 mA too much.** The start-up transistor on stage 1 (1 um wide, minimum length) worked against that output's diode load while EN was low. It is now 0.3 um by 1 um and draws about 20 uA. Run: scratch recovery deck, tt.

## Open points

Supply pushing is about 600 MHz/V, six times the later limit of 100 MHz/V. A 40 mV step on VDD raises the tail current by 4 % at tt. About half of that comes through the bias mirrors and half from the output resistance of the tail legs, whose drains follow the output common mode. Cascoded tails and bias outputs, or the local regulator, would address it.

Kvco changes by a factor of two from ss to ff. The XIN current goes as 1/R, while the ring needs more current for the same frequency when it is hot and slow. The pump current from the same constant-gm bias moves the other way (4.17 uA at ss, 3.56 uA at ff), which recovers part of it in the loop gain.

Phase noise has not been simulated. The ring draws 1.2 mW at 600 MHz and 2.0 mW at 900 MHz (tt), well under its power budget, so there is room to scale it up if the model bench asks for it.

With VCO_EN low and BIAS_EN high the chain draws about 0.32 mA, of which bias takes 0.22 mA.

## Divider in the tuning bench

**The operating point failed with the divider attached.** With the TSPC divider on the clock buffer, Newton, gmin and source stepping all failed at most points, and the frequencies came out empty or NaN. The divider's dynamic nodes have no DC path in many states. Its supply now comes from its own source, which stays at 0 V for the frequency runs and ramps up in the first nanosecond of the divider runs (`alter @vsupdiv[pwl]`), so the operating point never includes the TSPC nodes. Run: signoff sim of the tuning bench, tt.

**One DIV period in three read short at the low end.** At band 0 every M showed one period of the three that missed 2M. RSTB was released at 4 ns, under two CK periods after the divider's supply came up, so the four-stage retiming register had not filled and the first DIV edge came from the reset transient. The reset is now held for 12 ns, five CK periods at the bottom of the range, and the first DIV rising edge then comes 2M + 2 periods after the release. Run: scratch copy of the tuning deck, tt, band 0 at 0 V, M = 6.

**A comparison inside `let` gave an empty vector.** `let miss = (a > 0.5) + ...` printed nothing, because `>` in a `let` line is read as output redirection. The bench uses `if gap > 0.5` blocks instead. Run: scratch ngspice control deck.
