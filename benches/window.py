"""Window bench: the whole top locked, the logic in d_cosim runs one tracking step.

The deck is benches/window_top.sp and the logic's bench-side wrapper benches/window_ctrl.sv,
built with Verilator. This driver picks the codes, builds the logic, runs and measures.
"""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import ROOT, Bench, measures, plain_deck  # noqa: E402
from measure import time_mean  # noqa: E402
import edges  # noqa: E402
import logic_power  # noqa: E402
import maps  # noqa: E402
import stress  # noqa: E402

N = 32
TMAX = "12.5p"
T1 = 1e-9
WIN8, SETTLE, TRACK_AT, PW = 1, 4, 9, 0
REPLICA_COUNTS = -1.5           # the replica's preset, in counts of the window
NEDGES = 33                     # to five edges after the step's load strobe
BEFORE = range(7, 10)           # locked, before the track-now strobe
OFF = range(5, 10)              # window-off power


def codes_for(b):
    """The main on a unary carry of its fine word near 3.2 GHz, the replica 1.5 counts slow, and
    the reference that puts the main at N fref."""
    dmap = maps.BandMap(b)
    xlo, xhi = dmap.span()
    xs = list(np.linspace(xlo, xhi, 4))
    f_m, _, _ = maps.ring_freqs(b, dmap, xs, "law", tmax=TMAX)
    lnf = maps.pchip(xs, np.log(f_m), dmap.x["m"])              # ln f at every band and word
    slow = math.log(1 + REPLICA_COUNTS * 16 / (N * 8 * WIN8))
    best = None
    for band in range(16):
        for word in (512 * k - 1 for k in range(1, 8)):
            # the replica, slower, must still lie inside the band's fine range
            if lnf[band, 0] > lnf[band, word] + slow - 0.002:
                continue
            err = abs(lnf[band, word] - math.log(3.2e9))
            if best is None or err < best[0]:
                best = (err, band, word)
    if best is None:
        sys.exit("window: no band holds the main on a unary carry with the replica 1.5 counts below it")
    _, band, word_m = best
    word_r = int(np.argmin(np.abs(lnf[band] - (lnf[band, word_m] + slow))))
    codes = {"band": band, "m": word_m, "r": word_r}

    # the main's own frequency at that code, in the whole top, injection off, at this step; the
    # replica, off, holds the main's word here, since at fast the operating point was found with
    # both words equal and not with the replica's own
    tstop = 18e-9
    cal = plain_deck("loop_lock", band=band, fine_m=word_m, fine_m2=word_m, fine_r=word_m, pw=PW, inj=0,
                     ncyc=1, t1="30n", tmax=TMAX, tstop=f"{tstop:.4g}")
    _, start = b.run_from_op("cal", cal, "the main's frequency at its preset code, injection off")
    w = edges.read_wrdata(b.path("loop.dat"))
    rise = edges.clean_rising(w["time"], w["v(xtop.oap_m)"] - w["v(xtop.oan_m)"])
    rise = rise[rise > 8e-9]
    if len(rise) < 10:
        sys.exit("window: the main did not run in the calibration")
    f_main = (len(rise) - 1) / (rise[-1] - rise[0])
    return codes, f_main / N, start


def build_logic(b, codes):
    source = b.path("window_ctrl.v")
    with open(source, "w") as out:
        for name in ["benches/window_ctrl.sv"] + sorted(f"rtl/{f}" for f in os.listdir(os.path.join(ROOT, "rtl"))
                                                        if f.endswith(".sv")):
            with open(os.path.join(ROOT, name)) as handle:
                out.write(handle.read() + "\n")
    defines = {"N": N, "PRESET_BAND": codes["band"], "PRESET_FINE_M": codes["m"], "PRESET_FINE_R": codes["r"],
               "OFFSET": codes["m"] - codes["r"], "WIN8": WIN8, "SETTLE": SETTLE, "TRACK_AT": TRACK_AT, "PW": PW}
    script = shutil.which("vlnggen") or "/usr/local/share/ngspice/scripts/vlnggen"
    cmd = ["ngspice", script, "--"] + [f"-D{k}={v}" for k, v in defines.items()] + ["window_ctrl.v"]
    done = subprocess.run(cmd, cwd=b.dir, capture_output=True, text=True)
    if done.returncode or not os.path.exists(b.path("window_ctrl.so")):
        sys.exit("window: the logic did not build with Verilator:\n" + done.stdout[-2000:] + done.stderr[-2000:])


