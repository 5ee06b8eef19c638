// The two top-level flows: grade one layout (check) and build + grade the whole library (all).
#pragma once
#include <set>
#include <string>
#include "core/template.h"

namespace gsl {
class KitRules;
// exit 0 pass, 1 fail, 2 bad input
// only (`--only a,b`): grade just these checks of the cell (see run_cell_checks); empty = all
int cmd_check(const Env&, const Template&, const std::string& cell, const std::string& gds, const std::string& json,
              const std::set<std::string>& only = {});
// the LEF view against the GDS files of gds_dir (checks/lef_gds.py)
int cmd_lefcheck(const Env&, const std::string& lef, const std::string& gds_dir);
int cmd_all(const Env&, const Template&, const KitRules&, int jobs);
}
