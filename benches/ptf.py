"""The injection's phase transfer function on transistors: benches/inject_ring.sp (the main ring
with its pulse generator, reference buffer, DAC and bias), single pulses into the free-running
ring through the chip's refin, each read from the ring's phase before and after it.

The first run spaces its pulses by random fractions of a period, so that their phases spread over
the period. A second run, identical up to its first pulse, places each pulse from the first run's
free phase and its measured gains into the widest gaps left.
"""

import os
import sys

import numpy as np

from common import plain_deck
import edges
import maps
from measure import MeasureError, injection_phase

START = 4e-9          # the ring runs free from its operating point by then
FIRST = 7e-9          # first reference edge
SPACING = 4e-9        # least time from one pulse to the next
WAKE = 2e-9           # the ring's recovery after a pulse, left out of both readings
FALL = 1e-9           # the reference falls inside the wake
EDGE = 100e-12        # the reference's rise and fall
EDGE_ORDER = 3
SEED = 1
MERGE = 0.002         # output periods, 0.6 ps at 3.2 GHz


def write_schedule(b, pulses, tstop):
    """inject_schedule.sp: the reference rising at each pulse time and falling FALL later,
    through the deck's 50 ohm, and the injection enabled throughout."""
    vddl = b.vddl
    points = ["0 0"]
    for t in pulses:
        points += [f"{t - EDGE / 2:.9g} 0", f"{t + EDGE / 2:.9g} {vddl:.4g}",
                   f"{t + FALL - EDGE / 2:.9g} {vddl:.4g}", f"{t + FALL + EDGE / 2:.9g} 0"]
    with open(b.path("inject_schedule.sp"), "w") as handle:
        handle.write(f"Vra ra vss PWL({' '.join(points)})\nVd_inj dinj vss 0\n")
    return tstop


def readings(rise, pulses, tstop, period):
    """[(phase, gain)] of each pulse, from the edges between the pulses' wakes."""
    bounds = [START] + [t + WAKE for t in pulses]
    ends = list(pulses) + [tstop]
    got = []
    for k, t in enumerate(pulses):
        before = rise[(rise >= bounds[k]) & (rise < ends[k])]
        after = rise[(rise >= bounds[k + 1]) & (rise < ends[k + 1])]
        got.append(injection_phase(before, after, t, period))
    return got


def first_pulses(count, period, seed=SEED):
    """Pulse times a whole number of periods plus a random fraction apart (fixed seed). The ring's
    phase at a pulse is its phase at the one before, less that pulse's gain, plus the fraction:
    with each fraction drawn afresh the phases spread over the period whatever the gains, where a
    fixed fraction let the pulses settle into a short cycle of a few phases."""
    fractions = np.random.default_rng(seed).uniform(0, 1, count - 1)
    spacing = np.ceil(SPACING / period) * period + fractions * period
    return FIRST + np.concatenate([[0.0], np.cumsum(spacing)])


def gap_targets(phases, count):
    """count phases (output periods, -0.5..0.5), each the middle of the widest gap on the circle
    left by the phases read and the targets chosen before it."""
    taken = sorted(((p + 0.5) % 1.0) - 0.5 for p in phases)
    if not taken:
        raise MeasureError("gap_targets: no phase read")
    targets = []
    for _ in range(count):
        ring = sorted(taken)
        gaps = [((ring[(k + 1) % len(ring)] - ring[k]) % 1.0 or 1.0, ring[k]) for k in range(len(ring))]
        width, start = max(gaps)
        middle = ((start + width / 2 + 0.5) % 1.0) - 0.5
        targets.append(middle)
        taken.append(middle)
    return targets


def periodic_gain(points):
    """The gain (output periods) at any phase, linear between the points read, periodic in 1."""
    phi = np.array([p for p, _ in points])
    gain = np.array([g for _, g in points])
    order = np.argsort(phi)
    phi, gain = phi[order], gain[order]
    phi = np.concatenate([phi - 1, phi, phi + 1])
    gain = np.concatenate([gain, gain, gain])
    return lambda p: float(np.interp(((p + 0.5) % 1.0) - 0.5, phi, gain))


def placed_pulses(free_start, period, targets, gain):
    """Pulse times that put the ring's edge phase at each target, the ring's edges at free_start
    plus whole periods before the first pulse and moved earlier by each pulse's expected gain."""
    start, last, pulses = free_start, FIRST - SPACING, []
    for target in targets:
        n = np.ceil((last + SPACING + target * period - start) / period)
        t = start + n * period - target * period
        pulses.append(float(t))
        start -= gain(target) * period
        last = t
    return np.array(pulses)


OPTIONS = ".option method=trap klu"


def run(b, band, word, pulses, name, tmax):
    """(rising edges, the free line's period and first edge before the first pulse, readings)."""
    tstop = pulses[-1] + WAKE + 2.2e-9
    write_schedule(b, pulses, tstop)
    values = dict(band=band, fine=word, pw=0, tmax=tmax, tstop=f"{tstop:.9g}")
    # breakpoints closer than 1 ps merged: a pulse's edge 0.04 ps past a time point stopped the
    # model bench's second run at cold on a time step too small
    deck = maps.replace_once(plain_deck("inject_ring", **values), OPTIONS, OPTIONS + " minbreak=1e-12")
    b.run_from_op(name, deck, "single injections into the free-running main")
    w = edges.read_wrdata(b.path("inject_ring.dat"))
    os.replace(b.path("inject_ring.dat"), b.path(f"{name}.dat"))
    rise = edges.clean_rising(w["time"], w["v(outp)"] - w["v(outn)"], order=EDGE_ORDER)
    free = rise[(rise >= START) & (rise < pulses[0])]
    if len(free) < 4:
        sys.exit(f"{b.name}: the main gave {len(free)} edges before the first pulse; see {b.path(name + '.log')}")
    period, start = np.polyfit(np.arange(len(free)), free, 1)
    return period, start, readings(rise, pulses, tstop, period)


def measure(b, band, word, period, count=12, second=True, tmax="12.5p"):
    """[(phase, gain)] sorted by phase, output periods: count pulses in a first run and, with
    second, count more placed into its gaps. period is the ring's expected period, which spaces
    the first run's pulses; every reading takes the period of the ring's own free run."""
    fitted, start, points = run(b, band, word, first_pulses(count, period), "ptf1", tmax)
    b.figure("ptf_free_offset_pct", (period / fitted - 1) * 100)
    if second:
        targets = gap_targets([p for p, _ in points], count)
        pulses = placed_pulses(start, fitted, targets, periodic_gain(points))
        _, _, more = run(b, band, word, pulses, "ptf2", tmax)
        for target, (phase, _) in zip(targets, more):
            print(f"# ptf placed pulse: phase aimed {target:+.4f}, read {phase:+.4f} periods")
        points += more
    points.sort()
    for phase, gain in points:
        print(f"# ptf point: phase {phase:+.4f} periods, gain {gain:+.4f} periods")
    return merged(points)


def merged(points, within=MERGE):
    """Sorted (phase, gain) points with each run of phases closer than within to the one before
    replaced by their mean: a pulse sequence that settles into a cycle reads the same phases again,
    and two readings a hair apart would give the model a slope of their scatter alone."""
    groups = []
    for point in sorted(points):
        if groups and point[0] - groups[-1][-1][0] < within:
            groups[-1].append(point)
        else:
            groups.append([point])
    return [tuple(np.mean(group, axis=0)) for group in groups]
