// Composed cells (cell.conf "parts"): solved parts side by side on the template row, their pins
// joined by Metal3 tracks between the driver-supply stripes (Via2 on the parts' Metal2 pins).
#pragma once
#include <functional>
#include <string>

#include "core/cell.h"
#include "core/template.h"
#include "solver/placer.h"

namespace gsl {

Placement compose_cell(const CellSpec& c, const std::function<Placement(const std::string&)>& part, const Template& t,
                       const KitRules& r);

}  // namespace gsl
