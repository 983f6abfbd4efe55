// Writes the figures document from the logs of one sign-off run of signoff/dewtap.toml.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

using std::string;
using std::vector;

struct Row {
  string name, figure, unit;
  std::optional<double> min, max;
  bool stretch = false;
};

struct Value {
  string where;
  double value;
};

static string trim(const string& s) {
  size_t a = s.find_first_not_of(" \t\r");
  size_t b = s.find_last_not_of(" \t\r");
  return a == string::npos ? "" : s.substr(a, b - a + 1);
}

static string unquote(const string& s) {
  string t = trim(s);
  if (t.size() >= 2 && t.front() == '"' && t.back() == '"') return t.substr(1, t.size() - 2);
  return t;
}

static string strip_comment(const string& line) {
  bool quoted = false;
  for (size_t i = 0; i < line.size(); ++i) {
    if (line[i] == '"') quoted = !quoted;
    if (line[i] == '#' && !quoted) return line.substr(0, i);
  }
  return line;
}

static void fail(const string& what) {
  std::cerr << "figures: " << what << "\n";
  std::exit(1);
}

// ROWS FROM THE CONFIGURATION FILES
static vector<Row> read_rows(const string& path) {
  std::ifstream in(path);
  if (!in) fail("cannot read " + path);
  vector<Row> rows;
  bool in_spec = false;
  string line;
  while (std::getline(in, line)) {
    string text = trim(strip_comment(line));
    if (text.empty()) continue;
    if (text[0] == '[') {
      in_spec = text == "[[spec]]";
      if (in_spec) rows.push_back(Row{});
      continue;
    }
    if (!in_spec) continue;
    size_t eq = text.find('=');
    if (eq == string::npos) continue;
    string key = trim(text.substr(0, eq)), value = trim(text.substr(eq + 1));
    Row& row = rows.back();
    try {
      if (key == "name") row.name = unquote(value);
      else if (key == "figure") row.figure = unquote(value);
      else if (key == "unit") row.unit = unquote(value);
      else if (key == "min") row.min = std::stod(value);
      else if (key == "max") row.max = std::stod(value);
      else if (key == "stretch") row.stretch = value == "true";
    } catch (const std::exception&) {
      fail(path + ": cannot read " + key + " = " + value);
    }
  }
  for (const Row& row : rows)
    if (row.name.empty() || row.figure.empty()) fail(path + ": a [[spec]] without name or figure");
  return rows;
}

// VALUES THAT SIGNOFF WROTE
static std::map<string, vector<Value>> read_values(const string& path) {
  std::ifstream in(path);
  if (!in) fail("cannot read " + path);
  std::map<string, vector<Value>> values;
  string line;
  std::getline(in, line);
  if (trim(line) != "row,where,value,unit,netlist") fail(path + ": unexpected header " + line);
  while (std::getline(in, line)) {
    if (trim(line).empty()) continue;
    vector<string> cells;
    std::stringstream ss(line);
    string cell;
    while (std::getline(ss, cell, ',')) cells.push_back(cell);
    if (cells.size() < 3) fail(path + ": cannot read line " + line);
    try {
      values[cells[0]].push_back({cells[1], std::stod(cells[2])});
    } catch (const std::exception&) {
      fail(path + ": cannot read value in " + line);
    }
  }
  return values;
}

static string number(double x) {
  char buf[32];
  if (std::fabs(x) >= 1000) std::snprintf(buf, sizeof buf, "%.0f", x);
  else std::snprintf(buf, sizeof buf, "%.4g", x);
  return buf;
}

static string limit_text(const Row& row) {
  string unit = row.unit.empty() ? "" : " " + row.unit;
  if (row.min && row.max) return number(*row.min) + " to " + number(*row.max) + unit;
  if (row.min) return "at least " + number(*row.min) + unit;
  if (row.max) return "at most " + number(*row.max) + unit;
  return "none";
}

static bool meets(const Row& row, double x) {
  return (!row.min || x >= *row.min) && (!row.max || x <= *row.max);
}

// Source of a bench's figures: the pump and the detector are drawn, so every bench that holds
// them simulates their extracted netlists.
static string source_of(const string& bench) {
  static const std::map<string, string> sources = {
      {"loop", "schematic, pump and detector extracted"},
      {"agree", "model against schematic, pump and detector extracted"},
      {"pfd", "extracted"},
      {"cp", "extracted"},
      {"cpzero", "extracted"},
      {"op", "schematic, pump and detector extracted"},
      {"model", "model from schematic and extracted benches"},
      {"logic", "model and RTL"},
      {"reset", "RTL"},
      {"flow", "routed layout"},
  };
  auto it = sources.find(bench);
  return it == sources.end() ? "schematic" : it->second;
}

static string block_name(const string& block) {
  static const std::map<string, string> names = {
      {"stages", "stages 0 to 5"},        {"dummies", "line input dummies"},
      {"monbuf", "monitor buffer"},       {"icg", "clock-gating cell"},
      {"pen", "pump enable retiming"},    {"tapbuf", "tapbuf with the 300 fF spine"},
  };
  auto it = names.find(block);
  return it == names.end() ? block : it->second;
}

