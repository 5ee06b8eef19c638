// Sizing of the segmented voltage-mode driver from the kit's models (issue 5, "Sizing from the kit's models").
//
// Reads the designer's choices (driver/sizing/sizing.in), characterises the series-resistor candidates and
// one switch finger with ngspice at every corner (benches driver/sizing/*.cir, one ngspice run per corner
// file, nproc at a time), searches slice count, switch fingers and resistor length on that data, then
// simulates the chosen legs for every trim code at every corner and writes
//   driver/sizing.conf          the chosen design (generated, committed; read by the segment cells)
//   docs/driver-sizing.md       the report (generated, committed)
//   build/reports/driver-sizing.tsv   every corner x code, and the best code per corner
#pragma once
#include "core/template.h"

namespace gsl {
// exit 0: a design meets the mission (some code within 1 LSB at every corner, both sides); 1 otherwise
int cmd_size(const Env&, const Template&, int jobs);
}  // namespace gsl
