# CI time notes

CI runs `bash .ci/run` on a clean clone with 8 cores and must end within 45 minutes. The cores are busy for the whole sign-off, so its wall time is close to its CPU time over eight, and a cut only helps if it removes CPU seconds. Every bench prints its own CPU and wall seconds (`bench_cpu_s` and `bench_wall_s`, or `cpu_s` and `wall_s` for decks). The CPU time is read from /proc, because ngspice's `rusage` counts wall time on this build. The same bench differs by up to 10 % in CPU from one run to the next with the load, and by up to 25 % when many more processes than cores run at once.

Each run below is a whole `bash .ci/run` on a clean clone with the shared documents beside it and an empty HOME, named by its commit.

| Run | Commit | Minutes | Sign-off (s) | Simulation CPU (s) | What changed |
|---|---|---|---|---|---|
| ci9 | 9a14350 | 46.6 | | | static-phase, offset and join decks on the truncation-error step, model bench noise runs at ss only, pump_filter's sign-off beside the IP's |
| ci10 | 0bfc947 | 48.7 | 2730 | about 22,000 | one window in the static-phase decks, the loop's own model bench near its band, shorter supply steps |
| ci11 | df12e08 | 42.6 | 2373 | about 19,000 | loop and model benches on two ngspice processes each, pump_filter's sign-off two runs at a time |
| ci12 | 6d4e79e | 45.3 | 2520 | about 19,600 | model bench with seven band points and the charge-against-skew decks |
| ci13 | fe234ef | 41.9 | 2430 | about 19,100 | unit test programs built side by side |

## ci10, more processes than cores

ci10 was slower than ci9 although each deck was shorter. Every bench's CPU seconds rose by 10 to 25 % with up to 23 ngspice processes on 8 cores, which ate what the shorter decks saved. signoff starts benches in the order of the locked rows, so the model bench and the join's 60 samples started 28 to 31 minutes into ci10 and ci11, and the order in signoff/habsp.toml does not change that. ci11 gave the loop and model benches two processes each and ran pump_filter's sign-off two runs at a time, which brought the run to 42.6 minutes with ci10's figures value for value.

## Bench costs of ci12

Summed over the samples of each bench, CPU / wall in seconds:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop (settling and check runs, 21 offset decks, its own model bench, the gain fits) | 2362 / 1838 | 2162 / 1628 | 2492 / 1890 |
| join, 20 samples | 1134 / 1568 | 1112 / 1270 | 1157 / 1159 |
| model (noise runs at ss only) | 917 / 725 | 1234 / 927 | 950 / 684 |
| supply | 572 / 864 | 546 / 821 | 586 / 883 |
| tuning | 559 / 786 | 518 / 710 | 587 / 846 |
| spur | 476 / 643 | 426 / 600 | 479 / 652 |
| pfd_pump, 20 samples | 447 / 477 | 405 / 437 | 490 / 521 |
| logic | 3 / 3 | | |

The model bench grew by about 300 CPU s a corner from ci11 for the two band-table points at 0.45 and 0.65 V and the four charge-against-skew decks (about 60 s each at tt), and the loop bench by 100 to 150 s for the same in its own model bench. The build and unit tests took about 2.7 minutes before the sign-off, of which about 100 s built the unit test programs one after another. ci13 built them side by side.

In ci11 the costs were, CPU / wall in seconds at tt, ss and ff: loop 2278/1737, 2026/1554, 2482/1884; join 1301/1636, 1188/1192, 1128/1131; model 615/505, 952/736, 667/498. The decks took 514 to 642 s each, and pump_filter's 20 samples 376 s.

## The flow bench

The flow bench took 470 CPU s and 306 s of wall time in `signoff sim signoff/habsp.toml flow` at commit 3971e45, against about 850 CPU s planned. Detailed routing takes 375 CPU s of that, and about 140 CPU s go to one Metal3 spacing violation between the divm pin and a VDD via stack of the core ring at the west edge.

