# ---------------------------------------------------------------------------
# model.py                 Characterisation bench of the macro model
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from stimulus import (BITS, DOUT_LOAD_FF, DRAWN_WORD, FAR, RULE, WORDS, cell_ic,  # noqa: E402
                      cycle_pwl, macro_cell, macro_instance, period_ns, pin_sources, source)

MODEL_SV = ROOT / "model" / "illum_rf16x16.sv"
COLUMN_NETLIST = ROOT / "netlists" / "illum_column.spice"
MACRO_NETLIST = ROOT / "netlists" / "illum_rf16x16.spice"

CELLS = ("illum_clock", "illum_row_decoder", "illum_write_decoder", "illum_wwl_boost",
         "illum_precharge", "illum_sense", "illum_cell13t", "illum_wbl_driver", "illum_slice")

TAG = "model_meas"
SENTINEL = 1e99

# ---------------------------------------------------------------------------
# Deck settings
# ---------------------------------------------------------------------------

START_NS         = 10.0
TIME_STEP        = "20p"
SWEEP_STEP_V     = 0.002

# The rising wordline kicks the bitline above VDD, so the cell's current is
# taken from above the supply
SWEEP_TOP        = 1.15
CELL_SETTLE_NS   = 0.5
CELL_RAMP_NS     = 2.0

# Long enough for the floating nodes of a stored 1 to settle
LEAKAGE_S        = 1.0

# Bitline discharge that drives the sense stage, ending at a share of VDD
DISCHARGE_POINTS = 60
DISCHARGE_END    = 0.05

# Share of the swing below the precharge level left out of the capacitance
SWING_FROM       = 0.1

# LAT slope, between these shares of VDD
LAT_LOW          = 0.2
LAT_HIGH         = 0.8

# Nets inside the drawn slice, as extraction names them
SLICE_SENSE      = "xslice.xsense_"
SLICE_OUTPUT     = "xslice.so"

# Words of the reads, as in the read bench
READ_ONE_WORD    = 14
READ_ZERO_WORD   = FAR
READ_LAST_WORD   = 12

PARAMETERS = ("T_DECODE_NS", "T_LATCH_NS", "C_RBL_FF", "V_PRECHARGE_V", "V_TRIP_V",
              "I_READ_UA", "T_SENSE_FALL_NS", "T_LATCH_RISE_NS", "T_WRITE_NS",
              "LEAK_BIT_NA", "E_READ_PJ", "T_SETUP_NS", "T_HOLD_NS")


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Output parsing
# ---------------------------------------------------------------------------

_ERROR_WORDS = re.compile(
    r"error|failed|too small|abort|singular|no such|not found|cannot|can't|"
    r"no convergence|unknown|unable to",
    re.IGNORECASE)

_TAGGED = re.compile(rf"^{TAG}\s+(\w+)\s+(\S+)\s*$")

# ngspice falls back from one stepping method to the next, and the later
# one's completion stands for the operating point
_FALLBACK = re.compile(r"^Warning: (Dynamic gmin|gmin|source) stepping failed", re.IGNORECASE)
_COMPLETED = re.compile(r"^Note: .*stepping completed", re.IGNORECASE)


def check_output(text, deck):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith(TAG):
            continue
        if _FALLBACK.match(line) and any(_COMPLETED.match(later) for later in lines[index + 1:]):
            continue
        if _ERROR_WORDS.search(line):
            raise ModelError(f"{deck}: ngspice reported: {line.strip()}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: unreadable number {text!r}") from None
    if not math.isfinite(value) or abs(value) >= SENTINEL / 10:
        raise ModelError(f"{where}: measure failed (value {text})")
    return value


def parse_measures(text, names, deck):
    """Values of the tagged lines of one run, each name exactly once."""
    found = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith(TAG):
            continue
        match = _TAGGED.match(line)
        if not match:
            raise ModelError(f"{deck}: garbled line: {line}")
        name, value = match.groups()
        if name in found:
            raise ModelError(f"{deck}: {name} printed twice")
        found[name] = number(value, f"{deck} {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{deck}: no value for {', '.join(missing)}")
    return found


def parse_ramp(text, where, after):
    """(V, I) rows of a wrdata file of two vectors, from time `after` on."""
    rows = []
    for raw in text.splitlines():
        fields = raw.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ModelError(f"{where}: garbled row: {raw.strip()}")
        at, level, again, current = (number(field, where) for field in fields)
        if at != again:
            raise ModelError(f"{where}: two time axes in one row: {raw.strip()}")
        if at >= after:
            rows.append((level, current))
    if len(rows) < 3:
        raise ModelError(f"{where}: {len(rows)} rows after {after:g} s")
    return rows


def effective_current(rows, low, high):
    """Current that moves a fixed capacitance from high to low in the same
    time as the swept current does: the swing over the integral of dV/I."""
    if not high > low:
        raise ModelError(f"no swing from {high:.4g} V down to {low:.4g} V")
    points = sorted((v, abs(i)) for v, i in rows if low - 1e-9 <= v <= high + 1e-9)
    if len(points) < 3 or points[0][0] > low + 0.01 or points[-1][0] < high - 0.01:
        raise ModelError(f"sweep does not cover {low:.4g} to {high:.4g} V")
    if min(current for _, current in points) <= 0:
        raise ModelError("no read current at some bitline level")
    integral = 0.0
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        integral += (v1 - v0) * (1 / i0 + 1 / i1) / 2
    return (points[-1][0] - points[0][0]) / integral


