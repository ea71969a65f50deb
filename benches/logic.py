import collections
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "chetrack_model")
SYNTHETIC = os.path.join(ROOT, "model", "synthetic_fit.py")

# residual budget rows of a trim at one temperature: trim (192 ppm) and the main's correction (40 ppm)
TRIM_BUDGET_PCT = 0.0232
CAL_LIMIT_US = 600

BAND_WINDOWS = [256] * 4
FINE_WINDOWS = [128, 192, 320, 544, 896, 1472, 2464, 4000]


Window = collections.namedtuple("Window", "ring count band fine_m fine_r true")


class BenchError(Exception):
    pass


class Logic:
    def __init__(self, work):
        self.work = work
        self.results = []
        self.cal_fail_flagged = 0

    def model(self, fit, *args):
        command = [MODEL, "--fit", fit, *map(str, args)]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"{' '.join(command[1:])}: exit {done.returncode}: {done.stderr.strip()}")
        figures, windows = {}, []
        for line in done.stdout.splitlines():
            match = re.match(r"^(\w+) = (\S+)$", line)
            if match:
                value = match.group(2)
                figures[match.group(1)] = value if match.group(1) in ("trace_digest", "phases_seen") else float(value)
            window = re.match(r"^# window cycle \d+ ring (\w) count (\d+) band (\d+) fine_m (\d+) fine_r (\d+) "
                              r"true (\S+)$", line)
            if window:
                windows.append(Window(window.group(1), int(window.group(2)), int(window.group(3)),
                                      int(window.group(4)), int(window.group(5)), float(window.group(6))))
        return figures, windows

    def case(self, name, ok, detail):
        self.results.append((name, ok))
        print(f"# case {name}: {'PASS' if ok else 'FAIL'} ({detail})")

    def locks(self, name, fit, n, *args):
        figures, _ = self.model(fit, "cal", n, *args)
        ok = (figures.get("locked") == 1 and figures.get("cal_time_us", 1e9) <= CAL_LIMIT_US
              and abs(figures.get("residual_trim_pct", 1)) <= TRIM_BUDGET_PCT)
        self.case(name, ok, f"locked {figures.get('locked'):g}, fault {figures.get('fault'):g}, "
                            f"{figures.get('cal_time_us', float('nan')):.1f} us, residual "
                            f"{figures.get('residual_trim_pct', float('nan')):.4f} %")
        return figures


