# gaslice

A graded set of layout labs for the IHP SG13G2 open kit, on the thread of a voltage-mode
serial-link transmitter. Every cell is made from a hand-written netlist by an exact placer/router
(C++17, z3), drawn with the kit's own SG13_dev PCells through KLayout, and graded by the kit's DRC
and LVS and by ngspice on the Magic-extracted netlist at two corners against the cell's Verilog model.

## Set-up: two commands

```
make        # install project-local deps, build the tool, generate every cell, check every cell,
            # write build/reports/summary.md
make test   # the tests (tests/run.sh), after make
```

Both work on a fresh machine of the `chip` kind (Debian 13, the kit in `$PDK_ROOT`, klayout, magic,
ngspice, iverilog on PATH). `make` creates `.venv/` with the pinned `z3-solver` wheel and builds
with CMake into `build/`.

`.ci/run` runs what `make test` runs (`make`, then `tests/run.sh`) and ends with a time table:
make's stages (also at the end of `build/reports/summary.md`), each test, and the totals. Cells are
solved, drawn and checked `nproc` at a time, and the tests run `nproc` at a time.
Measured 2026-12-17 09:27-10:15 on a clean clone of main at c37023a (`git clone /work/main /tmp/ci/gaslice`,
`shared/` copied beside it, `env -i` with an empty HOME, no `.venv`: make created it with pip, 8 cores, nothing
else running): `.ci/run` passed in **2871 s (47 min 51 s)**, 46/46 tests (999 s wall; the longest
test_liberty_spot_covered 886 s and test_lab_references_pass 841 s); make took 1872 s (Liberty 561 s, the cell
checks 416 s). The run before it (452480b, one test failing on a relative path, since fixed) took 2188 s with make
at 1388 s; why make took 484 s longer the second time is not known (the same commands, nothing else of ours
running). On 2 cores the whole run is over the 60-minute budget (issue 17).
See [docs/ci.md](docs/ci.md) for the CI checks (kit XOR, LEF against GDS, the damage tests).

Determinism: the placer never looks at a clock. Every z3 query runs under z3's resource limit
(`rlimit`, a count of solver steps, set per query through the solver's params, default seed, one
thread), so a cell's placement, `lef/gaslice.lef` and the layouts are a pure function of (cell,
template, kit rules, z3 wheel version) and come out byte-identical on a slow or busy machine
(`tests/cases/test_placer_deterministic.sh` regenerates cells with the machine made busy and
compares). Limits (`src/solver/placer.h`): 25 M per width query, 2 M in total for the wire descent.
Measured with `GSL_TRACE=1 build/gaslice place <cell>` (it prints each query's rlimit count and
time): the hardest width proofs are gsl_ebufn_4 at 12 sites (UNSAT, 22.2 M), gsl_einvn_4 at 11
(8.9 M) and gsl_mux2_2 at 10 (5.9 M, with Metal2 bridges; [docs/template.md](docs/template.md)); gsl_ebufn_4 at 13 sites is not decided within 25 M, so the
summary states that gap (14 sites found, 13 undecided). One wire-descent step alone measured up to
6.9 M (13.5 s, gsl_mux2_1), which is why the descent has one total budget, not one per step. On
this machine under the other helpers' load, 1 M rlimit took 0.9 to 3 s; an rlimit is not a time,
so solve times still vary with the machine while the results do not.

## Solver

z3's C++ API (`z3++.h`, `libz3.so`) from the `z3-solver==4.13.3.0` wheel, installed into `.venv`
and found by CMake from there (`Z3_WHEEL_DIR`). Why z3 and not OR-Tools CP-SAT: the model mixes
Boolean choices (order, flip, track) with linear integer geometry in nanometres, which z3 states
directly; the proof of optimality is a plain UNSAT call (the same model with one site fewer); and
OR-Tools' C++ headers here want C++20 while the project is C++17.

## Commands

