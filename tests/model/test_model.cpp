#include <cmath>
#include <cstdio>
#include <string>

#include "dac.h"
#include "fit.h"
#include "injection.h"
#include "prescaler.h"
#include "ring.h"
#include "thermal.h"
#include "worst.h"

namespace {

int failures = 0;

void check(const std::string &name, bool ok, double got, double want) {
  std::printf("%s %s (got %.9g, want %.9g)\n", ok ? "PASS" : "FAIL", name.c_str(), got, want);
  if (!ok) failures++;
}

void near(const std::string &name, double got, double want, double tolerance) {
  check(name, std::fabs(got - want) <= tolerance, got, want);
}

// a law with a known answer: x = 0.3 - 0.01 band - 1e-5 word at every temperature,
// lnf = ln 2e9 - 4.5 (x - 0.3) + 2e-7 (T - 40)^2 - 1e-4 (T - 40)
Fit known_law() {
  Fit fit;
  fit.fref = 1e8;
  fit.vdd = 2.5;
  fit.temps = {-40, 40, 120};
  for (int r = 0; r < 2; r++) {
    fit.xtable[r].assign(3 * BANDS, std::vector<float>(WORDS));
    for (int ti = 0; ti < 3; ti++)
      for (int b = 0; b < BANDS; b++)
        for (int w = 0; w < WORDS; w++) fit.xtable[r][ti * BANDS + b][w] = static_cast<float>(0.3 - 0.01 * b - 1e-5 * w);
    for (double t : fit.temps) {
      RingTable table;
      for (double x : {0.0, 0.15, 0.3, 0.45}) {
        table.x.push_back(x);
        table.lnf.push_back(std::log(2e9) - 4.5 * (x - 0.3) + 2e-7 * (t - 40) * (t - 40) - 1e-4 * (t - 40));
      }
      fit.ring[r].push_back(table);
    }
  }
  fit.pushing_ppm_mv = -2.0;
  return fit;
}

void ring_law() {
  Fit fit = known_law();
  TemperatureLaw law(fit.temps);
  Dac dac(fit);
  Ring ring(fit, dac, law, MAIN);
  float x = fit.xtable[0][0][0];
  double at40 = 2e9 * std::exp(-4.5 * (static_cast<double>(x) - 0.3));
  near("ring: band 0 word 0 at 40 C (Hz)", ring.frequency(0, 0, 40), at40, 1e-6 * at40);
  double lsb = std::log(ring.frequency(0, 1001, 40) / ring.frequency(0, 1000, 40));
  near("ring: one LSB (ppm)", lsb * 1e6, 45.0, 0.2);
  double band = std::log(ring.frequency(1, 0, 40) / ring.frequency(0, 0, 40));
  near("ring: one band (ln)", band, 0.045, 1e-5);
  double hot = std::log(ring.frequency(5, 2000, 100) / ring.frequency(5, 2000, 40));
  near("ring: 40 to 100 C at a fixed code (ln)", hot, 2e-7 * 3600 - 1e-4 * 60, 1e-6);
  double between = std::log(ring.frequency(5, 2000, 0) / ring.frequency(5, 2000, 40));
  near("ring: between the fit's temperatures (ln)", between, 2e-7 * 1600 + 1e-4 * 40, 1e-6);
  double cycles = ring.cycles(1e9, 1e-8, 0.01 * 1e-8);
  near("ring: pushing, 10 mV over a period (cycles)", cycles, 10.0 * (1 - 2e-6 * 10), 1e-9);
}

// the fine sinks at share s of their current: ilat = B + s (4095 - w) L of a total 1 - (1 - s) 4095 L,
// with B = 0.25905 and L = 1e-5 giving the known law's band 0
void powerup() {
  Fit fit = known_law();
  fit.powerup_time = {0, 10e-6, 20e-6};
  fit.powerup_share = {0, 0.5, 1};
  PowerUp power(fit);
  near("power-up: share before the enable", power.share(-1e-6), 0, 0);
  near("power-up: share between points", power.share(5e-6), 0.25, 1e-12);
  near("power-up: share after the table", power.share(30e-6), 1, 0);
  TemperatureLaw law(fit.temps);
  Dac dac(fit);
  double weights[16];
  law.weights(40, weights);
  double b = 0.25905, l = 1e-5;
  for (double s : {0.0, 0.5, 1.0}) {
    double want = (b + s * 3095 * l) / (1 - (1 - s) * 4095 * l);
    near("power-up: split of word 1000 at share " + std::to_string(s), dac.split(MAIN, 0, 1000, weights, s), want, 2e-7);
  }
  Ring ring(fit, dac, law, MAIN);
  check("power-up: word 1000 runs fast while the fine part is low",
        ring.frequency(0, 1000, 40, 0.5) > ring.frequency(0, 1000, 40, 1.0), ring.frequency(0, 1000, 40, 0.5),
        ring.frequency(0, 1000, 40, 1.0));
}

void accumulator() {
  Fit fit = known_law();
  TemperatureLaw law(fit.temps);
  Dac dac(fit);
  Ring ring(fit, dac, law, MAIN);
  int n = 20;
  double alpha = 1e-3;
  ring.start();
  ring.advance(n * (1 + alpha));
  near("accumulator: edge phase after one period, 0.1% fast (periods)", ring.edge_phase(), -n * alpha, 1e-9);
  for (int k = 1; k < 25; k++) ring.advance(n * (1 + alpha));
  near("accumulator: half a period ahead after 25 periods", std::fabs(ring.edge_phase()), 0.5, 1e-9);
  for (int k = 25; k < 50; k++) ring.advance(n * (1 + alpha));
  near("accumulator: one cycle more than N a period over 50 periods", ring.whole() + ring.fraction(), 1001, 1e-9);
  near("accumulator: back on the edge after 50 periods", ring.edge_phase(), 0.0, 1e-9);
  ring.start();
  for (int k = 0; k < 10; k++) ring.advance(n * (1 - alpha));
  near("accumulator: 0.1% slow is late (periods)", ring.edge_phase(), 10 * n * alpha, 1e-9);
}

void transfer() {
  double amplitude = 0.22;
  std::vector<double> phi, corr;
  for (int k = 0; k <= 64; k++) {
    phi.push_back(-0.5 + k / 64.0);
    corr.push_back(amplitude * std::sin(2 * M_PI * phi.back()));
  }
  Injection injection(phi, corr);
  auto range = injection.lock_range(32);
  near("ptf: lock range, fast side (fraction)", range.second, amplitude / 32, 1e-9);
  near("ptf: lock range, slow side (fraction)", range.first, -amplitude / 32, 1e-9);

  for (double alpha : {0.5 * amplitude / 32, -0.5 * amplitude / 32}) {
    double want = std::asin(-32 * alpha / amplitude) / (2 * M_PI), point = 0;
    bool found = injection.locked_point(alpha, 32, point);
    near("ptf: locked point at alpha " + std::to_string(alpha), found ? point : 9, want, 2e-3);
    double phase = 0.3;
    for (int k = 0; k < 200; k++) phase = Injection::wrap(phase - injection.correction(phase) - 32 * alpha);
    near("ptf: the loop settles at the locked point", phase, want, 2e-3);
  }

  int slips = 0;
  double phase = 0, alpha = 1.2 * amplitude / 32;
  for (int k = 0; k < 200; k++) {
    double next = phase - injection.correction(phase) - 32 * alpha;
    if (next < -0.5) slips++;
    phase = Injection::wrap(next);
  }
  check("ptf: 1.2 times the lock range slips", slips > 0, slips, 1);
}

// a locked ring's count over W reference cycles, both edges of the divide-by-32: N W / 16
void prescaler() {
  for (int n : {20, 21, 31, 32}) {
    for (int window : {320, 9984, 16384}) {
      Prescaler divider(1.2e-10);
      double period = 1e-8, open = 5.5 * period, close = open + window * period;
      divider.power(true, 0);
      divider.advance(0.37, 0, 1e-12);
      long inside = 0;
      for (int k = 0; k < window + 10; k++) {
        divider.advance(n, k * period, period);
        while (divider.due((k + 1) * period)) {
          // the toggle's time is the queue's front: read it through due() at the window's ends
          bool after_open = !divider.due(open), before_close = divider.due(close);
          divider.deliver();
          if (after_open && before_close) inside++;
        }
      }
      long want = static_cast<long>(n) * window / 16;
      check("prescaler: count of N = " + std::to_string(n) + " over " + std::to_string(window) + " cycles",
            inside == want, inside, want);
    }
  }
  Prescaler off(0);
  off.advance(1000, 0, 1e-8);
  check("prescaler: no edge while off", off.idle(), off.idle(), 1);
}

// a code step settling with tau = T / ln 2 halves what is left each period
void settling() {
  double period = 1e-8, tau = period / std::log(2.0);
  Settling split(tau, period);
  split.step(0.002);
  near("settling: first period's extra time (s)", split.extra(), 0.002 * tau * 0.5, 1e-22);
  near("settling: second period's (s)", split.extra(), 0.002 * tau * 0.25, 1e-22);
  double total = 0.002 * tau * 0.75;
  for (int k = 0; k < 60; k++) total += split.extra();
  near("settling: all periods hold share times tau (s)", total, 0.002 * tau, 1e-20);
  Settling at_once(0, period);
  at_once.step(0.002);
  near("settling: none without a time constant (s)", at_once.extra(), 0, 0);
}

// the worst of unequal values, taken in both orders
void worst() {
  for (bool reversed : {false, true}) {
    double values[] = {0.01, -0.03, 0.02};
    int tags[] = {20, 21, 22};
    Largest largest;
    Least least;
    for (int i = 0; i < 3; i++) {
      int k = reversed ? 2 - i : i;
      largest.take(values[k], tags[k]);
      least.take(values[k], tags[k]);
    }
    std::string order = reversed ? " (reversed)" : "";
    near("worst: largest magnitude" + order, largest.magnitude(), 0.03, 0);
    check("worst: largest's tag" + order, largest.tag() == 21, largest.tag(), 21);
    near("worst: least" + order, least.value(), -0.03, 0);
  }
  Least none;
  check("worst: nothing taken is not a value", !none.seen(), none.seen(), 0);
}

void fit_errors(const std::string &cases) {
  struct Case {
    const char *file, *message;
  };
  const Case bad[] = {{"absent.fit", "cannot open"},
                      {"garbled_number.fit", "not a number"},
                      {"unknown_key.fit", "unknown key"},
                      {"missing_xtable.fit", "xtable m 0 0 missing"},
                      {"short_xtable.fit", "4096 splits"},
                      {"descending_ring.fit", "not ascending"},
                      {"missing_powerup.fit", "'dac_powerup' missing"},
                      {"descending_powerup.fit", "dac_powerup times not ascending"}};
  for (auto &c : bad) {
    std::string message;
    try {
      read_fit(cases + "/" + c.file);
    } catch (const FitError &error) {
      message = error.what();
    }
    bool ok = message.find(c.message) != std::string::npos;
    std::printf("%s fit: %s fails with '%s' (%s)\n", ok ? "PASS" : "FAIL", c.file, c.message,
                message.empty() ? "read without error" : message.c_str());
    if (!ok) failures++;
  }
}

}  // namespace

int main(int argc, char **argv) {
  if (argc < 2) {
    std::fprintf(stderr, "usage: test_model CASES_FOLDER\n");
    return 2;
  }
  ring_law();
  powerup();
  accumulator();
  transfer();
  prescaler();
  worst();
  settling();
  fit_errors(argv[1]);
  std::printf("failures = %d\n", failures);
  return failures ? 1 : 0;
}
