import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from agedlib.kit import Header
from agedlib.liberty import (CellView, LibertyError, Pin, Table, TimingGroup, bilinear,
                             read_library, write_library)

CASES = Path(__file__).parent / "cases"
SLEWS = [0.02, 0.1, 0.5, 2.0]
LOADS = [0.001, 0.01, 0.05, 0.2]
HEADER = Header("synthetic", "1ns", "1V", "1uA", "1pW", "1kohm", (1.0, "pf"),
                50, 50, 50, 50, 20, 20, 80, 80, 1, 1, 1.2, 25, 2.0,
                "input_net_transition", "total_output_net_capacitance", SLEWS, LOADS)


def table(base, slews=SLEWS, loads=LOADS):
    return Table(slews, loads, [[base + slew / 3 + load ** 0.5 + slew * load for load in loads]
                                for slew in slews])


def arc(related_pin, sense, base, timing_type="combinational", **condition):
    return TimingGroup(related_pin, sense, timing_type, cell_rise=table(base),
                       rise_transition=table(base / 2), cell_fall=table(base * 1.1),
                       fall_transition=table(base / 3), **condition)


def cells():
    inverter = CellView("sg13g2_inv_1", 5.4432, [
        Pin("A", "input", capacitance=0.003, rise_capacitance=0.0031, fall_capacitance=0.0029),
        Pin("Y", "output", function="!A", max_capacitance=0.2,
            timing=[arc("A", "negative_unate", 0.01)])])

    # B carries a refined index of its own, unlike the template
    refined = TimingGroup("B", "negative_unate", cell_rise=table(0.03, [0.02, 0.06, 0.1, 0.5, 2.0]),
                          rise_transition=table(0.02, [0.02, 0.06, 0.1, 0.5, 2.0]),
                          cell_fall=table(0.035, loads=[0.001, 0.005, 0.01, 0.05, 0.2]),
                          fall_transition=table(0.015, loads=[0.001, 0.005, 0.01, 0.05, 0.2]))
    nand = CellView("sg13g2_nand2_1", 7.2576, [
        Pin("A", "input", capacitance=0.0030123),
        Pin("B", "input", capacitance=0.0032),
        Pin("Y", "output", function="!(A&B)", max_capacitance=0.2, timing=[
            arc("A", "negative_unate", 0.02),
            arc("A", "negative_unate", 0.02, when="B", sdf_cond="B == 1'b1"),
            refined])])

    buffer = CellView("sg13g2_ebufn_2", 9.0, [
        Pin("A", "input", capacitance=0.003),
        Pin("TE_B", "input", capacitance=0.004),
        Pin("Z", "output", function="A", three_state="TE_B", capacitance=0.005,
            max_capacitance=0.4, timing=[
                arc("A", "positive_unate", 0.05),
                arc("TE_B", "negative_unate", 0.06, "three_state_enable"),
                arc("TE_B", "positive_unate", 0.04, "three_state_disable")])])
    return [inverter, nand, buffer]


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "synthetic.lib"
    write_library(path, "sg13g2_aged_tt", HEADER, "tt", cells(), "agedlib test")
    return path


def assert_close(written, read):
    if isinstance(written, float):
        assert read == pytest.approx(written, rel=5e-6)
    elif isinstance(written, (list, tuple)):
        assert len(written) == len(read)
        for item, other in zip(written, read):
            assert_close(item, other)
    elif isinstance(written, dict):
        assert written.keys() == read.keys()
        for key in written:
            assert_close(written[key], read[key])
    else:
        assert written == read


def quiet(output):
    return not re.search(r"\b(warning|error)\b", output, re.IGNORECASE)


# interpolation

def test_bilinear():
    index_1 = [0.1, 0.2, 0.4]
    index_2 = [1.0, 2.0, 4.0]
    values = [[1, 2, 4], [3, 5, 9], [6, 11, 20]]

    # (1 + 2 + 3 + 5) / 4
    assert bilinear(index_1, index_2, values, 0.15, 1.5) == pytest.approx(2.75)
    # last interval of both axes, u = 0.75 along index_1 and v = 0.25 along index_2:
    # 0.1875 * 5 + 0.5625 * 11 + 0.0625 * 9 + 0.1875 * 20
    assert bilinear(index_1, index_2, values, 0.35, 2.5) == pytest.approx(11.4375)
    # first interval of index_1, last of index_2: (2 + 4 + 5 + 9) / 4
    assert bilinear(index_1, index_2, values, 0.15, 3.0) == pytest.approx(5.0)
    assert bilinear(index_1, index_2, values, 0.4, 4.0) == pytest.approx(20)
    assert Table(index_1, index_2, values).lookup(0.2, 2.0) == pytest.approx(5)

    for slew, load in ((0.05, 2.0), (0.2, 4.5)):
        with pytest.raises(ValueError):
            bilinear(index_1, index_2, values, slew, load)


# writing and reading

def test_round_trip(library):
    read = read_library(library)
    assert [cell.name for cell in read] == ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_ebufn_2"]
    for written, back in zip(cells(), read):
        assert_close(dataclasses.asdict(written), dataclasses.asdict(back))


def test_transition_needs_delay(tmp_path):
    broken = cells()[:1]
    broken[0].pins[1].timing[0].rise_transition = None
    with pytest.raises(ValueError, match="rise_transition"):
        write_library(tmp_path / "broken.lib", "broken", HEADER, "tt", broken, "agedlib test")


@pytest.mark.parametrize("case, line", [("library_unbalanced", 1), ("library_unparsed", 6)])
def test_reader_errors(case, line):
    with pytest.raises(LibertyError, match=f"{case}.lib:{line}:"):
        read_library(CASES / f"{case}.lib")


# tools

def test_opensta_reads_library(library, tmp_path):
    assert shutil.which("sta"), "sta is not on PATH"
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (a, y);\n  input a;\n  output y;\n"
                       "  sg13g2_inv_1 u1 (.A(a), .Y(y));\nendmodule\n")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      'puts "cells [llength [get_lib_cells */*]]"\n'
                      f"read_verilog {netlist}\n"
                      "link_design top\n"
                      "set_input_transition 0.3 [get_ports a]\n"
                      "set_load 0.03 [get_ports y]\n"
                      "report_checks -unconstrained -rise_from a -digits 6\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and quiet(output), output
    assert "cells 3" in output

    # a rising input gives the inverter's fall delay, interpolated off the grid
    delay = re.search(r"^\s*([\d.]+)\s+[\d.]+ v u1/Y ", output, re.MULTILINE)
    assert delay, output
    expected = cells()[0].pins[1].timing[0].cell_fall.lookup(0.3, 0.03)
    assert float(delay[1]) == pytest.approx(expected, abs=2e-6)


def test_yosys_reads_library(library):
    assert shutil.which("yosys"), "yosys is not on PATH"
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {library}"],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and quiet(output), output
    assert "Imported 3 cell types" in output


SAMPLE = Path(__file__).parent.parent / "liberty" / "sg13g2_aged_tt.lib"


def test_tools_read_committed_sample():
    script = f"read_liberty {SAMPLE}\nputs \"cells [llength [get_lib_cells */*]]\"\n"
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "/dev/stdin"], input=script,
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and quiet(output), output
    assert "cells 8" in output

    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {SAMPLE}"],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and quiet(output), output
    assert "Imported 8 cell types" in output
