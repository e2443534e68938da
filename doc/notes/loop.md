# Loop bench notes

Failures met while closing the loop, behavioural blocks first and then the transistor blocks one at a time. Every run here is at tt (1.2 V, 27 C) with M = 9, unless it says otherwise.

## OSDI models not found

The first oscillator run (`tune_bands.sp`) stopped with errors about loading `psp103.osdi` from the folder of another kit. The kit's `.spiceinit` builds the OSDI paths from `$PDK`, and the shell that ran the bench had `PDK` set to a different kit. The program now sets `PDK=ihp-sg13g2` before it starts ngspice, whatever the environment holds.

## Denormal numbers in the wrdata file

The first all-behavioural loop run (`loop.sp`) simulated for 16 minutes and then failed in the reader with `not a number: '1.31529328e-308'`. ngspice writes denormal values where a current passes through zero, and `std::stod` throws on underflow. The reader now uses `strtod`, which returns the denormal, and the test file `wave_good.txt` carries one.

## Bench buffers cost more than the behavioural loop

That same run took 962 s of analysis for 4.87 us. A 300 ns cut of the deck took 58 s with the 15 bench buffers and 10 s with ideal sources in their place, so the 60 PSP transistors of the buffers cost about 10 us each per Newton iteration. We now feed the inputs that hold one level (BAND, M, BIAS_EN, PRE) from one high and one low buffer, which leaves 7 buffers. The all-behavioural rerun took 399 s for the same 4.87 us (82 s/us, 425,479 time points). The same cost per device applies to the IP, which is what makes the transistor loop slow.

## Too few settled cycles after the normal-gear step

With 100 cycles after the normal-gear step, the all-behavioural run showed 27 settled cycles. The 0.5 ns step overshoots to about +77 ps and takes about 70 cycles to come within 10 ps of its final value, which fits the normal gear's damping of 0.93 and natural frequency of 0.56 MHz. The default is now 120 cycles, and the all-behavioural run with 130 showed 57 settled cycles.

## Fast-gear residual read as a gear step

With 40 fast-gear cycles after the first step, the phase error was still about 20 ps off its final value at the return, and `gear_step_ps` read 14.6 ps although the return itself moved the phase by only a few ps. The fast gear is overdamped (damping 1.31), so its slow pole decays with a time constant of about 22 reference cycles. With 60 fast-gear cycles the residual at the return is about 7 ps, and 60 is now the default.

## Oscillator read low by a short tuning run

With the transistor v2i and ring (the other blocks behavioural), the tuning runs (`tune_bands.sp`) put 900 MHz in a gap between band 3 (773 to 856 MHz over the window) and band 4 (940 to 1017 MHz), and the preset went to band 3 at 1.15 V. The loop (`loop.sp`, 203 cycles) then slipped cycles for about 30 cycles with VCTRL swinging between 0.06 and 0.97 V, acquired, and locked with VCTRL at 0.581 V. So band 3 reaches 900 MHz near the window centre after all. The CLKOUT periods of the tuning run showed why: after VCO_EN the frequency rises with a time constant of about 10 ns (575 MHz at 12 ns, 868 MHz at 40 ns in band 3 at 0.55 V), and the run measured it between 15 and 40 ns. The tuning points now run for 120 ns and are measured between 80 and 120 ns, with a warning when the two halves of that window differ by more than 0.5 %. The secant search also reported a VCTRL one step past its last measured point, and it now ends on a measured point.

## Operating point with the transistor divider

With the transistor divider and the other blocks behavioural (`loop.sp`, 203 cycles), the operating point needed source stepping after Newton and gmin stepping failed, and ngspice printed a singular-matrix warning for the behavioural ring's state nodes during the stepping. The stepping completed and the transient ran to the end, but the bench read the warning as an error and exited with 1. A singular matrix that the stepping recovers from is now printed as a warning, and a failed operating point still fails the run because ngspice reports it as an error. The behavioural ring also got 1 GOhm from each state node to VSS, so its nodes stay defined during source stepping. Measured again from the same waveform, the loop settled with 32 settled cycles, 3.4 ps of static phase and an 11.4 ps gear step, at 9.13 mW.

## First DIV edge later than 2M periods with the transistor divider

In the same run the first compared cycle read +3.56 ns, against -0.45 ns with the behavioural divider. The transistor divider puts its first DIV rising edge about three VCO periods later than 2M periods after the release of RSTB. The fast gear acquires this without a cycle slip, overshooting to about -415 ps, but the preset phase error is larger than intended.

