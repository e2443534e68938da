# Model bench

The model bench measures every Habsp block as transistors at one corner, writes the loop model's parameter file from those measurements, and then runs the model on that file. The program is `build/bin/habsp_model_bench`. Signoff runs it as the command bench `model` with every block in `cell`, and `make model-params` runs that same bench through `signoff sim` at tt, ss and ff to write the committed files in `model/params/`, so they come from the drawn and extracted pump_filter as signoff's own runs do. Nothing in the parameter file is typed in from a design note: every figure comes from a run that this program makes at the same corner, except `lockwin_periods` (see below).

The decks include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so under signoff the corner, the supply and the netlist are the ones that signoff chose. Clocks and control levels reach the blocks through `sg13g2_buf_4` from a separate bench supply, and each block drives its real next stage or the wire loads of the top level.

## Block measurements

| Parameter | Deck | How it is measured |
|---|---|---|
| `band_<b>_hz` at `vctrl_v` | `bands_0.sp` to `bands_3.sp`, four bands each | bias, v2i, ring and both outbufs with the pad and divider-clock loads. VCTRL comes through 20 kOhm into 0.5 pF, as the filter presents it. Each of the 112 points (16 bands at 0.1, 0.3, 0.45, 0.55, 0.65, 0.8 and 1.1 V) starts from the operating point, where the ring sits balanced, and a 60 fC pulse on P starts it. The frequency is taken from the CLKOUT rising edges after 30 ns. The cascoded ring runs about 0.7 % fast for its first 15 ns after the pulse and settles within 0.05 % by 25 ns (scratch period-versus-time deck, ss, band 12 at 0.55 V); reading from 6 ns put the model's table 0.8 % above the loop bench's at ss, and the model then settled its VCTRL 70 mV below the transistor loop's. A point with fewer than three edges there is written as 0. The model interpolates linearly, and with five points (no 0.45 and 0.65 V) the chord across the curved band put Kvco at the lock point 4.3 % below the transistor chain's at tt and ss and the 900 MHz point 5.5 to 6 mV low (the loop model's notes). |
| `icp_up_a_m<M>`, `icp_dn_a_m<M>`, `icp_aux_*` | `pump.sp` | bias and pump_filter, with VCTRL and Cp_b held at 0.55 V by sources, in the fast gear so that both pumps run. The pump current is the current that the hold takes in an operating point with UP (or DN) on. |
| `pump_skew_s`, `pump_charge_c_m<M>` | `skew_m<M>.sp` | the loop bench's nominal offset deck (PFD and pump_filter, VCTRL held at the target's VCTRL, the bias block's current, normal gear) with DIV from a second, identical kit buffer. After two enabled cycles, DIV lags REF by -300, -100, -30, 0, 30, 100 and 300 ps in the next seven, and each cycle's net charge into VCTRL in its sampling window is written. The order of the skews moves no window by more than 0.015 fC (a run with a zero-skew cycle between every two, tt, M = 9). |
| `pump_noise_a2_hz_m<M>` | `pump.sp` | `.noise` at the operating point with UP and DN both on, reading the current into the VCTRL hold through a unit transresistance. It contains the main pump, its mirror and the bias block behind it. The deck takes it only at a corner with noise runs. |
| `cp_a_f`, `cp_b_f`, `ci_a_f`, `ci_b_f` | `filter.sp` | bias, pump_filter (pumps idle, M = 9) and the V-to-I on VCTRL with the ring stopped. PRE clears the switch driver, then one SHARE pulse with GEAR high sets the fast gear, so all four nodes float. 5 fC goes into each Cp half at 16 ns and 260 fC into each Ci half at 24 ns (about 20 mV each). Each Cp half takes its charge while the Ci halves hold theirs, as in the sampling phase of the loop, so the coupling between Cp and Ci counts in Cp. Charged all at once, the steps were equal and hid it, and Cp_a read 4 % low in the fast gear and the joined Cp 7 % low in the normal gear at tt (scratch decks with charge into Cp alone). The capacitance is the charge over the step between lines fitted 4 ns before and after the charge, which removes the slow leakage drift of a floating node. Every parasitic of the netlist is included. |
| `ci_equaliser_ohm` | `filter.sp` | +260 fC into Ci_a and -260 fC into Ci_b split the halves by about 40 mV. The resistance is that difference over the current that closes it, from the slopes of both halves between 30 and 60 ns. |
| `vmid_v`, `vmid_ohm` | `filter.sp` | VMID with precharge off, and its rise when 1 uA is injected. |
| `pfd_td_s` | `pfd.sp` | PFD loaded by pump_filter, with REF and DIV from identical sources and buffers. td is the mean width of UP and DN over the second and third cycle (the first starts from the operating point). |
| `div_first_rise_periods_m<M>`, `share_guard_periods` | `divider.sp` | divider alone with kit-gate loads, CK at 2M x 50 MHz through a kit buffer, RSTB released five CK periods in. The first rise is counted from the first falling CK edge after the release, which is the divider's active edge. The guard is taken from the SHARE fall before the second DIV rise, and the smallest over M is written. A DIV period that is not 2M CK periods within 0.25 stops the bench. |
| `lockwin_periods` | none | 1, the divider's design: UP is sampled one CK period before the DIV rise and DN one period after it. This figure is not measured. |

In an operating point the flops of the switch driver take whatever state ngspice finds for them. `pump.sp` holds the node that each flop's output follows (`net5` of the kit's `sg13g2_dfrbpq_1`) at VDD, which is the state after a SHARE edge with GEAR high and PRE low, and the bench stops if any flop output reads low. The filter nodes are named, not guessed: Cp_b, Ci_a and Ci_b default to `xpf.cpb`, `xpf.xfilt.cia` and `xpf.xfilt.cib` under the pump_filter instance, and a netlist without them stops the bench until they are given with `--filter-nets`.

