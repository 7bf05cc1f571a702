#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# keeper_deck.py           Writes the keeper hold bench deck
# ---------------------------------------------------------------------------
"""Write benches/keeper.sp, a long read of 1 against 15 leaking cells."""

from pathlib import Path

from stimulus import (BITS, DOUT_LOAD_FF, MACRO_INCLUDES, RULE, SENSE_OUTPUT, SOURCE_OHM, cell_ic,
                      deck_header, latch_ic, macro_cell, macro_instance, sense_stage, source,
                      step_pwl)

ROWS            = 16
READ_ROW        = 15
WRITE_ROW       = 0
CRITICAL_COLUMN = 15

INPUTS_NS    = 1.0
RISE_NS      = 8.0
HIGH_NS      = 18.0   # the 10 ns window from RWL15, which rises up to 7 ns after CLK
TAIL_NS      = 4.0
WINDOW_NS    = 10.0
EDGE_PS      = 100.0

HERE = Path(__file__).resolve().parent


def clock_pwl():
    fall = RISE_NS + HIGH_NS
    edge = EDGE_PS / 1000
    return (f"0 0 {RISE_NS:g}n 0 {RISE_NS + edge:g}n {{vdd}} "
            f"{fall:g}n {{vdd}} {fall + edge:g}n 0")


