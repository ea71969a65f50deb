#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <map>
#include <string>
#include <vector>

#include "chip.h"
#include "registers.h"

namespace {

const char *USAGE = R"(usage: chetrack_model --fit FILE [options] RUN

runs
  calall                 cold start and calibration for every N from 20 to 32 at the fit's temperature,
                         the DAC coming up from the bias enable as the fit's dac_powerup gives
  ramp N up|down         calibrated at -40 C then ramped to 125 C at 0.1 C/ms, or from 125 C down
  ripple N               calibrated with 20 mV of 1 MHz ripple on vcc; edge phase over 20 ripple periods
  cal N                  one cold start and calibration (the logic bench's cases)
  step N                 the main alone from a free-running offset and an edge phase: injections, then
                         a fine-code step and more injections (the loop bench's comparison)

options of every run
  --noskip               evaluate the logic at every reference edge (the skip's exactness check)
  --dead-prescaler       div_clk never moves
  --law-ppm S            both rings' law moved by S ppm
  --count-pattern P      one count added (+), taken away (-) or left (0) in each window in turn
  --trace                a comment line for every window the logic closes

options of ramp
  --ramp-ms T            stop the ramp after T ms (default 1650, the whole range)

options of cal
  --track-ms T           run T ms more after lock (tracking)
  --at-phase P --then new:M|clear-new:M|disable|reenable
                         when STATUS first shows sequencer phase P: write N = M (after clearing
                         STATUS's sticky bits with clear-new), disable, or disable and enable again;
                         the run then goes on to lock
  --n-write K            write N = K first (a value outside 20..32 is refused) and run 100 us
  --manual B,FM,FR,D     preset band, both fine words and the offset D (LSB), straight into tracking
  --phases               print the sequencer's phases in the order STATUS shows them (phases_seen)

options of step (phases in output periods, positive = late)
  --phase P              the main's edge phase at the first reference edge (default -0.25)
  --offset-pct A         the main's free-running offset from N fref (default 0.15)
  --band B --word W      the code whose fit law gives the code step (default: the code nearest N fref)
  --before K             injections before the code step (default 15)
  --code-step L          fine-code step in LSB (default -32)
  --after M              injections after it (default 10)
  --dac-tau-s T          the split settles to the stepped code with time constant T from the
                         reference edge of the step (default 0, at once)
  step prints edge_phase_K (K = 0 the first edge; K = k after k injections), the main's edge phase at
  each reference edge before its pulse, and period_ps.

every run prints name = value lines and cycles_per_cpu_s; any error exits non-zero)";

struct Arguments {
  std::string fit, run;
  std::vector<std::string> positional;
  std::map<std::string, std::string> values;
  Options options;
};

[[noreturn]] void fail(const std::string &what) {
  std::fprintf(stderr, "chetrack_model: %s\n", what.c_str());
  std::exit(2);
}

double number(const Arguments &a, const std::string &key, double otherwise) {
  auto it = a.values.find(key);
  if (it == a.values.end()) return otherwise;
  char *end = nullptr;
  double value = std::strtod(it->second.c_str(), &end);
  if (end == it->second.c_str() || *end) fail("--" + key + " '" + it->second + "' is not a number");
  return value;
}

int multiple(const Arguments &a, size_t index) {
  if (a.positional.size() <= index) fail(a.run + " needs N");
  char *end = nullptr;
  long n = std::strtol(a.positional[index].c_str(), &end, 10);
  if (*end || n < 1 || n > 63) fail("N '" + a.positional[index] + "' is not a multiple from 1 to 63");
  return static_cast<int>(n);
}

Arguments parse(int argc, char **argv) {
  Arguments a;
  const std::vector<std::string> with_value = {"fit", "law-ppm", "count-pattern", "track-ms", "at-phase", "then",
                                               "n-write", "manual", "phase", "offset-pct", "band", "word",
                                               "before", "code-step", "after", "ramp-ms", "dac-tau-s"};
  for (int i = 1; i < argc; i++) {
    std::string word = argv[i];
    if (word == "--help" || word == "-h") {
      std::puts(USAGE);
      std::exit(0);
    }
    if (word.rfind("--", 0) == 0) {
      std::string key = word.substr(2);
      if (key == "noskip") a.options.skip = false;
      else if (key == "dead-prescaler") a.options.dead_prescaler = true;
      else if (key == "trace") a.options.trace = true;
      else if (key == "phases") a.options.phases = true;
      else if (std::find(with_value.begin(), with_value.end(), key) != with_value.end()) {
        if (i + 1 >= argc) fail(word + " needs a value");
        a.values[key] = argv[++i];
      } else fail("unknown option " + word + " (--help lists them)");
    } else if (a.run.empty()) a.run = word;
    else a.positional.push_back(word);
  }
  if (!a.values.count("fit")) fail("--fit FILE is needed (--help lists the runs)");
  if (a.run.empty()) fail("no run given (--help lists them)");
  a.fit = a.values["fit"];
  a.options.law_ppm = number(a, "law-ppm", 0);
  a.options.count_pattern = a.values.count("count-pattern") ? a.values["count-pattern"] : "";
  for (char c : a.options.count_pattern)
    if (c != '+' && c != '-' && c != '0') fail("--count-pattern takes +, - and 0 only");
  return a;
}

void figure(const char *name, double value) { std::printf("%s = %.6g\n", name, value); }

// from the first edge of reset to lock, -1 if none
double calibrate(Chip &chip, int n, double limit_us) {
  chip.expect(n);
  chip.power_on_reset();
  start(chip, n);
  chip.run(static_cast<long>(limit_us * 1e-6 / chip.period()), true);
  if (!chip.logic.lock() || chip.logic.fault()) return -1;
  return chip.time() * 1e6;
}

struct Clock {
  std::clock_t begin = std::clock();
  double seconds() const { return static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC; }
};

void speed(const Chip &chip, const Clock &clock, long cycles) {
  double cpu = std::max(clock.seconds(), 1e-6);
  figure("cycles", static_cast<double>(cycles));
  figure("skipped_pct", 100.0 * chip.skipped() / std::max(1L, cycles));
  figure("cpu_s", cpu);
  figure("cycles_per_cpu_s", cycles / cpu);
}

void digest(const Chip &chip) { std::printf("trace_digest = %016llx\n", static_cast<unsigned long long>(chip.watch.digest)); }

int run_calall(const Fit &fit, const Arguments &a) {
  Clock clock;
  long cycles = 0;
  Largest worst_time, worst_residual;
  Least edge;
  int failures = 0, halts = 0;
  for (int n = 20; n <= 32; n++) {
    Chip chip(fit, a.options);
    double time = calibrate(chip, n, 1000);
    cycles += chip.cycle();
    double residual = chip.main_offset();
    int word = chip.logic.fine_m();
    // a multiple that does not lock reads the run's own length
    if (time < 0) {
      std::printf("# N = %d: no lock within 1000 us (fault %d), residual %.5f %%, band %d, fine_m %d\n", n,
                  chip.logic.fault(), residual * 100, chip.logic.band(), word);
      failures++;
      halts += chip.logic.fault();
      time = 1000;
    } else {
      std::printf("# N = %d: lock at %.2f us, residual %.5f %%, band %d, fine_m %d, fine_r %d\n", n, time,
                  residual * 100, chip.logic.band(), word, chip.logic.fine_r());
    }
    worst_time.take(time, n);
    worst_residual.take(residual, n);
    edge.take(std::min(word, WORDS - 1 - word), n);
  }
  figure("cal_failures", failures);
  figure("cal_halts", halts);
  figure("cal_time_us", worst_time.value());
  figure("cal_time_n", worst_time.tag());
  figure("residual_trim_pct", worst_residual.magnitude() * 100);
  figure("residual_trim_n", worst_residual.tag());
  figure("band_edge_n", edge.tag());
  figure("band_edge_lsb", edge.value());
  std::printf("cycles_total = %ld\n", cycles);
  double cpu = std::max(clock.seconds(), 1e-6);
  figure("cpu_s", cpu);
  figure("cycles_per_cpu_s", cycles / cpu);
  return 0;
}

int run_ramp(const Fit &fit, const Arguments &a) {
  int n = multiple(a, 0);
  if (a.positional.size() < 2 || (a.positional[1] != "up" && a.positional[1] != "down")) fail("ramp N up|down");
  bool up = a.positional[1] == "up";
  double from = up ? -40.0 : 125.0, to = up ? 125.0 : -40.0;
  double span_ms = number(a, "ramp-ms", 1650);
  to = from + (up ? 1 : -1) * std::min(165.0, 0.1 * span_ms);

  Clock clock;
  Chip chip(fit, a.options);
  chip.thermal.hold(from);
  // a calibration that does not lock counts as a loss, and the main's offset is watched from its end
  bool locked = calibrate(chip, n, 1000) >= 0;
  if (!locked) {
    std::printf("# no lock at %g C before the ramp\n", from);
    chip.watch.always = true;
    chip.watch.lock_losses++;
  }
  double stored = stored_offset(chip);
  double case1 = std::fabs(stored) *
                 std::fabs(chip.gain_ppm_per_lsb(125 + fit.selfheat_k) - chip.gain_ppm_per_lsb(-40 + fit.selfheat_k));

  // 0.1 C/ms
  double rate = (up ? 1.0 : -1.0) * 0.1e3 / fit.fref;
  chip.thermal.ramp(from, to, rate, chip.cycle());
  while (!chip.thermal.ramp_done()) chip.run(1000000);
  chip.run(static_cast<long>(2e-3 * fit.fref));

  if (!chip.watch.residual.seen() || !chip.watch.headroom.seen()) fail("nothing watched after the first lock");
  figure("residual_pct", chip.watch.residual.magnitude() * 100);
  figure("lock_losses", chip.watch.lock_losses);
  figure("slips", chip.watch.slips);
  figure("headroom_lsb", chip.watch.headroom.value());
  figure("stored_offset_lsb", stored);
  figure("case1_ppm", case1);
  figure("fault", chip.logic.fault());
  figure("lock", chip.logic.lock());
  figure("cal_locked", locked);
  digest(chip);
  speed(chip, clock, chip.cycle());
  return 0;
}

int run_ripple(const Fit &fit, const Arguments &a) {
  int n = multiple(a, 0);
  Clock clock;
  Chip chip(fit, a.options);
  chip.supply.ripple(0.020, 1e6);
  // unlocked, the edges wander over the whole period and read so
  bool locked = calibrate(chip, n, 1000) >= 0;
  if (!locked) std::printf("# no lock with ripple on vcc\n");
  chip.run(static_cast<long>(20e-6 * fit.fref));
  chip.watch.edge_phases = true;
  chip.run(static_cast<long>(20e-6 * fit.fref));
  double period = 1.0 / (n * fit.fref);
  // with no injected edge at all (a halted calibration) the edges wander over the whole period
  double spread = chip.watch.phase_high >= chip.watch.phase_low ? chip.watch.phase_high - chip.watch.phase_low : 1.0;
  figure("ripple_pp_ps", spread * period * 1e12);
  figure("ripple_locked", locked);
  figure("lock_losses", chip.watch.lock_losses);
  digest(chip);
  speed(chip, clock, chip.cycle());
  return 0;
}

int run_step(const Fit &fit, const Arguments &a) {
  int n = multiple(a, 0);
  double phase = number(a, "phase", -0.25), offset = number(a, "offset-pct", 0.15) * 1e-2;
  int before = static_cast<int>(number(a, "before", 15)), after = static_cast<int>(number(a, "after", 10));
  int code_step = static_cast<int>(number(a, "code-step", -32));
  TemperatureLaw law(fit.temps);
  Dac dac(fit);
  Ring main(fit, dac, law, MAIN);
  Injection injection(fit);
  double temp = fit.temp + fit.selfheat_k, target = n * fit.fref;

  // code nearest N fref, in the band that puts the word nearest the centre
  int band = static_cast<int>(number(a, "band", -1)), word = static_cast<int>(number(a, "word", -1));
  if ((band < 0) != (word < 0)) fail("--band and --word go together");
  if (band < 0) {
    double best = 1e9;
    for (int b = 0; b < BANDS; b++) {
      int nearest = 0;
      double error = 1e9;
      for (int w = 0; w < WORDS; w++) {
        double e = std::fabs(std::log(main.frequency(b, w, temp) / target));
        if (e < error) error = e, nearest = w;
      }
      double score = (error > 1e-4 ? error : 0) + 1e-9 * std::abs(nearest - WORDS / 2);
      if (score < best) best = score, band = b, word = nearest;
    }
  }
  if (band >= BANDS || word >= WORDS || word + code_step < 0 || word + code_step >= WORDS) fail("code out of range");
  double step_ratio = main.frequency(band, word + code_step, temp) / main.frequency(band, word, temp);

  Clock clock;
  double free_f = target * (1 + offset), period = 1.0 / fit.fref;
  main.start();
  main.advance(std::fmod(1.0 - std::fmod(phase, 1.0), 1.0));
  std::printf("# step at band %d word %d: code step %d LSB is %.5f %%\n", band, word, code_step, (step_ratio - 1) * 100);
  figure("period_ps", 1e12 / target);
  figure("free_offset_pct", offset * 100);
  figure("step_offset_pct", ((1 + offset) * step_ratio - 1) * 100);
  figure("edge_phase_0", main.edge_phase());
  double tau = number(a, "dac-tau-s", 0);
  if (tau < 0) fail("--dac-tau-s must not be negative");
  Settling settling(tau, period);
  for (int k = 0; k < before + after; k++) {
    if (k == before) {
      free_f *= step_ratio;
      settling.step(1.0 / step_ratio - 1.0);
    }
    main.advance(injection.correction(main.edge_phase()));
    main.advance(free_f * (period + settling.extra()));
    std::printf("edge_phase_%d = %.6g\n", k + 1, main.edge_phase());
  }
  double cpu = std::max(clock.seconds(), 1e-9);
  figure("cycles_per_cpu_s", (before + after) / cpu);
  return 0;
}

int run_cal(const Fit &fit, const Arguments &a) {
  int n = multiple(a, 0);
  Clock clock;
  Chip chip(fit, a.options);
  chip.expect(n);
  chip.power_on_reset();

  // refused multiple
  if (a.values.count("n-write")) {
    int k = static_cast<int>(number(a, "n-write", 0));
    start(chip, k);
    chip.run(static_cast<long>(100e-6 * fit.fref));
    Status s = status(chip);
    figure("fault", chip.logic.fault());
    figure("status_fault", s.fault);
    figure("en_main", chip.logic.en_main());
    figure("lock", chip.logic.lock());
    speed(chip, clock, chip.cycle());
    return 0;
  }

  if (a.values.count("manual")) {
    int band, fm, fr;
    double d;
    if (std::sscanf(a.values.at("manual").c_str(), "%d,%d,%d,%lf", &band, &fm, &fr, &d) != 4) fail("--manual B,FM,FR,D");
    preset(chip, n, band, fm, fr, d);
    chip.run(4);
    figure("preset_band_seen", chip.logic.band());
    figure("preset_fine_m_seen", chip.logic.fine_m());
    figure("preset_fine_r_seen", chip.logic.fine_r());
  } else {
    start(chip, n);
  }
  long begin = 0;

  // sequencer phases
  if (a.options.phases) {
    std::string seen;
    int last = -1;
    long end = chip.cycle() + static_cast<long>((1e-3 + number(a, "track-ms", 0) * 1e-3) * fit.fref);
    while (chip.cycle() < end) {
      int phase = status(chip).phase;
      if (phase != last) seen += (seen.empty() ? "" : ",") + std::to_string(phase);
      last = phase;
    }
    std::printf("phases_seen = %s\n", seen.c_str());
    return 0;
  }

  // event in a phase
  if (a.values.count("at-phase")) {
    int phase = static_cast<int>(number(a, "at-phase", 0));
    std::string then = a.values.count("then") ? a.values.at("then") : "";
    bool met = false;
    while (chip.cycle() < static_cast<long>(1e-3 * fit.fref)) {
      if (status(chip).phase == phase) {
        met = true;
        break;
      }
    }
    if (!met) fail("phase " + std::to_string(phase) + " not met within 1 ms");
    if (then.rfind("new:", 0) == 0 || then.rfind("clear-new:", 0) == 0) {
      if (then[0] == 'c') clear(chip);
      n = std::atoi(then.c_str() + then.find(':') + 1);
      chip.expect(n);
      start(chip, n);
    } else if (then == "disable" || then == "reenable") {
      stop(chip, n);
      if (then == "disable") {
        chip.run(static_cast<long>(10e-6 * fit.fref));
        figure("disabled_en_main", chip.logic.en_main());
        figure("disabled_lock", chip.logic.lock());
      }
      start(chip, n);
    } else {
      fail("--then new:M, clear-new:M, disable or reenable");
    }
    begin = chip.cycle();
    chip.run(16);
    figure("lock_after_event", chip.logic.lock());
  }

  chip.run(static_cast<long>(1000e-6 * fit.fref), true);
  bool locked = chip.logic.lock() && !chip.logic.fault();
  figure("locked", locked);
  figure("fault", chip.logic.fault());
  if (locked) {
    figure("cal_time_us", (chip.cycle() - begin) * chip.period() * 1e6);
    figure("residual_trim_pct", chip.main_offset() * 100);
  }
  if (chip.logic.fit_ok() && chip.logic.fit_inverse_gain()) {
    figure("counts_per_lsb", 2097152.0 / chip.logic.fit_inverse_gain());
    figure("counts_per_lsb_law", chip.counts_per_lsb_law());
  }
  if (a.values.count("track-ms")) {
    chip.run(static_cast<long>(number(a, "track-ms", 0) * 1e-3 * fit.fref));
    figure("lock_after_tracking", chip.logic.lock());
    figure("fault_after_tracking", chip.logic.fault());
    figure("lock_losses", chip.watch.lock_losses);
    figure("residual_pct", chip.watch.residual.magnitude() * 100);
  }
  Status s = status(chip);
  figure("band", chip.logic.band());
  figure("fine_m", chip.logic.fine_m());
  figure("fine_r", chip.logic.fine_r());
  figure("stored_offset_lsb", stored_offset(chip));
  figure("status_phase", s.phase);
  figure("status_cause", s.cause);
  figure("status_lol", s.lol);
  digest(chip);
  speed(chip, clock, chip.cycle());
  return 0;
}

}  // namespace

int main(int argc, char **argv) {
  Arguments a = parse(argc, argv);
  try {
    Fit fit = read_fit(a.fit);
    if (a.run == "calall") return run_calall(fit, a);
    if (a.run == "ramp") return run_ramp(fit, a);
    if (a.run == "ripple") return run_ripple(fit, a);
    if (a.run == "step") return run_step(fit, a);
    if (a.run == "cal") return run_cal(fit, a);
    fail("unknown run '" + a.run + "' (--help lists them)");
  } catch (const FitError &error) {
    fail(std::string("fit file: ") + error.what());
  } catch (const std::exception &error) {
    fail(error.what());
  }
}
