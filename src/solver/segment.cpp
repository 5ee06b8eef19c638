#include "solver/segment.h"

#include <algorithm>
#include <stdexcept>

namespace gsl {

namespace {
long ceil5(long v) { return (v + 4) / 5 * 5; }
}  // namespace

// A resistor either stands upright (body along y) or lies (body along x); the choice, the x of the
// body and which terminal takes which head are solver variables.
// Upright: the upper head's Metal1 pad is centred on the upper Metal1 track (the net of that head
// runs on that track and lands on the pad), the body ends below the NWell band (so its bulk is the
// substrate, VSS), the lower head sits above the VSS rail (M1.b) and reaches the lower track by a
// Metal1 strip over the body or the NMOS-row Metal2 strap by a Via1; the pSD band is cut around it
// (EXTB.c). Only short bodies fit.
// Lying: the body runs along x just above the VSS rail (head pads M1.b from it), below the NWell band
// and EXTB.c below the pSD band; its head pads reach the lower track (a segment of the head's net
// lands on them) or the NMOS-row strap (Via1). Fingers keep clear of its x extent; other nets' lower
// track segments may cross the body but not the pads.
ResModel res_model(z3::context& ctx, const CellSpec& c, const Template& t, const KitRules& r,
                   const std::function<z3::expr(const std::string&)>& gvar, const NetFn& nid,
                   std::vector<std::vector<Term>>& terms) {
  ResModel m;
  ResGeo& g = m.g;
  g.head = r.nm("Rppd.c") + r.nm("Cnt.a") + r.nm("Cnt.d");
  g.cont_c = r.nm("Rppd.c") + r.nm("Cnt.a") / 2;
  g.pad_half_h = r.nm("Cnt.a") / 2 + r.nm("Cnt.d");
  g.pad_in = r.nm("Cnt.d") - r.nm("M1.c1");
  g.sal = r.nm("Sal.c");
  g.keep_n = r.nm("Sal.c") + r.nm("Sal.d");
  g.keep_p = r.nm("Sal.c") + r.nm("EXTB.c") + r.nm("pSD.i");
  g.keep_poly = r.nm("Sal.c") + r.nm("Sal.d");
  g.keep_res = 2 * r.nm("Sal.c") + r.nm("Sal.b");
  g.edge = ceil5(g.keep_p - r.nm("Act.b") / 2);
  g.cut = r.nm("Sal.c") + r.nm("EXTB.c");
  g.ext = g.head + r.nm("Rppd.d");
  g.keep_f = r.nm("pSD.d");
  g.keep_bar = g.head + r.nm("Gat.b");
  g.keep_res_x = r.nm("Sal.b");
  g.keep_f_cut = r.nm("EXTB.c") + r.nm("pSD.i");
  g.cut_h = r.nm("EXTB.c");
  // a neighbour's substrate tie (the tap's, the kit's) has its pSD at the VSS rail up to the cell edge
  g.edge_h = ceil5(std::max({r.nm("pSD.d") - r.nm("Act.b") / 2, r.nm("EXTB.b") / 2, r.nm("pSD.b")}));
  const long yhi = t.nm("m1_track_hi_y"), nw0 = t.nm("nwell_y0");
  const long floor_y = t.nm("rail_width") / 2 + r.nm("M1.b");
  // SalBlock keep-out from the bottom edge (tech/gaslice.tmpl res_edge_keep): the row across VSS may hold
  // a substrate tie centred on the rail (gsl_tap, every kit cell), and two such cells may abut there
  const long keep_y = t.nm("res_edge_keep");
  const long keep_need = std::max({r.nm("Sal.d") + t.nm("tie_activ_h") / 2, r.nm("Sal.e") + r.nm("Cnt.a") / 2,
                                   (r.nm("Sal.b") + 1) / 2});
  if (keep_y < keep_need)
    throw std::runtime_error("template: res_edge_keep " + std::to_string(keep_y) + " nm < " + std::to_string(keep_need) +
                             " nm (Sal.d from a VSS-rail tie of the row across, Sal.e from its Cont, Sal.b/2)");
  for (auto& rs : c.resistors) {
    auto bad = [&](const std::string& why) { return std::runtime_error(c.name + ": resistor " + rs.name + ": " + why); };
    if (rs.model != "rppd") throw bad("only rppd is placed (rsil has no SalBlock frame here)");
    if (rs.w < r.nm("Rppd.a")) throw bad("narrower than Rppd.a");
    if (rs.l < r.nm("Rppd.e")) throw bad("shorter than Rppd.e");
    if (rs.sub != c.vss) throw bad("its body sits on the substrate, so its bulk node must be " + c.vss);
    if (nid(rs.a) < 0 || nid(rs.b) < 0 || rs.a == rs.b) throw bad("must join two different signal nets (not " + c.vdd + "/" + c.vss + ")");
    // the PCell writes its label at the body centre: w and l in 10 nm steps keep it on the 5 nm grid
    if (rs.w % 10 != 0 || rs.l % 10 != 0) throw bad("w and l must be multiples of 10 nm (the PCell centres its shapes and label on the body)");
    // upright: the kit LVS takes the body grown by 5 nm as the bulk, which must stay off the NWell band
    long y0 = yhi - rs.l - g.cont_c;
    bool up_ok = y0 + rs.l + 5 < nw0 && y0 - g.cont_c - g.pad_half_h >= floor_y;
    // lying: head pads M1.b above the VSS rail; EXTBlock (Sal.c beyond the body) EXTB.c below the pSD band
    long yb = ceil5(std::max(floor_y - g.pad_in, keep_y + g.sal));
    // EXTBlock within EXTB.c of the pSD band: the band is cut above the body (res_draw), PMOS fingers keep clear in x
    bool lie_cut = yb + rs.w + g.sal + r.nm("EXTB.c") > t.nm("psd_y0");
    bool lie_ok = yb + rs.w + 5 < nw0;
    if (!up_ok && !lie_ok)
      throw bad("w=" + std::to_string(rs.w) + " l=" + std::to_string(rs.l) + " nm fits the row neither upright (l <= " +
                std::to_string(yhi - 2 * g.cont_c - g.pad_half_h - floor_y) + " nm) nor lying (w <= " +
                std::to_string(nw0 - 5 - yb) + " nm, below the NWell band)");
    m.res.push_back(rs);
    m.y0.push_back(y0);
    m.yb.push_back(yb);
    m.lie_cut.push_back(lie_cut);
    m.xr.push_back(gvar("xr_" + rs.name));
    m.flip.push_back(ctx.bool_const(("rflip_" + rs.name).c_str()));
    m.horiz.push_back(ctx.bool_const(("rlie_" + rs.name).c_str()));
    int j = (int)m.res.size() - 1;
    const z3::expr &f = m.flip.back(), &h = m.horiz.back(), &x = m.xr.back();
    for (int side = 0; side < 2; ++side) {
      const std::string& net = side ? rs.b : rs.a;
      for (int end = 0; end < 2; ++end) {  // end 0: lower / left head
        z3::expr on = (side == end) ? !f : f;  // a on the lower / left head unless flipped
        std::string tag = net + "_" + rs.name + "_" + std::to_string(end);
        z3::expr xu = x + (int)(rs.w / 2);
        z3::expr xl = end ? x + (int)(rs.l + g.cont_c) : x - (int)g.cont_c;
        terms[nid(net)].push_back({xu, end == 0, ctx.bool_const(("m1_u" + tag).c_str()), ctx.bool_const(("s2_u" + tag).c_str()), -1 - j,
                                   on && !h, 1 + end});
        terms[nid(net)].push_back({xl, true, ctx.bool_const(("m1_l" + tag).c_str()), ctx.bool_const(("s2_l" + tag).c_str()), -1 - j,
                                   on && h, 3});
      }
    }
    if (!up_ok) m.forced.push_back(ctx.bool_val(true) == h);
    if (!lie_ok) m.forced.push_back(ctx.bool_val(false) == h);
  }
  return m;
}

void res_constraints(const ResModel& m, const AddFn& add, const z3::expr& W, const std::vector<FingerPos>& fingers,
                     const std::vector<std::string>& nets, const std::vector<bool>& has_gate,
                     const std::vector<z3::expr>& PL, const std::vector<z3::expr>& PR, const std::vector<z3::expr>& used,
                     const std::vector<z3::expr>& trk, const std::vector<z3::expr>& L, const std::vector<z3::expr>& R,
                     const std::vector<std::vector<Term>>& terms, long m1b, long lo_track_y0) {
  const ResGeo& g = m.g;
  const int NN = (int)nets.size();
  for (auto& e : m.forced) add("res.fit", e);
  std::vector<z3::expr> X0, X1;  // x extent (SalBlock upright, pSD / EXTBlock lying)
  for (size_t j = 0; j < m.res.size(); ++j) {
    const Res& rs = m.res[j];
    const z3::expr &x = m.xr[j], &h = m.horiz[j];
    int w = (int)rs.w, l = (int)rs.l;
    X0.push_back(z3::ite(h, x - (int)g.ext, x - (int)g.sal));
    X1.push_back(z3::ite(h, x + l + (int)g.ext, x + w + (int)g.sal));
    // ---- upright
    add("res.edge", z3::implies(!h, x >= (int)g.edge && x + w + (int)g.edge <= W));
    for (auto& f : fingers) {
      int k = (int)(f.nrow ? g.keep_n : g.keep_p);
      add(f.nrow ? "Sal.d" : "EXTB.c", z3::implies(!h, f.x + (int)(f.devw / 2) + k <= x || f.x - (int)(f.devw / 2) >= x + w + k));
    }
    for (int n = 0; n < NN; ++n)
      if (has_gate[n]) add("Sal.d", z3::implies(!h, PR[n] + (int)g.keep_poly <= x || PL[n] >= x + w + (int)g.keep_poly));
    // the upper head's pad lies on the upper track: other nets' upper-track segments keep M1.b from it
    for (int n = 0; n < NN; ++n) {
      z3::expr is_top = used[n].ctx().bool_val(false);
      if (nets[n] == rs.b) is_top = is_top || !m.flip[j];
      if (nets[n] == rs.a) is_top = is_top || m.flip[j];
      add("M1.b", z3::implies(!h && used[n] && trk[n] && !is_top,
                              R[n] + (int)m1b <= x + (int)g.pad_in || L[n] >= x + w - (int)g.pad_in + (int)m1b));
    }
    // ---- lying
    add("res.edge", z3::implies(h, X0.back() >= (int)g.edge_h && X1.back() + (int)g.edge_h <= W));
    for (auto& f : fingers) {
      // a body that reaches within EXTB.c of the pSD band has the band cut above it: a PMOS finger's own pSD
      // (pSD.i around its Activ) then keeps EXTB.c from the EXTBlock
      int k = (int)((!f.nrow && m.lie_cut[j]) ? g.keep_f_cut : g.keep_f);
      add(f.nrow ? "pSD.d" : "EXTB.c", z3::implies(h, f.x + (int)(f.devw / 2) + k <= X0.back() || f.x - (int)(f.devw / 2) >= X1.back() + k));
    }
    for (int n = 0; n < NN; ++n)
      if (has_gate[n]) add("Gat.b", z3::implies(h, PR[n] + (int)g.keep_bar <= x || PL[n] >= x + l + (int)g.keep_bar));
    // head pads against the lower track: a pad that reaches it is joined by its own net's segment;
    // every other net's lower-track segment keeps M1.b from the pad
    long pad_top = m.yb[j] + rs.w - g.pad_in;
    bool reach = pad_top >= lo_track_y0, near = pad_top + m1b > lo_track_y0;
    for (int end = 0; end < 2; ++end) {
      z3::expr p0 = end ? x + l + (int)(g.head - 2 * g.pad_half_h) : x - (int)g.head;
      z3::expr p1 = p0 + (int)(2 * g.pad_half_h);
      for (int n = 0; n < NN; ++n) {
        if (!near) break;
        z3::expr owner = used[n].ctx().bool_val(false);
        if (nets[n] == rs.a) owner = owner || (end ? m.flip[j] : !m.flip[j]);
        if (nets[n] == rs.b) owner = owner || (end ? !m.flip[j] : m.flip[j]);
        z3::expr clear = R[n] + (int)m1b <= p0 || L[n] >= p1 + (int)m1b;
        add("M1.b", z3::implies(h && used[n] && !trk[n] && (reach ? !owner : used[n].ctx().bool_val(true)), clear));
      }
    }
    for (size_t i = 0; i < j; ++i) add("Sal.b", X1[i] + (int)g.keep_res_x <= X0[j] || X1[j] + (int)g.keep_res_x <= X0[i]);
  }
  for (int n = 0; n < NN; ++n)
    for (auto& tm : terms[n]) {
      if (tm.finger >= 0) continue;
      const Res& rs = m.res[-1 - tm.finger];
      long pad_top = m.yb[-1 - tm.finger] + rs.w - g.pad_in;
      // upright: the upper head on the upper track only; the lower head by a strip to the lower
      // track (the upper pad blocks the way up) or a strap via. Lying: lower track or strap via.
      if (tm.head == 2) add("res.head", z3::implies(tm.on, tm.m1 && !tm.s2 && trk[n]));
      if (tm.head == 1) add("res.head", z3::implies(tm.m1, !trk[n]));
      if (tm.head == 3) add("res.head", z3::implies(tm.m1, !trk[n] && (pad_top >= lo_track_y0 ? used[n].ctx().bool_val(true) : used[n].ctx().bool_val(false))));
    }
}

void res_draw(const ResModel& m, const Template& t, const KitRules& r, const std::vector<std::vector<Term>>& terms,
              const std::vector<std::string>& nets, const IntFn& iv, const BoolFn& bv, long width, Placement& out) {
  const ResGeo& g = m.g;
  const long sh = r.nm("Cnt.a") / 2, vs = r.nm("V1.a") / 2, vext = vs + r.nm("V1.c1");
  const long ylo_top = t.nm("m1_track_lo_y") + t.nm("m1_track_w") / 2, sn_y = t.nm("m2_strap_n_y");
  std::vector<std::pair<long, long>> cuts;
  for (size_t j = 0; j < m.res.size(); ++j) {
    const Res& rs = m.res[j];
    long x = iv(m.xr[j]), y0 = m.y0[j], yb = m.yb[j];
    bool fl = bv(m.flip[j]), lie = bv(m.horiz[j]);
    const std::string& n0 = fl ? rs.b : rs.a;  // lower / left head
    const std::string& n1 = fl ? rs.a : rs.b;
    if (lie) {
      // the PCell turned by 90 degrees about its origin, then moved: body x..x+l, yb..yb+w
      out.pcells.push_back({rs.model, "res_" + rs.model, rs.name, x + rs.l, yb, rs.w, rs.l, 90});
      long pl0 = x - g.head, pr0 = x + rs.l + g.head - 2 * g.pad_half_h;
      out.rects.push_back({"Metal1", pl0, yb + g.pad_in, pl0 + 2 * g.pad_half_h, yb + rs.w - g.pad_in, n0});
      out.rects.push_back({"Metal1", pr0, yb + g.pad_in, pr0 + 2 * g.pad_half_h, yb + rs.w - g.pad_in, n1});
      // pSD down to the cell edge under the resistor's own: a substrate tie of the row mirrored about
      // VSS has its pSD up to just below our body's, which would leave a pSD.b gap; this closes it
      out.rects.push_back({"pSD", x - g.ext, 0, x + rs.l + g.ext, yb, ""});
      if (m.lie_cut[j]) cuts.push_back({x - g.ext - g.cut_h, x + rs.l + g.ext + g.cut_h});
    } else {
      out.pcells.push_back({rs.model, "res_" + rs.model, rs.name, x, y0, rs.w, rs.l, 0});
      long bot_c = y0 - g.cont_c, top_c = y0 + rs.l + g.cont_c;
      // the PCell's own head pads (repeated here for the LEF's OBS)
      out.rects.push_back({"Metal1", x + g.pad_in, bot_c - g.pad_half_h, x + rs.w - g.pad_in, bot_c + g.pad_half_h, n0});
      out.rects.push_back({"Metal1", x + g.pad_in, top_c - g.pad_half_h, x + rs.w - g.pad_in, top_c + g.pad_half_h, n1});
      cuts.push_back({x - g.cut, x + rs.w + g.cut});
    }
    for (size_t n = 0; n < nets.size(); ++n)
      for (auto& tm : terms[n]) {
        if (tm.finger != -1 - (int)j || !bv(tm.on)) continue;
        long xc = iv(tm.x);
        if (tm.head == 1) {
          long bot_c = y0 - g.cont_c;
          if (bv(tm.m1)) out.rects.push_back({"Metal1", xc - sh, bot_c, xc + sh, ylo_top, nets[n]});
          if (bv(tm.s2)) {
            out.rects.push_back({"Via1", xc - vs, sn_y - vs, xc + vs, sn_y + vs, nets[n]});
            out.rects.push_back({"Metal1", xc - vext, sn_y - vext, xc + vext, bot_c, nets[n]});
          }
        } else if (tm.head == 3 && bv(tm.s2)) {
          out.rects.push_back({"Via1", xc - vs, sn_y - vs, xc + vs, sn_y + vs, nets[n]});
          // the head pad starts res_edge_keep + Sal.c above the edge: Metal1 around the Via1 (V1.c1)
          out.rects.push_back({"Metal1", xc - vext, sn_y - vext, xc + vext, sn_y + vext, nets[n]});
        }
      }
  }
  // pSD band cuts (EXTB.c from an upright resistor's EXTBlock), merged and run to the cell edge
  // where the band left between them would be narrower than pSD.a
  std::sort(cuts.begin(), cuts.end());
  long psa = r.nm("pSD.a");
  std::vector<std::pair<long, long>> merged;
  for (auto c : cuts) {
    if (c.first < psa) c.first = 0;
    if (width - c.second < psa) c.second = width;
    if (!merged.empty() && c.first - merged.back().second < psa) merged.back().second = std::max(merged.back().second, c.second);
    else merged.push_back(c);
  }
  out.psd_cuts = merged;
}

void drv_constraints(const CellSpec& c, const AddFn& add, const std::vector<std::string>& nets,
                     const std::vector<std::vector<Term>>& terms, const std::vector<z3::expr>& used,
                     const std::vector<z3::expr>& hasR) {
  for (size_t n = 0; n < nets.size(); ++n) {
    if (!c.is_drv_supply(nets[n])) continue;
    add("drv.supply", !used[n] && !hasR[n]);
    bool up = nets[n] == c.drv_vdd;
    for (auto& tm : terms[n]) {
      if (tm.finger < 0 || tm.n == up)
        throw std::runtime_error(c.name + ": driver supply " + nets[n] + " on a " + (tm.finger < 0 ? "resistor" : up ? "NMOS" : "PMOS") +
                                 " terminal; " + c.drv_vdd + " feeds PMOS sources, " + c.drv_vss + " NMOS sources");
      add("drv.supply", z3::implies(tm.on, tm.s2 && !tm.m1));
    }
  }
}

void drv_draw(const CellSpec& c, const Template& t, const KitRules& r, long width, Placement& out) {
  if (c.drv_vdd.empty() && c.drv_vss.empty()) return;
  if (t.str("drv_supply_layer") != "Metal3") throw std::runtime_error("template: drv_supply_layer must be Metal3 (Via2 from the Metal2 straps)");
  if (t.nm("drv_vddx_y") != t.nm("m2_strap_p_y") || t.nm("drv_vssx_y") != t.nm("m2_strap_n_y"))
    throw std::runtime_error("template: the driver supply stripes must lie over the Metal2 straps (drv_vddx_y = m2_strap_p_y, drv_vssx_y = m2_strap_n_y)");
  if (r.nm("Vn.a") != r.nm("V1.a")) throw std::runtime_error("kit: Via2 and Via1 differ in size; the stacked via needs another landing");
  std::vector<Rect> vias;
  for (auto& x : out.rects)
    if (x.layer == "Via1" && c.is_drv_supply(x.net)) vias.push_back({"Via2", x.x0, x.y0, x.x1, x.y1, x.net});
  out.rects.insert(out.rects.end(), vias.begin(), vias.end());
  long hw = t.nm("drv_supply_w") / 2;
  for (auto pr : {std::make_pair(c.drv_vdd, t.nm("drv_vddx_y")), std::make_pair(c.drv_vss, t.nm("drv_vssx_y"))}) {
    if (pr.first.empty()) continue;
    out.rects.push_back({"Metal3", 0, pr.second - hw, width, pr.second + hw, pr.first});
    out.pins.push_back({pr.first, "Metal3", 0, pr.second - hw, width, pr.second + hw});
  }
}

}  // namespace gsl