## Preset filter dragged to VMID by the switch driver

With the transistor pump_filter and the other blocks behavioural (`loop.sp`, 203 cycles), the loop settled far more slowly than with the behavioural filter. The phase error overshot to +305 ps in the fast gear and to +210 ps after the fast-gear step, the return moved it by 41 ps, and only 19 cycles were settled at the end. VCTRL read 0.540 V at the first compared edge against a preset of 0.678 V. The retiming flops of the switch driver (`sg13g2_dfrbpq_1`) keep their operating-point state until the first rising edge of SHARE, about 80 ns into the run, and the precharge flop came up set, so all four filter nodes were pulled towards VMID and the integral halves had to be charged again through the loop. The bench now presets the slave latch of every kit flop under `xpll.xpump` (nodes `net5` and `net2`) to the level of its D input with GEAR high and PRE low, which starts the filter out of precharge and in the fast gear.

## The whole transistor loop does not fit a 30-minute run

With every block as transistors (534 devices in `habsp`, `loop.sp` with `--whole`, 27 cycles), the run took 593.7 s of analysis for 0.55 us, which is 1077.5 s per simulated microsecond over 26,892 time points and 108,703 iterations. The default schedule of 253 cycles (5.07 us) would therefore take about 91 minutes a corner, and the 203-cycle schedule of the block swaps about 73 minutes. The cost follows the device count. The swap runs cost 82 s/us for the behavioural loop with its 28 bench transistors, plus 2.4 to 4.2 s/us for each transistor that was swapped in, and the PSP model costs about 10 us per device and Newton iteration here. The short run did correct with the right sign (from +3.6 ns to -217 ps in twelve fast-gear cycles, and from -762 ps to -470 ps in the eleven cycles after the normal-gear step), but it was far too short to settle. No fix was found inside the bench. The specification's two-run replacement has to serve for the loop rows until the run gets cheaper.
The rerun with the flops preset (`loop.sp`, 203 cycles) acquired from -442 ps in about ten cycles with VCTRL at 0.678 V, and the fast-gear step overshot to +38 ps, close to the behavioural filter. The return to the normal gear then moved the phase from about 9 ps to 34 ps (`gear_step_ps = 24.2`), a step that the behavioural filter does not show, so the halves of the transistor filter differ at the return. With 100 cycles after the normal-gear step, 26 cycles were settled and the static phase read 12.2 ps while still falling.

## Check run judged a correction at the opening of the sharing switch

The first check runs judged each cycle by VCTRL a tenth of a period before consecutive REF edges. In the clean-clone CI run of commit bbc2f65 this read one wrong-way cycle at tt (+178 ps of phase, VCTRL 0.27 mV lower) and two at ff, although the pump pulses were all of the right sign. For a small lag, SHARE falls about 2.2 ns before the DIV edge, so that sample fell on the opening of the sharing switch and read its charge injection. Sampling in the middle of the sharing phase was worse, because the injection of the next opening lands there too. Each cycle is now judged by VCTRL 0.2 ns before its pump pulse and 1 ns after it, and the first compared cycle is not judged, since the switch driver's flops take their first state at the SHARE edge inside it. Measured again from the same waveforms, every judged cycle moved VCTRL the right way (8 at tt, 9 at ss, 9 at ff).

## No operating point with the logic's outputs at 0 V

The first check run with habsp_ctrl in the loop through d_cosim (`check.sp`, tt, 5 compared cycles) stopped before the transient: dynamic gmin, true gmin and source stepping all failed, and the node voltages went to nan. The d_cosim outputs only take the preset levels a picosecond into the transient, so in the operating point every control input of the IP was at 0 V, BIAS_EN included. With `.ic` holding BIAS_EN high the same deck converged by source stepping. The bias block alone does have an operating point with EN low (VMID then sits at VDD), so the failure comes from the whole IP with its bias off, and we did not look further. The loop deck now holds every control input of the IP at the level of the logic's preset in the operating point.

The settling run of the same attempt did converge with BIAS_EN low, but its bias then needed about 80 ns to start (IREF_M at 0.12 V after 59 ns and 0.21 V after 80 ns), so the pumps were weak in the first compared cycles and the phase error grew from +0.92 ns to +2.1 ns before the loop caught it. With the inputs held in the operating point the bias is up from the start.

## Offset deck read the sharing of a precharged filter

The first offset decks for the static phase (tt, one nominal and two mismatch samples) read about 48 fC of net charge a cycle, 1.5 ns of phase. VCTRL was held at the preset 0.5045 V while the filter had been precharged to VMID at 0.55 V, so every sharing phase moved charge from the integral halves into the source that holds VCTRL. The deck now precharges to the held VCTRL, and the nominal deck reads 1.18 fC a cycle.

