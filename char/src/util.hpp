// Small helpers shared by the characterizer: errors that name a file and line, string
// splitting, number parsing and all-or-nothing file writes.
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

namespace yc {

// Every user-facing failure is a CharError; main() prints what() and exits non-zero.
struct CharError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

[[noreturn]] void fail_at(const std::string& file, int line, const std::string& msg);
[[noreturn]] void fail(const std::string& msg);

std::string trim(const std::string& s);
std::vector<std::string> split_ws(const std::string& s);
std::vector<std::string> split(const std::string& s, char sep);
bool starts_with(const std::string& s, const std::string& prefix);
std::string lower(std::string s);

// Parses the whole string as a double, or returns false.
bool to_double(const std::string& s, double& out);

std::string read_text(const std::string& path);
// Writes to path.tmp.<pid> and renames, so a reader never sees half a file.
void write_atomic(const std::string& path, const std::string& text);
void make_dirs(const std::string& path);

// Fixed-point with 10 decimals, the kit's Liberty style.
std::string fx(double v);
// Engineering format for SPICE decks (plain exponent, no unit suffix ambiguity).
std::string sp(double v);

}  // namespace yc
