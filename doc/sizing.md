# Sizing tables (habsp_gmid)

We size the analog blocks from gm/ID tables of sg13_lv_nmos and sg13_lv_pmos and from a delay table of a minimum-length inverter. `habsp_gmid` makes these tables from ngspice sweeps at one corner, and then answers sizing questions from them, such as the width of a device for a given gm/ID and current. It interpolates inside the tables and refuses anything outside them, so a result is always backed by a simulated point nearby. The tables are generated, never committed, and each one names the corner, supply, temperature, model section and ngspice version that made it on its first line.

## What the tables hold

A build writes three text files into its output folder.

| File | Contents |
|---|---|
| `nmos.tbl`, `pmos.tbl` | gm/ID sweeps and switch on-conductance of one device type |
| `inverter.tbl` | delay and edge times of an inverter for several widths and loads |

Every device is swept as a single finger (ng = 1) on the following grid. VGS runs from 0 to VDD in 5 mV steps, and VDS takes a quarter of VDD, half of VDD and VDD.

| Axis | Values |
|---|---|
| L (um) | 0.13, 0.18, 0.26, 0.36, 0.5, 0.75, 1, 2, 4 |
| W (um) | 0.15, 0.3, 0.6, 1.2, 2.5, 5, 10 |
| VDS at tt (V) | 0.3, 0.6, 1.2 |

We sweep width as well as length because the threshold of these devices moves with width. At gm/ID = 10 S/A and L = 0.26 um, VGS is 36 mV lower for a 10 um finger than for a 0.6 um one, although ID/W changes by only 13 %.

The gm/ID section has these columns. All values are per micron of width, and PMOS values are magnitudes (its source and bulk sit on VDD).

| Column | Unit | Meaning |
|---|---|---|
| `vgs`, `vth`, `vdsat` | V | gate-source voltage and the model's threshold and saturation voltage |
| `id_w` | A/um | drain current density |
| `gm_id`, `gds_id` | S/A | gm/ID and gds/ID, so gm/gds is their ratio |
| `ft` | Hz | gm / (2 pi Cgg) |
| `cgg_w` | F/um | gate capacitance, overlaps included |
| `cdd_w` | F/um | drain capacitance, overlap and junction included |

All of these come from the PSP operating-point variables of the instance inside the kit subcircuit (for example `@n.xm0.nsg13_lv_nmos[gm]`). Cgg is `cgg + cgsol + cgdol` and Cdd is `cdd + cgdol + cjd`. With Cgg taken this way, fT equals the model's own `fug`. Note that ngspice fills these vectors along a DC sweep only when they are named in a `save` line. Without it every row holds the value of the last point and no warning is printed, so the build rejects a column that never changes.

The switch section holds `gon_w` (S/um) and `cgg_w` against the channel voltage `vch`, which runs from 0 to VDD in 10 mV steps. The gate is at the on rail, the bulk at the device's own rail, and 5 mV is applied across the channel.

In the inverter table, every NMOS has L = 0.13 um and every PMOS is twice as wide as its NMOS. Each measured inverter is driven by an identical inverter that gets a 20 ps ramp, so its input edge is a real one. Delays are taken from 50 % of the input to 50 % of the output, and edge times from 10 % to 90 %. Widths are 0.5, 1, 2 and 4 um, and loads are 0, 2, 5, 10, 20, 50 and 100 fF on top of the inverter's own drain.

## Building the tables

`make build/bin/habsp_gmid` builds the program. A build needs `PDK_ROOT` and `ngspice` on the path.

```
build/bin/habsp_gmid build --corner tt --out build/sizing/tt
```

| Corner | VDD | Temperature | Model section |
|---|---|---|---|
| tt | 1.2 V | 27 C | `mos_tt` |
| ss | 1.14 V | 125 C | `mos_ss` |
| ff | 1.26 V | -40 C | `mos_ff` |

The decks, logs and raw data go to `OUT/run/`. The program writes each deck itself and runs it with `ngspice -b` beside a copy of the kit's `.spiceinit`, with `PDK=ihp-sg13g2` and `set num_threads=1`. The models are loaded with `.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt` (or the corner's section). The old tables are removed first, and new ones are written only after every run has passed. A run fails when ngspice exits non-zero, when its log contains an error or an aborted analysis, or when its data are short or malformed. In that case the build stops with a message naming the deck and log, and it leaves no tables behind.

A build runs one ngspice at a time. On this machine each corner took 15 to 18 s of wall time over two builds, and about half of that is the inverter transient.

## Queries

Queries read `build/sizing/CORNER` (`--corner`, default tt) or any folder given with `--table`. Values accept SPICE suffixes (`10u`, `20f`, `1k`). Lengths and widths are in microns, currents in amperes, capacitances in farads and resistances in ohms.

