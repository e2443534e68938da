# Divider

The divider turns the VCO clock CK into DIV, the feedback clock of the PFD, with N = 2M for M = 6 to 9. It also makes SHARE for the split filter, DIVM for the REF-domain counter and LOCKWIN for the lock detector. It is true single-phase clock (TSPC) logic in one subcircuit, spice/divider.spice, with 155 transistors.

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

RSTB low puts the divider into the state it would reach two periods after a toggle edge: the counter in state u, B low, the toggle high and A at the inverse of M0. While RSTB is low and CK runs, the retiming register fills with the toggle's high level, so DIV is high, SHARE low and DIVM low. The first falling CK edge that sees RSTB high then acts as an ordinary edge. DIV falls M periods after it and rises 2M periods after it, each plus the clock-to-DIV delay. For example, at 900 MHz and M = 9 the first DIV rising edge comes 18 periods (20 ns) after the first active edge, plus 0.17 to 0.33 periods (0.19 to 0.36 ns) over the corners. A release on a REF edge therefore puts the first DIV rising edge one reference period later, behind the next REF edge only by the wait for the first active edge (the release time below plus up to one period) and the delay.

A depends on M0 because the w cycle, the first one after a toggle edge, lasts 2 + M0 periods. Two periods after the toggle edge the prescaler sits in the last period of that cycle when M0 is high, and at the start of the next cycle when M0 is low. We checked every static state of A, B, C, D, the toggle and the retiming stages on a cycle model, with A and B also allowed to follow M0 or M3, and only this one gives the first rising edge 2M periods after the release at all four ratios. Note that the reset values of the toggle and the retiming stages alone cannot move DIV, because DIV's edges lie three periods after the toggle edges and the counter's phase sets those.

With M0 low, A is set through its input stage as before. With M0 high, the precharge of pa_y is cut and pa_y is pulled low, which holds ab high through a static path. Since ak is the complement of a, it sits at M0, so the counter flops see their clock held high for M0 = 1 and low for M0 = 0. With ak high their second stages evaluate, so the inputs of those stages are held as well. The toggle clock gck = nor(ab, db) stays low because d is low, and one device holds the toggle output.

DIVM stays low while RSTB is low, so the release makes no DIVM edge. The first DIVM rising edge comes 2, 3, 3 and 4 periods after the first active edge for M = 6, 7, 8 and 9, and one follows every M periods. The logic counts DIVM only after the release.

A is still the only flop that takes the release, because every other flop is clocked from A or from the gated toggle clock, and neither moves until A does. A release must reach the pins some time before a falling CK edge to be taken at that edge. Otherwise it is taken one period later, never half-way. The table gives the time, measured in 20 ps steps of the release against a buffered clock. The release is taken at the edge above the upper figure and at the next edge below the lower one.

| Corner, clock | M0 = 0 (M = 6, 8) | M0 = 1 (M = 7, 9) |
|---|---|---|
| tt, 2.2 GHz | 57 to 78 ps | 78 to 96 ps |
| ss, 1.6 GHz | 90 to 109 ps | 109 to 131 ps |
| ff, 2.6 GHz | 35 to 56 ps | 35 to 56 ps |

We also asserted RSTB from a running divider at every count phase, M = 6 to 9, held it for 30 periods and released it. Every case held DIV high, SHARE and DIVM low, and gave the first edges above, at tt, ss and ff.

With CK stopped the dynamic nodes are not held, so DIV and SHARE are only defined while the VCO runs.

## Ports

| Port | Direction | Function |
|---|---|---|
| CK | in | VCO clock from the output buffer, loads one inverter |
| M0, M1, M2, M3 | in | divide ratio, static; only M0 and M3 are used |
| RSTB | in | active low reset, asynchronous release |
| UP, DN | in | PFD outputs, active high |
| DIV | out | feedback clock, N = 2M, high for M periods |
| DIVM | out | one rising edge per M periods, for counting, low during reset |
| SHARE | out | high from DIV falling to two periods before DIV rising |
| LOCKWIN | out | REF within one period of DIV rising, updated as DIV falls |
| VDD, VSS | supply | |

## Devices

