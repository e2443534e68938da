# CI run cost

Cuts to the CPU time of the sign-off's benches. Each cut was run at one corner before and after, and every printed figure was compared.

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
