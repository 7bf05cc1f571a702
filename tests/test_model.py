# ---------------------------------------------------------------------------
# test_model.py            Tests of the model bench and the Icarus model
# ---------------------------------------------------------------------------

import math
import os
import re
import stat
import subprocess
import sys

import pytest

from illum import model
from illum.model import ModelError

PARAMETERS = {
    "T_DECODE_NS":     2.5,
    "T_LATCH_NS":      2.4,
    "C_RBL_FF":        20.0,
    "V_PRECHARGE_V":   1.2,
    "V_TRIP_V":        0.6,
    "I_READ_UA":       40.0,
    "T_SENSE_FALL_NS": 1.0,
    "T_LATCH_RISE_NS": 0.8,
    "T_WRITE_NS":      3.0,
    "LEAK_BIT_NA":     0.2,
    "E_READ_PJ":       1.7,
    "T_SETUP_NS":      0.6,
    "T_HOLD_NS":       1.5,
}

# Bitline 20 fF x 0.6 V / 40 uA = 0.3 ns. A read of 0 ends at
# 2.5 + 0.3 + 1.0 = 3.8 ns after CLK and a read of 1 at 2.4 + 0.8 = 3.2 ns,
# both timed from the wordline at 2.5 ns.
READ0_NS = 1.3
READ1_NS = 0.7


# ---------------------------------------------------------------------------
# Measure lines
# ---------------------------------------------------------------------------

def test_parse_measures_reads_tagged_lines():
    text = "\n".join(["ngspice 3 -> meas tran t find v(a) at=1n",
                      "t_rwl = 1.2e-08",
                      f"{model.TAG} decode_ns 2.4456",
                      f"{model.TAG} read_pj 1.74129",
                      ""])
    assert model.parse_measures(text, ["decode_ns", "read_pj"], "x") == {
        "decode_ns": 2.4456, "read_pj": 1.74129}


@pytest.mark.parametrize("line", [
    f"{model.TAG} decode_ns abc",
    f"{model.TAG} decode_ns 1e+99",
    f"{model.TAG} decode_ns nan",
    f"{model.TAG} decode_ns $&decode_ns",
    f"{model.TAG} decode_ns 2.4 3.1",
    f"{model.TAG}",
])
def test_parse_measures_fails_on_garbled_or_failed_values(line):
    with pytest.raises(ModelError):
        model.parse_measures(line + "\n", ["decode_ns"], "x")


def test_parse_measures_fails_on_missing_or_repeated_value():
    with pytest.raises(ModelError, match="read_pj"):
        model.parse_measures(f"{model.TAG} decode_ns 2.4\n", ["decode_ns", "read_pj"], "x")
    with pytest.raises(ModelError):
        model.parse_measures("", ["decode_ns"], "x")
    with pytest.raises(ModelError, match="twice"):
        model.parse_measures(f"{model.TAG} a 1\n{model.TAG} a 2\n", ["a"], "x")


def test_check_output_fails_on_ngspice_complaints_only():
    model.check_output(f"x = 1\n{model.TAG} misses 0\n{model.TAG} errors 0\n", "x")
    model.check_output("Warning: Dynamic gmin stepping failed\n"
                       "Note: Starting true gmin stepping\n"
                       "Note: True gmin stepping completed\n", "x")
    with pytest.raises(ModelError):
        model.check_output("Warning: Dynamic gmin stepping failed\n"
                           "Warning: True gmin stepping failed\n"
                           "Warning: source stepping failed\n", "x")
    for line in ["Error: no such vector as v(a).",
                 " meas tran x when v(a)=0.6 rise=1 failed!",
                 "doAnalyses: TRAN:  Timestep too small",
                 "Unable to find definition of model xp1:sg13g2_lv_pmos_psp"]:
        with pytest.raises(ModelError):
            model.check_output(f"x = 1\n{line}\n", "x")


def test_write_is_timed_on_a_drawn_cell():
    deck = model.write_deck("h.spice", "c.spice", 1.2)
    assert "meas tran t_q when v(xmacro.xcolumn15.xslice.xcell0_q)=$&high" in deck
    assert "let t_q = 1e+99" in deck
    assert "when v(xmacro.xcolumn15.xcell15.q)" not in deck


