#include "util.h"

#include <dirent.h>
#include <signal.h>
#include <sys/prctl.h>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <array>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <sstream>

namespace nadir {

std::string trim(const std::string& text) {
  const char* blanks = " \t\r\n";
  auto first = text.find_first_not_of(blanks);
  if (first == std::string::npos) return "";
  auto last = text.find_last_not_of(blanks);
  return text.substr(first, last - first + 1);
}

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::vector<std::string> split(const std::string& text, char separator) {
  std::vector<std::string> parts;
  std::string part;
  std::istringstream stream(text);
  while (std::getline(stream, part, separator)) parts.push_back(part);
  if (!text.empty() && text.back() == separator) parts.push_back("");
  return parts;
}

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::string line;
  std::istringstream stream(text);
  while (std::getline(stream, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

bool starts_with(const std::string& text, const std::string& prefix) {
  return text.compare(0, prefix.size(), prefix) == 0;
}

std::string read_file(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw InputError("cannot read " + path + ": " + std::strerror(errno));
  std::ostringstream content;
  content << in.rdbuf();
  return content.str();
}

namespace {

// Hidden and never ending in the target's suffix, so that a glob such as
// build/liberty/*.lib cannot take a half-written or abandoned file for a library.
std::string temporary_prefix(const std::string& path) {
  auto slash = path.find_last_of('/');
  std::string folder = slash == std::string::npos ? "" : path.substr(0, slash + 1);
  return folder + "." + path.substr(folder.size()) + ".tmp.";
}

}  // namespace

std::string temporary_path(const std::string& path) { return temporary_prefix(path) + std::to_string(getpid()); }

// Writes beside the target and renames, so a reader never sees a partial file.
void write_file_atomic(const std::string& path, const std::string& content) {
  make_dirs(dir_of(path));
  std::string temporary = temporary_path(path);
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    if (!out) throw InputError("cannot write " + temporary);
    out << content;
    out.flush();
    if (!out) throw InputError("cannot write " + temporary);
  }
  if (std::rename(temporary.c_str(), path.c_str()) != 0) {
    std::remove(temporary.c_str());
    throw InputError("cannot rename " + temporary + " to " + path);
  }
}

bool file_exists(const std::string& path) {
  struct stat info;
  return stat(path.c_str(), &info) == 0;
}

// A killed writer can leave its temporary behind, under another process's id.
void remove_written_file(const std::string& path) {
  if (std::remove(path.c_str()) != 0 && errno != ENOENT) throw InputError("cannot remove " + path);
  std::string prefix = temporary_prefix(path);
  std::string folder = dir_of(prefix);
  std::string stem = prefix.substr(folder.empty() ? 0 : folder.size() + 1);
  DIR* dir = opendir(folder.empty() ? "." : folder.c_str());
  if (!dir) {
    if (errno == ENOENT) return;
    throw InputError("cannot read folder " + folder);
  }
  std::vector<std::string> left;
  while (auto* entry = readdir(dir))
    if (starts_with(entry->d_name, stem)) left.push_back((folder.empty() ? "" : folder + "/") + entry->d_name);
  closedir(dir);
  for (auto& name : left)
    if (std::remove(name.c_str()) != 0 && errno != ENOENT) throw InputError("cannot remove " + name);
}

void make_dirs(const std::string& path) {
  if (path.empty() || file_exists(path)) return;
  make_dirs(dir_of(path));
  if (mkdir(path.c_str(), 0755) != 0 && errno != EEXIST)
    throw InputError("cannot create folder " + path);
}

std::string dir_of(const std::string& path) {
  auto slash = path.find_last_of('/');
  if (slash == std::string::npos) return "";
  if (slash == 0) return "/";
  return path.substr(0, slash);
}

std::string absolute_path(const std::string& path) {
  char* resolved = realpath(path.c_str(), nullptr);
  if (!resolved) throw InputError("cannot resolve " + path);
  std::string out = resolved;
  std::free(resolved);
  return out;
}

// SHA-256
namespace {
const std::array<uint32_t, 64> kRound = {
    0x428a2f98, 0x71374491, 0xb5c0fbcf, 0xe9b5dba5, 0x3956c25b, 0x59f111f1, 0x923f82a4, 0xab1c5ed5,
    0xd807aa98, 0x12835b01, 0x243185be, 0x550c7dc3, 0x72be5d74, 0x80deb1fe, 0x9bdc06a7, 0xc19bf174,
    0xe49b69c1, 0xefbe4786, 0x0fc19dc6, 0x240ca1cc, 0x2de92c6f, 0x4a7484aa, 0x5cb0a9dc, 0x76f988da,
    0x983e5152, 0xa831c66d, 0xb00327c8, 0xbf597fc7, 0xc6e00bf3, 0xd5a79147, 0x06ca6351, 0x14292967,
    0x27b70a85, 0x2e1b2138, 0x4d2c6dfc, 0x53380d13, 0x650a7354, 0x766a0abb, 0x81c2c92e, 0x92722c85,
    0xa2bfe8a1, 0xa81a664b, 0xc24b8b70, 0xc76c51a3, 0xd192e819, 0xd6990624, 0xf40e3585, 0x106aa070,
    0x19a4c116, 0x1e376c08, 0x2748774c, 0x34b0bcb5, 0x391c0cb3, 0x4ed8aa4a, 0x5b9cca4f, 0x682e6ff3,
    0x748f82ee, 0x78a5636f, 0x84c87814, 0x8cc70208, 0x90befffa, 0xa4506ceb, 0xbef9a3f7, 0xc67178f2};

uint32_t rotate(uint32_t x, int n) { return (x >> n) | (x << (32 - n)); }
}  // namespace

std::string sha256_hex(const std::string& data) {
  std::array<uint32_t, 8> state = {0x6a09e667, 0xbb67ae85, 0x3c6ef372, 0xa54ff53a,
                                   0x510e527f, 0x9b05688c, 0x1f83d9ab, 0x5be0cd19};
  std::string message = data;
  uint64_t bits = static_cast<uint64_t>(data.size()) * 8;
  message.push_back(static_cast<char>(0x80));
  while (message.size() % 64 != 56) message.push_back('\0');
  for (int i = 7; i >= 0; --i) message.push_back(static_cast<char>((bits >> (8 * i)) & 0xff));

  for (size_t block = 0; block < message.size(); block += 64) {
    std::array<uint32_t, 64> w{};
    for (int i = 0; i < 16; ++i) {
      const auto* p = reinterpret_cast<const unsigned char*>(&message[block + 4 * i]);
      w[i] = (uint32_t(p[0]) << 24) | (uint32_t(p[1]) << 16) | (uint32_t(p[2]) << 8) | p[3];
    }
    for (int i = 16; i < 64; ++i) {
      uint32_t s0 = rotate(w[i - 15], 7) ^ rotate(w[i - 15], 18) ^ (w[i - 15] >> 3);
      uint32_t s1 = rotate(w[i - 2], 17) ^ rotate(w[i - 2], 19) ^ (w[i - 2] >> 10);
      w[i] = w[i - 16] + s0 + w[i - 7] + s1;
    }
    auto v = state;
    for (int i = 0; i < 64; ++i) {
      uint32_t s1 = rotate(v[4], 6) ^ rotate(v[4], 11) ^ rotate(v[4], 25);
      uint32_t choice = (v[4] & v[5]) ^ (~v[4] & v[6]);
      uint32_t t1 = v[7] + s1 + choice + kRound[i] + w[i];
      uint32_t s0 = rotate(v[0], 2) ^ rotate(v[0], 13) ^ rotate(v[0], 22);
      uint32_t majority = (v[0] & v[1]) ^ (v[0] & v[2]) ^ (v[1] & v[2]);
      uint32_t t2 = s0 + majority;
      v = {t1 + t2, v[0], v[1], v[2], v[3] + t1, v[4], v[5], v[6]};
    }
    for (int i = 0; i < 8; ++i) state[i] += v[i];
  }

  char hex[65];
  for (int i = 0; i < 8; ++i) std::snprintf(hex + 8 * i, 9, "%08x", state[i]);
  return std::string(hex, 64);
}

std::string sha256_file(const std::string& path) { return sha256_hex(read_file(path)); }

std::string env_or(const char* name, const std::string& fallback) {
  const char* value = std::getenv(name);
  return value && *value ? std::string(value) : fallback;
}

// Expands $NAME and ${NAME}. An unset variable is an input error.
std::string expand_env(const std::string& text) {
  std::string out;
  for (size_t i = 0; i < text.size(); ++i) {
    if (text[i] != '$') {
      out += text[i];
      continue;
    }
    size_t start = i + 1;
    bool braced = start < text.size() && text[start] == '{';
    if (braced) ++start;
    size_t end = start;
    while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
    std::string name = text.substr(start, end - start);
    const char* value = std::getenv(name.c_str());
    if (!value) throw InputError("environment variable " + name + " is not set (in '" + text + "')");
    out += value;
    i = braced ? end : end - 1;
  }
  return out;
}

std::string format_number(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

double parse_number(const std::string& text, const std::string& what) {
  std::string clean = trim(text);
  char* end = nullptr;
  errno = 0;
  double value = std::strtod(clean.c_str(), &end);
  if (clean.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
    throw InputError("not a number in " + what + ": '" + text + "'");
  return value;
}

namespace {

// In a child just forked: it is killed when its parent dies, so that no shard,
// deck or tool outlives a killed run and keeps the run folder's lock. A parent
// that died before the signal was set has already left the child to init.
void end_with_parent(pid_t parent) {
  if (prctl(PR_SET_PDEATHSIG, SIGKILL) != 0 || getppid() != parent) _exit(127);
}

}  // namespace

ProcessResult run_process(const std::vector<std::string>& argv, const std::string& workdir) {
  int pipe_fd[2];
  if (pipe(pipe_fd) != 0) throw std::runtime_error("pipe failed");
  pid_t parent = getpid();
  pid_t pid = fork();
  if (pid < 0) throw std::runtime_error("fork failed");
  if (pid == 0) {
    end_with_parent(parent);
    dup2(pipe_fd[1], 1);
    dup2(pipe_fd[1], 2);
    close(pipe_fd[0]);
    close(pipe_fd[1]);
    if (!workdir.empty() && chdir(workdir.c_str()) != 0) _exit(127);
    std::vector<char*> args;
    for (auto& arg : argv) args.push_back(const_cast<char*>(arg.c_str()));
    args.push_back(nullptr);
    execvp(args[0], args.data());
    _exit(127);
  }
  close(pipe_fd[1]);
  ProcessResult result;
  char buffer[4096];
  ssize_t count;
  while ((count = read(pipe_fd[0], buffer, sizeof buffer)) > 0) result.output.append(buffer, count);
  close(pipe_fd[0]);
  int status = 0;
  waitpid(pid, &status, 0);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
  return result;
}

long resident_kb() {
  std::ifstream statm("/proc/self/statm");
  long size = 0, resident = 0;
  statm >> size >> resident;
  return resident * (sysconf(_SC_PAGESIZE) / 1024);
}

}  // namespace nadir

#include <fcntl.h>

#include <map>

namespace nadir {

std::vector<int> run_jobs(const std::vector<Job>& jobs, int workers, const std::function<void(size_t, int)>& ended) {
  std::vector<int> status(jobs.size(), -1);
  std::map<pid_t, size_t> running;
  size_t next = 0;
  while (next < jobs.size() || !running.empty()) {
    while (next < jobs.size() && static_cast<int>(running.size()) < std::max(1, workers)) {
      const Job& job = jobs[next];
      make_dirs(dir_of(job.log_path));
      pid_t parent = getpid();
      pid_t pid = fork();
      if (pid < 0) throw std::runtime_error("fork failed");
      if (pid == 0) {
        end_with_parent(parent);
        int log = open(job.log_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (log < 0) _exit(127);
        dup2(log, 1);
        dup2(log, 2);
        if (log > 2) close(log);
        std::vector<char*> args;
        for (auto& arg : job.argv) args.push_back(const_cast<char*>(arg.c_str()));
        args.push_back(nullptr);
        execv(args[0], args.data());
        _exit(127);
      }
      running[pid] = next++;
    }
    int code = 0;
    pid_t done = wait(&code);
    if (done < 0) break;
    auto found = running.find(done);
    if (found == running.end()) continue;
    status[found->second] = WIFEXITED(code) ? WEXITSTATUS(code) : 128 + WTERMSIG(code);
    if (ended) ended(found->second, status[found->second]);
    running.erase(found);
  }
  return status;
}

std::string self_path() {
  char buffer[4096];
  ssize_t length = readlink("/proc/self/exe", buffer, sizeof buffer - 1);
  if (length <= 0) throw std::runtime_error("cannot find the running binary");
  return std::string(buffer, length);
}

}  // namespace nadir
