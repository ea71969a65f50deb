"""The DAC's currents over its codes and the rings' frequency against the split, at one corner.

Shared by the ring, inject and loop benches (each runs them afresh: benches share no results).

dac_map: DC operating points of bias and DAC give each ring's input currents isig and ilat over
  all 4096 fine codes (band 8) and over the 16 bands (fine 0), and the bias currents of the rings'
  isolation buffers. The DAC's outputs go into copies of the rings' input diodes, not into the
  rings: a ring at DC is a chain of latches, and with the rings in the deck ngspice lost the
  operating point at random codes at slow. A code's split x = ilat / (isig + ilat) is the band's
  plus the fine word's excursion: the band and fine sub-DACs are separate current sources. The
  ring bench checks the map against rings fed by the real DAC at the range's ends and at a code
  near 3.2 GHz (figure super_err_lsb).
ring_freqs: transients of the two rings on ideal inputs equal to the DAC's currents, loaded as in
  the top (the mux behind both oa buffers, wire estimates, 26 fF on ob), give f at given splits.
"""

import os
import re
import sys

import numpy as np

from common import measures, supplies
import edges
from measure import MeasureError, dac_currents, pchip, split_for  # noqa: F401

LINES = [f"b{j}" for j in range(4)] + [f"{r}{j}" for r in "mr" for j in range(9)] + \
    [f"{r}t{k}" for r in "mr" for k in range(1, 8)]
BITS = ("b0 b1 b2 b3", " ".join([f"m{j}" for j in range(9)] + [f"mt{k}" for k in range(1, 8)]),
        " ".join([f"r{j}" for j in range(9)] + [f"rt{k}" for k in range(1, 8)]))
TSTOP, T_SETTLE, T_SETTLE_S = "8n", "4n", 4e-9     # each point: 4 ns to settle, 4 ns measured
TMAX = "6p"   # 50 steps a cycle at 3.2 GHz (tool notes: frequency)


def line_levels(band, word):
    """{line: 0 or 1} of the DAC's inputs for a band and a fine word (both rings): four band bits,
    the word's nine binary bits and seven thermometer lines, as the logic's code register (rtl/codes.sv) drives them."""
    levels = {f"b{j}": band >> j & 1 for j in range(4)}
    for r in "mr":
        levels.update({f"{r}{j}": word >> j & 1 for j in range(9)})
        levels.update({f"{r}t{k}": int(word >> 9 >= k) for k in range(1, 8)})
    return levels


def bit_sources(ops):
    """Bench lines: every DAC input line driven as a table of the swept code index v(kidx), at
    index k the band and both fine words of ops[k] = (band, word). Each line is the chip's vddl or
    vss through 1 k, as a logic output tied to the rails."""
    lines = []
    for name, value in [(n, lambda o, n=n: line_levels(*o)[n]) for n in LINES]:
        pts = ",".join(f"{k - 0.4:g},{value(o)},{k + 0.4:g},{value(o)}" for k, o in enumerate(ops))
        lines.append(f"B{name} {name}_drive vss V = v(vddl,vss)*pwl(v(kidx),{pts})\nR{name} {name}_drive {name} 1k")
    return "\n".join(lines)


# the codes of the superposition: the base, each binary fine bit alone, each unary level, each
# band at both ends of the word, and direct checks
BINARY, UNARY = 9, 7
CHECKS = ((8, 2047), (8, 1234), (8, 3333), (0, 2047), (15, 2047), (3, 1234), (12, 3333))


def dac_ops():
    ops = [(8, 0)] + [(8, 1 << j) for j in range(BINARY)] + [(8, 512 * k) for k in range(1, UNARY + 1)]
    ops += [(band, 0) for band in range(16)] + [(band, 4095) for band in range(16)] + list(CHECKS)
    return ops


