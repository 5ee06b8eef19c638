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

// Eye of signal y (threshold vth, static swing sw) for bits[first..first+count) whose input edges
// cross 50 % at tin(i); the eye is centred on the median latency of the output's threshold crossings, each
// looked for within half a UI of the prior latency (that of the lowest rate; prior < 0: from the edge on).
Eye eye_of(const Wave& w, const std::vector<double>& y, const std::vector<int>& bits, int first, int count, double ui,
           const std::function<double(int)>& tin, double vth, double sw, int phases, double hfrac, double wfrac, double prior) {
  Eye e;
  std::vector<double> lat;
  for (int i = first; i < first + count; ++i) {
    if (bits[i] == bits[i - 1]) continue;
    double t = prior < 0 ? w.cross(y, vth, bits[i] ? 1 : -1, tin(i), tin(i) + ui)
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
  Eye se, diff;
  double iddx = 0, idd = 0;  // average supply current of the pair (p + n) over the measured bits, A
};

struct CornerResult {
  DsCorner c;
  int code = 0;
  double zu = 0, zd = 0;        // the array's impedance at the code (zcode.tsv)
  double vh = 0, vl = 0;        // static far-end levels (m=k slice)
  double avh = 0, avl = 0;      // the same from the extracted array at the code (DC)
  double iddx_h = 0, idd_h = 0, iddx_l = 0, idd_l = 0;  // static supply currents of one leg, A
  double tpr = 0, tpf = 0, tr = 0, tf = 0;               // at the lowest rate, s
  std::vector<RateResult> rates;
  double max_se = 0, max_diff = 0;  // highest open rate (all lower open), Gb/s; 0: none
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
    if (it == node.end()) throw std::runtime_error(nl.path + ": port " + p + " has no connection in the datasheet bench");
    line += " " + it->second;
  }
  return line + " " + nl.subckt + tail;
}

