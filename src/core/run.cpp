#include "core/run.h"

#include <cstdlib>
#include <fcntl.h>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <sys/file.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

namespace gsl {

std::string fmt(const char* f, double v) {
  char b[96];
  std::snprintf(b, sizeof b, f, v);
  return b;
}

std::vector<std::string> split_words(const std::string& s) {
  std::vector<std::string> v;
  std::istringstream is(s);
  std::string w;
  while (is >> w) v.push_back(w);
  return v;
}

std::string shell_quote(const std::string& s) {
  std::string o = "'";
  for (char c : s) {
    if (c == '\'') o += "'\\''";
    else o += c;
  }
  return o + "'";
}

ToolSlot::ToolSlot() {
  const char* spec = std::getenv("GSL_SLOTS");
  if (!spec || std::getenv("GSL_SLOT_HELD")) return;
  std::string v = spec;
  size_t c = v.rfind(':');
  int n = c == std::string::npos ? 0 : std::atoi(v.c_str() + c + 1);
  if (n <= 0) throw std::runtime_error("GSL_SLOTS=" + v + ": want <dir>:<count>");
  const std::string dir = v.substr(0, c);
  mkdirs(dir);
  while (fd_ < 0) {
    for (int i = 0; i < n && fd_ < 0; ++i) {
      int f = ::open((dir + "/slot." + std::to_string(i)).c_str(), O_CREAT | O_RDWR | O_CLOEXEC, 0644);
      if (f < 0) throw std::runtime_error("GSL_SLOTS: cannot open a slot file in " + dir);
      if (::flock(f, LOCK_EX | LOCK_NB) == 0) fd_ = f;
      else ::close(f);
    }
    if (fd_ < 0) ::usleep(20000);  // every slot taken: look again (a wait, not a limit)
  }
}

ToolSlot::~ToolSlot() {
  if (fd_ >= 0) ::close(fd_);
}

std::string ToolSlot::wrap(const std::string& cmd) const {
  return fd_ >= 0 ? "export GSL_SLOT_HELD=1; " + cmd : cmd;
}

int run(const std::string& cmd, const std::string& logfile) {
  ToolSlot slot;
  std::string full = slot.wrap(cmd);
  if (!logfile.empty()) full = "( " + full + " ) > " + shell_quote(logfile) + " 2>&1";
  int st = std::system(full.c_str());
  if (st == -1) return 127;
  return WIFEXITED(st) ? WEXITSTATUS(st) : 128;
}

std::string read_file(const std::string& path) {
  std::ifstream f(path);
  if (!f) return "";
  std::stringstream ss;
  ss << f.rdbuf();
  return ss.str();
}

void write_file(const std::string& path, const std::string& text) {
  std::ofstream f(path);
  if (!f) throw std::runtime_error("cannot write " + path);
  f << text;
}

bool exists(const std::string& path) {
  struct stat st;
  return ::stat(path.c_str(), &st) == 0;
}

void mkdirs(const std::string& path) {
  std::string cur;
  std::istringstream is(path);
  std::string part;
  if (!path.empty() && path[0] == '/') cur = "/";
  while (std::getline(is, part, '/')) {
    if (part.empty()) continue;
    cur += part + "/";
    ::mkdir(cur.c_str(), 0755);
  }
}

}  // namespace gsl
