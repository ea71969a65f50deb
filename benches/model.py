"""Model bench: the blocks measured at the corner (and the sample's mismatch), written as the C++
model's fit, then the model's calibration, temperature ramps and ripple run.

The DAC's splits at three temperatures come from operating points (maps.DacMap), the rings' ln f
at a few splits a temperature from short transients on the DAC's currents (maps.ring_freqs),
pushing from the rings on the DAC's currents with vcc 50 mV either side, the injection's phase
transfer function from single pulses into the free-running main on transistors (ptf.py), and the
DAC's fine part as it comes up after the bias enable (benches/dac_powerup.sp), which the model's
calibration from reset runs on.
"""

import os
import re
import sys
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Bench, plain_deck  # noqa: E402
import fit  # noqa: E402
import maps  # noqa: E402
import ptf  # noqa: E402
import edges  # noqa: E402
from measure import MeasureError, chain_delay, powerup_settle, powerup_share  # noqa: E402

TEMPS = (-40.0, 42.5, 125.0)
SPLITS = 4
PUSH_STEP = 0.05                  # V at the package pin
PUSH_CODE = (8, 2047)
F32 = 3.2e9
RAMP_N = (20, 32)
RIPPLE_N = 32
DIVIDER_STOP, DIVIDER_FROM = "16n", 6e-9
JITTER_GRID = 16                  # the transfer function's even grid for the jitter estimate

# stated terms, from the residual budget's design values, not measured here
STATED = {
    "pull_ppm": (20.0, "stated, not measured: the replica's pull by the locked main, the budget's design value"),
    "thermal_k": (0.33, "stated, not measured: main minus replica in tracking, the budget's 50 ppm at the "
                        "bias's 150 ppm/K"),
    "selfheat_k": (11.0, "stated, not measured: a ring device's junction over the die, 1 mW at 11.4 kK/W"),
}


def dac_tables(b):
    """({ti: DacMap}, {tag: ((isig_m, ilat_m, isig_r, ilat_r), bias currents)}): the DAC map at
    each of TEMPS, and the currents at one code with vcc PUSH_STEP above and below, at the
    corner's temperature. Each code is an operating point from ngspice's own start, as DacMap's:
    a DC sweep of the code index cost as much a point and stopped at 42.5 C in a mismatch sample,
    where no point of it converged from the one before."""
    deck = maps.dac_deck(b)
    ops = maps.dac_ops()
    per_code = "\n".join(f"alter Vkidx dc = {k}\nop\necho kidx {k}\nprint i(vsm) i(vlm) i(vsr) i(vlr)"
                         for k in range(len(ops)))
    control = ["set numdgt=12"]
    for ti, temp in enumerate(TEMPS):
        control += [f"echo table {ti}", f"option temp={temp}", "alter Vkidx dc = 0", "op",
                    "print i(vbm) i(vbr) i(vbx) i(vbp) i(vbo)", per_code]
    control += [f"option temp={b.temp}", f"alter Vkidx dc = {ops.index(PUSH_CODE)}"]
    for tag, sign in (("up", 1), ("down", -1)):
        control += [f"echo pushing {tag}", f"alter vvcc dc={b.vdd + sign * PUSH_STEP:.6g}", "op",
                    "print i(vsm) i(vlm) i(vsr) i(vlr)", "print i(vbm) i(vbr) i(vbx) i(vbp) i(vbo)"]
    body = deck[:deck.index(".control")] + ".control\n" + "\n".join(control) + "\n.endc\n"
    return read_tables(b.run("dac_tables", body, "DAC currents over the codes at three temperatures, and at vcc +-50 mV"))


