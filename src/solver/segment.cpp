#include "solver/segment.h"

#include <algorithm>
#include <stdexcept>

namespace gsl {

namespace {
long ceil5(long v) { return (v + 4) / 5 * 5; }
}  // namespace

// The resistor stands upright in the cell: its upper head's Metal1 pad is centred on the upper
// Metal1 track (the net of that head runs on that track and lands on the pad), its body ends below
// the NWell band (the body's bulk is the substrate, VSS), and its lower head sits above the VSS rail
// (M1.b), reaching the lower track by a Metal1 strip over the body or the NMOS-row Metal2 strap by a
// Via1. Which terminal takes which head (the orientation) and the x of the body are solver variables.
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
  const long yhi = t.nm("m1_track_hi_y"), nw0 = t.nm("nwell_y0");
  const long floor_y = t.nm("rail_width") / 2 + r.nm("M1.b");
  for (auto& rs : c.resistors) {
    if (rs.model != "rppd")
      throw std::runtime_error(c.name + ": resistor " + rs.name + ": only rppd is placed (rsil has no SalBlock frame here)");
    if (rs.w < r.nm("Rppd.a")) throw std::runtime_error(c.name + ": resistor " + rs.name + " narrower than Rppd.a");
    if (rs.l < r.nm("Rppd.e")) throw std::runtime_error(c.name + ": resistor " + rs.name + " shorter than Rppd.e");
    if (rs.sub != c.vss)
      throw std::runtime_error(c.name + ": resistor " + rs.name + ": its body sits on the substrate, so its bulk node must be " + c.vss);
    if (nid(rs.a) < 0 || nid(rs.b) < 0 || rs.a == rs.b)
      throw std::runtime_error(c.name + ": resistor " + rs.name + " must join two different signal nets (not " + c.vdd + "/" + c.vss + ")");
    if (rs.w % 10 != 0) throw std::runtime_error(c.name + ": resistor " + rs.name + ": w must be a multiple of 10 nm (centre on the grid)");
    long y0 = yhi - rs.l - g.cont_c;
    // the bulk the kit's LVS takes is the body grown by 5 nm: it must stay off the NWell band
    if (y0 + rs.l + 5 >= nw0) throw std::runtime_error(c.name + ": resistor body reaches the NWell band");
    if (y0 - g.cont_c - g.pad_half_h < floor_y)
      throw std::runtime_error(c.name + ": resistor " + rs.name + " l=" + std::to_string(rs.l) + " nm: the lower head would reach the VSS rail (max l " +
                               std::to_string(yhi - g.cont_c - g.cont_c - g.pad_half_h - floor_y) + " nm in this template)");
    m.res.push_back(rs);
    m.y0.push_back(y0);
    m.xr.push_back(gvar("xr_" + rs.name));
    m.flip.push_back(ctx.bool_const(("rflip_" + rs.name).c_str()));
    int j = (int)m.res.size() - 1;
    z3::expr xc = m.xr.back() + (int)(rs.w / 2);
    const z3::expr& f = m.flip.back();
    for (int side = 0; side < 2; ++side) {
      const std::string& net = side ? rs.b : rs.a;
      for (int top = 0; top < 2; ++top) {
        std::string tag = net + "_" + rs.name + (top ? "_top" : "_bot");
        // a on the lower head unless flipped
        z3::expr on = (side == top) ? !f : f;
        terms[nid(net)].push_back({xc, top == 0, ctx.bool_const(("m1_" + tag).c_str()), ctx.bool_const(("s2_" + tag).c_str()), -1 - j, on});
      }
    }
  }
  return m;
}

