// Liberty and Verilog library views of the gaslice cells.
//
// Liberty: NLDM tables (slews x loads from views/liberty/liberty.conf) for every arc, pin
// capacitance, leakage per input state, three_state enable / disable arcs and internal power;
// clocked cells as one latch (cell.conf clock, latch_data, latch_function) with clock edge arcs and
// setup / hold tables found by bisection (views/liberty/constraint*.spice),
// characterised by ngspice on each cell's Magic-extracted netlist (<build>/runs/<cell>/ext/cell.spice,
// written by the checks of `gaslice all`). The SPICE benches are the templates in views/liberty/;
// one ngspice run covers the whole table of one arc (and one input state), runs go `jobs` at a time.
// Output is written deterministically: fixed rounding (4 significant digits), cells in cells/ORDER.
#pragma once
#include <set>
#include <string>
#include <vector>

#include "core/cell.h"
#include "core/template.h"

namespace gsl {

struct LibertyCell {
  CellSpec spec;
  double width_um = 0, height_um = 0;
  std::string netlist;  // extracted netlist; unused for tap and fill cells
};

// Characterises every cell at the corners of views/liberty/liberty.conf (all, or only those named in
// `only`, comma-separated) and writes <outdir>/<library name>.lib per corner. Run folders under
// rundir. Returns "" on success, else what failed (the files of corners that ran are still written).
std::string write_liberty(const Env& env, const std::vector<LibertyCell>& cells, const std::string& outdir,
                          const std::string& rundir, int jobs, const std::string& only = "");

// Cells that get a Liberty entry: all but arrays (kind array: N copies of a characterised cell
// side by side; its 2N inputs are timed through that cell's entry).
bool liberty_kind(const CellSpec&);

// Every cell's Verilog model in one file, in cells/ORDER.
std::string verilog_library(const std::vector<CellSpec>& cells);

// `gaslice liberty [-j N] [--out DIR] [--corners tt,ss] [--cells a,b]`: characterise from the extracted netlists
// of an earlier `gaslice all` (areas from <build>/place/<cell>.json). With --out the run folder is DIR/run (never
// the build's own); with --cells only those cells (and no gaslice.v). Exit 0 on success.
int cmd_liberty(const Env& env, int jobs, const std::string& outdir, const std::string& corners,
                const std::set<std::string>& only_cells = {});

}  // namespace gsl