def read_tables(text):
    """The DAC maps and pushing currents of dac_tables from its log."""
    parts = re.split(r"(?m)^(table \d+|pushing (?:up|down))[ \t]*$", text)
    found = dict(zip(parts[1::2], parts[2::2]))
    tables = {}
    for ti in range(len(TEMPS)):
        if f"table {ti}" not in found:
            raise MeasureError(f"the DAC run holds no table {ti}")
        tables[ti] = maps.DacMap.from_log(found[f"table {ti}"])
    push = {}
    for tag in ("up", "down"):
        if f"pushing {tag}" not in found:
            raise MeasureError(f"the DAC log holds no pushing {tag}")
        block = found[f"pushing {tag}"]
        push[tag] = (maps.dac_currents("kidx 0\n" + block, 1)[0], maps.bias_currents(block))
    return tables, push


def ring_lines(b, temp, ib):
    return (f"option temp={temp}\nalter vvcc dc={b.vdd:.6g}\n"
            + "".join(f"alter i{n[1:]} dc={ib[n]:.6e}\n" for n in ("vbm", "vbr", "vbx")))


def ring_laws(b, tables, push):
    """(xs, {ring: [ln f at xs, one array a table]}, pushing in ppm/mV of each ring)."""
    spans = np.array([tables[ti].span() for ti in tables])
    count = SPLITS
    xs = np.linspace(spans[:, 0].min(), spans[:, 1].max(), count)
    currents, extra = [], []
    for ti, temp in enumerate(TEMPS):
        it = tables[ti].itot
        for x in xs:
            currents.append((it * (1 - x), it * x, it * (1 - x), it * x))
            extra.append(ring_lines(b, temp, tables[ti].ib))
    for tag, sign in (("up", 1), ("down", -1)):
        cur, ib = push[tag]
        currents.append(cur)
        extra.append(ring_lines(b, b.temp, ib).replace(f"alter vvcc dc={b.vdd:.6g}",
                                                       f"alter vvcc dc={b.vdd + sign * PUSH_STEP:.6g}"))
    f_m, f_r, _ = maps.ring_freqs(b, tables[0], None, "model_rings", extra, currents=currents)
    laws = {}
    for ring, f in (("m", f_m), ("r", f_r)):
        laws[ring] = [np.log(f[ti * count:(ti + 1) * count]) for ti in range(len(TEMPS))]
    pushing = {}
    for ring, f in (("m", f_m), ("r", f_r)):
        up, down = f[-2], f[-1]
        pushing[ring] = (up - down) / (0.5 * (up + down)) / (2 * PUSH_STEP * 1e3) * 1e6
    return xs, laws, pushing


def prescaler_delay(b, table, x):
    """The prescaler's delay from an edge of the main's oa output to div's edge, through the mux:
    the main on the DAC's currents at split x, the mux on it, the prescaler behind."""
    it, ib = table.itot, table.ib
    stages = ["oa"] + [f"s{k}" for k in range(1, 6)]
    probes = "v(oap_m) v(oan_m) " + " ".join(f"v(xpre.s{k}p) v(xpre.s{k}n)" for k in range(1, 6)) + " v(div)"
    control = (f"alter Ism dc={it * (1 - x):.6e}\nalter Ilm dc={it * x:.6e}\n" + maps.set_tie("men", 1)
               + f"set wr_singlescale\nset wr_vecnames\ntran {maps.TMAX} {DIVIDER_STOP} 0 {maps.TMAX}\n"
               + f"wrdata prescaler.dat {probes}")
    deck = maps.rings_deck(b, table, control, replica=False)
    deck = deck.replace(".option method=trap", f"""Ibp vcc bp {ib['vbp']:.6e}
{maps.tie("men_pre", 1)}
Xpre vcc vddl vss bp men_pre mp mn div prescaler
Cdiv div vss 20f ; the counter's input and its wire (estimate)
.option method=trap""")
    b.run("prescaler", deck, "the prescaler's delay behind the mux")
    w = edges.read_wrdata(b.path("prescaler.dat"))
    t = w["time"]
    both = []
    for name, (p, n) in zip(stages, [("v(oap_m)", "v(oan_m)")] + [(f"v(xpre.s{k}p)", f"v(xpre.s{k}n)")
                                                                     for k in range(1, 6)]):
        v = w[p] - w[n]
        both.append(np.sort(np.concatenate([edges.crossings(t, v, 0.0), edges.crossings(t, v, 0.0, rising=False)])))
    div = w["v(div)"] - 0.5 * b.vddl
    out = np.sort(np.concatenate([edges.crossings(t, div, 0.0), edges.crossings(t, div, 0.0, rising=False)]))
    out = out[out > DIVIDER_FROM]
    if not len(out):
        sys.exit(f"model: the prescaler gave no edge after {DIVIDER_FROM * 1e9:g} ns; see {b.path('prescaler.log')}")
    return chain_delay(both, float(out[-1]))


