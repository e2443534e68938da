# Loop model notes

Failures met while building the loop model, each with the run that showed it. All runs use `tests/cases/model/nominal.params`.

## Held at a REF edge that a divider edge reached first

`habsp_model --figures` never finished its gear step part. The held, perfectly locked loop of the phase-per-volt run puts DIV edges exactly on REF edges. A divider event landed on the stop time of `run_until`, the loop ended there without handling the REF edge, and `run_cycles` called it again at the same time for ever. Every time event due at the present time is now handled at the top of the loop, before the stop test, and an event reached through a divider event takes the exact time of the event it meets.

## Locked start half a VCO period late

`--step phase` read +557 ps at the first compared cycle of a loop preset at its lock point, and the phase was still −53 ps just before the step. The VCO was enabled by the held outputs in the constructor and ran 4.5 periods before REF edge 0 released the divider. The model now starts with every output off and the divider in reset, and the logic's registered outputs first act at REF edge 0, as in the transistor loop. The same run then holds the phase within 1e-6 ps until the step.

## Phase per volt compared runs of unequal length

The first M = 9 phase-per-volt run stopped with "runs differ in their cycles". A run ends at a REF edge, and a DIV edge that lags it by a few picoseconds belongs to the run that had the VCTRL step but not to the other. The two runs are now compared cycle by cycle, by REF edge index.

## Tone of a ripple with a second harmonic

A unit test read 3.04 mV for a 3 mV tone at 100 MHz beside 1 mV at 50 MHz. The samples ended just short of 200 ns, so the 100 MHz window held 19 periods and the 50 MHz tone 9.5 of them, which leaks. The measurement needs whole periods of every component in its window, as a ripple of a 50 MHz loop has. The test waveform now runs just past 200 ns.

## Lock time with the stand-in and with the logic

With the C++ stand-in for habsp_ctrl the worst lock time was 1.94 us (M = 9, +2 %) and the cold start 9.62 us. With the Verilated habsp_ctrl the same runs give 1.38 us and 9.1 us. The stand-in starts its ACQUIRE count windows at the divider release and the logic three REF cycles later, so the windows fall differently and the return to the normal gear comes at another cycle. We did not tune the stand-in to match, since it serves only the unit tests and builds without the RTL. The figures in the model document come from the Verilated logic.

## Stuck against a rail

With a logic that left the pumps driving VCTRL into a rail, the logic bench stopped with "loop model stuck". The time left to the rail fell to about 3e-22 s, below what the event time resolves at a few microseconds, so time stopped advancing. A pump now counts as at the rail when its node lies within a nanovolt of it. Run: the logic bench on a scratch copy whose logic left out the divider reset pulse of ACQUIRE, which now ends with 3 counted failures instead of the stop.

## A measure split by an ngspice note

After the bias was reworked, the model bench at ss stopped with "pump run: no measure main_dn_m9". The operating point of that step now needed gmin stepping, and ngspice wrote its note on standard error in the middle of the line `measure main_dn_m9 = -4.0545E-05`, which it had buffered on standard output; both went to one log. Every ngspice run of the bench programs now writes standard error to a file of its own (`NAME.log.err`), and the run's summary scans both files for errors. Run: `signoff sim signoff/habsp.toml model --corner ss`, before and after the change.

## Model and transistor loop apart in both gears

The loop bench's settling run and the model parted in both gears. At tt the transistor phase fell from 536 to 37 ps in the fast gear without overshoot, where the model's overshot to −102 ps, and a least-squares fit of the model's gain to the normal-gear step gave 1.05 at tt, 1.25 at ss and 1.0 at ff. The model also settled at 3.5 ps against the loop's 49 ps at tt. Each block measurement was checked by a short scratch run at tt and ss against the settling run at M = 9. Three of them were wrong, and a fourth was the loop bench's own.

| Measurement | Model bench | Transistor | Cause |
|---|---|---|---|
| Kvco at the lock point | 171.3 MHz/V at tt, 111.3 at ss | 178.6 and 116.4 (VCTRL steps of ±5 to ±20 mV in the chain) | linear interpolation between 0.30, 0.55 and 0.80 V across a curved band, 4.3 % low at both corners, with the 900 MHz point 5.5 to 6 mV low |
| charge per second of skew, ±100 ps | 38.5 uA at tt, 47.4 at ss (DC currents) | 44.1 and 67.2 uA | the PFD's width difference moves 1.11 to 1.16 ps per ps of skew, and a short pulse carries more than the pump's DC current; beyond ±300 ps the DC currents hold |
| Cp in the sampling phase | 0.526 pF joined, 0.266 pF fast, tt | 0.565 and 0.277 pF | the filter deck charged Cp and Ci at once, which hid their coupling |
| V-to-I load on VCTRL in the settling run | | 20 fF more than the V-to-I itself | the copy of its input device had drain and source grounded |

