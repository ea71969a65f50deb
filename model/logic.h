#pragma once

#include <cstdint>
#include <memory>

class VerilatedContext;
class Vchetrack_ctrl;

class Logic {
 public:
  Logic();
  ~Logic();

  void clock(bool level);
  void fall();
  void settle_fall();
  void div_clk(bool level);
  void reset(bool active);
  void bus(bool select, bool enable, bool write, uint8_t address, uint32_t data);
  uint32_t bus_read();

  // outputs
  int band() const;
  unsigned dac_m() const;
  unsigned dac_r() const;
  int fine_m() const;
  int fine_r() const;
  bool en_bias() const;
  bool en_main() const;
  bool en_rep() const;
  bool en_mux() const;
  bool sel() const;
  bool en_pre() const;
  bool inj_en() const;
  bool lock() const;
  bool fault() const;
  bool win() const;
  unsigned count() const;
  bool count_done() const;

  // quiet cycles and their skip
  long quiet_cycles() const;
  void skip(long cycles);

  // search fit, 2^12 / g with g in counts per LSB per 32 cycles
  bool fit_ok() const;
  uint32_t fit_inverse_gain() const;

  uint64_t evaluations() const { return evaluations_; }

 private:
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vchetrack_ctrl> top_;
  uint64_t evaluations_ = 0;
  bool falling_ = false;
};