## First compared cycle after the logic's release

The logic releases the divider on a REF edge, and the divider puts its first DIV edge 2M VCO periods after the first active CK edge that follows. The first compared cycle therefore lags by the release delay through the logic's bridge and buffer plus the wait for that CK edge, which can be up to one VCO period. At tt it read +532 ps in the settling run with the behavioural divider and +868 ps in the check run with the transistor divider (quick runs with band 8 at 0.5045 V). Both lie inside LOCKWIN, and LOCK stayed high through the check run. In the full check runs it read +870 ps at tt, +975 ps at ss and +1074 ps at ff, which is only 37 ps inside the window of one VCO period at ff. LOCK stayed high at every corner, but a release that just misses a CK edge starts the check run at the edge of LOCKWIN. Releasing the divider in step with CK would remove that wait.

## Oscillator table not rising with the reworked ring

After the ring and V-to-I were reworked, the loop bench at tt stopped before its runs with "the oscillator frequency does not rise with VCTRL in band 14 near 0.563 V". The fit points of band 14 read 898.2 MHz at 0.550 V and 896.5 MHz at 0.563 V, and the bench warned of 0.5 to 0.9 % drift within the 80 to 120 ns window at several points of that band. The ring had not quite settled, and that drift is larger than the rise over 13 mV (about 0.2 %). The bench now merges fit points closer than 25 mV into their mean before it builds the d_osc table. The drift itself reads the preset frequency up to about 0.5 % low, and a longer tuning run would remove it at the cost of more oscillator time.

## LOCK lost in the check run with the reworked ring

With the reworked ring and V-to-I (608 devices in `habsp`), the check run at tt (`check.sp`, band 14 at 0.5834 V) started at +704 ps and ran away to -1890 ps in ten cycles, so LOCKWIN fell and LOCK dropped at the last REF edge (`check_lock_held = 0`). Its VCO ran at 905 to 918 MHz, 1 to 2 % fast, although the tuning runs had put 900 MHz at the preset VCTRL. The tuning run's point at 0.5864 V read 900.5 MHz between 80 and 120 ns. The same deck run to 800 ns instead of 120 ns started later and read 873 MHz in that window, 908 MHz between 120 and 160 ns, and then crept up to 915 MHz by 760 ns. So the ring's start-up time changes with the run's time steps, and once running it keeps drifting for hundreds of nanoseconds. The tuning window of 80 to 120 ns then no longer gives a settled frequency, and the check run, released 60 ns after VCO_EN, starts off frequency. At ss, after a further change to the oscillator chain (632 devices, band 14 at 0.4855 V), the check run started at -103 ps and lost about 1 ns a cycle, so its VCO ran about 5 % fast, and LOCK dropped too. The settling runs are not affected, because their oscillator is the table that the tuning runs measured. In silicon the ring runs through START and SEARCH for microseconds before ACQUIRE, so the start-up alone would not matter, but the creep of 0.8 % over 600 ns is a slow bias or replica loop in the oscillator chain that the loop has to track. Not fixed here. Either the oscillator settles within the tuning window again, or the bench must measure later and release the divider later, which costs about 10 minutes a corner.

## Tuning table read from a cold VCO_EN

The check run kept losing LOCK because its preset VCTRL was wrong, not because the ring crept. The tuning runs raised VCO_EN 2 ns into each transient, and v2i holds VBN at VSS while VCO_EN is low, so the 29 pF on VBN was still charging when the frequency was read between 80 and 120 ns. At tt the table put 900 MHz in band 15 at 0.573 V, while the model bench, whose band runs start from the operating point, put it in band 13. A scratch deck of the chain started from the operating point (tt, band 13 at 0.625 V) read 904.5 MHz at 20 ns and 903.8 MHz at 580 ns, so the settled ring drifts by under 0.1 %. The tuning runs now start from the operating point with VCO_EN high and a 60 fC pulse on P, and read 30 to 60 ns. The check run gets the same pulse at 0.1 ns, since nothing else starts its balanced ring. Run: `signoff sim signoff/habsp.toml loop --corner tt` after the change, which chose band 13 at 0.6335 V, held LOCK through the check run and read model_error_pct = 24.8 (437.9 before, run ci3). ss and ff were not run after the change.

## Model and loop tables 0.8 % apart at ss

