// Running the field's tools (klayout, magic, ngspice, iverilog, kit scripts) as child processes.
#pragma once
#include <string>
#include <vector>

namespace gsl {
// Runs cmd through /bin/sh, stdout+stderr to logfile (if not empty); returns the exit status. Holds a ToolSlot
// while the tool runs.
int run(const std::string& cmd, const std::string& logfile = "");

// One budget of tool processes shared by every gaslice of a run. With GSL_SLOTS=<dir>:<n> in the environment
// (tests/run.sh sets it), each tool run holds one of n slots (an flock on <dir>/slot.<i>, released when the
// process ends, however it ends) and waits while all n are taken, so that nested pools (tests n at a time, each
// check with a pool of its own) never run more than n tools at once. A child started while a slot is held
// inherits GSL_SLOT_HELD and takes none (no nested wait, so no deadlock). Without GSL_SLOTS: no limit.
class ToolSlot {
 public:
  ToolSlot();
  ~ToolSlot();
  ToolSlot(const ToolSlot&) = delete;
  ToolSlot& operator=(const ToolSlot&) = delete;
  // the command, with GSL_SLOT_HELD=1 exported to it when this holds a slot
  std::string wrap(const std::string& cmd) const;
 private:
  int fd_ = -1;
};
std::string read_file(const std::string& path);
void write_file(const std::string& path, const std::string& text);
bool exists(const std::string& path);
void mkdirs(const std::string& path);
std::string shell_quote(const std::string& s);
std::vector<std::string> split_words(const std::string& s);  // whitespace-separated words
std::string fmt(const char* f, double v);                     // one number through a printf format
}  // namespace gsl
