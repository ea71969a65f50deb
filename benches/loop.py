"""Loop bench: the whole analog top on transistors, locked at N = 32 from preset codes.

The deck is benches/loop_lock.sp. This driver picks the preset codes from block runs, runs the
deck and measures the edge phase at each injection.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import ROOT, Bench, measures, plain_deck  # noqa: E402
import edges  # noqa: E402
import maps  # noqa: E402
import stress  # noqa: E402

N, FREF = 32, 100e6
F0 = N * FREF
T0 = 1 / F0
TMAX = "12.5p"                 # 25 steps a cycle at 3.2 GHz; the calibration runs use the same step
PRESET_ALPHA = 0.0015
PW = 0                          # pulse width code 00: about one and a half to two stage delays at 3.2 GHz
T1 = 14e-9                     # first reference edge; the main runs free before it
FREE_FROM = 8e-9               # free-running frequency measured from here to T1
KSTEP = 4                      # acquisition injections before the quarter-period step
AFTER_STEP = 35                # 15 to settle and 20 to hold
AFTER_CODE = 6
NCYC = KSTEP + AFTER_STEP + AFTER_CODE
DCODE = -32                    # the main's fine-code step: about 0.14 % down, 16 ps of static phase


def deck(b, codes, **extra):
    values = dict(band=codes["band"], fine_m=codes["m"], fine_m2=codes["m"] + DCODE, fine_r=codes["r"], pw=PW,
                  t1=f"{T1:.4g}", kstep=KSTEP, ncyc=NCYC, tmax=TMAX)
    values.update(extra)
    return plain_deck("loop_lock", **values)


def free_frequency(t, v, start, stop):
    rise = edges.clean_rising(t, v)
    rise = rise[(rise >= start) & (rise <= stop)]
    if len(rise) < 8:
        sys.exit(f"loop: the main gave {len(rise)} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (len(rise) - 1) / (rise[-1] - rise[0])


def preset_codes(b):
    """Codes for the main 0.15 % fast of N fref: block runs, then one run of the whole top."""
    dmap = maps.BandMap(b)
    xlo, xhi = dmap.span()
    xs = list(np.linspace(xlo, xhi, 4))
    f_m, _, _ = maps.ring_freqs(b, dmap, xs, "cal_rings", tmax=TMAX)
    target = F0 * (1 + PRESET_ALPHA)
    xm = maps.split_for(xs, f_m, target)
    band, wm = dmap.code_for("m", xm)
    codes = {"band": band, "m": wm, "r": wm}
    # the whole top, injection off, the same deck and step as the lock run
    tstop = 18e-9
    cal = deck(b, codes, inj=0, kstep=1, ncyc=2, t1="30n", tstop=f"{tstop:.4g}")
    _, start = b.run_from_op("cal", cal, "preset codes in the whole top, injection off")
    w = edges.read_wrdata(b.path("loop.dat"))
    f_now = free_frequency(w["time"], w["v(xtop.oap_m)"] - w["v(xtop.oan_m)"], FREE_FROM, tstop)
    gain = float(np.interp(xm, xs, np.gradient(np.log(f_m), xs)))     # d ln f / dx, negative
    dx = math.log(target / f_now) / gain
    codes["m"] = int(np.clip(round(codes["m"] - dx / dmap.lsb), 0, 4095))
    codes["r"] = codes["m"]
    return codes, start


def main():
    b = Bench("loop")
    # the lock run starts from the calibration's operating point: solved afresh with its
    # injection enabled, the whole top's operating point failed at tt
    codes, start = preset_codes(b)
    body = deck(b, codes)
    with open(b.netlist) as handle, open(os.path.join(ROOT, "top", "chetrack_analog.sp")) as top:
        body, table, ndevs = stress.instrument(body, handle.read(), top.read())
    text, _ = b.run_from_op("lock", body, "the whole loop: lock, a quarter-period step, a code step", first=start)
    report(b, codes, text, table, ndevs)
    b.done()


def report(b, codes, text, table, ndevs):
    w = edges.read_wrdata(b.path("loop.dat"))
    t = w["time"]
    b.figure("sim_ns", float(t[-1] * 1e9))
    b.figure("preset_band", codes["band"])
    b.figure("preset_fine_m", codes["m"])
    f_free = free_frequency(t, w["v(xtop.oap_m)"] - w["v(xtop.oan_m)"], FREE_FROM, T1)
    b.figure("preset_offset_pct", (f_free / F0 - 1) * 100)

    out = w["v(outp)"] - w["v(outn)"]
    rise = edges.clean_rising(t, out)
    ref_edges = np.array([T1 + k / FREF + (T0 / 4 if k >= KSTEP else 0.0) for k in range(NCYC)])
    phases = edges.edge_phases(ref_edges, rise, T0)
    if len(phases) < NCYC:
        sys.exit(f"loop: {len(phases)} edge phases of {NCYC}: the output stopped")
    for k, p in enumerate(phases):
        print(f"# edge {k} phase {p * 1e12:.2f} ps")
    kcode = KSTEP + AFTER_STEP
    lock = edges.lock_settling(phases[KSTEP:kcode])
    final = lock.final
    b.figure("acq_err_ps", float((phases[KSTEP - 1] - final) * 1e12))
    b.figure("step_err_ps", float((phases[KSTEP] - final) * 1e12))
    b.figure("settle_cycles", lock.settle)
    b.figure("hold_cycles", lock.hold)
    b.figure("hold_trend_ps", lock.trend_ps)
    b.figure("code_step_ps", float((np.mean(phases[-3:]) - final) * 1e12))
    np.savez(b.path("loop_phases.npz"), phases=phases, ref_edges=ref_edges, kstep=KSTEP, kcode=kcode)

    sel = (t >= ref_edges[kcode - 10]) & (t <= ref_edges[kcode])
    b.figure("out_swing_mv", float(min(np.ptp(w["v(outp)"][sel]), np.ptp(w["v(outn)"][sel])) * 1e3))
    over, worst = stress.judge(measures(text), table)
    print(f"# stress: {ndevs} devices checked; the closest to its limit: {worst[1]}")
    b.figure("stress_violations", over)
    b.figure("stress_margin_v", -worst[0])


if __name__ == "__main__":
    main()
