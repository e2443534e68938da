# Control logic

habsp_ctrl is the REF-clocked control logic of Habsp. It brings up the bias and the ring, finds the band by counting DIVM against REF, closes the loop in the fast gear, returns to the normal gear once frequency and phase are in, and then watches for loss of lock. It is synthesisable SystemVerilog in one file, `rtl/habsp_ctrl.sv`, with no submodules, so the model and the loop bench can build it from that file alone.

Everything runs on the rising edge of ref_clk (50 MHz) except the DIVM counter and the four flops that drive M, which take the falling edge. Every output comes straight from a flop, so no glitch reaches the analog. The only combinational output is reg_rdata, which is a plain read multiplexer.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | REF, clocks everything but the DIVM counter |
| rst_n | in | 1 | asynchronous reset, active low, released through two flops on ref_clk |
| reg_write, reg_addr, reg_wdata | in | 1, 2, 16 | register write, sampled on ref_clk |
| reg_rdata | out | 16 | register at reg_addr |
| divm | in | 1 | DIVM from the divider, one rising edge per M VCO periods |
| lockwin | in | 1 | LOCKWIN from the divider, asynchronous |
| bias_en, vco_en, pump_en, div_rstb, pre, gear | out | 1 each | analog controls, gear = 1 is the fast gear |
| band | out | 4 | band code |
| m | out | 4 | divide ratio M, taken from DIVIDE while DIV_RSTB is low |
| lock, cal_fail | out | 1 each | LOCK and CAL_FAIL, as in STATUS |

## States

After reset the logic waits in RESET until CTRL.enable is set. It then steps through the states below. Clearing CTRL.enable returns it to RESET from any state at the next REF edge.

| Code | State | What it does | Leaves |
|---|---|---|---|
| 0 | RESET | everything off, PRE high | to BIAS when CTRL.enable is set |
| 1 | BIAS | bias on | to START after 64 cycles |
| 2 | START | ring on at band 8, divider running, filter precharged | to SEARCH after 32 cycles, or to ACQUIRE with the band override |
| 3 | SEARCH | binary band search with the filter precharged | to ACQUIRE with the chosen band |
| 4 | ACQUIRE | one-cycle divider reset, then pumps on in the fast gear | to TRACK on a good 32-cycle count with LOCKWIN high for 8 cycles |
| 5 | TRACK | pumps on in the normal gear | to LOCKED after LOCKWIN has been high for 32 cycles |
| 6 | LOCKED | as TRACK, with LOCK high | back to TRACK after LOCKWIN has been low for 4 cycles |
| 7 | FAIL | CAL_FAIL high, pumps off, PRE high | only through RESET |

The outputs in each state are:

| State | BIAS_EN | VCO_EN | DIV_RSTB | PRE | PUMP_EN | GEAR |
|---|---|---|---|---|---|---|
| RESET | 0 | 0 | 0 | 1 | 0 | 0 |
| BIAS | 1 | 0 | 0 | 1 | 0 | 0 |
| START, SEARCH | 1 | 1 | 1 | 1 | 0 | 0 |
| ACQUIRE, first cycle | 1 | 1 | 0 | 1 | 0 | 0 |
| cycle after an accepted DIVIDE write, from START on | 1 | 1 | 0 | as the state | as the state | as the state |
| ACQUIRE, later cycles | 1 | 1 | 1 | 0 | 1 | 1 (0 with CTRL fast gear disable) |
| TRACK, LOCKED | 1 | 1 | 1 | 0 | 1 | 0 |
| FAIL | 1 | 1 | 1 | 1 | 0 | 0 |

PUMP_EN is the complement of PRE in every state, so the pumps never run into a precharged filter. The divider runs from START on, because the search needs DIVM. After START the divider is reset only in the first REF cycle of ACQUIRE and in the cycle after an accepted DIVIDE write. DIV_RSTB and PUMP_EN both rise on the REF edge that ends that cycle, shortly after the edge itself, so the PFD misses that edge and first compares the next REF edge with the first DIV edge. The divider puts that DIV edge 2M VCO periods after its release, which is one REF period on frequency. In FAIL the ring keeps running at the last band, so COUNT and the clock can still be looked at.