| Part | Transistors |
|---|---|
| CK and reset inverters | 4 |
| prescaler A and B with buffers | 32 |
| modulus control pass gates | 4 |
| counter with DIVM driver | 30 |
| toggle and its clock gate | 14 |
| retiming register and DIV buffer | 40 |
| SHARE gate | 4 |
| LOCKWIN samples and register | 27 |
| total | 155 |

## Sizing of the reset

The reset devices were sized with the inverter delay table (`build/bin/habsp_gmid delay`). Each query is an inverter with a PMOS twice the NMOS width.

| Query | tt | ss | ff |
|---|---|---|---|
| `delay --wn 0.5 --load 5f`, tphl | 39.0 ps | 56.8 ps | 27.6 ps |
| `delay --wn 1 --load 5f`, tphl | 28.9 ps | 41.5 ps | 20.6 ps |
| `delay --wn 0.5 --load 2f`, tplh | 24.4 ps | 34.9 ps | 17.2 ps |
| `delay --wn 0.5 --load 4f`, tplh | 31.1 ps | 44.4 ps | 22.0 ps |

The reset inverter now drives seven gates and its wire, about 5.5 fF. The table's delay goes as t0 + kC/Wn, so the first two rows give about 77 ps at ss for the old 0.3 um NMOS and 52 ps for 0.6 um, which we took (0.84 um PMOS). The precharge of pa_y now passes two 1.2 um PMOS in series, the drive of the single 0.6 um device it replaces. The last two rows give 4.7 ps per fF for a 1 um PMOS at ss, so the 4 fF on pa_y precharges in about 57 ps through 0.6 um, against 312 ps of precharge phase at 1.6 GHz. The hold devices only keep static levels, so they are minimum size.

## Results

The highest clock comes from a scratch sweep with an ideal 50 ps clock straight on CK and 10 fF on each output. A frequency passes when all four ratios divide by 2M for two periods after a release, DIVM has period M, the first DIV fall and rise come M and 2M periods after the first active edge plus under 0.6 ns, and SHARE has a guard of 1.85 to 2.4 periods. The other figures are from benches/divider.sp. They were first run by hand with plain ngspice at each corner, and `signoff sim signoff/habsp.toml divider` at tt, ss and ff with the ratio-change runs added gave the same values to the digits shown.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| highest clock, all M (GHz) | 3.4 | 2.45 | above 5.1 | 2.2, 1.6, 2.6 |
| divide_errors, high clock and 300 MHz | 0 | 0 | 0 | 0 |
| share_guard_min, share_guard_max (periods) | 2.013, 2.083 | 2.022, 2.090 | 2.008, 2.062 | at least 2 |
| share_guard_periods at 900 MHz | 2.029 | 2.034 | 2.015 | |
| release_rise_periods at 900 MHz, M = 9 | 18.236 | 18.325 | 18.170 | 2M plus delay |
| release_fall_periods at 900 MHz, M = 9 | 9.260 | 9.365 | 9.181 | M plus delay |
| divm_held | 0 | 0 | 0 | 0 |
| lockwin_in, lockwin_out | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| power_uw at 900 MHz, M = 9 | 116 | 102 | 131 | 1500 at tt |
| ck_input_ff | 7.2 | 6.8 | 7.5 | under 20 |
| ratio_change_errors | 0 | 0 | 0 | 0 |

The first rise comes 2M periods plus 0.57 to 0.58 periods after the first active edge at 2.2 GHz (tt), 0.58 at 1.6 GHz (ss) and 0.49 at 2.6 GHz (ff), and plus 0.06 to 0.12 periods at 300 MHz, for every M. At tt the sweep also passes at 2.6, 3.0, 3.25 and 3.75 GHz, but at 3.5 GHz the SHARE guard dips to 1.73 periods for M = 6, 8 and 9. The previous reset shows the same dip at 3.5 GHz (1.77 to 1.96 periods), so the new reset does not cause it. At ss the sweep passes at 2.3 and 2.45 GHz and fails at 2.6 GHz.

After a change of M inside the one-period reset, the first DIV rise came 2M plus 0.57 to 0.58 periods after the first active edge at 2.2 GHz (tt), 0.58 at 1.6 GHz (ss) and 0.49 at 2.6 GHz (ff), and 2M plus 0.25, 0.36 and 0.18 periods at 900 MHz, as after a plain release, for all four changes. No DIV period after the release missed the new 2M.

