import math
import re

import numpy as np

WHOLE_PERIOD_TOLERANCE = 1e-3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    """A measurement that cannot give a figure from what it was handed."""


def finite(name, *arrays):
    for values in arrays:
        values = np.asarray(values, float)
        if values.size == 0:
            raise MeasureError(f"{name}: empty input")
        if not np.all(np.isfinite(values)):
            first = int(np.flatnonzero(~np.isfinite(values.ravel()))[0])
            raise MeasureError(f"{name}: non-finite input at sample {first}")


def windowed(name, t, v, start, end):
    """(t, v) as float arrays, checked: finite, one shape, time strictly increasing, and the
    window from start to end inside the run."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    finite(name, t, v, [start, end])
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError(f"{name}: time and signal differ in shape ({t.shape}, {v.shape})")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: time is not strictly increasing")
    if not (end > start and start >= t[0] and end <= t[-1]):
        raise MeasureError(f"{name}: window {start:.6e} to {end:.6e} s is not inside the run "
                           f"({t[0]:.6e} to {t[-1]:.6e} s)")
    return t, v


def spectrum_spur(t, v, start, end, f0, fref, npts=16384):
    """Larger reference sideband of v against its carrier f0 (dBc), over [start, end].

    The window must hold a whole number of reference periods, so that the carrier and both
    sidebands fall on FFT bins and no window function is needed."""
    t, v = windowed("spectrum_spur", t, v, start, end)
    ratio = f0 / fref
    if not (ratio >= 1 and abs(ratio - round(ratio)) < 1e-6):
        raise MeasureError(f"spectrum_spur: f0 is {ratio:.6g} times fref, not a whole multiple")
    periods = fref * (end - start)
    if round(periods) < 1 or abs(periods - round(periods)) > WHOLE_PERIOD_TOLERANCE:
        raise MeasureError(f"spectrum_spur: the window holds {periods:.6f} reference periods, not a whole number")
    side = int(round(periods))
    carrier = side * int(round(ratio))
    if carrier + side >= npts // 2:
        raise MeasureError(f"spectrum_spur: {npts} points cannot resolve bin {carrier + side}")

    uniform = np.linspace(start, end, npts, endpoint=False)
    samples = np.interp(uniform, t, v)
    if not np.ptp(samples) > 0:
        raise MeasureError("spectrum_spur: the signal is flat over the window")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    if not spectrum[carrier] > 0:
        raise MeasureError("spectrum_spur: no carrier at f0")
    sideband = max(spectrum[carrier - side], spectrum[carrier + side])
    return float(20 * math.log10(sideband / spectrum[carrier]))


def stable_branch(th, g):
    """(beta, lowest g, highest g) of the stable branch of the phase transfer function.

    th holds n equal steps over one ring period and g the phase correction there (rad).
    theta(k+1) = theta(k) + g(theta(k)) + 2 pi N alpha has a stable fixed point where
    g = -2 pi N alpha and -2 < g' < 0. From a falling zero of g, the walk goes each way along the
    samples (g unwrapped by 2 pi) while the slope stays in (-2, 0), and the branch's extremes
    bound the lock range. beta is -g' at the zero, from the cubic through the four samples
    around it."""
    th, g = np.asarray(th, float), np.asarray(g, float)
    finite("stable_branch", th, g)
    n = len(th)
    if g.shape != th.shape or th.ndim != 1 or n < 8:
        raise MeasureError(f"stable_branch: need at least 8 phases with one g each ({th.shape}, {g.shape})")
    step = 2 * math.pi / n
    if not np.allclose(np.diff(th), step, rtol=1e-6, atol=1e-9):
        raise MeasureError(f"stable_branch: the phases are not {n} equal steps over one period")

    def unwrapped(value, reference):
        while value - reference > math.pi:
            value -= 2 * math.pi
        while value - reference < -math.pi:
            value += 2 * math.pi
        return value

    def walk(start, direction):
        value, k = g[start], start
        for _ in range(n - 1):
            following = (k + direction) % n
            next_value = unwrapped(g[following], value)
            slope = (next_value - value) / (direction * step)
            if not -2 < slope < 0:
                break
            value, k = next_value, following
        return value

    def slope_at_zero(k):
        # four samples about the zero, unwrapped
        local = np.array([unwrapped(g[(k + j) % n], g[k]) for j in (-1, 0, 1, 2)])
        cubic = np.polyfit(np.arange(-1, 3) * step, local, 3)
        roots = [r.real for r in np.roots(cubic) if abs(r.imag) < 1e-12 and -1e-12 <= r.real <= step + 1e-12]
        if not roots:
            return (local[2] - local[1]) / step
        return float(np.polyval(np.polyder(cubic), min(roots, key=lambda r: abs(r - step / 2))))

    falling = [k for k in range(n)
               if g[k] > 0 >= g[(k + 1) % n] and g[k] - g[(k + 1) % n] < math.pi]
    if not falling:
        raise MeasureError("stable_branch: the phase transfer function has no falling zero")
    stable = [k for k in falling if -2 < slope_at_zero(k) < 0]
    if not stable:
        slopes = ", ".join(f"{slope_at_zero(k):.3f}" for k in falling)
        raise MeasureError(f"stable_branch: no stable zero: the falling zeros' slopes are {slopes}, "
                           "none inside (-2, 0)")

    # of several stable zeros, the one whose branch reaches furthest on its weaker side
    k0 = max(stable, key=lambda k: min(-walk((k + 1) % n, +1), walk(k, -1)))
    return float(-slope_at_zero(k0)), float(walk((k0 + 1) % n, +1)), float(walk(k0, -1))


def pchip(x, y, xq):
    """Monotone piecewise-cubic interpolation (Fritsch-Carlson) of y(x) at xq; x increasing."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    finite("pchip", x, y)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 2:
        raise MeasureError(f"pchip: need two or more points with one y each ({x.shape}, {y.shape})")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("pchip: x is not strictly increasing")
    h, d = np.diff(x), np.diff(y) / np.diff(x)
    m = np.zeros_like(y)
    m[0], m[-1] = d[0], d[-1]
    for k in range(1, len(x) - 1):
        if d[k - 1] * d[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])
    xq = np.asarray(xq, float)
    k = np.clip(np.searchsorted(x, xq) - 1, 0, len(x) - 2)
    t = (xq - x[k]) / h[k]
    h00, h10, h01, h11 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t, -2 * t**3 + 3 * t**2, t**3 - t**2
    return h00 * y[k] + h10 * h[k] * m[k] + h01 * y[k + 1] + h11 * h[k] * m[k + 1]


