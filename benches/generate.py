#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# generate.py              Writes the macro-level bench decks
# ---------------------------------------------------------------------------
"""Write the macro, read, write, energy and column decks under benches/.

Every deck drives the macro netlist through the sources of stimulus.py.
"""

from pathlib import Path

from stimulus import (BITS, DRAWN_WORD, FAR, FALL, RISE, RULE, SLICE_ROWS, WORDS, MACRO_INCLUDES,
                      cell_ic, deck_header, macro_cell, macro_instance, period_expression,
                      pin_sources, SENSE_OUTPUT)

RAMP_START_NS = 40.0
START_NS = 10.0

HERE = Path(__file__).resolve().parent


# ---------------------------------------------------------------------------
# Cycles and stored data
# ---------------------------------------------------------------------------

def cycle(write=None, read=None):
    """One cycle: write = (word, 16 data bits) or None, read = word or None."""
    entry = {"we": 0, "wa": 0, "din": [1] * BITS, "re": 0, "ra": 0}
    if write is not None:
        entry.update(we=1, wa=write[0], din=list(write[1]))
    if read is not None:
        entry.update(re=1, ra=read)
    return entry


def state_ic(word, bit, value):
    return cell_ic(macro_cell(word, bit), value)


def header(name, title, note):
    return deck_header(name, title, "generate.py", note, MACRO_INCLUDES)


# ---------------------------------------------------------------------------
# Deck body
# ---------------------------------------------------------------------------

def body(sequence, ramp):
    count = len(sequence)
    start = RAMP_START_NS if ramp else START_NS
    out = ["* The clock period steps with the supply, with a half-cycle high phase.",
           f".param period={period_expression()}",
           f".param start={start}n",
           f".param stop={{start+{count + 1}*period}}", ""]
    out += [RULE, "* Supply", RULE]
    if ramp:
        out.append("vsup  vdd 0 pwl(0 0 1n 0 21n {vdd})")
    else:
        out.append("vsup  vdd 0 {vdd}")
    out += ["vref  ref 0 {vdd}", "rref  ref 0 1meg", ""]
    out += ["* Bench constant, read back by the control section",
            "vperiod per 0 {period}", "rperiod per 0 1meg", ""]

    out += [RULE, "* Clock and inputs through their source resistance", RULE]
    out += pin_sources(sequence)
    out.append("")
    out += macro_instance()
    return out


def control_start(saves, step, ramp=False):
    """The step also bounds the largest time step, so it is the accuracy."""
    start = RAMP_START_NS if ramp else START_NS
    # The operating point of the whole macro takes minutes at slow_cold, so
    # the decks that load stored data start from it with the periphery at 0 V
    # and let the first idle cycle settle it.
    initial = "" if ramp else " uic"
    return [RULE, "* Run and checks", RULE,
            f".tran {step} {{stop}}{initial}",
            ".control",
            "save " + " ".join(saves + ["v(per)"]),
            "run",
            "let supply = v(ref)[0]",
            f"let start = {start}n",
            "let period = v(per)[0]",
            "let high = 0.9 * supply",
            "let low = 0.1 * supply"]


def at(number, fraction):
    return f"start + ({number} + {fraction}) * period"


def sample(vector, node, number, fraction):
    """Sample a node; a failed measure leaves mid-rail, which is never a pass."""
    return [f"let t_sample = {at(number, fraction)}",
            f"let {vector} = 0.5 * supply",
            f"meas tran {vector} find v({node}) at=$&t_sample"]


def level_checks(checks, label):
    """Checks of (cycle, node, expected, text); each miss adds to errors."""
    out = []
    for number, node, expected, text in checks:
        out += sample("level", node, number, 1.2)
        out.append("let miss = level lt high" if expected else "let miss = level gt low")
        out.append("let errors = errors + miss")
        out.append("let checks = checks + 1")
        out.append(f"echo \"cycle {number} {text}: expected {expected}, "
                   f"{label} $&level V, miss $&miss\"")
    return out


def finish(out, path):
    out += [".endc", ".end", ""]
    path.write_text("\n".join(out))


# ---------------------------------------------------------------------------
# macro: checkerboard and inverse from a supply ramp
# ---------------------------------------------------------------------------

def checker(pattern, word, bit):
    return (word + bit + pattern) % 2


