"""Inject bench: the main ring injected by the pulse generator at N = 32 (transistors).

Cells: ring (main and replica), pulsegen, refbuf, dac, bias, mux, prescaler. The DAC and bias set
the rings' currents through their DC solution (maps.DacMap); the transients drive the rings with
ideal inputs equal to those currents (design review R11: lean block runs).

Figures:
  ptf_max_rad, ptf_min_rad, ptf_slope   the phase transfer function: phase correction of one
      injection against the ring's phase when it comes (16 single pulses, one transient), its
      extremes and its slope at the stable zero (beta, design review R3)
  lock_range_ptf_pct   smaller side of the lock range from the PTF: alpha+ = -min g / (2 pi N),
      alpha- = max g / (2 pi N), for theta(k+1) = theta(k) + g(theta(k)) + 2 pi N alpha
  lock_range_pct       by transistors: lock segments at 0.6% and 1.0% of offset on each side (the
      largest of the ladder up to which each side locked; the smaller side); 0 if 0.6% fails
  spur_dbc             reference spur of the locked main at 3.2 GHz with a 0.06% offset, worse sign
  spur_zero_dbc        the same at zero offset (injection feedthrough, R3: <= -45 dBc)
  spur_goal_dbc        the same at 0.03%, worse sign (stretch goal)
  replica_pull_ppm     the replica's frequency with the main locked, less with the main off, over
      replica offsets of -0.1, -0.03, +0.03, +0.1%, with the mux and prescaler powered and the
      replica selected, as in a tracking window (R9; second review, case 3), magnitude
The spur is the output's spectrum over two locked reference periods (FFT of the ob output,
resampled): the larger of the two sidebands at +-100 MHz, against the carrier.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Bench, supplies  # noqa: E402
import edges  # noqa: E402
import maps  # noqa: E402
from measure import spectrum_spur, stable_branch  # noqa: E402

N, FREF = 32, 100e6
F0 = N * FREF
T0 = 1 / F0
PW = 2  # pulse width code 10: 109 ps at tt; the ring's beta is 0.80 to 0.87 over corners with it (0.69 at slow with 01)
TMAX_LONG = "8p"  # the locked chain: 39 steps a cycle at most; its spur and phase come from one run


def inj_deck(b, dmap, stim, control, replica=False):
    """The main ring injected through refbuf and pulsegen; with replica, the replica (its inputs
    Isr, Ilr in stim), the mux selecting it and the prescaler, all on, as in a tracking window."""
    ib = dmap.ib
    pw0, pw1 = ("{vddl}" if PW & 1 else "0"), ("{vddl}" if PW & 2 else "0")
    rep = ""
    if replica:
        rep = f"""
Ibr vcc br {ib['vbr']:.6e}
Ibp vcc bp {ib['vbp']:.6e}
Xrep vcc vddl vss sr lr br vddl_on vss oap_r oan_r obp_r obn_r ring
Xmux vcc vddl vss bx vddl_on vddl_on oap_m oan_m oap_r oan_r mp mn mux
Xpre vcc vddl vss bp vddl_on mp mn div prescaler
Cwm1 mp vss 8f ; wire estimate as in the top
Cwm2 mn vss 8f
Cwdiv div vss 15f
Cwbr1 obp_r vss 26f
Cwbr2 obn_r vss 26f
Cwar1 oap_r vss 8f
Cwar2 oan_r vss 8f
"""
    else:
        rep = """