def split_for(xs, f, target):
    """The split at which the frequency f(x) reaches target, by interpolation of x in ln f."""
    xs, f = np.asarray(xs, float), np.asarray(f, float)
    finite("split_for", xs, f, [target])
    if xs.shape != f.shape or len(xs) < 2:
        raise MeasureError(f"split_for: need two or more splits with one frequency each ({xs.shape}, {f.shape})")
    if np.any(f <= 0) or target <= 0:
        raise MeasureError("split_for: frequencies must be positive")
    order = np.argsort(xs)
    xs, f = xs[order], f[order]
    steps = np.diff(f)
    if not (np.all(steps < 0) or np.all(steps > 0)):
        raise MeasureError(f"split_for: f is not monotonic in x ({', '.join(f'{v:.6g}' for v in f)})")
    if not f.min() <= target <= f.max():
        raise MeasureError(f"split_for: {target:.6g} lies outside the sampled {f.min():.6g} to {f.max():.6g}")
    if steps[0] < 0:
        xs, f = xs[::-1], f[::-1]
    return float(pchip(np.log(f), xs, math.log(target)))


def fine_gain(xs, f, target, lsb):
    """The fine gain in ppm per LSB at target: |d ln f / dx| at the split where f(x) reaches
    target, read on the same interpolation of ln f as split_for, times the fine LSB in split."""
    finite("fine_gain", [lsb])
    if not lsb > 0:
        raise MeasureError(f"fine_gain: the LSB {lsb} is not positive")
    x = split_for(xs, f, target)
    xs = np.asarray(xs, float)
    order = np.argsort(xs)
    xs, lnf = xs[order], np.log(np.asarray(f, float)[order])
    # a central difference on the piecewise cubic, which is smooth in its slope at the knots
    h = 1e-6 * (xs[-1] - xs[0])
    lo, hi = max(x - h, xs[0]), min(x + h, xs[-1])
    slope = (pchip(xs, lnf, hi) - pchip(xs, lnf, lo)) / (hi - lo)
    return float(abs(slope) * lsb * 1e6)