## Band and VCTRL for each M

For each M the target is 2M x 50 MHz. From the band table we take the band whose interpolated VCTRL lies nearest 0.55 V, using only segments between two running points. A run at that VCTRL (`target_m<M>.sp`) gives the frequency there, and one secant step with the table's slope gives `vctrl_for_target_v_m<M>`. A second run at that point (`probe_m<M>.sp`, read from 180 to 200 ns) gives the period from which the kicks below are placed. The kick run then runs the oscillator there, and its measured frequency is printed as `model_f_mhz_m<M>`. Kvco (`model_kvco_mhz_per_v_m<M>`) is the table's slope of that band between 0.30 and 0.80 V.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure here is an estimate built from simulated sensitivities and small-signal device noise, after Hajimiri and Lee ("A general theory of phase noise in electrical oscillators", IEEE JSSC, 1998). No noise figure comes from a transient with noise sources.

**Impulse sensitivity.** `kick_m<M>.sp` runs the oscillator chain at the band and VCTRL of M. From 20 ns it gets 40 kicks: at each of 10 phases spread over the period, a 2 fC triangle 20 ps wide goes into the first stage's OUTP and into its tail, once positive and once negative, with three periods between kicks and 80 time steps a period. The phase that a kick leaves is read from the zero crossings of the first stage's differential output, as the change of their mean offset between the settled windows before and after the kick. The ISF of the node in rad/C is the difference of the positive and negative kick at the same phase over twice the charge. Taking the difference removes any slow drift common to both windows and the even-order part of the response. `isf_m<M>.csv` holds both curves in rad/fC. For a qmax of about 45 fC on an output node (0.1 pF and 0.45 V of swing), 0.015 rad/fC corresponds to a normalised ISF of about 0.7.

The three stages are identical and each output or tail is a time-shifted copy of the first stage's, so every output node has the same cycle averages as the first OUTP, and every tail as the first tail. The sums below count 6 outputs and 3 tails.

**Device noise at the cycle's bias points.** A clean period before the first kick gives the voltage of every output, every tail and the three bias lines (VBN, VBB, VBP) at the 10 kick phases. `noise_m<M>.sp` holds each of these nodes at its value by a DC source, so the devices sit at the bias of that point and every held node takes the short-circuit noise current of the devices that reach it. `.noise` (without KLU, which breaks it) reads the current into the first OUTP and the first tail through a unit transresistance, at every offset and at the carrier frequency. With the bias lines held, these currents come from the ring's own devices only.

