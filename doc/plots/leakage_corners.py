#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# leakage_corners.py       Plots leakage per bit and tables corner figures
# ---------------------------------------------------------------------------
"""Run the leakage and energy benches at the five corners, plot the leakage
per bit with its cell and periphery terms, and write corner_figures.rst.

Both benches run unchanged, as

    signoff sim signoff/illum.toml leakage energy
        --corner typical,slow_cold,slow_hot,fast_hot,sf_cold -j 1
        --out build/plots/corner_figures

The leakage bench is built of schematic blocks, and the energy bench holds
the extracted slice in column 15. With --reuse the last run is plotted
again, unless a bench deck is newer. leakage_corners.png and
corner_figures.rst were made by this script at commit 8b99052, before the
plot scripts were committed.
"""

import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from waveforms import (MAIN_CONFIG, ROOT, SCRATCH, PlotError, fail, figure, figures, run_folder,
                       run_source, save_png, simulate)

NAME = "corner_figures"
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot", "sf_cold")
PATTERNS = ("all0", "all1", "alternating", "one0", "one1")
PATTERN_WORDS = {"all0": "all 0", "all1": "all 1", "alternating": "alternating",
                 "one0": "one 0 among 1s", "one1": "one 1 among 0s"}
ROWS = 16
BITS = 256
AGREEMENT = 1e-3


def limit_row(name):
    limits = tomllib.loads((ROOT / "signoff/illum.limits.toml").read_text())
    for row in limits["spec"]:
        if row["name"] == name:
            return row
    raise PlotError(f"the limits hold no {name} row")


def runs():
    out = SCRATCH / NAME
    if "--reuse" in sys.argv[1:]:
        decks = [ROOT / "benches/leakage.sp", ROOT / "benches/energy.sp"]
        folders = {}
        for bench in ("leakage", "energy"):
            for corner in CORNERS:
                folder = run_folder(out, bench, corner)
                log_time = (folder / "run.log").stat().st_mtime
                if any(deck.stat().st_mtime > log_time for deck in decks):
                    raise PlotError(f"a bench deck is newer than {folder}: run without --reuse")
                folders[bench, corner] = folder
        return folders
    simulate(ROOT / MAIN_CONFIG, ["leakage", "energy"], CORNERS, out)
    return {(bench, corner): run_folder(out, bench, corner)
            for bench in ("leakage", "energy") for corner in CORNERS}


def corner_figures(folders, corner):
    leakage = figures((folders["leakage", corner] / "run.log").read_text())
    energy = figures((folders["energy", corner] / "run.log").read_text())

    # Worst pattern and its terms
    pattern = PATTERNS[int(figure(leakage, "pattern"))]
    per_bit = figure(leakage, "per_bit_na")
    cell = figure(leakage, f"{pattern}_column_cells_na") / ROWS
    column = figure(leakage, f"{pattern}_column_periphery_na") / ROWS
    shared = figure(leakage, "shared_na") / BITS
    if abs(cell + column + shared - per_bit) > AGREEMENT * per_bit:
        raise PlotError(f"{corner}: the terms do not add up to per_bit_na")

    if figure(energy, "read_errors") != 0:
        raise PlotError(f"{corner}: the energy bench read back a wrong bit")
    return {"pattern": pattern, "per_bit": per_bit, "cell": cell, "column": column,
            "shared": shared, "read_pj": figure(energy, "read_pj")}


def plot(table, limit):
    position = np.arange(len(CORNERS))
    width = 0.2
    terms = (("cell", "cells, worst pattern"), ("column", "column periphery"),
             ("shared", "shared periphery"), ("per_bit", "per bit"))

    figure_, axis = plt.subplots(figsize=(8.89, 5))
    for index, (key, label) in enumerate(terms):
        heights = [table[corner][key] for corner in CORNERS]
        axis.bar(position + (index - 1.5) * width, heights, width, label=label,
                 color="k" if key == "per_bit" else None)
    for index, corner in enumerate(CORNERS):
        axis.text(position[index] + 1.5 * width, table[corner]["per_bit"] * 0.8,
                  f"{table[corner]['per_bit']:.3g}", ha="center", va="top", rotation=90,
                  color="w", fontsize=7)

    # Limit at its own corner
    for corner in limit["corners"]:
        centre = position[CORNERS.index(corner)]
        axis.hlines(limit["max"], centre - 2.5 * width, centre + 2.5 * width, colors="r",
                    linestyles="--")
        axis.text(centre, limit["max"] * 1.25, f"limit {limit['max']:g} {limit['unit']} at {corner}",
                  color="r", ha="center", va="bottom", fontsize=8)

    axis.set_yscale("log")
    axis.set_ylim(top=limit["max"] * 4)
    axis.set_xticks(position, [f"{corner}\n{PATTERN_WORDS[table[corner]['pattern']]}"
                               for corner in CORNERS], fontsize=8)
    axis.set_ylabel("standby leakage per bit (nA)")
    axis.set_title("Leakage bench at each corner, worst data pattern, schematic blocks",
                   fontsize=10)
    axis.grid(True, axis="y", which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    figure_.tight_layout()
    save_png(figure_, "leakage_corners", NAME)


def document(table, command, state):
    rule = ".. " + "-" * 75
    lines = [rule, ".. corner_figures.rst      Leakage and read energy at every corner", rule,
             ".. Written by doc/plots/leakage_corners.py; rerun it, do not edit.", "",
             "Leakage and read energy at every corner",
             "=======================================", "",
             "1 Figures", "---------", "",
             "The leakage per bit is that of the worst of the five data patterns of the",
             "leakage bench, split into the cells of the column, the column periphery",
             "(precharge, sense stage and write driver, over 16 bits) and the shared",
             "periphery (clock buffer, decoders and bootstrap, over 256 bits). The read",
             "energy is that of one 16-bit read of the energy bench. The table gives both",
             "at the five corners.", ""]
    header = ("Corner", "Worst pattern", "Cells (nA)", "Column (nA)", "Shared (nA)",
              "Per bit (nA)", "Read (pJ)")
    rows = [(corner, PATTERN_WORDS[table[corner]["pattern"]],
             f"{table[corner]['cell']:.4g}", f"{table[corner]['column']:.4g}",
             f"{table[corner]['shared']:.4g}", f"{table[corner]['per_bit']:.4g}",
             f"{table[corner]['read_pj']:.4g}") for corner in CORNERS]
    widths = [max(len(row[index]) for row in rows + [header]) for index in range(len(header))]
    ruler = "  ".join("=" * width for width in widths)
    lines += [ruler, "  ".join(item.ljust(width) for item, width in zip(header, widths)).rstrip(),
              ruler]
    lines += ["  ".join(item.ljust(width) for item, width in zip(row, widths)).rstrip()
              for row in rows]
    lines += [ruler, "",
              "2 Runs", "------", "",
              "Both benches were run unchanged with the command below, at commit",
              state + ".", "",
              "::", "", "    " + command, "",
              "The leakage bench is built of schematic blocks, and the energy bench holds",
              "the extracted slice in column 15.", ""]
    output = ROOT / "doc/plots" / f"{NAME}.rst"
    output.write_text("\n".join(lines))
    print(f"wrote {output.relative_to(ROOT)}")
    print("\n".join(lines[lines.index(ruler):]))


def main():
    limit = limit_row("leakage")
    folders = runs()
    table = {corner: corner_figures(folders, corner) for corner in CORNERS}
    plot(table, limit)
    document(table, *run_source(SCRATCH / NAME))


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        fail(str(error))
