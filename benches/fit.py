"""The C++ model's fit file: what the model and loop benches measured at a corner, one item a line.

The model reads the file with --fit (build/model/chetrack_model); an unknown key or a missing
table is an error on both sides. The figures the bench derives from the fit itself (the stored
offset D and the fine gain's change over temperature) use the same interpolation as the model:
splits and ln f quadratic in temperature through the tables, ln f monotone cubic in x.
"""

import os
import re
import subprocess

import numpy as np

from measure import MeasureError, finite, pchip

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "chetrack_model")
HEAD = ("corner", "process", "vdd", "vddl", "temp", "seed", "fref_hz")
STATED = ("pull_ppm", "thermal_k", "selfheat_k")
SCALARS = ("pushing_ppm_mv",) + STATED + ("prescaler_delay_s",)
WORDS, BANDS = 4096, 16
BEYOND = 20.0
GAIN_SPAN = 32
RINGS = "mr"


class Fit:
    """One corner's fit: head {key: text}, temps, x[ring][ti] (16 x 4096 splits), law[ring][ti]
    (xs, ln f), ptf [(phi, gain)], powerup [(seconds from the bias enable, share of the fine
    sinks' final current)], scalars {key: value}, and comments for the file."""

    def __init__(self, head, temps, x, law, ptf, powerup, scalars, comments=None):
        self.head, self.temps, self.x, self.law = dict(head), [float(t) for t in temps], x, law
        self.ptf, self.scalars, self.comments = [tuple(map(float, p)) for p in ptf], dict(scalars), comments or {}
        self.powerup = [tuple(map(float, p)) for p in powerup]
        self.check()

    def check(self):
        missing = [k for k in HEAD if k not in self.head] + [k for k in SCALARS if k not in self.scalars]
        if missing:
            raise MeasureError(f"fit: no {', '.join(missing)}")
        temps = np.asarray(self.temps, float)
        finite("fit temps", temps)
        if len(temps) < 3 or np.any(np.diff(temps) <= 0):
            raise MeasureError(f"fit: temps must be three or more, ascending ({self.temps})")
        for ring in RINGS:
            for ti in range(len(temps)):
                x = (self.x.get(ring) or {}).get(ti)
                if x is None:
                    raise MeasureError(f"fit: no xtable of ring {ring} at temperature index {ti}")
                x = np.asarray(x, float)
                finite(f"fit xtable {ring} {ti}", x)
                if x.shape != (BANDS, WORDS) or np.any(x <= 0) or np.any(x >= 1):
                    raise MeasureError(f"fit: xtable {ring} {ti} must be 16 x 4096 splits inside 0..1 ({x.shape})")
                law = (self.law.get(ring) or {}).get(ti)
                if law is None:
                    raise MeasureError(f"fit: no ring law of ring {ring} at temperature index {ti}")
                xs, lnf = (np.asarray(v, float) for v in law)
                finite(f"fit ring {ring} {ti}", xs, lnf)
                if xs.shape != lnf.shape or len(xs) < 3 or np.any(np.diff(xs) <= 0):
                    raise MeasureError(f"fit: ring {ring} {ti} needs three or more ascending splits with one ln f each")
        phi = np.array([p[0] for p in self.ptf])
        if len(phi) < 4:
            raise MeasureError(f"fit: the phase transfer function has {len(phi)} points, at least 4 needed")
        finite("fit ptf", phi, [p[1] for p in self.ptf])
        if np.any(np.diff(phi) <= 0) or phi[0] < -0.5 or phi[-1] > 0.5:
            raise MeasureError("fit: the phase transfer function's phases must ascend inside -0.5..0.5")
        finite("fit scalars", [self.scalars[k] for k in SCALARS])
        if len(self.powerup) < 2:
            raise MeasureError(f"fit: the DAC's power-up has {len(self.powerup)} points, at least 2 needed")
        since, share = (np.array(v) for v in zip(*self.powerup))
        finite("fit dac_powerup", since, share)
        if since[0] < 0 or np.any(np.diff(since) <= 0):
            raise MeasureError("fit: the DAC's power-up times must ascend from the enable")
        if np.any(share < -0.5) or np.any(share > 4):
            raise MeasureError("fit: a share of the DAC's power-up lies outside -0.5..4")

    def write(self, path):
        lines = [f"# {self.comments['top']}"] if "top" in self.comments else []
        lines += [f"{k} {self.head[k]}" for k in HEAD]
        lines.append("temps " + " ".join(f"{t:g}" for t in self.temps))
        for ring in RINGS:
            for ti in range(len(self.temps)):
                for band in range(BANDS):
                    lines.append(f"xtable {ring} {ti} {band} " + " ".join(f"{v:.10g}" for v in self.x[ring][ti][band]))
        for ring in RINGS:
            for ti in range(len(self.temps)):
                xs, lnf = self.law[ring][ti]
                lines.append(f"ring {ring} {ti} " + " ".join(f"{a:.10g} {b:.10g}" for a, b in zip(xs, lnf)))
        lines += [f"ptf {phi:.6f} {gain:.6f}" for phi, gain in self.ptf]
        if "dac_powerup" in self.comments:
            lines.append(f"# {self.comments['dac_powerup']}")
        lines += [f"dac_powerup {since:.6e} {share:.8f}" for since, share in self.powerup]
        for key in SCALARS:
            if key in self.comments:
                lines.append(f"# {self.comments[key]}")
            lines.append(f"{key} {self.scalars[key]:.6g}")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    @classmethod
    def read(cls, path):
        if not os.path.isfile(path):
            raise MeasureError(f"fit: {path}: no such file")
        head, temps, x, law, ptf, powerup, scalars = {}, None, {}, {}, [], [], {}
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split("#", 1)[0].split()
                if not words:
                    continue
                key, values = words[0], words[1:]
                where = f"fit: {path} line {number}"
                try:
                    if key in HEAD:
                        if len(values) != 1:
                            raise MeasureError(f"{where}: {key} takes one value")
                        head[key] = values[0]
                    elif key == "temps":
                        temps = [float(v) for v in values]
                    elif key == "xtable":
                        ring, ti, band = values[0], int(values[1]), int(values[2])
                        if ring not in RINGS or not 0 <= band < BANDS or len(values) != 3 + WORDS:
                            raise MeasureError(f"{where}: xtable needs ring m or r, a band 0..15 and {WORDS} splits")
                        x.setdefault(ring, {}).setdefault(ti, np.full((BANDS, WORDS), np.nan))[band] = \
                            [float(v) for v in values[3:]]
                    elif key == "ring":
                        ring, ti, pairs = values[0], int(values[1]), [float(v) for v in values[2:]]
                        if ring not in RINGS or len(pairs) % 2:
                            raise MeasureError(f"{where}: ring needs ring m or r and (x, ln f) pairs")
                        law.setdefault(ring, {})[ti] = (pairs[0::2], pairs[1::2])
                    elif key == "ptf":
                        if len(values) != 2:
                            raise MeasureError(f"{where}: ptf takes a phase and a gain")
                        ptf.append((float(values[0]), float(values[1])))
                    elif key == "dac_powerup":
                        if len(values) != 2:
                            raise MeasureError(f"{where}: dac_powerup takes a time and a share")
                        powerup.append((float(values[0]), float(values[1])))
                    elif key in SCALARS:
                        if len(values) != 1:
                            raise MeasureError(f"{where}: {key} takes one value")
                        scalars[key] = float(values[0])
                    else:
                        raise MeasureError(f"{where}: unknown key {key!r}")
                except MeasureError:
                    raise
                except (ValueError, IndexError):
                    raise MeasureError(f"{where}: garbled {key} line") from None
        if temps is None:
            raise MeasureError(f"fit: {path} has no temps")
        for ring, tables in x.items():
            for ti, splits in tables.items():
                missing = np.flatnonzero(np.isnan(splits[:, 0]))
                if len(missing):
                    raise MeasureError(f"fit: {path} has no xtable of ring {ring} at temperature index {ti}, "
                                       f"band {missing[0]}")
        return cls(head, temps, x, law, ptf, powerup, scalars)


