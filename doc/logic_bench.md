# Logic bench

The logic bench runs habsp_ctrl, Verilated from `rtl/habsp_ctrl.sv`, in closed loop with the event-driven loop model at each corner. The model stands in for the analog blocks. Its ring runs from the corner's band table, the divider gives DIVM and LOCKWIN with the transistor divider's timing, and the pumps and the split filter move VCTRL. The logic therefore counts real DIVM edges, searches a real band table, and closes and loses its loop as it would on silicon. Each case checks one piece of behaviour, prints one line, and passes or fails on its own. The program is `build/bin/habsp_logic_bench`, and signoff runs it through `logic/bench.sh` as the command bench `logic`, together with the reset test.

## How a case runs

Every run builds a fresh logic and a fresh loop from the corner's parameter file (`model/params/tt.params`, `ss.params` and `ff.params`). The logic starts in reset, reset is released after REF edge 1, DIVIDE is written at edge 4 and CTRL.enable at edge 5. Cold-start times are counted from that edge, as the model's own `cold_start_us` is. The ring starts at a random phase, and run n of the bench uses seed n, so every run repeats exactly.

The bench works out what the search should choose from the band table itself. A band b that runs at f_b at VMID gives a 64-cycle search count of 64 f_b / (M fref), which is 128 on frequency. The expected band is the one whose count lies nearest 128. The two bands whose counts bracket 128 form the pair, their difference is the band step, and the allowed miss is half a step plus one count. Because each count can read one off at either end, a chosen band is accepted when its miss is within two counts of the nearest band's.

For example, with the plan's table (59 MHz steps, band 7 at 878 MHz and band 8 at 937 MHz at VMID) and M = 9, band 7 reads 124.9 and band 8 reads 133.3. The step is 8.4 counts, so the allowed miss is 5.2 counts, and band 7 is expected with a miss of 3.1.

Several cases scale the whole band table by one factor (all bands, all VCTRL points, through `Loop::scale_vco`). This moves the target across the bands while keeping the corner's band steps and tuning slopes in proportion.

The count helpers check themselves at the start of every run against a flat table of 430 + 60b MHz, whose counts are known (120.9 for band 7 and 129.4 for band 8 at M = 9). The self-test also puts the target on each side of the middle of a step, tries both ends of the band range and refuses M = 10 and a table where no band runs. When it fails, the bench stops with an error.

## Cases

Each row below runs at tt, ss and ff, except band 0, which runs at ff only.

| Case | What it checks | Limit |
|---|---|---|
| `cold_start_m6` to `_m9` | cold start with the corner's own table | LOCK within 608 REF cycles (12.16 µs) of CTRL.enable, then held for 320 cycles with every count from 127 to 129 once a whole window has run in lock. The chosen band is the expected one and CAL_FAIL stays low. |
| `sweep_m6` to `_m9` | cold start with the target at 0.05, 0.15 ... 0.95 of the step above the band just below it (ten runs) | every band chosen misses by at most half a step plus one count, LOCK is reached, and CAL_FAIL stays low |
| `band0_m6` (ff) | target a quarter step above band 0, so every trial reads fast and band 0 needs its own count | band 0 is chosen and fits, LOCK within 608 cycles, no CAL_FAIL |
| `dead_pump_m6` to `_m9` | pumps with zero current from the start, and the band that ACQUIRE enters run 2.5 % slow | a new search or CAL_FAIL within 520 cycles of ACQUIRE, LOCK never set, and every attempt measured within a tenth of −2.5 % |
| `dead_pump_1pct_m9` | 256, bands 14/14, CAL_FAIL | 256, bands 12/12, CAL_FAIL | 256, bands 13/13, CAL_FAIL |
| `dead_pump_fast_0.01pct_m6`, `_0.1pct`, `_2pct`, and `dead_pump_slow_` the same, at M = 6 and 9 | dead pumps with the band that ACQUIRE enters run 0.01, 0.1 or 2 % fast or slow | CAL_FAIL within 6,000 cycles of CTRL.enable after exactly two attempts, each measured within a tenth of its error. LOCK may rise on the way. |
| `drift_after_lock_m6` to `_m9` | pumps with zero current and the filter preset on frequency where ACQUIRE closes the loop, then f(VCTRL) stepped by −2.5 % after LOCK and 81 more cycles | a new search or CAL_FAIL within 200 cycles of the step |
| `divide_writes` | in lock at M = 9, DIVIDE written with 0, 5, 10, 15, 0x16, 0x106 and 0xffff, then with 6 | each refused value sets ERR and leaves DIVIDE, M and LOCK as they were. The write of 6 clears ERR, restarts the search at once with DIV_RSTB low, M is 6 a cycle later, and LOCK comes within 511 cycles at M = 6 with the expected band. |
| `divide_in_reset` to `divide_in_fail` | DIVIDE written from M to 15 − M (6 and 9, 7 and 8, so every bit changes) in each of the eight states, M = 6 + state mod 4 | DIV_RSTB low in the cycle after the write, M unchanged at the write edge and new one cycle later, DIV_RSTB high again from START on, the search restarted from SEARCH to LOCKED and the state kept otherwise. FAIL then holds for 128 cycles, and CTRL.enable is cleared and set again. LOCK within 608 cycles of the write (or of the new enable) at the new M with the expected band, held for 128 cycles with counts of 127 to 129. |
| `reset_in_reset` to `reset_in_fail` | rst_n asserted in each of the eight states, held for 8 cycles, released, then a new enable | every output and register at its reset value from the moment rst_n falls (CTRL 0, DIVIDE 9, STATUS 0x0800, COUNT 0, BAND 8, PRE high, the rest low), then LOCK within 608 cycles with the expected band |
| `unreachable_slow_m6`, `_m9` | table scaled so that its fastest point runs at 0.7 times the target | CAL_FAIL within 819 cycles of CTRL.enable without entering ACQUIRE, then 128 cycles in FAIL with PUMP_EN low and PRE high |
| `unreachable_fast_m6`, `_m9` | table scaled so that its slowest running point runs at 1.3 times the target | as above |
| `pumps_off_in_precharge` | 0 of 442,519 | 0 of 451,525 | 0 of 449,585 |
| `divider_reset` | 0 of 68,315 | 0 of 68,544 | 0 of 68,754 |
| `ratio_change_in_reset` | 0 of 74 | 0 of 74 | 0 of 75 |

