# ---------------------------------------------------------------------------
# test_qcrit.py            Critical-charge bisection without ngspice
# ---------------------------------------------------------------------------

import os
import stat
import sys

import pytest

from illum import qcrit
from illum.qcrit import Charge, Levels, QcritError, Undecided

VDD = 1.2

# ---------------------------------------------------------------------------
# Bisection
# ---------------------------------------------------------------------------


def threshold(limit_fc):
    return lambda charge: charge >= limit_fc


@pytest.mark.parametrize("limit", [12.3, 43.6, 111.1, 187.9])
def test_bisect_finds_known_threshold(limit):
    result = qcrit.bisect(threshold(limit))
    assert not result.bound
    assert abs(result.fc - limit) <= 0.1


def test_bisect_reports_upper_bound_when_never_flipped():
    result = qcrit.bisect(threshold(250.0))
    assert result == Charge(200.0, bound=True)


def test_bisect_fails_when_flipped_without_charge():
    with pytest.raises(QcritError):
        qcrit.bisect(lambda charge: True)


def test_search_runs_every_case_in_lockstep():
    limits = {"first": 12.3, "second": 150.2, "third": 300.0}
    calls = []

    def decide(charges):
        calls.append(dict(charges))
        return {name: charge >= limits[name] for name, charge in charges.items()}

    results = qcrit.search(decide, list(limits))
    assert abs(results["first"].fc - 12.3) <= 0.1
    assert abs(results["second"].fc - 150.2) <= 0.1
    assert results["third"] == Charge(200.0, bound=True)

    # zero, upper bound, then 11 halvings of 200 fC down to 0.1 fC
    assert len(calls) == 13
    assert calls[0] == {name: 0.0 for name in limits}
    assert all("third" not in call for call in calls[2:])


def test_bisection_step_count_is_fixed():
    part = qcrit.Bisection(0.0, 200.0, 0.1)
    assert part.steps == 11
    for _ in range(part.steps):
        part.update(False)
    assert part.done
    with pytest.raises(ValueError):
        part.update(True)


# ---------------------------------------------------------------------------
# Worst polarity
# ---------------------------------------------------------------------------


def test_worst_picks_smaller_in_both_orders():
    low, high = Charge(43.6), Charge(111.1)
    assert qcrit.worst(low, high) == low
    assert qcrit.worst(high, low) == low


def test_worst_keeps_exact_value_over_bound_in_both_orders():
    exact, bound = Charge(43.6), Charge(200.0, bound=True)
    assert qcrit.worst(exact, bound) == exact
    assert qcrit.worst(bound, exact) == exact


def test_worst_of_two_bounds_is_a_bound():
    assert qcrit.worst(Charge(200.0, True), Charge(200.0, True)).bound


# ---------------------------------------------------------------------------
# Step lines
# ---------------------------------------------------------------------------

NAMES = {"cell13_one": 2, "cell6_zero": 1}


def step_text(step=3, first="1.2 2.1E-07 2.1E-07 4.5E-14 1.2 1.19",
              second="2.3E-08 1.2 1.2 1.6E-14 1E-03"):
    return "\n".join([
        "ngspice 12 -> meas tran end_cell13_one find v(xcell13_one.q) at=2e-06",
        "end_cell13_one      =  2.100000e-07",
        f"{qcrit.STEP_TAG} {step} cell13_one {first}",
        f"{qcrit.STEP_TAG} {step} cell6_zero {second}",
        "",
    ])


def test_parse_step_reads_levels():
    levels = qcrit.parse_step(step_text(), 3, NAMES)
    assert levels["cell13_one"] == Levels(1.2, 2.1e-7, 2.1e-7, pytest.approx(45.0), (1.2, 1.19))
    assert levels["cell6_zero"].end == 1.2
    assert levels["cell6_zero"].charge_fc == pytest.approx(16.0)
    assert levels["cell6_zero"].complements == (1e-3,)


def test_parse_step_fails_on_missing_line():
    text = step_text().replace(f"{qcrit.STEP_TAG} 3 cell6_zero", "other")
    with pytest.raises(QcritError, match="no step line"):
        qcrit.parse_step(text, 3, NAMES)


def test_parse_step_fails_on_empty_output():
    with pytest.raises(QcritError):
        qcrit.parse_step("", 0, NAMES)


