// GDS view: hands the placement to klayout/gen_cell.py, which instantiates the kit's SG13_dev PCells.
#pragma once
#include <string>
#include "core/template.h"
#include "solver/placer.h"

namespace gsl {
// Writes <placedir>/<cell>.json and the layout to gds_path; returns "" or an error text.
std::string write_gds(const Env&, const Placement&, const std::string& placedir, const std::string& gds_path);
std::string klayout_cmd(const Env&);  // "KLAYOUT_PATH=... klayout -zz"
}
