// Running the field's tools (klayout, magic, ngspice, iverilog, kit scripts) as child processes.
#pragma once
#include <string>
#include <vector>

namespace gsl {
// Runs cmd through /bin/sh, stdout+stderr to logfile (if not empty); returns the exit status.
int run(const std::string& cmd, const std::string& logfile = "");
std::string read_file(const std::string& path);
void write_file(const std::string& path, const std::string& text);
bool exists(const std::string& path);
void mkdirs(const std::string& path);
std::string shell_quote(const std::string& s);
std::vector<std::string> split_words(const std::string& s);  // whitespace-separated words
std::string fmt(const char* f, double v);                     // one number through a printf format
}  // namespace gsl
