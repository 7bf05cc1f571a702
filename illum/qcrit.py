# ---------------------------------------------------------------------------
# qcrit.py                 Critical-charge bisection of the 13T and 6T cells
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# ---------------------------------------------------------------------------
# Search settings
# ---------------------------------------------------------------------------

LOWER_FC      = 0.0
UPPER_FC      = 200.0
RESOLUTION_FC = 0.1
MAX_STEPS     = 40

RISE_S        = 10e-12
FALL_S        = 100e-12
STRIKE_S      = 1e-9
PACE_S        = 10e-12
PACE_UNTIL_S  = 6e-9

# Settling windows after the strike, each tried when the last left Q undecided
WINDOWS_S     = (2e-6, 20e-6, 200e-6, 2e-3, 20e-3)

# Levels as shares of VDD
PRE_TOLERANCE    = 0.1
RAIL_TOLERANCE   = 0.1
STATIC_TOLERANCE = 0.05

# Injected charge against the request
CHARGE_TOLERANCE    = 0.02
CHARGE_TOLERANCE_FC = 0.02

SENTINEL = 1e99

STEP_TAG = "qcrit_step"


class QcritError(RuntimeError):
    pass


class Undecided(QcritError):
    pass


# ---------------------------------------------------------------------------
# Searched cases
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    name: str
    cell: str
    stored: int

    @property
    def instance(self):
        return f"x{self.name}"

    @property
    def source(self):
        return f"istrike_{self.name}"

    @property
    def parameter(self):
        return f"strike_{self.name}"

    @property
    def node(self):
        return f"{self.instance}.q"

    @property
    def complements(self):
        names = ("qb1", "qb2") if self.cell == "illum_cell13t" else ("qb",)
        return tuple(f"{self.instance}.{name}" for name in names)


CASES = (
    Case("cell13_one",  "illum_cell13t",    1),
    Case("cell13_zero", "illum_cell13t",    0),
    Case("cell6_one",   "illum_cell6t_ref", 1),
    Case("cell6_zero",  "illum_cell6t_ref", 0),
)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def _nodesets(case):
    q, qbar = ("{vdd}", "0") if case.stored else ("0", "{vdd}")
    if case.cell == "illum_cell13t":
        levels = {"q": q, "qb1": qbar, "qb2": qbar, "a": q, "b": q}
    else:
        levels = {"q": q, "qb": qbar}
    return " ".join(f"v({case.instance}.{node})={value}"
                    for node, value in levels.items())


def _cell_lines(case):
    name, inst = case.name, case.instance
    if case.cell == "illum_cell13t":
        lines = [
            f"rwbl_{name}  line_high wbl_{name} 1k",
            f"rrbl_{name}  line_high rbl_{name} 1k",
            f"rwwl_{name}  line_low  wwl_{name} 1k",
            f"rrwl_{name}  line_low  rwl_{name} 1k",
            f"{inst} wbl_{name} rbl_{name} wwl_{name} rwl_{name} vdd 0 illum_cell13t",
        ]
    else:
        lines = [
            f"rbl_{name}   line_high bl_{name}  1k",
            f"rblb_{name}  line_high blb_{name} 1k",
            f"rwl_{name}   line_low  wl_{name}  1k",
            f"{inst} bl_{name} blb_{name} wl_{name} vdd 0 illum_cell6t_ref",
        ]

    # A stored 1 loses charge from Q to VSS, a stored 0 gains it
    amplitude = f"{{{case.parameter}*1e-15/(tfall-trise)}}"
    shape = f"exp(0 {amplitude} {{tstrike}} {{trise}} {{tstrike}} {{tfall}})"
    if case.stored == 1:
        lines.append(f"{case.source} {case.node} 0 {shape}")
    else:
        lines.append(f"{case.source} 0 {case.node} {shape}")

    lines.append(f".nodeset {_nodesets(case)}")
    return lines


