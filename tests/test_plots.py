# ---------------------------------------------------------------------------
# test_plots.py            Waveform and run-log parsers of the plot scripts
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc/plots"))
from waveforms import PlotError, crossing, deck_copy, figures, read_wrdata  # noqa: E402

WRDATA = """ time            v(a)            v(c)           
 0.00000000e+00  0.00000000e+00  0.00000000e+00 
 1.00000000e-09  5.00000000e-01  1.00000000e-01 
 2.00000000e-09  1.00000000e+00  3.00000000e-01 
"""

LOG = """level               =  8.999999e-01
cycle 1 read word 14: expected 1, DOUT15 0.9 V, miss 0
decode              =  6.438731e-09 targ=  6.149217e-08 trig=  5.505344e-08
read0_ns = 3.70454
worst pattern: one1
level               =  1.227596e-05
"""


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------
def test_wrdata_known_answer(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(WRDATA)
    wave = read_wrdata(path)
    assert list(wave) == ["time", "v(a)", "v(c)"]
    assert wave["time"][2] == pytest.approx(2e-9)
    assert wave["v(c)"][1] == pytest.approx(0.1)


def test_wrdata_missing(tmp_path):
    with pytest.raises(PlotError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " v(a) v(c)\n 0 0\n 1 1\n",
    WRDATA.replace("5.00000000e-01", "nan?"),
    WRDATA + " 3.0e-09  1.0\n",
    WRDATA + " 1.5e-09  1.0  1.0\n",
])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(PlotError):
        read_wrdata(path)


# ---------------------------------------------------------------------------
# Run logs and crossings
# ---------------------------------------------------------------------------
def test_figures_known_answer():
    values = figures(LOG)
    assert values["read0_ns"] == pytest.approx(3.70454)
    assert values["decode"] == pytest.approx(6.438731e-09)
    assert values["level"] == pytest.approx(1.227596e-05)
    assert "cycle" not in values and "worst" not in values


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossing(time, values, 0.5, 0.0, True) == pytest.approx(0.5)
    assert crossing(time, values, 0.5, 0.0, False) == pytest.approx(1.5)
    assert crossing(time, values, 0.5, 1.8, True) == pytest.approx(2.5)
    with pytest.raises(PlotError):
        crossing(time, values, 2.0, 0.0, True)


def test_deck_copy_adds_save_and_wrdata():
    deck = "* t\n.control\nsave v(a)\nrun\n.endc\n.end\n"
    copy = deck_copy(deck, "out", ["v(a)", "v(b)"], extra_saves=["v(b)"]).splitlines()
    assert copy[2] == "save v(a) v(b)"
    assert copy[-3] == "wrdata out.txt v(a) v(b)"
    assert copy[-2:] == [".endc", ".end"]
    with pytest.raises(PlotError):
        deck_copy("* t\n.end\n", "out", ["v(a)"])
