#pragma once

#include "fit.h"
#include "thermal.h"

class Dac {
 public:
  explicit Dac(const Fit &fit) : fit_(fit) {}

  // nine binary lines, then seven thermometer lines of 512 each
  static int word(unsigned lines) { return static_cast<int>((lines & 0x1ffu) + 512u * ones((lines >> 9) & 0x7fu)); }

  double split(int ring, int band, int word, const double *weights) const {
    double x = 0;
    for (size_t ti = 0; ti < fit_.temps.size(); ti++) x += weights[ti] * fit_.split(ring, static_cast<int>(ti), band, word);
    return x;
  }

 private:
  static unsigned ones(unsigned bits) {
    unsigned count = 0;
    for (; bits; bits &= bits - 1) count++;
    return count;
  }

  const Fit &fit_;
};