def port_loads():
    """Bench lines: each ring input port of the DAC into a copy of the ring's input diode,
    through a 0 V source that measures its current (vsm, vlm, vsr, vlr)."""
    lines = []
    for source, port in (("Vsm", "isig_m"), ("Vlm", "ilat_m"), ("Vsr", "isig_r"), ("Vlr", "ilat_r")):
        lines += [f"{source} {port} {port}_in 0",
                  f"XM{port} {port}_in {port}_in {port}_deg vss sg13_hv_nmos w=72u l=4u",
                  f"XR{port} {port}_deg vss vss rppd w=4u l=14.4u"]
    return "\n".join(lines)


def dac_deck(b):
    ops = dac_ops()
    per_code = "\n".join(f"alter Vkidx dc = {k}\nop\necho kidx {k}\nprint i(vsm) i(vlm) i(vsr) i(vlr)"
                         for k in range(len(ops)))
    return f"""
{supplies(b.vdd, b.vddl)}
Rten en_bias vddl 1k
Vkidx kidx 0 0
{bit_sources(ops)}
Xbias vcc vddl vss en_bias iref ib_rm ib_rr ib_mux ib_pre ib_buf vbg bias
Xdac vcc vddl vss iref {BITS[0]} {BITS[1]} {BITS[2]} isig_m ilat_m isig_r ilat_r dac
* The rings' input ports are loaded by copies of the ring's input diodes (XMsi and XRsi in
* cells/ring.sp), so that each sits where the ring puts it, 0.92 to 1.15 V over the codes: with
* the ports held at 1.0 V the DAC's output conductance put the map about 11 LSB off the rings
* fed by the real DAC at the range's ends. The 0 V sources measure.
{port_loads()}
* the buffers' bias ports at 0.97 V; the sources measure
Vbm ib_rm vss 0.97
Vbr ib_rr vss 0.97
* the other consumers' inputs, at a typical port voltage
Vbx ib_mux vss 0.9
Vbp ib_pre vss 0.9
Vbo ib_buf vss 0.9
* an LSB is 3e-5 of a ring's current: tight tolerances for these operating points
.option reltol=1e-7 abstol=1e-15
.control
set numdgt=12
op
print i(vbm) i(vbr) i(vbx) i(vbp) i(vbo)
* one operating point a code, each from ngspice's own start
{per_code}
.endc
"""


BIAS_CURRENTS = ("vbm", "vbr", "vbx", "vbp", "vbo")


