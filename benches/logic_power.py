"""The logic's power, estimated from its synthesised netlist and the kit's liberty."""

import argparse
import glob
import json
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "chetrack_ctrl"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
F_CLK = 100e6
VDD = 1.2
# rising edges a data net a cycle (each rise draws C V^2, as the clock's one a cycle does), about
# three times a count of what switches: between windows only the 20-bit request timer and its
# compare move (some 20 toggles a cycle), and in the window, a tenth of the time, the counters,
# synchronisers and subtractors add about 100; the margin is for glitches in the adders
ACTIVITY = 0.02
# about 10 um of clock branch a flip-flop at 0.3 fF/um, the flip-flops' pitch in a block of some
# 40,000 um2; the clock tree's buffers are not built and not counted
CLOCK_WIRE_F = 3e-15
# about 13 um of local wire a net at 0.3 fF/um; the kit's wire-load table for a block of this area
# gives 4.5 fF at one fanout
DATA_WIRE_F = 4e-15
TIMEOUT_S = 120

CAP_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PUNCTUATION = {"{", "}", "(", ")", ":", ";", ","}
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}():;,]|[^\s{}():;,"]+')


def default_liberty():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("logic_power: PDK_ROOT is not set, so the kit's liberty cannot be found")
    return os.path.join(pdk, LIBERTY)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    if "/*" in text:
        raise MeasureError("liberty: a comment is not closed")
    text = re.sub(r"\\\r?\n", " ", text)
    return [t[1:-1] if t.startswith('"') else t for t in TOKEN.findall(text)]


class Group:
    def __init__(self, kind, names):
        self.kind, self.names = kind, names
        self.attrs, self.complex, self.groups = {}, {}, []

    def sub(self, kind):
        return [g for g in self.groups if g.kind == kind]


def parse_groups(toks, wanted_cells):
    """The library group; of its cells, only those named in wanted_cells are kept."""
    pos = 0

    def take(expected=None):
        nonlocal pos
        if pos >= len(toks):
            raise MeasureError("liberty: the file ends inside a group (truncated or unbalanced braces)")
        tok = toks[pos]
        if expected is not None and tok != expected:
            raise MeasureError(f"liberty: expected '{expected}' but read '{tok}' (token {pos})")
        pos += 1
        return tok

    def args():
        values = []
        take("(")
        while True:
            tok = take()
            if tok == ")":
                return values
            if tok in PUNCTUATION - {","}:
                raise MeasureError(f"liberty: '{tok}' inside parentheses (token {pos})")
            if tok != ",":
                values.append(tok)

    def skip_group():
        nonlocal pos
        depth = 0
        while True:
            tok = take()
            depth += tok == "{"
            depth -= tok == "}"
            if depth == 0:
                return

    def body(group):
        take("{")
        while True:
            if pos >= len(toks):
                raise MeasureError(f"liberty: the file ends inside {group.kind} ({', '.join(group.names)})")
            if toks[pos] == "}":
                take()
                return
            name = take()
            if name in PUNCTUATION:
                raise MeasureError(f"liberty: '{name}' where a statement should start (token {pos - 1})")
            if pos < len(toks) and toks[pos] == ":":
                take()
                value = take()
                if value in PUNCTUATION:
                    raise MeasureError(f"liberty: attribute {name} has no value (token {pos - 1})")
                group.attrs[name] = value
                if pos < len(toks) and toks[pos] == ";":
                    take()
            elif pos < len(toks) and toks[pos] == "(":
                values = args()
                if pos < len(toks) and toks[pos] == "{":
                    if name == "cell" and group.kind == "library" and not set(values) & wanted_cells:
                        skip_group()
                        continue
                    child = Group(name, values)
                    body(child)
                    group.groups.append(child)
                else:
                    group.complex.setdefault(name, []).append(values)
                    if pos < len(toks) and toks[pos] == ";":
                        take()
            else:
                raise MeasureError(f"liberty: statement {name} has neither ':' nor '(' (token {pos})")

    if not toks or toks[0] != "library":
        raise MeasureError("liberty: the text does not start with a library group")
    take()
    library = Group("library", args())
    body(library)
    if pos != len(toks):
        raise MeasureError(f"liberty: text after the library group's end (token {pos})")
    return library


def number(text, what):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"liberty: {what} is '{text}', not a number") from None


