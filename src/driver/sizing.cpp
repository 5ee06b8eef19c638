#include "driver/sizing.h"

#include <algorithm>
#include <array>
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
                   " ngspice -b deck.cir",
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
  std::vector<double> body_c, contact_c;  // the same per corner index (filled for the search)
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


// One leg (switch of f fingers + series resistance R: the resistor and the leg's wiring) of a driver with k
// legs on, behind the shared output bus (bus ohm, in series with the whole array) into a far-end term ohm to
// VDD/2. k identical legs equal one leg into k * (bus + term): operating point by bisection, then the
// small-signal impedance of the whole driver (leg / k + bus) and the switch's part of it.
struct LegZ { double z, zsw, vsw; };
LegZ leg_model(const IV& iv, int f, double R, double vdd, double term, double bus, int k) {
  const double vh = vdd / 2, rs = (term + bus) * k + R;
  // the leg current I solves f * iv(vh - I * rs) = I on [0, vh / rs] (the left side falls as I rises):
  // Newton steps kept inside the bracket, bisection where a step would leave it
  double lo = 0, hi = vh / rs, I = hi / 2;
  for (int it = 0; it < 200; ++it) {
    double vsw = vh - I * rs, g = f * iv.at(vsw) - I;
    if (g == 0) break;
    (g > 0 ? lo : hi) = I;
    double next = I + g / (f * iv.slope(vsw) * rs + 1);
    if (!(next > lo && next < hi)) next = (lo + hi) / 2;
    bool done = std::fabs(next - I) < 1e-13 * (vh / rs);
    I = next;
    if (done) break;
  }
  double vsw = vh - I * rs;
  double rsw = 1.0 / (f * iv.slope(vsw));
  return {(R + rsw) / k + bus, rsw / k, vsw};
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

// best_code for a Z(k) that falls with k (the model's legs): the same result, with the crossing found by
// bisection instead of a walk from k = 1 (the search grades thousands of designs)
Best best_code_mono(const std::function<double(int)>& zk, double target, int kmax) {
  if (kmax < 2 || zk(1) < target || zk(kmax) >= target) return best_code(zk, target, kmax);
  int lo = 1, hi = kmax;  // Z(lo) >= target > Z(hi)
  while (hi - lo > 1) {
    int mid = (lo + hi) / 2;
    (zk(mid) >= target ? lo : hi) = mid;
  }
  Best b;
  double zl = zk(lo), zh = zk(hi);
  b.lsb = zl - zh;
  bool upper = zl - target <= target - zh;
  b.k = upper ? lo : hi;
  b.z = upper ? zl : zh;
  b.err = std::fabs(b.z - target);
  return b;
}

}  // namespace

// One code for both sides (each slice has one enable): the code k of a corner minimises
//   err(k) = max(|Zpu(k) - target| / LSBpu, |Zpd(k) - target| / LSBpd),
// each side's LSB the step between its own two codes around the target (best_code); on a tie the lower code.
// pu / pd: that side's figures at the shared code (k, z, err in ohm, its LSB); single_pu / single_pd: each
// side's own best code, for the record.
Shared best_shared(const std::function<double(int)>& zpu, const std::function<double(int)>& zpd, double target, int kmax,
                   bool mono) {
  auto bc = mono ? best_code_mono : best_code;
  Best bp = bc(zpu, target, kmax), bd = bc(zpd, target, kmax);
  // a non-monotonic side (never seen) would give a step <= 0: grade it as hopeless rather than divide by it
  auto ratio = [](double e, double lsb) { return lsb > 0 ? e / lsb : 1e300; };
  Shared s;
  s.err = 1e300;
  // Z(k) falls with k on both sides, so below both sides' own best codes both errors grow as k falls, and above
  // both they grow as k rises: the minimum lies between the two (inclusive)
  for (int k = std::min(bp.k, bd.k); k <= std::max(bp.k, bd.k); ++k) {
    double e = std::max(ratio(std::fabs(zpu(k) - target), bp.lsb), ratio(std::fabs(zpd(k) - target), bd.lsb));
    if (e < s.err) { s.err = e; s.k = k; }
  }
  auto at = [&](const Best& b, double z) {
    Best r = b;
    r.k = s.k;
    r.z = z;
    r.err = std::fabs(z - target);
    return r;
  };
  s.pu = at(bp, zpu(s.k));
  s.pd = at(bd, zpd(s.k));
  s.single_pu = bp.k;
  s.single_pd = bd.k;
  return s;
}

namespace {

struct Side {  // "pu" (pmos switch) or "pd" (nmos switch)
  std::string name, dev;
  double finger_w;
};

// Z(k) of one side at every corner: [corner][k - 1]
using Table = std::vector<std::vector<double>>;
// the same from the model, each code computed when first asked for (a corner's grading needs a few codes)
struct LazyTable {
  std::function<double(size_t, int)> f;  // (corner, k) -> Z
  Table z;                               // NaN: not computed yet
  double operator()(size_t ci, int k) {
    double& v = z[ci][k - 1];
    if (std::isnan(v)) v = f(ci, k);
    return v;
  }
};

// The shared codes of a design over all corners
struct Summary {
  double worst = 0, lsb = 0;        // worst err(k) in LSB; largest LSB (either side) in ohm
  size_t cworst = 0, cweak = 0, cstrong = 0;
  int kweak = 0, kstrong = 1 << 30;  // highest / lowest shared code over the corners (weakest / strongest corner)
  int n = 0;                         // the smallest multiple of slice_group with code_headroom codes above kweak
  int goal_missed = 0;
  bool mission = true, goal = true;
};

// A design of both legs: switch fingers and resistor lengths (nm), graded on the model
struct Design {
  bool ok = false;
  std::string why;
  int fp = 0, fn = 0;
  long lpu = 0, lpd = 0;
  double share_pu = 0, share_pd = 0;
  int knom = 0;
  Summary m;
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
  const int group = (int)cf.num("slice_group"), head = (int)cf.num("code_headroom");
  if (group < 1 || head < 0) throw std::runtime_error(cf.path + ": slice_group must be >= 1 and code_headroom >= 0");
  const double share_max = cf.num("switch_share_max");
  // layout wiring in series with each leg, and the output bus in series with the whole array (sizing.in)
  const double bus = cf.num("bus_ohm");
  const std::map<std::string, double> wire = {{"pu", cf.num("pu_wire_ohm")}, {"pd", cf.num("pd_wire_ohm")}};
  const std::vector<double> rsh_sweep = cf.nums("rsh_sweep");
  if (rsh_sweep.size() != 3 || rsh_sweep[2] <= 0 || rsh_sweep[1] <= rsh_sweep[0])
    throw std::runtime_error(cf.path + ": rsh_sweep wants <from> <to> <step>");
  const long grid = to_nm(cf.num("res_l_grid"));
  if (grid <= 0) throw std::runtime_error(cf.path + ": res_l_grid must be > 0");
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
  size_t nom_ci = corners.size();
  for (size_t ci = 0; ci < corners.size(); ++ci)
    if (corners[ci].mos == nom.mos && corners[ci].res == nom.res && corners[ci].temp == nom.temp && std::fabs(corners[ci].vdd - nom.vdd) < 1e-9)
      nom_ci = ci;
  if (nom_ci == corners.size()) throw std::runtime_error(cf.path + ": the nominal corner is not one of the corners");
  auto cname = [&](size_t ci) {
    const Corner& c = corners[ci];
    return c.mos + " " + c.res + " " + num_str(c.temp) + " C " + fmt("%.2f", c.vdd) + " V";
  };
  const std::string work = env.build + "/runs/sizing";
  run("rm -rf " + shell_quote(work));  // no run folders of an earlier design (the sweep's folders depend on it)
  mkdirs(work);

