# ---------------------------------------------------------------------------
# bist.py                  Logic benches of the march C- self-test
# ---------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CONTROLLER  = ROOT / "rtl" / "illum_bist.sv"
MODEL       = ROOT / "model" / "illum_rf16x16.sv"
BENCH       = ROOT / "benches" / "bist_tb.sv"
RESET_BENCH = ROOT / "benches" / "bist_reset_tb.sv"

# ---------------------------------------------------------------------------
# Expected cases and checks
# ---------------------------------------------------------------------------

CASES = {
    "clean_early":         "clean",
    "clean_late":          "clean",
    "stuck0_word0_bit3":   "stuck_at",
    "stuck1_word0_bit15":  "stuck_at",
    "stuck0_word15_bit0":  "stuck_at",
    "stuck1_word15_bit12": "stuck_at",
    "rise_forces1_2to9":   "coupling",
    "fall_inverts_6to14":  "coupling",
    "rise_forces1_13to4":  "coupling",
    "rise_forces0_11to1":  "coupling",
}

CLEAN_CHECKS = ("done_in_time", "pass", "reads", "writes", "collisions", "known_reads", "contents")

RESET_SAMPLES = ("asserted", "held", "released")

END_MARK = "end of bench"


class BistError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    kind: str
    outcome: str
    line: str
    fields: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def _integer(text, what):
    try:
        return int(text)
    except ValueError:
        raise BistError(f"unreadable {what}: {text!r}") from None


def _pairs(words, line):
    if len(words) % 2:
        raise BistError(f"unparsed line: {line}")
    return dict(zip(words[0::2], words[1::2]))


def parse_bench(text):
    """Cases and the model's total hold count from the main bench's output."""
    if END_MARK not in text.splitlines():
        raise BistError("the bench did not reach its end")

    cases = {}
    checks = {}
    hold = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "case":
            if len(words) < 4:
                raise BistError(f"unparsed line: {line}")
            name, kind, outcome = words[1:4]
            if name in cases:
                raise BistError(f"case {name} printed twice")
            if CASES.get(name) != kind:
                raise BistError(f"unexpected case: {line}")
            expected = ("passed", "FAILED") if kind == "clean" else ("flagged", "MISSED")
            if outcome not in expected:
                raise BistError(f"unparsed outcome: {line}")
            cases[name] = Case(name, kind, outcome, line.strip(), _pairs(words[4:], line))
        elif words[0] == "check":
            if len(words) != 4 or words[3] not in ("ok", "FAILED"):
                raise BistError(f"unparsed line: {line}")
            checks.setdefault(words[1], {})[words[2]] = words[3] == "ok"
        elif words[0] == "hold_violations":
            if len(words) != 2 or hold is not None:
                raise BistError(f"unparsed line: {line}")
            hold = _integer(words[1], "hold count")

    missing = [name for name in CASES if name not in cases]
    if missing:
        raise BistError("missing cases: " + ", ".join(missing))
    if hold is None:
        raise BistError("missing the model's hold count")

    for case in cases.values():
        if case.kind != "clean":
            continue
        case.checks = checks.pop(case.name, {})
        absent = [check for check in CLEAN_CHECKS if check not in case.checks]
        if absent:
            raise BistError(f"case {case.name} lacks checks: " + ", ".join(absent))
        failed = sum(not ok for ok in case.checks.values())
        if _integer(case.fields.get("failed_checks", ""), "failed check count") != failed:
            raise BistError(f"case {case.name} miscounts its failed checks")
        if (failed == 0) != (case.outcome == "passed"):
            raise BistError(f"case {case.name} disagrees with its checks")
    if checks:
        raise BistError("checks of unknown cases: " + ", ".join(checks))

    return cases, hold


def parse_reset(text):
    """Unknown output bits summed over the reset test's samples."""
    lines = text.splitlines()
    if END_MARK not in lines:
        raise BistError("the reset test did not reach its end")
    samples = {}
    total = None
    for line in lines:
        words = line.split()
        if words[:1] == ["sample"]:
            if len(words) != 4 or words[2] != "unknown_bits" or words[1] in samples:
                raise BistError(f"unparsed line: {line}")
            samples[words[1]] = _integer(words[3], "unknown count")
        elif words[:1] == ["reset_unknown_bits"]:
            if len(words) != 2 or total is not None:
                raise BistError(f"unparsed line: {line}")
            total = _integer(words[1], "unknown count")
    missing = [name for name in RESET_SAMPLES if name not in samples]
    if missing:
        raise BistError("missing reset samples: " + ", ".join(missing))
    if total is None or total != sum(samples.values()):
        raise BistError("the reset test's total disagrees with its samples")
    return total


def figures(cases, hold, reset_unknowns):
    def all_flagged(kind):
        chosen = [case for case in cases.values() if case.kind == kind]
        if not chosen:
            raise BistError(f"no {kind} case")
        return int(all(case.outcome == "flagged" for case in chosen))

    failures = sum(not ok for case in cases.values() if case.kind == "clean"
                   for ok in case.checks.values())
    return {
        "failures":         failures,
        "stuck_at_flagged": all_flagged("stuck_at"),
        "coupling_flagged": all_flagged("coupling"),
        "hold_flags":       hold,
        "reset_unknowns":   reset_unknowns,
    }


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def _run(command, log, workdir):
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    (workdir / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BistError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def simulate(workdir, model):
    for source in (CONTROLLER, model, BENCH, RESET_BENCH):
        if not source.is_file():
            raise BistError(f"missing {source}")

    _run(["iverilog", "-g2012", "-o", "bist_tb.vvp", "-s", "bist_tb",
          str(CONTROLLER), str(model), str(BENCH)], "bist_tb.compile.log", workdir)
    bench = _run(["vvp", "-n", "bist_tb.vvp"], "bist_tb.log", workdir)

    _run(["iverilog", "-g2012", "-o", "bist_reset_tb.vvp", "-s", "bist_reset_tb",
          str(CONTROLLER), str(RESET_BENCH)], "bist_reset_tb.compile.log", workdir)
    reset = _run(["vvp", "-n", "bist_reset_tb.vvp"], "bist_reset_tb.log", workdir)
    return bench, reset


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m illum.bist")
    parser.add_argument("--model", type=Path, default=MODEL,
                        help="memory model in place of the committed one")
    args = parser.parse_args(argv)

    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise BistError("SIGNOFF_DIR is not set")
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        bench, reset = simulate(workdir, args.model.resolve())
        cases, hold = parse_bench(bench)
        unknowns = parse_reset(reset)
        values = figures(cases, hold, unknowns)
    except BistError as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1

    for case in cases.values():
        print(case.line)
        for check, ok in case.checks.items():
            if not ok:
                print(f"  check {check} failed")
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
