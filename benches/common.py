"""What every command bench shares: the corner it was given, its decks, ngspice, and what it prints.

A bench runs where signoff starts it (the project's root), writes its decks into $SIGNOFF_DIR, and
includes $SIGNOFF_HEADER (the corner's models, temperature and parameters) and $SIGNOFF_NETLIST (the
cells) in each. It prints each figure as `name = value`, and first the corner and the kit model files
it loaded, so that the figures can be traced to what was simulated. Any ngspice error, a missing
output or a measure that found nothing ends the bench with a non-zero exit.
"""

import os
import re
import subprocess
import sys
import time

from measure import MeasureError, measures  # noqa: F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "top", "chetrack_analog.sp")
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|no such vector|is not a valid|Undefined parameter|too few parameters",
                    re.I | re.M)


class Bench:
    def __init__(self, name):
        self.name = name
        try:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.dir = os.environ["SIGNOFF_DIR"]
        except KeyError as missing:
            sys.exit(f"{name}: {missing} is not set: run this bench through signoff (signoff sim ...)")
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vddl = float(os.environ["SIGNOFF_VDDL"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.cpu = 0.0
        self._bias_ns = None
        self._dac_ns = None
        self.plain_failed = False
        self.started = time.time()
        self.provenance()

    def provenance(self):
        """The corner and the kit model files, as read from the header that signoff wrote."""
        print(f"# {self.name} bench at corner {self.corner}: process {os.environ.get('SIGNOFF_PROCESS')}, "
              f"vdd {self.vdd} V, vddl {self.vddl} V, {self.temp} C, res {os.environ.get('SIGNOFF_RES')}, "
              f"cap {os.environ.get('SIGNOFF_CAP')}, hbt {os.environ.get('SIGNOFF_HBT')}"
              + (f", mismatch sample {self.seed}" if self.seed else ""))
        with open(self.header) as handle:
            for line in handle:
                if line.lower().startswith((".lib", ".include")):
                    print(f"# model file: {line.strip()}")

    def heatless_netlist(self):
        """The cells with every npn13G2's self-heating off (selft=0), the netlist of every deck.
        With it on, the operating points of the ring and the bias stop in the model's temperature
        limiting function at some codes and corners; a device's own rise (about 1 K at 0.5 mA) is
        left out of every figure."""
        path = os.path.join(self.dir, "cells_heatless.spice")
        if not os.path.exists(path):
            with open(self.netlist) as handle:
                text = handle.read()
            text = re.sub(r"(?im)^(x\S*\s[^\n;$]*\snpn13g2\b[^\n;$]*?)(\s+selft=\S+)?[ \t]*([;$][^\n]*)?$",
                          r"\1 selft=0", text)
            with open(path, "w") as handle:
                handle.write(text)
        return path

    def deck(self, name, body, title=None, netlist=None):
        """Write a deck into the run folder: header, cells, the analog top, then the body."""
        path = os.path.join(self.dir, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(f"* {title or name}: {self.name} bench at {self.corner}\n")
            handle.write(f'.include "{self.header}"\n.include "{netlist or self.heatless_netlist()}"\n.include "{TOP}"\n')
            handle.write(body.strip() + "\n.end\n")
        return path

    def bias_nodesets(self):
        """{node: volts} of the bias cell alone at this corner, en high, its outputs into 0.9 V.

        The bandgap's operating point is the hard part of every deck's: with the whole top around
        it, ngspice's gmin and source stepping failed at random codes (at slow and fast), and
        once its nodes start near this solution every deck tried converged. Run once a bench."""
        if self._bias_ns is None:
            loads = "\n".join(f"V{o} {o} 0 0.9" for o in ("iref", "ib_rm", "ib_rr", "ib_mux", "ib_pre", "ib_buf"))
            body = (supplies(self.vdd, self.vddl) + "Ven en 0 {vddl}\n"
                    "Xbias vcc vddl vss en iref ib_rm ib_rr ib_mux ib_pre ib_buf vbg bias\n" + loads +
                    "\n.control\nset numdgt=12\nop\nprint all\n.endc\n")
            text = self.run("bias_op", body, "the bias cell's operating point, the starting point of every deck",
                            nodeset=False)
            self._bias_ns = {n: float(v) for n, v in
                             re.findall(r"(?m)^xbias\.([A-Za-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*$", text)}
            if len(self._bias_ns) < 10:
                sys.exit(f"{self.name}: the bias operating point gave {len(self._bias_ns)} nodes; see bias_op.log")
        return self._bias_ns

    def dac_nodesets(self):
        """{node: volts} inside the DAC with the bias at this corner, band 8 and both words at
        2048, as the DAC map's deck holds it (maps.dac_deck). The power-up start leaves every fine
        sink off (the fine gate line needs about 12 us), and the whole top's operating point failed
        from there at fast; with the fine line's and sinks' nodes set to this state it converged.
        Run once a bench."""
        if self._dac_ns is None:
            import maps
            deck = maps.dac_deck(self)
            body = (deck[:deck.index(".control")] + ".control\nset numdgt=12\n"
                    f"alter Vkidx dc = {maps.dac_ops().index((8, 2048))}\nop\nprint all\n.endc\n")
            text = self.run("dac_op", body, "the bias and DAC's operating point, the DAC's part of the power-up start")
            self._dac_ns = {n: float(v) for n, v in
                            re.findall(r"(?m)^xdac\.([A-Za-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*$", text)}
            if len(self._dac_ns) < 10:
                sys.exit(f"{self.name}: the DAC's operating point gave {len(self._dac_ns)} nodes; see dac_op.log")
        return self._dac_ns

    @staticmethod
    def bias_paths(body):
        """Each bias cell's instance path in a deck: a bias instance (Xname ... bias) or the
        analog top's (Xname ... chetrack_analog, whose bias is Xbias)."""
        paths = []
        joined = re.sub(r"\n\+", " ", body)
        for inst, sub in re.findall(r"(?im)^(X\S+)\s[^\n]*?\s(bias|chetrack_analog)\s*$", joined):
            paths.append(inst.lower() + (".xbias" if sub.lower() == "chetrack_analog" else ""))
        return paths

    def nodesets(self, body):
        """.nodeset lines for each bias cell in a deck."""
        paths = self.bias_paths(body)
        if not paths:
            return ""
        ns = self.bias_nodesets()
        return "\n".join(f".nodeset v({p}.{n})={v:.9g}" for p in paths for n, v in ns.items()) + "\n"

    def run(self, name, body, title=None, timeout=3600, nodeset=True, netlist=None, power_up=False):
        """Run one deck with ngspice on one thread; return its log. Fails on any ngspice error.
        Unless the deck is a power-up, ngspice's pseudo-transient fallback (optran) is switched
        off, so an operating point that Newton, gmin and source stepping cannot find fails at
        once instead of after the whole transient: a state that the fallback reaches need not be
        a DC solution."""
        if nodeset:
            body = self.nodesets(body) + body
        if not power_up:
            body = no_fallback(body)
        path = self.deck(name, body, title, netlist)
        log = os.path.join(self.dir, f"{name}.log")
        err = os.path.join(self.dir, f"{name}.err")
        before = os.times()
        # stdout and stderr in separate files: ngspice's notes on stderr otherwise land inside the
        # printed values ("i(Note: Starting dynamic gmin stepping ...")
        with open(log, "w") as out, open(err, "w") as errs:
            done = subprocess.run(["ngspice", "-b", path], cwd=self.dir, stdout=out, stderr=errs,
                                  timeout=timeout)
        after = os.times()
        self.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        text = open(log, errors="replace").read() + "\n" + open(err, errors="replace").read()
        # d_cosim: when ngspice rejects a time step, Icarus has already run to the rejected time
        # and waits for ngspice to catch up; it says so as an "Error". Not a failed simulation:
        # counted here and printed, and the loop bench checks the logic against ngspice's own
        # count of the same edges (fll_count_err).
        self.time_reversals = len(re.findall(r"Error: time reversal .* in Icarus Shim VPI", text))
        text_checked = re.sub(r"Error: time reversal \([^)]*\) in Icarus Shim VPI!", "", text)
        bad = [line for line in text_checked.split("\n") if ERRORS.search(line)]
        if not power_up:
            bad += [line for line in text_checked.split("\n") if "Transient op finished" in line]
        if done.returncode or bad:
            sys.exit(f"{self.name}: ngspice failed on {name} (exit {done.returncode}): "
                     + "; ".join(bad[:3]) + f"; see {log}")
        return text

    @staticmethod
    def static(body):
        body = re.sub(r"(?ms)^\.control\b.*?^\.endc\b", "", body)
        return re.sub(r"(?m)^\.(tran|save)\b.*$", "", body)

    def op_tries(self, static):
        """(start, bias nodesets, what the transient keeps) of each start tried for an operating
        point, after ngspice's own (plain_start). The whole top's operating point follows a chaotic
        path through ngspice's fallbacks: a start that fails from the bias's own solution may
        converge with a larger gmin or from ngspice's own start, and a start that needed options
        keeps them in the transient."""
        larger_gmin = ".option gmin=1e-10 itl1=500\n"
        # At fast the whole top with the sink DAC went to NaN from every other start: 1 nS on every
        # node (about 0.5 nA at a fine bit's tail, 0.2 LSB of bit 0, none of a code step's span),
        # and for some decks a gmin of 1 nS as well, kept in the transient. gmin stepping alone in
        # steps of 2 solved the inject bench's pull deck at fast where every other start failed.
        shunt = ".option rshunt=1e9\n"
        shunt_gmin = ".option rshunt=1e9 gmin=1e-9\n"
        return [(self.nodesets(static), True, ""),
                (larger_gmin + self.nodesets(static), False, larger_gmin),
                (shunt, False, shunt), (shunt_gmin, False, shunt_gmin), ("", False, ""),
                (".option noopiter\n", False, ".option noopiter\n"),
                (".option noopiter gminfactor=2\n", False, ".option noopiter gminfactor=2\n")]

    def plain_start(self, name, static):
        """ngspice's own operating point with no nodesets and no options, the cheapest start.
        Nodesets on the whole top's 945 named nodes made each Newton iteration of the operating
        point about ten times dearer (55 s against 3 s for the lock deck at tt, one solution)."""
        self.checked_op(f"{name}_plain", static + "\n.control\nop\nprint all\n.endc\n",
                        "operating point from ngspice's own start")
        return ""

    def checked_op(self, name, deck, title, power_up=False):
        """The log of an operating-point deck, accepted only where every bias node lies within
        50 mV of the bias cell's own solution."""
        paths = self.bias_paths(deck)
        if not paths:
            sys.exit(f"{self.name}: {name} has no bias cell to check its operating point by")
        text = self.run(name, deck, title, nodeset=False, power_up=power_up)
        err, node = bias_state_error(text, paths, self.bias_nodesets())
        if err > 0.05:
            sys.exit(f"{self.name}: {name} left the bias {err:.3g} V off at {node or 'no node'}")
        return text

    def run_from_op(self, name, body, title=None, timeout=3600, first=None):
        """(log, start): a transient deck run from a solved operating point: ngspice's own start
        (plain_start) unless it failed before in this bench, the given start, the bias cell's
        state, the power-up, then the other starts of op_tries; a start whose transient fails at
        its own operating point gives way to the next."""
        static = self.static(body)
        tries = []
        if not self.plain_failed:
            tries.append(("plain", lambda: self.plain_start(name, static)))
        if first is not None and not (first == "" and tries):
            tries.append(("given", lambda: first))
        starts = [(f"try {k + 1}", lambda start=start, nodeset=nodeset, keep=keep, k=k:
                   keep + self.op_nodesets(f"{name}_op{k}", start + static, nodeset))
                  for k, (start, nodeset, keep) in enumerate(self.op_tries(static))]
        # the bias cell's own state first, as it converged at tt where ngspice's own start failed;
        # then the power-up, which converged at fast where the plain starts failed
        tries.append(starts[0])
        tries.append(("power-up", lambda: self.op_nodesets(f"{name}_op", self.power_up(f"{name}_up", static) + static,
                                                          False)))
        tries += starts[1:]
        last = None
        for label, make in tries:
            try:
                start = make()
                return self.run(name, start + body, title, timeout, nodeset=False), start
            except SystemExit as failed:
                last = failed
                self.plain_failed |= label == "plain"
                print(f"# {name}: start {label} failed")
        raise last

    def power_up(self, name, static):
        """.nodeset lines from a power-up: ngspice's transient operating point (optran) alone, 2 us
        in 10 ns steps from every node at zero, long enough for the bias to start and settle,
        with steps too long for the rings to keep oscillating; the DAC's fine line, which needs
        longer, from the DAC's own operating point (dac_nodesets)."""
        text = self.checked_op(name, static + "\n.control\noptran 0 0 0 10n 2u 0\nop\nprint all\n.endc\n",
                               "operating point by power-up", power_up=True)
        lines = nodeset_lines(text, f"{self.name}: {name}")
        if not re.search(r"(?m)^\.nodeset v\((\S+\.)?xdac\.", lines):
            return lines
        # the fine gate line and the sinks' drains; the switches' and band lines' nodes follow the
        # deck's own codes, and with the DAC op's codes there the start failed
        dac = self.dac_nodesets()
        return re.sub(r"(?m)^(\.nodeset v\((?:\S+\.)?xdac\.)(vfd|vfn|bs|fc|x[mr]\.n[fu]\d)\)=\S+$",
                      lambda m: f"{m.group(1)}{m.group(2)})={dac[m.group(2)]:.9g}" if m.group(2) in dac else m.group(0),
                      lines)

    def op_nodesets(self, name, body, nodeset=True):
        """.nodeset lines from the deck's operating point: a transient started from it converges
        where ngspice's own start of the transient failed."""
        text = self.run(name, body + "\n.control\nop\nprint all\n.endc\n", "operating point",
                        nodeset=nodeset)
        return nodeset_lines(text, f"{self.name}: {name}")

    def path(self, name):
        return os.path.join(self.dir, name)

    def figure(self, name, value, fmt="{:.6g}"):
        if value is None or value != value:
            sys.exit(f"{self.name}: figure {name} has no value")
        print(f"{name} = {fmt.format(value)}")

    def done(self):
        self.figure("cpu_s", self.cpu, "{:.1f}")


def no_fallback(body):
    """A deck with ngspice's pseudo-transient operating point switched off: an optran line of
    step 0 as the first command of its .control block, which keeps Newton (unless the deck sets
    noopiter), gmin stepping and source stepping, each bounded by its own iteration count."""
    iterate = 0 if re.search(r"(?im)^\.options?\b[^\n]*\bnoopiter\b", body) else 1
    body, hits = re.subn(r"(?im)^\.control[ \t]*$", f".control\noptran {iterate} 1 1 0 10u 0", body, count=1)
    if hits != 1:
        raise MeasureError("no_fallback: the deck has no .control block")
    return body


def nodeset_lines(text, what):
    """.nodeset lines for every node of a printed operating point (lines `node = value`)."""
    found = re.findall(r"(?m)^([A-Za-z0-9_.]+) = ([-+0-9.eE]+)$", text)
    if len(found) < 20:
        sys.exit(f"{what}: the operating point gave {len(found)} nodes")
    return "\n".join(f".nodeset v({n})={v}" for n, v in found) + "\n"


def bias_state_error(text, paths, reference):
    """(volts, node): the bias node furthest from its reference value {node: volts} in a printed
    operating point (lines `node = value`), over each bias instance path; a node missing from the
    print counts as infinitely far, and no node at all is an error."""
    found = {n.lower(): float(v) for n, v in re.findall(r"(?m)^([A-Za-z0-9_.]+) = ([-+0-9.eE]+)$", text)}
    if not paths or not reference:
        raise MeasureError("bias_state_error: no bias instance or no reference node")
    worst = (-1.0, "")
    for p in paths:
        for n, v in reference.items():
            got = found.get(f"{p}.{n}".lower())
            err = float("inf") if got is None or got != got else abs(got - v)
            if err > worst[0]:
                worst = (err, f"{p}.{n}")
    return worst


def set_params(text, **values):
    """A plain deck's text with the named .param inputs set: each name must stand once as
    name=value on a .param line."""
    for name, value in values.items():
        text, hits = re.subn(rf"(?m)^(\.param\b[^\n]*?\s){name}=\S+", lambda m: f"{m.group(1)}{name}={value}", text, count=1)
        if hits != 1:
            raise SystemExit(f"the deck has no .param input {name}")
    return text


def plain_deck(name, **values):
    """benches/NAME.sp with its .param inputs set, as the body of a bench deck."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        text = handle.read()
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    return set_params(text.split("\n", 1)[1], **values)


def supplies(vdd, vddl):
    """Bench lines: the ideal supplies behind the package network of top/chetrack_analog.sp."""
    return (f"Vvcc vcc_pad 0 {vdd}\nVvddl vddl_pad 0 {vddl}\n"
            "Xsup vcc_pad vddl_pad vcc vddl vss vccr vssr supply\n")
