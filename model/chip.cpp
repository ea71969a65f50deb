#include "chip.h"

#include <cmath>
#include <cstdio>
#include <stdexcept>

Chip::Chip(const Fit &fit, const Options &options)
    : thermal(fit), supply(fit.vdd), fit_(fit), options_(options), law_(fit.temps), dac_(fit),
      main_(fit, dac_, law_, MAIN), replica_(fit, dac_, law_, REPLICA), injection_(fit), prescaler_(fit.prescaler_delay),
      pull_(fit.pull_ppm), powerup_(fit), period_(1.0 / fit.fref) {
  prescaler_.set_dead(options.dead_prescaler);
  main_.shift_law(options.law_ppm);
  replica_.shift_law(options.law_ppm);
}

// async reset acts in Verilator only on a clock edge, so the clock runs while rst_n is low
void Chip::power_on_reset() {
  logic.reset(true);
  for (int i = 0; i < 4; i++) edge(true);
  logic.reset(false);
  edge(true);
}

bool Chip::run(long cycles, bool stop_at_lock_or_fault) {
  long end = cycle_ + cycles;
  while (cycle_ < end) {
    if (stop_at_lock_or_fault && (logic.lock() || logic.fault())) return true;
    if (options_.skip && !prescaler_.on() && prescaler_.idle() && cycle_ - last_toggle_ > 8 && cycle_ - last_bus_ > 8) {
      long quiet = std::min(logic.quiet_cycles(), end - cycle_);
      if (quiet > 0) {
        quiet_edges(quiet);
        logic.skip(quiet);
        skipped_ += quiet;
        continue;
      }
    }
    edge(true);
  }
  return false;
}

// a write takes effect over the next edges, so none of them is skipped
void Chip::write(uint8_t address, uint32_t data) {
  last_bus_ = cycle_ + 2;
  logic.bus(true, false, true, address, data);
  edge(true);
  logic.bus(true, true, true, address, data);
  edge(true);
  logic.bus(false, false, false, 0, 0);
}

uint32_t Chip::read(uint8_t address) {
  logic.bus(true, false, false, address, 0);
  edge(true);
  logic.bus(true, true, false, address, 0);
  uint32_t data = logic.bus_read();
  edge(true);
  logic.bus(false, false, false, 0, 0);
  return data;
}

double Chip::main_offset() {
  double f = main_.frequency(logic.band(), Dac::word(logic.dac_m()), thermal.main());
  return f / (n_ * fit_.fref) - 1.0;
}

double Chip::gain_ppm_per_lsb(double temp) {
  int band = logic.band(), word = Dac::word(logic.dac_m());
  int low = std::max(0, word - 8), high = std::min(WORDS - 1, word + 8);
  Ring probe(fit_, dac_, law_, MAIN);
  double f_low = probe.frequency(band, low, temp), f_high = probe.frequency(band, high, temp);
  return std::log(f_high / f_low) / (high - low) * 1e6;
}

// the DAC's fine part since the bias enable, and the first cycle from which it holds still
double Chip::share() const { return bias_on_ ? powerup_.share(static_cast<double>(cycle_ - bias_since_) * period_) : 0.0; }

long Chip::settled_cycle() const {
  return bias_on_ ? bias_since_ + static_cast<long>(std::ceil(powerup_.span() / period_)) + 1 : 0;
}

void Chip::mix(uint64_t value) {
  watch.digest ^= value;
  watch.digest *= 1099511628211ull;
}

void Chip::sample() {
  controls_.bias = logic.en_bias();
  controls_.band = logic.band();
  controls_.word_m = Dac::word(logic.dac_m());
  controls_.word_r = Dac::word(logic.dac_r());
  controls_.main = logic.en_main();
  controls_.replica = logic.en_rep();
  controls_.injection = logic.inj_en();
  controls_.replica_selected = logic.sel();
  controls_.prescaler = logic.en_pre() && logic.en_mux();
}

void Chip::edge(bool with_logic) {
  double t = time();
  thermal.at(cycle_);

  // injection
  if (main_on_ && controls_.injection) {
    double phase = main_.edge_phase();
    main_.advance(injection_.correction(phase));
    if (watch.edge_phases) {
      watch.phase_low = std::min(watch.phase_low, phase);
      watch.phase_high = std::max(watch.phase_high, phase);
    }
  }

  if (with_logic) {
    logic.clock(true);
    sample();
    observe();
  }

  // power
  if (controls_.bias != bias_on_) {
    bias_on_ = controls_.bias;
    bias_since_ = cycle_;
  }
  if (controls_.main != main_on_) {
    main_on_ = controls_.main;
    main_.start();
  }
  if (controls_.replica != replica_on_) {
    replica_on_ = controls_.replica;
    replica_.start();
  }

  // rings
  double excess = supply.excess(t, t + period_);
  double main_cycles = 0, replica_cycles = 0, f_main = 0, fine = share();
  if (main_on_) {
    f_main = main_.frequency(controls_.band, controls_.word_m, thermal.main(), fine);
    main_cycles = main_.cycles(f_main, period_, excess);
    if (f_main != watched_ && n_ && (watch.locked_once || watch.always)) {
      watched_ = f_main;
      watch.residual.take(f_main / (n_ * fit_.fref) - 1.0);
    }
  }
  if (replica_on_) {
    double f = replica_.frequency(controls_.band, controls_.word_r, thermal.replica(), fine);
    if (main_on_) f = pull_.replica(f, controls_.injection ? n_ * fit_.fref : f_main);
    replica_cycles = replica_.cycles(f, period_, excess);
  }

  // prescaler behind the mux
  bool selected_on = controls_.replica_selected ? replica_on_ : main_on_;
  prescaler_.power(controls_.prescaler && selected_on, t);
  prescaler_.advance(controls_.replica_selected ? replica_cycles : main_cycles, t, period_);
  if (with_logic) window_patterns();
  if (window_) window_cycles_ += controls_.replica_selected ? replica_cycles : main_cycles;
  main_.advance(main_cycles);
  replica_.advance(replica_cycles);

  // div_clk edges in time order
  if (with_logic) {
    deliver(t + 0.5 * period_);
    logic.fall();
    deliver(t + period_);
    logic.settle_fall();
  } else if (prescaler_.due(t + period_)) {
    throw std::logic_error("div_clk moved in a skipped cycle");
  }

  if (main_on_ && controls_.injection && locked_ && std::fabs(main_.edge_phase()) > 0.45) watch.slips++;
  cycle_++;
}

