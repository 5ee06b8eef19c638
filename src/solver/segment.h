// Driver-segment devices for the exact placer: poly resistors (SG13_dev rppd / rsil PCells) as
// constraint-model devices, and the driver's own supply (Metal2 strap -> Via2 -> Metal3 stripe).
// Kept apart from placer.cpp, which calls these at a few hooks.
#pragma once
#include <functional>
#include <string>
#include <vector>
#include <z3++.h>

#include "core/cell.h"
#include "core/template.h"
#include "solver/placer.h"

namespace gsl {

// One terminal of a net for the router: the S/D strip of a finger or the head of a resistor.
struct Term {
  z3::expr x;        // centre x of the strip / head
  bool n;            // NMOS-row side (a resistor's lower head) or PMOS-row side (its upper head)
  z3::expr m1, s2;   // reaches the net's Metal1 track segment / the net's Metal2 strap of its row
  int finger;        // >= 0: finger index; < 0: resistor head, resistor index -1 - finger
  z3::expr on;       // the terminal exists (a resistor's orientation decides which head a net uses)
  int head = 0;      // resistor head: 1 lower / 2 upper head of an upright body, 3 end of a lying body
};

using AddFn = std::function<void(const std::string&, const z3::expr&)>;
using NetFn = std::function<int(const std::string&)>;

// Rule-derived geometry of the rppd/rsil PCell (SG13_dev), in nm, body along y, PCell origin at
// the body's lower-left corner.
struct ResGeo {
  long head;        // poly head beyond the body: Rppd.c (SalBlock to Cont) + Cnt.a + Cnt.d
  long cont_c;      // Cont centre beyond the body: Rppd.c + Cnt.a / 2
  long pad_half_h;  // Metal1 head pad half height: Cnt.a / 2 + Cnt.d
  long pad_in;      // Metal1 head pad inset from the body's sides: Cnt.d - M1.c1
  long sal;         // SalBlock / EXTBlock beyond the body's sides: Sal.c
  long keep_n;      // body side to NMOS Activ: Sal.c + Sal.d
  long keep_p;      // body side to PMOS Activ: Sal.c + EXTB.c + pSD.i (the pmos PCell's own pSD)
  long keep_poly;   // body side to a gate-net poly bar: Sal.c + Sal.d
  long keep_res;    // body to body: 2 Sal.c + Sal.b
  long edge;        // body side to the cell edge: a neighbour's PMOS pSD may reach over the edge
  long cut;         // pSD band cut beyond the body's sides: Sal.c + EXTB.c
  // lying body (along x, rotated 90 degrees), below the NWell band and the pSD band
  long ext;         // pSD / EXTBlock beyond the body's ends: head + Rppd.d
  long keep_f;      // extent (ext) to any finger's Activ: pSD.d (N+), EXTB.c (P+ own pSD) in x
  long keep_bar;    // body end to a gate-net poly bar: head + Gat.b
  long edge_h;      // extent to the cell edge: max(pSD.d - Act.b / 2, EXTB.b / 2)
  long keep_res_x;  // x extent to x extent of two resistors: Sal.b
  long keep_f_cut;  // extent to a PMOS finger's Activ when the pSD band is cut above the body: EXTB.c + pSD.i
  long cut_h;       // pSD band cut beyond a lying body's x extent: EXTB.c
};

struct ResModel {
  ResGeo g;
  std::vector<Res> res;
  std::vector<z3::expr> xr;    // left side of the body (nm)
  std::vector<z3::expr> flip;  // false: terminal a on the lower (left) head, b on the upper (right) head
  std::vector<z3::expr> horiz; // the body lies along x (else it stands along y)
  std::vector<long> y0;        // upright body's bottom (fixed: the upper head pad sits on the upper track)
  std::vector<z3::expr> forced;  // orientation fixed where only one fits the row
  std::vector<long> yb;        // lying body's bottom (fixed: head pads M1.b above the VSS rail, SalBlock res_edge_keep above the edge)
  std::vector<bool> lie_cut;   // lying body's EXTBlock within EXTB.c of the pSD band: the band is cut above it
};

// Variables and the resistor heads as router terminals (appended to terms).
ResModel res_model(z3::context& ctx, const CellSpec& c, const Template& t, const KitRules& r,
                   const std::function<z3::expr(const std::string&)>& gvar, const NetFn& nid,
                   std::vector<std::vector<Term>>& terms);

struct FingerPos { z3::expr x; long devw; bool nrow; };

// Placement and routing constraints of the resistors against fingers, poly bars, tracks, edges.
void res_constraints(const ResModel& m, const AddFn& add, const z3::expr& W, const std::vector<FingerPos>& fingers,
                     const std::vector<std::string>& nets, const std::vector<bool>& has_gate,
                     const std::vector<z3::expr>& PL, const std::vector<z3::expr>& PR, const std::vector<z3::expr>& used,
                     const std::vector<z3::expr>& trk, const std::vector<z3::expr>& L, const std::vector<z3::expr>& R,
                     const std::vector<std::vector<Term>>& terms, long m1b, long lo_track_y0);

using IntFn = std::function<long(const z3::expr&)>;
using BoolFn = std::function<bool(const z3::expr&)>;

// Shapes of the solved resistors: PCell instances, head strips / via landings, pSD band cuts.
void res_draw(const ResModel& m, const Template& t, const KitRules& r, const std::vector<std::vector<Term>>& terms,
              const std::vector<std::string>& nets, const IntFn& iv, const BoolFn& bv, long width, Placement& out);

// Driver supply nets: Metal2 strap only (no Metal1 track, no riser), on the row of their stripe.
void drv_constraints(const CellSpec& c, const AddFn& add, const std::vector<std::string>& nets,
                     const std::vector<std::vector<Term>>& terms, const std::vector<z3::expr>& used,
                     const std::vector<z3::expr>& hasR);
// Via2 on every strap via of a driver-supply net, the Metal3 stripes and their pins.
void drv_draw(const CellSpec& c, const Template& t, const KitRules& r, long width, Placement& out);

}  // namespace gsl
