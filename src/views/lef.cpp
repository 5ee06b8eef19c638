#include "views/lef.h"

#include <cstdio>
#include <sstream>

namespace gsl {

namespace {
std::string um(long nm) {
  char b[32];
  std::snprintf(b, sizeof b, "%.3f", nm / 1000.0);
  return b;
}
std::string rect(long x0, long y0, long x1, long y1) {
  return "RECT " + um(x0) + " " + um(y0) + " " + um(x1) + " " + um(y1) + " ;";
}
}  // namespace

std::string lef_text(const Template& t, const std::vector<CellSpec>& cells, const std::vector<Placement>& ps) {
  std::ostringstream o;
  const std::string site = t.str("site_name");
  long H = t.nm("row_height"), rw = t.nm("rail_width") / 2;
  o << "# gaslice cell LEF, written by build/gaslice all from the placer's geometry and tech/gaslice.tmpl.\n"
    << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    << "SITE " << site << "\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE " << um(t.nm("site_width")) << " BY " << um(H)
    << " ;\nEND " << site << "\n\n";
  for (size_t i = 0; i < cells.size(); ++i) {
    const CellSpec& c = cells[i];
    const Placement& p = ps[i];
    // an array with a floorplan is a block of several rows, not a row cell: the full driver has its own
    // lef/gsl_drv.lef (from its layout); the lab's 8-slice part is graded, not placed
    if (p.fp_rows > 0) continue;
    std::string cls = c.kind == "tap" ? "CORE WELLTAP" : c.kind == "fill" ? "CORE SPACER" : c.kind == "tie" ? "CORE TIEHIGH" : "CORE";
    if (c.kind == "tie") cls = c.name.find("lo") != std::string::npos ? "CORE TIELOW" : "CORE TIEHIGH";
    o << "MACRO " << c.name << "\n  CLASS " << cls << " ;\n  ORIGIN 0 0 ;\n  FOREIGN " << c.name << " 0 0 ;\n  SIZE "
      << um(p.width) << " BY " << um(H) << " ;\n  SYMMETRY X Y ;\n  SITE " << site << " ;\n";
    for (const auto& pin : c.pins) {
      bool in = false, outp = false;
      for (auto& s : c.inputs) in = in || s == pin;
      for (auto& s : c.outputs) outp = outp || s == pin;
      o << "  PIN " << pin << "\n";
      if (pin == c.vdd || pin == c.vss) {
        o << "    DIRECTION INOUT ;\n    USE " << (pin == c.vdd ? "POWER" : "GROUND") << " ;\n    SHAPE ABUTMENT ;\n"
          << "    PORT\n      LAYER Metal1 ;\n        " << rect(0, (pin == c.vdd ? H : 0) - rw, p.width, (pin == c.vdd ? H : 0) + rw)
          << "\n    END\n";
      } else {
        std::string use = pin == c.drv_vdd ? "POWER" : pin == c.drv_vss ? "GROUND" : "SIGNAL";  // driver supply: Metal3 stripe
        o << "    DIRECTION " << (in ? "INPUT" : outp ? "OUTPUT" : "INOUT") << " ;\n    USE " << use << " ;\n    PORT\n";
        for (auto& s : p.pins)
          if (s.net == pin) o << "      LAYER " << s.layer << " ;\n        " << rect(s.x0, s.y0, s.x1, s.y1) << "\n";
        o << "    END\n";
      }
      o << "  END " << pin << "\n";
    }
    // everything else the cell draws on the routing layers is an obstruction (checked by lef_gds)
    const char* metals[] = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5"};
    std::ostringstream obs[5];
    for (auto& r : p.rects) {
      bool is_pin = false;
      for (auto& s : p.pins) is_pin = is_pin || (r.layer == s.layer && r.x0 == s.x0 && r.y0 == s.y0 && r.x1 == s.x1 && r.y1 == s.y1);
      if (is_pin) continue;
      for (int k = 0; k < 5; ++k)
        if (r.layer == metals[k]) obs[k] << "      " << rect(r.x0, r.y0, r.x1, r.y1) << "\n";
    }
    std::string all;
    for (int k = 0; k < 5; ++k)
      if (!obs[k].str().empty()) all += "    LAYER " + std::string(metals[k]) + " ;\n" + obs[k].str();
    if (!all.empty()) o << "  OBS\n" << all << "  END\n";
    o << "END " << c.name << "\n\n";
  }
  o << "END LIBRARY\n";
  return o.str();
}

std::string lef_block_text(const Template& t, const CellSpec& c, const Placement& p) {
  std::ostringstream o;
  long H = t.nm("row_height"), rw = t.nm("rail_width") / 2;
  o << "# gaslice driver block LEF, written by build/gaslice all from the array's geometry (the driver's slices\n"
    << "# tiled on their pitch). Driver supply (VDDX, VSSX) and the output bus on Metal3, data and enables on\n"
    << "# Metal2, the core supply on the Metal1 rails; every other drawn Metal1..Metal3 shape is an obstruction.\n"
    << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
    << "MACRO " << c.name << "\n  CLASS BLOCK ;\n  ORIGIN 0 0 ;\n  FOREIGN " << c.name << " 0 0 ;\n  SIZE " << um(p.width)
    << " BY " << um(H) << " ;\n  SYMMETRY X Y ;\n";
  auto is = [](const std::vector<std::string>& v, const std::string& x) {
    for (auto& s : v) if (s == x) return true;
    return false;
  };
  std::vector<const Rect*> used;
  for (const auto& pin : c.pins) {
    bool sup = pin == c.vdd || pin == c.vss, drv = pin == c.drv_vdd || pin == c.drv_vss;
    std::string use = (pin == c.vdd || pin == c.drv_vdd) ? "POWER" : (pin == c.vss || pin == c.drv_vss) ? "GROUND" : "SIGNAL";
    o << "  PIN " << pin << "\n    DIRECTION " << (is(c.inputs, pin) ? "INPUT" : is(c.outputs, pin) ? "OUTPUT" : "INOUT")
      << " ;\n    USE " << use << " ;\n" << (sup || drv ? "    SHAPE ABUTMENT ;\n" : "") << "    PORT\n";
    if (sup) {  // the Metal1 rail along the whole row, as in the cell LEF
      long y = pin == c.vdd ? H : 0;
      o << "      LAYER Metal1 ;\n        " << rect(0, y - rw, p.width, y + rw) << "\n";
    } else {
      for (auto& s : p.pins)
        if (s.net == pin) o << "      LAYER " << s.layer << " ;\n        " << rect(s.x0, s.y0, s.x1, s.y1) << "\n";
      for (auto& r : p.rects)  // a bus of this net on Metal3 (the output) belongs to the pin too
        if (r.layer == "Metal3" && r.net == pin && !drv) { o << "      LAYER Metal3 ;\n        " << rect(r.x0, r.y0, r.x1, r.y1) << "\n"; used.push_back(&r); }
    }
    o << "    END\n  END " << pin << "\n";
  }
  o << "  OBS\n";
  for (std::string L : {"Metal1", "Metal2", "Metal3"}) {
    std::ostringstream m;
    for (auto& r : p.rects) {
      if (r.layer != L) continue;
      bool skip = false;
      for (auto* u : used) skip = skip || u == &r;
      for (auto& s : p.pins) skip = skip || (r.layer == s.layer && r.x0 == s.x0 && r.y0 == s.y0 && r.x1 == s.x1 && r.y1 == s.y1);
      if (!skip) m << "      " << rect(r.x0, r.y0, r.x1, r.y1) << "\n";
    }
    if (!m.str().empty()) o << "    LAYER " << L << " ;\n" << m.str();
  }
  o << "  END\nEND " << c.name << "\n\nEND LIBRARY\n";
  return o.str();
}

}  // namespace gsl
