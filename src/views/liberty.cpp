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
  // clocked cells: setup / hold tables
  std::vector<int> cons_slews;  // indices into slews
  double cons_res_ps = 1, cons_range_ns = 0.5, setup_pushout = 0.1, hold_glitch = 0.1, cons_warm_ps = 32, cons_steps = 100;
  // side states of one arc that differ only in logical don't-cares: every state is first run at the
  // probe points (indices into slews x loads); a state within merge_tol (relative) of an earlier fully
  // characterised state of its group at every probe point is not characterised again
  std::vector<int> probe_slews{0}, probe_loads{0};
  double merge_tol = 0;  // 0: every state in full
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
                                     {"disable_frac", &c.disable_frac},
                                     {"constraint_resolution_ps", &c.cons_res_ps},
                                     {"constraint_range_ns", &c.cons_range_ns},
                                     {"constraint_warm_ps", &c.cons_warm_ps},
                                     {"constraint_steps", &c.cons_steps},
                                     {"setup_pushout", &c.setup_pushout},
                                     {"hold_glitch", &c.hold_glitch}};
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
      } else if (w[0] == "constraint_slews") {
        for (size_t i = 1; i < w.size(); ++i) c.cons_slews.push_back(std::stoi(w[i]));
      } else if ((w[0] == "merge_probe_slews" || w[0] == "merge_probe_loads") && w.size() > 1) {
        auto& v = w[0] == "merge_probe_slews" ? c.probe_slews : c.probe_loads;
        v.clear();
        for (size_t i = 1; i < w.size(); ++i) v.push_back(std::stoi(w[i]));
      } else if (w[0] == "merge_tol" && w.size() == 2) {
        c.merge_tol = std::stod(w[1]) / 100;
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
  if (c.cons_slews.empty()) c.cons_slews.push_back(0);
  for (int i : c.cons_slews)
    if (i < 0 || i >= (int)c.slews.size()) throw std::runtime_error(path + ": constraint_slews out of range");
  for (int i : c.probe_slews)
    if (i < 0 || i >= (int)c.slews.size()) throw std::runtime_error(path + ": merge_probe_slews out of range");
  for (int i : c.probe_loads)
    if (i < 0 || i >= (int)c.loads.size()) throw std::runtime_error(path + ": merge_probe_loads out of range");
  if (std::find(c.probe_slews.begin(), c.probe_slews.end(), c.cap_slew) == c.probe_slews.end() ||
      std::find(c.probe_loads.begin(), c.probe_loads.end(), c.cap_load) == c.probe_loads.end())
    throw std::runtime_error(path + ": the pin-capacitance point (cap_slew, cap_load) must be a probe point");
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
  bool clk = false;  // clocked cell: the clock switches, the data inputs are static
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

// ---------------------------------------------------------------- clocked cells (latch model)

// A clocked cell is modelled as one latch, transparent while the clock pin is 0 (cell.conf `clock`),
// with data pin cell.conf `latch_data` and state IQ, and the output as a Boolean function of the
// inputs and IQ (cell.conf `latch_function`, Liberty syntax: names, !, &, |, parentheses). While
// the clock is 0, IQ = the data pin.
struct Expr {
  std::string text;
  std::vector<std::string> names;  // inputs, then IQ
  bool eval(unsigned bits) const {  // bit k = names[k]
    size_t i = 0;
    bool v = parse_or(bits, i);
    skip(i);
    if (i != text.size()) throw std::runtime_error("latch_function: unexpected '" + text.substr(i) + "' in " + text);
    return v;
  }
  void skip(size_t& i) const { while (i < text.size() && text[i] == ' ') ++i; }
  bool parse_or(unsigned b, size_t& i) const {
    bool v = parse_and(b, i);
    for (skip(i); i < text.size() && text[i] == '|'; skip(i)) { ++i; v = parse_and(b, i) || v; }
    return v;
  }
  bool parse_and(unsigned b, size_t& i) const {
    bool v = parse_not(b, i);
    for (skip(i); i < text.size() && text[i] == '&'; skip(i)) { ++i; v = parse_not(b, i) && v; }
    return v;
  }
  bool parse_not(unsigned b, size_t& i) const {
    skip(i);
    if (i >= text.size()) throw std::runtime_error("latch_function: ends early: " + text);
    if (text[i] == '!') { ++i; return !parse_not(b, i); }
    if (text[i] == '(') {
      ++i;
      bool v = parse_or(b, i);
      skip(i);
      if (i >= text.size() || text[i] != ')') throw std::runtime_error("latch_function: missing ')' in " + text);
      ++i;
      return v;
    }
    size_t j = i;
    while (j < text.size() && (std::isalnum((unsigned char)text[j]) || text[j] == '_')) ++j;
    std::string n = text.substr(i, j - i);
    i = j;
    if (n == "0" || n == "1") return n == "1";
    for (size_t k = 0; k < names.size(); ++k)
      if (names[k] == n) return (b >> k) & 1;
    throw std::runtime_error("latch_function: unknown name '" + n + "' in " + text);
  }
};

struct Seq {
  bool on = false;
  int clk = -1, data = -1;  // input indices
  Expr fn;                  // the (single) output's function of the inputs and IQ (bit inputs.size())
  // output with the clock at `c`: the inputs `in` (clock bit ignored), IQ = iq (ignored while c = 0)
  int out(unsigned in, int c, int iq) const {
    unsigned b = (in & ~(1u << clk)) | ((unsigned)c << clk);
    int q = c ? iq : (int)((in >> data) & 1);
    return fn.eval(b | ((unsigned)q << (fn.names.size() - 1))) ? 1 : 0;
  }
};

Seq load_seq(const CellSpec& s) {
  Seq q;
  if (s.kind != "clocked") return q;
  std::string data, fn;
  for (auto& l : lines(read_file(s.dir + "/cell.conf"))) {
    auto h = l.find('#');
    std::string t = h == std::string::npos ? l : l.substr(0, h);
    auto w = split_words(t);
    if (w.size() >= 2 && w[0] == "latch_data") data = w[1];
    if (w.size() >= 2 && w[0] == "latch_function") fn = t.substr(t.find("latch_function") + 14);
  }
  auto idx = [&](const std::string& n) {
    for (size_t k = 0; k < s.inputs.size(); ++k)
      if (s.inputs[k] == n) return (int)k;
    return -1;
  };
  q.clk = idx(s.clock);
  q.data = idx(data);
  if (q.clk < 0 || q.data < 0 || q.clk == q.data || s.outputs.size() != 1 || fn.empty())
    throw std::runtime_error(s.name + ": a clocked cell needs cell.conf clock, latch_data (another input) and latch_function, and one output");
  fn.erase(0, fn.find_first_not_of(" \t"));
  fn.erase(fn.find_last_not_of(" \t") + 1);
  q.fn.text = fn;
  q.fn.names = s.inputs;
  q.fn.names.push_back("IQ");
  q.on = true;
  for (unsigned b = 0; b < (2u << s.inputs.size()); ++b) q.fn.eval(b);  // syntax and names, once
  return q;
}

// The arcs of a clocked cell, for the benches of run_arc (static inputs, one switching):
// every data input but the clock with the clock at 0 (transparent), where the output changes with it
// (combinational); and the clock itself with the data inputs static (iq = data), where a clock edge
// changes the output (ArcState::clk: edge 1 is the closing, rising edge, edge 2 the opening one).
std::vector<ArcState> clocked_arcs(const CellSpec& s, const Seq& q) {
  std::vector<ArcState> v;
  int n = (int)s.inputs.size();
  for (int k = 0; k < n; ++k)
    for (unsigned i = 0; i < (1u << n); ++i) {
      if (i & (1u << k)) continue;
      if (i & (1u << q.clk)) continue;  // the clock (when a side input) at 0
      ArcState a;
      a.k = k;
      a.side = i;
      int o0, o1;
      if (k == q.clk) {
        o0 = q.out(i, 0, 0);
        o1 = q.out(i, 1, (i >> q.data) & 1);
        a.clk = true;
      } else {
        o0 = q.out(i, 0, 0);
        o1 = q.out(i | (1u << k), 0, 0);
      }
      if (o0 == o1) continue;
      a.pos = o1 == 1;
      v.push_back(a);
    }
  return v;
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
  // clocked cells: "open" (the enable's opening edge with the data changed while closed; the state in
  // arc.side, the new data value dnew) or "setup" / "hold" (the data moving to dnew; cons per point
  // of constraint_slews x constraint_slews, clock row-major; qd the data's charge on its edge)
  std::string seq;
  int dnew = 0;
  std::vector<double> cons;
  double qd = NAN;
  std::string err, dir;
  double seconds = 0;
  // combinational arc states of a don't-care group (LibConf merge_tol): `only` the probe points run
  bool probe = false;
  std::vector<size_t> only;  // empty: every point
  std::string stands_for;    // a full job: the states of its group merged into it, with their spread
};

struct Ctx {
  const Env* env;
  const LibConf* conf;
  const std::vector<LibertyCell>* cells;
  std::vector<CellSpec> specs;
  std::vector<std::vector<Vec>> vv;
  std::vector<Seq> seqs;
  std::string t_arc, t_point, t_tri, t_tri_point, t_dis, t_dis_point, t_leak;
  std::string t_open, t_open_point, t_cons, t_cons_point, t_setup_run, t_hold_run, t_leak_clk;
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
    for (size_t i = 0; i < s.inputs.size(); ++i) m[s.inputs[i]] = (int)i == a.k ? in : (((a.side >> i) & 1) ? "vhi" : "vss");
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
  auto kv2 = kv;  // tri-state: the disable bench, the output clamped to VDD/2 (arc_disable.spice)
  if (a.tri) {
    kv2["DUT"] = dut_line("Xdut", nl, nodes("in", "outc", "vdd"));
    kv2["VMID"] = g(vdd / 2);
    kv["VPRESET"] = g(a.driven ? 0.0 : vdd);
  }
  const bool out1_rise = a.tri ? a.driven == 1 : a.pos;
  const std::string E1 = v0 == 0 ? "RISE" : "FALL", E2 = v0 == 0 ? "FALL" : "RISE";
  const std::string O1 = out1_rise ? "RISE" : "FALL", O2 = out1_rise ? "FALL" : "RISE";
  const double lo = C.lower / 100 * vdd, hi = C.upper / 100 * vdd;
  const int drive = drive_of(s.name);
  std::string points, points2;
  size_t ns = C.slews.size(), nc = C.loads.size();
  auto runs = [&](size_t q) { return j.only.empty() || std::find(j.only.begin(), j.only.end(), q) != j.only.end(); };
  for (size_t i = 0; i < ns; ++i)
    for (size_t k = 0; k < nc; ++k) {
      if (!runs(i * nc + k)) continue;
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
      if (a.tri && k == 0) points2 += fill(x.t_dis_point, p, "disable point");  // independent of the load
    }
  kv["POINTS"] = points;
  std::string deck = fill(a.tri ? x.t_tri : x.t_arc, kv, "arc");
  std::map<std::string, double> m;
  mkdirs(j.dir);
  if (!ngspice(*x.env, j.dir, deck, m, err, true)) throw std::runtime_error(err);
  if (a.tri) {
    kv2["POINTS"] = points2;
    kv2["TITLE"] = s.name + " " + pin + " -> " + s.outputs[a.o] + " disable" + title.substr(title.find(", state"));
    std::map<std::string, double> m2;
    mkdirs(j.dir + "/disable");
    if (!ngspice(*x.env, j.dir + "/disable", fill(x.t_dis, kv2, "disable"), m2, err, true)) throw std::runtime_error(err);
    for (auto& [key, v] : m2) m[key] = v;  // disable results (i0, x, xt, i2) at the load-0 points
  }
  j.pts.assign(ns * nc, Point());
  auto get = [&](size_t q, const char* f) {
    auto it = m.find("s_p" + std::to_string(q) + "_" + f);
    if (it == m.end()) throw std::runtime_error(std::string("no result ") + f + " at point " + std::to_string(q) + "; see " + j.dir + "/ngspice.log");
    return it->second;
  };
  for (size_t q = 0; q < ns * nc; ++q) {
    if (!runs(q)) continue;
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
      if (q % nc == 0) {  // the disable bench runs load 0 only; corner_lib reads each row's first point
        P.x = get(q, "x");
        P.xt = get(q, "xt");
        double i0 = get(q, "i0"), i2 = get(q, "i2");
        if (!(std::fabs(i0) > 0) || std::fabs(i2) > C.disable_frac * std::fabs(i0))
          throw std::runtime_error("clamp current did not fall after disable, point " + std::to_string(q) + "; see " + j.dir + "/disable");
      }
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

// node map of a clocked cell's bench: `sw` inputs on their own nodes, the others on the rails by `side`
std::map<std::string, std::string> seq_nodes(const CellSpec& s, unsigned side, const std::map<int, std::string>& sw,
                                             const std::string& out) {
  std::map<std::string, std::string> m{{s.vdd, "vdd"}, {s.vss, "vss"}, {s.outputs[0], out}};
  for (size_t i = 0; i < s.inputs.size(); ++i) {
    auto it = sw.find((int)i);
    m[s.inputs[i]] = it != sw.end() ? it->second : (((side >> i) & 1) ? "vhi" : "vss");
  }
  return m;
}

std::string seq_title(const CellSpec& s, const std::string& what, unsigned side, const std::vector<int>& skip, const LibCorner& c) {
  std::string t = s.name + " " + what + ", state";
  for (size_t i = 0; i < s.inputs.size(); ++i)
    if (std::find(skip.begin(), skip.end(), (int)i) == skip.end()) t += " " + s.inputs[i] + "=" + std::to_string((side >> i) & 1);
  return t + ", corner " + c.name;
}

// The opening (falling) edge of the clock of a latch whose output does not change on a clock edge with
// static data (views/liberty/clocked_open*.spice): stored value !dnew, data dnew, the clock falls.
void run_open(const Ctx& x, Job& j) {
  const CellSpec& s = x.specs[j.cell];
  const Seq& q = x.seqs[j.cell];
  const LibConf& C = *x.conf;
  const LibCorner& c = C.corners[j.corner];
  Netlist nl;
  std::string err;
  if (!parse_netlist((*x.cells)[j.cell].netlist, nl, err)) throw std::runtime_error(err);
  const double vdd = c.vdd;
  auto kv = corner_kv(c, nl, seq_title(s, s.inputs[q.clk] + " -> " + s.outputs[0] + " opening edge, " + s.inputs[q.data] + " " +
                                              std::to_string(1 - j.dnew) + " -> " + std::to_string(j.dnew), j.arc.side, {q.clk, q.data}, c));
  kv["PIN"] = s.inputs[q.clk];
  kv["DUT"] = dut_line("Xdut", nl, seq_nodes(s, j.arc.side, {{q.clk, "in"}, {q.data, "dat"}}, "out"));
  kv["DOLD"] = g((1 - j.dnew) * vdd);
  kv["DNEW"] = g(j.dnew * vdd);
  const bool rise = j.arc.pos;
  const double lo = C.lower / 100 * vdd, hi = C.upper / 100 * vdd;
  const int drive = drive_of(s.name);
  const double rd = C.slews[0] * 1e-9 / ((C.upper - C.lower) / 100);
  std::string points;
  size_t ns = C.slews.size(), nc = C.loads.size();
  for (size_t i = 0; i < ns; ++i)
    for (size_t k = 0; k < nc; ++k) {
      double ramp = C.slews[i] * 1e-9 / ((C.upper - C.lower) / 100);
      double cl = C.loads[k] * drive * 1e-12;
      double w = (C.settle_ns + C.settle_ns_per_pf * C.loads[k]) * 1e-9;
      // clock rises at td (closing), the data moves 0.2 ns after it is high, the clock falls
      // (opening) 0.3 ns after the data's ramp; then the output settles within w
      double td = 0.1e-9, tdd = td + ramp + 0.2e-9, pw = 0.2e-9 + rd + 0.3e-9, tf = td + ramp + pw, tend = tf + ramp + w;
      double step = std::max(C.min_step_ps * 1e-12, (ramp + w) / C.steps);
      std::map<std::string, std::string> p{
          {"K", std::to_string(i * nc + k)}, {"SLEW", g(C.slews[i])}, {"LOAD", g(C.loads[k] * drive)}, {"VDD", g(vdd)},
          {"TD", sec(td)}, {"TR", sec(ramp)}, {"PW", sec(pw)}, {"PER", sec(4 * tend)}, {"DOLD", kv["DOLD"]}, {"DNEW", kv["DNEW"]},
          {"TDD", sec(tdd)}, {"TRD", sec(rd)}, {"CL", sec(cl)}, {"TSTEP", sec(step)}, {"TSTOP", sec(tend + 0.05e-9)},
          {"VIN", g(C.in_thr / 100 * vdd)}, {"VOUT", g(C.out_thr / 100 * vdd)}, {"O1", rise ? "RISE" : "FALL"},
          {"VA1", g(rise ? lo : hi)}, {"VB1", g(rise ? hi : lo)}, {"W0", sec(td / 2)}, {"WD", sec(tdd - 0.05e-9)},
          {"W1", sec(tf - 0.02e-9)}, {"W2", sec(tend)}};
      points += fill(x.t_open_point, p, "clocked_open point");
    }
  kv["POINTS"] = points;
  std::string deck = fill(x.t_open, kv, "clocked_open");
  std::map<std::string, double> m;
  mkdirs(j.dir);
  if (!ngspice(*x.env, j.dir, deck, m, err, true)) throw std::runtime_error(err);
  j.pts.assign(ns * nc, Point());
  auto get = [&](size_t pt, const char* f) {
    auto it = m.find("s_p" + std::to_string(pt) + "_" + f);
    if (it == m.end()) throw std::runtime_error(std::string("no result ") + f + " at point " + std::to_string(pt) + "; see " + j.dir + "/ngspice.log");
    return it->second;
  };
  for (size_t pt = 0; pt < ns * nc; ++pt) {
    Point& P = j.pts[pt];
    P.d1 = get(pt, "d1");
    P.t1 = get(pt, "t1");
    P.q1 = get(pt, "q1");  // the clock falling
    P.q2 = get(pt, "q2");  // the clock rising
    P.e1 = get(pt, "e1");
    double v0 = get(pt, "v0"), v1 = get(pt, "v1");
    if (std::fabs(v0 - (rise ? 0 : vdd)) > C.settle_check * vdd)
      throw std::runtime_error("the latch did not hold its old value before the opening edge, point " + std::to_string(pt) + " (" + g(v0) + " V); see " + j.dir);
    if (std::fabs(v1 - (rise ? vdd : 0)) > C.settle_check * vdd)
      throw std::runtime_error("output not settled after the opening edge, point " + std::to_string(pt) + " (" + g(v1) + " V); see " + j.dir);
  }
}

// Setup (j.seq "setup") or hold ("hold") of the latch data against the clock's closing (rising) edge,
// the data moving to j.dnew, the side inputs in j.arc.side (views/liberty/constraint*.spice). The
// value per point: setup = -(latest passing data edge), hold = earliest passing data edge, both from
// the clock's 50 % crossing to the data's, in ns.
void run_constraint(const Ctx& x, Job& j) {
  const CellSpec& s = x.specs[j.cell];
  const Seq& q = x.seqs[j.cell];
  const LibConf& C = *x.conf;
  const LibCorner& c = C.corners[j.corner];
  Netlist nl;
  std::string err;
  if (!parse_netlist((*x.cells)[j.cell].netlist, nl, err)) throw std::runtime_error(err);
  const double vdd = c.vdd;
  const bool setup = j.seq == "setup";
  const unsigned side = j.arc.side;
  const int vold = q.out(side, 1, 1 - j.dnew), vnew = q.out(side, 1, j.dnew);
  // the output follows the data directly while transparent: setup delays are measured from the data edge
  const bool from_data = q.out(side & ~(1u << q.data), 0, 0) != q.out(side | (1u << q.data), 0, 0);
  auto kv = corner_kv(c, nl, seq_title(s, j.seq + " of " + s.inputs[q.data] + " " + std::to_string(1 - j.dnew) + " -> " +
                                              std::to_string(j.dnew) + " against " + s.inputs[q.clk] + " rising", side, {q.clk, q.data}, c));
  kv["PIN"] = s.inputs[q.data];
  kv["CLK"] = s.inputs[q.clk];
  kv["DUT"] = dut_line("Xdut", nl, seq_nodes(s, side, {{q.clk, "ck"}, {q.data, "in"}}, "out"));
  kv["DOLD"] = g((1 - j.dnew) * vdd);
  kv["DNEW"] = g(j.dnew * vdd);
  kv["CL"] = sec(C.loads[C.cap_load] * drive_of(s.name) * 1e-12);
  std::string points;
  const size_t n = C.cons_slews.size();
  for (size_t a = 0; a < n; ++a)
    for (size_t b = 0; b < n; ++b) {
      double rc = C.slews[C.cons_slews[a]] * 1e-9 / ((C.upper - C.lower) / 100);
      double rd = C.slews[C.cons_slews[b]] * 1e-9 / ((C.upper - C.lower) / 100);
      double R = C.cons_range_ns * 1e-9 + rc / 2 + rd / 2;  // the search range: +-R around the clock edge
      double w = C.settle_ns * 1e-9 + C.settle_ns_per_pf * C.loads[C.cap_load] * 1e-9;
      // each run: the clock's 50 % at c_tc = TA + max(0, -c_dl), so the first ramp starts at 0.1 ns; the
      // run ends TB after the clock's 50 % or the data's, whichever is later
      double ta = 0.1e-9 + rd / 2 + rc / 2, tb = rd / 2 + rc / 2 + w;
      double step = std::max(C.min_step_ps * 1e-12, (rc + w) / C.cons_steps);
      std::map<std::string, std::string> r{
          {"TA", sec(ta)}, {"TB", sec(tb)}, {"TRCH", sec(rc / 2)}, {"TRC", sec(rc)}, {"VDD", g(vdd)},
          {"TRDH", sec(rd / 2)}, {"TRD", sec(rd)}, {"DOLD", kv["DOLD"]}, {"DNEW", kv["DNEW"]},
          {"TQW", sec(rd + 0.3e-9)}, {"TSTEP", sec(step)},
          {"TQ0", sec(0.05e-9)}, {"VNEW", g(vnew * vdd)}, {"VTOL", g(C.settle_check * vdd)}, {"VMID", g(C.out_thr / 100 * vdd)},
          {"T0", std::string("c_tc") + (from_data ? " + c_dl" : "")}, {"T0WHAT", from_data ? "the data edge" : "the clock edge"},
          {"PUSH", g(1 + C.setup_pushout)}, {"MAXMIN", vold ? "MIN" : "MAX"}, {"CMP", vold ? ">" : "<"},
          {"VLIM", g(vold ? (1 - C.hold_glitch) * vdd : C.hold_glitch * vdd)}};
      std::string run = fill(setup ? x.t_setup_run : x.t_hold_run, r, setup ? "constraint_setup_run" : "constraint_hold_run");
      std::map<std::string, std::string> p{
          {"K", std::to_string(a * n + b)}, {"CSLEW", g(C.slews[C.cons_slews[a]])}, {"DSLEW", g(C.slews[C.cons_slews[b]])},
          {"LO", sec(-R)}, {"HI", sec(R)}, {"RES", sec(C.cons_res_ps * 1e-12)}, {"RUN", run},
          {"WARM", sec(C.cons_warm_ps * 1e-12)}, {"RESULT", setup ? "c_lo" : "c_hi"}};
      points += fill(x.t_cons_point, p, "constraint point");
    }
  kv["POINTS"] = points;
  std::string deck = fill(x.t_cons, kv, "constraint");
  std::map<std::string, double> m;
  mkdirs(j.dir);
  if (!ngspice(*x.env, j.dir, deck, m, err, true)) throw std::runtime_error(err);
  for (size_t pt = 0; pt < n * n; ++pt) {
    auto get = [&](const char* f) {
      auto it = m.find("s_p" + std::to_string(pt) + "_" + f);
      if (it == m.end()) throw std::runtime_error(std::string("no result ") + f + " at point " + std::to_string(pt) + "; see " + j.dir + "/ngspice.log");
      return it->second;
    };
    // setup passes at the search's early end and fails at its late end; hold the reverse
    if (get("a") != (setup ? 1 : 0) || get("b") != (setup ? 0 : 1))
      throw std::runtime_error(j.seq + " search: the pass criterion does not change inside the range at point " + std::to_string(pt) + "; see " + j.dir);
    double v = get("c") * 1e9;
    j.cons.push_back(setup ? -v : v);
    if (pt == 0) j.qd = get("q");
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

// Leakage of a clocked cell (views/liberty/leakage_clocked.spice): every input state, and with the
// clock at 1 both stored values where the output shows them (the state's `when` names the output).
void run_leak_clocked(const Ctx& x, Job& j) {
  const CellSpec& s = x.specs[j.cell];
  const Seq& q = x.seqs[j.cell];
  const LibCorner& c = x.conf->corners[j.corner];
  Netlist nl;
  std::string err;
  if (!parse_netlist((*x.cells)[j.cell].netlist, nl, err)) throw std::runtime_error(err);
  std::ostringstream inst, pr;
  std::vector<int> want;  // the output each state must show at the end
  const int last = 80;    // dc vt 0 4 0.05: the last point
  int n = 0;
  const std::string V = g(c.vdd);
  for (unsigned i = 0; i < (1u << s.inputs.size()); ++i) {
    std::string w;
    for (size_t k = 0; k < s.inputs.size(); ++k) w += (w.empty() ? "" : "&") + std::string(((i >> k) & 1) ? "" : "!") + s.inputs[k];
    const int ck = (i >> q.clk) & 1, d = (i >> q.data) & 1;
    std::vector<int> iqs{d};
    if (ck && q.out(i, 1, 0) != q.out(i, 1, 1)) iqs = {0, 1};
    for (int iq : iqs) {
      std::string K = "l" + std::to_string(n++);
      std::map<std::string, std::string> node{{s.vdd, "vdd_" + K}, {s.vss, "vss_" + K}, {s.outputs[0], "o_" + K}};
      for (size_t k = 0; k < s.inputs.size(); ++k) node[s.inputs[k]] = ((i >> k) & 1) ? "hi" : "lo";
      node[s.inputs[q.clk]] = "c_" + K;
      node[s.inputs[q.data]] = "d_" + K;
      inst << dut_line("X" + K, nl, node) << "\nVdd_" << K << " vdd_" << K << " 0 " << V << "\nVss_" << K << " vss_" << K << " 0 0\n"
           << "Bc_" << K << " c_" << K << " 0 V = pwl(v(t), 0,0, 1,0, 2," << (ck ? V : "0") << ", 4," << (ck ? V : "0") << ")\n"
           << "Bd_" << K << " d_" << K << " 0 V = pwl(v(t), 0," << (iq ? V : "0") << ", 2.5," << (iq ? V : "0") << ", 3.5,"
           << (d ? V : "0") << ", 4," << (d ? V : "0") << ")\n";
      pr << "let s_" << K << "_idd = -i(vdd_" << K << ")[" << last << "]\nprint s_" << K << "_idd\nlet s_" << K << "_iss = i(vss_" << K
         << ")[" << last << "]\nprint s_" << K << "_iss\nlet s_" << K << "_o = v(o_" << K << ")[" << last << "]\nprint s_" << K << "_o\n";
      int o = q.out(i, ck, iq);
      want.push_back(o);
      j.when.push_back(iqs.size() == 2 ? w + "&" + (o ? "" : "!") + s.outputs[0] : w);
    }
  }
  auto kv = corner_kv(c, nl, s.name + " leakage, corner " + c.name);
  kv["INSTANCES"] = inst.str();
  kv["PRINTS"] = pr.str();
  std::map<std::string, double> m;
  mkdirs(j.dir);
  if (!ngspice(*x.env, j.dir, fill(x.t_leak_clk, kv, "leakage_clocked"), m, err, true)) throw std::runtime_error(err);
  for (int k = 0; k < n; ++k) {
    std::string K = "s_l" + std::to_string(k);
    if (!m.count(K + "_idd") || !m.count(K + "_iss") || !m.count(K + "_o"))
      throw std::runtime_error("no leakage result for state " + j.when[k] + "; see " + j.dir);
    if (std::fabs(m[K + "_o"] - want[k] * c.vdd) > x.conf->settle_check * c.vdd)
      throw std::runtime_error("leakage state " + j.when[k] + ": the output is " + g(m[K + "_o"]) + " V; see " + j.dir);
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
struct EdgeArc {  // clocked cells: the output launched by one edge of the clock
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
    << "   netlist, benches in views/liberty/, settings in views/liberty/liberty.conf. Do not edit.\n"
    << "   Each arc's tables are the maximum over its input states (state: bit i = the cell's input i); a state\n"
    << "   within merge_tol of a state characterised in full, at every probe point, is covered by it (noted\n"
    << "   in the cell). */\n"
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
  const size_t ncs = C.cons_slews.size();
  const std::string ctt = "constraint_" + std::to_string(ncs) + "x" + std::to_string(ncs);
  if (std::any_of(x.seqs.begin(), x.seqs.end(), [](const Seq& q) { return q.on; })) {
    std::vector<double> cs;
    for (int i : C.cons_slews) cs.push_back(C.slews[i]);
    o << "  lu_table_template (" << ctt << ") {\n    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;\n"
      << "    index_1 (\"" << list(cs, 1) << "\");\n    index_2 (\"" << list(cs, 1) << "\");\n  }\n";
  }
  for (size_t ci2 = 0; ci2 < x.specs.size(); ++ci2) {
    const CellSpec& s = x.specs[ci2];
    const Seq& sq = x.seqs[ci2];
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
    EdgeArc edge[2];             // clocked: launched by the clock's rising (closing) / falling (opening) edge
    Table cons[2][2];            // clocked: [setup, hold][data falls, rises]
    PinCap dcap;                 // clocked: the latch data pin's charge from the constraint benches
    for (auto& j : jobs) {
      if (j.cell != ci2 || j.corner != ci || j.probe) continue;
      if (j.leak) { leak = &j; continue; }
      if (j.seq == "setup" || j.seq == "hold") {
        cons[j.seq == "hold"][j.dnew].max_with(j.cons);
        if (j.dnew) dcap.rise = -j.qd / vdd * 1e12;
        else dcap.fall = j.qd / vdd * 1e12;
        dcap.set = true;
        continue;
      }
      const ArcState& a = j.arc;
      size_t n = j.pts.size();
      auto col = [&](auto f) { std::vector<double> v(n); for (size_t q = 0; q < n; ++q) v[q] = f(j.pts[q], q); return v; };
      auto cl = [&](size_t q) { return C.loads[q % nc] * d * 1e-12; };
      auto e_int = [&](double e, bool rise, size_t q) { return (-e * vdd - (rise ? cl(q) * vdd * vdd : 0)) * 1e12; };
      if (j.seq == "open") {  // the clock's falling edge: q1 its charge falling, q2 rising
        const Point& cp = j.pts[C.cap_slew * nc + C.cap_load];
        PinCap& pc = cap[a.k];
        pc.rise = pc.set ? std::max(pc.rise, -cp.q2 / vdd * 1e12) : -cp.q2 / vdd * 1e12;
        pc.fall = pc.set ? std::max(pc.fall, cp.q1 / vdd * 1e12) : cp.q1 / vdd * 1e12;
        pc.set = true;
        EdgeArc& ea = edge[1];
        bool r = a.pos;
        (r ? ea.rise : ea.fall).max_with(col([&](const Point& p, size_t) { return p.d1 * 1e9; }));
        (r ? ea.rtr : ea.ftr).max_with(col([&](const Point& p, size_t) { return p.t1 * 1e9; }));
        (r ? ea.prise : ea.pfall).max_with(col([&](const Point& p, size_t q) { return e_int(p.e1, r, q); }));
        continue;
      }
      // input charge of the pin: edge 1 goes to 1 - v0
      int v0 = a.tri ? a.inactive : 0;
      const Point& cp = j.pts[C.cap_slew * nc + C.cap_load];
      double q_rise = v0 == 0 ? -cp.q1 : -cp.q2, q_fall = v0 == 0 ? cp.q2 : cp.q1;
      PinCap& pc = cap[a.k];
      pc.rise = pc.set ? std::max(pc.rise, q_rise / vdd * 1e12) : q_rise / vdd * 1e12;
      pc.fall = pc.set ? std::max(pc.fall, q_fall / vdd * 1e12) : q_fall / vdd * 1e12;
      pc.set = true;
      // energy drawn from VDD over an edge, pJ; internal = that minus the load's C VDD^2 on a rising output
      if (a.clk) {  // clocked: edge 1 the clock rising (output to the stored value), edge 2 falling
        bool r1 = a.pos;
        EdgeArc &er = edge[0], &ef = edge[1];
        (r1 ? er.rise : er.fall).max_with(col([&](const Point& p, size_t) { return p.d1 * 1e9; }));
        (r1 ? er.rtr : er.ftr).max_with(col([&](const Point& p, size_t) { return p.t1 * 1e9; }));
        (r1 ? er.prise : er.pfall).max_with(col([&](const Point& p, size_t q) { return e_int(p.e1, r1, q); }));
        (r1 ? ef.fall : ef.rise).max_with(col([&](const Point& p, size_t) { return p.d2 * 1e9; }));
        (r1 ? ef.ftr : ef.rtr).max_with(col([&](const Point& p, size_t) { return p.t2 * 1e9; }));
        (r1 ? ef.pfall : ef.prise).max_with(col([&](const Point& p, size_t q) { return e_int(p.e2, !r1, q); }));
      } else if (!a.tri) {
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
    for (auto& j : jobs)  // the states covered by another (LibConf merge_tol)
      if (j.cell == ci2 && j.corner == ci && !j.probe && !j.stands_for.empty())
        o << "    /* " << s.inputs[j.arc.k] << " -> " << s.outputs[j.arc.o] << ": state " << j.arc.side << " covers "
          << j.stands_for << " at the probe points) */\n";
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
    // clocked: one latch, transparent while the clock is 0 (cell.conf clock, latch_data)
    if (sq.on) {
      o << "    latch (IQ, IQN) {\n      enable : \"!" << s.inputs[sq.clk] << "\";\n      data_in : \"" << s.inputs[sq.data] << "\";\n    }\n";
      if (!cap[sq.data].set && dcap.set) cap[sq.data] = dcap;
    }
    for (size_t k = 0; k < s.inputs.size(); ++k) {
      const PinCap& pc = cap[(int)k];
      o << "    pin (" << s.inputs[k] << ") {\n      direction : input;\n" << rel;
      if (sq.on && (int)k == sq.clk) o << "      clock : true;\n";
      if (pc.set)
        o << "      capacitance : " << sig4((pc.rise + pc.fall) / 2) << ";\n      rise_capacitance : " << sig4(pc.rise)
          << ";\n      fall_capacitance : " << sig4(pc.fall) << ";\n";
      o << "      max_transition : " << g(C.slews.back()) << ";\n";
      if (sq.on && (int)k == sq.data)  // setup / hold against the clock's closing (rising) edge
        for (int h = 0; h < 2; ++h) {
          o << "      timing () {\n        related_pin : \"" << s.inputs[sq.clk] << "\";\n        timing_type : "
            << (h ? "hold_rising" : "setup_rising") << ";\n";
          if (cons[h][1].set) table(o, "rise_constraint", ctt, cons[h][1], ncs, "        ");
          if (cons[h][0].set) table(o, "fall_constraint", ctt, cons[h][0], ncs, "        ");
          o << "      }\n";
        }
      o << "    }\n";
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
      o << "    pin (" << out << ") {\n      direction : output;\n" << rel << "      function : \""
        << (sq.on ? sq.fn.text : boolean(s.inputs, ones, zs)) << "\";\n";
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
      for (int e = 0; e < 2 && sq.on; ++e) {
        const EdgeArc& ea = edge[e];
        if (!ea.rise.set && !ea.fall.set) continue;
        o << "      timing () {\n        related_pin : \"" << s.inputs[sq.clk] << "\";\n        timing_type : "
          << (e ? "falling_edge" : "rising_edge") << ";\n";
        if (ea.rise.set) { table(o, "cell_rise", dt, ea.rise, nc, I); table(o, "rise_transition", dt, ea.rtr, nc, I); }
        if (ea.fall.set) { table(o, "cell_fall", dt, ea.fall, nc, I); table(o, "fall_transition", dt, ea.ftr, nc, I); }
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
      if (sq.on) {  // the clock's two edges in one group (the larger energy per point)
        Table r = edge[0].prise, f = edge[0].pfall;
        if (edge[1].prise.set) r.max_with(edge[1].prise.v);
        if (edge[1].pfall.set) f.max_with(edge[1].pfall.v);
        if (r.set || f.set) power(sq.clk, r, f);
      }
      for (auto& [k, ta] : tri) power(k, ta.prise, ta.pfall);
      o << "    }\n";
    }
    o << "  }\n";
  }
  o << "}\n";
  return o.str();
}

// runs todo[order[..]] on `jobs` threads, in that order
void run_jobs(const Ctx& x, std::vector<Job>& todo, const std::vector<size_t>& order, int jobs) {
  std::atomic<size_t> next{0};
  auto worker = [&]() {
    for (size_t n; (n = next++) < order.size();) {
      Job& j = todo[order[n]];
      auto t0 = std::chrono::steady_clock::now();
      try {
        if (j.leak) x.seqs[j.cell].on ? run_leak_clocked(x, j) : run_leak(x, j);
        else if (j.seq == "open") run_open(x, j);
        else if (!j.seq.empty()) run_constraint(x, j);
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
}

// largest relative difference of two states of one arc at the probe points: delays, transitions,
// the input's charge and the supply charge of both edges
double state_spread(const Job& a, const Job& b, const std::vector<size_t>& pts) {
  double w = 0;
  auto cmp = [&](double u, double v) {
    double m = std::max(std::fabs(u), std::fabs(v));
    if (std::isnan(u) || std::isnan(v)) w = INFINITY;
    else if (m > 0) w = std::max(w, std::fabs(u - v) / m);
  };
  for (size_t q : pts) {
    const Point &p = a.pts[q], &r = b.pts[q];
    for (auto f : {&Point::d1, &Point::t1, &Point::d2, &Point::t2, &Point::q1, &Point::q2, &Point::e1, &Point::e2}) cmp(p.*f, r.*f);
  }
  return w;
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
  x.t_dis = read_file(vdir + "/arc_disable.spice");
  x.t_dis_point = read_file(vdir + "/arc_disable_point.spice");
  x.t_leak = read_file(vdir + "/leakage.spice");
  x.t_open = read_file(vdir + "/clocked_open.spice");
  x.t_open_point = read_file(vdir + "/clocked_open_point.spice");
  x.t_cons = read_file(vdir + "/constraint.spice");
  x.t_cons_point = read_file(vdir + "/constraint_point.spice");
  x.t_setup_run = read_file(vdir + "/constraint_setup_run.spice");
  x.t_hold_run = read_file(vdir + "/constraint_hold_run.spice");
  x.t_leak_clk = read_file(vdir + "/leakage_clocked.spice");
  for (auto* t : {&x.t_arc, &x.t_point, &x.t_tri, &x.t_tri_point, &x.t_dis, &x.t_dis_point, &x.t_leak, &x.t_open, &x.t_open_point, &x.t_cons,
                  &x.t_cons_point, &x.t_setup_run, &x.t_hold_run, &x.t_leak_clk})
    if (t->empty()) return "cannot read the bench templates in " + vdir;
  std::vector<int> corners;
  for (int i = 0; i < (int)conf.corners.size(); ++i)
    if (only.empty() || ("," + only + ",").find("," + conf.corners[i].name + ",") != std::string::npos) corners.push_back(i);
  if (corners.empty()) return "no corner of views/liberty/liberty.conf matches '" + only + "'";
  // model vectors and the job list (cells in the given order, corners in conf order)
  std::vector<Job> todo;
  std::vector<std::vector<size_t>> groups;  // don't-care groups of arc states: their probe jobs
  std::vector<size_t> probe_pts;
  for (int si : conf.probe_slews)
    for (int li : conf.probe_loads) probe_pts.push_back((size_t)si * conf.loads.size() + li);
  std::sort(probe_pts.begin(), probe_pts.end());
  probe_pts.erase(std::unique(probe_pts.begin(), probe_pts.end()), probe_pts.end());
  for (size_t i = 0; i < cells.size(); ++i) {
    const CellSpec& s = cells[i].spec;
    x.specs.push_back(s);
    std::vector<Vec> vv;
    bool active = s.kind != "fill" && s.kind != "tap";
    Seq sq;
    try {
      sq = load_seq(s);
    } catch (const std::exception& e) {
      return e.what();
    }
    x.seqs.push_back(sq);
    if (active) {
      std::string err;
      if (!sq.on && !model_vectors(s, rundir + "/model/" + s.name, vv, err)) return s.name + ": " + err;
      if (!exists(cells[i].netlist)) return s.name + ": no extracted netlist " + cells[i].netlist + " (run `gaslice all` first)";
    }
    x.vv.push_back(vv);
    if (!active) continue;
    auto arcs = sq.on ? clocked_arcs(s, sq) : find_arcs(s, vv);
    // don't-care groups (combinational arcs of unclocked cells): two side states of one arc that differ
    // in one input j whose value leaves the output unchanged before and after the edge
    std::vector<size_t> root(arcs.size());
    for (size_t a = 0; a < arcs.size(); ++a) root[a] = a;
    auto find = [&](size_t a) { while (root[a] != a) a = root[a]; return a; };
    std::map<size_t, int> gsize;
    if (!sq.on && conf.merge_tol > 0) {
      std::map<std::tuple<int, int, unsigned>, size_t> at;
      for (size_t a = 0; a < arcs.size(); ++a)
        if (!arcs[a].tri && !arcs[a].clk) at[{arcs[a].o, arcs[a].k, arcs[a].side}] = a;
      for (auto& [key, a] : at)
        for (int jn = 0; jn < (int)s.inputs.size(); ++jn) {
          auto [o, k, side] = key;
          auto t = at.find({o, k, side ^ (1u << jn)});
          if (jn == k || t == at.end() || vv[side].out[o] != vv[side ^ (1u << jn)].out[o]) continue;
          size_t ra = find(a), rb = find(t->second);
          if (ra != rb) root[std::max(ra, rb)] = std::min(ra, rb);
        }
      for (size_t a = 0; a < arcs.size(); ++a) gsize[find(a)]++;
    }
    // clocked: the opening-edge benches (only where no clock arc with static data exists) and the
    // side states of the setup / hold benches (the output shows the stored value with the clock at 1,
    // and the old value before the edge)
    std::vector<std::pair<unsigned, int>> opens, conss;  // (side, new data value)
    if (sq.on) {
      bool static_clk = std::any_of(arcs.begin(), arcs.end(), [](const ArcState& a) { return a.clk; });
      unsigned cd = (1u << sq.clk) | (1u << sq.data);
      for (int dn = 0; dn < 2; ++dn) {
        bool found = false;
        for (unsigned i = 0; i < (1u << s.inputs.size()); ++i) {
          if (i & cd) continue;
          unsigned in = i | ((unsigned)dn << sq.data);
          if (!static_clk && sq.out(in, 1, 1 - dn) != sq.out(in, 0, 0)) opens.push_back({in, dn});
          if (!found && sq.out(i, 1, 0) != sq.out(i, 1, 1) && sq.out(i | ((unsigned)(1 - dn) << sq.data), 0, 0) == sq.out(i, 1, 1 - dn)) {
            conss.push_back({i, dn});
            found = true;
          }
        }
        if (!found) return s.name + ": no state shows the latch's stored value on the output (latch_function)";
      }
    }
    for (int ci : corners) {
      std::string base = rundir + "/" + conf.corners[ci].name + "/" + s.name;
      Job lj;
      lj.cell = i;
      lj.corner = ci;
      lj.leak = true;
      lj.dir = base + "/leakage";
      todo.push_back(lj);
      std::map<size_t, int> gmap;  // group root -> index into groups
      for (size_t ai = 0; ai < arcs.size(); ++ai) {
        const ArcState& a = arcs[ai];
        Job j;
        j.cell = i;
        j.corner = ci;
        j.arc = a;
        j.dir = base + "/" + s.inputs[a.k] + "_" + s.outputs[a.o] + (a.tri ? "_tri" : "") + "_" + std::to_string(a.side);
        if (gsize[find(ai)] > 1) {
          auto g = gmap.find(find(ai));
          if (g == gmap.end()) {
            groups.push_back({});
            g = gmap.emplace(find(ai), (int)groups.size() - 1).first;
          }
          j.probe = true;
          j.only = probe_pts;
          j.dir += "_probe";
          groups[g->second].push_back(todo.size());
        }
        todo.push_back(j);
      }
      for (auto& [side, dn] : opens) {
        Job j;
        j.cell = i;
        j.corner = ci;
        j.seq = "open";
        j.dnew = dn;
        j.arc.k = sq.clk;
        j.arc.side = side;
        j.arc.pos = sq.out(side, 0, 0) == 1;
        j.dir = base + "/" + s.inputs[sq.clk] + "_" + s.outputs[0] + "_open_" + std::to_string(side);
        todo.push_back(j);
      }
      for (auto& [side, dn] : conss)
        for (const char* t : {"setup", "hold"}) {
          Job j;
          j.cell = i;
          j.corner = ci;
          j.seq = t;
          j.dnew = dn;
          j.arc.k = sq.data;
          j.arc.side = side;
          j.dir = base + "/" + s.inputs[sq.data] + "_" + t + "_" + (dn ? "rise" : "fall");
          todo.push_back(j);
        }
    }
  }
  // phase 1: the probe points of every state of a don't-care group; then each group is split into
  // clusters (the first state left, and every other state within merge_tol of it at every probe
  // point), and the first state of each cluster is characterised in full in phase 2 with the rest
  std::vector<size_t> order;
  for (size_t i = 0; i < todo.size(); ++i)
    if (todo[i].probe) order.push_back(i);
  auto errors = [&]() {  // every failed job, one line each
    std::string e;
    for (auto& j : todo)
      if (!j.err.empty()) e += x.specs[j.cell].name + " " + conf.corners[j.corner].name + ": " + j.err + "\n";
    return e;
  };
  run_jobs(x, todo, order, jobs);
  std::string errs = errors();
  if (!errs.empty()) return errs;
  std::ostringstream mt;
  mt << "# corner\tcell\tarc\tcharacterised state\tstates it covers\tlargest spread of those at the probe points, %\n";
  for (auto& g : groups) {
    std::vector<size_t> left = g;
    while (!left.empty()) {
      Job full = todo[left[0]];
      full.probe = false;
      full.only.clear();
      full.pts.clear();
      full.dir = full.dir.substr(0, full.dir.size() - 6);  // without _probe
      std::vector<size_t> rest;
      std::string merged;
      double worst = 0;
      char b[32] = "-";
      for (size_t n = 1; n < left.size(); ++n) {
        double sp = state_spread(todo[left[0]], todo[left[n]], probe_pts);
        if (sp <= conf.merge_tol) {
          merged += (merged.empty() ? "" : " ") + std::to_string(todo[left[n]].arc.side);
          worst = std::max(worst, sp);
        } else {
          rest.push_back(left[n]);
        }
      }
      if (!merged.empty()) {
        std::snprintf(b, sizeof b, "%.2f", 100 * worst);
        full.stands_for = merged + " (within " + b + " %";
      }
      const CellSpec& s = x.specs[full.cell];
      mt << conf.corners[full.corner].name << "\t" << s.name << "\t" << s.inputs[full.arc.k] << " -> " << s.outputs[full.arc.o]
         << "\t" << full.arc.side << "\t" << (merged.empty() ? "-" : merged) << "\t" << b << "\n";
      todo.push_back(full);
      left = rest;
    }
  }
  write_file(rundir + "/merges.tsv", mt.str());
  // phase 2, longest first (tri-state and big loads), so the pool ends together
  order.clear();
  for (size_t i = 0; i < todo.size(); ++i)
    if (!todo[i].probe) order.push_back(i);
  auto rank = [&](size_t a) { return todo[a].leak ? 2 : (todo[a].seq == "setup" || todo[a].seq == "hold") ? 0 : 1; };
  std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return rank(a) < rank(b); });
  run_jobs(x, todo, order, jobs);
  errs = errors();
  if (!errs.empty()) return errs;
  {  // where the time went: one line per job (CPU-bound ngspice runs), slowest first
    std::vector<size_t> by(todo.size());
    for (size_t i = 0; i < by.size(); ++i) by[i] = i;
    std::stable_sort(by.begin(), by.end(), [&](size_t a, size_t b) { return todo[a].seconds > todo[b].seconds; });
    std::ostringstream tt;
    tt << "# seconds\tcell\tcorner\tjob\n";
    for (size_t i : by) {
      char b[32];
      std::snprintf(b, sizeof b, "%.1f", todo[i].seconds);
      tt << b << "\t" << x.specs[todo[i].cell].name << "\t" << conf.corners[todo[i].corner].name << "\t" << todo[i].dir.substr(todo[i].dir.rfind('/') + 1) << "\n";
    }
    write_file(rundir + "/times.tsv", tt.str());
  }
  mkdirs(outdir);
  for (int ci : corners) write_file(outdir + "/" + conf.corners[ci].lib + ".lib", corner_lib(x, ci, todo));
  return "";
}

// arrays are copies of a characterised cell
bool liberty_kind(const CellSpec& c) { return c.kind != "array"; }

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

int cmd_liberty(const Env& env, int jobs, const std::string& outdir_in, const std::string& corners,
                const std::set<std::string>& only_cells) {
  if (jobs <= 0) jobs = (int)std::thread::hardware_concurrency();
  std::vector<LibertyCell> cells;
  for (auto& n : list_cells(env.root)) {
    LibertyCell lc;
    lc.spec = load_cell(env.root, n);
    if (!liberty_kind(lc.spec) || (!only_cells.empty() && !only_cells.count(n))) continue;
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
  // absolute: the tools run with the run folder as their working directory and TMPDIR
  std::string rundir = outdir_in.empty() ? env.build + "/runs/liberty" : fs::absolute(outdir).string() + "/run";
  run("rm -rf " + shell_quote(rundir));
  auto t0 = std::chrono::steady_clock::now();
  std::string err = write_liberty(env, cells, outdir, rundir, jobs, corners);
  double t = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  if (!err.empty()) {
    std::fprintf(stderr, "liberty: %s", err.c_str());
    return 1;
  }
  if (only_cells.empty()) {
    std::vector<CellSpec> specs;  // the Verilog library has every cell, arrays too
    for (auto& n : list_cells(env.root)) specs.push_back(load_cell(env.root, n));
    write_file(outdir + "/gaslice.v", verilog_library(specs));
  }
  std::printf("liberty: %zu cells, corners %s, %.1f s with %d jobs, written to %s\n", cells.size(),
              corners.empty() ? "all" : corners.c_str(), t, jobs, outdir.c_str());
  return 0;
}

}  // namespace gsl
