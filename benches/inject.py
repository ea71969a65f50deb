"""Inject bench: the main ring locked by the pulse generator at N = 32, in the whole top.

The deck is benches/inject_top.sp, run twice: a chain of fine codes with injection on (spur,
feedthrough, lock checks) and the replica's pull through the mux and prescaler. The DAC and the
bias feed both rings in both runs.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Bench, plain_deck  # noqa: E402
import edges  # noqa: E402
import maps  # noqa: E402
from measure import spectrum_spur  # noqa: E402

N, FREF = 32, 100e6
F0 = N * FREF
T0 = 1 / F0
PW = 0                          # pulse width code 00: about one and a half to two stage delays at 3.2 GHz
TMAX = "12.5p"
T1 = 12e-9

# (offset, reference cycles); a spur is read over the last two cycles of its segment, a lock check
# over the last three
CHAIN = [(0.0, 6, "zero"), (0.0003, 4, "goal_p"), (0.0006, 4, "spur_p"), (0.006, 4, "lock_p"),
         (-0.0003, 5, "goal_m"), (-0.0006, 4, "spur_m"), (-0.006, 4, "lock_m")]
PULL = [0.001, 0.0003, -0.0003, -0.001]
PULL_LEAD, PULL_GUARD, PULL_READ = 20e-9, 4e-9, 8e-9
SEGMENTS = 8                    # code segments of benches/inject_top.sp


def ring_law(b):
    """(dmap, band, word of 3.2 GHz, words per unit of ln f) at this bench's time step."""
    dmap = maps.DacMap(b)
    xlo, xhi = dmap.span()
    xs = list(np.linspace(xlo, xhi, 5))
    f_m, _, _ = maps.ring_freqs(b, dmap, xs, "law", tmax=TMAX)
    x0 = maps.split_for(xs, f_m, F0)
    band, word = dmap.code_for("m", x0)
    gain = float(np.interp(x0, xs, np.gradient(np.log(f_m), xs)))      # d ln f / dx
    per_lnf = -1 / (gain * dmap.lsb)                                    # words per unit of ln f
    # the whole top, injection off, the same deck and step as the runs below
    tstop = 18e-9
    values = dict(band=band, pw=PW, tmax=TMAX, t1="30n", tstop=f"{tstop:.4g}", rep=0, inj=0)
    values.update({f"m{j}": word for j in range(8)})
    b.run_from_op("cal", plain_deck("inject_top", **values), "the main's code for 3.2 GHz in the whole top")
    w = edges.read_wrdata(b.path("inject.dat"))
    rise = edges.clean_rising(w["time"], w["v(xtop.obp_m)"] - w["v(xtop.obn_m)"])
    rise = rise[rise > 12e-9]
    if len(rise) < 10:
        sys.exit("inject: the main did not run in the calibration")
    f_cal = (len(rise) - 1) / (rise[-1] - rise[0])
    word = int(round(word + per_lnf * math.log(F0 / f_cal)))
    b.figure("cal_offset_pct", (f_cal / F0 - 1) * 100)
    return dmap, band, word, per_lnf


def free_periods(rise, ref_edges, skip=6):
    """The free-running frequency between injections: the ring's periods from the skip-th edge
    after each reference edge to the last before the next, where the pulse's wake has died."""
    periods = []
    for a, c in zip(ref_edges[:-1], ref_edges[1:]):
        r = rise[(rise > a) & (rise < c)]
        if len(r) > skip + 4:
            periods.append((r[-1] - r[skip]) / (len(r) - 1 - skip))
    if not periods:
        sys.exit("inject: no free-running stretch between injections")
    return 1 / float(np.mean(periods))