One cut was tried and not kept. With the pins kept off the left and right edges (PLACE_PINS_ARGS = -exclude left:\* -exclude right:\*), where the ring's via stacks sit at the end of every row, the router finished after four iterations. The run was a scratch copy of `logic/flow/flow.sh` at commit 3971e45 with that one setting, and it moved the readings, so it was not made.

| Figure | Committed | Pins on top and bottom only |
|---|---|---|
| setup_slack_ns | 0.599 | 0.604 |
| hold_slack_ns | 0.060 | 0.058 |
| route_violations | 0 | 0 |
| setup slack, fast corner (ns) | 1.373 | 1.371 |
| hold slack, slow corner (ns) | 0.112 | 0.113 |
| Gray bits (ns) | 5.345 | 5.324 |
| DIV_RSTB release (ns) | 0.599 | 0.604 |
| cells | 1,510 | 1,507 |
| cell area (µm²) | 22,970 | 22,949 |
| CPU and wall (s) | 470, 306 | 322, 239 |

## Model bench

The model bench took 917, 1234 and 950 CPU s at tt, ss and ff in ci12, and its share of the budget is 2,400 summed. Every reading must stay as it was, and that includes `params_drift_pct` at 0.000 %, because `make model-params` commits what this bench writes.

We profiled it with one ngspice process, so that each deck's wall time is close to its CPU time (`bench_wall_s` 1046.5 against `bench_cpu_s` 1044.8 at tt, 1516.0 against 1496.3 at ss). The runs are `signoff sim` of the model bench with `--jobs 1` at tt (with the pump change below, on 5a8d361) and at ss (795f8e6), and the times come from the decks' log files.

| Decks | tt (s) | ss (s) |
|---|---|---|
| band table, four decks of 28 points | 709 | 643 |
| pump, filter, PFD and divider | 91 | 80 |
| targets, and at ss their probes | 32 | 150 |
| charge against skew, four decks | 214 | 269 |
| kick, noise and line runs (ss alone) | | 374 |

The band table is two thirds of the bench at tt. Its readings are far more sensitive than the row's 1 % suggests. The drift takes Kvco as the slope of a 0.1 V segment, so a band point that moves by a few parts per million already prints a drift above 0.000 %, and each point still remembers how it started: a start pulse 15 % larger moved band 15 at 1.1 V by 23 ppm (scratch deck, tt). So every band deck must repeat its numbers exactly, and no change to its steps or its operating point passed.

| Cut tried | CPU before and after | Readings | Kept |
|---|---|---|---|
| pump deck without its `.noise` at a corner with no noise runs (tt and ff, and the loop bench's own model bench) | 13.9 to 11.9 s for `pump.sp` at tt | every printed figure and the whole parameter file the same at tt | yes |
| band decks on KLU in place of Sparse 1.3 | 7.5 to 9.2 s for band 15 at 1.1 V, tt | that point 0.004 ppm lower | no, slower |
| band decks at twice the largest time step | 7.5 to 6.0 s for the same point | 1007.0 to 1005.0 MHz | no |
| operating point straight to gmin stepping (`noopiter`), since direct Newton failed at every point of `bands_0.sp` | 168.6 to 151.1 s for `bands_0.sp` (bands 0 to 3) at tt | points up to 0.006 % apart, segment slopes (Kvco) up to 0.15 % | no |

The whole bench at tt read every figure the same with the kept cut, and its parameter file was identical to the one before. Its CPU went from 1102.0 s (two processes, busier machine) to 1044.8 s (one process), a difference that is mostly load. The kept cut saves about 2 s at tt and 2 s at ff, and nothing at ss, where the pump's noise is used.

The bench is therefore still about 3,100 CPU s over the three corners, 700 above its share. The one repeated piece of work left is at ss. Each probe runs the ring to 200 ns to read the period from which the kick run places its kicks and sets its step, and the kick run then simulates the same 200 ns again before its first kick (119 s of probes and about half of the 260 s of kick runs). Merging them would give the kick run a step from another period estimate and so move the noise figures, and it was not tried.

## Join bench

In ci12 the join bench took 1134, 1112 and 1157 CPU s at tt, ss and ff over its 20 samples, about 57 s a sample. The budget is 2,300 CPU s over the three corners. Nearly all of a sample goes into two ngspice runs, `join.sp` (about 80 %) and `filter.sp`, and within `join.sp` each cycle of pulse pairs costs about the same apart from the 8 ns pairs, which drive Cp close to the rails and cost more.

Each cut was first run on tt sample 1 (seed 1) alone, with the bench program given that sample's header and netlist from the baseline run, and was kept only if it moved no figure beyond the numerical noise of the bench. We take that noise as the change that a different linear solver gives (up to 0.003 fC in a pump's charge), which is well under the 0.011 fC that the step checks of the join bench notes show. The machine ran the other helpers' simulations throughout, with a load average of 6 to 12 on 8 cores, so the baseline run's samples took 59 to 86 CPU s each against about 57 s in ci12. The single-sample runs below differ by up to 15 % from one run to the next for the same deck, and only the 20-sample runs should be read as the saving.

