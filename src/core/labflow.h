// The graded labs (labs/<lab>/README.md + lab.conf): grading a submission, the sheet's generated
// section, and the references' expected reports.
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "checks/checks.h"
#include "core/template.h"

namespace gsl {
// `gaslice check <lab> <submission> [--json F] [--png F]`: exit 0 pass, 1 fail, 2 bad input
// (or a lab whose reference does not exist yet).
int cmd_lab_check(const Env&, const Template&, const KitRules&, const std::string& lab, const std::string& submission,
                  const std::string& json, const std::string& png);
// `gaslice lab <lab> [--write]`: print (or write into README.md) the sheet's generated section.
int cmd_lab_sheet(const Env&, const Template&, const KitRules&, const std::string& lab, bool write);
// Called by `gaslice all`: every lab's README section and labs/<lab>/expected.md from the
// references' results; boundary = cell -> (width, height) um; abut = the library's abutment check.
void write_lab_reports(const Env&, const Template&, const KitRules&, const std::map<std::string, std::vector<CheckResult>>& results,
                       const std::map<std::string, std::pair<double, double>>& boundary, const CheckResult& abut);
}  // namespace gsl