The time limits follow from the logic's own timing. The longest search takes 361 cycles (four trials of 72 cycles, band 0's own trial and one cycle to choose), and BIAS and START take 64 and 32 cycles after the cycle that takes CTRL.enable. Adding the specification's 3 µs lock time (150 cycles) gives 608 cycles from enable, or 511 from a restart straight into SEARCH. Two longest searches after enable give 819 cycles to CAL_FAIL. With a dead pump, ACQUIRE normally ends by its 256-cycle time-out. A small error can slip the phase slowly enough for ACQUIRE to pass, and TRACK then times out after another 256 cycles, so we allow both time-outs and 8 cycles. After a frequency step in lock, the window that holds the step may not miss, but the next two must, so we allow three 64-cycle windows and 8 cycles for the count path and the state change.

In the dead-pump and `drift_after_lock` cases the pump currents are set to zero, but PUMP_EN, the PFD and LOCKWIN work as usual.

The dead-pump cases search the corner's own table unscaled, so the search picks its usual band. At the REF edge that enters ACQUIRE, while the divider is held in reset, the case calls `Loop::scale_vco` so that the band just entered runs at 2M fref (1 + e) at the VCTRL the filter holds there. With dead pumps that VCTRL is VMID for the whole attempt, so the ring then runs exactly e off the target until the next entry to ACQUIRE, which rescales it for the band the new search chose. This is how a case puts the band 0.01 % from the target with any band table, without knowing the table's frequencies. Scaling the table before the search did not work (9 of the 12 old −2.5 % cases ran at +0.1 to +1.9 % or −1.0 %), because the search then took whichever band lay nearest. Each case measures the error it ran at from the mean DIV period of every attempt, from its first DIV rise after the release to its last before the attempt ends, and prints it with the band. A case whose measured error misses the set one by more than a tenth of it fails.

The near-target cases check the 4,096-cycle hold of the logic. A fast error is the harder sign here, because the release leaves the first DIV edge up to about one VCO period late, and a fast ring then walks the phase across the whole LOCKWIN window. The 6,000-cycle limit allows BIAS, START, two searches of up to 361 cycles, and in each attempt 69 cycles to LOCK, the longest stay in the window (1/(M e) cycles, 1,667 at M = 6 and 0.01 %) and the 256-cycle TRACK time-out, which comes to about 4,800 cycles. A dead pump cannot pull the loop in, so the drift case puts the filter at the VCTRL that gives 2M fref in the chosen band on the REF edge that releases the divider, as the loop bench does. Two cycles later it moves the DIV edges onto the REF edges, because a dead pump cannot remove the phase that the divider release leaves. The loop then locks with VCTRL held, which is the state a pump that dies in lock leaves behind. Note that the edges are moved once the divider runs. Placed at the release itself, the first DIV edge still came 2.2 VCO periods late with a preliminary ss parameter file whose divider gives its first edge 2M + 2.2 periods after the release, and LOCKWIN never rose.

