#pragma once

#include <cmath>

class Supply {
 public:
  explicit Supply(double nominal) : nominal_(nominal) {}

  void ripple(double amplitude, double frequency) {
    amplitude_ = amplitude;
    omega_ = 2 * M_PI * frequency;
  }

  bool rippled() const { return amplitude_ != 0; }
  double at(double t) const { return nominal_ + amplitude_ * std::sin(omega_ * t); }

  // integral above nominal (V s)
  double excess(double t0, double t1) const {
    if (amplitude_ == 0) return 0;
    return amplitude_ * (std::cos(omega_ * t0) - std::cos(omega_ * t1)) / omega_;
  }

 private:
  double nominal_, amplitude_ = 0, omega_ = 0;
};
