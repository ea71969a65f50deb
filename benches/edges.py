import os
import warnings
from typing import NamedTuple

import numpy as np

from measure import MeasureError, finite, free_offset, windowed

LOCK_BAND = 2e-12
LOCK_WINDOW = 20
LOCK_TREND = 0.5e-12


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames: {name: array}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise MeasureError(f"{path}: empty, no vector names")
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(handle, ndmin=2)
        except ValueError:
            data = None
    if data is None:
        diagnose(path, len(names))
    if data.shape[0] == 0:
        raise MeasureError(f"{path}: vector names but no rows")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise MeasureError(f"{path}: row {row + 1} holds a non-finite value")
    return {name: data[:, k] for k, name in enumerate(names)}


def diagnose(path, columns):
    """Raise on the first row of a wrdata file that loadtxt could not read."""
    with open(path) as handle:
        lines = [line.split() for line in handle.readlines()[1:] if line.strip()]
    for k, row in enumerate(lines):
        if len(row) != columns:
            ending = " (the file ends mid-row)" if k == len(lines) - 1 else ""
            raise MeasureError(f"{path}: row {k + 1} has {len(row)} columns against {columns} names{ending}")
        try:
            [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path}: row {k + 1} holds no number: {' '.join(row)}") from None
    raise MeasureError(f"{path}: unreadable")


def crossings(t, v, level=0.0, rising=True, order=1):
    """Times at which v crosses level (rising or falling), by linear interpolation between samples,
    or (order 3) on the cubic through the two samples either side of each crossing."""
    a, b = v[:-1] - level, v[1:] - level
    hits = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    times = t[hits] + (t[hits + 1] - t[hits]) * (-a[hits]) / (b[hits] - a[hits])
    if order == 1:
        return times
    if order != 3:
        raise MeasureError(f"crossings: order {order}, not 1 or 3")
    inner = (hits >= 1) & (hits + 2 < len(t))
    k = hits[inner]
    if len(k):
        times[inner] = cubic_roots(t, v - level, k)
    return times


def cubic_roots(t, y, k):
    """The zero of the cubic through samples k - 1 to k + 2 that lies between samples k and k + 1,
    where y changes sign, by bisection (the cubic passes through both ends of that interval)."""
    x = [t[k + j] - t[k] for j in (-1, 0, 1, 2)]
    f = [y[k + j] for j in (-1, 0, 1, 2)]
    d1 = [(f[j + 1] - f[j]) / (x[j + 1] - x[j]) for j in range(3)]
    d2 = [(d1[j + 1] - d1[j]) / (x[j + 2] - x[j]) for j in range(2)]
    d3 = (d2[1] - d2[0]) / (x[3] - x[0])

    def cubic(s):
        return f[0] + (s - x[0]) * (d1[0] + (s - x[1]) * (d2[0] + (s - x[2]) * d3))

    low, high = np.zeros(len(k)), x[2].copy()
    rising = f[2] > f[1]
    for _ in range(50):
        middle = 0.5 * (low + high)
        above = (cubic(middle) >= 0) == rising
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return t[k] + 0.5 * (low + high)


def clean_rising(t, v, frac=0.3, order=1):
    """Rising zero crossings of a clock v that count as edges: v must have been below -h since the
    last edge and reach +h after it (h = frac x its amplitude), so that a glitch near zero (the
    injection's notch on the output) is no edge. order as in crossings."""
    h = frac * 0.5 * (np.percentile(v, 99) - np.percentile(v, 1))
    zeros = crossings(t, v, 0.0, order=order)
    ups, downs = crossings(t, v, h), crossings(t, v, -h, rising=False)
    found = []
    marks = np.concatenate([ups, downs])
    kinds = np.concatenate([np.ones(len(ups)), -np.ones(len(downs))])
    order = np.argsort(marks)
    armed = bool(v[0] < -h)
    for m, kind in zip(marks[order], kinds[order]):
        if kind < 0:
            armed = True
        elif armed:
            before = zeros[zeros <= m]
            if len(before):
                found.append(before[-1])
            armed = False
    return np.array(found)


def edge_phases(ref_edges, out_rising, period):
    """Edge phase (s) at each reference edge: first output rising crossing after it, unwrapped."""
    phases = []
    for edge in ref_edges:
        after = out_rising[out_rising >= edge]
        if not len(after):
            break
        phase = after[0] - edge
        if phases:
            phase -= period * round((phase - phases[-1]) / period)
        phases.append(phase)
    return np.array(phases)


class Lock(NamedTuple):
    final: float
    settle: int
    hold: int
    trend_ps: float
    steady: bool


