# Loop bench

The loop bench closes the Habsp loop in ngspice at one corner, with habsp_ctrl acting on it through d_cosim. It starts the loop from preset codes and voltages, lets the logic take it through acquisition, the return to the normal gear and LOCK, puts it through a phase step in each gear, and prints how well it settled, its static phase error with pump mismatch, the gear step, the power and what the runs cost. The program is `build/bin/habsp_loop`, and signoff runs it as the command bench `loop` with every block in `cell`.

## Two runs in place of one

A whole loop with every block as transistors costs over 1,000 s of ngspice analysis per simulated microsecond at tt, so the full schedule would take well over an hour a corner. The bench therefore runs the specification's two-run replacement, side by side, each on one thread.

| Run | Deck | Blocks | Logic starts in | Length | Figures |
|---|---|---|---|---|---|
| settling | `settling.sp` | bias, PFD, both pumps and the split filter as transistors, oscillator, buffers and divider as the behavioural block `osc_divider` | ACQUIRE, fast gear | the whole schedule | `settled_cycles`, `loop_phase_ps`, `static_phase_ps`, `gear_step_ps` |
| check | `check.sp` | every block as transistors (`spice/habsp.spice`) | LOCKED, normal gear | 10 compared cycles, no step | `check_lock_held`, `check_first_phase_ps`, `check_divide_errors`, `check_wrong_corrections`, `power_mw`, `whole_loop_projected_min` |

The behavioural oscillator is a `d_osc` whose frequency table is the transistor ring's f(VCTRL), measured by this program in the chosen band at the same corner (the preset points and six more from 0.1 to 1.1 V). Its clock stays digital and drives the behavioural divider directly, so the analog time step follows the pumps and the filter, and the settling run uses a largest step of 200 ps (`--settling-step-ps`). Between the pump pulses and the sharing edges the filter holds, and there that largest step sets the time points. A copy of the V-to-I input branch (input device, source resistor and diode load) stands for its gate load on VCTRL. Until commit eb6c155 the copy was the input device alone with drain and source grounded, which loaded VCTRL with about 20 fF more than the V-to-I does. The top level of this run is `behavioural/habsp_settling.spice`, with the ports of `habsp`.

Beside the two loop runs the bench runs 21 short decks of the PFD and pump_filter for the static phase error (see below), and under signoff the model bench for the model comparison. How these share the bench's three ngspice processes is described under Run cost.

## The logic in the loop

habsp_ctrl runs in Icarus inside ngspice (`d_cosim` with `simulation="ivlng"`). For each run the bench fills in `logic/cosim/habsp_cosim.sv.in` with the preset, the band and M, and compiles it with the sources listed in `logic/cosim/sources.f`. The wrapper has one input vector (REF, DIVM, LOCKWIN) and one output vector, because d_cosim maps the bridge nodes onto the ports most significant bit first. Its initial block puts the logic's registers straight into the starting state by hierarchical assignment, so reset, BIAS, START and SEARCH are not simulated.

| Signal | Path in the deck |
|---|---|
| REF to the logic | `ref_ip` (the REF pin of the IP, after its kit buffer) through an `adc_bridge` |
| DIVM, LOCKWIN | IP outputs through the same `adc_bridge` model |
| BIAS_EN, VCO_EN, PUMP_EN, DIV_RSTB, PRE, GEAR, BAND, M | `dac_bridge` with 50 ps edges, then one `sg13g2_buf_4` each into the IP |
| LOCK, CAL_FAIL | `dac_bridge` to the bench nets `lock` and `cal_fail` |

Every bridge delay is set in the deck (1 ps, with 1 ps for d_cosim) because XSPICE defaults to 1 ns. The logic's outputs only take their preset levels a few picoseconds into the transient, so the operating point holds the IP's control inputs at those levels by `.ic`. Without this the whole IP found no operating point in the check run at tt, with BIAS_EN low.

