// The graded labs (labs/<lab>/): `gaslice check <lab> <submission>`, `gaslice lab <lab>`, and the
// reference's expected report written by `gaslice all`.
#include "core/labflow.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <unistd.h>

#include "checks/checks.h"
#include "core/cell.h"
#include "core/lab.h"
#include "core/run.h"
#include "solver/placer.h"
#include "views/gds.h"

namespace gsl {

namespace {

std::vector<std::string> words(const std::string& s) { return split_words(s); }
double num_of(const CheckResult& r, const std::string& k) {
  for (auto& n : r.nums)
    if (n.first == k) return n.second;
  return NAN;
}

// The reference's figures, from build/reports/<cell>.json (written by `make`, i.e. `gaslice all`).
struct RefReport {
  bool found = false;
  std::string path;
  int sites = 0;
  double area = NAN;
  std::map<std::string, CheckResult> checks;
};
std::string unescape(const std::string& s) {
  std::string o;
  for (size_t i = 0; i < s.size(); ++i) {
    if (s[i] == '\\' && i + 1 < s.size()) {
      char c = s[++i];
      o += c == 'n' ? '\n' : c == 't' ? '\t' : c;
    } else o += s[i];
  }
  return o;
}
RefReport load_ref(const Env& env, const std::string& cell) {
  RefReport R;
  R.path = env.build + "/reports/" + cell + ".json";
  std::string s = read_file(R.path);
  if (s.empty()) return R;
  R.found = true;
  std::smatch m;
  if (std::regex_search(s, m, std::regex("\"sites\": ([0-9]+)"))) R.sites = std::stoi(m[1]);
  if (std::regex_search(s, m, std::regex("\"area_um2\": ([-0-9.eE+]+)"))) R.area = std::stod(m[1]);
  std::regex re("\\{\"name\": \"([^\"]*)\", \"pass\": (true|false), \"figure\": \"((?:[^\"\\\\]|\\\\.)*)\"[^{]*(?:\"nums\": \\{([^}]*)\\})?");
  for (auto it = std::sregex_iterator(s.begin(), s.end(), re); it != std::sregex_iterator(); ++it) {
    CheckResult r;
    r.name = (*it)[1];
    r.pass = (*it)[2] == "true";
    r.figure = unescape((*it)[3]);
    std::string nums = (*it)[4];
    std::regex nre("\"([^\"]+)\": ([-0-9.eE+]+)");
    for (auto jt = std::sregex_iterator(nums.begin(), nums.end(), nre); jt != std::sregex_iterator(); ++jt)
      r.nums.push_back({(*jt)[1], std::stod((*jt)[2])});
    R.checks[r.name] = r;
  }
  return R;
}

// rows > 1: an array of that many rows (cell.conf floorplan), its boundary also holding the output tree below
// the rows: at least rows x the row height
CheckResult pitch_check(const InputProblem& b, const Template& t, int rows = 1) {
  CheckResult r;
  r.name = "pitch";
  double sw = t.num("site_width"), rh = t.num("row_height") * rows, g = t.num("grid");
  if (!b.has_boundary) {
    r.figure = "no prBoundary";
    r.detail = "no prBoundary box on 189/4: a placer cannot step the cell";
    return r;
  }
  double sites = b.width_um / sw;
  bool whole = std::fabs(sites - std::round(sites)) * sw < g / 2,
       tall = rows > 1 ? b.height_um > rh - g / 2 : std::fabs(b.height_um - rh) < g / 2;
  r.pass = whole && tall;
  r.figure = fmt("%.2f", b.width_um) + " x " + fmt("%.2f um", b.height_um) + (whole ? " = " + fmt("%.0f sites", sites) : "");
  if (!whole) r.detail = "width " + fmt("%.3f um", b.width_um) + " is not a multiple of the site width " + fmt("%.2f um", sw) + "; ";
  if (!tall) r.detail += "height " + fmt("%.3f um", b.height_um) + (rows > 1 ? " is less than " : " is not ") + std::to_string(rows) +
                         " row height(s), " + fmt("%.2f um", rh);
  return r;
}

CheckResult width_check(const InputProblem& b, const RefReport& ref, const Lab& L, const Template& t) {
  CheckResult r;
  r.name = "width";
  double sw = t.num("site_width");
  if (!b.has_boundary) { r.figure = "no prBoundary"; r.detail = "no prBoundary box on 189/4"; return r; }
  if (!ref.found || ref.sites <= 0) {
    r.figure = "no reference";
    r.detail = "reference report " + ref.path + " missing: run make";
    return r;
  }
  int sites = (int)std::lround(b.width_um / sw);
  r.pass = sites <= ref.sites + L.width_slack_sites;
  r.figure = std::to_string(sites) + " sites";
  if (!r.pass)
    r.detail = std::to_string(sites) + " sites > reference " + std::to_string(ref.sites) + " + " + std::to_string(L.width_slack_sites) +
               " allowed: every slice of the array pays for this site";
  return r;
}

// One graded cell of a lab.
struct LabRow {
  std::string cell;
  std::vector<CheckResult> checks;   // the lab's checks that apply to this cell, in lab order
  std::vector<std::string> ref_fig;  // reference's figure per check ("" if unknown)
  int passed = 0;
  double area = NAN, ref_area = NAN, delay = NAN, ref_delay = NAN, leak = NAN, ref_leak = NAN, leak_kit = NAN;
  std::string input_problem;
};

LabRow grade(const Lab& L, const std::string& cell, const Template& t, const std::vector<CheckResult>& rs,
             const InputProblem& b, const RefReport& ref, int rows = 1) {
  LabRow row;
  row.cell = cell;
  for (auto& c : L.checks) {
    CheckResult r;
    if (c == "pitch") r = pitch_check(b, t, rows);
    else if (c == "width") r = width_check(b, ref, L, t);
    else if (!is_implemented_check(c)) {
      r.name = c;
      r.figure = "not yet available";
      r.detail = "no grader for " + c + " exists yet; the lab cannot be passed until it does";
    } else {
      auto it = std::find_if(rs.begin(), rs.end(), [&](const CheckResult& x) { return x.name == c; });
      if (it == rs.end()) continue;  // not a check of this cell's kind (e.g. dc_tt for an inverter)
      r = *it;
    }
    row.checks.push_back(r);
    auto rit = ref.checks.find(c);
    if (c == "pitch" || c == "width") row.ref_fig.push_back(ref.sites > 0 ? std::to_string(ref.sites) + " sites" : "");
    else row.ref_fig.push_back(rit == ref.checks.end() ? "" : rit->second.figure);
    row.passed += r.pass;
  }
  if (b.has_boundary) row.area = b.width_um * b.height_um;
  row.ref_area = ref.area;
  for (auto& r : rs) {
    if (r.name == "sim_tt") row.delay = num_of(r, "delay_ps");
    if (r.name == "leak_hot" || r.name == "leak_standby") { row.leak = num_of(r, "leak_A"); row.leak_kit = num_of(r, "leak_kit_A"); }
  }
  if (ref.checks.count("sim_tt")) row.ref_delay = num_of(ref.checks.at("sim_tt"), "delay_ps");
  for (const char* k : {"leak_hot", "leak_standby"})
    if (ref.checks.count(k)) row.ref_leak = num_of(ref.checks.at(k), "leak_A");
  return row;
}

std::string amps(double a) {
  if (std::isnan(a)) return "n/a";
  if (std::fabs(a) < 1e-9) return fmt("%.1f pA", a * 1e12);
  if (std::fabs(a) < 1e-6) return fmt("%.2f nA", a * 1e9);
  return fmt("%.2f uA", a * 1e6);
}
std::string versus(double x, double ref, const std::string& unit_fmt, bool current = false) {
  auto f = [&](double v) { return current ? amps(v) : fmt(unit_fmt.c_str(), v); };
  if (std::isnan(x)) return "n/a";
  std::string s = f(x);
  if (!std::isnan(ref)) s += " vs reference " + f(ref) + (ref > 0 ? " (" + fmt("%.2fx", x / ref) + ")" : "");
  return s;
}

void print_row(const Lab& L, const LabRow& row) {
  for (size_t i = 0; i < row.checks.size(); ++i) {
    const CheckResult& r = row.checks[i];
    std::printf("  %-11s %s  %s\n", r.name.c_str(), r.pass ? "PASS" : "FAIL", r.figure.c_str());
    if (!row.ref_fig[i].empty()) std::printf("  %-11s       reference: %s\n", "", row.ref_fig[i].c_str());
    if (!r.pass) {
      if (!r.detail.empty()) std::printf("  %-11s       why: %s\n", "", r.detail.c_str());
      auto h = L.hints.find(r.name);
      // no hint where the check could not measure (a missing reference, a step that did not run)
      bool measured = r.figure != "not run" && r.figure != "no reference" && r.figure != "no result" && r.figure != "not yet available";
      if (h != L.hints.end() && measured) std::printf("  %-11s       hint: %s\n", "", h->second.c_str());
    }
  }
  std::printf("score %s: %d/%zu checks passed (%.0f %%)\n", row.cell.c_str(), row.passed, row.checks.size(),
              row.checks.empty() ? 0.0 : 100.0 * row.passed / row.checks.size());
  std::printf("  area    %s\n", versus(row.area, row.ref_area, "%.2f um2").c_str());
  if (!std::isnan(row.delay) || !std::isnan(row.ref_delay))
    std::printf("  delay   %s (tt, worst input-to-output, 5 fF)\n", versus(row.delay, row.ref_delay, "%.1f ps").c_str());
  if (!std::isnan(row.leak) || !std::isnan(row.ref_leak))
    std::printf("  leakage %s (tri-stated, hot corner; the kit cell: %s)\n", versus(row.leak, row.ref_leak, "", true).c_str(),
                amps(row.leak_kit).c_str());
}

std::string jnum(double v) { return std::isnan(v) ? "null" : fmt("%.6g", v); }

std::string row_json(const Lab& L, const LabRow& row) {
  std::ostringstream o;
  o << "{\"cell\": \"" << json_escape(row.cell) << "\", \"passed\": " << row.passed << ", \"total\": " << row.checks.size()
    << ", \"score\": " << jnum(row.checks.empty() ? 0.0 : (double)row.passed / row.checks.size())
    << ", \"area_um2\": " << jnum(row.area) << ", \"ref_area_um2\": " << jnum(row.ref_area) << ", \"delay_tt_ps\": " << jnum(row.delay)
    << ", \"ref_delay_tt_ps\": " << jnum(row.ref_delay) << ", \"leak_hot_A\": " << jnum(row.leak) << ", \"ref_leak_hot_A\": "
    << jnum(row.ref_leak) << ", \"checks\": [";
  for (size_t i = 0; i < row.checks.size(); ++i) {
    const CheckResult& r = row.checks[i];
    auto h = L.hints.find(r.name);
    o << (i ? ", " : "") << "{\"name\": \"" << json_escape(r.name) << "\", \"pass\": " << (r.pass ? "true" : "false")
      << ", \"figure\": \"" << json_escape(r.figure) << "\", \"reference\": \"" << json_escape(row.ref_fig[i]) << "\", \"detail\": \""
      << json_escape(r.pass ? "" : r.detail) << "\", \"hint\": \"" << json_escape(!r.pass && h != L.hints.end() ? h->second : "")
      << "\", \"seconds\": " << fmt("%.2f", r.seconds) << "}";
  }
  o << "]}";
  return o.str();
}

std::string lab_json(const Lab& L, const std::string& submission, const std::vector<LabRow>& rows, const std::string& problem) {
  int p = 0, n = 0;
  for (auto& r : rows) { p += r.passed; n += (int)r.checks.size(); }
  std::ostringstream o;
  o << "{\"lab\": \"" << json_escape(L.name) << "\", \"submission\": \"" << json_escape(submission) << "\", \"pass\": "
    << (problem.empty() && n > 0 && p == n ? "true" : "false") << ", \"passed\": " << p << ", \"total\": " << n
    << ", \"score\": " << jnum(n ? (double)p / n : 0.0) << ", \"input_problem\": "
    << (problem.empty() ? std::string("null") : "\"" + json_escape(problem) + "\"") << ", \"cells\": [";
  for (size_t i = 0; i < rows.size(); ++i) o << (i ? ", " : "") << row_json(L, rows[i]);
  o << "]}\n";
  return o.str();
}

int bad_input(const Lab& L, const std::string& sub, const std::string& why, const std::string& json) {
  std::fprintf(stderr, "bad input: %s\n", why.c_str());
  if (!json.empty()) write_file(json, lab_json(L, sub, {}, why));
  return 2;
}

// The PNG: the graded layout with every DRC marker of the run (checks/render_png.py, KLayout LayoutView).
void render_png(const Env& env, const Template& t, const std::string& gds, const std::string& cell, const LabRow& row,
                const std::string& rundir, const std::string& png) {
  std::string notes;
  for (auto& r : row.checks)
    if (!r.pass) notes += (notes.empty() ? "" : ";") + r.name + " FAIL";
  double dx = t.num("tap_sites") * t.num("site_width");
  std::string cmd = klayout_cmd(env) + " -r " + shell_quote(env.root + "/checks/render_png.py") + " -rd gds=" + shell_quote(gds) +
                    " -rd cell=" + shell_quote(cell) + " -rd drc_dir=" + shell_quote(rundir + "/drc/out") + " -rd dx=" + fmt("%.3f", dx) +
                    " -rd out=" + shell_quote(png) + " -rd notes=" + shell_quote(notes.empty() ? "all checks pass" : notes);
  int rc = run(cmd, rundir + "/render_png.log");
  if (rc == 0 && exists(png)) std::printf("wrote %s (layout with the DRC markers)\n", png.c_str());
  else std::fprintf(stderr, "png: rendering failed (rc %d), see %s/render_png.log\n", rc, rundir.c_str());
}

// Grade one GDS as cell `cell` of the lab; prints progress and the report.
LabRow grade_gds(const Env& env, const Template& t, const Lab& L, const std::string& cell, const std::string& gds,
                 const std::string& rundir, const std::string& png, bool& bad, std::string& why) {
  CellSpec spec = load_cell(env.root, cell);
  InputProblem ip = validate_input(spec, gds);
  if (ip.bad) { bad = true; why = ip.reason; return LabRow(); }
  RefReport ref = load_ref(env, cell);
  std::printf("lab %s (%s): grading %s from %s\n", L.name.c_str(), L.title.c_str(), cell.c_str(), gds.c_str());
  std::printf("  reference figures: %s\n", ref.found ? ref.path.c_str() : ("none (" + ref.path + " missing: run make)").c_str());
  std::printf("  run folder %s; DRC, LVS, extraction and simulation take 15-40 s\n", rundir.c_str());
  std::fflush(stdout);
  auto t0 = std::chrono::steady_clock::now();
  auto progress = [&](const CheckResult& r) {
    double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    std::printf("  ... %5.1f s  %-9s done (%s)\n", s, r.name.c_str(), r.pass ? "pass" : "fail");
    std::fflush(stdout);
  };
  auto rs = run_cell_checks(spec, t, env, gds, rundir, progress);
  if (std::find(L.checks.begin(), L.checks.end(), "abut") != L.checks.end()) {
    // the cell abutted with itself (two rows, one mirrored about VDD, between taps): what a slice row does
    std::string ad = rundir + "/abut", gd = ad + "/gds";
    mkdirs(gd);
    run("cp " + shell_quote(gds) + " " + shell_quote(gd + "/" + cell + ".gds") + " && cp " +
        shell_quote(env.build + "/gds/gsl_tap.gds") + " " + shell_quote(gd + "/gsl_tap.gds"));
    CheckResult a = run_abutment_check({spec, spec}, t, env, gd, ad);
    a.name = "abut";
    progress(a);
    rs.push_back(a);
  }
  LabRow row = grade(L, cell, t, rs, ip, ref, std::max(1, spec.fp_rows));
  print_row(L, row);
  if (!png.empty()) render_png(env, t, gds, cell, row, rundir, png);
  return row;
}

// labs whose submission is a constraint file (labs/placer): "require <family>" lines
bool read_constraints(const std::string& path, std::set<std::string>& req, std::string& why) {
  if (!exists(path)) { why = "no such file " + path; return false; }
  std::string s = read_file(path);
  if (s.empty()) { why = path + " is empty"; return false; }
  if (s.size() >= 4 && s[0] == 0 && s[1] == 6 && s[2] == 0 && s[3] == 2) {
    why = path + " is a GDS file; this lab takes a constraint file (lines 'require <rule>')";
    return false;
  }
  const auto& fam = constraint_families();
  std::istringstream is(s);
  std::string line;
  int n = 0;
  while (std::getline(is, line)) {
    ++n;
    for (unsigned char c : line)
      if (c < 0x20 && c != '\t' && c != '\r') { why = path + ":" + std::to_string(n) + ": not a text file"; return false; }
    auto h = line.find('#');
    auto w = words(h == std::string::npos ? line : line.substr(0, h));
    if (w.empty()) continue;
    if (w.size() != 2 || w[0] != "require") {
      why = path + ":" + std::to_string(n) + ": expected 'require <rule>', got '" + line + "'";
      return false;
    }
    if (std::find(fam.begin(), fam.end(), w[1]) == fam.end()) {
      std::string f;
      for (auto& x : fam) f += " " + x;
      why = path + ":" + std::to_string(n) + ": the placer has no constraint family '" + w[1] + "' (it has:" + f + ")";
      return false;
    }
    req.insert(w[1]);
  }
  return true;
}

int finish(const Lab& L, const std::string& sub, const std::vector<LabRow>& rows, const std::string& json) {
  int p = 0, n = 0;
  for (auto& r : rows) { p += r.passed; n += (int)r.checks.size(); }
  if (!json.empty()) write_file(json, lab_json(L, sub, rows, ""));
  bool ok = n > 0 && p == n;
  std::printf("lab %s: %s, score %d/%d (%.0f %%)\n", L.name.c_str(), ok ? "PASS" : "FAIL", p, n, n ? 100.0 * p / n : 0.0);
  return ok ? 0 : 1;
}

}  // namespace

int cmd_lab_check(const Env& env, const Template& t, const KitRules& rules, const std::string& name, const std::string& sub,
                  const std::string& json, const std::string& png) {
  Lab L = load_lab_def(env.root, name);
  for (auto& c : L.checks)
    if (check_what(c).rfind("(no grader", 0) == 0)
      return bad_input(L, sub, L.conf + " lists check '" + c + "', which no grader implements", json);
  if (L.available.empty()) {
    std::string why = L.needs.empty() ? "no reference cell exists yet" : "still needed: " + L.needs;
    std::printf("lab %s (%s): not yet available: %s\n", L.name.c_str(), L.title.c_str(), why.c_str());
    return bad_input(L, sub, "lab " + L.name + " cannot grade yet (not yet available)", json);
  }
  std::string rundir = env.build + "/runs/lab_" + name + "_" + std::to_string(::getpid());
  mkdirs(rundir);
  std::vector<LabRow> rows;
  if (L.submission == "constraints") {
    std::set<std::string> req;
    std::string why;
    if (!read_constraints(sub, req, why)) return bad_input(L, sub, why, json);
    PlaceOptions opt;
    for (auto& f : constraint_families())
      if (!req.count(f)) opt.drop.insert(f);
    std::string dropped;
    for (auto& d : opt.drop) dropped += " " + d;
    std::printf("lab %s: %zu constraint families required, not required:%s\n", L.name.c_str(), req.size(),
                dropped.empty() ? " none" : dropped.c_str());
    for (auto& c : L.available) {
      CellSpec spec = load_cell(env.root, c);
      std::printf("  regenerating %s with the placer ...\n", c.c_str());
      std::fflush(stdout);
      Placement p = place_cell(spec, t, rules, opt);
      std::printf("  %s: %d sites, %s, %.2f s\n", c.c_str(), p.sites, p.proven ? "proven optimal" : "not proven", p.seconds);
      std::string gds = rundir + "/" + c + ".gds", err = write_gds(env, p, rundir + "/place", gds);
      if (!err.empty()) return bad_input(L, sub, "drawing " + c + " failed: " + err, json);
      bool bad = false;
      LabRow row = grade_gds(env, t, L, c, gds, rundir + "/" + c, png.empty() ? "" : png.substr(0, png.rfind('.')) + "_" + c + ".png", bad, why);
      if (bad) return bad_input(L, sub, c + ": " + why, json);
      rows.push_back(row);
    }
    return finish(L, sub, rows, json);
  }
  // a GDS: its top cell names the lab cell it is graded as
  std::vector<std::string> tops;
  std::string why;
  if (!gds_top_cells(sub, tops, why)) return bad_input(L, sub, why, json);
  std::string cell, listed;
  for (auto& c : L.cells) listed += " " + c;
  for (auto& tc : tops)
    if (std::find(L.cells.begin(), L.cells.end(), tc) != L.cells.end()) cell = tc;
  if (cell.empty()) {
    std::string tt;
    for (auto& x : tops) tt += " " + x;
    return bad_input(L, sub, sub + ": top cell(s)" + (tt.empty() ? " none" : tt) + " is not a cell of lab " + L.name +
                                 " (name the top cell one of:" + listed + ")", json);
  }
  if (std::find(L.available.begin(), L.available.end(), cell) == L.available.end())
    return bad_input(L, sub, "the reference of " + cell + " is not yet available in this lab (not in cells/ORDER)", json);
  bool bad = false;
  LabRow row = grade_gds(env, t, L, cell, sub, rundir, png, bad, why);
  if (bad) return bad_input(L, sub, why, json);
  rows.push_back(row);
  return finish(L, sub, rows, json);
}

int cmd_lab_sheet(const Env& env, const Template& t, const KitRules& rules, const std::string& name, bool write) {
  if (!is_lab(env.root, name)) {
    std::fprintf(stderr, "no such lab '%s' (labs with a lab.conf:", name.c_str());
    for (auto& l : list_labs(env.root)) std::fprintf(stderr, " %s", l.c_str());
    std::fprintf(stderr, ")\n");
    return 2;
  }
  Lab L = load_lab_def(env.root, name);
  std::string s = sheet_section(L, env, t, rules);
  if (!write) {
    std::fputs(s.c_str(), stdout);
    return 0;
  }
  std::string why;
  if (!write_sheet_section(L, s, why)) { std::fprintf(stderr, "%s\n", why.c_str()); return 1; }
  std::printf("wrote the generated section of %s/README.md\n", L.dir.c_str());
  return 0;
}

void write_lab_reports(const Env& env, const Template& t, const KitRules& rules,
                       const std::map<std::string, std::vector<CheckResult>>& results,
                       const std::map<std::string, std::pair<double, double>>& boundary, const CheckResult& abut) {
  for (auto& name : list_labs(env.root)) {
    Lab L = load_lab_def(env.root, name);
    std::string why;
    if (!write_sheet_section(L, sheet_section(L, env, t, rules), why)) std::fprintf(stderr, "[labs] %s\n", why.c_str());
    std::ostringstream md;
    md << "# Lab " << L.name << ": the reference's expected report\n\n"
       << "Generated by `make` (`build/gaslice all`) from the reference layouts `build/gds/<cell>.gds`, graded by the lab's "
       << "checks with the grading code of `build/gaslice check " << L.name << " <file>`"
       << (L.submission == "constraints" ? " (here: the cells as the placer makes them with every constraint family)" : "")
       << "; `abut` here is the library's abutment array (every cell beside the others, both row orientations), where a "
       << "submission is abutted with itself. Figures in full: `build/reports/<cell>.json`.\n\n";
    if (L.available.empty()) {
      md << "Not yet available: " << (L.needs.empty() ? "no reference cell exists yet" : "still needed: " + L.needs) << ".\n";
    } else {
      md << "| cell | score |";
      for (auto& c : L.checks) md << " " << c << " |";
      md << " area µm² | delay tt ps | leak hot |\n|---|---|";
      for (size_t i = 0; i < L.checks.size() + 3; ++i) md << "---|";
      md << "\n";
      for (auto& c : L.available) {
        auto it = results.find(c);
        auto bt = boundary.find(c);
        if (it == results.end() || bt == boundary.end()) { md << "| " << c << " | not built |\n"; continue; }
        InputProblem b;
        b.has_boundary = true;
        b.width_um = bt->second.first;
        b.height_um = bt->second.second;
        RefReport self;
        self.found = true;
        self.sites = (int)std::lround(b.width_um / t.num("site_width"));
        std::vector<CheckResult> rs = it->second;
        rs.push_back(abut);  // the library's abutment array (every cell, both row orientations)
        rs.back().name = "abut";
        LabRow row = grade(L, c, t, rs, b, self, std::max(1, load_cell(env.root, c).fp_rows));  // as the lab's own check does
        md << "| " << c << " | " << row.passed << "/" << row.checks.size() << " |";
        for (auto& ck : L.checks) {
          auto r = std::find_if(row.checks.begin(), row.checks.end(), [&](const CheckResult& x) { return x.name == ck; });
          md << " " << (r == row.checks.end() ? "-" : r->pass ? "pass" : "**FAIL**") << " |";
        }
        md << " " << fmt("%.2f", row.area) << " | " << (std::isnan(row.delay) ? "-" : fmt("%.1f", row.delay)) << " | "
           << (std::isnan(row.leak) ? "-" : amps(row.leak)) << " |\n";
      }
    }
    write_file(L.dir + "/expected.md", md.str());
  }
}

}  // namespace gsl