// POWER BY BLOCK FROM THE LOOP DECK'S LOG
static std::map<string, double> read_power(const string& log) {
  std::ifstream in(log);
  if (!in) fail("cannot read " + log);
  std::map<string, double> power;
  string line;
  while (std::getline(in, line)) {
    // ngspice names the plot before a vector that print takes from another plot (tran1.power_mw).
    size_t dot = line.find('.');
    if (dot != string::npos && dot < line.find(' ') && line.rfind("power_", 0) != 0)
      line = line.substr(dot + 1);
    if (line.rfind("power_", 0) != 0) continue;
    size_t eq = line.find(" = ");
    if (eq == string::npos) continue;
    string key = line.substr(0, eq);
    if (key.size() < 8 || key.substr(key.size() - 3) != "_mw") continue;
    string block = key == "power_mw" ? "total" : key.substr(6, key.size() - 9);
    try {
      power[block] = std::stod(line.substr(eq + 3));
    } catch (const std::exception&) {
      fail(log + ": cannot read " + line);
    }
  }
  return power;
}

int main(int argc, char** argv) {
  if (argc < 4) {
    std::cerr << "usage: figures SPEC_DIR LABEL CONFIG.toml...\n"
                 "  SPEC_DIR is build/signoff/dewtap/spec of a signoff run\n";
    return 2;
  }
  const string dir = argv[1], label = argv[2];
  const vector<string> corners = {"tt", "ss_hot", "ff_cold"};

  vector<Row> rows;
  for (int i = 3; i < argc; ++i) {
    vector<Row> part = read_rows(argv[i]);
    rows.insert(rows.end(), part.begin(), part.end());
  }
  auto values = read_values(dir + "/values.csv");

  std::cout << "# Figures of the CI run\n\n"
            << "Generated by scripts/figures.cpp (`make figures`) from the logs of `signoff run "
               "signoff/dewtap.toml` in "
            << label
            << ". Do not edit by hand.\n\n"
               "Every row of the specification and of the project's own configuration is listed "
               "with its figure at each corner. A row with mismatch samples gives the least and "
               "the greatest figure over its samples, and a row run at another frequency names "
               "it. A row that the run did not measure says so. The status compares the worst "
               "figure with the row's limit. signoff/pending gives the reason for every row "
               "that is missed or not measured.\n\n"
               "## Rows\n\n"
               "| row | limit | tt | ss_hot | ff_cold | other runs | status | source |\n"
               "|---|---|---|---|---|---|---|---|\n";

  for (const Row& row : rows) {
    const string bench = row.figure.substr(0, row.figure.find('.'));
    std::map<string, string> at_corner;
    vector<string> others;
    bool all_met = true;
    auto found = values.find(row.name);
    if (found != values.end()) {
      std::map<string, vector<double>> sampled;
      for (const Value& v : found->second) {
        all_met = all_met && meets(row, v.value);
        size_t s = v.where.find(" sample ");
        if (s != string::npos) sampled[v.where.substr(0, s)].push_back(v.value);
        else if (std::find(corners.begin(), corners.end(), v.where) != corners.end())
          at_corner[v.where] = number(v.value);
        else
          others.push_back(v.where + " " + number(v.value));
      }
      for (auto& [where, list] : sampled) {
        auto [lo, hi] = std::minmax_element(list.begin(), list.end());
        others.push_back(where + ", " + std::to_string(list.size()) + " samples, " +
                         number(*lo) + " to " + number(*hi));
      }
    }
    string other_text;
    for (size_t i = 0; i < others.size(); ++i) other_text += (i ? "; " : "") + others[i];
    string status = found == values.end() ? "not measured" : all_met ? "met" : "missed";
    if (row.stretch) status += " (stretch)";
    std::cout << "| " << row.name << " | " << limit_text(row);
    for (const string& c : corners)
      std::cout << " | " << (at_corner.count(c) ? at_corner[c] : "");
    std::cout << " | " << other_text << " | " << status << " | "
              << (found == values.end() ? "" : source_of(bench)) << " |\n";
  }

  // POWER TABLE
  std::cout << "\n## Power by block\n\n"
               "Loop deck locked at 600 MHz on the band that its own race search keeps at each corner, logic excluded, in mW. The deck runs the metered copy "
               "of the analog top that scripts/meter.cpp writes, where each block draws from its "
               "own branch of vdd through a 0 V source (schematic, pump and detector "
               "extracted).\n\n"
               "| block | tt | ss_hot | ff_cold |\n|---|---|---|---|\n";
  std::map<string, std::map<string, double>> power;
  vector<string> blocks;
  for (const string& c : corners) {
    power[c] = read_power(dir + "/loop/" + c + "/run.log");
    for (auto& [block, mw] : power[c])
      if (std::find(blocks.begin(), blocks.end(), block) == blocks.end()) blocks.push_back(block);
  }
  std::stable_sort(blocks.begin(), blocks.end(), [&](const string& a, const string& b) {
    return power["tt"][a] > power["tt"][b];
  });
  blocks.push_back("total");
  for (const string& block : blocks) {
    if (block == "blocks" || (block == "total" && &block != &blocks.back())) continue;
    std::cout << "| " << block_name(block);
    for (const string& c : corners) {
      if (!power[c].count(block)) fail("loop log at " + c + " has no power_" + block + "_mw");
      std::cout << " | " << number(power[c][block]);
    }
    std::cout << " |\n";
  }
  return 0;
}
