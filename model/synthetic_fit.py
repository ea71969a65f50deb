import argparse
import math
import sys

# a stated law near the transistor figures, not a fit of any run
TEMPS = (-40.0, 42.5, 125.0)
X_HIGH = 0.40
BAND_STEP = 0.0129
FINE_STEP = 1.556e-5
F_LOW = 1.6e9
# the fine sinks come up with one time constant after the bias enable, within an LSB by 20 us
POWERUP_TAU = 2e-6


def ring_lnf(x, temp, skew):
    dx = x - X_HIGH
    drift = -300e-6 * (temp - 27.0) + 0.4e-6 * (temp - 27.0) ** 2
    return math.log(F_LOW) - 4.5 * dx + 2.0 * dx * dx + drift + skew


def split(band, word, temp):
    # the split's drift cancels most of the ring's
    shift = -45e-6 * (temp - 27.0)
    step = FINE_STEP * (1.0 + 1.2e-4 * (temp - 27.0))
    return X_HIGH + shift - band * BAND_STEP - word * step


def main():
    parser = argparse.ArgumentParser(description="write the synthetic ring and DAC as a model fit file")
    parser.add_argument("output")
    parser.add_argument("--scale", type=float, default=1.0, help="factor on every frequency")
    parser.add_argument("--mismatch", type=float, default=0.001,
                        help="replica's frequency above the main's at a fixed split (fraction)")
    args = parser.parse_args()
    if args.scale <= 0:
        sys.exit("synthetic_fit: --scale must be positive")

    lines = ["# synthetic ring and DAC: the law of model/synthetic_fit.py, no simulation behind it",
             "corner synthetic", "process tt", "vdd 2.5", "vddl 1.2", "temp 27", "seed 0",
             "fref_hz 1e8", "temps " + " ".join(f"{t:g}" for t in TEMPS)]

    # split of each code
    for ring in ("m", "r"):
        for index, temp in enumerate(TEMPS):
            for band in range(16):
                values = " ".join(f"{split(band, w, temp):.9f}" for w in range(4096))
                lines.append(f"xtable {ring} {index} {band} {values}")

    # ring law at nine splits
    for ring, skew in (("m", 0.0), ("r", math.log1p(args.mismatch))):
        for index, temp in enumerate(TEMPS):
            points = [0.10 + 0.04 * k for k in range(9)]
            pairs = " ".join(f"{x:.4f} {ring_lnf(x, temp, skew) + math.log(args.scale):.9f}" for x in points)
            lines.append(f"ring {ring} {index} {pairs}")

    # injection
    lines.append("pushing_ppm_mv -1.0")
    for k in range(33):
        phi = -0.5 + k / 32.0
        lines.append(f"ptf {phi:.6f} {0.22 * math.sin(2 * math.pi * phi):.6f}")
    for k in range(61):
        since = 0.5e-6 * k
        lines.append(f"dac_powerup {since:.6e} {1 - math.exp(-since / POWERUP_TAU):.8f}")
    lines += ["pull_ppm 20", "thermal_k 0.3", "selfheat_k 5", "prescaler_delay_s 1.2e-10"]

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