The three output rules are checked by a wrapper around the Verilated logic. It looks at the outputs after every call into the logic (REF edges, DIVM and LOCKWIN edges, reset) and reads the state from STATUS on every REF rising edge. It also sees every register write, so it knows which REF edge takes an accepted DIVIDE write. The rules are counted over every run at the corner and reported as one case each. M is reset together with DIV_RSTB when rst_n falls, so the ratio rule is not applied while rst_n is low.

## Running it

```
make logic
build/bin/habsp_logic_bench
build/bin/habsp_logic_bench --params tt=tests/cases/model/nominal.params --corners tt
```

`make logic` runs `logic/bench.sh`, which runs the reset test (`logic/reset_test.sh`) and then the logic bench, and prints their two figures, `unknown_outputs` and `failures`. It rebuilds `build/bin/habsp_logic_bench` through make when it is missing or stale. The case lines go to standard error and to `build/logic/logic_bench.log`. The script exits non-zero when either program cannot run.

The program reads `model/params/CORNER.params` for tt, ss and ff unless `--params-dir` or `--params CORNER=FILE` says otherwise, and `--corners` picks a subset. Every file is read before the first case, so a missing corner stops the run with an error. It prints one line per case (corner, case, `pass` or `FAIL`, and its figures), then `failures = N`. A failed case is counted and the run goes on. The exit code is 1 only when the bench cannot run: a missing or malformed parameter file, a build without the Verilated logic, a model error or a failed self-test. The whole bench, reset test included, takes under 10 s on a built tree.

## Results

The bench ran on the committed parameter files of tt, ss and ff, regenerated from the drawn pump_filter by `make model-params` on commit 32709e4 (run: `build/bin/habsp_logic_bench` on that commit, 160 cases, `failures = 0`, 3.5 s). `make logic` must be run again and this table renewed when the files change. The cases take no frequencies from the files, so they need no change for a new table. A second run with the plan's numbers in place of tt and ff (`habsp_logic_bench --params tt=tests/cases/model/nominal.params --params ff=tests/cases/model/nominal.params --corners tt,ff`) also gave `failures = 0` over 107 cases, with the 0.01 % fast cases at CAL_FAIL after 3,750 and 2,591 cycles (tt, M = 6 and 9).

The columns hold the figures that each case prints:

- cold start and reset: time from CTRL.enable to LOCK, and the band chosen
- sweep: the worst miss in counts against the allowed miss, and where in the step it fell
- dead pump at −2.5 % and −1 %: REF cycles from ACQUIRE to the new search, and the band of each attempt
- dead pump near the target: REF cycles from CTRL.enable to CAL_FAIL, the band of each attempt, and how often LOCK rose and its longest stay in cycles
- drift: REF cycles from the step to the new search, and when LOCK fell
- DIVIDE writes: time from the write to LOCK at the new M, and its band
- unreachable: REF cycles from CTRL.enable to CAL_FAIL
- output rules: faults among the checks made

Every dead-pump attempt at every corner measured its set error to the printed digits (−2.50 %, −1.00 %, and ±0.010, ±0.100 and ±2.000 % for the cases near the target).

