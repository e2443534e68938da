# CI time notes

CI runs `bash .ci/run` on a clean clone with 8 cores and must end within 45 minutes. The cores are busy for the whole sign-off, so its wall time is close to its CPU time over eight, and a cut only helps if it removes CPU seconds. Every bench prints its own CPU and wall seconds (`bench_cpu_s` and `bench_wall_s`, or `cpu_s` and `wall_s` for decks). The CPU time is read from /proc, because ngspice's `rusage` counts wall time on this build. The same bench differs by up to 10 % in CPU from one run to the next with the load, and by up to 25 % when many more processes than cores run at once.

The fourth review round names a run ci14 that is not recorded here. Each run below is a whole `bash .ci/run` on a clean clone with the shared documents beside it and an empty HOME, named by its commit.

| Run | Commit | Minutes | Sign-off (s) | Simulation CPU (s) | What changed |
|---|---|---|---|---|---|
| ci9 | 9a14350 | 46.6 | | | static-phase, offset and join decks on the truncation-error step, model bench noise runs at ss only, pump_filter's sign-off beside the IP's |
| ci10 | 0bfc947 | 48.7 | 2730 | about 22,000 | one window in the static-phase decks, the loop's own model bench near its band, shorter supply steps |
| ci11 | df12e08 | 42.6 | 2373 | about 19,000 | loop and model benches on two ngspice processes each, pump_filter's sign-off two runs at a time |
| ci12 | 6d4e79e | 45.3 | 2520 | about 19,600 | model bench with seven band points and the charge-against-skew decks |
| ci13 | fe234ef | 41.9 | 2430 | about 19,100 | unit test programs built side by side |
| ci15 | 96592be | 46.2 | 2682 | about 20,700 | the flow bench, pump_filter at ss and ff, ctrl_tb in CI; the join, tuning, supply, spur and loop cuts below; model X2 |
| ci17 | af12714 | 43.0 | 2501 (spec) | not summed | the loop's check run and probe on KLU, pump_filter's sign-off started after `make gds`, the pumps making their own complements, the band legs as fingers of one unit |
| ci18 | ad283a3 | 54.3 | 3187 (spec) | 24,048 | the redrawn pump_filter, the tuning deck on KLU, the flow on eight threads, the sign-off beside the unit tests; the machine ran 1.3 to 1.6 times slower than in ci17 |
| ci19 | 8cce9d4 | 38.2 | 2230 (spec) | 16,802 | the model bench's line runs from separate operating points (about 350 CPU s more at ss), the quieter bias and V-to-I; the tuning and supply benches ran 1.45 times faster than in ci18 |
| ci20 | d6f31fc | 45.5 | 2668 (spec) | 20,326 | documents only after ci19, every figure the same; the machine ran slower than in ci19 |

## ci15, the flow and pump_filter's new samples

ci15 added the flow bench (409 CPU s, 243 s of wall time on two cores), pump_filter's samples at ss and ff (about 740 CPU s of analysis time) and ctrl_tb (2 s), and carried the cuts of the sections below. The join bench fell from 3,403 CPU s over the three corners in ci12 to 2,423, and the tuning bench from 1,664 to 1,268. The loop, model, supply and spur benches read about as much as in ci12 or more, because the run had 10 to 13 processes on the 8 cores for most of its length (the loop's settling and check runs are about 300 CPU s shorter a corner when run alone, see Loop bench). The sign-off of habsp took 2,682 s and the whole run 46.2 minutes, 1.2 minutes over the 45 that CI must keep, and the sign-off's simulations about 20,700 CPU s against the 15,000 that would leave room for the circuit faults. The model bench's band table (about 700 CPU s a corner) and the loop's settling and check runs (about 1,300 a corner) are the largest pieces left, and no cut of them that keeps every reading has been found yet.

## ci17, the pumps' own complements and the even bands

ci17 exited 1 in 43.0 minutes (2579 s). Every row was met at every corner but model_agreement at ff, which read 21.6 % against 20 % (13.3 to 21.6 % over the corners), and that row then went onto the pending list. pump_filter's sign-off passed. Its figures: static_phase_error 24.4 to 47 ps, static_phase_mismatch 0.68 to 41.7 ps over 60 samples, reference_spur -50.8 to -38.05 dBc (ff the worst), fast_gear_hold 0.026 to 1.13 mV over 60 samples, supply_jitter 11.5 to 16.4 ps, band_overlap 45.0 to 70.1 %, band_step 22.9 to 45.5 %, range 402.6 to 466.9 MHz and 948.8 to 982.2 MHz, bandwidth 1.61 to 2.078 MHz, peaking 1.332 to 1.467 dB, lock_time 1.38 to 2.02 us, model_gain 0.932 to 0.995, power 4.321 mW. The bench costs of this run were not summed.

## ci18, the redrawn pump_filter on a slower machine

ci18 exited 0 with SIGNOFF PASS for habsp and for pump_filter in 54.3 minutes (3,257 s), habsp's spec check 3,187 s. Its benches took 24,048 CPU s, against 16,501 in ci17, and every bench grew: the tuning bench by 1.30, 1.46 and 1.45 times at tt, ss and ff although its deck is now on KLU and its circuit did not change, the supply bench by 1.47, 1.40 and 1.42 times, and the loop bench's settling run at tt went from 882 to 1,534 CPU s with the same time points and iterations (69,357 and 222,808 against 69,033 and 220,856), where the device load time alone rose from 689 to 1,148 s. The machine therefore ran about 1.4 times slower than in ci17, and the run says little about the cuts of the fourth round. By that ratio the sign-off would take about 17,000 CPU s at ci17's speed. The flow bench took 190 s of wall time on eight threads, against 236 s on two in ci17, at the end of the run.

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

The model bench took 917, 1234 and 950 CPU s at tt, ss and ff in ci12, and its share of the budget is 2,400 summed. In the first round below every reading had to stay as it was, `params_drift_pct` at 0.000 % included. The second round allows a reading to move within the accuracy of its own method, and the parameter files are then regenerated with `make model-params`.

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

### Second round, readings within their method's accuracy