```
build/gaslice place <cell> [--drop RULE]          # solve only: width, lower bound, proven/gap, time
build/gaslice gen <cell> [--drop RULE] [--out F]  # solve and draw (default build/gds/<cell>.gds)
build/gaslice check <cell> <file.gds> [--json F]  # grade a layout: exit 0 pass, 1 fail, 2 bad input
build/gaslice check <lab> <submission> [--json F] [--png F]  # grade a lab submission (labs/<lab>/)
build/gaslice lab <lab> [--write]                 # the lab sheet's generated section (template numbers, checks)
build/gaslice size [-j N]                         # driver sizing from the kit's models (docs/driver-sizing.md)
build/gaslice all [-j N]                          # what make runs (sizing, then every cell)
build/gaslice datasheet [-j N]                    # the driver datasheet docs/driver-datasheet.md from the last all
build/gaslice liberty [-j N] [--out DIR] [--corners tt,ss,ff]  # re-characterise lib/ from the last all
```

`--drop` removes one rule family from the placer (Act.b, M1.b, Gat.b, M1.d, M1.c1, V1.c1): its
value is cut to one grid step, shapes still never touch, and the kit DRC then names the rule.

## Layout of the repository

| folder | what |
|---|---|
| `tech/gaslice.tmpl` | the template: every number of the row, in one file ([docs/template.md](docs/template.md)) |
| `cells/<cell>/` | one folder per cell: hand-written CDL (`M` lines, LVS form), Verilog model, `cell.conf`; `cells/ORDER` lists them |
| `src/core/` | template and kit-rule reader, cell folders, the `check` and `all` flows |
| `src/solver/` | the exact placer/router (z3) |
| `src/views/` | layout output (GDS through KLayout), LEF, Liberty characterisation |
| `src/checks/` | DRC, LVS, extraction, simulation, abutment, kit-XOR and LEF-against-GDS graders |
| `src/driver/` | driver sizing: sweeps the kit's corners with ngspice, searches slices/switches/resistor |
| `driver/` | `sizing/sizing.in` (the designer's choices), `sizing/*.cir` (benches), `sizing.conf` (the generated design) |
| `klayout/` | KLayout Python: the PCell-based cell generator |
| `checks/` | KLayout Python and Magic Tcl used by the graders |
| `labs/<lab>/` | the graded labs: `README.md` (the assignment), `lab.conf` (checks, limits, hints), `expected.md` (the reference's report, written by `make`); index in [labs/README.md](labs/README.md) |
| `views/liberty/` | SPICE bench templates and settings of the Liberty characterisation |
| `lib/` | Liberty per corner and the Verilog library (committed, written by `make`) |
| `tests/` | `run.sh` and `cases/` (damaged copies are made by script at test time) |

Outputs (never committed): `build/gds/<cell>.gds`, `build/reports/<cell>.json`,
`build/reports/summary.md`, run folders under `build/runs/`.

## Cells

Inverters `gsl_inv_{1,2,4}`, buffers `gsl_buf_{1,2,4}`, `gsl_tiehi`, `gsl_tielo`, `gsl_tap`,
fillers `gsl_fill_{1,2,4}`; transmission-gate multiplexers `gsl_mux2_{1,2}` and the 4:1 `gsl_mux4_1` (composed by `cell.conf`
`parts` of two unbuffered TG muxes `gsl_tgmux2` and `gsl_mux2_1`: no flat placement fits, docs/template.md,
"Capacity of the channel"); tri-state inverters
`gsl_einvn_{1,2,4}` and buffers `gsl_ebufn_{1,2,4}` (active-low enable). Clocked: the D latch `gsl_latn_1`
(transparent while `GN` = 0) and the clocked 2:1 serialiser `gsl_ser2_1` (half-rate `D0`, `D1`
launched after the rising edge of `CK`; `D1` retimed by the latch, so `X` = `D0` while `CK` = 0 and
the held `D1` while `CK` = 1; composed of `gsl_latn_1` and `gsl_mux2_1` by `cell.conf` `parts`).
Cells of kind `clocked` (cell.conf `clock` names the clock pin) are simulated with a clocked PRBS7
sequence sampled before every clock edge against the Verilog model, plus a `glitch` check; their
Liberty entries are sequential (a `latch` group, below) and both are in `gsl_block`. Cells are tapless; place
`gsl_tap` at most every 38.40 µm.
Driver (issues 5 and 14): pull-up / pull-down segments `gsl_segpu`, `gsl_segpd` (switch on the driver supply
VDDX / VSSX, which enters on Metal3 stripes, in series with a kit `rppd` placed by the solver; sizes from
`driver/sizing.conf`), the predriver `gsl_pdrv`, the slice `gsl_slice` (tap + predriver + both
segments, composed by `cell.conf` `parts`, joined on Metal3), the tiled-driver lab's 8-slice array `gsl_drv8`
(2 rows of 4) and the full driver `gsl_drv<n>` (n/4 rows of 4, n from `driver/sizing.conf`, written by
`driver/array.py`, which `make` runs after the sizing). Both arrays are drawn by `klayout/gen_array.py` with the
output bus and driver supply on thick metal up to a TopMetal2 strip per column, fed by a binary TopMetal2 tree
from the **PAD pin: the tree's root tab below the middle of the array, where a pad connects; every driver figure
is measured from it** ([docs/driver-floorplan.md](docs/driver-floorplan.md)). Every driver cell and array is
extracted by Magic **with its wiring resistance** (`extresist`, the kit rppd model with `postsim=1`, each port
moved to its pin), and every driver figure comes from that R+C netlist: the segments' and slice's Z and
`series_r` (against the hand CDL plus the cell's measured leg wiring, `series_r_wire`), the arrays' `tiling`,
`routes` (per-tile shapes, and each slice's bus resistance to the PAD pin: at most `bus_r_max`, spread at most
`bus_spread_max`, `driver/array.conf`), the full driver's output impedance per thermometer code at tt and ss with
**one code for pull-up and pull-down** (`zcode_tt`, `zcode_ss`), its standby leakage (`leak_standby`, below),
electromigration and IR drop against the kit's current-density table (`em_ir`, `driver/em.conf`), and the
datasheet. The full driver is also the block `lef/gsl_drv.lef` (PAD on TopMetal2, VDDX/VSSX on TopMetal1).
Measured by `make` (2026-12-17, reports in `build/reports/gsl_drv40.json`): the full driver
`gsl_drv40` is 140.16 x 53.40 µm (10 rows of 4 slices, 37.80 µm, and the 15.60 µm tree below), its PAD pin the
2 x 2 µm TopMetal2 tab at (70.6..72.6, -15.6..-13.6) µm; bus resistance from every slice to it 0.350..0.359 Ω
(spread 2.5 %; limits 1 Ω, 5 %); one trim code for both sides, tt code 29 (pull-up 51.69 Ω, 0.97 LSB;
pull-down 50.01 Ω) and ss code 35 (50.67 Ω, 0.47 LSB; 49.09 Ω, 0.62 LSB), 5 codes of headroom above the ss code;
at mos_ff / res_bcs / 1.32 V / -40 °C each slice draws 0.20 mA DC and up to 0.40 mA RMS (VDDX, toggling at
12 Gb/s), the most loaded element at 66 % of the kit's limit (a slice's 0.2 µm Metal2 finger strap on VDDX), and
the IR drop is 1.19 mV on VDDX and 2.55 mV on VSSX (limit 26.4 mV, 2 % of VDD). The tt code's 0.97 LSB is the
pull-up leg's wiring being 21 Ω more than the sizing assumed (driver/sizing/sizing.in): the sizing-from-layout
loop is not closed yet. The sizing's goal (1/2 LSB at all 135 corners) is in [docs/not-met.md](docs/not-met.md).
Slew control (the lecture's segmented-driver slew control; design in
`driver/slew.conf`: T = 0.6 UI at 5 Gb/s = 120 ps, G = 2 slew groups): the predriver is checked for
its transition into the segments' gates (`slew`, window in `labs/predriver/lab.conf`), and the delay
cell `gsl_dly_1`, which delays the second group's data, for a delay of T/G within 10 % (`spacing`,
limit in `labs/segment_delay/lab.conf`); both on the extracted netlist at tt, with the loads given by
the `slew_load` / `spacing_load` lines of the cell's `cell.conf` (the load cells' hand CDLs).
`docs/driver-datasheet.md` (regenerated by `make`, committed) is the
driver's datasheet at tt and ss: swing into a 50 Ω far-end termination (single-ended and differential), supply
current, delay, rise/fall time and the maximum toggle rate (PRBS7 eye, open = height ≥ 50 % of the swing and width
≥ 50 % UI) into a stated 200 fF pad and a 50 Ω line; the driver is the R+C extracted `gsl_slice` at the one shared
trim code chosen from the array's `zcode`, in its two slew groups behind the designed front end (a `gsl_buf_4`
fan-out per group, the second group's data through `gsl_dly_1`); beside it the same slices driven straight from an ideal source, so the front end's share shows (benches and
settings in `driver/datasheet/`, one ngspice run per corner, rate and front end, in parallel: 46 runs. With
`build/gaslice datasheet -j 8` on 8 cores, 2026-12-17: 424 s wall and 3194 s of runs for the earlier lone-slice
model with nothing else running; 893 s wall and 6760 s of runs for the unit-cell model, with a clean-clone CI
running beside it. In `make` it runs beside the comparison and Liberty stages. The slices are the array's unit cell (`klayout/gen_array.py` at 1 x 1: one slice with the
array's own landing, stacks and straps), R+C extracted. At DC the model matches the R+C array within 0.1 mV. Behind the front end (per group a `gsl_buf_4` root driving 4 `gsl_buf_4` leaves, each leaf on 5 slices' D:
`fanout_leaves` in `driver/slew.conf`) the maximum toggle rate is 3 Gb/s at tt and 2 Gb/s at ss, against 5 and 3
behind an ideal source (the datasheet; the slices' D pins, about 9 µm of gate each, still load the leaves: larger
leaf buffers are the next step). With one `gsl_buf_4` per group of 20 slices it was 2 and 1 Gb/s. `docs/comparison.md` (regenerated by `make`) sets each beside its
kit counterpart.

