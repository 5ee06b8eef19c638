#include "core/template.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <unistd.h>
#include <climits>

namespace gsl {

long to_nm(double um) { return std::lround(um * 1000.0); }
double to_um(long nm) { return nm / 1000.0; }

void Template::load(const std::string& p) {
  path = p;
  std::ifstream f(p);
  if (!f) throw std::runtime_error("cannot read template " + p);
  std::string line;
  while (std::getline(f, line)) {
    auto h = line.find('#');
    std::string note = h == std::string::npos ? "" : line.substr(h + 1);
    if (h != std::string::npos) line = line.substr(0, h);
    std::istringstream is(line);
    std::string k, v;
    if (is >> k >> v) {
      kv_[k] = v;
      note.erase(0, note.find_first_not_of(" \t"));
      note.erase(note.find_last_not_of(" \t\r") + 1);
      notes_[k] = note;
    }
  }
}

std::string Template::str(const std::string& k) const {
  auto it = kv_.find(k);
  if (it == kv_.end()) throw std::runtime_error("template " + path + " has no key '" + k + "'");
  return it->second;
}
double Template::num(const std::string& k) const { return std::stod(str(k)); }
long Template::nm(const std::string& k) const { return to_nm(num(k)); }

void KitRules::load(const std::string& p) {
  path = p;
  std::ifstream f(p);
  if (!f) throw std::runtime_error("cannot read kit rule file " + p);
  std::stringstream ss;
  ss << f.rdbuf();
  std::string s = ss.str();
  // The deck's file is a flat {"drc_rules": {"NAME": number, ...}} map.
  std::regex re("\"([A-Za-z0-9_]+)\"\\s*:\\s*(-?[0-9.eE+-]+)");
  for (auto it = std::sregex_iterator(s.begin(), s.end(), re); it != std::sregex_iterator(); ++it)
    v_[(*it)[1]] = std::stod((*it)[2]);
  if (v_.empty()) throw std::runtime_error("no rule values found in " + p);
}

static std::string deck_key(std::string r) {
  for (auto& c : r)
    if (c == '.') c = '_';
  return r;
}
double KitRules::um(const std::string& rule) const {
  auto it = v_.find(deck_key(rule));
  // the deck states Metal2..Metal5 once, as Mn_* (M2.b is Mn_b)
  if (it == v_.end() && rule.size() > 2 && rule[0] == 'M' && rule[1] >= '2' && rule[1] <= '5')
    it = v_.find("Mn" + deck_key(rule.substr(2)));
  if (it == v_.end()) throw std::runtime_error("kit rule " + rule + " not in " + path);
  return it->second;
}
long KitRules::nm(const std::string& rule) const { return to_nm(um(rule)); }

Env Env::detect(const std::string& argv0) {
  Env e;
  char buf[PATH_MAX];
  std::string exe;
  ssize_t n = readlink("/proc/self/exe", buf, sizeof buf - 1);
  if (n > 0) { buf[n] = 0; exe = buf; } else exe = argv0;
  // the binary lives in <root>/build/gaslice
  std::string dir = exe.substr(0, exe.rfind('/'));
  e.build = dir;
  e.root = dir.substr(0, dir.rfind('/'));
  if (const char* r = std::getenv("GASLICE_ROOT")) e.root = r;
  const char* pk = std::getenv("PDK_ROOT");
  e.kit = std::string(pk ? pk : "/opt/pdk") + "/ihp-sg13g2";
  const char* py = std::getenv("PYTHON_EXE");
  e.python = py ? py : "/usr/bin/python3";
  return e;
}
std::string Env::rules_json() const {
  return kit + "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
}

}  // namespace gsl
