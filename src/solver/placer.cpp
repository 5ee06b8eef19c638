#include "solver/placer.h"

#include <iomanip>
#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <z3++.h>

#include "solver/segment.h"

namespace gsl {

namespace {

// One finger of a device: a column half (N or P) with a gate net and two diffusion nets.
struct Finger { std::string dev, model, g, a, b; long w, l; };
struct Column { int n = -1, p = -1; std::string gate; };

long ceil_div(long a, long b) { return (a + b - 1) / b; }

// Rule-derived geometry of the SG13_dev nmos/pmos PCell and the row, in nm.
struct Geo {
  long pitch, hp, devw, sdw, brk, act_edge, gl;
  long m1b, m1_edge, gatb, poly_edge, m1d_len, cont_ext, via_ext, strip_half, pad_half;
  long ylo, yhi, tw, yn0, yp1, site, m2off, m2pitch, H;
};

// gl: the cell's gate length (every MOS of one cell has the same L; 0 = the kit minimum Gat.a). The finger
// pitch, the contact offset and the device width grow with it, as the PCell's own do.
Geo geometry(const Template& t, const KitRules& r, const std::set<std::string>& drop, long gl = 0) {
  Geo g;
  bool dAct = drop.count("Act.b"), dM1 = drop.count("M1.b"), dGat = drop.count("Gat.b");
  g.gl = gl > 0 ? gl : r.nm("Gat.a");
  // Cnt.f: Cont on Activ to gate, Cnt.a contact size, Cnt.c Activ enclosure -> PCell finger pitch
  g.pitch = r.nm("Cnt.a") + 2 * r.nm("Cnt.f") + g.gl;
  g.hp = g.gl / 2 + r.nm("Cnt.f") + r.nm("Cnt.a") / 2;
  g.sdw = r.nm("Cnt.a") + 2 * r.nm("Cnt.c");
  g.devw = g.pitch + g.sdw;
  g.brk = g.devw + (dAct ? 5 : r.nm("Act.b"));              // Act.b between unshared diffusions
  g.act_edge = dAct ? 0 : r.nm("Act.b") / 2;                 // Act.b across the abutment edge
  g.m1b = dM1 ? 5 : r.nm("M1.b");
  g.m1_edge = dM1 ? 0 : r.nm("M1.b") / 2;
  g.gatb = dGat ? 5 : r.nm("Gat.b");
  g.poly_edge = dGat ? 0 : r.nm("Gat.b") / 2;
  g.tw = t.nm("m1_track_w");
  g.m1d_len = drop.count("M1.d") ? 0 : ceil_div(long(std::llround(r.um("M1.d") * 1e6)), g.tw);
  g.m1d_len = ceil_div(g.m1d_len, 5) * 5;
  g.cont_ext = r.nm("Cnt.a") / 2 + (drop.count("M1.c1") ? 0 : r.nm("M1.c1"));
  g.via_ext = r.nm("V1.a") / 2 + (drop.count("V1.c1") ? 0 : r.nm("V1.c1"));
  g.strip_half = r.nm("Cnt.a") / 2;
  g.pad_half = t.nm("poly_pad") / 2;
  g.ylo = t.nm("m1_track_lo_y");
  g.yhi = t.nm("m1_track_hi_y");
  g.yn0 = t.nm("nmos_activ_y0");
  g.yp1 = t.nm("pmos_activ_y1");
  g.site = t.nm("site_width");
  g.m2off = t.nm("m2_offset");
  g.m2pitch = t.nm("m2_pitch");
  g.H = t.nm("row_height");
  return g;
}

struct Problem {
  std::vector<Finger> fn, fp;
  std::vector<Column> cols;
  std::vector<std::string> nets;  // signal nets (non-supply)
  std::map<std::string, int> id;
};

Problem build_problem(const CellSpec& c, const Template& t) {
  Problem P;
  long wn = t.nm("nmos_finger_wmax"), wp = t.nm("pmos_finger_wmax");
  std::vector<std::string> gates;
  for (auto& m : c.devices) {
    long fw = m.w / m.ng;
    if (fw > (m.nmos() ? wn : wp))
      throw std::runtime_error(c.name + ": device " + m.name + " finger width " + std::to_string(fw) +
                               " nm exceeds the template band; raise ng in the CDL");
    for (int k = 0; k < m.ng; ++k) {
      Finger f{m.name + (m.ng > 1 ? "_f" + std::to_string(k) : ""), m.model, m.g,
               k % 2 ? m.d : m.s, k % 2 ? m.s : m.d, fw, m.l};
      (m.nmos() ? P.fn : P.fp).push_back(f);
    }
    if (std::find(gates.begin(), gates.end(), m.g) == gates.end()) gates.push_back(m.g);
  }
  // Columns: pair the i-th NMOS finger and the i-th PMOS finger of each gate net (shared poly).
  for (auto& g : gates) {
    std::vector<int> ns, ps;
    for (int i = 0; i < (int)P.fn.size(); ++i) if (P.fn[i].g == g) ns.push_back(i);
    for (int i = 0; i < (int)P.fp.size(); ++i) if (P.fp[i].g == g) ps.push_back(i);
    for (size_t k = 0; k < std::max(ns.size(), ps.size()); ++k) {
      Column col;
      col.gate = g;
      if (k < ns.size()) col.n = ns[k];
      if (k < ps.size()) col.p = ps[k];
      P.cols.push_back(col);
    }
  }
  auto add = [&](const std::string& n) {
    if (c.is_supply(n) || P.id.count(n)) return;
    P.id[n] = (int)P.nets.size();
    P.nets.push_back(n);
  };
  for (auto& f : P.fn) { add(f.g); add(f.a); add(f.b); }
  for (auto& f : P.fp) { add(f.g); add(f.a); add(f.b); }
  for (auto& rs : c.resistors) { add(rs.a); add(rs.b); }
  for (auto& p : c.pins) add(p);
  return P;
}

}  // namespace

const std::vector<std::string>& constraint_families() {
  static const std::vector<std::string> f = {"Act.b", "M1.b", "Gat.b", "M1.d", "M1.c1", "V1.c1"};
  return f;
}

Placement place_cell(const CellSpec& cell, const Template& t, const KitRules& r, const PlaceOptions& opt) {
  auto t0 = std::chrono::steady_clock::now();
  Placement out;
  out.cell = cell.name;
  out.kind = cell.kind;
  out.dropped.assign(opt.drop.begin(), opt.drop.end());
  // Rule families whose value the model encodes and which --drop can remove (for the solver lab).
  out.families = constraint_families();
  for (auto& d : opt.drop)
    if (std::find(out.families.begin(), out.families.end(), d) == out.families.end())
      throw std::runtime_error("--drop " + d + ": no such constraint family (droppable: Act.b M1.b Gat.b M1.d M1.c1 V1.c1)");
  Problem P = build_problem(cell, t);
  // one gate length per cell (a longer-L switch, e.g. the driver's pull-up segment: standby leakage)
  long cell_l = 0;
  for (auto* row : {&P.fn, &P.fp})
    for (auto& f : *row) {
      if (cell_l && f.l != cell_l)
        throw std::runtime_error(cell.name + ": devices of one cell must share one gate length (" + std::to_string(cell_l) +
                                 " and " + std::to_string(f.l) + " nm)");
      cell_l = f.l;
    }
  if (cell_l && cell_l < r.nm("Gat.a"))
    throw std::runtime_error(cell.name + ": gate length " + std::to_string(cell_l) + " nm below Gat.a");
  Geo G = geometry(t, r, opt.drop, cell_l);
  // All fingers, NMOS first: finger i is in the NMOS row iff i < NF.
  std::vector<Finger> F = P.fn;
  F.insert(F.end(), P.fp.begin(), P.fp.end());
  const int NF = (int)P.fn.size(), FF = (int)F.size(), NN = (int)P.nets.size();
  auto nrow = [&](int i) { return i < NF; };
  auto nid = [&](const std::string& n) { return P.id.count(n) ? P.id.at(n) : -1; };
  if (2 * G.pitch - G.devw < (opt.drop.count("Act.b") ? 0 : r.nm("Act.b")))
    throw std::runtime_error("template: two pitches do not clear Act.b between unshared fingers");

  z3::context ctx;
  // Every free coordinate is a whole number of manufacturing-grid steps.
  const int grid = (int)t.nm("grid");
  // Every variable is bounded (a cell is at most max_sites wide), which also lets z3 reduce the
  // integer model to a finite (bit-level) one.
  const int max_sites = 64;
  const long max_steps = max_sites * t.nm("site_width") / grid;
  std::vector<std::pair<z3::expr, std::pair<long, long>>> bounded;
  auto gvar = [&](const std::string& name) {
    z3::expr v = ctx.int_const(name.c_str());
    bounded.push_back({v, {0, max_steps}});
    return v * grid;
  };
  auto I = [&](long v) { return ctx.int_val((int64_t)v); };
  // ---- variables
  // Gate columns on the poly pitch: finger i's gate is at x0 + pitch * k_i (a break between
  // unshared fingers is two pitches, which clears Act.b; checked above).
  std::vector<z3::expr> x, k, flip;  // gate centre, column and orientation of every finger
  z3::expr x0 = gvar("x0");
  bounded.back().second.first = -2L * (long)F.size() * G.pitch / grid;  // x0 may lie left of the cell
  for (int i = 0; i < FF; ++i) {
    k.push_back(ctx.int_const(("k_" + F[i].dev + (nrow(i) ? "_n" : "_p")).c_str()));
    x.push_back(x0 + k.back() * (int)G.pitch);
    flip.push_back(ctx.bool_const(("flip_" + F[i].dev).c_str()));
  }
  z3::expr sites = ctx.int_const("sites");
  bounded.push_back({sites, {1, max_sites}});
  for (auto& kk : k) bounded.push_back({kk, {0, 2L * FF}});
  z3::expr W = sites * (int)G.site;
  std::vector<z3::expr> trk, L, R, PL, PR, xc, pin;
  for (int n = 0; n < NN; ++n) {
    std::string s = P.nets[n];
    trk.push_back(ctx.bool_const(("hi_" + s).c_str()));
    L.push_back(gvar("L_" + s));
    R.push_back(gvar("R_" + s));
    PL.push_back(gvar("PL_" + s));
    PR.push_back(gvar("PR_" + s));
    xc.push_back(gvar("xc_" + s));
    pin.push_back(ctx.int_const(("pin_" + s).c_str()));
    bounded.push_back({pin.back(), {-1, max_sites}});
  }
  std::vector<std::pair<std::string, z3::expr>> cons;
  auto add = [&](const std::string& fam, const z3::expr& e) { cons.emplace_back(fam, e); };

  // ---- placement. Two fingers of one row either share a diffusion (gate pitch, Cnt.f, equal nets
  // on the touching sides) or keep Act.b between their Activ (break pitch).
  // (net on a side unflipped, flipped)
  auto side = [&](int q, bool right) { return std::make_pair(right ? F[q].b : F[q].a, right ? F[q].a : F[q].b); };
  // fingers k1 (its side r1) and k2 (its side r2) touch on one diffusion: equal nets there
  auto eqcond = [&](int k1, bool r1, int k2, bool r2) {
    auto s1 = side(k1, r1), s2 = side(k2, r2);
    z3::expr c = ctx.bool_val(false);
    // Gat.d / Cnt.b: PCells of unequal width cannot share a diffusion (the narrower finger's
    // gate end-cap would face the wider finger's Activ, and their contacts would overlap)
    if (F[k1].w != F[k2].w) return c;
    for (int f1 = 0; f1 < 2; ++f1)
      for (int f2 = 0; f2 < 2; ++f2) {
        const std::string& n1 = f1 ? s1.second : s1.first;
        const std::string& n2 = f2 ? s2.second : s2.first;
        if (n1 == n2) c = c || ((f1 ? flip[k1] : !flip[k1]) && (f2 ? flip[k2] : !flip[k2]));
      }
    return c;
  };
  for (int i = 0; i < FF; ++i) {
    add("order", k[i] >= 0 && k[i] < 2 * FF);
    add("Act.b", x[i] - (int)(G.devw / 2) >= (int)G.act_edge && x[i] + (int)(G.devw / 2) + (int)G.act_edge <= W);
    for (int j = i + 1; j < FF; ++j) {
      z3::expr d = k[j] - k[i];
      if (nrow(i) == nrow(j)) {
        // adjacent columns share the diffusion between them (Cnt.f pitch): equal nets there;
        // otherwise Act.b needs the break (two pitches)
        int brk_cols = (int)ceil_div(G.brk, G.pitch);
        add("Act.b", d >= brk_cols || d <= -brk_cols || (d == 1 && eqcond(i, true, j, false)) ||
                         (d == -1 && eqcond(j, true, i, false)));
        if (F[i].dev == F[j].dev) add("order", d > 0);  // fingers of one device are interchangeable
      } else {
        // an NMOS and a PMOS finger in one column: the same gate net (one poly), or a cut column
        // (N gate net on the lower track, P gate net on the upper one: Gat.b between the pads)
        int gi = nid(F[i].g), gj = nid(F[j].g);
        if (F[i].g != F[j].g) add("Gat.b", z3::implies(d == 0, !trk[gi] && trk[gj]));
      }
    }
  }

  // cell.conf abut: each listed single-finger device shares a diffusion with the next one, the chain running
  // either way (so the mirror image of a placement stays a placement: the symmetry cut below holds)
  for (auto& chain : cell.abut) {
    int prev = -1;
    for (size_t c = 0; c < chain.size(); ++c) {
      int found = -1, count = 0;
      for (int i = 0; i < FF; ++i)
        if (F[i].dev == chain[c]) { found = i; ++count; }
      if (count != 1)
        throw std::runtime_error(cell.name + ": cell.conf abut names " + chain[c] +
                                 (count ? ", a device of more than one finger" : ", no device of the CDL"));
      if (c == 0) { prev = found; continue; }
      if (nrow(prev) != nrow(found))
        throw std::runtime_error(cell.name + ": cell.conf abut joins " + chain[c - 1] + " and " + chain[c] + " of different rows");
      add("abut", (k[found] - k[prev] == 1 && eqcond(prev, true, found, false)) ||
                      (k[prev] - k[found] == 1 && eqcond(found, true, prev, false)));
      prev = found;
    }
  }

  // mirror symmetry: a cell and its mirror image are equally good (tracks sit at site centres), so
  // keep only solutions whose first finger lies in the left half
  add("order", 2 * x[0] <= W);

  // ---- routing
  // Every S/D terminal of a signal net reaches its net's Metal1 track segment in the channel (its
  // strip is extended to the track), or a Metal2 strap over its own row (Via1 on the strip), or both.
  std::vector<std::vector<Term>> terms(NN);  // Term: solver/segment.h
  std::vector<std::vector<int>> gf(NN);  // gate fingers per net
  int hp = (int)G.hp;
  long sn_y = t.nm("m2_strap_n_y"), sp_y = t.nm("m2_strap_p_y");
  for (int i = 0; i < FF; ++i) {
    for (int side = 0; side < 2; ++side) {
      int n = nid(side ? F[i].b : F[i].a);
      if (n < 0) continue;
      std::string tag = P.nets[n] + "_" + std::to_string(i) + "_" + std::to_string(side);
      z3::expr xx = x[i] + (side ? z3::ite(flip[i], I(-hp), I(hp)) : z3::ite(flip[i], I(hp), I(-hp)));
      terms[n].push_back({xx, nrow(i), ctx.bool_const(("m1_" + tag).c_str()), ctx.bool_const(("s2_" + tag).c_str()), i, ctx.bool_val(true)});
    }
    if (nid(F[i].g) < 0)
      throw std::runtime_error(cell.name + ": " + F[i].dev + " has its gate on supply net " + F[i].g +
                               "; use a tie cell (gsl_tiehi / gsl_tielo) instead");
    gf[nid(F[i].g)].push_back(i);
  }
  ResModel RM = res_model(ctx, cell, t, r, gvar, nid, terms);  // poly resistors: their heads are terminals too
  std::vector<bool> is_port(NN, false);
  for (auto& p : cell.pins) if (nid(p) >= 0 && !cell.is_drv_supply(p)) is_port[nid(p)] = true;  // driver supply: Metal3 pin
  // A net that is only the diffusion between two fingers of one row (no gate, not a port: the inner node
  // of a series chain) needs no wiring when the two fingers share that diffusion: its two terminals are
  // then one strip, joined by the diffusion itself. Only where the PCell's own Metal1 on that strip (the
  // device width by the contact width, at least) makes M1.d area: a narrower strip needs its track stub.
  const double m1d_nm2 = G.m1d_len ? r.um("M1.d") * 1e6 : 0.0;  // Geo leaves M1.d out under --drop M1.d
  auto strip_area_ok = [&](int f) { return double(F[f].w) * 2 * G.strip_half >= m1d_nm2; };
  for (int n = 0; n < NN; ++n) {
    auto& tv = terms[n];
    if (!gf[n].empty() || is_port[n] || tv.size() != 2 || tv[0].finger < 0 || tv[1].finger < 0 || tv[0].n != tv[1].n) continue;
    if (!strip_area_ok(tv[0].finger) || !strip_area_ok(tv[1].finger)) continue;
    z3::expr apart = tv[0].x != tv[1].x;
    tv[0].on = apart;
    tv[1].on = apart;
  }
  int sh = (int)G.strip_half, gl2 = (int)(G.gl / 2);
  long m2b = r.nm("M2.b"), m2d_len = ceil_div(long(std::llround(r.um("M2.d") * 1e6)), t.nm("m2_strap_w"));
  m2d_len = ceil_div(m2d_len, 5) * 5;
  // A net may own one vertical Metal2 riser on a Metal2 track (a port's riser is its pin). It joins
  // the net's Metal1 segment by a Via1 and may run on down/up into the net's NMOS-/PMOS-row strap.
  std::vector<z3::expr> used, sN, sP, SNL, SNR, SPL, SPR, hasR, extN, extP;
  // Metal2 bridge (tech/gaslice.tmpl m2_bridge_w): a net's Metal1 track segment [L, R] may leave a
  // hole [HL, HR] that other nets' Metal1 on the same track may use; the net jumps the hole on a
  // horizontal Metal2 bridge centred on its track, by a Via1 on each side of the hole.
  std::vector<z3::expr> hole, HL, HR;
  // bridges where the cell asks for them (cell.conf m2_bridges yes): they enlarge the model, and the
  // cells that do not need them kept their widths but lost proof strength (gsl_ebufn_4: 12 sites
  // undecided within 25 M instead of UNSAT); poly-resistor cells keep their track model (solver/segment.cpp)
  const bool bridges = cell.m2_bridges && cell.resistors.empty();
  for (int n = 0; n < NN; ++n) {
    std::string s = P.nets[n];
    hole.push_back(bridges ? ctx.bool_const(("bridge_" + s).c_str()) : ctx.bool_val(false));
    HL.push_back(bridges ? gvar("HL_" + s) : I(0));
    HR.push_back(bridges ? gvar("HR_" + s) : I(0));
    hasR.push_back(ctx.bool_const(("riser_" + s).c_str()));
    extN.push_back(ctx.bool_const(("riserN_" + s).c_str()));
    extP.push_back(ctx.bool_const(("riserP_" + s).c_str()));
    used.push_back(ctx.bool_const(("m1used_" + s).c_str()));
    sN.push_back(ctx.bool_const(("strapN_" + s).c_str()));
    sP.push_back(ctx.bool_const(("strapP_" + s).c_str()));
    SNL.push_back(gvar("SNL_" + s)); SNR.push_back(gvar("SNR_" + s));
    SPL.push_back(gvar("SPL_" + s)); SPR.push_back(gvar("SPR_" + s));
  }
  const long vext = G.via_ext;
  // x range [a, b] of net n's Metal1 lies outside its hole
  auto off_hole = [&](int n, const z3::expr& a, const z3::expr& b) { return z3::implies(hole[n], b <= HL[n] || a >= HR[n]); };
  // bridge Metal2 extent: the Via1 beside each end of the hole, enclosed by V1.c1 (the Metal2 end cap)
  auto BL = [&](int n) { return HL[n] - 2 * (int)vext; };
  auto BR = [&](int n) { return HR[n] + 2 * (int)vext; };
  for (int n = 0; n < NN; ++n) {
    bool needs_m1 = !gf[n].empty();  // a gate contact lands on Metal1
    z3::expr any_m1 = ctx.bool_val(needs_m1), anyN = ctx.bool_val(false), anyP = ctx.bool_val(false);
    z3::expr linkN = ctx.bool_val(false), linkP = ctx.bool_val(false);
    for (auto& tm : terms[n]) {
      long vy = tm.n ? sn_y : sp_y;
      bool fits = true;  // a resistor head gets its own via landing (res_draw)
      if (tm.finger >= 0) {
        const Finger& f = F[tm.finger];
        fits = tm.n ? (G.yn0 + f.w >= vy + (long)G.via_ext && G.yn0 <= vy - (long)G.via_ext)
                    : (G.yp1 - f.w <= vy - (long)G.via_ext && G.yp1 >= vy + (long)G.via_ext);
      }
      if (!fits) add("V1.c1", !tm.s2);
      add("route", z3::implies(tm.on, tm.m1 || tm.s2) && z3::implies(!tm.on, !tm.m1 && !tm.s2));
      add("strip", z3::implies(tm.m1, L[n] <= tm.x - sh && R[n] >= tm.x + sh));
      if (bridges) add("bridge", z3::implies(tm.m1, off_hole(n, tm.x - sh, tm.x + sh)));
      z3::expr SL = tm.n ? SNL[n] : SPL[n], SR = tm.n ? SNR[n] : SPR[n];
      add("V1.c1", z3::implies(tm.s2, SL <= tm.x - (int)G.via_ext && SR >= tm.x + (int)G.via_ext));
      any_m1 = any_m1 || tm.m1;
      (tm.n ? anyN : anyP) = (tm.n ? anyN : anyP) || tm.s2;
      (tm.n ? linkN : linkP) = (tm.n ? linkN : linkP) || (tm.m1 && tm.s2);
    }
    add("route", used[n] == any_m1 && sN[n] == anyN && sP[n] == anyP);
    // the net's islands (Metal1 segment, NMOS-row strap, PMOS-row strap) form one connected net
    // islands of the net: Metal1 segment, NMOS-row strap, PMOS-row strap, riser; all joined
    // (a driver-supply strap is joined to its Metal3 stripe by Via2 instead, solver/segment.cpp)
    z3::expr stripe = ctx.bool_val(cell.is_drv_supply(P.nets[n]));
    add("route", z3::implies(sN[n], (used[n] && linkN) || extN[n] || stripe) && z3::implies(sP[n], (used[n] && linkP) || extP[n] || stripe) &&
                     z3::implies(extN[n], hasR[n] && sN[n]) && z3::implies(extP[n], hasR[n] && sP[n]) &&
                     z3::implies(hasR[n], used[n] || extN[n] || extP[n]));
    if (is_port[n]) add("pin", hasR[n]);
    {
      z3::expr xv = pin[n] * (int)G.m2pitch + (int)G.m2off;
      add("V1.c1", z3::implies(hasR[n], pin[n] >= 0 && pin[n] < sites) && z3::implies(!hasR[n], pin[n] == -1) &&
                       z3::implies(hasR[n] && used[n], L[n] <= xv - (int)G.via_ext && R[n] >= xv + (int)G.via_ext));
      long hw = t.nm("m2_pin_w") / 2;
      add("M2.b", z3::implies(extN[n], SNL[n] <= xv - (int)hw && SNR[n] >= xv + (int)hw));
      add("M2.b", z3::implies(extP[n], SPL[n] <= xv - (int)hw && SPR[n] >= xv + (int)hw));
    }
    add("M2.b", z3::implies(sN[n], SNL[n] >= (int)(m2b / 2) && SNR[n] + (int)(m2b / 2) <= W && SNR[n] - SNL[n] >= (int)m2d_len));
    add("M2.b", z3::implies(sP[n], SPL[n] >= (int)(m2b / 2) && SPR[n] + (int)(m2b / 2) <= W && SPR[n] - SPL[n] >= (int)m2d_len));
    add("M1.b", z3::implies(used[n], L[n] >= (int)G.m1_edge && R[n] + (int)G.m1_edge <= W));
    add("M1.d", z3::implies(used[n], R[n] - L[n] >= (int)G.m1d_len));
    if (bridges) {
      // a bridge: both Metal1 pieces enclose their Via1 (V1.c1) and have M1.d area; the hole holds at
      // least a minimum Metal1 piece of another net (M1.b on both sides); the bridge Metal2 has M2.d
      // area and keeps M2.b/2 from the cell edges
      add("bridge", z3::implies(hole[n], used[n] && HL[n] - L[n] >= (int)std::max<long>(2 * vext, G.m1d_len) &&
                                             R[n] - HR[n] >= (int)std::max<long>(2 * vext, G.m1d_len) &&
                                             HR[n] - HL[n] >= (int)(2 * G.m1b + G.m1d_len) &&
                                             BR(n) - BL(n) >= (int)m2d_len && BL(n) >= (int)(m2b / 2) && BR(n) + (int)(m2b / 2) <= W));
      add("bridge", z3::implies(!hole[n], HL[n] == 0 && HR[n] == 0));
      {  // the riser's Via1 and the gate contact sit on Metal1, not in the hole
        z3::expr xv = pin[n] * (int)G.m2pitch + (int)G.m2off;
        add("V1.c1", z3::implies(hasR[n] && used[n], off_hole(n, xv - (int)vext, xv + (int)vext)));
        if (!gf[n].empty()) add("M1.c1", off_hole(n, xc[n] - (int)G.cont_ext, xc[n] + (int)G.cont_ext));
        // every riser crosses both tracks: M2.b from the bridge (the net's own too: a riser on its
        // bridge would put its Via1 on or beside a bridge via, V1.a / M2.c1)
        long hw = t.nm("m2_pin_w") / 2;
        for (int u = 0; u < NN; ++u)
            add("M2.b", z3::implies(hole[n] && hasR[u], BR(n) + (int)m2b <= pin[u] * (int)G.m2pitch + (int)G.m2off - (int)hw ||
                                                            BL(n) >= pin[u] * (int)G.m2pitch + (int)G.m2off + (int)hw + (int)m2b));
      }
    }
    if (!gf[n].empty()) {
      add("M1.c1", L[n] <= xc[n] - (int)G.cont_ext && R[n] >= xc[n] + (int)G.cont_ext);
      for (int i : gf[n]) add("poly", PL[n] <= x[i] - gl2 && PR[n] >= x[i] + gl2);
      add("poly", PL[n] <= xc[n] - (int)G.pad_half && PR[n] >= xc[n] + (int)G.pad_half);
      add("Gat.b", PL[n] >= (int)G.poly_edge && PR[n] + (int)G.poly_edge <= W);
    } else {
      add("poly", PL[n] == 0 && PR[n] == 0 && xc[n] == 0);
    }
    add("route", z3::implies(!used[n], L[n] == 0 && R[n] == 0));
    add("route", z3::implies(!sN[n], SNL[n] == 0 && SNR[n] == 0) && z3::implies(!sP[n], SPL[n] == 0 && SPR[n] == 0));
  }
  for (int a = 0; a < NN; ++a)
    for (int b = 0; b < NN; ++b) {
      if (a == b) continue;
      if (a < b) {
        if (!bridges)
          add("M1.b", z3::implies(used[a] && used[b] && trk[a] == trk[b], R[a] + (int)G.m1b <= L[b] || R[b] + (int)G.m1b <= L[a]));
        else {
          add("M1.b", z3::implies(used[a] && used[b] && trk[a] == trk[b],
                                  R[a] + (int)G.m1b <= L[b] || R[b] + (int)G.m1b <= L[a] ||
                                  (hole[a] && L[b] >= HL[a] + (int)G.m1b && R[b] + (int)G.m1b <= HR[a]) ||
                                  (hole[b] && L[a] >= HL[b] + (int)G.m1b && R[a] + (int)G.m1b <= HR[b])));
          // two bridges on one track keep M2.b (bridges on different tracks are 0.48 apart)
          add("M2.b", z3::implies(hole[a] && hole[b] && trk[a] == trk[b], BR(a) + (int)m2b <= BL(b) || BR(b) + (int)m2b <= BL(a)));
        }
        add("M2.b", z3::implies(sN[a] && sN[b], SNR[a] + (int)m2b <= SNL[b] || SNR[b] + (int)m2b <= SNL[a]));
        add("M2.b", z3::implies(sP[a] && sP[b], SPR[a] + (int)m2b <= SPL[b] || SPR[b] + (int)m2b <= SPL[a]));
        if (!gf[a].empty() && !gf[b].empty())
          add("Gat.b", z3::implies(trk[a] == trk[b], PR[a] + (int)G.gatb <= PL[b] || PR[b] + (int)G.gatb <= PL[a]));
        add("M2.b", z3::implies(hasR[a] && hasR[b], pin[a] != pin[b]));
        // a riser that runs into a row keeps M2.b from the other nets' straps there
        {
          long hw = t.nm("m2_pin_w") / 2;
          for (int k = 0; k < 2; ++k) {
            int u = k ? b : a, v = k ? a : b;
            z3::expr xu = pin[u] * (int)G.m2pitch + (int)G.m2off;
            add("M2.b", z3::implies(extN[u] && sN[v], SNR[v] + (int)m2b <= xu - (int)hw || SNL[v] >= xu + (int)hw + (int)m2b));
            add("M2.b", z3::implies(extP[u] && sP[v], SPR[v] + (int)m2b <= xu - (int)hw || SPL[v] >= xu + (int)hw + (int)m2b));
          }
        }
        // strips that cross the gap between the tracks: an N strip going up to the upper track and
        // a P strip going down to the lower one
        for (auto& ta : terms[a])
          for (auto& tb : terms[b]) {
            if (ta.n == tb.n) continue;
            z3::expr both = ta.m1 && tb.m1 && (ta.n ? (trk[a] && !trk[b]) : (!trk[a] && trk[b]));
            z3::expr d = ta.x - tb.x;
            add("M1.b", z3::implies(both, d >= 2 * sh + (int)G.m1b || d <= -(2 * sh + (int)G.m1b)));
          }
      }
      // a crossing strip of b (N terminal with b on the upper track, P terminal with b on the lower) blocks a's track
      for (auto& tm : terms[b]) {
        z3::expr crosses = used[a] && tm.m1 && (tm.n ? (trk[b] && !trk[a]) : (!trk[b] && trk[a]));
        if (!bridges) add("M1.b", z3::implies(crosses, tm.x - sh >= R[a] + (int)G.m1b || tm.x + sh + (int)G.m1b <= L[a]));
        else
          add("M1.b", z3::implies(crosses, tm.x - sh >= R[a] + (int)G.m1b || tm.x + sh + (int)G.m1b <= L[a] ||
                                               (hole[a] && tm.x - sh >= HL[a] + (int)G.m1b && tm.x + sh + (int)G.m1b <= HR[a])));
      }
      // poly of a (bar and pad on a's track) clear of every gate column of b that reaches that track
      if (!gf[a].empty())
        for (int i : gf[b]) {
          z3::expr reaches = nrow(i) ? (!trk[a] || trk[b]) : (trk[a] || !trk[b]);
          add("Gat.b", z3::implies(reaches, PR[a] + (int)G.gatb <= x[i] - gl2 || PL[a] >= x[i] + gl2 + (int)G.gatb));
        }
    }

  {  // poly resistors and the driver supply (solver/segment.cpp)
    std::vector<FingerPos> fp;
    for (int i = 0; i < FF; ++i) fp.push_back({x[i], G.devw, nrow(i)});
    std::vector<bool> has_gate(NN);
    for (int n = 0; n < NN; ++n) has_gate[n] = !gf[n].empty();
    res_constraints(RM, add, W, fp, P.nets, has_gate, PL, PR, used, trk, L, R, terms, G.m1b, G.ylo - G.tw / 2);
    drv_constraints(cell, add, P.nets, terms, used, hasR);
  }
  z3::expr wire = ctx.int_val(0);
  for (int n = 0; n < NN; ++n) {
    wire = wire + (R[n] - L[n]) + (PR[n] - PL[n]) + (SNR[n] - SNL[n]) + (SPR[n] - SPL[n]);
    if (bridges) wire = wire + z3::ite(hole[n], I(4 * vext), I(0));
  }

  // A dropped family keeps its constraints with the rule value cut to one grid step (see geometry()):
  // shapes of different nets still never touch, so the result is a spacing error, not a short.
  auto make_solver = [&](z3::solver& s) {
    for (auto& ce : cons) s.add(ce.second);
    for (auto& b : bounded) s.add(b.first >= I(b.second.first) && b.first <= I(b.second.second));
  };
  // ---- width: smallest feasible number of sites, then prove width-1 infeasible
  long nmax = std::max<long>(NF, FF - NF);
  int lo = (int)std::max<long>(1, ceil_div((nmax - 1) * G.pitch + G.devw + 2 * G.act_edge, G.site));
  // Determinism: every query runs under z3's resource limit (rlimit, a count of solver steps), never a
  // wall-clock timeout, with a fixed seed on one thread; the result is then a pure function of
  // (cell, template, kit rules, z3 version), whatever the machine's speed or load.
  auto rl_count = [&](z3::solver& s) -> unsigned long long {
    z3::stats st = s.statistics();
    for (unsigned i = 0; i < st.size(); ++i)
      if (st.key(i) == "rlimit count") return st.is_uint(i) ? st.uint_value(i) : (unsigned long long)st.double_value(i);
    return 0;
  };
  auto check = [&](z3::solver& s, unsigned long long limit, const char* what, int arg) {
    z3::params p(ctx);
    p.set("rlimit", (unsigned)std::min<unsigned long long>(limit, 4000000000ULL));
    p.set("random_seed", 0u);
    s.set(p);
    auto c0 = rl_count(s);
    auto tq = std::chrono::steady_clock::now();
    auto res = s.check();
    auto used = rl_count(s) - c0;
    if (res == z3::unknown && std::getenv("GSL_TRACE")) std::fprintf(stderr, "  (unknown: %s)\n", s.reason_unknown().c_str());
    if (std::getenv("GSL_TRACE"))
      std::fprintf(stderr, "  %s %d: %s, rlimit %llu, %.2f s (at %.2f s)\n", what, arg,
                   res == z3::sat ? "sat" : res == z3::unsat ? "unsat" : "unknown", used,
                   std::chrono::duration<double>(std::chrono::steady_clock::now() - tq).count(),
                   std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count());
    return std::make_pair(res, used);
  };
  // Feasibility is monotone in the width (a placement fits any wider cell), so walk up from the
  // arithmetic bound lo (the fingers must fit): the first SAT width is optimal when every narrower
  // width was proven UNSAT. Narrow widths are refuted quickly; walking down from a first (wide)
  // solution instead spent most of its time on SAT queries that prove nothing.
  const unsigned long long width_rlimit = cell.place_rlimit ? cell.place_rlimit : opt.width_rlimit;
  int best = -1;
  z3::model mdl(ctx);
  z3::solver sv(ctx);
  make_solver(sv);
  int lb = lo;          // every width below lb is proven infeasible
  int undecided = -1;   // a width the resource limit left undecided
  for (int w = lo; w <= 64 && best < 0; ++w) {
    sv.push();
    sv.add(sites == w);
    auto tq = std::chrono::steady_clock::now();
    auto rr = check(sv, width_rlimit, "sites", w);
    auto res = rr.first;
    out.width_steps += rr.second;
    double dt = std::chrono::duration<double>(std::chrono::steady_clock::now() - tq).count();
    out.width_queries.push_back({w, res == z3::sat ? 's' : res == z3::unsat ? 'u' : '?', rr.second, dt});
    if (res == z3::sat) { mdl = sv.get_model(); best = w; }
    else if (res == z3::unsat) { lb = w + 1; out.proof_seconds = dt; out.proof_steps = rr.second; }  // infeasible at w => at every narrower width too
    else { undecided = w; out.proof_seconds += dt; out.proof_steps += rr.second; }
    sv.pop();
  }
  if (best < 0) throw std::runtime_error(cell.name + ": no placement found up to 64 sites within the resource limit");
  out.proven = lb == best && cell.abut.empty();
  if (!cell.abut.empty())  // a width refuted under the hint may still fit the cell without it
    out.gap_note = "placed under the abutment hint of cell.conf (abut): a narrower width is refuted only under it";
  else if (!out.proven)
    out.gap_note = "width " + std::to_string(undecided) + " not decided within rlimit " + std::to_string(width_rlimit);
  out.lower_bound = cell.abut.empty() ? lb : lo;
  // ---- secondary, at the optimal width: Metal1 + Metal2 + GatPoly length plus the distance of each
  // gate contact from its gate (short, low-resistance poly). Anytime descent under a total resource
  // budget: each step asks for a strictly better cost; UNSAT proves the cost optimal.
  {
    z3::expr pull = ctx.int_val(0);
    for (int n = 0; n < NN; ++n)
      if (!gf[n].empty()) {
        z3::expr d = xc[n] - x[gf[n][0]];
        pull = pull + z3::ite(d >= 0, d, -d);
      }
    z3::expr cost = wire + pull;
    z3::solver sw(ctx);
    make_solver(sw);
    sw.add(sites == best);
    long c = (long)mdl.eval(cost, true).get_numeral_int64();
    out.wire_optimal = false;
    unsigned long long left = opt.wire_rlimit;
    auto tw = std::chrono::steady_clock::now();
    // Metal2 bridges only where the width needs them: if the optimal width has a placement without
    // any, the descent starts from it; either way it keeps the set of bridged nets of its start
    // (a smaller model than one that may still add or remove bridges)
    if (bridges) {
      z3::expr none = ctx.bool_val(true);
      bool any = false;
      for (int n = 0; n < NN; ++n) { none = none && !hole[n]; any = any || mdl.eval(hole[n], true).is_true(); }
      if (any) {
        sw.push();
        sw.add(none);
        auto rr = check(sw, left, "no bridge", best);
        left -= std::min(left, rr.second);
        if (rr.first == z3::sat) { mdl = sw.get_model(); c = (long)mdl.eval(cost, true).get_numeral_int64(); }
        sw.pop();
      }
      for (int n = 0; n < NN; ++n) sw.add(hole[n] == mdl.eval(hole[n], true));
    }
    while (left > 0) {
      sw.push();
      sw.add(cost < (int)c);
      auto rr = check(sw, left, "wire below", (int)c);
      left -= std::min(left, rr.second);
      if (rr.first == z3::sat) {
        mdl = sw.get_model();
        c = (long)mdl.eval(cost, true).get_numeral_int64();
        sw.pop();
        continue;
      }
      sw.pop();
      if (rr.first == z3::unsat) out.wire_optimal = true;
      break;
    }
    out.wire_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - tw).count();
    out.wire_steps = opt.wire_rlimit - left;
    if (std::getenv("GSL_TRACE")) std::fprintf(stderr, "  cost %ld (%s) at %.2f s\n", c, out.wire_optimal ? "optimal" : "budget", std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count());
  }
  out.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  auto iv = [&](const z3::expr& e) { return (long)mdl.eval(e, true).get_numeral_int64(); };
  auto bv = [&](const z3::expr& e) { return mdl.eval(e, true).is_true(); };
  out.sites = best;
  out.columns = FF;
  out.width = best * G.site;
  out.height = G.H;
  out.wire = iv(wire);