def test_every_measure_starts_from_the_sentinel():
    deck = model.periphery_deck("h.spice", "c.spice", ".subckt model_periphery\n.ends", 1.2)
    lines = deck.splitlines()
    measures = [index for index, line in enumerate(lines) if line.startswith("meas ")]
    assert len(measures) >= 15
    for index in measures:
        name = lines[index].split()[2]
        assert lines[index - 1] == f"let {name} = {model.SENTINEL:g}"


# ---------------------------------------------------------------------------
# Sweeps, read current and the bitline ramp
# ---------------------------------------------------------------------------

def sweep(current, top=1.3, step=0.002):
    count = round(top / step)
    return [(index * step, -current(index * step)) for index in range(count + 1)]


def test_parse_ramp_reads_wrdata_rows_after_the_settling():
    text = ("0.0 1.38 0.0 -6.37e-05\n"
            "5.0e-10 1.38 5.0e-10 -6.37e-05\n"
            "5.2e-10 1.37 5.2e-10 -6.36e-05\n"
            "5.4e-10 1.36 5.4e-10 -6.35e-05\n")
    assert model.parse_ramp(text, "x", 5e-10) == [(1.38, -6.37e-05), (1.37, -6.36e-05),
                                                  (1.36, -6.35e-05)]


@pytest.mark.parametrize("text", [
    "",
    "0 1 0 2\n1 2 1 3\n",
    "0 1 0 2\n1 2 1\n2 3 2 4\n",
    "0 1 0 2\n1 x 1 3\n2 3 2 4\n",
    "0 1 0 2\n1 2 1.5 3\n2 3 2 4\n",
])
def test_parse_ramp_fails_on_short_or_garbled_output(text):
    with pytest.raises(ModelError):
        model.parse_ramp(text, "x", 0.0)


def test_effective_current_of_a_constant_source():
    rows = sweep(lambda v: 40e-6)
    assert model.effective_current(rows, 0.6, 1.2) == pytest.approx(40e-6, rel=1e-6)


def test_effective_current_of_a_resistor():
    # I = V / R moves C from 1.2 V to 0.6 V in R C ln 2, as I = 0.6 V / (R ln 2) would
    rows = sweep(lambda v: v / 20e3)
    expected = 0.6 / (20e3 * math.log(2))
    assert model.effective_current(rows, 0.6, 1.2) == pytest.approx(expected, rel=1e-4)


def test_effective_current_fails_outside_the_sweep_or_without_current():
    rows = sweep(lambda v: 40e-6, top=1.0)
    with pytest.raises(ModelError):
        model.effective_current(rows, 0.6, 1.2)
    with pytest.raises(ModelError):
        model.effective_current(sweep(lambda v: 0.0), 0.6, 1.2)
    with pytest.raises(ModelError):
        model.effective_current(sweep(lambda v: 1e-6), 1.2, 0.6)


def test_discharge_of_a_constant_source_is_a_straight_ramp():
    # 20 fF at 40 uA falls 2 V per ns
    wave = model.discharge(sweep(lambda v: 40e-6), 20.0, 1.2, 0.06)
    assert wave[0] == (0.0, pytest.approx(1.2))
    assert wave[-1][1] == pytest.approx(0.06)
    assert wave[-1][0] == pytest.approx(0.57, rel=1e-4)
    assert all(later[0] > earlier[0] and later[1] < earlier[1]
               for earlier, later in zip(wave, wave[1:]))
    assert len(wave) <= model.DISCHARGE_POINTS + 2


def test_discharge_reaches_the_trip_as_the_equation_does():
    rows = sweep(lambda v: 10e-6 + 50e-6 * v)
    current = model.effective_current(rows, 0.6, 1.2)
    wave = model.discharge(rows, 20.0, 1.2, 0.06, count=10_000)
    at_trip = next(at for at, level in wave if level <= 0.6 + 1e-9)
    assert at_trip == pytest.approx(20.0 * 0.6 / (current * 1e6), rel=1e-3)