def measures(text):
    """{name: value} of the `name = value` lines that ngspice's meas and print wrote, less the
    measures that ngspice reports as failed (a failed meas keeps its old value)."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]\S*)", text):
        if not re.fullmatch(NUMBER, value):
            raise MeasureError(f"measures: {name} = {value!r} is no number")
        found[name.lower()] = float(value)
    failed = re.findall(r"(?im)^\s*(?:Error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed!)", text)
    for pair in failed:
        found.pop((pair[0] or pair[1]).lower(), None)
    return found


DAC_CURRENTS = ("vsm", "vlm", "vsr", "vlr")


def dac_currents(text, nops):
    """[(isig_m, ilat_m, isig_r, ilat_r)] magnitudes (A) of the DAC map's nops operating points,
    from its log: one block a code index, opened by the line `kidx K`."""
    # echo writes one space after kidx, and ngspice's node tables pad the node name kidx with many
    parts = re.split(r"(?m)^kidx (\S+)[ \t]*$", text)[1:]
    labels, blocks = parts[0::2], parts[1::2]
    if len(blocks) != nops:
        raise MeasureError(f"dac_currents: the log holds {len(blocks)} of {nops} operating points")
    rows = []
    for k, (label, block) in enumerate(zip(labels, blocks)):
        if label != str(k):
            raise MeasureError(f"dac_currents: block {k} is labelled kidx {label}")
        row = []
        for source in DAC_CURRENTS:
            line = re.search(rf"(?m)^\s*i\({source}\)\s*=\s*(\S*)\s*$", block)
            if line is None:
                raise MeasureError(f"dac_currents: code index {k} has no i({source})")
            if not re.fullmatch(NUMBER, line.group(1)):
                raise MeasureError(f"dac_currents: code index {k} gives i({source}) = {line.group(1)!r}")
            row.append(abs(float(line.group(1))))
        rows.append(tuple(row))
    return rows


def free_offset(rising, start, stop, f0, least=8):
    """Relative offset of a clock's mean frequency from f0, from its rising edges (s) inside
    [start, stop]: the period is the slope of a line fitted to the edge times against their count,
    which averages the interpolation error of every edge rather than of the first and last."""
    rising = np.asarray(rising, float)
    finite("free_offset", rising, [start, stop, f0])
    if rising.ndim != 1:
        raise MeasureError(f"free_offset: the edges are not one list ({rising.shape})")
    if np.any(np.diff(rising) <= 0):
        raise MeasureError("free_offset: the edges are not strictly increasing")
    if not (stop > start and f0 > 0):
        raise MeasureError(f"free_offset: no window from {start:.6e} to {stop:.6e} s at f0 {f0:.6g}")
    inside = rising[(rising >= start) & (rising <= stop)]
    if len(inside) < least:
        raise MeasureError(f"free_offset: {len(inside)} edges from {start:.6e} to {stop:.6e} s, "
                           f"at least {least} needed")
    periods = np.diff(inside)
    if periods.max() > 1.5 * np.median(periods):
        raise MeasureError(f"free_offset: an edge is missing between {start:.6e} and {stop:.6e} s "
                           f"(a period of {periods.max():.4e} s against {np.median(periods):.4e} s)")
    period = np.polyfit(np.arange(len(inside)), inside, 1)[0]
    return float(1 / (period * f0) - 1)


def time_mean(t, v, start, stop):
    """Mean of v over time from start to stop, by the trapezoid rule on the simulator's own time
    points: ngspice crowds its points round every edge, so a mean over points weighs the edges."""
    t, v = windowed("time_mean", t, v, start, stop)
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    vv = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (stop - start))


def worse_ends(low, high):
    """(fmin, fmax) of the tuning range over several rings: low holds each ring's frequency at the
    lowest code and high at the highest, and the range is the higher low and the lower high."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    finite("worse_ends", low, high)
    if low.ndim != 1 or low.shape != high.shape:
        raise MeasureError(f"worse_ends: need one low and one high a ring ({low.shape}, {high.shape})")
    if np.any(low <= 0) or np.any(high <= 0):
        raise MeasureError("worse_ends: frequencies must be positive")
    fmin, fmax = float(low.max()), float(high.min())
    if not fmax > fmin:
        raise MeasureError(f"worse_ends: the highest code runs at {fmax:.6g}, not above the lowest's {fmin:.6g}")
    return fmin, fmax


def _code_table(name, f):
    """f[band, word] as a float array, checked: two or more bands and words, finite, positive,
    each band's fine word raising the frequency and the highest band above the lowest."""
    f = np.asarray(f, float)
    finite(name, f)
    if f.ndim != 2 or f.shape[0] < 2 or f.shape[1] < 2:
        raise MeasureError(f"{name}: need a table f[band, word] of two or more each ({f.shape})")
    if np.any(f <= 0):
        raise MeasureError(f"{name}: frequencies must be positive")
    if not np.all(f[:, -1] > f[:, 0]):
        band = int(np.flatnonzero(f[:, -1] <= f[:, 0])[0])
        raise MeasureError(f"{name}: band {band}'s highest word does not run above its lowest")
    if not f[-1, 0] > f[0, 0]:
        raise MeasureError(f"{name}: the highest band does not run above the lowest")
    return f


