#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# need_table.py            Tabulates the rail-need search by supply
# ---------------------------------------------------------------------------
"""Print the need table from a `signoff sim ... need --at vdd=...` folder.

A cell reads "VDD" where the write passes with the rail at VDD, and
"> X" where it fails even at the top of the search span X.
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(need_v|writes_at_vdd|writes_at_top) = (\S+)", re.M)
FOLDER = re.compile(r"^(?P<corner>.+)_vdd_(?P<vdd>[0-9.]+)$")


def entry(log):
    figures = dict(FIGURE.findall(log.read_text()))
    if "need_v" not in figures:
        return "failed"
    if float(figures["writes_at_vdd"]) > 0.5:
        return "VDD"
    need = float(figures["need_v"])
    if float(figures["writes_at_top"]) < 0.5:
        return f"> {need:.2f}"
    return f"{need:.3f}"


def main(folder):
    table, corners = {}, []
    for log in sorted(Path(folder, "spec", "need").glob("*/run.log")):
        match = FOLDER.match(log.parent.name)
        if not match:
            continue
        corner, vdd = match["corner"], float(match["vdd"])
        if corner not in corners:
            corners.append(corner)
        table.setdefault(vdd, {})[corner] = entry(log)

    width = max(len(c) for c in corners + ["failed"])
    rule = "  ".join(["=" * 6] + ["=" * width] * len(corners))
    print(rule)
    print("  ".join([f"{'VDD':<6}"] + [f"{c:<{width}}" for c in corners]))
    print(rule)
    for vdd in sorted(table):
        row = table[vdd]
        print("  ".join([f"{vdd:<6.2f}"] + [f"{row.get(c, '-'):<{width}}" for c in corners]))
    print(rule)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/need")
