#pragma once

#include <cmath>

#include "fit.h"
#include "thermal.h"

// a code step's split settling exponentially: the frequency still to go, as a share of the new one
class Settling {
 public:
  Settling(double tau, double period) : decay_(tau > 0 ? std::exp(-period / tau) : 0), tau_(tau) {}

  void step(double share) { left_ = tau_ > 0 ? share : 0; }

  // extra time at the new frequency that the next period holds
  double extra() {
    double time = left_ * tau_ * (1.0 - decay_);
    left_ *= decay_;
    return time;
  }

 private:
  double decay_, tau_, left_ = 0;
};

class Dac {
 public:
  explicit Dac(const Fit &fit) : fit_(fit) {}

  // nine binary lines, seven thermometer lines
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
