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

## Second round, against a finer reference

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

## tuning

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

### Second round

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

### Second round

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

## pfd_pump

A sample runs 60 ns with a step held by the truncation error (trtol 0.03, at most 200 ps) and takes 15 to 25 s. Most of its 1470 time points fall at the REF, EN and SHARE edges. The window ends at 59.5 ns, and the last 2.5 ns of the run hold 14 of those points, so a stop-time cut saves nothing. No cut was made.

| Cut | CPU (s), one sample | Figures, sample 1 at tt | Kept |
|---|---|---|---|
| `option klu` | 16.5 to 15.0 | static_phase_ps 53.8265 to 53.818, 1470 to 1468 time points | no |

The deck's `cpu_s` is ngspice's analysis time, which counts wall time on this build. We checked whether it overstates the bench's cost by adding `run_cost.sh` to a copy of the deck for one run at tt with two samples at a time (`-j 2`). Over the 20 samples `cpu_s` summed to 324 s, and the kernel's CPU count for the whole processes to 346 s, since the latter includes loading the netlist and models. The static phase of every sample was that of a run of da83e4f (18.825 to 74.156 ps), which took 306 s of `cpu_s`. So the figure does not overstate the cost when the samples have cores to themselves, and the deck was left as it was.

### Second round

`option klu` ran on all 20 samples at tt through signoff, on the deck of 42632fd with the option added, and sample 3, which moved most, ran again in plain ngspice at a fixed 5 ps step as the reference.

| Run at tt | static_phase_ps, sample 3 | largest change from the bench over the samples | worst sample | cpu_s over 20 samples |
|---|---|---|---|---|
| fixed 5 ps step (reference) | 54.7835 | | | |
| the bench (sparse solver, run of da83e4f) | 54.8887 | | 74.1557 | 306.5 |
| `option klu` | 54.9601 | 0.071 ps (sample 3), the rest 0.011 ps or less | 74.1557 | 259.3 |

KLU moves sample 3 by 0.071 ps toward the limit where the bench is 0.105 ps off the reference. That is within the method's error but not much less than it, so the deck keeps the sparse solver.
