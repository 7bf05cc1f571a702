# ---------------------------------------------------------------------------
# stimulus.py              Shared sources and cell states of the decks
# ---------------------------------------------------------------------------
"""Stimulus and state helpers shared by the deck generators in benches/.

Every input reaches the macro as a PWL source through 1 kOhm with 100 ps
edges, and DOUT is loaded with 30 fF.
"""

WORDS = 16
BITS = 16
FAR = 15

EDGE_PS = 100.0
SOURCE_OHM = 1000
DOUT_LOAD_FF = 30

RULE = "* " + "-" * 75

# ---------------------------------------------------------------------------
# Standby levels of a held cell
# ---------------------------------------------------------------------------
# The write bitline floats while the macro is idle, and A of a stored 0 and
# B of a stored 1 settle with it. The leakage bench at typical puts A of a
# stored 0 at 0.22 to 0.31 V and B of a stored 1 at 0.13 to 0.14 V over its
# data patterns.
A_STORED0_V = 0.25
B_STORED1_V = 0.14

STORED = {
    1: {"q": "{vdd}", "qb1": "0", "qb2": "0", "a": "{vdd}", "b": f"{B_STORED1_V:g}"},
    0: {"q": "0", "qb1": "{vdd}", "qb2": "{vdd}", "a": f"{A_STORED0_V:g}", "b": "0"},
}


def cell_ic(prefix, value):
    """.ic line holding the cell whose nets start with `prefix` in its standby
    state for `value`."""
    levels = STORED[value]
    return ".ic " + " ".join(f"v({prefix}{node})={level}" for node, level in levels.items())


# Rows 0 to 3 of column 15 and the column's periphery are the drawn slice,
# which every bench simulates extracted. Extraction flattens the slice, so a
# net inside it is named with an underscore (xcell3_q, xsense_x) and a
# --schematic run of these decks does not find it.
SLICE_ROWS = 4
SLICE = "xmacro.xcolumn15.xslice."

# The write, column, ramp and model benches write this word, a drawn cell,
# because it writes more slowly than a schematic one.
DRAWN_WORD = 0


def macro_cell(word, bit):
    """Net-name prefix of a transistor cell of the macro, column 15 or row 15."""
    if bit == FAR:
        if word < SLICE_ROWS:
            return f"{SLICE}xcell{word}_"
        return f"xmacro.xcolumn15.xcell{word}."
    if word == FAR:
        return f"xmacro.xcolumn{bit}.xcell15."
    raise ValueError(f"cell {word},{bit} is a load, not a transistor cell")


def sense_stage(bit):
    """Net-name prefix of the sense stage of a column."""
    if bit == FAR:
        return f"{SLICE}xsense_"
    return f"xmacro.xcolumn{bit}.xio.xsense."


SENSE_OUTPUT = f"{SLICE}so"


def latch_ic(prefix, value):
    """Output latch of a sense stage holding DOUT = value."""
    x, y = ("0", "{vdd}") if value else ("{vdd}", "0")
    return f".ic v({prefix}x)={x} v({prefix}y)={y}"


# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

def source(name, text, node=None):
    """PWL source `name` driving `node` (default: name) through its resistance."""
    node = node or name
    lines = [f"v{name} {name}_src 0 pwl("]
    words = text.split()
    for index in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[index:index + 8]))
    lines.append("+ )")
    lines.append(f"r{name} {name}_src {node} {SOURCE_OHM}")
    return lines


def step_pwl(level, at_ns):
    """Input that settles to `level` (0 or 1) at `at_ns` with one edge."""
    if not level:
        return "0 0"
    return f"0 0 {at_ns:g}n 0 {at_ns + EDGE_PS / 1000:g}n {{vdd}}"


# ---------------------------------------------------------------------------
# Cycles
# ---------------------------------------------------------------------------
# Clock period by supply, the datasheet's cycle table. Each entry holds from
# the previous supply up to, not including, its own. Below 1.15 V the write
# of 1 into a drawn cell at slow_cold needs the 10 ns high phase, because the
# slow kick takes about 2 ns to reach the stop level.
PERIOD_STEPS = ((1.15, 20.0),)
PERIOD_TOP_NS = 14.0


