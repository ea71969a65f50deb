"""Edge timing of the loop benches: crossings, the edge phase at each injection, and settling.

The lock criterion of the specification's lock row: the edge phase at each injection is the time of
the output's first rising crossing after that reference edge, less the reference edge's time,
unwrapped by whole output periods; its final value is the mean of the last five injections; the
loop has settled at the first injection after which every edge phase stays within 2 ps of the
final value.
"""

import numpy as np


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames: {name: array}."""
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names):
        raise SystemExit(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {name: data[:, k] for k, name in enumerate(names)}


def crossings(t, v, level=0.0, rising=True):
    """Times at which v crosses level (rising or falling), by linear interpolation between samples."""
    a, b = v[:-1] - level, v[1:] - level
    hits = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[hits] + (t[hits + 1] - t[hits]) * (-a[hits]) / (b[hits] - a[hits])


def clean_rising(t, v, frac=0.3):
    """Rising zero crossings of a clock v that count as edges: v must have been below -h since the
    last edge and reach +h after it (h = frac x its amplitude), so that a glitch near zero (the
    injection's notch on the output) is no edge."""
    h = frac * 0.5 * (np.percentile(v, 99) - np.percentile(v, 1))
    zeros = crossings(t, v, 0.0)
    ups, downs = crossings(t, v, h), crossings(t, v, -h, rising=False)
    found, k_up, last_down = [], 0, -np.inf
    marks = np.concatenate([ups, downs])
    kinds = np.concatenate([np.ones(len(ups)), -np.ones(len(downs))])
    order = np.argsort(marks)
    armed = False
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
        if phases:  # unwrap by whole output periods towards the previous injection's phase
            phase -= period * round((phase - phases[-1]) / period)
        phases.append(phase)
    return np.array(phases)


def settling(phases, band=2e-12, tail=5):
    """(final phase, injections until every later one stays within band, injections at the end within band)."""
    final = float(np.mean(phases[-tail:]))
    off = np.abs(phases - final) > band
    bad = np.nonzero(off)[0]
    settle = int(bad[-1] + 1) if len(bad) else 0
    hold = int(len(phases) - settle)
    return final, settle, hold
