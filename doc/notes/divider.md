# Divider

The divider turns the VCO clock CK into DIV, the feedback clock of the PFD, with N = 2M for M = 6 to 9. It also makes SHARE for the split filter, DIVM for the REF-domain counter and LOCKWIN for the lock detector. It is true single-phase clock (TSPC) logic in one subcircuit, spice/divider.spice, with 148 transistors.

## How it divides

A 2/3 prescaler (flops A and B) runs on CK. It divides by 3 when its modulus control MC is high and by 2 otherwise. A divide-by-3 counter (flops C and D) steps once per prescaler cycle, as A falls, through the count states u, v and w. MC is M0 in state w and M3 in the other two, so one pass of the counter takes M = 6 + M0 + 2 M3 CK periods. M1 and M2 are not used, because for M = 6 to 9 they follow from M3. Since the counter moves as A falls, MC has at least two periods to settle before B samples it.

| M | M3, M0 | Prescaler cycles in u, v, w (CK periods) |
|---|---|---|
| 6 | 0, 0 | 2, 2, 2 |
| 7 | 0, 1 | 2, 2, 3 |
| 8 | 1, 0 | 3, 3, 2 |
| 9 | 1, 1 | 3, 3, 3 |

The toggle flop runs on A gated by count state w (gck = nor(ab, db)), so it flips at the start of every cycle w, once per M periods. The gate cannot glitch, because db only changes while A is low. The toggle output then goes through a four-stage shift register on CK, which gives copies of it delayed by one to four periods. DIV is stage 3, so both DIV edges sit on CK edges and DIV is high for exactly M periods and low for M. Note that every flop runs on the inverted CK, so the divider acts on the falling CK edge.

## SHARE and LOCKWIN

SHARE is nor(stage 1, DIV). It rises as DIV falls and falls as stage 1 rises, two periods before DIV rises, so it is high for M - 2 periods and low for M + 2. Both edges come straight from flops on the same clock, so the guard does not depend on M or on the prescaler. DIV leaves stage 3 through two inverters and SHARE leaves stage 1 through one gate, so the guard comes out slightly over two periods, never under.

LOCKWIN looks at the PFD outputs around each DIV rising edge. UP is sampled as stage 2 rises, one period before DIV rises, and DN as stage 4 rises, one period after. The DN sample is a three-transistor latch that holds while stage 4 is high, because DN cannot rise again in that time. The result is registered as DIV falls, half a reference period away from the REF edges, and LOCKWIN is high when both samples were low. With a PFD reset delay td, a late REF is flagged once it is more than one period minus td behind DIV.

| Event | CK periods after the toggle edge |
|---|---|
| stage 1 rises, SHARE falls | 1 |
| stage 2 rises, UP sampled | 2 |
| DIV rises | 3 |
| stage 4 rises, DN sampled | 4 |
| DIV falls, SHARE rises, LOCKWIN updated | M + 3 |

The table is for the toggle edge that makes DIV rise. The next toggle edge comes M periods later and makes DIV fall.

## Reset

RSTB low sets A through its flop input, holds the counter in state w and holds the toggle high. That is the state right after a toggle edge, and it is the same for every M. While RSTB is low and CK runs, DIV stays high, SHARE low and DIVM high. A acts as the synchroniser for the asynchronous release, because every other flop is clocked from A and cannot move until A has fallen. DIV falls M + 2 periods after the first falling CK edge that sees RSTB high, and rises 2M + 2 periods after it. The two extra periods come from the retiming register, and the logic must allow for them. For example, at 900 MHz and M = 9, a release on a REF edge puts the first DIV rising edge 20 periods later, 2.2 ns after the next REF edge. A release less than about 30 ps before an active edge is taken at the next one.

With CK stopped the dynamic nodes are not held, so DIV and SHARE are only defined while the VCO runs.

## Ports

| Port | Direction | Function |
|---|---|---|
| CK | in | VCO clock from the output buffer, loads one inverter |
| M0, M1, M2, M3 | in | divide ratio, static; only M0 and M3 are used |
| RSTB | in | active low reset, asynchronous release |
| UP, DN | in | PFD outputs, active high |
| DIV | out | feedback clock, N = 2M, high for M periods |
| DIVM | out | one rising edge per M periods, for counting |
| SHARE | out | high from DIV falling to two periods before DIV rising |
| LOCKWIN | out | REF within one period of DIV rising, updated as DIV falls |
| VDD, VSS | supply | |

## Devices

| Part | Transistors |
|---|---|
| CK and reset inverters | 4 |
| prescaler A and B with buffers | 28 |
| modulus control pass gates | 4 |
| counter with DIVM driver | 26 |
| toggle and its clock gate | 15 |
| retiming register and DIV buffer | 40 |
| SHARE gate | 4 |
| LOCKWIN samples and register | 27 |
| total | 148 |

## Results