def power_unit(text, what):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([munpf]?)W\s*", text or "")
    if not match:
        raise MeasureError(f"liberty: {what} '{text}' is not a power unit such as 1pW")
    return number(match.group(1), what) * PREFIXES[match.group(2)]


def read_liberty(text, cells):
    """{cell: {"pins": {pin: {"direction", "cap_f", "clock"}}, "leakage_w", "flip_flop",
    "clock_energy_j"}} for the cells named, capacitances in F, leakage in W, and clock_energy_j
    each clock pin's internal energy a cycle (J) from the fastest slew of its tables."""
    wanted = set(cells)
    library = parse_groups(tokens(text), wanted)
    loads = library.complex.get("capacitive_load_unit")
    if not loads or len(loads[0]) != 2 or loads[0][1].lower() not in CAP_UNITS:
        raise MeasureError(f"liberty: capacitive_load_unit is {loads} (missing or not in ff, pf, nf)")
    cap_unit = number(loads[0][0], "capacitive_load_unit") * CAP_UNITS[loads[0][1].lower()]
    if "leakage_power_unit" not in library.attrs:
        raise MeasureError("liberty: no leakage_power_unit")
    leak_unit = power_unit(library.attrs["leakage_power_unit"], "leakage_power_unit")
    volts = re.fullmatch(r"\s*([0-9.]+)\s*(m?)V\s*", library.attrs.get("voltage_unit", ""))
    if not volts:
        raise MeasureError(f"liberty: voltage_unit '{library.attrs.get('voltage_unit')}' is missing or not 1V or 1mV")
    # internal energy is in the capacitive unit times the voltage unit squared
    energy_unit = cap_unit * (float(volts.group(1)) * (1e-3 if volts.group(2) else 1.0)) ** 2

    found = {}
    for group in library.sub("cell"):
        for name in group.names:
            if name in wanted:
                found[name] = cell_figures(group, name, cap_unit, leak_unit, energy_unit)
    missing = sorted(wanted - set(found))
    if missing:
        raise MeasureError(f"liberty: no cell {', '.join(missing)}")
    return found


def cell_figures(group, name, cap_unit, leak_unit, energy_unit):
    if "cell_leakage_power" not in group.attrs:
        raise MeasureError(f"liberty: cell {name} has no cell_leakage_power")
    pins = {}
    energy = 0.0
    for pin in group.sub("pin"):
        direction = pin.attrs.get("direction")
        if direction not in ("input", "output", "inout", "internal"):
            raise MeasureError(f"liberty: pin {name}/{','.join(pin.names)} has direction {direction}")
        clock = pin.attrs.get("clock", "false").lower() == "true"
        cap = None
        if direction in ("input", "inout"):
            if "capacitance" not in pin.attrs:
                raise MeasureError(f"liberty: input pin {name}/{','.join(pin.names)} has no capacitance")
            cap = number(pin.attrs["capacitance"], f"{name}/{','.join(pin.names)} capacitance") * cap_unit
        for pin_name in pin.names:
            pins[pin_name] = {"direction": direction, "cap_f": cap, "clock": clock}
        if clock:
            energy += clock_energy(pin, name) * energy_unit
    flip_flop = bool(group.sub("ff"))
    if flip_flop and not any(p["clock"] and p["direction"] == "input" for p in pins.values()):
        raise MeasureError(f"liberty: flip-flop {name} has no input pin marked clock : true")
    return {"pins": pins, "flip_flop": flip_flop, "clock_energy_j": energy,
            "leakage_w": number(group.attrs["cell_leakage_power"], f"{name} cell_leakage_power") * leak_unit}


