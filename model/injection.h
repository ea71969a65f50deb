#pragma once

#include <algorithm>
#include <cmath>
#include <utility>
#include <vector>

#include "fit.h"

// phase in output periods, positive late; correction positive earlier
class Injection {
 public:
  Injection(std::vector<double> phi, std::vector<double> corr) : phi_(std::move(phi)), corr_(std::move(corr)) {
    // first segment of each bin
    size_t segment = 0;
    for (int bin = 0; bin < BINS; bin++) {
      double low = -0.5 + static_cast<double>(bin) / BINS;
      while (segment + 2 < phi_.size() && phi_[segment + 1] <= low) segment++;
      first_.push_back(segment);
    }
  }
  explicit Injection(const Fit &fit) : Injection(fit.ptf_phi, fit.ptf_corr) {}

  double correction(double phase) const {
    size_t n = phi_.size();
    if (phase < phi_[0] || phase >= phi_[n - 1]) {
      double left = phi_[n - 1] - 1.0, span = phi_[0] - left;
      if (span <= 0) return corr_[n - 1];
      double p = phase < phi_[0] ? phase : phase - 1.0;
      return corr_[n - 1] + (corr_[0] - corr_[n - 1]) * (p - left) / span;
    }
    int bin = std::min(BINS - 1, static_cast<int>((phase + 0.5) * BINS));
    size_t segment = first_[bin];
    while (phase >= phi_[segment + 1]) segment++;
    double t = (phase - phi_[segment]) / (phi_[segment + 1] - phi_[segment]);
    return corr_[segment] + t * (corr_[segment + 1] - corr_[segment]);
  }

  static double wrap(double phase) { return phase - std::floor(phase + 0.5); }

  // lock range as free-running offset
  std::pair<double, double> lock_range(int n) const {
    double low = corr_[0], high = corr_[0];
    for (double c : corr_) low = std::min(low, c), high = std::max(high, c);
    return {-high / n, -low / n};
  }

  // locked point on a rising part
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
  static constexpr int BINS = 1024;
  std::vector<double> phi_, corr_;
  std::vector<size_t> first_;
};
