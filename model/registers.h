#pragma once

#include <cmath>

#include "chetrack_regs.h"
#include "chip.h"

struct Status {
  bool lock, fault, lol, busy;
  int phase;
  unsigned cause;
};

inline void start(Chip &chip, int n) {
  chip.write(CHETRACK_CTRL, (static_cast<uint32_t>(n) << CHETRACK_CTRL_N_SHIFT) | CHETRACK_CTRL_ENABLE_MASK);
}

// a disable keeps a legal N, since the register refuses any other value
inline void stop(Chip &chip, int n) { chip.write(CHETRACK_CTRL, static_cast<uint32_t>(n) << CHETRACK_CTRL_N_SHIFT); }

// write one to clear the sticky bits
inline void clear(Chip &chip) { chip.write(CHETRACK_STATUS, CHETRACK_STATUS_FAULT_MASK | CHETRACK_STATUS_LOL_MASK); }

inline Status status(Chip &chip) {
  constexpr uint32_t causes = CHETRACK_STATUS_RANGE_MASK | CHETRACK_STATUS_TARGET_MASK | CHETRACK_STATUS_ZERO_MASK |
                              CHETRACK_STATUS_FULL_MASK | CHETRACK_STATUS_END_MASK;
  uint32_t word = chip.read(CHETRACK_STATUS);
  Status s;
  s.lock = word & CHETRACK_STATUS_LOCK_MASK;
  s.fault = word & CHETRACK_STATUS_FAULT_MASK;
  s.lol = word & CHETRACK_STATUS_LOL_MASK;
  s.busy = word & CHETRACK_STATUS_BUSY_MASK;
  s.phase = static_cast<int>((word & CHETRACK_STATUS_PHASE_MASK) >> CHETRACK_STATUS_PHASE_SHIFT);
  s.cause = (word & causes) >> CHETRACK_STATUS_RANGE_SHIFT;
  return s;
}

// D in LSB
inline double stored_offset(Chip &chip) {
  uint32_t word = chip.read(CHETRACK_OFFSET);
  int bits = __builtin_popcount(CHETRACK_OFFSET_OFFSET_MASK);
  int32_t raw = static_cast<int32_t>((word & CHETRACK_OFFSET_OFFSET_MASK) >> CHETRACK_OFFSET_OFFSET_SHIFT);
  if (raw & (1 << (bits - 1))) raw -= 1 << bits;
  return raw / 16.0;
}

// preset codes straight into tracking
inline void preset(Chip &chip, int n, int band, int fine_m, int fine_r, double offset) {
  chip.write(CHETRACK_MANUAL, CHETRACK_MANUAL_OVERRIDE_MASK | (static_cast<uint32_t>(band) << CHETRACK_MANUAL_BAND_SHIFT) |
                                   (static_cast<uint32_t>(fine_m) << CHETRACK_MANUAL_FINE_M_SHIFT) |
                                   (static_cast<uint32_t>(fine_r) << CHETRACK_MANUAL_FINE_R_SHIFT));
  uint32_t d = static_cast<uint32_t>(static_cast<int32_t>(std::lround(offset * 16)));
  chip.write(CHETRACK_OFFSET, (d << CHETRACK_OFFSET_OFFSET_SHIFT) & CHETRACK_OFFSET_OFFSET_MASK);
  chip.write(CHETRACK_TEST, CHETRACK_TEST_RESET | CHETRACK_TEST_ENTRY_MASK);
  start(chip, n);
}
