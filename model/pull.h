#pragma once

#include <algorithm>

// the replica drawn toward the main's frequency while both run, by at most the stated pull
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
