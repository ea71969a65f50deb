#pragma once

#include <algorithm>
#include <cmath>
#include <vector>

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

// the fine sinks' current since the bias enable, as a share of its final value: the fit's table
// read linearly, its first share before it and its last after it
class PowerUp {
 public:
  explicit PowerUp(const Fit &fit) : time_(fit.powerup_time), share_(fit.powerup_share) {}

  double share(double since) const {
    if (since <= time_.front()) return share_.front();
    if (since >= time_.back()) return share_.back();
    size_t i = static_cast<size_t>(std::upper_bound(time_.begin(), time_.end(), since) - time_.begin());
    double t = (since - time_[i - 1]) / (time_[i] - time_[i - 1]);
    return share_[i - 1] + t * (share_[i] - share_[i - 1]);
  }

  double span() const { return time_.back(); }

 private:
  std::vector<double> time_, share_;
};

class Dac {
 public:
  explicit Dac(const Fit &fit) : fit_(fit) {}

  // nine binary lines, seven thermometer lines
  static int word(unsigned lines) { return static_cast<int>((lines & 0x1ffu) + 512u * ones((lines >> 9) & 0x7fu)); }

  // x = ilat / (isig + ilat). The fine sinks carry share s of their current, word w of them into isig
  // and the rest into ilat, so with x(w) the settled split:
  // x = (x(4095) + s (x(w) - x(4095))) / (1 - (1 - s) (x(0) - x(4095)))
  double split(int ring, int band, int word, const double *weights, double share = 1.0) const {
    double x = 0, top = 0, bottom = 0;
    for (size_t ti = 0; ti < fit_.temps.size(); ti++) {
      int t = static_cast<int>(ti);
      x += weights[ti] * fit_.split(ring, t, band, word);
      if (share != 1.0) {
        top += weights[ti] * fit_.split(ring, t, band, WORDS - 1);
        bottom += weights[ti] * fit_.split(ring, t, band, 0);
      }
    }
    if (share == 1.0) return x;
    return (top + share * (x - top)) / (1.0 - (1.0 - share) * (bottom - top));
  }

 private:
  static unsigned ones(unsigned bits) {
    unsigned count = 0;
    for (; bits; bits &= bits - 1) count++;
    return count;
  }

  const Fit &fit_;
};
