"""Loop bench: the whole analog top on transistors, locked at N = 32 from preset codes, and the
C++ model on the same phase step and fine-code step.

The deck is benches/loop_lock.sp. This driver picks the preset codes from block runs, runs the
deck and measures the edge phase at each injection. The model's fit comes from this bench's own
block runs at the corner's temperature and a phase transfer function measured here (ptf.py).
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import ROOT, Bench, measures, plain_deck  # noqa: E402
import edges  # noqa: E402
import fit  # noqa: E402
import maps  # noqa: E402
from measure import MeasureError, pulse_phases, response_error_pct, settling_tau  # noqa: E402
from model import STATED  # noqa: E402
import ptf  # noqa: E402
import stress  # noqa: E402

N, FREF = 32, 100e6
F0 = N * FREF
T0 = 1 / F0
TMAX = "12.5p"                 # 25 steps a cycle at 3.2 GHz; the calibration runs use the same step
PRESET_ALPHA = 0.0015
PW = 0                          # pulse width code 00: about one and a half to two stage delays at 3.2 GHz
FREE_FROM = 8e-9               # the main's start-up is over
PROBE_AT = 12.5e-9             # first of the free run's probe injections
PROBES = 3                     # injections that find the phase the main locks to
AFTER_START = 35               # 15 to settle and 20 to hold
AFTER_CODE = 6
NCYC = AFTER_START + AFTER_CODE
DCODE = -32                    # the main's fine-code step: about 0.14 % down, 16 ps of static phase
PTF_PULSES = 8                 # pulses in each of two runs
LOCKED = (15, AFTER_START)     # the injections whose mean is the locked phase before the code step
SETTLE_AT = 14e-9              # the code step of the settling run, 6 ns of free edges after start-up
SETTLE_STOP = 100e-9            # the step's tail: 20 ns settling constants at slow and tt


def deck(b, codes, **extra):
    values = dict(band=codes["band"], fine_m=codes["m"], fine_m2=codes["m"] + DCODE, fine_r=codes["r"], pw=PW,
                  ncyc=NCYC, tmax=TMAX)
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
    cal = deck(b, codes, inj=0, ncyc=1, t1="30n", tstop=f"{tstop:.4g}")
    _, start = b.run_from_op("cal", cal, "preset codes in the whole top, injection off")
    w = edges.read_wrdata(b.path("loop.dat"))
    f_now = free_frequency(w["time"], w["v(xtop.oap_m)"] - w["v(xtop.oan_m)"], FREE_FROM, tstop)
    gain = float(np.interp(xm, xs, np.gradient(np.log(f_m), xs)))     # d ln f / dx, negative
    dx = math.log(target / f_now) / gain
    codes["m"] = int(np.clip(round(codes["m"] - dx / dmap.lsb), 0, 4095))
    codes["r"] = codes["m"]
    return codes, start, (dmap, xs, f_m)


def free_run(b, codes, start):
    """The lock deck at the preset codes, free until PROBE_AT and then injected PROBES times: the
    same run as the lock run's up to the lock run's first reference edge t1. The probes give the
    phase the main locks to, and t1 is placed so that the free-running main's edge phase there
    lies a quarter period below it. Returns (t1, free offset, the main's free phase at t1,
    the probes' phases, the operating-point start)."""
    tstop = PROBE_AT + (PROBES - 1) / FREF + 2 * T0
    free = deck(b, codes, t1=f"{PROBE_AT:.6g}", ncyc=PROBES, tstop=f"{tstop:.6g}")
    _, start = b.run_from_op("free", free, "the lock deck free, then a few probe injections", first=start)
    w = edges.read_wrdata(b.path("loop.dat"))
    t = w["time"]
    offset = free_frequency(t, w["v(xtop.oap_m)"] - w["v(xtop.oan_m)"], FREE_FROM, PROBE_AT) / F0 - 1
    rise = edges.clean_rising(t, w["v(outp)"] - w["v(outn)"])
    probes = edges.edge_phases(PROBE_AT + np.arange(PROBES) / FREF, rise, T0)
    if len(probes) < PROBES:
        sys.exit(f"loop: {len(probes)} probe phases of {PROBES}: the output stopped")
    locked = edges.geometric_final(probes)

    # the last free edge that puts t1 before the probes, with the lock run's first phase a
    # quarter period below the locked one
    wanted = (locked - T0 / 4) % T0
    free_edges = rise[(rise >= FREE_FROM) & (rise < PROBE_AT)]
    fits = free_edges[(free_edges - wanted >= FREE_FROM) & (free_edges - wanted <= PROBE_AT - 0.1e-9)]
    if not len(fits):
        sys.exit("loop: no free-running edge places the first reference edge before the probes")
    t1 = float(fits[-1] - wanted)
    return t1, offset, wanted, probes, start


def main():
    b = Bench("loop")
    # the lock run starts from the free run's operating point: solved afresh with its
    # injection enabled, the whole top's operating point failed at tt
    codes, start, law = preset_codes(b)
    t1, offset, free_phase, probes, start = free_run(b, codes, start)
    for k, p in enumerate(probes):
        print(f"# probe {k} phase {p * 1e12:.2f} ps")
    body = deck(b, codes, t1=f"{t1:.6g}")
    with open(b.netlist) as handle, open(os.path.join(ROOT, "top", "chetrack_analog.sp")) as top:
        body, table, ndevs = stress.instrument(body, handle.read(), top.read())
    text, _ = b.run_from_op("lock", body, "the whole loop: lock from a quarter-period error, a code step", first=start)
    report(b, codes, text, table, ndevs, t1, offset, free_phase)
    # a comparison that cannot be made leaves its two rows unmeasured, not the lock's
    try:
        compare(b, codes, law, t1, offset)
    except (MeasureError, SystemExit) as failed:
        print(f"# the model comparison was not made: {failed}")
    b.done()


def report(b, codes, text, table, ndevs, t1, offset, free_phase):
    w = edges.read_wrdata(b.path("loop.dat"))
    t = w["time"]
    b.figure("sim_ns", float(t[-1] * 1e9))
    b.figure("preset_band", codes["band"])
    b.figure("preset_fine_m", codes["m"])
    b.figure("preset_offset_pct", offset * 100)
    b.figure("first_edge_ns", t1 * 1e9)

    rise = edges.clean_rising(t, w["v(outp)"] - w["v(outn)"])
    ref_edges = t1 + np.arange(NCYC) / FREF
    phases = edges.edge_phases(ref_edges, rise, T0)
    if len(phases) < NCYC:
        sys.exit(f"loop: {len(phases)} edge phases of {NCYC}: the output stopped")
    for k, p in enumerate(phases):
        print(f"# edge {k} phase {p * 1e12:.2f} ps")
    kcode = AFTER_START
    lock = edges.lock_settling(phases[:kcode])
    final = lock.final
    # the free-running main's phase at the first reference edge against the phase it locks to
    start_err = free_phase - final
    start_err -= T0 * round(start_err / T0)
    b.figure("start_err_ps", start_err * 1e12)
    b.figure("start_err_period", start_err / T0)
    b.figure("settle_cycles", lock.settle)
    b.figure("hold_cycles", lock.hold)
    b.figure("hold_trend_ps", lock.trend_ps)
    b.figure("code_step_ps", float((np.mean(phases[-3:]) - final) * 1e12))
    np.savez(b.path("loop_phases.npz"), phases=phases, ref_edges=ref_edges, kcode=kcode, start_err=start_err)

    swing = edges.output_swing(t, w["v(outp)"], w["v(outn)"], w["v(vss)"], ref_edges[kcode - 10], ref_edges[kcode])
    print(f"# output swing over {swing.cycles} cycles into 100 fF a side, against the chip's vss")
    b.figure("out_swing_mv", swing.single * 1e3)
    b.figure("out_swing_diff_mv", swing.differential * 1e3)
    over, worst = stress.judge(measures(text), table)
    print(f"# stress: {ndevs} devices checked; the closest to its limit: {worst[1]}")
    b.figure("stress_violations", over)
    b.figure("stress_margin_v", -worst[0])


def step_fit(b, codes, law, offset):
    """The model's fit from this bench's runs: the band map and the main's law at the corner's
    temperature, and a phase transfer function of single pulses at the preset code."""
    dmap, xs, f_m = law
    points = ptf.measure(b, codes["band"], codes["m"], T0 / (1 + offset), count=PTF_PULSES, tmax=TMAX)
    b.figure("model_ptf_points", len(points))
    order = np.argsort(xs)
    head = {"corner": b.corner, "process": os.environ.get("SIGNOFF_PROCESS", b.corner), "vdd": f"{b.vdd:g}",
            "vddl": f"{b.vddl:g}", "temp": f"{b.temp:g}", "seed": b.seed or "0", "fref_hz": f"{FREF:g}"}
    # one temperature measured: the same tables stand 1 C either side, so that every weight of the
    # model's temperature law falls on this corner's own
    temps = [b.temp - 1, b.temp, b.temp + 1]
    x = {ring: {ti: dmap.x["m"] for ti in range(3)} for ring in "mr"}
    laws = {ring: {ti: (np.asarray(xs)[order], np.log(f_m)[order]) for ti in range(3)} for ring in "mr"}
    scalars = dict({k: v for k, (v, _) in STATED.items()}, pushing_ppm_mv=0.0, prescaler_delay_s=0.0)
    comments = {k: c for k, (_, c) in STATED.items()}
    comments.update(top=f"loop bench at {b.corner}: the main's band map and law at {b.temp:g} C only, the "
                        "replica's tables the main's (the step run holds no replica)",
                    pushing_ppm_mv="not measured in this bench: the step run holds vcc",
                    prescaler_delay_s="not measured in this bench: the step run counts nothing",
                    dac_powerup="not measured in this bench: the step run starts with the DAC settled")
    path = b.path("loop.fit")
    fit.Fit(head, temps, x, laws, points, [(0.0, 1.0), (1e-6, 1.0)], scalars, comments).write(path)
    return path


def dac_settling(b, codes):
    """The time constant (s) with which the main's frequency follows the fine-code step: the main
    on the bias and DAC alone at the lock run's code, its word stepped by DCODE through the
    logic's drivers, read from the edges before and after the step."""
    body = plain_deck("ring_step", band=codes["band"], fine=codes["m"], fine2=codes["m"] + DCODE,
                      tcode=f"{SETTLE_AT:.6g}", tmax=TMAX, tstop=f"{SETTLE_STOP:.6g}")
    b.run_from_op("settle", body, "the main on the bias and DAC through the fine-code step")
    w = edges.read_wrdata(b.path("ring_step.dat"))
    rise = edges.clean_rising(w["time"], w["v(oap_m)"] - w["v(oan_m)"], order=3)
    tau, step, rms = settling_tau(rise, SETTLE_AT, FREE_FROM, SETTLE_STOP, T0)
    b.figure("dac_tau_ns", tau * 1e9)
    b.figure("dac_step_pct", step * 100)
    b.figure("dac_settle_rms_ps", rms * 1e12)
    return tau


def compare(b, codes, law, t1, offset):
    """The model's step run against the lock run's edge phases before each pulse."""
    tau = dac_settling(b, codes)
    path = step_fit(b, codes, law, offset)
    w = edges.read_wrdata(b.path("loop.dat"))
    rise = edges.clean_rising(w["time"], w["v(outp)"] - w["v(outn)"], order=3)
    ref_edges = t1 + np.arange(NCYC) / FREF
    tran = np.unwrap(pulse_phases(rise, ref_edges, T0 / (1 + offset), FREE_FROM, ptf.WAKE) * 2 * np.pi) / (2 * np.pi)
    got, cpu = fit.run_model(path, "step", N, "--phase", f"{tran[0]:.6f}", "--offset-pct", f"{offset * 100:.6f}",
                             "--band", codes["band"], "--word", codes["m"], "--before", AFTER_START,
                             "--code-step", DCODE, "--after", AFTER_CODE,
                             "--dac-tau-s", f"{tau:.6g}")
    b.cpu += cpu
    model = np.array([fit.figure(got, f"edge_phase_{k}", "step") for k in range(NCYC)])
    model = np.unwrap(model * 2 * np.pi) / (2 * np.pi)
    for k, (p, q) in enumerate(zip(tran, model)):
        print(f"# edge {k} before its pulse: transistors {p * T0 * 1e12:+.2f} ps, model {q * T0 * 1e12:+.2f} ps")
    base_t, base_m = (float(np.mean(v[LOCKED[0]:LOCKED[1]])) for v in (tran, model))
    kcode = AFTER_START
    phase_step = tran[0] - base_t
    code_step = float(np.mean(tran[-3:])) - base_t
    b.figure("model_locked_ps", (base_m - base_t) * T0 * 1e12)
    b.figure("model_code_step_ps", (float(np.mean(model[-3:])) - base_m) * T0 * 1e12)
    b.figure("tran_code_step_ps", code_step * T0 * 1e12)
    b.figure("model_phase_err_pct", response_error_pct(tran[:kcode], model[:kcode], base_t, base_m, phase_step))
    b.figure("model_code_err_pct", response_error_pct(tran[kcode:], model[kcode:], base_t, base_m, code_step))


if __name__ == "__main__":
    main()