def worse(first, second):
    """Larger disagreement of two (name, model, transistors) edges."""
    return first if error_pct(first) >= error_pct(second) else second


def error_pct(edge):
    _, model, transistors = edge
    if not transistors > 0:
        raise ModelError(f"transistor access of {edge[0]} is not above 0 ns")
    return abs(model - transistors) / transistors * 100


# ---------------------------------------------------------------------------
# Model equations, as the SystemVerilog model evaluates them
# ---------------------------------------------------------------------------

def bitline_ns(p):
    return p["C_RBL_FF"] * (p["V_PRECHARGE_V"] - p["V_TRIP_V"]) / p["I_READ_UA"]


def model_access(p):
    """Read of 0 and read of 1 as the read bench times them."""
    opened = max(p["T_DECODE_NS"], p["T_LATCH_NS"])
    fall = p["T_DECODE_NS"] + bitline_ns(p) + p["T_SENSE_FALL_NS"]
    rise = p["T_DECODE_NS"] + max(p["T_LATCH_NS"] + p["T_LATCH_RISE_NS"] - p["T_DECODE_NS"], 0)
    return fall - opened, rise - opened


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------

def banner(name, title):
    return [f"* {name}  {title}", RULE, f"* {name:<24} {title}", RULE,
            "* Written by illum/model.py for one run.", ""]


def includes(header, netlist, *netlists):
    return [f".include {path}" for path in (header, netlist, *netlists)] + [""]


def measure(name, how, analysis="tran"):
    """A measure that starts from the sentinel, so a failed one is seen."""
    return [f"let {name} = {SENTINEL:g}",
            f"meas {analysis} {name} {how}"]


def report(name, expression=None):
    lines = []
    if expression is not None:
        lines.append(f"let {name} = {expression}")
    return lines + [f'echo "{TAG} {name} $&{name}"']


def cycle(re=0, ra=0, we=0, wa=0, din=0):
    return {"re": re, "ra": ra, "we": we, "wa": wa,
            "din": [(din >> bit) & 1 for bit in range(BITS)]}


def timing_lines(count, vdd, start_ns=START_NS):
    return ["* Clock period of the supply, clock high from 25% to 75%",
            f".param period={period_ns(vdd):g}n",
            f".param start={start_ns:g}n",
            "",
            "vsup  vdd 0 {vdd}",
            "vref  ref 0 {vdd}",
            "rref  ref 0 1meg",
            ""]


def control_head(saves, stop_ns, vdd, start_ns=START_NS):
    return [".control",
            "set num_threads=1",
            "save " + " ".join(saves),
            f"tran {TIME_STEP} {stop_ns:g}n uic",
            "let supply = v(ref)[0]",
            f"let start = {start_ns:g}n",
            f"let period = {period_ns(vdd):g}n",
            "let half = 0.5 * supply",
            "let low = 0.1 * supply",
            "let high = 0.9 * supply"]


def edge_time(name, node, level, number, edge, fraction=0.0):
    """First crossing of `node` through `level` on `edge` after cycle `number` starts."""
    return [f"let t_from = start + ({number} + {fraction}) * period"] + \
        measure(name, f"when v({node})=$&{level} td=$&t_from {edge}=1")


# ---------------------------------------------------------------------------
# Periphery: decode, latch, release and read energy
# ---------------------------------------------------------------------------

def periphery_netlist(macro_text):
    """The macro with its critical column replaced by a schematic column of
    one cell and 15 junction loads, as every other column is."""
    column = re.compile(r"^xcolumn15 .*?illum_column[ \t]*$", re.MULTILINE | re.DOTALL)
    replacement = ("xcolumn15 RBL15 WBL15 WBL14 DIN15 WEN PRE_N KEEP_N SEN LAT LAT_N DOUT15"
                   " RWL15 WWL15 VDD VSS illum_column_row15")
    text, count = column.subn(replacement, macro_text)
    text, heads = re.subn(r"^\.subckt illum_rf16x16\b", ".subckt model_periphery", text,
                          flags=re.MULTILINE)
    text, tails = re.subn(r"^\.ends illum_rf16x16\b", ".ends model_periphery", text,
                          flags=re.MULTILINE)
    if (count, heads, tails) != (1, 1, 1):
        raise ModelError("the macro netlist does not hold one critical column xcolumn15 "
                         "inside one illum_rf16x16")
    return text


PERIPHERY_CYCLES = [cycle(re=1, ra=FAR, wa=FAR, din=0xFFFF),
                    cycle(re=1, ra=FAR, wa=FAR, din=0xFFFF),
                    cycle(we=1, ra=FAR, wa=FAR, din=0xFFFF),
                    cycle(ra=FAR, wa=FAR, din=0xFFFF)]
READ_CYCLE, ENERGY_CYCLE, WRITE_CYCLE = 0, 1, 2

PERIPHERY_NAMES = ("decode_ns", "latch_ns", "lat_rise_ns", "precharge_v", "read_pj",
                   "release_rwl_ns", "release_lat_ns", "release_wwl_ns", "release_wen_ns")


