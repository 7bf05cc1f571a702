# ---------------------------------------------------------------------------
# bist_flow.py             Stock flow and timing of the self-test controller
# ---------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CONFIG = ROOT / "flow" / "config.mk"
SDC    = ROOT / "flow" / "illum_bist.sdc"
TIMING = ROOT / "flow" / "timing.tcl"

DESIGN   = "illum_bist"
PLATFORM = "ihp-sg13g2"
CORES    = 2

LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NAMES = ("setup_slack_ns", "hold_slack_ns", "cell_count", "unannotated")

# Slacks beyond this are no path at all
UNCONSTRAINED_NS = 1e6


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Report parsing
# ---------------------------------------------------------------------------

def parse_timing(text):
    """Setup and hold slack and cell count from one corner's timing log."""
    values = {}
    ended = False
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["bist_timing"]:
            continue
        if words[1:] == ["end"]:
            ended = True
            continue
        if len(words) != 3 or words[1] not in NAMES:
            raise FlowError(f"unparsed timing line: {line}")
        if words[1] in values:
            raise FlowError(f"timing line printed twice: {line}")
        try:
            values[words[1]] = float(words[2])
        except ValueError:
            raise FlowError(f"unreadable timing line: {line}") from None
    if not ended:
        raise FlowError("the timing run did not reach its end")
    for name in NAMES:
        if name not in values:
            raise FlowError(f"the timing run printed no {name}")
    if values.pop("unannotated") != 0:
        raise FlowError("nets without parasitics in the timing run")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not abs(values[name]) < UNCONSTRAINED_NS:
            raise FlowError(f"{name} is {values[name]}, so no path was timed")
    if values["cell_count"] <= 0 or values["cell_count"] != int(values["cell_count"]):
        raise FlowError(f"unusable cell count {values['cell_count']}")
    values["cell_count"] = int(values["cell_count"])
    return values


_DERATE = re.compile(r"^set_timing_derate\s+(.*?)\s+(-?[0-9.eE+-]+)\s*$")


def parse_derate(text):
    """Smallest derate, in percent, over early and late cell and net delays."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("set_timing_derate"):
            continue
        match = _DERATE.match(line)
        if not match:
            raise FlowError(f"unparsed derate: {line}")
        options = match.group(1).split()
        factor = float(match.group(2))
        if any(not option.startswith("-") for option in options):
            raise FlowError(f"derate on named objects: {line}")
        sense = [option for option in options if option in ("-early", "-late")]
        kinds = [option for option in options
                 if option in ("-cell_delay", "-net_delay", "-cell_check")]
        if len(sense) != 1:
            raise FlowError(f"derate without one of -early and -late: {line}")
        for kind in kinds or ["-cell_delay", "-net_delay"]:
            if kind == "-cell_check":
                continue
            key = (sense[0], kind)
            found[key] = min(found.get(key, factor), factor) if sense[0] == "-late" \
                else max(found.get(key, factor), factor)

    margins = []
    for sense in ("-early", "-late"):
        for kind in ("-cell_delay", "-net_delay"):
            if (sense, kind) not in found:
                raise FlowError(f"no {sense} derate on {kind[1:]}")
            factor = found[(sense, kind)]
            margins.append(factor - 1.0 if sense == "-late" else 1.0 - factor)
    return 100.0 * min(margins)


def parse_route_drc(text):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise FlowError(f"unparsed router report line: {line}")
    return count


def worst(corners, name):
    return min(values[name] for values in corners.values())


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def _environment(extra):
    environment = dict(os.environ)
    environment.update(extra)
    # Yosys's abc hangs under a long TMPDIR
    environment["TMPDIR"] = "/tmp"
    return environment


def run_flow(workdir, flow_home):
    work = workdir / "orfs"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    with open(workdir / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=workdir, stdout=log, stderr=subprocess.STDOUT,
                                env=_environment({}))
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see flow.log")
    base = f"{PLATFORM}/{DESIGN}/base"
    return work / "results" / base, work / "reports" / base


def run_timing(workdir, results, corner, library):
    applied = workdir / f"timing_{corner}.sdc"
    log = workdir / f"timing_{corner}.log"
    environment = _environment({
        "BIST_LIB":         str(library),
        "BIST_ODB":         str(results / "6_final.odb"),
        "BIST_SPEF":        str(results / "6_final.spef"),
        "BIST_SDC_FILE":    str(SDC),
        "BIST_APPLIED_SDC": str(applied),
    })
    for path in (library, results / "6_final.odb", results / "6_final.spef"):
        if not Path(path).is_file():
            raise FlowError(f"missing {path}")
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(TIMING)]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, env=environment)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the {corner} timing run exited with {result.returncode}")
    if re.search(r"^\[ERROR", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"the {corner} timing run reported an error")
    values = parse_timing(result.stdout)
    if not applied.is_file():
        raise FlowError(f"the {corner} timing run wrote no constraints")
    values["derate_pct"] = parse_derate(applied.read_text())
    return values


def main():
    try:
        for name in ("SIGNOFF_DIR", "FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise FlowError(f"{name} is not set")
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        lib_dir = Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"

        start = time.monotonic()
        results, reports = run_flow(workdir, os.environ["FLOW_HOME"])
        corners = {corner: run_timing(workdir, results, corner, lib_dir / name)
                   for corner, name in LIBRARIES.items()}
        wall = time.monotonic() - start
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = usage.ru_utime + usage.ru_stime

        drc = reports / "5_route_drc.rpt"
        if not drc.is_file():
            raise FlowError(f"missing {drc}")
        violations = parse_route_drc(drc.read_text())

        counts = {values["cell_count"] for values in corners.values()}
        if len(counts) != 1:
            raise FlowError("the corners count different cells")
    except FlowError as error:
        print(f"bist_flow: {error}", file=sys.stderr)
        return 1

    for corner, values in corners.items():
        print(f"corner {corner}: setup slack {values['setup_slack_ns']:.3f} ns, "
              f"hold slack {values['hold_slack_ns']:.3f} ns, derate {values['derate_pct']:.1f}%")
    print(f"flow and timing took {wall:.0f} s wall and {cpu:.0f} s CPU")
    print(f"setup_slack_ns = {worst(corners, 'setup_slack_ns'):.3f}")
    print(f"hold_slack_ns = {worst(corners, 'hold_slack_ns'):.3f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {worst(corners, 'derate_pct'):.2f}")
    print(f"cell_count = {counts.pop()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