def lock_settling(phases, band=LOCK_BAND, window=LOCK_WINDOW, trend_bound=LOCK_TREND):
    """Lock criterion on the edge phase (s) at each injection.

    The final value is the mean over the last `window` injections. The run settles at the first
    injection after which every edge phase stays within band of it, and holds from there to the
    end. A trend across the window above trend_bound is no lock: steady is then false, settle
    the whole length and hold 0."""
    phases = np.asarray(phases, float)
    if window < 4:
        raise MeasureError(f"lock criterion: a window of {window} injections holds no trend")
    if phases.ndim != 1 or len(phases) < window + 1:
        raise MeasureError(f"lock criterion: {phases.size} edge phases, at least {window + 1} needed "
                           f"(a window of {window} and one injection before it)")
    finite("lock criterion", phases)
    tail = phases[-window:]
    final = float(np.mean(tail))

    # the line is fitted to the means of adjacent pairs, because a period-2 alternation (the
    # injection near period doubling) is no drift
    pairs = tail[len(tail) % 2:].reshape(-1, 2).mean(axis=1)
    slope = np.polyfit(2 * np.arange(len(pairs)) + 0.5, pairs, 1)[0]
    trend = float(slope * window)
    if abs(trend) > trend_bound:
        return Lock(final, len(phases), 0, trend * 1e12, False)

    outside = np.flatnonzero(np.abs(phases - final) > band)
    settle = int(outside[-1] + 1) if len(outside) else 0
    return Lock(final, settle, len(phases) - settle, trend * 1e12, True)


def settling(phases, band=LOCK_BAND, tail=LOCK_WINDOW):
    """(final phase, settle, hold) of lock_settling, with tail as its window."""
    result = lock_settling(phases, band, tail)
    return result.final, result.settle, result.hold


class Swing(NamedTuple):
    single: float
    differential: float
    cycles: int


def output_swing(t, vp, vn, vss, start, stop):
    """Smallest swing of a differential output over the whole cycles from start to stop, each
    cycle bounded by rising crossings of vp - vn: the single-ended figure is the smaller of vp's
    and vn's peak-to-peak against the chip's vss, the differential figure that of vp - vn."""
    t, vp = windowed("output_swing", t, vp, start, stop)
    vn, vss = (windowed("output_swing", t, v, start, stop)[1] for v in (vn, vss))
    p, n = vp - vss, vn - vss
    bounds = clean_rising(t, p - n)
    bounds = bounds[(bounds >= start) & (bounds <= stop)]
    if len(bounds) < 3:
        raise MeasureError(f"output_swing: {max(len(bounds) - 1, 0)} whole cycles from {start:.6e} to "
                           f"{stop:.6e} s, at least 2 needed")
    single, diff = [], []
    for a, b in zip(bounds[:-1], bounds[1:]):
        s = (t >= a) & (t <= b)
        if np.count_nonzero(s) < 4:
            raise MeasureError(f"output_swing: {np.count_nonzero(s)} time points in the cycle at {a:.6e} s")
        single.append(min(np.ptp(p[s]), np.ptp(n[s])))
        diff.append(np.ptp((p - n)[s]))
    return Swing(float(min(single)), float(min(diff)), len(single))


def geometric_final(phases, most=0.9):
    """The value a converging sequence of edge phases (s) tends to: the last phase plus the rest of
    a geometric series of its last two moves where they shrink in one direction by a ratio under
    most, and the last phase itself otherwise."""
    phases = np.asarray(phases, float)
    if phases.ndim != 1 or len(phases) < 3:
        raise MeasureError(f"geometric_final: {phases.size} edge phases, at least 3 needed")
    finite("geometric_final", phases)
    before, last = np.diff(phases)[-2:]
    if before == 0 or not 0 < last / before < most:
        return float(phases[-1])
    ratio = last / before
    return float(phases[-1] + last * ratio / (1 - ratio))


def clock_resolution(t, v, windows, frequency, order=3, seed=11):
    """Largest error (relative) of free_offset on a synthetic clock of known frequency read over
    windows at the time points t of a run, with order as in crossings. The clock has v's amplitude
    and its slope at the crossings (a tanh of a sine, sharpened to match), so that the
    interpolation between t's points errs as it does on v. Four starting phases of a fixed seed."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    finite("clock_resolution", t, v, [frequency])
    amplitude = 0.5 * (np.percentile(v, 99) - np.percentile(v, 1))
    zeros = crossings(t, v, 0.0)
    if not amplitude > 0 or len(zeros) < 8:
        raise MeasureError("clock_resolution: no clock to match")
    k = np.searchsorted(t, zeros)
    slope = float(np.median((v[k] - v[k - 1]) / (t[k] - t[k - 1])))
    omega = 2 * np.pi * frequency
    # a tanh(s sin)/tanh(s) has slope amplitude omega s / tanh(s) at its zero crossings
    target, low, high = slope / (amplitude * omega), 1e-6, 50.0
    if target <= 1:
        sharpness = 1e-6
    else:
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if middle / np.tanh(middle) < target else (low, middle)
        sharpness = 0.5 * (low + high)
    worst = 0.0
    for phase in np.random.default_rng(seed).uniform(0, 2 * np.pi, 4):
        clock = amplitude * np.tanh(sharpness * np.sin(omega * t + phase)) / np.tanh(sharpness)
        rising = clean_rising(t, clock, order=order)
        for start, stop in windows:
            worst = max(worst, abs(free_offset(rising, start, stop, frequency)))
    return worst
