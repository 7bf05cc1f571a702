#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# leakage_deck.py          Writes the standby leakage bench deck
# ---------------------------------------------------------------------------
"""Write benches/leakage.sp (run from the project root).

The read bitline floats in standby, so its level and every cell's current
depend on the data of the column. The deck holds one full transistor
column with its own periphery for each data pattern, and the shared
periphery once. Leakage per bit is the worst pattern's column over 16 plus
the shared periphery over 256.
"""

from stimulus import RULE, cell_ic, deck_header

ROWS = range(16)

PATTERNS = {
    "all0":        [0] * 16,
    "all1":        [1] * 16,
    "alternating": [row % 2 for row in ROWS],
    "one0":        [0 if row == 15 else 1 for row in ROWS],
    "one1":        [1 if row == 15 else 0 for row in ROWS],
}

SHARED = [("clock", "vclock"), ("read_decoder", "vread"), ("write_decoder", "vwrite"),
          ("boost", "vboost")]
COLUMN_BLOCKS = ["precharge", "sense", "driver"]

INPUTS = ["clk", "re", "we", "addr", "din"]

PARAMS = """\
* Standby levels (0 or 1), each the worse of its two at fast_hot. Both
* enables high and all addresses low leak most in the clock buffer and the
* decoders, DIN high in the write drivers (one off device in the NAND
* stack), and a held read of 0 in the sense latches.
.param re_level   = 1
.param we_level   = 1
.param addr_level = 0
.param din_level  = 1
.param x_level    = 1

* B of a stored 1 settles within about 1 ms at fast_hot and 100 ms at
* typical, so the run is long and its steps coarse.
.param stop = 1
"""


def measure(name, expression, window):
    """Sentinel, meas, and a failure count if the sentinel survives."""
    start, end = window
    return [f"let {name} = 1e30",
            f"meas tran {name} avg {expression} from=$&{start} to=$&{end}",
            f"let failed = failed + ({name} gt 1e29)"]


def find(name, expression, at):
    return [f"let {name} = 1e30",
            f"meas tran {name} find {expression} at=$&{at}",
            f"let failed = failed + ({name} gt 1e29)"]


def supplies(pattern):
    """Supply sources of one pattern column: (figure, source) pairs."""
    out = []
    for value in (0, 1):
        if value in PATTERNS[pattern]:
            out.append((f"{pattern}_cells{value}", f"v{pattern}_cells{value}"))
    out += [(f"{pattern}_{block}", f"v{pattern}_{block}") for block in COLUMN_BLOCKS]
    return out


def netlist():
    rwl = " ".join(f"rwl{r}" for r in ROWS)
    wwl = " ".join(f"wwl{r}" for r in ROWS)
    out = deck_header("leakage", "Standby leakage of the column and the periphery",
                      "leakage_deck.py",
                      ["* Every block has its own supply source at VDD, so its current is read",
                       "* alone. The cells of each value in a column share one supply."],
                      ["netlists/illum_column.spice"])
    out.append(PARAMS)

    out += [RULE, "* Shared periphery", RULE]
    out += [f"{source:<12} vdd_{name:<16} 0 {{vdd}}" for name, source in SHARED]
    out += ["vclk   clk_src   0 0",
            "vre    re_src    0 {re_level*vdd}",
            "vwe    we_src    0 {we_level*vdd}",
            "vaddr  addr_src  0 {addr_level*vdd}",
            "vdin   din_src   0 {din_level*vdd}",
            "rclk   clk_src   clk   1k",
            "rre    re_src    re    1k",
            "rwe    we_src    we    1k"]
    out += [f"r{port}a{bit}   addr_src  {port}a{bit}   1k" for port in "rw" for bit in range(4)]
    out += ["xclock clk re we ck ack pre_n sen keep_n lat lat_n wen dwl vdd_clock 0 illum_clock",
            f"xread_decoder  ra0 ra1 ra2 ra3 re ack", f"+ {rwl}",
            "+ vdd_read_decoder vdd_read_decoder 0 illum_row_decoder",
            f"xwrite_decoder wa0 wa1 wa2 wa3 we ck", f"+ {wwl}",
            "+ vb vdd_write_decoder 0 illum_write_decoder",
            "xboost ck dwl we vb vdd_boost 0 illum_wwl_boost",
            "xvb_wire     vb     0 cparasitic c=8.00f"]
    out += [f"x{net}_wire {net} 0 cparasitic c=12.80f"
            for net in ("pre_n", "keep_n", "sen", "lat", "lat_n", "wen")]
    out += [f"xrow_wire{r:<3} rwl{r} wwl{r} 0 illum_row_wire" for r in ROWS]
    out += [f"xrow_cells{r:<2} rwl{r} wwl{r} 0 illum_row_cells" for r in ROWS]
    out.append("")

    for pattern, data in PATTERNS.items():
        out += [RULE, f"* Column {pattern}: " + "".join(str(v) for v in data) +
                " (rows 0 to 15)", RULE]
        out += [f"{source:<26} vdd_{figure:<26} 0 {{vdd}}" for figure, source in supplies(pattern)]
        rbl, wbl, so, dout = (f"{net}_{pattern}" for net in ("rbl", "wbl", "so", "dout"))
        out += [f"xprecharge_{pattern} {rbl} pre_n keep_n {so} vdd_{pattern}_precharge 0 illum_precharge",
                f"xsense_{pattern} {rbl} sen lat lat_n {so} {dout} vdd_{pattern}_sense 0 illum_sense",
                f"xdriver_{pattern} din_{pattern} wen {wbl} vdd_{pattern}_driver 0 illum_wbl_driver",
                f"rdin_{pattern} din_src din_{pattern} 1k",
                f"c{dout} {dout} 0 30f",
                f"xrbl_gnd_{pattern} {rbl} 0 cparasitic c=4.80f",
                f"xrbl_wbl_{pattern} {rbl} {wbl} cparasitic c=1.60f",
                f"xrbl_left_{pattern} {rbl} 0 cparasitic c=1.60f",
                f"xwbl_gnd_{pattern} {wbl} 0 cparasitic c=4.80f"]
        for row, value in zip(ROWS, data):
            out.append(f"xcell_{pattern}_{row} {wbl} {rbl} wwl{row} rwl{row} "
                       f"vdd_{pattern}_cells{value} 0 illum_cell13t")
        out += [cell_ic(f"xcell_{pattern}_{row}.", value) for row, value in zip(ROWS, data)]
        out.append(f".ic v(xsense_{pattern}.x)={{x_level*vdd}} "
                   f"v(xsense_{pattern}.y)={{(1-x_level)*vdd}}")
        out.append("")

    out.append(".tran 10n {stop} 0 {stop/400}")
    return out