def dac_powerup(b):
    """[(seconds from the enable, share)] of the fine sinks' current as the bias enable rises, and
    the time until both rings' splits stay within one fine LSB of their final values: the bias and
    DAC from en_bias low, the main's word at 4095 and the replica's at 0, each port into the ring's
    own input devices."""
    b.run("dac_powerup", plain_deck("dac_powerup"), "the bias and DAC from the bias enable", nodeset=False)
    w = edges.read_wrdata(b.path("dac_powerup.dat"))
    t = w["time"]
    rises = edges.crossings(t, w["v(en_bias)"] - 0.5 * b.vddl)
    if not len(rises):
        raise MeasureError("dac_powerup: en_bias never rose")
    ports = tuple(w[f"i({source})"] for source in ("vsm", "vlm", "vsr", "vlr"))
    settle = powerup_settle(t, ports, float(rises[0]))
    since, share = powerup_share(t, ports, float(rises[0]))
    return list(zip(since, share)), settle


def measured_fit(b):
    """The fit of this corner and sample, written into the run folder; returns its path."""
    tables, push = dac_tables(b)
    b.figure("dac_dc_err_lsb", max(tables[ti].dc_err_lsb for ti in tables))
    xs, laws, pushing = ring_laws(b, tables, push)
    for ti, temp in enumerate(TEMPS):
        for ring in "mr":
            print(f"# ring {ring} at {temp:g} C: " + ", ".join(
                f"{x:.4f} {np.exp(v) / 1e9:.4f} GHz" for x, v in zip(xs, laws[ring][ti])))
    b.figure("pushing_ppm_mv", pushing["m"])
    b.figure("pushing_replica_ppm_mv", pushing["r"])
    head = {"corner": b.corner, "process": os.environ.get("SIGNOFF_PROCESS", b.corner), "vdd": f"{b.vdd:g}",
            "vddl": f"{b.vddl:g}", "temp": f"{b.temp:g}", "seed": b.seed or "0", "fref_hz": "1e8"}
    x = {ring: {ti: tables[ti].x[ring] for ti in tables} for ring in "mr"}
    law = {ring: {ti: (xs, laws[ring][ti]) for ti in tables} for ring in "mr"}

    # a code near 3.2 GHz at the corner's temperature for the phase runs
    band, word = fit.band_for(SimpleNamespace(temps=TEMPS, x=x, law=law), "m", b.temp, F32)
    word = int(round(word))
    b.figure("ptf_band", band)
    b.figure("ptf_word", word)
    points = ptf.measure(b, band, word, 1 / F32, count=8, second=not b.seed)
    b.figure("ptf_points", len(points))
    delay = prescaler_delay(b, tables[len(TEMPS) // 2], float(np.mean(xs)))
    b.figure("prescaler_delay_ps", delay * 1e12)
    powerup, settle = dac_powerup(b)
    b.figure("dac_settle_us", settle * 1e6)

    scalars = dict({k: v for k, (v, _) in STATED.items()}, pushing_ppm_mv=pushing["m"], prescaler_delay_s=delay)
    comments = {k: c for k, (_, c) in STATED.items()}
    comments["top"] = f"model bench at {b.corner}" + (f", mismatch sample {b.seed}" if b.seed else "")
    comments["dac_powerup"] = "the fine sinks' current over its final value, by seconds from the bias enable"
    measured = fit.Fit(head, TEMPS, x, law, points, powerup, scalars, comments)
    path = b.path("model.fit")
    measured.write(path)
    b.figure("d_lsb", fit.offset_lsb(measured, b.temp, F32))
    b.figure("fine_gain_change_pct", fit.gain_change(measured, F32) * 100)
    return path, tables, (band, word), points


def jitter_estimate(b, tables, code, points):
    """The jitter estimate (jitter.py) of the main at 3.2 GHz: the DAC's currents and the code's
    split at the corner's temperature, and the transfer function read here on an even grid."""
    try:
        import jitter
    except ImportError as missing:
        raise MeasureError(f"the jitter estimate is missing ({missing})") from None
    order = range(len(TEMPS))
    at = SimpleNamespace(itot=float(fit.at_temperature(TEMPS, [tables[ti].itot for ti in order], b.temp)),
                         ib={k: float(fit.at_temperature(TEMPS, [tables[ti].ib[k] for ti in order], b.temp))
                             for k in tables[0].ib})
    split = float(fit.at_temperature(TEMPS, [tables[ti].x["m"][code] for ti in order], b.temp))
    grid = np.arange(JITTER_GRID) / JITTER_GRID - 0.5
    gain = ptf.periodic_gain(points)
    jitter.jitter_figures(b, at, split, (grid, np.array([gain(p) for p in grid])))


def main():
    b = Bench("model")
    try:
        path, tables, code, points = measured_fit(b)
        run_model(b, path)
        # dear, and the jitter row has no samples
        if not b.seed:
            jitter_estimate(b, tables, code, points)
    except MeasureError as failed:
        b.done()
        sys.exit(f"model: {failed}")
    b.done()


def run_model(b, path):
    speeds = []

    def model(*args):
        got, cpu = fit.run_model(path, *args)
        b.cpu += cpu
        print(f"# model {' '.join(map(str, args))}: " + ", ".join(f"{k} {v}" for k, v in got.items())
              + f"; {cpu:.1f} CPU s")
        speeds.append(fit.figure(got, "cycles_per_cpu_s", " ".join(map(str, args))))
        return got

    def need(got, name, what):
        return fit.figure(got, name, what)

    cal = model("calall")
    b.figure("cal_time_us", need(cal, "cal_time_us", "calall"))
    b.figure("cal_failures", need(cal, "cal_failures", "calall"))
    b.figure("cal_halts", need(cal, "cal_halts", "calall"))
    b.figure("residual_trim_pct", need(cal, "residual_trim_pct", "calall"))
    edge_n = int(need(cal, "band_edge_n", "calall"))
    b.figure("band_edge_n", edge_n)
    ramps = []
    for n in dict.fromkeys(RAMP_N + (edge_n,)):
        for way in ("up", "down"):
            got = model("ramp", n, way)
            ramps.append([need(got, k, f"ramp {n} {way}") for k in
                          ("residual_pct", "lock_losses", "headroom_lsb", "case1_ppm", "slips", "fault")])
    ramps = np.array(ramps)
    b.figure("residual_pct", float(np.abs(ramps[:, 0]).max()))
    b.figure("lock_losses", float(ramps[:, 1].sum()))
    b.figure("headroom_lsb", float(ramps[:, 2].min()))
    b.figure("case1_ppm", float(np.abs(ramps[:, 3]).max()))
    b.figure("ramp_slips", float(ramps[:, 4].sum()))
    b.figure("ramp_faults", float(ramps[:, 5].sum()))
    ripple = model("ripple", RIPPLE_N)
    b.figure("ripple_pp_ps", need(ripple, "ripple_pp_ps", "ripple"))
    b.figure("cycles_per_cpu_s", min(speeds))


if __name__ == "__main__":
    main()
