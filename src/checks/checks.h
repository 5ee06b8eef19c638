// Grading of generated cell layouts: kit DRC, kit LVS, Magic extraction + ngspice simulation
// against the cell's own Verilog model, DC tests for tie/tap/fill cells, and a 2-row abutment DRC.
//
// Cells are tapless, so every check runs on a FLAT layout "tap | cell | tap" (checks/tapped.py)
// whose top cell carries the cell's name; the hand CDL is then used unchanged. The tap GDS is
// gsl_tap.gds next to the cell's GDS (else <env.build>/gds/gsl_tap.gds).
// Every check writes only inside the given rundir; logs stay there.
#pragma once
#include <functional>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "core/cell.h"
#include "core/template.h"

namespace gsl {

struct CheckResult {
  std::string name;    // drc | lvs | sim_tt | sim_ss | dc_tt | dc_ss | tap_ties | fill_nodev | abutment
  bool pass = false;
  std::string figure;  // short measured figure, e.g. "0 errors", "4/4 vectors"
  std::string detail;  // on failure: failing rule, cell, coordinate (um) or reason
  double seconds = 0;  // wall time of the check
  // measured numbers for reports and labs, e.g. {"delay_ps", 45.2} (sim_*), {"leak_A", 3e-9} (leak_hot)
  std::vector<std::pair<std::string, double>> nums;
};

struct InputProblem {
  bool bad = false;
  std::string reason;
  // prBoundary (189/4) of the cell, um; has_boundary false when the cell has none
  bool has_boundary = false;
  double width_um = 0, height_um = 0;
};

// Top cells of a GDS file (about 0.2 s); on a file that is missing, empty, not GDS or unreadable,
// returns false with the reason.
bool gds_top_cells(const std::string& gds, std::vector<std::string>& tops, std::string& why);

// Cheap input sanity (about 0.2 s): not a GDS / unreadable / empty / no cell named like the cell /
// a pin of the CDL (and VDD, VSS) without a text label / a coordinate off the 5 nm grid.
InputProblem validate_input(const CellSpec&, const std::string& gds);

// an array cell that is the full driver (cell.conf "driver 1", written by driver/array.py): it also gets
// zcode_tt / zcode_ss (output impedance per code on the extracted array, limit in driver/array.conf) and
// is written as the block lef/gsl_drv.lef
bool is_driver_array(const CellSpec&);

// kind logic: drc, lvs, sim_tt, sim_ss
// kind tristate: drc, lvs, sim_tt, sim_ss (driven vectors only), z_tt, z_ss, leak_hot
//   z_<c>:    every state the model gives z, output pulled to VDD and to VSS through z_pull_ohm:
//             the output within z_rail_frac*VDD of the rail, each supply pin's current < z_iddq_<c>
//   leak_hot: the z states at hot_corner, output held at either rail; per A value the worst
//             supply-pin current must be <= leakage_multiple x the kit cell of its 'ref' line
//   (all limits from labs/tristate/lab.conf)
// kind tie:   drc, lvs, dc_tt, dc_ss   (output level under 10 uA to the opposite rail)
// kind tap:   drc, lvs, tap_ties        (layout tap | tap; NWell -> VDD, substrate -> VSS in Magic's extraction)
// kind fill:  drc, lvs, fill_nodev      (no device in the extracted netlist)
// For tap and fill, "lvs" compares Magic's extraction with the hand CDL (no devices, ports = CDL
// pins, no port shorted): the kit LVS deck cannot compare a circuit without devices.
// Every kind also: kit_xor (checks/kit_xor.py): Activ, GatPoly and Metal1 of the cell XORed against
//   every kit standard cell of the same prBoundary footprint, as drawn and mirrored in x; fails when
//   one is equal (the layout is a kit cell).
// DRC runs in a thread in parallel with the rest (about 10 s wall in total).
// progress (optional) is called once per finished check, in the order they finish.
// only (optional, `check --only`): an array runs just these of its checks (the extraction they need
// included); other kinds run all and the caller keeps these. A test that looks at one figure of the full
// driver then pays for that one (each of its checks runs ngspice over the whole R+C array).
std::vector<CheckResult> run_cell_checks(const CellSpec&, const Template&, const Env&,
                                         const std::string& gds, const std::string& rundir,
                                         const std::function<void(const CheckResult&)>& progress = nullptr,
                                         const std::set<std::string>& only = {});

// All cells side by side between taps (a tap inserted whenever tap_max_pitch would be exceeded),
// plus a second row in reverse order mirrored with pya.Trans M0 at y = 2*row_height, sharing the
// VDD rail, plus a third row in the same order mirrored with M0 at y = 0 (below the first), sharing the
// VSS rail (OpenROAD rows alternate); pass = 0 kit DRC errors. The tap cell itself is not repeated in the list.
CheckResult run_abutment_check(const std::vector<CellSpec>&, const Template&, const Env&,
                               const std::string& gds_dir, const std::string& rundir);

// Every cell beside the kit's own cells (issue 15; checks/tapped.py mode=kit_abut): one row of kit cell | cell |
// kit cell | cell ..., with a row of kit cells mirrored about VDD above it and one mirrored about VSS below it,
// the kit's layouts read from its library at run time. pass = 0 kit DRC errors; the detail gives the rules and,
// per cell, the errors at its place in the row.
CheckResult run_kit_abutment_check(const std::vector<CellSpec>&, const Template&, const Env&,
                                   const std::string& gds_dir, const std::string& rundir);

// A block LEF of a layout alone (checks/lef_block.py: SIZE = prBoundary, each pin the metal under its labels,
// every other metal an obstruction) written to out_lef, with the pin layers judged (output pin out_pin); returns
// the script's report ("bad ..." lines, "ok 1" when none).
std::string block_lef_from_layout(const CellSpec&, const Env&, const std::string& gds, const std::string& out_pin,
                                  const std::string& out_lef);

// lef_gds (checks/lef_gds.py): every MACRO of the LEF against <gds_dir>/<macro>.gds: SIZE = prBoundary,
// every PIN rect on its layer's drawn metal and holding that pin's label, every OBS rect on drawn
// metal, and all drawn Metal1/Metal2 covered by the LEF's rects. pass = no finding.
CheckResult run_lef_check(const Env&, const std::string& lef, const std::string& gds_dir, const std::string& rundir);

// {"cell": ..., "pass": all passed, "seconds_sum": sum of check times (DRC runs in parallel, so wall is less), "input_problem": reason or null,
//  "checks": [{"name","pass","figure","detail","seconds"}, ...]}
std::string report_json(const std::string& cell, const std::vector<CheckResult>&,
                        const InputProblem& input = InputProblem());

std::string json_escape(const std::string&);

// ---- simulation helpers, shared with the Liberty characterisation (src/views/liberty.cpp)

// A Magic-extracted netlist (<rundir>/ext/cell.spice): its one subckt, port order, device counts.
struct Netlist {
  std::string path, subckt;
  std::vector<std::string> ports;
  int devices = 0;
  int wires = 0;     // wiring resistors (an R+C extraction)
  bool rc = false;   // extracted with the wiring resistance (Magic extresist)
  std::map<std::string, int> fingers;  // "sg13_lv_nmos w=740 l=130" (nm) -> count; Magic writes one device per finger
};
// Reads an extracted netlist: one subckt, its ports, device and finger counts.
bool parse_netlist(const std::string& path, Netlist& nl, std::string& err);

// The driver array's unit cell for the datasheet's model: one slice with the array's own output and supply
// structure above it (klayout/gen_array.py at 1 row x 1 column: the landing, the via stacks, the straps, a
// TopMetal2 strip and its tab), drawn, flattened between taps and extracted with R+C into dir (the same
// extraction as the arrays'); its netlist in nl. Ports: D0, EN0, PAD, VDDX, VSSX, VDD, VSS.
bool extract_unit_cell(const Env& env, const std::string& tile, const std::string& dir, Netlist& nl, std::string& err);

// One input combination of a cell and what its Verilog model gives (0/1, -1 = x/z).
struct Vec {
  std::vector<int> in, out;  // 0/1, -1 = x/z
};
// Runs the cell's Verilog model (Icarus) for every input combination; input k = bit k of the index.
bool model_vectors(const CellSpec& spec, const std::string& dir, std::vector<Vec>& vv, std::string& err);

// Runs ngspice -b on deck (written to dir/deck.cir) with the kit's .spiceinit; returns every
// printed "s_<name> = <value>" line as meas[name] (lower case). single_thread: one ngspice thread.
bool ngspice(const Env& env, const std::string& dir, const std::string& deck,
             std::map<std::string, double>& meas, std::string& err, bool single_thread = false);

// One cell for the kit comparison: its spec, placed area and extracted netlist (from run_cell_checks'
// run folder <rundir>/ext/cell.spice), and its leak_hot figure if any.
struct CompareCell {
  CellSpec spec;
  double area_um2 = 0;
  std::string netlist;
  std::string leak_hot;
};
// docs/comparison.md: for every 'ref' line of labs/tristate/lab.conf whose cell is given, area, data-input
// delay, input capacitance and leakage (enabled / tri-stated) at tt and ss, for our extracted layout,
// our hand CDL, the kit's spice netlist (same bench, one ngspice run per cell and corner) and the kit
// Liberty; plus the hot-corner evidence (lab 'candidate' corners) and generated sentences. Writes
// only into rundir and out_md. pass = every bench ran and the configured hot corner is the
// highest-leakage candidate.
CheckResult run_comparison(const std::vector<CompareCell>&, const Env&, const std::string& rundir,
                           const std::string& out_md, int jobs);

}  // namespace gsl