A cold start takes 455 REF cycles (9.1 us) from CTRL.enable to LOCK when the loop pulls in within the first ACQUIRE window. That is one cycle for the CTRL register, 64 cycles of BIAS, 32 of START, 289 of SEARCH, 37 of ACQUIRE and 32 of TRACK (run: ctrl_tb, first cold start at M = 6). A search that has to count band 0 takes 72 cycles more.

## Counting DIVM

Every frequency decision is a count of DIVM rising edges over a window of W REF cycles. On frequency the VCO runs at 2M times REF and DIVM at 2 times REF, so the count is 2W at every M.

| Where | Window | On frequency | Rule |
|---|---|---|---|
| SEARCH | 64 cycles, after 8 cycles of settling in each band | 128 | under 128 means the band is slow |
| ACQUIRE | 32 cycles, back to back | 64 | 63 to 65 counts as frequency acquired |
| TRACK, LOCKED | 64 cycles, back to back | 128 | a window misses when it is 2 or more away |

DIVM is counted by a 10-bit Gray counter in its own clock domain. Its value crosses into the REF domain through a two-flop synchroniser, is converted to binary and registered (`divm_total`). A window count is the difference of `divm_total` at the two ends of the window, modulo 1024. The path from the Gray counter to `divm_total` takes three REF cycles, which shifts every window by the same amount and so does not change the count.

Each synchronised sample is either the value before or the value after a DIVM edge that lands near the REF edge, so each end of a window can be short by one. A count is therefore good to plus or minus 1. A TRACK window that reads 127 or 129 is not a miss. One with a true frequency error of 1.6 % (2 counts) is, although it may read 1 away in a single window. This is why a restart needs two misses in a row. The 64-cycle window resolves 0.8 % of frequency.

The ACQUIRE windows start one REF cycle after the divider release. The first window opens on the count sampled at ACQUIRE cycle 2 and closes 32 cycles later. Its count is judged at the REF edge that ends ACQUIRE cycle 36, so the earliest return to the normal gear is 37 cycles after ACQUIRE was entered (36 REF cycles after the release). Note that a window opening on the release itself would read 63 whenever the first DIVM edge comes more than one DIVM period after the release. That is on the edge of the tolerance, and a sampling error of one more would keep the loop in ACQUIRE until its time-out.

## Band search

The search is a four-step binary search over the 16 bands, starting at band 8. In each step the trial band is counted. A slow band (count under 128) keeps the trial bit, and a fast band clears it. The trial bit then moves down one place. Each trial takes 72 cycles (8 to settle, 64 to count).

A binary search always ends on the band just below the target, even when the band just above is nearer. We therefore keep the last slow count and the last fast count. The last slow trial is the final band b, and the last fast trial is its upper neighbour b + 1. After the four trials the logic spends one cycle comparing the two and takes the one whose count is nearer to 128, the lower one on a tie. Two cases need care:

- When every trial was fast, the search ends on band 0, which was never counted. Band 0 then gets a trial of its own (72 cycles) before the comparison.
- When every trial was slow, the search ends on band 15, which has no upper neighbour. Bands 14 and 15 are then compared instead, using the count of the previous slow trial, which was band 14.

The chosen band must then be close enough. The distance between the two counts is one band step. When the chosen count misses 128 by more than half of that step plus one count (2 x miss > step + 2), the target lies outside the bands and the search counts as a failed attempt. With the nearer band chosen this can only happen at either end of the band range, or when the bands are not in order.

For example, take M = 9 and a ring whose bands run 430 + 60b MHz, so the target is 900 MHz. In ctrl_tb the trials read 130 for band 8 (fast), 96 for band 4 (slow), 112 for band 6 (slow) and 121 for band 7 (slow). The search ends on band 7 with band 8 above it. Band 8 misses by 2 and band 7 by 7, so band 8 is chosen. The step is 9 counts, which allows a miss of 5 (run: ctrl_tb, cold start at M = 9 with 430 MHz for band 0).

## Lock and loss of lock

