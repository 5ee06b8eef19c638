#include "checks/checks.h"
#include "core/run.h"
#include "driver/sizing.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <future>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>
#include <thread>

namespace gsl {

namespace fs = std::filesystem;

// ---------------------------------------------------------------- small helpers

// shell quoting, file and process helpers are the core's (src/core/run.h)
static std::string q(const std::string& s) { return shell_quote(s); }
static std::string absp(const std::string& p) { return fs::absolute(p).lexically_normal().string(); }
static std::string slurp(const std::string& p) { return read_file(p); }
static void spit(const std::string& p, const std::string& s) { write_file(p, s); }
static std::vector<std::string> lines_of(const std::string& s) {
  std::vector<std::string> v;
  std::istringstream is(s);
  std::string l;
  while (std::getline(is, l)) v.push_back(l);
  return v;
}
static std::vector<std::string> words(const std::string& s) { return split_words(s); }
static std::string lower(std::string s) {
  for (auto& c : s) c = (char)std::tolower((unsigned char)c);
  return s;
}
// Run "cmd" in cwd with stdout+stderr to log; returns the exit code.
// TMPDIR=cwd: the kit's PCell library (loaded by every klayout started with the kit's KLAYOUT_PATH)
// writes and reads back <tmp>/<module>_pre.py, a race when checks run in parallel with a shared /tmp.
static int sh(const std::string& cmd, const std::string& cwd, const std::string& log) {
  return run("cd " + q(cwd) + " && export TMPDIR=" + q(cwd) + " && " + cmd, log);
}
// Run and capture stdout (stderr to the log file if given).
static std::string capture(const std::string& cmd, int* rc = nullptr) {
  std::string out;
  ToolSlot slot;
  FILE* p = popen(slot.wrap(cmd).c_str(), "r");
  if (!p) return out;
  char buf[4096];
  size_t n;
  while ((n = fread(buf, 1, sizeof buf, p)) > 0) out.append(buf, n);
  int st = pclose(p);
  if (rc) *rc = (st != -1 && WIFEXITED(st)) ? WEXITSTATUS(st) : -1;
  return out;
}
static std::string tail_lines(const std::string& s, const std::string& key, size_t maxn = 3) {
  std::string o;
  size_t n = 0;
  for (auto& l : lines_of(s))
    if (l.find(key) != std::string::npos && n++ < maxn) o += (o.empty() ? "" : " | ") + l;
  return o;
}

struct Clock {
  std::chrono::steady_clock::time_point t0 = std::chrono::steady_clock::now();
  double s() const {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  }
};

static std::string checks_dir(const Env& e) { return e.root + "/checks"; }
static std::string klayout_path(const Env& e) { return e.kit + "/libs.tech/klayout"; }
static std::string py(const Env& e) { return "KLAYOUT_PATH=" + q(klayout_path(e)) + " " + q(e.python); }

static std::string tap_gds_for(const Env& env, const std::string& gds) {
  std::string near = fs::path(absp(gds)).parent_path().string() + "/gsl_tap.gds";
  if (fs::exists(near)) return near;
  return absp(env.build + "/gds/gsl_tap.gds");
}

static CheckResult failed(const std::string& name, const std::string& why, double t = 0) {
  CheckResult r;
  r.name = name;
  r.pass = false;
  r.figure = "not run";
  r.detail = why;
  r.seconds = t;
  return r;
}

// ---------------------------------------------------------------- input validation

static bool looks_like_gds(const std::string& p) {
  std::ifstream f(p, std::ios::binary);
  unsigned char h[4] = {0, 0, 0, 0};
  f.read((char*)h, 4);
  // first record: HEADER, length 6, record type 0x00, data type 0x02
  return f.gcount() == 4 && h[0] == 0x00 && h[1] == 0x06 && h[2] == 0x00 && h[3] == 0x02;
}

// inspect_gds.py on a file that passed the cheap header test; name may be empty (top cells only)
static std::string inspect(const std::string& gds, const std::string& name, int& rc) {
  Env env = Env::detect("");
  return capture(q(env.python) + " " + q(checks_dir(env) + "/inspect_gds.py") + " gds=" + q(absp(gds)) + " name=" + q(name) +
                     " grid_nm=5 2>&1",
                 &rc);
}

static bool file_problem(const std::string& gds, std::string& why) {
  if (!fs::exists(gds)) why = "no such file " + gds;
  else if (fs::file_size(gds) == 0) why = gds + " is empty";
  else if (!looks_like_gds(gds)) why = gds + " is not a GDS stream file (no HEADER record)";
  return !why.empty();
}

bool gds_top_cells(const std::string& gds, std::vector<std::string>& tops, std::string& why) {
  if (file_problem(gds, why)) return false;
  int rc = 0;
  std::string out = inspect(gds, "", rc);
  bool seen = false;
  for (auto& l : lines_of(out)) {
    auto w = words(l);
    if (w.empty()) continue;
    if (w[0] == "error") { why = gds + ": " + l.substr(6); return false; }
    if (w[0] == "tops") { seen = true; tops.assign(w.begin() + 1, w.end()); }
  }
  if (!seen) why = "cannot inspect " + gds + " (inspect_gds.py rc " + std::to_string(rc) + "): " + out.substr(0, 300);
  return seen;
}

InputProblem validate_input(const CellSpec& spec, const std::string& gds) {
  InputProblem p;
  auto bad = [&](const std::string& r) { p.bad = true; p.reason = r; return p; };
  std::string why;
  if (file_problem(gds, why)) return bad(why);
  int rc = 0;
  std::string out = inspect(gds, spec.name, rc);
  std::set<std::string> labels;
  std::vector<std::string> tops;
  bool has_cell = false, seen = false;
  long shapes = -1;
  std::string offgrid;
  for (auto& l : lines_of(out)) {
    auto w = words(l);
    if (w.empty()) continue;
    if (w[0] == "error") return bad(gds + ": " + l.substr(6));
    if (w[0] == "tops") { seen = true; tops.assign(w.begin() + 1, w.end()); }
    if (w[0] == "has_cell" && w.size() > 1) has_cell = w[1] == "1";
    if (w[0] == "shapes" && w.size() > 1) shapes = std::stol(w[1]);
    if (w[0] == "label" && w.size() > 2) {
      // text on a */25 (label) purpose, or TEXT 63/0 is not a pin label
      if (w[1].size() > 3 && w[1].substr(w[1].size() - 3) == "/25") labels.insert(w[2]);
    }
    if (w[0] == "offgrid" && w.size() > 1 && w[1] != "0")
      offgrid = w[1] + " shape(s) off the 5 nm grid, first at (" + w[2] + ", " + w[3] + ") um";
    if (w[0] == "boundary" && w.size() == 5) {
      p.has_boundary = true;
      p.width_um = std::stod(w[3]) - std::stod(w[1]);
      p.height_um = std::stod(w[4]) - std::stod(w[2]);
    }
  }
  if (!seen) return bad("cannot inspect " + gds + " (inspect_gds.py rc " + std::to_string(rc) + "): " + out.substr(0, 300));
  if (!has_cell) {
    std::string t;
    for (auto& s : tops) t += " " + s;
    return bad(gds + " has no cell named " + spec.name + " (top cells:" + t + ")");
  }
  if (shapes <= 0) return bad(gds + ": cell " + spec.name + " is empty");
  std::vector<std::string> need = spec.pins;
  for (auto s : {spec.vdd, spec.vss})
    if (std::find(need.begin(), need.end(), s) == need.end()) need.push_back(s);
  std::string missing;
  for (auto& n : need)
    if (!labels.count(n)) missing += " " + n;
  if (!missing.empty()) return bad(gds + ": pin(s) without a text label on a */25 layer:" + missing);
  if (!offgrid.empty()) return bad(gds + ": " + offgrid);
  return p;
}

// ---------------------------------------------------------------- flat test layouts

// the template's row height (um), for the checks that step through an array's rows
static double row_h_um(const Env& env) {
  Template t;
  t.load(env.root + "/tech/gaslice.tmpl");
  return t.num("row_height");
}

static std::string build_flat(const CellSpec& spec, const Env& env, const std::string& gds,
                              const std::string& dir, std::string& err) {
  fs::create_directories(dir);
  std::string out = dir + "/" + spec.name + ".gds";
  std::string cmd = py(env) + " " + q(checks_dir(env) + "/tapped.py") + " mode=tapped name=" + q(spec.name) +
                    " tap=" + q(tap_gds_for(env, gds)) + " out=" + q(out);
  if (spec.kind == "tap")
    cmd += " taps_only=1";  // tap | tap
  else
    cmd += " cell=" + q(absp(gds));
  if (spec.fp_rows > 1)  // an array of mirrored row pairs: a tap at both ends of every row
    cmd += " rows=" + std::to_string(spec.fp_rows) + " row_h=" + fmt("%.3f", row_h_um(env));
  int rc = sh(cmd, dir, dir + "/tapped.log");
  if (rc != 0 || !fs::exists(out)) {
    err = "building tap|cell|tap failed (rc " + std::to_string(rc) + "): " + slurp(dir + "/tapped.log").substr(0, 300);
    return "";
  }
  return out;
}

// ---------------------------------------------------------------- DRC

// spans (optional): a file of "cell <name> <x0> <x1>" lines (tapped.py kit_abut); drc_count.txt then also
// holds the errors per cell
static CheckResult drc_check(const std::string& flat, const std::string& top, const Env& env,
                             const std::string& dir, double dx_um = 0, const std::string& spans = "") {
  Clock c;
  CheckResult r;
  r.name = "drc";
  fs::create_directories(dir);
  std::string deck = env.kit + "/libs.tech/klayout/tech/drc/run_drc.py";
  int rc = sh(q(env.python) + " " + q(deck) + " --path=" + q(flat) + " --topcell=" + q(top) +
                  " --no_density --run_dir=" + q(dir + "/out"),
              dir, dir + "/drc.log");
  int crc = 0;
  std::string cnt = capture(q(env.python) + " " + q(checks_dir(env) + "/drc_count.py") + " " + q(dir + "/out") + " " + fmt("%.3f", dx_um) +
                                (spans.empty() ? "" : " " + q(spans)),
                            &crc);
  spit(dir + "/drc_count.txt", cnt);
  long total = -1;
  std::string rules, first;
  for (auto& l : lines_of(cnt)) {
    auto w = words(l);
    if (w.size() >= 2 && w[0] == "total") total = std::stol(w[1]);
    if (w.size() >= 3 && w[0] == "rule") rules += (rules.empty() ? "" : ", ") + w[1] + " x" + w[2];
    if (w.size() >= 5 && w[0] == "first")
      first = "first " + w[1] + " in cell " + w[2] + " at (" + w[3] + ", " + w[4] + ") um";
  }
  r.seconds = c.s();
  if (total < 0) {
    r.pass = false;
    r.figure = "no result";
    r.detail = "run_drc.py rc " + std::to_string(rc) + ", no _full.lyrdb; see " + dir + "/drc.log";
    return r;
  }
  r.figure = std::to_string(total) + " errors";
  // run_drc.py exits 1 on violations, other codes mean the run itself broke
  r.pass = total == 0 && rc == 0;
  if (total > 0)
    r.detail = rules + "; " + first;
  else if (rc != 0)
    r.detail = "run_drc.py rc " + std::to_string(rc) + " with an empty report; see " + dir + "/drc.log";
  return r;
}

// ---------------------------------------------------------------- LVS

// Multi-finger devices: the kit deck runs Netlist.simplify on both netlists by default, and simplify
// already includes combine_devices, which merges parallel MOS (same D/G/S/B nets, same L) by adding W.
// So single-finger fingers drawn with shared diffusion against a CDL line "w=1.48u ng=2" match
// without --combine_devices, and the total W is still compared exactly: measured on the kit's
// sg13g2_inv_2 (2 fingers) between taps, the CDL "w=1.48u ng=2" and a CDL with two separate
// w=0.74u devices pass, while w=0.74u (half width) fails, with and without --combine_devices.
// The flag changes nothing, so it is not passed. ng itself is not compared by the deck (a layout
// with the right total W but another finger count passes), so run_cell_checks adds a finger check
// on Magic's per-finger extraction (finger_mismatch) to the "lvs" result.
static CheckResult lvs_check(const std::string& flat, const std::string& top, const std::string& cdl,
                             const Env& env, const std::string& dir) {
  Clock c;
  CheckResult r;
  r.name = "lvs";
  fs::create_directories(dir);
  std::string deck = env.kit + "/libs.tech/klayout/tech/lvs/run_lvs.py";
  std::string out = dir + "/out";
  fs::remove_all(out);
  int rc = sh(q(env.python) + " " + q(deck) + " --layout=" + q(flat) + " --netlist=" + q(absp(cdl)) +
                  " --topcell=" + q(top) + " --run_dir=" + q(out),
              dir, dir + "/lvs.log");
  std::string stem = fs::path(flat).stem().string();
  std::string log = slurp(out + "/" + stem + ".log");
  bool congrats = log.find("Congratulations! Netlists match.") != std::string::npos;
  std::string db = out + "/" + stem + ".lvsdb";
  std::string grade = fs::exists(db) ? capture(q(env.python) + " " + q(checks_dir(env) + "/lvs_grade.py") + " " + q(db) + " 2>&1")
                                     : std::string("error no lvsdb\nall_match 0\n");
  spit(dir + "/lvs_grade.txt", grade);
  bool all_match = grade.find("all_match 1") != std::string::npos;
  r.seconds = c.s();
  // run_lvs.py exits 0 on a mismatch and its summary says PASS even after a crash: require all three
  r.pass = rc == 0 && congrats && all_match;
  r.figure = r.pass ? "match" : "mismatch";
  if (!r.pass) {
    std::string why;
    if (rc != 0) why += "run_lvs.py rc " + std::to_string(rc) + "; ";
    if (!congrats) {
      std::string e = tail_lines(log, "ERROR", 2);
      why += "no 'Netlists match' in log" + (e.empty() ? std::string() : " (" + e.substr(0, 300) + ")") + "; ";
    }
    std::string m;
    for (auto& l : lines_of(grade))
      if (l.rfind("  ", 0) == 0 || l.rfind("error", 0) == 0 ||
          (l.rfind("pair", 0) == 0 && l.find(" Match") == std::string::npos))
        m += (m.empty() ? "" : "; ") + l.substr(l.find_first_not_of(' '));
    if (m.size() > 600) m = m.substr(0, 600) + "...";
    r.detail = why + m + " [" + dir + "]";
  }
  return r;
}

// ---------------------------------------------------------------- Magic extraction


static long spice_nm(const std::string& v) {  // "0.74u", "740n", "1u"
  if (v.empty()) return 0;
  double scale = 1e3;
  std::string n = v;
  char u = (char)std::tolower((unsigned char)n.back());
  if (u == 'u') { n.pop_back(); scale = 1e3; }
  else if (u == 'n') { n.pop_back(); scale = 1.0; }
  else if (u == 'm') { n.pop_back(); scale = 1e6; }
  else scale = 1e9;  // plain metres
  try { return std::lround(std::stod(n) * scale); } catch (...) { return 0; }
}
static std::string finger_key(const std::string& model, long w, long l) {
  return model + " w=" + std::to_string(w) + "n l=" + std::to_string(l) + "n";
}


// Magic writes the coupling capacitors of a netlist in the order of a hash table keyed by memory
// addresses, and each one's two nodes in either order: the same layout extracted from a folder with a
// longer path came out with the same capacitors in another order (measured 2026-12-16: every cell with
// more than one coupling cap). ngspice then orders its matrix differently, takes slightly different
// time steps, and an energy integral over those steps moved in the 4th digit (up to 7e-4 relative on
// gsl_ebufn_4), so a Liberty characterised on it was not reproducible. Here every C line gets its two
// nodes in name order, the C lines are sorted by (nodes, value) and renumbered C0.., in the place of
// the first one; every other line stays as Magic wrote it (devices were already in a stable order).
// The raw output is kept beside it as cell.magic.spice.
static std::string canonical_caps(const std::string& s) {
  std::vector<std::string> out, caps;
  size_t at = std::string::npos;
  for (auto& l : lines_of(s)) {
    auto w = words(l);
    if (w.size() >= 4 && (w[0][0] == 'C' || w[0][0] == 'c')) {
      if (at == std::string::npos) at = out.size();
      std::string a = w[1], b = w[2];
      if (b < a) std::swap(a, b);
      std::string rest;
      for (size_t i = 3; i < w.size(); ++i) rest += " " + w[i];
      caps.push_back(a + " " + b + rest);
      continue;
    }
    out.push_back(l);
  }
  std::sort(caps.begin(), caps.end());
  std::vector<std::string> named;
  for (size_t i = 0; i < caps.size(); ++i) named.push_back("C" + std::to_string(i) + " " + caps[i]);
  if (at != std::string::npos) out.insert(out.begin() + (long)at, named.begin(), named.end());
  std::string o;
  for (auto& l : out) o += l + "\n";
  return o;
}

// The kit's poly resistor models (libs.tech/ngspice/models/resistors_mod.lib, subckt rppd / rsil) carry a
// switch for extracted netlists: with postsim=1 each head's contact resistance (rqrc) leaves the model,
// because the extraction's network already holds the contacts. Set on every poly resistor of an R+C
// netlist, so a head is counted once.
static std::string postsim_resistors(const std::string& s) {
  std::string o;
  for (auto& l : lines_of(s)) {
    auto w = words(l);
    bool res = w.size() >= 5 && (w[0][0] == 'X' || w[0][0] == 'x') && (w[4] == "rppd" || w[4] == "rsil" || w[4] == "rhigh");
    o += l + (res ? " postsim=1" : "") + "\n";
  }
  return o;
}

static bool extract(const std::string& flat, const std::string& top, const Env& env, const std::string& dir,
                    Netlist& nl, std::string& err, bool rc = false) {
  fs::create_directories(dir);
  std::string tcl = dir + "/run.tcl";
  spit(tcl, "set gsl_gds {" + flat + "}\nset gsl_top {" + top + "}\nset gsl_dir {" + dir +
                "}\nset gsl_out {cell.spice}\nset gsl_rc " + (rc ? "1" : "0") + "\nsource {" + checks_dir(env) + "/extract.tcl}\n");
  std::string rcfile = env.kit + "/libs.tech/magic/ihp-sg13g2.magicrc";
  fs::remove(dir + "/cell.spice");
  // no wall-clock limit: a check never fails because the machine is slow
  int mrc = sh("magic -dnull -noconsole -rcfile " + q(rcfile) + " " + q(tcl) + " </dev/null", dir, dir + "/magic.log");
  nl.path = dir + "/cell.spice";
  if (slurp(nl.path).empty()) {
    err = "Magic extraction wrote no netlist (rc " + std::to_string(mrc) + "); see " + dir + "/magic.log";
    return false;
  }
  std::string raw = slurp(nl.path);
  spit(dir + "/cell.magic.spice", raw);
  spit(nl.path, rc ? postsim_resistors(canonical_caps(raw)) : canonical_caps(raw));
  nl.rc = rc;
  if (rc) {  // every port where its pin label is (checks/rc_ports.py: Magic roots a net at its lowest tile)
    std::string resext = dir + "/" + top + "_x.res.ext";
    int prc = 0;
    std::string out = capture(q(env.python) + " " + q(checks_dir(env) + "/rc_ports.py") + " spice=" + q(nl.path) + " resext=" + q(resext) +
                              " gds=" + q(flat) + " 2>&1", &prc);
    spit(dir + "/rc_ports.txt", out);
    if (prc != 0 || out.find("moved ") == std::string::npos) {
      err = "checks/rc_ports.py failed on " + nl.path + ": " + out.substr(0, 300);
      return false;
    }
  }
  return parse_netlist(nl.path, nl, err);
}

bool extract_unit_cell(const Env& env, const std::string& tile, const std::string& dir_in, Netlist& nl, std::string& err) {
  std::string dir = absp(dir_in);
  fs::create_directories(dir + "/tmp");
  std::string gds = dir + "/gsl_unit.gds";
  int rc = sh("TMPDIR=" + q(dir + "/tmp") + " KLAYOUT_PATH=" + q(klayout_path(env)) + " klayout -zz -r " + q(env.root + "/klayout/gen_array.py") +
                  " -rd name=gsl_unit -rd slice=" + q(env.build + "/gds/" + tile + ".gds") + " -rd place=" + q(env.build + "/place/" + tile + ".json") +
                  " -rd rows=1 -rd cols=1 -rd rules=" + q(env.rules_json()) + " -rd out=" + q(gds),
              dir, dir + "/gen.log");
  if (rc != 0 || !fs::exists(gds) || slurp(dir + "/gen.log").find("ERROR") != std::string::npos) {
    err = "drawing the unit cell failed; see " + dir + "/gen.log";
    return false;
  }
  CellSpec spec;
  spec.name = "gsl_unit";
  spec.kind = "array";
  std::string flat = build_flat(spec, env, gds, dir + "/flat", err);
  if (flat.empty()) return false;
  return extract(flat, "gsl_unit", env, dir + "/ext", nl, err, true);
}

// Reads an extracted netlist written by extract(): one subckt, its ports, device and finger counts.
bool parse_netlist(const std::string& path, Netlist& nl, std::string& err) {
  nl.path = path;
  std::string s = slurp(path);
  if (s.empty()) { err = "no netlist " + path; return false; }
  // join continuation lines
  std::string joined;
  for (auto& l : lines_of(s)) {
    if (!l.empty() && l[0] == '+') joined += " " + l.substr(1);
    else joined += "\n" + l;
  }
  bool in = false;
  for (auto& l : lines_of(joined)) {
    auto w = words(l);
    if (w.empty()) continue;
    std::string w0 = lower(w[0]);
    if (w0 == ".subckt" && w.size() >= 2) {
      if (!nl.subckt.empty()) { err = "extracted netlist has more than one subckt: " + nl.path; return false; }
      nl.subckt = w[1];
      nl.ports.assign(w.begin() + 2, w.end());
      in = true;
    } else if (w0 == ".ends") {
      in = false;
    } else if (in && w0[0] == 'r') {
      nl.wires++;  // Magic writes devices as X lines; R lines are the wiring of an R+C extraction
    } else if (in && (w0[0] == 'x' || w0[0] == 'm' || w0[0] == 'd' || w0[0] == 'q')) {
      nl.devices++;
      if (w.size() >= 6 && w[5].find("mos") != std::string::npos) {
        long wn = 0, ln = 0;
        for (size_t i = 6; i < w.size(); ++i) {
          std::string k = lower(w[i]);
          if (k.rfind("w=", 0) == 0) wn = spice_nm(k.substr(2));
          if (k.rfind("l=", 0) == 0) ln = spice_nm(k.substr(2));
        }
        nl.fingers[finger_key(w[5], wn, ln)]++;
      }
    }
  }
  if (nl.subckt.empty()) { err = "no .subckt in " + nl.path; return false; }
  return true;
}

// ---------------------------------------------------------------- model vectors (Icarus Verilog)


// Runs the cell's Verilog model for every input combination (input k = bit k of the vector index)
// and returns what the model gives; nothing is hand-typed.
bool model_vectors(const CellSpec& spec, const std::string& dir, std::vector<Vec>& vv, std::string& err) {
  fs::create_directories(dir);
  size_t n = spec.inputs.size();
  if (n > 12) { err = "too many inputs for exhaustive simulation"; return false; }
  std::ostringstream tb;
  tb << "`timescale 1ns/1ps\nmodule gsl_tb;\n";
  if (n) tb << "  reg [" << n - 1 << ":0] v;\n";
  for (auto& o : spec.outputs) tb << "  wire o_" << o << ";\n";
  tb << "  " << spec.name << " dut (";
  bool first = true;
  for (size_t k = 0; k < n; ++k) { tb << (first ? "" : ", ") << "." << spec.inputs[k] << "(v[" << k << "])"; first = false; }
  for (auto& o : spec.outputs) { tb << (first ? "" : ", ") << "." << o << "(o_" << o << ")"; first = false; }
  tb << ");\n  integer i;\n  initial begin\n";
  tb << "    for (i = 0; i < " << (1u << n) << "; i = i + 1) begin\n";
  if (n) tb << "      v = i;\n";
  tb << "      #1;\n      $display(\"VEC";
  for (size_t k = 0; k < n; ++k) tb << " %b";
  for (size_t k = 0; k < spec.outputs.size(); ++k) tb << " %b";
  tb << "\"";
  for (size_t k = 0; k < n; ++k) tb << ", v[" << k << "]";
  for (auto& o : spec.outputs) tb << ", o_" << o;
  tb << ");\n    end\n    $finish;\n  end\nendmodule\n";
  spit(dir + "/tb.v", tb.str());
  int rc = sh("iverilog -g2012 -s gsl_tb -o tb.vvp tb.v " + q(absp(spec.verilog())), dir, dir + "/iverilog.log");
  if (rc != 0) { err = "iverilog failed on " + spec.verilog() + ": " + slurp(dir + "/iverilog.log").substr(0, 300); return false; }
  rc = sh("vvp -n tb.vvp", dir, dir + "/vvp.log");
  vv.clear();
  for (auto& l : lines_of(slurp(dir + "/vvp.log"))) {
    auto w = words(l);
    if (w.empty() || w[0] != "VEC") continue;
    if (w.size() != 1 + n + spec.outputs.size()) continue;
    Vec v;
    for (size_t k = 0; k < n + spec.outputs.size(); ++k) {
      int b = w[1 + k] == "1" ? 1 : w[1 + k] == "0" ? 0 : -1;
      (k < n ? v.in : v.out).push_back(b);
    }
    vv.push_back(v);
  }
  if (vv.size() != (1u << n)) { err = "Verilog model printed " + std::to_string(vv.size()) + " vectors, expected " + std::to_string(1u << n); return false; }
  return true;
}

// ---------------------------------------------------------------- ngspice

struct Corner {
  std::string name, mos, res;
  double vdd, temp;
};
static const Corner kTT{"tt", "mos_tt", "res_typ", 1.20, 25};
static const Corner kSS{"ss", "mos_ss", "res_wcs", 1.08, 125};

// Instance line by pin name (Magic's port order differs from the CDL's).
static bool dut_line(const CellSpec& spec, const Netlist& nl, std::string& line, std::string& err) {
  std::set<std::string> ins(spec.inputs.begin(), spec.inputs.end()), outs(spec.outputs.begin(), spec.outputs.end());
  line = "Xdut";
  std::set<std::string> seen;
  for (auto& p : nl.ports) {
    std::string node;
    if (p == spec.vdd || p == spec.drv_vdd) node = "vdd";  // the driver's own supply at the same voltage
    else if (p == spec.vss || p == spec.drv_vss) node = "vss";
    else if (ins.count(p)) node = "in_" + p;
    else if (outs.count(p)) node = "out_" + p;
    else { err = "extracted subckt port '" + p + "' is not a pin of " + spec.cdl(); return false; }
    seen.insert(p);
    line += " " + node;
  }
  std::string missing;
  std::vector<std::string> need = spec.pins;
  for (auto s : {spec.vdd, spec.vss})
    if (std::find(need.begin(), need.end(), s) == need.end()) need.push_back(s);
  for (auto& p : need)
    if (!seen.count(p)) missing += " " + p;
  if (!missing.empty()) { err = "pin(s) not ports of the extracted netlist (unlabelled or not connected?):" + missing; return false; }
  line += " " + nl.subckt;
  return true;
}

static std::string deck_head(const Corner& c, const Netlist& nl, const std::string& title,
                             const std::string& rshunt = "1e12") {
  std::ostringstream d;
  d << "* gaslice " << title << " corner " << c.name << "\n"
    << ".lib cornerMOSlv.lib " << c.mos << "\n"
    << ".lib cornerRES.lib " << c.res << "\n"
    << ".include " << nl.path << "\n"
    << ".temp " << c.temp << "\n"
    << ".option noinit\n"
    // 1 Tohm from every node to ground: floating poly/fill islands (coupled by caps only) otherwise
    // make the operating point singular; far too weak to hold up a real logic node
    << ".option rshunt=" << rshunt << "\n";
  return d.str();
}

// Runs ngspice -b on deck in dir; returns "name -> value" of the .meas results (names lower case).
// single_thread: ngspice here runs two busy threads per process; with several decks in parallel on
// few cores they starve each other (4 decks at once: 11 s instead of 2.8 s with one thread each;
// under a load of 50 a mux sim_tt deck ran into the 300 s timeout). Every bench passes true.
bool ngspice(const Env& env, const std::string& dir, const std::string& deck,
             std::map<std::string, double>& meas, std::string& err, bool single_thread) {
  spit(dir + "/deck.cir", deck);
  if (single_thread)
    spit(dir + "/.spiceinit", "set num_threads=1\n" + slurp(env.kit + "/libs.tech/ngspice/.spiceinit"));
  else
    fs::copy_file(env.kit + "/libs.tech/ngspice/.spiceinit", dir + "/.spiceinit", fs::copy_options::overwrite_existing);
  std::string pdk_root = fs::path(env.kit).parent_path().string();
  int rc = sh("PDK=ihp-sg13g2 PDK_ROOT=" + q(pdk_root) + " ngspice -b deck.cir", dir, dir + "/ngspice.log");
  std::string log = slurp(dir + "/ngspice.log");
  for (auto& l : lines_of(log)) {
    auto w = words(l);
    if (w.size() >= 3 && w[1] == "=" && w[0].rfind("s_", 0) == 0) {
      try { meas[lower(w[0])] = std::stod(w[2]); } catch (...) {}
    }
  }
  if (rc != 0 || meas.empty()) {
    std::string e = tail_lines(log, "rror", 2);
    err = "ngspice rc " + std::to_string(rc) + (e.empty() ? "" : ": " + e.substr(0, 300)) + "; see " + dir + "/ngspice.log";
    return false;
  }
  return true;
}

static std::string bits_str(const CellSpec& spec, const Vec& v) {
  std::string s;
  for (size_t k = 0; k < spec.inputs.size(); ++k) s += (s.empty() ? "" : " ") + spec.inputs[k] + "=" + std::to_string(v.in[k]);
  return s.empty() ? "(no inputs)" : s;
}

// Every input combination in one transient: slot T per vector, 50 ps input edges, 5 fF per output;
// outputs sampled 0.1 ns before the end of each slot; high >= 0.9 VDD, low <= 0.1 VDD.
// Kind tristate: vectors where the model gives z are simulated but not graded for a logic value
// (the figure counts driven vectors only); z_tt / z_ss prove the high-impedance state instead.
static CheckResult sim_logic(const CellSpec& spec, const Corner& c, const Netlist& nl, const std::vector<Vec>& vv,
                             const Env& env, const std::string& dir) {
  Clock clk;
  CheckResult r;
  r.name = "sim_" + c.name;
  fs::create_directories(dir);
  std::string dut, err;
  if (!dut_line(spec, nl, dut, err)) return failed(r.name, err, clk.s());
  const double T = 2e-9, slew = 50e-12, cload = 5e-15, tsample = 0.1e-9;
  std::ostringstream d;
  d << deck_head(c, nl, "sim " + spec.name);
  d << "Vvdd vdd 0 " << c.vdd << "\nVvss vss 0 0\n" << dut << "\n";
  for (size_t k = 0; k < spec.inputs.size(); ++k) {
    d << "Vin_" << spec.inputs[k] << " in_" << spec.inputs[k] << " 0 PWL(0 " << vv[0].in[k] * c.vdd;
    for (size_t i = 1; i < vv.size(); ++i)
      d << " " << i * T << " " << vv[i - 1].in[k] * c.vdd << " " << i * T + slew << " " << vv[i].in[k] * c.vdd;
    d << ")\n";
  }
  for (auto& o : spec.outputs) d << "Cl_" << o << " out_" << o << " 0 " << cload << "\n";
  d << ".tran 2p " << vv.size() * T << "\n";
  for (size_t i = 0; i < vv.size(); ++i)
    for (size_t j = 0; j < spec.outputs.size(); ++j)
      d << ".meas tran s_" << i << "_" << j << " FIND v(out_" << spec.outputs[j] << ") AT=" << (i + 1) * T - tsample << "\n";
  // delay figure: every slot where the model's output changes between two driven values, from the
  // inputs' 50 % point (all switch together) to the output's 50 % crossing in the expected direction
  for (size_t i = 1; i < vv.size(); ++i)
    for (size_t j = 0; j < spec.outputs.size(); ++j) {
      int a = vv[i - 1].out[j], b = vv[i].out[j];
      if (a < 0 || b < 0 || a == b) continue;
      d << ".meas tran s_dly_" << i << "_" << j << " TRIG AT=" << i * T + slew / 2 << " TARG v(out_" << spec.outputs[j]
        << ") VAL=" << c.vdd / 2 << " TD=" << i * T << (b ? " RISE=1" : " FALL=1") << "\n";
    }
  d << ".end\n";
  std::map<std::string, double> m;
  if (!ngspice(env, dir, d.str(), m, err, true)) return failed(r.name, err, clk.s());
  int ok = 0, skipped = 0;
  double min_hi = 1e9, max_lo = -1e9;
  std::string first_bad;
  const bool tri = spec.kind == "tristate" || spec.kind == "segment";
  for (size_t i = 0; i < vv.size(); ++i) {
    bool vec_ok = true;
    if (tri && std::all_of(vv[i].out.begin(), vv[i].out.end(), [](int b) { return b < 0; })) {
      ++skipped;
      continue;
    }
    for (size_t j = 0; j < spec.outputs.size(); ++j) {
      std::string key = "s_" + std::to_string(i) + "_" + std::to_string(j);
      int want = vv[i].out[j];
      bool good = false;
      double v = m.count(key) ? m[key] : NAN;
      if (want == 1) { good = v >= 0.9 * c.vdd; min_hi = std::min(min_hi, v); }
      else if (want == 0) { good = v <= 0.1 * c.vdd; max_lo = std::max(max_lo, v); }
      if (!good) {
        vec_ok = false;
        if (first_bad.empty())
          first_bad = bits_str(spec, vv[i]) + ": " + spec.outputs[j] + " = " + (std::isnan(v) ? std::string("no value") : fmt("%.3f V", v)) +
                      ", model says " + (want < 0 ? std::string("x") : std::to_string(want));
      }
    }
    ok += vec_ok;
  }
  double dmax = NAN;
  for (auto& kv : m)
    if (kv.first.rfind("s_dly_", 0) == 0 && kv.second > 0) dmax = std::isnan(dmax) ? kv.second : std::max(dmax, kv.second);
  r.seconds = clk.s();
  int graded = (int)vv.size() - skipped;
  r.pass = ok == graded && graded > 0;
  r.figure = std::to_string(ok) + "/" + std::to_string(graded) + (skipped ? " driven vectors (" + std::to_string(skipped) + " z not graded)" : " vectors");
  if (graded == 0) r.detail = "no driven vector in the model";
  if (min_hi < 1e8) r.figure += ", min high " + fmt("%.3f V", min_hi);
  if (max_lo > -1e8) r.figure += ", max low " + fmt("%.3f V", max_lo);
  if (!std::isnan(dmax)) {
    r.figure += ", delay max " + fmt("%.1f ps", dmax * 1e12);
    r.nums.push_back({"delay_ps", dmax * 1e12});
  }
  if (!r.pass) r.detail = first_bad + " (VDD " + fmt("%.2f V", c.vdd) + ", " + c.name + ")";
  return r;
}

// ---------------------------------------------------------------- clocked cells (kind clocked)

// A clocked stimulus: the clock (cell.conf "clock") toggles every half period H, low first, so its
// rising edges are at (2k+1)H; every other input is data, launched kClkLaunch after each rising edge
// from a PRBS7 (x^7 + x^6 + 1, one bit per input per cycle, each input's register seeded apart).
// Outputs are sampled kClkSample before every clock edge (and at the end). The Verilog model and
// ngspice run the same sequence; nothing is hand-typed.
static const long kClkH = 1000, kClkLaunch = 250, kClkSample = 100;  // ps
static const int kClkCycles = 40;

struct ClockSeq {
  std::vector<std::string> data;          // data inputs, in cell.conf order
  std::vector<std::vector<int>> bits;     // bits[i][k]: data input i in cycle k
  std::vector<long> sample_ps;            // sample times
  std::vector<std::vector<int>> out;      // out[j][o]: model output o at sample j (-1 = x/z)
};

static bool clocked_sequence(const CellSpec& spec, const std::string& dir, ClockSeq& s, std::string& err) {
  fs::create_directories(dir);
  if (spec.clock.empty() || std::find(spec.inputs.begin(), spec.inputs.end(), spec.clock) == spec.inputs.end()) {
    err = spec.dir + "/cell.conf: kind clocked needs a 'clock' line naming one of its inputs";
    return false;
  }
  s = ClockSeq();
  for (auto& i : spec.inputs)
    if (i != spec.clock) s.data.push_back(i);
  for (size_t i = 0; i < s.data.size(); ++i) {
    unsigned r = 0x7f ^ (unsigned)(0x15 * (i + 1) & 0x7f);
    if (!r) r = 1;
    std::vector<int> b;
    for (int k = 0; k < kClkCycles; ++k) {
      unsigned nb = ((r >> 6) ^ (r >> 5)) & 1;
      r = ((r << 1) | nb) & 0x7f;
      b.push_back((int)nb);
    }
    s.bits.push_back(b);
  }
  // events in time order: (time, kind) kind 0 = clock edge, 1 = data launch, 2 = sample
  struct Ev { long t; int kind, arg; };
  std::vector<Ev> ev;
  for (int e = 1; e <= 2 * kClkCycles; ++e) {
    ev.push_back({e * kClkH - kClkSample, 2, 0});
    ev.push_back({e * kClkH, 0, e % 2});  // odd e: rising edge
    if (e % 2) ev.push_back({e * kClkH + kClkLaunch, 1, e / 2});
  }
  ev.push_back({(2 * kClkCycles + 1) * kClkH - kClkSample, 2, 0});
  std::sort(ev.begin(), ev.end(), [](const Ev& a, const Ev& b) { return a.t < b.t; });
  std::ostringstream tb;
  tb << "`timescale 1ps/1ps\nmodule gsl_tb;\n";
  for (auto& i : spec.inputs) tb << "  reg i_" << i << ";\n";
  for (auto& o : spec.outputs) tb << "  wire o_" << o << ";\n";
  tb << "  " << spec.name << " dut (";
  bool first = true;
  for (auto& i : spec.inputs) { tb << (first ? "" : ", ") << "." << i << "(i_" << i << ")"; first = false; }
  for (auto& o : spec.outputs) { tb << (first ? "" : ", ") << "." << o << "(o_" << o << ")"; first = false; }
  tb << ");\n  initial begin\n    i_" << spec.clock << " = 0;\n";
  for (size_t i = 0; i < s.data.size(); ++i) tb << "    i_" << s.data[i] << " = 0;\n";
  long now = 0;
  for (auto& e : ev) {
    if (e.t > now) tb << "    #" << e.t - now << ";\n";
    now = e.t;
    if (e.kind == 0) tb << "    i_" << spec.clock << " = " << e.arg << ";\n";
    else if (e.kind == 1)
      for (size_t i = 0; i < s.data.size(); ++i) tb << "    i_" << s.data[i] << " = " << s.bits[i][e.arg] << ";\n";
    else {
      s.sample_ps.push_back(e.t);
      tb << "    $display(\"VEC";
      for (size_t k = 0; k < spec.outputs.size(); ++k) tb << " %b";
      tb << "\"";
      for (auto& o : spec.outputs) tb << ", o_" << o;
      tb << ");\n";
    }
  }
  tb << "    $finish;\n  end\nendmodule\n";
  spit(dir + "/tb.v", tb.str());
  int rc = sh("iverilog -g2012 -s gsl_tb -o tb.vvp tb.v " + q(absp(spec.verilog())), dir, dir + "/iverilog.log");
  if (rc != 0) { err = "iverilog failed on " + spec.verilog() + ": " + slurp(dir + "/iverilog.log").substr(0, 300); return false; }
  sh("vvp -n tb.vvp", dir, dir + "/vvp.log");
  for (auto& l : lines_of(slurp(dir + "/vvp.log"))) {
    auto w = words(l);
    if (w.empty() || w[0] != "VEC" || w.size() != 1 + spec.outputs.size()) continue;
    std::vector<int> o;
    for (size_t k = 0; k < spec.outputs.size(); ++k) o.push_back(w[1 + k] == "1" ? 1 : w[1 + k] == "0" ? 0 : -1);
    s.out.push_back(o);
  }
  if (s.out.size() != s.sample_ps.size()) {
    err = "Verilog model printed " + std::to_string(s.out.size()) + " samples, expected " + std::to_string(s.sample_ps.size());
    return false;
  }
  return true;
}

// One transient of the clocked sequence (50 ps edges, 5 fF per output). Gives two results:
// sim_<corner>: every sample where the model gives 0/1 within 10 % of VDD of it (figure: worst delay
// from a clock edge to the output's 50 % crossing); glitch (this corner's part): between two
// consecutive samples with the same model value the output never leaves that rail by more than
// kGlitchFrac of VDD (the window spans the clock edge between them and the data launch).
static const double kGlitchFrac = 0.10;
static std::pair<CheckResult, CheckResult> sim_clocked(const CellSpec& spec, const Corner& c, const Netlist& nl,
                                                       const ClockSeq& s, const Env& env, const std::string& dir) {
  Clock clk;
  CheckResult r, g;
  r.name = "sim_" + c.name;
  g.name = "glitch";
  fs::create_directories(dir);
  std::string dut, err;
  if (!dut_line(spec, nl, dut, err)) return {failed(r.name, err, clk.s()), failed(g.name, err)};
  const double slew = 50e-12, cload = 5e-15, ps = 1e-12;
  std::ostringstream d;
  d << deck_head(c, nl, "clocked sim " + spec.name);
  d << "Vvdd vdd 0 " << c.vdd << "\nVvss vss 0 0\n" << dut << "\n";
  d << "Vin_" << spec.clock << " in_" << spec.clock << " 0 PWL(0 0";
  for (int e = 1; e <= 2 * kClkCycles; ++e)
    d << " " << e * kClkH * ps << " " << (e % 2 ? 0.0 : c.vdd) << " " << e * kClkH * ps + slew << " " << (e % 2 ? c.vdd : 0.0);
  d << ")\n";
  for (size_t i = 0; i < s.data.size(); ++i) {
    d << "Vin_" << s.data[i] << " in_" << s.data[i] << " 0 PWL(0 0";
    int prev = 0;
    for (int k = 0; k < kClkCycles; ++k) {
      double t = ((2 * k + 1) * kClkH + kClkLaunch) * ps;
      d << " " << t << " " << prev * c.vdd << " " << t + slew << " " << s.bits[i][k] * c.vdd;
      prev = s.bits[i][k];
    }
    d << ")\n";
  }
  for (auto& o : spec.outputs) d << "Cl_" << o << " out_" << o << " 0 " << cload << "\n";
  d << ".tran 2p " << (2 * kClkCycles + 1) * kClkH * ps << "\n";
  for (size_t j = 0; j < s.sample_ps.size(); ++j)
    for (size_t o = 0; o < spec.outputs.size(); ++o) {
      std::string v = "v(out_" + spec.outputs[o] + ")";
      d << ".meas tran s_" << j << "_" << o << " FIND " << v << " AT=" << s.sample_ps[j] * ps << "\n";
      if (j == 0) continue;
      int a = s.out[j - 1][o], b = s.out[j][o];
      if (a < 0 || b < 0) continue;
      if (a == b)  // glitch window: from the previous sample to this one
        d << ".meas tran s_g_" << j << "_" << o << (a ? " MIN " : " MAX ") << v << " FROM=" << s.sample_ps[j - 1] * ps
          << " TO=" << s.sample_ps[j] * ps << "\n";
      else {  // delay from the clock edge between the samples
        double te = (s.sample_ps[j - 1] + kClkSample) * ps;
        d << ".meas tran s_dly_" << j << "_" << o << " TRIG AT=" << te + slew / 2 << " TARG " << v << " VAL=" << c.vdd / 2
          << " TD=" << te << (b ? " RISE=1" : " FALL=1") << "\n";
      }
    }
  d << ".end\n";
  std::map<std::string, double> m;
  if (!ngspice(env, dir, d.str(), m, err, true)) return {failed(r.name, err, clk.s()), failed(g.name, err)};
  int ok = 0, graded = 0;
  double min_hi = 1e9, max_lo = -1e9, worst_g = 0;
  std::string first_bad, first_glitch;
  auto when = [&](size_t j) { return fmt("%.2f ns", s.sample_ps[j] * 1e-3); };
  for (size_t j = 0; j < s.sample_ps.size(); ++j)
    for (size_t o = 0; o < spec.outputs.size(); ++o) {
      int want = s.out[j][o];
      std::string key = "s_" + std::to_string(j) + "_" + std::to_string(o);
      double v = m.count(key) ? m[key] : NAN;
      if (want >= 0) {
        ++graded;
        bool good = want ? v >= 0.9 * c.vdd : v <= 0.1 * c.vdd;
        if (want) min_hi = std::min(min_hi, v); else max_lo = std::max(max_lo, v);
        ok += good;
        if (!good && first_bad.empty())
          first_bad = spec.outputs[o] + " at " + when(j) + " = " + (std::isnan(v) ? std::string("no value") : fmt("%.3f V", v)) +
                      ", model says " + std::to_string(want);
      }
      std::string gk = "s_g_" + std::to_string(j) + "_" + std::to_string(o);
      if (!m.count(gk)) continue;
      double dev = s.out[j][o] ? c.vdd - m[gk] : m[gk];
      if (dev > worst_g) {
        worst_g = dev;
        if (dev > kGlitchFrac * c.vdd)
          first_glitch = spec.outputs[o] + " should stay " + std::to_string(s.out[j][o]) + " from " + when(j - 1) + " to " + when(j) +
                         " but moves " + fmt("%.3f V", dev) + " from the rail";
      }
    }
  double dmax = NAN;
  for (auto& kv : m)
    // a crossing later than the half period belongs to a later edge (a wrong output): not a delay
    if (kv.first.rfind("s_dly_", 0) == 0 && kv.second > 0 && kv.second < kClkH * ps)
      dmax = std::isnan(dmax) ? kv.second : std::max(dmax, kv.second);
  r.seconds = clk.s();
  r.pass = ok == graded && graded > 0;
  r.figure = std::to_string(ok) + "/" + std::to_string(graded) + " samples (" + std::to_string(kClkCycles) + " clock cycles, PRBS7 data)";
  if (min_hi < 1e8) r.figure += ", min high " + fmt("%.3f V", min_hi);
  if (max_lo > -1e8) r.figure += ", max low " + fmt("%.3f V", max_lo);
  if (!std::isnan(dmax)) {
    r.figure += ", clock-to-output max " + fmt("%.1f ps", dmax * 1e12);
    r.nums.push_back({"delay_ps", dmax * 1e12});
  }
  if (!r.pass) r.detail = (first_bad.empty() ? "no graded sample" : first_bad) + " (VDD " + fmt("%.2f V", c.vdd) + ", " + c.name + ")";
  g.pass = worst_g <= kGlitchFrac * c.vdd;
  g.figure = c.name + " worst " + fmt("%.1f %% VDD", 100 * worst_g / c.vdd);
  g.nums.push_back({"glitch_pct_" + c.name, 100 * worst_g / c.vdd});
  if (!g.pass) g.detail = first_glitch + " (limit " + fmt("%.0f %%", 100 * kGlitchFrac) + " of VDD, " + c.name + ")";
  return {r, g};
}

// Tie cell: the supply ramps up in 1 ns with no load (a real power-up: a latch-like tie cell must
// come up by itself; level read at 4.9 ns), then a 10 uA load towards the opposite rail ramps in
// from 5 to 6 ns (level read at 19 ns). Both levels must be within 10 % of VDD of the rail the
// Verilog model gives. The load is a current sink that fades out within ~0.05 V of the opposite rail,
// like any real load; an ideal current source applied during power-up drove an undriven output to
// -9 V, which no real load can do.
static CheckResult dc_tie(const CellSpec& spec, const Corner& c, const Netlist& nl, const std::vector<Vec>& vv,
                          const Env& env, const std::string& dir) {
  Clock clk;
  CheckResult r;
  r.name = "dc_" + c.name;
  fs::create_directories(dir);
  std::string dut, err;
  if (!dut_line(spec, nl, dut, err)) return failed(r.name, err, clk.s());
  if (vv.size() != 1) return failed(r.name, "tie cell with inputs", clk.s());
  std::ostringstream d;
  d << deck_head(c, nl, "tie " + spec.name);
  d << "Vvdd vdd 0 PWL(0 0 1n " << c.vdd << ")\nVvss vss 0 0\nVld ld 0 PWL(0 0 5n 0 6n 1)\n" << dut << "\n";
  for (size_t j = 0; j < spec.outputs.size(); ++j) {
    const std::string& o = spec.outputs[j];
    if (vv[0].out[j] == 1)  // sinks 10 uA from the output to VSS
      d << "Bload_" << o << " out_" << o << " vss I=10u*v(ld)*tanh(max(v(out_" << o << ",vss),0)/0.02)\n";
    else if (vv[0].out[j] == 0)  // sources 10 uA from VDD into the output
      d << "Bload_" << o << " vdd out_" << o << " I=10u*v(ld)*tanh(max(v(vdd,out_" << o << "),0)/0.02)\n";
    else return failed(r.name, "model gives x for " + o, clk.s());
    d << "Cl_" << o << " out_" << o << " 0 5f\n";
  }
  d << ".tran 10p 20n\n";
  for (size_t j = 0; j < spec.outputs.size(); ++j) {
    d << ".meas tran s_0_" << j << " FIND v(out_" << spec.outputs[j] << ") AT=4.9n\n";
    d << ".meas tran s_1_" << j << " FIND v(out_" << spec.outputs[j] << ") AT=19n\n";
  }
  d << ".end\n";
  std::map<std::string, double> m;
  if (!ngspice(env, dir, d.str(), m, err, true)) return failed(r.name, err, clk.s());
  r.pass = true;
  for (size_t j = 0; j < spec.outputs.size(); ++j) {
    double rail = vv[0].out[j] ? c.vdd : 0.0;
    for (int k = 0; k < 2; ++k) {
      std::string key = "s_" + std::to_string(k) + "_" + std::to_string(j);
      double v = m.count(key) ? m[key] : NAN;
      bool good = std::fabs(v - rail) <= 0.1 * c.vdd;
      const char* what = k == 0 ? "after power-up, no load" : "under 10 uA";
      r.figure += (r.figure.empty() ? "" : ", ") + spec.outputs[j] + " = " + fmt("%.3f V", v) + (k == 0 ? " @0uA" : " @10uA");
      if (!good) {
        r.pass = false;
        r.detail += spec.outputs[j] + " = " + fmt("%.3f V", v) + " " + what + ", must be within " + fmt("%.3f V", 0.1 * c.vdd) +
                    " of " + fmt("%.2f V", rail) + " (" + c.name + "); ";
      }
    }
  }
  r.seconds = clk.s();
  return r;
}

// Tap cell (layout tap | tap): Magic's flat .ext must show the substrate node named VSS (an
// untied substrate comes out as "sub!" or an a_..# node), and no NWell node apart from VDD (an
// untied NWell comes out as a separate "w_..#" node of type nw). Checked by removing Cont, Activ
// and pSD from a tap: each of these fails. The flat layout must contain NWell at all.
static CheckResult tap_ties(const CellSpec& spec, const std::string& flat, const Env& env, const std::string& extdir) {
  Clock clk;
  CheckResult r;
  r.name = "tap_ties";
  std::string top = spec.name + "_x";
  std::string ext = slurp(extdir + "/" + top + ".ext");
  if (ext.empty()) return failed(r.name, "no " + extdir + "/" + top + ".ext", clk.s());
  std::string insp = capture(q(env.python) + " " + q(checks_dir(env) + "/inspect_gds.py") + " gds=" + q(flat) +
                             " name=" + q(spec.name) + " 2>&1");
  long nwell = 0;
  for (auto& l : lines_of(insp)) {
    auto w = words(l);
    if (w.size() >= 3 && w[0] == "layer" && w[1] == "31/0") nwell = std::stol(w[2]);
  }
  std::string sub, bad_wells;
  for (auto& l : lines_of(ext)) {
    auto w = words(l);
    if (w.size() >= 2 && w[0] == "substrate") sub = w[1];
    if (w.size() >= 7 && w[0] == "node") {
      std::string name = w[1];
      if (name.size() >= 2 && name.front() == '"') name = name.substr(1, name.size() - 2);
      bool well = w[6] == "nw" || name.rfind("w_", 0) == 0;
      if (well && name != spec.vdd) bad_wells += " " + name;
    }
  }
  if (sub.size() >= 2 && sub.front() == '"') sub = sub.substr(1, sub.size() - 2);
  r.seconds = clk.s();
  r.figure = "substrate=" + (sub.empty() ? std::string("?") : sub) + ", NWell " + (bad_wells.empty() ? spec.vdd : "floating");
  r.pass = nwell > 0 && sub == spec.vss && bad_wells.empty();
  if (nwell == 0) r.detail += "no NWell (31/0) in the tap|tap layout; ";
  if (sub != spec.vss) r.detail += "substrate node is '" + sub + "', not " + spec.vss + " (no working P+ tie); ";
  if (!bad_wells.empty()) r.detail += "NWell node(s) not tied to " + spec.vdd + ":" + bad_wells + "; ";
  return r;
}

// Finger check, part of "lvs": the kit deck compares only the total W of parallel devices (ng is
// not compared, see lvs_check), so the hand CDL's finger count is checked here on Magic's
// extraction, which writes one device per finger: the multiset {model, W/ng, L} over all fingers of
// the CDL must equal the layout's. Example caught: CDL w=1.48u ng=2 drawn as one 1.48 um finger.
static std::string finger_mismatch(const CellSpec& spec, const Netlist& nl) {
  std::map<std::string, int> want;
  for (auto& d : spec.devices) {
    int ng = std::max(1, d.ng);
    want[finger_key(d.model, std::lround((double)d.w / ng), d.l)] += ng;
  }
  if (want == nl.fingers) return "";
  std::string o = "finger mismatch (CDL vs layout):";
  std::set<std::string> keys;
  for (auto& kv : want) keys.insert(kv.first);
  for (auto& kv : nl.fingers) keys.insert(kv.first);
  for (auto& k : keys) {
    int a = want.count(k) ? want.at(k) : 0, b = nl.fingers.count(k) ? nl.fingers.at(k) : 0;
    if (a != b) o += " " + k + ": " + std::to_string(a) + " vs " + std::to_string(b) + ";";
  }
  return o;
}

// LVS of a deviceless cell (tap, fill). The kit deck cannot compare a circuit without devices:
// its extracted layout netlist has no circuit at all, so even a correct tap|tap gives "Netlists
// don't match" (tried with --no_simplify and --top_lvl_pins too). Instead Magic's flat extraction
// is compared with the hand CDL: the CDL has no device, the extracted netlist has none either, and
// its ports are exactly the CDL pins, each its own net (Magic merges shorted ports into one port and
// writes 'equiv "VDD" "VSS"' in the .ext; a VDD-VSS Metal1 short was checked to fail here).
static CheckResult lvs_deviceless(const CellSpec& spec, const Netlist& nl, const std::string& extdir) {
  Clock clk;
  CheckResult r;
  r.name = "lvs";
  std::string ext = slurp(extdir + "/" + spec.name + "_x.ext");
  std::string why;
  if (!spec.devices.empty()) why += "CDL has " + std::to_string(spec.devices.size()) + " device(s) but the cell kind is " + spec.kind + "; ";
  if (nl.devices) why += "layout has " + std::to_string(nl.devices) + " device(s); ";
  for (auto& l : lines_of(ext)) {
    auto w = words(l);
    if (w.size() >= 3 && w[0] == "equiv") {
      auto unq = [](std::string x) { return (x.size() >= 2 && x.front() == '"') ? x.substr(1, x.size() - 2) : x; };
      std::string a = unq(w[1]), b = unq(w[2]);
      if (a != b) why += "short: " + a + " = " + b + "; ";
    }
  }
  std::set<std::string> ports(nl.ports.begin(), nl.ports.end()), pins(spec.pins.begin(), spec.pins.end());
  if (ports.size() != nl.ports.size()) why += "duplicate port names; ";
  for (auto& p : pins)
    if (!ports.count(p)) why += "pin " + p + " is not a separate net of the layout; ";
  for (auto& p : ports)
    if (!pins.count(p)) why += "layout port " + p + " is not a CDL pin; ";
  r.pass = why.empty();
  r.figure = r.pass ? "match (Magic, deviceless)" : "mismatch";
  r.detail = why.empty() ? "" : why + "[" + extdir + "]";
  r.seconds = clk.s();
  return r;
}

static CheckResult fill_nodev(const Netlist& nl) {
  CheckResult r;
  r.name = "fill_nodev";
  r.pass = nl.devices == 0;
  r.figure = std::to_string(nl.devices) + " devices";
  if (!r.pass) r.detail = "the extracted tap|fill|tap netlist has devices: " + nl.path;
  return r;
}

// ---------------------------------------------------------------- tri-state lab (labs/tristate/lab.conf)

// Limits and choices of the tri-state lab, read at run time from labs/tristate/lab.conf (key value
// lines, '#' comments); no limit is written in code. A missing key fails the check that needs it.
struct LabConf {
  std::string path, err;
  std::map<std::string, std::string> kv;
  struct Ref { std::string kit, from, to; };
  std::map<std::string, Ref> ref;  // ref <our cell> <kit cell> <data input> <output>
  std::vector<std::string> ref_order;
  std::vector<std::string> candidates;  // candidate <mos> <res> <vdd> <temp>

