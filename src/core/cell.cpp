#include "core/cell.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <dirent.h>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "core/template.h"

namespace gsl {

static std::string upper(std::string s) {
  for (auto& c : s) c = (char)std::toupper((unsigned char)c);
  return s;
}
static std::vector<std::string> split(const std::string& s, char sep) {
  std::vector<std::string> out;
  std::string cur;
  std::istringstream is(s);
  while (std::getline(is, cur, sep))
    if (!cur.empty()) out.push_back(cur);
  return out;
}
static long value_nm(std::string v) {
  // "0.74u", "740n", "740.00n"
  double scale = 1e3;  // default: um
  char u = v.empty() ? 0 : (char)std::tolower((unsigned char)v.back());
  if (u == 'u') { scale = 1e3; v.pop_back(); }
  else if (u == 'n') { scale = 1.0; v.pop_back(); }
  else if (u == 'm') { scale = 1e6; v.pop_back(); }
  return std::lround(std::stod(v) * scale);
}

CellSpec load_cell(const std::string& root, const std::string& name) {
  CellSpec c;
  c.name = name;
  c.dir = root + "/cells/" + name;
  std::ifstream conf(c.dir + "/cell.conf");
  if (!conf) throw std::runtime_error("no such cell '" + name + "' (missing " + c.dir + "/cell.conf)");
  std::string line;
  while (std::getline(conf, line)) {
    auto h = line.find('#');
    if (h != std::string::npos) line = line.substr(0, h);
    std::istringstream is(line);
    std::string k, v;
    if (!(is >> k)) continue;
    std::getline(is, v);
    v.erase(0, v.find_first_not_of(" \t"));
    v.erase(v.find_last_not_of(" \t") + 1);
    if (k == "kind") c.kind = v;
    else if (k == "inputs") c.inputs = split(v, ',');
    else if (k == "outputs") c.outputs = split(v, ',');
    else if (k == "sites") c.sites = std::stoi(v);
    else if (k == "drv_vdd") c.drv_vdd = v;
    else if (k == "parts") c.parts = split(v, ',');
    else if (k == "join" || k == "port" || k == "bus") {
      std::vector<std::string> w;
      std::istringstream ws(v);
      for (std::string x; ws >> x;) w.push_back(x);
      if (w.size() < 2) throw std::runtime_error(c.dir + "/cell.conf: '" + k + "' wants a net and part.pin names");
      if (k == "bus") c.buses.insert(w[0]);
      (k == "port" ? c.ports : c.joins).push_back(w);
    }
    else if (k == "abut") {
      c.abut.push_back(split(v, ','));
      if (c.abut.back().size() < 2) throw std::runtime_error(c.dir + "/cell.conf: 'abut' wants two or more device names");
    }
    else if (k == "place_rlimit") c.place_rlimit = std::stoull(v);
    else if (k == "m2_bridges") c.m2_bridges = (v == "yes");
    else if (k == "drv_vss") c.drv_vss = v;
    else if (k == "clock") c.clock = v;
    else if (k == "floorplan") {
      std::istringstream ws(v);
      if (!(ws >> c.fp_rows >> c.fp_cols) || c.fp_rows < 1 || c.fp_cols < 1)
        throw std::runtime_error(c.dir + "/cell.conf: 'floorplan' wants <rows> <cols>");
    }
    else if (k == "why_composed") c.why_composed += (c.why_composed.empty() ? "" : " ") + v;
  }
  std::ifstream cdl(c.cdl());
  if (!cdl) throw std::runtime_error("cell " + name + ": missing hand-written CDL " + c.cdl());
  bool in = false;
  while (std::getline(cdl, line)) {
    if (line.empty() || line[0] == '*') continue;
    std::istringstream is(line);
    std::vector<std::string> t;
    std::string w;
    while (is >> w) t.push_back(w);
    if (t.empty()) continue;
    std::string t0 = upper(t[0]);
    if (t0 == ".SUBCKT" && t.size() >= 2 && t[1] == name) {
      in = true;
      c.pins.assign(t.begin() + 2, t.end());
    } else if (t0 == ".ENDS") {
      in = false;
    } else if (in && t0[0] == 'M') {
      if (t.size() < 6) throw std::runtime_error(c.cdl() + ": short MOS line: " + line);
      Mos m;
      m.name = t[0]; m.d = t[1]; m.g = t[2]; m.s = t[3]; m.b = t[4]; m.model = t[5];
      for (size_t i = 6; i < t.size(); ++i) {
        auto eq = t[i].find('=');
        if (eq == std::string::npos) continue;
        std::string k = upper(t[i].substr(0, eq)), v = t[i].substr(eq + 1);
        if (k == "W") m.w = value_nm(v);
        else if (k == "L") m.l = value_nm(v);
        else if (k == "NG") m.ng = std::stoi(v);
      }
      c.devices.push_back(m);
    } else if (in && t0[0] == 'R') {
      // poly resistor: 3 nodes (the kit deck crashes on the 2-node form), then the model
      if (t.size() < 5) throw std::runtime_error(c.cdl() + ": short resistor line (want R a b sub model w= l=): " + line);
      Res r;
      r.name = t[0]; r.a = t[1]; r.b = t[2]; r.sub = t[3]; r.model = t[4];
      if (r.model != "rppd" && r.model != "rsil")
        throw std::runtime_error(c.cdl() + ": resistor " + r.name + " model '" + r.model + "' (want rppd or rsil, 3 nodes)");
      for (size_t i = 5; i < t.size(); ++i) {
        auto eq = t[i].find('=');
        if (eq == std::string::npos) continue;
        std::string k = upper(t[i].substr(0, eq)), v = t[i].substr(eq + 1);
        if (k == "W") r.w = value_nm(v);
        else if (k == "L") r.l = value_nm(v);
        else if (k == "M" && v != "1") throw std::runtime_error(c.cdl() + ": resistor " + r.name + ": only m=1 is placed");
      }
      if (r.w <= 0 || r.l <= 0) throw std::runtime_error(c.cdl() + ": resistor " + r.name + " needs w= and l=");
      c.resistors.push_back(r);
    }
  }
  if (c.pins.empty()) throw std::runtime_error(c.cdl() + ": no .SUBCKT " + name);
  return c;
}

std::vector<std::string> list_cells(const std::string& root) {
  std::vector<std::string> out;
  std::ifstream order(root + "/cells/ORDER");
  std::string line;
  while (std::getline(order, line)) {
    auto h = line.find('#');
    if (h != std::string::npos) line = line.substr(0, h);
    std::istringstream is(line);
    std::string n;
    if (is >> n) out.push_back(n);
  }
  return out;
}

}  // namespace gsl