ACQUIRE ends at the end of a 32-cycle window whose count is 63 to 65 while LOCKWIN has been high for the last 8 cycles. TRACK sets LOCK once LOCKWIN has been high for 32 cycles in a row, counted from the entry to TRACK, so the phase has settled in the normal gear. LOCKED clears LOCK and goes back to TRACK when LOCKWIN has been low for 4 cycles in a row. LOCKWIN is counted after its synchroniser, so each of these takes effect two to three cycles after the divider moved LOCKWIN.

TRACK and LOCKED count DIVM over back-to-back 64-cycle windows that carry on across the moves between the two states. LOCKWIN alone cannot see a frequency error of a few percent, and these counts catch it.

## Changing M

M must never change under a running divider. The TSPC counter takes its modulus control from M0 and M3 while it counts, and its reset state depends on M0, so M has to be settled before the release. An accepted DIVIDE write therefore updates the DIVIDE register at the REF edge that takes it and pulls DIV_RSTB low at that same edge for one REF cycle. The M output flops take the new value on the falling REF edge in the middle of that cycle, because they load only while DIV_RSTB is low. M then moves 10 ns after the divider went into reset and 10 ns before the release, clear of both REF edges at which DIV_RSTB moves, so the skew between the M and DIV_RSTB flops cannot put a new M under a running counter. DIV_RSTB rises on the next REF edge, and the first DIV edge follows that release as in ACQUIRE.

In RESET and BIAS DIV_RSTB is low anyway, so M follows DIVIDE half a cycle after the write. A write in START or FAIL resets the divider for one cycle and leaves the state alone. A write in SEARCH, ACQUIRE, TRACK or LOCKED restarts the search, whose first cycle is then the divider reset. The DIVM counter is held in reset with the divider, and the next search window opens seven cycles later, so no count spans the reset.

## Failures and restarts

Each of these is a failed attempt:

- the chosen band misses by more than half a step plus one count,
- 256 cycles in ACQUIRE without reaching TRACK,
- 256 cycles in TRACK without reaching LOCKED (the count restarts on every entry to TRACK),
- two TRACK or LOCKED windows in a row that miss 128 by 2 or more.

The first failed attempt restarts the search. The second in a row goes to FAIL and sets CAL_FAIL. A failed attempt is forgotten only once LOCKED has held for 4,096 REF cycles in a row (81.92 µs), so a loop that loses lock long after it was locked gets a fresh search, while a loop that only passes LOCK on the way does not. FAIL holds until CTRL.enable is cleared.

The long hold is there for a loop with dead pumps near frequency. Its phase slips through the LOCKWIN window at a rate set by the frequency error, and LOCKWIN cannot refuse it while it is inside. For example, at M = 6 and 0.01 % fast the DIV edge moves 2 ps a cycle against a window of ±1.67 ns, so LOCKWIN can stay high for up to 1,667 cycles, which is long enough for ACQUIRE, TRACK and a spell of LOCKED. When the phase leaves the window, TRACK times out and the search restarts. Had reaching LOCKED cleared the attempt, this would repeat for ever with LOCK pulsing. With the 4,096-cycle hold the second attempt ends in CAL_FAIL. The divider release puts the first DIV edge up to about one VCO period late, so the phase can cross the whole window of two VCO periods, and only an error under about 1/(4,165 M) can hold ACQUIRE, TRACK and 4,096 cycles of LOCKED inside it and clear the attempt. That is 0.0027 % at M = 9 and 0.0040 % at M = 6. In ctrl_tb a loop that ran 2.5 % slow after lock restarted the search 160 cycles after the step and went to FAIL after the second attempt (run: ctrl_tb, frequency step after lock).

A valid write to DIVIDE while the logic is in SEARCH, ACQUIRE, TRACK or LOCKED restarts the search at once and clears the attempt count. In the other states the new M takes effect through the divider reset described under Changing M, and FAIL still holds until the next enable.

With CTRL.band override set, START goes straight to ACQUIRE with the override band, and the ring runs at the override band from the entry to START. A restart then goes back to START instead of SEARCH, so the filter is precharged for 32 cycles before the loop closes again.

## Registers

