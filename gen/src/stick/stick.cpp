#include "stick/stick.hpp"

#include <cmath>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

namespace yoke {

namespace {

[[noreturn]] void fail(const std::string& file, int line, const std::string& why) {
  throw InputError(file + ":" + std::to_string(line) + ": " + why);
}

double number(const std::string& file, int line, const std::string& what, const std::string& s) {
  try {
    size_t used = 0;
    double v = std::stod(s, &used);
    if (used != s.size()) throw std::invalid_argument(s);
    return v;
  } catch (const std::exception&) {
    fail(file, line, what + " '" + s + "' is not a number");
  }
}

bool onGrid(double um) { return std::fabs(um * 200.0 - std::round(um * 200.0)) < 1e-6; }

const std::regex kNet("[A-Za-z_][A-Za-z0-9_]*");

}  // namespace

int Stick::columns() const {
  int n = 0;
  for (const auto& d : devices) n = std::max(n, d.column);
  return n;
}

const Device* Stick::at(int column, DevType t) const {
  for (const auto& d : devices)
    if (d.column == column && d.type == t) return &d;
  return nullptr;
}

bool Stick::isPin(const std::string& net) const {
  for (const auto& p : pins)
    if (p.name == net) return true;
  return false;
}

Stick readStick(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw InputError(path + ":0: cannot open stick file");
  Stick s;
  s.file = path;
  std::string text;
  int line = 0;
  while (std::getline(in, text)) {
    ++line;
    auto hash = text.find('#');
    if (hash != std::string::npos) text.erase(hash);
    std::istringstream ls(text);
    std::vector<std::string> tok;
    for (std::string t; ls >> t;) tok.push_back(t);
    if (tok.empty()) continue;
    const std::string& kw = tok[0];
    if (kw == "cell") {
      if (tok.size() != 2) fail(path, line, "expected: cell <name>");
      if (!s.cell.empty()) fail(path, line, "second 'cell' line");
      s.cell = tok[1];
    } else if (kw == "pin") {
      if (tok.size() != 3) fail(path, line, "expected: pin <name> input|output|inout");
      if (!std::regex_match(tok[1], kNet)) fail(path, line, "bad pin name '" + tok[1] + "'");
      if (tok[2] != "input" && tok[2] != "output" && tok[2] != "inout")
        fail(path, line, "pin direction must be input, output or inout, not '" + tok[2] + "'");
      if (s.isPin(tok[1])) fail(path, line, "pin '" + tok[1] + "' given twice");
      s.pins.push_back({tok[1], tok[2], line});
    } else if (kw == "dev") {
      if (tok.size() != 8) fail(path, line, "expected: dev <column> <type> <W> <L> <gate> <left> <right>");
      Device d;
      d.line = line;
      double col = number(path, line, "column", tok[1]);
      if (col < 1 || col != std::floor(col)) fail(path, line, "column must be a whole number >= 1");
      d.column = static_cast<int>(col);
      d.model = tok[2];
      if (d.model == "nfet_01v8") d.type = DevType::nfet;
      else if (d.model == "pfet_01v8_hvt") d.type = DevType::pfet;
      else fail(path, line, "device type must be nfet_01v8 or pfet_01v8_hvt, not '" + d.model + "'");
      d.w = number(path, line, "W", tok[3]);
      d.l = number(path, line, "L", tok[4]);
      if (!onGrid(d.w) || !onGrid(d.l)) fail(path, line, "W and L must lie on the 0.005 um grid");
      // difftap.2 allows 0.36 in standard cells, but below 0.42 Magic extracts special_ devices.
      if (d.w < 0.42 - 1e-9) fail(path, line, "W " + tok[3] + " is below 0.42 um (regular device minimum)");
      if (d.l < 0.15 - 1e-9) fail(path, line, "L " + tok[4] + " is below poly.1a 0.15 um");
      for (int i = 5; i < 8; ++i)
        if (!std::regex_match(tok[i], kNet)) fail(path, line, "bad net name '" + tok[i] + "'");
      d.gate = tok[5];
      d.left = tok[6];
      d.right = tok[7];
      if (s.at(d.column, d.type)) fail(path, line, "column " + tok[1] + " already has a " + d.model);
      s.devices.push_back(d);
    } else if (kw == "gap") {
      if (tok.size() != 3) fail(path, line, "expected: gap <column> <slots>");
      double c = number(path, line, "column", tok[1]), n = number(path, line, "slots", tok[2]);
      if (c < 1 || c != std::floor(c) || n < 1 || n != std::floor(n) || n > 8)
        fail(path, line, "gap needs a column >= 1 and 1..8 slots");
      s.gaps[static_cast<int>(c)] += static_cast<int>(n);
    } else if (kw == "split") {
      if (tok.size() != 2) fail(path, line, "expected: split <column>");
      double c = number(path, line, "column", tok[1]);
      if (c < 1 || c != std::floor(c)) fail(path, line, "split needs a column >= 1");
      if (s.splits.count(static_cast<int>(c))) fail(path, line, "column " + tok[1] + " split twice");
      s.splits[static_cast<int>(c)] = line;
    } else {
      fail(path, line, "unknown keyword '" + kw + "'");
    }
  }
  if (s.cell.empty()) fail(path, line, "no 'cell' line");
  if (s.devices.empty()) fail(path, line, "no devices");
  int n = s.columns();
  for (int c = 1; c <= n; ++c) {
    const Device* nd = s.at(c, DevType::nfet);
    const Device* pd = s.at(c, DevType::pfet);
    if (!nd && !pd) fail(path, line, "column " + std::to_string(c) + " has no device");
    if (nd && pd && nd->gate != pd->gate && !s.isSplit(c))
      fail(path, pd->line, "column " + std::to_string(c) + ": n and p gates differ (" + nd->gate + " vs " +
                               pd->gate + "); a column is one poly line unless a `split` line says otherwise");
    if (s.isSplit(c) && !(nd && pd && nd->gate != pd->gate))
      fail(path, s.splits.at(c), "split column " + std::to_string(c) + " needs an n and a p device on different gates");
    if (nd && pd && std::fabs(nd->l - pd->l) > 1e-9)
      fail(path, pd->line, "column " + std::to_string(c) + ": n and p L differ; a column is one poly line");
  }
  for (const auto& [c, k] : s.gaps)
    if (c > n) fail(path, line, "gap after column " + std::to_string(c) + " which does not exist");
  for (const auto& [c, l] : s.splits)
    if (c > n) fail(path, l, "split column " + std::to_string(c) + " does not exist");
  std::set<std::string> nets;
  for (const auto& d : s.devices) nets.insert({d.gate, d.left, d.right});
  for (const auto& p : s.pins)
    if (!nets.count(p.name)) fail(path, p.line, "pin '" + p.name + "' is on no device");
  for (const auto& d : s.devices) {
    if (d.gate == "VPWR" || d.gate == "VGND")
      fail(path, d.line, "a gate tied to a rail belongs to a tie cell, not a device line");
    if (d.type == DevType::nfet && (d.left == "VPWR" || d.right == "VPWR"))
      fail(path, d.line, "nfet_01v8 on VPWR");
    if (d.type == DevType::pfet && (d.left == "VGND" || d.right == "VGND"))
      fail(path, d.line, "pfet_01v8_hvt on VGND");
  }
  return s;
}

}  // namespace yoke