| Case | tt | ss | ff |
|---|---|---|---|
| `cold_start_m6` | 9.10 µs, band 4 | 9.10 µs, band 3 | 9.10 µs, band 3 |
| `cold_start_m7` | 9.10 µs, band 7 | 9.10 µs, band 6 | 9.10 µs, band 6 |
| `cold_start_m8` | 9.10 µs, band 10 | 9.10 µs, band 9 | 9.10 µs, band 10 |
| `cold_start_m9` | 9.10 µs, band 14 | 9.10 µs, band 12 | 9.10 µs, band 13 |
| `sweep_m6` | 3.7 of 5.2 at 0.45 | 3.2 of 4.6 at 0.45 | 3.7 of 5.1 at 0.45 |
| `sweep_m7` | 2.9 of 4.3 at 0.45 | 2.9 of 4.2 at 0.45 | 2.5 of 3.8 at 0.45 |
| `sweep_m8` | 2.3 of 3.1 at 0.55 | 2.4 of 3.2 at 0.55 | 2.4 of 3.6 at 0.45 |
| `sweep_m9` | 1.9 of 3.1 at 0.45 | 1.9 of 2.8 at 0.55 | 2.7 of 3.1 at 0.65 |
| `dead_pump_m6` | 256, bands 4/4, CAL_FAIL | 256, bands 3/3, CAL_FAIL | 256, bands 3/3, CAL_FAIL |
| `dead_pump_m7` | 256, bands 7/7, CAL_FAIL | 256, bands 6/7, CAL_FAIL | 256, bands 6/7, CAL_FAIL |
| `dead_pump_m8` | 256, bands 10/11, CAL_FAIL | 256, bands 9/10, CAL_FAIL | 256, bands 10/11, CAL_FAIL |
| `dead_pump_m9` | 256, bands 14/15, CAL_FAIL | 256, bands 12/13, CAL_FAIL | 256, bands 13/14, CAL_FAIL |
| `dead_pump_1pct_m9` | 256, bands 14/14, CAL_FAIL | 256, bands 12/12, CAL_FAIL | 256, bands 13/13, CAL_FAIL |
| `dead_pump_fast_0.01pct_m6` | 3365, bands 4/4, LOCK 2x, 1297 | 4123, bands 3/3, LOCK 2x, 1420 | 3460, bands 3/3, LOCK 2x, 1228 |
| `dead_pump_fast_0.1pct_m6` | 1401, bands 4/4, LOCK 2x, 57 | 1430, bands 3/3, LOCK 2x, 63 | 1433, bands 3/3, LOCK 2x, 88 |
| `dead_pump_fast_2pct_m6` | 1187, bands 4/4, no LOCK | 1187, bands 3/3, no LOCK | 1187, bands 3/3, no LOCK |
| `dead_pump_slow_0.01pct_m6` | 2379, bands 4/4, LOCK 2x, 531 | 1360, bands 3/3, LOCK 1x, 104 | 2278, bands 3/3, LOCK 2x, 631 |
| `dead_pump_slow_0.1pct_m6` | 1187, bands 4/4, no LOCK | 1187, bands 3/3, no LOCK | 1224, bands 3/3, no LOCK |
| `dead_pump_slow_2pct_m6` | 1187, bands 4/4, no LOCK | 1187, bands 3/3, no LOCK | 1187, bands 3/3, no LOCK |
| `dead_pump_fast_0.01pct_m9` | 2446, bands 14/14, LOCK 2x, 658 | 3022, bands 12/12, LOCK 2x, 861 | 2353, bands 13/13, LOCK 2x, 557 |
| `dead_pump_fast_0.1pct_m9` | 1373, bands 14/14, LOCK 2x, 31 | 1379, bands 12/12, LOCK 2x, 45 | 1327, bands 13/13, LOCK 1x, 34 |
| `dead_pump_fast_2pct_m9` | 1187, bands 14/13, no LOCK | 1187, bands 12/11, no LOCK | 1187, bands 13/12, no LOCK |
| `dead_pump_slow_0.01pct_m9` | 1445, bands 14/14, LOCK 1x, 189 | 1324, bands 12/12, LOCK 1x, 31 | 1464, bands 13/13, LOCK 1x, 171 |
| `dead_pump_slow_0.1pct_m9` | 1224, bands 14/14, no LOCK | 1224, bands 12/12, no LOCK | 1187, bands 13/13, no LOCK |
| `dead_pump_slow_2pct_m9` | 1187, bands 14/15, no LOCK | 1187, bands 12/13, no LOCK | 1187, bands 13/14, no LOCK |
| `drift_after_lock_m6` | 143 (LOCK low after 10) | 143 (LOCK low after 10) | 143 (LOCK low after 10) |
| `drift_after_lock_m7` | 143 (LOCK low after 9) | 143 (LOCK low after 9) | 143 (LOCK low after 9) |
| `drift_after_lock_m8` | 143 (LOCK low after 9) | 143 (LOCK low after 9) | 143 (LOCK low after 9) |
| `drift_after_lock_m9` | 143 (LOCK low after 9) | 143 (LOCK low after 9) | 143 (LOCK low after 9) |
| `divide_writes` | 7.16 µs, band 4 | 7.16 µs, band 3 | 7.16 µs, band 3 |
| `divide_in_reset` | 9.08 µs, band 14 | 9.08 µs, band 12 | 9.08 µs, band 13 |
| `divide_in_bias` | 8.66 µs, band 10 | 8.66 µs, band 9 | 8.66 µs, band 10 |
| `divide_in_start` | 7.58 µs, band 7 | 7.58 µs, band 6 | 7.58 µs, band 6 |
| `divide_in_search` | 7.16 µs, band 4 | 7.16 µs, band 3 | 7.16 µs, band 3 |
| `divide_in_acquire` | 7.16 µs, band 14 | 7.16 µs, band 12 | 7.16 µs, band 13 |
| `divide_in_track` | 7.16 µs, band 10 | 7.16 µs, band 9 | 7.16 µs, band 10 |
| `divide_in_locked` | 7.16 µs, band 7 | 7.16 µs, band 6 | 7.16 µs, band 6 |
| `divide_in_fail` | 11.76 µs, band 4 | 11.76 µs, band 3 | 11.76 µs, band 3 |
| `reset_in_reset` | 9.10 µs, M = 6, band 4 | 9.10 µs, M = 6, band 3 | 9.10 µs, M = 6, band 3 |
| `reset_in_bias` | 9.10 µs, M = 7, band 7 | 9.10 µs, M = 7, band 6 | 9.10 µs, M = 7, band 6 |
| `reset_in_start` | 9.10 µs, M = 8, band 10 | 9.10 µs, M = 8, band 9 | 9.10 µs, M = 8, band 10 |
| `reset_in_search` | 9.10 µs, M = 9, band 14 | 9.10 µs, M = 9, band 12 | 9.10 µs, M = 9, band 13 |
| `reset_in_acquire` | 9.10 µs, M = 6, band 4 | 9.10 µs, M = 6, band 3 | 9.10 µs, M = 6, band 3 |
| `reset_in_track` | 9.10 µs, M = 7, band 7 | 9.10 µs, M = 7, band 6 | 9.10 µs, M = 7, band 6 |
| `reset_in_locked` | 9.10 µs, M = 8, band 10 | 9.10 µs, M = 8, band 9 | 9.10 µs, M = 8, band 10 |
| `reset_in_fail` | 9.10 µs, M = 9, band 14 | 9.10 µs, M = 9, band 12 | 9.10 µs, M = 9, band 13 |
| `unreachable_slow_m6` | 675, pumps off | 675, pumps off | 675, pumps off |
| `unreachable_fast_m6` | 819, pumps off | 819, pumps off | 819, pumps off |
| `unreachable_slow_m9` | 675, pumps off | 675, pumps off | 675, pumps off |
| `unreachable_fast_m9` | 819, pumps off | 819, pumps off | 819, pumps off |
| `pumps_off_in_precharge` | 0 of 442,519 | 0 of 451,525 | 0 of 449,585 |
| `divider_reset` | 0 of 68,315 | 0 of 68,544 | 0 of 68,754 |
| `ratio_change_in_reset` | 0 of 74 | 0 of 74 | 0 of 75 |
| `band0_m6` | not run (ff only) | not run (ff only) | band 0, 2.4 of 5.8, 10.54 µs |

