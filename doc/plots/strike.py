#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# strike.py                Plots a held and a flipped strike at typical
# ---------------------------------------------------------------------------
"""Rerun two cases of the strike bench at typical with their nodes written
out, and plot the struck node and Q of each.

The deck is the one that benches/strike_deck.py writes, cut to the two
cases plotted (+50 fC at QB1 of a stored 1, just written and in service)
over the bench's whole window, with a wrdata line before .endc. The script
first checks that benches/strike.sp is what the generator writes. It runs

    signoff sim build/plots/strike.toml plot_strike --corner typical -j 1
        --out build/plots/strike

on schematic cells. With --reuse the last run is plotted again, unless the
bench deck is newer. strike.png was made by this script at commit 8b99052,
before the plot scripts were committed.
"""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from waveforms import (ROOT, SCRATCH, PlotError, deck_copy, fail, figure, figures, read_wrdata,
                       run_or_reuse, save_png, write_config, write_if_changed)

sys.path.insert(0, str(ROOT / "benches"))
import strike_deck  # noqa: E402

NAME = "strike"
BENCH = "plot_strike"
CORNER = "typical"
NODE = "qb1"
CASES = ((NODE, "pos", 1, "written"), (NODE, "pos", 1, "service"))
EXPECTED = {"written": 0, "service": 1}
TITLES = {"written": "just written", "service": "in service"}


def main():
    # Deck cut to the two cases
    committed = (ROOT / "benches/strike.sp").read_text()
    if strike_deck.deck() != committed:
        raise PlotError("benches/strike.sp differs from what benches/strike_deck.py writes: "
                        "run `make all`")
    # The generator's case list is replaced, so the cut deck keeps its stimulus
    # and judgement line for line.
    strike_deck.cases = lambda: iter(CASES)
    names = [strike_deck.case_name(*case) for case in CASES]
    vectors = [f"v(x_{name}.{node})" for name in names for node in (NODE, "q")] + ["v(vdd)"]
    deck = write_if_changed(SCRATCH / f"{NAME}.sp", deck_copy(strike_deck.deck(), NAME, vectors))
    config = write_config(NAME, BENCH, deck, ("leave",))
    folder = run_or_reuse(config, BENCH, CORNER, SCRATCH / NAME,
                          (ROOT / "benches/strike.sp", ROOT / "benches/strike_deck.py", deck))

    # Outcome as the bench judges it
    values = figures((folder / "run.log").read_text())
    for case, name in zip(CASES, names):
        upset = figure(values, f"upset_{name}")
        if upset != EXPECTED[case[3]]:
            raise PlotError(f"upset_{name} = {upset:g}, so the pair no longer shows a held "
                            "and a flipped cell")
    wave = read_wrdata(folder / f"{NAME}.txt")
    supply = wave["v(vdd)"][0]
    since = (wave["time"] - strike_deck.STRIKE_NS * 1e-9) * 1e9
    shown = since > 1e-3

    figure_, axes = plt.subplots(1, 2, figsize=(8.89, 5), sharey=True)
    for axis, case, name in zip(axes, CASES, names):
        upset = figure(values, f"upset_{name}")
        recovery = figure(values, f"recovery_{name}_ns")
        axis.semilogx(since[shown], wave[f"v(x_{name}.{NODE})"][shown], label="QB1, struck")
        axis.semilogx(since[shown], wave[f"v(x_{name}.q)"][shown], color="k", linewidth=2,
                      label="Q")
        axis.axhline(0.5 * supply, color="0.5", linestyle=":", linewidth=0.8)
        outcome = "Q flips" if upset else "Q holds"
        settled = ("QB1 not back in 5000 ns" if recovery >= strike_deck.WINDOW_NS
                   else f"QB1 back within 10% after {recovery:.2f} ns")
        axis.set_title(f"Stored 1, {TITLES[case[3]]}: {outcome}", fontsize=10)
        axis.text(0.97, 0.78, settled, transform=axis.transAxes, ha="right", fontsize=8)
        axis.set_xlabel("time after the strike starts (ns)")
        axis.set_xlim(1e-3, np.max(since))
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8, loc="upper right")
    axes[0].set_ylabel("V")
    figure_.suptitle(f"+{strike_deck.CHARGE_FC:g} fC at QB1 ({strike_deck.RISE_PS:g} ps rise, "
                     f"{strike_deck.FALL_PS:g} ps fall) at {CORNER}, {supply:.2f} V, "
                     "schematic cell", fontsize=10)
    figure_.tight_layout()
    save_png(figure_, NAME)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        fail(str(error))
