# Control logic

## Design failures

**ACQUIRE window opened on the divider release.** With the first 32-cycle ACQUIRE window opening on the DIVM count sampled at the release of DIV_RSTB, every ACQUIRE count read 63 instead of 64 in ctrl_tb, at every M. The window then spans the restart of the divider, and the behavioural divider puts its first DIVM rise 1.3 DIVM periods after the release, so one DIVM period of the window carries no edge. The count was still inside 63 to 65, but one more count lost to sampling would have held the loop in ACQUIRE until its time-out. The window now opens on the count sampled one REF cycle after the release, and the counts read 64 (ctrl_tb) and the first TRACK window 128 (preset_check_tb). The return to the normal gear moved one cycle later, to cycle 37 of ACQUIRE. Run: ctrl_tb, cold starts at M = 6 to 9.

**A LOCK pulse forgot the failed attempt.** Reaching LOCKED cleared the flag of a failed attempt, so a loop with dead pumps near frequency locked, drifted out of LOCKWIN, timed out in TRACK and searched again for ever, with LOCK pulsing. On a scratch copy with that rule put back, 15 of the 36 near-target dead-pump cases missed with no CAL_FAIL in 6,000 cycles after three to nine attempts. They were every 0.01 % and 0.1 % fast case at every corner, and the 0.01 % slow cases at tt (M = 6 and 9) and ss (M = 9). A phase window cannot refuse LOCK for long at such errors. The flag is now cleared only after 4,096 REF cycles in a row in LOCKED, which needed `state_timer` widened to 12 bits, and every one of those cases ends in CAL_FAIL after two attempts. Run: `bash logic/bench.sh`, and `habsp_logic_bench` on the scratch copy.

**M changed under a running divider.** An accepted DIVIDE write restarted the search with DIV_RSTB high, so all four M bits changed under the running TSPC counter (9 to 6 flips every bit), and in START and FAIL the new M went straight to the running divider. The loop model's divider takes M afresh at each edge and could not show the fault. An accepted write now holds DIV_RSTB low for the next REF cycle, and the M output flops load DIVIDE on the falling REF edge while DIV_RSTB is low, so M moves 10 ns inside the reset. On a scratch copy without the pulse, 27 cases missed (`divide_writes`, `divide_in_start` to `divide_in_fail`, `divider_reset` and `ratio_change_in_reset` at each corner). The divider itself divides correctly after such a change (ratio_change_errors = 0 in its bench at tt, ss and ff).

## Test weaknesses

**M flops left unreset in the Verilated logic.** The first bench run with the falling-edge M flops stopped at once with "M must be 6 to 9, not 0". Verilator applies an asynchronous reset only on an edge, and the model holds rst_n low from time 0, so the rising-edge flops took their reset at the first REF edge while the M flops still held Verilator's initial 0 until the first falling edge. Silicon and Icarus do not show this. The Verilated wrapper now runs one REF cycle in reset when it is built.

**Reset test blind to an output flop without reset.** With the lock flop of the gate netlist tied out of reset, the reset test still counted 0 unknown outputs, because REF kept running during reset and the flop loaded a defined 0 on the first edge. The testbench now also checks every output 1 ns after rst_n falls, before any clock edge, and the same altered netlist then gave 2 unknown bits (lock and STATUS.LOCK). Run: scratch copy of the gate netlist with that flop's RESET_B tied high.

**The 4,096-cycle hold was untested.** The longest LOCKED stay in any near-target case of the logic bench is 1,420 cycles, so with the line that forgets a failed attempt deleted, or with the hold cut to 1,536 cycles, the logic bench and ctrl_tb still passed. ctrl_tb now has a case on each side of the edge: a failed attempt, a relock, exactly 4,095 cycles of LOCKED and a forced TRACK time-out must end in CAL_FAIL, and the same with 4,096 cycles must start a new search. We ran both changes on scratch copies of `rtl/habsp_ctrl.sv` against ctrl_tb:

| Copy of the logic | ctrl_tb |
|---|---|
| as committed | 0 errors, CAL_FAIL after 4,095 cycles, new search after 4,096 |
| forgetting line deleted | 3 errors: CAL_FAIL after 4,096 cycles, and no relock after it |
| hold of 1,536 cycles | 1 error: new search after 4,095 cycles |

Run: `make logic-sequences`, and iverilog with the same testbench on each copy.