def periphery_deck(header, netlist, subckt_text, vdd):
    out = banner("periphery.sp", "Decode, latch, release and read energy")
    out += includes(header, netlist, COLUMN_NETLIST)
    out += [subckt_text, ""]
    out += timing_lines(len(PERIPHERY_CYCLES), vdd)
    out += pin_sources(PERIPHERY_CYCLES)
    out += [""] + macro_instance("model_periphery")
    out += ["* Word 15 holds 0, so a read of it discharges all 16 read bitlines"]
    out += [cell_ic(macro_cell(FAR, bit), 0) for bit in range(BITS)]
    out += [""]

    stop = START_NS + len(PERIPHERY_CYCLES) * period_ns(vdd)
    out += control_head(["v(clk)", "v(xmacro.rwl15)", "v(xmacro.lat)", "v(xmacro.wwl15)",
                         "v(xmacro.wen)", "v(xmacro.rbl0)", "vsup#branch", "v(ref)"], stop, vdd)
    out += [f"let lat_low = {LAT_LOW} * supply",
            f"let lat_high = {LAT_HIGH} * supply"]

    # Read wordline and latch from the rising edge
    out += edge_time("t_clk", "clk", "half", READ_CYCLE, "rise")
    out += edge_time("t_rwl", "xmacro.rwl15", "half", READ_CYCLE, "rise")
    out += edge_time("t_lat", "xmacro.lat", "half", READ_CYCLE, "rise")
    out += edge_time("t_lat_low", "xmacro.lat", "lat_low", READ_CYCLE, "rise")
    out += edge_time("t_lat_high", "xmacro.lat", "lat_high", READ_CYCLE, "rise")
    out += report("decode_ns", "(t_rwl - t_clk) * 1e9")
    out += report("latch_ns", "(t_lat - t_clk) * 1e9")
    out += report("lat_rise_ns", "(t_lat_high - t_lat_low) * 1e9")

    # Release after the falling edge of a read
    out += edge_time("t_fall", "clk", "half", READ_CYCLE, "fall", 0.5)
    out += edge_time("t_rwl_off", "xmacro.rwl15", "low", READ_CYCLE, "fall", 0.5)
    out += edge_time("t_lat_off", "xmacro.lat", "low", READ_CYCLE, "fall", 0.5)
    out += report("release_rwl_ns", "(t_rwl_off - t_fall) * 1e9")
    out += report("release_lat_ns", "(t_lat_off - t_fall) * 1e9")

    # Precharge level as the second read's wordline rises
    out += edge_time("t_rwl2", "xmacro.rwl15", "half", ENERGY_CYCLE, "rise")
    out += measure("precharge_v", "find v(xmacro.rbl0) at=$&t_rwl2")
    out += report("precharge_v")

    # Energy from the second read's rising edge to the next, which holds the
    # restore of the bitlines that the first read discharged
    out += edge_time("t_e0", "clk", "half", ENERGY_CYCLE, "rise")
    out += edge_time("t_e1", "clk", "half", ENERGY_CYCLE + 1, "rise")
    out += measure("charge", "integ vsup#branch from=$&t_e0 to=$&t_e1")
    out += report("read_pj", "-charge * supply * 1e12")

    # Release after the falling edge of a write
    out += edge_time("t_wfall", "clk", "half", WRITE_CYCLE, "fall", 0.5)
    out += edge_time("t_wwl_off", "xmacro.wwl15", "low", WRITE_CYCLE, "fall", 0.5)
    out += edge_time("t_wen_off", "xmacro.wen", "low", WRITE_CYCLE, "fall", 0.5)
    out += report("release_wwl_ns", "(t_wwl_off - t_wfall) * 1e9")
    out += report("release_wen_ns", "(t_wen_off - t_wfall) * 1e9")
    out += [".endc", ".end", ""]
    return "\n".join(out)


# ---------------------------------------------------------------------------
# Decoders: address to predecoded lines, for the setup time
# ---------------------------------------------------------------------------

PREDECODED = ("lo0", "lo3", "hi0", "hi3")
DECODER_NAMES = tuple(f"{port}_{line}_{'on' if line.endswith('3') == up else 'off'}_ns"
                      for up in (True, False) for port in ("read", "write")
                      for line in PREDECODED)


