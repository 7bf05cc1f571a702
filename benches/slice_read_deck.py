#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# slice_read_deck.py       Writes the read bench of the drawn slice
# ---------------------------------------------------------------------------
"""Write benches/slice_read.sp, read access of the column slice alone."""

from pathlib import Path

from stimulus import (DOUT_LOAD_FF, EDGE_PS, RULE, cell_ic, deck_header, period_expression,
                      source)

SLICE_ROWS = 4
ROWS       = 16
READ_ROW   = 3
PRIME_ROW  = 2

# Estimated bitline wire of one cell pitch (fF), and its shares
CELL_WIRE_FF    = 0.72
GROUND_SHARE    = 0.6
NEIGHBOUR_SHARE = 0.2

# Cycles: 0 reads a 0 from row 2, 1 reads the 1 of row 3, 2 writes a 0
# into row 3 and 3 reads it back.
CYCLES = 4
PRIME, READ_ONE, WRITE, READ_ZERO = range(CYCLES)

# Phases within a cycle, as fractions of the period
PRECHARGE    = (0.05, 0.20)
ACCESS       = (0.25, 0.75)
WRITE_ENABLE = (0.05, 0.80)

HERE = Path(__file__).resolve().parent


def at(cycle, fraction, delay=""):
    return f"{{start+({cycle}+{fraction})*period{delay}}}"


def pulses(spans, active):
    """PWL text for an input that is `active` (0 or 1) within each span and idle outside."""
    idle, on = ("{vdd}", "0") if active == 0 else ("0", "{vdd}")
    points = [f"0 {idle}"]
    for cycle, (begin, end) in spans:
        edge = f"+{EDGE_PS:g}p"
        points += [f"{at(cycle, begin)} {idle}", f"{at(cycle, begin, edge)} {on}",
                   f"{at(cycle, end)} {on}", f"{at(cycle, end, edge)} {idle}"]
    return " ".join(points)


def access_measure(name, cycle, edge, from_latch):
    """Lines that print `name` in ns, or the period for a read that never completes."""
    out = [f"* {name}: RWL3{' or LAT, the later,' if from_latch else ''} to DOUT {edge}",
           f"let t_open = start + {cycle} * period",
           f"let t_close = start + ({cycle} + {ACCESS[1]}) * period",
           "let t_wl = t_close",
           "let t_lat = t_close",
           "let t_dout = t_close + period",
           "meas tran t_wl when v(rwl3)=$&half td=$&t_open rise=1",
           "meas tran t_dout when v(dout)=$&half td=$&t_open " + edge + "=1",
           "let t_from = t_wl"]
    if from_latch:
        out += ["meas tran t_lat when v(lat)=$&half td=$&t_open rise=1",
                "if t_lat > t_wl",
                "  let t_from = t_lat",
                "end"]
    out += [f"let {name} = (t_dout - t_from) * 1e9",
            "if t_dout > t_close",
            f"  let {name} = period * 1e9",
            "end",
            "if t_from >= t_close",
            f"  let {name} = period * 1e9",
            "end",
            f'echo "{name}_ns = $&{name}"',
            ""]
    return out


