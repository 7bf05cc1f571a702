# ---------------------------------------------------------------------------
# test_bist_flow.py        Flow report parsing without OpenROAD
# ---------------------------------------------------------------------------

import pytest

from illum import bist_flow
from illum.bist_flow import FlowError

# ---------------------------------------------------------------------------
# Timing log
# ---------------------------------------------------------------------------


def timing_text(setup="1.2345", hold="-0.0500", cells="312", unannotated="0", end=True):
    lines = [
        "Startpoint: ra[0]$_DFFE_NN0P_ (falling edge-triggered flip-flop clocked by clk)",
        "worst slack 1.23",
        f"bist_timing setup_slack_ns {setup}",
        f"bist_timing hold_slack_ns {hold}",
        f"bist_timing cell_count {cells}",
        f"bist_timing unannotated {unannotated}",
    ]
    if end:
        lines.append("bist_timing end")
    return "\n".join(lines) + "\n"


def test_timing_values_keep_their_signs():
    values = bist_flow.parse_timing(timing_text())
    assert values == {"setup_slack_ns": 1.2345, "hold_slack_ns": -0.05, "cell_count": 312}


def test_timing_without_end_fails():
    with pytest.raises(FlowError, match="end"):
        bist_flow.parse_timing(timing_text(end=False))


def test_timing_missing_value_fails():
    text = timing_text().replace("bist_timing hold_slack_ns -0.0500\n", "")
    with pytest.raises(FlowError, match="hold_slack_ns"):
        bist_flow.parse_timing(text)


@pytest.mark.parametrize("setup", ["INF", "1e+30", "-1e+30"])
def test_timing_with_no_path_fails(setup):
    with pytest.raises(FlowError):
        bist_flow.parse_timing(timing_text(setup=setup))


def test_timing_with_unannotated_nets_fails():
    with pytest.raises(FlowError, match="parasitics"):
        bist_flow.parse_timing(timing_text(unannotated="2"))


def test_timing_garbled_value_fails():
    with pytest.raises(FlowError):
        bist_flow.parse_timing(timing_text(hold="n/a"))


def test_timing_without_cells_fails():
    with pytest.raises(FlowError):
        bist_flow.parse_timing(timing_text(cells="0"))


@pytest.mark.parametrize("slow, fast, expected", [(0.5, -0.2, -0.2), (-0.3, 0.4, -0.3)])
def test_worst_takes_the_smaller_slack_in_either_order(slow, fast, expected):
    corners = {"slow": {"hold_slack_ns": slow}, "fast": {"hold_slack_ns": fast}}
    assert bist_flow.worst(corners, "hold_slack_ns") == expected


# ---------------------------------------------------------------------------
# Derate read back from the applied constraints
# ---------------------------------------------------------------------------

DERATE = """create_clock -name clk -period 20.0000 [get_ports {clk}]
set_timing_derate -net_delay -early -data 0.9500
set_timing_derate -net_delay -early -clock 0.9500
set_timing_derate -cell_delay -early -data 0.9500
set_timing_derate -cell_delay -early -clock 0.9500
set_timing_derate -net_delay -late -data 1.0500
set_timing_derate -net_delay -late -clock 1.0500
set_timing_derate -cell_delay -late -data 1.0500
set_timing_derate -cell_delay -late -clock 1.0500
"""


def test_derate_reads_five_percent():
    assert bist_flow.parse_derate(DERATE) == pytest.approx(5.0)


def test_derate_takes_the_smallest_margin():
    text = DERATE.replace("-cell_delay -late -clock 1.0500", "-cell_delay -late -clock 1.0250")
    assert bist_flow.parse_derate(text) == pytest.approx(2.5)
    text = DERATE.replace("-net_delay -early -data 0.9500", "-net_delay -early -data 0.9800")
    assert bist_flow.parse_derate(text) == pytest.approx(2.0)


def test_derate_without_sense_applies_to_cells_and_nets():
    text = "set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n"
    assert bist_flow.parse_derate(text) == pytest.approx(10.0)


def test_missing_late_derate_fails():
    text = "\n".join(line for line in DERATE.splitlines() if "-late" not in line)
    with pytest.raises(FlowError, match="-late"):
        bist_flow.parse_derate(text)


def test_no_derate_fails():
    with pytest.raises(FlowError):
        bist_flow.parse_derate("create_clock -name clk -period 20 [get_ports {clk}]\n")


def test_garbled_derate_fails():
    with pytest.raises(FlowError):
        bist_flow.parse_derate("set_timing_derate -early\n")


# ---------------------------------------------------------------------------
# Detailed router's report
# ---------------------------------------------------------------------------

DRC = """violation type: Short
    srcs: net12 net40
    bbox = ( 10.2, 20.1 ) - ( 10.4, 20.3) on Layer Metal2
violation type: Metal2.MinStep
    srcs: net7
    bbox = ( 1.0, 2.0 ) - ( 1.2, 2.1) on Layer Metal2
"""


def test_route_report_counts_violations():
    assert bist_flow.parse_route_drc(DRC) == 2


def test_empty_route_report_is_clean():
    assert bist_flow.parse_route_drc("") == 0


def test_garbled_route_report_fails():
    with pytest.raises(FlowError):
        bist_flow.parse_route_drc("Number of violations: 3\n")
