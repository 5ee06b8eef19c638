# gaslice labs

Each folder is one graded lab: `README.md` is the assignment, `lab.conf` says which checks count
(and their limits), `expected.md` is what the reference layout scores (written by `make`). The
cells you are graded against live in `cells/<cell>/` (hand-written CDL and Verilog model); the
lab sheets link them instead of copying them.

| lab | you hand in | status |
|---|---|---|
| [template](template/README.md) | GDS of an inverter, buffer, tie, tap or filler | gradable |
| [mux](mux/README.md) | GDS of a transmission-gate mux | gradable (mux2, mux4) |
| [tristate](tristate/README.md) | GDS of a tri-state inverter or buffer | gradable |
| [placer](placer/README.md) | a constraint file for the exact placer | gradable |
| [serialiser](serialiser/README.md) | GDS of the 2:1 serialiser (or its latch) | gradable |
| [predriver](predriver/README.md) | GDS of the predriver | gradable |
| [segment](segment/README.md) | GDS of a driver segment with its series resistor | gradable |
| [segment_delay](segment_delay/README.md) | GDS of the segment delay cell | gradable |
| [tiled_driver](tiled_driver/README.md) | GDS of the 8-slice driver (`gsl_drv8`) | gradable |

## How to grade your work

```
make                                              # once: builds the tool and every reference
build/gaslice lab <lab>                           # the sheet's numbers (template, kit rules, checks)
build/gaslice check <lab> my.gds                  # graded report; exit 0 pass, 1 fail, 2 bad input
build/gaslice check <lab> my.gds --png my.png     # plus a picture of your layout, DRC errors in red
build/gaslice check <lab> my.gds --json my.json   # the same report for machines
```

**Which cell you are graded as:** the top cell of your GDS must carry the name of one of the lab's
cells (for example `gsl_mux2_1`); that name picks the CDL and the Verilog model it is compared with.
A file that is not GDS, a top cell with another name, an empty layout, a layout whose pins have no
text labels, or shapes off the manufacturing grid (`grid` in `tech/gaslice.tmpl`) are refused with exit code 2 and the reason.

**The report:** every check of the lab with PASS/FAIL and the figure it measured, the reference's
figure beside it, on a failure the rule, cell and coordinate (in your cell's own frame, in µm) and a
one-line hint; then the score (share of the lab's checks passed) and area, delay and, for the
tri-state cells, standby leakage against the reference. Progress lines appear while the long checks
run. Your layout is graded between two `gsl_tap` cells (cells are tapless), exactly like the
reference.
