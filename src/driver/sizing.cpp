#include "driver/sizing.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <thread>
#include <vector>

#include "core/run.h"

namespace gsl {

namespace {

// ------------------------------------------------------------------ inputs

// key -> words (a key may carry several values)
struct Conf {
  std::map<std::string, std::vector<std::string>> kv;
  std::string path;
  void load(const std::string& p) {
    path = p;
    std::string text = read_file(p);
    if (text.empty()) throw std::runtime_error("cannot read " + p);
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
      line = line.substr(0, line.find('#'));
      std::istringstream ls(line);
      std::string k, w;
      if (!(ls >> k)) continue;
      while (ls >> w) kv[k].push_back(w);
    }
  }
  const std::vector<std::string>& list(const std::string& k) const {
    auto it = kv.find(k);
    if (it == kv.end() || it->second.empty()) throw std::runtime_error(path + ": no value for '" + k + "'");
    return it->second;
  }
  double num(const std::string& k) const { return std::stod(list(k)[0]); }
  std::vector<double> nums(const std::string& k) const {
    std::vector<double> v;
    for (auto& s : list(k)) v.push_back(std::stod(s));
    return v;
  }
};

std::string num_str(double x) { return fmt("%g", x); }

}  // namespace

// ------------------------------------------------------------------ bench templates

// A bench is a .cir file with @KEY@ placeholders; the lines between "*@begin NAME" and "*@end NAME"
// are repeated once per entry of block NAME (each entry its own placeholder values, over the common ones).
std::string subst(std::string s, const Vars& v) {
  for (size_t p = 0; (p = s.find('@', p)) != std::string::npos;) {
    size_t e = s.find('@', p + 1);
    if (e == std::string::npos) break;
    auto it = v.find(s.substr(p + 1, e - p - 1));
    if (it == v.end()) { p = e; continue; }
    s.replace(p, e - p + 1, it->second);
    p += it->second.size();
  }
  return s;
}
std::string expand(const std::string& tmpl, const Vars& common, const std::map<std::string, std::vector<Vars>>& blocks) {
  std::istringstream in(tmpl);
  std::ostringstream out;
  std::string block, body;
  for (std::string line; std::getline(in, line);) {
    if (line.rfind("*@begin ", 0) == 0) { block = line.substr(8); body.clear(); continue; }
    if (line.rfind("*@end", 0) == 0) {
      auto it = blocks.find(block);
      if (it != blocks.end())
        for (auto& item : it->second) {
          Vars v = common;
          for (auto& kv : item) v[kv.first] = kv.second;
          out << subst(body, v);
        }
      block.clear();
      continue;
    }
    if (!block.empty()) body += line + "\n";
    else out << subst(line, common) << "\n";
  }
  return out.str();
}

// ------------------------------------------------------------------ ngspice

// Runs ngspice -b on deck in dir (the kit's .spiceinit, one thread per process: the decks run nproc at a time).
void run_ngspice(const Env& env, const std::string& dir, const std::string& deck) {
  run("rm -rf " + shell_quote(dir));
  mkdirs(dir);
  write_file(dir + "/deck.cir", deck);
  write_file(dir + "/.spiceinit", "set num_threads=1\n" + read_file(env.kit + "/libs.tech/ngspice/.spiceinit"));
  std::string pdk_root = env.kit.substr(0, env.kit.rfind('/'));
  int rc = run("cd " + shell_quote(dir) + " && PDK=ihp-sg13g2 PDK_ROOT=" + shell_quote(pdk_root) +
                   " timeout 300 ngspice -b deck.cir",
               dir + "/ngspice.log");
  if (rc != 0) throw std::runtime_error("ngspice failed (rc " + std::to_string(rc) + "), see " + dir + "/ngspice.log");
}

// wrdata file (wr_singlescale, wr_vecnames): column name -> values
std::map<std::string, std::vector<double>> read_wrdata(const std::string& path) {
  std::istringstream in(read_file(path));
  std::string line;
  if (!std::getline(in, line)) throw std::runtime_error("ngspice wrote no data to " + path);
  std::vector<std::string> names;
  std::istringstream hs(line);
  for (std::string w; hs >> w;) names.push_back(w);
  std::map<std::string, std::vector<double>> cols;
  while (std::getline(in, line)) {
    std::istringstream ls(line);
    double x;
    for (size_t i = 0; i < names.size() && (ls >> x); ++i) cols[names[i]].push_back(x);
  }
  return cols;
}