Standby leakage of the driver (`leak_standby`, limits in `driver/array.conf`), on the full driver
`gsl_drv<n>` and on the tiled-driver lab's 8-slice part `gsl_drv8`: every slice disabled (EN = 0),
D = 0 and D = 1, PAD held at VSS, at VDD/2 and at VDD, on the extracted array at the hot corner of
`labs/tristate/lab.conf` (mos_ff, 1.32 V, 125 °C). In the link, the far-end termination to VDD/2 parks
a disabled PAD at VDD/2; another driver on the line can hold it at either rail, so the check covers all
three. The reference is the kit's tri-state buffers (`leak_ref_cells`: sg13g2_ebufn_8, _4, _2), from the
kit's own netlist in the same bench, in the count of equal total drive. That count is measured, not
guessed: at the sizing operating point (tt, 50 Ω to VDD/2) the check measures the output impedance of
our array with every slice on (mean of pull-up and pull-down) and of 1 to 2n of each kit cell, and takes
the nearest (cell, count); a part of m slices is matched at the termination 50 Ω x n/m. The limit is the tri-state lab's 2x. Measured 2026-12-17 (`make`, on the R+C extraction, reports in
`build/reports/gsl_drv40.json`, `gsl_drv8.json`): gsl_drv40 36.8 Ω against 57 x sg13g2_ebufn_2 (37.2 Ω), worst
ratio 1.12x (D = 0, PAD at VSS: 1.92 µA against 1.71 µA); gsl_drv8, matched at its slices' operating point in
the full driver (termination 50 Ω x 40/8), 183.7 Ω against 3 x sg13g2_ebufn_8 (172.5 Ω; 6 x ebufn_4 and
12 x ebufn_2 tie with it within 1e-4, and on a tie the check takes the larger cell), worst 1.96x (D = 0, PAD at
VDD/2: 355.56 nA against 181.68 nA). That margin is the low-leakage predriver's (`cells/gsl_pdrv/gsl_pdrv.cdl`:
the enable devices that are off in standby are stacked or narrowed); with the earlier predriver it was 2.23x.

