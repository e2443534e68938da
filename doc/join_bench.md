# Join bench

In the fast gear the main pump charges Cp_a (VCTRL) and, through sharing, Ci_a, while the aux pump does the same to Cp_b and Ci_b. When the logic returns to the normal gear, the SHARE edge after GEAR falls joins all four nodes. Each half stands at its charge over its own Cp plus Ci, and VCTRL moves to the mean of the two halves weighted by their capacitance. The join bench finds how far apart the two halves are at that edge after the worst acquisitions of the loop model, with the mismatch of each sample, and prints it as `halves_mv` for the row fast_gear_hold (at most 2 mV at M = 9, 20 samples at tt, ss and ff). The VCTRL step is about half of that figure.

The program is `build/bin/habsp_join_bench` (`bench/programs/join_bench.cpp`, with its measurements in `bench/join.cpp`). signoff runs it as the command bench `join` with pump_filter, bias and v2i in `cell`, once for each corner and sample. The sample's mismatch and the corner come in through `$SIGNOFF_HEADER`, and the extracted pump_filter through `$SIGNOFF_NETLIST`.

## How a run goes

A run takes three steps, one after the other, so a run never has more than one ngspice going and `-j 2` keeps two on the machine.

| Step | What runs | What it gives |
|---|---|---|
| acquisitions | `habsp_model --pulses --m 9` on `model/params/CORNER.params` | every PFD pulse pair of the fast gear up to the join, in four acquisitions, and the model's phase per mV at the join |
| `join.sp` | bias, the extracted pump_filter and the V-to-I (ring stopped), six or eight cycles of pulse pairs | the charge that the main and aux pumps put into their halves for each pulse pair |
| `filter.sp` | the model bench's filter deck on the same netlist and sample, stopped after the equaliser fit | Cp_a, Cp_b, Ci_a, Ci_b from known charges, and the equaliser from the rate at which a split between the Ci halves closes |

The bench then sums the charges over each acquisition and reports the worst one.

## Acquisitions

The loop model (`doc/model.md`) runs four acquisitions at M = 9 in the band that the search takes, each with the Verilated habsp_ctrl from ACQUIRE until it returns the gear. VCTRL is preset where that band runs 2 % above and 2 % below the target, and half a band step plus one count above and below it (`search_residual`, the worst that the band search leaves). Every pulse pair that ends while the halves are apart goes into `model_pulses.csv` in the run folder, with the time of the join as the last row of each acquisition. The model's `PulseRecord` keeps UP and DN high times from the first edge to the reset, so the lead of a pair is UP less DN.

| Acquisition | tt | ss | ff |
|---|---|---|---|
| band, residual of the search | 14, 2.14 % | 12, 2.17 % | 13, 2.45 % |
| fast-gear pulses, +2 %, +residual | 36, 68 | 68, 68 | 36, 36 |
| fast-gear pulses, -2 %, -residual | 36, 36 | 36, 36 | 36, 36 |
| longest lead, any of the four (ns) | 1.474 | 1.930 | 1.488 |
| preset VCTRL, lowest to highest (V) | 0.39 to 0.61 | 0.41 to 0.75 | 0.51 to 0.71 |
| phase per mV at the join (ps) | 19.96 | 13.75 | 22.22 |

The table comes from `habsp_model --pulses --m 9` on the committed parameter files of each corner, as the bench runs it. A start above the target can hold the fast gear for 68 cycles, against 36 for every start below it. The bench prints the longest lead of the four as `longest_lead_ns` and sizes the pulse deck from it.

## Pulse deck

A pulse pair of width w has its leading signal (UP, or DN for the other sign) high for w and the other signal high for the PFD's reset width td, and both fall together, as the PFD resets them. Its lead is w - td. The aligned pair has both high for td. td is `pfd_td_s` of the corner's committed parameter file (344.7 ps at tt, 376.6 ps at ss, 282.1 ps at ff, measured on the schematic PFD), the width that the model gives its pulses too. The pair listed as 0.35 ns is therefore the aligned one at every corner.

| Cycle | 0 | 1 | 2, 3 | 4, 5 | 6, 7 |
|---|---|---|---|---|---|
| pair | aligned, not measured | aligned | 1 ns, UP then DN leading | 2 ns | 4 ns, only when needed |