At 300 MHz, ss (125 C), every ratio divides correctly. DIV, SHARE and DIVM stay within 15 mV of their rails between edges. The retiming stage outputs dip by up to 0.21 V at each clock edge while they hold high, which is the usual TSPC third-stage glitch, and nothing downstream responds to it.

## Testbench

benches/divider.sp holds RSTB low for three clock periods, releases it and checks division for M = 6 to 9 at a high clock and at 300 MHz. The high clock is the design target of the corner, which the deck reads from the supply: 2.6 GHz at 1.26 V (ff), 1.6 GHz at 1.14 V (ss) and 2.2 GHz otherwise. The last run, at 900 MHz and M = 9, feeds PFD-like UP and DN pulses with REF half a period early, one and a half periods late, half a period late, one and a half periods early, and on time. CK, RSTB, UP and DN come through kit buffers. The divider has a supply of its own for the power figure, and a short run with a 2 ps step gives the CK charge per rising edge.

Four ratio-change runs follow, for M going 9 to 6, 6 to 9, 7 to 8 and 8 to 7 (every bit of M changes), each at the corner's high clock, where the counter has the least slack. The 900 MHz runs of the first version (figures above) were dropped to keep CI under its time, as they added about 1.6 CPU minutes a corner. The divider is released as in the division runs and counts two DIV periods at the first M. RSTB is then pulled low for 20 ns, one REF period, starting two periods into a count. M moves half-way through that pulse, as the logic moves it on the falling REF edge, and RSTB rises again half a period before a falling CK edge. The run then checks the last DIV period before the reset, the held state a quarter period before the release, and after the release the first DIV fall and rise, two DIV periods and three DIVM periods, all against the new M with the limits of the division runs. Their misses are the figure ratio_change_errors, which no row judges. Each M bit is driven through a step source in series with its DC source and RSTB through a pulse source in series with its PWL, and these sources are zero in every earlier run.

signoff runs the deck as the bench `divider` (`signoff sim signoff/habsp.toml divider --corner tt`), which supplies the header with the corner's models, `vdd`, the temperature, the kit standard cells and spice/divider.spice. A corner takes about 4.9 CPU minutes with the ratio-change runs (tt).

| Figure | Meaning |
|---|---|
| divide_errors | DIV periods that miss 2M, DIVM spans that miss 3M, releases whose first DIV fall misses M periods or whose first rise misses 2M periods (each allowed 0 to 0.9 period of delay), and held states with DIV low, SHARE high or DIVM high a quarter period before the release |
| share_guard_min, share_guard_max | SHARE fall to DIV rise over all runs, in CK periods |
| share_guard_periods | the same in the 900 MHz run |
| release_rise_periods | first falling CK edge after the release to the first DIV rise, 900 MHz, M = 9 |
| release_fall_periods | the same to the first DIV fall |
| divm_held | 1 when DIVM was high while RSTB was low, in the 900 MHz run |
| lockwin_in | LOCKWIN after the three cases with REF within half a period |
| lockwin_out | LOCKWIN after either case with REF one and a half periods away |
| power_uw | divider supply power in the 900 MHz run |
| ck_input_ff | charge into CK per rising edge over VDD |
| ratio_change_errors | misses of the ratio-change runs: a wrong DIV period before the reset, a wrong held state, and after the release a first fall or rise, DIV period or DIVM span that misses the new M |

## Behavioural models

behavioural/divider.spice and the settling run's behavioural/osc_divider.spice copy this timing with a down counter. Reset loads M + 1, so DIV falls M and rises 2M active edges after the first one, and DIVM is high while the count is 3 to 4 (3 to 5 with M3 set) and low in reset. behavioural/divider.spice acts on the falling CK edge, as the transistor divider does, while osc_divider uses its own digital clock. SHARE falls two periods before DIV rises, UP is sampled one period before and DN one period after, and LOCKWIN is registered as DIV falls. The ports are unchanged. A scratch run with a 900 MHz clock gave, for M = 6 to 9 in both models, the first fall M and the first rise 2M periods after the first active edge plus 0.05 to 0.06 periods, a guard of 2.00 periods, and the first DIVM rise 2, 3, 3 and 4 periods after the first active edge. The behavioural clock-to-DIV delay is 50 to 65 ps against 0.19 to 0.36 ns for the transistors at 900 MHz.