  // ---- geometry
  long yn0 = G.yn0, yp1 = G.yp1;
  long vs = r.nm("V1.a") / 2;
  auto tracky = [&](int n) { return bv(trk[n]) ? G.yhi : G.ylo; };
  long th = G.tw / 2;
  auto rect = [&](const std::string& layer, long x0, long y0, long x1, long y1, const std::string& net = "") {
    out.rects.push_back({layer, std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1), net});
  };
  for (int i = 0; i < FF; ++i) {
    long xi = iv(x[i]);
    const Finger& f = F[i];
    bool n = nrow(i), fl = bv(flip[i]);
    long y = n ? yn0 : yp1 - f.w;
    // PCell origin is its Activ lower-left corner; the gate is centred at devw/2
    out.pcells.push_back({n ? "nmos" : "pmos", f.model, f.dev, xi - G.devw / 2, y, f.w, f.l});
    for (int s2 = 0; s2 < 2; ++s2) {
      const std::string& net = (s2 == 0) == !fl ? f.a : f.b;  // left side when s2 == 0
      long sx = xi + (s2 == 0 ? -G.hp : G.hp);
      rect("Metal1", sx - sh, y, sx + sh, y + f.w, net);  // = the PCell's own S/D strip (for the LEF's OBS)
      if (net == cell.vss && n) rect("Metal1", sx - sh, 0, sx + sh, yn0 + f.w, net);
      else if (net == cell.vdd && !n) rect("Metal1", sx - sh, yp1 - f.w, sx + sh, G.H, net);
      else if (P.id.count(net)) {
        int ni = P.id.at(net);
        const Term* tm = nullptr;
        for (auto& tt : terms[ni]) if (tt.finger == i && iv(tt.x) == sx) tm = &tt;
        long ty = tracky(ni);
        if (tm && bv(tm->m1)) {
          if (n) rect("Metal1", sx - sh, yn0, sx + sh, ty + th, net);
          else rect("Metal1", sx - sh, ty - th, sx + sh, yp1, net);
        }
        if (tm && bv(tm->s2)) {
          long vy = n ? sn_y : sp_y;
          rect("Via1", sx - vs, vy - vs, sx + vs, vy + vs, net);
          // Metal1 landing: V1.c / V1.c1 around the via, and M1.d area together with the strip
          long ph = t.nm("strap_via_pad_h") / 2;
          long pw = std::max<long>(vs + r.nm("V1.c"), ceil_div(ceil_div(long(std::llround(r.um("M1.d") * 1e6)), 2 * ph), 10) * 5);
          rect("Metal1", sx - pw, vy - ph, sx + pw, vy + ph, net);
        }
      } else {
        throw std::runtime_error(cell.name + ": " + f.dev + " has supply net " + net + " in the wrong row");
      }
    }
    // gate poly from the finger's Activ to its net's bar on the net's track
    long ty = tracky(nid(f.g));
    if (n) rect("GatPoly", xi - G.gl / 2, yn0 + f.w, xi + G.gl / 2, ty + G.pad_half, f.g);
    else rect("GatPoly", xi - G.gl / 2, ty - G.pad_half, xi + G.gl / 2, yp1 - f.w, f.g);
  }
  long cs = r.nm("Cnt.a") / 2;
  long sw2 = t.nm("m2_strap_w") / 2;
  for (int n = 0; n < NN; ++n) {
    long ty = tracky(n);
    if (bv(used[n]) && bv(hole[n])) {
      long hl = iv(HL[n]), hr = iv(HR[n]);
      rect("Metal1", iv(L[n]), ty - th, hl, ty + th, P.nets[n]);
      rect("Metal1", hr, ty - th, iv(R[n]), ty + th, P.nets[n]);
      for (long vx : {hl - G.via_ext, hr + G.via_ext}) rect("Via1", vx - vs, ty - vs, vx + vs, ty + vs, P.nets[n]);
      long bw2 = t.nm("m2_bridge_w") / 2;
      rect("Metal2", hl - 2 * G.via_ext, ty - bw2, hr + 2 * G.via_ext, ty + bw2, P.nets[n]);
    } else if (bv(used[n])) rect("Metal1", iv(L[n]), ty - th, iv(R[n]), ty + th, P.nets[n]);
    if (bv(sN[n])) rect("Metal2", iv(SNL[n]), sn_y - sw2, iv(SNR[n]), sn_y + sw2, P.nets[n]);
    if (bv(sP[n])) rect("Metal2", iv(SPL[n]), sp_y - sw2, iv(SPR[n]), sp_y + sw2, P.nets[n]);
    if (!gf[n].empty()) {
      rect("GatPoly", iv(PL[n]), ty - G.pad_half, iv(PR[n]), ty + G.pad_half, P.nets[n]);
      long xx = iv(xc[n]);
      rect("Cont", xx - cs, ty - cs, xx + cs, ty + cs, P.nets[n]);
    }
    if (bv(hasR[n])) {
      long xv = iv(pin[n]) * G.m2pitch + G.m2off;
      long hw = t.nm("m2_pin_w") / 2;
      if (bv(used[n])) rect("Via1", xv - vs, ty - vs, xv + vs, ty + vs, P.nets[n]);
      long y0 = bv(extN[n]) ? sn_y - sw2 : t.nm("m2_pin_y0");
      long y1 = bv(extP[n]) ? sp_y + sw2 : t.nm("m2_pin_y1");
      rect("Metal2", xv - hw, y0, xv + hw, y1, P.nets[n]);
      if (is_port[n]) out.pins.push_back({P.nets[n], "Metal2", xv - hw, y0, xv + hw, y1});
    }
  }
  res_draw(RM, t, r, terms, P.nets, iv, bv, out.width, out);
  drv_draw(cell, t, r, out.width, out);
  return out;
}

