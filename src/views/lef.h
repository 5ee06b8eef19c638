// LEF view: one macro LEF for the gaslice cells, written from the solver's geometry and the template.
#pragma once
#include <string>
#include <vector>
#include "core/cell.h"
#include "core/template.h"
#include "solver/placer.h"

namespace gsl {
std::string lef_text(const Template&, const std::vector<CellSpec>&, const std::vector<Placement>&);
}