def deck_text(header, netlist, cases=CASES):
    rule = "* " + "-" * 75
    lines = [
        "* qcrit.sp  Critical charge at Q of the 13T and 6T cells",
        rule,
        "* qcrit.sp                 Critical charge of the 13T and 6T cells",
        rule,
        "",
        f".include {header}",
        f".include {netlist}",
        "",
        f".param trise={RISE_S:g} tfall={FALL_S:g} tstrike={STRIKE_S:g}",
        ".param " + " ".join(f"{case.parameter}=0" for case in cases),
        "",
        "* At -40 C the standby point takes more than the default 100 Newton",
        "* iterations, and the gmin stepping that ngspice falls back on can settle",
        "* a stored 1 of the 13T cell in its other state.",
        ".options itl1=1000",
        "",
        rule,
        "* Supplies and idle lines",
        rule,
        "vsup   vdd       0 {vdd}",
        "vhigh  line_high 0 {vdd}",
        "vlow   line_low  0 0",
    ]

    lines += [
        "",
        rule,
        "* Cells at their standby operating point",
        rule,
        "* Each starts from the operating point that its nodesets select, so",
        "* the floating nodes sit at their leakage balance.",
    ]
    for case in cases:
        lines.append("")
        lines += _cell_lines(case)

    lines += [
        "",
        rule,
        "* Solver pacing",
        rule,
        "* A corner every 10 ps holds the time step fine through the strike,",
        "* so the long settling window can run with a coarse maximum step.",
        "* The source drives only its own resistor.",
    ]
    corners = []
    count = round((PACE_UNTIL_S - (STRIKE_S - 0.1e-9)) / PACE_S)
    for index in range(count + 1):
        corners.append(f"{STRIKE_S - 0.1e-9 + index * PACE_S:.6g} {index % 2}")
    lines.append("vpace  pace 0 pwl(0 0")
    for start in range(0, len(corners), 8):
        lines.append("+ " + " ".join(corners[start:start + 8]))
    lines += ["+ )", "rpace  pace 0 1meg"]

    saved = []
    for case in cases:
        saved += [f"v({node})" for node in (case.node, *case.complements)]
        saved.append(f"@{case.source}[current]")
    lines += ["", ".save " + " ".join(saved)]
    lines += ["", ".end", ""]
    return "\n".join(lines)


def step_commands(step, charges, window, cases=CASES):
    """ngspice commands for one run with the given charge per case, in fC."""
    end = STRIKE_S + window
    stop = end + 1e-9
    lines = [f"alterparam {case.parameter}={charges.get(case.name, 0.0):.6g}"
             for case in cases]
    lines += ["reset", f"tran {PACE_S:.6g} {stop:.6g} 0 {window / 1000:.6g}"]

    def measure(name, how):
        lines.append(f"let {name} = {SENTINEL:g}")
        lines.append(f"meas tran {name} {how}")
        return f"$&{name}"

    for case in cases:
        q = f"v({case.node})"
        values = [
            measure(f"before_{case.name}", f"find {q} at={STRIKE_S - 0.1e-9:.6g}"),
            measure(f"check_{case.name}",  f"find {q} at={STRIKE_S + window / 2:.6g}"),
            measure(f"end_{case.name}",    f"find {q} at={end:.6g}"),
            measure(f"charge_{case.name}", f"integ @{case.source}[current] from=0 to={end:.6g}"),
        ]
        for index, node in enumerate(case.complements):
            values.append(measure(f"bar{index}_{case.name}", f"find v({node}) at={end:.6g}"))
        lines.append(f'echo "{STEP_TAG} {step} {case.name} {" ".join(values)}"')
    return lines


# ---------------------------------------------------------------------------
# Step lines
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Levels:
    before: float
    check: float
    end: float
    charge_fc: float
    complements: tuple = ()


_STEP_LINE = re.compile(rf"^{STEP_TAG}\s+(\d+)\s+(\w+)((?:\s+\S+)+)\s*$")

_ERROR_WORDS = re.compile(
    r"error|failed|too small|abort|singular|no such|not found|cannot|can't",
    re.IGNORECASE)


def check_output(text):
    """Raise on any ngspice complaint; prompt lines only echo commands."""
    for line in text.splitlines():
        if line.startswith("ngspice ") and "->" in line:
            continue
        if _ERROR_WORDS.search(line):
            raise QcritError(f"ngspice reported: {line.strip()}")


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise QcritError(f"unreadable number {text!r} in: {line}") from None
    if not math.isfinite(value) or abs(value) >= SENTINEL / 10:
        raise QcritError(f"measure failed (value {text}) in: {line}")
    return value


def parse_step(text, step, expected):
    """Levels of every case from one run's output.

    expected maps each case name to the number of complement levels that
    its step line carries after Q's before, check, end and charge.
    """
    found = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith(STEP_TAG):
            continue
        match = _STEP_LINE.match(line)
        if not match:
            raise QcritError(f"garbled step line: {line}")
        index, name = int(match.group(1)), match.group(2)
        if index != step:
            raise QcritError(f"step line of step {index} in step {step}: {line}")
        if name not in expected:
            raise QcritError(f"step line of unknown case {name}: {line}")
        if name in found:
            raise QcritError(f"two step lines for {name} in step {step}")
        fields = match.group(3).split()
        if len(fields) != 4 + expected[name]:
            raise QcritError(f"{len(fields)} values where {4 + expected[name]} belong: {line}")
        numbers = [_number(field, line) for field in fields]
        found[name] = Levels(numbers[0], numbers[1], numbers[2], numbers[3] * 1e15,
                             tuple(numbers[4:]))
    missing = [name for name in expected if name not in found]
    if missing:
        raise QcritError(f"no step line for {', '.join(missing)} in step {step}")
    return found


