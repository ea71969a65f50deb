#pragma once

#include <algorithm>
#include <cmath>
#include <deque>

class Prescaler {
 public:
  explicit Prescaler(double delay) : delay_(delay) {}

  void set_dead(bool dead) { dead_ = dead; }
  bool on() const { return on_; }
  bool level() const { return level_; }

  void power(bool on, double t) {
    if (on == on_) return;
    on_ = on;
    count_ = 0;
    bool high = level_ != (pending_.size() % 2 == 1);
    if (!on && high) pending_.push_back(std::max(t, pending_.empty() ? t : pending_.back()));
    state_high_ = false;
  }

  // toggle every 16 input cycles
  void advance(double delta, double t0, double span) {
    if (!on_ || delta <= 0) return;
    double next = 16.0 * (std::floor(count_ / 16.0) + 1.0);
    while (count_ + delta >= next) {
      state_high_ = !state_high_;
      toggle(t0 + (next - count_) / delta * span + delay_);
      next += 16.0;
    }
    count_ = std::fmod(count_ + delta, 32.0);
  }

  // count patterns
  void extra(double t) { toggle(t); }
  void drop() { drop_++; }

  // pending toggles
  bool due(double t) const { return !pending_.empty() && pending_.front() < t; }
  void deliver() {
    pending_.pop_front();
    level_ = !level_;
  }
  bool idle() const { return pending_.empty(); }

 private:
  void toggle(double t) {
    if (dead_) return;
    if (drop_) {
      drop_--;
      return;
    }
    auto at = pending_.end();
    while (at != pending_.begin() && *(at - 1) > t) --at;
    pending_.insert(at, t);
  }

  double delay_;
  bool dead_ = false, on_ = false, state_high_ = false, level_ = false;
  double count_ = 0;
  int drop_ = 0;
  std::deque<double> pending_;
};