def chain(b, band, word, per_lnf):
    starts, k = [], 0
    for _, cycles, _ in CHAIN:
        starts.append(k)
        k += cycles
    ncyc = k
    ref_edges = np.array([T1 + c / FREF for c in range(ncyc + 1)])
    values = dict(band=band, pw=PW, tmax=TMAX, t1=f"{T1:.4g}", tstop=f"{ref_edges[-1]:.6g}", rep=0, inj=1)
    codes = []
    for j, (alpha, _, _) in enumerate(CHAIN):
        code = int(round(word + per_lnf * math.log(1 + alpha)))
        if not 0 <= code <= 4095:
            sys.exit(f"inject: the offset {alpha:+.2%} needs fine word {code}, outside the band")
        codes.append(code)
        values[f"m{j}"] = code
        values[f"r{j}"] = word
        if j:
            values[f"ts{j}"] = f"{ref_edges[starts[j]] - 5e-9:.6g}"      # mid-cycle, between pulses
    for j in range(len(CHAIN), SEGMENTS):                                 # the deck's spare segments
        values[f"m{j}"], values[f"r{j}"] = codes[-1], word
        values[f"ts{j}"] = f"{ref_edges[-1] + j * 1e-9:.6g}"
    b.run_from_op("chain", plain_deck("inject_top", **values), "the main through a chain of codes")
    w = edges.read_wrdata(b.path("inject.dat"))
    t, out = w["time"], w["v(xtop.obp_m)"] - w["v(xtop.obn_m)"]
    rise = edges.clean_rising(t, out)
    found = {}
    for (alpha, cycles, tag), s, code in zip(CHAIN, starts, codes):
        edges_seg = ref_edges[s:s + cycles + 1]
        if tag in ("zero", "goal_p", "spur_p", "goal_m", "spur_m"):
            end = edges_seg[-1]
            found[tag] = spectrum_spur(t, out, end - 2 / FREF, end, F0, FREF)
            offset = free_periods(rise, edges_seg[-3:]) / F0 - 1
            b.figure(f"{tag}_offset_pct", offset * 100)
            b.figure(f"{tag}_dbc", found[tag])
        else:
            ph = edges.edge_phases(edges_seg[:-1], rise, T0)
            tail = ph[-3:]
            moves = np.abs(np.diff(ph))
            # locked: settled within 2 ps, or no slip and the moves shrinking
            ok = bool(len(ph) == cycles and (np.ptp(tail) < 2e-12 or (moves.max() < T0 / 8 and moves[-1] < moves[-2])))
            b.figure(f"{tag}_move_ps", float(np.ptp(tail) * 1e12))
            found[tag] = ok
        print(f"# segment {tag}: code {code}")
    b.figure("spur_zero_dbc", found["zero"])
    b.figure("spur_dbc", max(found["spur_p"], found["spur_m"]))
    b.figure("spur_goal_dbc", max(found["goal_p"], found["goal_m"]))
    b.figure("lock_range_pct", 0.6 if found["lock_p"] and found["lock_m"] else 0.0)


def pull(b, band, word, per_lnf):
    """The replica at +-d from the locked main, mux and prescaler on it, then the same codes with
    the main off: the odd part of the shift is the pull."""
    segs = [(d, 1) for d in PULL] + [(d, 0) for d in PULL]
    t_seg = [PULL_LEAD + j * (PULL_GUARD + PULL_READ) for j in range(len(segs))]
    tstop = t_seg[-1] + PULL_GUARD + PULL_READ
    values = dict(band=band, pw=PW, tmax=TMAX, t1="2n", tstop=f"{tstop:.6g}", rep=1, inj=1)
    for j, (d, on) in enumerate(segs):
        values[f"m{j}"] = word
        values[f"r{j}"] = int(round(word + per_lnf * math.log(1 + d)))
        values[f"on{j}"] = on
        if j:
            values[f"ts{j}"] = f"{t_seg[j]:.6g}"
    b.run_from_op("pull", plain_deck("inject_top", **values), "the replica's pull through the mux")
    w = edges.read_wrdata(b.path("inject.dat"))
    t, rep = w["time"], w["v(xtop.oap_r)"] - w["v(xtop.oan_r)"]
    rise = edges.clean_rising(t, rep)
    freqs = []
    for t0 in t_seg:
        r = rise[(rise > t0 + PULL_GUARD) & (rise < t0 + PULL_GUARD + PULL_READ)]
        if len(r) < 20:
            sys.exit("inject: the replica did not run in a pull segment")
        freqs.append((len(r) - 1) / (r[-1] - r[0]))
    half = len(PULL)
    shift = {d: freqs[j] / freqs[j + half] - 1 for j, d in enumerate(PULL)}
    odd = []
    for d in (0.0003, 0.001):
        part = (shift[d] - shift[-d]) / 2 * 1e6
        even = (shift[d] + shift[-d]) / 2 * 1e6
        b.figure(f"pull_odd_{d * 1e4:.0f}_ppm", part)
        b.figure(f"pull_even_{d * 1e4:.0f}_ppm", even)
        odd.append(abs(part))
    b.figure("replica_pull_ppm", max(odd))


def main():
    b = Bench("inject")
    _, band, word, per_lnf = ring_law(b)
    b.figure("band_3g2", band)
    b.figure("word_3g2", word)
    chain(b, band, word, per_lnf)
    pull(b, band, word, per_lnf)
    b.done()


if __name__ == "__main__":
    main()