def decoders_deck(header, netlist, vdd):
    """Both decoders with their clocks low, every address stepping from 0 to
    15 and back, so that each predecoded line of words 0 and 15 turns on and off."""
    start = 2.0
    out = banner("decoders.sp", "Address to predecoded lines")
    out += includes(header, netlist)
    out += timing_lines(3, vdd, start)
    for bit in range(4):
        out += source(f"a{bit}", cycle_pwl([0, 1, 0]))
    words = " ".join(f"wl{n}" for n in range(WORDS))
    wwords = " ".join(f"wwl{n}" for n in range(WORDS))
    out += ["vlow low 0 0",
            f"xread  a0 a1 a2 a3 low low {words} vdd vdd 0 illum_row_decoder",
            f"xwrite a0 a1 a2 a3 low low {wwords} vdd vdd 0 illum_write_decoder",
            ""]
    nodes = [f"v(x{port}.{line})" for port in ("read", "write") for line in PREDECODED]
    out += control_head(["v(a0)", "v(ref)"] + nodes, start + 3 * period_ns(vdd), vdd, start)
    for number, up in ((1, True), (2, False)):
        step = "up" if up else "down"
        out += [f"let t_from = start + {number} * period"]
        out += measure(f"t_a_{step}", "when v(a0)=$&half td=$&t_from cross=1")
        for port in ("read", "write"):
            for line in PREDECODED:
                on = line.endswith("3") == up
                name = f"{port}_{line}_{'on' if on else 'off'}_ns"
                out += measure(f"t_{name}", f"when v(x{port}.{line})=$&half td=$&t_from "
                               f"{'rise' if on else 'fall'}=1")
                out += report(name, f"(t_{name} - t_a_{step}) * 1e9")
    out += [".endc", ".end", ""]
    return "\n".join(out)


# ---------------------------------------------------------------------------
# Cell read current and sense trip
# ---------------------------------------------------------------------------

def cell_deck(header, netlist, vdd):
    """A stored 0 under a raised wordline while its bitline is pulled down
    from above VDD. A DC sweep is not used because the cell's floating
    node A and a bitline held at VDD let it flip at slow_cold, which a
    read that discharges its bitline within nanoseconds does not."""
    top = SWEEP_TOP * vdd
    ramp_at = CELL_SETTLE_NS
    stop = ramp_at + CELL_RAMP_NS
    out = banner("cell.sp", "Read current of a stored 0")
    out += includes(header, netlist)
    out += ["vsup  vdd 0 {vdd}",
            "vwbl  wbl 0 0",
            "vrwl  rwl 0 pwl(0 0 50p {vdd})",
            f"vrbl  rbl 0 pwl(0 {top:.6g} {ramp_at:g}n {top:.6g} {stop:g}n 0)",
            "xcell wbl rbl 0 rwl vdd 0 illum_cell13t",
            cell_ic("xcell.", 0),
            "",
            ".control",
            "set num_threads=1",
            "save v(rbl) i(vrbl) v(xcell.q)",
            f"tran 2p {stop:g}n uic",
            "wrdata cell_current.txt v(rbl) i(vrbl)"]
    out += measure("q_top", f"find v(xcell.q) at={ramp_at:g}n")
    out += report("q_top")
    out += [".endc", ".end", ""]
    return "\n".join(out)


def trip_deck(header, netlist, vdd):
    out = banner("trip.sp", "Trip point of the sense stage")
    out += includes(header, netlist)
    out += ["vsup  vdd 0 {vdd}",
            "vrbl  rbl 0 {vdd}",
            "xsense rbl vdd 0 vdd so dout vdd 0 illum_sense",
            "",
            ".control",
            "set num_threads=1",
            f"dc vrbl 0 {vdd:g} {SWEEP_STEP_V:g}"]
    out += measure("trip_v", f"when v(so)={vdd / 2:g} fall=1", "dc")
    out += report("trip_v")
    out += [".endc", ".end", ""]
    return "\n".join(out)


# ---------------------------------------------------------------------------
# Read bitline capacitance of the critical column, extracted slice
# ---------------------------------------------------------------------------

def column_deck(header, netlist, vdd, precharge_v, trip_v, read_ua):
    """The column with its precharge and keeper off and its sense footer on,
    discharged from the precharge level by the cell's read current."""
    top = precharge_v - SWING_FROM * (precharge_v - trip_v)
    estimate_ns = 100.0 * vdd / read_ua
    out = banner("column.sp", "Read bitline capacitance")
    out += includes(header, netlist, COLUMN_NETLIST)
    rows = " ".join(["low"] * WORDS)
    out += ["vsup  vdd 0 {vdd}",
            "vlow  low 0 0",
            f"iread rbl 0 {read_ua:.6g}u",
            "xcolumn rbl wbl low low low vdd vdd vdd low vdd dout",
            f"+ {rows}",
            f"+ {rows}",
            "+ vdd 0 illum_column",
            f"cdout dout 0 {DOUT_LOAD_FF}f",
            f".ic v(rbl)={precharge_v:.6g}"]
    for row in range(WORDS):
        prefix = f"xcolumn.xslice.xcell{row}_" if row < 4 else f"xcolumn.xcell{row}."
        out.append(cell_ic(prefix, 1))
    out += ["",
            ".control",
            "set num_threads=1",
            "save v(rbl)",
            f"tran 10p {estimate_ns:.4g}n uic"]
    out += measure("t_top", f"when v(rbl)={top:.6g} fall=1")
    out += measure("t_trip", f"when v(rbl)={trip_v:.6g} fall=1")
    out += report("c_rbl_ff", f"{read_ua:.6g}e-6 * (t_trip - t_top) / {top - trip_v:.6g} * 1e15")
    out += [".endc", ".end", ""]
    return "\n".join(out)


# ---------------------------------------------------------------------------
# Sense, latch and output delays, from a bitline ramp
# ---------------------------------------------------------------------------

