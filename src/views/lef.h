// LEF view: one macro LEF for the gaslice cells, written from the solver's geometry and the template.
#pragma once
#include <string>
#include <vector>
#include "core/cell.h"
#include "core/template.h"
#include "solver/placer.h"

namespace gsl {
std::string lef_text(const Template&, const std::vector<CellSpec>&, const std::vector<Placement>&);
// The driver array as a block macro (CLASS BLOCK, no site): driver supply and output bus on Metal3, data and
// enables on Metal2 (lef/gsl_drv.lef)
std::string lef_block_text(const Template&, const CellSpec&, const Placement&);
}