## Views

`lef/gaslice.lef` (committed, rewritten by `make` from the placer's geometry): our SITE
`GslSite`, one MACRO per cell, signal pins on Metal2 with their drawn shapes, rails as ABUTMENT
ports on Metal1, OBS for every other Metal1/Metal2 shape.

`lib/gaslice_tt_1p20V_25C.lib`, `lib/gaslice_ss_1p08V_125C.lib`, `lib/gaslice_ff_1p32V_m40C.lib`
(committed, rewritten by `make`): Liberty characterised by the tool (`src/views/liberty.cpp`) driving
ngspice on each cell's Magic-extracted netlist (`build/runs/<cell>/ext/cell.spice`, from the checks),
at mos_tt 1.20 V 25 °C, mos_ss 1.08 V 125 °C and mos_ff 1.32 V −40 °C. NLDM 7 slews × 7 loads
(loads scale with the drive) for cell_rise/cell_fall/rise_transition/fall_transition of every arc,
three_state_enable and three_state_disable arcs with rise and fall, pin
capacitance (rise/fall), leakage per input state (tri-stated states with the output held at either
rail), pg_pins; tap and filler cells with area, `dont_touch`/`dont_use` (fillers `is_filler_cell`).
Arcs and functions come from each cell's Verilog model. The SPICE benches are templates in
`views/liberty/` (settings: `views/liberty/liberty.conf`); one ngspice run covers the whole table of
one arc in one input state (a `.control` loop over the 49 points), runs go `-j` at a time. Numbers
are rounded to 4 significant digits and cells follow `cells/ORDER`, so a rerun on the same netlists
is byte-identical (`build/gaslice liberty --out DIR` re-characterises from the last `make`).
`lib/gaslice.v` collects every cell's Verilog model.
Internal power: `internal_power` with `rise_power`/`fall_power` (pJ, same 7 × 7 index) for every
combinational arc and for the enable edge of every tri-state arc, at every corner. Convention: the
energy drawn from VDD over the edge (`INTEG i(vdd)`) minus, on a rising output, the load's
C_load·VDD² — the switching energy of the load is excluded, as the timing tool adds ½·C·VDD² per
transition itself; the input pin's charge is not counted (it is the driving cell's), and neither is
the charge through the pins of the other inputs: a side input at 1 sits on its own source `Vhi`, not on
the supply `Vdd` (until 2026-12-16 it sat on `Vdd`; on the benches of 1af52c8, `gsl_mux4_1` A0 -> X with
A1 tied to 1 drew 1.05 fC more from `Vdd` on the falling edge than with A1 at 0, 7 % of that edge's
charge, which was the A1 pin's, not the cell's). A segment's or
slice's driver supply (VDDX/VSSX) sits on the same rails in the bench, so its energy is included.
Tri-state arcs: the enable edge (delay, transition, energy, input charge) on the loaded output over the
7 × 7 table (`views/liberty/arc_tristate*.spice`), the disable edge in its own bench with the output
clamped to VDD/2 (`views/liberty/arc_disable*.spice`), one point per input slew: it does not depend on
the load, so each row of the table repeats its slew's value (until 2026-12-16 the clamped copy ran in
the same deck at all 49 points, which doubled the devices of every point for 7 values).
Side states: an arc's table is the maximum over the input states that sensitise it. States that differ
only in logical don't-cares (A1..A3 of `gsl_mux4_1` for A0 -> X, the unselected data input of a mux2)
are first run at the table's four corners only; then each state not yet covered is characterised in full
and covers every later state of its group whose delays, transitions, input charge and supply charge are
within `merge_tol` (1 %) of its own at all four corners (`views/liberty/liberty.conf`). What covers what,
with the measured spread, is a comment in the Liberty cell (`/* A0 -> X: state 0 covers 2 4 6 ... */`,
state bit i = input i) and a line of `build/runs/liberty/merges.tsv`; `test_liberty_state_merge` checks
them, and `test_liberty_spot_covered` runs every covered state afresh (its own bench, at the table's
middle point and at slew 7 / load 1) and requires it within 2 % of the table or below it (measured: 141
covered states at the three corners, none over the table by more than 0.1 %; with `merge_tol 100` the same
check fails on `gsl_mux4_1` S0 -> X, up to +5.4 %). Electrically distinct states stay apart by measurement, not by rule: `gsl_mux4_1`'s 16 S0 -> X
states differ by up to 7-21 % in delay or transition at the corners (the unselected first-level mux
moves with S0) and every pair by over 1 % in some quantity (the closest pairs, 0.1-0.2 % apart in timing,
by 1.0-1.6 % in supply charge), so all 16 are run in full at every corner, while within A0..A3 -> X and
S1 -> X the covered states are within 0.9 % (merges.tsv of `make`, 2026-12-16).
Reproducibility: these integrals once differed in the 4th digit between two clean builds. Measured
cause: Magic writes an extracted netlist's coupling capacitors in an order that follows memory
addresses (the same flat GDS extracted from a folder with a longer path gave the same capacitors in
another order, and with their two nodes swapped), ngspice then orders its matrix differently and
accepts slightly different time steps, and the integrals over those steps moved: of the 45 tt arc
benches run on the netlists of two builds (2026-12-16), 26 gave different numbers, up to 1.5e-3
relative in a supply energy (gsl_mux2_1) and 8.5e-3 in an input charge (the pin capacitance), while
delays and slews were identical. ngspice itself is deterministic: 26 tt benches rerun on the same
netlist gave every measured value identical. After canonicalising, the netlists of the two builds are
byte-identical for all 19 characterised cells with devices (raw: 14 of 19 differed). So the extraction now writes the
C lines canonically (nodes in name order, lines sorted, renumbered; `canonical_caps` in
`src/checks/checks.cpp`; Magic's raw output stays in `ext/cell.magic.spice`).

Arrays (kind array, e.g. gsl_drv8) get no entry: they are copies of gsl_slice, which has one.

Clocked cells (kind `clocked`) are modelled as one latch, transparent while the clock pin
(cell.conf `clock`) is 0, with the data pin cell.conf `latch_data` and the output a function of
the inputs and the latch state `IQ` (cell.conf `latch_function`): `gsl_latn_1` is
`latch (IQ, IQN) { enable : "!GN"; data_in : "D"; }` with `Q = IQ`; `gsl_ser2_1` is the latch on
`D1` (enable `!CK`) with `X = (CK&IQ) | (!CK&D0)`, the mux of the cell, so OpenSTA times `D0 -> X`
and both clock edges to `X`, and checks `D1` against `CK`. Arcs: the data inputs that pass to the
output while the clock is 0 get `combinational` arcs (`D -> Q` of the latch, `D0 -> X`), benched like
the logic cells with the clock at 0; a clock edge that moves the output with the data static gets a
`rising_edge` / `falling_edge` arc from the same bench with the clock switching (`CK -> X`: the rising
edge selects the held `D1`, the falling edge `D0`); where no such edge exists (the latch), the
opening edge is benched with the data changed while the latch was closed
(`views/liberty/clocked_open*.spice`: `GN -> Q`, `falling_edge`). Internal power per arc as above
(the clock's two edges in one group). Leakage: every input state, and with the clock at 1 both
stored values, named by the output in `when` (`D&GN&Q`); the stored value is set by a DC sweep that
closes the latch on it (`views/liberty/leakage_clocked.spice`). Setup and hold
(`setup_rising` / `hold_rising` of the data pin against the clock's closing edge, rise and fall
constraints, 3 × 3 tables over slews 1, 4 and 7 of the clock and the data, `constraint_slews` in
`liberty.conf`; the closing edge of an active-low enable is its rising edge, hence `_rising` where an
active-high latch has `setup_falling`): one ngspice run per table searches each point's data edge by
bisection inside its `.control` loop (`views/liberty/constraint*.spice`) to 1 ps, measured from the clock's 50 % crossing
to the data's. Setup pass criterion: the new value is captured (the output ends within 2 % of VDD of
the new rail with the clock high) and its output crossing comes no later than 1.1 × the delay with
the data 0.5 ns + half of both ramps early (measured from the data edge for the latch, whose output follows the
data while transparent; from the clock edge for the serialiser, whose output shows the latch only
after it); the setup is minus the latest passing edge. Hold pass criterion: the output never leaves
its old rail by more than 10 % of VDD; the hold is the earliest passing edge. Each point after the
first starts from a ±32 ps bracket around the previous point's edge (checked at both ends, else the
whole range). With a slow clock ramp the 10 % pushout is reached gradually, so those setup values
move by tens of ps with the simulator's step (a rerun with the same settings is byte-identical).
Time to characterise every cell at every corner on 4 cores (issue 4 asks for under 10 minutes): **469 s**
(7 min 49 s). `taskset -c 0-3 build/gaslice liberty -j 4 --out /tmp/lib4c` after a `make`, 2026-12-16
17:40-17:48 UTC, nothing else running: 29 cells at tt, ss and ff, 555 ngspice jobs, 1874 job-seconds
(1840 s user CPU), output byte-identical to the `lib/` that `make` wrote with 8 jobs. The run writes
`build/runs/liberty/times.tsv` (seconds per ngspice job, slowest first): `gsl_mux4_1` takes 756 job-seconds
(67 arc states run in full, 584 s; 192 corner probes of 0.8 s, 153 s), `gsl_ser2_1` 283 (setup/hold bisections), `gsl_latn_1`
135, `gsl_slice` 116, the other 25 cells 584. Before the side-state merging and the separate disable
bench the same command took 813 s (3240 job-seconds, of which `gsl_mux4_1` 1774: all 65 states of every
corner in full), measured 2026-12-16 15:15 on the same machine kind; with the merging alone, 512 s.
In `make` the stage runs `nproc` jobs (240 s on 8 cores, summary table).
The tests check that OpenSTA reads each file without a
warning, that `lib/` equals what `make` wrote and a rerun is byte-identical, and that a fresh ngspice
bench of one arc per cell at tt and ss lands within 10 % of the table (measured: within 0.6 %;
for the clocked cells a clock edge arc, `GN -> Q` and `CK -> X`: within 0.2 %, 2026-12-16).
## The ORFS block (`block/`)