def reset_test(work):
    tb = os.path.join(ROOT, "tests", "logic", "tb_reset.sv")
    sources = sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl")) if name.endswith(".sv"))
    folder = os.path.join(ROOT, "tests", "logic")
    helpers = sorted(os.path.join(folder, name) for name in os.listdir(folder) if name.endswith("_model.sv"))
    image = os.path.join(work, "tb_reset.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-I", folder, "-s", "tb_reset", "-o", image, tb, *helpers, *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"the reset test does not compile: {build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    match = re.search(r"^reset_unknown_bits = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or not match:
        raise BenchError(f"the reset test ended without its figure (exit {run.returncode}): {run.stdout[-2000:]}")
    return int(match.group(1))


def cases(bench, fit, low_fit):
    # every multiple locks
    for n in range(20, 33):
        bench.locks(f"lock N = {n}", fit, n)

    # multiples the register refuses
    for k in (19, 33):
        figures, _ = bench.model(fit, "cal", 20, "--n-write", k)
        bench.case(f"N = {k} refused", figures["fault"] == 1 and figures["en_main"] == 0 and figures["lock"] == 0,
                   f"fault {figures['fault']:g}, en_main {figures['en_main']:g}")

    # a multiple the ring cannot reach
    figures, _ = bench.model(low_fit, "cal", 32)
    flagged = figures["fault"] == 1 and figures["locked"] == 0
    bench.cal_fail_flagged = int(flagged)
    bench.case("unreachable N = 32", flagged, f"locked {figures['locked']:g}, fault {figures['fault']:g}")

    # a dead prescaler
    figures, _ = bench.model(fit, "cal", 20, "--dead-prescaler")
    ends = [figures["fine_m"] in (0, 4095), figures["fine_r"] in (0, 4095), figures["band"] in (0, 15)]
    bench.case("dead prescaler", figures["fault"] == 1 and figures["locked"] == 0 and not any(ends),
               f"fault {figures['fault']:g}, band {figures['band']:g}, fine_m {figures['fine_m']:g}, "
               f"fine_r {figures['fine_r']:g}")

    # a new N and a disable in each phase of the sequence
    figures, _ = bench.model(fit, "cal", 20, "--phases", "--track-ms", 1.2)
    phases = [int(p) for p in str(figures.get("phases_seen", "")).split(",") if p]
    if len(phases) < 3:
        bench.case("phases of the sequence", False, f"phases seen: {phases}")
    for phase in phases:
        for then, n in (("new:27", 27), ("disable", 20), ("reenable", 20)):
            figures, _ = bench.model(fit, "cal", 20, "--at-phase", phase, "--then", then)
            ok = (figures.get("locked") == 1 and figures.get("cal_time_us", 1e9) <= CAL_LIMIT_US
                  and abs(figures.get("residual_trim_pct", 1)) <= TRIM_BUDGET_PCT)
            ok = ok and figures.get("lock_after_event") == 0
            if then == "disable":
                ok = ok and figures.get("disabled_en_main") == 0 and figures.get("disabled_lock") == 0
            bench.case(f"{then} in phase {phase}", ok,
                       f"locked {figures.get('locked'):g} at N = {n}, {figures.get('cal_time_us', float('nan')):.1f} us, "
                       f"residual {figures.get('residual_trim_pct', float('nan')):.4f} %")

    # a new N after a calibration that failed, FAULT cleared
    figures, _ = bench.model(low_fit, "cal", 32, "--at-phase", 9, "--then", "clear-new:20")
    ok = (figures.get("locked") == 1 and figures.get("cal_time_us", 1e9) <= CAL_LIMIT_US
          and abs(figures.get("residual_trim_pct", 1)) <= TRIM_BUDGET_PCT)
    bench.case("new N after a failed calibration", ok,
               f"locked {figures.get('locked'):g} at N = 20, fault {figures.get('fault'):g}")

    # odd multiples stay locked through tracking
    for n in (21, 31):
        figures, _ = bench.model(fit, "cal", n, "--track-ms", 6)
        ok = (figures["locked"] == 1 and figures["lock_after_tracking"] == 1 and figures["lock_losses"] == 0
              and figures["fault_after_tracking"] == 0)
        bench.case(f"N = {n} locked through tracking", ok,
                   f"lock {figures['lock_after_tracking']:g}, losses {figures['lock_losses']:g}, "
                   f"residual {figures['residual_pct']:.4f} %")

    decisions(bench, fit)
    gain_patterns(bench, fit)
    word_ends(bench, fit)


# each search decision with its count one off its target, placed by moving the law
def decisions(bench, fit):
    windows = BAND_WINDOWS + FINE_WINDOWS
    for n in (20, 32):
        for index, length in enumerate(windows):
            target = n * length // 16
            for side in (1, -1):
                name = f"N = {n} decision {index + 1} at target {side:+d}"
                shift = place(bench, fit, n, index, target + side)
                if shift is None:
                    bench.case(name, False, "the window's count could not be placed one from its target")
                else:
                    bench.locks(name, fit, n, "--law-ppm", f"{shift:.4f}")


def place(bench, fit, n, index, want):
    def count(shift):
        _, seen = bench.model(fit, "cal", n, "--trace", "--law-ppm", f"{shift:.4f}")
        return seen[index].count if len(seen) > index else None

    found = secant(count, want)
    return found if found is not None else scan(count, want)


def secant(count, want):
    shift, low, high = 0.0, None, None
    for _ in range(16):
        got = count(shift)
        if got is None:
            return None
        if got == want:
            return shift
        if got < want:
            low = shift
        else:
            high = shift
        if low is not None and high is not None:
            if high - low < 1e-3:
                break
            shift = 0.5 * (low + high)
        else:
            shift = (1e6 + shift) * want / got - 1e6
    if low is None or high is None:
        return None

    # an earlier decision flips at the target: walk past it
    for step in (10.0, -10.0):
        for k in range(1, 21):
            if count(shift + k * step) == want:
                return shift + k * step
    return None


# Where the law's shift moves an earlier decision, the window's count jumps past its target and the
# secant search above ends on the jump (N = 20, decision 5 at +1: 163 then 173 around -26000 ppm).
# The count is then sought over shifts of -60 to +60 %, by steps of 1 %, and halved between two
# steps that straddle it.
def scan(count, want, span=6e5, steps=121):
    seen = []
    for k in range(steps):
        shift = -span + 2 * span * k / (steps - 1)
        got = count(shift)
        if got == want:
            return shift
        seen.append((shift, got))
    for (s0, c0), (s1, c1) in zip(seen, seen[1:]):
        if c0 is None or c1 is None or (c0 - want) * (c1 - want) > 0:
            continue
        for _ in range(24):
            mid = 0.5 * (s0 + s1)
            got = count(mid)
            if got == want:
                return mid
            if got is None:
                break
            if (c0 - want) * (got - want) < 0:
                s1, c1 = mid, got
            else:
                s0, c0 = mid, got
    return None


# c = w (a + g d), w in 32 cycles, d from the centre
def least_squares(windows):
    lengths = [length / 32 for length in FINE_WINDOWS]
    words = [window.fine_m - 2048 for window in windows]
    u = [w * d for w, d in zip(lengths, words)]
    s0 = sum(w * w for w in lengths)
    sx = sum(w * x for w, x in zip(lengths, u))
    sxx = sum(x * x for x in u)
    sc = sum(w * window.count for w, window in zip(lengths, windows))
    sxc = sum(x * window.count for x, window in zip(u, windows))
    den = s0 * sxx - sx * sx
    if den <= 0:
        raise BenchError("the search's words do not fix a slope")
    influence = [(s0 * x - sx * w) / den for w, x in zip(lengths, u)]
    return 512 * (s0 * sxc - sx * sc) / den, influence


# Each search count is put at the floor or ceiling of the ring's true count, in the patterns that
# tilt the slope most; the pattern is redone until the words it meets are those it was made for.
def gain_patterns(bench, fit):
    first = len(BAND_WINDOWS)
    _, seen = bench.model(fit, "cal", 20, "--trace")
    _, influence = least_squares(seen[first:first + len(FINE_WINDOWS)])
    tilt = [x > 0 for x in influence]
    for name, ups in (("tilt up", tilt), ("tilt down", [not t for t in tilt]),
                      ("all up", [True] * len(tilt)), ("all down", [False] * len(tilt))):
        pattern, figures, settled, search = "0" * len(FINE_WINDOWS), {}, False, []
        for _ in range(6):
            figures, seen = bench.model(fit, "cal", 20, "--trace", "--count-pattern", "0" * first + pattern)
            search = seen[first:first + len(FINE_WINDOWS)]
            steps = []
            for window, step, up in zip(search, pattern, ups):
                unmoved = window.count - {"+": 1, "-": -1, "0": 0}[step]
                end = math.ceil(window.true) if up else math.floor(window.true)
                steps.append({1: "+", -1: "-", 0: "0"}.get(end - unmoved, "x"))
            if "x" in steps:
                break
            if "".join(steps) == pattern:
                settled = True
                break
            pattern = "".join(steps)
        fitted, true = figures.get("counts_per_lsb"), figures.get("counts_per_lsb_law")
        if not settled or fitted is None or true is None or len(search) < len(FINE_WINDOWS):
            bench.case(f"counts per LSB, {name}", False, f"no settled pattern or no counts per LSB (pattern {pattern})")
            continue
        exact, _ = least_squares(search)
        error = fitted / true - 1
        bench.case(f"counts per LSB, {name}", abs(error) <= 0.05,
                   f"pattern {pattern}: {fitted:.4f} against the law's {true:.4f}, {error * 100:+.2f} %; "
                   f"the eight search counts alone in floating point give {exact:.4f}")


# words at their ends, preset in the band of a calibration at N = 32
def word_ends(bench, fit):
    figures, _ = bench.model(fit, "cal", 32)
    if figures.get("locked") != 1 or "counts_per_lsb_law" not in figures:
        bench.case("words at their ends", False, "no calibration at N = 32 to start from")
        return
    band, word = int(figures["band"]), int(figures["fine_m"])
    lsb_ppm = figures["counts_per_lsb_law"] / (32 * 16384 / 16) * 1e6

    def preset_ok(figures, fine_m, fine_r):
        return (figures["preset_band_seen"], figures["preset_fine_m_seen"], figures["preset_fine_r_seen"]) == \
            (band, fine_m, fine_r)

    slow = -((4095 - word) * lsb_ppm + 2000)
    figures, _ = bench.model(fit, "cal", 32, "--manual", f"{band},3995,4095,-100", "--law-ppm", f"{slow:.1f}",
                             "--track-ms", 4)
    bench.case("manual preset loads its codes", preset_ok(figures, 3995, 4095),
               f"band {figures['preset_band_seen']:g}, fine_m {figures['preset_fine_m_seen']:g}, "
               f"fine_r {figures['preset_fine_r_seen']:g} after the preset")
    bench.case("replica's word at its end", preset_ok(figures, 3995, 4095) and figures["fault_after_tracking"] == 1,
               f"fault {figures['fault_after_tracking']:g}, fine_r {figures['fine_r']:g}, cause {figures['status_cause']:g}")

    near = -(3900 - word) * lsb_ppm
    figures, _ = bench.model(fit, "cal", 32, "--manual", f"{band},4095,3900,300", "--law-ppm", f"{near:.1f}",
                             "--track-ms", 2)
    bench.case("main's word at its end", preset_ok(figures, 4095, 3900) and figures["status_lol"] == 1
               and figures["lock_after_tracking"] == 0,
               f"lol {figures['status_lol']:g}, lock {figures['lock_after_tracking']:g}, fault {figures['fault']:g}")


def main():
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic-")
    os.makedirs(work, exist_ok=True)
    bench = Logic(work)
    try:
        if not os.path.exists(MODEL):
            raise BenchError(f"{MODEL} is missing: run `make model`")
        if not shutil.which("iverilog"):
            raise BenchError("iverilog is not on the path: the reset test cannot run")
        fit, low_fit = os.path.join(work, "synthetic.fit"), os.path.join(work, "synthetic_low.fit")
        for path, scale in ((fit, 1.0), (low_fit, 0.5)):
            subprocess.run([sys.executable, SYNTHETIC, path, "--scale", str(scale)], check=True)
        unknown = reset_test(work)
        cases(bench, fit, low_fit)
    except (BenchError, subprocess.CalledProcessError) as error:
        sys.exit(f"logic: {error}")

    failed = [name for name, ok in bench.results if not ok]
    for name in failed:
        print(f"# miss: {name}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    cpu = sum(u.ru_utime + u.ru_stime for u in usage)
    print(f"cases = {len(bench.results)}")
    print(f"failures = {len(failed)}")
    print(f"cal_fail_flagged = {bench.cal_fail_flagged}")
    print(f"reset_unknown_bits = {unknown}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