namespace {

void parallel(std::vector<std::function<void()>>& tasks, int jobs) {
  std::atomic<size_t> next{0};
  std::vector<std::string> errs(tasks.size());
  auto worker = [&]() {
    for (size_t i; (i = next++) < tasks.size();) {
      try { tasks[i](); } catch (const std::exception& e) { errs[i] = e.what(); }
    }
  };
  std::vector<std::thread> pool;
  for (int k = 0; k < std::max(1, jobs); ++k) pool.emplace_back(worker);
  for (auto& t : pool) t.join();
  for (auto& e : errs)
    if (!e.empty()) throw std::runtime_error(e);
}

// ------------------------------------------------------------------ corners and measured data

struct Point { double temp, vdd; };
struct Corner { std::string mos, res; double temp, vdd; };

struct ResCand {
  std::string type;
  double w;
  // per res corner, per temperature: R = body * l + contact (both ends), from the two probe lengths
  std::map<std::string, std::vector<double>> body, contact;
};

struct IV {  // one switch finger: drain current (A) against the voltage across it, from 0 in steps
  double step = 0;
  std::vector<double> i;
  double at(double v) const {
    double x = std::max(0.0, v / step);
    size_t k = std::min((size_t)x, i.size() - 2);
    return i[k] + (x - k) * (i[k + 1] - i[k]);
  }
  double slope(double v) const { return (at(v + step / 2) - at(std::max(0.0, v - step / 2))) / (v + step / 2 - std::max(0.0, v - step / 2)); }
};

// One leg (switch of f fingers + resistor R) of a driver with k legs on, into term*k ohm to VDD/2:
// operating point by bisection, then the small-signal impedance of the whole driver (leg / k) and the
// switch's part of it.
struct LegZ { double z, zsw, vsw; };
LegZ leg_model(const IV& iv, int f, double R, double vdd, double term, int k) {
  double vh = vdd / 2, rt = term * k;
  double lo = 0, hi = vh / (rt + R);
  for (int it = 0; it < 60; ++it) {
    double I = (lo + hi) / 2;
    double vsw = vh - I * (rt + R);
    if (f * iv.at(vsw) > I) lo = I; else hi = I;
  }
  double I = (lo + hi) / 2, vsw = vh - I * (rt + R);
  double rsw = 1.0 / (f * iv.slope(vsw));
  return {(R + rsw) / k, rsw / k, vsw};
}

}  // namespace

// Best code at one corner from Z(k), k = 1..: the two codes around the target; LSB = their step.
Best best_code(const std::function<double(int)>& zk, double target, int kmax) {
  Best b;
  double zprev = zk(1);
  int k = 1;
  while (k < kmax && zprev >= target) {
    double z = zk(k + 1);
    if (z < target) {
      b.lsb = zprev - z;
      bool upper = zprev - target <= target - z;
      b.k = upper ? k : k + 1;
      b.z = upper ? zprev : z;
      b.err = std::fabs(b.z - target);
      return b;
    }
    zprev = z;
    ++k;
  }
  // target beyond the code range: the end code, LSB = the last step
  b.k = k;
  b.z = zprev;
  b.err = std::fabs(zprev - target);
  b.lsb = k > 1 ? zk(k - 1) - zprev : zprev;
  return b;
}

namespace {

struct Side {  // "pu" (pmos switch) or "pd" (nmos switch)
  std::string name, dev;
  double finger_w;
};

struct SideDesign {
  bool ok = false;
  int fingers = 0, n = 0;
  double l = 0, share = 0, zleg_nom = 0;
  std::string why;
};

}  // namespace