@pytest.mark.parametrize("first", [
    "1.2 2.1E-07 abc 4.5E-14 1.2 1.2",
    "1.2 2.1E-07 2.1E-07 4.5E-14 1.2",
    "1.2 2.1E-07 2.1E-07 4.5E-14 1.2 1.2 9",
    "1.2 1E+99 2.1E-07 4.5E-14 1.2 1.2",
    "1.2 2.1E-07 2.1E-07 4.5E-14 1.2 $&bar1_cell13_one",
    "1.2 nan 2.1E-07 4.5E-14 1.2 1.2",
])
def test_parse_step_fails_on_garbled_or_failed_values(first):
    with pytest.raises(QcritError):
        qcrit.parse_step(step_text(first=first), 3, NAMES)


def test_parse_step_fails_on_wrong_step_or_repeat():
    with pytest.raises(QcritError):
        qcrit.parse_step(step_text(step=2), 3, NAMES)
    doubled = step_text() + f"{qcrit.STEP_TAG} 3 cell13_one 1.2 1.2 1.2 0 0 0\n"
    with pytest.raises(QcritError):
        qcrit.parse_step(doubled, 3, NAMES)


def test_check_output_fails_on_ngspice_errors():
    qcrit.check_output("ngspice 4 -> meas tran x find v(a) at=1n\nx = 1\n")
    for line in ["Error: no such vector as v(a).",
                 " meas tran x find v(a) at=1n failed!",
                 "doAnalyses: TRAN:  Timestep too small"]:
        with pytest.raises(QcritError):
            qcrit.check_output(f"x = 1\n{line}\n")


def test_every_measure_starts_from_a_sentinel():
    lines = qcrit.step_commands(0, {"cell13_one": 10.0}, 2e-6)
    measures = [index for index, line in enumerate(lines) if line.startswith("meas ")]
    assert len(measures) == sum(4 + len(case.complements) for case in qcrit.CASES)
    for index in measures:
        name = lines[index].split()[2]
        assert lines[index - 1] == f"let {name} = {qcrit.SENTINEL:g}"


# ---------------------------------------------------------------------------
# Decision
# ---------------------------------------------------------------------------


def levels(before, check, end, charge=50.0, complements=None):
    if complements is None:
        complements = (VDD - end, VDD - end)
    return Levels(before, check, end, charge, complements)


@pytest.mark.parametrize("stored, before, end, upset", [
    (1, 1.2, 0.0,  True),
    (1, 1.2, 1.19, False),
    (0, 0.0, 1.2,  True),
    (0, 0.0, 0.01, False),
])
def test_flipped_by_stored_value(stored, before, end, upset):
    assert qcrit.flipped(levels(before, end, end), stored, VDD, 50.0) is upset


def test_flipped_undecided_while_a_complement_lags():
    # Q back at 0 V while QB1 is still below half supply
    with pytest.raises(Undecided):
        qcrit.flipped(levels(0.0, 0.04, 0.04, complements=(0.39, 0.58)), 0, VDD, 50.0)
    assert qcrit.flipped(levels(0.0, 0.0, 0.0, complements=(0.9, 0.62)), 0, VDD, 50.0) is False
    with pytest.raises(Undecided):
        qcrit.flipped(levels(1.2, 1.2, 1.2, complements=(0.1, 0.7)), 1, VDD, 50.0)


def test_judge_names_the_undecided_case():
    cases = {case.name: case for case in qcrit.CASES}
    settled = {"cell13_one": levels(1.2, 1.2, 1.2), "cell6_zero": levels(0.0, 1.2, 1.2)}
    assert qcrit.judge(settled, {"cell13_one": 50.0, "cell6_zero": 50.0}, cases, VDD) == {
        "cell13_one": False, "cell6_zero": True}
    settled["cell6_zero"] = levels(0.0, 0.3, 0.6)
    with pytest.raises(Undecided, match="cell6_zero"):
        qcrit.judge(settled, {"cell13_one": 50.0, "cell6_zero": 50.0}, cases, VDD)


def test_flipped_undecided_while_moving_or_mid_rail():
    with pytest.raises(Undecided):
        qcrit.flipped(levels(1.2, 0.9, 1.15), 1, VDD, 50.0)
    with pytest.raises(Undecided):
        qcrit.flipped(levels(1.2, 1.0, 1.0), 1, VDD, 50.0)


