// A graded lab: labs/<lab>/{README.md, lab.conf}. lab.conf is "key value..." lines, '#' comments.
// Keys read here (other keys belong to the graders, e.g. the tri-state limits in labs/tristate):
//   title   <text>                 the lab's name in reports
//   cells   <cell> ...             reference cells in cells/; a submission's GDS top cell names one
//                                  (a listed cell not in cells/ORDER is "not yet available")
//   checks  <check> ...            the checks that count, in report order
//   hint    <check> <text>         one line shown when that check fails
//   needs   <text>                 what must exist before the lab can grade (shown while no cell exists)
//   submission gds|constraints     what the student hands in (default gds)
//   width_slack_sites <n>          "width" check: sites allowed above the reference (default 0)
//   sheet_template <key> ...       template numbers shown in the README's generated section
//   sheet_rules <rule> ...         kit rules shown there
//   sheet_limits <key> ...         lab.conf keys (limits) shown there
#pragma once
#include <map>
#include <string>
#include <vector>

#include "core/template.h"

namespace gsl {

struct Lab {
  std::string name, dir, conf, title, needs, submission = "gds";
  std::vector<std::string> cells;      // as listed
  std::vector<std::string> available;  // those that make builds (listed in cells/ORDER)
  std::vector<std::string> checks;
  std::map<std::string, std::string> hints;
  std::vector<std::string> sheet_template, sheet_rules, sheet_limits;
  std::map<std::string, std::string> kv;  // every other key, last value wins
  int width_slack_sites = 0;
  std::string value(const std::string& k) const { auto it = kv.find(k); return it == kv.end() ? "" : it->second; }
};

bool is_lab(const std::string& root, const std::string& name);
Lab load_lab_def(const std::string& root, const std::string& name);  // throws on a malformed file
std::vector<std::string> list_labs(const std::string& root);          // folders of labs/ with a lab.conf

// Checks the lab flow computes itself (all others come from the cell graders, src/checks).
bool is_lab_level_check(const std::string& check);
// Checks a grader exists for; the others a lab may list are "not yet available" (they fail, never pass).
bool is_implemented_check(const std::string& check);
// One line: what a check measures (for the sheet).
std::string check_what(const std::string& check);

// The README's generated section (template numbers, rules, cells, checks, limits), as markdown
// between the markers below; `gaslice lab <lab> --write` and `gaslice all` put it into README.md.
extern const char* kSheetBegin;
extern const char* kSheetEnd;
std::string sheet_section(const Lab&, const Env&, const Template&, const KitRules&);
// Replace the section in labs/<lab>/README.md; returns false (and why) if the markers are missing.
bool write_sheet_section(const Lab&, const std::string& section, std::string& why);

}  // namespace gsl