def discharge(rows, c_ff, top, bottom, count=DISCHARGE_POINTS):
    """Bitline level against time, in (ns, V), as the swept cell current
    discharges c_ff from top to bottom."""
    if not top > bottom:
        raise ModelError(f"no discharge from {top:.4g} V down to {bottom:.4g} V")
    points = sorted((v, abs(i)) for v, i in rows if bottom - 1e-9 <= v <= top + 1e-9)
    if len(points) < 3 or points[0][0] > bottom + 0.01 or points[-1][0] < top - 0.01:
        raise ModelError(f"sweep does not cover {bottom:.4g} to {top:.4g} V")
    if min(current for _, current in points) <= 0:
        raise ModelError("no read current at some bitline level")
    wave = [(0.0, points[-1][0])]
    elapsed = 0.0
    for (v1, i1), (v0, i0) in zip(reversed(points), reversed(points[:-1])):
        # fF x V / A is 1e-15 s, so the step is scaled into ns
        elapsed += c_ff * (v1 - v0) * (1 / i0 + 1 / i1) / 2 * 1e-6
        wave.append((elapsed, v0))
    stride = max(1, math.ceil((len(wave) - 1) / count))
    kept = wave[::stride]
    if kept[-1] != wave[-1]:
        kept.append(wave[-1])
    return kept


def sense_deck(header, netlist, vdd, precharge_v, trip_v, wave, lat_rise_ns):
    """The drawn slice with its cells idle: the latch opens on a held 0 with
    the bitline precharged (a read of 1), then the bitline follows the
    cell's discharge of the column (a read of 0)."""
    period = period_ns(vdd)
    lat_at = 1.0
    lat_ramp = lat_rise_ns / (LAT_HIGH - LAT_LOW)
    ramp_at = lat_at + 0.25 * period
    stop = ramp_at + wave[-1][0] + 0.25 * period
    ramp = " ".join(f"{ramp_at + at:.6g}n {level:.6g}" for at, level in wave)
    out = banner("sense.sp", "Sense, latch and output delays")
    out += includes(header, netlist)
    out += ["vsup  vdd 0 {vdd}",
            "vref  ref 0 {vdd}",
            "rref  ref 0 1meg",
            "vlow  low 0 0"]
    out += [f"vrbl  rbl 0 pwl(0 {precharge_v:.6g}"]
    words = ramp.split()
    for index in range(0, len(words), 8):
        out.append("+ " + " ".join(words[index:index + 8]))
    out += ["+ )",
            f"vlat  lat 0 pwl(0 0 {lat_at:g}n 0 {lat_at + lat_ramp:.6g}n {{vdd}})",
            f"vlatn lat_n 0 pwl(0 {{vdd}} {lat_at:g}n {{vdd}} {lat_at + lat_ramp:.6g}n 0)",
            "xslice rbl wbl low low low low low low low low",
            "+ low low vdd low vdd lat lat_n dout vdd 0 illum_slice",
            f"cdout dout 0 {DOUT_LOAD_FF}f",
            f".ic v({SLICE_SENSE}x)={{vdd}} v({SLICE_SENSE}y)=0 v({SLICE_OUTPUT})=0 v(dout)=0"]
    out += [cell_ic(f"xslice.xcell{row}_", 1) for row in range(4)]
    out += ["",
            ".control",
            "set num_threads=1",
            "save v(rbl) v(lat) v(dout) v(ref)",
            f"tran 5p {stop:.6g}n uic",
            "let supply = v(ref)[0]",
            "let half = 0.5 * supply"]
    out += measure("t_lat", "when v(lat)=$&half rise=1")
    out += measure("t_rise", "when v(dout)=$&half rise=1")
    out += measure("t_trip", f"when v(rbl)={trip_v:.6g} fall=1")
    out += measure("t_fall", "when v(dout)=$&half fall=1")
    out += report("latch_rise_ns", "(t_rise - t_lat) * 1e9")
    out += report("sense_fall_ns", "(t_fall - t_trip) * 1e9")
    out += [".endc", ".end", ""]
    return "\n".join(out)


# ---------------------------------------------------------------------------
# Standby leakage per bit
# ---------------------------------------------------------------------------

def leakage_deck(header, netlist):
    """A stored 0, a stored 1 and one column's periphery, each on its own
    supply, with their bitlines floating as while the macro is idle. The
    floating nodes settle over milliseconds and defeat an operating point
    at slow_cold, so the run is a long transient from the standby levels."""
    out = banner("leakage.sp", "Standby leakage of a cell and a column")
    out += includes(header, netlist)
    out += ["vsup0 vdd0 0 {vdd}",
            "vsup1 vdd1 0 {vdd}",
            "vsupc vddc 0 {vdd}",
            "vlow  low 0 0",
            "xzero wbl0 rbl0 low low vdd0 0 illum_cell13t",
            "xone  wbl1 rbl1 low low vdd1 0 illum_cell13t",
            "xprecharge rblc vddc vddc so vddc 0 illum_precharge",
            "xsense rblc low low vddc so dout vddc 0 illum_sense",
            "xdriver low low wblc vddc 0 illum_wbl_driver",
            cell_ic("xzero.", 0),
            cell_ic("xone.", 1),
            ".ic v(xsense.x)=0 v(xsense.y)={vdd} v(so)=0 v(dout)={vdd}",
            "",
            ".control",
            "set num_threads=1",
            "save vsup0#branch vsup1#branch vsupc#branch v(xzero.q) v(xone.q)",
            f"tran 10n {LEAKAGE_S:g} 0 {LEAKAGE_S / 400:g} uic",
            f"let late = {0.75 * LEAKAGE_S:g}",
            f"let stop = {LEAKAGE_S:g}"]
    for name, supply in (("zero_na", "vsup0"), ("one_na", "vsup1"), ("column_na", "vsupc")):
        out += measure(f"{name}_a", f"avg {supply}#branch from=$&late to=$&stop")
        out += report(name, f"-{name}_a * 1e9")
    out += measure("q_zero", "find v(xzero.q) at=$&stop")
    out += measure("q_one", "find v(xone.q) at=$&stop")
    out += report("q_zero")
    out += report("q_one")
    out += [".endc", ".end", ""]
    return "\n".join(out)


