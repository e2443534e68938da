# CI cost notes

## Join bench

In ci12 the join bench took 1134, 1112 and 1157 CPU s at tt, ss and ff over its 20 samples, about 57 s a sample. The budget is 2,300 CPU s over the three corners. Nearly all of a sample goes into two ngspice runs, `join.sp` (about 80 %) and `filter.sp`, and within `join.sp` each cycle of pulse pairs costs about the same apart from the 8 ns pairs, which drive Cp close to the rails and cost more.

Each cut was first run on tt sample 1 (seed 1) alone, with the bench program given that sample's header and netlist from the baseline run, and was kept only if it moved no figure beyond the numerical noise of the bench. We take that noise as the change that a different linear solver gives (up to 0.003 fC in a pump's charge), which is well under the 0.011 fC that the step checks of the join bench notes show. The machine ran the other helpers' simulations throughout, with a load average of 6 to 12 on 8 cores, so the baseline run's samples took 59 to 86 CPU s each against about 57 s in ci12. The single-sample runs below differ by up to 15 % from one run to the next for the same deck, and only the 20-sample runs should be read as the saving.

| Cut | Kept | CPU of tt sample 1 (s), before and after | Figures, before against after |
|---|---|---|---|
| 8 ns pairs and the cycle without pulses removed, filter run stopped after the equaliser fit (70.5 ns in place of 80 ns) | yes | 74.8 and 51.4 (`join.sp` 56.2 and 37.1) | every remaining figure identical; the `up8`, `dn8` and `idle` figures are gone |
| KLU in place of ngspice's sparse solver in `join.sp` | yes | 51.4 and 40.7 (`join.sp` 37.1 and 27.3, or 33.8 and 28.6 s of user CPU when run one after the other) | main less aux within 0.001 fC, halves within 0.0001 mV |
| KLU in `filter.sp` | yes | 13.6 and 11.2 for `filter.sp` run alone | Cp, Ci and equaliser identical to the printed digit |
| largest step of `join.sp` 1 ns in place of 200 ps | no | `join.sp` 37.1 and 35.5 | a pump's 4 ns charge moved 0.014 fC and the Cp steps up to 0.05 mV |
| trtol 0.1 in place of 0.03 in `join.sp` | no | `join.sp` 37.1 and 31.7 | main less aux moved up to 0.0018 fC and the halves 0.0004 mV, for less saving than KLU |
| largest step of `filter.sp` 100 ps or 200 ps in place of 50 ps | no | 11.2 against 7.1 and 5.8 for everything but `join.sp` | Cp_a 275.95 fF read 276.00 and 276.03, Cp_b 280.15 fF read 280.20 and 280.26, while 25 ps gives 275.94 and 280.14 |
| leading pairs only up to the first that reaches the model's longest lead (2 ns at tt and ff, 4 ns at ss) | yes | see the 20-sample runs | cycles before the dropped pairs are unchanged, so the charges and the sums are the same; the `up4` and `dn4` figures are gone at tt and ff |

The first three cuts of the table together, run over the 20 samples at tt (`signoff sim signoff/habsp.toml join --corner tt -j 1`), brought the bench from 1438.9 to 973.2 CPU s, against the baseline of commit 19a07a4 on the same loaded machine. fast_gear_hold read 0.0892 to 0.4501 mV against 0.0892 to 0.4500 mV. The largest changes in any sample were 0.0001 mV in the halves, 0.001 ps in the phase, 0.0015 fC in main less aux, 0.003 fC in a pump's charge and 0.011 mV in a Cp step. Cp, Ci, the equaliser and the worst acquisition were identical.

The aligned pair that goes unmeasured ahead of the measured one (design review X6) adds one cycle, and it moves the readings by design, although little: at tt fast_gear_hold read 0.0893 to 0.4500 mV, and no sample moved by more than 0.0002 mV in the halves or 0.0016 fC in main less aux of the aligned pair against the first cuts. With it and the shorter deck, the 20 samples took 810.0 CPU s at tt (34.1 to 56.0 s a sample), 912.8 CPU s at ss (38.5 to 55.7 s, with the 4 ns pairs) and 903.9 CPU s at ff (36.4 to 55.4 s), 2,627 CPU s in all on the loaded machine, where the baseline had taken 1,438.9 CPU s at tt alone. Because the load changed between runs, we also counted ngspice's transient iterations, which do not depend on the load, on sample 1 of each corner, with each deck rerun alone and `rusage all` in place of `rusage time`. Before is the bench of commit 19a07a4 and after the final one, both given the same sample's header and netlist.

| Sample 1 | tt, before | tt, after | ss, before | ss, after |
|---|---|---|---|---|
| `join.sp` iterations | 17,075 | 10,652 | 16,586 | 13,765 |
| `filter.sp` iterations | 3,549 | 3,157 | 3,499 | 3,107 |
| user CPU of the two decks, run one after the other (s) | not timed | not timed | 62.8 | 44.5 |

The deck of the first cut took 2.54 ms an iteration with the sparse solver and 2.19 ms with KLU, run one after the other. With the 4 s or so that a sample spends outside the transient runs, this puts a sample at about 0.61 of its ci12 cost at tt and ff and 0.74 at ss, which gives roughly 690, 830 and 700 CPU s, about 2,200 in all. ff was not counted this way. The estimate must be confirmed by the next clean-clone CI run. Each run is `signoff sim signoff/habsp.toml join --corner C -j 1` on commit 2fc6c19, and the readings are in the join bench notes (Results).