# ---------------------------------------------------------------------------
# Equations, derivation and agreement
# ---------------------------------------------------------------------------

def test_model_access_equations():
    read0, read1 = model.model_access(PARAMETERS)
    assert read0 == pytest.approx(READ0_NS)
    assert read1 == pytest.approx(READ1_NS)
    assert model.bitline_ns(PARAMETERS) == pytest.approx(0.3)


def test_model_access_from_a_late_latch():
    late = dict(PARAMETERS, T_LATCH_NS=3.0)
    read0, read1 = model.model_access(late)
    assert read0 == pytest.approx(3.8 - 3.0)
    assert read1 == pytest.approx(0.8)


def test_worse_edge_in_both_orders():
    low = ("read0", 1.25, 1.38)
    high = ("read1", 0.95, 0.79)
    assert model.worse(low, high) == high
    assert model.worse(high, low) == high
    assert model.error_pct(low) == pytest.approx(9.42, abs=0.01)
    assert model.error_pct(("read0", 1.51, 1.38)) == pytest.approx(9.42, abs=0.01)


def test_error_fails_without_a_transistor_access():
    with pytest.raises(ModelError):
        model.error_pct(("read1", 0.8, 0.0))


def test_figure_lines_name_the_worse_edge():
    result = model.Result(PARAMETERS, (1.25, 0.81), (1.38, 0.79), {"bitline_ns": 0.3})
    lines = model.figure_lines(result)
    assert lines[0] == "agreement_pct = 9.42"
    assert "agreement_edge = 0" in lines
    assert "read1_transistor_ns = 0.7900" in lines
    assert "T_HOLD_NS = 1.5" in lines
    assert all(re.match(r"^\w+ = -?[0-9.e+-]+$", line) for line in lines)


def test_derive_takes_the_latest_release_and_slowest_predecode():
    periphery = {"decode_ns": 2.4, "latch_ns": 2.5, "lat_rise_ns": 0.3, "precharge_v": 1.25,
                 "read_pj": 1.7, "release_rwl_ns": 0.9,
                 "release_lat_ns": 1.0, "release_wwl_ns": 0.8, "release_wen_ns": 1.4}
    decoders = {name: 0.3 for name in model.DECODER_NAMES}
    decoders[model.DECODER_NAMES[-1]] = 0.65
    leakage = {"zero_na": 0.15, "one_na": 0.05, "column_na": 1.6}
    parameters = model.derive(periphery, decoders, {"trip_v": 0.6}, sweep(lambda v: 40e-6),
                              {"c_rbl_ff": 20.0},
                              {"sense_fall_ns": 1.0, "latch_rise_ns": 0.8}, leakage,
                              {"write_ns": 4.1})
    assert parameters["T_HOLD_NS"] == 1.4
    assert parameters["T_WRITE_NS"] == 4.1
    assert parameters["T_SETUP_NS"] == 0.65
    assert parameters["LEAK_BIT_NA"] == pytest.approx(0.2)
    assert parameters["I_READ_UA"] == pytest.approx(40.0)
    assert set(parameters) == set(model.PARAMETERS)


def test_check_parameters_rejects_a_missing_swing():
    model.check_parameters(PARAMETERS, 1.2)
    with pytest.raises(ModelError):
        model.check_parameters(dict(PARAMETERS, V_TRIP_V=1.3), 1.2)
    with pytest.raises(ModelError):
        model.check_parameters(dict(PARAMETERS, I_READ_UA=-40.0), 1.2)


def test_periphery_netlist_swaps_the_critical_column():
    text = model.periphery_netlist(model.MACRO_NETLIST.read_text())
    assert ".subckt model_periphery" in text and ".ends model_periphery" in text
    assert "illum_rf16x16" not in text.replace("* illum_rf16x16", "")
    assert re.search(r"^xcolumn15 .* illum_column_row15$", text, re.MULTILINE)
    assert not re.search(r"illum_column\s*$", text, re.MULTILINE)
    with pytest.raises(ModelError):
        model.periphery_netlist(".subckt illum_rf16x16 A\n.ends illum_rf16x16\n")