## Design failures

**Toggle on the counter output.** DIV fell M + 1 periods after the release instead of M, and the SHARE guard grew to three periods, at 2.2 GHz. The toggle was clocked by counter bit C, so the path from CK through A, two buffers, C and the toggle to the retiming flop took 430 ps against a 455 ps period. The toggle now runs on A gated by the count state, one flop delay shorter. Run: scratch speed sweep, tt, 2.2 GHz.

**Modulus control one period after the counter.** M = 7 divided by 6 and M = 8 by 7 at 2.2 GHz, while M = 6 and 9 (constant MC) were right. The counter advanced as A rose, and B sampled MC one period later through the counter flop, an inverter, the pass-gate mux and another inverter, about 480 ps. The counter now advances as A falls, which gives MC two periods. Run: scratch speed sweep, tt, 2.2 GHz, M = 7 and 8.

**SHARE straight from a flop output.** SHARE dipped 160 mV at each clock edge while high, and with 25 fF on it the guard fell to 1.96 periods. The third TSPC stage briefly pulls down at each clock edge while its output stays high, and its weak drive set the SHARE edge. Every output now leaves through a static gate. Run: scratch sweep with 1, 10 and 25 fF on SHARE, tt 900 MHz and ff 2.6 GHz.

**SHARE decoded from the counter.** The guard collapsed to one period at 2.3 GHz for M = 8 and 9, and later at 2.0 GHz at ss for M = 6 and 7. The counter state that marks the last two states before the toggle settles about 320 ps after the edge at tt, and the decode then had to pull up a flop input stage that only conducts for half a period. A cycle label flop and a wider decode moved the limit but did not remove it. The toggle is now retimed by the four-stage register, and SHARE is nor(stage 1, DIV), with no decode left. Run: scratch speed sweep, tt 2.3 GHz and ss 2.0 GHz.

**Gated clock one inverter too deep.** At ss, 1.7 GHz, DIV glitched right after the release and division stopped at 1.66 GHz. The gated clock was a NAND and an inverter on a buffered copy of A, and the retiming flop sampled the toggle 112 ps after it moved. The gate is now nor(ab, db) straight from the prescaler flop. Run: scratch speed sweep, ss, 1.7 GHz, M = 9.

**Guard slightly short.** The guard was 1.886 periods at 2.2 GHz and 1.98 at 900 MHz (tt). SHARE fell through an inverter and the NOR after stage 1, DIV through one inverter after stage 3. The toggle is now stored inverted, so stage 1 gives the toggle directly to the NOR, and DIV is buffered by two inverters. Run: scratch speed sweep, tt, 2.2 GHz and 900 MHz.

**Glitches on the retiming stages.** At ss, 300 MHz, stage 4 dipped 0.41 V at each clock edge while high. That is enough to open the pull-up of the DN sample latch after DN has fallen. The second stage of each retiming flop was widened and the third-stage pull-down narrowed, which brought the dips to 0.13 to 0.21 V. Run: scratch low-frequency check, ss, 300 MHz, M = 6 and 9.

**First DIV edge two periods late.** The first loop's check run at tt read +3.63 ns in its first compared cycle, and the phase came down through 2.53, 1.56 and 0.90 ns, so those cycles showed acquisition rather than lock. The reset held the state right after a toggle edge, and the retiming register adds three periods, so the first DIV rising edge came 2M + 2 periods after the release. The reset now holds the state two periods after a toggle edge, which needs A to follow M0. Run: loop bench, check run, tt. The fix was checked with benches/divider.sp at tt, ss and ff.

**Release taken late at ss after the reset change.** With the new reset and the old 0.3 um reset inverter, a release had to reach the pins 130 to 150 ps (M0 = 0) and 150 to 170 ps (M0 = 1) before the falling CK edge at ss, against 114 to 134 ps with the previous reset. The inverter now drove three more gates, one of them a 1.2 um PMOS, and with M0 high the release also has to precharge pa_y through that PMOS. The inverter went to 0.6 um, which brings the figures to 90 to 109 ps and 109 to 131 ps. Run: scratch release-window sweep, ss, 1.6 GHz, M = 6 and 7.