def band_overlap(f):
    """Smallest overlap of adjacent bands' fine ranges, relative to the upper band's lowest
    frequency: the least of (f[b, last] - f[b + 1, 0]) / f[b + 1, 0]; negative is a gap."""
    f = _code_table("band_overlap", f)
    return float(((f[:-1, -1] - f[1:, 0]) / f[1:, 0]).min())


def fine_steps(*tables):
    """(largest |step|, smallest step, smallest fine range) of one-word frequency steps over the
    tables f[band, word] of every ring, each relative to the lower word's frequency; a negative
    smallest step means the word is not monotonic."""
    if not tables:
        raise MeasureError("fine_steps: no table")
    steps, ranges = [], []
    for f in tables:
        f = _code_table("fine_steps", f)
        steps.append((np.diff(f, axis=1) / f[:, :-1]).ravel())
        ranges.append(f[:, -1] / f[:, 0] - 1)
    steps = np.concatenate(steps)
    return float(np.abs(steps).max()), float(steps.min()), float(np.concatenate(ranges).min())


def word_for(row, target):
    """The fractional word at which a band's frequencies row (rising with the word) reach target,
    by linear interpolation between words; None where the band does not span it."""
    row = np.asarray(row, float)
    if not row[0] <= target <= row[-1]:
        return None
    k = int(np.searchsorted(row, target))
    if k == 0:
        return 0.0
    return float(k - 1 + (target - row[k - 1]) / (row[k] - row[k - 1]))


def stored_offset(f_main, f_replica, target):
    """(band, D): the stored offset D = fine_m - fine_r in words that puts both rings at target,
    in the band whose main word lies nearest the middle of the word, from the tables f[band, word]
    of each ring."""
    f_main = _code_table("stored_offset", f_main)
    f_replica = _code_table("stored_offset", f_replica)
    if f_main.shape != f_replica.shape:
        raise MeasureError(f"stored_offset: the rings' tables differ in shape ({f_main.shape}, {f_replica.shape})")
    if not target > 0:
        raise MeasureError(f"stored_offset: target {target} is not a positive frequency")
    middle = (f_main.shape[1] - 1) / 2
    best = None
    for band in range(f_main.shape[0]):
        word_m, word_r = word_for(f_main[band], target), word_for(f_replica[band], target)
        if word_m is None or word_r is None:
            continue
        if best is None or abs(word_m - middle) < abs(best[1] - middle):
            best = (band, word_m, word_r)
    if best is None:
        raise MeasureError(f"stored_offset: no band holds {target:.6g} Hz in both rings")
    return best[0], best[1] - best[2]


def drift_pushing(f_nominal, f_up, f_down, f_other, temp, temp_other, supply_step):
    """(drift in ppm/C, pushing in ppm/mV), signed, of a ring at one code: f_nominal at the
    corner, f_up and f_down with the supply supply_step volts above and below, f_other at
    temp_other instead of temp."""
    values = np.array([f_nominal, f_up, f_down, f_other, temp, temp_other, supply_step], float)
    finite("drift_pushing", values)
    if min(f_nominal, f_up, f_down, f_other) <= 0:
        raise MeasureError("drift_pushing: frequencies must be positive")
    if temp_other == temp:
        raise MeasureError(f"drift_pushing: both runs at {temp} C")
    if not supply_step > 0:
        raise MeasureError(f"drift_pushing: supply step {supply_step} V is not positive")
    drift = (f_other - f_nominal) / f_nominal / (temp_other - temp) * 1e6
    pushing = (f_up - f_down) / f_nominal / (2 * supply_step * 1e3) * 1e6
    return float(drift), float(pushing)


def map_error_lsb(f_run, row, word):
    """The signed error of a map against a run at one code, in the band's mean fine step: row is
    the map's frequency over the band's words, word the run's word; positive where the run is
    faster than the map."""
    row = np.asarray(row, float)
    finite("map_error_lsb", row, [f_run])
    if row.ndim != 1 or len(row) < 2:
        raise MeasureError(f"map_error_lsb: need the band's frequencies over two or more words ({row.shape})")
    if np.any(row <= 0) or f_run <= 0:
        raise MeasureError("map_error_lsb: frequencies must be positive")
    if not (isinstance(word, (int, np.integer)) and 0 <= word < len(row)):
        raise MeasureError(f"map_error_lsb: word {word!r} is not one of the band's {len(row)}")
    step = math.log(row[-1] / row[0]) / (len(row) - 1)
    if step == 0:
        raise MeasureError("map_error_lsb: the band's fine word does not move the frequency")
    return float(math.log(f_run / row[word]) / abs(step))


