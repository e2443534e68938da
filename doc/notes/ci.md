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
