"""Ring bench: ring, DAC and bias on transistors, injection off; the mux as the rings' load.

Figures (design review R1, R4, R11):
  fmin_ghz, fmax_ghz     range ends: band 0 fine 0 and band 15 fine 4095, worse of main and replica
  overlap_min_pct        smallest overlap of adjacent bands' fine ranges, % of frequency
  fine_lsb_pct           largest one-LSB frequency step, any band, either ring
  fine_step_min_pct      smallest one-LSB step (negative: the fine word is not monotonic)
  fine_range_min_pct     smallest fine range of a band, % of frequency
  split_ratio, split_monotonic, x<k>, f_x<k>_ghz   the f-against-split sweep (R1)
  r4_fdelta_ppm          the main's free-running frequency with the mux off, on main, on replica
Method (R11): the DAC's DC currents over all codes (maps.DacMap) and the rings' f at nine splits
across the whole range, seven in a mismatch sample (maps.ring_freqs); a monotone interpolation of
ln f in x maps every code.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Bench, plain_deck  # noqa: E402
import edges  # noqa: E402
import maps  # noqa: E402

NPOINTS = 9
SAMPLE_POINTS = 7              # a mismatch sample gives the DAC's steps, for which seven splits serve
DRIFT_STEP = 25.0              # C, towards the inside of -40 to 125 C
PUSH_STEP = 0.05               # V at the package pin
FIX_STOP, FIX_FROM = "14n", 8e-9    # differences of runs started alike: settled enough from 8 ns


def main():
    b = Bench("ring")
    dmap = maps.DacMap(b)
    b.figure("itot_ua", dmap.itot * 1e6)
    b.figure("itot_spread_pct", float(np.ptp(dmap.total) / dmap.itot) * 100)
    b.figure("super_err_lsb", dmap.super_err_lsb)
    xlo, xhi = dmap.span()
    npoints = SAMPLE_POINTS if b.seed else NPOINTS
    xs = np.linspace(xlo, xhi, npoints)
    mid = "alter Vmen dc=0\nalter Vsel dc=0\n"
    extra = [mid] * npoints
    xall = list(xs)
    if not b.seed:
        # the mux off, on the main and on the replica (R4)
        extra += [mid, f"alter Vmen dc={b.vddl}\nalter Vsel dc=0\n", f"alter Vmen dc={b.vddl}\nalter Vsel dc={b.vddl}\n"]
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
    b.figure("fmin_ghz", max(fbm[0, 0], fbr[0, 0]) / 1e9)
    b.figure("fmax_ghz", min(fbm[15, -1], fbr[15, -1]) / 1e9)
    overlap = min(((f[bb, -1] - f[bb + 1, 0]) / f[bb + 1, 0]).min() for f in (fbm, fbr) for bb in range(15))
    b.figure("overlap_min_pct", overlap * 100)
    steps = np.concatenate([(np.diff(f, axis=1) / f[:, :-1]).ravel() for f in (fbm, fbr)])
    b.figure("fine_lsb_pct", float(np.abs(steps).max()) * 100)
    b.figure("fine_step_min_pct", float(steps.min()) * 100)
    b.figure("fine_range_min_pct", float(min((f[:, -1] / f[:, 0]).min() - 1 for f in (fbm, fbr))) * 100)
    # fine gain near 3.2 GHz, for the second review's case 1 (gain change over temperature)
    x32 = maps.split_for(xs, f_m, 3.2e9)
    slope = np.gradient(np.log(f_m), xs)[np.argmin(np.abs(xs - x32))]
    b.figure("fine_gain_ppm_lsb", float(abs(slope) * dmap.lsb * 1e6))
    if not b.seed:
        b.figure("r4_fdelta_ppm", float((f_mux.max() - f_mux.min()) / f_mux.mean() * 1e6))
    np.savez(b.path("ring_map.npz"), xs=xs, f_m=f_m, f_r=f_r, fbm=fbm, fbr=fbr)
    if not b.seed:
        drift_and_pushing(b, dmap, maps.split_for(xs, f_m, 3.2e9))
    b.done()


def drift_and_pushing(b, dmap, x32):
    """The main at a fixed code near 3.2 GHz with bias and DAC: f at the corner, 25 C further
    inside the temperature range, and 50 mV either side of vdd at the package pin."""
    band, word = dmap.code_for("m", x32)
    t_other = b.temp + DRIFT_STEP if b.temp + DRIFT_STEP <= 125 else b.temp - DRIFT_STEP
    runs = [("nominal", ""), ("vcc_up", f"alter vvcc dc={b.vdd + PUSH_STEP}"),
            ("vcc_down", f"alter vvcc dc={b.vdd - PUSH_STEP}"),
            ("warmer" if t_other > b.temp else "cooler", f"alter vvcc dc={b.vdd}\noption temp={t_other}")]
    control = ["set wr_singlescale", "set wr_vecnames"]
    for k, (_, change) in enumerate(runs):
        control += [change, f"tran {maps.TMAX} {FIX_STOP} 0 {maps.TMAX}", f"wrdata fixed{k}.dat v(oap_m) v(oan_m)"]
    body = plain_deck("ring_fixed", band=band, fine=word) + ".control\n" + "\n".join(c for c in control if c) + "\n.endc\n"
    b.run_from_op("fixed", body, "the main at a fixed code: drift and pushing")
    freqs = []
    for k, (name, _) in enumerate(runs):
        w = edges.read_wrdata(b.path(f"fixed{k}.dat"))
        freqs.append(maps.frequency(w["time"], w["v(oap_m)"] - w["v(oan_m)"], FIX_FROM))
        b.figure(f"f_{name}_ghz", freqs[-1] / 1e9, "{:.7g}")
    if not np.all(np.isfinite(freqs)):
        sys.exit("ring: the main did not run at its fixed code")
    b.figure("fixed_band", band)
    b.figure("fixed_fine", word)
    drift = (freqs[3] - freqs[0]) / freqs[0] / (t_other - b.temp) * 1e6
    push = (freqs[1] - freqs[2]) / freqs[0] / (2 * PUSH_STEP * 1e3) * 1e6
    b.figure("drift_signed_ppm_c", drift)
    b.figure("drift_ppm_c", abs(drift))
    b.figure("pushing_signed_ppm_mv", push)
    b.figure("pushing_ppm_mv", abs(push))


if __name__ == "__main__":
    main()