Placement fixed_cell(const CellSpec& cell, const Template& t, const KitRules& r) {
  Placement out;
  out.cell = cell.name;
  out.kind = cell.kind;
  out.sites = cell.sites;
  out.lower_bound = cell.sites;
  out.proven = true;
  out.width = cell.sites * t.nm("site_width");
  out.height = t.nm("row_height");
  if (cell.kind == "tap") {
    // N+ tie in NWell under VDD, P+ tie under VSS: plain Activ + Cont + Metal1 (no PCell labels,
    // so LVS sees a short, not a device). Contacts on the Cnt.a / Cnt.b pitch, Cnt.c enclosure.
    long m = t.nm("tie_margin_x"), h = t.nm("tie_activ_h") / 2, H = out.height;
    long x0 = m, x1 = out.width - m;
    out.rects.push_back({"Activ", x0, -h, x1, h, cell.vss});
    // pSD over the whole cell width: pSD.c1 around the tie and pSD.k (minimum area)
    out.rects.push_back({"pSD", 0, -h - r.nm("pSD.c1"), out.width, h + r.nm("pSD.c1"), cell.vss});
    // N+ tie just below the VDD rail, inside the tap's own row: a tie centred on the rail would come
    // within pSD.d1 of the pSD band of the row mirrored about VDD (the band ends at psd_y1)
    long ny1 = H - t.nm("rail_width") / 2, ny0 = ny1 - 2 * h;
    out.rects.push_back({"Activ", x0, ny0, x1, ny1, cell.vdd});
    out.rects.push_back({"Metal1", x0, ny0 + r.nm("Cnt.c") - r.nm("M1.c1"), x1, H, cell.vdd});
    long a = r.nm("Cnt.a"), b = r.nm("Cnt.b"), enc = r.nm("Cnt.c");
    for (long x = x0 + enc; x + a <= x1 - enc; x += a + b) {
      out.rects.push_back({"Cont", x, -a / 2, x + a, a / 2, cell.vss});
      out.rects.push_back({"Cont", x, (ny0 + ny1) / 2 - a / 2, x + a, (ny0 + ny1) / 2 + a / 2, cell.vdd});
    }
  }
  return out;
}