def deck():
    rule = RULE
    notes = ["* The slice alone, driven through its source resistance, with the column's",
             "* other twelve cells as transistor loads and their bitline wire estimated.",
             "* Access is the worse of a read of 1 after a read of 0 and a read of 0",
             "* after a read of 1, both from row 3."]
    out = deck_header("slice_read", "Read access of the drawn column slice", "slice_read_deck.py",
                      notes, ["cells/illum_cell13t.spice"])

    out += ["* The clock period steps with the supply.",
            f".param period={period_expression()}",
            ".param start=2n",
            f".param stop={{start+{CYCLES}*period}}",
            ""]

    out += [rule, "* Supply", rule,
            "vsup  vdd 0 {vdd}",
            "vref  ref 0 {vdd}",
            "rref  ref 0 1meg",
            "",
            "* Bench constant, read back by the control section",
            "vperiod per 0 {period}",
            "rperiod per 0 1meg",
            ""]

    out += [rule, "* Inputs through their source resistance", rule]
    reads = [PRIME, READ_ONE, READ_ZERO]
    out += source("pre_n", pulses([(cycle, PRECHARGE) for cycle in reads], 0))
    out += source("keep_n", pulses([(cycle, ACCESS) for cycle in reads], 0))
    out += source("sen", pulses([(cycle, ACCESS) for cycle in reads], 1))
    out += source("lat", pulses([(cycle, ACCESS) for cycle in reads], 1))
    out += source("lat_n", pulses([(cycle, ACCESS) for cycle in reads], 0))
    for row in range(SLICE_ROWS):
        spans = [(cycle, ACCESS) for cycle in reads
                 if row == (PRIME_ROW if cycle == PRIME else READ_ROW)]
        out += source(f"rwl{row}", pulses(spans, 1))
        spans = [(WRITE, ACCESS)] if row == READ_ROW else []
        out += source(f"wwl{row}", pulses(spans, 1))
    out += source("wen", pulses([(WRITE, WRITE_ENABLE)], 1))
    out += source("din", pulses([], 1))
    out.append("")

    out += [rule, "* Slice, its output load and the rest of its column", rule,
            "xslice rbl wbl rwl0 rwl1 rwl2 rwl3 wwl0 wwl1 wwl2 wwl3",
            "+ din wen pre_n keep_n sen lat lat_n dout vdd 0 illum_slice",
            f"cdout dout 0 {DOUT_LOAD_FF}f",
            ""]
    out.append(f"* Rows {SLICE_ROWS} to {ROWS - 1}, idle, and the estimated wire of their pitch. The")
    out.append("* neighbouring column's WBL is quiet during a read, so its coupling to RBL,")
    out.append("* which runs the whole column, goes to ground.")
    for row in range(SLICE_ROWS, ROWS):
        out.append(f"xcell{row} wbl rbl 0 0 vdd 0 illum_cell13t")
    undrawn = ROWS - SLICE_ROWS
    out += [f"Xrbl_gnd  rbl 0   cparasitic c={undrawn * CELL_WIRE_FF * GROUND_SHARE:.3f}f",
            f"Xrbl_wbl  rbl wbl cparasitic c={undrawn * CELL_WIRE_FF * NEIGHBOUR_SHARE:.3f}f",
            f"Xwbl_gnd  wbl 0   cparasitic c={undrawn * CELL_WIRE_FF * GROUND_SHARE:.3f}f",
            f"Xrbl_left rbl 0   cparasitic c={ROWS * CELL_WIRE_FF * NEIGHBOUR_SHARE:.3f}f",
            ""]

    out += [rule, "* Stored data", rule,
            f"* Row {READ_ROW} holds 1 and every other cell 0, so each unselected N8 leaks",
            "* from RBL into its Q during the read of 1."]
    for row in range(ROWS):
        path = f"xslice.xcell{row}." if row < SLICE_ROWS else f"xcell{row}."
        out.append(cell_ic(path, int(row == READ_ROW)))
    out.append("")

    out += [rule, "* Run and figures", rule,
            ".tran 20p {stop}",
            ".control",
            "save v(dout) v(rbl) v(wbl) v(rwl3) v(wwl3) v(lat) v(pre_n) v(ref) v(per)",
            "run",
            "let supply = v(ref)[0]",
            "let start = 2n",
            "let period = v(per)[0]",
            "let half = 0.5 * supply",
            ""]
    out += access_measure("read1", READ_ONE, "rise", True)
    out += access_measure("read0", READ_ZERO, "fall", False)
    out += ["* DOUT must hold each value to the end of its cycle.",
            "let errors = 0"]
    for cycle, value in ((READ_ONE, 1), (READ_ZERO, 0)):
        out += [f"let t_end = start + ({cycle} + 1) * period - 0.1n",
                "let level = half",
                "meas tran level find v(dout) at=$&t_end",
                f"let miss = level {'lt' if value else 'gt'} ({0.9 if value else 0.1} * supply)",
                "let errors = errors + miss"]
    out += ["let access_ns = read0",
            "if read1 > access_ns",
            "  let access_ns = read1",
            "end",
            "if errors > 0",
            "  let access_ns = period * 1e9",
            "end",
            'echo "read_errors = $&errors"',
            'echo "access_ns = $&access_ns"',
            ".endc",
            ".end",
            ""]
    return "\n".join(out)


def main():
    path = HERE / "slice_read.sp"
    path.write_text(deck())
    print(f"wrote {path.relative_to(HERE.parent)}")


if __name__ == "__main__":
    main()