def test_access_deck_times_each_edge_from_its_own_wordline():
    lines = model.access_deck("h.spice", "c.spice", 1.2).splitlines()
    douts = [line for line in lines if line.startswith("meas tran t_dout")]
    wordlines = [line for line in lines if line.startswith("meas tran t_wl")]
    assert [line.split()[-1] for line in douts] == ["fall=1", "rise=1"]
    assert ["rwl15" in wordlines[0], "rwl12" in wordlines[1]] == [True, True]
    assert any(line.startswith(".ic v(xmacro.xcolumn15.xslice.xcell3_q)={vdd}") for line in lines)
    assert any(line.startswith(".ic v(xmacro.xcolumn15.xcell15.q)=0") for line in lines)
    assert ".param period=20n" in model.access_deck("h.spice", "c.spice", 0.9)


def test_sense_deck_times_the_fall_from_the_trip():
    wave = [(0.0, 1.25), (0.2, 0.6), (0.5, 0.06)]
    text = model.sense_deck("h.spice", "c.spice", 1.2, 1.25, 0.619, wave, 0.3)
    assert "meas tran t_trip when v(rbl)=0.619 fall=1" in text
    assert "meas tran t_fall when v(dout)=$&half fall=1" in text
    assert "meas tran t_rise when v(dout)=$&half rise=1" in text
    assert "+ 4.5n 1.25 4.7n 0.6 5n 0.06" in text
    assert "vlat  lat 0 pwl(0 0 1n 0 1.5n {vdd})" in text


# ---------------------------------------------------------------------------
# The model in Icarus
# ---------------------------------------------------------------------------

def test_model_read_access_in_icarus(tmp_path):
    result = model.run_icarus(tmp_path, PARAMETERS, 1.2)
    assert result["model_read0_ns"] == pytest.approx(READ0_NS, abs=0.002)
    assert result["model_read1_ns"] == pytest.approx(READ1_NS, abs=0.002)
    assert result["model_errors"] == 0
    assert result["model_hold_violations"] == 0


BEHAVIOUR_BENCH = """
`timescale 1ns / 1ps
module behaviour_tb;
    logic CLK = 0, RE = 0, WE = 0;
    logic [3:0] RA = 0, WA = 0;
    logic [15:0] DIN = 0;
    logic [15:0] DOUT;
    integer written_count = 0;

    illum_rf16x16 #(.T_DECODE_NS(2.5), .T_LATCH_NS(2.4), .C_RBL_FF(20.0), .V_PRECHARGE_V(1.2),
                    .V_TRIP_V(0.6), .I_READ_UA(40.0), .T_SENSE_FALL_NS(1.0),
                    .T_LATCH_RISE_NS(0.8), .T_WRITE_NS(3.0), .T_SETUP_NS(0.6),
                    .T_HOLD_NS(1.5))
        dut (.CLK(CLK), .RA(RA), .RE(RE), .WA(WA), .WE(WE), .DIN(DIN), .DOUT(DOUT));

    always @(dut.written) written_count = written_count + 1;

    // Cycles of 10 ns from time 0, clock high from 2.5 to 7.5 ns
    always begin
        #2.5 CLK = 1;
        #5.0 CLK = 0;
        #2.5;
    end

    task report(input string name);
        $display("check %s %b %0d %0d", name, DOUT, dut.hold_violations, written_count);
    endtask

    initial begin
        // 0: write 16'h1234 to word 3
        WE = 1; WA = 3; DIN = 16'h1234;
        // 1: read it back, the 1s at 15.7 ns and the 0s at 16.3 ns
        #10.0 WE = 0; RE = 1; RA = 3;
        #5.6 report("early");
        #0.2 report("rise");
        #0.4 report("before_fall");
        #3.7 report("read");
        // 2: read 3 and write 3 in the same cycle
        #0.1 WE = 1; WA = 3; DIN = 16'hABCD;
        #9.9 report("clash");
        // 3: no read, DOUT holds; word 3 holds the clashing write
        #0.1 WE = 0; RE = 0;
        #9.9 report("held");
        $display("check word %h", dut.mem[3]);
        // 4: inputs 0.3 ns before the rising edge, in the high phase and
        // 1.0 ns after the falling edge, then two outside the window
        #2.3 RA = 5;
        #1.5 WA = 6;
        #4.8 DIN = 16'h0001;
        #1.0 RA = 7;
        #1.0 DIN = 16'h0002;
        #9.9 report("window");
        $finish;
    end
endmodule
"""