`make` also builds `gsl_block` (`block/gsl_block.v`): a small transmitter slice hand-instantiated from
gaslice cells only (two lanes of 2:1 serialising `gsl_mux2`, a clocked lane on the clock `ck`
(the serialiser `gsl_ser2_1` onto `outs`, and the latch `gsl_latn_1` holding its low-half bit onto
`outq`), a training-pattern mux on `gsl_tielo`/
`gsl_tiehi`, a `gsl_mux4_1` over the four data bits whose S1 passes an unbuffered `gsl_tgmux2`, inverter and buffer chains, six `gsl_einvn`/`gsl_ebufn` taps onto two shared lines,
and a pull-up and a pull-down driver segment `gsl_segpu`/`gsl_segpd` on a pad, gated by the
predriver `gsl_pdrv`, with one whole `gsl_slice` in parallel on the same pad, enabled by `drv_en`),
placed and routed by OpenROAD through `$FLOW_HOME`'s Makefile on the ihp-sg13g2 platform, on rows
of `GslSite`, tapped with `gsl_tap` and filled with `gsl_fill_*` (`block/run.sh`, outputs in
`build/block/`, summary in `build/reports/block.md`). It then writes the routed netlist as CDL
(OpenROAD `write_cdl` with the cells' own CDLs), times the block with OpenSTA at tt and ss on
`lib/` (`block/constraint.sdc`: a virtual clock for the combinational paths, the clock `ck` of the
clocked lane, 2 ns; OpenSTA times the serialiser-to-latch path as a latch path with time borrowing,
so its max slack reads 0.000 with the borrowed time listed), and runs the kit DRC (`run_drc.py --no_density --mp=N`) on the routed GDS and the kit LVS
(`run_lvs.py`, flat) against that CDL. `tests/cases/test_block_*.sh` check the results.
The clock `ck` gets no clock tree: it drives two clock pins straight from its port and the netlist
stays as written, so `block/cts_pre.tcl` takes the clock out of the constraints for the CTS step
and `block/cts_post.tcl` reads them again (timing with an ideal clock).
`test_block_flow.sh` requires every cell of `cells/ORDER` in the routed block but arrays (`kind
array`, named with that reason): a new row cell joins the block with one instance line in
`block/gsl_block.v` (a cell on the driver supply — any master with a `VDDX` pin — is placed and
strapped by `block/segments.tcl` without further edits). Every logic cell is placed with one free
site on either side (`block/pad.tcl`): abutted, two cells with Metal2 pins on their edge tracks
left the detailed router a Metal2 spacing violation.
Arrays are not row cells: `gsl_drv8` and `gsl_drv<n>` are tiled `gsl_slice`s in mirrored row pairs (no Liberty
entry of their own; `gsl_slice` is in the block, and neither array is in `lef/gaslice.lef`). `gsl_drv<n>` is a
macro: a user adds `lef/gsl_drv.lef` (CLASS BLOCK) to `ADDITIONAL_LEFS`, places it with `MACRO_PLACEMENT_TCL`
(`place_macro`), connects the pad to its PAD tab (TopMetal2, bottom middle) and VDDX/VSSX to the ends of its
TopMetal1 supply straps (top and bottom edges); it is timed as a black box. The data and enable pins of its
inner rows are not yet brought to the block's edge (docs/driver-floorplan.md).

No kit cell is used: the platform's kit cells are `DONT_USE`, the netlist is kept as written (the
test compares the routed netlist with `gsl_block.v`), and taps and fillers are ours. The LVS layout
is the routed GDS with the text labels of the cells below the top removed (geometry untouched):
the cells are tapless, so the deck must run flat, and flat it would join each cell's pin labels into
the top net names (`TE_B|en_b[1]`), which its strict port check cannot match
(`block/top_labels.py`).