The highest clock comes from a scratch sweep with an ideal 50 ps clock straight on CK and 10 fF on each output, searched in steps of 2 to 4 %. A frequency passes when all four ratios divide by 2M for two periods after a release, DIVM has period M, the first DIV fall comes M + 2 periods after the first active edge plus under 0.6 ns, and SHARE has one pulse per DIV period with a guard of 1.85 to 2.4 periods. The other figures are from benches/divider.sp, run by hand at each corner.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| highest clock, all M (GHz) | 3.75 | 2.45 | above 5.1 | 2.2, 1.6, 2.6 |
| divide_errors, high clock and 300 MHz | 0 | 0 | 0 | 0 |
| share_guard_min, share_guard_max (periods) | 2.015, 2.084 | 2.021, 2.092 | 2.007, 2.063 | at least 2 |
| share_guard_periods at 900 MHz | 2.031 | 2.034 | 2.016 | |
| release_fall_periods at 900 MHz, M = 9 | 11.26 | 11.36 | 11.18 | M + 2 plus delay |
| lockwin_in, lockwin_out | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| power_uw at 900 MHz, M = 9 | 113 | 100 | 128 | 1500 at tt |
| ck_input_ff | 7.2 | 6.9 | 7.5 | under 20 |

At 300 MHz, ss (125 C), every ratio divides correctly. DIV, SHARE and DIVM stay within 15 mV of their rails between edges. The retiming stage outputs dip by up to 0.21 V at each clock edge while they hold high, which is the usual TSPC third-stage glitch, and nothing downstream responds to it.

## Testbench

benches/divider.sp releases RSTB and checks division for M = 6 to 9 at a high clock and at 300 MHz. The high clock is the design target of the corner, which the deck reads from the supply: 2.6 GHz at 1.26 V (ff), 1.6 GHz at 1.14 V (ss) and 2.2 GHz otherwise. The last run, at 900 MHz and M = 9, feeds PFD-like UP and DN pulses with REF half a period early, one and a half periods late, half a period late, one and a half periods early, and on time. CK, RSTB, UP and DN come through kit buffers. The divider has a supply of its own for the power figure, and a short run with a 2 ps step gives the CK charge per rising edge. A run takes three to four minutes.

| Figure | Meaning |
|---|---|
| divide_errors | DIV periods that miss 2M, DIVM spans that miss 3M, and releases whose first DIV fall misses M + 2 periods |
| share_guard_min, share_guard_max | SHARE fall to DIV rise over all runs, in CK periods |
| share_guard_periods | the same in the 900 MHz run |
| release_fall_periods | first falling CK edge after the release to the first DIV fall, 900 MHz, M = 9 |
| lockwin_in | LOCKWIN after the three cases with REF within half a period |
| lockwin_out | LOCKWIN after either case with REF one and a half periods away |
| power_uw | divider supply power in the 900 MHz run |
| ck_input_ff | charge into CK per rising edge over VDD |

## Design failures

**Toggle on the counter output.** DIV fell M + 1 periods after the release instead of M, and the SHARE guard grew to three periods, at 2.2 GHz. The toggle was clocked by counter bit C, so the path from CK through A, two buffers, C and the toggle to the retiming flop took 430 ps against a 455 ps period. The toggle now runs on A gated by the count state, one flop delay shorter. Run: scratch speed sweep, tt, 2.2 GHz.

**Modulus control one period after the counter.** M = 7 divided by 6 and M = 8 by 7 at 2.2 GHz, while M = 6 and 9 (constant MC) were right. The counter advanced as A rose, and B sampled MC one period later through the counter flop, an inverter, the pass-gate mux and another inverter, about 480 ps. The counter now advances as A falls, which gives MC two periods. Run: scratch speed sweep, tt, 2.2 GHz, M = 7 and 8.

**SHARE straight from a flop output.** SHARE dipped 160 mV at each clock edge while high, and with 25 fF on it the guard fell to 1.96 periods. The third TSPC stage briefly pulls down at each clock edge while its output stays high, and its weak drive set the SHARE edge. Every output now leaves through a static gate. Run: scratch sweep with 1, 10 and 25 fF on SHARE, tt 900 MHz and ff 2.6 GHz.

**SHARE decoded from the counter.** The guard collapsed to one period at 2.3 GHz for M = 8 and 9, and later at 2.0 GHz at ss for M = 6 and 7. The counter state that marks the last two states before the toggle settles about 320 ps after the edge at tt, and the decode then had to pull up a flop input stage that only conducts for half a period. A cycle label flop and a wider decode moved the limit but did not remove it. The toggle is now retimed by the four-stage register, and SHARE is nor(stage 1, DIV), with no decode left. Run: scratch speed sweep, tt 2.3 GHz and ss 2.0 GHz.

**Gated clock one inverter too deep.** At ss, 1.7 GHz, DIV glitched right after the release and division stopped at 1.66 GHz. The gated clock was a NAND and an inverter on a buffered copy of A, and the retiming flop sampled the toggle 112 ps after it moved. The gate is now nor(ab, db) straight from the prescaler flop. Run: scratch speed sweep, ss, 1.7 GHz, M = 9.

**Guard slightly short.** The guard was 1.886 periods at 2.2 GHz and 1.98 at 900 MHz (tt). SHARE fell through an inverter and the NOR after stage 1, DIV through one inverter after stage 3. The toggle is now stored inverted, so stage 1 gives the toggle directly to the NOR, and DIV is buffered by two inverters. Run: scratch speed sweep, tt, 2.2 GHz and 900 MHz.

**Glitches on the retiming stages.** At ss, 300 MHz, stage 4 dipped 0.41 V at each clock edge while high. That is enough to open the pull-up of the DN sample latch after DN has fallen. The second stage of each retiming flop was widened and the third-stage pull-down narrowed, which brought the dips to 0.13 to 0.21 V. Run: scratch low-frequency check, ss, 300 MHz, M = 6 and 9.
