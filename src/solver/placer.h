// Exact placer/router for one template row cell, solved with z3.
// Variables: device (column) order and flip, diffusion sharing, gate-contact position,
// Metal1 middle-track of every net and its extent, Metal2 pin track of every port.
// Every constraint family is named after the kit rule it encodes; --drop <rule> removes one.
#pragma once
#include <set>
#include <string>
#include <vector>

#include "core/cell.h"
#include "core/template.h"

namespace gsl {

struct Rect { std::string layer; long x0, y0, x1, y1; std::string net; };
struct PCellInst { std::string pcell, model, name; long x, y; long w, l; int rot = 0; };  // origin = PCell origin, rot degrees
struct PinShape { std::string net, layer; long x0, y0, x1, y1; };

struct Placement {
  std::string cell, kind;
  int sites = 0;
  long width = 0, height = 0;
  int lower_bound = 0;      // sites: width-1 proven UNSAT => lower_bound == sites
  bool proven = false;
  std::string gap_note;
  double seconds = 0;
  double proof_seconds = 0;  // of which: the UNSAT query at one site fewer (or the undecided ones)
  double wire_seconds = 0;   // of which: the wire-length descent
  // z3 steps (rlimit count: machine-independent, the same on every run) behind those times
  unsigned long long proof_steps = 0;  // the UNSAT query at one site fewer (or the undecided ones)
  unsigned long long width_steps = 0;  // every width query, the SAT one and the proof included
  unsigned long long wire_steps = 0;   // the wire-length descent
  int columns = 0;                     // transistor columns (fingers) the model orders
  struct Query { int sites; char result; unsigned long long steps; double seconds; };  // result: 's'at, 'u'nsat, '?'
  std::vector<Query> width_queries;    // in the order asked (narrowest first)
  long wire = 0;            // secondary objective (Metal1 + Metal2 + GatPoly length, nm)
  bool wire_optimal = false;  // secondary objective proven optimal within its budget
  std::vector<std::string> dropped;
  std::vector<std::string> families;  // constraint families used
  std::vector<PCellInst> pcells;
  std::vector<Rect> rects;  // drawn shapes (layer names of the kit)
  std::vector<PinShape> pins;
  std::vector<std::pair<long, long>> psd_cuts;  // x ranges without the pSD band (around poly resistors)
  // an array drawn by klayout/gen_array.py from its tile's own layout (rows x cols, no rects here)
  int fp_rows = 0, fp_cols = 0;
  std::string fp_tile;
};

struct PlaceOptions {
  std::set<std::string> drop;  // rule families to drop (e.g. "M1.b")
  // z3 resource limits (rlimit units, machine-independent; see README "Determinism")
  unsigned long long width_rlimit = 25000000ULL;   // per width query; beyond it the width is a gap
  unsigned long long wire_rlimit = 2000000ULL;     // total for the secondary objective
};

Placement place_cell(const CellSpec&, const Template&, const KitRules&, const PlaceOptions&);
// The rule families the model encodes and --drop can remove (kit rule names), in a fixed order.
const std::vector<std::string>& constraint_families();
// Fixed cells with no devices (tap, fill): geometry from the template alone.
Placement fixed_cell(const CellSpec&, const Template&, const KitRules&);
void write_placement(const Placement&, const std::string& path);  // JSON for the KLayout script

}  // namespace gsl