def decay_lock(phases, period, ratio_max=0.9, settled=0.5e-12, rest_max=10e-12):
    """(locks, worst ratio, rest in s) of the edge phases (s) of one lock rung, one a pulse.

    A rung locks when its edge phase converges as a geometric decay: each move at most ratio_max
    of the move before, over every pulse of the rung, and the distance left after the last pulse
    at the last moves' worst ratio under rest_max. Through the edge of the locking range the moves
    first shrink and then grow again (the phase lingers where the correction nearly cancels the
    offset, then slips), so the rung must be long enough for the ratio to pass ratio_max there.
    A move under settled is the readout's own scatter and counts as settled; a move above it after
    a settled one is judged against settled. A move of half a period or more is a slip. The
    scatter reached 0.37 ps in a converged rung at slow at the benches' 12.5 ps step."""
    phases = np.asarray(phases, float)
    finite("decay_lock", phases, [period])
    if phases.ndim != 1 or len(phases) < 5:
        raise MeasureError(f"decay_lock: {phases.size} edge phases, at least 5 needed")
    if not period > 0:
        raise MeasureError(f"decay_lock: period {period!r} is not positive")
    moves = np.abs(np.diff(phases))
    if np.any(moves >= period / 2):
        return False, float("inf"), float("inf")
    ratios = np.where(moves[1:] < settled, 0.0, moves[1:] / np.maximum(moves[:-1], settled))
    worst = float(ratios.max())
    if moves[-1] < settled:
        rest = float(moves[-1])
    else:
        tail = float(ratios[-3:].max())
        rest = float(moves[-1] * tail / (1 - tail)) if tail < 1 else float("inf")
    return bool(worst <= ratio_max and rest < rest_max), worst, rest


def lock_ladder(rungs):
    """Lock range (the same unit as the offsets) reached by a ladder of rungs.

    rungs holds (nominal, [(offset, locks), ...]) with one pair a side, each offset as measured in
    the rung's own run. The ladder climbs while every side of a rung locks, and the range is the
    smallest measured offset magnitude of the last rung reached; 0 if the first rung fails."""
    reached = 0.0
    if not len(rungs):
        raise MeasureError("lock_ladder: no rungs")
    for nominal, sides in sorted(rungs, key=lambda rung: rung[0]):
        if len(sides) < 2:
            raise MeasureError(f"lock_ladder: rung {nominal} has {len(sides)} sides, two needed")
        offsets = [offset for offset, _ in sides]
        finite("lock_ladder", offsets)
        if min(offsets) > 0 or max(offsets) < 0:
            raise MeasureError(f"lock_ladder: rung {nominal} lies on one side only ({offsets})")
        if not all(locks for _, locks in sides):
            break
        reached = min(abs(offset) for offset in offsets)
    return reached


def sawtooth_scaled(spur_dbc, offset, target):
    """The spur (dBc) moved from the offset at which it was measured to the target offset by the
    sawtooth law: a residual offset alpha ramps the phase by 2 pi N alpha each reference period,
    so the sideband grows as alpha (20 log10 of their ratio). Only for a small correction: the
    offset must lie within 25 % of the target, on its side."""
    finite("sawtooth_scaled", [spur_dbc, offset, target])
    if target == 0 or not 0.75 <= offset / target <= 1.25:
        raise MeasureError(f"sawtooth_scaled: offset {offset:.4g} is not within 25 % of the target {target:.4g}")
    return float(spur_dbc + 20 * math.log10(target / offset))


def stretch_period(rising, stretches):
    """Mean period (s) of a clock over stretches [(start, stop), ...] of free running: each
    stretch's first to last edge inside it, summed over the stretches and divided by the cycles
    they hold, so that a kick inside a stretch counts as it moves the phase."""
    rising = np.asarray(rising, float)
    finite("stretch_period", rising)
    if not len(stretches):
        raise MeasureError("stretch_period: no stretches")
    span, cycles = 0.0, 0
    for start, stop in stretches:
        inside = rising[(rising >= start) & (rising <= stop)]
        if len(inside) < 4:
            raise MeasureError(f"stretch_period: {len(inside)} edges from {start:.6e} to {stop:.6e} s, at least 4 needed")
        periods = np.diff(inside)
        if periods.min() <= 0 or periods.max() > 1.5 * np.median(periods) or periods.min() < 0.5 * np.median(periods):
            raise MeasureError(f"stretch_period: an edge is missing or extra between {start:.6e} and {stop:.6e} s")
        span += inside[-1] - inside[0]
        cycles += len(inside) - 1
    return float(span / cycles)