def temperature_weights(temps, temp):
    """Weights of the tables at temps (ascending) that give a value at temp: the quadratic through
    three tables (least squares through more), in temperature scaled to the tables' span, as the
    model weighs them. temp may lie up to BEYOND C outside the tables (a junction's own rise at the
    hot end), no further."""
    temps = np.asarray(temps, float)
    finite("temperature_weights", temps, [temp])
    if temps.ndim != 1 or len(temps) < 3 or np.any(np.diff(temps) <= 0):
        raise MeasureError(f"temperature_weights: need three or more ascending temperatures ({temps})")
    if not temps[0] - BEYOND <= temp <= temps[-1] + BEYOND:
        raise MeasureError(f"temperature_weights: {temp} C lies more than {BEYOND} C outside the tables' "
                           f"{temps[0]} to {temps[-1]} C")
    centre, scale = 0.5 * (temps[0] + temps[-1]), max(1.0, 0.5 * (temps[-1] - temps[0]))
    basis = np.vander((temps - centre) / scale, 3, increasing=True)
    at = np.vander([(temp - centre) / scale], 3, increasing=True)[0]
    return at @ np.linalg.solve(basis.T @ basis, basis.T)


def at_temperature(temps, values, temp):
    """values (one array a temperature of temps) at temp, by temperature_weights."""
    if len(values) != len(temps):
        raise MeasureError(f"at_temperature: {len(values)} tables for {len(temps)} temperatures")
    weights = temperature_weights(temps, temp)
    return sum(w * np.asarray(v, float) for w, v in zip(weights, values))


