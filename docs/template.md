# The gaslice row template

All numbers live in one file, [`tech/gaslice.tmpl`](../tech/gaslice.tmpl); the solver
(`src/core/template.cpp`), the KLayout generator (`klayout/template.py`), the checks and the tests
read it from there. Rule values are never copied into the template: the tool reads them from the
kit's `libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json` at run time and every
constraint of the placer carries the rule's name (see `src/solver/placer.cpp`, `geometry()`).

The reference is the kit's own row: `CoreSite`, 0.48 × 3.78 µm, Metal1 pins, a substrate tie under
VSS and an NWell tie under VDD inside every cell (see `../shared/kitref.md`, §1).

## Site and row

| key | value | why |
|---|---|---|
| `site_name` | `GslSite` | our own SITE, so a flow never mistakes a gaslice cell for a kit cell |
| `site_width` | 0.48 | = CoreSite width and the Metal2 pitch; every cell width is a multiple |
| `row_height` | 3.78 | = CoreSite height: gaslice and kit cells can share a row and its rails |

## Rails

`rail_width` 0.44 centred on the cell's bottom (VSS) and top (VDD) edge, 0.22 inside the cell —
the kit's rails exactly, so rails continue across a gaslice/kit boundary. The rails carry the
logic supply only; the driver's own supply is reserved on Metal3 (below) and never touches them.

## Device bands

| key | value | why |
|---|---|---|
| `nmos_activ_y0` | 0.40 | VSS rail edge (0.22) + M1.b (0.18): a signal S/D strip of the PCell (Metal1 over the full finger) clears the rail |
| `nmos_finger_wmax` | 0.74 | the kit's unit NMOS finger; wider devices are split into fingers (CDL `ng`) |
| `pmos_activ_y1` | 3.31 | the SG13_dev `pmos` PCell draws its own pSD 0.30 beyond Activ; at 3.31 that pSD ends at 3.61, so a row mirrored about VDD keeps pSD.b (0.31) across the rail (0.34) |
| `pmos_finger_wmax` | 1.12 | the kit's unit PMOS finger (P/N 1.51 as in sg13g2_inv_1) |

The kit fits its Activ a little higher (PMOS up to 3.195 with its own pSD): it draws its own
pSD, we instantiate the kit's PCells and live with theirs.

## Middle channel

Two horizontal Metal1 tracks between the bands, 0.21 wide so that Via1 (0.19) has V1.c
enclosure (0.01) without a local pad:

| key | value | why |
|---|---|---|
| `m1_track_lo_y` | 1.425 | lower edge 1.32 = NMOS Activ top (1.14) + M1.b |
| `m1_track_hi_y` | 1.905 | the two poly pads (`poly_pad` 0.30 = Cnt.a + 2·Cnt.d) are exactly Gat.b apart; upper edge 2.01 is M1.b below the widest PMOS finger (2.19) |

Gate contacts sit on the pad of the net's track (Cnt.e from Activ: 0.205 ≥ 0.14). Which net uses
which track, where its contact and pin sit, and the order and flip of the devices are the solver's
choice.

### Metal2 bridges over the tracks

Two Metal1 tracks carry at most two nets past any x, and the Metal2 straps of the rows two more;
that was too little for a transmission-gate mux (below). `m2_bridge_w` 0.20 (= M2.a) adds one
horizontal Metal2 wire per track, centred on it: a net's Metal1 track segment may leave one hole,
which other nets' Metal1 on the same track (segments, crossing S/D strips) may use, and the net
jumps the hole on a Metal2 bridge with a Via1 on each side (V1.c1 end caps on both metals, each
Metal1 piece M1.d). Bridges on the two tracks are 0.48 apart (M2.b holds); a bridge keeps M2.b from
every riser and pin (they cross both tracks), its own net's too, and from the cell edge (M2.b/2).
Metal2 stays below Metal3, which is reserved for the driver supply; the rows, rails and pins are
unchanged, so abutment with the kit-like rails is unchanged.

The placer offers bridges to the cells whose `cell.conf` says `m2_bridges yes` (gsl_mux2_1,
gsl_mux2_2, gsl_mux4_1). Measured (`GSL_TRACE=1 build/gaslice place <cell>`, 2026-12-16):
gsl_mux2_1 went from 12 to 10 sites (9 UNSAT, 1.9 M rlimit) and gsl_mux2_2 from 13 to 11 (10
UNSAT, 5.9 M). Offered to every cell, bridges changed no other width, but the larger model cost
proof strength: gsl_ebufn_4 at 12 sites became undecided within 25 M (UNSAT at 22.2 M without),
and gsl_einvn_4's proof at 11 grew from 8.9 M to 13.8 M. Without the key a cell's model is the one
it had before (same rlimit counts, same placement). The wire descent of a bridged cell first asks
for a placement without bridges at the optimal width and, either way, keeps the set of bridged nets
of its start. Cells with poly resistors (driver segments) never get bridges.

### Capacity of the channel: why the mux4 is composed

