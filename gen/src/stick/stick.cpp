#include "stick/stick.hpp"

#include "rules.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

namespace yoke {

namespace {

using rules::kMaxL;
using rules::kMaxNW;
using rules::kMaxPW;
using rules::kMinRegularW;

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
Coord units(double um) { return static_cast<Coord>(std::lround(um * 200.0)); }
std::string show(double um) {
  std::ostringstream os;
  os << um;
  return os.str();
}

const std::regex kNet("[A-Za-z_][A-Za-z0-9_]*");

// pfet_01v8_hvt lengths the combined models get wrong (sky130-cell-rules.md section 4, 'Safe L',
// from an ngspice sweep): below W 0.5 per finger, L strictly between 0.32 and 0.55 (ss current
// up to 5x tt, leakage up to uA); at any W, L 0.48 to 0.50.
constexpr Coord kHvtNarrowW = 100;                      // 0.5
constexpr Coord kHvtNarrowLo = 64, kHvtNarrowHi = 110;  // 0.32 and 0.55 themselves are safe
constexpr Coord kHvtBadLo = 96, kHvtBadHi = 100;        // 0.48 and 0.50 themselves are not

// SPICE and netgen do not tell case apart, so two net names that differ only in case would be
// one net there and two here. The cell's power and well ports are taken from the start.
class NetCase {
 public:
  NetCase() {
    for (const char* p : {"VPWR", "VGND", "VPB", "VNB"}) seen_[lower(p)] = {p, 0};
  }
  void check(const std::string& file, int line, const std::string& net) {
    auto [it, fresh] = seen_.insert({lower(net), {net, line}});
    if (fresh || it->second.first == net) return;
    const auto& [first, at] = it->second;
    fail(file, line, "net '" + net + "' differs from '" + first + "' " +
                         (at ? "(line " + std::to_string(at) + ")" : "(a port of every cell)") +
                         " only in case; SPICE and netgen would take them as one net");
  }

