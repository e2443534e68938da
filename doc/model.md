# Loop model

The loop model is an event-driven C++ simulator of the whole Habsp loop around the real control logic. The analog blocks are reduced to what the loop sees of them: a tuning table for the oscillator, the divider's edge timing, a tristate PFD, two constant-current pumps and the four filter capacitors. habsp_ctrl runs as Verilated SystemVerilog and is clocked by REF and DIVM as in silicon. Every number comes from a parameter file that the model bench writes at each corner, so one run of the model stands for one corner.

We use it for the rows that no transistor run can reach in reasonable time (bandwidth, peaking, lock time, cold start, random jitter), for the gear step of the loop bench, and as the plant that the logic bench closes its loops around. A lock run of 3 us, with the logic's start-up before it, takes about 1.5 ms.

## Events

The model jumps from event to event. Nothing moves between events except the VCO phase and the filter voltages, and both are solved in closed form over each interval.

| Event | Placed at | What it does |
|---|---|---|
| REF rising edge | the reference's own time, with any phase step or modulation | sets UP, clocks habsp_ctrl, applies its outputs |
| REF falling edge | half a period later | clocks habsp_ctrl low |
| PFD reset | `pfd_td_s` after the later of UP and DN | clears UP and DN |
| DIV rising edge | VCO phase reaches its count | sets DN, raises DIVM |
| DIV falling edge | M VCO periods later | registers LOCKWIN, raises DIVM and SHARE, clocks the switch driver's flops |
| SHARE falling edge | `share_guard_periods` before the next DIV rise | opens the sharing switches |
| LOCKWIN samples | `lockwin_periods` before and after DIV rise | UP and DN must both be low |
| DIVM falling edge | M/2 periods (rounded down) after each DIVM rise | returns DIVM low for its next rising edge |
| pump at a rail | VCTRL reaches 0 V or VDD | stops the pump that pushes beyond it |

Divider events are kept as VCO phases, so their times follow the control voltage. The oscillator frequency is piecewise linear in VCTRL (the band table), and between events VCTRL is either constant or a linear ramp from a pump current. The frequency is then piecewise linear in time, and both the phase and the time at which it reaches a given count are exact (a quadratic in each piece). There is no sub-stepping. The one exception is VCTRL's exponential settling through the precharge resistor or, in the fast gear while sharing, through the equaliser. There the phase is integrated along the chord of each step, and steps are capped at 250 ps, which keeps the error under 0.1 fs a step.

## Oscillator

`band_<b>_hz` gives f at each `vctrl_v` point. Between points it is interpolated linearly, outside them it continues with the end slopes, and it never goes below zero. BAND changes the frequency at once. The ring starts at a random phase (seeded by `--seed`) when VCO_EN and BIAS_EN are both high, and it stops at once when either falls. We take the bias and the ring as settled the moment they are enabled. The transistor ring needs about 10 ns to reach its frequency, which is short against the 32 REF cycles of START before the first count.

## Divider

The model copies the transistor divider's timing in VCO periods, counted from a DIV rising edge.

| Edge | VCO periods after DIV rises |
|---|---|
| DN sampled for LOCKWIN | `lockwin_periods` |
| DIV falls, SHARE rises, LOCKWIN registered | M |
| SHARE falls | 2M − `share_guard_periods` |
| UP sampled for LOCKWIN | 2M − `lockwin_periods` |
| next DIV rise | 2M |

DIVM rises with every DIV edge, so it gives one rising edge per M periods. DIV_RSTB low holds DIV high, SHARE low and DIVM low, and clears the LOCKWIN samples, so the release itself makes no DIVM edge. The transistor divider puts its DIVM edges (M − 1)/2 periods (integer division) after the first active edge and every M periods after that, a fixed offset against the model's that moves no 64-cycle count by more than the sampling's one count. The first VCO edge after the release is the first active edge, and the first DIV rise follows it by `div_first_rise_periods_m<M>` periods. DIV falls M periods before that. With the repaired divider (2M periods) a release on a REF edge puts the first DIV edge one reference period later, on the next REF edge.

## PFD and pumps

UP is set by a REF rising edge and DN by a DIV rising edge, and both are cleared `pfd_td_s` after the later of the two. PUMP_EN low holds both cleared. The main pump drives Cp_a with `icp_up_a_m<M>` while UP is high and sinks `icp_dn_a_m<M>` while DN is high. In the fast gear the aux pump drives Cp_b in the same way with its own currents. The currents are taken as constant up to the rails, so the pump's droop outside the 0.30 to 0.80 V window is not modelled.