def macro_sequence():
    """Each pattern writes word k while reading word k - 1, so every read of
    column 15 meets a write of the opposite value in its own column. A cycle
    with RE low follows each read of word 15 and must leave DOUT held."""
    sequence, checks = [], []
    for pattern in (0, 1):
        for word in range(WORDS + 1):
            write = None
            if word < WORDS:
                write = (word, [checker(pattern, word, b) for b in range(BITS)])
            read = word - 1 if word > 0 else None
            number = len(sequence)
            sequence.append(cycle(write, read))
            if read is not None:
                bits = range(BITS) if read == FAR else [FAR]
                checks += [(number, f"dout{b}", checker(pattern, read, b),
                            f"read word {read} bit {b}") for b in bits]
        number = len(sequence)
        sequence.append(cycle())
        checks += [(number, f"dout{b}", checker(pattern, FAR, b),
                    f"held word {FAR} bit {b}") for b in range(BITS)]
    return sequence, checks


def macro():
    sequence, checks = macro_sequence()
    out = header("macro", "Checkerboard and inverse through the macro",
                 ["* Starts from a supply ramp, with every cell in its power-up state."])
    out += body(sequence, ramp=True)
    out += control_start([f"v(dout{b})" for b in range(BITS)] + ["v(ref)"], "200p", ramp=True)
    out += ["let errors = 0", "let checks = 0"]
    out += level_checks([c for c in checks if not c[3].startswith("held")], "DOUT")
    out += ["let read_errors = errors", "let errors = 0"]
    out += level_checks([c for c in checks if c[3].startswith("held")], "DOUT")
    out += ["let held_errors = errors",
            "let errors = read_errors + held_errors",
            "echo \"checks = $&checks\"",
            "echo \"held_errors = $&held_errors\"",
            "echo \"errors = $&errors\""]
    finish(out, HERE / "macro.sp")


# ---------------------------------------------------------------------------
# read: access on both edges, and a read of 0 under a write into its column
# ---------------------------------------------------------------------------

def access(name, number, wordline, edge):
    """Access of cycle `number`: from the later of the wordline and the latch
    opening crossing 50% to DOUT15 crossing 50% on `edge`. A read that never
    completes is given the whole cycle, which fails the row. The delay from
    CLK to DOUT15 is printed beside it for the datasheet."""
    return [f"let t_open = {at(number, 0)}",
            "let t_wl = t_open + period",
            "let t_lat = t_open + period",
            "let t_dout = t_open + 2 * period",
            f"meas tran t_wl when v({wordline})=$&half td=$&t_open rise=1",
            "meas tran t_lat when v(xmacro.lat)=$&half td=$&t_open rise=1",
            f"meas tran t_dout when v(dout15)=$&half td=$&t_open {edge}=1",
            "let t_from = t_wl",
            "if t_lat > t_wl",
            "  let t_from = t_lat",
            "end",
            f"let {name} = (t_dout - t_from) * 1e9",
            f"if {name} > period * 1e9",
            f"  let {name} = period * 1e9",
            "end",
            f"echo \"{name}_ns = $&{name}\"",
            "let t_clk = t_open",
            "meas tran t_clk when v(clk)=$&half td=$&t_open rise=1",
            f"let clk_{name} = (t_dout - t_clk) * 1e9",
            f"echo \"clk_{name}_ns = $&clk_{name}\"",
            "let t_fall = t_open + period",
            "meas tran t_fall when v(clk)=$&half td=$&t_open fall=1",
            "let t_close = t_fall + period",
            "meas tran t_close when v(xmacro.lat)=$&half td=$&t_fall fall=1",
            "let latch_close = (t_close - t_fall) * 1e9",
            f"let phase_{name} = clk_{name} - latch_close"]


