# The driver's floorplan and output bus (issue 14)

Until issue 14 the driver array was one row of n slices whose PAD bus was the slices' own 0.2 um Metal3
track, about 1.1 mm long for 38 slices; every figure came from a capacitance-only extraction, which could
not see that the bus alone was hundreds of ohm end to end. Now:

## Extraction with resistance

Every driver cell (the segments `gsl_segpu` / `gsl_segpd`, the slice, the arrays) is extracted by Magic with
its wiring resistance (`checks/extract.tcl` with `gsl_rc 1`: `extract do resistance`, `extresist`, the
sequence of `../shared/toolchain.md`), and every driver figure (`series_r`, `sim_*`, `z_*`, `routes`,
`impedance`, `zcode_*`, `leak_standby`, the datasheet's slice) comes from that netlist. Logic cells keep the
C-only extraction. The kit's poly-resistor model has a switch for extracted netlists
(`libs.tech/ngspice/models/resistors_mod.lib`, subckt `rppd`: `postsim`, which removes the heads' contact
resistance `rqrc` from the model); the extraction sets `postsim=1` on every poly resistor of an R+C
netlist, because Magic's network already holds those contacts, so a head is counted once.

Measured on the segments as they were before this issue (tt, PAD 0.1 VDD from the driven rail): the wiring
of one leg is 35.8 ohm (pull-up) and 32.6 ohm (pull-down), about 2.3 % of the leg. The sizing now carries
these as `pu_wire_ohm` / `pd_wire_ohm` in every bench (`driver/sizing/sizing.in`), and `series_r` checks the
layout against the CDL plus that allowance.

## Floorplan (`klayout/gen_array.py`, cell.conf `floorplan <rows> <cols>`)

The slices stand in four columns (a power of two, for the output tree) and n/4 rows; odd rows are mirrored
in y, so rows pair up on shared rails (columns are not mirrored: a slice's substrate tie is its tap at its
left end, and a mirrored neighbour would put two pull-down segments between ties, past the kit's latch-up
rule LU.b). The slice's layout is instanced, not copied. Each slice's output track runs only between its
two segments (cells/gsl_slice/cell.conf `join PAD`): until this issue it ran the whole slice as a bus, and in
a row it tied every slice's output to its neighbours' through a few ohm of Metal3, so the end columns (one
neighbour) measured 7 % more bus resistance than the inner ones (two neighbours) on gsl_drv8. The array
adds, per slice and in the slice's own frame (so every slice is drawn the same, mirrored with it):

- PAD: a Metal3 landing in the free channel beside the pull-down segment's output and the slice's output
  track widened (to the widest line that is not a wide line, `Mn_e_w`) towards the pull-up's output;
  Via3 arrays to a Metal4 strip; Via4 to a Metal5 strap over the landing, the full array height; TopVia1
  along it to a TopMetal1 strap of the same outline; TopVia2 to a TopMetal2 strip over the column.
- The columns' TopMetal2 strips (each at most `Slt.c` wide: no slits) are fed by a binary TopMetal2 tree
  below the array (`tree_w`, driver/array.conf), so every column's path from the pin has the same length;
  the PAD pin is the tree's root tab at the bottom, where a pad connects. Every bus figure is measured from it.
- VDDX / VSSX: Via3 along the slice's Metal3 stripes to Metal4 strips (merged with the mirrored row's across
  the rail), Via4 to a Metal5 strap of `supply_strap_w` (driver/array.conf) per net and slice, TopVia1 to a
  TopMetal1 strap of the same outline over the full height; the pins are both ends of every TopMetal1 supply
  strap (top and bottom edges).
- VDD / VSS: the rails of the row pairs are joined by two Metal2 straps over the first column's tap part.

Every width, space and enclosure is a kit rule read by name (`Mn_*`, `Vn_*`, `V1_*`, `TV1_*`, `TV2_*`,
`TM1_*`, `TM2_*`, `Slt_c` of `sg13g2_tech_default.json`). `lef/gsl_drv.lef` is written from the layout
(`checks/lef_block.py`): PAD on TopMetal2 (the tab), VDDX/VSSX on TopMetal1, D/EN on Metal2, VDD/VSS on the
Metal1 rails. The data and enable pins of inner rows can be reached only through Metal2 from the array's
own edge rows; routing them to the block's edge is not done yet (see the issue note).

## Ports where the pins are (`checks/rc_ports.py`)

Magic's resistance extraction roots every net at its first (lowest, then leftmost) tile and names that node
after the net: for a segment that is the resistor's head, not the Metal2 pin, so the Via1 and the pin were
outside every figure. Each port is moved to the extracted node nearest its pin label (the names of the two
nodes are swapped in the netlist and the `.res.ext`; the network is unchanged). The core supply nets VDD and
VSS are not resistance-extracted (`extresist ignore`): their network, the rails and Magic's 3 Mohm per square
well ties, carries no driver current and made each zcode operating point of the 40-slice array over 60 s
instead of about 5 s (measured on gsl_drv40).

## The bus resistance (`routes`, `checks/bus_r.py`)

On the R+C netlist of the array, the PAD net is a resistor network between the port node (Magic roots it
at the net's lowest tile: the tab; the script checks that it lies on the pin) and the slices' resistor
heads (terminal nodes, placed in their slice by the `.res.ext` coordinates). With the pin grounded, the
script inverts the network's conductance matrix; for slice k with its pull-up head u and pull-down head d,
the bus resistance is the transfer resistance Z(u, d): the resistance the two heads' paths to the pin
share, which equals (R(u) + R(d) - R(u, d)) / 2 from effective resistances alone. It is exact for a T
network (two head chains meeting the bus), needs no meaning of any node of Magic's lumped network, and is
what adds directly to the driver's impedance. `routes` passes when the worst slice's bus resistance is at
most `bus_r_max` and the spread (max - min) / mean at most `bus_spread_max` (driver/array.conf), besides the
per-tile shape equality it always checked. Figures: `build/runs/<array>/routes/bus_r.txt` and the README.

An earlier attempt took the first branching node of each head's chain as the slice's entry to the bus: on
the 8-slice array the identical pull-up chains then measured 23.54 to 23.85 ohm, because Magic lumps the
same geometry differently at the left and right end of a row, and that alone made the spread 8-15 %.

## Electromigration and IR drop (`em_ir`, `checks/em_ir.py`, limits in `driver/em.conf`)

The limits are the kit's (process specification Rev. 1.2, section 2.15, page 16: IMAX/JMAX per metal, per
cut for contacts and vias, 11 years at 105 C), copied by name into `driver/em.conf`; `test_em_limits_match_kit`
compares every one with the PDF's text. The check simulates the currents on the R+C extraction at the corner
of the largest current (`em_corner`: mos_ff, res_bcs, 1.32 V, -40 C): DC with every slice on and the data held
at 1 and at 0 into the link's termination, per slice = the array's / n; RMS from the reference slice toggling
at the datasheet's highest tried rate into its share of the load. It then holds every element of the three nets,
traced from their labels in the layout, to the limit: each via cluster in each slice window against the
slice's current (on the output, whose clusters are the legs' series paths, each alone; on a supply, whose
clusters feed the switch fingers side by side, shared by their cut counts), each line within a slice against
the slice's current, each strap taller than a row against the
current of its column's slices shared with the same net's other straps there by conductance (width / sheet
resistance from the kit's Magic extraction tech), and the tree below the rows against the whole array's. IR drop:
the supply nets' extracted networks with the pin grounded and each slice's DC current injected at its switch
terminals; the worst drop must stay within `ir_max_frac` (2 %) of VDD.
