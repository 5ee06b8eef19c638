#include "solver/placer.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <z3++.h>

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

Geo geometry(const Template& t, const KitRules& r, const std::set<std::string>& drop) {
  Geo g;
  bool dAct = drop.count("Act.b"), dM1 = drop.count("M1.b"), dGat = drop.count("Gat.b");
  g.gl = r.nm("Gat.a");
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
  for (auto& p : c.pins) add(p);
  return P;
}

}  // namespace

Placement place_cell(const CellSpec& cell, const Template& t, const KitRules& r, const PlaceOptions& opt) {
  auto t0 = std::chrono::steady_clock::now();
  Placement out;
  out.cell = cell.name;
  out.kind = cell.kind;
  out.dropped.assign(opt.drop.begin(), opt.drop.end());
  // Rule families whose value the model encodes and which --drop can remove (for the solver lab).
  out.families = {"Act.b", "M1.b", "Gat.b", "M1.d", "M1.c1", "V1.c1"};
  for (auto& d : opt.drop)
    if (std::find(out.families.begin(), out.families.end(), d) == out.families.end())
      throw std::runtime_error("--drop " + d + ": no such constraint family (droppable: Act.b M1.b Gat.b M1.d M1.c1 V1.c1)");
  Geo G = geometry(t, r, opt.drop);
  Problem P = build_problem(cell, t);
  const int C = (int)P.cols.size();
  const int NN = (int)P.nets.size();
  auto nid = [&](const std::string& n) { return P.id.count(n) ? P.id.at(n) : -1; };

  z3::context ctx;
  // Every free coordinate is a whole number of manufacturing-grid steps.
  const int grid = (int)t.nm("grid");
  auto gvar = [&](const std::string& name) { return ctx.int_const(name.c_str()) * grid; };
  // ---- variables
  std::vector<std::vector<z3::expr>> at(C);
  for (int c = 0; c < C; ++c)
    for (int p = 0; p < C; ++p)
      at[c].push_back(ctx.bool_const(("at_" + std::to_string(c) + "_" + std::to_string(p)).c_str()));
  std::vector<z3::expr> flipN, flipP, xcol, xg;
  for (int c = 0; c < C; ++c) {
    flipN.push_back(ctx.bool_const(("flipN_" + std::to_string(c)).c_str()));
    flipP.push_back(ctx.bool_const(("flipP_" + std::to_string(c)).c_str()));
    xcol.push_back(ctx.int_const(("xcol_" + std::to_string(c)).c_str()));
  }
  for (int p = 0; p < C; ++p) xg.push_back(gvar("xg_" + std::to_string(p)));
  z3::expr sites = ctx.int_const("sites");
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
  }

  // Named constraint store: (family, expr)
  std::vector<std::pair<std::string, z3::expr>> cons;
  auto add = [&](const std::string& fam, const z3::expr& e) { cons.emplace_back(fam, e); };

  // ---- placement: permutation of columns onto slots
  for (int c = 0; c < C; ++c) {
    z3::expr_vector v(ctx);
    for (int p = 0; p < C; ++p) v.push_back(at[c][p]);
    add("order", z3::atleast(v, 1) && z3::atmost(v, 1));
    for (int p = 0; p < C; ++p) add("order", z3::implies(at[c][p], xcol[c] == xg[p]));
  }
  for (int p = 0; p < C; ++p) {
    z3::expr_vector v(ctx);
    for (int c = 0; c < C; ++c) v.push_back(at[c][p]);
    add("order", z3::atleast(v, 1) && z3::atmost(v, 1));
  }
  // Net id of a diffusion side of a column's device; -2 where the row is empty at that column.
  auto side = [&](int c, bool nrow, bool right) -> z3::expr {
    int f = nrow ? P.cols[c].n : P.cols[c].p;
    if (f < 0) return ctx.int_val(-2);
    const Finger& F = nrow ? P.fn[f] : P.fp[f];
    auto code = [&](const std::string& s) { return ctx.int_val(P.id.count(s) ? P.id.at(s) : (s == cell.vdd ? 1000 : 1001)); };
    z3::expr fl = nrow ? flipN[c] : flipP[c];
    // unflipped: a on the left, b on the right
    return right ? z3::ite(fl, code(F.a), code(F.b)) : z3::ite(fl, code(F.b), code(F.a));
  };
  auto slot_side = [&](int p, bool nrow, bool right) {
    z3::expr e = ctx.int_val(-2);
    for (int c = 0; c < C; ++c) e = z3::ite(at[c][p], side(c, nrow, right), e);
    return e;
  };
  // Cnt.f / Act.b: adjacent slots share diffusion (pitch) only if the touching nets are equal in both rows.
  for (int p = 0; p + 1 < C; ++p) {
    z3::expr ok = ctx.bool_val(true);
    for (bool nrow : {true, false}) {
      z3::expr a = slot_side(p, nrow, true), b = slot_side(p + 1, nrow, false);
      ok = ok && (a == -2 || b == -2 || a == b);
    }
    add("Cnt.f", xg[p + 1] - xg[p] >= (int)G.pitch);
    add("Act.b", xg[p + 1] - xg[p] == z3::ite(ok, ctx.int_val((int)G.pitch), ctx.int_val((int)G.brk)));
  }
  add("Act.b", xg[0] - (int)(G.devw / 2) >= (int)G.act_edge);
  add("Act.b", xg[C - 1] + (int)(G.devw / 2) + (int)G.act_edge <= W);
  add("order", sites >= 1 && sites <= 64);

  // ---- routing
  std::vector<std::vector<std::pair<z3::expr, bool>>> terms(NN);  // x, is_nmos_row
  std::vector<std::vector<z3::expr>> gcols(NN);
  for (int c = 0; c < C; ++c) {
    for (bool nrow : {true, false}) {
      int f = nrow ? P.cols[c].n : P.cols[c].p;
      if (f < 0) continue;
      const Finger& F = nrow ? P.fn[f] : P.fp[f];
      z3::expr fl = nrow ? flipN[c] : flipP[c];
      int na = nid(F.a), nb = nid(F.b);
      if (na >= 0) terms[na].push_back({xcol[c] + z3::ite(fl, ctx.int_val((int)G.hp), ctx.int_val(-(int)G.hp)), nrow});
      if (nb >= 0) terms[nb].push_back({xcol[c] + z3::ite(fl, ctx.int_val(-(int)G.hp), ctx.int_val((int)G.hp)), nrow});
    }
    gcols[nid(P.cols[c].gate)].push_back(xcol[c]);
  }
  std::vector<bool> is_port(NN, false);
  for (auto& p : cell.pins) if (nid(p) >= 0) is_port[nid(p)] = true;
  int sh = (int)G.strip_half;
  for (int n = 0; n < NN; ++n) {
    add("M1.b", L[n] >= (int)G.m1_edge && R[n] + (int)G.m1_edge <= W);
    add("M1.d", R[n] - L[n] >= (int)G.m1d_len);
    for (auto& tm : terms[n]) add("strip", L[n] <= tm.first - sh && R[n] >= tm.first + sh);
    if (!gcols[n].empty()) {
      add("M1.c1", L[n] <= xc[n] - (int)G.cont_ext && R[n] >= xc[n] + (int)G.cont_ext);
      for (auto& x : gcols[n]) add("poly", PL[n] <= x - (int)(G.gl / 2) && PR[n] >= x + (int)(G.gl / 2));
      add("poly", PL[n] <= xc[n] - (int)G.pad_half && PR[n] >= xc[n] + (int)G.pad_half);
      add("Gat.b", PL[n] >= (int)G.poly_edge && PR[n] + (int)G.poly_edge <= W);
    } else {
      add("poly", PL[n] == 0 && PR[n] == 0 && xc[n] == 0);
    }
    if (is_port[n]) {
      z3::expr xv = pin[n] * (int)G.m2pitch + (int)G.m2off;
      add("V1.c1", pin[n] >= 0 && pin[n] < sites && L[n] <= xv - (int)G.via_ext && R[n] >= xv + (int)G.via_ext);
    } else {
      add("pin", pin[n] == -1);
    }
  }
  for (int a = 0; a < NN; ++a)
    for (int b = 0; b < NN; ++b) {
      if (a == b) continue;
      if (a < b) {
        // same track: Metal1 segments apart by M1.b (and never touching: a short)
        add("M1.b", z3::implies(trk[a] == trk[b], R[a] + (int)G.m1b <= L[b] || R[b] + (int)G.m1b <= L[a]));
        if (!gcols[a].empty() && !gcols[b].empty())
          add("Gat.b", z3::implies(trk[a] == trk[b], PR[a] + (int)G.gatb <= PL[b] || PR[b] + (int)G.gatb <= PL[a]));
        if (is_port[a] && is_port[b]) add("M2.b", pin[a] != pin[b]);
      }
      // a crossing strip of b (N-row terminal with b on hi, P-row terminal with b on lo) blocks a's track
      for (auto& tm : terms[b]) {
        z3::expr crosses = tm.second ? (trk[b] && !trk[a]) : (!trk[b] && trk[a]);
        add("M1.b", z3::implies(crosses, tm.first - sh >= R[a] + (int)G.m1b || tm.first + sh + (int)G.m1b <= L[a]));
      }
      // poly of a (on a's track) clear of every gate column of b
      if (!gcols[a].empty())
        for (auto& x : gcols[b])
          add("Gat.b", PR[a] + (int)G.gatb <= x - (int)(G.gl / 2) || PL[a] >= x + (int)(G.gl / 2) + (int)G.gatb);
    }
  // The pad sits on the net's own gate poly bar, away from the other track's pad (fixed by the template).

  z3::expr wire = ctx.int_val(0);
  for (int n = 0; n < NN; ++n) wire = wire + (R[n] - L[n]) + (PR[n] - PL[n]);

  // A dropped family keeps its constraints with the rule value cut to one grid step (see geometry()):
  // shapes of different nets still never touch, so the result is a spacing error, not a short.
  auto make_solver = [&](z3::solver& s) {
    for (auto& ce : cons) s.add(ce.second);
  };
  // ---- width: smallest feasible number of sites, then prove width-1 infeasible
  int lo = 1;
  {
    // trivial lower bound: the devices' diffusion must fit
    lo = (int)std::max<long>(1, ceil_div((C - 1) * G.pitch + G.devw + 2 * G.act_edge, G.site));
  }
  z3::params prm(ctx);
  prm.set("timeout", opt.timeout_ms);
  int best = -1;
  z3::model mdl(ctx);
  for (int s = lo; s <= 64; ++s) {
    z3::solver sv(ctx);
    sv.set(prm);
    make_solver(sv);
    sv.add(sites == s);
    auto res = sv.check();
    if (res == z3::sat) { best = s; mdl = sv.get_model(); break; }
    if (res == z3::unknown) { out.gap_note = "width " + std::to_string(s) + " unknown (timeout)"; }
  }
  if (best < 0) throw std::runtime_error(cell.name + ": no feasible placement up to 64 sites");
  // ---- proof: the same model with one site fewer must be UNSAT
  out.lower_bound = best;
  out.proven = true;
  if (best > 1) {
    z3::solver sv(ctx);
    sv.set(prm);
    make_solver(sv);
    sv.add(sites == best - 1);
    auto res = sv.check();
    if (res != z3::unsat) {
      out.proven = false;
      out.lower_bound = lo;
      out.gap_note = "width " + std::to_string(best - 1) + (res == z3::sat ? " sat?" : " not decided (timeout)");
    }
  }
  // ---- secondary: minimise Metal1 + GatPoly length at the optimal width
  {
    z3::optimize o(ctx);
    z3::params op(ctx);
    op.set("timeout", opt.timeout_ms);
    o.set(op);
    for (auto& ce : cons) o.add(ce.second);
    o.add(sites == best);
    // tertiary: gate contacts close to their gates (short, low-resistance poly)
    z3::expr pull = ctx.int_val(0);
    for (int n = 0; n < NN; ++n)
      if (!gcols[n].empty()) {
        z3::expr d = xc[n] - gcols[n][0];
        pull = pull + z3::ite(d >= 0, d, -d);
      }
    o.minimize(wire);
    o.minimize(pull);
    if (o.check() == z3::sat) mdl = o.get_model();
  }
  out.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  auto iv = [&](const z3::expr& e) { return (long)mdl.eval(e, true).get_numeral_int64(); };
  auto bv = [&](const z3::expr& e) { return mdl.eval(e, true).is_true(); };
  out.sites = best;
  out.width = best * G.site;
  out.height = G.H;
  out.wire = iv(wire);

  // ---- geometry
  long yn0 = G.yn0, yp1 = G.yp1;
  auto tracky = [&](int n) { return bv(trk[n]) ? G.yhi : G.ylo; };
  long th = G.tw / 2;
  auto rect = [&](const std::string& layer, long x0, long y0, long x1, long y1, const std::string& net = "") {
    out.rects.push_back({layer, std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1), net});
  };
  for (int c = 0; c < C; ++c) {
    long x = iv(xcol[c]);
    const Column& col = P.cols[c];
    long ntop = 0, pbot = 0;
    for (bool nrow : {true, false}) {
      int f = nrow ? col.n : col.p;
      if (f < 0) continue;
      const Finger& F = nrow ? P.fn[f] : P.fp[f];
      bool fl = bv(nrow ? flipN[c] : flipP[c]);
      long y = nrow ? yn0 : yp1 - F.w;
      if (nrow) ntop = yn0 + F.w; else pbot = yp1 - F.w;
      // PCell origin is its Activ lower-left corner; the gate is centred at devw/2
      // (a flipped finger only swaps which net is on which side; the PCell is symmetric)
      out.pcells.push_back({nrow ? "nmos" : "pmos", F.model, F.dev, x - G.devw / 2, y, F.w, F.l});
      for (int s2 = 0; s2 < 2; ++s2) {
        const std::string& net = (s2 == 0) == !fl ? F.a : F.b;  // left side when s2==0
        long sx = x + (s2 == 0 ? -G.hp : G.hp);
        if (net == cell.vss && nrow) rect("Metal1", sx - sh, 0, sx + sh, yn0 + F.w, net);
        else if (net == cell.vdd && !nrow) rect("Metal1", sx - sh, yp1 - F.w, sx + sh, G.H, net);
        else if (P.id.count(net)) {
          long ty = tracky(P.id.at(net));
          if (nrow) rect("Metal1", sx - sh, yn0, sx + sh, ty + th, net);
          else rect("Metal1", sx - sh, ty - th, sx + sh, yp1, net);
        } else {
          throw std::runtime_error(cell.name + ": " + F.dev + " has supply net " + net + " in the wrong row");
        }
      }
    }
    // gate poly through the channel to the net's pad
    int gn = nid(col.gate);
    long ty = tracky(gn);
    long ylo_p = col.n >= 0 ? ntop : ty - G.pad_half;
    long yhi_p = col.p >= 0 ? pbot : ty + G.pad_half;
    ylo_p = std::min(ylo_p, ty - G.pad_half);
    yhi_p = std::max(yhi_p, ty + G.pad_half);
    rect("GatPoly", x - G.gl / 2, ylo_p, x + G.gl / 2, yhi_p, col.gate);
  }
  long cs = r.nm("Cnt.a") / 2, vs = r.nm("V1.a") / 2;
  for (int n = 0; n < NN; ++n) {
    long ty = tracky(n);
    rect("Metal1", iv(L[n]), ty - th, iv(R[n]), ty + th, P.nets[n]);
    if (!gcols[n].empty()) {
      rect("GatPoly", iv(PL[n]), ty - G.pad_half, iv(PR[n]), ty + G.pad_half, P.nets[n]);
      long x = iv(xc[n]);
      rect("Cont", x - cs, ty - cs, x + cs, ty + cs, P.nets[n]);
    }
    if (is_port[n]) {
      long xv = iv(pin[n]) * G.m2pitch + G.m2off;
      rect("Via1", xv - vs, ty - vs, xv + vs, ty + vs, P.nets[n]);
      long hw = t.nm("m2_pin_w") / 2;
      rect("Metal2", xv - hw, t.nm("m2_pin_y0"), xv + hw, t.nm("m2_pin_y1"), P.nets[n]);
      out.pins.push_back({P.nets[n], "Metal2", xv - hw, t.nm("m2_pin_y0"), xv + hw, t.nm("m2_pin_y1")});
    }
  }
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
    out.rects.push_back({"Activ", x0, H - h, x1, H + h, cell.vdd});
    long a = r.nm("Cnt.a"), b = r.nm("Cnt.b"), enc = r.nm("Cnt.c");
    for (long x = x0 + enc; x + a <= x1 - enc; x += a + b) {
      out.rects.push_back({"Cont", x, -a / 2, x + a, a / 2, cell.vss});
      out.rects.push_back({"Cont", x, H - a / 2, x + a, H + a / 2, cell.vdd});
    }
  }
  return out;
}

void write_placement(const Placement& p, const std::string& path) {
  std::ofstream f(path);
  if (!f) throw std::runtime_error("cannot write " + path);
  auto um = [](long v) { std::ostringstream s; s << v / 1000.0; return s.str(); };
  f << "{\n \"cell\": \"" << p.cell << "\",\n \"kind\": \"" << p.kind << "\",\n \"width\": " << um(p.width) << ",\n \"height\": " << um(p.height)
    << ",\n \"sites\": " << p.sites << ",\n \"pcells\": [";
  for (size_t i = 0; i < p.pcells.size(); ++i) {
    auto& c = p.pcells[i];
    f << (i ? "," : "") << "\n  {\"pcell\": \"" << c.pcell << "\", \"model\": \"" << c.model << "\", \"name\": \"" << c.name
      << "\", \"x\": " << um(c.x) << ", \"y\": " << um(c.y) << ", \"w\": " << um(c.w) << ", \"l\": " << um(c.l) << "}";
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
  f << "]\n}\n";
}

}  // namespace gsl