| Cut | Kept | CPU of tt sample 1 (s), before and after | Figures, before against after |
|---|---|---|---|
| 8 ns pairs and the cycle without pulses removed, filter run stopped after the equaliser fit (70.5 ns in place of 80 ns) | yes | 74.8 and 51.4 (`join.sp` 56.2 and 37.1) | every remaining figure identical; the `up8`, `dn8` and `idle` figures are gone |
| KLU in place of ngspice's sparse solver in `join.sp` | yes | 51.4 and 40.7 (`join.sp` 37.1 and 27.3, or 33.8 and 28.6 s of user CPU when run one after the other) | main less aux within 0.001 fC, halves within 0.0001 mV |
| KLU in `filter.sp` | yes | 13.6 and 11.2 for `filter.sp` run alone | Cp, Ci and equaliser identical to the printed digit |
| largest step of `join.sp` 1 ns in place of 200 ps | no | `join.sp` 37.1 and 35.5 | a pump's 4 ns charge moved 0.014 fC and the Cp steps up to 0.05 mV |
| trtol 0.1 in place of 0.03 in `join.sp` | no | `join.sp` 37.1 and 31.7 | main less aux moved up to 0.0018 fC and the halves 0.0004 mV, for less saving than KLU |
| largest step of `filter.sp` 100 ps or 200 ps in place of 50 ps | no | 11.2 against 7.1 and 5.8 for everything but `join.sp` | Cp_a 275.95 fF read 276.00 and 276.03, Cp_b 280.15 fF read 280.20 and 280.26, while 25 ps gives 275.94 and 280.14 |
| leading pairs only up to the first that reaches the model's longest lead (2 ns at tt and ff, 4 ns at ss) | yes | see the 20-sample runs | cycles before the dropped pairs are unchanged, so the charges and the sums are the same; the `up4` and `dn4` figures are gone at tt and ff |

The first three cuts of the table together, run over the 20 samples at tt (`signoff sim signoff/habsp.toml join --corner tt -j 1`), brought the bench from 1438.9 to 973.2 CPU s, against the baseline of commit 19a07a4 on the same loaded machine. fast_gear_hold read 0.0892 to 0.4501 mV against 0.0892 to 0.4500 mV. The largest changes in any sample were 0.0001 mV in the halves, 0.001 ps in the phase, 0.0015 fC in main less aux, 0.003 fC in a pump's charge and 0.011 mV in a Cp step. Cp, Ci, the equaliser and the worst acquisition were identical.