def read():
    """Column 15 reads 1, 0, 1 and 0 from words 14, 15, 12 and 13, and the
    last read meets a write of 1 into word 11 of its own column. Word 15
    holds 0 in every bit, so all 16 bitlines discharge on its read."""
    stored = {word: 1 for word in range(WORDS)}
    stored[FAR] = 0
    stored[13] = 0
    stored[11] = 0
    sequence = [cycle(), cycle(read=14), cycle(read=FAR), cycle(read=12),
                cycle(write=(11, [1] * BITS), read=13), cycle(read=11), cycle()]
    out = header("read", "Read access of column 15",
                 ["* Access is the worst of a read of 0 after a read of 1, a read of 1",
                  "* after a read of 0, and a read of 0 while a 1 is written into another",
                  "* row of the same column. The least high phase is printed for the",
                  "* datasheet's cycle table."])
    out += body(sequence, ramp=False)
    out += [RULE, "* Stored data", RULE]
    out += [state_ic(word, FAR, stored[word]) for word in range(WORDS)]
    out += [state_ic(FAR, bit, 0) for bit in range(BITS - 1)]
    out.append("")
    written = macro_cell(11, FAR)
    out += control_start(["v(dout15)", "v(xmacro.rwl15)", "v(xmacro.rwl12)", "v(xmacro.rwl13)",
                          "v(xmacro.lat)", "v(clk)", "v(xmacro.wwl11)", f"v({written}q)",
                          "v(ref)"], "50p")
    out += ["let errors = 0", "let checks = 0"]
    out += level_checks([(1, "dout15", 1, "read word 14"), (2, "dout15", 0, "read word 15"),
                         (3, "dout15", 1, "read word 12"), (4, "dout15", 0, "read word 13"),
                         (5, "dout15", 1, "read word 11 after its write")], "DOUT15")
    out += ["let half = 0.5 * supply"]
    out += access("read0", 2, "xmacro.rwl15", "fall")
    out += access("read1", 3, "xmacro.rwl12", "rise")
    out += access("read0_write", 4, "xmacro.rwl13", "fall")
    out += ["let access_ns = read0",
            "if read1 > access_ns",
            "  let access_ns = read1",
            "end",
            "if read0_write > access_ns",
            "  let access_ns = read0_write",
            "end",
            "if errors > 0",
            "  let access_ns = period * 1e9",
            "end",
            f"let t_open = {at(2, 0)}",
            "let decode = period",
            "meas tran decode trig v(clk) val=$&half td=$&t_open rise=1"
            " targ v(xmacro.rwl15) val=$&half td=$&t_open rise=1",
            "let decode_ns = decode * 1e9",
            "echo \"decode_ns = $&decode_ns\"",
            # Each DOUT edge must pass before the latch closes, which it does
            # a fixed delay after the falling edge (close_ns).
            "let phase_ns = phase_read0",
            "if phase_read1 > phase_ns",
            "  let phase_ns = phase_read1",
            "end",
            "if phase_read0_write > phase_ns",
            "  let phase_ns = phase_read0_write",
            "end",
            "echo \"close_ns = $&latch_close\"",
            "echo \"phase_ns = $&phase_ns\"",
            # The write of 1 into word 11, read back in the next cycle, must
            # pass Q 50% before its wordline falls. A write that never gets
            # there is given two periods.
            f"let t_open = {at(4, 0)}",
            "let t_clk = t_open",
            "meas tran t_clk when v(clk)=$&half td=$&t_open rise=1",
            "let t_fall = t_open + period",
            "meas tran t_fall when v(clk)=$&half td=$&t_open fall=1",
            "let t_q = t_open + 2 * period",
            f"meas tran t_q when v({written}q)=$&half td=$&t_open rise=1",
            "let t_off = t_fall",
            "meas tran t_off when v(xmacro.wwl11)=$&half td=$&t_fall fall=1",
            "let write_phase_ns = ((t_q - t_clk) - (t_off - t_fall)) * 1e9",
            "echo \"write_phase_ns = $&write_phase_ns\"",
            "echo \"read_errors = $&errors\"",
            "echo \"access_ns = $&access_ns\""]
    finish(out, HERE / "read.sp")


# ---------------------------------------------------------------------------
# write: a drawn cell takes 1 and another 0, each read back
# ---------------------------------------------------------------------------