 private:
  static std::string lower(std::string s) {
    for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
  }
  std::map<std::string, std::pair<std::string, int>> seen_;
};

// Folding. A column is one poly line, so it folds as a whole: its finger count is the nf its
// devices give (n and p must agree) or else the most any of its devices needs to fit its row,
// raised until every device's W splits into equal fingers on the 0.005 um grid. Finger k takes
// (left, right) for even k and (right, left) for odd k, so neighbouring fingers share a node.
void fold(Stick& s, const std::vector<int>& givenNf) {
  const std::string& path = s.file;
  const int n = s.columns();
  std::vector<int> count(n + 1, 1), first(n + 2, 1);
  for (int c = 1; c <= n; ++c) {
    std::vector<size_t> in;
    for (size_t i = 0; i < s.devices.size(); ++i)
      if (s.devices[i].column == c) in.push_back(i);
    int given = 0, givenLine = 0;
    for (size_t i : in) {
      if (!givenNf[i]) continue;
      if (given && given != givenNf[i])
        fail(path, std::max(givenLine, s.devices[i].line),
             "column " + std::to_string(c) + ": n and p give different finger counts (nf=" + std::to_string(given) +
                 " and nf=" + std::to_string(givenNf[i]) + "); a column is one poly line");
      given = givenNf[i];
      givenLine = s.devices[i].line;
    }
    int k = std::max(given, 1);
    std::string why = given ? "nf=" + std::to_string(given) + " given" : "";
    for (size_t i : in) {
      const Device& d = s.devices[i];
      const Coord w = units(d.w), most = d.type == DevType::nfet ? kMaxNW : kMaxPW;
      const int need = (w + most - 1) / most;
      if (given && need > given)
        fail(path, d.line, d.model + " W " + show(d.w) + " in nf=" + std::to_string(given) + " fingers of " +
                               show(d.w / given) + " um exceeds the row template's " + show(most / 200.0) + " um");
      if (need > k) {
        k = need;
        why = d.model + " W " + show(d.w) + " needs " + std::to_string(need) + " to fit its row's " +
              show(most / 200.0) + " um";
      }
    }
    const int least = k;
    for (;; ++k) {
      bool even = true;
      for (size_t i : in) {
        const Device& d = s.devices[i];
        const Coord w = units(d.w);
        if (w < kMinRegularW * k) {
          std::string reason = why;
          if (k > least)
            reason += (reason.empty() ? "" : "; ") + std::string("raised from ") + std::to_string(least) +
                      " so that every finger is on the 0.005 um grid";
          const std::string into = std::to_string(k) + " fingers" + (reason.empty() ? "" : " (" + reason + ")");
          fail(path, d.line, "column " + std::to_string(c) + " folds into " + into + ": " + d.model + " W " +
                                 show(d.w) + " gives fingers of " + show(d.w / k) +
                                 " um, below 0.42 um (regular device minimum)");
        }
        if (w % k) even = false;
      }
      if (even) break;
    }
    count[c] = k;
    first[c + 1] = first[c] + k;
  }
  std::vector<Device> out;
  for (const Device& src : s.devices) {
    const int k = count[src.column];
    const Coord w = units(src.w) / k, l = units(src.l);
    if (src.type == DevType::pfet) {
      if (w < kHvtNarrowW && l > kHvtNarrowLo && l < kHvtNarrowHi)
        fail(path, src.line, "pfet_01v8_hvt L " + show(src.l) + " at W " + show(w / 200.0) +
                                 " per finger (below 0.5 um): the combined models misbehave between L 0.32 and 0.55 at this"
                                 " width (ss current up to 5x tt, leakage up to uA); use L <= 0.32 or >= 0.55");
      if (l >= kHvtBadLo && l <= kHvtBadHi)
        fail(path, src.line, "pfet_01v8_hvt L " + show(src.l) +
                                 ": the combined models misbehave for L 0.48 to 0.50 at any W; use L outside it");
    }
    for (int f = 0; f < k; ++f) {
      Device d = src;
      d.column = first[src.column] + f;
      d.w = w / 200.0;
      d.finger = f;
      d.fingers = k;
      if (f % 2) std::swap(d.left, d.right);
      out.push_back(d);
    }
  }
  s.devices = std::move(out);
  std::map<int, int> splits;
  for (const auto& [c, line] : s.splits)
    for (int f = 0; f < count[c]; ++f) splits[first[c] + f] = line;
  s.splits = std::move(splits);
}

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
  NetCase netCase;
  std::vector<int> givenNf;   // per device: nf=K from its line, 0 when not given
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
      netCase.check(path, line, tok[1]);
      s.pins.push_back({tok[1], tok[2], line});
    } else if (kw == "dev") {
      if (tok.size() != 8 && tok.size() != 9)
        fail(path, line, "expected: dev <column> <type> <W> <L> <gate> <left> <right> [nf=K]");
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
      if (units(d.l) > kMaxL)
        fail(path, line, "L " + tok[4] + " is above " + show(kMaxL / 200.0) + " um, the longest gate the generator lays out");
      for (int i = 5; i < 8; ++i)
        if (!std::regex_match(tok[i], kNet)) fail(path, line, "bad net name '" + tok[i] + "'");
      d.gate = tok[5];
      d.left = tok[6];
      d.right = tok[7];
      for (int i = 5; i < 8; ++i) netCase.check(path, line, tok[i]);
      int nf = 0;
      if (tok.size() == 9) {
        if (tok[8].rfind("nf=", 0) != 0) fail(path, line, "the optional last field is nf=K, not '" + tok[8] + "'");
        double k = number(path, line, "nf", tok[8].substr(3));
        // (a count above W / 0.42 is refused with the folding; the cap only keeps it an int)
        if (k < 1 || k != std::floor(k) || k > 1e6) fail(path, line, "nf must be a whole number >= 1");
        nf = static_cast<int>(k);
      }
      if (s.at(d.column, d.type)) fail(path, line, "column " + tok[1] + " already has a " + d.model);
      d.sourceColumn = d.column;
      d.sourceW = d.w;
      s.devices.push_back(d);
      givenNf.push_back(nf);
    } else if (kw == "gap") {
      fail(path, line, "'gap' lines are gone: the placer finds routing room itself");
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
  for (const auto& [c, l] : s.splits)
    if (c > n) fail(path, l, "split column " + std::to_string(c) + " does not exist");
  std::set<std::string> nets;
  for (const auto& d : s.devices) nets.insert({d.gate, d.left, d.right});
  for (const auto& p : s.pins)
    if (!nets.count(p.name)) fail(path, p.line, "pin '" + p.name + "' is on no device");
  // Gates and diffusions on a rail are allowed: a decap ties a gate to a rail, a GDI gate puts
  // a pMOS diffusion on VGND.
  fold(s, givenNf);
  return s;
}

}  // namespace yoke
