// A cell folder: cells/<name>/{<name>.cdl, <name>.v, cell.conf}. A new cell is a new folder.
#pragma once
#include <set>
#include <string>
#include <vector>

namespace gsl {

struct Mos {
  std::string name, d, g, s, b, model;  // model: sg13_lv_nmos / sg13_lv_pmos
  long w = 0, l = 0;                      // nm, total width over all fingers
  int ng = 1;
  bool nmos() const { return model.find("nmos") != std::string::npos; }
};

// Poly resistor (CDL "R<name> a b sub rppd w= l= m=1", the kit deck's 3-terminal form).
struct Res {
  std::string name, a, b, sub, model;  // model: rppd / rsil
  long w = 0, l = 0;                   // nm
};

struct CellSpec {
  std::string name;
  std::string dir;                 // cells/<name>
  std::string kind;                // logic | clocked | tristate | segment | array | tie | tap | fill
  std::vector<std::string> pins;   // .SUBCKT order
  std::vector<std::string> inputs, outputs;
  std::string vdd = "VDD", vss = "VSS";
  std::string clock;               // kind clocked: the clock input (cell.conf "clock"); the others are data
  int sites = 0;                   // fixed width (tap, fill); 0 = solver decides
  // a composed cell (cell.conf parts / join / port): its parts side by side, joined on Metal3
  std::vector<std::string> parts;
  std::vector<std::vector<std::string>> joins, ports;  // "net part.pin part.pin ..." / "port part.pin"
  std::set<std::string> buses;     // joins whose Metal3 track spans the cell (cell.conf "bus")
  std::string why_composed;        // cell.conf why_composed: why no flat placement (added to the gap note)
  // an array drawn by klayout/gen_array.py (cell.conf "floorplan <rows> <cols>"): rows x cols copies of its
  // one part, odd rows mirrored, with the output bus and driver supply on thick metal (issue 14)
  int fp_rows = 0, fp_cols = 0;
  bool m2_bridges = false;        // cell.conf m2_bridges yes: the placer may use the template's Metal2 bridges
  // cell.conf abut <dev>,<dev>,...: single-finger devices the placer puts side by side in this order on one
  // diffusion (a series chain whose inner nets then need no wiring). A hint: it narrows the search, so a
  // width refuted under it is not proven too narrow for the cell (the width stays a gap)
  std::vector<std::vector<std::string>> abut;
  unsigned long long place_rlimit = 0;  // cell.conf place_rlimit: z3 resource limit per width query, for large cells (0 = default)
  std::vector<Mos> devices;
  std::vector<Res> resistors;
  // driver supply nets (cell.conf drv_vdd / drv_vss): they enter on the template's Metal3 stripes,
  // never on the Metal1 rails; a MOS source on them reaches its stripe through a Metal2 strap
  std::string drv_vdd, drv_vss;
  bool is_drv_supply(const std::string& n) const { return !n.empty() && (n == drv_vdd || n == drv_vss); }
  std::string cdl() const { return dir + "/" + name + ".cdl"; }
  std::string verilog() const { return dir + "/" + name + ".v"; }
  bool is_supply(const std::string& n) const { return n == vdd || n == vss; }
};

CellSpec load_cell(const std::string& root, const std::string& name);
std::vector<std::string> list_cells(const std::string& root);  // sorted by cells/ORDER then name

}  // namespace gsl
