#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# read_slow_cold.py        Plots a read of 0 and of 1 at slow_cold
# ---------------------------------------------------------------------------
"""Rerun the read bench at slow_cold with its nodes written out, and plot
the read of 0 after a read of 1 and the read of 1 after a read of 0.

The deck is benches/read.sp with the read bitline of column 15 added to its
save list and a wrdata line before .endc, run as

    signoff sim build/plots/read_slow_cold.toml plot_read --corner slow_cold -j 1
        --out build/plots/read_slow_cold

Column 15 holds the extracted slice, so the read bitline, the sense stage
and the latch of the plot are extracted; the read rows 12 and 15 are
schematic cells on that bitline. With --reuse the last run is plotted
again, unless the bench deck is newer. read_slow_cold.png was made by this
script at commit 8b99052, before the plot scripts were committed.
"""

import re

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator

from waveforms import (ROOT, SCRATCH, PlotError, crossing, deck_copy, fail, figure, figures,
                       read_wrdata, run_or_reuse, save_png, write_config, write_if_changed)

NAME = "read_slow_cold"
BENCH = "plot_read"
CORNER = "slow_cold"
MAY_FAIL = ("t_wl", "t_lat", "t_dout", "decode", "t_fall", "t_close", "t_q", "t_off")
VECTORS = ("v(clk)", "v(xmacro.rwl15)", "v(xmacro.rwl12)", "v(xmacro.rbl15)",
           "v(xmacro.lat)", "v(dout15)", "v(ref)", "v(per)")

# Cycle, read wordline, DOUT edge and the figure the bench prints for it
READS = (
    (2, "v(xmacro.rwl15)", "RWL15", False, "read0_ns", "Read of 0 (word 15) after a read of 1"),
    (3, "v(xmacro.rwl12)", "RWL12", True, "read1_ns", "Read of 1 (word 12) after a read of 0"),
)
AGREEMENT_NS = 0.02


def deck_param(text, name):
    match = re.search(rf"^\.param {name}=(\S+?)n\s*$", text, re.M)
    if not match:
        raise PlotError(f"benches/read.sp sets no {name}")
    return float(match.group(1)) * 1e-9


def main():
    # Deck copy and run
    source = (ROOT / "benches/read.sp").read_text()
    deck = write_if_changed(SCRATCH / f"{NAME}.sp",
                            deck_copy(source, NAME, VECTORS, extra_saves=("v(xmacro.rbl15)",)))
    config = write_config(NAME, BENCH, deck, MAY_FAIL)
    folder = run_or_reuse(config, BENCH, CORNER, SCRATCH / NAME, (ROOT / "benches/read.sp", deck))

    values = figures((folder / "run.log").read_text())
    if figure(values, "read_errors") != 0:
        raise PlotError("the bench read back a wrong bit")
    wave = read_wrdata(folder / f"{NAME}.txt")
    time = wave["time"]
    supply = wave["v(ref)"][0]
    half = 0.5 * supply
    start = deck_param(source, "start")
    period = wave["v(per)"][0]

    figure_, axes = plt.subplots(1, 2, figsize=(8.89, 5), sharey=True)
    for axis, (cycle, wordline, label, rising, printed, title) in zip(axes, READS):
        t_open = start + cycle * period
        t_wl = crossing(time, wave[wordline], half, t_open, True)
        t_lat = crossing(time, wave["v(xmacro.lat)"], half, t_open, True)
        t_from = max(t_wl, t_lat)
        t_dout = crossing(time, wave["v(dout15)"], half, t_open, rising)
        access = (t_dout - t_from) * 1e9
        bench_access = figure(values, printed)
        if abs(access - bench_access) > AGREEMENT_NS:
            raise PlotError(f"{printed}: {access:.3f} ns from the waveforms against "
                            f"{bench_access:.3f} ns in the run log")

        # Traces over the cycle
        window = (time >= t_open) & (time <= t_open + period)
        t_ns = time[window] * 1e9
        axis.plot(t_ns, wave["v(clk)"][window], color="0.6", label="CLK")
        axis.plot(t_ns, wave[wordline][window], label=label)
        axis.plot(t_ns, wave["v(xmacro.rbl15)"][window], label="RBL15")
        axis.plot(t_ns, wave["v(xmacro.lat)"][window], label="LAT")
        axis.plot(t_ns, wave["v(dout15)"][window], linewidth=2, label="DOUT15")

        # Access as the bench measures it
        top = 1.12 * supply
        axis.axvline(t_from * 1e9, color="k", linestyle=":", linewidth=0.8)
        axis.axvline(t_dout * 1e9, color="k", linestyle=":", linewidth=0.8)
        axis.annotate("", xy=(t_dout * 1e9, top), xytext=(t_from * 1e9, top),
                      arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
        axis.text(0.5 * (t_from + t_dout) * 1e9, top + 0.02 * supply, f"access {bench_access:.2f} ns",
                  ha="center", va="bottom", fontsize=9)

        axis.set_title(title, fontsize=10)
        axis.set_xlabel("time (ns)")
        axis.set_xlim(t_open * 1e9, (t_open + period) * 1e9)
        axis.set_ylim(-0.08 * supply, 1.25 * supply)
        axis.xaxis.set_major_locator(MaxNLocator(5))
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="lower left", bbox_to_anchor=(0.0, 0.12))

    axes[0].set_ylabel("V")
    figure_.suptitle(f"Read bench at {CORNER}, {supply:.2f} V, extracted slice in column 15",
                     fontsize=10)
    figure_.text(0.5, 0.01, "Access runs from the later of the wordline and LAT at 50% to DOUT15 "
                 "at 50%, as the bench measures it.", ha="center", fontsize=8)
    figure_.tight_layout(rect=(0, 0.03, 1, 1))
    save_png(figure_, NAME)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        fail(str(error))