def test_flipped_fails_on_wrong_start_or_charge():
    with pytest.raises(QcritError) as wrong_start:
        qcrit.flipped(levels(0.0, 0.0, 0.0), 1, VDD, 50.0)
    assert not isinstance(wrong_start.value, Undecided)
    with pytest.raises(QcritError):
        qcrit.flipped(levels(1.2, 1.2, 1.2, charge=25.0), 1, VDD, 50.0)
    with pytest.raises(QcritError):
        qcrit.flipped(levels(1.2, 1.2, 1.2, charge=-50.0), 1, VDD, 50.0)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------


def test_deck_strike_polarity_and_shape():
    text = qcrit.deck_text("header.spice", "cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* ") and lines[1].startswith("* ---")
    sources = {line.split()[0]: line for line in lines if line.startswith("istrike_")}

    # A stored 1 is drained from Q, a stored 0 is charged
    assert sources["istrike_cell13_one"].split()[1:3] == ["xcell13_one.q", "0"]
    assert sources["istrike_cell13_zero"].split()[1:3] == ["0", "xcell13_zero.q"]
    assert sources["istrike_cell6_one"].split()[1:3] == ["xcell6_one.q", "0"]
    assert sources["istrike_cell6_zero"].split()[1:3] == ["0", "xcell6_zero.q"]
    for line in sources.values():
        assert "1e-15/(tfall-trise)" in line
    assert ".param trise=1e-11 tfall=1e-10" in text


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------


def test_figure_lines_exact():
    lines = qcrit.figure_lines(Charge(43.6), Charge(7.4))
    assert lines == ["qcrit13_fc = 43.60", "qcrit6_fc = 7.40", "ratio = 5.892"]


def test_figure_lines_mark_a_bound():
    lines = qcrit.figure_lines(Charge(200.0, bound=True), Charge(10.0))
    assert "lower bounds" in lines[0]
    assert "=" not in lines[0]
    assert lines[1:] == ["qcrit13_fc = 200.00", "qcrit6_fc = 10.00", "ratio = 20.000"]


def test_figure_lines_fail_without_reference():
    with pytest.raises(QcritError):
        qcrit.figure_lines(Charge(43.6), Charge(200.0, bound=True))


# ---------------------------------------------------------------------------
# Runner against stand-in ngspice programs
# ---------------------------------------------------------------------------

ECHO_ONLY = """
import sys
for line in sys.stdin:
    words = line.split(None, 1)
    if words and words[0] == "quit":
        break
    if words and words[0] == "echo":
        print(words[1].strip().strip('"'), flush=True)
"""

DIES = "import sys\nsys.exit(3)\n"


def stand_in(tmp_path, monkeypatch, body):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(f"#!{sys.executable}\n{body}")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt illum_cell13t WBL RBL WWL RWL VDD VSS\n.ends\n"
                       ".subckt illum_cell6t_ref BL BLB WL VDD VSS\n.ends\n")
    return {
        "SIGNOFF_HEADER":  str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR":     str(tmp_path),
        "SIGNOFF_VDD":     "1.2",
    }


def test_run_fails_when_ngspice_prints_no_levels(tmp_path, monkeypatch):
    # The echo of each step line loses its $& values, so it reads as garbled
    environment = stand_in(tmp_path, monkeypatch, ECHO_ONLY)
    with pytest.raises(QcritError):
        qcrit.run(environment)


def test_run_fails_when_ngspice_dies(tmp_path, monkeypatch):
    environment = stand_in(tmp_path, monkeypatch, DIES)
    with pytest.raises(QcritError, match="ended early"):
        qcrit.run(environment)


def test_run_fails_without_a_cell(tmp_path, monkeypatch):
    environment = stand_in(tmp_path, monkeypatch, ECHO_ONLY)
    (tmp_path / "cells.spice").write_text(".subckt illum_cell13t A\n.ends\n")
    with pytest.raises(QcritError, match="illum_cell6t_ref"):
        qcrit.run(environment)


def test_main_exits_non_zero_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert qcrit.main() == 1
    assert "=" not in capsys.readouterr().out


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    environment = stand_in(tmp_path, monkeypatch, ECHO_ONLY)
    (tmp_path / "bin" / "ngspice").unlink()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(QcritError, match="did not start"):
        qcrit.run(environment)