def run_bench(tmp_path, text):
    bench = tmp_path / "bench.sv"
    bench.write_text(text)
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model.MODEL_SV), str(bench)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                            text=True)
    return result.stdout


def test_model_behaviour_in_icarus(tmp_path):
    output = run_bench(tmp_path, BEHAVIOUR_BENCH)
    checks = {line.split()[1]: line.split()[2:] for line in output.splitlines()
              if line.startswith("check ")}

    # Each DOUT bit moves at its own edge's time
    word = format(0x1234, "016b")
    ones = "".join("1" if bit == "1" else "x" for bit in word)
    assert checks["early"][0] == "x" * 16
    assert checks["rise"][0] == ones
    assert checks["before_fall"][0] == ones
    assert checks["read"][0] == word
    assert checks["read"][2] == "1"

    # A read of the word being written gives X, and the write still lands
    assert checks["clash"][0] == "x" * 16
    assert checks["word"] == ["abcd"]
    assert checks["held"][0] == "x" * 16
    assert checks["held"][2] == "2"

    # The three changes inside the window count, the last two do not
    assert checks["held"][1] == "0"
    assert checks["window"][1] == "3"
    assert output.count("illum_rf16x16: hold window") == 3
    assert "RA changed at 42.200" in output
    assert "WA changed at 43.700" in output
    assert "DIN changed at 48.500" in output


# ---------------------------------------------------------------------------
# Runner against stand-in programs
# ---------------------------------------------------------------------------

def stand_in(tmp_path, monkeypatch, body, netlist=None):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(f"#!{sys.executable}\n{body}")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist if netlist is not None else
                     "".join(f".subckt {cell} A\n.ends\n" for cell in model.CELLS))
    return {
        "SIGNOFF_HEADER":  str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(cells),
        "SIGNOFF_DIR":     str(tmp_path),
        "SIGNOFF_VDD":     "1.2",
    }


SILENT = "print('Circuit: stand-in')\n"
DIES = "import sys\nsys.exit(3)\n"


def test_run_fails_when_ngspice_prints_no_measures(tmp_path, monkeypatch):
    environment = stand_in(tmp_path, monkeypatch, SILENT)
    with pytest.raises(ModelError, match="no value"):
        model.run(environment)


def test_run_fails_when_ngspice_dies(tmp_path, monkeypatch):
    environment = stand_in(tmp_path, monkeypatch, DIES)
    with pytest.raises(ModelError, match="exited with 3"):
        model.run(environment)


def test_run_fails_without_a_cell(tmp_path, monkeypatch):
    environment = stand_in(tmp_path, monkeypatch, SILENT, ".subckt illum_clock A\n.ends\n")
    with pytest.raises(ModelError, match="illum_row_decoder"):
        model.run(environment)


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    environment = stand_in(tmp_path, monkeypatch, SILENT)
    (tmp_path / "bin" / "ngspice").unlink()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ModelError, match="did not start"):
        model.run(environment)


def test_main_exits_non_zero_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert "=" not in capsys.readouterr().out


def test_model_declares_every_characterised_parameter():
    text = model.MODEL_SV.read_text()
    declared = dict(re.findall(r"parameter real (\w+)\s*=\s*([0-9.]+)", text))
    assert set(declared) == set(model.PARAMETERS)
    assert all(float(value) > 0 for value in declared.values())
    assert re.search(r"^\s*logic \[15:0\] mem \[0:15\];", text, re.MULTILINE)
    assert re.search(r"^\s*event\s+written;", text, re.MULTILINE)
    assert re.search(r"^\s*integer\s+hold_violations = 0;", text, re.MULTILINE)