# ---------------------------------------------------------------------------
# Write of 1 into word 0 of column 15, a drawn cell of the extracted slice
# ---------------------------------------------------------------------------

WRITE_CYCLES = [cycle(), cycle(we=1, wa=DRAWN_WORD, din=0xFFFF), cycle()]


def write_deck(header, netlist, vdd):
    """CLK to Q within 10% of VDD for a write of 1 over 0. A drawn cell
    writes more slowly than a schematic one, so the model takes its time."""
    written = macro_cell(DRAWN_WORD, FAR)
    out = banner("write.sp", "Write of 1 into a drawn cell")
    out += includes(header, netlist, COLUMN_NETLIST, MACRO_NETLIST)
    out += timing_lines(len(WRITE_CYCLES), vdd)
    out += pin_sources(WRITE_CYCLES)
    out += [""] + macro_instance()
    out += [cell_ic(macro_cell(word, FAR), 0) for word in range(WORDS)]
    out += [cell_ic(macro_cell(FAR, bit), 0) for bit in range(BITS - 1)]
    out += [""]
    stop = START_NS + len(WRITE_CYCLES) * period_ns(vdd)
    out += control_head(["v(clk)", f"v({written}q)", "v(ref)"], stop, vdd)
    out += edge_time("t_wclk", "clk", "half", 1, "rise")
    out += edge_time("t_q", f"{written}q", "high", 1, "rise")
    out += report("write_ns", "(t_q - t_wclk) * 1e9")
    out += [".endc", ".end", ""]
    return "\n".join(out)


# ---------------------------------------------------------------------------
# Transistor read access of the macro, extracted slice in column 15
# ---------------------------------------------------------------------------

ACCESS_CYCLES = [cycle(), cycle(re=1, ra=READ_ONE_WORD), cycle(re=1, ra=READ_ZERO_WORD),
                 cycle(re=1, ra=READ_LAST_WORD)]
ACCESS_READS = ((1, READ_ONE_WORD, 1), (2, READ_ZERO_WORD, 0), (3, READ_LAST_WORD, 1))
ACCESS_NAMES = ("read0_ns", "read1_ns", "misses")


def access_deck(header, netlist, vdd):
    """Column 15 reads 1, 0 and 1 from words 14, 15 and 12, as the first
    three reads of the read bench."""
    stored = {word: 1 for word in range(WORDS)}
    stored.update({FAR: 0, 13: 0, 11: 0})
    out = banner("access.sp", "Read access of column 15")
    out += includes(header, netlist, COLUMN_NETLIST, MACRO_NETLIST)
    out += timing_lines(len(ACCESS_CYCLES), vdd)
    out += pin_sources(ACCESS_CYCLES)
    out += [""] + macro_instance()
    out += [cell_ic(macro_cell(word, FAR), stored[word]) for word in range(WORDS)]
    out += [cell_ic(macro_cell(FAR, bit), 0) for bit in range(BITS - 1)]
    out += [""]
    stop = START_NS + len(ACCESS_CYCLES) * period_ns(vdd)
    out += control_head(["v(dout15)", "v(xmacro.lat)", "v(clk)", "v(ref)"] +
                        [f"v(xmacro.rwl{word})" for _, word, _ in ACCESS_READS], stop, vdd)
    out += ["let misses = 0"]
    for number, word, value in ACCESS_READS:
        out += [f"let t_end = start + ({number} + 0.95) * period",
                "let level = half",
                "meas tran level find v(dout15) at=$&t_end",
                f"let misses = misses + (level {'lt high' if value else 'gt low'})"]
    for name, (number, word, value) in (("read0_ns", ACCESS_READS[1]),
                                        ("read1_ns", ACCESS_READS[2])):
        out += edge_time("t_wl", f"xmacro.rwl{word}", "half", number, "rise")
        out += edge_time("t_lat", "xmacro.lat", "half", number, "rise")
        out += edge_time("t_dout", "dout15", "half", number, "rise" if value else "fall")
        out += ["let t_opened = t_wl",
                "if t_lat > t_wl",
                "  let t_opened = t_lat",
                "end"]
        out += report(name, "(t_dout - t_opened) * 1e9")
    out += report("misses")
    out += [".endc", ".end", ""]
    return "\n".join(out)


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