  // 1. characterise: resistor candidates per res corner, one switch finger per MOS corner
  std::vector<ResCand> cands;
  for (auto& s : cf.list("res_candidates")) {
    auto c = s.find(':');
    if (c == std::string::npos) throw std::runtime_error(cf.path + ": res_candidates entry '" + s + "' is not type:w");
    cands.push_back({s.substr(0, c), std::stod(s.substr(c + 1)), {}, {}, {}, {}});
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

  // 2. search on the model (switch I-V and resistor data of step 1, wiring and bus added), per resistor
  //    candidate. Both sides share one code, so the legs are designed as a pair: every switch finger pair
  //    (pu, pd); for each, the pull-down resistor from the shortest length whose LSB is at most lsb_max at every
  //    corner up to slice_group nominal codes higher, and for each such length every pull-up length whose best
  //    single code at the nominal corner is the pull-down's (the two sides then coincide there). A length pair
  //    is kept if the shared code meets the mission at every corner, both switch shares at the nominal corner
  //    are at most switch_share_max, and the codes leave code_headroom codes at both ends of n <= n_max. Best
  //    over all pairs: fewest slices n, then the smallest worst error, then the least switch width, then the
  //    shortest resistors.
  auto tidx = [&](double t) { return (size_t)(std::find(temps.begin(), temps.end(), t) - temps.begin()); };
  auto res_at = [&](const ResCand& c, const Corner& k, double l) {
    size_t t = tidx(k.temp);
    return c.body.at(k.res)[t] * l + c.contact.at(k.res)[t];
  };
  // per corner index: each side's switch I-V and each candidate's resistance terms (the search evaluates the
  // model millions of times)
  std::vector<std::array<const IV*, 2>> civ(corners.size());
  for (size_t ci = 0; ci < corners.size(); ++ci) {
    const Corner& k = corners[ci];
    const auto& m = sw.at(pkey(k.mos, k.temp, k.vdd));
    civ[ci] = {&m.at("pu"), &m.at("pd")};
  }
  for (auto& c : cands) {
    c.body_c.resize(corners.size());
    c.contact_c.resize(corners.size());
    for (size_t ci = 0; ci < corners.size(); ++ci) {
      c.body_c[ci] = c.body.at(corners[ci].res)[tidx(corners[ci].temp)];
      c.contact_c[ci] = c.contact.at(corners[ci].res)[tidx(corners[ci].temp)];
    }
  }
  const double wire_s[2] = {wire.at("pu"), wire.at("pd")};
  auto leg_at = [&](const ResCand& c, const Side& s, int f, long lnm, size_t ci, int code) {
    size_t si = (size_t)(&s - sides.data());
    return leg_model(*civ[ci][si], f, c.body_c[ci] * (lnm / 1000.0) + c.contact_c[ci] + wire_s[si], corners[ci].vdd, term, bus, code);
  };
  const long lmin_nm = 500, lmax_nm = to_nm(cf.num("res_l_max"));
  const long gmin = (lmin_nm + grid - 1) / grid, gmax = lmax_nm / grid;  // lengths in grid steps
  // the shortest length (nm, on the grid) of one side whose LSB (single-side best code) is at most lsb_max at
  // every corner; 0 if none up to res_l_max
  auto lsb_len = [&](const ResCand& c, const Side& s, int f) -> long {
    auto ok = [&](long g) {
      for (size_t ci = 0; ci < corners.size(); ++ci)
        if (best_code_mono([&](int code) { return leg_at(c, s, f, g * grid, ci, code).z; }, target, 1000).lsb > lsb_max) return false;
      return true;
    };
    if (gmax < gmin || !ok(gmax)) return 0;
    long lo = gmin, hi = gmax;
    if (ok(lo)) return lo * grid;
    while (hi - lo > 1) {
      long mid = (lo + hi) / 2;
      (ok(mid) ? hi : lo) = mid;
    }
    return hi * grid;
  };
  auto model_table = [&](const ResCand& c, const Side& s, int f, long lnm) {
    LazyTable t;
    const ResCand* cp = &c;
    const Side* sp = &s;
    t.f = [&leg_at, cp, sp, f, lnm](size_t ci, int k) { return leg_at(*cp, *sp, f, lnm, ci, k).z; };
    t.z.assign(corners.size(), std::vector<double>(n_max, std::nan("")));
    return t;
  };
  // the shared code at every corner; zpu, zpd: (corner, k) -> Z; mono: Z falls with k (the model)
  auto shared_all = [&](auto&& zpu, auto&& zpd, int kmax, bool mono) {
    std::vector<Shared> v(corners.size());
    for (size_t ci = 0; ci < corners.size(); ++ci)
      v[ci] = best_shared([&](int k) { return zpu(ci, k); }, [&](int k) { return zpd(ci, k); }, target, kmax, mono);
    return v;
  };
  auto table_at = [](const Table& t) { return [&t](size_t ci, int k) { return t[ci][k - 1]; }; };
  auto summarise = [&](const std::vector<Shared>& v) {
    Summary m;
    for (size_t ci = 0; ci < v.size(); ++ci) {
      const Shared& s = v[ci];
      if (s.err > m.worst) { m.worst = s.err; m.cworst = ci; }
      m.lsb = std::max(m.lsb, std::max(s.pu.lsb, s.pd.lsb));
      if (s.k > m.kweak) { m.kweak = s.k; m.cweak = ci; }
      if (s.k < m.kstrong) { m.kstrong = s.k; m.cstrong = ci; }
      bool g = s.err <= tol && s.pu.lsb <= lsb_max && s.pd.lsb <= lsb_max;
      m.mission = m.mission && s.err <= tol_m;
      m.goal = m.goal && g;
      m.goal_missed += !g;
    }
    m.n = (m.kweak + head + group - 1) / group * group;
    return m;
  };
  // switch share of one leg at the nominal corner, at code k: switch / (switch + resistor + wiring)
  auto share_at = [&](const ResCand& c, const Side& s, int f, long lnm, int k) {
    LegZ z = leg_at(c, s, f, lnm, nom_ci, k);
    return z.zsw / (z.z - bus);
  };
  auto nom_code = [&](const ResCand& c, const Side& s, int f, long lnm) {
    return best_code_mono([&](int k) { return leg_at(c, s, f, lnm, nom_ci, k).z; }, target, n_max).k;
  };
  // a better than b (b may be empty): fewest slices, then the smallest worst error, then the least switch width,
  // then the shortest resistors
  auto better = [&](const Design& a, const Design& b) {
    if (!b.ok) return true;
    if (a.m.n != b.m.n) return a.m.n < b.m.n;
    if (std::fabs(a.m.worst - b.m.worst) > 1e-9) return a.m.worst < b.m.worst;
    double wa = a.fp * sides[0].finger_w + a.fn * sides[1].finger_w, wb = b.fp * sides[0].finger_w + b.fn * sides[1].finger_w;
    if (std::fabs(wa - wb) > 1e-9) return wa < wb;
    if (a.lpu + a.lpd != b.lpu + b.lpd) return a.lpu + a.lpd < b.lpu + b.lpd;
    if (a.lpd != b.lpd) return a.lpd < b.lpd;
    return a.fp < b.fp;
  };
  // the best length pair of one finger pair (why: the reason when there is none)
  auto design_pair = [&](const ResCand& c, int fp, int fn) {
    Design best;
    const Side &pu = sides[0], &pd = sides[1];
    long lpd0 = lsb_len(c, pd, fn), lpu0 = lsb_len(c, pu, fp);
    if (!lpd0 || !lpu0) {
      best.why = "LSB > " + num_str(lsb_max) + " ohm even at l = " + num_str(lmax_nm / 1000.0) + " um";
      return best;
    }
    if (nom_code(c, pu, fp, lpu0) > n_max - head) {
      best.why = "pull-up code at the nominal corner above n_max - code_headroom";
      return best;
    }
    std::map<long, LazyTable> pu_tables;
    std::map<long, int> pu_codes;
    auto pu_code = [&](long g) {
      auto it = pu_codes.find(g);
      return it != pu_codes.end() ? it->second : (pu_codes[g] = nom_code(c, pu, fp, g * grid));
    };
    // mission check, corners in move-to-front order (the corner that failed last is tried first): most length
    // pairs fail, and they fail at a few corners; the answer does not depend on the order
    std::vector<size_t> order(corners.size());
    for (size_t i = 0; i < order.size(); ++i) order[i] = i;
    auto mission_ok = [&](LazyTable& tpu, LazyTable& tpd) {
      for (size_t i = 0; i < order.size(); ++i) {
        size_t ci = order[i];
        Shared sh = best_shared([&](int k) { return tpu(ci, k); }, [&](int k) { return tpd(ci, k); }, target, n_max, true);
        if (!(sh.err <= tol_m)) {
          std::rotate(order.begin(), order.begin() + i, order.begin() + i + 1);
          return false;
        }
      }
      return true;
    };
    int k0_first = 0, n_share = 0, n_mission = 0, n_room = 0;
    for (long gd = lpd0 / grid; gd <= gmax; ++gd) {
      const int k0 = nom_code(c, pd, fn, gd * grid);
      // the nominal code needs the headroom below n_max, and the range is slice_group codes above the first
      // nominal code that both sides reach; longer resistors only raise it
      if (k0 > n_max - head || (k0_first && k0 > k0_first + group)) break;
      // the nominal best code rises with the length: the pull-up lengths (>= its own LSB length) with code k0
      long a = lpu0 / grid, b = gmax;
      if (pu_code(a) > k0 || pu_code(b) < k0) continue;
      if (!k0_first) k0_first = k0;
      if (pu_code(a) < k0) {  // first length with code >= k0
        long lo = a, hi = b;
        while (hi - lo > 1) {
          long mid = (lo + hi) / 2;
          (pu_code(mid) >= k0 ? hi : lo) = mid;
        }
        a = hi;
      }
      if (pu_code(b) > k0) {  // last length with code <= k0
        long lo = a, hi = b;
        while (hi - lo > 1) {
          long mid = (lo + hi) / 2;
          (pu_code(mid) <= k0 ? lo : hi) = mid;
        }
        b = lo;
      }
      LazyTable tpd = model_table(c, pd, fn, gd * grid);
      // both single codes are k0 at the nominal corner, so the shared code there is k0
      const double share_pd = share_at(c, pd, fn, gd * grid, k0);
      for (long gu = a; gu <= b; ++gu) {
        if (pu_code(gu) != k0) continue;
        Design d;
        d.knom = k0;
        d.share_pu = share_at(c, pu, fp, gu * grid, k0);
        d.share_pd = share_pd;
        if (d.share_pu > share_max || d.share_pd > share_max) { ++n_share; continue; }
        auto it = pu_tables.find(gu);
        if (it == pu_tables.end()) it = pu_tables.emplace(gu, model_table(c, pu, fp, gu * grid)).first;
        if (!mission_ok(it->second, tpd)) { ++n_mission; continue; }
        d.m = summarise(shared_all(it->second, tpd, n_max, true));
        if (!d.m.mission || d.m.n > n_max || d.m.kstrong < head + 1) { ++n_room; continue; }
        d.ok = true;
        d.fp = fp;
        d.fn = fn;
        d.lpu = gu * grid;
        d.lpd = gd * grid;
        if (better(d, best)) best = d;
      }
    }
    if (!best.ok)
      best.why = !k0_first ? "the two sides reach no common nominal code below n_max - code_headroom"
                 : n_mission + n_room == 0 ? "switch share > switch_share_max at every length pair"
                 : n_room == 0 ? "no length pair meets the mission with one shared code"
                               : "no length pair leaves the code headroom within n_max";
    return best;
  };
  // finger pairs in order of total switch width
  std::vector<std::pair<int, int>> pairs;
  for (int fp = 1; fp <= fmax; ++fp)
    for (int fn = 1; fn <= fmax; ++fn) pairs.push_back({fp, fn});
  auto width = [&](const std::pair<int, int>& p) { return p.first * sides[0].finger_w + p.second * sides[1].finger_w; };
  std::stable_sort(pairs.begin(), pairs.end(), [&](const std::pair<int, int>& a, const std::pair<int, int>& b) {
    return width(a) < width(b) - 1e-9;
  });
  // the fewest fingers per side whose share alone is met (at the side's own LSB length): the cost of the
  // shared code is the width above this
  auto fewest_for_share = [&](const ResCand& c, const Side& s) {
    for (int f = 1; f <= fmax; ++f) {
      long l = lsb_len(c, s, f);
      if (l && share_at(c, s, f, l, nom_code(c, s, f, l)) <= share_max) return f;
    }
    return 0;
  };
  // per candidate: the design; the fewest fingers per side for the share alone; how many finger pairs have a
  // design, and the narrowest of them (um of switch per slice)
  struct CandResult { Design d; int f_share_pu = 0, f_share_pd = 0, pairs_kept = 0; double width_least = 0; };
  std::vector<CandResult> cres(cands.size());
  for (size_t c = 0; c < cands.size(); ++c) {
    CandResult& r = cres[c];
    if (cands[c].w < cf.num("res_w_min")) { r.d.why = "w < res_w_min"; continue; }
    // a candidate whose resistor cannot reach the LSB even with the widest switches is out at once
    if (!lsb_len(cands[c], sides[0], fmax) || !lsb_len(cands[c], sides[1], fmax)) {
      r.d.why = "LSB > " + num_str(lsb_max) + " ohm even at l = " + num_str(lmax_nm / 1000.0) + " um";
      continue;
    }
    r.f_share_pu = fewest_for_share(cands[c], sides[0]);
    r.f_share_pd = fewest_for_share(cands[c], sides[1]);
    // every finger pair, jobs at a time; the best design over them (fewest slices, smallest worst error, least
    // switch width); the reason of the widest pair when none has a design
    std::vector<Design> found(pairs.size());
    std::vector<std::function<void()>> st;
    for (size_t p = 0; p < pairs.size(); ++p)
      st.push_back([&, c, p]() { found[p] = design_pair(cands[c], pairs[p].first, pairs[p].second); });
    parallel(st, jobs);
    for (auto& d : found)
      if (d.ok) {
        if (better(d, r.d)) r.d = d;
        double w = d.fp * sides[0].finger_w + d.fn * sides[1].finger_w;
        r.width_least = r.pairs_kept++ ? std::min(r.width_least, w) : w;
      }
    if (!r.d.ok) r.d.why = found.back().why;
  }
  int pick = -1;
  for (size_t c = 0; c < cands.size(); ++c) {
    if (!cres[c].d.ok) continue;
    auto area = [&](size_t i) { return cands[i].w * (cres[i].d.lpu + cres[i].d.lpd); };
    if (pick < 0 || cres[c].d.m.n < cres[pick].d.m.n || (cres[c].d.m.n == cres[pick].d.m.n && area(c) < area(pick))) pick = (int)c;
  }
  if (pick < 0) {
    std::fprintf(stderr, "sizing: no candidate meets the mission with one shared code within the limits of %s\n", cf.path.c_str());
    for (size_t c = 0; c < cands.size(); ++c) std::fprintf(stderr, "  %s w=%g: %s\n", cands[c].type.c_str(), cands[c].w, cres[c].d.why.c_str());
    return 1;
  }
  const ResCand& rc = cands[pick];
  const Design& dz = cres[pick].d;
  const double lpu_um = dz.lpu / 1000.0, lpd_um = dz.lpd / 1000.0;
  const int fp = dz.fp, fn = dz.fn;
  auto t_search = std::chrono::steady_clock::now();

  // 3. verify: the chosen legs (with their wiring, behind the bus) for every code up to n_max at every corner,
  //    one ngspice run per (MOS, res) corner. z[side][corner index][k-1], zsw likewise.
  const int ksim = n_max;
  std::map<std::string, Table> z, zsw;
  for (auto& s : sides) {
    z[s.name].assign(corners.size(), std::vector<double>(ksim, 0));
    zsw[s.name].assign(corners.size(), std::vector<double>(ksim, 0));
  }
  Vars legs_common{{"LP", num_str(lp)}, {"LN", num_str(ln)}, {"RTYPE", rc.type}, {"RW", num_str(rc.w)},
                   {"RLPU", num_str(lpu_um)}, {"RLPD", num_str(lpd_um)},
                   {"RWPU", num_str(wire.at("pu"))}, {"RWPD", num_str(wire.at("pd"))},
                   {"WP", num_str(fp * sides[0].finger_w)}, {"NGP", std::to_string(fp)},
                   {"WN", num_str(fn * sides[1].finger_w)}, {"NGN", std::to_string(fn)}};
  // one leg block entry: code k, name suffix i; the single-leg equivalent of k legs: bus and termination x k
  auto leg_item = [&](const std::string& i, int k) {
    return Vars{{"I", i}, {"K", std::to_string(k)}, {"RT", num_str(term * k)}, {"RB", fmt("%.6g", bus * k)}, {"GM", fmt("%.6g", dI / k)}};
  };
  tasks.clear();
  for (size_t mi = 0; mi < mos.size(); ++mi)
    for (size_t ri = 0; ri < resc.size(); ++ri)
      tasks.push_back([&, mi, ri]() {
        std::string dir = work + "/legs_" + mos[mi] + "_" + resc[ri];
        std::map<std::string, std::vector<Vars>> blocks;
        std::string vecs;
        for (auto& s : sides)
          for (int k = 1; k <= ksim; ++k) {
            std::string i = s.name + std::to_string(k);
            blocks[s.name].push_back(leg_item(i, k));
            vecs += " v(t" + i + ") i(vm" + i + ") v(x" + i + ")";
          }
        for (size_t p = 0; p < points.size(); ++p)
          blocks["point"].push_back({{"T", num_str(points[p].temp)}, {"V", fmt("%.3f", points[p].vdd)},
                                     {"FILE", "p" + std::to_string(p) + ".dat"}});
        Vars common = legs_common;
        common["MOS"] = mos[mi];
        common["RES"] = resc[ri];
        common["VECS"] = vecs;
        run_ngspice(env, dir, expand(leg_tmpl, common, blocks));
        for (size_t p = 0; p < points.size(); ++p) {
          auto cols = read_wrdata(dir + "/p" + std::to_string(p) + ".dat");
          size_t ci = (mi * resc.size() + ri) * points.size() + p;
          for (auto& s : sides)
            for (int k = 1; k <= ksim; ++k) {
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

  // 4. grade every corner from the simulated table: one shared code per corner; n from the headroom
  Summary sm = summarise(shared_all(table_at(z["pu"]), table_at(z["pd"]), ksim, false));
  const int n = sm.n;
  if (n > n_max) {
    std::fprintf(stderr, "sizing: the weakest corner (%s) needs code %d; with %d codes of headroom and slices in groups of %d, "
                 "n = %d > n_max = %d\n", cname(sm.cweak).c_str(), sm.kweak, head, group, n, n_max);
    return 1;
  }
  const std::vector<Shared> best = shared_all(table_at(z["pu"]), table_at(z["pd"]), n, false);
  sm = summarise(best);
  const bool headroom_ok = n - sm.kweak >= head && sm.kstrong - 1 >= head;
  const bool mission = sm.mission && headroom_ok, goal = sm.goal;
  const Shared& bnom = best[nom_ci];
  const bool nom_coincide = bnom.single_pu == bnom.single_pd;
  // corners by shared error, worst first (ties: corner order)
  std::vector<size_t> order(corners.size());
  for (size_t i = 0; i < order.size(); ++i) order[i] = i;
  std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return best[a].err > best[b].err; });

  // 4b. resistor spread: at the nominal MOS corner, the sheet resistance scaled by f relative to the nominal
  //     resistor corner (both resistors' lengths x f: the rppd body scales exactly as its sheet resistance, the
  //     contact term not, as in the kit's resistor corners), every code 1..n, in ngspice; the range of f around 1
  //     over which the shared code stays within tol_lsb_mission (and tol_lsb).
  const long nf = std::lround((rsh_sweep[1] - rsh_sweep[0]) / rsh_sweep[2]);
  std::vector<double> facs;
  for (long i = 0; i <= nf; ++i) facs.push_back(rsh_sweep[0] + i * rsh_sweep[2]);
  std::vector<Shared> fbest(facs.size());
  std::vector<char> fdone(facs.size(), 0);
  size_t f_one = 0;
  for (size_t i = 0; i < facs.size(); ++i)
    if (std::fabs(facs[i] - 1) < std::fabs(facs[f_one] - 1)) f_one = i;
  {
    // codes simulated per factor: a window of pad codes around both sides' single codes that the model predicts
    // (lengths x f); the grading checks that the window holds each side's crossing of the target
    const int pad = 3;
    auto window = [&](size_t fi) {
      int kp = nom_code(rc, sides[0], fp, std::lround(dz.lpu * facs[fi]));
      int kd = nom_code(rc, sides[1], fn, std::lround(dz.lpd * facs[fi]));
      int w0 = std::max(1, std::min(kp, kd) - pad), w1 = std::min(n, std::max(kp, kd) + pad);
      return std::make_pair(std::min(w0, std::max(1, w1 - 1)), w1);
    };
    // one deck for a few factors (ngspice slows down more than linearly with the deck size)
    auto run_factors = [&](const std::vector<size_t>& fis) {
      std::string dir = work + "/rsh_" + std::to_string(fis.front());
      std::map<std::string, std::vector<Vars>> blocks;
      std::string vecs;
      std::map<size_t, std::pair<int, int>> win;
      for (size_t fi : fis) {
        win[fi] = window(fi);
        for (auto& s : sides)
          for (int k = win[fi].first; k <= win[fi].second; ++k) {
            std::string i = "f" + std::to_string(fi) + s.name + std::to_string(k);
            Vars it = leg_item(i, k);
            it["RLPU"] = fmt("%.6g", lpu_um * facs[fi]);
            it["RLPD"] = fmt("%.6g", lpd_um * facs[fi]);
            blocks[s.name].push_back(it);
            vecs += " v(t" + i + ") i(vm" + i + ")";
          }
      }
      blocks["point"].push_back({{"T", num_str(nom.temp)}, {"V", fmt("%.3f", nom.vdd)}, {"FILE", "p.dat"}});
      Vars common = legs_common;
      common["MOS"] = nom.mos;
      common["RES"] = nom.res;
      common["VECS"] = vecs;
      run_ngspice(env, dir, expand(leg_tmpl, common, blocks));
      auto cols = read_wrdata(dir + "/p.dat");
      for (size_t fi : fis) {
        const int w0 = win[fi].first, w1 = win[fi].second;
        std::map<std::string, std::vector<double>> zz;
        for (auto& s : sides) {
          for (int k = w0; k <= w1; ++k) {
            std::string i = "f" + std::to_string(fi) + s.name + std::to_string(k);
            auto &vt = cols["v(t" + i + ")"], &im = cols["i(vm" + i + ")"];
            if (vt.size() != 3 || im.size() != 3) throw std::runtime_error("leg " + i + " missing in " + dir);
            zz[s.name].push_back(-(vt[2] - vt[0]) / (im[2] - im[0]) / k);
          }
          auto& v = zz[s.name];
          if ((w0 > 1 && v.front() < target) || (w1 < n && v.back() >= target))
            throw std::runtime_error("resistor spread sweep: codes " + std::to_string(w0) + ".." + std::to_string(w1) +
                                     " miss the " + s.name + " crossing of the target at f = " + fmt("%.3f", facs[fi]) + " (" + dir + ")");
        }
        // codes outside the window: above / below the target (Z falls with k), never chosen
        auto side_z = [&](const std::vector<double>& v) {
          return [&v, w0, w1](int k) { return k < w0 ? 1e30 : k > w1 ? -1e30 : v[k - w0]; };
        };
        fbest[fi] = best_shared(side_z(zz["pu"]), side_z(zz["pd"]), target, n, true);
        fdone[fi] = 1;
      }
    };
    // outward from f = 1, a round of decks at a time, each side until its first factor outside tol_lsb_mission
    const size_t chunk = 3;
    auto side_open = [&](bool down) {
      long i = (long)f_one;
      while (i >= 0 && i < (long)facs.size() && fdone[i] && fbest[i].err <= tol_m) i += down ? -1 : 1;
      return i >= 0 && i < (long)facs.size() && !fdone[i];
    };
    long dn = (long)f_one, up = (long)f_one + 1;
    for (bool first = true; first || side_open(true) || side_open(false); first = false) {
      std::vector<size_t> todo;
      bool od = first || side_open(true), ou = first || side_open(false);
      size_t each = chunk * (size_t)std::max(1, jobs) / ((od && ou) ? 2 : 1);
      for (size_t j = 0; od && j < std::max(each, chunk) && dn >= 0; ++j) todo.push_back((size_t)dn--);
      for (size_t j = 0; ou && j < std::max(each, chunk) && up < (long)facs.size(); ++j) todo.push_back((size_t)up++);
      if (todo.empty()) break;
      tasks.clear();
      for (size_t t0 = 0; t0 < todo.size(); t0 += chunk)
        tasks.push_back([&, t0]() {
          std::vector<size_t> fis(todo.begin() + t0, todo.begin() + std::min(todo.size(), t0 + chunk));
          run_factors(fis);
        });
      parallel(tasks, jobs);
    }
  }
  // the contiguous range around f = 1 within tol (sweep indices lo..hi); edge = the sweep's own end
  struct Range { size_t lo = 0, hi = 0; bool ok = false; };
  auto range_within = [&](double t) {
    Range r;
    if (!fdone[f_one] || !(fbest[f_one].err <= t)) return r;
    r.ok = true;
    r.lo = r.hi = f_one;
    while (r.lo > 0 && fdone[r.lo - 1] && fbest[r.lo - 1].err <= t) --r.lo;
    while (r.hi + 1 < facs.size() && fdone[r.hi + 1] && fbest[r.hi + 1].err <= t) ++r.hi;
    return r;
  };
  const Range cov_m = range_within(tol_m), cov_g = range_within(tol);
  // the kit's own resistor corners, as sheet factors of the chosen resistor's body at the nominal temperature
  const size_t tn = tidx(nom.temp);
  std::map<std::string, double> kit_factor;
  for (auto& r : resc) kit_factor[r] = rc.body.at(r)[tn] / rc.body.at(nom.res)[tn];
  auto t_cover = std::chrono::steady_clock::now();

  auto f2 = [](double x) { return fmt("%.2f", x); };
  auto side_fig = [&](const Best& b) { return f2(b.z) + " ohm (" + f2(b.lsb > 0 ? b.err / b.lsb : 1e9) + " LSB)"; };
  auto corner_line = [&](size_t ci) {
    const Shared& s = best[ci];
    return cname(ci) + ": code " + std::to_string(s.k) + ", pu " + side_fig(s.pu) + ", pd " + side_fig(s.pd);
  };

  // 5. outputs
  // 5a. the full table
  {
    std::ostringstream o;
    o << "# gaslice driver sizing, every corner (generated by build/gaslice size). Rows:\n"
      << "# <side> mos res temp vdd code z_ohm zswitch_ohm           codes 1..n of each side (wiring and bus included)\n"
      << "# best <side> mos res temp vdd code z_ohm err_ohm lsb_ohm   the corner's ONE shared code, that side at it\n"
      << "# shared mos res temp vdd code err_lsb pu_err_lsb pd_err_lsb pu_single_code pd_single_code\n"
      << "# headroom <weakest|strongest> mos res temp vdd code codes_of_headroom   (n - code; code - 1)\n"
      << "# rsh factor code err_lsb pu_z_ohm pd_z_ohm   nominal MOS corner, sheet resistance x factor\n";
    for (auto& s : sides)
      for (size_t ci = 0; ci < corners.size(); ++ci) {
        const Corner& c = corners[ci];
        std::string key = s.name + "\t" + c.mos + "\t" + c.res + "\t" + num_str(c.temp) + "\t" + fmt("%.2f", c.vdd);
        for (int k = 1; k <= n; ++k)
          o << key << "\t" << k << "\t" << fmt("%.3f", z[s.name][ci][k - 1]) << "\t" << fmt("%.3f", zsw[s.name][ci][k - 1]) << "\n";
        const Best& b = s.name == "pu" ? best[ci].pu : best[ci].pd;
        o << "best\t" << key << "\t" << b.k << "\t" << fmt("%.3f", b.z) << "\t" << fmt("%.3f", b.err) << "\t" << fmt("%.3f", b.lsb) << "\n";
      }
    auto ckey = [&](size_t ci) {
      const Corner& c = corners[ci];
      return c.mos + "\t" + c.res + "\t" + num_str(c.temp) + "\t" + fmt("%.2f", c.vdd);
    };
    for (size_t ci = 0; ci < corners.size(); ++ci) {
      const Shared& s = best[ci];
      o << "shared\t" << ckey(ci) << "\t" << s.k << "\t" << fmt("%.3f", s.err) << "\t" << fmt("%.3f", s.pu.err / s.pu.lsb) << "\t"
        << fmt("%.3f", s.pd.err / s.pd.lsb) << "\t" << s.single_pu << "\t" << s.single_pd << "\n";
    }
    o << "headroom\tweakest\t" << ckey(sm.cweak) << "\t" << sm.kweak << "\t" << n - sm.kweak << "\n"
      << "headroom\tstrongest\t" << ckey(sm.cstrong) << "\t" << sm.kstrong << "\t" << sm.kstrong - 1 << "\n";
    // the factors of the mission range and the first one outside it on each side (the sweep may have run more,
    // depending on -j: not written, so the table does not depend on it)
    size_t r0 = cov_m.ok ? (cov_m.lo > 0 ? cov_m.lo - 1 : 0) : f_one, r1 = cov_m.ok ? std::min(facs.size() - 1, cov_m.hi + 1) : f_one;
    for (size_t fi = r0; fi <= r1; ++fi) {
      if (!fdone[fi]) continue;
      const Shared& s = fbest[fi];
      o << "rsh\t" << fmt("%.3f", facs[fi]) << "\t" << s.k << "\t" << fmt("%.3f", s.err) << "\t" << fmt("%.3f", s.pu.z) << "\t"
        << fmt("%.3f", s.pd.z) << "\n";
    }
    mkdirs(env.build + "/reports");
    write_file(env.build + "/reports/driver-sizing.tsv", o.str());
  }
  // 5b. the design, for the segment cells
  {
    std::ostringstream o;
    o << "# gaslice driver design: GENERATED by `build/gaslice size` from driver/sizing/sizing.in and the kit's\n"
      << "# models (do not edit; docs/driver-sizing.md explains it). Lengths in um, resistances in ohm.\n"
      << "target_ohm       " << num_str(target) << "\n"
      << "term_ohm         " << num_str(term) << "        # operating point: far-end termination to VDD/2\n"
      << "slices           " << n << "        # n identical slices (a multiple of slice_group " << group
      << "); each one pull-up and one pull-down segment\n"
      << "code             thermometer   # code k = number of enabled slices (1..n), one enable per slice: pull-up and pull-down share k\n"
      << "res_type         " << rc.type << "\n"
      << "res_w            " << num_str(rc.w) << "\n"
      << "pu_res_l         " << num_str(lpu_um) << "\n"
      << "pd_res_l         " << num_str(lpd_um) << "\n"
      << "pu_pmos_fingers  " << fp << "\n"
      << "pu_pmos_finger_w " << num_str(sides[0].finger_w) << "\n"
      << "pu_pmos_w        " << num_str(fp * sides[0].finger_w) << "\n"
      << "pd_nmos_fingers  " << fn << "\n"
      << "pd_nmos_finger_w " << num_str(sides[1].finger_w) << "\n"
      << "pd_nmos_w        " << num_str(fn * sides[1].finger_w) << "\n"
      << "pu_pmos_l        " << num_str(lp) << "        # switch gate length (driver/sizing/sizing.in pu_gate_l)\n"
      << "pd_nmos_l        " << num_str(ln) << "\n"
      << "code_nominal     " << bnom.k << "        # the one shared code at " << cname(nom_ci) << "\n"
      << "# headroom (sizing.in code_headroom " << head << "): weakest corner " << cname(sm.cweak) << " code " << sm.kweak << ", "
      << n - sm.kweak << " codes above it; strongest corner " << cname(sm.cstrong) << " code " << sm.kstrong << ", "
      << sm.kstrong - 1 << " codes below it\n"
      << "# shared code over all " << corners.size() << " corners: mission (within " << num_str(tol_m) << " LSB) "
      << (sm.mission ? "met" : "NOT met") << ", goal (within " << num_str(tol) << " LSB) " << (goal ? "met" : "NOT met")
      << (goal ? "" : " at " + std::to_string(sm.goal_missed) + " corners") << "; worst " << f2(sm.worst) << " LSB at " << cname(sm.cworst)
      << "\n";
    write_file(env.root + "/driver/sizing.conf", o.str());
  }
  // 5c. the report
  {
    std::ostringstream md;
    md << "# Driver sizing from the kit's models\n\n"
       << "Generated by `build/gaslice size` (also run by `make`) from `driver/sizing/sizing.in` and the benches in "
       << "`driver/sizing/`; every number below comes from ngspice on the kit's models (cornerMOSlv.lib, cornerRES.lib). "
       << "The chosen design is written to `driver/sizing.conf`; the full table (every corner, every code, the shared "
       << "code per corner, the headroom and the resistor-spread sweep) to `build/reports/driver-sizing.tsv`. Context: the "
       << "lecture's termination and driver slides (`../shared/seeds/`).\n\n"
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
       << num_str(term) << " ohm (exact for identical legs).\n\n"
       << "Layout wiring (from the R+C extraction of the segments, `sizing.in`): every leg has " << num_str(wire.at("pu"))
       << " ohm (pull-up) / " << num_str(wire.at("pd")) << " ohm (pull-down) of wiring in series, and the whole array "
       << num_str(bus) << " ohm of shared output bus to the pad: Z(k) = Z_leg / k + " << num_str(bus)
       << " ohm, in the model of the search and in every ngspice bench (the single-leg bench carries the bus as k x "
       << num_str(bus) << " ohm). The wiring is a fixed resistance (its temperature coefficient is not modelled).\n\n";
    // resistor choice
    const double rstar = res_at(rc, nom, lpd_um);
    const size_t tlo = 0, thi = temps.size() - 1;
    md << "## Series resistor\n\n"
       << "Measured at " << num_str(cf.num("res_probe_v")) << " V; lengths " << num_str(probe_l[0]) << " and "
       << num_str(probe_l[1]) << " um split each candidate into a body (ohm/um) and a contact (both ends) term. Every "
       << "candidate is compared at the same resistance, the chosen pull-down resistor's " << fmt("%.1f", rstar)
       << " ohm at " << nom.res << ", " << num_str(nom.temp) << " C: spread = max/min over " << resc.size()
       << " resistor corners x " << temps.size() << " temperatures; TC from " << num_str(temps[tlo]) << " to "
       << num_str(temps[thi]) << " C at " << nom.res << ". Slices n: the search's (model) for that candidate.\n\n"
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
         << (cres[c].d.ok ? std::to_string(cres[c].d.m.n) : "-") << " | "
         << ((int)c == pick ? "**chosen**" : cres[c].d.ok ? "meets the mission, more slices or area" : "no: " + cres[c].d.why)
         << " |\n";
    }
    md << "\nChoice rule: among the "
       << "candidates at least " << num_str(cf.num("res_w_min")) << " um wide (the corners move only the sheet resistance, "
       << "not the width offset, which weighs more on narrow resistors: see `sizing.in`) whose legs meet the mission with one "
       << "shared code and a resistor no longer than " << num_str(cf.num("res_l_max"))
       << " um, fewest slices, then least resistor area. rsil's low sheet resistance and large positive TC make the "
       << "legs long and the temperature spread large; rppd's contact term falls with temperature and partly offsets its "
       << "body TC, and it is not scaled by the sheet corner, so a narrower rppd spreads less.\n\n";
    // the legs as a pair
    const CandResult& cp = cres[pick];
    md << "## Legs: one code for both sides\n\n"
       << "Each slice has one enable, so the pull-up and the pull-down of a corner use the same code k. The two legs are "
       << "therefore sized as a pair: switch fingers of the template's widest finger (`tech/gaslice.tmpl`: pmos_finger_wmax "
       << num_str(sides[0].finger_w) << ", nmos_finger_wmax " << num_str(sides[1].finger_w) << " um) at L = " << num_str(lp)
       << " um (pull-up) and " << num_str(ln) << " um (pull-down), from `sizing.in` (pu_gate_l, pd_gate_l: a longer L leaks "
       << "less per unit of on-current, for the standby leakage check leak_standby); resistor lengths on a " << num_str(grid)
       << " nm grid (`res_l_grid`). Search (on a model built from the measured switch I-V and resistor data, then "
       << "verified in ngspice below): every finger pair up to `fingers_max` = " << fmax << " on each side; for each, the "
       << "pull-down resistor from the shortest length whose LSB is at most " << num_str(lsb_max) << " ohm at every corner up to "
       << "the length whose nominal code is " << group << " codes higher, and for each such length every pull-up length whose "
       << "best single code at the nominal corner (" << cname(nom_ci) << ") is the pull-down's (so the two coincide there); a "
       << "length pair is kept if the shared code meets the mission at every corner, each switch is at most "
       << num_str(share_max * 100) << " % of its leg at the nominal corner (`switch_share_max`) and the codes leave the "
       << "headroom below. Best: fewest slices, then the smallest worst error over the " << corners.size()
       << " corners, then the least switch width, then the shortest resistors.\n\n"
       << "| side | device | fingers | W um | resistor l um | wiring ohm | switch share at nominal | fingers for the share alone | "
          "switch R per slice ohm (min..max over corners, at the shared code) |\n|---|---|---|---|---|---|---|---|---|\n";
    for (auto& s : sides) {
      bool up = s.name == "pu";
      double mn = 1e30, mx = 0;
      for (size_t ci = 0; ci < corners.size(); ++ci) {
        int k = best[ci].k;
        double r = zsw[s.name][ci][k - 1] * k;
        mn = std::min(mn, r);
        mx = std::max(mx, r);
      }
      int k = bnom.k, f = up ? fp : fn, fs = up ? cp.f_share_pu : cp.f_share_pd;
      double share = zsw[s.name][nom_ci][k - 1] / (z[s.name][nom_ci][k - 1] - bus);
      md << "| " << s.name << " | " << s.dev << " | " << f << " | " << num_str(f * s.finger_w) << " | "
         << num_str(up ? lpu_um : lpd_um) << " | " << num_str(wire.at(s.name)) << " | " << fmt("%.2f", share) << " | "
         << (fs ? std::to_string(fs) : "-") << " | " << fmt("%.0f", mn) << " .. " << fmt("%.0f", mx) << " |\n";
    }
    {
      const int kept = cp.pairs_kept;
      const double w_least = cp.width_least;
      md << "\nOf the " << pairs.size() << " finger pairs, " << kept << " have a length pair that meets the mission with one "
         << "shared code (the narrowest: " << num_str(w_least) << " um of switch per slice, pull-up and pull-down together); the "
         << "switch share limit is " << (std::max(dz.share_pu, dz.share_pd) < share_max - 0.02 ? "not what binds: the mismatch "
            "between the sides over the corners is, and it falls as the switches grow" : "binding") << ".\n";
      double extra_p = (fp - cp.f_share_pu) * sides[0].finger_w, extra_n = (fn - cp.f_share_pd) * sides[1].finger_w;
      md << "\nCost of the shared code in switch width: the fewest fingers meeting `switch_share_max` alone would be "
         << cp.f_share_pu << " (pull-up) / " << cp.f_share_pd << " (pull-down); the design has " << fp << " / " << fn
         << ", that is " << num_str(extra_p) << " um more PMOS and " << num_str(extra_n)
         << " um more NMOS gate width per slice (" << num_str((extra_p + extra_n) * n) << " um over the " << n
         << " slices), which the predriver drives and the pad sees as drain capacitance.\n\n";
    }
    // pu - pd at the shared code per MOS corner, nominal resistor, temperature and supply
    md << "Balance: at the nominal corner the pull-up's best single code is " << bnom.single_pu << " and the pull-down's "
       << bnom.single_pd << (nom_coincide ? " (they coincide)" : " (**they do not coincide** in ngspice)")
       << "; the shared code is " << bnom.k << ". The MOS corners skew the two sides (mos_sf: slow NMOS, fast PMOS; mos_fs the "
       << "reverse), at " << nom.res << ", " << num_str(nom.temp) << " C, " << f2(nom.vdd) << " V:\n\n"
       << "| MOS | shared code | pu ohm | pd ohm | pu - pd ohm | pu - pd in LSB | err LSB |\n|---|---|---|---|---|---|---|\n";
    for (auto& m : mos)
      for (size_t ci = 0; ci < corners.size(); ++ci)
        if (corners[ci].mos == m && corners[ci].res == nom.res && corners[ci].temp == nom.temp && std::fabs(corners[ci].vdd - nom.vdd) < 1e-9) {
          const Shared& s = best[ci];
          double d = s.pu.z - s.pd.z;
          md << "| " << m << " | " << s.k << " | " << f2(s.pu.z) << " | " << f2(s.pd.z) << " | " << fmt("%+.2f", d) << " | "
             << fmt("%+.2f", d / ((s.pu.lsb + s.pd.lsb) / 2)) << " | " << f2(s.err) << " |\n";
        }
    // trim
    md << "\n## Slices and trim code\n\n"
       << "n = " << n << " identical slices, each one pull-up and one pull-down leg (" << rc.type << " w = " << num_str(rc.w)
       << " um, l = " << num_str(lpu_um) << " / " << num_str(lpd_um) << " um) and ONE enable; the code is thermometer: k "
       << "enabled slices give Z = Z_leg / k + bus on both sides. Why thermometer: every slice stays identical (one tile, matched "
       << "output routes, the segments of the slew control are the same slices); a code step switches exactly one slice, so "
       << "the trim is monotonic and an update cannot glitch; binary-weighted slices would break the single tile and switch "
       << "many slices at a major carry; coarse + fine is only needed when n identical slices cannot reach the LSB, and here "
       << "they can (n <= n_max = " << n_max << ").\n\n"
       << "n: the smallest multiple of `slice_group` = " << group << " (the array floorplan places slices in mirrored row "
       << "pairs of 2 columns) that leaves `code_headroom` = " << head << " codes above the weakest corner's shared code, "
       << "with " << head << " codes below the strongest corner's. Headroom: weakest corner " << cname(sm.cweak) << " code "
       << sm.kweak << ", " << n - sm.kweak << " codes above it (n = " << n << "); strongest corner " << cname(sm.cstrong)
       << " code " << sm.kstrong << ", " << sm.kstrong - 1 << " codes below it"
       << (headroom_ok ? "" : " (**headroom NOT met**)") << ".\n\n"
       << "Grading: at each corner one code k for both sides, the k minimising err(k) = max(|Zpu(k) - " << num_str(target)
       << "| / LSBpu, |Zpd(k) - " << num_str(target) << "| / LSBpd); a side's LSB is the step between its two codes around "
       << num_str(target) << " ohm (about " << num_str(target) << "/k). Mission: err <= " << num_str(tol_m) << " at every "
       << "corner; goal: err <= " << num_str(tol) << " and both LSBs <= " << num_str(lsb_max) << " ohm at every corner.\n\n"
       << "Result over all " << corners.size() << " corners, one shared code: mission **" << (mission ? "met" : "NOT met")
       << "**; goal **" << (goal ? "met" : "NOT met") << "**"
       << (goal ? "" : " (missed at " + std::to_string(sm.goal_missed) + " of " + std::to_string(corners.size()) + " corners)")
       << "; worst err " << f2(sm.worst) << " LSB, largest LSB " << f2(sm.lsb) << " ohm.\n\n";
    {
      size_t nlist = goal ? 5 : std::min<size_t>(10, (size_t)sm.goal_missed);
      md << (goal ? "Worst corners:\n\n" : "Corners that miss the goal, worst first" +
                                               std::string(sm.goal_missed > 10 ? " (the 10 worst of " + std::to_string(sm.goal_missed) + ")" : "") +
                                               ":\n\n");
      for (size_t i = 0; i < nlist && i < order.size(); ++i)
        md << "- " << corner_line(order[i]) << "; err " << f2(best[order[i]].err) << " LSB\n";
      md << "\n";
    }
    md << "Per MOS and resistor corner (over the 3 temperatures x 3 supplies): the shared codes, the worst err, and each "
          "side's worst error at the shared code.\n\n"
       << "| MOS | res | shared codes | worst err LSB | pu worst err ohm (LSB) | pd worst err ohm (LSB) | max LSB ohm pu / pd | goal missed |\n"
       << "|---|---|---|---|---|---|---|---|\n";
    for (size_t mi = 0; mi < mos.size(); ++mi)
      for (size_t ri = 0; ri < resc.size(); ++ri) {
        int kmin = 1 << 30, kmax = 0, missed = 0;
        double err = 0, epu = 0, epd = 0, rpu = 0, rpd = 0, lpu = 0, lpd = 0;
        for (size_t p = 0; p < points.size(); ++p) {
          const Shared& s = best[(mi * resc.size() + ri) * points.size() + p];
          kmin = std::min(kmin, s.k);
          kmax = std::max(kmax, s.k);
          err = std::max(err, s.err);
          if (s.pu.err > epu) { epu = s.pu.err; rpu = s.pu.err / s.pu.lsb; }
          if (s.pd.err > epd) { epd = s.pd.err; rpd = s.pd.err / s.pd.lsb; }
          lpu = std::max(lpu, s.pu.lsb);
          lpd = std::max(lpd, s.pd.lsb);
          missed += !(s.err <= tol && s.pu.lsb <= lsb_max && s.pd.lsb <= lsb_max);
        }
        md << "| " << mos[mi] << " | " << resc[ri] << " | " << kmin << ".." << kmax << " | " << f2(err) << " | " << f2(epu) << " ("
           << f2(rpu) << ") | " << f2(epd) << " (" << f2(rpd) << ") | " << f2(lpu) << " / " << f2(lpd) << " | " << missed << " of "
           << points.size() << " |\n";
      }
    // resistor spread
    auto fr = [&](size_t i) { return fmt("%.2f", facs[i]); };
    auto edge = [&](const Range& r, bool low) {
      size_t i = low ? r.lo : r.hi;
      bool at_end = low ? i == 0 : i + 1 == facs.size();
      if (at_end) return std::string(" (the end of the sweep: it covers at least this)");
      size_t j = low ? i - 1 : i + 1;
      const Shared& b = fbest[j];
      std::string why = b.k >= n || b.k <= 1 ? "the codes run out" : "the two sides drift apart, one code no longer fits both";
      return " (at " + fr(j) + ": code " + std::to_string(b.k) + ", pu " + side_fig(b.pu) + ", pd " + side_fig(b.pd) + ": " + why + ")";
    };
    md << "\n## Poly-resistance spread covered by the code range\n\n"
       << "At the nominal MOS corner (" << nom.mos << ", " << num_str(nom.temp) << " C, " << f2(nom.vdd) << " V) the sheet "
       << "resistance of both resistors is scaled by f relative to " << nom.res << " (f = " << fmt("%.2f", rsh_sweep[0]) << " .. "
       << fmt("%.2f", rsh_sweep[1]) << " in steps of " << fmt("%.2f", rsh_sweep[2]) << ", `rsh_sweep`): in the leg bench both "
       << "resistor lengths are multiplied by f, which scales the rppd body exactly as its sheet resistance does (the kit's "
       << "rppd: body = rsh x l / w_eff, the contact term rz / w apart, unscaled, as in its resistor corners); one shared code "
       << "in 1.." << n << " as above (simulated: the codes within 3 of both sides' codes that the model predicts for that f; "
       << "the run checks that they hold each side's crossing of " << num_str(target) << " ohm).\n\n";
    if (cov_m.ok)
      md << "Some code within " << num_str(tol_m) << " LSB for f = **" << fr(cov_m.lo) << " .. " << fr(cov_m.hi) << "**, i.e. "
         << fmt("%+.0f", (facs[cov_m.lo] - 1) * 100) << " % .. " << fmt("%+.0f", (facs[cov_m.hi] - 1) * 100) << " %; below"
         << edge(cov_m, true) << ", above" << edge(cov_m, false) << ".\n";
    else
      md << "At f = 1 no code is within " << num_str(tol_m) << " LSB (**the range is empty**).\n";
    if (cov_g.ok)
      md << "Within " << num_str(tol) << " LSB (the goal's tolerance): f = " << fr(cov_g.lo) << " .. " << fr(cov_g.hi) << ".\n";
    else
      md << "Within " << num_str(tol) << " LSB: not even at f = 1.\n";
    md << "\nThe lecture's passive-termination slide gives the usual spread of poly resistors over process and temperature "
          "(`../shared/seeds/002_2ae5dd277a555742.txt`, lines 65-67: +-30 %, f = 0.70 .. 1.30): the code range covers ";
    if (cov_m.ok) {
      bool lo_ok = facs[cov_m.lo] <= 0.70 + 1e-9, hi_ok = facs[cov_m.hi] >= 1.30 - 1e-9;
      md << (lo_ok && hi_ok ? "all of it" : !lo_ok && !hi_ok ? "neither end of it" : lo_ok ? "its low end but not its high end" : "its high end but not its low end");
    } else {
      md << "none of it";
    }
    md << " at this MOS corner. The kit's own resistor corners move the sheet resistance of the chosen resistor by only ";
    for (size_t i = 0; i < resc.size(); ++i)
      md << (i ? ", " : "") << resc[i] << " x " << fmt("%.3f", kit_factor[resc[i]]);
    md << " (body at " << num_str(nom.temp) << " C), which is what the " << corners.size() << " corners above cover; the "
       << "temperature moves it further (TC in the resistor table).\n";
    // impedance per code: nominal res, 25 C, nominal VDD for each MOS corner, plus min / max over all corners
    int klo = std::max(1, sm.kstrong - 1), khi = std::min(n, sm.kweak + 1);
    md << "\n## Impedance per code (ohm)\n\nCodes " << klo << ".." << khi << " (the codes any corner uses, +-1), wiring and bus "
       << "included. Columns: each MOS corner at " << nom.res << ", " << num_str(nom.temp) << " C, " << f2(nom.vdd)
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
  std::printf("[size] %s w=%g, pu l=%g pmos %d x %g, pd l=%g nmos %d x %g, n=%d thermometer, one code per slice (nominal %d, "
              "weakest %d, strongest %d); mission %s, goal %s (worst err/LSB %.2f, max LSB %.2f ohm); rsh covered %s..%s; "
              "characterise %.1f s, search %.1f s, verify %.1f s, spread sweep %.1f s\n",
              rc.type.c_str(), rc.w, lpu_um, fp, sides[0].finger_w, lpd_um, fn, sides[1].finger_w, n, bnom.k, sm.kweak, sm.kstrong,
              mission ? "met" : "NOT met", goal ? "met" : "NOT met", sm.worst, sm.lsb,
              cov_m.ok ? fmt("%.2f", facs[cov_m.lo]).c_str() : "-", cov_m.ok ? fmt("%.2f", facs[cov_m.hi]).c_str() : "-",
              secs(t0, t_char), secs(t_char, t_search), secs(t_search, t_verify), secs(t_verify, t_cover));
  return mission ? 0 : 1;
}

}  // namespace gsl
