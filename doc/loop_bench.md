# Loop bench

The loop bench closes the Habsp loop in ngspice at one corner. It starts the loop from preset codes and voltages, puts it through a phase step in each gear and the return between them, and prints how well it settled, its static phase error, its power and what the run cost. The program is `build/bin/habsp_loop`, and signoff runs it as the command bench `loop` with every block in `cell`.

## Two runs in place of one

A whole loop with every block as transistors costs about 1,080 s of ngspice analysis per simulated microsecond at tt, so the full schedule of 5.07 us would take well over an hour a corner. The bench therefore runs the specification's two-run replacement by default, with both runs side by side on one thread each.

| Run | Deck | Blocks | Length | Figures |
|---|---|---|---|---|
| settling | `settling.sp` | bias, PFD, both pumps and the split filter as transistors; oscillator, buffers and divider as the behavioural block `osc_divider` | the whole schedule | `settled_cycles`, `static_phase_ps`, `gear_step_ps` |
| check | `check.sp` | every block as transistors (`spice/habsp.spice`) | 10 compared cycles in the fast gear, no step | `check_divide_errors`, `check_corrections`, `check_wrong_corrections`, `power_mw`, `whole_loop_projected_min` |

The behavioural oscillator is a `d_osc` whose frequency table is the transistor ring's f(VCTRL), measured by this program in the chosen band at the same corner (the preset points and six more from 0.1 to 1.1 V). Its clock stays digital and drives the behavioural divider directly, so the analog time step follows the pumps and the filter, and the settling run uses a largest step of 100 ps (`--settling-step-ps`). A copy of the V-to-I input device, with drain and source grounded, stands for its gate load on VCTRL. The top level of this run is `behavioural/habsp_settling.spice`, with the ports of `habsp`.

The check run starts from the same presets with every block as transistors. A DIV period that is not 2M CK periods counts in `check_divide_errors`. A cycle whose phase error exceeds 50 ps is judged for its correction: VCTRL sampled a tenth of a period before the next REF edge must have risen when DIV lagged and fallen when it led, and `check_wrong_corrections` counts the cycles where it did not. Its CPU time per simulated microsecond, times the length of the whole schedule, gives `whole_loop_projected_min`. `--whole` runs the single transistor loop instead, for long runs outside CI.

## How a run goes

First the program measures the oscillator at the corner. It runs bias, v2i, ring and both output buffers from the netlist it was given, with VCTRL from a source and a 100 fF load on CLKOUT, and reads the frequency from the CLKOUT edges between 80 and 120 ns. The transistor oscillator settles with a time constant of about 10 ns after VCO_EN, so shorter runs read it low, and the program warns when the two halves of that window differ by more than 0.5 %. A binary search at VCTRL = 0.55 V finds the lowest band that reaches 2M x 50 MHz. The program then measures that band and the one below it at 0.30 and 0.80 V, and takes the band whose interpolated VCTRL lies nearest the window centre. A few secant steps on that band then give the preset VCTRL. The table of every point is left in `tuning.csv`.

Then it writes the loop deck `loop.sp`. The deck includes the corner header, the netlist, the kit standard cells that the netlist does not define, and `spice/habsp.spice`, and instantiates the IP as `xpll`. The IP has its own supply source (`vip`), so the current of that source is the IP's power. The bench buffers run from a separate supply at the same voltage. REF comes from a PWL source through 50 Ohm and an `sg13g2_buf_4`, and every control input also comes through an `sg13g2_buf_4`. Inputs that hold one level during the run (BAND, M, BIAS_EN, PRE) share one high and one low buffer. We do this because a kit transistor in the bench costs as much CPU time as one in the IP. CLKOUT is loaded with 100 fF.

The loop starts preset. BAND holds the chosen band, and `.ic` puts VCTRL and the other three filter nodes at the chosen VCTRL. The ring is enabled at 2 ns. The divider is released 200 ps after REF edge 2, and PUMP_EN rises half a period later, so the PFD misses that REF edge and first compares REF edge 3 with the first DIV edge. Depending on where the first VCO edge falls, the initial phase error lies between about -0.9 and +0.2 ns with the behavioural divider. The transistor divider puts its first DIV edge about three VCO periods later, which gives about +3.6 ns. GEAR starts high (fast gear).

The program finds the filter nodes from the netlist. VCTRL is the Cp_a node, the other Cp half is the one net inside `xpll.xpump` whose capacitance lies within a factor of two of VCTRL's, and the Ci halves are the two nets there with more than 5 pF. Only plain capacitors and cap_cmim count. When this does not give exactly one Cp_b and two Ci nets, the run stops and the nodes must be named with `--ic-nodes`.

The kit flops of the filter's switch driver keep their operating-point state until the first rising edge of SHARE, which comes only after the divider is released. A precharge flop that comes up set would pull the preset filter to VMID, so every kit flop under `xpll.xpump` gets `.ic` on its slave latch (`net5` and `net2`) for the level of its D input with GEAR high and PRE low. The run then starts out of precharge and in the fast gear.

## Schedule

Cycles are counted in REF rising edges. A phase step delays every later REF edge by 0.5 ns, so the phase error jumps by -500 ps. GEAR falls a quarter period after the REF edge that precedes the return, and the filter's switch driver applies it at the next rising edge of SHARE.

