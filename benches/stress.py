import itertools
import math
import re

from measure import MeasureError

NPN_MAX, LV_MAX = 1.6, 1.32
# the kit's sg13_hv card gives 3.0 V for vgs, vgd, vgb and vds. Its 1.6 V for vdb and vsb would
# flag every hv device whose drain sits at VCC, and the bulk pairs are bounded at 3.0 V as well
# (the supply is at most 2.625 V).
HV_MAX, HV_BULK_MAX = 3.0, 3.0
BOUNDED = {"npn13g2": "npn", "sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv",
           "sg13_hv_nmos": "hv", "sg13_hv_pmos": "hv"}
KIT_ACTIVE = re.compile(r"npn13g2|pnpmpa|sg13_(lv|hv)_")


def _cards(text):
    """Lines with continuations joined, comments and control blocks dropped. Devices inside
    .if blocks are left out: in the cells they are options that are off by default (the bias's
    PTAT trim), and a device that is not instantiated has no nets to measure."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    text = re.sub(r"(?ims)^\.if\b.*?^\.endif\b", "", text)
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s[;$].*", "", raw).rstrip()
        line = re.sub(r"\s*=\s*", "=", line)
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(*texts):
    """{name: (ports, [instance cards])} of every .subckt in the texts."""
    found, current = {}, None
    for text in texts:
        for line in _cards(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
                current = found[words[1].lower()] = (ports, [])
            elif head == ".ends":
                current = None
            elif current is not None and head[0] == "x":
                current[1].append(words)
    return found


def top_instances(text, skip=()):
    """The X cards of a deck that lie outside its .subckt definitions, as word lists."""
    found, depth = [], 0
    for line in _cards(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0 and head[0] == "x" and not head.startswith(tuple(s.lower() for s in skip)):
            found.append(line.split())
    return found


def devices(subs, instances):
    """[(kind, name, {terminal: net})] of the kit devices under the given top-level X cards."""
    found = []

    def walk(words, prefix, netmap):
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes[-1].lower()
        nodes = nodes[:-1]
        mapped = [netmap.get(n.lower(), n.lower()) if n not in ("0", "gnd") else "0" for n in nodes]
        name = prefix + words[0].lower()
        kind = BOUNDED.get(model)
        if kind == "npn":
            found.append((kind, name, dict(zip(("c", "b", "e"), mapped[:3]))))
        elif kind:
            found.append((kind, name, dict(zip(("d", "g", "s", "b"), mapped[:4]))))
        elif KIT_ACTIVE.match(model):
            raise MeasureError(f"stress: {name} is a {model}, for which no limit is stated")
        elif model in subs:
            ports, cards = subs[model]
            inner = {port.lower(): net for port, net in zip(ports, mapped)}
            for card in cards:
                local = {}
                for w in card[1:]:
                    if "=" in w:
                        continue
                    key = w.lower()
                    if key in inner:
                        local[key] = inner[key]
                    elif key not in ("0", "gnd"):
                        local[key] = f"{name}.{key}"
                walk(card, name + ".", local)

    for words in instances:
        walk(words, "", {})
    return found


def pairs(kind, terms):
    """The terminal pairs to bound, with each pair's limit."""
    if kind == "npn":
        return [("c", "e", NPN_MAX), ("b", "e", NPN_MAX)]
    if kind == "hv":
        return [(a, b, HV_BULK_MAX if "b" in (a, b) else HV_MAX)
                for a, b in itertools.combinations(("d", "g", "s", "b"), 2)]
    return [(a, b, LV_MAX) for a, b in itertools.combinations(("d", "g", "s", "b"), 2)]


def measures(found):
    """ngspice control lines: max and min of each terminal pair's voltage; and the lookup to judge them."""
    lines, table, seen = [], [], {}
    for kind, name, terms in found:
        for a, b, limit in pairs(kind, terms):
            na, nb = terms[a], terms[b]
            if na == nb:
                continue
            key = (na, nb)
            if key not in seen:
                k = seen[key] = len(seen)
                va = "0" if na == "0" else f"v({na})"
                vb = "0" if nb == "0" else f"v({nb})"
                lines.append(f"let sd{k} = {va} - {vb}")
                lines.append(f"meas tran shi{k} max sd{k}")
                lines.append(f"meas tran slo{k} min sd{k}")
            table.append((name, f"{a}{b}", seen[key], limit))
    return lines, table


def saved_nodes(found):
    return sorted({net for _, _, terms in found for net in terms.values() if net != "0"})


def judge(values, table, vdd_note=""):
    """(violations, worst margin line): a device counts once however many pairs pass its limit."""
    if not table:
        raise MeasureError("stress: no device to judge")
    over, worst = set(), (-math.inf, "")
    for name, pair, k, limit in table:
        hi, lo = values.get(f"shi{k}"), values.get(f"slo{k}")
        if hi is None or lo is None:
            raise MeasureError(f"stress: the measure of {name} {pair} found nothing")
        if not (math.isfinite(hi) and math.isfinite(lo)):
            raise MeasureError(f"stress: the measure of {name} {pair} is not finite ({hi}, {lo})")
        peak = max(abs(hi), abs(lo))
        if peak > limit:
            over.add(name)
        if peak - limit > worst[0]:
            worst = (peak - limit, f"{name} {pair} {peak:.3f} V against {limit} V")
    return len(over), worst


def instrument(body, *texts, skip=("Xt_",)):
    """(deck, table, devices): body with the stress measures of every kit device under its top-level
    instances, their nodes saved; texts hold the subcircuits it uses besides its own."""
    subs = subcircuits(*texts, body)
    devs = devices(subs, top_instances(body, skip=skip))
    lines, table = measures(devs)
    nodes = [f"v({n})" for n in saved_nodes(devs)]
    saves = "".join(".save " + " ".join(nodes[k:k + 16]) + "\n" for k in range(0, len(nodes), 16))
    body = body.replace(".control", saves + ".control", 1)
    return body.replace(".endc", "\n".join(lines) + "\n.endc"), table, len(devs)