| Register | Addr | Access | Reset | Fields |
|---|---|---|---|---|
| CTRL | 0 | read/write | 0x0000 | [0] enable, [1] fast gear disable, [2] band override, [7:4] override band |
| DIVIDE | 1 | read/write | 0x0009 | [3:0] M |
| STATUS | 2 | read | 0x0800 after reset | [0] LOCK, [1] CAL_FAIL, [2] ERR, [3] GEAR, [6:4] state, [11:8] band in use |
| COUNT | 3 | read | 0x0000 | [9:0] count of the last window, of any length |

A write to DIVIDE is checked as a whole 16-bit value. Anything but 6 to 9 is refused, leaves DIVIDE as it was and sets ERR. A valid write clears ERR. Writes to STATUS and COUNT are ignored, and unused bits read 0. A register changes at the REF edge that samples reg_write. A valid DIVIDE write restarts the search (in the states above) and pulls DIV_RSTB low at that same edge, and the M port follows half a cycle later. A CTRL write acts from the next cycle.

## Clock domain crossings

The Gray counter's output comes straight from flops, so only one bit of the crossing bus changes per DIVM edge. The synchroniser then sees either the old or the new value. This holds only if the bits of the bus reach the first synchroniser flops within one DIVM period of each other. DIVM runs at up to 174 MHz, the ring's fastest at the ff sign-off corner (1,042 MHz in band 15 at 1.1 V) divided by 6. With fast transistors at 125 °C the ring runs faster, which the flow has not timed. The SDC bounds every path from the DIVM clock to `divm_gray_meta` by one DIVM period (5.76 ns) and drops the hold check on those paths. Synthesis merges `divm_gray[9]` into `divm_count[9]`, because the top bits of a binary and a Gray count are equal, so bit 9 of the bus leaves the counter's own flop.

REF and DIVM are not put in asynchronous clock groups. OpenSTA drops every path between two such groups, the set_max_delay paths as well, and then reports no path and an infinite slack. Both crossings are therefore constrained by path.

The Gray counter is reset by rst_n and also whenever DIV_RSTB is low. DIVM is only defined while the ring runs, and an unclocked or floating DIVM must not leave the counter in a state that a later window would read. The divider holds DIVM low while RSTB is low, and the release itself makes no DIVM edge. The first DIVM rise comes 2, 3, 3 and 4 VCO periods (M = 6 to 9) after the first falling CK edge that takes the release, so it comes at least two VCO periods after DIV_RSTB rises and cannot race the release of the counter. The reset of the counter at the start of ACQUIRE or after a DIVIDE write makes the Gray value jump to 0 just after a REF edge, a whole cycle before the synchroniser samples it, and no window spans it. That path, from the DIV_RSTB flop through the counter reset to `divm_gray_meta`, is an ordinary REF-domain path and must be timed as one.

The release itself is bounded in the SDC. The path from the DIV_RSTB flop to the reset pins of the 19 DIVM flops left after that merge, with their recovery time, must fit in two VCO periods at 1,042 MHz (1.92 ns). Clock latencies are left out of that bound, because the REF edge and the flop are common to the release and to the DIVM edge that it races. The divider's side also carries the output path, the wires to the divider and back and the DIVM tree, and we leave those as margin.

LOCKWIN passes through a two-flop synchroniser and is only used as a run of equal samples, so a sample caught on its edge costs at most one cycle.

The M flops run on the falling edge of ref_clk. The paths from `divide` and from the DIV_RSTB flop into them are half-cycle paths (10 ns), and M must settle at the divider within the following 10 ns, before DIV_RSTB rises. Yosys maps them to the kit's rising-edge flop with an inverter on the clock.

## Reset

rst_n resets every flop of the REF domain asynchronously through the reset synchroniser (`reset_sync`). The reset is asserted at once and released on the second REF edge after rst_n rises. Every flop has a reset, including the synchronisers and the search registers, so no output depends on a flop that comes up unknown.