  bool num(const std::string& k, double& v, std::string& why) const {
    auto it = kv.find(k);
    if (it == kv.end()) { why = "no key '" + k + "' in " + path; return false; }
    try { v = std::stod(it->second); } catch (...) { why = "key '" + k + "' in " + path + " is not a number"; return false; }
    return true;
  }
  bool str(const std::string& k, std::string& v, std::string& why) const {
    auto it = kv.find(k);
    if (it == kv.end()) { why = "no key '" + k + "' in " + path; return false; }
    v = it->second;
    return true;
  }
};

static LabConf load_conf(const std::string& path) {
  LabConf L;
  L.path = path;
  std::string s = slurp(L.path);
  if (s.empty()) { L.err = "cannot read " + L.path; return L; }
  for (auto& l : lines_of(s)) {
    auto h = l.find('#');
    auto w = words(h == std::string::npos ? l : l.substr(0, h));
    if (w.empty()) continue;
    if (w[0] == "ref") {
      if (w.size() != 5) { L.err = "bad ref line in " + L.path + ": " + l; return L; }
      L.ref[w[1]] = {w[2], w[3], w[4]};
      L.ref_order.push_back(w[1]);
    } else if (w[0] == "candidate") {
      if (w.size() != 5) { L.err = "bad candidate line in " + L.path + ": " + l; return L; }
      L.candidates.push_back(w[1] + " " + w[2] + " " + w[3] + " " + w[4]);
    } else {
      std::string rest;
      for (size_t i = 1; i < w.size(); ++i) rest += (i > 1 ? " " : "") + w[i];
      L.kv[w[0]] = rest;
    }
  }
  return L;
}
static LabConf load_lab(const Env& env) { return load_conf(env.root + "/labs/tristate/lab.conf"); }

// "<mos> <res> <vdd> <temp>" -> Corner
static bool parse_corner(const std::string& s, Corner& c, std::string& why) {
  auto w = words(s);
  if (w.size() != 4) { why = "corner '" + s + "' is not '<mos> <res> <vdd> <temp>'"; return false; }
  try {
    c.mos = w[0];
    c.res = w[1];
    c.vdd = std::stod(w[2]);
    c.temp = std::stod(w[3]);
  } catch (...) { why = "corner '" + s + "': bad number"; return false; }
  c.name = w[0] + " " + fmt("%.2f V", c.vdd) + " " + fmt("%g C", c.temp);
  return true;
}

static std::string kit_spice(const Env& env) { return env.kit + "/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; }

// A circuit to instantiate: subckt name and its port order.
struct Dut {
  std::string subckt;
  std::vector<std::string> ports;
};

// Port order of a kit cell, read from the kit's spice netlist (which is included, never copied).
static bool kit_dut(const Env& env, const std::string& cell, Dut& d, std::string& err) {
  std::string s = slurp(kit_spice(env));
  if (s.empty()) { err = "cannot read " + kit_spice(env); return false; }
  std::string joined;
  for (auto& l : lines_of(s)) {
    if (!l.empty() && l[0] == '+') joined += " " + l.substr(1);
    else joined += "\n" + l;
  }
  for (auto& l : lines_of(joined)) {
    auto w = words(l);
    if (w.size() >= 2 && lower(w[0]) == ".subckt" && w[1] == cell) {
      d.subckt = cell;
      d.ports.assign(w.begin() + 2, w.end());
      return true;
    }
  }
  err = "no subckt " + cell + " in " + kit_spice(env);
  return false;
}

// Our hand CDL as a simulation netlist (pre-layout): M lines become X calls of the kit's MOS
// subcircuits; written into the run folder.
static bool schematic_dut(const CellSpec& spec, const std::string& dir, Dut& d, std::string& path, std::string& err) {
  std::string s = slurp(spec.cdl());
  if (s.empty()) { err = "cannot read " + spec.cdl(); return false; }
  std::ostringstream o;
  o << "* " << spec.name << " from " << spec.cdl() << " (M -> X for the PSP subcircuits)\n";
  for (auto& l : lines_of(s)) {
    auto w = words(l);
    if (w.empty() || w[0][0] == '*') continue;
    std::string w0 = lower(w[0]);
    if (w0 == ".subckt") o << ".subckt " << spec.name << "_sch" << l.substr(l.find(w[1]) + w[1].size()) << "\n";
    else if (w0[0] == 'm') o << "X" << l << "\n";
    else if (w0[0] == 'r' && w.size() >= 5 && (w[4] == "rppd" || w[4] == "rsil")) o << "X" << l << "\n";  // r3_cmc subckt
    else o << l << "\n";
  }
  fs::create_directories(dir);
  path = dir + "/" + spec.name + "_sch.spice";
  spit(path, o.str());
  d.subckt = spec.name + "_sch";
  d.ports = spec.pins;
  for (auto p : {spec.vdd, spec.vss})
    if (std::find(d.ports.begin(), d.ports.end(), p) == d.ports.end()) { err = spec.cdl() + " has no pin " + p; return false; }
  return true;
}

static Dut netlist_dut(const Netlist& nl) { return Dut{nl.subckt, nl.ports}; }

// Instance line by pin name; every port must be mapped.
static bool inst(const std::string& name, const Dut& d, const std::map<std::string, std::string>& node, std::string& line,
                 std::string& err) {
  line = name;
  for (auto& p : d.ports) {
    auto it = node.find(p);
    if (it == node.end()) { err = d.subckt + " port " + p + " has no connection in the bench"; return false; }
    line += " " + it->second;
  }
  line += " " + d.subckt;
  return true;
}

// Static bench: one DUT instance per state, each with its own VDD and VSS sources so that the
// supply currents are measured per state. Inputs tie to the shared nodes hi / lo. The output is
// free, held at a rail by an ideal source, or pulled to a rail through rpull.
enum ZMode { kFree, kHeldLo, kHeldHi, kPullLo, kPullHi };
struct StaticInst {
  const Dut* dut;
  std::vector<int> in;
  ZMode z;
};
// Writes the elements into d and the op-point read-out into ctl; names s_<tag><k>_{idd,iss,vz}.
static bool static_bench(const CellSpec& spec, const std::vector<StaticInst>& v, double rpull, const std::string& tag,
                         std::ostringstream& d, std::ostringstream& ctl, std::string& err) {
  if (spec.outputs.size() != 1) { err = "bench wants exactly one output"; return false; }
  for (size_t k = 0; k < v.size(); ++k) {
    std::string K = tag + std::to_string(k);
    std::map<std::string, std::string> node;
    node[spec.vdd] = "vdd_" + K;
    node[spec.vss] = "vss_" + K;
    if (!spec.drv_vdd.empty()) node[spec.drv_vdd] = "vdd_" + K;  // driver supply: same source, its current counted
    if (!spec.drv_vss.empty()) node[spec.drv_vss] = "vss_" + K;
    for (size_t i = 0; i < spec.inputs.size(); ++i) node[spec.inputs[i]] = v[k].in[i] ? "hi" : "lo";
    node[spec.outputs[0]] = "z_" + K;
    std::string line;
    if (!inst("X" + K, *v[k].dut, node, line, err)) return false;
    d << line << "\nVdd_" << K << " vdd_" << K << " 0 {vsup}\nVss_" << K << " vss_" << K << " 0 0\n";
    switch (v[k].z) {
      case kFree: break;
      case kHeldLo: d << "Vz_" << K << " z_" << K << " lo 0\n"; break;
      case kHeldHi: d << "Vz_" << K << " z_" << K << " hi 0\n"; break;
      case kPullLo: d << "Rz_" << K << " z_" << K << " lo " << rpull << "\n"; break;
      case kPullHi: d << "Rz_" << K << " z_" << K << " hi " << rpull << "\n"; break;
    }
    ctl << "let s_" << K << "_idd = -i(vdd_" << K << ")\nprint s_" << K << "_idd\n"
        << "let s_" << K << "_iss = i(vss_" << K << ")\nprint s_" << K << "_iss\n"
        << "let s_" << K << "_vz = v(z_" << K << ")\nprint s_" << K << "_vz\n";
  }
  return true;
}

// Head of a lab deck: corner, shared supply nodes, the kit library netlist included in place.
static std::string lab_head(const Corner& c, const std::string& title, const std::vector<std::string>& includes) {
  std::ostringstream d;
  d << "* gaslice " << title << " corner " << c.name << "\n"
    << ".lib cornerMOSlv.lib " << c.mos << "\n"
    << ".lib cornerRES.lib " << c.res << "\n";
  for (auto& i : includes) d << ".include " << i << "\n";
  d << ".temp " << c.temp << "\n"
    << ".param vsup=" << c.vdd << "\n"
    // leakage is read in pA: the shunt from every node to ground (needed by the extracted netlist's
    // floating islands, see deck_head) is raised to 1e15 ohm, 1.2 fA per node at VDD
    << ".option rshunt=1e15\n"
    << "Vhi hi 0 {vsup}\nVlo lo 0 0\n";
  return d.str();
}

static std::string bits_str(const CellSpec& spec, const std::vector<int>& in) {
  Vec v;
  v.in = in;
  return bits_str(spec, v);
}

static double meas_of(const std::map<std::string, double>& m, const std::string& k) {
  auto it = m.find(k);
  return it == m.end() ? NAN : it->second;
}
// leakage current of a static instance: the larger of the two supply-pin currents
static double leak_of(const std::map<std::string, double>& m, const std::string& K) {
  return std::max(meas_of(m, "s_" + K + "_idd"), meas_of(m, "s_" + K + "_iss"));
}
static std::string amps(double a) {
  if (std::isnan(a)) return "n/a";
  double x = std::fabs(a);
  if (x < 1e-9) return fmt("%.1f pA", a * 1e12);
  if (x < 1e-6) return fmt("%.2f nA", a * 1e9);
  return fmt("%.2f uA", a * 1e6);
}

static std::vector<size_t> z_vectors(const std::vector<Vec>& vv) {
  std::vector<size_t> z;
  for (size_t i = 0; i < vv.size(); ++i)
    if (!vv[i].out.empty() && std::all_of(vv[i].out.begin(), vv[i].out.end(), [](int b) { return b < 0; })) z.push_back(i);
  return z;
}

// z_tt / z_ss: in every state where the Verilog model gives z (TE_B = 1, both A values) the output
// must follow a weak pull (lab z_pull_ohm) to VDD and to VSS to within z_rail_frac * VDD of the
// rail, and the static current of each supply pin must stay below z_iddq_<corner> (leakage only).
static CheckResult z_check(const CellSpec& spec, const Corner& c, const Netlist& nl, const std::vector<Vec>& vv,
                           const LabConf& lab, const Env& env, const std::string& dir) {
  Clock clk;
  std::string name = "z_" + c.name, why;
  if (!lab.err.empty()) return failed(name, lab.err);
  double rpull, frac, ibound;
  if (!lab.num("z_pull_ohm", rpull, why) || !lab.num("z_rail_frac", frac, why) || !lab.num("z_iddq_" + c.name, ibound, why))
    return failed(name, why);
  auto zv = z_vectors(vv);
  if (zv.empty()) return failed(name, "the Verilog model never gives z");
  fs::create_directories(dir);
  Dut ours = netlist_dut(nl);
  std::vector<StaticInst> insts;
  for (size_t i : zv)
    for (ZMode z : {kPullHi, kPullLo}) insts.push_back({&ours, vv[i].in, z});
  std::ostringstream d, ctl;
  if (!static_bench(spec, insts, rpull, "p", d, ctl, why)) return failed(name, why, clk.s());
  std::string deck = lab_head(c, "z " + spec.name, {nl.path}) + d.str() + ".control\nop\n" + ctl.str() + ".endc\n.end\n";
  std::map<std::string, double> m;
  std::string err;
  if (!ngspice(env, dir, deck, m, err, true)) return failed(name, err, clk.s());
  CheckResult r;
  r.name = name;
  r.pass = true;
  double worst_dv = 0, worst_i = 0;
  for (size_t k = 0; k < insts.size(); ++k) {
    std::string K = "p" + std::to_string(k);
    double vz = meas_of(m, "s_" + K + "_vz"), il = leak_of(m, K);
    double rail = insts[k].z == kPullHi ? c.vdd : 0.0, dv = std::fabs(vz - rail);
    if (!(dv <= frac * c.vdd) || std::isnan(dv)) {
      r.pass = false;
      r.detail += bits_str(spec, insts[k].in) + ", pull to " + (rail > 0 ? "VDD" : "VSS") + ": " + spec.outputs[0] + " = " +
                  fmt("%.3f V", vz) + ", must be within " + fmt("%.3f V", frac * c.vdd) + " of the rail; ";
    }
    if (!(il < ibound) || std::isnan(il)) {
      r.pass = false;
      r.detail += bits_str(spec, insts[k].in) + ", pull to " + (rail > 0 ? "VDD" : "VSS") + ": supply current " + amps(il) +
                  " >= " + amps(ibound) + " (not leakage only); ";
    }
    worst_dv = std::max(worst_dv, std::isnan(dv) ? 1e9 : dv);
    worst_i = std::max(worst_i, std::isnan(il) ? 1e9 : il);
  }
  r.figure = std::to_string(insts.size()) + " states, rail " + fmt("%.1f mV", worst_dv * 1e3) + " off max, I " + amps(worst_i) +
             " max (< " + amps(ibound) + ")";
  if (!r.pass) r.detail += "(" + c.name + ", pull " + fmt("%g ohm", rpull) + ")";
  r.seconds = clk.s();
  return r;
}

// leak_hot: the tri-stated states (model z, both A values) at the lab's hot corner, the output held
// at VSS and at VDD by an ideal source (a bus driven by another cell); per A value the worst of the
// two, as the larger supply-pin current. The identical bench runs on the kit cell named by the
// lab's ref line, from the kit's own spice netlist; fail if ours > leakage_multiple * kit.
static CheckResult leak_hot(const CellSpec& spec, const Netlist& nl, const std::vector<Vec>& vv, const LabConf& lab,
                            const Env& env, const std::string& dir) {
  Clock clk;
  std::string name = "leak_hot", why, hc;
  if (!lab.err.empty()) return failed(name, lab.err);
  double mult;
  Corner c;
  if (!lab.num("leakage_multiple", mult, why) || !lab.str("hot_corner", hc, why) || !parse_corner(hc, c, why))
    return failed(name, why);
  auto rit = lab.ref.find(spec.name);
  if (rit == lab.ref.end()) return failed(name, "no 'ref " + spec.name + " ...' line in " + lab.path);
  Dut kit, ours = netlist_dut(nl);
  if (!kit_dut(env, rit->second.kit, kit, why)) return failed(name, why);
  auto zv = z_vectors(vv);
  if (zv.empty()) return failed(name, "the Verilog model never gives z");
  fs::create_directories(dir);
  std::vector<StaticInst> insts;
  for (size_t i : zv)
    for (const Dut* dd : {&ours, &kit})
      for (ZMode z : {kHeldLo, kHeldHi}) insts.push_back({dd, vv[i].in, z});
  std::ostringstream d, ctl;
  if (!static_bench(spec, insts, 0, "h", d, ctl, why)) return failed(name, why, clk.s());
  std::string deck = lab_head(c, "leak_hot " + spec.name, {nl.path, kit_spice(env)}) + d.str() + ".control\nop\n" + ctl.str() +
                     ".endc\n.end\n";
  std::map<std::string, double> m;
  if (!ngspice(env, dir, deck, m, why, true)) return failed(name, why, clk.s());
  CheckResult r;
  r.name = name;
  r.pass = true;
  size_t k = 0;
  double worst_o = 0, worst_q = 0;
  for (size_t i : zv) {
    double o = std::max(leak_of(m, "h" + std::to_string(k)), leak_of(m, "h" + std::to_string(k + 1)));
    double q = std::max(leak_of(m, "h" + std::to_string(k + 2)), leak_of(m, "h" + std::to_string(k + 3)));
    k += 4;
    worst_o = std::max(worst_o, o);
    worst_q = std::max(worst_q, q);
    std::string st = bits_str(spec, vv[i].in);
    r.figure += (r.figure.empty() ? "" : "; ") + st + ": " + amps(o) + " vs " + amps(q) + " (" + fmt("%.2fx", o / q) + ")";
    if (!(o <= mult * q) || std::isnan(o) || std::isnan(q)) {
      r.pass = false;
      r.detail += st + ": " + amps(o) + " > " + fmt("%g", mult) + " x " + rit->second.kit + " " + amps(q) + "; ";
    }
  }
  r.figure += " vs " + rit->second.kit + " at " + c.name + ", limit " + fmt("%gx", mult);
  r.nums.push_back({"leak_A", worst_o});
  r.nums.push_back({"leak_kit_A", worst_q});
  r.seconds = clk.s();
  return r;
}

// ---------------------------------------------------------------- driver segments (kind segment)

// series_r: output resistance of every driven state (the Verilog model gives 0 or 1), PAD held by an
// ideal source 10 % of VDD away from the rail it is driven to (the switch in its linear region, as in
// a terminated voltage-mode driver), R = 0.1 VDD / |I(PAD)|, on the extracted netlist and on the hand CDL
// (switch + rppd before layout), both in one tt deck. On an R+C extraction the layout adds its wiring: the
// cell states its legs' wiring (cell.conf series_r_wire, measured; a state driving 1 is a pull-up leg), so the
// layout must keep the CDL's series resistance plus that wiring within series_r_tol (cell.conf): a shorted or
// bypassed resistor leaves the switch alone, and wiring that grows past the stated figure shows too.
static CheckResult series_r(const CellSpec& spec, const Netlist& nl, const std::vector<Vec>& vv, const LabConf& conf,
                            const Env& env, const std::string& dir) {
  Clock clk;
  std::string name = "series_r", why;
  if (!conf.err.empty()) return failed(name, conf.err);
  double tol;
  if (!conf.num("series_r_tol", tol, why)) return failed(name, why);
  if (spec.resistors.empty()) return failed(name, spec.cdl() + " has no series resistor");
  if (spec.outputs.size() != 1) return failed(name, "a segment has one output");
  Dut ext = netlist_dut(nl), sch;
  std::string sch_path;
  if (!schematic_dut(spec, dir, sch, sch_path, why)) return failed(name, why);
  std::ostringstream d, ctl;
  std::vector<size_t> on;
  for (size_t i = 0; i < vv.size(); ++i)
    if (vv[i].out[0] >= 0) on.push_back(i);
  if (on.empty()) return failed(name, "the Verilog model never drives " + spec.outputs[0]);
  for (size_t k = 0; k < on.size(); ++k)
    for (int t = 0; t < 2; ++t) {
      std::string K = (t ? "s" : "e") + std::to_string(k);
      std::map<std::string, std::string> node{{spec.vdd, "hi"}, {spec.vss, "lo"}, {spec.outputs[0], "p_" + K}};
      if (!spec.drv_vdd.empty()) node[spec.drv_vdd] = "hi";
      if (!spec.drv_vss.empty()) node[spec.drv_vss] = "lo";
      for (size_t i = 0; i < spec.inputs.size(); ++i) node[spec.inputs[i]] = vv[on[k]].in[i] ? "hi" : "lo";
      std::string line;
      if (!inst("X" + K, t ? sch : ext, node, line, why)) return failed(name, why, clk.s());
      bool up = vv[on[k]].out[0] == 1;
      d << line << "\nVp_" << K << " p_" << K << " 0 {" << (up ? "0.9*vsup" : "0.1*vsup") << "}\n";
      ctl << "let s_" << K << " = " << fmt("%g", 0.1 * kTT.vdd) << " / abs(i(vp_" << K << "))\nprint s_" << K << "\n";
    }
  fs::create_directories(dir);
  std::string deck = lab_head(kTT, "series_r " + spec.name, {nl.path, sch_path}) + d.str() + ".control\nop\n" + ctl.str() + ".endc\n.end\n";
  std::map<std::string, double> m;
  if (!ngspice(env, dir, deck, m, why, true)) return failed(name, why, clk.s());
  double wpu = 0, wpd = 0;
  if (nl.rc) {  // the cell's own leg wiring (cell.conf series_r_wire <pull-up> <pull-down>, '-' for a leg it lacks)
    std::string wl;
    if (!conf.str("series_r_wire", wl, why)) return failed(name, why, clk.s());
    auto ww = words(wl);
    if (ww.size() != 2) return failed(name, spec.dir + "/cell.conf: series_r_wire wants <pull-up ohm> <pull-down ohm>", clk.s());
    try {
      wpu = ww[0] == "-" ? NAN : std::stod(ww[0]);
      wpd = ww[1] == "-" ? NAN : std::stod(ww[1]);
    } catch (...) { return failed(name, spec.dir + "/cell.conf: series_r_wire '" + wl + "' is not two numbers", clk.s()); }
  }
  CheckResult r;
  r.name = name;
  r.pass = true;
  for (size_t k = 0; k < on.size(); ++k) {
    double re = meas_of(m, "s_e" + std::to_string(k)), rs = meas_of(m, "s_s" + std::to_string(k));
    double wire = vv[on[k]].out[0] == 1 ? wpu : wpd;
    if (std::isnan(wire)) return failed(name, spec.dir + "/cell.conf: series_r_wire gives no wiring for the state " + bits_str(spec, vv[on[k]].in), clk.s());
    rs += wire;
    double dev = re / rs - 1;
    std::string st = bits_str(spec, vv[on[k]].in);
    r.figure += (r.figure.empty() ? "" : "; ") + st + ": " + fmt("%.1f", re) + " vs CDL " + (nl.rc ? "+ wiring " + fmt("%g", wire) + " " : "") +
                fmt("%.1f ohm", rs) + " (" + fmt("%+.2f %%", dev * 100) + ")";
    if (!(std::fabs(dev) <= tol)) {
      r.pass = false;
      r.detail += st + ": output resistance " + fmt("%.1f ohm", re) + " against the CDL's " + fmt("%.1f ohm", rs) + ", off by more than " +
                  fmt("%g %%", tol * 100) + " (series resistor shorted or bypassed?); ";
    }
  }
  r.figure += std::string(" at tt, PAD 0.1 VDD from its rail") + (nl.rc ? ", R+C extraction" : "");
  r.seconds = clk.s();
  return r;
}

// ---------------------------------------------------------------- slew control (issue 5)

static bool conf_has_key(const CellSpec& spec, const std::string& k) {
  for (auto& l : lines_of(slurp(spec.dir + "/cell.conf"))) {
    auto w = words(l);
    if (!w.empty() && w[0] == k) return true;
  }
  return false;
}

// The driver's slew-control design: driver/slew.conf (data rate, target transition T as a fraction
// of the UI, number of slew groups G). T and G are the one source for the predriver's slew window
// (labs/predriver/lab.conf) and the delay cell's spacing (labs/segment_delay/lab.conf).
struct SlewDesign {
  double rate_gbps = 0, ui_ps = 0, t_ps = 0;
  int groups = 0;
};
static bool load_slew_design(const Env& env, SlewDesign& s, std::string& why) {
  LabConf c = load_conf(env.root + "/driver/slew.conf");
  if (!c.err.empty()) { why = c.err; return false; }
  double frac, g;
  if (!c.num("data_rate_gbps", s.rate_gbps, why) || !c.num("transition_ui", frac, why) || !c.num("slew_groups", g, why)) return false;
  s.ui_ps = 1000.0 / s.rate_gbps;
  s.t_ps = frac * s.ui_ps;
  s.groups = (int)std::lround(g);
  if (s.groups < 1 || !(s.t_ps > 0)) { why = "driver/slew.conf: slew_groups >= 1 and transition_ui > 0 wanted"; return false; }
  return true;
}

// A load on one output of the cell under test: one instance of another cell's hand CDL (its gate),
// cell.conf "slew_load <output> <cell> <pin> <rise|fall> [count]" (rise|fall: the edge that turns the
// segment on) or "spacing_load <cell> <pin> [count]".
struct LoadInst {
  std::string out, cell, pin, edge;  // edge (slew_load): the load pin's edge that turns the segment on
  int count = 1;
};
static bool load_lines(const CellSpec& spec, const std::string& key, bool with_out, std::vector<LoadInst>& v, std::string& why) {
  std::string s = slurp(spec.dir + "/cell.conf");
  for (auto& l : lines_of(s)) {
    auto h = l.find('#');
    auto w = words(h == std::string::npos ? l : l.substr(0, h));
    if (w.empty() || w[0] != key) continue;
    size_t o = with_out ? 2 : 0;  // slew_load: output and on-edge fields
    if (w.size() < 3 + o || w.size() > 4 + o) { why = "bad " + key + " line in " + spec.dir + "/cell.conf: " + l; return false; }
    LoadInst li;
    if (with_out) li.out = w[1];
    li.cell = w[with_out ? 2 : 1];
    li.pin = w[with_out ? 3 : 2];
    if (with_out) {
      li.edge = w[4];
      if (li.edge != "rise" && li.edge != "fall") { why = key + ": edge must be rise or fall in " + spec.dir + "/cell.conf: " + l; return false; }
    }
    if (w.size() == 4 + o) li.count = std::atoi(w[3 + o].c_str());
    if (li.count < 1) { why = "bad count in " + spec.dir + "/cell.conf: " + l; return false; }
    v.push_back(li);
  }
  return true;
}

// The load cells' hand CDLs as subcircuits (one file each) and their instance lines; the load's pin
// `pin` goes to node `at`, its other inputs to the rail that keeps it in the state of interest (VDD),
// its outputs: a segment's PAD held at VDD/2 by the source "pad" (the terminated driver's mid-swing,
// so the switch's gate sees its Miller charge), any other output left free.
static bool load_insts(const Env& env, const std::vector<LoadInst>& loads, const std::map<std::string, std::string>& at,
                       const std::string& dir, std::vector<std::string>& includes, std::ostringstream& d, std::string& why) {
  std::map<std::string, std::pair<CellSpec, Dut>> duts;
  int k = 0;
  for (auto& li : loads) {
    if (!duts.count(li.cell)) {
      CellSpec ls;
      try { ls = load_cell(env.root, li.cell); } catch (std::exception& e) { why = li.cell + ": " + e.what(); return false; }
      Dut du;
      std::string p;
      if (!schematic_dut(ls, dir, du, p, why)) return false;
      includes.push_back(p);
      duts[li.cell] = {ls, du};
    }
    const CellSpec& ls = duts[li.cell].first;
    const Dut& du = duts[li.cell].second;
    if (std::find(du.ports.begin(), du.ports.end(), li.pin) == du.ports.end()) { why = li.cell + " has no pin " + li.pin; return false; }
    auto node_at = at.find(li.out);
    if (node_at == at.end()) { why = "load on '" + li.out + "', which is not an output of the cell"; return false; }
    for (int c = 0; c < li.count; ++c, ++k) {
      std::map<std::string, std::string> node;
      for (auto& p : du.ports) {
        bool is_out = std::find(ls.outputs.begin(), ls.outputs.end(), p) != ls.outputs.end();
        if (p == li.pin) node[p] = node_at->second;
        else if (p == ls.vdd || p == ls.drv_vdd) node[p] = "vdd";
        else if (p == ls.vss || p == ls.drv_vss) node[p] = "vss";
        else if (is_out) node[p] = ls.drv_vdd.empty() ? "free" + std::to_string(k) + "_" + p : "pad";
        else node[p] = "vdd";
      }
      std::string line;
      if (!inst("Xload" + std::to_string(k), du, node, line, why)) return false;
      d << line << "\n";
    }
  }
  return true;
}

// slew (the predriver): at tt on the extracted netlist, the data input (cell.conf slew_data) steps
// 0 -> 1 -> 0 with 50 ps edges while the other inputs are held (slew_hold <input> <0|1>, the driver
// enabled); every output with a slew_load line drives that load (the segments' hand CDLs: the switch
// gate, PAD at VDD/2). Each output edge's 20-80 % transition is measured. The edge that turns the
// segment on (slew_load's rise|fall) must lie in the window [slew_lo_slot_frac x T/G, slew_hi_t_frac x T]
// (labs/predriver/lab.conf; T, G from driver/slew.conf); the turn-off edge only below the upper bound
// (a fast turn-off is wanted: one switch lets go before the other turns on).
// the full driver's slice count (driver/sizing.conf slices); 0 if unknown
static int driver_slices(const Env& env) {
  LabConf dsg = load_conf(env.root + "/driver/sizing.conf");
  double v;
  std::string why;
  return dsg.err.empty() && dsg.num("slices", v, why) ? (int)v : 0;
}

static CheckResult slew_check(const CellSpec& spec, const Netlist& nl, const std::vector<Vec>& vv, const Env& env,
                              const std::string& dir) {
  Clock clk;
  const std::string name = "slew";
  std::string why;
  SlewDesign sd;
  if (!load_slew_design(env, sd, why)) return failed(name, why);
  LabConf lab = load_conf(env.root + "/labs/predriver/lab.conf");
  if (!lab.err.empty()) return failed(name, lab.err);
  LabConf cc = load_conf(spec.dir + "/cell.conf");
  double flo, fhi;
  if (!lab.num("slew_lo_slot_frac", flo, why) || !lab.num("slew_hi_t_frac", fhi, why)) return failed(name, why);
  const double lo = flo * sd.t_ps / sd.groups, hi = fhi * sd.t_ps;
  std::vector<LoadInst> loads;
  if (!load_lines(spec, "slew_load", true, loads, why)) return failed(name, why);
  if (loads.empty()) return failed(name, "no slew_load line in " + spec.dir + "/cell.conf");
  // inputs: the data input toggles, the others are held
  std::string data;
  if (!cc.str("slew_data", data, why)) return failed(name, why);
  std::map<std::string, int> hold;
  for (auto& l : lines_of(slurp(spec.dir + "/cell.conf"))) {
    auto w = words(l);
    if (w.size() >= 3 && w[0] == "slew_hold") hold[w[1]] = std::atoi(w[2].c_str());
  }
  std::vector<int> base(spec.inputs.size(), 0);
  size_t di = spec.inputs.size();
  for (size_t k = 0; k < spec.inputs.size(); ++k) {
    if (spec.inputs[k] == data) di = k;
    else if (hold.count(spec.inputs[k])) base[k] = hold[spec.inputs[k]];
    else return failed(name, "input " + spec.inputs[k] + " is neither slew_data nor in a slew_hold line of " + spec.dir + "/cell.conf");
  }
  if (di == spec.inputs.size()) return failed(name, "slew_data " + data + " is not an input");
  auto find_vec = [&](int dv) -> const Vec* {
    for (auto& v : vv) {
      bool eq = true;
      for (size_t k = 0; k < base.size(); ++k) eq &= v.in[k] == (k == di ? dv : base[k]);
      if (eq) return &v;
    }
    return nullptr;
  };
  const Vec *v0 = find_vec(0), *v1 = find_vec(1);
  if (!v0 || !v1) return failed(name, "no model vector for the slew stimulus");
  fs::create_directories(dir);
  std::string dut;
  if (!dut_line(spec, nl, dut, why)) return failed(name, why, clk.s());
  std::map<std::string, std::string> at;
  for (auto& o : spec.outputs) at[o] = "out_" + o;
  std::vector<std::string> inc;
  std::ostringstream ld;
  if (!load_insts(env, loads, at, dir, inc, ld, why)) return failed(name, why, clk.s());
  std::map<std::string, std::string> on_edge;
  for (auto& l : loads) on_edge[l.out] = l.edge;
  const Corner& c = kTT;
  // the segments' output as in the link: one slice's share of the far-end termination (n x term_ohm to VDD/2),
  // not an ideal source, so the switches' drain swing acts back on their gates as in the driver
  LabConf szc = load_conf(env.root + "/driver/sizing/sizing.in");
  double term = 0;
  const int nsl = driver_slices(env);
  if (!szc.err.empty() || !szc.num("term_ohm", term, why) || nsl < 1) return failed(name, szc.err.empty() ? why + " (or no slices in driver/sizing.conf)" : szc.err);
  std::ostringstream d;
  d << deck_head(c, nl, "slew " + spec.name);
  for (auto& i : inc) d << ".include " << i << "\n";
  d << "Vvdd vdd 0 " << c.vdd << "\nVvss vss 0 0\nVhalf half 0 " << c.vdd / 2 << "\nRpad pad half " << fmt("%g", term * nsl) << "\n" << dut << "\n"
    << ld.str();
  for (size_t k = 0; k < spec.inputs.size(); ++k) {
    if (k == di) d << "Vin_" << spec.inputs[k] << " in_" << spec.inputs[k] << " 0 PWL(0 0 1n 0 1.05n " << c.vdd << " 3n " << c.vdd << " 3.05n 0)\n";
    else d << "Vin_" << spec.inputs[k] << " in_" << spec.inputs[k] << " 0 " << base[k] * c.vdd << "\n";
  }
  for (auto& o : spec.outputs)
    if (!on_edge.count(o)) d << "Cl_" << o << " out_" << o << " 0 5f\n";
  d << ".tran 1p 5n\n";
  struct Edge { size_t out; bool rise; };
  std::vector<Edge> edges;
  for (size_t j = 0; j < spec.outputs.size(); ++j) {
    int a = v0->out[j], b = v1->out[j];
    if (!on_edge.count(spec.outputs[j]) || a < 0 || b < 0 || a == b) continue;
    for (int e = 0; e < 2; ++e) {  // e = 0: after the data input rises (1 ns), e = 1: after it falls (3 ns)
      bool rise = (e == 0) == (b == 1);
      edges.push_back({j, rise});
      std::string v = "v(out_" + spec.outputs[j] + ")", dir_s = rise ? " RISE=1" : " FALL=1";
      double v1 = (rise ? 0.2 : 0.8) * c.vdd, v2 = (rise ? 0.8 : 0.2) * c.vdd, td = e ? 3e-9 : 1e-9;
      d << ".meas tran s_tr_" << j << "_" << rise << " TRIG " << v << " VAL=" << v1 << " TD=" << td << dir_s << " TARG " << v
        << " VAL=" << v2 << " TD=" << td << dir_s << "\n";
    }
  }
  if (edges.empty()) return failed(name, "no output with a slew_load follows " + data + " in the Verilog model");
  d << ".end\n";
  std::map<std::string, double> m;
  if (!ngspice(env, dir, d.str(), m, why, true)) return failed(name, why, clk.s());
  CheckResult r;
  r.name = name;
  r.pass = true;
  double ton_min = 1e9, ton_max = 0;
  for (auto& e : edges) {
    const std::string& o = spec.outputs[e.out];
    double t = meas_of(m, "s_tr_" + std::to_string(e.out) + "_" + std::to_string(e.rise)) * 1e12;
    bool turn_on = (on_edge[o] == "rise") == e.rise;
    std::string key = o + (e.rise ? " rise" : " fall") + (turn_on ? " (on)" : " (off)");
    if (std::isnan(t) || t <= 0) {
      r.pass = false;
      r.detail += key + ": no 20-80 % transition; ";
      continue;
    }
    r.figure += (r.figure.empty() ? "" : ", ") + key + " " + fmt("%.1f ps", t);
    if (turn_on) { ton_min = std::min(ton_min, t); ton_max = std::max(ton_max, t); }
    bool bad = t > hi || (turn_on && t < lo);
    if (bad) {
      r.pass = false;
      r.detail += key + ": " + fmt("%.1f ps", t) + (t > hi ? " > " : " < ") + fmt("%.1f ps", t > hi ? hi : lo) + " (" +
                  (t > hi ? "too slow" : "too fast") + " for the segments' gate load); ";
    }
  }
  r.figure += " (20-80 %, tt; turn-on window " + fmt("%.0f", lo) + ".." + fmt("%.0f ps", hi) + ", turn-off <= " + fmt("%.0f ps", hi) + ")";
  if (ton_max > 0) { r.nums.push_back({"slew_on_min_ps", ton_min}); r.nums.push_back({"slew_on_max_ps", ton_max}); }
  r.seconds = clk.s();
  return r;
}

// spacing (the segment delay cell): the delay of the cell (input 50 % to output 50 %, rising and
// falling, 50 ps input edges) driving its place in the driver, the spacing_load lines of its cell.conf
// (hand CDLs), at tt on the extracted netlist; both must equal T/G within spacing_tol
// (labs/segment_delay/lab.conf), T and G from driver/slew.conf.
static CheckResult spacing_check(const CellSpec& spec, const Netlist& nl, const std::vector<Vec>& vv, const Env& env,
                                 const std::string& dir) {
  Clock clk;
  const std::string name = "spacing";
  std::string why;
  SlewDesign sd;
  if (!load_slew_design(env, sd, why)) return failed(name, why);
  LabConf lab = load_conf(env.root + "/labs/segment_delay/lab.conf");
  if (!lab.err.empty()) return failed(name, lab.err);
  double tol;
  if (!lab.num("spacing_tol", tol, why)) return failed(name, why);
  if (spec.inputs.size() != 1 || spec.outputs.size() != 1 || vv.size() != 2 || vv[0].out[0] != 0 || vv[1].out[0] != 1)
    return failed(name, "the delay cell must be a buffer (one input, one output, output = input in the Verilog model)");
  std::vector<LoadInst> loads;
  if (!load_lines(spec, "spacing_load", false, loads, why)) return failed(name, why);
  fs::create_directories(dir);
  std::string dut;
  if (!dut_line(spec, nl, dut, why)) return failed(name, why, clk.s());
  std::map<std::string, std::string> at{{"", "out_" + spec.outputs[0]}};
  std::vector<std::string> inc;
  std::ostringstream ld;
  if (!load_insts(env, loads, at, dir, inc, ld, why)) return failed(name, why, clk.s());
  const Corner& c = kTT;
  const std::string in = "in_" + spec.inputs[0], out = "out_" + spec.outputs[0];
  std::ostringstream d;
  d << deck_head(c, nl, "spacing " + spec.name);
  for (auto& i : inc) d << ".include " << i << "\n";
  d << "Vvdd vdd 0 " << c.vdd << "\nVvss vss 0 0\nVpad pad 0 " << c.vdd / 2 << "\n" << dut << "\n" << ld.str();
  if (loads.empty()) d << "Cl " << out << " 0 5f\n";
  d << "Vin " << in << " 0 PWL(0 0 1n 0 1.05n " << c.vdd << " 3n " << c.vdd << " 3.05n 0)\n.tran 1p 5n\n";
  for (int rise = 1; rise >= 0; --rise)
    d << ".meas tran s_d" << (rise ? "r" : "f") << " TRIG v(" << in << ") VAL=" << c.vdd / 2 << (rise ? " RISE=1" : " FALL=1") << " TARG v("
      << out << ") VAL=" << c.vdd / 2 << (rise ? " RISE=1" : " FALL=1") << "\n";
  d << ".end\n";
  std::map<std::string, double> m;
  if (!ngspice(env, dir, d.str(), m, why, true)) return failed(name, why, clk.s());
  const double target = sd.t_ps / sd.groups;
  double dr = meas_of(m, "s_dr") * 1e12, df = meas_of(m, "s_df") * 1e12;
  CheckResult r;
  r.name = name;
  r.pass = true;
  for (auto [k, v] : {std::pair<const char*, double>{"rising", dr}, {"falling", df}}) {
    double dev = v / target - 1;
    if (!(std::fabs(dev) <= tol)) {
      r.pass = false;
      r.detail += std::string(k) + " delay " + (std::isnan(v) ? std::string("not measured") : fmt("%.1f ps", v)) + " is " +
                  fmt("%+.1f %%", dev * 100) + " off T/G = " + fmt("%.1f ps", target) + " (limit " + fmt("%g %%", tol * 100) + "); ";
    }
  }
  r.figure = "rise " + fmt("%.1f", dr) + " / fall " + fmt("%.1f ps", df) + " vs T/G = " + fmt("%.0f", sd.t_ps) + "/" +
             std::to_string(sd.groups) + " = " + fmt("%.1f ps", target) + " +-" + fmt("%g %%", tol * 100) + " (tt)";
  if (!std::isnan(dr) && !std::isnan(df)) r.nums.push_back({"spacing_ps", (dr + df) / 2});
  r.seconds = clk.s();
  return r;
}

// tiling (kind array): the array is tile_count copies of tile_cell on the tile's own width, its pins
// tile_pins<k> on the same track in every copy (checks/tiling.py); the tile's GDS is taken from
// beside the graded file, else from build/gds.
static CheckResult tiling(const CellSpec& spec, const std::string& gds, const Env& env, const std::string& dir) {
  Clock clk;
  std::string name = "tiling", why, tile, n, pins;
  LabConf conf = load_conf(spec.dir + "/cell.conf");
  if (!conf.str("tile_cell", tile, why) || !conf.str("tile_count", n, why) || !conf.str("tile_pins", pins, why)) return failed(name, why);
  std::string near = fs::path(absp(gds)).parent_path().string() + "/" + tile + ".gds";
  std::string tgds = fs::exists(near) ? near : absp(env.build + "/gds/" + tile + ".gds");
  if (!fs::exists(tgds)) return failed(name, "no " + tgds + " (generate " + tile + " first)");
  fs::create_directories(dir);
  std::string rows = spec.fp_rows > 1 ? " rows=" + std::to_string(spec.fp_rows) + " row_h=" + fmt("%.3f", row_h_um(env)) : "";
  std::string out = capture(q(env.python) + " " + q(checks_dir(env) + "/tiling.py") + " gds=" + q(absp(gds)) + " name=" + q(spec.name) +
                            " tile=" + q(tgds) + " tile_name=" + q(tile) + " count=" + q(n) + " pins=" + q(pins) + rows + " 2>&1");
  spit(dir + "/tiling.txt", out);
  CheckResult r;
  r.name = name;
  r.pass = out.find("\nok 1") != std::string::npos || out.rfind("ok 1", 0) == 0;
  std::string pitch;
  for (auto& l : lines_of(out)) {
    auto w = words(l);
    if (w.size() >= 2 && w[0] == "pitch_um") pitch = w[1];
    if (!w.empty() && (w[0] == "bad" || w[0] == "error")) r.detail += l.substr(l.find(' ') + 1) + "; ";
  }
  r.figure = n + " x " + tile + ", pitch " + (pitch.empty() ? "?" : pitch) + " um" + (r.pass ? ", pins " + pins + " on one track each" : "");
  if (!r.pass && r.detail.empty()) r.detail = "tiling.py: " + out.substr(0, 300);
  r.seconds = clk.s();
  return r;
}

// routes (kind array): matched output routes, measured to the PAD pin.
//  1. shapes (checks/routes.py): the output net (tile_out in cell.conf) is traced from its label through the
//     metals and vias down to the device contacts; in every tile window (rows mirrored as the floorplan) its
//     wire length per metal, via count per via layer, and its very shapes must equal tile 0's.
//  2. resistance (checks/bus_r.py, an array with a floorplan, on its R+C extraction): from every slice's
//     output heads to the PAD pin; the bus part (from where the slice's own wiring meets the bus) must be
//     at most bus_r_max and its spread over the slices (max - min) / mean at most bus_spread_max
//     (driver/array.conf); the extraction's port node must lie on the PAD pin.
static CheckResult routes(const CellSpec& spec, const std::string& gds, const std::string& flat, const Netlist* nl, double dx,
                          const Env& env, const std::string& dir) {
  Clock clk;
  std::string name = "routes", why, n, net;
  LabConf conf = load_conf(spec.dir + "/cell.conf");
  if (!conf.str("tile_count", n, why) || !conf.str("tile_out", net, why)) return failed(name, why);
  fs::create_directories(dir);
  std::string rows = spec.fp_rows > 1 ? " rows=" + std::to_string(spec.fp_rows) + " row_h=" + fmt("%.3f", row_h_um(env)) : "";
  std::string out = capture(q(env.python) + " " + q(checks_dir(env) + "/routes.py") + " gds=" + q(absp(gds)) + " name=" + q(spec.name) +
                            " count=" + q(n) + " net=" + q(net) + rows + " 2>&1");
  spit(dir + "/routes.txt", out);
  CheckResult r;
  r.name = name;
  r.pass = out.find("\nok 1") != std::string::npos;
  std::string t0;
  for (auto& l : lines_of(out)) {
    auto w = words(l);
    if (!w.empty() && w[0] == "tile0") t0 = l.substr(6);
    if (!w.empty() && (w[0] == "bad" || w[0] == "error")) r.detail += l.substr(l.find(' ') + 1) + "; ";
  }
  r.figure = n + " tiles, " + net + " path per tile " + (t0.empty() ? "?" : t0) + (r.pass ? ", all equal" : "");
  if (!r.pass && r.detail.empty()) r.detail = "routes.py: " + out.substr(0, 300);
  if (spec.fp_rows > 0) {
    LabConf lim = load_conf(env.root + "/driver/array.conf");
    double rmax, smax;
    if (!lim.err.empty() || !lim.num("bus_r_max", rmax, why) || !lim.num("bus_spread_max", smax, why))
      return failed(name, lim.err.empty() ? why : lim.err, clk.s());
    if (!nl || !nl->rc) return failed(name, "no R+C extraction of " + spec.name, clk.s());
    std::string resext = fs::path(nl->path).parent_path().string() + "/" + spec.name + "_x.res.ext";
    std::string bout = capture(q(env.python) + " " + q(checks_dir(env) + "/bus_r.py") + " spice=" + q(nl->path) + " resext=" + q(resext) +
                               " gds=" + q(flat) + " net=" + q(net) + " dx=" + fmt("%.3f", dx) +
                               " h=" + fmt("%.3f", row_h_um(env)) + " rows=" + std::to_string(spec.fp_rows) + " cols=" +
                               std::to_string(spec.fp_cols) + " rmax=" + fmt("%g", rmax) + " smax=" + fmt("%g", smax) + " 2>&1");
    spit(dir + "/bus_r.txt", bout);
    double mx = NAN, mn = NAN, spread = NAN, mean = NAN;
    std::string worst;
    bool bok = bout.find("\nok 1") != std::string::npos;
    for (auto& l : lines_of(bout)) {
      auto w = words(l);
      if (w.size() >= 13 && w[0] == "summary") {
        mx = std::stod(w[2]); mn = std::stod(w[4]); mean = std::stod(w[6]); spread = std::stod(w[8]);
        worst = "row " + w[10] + " column " + w[11];
      }
      if (!w.empty() && (w[0] == "bad" || w[0] == "error")) r.detail += l.substr(l.find(' ') + 1) + " (bus: " + dir + "/bus_r.txt); ";
    }
    r.figure += "; bus to the PAD pin " + fmt("%.3f", mn) + ".." + fmt("%.3f ohm", mx) + " (mean " + fmt("%.3f", mean) + ", spread " +
                fmt("%.1f %%", spread * 100) + "; limits " + fmt("%g ohm", rmax) + ", " + fmt("%g %%", smax * 100) + ", every slice in " + dir +
                "/bus_r.txt)";
    if (!bok || std::isnan(mx)) {  // the limits are compared in bus_r.py (its "bad" lines, in r.detail above)
      r.pass = false;
      if (r.detail.find("(bus:") == std::string::npos) r.detail += "bus_r.py: " + bout.substr(0, 300) + "; ";
    }
    r.nums.push_back({"bus_r_max_ohm", mx});
    r.nums.push_back({"bus_r_spread", spread});
  }
  r.seconds = clk.s();
  return r;
}

std::string block_lef_from_layout(const CellSpec& spec, const Env& env, const std::string& gds, const std::string& out_pin,
                                  const std::string& out_lef) {
  std::string pins;
  for (auto& p : spec.pins) pins += (pins.empty() ? "" : ",") + p;
  return capture(q(env.python) + " " + q(checks_dir(env) + "/lef_block.py") + " gds=" + q(absp(gds)) + " name=" + q(spec.name) +
                 " pins=" + q(pins) + " drv=" + q(spec.drv_vdd + "," + spec.drv_vss) + " core=" + q(spec.vdd + "," + spec.vss) +
                 " out=" + q(out_pin) + " out_lef=" + q(out_lef) + " 2>&1");
}

// lef_block (an array that is a part of the driver: the tiled-driver lab): the array as a block LEF written
// from the layout alone (checks/lef_block.py: SIZE = prBoundary, pins = the drawn metal under each pin label,
// other Metal1..Metal3 an obstruction), its pin layers judged (driver supply on Metal3+, core supply on
// the Metal1 rails, data/enables on Metal2, the output on Metal2/Metal3), then read by OpenROAD with the
// kit platform's tech LEF: no ERROR or WARNING, one BLOCK macro with every pin of the CDL.
static CheckResult lef_block(const CellSpec& spec, const std::string& gds, const Env& env, const std::string& dir) {
  Clock clk;
  std::string name = "lef_block", why, outp;
  LabConf conf = load_conf(spec.dir + "/cell.conf");
  if (!conf.str("tile_out", outp, why)) return failed(name, why);
  fs::create_directories(dir);
  std::string lef = absp(dir) + "/" + spec.name + ".lef";
  std::string out = block_lef_from_layout(spec, env, gds, outp, lef);
  spit(dir + "/lef_block.txt", out);
  CheckResult r;
  r.name = name;
  for (auto& l : lines_of(out)) {
    auto w = words(l);
    if (!w.empty() && w[0] == "bad") r.detail += l.substr(4) + "; ";
  }
  bool layers_ok = out.find("\nok 1") != std::string::npos;
  if (!layers_ok && r.detail.empty()) r.detail = "lef_block.py: " + out.substr(0, 300);
  const char* fh = std::getenv("FLOW_HOME");
  std::string tech = std::string(fh ? fh : "/opt/orfs/flow") + "/platforms/ihp-sg13g2/lef/sg13g2_tech.lef";
  int nmacro = 0, npin = 0;
  if (exists(lef)) {
    spit(dir + "/read.tcl", "read_lef " + tech + "\nread_lef " + lef +
                                "\nforeach lib [[ord::get_db] getLibs] { foreach m [$lib getMasters] {\n"
                                "  puts \"MACRO [$m getName] [$m getType]\"\n"
                                "  foreach t [$m getMTerms] { puts \"PIN [$t getName]\" } } }\nexit\n");
    std::string log = capture("cd " + q(dir) + " && openroad -no_init -exit read.tcl 2>&1");
    spit(dir + "/openroad.log", log);
    for (auto& l : lines_of(log)) {
      if (l.rfind("[ERROR", 0) == 0 || l.rfind("[WARNING", 0) == 0) r.detail += "openroad: " + l + "; ";
      auto w = words(l);
      if (w.size() == 3 && w[0] == "MACRO") {
        ++nmacro;
        if (w[1] != spec.name || w[2] != "BLOCK") r.detail += "openroad reads macro " + w[1] + " " + w[2] + "; ";
      }
      if (w.size() == 2 && w[0] == "PIN") ++npin;
    }
    if (nmacro != 1) r.detail += "openroad read " + std::to_string(nmacro) + " macros, not 1; ";
    if (npin != (int)spec.pins.size())
      r.detail += "openroad read " + std::to_string(npin) + " pins, the CDL has " + std::to_string(spec.pins.size()) + "; ";
  } else {
    r.detail += "no LEF written (" + dir + "/lef_block.txt); ";
  }
  r.pass = r.detail.empty();
  r.figure = std::to_string(npin) + "/" + std::to_string(spec.pins.size()) + " pins read by OpenROAD" + (layers_ok ? ", pin layers as required" : "") +
             " (" + lef + ")";
  r.seconds = clk.s();
  return r;
}

// ---------------------------------------------------------------- the full driver array (cell.conf "driver 1")

// zcode_<corner>: output impedance per thermometer code on the extracted array, pull-up and pull-down,
// with the sizing program's operating point (driver/sizing/sizing.in: term_ohm far-end to VDD/2, +-delta_i_ma)
// in the bench driver/sizing/array_z.cir (expanded by the sizing program's own template code). Pass: on
// each side the code nearest target_ohm (driver/sizing.conf) is within zcode_lsb (driver/array.conf) LSB.
// The nodes of an extracted driver array's ports: core and driver supplies on vdd / vss, the output on pad,
// every slice's D on d, slice k's EN on en(k).
static std::map<std::string, std::string> array_nodes(const CellSpec& spec, int slices, const std::string& vdd,
                                                      const std::string& vss, const std::string& pad, const std::string& d,
                                                      const std::function<std::string(int)>& en) {
  std::map<std::string, std::string> node{{spec.vdd, vdd}, {spec.vss, vss}, {"PAD", pad}};
  if (!spec.drv_vdd.empty()) node[spec.drv_vdd] = vdd;
  if (!spec.drv_vss.empty()) node[spec.drv_vss] = vss;
  for (int k = 0; k < slices; ++k) {
    node["D" + std::to_string(k)] = d;
    node["EN" + std::to_string(k)] = en(k);
  }
  return node;
}
// The two copies of an extracted driver array in the impedance benches (driver/sizing/array_z*.cir): copy u
// with every D high (pull-up, output ou), copy d with every D low (pull-down, output od); slice k's enable on
// node en(S, k); core and driver supplies on vdd / 0. Adds the "side" blocks.
static bool array_sides(const CellSpec& spec, const Netlist& nl, int slices,
                        const std::function<std::string(const std::string&, int)>& en,
                        std::map<std::string, std::vector<Vars>>& blocks, std::string& why) {
  Dut ext = netlist_dut(nl);
  for (std::string S : {"u", "d"}) {
    auto node = array_nodes(spec, slices, "vdd", "0", "o" + S, S == "u" ? "vdd" : "0", [&](int k) { return en(S, k); });
    std::string line;
    if (!inst("Xdut" + S, ext, node, line, why)) return false;
    blocks["side"].push_back({{"S", S}, {"XLINE", line}});
  }
  return true;
}
// The impedance benches' settings at one corner (operating point from driver/sizing/sizing.in).
static Vars array_bench_vars(const Corner& c, const Netlist& nl, double term, double di_ma) {
  return {{"CORNER", c.name}, {"MOS", c.mos}, {"RES", c.res}, {"NETLIST", nl.path}, {"T", fmt("%g", c.temp)},
          {"V", fmt("%.3f", c.vdd)}, {"RT", fmt("%g", term)}, {"GM", fmt("%.6g", di_ma * 1e-3)}};
}

// Output impedance of codes 1..n (n = the array's slice count, slices 0..k-1 enabled for code k) on the
// extracted array at one corner, pull-up (zu) and pull-down (zd); every code also written to <dir>/zcode.tsv.
static bool zcode_measure(const CellSpec& spec, const Corner& c, const Netlist& nl, const Env& env, const std::string& dir, int n,
                          std::vector<double>& zu, std::vector<double>& zd, std::string& why) {
  LabConf sz = load_conf(env.root + "/driver/sizing/sizing.in");
  if (!sz.err.empty()) { why = sz.err; return false; }
  double term, di_ma;
  if (!sz.num("term_ohm", term, why) || !sz.num("delta_i_ma", di_ma, why)) return false;
  std::map<std::string, std::vector<Vars>> blocks;
  if (!array_sides(spec, nl, n, [](const std::string& S, int k) { return "en" + S + std::to_string(k); }, blocks, why)) return false;
  Vars common = array_bench_vars(c, nl, term, di_ma);
  zu.assign(n, 0);
  zd.assign(n, 0);
  // the codes in decks of two run side by side (each deck starts with the slices below its first code
  // already on), so the codes of the R+C array (up to 45 s each at ss on a loaded machine, 2026-12-17)
  // spread over the cores
  const int kParts = std::max(1, n / 2);
  std::vector<std::future<std::string>> parts;
  for (int p = 0; p < kParts; ++p) {
    int k0 = n * p / kParts, k1 = n * (p + 1) / kParts;  // codes k0+1 .. k1
    if (k1 <= k0) continue;
    parts.push_back(std::async(std::launch::async, [&, p, k0, k1]() -> std::string {
      std::map<std::string, std::vector<Vars>> b = blocks;
      for (int k = 0; k < n; ++k) b["en"].push_back({{"J", std::to_string(k)}, {"E0", k < k0 ? fmt("%.3f", c.vdd) : "0"}});
      for (int k = k0; k < k1; ++k) b["code"].push_back({{"J", std::to_string(k)}, {"FILE", "k" + std::to_string(k + 1) + ".dat"}});
      std::string pd = dir + "/part" + std::to_string(p);
      try {
        run_ngspice(env, pd, expand(slurp(env.root + "/driver/sizing/array_z.cir"), common, b));
        for (int k = k0 + 1; k <= k1; ++k) {
          auto w = read_wrdata(pd + "/k" + std::to_string(k) + ".dat");
          auto slope = [&](const char* v, const char* i) {
            auto& V = w.at(v); auto& I = w.at(i);
            return -(V.back() - V.front()) / (I.back() - I.front());
          };
          zu[k - 1] = slope("v(tu)", "i(vmu)");
          zd[k - 1] = slope("v(td)", "i(vmd)");
        }
      } catch (const std::exception& e) {
        return e.what();
      }
      return "";
    }));
  }
  std::string perr;
  for (auto& f : parts) {
    std::string e = f.get();
    if (!e.empty() && perr.empty()) perr = e;
  }
  if (!perr.empty()) { why = perr; return false; }
  fs::create_directories(dir);
  std::ostringstream tsv;
  tsv << "# " << spec.name << " extracted, corner " << c.name << " (" << c.mos << " " << c.res << " " << fmt("%.2f V", c.vdd) << " "
      << fmt("%g C", c.temp) << "): output impedance per code, ohm\ncode\tpull_up\tpull_down\n";
  for (int k = 1; k <= n; ++k) tsv << k << "\t" << fmt("%.3f", zu[k - 1]) << "\t" << fmt("%.3f", zd[k - 1]) << "\n";
  spit(dir + "/zcode.tsv", tsv.str());
  return true;
}

// One shared code for both sides (each slice has one enable: driver/sizing's best_shared): pass when that code
// is within tol LSB of target_ohm on both sides, each side's LSB its own step around the target.
static void grade_shared(CheckResult& r, const std::function<double(int)>& zu, const std::function<double(int)>& zd, int n,
                         double target, double tol, const std::string& prefix = "") {
  Shared s = best_shared(zu, zd, target, n);
  r.figure += (r.figure.empty() ? "" : "; ") + prefix + "code " + std::to_string(s.k) + ": pu " + fmt("%.2f ohm", s.pu.z) + " (" +
              fmt("%.2f LSB", s.pu.lsb > 0 ? s.pu.err / s.pu.lsb : 1e9) + "), pd " + fmt("%.2f ohm", s.pd.z) + " (" +
              fmt("%.2f LSB", s.pd.lsb > 0 ? s.pd.err / s.pd.lsb : 1e9) + ")";
  r.nums.push_back({prefix + "code", s.k});
  if (!(s.err <= tol)) {
    r.pass = false;
    r.detail += prefix + "one code for both sides: the best, " + std::to_string(s.k) + ", leaves pu " + fmt("%.2f ohm", s.pu.z) + " and pd " +
                fmt("%.2f ohm", s.pd.z) + ", " + fmt("%.2f LSB", s.err) + " from " + fmt("%g ohm", target) + " (limit " + fmt("%g", tol) + " LSB); ";
  }
}

// zcode_<corner> (the full driver): every code 1..n measured on the extracted array; pass: one code shared by
// both sides is within zcode_lsb (driver/array.conf) LSB of target_ohm (driver/sizing.conf) on each side.
static CheckResult zcode(const CellSpec& spec, const Corner& c, const Netlist& nl, const Env& env, const std::string& dir) {
  Clock clk;
  std::string name = "zcode_" + c.name, why;
  LabConf lim = load_conf(env.root + "/driver/array.conf"), dsg = load_conf(env.root + "/driver/sizing.conf");
  for (auto* L : {&lim, &dsg})
    if (!L->err.empty()) return failed(name, L->err);
  double tol, target, nsl;
  if (!lim.num("zcode_lsb", tol, why) || !dsg.num("target_ohm", target, why) || !dsg.num("slices", nsl, why)) return failed(name, why);
  const int n = (int)nsl;
  std::vector<double> zu, zd;
  if (!zcode_measure(spec, c, nl, env, dir, n, zu, zd, why)) return failed(name, why, clk.s());
  CheckResult r;
  r.name = name;
  r.pass = true;
  grade_shared(r, [&](int k) { return zu[k - 1]; }, [&](int k) { return zd[k - 1]; }, n, target, tol);
  r.figure += ", codes 1.." + std::to_string(n) + " (pu " + fmt("%.0f", zu[0]) + ".." + fmt("%.1f", zu[n - 1]) + ", pd " +
              fmt("%.0f", zd[0]) + ".." + fmt("%.1f", zd[n - 1]) + " ohm) in " + dir + "/zcode.tsv";
  r.seconds = clk.s();
  return r;
}

// impedance (a part of the driver: an array of m = tile_count < n slices, e.g. gsl_drv8 of the tiled-driver lab):
// the impedance per thermometer code c = 1..n of the full driver built from these slices (n from
// driver/sizing.conf), measured on the extracted m-slice array at tt and ss with every slice at the full
// driver's operating point (driver/sizing/array_zpart.cir: all m enabled, the termination scaled by c/m,
// Z_n(c) = (m/c) * the measured slope; exact for identical slices, which lvs, tiling and routes prove).
// Pass: at both corners and on both sides the code nearest target_ohm is within zcode_lsb (driver/array.conf)
// LSB of it, the criterion of the full driver's zcode.
static CheckResult impedance(const CellSpec& spec, const Netlist& nl, const Env& env, const std::string& dir) {
  Clock clk;
  std::string name = "impedance", why, tc;
  LabConf lim = load_conf(env.root + "/driver/array.conf"), dsg = load_conf(env.root + "/driver/sizing.conf"),
          conf = load_conf(spec.dir + "/cell.conf"), sz = load_conf(env.root + "/driver/sizing/sizing.in");
  for (auto* L : {&lim, &dsg, &conf, &sz})
    if (!L->err.empty()) return failed(name, L->err);
  double tol, target, nsl, term, di_ma;
  if (!lim.num("zcode_lsb", tol, why) || !dsg.num("target_ohm", target, why) || !dsg.num("slices", nsl, why) ||
      !conf.str("tile_count", tc, why) || !sz.num("term_ohm", term, why) || !sz.num("delta_i_ma", di_ma, why))
    return failed(name, why);
  const int n = (int)nsl, m = std::atoi(tc.c_str());
  if (m < 1) return failed(name, spec.dir + "/cell.conf: tile_count " + tc);
  std::map<std::string, std::vector<Vars>> blocks;
  if (!array_sides(spec, nl, m, [](const std::string&, int) { return std::string("en"); }, blocks, why)) return failed(name, why);
  for (int c = 1; c <= n; ++c)
    blocks["code"].push_back({{"RTC", fmt("%.6g", term * c / m)}, {"FILE", "c" + std::to_string(c) + ".dat"}});
  struct Res { std::vector<double> zu, zd; std::string why; };
  std::vector<const Corner*> corners = {&kTT, &kSS};
  std::vector<Res> out(corners.size());
  std::vector<std::future<void>> fs;
  for (size_t i = 0; i < corners.size(); ++i)
    fs.push_back(std::async(std::launch::async, [&, i] {
      const Corner& c = *corners[i];
      std::string d = dir + "/" + c.name;
      Vars common = array_bench_vars(c, nl, term, di_ma);
      try {
        run_ngspice(env, d, expand(slurp(env.root + "/driver/sizing/array_zpart.cir"), common, blocks));
        std::ostringstream tsv;
        tsv << "# " << spec.name << " extracted (" << m << " slices) as the driver of " << n << " slices, corner " << c.name
            << ": output impedance per code, ohm\ncode\tpull_up\tpull_down\n";
        for (int k = 1; k <= n; ++k) {
          auto w = read_wrdata(d + "/c" + std::to_string(k) + ".dat");
          auto slope = [&](const char* v, const char* i) {
            auto& V = w.at(v); auto& I = w.at(i);
            return -(V.back() - V.front()) / (I.back() - I.front()) * m / k;
          };
          out[i].zu.push_back(slope("v(tu)", "i(vmu)"));
          out[i].zd.push_back(slope("v(td)", "i(vmd)"));
          tsv << k << "\t" << fmt("%.3f", out[i].zu.back()) << "\t" << fmt("%.3f", out[i].zd.back()) << "\n";
        }
        spit(d + "/zcode.tsv", tsv.str());
      } catch (const std::exception& e) {
        out[i].why = e.what();
      }
    }));
  for (auto& f : fs) f.get();
  CheckResult r;
  r.name = name;
  r.pass = true;
  for (size_t i = 0; i < corners.size(); ++i) {
    const std::string cn = corners[i]->name;
    if (!out[i].why.empty()) return failed(name, cn + ": " + out[i].why, clk.s());
    const auto& zu = out[i].zu; const auto& zd = out[i].zd;
    grade_shared(r, [&](int k) { return zu[k - 1]; }, [&](int k) { return zd[k - 1]; }, n, target, tol, cn + " ");
  }
  r.figure = "as " + std::to_string(n) + " slices from " + std::to_string(m) + ": " + r.figure + " (every code in " + dir + "/<corner>/zcode.tsv)";
  r.seconds = clk.s();
  return r;
}

// an array part's slice count (cell.conf tile_count); 0 if unknown
static int tile_count(const CellSpec& spec) {
  LabConf conf = load_conf(spec.dir + "/cell.conf");
  std::string v, why;
  return conf.err.empty() && conf.str("tile_count", v, why) ? std::atoi(v.c_str()) : 0;
}

// leak_standby (the driver, or an m-slice part of it such as the tiled-driver lab's gsl_drv8): standby
// leakage of the disabled array at the tristate lab's hot_corner (labs/tristate/lab.conf), against
// leakage_multiple (driver/array.conf) x the kit reference: kit tri-state buffers (leak_ref_cells, largest
// first) in the count of equal total drive, from the kit's own spice netlist, in the same bench. Two decks:
//  1. drive match (tt, sizing.in's operating point: term_ohm far-end to VDD/2, +-delta_i_ma): our array
//     with every slice on, and each kit cell into k x term_ohm (= k such cells in parallel into term_ohm)
//     for k = 1..2 x slices; the reference is the (cell, k) whose output impedance (mean of pull-up and
//     pull-down) is nearest ours; on a tie the larger cell (listed first).
//  2. leakage (hot corner, op): every EN = 0, every D = 0 then 1 (kit: TE_B = 1, A = D), PAD held by
//     an ideal source at VSS, at VDD/2 (where the link's far-end termination to VDD/2 parks a disabled
//     output) and at VDD; leakage = the larger of the two supply currents (VDDX with VDD, VSSX with VSS).
// Pass: in every (D, PAD) state ours <= leakage_multiple x the kit group in the same state.
// n = the array's slices; nfull = the full driver's. A part (n < nfull) is matched at its slices' operating
// point in the full driver: termination term_ohm x nfull / n, probe current delta_i_ma x n / nfull.
static CheckResult leak_standby(const CellSpec& spec, const Netlist& nl, const Env& env, const std::string& dir, int n, int nfull) {
  Clock clk;
  std::string name = "leak_standby", why, hc, refs;
  LabConf lim = load_conf(env.root + "/driver/array.conf"), sz = load_conf(env.root + "/driver/sizing/sizing.in"),
          lab = load_lab(env);
  for (auto* L : {&lim, &sz, &lab})
    if (!L->err.empty()) return failed(name, L->err);
  double mult, term, di_ma;
  Corner hot;
  if (!lim.num("leakage_multiple", mult, why) || !lim.str("leak_ref_cells", refs, why) || !sz.num("term_ohm", term, why) ||
      !sz.num("delta_i_ma", di_ma, why) || !lab.str("hot_corner", hc, why) || !parse_corner(hc, hot, why))
    return failed(name, why);
  if (n < 1 || nfull < n) return failed(name, spec.name + ": " + std::to_string(n) + " slices of a driver of " + std::to_string(nfull));
  const double rt = term * nfull / n, di = di_ma * 1e-3 * n / nfull;
  const int mmax = 2 * n;
  std::vector<std::string> refcells;
  {
    std::istringstream is(refs);
    for (std::string w; is >> w;) refcells.push_back(w);
  }
  if (refcells.empty()) return failed(name, "driver/array.conf: leak_ref_cells names no kit cell");
  const int nr = (int)refcells.size();
  Dut ours = netlist_dut(nl);
  std::vector<Dut> kit(nr);
  for (int j = 0; j < nr; ++j) {
    if (!kit_dut(env, refcells[j], kit[j], why)) return failed(name, why);
    for (auto p : {"A", "TE_B", "Z"})
      if (std::find(kit[j].ports.begin(), kit[j].ports.end(), p) == kit[j].ports.end())
        return failed(name, refcells[j] + " has no pin " + p + " (want a tri-state buffer: A, TE_B, Z)");
  }
  auto our_line = [&](const std::string& X, const std::string& vdd, const std::string& vss, const std::string& d,
                      const std::string& en, const std::string& pad, std::string& line) {
    return inst(X, ours, array_nodes(spec, n, vdd, vss, pad, d, [&](int) { return en; }), line, why);
  };
  auto kit_line = [&](int j, const std::string& X, const std::string& vdd, const std::string& vss, const std::string& a,
                      const std::string& teb, const std::string& z, std::string& line) {
    std::map<std::string, std::string> node{{"A", a}, {"TE_B", teb}, {"Z", z}};
    node["VDD"] = vdd;
    node["VSS"] = vss;
    return inst(X, kit[j], node, line, why);
  };
  std::string kit_list;
  for (auto& rc : refcells) kit_list += (kit_list.empty() ? "" : ", ") + rc;
  fs::create_directories(dir);
  // 2. leakage at the hot corner: one array and one of each kit cell (k identical kit cells in parallel
  //    draw exactly k times its current), every state by alter in one deck, beside the drive match
  struct St { int dv; const char* park; };
  std::vector<St> sts;
  for (int dv : {0, 1})
    for (const char* p : {"lo", "mid", "hi"}) sts.push_back({dv, p});
  auto leak_deck = [&](std::map<std::string, double>& meas, std::string& err) {
    std::ostringstream d, ctl;
    d << lab_head(hot, "leak_standby " + spec.name + " vs " + kit_list, {nl.path, kit_spice(env)}) << "Vd dd 0 0\nVz z 0 0\n";
    std::string line;
    if (!our_line("Xo", "vdd_o", "vss_o", "dd", "lo", "z", line)) { err = why; return false; }
    d << line << "\n";
    std::vector<std::string> keys{"o"};
    for (int j = 0; j < nr; ++j) {
      std::string K = "q" + std::to_string(j);
      if (!kit_line(j, "X" + K, "vdd_" + K, "vss_" + K, "dd", "hi", "z" + K, line)) { err = why; return false; }
      d << line << "\nV" << K << " z" << K << " z 0\n";
      keys.push_back(K);
    }
    for (auto& K : keys) d << "Vdd_" << K << " vdd_" << K << " 0 {vsup}\nVss_" << K << " vss_" << K << " 0 0\n";
    ctl << ".control\n";
    for (size_t st = 0; st < sts.size(); ++st) {
      double vz = std::string(sts[st].park) == "lo" ? 0 : std::string(sts[st].park) == "mid" ? hot.vdd / 2 : hot.vdd;
      ctl << "alter vd dc=" << (sts[st].dv ? hot.vdd : 0.0) << "\nalter vz dc=" << vz << "\nop\n";
      for (auto& K : keys) {
        std::string S = K + "_" + std::to_string(st);
        ctl << "let s_" << S << "_idd = -i(vdd_" << K << ")\nprint s_" << S << "_idd\nlet s_" << S << "_iss = i(vss_" << K
            << ")\nprint s_" << S << "_iss\n";
      }
    }
    fs::create_directories(dir + "/leak");
    return ngspice(env, dir + "/leak", d.str() + ctl.str() + ".endc\n.end\n", meas, err, true);
  };
  std::map<std::string, double> lmeas;
  std::string lerr;
  auto lfut = std::async(std::launch::async, [&] { return leak_deck(lmeas, lerr); });
  // 1. drive match at tt
  int m = 0, jr = 0;
  double zo = 0, zk = 0;
  std::ostringstream drive;
  {
    const Corner& c = kTT;
    // decks side by side: our array pulling up, our array pulling down, each kit cell
    const int ng = 2 + nr;
    std::vector<std::ostringstream> d(ng), ctl(ng);
    for (int g = 0; g < ng; ++g) {
      d[g] << "* gaslice leak_standby drive match " << spec.name << " vs " << kit_list << ", corner " << c.name << "\n"
           << ".lib cornerMOSlv.lib " << c.mos << "\n.lib cornerRES.lib " << c.res << "\n.include " << nl.path << "\n.include "
           << kit_spice(env) << "\n.temp " << c.temp << "\n.option rshunt=1e9\nVdd vdd 0 " << c.vdd
           << "\nVlo lo 0 0\nEh half 0 vdd 0 0.5\nVdi di 0 0\n";
      ctl[g] << ".control\ndc Vdi -1 1 2\n";  // the two ends only: the slope, and their mean for the large-signal figure
    }
    int g = 0;
    auto probe = [&](const std::string& K, double rt, double gm) {
      d[g] << "Vm" << K << " o" << K << " t" << K << " 0\nRt" << K << " t" << K << " half " << rt << "\nG" << K << " 0 t" << K
           << " di 0 " << fmt("%.6g", gm) << "\n";
      ctl[g] << "let s_z" << K << " = -(v(t" << K << ")[1]-v(t" << K << ")[0])/(i(vm" << K << ")[1]-i(vm" << K << ")[0])\nprint s_z"
             << K << "\nlet s_v" << K << " = (v(t" << K << ")[0]+v(t" << K << ")[1])/2\nprint s_v" << K << "\nlet s_i" << K
             << " = (i(vm" << K << ")[0]+i(vm" << K << ")[1])/2\nprint s_i" << K << "\n";
    };
    for (std::string S : {"u", "d"}) {
      std::string line;
      g = S == "u" ? 0 : 1;
      if (!our_line("Xo" + S, "vdd", "0", S == "u" ? "vdd" : "lo", "vdd", "oo" + S, line)) { lfut.wait(); return failed(name, why, clk.s()); }
      d[g] << line << "\n";
      probe("o" + S, rt, di);
      for (int j = 0; j < nr; ++j) {
        g = 2 + j;
        for (int k = 1; k <= mmax; ++k) {
          std::string K = "k" + std::to_string(j) + S + std::to_string(k);
          if (!kit_line(j, "X" + K, "vdd", "0", S == "u" ? "vdd" : "lo", "lo", "o" + K, line)) { lfut.wait(); return failed(name, why, clk.s()); }
          d[g] << line << "\n";
          probe(K, rt * k, di / k);
        }
      }
    }
    std::map<std::string, double> meas;
    std::vector<std::map<std::string, double>> mg(ng);
    std::vector<std::string> eg(ng);
    std::vector<std::future<bool>> runs;
    for (int k = 0; k < ng; ++k) {
      std::string dd = dir + "/drive" + std::to_string(k);
      fs::create_directories(dd);
      runs.push_back(std::async(std::launch::async, [&, k, dd] {
        return ngspice(env, dd, d[k].str() + ctl[k].str() + ".endc\n.end\n", mg[k], eg[k], true);
      }));
    }
    bool dok = true;
    for (int k = 0; k < ng; ++k) {
      if (!runs[k].get() && dok) { dok = false; why = eg[k]; }
      meas.insert(mg[k].begin(), mg[k].end());
    }
    if (!dok) {
      lfut.wait();
      return failed(name, why, clk.s());
    }
    // small-signal slope (the zcode measure) and, for the record, the large-signal resistance (rail - V) / I
    auto ls = [&](const std::string& K, bool up, int k) {
      double v = meas_of(meas, "s_v" + K), i = std::fabs(meas_of(meas, "s_i" + K));
      return (up ? c.vdd - v : v) / i / k;
    };
    zo = (meas_of(meas, "s_zou") + meas_of(meas, "s_zod")) / 2;
    drive << "# drive match at " << c.name << " (" << c.mos << " " << c.res << " " << fmt("%.2f V", c.vdd) << " " << fmt("%g C", c.temp)
          << "), into " << fmt("%g", rt) << " ohm to VDD/2 (" << fmt("%g", term) << " ohm x " << nfull << "/" << n << " slices): small-signal slope (the measure used) and large-signal (rail-V)/I, ohm\n"
          << "who\tz_pu\tz_pd\tz_mean\tls_pu\tls_pd\n"
          << spec.name << "\t" << fmt("%.2f", meas_of(meas, "s_zou")) << "\t" << fmt("%.2f", meas_of(meas, "s_zod")) << "\t"
          << fmt("%.2f", zo) << "\t" << fmt("%.2f", ls("ou", true, 1)) << "\t" << fmt("%.2f", ls("od", false, 1)) << "\n";
    double best = 1e30;
    for (int j = 0; j < nr; ++j)
      for (int k = 1; k <= mmax; ++k) {
        std::string ku = "k" + std::to_string(j) + "u" + std::to_string(k), kd = "k" + std::to_string(j) + "d" + std::to_string(k);
        double zu = meas_of(meas, "s_z" + ku) / k, zd = meas_of(meas, "s_z" + kd) / k, z = (zu + zd) / 2;
        drive << k << " x " << refcells[j] << "\t" << fmt("%.2f", zu) << "\t" << fmt("%.2f", zd) << "\t" << fmt("%.2f", z) << "\t"
              << fmt("%.2f", ls(ku, true, k)) << "\t" << fmt("%.2f", ls(kd, false, k)) << "\n";
        // a tie (within 1e-4 of ours: the kit's larger buffers are the smaller ones in parallel, and their
        // measured impedances then differ only in the simulator's last digits) keeps the larger cell, listed first
        if (std::fabs(z - zo) < best - 1e-4 * zo) { best = std::fabs(z - zo); m = k; jr = j; zk = z; }
      }
    if (std::isnan(zo) || m == 0) {
      lfut.wait();
      return failed(name, "drive match gave no impedance; see " + dir + "/drive*/ngspice.log", clk.s());
    }
  }
  if (!lfut.get()) return failed(name, lerr, clk.s());
  auto& meas = lmeas;
  const std::string& refcell = refcells[jr];
  CheckResult r;
  r.name = name;
  r.pass = true;
  double worst_o = 0, worst_q = 0, worst_ratio = 0;
  std::ostringstream tsv;
  tsv << "# " << spec.name << " extracted (" << n << " slices) vs " << m << " x " << refcell << " (kit netlist), every EN = 0, at "
      << hot.name << " (" << hc << "); drive match at tt: ours " << fmt("%.2f", zo) << " ohm, kit group " << fmt("%.2f", zk)
      << " ohm\nD\tPAD\tours_A\tkit_A\tratio\n";
  std::string wst;
  for (size_t s = 0; s < sts.size(); ++s) {
    double o = leak_of(meas, "o_" + std::to_string(s)), q = m * leak_of(meas, "q" + std::to_string(jr) + "_" + std::to_string(s));
    std::string st = "D=" + std::to_string(sts[s].dv) + " PAD=" + (std::string(sts[s].park) == "lo" ? "VSS" : std::string(sts[s].park) == "hi" ? "VDD" : "VDD/2");
    tsv << sts[s].dv << "\t" << sts[s].park << "\t" << fmt("%.4g", o) << "\t" << fmt("%.4g", q) << "\t" << fmt("%.3f", o / q) << "\n";
    worst_o = std::max(worst_o, o);
    worst_q = std::max(worst_q, q);
    if (o / q > worst_ratio || std::isnan(o / q)) { worst_ratio = o / q; wst = st + ": " + amps(o) + " vs " + amps(q); }
    if (!(o <= mult * q) || std::isnan(o) || std::isnan(q)) {
      r.pass = false;
      r.detail += st + ": " + amps(o) + " > " + fmt("%g", mult) + " x " + std::to_string(m) + " " + refcell + " " + amps(q) + "; ";
    }
  }
  spit(dir + "/leak_standby.tsv", tsv.str() + "\n" + drive.str());
  r.figure = "worst " + wst + " (" + fmt("%.2fx", worst_ratio) + "), ours max " + amps(worst_o) + " vs " + std::to_string(m) + " x " +
             refcell + " (drive " + fmt("%.1f", zk) + " vs ours " + fmt("%.1f ohm", zo) + ") max " + amps(worst_q) + " at " +
             hot.name + ", limit " + fmt("%gx", mult) + "; " + dir + "/leak_standby.tsv";
  if (!r.pass) r.detail += "(every EN = 0 at " + hot.name + ")";
  r.nums.push_back({"leak_A", worst_o});
  r.nums.push_back({"leak_kit_A", worst_q});
  r.nums.push_back({"leak_ref_count", (double)m});
  r.seconds = clk.s();
  return r;
}

// em_ir (the full driver, on its R+C extraction): electromigration of the output bus and driver supply
// against the kit's current-density table, and IR drop on VDDX / VSSX (limits and corner: driver/em.conf).
// Currents simulated here, per slice: DC = the array at code n with the data held at 1 and at 0, PAD into
// term_ohm to VDD/2 (each supply's and the output's largest current of the two states / n); RMS = the
// reference slice's R+C extraction (build/runs/gsl_slice/ext) toggling 1010 at the datasheet's highest tried
// rate into its share of the load (n x term_ohm to VDD/2, pad_cap_ff / n). checks/em_ir.py holds them against
// the layout (every cut and line of the three nets) and the extracted supply networks.
static CheckResult em_ir(const CellSpec& spec, const Netlist& nl, const std::string& flat, double dx, const Env& env,
                         const std::string& dir, int n) {
  Clock clk;
  std::string name = "em_ir", why, cs, ratess;
  LabConf em = load_conf(env.root + "/driver/em.conf"), sz = load_conf(env.root + "/driver/sizing/sizing.in"),
          ds = load_conf(env.root + "/driver/datasheet/datasheet.conf");
  for (auto* L : {&em, &sz, &ds})
    if (!L->err.empty()) return failed(name, L->err);
  double term, lead, bits, cpad, trps;
  Corner c;
  if (!em.str("em_corner", cs, why) || !parse_corner(cs, c, why) || !em.num("em_lead_bits", lead, why) || !em.num("em_rms_bits", bits, why) ||
      !sz.num("term_ohm", term, why) || !ds.str("rates_gbps", ratess, why) || !ds.num("pad_cap_ff", cpad, why) ||
      !ds.num("input_tr_ps", trps, why))
    return failed(name, why);
  c.name = "em";
  double rate = 0;
  for (auto& w : words(ratess)) rate = std::max(rate, std::stod(w));
  fs::create_directories(dir);
  // 1. DC: the array, both data states
  Dut arr = netlist_dut(nl);
  std::ostringstream d1, p1;
  for (std::string S : {"u", "d"}) {
    std::map<std::string, std::string> node{{spec.vdd, "hi"}, {spec.vss, "0"}, {spec.drv_vdd, "x" + S}, {spec.drv_vss, "s" + S}, {"PAD", "p" + S}};
    for (int k = 0; k < n; ++k) {
      node["D" + std::to_string(k)] = S == "u" ? "hi" : "0";
      node["EN" + std::to_string(k)] = "hi";
    }
    std::string line;
    if (!inst("X" + S, arr, node, line, why)) return failed(name, why, clk.s());
    d1 << line << "\nVx" << S << " x" << S << " 0 {vsup}\nVs" << S << " s" << S << " 0 0\nVp" << S << " p" << S << " t" << S
       << " 0\nRt" << S << " t" << S << " half " << fmt("%g", term) << "\n";
    for (std::string src : {"vx", "vs", "vp"}) p1 << "let s_" << src << S << " = abs(i(" << src << S << "))\nprint s_" << src << S << "\n";
  }
  std::string deck1 = lab_head(c, "em_ir dc " + spec.name, {nl.path}) + "Ehalf half 0 hi 0 0.5\n" + d1.str() + ".control\nop\n" + p1.str() +
                      ".endc\n.end\n";
  std::map<std::string, double> m1, m2;
  fs::create_directories(dir + "/dc");
  fs::create_directories(dir + "/rms");
  if (!ngspice(env, dir + "/dc", deck1, m1, why, true)) return failed(name, "dc: " + why, clk.s());
  auto per = [&](const char* a, const char* b) { return std::max(meas_of(m1, a), meas_of(m1, b)) / n * 1e3; };  // mA per slice
  double dcx = per("s_vxu", "s_vxd"), dcs = per("s_vsu", "s_vsd"), dcp = per("s_vpu", "s_vpd");
  // 2. RMS: one slice toggling at the highest rate into its share of the load
  Netlist sl;
  if (!parse_netlist(env.build + "/runs/gsl_slice/ext/cell.spice", sl, why)) return failed(name, "the reference slice's extraction: " + why, clk.s());
  double ui = 1e3 / rate, tr = trps;  // ps
  std::map<std::string, std::string> node{{"VDD", "hi"}, {"VSS", "0"}, {"VDDX", "x"}, {"VSSX", "s"}, {"PAD", "p"}, {"D", "din"}, {"EN", "hi"}};
  std::string line;
  if (!inst("Xs", netlist_dut(sl), node, line, why)) return failed(name, why, clk.s());
  std::ostringstream d2;
  d2 << "Ehalf half 0 hi 0 0.5\n" << line << "\nVx x 0 {vsup}\nVs s 0 0\nVp p t 0\nRt t half " << fmt("%g", term * n) << "\nCp p 0 "
     << fmt("%g", cpad / n) << "f\nVd din 0 PULSE(0 {vsup} " << fmt("%g", ui) << "p " << fmt("%g", tr) << "p " << fmt("%g", tr) << "p "
     << fmt("%g", ui - tr) << "p " << fmt("%g", 2 * ui) << "p)\n.control\ntran " << fmt("%g", ui / 50) << "p " << fmt("%g", (lead + bits + 1) * ui)
     << "p\n";
  for (std::string src : {"vx", "vs", "vp"})
    d2 << "meas tran s_r" << src << " RMS i(" << src << ") from=" << fmt("%g", (lead + 1) * ui) << "p to=" << fmt("%g", (lead + 1 + bits) * ui)
       << "p\nprint s_r" << src << "\n";
  d2 << ".endc\n.end\n";
  if (!ngspice(env, dir + "/rms", lab_head(c, "em_ir rms gsl_slice", {sl.path}) + d2.str(), m2, why, true))
    return failed(name, "rms: " + why, clk.s());
  double rx = meas_of(m2, "s_rvx") * 1e3, rs = meas_of(m2, "s_rvs") * 1e3, rp = meas_of(m2, "s_rvp") * 1e3;
  std::string resext = fs::path(nl.path).parent_path().string() + "/" + spec.name + "_x.res.ext";
  std::string cmd = q(env.python) + " " + q(checks_dir(env) + "/em_ir.py") + " gds=" + q(flat) + " spice=" + q(nl.path) + " resext=" +
                            q(resext) + " dx=" + fmt("%.3f", dx) + " h=" + fmt("%.3f", row_h_um(env)) + " rows=" + std::to_string(spec.fp_rows) +
                            " cols=" + std::to_string(spec.fp_cols) + " limits=" + q(env.root + "/driver/em.conf") + " tech=" +
                            q(env.kit + "/libs.tech/magic/ihp-sg13g2-extract.tech") + " vdd=" + fmt("%g", c.vdd) + " dc=PAD:" + fmt("%.5f", dcp) +
                            ",VDDX:" + fmt("%.5f", dcx) + ",VSSX:" + fmt("%.5f", dcs) + " rms=PAD:" + fmt("%.5f", rp) + ",VDDX:" + fmt("%.5f", rx) +
                            ",VSSX:" + fmt("%.5f", rs);
  spit(dir + "/cmd.txt", cmd + "\n");  // the run as made (a test repeats it with the currents moved)
  std::string out = capture(cmd + " 2>&1");
  spit(dir + "/em_ir.txt", out);
  CheckResult r;
  r.name = name;
  r.pass = out.find("\nok 1") != std::string::npos;
  std::string ir, emw;
  for (auto& l : lines_of(out)) {
    auto w = words(l);
    if (w.size() >= 4 && w[0] == "ir") {
      ir += (ir.empty() ? "" : ", ") + w[1] + " " + w[2] + " mV";
      r.nums.push_back({"ir_" + w[1] + "_mv", std::stod(w[2])});
    }
    if (w.size() >= 3 && w[0].rfind("em_worst_", 0) == 0) {
      emw += (emw.empty() ? "" : "; ") + w[0].substr(9) + " " + fmt("%.0f %%", std::stod(w[1]) * 100) + " of the limit (" + l.substr(l.find(w[2])) + ")";
      r.nums.push_back({w[0], std::stod(w[1])});
    }
    if (!w.empty() && (w[0] == "bad" || w[0] == "error")) r.detail += l.substr(l.find(' ') + 1) + "; ";
  }
  if (!r.pass && r.detail.empty()) r.detail = "em_ir.py: " + out.substr(0, 300);
  r.figure = "per slice DC " + fmt("%.3f", dcx) + "/" + fmt("%.3f", dcs) + "/" + fmt("%.3f mA", dcp) + ", RMS at " + fmt("%g Gb/s ", rate) +
             fmt("%.3f", rx) + "/" + fmt("%.3f", rs) + "/" + fmt("%.3f mA", rp) + " (VDDX/VSSX/PAD, " + c.mos + " " + c.res + " " + fmt("%.2f V ", c.vdd) +
             fmt("%g C", c.temp) + "); EM worst " + emw + "; IR drop " + ir + " (limit " +
             (em.kv.count("ir_max_frac") ? fmt("%.1f mV", std::stod(em.kv.at("ir_max_frac")) * c.vdd * 1e3) : std::string("?")) + "); " + dir + "/em_ir.txt";
  r.nums.push_back({"dc_vddx_ma", dcx});
  r.nums.push_back({"rms_vddx_ma", rx});
  r.seconds = clk.s();
  return r;
}

// ---------------------------------------------------------------- per-cell driver

static CheckResult kit_xor(const CellSpec& spec, const Env& env, const std::string& gds, const std::string& dir);

// an array cell that is the full driver (cell.conf "driver 1", written by driver/array.py)
bool is_driver_array(const CellSpec& spec) {
  if (spec.kind != "array") return false;
  LabConf conf = load_conf(spec.dir + "/cell.conf");
  std::string v, why;
  return conf.str("driver", v, why) && v == "1";
}

std::vector<CheckResult> run_cell_checks(const CellSpec& spec, const Template& tmpl, const Env& env,
                                         const std::string& gds, const std::string& rundir_in,
                                         const std::function<void(const CheckResult&)>& progress,
                                         const std::set<std::string>& only) {
  // the graded cell sits right of one tap cell in the flat test layout
  const double dx = tmpl.num("tap_sites") * tmpl.num("site_width");
  std::vector<CheckResult> res;
  size_t told = 1;  // res[0] is DRC, told when it ends
  auto tell = [&] {
    while (told < res.size()) {
      if (progress) progress(res[told]);
      ++told;
    }
  };
  auto add = [&](const CheckResult& r) { res.push_back(r); tell(); };
  fs::create_directories(rundir_in);
  std::string rundir = absp(rundir_in);
  std::string err;
  Clock c0;
  std::string flat = build_flat(spec, env, gds, rundir + "/flat", err);
  std::vector<std::string> names = {"drc", "lvs"};
  if (spec.kind == "logic") names.insert(names.end(), {"sim_tt", "sim_ss"});
  else if (spec.kind == "clocked") names.insert(names.end(), {"sim_tt", "sim_ss", "glitch"});
  if (spec.kind == "logic" && conf_has_key(spec, "slew_load")) names.push_back("slew");
  if (spec.kind == "logic" && conf_has_key(spec, "spacing_load")) names.push_back("spacing");
  else if (spec.kind == "tristate") names.insert(names.end(), {"sim_tt", "sim_ss", "z_tt", "z_ss", "leak_hot"});
  else if (spec.kind == "array") names.insert(names.end(), {"tiling", "routes"});
  if (spec.kind == "array" && !is_driver_array(spec)) names.insert(names.end(), {"impedance", "lef_block", "leak_standby"});
  else if (spec.kind == "segment") names.insert(names.end(), {"sim_tt", "sim_ss", "z_tt", "z_ss", "series_r"});
  else if (spec.kind == "tie") names.insert(names.end(), {"dc_tt", "dc_ss"});
  else if (spec.kind == "tap") names.push_back("tap_ties");
  else if (spec.kind == "fill") names.push_back("fill_nodev");
  else names.push_back("kind");
  if (is_driver_array(spec)) names.insert(names.end(), {"zcode_tt", "zcode_ss", "leak_standby"});
  if (is_driver_array(spec) && spec.fp_rows > 0) names.push_back("em_ir");
  if (flat.empty()) {
    for (auto& n : names) res.push_back(failed(n, err, c0.s()));
    return res;
  }
  auto want = [&](const std::string& n) { return only.empty() || only.count(n) > 0; };
  // DRC is the slow one (about 9 s of fixed start-up): run it beside the rest
  auto drc = std::async(std::launch::async, [&] {
    return want("drc") || spec.kind != "array" ? drc_check(flat, spec.name, env, rundir + "/drc", dx) : CheckResult();
  });
  res.push_back(CheckResult());  // placeholder for drc
  if (spec.kind == "array") {
    // an array of tiles graded as one cell: the tiles' devices are checked in the tile itself, so
    // here DRC, LVS against the array's CDL (which includes the tile's) and the tiling
    // every driver figure comes from the extraction with wiring resistance (R+C)
    Netlist nl;
    std::string eerr;
    Clock ce;
    bool ext_ok = extract(flat, spec.name, env, rundir + "/ext", nl, eerr, true);
    double text = ce.s();
    if (want("lvs")) res.push_back(lvs_check(flat, spec.name, spec.cdl(), env, rundir + "/lvs"));
    if (want("tiling")) res.push_back(tiling(spec, gds, env, rundir + "/tiling"));
    if (want("routes"))
      res.push_back(ext_ok || spec.fp_rows == 0 ? routes(spec, gds, flat, ext_ok ? &nl : nullptr, dx, env, rundir + "/routes") : failed("routes", eerr));
    // the array's figures, in parallel; all but lef_block come from the R+C netlist
    struct Fig { std::string name; std::function<CheckResult()> how; bool needs_ext = true; };
    std::vector<Fig> figs;
    if (is_driver_array(spec)) {
      // the full driver: output impedance per code on the extracted array at both corners, standby leakage, EM/IR
      for (const Corner* c : {&kTT, &kSS})
        figs.push_back({"zcode_" + c->name, [&, c] { return zcode(spec, *c, nl, env, rundir + "/zcode_" + c->name); }});
      figs.push_back({"leak_standby", [&] { return leak_standby(spec, nl, env, rundir + "/leak_standby", driver_slices(env), driver_slices(env)); }});
      if (spec.fp_rows > 0) figs.push_back({"em_ir", [&] { return em_ir(spec, nl, flat, dx, env, rundir + "/em_ir", driver_slices(env)); }});
    } else {
      // a part of the driver (the tiled-driver lab's 8 slices): impedance per code, extrapolated to n slices
      figs.push_back({"impedance", [&] { return impedance(spec, nl, env, rundir + "/impedance"); }});
      figs.push_back({"lef_block", [&] { return lef_block(spec, gds, env, rundir + "/lef_block"); }, false});
      figs.push_back({"leak_standby", [&] { return leak_standby(spec, nl, env, rundir + "/leak_standby", tile_count(spec), driver_slices(env)); }});
    }
    std::vector<std::future<CheckResult>> fs_;
    for (auto& f : figs)
      if (want(f.name))
        fs_.push_back(std::async(std::launch::async, [&] { return ext_ok || !f.needs_ext ? f.how() : failed(f.name, eerr); }));
    for (size_t i = 0; i < fs_.size(); ++i) {
      res.push_back(fs_[i].get());
      if (i == 0) res.back().seconds += text;  // the extraction counted with the first figure
    }
    if (want("drc")) res[0] = drc.get();
    else res.erase(res.begin());
    return res;
  }
  bool deviceless = spec.kind == "tap" || spec.kind == "fill";
  if (!deviceless) res.push_back(lvs_check(flat, spec.name, spec.cdl(), env, rundir + "/lvs"));

  Clock ce;
  Netlist nl;
  std::string eerr;
  // a driver segment or slice: with its wiring resistance (the driver's figures come from R+C)
  bool ext_ok = extract(flat, spec.name, env, rundir + "/ext", nl, eerr, spec.kind == "segment");
  double text = ce.s();
  if (deviceless) {
    add(ext_ok ? lvs_deviceless(spec, nl, rundir + "/ext") : failed("lvs", eerr));
    res.back().seconds += text;
    text = 0;
  } else {
    CheckResult& lvs = res.back();
    std::string fm = ext_ok ? finger_mismatch(spec, nl) : "finger check not run: " + eerr;
    if (!fm.empty()) {
      lvs.pass = false;
      lvs.figure = "mismatch";
      lvs.detail = fm + (lvs.detail.empty() ? "" : " | " + lvs.detail);
    }
    tell();
  }
  if (spec.kind == "logic" || spec.kind == "tie") {
    std::vector<Vec> vv;
    std::string verr;
    bool vok = model_vectors(spec, rundir + "/model", vv, verr);
    for (const Corner* c : {&kTT, &kSS}) {
      std::string n = (spec.kind == "logic" ? "sim_" : "dc_") + c->name;
      if (!ext_ok) add(failed(n, eerr, text));
      else if (!vok) add(failed(n, verr));
      else if (spec.kind == "logic") add(sim_logic(spec, *c, nl, vv, env, rundir + "/" + n));
      else add(dc_tie(spec, *c, nl, vv, env, rundir + "/" + n));
    }
    // slew control (issue 5): the predriver's transition into the segments' gates, the delay cell's spacing
    if (spec.kind == "logic" && conf_has_key(spec, "slew_load")) {
      if (!ext_ok) add(failed("slew", eerr));
      else if (!vok) add(failed("slew", verr));
      else add(slew_check(spec, nl, vv, env, rundir + "/slew"));
    }
    if (spec.kind == "logic" && conf_has_key(spec, "spacing_load")) {
      if (!ext_ok) add(failed("spacing", eerr));
      else if (!vok) add(failed("spacing", verr));
      else add(spacing_check(spec, nl, vv, env, rundir + "/spacing"));
    }
  } else if (spec.kind == "clocked") {
    // a clocked PRBS sequence at tt and ss (both in parallel); glitch joins both corners' windows
    ClockSeq seq;
    std::string verr;
    bool vok = clocked_sequence(spec, rundir + "/model", seq, verr);
    std::vector<std::future<std::pair<CheckResult, CheckResult>>> fs_;
    for (const Corner* c : {&kTT, &kSS})
      fs_.push_back(std::async(std::launch::async, [&, c] {
        if (!ext_ok) return std::make_pair(failed("sim_" + c->name, eerr, text), failed("glitch", eerr));
        if (!vok) return std::make_pair(failed("sim_" + c->name, verr), failed("glitch", verr));
        return sim_clocked(spec, *c, nl, seq, env, rundir + "/sim_" + c->name);
      }));
    std::vector<CheckResult> gl;
    for (auto& f : fs_) {
      auto pr = f.get();
      add(pr.first);
      gl.push_back(pr.second);
    }
    CheckResult g;
    g.name = "glitch";
    g.pass = gl[0].pass && gl[1].pass;
    g.figure = gl[0].figure + ", " + gl[1].figure + " (limit " + fmt("%.0f %%", 100 * kGlitchFrac) + ")";
    g.nums = gl[0].nums;
    g.nums.insert(g.nums.end(), gl[1].nums.begin(), gl[1].nums.end());
    for (auto& x : gl)
      if (!x.pass) g.detail += (g.detail.empty() ? "" : "; ") + x.detail;
    add(g);
  } else if (spec.kind == "tristate") {
    std::vector<Vec> vv;
    std::string verr;
    bool vok = model_vectors(spec, rundir + "/model", vv, verr);
    LabConf lab = load_lab(env);
    auto gate = [&](const std::string& n) -> bool {
      if (!ext_ok) add(failed(n, eerr, text));
      else if (!vok) add(failed(n, verr));
      else return true;
      return false;
    };
    for (const Corner* c : {&kTT, &kSS})
      if (gate("sim_" + c->name)) add(sim_logic(spec, *c, nl, vv, env, rundir + "/sim_" + c->name));
    for (const Corner* c : {&kTT, &kSS})
      if (gate("z_" + c->name)) add(z_check(spec, *c, nl, vv, lab, env, rundir + "/z_" + c->name));
    if (gate("leak_hot")) add(leak_hot(spec, nl, vv, lab, env, rundir + "/leak_hot"));
  } else if (spec.kind == "segment") {
    // driver segment: logic and Z as a tri-state cell, limits from its own cell.conf, plus series_r
    std::vector<Vec> vv;
    std::string verr;
    bool vok = model_vectors(spec, rundir + "/model", vv, verr);
    LabConf conf = load_conf(spec.dir + "/cell.conf");
    for (std::string n : {"sim_tt", "sim_ss", "z_tt", "z_ss", "series_r"}) {
      if (!ext_ok) { add(failed(n, eerr, text)); continue; }
      if (!vok) { add(failed(n, verr)); continue; }
      const Corner& c = n.find("ss") != std::string::npos ? kSS : kTT;
      if (n[0] == 's' && n[1] == 'i') add(sim_logic(spec, c, nl, vv, env, rundir + "/" + n));
      else if (n[0] == 'z') add(z_check(spec, c, nl, vv, conf, env, rundir + "/" + n));
      else add(series_r(spec, nl, vv, conf, env, rundir + "/" + n));
    }
  } else if (spec.kind == "tap") {
    add(ext_ok ? tap_ties(spec, flat, env, rundir + "/ext") : failed("tap_ties", eerr));
  } else if (spec.kind == "fill") {
    add(ext_ok ? fill_nodev(nl) : failed("fill_nodev", eerr));
  } else {
    add(failed("kind", "unknown cell kind '" + spec.kind + "' in " + spec.dir + "/cell.conf"));
  }
  res.push_back(kit_xor(spec, env, gds, rundir + "/kit_xor"));
  if (res.size() >= 3) res[2].seconds += text;  // extraction time counted with the first check after LVS
  res[0] = drc.get();
  if (progress) progress(res[0]);
  return res;
}

// ---------------------------------------------------------------- not a kit cell

// kit_xor: checks/kit_xor.py XORs Activ, GatPoly and Metal1 of the cell against every kit standard
// cell of the same prBoundary footprint (as drawn and mirrored in x); pass = no kit cell equal.
static CheckResult kit_xor(const CellSpec& spec, const Env& env, const std::string& gds, const std::string& dir) {
  Clock c;
  fs::create_directories(dir);
  std::string kit = env.kit + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds";
  int rc = 0;
  std::string out = capture(q(env.python) + " " + q(checks_dir(env) + "/kit_xor.py") + " gds=" + q(absp(gds)) + " name=" +
                                q(spec.name) + " kit=" + q(kit) + " 2>&1",
                            &rc);
  spit(dir + "/kit_xor.txt", out);
  int n = -1;
  std::string equal, closest;
  double best = -1;
  for (auto& l : lines_of(out)) {
    auto w = words(l);
    if (w.size() >= 2 && w[0] == "compared") n = std::stoi(w[1]);
    if (w.size() >= 3 && w[0] == "equal") equal += (equal.empty() ? "" : ", ") + w[1] + (w[2] == "mx" ? " (mirrored in x)" : "");
    if (w.size() >= 4 && w[0] == "kit" && (best < 0 || std::stod(w[3]) < best)) {
      best = std::stod(w[3]);
      closest = w[1];
    }
  }
  if (rc != 0 || n < 0) return failed("kit_xor", "kit_xor.py rc " + std::to_string(rc) + ": " + out.substr(0, 300), c.s());
  CheckResult r;
  r.name = "kit_xor";
  r.pass = equal.empty();
  r.figure = std::to_string(n) + " kit cells of equal footprint" +
             (closest.empty() ? "" : ", closest " + closest + " XOR " + fmt("%.2f", best) + " um2");
  if (!r.pass) r.detail = "Activ, GatPoly and Metal1 equal to kit cell " + equal;
  r.seconds = c.s();
  return r;
}

// ---------------------------------------------------------------- LEF against GDS

CheckResult run_lef_check(const Env& env, const std::string& lef, const std::string& gds_dir, const std::string& rundir) {
  Clock c;
  fs::create_directories(rundir);
  int rc = 0;
  std::string out = capture(q(env.python) + " " + q(checks_dir(env) + "/lef_gds.py") + " lef=" + q(absp(lef)) + " dir=" +
                                q(absp(gds_dir)) + " 2>&1",
                            &rc);
  spit(rundir + "/lef_gds.txt", out);
  CheckResult r;
  r.name = "lef_gds";
  std::string bad, sum;
  int nbad = 0;
  for (auto& l : lines_of(out)) {
    if (l.rfind("bad ", 0) == 0 && nbad++ < 3) bad += (bad.empty() ? "" : "; ") + l.substr(4);
    if (l.rfind("macros ", 0) == 0) sum = l;
  }
  auto w = words(sum);
  if (rc != 0 || w.size() < 6) return failed("lef_gds", "lef_gds.py rc " + std::to_string(rc) + ": " + out.substr(0, 300), c.s());
  r.pass = w[5] == "0";
  r.figure = w[1] + " macros, " + w[3] + " rects, " + w[5] + " off the GDS";
  if (!r.pass) r.detail = bad + (nbad > 3 ? "; ... (" + rundir + "/lef_gds.txt)" : "");
  r.seconds = c.s();
  return r;
}

// ---------------------------------------------------------------- abutment

CheckResult run_abutment_check(const std::vector<CellSpec>& cells, const Template& tmpl, const Env& env,
                               const std::string& gds_dir, const std::string& rundir_in) {
  Clock clk;
  fs::create_directories(rundir_in);
  std::string rundir = absp(rundir_in);
  std::string list, missing;
  for (auto& c : cells) {
    if (c.kind == "tap" || c.kind == "array") continue;  // an array carries its tiles' own taps; graded as a whole
    if (!fs::exists(gds_dir + "/" + c.name + ".gds")) missing += " " + c.name;
    list += (list.empty() ? "" : ",") + c.name;
  }
  if (!missing.empty()) return failed("abutment", "missing GDS in " + gds_dir + ":" + missing);
  std::string tap = absp(gds_dir + "/gsl_tap.gds");
  if (!fs::exists(tap)) return failed("abutment", "missing " + tap);
  std::string out = rundir + "/gsl_abut.gds";
  int rc = sh(py(env) + " " + q(checks_dir(env) + "/tapped.py") + " mode=abut dir=" + q(absp(gds_dir)) + " cells=" + q(list) +
                  " tap=" + q(tap) + " out=" + q(out) + " row_h=" + tmpl.str("row_height") +
                  " tap_pitch=" + tmpl.str("tap_max_pitch"),
              rundir, rundir + "/tapped.log");
  if (rc != 0 || !fs::exists(out))
    return failed("abutment", "building the array failed: " + slurp(rundir + "/tapped.log").substr(0, 300), clk.s());
  CheckResult r = drc_check(out, "gsl_abut", env, rundir + "/drc");
  r.name = "abutment";
  std::string w = slurp(rundir + "/tapped.log");
  auto ws = words(w);
  if (ws.size() >= 3 && ws[0] == "width_um") r.figure += ", rows " + ws[1] + " / " + ws[2] + " um";
  r.seconds = clk.s();
  return r;
}

CheckResult run_kit_abutment_check(const std::vector<CellSpec>& cells, const Template& tmpl, const Env& env,
                                   const std::string& gds_dir, const std::string& rundir_in) {
  // the kit's neighbours in turn (issue 15: an inverter, a flop, a complex gate, the ties, fill and more), and its
  // fill closing the kit rows; each kit cell carries its own substrate and well ties
  static const char* kNeighbours = "sg13g2_inv_1,sg13g2_dfrbp_1,sg13g2_a21oi_1,sg13g2_tiehi,sg13g2_tielo,sg13g2_fill_2,"
                                   "sg13g2_nand2_1,sg13g2_buf_1";
  Clock clk;
  fs::create_directories(rundir_in);
  std::string rundir = absp(rundir_in), list;
  for (auto& c : cells)
    if (c.kind != "tap" && c.kind != "array") list += (list.empty() ? "" : ",") + c.name;
  std::string kit = env.kit + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", out = rundir + "/gsl_kit_abut.gds";
  int rc = sh(py(env) + " " + q(checks_dir(env) + "/tapped.py") + " mode=kit_abut dir=" + q(absp(gds_dir)) + " cells=" + q(list) +
                  " kit=" + q(kit) + " kit_cells=" + kNeighbours + " kit_fill=sg13g2_fill_1 row_h=" + tmpl.str("row_height") +
                  " tap=" + q(absp(gds_dir + "/gsl_tap.gds")) + " out=" + q(out),
              rundir, rundir + "/tapped.log");
  if (rc != 0 || !fs::exists(out))
    return failed("kit_abutment", "building the rows failed: " + slurp(rundir + "/tapped.log").substr(0, 300), clk.s());
  CheckResult r = drc_check(out, "gsl_kit_abut", env, rundir + "/drc", 0, rundir + "/tapped.log");
  r.name = "kit_abutment";
  std::string per;
  int n = 0;
  for (auto& l : lines_of(slurp(rundir + "/drc/drc_count.txt")))
    if (words(l).size() >= 3 && words(l)[0] == "cell") per += l + "\n", ++n;
  spit(rundir + "/per_cell.txt", per);
  if (n > 0) r.detail += " | " + std::to_string(n) + " cells with errors beside kit cells (" + rundir + "/per_cell.txt)";
  r.seconds = clk.s();
  return r;
}

// ---------------------------------------------------------------- comparison with the kit (docs/comparison.md)

namespace {

struct Side {  // one circuit at one corner
  double rise = NAN, fall = NAN, cin = NAN, leak_en = NAN, leak_z = NAN;
};
struct LibFig {
  double area = NAN, rise = NAN, fall = NAN, cin = NAN, leak_en = NAN, leak_z = NAN;
};
struct CornerFig {
  Side ext, sch, kit;
  LibFig lib;
  std::string err;
};
struct CmpRow {
  std::string ours, kit, from, to;
  double area = NAN;
  double w_ours = 0, w_kit = 0;  // total transistor width, um
  int n_ours = 0, n_kit = 0;     // transistor count
  CornerFig c[2];                // tt, ss
  std::string leak_hot;
};

// total width and count of the MOS devices of a kit cell, from the kit's spice netlist
void kit_width(const Env& env, const std::string& cell, double& w, int& n) {
  std::string s = slurp(kit_spice(env));
  bool in = false;
  w = 0;
  n = 0;
  for (auto& l : lines_of(s)) {
    auto ws = words(l);
    if (ws.empty()) continue;
    std::string w0 = lower(ws[0]);
    if (w0 == ".subckt") in = ws.size() > 1 && ws[1] == cell;
    else if (w0 == ".ends") in = false;
    else if (in && w0[0] == 'x' && l.find("mos") != std::string::npos) {
      ++n;
      for (auto& t : ws)
        if (lower(t).rfind("w=", 0) == 0) w += spice_nm(lower(t).substr(2)) / 1000.0;
    }
  }
}

// Liberty figures of the kit cells at one corner (checks/liberty.py reads the kit's .lib in place)
bool liberty_figs(const Env& env, const std::string& lib, const std::vector<CmpRow>& rows, double slew_ns, double load_pf,
                  std::map<std::string, LibFig>& out, double thr[4], std::string& err) {
  std::string arcs;
  for (auto& r : rows) arcs += (arcs.empty() ? "" : ",") + r.kit + ":" + r.from + ":" + r.to;
  std::string path = env.kit + "/libs.ref/sg13g2_stdcell/lib/" + lib;
  std::string o = capture(q(env.python) + " " + q(checks_dir(env) + "/liberty.py") + " lib=" + q(path) + " arcs=" + q(arcs) +
                          " slew=" + fmt("%g", slew_ns) + " load=" + fmt("%g", load_pf) + " 2>&1");
  auto val = [](const std::string& s) { return s == "-" ? NAN : std::stod(s); };
  bool have_thr = false;
  for (auto& l : lines_of(o)) {
    auto w = words(l);
    if (w.empty()) continue;
    try {
      if (w[0] == "error") err += l.substr(6) + "; ";
      else if (w[0] == "thresholds" && w.size() == 5) {
        for (int i = 0; i < 4; ++i) thr[i] = std::stod(w[1 + i]);
        have_thr = true;
      } else if (w[0] == "area" && w.size() == 3) out[w[1]].area = val(w[2]);
      else if (w[0] == "leak" && w.size() == 5) {
        out[w[1]].leak_en = std::isnan(val(w[3])) ? val(w[2]) : val(w[3]);
        out[w[1]].leak_z = val(w[4]);
      } else if (w[0] == "cap" && w.size() == 4) {
        for (auto& r : rows)
          if (r.kit == w[1] && r.from == w[2]) out[w[1]].cin = val(w[3]);
      } else if (w[0] == "delay" && w.size() == 6) {
        out[w[1]].rise = val(w[4]);
        out[w[1]].fall = val(w[5]);
      }
    } catch (...) { err += "unreadable line '" + l + "'; "; }
  }
  if (!have_thr) err += "liberty.py gave no thresholds: " + o.substr(0, 200) + "; ";
  return err.empty();
}

// One ngspice run per cell and corner: static leakage states (op) and the delay / input charge
// transient, on our extracted netlist, our hand CDL (pre-layout) and the kit's spice netlist.
void bench_cell(const CellSpec& spec, const Netlist& nl, const Corner& c, const CmpRow& row, const std::vector<Vec>& vv,
                const double thr[4], double slew_ns, double load_ff, const Env& env, const std::string& dir, CornerFig& f) {
  std::string err;
  Dut ext = netlist_dut(nl), sch, kit;
  std::string sch_path;
  if (!schematic_dut(spec, dir, sch, sch_path, err) || !kit_dut(env, row.kit, kit, err)) { f.err = err; return; }
  // data-input pair: two vectors that differ only in the data input, both driven, outputs differ
  size_t fi = std::find(spec.inputs.begin(), spec.inputs.end(), row.from) - spec.inputs.begin();
  if (fi == spec.inputs.size() || spec.outputs.size() != 1 || spec.outputs[0] != row.to) {
    f.err = "ref line names pins " + row.from + " -> " + row.to + " that " + spec.name + " does not have";
    return;
  }
  const Vec* base = nullptr;
  bool noninv = false;
  for (auto& a : vv)
    for (auto& b : vv) {
      if (base || a.in[fi] != 0 || b.in[fi] != 1) continue;
      bool same = true;
      for (size_t k = 0; k < a.in.size(); ++k) same = same && (k == fi || a.in[k] == b.in[k]);
      if (same && a.out[0] >= 0 && b.out[0] >= 0 && a.out[0] != b.out[0]) { base = &a; noninv = b.out[0] == 1; }
    }
  if (!base) { f.err = "no vector pair toggles " + row.to + " by " + row.from; return; }
  std::vector<size_t> en, zv = z_vectors(vv);
  for (size_t i = 0; i < vv.size(); ++i)
    if (vv[i].out[0] >= 0) en.push_back(i);
  std::vector<StaticInst> st;
  for (const Dut* d : {&ext, &kit}) {
    for (size_t i : en) st.push_back({d, vv[i].in, kFree});
    for (size_t i : zv)
      for (ZMode z : {kHeldLo, kHeldHi}) st.push_back({d, vv[i].in, z});
  }
  std::ostringstream d, ctl;
  if (!static_bench(spec, st, 0, "l", d, ctl, err)) { f.err = err; return; }
  // transient: the data input rises at t1 and falls at t2; linear ramps whose lower-upper
  // threshold time is slew_ns (thresholds from the Liberty file), load_ff on the output
  const double ramp = slew_ns * 1e-9 / ((thr[1] - thr[0]) / 100.0), t1 = 0.2e-9, t2 = 2.7e-9, tend = 5.2e-9;
  const double vin = c.vdd * thr[2] / 100.0, vout = c.vdd * thr[3] / 100.0;
  std::ostringstream m;
  const char* tags[3] = {"e", "s", "k"};
  const Dut* duts[3] = {&ext, &sch, &kit};
  for (int t = 0; t < 3; ++t) {
    std::string T = tags[t];
    std::map<std::string, std::string> node{{spec.vdd, "hi"}, {spec.vss, "lo"}, {spec.outputs[0], "o_" + T}};
    for (size_t k = 0; k < spec.inputs.size(); ++k) node[spec.inputs[k]] = k == fi ? "i_" + T : (base->in[k] ? "hi" : "lo");
    std::string line;
    if (!inst("Xd" + T, *duts[t], node, line, err)) { f.err = err; return; }
    d << line << "\nVi_" << T << " i_" << T << " 0 PWL(0 0 " << t1 << " 0 " << t1 + ramp << " {vsup} " << t2 << " {vsup} "
      << t2 + ramp << " 0)\nCl_" << T << " o_" << T << " 0 " << load_ff << "f\n";
    const char* up = noninv ? "RISE" : "FALL";
    const char* dn = noninv ? "FALL" : "RISE";
    m << "meas tran s_d" << T << "_a TRIG v(i_" << T << ") VAL=" << vin << " RISE=1 TARG v(o_" << T << ") VAL=" << vout << " " << up
      << "=1\n"
      << "meas tran s_d" << T << "_b TRIG v(i_" << T << ") VAL=" << vin << " FALL=1 TARG v(o_" << T << ") VAL=" << vout << " " << dn
      << "=1\n"
      << "meas tran s_q" << T << "_a INTEG i(vi_" << T << ") FROM=" << t1 - 20e-12 << " TO=" << t2 - 20e-12 << "\n"
      << "meas tran s_q" << T << "_b INTEG i(vi_" << T << ") FROM=" << t2 - 20e-12 << " TO=" << tend << "\n";
  }
  std::string deck = lab_head(c, "compare " + spec.name, {nl.path, sch_path, kit_spice(env)}) + d.str() + ".control\nop\n" +
                     ctl.str() + "tran 10p " + fmt("%g", tend) + "\n" + m.str() + ".endc\n.end\n";
  std::map<std::string, double> r;
  fs::create_directories(dir);
  if (!ngspice(env, dir, deck, r, err, true)) { f.err = err; return; }
  Side* sides[3] = {&f.ext, &f.sch, &f.kit};
  for (int t = 0; t < 3; ++t) {
    std::string T = tags[t];
    double a = meas_of(r, "s_d" + T + "_a") * 1e12, b = meas_of(r, "s_d" + T + "_b") * 1e12;
    // input a rises: output rises if non-inverting
    sides[t]->rise = noninv ? a : b;
    sides[t]->fall = noninv ? b : a;
    // the source delivers -i; charge in on the rise plus charge out on the fall, over 2 VDD
    double qa = -meas_of(r, "s_q" + T + "_a"), qb = meas_of(r, "s_q" + T + "_b");
    sides[t]->cin = (qa + qb) / (2 * c.vdd) * 1e15;
  }
  // leakage power, pW: mean over the states, each state's larger supply-pin current times VDD
  size_t k = 0;
  for (Side* s : {&f.ext, &f.kit}) {
    double se = 0, sz = 0;
    for (size_t i = 0; i < en.size(); ++i) se += leak_of(r, "l" + std::to_string(k++));
    for (size_t i = 0; i < 2 * zv.size(); ++i) sz += leak_of(r, "l" + std::to_string(k++));
    s->leak_en = se / en.size() * c.vdd * 1e12;
    s->leak_z = zv.empty() ? NAN : sz / (2 * zv.size()) * c.vdd * 1e12;
  }
}

std::string n1(double v, const char* f = "%.1f") { return std::isnan(v) ? std::string("-") : fmt(f, v); }
std::string rf(double r, double f) { return n1(r, "%.0f") + "/" + n1(f, "%.0f"); }
double mean2(double a, double b) { return (a + b) / 2; }

}  // namespace

CheckResult run_comparison(const std::vector<CompareCell>& cells, const Env& env, const std::string& rundir_in,
                           const std::string& out_md, int jobs) {
  Clock clk;
  fs::create_directories(rundir_in);
  std::string rundir = absp(rundir_in), why;
  LabConf lab = load_lab(env);
  if (!lab.err.empty()) return failed("comparison", lab.err);
  double slew, load_ff;
  std::string libs[2], hc;
  Corner hot;
  if (!lab.num("compare_slew_ns", slew, why) || !lab.num("compare_load_ff", load_ff, why) || !lab.str("liberty_tt", libs[0], why) ||
      !lab.str("liberty_ss", libs[1], why) || !lab.str("hot_corner", hc, why) || !parse_corner(hc, hot, why))
    return failed("comparison", why);
  const Corner* corners[2] = {&kTT, &kSS};

  // rows: the lab's ref lines whose cell was built and extracted
  std::vector<CmpRow> rows;
  std::map<std::string, const CompareCell*> by;
  for (auto& c : cells) by[c.spec.name] = &c;
  for (auto& n : lab.ref_order) {
    if (!by.count(n)) continue;
    CmpRow r;
    r.ours = n;
    r.kit = lab.ref.at(n).kit;
    r.from = lab.ref.at(n).from;
    r.to = lab.ref.at(n).to;
    r.area = by[n]->area_um2;
    r.leak_hot = by[n]->leak_hot;
    for (auto& d : by[n]->spec.devices) { r.w_ours += d.w / 1000.0; ++r.n_ours; }
    kit_width(env, r.kit, r.w_kit, r.n_kit);
    rows.push_back(r);
  }
  if (rows.empty()) return failed("comparison", "no cell of " + lab.path + " ref lines was built");

  // Liberty figures, one liberty.py run per corner
  std::map<std::string, LibFig> lib[2];
  double thr[2][4];
  for (int ci = 0; ci < 2; ++ci)
    if (!liberty_figs(env, libs[ci], rows, slew, load_ff * 1e-3, lib[ci], thr[ci], why)) return failed("comparison", why);

  // model vectors and netlists
  std::vector<std::vector<Vec>> vvs(rows.size());
  std::vector<Netlist> nls(rows.size());
  for (size_t i = 0; i < rows.size(); ++i) {
    const CompareCell& cc = *by[rows[i].ours];
    if (!parse_netlist(cc.netlist, nls[i], why) || !model_vectors(cc.spec, rundir + "/" + rows[i].ours + "/model", vvs[i], why))
      return failed("comparison", rows[i].ours + ": " + why);
  }

  // hot-corner evidence: the lab's candidate corners on the probe cells (ours and kit, tri-stated)
  std::string probe_s;
  lab.str("hot_probe", probe_s, why);
  std::vector<size_t> probe;
  for (auto& p : words(probe_s))
    for (size_t i = 0; i < rows.size(); ++i)
      if (rows[i].ours == p && !z_vectors(vvs[i]).empty()) probe.push_back(i);
  std::vector<Corner> cand(lab.candidates.size());
  for (size_t i = 0; i < cand.size(); ++i)
    if (!parse_corner(lab.candidates[i], cand[i], why)) return failed("comparison", why);
  // per candidate, per probe: worst tri-stated leakage current, ours and kit
  std::vector<std::vector<std::pair<double, double>>> hotfig(cand.size(), std::vector<std::pair<double, double>>(probe.size(), {NAN, NAN}));
  std::vector<std::string> hoterr(cand.size());

  // jobs: 2 per row (tt, ss) + 1 per candidate
  struct Job { int kind; size_t a; int b; };
  std::vector<Job> todo;
  for (size_t i = 0; i < rows.size(); ++i)
    for (int ci = 0; ci < 2; ++ci) todo.push_back({0, i, ci});
  for (size_t i = 0; i < cand.size(); ++i) todo.push_back({1, i, 0});
  std::atomic<size_t> next{0};
  auto worker = [&]() {
    for (size_t j; (j = next++) < todo.size();) {
      const Job& jb = todo[j];
      if (jb.kind == 0) {
        const CmpRow& r = rows[jb.a];
        bench_cell(by[r.ours]->spec, nls[jb.a], *corners[jb.b], r, vvs[jb.a], thr[jb.b], slew, load_ff, env,
                   rundir + "/" + r.ours + "/" + corners[jb.b]->name, rows[jb.a].c[jb.b]);
      } else {
        const Corner& c = cand[jb.a];
        std::ostringstream d, ctl;
        std::vector<std::string> inc{kit_spice(env)};
        std::vector<Dut> kits(probe.size()), exts(probe.size());
        std::vector<std::vector<StaticInst>> per(probe.size());
        std::string err;
        bool ok = true;
        for (size_t p = 0; p < probe.size() && ok; ++p) {
          size_t i = probe[p];
          inc.push_back(nls[i].path);
          exts[p] = netlist_dut(nls[i]);
          ok = kit_dut(env, rows[i].kit, kits[p], err);
          for (size_t v : z_vectors(vvs[i]))
            for (const Dut* dd : {&exts[p], &kits[p]})
              for (ZMode z : {kHeldLo, kHeldHi}) per[p].push_back({dd, vvs[i][v].in, z});
          ok = ok && static_bench(by[rows[i].ours]->spec, per[p], 0, "c" + std::to_string(p) + "_", d, ctl, err);
        }
        std::map<std::string, double> m;
        std::string dir = rundir + "/hot_" + std::to_string(jb.a);
        fs::create_directories(dir);
        if (ok)
          ok = ngspice(env, dir, lab_head(c, "hot-corner candidate", inc) + d.str() + ".control\nop\n" + ctl.str() + ".endc\n.end\n", m, err, true);
        if (!ok) { hoterr[jb.a] = err; continue; }
        for (size_t p = 0; p < probe.size(); ++p) {
          double o = 0, q2 = 0;
          for (size_t k = 0; k < per[p].size(); ++k) {
            double v = leak_of(m, "c" + std::to_string(p) + "_" + std::to_string(k));
            if (per[p][k].dut == &exts[p]) o = std::max(o, v);
            else q2 = std::max(q2, v);
          }
          hotfig[jb.a][p] = {o, q2};
        }
      }
    }
  };
  std::vector<std::thread> pool;
  for (int k = 0; k < std::max(1, jobs); ++k) pool.emplace_back(worker);
  for (auto& t : pool) t.join();

  // ---- the page
  std::ostringstream md;
  std::string errs;
  for (auto& r : rows)
    for (int ci = 0; ci < 2; ++ci)
      if (!r.c[ci].err.empty()) errs += r.ours + " " + corners[ci]->name + ": " + r.c[ci].err + "; ";
  for (size_t i = 0; i < cand.size(); ++i)
    if (!hoterr[i].empty()) errs += "candidate " + cand[i].name + ": " + hoterr[i] + "; ";
  md << "# gaslice cells vs the kit's standard cells\n\n"
     << "Generated by `build/gaslice all` (code: `run_comparison` in `src/checks/checks.cpp`, limits and cell pairs in "
     << "`labs/tristate/lab.conf`); every number comes from that run. Kit figures are read at run time from "
     << "`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell` (spice netlist, Liberty).\n\n"
     << "Benches (one ngspice run per cell and corner, identical for every circuit): delay from the data input, "
     << "input ramp " << fmt("%g", slew) << " ns between the Liberty slew thresholds (" << fmt("%g", thr[0][0]) << "-"
     << fmt("%g", thr[0][1]) << " %), " << fmt("%g", load_ff) << " fF on the output, other inputs at a state that passes the data "
     << "input, " << fmt("%g", thr[0][2]) << " % to " << fmt("%g", thr[0][3]) << " %; C_in = charge drawn by the data input over its rise "
     << "and fall, / (2 VDD) (Miller included); leakage = mean over the states of the larger supply-pin current x VDD: enabled = "
     << "every state the Verilog model drives, Z = every state it gives z, with the output held at VSS and at VDD by an ideal source. "
     << "`ours` = Magic extraction of the generated layout (devices + parasitic C), `sch` = our hand CDL before layout, "
     << "`kit` = the kit's spice netlist (devices with junction areas, no wiring C), `lib` = the kit Liberty (delay "
     << "interpolated at " << fmt("%g", slew) << " ns / " << fmt("%g", load_ff * 1e-3) << " pF; its mean leakage over the "
     << "states it lists; for the tri-state cells its load index counts the Z pin's own capacitance in the total, so its "
     << "delays sit below the kit spice bench). Ours of drive 1 have no kit cell of equal drive and are set against drive 2.\n\n";
  for (int ci = 0; ci < 2; ++ci) {
    const Corner& c = *corners[ci];
    md << "## " << c.mos << ", " << fmt("%.2f", c.vdd) << " V, " << fmt("%g", c.temp) << " C (Liberty `" << libs[ci] << "`)\n\n"
       << "| ours | kit | area µm² ours / kit | delay ps rise/fall: ours · sch · kit · lib | C_in fF: ours · sch · kit · lib | "
       << "leak enabled pW: ours · kit · lib | leak Z pW: ours · kit · lib |\n|---|---|---|---|---|---|---|\n";
    for (auto& r : rows) {
      const CornerFig& f = r.c[ci];
      const LibFig& L = lib[ci][r.kit];
      md << "| " << r.ours << " | " << r.kit << " | " << n1(r.area, "%.2f") << " / " << n1(L.area, "%.2f") << " | "
         << rf(f.ext.rise, f.ext.fall) << " · " << rf(f.sch.rise, f.sch.fall) << " · " << rf(f.kit.rise, f.kit.fall) << " · "
         << rf(L.rise, L.fall) << " | " << n1(f.ext.cin, "%.2f") << " · " << n1(f.sch.cin, "%.2f") << " · " << n1(f.kit.cin, "%.2f") << " · " << n1(L.cin, "%.2f")
         << " | " << n1(f.ext.leak_en, "%.0f") << " · " << n1(f.kit.leak_en, "%.0f") << " · " << n1(L.leak_en, "%.0f") << " | "
         << n1(f.ext.leak_z, "%.0f") << " · " << n1(f.kit.leak_z, "%.0f") << " · " << n1(L.leak_z, "%.0f") << " |\n";
    }
    md << "\n";
  }
  // hot corner
  md << "## Hot corner (standby leakage, `leak_hot`)\n\n"
     << "Configured: `hot_corner " << hc << "`. Worst tri-stated leakage current (both A values, output held at either rail) "
     << "at each candidate corner of the lab file:\n\n| corner |";
  for (size_t p : probe) md << " " << rows[p].ours << " · " << rows[p].kit << " |";
  md << "\n|---|";
  for (size_t p = 0; p < probe.size(); ++p) md << "---|";
  md << "\n";
  int best = -1;
  double bestv = -1;
  for (size_t i = 0; i < cand.size(); ++i) {
    md << "| " << cand[i].name << " |";
    double s = 0;
    for (size_t p = 0; p < probe.size(); ++p) {
      md << " " << amps(hotfig[i][p].first) << " · " << amps(hotfig[i][p].second) << " |";
      s += hotfig[i][p].second;
    }
    md << "\n";
    if (s > bestv) { bestv = s; best = (int)i; }
  }
  bool hot_is_max = best >= 0 && cand[best].mos == hot.mos && cand[best].vdd == hot.vdd && cand[best].temp == hot.temp;
  md << "\n" << (best < 0 ? std::string("No candidate ran.") :
                 hot_is_max ? "The configured hot corner is the candidate with the highest kit leakage in this run."
                            : "**The configured hot corner is not the highest-leakage candidate in this run (" + cand[best].name + " is).**")
     << "\n\n| ours | leak_hot (ours vs kit) |\n|---|---|\n";
  for (auto& r : rows)
    if (!r.leak_hot.empty()) md << "| " << r.ours << " | " << r.leak_hot << " |\n";

  // sentences from the measured numbers (tt)
  md << "\n## Where ours is bigger or slower, and why\n\n";
  auto join = [](const std::vector<std::string>& v) {
    std::string o;
    for (size_t i = 0; i < v.size(); ++i) o += (i ? (i + 1 == v.size() ? " and " : ", ") : "") + v[i];
    return o;
  };
  auto shortname = [](const std::string& n) { return n.rfind("gsl_", 0) == 0 ? n.substr(4) : n; };
  std::vector<std::string> big_layout, big_netlist, slow_para, slow_circ, cin_layout, cin_circ;
  double wr_lo = 1e9, wr_hi = 0, para_lo = 1e9, para_hi = 0;
  for (auto& r : rows) {
    const LibFig& L = lib[0][r.kit];
    double ar = r.area / L.area, wr = r.w_ours / r.w_kit;
    if (ar > 1.02) {
      (wr <= ar ? big_layout : big_netlist).push_back(shortname(r.ours) + " " + fmt("%.2fx", ar));
      if (wr <= ar) { wr_lo = std::min(wr_lo, wr); wr_hi = std::max(wr_hi, wr); }
    }
    const CornerFig& f = r.c[0];
    double o = mean2(f.ext.rise, f.ext.fall), sc = mean2(f.sch.rise, f.sch.fall), k = mean2(f.kit.rise, f.kit.fall);
    if (o > 1.05 * k) {
      if (sc <= 1.05 * k) {  // the hand netlist is not slower: the gap is the layout
        slow_para.push_back(shortname(r.ours));
        para_lo = std::min(para_lo, o - sc);
        para_hi = std::max(para_hi, o - sc);
      } else {
        slow_circ.push_back(shortname(r.ours) + " " + fmt("%.0f", o) + " vs " + fmt("%.0f ps", k) + " (netlist " + fmt("%+.0f", sc - k) +
                            ", layout " + fmt("%+.0f", o - sc) + ", " + fmt("%.2fx", wr) + " the width)");
      }
    }
    if (f.ext.cin > 1.2 * f.kit.cin) {
      std::string t = shortname(r.ours) + " " + fmt("%.1f", f.ext.cin) + " vs " + fmt("%.1f", f.kit.cin);
      (f.sch.cin <= 1.2 * f.kit.cin ? cin_layout : cin_circ).push_back(t + " (" + fmt("%.1f", f.sch.cin) + " before layout)");
    }
  }
  if (big_layout.empty() && big_netlist.empty()) md << "No cell of ours is more than 2 % larger than its kit counterpart. ";
  if (!big_layout.empty())
    md << "Ours is larger for " << join(big_layout) << " with " << fmt("%.2f", wr_lo) << "-" << fmt("%.2fx", wr_hi)
       << " the kit's transistor width, so the extra area is layout (our template's row and the placer's rules), not the netlist. ";
  if (!big_netlist.empty()) md << "Larger with more transistor width than the kit: " << join(big_netlist) << ". ";
  if (slow_para.empty() && slow_circ.empty()) md << "No cell of ours is more than 5 % slower than the kit's spice netlist at tt. ";
  if (!slow_para.empty())
    md << "At tt " << join(slow_para) << " are more than 5 % slower than the kit's spice netlist while their hand netlist is not: "
       << "the gap (" << fmt("%.0f", para_lo) << "-" << fmt("%.0f ps", para_hi)
       << ") is the layout's wiring capacitance, which the kit's spice netlist does not carry. ";
  if (!slow_circ.empty())
    md << "Slower already as a netlist (mean of rise and fall at tt, parts in ps, our total transistor width against the kit's): "
       << join(slow_circ) << ". ";
  if (!cin_layout.empty() || !cin_circ.empty()) {
    md << "The data input loads more than 1.2x the kit's";
    if (!cin_circ.empty()) md << " by circuit for " << join(cin_circ) << " fF";
    if (!cin_circ.empty() && !cin_layout.empty()) md << ", and";
    if (!cin_layout.empty()) md << " by layout capacitance for " << join(cin_layout) << " fF";
    md << ".";
  }
  md << "\n";
  if (!errs.empty()) md << "\n**Bench errors:** " << errs << "\n";
  spit(out_md, md.str());

  CheckResult r;
  r.name = "comparison";
  r.pass = errs.empty() && hot_is_max;
  r.figure = std::to_string(rows.size()) + " cells, " + std::to_string(cand.size()) + " hot-corner candidates";
  r.detail = errs + (hot_is_max ? "" : "configured hot corner is not the highest-leakage candidate");
  r.seconds = clk.s();
  return r;
}

// ---------------------------------------------------------------- JSON

std::string json_escape(const std::string& s) {
  std::string o;
  for (unsigned char c : s) {
    switch (c) {
      case '"': o += "\\\""; break;
      case '\\': o += "\\\\"; break;
      case '\n': o += "\\n"; break;
      case '\r': o += "\\r"; break;
      case '\t': o += "\\t"; break;
      default:
        if (c < 0x20) { char b[8]; std::snprintf(b, sizeof b, "\\u%04x", c); o += b; }
        else o += (char)c;
    }
  }
  return o;
}

std::string report_json(const std::string& cell, const std::vector<CheckResult>& rs, const InputProblem& input) {
  bool all = !input.bad && !rs.empty();
  double t = 0;
  for (auto& r : rs) { all = all && r.pass; t += r.seconds; }
  std::ostringstream o;
  o << "{\"cell\": \"" << json_escape(cell) << "\", \"pass\": " << (all ? "true" : "false")
    << ", \"seconds_sum\": " << fmt("%.2f", t) << ", \"input_problem\": "
    << (input.bad ? "\"" + json_escape(input.reason) + "\"" : std::string("null")) << ", \"checks\": [";
  for (size_t i = 0; i < rs.size(); ++i) {
    auto& r = rs[i];
    o << (i ? ", " : "") << "{\"name\": \"" << json_escape(r.name) << "\", \"pass\": " << (r.pass ? "true" : "false")
      << ", \"figure\": \"" << json_escape(r.figure) << "\", \"detail\": \"" << json_escape(r.detail)
      << "\", \"seconds\": " << fmt("%.2f", r.seconds) << ", \"nums\": {";
    for (size_t k = 0; k < r.nums.size(); ++k) o << (k ? ", " : "") << "\"" << json_escape(r.nums[k].first) << "\": " << fmt("%.6g", r.nums[k].second);
    o << "}}";
  }
  o << "]}";
  return o.str();
}

}  // namespace gsl
