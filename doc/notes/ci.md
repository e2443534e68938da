# CI cost of the deck benches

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

## tuning

Before the cut, the 32 frequency runs took 223 s and the eight divider runs 363 s (35 to 61 s each, the longest at band 0 and M = 9). A divider run used to stop at 14 ns + 10.4 M periods of a low guess of the clock (274 ns at band 0 and M = 9), while its last measured edge, the (6M + 1)th CK edge after the first DIV edge, comes about 8M + 1.5 CK periods after the reset (199 ns there).

Each divider run now stops 8M + 4 periods after the reset at the slowest clock the frequency runs allow. For band 0 at VCTRL = 0 V this is band 0's frequency line through 0.30 and 0.80 V taken down to 0 V (355 MHz at tt, against 389 MHz measured), and for band 15 at VDD it is band 15 at 0.80 V (976 MHz, against 1008 MHz). The step is unchanged. A run that misses its last edge runs again to the old stop time, and a second miss leaves `divide_errors` unprinted, so the row fails. The measures that a short run can miss are listed in the bench's `may_fail`. Both retry paths were run through signoff on a copy of the deck with bands 0 and 15, M = 6 alone, and band 0's clock bound set three and ten times too fast, so that the first run ended before the second and before the first DIV edge. The repeated run read CK 388.837 MHz, as the full run does, and `divide_errors` was 0.

| Cut | CPU (s), tt | Figures, tt | Kept |
|---|---|---|---|
| divider runs stop 8M + 4 periods after the reset at the bounding clock | 585.7 to 519.6 and 568.4, divider time points 43331 to 35788 | fmin 408.31 MHz, fmax 976.02 MHz, overlap 54.674 %, step 29.062 %, 0 divide errors, each before and after, and every div and ck value equal | yes |
| frequency runs stop at a bound from the band below (0.30 V) or the same band at 0.30 V (0.80 V) | about 10 (4.7 % of the frequency runs' steps, from the frequencies of the before-run) | equal by construction | no, too small for the retry code it needs |
| frequency runs at 50 and 40 steps a period of the low guess, against 80 | 7.2 to 4.7 and 4.9 s (band 0), 10.5 to 5.9 and 5.2 s (band 15), single runs | band 0 at 0.30 V 408.314 to 407.796 and 407.792 MHz, band 15 at 0.80 V 976.018 to 975.113 and 974.338 MHz | no |
| divider runs at 40 steps a period of the low guess, against 60 (M = 9) | 44.3 to 43.0 s (band 0), 40.4 to 30.6 s (band 15) | CK 388.809 to 388.467 MHz and 1007.89 to 1006.67 MHz, each DIV period within 0.008 periods of 2M in both | no |
| `.options noopiter` | 16.0 to 17.1 s for bands 0 and 1 at 0.30 V | band 0 408.314 to 408.313 MHz (the operating point took source stepping) | no |
| `.options klu` | 7.50 to 7.52 s for band 15 at 0.80 V | equal | no, no saving |

Note that the frequency read between 8 ns and the fifth edge is still drifting. In band 15 at 0.80 V the period grows from 1.0229 ns at 9 ns to 1.0261 ns at 21 ns (single run at tt), so fmax would read about 1.4 MHz lower from a settled window. Any cut of the 8 ns wait or the step moves fmin and fmax for this reason.

## supply

Before the cut, a corner at tt took 652 s. In the after-run the 600 MHz target took 70 s for the band and VCTRL search (five runs), 107 s for the eight pushing runs and 96 s for the two jitter runs, and the 900 MHz target 44 s, 88 s and 175 s. The jitter runs are now nearly half the bench.

Two cuts were made. Every band search starts at band 8 at 0.55 V, so the 900 MHz search now takes band 8 from the 600 MHz search in place of running it again. The search, VCTRL and pushing runs stop soon after their last measured edge at a bound on the frequency, in place of 32 ns. A search run stops at 8 ns plus 10.5 periods of the highest band below it that has run, since the bands rise with the code. A VCTRL run stops 10.5 periods of 0.9 of the lower of the target and the last frequency, and a pushing run 14.5 periods of 0.97 of the operating frequency (at 600 MHz this is still 32 ns). A run that misses its last edge runs again to 32 ns, and a second miss stops the deck. No run missed an edge at tt, ss or ff.

| Cut | CPU (s) | Figures | Kept |
|---|---|---|---|
| band 8 from the first search, and search, VCTRL and pushing runs stopped at a bound | 652.2 to 579.1 at tt, 656.3 to 528.6 at ss | dj_pp 13.536 ps at tt and 22.25 ps at ss, dj_600 12.002 and 13.348 ps, pushing 59.025 and 81.35 MHz/V at tt and 94.8 and 162.25 MHz/V at ss, each before and after, and every other figure and meas value equal | yes |
| jitter runs stopped 1.5 in place of 3 periods after 115 ns | about 1.3 % of the jitter runs | equal by construction | no, too small |

## spur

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

## pfd_pump

A sample runs 60 ns with a step held by the truncation error (trtol 0.03, at most 200 ps) and takes 15 to 25 s. Most of its 1470 time points fall at the REF, EN and SHARE edges. The window ends at 59.5 ns, and the last 2.5 ns of the run hold 14 of those points, so a stop-time cut saves nothing. No cut was made.

| Cut | CPU (s), one sample | Figures, sample 1 at tt | Kept |
|---|---|---|---|
| `option klu` | 16.5 to 15.0 | static_phase_ps 53.8265 to 53.818, 1470 to 1468 time points | no |

The deck's `cpu_s` is ngspice's analysis time, which counts wall time on this build. We checked whether it overstates the bench's cost by adding `run_cost.sh` to a copy of the deck for one run at tt with two samples at a time (`-j 2`). Over the 20 samples `cpu_s` summed to 324 s, and the kernel's CPU count for the whole processes to 346 s, since the latter includes loading the netlist and models. The static phase of every sample was that of a run of da83e4f (18.825 to 74.156 ps), which took 306 s of `cpu_s`. So the figure does not overstate the cost when the samples have cores to themselves, and the deck was left as it was.