def drift_levels(values, labels):
    """({label: level}, drift a reading, residual spread) of readings taken in turn, each the level
    of its label plus a drift linear in the reading's index. The spread is the residuals' standard
    deviation with the fit's degrees of freedom taken out; at least one reading more than the fit
    has unknowns is needed."""
    values = np.asarray(values, float)
    finite("drift_levels", values)
    names = sorted(set(labels), key=list(labels).index)
    if values.ndim != 1 or len(values) != len(labels):
        raise MeasureError(f"drift_levels: {values.size} readings for {len(labels)} labels")
    if len(values) <= len(names) + 1:
        raise MeasureError(f"drift_levels: {len(values)} readings cannot fit {len(names)} levels and a drift with a spread left")
    index = np.arange(len(values)) - (len(values) - 1) / 2
    design = np.column_stack([[1.0 if label == name else 0.0 for label in labels] for name in names] + [index])
    solution, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise MeasureError("drift_levels: the order of the readings does not separate the levels from the drift")
    residual = values - design @ solution
    spread = float(np.sqrt(np.sum(residual ** 2) / (len(values) - design.shape[1])))
    return {name: float(level) for name, level in zip(names, solution[:-1])}, float(solution[-1]), spread


def odd_part(plus, minus):
    """The part of a frequency (as a ratio to a fixed one) that changes sign with the offset:
    half the difference of the readings at +d and -d, relative to their mean."""
    finite("odd_part", [plus, minus])
    if not (plus > 0 and minus > 0):
        raise MeasureError(f"odd_part: frequency ratios {plus!r} and {minus!r} must be positive")
    return float((plus - minus) / (plus + minus))


def injection_phase(before, after, ref_edge, period, least=4):
    """(phase, gain) of one injection at ref_edge (s), both in output periods, from a free-running
    ring's rising edges before it and after it (the pulse's wake left out of both). A line of
    common period and one intercept a side is fitted to the edge times against their count; the
    phase is the earlier side's edge nearest the reference edge, positive when late, and the gain
    is how much earlier the later side's edges come (its edge nearest that one), within half a
    period. period is the ring's period as expected: every period read must lie within 5 % of it and
    their fit within 2 %."""
    before, after = np.asarray(before, float), np.asarray(after, float)
    finite("injection_phase", before, after, [ref_edge, period])
    if before.ndim != 1 or after.ndim != 1 or len(before) < least or len(after) < least:
        raise MeasureError(f"injection_phase: {before.size} edges before and {after.size} after, "
                           f"at least {least} each needed")
    if not period > 0:
        raise MeasureError(f"injection_phase: period {period!r} is not positive")
    if before[-1] >= ref_edge or after[0] <= ref_edge:
        raise MeasureError("injection_phase: the edges before and after do not lie on either side of the reference edge")
    for side in (before, after):
        steps = np.diff(side)
        if np.any(steps <= 0) or np.any(np.abs(steps / period - 1) > 0.05):
            raise MeasureError(f"injection_phase: an edge is missing, extra or out of order on one side, "
                               f"or the period is not {period:.6g} s within 5 %")
    counts = [np.arange(len(side)) for side in (before, after)]
    design = np.zeros((len(before) + len(after), 3))
    design[:, 0] = np.concatenate(counts)
    design[:len(before), 1] = 1
    design[len(before):, 2] = 1
    solution = np.linalg.lstsq(design, np.concatenate([before, after]), rcond=None)[0]
    fitted, start_b, start_a = (float(v) for v in solution)
    if abs(fitted / period - 1) > 0.02:
        raise MeasureError(f"injection_phase: the edges run at a period of {fitted:.6g} s, not {period:.6g} s")
    nearest_b = start_b + fitted * round((ref_edge - start_b) / fitted)
    nearest_a = start_a + fitted * round((nearest_b - start_a) / fitted)
    return float((nearest_b - ref_edge) / fitted), float((nearest_b - nearest_a) / fitted)


def response_error_pct(tran, model, tran_base, model_base, step):
    """Largest difference of the model's edge-phase response from the transistor run's, in
    percent of the step: each response is its edge phases (s, one an injection, the same
    injections) less its own base phase, and step is the transistor run's (s)."""
    tran, model = np.asarray(tran, float), np.asarray(model, float)
    finite("response_error_pct", tran, model, [tran_base, model_base, step])
    if tran.ndim != 1 or tran.shape != model.shape or len(tran) < 2:
        raise MeasureError(f"response_error_pct: the runs give {tran.shape} and {model.shape} edge phases, "
                           "two or more of each needed, one for one")
    if step == 0:
        raise MeasureError("response_error_pct: a step of zero normalises nothing")
    return float(np.max(np.abs((model - model_base) - (tran - tran_base))) / abs(step) * 100)