The transistor PFD and pumps do not carry the currents times the pulse widths. Their net charge per cycle against the skew of DIV behind REF (`pump_charge_c_m<M>` at the skews of `pump_skew_s`) holds the offset at zero skew from the PFD's skew, the UP and DN mismatch, switch injection and leakage, and near zero it rises faster than the DC currents, because the PFD's width difference moves 1.11 to 1.16 ps per ps of skew and a short pulse carries more than its DC current. At M = 9 the committed files (commit af12714, with the pumps making their own complements) give 38.4 uA of charge per second of skew between −100 and +100 ps against 33.7 uA of DC current at tt, 63.4 against 42.0 uA at ss and 32.4 against 30.1 uA at ff, and +0.17, +0.20 and +0.40 fC at zero skew (−1.35, −0.17 and −0.78 fC with the PFD's complements before). At each PFD reset the model puts the table's charge at that skew, less what its currents carried, onto Cp_a's group. In the fast gear the aux pump takes the same pulses, so the same correction, scaled by the aux pump's current against the main pump's, goes onto Cp_b's group as well. Matched pumps then leave the halves together at the join. Beyond the table the charge goes on at the pump's DC current. The correction scales with the `--gain` knob like the currents, and with the mismatch knobs of the pump it belongs to, so a gain change moves the dynamics and not the settled phase. The fast gear's main pump takes the normal gear's table, which its charge within ±100 ps follows within 7 % (scratch skew decks at tt and ss).

## Filter

The four capacitors are Cp_a (which is VCTRL), Cp_b, Ci_a and Ci_b. Each switch that closes joins its nodes at once by charge conservation, because the switches settle in under a nanosecond against at least 7.8 ns of sharing. Between events a group of joined nodes integrates its pump current, the equaliser (`ci_equaliser_ohm`) exchanges charge between the Ci halves whenever they are apart, and precharge pulls everything to `vmid_v` through `vmid_ohm`.

| Condition | Joined |
|---|---|
| normal gear | Cp_a with Cp_b, and Ci_a with Ci_b |
| SHARE high | Cp_a with Ci_a, and Cp_b with Ci_b |
| precharge | all four, to VMID through `vmid_ohm` |

The switch driver's two flops are copied as well. GEAR and the release of PRE take effect at the next SHARE rising edge. PRE high sets precharge and the normal gear at once, because it resets both flops. For example, in the normal gear a 500 ps UP pulse at M = 9 lifts VCTRL by 32.4 mV on 0.5 pF until DIV falls, and sharing then leaves 0.61 mV on 26.5 pF. The fast gear gives 64.8 mV and 1.22 mV. The unit tests check both.

The join at the end of ACQUIRE is recorded as the voltage of each half just before it (its Cp and Ci shared) and the voltage of all four after it. The difference between the after and the a half is the VCTRL step at the join, about half the difference between the halves.

## Logic

habsp_ctrl is Verilated from `rtl/habsp_ctrl.sv` and clocked by the REF edges and by DIVM. Its outputs change right after a REF rising edge, so the PFD sees that REF edge with the old PUMP_EN. LOCKWIN changes at the DIV falling edge and reaches the logic through its own synchroniser. Register writes are presented before a REF rising edge and taken there. A C++ stand-in behind the same interface serves the unit tests, which must not depend on Verilator, and the build uses it only while `rtl/habsp_ctrl.sv` is missing. The first line printed by `habsp_model` names the logic it ran.

Runs with the logic start from reset, release it after REF edge 1, write DIVIDE at edge 5 and CTRL at edge 6. A lock run sets the band override, so START goes straight to ACQUIRE with that band. At the REF edge where ACQUIRE releases the divider and closes the loop, the model presets all four filter nodes to the wanted VCTRL and clears the precharge flop, as the loop bench does to the transistor filter.

## Transfer function

For a loop in lock we write x for the DIV edge time, r for the REF edge time and e = x − r for the phase error of a cycle. A pump pulse carries Q = Icp e. It holds Q/Cp on VCTRL until DIV falls, half a period later, and sharing then leaves Q/(Cp + Ci) on the integral voltage u. Over the cycle the VCO gains Kvco times the time integral of VCTRL, so the next DIV edge moves by that over f0 = 2M fref:

    u[k+1] = u[k] + Icp e[k] / (Cp + Ci)
    x[k+1] = x[k] − (Kvco / f0) (T u[k] + (T/2) Icp e[k] (1/Cp + 1/(Cp + Ci)))

which gives the open loop

    G(z) = (Kvco / f0) ((T/2) Icp (1/Cp + 1/(Cp + Ci)) (z − 1) + T Icp / (Cp + Ci)) / (z − 1)²

and H(z) = G/(1 + G) from REF phase to DIV phase. Icp is the slope of the pump charge table at the settled phase, Kvco is the slope of the band table at the lock point (`band_for_target_m<M>` at the VCTRL where it meets 2M fref). The normal gear uses Cp_a + Cp_b and Ci_a + Ci_b, the fast gear Cp_a and Ci_a with the main pump's current. Bandwidth is the −3 dB frequency of |H(e^(j2πfT))| and peaking its maximum in dB, both searched up to fref/2.

## Measurements

| Figure | Definition |
|---|---|
| `bw_min_mhz`, `bw_max_mhz` | smallest and largest normal-gear bandwidth over M = 6 to 9, nominal gain |
| `peaking_db` | largest normal-gear peaking over M |
| `fast_bw_min_mhz`, `fast_bw_max_mhz`, `fast_peaking_db` | the same in the fast gear, printed and not judged |
| `lock_time_us` | from ACQUIRE entry until LOCK rises for the last time and stays high to the end of a 10 us run. Worst over M and a +2 % and −2 % frequency error, in the band nearest 2M fref at VMID. A run that ends without LOCK reads as its own length. |
| `cold_start_us` | from the REF edge that takes CTRL.enable, search included, as above with 40 us runs, worst over M |
| `rj_rms_ps` | random jitter estimate, 10 kHz to 25 MHz, worst over M, with `rj_ring_ps`, `rj_v2i_ps` and `rj_pump_ps` of that M. Printed only when the noise lists are in the parameter file. |
| `gear_step_ps` | largest phase excursion caused by the VCTRL step at the join, over the mismatch cases below |
| phase error | DIV edge minus REF edge of a cycle, positive when DIV lags, each REF edge paired with the nearest DIV edge within half a period |
| settled cycles | consecutive cycles at the end of a run within 10 ps of the mean of its last ten |

The jitter estimate takes the two VCO lists as single-sideband L(f), so the phase density is 2·10^(L/10), and shapes them by |1 − H|². The pump density flows only while UP and DN are both on, for td each cycle, so it is referred to the input as S·td·T/Icp² in s²/Hz and shaped by |H|². It is an estimate from open-loop lists, never a noisy transient.

The gear step cases acquire at M = 6 and M = 9 from plus and minus half a band step plus one search count. Each case has one mismatch, 1 % and 3 % high and low on the whole aux pump, the same on the aux pump's UP current alone, or 1 % high and low on both b-half capacitors. A mismatch of UP against DN that both pumps share does nothing to the halves, because the loop nulls the main pump's net charge and the aux pump then nets zero too. Each join step is turned into phase by the model itself: a 1 mV step on all four nodes at a SHARE edge of the locked normal-gear loop, against the same run without it, gives the largest phase excursion per volt. The spur helper gives 20 log10(Kvco V1 / (2 fref)) for a ripple of peak V1 at fref (3 mV at 180 MHz/V gives −45.4 dBc).

## Parameter file

One `name = value` a line, `#` starts a comment. A missing key, a non-number, a list of the wrong length, a key given twice or an unknown key stops the model with the file and line. The noise lists must come all together or not at all.

| Key | Value |
|---|---|
| `corner` | tt, ss or ff |
| `vdd_v`, `temp_c` | supply and temperature of the corner |
| `ref_hz` | 50e6 |
| `vctrl_v` | rising list of control voltages where the bands were measured |
| `band_<b>_hz` | b = 0 to 15, frequency at each `vctrl_v`, 0 where the ring does not run |
| `icp_up_a_m<M>`, `icp_dn_a_m<M>` | M = 6 to 9, main pump currents at 0.55 V |
| `icp_aux_up_a_m<M>`, `icp_aux_dn_a_m<M>` | the same for the aux pump |
| `cp_a_f`, `cp_b_f`, `ci_a_f`, `ci_b_f` | filter capacitances with parasitics |
| `ci_equaliser_ohm` | equaliser between the Ci halves |
| `vmid_v`, `vmid_ohm` | precharge level and source resistance |
| `pfd_td_s` | PFD reset delay |
| `share_guard_periods` | VCO periods from SHARE falling to DIV rising |
| `div_first_rise_periods_m<M>` | VCO periods from the first active edge after the release to the first DIV rise |
| `lockwin_periods` | half-width of the LOCKWIN window in VCO periods |
| `noise_offset_hz` | rising offsets covering 10e3 to 25e6 |
| `ring_pn_dbc_hz_m<M>`, `v2i_pn_dbc_hz_m<M>` | open-loop L(f) from the ring and from the V-to-I and bias |
| `pump_noise_a2_hz_m<M>` | pump output current noise with UP and DN on |
| `vctrl_for_target_v_m<M>`, `band_for_target_m<M>` | the lock point at which the noise was taken |
| `pump_skew_s` | rising skews of DIV behind REF, with zero, at which the pump charge is given |
| `pump_charge_c_m<M>` | net charge into VCTRL per cycle of the PFD and main pump at each skew, at that lock point |

`tests/cases/model/nominal.params` holds the plan's numbers (180 MHz/V in every band, 59 MHz band step, 3.6 uA x M with a charge table of exactly that current, 0.5 pF and 26 pF, td 300 ps, first DIV rise after 2M periods). It is a test input, not a corner.

## Running it

```
make build/bin/habsp_model
build/bin/habsp_model --params model/params/tt.params --figures
build/bin/habsp_model --params model/params/tt.params --step phase --m 9 --csv step.csv
build/bin/habsp_model --params model/params/tt.params --schedule --start-phase-ps 300 --join-step-v 0.002
make model CORNER=ss STEP=phase
```

Figures go to standard output as `name = value`, progress and per-case detail to standard error, and any error ends the program with exit code 1. `make model` reads `model/params/$(CORNER).params`, or `PARAMS=FILE`, and stops with a message when the file is not there. The model bench writes those files, and until it does `make model PARAMS=tests/cases/model/nominal.params` runs the plan's numbers.

| Mode | What it runs |
|---|---|
| `--figures` | every figure of the table above |
| `--step phase` or `--step frequency` | the loop held at its lock point (logic outputs held, `--gear normal` or `fast`), a REF phase step of `--size` ps (default 500) or frequency step of `--size` ppm (default 2000) after `--settle` cycles, then `--cycles` cycles. Writes the CSV and prints the peak, the settled cycles and the signed mean phase of those cycles (`static_phase_ps`). |
| `--schedule` | the loop bench's schedule with the logic: preset band and VCTRL in ACQUIRE, a REF step of `--step-ps` in the fast gear at `--first-step`, the logic's own return to the normal gear, a second step at `--second-step`, `--cycles` in all, counted from the REF edge that releases the divider. Prints the return cycle, the halves at the join, the VCTRL step and its `gear_step_ps`, and with `--join-step-v X` the excursion for a step X measured elsewhere. |
| `--transfer` | the check below, at `--m` |
| `--fit-gain FILE` | the held loop restarted from another run's state at a REF step, with its gain fitted by least squares to that run's phase errors (see below) |
| `--pulses` | the join bench's acquisitions at `--m`: the searched band preset 2 % above and below the target and half a band step plus one count above and below it, each with the logic until it returns the gear. Writes every PFD pulse pair of the fast gear (UP and DN high times up to the reset) and the join of each acquisition to `--csv`, which it needs, and prints pulse counts, the longest lead, the join cycle and the phase per mV at the join (`doc/join_bench.md`). |

The CSV holds cycle, REF time in ns, phase error in ps, VCTRL, the retimed gear and LOCK for every compared cycle. `--up-scale`, `--down-scale`, `--aux-scale`, `--aux-up-scale`, `--cap-a-scale`, `--cap-b-scale` and `--gain` scale the pumps and capacitors in the step and schedule modes. The library also offers `Loop::scale_vco` for a step of the oscillator frequency, which the logic bench can use for its loss-of-lock cases.

## Held runs and the gain fit

A held run (`--step`, the transfer check, the phase per volt of the gear step) holds the logic's outputs at the lock point and releases the divider on REF edge 0. Its first DIV edge falls a fractional number of VCO periods after the release (`div_first_rise_periods_m<M>`, 18.233 at tt and M = 9), so the run moves it to REF edge 1 plus the settled phase, where the charge table crosses zero, and the loop starts in lock. Before this the run started 258 ps off at tt and was still moving 3 ps a cycle when the step came.

`--fit-gain FILE` restarts the held loop from a state read off another run, which is how the loop bench compares the model with the transistor loop. FILE holds `cycle,phase_ps` rows from the cycle of a REF step to the end of the record. `--filter-dv` gives the four filter nodes 0.2 ns before that cycle's pulse, and `--settled-ps` the phase error, both taken against the settled state of that run. The model starts from its own settled state (the table's lock VCTRL in `--band` and the charge table's settled phase) plus those differences, applies the step of `--step-ps` on that cycle, and runs the record's length. Each run is taken against its own settled state because the model's lock point lies where its band table puts it (a few millivolts from the loop bench's oscillator table) and its settled phase where the charge table crosses zero, which is 13 to 21 ps from the loop's (see the loop model's notes). The gain (`--gain` applied to both pumps and the charge table) is fitted to minimise the rms difference over every cycle after the first, first on a grid of 41 log steps from 0.25 to 4 and then by golden sections, and `gain_ratio` is printed with the rms residual at the fit and at the measured gain. A unit test fits a replay made at 1.2 times the gain back to 1.2 in both gears.