The cold starts take 455 cycles (9.10 µs), or 527 cycles (10.54 µs) when band 0 has its own trial. The two CAL_FAIL times are exactly two four-trial searches (675 cycles) and two searches with band 0's trial (819 cycles) after BIAS and START. A near-target case that never sees LOCKWIN ends after exactly 1,187 cycles, which is BIAS, START and two attempts of a 289-cycle search and a 256-cycle ACQUIRE time-out. The 0.01 % fast cases at M = 6 are the slowest, with CAL_FAIL after 3,365 to 4,123 cycles and LOCK held for up to 1,420 cycles in one attempt, well short of the 4,096 that would clear it. `divide_in_fail` counts from the write in FAIL, so its time holds the 128 cycles in FAIL and the new enable.

## Fault

`tests/faults/logic_window_miss_dropped.patch` removes the rule that turns two TRACK or LOCKED windows in a row that miss by 2 or more into a failed attempt. A new search then comes only from the TRACK time-out, once LOCKWIN has dropped, so every `drift_after_lock` case fails with no new search within its 200 cycles. On a scratch copy with the patch applied the bench gave `failures = 12` (the four drift cases at tt, ss and ff) against 0 without it, on the committed files before and after their regeneration (the second on commit 32709e4), and signoff's fault check caught it in ci12. The reset test still passes on the patched logic (`unknown_outputs = 0`).

## Limits of the bench

The model stops with "loop model stuck" when a pump drives VCTRL to within a rounding error of a rail, because the time left to the rail is then smaller than the resolution of the event time. The clean logic never drives the filter that far in these cases. Versions of the logic that run the pumps during the divider-reset cycle, release the divider a cycle late or skip band 0's own trial do, and the bench then ends with an error instead of counting the failure (runs with the plan's numbers on patched copies).

`Loop::place_next_div_rise` called on the REF edge that releases the divider does not hold when the first DIV edge is due more than 2M periods after the release. The model's own `--schedule --start-phase-ps 0` printed `first_phase_ps = 3576` with the same ss file. The bench avoids it as described above.

The bench does not run a −2.5 % step with working pumps. There the loop simply moves VCTRL and stays locked, which is correct behaviour and is not a logic check.