| Phase | Option | Default cycles |
|---|---|---|
| Fast gear from the first compared edge to the first step | `--acquire-cycles` | 40 |
| Fast gear after the first step | `--fast-cycles` | 60 |
| Normal gear after the return, before the second step | `--normal-cycles` | 30 |
| Normal gear after the second step | `--final-cycles` | 120 |

With three cycles before the first comparison, the default run has 253 REF edges and lasts 5.07 us. The fast gear is overdamped, so the tail of its step response decays with a time constant of about 22 cycles, and 60 cycles leave under 10 ps at the return. The normal gear needs about 70 cycles after its step before the phase stays within 10 ps, so 120 cycles leave about 30 to 50 settled ones. The transient uses trap with a largest step of 1/50 of the VCO period at 2M x 50 MHz (22 ps at 900 MHz) and saves only REF and DIV at the PFD inputs, VCTRL, GEAR and the current of `vip`.

## Measurements

Edges are the rising crossings of VDD/2, placed by linear interpolation between time points. Each REF edge is paired with the nearest DIV edge within half a reference period.

| Quantity | Definition |
|---|---|
| Phase error of a cycle | DIV edge minus REF edge in ps, positive when DIV lags |
| Settled cycle | phase error within 10 ps of the mean of the last ten cycles of the run |
| `settled_cycles` | consecutive settled cycles at the end of the run |
| `static_phase_ps` | magnitude of the mean phase error over those settled cycles |
| `gear_step_ps` | largest deviation of the phase error, from the return to the cycle before the second step, from its mean over the ten cycles before the return |
| `power_mw` | mean of VDD times the `vip` current over the settled cycles |

When fewer than two cycles are settled, static phase and power are taken over the last ten cycles instead, and `settled_cycles` shows that the loop did not lock.

## Output

Figures are printed as `name = value` on standard output, and progress goes to standard error.

| Figure | Meaning |
|---|---|
| `loop_band`, `loop_vctrl_v` | preset band and VCTRL |
| `loop_f_preset_mhz`, `loop_kvco_mhz_per_v` | measured frequency at the preset, and the local oscillator gain |
| `loop_devices` | transistors and kit devices in `habsp`, counted through the hierarchy of the netlist |
| `loop_cycles` | REF cycles simulated |
| `loop_time_points`, `loop_cpu_s` | transient time points and analysis time reported by ngspice |
| `loop_cpu_s_per_us` | analysis time per simulated microsecond |
| `settled_cycles`, `static_phase_ps`, `gear_step_ps`, `power_mw` | loop figures, as above |

The first line names the blocks that were behavioural, so every figure carries its source. `loop_phase.csv` in the work folder holds cycle, REF time, phase error, VCTRL, GEAR and the settled flag of every compared cycle, for plots.

The program exits with 1 when ngspice fails or prints an error, when a vector is missing or unreadable, or when the netlist lacks a block. Warnings of ngspice, such as a singular matrix during source stepping that the stepping recovers from, are copied to standard error and do not fail the run. A loop that does not lock still exits with 0 and prints its figures.

## Behavioural blocks

`behavioural/` holds a stand-in for every block, with the subcircuit name and ports of the transistor block. They close the loop before the transistors are ready, and let us swap the transistor blocks in one at a time. `--behavioural pfd,divider` (or `all`) takes the named blocks from there and drops their subcircuits from the netlist. The behavioural v2i and ring only work as a pair, since VBN carries the frequency in GHz between them. The behavioural blocks draw their power budget from VDD as a constant current, so `power_mw` of a behavioural run shows the budget, not a measurement.

| Block | Model |
|---|---|
| bias | 3.6 uA into IREF_M and IREF_X, 10 uA into IREF_V, VBB = 0.39 V (the value of the transistor bias at tt) and VMID = 0.55 V through 5 kOhm |
| pfd | XSPICE flops and gates, reset delay about 300 ps, EN low holds reset |
| pump_filter | Icp = M x IREF current, Cp halves 0.25 pF, Ci halves 13 pF, 500 Ohm switches, GEAR and PRE taken at the rising edge of SHARE |
| v2i, ring | quadrature oscillator at 420 MHz + 59 MHz x band + 180 MHz/V x (VCTRL - 0.30 V), P and N between VDD - 0.6 V and VDD |
| outbuf | tanh comparator on P - N through 100 Ohm |
| divider | XSPICE down counter, DIV toggles every M periods, SHARE, DIVM, LOCKWIN, RSTB low loads M and holds DIV high |

## Running it outside signoff

Without `$SIGNOFF_HEADER` the program writes a header for `--corner` (tt, ss or ff) itself, and without `$SPICE_USERINIT_DIR` it writes a start-up file from the kit's `.spiceinit` with `set num_threads=1`. Without `$SIGNOFF_NETLIST` it includes `spice/CELL.spice` for every block that is not behavioural. It always sets `PDK=ihp-sg13g2`. For example, the all-behavioural loop and the loop with the transistor PFD are run by

```
make build/bin/habsp_loop
build/bin/habsp_loop --whole --behavioural all --work /tmp/loop-behavioural
build/bin/habsp_loop --whole --behavioural bias,divider,outbuf,pump_filter,ring,v2i --work /tmp/loop-pfd
```

Under signoff the same program is run by `make loop CORNER=tt`.