A transmission-gate mux4 (`cells/gsl_mux4_1/`: S0/S1 inverters, four first-level TGs onto m0/m1,
two second-level TGs onto m, the two-inverter output buffer of gsl_mux2_1; 20 devices) has no
placement up to 30 sites, even with the bridges. Before them, one query "any width from 12 to 64
sites" was UNSAT (31.7 M rlimit, 249 s, `GSL_TRACE=1 build/gaslice place gsl_mux4_1` with the cell
added to `cells/ORDER`), and a variant with an inverter after each first-level mux (22 devices)
was UNSAT from 13 to 64 sites (29.4 M, 256 s). With the bridges (same command, `place_rlimit`
raised to 300 M in a scratch copy of `cell.conf`, 2026-12-16): 12 to 16 sites UNSAT (at most
5.3 M each), 17 UNSAT (38.7 M, 115 s), 18 UNSAT (180.3 M, 733 s), and one query at 30 sites UNSAT
(173.8 M, 799 s), so no width up to 30 fits; 64 sites stays undecided within the default 25 M.

The count behind it: a gate net has one poly bar on one track, and a bar may not be crossed by a
gate column of a net on the other track. The TG pairs of one select level put their NMOS gates on
one select polarity and their PMOS gates on the other, so the columns of S0 and of S0b form two
groups (they overlap only in cut columns, NMOS gated by the lower-track net and PMOS by the upper),
and every data net (A0..A3), both first-level outputs (m0, m1) and S0b (driven from the S0 group)
have terminals in both groups. Bridges raise the horizontal wires at the boundary from four to six;
the measurements say that this is still not enough once the vertical links of the TGs (each
S/D net joins its NMOS and PMOS terminal, through a track that blocks the other one or through a
riser that blocks the bridges) are counted. A select scheme that gives each first-level mux pair
its own select polarity pair (a chain S0 -> S0b -> S0c -> S0d, pairs (S0, S0b) and (S0c, S0d), 24
devices) separates the groups; measured with the same command on a scratch cell: 14 to 17 sites
UNSAT (at most 20.2 M), 18 and 19 undecided within 25 M, and a single query at 30 sites (200 M
limit) gave no answer in 23 min of wall time on the shared machine. What is left to try: a gate net with
more than one poly bar (each with its own contact, joined on Metal1 or a bridge), which removes the
one-bar-per-select rule that forms the groups.

So `gsl_mux4_1` is composed (`cell.conf` `parts`, `src/solver/compose.cpp`): two unbuffered TG
muxes `gsl_tgmux2` (S0 inverter and two TGs, 6 devices, 8 sites, proven) for the first level and
`gsl_mux2_1` (10 sites, proven) for the second level and the output buffer, joined on Metal3 (m0,
m1, S0): 26 sites, 22 devices (each first-level part keeps its own S0 inverter). The first level
as one placed part (both TG pairs with one shared S0 inverter, 10 devices) hits the same two-group
count: UNSAT from 7 to 22 sites (`GSL_TRACE=1 build/gaslice place`, 2026-12-16, at most 13.5 M
rlimit and 22 s per width; stopped at 22), already wider than the two separate parts (16).

The idea left open above, measured (2026-12-16, scratch branch `h-mux4b-x`, not merged): a gate net
may have a second poly bar on its track, with its own pad and contact on the net's Metal1 segment
(each gate finger picks a bar; the bars keep Gat.b between them and from every other net's bar and
crossing gate column). The flat 20-device mux4 with it and the bridges, one width per query
(`place_rlimit` 400 M): 25 sites undecided (400 M, 1255 s), 30 sites undecided (400 M, 2230 s),
so it gives no placement narrower than the composed 26 sites within that budget, and it was not
switched in. The model is larger for every cell: `gsl_mux2_1` with it found 12 sites with 11
undecided within the default 25 M (188 s) instead of its proven 10 in 16 s; that 12-site layout
(two gate nets on two bars each) passed DRC, LVS and sim_tt / sim_ss, so the encoding itself drew
clean geometry once.

## Wells and implant

| key | value | why |
|---|---|---|
| `nwell_y0` | 1.70 | between NMOS Activ + NW.d (1.45) and PMOS Activ − NW.c (1.88); the kit uses 1.75 |
| `nwell_y1` | 4.17 | = the kit's NWell top; merges with the NWell of the row mirrored about VDD |
| `res_edge_keep` | 0.35 | a lying rppd's SalBlock starts this far above the cell's bottom edge: the row across VSS may hold a substrate tie centred on the rail (gsl_tap, kit cells; Activ 0.15 into this row), and Sal.d (0.20) from it gives 0.35 (Sal.e from its Cont needs 0.28, Sal.b/2 0.21). Before it, the SalBlock sat 0.18 above the edge and two driver cells abutted across VSS failed Sal.b, against a tap Sal.d and Sal.e (abutment check). The body (w 1) then reaches within EXTB.c of the pSD band, so the band is cut above it and PMOS fingers keep EXTB.c + pSD.i from it in x |
| `psd_y0`, `psd_y1` | 1.89, 3.61 | a pSD band that covers the PCells' own pSD boxes entirely, so adjacent PMOS never leave a pSD.b notch; the tap cell has no band (its N+ tie is there) |

