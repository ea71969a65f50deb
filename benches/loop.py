"""Loop bench: every analog block as transistors (top/chetrack_analog.sp), the logic in d_cosim.

Runs (all at the corner signoff gives, one ngspice thread each, one after the other):
 1. maps.DacMap and maps.ring_freqs: the DAC's currents over its codes and the rings' f against
    the split, to choose preset codes: the main 0.15% fast of N fref, the replica 2.5 counts of the
    TEST window slow (3.9% with a 32-cycle window), in the band that centres the main's fine word.
 2. cal: the whole analog top with ideal digital controls at those codes, injection off, to
    measure both free-running frequencies in their real loads and correct the codes once
    (figures preset_offset_pct, replica_offset_pct: the offsets the loop run starts from).
 3. loop: the whole analog top with chetrack_ctrl in d_cosim (benches/loop_ctrl.sv programs its
    registers through the register port: N = 32, the preset codes, injection on at reference
    edge 6). The main acquires from whatever phase it starts with; at reference edge KSTEP the
    reference input moves late by a quarter output period: the quarter-period phase error of the
    lock row, from which settle_cycles and hold_cycles are measured (edges.py has the criterion).
    At TRACK_AT the TEST register's track-now strobe runs one tracking step with a 32-cycle
    window (design review R10): the replica, mux and prescaler power up, SETTLE cycles later the
    window counts the replica, its fine word steps, the main's follows, they power down.
    The window is 32 cycles, not the 64 of the issue: the whole transistor top runs at about
    3.5 CPU seconds a nanosecond at tt (10 ps steps, KLU), so 32 more cycles would add about
    19 CPU minutes a corner to a bench budgeted at 20 (design review R11). `make loop-window64`
    runs the 64-cycle window at tt as a recorded longer run.
Figures: settle_cycles, hold_cycles, acq_cycles, step_err_ps; window_disturb_ps (largest move of
the main's edge phase from the strobe to the end, against its mean over the five injections
before it, R4); fll_count_err (the logic's count less ngspice's own count of the same div edges),
fll_sign_ok, replica_counts_off; out_swing_mv (smaller single-ended peak-to-peak of outp, outn into
100 fF); stress_violations (devices past the kit's limits, stress.py); power_mw =
0.102 P(window on) + 0.898 P(window off) + the logic's estimate (R10), with P from both pads.
The logic is not simulated as transistors: its power is estimated (LOGIC_MW below): chetrack_ctrl
synthesises to about 2,000 generic cells with 383 flip-flops; at 100 MHz and 1.2 V, 1.5 fF
switched a cell at activity 0.5 gives 0.22 mW and the flip-flops' clock pins (2 fF each) 0.11 mW.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import ROOT, Bench, measures, supplies  # noqa: E402
import edges  # noqa: E402
import maps  # noqa: E402
import stress  # noqa: E402

N, FREF = 32, 100e6
WIN32 = int(os.environ.get("CHETRACK_WIN32", "1"))   # TEST window in 32-cycle blocks
F0 = N * FREF
T0 = 1 / F0
T1 = 5e-9                      # first reference edge
KSTEP, TRACK_AT, SETTLE = 18, 26, 8   # SETTLE: the replica runs 25 ns after en, the prescaler divides right from 45 ns
NEDGES = TRACK_AT + 6 + SETTLE + 32 * WIN32 + 4   # to four edges after the power-down
FIRST_INJ = 9                  # the main runs from about edge 7 (codes and enables at edge 6, its tails charge 10 ns)
PRESET_ALPHA = 0.0015
REPLICA_COUNTS = -2.5          # the replica's preset, in counts of the TEST window
TMAX = "10p"                   # 31 steps a cycle at 3.2 GHz: the calibration runs use the same
LOGIC_MW = 0.33
PW = 2                         # pulse width 10 (109 ps at tt): the ring's beta 0.80 to 0.87 over corners
CODE_NETS = ("b3 b2 b1 b0 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0 "
             "r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0").split()
CTRL_NETS = "en_bias en_main en_rep en_mux sel en_pre en_out inj_en pw1 pw0 win".split()
TOP_PORTS = ("vcc vddl vss refin outp outn div ref en_bias en_main en_rep en_mux sel en_pre en_out inj_en pw0 pw1 "
             "b0 b1 b2 b3 m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11")
XTOP = "Xtop " + TOP_PORTS + " chetrack_analog"
# In the loop run the bias's enable comes from the bench, held high: the logic's reset state turns
# the bias on at power-up, but d_cosim's outputs are 0 at the operating point that the transient
# starts from, and the bias's start-up (0.3 to 1.3 us) is not this bench's subject. The logic's own
# en_bias output is left open (en_bias_logic).
XTOP_LOOP = XTOP.replace(" en_bias ", " en_bias_bench ", 1)


def bits(value, prefix, width):
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(width)}


def cal_deck(b, codes):
    """The top with ideal digital controls: everything on but injection, the mux on the main."""
    levels = {"en_bias": 1, "en_main": 1, "en_rep": 1, "en_mux": 1, "sel": 0, "en_pre": 1, "en_out": 1,
              "inj_en": 0, "pw0": PW & 1, "pw1": PW >> 1 & 1}
    levels |= bits(codes["band"], "b", 4) | bits(codes["m"], "m", 12) | bits(codes["r"], "r", 12)
    sources = "\n".join(f"V{net} {net} 0 {{vddl*{lvl}}}" for net, lvl in levels.items())
    n0, n1 = 42, 78                # after 13 ns: the ring's frequency is within 0.01% 12 ns after it starts
    return f"""
{supplies(b.vdd, b.vddl)}
Vrefin refin 0 0
{sources}
{XTOP}
.option method=trap klu
.control
tran {TMAX} 27n 0 {TMAX}
meas tran tm1 when v(xtop.oap_m)=v(xtop.oan_m) rise={n0}
meas tran tm2 when v(xtop.oap_m)=v(xtop.oan_m) rise={n1}
meas tran tr1 when v(xtop.oap_r)=v(xtop.oan_r) rise={n0}
meas tran tr2 when v(xtop.oap_r)=v(xtop.oan_r) rise={n1}
let fm = {n1 - n0}/(tm2-tm1)
let fr = {n1 - n0}/(tr2-tr1)
print fm fr
.endc
"""


def ref_pwl():
    """The reference input: 100 MHz, 100 ps edges, a quarter output period late from edge KSTEP on."""
    pts, edges_s = ["0 0"], []
    for k in range(NEDGES):
        t = T1 + k / FREF + (T0 / 4 if k >= KSTEP else 0.0)
        edges_s.append(t + 50e-12)   # the edge's middle (vddl/2)
        pts += [f"{t:.9e} 0", f"{t + 100e-12:.9e} {{vddl}}", f"{t + 5e-9:.9e} {{vddl}}", f"{t + 5.1e-9:.9e} 0"]
    return "Vrefin refin 0 PWL(" + " ".join(pts) + ")", np.array(edges_s)


def build_logic(b, codes):
    defines = {"N": N, "PRESET_BAND": codes["band"], "PRESET_FINE_M": codes["m"], "PRESET_FINE_R": codes["r"],
               "OFFSET": codes["m"] - codes["r"], "WIN32": WIN32, "SETTLE": SETTLE, "TRACK_AT": TRACK_AT,
               "INJ_EN": 1, "PW": PW}
    rtl = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl")) if f.endswith(".sv"))
    cmd = ["iverilog", "-g2012", "-o", b.path("ctrl.vvp")] + [f"-D{k}={v}" for k, v in defines.items()] \
        + [os.path.join(ROOT, "benches", "loop_ctrl.sv")] + rtl
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode:
        sys.exit("loop: the logic does not compile:\n" + done.stdout + done.stderr)


def loop_deck(b, ref_src, stress_lines, saved):
    nets = CTRL_NETS + CODE_NETS
    outs = " ".join(f"{n}_d" for n in nets)
    analog = " ".join(nets).replace("en_bias", "en_bias_logic", 1)
    tstop = T1 + (NEDGES - 0.5) / FREF
    return f"""
{supplies(b.vdd, b.vddl)}
{ref_src}
Ven_bias en_bias_bench 0 {{vddl}}
{XTOP_LOOP}
* the logic: ref_clk from the reference buffer, div_clk from the prescaler
aadc [div ref] [div_d ref_d] adc_in
.model adc_in adc_bridge(in_low={{vddl/2}} in_high={{vddl/2}} rise_delay=1p fall_delay=1p)
actrl [div_d ref_d] [{outs}] ctrl
.model ctrl d_cosim(simulation="ivlng" sim_args=["ctrl.vvp"] delay=1p)
* its outputs at VDDL levels (the logic's drivers are ideal here: the logic is not transistors)
adac [{outs}] [{analog}] dac_out
.model dac_out dac_bridge(out_low=0 out_high={{vddl}} out_undef={{vddl/2}} t_rise=30p t_fall=30p)
.option method=trap klu
.save v(outp) v(outn) v(refin) v(ref) v(div) v(win) i(vvcc) i(vvddl) {' '.join(f'v({n})' for n in saved)}
.control
tran {TMAX} {tstop:.9e} 0 {TMAX}
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(outp) v(outn) v(ref) v(div) v(win) i(vvcc) i(vvddl)
{chr(10).join(stress_lines)}
.endc
"""


def main():
    b = Bench("loop")
    dmap = maps.DacMap(b)
    xlo, xhi = dmap.span()
    xs = list(np.linspace(xlo, xhi, 5))
    f_m, f_r, _ = maps.ring_freqs(b, dmap, xs, "cal_coarse")
    target_m = F0 * (1 + PRESET_ALPHA)
    target_r = F0 * (1 + REPLICA_COUNTS * 16 / (N * 32 * WIN32))
    xm, xr = maps.split_for(xs, f_m, target_m), maps.split_for(xs, f_r, target_r)
    band, wm = dmap.code_for("m", xm)
    wr = int(np.argmin(np.abs(dmap.x["r"][band] - xr)))
    codes = {"band": band, "m": wm, "r": wr}
    # correct the codes once from the whole top's free-running frequencies, then measure again
    slope = {k: np.gradient(np.log(f), xs) for k, f in (("m", f_m), ("r", f_r))}
    for attempt in range(2):
        got = measures(b.run(f"cal{attempt}", cal_deck(b, codes), "preset codes in the whole top, injection off"))
        if "fm" not in got or "fr" not in got:
            sys.exit(f"loop: the rings did not run in the calibration; see {b.path(f'cal{attempt}.log')}")
        if attempt:
            break
        for ring, f_now, target, x_t in (("m", got["fm"], target_m, xm), ("r", got["fr"], target_r, xr)):
            gain = float(np.interp(x_t, xs, slope[ring]))            # d ln f / dx, negative
            dx = math.log(target / f_now) / gain
            dw = -dx / dmap.lsb                                        # raising the word lowers x
            codes[ring] = int(np.clip(round(codes[ring] + dw), 0, 4095))
    b.figure("preset_band", band)
    b.figure("preset_fine_m", codes["m"])
    b.figure("preset_fine_r", codes["r"])
    b.figure("preset_offset_pct", (got["fm"] / F0 - 1) * 100)
    b.figure("replica_offset_pct", (got["fr"] / F0 - 1) * 100)

    build_logic(b, codes)
    ref_src, ref_edges = ref_pwl()
    with open(b.netlist) as handle, open(os.path.join(ROOT, "top", "chetrack_analog.sp")) as top:
        subs = stress.subcircuits(handle.read(), top.read())
    devs = stress.devices(subs, [XTOP_LOOP.split()])
    lines, table = stress.measures(devs)
    text = b.run("loop", loop_deck(b, ref_src, lines, stress.saved_nodes(devs)), "the whole loop with the logic",
                 timeout=7200)
    b.figure("cosim_time_reversals", b.time_reversals)
    report(b, text, ref_edges, table, len(devs))
    b.done()


def report(b, text, ref_edges, table, ndevs):
    """The loop run's figures, from its log and loop.dat."""
    # ---- the lock ----
    w = edges.read_wrdata(b.path("loop.dat"))
    t = w["time"]
    out = w["v(outp)"] - w["v(outn)"]
    rise = edges.clean_rising(t, out)
    if len(rise) < 100:
        sys.exit("loop: the output did not run")
    # edge phases from reference edge FIRST_INJ on (the codes and injection arrive at edge 6);
    # phases[k] belongs to reference edge k, NaN before FIRST_INJ
    ph = edges.edge_phases(ref_edges[FIRST_INJ:], rise, T0)
    if len(ph) < NEDGES - FIRST_INJ:
        sys.exit("loop: the output stopped before the end")
    phases = np.concatenate([np.full(FIRST_INJ, np.nan), ph])
    _, acq, _ = edges.settling(phases[FIRST_INJ:KSTEP])
    final, settle, hold = edges.settling(phases[KSTEP:])
    b.figure("acq_cycles", acq)
    b.figure("step_err_ps", float((phases[KSTEP - 1] - T0 / 4 - final) * 1e12))
    b.figure("settle_cycles", settle)
    b.figure("hold_cycles", hold)
    before = float(np.mean(phases[TRACK_AT - 5:TRACK_AT]))
    b.figure("window_disturb_ps", float(np.max(np.abs(phases[TRACK_AT:] - before)) * 1e12))
    np.savez(b.path("loop_phases.npz"), phases=phases, ref_edges=ref_edges, kstep=KSTEP, track_at=TRACK_AT)
    # ---- the tracking step: the logic's count against ngspice's ----
    found = re.findall(r"logic_count = (\d+) at_ns = ([-0-9.e+]+) fine_r_before = (\d+) fine_r_after = (\d+)", text)
    if not found:
        sys.exit("loop: the logic printed no count: the tracking window never closed")
    lcount, _, fr_before, fr_after = found[0]
    vh = b.vddl / 2
    win = w["v(win)"]
    t_on, t_off = edges.crossings(t, win, vh)[:1], edges.crossings(t, win, vh, rising=False)[:1]
    if not len(t_on) or not len(t_off):
        sys.exit("loop: no window in the run")
    ref_rise = edges.crossings(t, w["v(ref)"], vh)
    ta = ref_rise[ref_rise <= t_on[0]].max()
    tb = ref_rise[ref_rise <= t_off[0]].max()
    div = w["v(div)"]
    div_edges = np.concatenate([edges.crossings(t, div, vh), edges.crossings(t, div, vh, rising=False)])
    ng_count = int(np.sum((div_edges >= ta) & (div_edges < tb)))
    target = N * 32 * WIN32 // 16
    b.figure("logic_count", int(lcount))
    b.figure("ngspice_count", ng_count)
    b.figure("fll_count_err", abs(int(lcount) - ng_count))
    b.figure("replica_counts_off", ng_count - target)
    step = int(fr_after) - int(fr_before)
    wanted = 1 if ng_count < target else -1 if ng_count > target else 0
    b.figure("fll_sign_ok", float(wanted != 0 and step == wanted))
    # ---- output swing, locked, before the window ----
    t_a, t_b = ref_edges[TRACK_AT - 4], ref_edges[TRACK_AT]
    sel = (t >= t_a) & (t <= t_b)
    b.figure("out_swing_mv", float(min(np.ptp(w["v(outp)"][sel]), np.ptp(w["v(outn)"][sel])) * 1e3))
    # ---- stress ----
    over, worst = stress.judge(measures(text), table)
    print(f"# stress: {ndevs} devices checked; the closest to its limit: {worst[1]}")
    b.figure("stress_violations", over)
    b.figure("stress_margin_v", -worst[0])
    # ---- power: window on (replica, mux, prescaler) and off, from both pads ----
    def power(t0, t1):
        s = (t >= t0) & (t <= t1)
        return b.vdd * abs(np.mean(w["i(vvcc)"][s])) + b.vddl * abs(np.mean(w["i(vvddl)"][s]))
    p_off = power(ref_edges[TRACK_AT - 8], ref_edges[TRACK_AT])
    p_on = power(ta + 5 / FREF, tb - 5 / FREF)
    b.figure("power_off_mw", p_off * 1e3)
    b.figure("power_on_mw", p_on * 1e3)
    b.figure("power_logic_est_mw", LOGIC_MW)
    b.figure("power_mw", (0.102 * p_on + 0.898 * p_off) * 1e3 + LOGIC_MW)


if __name__ == "__main__":
    main()
