#pragma once

#include <cstdint>
#include <string>

#include "dac.h"
#include "fit.h"
#include "injection.h"
#include "logic.h"
#include "prescaler.h"
#include "pull.h"
#include "ring.h"
#include "supply.h"
#include "thermal.h"
#include "worst.h"

struct Options {
  bool skip = true;
  bool dead_prescaler = false;
  double law_ppm = 0;
  std::string count_pattern;
  bool trace = false;
  bool phases = false;
};

// watched at every edge, skipped or not
struct Watch {
  bool locked_once = false;
  bool always = false;
  long first_lock = -1;
  Largest residual;
  Least headroom;
  int lock_losses = 0;
  int slips = 0;
  bool edge_phases = false;
  double phase_low = 1, phase_high = -1;
  uint64_t digest = 1469598103934665603ull;
};

class Chip {
 public:
  Chip(const Fit &fit, const Options &options);

  void power_on_reset();
  bool run(long cycles, bool stop_at_lock_or_fault = false);
  void write(uint8_t address, uint32_t data);
  uint32_t read(uint8_t address);

  void expect(int n) { n_ = n; }

  double main_offset();
  double gain_ppm_per_lsb(double temp);
  double counts_per_lsb_law();

  long cycle() const { return cycle_; }
  double time() const { return static_cast<double>(cycle_) * period_; }
  double period() const { return period_; }
  long skipped() const { return skipped_; }

  Logic logic;
  Thermal thermal;
  Supply supply;
  Watch watch;

 private:
  void sample();
  void edge(bool with_logic);
  void quiet_edges(long count);
  void deliver(double before);
  void observe();
  void window_patterns();
  void mix(uint64_t value);
  double share() const;
  long settled_cycle() const;

  // outputs as the blocks take them
  struct Controls {
    int band = 8, word_m = 2048, word_r = 2048;
    bool bias = false, main = false, replica = false, injection = false, replica_selected = false, prescaler = false;
  } controls_;

  const Fit &fit_;
  Options options_;
  TemperatureLaw law_;
  Dac dac_;
  Ring main_, replica_;
  Injection injection_;
  Prescaler prescaler_;
  Pull pull_;
  PowerUp powerup_;
  double period_, watched_ = 0, window_cycles_ = 0;
  long cycle_ = 0, skipped_ = 0, last_toggle_ = -100, last_bus_ = -100;
  int n_ = 0;
  bool bias_on_ = false, main_on_ = false, replica_on_ = false, locked_ = false, window_ = false;
  long bias_since_ = 0;
  bool done_ = false, fitted_ = false;
  int fit_band_ = 0, fit_word_ = 0;
  size_t window_index_ = 0;
  uint64_t last_state_ = 0;
};
