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
with CMake into `build/`. `.ci/run` runs `make test` (which runs `make` first).

Measured here (4 cores): `make` from a clean clone about 2 min; `make test` adds about 30 s.
CI total time: see the last line of `.ci/run`'s output (under 5 minutes on this machine).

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
build/gaslice all [-j N]                          # what make runs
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
| `src/views/` | layout output (GDS through KLayout) |
| `src/checks/` | DRC, LVS, extraction, simulation, abutment graders |
| `klayout/` | KLayout Python: the PCell-based cell generator |
| `checks/` | KLayout Python and Magic Tcl used by the graders |
| `tests/` | `run.sh` and `cases/` (damaged copies are made by script at test time) |

Outputs (never committed): `build/gds/<cell>.gds`, `build/reports/<cell>.json`,
`build/reports/summary.md`, run folders under `build/runs/`.

## Cells

Inverters `gsl_inv_{1,2,4}`, buffers `gsl_buf_{1,2,4}`, `gsl_tiehi`, `gsl_tielo`, `gsl_tap`,
fillers `gsl_fill_{1,2,4}`. Cells are tapless; place `gsl_tap` at most every 38.40 µm.