The reset test (`make logic-reset`, `logic/reset_test.sh`) runs `logic/reset_tb.sv` on the RTL and on a gate netlist in Icarus. The netlist comes from `logic/synth.tcl`, which maps habsp_ctrl with yosys onto the kit's standard cells (typical Liberty), and Icarus simulates it with the kit's Verilog cell models. The testbench first checks the outputs 1 ns after rst_n falls, before any clock edge, so an output flop without an asynchronous reset shows up. It then checks every output bit and reg_rdata at all four addresses once a cycle through reset, the idle time after it, and a bring-up to LOCK at M = 8 with every input defined. It repeats this at M = 6 after a reset from lock, with reg_write, reg_addr and reg_wdata at X during reset and reg_wdata and reg_addr at X whenever no write is made. DIVM and LOCKWIN are X while VCO_EN is low throughout this second pass. Last, it asserts reset in the middle of a search. The script prints the sum of unknown bits over both runs as `unknown_outputs`.

## Bench presets

The loop bench starts habsp_ctrl in ACQUIRE or in LOCKED without simulating the bring-up. It holds rst_n high from time 0 and sets the registers below with hierarchical assignments at time 0 (paths below the habsp_ctrl instance). The values stand for the state just after a REF rising edge at time 0. REF must not rise at time 0, and its first rising edge must come one REF period (20 ns) later.

These registers take the same values in both presets:

| Register | Value |
|---|---|
| `reset_sync` | 2'b11 |
| `ctrl_enable` | 1 |
| `ctrl_fast_gear_disable`, `ctrl_band_override` | 0 |
| `ctrl_override_band` | 0 |
| `divide`, `m` | M |
| `divide_error`, `failed_once`, `window_missed` | 0 |
| `divm_count`, `divm_gray` | 0 |
| `divm_gray_meta`, `divm_gray_sync`, `divm_total`, `count_last` | 0 |
| `lockwin_meta`, `lockwin_sync` | 1 |
| `lockwin_high_cycles`, `lockwin_low_cycles` | 0 |
| `bias_en`, `vco_en`, `div_rstb`, `pump_en` | 1 |
| `pre`, `cal_fail` | 0 |
| `band` | the preset band |

These differ:

| Register | ACQUIRE | LOCKED |
|---|---|---|
| `state` | 3'd4 | 3'd6 |
| `state_timer` (12 bits) | 1 | 0 |
| `window_timer` | 0 | w, the cycle within the count window (0 to 60) |
| `count_base` | 0 | (1018 - 2w) mod 1024, so 954 for w = 32 |
| `gear` | 1 | 0 |
| `lock` | 0 | 1 |

The ACQUIRE preset stands for the REF edge that releases DIV_RSTB, so the bench must release its divider at time 0 as well. The logic then opens its first 32-cycle window on its own. In the LOCKED preset the Gray counter starts from 0 at time 0 and counts the divider's DIVM edges from then on. `count_base` stands in for the part of the window before time 0 and for the three-cycle delay of the count path. With w = 32 and `count_base` left at 0, the first window read 58 and counted as a miss (scratch run of preset_check_tb with `count_base` at 0). The search registers (`search_phase`, `search_bit`, `search_result`, `lower_count`, `lower_valid`, `previous_lower_count`, `upper_count`, `upper_valid`) need no value, because they are set on every entry to SEARCH and nothing outside SEARCH reads them.

`logic/preset_check_tb.sv` applies both presets with the behavioural ring and divider of `logic/behavioural_loop.sv` at M = 6 to 9 (`make logic-presets`). Its first case starts from a design that was never reset, so any register missing from the lists above would be X. The ACQUIRE preset starts with 0.5 % of frequency error for 10 cycles. It reached TRACK at cycle 37 and LOCKED at cycle 69 after the preset at every M, and the first TRACK window read 128. The LOCKED preset with w = 0, 30 and 60 held LOCK for 300 cycles at every M, every window read 127 to 129, and every first window read 128. No output or reg_rdata bit was X (run: preset_check_tb).

## Place and route

`logic/flow/flow.sh` takes `rtl/habsp_ctrl.sv` through the stock OpenROAD flow for ihp-sg13g2 under $FLOW_HOME, up to the routed database and its OpenRCX parasitics, and then times the result with OpenSTA one corner at a time. It runs as `make flow` and as the bench `flow` of signoff/habsp.toml. The GDS and the flow's own LVS are not made. The settings are in `logic/flow/config.mk`:

