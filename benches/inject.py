"""Inject bench: the main ring locked by the pulse generator at N = 32.

The ring's code stays fixed in each run and the reference's period sets the offset: a step of the
fine word kicks the ring through the DAC for several nanoseconds, which a chain of short segments
cannot wait out. Every offset is taken against the ring's own periods between pulses in the same
run.
"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Bench, plain_deck  # noqa: E402
import edges  # noqa: E402
import maps  # noqa: E402
from measure import (MeasureError, decay_lock, drift_levels, free_offset, lock_ladder, odd_part,  # noqa: E402
                     sawtooth_scaled, spectrum_spur, stretch_period)

N, FREF = 32, 100e6
F0 = N * FREF
T0 = 1 / F0
PW = 0                          # pulse width code 00: about one and a half to two stage delays at 3.2 GHz
TMAX = "12.5p"                  # every run of this bench
T1 = 10e-9                      # first reference edge; the rings start from their operating point at 0
EDGE = 100e-12                  # the reference's rise and fall
WAKE = 2e-9                     # the ring's recovery after a pulse, left out of the free periods
WINDOW_DELAY = 1e-9             # a spur window starts and ends this long after a pulse
LOCK_REST = 10e-12              # a rung locks when its edge phase decays geometrically with no more than this to go

# (tag, offset, pulses): the spur is read over the period that ends with a segment's last pulse, a
# lock rung is judged on all its edge phases. A segment's pulses let the edge phase settle from the
# segment before, the first from the ring's free start. A rung of nine pulses shows its moves
# growing again where the range falls 0.01 % short of it (eight pulses, 0.015 %), and sits 0.02 %
# above its nominal offset so that it stays above it as read in the run (at fast the ring ran
# 136 ppm slower between pulses than in the calibration). Offsets are taken against the ring's own
# periods between pulses over the whole chain: a free reading after the pulses stop ran 100 ppm
# fast while the ring recovered from the pulse generator's disable.
CHAIN = [("zero", 0.0, 5), ("goal_p", 0.0003, 3), ("spur_p", 0.0006, 4), ("lock_p6", 0.0062, 9),
         ("lock_p8", 0.0082, 8), ("goal_m", -0.0003, 5), ("spur_m", -0.0006, 4), ("lock_m6", -0.0062, 9),
         ("lock_m8", -0.0082, 8)]
RUNGS = ((0.6, "lock_p6", "lock_m6"), (0.8, "lock_p8", "lock_m8"))
SPURS = (("spur", 0.0006, "spur_p", "spur_m"), ("spur_goal", 0.0003, "goal_p", "goal_m"))
EDGE_ORDER = 3                  # cubic crossings: the ring's differential output is near a sine

# the replica's offset from the locked main, set by the reference, one reference period each, in an
# order whose mirror image swaps each sign, so that a drift linear in time falls out of every odd
# part and the fit of levels and drift has three readings to spare for the readings' spread
PULL = [0.001, 0.0003, -0.0003, -0.001, -0.001, -0.0003, 0.0003, 0.001]
PULL_LEAD = 20e-9               # from the rings' start to the first reading, two reference periods
PULL_RESOLUTION = 10e-6         # the readings' resolution the odd part needs against its 50 ppm
PULL_OFFSET_TOLERANCE = 0.25    # of d, the replica's offset from the locked main at each d


def reference(b, periods, inj_off=None, tstop=None, first=T1):
    """inject_schedule.sp: the reference source's PWL, its first rising edge at first and then one
    edge a period, and the input of inj_en's inverter, high (inj_en low) from inj_off on. Returns
    the rising edges' times."""
    vddl = b.vddl
    rising = first + np.concatenate([[0.0], np.cumsum(periods)])
    points = ["0 0"]
    for t, period in zip(rising[:-1], periods):
        half = t + period / 2
        points += [f"{t - EDGE / 2:.7g} 0", f"{t + EDGE / 2:.7g} {vddl:.4g}",
                   f"{half - EDGE / 2:.7g} {vddl:.4g}", f"{half + EDGE / 2:.7g} 0"]
    lines = [f"Vra ra vss PWL({' '.join(points)})" if len(periods) else "Vra ra vss 0"]
    if inj_off == 0:
        lines.append(f"Vd_inj dinj vss {vddl:.4g}")
    elif inj_off is not None:
        lines.append(f"Vd_inj dinj vss PWL(0 0 {inj_off:.7g} 0 {inj_off + 50e-12:.7g} {vddl:.4g} {tstop:.7g} {vddl:.4g})")
    with open(b.path("inject_schedule.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return rising


def calibrate(b):
    """(band, word, free frequency): a code near 3.2 GHz, and the main's frequency at it in its
    own deck, injection off, at the bench's step."""
    dmap = maps.BandMap(b)
    xlo, xhi = dmap.span()
    xs = list(np.linspace(xlo, xhi, 4))
    f_m, _, _ = maps.ring_freqs(b, dmap, xs, "law", tmax=TMAX)
    band, word = dmap.code_for("m", maps.split_for(xs, f_m, F0))

    # The reference is held low: each of its edges moves the ring's phase by up to about 0.6 ps,
    # by an amount that depends on where in the ring's cycle it falls, so a free frequency read
    # over a few reference periods with the reference running scatters by about 100 ppm.
    reading = (11e-9, 21e-9)
    tstop = reading[1] + 0.3e-9
    reference(b, [], inj_off=0.0, tstop=tstop)
    values = dict(band=band, fine=word, pw=PW, tmax=TMAX, tstop=f"{tstop:.4g}")
    b.run_from_op("cal", plain_deck("inject_ring", **values), "the main at its code, injection off")
    w = edges.read_wrdata(b.path("inject_ring.dat"))
    rise = edges.clean_rising(w["time"], w["v(obp_m)"] - w["v(obn_m)"])
    f_cal = F0 * (1 + free_offset(rise, *reading, F0))
    b.figure("band_3g2", band)
    b.figure("word_3g2", word)
    b.figure("cal_offset_pct", (f_cal / F0 - 1) * 100)
    return band, word, f_cal


def rung_ladder(phases, offsets, period=T0):
    """(lock range in %, {tag: (locks, worst ratio, rest)}) of the lock rungs, from each rung's edge
    phases (s) and offset as read in the run, through decay_lock and lock_ladder."""
    verdicts = {tag: decay_lock(phases[tag], period, rest_max=LOCK_REST)
                for _, plus, minus in RUNGS for tag in (plus, minus)}
    ladder = [(nominal, [(offsets[tag], verdicts[tag][0]) for tag in (plus, minus)])
              for nominal, plus, minus in RUNGS]
    return lock_ladder(ladder) * 100, verdicts


def spur_figures(raw, offsets):
    """{name: dBc}: each spur segment's spur moved from the offset read in the run to its row's
    target by the sawtooth law (sawtooth_scaled, as TAG), and each row's worse sign of them (as
    its name), with the worse sign of the raw spurs beside it (as name_raw). A segment too far from
    its target for the law gives None, and so does its row, with the reason under name_missed."""
    found = {}
    for name, target, plus, minus in SPURS:
        missed = []
        for tag, sign in ((plus, 1), (minus, -1)):
            try:
                found[tag] = sawtooth_scaled(raw[tag], offsets[tag], sign * target)
            except MeasureError as far:
                found[tag] = None
                missed.append(f"{tag}: {far}")
        found[name] = None if missed else max(found[plus], found[minus])
        if missed:
            found[f"{name}_missed"] = "; ".join(missed)
        found[f"{name}_raw"] = max(raw[plus], raw[minus])
    return found


def chain(b, band, word, f_cal):
    periods, segments = [], []
    for tag, alpha, pulses in CHAIN:
        segments.append((tag, alpha, len(periods), pulses))
        periods += [N * (1 + alpha) / f_cal] * pulses
    last_pulse = T1 + sum(periods[:-1])
    tstop = last_pulse + 2e-9
    ref_edges = reference(b, periods, inj_off=last_pulse + 0.6e-9, tstop=tstop)
    values = dict(band=band, fine=word, pw=PW, tmax=TMAX, tstop=f"{tstop:.7g}")
    b.run_from_op("chain", plain_deck("inject_ring", **values), "the main through a chain of reference periods")

    w = edges.read_wrdata(b.path("inject_ring.dat"))
    t = w["time"]
    ring_out = w["v(obp_m)"] - w["v(obn_m)"]
    chip_out = w["v(outp)"] - w["v(outn)"]
    rise = edges.clean_rising(t, ring_out, order=EDGE_ORDER)
    between = [(ref_edges[k] + WAKE, ref_edges[k + 1] - 0.1e-9) for k in range(len(periods) - 1)]
    free_period = stretch_period(rise, between)
    b.figure("free_offset_pct", (1 / (free_period * F0) - 1) * 100)
    b.figure("free_from_cal_ppm", (1 / (free_period * f_cal) - 1) * 1e6)

    raw, offsets, rung_phases = {}, {}, {}
    for tag, alpha, first, pulses in segments:
        period = periods[first]
        offset = period / (N * free_period) - 1
        local = period / (N * stretch_period(rise, between[first:first + pulses - 1])) - 1
        mine = ref_edges[first:first + pulses]
        phases = edges.edge_phases(mine, rise, T0)
        if len(phases) != pulses:
            sys.exit(f"inject: segment {tag} has {len(phases)} edge phases for {pulses} pulses")
        offsets[tag] = offset
        b.figure(f"{tag}_offset_pct", offset * 100)
        b.figure(f"{tag}_local_offset_pct", local * 100)
        b.figure(f"{tag}_move_ps", abs(phases[-1] - phases[-2]) * 1e12)
        print(f"# segment {tag}: offset meant {alpha * 100:+.4f} %, read {offset * 100:+.4f} %, edge phases "
              + " ".join(f"{p * 1e12:.2f}" for p in phases) + " ps")
        if tag.startswith("lock"):
            rung_phases[tag] = phases
        else:
            # one reference period ending just after the last pulse, so that the window's two ends
            # differ by the last pulse's move alone
            start, end = mine[-2] + WINDOW_DELAY, mine[-1] + WINDOW_DELAY
            raw[tag] = spectrum_spur(t, chip_out, start, end, 1 / period * N, 1 / period)
            b.figure(f"{tag}_raw_dbc", raw[tag])
            b.figure(f"{tag}_ring_dbc", spectrum_spur(t, ring_out, start, end, 1 / period * N, 1 / period))
    b.figure("spur_zero_dbc", raw["zero"])
    for name, value in spur_figures(raw, offsets).items():
        if name.endswith("_missed"):
            print(f"# {name[:-7]}_dbc not given: {value}")
        elif value is not None:
            b.figure(f"{name}_dbc", value)
    reached, verdicts = rung_ladder(rung_phases, offsets)
    for tag, (locks, worst, rest) in verdicts.items():
        b.figure(f"{tag}_locks", int(locks))
        if np.isfinite(rest):
            b.figure(f"{tag}_worst_ratio", worst)
            b.figure(f"{tag}_rest_ps", rest * 1e12)
        else:
            print(f"# segment {tag}: its moves do not decay (worst ratio {worst:.3g})")
    print("# ladder: " + "; ".join(
        f"{nominal} %: {offsets[plus] * 100:+.4f} % {'locks' if verdicts[plus][0] else 'fails'}, "
        f"{offsets[minus] * 100:+.4f} % {'locks' if verdicts[minus][0] else 'fails'}"
        for nominal, plus, minus in RUNGS))
    b.figure("lock_range_pct", reached)


def pull(b, band, word, f_cal):
    """The main locked at N times the reference, the replica free at the same code with the mux
    and prescaler on it, and the reference set d below the main's calibrated frequency, so that
    the replica sits about d above the main; its offset from the locked main is printed at each d.
    The part of the replica's frequency that changes sign with d is the pull."""
    periods = [N * (1 + d) / f_cal for d in PULL[:1] * 2 + PULL]
    ref_edges = reference(b, periods, first=PULL_LEAD - sum(periods[:2]) + 2e-9)
    tstop = ref_edges[-1] + 0.5e-9
    values = dict(band=band, fine_m=word, fine_r=word, pw=PW, tmax=TMAX, tstop=f"{tstop:.7g}")
    b.run_from_op("pull", plain_deck("inject_top", **values), "the replica beside the locked main")

    w = edges.read_wrdata(b.path("inject_top.dat"))
    t = w["time"]
    replica = w["v(xtop.oap_r)"] - w["v(xtop.oan_r)"]
    rise = edges.clean_rising(t, replica, order=EDGE_ORDER)
    main_rise = edges.clean_rising(t, w["v(xtop.obp_m)"] - w["v(xtop.obn_m)"], order=EDGE_ORDER)
    windows = [(ref_edges[2 + j], ref_edges[3 + j]) for j in range(len(PULL))]
    reads = [1 + free_offset(rise, *window, F0) for window in windows]
    # the main locked at N times the reference, and its own mean frequency over each period, from
    # its edge phase at both ends and the N cycles between them: the two differ by the main's phase
    # move toward the new offset's lock point
    locked = [N / (stop - start) / F0 for start, stop in windows]
    labels = [f"{d * 1e4:+.0f}" for d in PULL]
    for (start, stop), d, read, main in zip(windows, PULL, reads, locked):
        phases = edges.edge_phases([start, stop], main_rise, T0)
        if len(phases) != 2:
            raise MeasureError(f"inject: the main has no edge after {stop:.6e} s")
        moved = N / (stop - start + phases[1] - phases[0]) / F0 / main - 1
        print(f"# pull reading at {start * 1e9:.2f} ns: d meant {d * 100:+.2f} %, replica {(read - 1) * 1e6:+.1f} ppm, "
              f"replica over the locked main {(read / main - 1) * 100:+.4f} %, the main's own mean {moved * 1e6:+.1f} ppm off it")
    levels, drift, spread = drift_levels(reads, labels)
    b.figure("pull_drift_ppm", drift * 1e6)
    b.figure("pull_repeat_ppm", spread * 1e6)
    resolution = edges.clock_resolution(t, replica, windows, F0 * float(np.mean(reads)), order=EDGE_ORDER)
    b.figure("pull_resolution_ppm", resolution * 1e6)
    missed = []
    for d in (0.001, 0.0003):
        for sign, name in ((1, "p"), (-1, "m")):
            offset = levels[f"{sign * d * 1e4:+.0f}"] / locked[PULL.index(sign * d)] - 1
            b.figure(f"pull_offset_{name}{d * 1e4:.0f}_pct", offset * 100)
            if abs(offset - sign * d) > PULL_OFFSET_TOLERANCE * d:
                missed.append(f"{offset * 100:+.4f} % for {sign * d * 100:+.2f} %")
    odd = []
    for d in (0.0003, 0.001):
        part = odd_part(levels[f"{d * 1e4:+.0f}"], levels[f"{-d * 1e4:+.0f}"]) * 1e6
        b.figure(f"pull_odd_{d * 1e4:.0f}_ppm", part)
        odd.append(abs(part))
    worst = max(resolution, spread)
    # a figure read below its resolution, or at offsets other than the row's, is no figure: the
    # row then fails as one that can't run
    if worst >= PULL_RESOLUTION:
        print(f"# replica_pull not given: the readings resolve {worst * 1e6:.3g} ppm, "
              f"{PULL_RESOLUTION * 1e6:.0f} ppm needed (synthetic clock at the run's points "
              f"{resolution * 1e6:.3g} ppm, spread of the readings about their fit {spread * 1e6:.3g} ppm)")
    if missed:
        print(f"# replica_pull not given: the replica sits {', '.join(missed)} from the locked main, "
              f"more than {PULL_OFFSET_TOLERANCE * 100:.0f} % of d off")
    if worst >= PULL_RESOLUTION or missed:
        return
    b.figure("replica_pull_ppm", max(odd))


def main():
    b = Bench("inject")
    band, word, f_cal = calibrate(b)
    chain(b, band, word, f_cal)
    pull(b, band, word, f_cal)
    b.done()


if __name__ == "__main__":
    main()
