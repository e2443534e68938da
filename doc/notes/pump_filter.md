# PFD, pumps and split filter: design notes

## Design

The PFD (spice/pfd.spice) has one half per input. Node A of each half is precharged while its input is low, and node B falls on the rising edge, which gives UP or DN. When both halves have fired, an AOI gate starts the reset through an rhigh resistor into the gates of XP4 and XN4, which pull B back up. An inverter from the same node clears A. The reset delay td is mostly this RC. rhigh was chosen for its negative temperature coefficient, because it offsets the gates slowing with temperature, so td stays inside 250 to 400 ps from ff to ss. UP goes through two inverters and UPB through a pass gate and one inverter, so the two paths have matched delays.

Each pump (spice/pump.spice) has binary sink and source legs (x1, x2, x4, x8 of 3.6 uA) behind a shared cascode, with current steering between OUT and a dummy node DUM. DUM is held at OUT by two 5T followers in parallel (NMOS and PMOS input, so one of them has headroom anywhere in the window) and by a 0.6 pF reservoir plate. EN takes the cascode gates to the rails.

pump_filter (spice/pump_filter.spice) holds the shared bias, two pumps and the filter. IREF_M and IREF_X each drop about 0.25 V across their own rhigh resistor and then meet on one 7.2 uA diode node. That drop is also the NMOS cascode gate voltage. The main and aux pumps use the same mirror, so the split of current between the two inputs does not matter. The aux pump is enabled by EN and the retimed gear.

The filter (spice/split_filter.spice) contains the four cmim plates, the sharing, joining and precharge transmission gates, an always-on weak equaliser between the integral halves, and the switch driver. GEAR and PRE are retimed by two sg13g2_dfrbpq_1 on the rising edge of SHARE. PRE also resets both flops, so it acts without SHARE running.

| pump port | meaning |
|---|---|
| UP UPB DN DNB | steering inputs from the PFD |
| M0..M3, M0B..M3B | leg selects and their complements |
| EN ENB | pump enable and complement |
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

Device counts are 60 transistors in the PFD (plus one rhigh) and 189 in pump_filter (2 x 36 in the pumps, 27 in bias, switches and the V-to-I placeholder, and 90 in kit cells, of which the two flops take 64).

## Results

All runs are plain ngspice on the schematics, with wire loads, the V-to-I placeholder (sg13_lv_pmos w=4u l=1u) on VCTRL, and REF, DIV and SHARE through sg13g2_buf_2 from 200 Ohm sources. The PFD figures come from the deck pfd_tb2 (PFD loaded by pump_filter, 10 fF of divider input and 8 fF of wire on each output). The pump currents come from idc (VCTRL and Cp_b held by sources, fast gear, static UP or DN). The filter figures come from filt (PFD and pump_filter, 1 ns REF lead, M = 9, SHARE with 900 MHz timing), and precharge from pre (VMID through 5 kOhm, all four nodes starting at 0 V).

| Figure | tt | ss | ff |
|---|---|---|---|
| td, UP width with aligned edges (ps) | 332 | 381 | not run |
| UP to DN skew, rising and falling (ps) | 4.8, 2.2 | 6.4, 3.2 | not run |
| UPB to UP and DNB to DN skew, worst (ps) | 10.6 | 13.0 | not run |
| Icp at M = 9 and 6, VCTRL 0.55 V (uA) | 32.5, 21.9 | 32.6, 22.0 | 32.7, 22.0 |
| UP/DN mismatch over 0.3 to 0.8 V, M = 6 and 9, worst (%) | 0.80 | 2.06 | 0.83 |
| main/aux mismatch, nominal devices (%) | 0.002 | 0.002 | 0.001 |
| IREF_M and IREF_X voltage (V) | 0.60 | 0.60 | 0.56 |
| VCTRL step per ns, normal gear (mV) | 67 | 68 | 69 |
| VCTRL step per ns, fast gear (mV) | 135 | 134 | 139 |
| VCTRL after sharing per ns, normal gear (mV) | 1.15 | 1.07 | 1.28 |
| halves differ before the return to normal gear (mV) | 0.76 | 0.98 | 1.38 |
| VCTRL move at the return (mV) | -0.48 | -0.63 | -0.68 |
| precharge error at 0.7 us, from 0 V (mV) | 4 to 5 | 8 to 11 | 1 to 2 |
| SHARE fall to sharing switch open, NMOS and PMOS gate (ps) | 102, 56 | 142, 76 | 74, 40 |
| SHARE rise to sharing switch closed, NMOS and PMOS gate (ps) | 96, 47 | 136, 68 | 70, 36 |

