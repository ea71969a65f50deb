#pragma once

#include <cmath>
#include <utility>
#include <vector>

#include "fit.h"

// phase transfer function: the main's edge phase before a pulse (output periods, positive = late)
// against the phase the pulse gives back (positive = earlier), periodic over one output period
class Injection {
 public:
  Injection(std::vector<double> phi, std::vector<double> corr) : phi_(std::move(phi)), corr_(std::move(corr)) {}
  explicit Injection(const Fit &fit) : Injection(fit.ptf_phi, fit.ptf_corr) {}

  double correction(double phase) const {
    size_t n = phi_.size();
    if (phase < phi_[0] || phase >= phi_[n - 1]) {
      double left = phi_[n - 1] - 1.0, span = phi_[0] - left;
      if (span <= 0) return corr_[n - 1];
      double p = phase < phi_[0] ? phase : phase - 1.0;
      return corr_[n - 1] + (corr_[0] - corr_[n - 1]) * (p - left) / span;
    }
    if (phase < phi_[cursor_] || phase >= phi_[cursor_ + 1]) {
      size_t low = 0, high = n - 1;
      while (high - low > 1) {
        size_t mid = (low + high) / 2;
        (phase < phi_[mid] ? high : low) = mid;
      }
      cursor_ = low;
    }
    double t = (phase - phi_[cursor_]) / (phi_[cursor_ + 1] - phi_[cursor_]);
    return corr_[cursor_] + t * (corr_[cursor_ + 1] - corr_[cursor_]);
  }

  // the main's phase after a pulse: at or beyond half a period the edge is the neighbour's
  static double wrap(double phase) { return phase - std::floor(phase + 0.5); }

  // lock range in free-running offset (fraction of N fref): corr = -N alpha must be reachable
  std::pair<double, double> lock_range(int n) const {
    double low = corr_[0], high = corr_[0];
    for (double c : corr_) low = std::min(low, c), high = std::max(high, c);
    return {-high / n, -low / n};
  }

  // the locked point: where the correction meets -N alpha on a rising part of the curve
  bool locked_point(double alpha, int n, double &phase) const {
    double want = -n * alpha;
    size_t count = phi_.size();
    for (size_t i = 0; i + 1 < count; i++) {
      double c0 = corr_[i], c1 = corr_[i + 1];
      if (c1 > c0 && want >= c0 && want <= c1) {
        phase = phi_[i] + (want - c0) / (c1 - c0) * (phi_[i + 1] - phi_[i]);
        return true;
      }
    }
    return false;
  }

 private:
  std::vector<double> phi_, corr_;
  mutable size_t cursor_ = 0;
};
