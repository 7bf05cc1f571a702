#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rail_supply.py           Plots the write-wordline rail against the supply
# ---------------------------------------------------------------------------
"""Run the supply-ramp bench at the five corners and plot the rail peak of
each write against the supply of its cycle.

The bench runs unchanged at its nominal sample, as

    signoff sim signoff/illum.toml ramp
        --corner slow_cold,slow_hot,typical,fast_hot,sf_cold --samples 0 -j 5
        --out build/plots/rail_supply

With --reuse the last run is plotted again, unless the bench deck or the
bootstrap cell is newer than its logs.
"""

import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from waveforms import MAIN_CONFIG, ROOT, SCRATCH, PlotError, fail, run_folder, save_png, simulate

NAME = "rail_supply"
CORNERS = ("slow_cold", "slow_hot", "typical", "fast_hot", "sf_cold")
CEILING = 1.65
CYCLE = re.compile(r"^cycle (\d+) supply (\S+) rail (\S+) data (\S+) miss (\S+)$", re.M)


def check_reuse(out):
    sources = [ROOT / "benches/ramp.sp", ROOT / "cells/illum_wwl_boost.spice"]
    for corner in CORNERS:
        log = run_folder(out, "ramp", corner) / "run.log"
        if any(source.stat().st_mtime > log.stat().st_mtime for source in sources):
            raise PlotError(f"a source is newer than {log}: run without --reuse")


def cycles(corner, out):
    text = (run_folder(out, "ramp", corner) / "run.log").read_text()
    found = [(float(supply), float(rail), int(float(miss)))
             for _, supply, rail, _, miss in CYCLE.findall(text)]
    if not found:
        raise PlotError(f"the {corner} run printed no cycle lines")
    return found


def main():
    out = SCRATCH / NAME
    if "--reuse" in sys.argv[1:]:
        check_reuse(out)
    else:
        simulate(MAIN_CONFIG, ["ramp"], CORNERS, out, jobs=5, options=("--samples", "0"))

    figure_, axes = plt.subplots(figsize=(7.0, 4.2))
    for corner in CORNERS:
        points = cycles(corner, out)
        axes.plot([p[0] for p in points], [p[1] for p in points], ".-", markersize=3,
                  linewidth=0.8, label=corner)
        missed = [p for p in points if p[2]]
        if missed:
            axes.plot([p[0] for p in missed], [p[1] for p in missed], "kx", markersize=7)
    axes.axhline(CEILING, color="red", linestyle="--", linewidth=1.0, label="ceiling 1.65 V")
    axes.plot([0.9, 1.32], [0.9, 1.32], color="grey", linewidth=0.8, label="VDD")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("Rail peak in the cycle (V)")
    axes.set_title("Write-wordline rail over a supply ramp, one point per write")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure_.tight_layout()
    save_png(figure_, NAME)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        fail(str(error))
