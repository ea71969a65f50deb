#pragma once

#include <cmath>
#include <cstdint>
#include <vector>

#include "dac.h"
#include "fit.h"
#include "thermal.h"

// monotone cubic, straight beyond the ends
class MonotoneCurve {
 public:
  MonotoneCurve(const std::vector<double> &x, const std::vector<double> &y) : x_(x), y_(y), slope_(x.size()) {
    size_t n = x.size();
    std::vector<double> secant(n - 1);
    for (size_t i = 0; i + 1 < n; i++) secant[i] = (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
    slope_[0] = secant[0];
    slope_[n - 1] = secant[n - 2];
    for (size_t i = 1; i + 1 < n; i++) {
      if (secant[i - 1] * secant[i] <= 0) {
        slope_[i] = 0;
        continue;
      }
      double h0 = x[i] - x[i - 1], h1 = x[i + 1] - x[i];
      double w0 = 2 * h1 + h0, w1 = h1 + 2 * h0;
      slope_[i] = (w0 + w1) / (w0 / secant[i - 1] + w1 / secant[i]);
    }
  }

  double operator()(double x) const {
    size_t n = x_.size();
    if (x <= x_[0]) return y_[0] + slope_[0] * (x - x_[0]);
    if (x >= x_[n - 1]) return y_[n - 1] + slope_[n - 1] * (x - x_[n - 1]);
    size_t i = 0;
    while (x > x_[i + 1]) i++;
    double h = x_[i + 1] - x_[i], t = (x - x_[i]) / h, t2 = t * t, t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y_[i] + (t3 - 2 * t2 + t) * h * slope_[i] + (-2 * t3 + 3 * t2) * y_[i + 1] +
           (t3 - t2) * h * slope_[i + 1];
  }

 private:
  std::vector<double> x_, y_, slope_;
};

class Ring {
 public:
  Ring(const Fit &fit, const Dac &dac, const TemperatureLaw &law, int index)
      : dac_(dac), law_(law), index_(index), pushing_(fit.pushing_ppm_mv * 1e-3), vnominal_(fit.vdd) {
    for (auto &table : fit.ring[index]) lnf_.emplace_back(table.x, table.lnf);
  }

  // f = exp(lnf(x, T)), kept until its inputs move; share is the DAC's fine part since its enable
  double frequency(int band, int word, double temp, double share = 1.0) {
    if (band == band_ && word == word_ && temp == temp_ && share == share_) return frequency_;
    return work_out(band, word, temp, share);
  }

  double work_out(int band, int word, double temp, double share = 1.0) {
    double weights[16];
    law_.weights(temp, weights);
    double x = dac_.split(index_, band, word, weights, share);
    double lnf = 0;
    for (size_t ti = 0; ti < lnf_.size(); ti++) lnf += weights[ti] * lnf_[ti](x);
    band_ = band;
    word_ = word;
    temp_ = temp;
    share_ = share;
    frequency_ = std::exp(lnf + shift_);
    return frequency_;
  }

  // pushing
  double cycles(double f, double span, double excess) const { return f * (span + pushing_ * excess); }
  double pushing_per_volt() const { return pushing_; }
  double nominal_vcc() const { return vnominal_; }

  // law moved for the logic bench
  void shift_law(double ppm) {
    shift_ = std::log1p(ppm * 1e-6);
    band_ = -1;
  }

  // phase accumulator
  void start() {
    whole_ = 0;
    fraction_ = 0;
  }
  void advance(double delta) {
    fraction_ += delta;
    int64_t step = static_cast<int64_t>(fraction_);
    if (fraction_ < static_cast<double>(step)) step--;
    whole_ += step;
    fraction_ -= static_cast<double>(step);
  }
  void jump(int64_t cycles) { whole_ += cycles; }
  double fraction() const { return fraction_; }
  int64_t whole() const { return whole_; }

  // edge phase, positive late
  double edge_phase() const { return fraction_ >= 0.5 ? 1.0 - fraction_ : -fraction_; }

 private:
  const Dac &dac_;
  const TemperatureLaw &law_;
  int index_;
  double pushing_, vnominal_, shift_ = 0;
  std::vector<MonotoneCurve> lnf_;
  int band_ = -1, word_ = -1;
  double temp_ = 0, share_ = 1.0, frequency_ = 0;
  int64_t whole_ = 0;
  double fraction_ = 0;
};