### gaslice in your own ORFS design

After `make` (it writes `build/gds/gaslice.gds`, every cell with its sub-cells renamed apart), add
to your ihp-sg13g2 `config.mk` (`GASLICE` = this repository):

```make
export ADDITIONAL_LEFS      += $(GASLICE)/lef/gaslice.lef
export ADDITIONAL_GDS       += $(GASLICE)/build/gds/gaslice.gds
export ADDITIONAL_TYP_LIBS  += $(GASLICE)/lib/gaslice_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(GASLICE)/lib/gaslice_ss_1p08V_125C.lib
override export PLACE_SITE   = GslSite
export FILL_CELLS            = gsl_fill_1 gsl_fill_2 gsl_fill_4
export TAPCELL_TCL           = $(GASLICE)/block/tapcell.tcl
export GSL_TAP_PITCH         = 38.40
```

Plain `ADDITIONAL_LIBS` does not reach timing on this platform (only synthesis black-boxing); the
platform sets `PLACE_SITE = CoreSite` after your file, hence `override`. `block/tapcell.tcl` puts a
`gsl_tap` at each row's start, every `GSL_TAP_PITCH` µm (`tap_max_pitch` of `tech/gaslice.tmpl`)
and at the row's end; the kit has no tap cell, and gaslice cells are tapless. These lines make every
row `GslSite`; a design that mixes in kit cells (site `CoreSite`) is not what `gsl_block` tests, and does not work yet:
`make` sets every cell between the kit's own cells (`kit_abutment`, issue 15) and the kit DRC finds errors at each
boundary (pSD.j, pSD.d1: the template's row edges are not the kit's), a row of `docs/not-met.md`. A core under about
100 µm also needs a power grid of its own (the platform's TopMetal ring does not fit):
`block/pdn.tcl` is one (Metal1 rails fed from a Metal4/Metal5 ring). The driver segments carry
their own supply `VDDX`/`VSSX` on Metal3 stripes that join when segments abut; your flow must wire
them: `block/segments.tcl` (POST_TAPCELL_TCL) places them abutted in one row and drops a Metal4
strap per supply from the stripe to a block pin.

## The placer model, in short

Each finger (a CDL device with `ng=N` is N fingers) sits on a gate column `x0 + k·pitch`, where the
pitch is the PCell's finger pitch (Cnt.a + 2·Cnt.f + Gat.a). Neighbouring fingers of one row share a
diffusion only if the nets there are equal and the widths equal (Gat.d), else they keep a break
(Act.b). An NMOS and a PMOS finger in one column share the poly (same gate net) or form a cut
column. Every signal net gets a Metal1 segment on one of the two channel tracks (its gate contact,
its S/D strips and its Via1 land there), may use a Metal2 strap over each device row, and may own a
Metal2 riser (a port's riser is its pin). Spacing constraints are the kit rules by name (M1.b,
Gat.b, M2.b, Act.b, M1.d, M1.c1, V1.c1). Objective: width in sites (the UNSAT query at one site
fewer is the proof; widths are tried upward from the arithmetic bound), then wire length by an
anytime descent within a fixed z3 resource budget.
