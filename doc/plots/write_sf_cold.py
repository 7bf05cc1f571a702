#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# write_sf_cold.py         Plots a write of 1 at sf_cold
# ---------------------------------------------------------------------------
"""Rerun the write bench at sf_cold with its nodes written out, and plot the
write of 1 into word 0 of column 15, a drawn cell.

The deck is benches/write.sp with a wrdata line before .endc, run as

    signoff sim build/plots/write_sf_cold.toml plot_write --corner sf_cold -j 1
        --out build/plots/write_sf_cold

Column 15 holds the extracted slice, so the written cell, the write driver
and the write bitline are extracted. With --reuse the last run is plotted
again, unless the bench deck is newer.
"""

import re

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from waveforms import (ROOT, SCRATCH, PlotError, crossing, deck_copy, fail, figure, figures,
                       read_wrdata, run_or_reuse, save_png, write_config, write_if_changed)

NAME = "write_sf_cold"
BENCH = "plot_write"
CORNER = "sf_cold"
MAY_FAIL = ("rise_t", "fall_t", "qb_fall", "t_q50", "t_off", "t_done")
CELL = "xmacro.xcolumn15.xslice.xcell0_"
WORDLINE = "v(xmacro.wwl0)"
VECTORS = (WORDLINE, "v(xmacro.vb)", "v(xmacro.wbl15)", f"v({CELL}a)", f"v({CELL}b)",
           f"v({CELL}qb1)", f"v({CELL}qb2)", f"v({CELL}q)", "v(ref)", "v(per)")
WRITE_CYCLE = 1
AGREEMENT_NS = 0.02


def main():
    # Deck copy and run
    source = (ROOT / "benches/write.sp").read_text()
    deck = write_if_changed(SCRATCH / f"{NAME}.sp", deck_copy(source, NAME, VECTORS))
    config = write_config(NAME, BENCH, deck, MAY_FAIL)
    folder = run_or_reuse(config, BENCH, CORNER, SCRATCH / NAME, (ROOT / "benches/write.sp", deck))

    values = figures((folder / "run.log").read_text())
    if figure(values, "release_errors") != 0:
        raise PlotError("the bench reports a release error")
    wave = read_wrdata(folder / f"{NAME}.txt")
    time = wave["time"]
    supply = wave["v(ref)"][0]
    match = re.search(r"^\.param start=(\S+?)n\s*$", source, re.M)
    if not match:
        raise PlotError("benches/write.sp sets no start")
    period = wave["v(per)"][0]
    t_first = float(match.group(1)) * 1e-9 + WRITE_CYCLE * period

    # Write time as the bench measures it
    t_wwl = crossing(time, wave[WORDLINE], 0.5 * supply, t_first, True)
    t_q = crossing(time, wave[f"v({CELL}q)"], 0.9 * supply, t_first, True)
    write_ns = (t_q - t_wwl) * 1e9
    bench_write = figure(values, "write1_ns")
    if abs(write_ns - bench_write) > AGREEMENT_NS:
        raise PlotError(f"write1_ns: {write_ns:.3f} ns from the waveforms against "
                        f"{bench_write:.3f} ns in the run log")

    window = (time >= t_first) & (time <= t_first + period)
    t_ns = time[window] * 1e9
    figure_, (upper, lower) = plt.subplots(2, 1, figsize=(8.89, 5), sharex=True)

    # Wordline, rail and bitline
    upper.plot(t_ns, wave["v(xmacro.vb)"][window], label="VB")
    upper.plot(t_ns, wave[WORDLINE][window], label="WWL0")
    upper.plot(t_ns, wave["v(xmacro.wbl15)"][window], label="WBL15")
    upper.set_ylabel("V")
    upper.legend(fontsize=7, loc="upper right")

    # Cell nodes
    for node, label in (("a", "A"), ("b", "B"), ("qb1", "QB1"), ("qb2", "QB2")):
        lower.plot(t_ns, wave[f"v({CELL}{node})"][window], label=label)
    lower.plot(t_ns, wave[f"v({CELL}q)"][window], color="k", linewidth=2, label="Q")
    lower.axhline(0.9 * supply, color="k", linestyle="--", linewidth=0.6)
    lower.set_ylabel("V")
    lower.set_xlabel("time (ns)")
    lower.legend(fontsize=7, loc="lower right", bbox_to_anchor=(1.0, 0.1), ncol=5)

    for axis in (upper, lower):
        axis.axvline(t_wwl * 1e9, color="k", linestyle=":", linewidth=0.8)
        axis.axvline(t_q * 1e9, color="k", linestyle=":", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    mark = 0.35 * supply
    upper.annotate("", xy=(t_q * 1e9, mark), xytext=(t_wwl * 1e9, mark),
                   arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    upper.text(t_q * 1e9 + 0.2, mark, f"write {bench_write:.2f} ns (WWL0 50% to Q at 90%)",
               va="center", fontsize=8)
    lower.set_xlim(t_first * 1e9, (t_first + period) * 1e9)

    figure_.suptitle(f"Write of 1 into word 0, a drawn cell, at {CORNER}, {supply:.2f} V",
                     fontsize=10)
    figure_.tight_layout()
    save_png(figure_, NAME)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        fail(str(error))
