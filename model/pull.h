#pragma once

#include <algorithm>

class Pull {
 public:
  explicit Pull(double ppm) : limit_(ppm * 1e-6) {}

  double replica(double f_replica, double f_main) const {
    double most = limit_ * f_replica;
    return f_replica + std::clamp(f_main - f_replica, -most, most);
  }

 private:
  double limit_;
};