# ---------------------------------------------------------------------------
# Decision
# ---------------------------------------------------------------------------

def flipped(levels, stored, vdd, charge_fc):
    """Whether Q left its stored value, judged once the cell has settled."""
    start = vdd if stored else 0.0
    if abs(levels.before - start) > PRE_TOLERANCE * vdd:
        raise QcritError(f"Q at {levels.before:.4g} V before the strike, "
                         f"not at its stored {start:.4g} V")

    allowed = CHARGE_TOLERANCE * charge_fc + CHARGE_TOLERANCE_FC
    if abs(levels.charge_fc - charge_fc) > allowed:
        raise QcritError(f"injected {levels.charge_fc:.4g} fC for a request "
                         f"of {charge_fc:.4g} fC")

    # A struck cell can sit degraded for microseconds, or milliseconds when cold
    if abs(levels.end - levels.check) > STATIC_TOLERANCE * vdd:
        raise Undecided(f"Q still moving ({levels.check:.4g} V to {levels.end:.4g} V)")
    near_rail = min(abs(levels.end), abs(levels.end - vdd))
    if near_rail > RAIL_TOLERANCE * vdd:
        raise Undecided(f"Q at {levels.end:.4g} V, at neither rail")
    high = levels.end > vdd / 2
    for level in levels.complements:
        if (level > vdd / 2) == high:
            raise Undecided(f"Q at {levels.end:.4g} V with its complement "
                            f"still at {level:.4g} V")

    return high != bool(stored)


def judge(levels, charges, cases, vdd):
    """Flip of every case that was struck; an undecided one names itself."""
    upsets = {}
    for name, charge in charges.items():
        try:
            upsets[name] = flipped(levels[name], cases[name].stored, vdd, charge)
        except Undecided as problem:
            raise Undecided(f"{name} at {charge:.3f} fC: {problem}") from None
    return upsets


# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Charge:
    fc: float
    bound: bool = False


class Bisection:
    """Charge interval with an unflipped lower and a flipped upper end."""

    def __init__(self, low, high, resolution):
        if not high > low or not resolution > 0:
            raise ValueError("bisection needs low < high and a resolution above 0")
        self.low, self.high = low, high
        self.resolution = resolution
        self.steps = max(0, math.ceil(math.log2((high - low) / resolution)))
        if self.steps > MAX_STEPS:
            raise ValueError(f"{self.steps} steps exceed the limit of {MAX_STEPS}")
        self.taken = 0

    @property
    def done(self):
        return self.taken >= self.steps

    @property
    def probe(self):
        return (self.low + self.high) / 2

    def update(self, upset):
        if self.done:
            raise ValueError("bisection already finished")
        if upset:
            self.high = self.probe
        else:
            self.low = self.probe
        self.taken += 1

    @property
    def result(self):
        return Charge(self.probe)


def search(decide, names, low=LOWER_FC, high=UPPER_FC, resolution=RESOLUTION_FC):
    """Critical charge of every name, bisected in lockstep.

    decide takes {name: charge} and returns {name: flipped}, one simulation
    a call. A name that keeps its value at the upper bound gets the bound.
    """
    names = list(names)

    at_low = decide({name: low for name in names})
    upset_low = [name for name in names if at_low[name]]
    if upset_low:
        raise QcritError(f"{', '.join(upset_low)} flipped at the lower bound "
                         f"of {low:g} fC")

    at_high = decide({name: high for name in names})
    results = {name: Charge(high, bound=True) for name in names if not at_high[name]}
    active = {name: Bisection(low, high, resolution) for name in names if at_high[name]}

    while active:
        decided = decide({name: part.probe for name, part in active.items()})
        for name in list(active):
            active[name].update(decided[name])
            if active[name].done:
                results[name] = active.pop(name).result
    return {name: results[name] for name in names}


def bisect(decide, low=LOWER_FC, high=UPPER_FC, resolution=RESOLUTION_FC):
    """Critical charge of one case; decide takes a charge and returns flipped."""
    result = search(lambda charges: {key: decide(value) for key, value in charges.items()},
                    ["case"], low, high, resolution)
    return result["case"]