The aligned pair that goes unmeasured ahead of the measured one (design review X6) adds one cycle, and it moves the readings by design, although little: at tt fast_gear_hold read 0.0893 to 0.4500 mV, and no sample moved by more than 0.0002 mV in the halves or 0.0016 fC in main less aux of the aligned pair against the first cuts. With it and the shorter deck, the 20 samples took 810.0 CPU s at tt (34.1 to 56.0 s a sample), 912.8 CPU s at ss (38.5 to 55.7 s, with the 4 ns pairs) and 903.9 CPU s at ff (36.4 to 55.4 s), 2,627 CPU s in all on the loaded machine, where the baseline had taken 1,438.9 CPU s at tt alone. Because the load changed between runs, we also counted ngspice's transient iterations, which do not depend on the load, on sample 1 of each corner, with each deck rerun alone and `rusage all` in place of `rusage time`. Before is the bench of commit 19a07a4 and after the final one, both given the same sample's header and netlist.

| Sample 1 | tt, before | tt, after | ss, before | ss, after |
|---|---|---|---|---|
| `join.sp` iterations | 17,075 | 10,652 | 16,586 | 13,765 |
| `filter.sp` iterations | 3,549 | 3,157 | 3,499 | 3,107 |
| user CPU of the two decks, run one after the other (s) | not timed | not timed | 62.8 | 44.5 |

The deck of the first cut took 2.54 ms an iteration with the sparse solver and 2.19 ms with KLU, run one after the other. With the 4 s or so that a sample spends outside the transient runs, this puts a sample at about 0.61 of its ci12 cost at tt and ff and 0.74 at ss, which gives roughly 690, 830 and 700 CPU s, about 2,200 in all. ff was not counted this way. The estimate must be confirmed by the next clean-clone CI run. Each run is `signoff sim signoff/habsp.toml join --corner C -j 1` on commit 2fc6c19, and the readings are in the join bench notes (Results).

## Loop bench

### Where the time goes

The before run is `signoff sim signoff/habsp.toml loop --corner tt -j 2` with the bench of commit 77b6eef, and the after run the same with commit bc740db. The after run had ngspice wrapped in `/usr/bin/time`, so its CPU seconds (user and system) are given for each ngspice run. The bench's own `*_cpu_s` figures are ngspice's analysis times, which count wall time on this build, so for the before run we give those and the load-independent counts beside them. Other helpers loaded the machine during both runs, more during the before run (load 9 to 11 on 8 cores, against 2 to 6).

| Part | Before | After, CPU (s) |
|---|---|---|
| settling run | 1078.5 s analysis, 88,624 time points, 259,907 iterations | 876.7, with 70,496 time points and 225,717 iterations |
| check run | 589.9 s analysis, 22,156 time points, 81,986 iterations | 528.8, with 19,810 time points and 73,469 iterations |
| check probe | 232.3 s analysis, 6,820 time points, 24,754 iterations | 120.9, with 4,417 time points and 16,119 iterations |
| 21 offset decks | 362.5 s analysis | 355.1 |
| its model bench (`--loop-only`) | 326.5 CPU | 334.8 |
| tuning and oscillator fit (10 points and 6 fit points) | | 162.6 |
| whole bench (`bench_cpu_s`) | 2616.7 | 2379.9 |

In the settling run nearly half of the time points come from the largest step. Between the pump pulses and the sharing edges the filter holds, and with a 100 ps cap 35,381 of its 76,099 accepted steps were exactly 100 ps long. In the check run 3,784 time points of 17,264, and in the probe the same 3,784 of 5,369, came before REF edge 0 at 60 ns, while the ring started and the divider waited in reset.

### How far the settling figures move with the time grid

The settling figures move when nothing but the time grid changes. To see by how much, we ran the settling deck of the before run alone in ngspice with its largest step set to 95, 200 and 400 ps, and computed the figures from each waveform with the bench's own code (a scratch copy of the settling part of `run_split`), the before run's offset decks and its model parameter file. The 95 ps run is the reference, since it is finer than the bench's 100 ps and no less accurate.