void res_constraints(const ResModel& m, const AddFn& add, const z3::expr& W, const std::vector<FingerPos>& fingers,
                     const std::vector<std::string>& nets, const std::vector<bool>& has_gate,
                     const std::vector<z3::expr>& PL, const std::vector<z3::expr>& PR, const std::vector<z3::expr>& used,
                     const std::vector<z3::expr>& trk, const std::vector<z3::expr>& L, const std::vector<z3::expr>& R,
                     const std::vector<std::vector<Term>>& terms, long m1b) {
  const ResGeo& g = m.g;
  const int NN = (int)nets.size();
  for (size_t j = 0; j < m.res.size(); ++j) {
    const Res& rs = m.res[j];
    const z3::expr& x = m.xr[j];
    int w = (int)rs.w;
    add("res.edge", x >= (int)g.edge && x + w + (int)g.edge <= W);
    for (auto& f : fingers) {
      int k = (int)(f.nrow ? g.keep_n : g.keep_p);
      add(f.nrow ? "Sal.d" : "EXTB.c", f.x + (int)(f.devw / 2) + k <= x || f.x - (int)(f.devw / 2) >= x + w + k);
    }
    for (int n = 0; n < NN; ++n)
      if (has_gate[n]) add("Sal.d", PR[n] + (int)g.keep_poly <= x || PL[n] >= x + w + (int)g.keep_poly);
    for (size_t i = j + 1; i < m.res.size(); ++i)
      add("Sal.b", x + w + (int)g.keep_res <= m.xr[i] || m.xr[i] + (int)m.res[i].w + (int)g.keep_res <= x);
    // the upper head's pad lies on the upper track: other nets' upper-track segments keep M1.b from it
    for (int n = 0; n < NN; ++n) {
      z3::expr is_top = used[n].ctx().bool_val(false);
      if (nets[n] == rs.b) is_top = is_top || !m.flip[j];
      if (nets[n] == rs.a) is_top = is_top || m.flip[j];
      add("M1.b", z3::implies(used[n] && trk[n] && !is_top,
                              R[n] + (int)m1b <= x + (int)g.pad_in || L[n] >= x + w - (int)g.pad_in + (int)m1b));
    }
  }
  // heads: the upper one is reached on the upper track only (its pad is there), the lower one by a
  // strip to the lower track (the upper pad blocks the way to the upper track) or a strap via
  for (int n = 0; n < NN; ++n)
    for (auto& tm : terms[n]) {
      if (tm.finger >= 0) continue;
      if (!tm.n) add("res.head", z3::implies(tm.on, tm.m1 && !tm.s2 && trk[n]));
      else add("res.head", z3::implies(tm.m1, !trk[n]));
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
    long x = iv(m.xr[j]), y0 = m.y0[j], xc = x + rs.w / 2;
    bool fl = bv(m.flip[j]);
    out.pcells.push_back({rs.model, "res_" + rs.model, rs.name, x, y0, rs.w, rs.l});
    long bot_c = y0 - g.cont_c, top_c = y0 + rs.l + g.cont_c;
    const std::string& nb = fl ? rs.b : rs.a;
    const std::string& nt = fl ? rs.a : rs.b;
    // the PCell's own head pads (repeated here for the LEF's OBS)
    out.rects.push_back({"Metal1", x + g.pad_in, bot_c - g.pad_half_h, x + rs.w - g.pad_in, bot_c + g.pad_half_h, nb});
    out.rects.push_back({"Metal1", x + g.pad_in, top_c - g.pad_half_h, x + rs.w - g.pad_in, top_c + g.pad_half_h, nt});
    for (size_t n = 0; n < nets.size(); ++n)
      for (auto& tm : terms[n]) {
        if (tm.finger != -1 - (int)j || !tm.n || !bv(tm.on)) continue;
        if (bv(tm.m1)) out.rects.push_back({"Metal1", xc - sh, bot_c, xc + sh, ylo_top, nets[n]});
        if (bv(tm.s2)) {
          out.rects.push_back({"Via1", xc - vs, sn_y - vs, xc + vs, sn_y + vs, nets[n]});
          out.rects.push_back({"Metal1", xc - vext, sn_y - vext, xc + vext, bot_c, nets[n]});
        }
      }
    cuts.push_back({x - g.cut, x + rs.w + g.cut});
  }
  // pSD band cuts (EXTB.c from the resistor's EXTBlock), merged and run to the cell edge where the
  // band left between them would be narrower than pSD.a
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