Both presets hold the divider in reset and the pumps off until REF edge 0, the first REF edge of the run, at 60 ns in the settling run and 30 ns in the check run and its probe. On that edge the logic raises DIV_RSTB and PUMP_EN, as it does one cycle into ACQUIRE. PUMP_EN comes up after REF has risen, so the PFD first compares REF edge 1 with the first DIV edge. The divider puts that edge 2M VCO periods after its release, so the first compared cycle lags by the release delay plus the wait for the next VCO edge (0.1 to 1.2 ns).

| Preset | Registers | Outputs |
|---|---|---|
| ACQUIRE (`preset_acquire`) | state 4, `state_timer` 0, every count and LOCKWIN run 0, LOCKWIN synchroniser high | BIAS_EN, VCO_EN, GEAR high, PRE, PUMP_EN, DIV_RSTB, LOCK low |
| LOCKED (`preset_locked`) | state 6, `state_timer` and `window_timer` 0, `count_base` 1018 for the three-cycle delay of the count path, the other counts 0, LOCKWIN synchroniser high | BIAS_EN, VCO_EN, LOCK high, GEAR, PRE, PUMP_EN, DIV_RSTB low |

In the first cycle of ACQUIRE the logic would hold PRE high, and we keep it low there so that the preset filter is not pulled towards VMID.

## Preset nets

The bench presets nets by name and stops with a list of the missing ones when one is not in the netlist, so a re-netted or extracted filter cannot start from the wrong state unnoticed. `--ic-nodes` names the filter nets for another netlist.

| Net | Preset |
|---|---|
| `xpll.vctrl` (Cp_a), `xpll.xpump.cpb` (Cp_b), `xpll.xpump.xfilt.cia` (Ci_a), `xpll.xpump.xfilt.cib` (Ci_b) | the preset VCTRL |
| `xpll.xpump.xfilt.xfgr.net5`, `.net2` | slave latch of the gear flop: fast gear in the settling run, normal gear in the check run |
| `xpll.xpump.xfilt.xfpr.net5`, `.net2` | slave latch of the precharge flop: precharge off |
| the IP's control inputs (`bias_en_ip` and the others) | the levels of the logic's preset |

The switch driver's flops keep their power-up state until the first rising edge of SHARE, which comes only after the divider is released. A precharge flop that came up set would drag the preset filter to VMID, which is why their latches are preset.

## How a run goes

First the program measures the oscillator at the corner. It runs bias, v2i, ring and both output buffers from the netlist it was given, with VCTRL from a source and a 100 fF load on CLKOUT. Each point starts from the operating point with VCO_EN high, so the bias lines are settled, and a 60 fC pulse on P starts the ring. The frequency is read from the CLKOUT edges between 30 and 60 ns, and the program warns when the two halves of that window differ by more than 0.5 %. The check run starts its ring with the same pulse. A binary search at VCTRL = 0.55 V finds the lowest band that reaches 2M x 50 MHz. The program then measures that band and the one below it at 0.30 and 0.80 V, and takes the band whose interpolated VCTRL lies nearest the window centre. A few secant steps on that band then give the preset VCTRL. The table of every point is left in `tuning.csv`.

Then it writes the decks. Each includes the corner header, the netlist, the kit standard cells that the netlist does not define, and `spice/habsp.spice`, and instantiates the IP as `xpll`. The IP has its own supply source (`vip`), so the current of that source is the IP's power. The bench buffers run from a separate supply at the same voltage. REF comes from a PWL source through 50 Ohm and an `sg13g2_buf_4`, and stays low until REF edge 0. CLKOUT is loaded with 100 fF, DIVM and LOCKWIN with 5 fF.

## Schedule

Cycles are counted in REF rising edges from edge 0, on which the logic releases the divider. A phase step delays every later REF edge by 0.5 ns, so the phase error jumps by -500 ps. The logic chooses the gear return and LOCK itself, and the bench only places the two steps.

| Phase | Option | Default cycles |
|---|---|---|
| fast gear from the first compared edge to the fast-gear step | `--acquire-cycles` | 12 |
| from the fast-gear step to the normal-gear step, in which the logic returns the gear and asserts LOCK | `--lock-cycles` | 80 |
| normal gear after its step | `--final-cycles` | 120 |