def bias_currents(text):
    """{source: amperes} of the isolation buffers' and other consumers' bias currents, from the
    first operating point printed in a DAC map's log."""
    got = {}
    for name in BIAS_CURRENTS:
        found = re.search(rf"(?m)^\s*i\({name}\)\s*=\s*(\S*)\s*$", text)
        if found is None:
            raise MeasureError(f"bias_currents: the bias current i({name}) was not printed")
        if not re.fullmatch(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", found.group(1)):
            raise MeasureError(f"bias_currents: i({name}) = {found.group(1)!r} is no number")
        got[name] = abs(float(found.group(1)))
    return got


def split_of(sig, lat):
    """x = ilat / (isig + ilat), checked: both currents positive."""
    sig, lat = np.asarray(sig, float), np.asarray(lat, float)
    if np.any(sig <= 0) or np.any(lat <= 0):
        raise MeasureError("split_of: a ring's input current is not positive")
    return lat / (lat + sig)


class FromLog:
    """A map built from a DC run's log alone, as the tests build it."""

    @classmethod
    def from_log(cls, text):
        built = cls.__new__(cls)
        built.read(text)
        return built


class DacMap(FromLog):
    """x = ilat / (isig + ilat) of each ring at every band and fine code: x[ring][band, word].

    The DAC's sources are long-L pMOS steered into summing nodes held by output cascodes, so a
    source's current does not hang on where the others go: a code's current is the base's plus
    its bits' and unary levels' own (superposition, as benches/blocks/dac_tb.sp does), the word's
    excursion scaled in each band to that band's full-scale word. Direct operating points at seven
    more codes check it (dc_err_lsb, the largest over both rings)."""

    def __init__(self, b):
        self.read(b.run("dac_map", dac_deck(b), "DAC currents by superposition over all codes"))

    def read(self, text):
        self.build(bias_currents(text), dac_currents(text, len(dac_ops())))

    @classmethod
    def from_currents(cls, ib, rows):
        """A map from the bias currents {source: A} and one (isig_m, ilat_m, isig_r, ilat_r) row
        a code of dac_ops."""
        built = cls.__new__(cls)
        built.build(ib, rows)
        return built

    def build(self, ib, rows):
        self.ib = ib
        ops = dac_ops()
        if len(rows) != len(ops):
            raise MeasureError(f"DacMap: {len(rows)} rows of currents for {len(ops)} codes")
        cur = dict(zip(ops, rows))
        words = np.arange(4096)
        self.x, self.total, errs = {}, [], []
        for r, (si, li) in (("m", (0, 1)), ("r", (2, 3))):
            base = cur[(8, 0)]
            lat = np.full(4096, base[li])
            sig = np.full(4096, base[si])
            for j in range(BINARY):
                on = (words >> j) & 1
                lat += on * (cur[(8, 1 << j)][li] - base[li])
                sig += on * (cur[(8, 1 << j)][si] - base[si])
            level = words >> BINARY
            for k in range(1, UNARY + 1):
                lat += (level >= k) * (cur[(8, 512 * k)][li] - cur[(8, 512 * (k - 1))][li])
                sig += (level >= k) * (cur[(8, 512 * k)][si] - cur[(8, 512 * (k - 1))][si])
            # The band moves the ports' voltage and with it every fine source's current (the
            # DAC's output conductance): the word's excursion is scaled band by band to the
            # band's own full-scale operating point.
            lat2, sig2 = np.empty((16, 4096)), np.empty((16, 4096))
            for bd in range(16):
                for out, summed, col in ((lat2, lat, li), (sig2, sig, si)):
                    span = summed[-1] - summed[0]
                    if span == 0:
                        raise MeasureError(f"DacMap: ring {r}'s fine word does not move its current")
                    gain = (cur[(bd, 4095)][col] - cur[(bd, 0)][col]) / span
                    out[bd] = cur[(bd, 0)][col] + gain * (summed - summed[0])
            self.x[r] = split_of(sig2, lat2)
            self.total.append((lat2 + sig2).ravel())
            lsb = abs(self.x[r][8, -1] - self.x[r][8, 0]) / 4095
            if lsb == 0:
                raise MeasureError(f"DacMap: ring {r}'s fine word does not move its split")
            if r == "m":
                self.lsb = lsb
            for bd, w in CHECKS:
                d = cur[(bd, w)]
                errs.append(abs(split_of(d[si], d[li]) - self.x[r][bd, w]) / lsb)
        self.dc_err_lsb = float(max(errs))
        self.total = np.concatenate(self.total)
        self.itot = float(np.mean(self.total))

    def span(self):
        both = np.concatenate([self.x["m"].ravel(), self.x["r"].ravel()])
        return float(both.min()), float(both.max())

    def code_for(self, ring, x):
        """(band, word) whose split is nearest x, in the band that puts the word nearest 2048."""
        best = None
        for band in range(16):
            row = self.x[ring][band]
            word = int(np.argmin(np.abs(row - x)))
            if abs(row[word] - x) <= 1.5 * self.lsb:
                score = abs(word - 2048)
                if best is None or score < best[0]:
                    best = (score, band, word)
        if best is None:
            raise MeasureError(f"code_for: no code gives the split {x:.5f}")
        return best[1], best[2]


class BandMap(FromLog):
    """The main's split x = ilat / (isig + ilat) at each band and fine word, from four operating
    points of the DAC (bands 0 and 15 at word 0, band 8 at words 0 and 4095), band and word taken
    as linear. The bench needs only a code near 3.2 GHz, whose frequency the calibration run then
    reads, so the 56 operating points of DacMap are not spent here (inject, loop and window)."""

    OPS = [(0, 0), (15, 0), (8, 0), (8, 4095)]

    def __init__(self, b):
        self.read(b.run("band_map", self.deck(b), "DAC currents at four codes"))

    @classmethod
    def deck(cls, b):
        per_code = "\n".join(f"alter Vkidx dc = {k}\nop\necho kidx {k}\nprint i(vsm) i(vlm) i(vsr) i(vlr)"
                             for k in range(len(cls.OPS)))
        deck = dac_deck(b)
        body = deck[:deck.index(".control")].replace(bit_sources(dac_ops()), bit_sources(cls.OPS))
        return body + ".control\nset numdgt=12\nop\nprint i(vbm) i(vbr) i(vbx) i(vbp) i(vbo)\n" + per_code + "\n.endc\n"

    def read(self, text):
        self.ib = bias_currents(text)
        cur = dac_currents(text, len(self.OPS))
        split = [split_of(sig, lat) for sig, lat, _, _ in cur]
        per_band = (split[1] - split[0]) / 15
        per_word = (split[3] - split[2]) / 4095
        if per_word == 0:
            raise MeasureError("BandMap: the fine word does not move the split")
        bands, words = np.arange(16)[:, None], np.arange(4096)[None, :]
        self.x = {"m": split[0] + per_band * bands + per_word * words}
        self.lsb = abs(per_word)
        self.itot = float(np.mean([sig + lat for sig, lat, _, _ in cur]))

    def span(self):
        return float(self.x["m"].min()), float(self.x["m"].max())

    code_for = DacMap.code_for


def replace_once(text, old, new):
    """text with its one occurrence of old replaced; a deck without it stops the bench."""
    if text.count(old) != 1:
        sys.exit(f"a deck holds {text.count(old)} copies of {old.strip()!r}, not one")
    return text.replace(old, new)


def tie(line, level):
    """Bench lines: a control line as a logic output tied to the chip's vddl or vss through 1 k,
    its other side open (1 T); set_tie switches it between runs."""
    return (f"Rh_{line} {line} vddl {'1k' if level else '1T'}\n"
            f"Rl_{line} {line} vss {'1T' if level else '1k'}")


def set_tie(line, level):
    """Control lines: the tie of a line (tie) switched to vddl (level 1) or vss (0)."""
    return (f"alter rh_{line} = {'1e3' if level else '1e12'}\n"
            f"alter rl_{line} = {'1e12' if level else '1e3'}\n")


def tran_runs(points, tstop=TSTOP, extra="", replica=True, name="ring_f", tmax=TMAX):
    """Control lines: one transient a point (isig_m, ilat_m, isig_r, ilat_r), each writing the
    rings' oa outputs to NAME<k>.dat; the frequencies come from their crossings (ring_freqs)."""
    runs = ["set wr_singlescale", "set wr_vecnames"]
    for k, (sm, lm, sr, lr) in enumerate(points):
        runs.append(f"alter Ism dc={sm:.6e}\nalter Ilm dc={lm:.6e}\nalter Isr dc={sr:.6e}\nalter Ilr dc={lr:.6e}\n"
                    + (extra[k] if extra else "")
                    + f"tran {tmax} {tstop} 0 {tmax}\n"
                    + f"wrdata {name}{k}.dat v(oap_m) v(oan_m)" + (" v(oap_r) v(oan_r)" if replica else "")
                    + (f"\nmeas tran swing{k} pp v(oap_m) from={T_SETTLE} to={tstop}\nmeas tran isup{k} avg i(vvcc) from={T_SETTLE} to={tstop}" if k == 0 else ""))
    return "\n".join(runs)


def frequency(t, v, start=None):
    """Mean frequency from the rising zero crossings of v after start (the ring settled)."""
    r = edges.crossings(t, v, 0.0)
    r = r[r > (start if start is not None else T_SETTLE_S)]
    if len(r) < 5:
        return float("nan")
    return (len(r) - 1) / (r[-1] - r[0])


def rings_deck(b, dmap, control, replica=True):
    """Both rings on ideal inputs, loaded as in the top; the mux behind their oa buffers. Without
    mismatch the replica's core is switched off (en low: its buffers and loads stay)."""
    ib = dmap.ib
    # With mismatch, direct Newton on the rings at DC (four latched stages: a nearly singular
    # balanced point) failed at some splits (sample 1 at tt); straight to gmin stepping converged
    # for samples 3 to 5. Without mismatch the default converged at the four corners.
    mismatch_option = ".option noopiter" if b.seed else ""
    return f"""
{supplies(b.vdd, b.vddl)}
Ism vcc sm 100u
Ilm vcc lm 100u
Isr vcc sr 100u
Ilr vcc lr 100u
Ibm vcc bm {ib['vbm']:.6e}
Ibr vcc br {ib['vbr']:.6e}
Ibx vcc bx {ib['vbx']:.6e}
* the rings start by themselves from their balanced operating point (within 0.5 ns)
Rkick kick vss 1k
{tie("men", 0)}
{tie("sel", 0)}
{tie("men_main", 1)}
{tie("men_rep", int(replica))}
Xmain vcc vddl vss sm lm bm men_main kick oap_m oan_m obp_m obn_m ring
Xrep vcc vddl vss sr lr br men_rep kick oap_r oan_r obp_r obn_r ring
Xmux vcc vddl vss bx men sel oap_m oan_m oap_r oan_r mp mn mux
Cmp mp vss 20f ; the prescaler's input and the wire to it (estimate)
Cmn mn vss 20f
Cwam1 oap_m vss 8f ; wire estimates as in top/chetrack_analog.sp
Cwam2 oan_m vss 8f
Cwar1 oap_r vss 8f
Cwar2 oan_r vss 8f
Cwbm1 obp_m vss 26f ; the output buffer's input (estimate) and 6 fF of wire
Cwbm2 obn_m vss 26f
Cwbr1 obp_r vss 26f
Cwbr2 obn_r vss 26f
{mismatch_option}
.option method=trap
.control
{control}
.endc
"""


def ring_freqs(b, dmap, xs, name="ring_f", extra=None, tstop=TSTOP, settle=None, tmax=TMAX, currents=None):
    """f of the main and the replica at each split in xs: (f_m, f_r, measures). The replica runs
    only in a mismatch sample; otherwise it is the main's circuit and f_r = f_m. currents, where
    given, holds each point's (isig_m, ilat_m, isig_r, ilat_r) in place of the splits at the
    map's mean total."""
    it = dmap.itot
    points = currents or [(it * (1 - x), it * x, it * (1 - x), it * x) for x in xs]
    replica = bool(b.seed)
    if replica:
        # a deck a point, each started from its own operating point without self-heating
        got = {}
        for k, point in enumerate(points):
            runs = tran_runs([point], tstop, [extra[k]] if extra else "", replica, f"{name}{k}_", tmax)
            currents = runs.split("\n")[2:6]
            fixed = rings_deck(b, dmap, "", replica).replace(".control\n", "")
            fixed = fixed[:fixed.rindex(".endc")]
            for line in currents:
                _, source, value = line.split()
                fixed = re.sub(rf"(?m)^{source} (\S+) (\S+) \S+$", rf"{source} \1 \2 {value[3:]}", fixed)
            ns = b.op_nodesets(f"{name}{k}_op", fixed)
            text = b.run(f"{name}{k}", ns + rings_deck(b, dmap, runs, replica), "f against the split, one point")
            if k == 0:
                got = measures(text)
            os.replace(b.path(f"{name}{k}_0.dat"), b.path(f"{name}{k}.dat"))
    else:
        text = b.run(name, rings_deck(b, dmap, tran_runs(points, tstop, extra, replica, name, tmax), replica),
                     "f against the split")
        got = measures(text)
    f_m, f_r = [], []
    for k in range(len(points)):
        w = edges.read_wrdata(b.path(f"{name}{k}.dat"))
        f_m.append(frequency(w["time"], w["v(oap_m)"] - w["v(oan_m)"], settle))
        f_r.append(frequency(w["time"], w["v(oap_r)"] - w["v(oan_r)"], settle) if replica else f_m[-1])
    f_m, f_r = np.array(f_m), np.array(f_r)
    if not np.all(np.isfinite(f_m)) or not np.all(np.isfinite(f_r)):
        sys.exit(f"{b.name}: a ring did not oscillate at every split; see {b.path(name + '.log')}")
    return f_m, f_r, got