**Ring phase noise.** For a node class c with ISF h (rad/C), noise density S (A^2/Hz) at each bias point and n copies,

    L(f) = 10 log10 [ sum over c of n ( <h^2 S(f0)> + <h sqrt(S(f) - S(f0))>^2 ) / (2 (2 pi f)^2) ]

where < > is the average over the cycle (a periodic trapezoid over the measured phases) and f0 is the carrier. The first term is the white noise through the mean square of the ISF, with the noise modulation over the cycle included. The second is the noise above the white floor at the offset (flicker), which reaches the phase only through the ISF's dc value. This is `ring_pn_dbc_hz_m<M>`.

**V-to-I and bias noise.** The same noise deck reads the current into the held bias lines at the first bias point. Those currents come from the v2i and bias devices, which are not cyclostationary. Each line feeds every stage at once, so its noise acts through the tail current as a slow modulation of the frequency. The sensitivity of a line is 2 pi df/dI. `line_m<M>.sp` runs the oscillator at the same point seven times: once without current, then with 3 uA of DC current into each line, up and then down. The current is in the operating point, so every line has settled with it before the ring starts, and the frequency is read from the CLKOUT edges between 70 and 100 ns. The same reading between 40 and 70 ns must give each line's sensitivity within 2 %, or the bench stops, because a line still settling would read only a part of its sensitivity. With 1 uA and 20 ns windows, VBP at ss and M = 6 moved by 2.7 % from one window to the next, from the start-up of the runs and not from settling, and 3 uA in 30 ns windows holds it within 0.6 % (scratch copy of the line deck with 140 ns runs). A current that moves the ring by more than 5 % or stops it stops the bench. Steps that differ by more than a factor of 2 up and down are used as their mean, with a warning and a count in `model_uneven_lines_m<M>`. `v2i_pn_dbc_hz_m<M>` is 10 log10 of the sum over the lines of (2 pi df/dI)^2 S(f) / (2 (2 pi f)^2).

**What this leaves out.** These approximations make the figures estimates, and they should be read with them in mind:

- A device whose noise reaches two sensed nodes (the input pair reaches an output and a tail) is counted at both nodes as if the two were independent.
- The bias lines are treated as quasi-static. Each line's sensitivity is its settled one, and the line's own poles (the decoupling on the line and the tens of nanoseconds through vcasc and the replica) are ignored, which overstates the V-to-I noise at the higher offsets. A filter inside the bias block, ahead of the device that drives a line, is counted.
- The white floor is read at the carrier frequency, so flicker noise that is still above it at f0 is taken as white.
- The outbufs, the divider and the filter add no noise here, and the ring and bias-line parts are added as uncorrelated.

## Output

Figures go to standard output as `name = value` lines, after a first comment line that names the corner and says that every block is transistors and that the noise figures are estimates. The `habsp_model --params FILE --figures` lines follow them unchanged. Progress and ngspice warnings go to standard error. The program exits with 1 when a run fails, a figure cannot be read, or `habsp_model` is missing or fails. The parameter file is written before the model runs, so it is there even when the model fails.