The default run has 213 REF edges and lasts 4.3 us. ACQUIRE ends on its first 32-cycle count that lands within one of 64 with LOCKWIN high for 8 cycles, which puts the return near cycle 36, and TRACK then needs LOCKWIN high for 32 cycles, which puts LOCK near cycle 68. The normal-gear step comes at cycle 93, after LOCK, and the bench prints `loop_lock_before_step` to show it. The normal gear needs about 70 cycles after its step before the phase stays within 10 ps, so 120 cycles leave about 30 to 50 settled ones. The loop model, run on this schedule with the plan's numbers (`habsp_model --params tests/cases/model/nominal.params --schedule --start-phase-ps 530 --first-step 13 --second-step 93 --cycles 212`), returns the gear at cycle 37, asserts LOCK at cycle 68 and ends with 46 settled cycles. The transient uses trap with a largest step of 1/50 of the VCO period at 2M x 50 MHz (22 ps at 900 MHz).

The check run has REF edge 0 and ten compared edges, with no step. Its REF edge 0 comes at 30 ns, where the tuning runs begin to read the ring's frequency, since the probe and the run would each simulate a longer wait for the ring. The logic releases the divider on REF edge 0, and the first DIV edge comes 2M CK edges later. The release falls anywhere within a CK period, so without help the first compared cycle lands anywhere in one VCO period after the divider's own delay: +1406 ps at tt and +1135 ps at ss in the runs before this change, outside or on the edge of LOCKWIN. So the bench first runs a probe, the check deck stopped 4 ns after REF edge 1, reads the phase of that first DIV edge (`check_probe_phase_ps`), and moves REF edges 1 onwards in the check run proper so that its first compared cycle lies at +300 ps (`--check-start-ps`, at most 500 ps). That is well inside LOCKWIN, so the run starts in lock, and large enough that the cycles after it exceed 50 ps and are judged for their correction; started at 0 ps, no cycle was judged. The probe's REF edge 1 turns UP on until that DIV edge comes, so the check run's own first phase differs from the target by the few picoseconds that this moves the edge. The probe and the check run follow each other on one job, and `check_probe_cpu_s` gives the probe's cost.

## Measurements

Edges are the rising crossings of VDD/2, placed by linear interpolation between time points. Each REF edge is paired with the nearest DIV edge within half a reference period.

| Quantity | Definition |
|---|---|
| phase error of a cycle | DIV edge minus REF edge in ps, positive when DIV lags |
| settled cycle | phase error within 10 ps of the mean of the last ten cycles of the run |
| `settled_cycles` | consecutive settled cycles at the end of the settling run |
| `loop_phase_ps` | mean phase error over those cycles, with its sign |
| `gear_return_cycle`, `lock_cycle` | last REF edge before GEAR fell at the IP, and before LOCK rose |
| `gear_join_mv` | VCTRL step at the SHARE edge that joins the halves, see below |
| `gear_step_ps` | largest phase error that the normal-gear loop makes from that step |
| `gear_residual_ps` | phase error of the cycle of the return, less `loop_phase_ps` (printed, not judged) |
| `check_first_phase_ps` | phase error of the first compared cycle of the check run |
| `check_lock_held` | 1 when LOCK stays high from the first compared edge to the end of the check run |
| `power_mw` | mean of VDD times the `vip` current over the last five cycles of the check run |

When fewer than two cycles are settled, the loop phase is taken over the last ten cycles instead, and `settled_cycles` shows that the loop did not lock.

### Gear step

The halves are sampled 0.2 ns before the first rising edge of SHARE after GEAR falls at the IP, which is the edge on which the switch driver joins them. Each half would settle to its own charge over its Cp and Ci (0.25 and 13 pF as designed), and the joined filter lies half way between the two, so VCTRL steps by half their difference. For example, halves of 0.500 V and 0.502 V step VCTRL by 1 mV. With `--model-params FILE` the loop model turns that step into the phase excursion it predicts (`habsp_model --schedule --join-step-v`). Without it the bench takes the excursion from the sampled normal-gear loop, cycle by cycle, with the measured oscillator gain, M times the unit current that the nominal offset deck reads at the corner (`offset_unit_current_ua`) and the designed 0.5 pF and 26 pF. A pump pulse holds Cp at Q/Cp above the integral node for the sampling half of the cycle and leaves Q/(Cp + Ci) on it. At 180 MHz/V and M = 9 this gives 22.7 ps per mV, as the model does with the plan's numbers.