- The flow repairs the slow and fast corners together (CORNERS = slow fast), with a hold margin of 50 ps.
- Timing is repaired after the clock tree in POST_CTS_TCL, which marks the tree as built and reads the SDC again. SDC_FILE is unset by then, so the path comes in HABSP_SDC.
- The clock tree uses clusters of at most 8 sinks, because Liberty's fanout limit of 8 binds the tree too.
- Routing tracks are put on the cells' grid (0.48 µm in x and 0.42 µm in y on Metal1 to Metal5), and the fill leaves out the decap cells.
- Yosys takes the DIVM period for ABC from ABC_CLOCK_PERIOD_IN_PS, because the platform's pattern does not find it in our SDC.

The SDC (`logic/flow/habsp_ctrl.sdc`) holds these constraints:

| Clock or path | Constraint |
|---|---|
| REF (ref_clk) | 20 ns |
| DIVM (divm) | 5.76 ns, the ring's 1,042 MHz over M = 6 |
| both clocks | 0.1 ns uncertainty, 0.15 ns transition |
| reg_write, reg_addr, reg_wdata | arrive 0.5 to 8 ns after REF |
| reg_rdata | 8 ns before the next REF edge |
| analog controls, M, LOCK, CAL_FAIL | 2 ns left for the wires |
| rst_n, lockwin | false path, both are synchronised |
| DIVM to `divm_gray_meta` | at most 5.76 ns, no hold check |
| DIV_RSTB flop to the DIVM reset pins | at most 1.92 ns with recovery, clock latencies left out, no hold check |

The timing script reads the final database with the slow Liberty (1.08 V, 125 °C) and then with the fast one (1.32 V, −40 °C), with a 5 % derate that slows late paths and speeds up early ones. Clear arcs are enabled, so the reset of the count that reaches `divm_gray_meta` is timed as a REF path. Setup at the slow corner and hold at the fast one go to the rows logic_setup_slack and logic_hold_slack. The script still fails if setup at the fast corner or hold at the slow one is negative. It also fails when no path reaches one of the 10 Gray endpoints from the DIVM clock or one of the 19 reset pins from the DIV_RSTB flop, and when the router's last violation count differs from its DRC report. With REF and DIVM put in asynchronous clock groups (a scratch copy of the SDC, timed on the routed database of the same flow), no path reached any of those 29 endpoints, so the script failed as intended. Note that the Gray bits must be looked up from the DIVM clock alone. With the groups in place, the clear-arc paths from REF still reach all 10 Gray endpoints.

The results of `signoff sim signoff/habsp.toml flow` at commit 3971e45 are:

| Figure | Value |
|---|---|
| setup slack, slow corner (`setup_slack_ns`) | 0.599 ns |
| hold slack, fast corner (`hold_slack_ns`) | 0.060 ns |
| setup slack, fast corner | 1.373 ns |
| hold slack, slow corner | 0.112 ns |
| Gray bits into `divm_gray_meta`, slow corner | 5.345 ns of slack |
| DIV_RSTB release at the DIVM reset pins, slow corner | 0.599 ns of slack |
| routing and antenna violations | 0 |
| cells, fill left out | 1,510 |
| cell area | 22,970 µm² |
| die | 282.9 µm square, 38 % of the core used |
| CPU and wall time | 470 s and 306 s on two cores |

The worst setup path is the release. It leaves the DIV_RSTB flop 0.37 ns after its clock pin, passes the AND with rst_n and one buffer, and reaches the reset pins at 1.01 ns. With 0.31 ns of recovery that leaves 0.60 ns of the 1.92 ns. Counted from the REF edge at the port, the release reaches the pins at 1.61 ns, after 0.60 ns of clock tree. The release therefore needs no retiming in the DIVM domain, and the RTL was not changed for the flow. The worst hold path is `divm_gray_sync[0]` to `divm_total[0]` through one XOR, where the 0.1 ns of clock uncertainty takes most of the margin.