def main():
    b = Bench("window")
    # the window run starts from the calibration's operating point: solved afresh with the logic's
    # outputs low, the whole top's operating point failed at tt from every start tried
    codes, fref, start = codes_for(b)
    for key, value in codes.items():
        b.figure(f"preset_{key}", value)
    b.figure("fref_mhz", fref / 1e6, "{:.7g}")
    build_logic(b, codes)
    tstop = T1 + (NEDGES - 0.5) / fref
    body = plain_deck("window_top", fref=f"{fref:.9g}", t1=f"{T1:.4g}", tmax=TMAX, tstop=f"{tstop:.6g}", pw=PW,
                      band=codes["band"])
    with open(b.netlist) as handle, open(os.path.join(ROOT, "top", "chetrack_analog.sp")) as top:
        body, table, ndevs = stress.instrument(body, handle.read(), top.read())
    text, _ = b.run_from_op("window", body, "one tracking step in lock, the logic in d_cosim", first=start)
    report(b, text, fref, table, ndevs)
    b.done()


def report(b, text, fref, table, ndevs):
    w = edges.read_wrdata(b.path("window.dat"))
    t = w["time"]
    b.figure("sim_ns", float(t[-1] * 1e9))
    t0 = 1 / (N * fref)
    ref_edges = np.array([T1 + k / fref for k in range(NEDGES)])
    rise = edges.clean_rising(t, w["v(outp)"] - w["v(outn)"])
    phases = edges.edge_phases(ref_edges, rise, t0)
    if len(phases) < NEDGES:
        sys.exit(f"window: {len(phases)} edge phases of {NEDGES}: the output stopped")
    for k, p in enumerate(phases):
        print(f"# edge {k} phase {p * 1e12:.2f} ps")
    before = float(np.mean(phases[list(BEFORE)]))
    b.figure("lock_spread_ps", float(np.ptp(phases[list(BEFORE)]) * 1e12))
    after = phases[BEFORE[-1] + 1:]
    b.figure("window_disturb_ps", float(np.max(np.abs(after - before)) * 1e12))
    b.figure("window_end_ps", float((np.mean(phases[-3:]) - before) * 1e12))

    # the logic's count against ngspice's own count of the same div edges
    found = re.findall(r"logic_count = (\d+) fine_r_before = (\d+) fine_r_after = (\d+) "
                       r"fine_m_before = (\d+) fine_m_after = (\d+)", text)
    if len(found) != 1:
        sys.exit(f"window: the logic printed {len(found)} counts, not one")
    lcount, r0, r1, m0, m1 = (int(v) for v in found[0])
    vh = b.vddl / 2
    win = w["v(win)"]
    t_on, t_off = edges.crossings(t, win, vh), edges.crossings(t, win, vh, rising=False)
    if len(t_on) != 1 or len(t_off) != 1:
        sys.exit("window: no single window in the run")
    ref_rise = edges.crossings(t, w["v(ref)"], vh)
    ta = ref_rise[ref_rise <= t_on[0]].max()
    tb = ref_rise[ref_rise <= t_off[0]].max()
    div = w["v(div)"]
    div_edges = np.concatenate([edges.crossings(t, div, vh), edges.crossings(t, div, vh, rising=False)])
    ng_count = int(np.sum((div_edges >= ta) & (div_edges < tb)))
    target = N * 8 * WIN8 / 16
    b.figure("logic_count", lcount)
    b.figure("ngspice_count", ng_count)
    b.figure("fll_count_err", abs(lcount - ng_count))
    b.figure("replica_counts_off", ng_count - target)
    wanted = 1 if ng_count < target else -1 if ng_count > target else 0
    b.figure("fll_sign_ok", float(wanted != 0 and r1 - r0 == wanted and m1 - m0 == wanted))
    b.figure("main_word_before", m0)
    b.figure("main_word_after", m1)

    over, worst = stress.judge(measures(text), table)
    print(f"# stress: {ndevs} devices checked; the closest to its limit: {worst[1]}")
    b.figure("stress_violations", over)
    b.figure("stress_margin_v", -worst[0])

    def power(t_a, t_b):
        return (b.vdd * abs(time_mean(t, w["i(vvcc)"], t_a, t_b))
                + b.vddl * abs(time_mean(t, w["i(vvddl)"], t_a, t_b)))
    p_off = power(ref_edges[OFF[0]], ref_edges[OFF[-1]])
    p_on = power(ta, tb)
    b.figure("power_off_mw", p_off * 1e3)
    b.figure("power_on_mw", p_on * 1e3)
    # the logic's share: an estimate from its netlist synthesised to the kit's typical cells, the
    # flip-flops' internal clock energy included
    logic = logic_power.estimate(ROOT, logic_power.default_liberty(), b.dir, f_clk=fref, vdd=b.vddl)
    logic_mw = logic["estimate_mw"] + logic["clock_internal_mw"]
    b.figure("logic_cells", logic["cells"])
    b.figure("logic_flip_flops", logic["flip_flops"])
    b.figure("power_logic_est_mw", logic_mw)
    b.figure("power_mw", (0.102 * p_on + 0.898 * p_off) * 1e3 + logic_mw)


if __name__ == "__main__":
    main()