The leading pairs go on only until one reaches the longest lead of the acquisitions, so the table always covers every pulse that a sum looks up and ends with one pair beyond it. At tt and ff the 2 ns pairs already reach past it (leads of 1.66 and 1.72 ns against 1.474 and 1.488 ns), and the deck stops after cycle 5. At ss the 2 ns pair leads by 1.62 ns against 1.930 ns, so the 4 ns pairs are added. Leaving out pairs at the end changes nothing in the cycles before them, so the charges and the sums are the same as with the whole deck.

The aux pump starts on the SHARE edge that takes the fast gear. In the static-phase decks the first pulse after an enable carries up to 0.22 fC more sink charge at ss (design review, fourth round, X6), so here too the aligned pair is measured in the second cycle, and the first cycle's charges are printed as `first` and left out of the table. In this deck the two aligned pairs differ by under 0.01 fC (Checks).

The bench sources have 50 ps edges. UP and DN reach the block through 200 Ohm and sg13g2_buf_2, and SHARE through 200 Ohm and sg13g2_buf_2 with 900 MHz timing at M = 9 (high for 7.78 ns of every 20 ns). M, PUMP_EN, GEAR and PRE come through 1 kOhm each. The bias block supplies IREF_M, IREF_X and VMID, so the pumps run at its unit current. VCTRL carries the V-to-I with VCO_EN low, which keeps its input branch biased, and the top level's 5 fF of wire. No node is held by a source, so Cp moves as it would in the loop, by up to 0.2 V in the 2 ns pairs and 0.4 V in the 4 ns pairs.

PRE is released at 5 ns, and the SHARE edge at 10 ns takes the fast gear and opens the precharge switches, so the halves start equal at VMID. Each leading edge comes 1 ns after SHARE falls, and the 4 ns pair ends 7.2 ns before SHARE rises. Cycles of opposite sign follow each other, so Ci moves by less than 15 mV over the run.

## Charge of a pulse pair

A window runs from 0.5 ns before a cycle's leading edge to 0.5 ns before the next cycle's. At both ends SHARE is low and Cp holds what it took from Ci at the last sharing. The charge of a half is Cp V(Cp) + Ci V(Ci) with the capacitances of `filter.sp`, and the pump's charge in the window is the change of that sum. The equaliser carries charge from one Ci half to the other in the meantime, and the mean of its current at the two ends of the window, times the window, is put back. The step of each Cp node alone, from the start of the window to 0.5 ns before SHARE rises, is printed beside it (`cp_step_*`) and is not used. Charge taken as those steps times Cp gave a result of the wrong sign (see the design failures in the pump_filter notes).

## Halves at the join

The charges of the leading pairs and the measured aligned one form a table against lead. The bench interpolates it linearly between measured leads, so UP-leading and DN-leading pairs are never mixed, since the aligned pair sits at lead 0. A lead outside the table stops the bench. For each pulse of an acquisition the difference between the halves grows by

    main / (Cp_a + Ci_a) - aux / (Cp_b + Ci_b)

and the equaliser shrinks it between pulses and up to the join with the time constant R Ca Cb / (Ca + Cb), where Ca and Cb are the two halves. The worst acquisition is the one with the largest difference. Its VCTRL step at the join is -difference x Cb / (Ca + Cb), and its phase is that step times the model's largest phase excursion per volt at a join (`model::phase_per_volt`, the figure behind the model's gear step).

## Output

