# PFD: design notes

## Design

The PFD (spice/pfd.spice) is a static NAND tristate detector. Each input has two NAND set-reset latches. The arm latch (au, abu) is set while its input is low. The output latch (qu, qbu) is set by a NAND3 of the input, the arm latch and clrb, so only a rising edge that follows a low phase sets it. UP and DN follow qbu and qbd. When both output latches are set, a delayed clear (clrb) resets all four latches. An input that is still high after the clear cannot set its latch again before it has been low, so a REF or DIV edge that arrives while its own output is already high is ignored, as in any tristate PFD. EN low holds clrb low and so keeps both outputs off. Every gate is a static CMOS gate, so each state holds for any time at 125 C.

| Port | Meaning |
|---|---|
| REF, DIV | rising edges compared |
| EN | low holds the PFD reset (UP and DN low) |
| UP | REF leads (to the source steering of both pumps and to the divider) |
| DN | DIV leads (to the sink steering of both pumps and to the divider) |
| VDD, VSS | supplies |

### Reset delay

We need td (the width of UP and DN with aligned inputs) inside 250 to 400 ps at every corner. The gates alone cannot do that, because a gate delay changes by a factor of 2.0 from ff to ss (see the sizing table below), while the window allows 1.6. The delay element is therefore an RC that changes little over the corners, and the loop around it is arranged so that most of the gate delay cancels.

The node rd is a NAND of qu and qd with rhigh (0.5 um by 3.6 um, about 10 kOhm) in its pull-down and a 1 um by 1 um NMOS gate as its capacitor. Once both latches are set, rd ramps down through rhigh, a NAND with EN squares it (its 2 um PMOS makes it trip early on the ramp), and a large inverter drives clrb low. As soon as qu or qd has cleared, the parallel PMOS devices pull rd back up without the resistor, so the clear ends quickly but never before a latch has flipped. The arm latches clear one gate after clrb falls, well before the release.

Two effects hold td together:
- The ramp starts at qu, one gate before qbu falls and UP rises, so that gate delay is subtracted from the squaring, clear and latch delays that follow.
- rhigh has a sheet resistance of 1360 Ohm at tt, 1700 at wcs and 1020 at bcs, and a temperature coefficient of -2300 ppm/K. At ss (wcs, 125 C) it comes to about 1350 Ohm and at ff (bcs, -40 C) to about 1190 Ohm. The gate capacitance of the NMOS capacitor is 15 % larger at ff than at ss, which partly makes up for the lower resistance at ff.

With this arrangement td moves by a factor of 1.33 from ff to ss (pfd bench).

### Outputs

UP comes from qbu through a pass gate (always on) and one inverter, and DN from qbd in the same way. The PFD has no complement outputs. Each pump makes its own from UP and DN, so no offset depends on the skew between a true and a complement wire (pump and filter notes, Design). UP carries one sg13g2_nand2_2 input in each pump, and DN two, with the divider input and wire on both. The DIV half now has the pass gate and qbd NAND of the REF half, and its output inverter is wider (2.2 um NMOS and 4.4 um PMOS against 1.8 and 3.6 um for UP), because DN carries twice the gate load. With the earlier DIV half (1.6 um inverter, smaller pass gate and NAND), DN lagged UP by up to 19.1 ps at tt, 26.0 ps at ss and 14.5 ps at ff (pfd bench, commit c3ca55d).

The PFD has 63 transistors (one of them the capacitor on rd) and one rhigh, against 60 and one rhigh in the dynamic PFD it replaced.

## Sizing

The sizes come from the inverter delay table and the gm/ID tables of build/sizing (habsp_gmid, tables built at each corner). These are the queries behind them.

| Query | Answer | Sized |
|---|---|---|
| `habsp_gmid delay --wn 1 --load 10f --corner tt` (and ss, ff) | tphl 37.7 ps tt, 54.5 ps ss, 27.0 ps ff | gate spread of 2.0 from ff to ss, so td must be set by an RC |
| `habsp_gmid point --type pmos --l 0.13 --gmid 5 --w 2.5 --corner tt` | Cgg/W 1.462 fF/um | UP load of the earlier pumps (steering PMOS, 6 um in all) |
| `habsp_gmid point --type nmos --l 0.13 --gmid 5 --w 1.2 --corner tt` | Cgg/W 1.759 fF/um | DN load of the earlier pumps (steering NMOS, 2.4 um in all) |
| `habsp_gmid point --type nmos --l 1 --gmid 5 --w 1.2 --corner tt` (and ss, ff) | Cgg/W 8.98 fF/um tt, 8.34 ss, 9.57 ff | XCRD, about 9 fF on rd, larger at ff |
| `habsp_gmid delay --wn 1.8 --load 27f --corner tt` | tplh 41.8 ps, tphl 44.2 ps, trise 63.0 ps | UP inverter XNOU/XPOU |
| `habsp_gmid delay --wn 1.6 --load 22f --corner tt` | tplh 39.8 ps, tphl 42.6 ps, trise 58.7 ps | DN inverter XNOD/XPOD |
| `habsp_gmid delay --wn 3 --load 20f --corner tt` (and ss, ff) | tphl 29.9 ps tt, 42.9 ps ss, 21.5 ps ff | clrb driver XNCL (twelve gate inputs) |

The output inverters were then trimmed in the pfd bench for the skews below, and rhigh was set in the same bench for td.

## Results

The pfd bench (benches/pfd.sp) drives REF and DIV through sg13g2_buf_2 from 200 Ohm sources, aligned at 50 MHz. The PFD is loaded by the extracted pump_filter (M = 9, normal gear, SHARE with 900 MHz timing, the V-to-I input on VCTRL, pumps and VMID fed from the bias block) and by 10 fF of divider input and 8 fF of wire on UP and DN. Skews are taken at VDD/2 on the second and third aligned edges. The runs are `signoff sim signoff/habsp.toml pfd --corner C -j 1` on commit 6bb1023 (ss on its netlists before a comment change).

