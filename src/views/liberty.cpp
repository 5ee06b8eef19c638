#include "views/liberty.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <thread>

#include "checks/checks.h"
#include "core/run.h"

namespace gsl {

namespace fs = std::filesystem;

namespace {

// ---------------------------------------------------------------- settings (views/liberty/liberty.conf)

struct LibCorner {
  std::string name, mos, res, lib;
  double vdd = 0, temp = 0;
};

struct LibConf {
  std::vector<double> slews, loads;  // ns, pF (drive 1)
  double lower = 20, upper = 80, in_thr = 50, out_thr = 50;
  std::vector<LibCorner> corners;
  double settle_ns = 1, settle_ns_per_pf = 40, settle_check = 0.02, steps = 400, min_step_ps = 1;
  int cap_slew = 0, cap_load = 0;
  double disable_frac = 0.1;
};

std::vector<std::string> lines(const std::string& s) {
  std::vector<std::string> v;
  std::istringstream is(s);
  std::string l;
  while (std::getline(is, l)) v.push_back(l);
  return v;
}

LibConf load_conf(const std::string& path) {
  std::string s = read_file(path);
  if (s.empty()) throw std::runtime_error("cannot read " + path);
  LibConf c;
  std::map<std::string, double*> num{{"slew_lower", &c.lower},
                                     {"slew_upper", &c.upper},
                                     {"input_threshold", &c.in_thr},
                                     {"output_threshold", &c.out_thr},
                                     {"settle_ns", &c.settle_ns},
                                     {"settle_ns_per_pf", &c.settle_ns_per_pf},
                                     {"settle_check", &c.settle_check},
                                     {"steps_per_window", &c.steps},
                                     {"min_step_ps", &c.min_step_ps},
                                     {"disable_frac", &c.disable_frac}};
  for (auto& l : lines(s)) {
    auto h = l.find('#');
    auto w = split_words(h == std::string::npos ? l : l.substr(0, h));
    if (w.empty()) continue;
    try {
      if (w[0] == "slews" || w[0] == "loads") {
        auto& v = w[0] == "slews" ? c.slews : c.loads;
        for (size_t i = 1; i < w.size(); ++i) v.push_back(std::stod(w[i]));
      } else if (w[0] == "corner" && w.size() == 7) {
        c.corners.push_back({w[1], w[2], w[3], w[6], std::stod(w[4]), std::stod(w[5])});
      } else if (w[0] == "cap_slew" && w.size() == 2) {
        c.cap_slew = std::stoi(w[1]);
      } else if (w[0] == "cap_load" && w.size() == 2) {
        c.cap_load = std::stoi(w[1]);
      } else if (num.count(w[0]) && w.size() == 2) {
        *num[w[0]] = std::stod(w[1]);
      } else {
        throw std::runtime_error("");
      }
    } catch (...) {
      throw std::runtime_error("bad line in " + path + ": " + l);
    }
  }
  if (c.slews.empty() || c.loads.empty() || c.corners.empty()) throw std::runtime_error(path + " needs slews, loads and a corner");
  if (c.cap_slew < 0 || c.cap_slew >= (int)c.slews.size() || c.cap_load < 0 || c.cap_load >= (int)c.loads.size())
    throw std::runtime_error(path + ": cap_slew / cap_load out of range");
  return c;
}

// ---------------------------------------------------------------- bench templates (views/liberty/*.spice)

std::string fill(const std::string& tmpl, const std::map<std::string, std::string>& kv, const std::string& what) {
  std::string o;
  size_t i = 0;
  while (true) {
    size_t a = tmpl.find("{{", i);
    if (a == std::string::npos) break;
    size_t b = tmpl.find("}}", a);
    if (b == std::string::npos) break;
    std::string k = tmpl.substr(a + 2, b - a - 2);
    auto it = kv.find(k);
    if (it == kv.end()) throw std::runtime_error("template " + what + ": no value for {{" + k + "}}");
    o += tmpl.substr(i, a - i) + it->second;
    i = b + 2;
  }
  return o + tmpl.substr(i);
}

std::string sec(double s) {  // seconds, for the decks
  char b[32];
  std::snprintf(b, sizeof b, "%.6e", s);
  return b;
}
std::string g(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.6g", v);
  return b;
}

// 4 significant digits, fixed notation, no "-0": the only number format of the Liberty files
std::string sig4(double v) {
  if (!std::isfinite(v)) throw std::runtime_error("non-finite value in a Liberty table");
  if (v == 0) return "0";
  int d = 3 - (int)std::floor(std::log10(std::fabs(v)));
  if (d < 0) d = 0;
  double p = std::pow(10.0, d), r = std::round(v * p) / p;
  if (r == 0) return "0";
  char b[64];
  std::snprintf(b, sizeof b, "%.*f", d, r);
  return b;
}

int drive_of(const std::string& name) {
  auto u = name.rfind('_');
  if (u == std::string::npos) return 1;
  std::string t = name.substr(u + 1);
  if (t.empty() || !std::all_of(t.begin(), t.end(), ::isdigit)) return 1;
  return std::stoi(t);
}
std::string footprint(const std::string& name) {
  std::string f = name.rfind("gsl_", 0) == 0 ? name.substr(4) : name;
  if (drive_of(name) > 1 || (f.size() > 2 && f.substr(f.size() - 2) == "_1")) f = f.substr(0, f.rfind('_'));
  return f;
}

// ---------------------------------------------------------------- arcs from the Verilog model

// One input state of an arc: input k switches, the others sit at the bits of `side`.
struct ArcState {
  int k = 0, o = 0;  // input, output
  unsigned side = 0;
  bool tri = false;  // enable / disable arc (the input switches the output between driven and z)
  bool pos = false;  // combinational: output follows the input
  int inactive = 0;  // tri: the input level that gives z
  int driven = 0;    // tri: the output level when enabled
};

std::vector<ArcState> find_arcs(const CellSpec& spec, const std::vector<Vec>& vv) {
  std::vector<ArcState> v;
  for (int o = 0; o < (int)spec.outputs.size(); ++o)
  for (int k = 0; k < (int)spec.inputs.size(); ++k)
    for (unsigned i = 0; i < vv.size(); ++i) {
      if (i & (1u << k)) continue;
      int o0 = vv[i].out[o], o1 = vv[i | (1u << k)].out[o];
      ArcState a;
      a.k = k;
      a.o = o;
      a.side = i;
      if (o0 >= 0 && o1 >= 0 && o0 != o1) {
        a.pos = o1 == 1;
        v.push_back(a);
      } else if ((o0 < 0) != (o1 < 0)) {
        a.tri = true;
        a.inactive = o0 < 0 ? 0 : 1;
        a.driven = o0 < 0 ? o1 : o0;
        v.push_back(a);
      }
    }
  return v;
}

// Liberty boolean of the states in `ones` (z states in `dc` are don't-cares): prime implicants,
// greedy cover (most new minterms, then fewest literals, then enumeration order). Deterministic.
std::string boolean(const std::vector<std::string>& names, const std::set<unsigned>& ones, const std::set<unsigned>& dc) {
  int n = (int)names.size();
  if (ones.empty()) return "0";
  // a cube: care mask + value
  struct Cube { unsigned care, val; };
  auto minterms = [&](const Cube& c) {
    std::vector<unsigned> m;
    for (unsigned i = 0; i < (1u << n); ++i)
      if ((i & c.care) == c.val) m.push_back(i);
    return m;
  };
  auto valid = [&](const Cube& c) {
    bool any = false;
    for (unsigned m : minterms(c)) {
      if (ones.count(m)) any = true;
      else if (!dc.count(m)) return false;
    }
    return any;
  };
  std::vector<Cube> primes;
  for (unsigned care = 0; care < (1u << n); ++care)
    for (unsigned val = 0; val < (1u << n); ++val) {
      if ((val & ~care) != 0) continue;
      Cube c{care, val};
      if (!valid(c)) continue;
      bool prime = true;
      for (int k = 0; k < n && prime; ++k)
        if (care & (1u << k)) prime = !valid(Cube{care & ~(1u << k), val & ~(1u << k)});
      if (prime) primes.push_back(c);
    }
  std::set<unsigned> left = ones;
  std::vector<Cube> cover;
  while (!left.empty()) {
    int best = -1;
    size_t bn = 0;
    int bl = 99;
    for (size_t p = 0; p < primes.size(); ++p) {
      size_t cnt = 0;
      for (unsigned m : minterms(primes[p])) cnt += left.count(m);
      int lits = __builtin_popcount(primes[p].care);
      if (cnt > bn || (cnt == bn && cnt > 0 && lits < bl)) { best = (int)p; bn = cnt; bl = lits; }
    }
    if (best < 0) break;
    for (unsigned m : minterms(primes[best])) left.erase(m);
    cover.push_back(primes[best]);
  }
  std::string o;
  for (auto& c : cover) {
    if (c.care == 0) return "1";
    std::string t;
    for (int k = 0; k < n; ++k)
      if (c.care & (1u << k)) t += (t.empty() ? "" : "&") + std::string((c.val & (1u << k)) ? "" : "!") + names[k];
    o += (o.empty() ? "" : " | ") + (cover.size() > 1 && __builtin_popcount(c.care) > 1 ? "(" + t + ")" : t);
  }
  return o;
}

// ---------------------------------------------------------------- characterisation jobs

struct Point {  // one (slew, load) point of one arc state
  double d1 = NAN, t1 = NAN, d2 = NAN, t2 = NAN, q1 = NAN, q2 = NAN, e1 = NAN, e2 = NAN, x = NAN, xt = NAN;
};

struct Job {
  size_t cell = 0;
  int corner = 0;
  bool leak = false;
  ArcState arc;
  std::vector<Point> pts;            // arc jobs: slews x loads, row-major
  std::vector<std::string> when;     // leak jobs: one per state
  std::vector<double> leak_pw;       // leak jobs
  std::string err, dir;
  double seconds = 0;
};

struct Ctx {
  const Env* env;
  const LibConf* conf;
  const std::vector<LibertyCell>* cells;
  std::vector<CellSpec> specs;
  std::vector<std::vector<Vec>> vv;
  std::string t_arc, t_point, t_tri, t_tri_point, t_leak;
};

std::string dut_line(const std::string& inst, const Netlist& nl, const std::map<std::string, std::string>& node) {
  std::string l = inst;
  for (auto& p : nl.ports) {
    auto it = node.find(p);
    if (it == node.end()) throw std::runtime_error("extracted port " + p + " is not a pin of the cell");
    l += " " + it->second;
  }
  return l + " " + nl.subckt;
}

std::map<std::string, std::string> corner_kv(const LibCorner& c, const Netlist& nl, const std::string& title) {
  return {{"TITLE", title}, {"MOS", c.mos}, {"RES", c.res}, {"NETLIST", nl.path}, {"TEMP", g(c.temp)}, {"VDD", g(c.vdd)}};
}

void run_arc(const Ctx& x, Job& j) {
  const CellSpec& s = x.specs[j.cell];
  const LibConf& C = *x.conf;
  const LibCorner& c = C.corners[j.corner];
  Netlist nl;
  std::string err;
  if (!parse_netlist((*x.cells)[j.cell].netlist, nl, err)) throw std::runtime_error(err);
  const ArcState& a = j.arc;
  const std::string pin = s.inputs[a.k];
  std::string title = s.name + " " + pin + " -> " + s.outputs[a.o] + (a.tri ? " enable/disable" : "") + ", state";
  for (size_t i = 0; i < s.inputs.size(); ++i)
    if ((int)i != a.k) title += " " + s.inputs[i] + "=" + std::to_string((a.side >> i) & 1);
  title += ", corner " + c.name;
  auto nodes = [&](const std::string& in, const std::string& out, const std::string& vdd) {
    std::map<std::string, std::string> m{{s.vdd, vdd}, {s.vss, "vss"}};
    for (size_t o = 0; o < s.outputs.size(); ++o) m[s.outputs[o]] = (int)o == a.o ? out : out + "_nc" + std::to_string(o);  // others open
    if (!s.drv_vdd.empty()) m[s.drv_vdd] = vdd;  // a driver segment's own supplies sit on the same rails
    if (!s.drv_vss.empty()) m[s.drv_vss] = "vss";
    for (size_t i = 0; i < s.inputs.size(); ++i) m[s.inputs[i]] = (int)i == a.k ? in : (((a.side >> i) & 1) ? "vdd" : "vss");
    return m;
  };
  auto kv = corner_kv(c, nl, title);
  kv["PIN"] = pin;
  kv["DUT"] = dut_line("Xdut", nl, nodes("in", "out", "vdd"));
  const double vdd = c.vdd;
  // edge 1 takes the input from v0 to v1, edge 2 back
  int v0 = a.tri ? a.inactive : 0;
  kv["V0"] = g(v0 * vdd);
  kv["V1"] = g((1 - v0) * vdd);
  if (a.tri) {
    kv["DUT2"] = dut_line("Xclamp", nl, nodes("in2", "outc", "vdd2"));
    kv["VMID"] = g(vdd / 2);
    kv["VPRESET"] = g(a.driven ? 0.0 : vdd);
  }
  const bool out1_rise = a.tri ? a.driven == 1 : a.pos;
  const std::string E1 = v0 == 0 ? "RISE" : "FALL", E2 = v0 == 0 ? "FALL" : "RISE";
  const std::string O1 = out1_rise ? "RISE" : "FALL", O2 = out1_rise ? "FALL" : "RISE";
  const double lo = C.lower / 100 * vdd, hi = C.upper / 100 * vdd;
  const int drive = drive_of(s.name);
  std::string points;
  size_t ns = C.slews.size(), nc = C.loads.size();
  for (size_t i = 0; i < ns; ++i)
    for (size_t k = 0; k < nc; ++k) {
      double ramp = C.slews[i] * 1e-9 / ((C.upper - C.lower) / 100);
      double cl = C.loads[k] * drive * 1e-12;
      double w = (C.settle_ns + C.settle_ns_per_pf * C.loads[k]) * 1e-9;
      double td = 0.1e-9, w1 = td + ramp + w, w2 = w1 + ramp + w;
      double step = std::max(C.min_step_ps * 1e-12, (ramp + w) / C.steps);
      std::map<std::string, std::string> p{
          {"K", std::to_string(i * nc + k)}, {"SLEW", g(C.slews[i])}, {"LOAD", g(C.loads[k] * drive)},
          {"V0", kv["V0"]}, {"V1", kv["V1"]}, {"TD", sec(td)}, {"TR", sec(ramp)}, {"PW", sec(w)}, {"PER", sec(4 * w2)},
          {"CL", sec(cl)}, {"TSTEP", sec(step)}, {"TSTOP", sec(w2 + 0.05e-9)}, {"VIN", g(C.in_thr / 100 * vdd)},
          {"VOUT", g(C.out_thr / 100 * vdd)}, {"E1", E1}, {"E2", E2}, {"O1", O1}, {"O2", O2},
          {"VA1", g(out1_rise ? lo : hi)}, {"VB1", g(out1_rise ? hi : lo)}, {"VA2", g(out1_rise ? hi : lo)},
          {"VB2", g(out1_rise ? lo : hi)}, {"W0", sec(td / 2)}, {"W1", sec(w1)}, {"W2", sec(w2)},
          {"DISABLE_FRAC", g(C.disable_frac)}, {"FRAC_UPPER", g(C.upper / 100)}, {"FRAC_LOWER", g(C.lower / 100)}};
      points += fill(a.tri ? x.t_tri_point : x.t_point, p, "arc point");
    }
  kv["POINTS"] = points;
  std::string deck = fill(a.tri ? x.t_tri : x.t_arc, kv, "arc");
  std::map<std::string, double> m;
  mkdirs(j.dir);
  if (!ngspice(*x.env, j.dir, deck, m, err, true)) throw std::runtime_error(err);
  j.pts.assign(ns * nc, Point());
  auto get = [&](size_t q, const char* f) {
    auto it = m.find("s_p" + std::to_string(q) + "_" + f);
    if (it == m.end()) throw std::runtime_error(std::string("no result ") + f + " at point " + std::to_string(q) + "; see " + j.dir + "/ngspice.log");
    return it->second;
  };
  for (size_t q = 0; q < ns * nc; ++q) {
    Point& P = j.pts[q];
    P.d1 = get(q, "d1");
    P.t1 = get(q, "t1");
    P.q1 = get(q, "q1");
    P.q2 = get(q, "q2");
    P.e1 = get(q, "e1");
    double v1 = get(q, "v1");
    if (std::fabs(v1 - (out1_rise ? vdd : 0)) > C.settle_check * vdd)
      throw std::runtime_error("output not settled at the end of edge 1, point " + std::to_string(q) + " (" + g(v1) + " V); see " + j.dir);
    if (a.tri) {
      P.x = get(q, "x");
      P.xt = get(q, "xt");
      double i0 = get(q, "i0"), i2 = get(q, "i2");
      if (!(std::fabs(i0) > 0) || std::fabs(i2) > C.disable_frac * std::fabs(i0))
        throw std::runtime_error("clamp current did not fall after disable, point " + std::to_string(q) + "; see " + j.dir);
    } else {
      P.d2 = get(q, "d2");
      P.t2 = get(q, "t2");
      P.e2 = get(q, "e2");
      double v2 = get(q, "v2");
      if (std::fabs(v2 - (out1_rise ? 0 : vdd)) > C.settle_check * vdd)
        throw std::runtime_error("output not settled at the end of edge 2, point " + std::to_string(q) + " (" + g(v2) + " V); see " + j.dir);
    }
  }
}

// Leakage: every input state; where the model gives z, the output held at VSS and at VDD.
// Value per state: the larger supply-pin current x VDD (pW).
void run_leak(const Ctx& x, Job& j) {
  const CellSpec& s = x.specs[j.cell];
  const LibCorner& c = x.conf->corners[j.corner];
  const auto& vv = x.vv[j.cell];
  Netlist nl;
  std::string err;
  if (!parse_netlist((*x.cells)[j.cell].netlist, nl, err)) throw std::runtime_error(err);
  std::ostringstream inst, pr;
  int n = 0;
  for (unsigned i = 0; i < vv.size(); ++i) {
    std::string w;
    for (size_t k = 0; k < s.inputs.size(); ++k) w += (w.empty() ? "" : "&") + std::string(((i >> k) & 1) ? "" : "!") + s.inputs[k];
    bool z = vv[i].out.size() == 1 && vv[i].out[0] < 0;  // z states: single-output cells
    for (int hold : z ? std::vector<int>{0, 1} : std::vector<int>{-1}) {
      std::string K = "l" + std::to_string(n++);
      std::map<std::string, std::string> node{{s.vdd, "vdd_" + K}, {s.vss, "vss_" + K}};
      if (!s.drv_vdd.empty()) node[s.drv_vdd] = "vdd_" + K;
      if (!s.drv_vss.empty()) node[s.drv_vss] = "vss_" + K;
      for (size_t k = 0; k < s.inputs.size(); ++k) node[s.inputs[k]] = ((i >> k) & 1) ? "hi" : "lo";
      for (size_t o = 0; o < s.outputs.size(); ++o) node[s.outputs[o]] = "o_" + K + (o ? "_" + std::to_string(o) : "");
      inst << dut_line("X" + K, nl, node) << "\nVdd_" << K << " vdd_" << K << " 0 " << g(c.vdd) << "\nVss_" << K << " vss_" << K << " 0 0\n";
      if (hold >= 0) inst << "Vz_" << K << " o_" << K << " " << (hold ? "hi" : "lo") << " 0\n";
      pr << "let s_" << K << "_idd = -i(vdd_" << K << ")\nprint s_" << K << "_idd\nlet s_" << K << "_iss = i(vss_" << K
         << ")\nprint s_" << K << "_iss\n";
      j.when.push_back(hold < 0 ? w : w + (w.empty() ? "" : "&") + (hold ? "" : "!") + s.outputs[0]);
    }
  }
  auto kv = corner_kv(c, nl, s.name + " leakage, corner " + c.name);
  kv["INSTANCES"] = inst.str();
  kv["PRINTS"] = pr.str();
  std::map<std::string, double> m;
  mkdirs(j.dir);
  if (!ngspice(*x.env, j.dir, fill(x.t_leak, kv, "leakage"), m, err, true)) throw std::runtime_error(err);
  for (int k = 0; k < n; ++k) {
    std::string K = "s_l" + std::to_string(k);
    if (!m.count(K + "_idd") || !m.count(K + "_iss")) throw std::runtime_error("no leakage result for state " + j.when[k] + "; see " + j.dir);
    j.leak_pw.push_back(std::max(m[K + "_idd"], m[K + "_iss"]) * c.vdd * 1e12);
  }
}

// ---------------------------------------------------------------- Liberty text

struct Table {
  std::vector<double> v;  // slews x loads
  bool set = false;
  void max_with(const std::vector<double>& o) {
    if (!set) { v = o; set = true; return; }
    for (size_t i = 0; i < v.size(); ++i) v[i] = std::max(v[i], o[i]);
  }
};

struct PinCap {
  double rise = 0, fall = 0;
  bool set = false;
};

struct CombArc {  // one related input, combinational
  bool pos = false, neg = false;
  Table rise, fall, rtr, ftr, prise, pfall;
};
struct TriArc {  // one related (enable) input
  bool enable_on_fall = true;
  Table en_rise, en_fall, en_rtr, en_ftr, dis_rise, dis_fall, dis_rtr, dis_ftr, prise, pfall;
};

void table(std::ostringstream& o, const char* group, const std::string& tmpl, const Table& t, size_t nc, const std::string& ind) {
  o << ind << group << " (" << tmpl << ") {\n" << ind << "  values ( \\\n";
  for (size_t i = 0; i < t.v.size() / nc; ++i) {
    o << ind << "    \"";
    for (size_t k = 0; k < nc; ++k) o << (k ? ", " : "") << sig4(t.v[i * nc + k]);
    o << "\"" << (i + 1 < t.v.size() / nc ? ", \\" : " \\") << "\n";
  }
  o << ind << "  );\n" << ind << "}\n";
}

std::string list(const std::vector<double>& v, double scale) {
  std::string s;
  for (auto x : v) s += (s.empty() ? "" : ", ") + g(x * scale);
  return s;
}

std::string corner_lib(const Ctx& x, int ci, const std::vector<Job>& jobs) {
  const LibConf& C = *x.conf;
  const LibCorner& c = C.corners[ci];
  size_t nc = C.loads.size();
  std::ostringstream o;
  o << "/* " << c.lib << ".lib: gaslice cells at " << c.mos << " / " << c.res << ", " << g(c.vdd) << " V, " << g(c.temp)
    << " C.\n   Written by `build/gaslice all` (src/views/liberty.cpp): ngspice on each cell's Magic-extracted\n"
    << "   netlist, benches in views/liberty/, settings in views/liberty/liberty.conf. Do not edit. */\n"
    << "library (" << c.lib << ") {\n"
    << "  comment : \"gaslice standard cells for IHP SG13G2, characterised from the extracted layout\";\n"
    << "  delay_model : table_lookup;\n"
    << "  capacitive_load_unit (1,pf);\n"
    << "  current_unit : \"1uA\";\n"
    << "  leakage_power_unit : \"1pW\";\n"
    << "  pulling_resistance_unit : \"1kohm\";\n"
    << "  time_unit : \"1ns\";\n"
    << "  voltage_unit : \"1V\";\n"
    << "  default_cell_leakage_power : 0;\n"
    << "  default_fanout_load : 1;\n"
    << "  default_inout_pin_cap : 0.005;\n"
    << "  default_input_pin_cap : 0.005;\n"
    << "  default_output_pin_cap : 0;\n"
    << "  default_max_transition : " << g(C.slews.back()) << ";\n"
    << "  in_place_swap_mode : match_footprint;\n"
    << "  input_threshold_pct_fall : " << g(C.in_thr) << ";\n"
    << "  input_threshold_pct_rise : " << g(C.in_thr) << ";\n"
    << "  output_threshold_pct_fall : " << g(C.out_thr) << ";\n"
    << "  output_threshold_pct_rise : " << g(C.out_thr) << ";\n"
    << "  slew_derate_from_library : 1;\n"
    << "  slew_lower_threshold_pct_fall : " << g(C.lower) << ";\n"
    << "  slew_lower_threshold_pct_rise : " << g(C.lower) << ";\n"
    << "  slew_upper_threshold_pct_fall : " << g(C.upper) << ";\n"
    << "  slew_upper_threshold_pct_rise : " << g(C.upper) << ";\n"
    << "  nom_process : 1;\n"
    << "  nom_temperature : " << g(c.temp) << ";\n"
    << "  nom_voltage : " << g(c.vdd) << ";\n"
    << "  voltage_map (VDD, " << g(c.vdd) << ");\n"
    << "  voltage_map (VSS, 0);\n";
  std::set<std::string> dv, ds;  // driver-segment supplies: their own voltage names, same values
  for (auto& s : x.specs) {
    if (!s.drv_vdd.empty()) dv.insert(s.drv_vdd);
    if (!s.drv_vss.empty()) ds.insert(s.drv_vss);
  }
  for (auto& n : dv) o << "  voltage_map (" << n << ", " << g(c.vdd) << ");\n";
  for (auto& n : ds) o << "  voltage_map (" << n << ", 0);\n";
  o
    << "  operating_conditions (" << c.lib << ") {\n    process : 1;\n    temperature : " << g(c.temp)
    << ";\n    voltage : " << g(c.vdd) << ";\n  }\n"
    << "  default_operating_conditions : " << c.lib << ";\n";
  std::set<int> drives;
  for (auto& s : x.specs) drives.insert(drive_of(s.name));
  for (int d : drives) {
    for (int pw = 0; pw < 2; ++pw) {
      o << "  " << (pw ? "power_lut_template (power_" : "lu_table_template (delay_") << C.slews.size() << "x" << nc << "_d" << d
        << ") {\n    variable_1 : " << (pw ? "input_transition_time" : "input_net_transition")
        << ";\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"" << list(C.slews, 1) << "\");\n    index_2 (\""
        << list(C.loads, d) << "\");\n  }\n";
    }
  }
  for (size_t ci2 = 0; ci2 < x.specs.size(); ++ci2) {
    const CellSpec& s = x.specs[ci2];
    const LibertyCell& lc = (*x.cells)[ci2];
    const int d = drive_of(s.name);
    const std::string dt = "delay_" + std::to_string(C.slews.size()) + "x" + std::to_string(nc) + "_d" + std::to_string(d);
    const std::string pt = "power_" + std::to_string(C.slews.size()) + "x" + std::to_string(nc) + "_d" + std::to_string(d);
    const double vdd = c.vdd;
    // gather this cell's results
    const Job* leak = nullptr;
    std::map<int, std::map<int, CombArc>> combo;  // output -> input -> arc
    std::map<int, std::map<int, TriArc>> trio;
    std::map<int, PinCap> cap;
    for (auto& j : jobs) {
      if (j.cell != ci2 || j.corner != ci) continue;
      if (j.leak) { leak = &j; continue; }
      const ArcState& a = j.arc;
      size_t n = j.pts.size();
      auto col = [&](auto f) { std::vector<double> v(n); for (size_t q = 0; q < n; ++q) v[q] = f(j.pts[q], q); return v; };
      auto cl = [&](size_t q) { return C.loads[q % nc] * d * 1e-12; };
      // input charge of the pin: edge 1 goes to 1 - v0
      int v0 = a.tri ? a.inactive : 0;
      const Point& cp = j.pts[C.cap_slew * nc + C.cap_load];
      double q_rise = v0 == 0 ? -cp.q1 : -cp.q2, q_fall = v0 == 0 ? cp.q2 : cp.q1;
      PinCap& pc = cap[a.k];
      pc.rise = pc.set ? std::max(pc.rise, q_rise / vdd * 1e12) : q_rise / vdd * 1e12;
      pc.fall = pc.set ? std::max(pc.fall, q_fall / vdd * 1e12) : q_fall / vdd * 1e12;
      pc.set = true;
      // energy drawn from VDD over an edge, pJ; internal = that minus the load's C VDD^2 on a rising output
      auto e_int = [&](double e, bool rise, size_t q) { return (-e * vdd - (rise ? cl(q) * vdd * vdd : 0)) * 1e12; };
      if (!a.tri) {
        CombArc& ca = combo[a.o][a.k];
        (a.pos ? ca.pos : ca.neg) = true;
        // edge 1 is the input rising; the output rises on edge 1 if positive
        bool r1 = a.pos;
        ca.rise.max_with(col([&](const Point& p, size_t) { return (r1 ? p.d1 : p.d2) * 1e9; }));
        ca.fall.max_with(col([&](const Point& p, size_t) { return (r1 ? p.d2 : p.d1) * 1e9; }));
        ca.rtr.max_with(col([&](const Point& p, size_t) { return (r1 ? p.t1 : p.t2) * 1e9; }));
        ca.ftr.max_with(col([&](const Point& p, size_t) { return (r1 ? p.t2 : p.t1) * 1e9; }));
        ca.prise.max_with(col([&](const Point& p, size_t q) { return e_int(r1 ? p.e1 : p.e2, true, q); }));
        ca.pfall.max_with(col([&](const Point& p, size_t q) { return e_int(r1 ? p.e2 : p.e1, false, q); }));
      } else {
        TriArc& ta = trio[a.o][a.k];
        ta.enable_on_fall = a.inactive == 1;
        bool up = a.driven == 1;
        (up ? ta.en_rise : ta.en_fall).max_with(col([&](const Point& p, size_t) { return p.d1 * 1e9; }));
        (up ? ta.en_rtr : ta.en_ftr).max_with(col([&](const Point& p, size_t) { return p.t1 * 1e9; }));
        (up ? ta.prise : ta.pfall).max_with(col([&](const Point& p, size_t q) { return e_int(p.e1, up, q); }));
        // disabling a driven-high output is 1 -> Z (the "fall" table), driven-low 0 -> Z ("rise");
        // the delay does not depend on the load: each row repeats the value of its slew
        (up ? ta.dis_fall : ta.dis_rise).max_with(col([&](const Point& p, size_t q) { return j.pts[q - q % nc].x * 1e9; }));
        (up ? ta.dis_ftr : ta.dis_rtr).max_with(col([&](const Point& p, size_t q) { return j.pts[q - q % nc].xt * 1e9; }));
      }
    }
    o << "  cell (" << s.name << ") {\n    area : " << g(lc.width_um * lc.height_um) << ";\n    cell_footprint : \""
      << footprint(s.name) << "\";\n";
    if (leak) {
      double sum = 0;
      for (double v : leak->leak_pw) sum += v;
      o << "    cell_leakage_power : " << sig4(leak->leak_pw.empty() ? 0 : sum / leak->leak_pw.size()) << ";\n";
    } else {
      o << "    cell_leakage_power : 0;\n";
    }
    if (s.kind == "fill" || s.kind == "tap") o << "    dont_touch : true;\n    dont_use : true;\n";
    if (s.kind == "fill") o << "    is_filler_cell : true;\n";
    o << "    pg_pin (" << s.vdd << ") {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }\n"
      << "    pg_pin (" << s.vss << ") {\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    }\n";
    // a driver segment's own supplies (cell.conf drv_vdd / drv_vss), characterised on the same rails
    if (!s.drv_vdd.empty()) o << "    pg_pin (" << s.drv_vdd << ") {\n      pg_type : primary_power;\n      voltage_name : \"" << s.drv_vdd << "\";\n    }\n";
    if (!s.drv_vss.empty()) o << "    pg_pin (" << s.drv_vss << ") {\n      pg_type : primary_ground;\n      voltage_name : \"" << s.drv_vss << "\";\n    }\n";
    if (leak && leak->when.size() > 1)
      for (size_t k = 0; k < leak->when.size(); ++k)
        o << "    leakage_power () {\n      value : " << sig4(leak->leak_pw[k]) << ";\n      when : \"" << leak->when[k] << "\";\n    }\n";
    const std::string rel = "      related_power_pin : \"" + s.vdd + "\";\n      related_ground_pin : \"" + s.vss + "\";\n";
    for (size_t k = 0; k < s.inputs.size(); ++k) {
      const PinCap& pc = cap[(int)k];
      o << "    pin (" << s.inputs[k] << ") {\n      direction : input;\n" << rel;
      if (pc.set)
        o << "      capacitance : " << sig4((pc.rise + pc.fall) / 2) << ";\n      rise_capacitance : " << sig4(pc.rise)
          << ";\n      fall_capacitance : " << sig4(pc.fall) << ";\n";
      o << "      max_transition : " << g(C.slews.back()) << ";\n    }\n";
    }
    const auto& vv = x.vv[ci2];
    for (size_t oi = 0; oi < s.outputs.size(); ++oi) {
      const std::string& out = s.outputs[oi];
      auto& comb = combo[(int)oi];
      auto& tri = trio[(int)oi];
      std::set<unsigned> ones, zs;
      for (unsigned i = 0; i < vv.size(); ++i) {
        if (vv[i].out[oi] == 1) ones.insert(i);
        if (vv[i].out[oi] < 0) zs.insert(i);
      }
      o << "    pin (" << out << ") {\n      direction : output;\n" << rel << "      function : \"" << boolean(s.inputs, ones, zs) << "\";\n";
      if (!zs.empty()) {
        std::set<unsigned> none;
        o << "      three_state : \"" << boolean(s.inputs, zs, none) << "\";\n";
      }
      if (!s.inputs.empty()) o << "      max_capacitance : " << g(C.loads.back() * d) << ";\n";
      const std::string I = "        ";
      for (auto& [k, ca] : comb) {
        o << "      timing () {\n        related_pin : \"" << s.inputs[k] << "\";\n        timing_sense : "
          << (ca.pos && ca.neg ? "non_unate" : ca.pos ? "positive_unate" : "negative_unate")
          << ";\n        timing_type : combinational;\n";
        table(o, "cell_rise", dt, ca.rise, nc, I);
        table(o, "rise_transition", dt, ca.rtr, nc, I);
        table(o, "cell_fall", dt, ca.fall, nc, I);
        table(o, "fall_transition", dt, ca.ftr, nc, I);
        o << "      }\n";
      }
      for (auto& [k, ta] : tri) {
        o << "      timing () {\n        related_pin : \"" << s.inputs[k] << "\";\n        timing_sense : "
          << (ta.enable_on_fall ? "negative_unate" : "positive_unate") << ";\n        timing_type : three_state_enable;\n";
        if (ta.en_rise.set) { table(o, "cell_rise", dt, ta.en_rise, nc, I); table(o, "rise_transition", dt, ta.en_rtr, nc, I); }
        if (ta.en_fall.set) { table(o, "cell_fall", dt, ta.en_fall, nc, I); table(o, "fall_transition", dt, ta.en_ftr, nc, I); }
        o << "      }\n      timing () {\n        related_pin : \"" << s.inputs[k] << "\";\n        timing_sense : "
          << (ta.enable_on_fall ? "positive_unate" : "negative_unate") << ";\n        timing_type : three_state_disable;\n";
        if (ta.dis_rise.set) { table(o, "cell_rise", dt, ta.dis_rise, nc, I); table(o, "rise_transition", dt, ta.dis_rtr, nc, I); }
        if (ta.dis_fall.set) { table(o, "cell_fall", dt, ta.dis_fall, nc, I); table(o, "fall_transition", dt, ta.dis_ftr, nc, I); }
        o << "      }\n";
      }
      // internal_power per arc: the energy drawn from VDD over an edge (views/liberty/arc_point.spice,
      // INTEG i(vdd)) minus, on a rising output, the load's C_load * VDD^2 (the switching energy, which
      // the timing tool adds as 1/2 C VDD^2 per transition); pJ. Reproducible since the extracted
      // netlists are canonical (src/checks/checks.cpp canonical_caps).
      auto power = [&](int k, const Table& r, const Table& f) {
        o << "      internal_power () {\n        related_pin : \"" << s.inputs[k] << "\";\n";
        if (r.set) table(o, "rise_power", pt, r, nc, I);
        if (f.set) table(o, "fall_power", pt, f, nc, I);
        o << "      }\n";
      };
      for (auto& [k, ca] : comb) power(k, ca.prise, ca.pfall);
      for (auto& [k, ta] : tri) power(k, ta.prise, ta.pfall);
      o << "    }\n";
    }
    o << "  }\n";
  }
  o << "}\n";
  return o.str();
}

}  // namespace

std::string write_liberty(const Env& env, const std::vector<LibertyCell>& cells, const std::string& outdir,
                          const std::string& rundir, int jobs, const std::string& only) {
  const std::string vdir = env.root + "/views/liberty";
  LibConf conf = load_conf(vdir + "/liberty.conf");
  Ctx x;
  x.env = &env;
  x.conf = &conf;
  x.cells = &cells;
  x.t_arc = read_file(vdir + "/arc.spice");
  x.t_point = read_file(vdir + "/arc_point.spice");
  x.t_tri = read_file(vdir + "/arc_tristate.spice");
  x.t_tri_point = read_file(vdir + "/arc_tristate_point.spice");
  x.t_leak = read_file(vdir + "/leakage.spice");
  for (auto* t : {&x.t_arc, &x.t_point, &x.t_tri, &x.t_tri_point, &x.t_leak})
    if (t->empty()) return "cannot read the bench templates in " + vdir;
  std::vector<int> corners;
  for (int i = 0; i < (int)conf.corners.size(); ++i)
    if (only.empty() || ("," + only + ",").find("," + conf.corners[i].name + ",") != std::string::npos) corners.push_back(i);
  if (corners.empty()) return "no corner of views/liberty/liberty.conf matches '" + only + "'";
  // model vectors and the job list (cells in the given order, corners in conf order)
  std::vector<Job> todo;
  for (size_t i = 0; i < cells.size(); ++i) {
    const CellSpec& s = cells[i].spec;
    x.specs.push_back(s);
    std::vector<Vec> vv;
    bool active = s.kind != "fill" && s.kind != "tap";
    if (active) {
      std::string err;
      if (!model_vectors(s, rundir + "/model/" + s.name, vv, err)) return s.name + ": " + err;
      if (!exists(cells[i].netlist)) return s.name + ": no extracted netlist " + cells[i].netlist + " (run `gaslice all` first)";
    }
    x.vv.push_back(vv);
    if (!active) continue;
    auto arcs = find_arcs(s, vv);
    for (int ci : corners) {
      std::string base = rundir + "/" + conf.corners[ci].name + "/" + s.name;
      Job lj;
      lj.cell = i;
      lj.corner = ci;
      lj.leak = true;
      lj.dir = base + "/leakage";
      todo.push_back(lj);
      for (auto& a : arcs) {
        Job j;
        j.cell = i;
        j.corner = ci;
        j.arc = a;
        j.dir = base + "/" + s.inputs[a.k] + "_" + s.outputs[a.o] + (a.tri ? "_tri" : "") + "_" + std::to_string(a.side);
        todo.push_back(j);
      }
    }
  }
  // longest first (tri-state and big loads), so the pool ends together
  std::vector<size_t> order(todo.size());
  for (size_t i = 0; i < order.size(); ++i) order[i] = i;
  std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return !todo[a].leak && todo[b].leak; });
  std::atomic<size_t> next{0};
  auto worker = [&]() {
    for (size_t n; (n = next++) < order.size();) {
      Job& j = todo[order[n]];
      auto t0 = std::chrono::steady_clock::now();
      try {
        if (j.leak) run_leak(x, j);
        else run_arc(x, j);
      } catch (const std::exception& e) {
        j.err = e.what();
      }
      j.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    }
  };
  std::vector<std::thread> pool;
  for (int k = 0; k < std::max(1, jobs); ++k) pool.emplace_back(worker);
  for (auto& t : pool) t.join();
  std::string errs;
  for (auto& j : todo)
    if (!j.err.empty()) errs += x.specs[j.cell].name + " " + conf.corners[j.corner].name + ": " + j.err + "\n";
  if (!errs.empty()) return errs;
  mkdirs(outdir);
  for (int ci : corners) write_file(outdir + "/" + conf.corners[ci].lib + ".lib", corner_lib(x, ci, todo));
  return "";
}