// the driver at code k of n: the extracted slice with m=k enabled, and m=n-k disabled (EN and D low) on
// the same pad and supplies (their leakage and pad load)
std::string model_lines(const std::string& name, const Netlist& slice, std::map<std::string, std::string> node, int k, int n) {
  std::string s = inst_line(name, slice, node, " m=" + std::to_string(k));
  if (n > k) {
    node["EN"] = node["D"] = "0";
    s += "\n" + inst_line(name + "off", slice, node, " m=" + std::to_string(n - k));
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
        sin(env.root + "/driver/sizing/sizing.in");
    const int n = (int)dsg.num("slices");
    const double target = dsg.num("target_ohm"), term = sin.num("term_ohm");
    const std::string arr = "gsl_drv" + std::to_string(n);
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

    Netlist slice, array;
    std::string err;
    if (!parse_netlist(env.build + "/runs/gsl_slice/ext/cell.spice", slice, err) ||
        !parse_netlist(env.build + "/runs/" + arr + "/ext/cell.spice", array, err))
      throw std::runtime_error(err + " (run `build/gaslice all` first)");

    std::vector<CornerResult> res(corners.size());
    // the trim code per corner from the extracted array's impedance per code
    for (size_t ci = 0; ci < corners.size(); ++ci) {
      CornerResult& R = res[ci];
      R.c = corners[ci];
      std::string tsv = env.build + "/runs/" + arr + "/zcode_" + R.c.name + "/zcode.tsv";
      if (!exists(tsv)) throw std::runtime_error("no " + tsv + " (the zcode_" + R.c.name + " check of " + arr + ")");
      std::istringstream in(read_file(tsv));
      double best = 1e99;
      for (std::string l; std::getline(in, l);) {
        auto w = split_words(l);
        if (w.size() != 3 || l[0] == '#' || w[0] == "code") continue;
        int k = std::stoi(w[0]);
        double zu = std::stod(w[1]), zd = std::stod(w[2]), worst = std::max(std::fabs(zu - target), std::fabs(zd - target));
        if (worst < best) { best = worst; R.code = k; R.zu = zu; R.zd = zd; }
      }
      if (R.code == 0) throw std::runtime_error(tsv + ": no codes");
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
    std::string eye_tmpl = read_file(env.root + "/driver/datasheet/eye.cir"),
                dc_tmpl = read_file(env.root + "/driver/datasheet/array_dc.cir");
    std::vector<std::function<void()>> tasks;  // the DC runs, then the eye runs slowest (lowest rate) first
    std::vector<std::vector<std::function<void()>>> eye_tasks(rates.size());
    for (size_t ci = 0; ci < corners.size(); ++ci) {
      CornerResult& R = res[ci];
      R.rates.resize(rates.size());
      const DsCorner& c = R.c;
      Vars common{{"CORNER", c.name}, {"MOS", c.mos}, {"RES", c.res}, {"T", fmt("%g", c.temp)}, {"V", fmt("%.3f", c.vdd)},
                  {"RT", fmt("%g", term)}, {"CPAD", fmt("%g", cpad)}, {"Z0", fmt("%g", z0)}, {"TD", fmt("%g", td)}};
      // DC: the m=k slice against the extracted array at code k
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
      for (size_t ri = 0; ri < rates.size(); ++ri) {
        eye_tasks[ri].push_back([&, common, c, ci, ri] {
          CornerResult& R = res[ci];
          const double ui = 1e-9 / rates[ri];
          std::ostringstream pp, pn;
          auto pwl = [&](std::ostringstream& o, bool inv) {
            auto lvl = [&](int b) { return fmt("%.3f", (inv ? !b : b) ? c.vdd : 0.0); };
            o << "0 " << lvl(bits[0]);
            for (size_t i = 1; i < bits.size(); ++i)
              if (bits[i] != bits[i - 1]) o << " " << fmt("%.6g", i * ui) << " " << lvl(bits[i - 1]) << " " << fmt("%.6g", i * ui + trin) << " " << lvl(bits[i]);
          };
          pwl(pp, false);
          pwl(pn, true);
          double step = std::min(max_step, ui / 50);
          double stop = bits.size() * ui + td;
          std::map<std::string, std::vector<Vars>> blocks;
          for (std::string L : {"p", "n"}) {
            std::map<std::string, std::string> node{{"VDD", "vp" + L}, {"VSS", "0"},   {"VDDX", "vx" + L},
                                                    {"VSSX", "0"},     {"PAD", "pad" + L}, {"D", "d" + L}, {"EN", "en"}};
            blocks["leg"].push_back({{"L", L}, {"XLINE", model_lines("X" + L, slice, node, R.code, n)}});
          }
          Vars v = common;
          v["NETLIST"] = slice.path;
          v["RATE"] = fmt("%g", rates[ri]);
          v["PWLP"] = pp.str();
          v["PWLN"] = pn.str();
          v["STEP"] = fmt("%.4g", step);
          v["STOP"] = fmt("%.6g", stop);
          v["FILE"] = "eye.dat";
          std::string dir = top + "/" + c.name + "_" + fmt("%g", rates[ri]) + "g";
          run_ngspice(env, dir, expand(eye_tmpl, v, blocks));
        });
      }
    }
    for (auto& v : eye_tasks) tasks.insert(tasks.end(), v.begin(), v.end());
    parallel_run(tasks, jobs);
    // the eyes, edges and currents from the waveforms (after the DC runs: the static levels set the thresholds)
    for (auto& R : res) {
      const DsCorner& c = R.c;
      for (size_t ri = 0; ri < rates.size(); ++ri) {
        const double ui = 1e-9 / rates[ri];
        auto tin = [&](int i) { return i * ui + trin / 2; };  // input 50 % of bit i's leading edge
        std::string dir = top + "/" + c.name + "_" + fmt("%g", rates[ri]) + "g";
        Wave w = load_wave(dir + "/eye.dat");
        auto& fp = w.col("v(farp)");
        auto& fn = w.col("v(farn)");
        std::vector<double> diff(fp.size());
        for (size_t i = 0; i < fp.size(); ++i) diff[i] = fp[i] - fn[i];
        const double vh = R.vh, vl = R.vl, sw = vh - vl;
        RateResult& rr = R.rates[ri];
        rr.gbps = rates[ri];
        rr.se = eye_of(w, fp, bits, first, count, ui, tin, 0.5 * (vh + vl), sw, phases, hfrac, wfrac, ri ? R.rates[0].se.latency : -1);
        rr.diff = eye_of(w, diff, bits, first, count, ui, tin, 0.0, 2 * sw, phases, hfrac, wfrac, ri ? R.rates[0].diff.latency : -1);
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
          double t50 = w.cross(fp, mid, d, tin(i), tin(i) + ui);
          double ta2 = w.cross(fp, d > 0 ? lo : hi, d, tin(i), tin(i) + ui);
          double tb2 = w.cross(fp, d > 0 ? hi : lo, d, tin(i), tin(i) + ui);
          if (t50 < 0 || ta2 < 0 || tb2 < 0) throw std::runtime_error(dir + ": an edge did not cross within one UI");
          (d > 0 ? sr : sf) += t50 - tin(i) - td;
          (d > 0 ? er : ef) += tb2 - ta2;
          ++(d > 0 ? nr : nf);
        }
        R.tpr = sr / nr;
        R.tpf = sf / nf;
        R.tr = er / nr;
        R.tf = ef / nf;
      }
    }
    for (auto& R : res) {
      bool ok_se = true, ok_d = true;
      for (auto& rr : R.rates) {
        ok_se = ok_se && rr.se.open;
        ok_d = ok_d && rr.diff.open;
        if (ok_se) R.max_se = rr.gbps;
        if (ok_d) R.max_diff = rr.gbps;
      }
    }

    // ---- docs/driver-datasheet.md
    auto pct = [](double f) { return fmt("%.0f", f * 100); };
    auto eh = [](double h) { return h > 0 ? mv(h) : std::string("closed"); };
    auto eh_pct = [&](double h, double sw) { return h > 0 ? pct(h / sw) : std::string("-"); };
    std::ostringstream md;
    md << "# gaslice driver datasheet\n\n"
       << "Generated by `make` (`build/gaslice all`, or `build/gaslice datasheet` after it) from the extracted layout; "
          "do not edit. Every figure below comes from that run (benches `driver/datasheet/eye.cir` and "
          "`driver/datasheet/array_dc.cir`, settings `driver/datasheet/datasheet.conf`).\n\n"
       << "## Configuration\n\n"
       << "- Driver `" << arr << "`: " << n << " slices `gsl_slice` (" << dsg.str("res_type") << " series resistors, pull-up "
       << dsg.str("pu_res_l") << " um / " << dsg.str("pu_pmos_fingers") << " PMOS fingers at L = " << dsg.str("pu_pmos_l")
       << " um, pull-down " << dsg.str("pd_res_l") << " um / " << dsg.str("pd_nmos_fingers") << " NMOS fingers at L = "
       << dsg.str("pd_nmos_l") << " um, from `driver/sizing.conf`), thermometer trim.\n"
       << "- Trim code per corner: the code whose worse side (pull-up or pull-down: they share one enable per slice) is "
          "nearest " << fmt("%g", target) << " ohm in the extracted array's own impedance per code (the `zcode` checks).\n"
       << "- Model: the extracted `gsl_slice` with multiplicity m = code (the enabled slices in parallel) beside the "
          "same slice with m = " << n << " - code, disabled (EN and D low: their leakage and pad load), on one pad. "
          "Left out: coupling between neighbouring slices of the array. Checked against the extracted `" << arr
       << "` at the same code at DC (table below).\n"
       << "- Load per leg: pad capacitance **" << fmt("%g", cpad * 1e15) << " fF** (stated, assumed: a bond pad with ESD, not "
          "extracted), an ideal lossless " << fmt("%g", z0) << " ohm line of " << fmt("%g", td * 1e12) << " ps, far-end "
       << fmt("%g", term) << " ohm to VDD/2 (the Thevenin form of a " << fmt("%g", 2 * term)
       << " ohm differential termination). Differential: two such legs, one driven with the complement.\n"
       << "- Data: PRBS" << order << " (x^" << order << " + x^" << order - 1 << " + 1), one whole period of " << P
       << " bits measured after " << lead << " lead bits, from an ideal source with " << fmt("%g", trin * 0.8 * 1e12)
       << " ps (10-90 %) edges into D; EN high.\n"
       << "- **Open eye** (criterion): eye height >= " << pct(hfrac) << " % of the static swing and eye width at the "
          "decision threshold (middle of the static levels; 0 V differential) >= "
       << pct(wfrac) << " % of the UI, sampled at " << phases
       << " phases per UI over every bit of the period. Maximum toggle rate: the highest tried rate whose eye, and every "
          "lower rate's eye, is open (tried: ";
    for (size_t i = 0; i < rates.size(); ++i) md << (i ? ", " : "") << fmt("%g", rates[i]);
    md << " Gb/s).\n\n";

    md << "## Summary\n\n| | " ;
    for (auto& R : res) md << R.c.name << " (" << R.c.mos << " " << R.c.res << " " << fmt("%.2f V", R.c.vdd) << " " << fmt("%g C", R.c.temp) << ") | ";
    md << "\n|---|";
    for (size_t i = 0; i < res.size(); ++i) md << "---|";
    md << "\n";
    auto row = [&](const std::string& name, const std::function<std::string(const CornerResult&)>& f) {
      md << "| " << name << " |";
      for (auto& R : res) md << " " << f(R) << " |";
      md << "\n";
    };
    row("trim code (enabled slices of " + std::to_string(n) + ")", [](const CornerResult& R) { return std::to_string(R.code); });
    row("array Z at the code, pull-up / pull-down (ohm)", [](const CornerResult& R) { return fmt("%.2f", R.zu) + " / " + fmt("%.2f", R.zd); });
    row("static far-end levels high / low (mV)", [](const CornerResult& R) { return mv(R.vh) + " / " + mv(R.vl); });
    row("swing single-ended, peak-to-peak (mV)", [](const CornerResult& R) { return mv(R.vh - R.vl); });
    row("ideal single-ended swing, VDD/2 at 50/50 (mV)", [](const CornerResult& R) { return mv(R.c.vdd / 2); });
    row("swing differential, peak-to-peak (mV)", [](const CornerResult& R) { return mv(2 * (R.vh - R.vl)); });
    row("supply current static, one leg high: VDDX / VDD (mA)", [](const CornerResult& R) { return ma(R.iddx_h) + " / " + ma(R.idd_h); });
    row("supply current static, one leg low: VDDX / VDD (mA)", [](const CornerResult& R) { return ma(R.iddx_l) + " / " + ma(R.idd_l); });
    row("delay D to far end, rise / fall (ps, line delay removed)", [](const CornerResult& R) { return ps(R.tpr) + " / " + ps(R.tpf); });
    row("rise / fall time " + pct(rlo) + "-" + pct(rhi) + " % at the far end (ps)", [](const CornerResult& R) { return ps(R.tr) + " / " + ps(R.tf); });
    auto top_rate = [&](double g) { return g >= rates.back() ? ">= " + rate_str(g) + " (highest tried)" : rate_str(g); };
    row("maximum toggle rate, single-ended (Gb/s)", [&](const CornerResult& R) { return top_rate(R.max_se); });
    row("maximum toggle rate, differential (Gb/s)", [&](const CornerResult& R) { return top_rate(R.max_diff); });
    md << "\nDelay, rise/fall time and static values from the " << fmt("%g", rates[0]) << " Gb/s run.\n\n";

    // moonshot: >= 5 Gb/s at tt, >= 3 Gb/s at ss into 50 ohm plus the pad capacitance
    std::map<std::string, double> goal{{"tt", 5}, {"ss", 3}};
    md << "Moonshot (issue 5: >= 5 Gb/s at tt, >= 3 Gb/s at ss into " << fmt("%g", term) << " ohm plus "
       << fmt("%g", cpad * 1e15) << " fF), single-ended criterion:";
    for (auto& R : res)
      if (goal.count(R.c.name))
        md << " " << R.c.name << " " << rate_str(R.max_se) << " Gb/s " << (R.max_se >= goal[R.c.name] ? "**met**" : "**not met**") << ";";
    md << "\n\n## Eye per bit rate\n\n"
       << "Eye height (mV and % of the static swing), eye width at the threshold (% UI), average supply current of the "
          "pair over the measured period.\n\n"
       << "| corner | Gb/s | SE height mV | SE % | SE width % UI | diff height mV | diff % | diff width % UI | open SE / diff | "
          "IDDX mA | IDD mA |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (auto& R : res) {
      double sw = R.vh - R.vl;
      for (auto& rr : R.rates)
        md << "| " << R.c.name << " | " << fmt("%g", rr.gbps) << " | " << eh(rr.se.height) << " | " << eh_pct(rr.se.height, sw) << " | "
           << pct(rr.se.width) << " | " << eh(rr.diff.height) << " | " << eh_pct(rr.diff.height, 2 * sw) << " | " << pct(rr.diff.width)
           << " | " << (rr.se.open ? "yes" : "no")
           << " / " << (rr.diff.open ? "yes" : "no") << " | " << ma(rr.iddx) << " | " << ma(rr.idd) << " |\n";
    }
    md << "\n\"closed\": no sampling phase where every 1 lies above every 0.\n";
    md << "\n## The m = code model against the extracted array (DC)\n\n"
       << "| corner | code | array high / low (mV) | model high / low (mV) | difference (mV) |\n|---|---|---|---|---|\n";
    for (auto& R : res)
      md << "| " << R.c.name << " | " << R.code << " | " << mv(R.avh) << " / " << mv(R.avl) << " | " << mv(R.vh) << " / " << mv(R.vl)
         << " | " << d1((R.vh - R.avh) * 1e3) << " / " << d1((R.vl - R.avl) * 1e3) << " |\n";
    write_file(env.root + "/docs/driver-datasheet.md", md.str());
    double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    std::printf("[datasheet] wrote docs/driver-datasheet.md (%zu ngspice runs, %.0f s):", tasks.size(), secs);
    for (auto& R : res) std::printf(" %s code %d swing %.0f mV max %s Gb/s SE, %s diff;", R.c.name.c_str(), R.code, (R.vh - R.vl) * 1e3,
                                    rate_str(R.max_se).c_str(), rate_str(R.max_diff).c_str());
    std::printf("\n");
    return 0;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "[datasheet] FAIL: %s\n", e.what());
    return 1;
  }
}

}  // namespace gsl