def deck():
    rule = RULE
    stop = RISE_NS + HIGH_NS + TAIL_NS
    read_address = [(READ_ROW >> bit) & 1 for bit in range(4)]
    write_address = [(WRITE_ROW >> bit) & 1 for bit in range(4)]

    out = deck_header("keeper", "Keeper hold of a read of 1 against the column's leakage",
                      "keeper_deck.py", [], MACRO_INCLUDES)

    out += [rule, "* Supply, fixed at the corner from the start", rule,
            "vsup   vdd 0 {vdd}",
            ""]

    out += [rule, "* Clock and inputs through their source resistance", rule]
    out.append(f"* CLK stays high {HIGH_NS:g} ns, so the evaluation lasts longer than "
               f"the {WINDOW_NS:g} ns window. Row {WRITE_ROW} is written with zeros: the")
    out.append("* write bitline of column 14 floats high over its cell of 1 and falls, and")
    out.append("* couples into RBL15 while the keeper alone holds it.")
    out += source("clk", clock_pwl())
    out += source("re", step_pwl(1, INPUTS_NS))
    out += source("we", step_pwl(1, INPUTS_NS))
    for bit in range(4):
        out += source(f"ra{bit}", step_pwl(read_address[bit], INPUTS_NS))
    for bit in range(4):
        out += source(f"wa{bit}", step_pwl(write_address[bit], INPUTS_NS))
    for bit in range(BITS):
        out += source(f"din{bit}", step_pwl(0, INPUTS_NS))
    out.append("")
    out += macro_instance()

    out += [rule, "* Stored data", rule,
            f"* Word {READ_ROW} holds all ones. Every other cell of column "
            f"{CRITICAL_COLUMN} holds 0, so each",
            "* unselected N8 leaks from RBL15 into its Q."]
    for row in range(ROWS):
        out.append(cell_ic(macro_cell(row, CRITICAL_COLUMN), int(row == READ_ROW)))
    for column in range(CRITICAL_COLUMN):
        out.append(cell_ic(macro_cell(READ_ROW, column), 1))
    out.append("* Each latch starts holding 1, as after an earlier read of 1.")
    for column in range(BITS):
        out.append(latch_ic(sense_stage(column), 1) + f" v(dout{column})={{vdd}}")
    out.append("* Column 14 holds ones above row 15 in the case taken, so its floating")
    out.append("* WBL starts at the top, from where the write of 0 pulls it down; at fs its")
    out.append("* own leakage balance in this data would rest below VDD/2 and hide the edge.")
    out.append(".ic v(xmacro.wbl14)={vdd}")
    out.append("")

    out += [rule, "* Trip point replica", rule,
            "* A second sense stage, enabled and transparent as in evaluation, with its",
            "* SO on the enabled keeper of a precharge block whose precharge device is",
            "* off. It is swept in DC after the transient.",
            "xtrip_sense  trip_rbl vdd vdd 0 trip_so trip_dout vdd 0 illum_sense",
            "xtrip_keeper trip_rbl vdd 0 trip_so vdd 0 illum_precharge",
            f"ctrip_dout   trip_dout 0 {DOUT_LOAD_FF}f",
            "vtrip        trip_src 0 {vdd}",
            f"rtrip        trip_src trip_rbl {SOURCE_OHM}",
            ""]

    window = f"{WINDOW_NS:g}n"
    out += [rule, "* Run and figures", rule,
            "* 1 Tohm from every node: a DC path for the isolated gates of the write",
            "* decoder, whose operating point is singular at ss and -40 C without one;",
            "* it adds about 1 pA a node.",
            ".option rshunt=1e12",
            f".tran 10p {stop:g}n",
            ".control",
            "save v(vdd) v(clk) v(dout15) v(xmacro.rbl15) v(xmacro.rwl15) v(xmacro.wbl15)",
            f"+ v(xmacro.wbl14) v(xmacro.wwl0) v(xmacro.pre_n) v({SENSE_OUTPUT})",
            "+ v(trip_rbl) v(trip_so) i(vtrip)",
            "run",
            "let supply = v(vdd)[0]",
            "let half = 0.5 * supply",
            "",
            "* evaluation window from RWL15 at 50%",
            "let t_rwl = -1",
            "meas tran t_rwl when v(xmacro.rwl15)=$&half rise=1",
            f"let t_end = t_rwl + {window}",
            "",
            "* DOUT15 crossings of VDD/2 inside the window",
            "let above = v(dout15) gt half",
            "let points = length(above)",
            "let flips = abs(above[1,points-1] - above[0,points-2])",
            "let later = time[1,points-1]",
            "let inside = (later gt t_rwl) and (later le t_end)",
            "let crossings = mean(flips * inside) * length(flips)",
            "",
            "* A DOUT15 that ends the window below 90% of VDD counts as one more change.",
            "let dout_end_v = 0",
            "meas tran dout_end_v find v(dout15) at=$&t_end",
            "let dout_min_v = 0",
            "meas tran dout_min_v min v(dout15) from=$&t_rwl to=$&t_end",
            "let wrong_level = dout_end_v lt 0.9 * supply",
            "let dout_changes = crossings + wrong_level",
            "",
            "* Without the read wordline or the falling write bitline the case is not",
            "* the one specified, so both figures are forced to fail.",
            "let t_wbl = -1",
            "meas tran t_wbl when v(xmacro.wbl14)=$&half fall=1",
            "let valid = (t_rwl gt 0) and (t_wbl gt 0)",
            "if valid eq 0",
            "  let dout_changes = 99",
            "end",
            "",
            "* lowest RBL15 over the window",
            "let rbl_min_v = -1",
            "meas tran rbl_min_v min v(xmacro.rbl15) from=$&t_rwl to=$&t_end",
            "let rbl_end_v = -1",
            "meas tran rbl_end_v find v(xmacro.rbl15) at=$&t_end",
            "",
            "* coupling into RBL15 as WBL14 falls, over the next 1 ns",
            "let t_wbl_start = t_wbl - 0.2n",
            "let t_wbl_after = t_wbl + 1n",
            "let rbl_before_v = -1",
            "meas tran rbl_before_v find v(xmacro.rbl15) at=$&t_wbl_start",
            "let rbl_dip_min_v = 10",
            "meas tran rbl_dip_min_v min v(xmacro.rbl15) from=$&t_wbl_start to=$&t_wbl_after",
            "let rbl_dip_mv = 1000 * (rbl_before_v - rbl_dip_min_v)",
            "",
            "* release order after the clock edge",
            "let t_clk = -1",
            "meas tran t_clk when v(clk)=$&half rise=1",
            "let t_pre = -1",
            "meas tran t_pre when v(xmacro.pre_n)=$&half rise=1",
            "let rwl_after_clk_ns = 1e9 * (t_rwl - t_clk)",
            "let wbl_after_clk_ns = 1e9 * (t_wbl - t_clk)",
            "let pre_after_clk_ns = 1e9 * (t_pre - t_clk)",
            "",
            "set supply_text = \"$&supply\"",
            "set half_text = \"$&half\"",
            "set rbl_min_text = \"$&rbl_min_v\"",
            "set rbl_end_text = \"$&rbl_end_v\"",
            "set valid_text = \"$&valid\"",
            "let near_top = supply - 0.1",
            "set near_top_text = \"$&near_top\"",
            "echo \"rwl_after_clk_ns = $&rwl_after_clk_ns\"",
            "echo \"pre_after_clk_ns = $&pre_after_clk_ns\"",
            "echo \"wbl_after_clk_ns = $&wbl_after_clk_ns\"",
            "echo \"crossings = $&crossings\"",
            "echo \"dout_end_v = $&dout_end_v\"",
            "echo \"dout_min_v = $&dout_min_v\"",
            "echo \"dout_changes = $&dout_changes\"",
            "echo \"rbl_min_v = $&rbl_min_v\"",
            "echo \"rbl_end_v = $&rbl_end_v\"",
            "echo \"rbl_dip_mv = $&rbl_dip_mv\"",
            "",
            "* trip point of the replica, RBL where SO crosses VDD/2",
            "* past VDD, because the kept RBL can end a few mV above it",
            "let sweep_top = supply + 0.1",
            "set sweep_text = \"$&sweep_top\"",
            "dc vtrip 0 $sweep_text 2m",
            "let trip_v = 10",
            "meas dc trip_v find v(trip_rbl) when v(trip_so)=$half_text cross=1",
            "let rbl_margin_mv = 1000 * ($rbl_min_text - trip_v)",
            "if $valid_text eq 0",
            "  let rbl_margin_mv = -999",
            "end",
            "",
            "* Keeper current 100 mV below VDD, and at the final RBL level, where it",
            "* balances the column leakage (an upper bound while RBL still rises).",
            "let keeper_a = -1n",
            "meas dc keeper_a find i(vtrip) when v(trip_rbl)=$near_top_text cross=1",
            "let keeper_end_a = -1n",
            "meas dc keeper_end_a find i(vtrip) when v(trip_rbl)=$rbl_end_text cross=1",
            "let keeper_na = 1e9 * keeper_a",
            "let keeper_end_na = 1e9 * keeper_end_a",
            "echo \"keeper_na = $&keeper_na\"",
            "echo \"keeper_end_na = $&keeper_end_na\"",
            "echo \"trip_v = $&trip_v\"",
            "echo \"rbl_margin_mv = $&rbl_margin_mv\"",
            ".endc",
            ".end",
            ""]
    return "\n".join(out)


if __name__ == "__main__":
    (HERE / "keeper.sp").write_text(deck())