def period_ns(supply):
    """Clock period in ns at `supply` volts."""
    for below, period in PERIOD_STEPS:
        if supply < below:
            return period
    return PERIOD_TOP_NS


def period_expression(supply="vdd"):
    """The same table as a SPICE expression of the parameter `supply`."""
    text = f"{PERIOD_TOP_NS:g}n"
    for below, period in reversed(PERIOD_STEPS):
        text = f"({supply} < {below:g} ? {period:g}n : {text})"
    return "{" + text + "}"


# Cycle n starts at start + n * period, where the inputs change, and its
# clock is high from RISE to FALL of the period.
RISE = 0.25
FALL = 0.75


def moment(number, fraction):
    return f"{{start+({number}+{fraction})*period}}"


def cycle_pwl(levels):
    """PWL text for one input, levels[n] held over cycle n, changing at its start."""
    points = ["0 0", f"{{start-{EDGE_PS}p}} 0"]
    previous = 0
    for number, level in enumerate(levels):
        if level != previous:
            points.append(f"{moment(number, 0)} {'{vdd}' if previous else 0}")
            points.append(f"{{start+{number}*period+{EDGE_PS}p}} {'{vdd}' if level else 0}")
            previous = level
    return " ".join(points)


def clock_pwl(count):
    points = ["0 0"]
    for number in range(count):
        points.append(f"{moment(number, RISE)} 0")
        points.append(f"{{start+({number}+{RISE})*period+{EDGE_PS}p}} {{vdd}}")
        points.append(f"{moment(number, FALL)} {{vdd}}")
        points.append(f"{{start+({number}+{FALL})*period+{EDGE_PS}p}} 0")
    return " ".join(points)


# ---------------------------------------------------------------------------
# Macro
# ---------------------------------------------------------------------------

def pin_sources(sequence):
    """Clock and pins over cycles of {re, ra, we, wa, din}, din a list of bits."""
    out = source("clk", clock_pwl(len(sequence)))
    out += source("re", cycle_pwl([c["re"] for c in sequence]))
    out += source("we", cycle_pwl([c["we"] for c in sequence]))
    for bit in range(4):
        out += source(f"ra{bit}", cycle_pwl([(c["ra"] >> bit) & 1 for c in sequence]))
        out += source(f"wa{bit}", cycle_pwl([(c["wa"] >> bit) & 1 for c in sequence]))
    for bit in range(BITS):
        out += source(f"din{bit}", cycle_pwl([c["din"][bit] for c in sequence]))
    return out


def macro_instance(subckt="illum_rf16x16"):
    """The macro on the deck's nets, with DOUT loads."""
    ra = " ".join(f"ra{b}" for b in range(4))
    wa = " ".join(f"wa{b}" for b in range(4))
    din = " ".join(f"din{b}" for b in range(BITS))
    dout = " ".join(f"dout{b}" for b in range(BITS))
    out = [RULE, "* Macro and its output loads", RULE,
           f"xmacro clk {ra} re {wa} we", f"+ {din}", f"+ {dout}", f"+ vdd 0 {subckt}"]
    out += [f"cdout{bit} dout{bit} 0 {DOUT_LOAD_FF}f" for bit in range(BITS)]
    out.append("")
    return out


def deck_header(name, title, generator, notes, includes):
    """Title line, banner, the generator's name and the includes."""
    out = [f"* {name}.sp  {title}", RULE, f"* {name + '.sp':<24} {title}", RULE,
           f"* Generated by benches/{generator}; edit the generator, not this file.",
           *notes, ""]
    out += [f".include {path}" for path in includes]
    out.append("")
    return out


MACRO_INCLUDES = ["netlists/illum_column.spice", "netlists/illum_rf16x16.spice"]