The residual of the fast gear at the return is printed beside it and not judged, because the logic returns the gear about 20 cycles after the fast-gear step, before the fast gear has settled.

### Static phase with pump mismatch

`static_phase_ps` is the worst over 20 mismatch samples of |loop phase + (sample offset - nominal offset)|, with the signs kept. The loop phase already holds the nominal PFD skew, pump mismatch, switch injection and leakage, so only the sample's difference to the nominal deck is added. Each offset deck drives both PFD inputs from one kit buffer, holds VCTRL at the preset value with a source, feeds the pumps and VMID from the bias block, and runs the normal gear at M with SHARE timed as the divider makes it. It integrates the net charge into VCTRL in the sampling window, from 0.5 ns before the pump pulse to 0.5 ns before SHARE rises, where the sharing switches keep the integral halves out, over the second and third enabled cycles, and prints it per cycle as `charge_per_cycle`. It also prints `unit_current`, the mean of the currents into IREF_M and IREF_X. The bench divides each charge by M times the nominal deck's unit current (`offset_unit_current_ua`), which gives the phase at which the loop would settle. Excess charge into VCTRL settles the loop with DIV leading, so the offset has the opposite sign to the charge. The samples use the kit's `mos_*_mismatch`, `res_*_mismatch` and `cap_*_mismatch` sections in place of the corner's, with `.option seed=1` to `seed=20`. The nominal deck uses the corner header as signoff gives it.

`sample_offset_min_ps` and `sample_offset_max_ps` give the spread of the sample offsets.

### Check run

A DIV period that is not 2M CK periods counts in `check_divide_errors`. A cycle whose phase error exceeds 50 ps is judged for its correction: VCTRL 0.2 ns before its pump pulse and 1 ns after it must have risen when DIV lagged and fallen when it led, and `check_wrong_corrections` counts the cycles where it did not. The first compared cycle is not judged, since the switch driver's flops take their first state at the SHARE edge inside it. The first compared cycle must lie inside LOCKWIN (one VCO period, 1.11 ns at 900 MHz), and LOCK must stay high to the end (`check_lock_held` = 1). The check run's CPU time per simulated microsecond, times the length of the whole schedule, gives `whole_loop_projected_min`.

## Output

Figures are printed as `name = value` on standard output, and progress goes to standard error. Besides the figures above the bench prints `loop_band`, `loop_vctrl_v`, `loop_f_preset_mhz` and `loop_kvco_mhz_per_v` (the preset and the local oscillator gain), `loop_devices` (transistors and kit devices in `habsp`), and `loop_cycles`, `loop_time_points`, `loop_cpu_s`, `loop_cpu_s_per_us` and the same for `check_`, and `offset_cpu_s` for the 21 offset decks together, and `offset_unit_current_ua`. `bench_wall_s` and `bench_cpu_s` give the wall seconds of the whole program and the CPU seconds of the program with every run it made, the model bench included.

The first line names the blocks that were behavioural, so every figure carries its source. `loop_phase.csv` in the work folder holds cycle, REF time, phase error, VCTRL, GEAR, LOCK and the settled flag of every compared cycle of the settling run, and `check_phase.csv` the cycles of the check run with their CK counts.

The program exits with 1 when ngspice or Icarus fails or ngspice prints an error, when a vector is missing or unreadable, when the netlist lacks a block or a preset net, and when the logic never returns the gear. Warnings of ngspice, such as a singular matrix during source stepping that the stepping recovers from, are copied to standard error and do not fail the run. A loop that does not lock still exits with 0 and prints its figures.

### Model agreement

