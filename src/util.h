#pragma once

#include <cstdint>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

namespace nadir {

// Raised for an input that cannot be read or trusted (exit code 2).
struct InputError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

std::string trim(const std::string& text);
std::string lower(std::string text);
std::vector<std::string> split(const std::string& text, char separator);
std::vector<std::string> split_lines(const std::string& text);
bool starts_with(const std::string& text, const std::string& prefix);

std::string read_file(const std::string& path);
void write_file_atomic(const std::string& path, const std::string& content);
std::string temporary_path(const std::string& path);  // where write_file_atomic writes first
void remove_written_file(const std::string& path);     // the file and any temporary left of it
bool file_exists(const std::string& path);
void make_dirs(const std::string& path);
std::string dir_of(const std::string& path);
std::string absolute_path(const std::string& path);

std::string sha256_hex(const std::string& data);
std::string sha256_file(const std::string& path);

std::string env_or(const char* name, const std::string& fallback);
std::string expand_env(const std::string& text);

std::string format_number(double value);
double parse_number(const std::string& text, const std::string& what);

struct ProcessResult {
  int status = -1;
  std::string output;
};
ProcessResult run_process(const std::vector<std::string>& argv, const std::string& workdir);

long resident_kb();

}  // namespace nadir

namespace nadir {

struct Job {
  std::vector<std::string> argv;
  std::string log_path;
};

// Runs the jobs as child processes in the order given, at most `workers` at a
// time, each writing its output to its log, and calls `ended` with each job's
// index and exit status as it ends. Returns each job's exit status in order.
std::vector<int> run_jobs(const std::vector<Job>& jobs, int workers,
                          const std::function<void(size_t, int)>& ended = nullptr);

std::string self_path();

}  // namespace nadir
