// gaslice: exact placer, layout generator and lab checker for the IHP SG13G2 slice template.
//   gaslice place <cell> [--drop RULE]          solve only: width, lower bound, proven/gap, time
//   gaslice gen <cell> [--drop RULE] [--out F]  solve and write the layout (default build/gds/<cell>.gds)
//   gaslice check <cell> <file.gds> [--json F] [--only C,...]  grade a layout: exit 0 pass, 1 fail, 2 bad input
//   gaslice check <lab> <submission> [--json F] [--png F]   grade a lab submission (labs/<lab>/)
//   gaslice lab <lab> [--write]                 the lab sheet's generated section (template numbers, checks)
//   gaslice size [-j N]                         size the driver from the kit models (driver/sizing.conf, docs/driver-sizing.md)
//   gaslice datasheet [-j N]                    the driver datasheet docs/driver-datasheet.md from the netlists of `all`
//   gaslice all [-j N]                          size the driver, build every cell, check every cell, write build/reports
//   gaslice lefcheck [FILE.lef [GDS_DIR]]       the LEF against the GDS: exit 0 pass, 1 fail, 2 bad input
//   gaslice liberty [-j N] [--out DIR] [--corners tt,ss] [--cells a,b]  re-characterise from the netlists of `all`
#include <cstdio>
#include <cstring>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "core/cell.h"
#include "core/run.h"
#include "core/template.h"
#include "solver/compose.h"
#include "solver/placer.h"
#include "views/gds.h"
#include "core/flow.h"
#include "core/lab.h"
#include "core/labflow.h"
#include "driver/datasheet.h"
#include "driver/sizing.h"
#include "views/liberty.h"

using namespace gsl;

namespace {

struct Ctx {
  Env env;
  Template tmpl;
  KitRules rules;
};

Ctx load_ctx(const char* argv0) {
  Ctx c;
  c.env = Env::detect(argv0);
  c.tmpl.load(c.env.root + "/tech/gaslice.tmpl");
  c.rules.load(c.env.rules_json());
  // The template's tap pitch must respect the kit's latch-up rules (LU.a / LU.b)
  double lu = std::min(c.rules.um("LU.a"), c.rules.um("LU.b"));
  if (c.tmpl.num("tap_max_pitch") > 2 * lu)
    throw std::runtime_error("template tap_max_pitch exceeds 2*LU.a of the kit");
  return c;
}

Placement solve(const Ctx& c, const CellSpec& cell, const PlaceOptions& o) {
  if (cell.kind == "tap" || cell.kind == "fill") return fixed_cell(cell, c.tmpl, c.rules);
  if (!cell.parts.empty())
  {
    std::map<std::string, Placement> memo;  // a part used several times is solved once
    return compose_cell(cell, [&](const std::string& n) {
      if (!memo.count(n)) memo[n] = solve(c, load_cell(c.env.root, n), o);
      return memo.at(n); }, c.tmpl, c.rules);
  }
  return place_cell(cell, c.tmpl, c.rules, o);
}

void print_place(const Placement& p) {
  std::printf("%s: width %d sites (%.2f um), lower bound %d, %s, wire %.2f um, %.2f s%s%s\n", p.cell.c_str(), p.sites,
              p.width / 1000.0, p.lower_bound, p.proven ? "proven optimal" : ("gap: " + p.gap_note).c_str(),
              p.wire / 1000.0, p.seconds, p.dropped.empty() ? "" : ", dropped: ",
              p.dropped.empty() ? "" : p.dropped[0].c_str());
}

int usage() {
  std::fprintf(stderr,
               "usage: gaslice place <cell> [--drop RULE]\n"
               "       gaslice gen <cell> [--drop RULE] [--out FILE.gds]\n"
               "       gaslice check <cell> <file.gds> [--json FILE] [--only CHECK,...]\n"
               "       gaslice check <lab> <submission> [--json FILE] [--png FILE]\n"
               "       gaslice lab <lab> [--write]\n"
               "       gaslice size [-j N]\n"
               "       gaslice datasheet [-j N]\n"
               "       gaslice lefcheck [FILE.lef [GDS_DIR]]\n"
               "       gaslice all [-j N]\n"
               "       gaslice liberty [-j N] [--out DIR] [--corners tt,ss,ff] [--cells CELL,...]\n");
  return 2;
}

}  // namespace


int main(int argc, char** argv) {
  if (argc < 2) return usage();
  std::string cmd = argv[1];
  std::vector<std::string> pos;
  PlaceOptions opt;
  std::string out, json, png, corners;
  std::set<std::string> only, cells;
  bool write = false;
  int jobs = 0;
  for (int i = 2; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "--drop" && i + 1 < argc) opt.drop.insert(argv[++i]);
    else if (a == "--out" && i + 1 < argc) out = argv[++i];
    else if (a == "--json" && i + 1 < argc) json = argv[++i];
    else if (a == "--png" && i + 1 < argc) png = argv[++i];
    else if (a == "--write") write = true;
    else if (a == "--corners" && i + 1 < argc) corners = argv[++i];
    else if (a == "-j" && i + 1 < argc) jobs = std::atoi(argv[++i]);
    else if ((a == "--only" || a == "--cells") && i + 1 < argc) {
      std::stringstream ss(argv[++i]);
      for (std::string w; std::getline(ss, w, ',');)
        if (!w.empty()) (a == "--only" ? only : cells).insert(w);
    }
    else pos.push_back(a);
  }
  try {
    Ctx c = load_ctx(argv[0]);
    if (cmd == "place" && pos.size() == 1) {
      CellSpec cell = load_cell(c.env.root, pos[0]);
      print_place(solve(c, cell, opt));
      return 0;
    }
    if (cmd == "gen" && pos.size() == 1) {
      CellSpec cell = load_cell(c.env.root, pos[0]);
      Placement p = solve(c, cell, opt);
      print_place(p);
      if (out.empty()) out = c.env.build + "/gds/" + cell.name + ".gds";
      std::string err = write_gds(c.env, p, c.env.build + "/place", out);
      if (!err.empty()) { std::fprintf(stderr, "%s\n", err.c_str()); return 1; }
      std::printf("wrote %s\n", out.c_str());
      return 0;
    }
    if (cmd == "check" && pos.size() == 2 && is_lab(c.env.root, pos[0]))
      return cmd_lab_check(c.env, c.tmpl, c.rules, pos[0], pos[1], json, png);
    if (cmd == "check" && pos.size() == 2) return cmd_check(c.env, c.tmpl, pos[0], pos[1], json, only);
    if (cmd == "lab" && pos.size() == 1) return cmd_lab_sheet(c.env, c.tmpl, c.rules, pos[0], write);
    if (cmd == "size" && pos.empty()) return cmd_size(c.env, c.tmpl, jobs);
    if (cmd == "datasheet" && pos.empty()) return cmd_datasheet(c.env, jobs);
    if (cmd == "lefcheck" && pos.size() <= 2)
      return cmd_lefcheck(c.env, pos.empty() ? c.env.root + "/lef/gaslice.lef" : pos[0], pos.size() < 2 ? c.env.build + "/gds" : pos[1]);
    if (cmd == "all") return cmd_all(c.env, c.tmpl, c.rules, jobs);
    if (cmd == "liberty" && pos.empty()) return cmd_liberty(c.env, jobs, out, corners, cells);
    return usage();
  } catch (const std::exception& e) {
    std::fprintf(stderr, "gaslice: %s\n", e.what());
    return 2;
  }
}
