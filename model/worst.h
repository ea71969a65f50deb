#pragma once

#include <cmath>

// largest magnitude of the values taken, with the tag it came with
class Largest {
 public:
  void take(double value, int tag = 0) {
    if (!seen_ || std::fabs(value) > std::fabs(value_)) value_ = value, tag_ = tag, seen_ = true;
  }
  bool seen() const { return seen_; }
  double magnitude() const { return std::fabs(value_); }
  double value() const { return value_; }
  int tag() const { return tag_; }

 private:
  double value_ = 0;
  int tag_ = 0;
  bool seen_ = false;
};

// least of the values taken, with the tag it came with
class Least {
 public:
  void take(double value, int tag = 0) {
    if (!seen_ || value < value_) value_ = value, tag_ = tag, seen_ = true;
  }
  bool seen() const { return seen_; }
  double value() const { return value_; }
  int tag() const { return tag_; }

 private:
  double value_ = 0;
  int tag_ = 0;
  bool seen_ = false;
};