With the tuning table fixed, model_error_pct read 24.8 % at tt, 80.2 % at ss and 14.5 % at ff (`signoff sim signoff/habsp.toml loop`, each corner). At ss the model's phase fell by 262 ps in the first fast-gear cycle where the settling run's fell by 110 ps, and the model settled its VCTRL at 0.42 V against 0.495 V in the settling run. The shape of each step response matched; the model's oscillator ran 0.8 % fast. Its band table came from the model bench, which read each band run from 6 ns on, while the loop bench reads 30 to 60 ns. A scratch period-versus-time deck at ss, band 12 and 0.55 V read 915 MHz between 5 and 10 ns, 908 MHz between 15 and 20 ns and 906.4 MHz from 30 ns on, so the cascoded ring runs fast for its first 20 ns after the start pulse; the time step was not the cause (22 and 11 ps steps read the same). The model bench now reads its band runs from 30 ns, as the tuning runs do.

## First compared cycle of the check run outside LOCKWIN

With LOCK held, the check run still started at +1406 ps at tt and +1135 ps at ss, more than one VCO period (1.11 ns), where the issue asks for the first compared cycle inside LOCKWIN. The divider counts 2M CK edges from its release on REF edge 0, and the release falls anywhere within a CK period, so the first phase lies anywhere from the divider's delay to one VCO period after it. The bench now runs a probe of the same deck to 4 ns after REF edge 1 and delays the check run's REF edges from edge 1 on by the phase the probe reads (see the loop bench's description).

## Offset decks at a fixed pump current

The offset decks integrated three whole cycles from 45 ns on, with the pumps fed from ideal 3.6 uA sources, and the bench turned their charge into phase at the fixed 4.3 uA unit. The bias block gives 4.25 uA at tt and 5.31 uA at ss, so the phase at ss came out a quarter too large, and the whole cycles also held the sharing edges. Each offset deck now feeds the pumps and VMID from the bias block, with a 0 V source in series with IREF_M and IREF_X, and integrates the charge into VCTRL in the sampling window of the second and third enabled cycles, from 0.5 ns before the pump pulse to 0.5 ns before SHARE rises. The sharing switches are open there, so the integral halves stay outside. The first enabled cycle is left out for the reason given in the pump and filter notes. The deck prints `unit_current` beside `charge_per_cycle`, and the bench divides the offsets by M times the nominal deck's unit current (`offset_unit_current_ua`).

The nominal decks alone, written by the bench's deck code of commit 638837c with the extracted pump_filter, VCTRL held at 0.55 V and 20 ps steps, and run in plain ngspice, gave these figures. The loop bench itself was not run after the change.

| Nominal offset deck | tt | ss | ff |
|---|---|---|---|
| charge_per_cycle (fC) | -1.446 | -0.176 | -0.888 |
| unit_current (uA) | 4.255 | 5.308 | 3.776 |
| the charge as phase (ps) | -37.8 | -3.7 | -26.1 |
| analysis time (s) | 26.9 | 26.8 | 30.6 |

## Bandwidth at ff over its limit once the model had the loop's gain

With the model's gain confirmed by the transistor loop (the loop model's notes), the parameter files of commit eb6c155 put the normal-gear bandwidth at 1.69-1.87 MHz at tt, 1.66-2.02 MHz at ss and 2.11-2.56 MHz at ff, over the specification's 2.4 MHz at ff and M = 6. The cause is the PFD and pump's charge per second of skew near lock, 1.2 to 1.35 times the pumps' DC current, which the earlier model did not have. The pump unit current of the bias block goes from 4.3 to about 3.7 uA (mirror widths 2.25 um in place of 2.6 um). Scaled by the same 0.865, those parameter files give 1.48-1.63, 1.46-1.76 and 1.83-2.20 MHz, peaking at most 1.57 dB and a random jitter estimate of 9.9 ps at ss.

## Sampled-loop gear step at a fixed pump current

When the model bench fails, the bench turns the join step into a phase excursion with the sampled normal-gear loop. That loop took a fixed 3.72 uA unit current, while the bias block gives 4.66 uA at ss. It now takes the unit current that the nominal offset deck reads at the corner (`offset_unit_current_ua`). At tt the change is too small to see: from the settling waveform of `signoff sim signoff/habsp.toml loop --corner tt` on commit da83e4f (join step 0.063 mV, unit current 3.722 uA, gain 170.4 MHz/V), the sampled loop gives 1.371 ps at 3.72 uA and 1.370 ps at 3.722 uA, both printed as 1.4 ps. The bench prints the model's figure there (1.3 ps), since its model bench ran.