| Figure | tt | ss | ff |
|---|---|---|---|
| pfd_td_ps (UP and DN width, aligned inputs) | 345.7 | 378.1 | 284.0 |
| UP width, DN width (ps) | 345, 346 | 378, 378 | 284, 285 |
| pfd_up_dn_skew_ps (worst of rising and falling) | 9.8 | 12.6 | 7.5 |
| pfd_min_swing_pct (smaller peak of UP and DN) | 101.6 | 101.6 | 101.9 |
| bench_cpu_s | 108.3 | 110.0 | 96.7 |

Both outputs reach full swing with aligned inputs, so the pumps turn fully on before the clear and there is no dead zone. The limits for these figures are td of 250 to 400 ps and 20 ps of skew. No row judges this bench. DN lags UP by 7 to 13 ps, a shift of both edges rather than a change of width.

With the pumps, the PFD and the extracted pump_filter give a nominal static phase (signed_phase_ps) of -2.3 ps at tt, -1.6 ps at ss and +7.3 ps at ff (pfd_pump bench with nominal devices, `--samples 0`, commit 6bb1023). The bench, its mismatch samples and the trim behind these figures are described in the pump and filter notes.

Earlier figures, with the UPB and DNB outputs and the schematic pumps (same bench, tt, ss, ff): pfd_td_ps 341.7, 372.8 and 279.9, pfd_up_dn_skew_ps 5.6, 7.3 and 4.1, and a complement skew of 8.5, 11.2 and 6.4 ps. With the drawn pump_filter and the bias block the complement skew read 41.86 ps at tt (commit d3ec7a3).

A scratch run at ss and ff with DIV at 41.7 MHz against a 50 MHz REF (24 ns period) and EN pulsed low for 15 ns showed UP growing by 4 ns a cycle and held across REF low phases, DN at td, no pulse while EN was low, and the first pulse after EN on the next REF edge.

## Design failures

**First static version, td twice too long.** In the pfd bench, td was 753 ps at tt, 911 ps at ss and 601 ps at ff. The reset NAND drove rhigh (10 um) into one inverter that also drove the twelve transistor gates on clrb, and the clear and latch gates took about 360 ps at tt on the slow edge. Fitting td = k G + m R over the corners gave a gate part G of 360 ps. The gate part had to shrink before rhigh could set td.

**Slow clear edge left qbu half way.** With rd taken straight to clrb (no squaring), the slow edge turned the qbu NAND's PMOS on while it was still pulling down. In a wave run at tt, qbu fell only to 0.27 V and UP reached 1.15 V with a shape set by the ramp. The ramp now goes through a NAND and an inverter before clrb.

**Reset released on qbu fired twice.** With the release path gated by qbu, the clear ended as soon as qbu rose, before qu had fallen. In a wave run at tt, clrb went only to 0.25 V for about 100 ps, qu stayed high, and both outputs pulsed again when clrb returned. The release now waits for qu and qd.

**Complement skew of 54 to 73 ps.** The first pass gate (0.5 um NMOS and PMOS) passed the rising edge of qbu slowly, so UP fell 54 ps (tt) and 73 ps (ss) after UPB rose. The pass gate went to 0.6 um NMOS and 1.5 um PMOS.

**UP/DN skew of 27 ps at ss.** Widening the UP inverter to 2.5 um (and narrowing the DN inverter to 1.3 um) made UP later, not earlier, because the pass gate hands the inverter's gate capacitance to qbu and the qbu NAND slowed. qbu fell 7 ps after qbd at tt. The pass gate and the qbu NAND of the REF half were scaled up with the UP inverter instead (pass gate 0.65/1.5 um, qbu NAND 2.5 um PMOS and 1.8 um NMOS).

**Complement skew as an offset trim (design review W1).** The earlier pumps drove the source OUT switch from UP and its dummy from UPB, but the sink OUT switch from DNB and its dummy from DN, so the make-before-break overlap fell on UP's leading edge and on DN's trailing edge. Any change in complement skew became net charge. The PFD kept UPB and DNB slow on purpose to cancel this (inverters cut to 0.55 and 0.4 um NMOS), which held on the schematic (1.2 ps at tt) but not with the drawn wiring. The nominal PFD and pump offset on the extracted block read -43.8 ps at tt (pfd_pump, `--samples 0`, commit b24b61d), and the 20 samples of run ci15 18.8 to 74.2 ps. The complement outputs are gone, and each pump now makes its own complement from UP or DN, with a cross-coupled pair on each side (pump and filter notes).

## Earlier dynamic PFD

The first PFD was a precharged dynamic circuit with keepers. Its td was 332 ps at tt and 381 ps at ss, its ff run in the filter deck never finished, and an earlier version fired twice at ff. Three of its twenty ss mismatch samples in pfd_pump stopped with "timestep too small". It was replaced by the static design above. The failures met on the way were these:
- It never fired at first, because the keeper on the precharged node was gated by a node that is high both when armed and after reset.
- Without a delay element its td spread from 303 ps (ff) to 604 ps (ss) over five loaded gate stages.
- UPB led UP by 30 ps until the UP output inverter was widened.
- At ff its RC reset node turned back at 0.45 to 0.55 V, so the plain inverter after it never gave a full reset pulse, and UP and DN pulsed twice.

## Not done

The PFD has not been run at the crossings of the corners (slow and cold, fast and hot at low supply), and td and the skews were not taken with mismatch. The mismatch samples of the PFD with the pumps are in the pump and filter notes.
