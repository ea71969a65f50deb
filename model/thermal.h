#pragma once

#include <algorithm>
#include <cmath>
#include <limits>
#include <vector>

#include "fit.h"

// least-squares quadratic in temperature
class TemperatureLaw {
 public:
  explicit TemperatureLaw(const std::vector<double> &temps) : count_(temps.size()) {
    centre_ = 0.5 * (temps.front() + temps.back());
    scale_ = std::max(1.0, 0.5 * (temps.back() - temps.front()));
    double normal[3][3] = {}, basis[3];
    for (double t : temps) {
      powers((t - centre_) / scale_, basis);
      for (int i = 0; i < 3; i++)
        for (int j = 0; j < 3; j++) normal[i][j] += basis[i] * basis[j];
    }
    double inverse[3][3];
    invert(normal, inverse);
    projection_.assign(3 * count_, 0.0);
    for (size_t k = 0; k < count_; k++) {
      powers((temps[k] - centre_) / scale_, basis);
      for (int i = 0; i < 3; i++)
        for (int j = 0; j < 3; j++) projection_[i * count_ + k] += inverse[i][j] * basis[j];
    }
  }

  size_t size() const { return count_; }

  void weights(double temp, double *out) const {
    double basis[3];
    powers((temp - centre_) / scale_, basis);
    for (size_t k = 0; k < count_; k++)
      out[k] = basis[0] * projection_[k] + basis[1] * projection_[count_ + k] + basis[2] * projection_[2 * count_ + k];
  }

 private:
  static void powers(double t, double *basis) {
    basis[0] = 1.0;
    basis[1] = t;
    basis[2] = t * t;
  }

  static void invert(const double a[3][3], double out[3][3]) {
    double det = a[0][0] * (a[1][1] * a[2][2] - a[1][2] * a[2][1]) - a[0][1] * (a[1][0] * a[2][2] - a[1][2] * a[2][0]) +
                 a[0][2] * (a[1][0] * a[2][1] - a[1][1] * a[2][0]);
    if (std::fabs(det) < 1e-12) throw FitError("the fit's temperatures do not fix a quadratic");
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) {
        int r0 = (j + 1) % 3, r1 = (j + 2) % 3, c0 = (i + 1) % 3, c1 = (i + 2) % 3;
        out[i][j] = (a[r0][c0] * a[r1][c1] - a[r0][c1] * a[r1][c0]) / det;
      }
  }

  size_t count_;
  double centre_, scale_;
  std::vector<double> projection_;
};

// the die moves in steps of 1,000 cycles, so that a ring's frequency is worked out once a step; at
// 0.1 C/ms a step is 1e-3 K, under 0.2 ppm
class Thermal {
 public:
  static constexpr long STEP_CYCLES = 1000;

  Thermal(const Fit &fit) : selfheat_(fit.selfheat_k), difference_(fit.thermal_k), die_(fit.temp), start_(fit.temp) {}

  void hold(double temp) {
    start_ = die_ = temp;
    rate_ = 0;
  }

  void ramp(double from, double to, double kelvin_per_cycle, long cycle) {
    start_ = die_ = from;
    end_ = to;
    rate_ = kelvin_per_cycle;
    origin_ = next_ = cycle;
  }

  void at(long cycle) {
    if (rate_ == 0 || cycle < next_) return;
    long steps = (cycle - origin_) / STEP_CYCLES;
    next_ = origin_ + (steps + 1) * STEP_CYCLES;
    double temp = start_ + rate_ * static_cast<double>(steps * STEP_CYCLES);
    die_ = rate_ > 0 ? std::min(temp, end_) : std::max(temp, end_);
  }

  long steady_until() const { return rate_ == 0 ? std::numeric_limits<long>::max() : next_; }

  bool ramp_done() const { return rate_ == 0 || die_ == end_; }
  double die() const { return die_; }

  // junctions
  double main() const { return die_ + selfheat_; }
  double replica() const { return die_ + selfheat_ - difference_; }

 private:
  double selfheat_, difference_;
  double die_, start_, end_ = 0, rate_ = 0;
  long origin_ = 0, next_ = 0;
};