| Figure | Meaning |
|---|---|
| `halves_mv` | capacitance-weighted difference between the halves at the join, worst acquisition, magnitude (the row's figure) |
| `halves_signed_mv` | the same, main half less aux half |
| `join_step_mv`, `phase_ps` | VCTRL step at the join, and its phase through the model's join figure |
| `worst_acquisition` | 1 to 4, in the order of the comment lines that name them |
| `q_main_X_fc`, `q_aux_X_fc`, `q_diff_X_fc` | charge of each pump in the window of pair X (first, aligned, up1, dn1 ... dn4), and main less aux |
| `cp_step_main_X_mv`, `cp_step_aux_X_mv` | step of Cp_a and Cp_b while apart from Ci, not used |
| `cp_a_ff`, `cp_b_ff`, `ci_a_pf`, `ci_b_pf` | the four capacitances from the filter deck |
| `equaliser_kohm`, `equaliser_tau_us` | equaliser resistance and the time constant of the sum |
| `phase_per_mv_ps`, `reset_ps` | from the model and the parameter file |
| `cpu_s`, `wall_s` | the run's own CPU and that of every program it started, and its wall time |

A failed ngspice run, a missing or unparsed line of the model or a waveform file, or a lead beyond the table makes the bench exit with 1.

## Running it

    make programs
    signoff sim signoff/habsp.toml join --corner tt --samples 20 -j 2

`--samples 0` gives the nominal devices. Outside signoff the program takes `--corner`, `--netlist`, `--work`, `--params` and `--model`, and then simulates the schematics.

## Results

The runs of the current deck are `signoff sim signoff/habsp.toml join --corner C -j 1` (20 samples) on commit 2fc6c19, with other simulations sharing the machine. The nominal devices were not run on this deck.

| Figure, commit 2fc6c19 | tt | ss | ff |
|---|---|---|---|
| halves_mv, 20 samples, smallest to largest | 0.0893 to 0.4500 | 0.1025 to 0.6514 | 0.0754 to 0.3321 |
| worst sample, its acquisition, signed (mV) | 19, half a step plus one count below, -0.450 | 19, the same, -0.651 | 19, the same, -0.332 |
| phase of that step (ps) | 4.49 | 4.48 | 3.69 |
| main less aux, aligned pair, 20 samples (fC) | -0.96 to +0.58 | -1.36 to +1.28 | -0.80 to +0.57 |
| main less aux, 1 ns DN lead, 20 samples (fC) | -1.00 to +1.36 | -1.46 to +1.76 | -1.05 to +1.37 |
| equaliser, 20 samples (kOhm) | 12.0 to 14.8 | 11.8 to 14.6 | 10.6 to 13.0 |
| cycles in `join.sp` | 6 | 8 | 6 |
| CPU a sample, smallest to largest, mean (s) | 34.1 to 56.0, 40.5 | 38.5 to 55.7, 45.6 | 36.4 to 55.4, 45.2 |

fast_gear_hold is met at every corner. The earlier runs below are `signoff sim signoff/habsp.toml join --corner C --samples 20 -j 1` and the same with `--samples 0` for the nominal devices, on commit 56400b3, with the deck of that time (the aligned pair first, pairs up to 8 ns and a cycle without pulses), with the extracted pump_filter and its rhigh equaliser (0.5 um by 4 um). The row holds at most 2 mV for every sample.

| Figure | tt | ss | ff |
|---|---|---|---|
| halves_mv, nominal devices | 0.131 | 0.166 | 0.094 |
| halves_mv, 20 samples, smallest to largest | 0.080 to 0.460 | 0.130 to 0.818 | 0.076 to 0.344 |
| worst sample, its acquisition, signed (mV) | 19, 2.14 % below, -0.460 | 7, 2.17 % below, -0.818 | 19, 2.46 % below, -0.344 |
| phase of that step (ps) | 4.51 | 6.70 | 3.56 |
| phase, nominal devices (ps) | 1.28 | 1.36 | 0.97 |
| main less aux, aligned pair, 20 samples (fC) | -1.02 to +0.63 | -1.78 to +1.70 | -0.82 to +0.58 |
| main less aux, 1 ns DN lead, 20 samples (fC) | -1.06 to +1.42 | -2.03 to +2.47 | -1.10 to +1.45 |
| equaliser, 20 samples (kOhm) | 12.0 to 14.8 | 11.8 to 14.6 | 10.6 to 13.0 |
| CPU a sample, smallest to largest, mean (s) | 75.3 to 100.3, 82.9 | 70.8 to 102.7, 80.6 | 70.3 to 94.2, 79.4 |

fast_gear_hold is met at every corner. The main and aux pumps still differ by up to 1.78 fC in the net charge of an aligned pair, but the equaliser's time constant on the halves is now about 0.1 us, five cycles, so only the last few cycles before the join count. On commit 1a431ed the equaliser was a 0.15 um by 2 um transmission gate of about 185 kOhm at ss, whose 1.35 us was as long as the 68-cycle fast gear there, and the same runs gave:

| Figure, commit 1a431ed | tt | ss | ff |
|---|---|---|---|
| halves_mv, nominal devices | 0.698 | 2.112, over | 0.400 |
| halves_mv, 20 samples, smallest to largest | 0.160 to 1.731 | 1.257 to 4.370, 11 over | 0.097 to 1.203 |
| equaliser, 20 samples (kOhm) | 90.3 to 103.1 | 169.7 to 195.6 | 50.9 to 56.9 |

The equaliser and the other attempts on this row are described in the pump_filter notes (Halves at the join).

### Checks

| Check | Result | Run |
|---|---|---|
| stimulus off: the cycle without pulses, main and aux charge (fC), 21 runs a corner | tt 0.02 to 0.13 and 0.09 to 0.15, ss 0.08 to 0.17 and 0.16 to 0.21, ff 0.02 to 0.13 and 0.06 to 0.12, against 0.1 to 4.7 fC for an aligned pair and 18.5 to 32.4 fC for a 1 ns lead | the runs of commit 1a431ed |
| settled from the first cycle: the aligned pair as the first cycle and again as the second, main less aux | within 0.005 fC | tt, nominal devices, first version of the deck with the aligned pair twice (uncommitted) |
| largest time step 20 ps against 10 ps, main less aux of every pair | within 0.011 fC (30 and 50 ps move them by up to 0.09 fC); `join.sp` takes 62 s at 20 ps and 116 s at 10 ps | tt, nominal devices, `join.sp` of the runs on commit 1a431ed rerun by hand |
| the sum against an independent script | the same halves within 1 uV for the nominal run of each corner and four tt samples, from the printed charges and `model_pulses.csv` | scratch Python on the runs of commit 1a431ed, not committed |
| equaliser of 32.6 kOhm against 13.2 kOhm at ss, main less aux of each pair, same seeds | within 0.03 fC for the aligned pair, 0.08 fC for 1 ns leads and 0.29 fC for 8 ns leads | ss, 20 samples on commits d654556 and 56400b3 |
| KLU against ngspice's sparse solver in both decks | main less aux within 0.0015 fC, a pump's charge within 0.003 fC, halves within 0.0001 mV; Cp, Ci and the equaliser identical | tt, 20 samples, commit 19a07a4 against its tree with the 8 ns pairs removed and KLU (CI cost notes, Join bench) |
| first aligned pair against the measured second one, main less aux | -0.0016 to +0.0009 fC at tt and -0.0028 to +0.0031 fC at ss, each pump taking 0 to 0.010 fC less net sink charge in the first | tt and ss, 20 samples on commit 2fc6c19 |

The charge in the cycle without pulses is what the 8 ns DN pair before it leaves behind as the pump recovers from the rail, and it is under 0.12 fC apart between the halves. The 8 ns pairs and that cycle were later taken out of the deck to save CPU (CI cost notes, Join bench), so the stimulus-off check stands on the runs of commit 1a431ed and was not repeated on the shorter deck.

With KLU, ngspice reports a singular matrix at the first try of each operating point (node vmid in `join.sp`, xpf.xfilt_dvb in `filter.sp`) and then converges by gmin stepping, as the sparse solver does without the warning. The bench copies the warning into its log.

### Against the 256-cycle hold

On commit 1a431ed, with the transmission-gate equaliser, one sample of benches/hold.sp at tt (seed 1, `make hold`'s configuration run through `signoff sim build/hold.toml hold --corner tt`, 1133 s of analysis) gave 6.24 mV for its own figure, the larger of the Cp and Ci differences 0.5 ns before the joining edge, and -0.631 mV for the halves weighted by 0.25 and 13 pF. The join bench's sample 1 at tt (seed 1) gives -0.0221 mV a cycle for its aligned pair, and summed over the hold's 256 cycles with its own equaliser that is -0.720 mV, within 0.09 mV of the hold. The two do not run at the same point, since the hold's pumps then took ideal references rather than the bias block and its VCTRL drifted 11.5 mV down over the run. The hold with the bias block is in the pump and filter notes. The join bench's own figure for that sample is 1.298 mV, from the acquisition 2.14 % below the target. signoff takes no `--samples 1`, so the hold was started with two samples on one core and the second was stopped.

## Limits of the bench

The pulse pairs all start from Cp at VMID, while the acquisitions run with VCTRL from 0.39 to 0.75 V, where the pumps' UP and DN currents and their compression differ. In the loop an UP lead of more than 2.2 ns begins while SHARE is still high, so less of it lands on Cp alone than in the deck. The acquisitions here never reach that lead.

The equaliser's charge in a window is taken from its current at the two ends, while the Ci halves step at the sharing in the middle and then relax with the equaliser's own time constant. With the 13.2 kOhm equaliser (about 0.1 us against 20 ns windows) that moves main less aux by up to 0.03 fC for an aligned pair against the same seeds with 32.6 kOhm (Checks).