| Figure | Meaning |
|---|---|
| `model_band_m<M>`, `model_vctrl_v_m<M>`, `model_f_mhz_m<M>` | band and VCTRL for 2M x 50 MHz, and the frequency measured there |
| `model_kvco_mhz_per_v_m<M>` | slope of that band over the control window |
| `model_icp_ua_m<M>`, `model_icp_dn_ua_m<M>`, `model_icp_aux_ua_m<M>` | main UP, main DN and aux UP current |
| `model_offset_fc_m<M>`, `model_charge_gain_ua_m<M>` | PFD and pump charge with REF and DIV aligned, and its slope between -30 and +30 ps of skew |
| `model_div_first_rise_periods_m<M>`, `model_share_guard_periods` | divider timing in VCO periods |
| `model_cp_a_pf`, `model_cp_b_pf`, `model_ci_a_pf`, `model_ci_b_pf` | filter node capacitances |
| `model_equaliser_kohm`, `model_vmid_v`, `model_vmid_kohm` | equaliser and precharge source |
| `model_td_ps`, `model_td_up_ps`, `model_td_dn_ps` | PFD reset delay, and the UP and DN widths behind it |
| `model_l1m_dbc_hz_m<M>`, `model_l1m_ring_dbc_hz_m<M>`, `model_l1m_v2i_dbc_hz_m<M>` | estimated L(1 MHz), total and by source |
| `model_uneven_lines_m<M>` | bias lines whose sensitivity came from uneven steps |
| `model_line_mhz_per_ua_<line>_m<M>` | settled sensitivity df/dI of VBN, VBB and VBP |
| `model_pump_noise_1m_pa_rthz_m<M>` | pump output noise at 1 MHz with UP and DN on |
| `params_drift_pct` | largest relative difference between the fresh parameter file and the committed one of the corner (`model/params/CORNER.params`, or `--committed FILE`), over every band table point, Kvco at each target (the slope of the table's segment there), the four pump currents, the charge per second of skew between -100 and +100 ps, the four capacitances, the equaliser, the PFD's reset delay, the first DIV rise of each M and the SHARE guard. The join bench takes its pulse width from the committed reset delay, and the model's acquisitions behind it use the committed equaliser, so a change in either must show here. A comment line before it names the quantity. The row model_params_current holds it at 1 %. The offset and the noise lists are left out, since a quantity near zero makes a relative difference unbounded. Not printed with `--loop-only`; a missing committed file stops the bench. |
| `model_cpu_s` | CPU seconds of every ngspice run |
| `model_total_cpu_s` | the same with the model run |
| `bench_wall_s`, `bench_cpu_s` | wall seconds of the program, and CPU seconds of the program with every run it made |

The work folder keeps every deck, log and waveform, with `bands.csv` (the band table in MHz) and `isf_m<M>.csv`.

## Running it

```
make build/bin/habsp_model_bench
build/bin/habsp_model_bench --corner ss --work build/model-ss
make model-params
```

Outside signoff the program writes a header for `--corner` (tt, ss or ff) and a start-up file with `set num_threads=1`, and includes `spice/CELL.spice` for every block. It runs at most `--jobs` ngspice processes at a time (3 by default), and `--loop-only` leaves out the noise runs and the model run, as the loop bench asks for. With `--loop-only` the loop bench also gives `--loop-band B --loop-m M`: the band table then holds bands B-1 to B+1 and the targets M alone, and the parameter file names them in `bands_measured` and `target_ratios`. `--noise-corners ss`, as signoff runs the bench, takes the noise runs only at ss, where the specification sets random jitter; at tt and ff the bench prints a note in place of the noise figures. The model is taken from `habsp_model` beside the program unless `--model` names another. `make model-params` writes `model/params/tt.params`, `ss.params` and `ff.params`, whose first line names that command. It runs the three corners side by side through `signoff sim`, two ngspice processes each, so the files hold the noise lists at ss alone, as signoff's run does. The unit tests are `make test-characterise`.

## Results

Every figure below is from schematic netlists (kit devices with estimated wire loads). Run h1 is `habsp_model_bench --corner C` on the netlists of commit 994bb39, one run at each corner, with the loop model of that commit. It was made before the last changes to this program, with 12 kick phases at 100 steps a period, bias-line currents of 5 uA in separate runs, and band frequencies read from 8 ns. The noise rows are estimates, as described above.

| Parameter | tt | ss | ff |
|---|---|---|---|
| Band and VCTRL for 600 MHz (M = 6) | 1, 0.561 V | 1, 0.596 V | 0, 0.528 V |
| Band and VCTRL for 900 MHz (M = 9) | 8, 0.498 V | 8, 0.677 V | 6, 0.458 V |
| Frequency reached, M = 6 and 9 (MHz) | 600.47, 900.37 | 600.58, 900.14 | 600.69, 900.79 |
| Kvco of that band, M = 6 and 9 (MHz/V) | 182.1, 178.4 | 130.7, 121.4 | 243.4, 241.0 |
| Main UP current, M = 6 and 9 (uA) | 21.97, 32.74 | 24.81, 36.94 | 21.42, 31.89 |
| Main DN current, M = 6 and 9 (uA) | 22.13, 32.82 | 25.02, 37.04 | 21.47, 31.86 |
| Cp_a, Cp_b (pF) | 0.198, 0.203 | 0.214, 0.229 | 0.183, 0.208 |
| Ci_a, Ci_b (pF) | 13.03, 13.03 | 14.34, 14.34 | 11.73, 11.73 |
| Equaliser (kOhm) | 97.0 | 183.1 | 54.1 |
| VMID, its resistance | 0.554 V, 4.07 kOhm | 0.528 V, 4.57 kOhm | 0.581 V, 3.63 kOhm |
| PFD td, UP and DN (ps) | 348.8, 328.8 | 404.1, 375.6 | 278.1, 266.0 |
| DIV first rise, M = 6 and 9 (VCO periods) | 14.16, 20.23 | 14.22, 20.33 | 14.12, 20.17 |
| SHARE guard (VCO periods) | 2.02 | 2.03 | 2.02 |
| Pump noise at 1 MHz, UP and DN on, M = 6 and 9 (pA/sqrt(Hz)) | 9.71, 14.04 | 10.41, 15.02 | 9.26, 13.40 |

The aux pump matches the main pump to the last digit printed, because both run from one mirror with nominal devices. The first DIV rise comes 2M + 2 periods after the release in this netlist. The repaired divider that followed that commit gave 2M + 0.12 to 2M + 0.33 at every corner (run w1, the same program on the working tree of that time, one run at each corner).

Estimated L(1 MHz) by source (dBc/Hz, run h1):

| Source | tt, M = 6 | tt, M = 9 | ss, M = 6 | ss, M = 9 | ff, M = 6 | ff, M = 9 |
|---|---|---|---|---|---|---|
| ring devices | -91.9 | -92.3 | -93.4 | -93.7 | -90.9 | -90.8 |
| V-to-I and bias | -78.4 | -76.8 | -79.1 | -77.9 | -77.5 | -77.0 |
| total | -78.2 | -76.6 | -78.9 | -77.7 | -77.3 | -76.8 |

The ring alone misses the design review's -98.5 dBc/Hz at 600 MHz and ss by 5.1 dB, and the noise of the V-to-I and bias on VBN dominates by 13 to 15 dB. At tt and M = 6, 96 % of the bias-line part comes through VBN (2 pi df/dI of 3.3e13 rad/C, against 32 pA/sqrt(Hz) of noise current at 1 MHz). That current is nearly flat from 1 to 3 MHz at about 27 pA/sqrt(Hz), far above the thermal noise of any single device on VBN, so it most likely comes from the bias core, whose noise reaches VBN with the 60 uA base current (about eight times the core's branch current). The contributions of single devices were not separated. With these lists the loop model of commit 994bb39 printed rj_rms_ps = 49.1 at tt and 47.1 at ff, of which 10.7 and 10.4 ps came from the ring. At ss the model stopped with "loop model stuck at t = 2.108869 us" after printing its bandwidths, so run h1 has no ss jitter figure.