def write():
    """Word 0 takes 1 over 0 and is read back, then word 1 takes 0 over 1 and
    is read back. Both are drawn cells of column 15, so each write is timed
    on the extracted cell, the slowest there is."""
    first, second = DRAWN_WORD, DRAWN_WORD + 1
    one = macro_cell(first, FAR)
    zero = macro_cell(second, FAR)
    sequence = [cycle(), cycle(write=(first, [1] * BITS)),
                cycle(write=(second, [0] * BITS), read=first), cycle(read=second), cycle()]
    out = header("write", "Write time of a drawn cell",
                 ["* Write time runs from the write wordline crossing 50% of VDD to Q within",
                  "* 10% of its final level. Each write must also complete before its",
                  "* wordline falls through 50% of VDD and read back."])
    out += body(sequence, ramp=False)
    out += [RULE, "* Stored data", RULE]
    out += [state_ic(word, FAR, 1 if word == second else 0) for word in range(WORDS)]
    out += [state_ic(FAR, bit, 0) for bit in range(BITS - 1)]
    out.append("")
    out += control_start(["v(xmacro.wwl0)", "v(xmacro.wwl1)", f"v({one}q)", f"v({one}qb1)",
                          f"v({one}qb2)", f"v({one}a)", f"v({one}b)", f"v({zero}q)",
                          f"v({zero}a)", f"v({zero}b)", "v(xmacro.wbl15)", "v(xmacro.vb)",
                          "v(dout15)", "v(clk)", "v(ref)"], "50p")
    out += ["let errors = 0", "let checks = 0"]
    out += level_checks([(2, "dout15", 1, "read word 0 after its write of 1"),
                         (3, "dout15", 0, "read word 1 after its write of 0")], "DOUT15")
    out += ["let half = 0.5 * supply",
            f"let t_first = {at(1, 0)}",
            f"let t_second = {at(2, 0)}",
            # A write that has not settled by the end of its cycle is given
            # the whole cycle, which is longer than the write row allows at
            # every supply.
            "let window = 0.75 * period",
            "let rise_t = period",
            "let fall_t = period",
            f"meas tran rise_t trig v(xmacro.wwl0) val=$&half td=$&t_first rise=1"
            f" targ v({one}q) val=$&high td=$&t_first rise=1",
            f"meas tran fall_t trig v(xmacro.wwl1) val=$&half td=$&t_second rise=1"
            f" targ v({zero}q) val=$&low td=$&t_second fall=1",
            "if rise_t > window",
            "  let rise_t = period",
            "end",
            "if fall_t > window",
            "  let fall_t = period",
            "end",
            "let write1_ns = rise_t * 1e9",
            "let write0_ns = fall_t * 1e9",
            "let write_ns = write1_ns",
            "if write0_ns > write_ns",
            "  let write_ns = write0_ns",
            "end"]
    # Each write must reach Q within 10% of its final level while its
    # wordline is still above 50% of VDD. A wordline that never falls, or a
    # Q that never gets there, leaves a negative margin.
    for name, wordline, node, edge, level, number in (("write1", "xmacro.wwl0", f"{one}q", "rise",
                                                       "high", 1),
                                                      ("write0", "xmacro.wwl1", f"{zero}q", "fall",
                                                       "low", 2)):
        out += [f"let t_open = {at(number, 0)}",
                f"let t_fall = {at(number, FALL)}",
                f"let t_off = t_open",
                f"meas tran t_off when v({wordline})=$&half td=$&t_fall fall=1",
                f"let t_done = t_open + 2 * period",
                f"meas tran t_done when v({node})=$&{level} td=$&t_open {edge}=1",
                f"let {name}_margin = (t_off - t_done) * 1e9",
                f"let miss = {name}_margin lt 0",
                "let errors = errors + miss",
                f"echo \"{name}_margin_ns = $&{name}_margin\""]
    out += ["let peak_b = 0",
            f"meas tran peak_b max v({one}b) from=$&t_first to=$&t_second",
            "let qb_fall = window",
            f"meas tran qb_fall trig v({one}qb1) val=$&high td=$&t_first fall=1"
            f" targ v({one}qb1) val=$&low td=$&t_first fall=1",
            "let qb_fall_ns = qb_fall * 1e9",
            # The bootstrapped rail is the highest gate voltage in the macro.
            "let vb_peak = 0",
            "meas tran vb_peak max v(xmacro.vb) from=$&t_first to=$&t_second",
            # A write of 1 that never reaches mid-rail reads the rail at the
            # end of its cycle.
            "let t_q50 = t_second",
            f"meas tran t_q50 when v({one}q)=$&half td=$&t_first rise=1",
            "let vb_at_q50 = 0",
            "meas tran vb_at_q50 find v(xmacro.vb) at=$&t_q50"]
    # Released after its write of 0, word 1 must keep 0 through the next
    # cycle with A and B low (the write bitline returns only after WWL falls).
    out += sample("q_idle", f"{zero}q", 3, 0.9)
    out += sample("a_idle", f"{zero}a", 3, 0.9)
    out += sample("b_idle", f"{zero}b", 3, 0.9)
    out += ["let release_errors = (q_idle gt low) + (b_idle gt low) + (a_idle gt half)",
            "echo \"write1_ns = $&write1_ns\"",
            "echo \"write0_ns = $&write0_ns\"",
            "echo \"peak_b_v = $&peak_b\"",
            "echo \"qb_fall_ns = $&qb_fall_ns\"",
            "echo \"vb_peak_v = $&vb_peak\"",
            "echo \"vb_at_q50_v = $&vb_at_q50\"",
            "echo \"release_a_v = $&a_idle\"",
            "echo \"release_b_v = $&b_idle\"",
            "echo \"release_errors = $&release_errors\"",
            "echo \"write_misses = $&errors\"",
            "echo \"write_ns = $&write_ns\""]
    finish(out, HERE / "write.sp")


