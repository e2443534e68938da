# Control logic

## Design failures

**ACQUIRE window opened on the divider release.** With the first 32-cycle ACQUIRE window opening on the DIVM count sampled at the release of DIV_RSTB, every ACQUIRE count read 63 instead of 64 in ctrl_tb, at every M. The window then spans the restart of the divider, and the behavioural divider puts its first DIVM rise 1.3 DIVM periods after the release, so one DIVM period of the window carries no edge. The count was still inside 63 to 65, but one more count lost to sampling would have held the loop in ACQUIRE until its time-out. The window now opens on the count sampled one REF cycle after the release, and the counts read 64 (ctrl_tb) and the first TRACK window 128 (preset_check_tb). The return to the normal gear moved one cycle later, to cycle 37 of ACQUIRE. Run: ctrl_tb, cold starts at M = 6 to 9.

## Test weaknesses

**Reset test blind to an output flop without reset.** With the lock flop of the gate netlist tied out of reset, the reset test still counted 0 unknown outputs, because REF kept running during reset and the flop loaded a defined 0 on the first edge. The testbench now also checks every output 1 ns after rst_n falls, before any clock edge, and the same altered netlist then gave 2 unknown bits (lock and STATUS.LOCK). Run: scratch copy of the gate netlist with that flop's RESET_B tied high.

## Dead pump at M = 9 and tt locked

After the bias rework (pump current 1.2 times, band table read from 30 ns) the logic bench's `dead_pump_m9` at tt failed: "new search 293 cycles after ACQUIRE, no CAL_FAIL, LOCK was set, band 15/15 (+0.1 % at VMID)". The case scales the oscillator so that the nearest band at VMID, band 14, sits 2.5 % low. At the top of the tt table bands 14 and 15 lie only about 2.7 % apart, so after the scaling band 15 sits 0.1 % off, the search takes it, and a loop with dead pumps is on frequency: LOCKWIN stays high long enough for LOCK, then the phase drifts out and the logic restarts the search. That reaction is what the design review's R2 asks for, but the case also asks that LOCK never rise. One attempt: the case took the band that the scaled search still chooses, which is band 15 at -2.5 %; the search then rejected that band as more than half a step plus one count off and went to CAL_FAIL without ACQUIRE, which the case counts as a miss, and the same happened at ss. That change was taken back, and the case stays as it was, listed as a miss in the open items. Run: `signoff sim signoff/habsp.toml logic` with the parameter files of `make model-params` after the rework.