// where the main's phase repeats bit for bit after one or two edges with every input unchanged, the
// edges up to the die's next step repeat it exactly, so they are counted rather than worked out
void Chip::quiet_edges(long count) {
  long end = cycle_ + count;
  bool steady = !replica_on_ && !prescaler_.on() && !supply.rippled();
  double history[3] = {-1, -1, -1};
  int64_t wholes[3] = {0, 0, 0};
  int slips[3] = {0, 0, 0};
  int seen = 0;
  long block_end = -1;
  while (cycle_ < end) {
    if (cycle_ >= block_end) {
      thermal.at(cycle_);
      block_end = std::min(end, thermal.steady_until());
      if (cycle_ < settled_cycle()) block_end = std::min(block_end, settled_cycle());
      seen = 0;
    }
    edge(false);
    if (!steady || cycle_ <= settled_cycle()) continue;

    history[2] = history[1], history[1] = history[0], history[0] = main_.fraction();
    wholes[2] = wholes[1], wholes[1] = wholes[0], wholes[0] = main_.whole();
    slips[2] = slips[1], slips[1] = slips[0], slips[0] = watch.slips;
    if (++seen < 3) continue;
    int period = history[0] == history[1] ? 1 : history[0] == history[2] ? 2 : 0;
    if (!period) continue;
    long repeats = (block_end - cycle_) / period;
    if (repeats <= 0) continue;
    main_.jump((wholes[0] - wholes[period]) * repeats);
    watch.slips += (slips[0] - slips[period]) * static_cast<int>(repeats);
    cycle_ += repeats * period;
    seen = 0;
  }
}

void Chip::deliver(double before) {
  while (prescaler_.due(before)) {
    prescaler_.deliver();
    last_toggle_ = cycle_;
    logic.div_clk(prescaler_.level());
  }
}

void Chip::window_patterns() {
  bool open = logic.win();
  if (open && !window_) {
    window_cycles_ = 0;
    if (window_index_ < options_.count_pattern.size()) {
      char step = options_.count_pattern[window_index_];
      if (step == '+') prescaler_.extra(time() + 0.25 * period_);
      if (step == '-') prescaler_.drop();
    }
    window_index_++;
  }
  window_ = open;
}

void Chip::observe() {
  bool lock = logic.lock();
  if (lock && !watch.locked_once) {
    watch.locked_once = true;
    watch.first_lock = cycle_;
  }
  if (locked_ && !lock) watch.lock_losses++;
  if (logic.fit_ok() && !fitted_) {
    fit_band_ = logic.band();
    fit_word_ = logic.fine_m();
  }
  fitted_ = logic.fit_ok();
  locked_ = lock;
  if (watch.locked_once || watch.always) {
    for (int word : {logic.fine_m(), logic.fine_r()}) watch.headroom.take(std::min(word, WORDS - 1 - word));
  }
  uint64_t state = (static_cast<uint64_t>(logic.band()) << 56) | (static_cast<uint64_t>(logic.dac_m()) << 40) |
                   (static_cast<uint64_t>(logic.dac_r()) << 24) | (static_cast<uint64_t>(logic.count()) << 8) |
                   (logic.en_main() << 0) | (logic.en_rep() << 1) | (logic.en_mux() << 2) | (logic.sel() << 3) |
                   (logic.en_pre() << 4) | (logic.inj_en() << 5) | (lock << 6) | (logic.fault() << 7);
  state ^= static_cast<uint64_t>(logic.win()) << 23 ^ static_cast<uint64_t>(logic.count_done()) << 22;
  if (state != last_state_) {
    mix(static_cast<uint64_t>(cycle_));
    mix(state);
    last_state_ = state;
  }
  bool done = logic.count_done();
  if (options_.trace && done && !done_)
    std::printf("# window cycle %ld ring %s count %u band %d fine_m %d fine_r %d true %.4f\n", cycle_,
                logic.sel() ? "r" : "m", logic.count(), logic.band(), logic.fine_m(), logic.fine_r(), window_cycles_ / 16.0);
  done_ = done;
}

// counts per LSB over 16,384 cycles between the final count's two words, 256 LSB apart; the
// fit is ready while the main's word is still the upper one
double Chip::counts_per_lsb_law() {
  Ring probe(fit_, dac_, law_, MAIN);
  probe.shift_law(options_.law_ppm);
  int low = std::max(0, fit_word_ - 256), high = fit_word_;
  double slope = (probe.frequency(fit_band_, high, thermal.main()) - probe.frequency(fit_band_, low, thermal.main())) / (high - low);
  return slope * 16384.0 / (16.0 * fit_.fref);
}
