#include "core/flow.h"

#include <atomic>
#include <future>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <mutex>
#include <sstream>
#include <stdexcept>
#include <thread>
#include <unistd.h>

#include "checks/checks.h"
#include "core/cell.h"
#include "core/labflow.h"
#include "core/run.h"
#include "driver/datasheet.h"
#include "driver/sizing.h"
#include "solver/compose.h"
#include "solver/placer.h"
#include "views/gds.h"
#include "views/lef.h"
#include "views/liberty.h"

namespace gsl {

namespace {
std::string place_json(const Placement& p) {
  std::ostringstream s;
  s << "{\"sites\": " << p.sites << ", \"width_um\": " << p.width / 1000.0 << ", \"area_um2\": "
    << p.width / 1000.0 * p.height / 1000.0 << ", \"lower_bound_sites\": " << p.lower_bound
    << ", \"proven_optimal\": " << (p.proven ? "true" : "false") << ", \"gap\": \"" << json_escape(p.gap_note)
    << "\", \"solve_seconds\": " << p.seconds << ", \"proof_seconds\": " << p.proof_seconds
    << ", \"wire_seconds\": " << p.wire_seconds << ", \"proof_steps\": " << p.proof_steps << ", \"width_steps\": "
    << p.width_steps << ", \"wire_steps\": " << p.wire_steps << ", \"columns\": " << p.columns
    << ", \"wire_um\": " << p.wire / 1000.0 << "}";
  return s.str();
}
std::string with_place(std::string report, const Placement& p) {
  auto b = report.find('{');
  return report.insert(b + 1, "\"place\": " + place_json(p) + ", ");
}
// GSL_SKIP_CHECKS=a,b: the named checks are left out of `check` and `lefcheck` (and said so). Only
// for showing that a damage test depends on the check that catches it (docs/ci.md); `all` ignores it.
bool skipped(const std::string& name) {
  const char* e = std::getenv("GSL_SKIP_CHECKS");
  if (!e) return false;
  std::string s = std::string(",") + e + ",";
  return s.find("," + name + ",") != std::string::npos;
}
std::vector<CheckResult> without_skipped(std::vector<CheckResult> rs) {
  std::vector<CheckResult> kept;
  for (auto& r : rs) {
    if (skipped(r.name)) std::printf("  %-11s skipped (GSL_SKIP_CHECKS)\n", r.name.c_str());
    else kept.push_back(r);
  }
  return kept;
}
void print_results(const std::string& cell, const std::vector<CheckResult>& rs) {
  for (auto& r : rs)
    std::printf("  %-11s %s  %s%s%s\n", r.name.c_str(), r.pass ? "PASS" : "FAIL", r.figure.c_str(),
                r.pass || r.detail.empty() ? "" : "  -- ", r.pass ? "" : r.detail.c_str());
}
}  // namespace

int cmd_check(const Env& env, const Template& t, const std::string& name, const std::string& gds,
              const std::string& json, const std::set<std::string>& only) {
  CellSpec cell;
  try {
    cell = load_cell(env.root, name);
  } catch (const std::exception& e) {
    std::fprintf(stderr, "bad input: %s\n", e.what());
    return 2;
  }
  InputProblem ip = validate_input(cell, gds);
  if (ip.bad) {
    std::fprintf(stderr, "bad input: %s: %s\n", gds.c_str(), ip.reason.c_str());
    if (!json.empty()) write_file(json, report_json(name, {}, ip));
    return 2;
  }
  // run folder: private per run, under the build folder
  std::string rundir = env.build + "/runs/check_" + name + "_" + std::to_string(::getpid());
  mkdirs(rundir);
  std::printf("checking %s (%s), run folder %s\n", name.c_str(), gds.c_str(), rundir.c_str());
  std::vector<CheckResult> rs;
  for (auto& r : without_skipped(run_cell_checks(cell, t, env, gds, rundir, nullptr, only)))
    if (only.empty() || only.count(r.name)) rs.push_back(r);
  if (!only.empty()) {
    std::string names;
    for (auto& o : only) names += (names.empty() ? "" : ",") + o;
    std::printf("  (--only %s: the cell's other checks not run)\n", names.c_str());
  }
  print_results(name, rs);
  bool ok = !rs.empty();
  for (auto& r : rs) ok = ok && r.pass;
  if (!json.empty()) write_file(json, report_json(name, rs));
  std::printf("%s: %s\n", name.c_str(), ok ? "PASS" : "FAIL");
  return ok ? 0 : 1;
}

int cmd_lefcheck(const Env& env, const std::string& lef, const std::string& gds_dir) {
  if (!exists(lef) || !exists(gds_dir)) {
    std::fprintf(stderr, "bad input: no %s\n", exists(lef) ? gds_dir.c_str() : lef.c_str());
    return 2;
  }
  std::string rundir = env.build + "/runs/lefcheck_" + std::to_string(::getpid());
  mkdirs(rundir);
  auto rs = without_skipped({run_lef_check(env, lef, gds_dir, rundir)});
  print_results("lef", rs);
  return rs.empty() || rs[0].pass ? 0 : 1;
}

// docs/not-met.md: the one list of figures not yet met (goal, measured value, why), from this run's results:
// the cell widths not proven minimal (a flat cell whose width-1 query stayed undecided within the step limit),
// the driver sizing's goal over all corners (driver/sizing.conf's result line) and every goal the driver datasheet
// marks not met. CI prints it; no release is cut while it holds a row.
static std::string not_met_list(const Env& env, const std::vector<CellSpec>& cells, std::map<std::string, Placement>& placed,
                                const CheckResult& kit_abut) {
  auto split_lines = [](const std::string& t) {
    std::vector<std::string> v;
    std::istringstream in(t);
    for (std::string l; std::getline(in, l);) v.push_back(l);
    return v;
  };
  std::ostringstream o, rows;
  o << "# Figures not yet met\n\nGenerated by `make` from its own results (do not edit); `.ci/run` prints it. No release is cut\n"
    << "while it holds a row. Each row: the goal, the figure measured by this run, and why it is not met.\n\n";
  for (auto& c : cells) {
    const Placement& p = placed[c.name];
    if (!c.parts.empty() || p.proven || c.kind == "tap" || c.kind == "fill") continue;
    rows << "| " << c.name << " width | proven minimal: the placement at one site fewer refuted (UNSAT) | " << p.sites
         << " sites found, lower bound " << p.lower_bound << " | "
         << (c.abut.empty() ? "the narrower width was left undecided at the z3 step limit (`build/reports/summary.md` names each query's steps)"
                            : "placed under the abutment hint of its cell.conf (`abut`), which no proof without the hint backs")
         << " |\n";
  }
  for (auto& l : split_lines(read_file(env.root + "/driver/sizing.conf")))
    if (l.find("goal") != std::string::npos && l.find("NOT met") != std::string::npos)
      rows << "| driver trim, one code per slice | some code within 1/2 LSB of 50 ohm at every one of the sizing's corners (driver/sizing/sizing.in tol_lsb) | "
           << l.substr(l.find("goal")) << " | the pull-up and pull-down legs drift apart over the MOS corners (sf/fs), and one code serves both "
           << "(docs/driver-sizing.md) |\n";
  for (auto& l : split_lines(read_file(env.root + "/docs/driver-datasheet.md")))
    if (l.find("**not met**") != std::string::npos || l.find("**NOT met**") != std::string::npos)
      rows << "| driver datasheet | as the datasheet states | " << l << " | docs/driver-datasheet.md |\n";
  if (!kit_abut.pass)
    rows << "| abutment with the kit's cells | 0 kit DRC errors with every cell between kit cells and facing kit cells across VDD and "
            "VSS (issue 15) | " << kit_abut.figure << ": " << kit_abut.detail.substr(0, kit_abut.detail.find(';'))
         << " | the template's row edges (`tech/gaslice.tmpl`: NWell bottom, pSD band, NMOS band above the VSS rail, where the "
            "kit's P+ tie sits) are not the kit's; the rules per cell in `build/runs/kit_abutment/per_cell.txt` |\n";
  std::string r = rows.str();
  if (r.empty()) return o.str() + "None: every goal is met.\n";
  return o.str() + "| figure | goal | measured | why |\n|---|---|---|---|\n" + r;
}

int cmd_all(const Env& env, const Template& t, const KitRules& rules, int jobs) {
  auto t0 = std::chrono::steady_clock::now();
  // wall time per stage, printed at the end and written to the summary
  std::vector<std::pair<std::string, double>> stages;
  auto ts = t0;
  auto stage = [&](const std::string& name) {
    auto now = std::chrono::steady_clock::now();
    stages.emplace_back(name, std::chrono::duration<double>(now - ts).count());
    ts = now;
  };
  if (jobs <= 0) jobs = (int)std::thread::hardware_concurrency();
  // 0. driver sizing from the kit's models (driver/sizing.conf, docs/driver-sizing.md): the driver cells read it
  bool sized = false;
  try {
    sized = cmd_size(env, t, jobs) == 0;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "[size] FAIL: %s\n", e.what());
  }
  // the full driver array cell (cells/gsl_drv<n>, n from driver/sizing.conf) is written by driver/array.py
  if (run(shell_quote(env.python) + " " + shell_quote(env.root + "/driver/array.py") + " " + shell_quote(env.root)) != 0) {
    std::fprintf(stderr, "[size] FAIL: driver/array.py could not write the driver array cell\n");
    sized = false;
  }
  std::fflush(stdout);
  stage("driver sizing (ngspice on the kit's models), driver array cell");
  std::vector<std::string> names = list_cells(env.root);
  std::vector<CellSpec> cells;
  std::map<std::string, Placement> placed;
  std::string gdsdir = env.build + "/gds", reports = env.build + "/reports";
  mkdirs(gdsdir);
  mkdirs(reports);
  // 1. solve and draw every cell: the cells made of their own devices nproc at a time (each solve
  //    has its own z3 context), then the composed cells in cells/ORDER (they reuse placed parts)
  for (auto& n : names) cells.push_back(load_cell(env.root, n));
  std::vector<Placement> solved(cells.size());
  std::vector<std::string> errs(cells.size());
  std::mutex pm;
  auto draw = [&](size_t i, const Placement& p) {
    const CellSpec& c = cells[i];
    errs[i] = write_gds(env, p, env.build + "/place", gdsdir + "/" + c.name + ".gds");
    std::lock_guard<std::mutex> g(pm);
    std::printf("[gen] %-12s %2d sites %s %.2f s\n", c.name.c_str(), p.sites, p.proven ? "proven" : "GAP", p.seconds);
    std::fflush(stdout);
    solved[i] = p;
  };
  {
    std::atomic<size_t> nx{0};
    auto solver = [&]() {
      for (size_t i; (i = nx++) < cells.size();) {
        const CellSpec& c = cells[i];
        if (!c.parts.empty()) continue;
        draw(i, (c.kind == "tap" || c.kind == "fill") ? fixed_cell(c, t, rules) : place_cell(c, t, rules, PlaceOptions()));
      }
    };
    std::vector<std::thread> pool;
    for (int k = 0; k < jobs; ++k) pool.emplace_back(solver);
    for (auto& th : pool) th.join();
  }
  for (size_t i = 0; i < cells.size(); ++i) {
    const CellSpec& c = cells[i];
    if (!c.parts.empty() && errs[i].empty())
      draw(i, compose_cell(c, [&](const std::string& part) {
        if (!placed.count(part)) throw std::runtime_error(c.name + ": part " + part + " must come earlier in cells/ORDER");
        return placed.at(part); }, t, rules));
    if (!errs[i].empty()) { std::fprintf(stderr, "%s\n", errs[i].c_str()); return 1; }
    placed[c.name] = solved[i];
  }
  // LEF view of the library, written from the same geometry (lef/gaslice.lef, committed)
  {
    std::vector<Placement> ps;
    for (auto& c : cells) ps.push_back(placed[c.name]);
    mkdirs(env.root + "/lef");
    write_file(env.root + "/lef/gaslice.lef", lef_text(t, cells, ps));
    // the full driver array (cell.conf "driver 1") also as a block macro
    for (auto& c : cells) {
      if (!is_driver_array(c)) continue;
      if (c.fp_rows == 0) { write_file(env.root + "/lef/gsl_drv.lef", lef_block_text(t, c, placed[c.name])); continue; }
      // a floorplan array: from its layout (checks/lef_block.py), pins on the layers the floorplan chose
      std::string tmp = env.build + "/runs/lef_block_" + c.name + ".lef";
      write_file(env.build + "/runs/lef_block_" + c.name + ".log",
                 block_lef_from_layout(c, env, gdsdir + "/" + c.name + ".gds", c.outputs.empty() ? "PAD" : c.outputs[0], tmp));
      std::string lef = read_file(tmp);
      if (lef.empty()) { std::fprintf(stderr, "%s: checks/lef_block.py wrote no LEF\n", c.name.c_str()); return 1; }
      write_file(env.root + "/lef/gsl_drv.lef", "# gaslice driver block LEF, written by build/gaslice all from the layout of " + c.name +
                                                      " (checks/lef_block.py): the output pin PAD on TopMetal2 (the root tab of the\n"
                                                      "# output tree), VDDX/VSSX on the TopMetal1 straps' ends, data and enables on Metal2, the core supply on\n"
                                                      "# the Metal1 rails; every other drawn metal an obstruction.\n" + lef);
    }
  }
  CheckResult lefchk = run_lef_check(env, env.root + "/lef/gaslice.lef", gdsdir, env.build + "/runs/lef_gds");
  std::printf("[check] lef_gds      %s %s %s\n", lefchk.pass ? "PASS" : "FAIL", lefchk.figure.c_str(), lefchk.detail.c_str());
  stage("solve and draw " + std::to_string(cells.size()) + " cells (placer, KLayout), LEF and its check against the GDS");
  // 2. grade every cell, nproc at a time
  std::map<std::string, std::vector<CheckResult>> results;
  std::mutex mu;
  std::atomic<size_t> next{0};
  auto worker = [&]() {
    for (size_t i; (i = next++) < cells.size();) {
      const CellSpec& c = cells[i];
      std::string rundir = env.build + "/runs/" + c.name;
      run("rm -rf " + shell_quote(rundir));
      mkdirs(rundir);
      auto rs = run_cell_checks(c, t, env, gdsdir + "/" + c.name + ".gds", rundir);
      write_file(reports + "/" + c.name + ".json", with_place(report_json(c.name, rs), placed[c.name]));
      std::lock_guard<std::mutex> g(mu);
      results[c.name] = rs;
      bool ok = true;
      for (auto& r : rs) ok = ok && r.pass;
      std::printf("[check] %-12s %s\n", c.name.c_str(), ok ? "PASS" : "FAIL");
      if (!ok) print_results(c.name, rs);
      std::fflush(stdout);
    }
  };
  std::vector<std::thread> pool;
  for (int k = 0; k < jobs; ++k) pool.emplace_back(worker);
  for (auto& th : pool) th.join();
  stage("check every cell (DRC, LVS, extraction, simulation), " + std::to_string(jobs) + " at a time");
  // 2b. the driver datasheet (docs/driver-datasheet.md) from the extracted slice and the array's zcode
  //     results: in the background while the later stages run (its ngspice runs take a few of the jobs)
  double ds_seconds = 0;
  auto datasheet = std::async(std::launch::async, [&] {
    auto d0 = std::chrono::steady_clock::now();
    int rc = cmd_datasheet(env, std::max(2, jobs / 2));
    ds_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - d0).count();
    std::fflush(stdout);
    return rc == 0;
  });
  // 3. abutment of the whole library: one row, a row mirrored about VDD above it and one mirrored about VSS below it
  std::string ab = env.build + "/runs/abutment";
  run("rm -rf " + shell_quote(ab));
  mkdirs(ab);
  CheckResult abut = run_abutment_check(cells, t, env, gdsdir, ab);
  std::printf("[check] abutment     %s %s %s\n", abut.pass ? "PASS" : "FAIL", abut.figure.c_str(), abut.detail.c_str());
  // every cell beside the kit's cells (issue 15): not yet met, so it is a row of docs/not-met.md, not a failure
  std::string kab = env.build + "/runs/kit_abutment";
  run("rm -rf " + shell_quote(kab));
  CheckResult kabut = run_kit_abutment_check(cells, t, env, gdsdir, kab);
  std::printf("[check] kit abutment %s %s %s\n", kabut.pass ? "PASS" : "NOT MET", kabut.figure.c_str(), kabut.detail.c_str());
  stage("abutment DRC");
  // 4. our cells against the kit's (docs/comparison.md), from the extracted netlists of step 2
  std::vector<CompareCell> cmp;
  for (auto& c : cells) {
    std::string nl = env.build + "/runs/" + c.name + "/ext/cell.spice";
    if ((c.kind != "logic" && c.kind != "tristate") || !exists(nl)) continue;
    CompareCell cc;
    cc.spec = c;
    cc.area_um2 = placed[c.name].width / 1000.0 * placed[c.name].height / 1000.0;
    cc.netlist = nl;
    for (auto& r : results[c.name])
      if (r.name == "leak_hot") cc.leak_hot = std::string(r.pass ? "pass" : "**FAIL**") + " (" + r.figure + ")";
    cmp.push_back(cc);
  }
  std::string cdir = env.build + "/runs/comparison";
  run("rm -rf " + shell_quote(cdir));
  mkdirs(cdir);
  CheckResult cmpr = run_comparison(cmp, env, cdir, env.root + "/docs/comparison.md", jobs);
  std::printf("[check] comparison   %s %s %.1f s %s\n", cmpr.pass ? "PASS" : "FAIL", cmpr.figure.c_str(), cmpr.seconds,
              cmpr.detail.c_str());
  stage("comparison with the kit's cells");
  // 5. labs: each sheet's generated section and the references' expected reports (labs/<lab>/expected.md)
  {
    std::map<std::string, std::pair<double, double>> bnd;
    for (auto& kv : placed) bnd[kv.first] = {kv.second.width / 1000.0, kv.second.height / 1000.0};
    write_lab_reports(env, t, rules, results, bnd, abut);
    std::printf("[labs] wrote labs/*/expected.md and the sheets' generated sections\n");
  }
  stage("lab sheets and expected reports");
  // 6. Liberty (lib/*.lib, committed) from the extracted netlists of step 2, and the Verilog library
  std::vector<LibertyCell> lcs;
  for (auto& c : cells) {
    if (!liberty_kind(c)) continue;
    LibertyCell lc;
    lc.spec = c;
    lc.width_um = placed[c.name].width / 1000.0;
    lc.height_um = placed[c.name].height / 1000.0;
    lc.netlist = env.build + "/runs/" + c.name + "/ext/cell.spice";
    lcs.push_back(lc);
  }
  std::string ldir = env.build + "/runs/liberty";
  run("rm -rf " + shell_quote(ldir));
  std::string lerr = write_liberty(env, lcs, env.root + "/lib", ldir, jobs);
  mkdirs(env.root + "/lib");
  write_file(env.root + "/lib/gaslice.v", verilog_library(cells));
  std::printf("[view] liberty      %s %s\n", lerr.empty() ? "PASS" : "FAIL", lerr.c_str());
  stage("Liberty characterisation (ngspice, every cell and corner)");
  bool ds_ok = datasheet.get();
  stage("driver datasheet wait (it ran " + std::to_string((int)(ds_seconds + 0.5)) + " s beside comparison and Liberty)");
  // 7. summary
  double total = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  std::ostringstream md;
  md << "# gaslice summary\n\nGenerated by `make` (`build/gaslice all`); every figure below comes from this run.\n"
     << "Template: `tech/gaslice.tmpl`; rules read from the kit's `sg13g2_tech_default.json`.\n\n"
     << "| cell | kind | sites | area um² | solver | solve s | DRC | abutment | LVS | tt | ss | kit XOR |\n"
     << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  bool all_ok = abut.pass;
  for (auto& c : cells) {
    const Placement& p = placed[c.name];
    auto& rs = results[c.name];
    auto get = [&](std::initializer_list<const char*> keys) -> std::string {
      for (auto k : keys)
        for (auto& r : rs)
          if (r.name == k) return std::string(r.pass ? "pass" : "**FAIL**") + " (" + r.figure + ")";
      return "-";
    };
    for (auto& r : rs) all_ok = all_ok && r.pass;
    char area[32];
    std::snprintf(area, sizeof area, "%.4f", p.width / 1000.0 * p.height / 1000.0);
    char secs[32];
    std::snprintf(secs, sizeof secs, "%.2f", p.seconds);
    md << "| " << c.name << " | " << c.kind << " | " << p.sites << " | " << area << " | "
       << (p.proven ? "proven optimal" : "gap: " + p.gap_note) << " | " << secs << " | " << get({"drc"}) << " | "
       << (abut.pass ? "pass" : "**FAIL**") << " | " << get({"lvs"}) << " | "
       << get({"sim_tt", "dc_tt", "tap_ties", "fill_nodev"}) << " | " << get({"sim_ss", "dc_ss", "tap_ties", "fill_nodev"})
       << " | " << get({"kit_xor"}) << " |\n";
  }
  md << "\nAbutment (all cells in one row between taps, plus a row mirrored about VDD sharing its VDD rail and a row mirrored about VSS sharing its VSS rail): "
     << (abut.pass ? "pass" : "**FAIL**") << " (" << abut.figure << ")\n\n";
  md << "Abutment with the kit's cells (every cell between kit cells, kit rows mirrored about VDD above and about VSS below; "
        "issue 15): "
     << (kabut.pass ? "pass" : "**not met** (docs/not-met.md)") << " (" << kabut.figure << (kabut.detail.empty() ? "" : "; " + kabut.detail)
     << ")\n\n";
  // slew control (driver/slew.conf): the predriver's slew and the delay cell's spacing, not in the table's columns
  std::ostringstream sl;
  for (auto& c : cells)
    for (auto& r : results[c.name])
      if (r.name == "slew" || r.name == "spacing")
        sl << "- " << c.name << ": " << r.name << " " << (r.pass ? "pass" : "**FAIL**") << " (" << r.figure << ")\n";
  if (!sl.str().empty())
    md << "Slew control (T and G in `driver/slew.conf`, windows in `labs/predriver/lab.conf` and `labs/segment_delay/lab.conf`):\n\n"
       << sl.str() << "\n";
  bool any_tri = false;
  for (auto& c : cells) any_tri = any_tri || c.kind == "tristate";
  if (any_tri) {
    md << "Tri-state cells (limits in `labs/tristate/lab.conf`): high-impedance state under a weak pull (z_tt, z_ss) and "
          "standby leakage at the hot corner against the kit (leak_hot).\n\n";
    for (auto& c : cells) {
      if (c.kind != "tristate") continue;
      md << "- " << c.name << ":";
      for (auto& r : results[c.name])
        if (r.name == "z_tt" || r.name == "z_ss" || r.name == "leak_hot")
          md << " " << r.name << " " << (r.pass ? "pass" : "**FAIL**") << " (" << r.figure << ")" << (r.pass ? "" : " " + r.detail) << ";";
      md << "\n";
    }
    md << "\n";
  }
  all_ok = all_ok && cmpr.pass && sized && lerr.empty();
  md << "Driver sizing from the kit's models: " << (sized ? "pass" : "**FAIL**")
     << ", written to `driver/sizing.conf` and `docs/driver-sizing.md`\n\n";
  all_ok = all_ok && ds_ok;
  md << "Driver datasheet: " << (ds_ok ? "written to `docs/driver-datasheet.md`" : "**FAIL** (see the log of `build/gaslice all`)")
     << " (" << (int)(ds_seconds + 0.5) << " s)\n\n";
  all_ok = all_ok && lefchk.pass;
  md << "LEF against the GDS (`lef/gaslice.lef`: sizes, pins on their labelled metal, OBS on metal, all metal covered): "
     << (lefchk.pass ? "pass" : "**FAIL**") << " (" << lefchk.figure << ")" << (lefchk.detail.empty() ? "" : "; " + lefchk.detail)
     << "\n\n";
  md << "Comparison with the kit's cells: " << (cmpr.pass ? "pass" : "**FAIL**") << " (" << cmpr.figure << ", "
     << (int)(cmpr.seconds + 0.5) << " s), written to `docs/comparison.md`" << (cmpr.detail.empty() ? "" : "; " + cmpr.detail) << "\n\n";
  md << "Liberty: " << (lerr.empty() ? "written to `lib/`" : "**FAIL** " + lerr) << "\n\n";
  char tot[64];
  std::snprintf(tot, sizeof tot, "%.0f", total);
  // why a cell took over 10 s: each width query with the z3 steps it needed (rlimit count, the same
  // on every run and machine) and its seconds in this run, then the wire-length descent
  {
    auto msteps = [](unsigned long long n) {
      char b[32];
      std::snprintf(b, sizeof b, "%.1f M", n / 1e6);
      return std::string(b);
    };
    auto fixed1 = [](double v) {
      char b[32];
      std::snprintf(b, sizeof b, "%.1f", v);
      return std::string(b);
    };
    bool head = false;
    for (auto& c : cells) {
      const Placement& p = placed[c.name];
      if (p.seconds <= 10) continue;
      if (!head) {
        md << "Solves over 10 s, and why. Every width from the arithmetic bound up is asked in turn (UNSAT: no "
              "placement and routing fits; SAT: one found, the width; undecided: the step limit ran out), then the "
              "wire-length descent runs on a fixed step budget. Steps are z3's rlimit count, identical on every run; "
              "seconds depend on the machine and on the "
           << jobs << " cells solved at once.\n\n";
        head = true;
      }
      md << "- " << c.name << " (" << p.columns << " transistor columns): " << fixed1(p.seconds) << " s =";
      for (auto& q : p.width_queries)
        md << " " << q.sites << " sites " << (q.result == 's' ? "SAT" : q.result == 'u' ? "UNSAT" : "undecided") << " ("
           << msteps(q.steps) << " steps, " << fixed1(q.seconds) << " s);";
      md << " descent (" << msteps(p.wire_steps) << " steps, " << fixed1(p.wire_seconds) << " s). ";
      const Placement::Query* big = nullptr;
      for (auto& q : p.width_queries)
        if (!big || q.steps > big->steps) big = &q;
      if (!big || p.wire_steps > big->steps)
        md << "Most of it is the wire-length descent, which stops at its step budget or at a proven shortest wiring.";
      else if (big->result == 's')
        md << "Most of it is finding a placement at the optimal width: a SAT search over column order, flips, "
              "diffusion sharing and track choices that the narrower widths' refutations do not shorten.";
      else if (big->result == 'u')
        md << "Most of it is the proof that " << big->sites << " sites cannot hold the cell: every column order, flip and "
              "diffusion-sharing choice, each with its tracks, has to be refuted.";
      else
        md << "Most of it is width " << big->sites << ", left undecided at the step limit: the optimum is not proven "
           << "(lower bound " << p.lower_bound << " sites).";
      md << "\n";
    }
    if (head) md << "\n";
  }
  md << "\nEvery cell solved with width-1 sites proven infeasible unless marked. Wall time of this run: " << tot
     << " s with " << jobs << " jobs.\n";
  md << "\n| stage | wall s |\n|---|---|\n";
  std::printf("\nstage times:\n");
  for (auto& st : stages) {
    char b[32];
    std::snprintf(b, sizeof b, "%.0f", st.second);
    md << "| " << st.first << " | " << b << " |\n";
    std::printf("  %6.0f s  %s\n", st.second, st.first.c_str());
  }
  write_file(reports + "/summary.md", md.str());
  std::printf("wrote %s/summary.md (%s)\n", reports.c_str(), all_ok ? "all pass" : "FAILURES");
  write_file(env.root + "/docs/not-met.md", not_met_list(env, cells, placed, kabut));
  std::printf("wrote docs/not-met.md\n");
  return all_ok ? 0 : 1;
}

}  // namespace gsl