def worst(first, second):
    """The smaller critical charge, a bound only if the smaller one is."""
    if first.fc < second.fc:
        return first
    if second.fc < first.fc:
        return second
    return Charge(first.fc, first.bound and second.bound)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figure_lines(cell13, cell6):
    """Printed figures, with notes for any charge that is only a bound."""
    if cell6.bound:
        raise QcritError(f"the 6T cell kept its value at {cell6.fc:g} fC, "
                         f"so the ratio has no reference")
    if cell6.fc <= 0:
        raise QcritError("the 6T critical charge is not above 0 fC")
    ratio = cell13.fc / cell6.fc
    lines = []
    if cell13.bound:
        lines.append(f"note: the 13T cell kept its value at the {cell13.fc:g} fC "
                     f"upper bound, so qcrit13_fc and ratio are lower bounds")
    lines += [
        f"qcrit13_fc = {cell13.fc:.2f}",
        f"qcrit6_fc = {cell6.fc:.2f}",
        f"ratio = {ratio:.3f}",
    ]
    return lines


# ---------------------------------------------------------------------------
# ngspice session
# ---------------------------------------------------------------------------

class Ngspice:
    """One interactive ngspice process, fed through a pipe."""

    def __init__(self, deck, workdir, transcript):
        self.count = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", str(deck)], cwd=workdir, text=True, bufsize=1,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as problem:
            raise QcritError(f"ngspice did not start: {problem}") from None
        self.transcript = open(transcript, "w")
        try:
            check_output(self.command([]))
        except BaseException:
            self.kill()
            raise

    def command(self, lines):
        self.count += 1
        marker = f"qcrit_done {self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise QcritError(f"ngspice ended early (exit {self.process.wait()})") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.transcript.write("".join(output))
                raise QcritError(f"ngspice ended early (exit {self.process.wait()})")
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        self.transcript.write(text)
        self.transcript.flush()
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        rest = self.process.stdout.read()
        self.transcript.write(rest)
        self.transcript.close()
        code = self.process.wait()
        if code != 0:
            raise QcritError(f"ngspice exited with {code}")

    def kill(self):
        self.process.kill()
        self.process.wait()
        self.transcript.close()


def run(environment, log=sys.stderr):
    try:
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        workdir = Path(environment["SIGNOFF_DIR"])
        vdd = float(environment["SIGNOFF_VDD"])
    except KeyError as missing:
        raise QcritError(f"{missing.args[0]} is not set; run this as a signoff command bench") from None

    cells = Path(netlist).read_text()
    for cell in {case.cell for case in CASES}:
        if not re.search(rf"^\.subckt\s+{cell}\s", cells, re.MULTILINE | re.IGNORECASE):
            raise QcritError(f"{cell} is not in {netlist}")

    deck = workdir / "qcrit.sp"
    deck.write_text(deck_text(header, netlist))
    session = Ngspice(deck, workdir, workdir / "qcrit.log")
    by_name = {case.name: case for case in CASES}
    expected = {case.name: len(case.complements) for case in CASES}
    runs = []

    def decide(charges):
        for window in WINDOWS_S:
            step = len(runs)
            runs.append(charges)
            output = session.command(step_commands(step, charges, window))
            check_output(output)
            levels = parse_step(output, step, expected)
            try:
                upsets = judge(levels, charges, by_name, vdd)
            except Undecided as problem:
                print(f"step {step:2d}  undecided after {window * 1e6:g} us, {problem}",
                      file=log)
                continue
            for name, charge in charges.items():
                print(f"step {step:2d}  {name:<12} {charge:8.3f} fC  "
                      f"Q {levels[name].before:.4f} V before, "
                      f"{levels[name].end:.4f} V after {window * 1e6:g} us, "
                      f"{'flipped' if upsets[name] else 'held'}", file=log)
            return upsets
        raise QcritError(f"cell still undecided after {WINDOWS_S[-1] * 1e6:g} us "
                         f"at step {len(runs) - 1}")

    try:
        results = search(decide, list(by_name))
    except BaseException:
        session.kill()
        raise
    session.close()

    for name, charge in results.items():
        relation = "at least " if charge.bound else ""
        print(f"{name:<12} critical charge {relation}{charge.fc:.2f} fC", file=log)
    cell13 = worst(results["cell13_one"], results["cell13_zero"])
    cell6 = worst(results["cell6_one"], results["cell6_zero"])
    return figure_lines(cell13, cell6)


def main():
    try:
        lines = run(os.environ)
    except QcritError as problem:
        print(f"qcrit: {problem}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