def clock_energy(pin, name):
    """A clock pin's internal energy a cycle: the mean over its states of the rise and of the fall
    table, each at the table's first (fastest) input slew."""
    total = 0.0
    for edge in ("rise_power", "fall_power"):
        firsts = []
        for internal in pin.sub("internal_power"):
            for table in internal.sub(edge):
                values = table.complex.get("values")
                if not values or not values[0]:
                    raise MeasureError(f"liberty: {name}/{pin.names[0]} {edge} has no values")
                firsts.append(number(values[0][0].split(",")[0], f"{name}/{pin.names[0]} {edge}"))
        if not firsts:
            raise MeasureError(f"liberty: clock pin {name}/{pin.names[0]} has no {edge} table")
        total += sum(firsts) / len(firsts)
    return total


def synthesise(root, liberty, folder):
    """Yosys on rtl/*.sv to the liberty's cells; the netlist's JSON path in folder."""
    sources = sorted(glob.glob(os.path.join(os.path.abspath(root), "rtl", "*.sv")))
    if not sources:
        raise MeasureError(f"logic_power: no rtl/*.sv under {root}")
    if not os.path.isfile(liberty):
        raise MeasureError(f"logic_power: no liberty at {liberty}")
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, f"{TOP}_netlist.json")
    log = os.path.join(folder, f"{TOP}_yosys.log")
    script = (f"read_slang {' '.join(sources)} --top {TOP}; synth -top {TOP}; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; opt_clean; write_json {netlist}")
    try:
        done = subprocess.run(["yosys", "-q", "-l", log, "-p", script], cwd=folder,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise MeasureError("logic_power: yosys is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"logic_power: yosys ran past {TIMEOUT_S} s; see {log}") from None
    if done.returncode != 0 or not os.path.isfile(netlist):
        tail = "\n".join((done.stderr + done.stdout).strip().splitlines()[-10:])
        raise MeasureError(f"logic_power: yosys failed (exit {done.returncode}); see {log}\n{tail}")
    return netlist


def module_of(netlist, top=TOP):
    module = netlist.get("modules", {}).get(top) if isinstance(netlist, dict) else None
    if not module or "cells" not in module:
        raise MeasureError(f"logic_power: the netlist has no module {top} with cells")
    return module


def power(netlist, library, f_clk, vdd, activity, clock_wire=CLOCK_WIRE_F, data_wire=DATA_WIRE_F, top=TOP):
    """P = f V^2 (C_clock + activity C_data) + leakage, from a yosys JSON netlist (as loaded)
    and read_liberty's cells. Every input pin on a net that reaches a clock pin counts with the
    clock, at one rise a cycle."""
    if not (f_clk > 0 and vdd > 0 and 0 <= activity <= 1):
        raise MeasureError(f"logic_power: f_clk {f_clk}, vdd {vdd} or activity {activity} out of range")
    module = module_of(netlist, top)
    cells = module["cells"]
    if not cells:
        raise MeasureError(f"logic_power: module {top} has no cells")

    # every input pin and its net
    inputs, drivers, clock_nets = [], {}, set()
    for inst, cell in cells.items():
        kind = cell.get("type")
        if kind not in library:
            raise MeasureError(f"logic_power: cell {inst} is a {kind}, which the liberty does not hold")
        pins = library[kind]["pins"]
        for pin, bits in cell.get("connections", {}).items():
            if pin not in pins:
                raise MeasureError(f"logic_power: cell {inst} ({kind}) connects pin {pin}, "
                                   "which the liberty does not hold")
            if len(bits) != 1:
                raise MeasureError(f"logic_power: cell {inst} pin {pin} has {len(bits)} bits, not one")
            net = bits[0]
            if pins[pin]["direction"] == "output":
                drivers[net] = inst
            elif pins[pin]["direction"] in ("input", "inout"):
                inputs.append((inst, kind, pin, net))
                if pins[pin]["clock"]:
                    clock_nets.add(net)
    flip_flops = [inst for inst, cell in cells.items() if library[cell["type"]]["flip_flop"]]

    # clock and data loads
    c_clock_pins = c_data_pins = 0.0
    data_nets = set()
    for inst, kind, pin, net in inputs:
        if not isinstance(net, int):
            continue                                  # a constant tie switches nothing
        cap = library[kind]["pins"][pin]["cap_f"]
        if net in clock_nets:
            c_clock_pins += cap
        else:
            c_data_pins += cap
            data_nets.add(net)
    # The div_clk flip-flops count as clocked every cycle, an upper bound: div_clk runs at N/32 of
    # the reference, and only in the window.
    c_clock = c_clock_pins + clock_wire * len(flip_flops)
    c_data = c_data_pins + data_wire * len(data_nets)
    leakage = sum(library[cell["type"]]["leakage_w"] for cell in cells.values())
    switching = f_clk * vdd ** 2 * (c_clock + activity * c_data)
    # the flip-flops' internal clock energy, from the liberty, is given apart and not in the estimate
    internal = f_clk * sum(library[cells[inst]["type"]]["clock_energy_j"] for inst in flip_flops)

    # flip-flops by the port their clock comes from, through inverters and buffers
    ports = {bit: name for name, port in module.get("ports", {}).items() for bit in port.get("bits", [])}
    domains = {}
    for inst in flip_flops:
        cell = cells[inst]
        pin = next((p for p, d in library[cell["type"]]["pins"].items()
                    if d["clock"] and p in cell["connections"]), None)
        if pin is None:
            raise MeasureError(f"logic_power: flip-flop {inst} has no clock connection")
        net, seen = cell["connections"][pin][0], set()
        while net not in ports and net in drivers and net not in seen:
            seen.add(net)
            source = cells[drivers[net]]
            ins = [b[0] for p, b in source["connections"].items()
                   if library[source["type"]]["pins"][p]["direction"] == "input"]
            if len(ins) != 1:
                break
            net = ins[0]
        name = ports.get(net, "logic")
        domains[name] = domains.get(name, 0) + 1

    return {"cells": len(cells), "flip_flops": len(flip_flops), "clock_domains": domains,
            "data_nets": len(data_nets), "activity": activity, "f_clk_hz": f_clk, "vdd_v": vdd,
            "c_clock_pins_pf": c_clock_pins * 1e12, "c_clock_pf": c_clock * 1e12,
            "c_data_pins_pf": c_data_pins * 1e12, "c_data_pf": c_data * 1e12,
            "switching_mw": switching * 1e3, "leakage_mw": leakage * 1e3,
            "estimate_mw": (switching + leakage) * 1e3, "clock_internal_mw": internal * 1e3}


def estimate(root, liberty, folder, f_clk=F_CLK, vdd=VDD, activity=ACTIVITY):
    """The logic's power estimate (figures as power() gives them) from rtl/*.sv under root,
    synthesised into folder to the liberty's cells."""
    path = synthesise(root, liberty, folder)
    try:
        with open(path) as handle:
            netlist = json.load(handle)
    except ValueError as error:
        raise MeasureError(f"logic_power: the netlist {path} is not JSON ({error})") from None
    kinds = {cell.get("type") for cell in module_of(netlist)["cells"].values()}
    with open(liberty, errors="replace") as handle:
        library = read_liberty(handle.read(), kinds)
    return power(netlist, library, f_clk, vdd, activity)


def main():
    parser = argparse.ArgumentParser(description="The logic's power estimate from its synthesised netlist.")
    parser.add_argument("folder", help="where the netlist and the yosys log are written")
    parser.add_argument("--liberty", help="the kit's typical liberty unless given")
    parser.add_argument("--f-clk", type=float, default=F_CLK)
    parser.add_argument("--vdd", type=float, default=VDD)
    parser.add_argument("--activity", type=float, default=ACTIVITY)
    args = parser.parse_args()
    try:
        figures = estimate(ROOT, args.liberty or default_liberty(), args.folder, args.f_clk, args.vdd, args.activity)
    except MeasureError as error:
        sys.exit(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