def run_ngspice(workdir, name, text, names):
    deck = workdir / name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=environment,
                                text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except OSError as problem:
        raise ModelError(f"ngspice did not start: {problem}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    check_output(result.stdout, name)
    return parse_measures(result.stdout, names, name)


# ---------------------------------------------------------------------------
# The model in Icarus
# ---------------------------------------------------------------------------

def model_bench(parameters, vdd):
    """Testbench of the model through the access deck's cycles, printing the
    read of 0 and the read of 1 as the read bench times them."""
    period = period_ns(vdd)
    stored = {word: 0xFFFF for word in range(WORDS)}
    stored.update({FAR: 0x0000, 13: 0x7FFF, 11: 0x7FFF})
    overrides = ",\n".join(f"        .{name}({parameters[name]:.9g})" for name in PARAMETERS)
    preload = "\n".join(f"        dut.mem[{word}] = 16'h{stored[word]:04x};" for word in range(WORDS))
    reads = "\n".join(f"        read_cycle({word});" for _, word, _ in ACCESS_READS)
    return f"""// model_tb.sv  Written by illum/model.py for one run.
`timescale 1ns / 1ps

module model_tb;
    logic        CLK = 0;
    logic [3:0]  RA = 0;
    logic        RE = 0;
    logic [3:0]  WA = 0;
    logic        WE = 0;
    logic [15:0] DIN = 0;
    logic [15:0] DOUT;
    realtime     read0_ns = -1;
    realtime     read1_ns = -1;
    integer      errors = 0;

    illum_rf16x16 #(
{overrides}
    ) dut (.CLK(CLK), .RA(RA), .RE(RE), .WA(WA), .WE(WE), .DIN(DIN), .DOUT(DOUT));

    function automatic realtime opened();
        opened = (dut.rwl_time > dut.latch_time) ? dut.rwl_time : dut.latch_time;
    endfunction

    always @(DOUT[15]) begin
        if (DOUT[15] === 1'b0) read0_ns = $realtime - opened();
        if (DOUT[15] === 1'b1) read1_ns = $realtime - opened();
    end

    task automatic read_cycle(input logic [3:0] word);
        RE = 1;
        RA = word;
        #({0.25 * period:g}) CLK = 1;
        #({0.5 * period:g}) CLK = 0;
        #({0.2 * period:g});
        if (DOUT !== dut.mem[word]) errors = errors + 1;
        #({0.05 * period:g});
    endtask

    initial begin
{preload}
        #({period:g});
{reads}
        RE = 0;
        #({period:g});
        $display("{TAG} model_read0_ns %.6f", read0_ns);
        $display("{TAG} model_read1_ns %.6f", read1_ns);
        $display("{TAG} model_errors %0d", errors);
        $display("{TAG} model_hold_violations %0d", dut.hold_violations);
        $finish;
    end
endmodule
"""


MODEL_NAMES = ("model_read0_ns", "model_read1_ns", "model_errors", "model_hold_violations")


def run_icarus(workdir, parameters, vdd, model=MODEL_SV):
    bench = workdir / "model_tb.sv"
    bench.write_text(model_bench(parameters, vdd))
    binary = workdir / "model_tb.vvp"
    log = workdir / "model_tb.log"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model), str(bench)],
                                  text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            log.write_text(compiled.stdout)
            raise ModelError(f"iverilog failed: {compiled.stdout.strip()}")
        result = subprocess.run(["vvp", "-n", str(binary)], cwd=workdir, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except OSError as problem:
        raise ModelError(f"Icarus did not start: {problem}") from None
    log.write_text(compiled.stdout + result.stdout)
    if result.returncode != 0:
        raise ModelError(f"vvp exited with {result.returncode}, see {log}")
    return parse_measures(result.stdout, MODEL_NAMES, "model_tb.sv")


# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    parameters: dict
    model: tuple
    transistors: tuple
    notes: dict


def derive(periphery, decoders, trip, cell_rows, column, sense, leakage, write):
    """Model parameters from the block measurements."""
    release = max(periphery[name] for name in
                  ("release_rwl_ns", "release_lat_ns", "release_wwl_ns", "release_wen_ns"))
    return {
        "T_DECODE_NS":     periphery["decode_ns"],
        "T_LATCH_NS":      periphery["latch_ns"],
        "C_RBL_FF":        column["c_rbl_ff"],
        "V_PRECHARGE_V":   periphery["precharge_v"],
        "V_TRIP_V":        trip["trip_v"],
        "I_READ_UA":       effective_current(cell_rows, trip["trip_v"],
                                             periphery["precharge_v"]) * 1e6,
        "T_SENSE_FALL_NS": sense["sense_fall_ns"],
        "T_LATCH_RISE_NS": sense["latch_rise_ns"],
        "T_WRITE_NS":      write["write_ns"],
        "LEAK_BIT_NA":     (leakage["zero_na"] + leakage["one_na"]) / 2 + leakage["column_na"] / WORDS,
        "E_READ_PJ":       periphery["read_pj"],
        "T_SETUP_NS":      max(decoders[name] for name in DECODER_NAMES),
        "T_HOLD_NS":       release,
    }


def check_parameters(parameters, vdd):
    for name in PARAMETERS:
        value = parameters[name]
        if not math.isfinite(value):
            raise ModelError(f"{name} is not a number")
    for name in ("T_DECODE_NS", "T_LATCH_NS", "C_RBL_FF", "I_READ_UA", "T_SENSE_FALL_NS",
                 "T_LATCH_RISE_NS", "T_WRITE_NS", "LEAK_BIT_NA", "E_READ_PJ", "T_SETUP_NS"):
        if not parameters[name] > 0:
            raise ModelError(f"{name} = {parameters[name]:.4g} is not above 0")
    if not 0 < parameters["V_TRIP_V"] < parameters["V_PRECHARGE_V"] <= SWEEP_TOP * vdd:
        raise ModelError(f"trip {parameters['V_TRIP_V']:.4g} V and precharge "
                         f"{parameters['V_PRECHARGE_V']:.4g} V do not leave a swing below {vdd:g} V")


def run(environment, log=sys.stderr):
    try:
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        workdir = Path(environment["SIGNOFF_DIR"])
        vdd = float(environment["SIGNOFF_VDD"])
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set; run this as a signoff command bench") from None

    cells = Path(netlist).read_text()
    for cell in CELLS:
        if not re.search(rf"^\.subckt\s+{cell}\s", cells, re.MULTILINE | re.IGNORECASE):
            raise ModelError(f"{cell} is not in {netlist}")

    def step(name, text, names):
        started = time_now()
        values = run_ngspice(workdir, name, text, names)
        print(f"{name:<14} {time_now() - started:6.1f} s  " +
              "  ".join(f"{key} {value:.5g}" for key, value in values.items()), file=log)
        return values

    decoders = step("decoders.sp", decoders_deck(header, netlist, vdd), DECODER_NAMES)
    trip = step("trip.sp", trip_deck(header, netlist, vdd), ("trip_v",))
    step("cell.sp", cell_deck(header, netlist, vdd), ("q_top",))
    cell_rows = parse_ramp((workdir / "cell_current.txt").read_text(), "cell_current.txt",
                           CELL_SETTLE_NS * 1e-9)
    leakage = step("leakage.sp", leakage_deck(header, netlist),
                   ("zero_na", "one_na", "column_na", "q_zero", "q_one"))
    if not (leakage["q_zero"] < 0.1 * vdd and leakage["q_one"] > 0.9 * vdd):
        raise ModelError(f"the standby cells lost their data (Q {leakage['q_zero']:.3g} V "
                         f"and {leakage['q_one']:.3g} V)")
    periphery = step("periphery.sp",
                     periphery_deck(header, netlist,
                                    periphery_netlist(MACRO_NETLIST.read_text()), vdd),
                     PERIPHERY_NAMES)
    read_ua = effective_current(cell_rows, trip["trip_v"], periphery["precharge_v"]) * 1e6
    column = step("column.sp",
                  column_deck(header, netlist, vdd, periphery["precharge_v"], trip["trip_v"],
                              read_ua),
                  ("c_rbl_ff",))
    wave = discharge(cell_rows, column["c_rbl_ff"], periphery["precharge_v"], DISCHARGE_END * vdd)
    sense = step("sense.sp",
                 sense_deck(header, netlist, vdd, periphery["precharge_v"], trip["trip_v"], wave,
                            periphery["lat_rise_ns"]),
                 ("latch_rise_ns", "sense_fall_ns"))
    write = step("write.sp", write_deck(header, netlist, vdd), ("write_ns",))
    parameters = derive(periphery, decoders, trip, cell_rows, column, sense, leakage, write)
    check_parameters(parameters, vdd)

    model = run_icarus(workdir, parameters, vdd)
    if model["model_errors"] != 0:
        raise ModelError(f"the model read {model['model_errors']:g} words wrong")
    expected = model_access(parameters)
    simulated = (model["model_read0_ns"], model["model_read1_ns"])
    for name, value, equation in zip(("read of 0", "read of 1"), simulated, expected):
        if abs(value - equation) > 0.005:
            raise ModelError(f"the model's {name} is {value:.4f} ns in Icarus against "
                             f"{equation:.4f} ns from its equation")

    access = step("access.sp", access_deck(header, netlist, vdd), ACCESS_NAMES)
    if access["misses"] != 0:
        raise ModelError(f"the transistor macro read {access['misses']:g} words wrong")
    transistors = (access["read0_ns"], access["read1_ns"])
    notes = {"bitline_ns": bitline_ns(parameters),
             "model_hold_violations": model["model_hold_violations"]}
    return Result(parameters, simulated, transistors, notes)


def time_now():
    return os.times().elapsed


def figure_lines(result):
    edges = [("read0", result.model[0], result.transistors[0]),
             ("read1", result.model[1], result.transistors[1])]
    worst = worse(*edges)
    lines = [f"agreement_pct = {error_pct(worst):.2f}",
             f"agreement_edge = {0 if worst[0] == 'read0' else 1}"]
    for name, model, transistors in edges:
        lines += [f"{name}_model_ns = {model:.4f}",
                  f"{name}_transistor_ns = {transistors:.4f}"]
    lines.append(f"bitline_ns = {result.notes['bitline_ns']:.4f}")
    for name in PARAMETERS:
        lines.append(f"{name} = {result.parameters[name]:.6g}")
    return lines


def main():
    try:
        lines = figure_lines(run(os.environ))
    except ModelError as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