## What the model leaves out

The model takes the PFD skew, switch charge injection and leakage only through the measured charge table. It has no step of VCTRL at the SHARE edges (the sharing switches' own injection, −5.4 mV on Cp_a in the fast gear at tt), which moves the fast gear's start, and it joins the normal gear's Ci halves at once where the transistor switch takes tens of nanoseconds. The pumps keep their current up to the rails, the ring reaches its frequency at once, and DIV and SHARE leave the divider without buffer delay. Each of these shifts the phase by a constant or acts outside lock, so none of them changes the transfer function.

## Check against the sampled transfer function

The REF edges are phase-modulated by a 20 ps sine, the loop runs 400 cycles to settle and 1000 cycles are kept. The DIV edge deviation (phase error plus REF deviation) is taken at the modulation frequency, which lies on the 50 kHz grid of the record, and its ratio to 20 ps is compared with |H|. The run covers both gears at 0.55, 1 and 1.6 times nominal gain (on the pump current) and 0.5, 1, 1.5 and 2 times each bandwidth.

| Run | Worst error against \|H\| |
|---|---|
| `habsp_model --transfer`, nominal.params, M = 9 and M = 6 | 0.09 % |
| unit test, band 7 bent (Kvco 216 MHz/V at the lock point) and UP/DN 33 and 32 uA, M = 9, 0.5 to 2 times bandwidth | 0.98 % |

The limit is 3 %. The unit test also checks that a gain off by a factor of two misses by more than that.

## Figures of the plan's numbers

These are the plan's numbers (`tests/cases/model/nominal.params`) run through the model with the Verilated habsp_ctrl, not a corner.

| Figure | Value | Run |
|---|---|---|
| normal-gear bandwidth, peaking (every M) | 1.410 MHz, 1.49 dB | `--figures` |
| fast-gear bandwidth, peaking (every M) | 2.740 MHz, 0.88 dB | `--figures` |
| normal-gear bandwidth at 0.55 and 1.6 times gain | 0.869 MHz, 2.181 MHz | unit test, M = 6 |
| lock_time_us | 1.38 | `--figures` |
| cold_start_us | 9.1 | `--figures` |
| gear_step_ps (aux UP 3 % low, M = 6, from −5.7 %) | 48.8 | `--figures` |
| gear step with the whole aux pump 3 % low, M = 6 | 39.4 ps | `--figures` |
| phase excursion per mV at the join, M = 9 and M = 6 | 22.7 ps, 34.0 ps | `--schedule --m 9`, `--schedule --m 6` |
| step response, M = 9, normal gear, 500 ps | overshoot +79 ps at cycle 28, 125 settled cycles of 200 | `--step phase` |

nominal.params holds no noise lists, so no jitter estimate was run on it. No corner parameter file exists yet, so no corner figure is given here.
