"""Model bench: the blocks measured at the corner (and the sample's mismatch), written as the C++
model's fit, then the model's calibration, temperature ramps and ripple run.

The DAC's splits at three temperatures come from operating points (maps.DacMap), the rings' ln f
at a few splits a temperature from short transients on the DAC's currents (maps.ring_freqs),
pushing (at nominal) from the rings on the DAC's currents with vcc 50 mV either side, the
injection's phase transfer function from single pulses into the free-running main on transistors
(ptf.py), and the DAC's fine part as it comes up after the bias enable (benches/dac_powerup.sp),
which the model's calibration from reset runs on.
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
FULL_SCALE_BANDS = (0, 8, 15)
BAND_CHECKS = ((4, 4095), (12, 4095))
CHECKED = 1                       # the table that carries the direct checks

# stated terms, from the residual budget's design values, not measured here
STATED = {
    "pull_ppm": (20.0, "stated, not measured: the replica's pull by the locked main, the budget's design value"),
    "thermal_k": (0.33, "stated, not measured: main minus replica in tracking, the budget's 50 ppm at the "
                        "bias's 150 ppm/K"),
    "selfheat_k": (11.0, "stated, not measured: a ring device's junction over the die, 1 mW at 11.4 kK/W"),
}


def table_ops(checked):
    """The codes solved in one table: the superposition's fine and band codes, the full-scale word
    in FULL_SCALE_BANDS alone, and with checked the direct checks."""
    ops = [op for op in dict.fromkeys(maps.dac_ops())
           if op not in maps.CHECKS and (op[1] != 4095 or op[0] in FULL_SCALE_BANDS)]
    return ops + (list(maps.CHECKS) + list(BAND_CHECKS) if checked else [])


def dac_tables(b):
    """({ti: DacMap}, checks, {tag: ((isig_m, ilat_m, isig_r, ilat_r), bias currents)}): the DAC
    map at each of TEMPS, the direct checks of the middle table (read_tables), and at nominal the
    currents at one code with vcc PUSH_STEP above and below, at the corner's temperature. Each code
    is an operating point of its own: a DC sweep of the code index cost as much a point and stopped
    at 42.5 C in a mismatch sample, where no point of it converged from the one before."""
    index = {op: k for k, op in enumerate(maps.dac_ops())}
    control = ["set numdgt=12"]
    for ti, temp in enumerate(TEMPS):
        ops = table_ops(ti == CHECKED)
        control += [f"echo table {ti}", f"option temp={temp}"]
        for k, op in enumerate(ops):
            control += [f"alter Vkidx dc = {index[op]}", "op"]
            if k == 0:
                control.append("print i(vbm) i(vbr) i(vbx) i(vbp) i(vbo)")
            control += [f"echo kidx {k}", "print i(vsm) i(vlm) i(vsr) i(vlr)"]
    # Newton alone finds no code's point here, so it is skipped: gmin stepping at a factor of 3 a
    # step reaches the same currents (within 3e-10) in fewer iterations than ngspice's own start.
    # Should that fail at some code, the deck runs again from ngspice's own start.
    deck = maps.dac_deck(b)
    head = deck[:deck.index(".control")]
    for options in (".option noopiter gminfactor=3\n", ""):
        body = head + options + ".control\n" + "\n".join(control) + "\n.endc\n"
        try:
            text = b.run("dac_tables", body, "DAC currents over the codes at three temperatures")
            break
        except SystemExit:
            if not options:
                raise
            print("# dac_tables: gmin stepping alone failed at some code; run again from ngspice's own start")
    if not b.seed:
        # from ngspice's own start: gmin stepping alone failed at vcc +-50 mV
        push = ["set numdgt=12", f"option temp={b.temp}", f"alter Vkidx dc = {index[PUSH_CODE]}"]
        for tag, sign in (("up", 1), ("down", -1)):
            push += [f"echo pushing {tag}", f"alter vvcc dc={b.vdd + sign * PUSH_STEP:.6g}", "op",
                     "print i(vsm) i(vlm) i(vsr) i(vlr)", "print i(vbm) i(vbr) i(vbx) i(vbp) i(vbo)"]
        text += b.run("dac_pushing", head + ".control\n" + "\n".join(push) + "\n.endc\n",
                      "DAC currents at one code with vcc +-50 mV")
    return read_tables(text, pushing=not b.seed)


def band_full_scale(cur, band):
    """(isig_m, ilat_m, isig_r, ilat_r) of a band at word 4095: its word 0 plus the full-scale
    step, quadratic in the band through the steps solved in FULL_SCALE_BANDS."""
    for bd in FULL_SCALE_BANDS:
        if (bd, 0) not in cur or (bd, 4095) not in cur:
            raise MeasureError(f"band_full_scale: band {bd} was not solved at both ends of the word")
    known = np.array(FULL_SCALE_BANDS, float)
    steps = np.array([np.subtract(cur[(bd, 4095)], cur[(bd, 0)]) for bd in FULL_SCALE_BANDS])
    return tuple(cur[(band, 0)][c] + np.polyval(np.polyfit(known, steps[:, c], 2), band) for c in range(4))


def read_tables(text, pushing=True):
    """The DAC maps, the checked table's errors and the pushing currents of dac_tables from its
    log. Tables without direct checks carry NaN rows in their place."""
    parts = re.split(r"(?m)^(table \d+|pushing (?:up|down))[ \t]*$", text)
    found = dict(zip(parts[1::2], parts[2::2]))
    tables, checks = {}, {}
    for ti in range(len(TEMPS)):
        if f"table {ti}" not in found:
            raise MeasureError(f"the DAC run holds no table {ti}")
        block = found[f"table {ti}"]
        ops = table_ops(ti == CHECKED)
        cur = dict(zip(ops, maps.dac_currents(block, len(ops))))
        rows = []
        for op in maps.dac_ops():
            if op[1] == 4095 and op[0] not in FULL_SCALE_BANDS:
                rows.append(band_full_scale(cur, op[0]))
            elif op in cur:
                rows.append(cur[op])
            else:
                rows.append((np.nan,) * 4)
        tables[ti] = maps.DacMap.from_currents(maps.bias_currents(block), rows)
        if ti == CHECKED:
            checks["dc_err_lsb"] = tables[ti].dc_err_lsb
            checks["band_err_lsb"] = band_error(tables[ti], cur)
    push = {}
    for tag in ("up", "down") if pushing else ():
        if f"pushing {tag}" not in found:
            raise MeasureError(f"the DAC log holds no pushing {tag}")
        block = found[f"pushing {tag}"]
        push[tag] = (maps.dac_currents("kidx 0\n" + block, 1)[0], maps.bias_currents(block))
    return tables, checks, push


def band_error(table, cur):
    """The largest error (main's LSB) of the map's split against the direct operating points at
    BAND_CHECKS, over both rings."""
    errs = []
    for band, word in BAND_CHECKS:
        for ring, (si, li) in (("m", (0, 1)), ("r", (2, 3))):
            sig, lat = cur[(band, word)][si], cur[(band, word)][li]
            errs.append(abs(lat / (sig + lat) - table.x[ring][band, word]) / table.lsb)
    return float(max(errs))


def ring_lines(b, temp, ib):
    return (f"option temp={temp}\nalter vvcc dc={b.vdd:.6g}\n"
            + "".join(f"alter i{n[1:]} dc={ib[n]:.6e}\n" for n in ("vbm", "vbr", "vbx")))


def ring_laws(b, tables, push):
    """(xs, {ring: [ln f at xs, one array a table]}, pushing in ppm/mV of each ring, or None
    without the pushing currents)."""
    spans = np.array([tables[ti].span() for ti in tables])
    count = SPLITS
    xs = np.linspace(spans[:, 0].min(), spans[:, 1].max(), count)
    currents, extra = [], []
    for ti, temp in enumerate(TEMPS):
        it = tables[ti].itot
        for x in xs:
            currents.append((it * (1 - x), it * x, it * (1 - x), it * x))
            extra.append(ring_lines(b, temp, tables[ti].ib))
    for tag, sign in (("up", 1), ("down", -1)) if push else ():
        cur, ib = push[tag]
        currents.append(cur)
        extra.append(maps.replace_once(ring_lines(b, b.temp, ib), f"alter vvcc dc={b.vdd:.6g}\n",
                                       f"alter vvcc dc={b.vdd + sign * PUSH_STEP:.6g}\n"))
    f_m, f_r, _ = maps.ring_freqs(b, tables[0], None, "model_rings", extra, currents=currents)
    laws = {}
    for ring, f in (("m", f_m), ("r", f_r)):
        laws[ring] = [np.log(f[ti * count:(ti + 1) * count]) for ti in range(len(TEMPS))]
    if not push:
        return xs, laws, None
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
    deck = maps.replace_once(deck, ".control\n", f"""Ibp vcc bp {ib['vbp']:.6e}
{maps.tie("men_pre", 1)}
Xpre vcc vddl vss bp men_pre mp mn div prescaler
Cdiv div vss 20f ; the counter's input and its wire (estimate)
.control
""")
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
    tables, checks, push = dac_tables(b)
    b.figure("dac_dc_err_lsb", checks["dc_err_lsb"])
    b.figure("dac_band_err_lsb", checks["band_err_lsb"])
    xs, laws, pushing = ring_laws(b, tables, push)
    for ti, temp in enumerate(TEMPS):
        for ring in "mr":
            print(f"# ring {ring} at {temp:g} C: " + ", ".join(
                f"{x:.4f} {np.exp(v) / 1e9:.4f} GHz" for x, v in zip(xs, laws[ring][ti])))
    if pushing:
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

    scalars = dict({k: v for k, (v, _) in STATED.items()}, prescaler_delay_s=delay,
                   pushing_ppm_mv=pushing["m"] if pushing else 0.0)
    comments = {k: c for k, (_, c) in STATED.items()}
    if not pushing:
        comments["pushing_ppm_mv"] = ("not measured in a mismatch sample: only the ripple run moves vcc, "
                                      "and a sample runs none")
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
    # the planted circuit fault's check (make fault-model-check) judges cal_time alone
    calall_only = os.environ.get("MODEL_CALALL_ONLY") == "1"
    try:
        path, tables, code, points = measured_fit(b)
        if calall_only:
            print("# MODEL_CALALL_ONLY: calall alone; the ramps, the ripple run and the jitter estimate are not run")
        run_model(b, path, calall_only)
        # dear, and the jitter row has no samples
        if not b.seed and not calall_only:
            jitter_estimate(b, tables, code, points)
    except MeasureError as failed:
        b.done()
        sys.exit(f"model: {failed}")
    b.done()


def run_model(b, path, calall_only=False):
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
    if calall_only:
        return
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
    # ripple_stretch has no samples
    if not b.seed:
        ripple = model("ripple", RIPPLE_N)
        b.figure("ripple_pp_ps", need(ripple, "ripple_pp_ps", "ripple"))
    b.figure("cycles_per_cpu_s", min(speeds))


if __name__ == "__main__":
    main()
