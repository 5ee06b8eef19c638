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
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "core/template.h"

namespace gsl {
// exit 0: a design meets the mission (some code within 1 LSB at every corner, both sides); 1 otherwise
int cmd_size(const Env&, const Template&, int jobs);

// Bench templates (driver/sizing/*.cir), shared with the driver-array checks: @KEY@ placeholders; the lines
// between "*@begin NAME" and "*@end NAME" repeat once per entry of block NAME (its values over the common ones).
using Vars = std::map<std::string, std::string>;
std::string subst(std::string s, const Vars& v);
std::string expand(const std::string& tmpl, const Vars& common, const std::map<std::string, std::vector<Vars>>& blocks);
// Best code at one corner from Z(k), k = 1..kmax: the two codes around the target; LSB = their step.
struct Best { int k = 0; double z = 0, err = 0, lsb = 0; };
Best best_code(const std::function<double(int)>& zk, double target, int kmax);
// One code k for both sides (each slice has one enable), minimising max(|Zpu(k) - target| / LSBpu, |Zpd(k) - target| / LSBpd);
// pu / pd: each side's figures at that code (err in ohm, its own LSB); single_pu / single_pd: each side's own best code.
struct Shared { int k = 0; double err = 0; Best pu, pd; int single_pu = 0, single_pd = 0; };
Shared best_shared(const std::function<double(int)>& zpu, const std::function<double(int)>& zpd, double target, int kmax,
                   bool mono = false);
// ngspice -b on deck in dir (the kit's .spiceinit, one thread); throws on failure
// no wall-clock limit: a run is never stopped because the machine is slow
void run_ngspice(const Env& env, const std::string& dir, const std::string& deck);
// a wrdata file (wr_singlescale, wr_vecnames): column name -> values
std::map<std::string, std::vector<double>> read_wrdata(const std::string& path);
}  // namespace gsl
