#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

struct FitError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

constexpr int BANDS = 16;
constexpr int WORDS = 4096;
constexpr int MAIN = 0;
constexpr int REPLICA = 1;

struct RingTable {
  std::vector<double> x, lnf;
};

struct Fit {
  std::string corner, process;
  double vdd = 0, vddl = 0, temp = 0, fref = 0;
  long seed = 0;
  std::vector<double> temps;

  std::array<std::vector<std::vector<float>>, 2> xtable;
  std::array<std::vector<RingTable>, 2> ring;

  double pushing_ppm_mv = 0;
  std::vector<double> ptf_phi, ptf_corr;
  std::vector<double> powerup_time, powerup_share;
  double pull_ppm = 0, thermal_k = 0, selfheat_k = 0, prescaler_delay = 0;

  double split(int r, int ti, int band, int word) const {
    return xtable[r][ti * BANDS + band][word];
  }
};

Fit read_fit(const std::string &path);