| Figure | 100 ps (before run) | 95 ps | 200 ps | 400 ps |
|---|---|---|---|---|
| CPU (s) | | 1055.4 | 861.7 | 801.7 |
| time points, iterations | 88,624, 259,907 | 90,363, 262,305 | 70,496, 225,717 | 61,754, 208,459 |
| loop_first_phase_ps | 536.8 | 535.9 | 536.2 | 536.2 |
| settled_cycles | 49 | 50 | 49 | 49 |
| loop_phase_ps | 54.877 | 54.965 | 54.793 | 54.703 |
| static_phase_ps | 80.692 | 80.779 | 80.607 | 80.517 |
| gear_step_ps | 1.252 | 1.250 | 1.249 | 1.254 |
| model_error_pct | 9.171 | 9.689 | 9.616 | 9.440 |
| gain_ratio | 0.987 | 0.987 | 0.988 | 0.987 |
| gain_fit_rms_ps, at unity | 0.71, 1.30 | 0.84, 1.34 | 0.87, 1.29 | 1.03, 1.46 |
| fast_gain_ratio | 1.013 | 1.015 | 1.014 | 1.017 |
| fast_gain_fit_rms_ps, at unity | 10.88, 11.00 | 10.99, 11.16 | 11.01, 11.16 | 11.24, 11.43 |
| gear_residual_ps | 26.6 | 25.2 | 24.6 | 25.3 |
| gear_return_cycle, lock_cycle, gear_join_mv | 36, 68, 0.063 | the same | the same | the same |

Going from 100 to 95 ps moves settled_cycles by one, loop_phase_ps and static_phase_ps by 0.09 ps, gear_step_ps across its rounding edge and model_error_pct by 0.5 points, so the printed figures of the settling run carry that much numerical noise. The 200 ps run stays inside it for every figure. The 400 ps run leaves it in static_phase_ps (80.5 against 80.6 to 80.8) and in the gain fits' residuals, which rise with the step.

### Cuts tried

| Cut | CPU saving at tt | Kept | Figures, old against new |
|---|---|---|---|
| settling run's largest step 100 to 200 ps | about 190 s at tt (1055.4 s at 95 ps against 861.7 s, standalone) and 111 s at ss | yes | within the grid noise above, at tt and ss |
| settling run's largest step 100 to 400 ps | about 250 s (801.7 s, standalone) | no | static_phase_ps 80.5 and the gain fits' residuals outside the grid noise |
| check run and probe released at 30 ns in place of 60 ns, where the tuning runs begin to read the ring | 8,517 check and 8,635 probe iterations fewer at tt (10 % and 35 %), about 60 s each, and 125 s at ss | yes | see below |
| model bench's divider run at its own M alone | about 35 s of its 48.6 s | no, not made | the SHARE guard is least at M = 6 (2.0219 periods against 2.0318 at M = 9, divider waveforms of the before run), so the model's parameter file would change |
| the band runs once, for the tuning and the model bench | up to about 180 s | no, not made | the two decks differ (VCTRL from a source and read from 30 to 60 ns, against VCTRL through 20 kOhm and 0.5 pF and read from 30 ns over a few periods), so sharing either table moves the d_osc table or the model's |
| the 21 offset decks in fewer ngspice processes | under 2 s a deck | no, not made | each deck spends 18.0 of its 22.5 CPU s in the transient (nominal deck at tt, run alone), so little is left to share |

With the check run released at 30 ns, the check figures of the after run are these. The check run's own phases drift by up to 4 ps more over its ten cycles (235.7 against 240.0 ps in the last cycle), because the ring is 30 ns younger when the divider is released.

| Figure | Before (60 ns) | After (30 ns) |
|---|---|---|
| check_probe_phase_ps | 1566.0 | 1533.3 |
| check_first_phase_ps | 300.5 | 300.7 |
| check_lock_held, check_divide_errors | 1, 0 | 1, 0 |
| check_corrections, check_wrong_corrections | 9, 0 | 9, 0 |
| power_mw | 4.204 | 4.204 |

The probe phase is where the release happened to fall in a VCO period, and the probe places the check run's first compared cycle from it, so only check_first_phase_ps is a reading here.