def chain_delay(stages, end):
    """Delay (s) through a chain of stages to an output edge at end: stages holds each stage's
    crossing times, input first, and the walk goes back from end to each earlier stage's last
    crossing before the later one's, so that every stage's own delay must stay under its input's
    half period."""
    if len(stages) < 1:
        raise MeasureError("chain_delay: no stage")
    finite("chain_delay", [end])
    t = end
    for k, crossings in enumerate(reversed(stages)):
        crossings = np.asarray(crossings, float)
        if crossings.ndim != 1:
            raise MeasureError(f"chain_delay: stage {len(stages) - k - 1}'s crossings are not one list")
        finite("chain_delay", crossings)
        earlier = crossings[crossings < t]
        if not len(earlier):
            raise MeasureError(f"chain_delay: stage {len(stages) - k - 1} has no crossing before {t:.6e} s")
        t = float(earlier[-1])
    return float(end - t)


def pulse_phases(rising, pulses, period, start, wake, least=4):
    """The edge phase (output periods, positive = late) of a clock before each pulse at the times
    pulses: a line of the edges from start (the first) or the wake after the pulse before, up to
    the pulse, and its edge nearest the pulse, as injection_phase reads it."""
    rising, pulses = np.asarray(rising, float), np.asarray(pulses, float)
    finite("pulse_phases", rising, pulses, [period, start, wake])
    if np.any(np.diff(pulses) <= wake):
        raise MeasureError("pulse_phases: the pulses do not ascend with a wake between them")
    phases = []
    for k, t in enumerate(pulses):
        begin = start if k == 0 else pulses[k - 1] + wake
        before = rising[(rising >= begin) & (rising < t)]
        if len(before) < least:
            raise MeasureError(f"pulse_phases: {len(before)} edges before the pulse at {t:.6e} s, at least {least} needed")
        steps = np.diff(before)
        if np.any(np.abs(steps / period - 1) > 0.05):
            raise MeasureError(f"pulse_phases: an edge is missing or extra before the pulse at {t:.6e} s")
        fitted, first = np.polyfit(np.arange(len(before)), before, 1)
        nearest = first + fitted * round((t - first) / fitted)
        phases.append((nearest - t) / fitted)
    return np.array(phases)


