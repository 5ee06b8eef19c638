#include "solver/compose.h"

#include <algorithm>
#include <map>
#include <stdexcept>

namespace gsl {

// An array with a floorplan (cell.conf "floorplan R C"): its geometry is the tile's own layout, instanced R x C
// times by klayout/gen_array.py, which also draws the bus; here only its outline and the record of it.
static Placement floorplan_cell(const CellSpec& c, const Placement& tile, const Template& t) {
  Placement out;
  out.cell = c.name;
  out.kind = c.kind;
  out.fp_rows = c.fp_rows;
  out.fp_cols = c.fp_cols;
  out.fp_tile = c.parts[0];
  out.width = tile.width * c.fp_cols;
  out.height = t.nm("row_height") * c.fp_rows;
  out.sites = (int)(out.width / t.nm("site_width"));
  out.lower_bound = out.sites;
  out.gap_note = std::to_string(c.fp_rows) + " x " + std::to_string(c.fp_cols) + " " + c.parts[0] +
                 " (floorplan: rows mirrored in pairs, bus on thick metal)" + (c.why_composed.empty() ? "" : "; " + c.why_composed);
  return out;
}

Placement compose_cell(const CellSpec& c, const std::function<Placement(const std::string&)>& part, const Template& t,
                       const KitRules& r) {
  if (c.fp_rows > 0) {
    for (auto& p : c.parts)
      if (p != c.parts[0]) throw std::runtime_error(c.name + ": a floorplan array has one part, repeated");
    if ((int)c.parts.size() != c.fp_rows * c.fp_cols)
      throw std::runtime_error(c.name + ": floorplan " + std::to_string(c.fp_rows) + " x " + std::to_string(c.fp_cols) + " but " +
                               std::to_string(c.parts.size()) + " parts");
    return floorplan_cell(c, part(c.parts[0]), t);
  }
  Placement out;
  out.cell = c.name;
  out.kind = c.kind;
  out.height = t.nm("row_height");
  std::map<std::string, PinShape> pin;  // "part.net" -> shape in the composed cell
  long x = 0;
  bool all_proven = true;
  for (auto& name : c.parts) {
    Placement p = part(name);
    all_proven = all_proven && p.proven;
    // out.seconds stays the composition's own time: the parts report their solve times themselves
    out.wire += p.wire;
    for (auto pc : p.pcells) { pc.x += x; out.pcells.push_back(pc); }
    for (auto rc : p.rects) { rc.x0 += x; rc.x1 += x; out.rects.push_back(rc); }
    for (auto cut : p.psd_cuts) out.psd_cuts.push_back({cut.first + x, cut.second + x});
    if (p.kind == "tap") out.psd_cuts.push_back({x, x + p.width});  // the tap has no pSD band (its N+ tie is there)
    // a part used more than once is named name@k (k = 0, 1, ... in order); name alone is its last use
    int k = 0;
    for (auto& q : c.parts) if (&q != &name && q == name && &q < &name) ++k;
    for (auto ps : p.pins) {
      ps.x0 += x; ps.x1 += x;
      pin[name + "." + ps.net] = ps;
      pin[name + "@" + std::to_string(k) + "." + ps.net] = ps;
    }
    x += p.width;
  }
  std::sort(out.psd_cuts.begin(), out.psd_cuts.end());
  out.width = x;
  out.sites = (int)(x / t.nm("site_width"));
  out.lower_bound = out.sites;
  out.proven = false;
  out.gap_note = std::string("composed of ") + std::to_string(c.parts.size()) + " parts side by side" +
                 (all_proven ? ", each proven optimal" : "") + (c.why_composed.empty() ? "" : "; " + c.why_composed);
  auto find = [&](const std::string& ref) -> const PinShape& {
    auto it = pin.find(ref);
    if (it == pin.end()) throw std::runtime_error(c.name + ": cell.conf names " + ref + ", which is no pin of a part");
    return it->second;
  };
  // Metal3 tracks: between the stripes and inside the parts' Metal2 pins (Via2 with its end cap)
  long w3 = r.nm("M3.a"), b3 = r.nm("M3.b"), vs = r.nm("Vn.a") / 2, vext = vs + r.nm("Vn.c1");
  long hw = t.nm("drv_supply_w") / 2;
  long e3 = r.nm("M3.e");  // the stripes are wide (> 0.39): M3.e, not M3.b, to a track beside them
  long lo = std::max(t.nm("drv_vssx_y") + hw + e3 + w3 / 2, t.nm("m2_pin_y0") + vext);
  long hi = std::min(t.nm("drv_vddx_y") - hw - e3 - w3 / 2, t.nm("m2_pin_y1") - vext);
  long pitch = w3 + b3;
  // a join named "bus" runs its track over the whole cell, so that abutted copies continue it
  for (size_t k = 0; k < c.joins.size(); ++k) {
    long ty = lo + (long)k * pitch;
    ty = (ty + 4) / 5 * 5;
    if (ty > hi) throw std::runtime_error(c.name + ": more joins than Metal3 tracks between the driver-supply stripes");
    const auto& j = c.joins[k];
    long x0 = 1L << 40, x1 = -(1L << 40);
    for (size_t i = 1; i < j.size(); ++i) {
      const PinShape& ps = find(j[i]);
      if (ps.layer != "Metal2") throw std::runtime_error(c.name + ": " + j[i] + " is not a Metal2 pin");
      long xc = (ps.x0 + ps.x1) / 2;
      out.rects.push_back({"Via2", xc - vs, ty - vs, xc + vs, ty + vs, j[0]});
      x0 = std::min(x0, xc - vext);
      x1 = std::max(x1, xc + vext);
    }
    if (c.buses.count(j[0])) { x0 = 0; x1 = x; }
    out.rects.push_back({"Metal3", x0, ty - w3 / 2, x1, ty + w3 / 2, j[0]});
  }
  for (auto& p : c.ports) {
    PinShape ps = find(p[1]);
    ps.net = p[0];
    out.pins.push_back(ps);
  }
  // driver-supply stripes over the whole cell (the parts' own stripes lie inside them)
  for (auto pr : {std::make_pair(c.drv_vdd, t.nm("drv_vddx_y")), std::make_pair(c.drv_vss, t.nm("drv_vssx_y"))}) {
    if (pr.first.empty()) continue;
    out.rects.push_back({"Metal3", 0, pr.second - hw, x, pr.second + hw, pr.first});
    out.pins.push_back({pr.first, "Metal3", 0, pr.second - hw, x, pr.second + hw});
  }
  return out;
}

}  // namespace gsl