With `--model-params FILE`, or with `--model-bench PROGRAM` (which writes that file), the bench runs `build/bin/habsp_model --schedule` from the same band, VCTRL, first phase error and steps, and prints `model_error_pct`: the largest gap between the two phase-step responses, as a share of the 0.5 ns step. Each response is taken from its own phase error in the cycle before the step, over the cycles from the fast-gear step to the return and from the normal-gear step to the end. The parameter file must come from the model bench at the same corner. Without either option `model_error_pct` is not printed. Under signoff `benches/loop.sh` gives `--model-bench build/bin/habsp_model_bench`, and the model bench then runs at the same corner with `--loop-only`, so it measures the blocks and, with `--loop-band` and `--loop-m`, the seven points of the loop's band and the two next to it, and the target of the loop's M with its charge against skew alone, but makes no noise runs and no model run, which the comparison does not read. Its parameter file names those bands (`bands_measured`) and ratios (`target_ratios`), and the loop model takes such a file for `--schedule` and `--fit-gain` alone and stops if the oscillator would run in a band the file leaves out. When that bench fails, the loop runs on and `model_error_pct` and `gain_ratio` are missing, so their rows fail.

### Gain fit

The model's parameters must give the transistor loop's gain, or the bandwidth and peaking rows judge the wrong loop. After the comparison above the bench restarts the loop model at the normal-gear step from the settling run's own state and fits the model's gain to the transistor response (`habsp_model --fit-gain`). The state is the phase error of the step cycle and the four filter nodes 0.2 ns before its pulse, where SHARE is low, each less the same in the settled state at the end of the run (the last cycle's nodes and the mean phase of the last ten cycles). The model starts from its own settled state plus those differences, because its lock point and its settled phase lie a few millivolts and picoseconds from the loop's (see the loop model's notes). The fit scales both pumps and the offset charge together and minimises the rms phase difference over every cycle from the step to the end of the run.

| Figure | Meaning |
|---|---|
| `gain_ratio` | fitted gain over the gain of the measured blocks, normal gear (row model_gain, 0.9 to 1.1) |
| `gain_fit_cycles`, `gain_fit_rms_ps`, `gain_fit_rms_at_unity_ps` | cycles fitted and the rms difference at the fit and at the measured gain |
| `fast_gain_ratio`, `fast_gain_fit_*` | the same from the fast-gear step to the gear return, printed and not judged |

The fast-gear fit is taken against the settled state of the normal gear, whose static phase lies a few picoseconds from the fast gear's, and the logic returns the gear about 24 cycles after the step, so its figure is only a guide. When it cannot be made the bench says why on standard error and goes on, while a normal-gear fit that fails stops the bench. `gain_fit_normal.csv` and `gain_fit_fast.csv` in the work folder hold the record, the model at the measured gain and the model at the fitted gain, cycle by cycle.

## Run cost

The bench may run three ngspice processes at once. They are handed out in a fixed order, so the longest chain starts first:

| Order | Job | Starts |
|---|---|---|
| 1 | oscillator runs of the tuning, then the fit of the settling run's oscillator | at once |
| 2 | model bench with `--jobs 1 --loop-only --loop-band B --loop-m M`, one deck at a time | when the tuning has chosen band B |
| 3 | settling run | when the tuning is done |
| 4 | check probe, then the check run it places | when the tuning is done |
| 5 | the 21 offset decks, nominal first | as slots come free |

The comparison with the model waits for the model bench at the end. At the end of its output the program prints `bench_wall_s`, its own wall time, and `bench_cpu_s`, the CPU time of the program and of every process it waited for (ngspice, Icarus, the model bench and the loop model).

Before this order, `benches/loop.sh` ran the whole model bench (noise runs and model run included) before the loop program. The table compares the two on the same netlists. The runs are `signoff sim signoff/habsp.toml loop --corner C -j 3` on commit 4183ff6 (before) and on commit 8afb7e8 (after). The machine ran other simulations on its other cores during all four runs.

| | tt, before | tt, after | ss, before | ss, after |
|---|---|---|---|---|
| model bench, wall (s) | 715 | 506 | 604 | 541 |
| model bench, CPU (s) | 908 | 491 | 796 | 443 |
| tuning and oscillator fit, wall (s) | 127 | 128 | 112 | 113 |
| settling run, analysis (s) | 720 | 761 | 663 | 731 |
| check probe and check run, analysis (s) | 130, 398 | 121, 398 | 98, 337 | 143, 371 |
| 21 offset decks, analysis (s) | 570 | 698 | 599 | 552 |
| whole bench, wall (s) | 1566 | 950 | 1382 | 880 |
| whole bench, CPU (s) | 2763 | 2389 | 2658 | 2172 |

After the change the model bench runs beside the tuning and the settling run, so its wall time no longer adds to the bench's. Its four band decks take about 410 of its 506 s at tt. It then still measured all 16 bands. Since commit f63cdef it starts when the tuning has chosen the band and measures that band and the two next to it: at tt (`signoff sim signoff/habsp.toml loop --corner tt -j 3` on f63cdef) it took 185 s of CPU against 622 s in run ci9, the 21 offset decks (one window each, see the pump and filter notes) 240 s of analysis time, and the whole bench 888 s of wall time and 1955 s of CPU, with settled_cycles 53, static_phase_ps 73.3, gear_step_ps 1.4, power_mw 4.224 and model_error_pct 12.8, the figures of run ci8 to within 0.2 ps. The CPU time before is that of `signoff sim` with its own share, from `/usr/bin/time`, and after it is `bench_cpu_s`. The settling run now starts about 120 s into the bench and is the last to end but for a few offset decks, so at tt the bench could not get below about 890 s with any order of these jobs. At tt the last offset decks ended 56 s after the settling run, because the model bench held its slot until 506 s.

Every judged figure came out the same before and after at both corners. At tt these were `settled_cycles` 54, `static_phase_ps` 63.0, `gear_step_ps` 2.5, `power_mw` 4.225 and `model_error_pct` 13.0, and at ss 53, 53.6, 4.5, 3.969 and 11.2. In each the check run started at +300.5 ps (tt) or +299.0 ps (ss), held LOCK, made no divide error and corrected the right way in all 9 judged cycles. The model bench's parameter file was the same to the last digit at tt, less its noise lists. The analysis times of single runs differ by up to 46 % between the two runs of a corner (the check probe at ss), with the load of the machine.

## Results

These figures come from `habsp_loop --corner CORNER --jobs 2` outside signoff, on schematic netlists with estimated wire loads. The oscillator chain was being reworked in the same tree at the time, so the runs fall into two sets. The first set (tt and ss) had the first ring, and the second (ff, then tt and ss again) the reworked ring and V-to-I, whose device count grew from run to run. The decks are `settling.sp` and `check.sp` in the work folder `build/loop-CORNER`, which keeps the last run of each corner.

| Figure | tt, first ring | ss, first ring | ff, reworked | tt, reworked | ss, reworked | Run |
|---|---|---|---|---|---|---|
| devices in habsp | 552 | 554 | 605 | 608 | 632 | |
| preset band, VCTRL | 8, 0.505 V | 8, 0.690 V | 14, 0.571 V | 14, 0.583 V | 14, 0.486 V | oscillator runs |
| first compared cycle (ps) | +546 | +509 | +565 | +549 | +489 | settling |
| gear return, LOCK (REF edge) | 36, 68 | 36, 68 | 36, 68 | 36, 68 | 36, 68 | settling |
| `settled_cycles` | 49 | 38 | 47 | 43 | 46 | settling |
| `loop_phase_ps` | -11.3 | -3.2 | +13.1 | +22.0 | +22.7 | settling |
| sample offsets, 20 samples (ps) | -22.0 to +26.2 | -32.1 to +25.4 | -17.0 to +26.7 | -23.1 to +25.3 | -34.1 to +24.8 | offset decks |
| `static_phase_ps` | 33.3 | 35.3 | 39.8 | 47.3 | 47.5 | settling and offset decks |
| `gear_join_mv` | 0.007 | 0.009 | 0.008 | 0.001 | 0.002 | settling |
| `gear_step_ps` (sampled loop) | 0.2 | 0.2 | 0.2 | 0.0 | 0.0 | settling |
| `gear_residual_ps` | -0.9 | -8.5 | +0.6 | +0.1 | +2.6 | settling |
| `check_first_phase_ps` | +870 | +975 | +1074 | +704 | -103 | check |
| `check_lock_held` | 1 | 1 | 1 | 0 | 0 | check |
| divide errors, wrong corrections (judged) | 0, 0 (7) | 0, 0 (9) | 0, 0 (8) | 0, 0 (9) | 0, 0 (9) | check |
| `power_mw` | 3.81 | 3.52 | 4.73 | 4.08 | 3.94 | check |
| analysis time, settling and check (s) | 679, 440 | 552, 324 | 538, 418 | 573, 377 | 798, 471 | |
| offset decks together (s) | 513 | 466 | 368 | 440 | 483 | |
| whole transistor loop, projected (min) | 117 | 86 | 111 | 100 | 125 | check |

With the reworked ring the check run lost LOCK at tt and ss, because the ring's frequency still drifts after the tuning window and the check run starts 1 to 5 % off frequency (see the loop notes). The machine ran other simulations beside these runs, so the times carry contention. `model_error_pct` was not measured, because no parameter file from the model bench existed at any corner.

After the return the phase moves by about 13 ps over three cycles in the first set (for example from -12.0 to +1.0 ps at tt), although the halves differ by under 10 uV at the join. That move is not the halves' difference that `gear_step_ps` measures. It comes from elsewhere in the join (switch charge or the aux pump turning off), which we have not traced.

The figures of the present bench, with the check run placed by its probe and the model bench reading its bands from 30 ns, are in the README's results table (run ci4): model_error_pct 7.7, 14.6 and 3.8 % at tt, ss and ff, and a check run that started at +300 ps, held LOCK and corrected the right way in all 9 judged cycles at every corner. The table above is kept as the record of the earlier runs.

## Behavioural blocks

`behavioural/` holds a stand-in for every block, with the subcircuit name and ports of the transistor block. They close the loop before the transistors are ready, and let us swap the transistor blocks in one at a time. `--behavioural pfd,divider` (or `all`) takes the named blocks from there and drops their subcircuits from the netlist. The behavioural v2i and ring only work as a pair, since VBN carries the frequency in GHz between them. The behavioural blocks draw their power budget from VDD as a constant current, so `power_mw` of a behavioural run shows the budget, not a measurement.

| Block | Model |
|---|---|
| bias | 3.72 uA into IREF_M and IREF_X (4.3 uA before the pump current changed), 10 uA into IREF_V, VBB = 0.39 V (the value of the transistor bias at tt) and VMID = 0.55 V through 5 kOhm |
| pfd | XSPICE flops and gates, reset delay about 300 ps, EN low holds reset |
| pump_filter | Icp = M x IREF current, Cp halves 0.25 pF, Ci halves 13 pF, 500 Ohm switches, GEAR and PRE taken at the rising edge of SHARE |
| v2i, ring | quadrature oscillator at 420 MHz + 59 MHz x band + 180 MHz/V x (VCTRL - 0.30 V), P and N between VDD - 0.6 V and VDD |
| outbuf | tanh comparator on P - N through 100 Ohm |
| divider | XSPICE down counter, DIV toggles every M periods, SHARE, DIVM, LOCKWIN, RSTB low loads M and holds DIV high |

## Running it outside signoff

Without `$SIGNOFF_HEADER` the program writes a header for `--corner` (tt, ss or ff) itself, and without `$SPICE_USERINIT_DIR` it writes a start-up file from the kit's `.spiceinit` with `set num_threads=1`. Without `$SIGNOFF_NETLIST` it includes `spice/CELL.spice` for every block that is not behavioural. It always sets `PDK=ihp-sg13g2`. It needs `iverilog` and ngspice's Icarus bridge (`ivlng`). For example, a quick run that skips the oscillator search, with two threads, is

```
make build/bin/habsp_loop
build/bin/habsp_loop --band 8 --vctrl 0.5045 --samples 2 --jobs 2 --work /tmp/loop-quick
```

Under signoff the same program is run by `make loop CORNER=tt`.