The PFD and pump offset was missing as well (W1 and W2 of the design review), so the model settled where the UP and DN currents alone put it. The fast gear's start at tt had two more offsets against each other: the model started about 1 MHz fast from the band table's 900 MHz point, and the transistor started slow, because VCTRL steps by −5.4 mV at every SHARE falling edge in the fast gear, which the model does not carry.

The fixes are in the model bench and the settling run. The band table has points at 0.45 and 0.65 V as well. The model carries a table of the PFD and pump's net charge per cycle at skews of −300 to +300 ps, with the offset at zero skew, measured by the loop bench's offset deck with DIV from a second buffer. The filter deck charges each Cp half while the Ci halves hold theirs. The settling run loads VCTRL with a copy of the whole V-to-I input branch. With the parameter files that `make model-params` wrote on commit eb6c155, and the settling runs of `signoff sim signoff/habsp.toml loop --corner C -j 2` on the same commit, `habsp_model --fit-gain` gave gain ratios of 0.987, 1.007 and 0.988 at tt, ss and ff in the normal gear, with 0.7, 3.5 and 1.6 ps rms left at the fit, and 1.005, 1.026 and 0.995 in the fast gear. Those loop runs lost their own comparison, because the inner model bench stopped on a misread line of the new skew deck, so the fits were made by hand from their records, as the loop bench now makes them.

Two differences remain and are not judged. The model settles 13 to 22 ps earlier than the loop (26.7 against 46.9 ps at tt, 4.1 against 26.3 at ss), which the zero-skew charge does not account for, and the normal-gear fit takes each run from its own settled state for that reason. The fast gear still misses the SHARE-edge step, which leaves 10 to 12 ps rms in its fit at tt and ff.

## Aux pump without the charge correction

The charge table's correction (the table's charge less what the pump currents carried) went onto Cp_a's group alone. In the fast gear the aux pump takes the same PFD pulses, so with matched pumps the b half missed the correction that the a half got, and the halves parted by up to 0.8 mV at the join. Through the equaliser that also moved Ci_a, so the acquisitions themselves changed: at tt the acquisition from half a band step plus one count above the target held the fast gear until cycle 70 instead of 38. The aux pump's half now gets the same correction, scaled by the aux pump's current against the main pump's and by its own mismatch knobs. The unit test `test_aux_offset` runs matched pumps with a measured table at M = 9 from both sides and needs the halves within 0.01 mV. It failed on the model before the change.

| Figure, committed parameter file of the corner | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `gear_step_ps` (`--figures`) | 10.93 | 4.125 | 9.455 | 5.01 | 5.204 | 3.584 |
| model halves at the join, largest of the four acquisitions (`--pulses --m 9`, mV) | 0.666 | 0.002 | 0.822 | 0.002 | 0.308 | 0.002 |
| join cycle of the start half a band step and one count above (`--pulses --m 9`) | 70 | 38 | 70 | 70 | 38 | 38 |

Bandwidth, peaking, lock time and cold start did not move at any corner. Run: `habsp_model` built before and after the change, on `model/params/tt.params`, `ss.params` and `ff.params`.

The loop bench at tt after the change (`signoff sim` of the loop bench at tt, one ngspice process, commit 0cefd26) read model_error_pct 11.3 %, where ci12 read 9.2 %. The model before the change, run on the same settling record and parameter file, gives 9.2 % again, so the change alone moves the figure. The largest gap is in the fast gear in both. The model's fast-gear phase now settles 83 ps above its phase before the step, against 72 ps before the change and 26 ps in the transistor loop. In the fast gear the b half reaches VCTRL only through the equaliser between the Ci halves, so that is where the change acts. gear_step_ps of the loop bench stayed at 1.3 ps, and its gear_join_mv reads 0.063 mV, where the model now puts the halves within 0.0001 mV. The join bench takes its acquisitions from the model, and its first two samples at tt read halves_mv 0.1885 and 0.2175 mV against 0.1871 and 0.2160 mV with the model before the change (`signoff sim` of the join bench at tt with two samples, once with each model).