Xmux vcc vddl vss bx vss vss oap_m oan_m vss vss mp mn mux
Cmp mp vss 20f ; the prescaler's input and wire (estimate)
Cmn mn vss 20f
"""
    return f"""
{supplies(b.vdd, b.vddl)}
Ven vddl_on 0 {{vddl}}
{stim}
Xref vddl vss vddl_on refin ref refbuf
Cwref ref vss 20f ; wire estimate as in the top
Vpw0 pw0 0 {pw0}
Vpw1 pw1 0 {pw1}
Xpg vddl vss ref vddl_on pw0 pw1 inj pulsegen
Cwinj inj vss 3f ; wire estimate as in the top
Ibm vcc bm {ib['vbm']:.6e}
Ibx vcc bx {ib['vbx']:.6e}
Xmain vcc vddl vss sm lm bm men inj oap_m oan_m obp_m obn_m ring
Cwam1 oap_m vss 8f ; wire estimates as in the top
Cwam2 oan_m vss 8f
Cwbm1 obp_m vss 26f ; the output buffer's input (estimate) and 6 fF of wire
Cwbm2 obn_m vss 26f
{rep}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
{control}
.endc
"""


def ref_pwl(edges_s, width=1e-9, tr=100e-12, vhigh="{vddl}"):
    pts = ["0 0"]
    for t in edges_s:
        pts += [f"{t:.6e} 0", f"{t + tr:.6e} {vhigh}", f"{t + width:.6e} {vhigh}", f"{t + width + tr:.6e} 0"]
    return "Vrefin refin 0 PWL(" + " ".join(pts) + ")"


def current_pwl(name, node, segments, itot, which):
    """An ideal input current stepping at segment starts: segments [(t_start, x)]."""
    pts = []
    for k, (t, x) in enumerate(segments):
        i = itot * (1 - x) if which == "sig" else itot * x
        if k:
            pts.append(f"{t:.6e} {pts[-1].split()[1]}")
            pts.append(f"{t + 20e-12:.6e} {i:.6e}")
        else:
            pts.append(f"0 {i:.6e}")
    return f"{name} vcc {node} PWL(" + " ".join(pts) + ")"


def fit_line(times):
    n = np.arange(len(times))
    slope, icpt = np.polyfit(n, times, 1)
    return slope, icpt


def main():
    b = Bench("inject")
    dmap = maps.DacMap(b)
    xlo, xhi = dmap.span()
    # the split for 3.2 GHz: coarse over the range, then two points close by
    xs = list(np.linspace(xlo, xhi, 5))
    f_m, _, _ = maps.ring_freqs(b, dmap, xs, "cal_coarse")
    xc = maps.split_for(xs, f_m, F0)
    xs2 = [xc - 0.004, xc + 0.004]
    # then two points in this bench's own circuit (pulse generator idle): the offsets below need
    # 0.01% (the ring bench's load differs by about 150 ppm), and the ring's frequency settles to
    # 0.01% only about 12 ns after it starts (its latch tails lift the ilat line 4 mV, which
    # recovers in 3 ns)
    f2 = []
    itot0 = dmap.itot
    runs = ["set wr_singlescale", "set wr_vecnames"]
    for k, x in enumerate(xs2):
        runs += [f"alter Ism dc={itot0 * (1 - x):.6e}", f"alter Ilm dc={itot0 * x:.6e}",
                 f"tran {maps.TMAX} 24n 0 {maps.TMAX}", f"wrdata cal_fine{k}.dat v(oap_m) v(oan_m)"]
    stim = f"Vrefin refin 0 0\nIsm vcc sm 100u\nIlm vcc lm 100u\nVmen men 0 {{vddl}}"
    b.run("cal_fine", inj_deck(b, dmap, stim, "\n".join(runs)), "the main's frequency near 3.2 GHz, injection idle")
    for k in range(2):
        w = edges.read_wrdata(b.path(f"cal_fine{k}.dat"))
        f2.append(maps.frequency(w["time"], w["v(oap_m)"] - w["v(oan_m)"], 12e-9))
    if not all(np.isfinite(f2)):
        sys.exit("inject: the main did not run in the calibration")
    gain = (math.log(f2[1]) - math.log(f2[0])) / (xs2[1] - xs2[0])  # d ln f / dx, negative
    x0 = xs2[0] + (math.log(F0) - math.log(f2[0])) / gain
    b.figure("x_3g2", x0)
    b.figure("dlnf_dx", gain)

    def x_of(alpha):
        return x0 + math.log(1 + alpha) / gain

    itot = dmap.itot
    # ---- the phase transfer function: one pulse a run, at 16 phases of the ring ----
    # The ring starts the same way in every run (from its operating point, with the same kick), so
    # a run without a pulse gives its free edges, and each run's reference edge is placed at a
    # chosen phase of them; the pulse's shift is the edges' move against the free run's.
    nph, t_free, t_end = 16, 2.0e-9, 6.2e-9
    stim = (f"Vrefin refin 0 PULSE(0 {b.vddl} 1 100p 100p 1n 2)\nIsm vcc sm {itot * (1 - x0):.6e}\n"
            f"Ilm vcc lm {itot * x0:.6e}\nVmen men 0 {{vddl}}")
    runs = [f"tran {maps.TMAX} {t_end:.4e} 0 {maps.TMAX}\nwrdata ptf_free.dat v(oap_m) v(oan_m)"]
    free_text = b.run("ptf_free", inj_deck(b, dmap, stim, runs[0]), "the ring's free edges for the phase transfer function")
    w = edges.read_wrdata(b.path("ptf_free.dat"))
    free = edges.clean_rising(w["time"], w["v(oap_m)"] - w["v(oan_m)"])
    base = free[(free > t_free)]
    per = float(np.median(np.diff(base)))
    t_ref = [base[0] + per * (2 + k / nph) for k in range(nph)]
    runs = []
    for k, tr in enumerate(t_ref):
        runs.append(f"alter @vrefin[pulse] = [ 0 {b.vddl} {tr:.6e} 1e-10 1e-10 1e-9 1 ]\n"
                    f"tran {maps.TMAX} {t_end:.4e} 0 {maps.TMAX}\nwrdata ptf{k}.dat v(oap_m) v(oan_m)")
    b.run("ptf", inj_deck(b, dmap, stim, "\n".join(runs)), "phase transfer function: one pulse a run")
    thetas, gs = [], []
    for k, tr in enumerate(t_ref):
        w = edges.read_wrdata(b.path(f"ptf{k}.dat"))
        rise = edges.clean_rising(w["time"], w["v(oap_m)"] - w["v(oan_m)"])
        after = rise[rise > tr + 1.0e-9]
        ref_after = free[free > tr + 1.0e-9]
        n = min(len(after), len(ref_after))
        if n < 3:
            sys.exit("inject: too few ring edges after a PTF pulse")
        # advance of the edges after the pulse, matched to the free run's nearest edges
        shift = np.mean([(ref_after[np.argmin(np.abs(ref_after - a))] - a) for a in after[:n]])
        thetas.append(2 * math.pi * (k / nph))
        gs.append(shift / per * 2 * math.pi)
    order = np.argsort(thetas)
    th, g = np.array(thetas)[order], np.array(gs)[order]
    for k in range(len(th)):
        print(f"# ptf theta/2pi = {th[k] / (2 * math.pi):.4f}  g = {g[k]:+.3f} rad")
    beta, g_lo, g_hi = stable_branch(th, g)
    b.figure("ptf_max_rad", g_hi)
    b.figure("ptf_min_rad", g_lo)
    b.figure("ptf_slope", beta)
    a_plus = -g_lo / (2 * math.pi * N)
    a_minus = g_hi / (2 * math.pi * N)
    b.figure("lock_range_ptf_pct", min(a_plus, a_minus) * 100)

    # ---- one locked run through a chain of offsets: spur segments and lock checks ----
    # the lock range by transistors: lock segments at 0.6% (the row's limit) and 1.0% each side
    chain = [(0.0, 8, "spur_zero"), (0.0003, 5, "goal_p"), (0.0006, 5, "spur_p"), (0.006, 12, "lock_p6"),
             (0.010, 12, "lock_p10"), (-0.0006, 6, "spur_m"), (-0.0003, 5, "goal_m"), (-0.006, 12, "lock_m6"),
             (-0.010, 12, "lock_m10")]
    t1 = 2e-9
    starts, k = [], 0
    for alpha, cycles, _ in chain:
        starts.append(k)
        k += cycles
    ncyc = k
    ref_edges = [t1 + c / FREF for c in range(ncyc + 1)]
    seg = [((t1 + s / FREF + 0.5 / FREF) if s else 0.0, x_of(a)) for s, (a, _, _) in zip(starts, chain)]
    stim = (ref_pwl(ref_edges[:-1], width=5e-9) + "\n" + current_pwl("Ism", "sm", seg, itot, "sig") + "\n"
            + current_pwl("Ilm", "lm", seg, itot, "lat") + "\nVmen men 0 {vddl}")
    tstop = ref_edges[-1]
    b.run("chain", inj_deck(b, dmap, stim, f"tran {TMAX_LONG} {tstop:.6e} 0 {TMAX_LONG}\nwrdata chain.dat v(obp_m) v(obn_m) v(refin)"),
          "locked main through a chain of offsets")
    w = edges.read_wrdata(b.path("chain.dat"))
    t, out = w["time"], w["v(obp_m)"] - w["v(obn_m)"]
    rise = edges.clean_rising(t, out)
    spur, lock_ok = {}, {}
    for (alpha, cycles, tag), s in zip(chain, starts):
        end = t1 + (s + cycles) / FREF
        if tag.startswith(("spur", "goal")):
            spur[tag] = spectrum_spur(t, out, end - 2 / FREF, end, F0, FREF)
        if tag.startswith("lock"):
            ph = edges.edge_phases(np.array(ref_edges[s:s + cycles]), rise, T0)
            tail = ph[-6:]
            steps = np.abs(np.diff(tail))
            # locked: no cycle slip, and the edge phase settling (its moves shrinking) or within 2 ps
            lock_ok[tag] = bool(np.ptp(tail) < 2e-12 or (steps.max() < T0 / 8 and steps[-1] <= steps[0]))
            b.figure(f"{tag}_drift_ps", float(np.ptp(tail) * 1e12))
    b.figure("spur_zero_dbc", spur["spur_zero"])
    b.figure("spur_dbc", max(spur["spur_p"], spur["spur_m"]))
    b.figure("spur_goal_dbc", max(spur["goal_p"], spur["goal_m"]))
    sides = []
    for side in "pm":
        locked = [pct for pct in (6, 10) if lock_ok[f"lock_{side}{pct}"]]
        b.figure(f"lock_{side}_locked_pct", max(locked, default=0) / 10)
        # the largest offset of the ladder up to which every segment locked
        confirmed = 0.0
        for pct in (6, 10):
            if not lock_ok[f"lock_{side}{pct}"]:
                break
            confirmed = pct / 10
        sides.append(confirmed)
    b.figure("lock_range_pct", min(sides))

    # ---- replica pulling: main locked at 3.2 GHz, replica stepped over +-0.1%, main then off ----
    deltas = [-0.001, -0.0003, 0.0003, 0.001]
    lock_cycles, seg_ns, guard = 1.0e-8, 1.0e-8, 2e-9
    t_seg = [lock_cycles + k * (seg_ns + guard) for k in range(2 * len(deltas))]
    t_off = t_seg[len(deltas)] - guard / 2
    tstop = t_seg[-1] + seg_ns + guard
    ref_edges = [t1 + c / FREF for c in range(int(tstop * FREF) + 1)]
    rseg = [(0.0 if k == 0 else t - guard, x_of(d)) for k, (t, d) in enumerate(zip(t_seg, deltas + deltas))]
    stim = (ref_pwl(ref_edges, width=5e-9) + f"\nIsm vcc sm {itot * (1 - x0):.6e}\nIlm vcc lm {itot * x0:.6e}\n"
            + current_pwl("Isr", "sr", rseg, itot, "sig") + "\n"
            + current_pwl("Ilr", "lr", rseg, itot, "lat") + "\n"
            + f"Vmen men 0 PWL(0 {{vddl}} {t_off:.6e} {{vddl}} {t_off + 50e-12:.6e} 0)")
    deck = inj_deck(b, dmap, stim, f"tran {maps.TMAX} {tstop:.6e} 0 {maps.TMAX}\nwrdata pull.dat v(oap_r) v(oan_r) v(div)", replica=True)
    b.run("pull", deck, "replica pulling by the locked main, through the mux")
    w = edges.read_wrdata(b.path("pull.dat"))
    t, out = w["time"], w["v(oap_r)"] - w["v(oan_r)"]
    rise = edges.clean_rising(t, out)
    fr = []
    for t0 in t_seg:
        r = rise[(rise > t0) & (rise < t0 + seg_ns)]
        if len(r) < 20:
            sys.exit("inject: the replica did not run in a pulling segment")
        fr.append((len(r) - 1) / (r[-1] - r[0]))
    half = len(deltas)
    pulls = [(fr[k] - fr[k + half]) / fr[k + half] * 1e6 for k in range(half)]
    for d, p in zip(deltas, pulls):
        b.figure(f"pull_{'m' if d < 0 else 'p'}{abs(d) * 1e4:.0f}_ppm", p)
    b.figure("replica_pull_ppm", float(max(abs(p) for p in pulls)))
    b.done()


if __name__ == "__main__":
    main()
