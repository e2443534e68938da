# Reference spur

The reference spur comes from the ripple that the pumps and the split filter leave on VCTRL in lock. A ripple of peak Vk at k times 50 MHz frequency-modulates the ring with a peak deviation of Kvco Vk, and for a small index each sideband sits 20 log10(Kvco Vk / (2 k fref)) below the carrier. The specification's limit of -35 dBc therefore allows a fundamental of about 10 mV at 180 MHz/V, and the budget in Habsp architecture (Budgets) is 3 mV (-45 dBc). benches/spur.sp measures V1 and V2 with the transistor PFD, pump_filter, v2i, ring, bias and outbuf, and Kvco on the same ring at the same control voltage.

## Where the ripple comes from

In lock the charge into Cp + Ci over a reference cycle is zero, but not all of it arrives at the same time, and Cp alone holds what arrives in the sampling phase. A scratch copy of the bench's ripple run at tt, with REF 17.6 ps after DIV (the lock shift of the signoff run below), shows one cycle as follows.

| Event | VCTRL |
|---|---|
| sharing phase, Cp joined to Ci | 480.49 mV |
| SHARE falls, the sharing switches open | steps to 481.99 mV |
| pump pulse, UP and DN both on for about 0.3 ns | dips to 476.2 mV for about 0.3 ns, then 482.10 mV |
| SHARE rises, Cp shares with Ci | back to 480.49 mV |

So the ripple is mostly a pedestal of about 1.5 mV that the opening switches leave on Cp for the 11.5 ns of the sampling phase, and the pump adds only 0.1 mV to it in lock. The dip during the pulse is large but short, so it adds little to V1 and most of the peak-to-peak figure. The ring's own 900 MHz reaches VCTRL through the V-to-I input at under 0.01 mV.

## The bench

The deck runs in three steps at each corner, with M = 9 and the normal gear.

1. Lock point. The pumps are off and all four filter nodes start at a preset voltage through `.ic`, so the ring runs at that VCTRL. The first run checks that every filter node starts at its preset. A binary search over the band code finds the highest band at or under 900 MHz at 0.55 V, and the nearer of it and the band above is taken. Two secant steps then give the VCTRL for 900 MHz in that band.
2. Kvco. Two runs at the lock VCTRL plus and minus 10 mV give the CLKOUT frequency over 16 periods after 8 ns, and Kvco is the frequency step over the difference of the VCTRL averages in the same intervals.
3. Ripple. Two runs with the pumps on, the first with REF and DIV aligned and the second with REF shifted by the first run's drift times (Cp + Ci) / Icp at their nominal 26.5 pF and 32.4 uA. In each run the drift is taken from VCTRL averaged over the last two VCO periods of the sharing phase at 46.3 to 48.5 ns and 86.3 to 88.5 ns, and the runs stop at 90 ns. V1 and V2 are Fourier terms over the two periods between those points, with the drift removed. The pump charge is linear in the shift, so the Fourier terms of the two runs are interpolated to the shift where the drift is zero. The same steps run first on a test signal (2 mV at 50 MHz, 0.4 mV at 100 MHz and a ramp), and the deck stops with an error if any reading is 3 % off in total, or if any measurement failed.

REF, DIV and SHARE come from pulse sources through 200 Ohm and sg13g2_buf_2. DIV is high for 10 ns, and SHARE falls 2.22 ns (two VCO periods) before DIV rises, as the divider makes it. CLKOUT carries its 100 fF, CK the divider's 7 fF input, UP and DN 2 fF for the divider's sample inputs, and every net the top level's wire load.

The PFD latches can come out of the operating point in any state, so PUMP_EN rises only at 5 ns. The first SHARE edge comes at 0.2 ns and loads the switch driver's flops (normal gear, precharge off) before any pump pulse. The ripple runs need a step of 10 ps. With 20 ps the fundamental reads 6 % low, and 10 ps agrees with 5 ps within 0.5 %. The Fourier sums run on a 2 ps output grid.

| Figure | Meaning |
|---|---|
| ref_spur_dbc | 20 log10(Kvco V1 / (2 fref)), the row's figure |
| ref_spur2_dbc | 20 log10(Kvco V2 / (4 fref)), the sideband at 100 MHz |
| ref_ripple_fund_mv, ref_ripple_second_mv | V1 and V2, peak, in lock |
| ref_ripple_mv | peak-to-peak VCTRL over the window in the second run, drift removed, spikes included |
| kvco_mhz_per_v | ring gain at the lock point |
| lock_band, lock_vctrl_v, lock_freq_mhz | lock point, and the mean of the two Kvco frequencies |
| lock_shift_ps | REF delay against DIV at zero drift |
| residual_ps | offset of the second run from lock, which the interpolation removes |

## Results

Each column is one `signoff sim signoff/habsp.toml spur --corner C` run (runs spur-tt, spur-ss and spur-ff), on the schematics of the working tree at the time, while the PFD, the Cp_b dummy and the oscillator chain were still being reworked. The figures should be taken again once that work lands.

| Figure | tt | ss | ff |
|---|---|---|---|
| ref_spur_dbc (at most -35) | -55.8 | -58.8 | -50.3 |
| ref_spur2_dbc | -75.4 | -78.4 | -70.2 |
| ref_ripple_fund_mv | 0.97 | 1.03 | 1.46 |
| ref_ripple_second_mv | 0.20 | 0.22 | 0.30 |
| ref_ripple_mv | 8.1 | 8.2 | 8.2 |
| kvco_mhz_per_v | 167.6 | 111.6 | 209.2 |
| lock_band, lock_vctrl_v | 14, 0.481 | 12, 0.524 | 13, 0.595 |
| lock_freq_mhz | 900.0 | 900.0 | 900.0 |
| lock_shift_ps | 17.6 | 24.2 | 14.2 |
| residual_ps | -0.6 | -5.1 | 0.2 |

A later run at tt (spur-tt2), after the preset check was added and the oscillator chain had changed again, locked in band 13 at 0.649 V with 163.9 MHz/V and read -52.0 dBc (V1 1.54 mV). Every corner meets the specification's limit by at least 15 dB, and V1 stays near half of the 3 mV budget or below. A run took 5 to 7 minutes of wall time with two benches side by side on the loaded machine.

## What is not covered

Only M = 9 at 900 MHz is run, at one lock point a corner, since Icp and the proportional step are largest there. Mismatch is not sampled. SHARE comes from a source with the divider's nominal timing rather than from the transistor divider, whose guard is 2.015 to 2.034 periods at 900 MHz. The crossings of the specification's ranges have not been run.

## Design failures

No design failure was met, since every run that reached lock stayed under -50 dBc. The failures below are the bench's own.

**PFD stuck at the start.** In a scratch run at tt with the pumps enabled from 0 s, VCTRL rose to 740 mV in the first cycle and the filter came out 13 mV above its preset, with a different result for a 10 ps and a 5 ps step. The PFD's latches came out of the operating point with UP set, which pumped until the first DIV edge. PUMP_EN now rises at 5 ns and holds the PFD reset until then. Run: scratch copy of the ripple run, tt.

**Offset from a single sample.** The first full run at tt read -33.4 dBc with 30.6 mV peak-to-peak. It took the drift from single VCTRL samples and the REF shift from nominal Icp and capacitance, which together with the stuck PFD left 270 ps of offset in the ripple run. The drift is now averaged over two VCO periods in the sharing phase, and the two runs are interpolated to zero drift. A single correction left 5 to 10 ps of offset at tt, ss and ff, worth up to 0.2 mV of V1. Run: benches/spur.sp by hand, tt, and signoff sim at tt, ss and ff.