def settling_tau(rising, step_time, start, stop, period, least=8):
    """(tau in s, relative frequency step, rms residual in s) of a clock whose frequency settles
    to a new value with one time constant after step_time. A line fitted to the rising edges from
    start up to step_time gives the edges the old period would have placed; each later edge up to
    stop lies d = -r (s - tau (1 - exp(-s / tau))) from its place, s the time since the step and r
    the frequency's relative step. tau is fitted by least squares to d, with r at each tau the one
    that gives the slope of d over the last quarter of the run after the step, so that the new
    frequency is the one the clock settles to and not a free parameter that absorbs a delay or a
    kick. period is the clock's period as expected: every period read must lie within 5 % of it.
    A tau at either end of the search (a quarter period to the time after the step), one that
    leaves more than a tenth of the step at the last quarter, or a step under ten times the fit's
    residual is no reading."""
    rising = np.asarray(rising, float)
    finite("settling_tau", rising, [step_time, start, stop, period])
    if rising.ndim != 1:
        raise MeasureError("settling_tau: the edges are not one list")
    if not (period > 0 and start < step_time < stop):
        raise MeasureError(f"settling_tau: the window {start:.6e} to {stop:.6e} s does not hold the step at "
                           f"{step_time:.6e} s, or the period {period!r} is not positive")
    inside = rising[(rising >= start) & (rising <= stop)]
    steps = np.diff(inside)
    if np.any(steps <= 0) or np.any(np.abs(steps / period - 1) > 0.05):
        raise MeasureError(f"settling_tau: an edge is missing, extra or out of order, or the period is not "
                           f"{period:.6g} s within 5 %")
    before, after = inside[inside < step_time], inside[inside >= step_time]
    if len(before) < least or len(after) < 4 * least:
        raise MeasureError(f"settling_tau: {len(before)} edges before the step and {len(after)} after, "
                           f"at least {least} and {4 * least} needed")
    old, first = np.polyfit(np.arange(len(before)), before, 1)
    deviation = after - (first + old * np.arange(len(before), len(inside)))
    since = after - step_time
    tail = since >= 0.75 * (stop - step_time)
    slope = np.polyfit(since[tail], deviation[tail], 1)[0]

    def solve(tau):
        shape = since - tau * (1 - np.exp(-since / tau))
        r = -slope / np.polyfit(since[tail], shape[tail], 1)[0]
        return float(np.sum((deviation + r * shape) ** 2)), float(r)

    taus = np.geomspace(period / 4, stop - step_time, 1201)
    costs = np.array([solve(tau)[0] for tau in taus])
    best = int(np.argmin(costs))
    if best in (0, len(taus) - 1):
        raise MeasureError(f"settling_tau: the best time constant lies at the search's end ({taus[best]:.3e} s): "
                           "the settling is not resolved between a quarter period and the run after the step")
    # golden section between the grid's neighbours
    low, high = np.log(taus[best - 1]), np.log(taus[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        if solve(math.exp(a))[0] < solve(math.exp(b))[0]:
            high = b
        else:
            low = a
    tau = math.exp(0.5 * (low + high))
    cost, r = solve(tau)
    rms = math.sqrt(cost / len(after))
    if math.exp(-since[tail][0] / tau) > 0.1:
        raise MeasureError(f"settling_tau: a time constant of {tau:.3e} s leaves more than a tenth of the step "
                           "at the run's last quarter")
    if abs(r) * since[-1] < 10 * rms:
        raise MeasureError(f"settling_tau: the step moves the last edge {abs(r) * since[-1]:.3g} s, not ten times "
                           f"the fit's residual {rms:.3g} s: no step to read")
    return tau, r, rms


def _powerup_ports(name, t, ports, since):
    """(t, isig_m, ilat_m, isig_r, ilat_r, fine) checked: one time axis, finite, the enable inside
    the run, every current positive at the end, and the main's fine part above the replica's."""
    if len(ports) != 4:
        raise MeasureError(f"{name}: four port currents needed (isig_m, ilat_m, isig_r, ilat_r), got {len(ports)}")
    t = np.asarray(t, float)
    currents = [np.asarray(p, float) for p in ports]
    finite(name, t, *currents, [since])
    if t.ndim != 1 or any(c.shape != t.shape for c in currents):
        raise MeasureError(f"{name}: the currents and the time axis differ in shape")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: time is not strictly increasing")
    if not t[0] <= since < t[-1]:
        raise MeasureError(f"{name}: the enable at {since:.6e} s lies outside the run ({t[0]:.6e} to {t[-1]:.6e} s)")
    if any(c[-1] <= 0 for c in currents):
        raise MeasureError(f"{name}: a port current is not positive at the run's end")
    isig_m, ilat_m, isig_r, ilat_r = currents
    fine = (ilat_r - ilat_m) + (isig_m - isig_r)
    if fine[-1] <= 0:
        raise MeasureError(f"{name}: the main's fine part does not exceed the replica's at the end "
                           "(main at word 4095 and replica at word 0 expected)")
    return t, isig_m, ilat_m, isig_r, ilat_r, fine


def powerup_share(t, ports, since, step=0.25e-6):
    """(times from since, share) of the fine sinks' current over its value at the run's end, on an
    even grid of step seconds from the enable at since to the run's end. ports are the rings' input
    currents (isig_m, ilat_m, isig_r, ilat_r) with both rings in one band, the main's word at 4095
    and the replica's at 0, so that main minus replica is the fine part alone."""
    t, *_, fine = _powerup_ports("powerup_share", t, ports, since)
    if not step > 0:
        raise MeasureError(f"powerup_share: the grid step {step!r} is not positive")
    grid = np.arange(0.0, t[-1] - since, step)
    return grid, np.interp(grid + since, t, fine / fine[-1])


def powerup_settle(t, ports, since, words=4095, span=10e-6, drift=0.25):
    """Seconds from the enable at since until both rings' splits x = ilat / (isig + ilat) stay within
    one fine LSB of their values at the run's end, the later of the two. An LSB of a ring's split is
    its fine part (half of main minus replica, over words) over its total at the end. A split that
    moved by more than drift LSB over the last span seconds had not settled, and gives no figure."""
    t, isig_m, ilat_m, isig_r, ilat_r, fine = _powerup_ports("powerup_settle", t, ports, since)
    if not (words > 0 and span > 0 and drift > 0):
        raise MeasureError("powerup_settle: words, span and drift must be positive")
    if t[-1] - span < since:
        raise MeasureError(f"powerup_settle: the run ends within {span:.3g} s of the enable")
    late = np.searchsorted(t, t[-1] - span)
    worst = 0.0
    for sig, lat in ((isig_m, ilat_m), (isig_r, ilat_r)):
        total = sig + lat
        x = np.divide(lat, total, out=np.zeros_like(lat), where=total > 0)
        lsb = 0.5 * fine[-1] / words / total[-1]
        error = np.abs(x - x[-1]) / lsb
        if error[late:].max() > drift:
            raise MeasureError(f"powerup_settle: a split still moved {error[late:].max():.3g} LSB over the run's "
                               f"last {span:.3g} s: not settled")
        outside = np.flatnonzero((error > 1.0) & (t >= since))
        if not len(outside):
            continue
        k = outside[-1]
        # the crossing of one LSB between the last sample outside and the next
        a, b = error[k], error[k + 1]
        worst = max(worst, t[k] + (a - 1.0) / (a - b) * (t[k + 1] - t[k]) - since)
    return worst
