Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases through it by reading
and arithmetic, and reported only faults they could show with a failing case.
The plan was changed for each finding. A second reading of the plan later gave
the cases S1 onwards, the review of the first closed loop gave V1 to V9, and
the review of the drawn pump_filter gave W1 to W19, and the fourth round,
after the settled benches and the model against the loop, gave X1 to X15.
X16 was found later in the model bench's noise estimate.
The table keeps each finding, what was done about it,
and the test or run that covers it. "Not run yet" means the part that carries
the test does not exist yet; those parts are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A binary band search always ends on one side of the target. At tt and
       M = 9, with bands at 845 and 901 MHz, it lands on 845 MHz, which needs
       VCTRL = 0.90 V, outside the control window, and the retry repeats it.
       At ff and M = 6 only band 0 holds 600 MHz, and a four-trial search
       reaches band 0 without counting it.
     - high
     - Every trial's count is kept, the nearer to 128 of the final band and
       its upper neighbour is chosen, and band 0 gets a count of its own.
     - Logic bench on the model, target swept across one band step in ten
       places for M = 6 to 9 with each corner's band table, plus band 0 at ff
       and M = 6 (the sweep and band0 cases of the logic bench).
   * - R2
     - A count of 16 cycles cannot see a frequency error under 3 %, and TRACK
       has no time-out. A dead pump with the band 2.5 % low leaves the logic
       in TRACK for ever with LOCK and CAL_FAIL low.
     - high
     - 64-cycle counts in TRACK and LOCKED, a restart after two windows that
       miss by 2 counts, and a 256-cycle time-out in TRACK and ACQUIRE.
     - Logic bench on the model with VCTRL held and with a -2.5 % step of
       f(VCTRL) after lock (the dead pump and drift cases).
   * - R3
     - With 4.2 uA x M the sampled loop reaches 2.55 MHz at 1.6 times nominal
       gain, over the 2.4 MHz limit, although the continuous-time estimate
       read 2.22 MHz.
     - high
     - Icp = 3.6 uA x M, and bandwidth and peaking from the sampled loop.
     - The model's sinusoidal REF phase modulation at 0.55, 1 and 1.6 times
       nominal gain against its transfer function (unit test
       test_modulation, worst 0.98 %), and the model bench's bandwidth and
       peaking over M at every corner.
   * - R4
     - A 150-cycle transistor run with 1 ns steps leaves 14 to 18 settled
       cycles at 0.55 times nominal gain, and the fast-gear residual at the
       return (up to 112 ps) would be read as a gear step.
     - high
     - 0.5 ns steps, and a schedule long enough for at least 30 settled
       cycles at the end.
     - The loop bench prints its cycles, devices, time points and CPU seconds
       at each corner. See the run record below.
   * - R5
     - habsp_ctrl as kit cells adds about 4,500 transistors to some 600 and
       puts the loop run at 1 to 5 hours a corner.
     - medium
     - The logic acts in the transistor run through ngspice's d_cosim.
     - Loop bench device count and CPU seconds. The logic is not built yet,
       so GEAR comes from a bench source through a kit buffer for now.
   * - R6
     - The aux pump runs open loop, so its mismatch to the main pump and its
       own UP/DN mismatch build up in the idle half. The join then moves
       VCTRL by 58 to 78 ps of phase at M = 9.
     - medium
     - Main and aux pumps from one mirror, matched within 1 %, and a
       difference under 2 mV at the return. No register holds the fast gear.
     - Model runs with +-1 % and +-3 % pump and +-1 % capacitor mismatch
       from half a step plus one count at M = 6 and 9 (the model bench's
       gear_step_ps), and the loop bench's gear_step_ps at each corner. The
       256-cycle fast-gear hold with mismatch samples is not run yet.
   * - R7
     - One enable would run the pumps during the search while PRE ties the
       filter to VMID, one IREF input for two pumps would halve the current
       or leave one floating, and the divider reset had no driver.
     - medium
     - Separate BIAS_EN, VCO_EN, PUMP_EN and DIV_RSTB, and IREF_M and IREF_X
       on pump_filter.
     - The top level carries every port (``spice/habsp.spice``), and the loop
       bench drives each from habsp_ctrl through d_cosim. The logic bench
       checks at every model step that the pumps are off while PRE is high.
   * - R8
     - A 56 MHz step and a 90 MHz band width span 930 MHz, so a ring sized
       to 1290 MHz reaches only 903 MHz at ss.
     - medium
     - 420 to 1400 MHz at tt with a 59 MHz step.
     - The tuning bench at every corner. See the run record below.
   * - R9
     - At 900 MHz a guard of one VCO period leaves 111 ps beyond a 1 ns step,
       less than two gate delays of the switch driver at ss.
     - medium
     - A guard of two VCO periods, and 0.5 ns steps in the transistor run.
     - The delay from the SHARE edge to the opening of the sharing switch at
       ss and 900 MHz. See the run record below.
   * - R10
     - At constant figure of merit the ring's jitter is 1.22 times larger at
       600 MHz than at 900 MHz, over the 8 ps line at low gain.
     - medium
     - The ring must reach L(1 MHz) under -98.5 dBc/Hz at 600 MHz at ss, and
       random jitter is printed as the worst over M.
     - Model bench at ss for M = 6 to 9, random jitter printed by source
       and as the worst over M. The estimate misses the limit (see
       ``signoff/pending``).
   * - S1
     - Cold start. SEARCH counts DIVM, but if RSTB resets the whole divider
       and is released only in ACQUIRE, every band counts 0 and the search
       ends in CAL_FAIL. If RSTB resets only the toggle flop, the divide-by-M
       has a random phase at release and the first DIV edge can be 10 ns
       early, which drives VCTRL to ground.
     - high
     - RSTB resets the divide-by-M and the toggle flop together. The logic
       keeps RSTB high in START and SEARCH, pulses it low on entering
       ACQUIRE, and releases it on a REF edge.
     - The divider bench shows the first DIV edge after a release, and the
       logic bench's cold starts count DIVM through the search on the model,
       whose divider copies the transistor divider's reset. A search count
       with the transistor divider is not run yet.
   * - V1
     - The ring chain pushed 605, 618 and 551 MHz/V at 900 MHz (tt, ss, ff),
       so 10 mV pp at 20 MHz would give 53 ps at 900 MHz and about 80 ps at
       600 MHz against 25 ps. Half came through the bias mirrors and half
       through the uncascoded tail legs.
     - high
     - Every tail leg of the ring is cascoded (the band switches serve as the
       cascodes), the bias core and its outputs are cascoded, and the
       V-to-I mirror and replica follow the ring's legs.
     - The supply bench at every corner, with the pushing printed beside
       dj_pp_ps. Met at tt and ff, missed at ss (see the run record).
   * - V2
     - The first-cut PFD was a precharged dynamic circuit. Its ff run never
       finished and 3 of 20 ss mismatch samples stopped.
     - high
     - A static NAND PFD (set-reset latches of NAND gates, a NAND reset with
       an rhigh delay element).
     - The pfd bench (td and skews) and pfd_pump with 20 samples at every
       corner.
   * - V3
     - The dummy of the V-to-I input on Cp_b was a PMOS stand-in.
     - medium
     - A copy of the V-to-I input device with its rppd source resistor and a
       copy of its diode load.
     - Gate capacitance of the copy against the real input at three control
       voltages and three corners (pump and filter notes), and the loop
       bench's difference between the halves at the join.
   * - V4
     - Static phase error came from a loop with nominal devices only.
     - medium
     - See V8.
     - The loop bench prints the loop phase and the range of sample offsets.
   * - V5
     - The loop bench found its preset nodes by capacitance thresholds.
     - medium
     - Every preset net is named, and the run stops when one is missing.
     - The loop bench at every corner. The extracted pump_filter is not
       drawn yet.
   * - V6
     - The plan's table held the divider in reset through the search, so
       every count read 0.
     - high
     - DIV_RSTB is high from START and pulsed low for the first REF cycle of
       ACQUIRE.
     - The logic bench's cold starts on the model at M = 6 to 9 and every
       corner, and its check of DIV_RSTB at every step.
   * - V7
     - The logic returns the gear before the fast gear settles, so a gear
       step read from the phase measures settling.
     - high
     - gear_step_ps is the phase that the halves' difference at the joining
       SHARE edge causes, and the residual at the return is printed beside
       it.
     - The loop bench at every corner.
   * - V8
     - Loop phase plus sample offset counted the nominal offset twice.
     - medium
     - static_phase_ps is the worst of the loop phase plus each sample's
       offset less the nominal deck's.
     - The loop bench at every corner, printing both parts.
   * - V9
     - The first DIV edge came 2M + 2 periods after a release, so a check
       run started in lock began 2.2 to 3.3 ns off.
     - medium
     - A new reset state of the divider puts the first DIV rise 2M periods
       after the release. The release still falls anywhere within a VCO
       period, so the loop bench places the check run's REF edges from a
       probe of its own first DIV edge, at +300 ps.
     - The divider bench's release_rise_periods at every corner, and the
       loop bench's check run with LOCK held.
   * - W1
     - The pumps steer UP and DN through different gate edges, and the PFD's
       deliberate complement skew that cancelled it broke with the drawn
       wiring: the nominal PFD and pump offset went from 1.2 ps on the
       schematic to 45 ps on the extracted block at tt.
     - high
     - Both pumps steer alike from a true and complement made at the pump,
       make-before-break at both edges, and the PFD's skew goes.
     - The nominal PFD and pump offset on the extracted block: -2.3, -1.6
       and +7.3 ps at tt, ss and ff in the old floorplan (pfd_pump with
       nominal devices, commit 6bb1023), against -43.8 ps at tt before, and
       -8.6, +4.6 and -0.9 ps on the redrawn block (commit a25d1c4, see
       W13). The loop's static phase is in the run record below.
   * - W2
     - The model misses the transistor loop's fast gear at tt and a fifth of
       its normal-gear gain at ss, and settles at 3.5 ps where the loop
       settles at 49 ps.
     - high
     - Find the block measurement that the loop contradicts in each gear,
       correct the model bench, and give the model the measured PFD and pump
       offset as charge per cycle.
     - The row model_gain (loop.gain_ratio): 0.987, 1.013 and 0.982 at tt,
       ss and ff in ci12, with the fast gear's fit (1.013, 1.040, 1.003 in
       the single loop runs of commit 3b3bfd4) printed beside it. See the run
       record below.
   * - W3
     - pfd_pump and pump_filter read charge while Ci still drains after the
       precharge, at bench bias currents, and the supply bench read the
       ring's start-up drift (16.4 ps pp at ss with the ripple off).
     - high
     - Static phase from the net charge in the sampling window at the bias
       block's unit current; supply jitter from settled edges or the
       ripple-on edges less the ripple-off ones.
     - Each bench's nominal figure against one long run at tt, and the supply
       bench with the ripple off at every corner. See the run record below.
   * - W4
     - Reaching LOCKED clears the failed attempt, so dead pumps near frequency
       pulse LOCK for ever without CAL_FAIL.
     - high
     - A failed attempt is cleared only after LOCKED has held for 4,096
       cycles.
     - The logic bench's near-target dead-pump cases (see W19), 0 failures in
       ci12.
   * - W5
     - The dead-pump cases scale the band table before the search, which then
       picks another band and undoes the error they set.
     - medium
     - The -2.5 % is applied when ACQUIRE starts, and each case prints the
       error it ran at.
     - The logic bench's dead-pump cases, each printing its error (-2.50 %
       at tt in ci12), and signoff's logic fault judged on the passing row:
       caught in ci12 (the patched bench fails 12 cases).
   * - W6
     - An accepted DIVIDE write changes all four M bits under the running
       divider.
     - medium
     - DIV_RSTB low for one REF cycle on every accepted DIVIDE write.
     - The logic bench's divide_in_* cases and its ratio_change_in_reset rule
       (ci12), and the divider bench's ratio-change runs, ratio_change_errors
       0 at tt, ss and ff (divider notes). The divider bench has no row, so
       CI does not run it.
   * - W7
     - The committed parameter files are older than the drawn block.
     - medium
     - Regenerate them, and print the drift of a fresh file against the
       committed one.
     - The row model_params_current: 0.000 % at tt, ss and ff in ci12, with
       the files regenerated by make model-params on commit 32709e4.
   * - W8
     - The model's held runs start 258 ps off lock at tt and M = 9, by the
       fraction of a period in the first DIV edge.
     - medium
     - Held runs start at the exact phase of the first DIV edge.
     - test_model: a held run with the first DIV edge at 18.4 periods starts
       at zero phase and stays there.
   * - W9
     - The fast-gear hold took the larger of the Cp and Ci half differences,
       not the capacitance-weighted difference that the join puts on VCTRL,
       and the join never ran with mismatch samples.
     - medium
     - A join bench takes the windowed main and aux charge with 20 mismatch
       samples, adds the equaliser, and gives the weighted difference after
       the model's worst acquisition and its phase.
     - The row fast_gear_hold (join.halves_mv) at every corner with 20
       samples. See the run record below.
   * - W10
     - At ss the tail mains sit below saturation at the 900 MHz point, and
       the pushing is 152 to 163 MHz/V against the plan's 100.
     - medium
     - The lasting remedy is a local regulator, the specification's later
       work. Until then the supply row is measured right (W3) and the pushing
       is printed by block.
     - The supply bench's pushing of bias, ring with V-to-I, and buffers at
       every corner, and the tuning bench's tail margin in band 15 and at
       the 900 MHz point (tail_margin_band15_mv, tail_margin_900_mv) at
       every corner. The margin stays negative at ss. The crossings are not
       run yet.
   * - W11
     - Band overlap at ss is 25 % with the largest steps where the band code
       carries.
     - medium
     - Every band leg, in the ring and in the replica, is the unit leg in
       k fingers of one device pair, and every band line's cascode gate
       driver is the unit driver in k fingers. The replica went to a quarter
       of the ring to keep the pushing at ss.
     - The tuning bench's worst step and smallest overlap with their band
       pairs (band_step_max_pct, band_step_max_pair, overlap_min_pair) at
       every corner. The smallest overlap at ss went from 25.0 % to
       45.0 %, and the supply jitter at ss from 22.25 to 16.41 ps (tuning
       and supply at ss on commit 1ed7599). The crossings are not run yet.
   * - W12
     - CI took about 85 minutes on 8 cores before the flow, faults and
       crossings are added.
     - medium
     - Short static-phase benches, and the loop and model benches measure
       only what they use and run their decks side by side.
     - The clean-clone CI time, with each bench's CPU and wall seconds. See
       the run record below.
   * - W13
     - Floorplan items of the drawn pump_filter: Ci halves not a cross-quad,
       Cp plates far from their switches, SHARE-clocked gates inside the
       mirror's substrate ring, no decoupling on VCN, vcp and vbp, x1 legs
       not centred.
     - low
     - The redraw: Ci halves as a cross-quad, the Cp plates in a band over
       the sharing and joining switches, the steering gates and SHARE flops
       in a substrate ring of their own, decoupling on VCN (0.93 pF), vcp
       (0.96 pF) and vbp (0.43 pF), the x1 legs in the middle slots, and
       VCTRL and Cp_b with an empty track on each side.
     - pump_filter's own sign-off on commit a25d1c4 ended SIGNOFF PASS:
       DRC, LVS, extraction, 23,795 um2, the layout fault caught, and
       static_phase_error 0.8 to 33.7, 13.5 to 90.8 and 0.1 to 38.3 ps at
       tt, ss and ff over 20 samples. The nominal PFD and pump offset reads
       -8.6, +4.6 and -0.9 ps. At tt Cp_b sits 1.2 % below Cp_a (5.5 %
       above in the first redraw), the reference spur reads -58.2 dBc
       against -42.4 dBc, because the sharing switches' gate line no
       longer runs beside VCTRL (2.46 fF before, 0.17 fF after), and
       pfd_pump reads 0.7 to 46.3 ps. With the aux pump's steering nets
       routed as the main pump's, the two pumps differ by at most 0.43 % on
       UP pairs and 1.66 % on DN pairs at tt (pending row aux_match).
       The run record below gives every row at every corner.
   * - W14
     - The lock-time unit test passes on the stand-in logic with bounds at
       the limits.
     - low
     - A test on the Verilated logic against a lock time worked out by hand.
     - test_lock_time, on the Verilated logic against 69 cycles after ACQUIRE
       and 455 from a cold start, worked out by hand, within 1 ns.
   * - W15
     - A gain fit read from the overshoot before the normal-gear step takes
       the fast gear's residual as gain.
     - high
     - The model starts at the step edge from the transistor run's phase and
       filter voltages, and its gain is fitted over every later cycle.
     - The row model_gain (see W2).
   * - W16
     - bandwidth_high at ff if the transistors had 1.3 to 1.4 times the
       model's gain.
     - checked, does not stand
     - None. The review's fit gives 1.0 at ff.
     - The row model_gain, met in ci12. The finding stood after all: with the
       loop's charge gain the model put bandwidth_high at 2.56 MHz at ff, and
       the pump unit current went from 4.3 to about 3.7 uA (loop notes);
       ci12 reads 2.256 MHz.
   * - W17
     - A relative drift row on near-zero parameters (such as a 1.2 ps pump
       offset) fails correct designs.
     - medium
     - params_drift_pct covers only the band table, Kvco, pump currents,
       capacitances and divider timing.
     - The row model_params_current (see W7). The charge per second of
       skew between -100 and +100 ps stands for the pumps' small-signal
       current; the offset itself is left out.
   * - W18
     - Acquisition pulses of 2 to 8 ns drive the pumps into compression,
       while the join was measured with short pulses only.
     - medium
     - The join bench measures pulses of 0.35 to 4 ns of both signs and sums
       them over the whole of the model's worst acquisition. The 8 ns pairs
       of the first version were dropped to save CI time, since no
       acquisition leads by more than 1.71 ns.
     - The row fast_gear_hold (see W9).
   * - W19
     - Dead pumps within 0.017 % of the target still clear the failed
       attempt, because ACQUIRE, TRACK and 256 LOCKED cycles fit inside the
       window.
     - medium
     - A failed attempt is forgotten only after 4,096 LOCKED cycles.
     - Logic bench cases with dead pumps at 0.01 %, 0.1 % and 2 % above and
       below the target, at M = 6 and 9 and every corner: each ends in
       CAL_FAIL within 6,000 cycles in ci12 (logic bench notes).
   * - X1
     - bandwidth_low, bandwidth_high and peaking take the pump gain as the
       slope of the charge table's segment that holds the settled phase,
       which sits where the slope changes (ff, M = 6: 1.36 Icp above
       14.6 ps, 1.00 below). The event-driven loop under REF phase
       modulation differs from the transfer function by up to 14.4 % (ff,
       M = 6) against the plan's 3 %.
     - high
     - The charge table at steps of at most 5 ps within 30 ps of the
       settled phase, the gain as the local slope there, and a modulation
       of a few picoseconds.
     - Not run yet: the modulation check on each committed parameter file,
       every M and both gears, as a unit test, with the symmetric pumps.
   * - X2
     - The model adds the measured charge correction to the main pump's
       half only, so matched pumps part the halves by 0.42 mV at the join
       and give a 4.3 to 6.3 ps gear step at tt.
     - medium
     - The aux pump takes the same correction, in proportion to its
       current.
     - test_aux_offset (unit test): matched pumps with a measured table
       leave the halves within 0.01 mV, and failed before the fix. The
       model's gear step at tt went from 10.93 to 4.13 ps (model notes).
   * - X3
     - With the line that forgets a failed attempt deleted, or the hold cut
       to 1,536 cycles, the logic bench and ctrl_tb still pass.
     - medium
     - None in the design.
     - ctrl_tb, run in CI: 4,095 LOCKED cycles after a failure and a forced
       TRACK time-out give CAL_FAIL, 4,096 give a new search. With the
       rule deleted ctrl_tb reads 3 errors, with 1,536 cycles 1 error
       (scratch copies, logic notes).
   * - X4
     - The static-phase benches divide the window charge by M times the DC
       unit current while the PFD and pumps carry 1.16 to 1.56 times that
       per second of skew near lock, and the loop bench adds offset samples
       on that scale to a settled phase on the true one.
     - medium
     - The loop bench converts its offset samples through the measured
       slope at its corner and M. pfd_pump and pump_filter keep the row's
       definition and print the slope-based phase beside it.
     - Not run yet: the loop bench's figures at every corner, with the
       symmetric pumps.
   * - X5
     - params_drift_pct leaves out pfd_td_s and ci_equaliser_ohm, which
       the join deck reads.
     - low
     - Both are in the drift.
     - The drift's unit test, and the row model_params_current, 0.000 % at
       tt and ss on commit 795f8e6 (model bench).
   * - X6
     - The join's aligned pair is measured on the first pulse after the
       SHARE edge that enables the aux pump, which carries extra sink
       charge at ss.
     - low
     - One aligned pair before the measured one.
     - The row fast_gear_hold: 0.0893 to 0.4500 mV at tt (join bench,
       commit 2fc6c19, 20 samples), where the first aligned pair differs
       from the second by under 0.01 fC.
   * - X7
     - A 3.72 uA fallback unit current in the bench programs, and ideal
       pump currents in the hold and PFD decks.
     - low
     - The bias block everywhere, and the unit current of the nominal
       offset deck at the corner.
     - The pfd bench at tt reads the same reset delay (341.52 ps) and skews.
       `make hold` at tt was run for its first sample alone (halves
       3.723 mV before and 4.592 mV after, on another draw of the bias
       devices); its 20 samples take about 30 minutes each and were not
       run. The loop bench's sampled loop at tt gives
       1.370 ps at the measured 3.722 uA against 1.371 ps at 3.72 uA, on
       the same settling record (loop bench notes).
   * - X8
     - No room in CI for the flow, pump_filter's new samples and the
       circuit faults.
     - medium
     - The sign-off's simulations cut to at most 15,000 CPU s with the
       flow and the new samples, each cut checked against the old figure.
     - Not met yet. ci18 (clean clone of ad283a3) took 54.3 minutes and
       24,048 CPU s on a machine about 1.4 times slower than in ci17
       (about 17,000 CPU s at ci17's speed), see the CI notes. Run ci15
       (clean clone of 96592be) took 46.2 minutes
       and about 20,700 CPU s of simulation with the flow and pump_filter's
       60 samples, against the 15,000 asked for. The cuts kept (join bench
       about 30 %, tuning about 20 %, loop settling and check runs about
       10 %) and those tried and not kept are in the CI notes.
   * - X9
     - The forgetting gap of W19 was written without the divider's release
       lateness: about 1/(4,165 M), 0.0027 % at M = 9 and 0.0040 % at
       M = 6.
     - low
     - The plan and W19 now say so.
     - The logic bench's near-target cases at 0.01 %, 0 failures in
       ci15.
   * - X10
     - Supply jitter is 1.6 to 1.8 times what static pushing predicts
       (22.2 ps read at ss against 14.4 ps), so dynamic pushing at 20 MHz
       leaves 2.8 ps of margin at ss.
     - medium
     - The specification's local regulator for the ring, once the
       specification stands.
     - Not run yet: the supply bench with the ripple on one group of
       blocks at a time at ss, in the sweeps.
   * - X11
     - Asynchronous clock groups between REF and DIVM would drop the Gray
       count's bound and the release of DIV_RSTB from OpenSTA's timing.
     - high
     - No clock groups. The Gray bits are bounded by one DIVM period at
       1,042/6 MHz with no hold check, the release by about two VCO
       periods, and the flow script fails if it finds no path to those
       endpoints.
     - The flow bench (commit 3971e45): the Gray bits reach all 10
       synchroniser endpoints with 5.345 ns of slack and the release all
       19 reset pins with 0.599 ns, and with the clock groups put back in
       a scratch copy of the SDC the script stops on all 29 endpoints.
       logic_setup_slack reads 0.599 ns, logic_hold_slack 0.060 ns and
       logic_route 0 violations.
   * - X12
     - The named savings cannot hold CI under 45 minutes with the flow,
       the new samples and the circuit faults.
     - high
     - A budget of 15,000 CPU s for the sign-off with the flow and the new
       samples, met before the circuit faults land.
     - Not met yet, see X8.
   * - X13
     - The suggested circuit faults leave every row met, and the gain's
       span at ff and M = 6 decides bandwidth_high.
     - high
     - Faults on drawn blocks patch the layout script and the schematic
       together, each shown failing its row, and the gain from the fine
       table (X1).
     - Not run yet: signoff's fault report with the two circuit faults.
   * - X14
     - Crossings, sweeps, the datasheet and the fine charge table were
       planned before the pump repair, which would make them stale.
     - medium
     - The order of the work: the flow and CI room, then the pump repair,
       then the gain and the faults, then the crossings and datasheet.
     - None, an order of work.
   * - X15
     - The model samples LOCKWIN one VCO period each side of the DIV rise,
       a constant the model bench writes without measuring. In the settling
       runs that the review read, a -474 ps step at ss dropped LOCK for
       32 cycles, so the window on the late-REF side is narrower than
       0.47 ns there.
     - medium
     - The divider bench finds both edges of the window at 600 and
       900 MHz at every corner, and the model samples there.
     - Not run yet: lock_time and model_params_current on the measured
       window.
   * - X16
     - Bias lines read 10 ns after a current step gave 0.15 to 0.25 of
       their settled sensitivity, and random jitter at ss 10.4 ps against
       20.9 ps settled.
     - high
     - DC line currents, quieter bias filters and V-to-I.
     - random_jitter at ss.


Run record
----------

These are the runs behind the cases that this stage of the design covers. Each
names its bench and corner. Schematic netlists with estimated wire loads were
simulated; nothing here is extracted.

R4, run length and CPU time
   The whole transistor loop costs about 1,150 to 1,500 s of ngspice
   analysis per simulated microsecond (632 devices), so a whole schedule would
   take 143 to 175 minutes a corner (clean-clone run ci3). The loop bench
   therefore uses the specification's two-run replacement at every corner.
   In ci3 the settling run of 213 cycles took 847 s (tt), 879 s (ss) and
   796 s (ff) and ended with 54, 51 and 60 settled cycles. The logic returned
   the gear at cycle 36 and asserted LOCK at cycle 68 at every corner.

R7, ports
   Every port of the plan is on the top level, and the loop bench drives
   BIAS_EN, VCO_EN, PUMP_EN, DIV_RSTB, PRE and GEAR from separate bench sources
   through kit buffers, with PRE low and PUMP_EN raised only after the divider
   is released. The logic-bench assertion is not run yet.

R8, tuning range
   The tuning bench in the clean-clone CI run ci2 (commit 7fa9a6b) gave fmin
   501.6, 514.3 and 546.3 MHz and fmax
   1214.3, 1143.8 and 1365.8 MHz at tt, ss and ff, with at least 27.3 % band
   overlap. The loop bench chose band 8 at 0.50 V (tt), band 8 at 0.69 V (ss)
   and band 6 at 0.46 V (ff) for 900 MHz, so VCTRL at lock for 900 MHz at ss
   is 0.69 V, inside the control window. The crossings outside CI are not run
   yet.

R9, SHARE guard
   In the pump and filter testbench at ss (1.14 V, 125 C) with 900 MHz SHARE
   timing, the sharing switch opens 142 ps (NMOS gate) and 76 ps (PMOS gate)
   after SHARE falls, and closes 136 ps and 68 ps after SHARE rises, so about
   2.0 ns of the 2.2 ns guard remains for a pump pulse. At tt the figures are
   102 and 56 ps on opening, and at ff 74 and 40 ps. This was a scratch
   testbench of the pump block, not a signoff bench, and it ran with the PFD
   as it stood before its last change.

S1, divider reset
   The divider's RSTB sets the divide-by-M and the toggle flop together, and
   after the repair of V9 the first DIV rising edge follows the release by
   2M CK periods plus the clock-to-DIV delay: 18.24 (tt), 18.33 (ss) and
   18.17 (ff) periods at 900 MHz and M = 9 (divider bench, run by hand at
   each corner, recorded in the divider notes).

V1, supply pushing
   In ci4 the supply bench gave 15.4, 28.8 and 18.6 ps of deterministic
   jitter at tt, ss and ff, with 900 MHz pushing of 81, 163 and 72 MHz/V
   (ci3: 17.8, 31.1 and 24.8 ps, before the bias filter). The row is met at
   tt and ff and open at ss.

V2, PFD
   The pfd bench gave td of 342, 373 and 280 ps, UP to DN skew of 5.6, 7.3
   and 4.1 ps and complement skew of 8.5, 11.2 and 6.4 ps at tt, ss and ff
   (PFD notes). In ci3 every one of the 60 pfd_pump samples ran, the worst
   at 45.8 ps (ff).

V4 and V8, static phase
   In ci4 the loop phase was 29.3, 41.7 and 19.3 ps and static_phase_ps, the
   worst of loop phase plus sample offset less nominal, 49.3, 64.2 and 42.9 ps
   at tt, ss and ff.

V7, gear step
   In ci4 the halves differed by under 0.02 mV at the joining SHARE edge,
   which the model turns into 0.0 to 0.2 ps, with a residual of 1.0 to 6.9 ps
   printed beside it.

V9, check run in lock
   In ci4 the check run's probe found the first DIV edge at +455, +624 and
   +589 ps (tt, ss, ff); the check run, placed from it, started at +300 ps,
   held LOCK to the end, counted 18 CK periods in every DIV period and
   corrected the right way in all 9 judged cycles at every corner.

W3, settled windows
   pfd_pump, pump_filter and the loop's offset decks read the net charge in
   the sampling window of the second enabled cycle at the bias block's unit
   current (4.255, 5.308 and 3.776 uA at tt, ss and ff), with the time step
   set by a tight truncation error (pump and filter notes, Time step of the
   window benches). Against one 1 us run at tt: pfd_pump 38.35 against
   38.06 ps and pump_filter 24.25 against 24.00 ps with the earlier two
   windows; with one window and the new step 37.97 and 23.74 ps (commit
   f63cdef). In ci10 static_phase_mismatch read 13.9 to 66.6, 0.6 to 58.2
   and 0.6 to 50.6 ps at tt, ss and ff, and pump_filter's static_phase_error
   1.0 to 40.6 ps at tt. The supply bench with the ripple off read 0.10 ps
   at tt (f63cdef; 0.10, 0 and 0 ps at tt, ss and ff on 0e06bc8), and in
   ci10 dj_pp_ps read 13.49, 22.25 and 12.70 ps.

W9, join
   The join bench in ci10 gave join.halves_mv of 0.080 to 0.459, 0.131 to
   0.815 and 0.077 to 0.347 mV over 20 samples at tt, ss and ff. One sample
   of benches/hold.sp at tt is set against it in the pump and filter notes.

W12, CI time
   ci9 (clean clone of 9a14350, static-phase, offset and join decks on the
   truncation-error step, model bench noise runs at ss only, pump_filter's
   sign-off beside the IP's) took 46.6 minutes; ci10 (clean clone of
   0bfc947: one window, the loop's model bench near its band, the supply
   bench's shorter steps) took 48.7 minutes, because up to 23 ngspice
   processes shared the 8 cores and every bench's CPU seconds rose by 10 to
   25 %. ci11 (clean clone of df12e08: loop and model benches on two
   ngspice processes each, pump_filter's sign-off two runs at a time) exited
   0 in 42.6 minutes with the figures of ci10 value for value. The README's
   Run cost section gives each bench's cost in ci11.

W2, model against the loop
   The loop bench restarts the model at the settling run's normal-gear step
   from that run's phase and filter nodes, each taken against its own settled
   state, and fits the model's gain over every later cycle. Before the fixes
   the fits gave 1.05, 1.25 and 1.0 at tt, ss and ff (the review's run).
   Single loop runs of commit 3b3bfd4 (signoff sim ... loop --corner C -j 2)
   gave 0.987, 1.013 and 0.982 with 0.7, 4.1 and 1.8 ps rms left at the fit,
   and ci12 and ci13 the same. The causes and fixes are in the loop model's notes
   (Model and transistor loop apart in both gears).

W1, W13, the pumps and the redraw
   ci18 (clean clone of ad283a3, the redrawn pump_filter with the aux
   pump's steering nets routed as the main pump's) exited 0 with SIGNOFF
   PASS for habsp and pump_filter. static_phase_error read 33.5, 52.5 and
   27.8 ps at tt, ss and ff (80.6, 73.8 and 63.2 ps in ci15),
   static_phase_mismatch 0.4 to 46.3 ps over 60 samples, reference_spur
   -58.2, -61.3 and -47.6 dBc, fast_gear_hold 0.007 to 0.355 mV,
   model_agreement 10.2, 8.1 and 10.4 % (21.6 % at ff in ci17), and every
   tuning row as in ci17 (band_overlap 62.5, 45.0 and 70.1 %). pump_filter's
   own row read 0.8 to 90.8 ps over its 60 samples.