## Pins

Signal pins are vertical Metal2 strips (`m2_pin_w` 0.20 = M2.a, y 0.60…3.18) on the tracks
`m2_offset + k·m2_pitch` = 0.24 + 0.48k, i.e. at site centres: a pin is never on a cell edge, so two
abutted cells can never put pins on the same track, and M2.b (0.21) holds between neighbouring
tracks (0.28). The Via1 that joins the pin to its Metal1 track segment is a solver variable. The
kit puts its pins on Metal1; a router reaches ours on Metal2 directly.

## Taps

gaslice logic cells are tapless; `gsl_tap` (`tap_sites` 2) ties the substrate (P+ under VSS) and the
NWell (N+ under VDD) with plain Activ/Cont/Metal1 (no PCell labels, so LVS sees shorts, not
devices). `tie_activ_h` 0.30 = Cnt.a + 2·Cnt.c. The P+ tie is centred on VSS; the N+ tie sits just below the VDD rail (3.26…3.56, strapped to it on Metal1), not centred on it as in the kit: a tie centred on the rail ends 0.02 from the pSD band (top 3.61) of the row mirrored about VDD, under pSD.d1 (0.03), as the abutment check showed; `tie_margin_x` 0.24 keeps NW.e at a row end and
gives Act.d area. The kit's latch-up rules LU.a / LU.b allow 20 µm from any diffusion to a tie, so
`tap_max_pitch` is 38.40 µm (80 sites, ≤ 2·LU.a; the tool refuses a template that exceeds it). The
abutment check inserts taps at that pitch.

## Driver supply (reserved)

`drv_supply_layer` Metal3, stripes 0.60 wide at y 0.61 (VSSX) and 3.00 (VDDX): the segmented
driver (issue 5) takes its output-stage supply there, never from the shared Metal1 rails. The
stripes lie exactly over the Metal2 straps of the device rows (`m2_strap_n_y`, `m2_strap_p_y`; the
placer refuses a template where they differ): a switch source on the driver supply is joined by Via1
to its row's strap and the strap by Via2 (stacked on the Via1) to the stripe, so the supply never
touches Metal1 beyond the source strips. Every driver cell draws both stripes over its full width,
so the stripes run on through a row of segments. (They were first reserved at 1.14 / 2.64, where a
Via2 has no Metal2 of the rows to land on.)

## Poly resistors (driver segments)

A CDL line `R<name> a b VSS rppd w= l= m=1` (the kit deck's 3-node form) becomes an SG13_dev `rppd`
PCell placed by the solver like a device: its x, its orientation (upright or lying) and which
terminal takes which head are variables (`src/solver/segment.cpp`). Both orientations keep the body
below `nwell_y0`, so its bulk is the substrate (the CDL's third node must be VSS):

- upright (short bodies, l ≤ 0.79 µm here): the upper head pad is centred on the upper Metal1 track,
  the lower one above the VSS rail; the pSD band is cut around it (EXTB.c);
- lying (l up to the cell width, w ≤ 1 µm here): body along x with its head pads M1.b above the VSS
  rail; the pads reach the lower track or the NMOS-row strap; the resistor's EXTBlock ends EXTB.c
  below the pSD band, so the band stays whole; a pSD fill under it down to y 0 closes the pSD.b gap
  to a substrate tie of the row mirrored about VSS.

Spacings are the kit's rules by name (Sal.c/d, EXTB.b/c, pSD.b/d, Gat.b, M1.b) plus the PCell's own
extents, which are themselves rule sums (head = Rppd.c + Cnt.a + Cnt.d, EXTBlock = head + Rppd.d).
w and l must be multiples of 10 nm: the PCell centres its label on the body, which must stay on grid.

## Mixing gaslice and kit cells in one block

- Same row height and rails: a row may hold both, but the placer needs rows of both SITEs or a
  SITE alias (`GslSite` and `CoreSite` are the same size; declare both in the LEF).
- Kit cells carry their own ties; gaslice cells need `gsl_tap` at most every 38.40 µm. A row that
  holds kit cells within 20 µm of every gaslice diffusion is tied too, but the checks here assume
  taps.
- A kit cell's NWell tie (N+ at y 3.63…3.93) is 0.02 from our pSD band (top 3.61): a kit cell in
  the mirrored row right above a gaslice PMOS would break pSD.d1 (0.03). Mixed blocks need a
  row of one family per VDD rail pair until this is resolved (not yet checked by DRC here).
- Pins: kit pins on Metal1, ours on Metal2 at site centres; Metal2 tracks of a block should use
  offset 0.24, pitch 0.48 (the ORFS platform's `make_tracks.tcl` differs: override it).