def control():
    patterns = list(PATTERNS)
    out = [".control"]
    saves = [f"{source}#branch" for _, source in SHARED]
    saves += [f"v{name}#branch" for name in INPUTS]
    for pattern in patterns:
        saves += [f"{source}#branch" for _, source in supplies(pattern)]
        saves += [f"v(rbl_{pattern})", f"v(wbl_{pattern})", f"v(xsense_{pattern}.x)"]
        saves += [f"v(xcell_{pattern}_{row}.q)" for row in ROWS]
        saves += [f"v(xcell_{pattern}_15.a)", f"v(xcell_{pattern}_15.b)"]
    saves += [f"v(rwl{r}) v(wwl{r})" for r in ROWS]
    saves += ["v(pre_n)", "v(keep_n)", "v(sen)", "v(lat)", "v(wen)", "v(ack)", "v(vb)",
              "v(vdd_clock)"]
    for index in range(0, len(saves), 6):
        out.append("save " + " ".join(saves[index:index + 6]))
    out += ["run", "",
            RULE, "* Windows", RULE,
            "let supply = v(vdd_clock)[0]",
            "let stop   = vecmax(time)",
            "let early  = 0.5 * stop",
            "let late   = 0.75 * stop",
            "let ending = 0.999 * stop",
            "let failed = 0",
            "let high   = 0.9 * supply",
            "let low    = 0.1 * supply", ""]

    out += [RULE, "* Supply currents, averaged over the last quarter", RULE,
            "* Each measure starts from a sentinel, because a failed meas keeps the",
            "* value of its last success. The supplies' branch currents are negative."]
    for figure, source in SHARED:
        out += measure(f"{figure}_avg", f"{source}#branch", ("late", "stop"))
        out.append(f"let {figure}_na = -1e9 * {figure}_avg")
        out.append(f"let failed = failed + ({figure}_na le 0)")
    out.append("let shared_na = " + " + ".join(f"{figure}_na" for figure, _ in SHARED))
    for name in INPUTS:
        out += measure(f"{name}_avg", f"v{name}#branch", ("late", "stop"))
    out.append("let inputs_na = 1e9 * (" + " + ".join(f"abs({n}_avg)" for n in INPUTS) + ")")
    out.append("")

    for pattern in patterns:
        data = PATTERNS[pattern]
        out.append(f"* column {pattern}")
        for figure, source in supplies(pattern):
            out += measure(f"{figure}_avg", f"{source}#branch", ("late", "stop"))
            out.append(f"let {figure}_na = -1e9 * {figure}_avg")
            out.append(f"let failed = failed + ({figure}_na le 0)")
        terms = [figure for figure, _ in supplies(pattern)]
        for value in (0, 1):
            count = data.count(value)
            if count:
                out += measure(f"{pattern}_early{value}", f"v{pattern}_cells{value}#branch",
                               ("early", "late"))
                out.append(f"let drift_pct = 100 * abs({pattern}_early{value} - "
                           f"{pattern}_cells{value}_avg) / abs({pattern}_cells{value}_avg)")
                out.append(f"echo \"{pattern} cells of {value}: $&drift_pct percent change "
                           "between the third and last quarters\"")
                out.append("let failed = failed + (drift_pct gt 1)")
                out.append(f"let {pattern}_cell{value}_na = {pattern}_cells{value}_na / {count}")
            else:
                out.append(f"let {pattern}_cell{value}_na = 0")
        cells = " + ".join(t + "_na" for t in terms if "_cells" in t)
        blocks = " + ".join(f"{pattern}_{block}_na" for block in COLUMN_BLOCKS)
        out.append(f"let {pattern}_column_cells_na = {cells}")
        out.append(f"let {pattern}_column_periphery_na = {blocks}")
        out.append(f"let {pattern}_per_bit_na = ({pattern}_column_cells_na + "
                   f"{pattern}_column_periphery_na) / 16 + shared_na / 256")
        for node in ("rbl", "wbl"):
            out += find(f"{pattern}_{node}_late", f"v({node}_{pattern})", "late")
            out += find(f"{pattern}_{node}_end", f"v({node}_{pattern})", "ending")
            out.append(f"let failed = failed + (abs({pattern}_{node}_end - "
                       f"{pattern}_{node}_late) gt 5m)")
        for node in ("a", "b"):
            out += find(f"{pattern}_{node}_late", f"v(xcell_{pattern}_15.{node})", "late")
            out += find(f"{pattern}_{node}_end", f"v(xcell_{pattern}_15.{node})", "ending")
            out.append(f"let failed = failed + (abs({pattern}_{node}_end - "
                       f"{pattern}_{node}_late) gt 5m)")
        out.append("")

    out += [RULE, "* Standby state", RULE,
            "* Every wordline, ACK, SEN, LAT and WEN stays low, PRE_N and KEEP_N stay",
            "* high, every cell keeps its value",
            "* and every latch its state.",
            "let state_errors = 0"]
    lows = ([f"v(rwl{r})" for r in ROWS] + [f"v(wwl{r})" for r in ROWS] +
            ["v(ack)", "v(sen)", "v(lat)", "v(wen)"])
    highs = ["v(pre_n)", "v(keep_n)"]
    for pattern in patterns:
        for row, value in zip(ROWS, PATTERNS[pattern]):
            (highs if value else lows).append(f"v(xcell_{pattern}_{row}.q)")
    for node in lows:
        out.append(f"let state_errors = state_errors + (vecmax({node}) gt low)")
    for node in highs:
        out.append(f"let state_errors = state_errors + (vecmin({node}) lt high)")
    for pattern in patterns:
        node = f"v(xsense_{pattern}.x)"
        out.append(f"let state_errors = state_errors + "
                   f"((vecmax({node}) lt low) + (vecmin({node}) gt high) lt 0.5)")
    out += ["echo \"standby state errors: $&state_errors\"",
            "let failed = failed + state_errors", ""]

    out += [RULE, "* Worst pattern", RULE,
            f"let per_bit_na = {patterns[0]}_per_bit_na",
            "let pattern = 0"]
    for index, pattern in enumerate(patterns[1:], start=1):
        out += [f"if {pattern}_per_bit_na gt per_bit_na",
                f"  let per_bit_na = {pattern}_per_bit_na",
                f"  let pattern = {index}",
                "end"]
    out.append("")

    out += [RULE, "* Figures", RULE,
            "* A run with any failed check prints no figure at all, so its row fails.",
            "if failed gt 0",
            "  echo \"leakage bench: $&failed checks failed, no figure printed\"",
            "else"]
    for pattern in patterns:
        for name in ("cell0_na", "cell1_na", "column_cells_na", "precharge_na", "sense_na",
                     "driver_na", "column_periphery_na", "rbl_end", "wbl_end", "a_end",
                     "b_end", "per_bit_na"):
            label = name.replace("_end", "_v")
            out.append(f"  echo \"{pattern}_{label} = $&{pattern}_{name}\"")
    for figure, _ in SHARED:
        out.append(f"  echo \"{figure}_na = $&{figure}_na\"")
    out += ["  echo \"shared_na = $&shared_na\"",
            "  echo \"inputs_na = $&inputs_na\""]
    for index, pattern in enumerate(patterns):
        out += [f"  if pattern eq {index}",
                f"    echo \"worst pattern: {pattern}\"",
                "  end"]
    out += ["  echo \"pattern = $&pattern\"",
            "  echo \"per_bit_na = $&per_bit_na\"",
            "end",
            ".endc",
            ".end", ""]
    return out


def main():
    with open("benches/leakage.sp", "w") as handle:
        handle.write("\n".join(netlist() + control()))


if __name__ == "__main__":
    main()
