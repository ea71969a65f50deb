"""The verdict on one `signoff sim` of the loop bench at one corner, from the lines it printed.

    build/venv/bin/python benches/main_job.py SIM_OUTPUT signoff/pending [CORNER]

Every row line of the run is read as signoff printed it. The lock rows must be met; any other row
that is not met must stand in the pending list, and is printed as pending.
"""

import re
import sys

LOCK_ROWS = ("lock", "lock_tt", "lock_hold")
TT_ONLY = ("lock_tt",)


def pending_rows(text):
    rows = set()
    for line in text.splitlines():
        key = line.split("#", 1)[0].split()
        if key and key[0].count(":") == 2:
            name, check, row = key[0].split(":")
            if check == "spec":
                rows.add(row)
    return rows


def verdict(sim_text, pending_text, corner="tt"):
    """(ok, lines): ok when every lock row of the corner is met and every other row is met or
    pending."""
    rows = {}
    for match in re.finditer(r"(?m)^row (\w+), (.*)$", sim_text):
        rows[match.group(1)] = match.group(2)
    if not rows:
        return False, ["the run printed no row: the loop bench did not run"]
    pending = pending_rows(pending_text)
    ok, lines = True, []
    wanted = [name for name in LOCK_ROWS if corner == "tt" or name not in TT_ONLY]
    for name in wanted:
        if name not in rows:
            ok = False
            lines.append(f"{name}: not printed by the run")
        elif not rows[name].startswith("met"):
            ok = False
            lines.append(f"{name}: {rows[name]}")
    for name, status in rows.items():
        if name in LOCK_ROWS or status.startswith("met"):
            continue
        if name in pending:
            lines.append(f"{name}: pending ({status.split(':')[0]})")
        else:
            ok = False
            lines.append(f"{name}: {status} (not in signoff/pending)")
    return ok, lines


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: main_job.py SIM_OUTPUT PENDING [CORNER]")
    corner = sys.argv[3] if len(sys.argv) == 4 else "tt"
    with open(sys.argv[1]) as sim, open(sys.argv[2]) as pending:
        ok, lines = verdict(sim.read(), pending.read(), corner)
    for line in lines:
        print(line)
    print(f"lock at {corner}: " + ("met" if ok else "FAILED"))
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