// arrays are copies of a characterised cell; clocked cells (latch, serialiser) need sequential
// tables (setup/hold, clock-to-output), which the characteriser does not write yet
bool liberty_kind(const CellSpec& c) { return c.kind != "array" && c.kind != "clocked"; }

std::string verilog_library(const std::vector<CellSpec>& cells) {
  std::string o =
      "// gaslice.v: the Verilog models of every gaslice cell, in cells/ORDER, collected from cells/<cell>/<cell>.v\n"
      "// by `build/gaslice all` (src/views/liberty.cpp). Do not edit; edit the cell's own file.\n";
  for (auto& c : cells) {
    std::string v = read_file(c.verilog());
    if (v.empty()) throw std::runtime_error("cannot read " + c.verilog());
    o += "\n" + v + (v.back() == '\n' ? "" : "\n");
  }
  return o;
}

int cmd_liberty(const Env& env, int jobs, const std::string& outdir_in, const std::string& corners) {
  if (jobs <= 0) jobs = (int)std::thread::hardware_concurrency();
  std::vector<LibertyCell> cells;
  for (auto& n : list_cells(env.root)) {
    LibertyCell lc;
    lc.spec = load_cell(env.root, n);
    if (!liberty_kind(lc.spec)) continue;
    std::string pj = read_file(env.build + "/place/" + n + ".json");
    auto num = [&](const std::string& key) {
      auto p = pj.find("\"" + key + "\":");
      if (p == std::string::npos) throw std::runtime_error("no " + key + " in " + env.build + "/place/" + n + ".json (run `gaslice all` first)");
      return std::stod(pj.substr(p + key.size() + 3));
    };
    lc.width_um = num("width");
    lc.height_um = num("height");
    lc.netlist = env.build + "/runs/" + n + "/ext/cell.spice";
    cells.push_back(lc);
  }
  std::string outdir = outdir_in.empty() ? env.root + "/lib" : outdir_in;
  std::string rundir = env.build + "/runs/liberty";
  run("rm -rf " + shell_quote(rundir));
  auto t0 = std::chrono::steady_clock::now();
  std::string err = write_liberty(env, cells, outdir, rundir, jobs, corners);
  double t = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  if (!err.empty()) {
    std::fprintf(stderr, "liberty: %s", err.c_str());
    return 1;
  }
  std::vector<CellSpec> specs;  // the Verilog library has every cell, arrays too
  for (auto& n : list_cells(env.root)) specs.push_back(load_cell(env.root, n));
  write_file(outdir + "/gaslice.v", verilog_library(specs));
  std::printf("liberty: %zu cells, corners %s, %.1f s with %d jobs, written to %s\n", cells.size(),
              corners.empty() ? "all" : corners.c_str(), t, jobs, outdir.c_str());
  return 0;
}

}  // namespace gsl