| Command | Answers |
|---|---|
| `point --type T --l L --gmid G [--w W] [--vds V]` | current density, VGS, VDSAT, gain, fT and capacitances per micron at one gm/ID (W defaults to 5 um) |
| `width --type T --l L --gmid G --id I [--vds V]` | width and fingers for a drain current, with gm, gds, rout, Cgg and Cdd |
| `switch --type nmos\|pmos --l L --ron R --vch V` | width of a single-device switch at one channel voltage |
| `switch --type tgate --l L --ron R [--ratio K] [--vch V]` | Wn and Wp = K Wn of a transmission gate (K defaults to 2), at the worst channel voltage unless `--vch` is given |
| `delay --wn W --load C` | tpd, tplh, tphl, trise and tfall of the inverter |
| `verify` (options as for `width`) | sizes the device, then simulates it directly and prints both |
| `info` | the axes of the tables and the gm/ID reach of each length |

VDS defaults to VDD/2 and must otherwise be one of the swept values within 1 mV. A width is found by iteration, because ID/W itself depends on the finger width. Above 10 um the device is split into equal fingers of at most 10 um.

Inside a sweep we interpolate linearly in gm/ID, using only the part where gm/ID falls as VGS rises. Below that part, leakage makes gm/ID fold back, so a value there would have two VGS answers. Between swept lengths and widths the quantities are interpolated as a power law (a straight line on log-log axes), which is exact for the usual 1/L and L dependences. The delay is bilinear in load and 1/Wn, which is exact for a delay of the form t0 + k C / Wn.

A query outside the table is refused with exit status 2 and is never extrapolated. This covers a gm/ID beyond what the sweep reached, an L, W, load or channel voltage outside the swept range, and a VDS that was not swept. For example:

```
$ habsp_gmid width --type nmos --l 0.26 --gmid 33 --id 10u
habsp_gmid: refused: gm/ID = 33 S/A is outside the sweep at L = 0.26 um, W = 10 um, VDS = 0.6 V (1.577 to 30.28 S/A)
```

A missing or malformed table, or a bad argument, exits with status 1.

## Examples

Every result below comes from the tables built at each corner with ngspice-45 and `cornerMOSlv.lib`. A pair device or mirror leg at gm/ID = 10 S/A, L = 0.26 um and 10 uA at tt gives:

```
$ habsp_gmid width --type nmos --l 0.26 --gmid 10 --id 10u
sg13_lv_nmos, corner tt (VDD 1.2 V, 27 C), L = 0.26 um, VDS = 0.6 V
W        664 nm
ID       10 uA
gm/ID    10 S/A
ID/W     15.06 uA/um
VGS      504.3 mV
VTH      345.3 mV
VDSAT    182.9 mV
gm/gds   22.06
fT       9.437 GHz
...
```

The same device needs 1.198 um at ss and 466 nm at ff. `verify` checks each of these against a direct ngspice DC sweep of the sized device. The ID column is the difference at the table's VGS, and the other columns are at the table's current.

| Corner | W (um) | ID at table VGS | VGS at table ID | gm/ID | gm/gds | fT |
|---|---|---|---|---|---|---|
| tt | 0.664 | -0.29 % | +0.3 mV | -0.04 % | -0.12 % | -0.01 % |
| ss | 1.198 | -0.01 % | 0.0 mV | 0.00 % | 0.00 % | 0.00 % |
| ff | 0.466 | -2.07 % | +2.1 mV | -0.33 % | +0.01 % | -0.31 % |

At tt, a PMOS at L = 1 um, gm/ID = 8 S/A and 20 uA came out at 9.03 um, within 0.1 mV of VGS, and an NMOS at L = 0.3 um (between swept lengths), gm/ID = 14 S/A and 5 uA came out within 0.9 mV. Points that fall on a swept width and length agree best, as the ss row shows.

For the tt inverter at Wn = 1.5 um with 30 fF, which lies between table points, `delay` gives tplh = 49.8 ps and tphl = 52.6 ps. A direct transient of the same chain gives 50.0 ps and 52.6 ps. A transmission gate at L = 0.13 um for 500 ohm at tt comes out at Wn = 7.92 um and Wp = 15.84 um (two fingers), worst at 0.64 V. A direct sweep of that gate gives 500.5 ohm at its worst point, which is also at 0.64 V.

## Limits

- Cgg and Cdd are scaled from single-finger devices. The model gives less overlap and junction capacitance when fingers share a drain, so with ng > 1 these values run high (Cgg by 11 % for five 8.8 um PMOS fingers at L = 0.13 um, tt).
- The sweeps carry no wire or layout parasitics.
- The inverter delay is for an input edge from an identical inverter. A slower input edge gives a longer delay.
- The highest gm/ID in the sweeps is 26 to 33 S/A at tt, 21 to 24 S/A at ss (125 C) and up to 42 S/A at ff (-40 C), depending on device, length and width.