A cut may now move a reading by much less than the method's own error, judged against a finer run (half the step, twice the settling, or the old setting for an operating point). The band points and the drift row's Kvco (the 0.1 V segment around each target's VCTRL) must move by well under 0.1 %, and the loop figures by well under one unit of their last printed digit.

The tt run of the model bench on 2fd4e71 (`signoff sim signoff/habsp.toml model --corner tt -j 2`, build/runs/model-tt-head) printed every figure and the band table exactly as the first round's base run at tt (build/runs/model-tt-base). Its CPU was 1063.1 s. We measured the band reading's own error with scratch decks cut from its band deck, for bands 4 and 7 at 0.45, 0.55 and 0.65 V, which hold the segments of M = 6 and 7.

| Finer run | Band points | Kvco of the four 0.1 V segments |
|---|---|---|
| half the step | +621 to +703 ppm | -0.09 to +0.27 % |
| reading from 60 ns instead of 30 ns | -149 to -261 ppm | -0.09 to +0.17 % |

So one 0.1 V segment is known to about 0.2 %, while the bar for a cut is well under 0.1 %. The segment takes the difference of two points only 3 % apart, and any change to how a point starts or settles shows up in it many times over.

| Cut tried | CPU | Band points, worst of 112 | Drift row's Kvco (M = 6 to 9) | Kept |
|---|---|---|---|---|
| band reading from 20 ns instead of 30 ns | about a quarter of the band table, from the run length | 618 ppm at tt, 1058 ppm at ss | up to 0.80 % at tt, 0.70 % at ss | no |
| reading from 25 ns | about 13 % | 352 ppm at tt, 360 ppm at ss | up to 0.22 % at tt, 0.42 % at ss | no |
| reading from 27 ns | about 8 % | 234 ppm at tt | up to 0.35 % at tt, 0.41 % at ss | no |
| band table's decks straight to gmin stepping (`noopiter`), target and probe runs as before | not shown, see below | 58.5 ppm at tt, 2.3 ppm at ss | 0.001 % or less at tt and ss | no, the skew decks moved |

The window rows are read from the wave files of build/runs/model-tt-head and of the first round's base run at ss (build/runs/model-ss-base), since a run that stops earlier follows the same path up to its end. We checked this on band 4 at 0.55 V, where a run to 160 ns gave 603.8444 MHz over the table's window, the table's value.

With `noopiter`, 36 of the 112 points at tt moved at all, and the worst non-target segment (band 2 from 0.45 V) by -0.154 %. The whole bench at tt (build/runs/model-tt-gmin) then printed `params_drift_pct` 0.059 %, `bw_min_mhz` 1.504 against 1.507, `peaking_db` 1.547 against 1.545, `fast_bw_min_mhz` 2.949 against 2.956, `fast_peaking_db` 0.9102 against 0.9086, `gear_step_ps` 4.123 against 4.125, charge gains up to 1.0 % apart and offsets up to 0.023 fC apart. lock_time, cold_start and bandwidth_high stayed. None of this comes from the band points of the targets, which did not move. The target VCTRL moved by 8 nV (0.5296731859 to 0.5296731938 V for M = 6), and the charge-against-skew deck answers that with a different run of time steps.

| skew_m6.sp at tt, plain ngspice | -30 ps (fC) | 0 ps (fC) | +30 ps (fC) | charge gain (uA) | CPU (s) |
|---|---|---|---|---|---|
| as written, 200 ps cap | -1.86985 | -1.06559 | -0.21279 | 27.618 | 56.8 |
| held VCTRL 8 nV higher | -1.88682 | -1.06653 | -0.21279 | 27.900 | 54.2 |
| 100 ps cap | -1.87916 | -1.06730 | -0.21828 | 27.681 | 56.2 |

The charge gain is taken from the two points at ±30 ps, and the point at -30 ps moves by 0.017 fC for a change that no real circuit would notice. The skew decks therefore carry about 1 % of numerical noise in the charge gain, and a few tenths of a percent in the bandwidth, so any cut that changes the target VCTRL in its last digits moves the loop figures by more than their last printed digit. The CPU of the four `noopiter` decks was 743.5 s beside the other helpers' runs, more than the first round's 709 s for the unchanged decks with one process, so no saving could be shown without a side-by-side run. The first round measured 168.6 to 151.1 s for bands_0.

We checked that ngspice 45 accepts a new PWL for a current source between `stop` and `resume` (scratch RC deck, the new pulse arrived after the resume). The ss probe could then be folded into the kick run, which would stop just before the first kick, read the period and place the kicks. It was not tried, because it places the kicks from another period estimate and so moves random_jitter.

The bench stays at about 3,100 CPU s over the three corners. Under this round's bars no cut of the band table was found, and the skew decks' noise would first have to fall well below the loop figures' last digit before any cut upstream of them can pass.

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

## Deck benches (tuning, supply, spur and pfd_pump)

The tuning, supply, spur and pfd_pump decks were profiled at tt and cut where a cut leaves every printed figure as it was. The only cuts that met that bar stop a run sooner after its last measured edge, with the same step, or drop a run whose result the deck already has. Both leave the time points before the stop untouched, so the figures come out equal to the last digit. Every other cut we tried either moved a figure or saved too little to pay for its code, and each is recorded below.

Each bench was run before and after with `signoff sim signoff/habsp.toml BENCH --corner C -j 1`. The before-runs used a copy of commit da83e4f, and the after-runs the decks with the code of the commits that made the cut (tuning 85527be and 419f3d3, which differ only where a run misses an edge, and supply 8fcc15b). CPU is the bench's own `bench_cpu_s` or `cpu_s`. The split by run comes from polling the ngspice process's CPU time in /proc as the log grew. The machine was shared with other jobs, and CPU moved a lot with the load. The tuning deck with the cut took 519.6 s in one run at tt (85527be) and 568.4 s in the next (419f3d3), with the same figures. We therefore also give the sum of ngspice's data rows over every transient of the deck, which is the number of time points and does not depend on the load. The trials that were not kept ran single transients in plain ngspice on the decks that signoff wrote for the before-runs at tt.

| Bench | Corner | CPU before (s) | CPU after (s) | Time points before | Time points after | Figures |
|---|---|---|---|---|---|---|
| tuning | tt | 585.7 | 519.6 and 568.4 | 70845 | 63302 | equal, every meas value in the log too |
| tuning | ss | not run | 446.8 | not run | 59529 | agree with ci12 to the digits the README gives, no divider run ran again |
| tuning | ff | not run | 537.0 | not run | 64756 | agree with ci12 to the digits the README gives, no divider run ran again |
| supply | tt | 652.2 | 579.1 | 89839 | 80471 | equal, every meas value in the log too |
| supply | ss | 656.3 | 528.6 | 87126 | 78628 | equal, every meas value in the log too |
| supply | ff | not run | 611.9 | not run | 84696 | agree with ci12 to the digits the README gives (dj_pp 12.685 ps), no run missed an edge |
| spur | tt | 539.8 | no cut | 31972 | | |
| pfd_pump | tt | 306.5 (`cpu_s`, 20 samples) | no cut | | | |

This leaves every bench above its share of the CI budget (tuning 1,000 s and supply 1,100 s summed over the three corners, spur 900 s and pfd_pump 1,000 s). The cuts that would reach it all move figures, by the amounts in the tables below.

### Second round, against a finer reference

A second round judged the remaining candidates as the window benches' step table was judged (Pumps and split filter: design notes, Time step of the window benches). Each setting was compared with a finer reference run at tt, with half the step or a longer run. A cut was kept when its figure lay as close to the reference as the current setting's, or moved by much less than the method's own error and far less than the row's margin, and never when it moved a figure toward its limit by more than that error. The trials ran in plain ngspice on the decks that signoff wrote for the first round's runs at tt (commits da83e4f and 419f3d3), one thread each, and each kept cut was then run through `signoff sim signoff/habsp.toml BENCH --corner C -j 1`. The load on the machine moved CPU by 10 % or more between runs of the same deck, so the tables also give time points.

| Bench | Candidate | Kept | Reason |
|---|---|---|---|
| tuning | frequency runs at 65, 50 or 40 steps a period of the low guess, against 80 | no | at 65 and 50 steps the band step or the overlap moves by 0.6 or 0.8 points where the method is 0.1 to 0.2 points off, and at 40 steps fmax moves toward its limit by more than the method's error |
| tuning | divider runs at 40 steps a period of the low guess, against 60 | yes | divide_errors stays 0, and the DIV periods stay within 0.008 CK periods of 2M against a limit of 0.5 |
| tuning | start from a settled state (`.ic`) in place of the kick | no | works only with a snapshot of the same point, see below |
| spur | ripple window two reference cycles earlier (runs to 90 ns) | yes | ref_spur_dbc moves 0.002 dB, against 0.018 dB between the 10 ps step and 5 ps |
| spur | ripple window four cycles earlier (runs to 70 ns) | no | ref_spur_dbc moves 0.011 dB, not much less than the step's 0.018 dB |
| pfd_pump | `option klu` | no | sample 3 moves 0.071 ps toward the limit where the method is 0.105 ps off |
| supply | none run | | the jitter runs at 100 steps a period already read dj_pp 0.06 ps above 200 steps at ss (22.25 against 22.19 ps, margin 2.75 ps), and the step from 200 to 100 raised it at tt and ss alike |

The second round's signoff runs give these sums over tt, ss and ff, against the shares in the CI budget. The spur run at tt took more CPU than the first round's before-run although its time points fell by 13 %, so the load moved it. The ripple runs are about 60 % of a spur corner and lost 18 % of their time points, which takes about 11 % off the bench.

| Bench | tt (s) | ss (s) | ff (s) | Sum (s) | Share (s) |
|---|---|---|---|---|---|
| tuning | 442.9 | 376.0 | 443.2 | 1,262 | 1,000 |
| spur | 548.5 | 402.1 | 464.8 | 1,415 (about 1,230 from ci12's 1,381 less 11 %) | 900 |
| supply | 579.1 | 528.6 | 611.9 | 1,720 (first round, unchanged) | 1,100 |
| pfd_pump | 306.5 (`cpu_s`, first round) | not run | not run | 1,100 to 1,340 (unchanged) | 1,000 |

### tuning

Before the cut, the 32 frequency runs took 223 s and the eight divider runs 363 s (35 to 61 s each, the longest at band 0 and M = 9). A divider run used to stop at 14 ns + 10.4 M periods of a low guess of the clock (274 ns at band 0 and M = 9), while its last measured edge, the (6M + 1)th CK edge after the first DIV edge, comes about 8M + 1.5 CK periods after the reset (199 ns there).

Each divider run now stops 8M + 4 periods after the reset at the slowest clock the frequency runs allow. For band 0 at VCTRL = 0 V this is band 0's frequency line through 0.30 and 0.80 V taken down to 0 V (355 MHz at tt, against 389 MHz measured), and for band 15 at VDD it is band 15 at 0.80 V (976 MHz, against 1008 MHz). The step is unchanged. A run that misses its last edge runs again to the old stop time, and a second miss leaves `divide_errors` unprinted, so the row fails. The measures that a short run can miss are listed in the bench's `may_fail`. Both retry paths were run through signoff on a copy of the deck with bands 0 and 15, M = 6 alone, and band 0's clock bound set three and ten times too fast, so that the first run ended before the second and before the first DIV edge. The repeated run read CK 388.837 MHz, as the full run does, and `divide_errors` was 0.

| Cut | CPU (s), tt | Figures, tt | Kept |
|---|---|---|---|
| divider runs stop 8M + 4 periods after the reset at the bounding clock | 585.7 to 519.6 and 568.4, divider time points 43331 to 35788 | fmin 408.31 MHz, fmax 976.02 MHz, overlap 54.674 %, step 29.062 %, 0 divide errors, each before and after, and every div and ck value equal | yes |
| frequency runs stop at a bound from the band below (0.30 V) or the same band at 0.30 V (0.80 V) | about 10 (4.7 % of the frequency runs' steps, from the frequencies of the before-run) | equal by construction | no, too small for the retry code it needs |
| frequency runs at 50 and 40 steps a period of the low guess, against 80 | 7.2 to 4.7 and 4.9 s (band 0), 10.5 to 5.9 and 5.2 s (band 15), single runs | band 0 at 0.30 V 408.314 to 407.796 and 407.792 MHz, band 15 at 0.80 V 976.018 to 975.113 and 974.338 MHz | no |
| divider runs at 40 steps a period of the low guess, against 60 (M = 9) | 44.3 to 43.0 s (band 0), 40.4 to 30.6 s (band 15) | CK 388.809 to 388.467 MHz and 1007.89 to 1006.67 MHz, each DIV period within 0.008 periods of 2M in both | no, then yes in the second round |
| `.options noopiter` | 16.0 to 17.1 s for bands 0 and 1 at 0.30 V | band 0 408.314 to 408.313 MHz (the operating point took source stepping) | no |
| `.options klu` | 7.50 to 7.52 s for band 15 at 0.80 V | equal | no, no saving |

Note that the frequency read between 8 ns and the fifth edge is still drifting. In band 15 at 0.80 V the period grows from 1.0229 ns at 9 ns to 1.0261 ns at 21 ns (single run at tt), so fmax would read about 1.4 MHz lower from a settled window. Any cut of the 8 ns wait or the step moves fmin and fmax for this reason.

#### Second round

The frequency part of the deck (the 32 frequency runs, without the divider) ran at 160, 80, 65, 50 and 40 steps a period of the low guess. The reference is the 160-step run carried on to 30 ns + 5.5 periods of the guess and read over the same four periods after 30 ns, where the ring has settled (see Oscillator chain, Design failures, on the start-up drift). The 160-step run read in the bench's window after 8 ns gave the same figures with and without the longer stop. The 80-step row comes from the signoff run of 419f3d3 at tt.

| Frequency runs | fmin (MHz) | fmax (MHz) | overlap (%) | band step (%) | Time points | CPU (s) |
|---|---|---|---|---|---|---|
| 160 steps, after 30 ns (reference) | 408.098 | 974.972 | 54.875 | 28.932 | 120675 | 810.8 |
| 160 steps, bench window | 408.545 | 976.515 | 54.736 | 29.014 | 53504 | 408.7 |
| 80 steps (the bench) | 408.314 | 976.018 | 54.674 | 29.062 | 27514 | about 223, from the first round's profile |
| 65 steps | 408.135 | 975.670 | 54.557 | 29.658 | 23898 | 206.0 |
| 50 steps | 407.796 | 975.113 | 55.486 | 29.398 | 20042 | 188.3 |
| 40 steps | 407.792 | 974.338 | 54.788 | 29.170 | 17512 | 200.8 |

The bench reads fmax 1.05 MHz above the reference, mostly from the start-up drift, and a coarser step reads lower, so fmax alone would allow 50 steps. The overlap and the band step are minima over the 15 band pairs, and where the bench is 0.20 and 0.13 points off, 65 steps move the band step by 0.60 points and 50 steps the overlap by 0.81 points. Pair by pair the bench is up to 0.88 points off in overlap and 1.05 in band step at 80 steps, and up to 1.38 and 1.62 at 50. None of the three settings was kept, and at 40 steps fmax would also move toward its limit by 1.68 MHz, more than the bench's 1.05 MHz error. The saving at 50 steps would have been 27 % of the frequency runs' time points, about 60 s a corner.

The divider runs were judged on band 0 at VCTRL = 0 V and band 15 at VCTRL = VDD, M = 9, in plain ngspice. Each gap is a DIV period less 2M, in CK periods, and a gap over 0.5 counts as an error.

| Divider runs, M = 9 | CK, band 0 (MHz) | gaps, band 0 | CPU, band 0 (s) | CK, band 15 (MHz) | gaps, band 15 | CPU, band 15 (s) |
|---|---|---|---|---|---|---|
| 120 steps (reference) | 389.064 | -0.0011, 0.0001, 0.0008 | 55.8 | 1008.72 | -0.0013, 0.0001, 0.0010 | 58.6 |
| 60 steps (the bench before) | 388.809 | -0.0027, 0.0031, -0.0016 | 44.3 | 1007.89 | -0.0014, 0.0002, 0.0011 | 40.4 |
| 40 steps (kept) | 388.467 | -0.0022, 0.0073, -0.0045 | 43.0 | 1006.67 | -0.0013, 0.0001, 0.0010 | 30.6 |

The CK frequency in the divider runs only scales the gaps and is not a row's figure. The 40-step gaps are at most 0.007 periods against 0.5, so the count cannot move, and band 15 saves about a quarter of its time.

`signoff sim signoff/habsp.toml tuning --corner tt -j 1` with the 40-step divider runs read fmin 408.314 MHz, fmax 976.018 MHz, overlap 54.6744 %, band step 29.0617 % and 0 divide errors, as before, with CK 388.45 to 388.50 MHz at band 0 and 1006.67 to 1006.73 MHz at band 15. The divider runs took 25039 time points against 35788, the bench 52553 against 63302, and bench_cpu_s was 442.9 s against 519.6 and 568.4 s in the first round's two runs. At ff every figure and divide_errors equalled the first round's after-run (fmin 404.55 MHz, fmax 996.66 MHz, overlap 62.372 %, band step 23.959 %, 0 errors), with CK at 1044.90 to 1045.01 MHz at band 15, in 54083 time points against 64756 and 443.2 CPU s against 537.0 s. At ss the figures again equalled the first round's (fmin 460.81 MHz, fmax 1006.9 MHz, overlap 24.958 %, band step 44.079 %, 0 errors), with CK at 1014.10 to 1014.34 MHz at band 15, in 49551 time points against 59529 and 376.0 CPU s against 446.8 s.

### supply

Before the cut, a corner at tt took 652 s. In the after-run the 600 MHz target took 70 s for the band and VCTRL search (five runs), 107 s for the eight pushing runs and 96 s for the two jitter runs, and the 900 MHz target 44 s, 88 s and 175 s. The jitter runs are now nearly half the bench.

Two cuts were made. Every band search starts at band 8 at 0.55 V, so the 900 MHz search now takes band 8 from the 600 MHz search in place of running it again. The search, VCTRL and pushing runs stop soon after their last measured edge at a bound on the frequency, in place of 32 ns. A search run stops at 8 ns plus 10.5 periods of the highest band below it that has run, since the bands rise with the code. A VCTRL run stops 10.5 periods of 0.9 of the lower of the target and the last frequency, and a pushing run 14.5 periods of 0.97 of the operating frequency (at 600 MHz this is still 32 ns). A run that misses its last edge runs again to 32 ns, and a second miss stops the deck. No run missed an edge at tt, ss or ff.

| Cut | CPU (s) | Figures | Kept |
|---|---|---|---|
| band 8 from the first search, and search, VCTRL and pushing runs stopped at a bound | 652.2 to 579.1 at tt, 656.3 to 528.6 at ss | dj_pp 13.536 ps at tt and 22.25 ps at ss, dj_600 12.002 and 13.348 ps, pushing 59.025 and 81.35 MHz/V at tt and 94.8 and 162.25 MHz/V at ss, each before and after, and every other figure and meas value equal | yes |
| jitter runs stopped 1.5 in place of 3 periods after 115 ns | about 1.3 % of the jitter runs | equal by construction | no, too small |

### spur

At tt the bench took 540 s. The band search (four runs) took 73 s, the two VCTRL runs 63 s, the two Kvco runs 78 s and the two ripple runs 325 s. Each operating point took 3 to 15 s, because with the extracted pump_filter it needs gmin stepping and often source stepping. The ripple runs stop at 110 ns and read the window from 68.5 to 108.5 ns, so the last 1.5 ns are the only part that a stop-time cut can take.

We ran both ripple runs once more to 110 ns in plain ngspice and read three windows from the same two runs, with the REF shift of the second run taken from the first run's drift in the 68.5 ns window, as the bench does. The 68.5 ns window gave the signoff figures exactly.

| Window | ref_spur_dbc | ref_ripple_fund_mv | ref_ripple_second_mv | ref_ripple_mv | lock_shift_ps |
|---|---|---|---|---|---|
| 68.5 to 108.5 ns (the bench) | -47.6165 | 2.35297 | 0.71521 | 24.3307 | -20.827 |
| 48.5 to 88.5 ns | -47.6187 | 2.35239 | 0.71526 | 24.3314 | -20.848 |
| 28.5 to 68.5 ns | -47.6275 | 2.35001 | 0.71550 | 24.3321 | -20.905 |

A run to 90 ns would save about 18 % of the ripple runs (about 60 s a corner), and one to 70 ns about 36 % (about 115 s), but both move every ripple figure, so neither was made.

| Cut | CPU (s) | Figures | Kept |
|---|---|---|---|
| ripple window one or two reference cycles earlier | about 60 or 115 a corner | see the table above | no |
| ripple runs stopped at 108.6 ns | about 4 | equal by construction | no, too small |

#### Second round

The reference is a longer run. Both ripple runs went on to 130 ns in plain ngspice, and the windows were read from the same two runs with the REF shift taken from the 68.5 ns window, as before. The step error comes from the same two runs to 70 ns with a 5 ps step, read in the 28.5 ns window with the shift taken from that window.

| Window and step | ref_spur_dbc | ref_ripple_fund_mv | ref_ripple_second_mv | ref_ripple_mv | lock_shift_ps |
|---|---|---|---|---|---|
| 88.5 to 128.5 ns, 10 ps (reference) | -47.6160 | 2.35312 | 0.71520 | 24.3299 | -20.817 |
| 68.5 to 108.5 ns, 10 ps (the bench before) | -47.6165 | 2.35297 | 0.71521 | 24.3307 | -20.827 |
| 48.5 to 88.5 ns, 10 ps (kept) | -47.6187 | 2.35239 | 0.71526 | 24.3314 | -20.848 |
| 28.5 to 68.5 ns, 10 ps | -47.6275 | 2.35001 | 0.71550 | 24.3321 | -20.905 |
| 28.5 to 68.5 ns, 5 ps | -47.6092 | 2.35497 | 0.71719 | 24.3574 | -20.403 |

The window creeps toward the reference as it moves later, and the spur reads lower the earlier the window, away from the limit. The 10 ps step reads 0.018 dB below the 5 ps step. A window two cycles earlier moves the spur by 0.002 dB, much less than that, so the ripple runs now stop at 90 ns and read 48.5 to 88.5 ns. Four cycles earlier would move it by 0.011 dB, which is not much less than the step's error, so that cut was not made. The 130 ns run took 452.6 CPU s for both ripple runs and the 5 ps run to 70 ns 460.8 s.

`signoff sim signoff/habsp.toml spur --corner tt -j 1` with the cut read ref_spur_dbc -47.61883 (-47.6165 before), ref_ripple_fund_mv 2.3524, ref_ripple_second_mv 0.71526, ref_ripple_mv 24.33, lock_shift_ps -20.849 and residual_ps 4.9381, with the lock point, band and Kvco unchanged. The ripple runs took 18314 time points against 22374, and the bench 27912 against 31972. Its bench_cpu_s was 548.5 s against 539.8 s before, which is the load on the machine and not the deck. At ff the bench read -52.16027 dBc, against -52.2 dBc in ci12 to the digits the README gives, in 28079 time points and 464.8 CPU s (479 s in ci12). At ss it read -63.36673 dBc, against -63.4 dBc in ci12, in 402.1 CPU s (426 s in ci12).

### pfd_pump

A sample runs 60 ns with a step held by the truncation error (trtol 0.03, at most 200 ps) and takes 15 to 25 s. Most of its 1470 time points fall at the REF, EN and SHARE edges. The window ends at 59.5 ns, and the last 2.5 ns of the run hold 14 of those points, so a stop-time cut saves nothing. No cut was made.

| Cut | CPU (s), one sample | Figures, sample 1 at tt | Kept |
|---|---|---|---|
| `option klu` | 16.5 to 15.0 | static_phase_ps 53.8265 to 53.818, 1470 to 1468 time points | no |

The deck's `cpu_s` is ngspice's analysis time, which counts wall time on this build. We checked whether it overstates the bench's cost by adding `run_cost.sh` to a copy of the deck for one run at tt with two samples at a time (`-j 2`). Over the 20 samples `cpu_s` summed to 324 s, and the kernel's CPU count for the whole processes to 346 s, since the latter includes loading the netlist and models. The static phase of every sample was that of a run of da83e4f (18.825 to 74.156 ps), which took 306 s of `cpu_s`. So the figure does not overstate the cost when the samples have cores to themselves, and the deck was left as it was.

#### Second round

`option klu` ran on all 20 samples at tt through signoff, on the deck of 42632fd with the option added, and sample 3, which moved most, ran again in plain ngspice at a fixed 5 ps step as the reference.

| Run at tt | static_phase_ps, sample 3 | largest change from the bench over the samples | worst sample | cpu_s over 20 samples |
|---|---|---|---|---|
| fixed 5 ps step (reference) | 54.7835 | | | |
| the bench (sparse solver, run of da83e4f) | 54.8887 | | 74.1557 | 306.5 |
| `option klu` | 54.9601 | 0.071 ps (sample 3), the rest 0.011 ps or less | 74.1557 | 259.3 |

KLU moves sample 3 by 0.071 ps toward the limit where the bench is 0.105 ps off the reference. That is within the method's error but not much less than it, so the deck keeps the sparse solver.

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
| the committed parameter file of the corner (`--model-params model/params/tt.params`) in place of the loop's own model bench | 285 s in `bench_cpu_s` at tt (2,176.5 against 1,891.8, branch loopcut at f33fd48 against aefbd8c) | no | every figure the same to the last digit, but the project's known traps keep benches from sharing results, so each bench measures what it needs itself |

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

## Third round

The third round tried KLU in place of ngspice's sparse solver in the loop bench's three transistor-level runs. Both runs are `signoff sim signoff/habsp.toml loop --corner tt -j 2` on b24b61d, the before run as committed (build/runs/loop-tt-base) and the after run with `.option method=trap klu` in the settling deck, the check probe and the check run (build/runs/loop-tt-klu). Each ran with two ngspice processes beside other helpers' jobs (load 3 to 7 on 8 cores). The decks were not run again alone in plain ngspice, so the analysis times below carry the load. The factor and solve times are the part KLU replaces, and the load time is the device evaluation, which KLU does not touch. The offset decks, which did not change, read 306.9 s before and 270.3 s after, so the load moved the after run about 12 % in its favour.

| Run | Time points | Iterations | Analysis (s) | Factor and solve (s) | Load (s) |
|---|---|---|---|---|---|
| settling, sparse | 70,496 | 225,717 | 797.7 | 139.0 | 627.0 |
| settling, KLU | 70,510 | 226,051 | 662.0 | 40.6 | 584.2 |
| check, sparse | 19,810 | 73,469 | 498.0 | 112.8 | 355.7 |
| check, KLU | 19,844 | 73,503 | 362.7 | 19.9 | 314.8 |
| check probe, sparse | 4,417 | 16,119 | 109.1 | 22.4 | 71.4 |
| check probe, KLU | 4,453 | 16,231 | 92.0 | 4.4 | 71.5 |

By the factor and solve times alone, KLU saves about 98 s in the settling run and about 111 s in the check run and its probe at tt. The whole bench read `bench_cpu_s` 2,261.4 before and 1,888.1 after.

### Settling figures

The settling figures were judged against the time grid's noise in the loop section (How far the settling figures move with the time grid), where going from a 100 ps to a 95 ps largest step moved each figure by the amount in the last column. The before run's settling figures equal the 200 ps column there, so that circuit and that reference still hold. The values with more digits come from the bench's own figure code run on the two waveforms (a scratch program, not committed).

| Figure | Sparse | KLU | Change | 100 to 95 ps |
|---|---|---|---|---|
| loop_first_phase_ps | 536.155 | 536.147 | -0.008 | -0.9 |
| settled_cycles | 49 | 49 | 0 | 1 |
| loop_phase_ps | 54.793 | 54.707 | -0.086 | +0.088 |
| static_phase_ps | 80.607 | 80.521 | -0.086 | +0.087 |
| gear_step_ps | 1.2 | 1.2 | | 0.002 |
| model_error_pct | 11.7 | 11.7 | | 0.52 |
| gain_ratio | 0.988 | 0.988 | | 0.000 |
| gain_fit_rms_ps, at unity | 0.87, 1.29 | 0.90, 1.35 | +0.03, +0.06 | +0.13, +0.04 |
| fast_gain_ratio | 1.013 | 1.016 | +0.003 | +0.002 |
| fast_gain_fit_rms_ps, at unity | 6.51, 6.70 | 6.61, 6.90 | +0.10, +0.20 | +0.11, +0.16 |
| gear_residual_ps | 24.638 | 24.668 | +0.030 | -1.4 |
| gear_return_cycle, lock_cycle, gear_join_mv | 36, 68, 0.0625 | 36, 68, 0.0626 | | the same |

The judged figures stay inside the grid noise, but the loop phase and the static phase move by as much as the noise (0.086 against 0.087 ps, away from the 95 ps reference), and the normal gear's fit residual at unity and the fast gear's ratio and residuals move by more. KLU perturbs the settling run by about what a change of time grid does rather than by much less, so the settling run keeps the sparse solver. Note that the fast gear's residuals in the grid table came with an older model parameter file (10.88 ps at 100 ps against 6.51 ps today), so that column is only a guide for them.

### Check figures

| Figure | Sparse | KLU |
|---|---|---|
| check_probe_phase_ps | 1533.3 | 1533.4 |
| check_first_phase_ps | 300.7 | 300.4 |
| check_lock_held, check_divide_errors | 1, 0 | 1, 0 |
| check_corrections, check_wrong_corrections | 9, 0 | 9, 0 |
| power_mw | 4.204 | 4.204 |

The probe phase is where the divider's release fell in a VCO period, and the check run places its first compared cycle at 300 ps from it, so the 0.3 ps in check_first_phase_ps is placement and not a reading. Every count and the power held, so the check run and its probe now run on KLU. At ss the probe on KLU took 3,967 time points, 14,379 iterations and 57.7 s, but the ss run was stopped before its check run ended and no sparse run at ss was made, so the cut was judged at tt alone.

### Cuts of this round

| Cut | Time points, before and after (tt) | CPU before and after (tt) | Figures | Kept |
|---|---|---|---|---|
| KLU in the check run and its probe | 24,227 and 24,297 | 607.1 and 454.7 s analysis, 135.2 and 24.3 s factor and solve | every count and the power the same, first phase 300.7 to 300.4 ps | yes |
| KLU in the settling run | 70,496 and 70,510 | 797.7 and 662.0 s analysis, 139.0 and 40.6 s factor and solve | phase figures moved by the grid noise, fit residuals by more | no |
| KLU in the spur deck's ripple runs and the supply deck's jitter runs | | | | not tried |

The bench with the kept cut (commit 1572368, `signoff sim signoff/habsp.toml loop --corner tt -j 2`, build/runs/loop-tt-final) printed every settling figure as the before run and every check figure as the KLU run above. The check run took 19,844 time points and 347.3 s of analysis, the probe 4,453 and 80.0 s, and the unchanged settling run 756.7 s against 797.7 s before, which is the load. `bench_cpu_s` was 1,952.8 against 2,261.4.

## Fourth round

The fourth round tried KLU in place of the sparse solver in the decks whose circuits are the oscillator chain, where the matrix is smaller than in the loop's check run. Each base run is `signoff sim signoff/habsp.toml BENCH --corner tt -j 1` on ebca1ae (build/runs/BENCH-tt-base). The deck that signoff wrote was then run twice in plain ngspice, as written and with `klu` on its `.options` line, with `rusage all` before every `reset` and at the end, and the statistics were summed over the printouts. The two runs of a deck ran side by side, beside other helpers' jobs. The tuning rows come from a second pair started at the same moment, because the first pair started 2 minutes apart. CPU is the user time of the whole ngspice process, and the load time, which KLU does not touch, shows how much the load differed between the two. The decks with `.noise` were left out, since KLU breaks it.

| Deck at tt | Time points | Iterations, transient and all | Factor and solve (s) | Load (s) | CPU (s) |
|---|---|---|---|---|---|
| tuning, sparse | 52,646 | 222,245 and 272,174 | 22.2 | 414.9 | 538.9 |
| tuning, KLU | 52,673 | 222,480 and 256,589 | 18.5 | 413.7 | 508.3 |
| supply, sparse | 79,978 | 269,444 and 289,286 | 25.7 | 480.0 | 560.4 |
| supply, KLU | 79,976 | 269,436 and 285,987 | 22.5 | 454.7 | 526.4 |
| spur, sparse | 27,868 | 91,996 | 50.9 | 344.6 | 472.3 |
| spur, KLU | 27,872 | 92,001 | 20.7 | 335.9 | 430.4 |
| model bench, bands_0, sparse | 37,480 | 143,060 and 171,657 | 6.1 | 128.0 | 163.0 |
| model bench, bands_0, KLU | 37,479 | 143,042 and 171,277 | 6.6 | 147.2 | 188.4 |
| model bench, bands_1, sparse | 45,132 | 165,877 and 193,638 | 6.5 | 132.5 | 164.9 |
| model bench, bands_1, KLU | 45,131 | 165,879 and 186,711 | 5.9 | 125.7 | 153.3 |
| model bench, divider, sparse | 10,995 | 41,140 and 49,505 | 1.8 | 38.6 | 48.1 |
| model bench, divider, KLU | 10,995 | 41,140 and 49,097 | 1.7 | 37.6 | 47.3 |

The ring's own matrix is small, so KLU saves little in factor and solve outside the spur deck, which also holds the PFD and the extracted pump_filter. In the tuning deck most of the saving is in the operating points. With the sparse solver 9 of its 42 operating points that needed gmin stepping fell through to source stepping, and with KLU 4 did, which is 15,600 iterations fewer. The load time per iteration differed by 5 % in the supply pair and by 3 % in the spur pair, in KLU's favour both times, so their CPU columns overstate the saving by about that much.

### tuning

| Figure | Sparse | KLU |
|---|---|---|
| fmin_mhz | 411.889 | 411.891 |
| fmax_mhz | 948.765 | 948.765 |
| overlap_pct | 62.4563 | 62.4576 |
| band_step_min_pct | 29.3641 | 29.3641 |
| band_step_max_pct | 37.6255 | 37.6252 |
| tail_margin_band15_mv, tail_margin_900_mv | 29.0195, 29.7707 | the same |
| tail_point_900_band, tail_point_900_vctrl_v | 15, 0.520105 | the same |
| divide_errors | 0 | 0 |
| largest DIV period less 2M (CK periods) | 0.0059 | 0.0152 |

No band edge moved by more than 0.002 MHz, and no pair's overlap or step by more than 0.0018 points (bands 5 and 6). The second round found the bench 0.22 MHz off its finer reference in fmin and 1.05 MHz in fmax, and 0.20 and 0.13 points in the overlap and the band step, so KLU moves these figures by about a hundredth of the method's error. fmin moves toward its limit, by 0.002 MHz. The divider runs of band 15 gave the same edges to the printed digit. Those of band 0 (VCTRL at 0 V) moved by up to 37 ps, and their largest gap grew from 0.0059 to 0.0152 CK periods (M = 9), which is still far from the half period that would count as an error. The cut was kept. With KLU, ngspice reports a singular matrix 22 times in the deck's log (nodes of the bias and of xv2i.xmoffn) during the gmin stepping of the operating points, which the sparse solver does without the warning, and every point converges.

`signoff sim signoff/habsp.toml tuning --corner tt -j 1` with KLU (build/runs/tuning-tt-klu) printed the figures of the KLU run above, with bench_cpu_s 444.9 s against 435.1 s for the base run. The base run shared the two cores with the supply base run and the KLU run with the spur base run, so this pair shows no saving within the load's 10 %. We therefore ran the plain pair once more, both started at the same moment (build/hand/tuning2-*). It gave the same counts and figures, with CPU 538.9 s against 508.3 s and transient load times of 414.9 and 413.7 s, so the two saw the same load. KLU took 28 s off the operating points and 3.7 s off factor and solve, about 6 % of the deck at tt.

At ss, `signoff sim signoff/habsp.toml tuning --corner ss -j 1` with KLU (build/runs/tuning-ss-klu) ran beside its own deck in plain ngspice without `klu` (build/hand/tuning-ss-sparse), both started at the same moment. Every figure was the same to the printed digit (fmin 466.949 MHz, fmax 982.161 MHz, overlap 44.9934 %, band step 45.538 %, 0 divide errors, tail margins -56.6999 and -54.642 mV). Only the divider runs of band 0 moved, with the largest gap at 0.0058 CK periods against 0.0051. No operating point needed source stepping at ss with either solver, and the CPU was 463.3 s (bench_cpu_s) against 494.4 s. ff was not run.

### supply

| Figure | Sparse | KLU |
|---|---|---|
| dj_pp_ps | 11.5163 | 11.5163 |
| dj_600_ps, dj_900_ps | 10.9075, 11.5163 | 10.8425, 11.5163 |
| tie_on_run_600_ps, tie_off_run_600_ps | 13.193, 5.8155 | 13.193, 5.78383 |
| tie_on_run_900_ps, tie_off_run_900_ps | 17.834, 13.9503 | the same |
| pushing_bias_900_mhz_per_v | 23.8 | 23.725 |
| every other pushing figure | | the same |

The 900 MHz runs gave the same figures, and dj_pp with them. At 600 MHz the run without ripple read 0.032 ps less, so dj_600_ps moved by 0.065 ps. The second round took the jitter runs' own error as 0.06 ps (100 against 200 steps a period at ss), so KLU moves dj_600_ps by as much as that error, not by much less. pushing_bias_900 moved by 0.075 MHz/V, which is three steps of 0.001 MHz in the printed frequencies over 40 mV. The saving by the counts is about 3.2 s of factor and solve and 3,300 iterations of the operating points, under 2 % of the deck. The cut was not kept.

### spur

| Figure | Sparse, 20 ps | KLU, 20 ps | Sparse, 10 ps | KLU, 10 ps |
|---|---|---|---|---|
| ref_spur_dbc | -43.48257 | -43.52044 | about -43.4365 | |
| ref_spur2_dbc | -60.13919 | -60.17685 | | |
| kvco_mhz_per_v | 179.006 | 178.251 | 179.958 | 180.082 |
| lock_vctrl_v | 0.527837 | 0.527856 | 0.523865 | 0.523813 |
| lock_freq_mhz | 900.004 | 900.030 | 900.013 | 900.003 |
| ref_ripple_fund_mv | 3.74114 | 3.74064 | | |
| ref_ripple_second_mv | 1.09952 | 1.09940 | | |
| ref_ripple_mv | 28.3073 | 28.3069 | | |
| lock_shift_ps, residual_ps | 29.4052, -10.0951 | 29.4030, -10.0942 | | |

KLU cut the deck's factor and solve from 50.9 to 20.7 s, 19 s of it in the two ripple runs, and its CPU by about 40 s. The ripple itself hardly moved (the fundamental by 134 ppm, 0.001 dB), but the spur fell by 0.038 dB, twice the 0.018 dB that the second round found between a 10 ps and a 5 ps ripple step. It comes from Kvco, which moved by 0.42 %. Kvco is the secant over two runs at VCTRL 10 mV either side of the lock point, and a change of 1 ppm in either frequency moves it by about 0.025 %. The band search and the lock and Kvco runs (`tran 20p`) were therefore run once more at 10 ps with both solvers, stopped after the Kvco runs (build/hand/spurref-*). The 10 ps runs agree to 0.07 % in Kvco, and against the sparse 10 ps run the bench's Kvco is 0.53 % low and KLU's 0.95 % low. With the same ripple, the spur at the reference's Kvco would read about -43.4365 dBc, 0.046 dB above the bench and 0.084 dB above KLU, so KLU lies farther from the reference than the sparse solver and the cut was not kept. No earlier round had measured the step error of the Kvco runs, and at 0.046 dB it is larger than the ripple step's 0.018 dB.

### model bench

The band table's first two decks and the divider deck were run from the base run's folder (build/runs/model-tt-base, where the bench read bench_cpu_s 1211.2 and params_drift_pct 0.000) in the same way. The sparse runs gave the base run's wave files to the last digit. The machine ran at a load of 8 to 10 during the band decks, so their CPU columns differ mostly by load. bands_2 and bands_3 were stopped once the first two decks had decided the cut. Note that the same deck (band_deck in bench/characterise.cpp) also serves the target run of each M and at ss the probes, so KLU there would also reach the target VCTRL and, through it, the charge-against-skew decks.

On the ring alone KLU saves nothing in factor and solve (6.1 against 6.6 s and 6.5 against 5.9 s for 28 points), and what it saves in the operating points varies from 360 to 6,900 iterations a deck. This agrees with the first round's single point (band 15 at 1.1 V, 7.5 s against 9.2 s). Of the 56 band points, 38 moved by less than 0.1 ppm, 12 by 1 ppm or more, and the largest by 108.5 ppm (band 0 at 0.65 V). The segments of band 0 between neighbouring points then moved by up to 0.29 % (0.65 to 0.8 V), its 0.1 V segment from 0.55 to 0.65 V by -0.27 %, and band 5 from 0.1 to 0.3 V by 0.12 %. The bar is well under 0.1 %, and the segment's own error was measured at about 0.2 %, so the cut was not kept and the whole bench was not run with it. In the divider deck no DIV, SHARE or CK edge moved by more than 5 fs, but the run saved 0.1 s of factor and solve and under 1 s of its 48 s, which is within the noise of the run, so that deck keeps the sparse solver as well.

### Cuts of this round

| Cut | CPU, sparse and KLU (plain ngspice, tt) | Figures | Kept |
|---|---|---|---|
| KLU in the tuning deck | 538.9 and 508.3 s at tt, 494.4 and 463.3 s at ss, started together | band edges within 0.002 MHz, overlap and step within 0.0018 points, divide_errors 0 | yes |
| KLU in the supply deck | 560.4 and 526.4 s, under 10 s by the counts | dj_600_ps 0.065 ps lower, dj_pp the same | no |
| KLU in the spur deck | 472.3 and 430.4 s | spur 0.038 dB lower, through Kvco 0.42 % lower and farther from the 10 ps reference | no |
| KLU in the model bench's band table | 163.0 and 188.4 s (bands_0), 164.9 and 153.3 s (bands_1), no saving in factor and solve | band points up to 108.5 ppm, segments up to 0.29 % | no |
| KLU in the model bench's divider deck | 48.1 and 47.3 s | edges within 5 fs | no, no saving |

### Idle cores at both ends of the run

signoff starts the flow bench after every other bench of habsp, because its rows come last in the locked limits file. In ci17 it started 2,264 s into the sign-off and ran for 236 s on two threads, with the other six cores idle for all but the first 35 s. The flow now runs on eight threads. `bash logic/flow/flow.sh` on commit ebca1ae, beside two helpers' simulations, gave every figure of the flow bench to the last digit (setup slack 0.599 ns, hold slack 0.060 ns, 0 violations, 1,510 cells, 22,970.3 um2) in 177.6 s of wall time and 541.6 CPU s, against 236 s and 398.7 CPU s on two threads in ci17. Detailed routing took 110 s at 319 % of a core, against 174 s at 180 %. The extra CPU falls on cores that would otherwise be idle.

Before the sign-off, CI built the programs and then ran the unit tests and ctrl_tb one after another, with most cores idle, for about 80 s in ci17. The sign-off of habsp now starts as soon as the programs are built, and the unit tests and ctrl_tb run beside it. Their failures still fail the run.

The loop bench's own model bench was tried again in place of the committed parameter file of the corner (commit ebca1ae, `signoff sim signoff/habsp.toml loop --corner tt`). Every figure of the bench came out as in ci17 to the last digit, and the loop's model bench had taken 215, 246 and 236 CPU s at tt, ss and ff in ci17. The cut was not kept, for the reason the first round gave: benches share no results, so each bench measures the blocks it compares with.