**A near-target case counted attempts at ACQUIRE only.** With the parameter files of the even bands and the pumps' own complements (commit af12714), `dead_pump_slow_2pct_m9` at tt failed: "CAL_FAIL 931 cycles after enable, band 15 at -2.000 %". Band 15 is the top band at tt, and the error that the first attempt applies stays on the oscillator, so the second search found band 15 more than half a step plus one count off and went to CAL_FAIL from its band check, before a second ACQUIRE. The logic counts that as the second failed attempt, as the plan's rule says, but the case asked for exactly two ACQUIREs. The case now asks for CAL_FAIL after exactly two searches, because a forgotten failure shows as a third search, and prints the number of searches. Every one of the 36 near-target cases passes with two searches. Run: `signoff sim signoff/habsp.toml logic` on af12714.

## Dead pump at M = 9 and tt locked

After the bias rework (pump current 1.2 times, band table read from 30 ns) the logic bench's `dead_pump_m9` at tt failed: "new search 293 cycles after ACQUIRE, no CAL_FAIL, LOCK was set, band 15/15 (+0.1 % at VMID)". The case scales the oscillator so that the nearest band at VMID, band 14, sits 2.5 % low. At the top of the tt table bands 14 and 15 lie only about 2.7 % apart, so after the scaling band 15 sits 0.1 % off, the search takes it, and a loop with dead pumps is on frequency: LOCKWIN stays high long enough for LOCK, then the phase drifts out and the logic restarts the search. That reaction is what the design review's R2 asks for, but the case also asks that LOCK never rise. One attempt: the case took the band that the scaled search still chooses, which is band 15 at -2.5 %; the search then rejected that band as more than half a step plus one count off and went to CAL_FAIL without ACQUIRE, which the case counts as a miss, and the same happened at ss. That change was taken back, and the case stays as it was, listed as a miss in the open items. Run: `signoff sim signoff/habsp.toml logic` with the parameter files of `make model-params` after the rework.

Attempt 2 (logic, scratch copy, not adopted): LOCK set after LOCKWIN high for 63 cycles in TRACK instead of 32 (the most that the 6-bit run counter holds). With the committed parameter files the logic bench passed all 97 cases, `dead_pump_m9` at tt with "new search 293 cycles after ACQUIRE, then CAL_FAIL", LOCK never set. The cost, from `habsp_model --figures` on the same files: lock time 2.00 / 2.64 / 2.00 us at tt / ss / ff against 1.38 / 2.02 / 1.38 us (the row's limit is 3 us), and cold start 9.72 us against 9.10 us. It passes only because a 0.1 % slip (20 ps a REF cycle at M = 9) leaves the two-period LOCKWIN in under 63 cycles from where this run's phase entered it; a band 0.05 % off would still set LOCK. Not adopted: it spends 0.62 us of the lock-time margin at ss, and it departs from the plan's 32-cycle LOCK, on a case whose "LOCK never set" the design review's R2 does not ask for (R2 asks for a new search or CAL_FAIL in bounded time, which every dead-pump case shows).

Attempt 3 (divider's LOCKWIN, model only, not adopted): LOCKWIN half a VCO period either side of the DIV edge instead of one (`lockwin_periods = 0.5` in copies of the three parameter files). The logic bench passed all 97 cases. Lock time from `habsp_model --figures`: 2.02 / 2.66 / 2.02 us at tt / ss / ff, because acquisition now takes longer to enter the narrower window, and cold start 9.74 / 9.74 / 9.10 us. In the transistor divider it would need UP and DN sampled on the VCO's falling edges, and at ss the DN pulse in lock (the reset delay, up to 400 ps, plus the static phase of 64 ps) would come within about 90 ps of the window's edge at 900 MHz. Not built, for the same lock-time cost as attempt 2 and that small margin.

With three attempts recorded, the case stayed a listed miss in the open items with its best figure (LOCK set, new search 293 cycles after ACQUIRE).

The miss came from the case and not from the logic. The case now searches the table unscaled and applies its −2.5 % with `Loop::scale_vco` as each ACQUIRE starts, so every attempt runs at −2.5 % (measured from the DIV period), and `dead_pump_m9` passes at tt, ss and ff (new search 256 cycles after ACQUIRE, then CAL_FAIL, LOCK never set). A loop with dead pumps that does run near frequency is covered by the near-target cases and the 4,096-cycle hold above. Neither attempt 2 nor attempt 3 is needed, and the 32-cycle LOCK and the one-period LOCKWIN stay. Run: `bash logic/bench.sh` on the committed parameter files.