int cmd_size(const Env& env, const Template& tmpl, int jobs) {
  auto t0 = std::chrono::steady_clock::now();
  if (jobs <= 0) jobs = (int)std::thread::hardware_concurrency();
  const std::string sdir = env.root + "/driver/sizing";
  Conf cf;
  cf.load(sdir + "/sizing.in");
  const double target = cf.num("target_ohm"), term = cf.num("term_ohm"), dI = cf.num("delta_i_ma") * 1e-3;
  const double vnom = cf.num("vdd_nom"), vtol = cf.num("vdd_tol");
  const std::vector<double> temps = cf.nums("temps"), vdds = {vnom * (1 - vtol), vnom, vnom * (1 + vtol)};
  const auto& mos = cf.list("mos_corners");
  const auto& resc = cf.list("res_corners");
  const auto& nomv = cf.list("nominal");
  const Corner nom{nomv[0], nomv[1], std::stod(nomv[2]), std::stod(nomv[3])};
  const double lsb_max = cf.num("lsb_max_ohm"), tol = cf.num("tol_lsb"), tol_m = cf.num("tol_lsb_mission");
  const int n_max = (int)cf.num("n_max"), fmax = (int)cf.num("fingers_max");
  const double gl = tmpl.num("gate_l");
  // gate length per switch (sizing.in pu_gate_l / pd_gate_l; default the template's): a longer L leaks less
  // per unit of on-current (standby leakage, leak_standby), the placer draws the cell at that L
  auto side_l = [&](const char* k) { return cf.kv.count(k) ? cf.num(k) : gl; };
  const double lp = side_l("pu_gate_l"), ln = side_l("pd_gate_l");
  const std::vector<Side> sides = {{"pu", "sg13_lv_pmos", tmpl.num("pmos_finger_wmax")},
                                   {"pd", "sg13_lv_nmos", tmpl.num("nmos_finger_wmax")}};
  std::vector<Point> points;
  for (double t : temps)
    for (double v : vdds) points.push_back({t, v});
  std::vector<Corner> corners;
  for (auto& m : mos)
    for (auto& r : resc)
      for (auto& p : points) corners.push_back({m, r, p.temp, p.vdd});
  const std::string work = env.build + "/runs/sizing";
  mkdirs(work);

  // 1. characterise: resistor candidates per res corner, one switch finger per MOS corner
  std::vector<ResCand> cands;
  for (auto& s : cf.list("res_candidates")) {
    auto c = s.find(':');
    if (c == std::string::npos) throw std::runtime_error(cf.path + ": res_candidates entry '" + s + "' is not type:w");
    cands.push_back({s.substr(0, c), std::stod(s.substr(c + 1)), {}, {}});
  }
  const std::vector<double> probe_l = cf.nums("res_probe_l");
  std::map<std::string, std::map<std::string, IV>> sw;  // mos|T|V -> side -> IV
  auto pkey = [](const std::string& m, double t, double v) { return m + "|" + num_str(t) + "|" + fmt("%.3f", v); };
  std::vector<std::function<void()>> tasks;
  std::string res_tmpl = read_file(sdir + "/res.cir"), sw_tmpl = read_file(sdir + "/switch.cir"),
              leg_tmpl = read_file(sdir + "/leg.cir");
  if (res_tmpl.empty() || sw_tmpl.empty() || leg_tmpl.empty()) throw std::runtime_error("bench templates missing in " + sdir);
  std::mutex mu;
  for (auto& rc : resc)
    tasks.push_back([&, rc]() {
      std::string dir = work + "/res_" + rc;
      std::vector<Vars> items, pts;
      std::string vecs;
      for (size_t c = 0; c < cands.size(); ++c)
        for (size_t j = 0; j < 2; ++j) {
          std::string i = std::to_string(c * 2 + j);
          items.push_back({{"I", i}, {"TYPE", cands[c].type}, {"W", num_str(cands[c].w)}, {"L", num_str(probe_l[j])}});
          vecs += " i(vm" + i + ")";
        }
      for (size_t t = 0; t < temps.size(); ++t)
        pts.push_back({{"T", num_str(temps[t])}, {"FILE", "t" + std::to_string(t) + ".dat"}});
      Vars common{{"RES", rc}, {"VPROBE", num_str(cf.num("res_probe_v"))}, {"VECS", vecs}};
      run_ngspice(env, dir, expand(res_tmpl, common, {{"item", items}, {"point", pts}}));
      for (size_t t = 0; t < temps.size(); ++t) {
        auto cols = read_wrdata(dir + "/t" + std::to_string(t) + ".dat");
        std::lock_guard<std::mutex> g(mu);
        for (size_t c = 0; c < cands.size(); ++c) {
          double r[2];
          for (size_t j = 0; j < 2; ++j) {
            auto& v = cols["i(vm" + std::to_string(c * 2 + j) + ")"];
            if (v.empty()) throw std::runtime_error("no resistor current in " + dir);
            r[j] = cf.num("res_probe_v") / v[0];
          }
          double body = (r[1] - r[0]) / (probe_l[1] - probe_l[0]);
          cands[c].body[rc].resize(temps.size());
          cands[c].contact[rc].resize(temps.size());
          cands[c].body[rc][t] = body;
          cands[c].contact[rc][t] = r[0] - body * probe_l[0];
        }
      }
    });
  const double vsw_step = cf.num("vsw_step");
  for (auto& m : mos)
    tasks.push_back([&, m]() {
      std::string dir = work + "/switch_" + m;
      std::vector<Vars> pts;
      for (size_t p = 0; p < points.size(); ++p)
        pts.push_back({{"T", num_str(points[p].temp)}, {"V", fmt("%.3f", points[p].vdd)}, {"FILE", "p" + std::to_string(p) + ".dat"}});
      Vars common{{"MOS", m}, {"WN", num_str(sides[1].finger_w)}, {"WP", num_str(sides[0].finger_w)}, {"LP", num_str(lp)}, {"LN", num_str(ln)},
                  {"VSWMAX", num_str(cf.num("vsw_max"))}, {"VSWSTEP", num_str(vsw_step)}};
      run_ngspice(env, dir, expand(sw_tmpl, common, {{"point", pts}}));
      for (size_t p = 0; p < points.size(); ++p) {
        auto cols = read_wrdata(dir + "/p" + std::to_string(p) + ".dat");
        IV n{vsw_step, cols["i(vmn)"]}, pu{vsw_step, cols["i(vmp)"]};
        if (n.i.size() < 3 || pu.i.size() < 3) throw std::runtime_error("no switch I-V in " + dir);
        std::lock_guard<std::mutex> g(mu);
        sw[pkey(m, points[p].temp, points[p].vdd)] = {{"pu", pu}, {"pd", n}};
      }
    });
  parallel(tasks, jobs);
  auto t_char = std::chrono::steady_clock::now();

  // 2. search, per resistor candidate and side: fewest switch fingers whose share at the nominal corner is
  //    at most switch_share_max, then the shortest resistor (5 nm grid) whose LSB at every corner is at
  //    most lsb_max; n = the highest best code over all corners. Pick: fewest slices, then least resistor area.
  auto tidx = [&](double t) { return (size_t)(std::find(temps.begin(), temps.end(), t) - temps.begin()); };
  auto res_at = [&](const ResCand& c, const Corner& k, double l) {
    size_t t = tidx(k.temp);
    return c.body.at(k.res)[t] * l + c.contact.at(k.res)[t];
  };
  auto model_best = [&](const ResCand& c, const Side& s, int f, double l, const Corner& k, int kmax) {
    const IV& iv = sw.at(pkey(k.mos, k.temp, k.vdd)).at(s.name);
    double R = res_at(c, k, l);
    return best_code([&](int code) { return leg_model(iv, f, R, k.vdd, term, code).z; }, target, kmax);
  };
  const long grid = 5;  // nm
  const long lmin_nm = 500, lmax_nm = to_nm(cf.num("res_l_max"));
  auto design_side = [&](const ResCand& c, const Side& s) {
    SideDesign best;
    best.why = "no finger count up to " + std::to_string(fmax) + " meets the switch share";
    for (int f = 1; f <= fmax; ++f) {
      auto lsb_ok = [&](long lnm) {
        for (auto& k : corners) {
          Best b = model_best(c, s, f, lnm / 1000.0, k, 1000);
          if (b.lsb > lsb_max) return false;
        }
        return true;
      };
      if (!lsb_ok(lmax_nm)) {
        best.why = "LSB > " + num_str(lsb_max) + " ohm even at l = " + num_str(lmax_nm / 1000.0) + " um";
        continue;
      }
      long lo = lmin_nm / grid, hi = lmax_nm / grid;  // in grid steps; hi is ok
      if (lsb_ok(lo * grid)) hi = lo;
      while (hi - lo > 1) {
        long mid = (lo + hi) / 2;
        (lsb_ok(mid * grid) ? hi : lo) = mid;
      }
      double l = hi * grid / 1000.0;
      int n = 0;
      for (auto& k : corners) n = std::max(n, model_best(c, s, f, l, k, 1000).k);
      Best bn = model_best(c, s, f, l, nom, 1000);
      const IV& iv = sw.at(pkey(nom.mos, nom.temp, nom.vdd)).at(s.name);
      LegZ lz = leg_model(iv, f, res_at(c, nom, l), nom.vdd, term, bn.k);
      SideDesign d{true, f, n, l, lz.zsw / lz.z, lz.z * bn.k, ""};
      if (d.share > cf.num("switch_share_max")) {
        best.why = "switch share " + fmt("%.2f", d.share) + " > switch_share_max with " + std::to_string(fmax) + " fingers";
        continue;
      }
      if (n > n_max) { best.why = std::to_string(n) + " slices > n_max"; continue; }
      return d;
    }
    return best;
  };
  struct CandResult { SideDesign pu, pd; int n = 0; bool ok = false; };
  std::vector<CandResult> cres(cands.size());
  {
    std::vector<std::function<void()>> st;
    for (size_t c = 0; c < cands.size(); ++c)
      st.push_back([&, c]() {
        CandResult r;
        if (cands[c].w >= cf.num("res_w_min")) {
          r.pu = design_side(cands[c], sides[0]);
          r.pd = design_side(cands[c], sides[1]);
        } else {
          r.pu.why = r.pd.why = "w < res_w_min";
        }
        r.ok = r.pu.ok && r.pd.ok;
        r.n = std::max(r.pu.n, r.pd.n);
        cres[c] = r;
      });
    parallel(st, jobs);
  }
  int pick = -1;
  for (size_t c = 0; c < cands.size(); ++c) {
    if (!cres[c].ok) continue;
    auto area = [&](size_t i) { return cands[i].w * (cres[i].pu.l + cres[i].pd.l); };
    if (pick < 0 || cres[c].n < cres[pick].n || (cres[c].n == cres[pick].n && area(c) < area(pick))) pick = (int)c;
  }
  if (pick < 0) {
    std::fprintf(stderr, "sizing: no candidate meets the goal within the limits of %s\n", cf.path.c_str());
    for (size_t c = 0; c < cands.size(); ++c)
      std::fprintf(stderr, "  %s w=%g: pu %s; pd %s\n", cands[c].type.c_str(), cands[c].w, cres[c].pu.why.c_str(), cres[c].pd.why.c_str());
    return 1;
  }
  const ResCand& rc = cands[pick];
  const CandResult& cr = cres[pick];
  const int n = cr.n;
  auto t_search = std::chrono::steady_clock::now();

  // 3. verify: the chosen legs for every code at every corner, one ngspice run per (MOS, res) corner
  // z[side][corner index][k-1], zsw likewise
  std::map<std::string, std::vector<std::vector<double>>> z, zsw;
  for (auto& s : sides) {
    z[s.name].assign(corners.size(), std::vector<double>(n, 0));
    zsw[s.name].assign(corners.size(), std::vector<double>(n, 0));
  }
  tasks.clear();
  for (size_t mi = 0; mi < mos.size(); ++mi)
    for (size_t ri = 0; ri < resc.size(); ++ri)
      tasks.push_back([&, mi, ri]() {
        std::string dir = work + "/legs_" + mos[mi] + "_" + resc[ri];
        std::map<std::string, std::vector<Vars>> blocks;
        std::string vecs;
        for (auto& s : sides)
          for (int k = 1; k <= n; ++k) {
            std::string i = s.name + std::to_string(k);
            blocks[s.name].push_back({{"I", i}, {"K", std::to_string(k)}, {"RT", num_str(term * k)},
                                      {"GM", fmt("%.6g", dI / k)}});
            vecs += " v(t" + i + ") i(vm" + i + ") v(x" + i + ")";
          }
        for (size_t p = 0; p < points.size(); ++p)
          blocks["point"].push_back({{"T", num_str(points[p].temp)}, {"V", fmt("%.3f", points[p].vdd)},
                                     {"FILE", "p" + std::to_string(p) + ".dat"}});
        Vars common{{"MOS", mos[mi]}, {"RES", resc[ri]}, {"LP", num_str(lp)}, {"LN", num_str(ln)}, {"RTYPE", rc.type}, {"RW", num_str(rc.w)},
                    {"RLPU", num_str(cr.pu.l)}, {"RLPD", num_str(cr.pd.l)},
                    {"WP", num_str(cr.pu.fingers * sides[0].finger_w)}, {"NGP", std::to_string(cr.pu.fingers)},
                    {"WN", num_str(cr.pd.fingers * sides[1].finger_w)}, {"NGN", std::to_string(cr.pd.fingers)},
                    {"VECS", vecs}};
        run_ngspice(env, dir, expand(leg_tmpl, common, blocks));
        for (size_t p = 0; p < points.size(); ++p) {
          auto cols = read_wrdata(dir + "/p" + std::to_string(p) + ".dat");
          size_t ci = (mi * resc.size() + ri) * points.size() + p;
          for (auto& s : sides)
            for (int k = 1; k <= n; ++k) {
              std::string i = s.name + std::to_string(k);
              auto &vt = cols["v(t" + i + ")"], &im = cols["i(vm" + i + ")"], &vx = cols["v(x" + i + ")"];
              if (vt.size() != 3 || im.size() != 3 || vx.size() != 3) throw std::runtime_error("leg " + i + " missing in " + dir);
              double di = im[2] - im[0];
              z[s.name][ci][k - 1] = -(vt[2] - vt[0]) / di / k;
              // the switch's part: from the supply (pu) or ground (pd) to x
              zsw[s.name][ci][k - 1] = -(vx[2] - vx[0]) / di / k;
            }
        }
      });
  parallel(tasks, jobs);
  auto t_verify = std::chrono::steady_clock::now();

  // 4. grade every corner from the simulated table
  std::map<std::string, std::vector<Best>> best;
  bool mission = true, goal = true;
  double worst_lsb = 0, worst_ratio = 0;
  for (auto& s : sides)
    for (size_t ci = 0; ci < corners.size(); ++ci) {
      auto& row = z[s.name][ci];
      Best b = best_code([&](int k) { return row[k - 1]; }, target, n);
      best[s.name].push_back(b);
      mission = mission && b.err <= tol_m * b.lsb;
      goal = goal && b.err <= tol * b.lsb && b.lsb <= lsb_max;
      worst_lsb = std::max(worst_lsb, b.lsb);
      worst_ratio = std::max(worst_ratio, b.err / b.lsb);
    }

  // 5. outputs
  // 5a. the full table
  {
    std::ostringstream o;
    o << "# side mos res temp vdd code z_ohm zswitch_ohm | best: best side mos res temp vdd code z_ohm err_ohm lsb_ohm\n";
    for (auto& s : sides)
      for (size_t ci = 0; ci < corners.size(); ++ci) {
        const Corner& c = corners[ci];
        std::string key = s.name + "\t" + c.mos + "\t" + c.res + "\t" + num_str(c.temp) + "\t" + fmt("%.2f", c.vdd);
        for (int k = 1; k <= n; ++k)
          o << key << "\t" << k << "\t" << fmt("%.3f", z[s.name][ci][k - 1]) << "\t" << fmt("%.3f", zsw[s.name][ci][k - 1]) << "\n";
        const Best& b = best[s.name][ci];
        o << "best\t" << key << "\t" << b.k << "\t" << fmt("%.3f", b.z) << "\t" << fmt("%.3f", b.err) << "\t" << fmt("%.3f", b.lsb) << "\n";
      }
    mkdirs(env.build + "/reports");
    write_file(env.build + "/reports/driver-sizing.tsv", o.str());
  }
  // 5b. the design, for the segment cells
  size_t nom_ci = 0;
  for (size_t ci = 0; ci < corners.size(); ++ci)
    if (corners[ci].mos == nom.mos && corners[ci].res == nom.res && corners[ci].temp == nom.temp && std::fabs(corners[ci].vdd - nom.vdd) < 1e-9) nom_ci = ci;
  {
    std::ostringstream o;
    o << "# gaslice driver design: GENERATED by `build/gaslice size` from driver/sizing/sizing.in and the kit's\n"
      << "# models (do not edit; docs/driver-sizing.md explains it). Lengths in um, resistances in ohm.\n"
      << "target_ohm       " << num_str(target) << "\n"
      << "term_ohm         " << num_str(term) << "        # operating point: far-end termination to VDD/2\n"
      << "slices           " << n << "        # n identical slices; each one pull-up and one pull-down segment\n"
      << "code             thermometer   # code k = number of enabled slices (1..n), one enable per slice\n"
      << "res_type         " << rc.type << "\n"
      << "res_w            " << num_str(rc.w) << "\n"
      << "pu_res_l         " << num_str(cr.pu.l) << "\n"
      << "pd_res_l         " << num_str(cr.pd.l) << "\n"
      << "pu_pmos_fingers  " << cr.pu.fingers << "\n"
      << "pu_pmos_finger_w " << num_str(sides[0].finger_w) << "\n"
      << "pu_pmos_w        " << num_str(cr.pu.fingers * sides[0].finger_w) << "\n"
      << "pd_nmos_fingers  " << cr.pd.fingers << "\n"
      << "pd_nmos_finger_w " << num_str(sides[1].finger_w) << "\n"
      << "pd_nmos_w        " << num_str(cr.pd.fingers * sides[1].finger_w) << "\n"
      << "pu_pmos_l        " << num_str(lp) << "        # switch gate length (driver/sizing/sizing.in pu_gate_l)\n"
      << "pd_nmos_l        " << num_str(ln) << "\n"
      << "pu_code_nominal  " << best["pu"][nom_ci].k << "        # best code at " << nom.mos << " " << nom.res << " "
      << num_str(nom.temp) << " C " << fmt("%.2f", nom.vdd) << " V\n"
      << "pd_code_nominal  " << best["pd"][nom_ci].k << "\n";
    write_file(env.root + "/driver/sizing.conf", o.str());
  }
  // 5c. the report
  {
    std::ostringstream md;
    auto f2 = [](double x) { return fmt("%.2f", x); };
    md << "# Driver sizing from the kit's models\n\n"
       << "Generated by `build/gaslice size` (also run by `make`) from `driver/sizing/sizing.in` and the benches in "
       << "`driver/sizing/`; every number below comes from ngspice on the kit's models (cornerMOSlv.lib, cornerRES.lib). "
       << "The chosen design is written to `driver/sizing.conf`; the full table (every corner, every code) to "
       << "`build/reports/driver-sizing.tsv`. Context: the lecture's termination and driver slides (`../shared/seeds/`).\n\n"
       << "Corners: " << mos.size() << " MOS (" ;
    for (size_t i = 0; i < mos.size(); ++i) md << (i ? ", " : "") << mos[i];
    md << ") x " << resc.size() << " resistor (";
    for (size_t i = 0; i < resc.size(); ++i) md << (i ? ", " : "") << resc[i];
    md << ") x " << temps.size() << " temperatures (";
    for (size_t i = 0; i < temps.size(); ++i) md << (i ? ", " : "") << num_str(temps[i]);
    md << " C) x VDD " << f2(vdds[0]) << " / " << f2(vdds[1]) << " / " << f2(vdds[2]) << " V = " << corners.size()
       << " corners.\n\n"
       << "Operating point: voltage-mode driver into a far-end " << num_str(term) << " ohm termination to VDD/2; pull-up "
       << "measured with the output high (about 3/4 VDD when matched), pull-down with the output low (about 1/4 VDD). "
       << "Impedance = the driver's small-signal slope -dV/dI at that point (+-" << num_str(cf.num("delta_i_ma"))
       << " mA injected at the output). k identical legs into " << num_str(term) << " ohm are simulated as one leg into k x "
       << num_str(term) << " ohm (exact for identical legs).\n\n";
    // resistor choice
    const double rstar = res_at(rc, nom, cr.pd.l);
    const size_t tn = tidx(nom.temp), tlo = 0, thi = temps.size() - 1;
    md << "## Series resistor\n\n"
       << "Measured at " << num_str(cf.num("res_probe_v")) << " V; lengths " << num_str(probe_l[0]) << " and "
       << num_str(probe_l[1]) << " um split each candidate into a body (ohm/um) and a contact (both ends) term. Every "
       << "candidate is compared at the same resistance, the chosen pull-down resistor's " << fmt("%.1f", rstar)
       << " ohm at " << nom.res << ", " << num_str(nom.temp) << " C: spread = max/min over " << resc.size()
       << " resistor corners x " << temps.size() << " temperatures; TC from " << num_str(temps[tlo]) << " to "
       << num_str(temps[thi]) << " C at " << nom.res << ".\n\n"
       << "| type | w um | body ohm/um | contact ohm*um per end | l um for that R | TC ppm/K | spread max/min | "
          "slices n | verdict |\n|---|---|---|---|---|---|---|---|---|\n";
    for (size_t c = 0; c < cands.size(); ++c) {
      const ResCand& k = cands[c];
      double body = k.body.at(nom.res)[tn], contact = k.contact.at(nom.res)[tn];
      double l = (rstar - contact) / body;
      double rmin = 1e30, rmax = 0;
      for (auto& r : resc)
        for (size_t t = 0; t < temps.size(); ++t) {
          double R = k.body.at(r)[t] * l + k.contact.at(r)[t];
          rmin = std::min(rmin, R);
          rmax = std::max(rmax, R);
        }
      auto R = [&](size_t t) { return k.body.at(nom.res)[t] * l + k.contact.at(nom.res)[t]; };
      double tc = (R(thi) / R(tlo) - 1) / (temps[thi] - temps[tlo]) * 1e6;
      md << "| " << k.type << " | " << num_str(k.w) << " | " << f2(body) << " | " << fmt("%.1f", contact / 2 * k.w) << " | "
         << fmt("%.2f", l) << " | " << fmt("%.0f", tc) << " | " << fmt("%.3f", rmax / rmin) << " | "
         << (cres[c].ok ? std::to_string(cres[c].n) : "-") << " | "
         << ((int)c == pick ? "**chosen**" : cres[c].ok ? "meets the goal, more slices or area" : "no: " + cres[c].pd.why)
         << " |\n";
    }
    md << "\nChoice rule: among the "
       << "candidates at least " << num_str(cf.num("res_w_min")) << " um wide (the corners move only the sheet resistance, "
       << "not the width offset, which weighs more on narrow resistors: see `sizing.in`) that meet the goal with a resistor no longer than " << num_str(cf.num("res_l_max"))
       << " um, fewest slices, then least resistor area. rsil's low sheet resistance and large positive TC make the "
       << "legs long and the temperature spread large; rppd's contact term falls with temperature and partly offsets its "
       << "body TC, and it is not scaled by the sheet corner, so a narrower rppd spreads less.\n\n";
    // switch
    md << "## Switches\n\n"
       << "Fingers of the template's widest finger (`tech/gaslice.tmpl`: pmos_finger_wmax " << num_str(sides[0].finger_w)
       << ", nmos_finger_wmax " << num_str(sides[1].finger_w) << " um), L = " << num_str(lp) << " um (pull-up) and "
       << num_str(ln) << " um (pull-down), from `sizing.in` (pu_gate_l, pd_gate_l: a longer L leaks less per unit of "
       << "on-current, for the standby leakage check leak_standby)"
       << " um; the fewest fingers whose on-resistance is at most " << num_str(cf.num("switch_share_max") * 100)
       << " % of the leg at the nominal corner (" << nom.mos << ", " << nom.res << ", " << num_str(nom.temp) << " C, "
       << f2(nom.vdd) << " V).\n\n"
       << "| side | device | fingers | W um | switch share at nominal | switch R per slice ohm (min..max over corners, at the best code) |\n"
       << "|---|---|---|---|---|---|\n";
    for (auto& s : sides) {
      const SideDesign& d = s.name == "pu" ? cr.pu : cr.pd;
      double mn = 1e30, mx = 0;
      for (size_t ci = 0; ci < corners.size(); ++ci) {
        int k = best[s.name][ci].k;
        double r = zsw[s.name][ci][k - 1] * k;
        mn = std::min(mn, r);
        mx = std::max(mx, r);
      }
      int k = best[s.name][nom_ci].k;
      md << "| " << s.name << " | " << s.dev << " | " << d.fingers << " | " << num_str(d.fingers * s.finger_w) << " | "
         << fmt("%.2f", zsw[s.name][nom_ci][k - 1] / z[s.name][nom_ci][k - 1]) << " | " << fmt("%.0f", mn) << " .. "
         << fmt("%.0f", mx) << " |\n";
    }
    // trim
    md << "\n## Slices and trim code\n\n"
       << "n = " << n << " identical slices, each one pull-up and one pull-down leg (" << rc.type << " w = " << num_str(rc.w)
       << " um, l = " << num_str(cr.pu.l) << " / " << num_str(cr.pd.l) << " um); the code is thermometer: k enabled slices "
       << "give Z = Z_leg / k. Why thermometer: every slice stays identical (one tile, matched output routes, the "
       << "segments of the slew control are the same slices); a code step switches exactly one slice, so the trim is "
       << "monotonic and an update cannot glitch; binary-weighted slices would break the single tile and switch many "
       << "slices at a major carry; coarse + fine is only needed when n identical slices cannot reach the LSB, and here "
       << "they can (n <= n_max = " << n_max << "). The LSB at a corner is the step between the two codes around "
       << num_str(target) << " ohm (about " << num_str(target) << "/k).\n\n"
       << "Result over all " << corners.size() << " corners, both sides: mission (some code within " << num_str(tol_m)
       << " LSB) **" << (mission ? "met" : "NOT met") << "**; goal (within " << num_str(tol) << " LSB and LSB <= "
       << num_str(lsb_max) << " ohm) **" << (goal ? "met" : "NOT met") << "**; worst |err|/LSB " << f2(worst_ratio)
       << ", largest LSB " << f2(worst_lsb) << " ohm.\n\n";
    // per (mos,res): codes and worst figures over T and V
    md << "| MOS | res | pu codes | pu worst err ohm | pu max LSB ohm | pd codes | pd worst err ohm | pd max LSB ohm |\n"
       << "|---|---|---|---|---|---|---|---|\n";
    for (size_t mi = 0; mi < mos.size(); ++mi)
      for (size_t ri = 0; ri < resc.size(); ++ri) {
        md << "| " << mos[mi] << " | " << resc[ri];
        for (auto& s : sides) {
          int kmin = 1 << 30, kmax = 0;
          double err = 0, lsb = 0;
          for (size_t p = 0; p < points.size(); ++p) {
            const Best& b = best[s.name][(mi * resc.size() + ri) * points.size() + p];
            kmin = std::min(kmin, b.k);
            kmax = std::max(kmax, b.k);
            err = std::max(err, b.err);
            lsb = std::max(lsb, b.lsb);
          }
          md << " | " << kmin << ".." << kmax << " | " << f2(err) << " | " << f2(lsb);
        }
        md << " |\n";
      }
    // impedance per code: nominal res, 25 C, nominal VDD for each MOS corner, plus min / max over all corners
    int klo = n, khi = 1;
    for (auto& s : sides)
      for (auto& b : best[s.name]) { klo = std::min(klo, b.k); khi = std::max(khi, b.k); }
    klo = std::max(1, klo - 1);
    khi = std::min(n, khi + 1);
    md << "\n## Impedance per code (ohm)\n\nCodes " << klo << ".." << khi << " (the codes any corner uses, +-1). Columns: "
       << "each MOS corner at " << nom.res << ", " << num_str(nom.temp) << " C, " << f2(nom.vdd)
       << " V; then the minimum and maximum over all " << corners.size() << " corners.\n\n";
    for (auto& s : sides) {
      md << "**" << (s.name == "pu" ? "Pull-up" : "Pull-down") << "**\n\n| k |";
      for (auto& m : mos) md << " " << m << " |";
      md << " min | max |\n|---|";
      for (size_t i = 0; i < mos.size() + 2; ++i) md << "---|";
      md << "\n";
      for (int k = klo; k <= khi; ++k) {
        md << "| " << k << " |";
        for (auto& m : mos)
          for (size_t ci = 0; ci < corners.size(); ++ci)
            if (corners[ci].mos == m && corners[ci].res == nom.res && corners[ci].temp == nom.temp &&
                std::fabs(corners[ci].vdd - nom.vdd) < 1e-9)
              md << " " << f2(z[s.name][ci][k - 1]) << " |";
        double mn = 1e30, mx = 0;
        for (size_t ci = 0; ci < corners.size(); ++ci) {
          mn = std::min(mn, z[s.name][ci][k - 1]);
          mx = std::max(mx, z[s.name][ci][k - 1]);
        }
        md << " " << f2(mn) << " | " << f2(mx) << " |\n";
      }
      md << "\n";
    }
    md << "Note for the slices: n segments spaced by T/n (the lecture's slew control) would ask for a delay step far below "
          "one gate delay at this n; the turn-on spacing can step by groups of slices instead.\n";
    write_file(env.root + "/docs/driver-sizing.md", md.str());
  }
  auto secs = [](auto a, auto b) { return std::chrono::duration<double>(b - a).count(); };
  std::printf("[size] %s w=%g, pu l=%g pmos %d x %g, pd l=%g nmos %d x %g, n=%d thermometer; mission %s, goal %s "
              "(worst err/LSB %.2f, max LSB %.2f ohm); characterise %.1f s, search %.1f s, verify %.1f s\n",
              rc.type.c_str(), rc.w, cr.pu.l, cr.pu.fingers, sides[0].finger_w, cr.pd.l, cr.pd.fingers, sides[1].finger_w, n,
              mission ? "met" : "NOT met", goal ? "met" : "NOT met", worst_ratio, worst_lsb, secs(t0, t_char),
              secs(t_char, t_search), secs(t_search, t_verify));
  return mission ? 0 : 1;
}

}  // namespace gsl
