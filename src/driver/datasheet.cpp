#include "driver/datasheet.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <thread>
#include <vector>

#include "checks/checks.h"
#include "core/run.h"
#include "driver/sizing.h"

namespace gsl {

namespace {


// key value... per line, '#' starts a comment; a key may repeat (corner)
struct Conf {
  std::string path;
  std::multimap<std::string, std::vector<std::string>> kv;
  explicit Conf(const std::string& p) : path(p) {
    if (!exists(p)) throw std::runtime_error("no " + p);
    std::istringstream in(read_file(p));
    for (std::string l; std::getline(in, l);) {
      auto w = split_words(l.substr(0, l.find('#')));
      if (w.empty()) continue;
      kv.emplace(w[0], std::vector<std::string>(w.begin() + 1, w.end()));
    }
  }
  const std::vector<std::string>& words(const std::string& k) const {
    auto it = kv.find(k);
    if (it == kv.end() || it->second.empty()) throw std::runtime_error(path + ": no '" + k + "'");
    return it->second;
  }
  std::string str(const std::string& k) const { return words(k)[0]; }
  double num(const std::string& k) const { return std::stod(words(k)[0]); }
};

struct DsCorner {
  std::string name, mos, res;
  double vdd = 0, temp = 0;
};

// PRBS of the given order, Fibonacci LFSR x^order + x^(order-1) + 1 (order 7: the usual PRBS7), seed all ones
std::vector<int> prbs(int order) {
  std::vector<int> bits;
  unsigned s = (1u << order) - 1;
  for (int i = 0; i < (1 << order) - 1; ++i) {
    int b = ((s >> (order - 1)) ^ (s >> (order - 2))) & 1;
    bits.push_back((int)(s >> (order - 1)) & 1);
    s = ((s << 1) | b) & ((1u << order) - 1);
  }
  return bits;
}

// waveform: time and named columns, linear interpolation
struct Wave {
  std::vector<double> t;
  std::map<std::string, std::vector<double>> c;
  const std::vector<double>& col(const std::string& n) const {
    auto it = c.find(n);
    if (it == c.end()) throw std::runtime_error("no column " + n + " in the ngspice output");
    return it->second;
  }
  double at(const std::vector<double>& y, double x) const {
    auto it = std::lower_bound(t.begin(), t.end(), x);
    if (it == t.begin()) return y.front();
    if (it == t.end()) return y.back();
    size_t i = it - t.begin();
    double f = (x - t[i - 1]) / (t[i] - t[i - 1]);
    return y[i - 1] + f * (y[i] - y[i - 1]);
  }
  // first crossing of level after t0 in the given direction (+1 rising, -1 falling); -1 if none before t1
  double cross(const std::vector<double>& y, double level, int dir, double t0, double t1) const {
    size_t i = std::lower_bound(t.begin(), t.end(), t0) - t.begin();
    for (i = std::max<size_t>(i, 1); i < t.size() && t[i] <= t1; ++i) {
      double a = y[i - 1] - level, b = y[i] - level;
      if ((dir > 0 && a < 0 && b >= 0) || (dir < 0 && a > 0 && b <= 0)) return t[i - 1] + (t[i] - t[i - 1]) * a / (a - b);
    }
    return -1;
  }
  // time average over [t0, t1] (trapezoids)
  double mean(const std::vector<double>& y, double t0, double t1) const {
    double s = 0;
    for (size_t i = 1; i < t.size(); ++i) {
      double a = std::max(t0, t[i - 1]), b = std::min(t1, t[i]);
      if (b <= a) continue;
      s += (b - a) * 0.5 * (at(y, a) + at(y, b));
    }
    return s / (t1 - t0);
  }
};

Wave load_wave(const std::string& path) {
  auto cols = read_wrdata(path);
  Wave w;
  w.t = cols.at("time");
  for (auto& kv : cols)
    if (kv.first != "time") w.c[kv.first] = kv.second;
  return w;
}

struct Eye {
  double height = 0, width = 0;  // V, fraction of UI
  double latency = 0;            // s, input 50 % to output threshold crossing (median over edges)
  bool open = false;
};

// The input edge after bit i's edge that goes the same way (the end of the window in which bit i's output edge
// is looked for when no latency is known yet: that edge's output cannot cross before it, and the one before bit
// i's, 2 UI or more earlier, has crossed by then when the latency is below 2 UI); bits.size() if none.
size_t next_same_edge(const std::vector<int>& bits, size_t i) {
  for (size_t j = i + 1; j < bits.size(); ++j)
    if (bits[j] != bits[j - 1] && bits[j] == bits[i]) return j;
  return bits.size();
}

// Eye of signal y (threshold vth, static swing sw) for bits[first..first+count) whose input edges
// cross 50 % at tin(i); the eye is centred on the median latency of the output's threshold crossings, each
// looked for within half a UI of the prior latency (that of the lowest rate; prior < 0: from the edge on, up to
// the next input edge that goes the same way).
Eye eye_of(const Wave& w, const std::vector<double>& y, const std::vector<int>& bits, int first, int count, double ui,
           const std::function<double(int)>& tin, double vth, double sw, int phases, double hfrac, double wfrac, double prior) {
  Eye e;
  std::vector<double> lat;
  for (int i = first; i < first + count; ++i) {
    if (bits[i] == bits[i - 1]) continue;
    double t = prior < 0 ? w.cross(y, vth, bits[i] ? 1 : -1, tin(i), tin((int)next_same_edge(bits, i)))
                         : w.cross(y, vth, bits[i] ? 1 : -1, tin(i) + prior - ui / 2, tin(i) + prior + ui / 2);
    if (t > 0) lat.push_back(t - tin(i));
  }
  if (lat.empty()) return e;
  std::sort(lat.begin(), lat.end());
  e.latency = lat[lat.size() / 2];
  int good = 0;
  e.height = -1e9;
  for (int p = 0; p < phases; ++p) {
    double ph = (p + 0.5) / phases * ui;  // from the bit's start (the median crossing) through one UI
    double min1 = 1e9, max0 = -1e9;
    for (int i = first; i < first + count; ++i) {
      double v = w.at(y, tin(i) + e.latency + ph);
      if (bits[i]) min1 = std::min(min1, v);
      else max0 = std::max(max0, v);
    }
    e.height = std::max(e.height, min1 - max0);
    if (min1 > vth && max0 < vth) ++good;
  }
  e.width = (double)good / phases;
  e.open = e.height >= hfrac * sw && e.width >= wfrac;
  return e;
}

struct RateResult {
  double gbps = 0;
  std::string failed;  // ngspice stopped on this run (its error): no eye; allowed only above a closed rate
  Eye se, diff;
  double iddx = 0, idd = 0;  // average supply current of the pair (p + n) over the measured bits, A
};

// one rate sweep of one driver model at one corner
struct Sweep {
  std::vector<RateResult> rates;
  double tpr = 0, tpf = 0, tr = 0, tf = 0;  // at the lowest rate, s
  double max_se = 0, max_diff = 0;          // highest open rate (all lower open), Gb/s; 0: none
};

// the figures of an earlier datasheet (datasheet.conf `previous`), for the comparison
struct Previous {
  bool have = false;
  int code = 0;
  double tpr = 0, tpf = 0, tr = 0, tf = 0, max_se = 0, max_diff = 0;  // ps, Gb/s
};

struct CornerResult {
  DsCorner c;
  int code = 0;
  Shared sh;                    // the shared code's figures (best_shared over the array's zcode.tsv)
  double zu = 0, zd = 0;        // the array's impedance at the code (zcode.tsv)
  double vh = 0, vl = 0;        // static far-end levels (m=k slice)
  double avh = 0, avl = 0;      // the same from the extracted array at the code (DC)
  double iddx_h = 0, idd_h = 0, iddx_l = 0, idd_l = 0;  // static supply currents of one leg, A
  Sweep fe, ideal;              // the driver behind its front end (the datasheet) and behind an ideal source (reference)
  // the front end at the lowest rate, leg p (s, means over the edges of the measured period; [0] rise, [1] fall):
  double fe_d0[2] = {0, 0};     // source 50 % to group 0's D pins 50 %
  double fe_gap[2] = {0, 0};    // group 1's D pins 50 % after group 0's
  double fe_e0[2] = {0, 0}, fe_e1[2] = {0, 0};  // 10-90 % edge at group 0's / group 1's D pins
  Previous prev;
};

void parallel_run(std::vector<std::function<void()>>& tasks, int jobs) {
  std::atomic<size_t> next{0};
  std::vector<std::string> errs(tasks.size());
  auto worker = [&]() {
    for (size_t i; (i = next++) < tasks.size();) {
      try {
        tasks[i]();
      } catch (const std::exception& e) {
        errs[i] = e.what();
      }
    }
  };
  std::vector<std::thread> pool;
  for (int k = 0; k < std::max(1, std::min<int>(jobs, (int)tasks.size())); ++k) pool.emplace_back(worker);
  for (auto& t : pool) t.join();
  for (auto& e : errs)
    if (!e.empty()) throw std::runtime_error(e);
}

// instance line by port name
std::string inst_line(const std::string& name, const Netlist& nl, const std::map<std::string, std::string>& node,
                      const std::string& tail) {
  std::string line = name;
  for (auto& p : nl.ports) {
    auto it = node.find(p);
    // the model's unit cell names its one slice's pins D0 / EN0 (klayout/gen_array.py): the slice's D / EN
    if (it == node.end() && (p == "D0" || p == "EN0")) it = node.find(p.substr(0, p.size() - 1));
    if (it == node.end()) throw std::runtime_error(nl.path + ": port " + p + " has no connection in the datasheet bench");
    line += " " + it->second;
  }
  return line + " " + nl.subckt + tail;
}

// the driver at code k of n behind an ideal source on node["D"]: the extracted slice with m=k enabled, and
// m=n-k disabled (EN and D low) on the same pad and supplies (their leakage and pad load)
std::string model_lines(const std::string& name, const Netlist& slice, std::map<std::string, std::string> node, int k, int n) {
  std::string s = inst_line(name, slice, node, " m=" + std::to_string(k));
  if (n > k) {
    node["EN"] = node["D"] = "0";
    s += "\n" + inst_line(name + "off", slice, node, " m=" + std::to_string(n - k));
  }
  return s;
}

// the driver at code k of n behind its slew-control front end (driver/slew.conf, G = 2 groups, slices interleaved:
// even slices group 0, odd slices group 1). Each group's data is a two-level gsl_buf_4 tree: a root buffer drives
// `leaves` leaf buffers, and the leaves share the group's D pins equally. The source on node["D"] drives group 0's
// root and a gsl_dly_1 whose output drives group 1's root. The leaves of a group are one instance of multiplicity
// `leaves` with inputs and outputs joined: exact for equal leaves on equal shares (the wiring between them is not
// drawn). Each group's D net holds every slice of the group: the enabled ones (thermometer code k enables slices
// 0..k-1: ceil(k/2) even, floor(k/2) odd) and the disabled ones (EN low; their D pins load the leaves all the
// same). The front end is on the slices' VDD. Internal nodes are named after the instance (name + "_g0" ...).
std::string front_end_lines(const std::string& name, const Netlist& slice, const Netlist& buf, const Netlist& dly,
                            std::map<std::string, std::string> node, int k, int n, int leaves) {
  const std::string in = node.at("D"), g0 = name + "_g0", g1 = name + "_g1", dl = name + "_dly";
  auto cell = [&](const std::string& inst, const Netlist& nl, const std::string& a, const std::string& x, int m) {
    return inst_line(inst, nl, {{"VSS", node.at("VSS")}, {"VDD", node.at("VDD")}, {"A", a}, {"X", x}},
                     m > 1 ? " m=" + std::to_string(m) : "");
  };
  std::string s = cell(name + "b0", buf, in, g0 + "r", 1) + "\n" + cell(name + "b0l", buf, g0 + "r", g0, leaves) + "\n" +
                  cell(name + "d", dly, in, dl, 1) + "\n" + cell(name + "b1", buf, dl, g1 + "r", 1) + "\n" +
                  cell(name + "b1l", buf, g1 + "r", g1, leaves);
  const int size[2] = {(n + 1) / 2, n / 2}, on[2] = {(k + 1) / 2, k / 2};
  const std::string data[2] = {g0, g1};
  for (int g = 0; g < 2; ++g) {
    node["D"] = data[g];
    std::string en = node.at("EN");
    if (on[g] > 0) s += "\n" + inst_line(name + "g" + std::to_string(g), slice, node, " m=" + std::to_string(on[g]));
    node["EN"] = "0";
    if (size[g] > on[g]) s += "\n" + inst_line(name + "g" + std::to_string(g) + "off", slice, node, " m=" + std::to_string(size[g] - on[g]));
    node["EN"] = en;
  }
  return s;
}
std::string d1(double x) {  // one decimal, no "-0.0"
  double v = std::round(x * 10) / 10;
  return fmt("%.1f", v == 0 ? 0.0 : v);
}
std::string ps(double s) { return fmt("%.1f", s * 1e12); }
std::string mv(double v) { return fmt("%.0f", v * 1e3); }
std::string ma(double a) { return fmt("%.2f", a * 1e3); }
std::string rate_str(double g) { return g > 0 ? fmt("%g", g) : std::string("none"); }

}  // namespace

int cmd_datasheet(const Env& env, int jobs) {
  auto t0 = std::chrono::steady_clock::now();
  if (jobs <= 0) jobs = (int)std::thread::hardware_concurrency();
  try {
    Conf ds(env.root + "/driver/datasheet/datasheet.conf"), dsg(env.root + "/driver/sizing.conf"),
        sin(env.root + "/driver/sizing/sizing.in"), slew(env.root + "/driver/slew.conf");
    const int n = (int)dsg.num("slices");
    const double target = dsg.num("target_ohm"), term = sin.num("term_ohm");
    const std::string arr = "gsl_drv" + std::to_string(n);
    if ((int)slew.num("slew_groups") != 2)
      throw std::runtime_error(slew.path + ": the datasheet's front end is built for slew_groups 2 (one gsl_dly_1 between two groups)");
    const int leaves = (int)slew.num("fanout_leaves");
    if (leaves < 1 || (n / 2) % leaves != 0)
      throw std::runtime_error(slew.path + ": fanout_leaves " + slew.str("fanout_leaves") + " must divide each group's " +
                               std::to_string(n / 2) + " slices (equal shares)");
    std::vector<DsCorner> corners;
    for (auto it = ds.kv.lower_bound("corner"); it != ds.kv.upper_bound("corner"); ++it) {
      auto& w = it->second;
      if (w.size() != 5) throw std::runtime_error(ds.path + ": corner wants: name mos res vdd temp");
      corners.push_back({w[0], w[1], w[2], std::stod(w[3]), std::stod(w[4])});
    }
    std::vector<double> rates;
    for (auto& r : ds.words("rates_gbps")) rates.push_back(std::stod(r));
    std::sort(rates.begin(), rates.end());
    const double cpad = ds.num("pad_cap_ff") * 1e-15, z0 = ds.num("line_z0_ohm"), td = ds.num("line_td_ps") * 1e-12;
    const double trin = ds.num("input_tr_ps") * 1e-12 / 0.8;  // full ramp of a 10-90 % edge
    const int order = (int)ds.num("prbs_order"), lead = (int)ds.num("lead_bits"), phases = (int)ds.num("eye_phases");
    const double hfrac = ds.num("eye_height_frac"), wfrac = ds.num("eye_width_frac"), rlo = ds.num("rise_lo"),
                 rhi = ds.num("rise_hi"), max_step = ds.num("max_step_ps") * 1e-12;
    std::string prev_from;
    if (ds.kv.count("previous_from"))
      for (auto& w : ds.words("previous_from")) prev_from += (prev_from.empty() ? "" : " ") + w;

    Netlist slice, array, buf, dly;
    std::string err;
    if (!parse_netlist(env.build + "/runs/" + arr + "/ext/cell.spice", array, err) ||
        !parse_netlist(env.build + "/runs/gsl_buf_4/ext/cell.spice", buf, err) ||
        !parse_netlist(env.build + "/runs/gsl_dly_1/ext/cell.spice", dly, err))
      throw std::runtime_error(err + " (run `build/gaslice all` first)");

    std::vector<CornerResult> res(corners.size());
    // the trim code per corner: one code for both sides (each slice has one enable), the one driver/sizing and the
    // zcode check choose (best_shared) on the extracted array's own impedance per code
    for (size_t ci = 0; ci < corners.size(); ++ci) {
      CornerResult& R = res[ci];
      R.c = corners[ci];
      std::string tsv = env.build + "/runs/" + arr + "/zcode_" + R.c.name + "/zcode.tsv";
      if (!exists(tsv)) throw std::runtime_error("no " + tsv + " (the zcode_" + R.c.name + " check of " + arr + ")");
      std::istringstream in(read_file(tsv));
      std::vector<double> zu(n, -1), zd(n, -1);
      for (std::string l; std::getline(in, l);) {
        auto w = split_words(l);
        if (w.size() != 3 || l[0] == '#' || w[0] == "code") continue;
        int k = std::stoi(w[0]);
        if (k < 1 || k > n) throw std::runtime_error(tsv + ": code " + w[0] + " outside 1.." + std::to_string(n));
        zu[k - 1] = std::stod(w[1]);
        zd[k - 1] = std::stod(w[2]);
      }
      for (int k = 1; k <= n; ++k)
        if (zu[k - 1] <= 0 || zd[k - 1] <= 0) throw std::runtime_error(tsv + ": no impedance for code " + std::to_string(k));
      R.sh = best_shared([&](int k) { return zu[k - 1]; }, [&](int k) { return zd[k - 1]; }, target, n);
      R.code = R.sh.k;
      R.zu = R.sh.pu.z;
      R.zd = R.sh.pd.z;
      if (R.code < 1) throw std::runtime_error(tsv + ": no code");
      for (auto it = ds.kv.lower_bound("previous"); it != ds.kv.upper_bound("previous"); ++it) {
        auto& w = it->second;
        if (w.size() != 8) throw std::runtime_error(ds.path + ": previous wants: corner code delay_rise delay_fall rise fall max_se max_diff");
        if (w[0] != R.c.name) continue;
        R.prev = {true, std::stoi(w[1]), std::stod(w[2]), std::stod(w[3]), std::stod(w[4]), std::stod(w[5]), std::stod(w[6]), std::stod(w[7])};
      }
    }

    // the pattern: the last lead bits of the PRBS period, one whole period (measured), two tail bits
    std::vector<int> period = prbs(order), bits;
    const int P = (int)period.size();
    for (int i = 0; i < lead; ++i) bits.push_back(period[(P - lead + i) % P]);
    for (int i = 0; i < P + 2; ++i) bits.push_back(period[i % P]);
    const int first = lead, count = P;

    std::string top = env.build + "/runs/datasheet";
    run("rm -rf " + shell_quote(top));
    mkdirs(top);
    // the model's slice: the array's unit cell (one slice with the array's own landing, via stacks and straps
    // over it, and its TopMetal2 strip and tab), R+C extracted. The lone gsl_slice lacks the landing the array
    // draws over its output track, so its pull-down leg crossed that track to the slice's pin: at DC its model
    // stood 1.5-1.8 mV off the R+C array (2026-12-17), over the 1 mV the model is held to
    if (!extract_unit_cell(env, "gsl_slice", top + "/unit", slice, err))
      throw std::runtime_error("the model's unit cell: " + err);
    std::string eye_tmpl = read_file(env.root + "/driver/datasheet/eye.cir"),
                dc_tmpl = read_file(env.root + "/driver/datasheet/array_dc.cir");
    // the two driver models of the eye runs: behind the front end (the datasheet) and behind an ideal source
    const char* fronts[2] = {"slew groups", "ideal"};
    auto run_dir = [&](const DsCorner& c, size_t ri, int f) {
      return top + "/" + c.name + "_" + fmt("%g", rates[ri]) + "g" + (f ? "_ideal" : "");
    };
    std::vector<std::function<void()>> tasks;  // the DC runs, then the eye runs slowest (lowest rate) first
    std::vector<std::string> task_name;
    std::vector<std::vector<std::function<void()>>> eye_tasks(rates.size());
    std::vector<std::vector<std::string>> eye_names(rates.size());
    for (size_t ci = 0; ci < corners.size(); ++ci) {
      CornerResult& R = res[ci];
      R.fe.rates.resize(rates.size());
      R.ideal.rates.resize(rates.size());
      const DsCorner& c = R.c;
      Vars common{{"CORNER", c.name}, {"MOS", c.mos}, {"RES", c.res}, {"T", fmt("%g", c.temp)}, {"V", fmt("%.3f", c.vdd)},
                  {"RT", fmt("%g", term)}, {"CPAD", fmt("%g", cpad)}, {"Z0", fmt("%g", z0)}, {"TD", fmt("%g", td)}};
      // DC: the m=k slice against the extracted array at code k
      task_name.push_back(c.name + "_dc");
      tasks.push_back([&, common, c, ci] {
        CornerResult& R = res[ci];
        std::map<std::string, std::vector<Vars>> blocks;
        for (std::string L : {"h", "l"}) {
          std::map<std::string, std::string> node{{"VDD", "vpm" + L}, {"VSS", "0"}, {"VDDX", "vxm" + L}, {"VSSX", "0"},
                                                  {"PAD", "m" + L}, {"D", L == "h" ? "vdd" : "0"}, {"EN", "vdd"}};
          std::string ml = model_lines("Xm" + L, slice, node, R.code, n);
          node["VDD"] = node["VDDX"] = "vdd";
          node["PAD"] = "a" + L;
          for (int j = 0; j < n; ++j) {
            node["D" + std::to_string(j)] = L == "h" ? "vdd" : "0";
            node["EN" + std::to_string(j)] = j < R.code ? "vdd" : "0";
          }
          blocks["leg"].push_back({{"L", L}, {"MLINE", ml}, {"ALINE", inst_line("Xa" + L, array, node, "")}});
        }
        Vars v = common;
        v["SLICE"] = slice.path;
        v["ARRAY"] = array.path;
        v["FILE"] = "dc.dat";
        std::string dir = top + "/" + c.name + "_dc";
        run_ngspice(env, dir, expand(dc_tmpl, v, blocks));
        auto w = read_wrdata(dir + "/dc.dat");
        R.avh = w.at("v(ah)").back();
        R.avl = w.at("v(al)").back();
        R.vh = w.at("v(mh)").back();
        R.vl = w.at("v(ml)").back();
        R.iddx_h = -w.at("i(vxmh)").back();
        R.iddx_l = -w.at("i(vxml)").back();
        R.idd_h = -w.at("i(vpmh)").back();
        R.idd_l = -w.at("i(vpml)").back();
      });
      for (size_t ri = 0; ri < rates.size(); ++ri)
        for (int f = 0; f < 2; ++f) {
          eye_names[ri].push_back(run_dir(c, ri, f).substr(top.size() + 1));
          eye_tasks[ri].push_back([&, common, c, ci, ri, f] {
            CornerResult& R = res[ci];
            const double ui = 1e-9 / rates[ri];
            std::ostringstream pp, pn;
            auto pwl = [&](std::ostringstream& o, bool inv) {
              auto lvl = [&](int b) { return fmt("%.3f", (inv ? !b : b) ? c.vdd : 0.0); };
              o << "0 " << lvl(bits[0]);
              for (size_t i = 1; i < bits.size(); ++i)
                if (bits[i] != bits[i - 1])
                  o << " " << fmt("%.6g", i * ui) << " " << lvl(bits[i - 1]) << " " << fmt("%.6g", i * ui + trin) << " " << lvl(bits[i]);
            };
            pwl(pp, false);
            pwl(pn, true);
            double step = std::min(max_step, ui / 50);
            double stop = bits.size() * ui + td;
            std::map<std::string, std::vector<Vars>> blocks;
            for (std::string L : {"p", "n"}) {
              std::map<std::string, std::string> node{{"VDD", "vp" + L}, {"VSS", "0"},       {"VDDX", "vx" + L},
                                                      {"VSSX", "0"},     {"PAD", "pad" + L}, {"D", "d" + L}, {"EN", "en"}};
              blocks["leg"].push_back({{"L", L}, {"XLINE", f ? model_lines("X" + L, slice, node, R.code, n)
                                                             : front_end_lines("X" + L, slice, buf, dly, node, R.code, n, leaves)}});
            }
            Vars v = common;
            v["INCLUDES"] = ".include " + slice.path + (f ? "" : "\n.include " + buf.path + "\n.include " + dly.path);
            v["FRONT"] = std::string("front end: ") + fronts[f];
            v["RATE"] = fmt("%g", rates[ri]);
            v["PWLP"] = pp.str();
            v["PWLN"] = pn.str();
            v["STEP"] = fmt("%.4g", step);
            v["STOP"] = fmt("%.6g", stop);
            v["FILE"] = "eye.dat";
            v["PROBES"] = f ? "" : " v(xp_g0) v(xp_g1)";
            // a run that ngspice cannot finish is recorded, not fatal here: the analysis below accepts it only
            // at a rate above one whose eye is already closed, where it cannot change the maximum toggle rate
            try {
              run_ngspice(env, run_dir(c, ri, f), expand(eye_tmpl, v, blocks));
            } catch (const std::exception& e) {
              write_file(run_dir(c, ri, f) + "/FAILED", e.what());
            }
          });
        }
    }
    for (size_t ri = 0; ri < rates.size(); ++ri) {
      tasks.insert(tasks.end(), eye_tasks[ri].begin(), eye_tasks[ri].end());
      task_name.insert(task_name.end(), eye_names[ri].begin(), eye_names[ri].end());
    }
    // each run's wall time, for the record (build/runs/datasheet/times.tsv; not in the datasheet, which stays
    // a pure function of the netlists)
    std::vector<double> secs_of(tasks.size());
    for (size_t i = 0; i < tasks.size(); ++i)
      tasks[i] = [&, i, f = tasks[i]] {
        auto s0 = std::chrono::steady_clock::now();
        f();
        secs_of[i] = std::chrono::duration<double>(std::chrono::steady_clock::now() - s0).count();
      };
    parallel_run(tasks, jobs);
    {
      std::ostringstream tt;
      tt << "run\tseconds\n";
      for (size_t i = 0; i < tasks.size(); ++i) tt << task_name[i] << "\t" << fmt("%.1f", secs_of[i]) << "\n";
      write_file(top + "/times.tsv", tt.str());
    }
    // the eyes, edges and currents from the waveforms (after the DC runs: the static levels set the thresholds)
    for (auto& R : res)
      for (int f = 0; f < 2; ++f) {
        const DsCorner& c = R.c;
        Sweep& S = f ? R.ideal : R.fe;
        for (size_t ri = 0; ri < rates.size(); ++ri) {
          const double ui = 1e-9 / rates[ri];
          auto tin = [&](int i) { return i * ui + trin / 2; };  // the source's 50 % of bit i's leading edge
          std::string dir = run_dir(c, ri, f);
          RateResult& rr0 = S.rates[ri];
          if (exists(dir + "/FAILED")) {
            rr0.gbps = rates[ri];
            std::string log = read_file(dir + "/ngspice.log");
            auto k = log.find("Timestep too small");
            rr0.failed = k != std::string::npos ? "ngspice: timestep too small" : "ngspice failed";
            if (ri == 0) throw std::runtime_error(read_file(dir + "/FAILED"));
            continue;
          }
          Wave w = load_wave(dir + "/eye.dat");
          auto& fp = w.col("v(farp)");
          auto& fn = w.col("v(farn)");
          std::vector<double> diff(fp.size());
          for (size_t i = 0; i < fp.size(); ++i) diff[i] = fp[i] - fn[i];
          const double vh = R.vh, vl = R.vl, sw = vh - vl;
          RateResult& rr = S.rates[ri];
          rr.gbps = rates[ri];
          rr.se = eye_of(w, fp, bits, first, count, ui, tin, 0.5 * (vh + vl), sw, phases, hfrac, wfrac, ri ? S.rates[0].se.latency : -1);
          rr.diff = eye_of(w, diff, bits, first, count, ui, tin, 0.0, 2 * sw, phases, hfrac, wfrac, ri ? S.rates[0].diff.latency : -1);
          double ta = tin(first), tb = tin(first + count);
          rr.iddx = -(w.mean(w.col("i(vxp)"), ta, tb) + w.mean(w.col("i(vxn)"), ta, tb));
          rr.idd = -(w.mean(w.col("i(vpp)"), ta, tb) + w.mean(w.col("i(vpn)"), ta, tb));
          if (ri != 0) continue;
          // delay and edges of the single-ended far end, averaged over every edge of the measured period
          double sr = 0, sf = 0, er = 0, ef = 0;
          int nr = 0, nf = 0;
          double lo = vl + rlo * sw, hi = vl + rhi * sw, mid = 0.5 * (vh + vl);
          for (int i = first; i < first + count; ++i) {
            if (bits[i] == bits[i - 1]) continue;
            int d = bits[i] ? 1 : -1;
            // bit i's output edge: from its input edge up to the next input edge that goes the same way
            double end = tin((int)next_same_edge(bits, i));
            double t50 = w.cross(fp, mid, d, tin(i), end);
            double ta2 = w.cross(fp, d > 0 ? lo : hi, d, tin(i), end);
            double tb2 = ta2 < 0 ? -1 : w.cross(fp, d > 0 ? hi : lo, d, ta2, end);
            if (t50 < 0 || ta2 < 0 || tb2 < 0)
              throw std::runtime_error(dir + ": the output edge of bit " + std::to_string(i) + " did not cross " + fmt("%.0f", rlo * 100) + "-" + fmt("%.0f", rhi * 100) +
                                       " % of the static swing before the next input edge of the same sense (the lowest rate, " +
                                       fmt("%g", rates[0]) + " Gb/s, must settle every edge: add a lower rate to rates_gbps)");
            (d > 0 ? sr : sf) += t50 - tin(i) - td;
            (d > 0 ? er : ef) += tb2 - ta2;
            ++(d > 0 ? nr : nf);
          }
          S.tpr = sr / nr;
          S.tpf = sf / nf;
          S.tr = er / nr;
          S.tf = ef / nf;
          if (f) continue;
          // the front end: the two groups' data at the slices' D pins (rail to rail)
          auto& g0 = w.col("v(xp_g0)");
          auto& g1 = w.col("v(xp_g1)");
          double sum[4][2] = {};
          int cnt[2] = {0, 0};
          for (int i = first; i < first + count; ++i) {
            if (bits[i] == bits[i - 1]) continue;
            int d = bits[i] ? 1 : -1, e = d > 0 ? 0 : 1;
            double end = tin((int)next_same_edge(bits, i));
            double a0 = w.cross(g0, 0.5 * c.vdd, d, tin(i), end), a1 = w.cross(g1, 0.5 * c.vdd, d, tin(i), end);
            double edge[2];
            for (int g = 0; g < 2; ++g) {
              auto& y = g ? g1 : g0;
              double ta3 = w.cross(y, (d > 0 ? 0.1 : 0.9) * c.vdd, d, tin(i), end);
              double tb3 = ta3 < 0 ? -1 : w.cross(y, (d > 0 ? 0.9 : 0.1) * c.vdd, d, ta3, end);
              if (tb3 < 0) throw std::runtime_error(dir + ": group " + std::to_string(g) + "'s data did not swing 10-90 % after bit " + std::to_string(i));
              edge[g] = tb3 - ta3;
            }
            if (a0 < 0 || a1 < 0) throw std::runtime_error(dir + ": a group's data did not cross 50 % after bit " + std::to_string(i));
            sum[0][e] += a0 - tin(i);
            sum[1][e] += a1 - a0;
            sum[2][e] += edge[0];
            sum[3][e] += edge[1];
            ++cnt[e];
          }
          for (int e = 0; e < 2; ++e) {
            R.fe_d0[e] = sum[0][e] / cnt[e];
            R.fe_gap[e] = sum[1][e] / cnt[e];
            R.fe_e0[e] = sum[2][e] / cnt[e];
            R.fe_e1[e] = sum[3][e] / cnt[e];
          }
        }
        bool ok_se = true, ok_d = true;
        for (auto& rr : S.rates) {
          if (!rr.failed.empty() && (ok_se || ok_d))  // every lower rate open: this run would decide the figure
            throw std::runtime_error(run_dir(R.c, &rr - &S.rates[0], f) + ": " + rr.failed + " at " + fmt("%g Gb/s", rr.gbps) +
                                     ", where every lower rate's eye is open (the maximum toggle rate needs this run)");
          ok_se = ok_se && rr.failed.empty() && rr.se.open;
          ok_d = ok_d && rr.failed.empty() && rr.diff.open;
          if (ok_se) S.max_se = rr.gbps;
          if (ok_d) S.max_diff = rr.gbps;
        }
      }

    // ---- docs/driver-datasheet.md
    auto pct = [](double f) { return fmt("%.0f", f * 100); };
    auto eh = [](double h) { return h > 0 ? mv(h) : std::string("closed"); };
    auto eh_pct = [&](double h, double sw) { return h > 0 ? pct(h / sw) : std::string("-"); };
    auto lsb_off = [](const Best& b) { return fmt("%.2f", b.lsb > 0 ? b.err / b.lsb : 1e9); };
    const int n0 = (n + 1) / 2, n1 = n / 2;
    std::ostringstream md;
    md << "# gaslice driver datasheet\n\n"
       << "Generated by `make` (`build/gaslice all`, or `build/gaslice datasheet` after it) from the extracted layout; "
          "do not edit. Every figure below comes from that run (benches `driver/datasheet/eye.cir` and "
          "`driver/datasheet/array_dc.cir`, settings `driver/datasheet/datasheet.conf`), except the column "
          "\"previous datasheet\", which quotes an earlier run (`previous` lines of datasheet.conf).\n\n"
       << "## Configuration\n\n"
       << "- Driver `" << arr << "`: " << n << " slices `gsl_slice` (" << dsg.str("res_type") << " series resistors, pull-up "
       << dsg.str("pu_res_l") << " um / " << dsg.str("pu_pmos_fingers") << " PMOS fingers at L = " << dsg.str("pu_pmos_l")
       << " um, pull-down " << dsg.str("pd_res_l") << " um / " << dsg.str("pd_nmos_fingers") << " NMOS fingers at L = "
       << dsg.str("pd_nmos_l") << " um, from `driver/sizing.conf`), thermometer trim.\n"
       << "- Trim code per corner: **one code for pull-up and pull-down** (each slice has one enable), the code k that "
          "minimises max(|Zpu(k) - " << fmt("%g", target) << "| / LSBpu, |Zpd(k) - " << fmt("%g", target)
       << "| / LSBpd) in the extracted array's own impedance per code (the `zcode` checks, `build/runs/" << arr
       << "/zcode_<corner>/zcode.tsv`), each side's LSB its own step between the two codes around " << fmt("%g", target)
       << " ohm (`best_shared` of `src/driver/sizing.h`, as in the sizing and the `zcode` check).\n"
       << "- **Front end** (the designed slew control, `driver/slew.conf`: " << slew.str("slew_groups")
       << " slew groups, slices interleaved, even slices group 0, odd slices group 1), per leg: each group's data is a "
          "two-level tree of extracted `gsl_buf_4`: a root buffer drives " << leaves << " leaf buffers, each leaf the D "
          "pins of an equal share of its group. The data source drives group 0's root and an extracted `gsl_dly_1`, whose "
          "output drives group 1's root (group 1's data one `gsl_dly_1` later). The groups hold " << n0 << " / " << n1
       << " slices: ceil(code/2) / floor(code/2) enabled, the rest disabled (EN low, their D pins load the leaves all "
          "the same). The front end runs on the slices' VDD (its current is in IDD). Left out: the wiring from the "
          "roots to the leaves and from the leaves to their D pins across the array (not drawn yet).\n"
       << "- Slices: the extracted `gsl_slice` (" << (slice.wires > 0 ? "R+C: wiring resistance and capacitance" : "C only")
       << ") with multiplicity m (the enabled slices of a group in parallel, and the disabled ones), all on one pad. "
          "Left out: coupling between neighbouring slices of the array. Checked against the extracted `" << arr
       << "` (" << (array.wires > 0 ? "R+C" : "C only") << ") at the same code at DC (table at the end). Front-end cells: `gsl_buf_4` "
       << (buf.wires > 0 ? "R+C" : "C only") << ", `gsl_dly_1` " << (dly.wires > 0 ? "R+C" : "C only") << ".\n"
       << "- Reference (\"ideal source\"): the same slices with the source straight into the enabled slices' D and the "
          "disabled slices' D low, i.e. the model of the datasheet before the front end, on the same netlists and codes.\n"
       << "- Load per leg: pad capacitance **" << fmt("%g", cpad * 1e15) << " fF** (stated, assumed: a bond pad with ESD, not "
          "extracted), an ideal lossless " << fmt("%g", z0) << " ohm line of " << fmt("%g", td * 1e12) << " ps, far-end "
       << fmt("%g", term) << " ohm to VDD/2 (the Thevenin form of a " << fmt("%g", 2 * term)
       << " ohm differential termination). Differential: two such legs, one driven with the complement.\n"
       << "- Data: PRBS" << order << " (x^" << order << " + x^" << order - 1 << " + 1), one whole period of " << P
       << " bits measured after " << lead << " lead bits, from an ideal source with " << fmt("%g", trin * 0.8 * 1e12)
       << " ps (10-90 %) edges into the front end (delays are counted from that source's 50 %); EN high.\n"
       << "- **Open eye** (criterion): eye height >= " << pct(hfrac) << " % of the static swing and eye width at the "
          "decision threshold (middle of the static levels; 0 V differential) >= "
       << pct(wfrac) << " % of the UI, sampled at " << phases
       << " phases per UI over every bit of the period. Maximum toggle rate: the highest tried rate whose eye, and every "
          "lower rate's eye, is open (tried: ";
    for (size_t i = 0; i < rates.size(); ++i) md << (i ? ", " : "") << fmt("%g", rates[i]);
    md << " Gb/s).\n\n";

    md << "## Summary\n\n| | ";
    for (auto& R : res) md << R.c.name << " (" << R.c.mos << " " << R.c.res << " " << fmt("%.2f V", R.c.vdd) << " " << fmt("%g C", R.c.temp) << ") | ";
    md << "\n|---|";
    for (size_t i = 0; i < res.size(); ++i) md << "---|";
    md << "\n";
    auto row = [&](const std::string& name, const std::function<std::string(const CornerResult&)>& f) {
      md << "| " << name << " |";
      for (auto& R : res) md << " " << f(R) << " |";
      md << "\n";
    };
    row("trim code, one for both sides (enabled slices of " + std::to_string(n) + ")", [](const CornerResult& R) { return std::to_string(R.code); });
    row("enabled slices per slew group, group 0 / group 1", [](const CornerResult& R) { return std::to_string((R.code + 1) / 2) + " / " + std::to_string(R.code / 2); });
    row("array Z at the code, pull-up / pull-down (ohm)", [](const CornerResult& R) { return fmt("%.2f", R.zu) + " / " + fmt("%.2f", R.zd); });
    row("array Z off target at the code, pull-up / pull-down (LSB)", [&](const CornerResult& R) { return lsb_off(R.sh.pu) + " / " + lsb_off(R.sh.pd); });
    row("static far-end levels high / low (mV)", [](const CornerResult& R) { return mv(R.vh) + " / " + mv(R.vl); });
    row("swing single-ended, peak-to-peak (mV)", [](const CornerResult& R) { return mv(R.vh - R.vl); });
    row("ideal single-ended swing, VDD/2 at 50/50 (mV)", [](const CornerResult& R) { return mv(R.c.vdd / 2); });
    row("swing differential, peak-to-peak (mV)", [](const CornerResult& R) { return mv(2 * (R.vh - R.vl)); });
    row("supply current static, one leg high: VDDX / VDD (mA)", [](const CornerResult& R) { return ma(R.iddx_h) + " / " + ma(R.idd_h); });
    row("supply current static, one leg low: VDDX / VDD (mA)", [](const CornerResult& R) { return ma(R.iddx_l) + " / " + ma(R.idd_l); });
    row("delay, front-end input to far end, rise / fall (ps, line delay removed)", [](const CornerResult& R) { return ps(R.fe.tpr) + " / " + ps(R.fe.tpf); });
    row("rise / fall time " + pct(rlo) + "-" + pct(rhi) + " % at the far end (ps)", [](const CornerResult& R) { return ps(R.fe.tr) + " / " + ps(R.fe.tf); });
    const double spacing = slew.num("transition_ui") / (slew.num("data_rate_gbps") * 1e9) / slew.num("slew_groups");
    auto rf = [](const double* x) { return ps(x[0]) + " / " + ps(x[1]); };
    row("front end: source to group 0's D pins, 50 %, rise / fall (ps)", [&](const CornerResult& R) { return rf(R.fe_d0); });
    row("front end: group 1's D pins after group 0's, 50 %, rise / fall (ps; designed T/G " + ps(spacing) + ")",
        [&](const CornerResult& R) { return rf(R.fe_gap); });
    row("front end: edge at group 0's D pins, 10-90 % of VDD, rise / fall (ps)", [&](const CornerResult& R) { return rf(R.fe_e0); });
    row("front end: edge at group 1's D pins, 10-90 % of VDD, rise / fall (ps)", [&](const CornerResult& R) { return rf(R.fe_e1); });
    auto top_rate = [&](double g) { return g >= rates.back() ? ">= " + rate_str(g) + " (highest tried)" : rate_str(g); };
    row("maximum toggle rate, single-ended (Gb/s)", [&](const CornerResult& R) { return top_rate(R.fe.max_se); });
    row("maximum toggle rate, differential (Gb/s)", [&](const CornerResult& R) { return top_rate(R.fe.max_diff); });
    md << "\nDelay and rise/fall time from the " << fmt("%g", rates[0]) << " Gb/s run (mean over every edge of the measured "
       << "period); static levels and currents from the DC bench (the m = code slice, data held; the front end draws only "
          "leakage there).\n\n";

    md << "Slew control as designed (`driver/slew.conf`): far-end 20-80 % edge T = " << ps(spacing * slew.num("slew_groups"))
       << " ps (" << slew.str("transition_ui") << " UI at " << slew.str("data_rate_gbps") << " Gb/s) from " << slew.str("slew_groups")
       << " groups " << ps(spacing) << " ps apart. Measured (rise / fall):";
    for (auto& R : res)
      md << " " << R.c.name << ": groups " << rf(R.fe_gap) << " ps apart, the data at the D pins "
         << rf(R.fe_e0) << " ps (group 0, 10-90 %), far-end edge " << ps(R.fe.tr) << " / " << ps(R.fe.tf) << " ps;";
    md << "\n\n";

    // moonshot: >= 5 Gb/s at tt, >= 3 Gb/s at ss into 50 ohm plus the pad capacitance
    std::map<std::string, double> goal{{"tt", 5}, {"ss", 3}};
    md << "Moonshot (issue 5: >= 5 Gb/s at tt, >= 3 Gb/s at ss into " << fmt("%g", term) << " ohm plus "
       << fmt("%g", cpad * 1e15) << " fF), single-ended criterion, with the front end:";
    for (auto& R : res)
      if (goal.count(R.c.name))
        md << " " << R.c.name << " " << rate_str(R.fe.max_se) << " Gb/s " << (R.fe.max_se >= goal[R.c.name] ? "**met**" : "**not met**") << ";";

    // what the front end changed: against the ideal source on the same netlists, and against the previous datasheet
    auto sgn = [](double x) { return (x >= 0 ? "+" : "") + d1(x); };
    md << "\n\n## The front end against the ideal source and the previous datasheet\n\n"
       << "\"ideal source\": this run's reference (the same extracted slices and code, the source straight into D); "
          "\"front end\": the datasheet above; \"previous datasheet\": "
       << (prev_from.empty() ? std::string("none given") : prev_from) << ".\n\n"
       << "| corner | figure | previous datasheet | ideal source | front end | front end - ideal source |\n|---|---|---|---|---|---|\n";
    for (auto& R : res) {
      const Previous& p = R.prev;
      auto pv = [&](const std::string& s) { return p.have ? s : std::string("-"); };
      auto line = [&](const std::string& fig, const std::string& pr, const std::string& id, const std::string& fe, const std::string& dd) {
        md << "| " << R.c.name << " | " << fig << " | " << pv(pr) << " | " << id << " | " << fe << " | " << dd << " |\n";
      };
      line("trim code", std::to_string(p.code), std::to_string(R.code), std::to_string(R.code), "");
      line("delay rise / fall (ps)", d1(p.tpr) + " / " + d1(p.tpf), ps(R.ideal.tpr) + " / " + ps(R.ideal.tpf), ps(R.fe.tpr) + " / " + ps(R.fe.tpf),
           sgn((R.fe.tpr - R.ideal.tpr) * 1e12) + " / " + sgn((R.fe.tpf - R.ideal.tpf) * 1e12));
      line("rise / fall time (ps)", d1(p.tr) + " / " + d1(p.tf), ps(R.ideal.tr) + " / " + ps(R.ideal.tf), ps(R.fe.tr) + " / " + ps(R.fe.tf),
           sgn((R.fe.tr - R.ideal.tr) * 1e12) + " / " + sgn((R.fe.tf - R.ideal.tf) * 1e12));
      line("maximum toggle rate SE / diff (Gb/s)", rate_str(p.max_se) + " / " + rate_str(p.max_diff),
           rate_str(R.ideal.max_se) + " / " + rate_str(R.ideal.max_diff), rate_str(R.fe.max_se) + " / " + rate_str(R.fe.max_diff), "");
    }
    md << "\n";
    for (auto& R : res) {
      md << "- " << R.c.name << ": the front end moves the delay by " << sgn((R.fe.tpr - R.ideal.tpr) * 1e12) << " / "
         << sgn((R.fe.tpf - R.ideal.tpf) * 1e12) << " ps (rise / fall) and the 20-80 % edges by " << sgn((R.fe.tr - R.ideal.tr) * 1e12)
         << " / " << sgn((R.fe.tf - R.ideal.tf) * 1e12) << " ps; the maximum toggle rate is " << rate_str(R.fe.max_se) << " / "
         << rate_str(R.fe.max_diff) << " Gb/s (SE / diff) against " << rate_str(R.ideal.max_se) << " / " << rate_str(R.ideal.max_diff)
         << " behind the ideal source";
      if (R.prev.have)
        md << "; against the previous datasheet the delay moved by " << sgn(R.fe.tpr * 1e12 - R.prev.tpr) << " / "
           << sgn(R.fe.tpf * 1e12 - R.prev.tpf) << " ps, the edges by " << sgn(R.fe.tr * 1e12 - R.prev.tr) << " / "
           << sgn(R.fe.tf * 1e12 - R.prev.tf) << " ps and the maximum toggle rate from " << rate_str(R.prev.max_se) << " / "
           << rate_str(R.prev.max_diff) << " Gb/s";
      md << ".\n";
    }

    auto eye_table = [&](const char* title, const char* what, bool ideal) {
      md << "\n## " << title << "\n\n" << what
         << "Eye height (mV and % of the static swing), eye width at the threshold (% UI), average supply current of the "
            "pair over the measured period.\n\n"
         << "| corner | Gb/s | SE height mV | SE % | SE width % UI | diff height mV | diff % | diff width % UI | open SE / diff | "
            "IDDX mA | IDD mA |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
      for (auto& R : res) {
        double sw = R.vh - R.vl;
        for (auto& rr : (ideal ? R.ideal : R.fe).rates)
          if (!rr.failed.empty())
            md << "| " << R.c.name << " | " << fmt("%g", rr.gbps) << " | not simulated (" << rr.failed
               << "; a lower rate's eye is already closed) | | | | | | | | |\n";
          else
          md << "| " << R.c.name << " | " << fmt("%g", rr.gbps) << " | " << eh(rr.se.height) << " | " << eh_pct(rr.se.height, sw) << " | "
             << pct(rr.se.width) << " | " << eh(rr.diff.height) << " | " << eh_pct(rr.diff.height, 2 * sw) << " | " << pct(rr.diff.width)
             << " | " << (rr.se.open ? "yes" : "no") << " / " << (rr.diff.open ? "yes" : "no") << " | " << ma(rr.iddx) << " | "
             << ma(rr.idd) << " |\n";
      }
      md << "\n\"closed\": no sampling phase where every 1 lies above every 0.\n";
    };
    eye_table("Eye per bit rate", "With the front end (the datasheet). IDD includes the front end. ", false);
    eye_table("Eye per bit rate, ideal source (reference)", "The reference: the source straight into D. ", true);
    md << "\n## The m = code model against the extracted array (DC)\n\n"
       << "| corner | code | array high / low (mV) | model high / low (mV) | difference (mV) |\n|---|---|---|---|---|\n";
    for (auto& R : res)
      md << "| " << R.c.name << " | " << R.code << " | " << mv(R.avh) << " / " << mv(R.avl) << " | " << mv(R.vh) << " / " << mv(R.vl)
         << " | " << d1((R.vh - R.avh) * 1e3) << " / " << d1((R.vl - R.avl) * 1e3) << " |\n";
    write_file(env.root + "/docs/driver-datasheet.md", md.str());
    double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(), cpu = 0;
    for (double x : secs_of) cpu += x;
    std::printf("[datasheet] wrote docs/driver-datasheet.md (%zu ngspice runs, %.0f s wall, %.0f s of runs, times in %s/times.tsv):",
                tasks.size(), secs, cpu, top.c_str());
    for (auto& R : res)
      std::printf(" %s code %d swing %.0f mV max %s Gb/s SE, %s diff (ideal source %s, %s);", R.c.name.c_str(), R.code, (R.vh - R.vl) * 1e3,
                  rate_str(R.fe.max_se).c_str(), rate_str(R.fe.max_diff).c_str(), rate_str(R.ideal.max_se).c_str(),
                  rate_str(R.ideal.max_diff).c_str());
    std::printf("\n");
    return 0;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "[datasheet] FAIL: %s\n", e.what());
    return 1;
  }
}

}  // namespace gsl