Run w2 at tt, on the working tree that followed commit 994bb39 (bias, V-to-I and ring reworked with cascoded tails), gave L(1 MHz) from the ring of -90.0 to -91.8 dBc/Hz and from the V-to-I and bias of -84.6 to -86.3 dBc/Hz over M = 6 to 9, and the loop model printed rj_rms_ps = 25.8. Those figures are not reliable and are kept only as a record: w2 placed its kicks from the target period (see the failure below), and its bias-line sensitivity had not settled, because VBN of the cascoded V-to-I answers a current step over more than 10 ns. Inside a 10 ns segment the frequency was still moving by about 0.2 MHz a period at its end, and an earlier run with 15 ns of settling gave a total of -83.0 dBc/Hz at M = 6 against -85.2 with 10 ns. Reading the line's noise voltage with `.noise` and its effect on the frequency with the line held by a source would avoid the slow settling. This was not done.

The kick run of h1 at tt and M = 6 repeated with 200 steps a period, in place of 100, changed the ISF's rms value by 3 % on the output node and 8 % on the tail, and its dc value by 10 to 20 %, which moves the white part by about 0.3 dB and the flicker part by up to 2 dB.

## Run cost

The program runs its decks as jobs, at most `--jobs` at once (3 by default, the bench's share of the cores), in three rounds that each wait for the one before:

| Round | Jobs, in the order they start |
|---|---|
| band table and blocks | `bands_0.sp` to `bands_3.sp` (28 points each), then `pump.sp`, `filter.sp`, `pfd.sp`, `divider.sp` |
| targets | `target_m<M>.sp` and its `probe_m<M>.sp` for each M |
| charge against skew | `skew_m<M>.sp` for each M |
| noise | `kick_m<M>.sp` then `noise_m<M>.sp` for each M, then `line_m<M>.sp` for each M |

With one process the band table takes 709 of the bench's 1045 CPU s at tt and 643 of 1496 s at ss, the skew decks 214 and 269 s, and the noise runs with their probes 493 s at ss. Each band point must repeat its numbers exactly, because the drift row reads Kvco from 0.1 V segments, so neither the time step nor the operating point of the band decks can change. The CI notes give the profile and every cut tried.

Every point of the band table and every target is a run of its own from the operating point, so splitting them over decks leaves the figures as they were. At tt (run below) the first round took 234 s, the targets 63 s, the noise round 122 s, and the model run about 1 s. The band decks took 103 to 135 s each, and the fourth could only start when one of the first three had ended, so the first round is the place to look for more time. The loop bench gives `--loop-only`, which drops the probe and noise rounds and the model run, and `--jobs 1`, because it runs its own decks beside it. The program prints `bench_wall_s` and `bench_cpu_s` last, the CPU time counting the program and every process it waited for.

| At tt | Before | After |
|---|---|---|
| wall (s) | 715 | 422 (`bench_wall_s` 419.3) |
| `model_total_cpu_s` (s) | 908.4 | 900.1 |
| `model_cpu_s` with `--loop-only --jobs 1`, as in the loop bench (s) | | 490.5 (wall 505.8), and 443.3 at ss (wall 540.9) |

Before is the model bench of commit 4183ff6 with two threads, as `benches/loop.sh` ran it ahead of the loop in `signoff sim signoff/habsp.toml loop --corner tt -j 3`. After is `signoff sim signoff/habsp.toml model --corner tt -j 3` on commit 8afb7e8, and the `--loop-only` row is the model bench inside that commit's loop bench at tt and ss. Every figure of the model rows came out the same (for example `rj_rms_ps` 13.88, `bw_min_mhz` 1.461, `lock_time_us` 1.38), and the parameter file held the same values. The machine ran other simulations on its other cores during both runs.

The runs below come from earlier versions of the program.

| Run | tt | ss | ff |
|---|---|---|---|
| h1, `model_cpu_s` (s) | 410.8 | 464.9 | 400.0 |
| h1, wall time, two ngspice at a time (min) | 4.3 | 5.0 | 4.2 |
| w2, `model_cpu_s` (s) | 751.3 | 466.4 | not run |
| w3, `model_cpu_s` (s) | 584.3 | not run | not run |

The machine ran other simulations on all eight cores during every run here. Run w3 is `make model-params MODEL_BENCH_CORNERS=tt` with the program as it stands, on the working tree that followed commit 3d8ee66. It took 584.3 s of ngspice CPU and wrote `model/params/tt.params`. It gave L(1 MHz) from the ring of -92.6 to -93.5 dBc/Hz and from the V-to-I and bias of -83.7 to -86.7 dBc/Hz over M = 6 to 9, and the loop model printed rj_rms_ps = 23.5 (11.1 ps ring, 20.6 ps V-to-I), with the line sensitivity still short of settled as described above. ss and ff were not run with this version.

The time budget of 10 minutes a corner is met on the netlists of h1 and at ss in w2, and missed at tt in w2. In w2 at tt the band table took about 340 s, the block decks about 110 s, the four kick runs about 140 s, and the line and noise runs about 75 s each. The operating points of the reworked oscillator need gmin and source stepping (ngspice warns of a singular matrix at the bias), and the band table takes one operating point for each of its 80 points. Running each band as one transient that steps VCTRL while the ring runs, as the line runs do with their currents, would take 16 operating points in place of 80. This was not tried.

## Bench failures

**The switch driver dropped out of the fast gear.** In the first pump run at tt, the aux pump gave 0.2 uA and both flop outputs read 0 V, although a `.nodeset` put the latch nodes in the fast-gear state. The operating point let both latches fall back. The deck now holds the latch node `net5` of each flop at VDD with a source, and the bench checks every flop output in each operating point.

**The PFD run stopped at its last point.** In the first PFD run at tt, ngspice stopped with a time step too small at 72 ns, where the last REF falling edge met the stop time. The run now stops a quarter period earlier.

**wrdata repeated a time point.** The divider run at tt wrote one time twice at a breakpoint, and the table reader refused it as not rising. Equal times are now accepted, and a falling time still fails.

**The divider run stopped at ss.** At ss and M = 6 ngspice stopped with a time step too small at the RSTB release, which fell exactly on a rising CK edge. RSTB now rises a tenth of a period after that edge.

**Kick phases wandered.** The kicks were placed from the target period, and the secant point runs up to about 1 % away from it. After 80 kicks at tt and M = 6 the phases no longer sat on an even grid, and in run w2 at ss and M = 9 all ten phases fell between 0.18 and 0.19 of the cycle, which made that run's L(1 MHz) of the ring read -100.6 dBc/Hz against about -93 at the other M. The kicks are now placed from the period of a probe run at the secant point, the cycle averages weight each bias point by the part of the cycle it stands for, and the bench stops when the phases leave a quarter of the cycle without a point.

**The ring stopped with a current into VBP.** With the cascoded V-to-I of the working tree after commit 994bb39, separate runs that started from an operating point with 5 uA, and then 0.1 uA, into VBP never started the ring at tt, because the operating point of the new cascode bias with that current is not the balanced one. The currents then stepped into the lines while the ring ran, in one run for every line. Run h1 used separate runs with 5 uA. The line runs start from an operating point with the current again, because a step did not settle (the next failure), and the 60 fC pulse on P now starts the ring from each of them.

**The line steps did not settle.** In that run, with 4 ns of settling, 2 uA into VBN moved the ring by +4.5 MHz and -1.1 MHz at tt and M = 6, and the next segment still read 1.6 MHz low. The segments then settled for 10 ns, which read 0.25 of VBN's settled sensitivity and 0.15 of VBB's at ss and M = 9 (0.74 and 0.82 against 2.98 and 5.39 MHz/uA, model bench at ss on commit 5930fce and on the DC line runs), because both lines reach the ring through poles of tens of nanoseconds (vcasc and the replica). The random jitter estimate at ss read 10.38 ps (run ci18) where the settled sensitivities give 20.94 ps. The currents are now DC in the operating point of separate runs (see Noise estimate). The lines have then settled before the ring starts, and at ss and M = 9 the sensitivities read between 40 and 300 ns after the start agree within 0.1 % on VBN and VBB and 1.3 % on VBP (scratch copy of the line deck with 300 ns runs).

**The kick run read the start-up as crossings.** With the cascoded ring at tt and M = 6 the differential output of the first stage crossed zero three times in the first 0.1 ns, because the operating point is balanced, and the crossing count refused them as closer than a quarter period. Crossings are now read only from three kick spacings before the first kick.

**Kicks drifting through the cycle on the cascoded ring.** With the cascoded oscillator chain, `make model-params` stopped at ss (M = 8) and ff (M = 6) because the kicks left a quarter of the cycle without a point. The ring's frequency creeps by a few percent over its first 160 ns after start, and kicks placed from a period read before 20 ns drifted through the cycle over the 120 periods of the run. The kicks now start at 200 ns, and their period is read from 180 to 200 ns. The band table is still read early, so it sits up to about 4 % below the settled frequency of the cascoded ring.

**The loop's parameter file stopped at the writer.** The first `--loop-only` run at tt (schematic netlists, outside signoff, one ngspice at a time) measured every block and then stopped with "parameter noise_offset_hz missing", because the writer asked for the noise lists that the loop model's reader has always taken as optional. The writer now takes the noise lists as a group or not at all, as the reader does, and a file with them is written exactly as before.
