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
