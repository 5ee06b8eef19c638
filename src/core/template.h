// The slice template (tech/gaslice.tmpl) and the kit's design-rule values
// (sg13g2_tech_default.json), both read at run time; nothing is retyped here.
#pragma once
#include <map>
#include <string>

namespace gsl {

// All lengths are integer nanometres (the kit grid is 5 nm).
long to_nm(double um);
double to_um(long nm);

class Template {
 public:
  void load(const std::string& path);
  bool has(const std::string& key) const { return kv_.count(key) != 0; }
  std::string str(const std::string& key) const;
  long nm(const std::string& key) const;   // length in nm
  double num(const std::string& key) const;
  // the comment written after the key's value in the template file ("" if none)
  std::string note(const std::string& key) const { auto it = notes_.find(key); return it == notes_.end() ? "" : it->second; }
  std::string path;
 private:
  std::map<std::string, std::string> kv_, notes_;
};

// Kit design-rule values, keyed by the deck's names (e.g. "M1_b"); rule(name) accepts "M1.b" too.
class KitRules {
 public:
  void load(const std::string& json_path);
  long nm(const std::string& rule) const;
  double um(const std::string& rule) const;
  std::string path;
 private:
  std::map<std::string, double> v_;
};

// Paths of the environment: repository root, kit root, build folder.
struct Env {
  std::string root;      // repository root (holds tech/, cells/)
  std::string build;     // build folder (root/build)
  std::string kit;       // $PDK_ROOT/ihp-sg13g2
  std::string python;    // python with the klayout module, for run_drc.py / run_lvs.py
  static Env detect(const std::string& argv0);
  std::string rules_json() const;
};

}  // namespace gsl