void write_placement(const Placement& p, const std::string& path) {
  std::ofstream f(path);
  if (!f) throw std::runtime_error("cannot write " + path);
  // exact nm -> um (3 decimals): the default 6 significant digits rounded coordinates past 1000 um
  // (the full driver gsl_drv38 is 1076 um wide) off the grid
  auto um = [](long v) { std::ostringstream s; s << std::fixed << std::setprecision(3) << v / 1000.0; return s.str(); };
  f << "{\n \"cell\": \"" << p.cell << "\",\n \"kind\": \"" << p.kind << "\",\n \"width\": " << um(p.width) << ",\n \"height\": " << um(p.height)
    << ",\n \"sites\": " << p.sites << ",\n \"pcells\": [";
  for (size_t i = 0; i < p.pcells.size(); ++i) {
    auto& c = p.pcells[i];
    f << (i ? "," : "") << "\n  {\"pcell\": \"" << c.pcell << "\", \"model\": \"" << c.model << "\", \"name\": \"" << c.name
      << "\", \"x\": " << um(c.x) << ", \"y\": " << um(c.y) << ", \"w\": " << um(c.w) << ", \"l\": " << um(c.l) << ", \"rot\": " << c.rot << "}";
  }
  f << "],\n \"rects\": [";
  for (size_t i = 0; i < p.rects.size(); ++i) {
    auto& r = p.rects[i];
    f << (i ? "," : "") << "\n  {\"layer\": \"" << r.layer << "\", \"box\": [" << um(r.x0) << ", " << um(r.y0) << ", "
      << um(r.x1) << ", " << um(r.y1) << "], \"net\": \"" << r.net << "\"}";
  }
  f << "],\n \"pins\": [";
  for (size_t i = 0; i < p.pins.size(); ++i) {
    auto& r = p.pins[i];
    f << (i ? "," : "") << "\n  {\"net\": \"" << r.net << "\", \"layer\": \"" << r.layer << "\", \"box\": [" << um(r.x0)
      << ", " << um(r.y0) << ", " << um(r.x1) << ", " << um(r.y1) << "]}";
  }
  f << "],\n \"psd_cuts\": [";
  for (size_t i = 0; i < p.psd_cuts.size(); ++i) f << (i ? ", " : "") << "[" << um(p.psd_cuts[i].first) << ", " << um(p.psd_cuts[i].second) << "]";
  f << "]\n}\n";
}

}  // namespace gsl