The sharing switches open at most 142 ps after SHARE falls (ss), so a REF lead of up to about 2 ns still lands in the sampling phase at 900 MHz.

The filter figures were taken with the PFD as it was before the last fix below (reset inverter skewed, rhigh 4.3 um to 3.8 um). The PFD rows come from the final netlist, and its ff run did not finish. With the earlier reset inverter, td at ff was 266 ps, and the PFD fired twice at ff.

## Design failures

**PFD never fired.** In pfd_tb at tt, UP stayed low. The keeper on A was gated by B, and B is high both in the armed state and after reset, so the keeper pulled A low as REF rose. A now has its own weak staticizer.

**td too long and too spread.** In pfd_tb without any delay element, td was 430 ps at tt, 604 ps at ss and 303 ps at ff. The reset loop had five loaded gate stages, and gate delay spreads by 2.0 from ff to ss, against 1.6 allowed by the 250 to 400 ps window. With rppd and cmim the RC part still spread by 1.5. The loop was cut to three stages (B, AOI, RC into XP4 and XN4), and the resistor became rhigh, whose negative temperature coefficient offsets the slower gates at 125 C. XP4 was made strong against XN4 so that B trips early on the RC ramp.

**UPB led UP by 30 ps.** In pfd_tb2 at tt, with the pump inputs as load, UPB rose 32 ps before UP fell. The UP output inverter was too weak for the divider input. Its NMOS went to 1.5 um and the pass gate to 0.35 um, which leaves 13 ps at worst.

**PFD fired twice at ff.** In filt at ff, every aligned cycle after the fast gear showed UP and DN pulsing again 0.5 ns after reset, and VCTRL lost about 0.4 mV per cycle. The RC node turns back at 0.45 to 0.55 V, and a plain inverter from it never gave a full reset pulse to A at ff. That inverter is now skewed high (2 um PMOS, 0.2 um NMOS) and rhigh is shorter (4.3 um to 3.8 um) to restore td.

**Pump current slope was a bench error.** In idc at tt the output current seemed to change by 2.6 % across the window. Ci_a had been precharged to 0.55 V and was still settling through the sharing switch 300 ns later. The bench now precharges VMID to the held VCTRL.

**Pump sources in triode.** In idc at tt, DN rose from 31.9 to 33.5 uA over the window. The 1.5 um by 2 um sources had 0.12 to 0.15 V across them, below their saturation voltage. They were widened to weak inversion (4 um per unit), and the cascode gate voltage now comes from the rhigh drop.

**IREF port at 0.32 V.** With the port on the gate of a low-voltage cascode diode, IREF_M sat at 0.316 V at tt, at the lower limit. The rhigh drop now lifts the port to 0.56 to 0.60 V.

**Dummy node collapsed.** In filt at tt, a 1 ns UP pulse pulled DUM from 0.55 to 0.11 V, because the 3.6 uA buffers could not absorb the unsteered DN current. When DN switched in, its cascode node shared charge with VCTRL, and the step was 42 mV per ns instead of 65. The buffers now have three-unit tails, DUM has a 0.6 pF plate, and the cascodes and switches are smaller. The step is 67 mV per ns.

**Smaller cascode lost the window at ss.** After that change, idc at ss gave 4.5 % UP/DN mismatch at 0.3 V (M = 9). A longer rhigh (21 um to 25 um) raised the source headroom, which gives 2.1 %.

**Precharge too slow.** In pre at tt, Ci was still 21 mV short of VMID at 0.7 us with 0.5 um switches. The Ci precharge gates are now 2 um and 4 um. Most of what is left comes from 5 kOhm into 26.5 pF.

## Not done

The filter and pump runs were not repeated after the final PFD fix. Mismatch samples, the crossings of corners, the 256-cycle fast-gear hold with mismatch (design review R6) and leakage at 125 C were not run. The static phase deck benches/pfd_pump.sp has not been run through signoff.
