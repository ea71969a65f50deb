"""Inject bench: the main ring locked by the pulse generator at N = 32.

The ring's code stays fixed in each run and the reference's period sets the offset: a step of the
fine word kicks the ring through the DAC for several nanoseconds, which a chain of short segments
cannot wait out. Every offset is taken against the free frequency read in the same run, with the
pulse generator disabled.
"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Bench, plain_deck  # noqa: E402
import edges  # noqa: E402
import maps  # noqa: E402
from measure import MeasureError, free_offset, spectrum_spur  # noqa: E402

N, FREF = 32, 100e6
F0 = N * FREF
T0 = 1 / F0
PW = 0                          # pulse width code 00: about one and a half to two stage delays at 3.2 GHz
TMAX = "12.5p"                  # every run of this bench
T1 = 10e-9                      # first reference edge; the rings start from their operating point at 0
EDGE = 100e-12                  # the reference's rise and fall
WAKE = 2e-9                     # the ring's recovery after a pulse, left out of the free reading
WINDOW_DELAY = 1e-9             # a spur window starts and ends this long after a pulse
LOCK_REST = 10e-12              # a rung locks when its edge phase converges with no more than this to go

# (tag, offset, pulses): the spur is read over the period that ends with a segment's last pulse, a
# lock rung is judged on its last four edge phases. A segment's pulses let the edge phase settle
# from the segment before, to about 0.2 ps at tt (each pulse closes about 0.8 of the error), the
# first from the ring's free start. After the chain the pulses and the reference stop, and the free
# frequency against which every offset is taken is read over 10 ns, as in the calibration run.
CHAIN = [("zero", 0.0, 5), ("goal_p", 0.0003, 3), ("spur_p", 0.0006, 4), ("lock_p6", 0.006, 5),
         ("lock_p8", 0.008, 4), ("goal_m", -0.0003, 5), ("spur_m", -0.0006, 4), ("lock_m6", -0.006, 5),
         ("lock_m8", -0.008, 4)]
RUNGS = (0.6, 0.8)

# the replica's offset from the locked main, set by the reference, one reference period each; the
# first is read again at the end, so that the replica's drift can be taken out as a line
PULL = [0.001, 0.0003, -0.0003, -0.001, 0.001]
PULL_LEAD = 20e-9               # from the rings' start to the first reading, two reference periods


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


def settling_rest(phases):
    """How far the edge phase has still to go after the last pulse (s), from its last three moves
    taken as geometric; infinite unless each of them is at most 0.8 of the one before, as it is
    while the phase converges. Moves under 0.2 ps count as settled whatever their ratio."""
    moves = np.abs(np.diff(np.asarray(phases, float)))
    if len(moves) < 3 or not np.all(np.isfinite(moves)):
        raise MeasureError(f"settling_rest: {len(phases)} edge phases, at least 4 needed")
    if np.all(moves[-3:] < 0.2e-12):
        return float(moves[-1])
    ratios = moves[-2:] / np.maximum(moves[-3:-1], 1e-18)
    if np.any(ratios > 0.8):
        return float("inf")
    ratio = ratios[-1]
    return float(moves[-1] * ratio / (1 - ratio))


def chain(b, band, word, f_cal):
    periods, segments = [], []
    for tag, alpha, pulses in CHAIN:
        segments.append((tag, alpha, len(periods), pulses))
        periods += [N * (1 + alpha) / f_cal] * pulses
    last_pulse = T1 + sum(periods[:-1])
    free = (last_pulse + periods[-1] / 2 + WAKE, last_pulse + periods[-1] / 2 + WAKE + 10e-9)
    tstop = free[1] + 0.3e-9
    ref_edges = reference(b, periods, inj_off=last_pulse + 0.6 * periods[-1], tstop=tstop)
    values = dict(band=band, fine=word, pw=PW, tmax=TMAX, tstop=f"{tstop:.7g}")
    b.run_from_op("chain", plain_deck("inject_ring", **values), "the main through a chain of reference periods")

    w = edges.read_wrdata(b.path("inject_ring.dat"))
    t = w["time"]
    ring_out = w["v(obp_m)"] - w["v(obn_m)"]
    chip_out = w["v(outp)"] - w["v(outn)"]
    rise = edges.clean_rising(t, ring_out)
    f_free = F0 * (1 + free_offset(rise, *free, F0))
    b.figure("free_offset_pct", (f_free / F0 - 1) * 100)

    found = {}
    for tag, alpha, first, pulses in segments:
        period = periods[first]
        offset = f_free * period / N - 1
        mine = ref_edges[first:first + pulses]
        phases = edges.edge_phases(mine, rise, T0)
        if len(phases) != pulses:
            sys.exit(f"inject: segment {tag} has {len(phases)} edge phases for {pulses} pulses")
        b.figure(f"{tag}_offset_pct", offset * 100)
        b.figure(f"{tag}_move_ps", abs(phases[-1] - phases[-2]) * 1e12)
        print(f"# segment {tag}: offset meant {alpha * 100:+.3f} %, edge phases "
              + " ".join(f"{p * 1e12:.1f}" for p in phases) + " ps")
        if tag.startswith("lock"):
            rest = settling_rest(phases)
            b.figure(f"{tag}_rest_ps", rest * 1e12)
            found[tag] = rest < LOCK_REST
        else:
            # one reference period ending just after the last pulse, so that the window's two ends
            # differ by the last pulse's move alone
            start, end = mine[-2] + WINDOW_DELAY, mine[-1] + WINDOW_DELAY
            found[tag] = spectrum_spur(t, chip_out, start, end, 1 / period * N, 1 / period)
            b.figure(f"{tag}_dbc", found[tag])
            b.figure(f"{tag}_ring_dbc", spectrum_spur(t, ring_out, start, end, 1 / period * N, 1 / period))
    b.figure("spur_zero_dbc", found["zero"])
    b.figure("spur_dbc", max(found["spur_p"], found["spur_m"]))
    b.figure("spur_goal_dbc", max(found["goal_p"], found["goal_m"]))
    reached = 0.0
    for rung in RUNGS:
        if not (found[f"lock_p{rung * 10:.0f}"] and found[f"lock_m{rung * 10:.0f}"]):
            break
        reached = rung
    b.figure("lock_range_pct", reached)


def pull(b, band, word, f_cal):
    """The main locked at N times the reference, the replica free at the same code with the mux
    and prescaler on it, and the reference set so that the replica sits d above the main. The
    part of the replica's frequency that changes sign with d is the pull."""
    periods = [N * (1 + d) / f_cal for d in PULL[:1] * 2 + PULL]
    ref_edges = reference(b, periods, first=PULL_LEAD - sum(periods[:2]) + 2e-9)
    tstop = ref_edges[-1]
    values = dict(band=band, fine_m=word, fine_r=word, pw=PW, tmax=TMAX, tstop=f"{tstop:.7g}")
    b.run_from_op("pull", plain_deck("inject_top", **values), "the replica beside the locked main")

    w = edges.read_wrdata(b.path("inject_top.dat"))
    rise = edges.clean_rising(w["time"], w["v(xtop.oap_r)"] - w["v(xtop.oan_r)"])
    reads = [1 + free_offset(rise, ref_edges[2 + j], ref_edges[3 + j], F0) for j in range(len(PULL))]
    drift = (reads[-1] - reads[0]) / (len(PULL) - 1)
    level = [r - drift * j for j, r in enumerate(reads)]
    b.figure("pull_drift_ppm", drift * 1e6)
    odd = []
    for d in (0.0003, 0.001):
        part = (level[PULL.index(d)] - level[PULL.index(-d)]) / (level[PULL.index(d)] + level[PULL.index(-d)]) * 1e6
        b.figure(f"pull_odd_{d * 1e4:.0f}_ppm", part)
        odd.append(abs(part))
    b.figure("replica_pull_ppm", max(odd))


def main():
    b = Bench("inject")
    band, word, f_cal = calibrate(b)
    chain(b, band, word, f_cal)
    pull(b, band, word, f_cal)
    b.done()


if __name__ == "__main__":
    main()