The same pair was run at ss, where the ring is known to start fast, with a scratch copy of the bench's probe and check code (the bench's own ss header, the after run's netlist, band 12 at 0.5834 V from `habsp_loop --tune-only --corner ss`, both runs side by side). Every check figure held, and the phases of the ten cycles differ by at most 1.7 ps.

| Figure at ss | 60 ns | 30 ns |
|---|---|---|
| check_probe_phase_ps | 623.3 | 613.2 |
| check_first_phase_ps | 299.0 | 300.0 |
| check_lock_held, check_divide_errors | 1, 0 | 1, 0 |
| check_corrections, check_wrong_corrections | 9, 0 | 9, 0 |
| power_mw | 3.948 | 3.948 |
| CPU of the check run and the probe (s) | 518.8, 148.2 | 432.8, 109.7 |

### Figures of the whole bench at tt

Every other figure of the after run equals the before run: loop_f_preset_mhz 899.99, loop_kvco_mhz_per_v 170.4, loop_band 14, loop_vctrl_v 0.5097, loop_devices 751, loop_cycles 213, check_cycles 11, gear_return_cycle 36, lock_cycle 68, loop_lock_before_step 1, offset_unit_current_ua 3.722, sample_offset_min_ps -25.3, sample_offset_max_ps 25.8, gear_join_mv 0.063, gain_fit_cycles 120, fast_gain_fit_cycles 24 and settled_cycles 49. The check figures are given above and the cost figures in the first table. The readings that moved:

| Figure | Before | After |
|---|---|---|
| loop_first_phase_ps | 536.8 | 536.2 |
| loop_phase_ps | 54.9 | 54.8 |
| static_phase_ps | 80.7 | 80.6 |
| gear_step_ps | 1.3 | 1.2 |
| model_error_pct | 9.2 | 9.6 |
| gain_ratio | 0.987 | 0.988 |
| gain_fit_rms_ps, at unity | 0.71, 1.30 | 0.87, 1.29 |
| fast_gain_ratio | 1.013 | 1.014 |
| fast_gain_fit_rms_ps, at unity | 10.88, 11.00 | 11.01, 11.16 |
| gear_residual_ps | 26.6 | 24.6 |
| whole_loop_projected_min | 156.3 | 152.3 |
| bench_wall_s, bench_cpu_s | 1497.7, 2616.7 | 1244.0, 2379.9 |

The settling figures are those of the standalone 200 ps run, value for value. The whole bench was not run at ss or ff.

At ss the settling deck was written by a scratch copy of the bench's tuning and settling code (the bench's own ss header, the after run's netlist, band 12 at 0.5834 V) with both largest steps, and the two decks ran side by side. The model bench and the offset decks were not run there, so the figures that need them are missing.

| Figure at ss | 100 ps | 200 ps |
|---|---|---|
| CPU (s) | 1085.1 | 973.8 |
| time points, iterations | 83,826, 240,160 | 67,243, 211,361 |
| loop_first_phase_ps | 489.3 | 489.1 |
| gear_return_cycle, lock_cycle, settled_cycles | 36, 68, 50 | 36, 68, 50 |
| loop_phase_ps | 27.246 | 27.366 |
| gear_join_mv | 0.013 | 0.013 |
| gear_residual_ps | -1.6 | -2.3 |

The loop phase moves by 0.12 ps and the residual by 0.7 ps, about what the finer grid moved them at tt.

### What is left

By the standalone runs the two cuts take about 310 CPU s off the bench at tt and 240 s at ss. `bench_cpu_s` fell by 237 s, but the two runs saw different load. In the after run the bench took 2,380 CPU s at tt, against a target of about 1,330 a corner. What remains is the settling run (877 s), the check run and its probe (650 s), the offset decks (355 s), the model bench (335 s) and the tuning (163 s). No further cut that keeps every figure was found in the step control or in work done twice, so the target is not met by this bench.
