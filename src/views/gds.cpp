#include "views/gds.h"

#include "core/run.h"

namespace gsl {

std::string klayout_cmd(const Env& e) {
  return "KLAYOUT_PATH=" + shell_quote(e.kit + "/libs.tech/klayout") + " klayout -zz";
}

std::string write_gds(const Env& e, const Placement& p, const std::string& placedir, const std::string& gds_path) {
  mkdirs(placedir);
  std::string js = placedir + "/" + p.cell + ".json";
  write_placement(p, js);
  std::string dir = gds_path.substr(0, gds_path.rfind('/'));
  mkdirs(dir);
  std::string log = placedir + "/" + p.cell + ".klayout.log";
  // The kit's PCell library writes <tmp>/<module>_pre.py at start-up and reads it back: klayouts
  // started at once (cells drawn in parallel) share that file unless each has its own TMPDIR; and
  // klayout exits 0 when that start-up fails, so an old layout must not be left to look like output.
  std::string tmp = placedir + "/" + p.cell + ".tmp";
  run("rm -rf " + shell_quote(tmp) + " " + shell_quote(gds_path));
  mkdirs(tmp);
  std::string cmd = "TMPDIR=" + shell_quote(tmp) + " " + klayout_cmd(e) + " -r ";
  if (p.fp_rows > 0)  // an array: its tile's built layout (build/gds, drawn before it) instanced by gen_array.py
    cmd += shell_quote(e.root + "/klayout/gen_array.py") + " -rd name=" + shell_quote(p.cell) + " -rd slice=" +
           shell_quote(e.build + "/gds/" + p.fp_tile + ".gds") + " -rd place=" + shell_quote(placedir + "/" + p.fp_tile + ".json") +
           " -rd rows=" + std::to_string(p.fp_rows) + " -rd cols=" + std::to_string(p.fp_cols) + " -rd rules=" +
           shell_quote(e.rules_json()) + " -rd out=" + shell_quote(gds_path);
  else
    cmd += shell_quote(e.root + "/klayout/gen_cell.py") + " -rd placement=" + shell_quote(js) + " -rd out=" + shell_quote(gds_path);
  int rc = run(cmd, log);
  if (rc == 0 && read_file(log).find("ERROR") != std::string::npos) rc = 1;
  run("rm -rf " + shell_quote(tmp));
  if (rc != 0 || !exists(gds_path)) return "klayout failed for " + p.cell + " (see " + log + ")";
  return "";
}

}  // namespace gsl
