# ---------------------------------------------------------------------------
# test_bist.py             Self-test bench parsing without Icarus
# ---------------------------------------------------------------------------

import pytest

from illum import bist
from illum.bist import BistError

# ---------------------------------------------------------------------------
# Bench output
# ---------------------------------------------------------------------------


def bench_text(missed=(), failed_checks=None, hold=0, drop=None):
    failed_checks = failed_checks or {}
    lines = ["launch window 3.25 to 8.25 ns after the falling edge"]
    for name, kind in bist.CASES.items():
        if name == drop:
            continue
        if kind == "clean":
            failed = failed_checks.get(name, ())
            for check in bist.CLEAN_CHECKS:
                lines.append(f"check {name} {check} {'FAILED' if check in failed else 'ok'}")
            outcome = "FAILED" if failed else "passed"
            lines.append(f"case {name} clean {outcome} cycles 324 launch_ns 3.25 "
                         f"hold_violations 0 failed_checks {len(failed)}")
        else:
            outcome = "MISSED" if name in missed else "flagged"
            lines.append(f"case {name} {kind} {outcome} cycles 324 done 1 fail 1 address 4 bit 7 "
                         f"expected_address 4 expected_bit 7 hold_violations 0")
    lines.append(f"hold_violations {hold}")
    lines.append("end of bench")
    return "\n".join(lines) + "\n"


RESET_TEXT = """sample asserted unknown_bits 0
sample held unknown_bits 2
sample released unknown_bits 5
reset_unknown_bits 7
end of bench
"""


def values(text, reset=RESET_TEXT):
    cases, hold = bist.parse_bench(text)
    return bist.figures(cases, hold, bist.parse_reset(reset))


def test_clean_bench_gives_zero_failures_and_flags():
    assert values(bench_text(hold=3)) == {
        "failures": 0, "stuck_at_flagged": 1, "coupling_flagged": 1,
        "hold_flags": 3, "reset_unknowns": 7}


def test_failed_checks_are_counted_over_clean_cases():
    text = bench_text(failed_checks={"clean_early": ("pass", "reads"), "clean_late": ("contents",)})
    assert values(text)["failures"] == 3


@pytest.mark.parametrize("missed, stuck, coupling", [
    (("stuck1_word15_bit12",), 0, 1),
    (("rise_forces1_13to4",), 1, 0),
    (("stuck0_word0_bit3", "rise_forces0_11to1"), 0, 0),
])
def test_one_missed_case_clears_its_flag(missed, stuck, coupling):
    result = values(bench_text(missed=missed))
    assert (result["stuck_at_flagged"], result["coupling_flagged"]) == (stuck, coupling)


def test_missing_case_fails():
    with pytest.raises(BistError, match="missing cases"):
        bist.parse_bench(bench_text(drop="rise_forces1_2to9"))


def test_missing_end_fails():
    with pytest.raises(BistError, match="end"):
        bist.parse_bench(bench_text().replace("end of bench\n", ""))


def test_missing_hold_count_fails():
    with pytest.raises(BistError, match="hold"):
        bist.parse_bench(bench_text().replace("hold_violations 0\nend", "end"))


def test_garbled_case_fails():
    text = bench_text().replace("stuck_at flagged cycles 324", "stuck_at flagged cycles", 1)
    with pytest.raises(BistError, match="unparsed"):
        bist.parse_bench(text)


def test_unknown_case_fails():
    text = bench_text().replace("case clean_late clean", "case clean_other clean")
    with pytest.raises(BistError):
        bist.parse_bench(text)


def test_missing_clean_check_fails():
    text = bench_text().replace("check clean_late known_reads ok\n", "")
    with pytest.raises(BistError, match="lacks checks"):
        bist.parse_bench(text)


def test_case_outcome_must_agree_with_its_checks():
    text = bench_text().replace("check clean_early pass ok", "check clean_early pass FAILED")
    with pytest.raises(BistError):
        bist.parse_bench(text)


# ---------------------------------------------------------------------------
# Reset test output
# ---------------------------------------------------------------------------


def test_reset_total_is_the_sum_of_samples():
    assert bist.parse_reset(RESET_TEXT) == 7


def test_reset_total_that_disagrees_fails():
    with pytest.raises(BistError):
        bist.parse_reset(RESET_TEXT.replace("reset_unknown_bits 7", "reset_unknown_bits 0"))


def test_reset_missing_sample_fails():
    with pytest.raises(BistError, match="missing reset samples"):
        bist.parse_reset(RESET_TEXT.replace("sample held unknown_bits 2\n", ""))


def test_reset_garbled_count_fails():
    with pytest.raises(BistError):
        bist.parse_reset(RESET_TEXT.replace("unknown_bits 5", "unknown_bits x"))


def test_reset_without_end_fails():
    with pytest.raises(BistError):
        bist.parse_reset(RESET_TEXT.replace("end of bench\n", ""))
