#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# retention_deck.py        Writes the drawn-cell retention bench deck
# ---------------------------------------------------------------------------
"""Write benches/retention.sp (run from the project root).

Sixteen drawn cells hold 1 and sixteen hold 0, each in four copies of the
extracted slice. Every cell is written first, and then a stored 1 sees its
write and read bitlines at 0 V, as while other words of its column are
written with 0, and a stored 0 sees both at VDD. Every cell is its own
mismatch sample.
"""

from pathlib import Path

from stimulus import RULE, SLICE_ROWS, deck_header

SLICES = 4
VALUES = (1, 0)

# Power-up, write, then hold (ns)
POWER_UP = 5
WRITE_FROM = 10
WRITE_TO = 30
HOLD_FROM = 34
WRITTEN_AT = 50

# A cell has lost its value once Q leaves 10% of its rail.
HELD_SHARE = 0.9

HERE = Path(__file__).resolve().parent


def slice_name(value, number):
    return f"xhold{value}_{number}"


def cell(value, number, row):
    """Net-name prefix of a drawn cell. Extraction flattens the slice."""
    return f"{slice_name(value, number)}.xcell{row}_"


def cells(value):
    return [cell(value, number, row) for number in range(SLICES) for row in range(SLICE_ROWS)]


def step(name, node, first, then, at_ns):
    return f"{name:<7}{node:<6} 0 pwl(0 {first} {at_ns}n {first} {at_ns + 0.1:g}n {then})"


def netlist():
    out = deck_header("retention", "Retention of drawn cells over mismatch", "retention_deck.py",
                      ["* The cells are judged at the end of the run. A and B settle within",
                       "* about 1 ms at 125 C and 1 s at -40 C."],
                      [])
    out += [".param stop = 1",
            "",
            "* At -40 C the floating nodes carry femtoamperes, and with the default",
            "* current tolerance of 1 pA some samples stop on a time step too small.",
            ".options abstol=1e-15",
            "",
            "* The write wordline is held at the rail's level of a write at 0.9 V.",
            ".param rail = {min(vdd + 0.6, 1.5)}",
            ""]

    out += [RULE, "* Supply and controls", RULE,
            "* The run starts from a power-up rather than an operating point. At",
            "* -40 C with mismatch, the stacked periphery nodes carry so little current",
            "* that ngspice finds no operating point, and its fallback leaves the",
            "* floating cell nodes drained.",
            f"vsup   vdd   0 pwl(0 0 {POWER_UP}n {{vdd}})",
            f"vhigh  high  0 pwl(0 0 {POWER_UP}n {{vdd}})",
            "vref   ref   0 {vdd}",
            "rref   ref   0 1meg",
            "vlow   low   0 0",
            f"vwwl   wwl   0 pwl(0 0 {WRITE_FROM}n 0 {WRITE_FROM + 0.1:g}n {{rail}} "
            f"{WRITE_TO}n {{rail}} {WRITE_TO + 0.1:g}n 0)",
            "* Each bitline writes its value and then rests at the other level.",
            step("vwbl1", "wbl1", "{vdd}", "0", HOLD_FROM),
            step("vwbl0", "wbl0", "0", "{vdd}", HOLD_FROM),
            ""]

    # The precharge and the write driver are off, and the sense stage and its
    # latch follow the forced RBL, so that no latch resolves from the
    # power-up on femtoamperes at -40 C.
    read_lines = " ".join(["low"] * SLICE_ROWS)
    write_lines = " ".join(["wwl"] * SLICE_ROWS)
    for value in VALUES:
        rbl = "high" if value == 0 else "low"
        out += [RULE, f"* Stored {value}: both bitlines at {'VDD' if value == 0 else '0 V'} in hold",
                RULE]
        for number in range(SLICES):
            out += [f"{slice_name(value, number)} {rbl} wbl{value} {read_lines} {write_lines}",
                    f"+ low low high high high high low dout{value}_{number} vdd 0 illum_slice"]
        out.append("")

    out.append(".tran 1n {stop} 0 {stop/200} uic")
    return out


def control():
    saves = ["v(ref)"]
    for value in VALUES:
        floating = "b" if value else "a"
        saves += [f"v({prefix}{node})" for prefix in cells(value)
                  for node in ("q", "qb1", "qb2", floating)]
    out = [".control"]
    for index in range(0, len(saves), 6):
        out.append("save " + " ".join(saves[index:index + 6]))
    out += ["run",
            "let last = length(v(ref)) - 1",
            "let supply = v(ref)[last]",
            "let lost = 0",
            "let qb_high = 0",
            "let qb_low = supply",
            "let b_low = supply",
            "let a_high = 0"]

    # Q judges the value, and a write that fails counts as a lost bit. QB1,
    # QB2 and the floating node are printed as margins.
    for value, prefixes in ((1, cells(1)), (0, cells(0))):
        for prefix in prefixes:
            if value:
                test = f"lt {HELD_SHARE} * supply"
            else:
                test = f"gt {1 - HELD_SHARE:g} * supply"
            out += ["let level = 0",
                    f"meas tran level find v({prefix}q) at={WRITTEN_AT}n",
                    f"let lost = lost + (level {test})",
                    f"let lost = lost + (v({prefix}q)[last] {test})"]
            if value:
                out += [f"let qb_high = max(qb_high, max(v({prefix}qb1)[last], v({prefix}qb2)[last]))",
                        f"let b_low = min(b_low, v({prefix}b)[last])"]
            else:
                out += [f"let qb_low = min(qb_low, min(v({prefix}qb1)[last], v({prefix}qb2)[last]))",
                        f"let a_high = max(a_high, v({prefix}a)[last])"]
    out += ["let qb1_mv = qb_high * 1e3",
            "let qb0_mv = qb_low * 1e3",
            "let b_mv = b_low * 1e3",
            "let a_mv = a_high * 1e3",
            'echo "lost_bits = $&lost"',
            'echo "stored1_qb_mv = $&qb1_mv"',
            'echo "stored0_qb_mv = $&qb0_mv"',
            'echo "stored1_b_mv = $&b_mv"',
            'echo "stored0_a_mv = $&a_mv"',
            ".endc",
            ".end",
            ""]
    return out


def main():
    path = HERE / "retention.sp"
    path.write_text("\n".join(netlist() + control()))
    print(f"wrote {path.relative_to(HERE.parent)}")


if __name__ == "__main__":
    main()
