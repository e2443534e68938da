# CI time

## flow

The flow bench took 470 CPU s and 306 s of wall time in `signoff sim signoff/habsp.toml flow` at commit 3971e45, against about 850 CPU s planned. Detailed routing takes 375 CPU s of that, and about 140 CPU s go to one Metal3 spacing violation between the divm pin and a VDD via stack of the core ring at the west edge.

One cut was tried and not kept. With the pins kept off the left and right edges (PLACE_PINS_ARGS = -exclude left:\* -exclude right:\*), where the ring's via stacks sit at the end of every row, the router finished after four iterations. The run was a scratch copy of `logic/flow/flow.sh` at commit 3971e45 with that one setting, and it moved the readings, so it was not made.

| Figure | Committed | Pins on top and bottom only |
|---|---|---|
| setup_slack_ns | 0.599 | 0.604 |
| hold_slack_ns | 0.060 | 0.058 |
| route_violations | 0 | 0 |
| setup slack, fast corner (ns) | 1.373 | 1.371 |
| hold slack, slow corner (ns) | 0.112 | 0.113 |
| Gray bits (ns) | 5.345 | 5.324 |
| DIV_RSTB release (ns) | 0.599 | 0.604 |
| cells | 1,510 | 1,507 |
| cell area (µm²) | 22,970 | 22,949 |
| CPU and wall (s) | 470, 306 | 322, 239 |
