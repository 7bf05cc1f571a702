#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# need_deck.py             Writes the rail-need search deck
# ---------------------------------------------------------------------------
"""Write benches/need.sp.

The bench holds the write-wordline rail VB itself and searches, inside one
ngspice run, for the lowest held rail at which the far cell of column 15
takes a 1 over a held 0 within the write limit.
"""

from pathlib import Path

from stimulus import (RULE, SLICE_ROWS, WORDS, cell_ic, clock_pwl, cycle_pwl,
                      deck_header, period_expression, source)

HERE = Path(__file__).resolve().parent

PATH = "xpath."
COLUMN = PATH + "xcolumn15."
FAR_CELL = COLUMN + f"xcell{WORDS - 1}."
WORDLINE = PATH + "wwl15"

WRITE_LIMIT_NS = 8.0
START_NS = 10.0

# Search span above VDD, and the width at which the bisection stops
SPAN_V = 0.64
RESOLUTION_V = 0.011


def column_cell(word):
    """Net-name prefix of a cell of column 15 in the write path."""
    if word < SLICE_ROWS:
        return f"{COLUMN}xslice.xcell{word}_"
    return f"{COLUMN}xcell{word}."


def deck():
    out = deck_header("need", "Lowest held rail that writes a 1", "need_deck.py",
                      ["* A write passes when Q is within 10% of VDD of its level by "
                       f"{WRITE_LIMIT_NS:g} ns",
                       "* after WWL15 crosses half of VDD, and still there at the end "
                       "of its cycle."],
                      ["netlists/illum_column.spice", "netlists/illum_write_row.spice"])
    out += [f".param period={period_expression('vdd')}",
            f".param start={START_NS:g}n",
            ".param stop={start+2*period+100p}",
            ".param rail={vdd}",
            "",
            RULE, "* Supply and the held rail", RULE,
            "vsup  vdd 0 {vdd}",
            # The row level shifters select a row only with VB at VDD, so VB
            # rests there and steps to the held level as the dummy wordline
            # passes 60% of VDD, where the bootstrap starts its kick. It
            # returns to VDD as the dummy wordline falls.
            "bvb   vb  0 v=v(ref)+({rail}-{vdd})*0.5*(1+tanh((v(dwl)-0.6*v(ref))/0.02))",
            "vref  ref 0 {vdd}",
            "rref  ref 0 1meg",
            "",
            RULE, "* Clock and inputs: an idle cycle, then a write of 1 to word 15", RULE]
    out += source("clk", clock_pwl(2))
    out += source("we", cycle_pwl([0, 1]))
    out += source("din", cycle_pwl([0, 1]))
    for bit in range(4):
        out += source(f"wa{bit}", cycle_pwl([1, 1]))
    out += ["",
            RULE, "* Write path on the held rail", RULE,
            "xpath clk wa0 wa1 wa2 wa3 we din dout ck dwl vb vdd 0 illum_write_path",
            "cdout dout 0 30f",
            "",
            RULE, "* Column 15 holds 0", RULE]
    out += [cell_ic(column_cell(word), 0) for word in range(WORDS)]
    out += ["",
            RULE, "* Search", RULE,
            # The periphery starts at 0 V and settles in the idle cycle.
            ".tran 50p {stop} uic",
            ".control",
            f"save v({WORDLINE}) v({FAR_CELL}q) v(ref)",
            # The search state is set before the first run, so it lives in
            # the constant plot and survives every reset.
            "let supply = @vref[dc]",
            "let period = 10n + 10n * (supply lt 1.0)",
            f"let t_open = {START_NS:g}n + period",
            "let t_close = t_open + period",
            "let half = 0.5 * supply",
            "let high = 0.9 * supply",
            "let lo = supply",
            f"let hi = supply + {SPAN_V:g}",
            "let rail = lo",
            "let tries = 0",
            "let verdict_lo = 0",
            "let verdict_hi = 0",
            "let need = hi",
            "let need_ns = 0",
            # The first run holds the rail at VDD, the second at the top of
            # the span, and the rest bisect between them.
            "run",
            "while tries lt 40",
            "  let t_wl = t_close",
            "  let t_q = t_close + 1",
            "  let q_end = 0",
            f"  meas tran t_wl when v({WORDLINE})=$&half td=$&t_open rise=1",
            f"  meas tran t_q when v({FAR_CELL}q)=$&high td=$&t_open rise=1",
            f"  meas tran q_end find v({FAR_CELL}q) at=$&t_close",
            "  let took = (t_q - t_wl) * 1e9",
            f"  let pass = (took le {WRITE_LIMIT_NS:g}) * (q_end ge high)",
            "  echo \"rail $&rail write $&took ns pass $&pass\"",
            "  if tries eq 0",
            "    let verdict_lo = pass",
            "    if pass",
            "      let verdict_hi = 1",
            "      let need = lo",
            "      let need_ns = took",
            "      break",
            "    end",
            "    let rail = hi",
            "  else",
            "    if tries eq 1",
            "      let verdict_hi = pass",
            "      if pass eq 0",
            "        break",
            "      end",
            "      let need = hi",
            "      let need_ns = took",
            "    else",
            "      if pass",
            "        let hi = rail",
            "        let need = rail",
            "        let need_ns = took",
            "      else",
            "        let lo = rail",
            "      end",
            "    end",
            f"    if hi - lo lt {RESOLUTION_V:g}",
            "      break",
            "    end",
            "    let rail = (lo + hi) / 2",
            "  end",
            "  alterparam rail = $&rail",
            "  reset",
            "  run",
            "  let tries = tries + 1",
            "end",
            "let boost = need - supply",
            "echo \"need_v = $&need\"",
            "echo \"need_boost_v = $&boost\"",
            "echo \"need_write_ns = $&need_ns\"",
            "echo \"writes_at_vdd = $&verdict_lo\"",
            "echo \"writes_at_top = $&verdict_hi\"",
            ".endc",
            ".end",
            ""]
    (HERE / "need.sp").write_text("\n".join(out))


if __name__ == "__main__":
    deck()