Most of the CPU time is detailed routing (375 of the 470 CPU s above). The router clears all but one violation in four iterations. The last one, a Metal3 spacing violation between the divm pin and a VDD via stack of the core ring at the west edge, takes four more passes over stubborn tiles and about 140 CPU s. Two earlier runs of the flow, at commits dfd3b59 and 0f55efd, gave the same slacks, cells and area and took 435 and 516 CPU s, as the load from other jobs on the machine changed.

The flow runs on eight threads (`NUM_CORES=8`). signoff starts the flow bench after every other bench of habsp, because its rows come last in the locked limits file, so in CI it runs nearly alone and two threads left six cores idle for about four minutes at the end of the run (run ci17). With eight threads, `bash logic/flow/flow.sh` on commit ebca1ae gave every figure of the table above to the last digit, with 541.6 CPU s and 177.6 s of wall time beside two other helpers' simulations, against 398.7 CPU s and 236 s on two threads in ci17. Detailed routing took 110 s of wall time at 319 % of a core, against 174 s at 180 %.

## Verification

| Make target | What it runs | Result |
|---|---|---|
| `rtl-lint` | `verilator --lint-only -Wall` on `rtl/habsp_ctrl.sv` | no warnings, no waivers (Verilator 5.046) |
| `logic-reset` | reset test on RTL and gates | unknown_outputs = 0 (0 on RTL, 0 on gates, 1296 checks each) |
| `logic-presets` | both bench presets at M = 6 to 9 | 0 errors |
| `logic-sequences` | `logic/ctrl_tb.sv` on the behavioural loop | 0 errors |
| `flow` | `logic/flow/flow.sh`, the stock OpenROAD flow and timing at slow and fast corners | met, see Place and route |
| `lock-time-test`, part of `unit-tests` | `tests/unit/test_lock_time.cpp`, the Verilated logic in the loop model | 9 passed, 0 failed |

The lock-time test runs on `tests/cases/model/lock_time.params`, the plan's table with every band 22 MHz faster, so that band 7 runs at exactly 900 MHz at VMID and the first ACQUIRE window reads 64. Its expected times are counted by hand from the state table. LOCK comes 69 cycles (1.380 µs) after the entry to ACQUIRE at M = 6 and 9, which is 37 cycles of ACQUIRE and 32 of TRACK, and 455 cycles (9.100 µs) after CTRL.enable in a cold start at M = 9. The tolerance is 1 ns, and a lost ACQUIRE window would add 640 ns. A scratch copy of the logic that judged its first ACQUIRE window 32 cycles late failed all three lock times (2.66 µs and 10.38 µs).

`logic/ctrl_tb.sv` checks the sequences on the RTL. It runs cold starts at every M with the target at ten places across one band step, and checks that the chosen band is the nearer one within two counts and misses by at most half a step plus one count. It also checks the BIAS, START, ACQUIRE and TRACK durations, the one-cycle divider reset, band 0 and band 15, a target out of reach that ends in FAIL, refused and valid DIVIDE writes, the band override, the fast gear disable, loss of LOCKWIN with the TRACK time-out, and frequency errors after lock that LOCKWIN does and does not see. Two cases sit on either side of the 4,096-cycle hold. After a failed attempt and a relock, LOCKED holds for exactly 4,095 cycles, and then LOCKWIN is forced low until TRACK times out, which must end in FAIL with CAL_FAIL set. With 4,096 cycles of LOCKED the same time-out must start a new search instead, and the loop must lock again. On every cycle it checks that PUMP_EN is never high with PRE, that GEAR is only high in ACQUIRE, and that no output is X.

`logic/synth.tcl` gives 963 cells, 177 of them flops, and 16,572 um² of cell area with the typical library (run: `make logic-reset`, `build/logic/synth_stat.txt`). The 4,096-cycle hold widened `state_timer` from 9 to 12 bits, and the M output added four flops.

`ctrl_tb` also checks that M changes only while DIV_RSTB is low (34 changes in its run, all inside a divider reset). The self-checking bench around the loop model has a document of its own. The loop bench, which runs the logic through d_cosim, was not rerun after the 4,096-cycle hold and the DIVIDE reset were added.
