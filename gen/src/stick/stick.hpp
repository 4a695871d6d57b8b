// The stick model: a cell as its designer writes it, before any geometry.
// A stick file lists devices by diffusion column; see cells/*/ *.stick and docs/generator.md.
#pragma once
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace yoke {

// An input error with the place it was found: "file:line: reason".
struct InputError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class DevType { nfet, pfet };

// One device of the stick, after folding: a source device wider than its row (or given nf=K)
// becomes `fingers` Devices in consecutive columns, each with w = the source W / fingers and,
// for odd `finger`, left and right swapped (so neighbouring fingers share a node).
struct Device {
  DevType type;
  std::string model;      // nfet_01v8 or pfet_01v8_hvt
  int column = 0;         // 1-based gate column, after folding
  double w = 0, l = 0;    // microns; w is this finger's width
  std::string gate, left, right;
  int line = 0;           // the source `dev` line
  int sourceColumn = 0;   // the column the source gave
  int finger = 0;         // 0 .. fingers-1
  int fingers = 1;        // the source column's finger count
  double sourceW = 0;     // the W the source gave (all fingers together)
};

struct Pin {
  std::string name;
  std::string dir;        // input | output | inout
  int line = 0;
};

struct Stick {
  std::string file;
  std::string cell;
  std::vector<Pin> pins;
  std::vector<Device> devices;
  std::map<int, int> splits; // column -> line of its `split` line: n and p gates on two nets
                             // (every finger of a folded split column is split)
  int columns() const;
  const Device* at(int column, DevType t) const;
  bool isPin(const std::string& net) const;
  bool isSplit(int column) const { return splits.count(column) > 0; }
};

Stick readStick(const std::string& path);

}  // namespace yoke
