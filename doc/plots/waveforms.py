# ---------------------------------------------------------------------------
# waveforms.py             Bench copies, runs and waveform files for plots
# ---------------------------------------------------------------------------
"""Shared steps of the datasheet plot generators."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
SCRATCH = ROOT / "build/plots"
MAIN_CONFIG = "signoff/illum.toml"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


class PlotError(Exception):
    pass


def fail(message):
    sys.exit(f"{Path(sys.argv[0]).name}: {message}")


# ---------------------------------------------------------------------------
# Decks and configurations
# ---------------------------------------------------------------------------
def deck_copy(text, name, vectors, extra_saves=()):
    """Return a bench deck that also writes `vectors` to NAME.txt in its run folder."""
    lines = text.splitlines()
    if ".endc" not in [line.strip() for line in lines]:
        raise PlotError("the deck has no .endc")

    if extra_saves:
        for index, line in enumerate(lines):
            if line.startswith("save "):
                lines[index] = line + " " + " ".join(extra_saves)
                break
        else:
            raise PlotError("the deck has no save line to extend")

    end = max(index for index, line in enumerate(lines) if line.strip() == ".endc")
    lines[end:end] = ["set wr_singlescale", "set wr_vecnames",
                      f"wrdata {name}.txt " + " ".join(vectors)]
    return "\n".join(lines) + "\n"


def write_config(name, bench, deck, may_fail=()):
    """Write build/plots/NAME.toml, the main configuration with one more bench."""
    SCRATCH.mkdir(parents=True, exist_ok=True)
    entries = [f'include = "{MAIN_CONFIG}"', "", "[[bench]]",
               f'name = "{bench}"', f'deck = "{deck.relative_to(ROOT)}"']
    if may_fail:
        entries.append("may_fail = [" + ", ".join(f'"{item}"' for item in may_fail) + "]")
    return write_if_changed(SCRATCH / f"{name}.toml", "\n".join(entries) + "\n")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def simulate(config, benches, corners, out):
    """Run benches at corners, one at a time, into the folder `out`."""
    command = ["signoff", "sim", str(Path(config).resolve().relative_to(ROOT)), *benches,
               "--corner", ",".join(corners), "-j", "1", "--out", str(out.relative_to(ROOT))]
    print("+", " ".join(command), flush=True)
    state = source_state()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)
    # A row judged outside the corners that it names exits 1 as well, so a
    # run that only missed rows still counts; its figures are checked later.
    rows = [line for line in result.stdout.splitlines() if line.startswith("row ")]
    missed_only = (any(re.match(r"row \w+, missed ", line) for line in rows)
                   and all(re.match(r"row \w+, (met|missed) ", line) for line in rows))
    if result.returncode != 0 and not (result.returncode == 1 and missed_only):
        raise PlotError(f"`{' '.join(command)}` exited with {result.returncode}")
    (out / "source.txt").write_text(f"{' '.join(command)}\n{state}\n")


def run_source(out):
    """Command and commit of the last run into `out`."""
    path = out / "source.txt"
    if not path.exists():
        raise PlotError(f"{path} is missing: run without --reuse")
    command, state = path.read_text().splitlines()[:2]
    return command, state


def run_or_reuse(config, bench, corner, out, sources):
    """Run the bench, or with --reuse take the last run if no source is newer than its log."""
    if "--reuse" not in sys.argv[1:]:
        simulate(config, [bench], [corner], out)
        return run_folder(out, bench, corner)
    folder = run_folder(out, bench, corner)
    log_time = (folder / "run.log").stat().st_mtime
    for source in sources:
        if Path(source).stat().st_mtime > log_time:
            raise PlotError(f"{source} is newer than the run in {folder}: run without --reuse")
    return folder


def write_if_changed(path, text):
    """Write a file only where its text changes, so its time stamp dates the change."""
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def run_folder(out, bench, corner):
    folder = out / "spec" / bench / corner
    if not (folder / "run.log").exists():
        raise PlotError(f"{folder}/run.log is missing")
    return folder


def source_state():
    """Short commit of HEAD, with a mark where the work tree differs from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return commit + (" with uncommitted changes" if changed else "")


# ---------------------------------------------------------------------------
# Run logs and waveform files
# ---------------------------------------------------------------------------
def figures(log_text):
    """Every `name = number` line of a run log; a name printed twice keeps its last value."""
    values = {}
    for name, value in FIGURE.findall(log_text):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def figure(values, name):
    if name not in values:
        raise PlotError(f"the run log prints no {name}")
    return values[name]


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise PlotError(f"{path} holds no waveform")

    names = rows[0].split()
    if not names or names[0] != "time":
        raise PlotError(f"{path} does not start with a time column")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        items = row.split()
        if len(items) != len(names):
            raise PlotError(f"{path}, line {number}: {len(items)} values for {len(names)} columns")
        try:
            table.append([float(item) for item in items])
        except ValueError as error:
            raise PlotError(f"{path}, line {number}: {error}") from None
    table = np.array(table)
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise PlotError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossing(time, values, level, after, rising):
    """First time after `after` at which `values` crosses `level` in the given direction."""
    start = np.searchsorted(time, after)
    span = values[start:]
    if rising:
        hits = np.nonzero((span[:-1] < level) & (span[1:] >= level))[0]
    else:
        hits = np.nonzero((span[:-1] > level) & (span[1:] <= level))[0]
    if not len(hits):
        raise PlotError(f"no crossing of {level:.3f} V after {after * 1e9:.2f} ns")
    index = start + hits[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
