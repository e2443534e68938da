# Divider

The divider turns the VCO clock CK into DIV, the feedback clock of the PFD, with N = 2M for M = 6 to 9. It also makes SHARE for the split filter, DIVM for the REF-domain counter and LOCKWIN for the lock detector. Everything is true single-phase clock (TSPC) logic in one subcircuit, spice/divider.spice, with 148 transistors.

## How it divides

A 2/3 prescaler (flops A and B) runs on CK. It divides by 3 when its modulus control MC is high and by 2 otherwise. A divide-by-3 counter (flops C and D) steps once per prescaler cycle, as A falls, through the count states u, v and w. MC picks M0 in state w and M3 in the other two, so one pass of the counter takes

    M = 2 + M3 + 2 + M3 + 2 + M0 = 6 + M0 + 2*M3

CK periods. M1 and M2 are not used, because for M = 6 to 9 they follow from M3. Since the counter moves as A falls, MC has at least two periods to settle before B samples it.

| M | M3 M0 | Cycle lengths u, v, w (CK periods) |
|---|---|---|
| 6 | 0 0 | 2, 2, 2 |
| 7 | 0 1 | 2, 2, 3 |
| 8 | 1 0 | 3, 3, 2 |
| 9 | 1 1 | 3, 3, 3 |

The toggle flop runs on A gated by count state w (gck = nor(ab, db)), so it flips at the start of every cycle w, once per M periods. The gate cannot glitch because db only changes while A is low. The toggle output is then retimed by a four-stage CK shift register, which gives copies of it delayed by one to four periods. DIV is stage 3, so both DIV edges sit on CK edges and DIV is high for exactly M periods and low for M. Note that every flop runs on the inverted clock, so the divider acts on the falling CK edge.

## SHARE and LOCKWIN timing

SHARE is nor(stage 1, DIV). It rises when DIV falls and falls when stage 1 rises, two periods before DIV rises, so it is high for M - 2 periods and low for M + 2. Both edges come straight from flops on the same clock, so the guard does not depend on M or on the prescaler. DIV goes out through two inverters and SHARE through one gate, which keeps the guard a little over two periods rather than under.

LOCKWIN looks at the PFD outputs around each DIV rising edge. UP is sampled as stage 2 rises, one period before DIV rises, and DN as stage 4 rises, one period after. The late sample is a three-transistor latch that holds while stage 4 is high, because DN cannot rise again in that time. The result is registered as DIV falls, half a reference period away from the REF edges. LOCKWIN is high when both samples were low.

| Signal | Rises (periods after the toggle edge) | Falls |
|---|---|---|
| stage 1 | 1 | M + 1 |
| UP sample clock (stage 2) | 2 | M + 2 |
| DIV (stage 3) | 3 | M + 3 |
| DN sample clock (stage 4) | 4 | M + 4 |
| SHARE | M + 3 | 2M + 1 |
| LOCKWIN update | | M + 3 |

This is for the toggle edge that makes DIV rise. The other toggle edge, M periods later, makes DIV fall.

## Reset

RSTB low sets A through its flop input and holds the counter in state w and the toggle high. That is the state right after a toggle edge, and it is the same for every M. With CK running, DIV then stays high, SHARE low and DIVM low. A is the synchroniser for the asynchronous release: the other flops are clocked from A and cannot move until A has fallen. DIV falls M + 2 periods after the first falling CK edge that sees RSTB high, and rises 2M + 2 periods after it. The two extra periods are the retiming register, and the logic must allow for them. For example, at 900 MHz and M = 9, a release on a REF edge puts the first DIV rising edge 20 periods later, which is about 2.2 ns after the next REF edge.

With CK stopped the dynamic nodes are not held, so DIV and SHARE are only defined while the VCO runs.

## Ports

| Port | Direction | Notes |
|---|---|---|
| CK | in | VCO clock from the output buffer. One inverter loads it. |
| M0 to M3 | in | Divide ratio, static. Only M0 and M3 are used. |
| RSTB | in | Active low, asynchronous release. |
| UP, DN | in | PFD outputs, active high. |
| DIV | out | Feedback clock, N = 2M, 50 % duty. |
| DIVM | out | One rising edge per M periods, for counting. |
| SHARE | out | High from DIV falling to two periods before DIV rising. |
| LOCKWIN | out | REF within one period of DIV rising, updated as DIV falls. |
| VDD, VSS | supply | |

## Results

TODO

## Testbench

benches/divider.sp releases RSTB and checks division for M = 6 to 9 at a high clock and at 300 MHz. The high clock is the design target of the corner, which the deck reads from the supply: 2.6 GHz at 1.26 V (ff), 1.6 GHz at 1.14 V (ss) and 2.2 GHz otherwise. A run at 900 MHz and M = 9 then feeds PFD-like UP and DN pulses with REF half a period and one and a half periods early and late.

| Figure | Meaning | Expected |
|---|---|---|
| divide_errors | DIV periods that miss 2M, DIVM windows that miss 5M, and releases whose first DIV fall misses M + 2 | 0 |
| share_guard_min, share_guard_max | SHARE fall to DIV rise over all runs, in CK periods | 2 to 2.2 |
| share_guard_periods | the same at 900 MHz | 2 to 2.2 |
| release_fall_periods | first falling CK edge after the release to the first DIV fall, 900 MHz, M = 9 | 11 to 11.5 |
| lockwin_in | LOCKWIN after REF 0.5 periods early, 0.5 late and on time | 1 |
| lockwin_out | LOCKWIN after REF 1.5 periods early or late | 0 |
| power_uw | divider supply power at 900 MHz, M = 9 | |
| ck_input_ff | CK input capacitance, from the charge per rising edge | under 20 |

## Design failures

TODO
