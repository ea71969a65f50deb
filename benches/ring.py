"""Ring bench: both rings with the DAC and the bias, the mux behind them, injection off.

The range's ends are read on the rings fed by the real DAC at the lowest and the highest code.
The fine steps, the bands' overlap and the monotonicity need every code, too many for a transient
each: they come from a map, the DAC's DC currents at every code (maps.DacMap) and the rings'
frequency at a few splits on ideal inputs (maps.ring_freqs). The runs with the real DAC read the
map's own window as well, and the map's error at their codes is printed (super_err_lsb).
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Bench, plain_deck  # noqa: E402
import edges  # noqa: E402
import maps  # noqa: E402
from measure import band_overlap, drift_pushing, fine_gain, fine_steps, map_error_lsb, stored_offset, worse_ends  # noqa: E402

NPOINTS = 9
SAMPLE_POINTS = 7              # a mismatch sample gives the DAC's steps, for which seven splits serve
DRIFT_STEP = 25.0              # C, towards the inside of -40 to 125 C
PUSH_STEP = 0.05               # V at the package pin
FIX_STOP, FIX_FROM = "14n", 8e-9    # differences of runs started alike: settled enough from 8 ns
RANGE_STOP, RANGE_FROM = "12n", 8e-9
# the map's points are read from 4 to 8 ns of a run started from its operating point: the runs
# with the real DAC are read over the same window where they are held against the map
MAP_FROM, MAP_TO = maps.T_SETTLE_S, 8e-9
ENDS = (("low", 0, 0), ("high", 15, 4095))


def main():
    b = Bench("ring")
    dmap = maps.DacMap(b)
    b.figure("itot_ua", dmap.itot * 1e6)
    b.figure("itot_spread_pct", float(np.ptp(dmap.total) / dmap.itot) * 100)
    b.figure("dac_dc_err_lsb", dmap.dc_err_lsb)
    xlo, xhi = dmap.span()
    npoints = SAMPLE_POINTS if b.seed else NPOINTS
    xs = np.linspace(xlo, xhi, npoints)
    mid = maps.set_tie("men", 0) + maps.set_tie("sel", 0)
    extra = [mid] * npoints
    xall = list(xs)
    if not b.seed:
        # the mux off, on the main and on the replica
        extra += [mid, maps.set_tie("men", 1) + maps.set_tie("sel", 0), maps.set_tie("men", 1) + maps.set_tie("sel", 1)]
        xall += [xs[npoints // 2]] * 3
    f_m, f_r, got = maps.ring_freqs(b, dmap, xall, "ring_split", extra)
    f_mux = f_m[npoints:]
    f_m, f_r = f_m[:npoints], f_r[:npoints]
    for k in range(npoints):
        b.figure(f"x{k}", xs[k])
        b.figure(f"f_x{k}_ghz", f_m[k] / 1e9)
    b.figure("split_ratio", float(f_m.max() / f_m.min()))
    b.figure("split_monotonic", float(np.all(np.diff(f_m) < 0) and np.all(np.diff(f_r) < 0)))
    b.figure("swing_mv", got["swing0"] * 1e3)
    b.figure("ring_supply_ma", abs(got["isup0"]) * 1e3)

    def freq(f_pts, xq):
        return np.exp(maps.pchip(xs, np.log(f_pts), xq))
    fbm, fbr = freq(f_m, dmap.x["m"]), freq(f_r, dmap.x["r"])
    fmin_map, fmax_map = worse_ends([fbm[0, 0], fbr[0, 0]], [fbm[15, -1], fbr[15, -1]])
    b.figure("fmin_map_ghz", fmin_map / 1e9)
    b.figure("fmax_map_ghz", fmax_map / 1e9)
    b.figure("overlap_min_pct", min(band_overlap(fbm), band_overlap(fbr)) * 100)
    lsb, step_min, range_min = fine_steps(fbm, fbr)
    b.figure("fine_lsb_pct", lsb * 100)
    b.figure("fine_step_min_pct", step_min * 100)
    b.figure("fine_range_min_pct", range_min * 100)
    # fine gain at 3.2 GHz, for the fine gain's change over temperature
    x32 = maps.split_for(xs, f_m, 3.2e9)
    b.figure("fine_gain_ppm_lsb", fine_gain(xs, f_m, 3.2e9, dmap.lsb))
    if b.seed:
        # the main/replica offset that the trim stores, in words at 3.2 GHz
        band, offset = stored_offset(fbm, fbr, 3.2e9)
        b.figure("d_band", band)
        b.figure("d_lsb", offset)
    if not b.seed:
        b.figure("r4_fdelta_ppm", float((f_mux.max() - f_mux.min()) / f_mux.mean() * 1e6))
    np.savez(b.path("ring_map.npz"), xs=xs, f_m=f_m, f_r=f_r, fbm=fbm, fbr=fbr)
    if not b.seed:
        fixed_errors, seed = drift_and_pushing(b, dmap, x32, fbm)
        errors = range_ends(b, {"m": fbm, "r": fbr}, seed) + fixed_errors
        b.figure("super_err_lsb", max(abs(e) for e in errors))
    b.done()


def window_frequency(w, ring, start, stop=None):
    """A ring's frequency over start to stop (the run's end if None) of a wrdata table."""
    t, v = w["time"], w[f"v(oap_{ring})"] - w[f"v(oan_{ring})"]
    if stop is not None:
        t, v = t[t <= stop], v[t <= stop]
    return maps.frequency(t, v, start)


def range_ends(b, fmap, seed):
    """The range's ends on both rings fed by the real DAC and bias, at the lowest band's lowest
    word and the highest band's highest word; the map's signed error at each in LSB. seed is the
    fixed-code run's operating point as nodesets: at slow the lowest code found none from any
    other start, and from this one it converged."""
    ends, errors = {}, []
    for end, band, word in ENDS:
        control = ["set wr_singlescale", "set wr_vecnames", f"tran {maps.TMAX} {RANGE_STOP} 0 {maps.TMAX}",
                   f"wrdata range_{end}.dat v(oap_m) v(oan_m) v(oap_r) v(oan_r)"]
        body = plain_deck("ring_fixed", band=band, fine=word, rep=1) + ".control\n" + "\n".join(control) + "\n.endc\n"
        b.run_from_op(f"range_{end}", body, f"both rings at the {end}est code", first=seed)
        w = edges.read_wrdata(b.path(f"range_{end}.dat"))
        for ring in "mr":
            f_end = window_frequency(w, ring, RANGE_FROM)
            f_window = window_frequency(w, ring, MAP_FROM, MAP_TO)
            if not np.isfinite(f_end) or not np.isfinite(f_window):
                sys.exit(f"ring: ring {ring} did not run at the {end}est code; see {b.path(f'range_{end}.log')}")
            ends[end, ring] = f_end
            b.figure(f"f_{end}_{ring}_ghz", f_end / 1e9, "{:.7g}")
            errors.append(map_error_lsb(f_window, fmap[ring][band], word))
            b.figure(f"map_err_{end}_{ring}_lsb", errors[-1])
    fmin, fmax = worse_ends([ends["low", "m"], ends["low", "r"]], [ends["high", "m"], ends["high", "r"]])
    b.figure("fmin_ghz", fmin / 1e9)
    b.figure("fmax_ghz", fmax / 1e9)
    return errors


def drift_and_pushing(b, dmap, x32, fbm):
    """The main at a fixed code near 3.2 GHz with bias and DAC: f at the corner, 25 C further
    inside the temperature range, and 50 mV either side of vdd at the package pin. Returns the
    map's signed error at that code in LSB, from the run at the corner, and the run's operating
    point as nodesets."""
    band, word = dmap.code_for("m", x32)
    t_other = b.temp + DRIFT_STEP if b.temp + DRIFT_STEP <= 125 else b.temp - DRIFT_STEP
    runs = [("nominal", ""), ("vcc_up", f"alter vvcc dc={b.vdd + PUSH_STEP}"),
            ("vcc_down", f"alter vvcc dc={b.vdd - PUSH_STEP}"),
            ("warmer" if t_other > b.temp else "cooler", f"alter vvcc dc={b.vdd}\noption temp={t_other}")]
    control = ["set wr_singlescale", "set wr_vecnames"]
    for k, (_, change) in enumerate(runs):
        control += [change, f"tran {maps.TMAX} {FIX_STOP} 0 {maps.TMAX}", f"wrdata fixed{k}.dat v(oap_m) v(oan_m)"]
    body = plain_deck("ring_fixed", band=band, fine=word) + ".control\n" + "\n".join(c for c in control if c) + "\n.endc\n"
    _, start = b.run_from_op("fixed", body, "the main at a fixed code: drift and pushing")
    seed = b.op_nodesets("fixed_seed", start + b.static(body), nodeset=False)
    freqs = []
    for k, (name, _) in enumerate(runs):
        w = edges.read_wrdata(b.path(f"fixed{k}.dat"))
        freqs.append(window_frequency(w, "m", FIX_FROM))
        b.figure(f"f_{name}_ghz", freqs[-1] / 1e9, "{:.7g}")
    f_window = window_frequency(edges.read_wrdata(b.path("fixed0.dat")), "m", MAP_FROM, MAP_TO)
    if not np.all(np.isfinite(freqs + [f_window])):
        sys.exit("ring: the main did not run at its fixed code")
    b.figure("fixed_band", band)
    b.figure("fixed_fine", word)
    drift, push = drift_pushing(freqs[0], freqs[1], freqs[2], freqs[3], b.temp, t_other, PUSH_STEP)
    b.figure("drift_signed_ppm_c", drift)
    b.figure("drift_ppm_c", abs(drift))
    b.figure("pushing_signed_ppm_mv", push)
    b.figure("pushing_ppm_mv", abs(push))
    error = map_error_lsb(f_window, fbm[band], word)
    b.figure("map_err_fixed_m_lsb", error)
    return [error], seed


if __name__ == "__main__":
    main()