# ---------------------------------------------------------------------------
# energy: the second of two reads of a word that discharges all 16 bitlines
# ---------------------------------------------------------------------------

def energy():
    """The bitlines that a read discharges are restored by the precharge
    pulse of the next access, so the window of the second read holds the
    restore after the first and its own discharge."""
    sequence = [cycle(), cycle(), cycle(read=FAR), cycle(read=FAR), cycle()]
    out = header("energy", "Energy of one 16-bit read",
                 ["* VDD energy from the rising edge of the second read to the next rising",
                  "* edge, so the bitline restore and the clock buffer are counted."])
    out += body(sequence, ramp=False)
    out += [RULE, "* Stored data", RULE,
            "* The drawn rows start from power-up. The read never selects them, and",
            "* their extracted nets keep their names only while the slice's layout",
            "* matches its schematic."]
    out += [state_ic(word, FAR, 1) for word in range(SLICE_ROWS, WORDS - 1)]
    out += [state_ic(FAR, bit, 0) for bit in range(BITS)]
    out.append("")
    out += control_start(["vsup#branch", "v(dout0)", "v(dout15)", "v(ref)"], "50p")
    out += ["let errors = 0", "let checks = 0"]
    out += level_checks([(number, f"dout{b}", 0, f"read word 15 bit {b}")
                         for number in (2, 3) for b in (0, FAR)], "DOUT")
    out += [f"let t_from = {at(3, RISE)}",
            f"let t_to = {at(4, RISE)}",
            "let charge = 0",
            "meas tran charge integ i(vsup) from=$&t_from to=$&t_to",
            # The source current is negative while it delivers charge.
            "let read_pj = -charge * supply * 1e12",
            "if errors > 0",
            "  let read_pj = 1000",
            "end",
            "echo \"read_errors = $&errors\"",
            "echo \"read_pj = $&read_pj\""]
    finish(out, HERE / "energy.sp")


# ---------------------------------------------------------------------------
# column: write, hold and read both values in a drawn cell, for the mismatch run
# ---------------------------------------------------------------------------

def column():
    """Word 0 of column 15, a drawn cell, writes 1, holds through an idle
    cycle and reads it while the other 15 cells of its column store 0, then
    does the same for 0. The margin is the sense output's distance from
    mid-rail as the latch closes, the smaller over both reads."""
    ones = [1] * BITS
    zeros = [0] * BITS
    sequence = [cycle(),
                cycle(write=(DRAWN_WORD, ones)), cycle(), cycle(read=DRAWN_WORD),
                cycle(write=(DRAWN_WORD, zeros)), cycle(), cycle(read=DRAWN_WORD), cycle()]
    far = macro_cell(DRAWN_WORD, FAR)
    so = SENSE_OUTPUT
    out = header("column", "Write, hold and read of a drawn cell",
                 ["* Rows 1 to 15 of column 15 store 0, so 15 read devices leak on RBL15."])
    out += body(sequence, ramp=False)
    out += [RULE, "* Stored data", RULE]
    out += [state_ic(word, FAR, 0) for word in range(WORDS)]
    out += [state_ic(FAR, bit, 0) for bit in range(BITS - 1)]
    out += ["",
            "* The mismatch samples run at ngspice's default relative tolerance, which",
            "* halves their time. On two samples at slow_cold it moved the sense",
            "* margin from 428-430 mV to 417-422 mV, and every check still passed.",
            ".options reltol=1e-3",
            ""]
    out += control_start(["v(dout15)", f"v({far}q)", f"v({so})", "v(ref)"], "200p")
    out += ["let errors = 0", "let checks = 0"]
    out += level_checks([(1, f"{far}q", 1, "write 1"), (2, f"{far}q", 1, "hold 1"),
                         (3, "dout15", 1, "read 1"), (4, f"{far}q", 0, "write 0"),
                         (5, f"{far}q", 0, "hold 0"), (6, "dout15", 0, "read 0")], "level")
    out += ["let half = 0.5 * supply"]
    out += sample("so_one", so, 3, FALL)
    out += sample("so_zero", so, 6, FALL)
    out += ["let margin_one = half - so_one",
            "let margin_zero = so_zero - half",
            "let margin_mv = margin_one * 1e3",
            "if margin_zero < margin_one",
            "  let margin_mv = margin_zero * 1e3",
            "end",
            "echo \"checks = $&checks\"",
            "echo \"margin_mv = $&margin_mv\"",
            "echo \"errors = $&errors\""]
    finish(out, HERE / "column.sp")


if __name__ == "__main__":
    macro()
    read()
    write()
    energy()
    column()