def ln_frequency(fit, ring, temp, x):
    """ln f of a ring at splits x and temp: each table's law at x, then linear in temperature."""
    per_table = [pchip(*fit.law[ring][ti], x) for ti in range(len(fit.temps))]
    return at_temperature(fit.temps, per_table, temp)


def word_for(fit, ring, temp, band, target):
    """The fractional fine word of a ring's band that runs at target (Hz) at temp."""
    x = at_temperature(fit.temps, [fit.x[ring][ti][band] for ti in range(len(fit.temps))], temp)
    lnf = ln_frequency(fit, ring, temp, x)
    steps = np.diff(lnf)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError(f"word_for: ring {ring}'s band {band} is not monotonic in the word at {temp} C")
    goal = np.log(target)
    if not min(lnf[0], lnf[-1]) <= goal <= max(lnf[0], lnf[-1]):
        raise MeasureError(f"word_for: ring {ring}'s band {band} does not reach {target:.6g} Hz at {temp} C")
    words = np.arange(WORDS, dtype=float)
    return float(np.interp(goal, lnf, words) if steps[0] > 0 else np.interp(goal, lnf[::-1], words[::-1]))


def band_for(fit, ring, temp, target):
    """The band whose word for target lies nearest mid-scale, and that word."""
    best = None
    for band in range(BANDS):
        try:
            word = word_for(fit, ring, temp, band, target)
        except MeasureError:
            continue
        if best is None or abs(word - WORDS / 2) < abs(best[1] - WORDS / 2):
            best = (band, word)
    if best is None:
        raise MeasureError(f"band_for: no band of ring {ring} reaches {target:.6g} Hz at {temp} C")
    return best


def offset_lsb(fit, temp, target):
    """The stored offset D = fine_m - fine_r (LSB) for target at temp, in the main's band."""
    band, word_m = band_for(fit, "m", temp, target)
    return word_m - word_for(fit, "r", temp, band, target)


def fine_gain(fit, ring, ti, band, word, span=GAIN_SPAN):
    """|d ln f / d word| of a ring at one table, band and word (per LSB), over span words either
    side: over one word either side the DAC's own step at that word (its bits' mismatch) set the
    figure, 39 against 41 ppm/LSB at neighbouring words."""
    lo, hi = max(int(word) - span, 0), min(int(word) + span, WORDS - 1)
    x = fit.x[ring][ti][band]
    lnf = pchip(*fit.law[ring][ti], np.array([x[lo], x[hi]]))
    return float(abs(lnf[1] - lnf[0]) / (hi - lo))


def gain_change(fit, target):
    """(largest - smallest) / mean of the main's fine gain over the tables' temperatures, each at
    the word that runs at target in the band chosen at the middle table's temperature."""
    middle = fit.temps[len(fit.temps) // 2]
    band, _ = band_for(fit, "m", middle, target)
    gains = []
    for ti, temp in enumerate(fit.temps):
        word = int(round(np.clip(word_for(fit, "m", temp, band, target), 0, WORDS - 1)))
        gains.append(fine_gain(fit, "m", ti, band, word))
    gains = np.array(gains)
    return float((gains.max() - gains.min()) / gains.mean())


def run_model(fit_path, *args):
    """({name: value}, CPU s) of one run of the model; a missing binary or a failed run is an error."""
    if not os.access(MODEL, os.X_OK):
        raise MeasureError(f"{MODEL} is missing: build it with `make model`")
    before = os.times()
    done = subprocess.run([MODEL, "--fit", fit_path] + [str(a) for a in args], capture_output=True, text=True)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    if done.returncode:
        raise MeasureError(f"the model's run {' '.join(map(str, args))} exited {done.returncode}: "
                           + (done.stderr.strip() or done.stdout.strip())[-400:])
    return model_figures(done.stdout, " ".join(map(str, args))), cpu


def model_figures(text, what="model"):
    """{name: value} of the model's `name = value` lines: a number as a float, anything else (a
    digest) as its text, which figure() refuses."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = value
    if not found:
        raise MeasureError(f"{what}: the model printed no figure")
    return found


def figure(found, name, what="model"):
    """A number the model printed under name; a missing or textual one is an error."""
    if name not in found:
        raise MeasureError(f"the model's run {what} printed no {name}")
    if not isinstance(found[name], float):
        raise MeasureError(f"the model's run {what} printed {name} = {found[name]!r}, no number")
    return found[name]
