#pragma once

#include "chetrack_regs.h"
#include "chip.h"

struct Status {
  bool lock, fault, lol, busy;
  int phase;
  unsigned cause;
};

inline void start(Chip &chip, int n) {
  chip.write(CHETRACK_CTRL, (static_cast<uint32_t>(n) << CHETRACK_CTRL_N_SHIFT) | CHETRACK_CTRL_ENABLE);
}

// a disable keeps a legal N, since the register refuses any other value
inline void stop(Chip &chip, int n) { chip.write(CHETRACK_CTRL, static_cast<uint32_t>(n) << CHETRACK_CTRL_N_SHIFT); }

inline Status status(Chip &chip) {
  uint32_t word = chip.read(CHETRACK_STATUS);
  Status s;
  s.lock = word & CHETRACK_STATUS_LOCK;
  s.fault = word & CHETRACK_STATUS_FAULT;
  s.lol = word & CHETRACK_STATUS_LOL;
  s.busy = word & CHETRACK_STATUS_BUSY;
  s.phase = (word & CHETRACK_STATUS_PHASE_MASK) >> CHETRACK_STATUS_PHASE_SHIFT;
  s.cause = (word & CHETRACK_STATUS_CAUSE_MASK) >> CHETRACK_STATUS_CAUSE_SHIFT;
  return s;
}

// D in LSB: signed, four fraction bits
inline double stored_offset(Chip &chip) {
  uint32_t word = chip.read(CHETRACK_OFFSET);
  int32_t raw = static_cast<int32_t>((word & CHETRACK_OFFSET_D_MASK) >> CHETRACK_OFFSET_D_SHIFT);
  int bits = __builtin_popcount(CHETRACK_OFFSET_D_MASK);
  if (raw & (1 << (bits - 1))) raw -= 1 << bits;
  return raw / 16.0;
}

// preset codes and offset, then straight into tracking (the TEST word keeps its reset window and settle)
inline void preset(Chip &chip, int n, int band, int fine_m, int fine_r, double offset) {
  chip.write(CHETRACK_MANUAL, CHETRACK_MANUAL_OVERRIDE | (static_cast<uint32_t>(band) << CHETRACK_MANUAL_BAND_SHIFT) |
                                   (static_cast<uint32_t>(fine_m) << CHETRACK_MANUAL_FINE_M_SHIFT) |
                                   (static_cast<uint32_t>(fine_r) << CHETRACK_MANUAL_FINE_R_SHIFT));
  int bits = __builtin_popcount(CHETRACK_OFFSET_D_MASK);
  uint32_t d = static_cast<uint32_t>(static_cast<int32_t>(std::lround(offset * 16))) & ((1u << bits) - 1);
  chip.write(CHETRACK_OFFSET, d << CHETRACK_OFFSET_D_SHIFT);
  chip.write(CHETRACK_TEST, (1248u << CHETRACK_TEST_WIN8_SHIFT) | (200u << CHETRACK_TEST_SETTLE_SHIFT) |
                                CHETRACK_TEST_TRACK_ENTRY);
  start(chip, n);
}
