#include "fit.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace {

struct Reader {
  std::string path;
  int line = 0;

  [[noreturn]] void fail(const std::string &what) const {
    throw FitError(path + ":" + std::to_string(line) + ": " + what);
  }

  double number(const std::string &word) const {
    const char *begin = word.c_str();
    char *end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
      fail("'" + word + "' is not a number");
    return value;
  }

  long integer(const std::string &word) const {
    double value = number(word);
    if (value != std::floor(value)) fail("'" + word + "' is not a whole number");
    return static_cast<long>(value);
  }
};

int ring_index(const Reader &in, const std::string &word) {
  if (word == "m") return MAIN;
  if (word == "r") return REPLICA;
  in.fail("ring '" + word + "' is neither m nor r");
}

}  // namespace

Fit read_fit(const std::string &path) {
  std::ifstream file(path);
  if (!file) throw FitError(path + ": cannot open the fit file");

  Fit fit;
  Reader in{path};
  std::map<std::string, int> seen;
  std::map<std::pair<int, int>, std::vector<std::vector<float>>> xrows;
  std::map<std::pair<int, int>, RingTable> rings;
  std::string text;

  while (std::getline(file, text)) {
    in.line++;
    auto hash = text.find('#');
    if (hash != std::string::npos) text.erase(hash);
    std::istringstream words(text);
    std::string key;
    if (!(words >> key)) continue;
    std::vector<std::string> args;
    for (std::string word; words >> word;) args.push_back(word);

    auto scalar = [&](size_t count) {
      if (seen[key]++ && key != "ptf") in.fail("'" + key + "' given twice");
      if (args.size() != count)
        in.fail("'" + key + "' takes " + std::to_string(count) + " value(s), found " + std::to_string(args.size()));
    };

    if (key == "corner") { scalar(1); fit.corner = args[0]; }
    else if (key == "process") { scalar(1); fit.process = args[0]; }
    else if (key == "vdd") { scalar(1); fit.vdd = in.number(args[0]); }
    else if (key == "vddl") { scalar(1); fit.vddl = in.number(args[0]); }
    else if (key == "temp") { scalar(1); fit.temp = in.number(args[0]); }
    else if (key == "seed") { scalar(1); fit.seed = in.integer(args[0]); }
    else if (key == "fref_hz") { scalar(1); fit.fref = in.number(args[0]); }
    else if (key == "pushing_ppm_mv") { scalar(1); fit.pushing_ppm_mv = in.number(args[0]); }
    else if (key == "pull_ppm") { scalar(1); fit.pull_ppm = in.number(args[0]); }
    else if (key == "thermal_k") { scalar(1); fit.thermal_k = in.number(args[0]); }
    else if (key == "selfheat_k") { scalar(1); fit.selfheat_k = in.number(args[0]); }
    else if (key == "prescaler_delay_s") { scalar(1); fit.prescaler_delay = in.number(args[0]); }
    else if (key == "temps") {
      if (seen[key]++) in.fail("'temps' given twice");
      if (args.size() < 3 || args.size() > 16) in.fail("'temps' needs three to sixteen temperatures");
      for (auto &a : args) fit.temps.push_back(in.number(a));
      for (size_t i = 1; i < fit.temps.size(); i++)
        if (fit.temps[i] <= fit.temps[i - 1]) in.fail("'temps' not ascending");
    } else if (key == "ptf") {
      seen[key]++;
      if (args.size() != 2) in.fail("'ptf' takes a phase and a correction");
      double phi = in.number(args[0]);
      if (phi < -0.5 || phi > 0.5) in.fail("ptf phase outside -0.5..0.5");
      if (!fit.ptf_phi.empty() && phi <= fit.ptf_phi.back()) in.fail("ptf phases not ascending");
      fit.ptf_phi.push_back(phi);
      fit.ptf_corr.push_back(in.number(args[1]));
    } else if (key == "dac_powerup") {
      seen[key]++;
      if (args.size() != 2) in.fail("'dac_powerup' takes a time and a share");
      double time = in.number(args[0]), share = in.number(args[1]);
      if (time < 0) in.fail("dac_powerup time before the enable");
      if (!fit.powerup_time.empty() && time <= fit.powerup_time.back()) in.fail("dac_powerup times not ascending");
      if (share < -0.5 || share > 4) in.fail("dac_powerup share outside -0.5..4");
      fit.powerup_time.push_back(time);
      fit.powerup_share.push_back(share);
    } else if (key == "xtable") {
      if (args.size() != 3 + WORDS)
        in.fail("'xtable' takes ring, temperature index, band and 4096 splits, found " +
                std::to_string(args.size()) + " values");
      int r = ring_index(in, args[0]);
      long ti = in.integer(args[1]), band = in.integer(args[2]);
      if (band < 0 || band >= BANDS) in.fail("band out of 0..15");
      if (ti < 0) in.fail("negative temperature index");
      auto &rows = xrows[{r, static_cast<int>(ti)}];
      rows.resize(BANDS);
      if (!rows[band].empty()) in.fail("xtable row given twice");
      rows[band].reserve(WORDS);
      for (int w = 0; w < WORDS; w++) {
        double x = in.number(args[3 + w]);
        if (x < 0 || x > 1) in.fail("split outside 0..1");
        rows[band].push_back(static_cast<float>(x));
      }
    } else if (key == "ring") {
      if (args.size() < 8 || (args.size() - 2) % 2) in.fail("'ring' takes ring, temperature index and 3 or more x lnf pairs");
      int r = ring_index(in, args[0]);
      long ti = in.integer(args[1]);
      if (ti < 0) in.fail("negative temperature index");
      RingTable table;
      for (size_t i = 2; i < args.size(); i += 2) {
        table.x.push_back(in.number(args[i]));
        table.lnf.push_back(in.number(args[i + 1]));
        if (table.x.size() > 1 && table.x.back() <= table.x[table.x.size() - 2]) in.fail("ring splits not ascending");
      }
      if (!rings.emplace(std::make_pair(r, static_cast<int>(ti)), table).second) in.fail("ring table given twice");
    } else {
      in.fail("unknown key '" + key + "'");
    }
  }

  // completeness
  in.line = 0;
  auto where = path + ": ";
  for (const char *key : {"corner", "process", "vdd", "vddl", "temp", "seed", "fref_hz", "temps", "pushing_ppm_mv",
                          "ptf", "dac_powerup", "pull_ppm", "thermal_k", "selfheat_k", "prescaler_delay_s"})
    if (!seen.count(key)) throw FitError(where + "'" + key + "' missing");
  if (fit.fref <= 0) throw FitError(where + "fref_hz must be positive");
  if (fit.ptf_phi.size() < 3) throw FitError(where + "the ptf needs three or more points");
  if (fit.powerup_time.size() < 2) throw FitError(where + "dac_powerup needs two or more points");
  int temps = static_cast<int>(fit.temps.size());
  for (int r = 0; r < 2; r++) {
    fit.xtable[r].resize(temps * BANDS);
    for (int ti = 0; ti < temps; ti++) {
      std::string name = std::string(r ? "r" : "m") + " " + std::to_string(ti);
      auto rows = xrows.find({r, ti});
      for (int b = 0; b < BANDS; b++) {
        if (rows == xrows.end() || rows->second[b].empty())
          throw FitError(where + "xtable " + name + " " + std::to_string(b) + " missing");
        fit.xtable[r][ti * BANDS + b] = std::move(rows->second[b]);
      }
      auto table = rings.find({r, ti});
      if (table == rings.end()) throw FitError(where + "ring table " + name + " missing");
      fit.ring[r].push_back(table->second);
    }
  }
  if (xrows.size() != static_cast<size_t>(2 * temps) || rings.size() != static_cast<size_t>(2 * temps))
    throw FitError(where + "a table's temperature index is beyond 'temps'");
  return fit;
}
