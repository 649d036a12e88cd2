import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from agedlib.kit import Header
from agedlib.liberty import (CellView, LibertyError, Pin, Storage, Table, TimingGroup, bilinear,
                             parse, read_library, write_library)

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


# sequential cells

DELAY_SLEWS = [0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0]
DELAY_LOADS = [0.001, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2]
CONSTRAINT_SLEWS = [0.02, 0.3, 0.9, 2.0]
SEQUENTIAL_HEADER = dataclasses.replace(
    HEADER, library="sequential", index_1=DELAY_SLEWS, index_2=DELAY_LOADS,
    constraint_template="CONSTRAINT_4x4", constraint_variable_1="constrained_pin_transition",
    constraint_variable_2="related_pin_transition", constraint_index_1=CONSTRAINT_SLEWS,
    constraint_index_2=CONSTRAINT_SLEWS, mpw_template="mpw_CONSTRAINT_4x4",
    mpw_variable_1="constrained_pin_transition", mpw_index_1=CONSTRAINT_SLEWS)


def delay(base):
    return table(base, DELAY_SLEWS, DELAY_LOADS)


def edge(related_pin, base, timing_type="rising_edge", **condition):
    return TimingGroup(related_pin, timing_type=timing_type, cell_rise=delay(base),
                       rise_transition=delay(base / 2), cell_fall=delay(base * 1.2),
                       fall_transition=delay(base / 3), **condition)


def constraint(base, data=CONSTRAINT_SLEWS, clock=CONSTRAINT_SLEWS):
    return Table(data, clock, [[base + 0.21 * x - 0.13 * y + 0.04 * x * y for y in clock]
                               for x in data])


def pulse(base, slews=CONSTRAINT_SLEWS):
    return Table(slews, None, [[base + 0.34 * slew + 0.02 * slew ** 2 for slew in slews]])


def flip_flop():
    return CellView("sg13g2_dfrbpq_1", 30.8448, [
        Pin("CLK", "input", capacitance=0.0021, clock=True, timing=[
            TimingGroup("CLK", timing_type="min_pulse_width", rise_constraint=pulse(0.08),
                        fall_constraint=pulse(0.11))]),
        Pin("D", "input", capacitance=0.0019, timing=[
            TimingGroup("CLK", timing_type="setup_rising", rise_constraint=constraint(0.09),
                        fall_constraint=constraint(0.12), sdf_edges="both_edges"),
            TimingGroup("CLK", timing_type="hold_rising", rise_constraint=constraint(-0.05),
                        fall_constraint=constraint(-0.07))]),
        Pin("RESET_B", "input", capacitance=0.0024, timing=[
            TimingGroup("CLK", timing_type="recovery_rising", rise_constraint=constraint(0.06)),
            TimingGroup("CLK", timing_type="removal_rising", rise_constraint=constraint(-0.03)),
            TimingGroup("RESET_B", timing_type="min_pulse_width", fall_constraint=pulse(0.14))]),
        Pin("Q", "output", function="IQ", max_capacitance=0.2, timing=[
            edge("CLK", 0.15),
            TimingGroup("RESET_B", "positive_unate", "clear", cell_fall=delay(0.13),
                        fall_transition=delay(0.045))])],
        storage=Storage("ff", attributes={"clocked_on": "CLK", "next_state": "D",
                                          "clear": "!RESET_B"}))


def latch():
    # the setup rise table carries a refined data slew index
    refined = [0.02, 0.16, 0.3, 0.9, 2.0]
    return CellView("sg13g2_dlhq_1", 19.9584, [
        Pin("D", "input", capacitance=0.0018, timing=[
            TimingGroup("GATE", timing_type="setup_falling",
                        rise_constraint=constraint(0.07, data=refined),
                        fall_constraint=constraint(0.1)),
            TimingGroup("GATE", timing_type="hold_falling", rise_constraint=constraint(-0.04),
                        fall_constraint=constraint(-0.06))]),
        Pin("GATE", "input", capacitance=0.0022, clock=True, timing=[
            TimingGroup("GATE", timing_type="min_pulse_width", rise_constraint=pulse(0.09))]),
        Pin("Q", "output", function="IQ", max_capacitance=0.2, timing=[
            edge("D", 0.11, "combinational", timing_sense="positive_unate", when="GATE",
                 sdf_cond="GATE == 1'b1"),
            edge("GATE", 0.14)])],
        storage=Storage("latch", attributes={"enable": "GATE", "data_in": "D"}))


def sequential_cells():
    # ABC maps with three combinational cells at least, a buffer among them
    buffer = CellView("sg13g2_buf_1", 7.2576, [
        Pin("A", "input", capacitance=0.0027),
        Pin("X", "output", function="A", max_capacitance=0.2,
            timing=[arc("A", "positive_unate", 0.04)])])
    return cells()[:2] + [buffer, flip_flop(), latch()]


@pytest.fixture
def sequential_library(tmp_path):
    path = tmp_path / "sequential.lib"
    write_library(path, "sg13g2_aged_tt", SEQUENTIAL_HEADER, "tt", sequential_cells(),
                  "agedlib test")
    return path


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
    with pytest.raises(ValueError, match="index_2"):
        Table(index_1, index_2, values).lookup(0.2)


def test_one_axis_lookup():
    curve = Table([0.1, 0.2, 0.4], None, [[1.0, 3.0, 4.0]])

    # first interval, halfway: (1 + 3) / 2
    assert curve.lookup(0.15) == pytest.approx(2.0)
    # last interval, a quarter of the way, with the load ignored: 3 + 0.25 * (4 - 3)
    assert curve.lookup(0.25, 7.0) == pytest.approx(3.25)
    assert curve.lookup(0.4) == pytest.approx(4.0)
    assert curve.lookup(0.1) == pytest.approx(1.0)

    for slew in (0.09, 0.41):
        with pytest.raises(ValueError, match="index_1"):
            curve.lookup(slew)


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


@pytest.mark.parametrize("case, line", [("library_unbalanced", 1), ("library_unparsed", 6),
                                        ("library_row_garbled", 15), ("library_row_short", 15),
                                        ("library_clock_garbled", 9)])
def test_reader_errors(case, line):
    with pytest.raises(LibertyError, match=f"{case}.lib:{line}:"):
        read_library(CASES / f"{case}.lib")


# sequential writing and reading

def templates_of(path):
    library = parse(path.read_text().splitlines(), str(path))[0]
    declared = {}
    for template in library.children("lu_table_template"):
        assert template.arguments[0] not in declared, f"{template.arguments[0]} is declared twice"
        declared[template.arguments[0]] = template
    return library, declared


def axis_length(group, name):
    given = group.complex_values(name)
    return len(given[-1][0].split(",")) if given else None


def test_sequential_round_trip(sequential_library):
    read = read_library(sequential_library)
    written = sequential_cells()
    assert [cell.name for cell in read] == [cell.name for cell in written]
    for cell, back in zip(written, read):
        assert_close(dataclasses.asdict(cell), dataclasses.asdict(back))

    flop = read[3]
    assert flop.storage == Storage("ff", ("IQ", "IQN"), {"clocked_on": "CLK", "next_state": "D",
                                                         "clear": "!RESET_B"})
    assert [pin.name for pin in flop.pins if pin.clock] == ["CLK"]
    assert read[4].storage.kind == "latch"
    setup = flop.pins[1].timing[0]
    assert (setup.timing_sense, setup.sdf_edges, setup.cell_rise) == (None, "both_edges", None)


def test_sequential_templates(sequential_library):
    library, declared = templates_of(sequential_library)
    assert set(declared) == {"TIMING_DELAY_7x7ds1", "TIMING_DELAY_4x4", "TIMING_DELAY_5x4",
                             "TIMING_DELAY_4x5", "CONSTRAINT_4x4", "CONSTRAINT_5x4",
                             "mpw_CONSTRAINT_4x4"}
    assert declared["CONSTRAINT_4x4"].attributes == {"variable_1": "constrained_pin_transition",
                                                     "variable_2": "related_pin_transition"}
    assert declared["mpw_CONSTRAINT_4x4"].attributes == {
        "variable_1": "constrained_pin_transition"}
    assert not declared["mpw_CONSTRAINT_4x4"].complex_values("index_2")

    # every table names a template of its own shape
    used = set()
    for cell in library.children("cell"):
        for pin in cell.children("pin"):
            for timing in pin.children("timing"):
                for table in timing.groups:
                    template = declared[table.arguments[0]]
                    used.add(table.arguments[0])
                    for name in ("index_1", "index_2"):
                        assert axis_length(table, name) == axis_length(template, name), \
                            f"{cell.arguments[0]}/{pin.arguments[0]} {table.kind} {name}"
    assert used == set(declared)


def test_sequential_text(sequential_library):
    text = sequential_library.read_text()
    assert "pin (CLK) {\n      clock : true;\n      direction : input;" in text
    assert ('    ff (IQ,IQN) {\n      clocked_on : "CLK";\n      next_state : "D";\n'
            '      clear : "!RESET_B";\n    }\n  }\n') in text
    assert ('    latch (IQ,IQN) {\n      enable : "GATE";\n      data_in : "D";\n    }\n'
            '  }\n') in text


def test_constraint_templates_only_when_used(library):
    _, declared = templates_of(library)
    assert set(declared) == {"TIMING_DELAY_7x7ds1", "TIMING_DELAY_5x4", "TIMING_DELAY_4x5"}


def test_pulse_width_of_another_length(tmp_path):
    flop = flip_flop()
    flop.pins[0].timing[0].rise_constraint = pulse(0.08, [0.02, 0.9, 2.0])
    path = tmp_path / "pulse.lib"
    write_library(path, "pulse", SEQUENTIAL_HEADER, "tt", [flop], "agedlib test")
    _, declared = templates_of(path)
    assert {"mpw_CONSTRAINT_3", "mpw_CONSTRAINT_4x4"} <= set(declared)
    assert axis_length(declared["mpw_CONSTRAINT_3"], "index_1") == 3
    assert_close(dataclasses.asdict(flop), dataclasses.asdict(read_library(path)[0]))


def test_storage_states(tmp_path):
    flop = flip_flop()
    flop.storage = Storage("ff", attributes={"clear_preset_var2": "H", "next_state": "D",
                                             "preset": "!SET_B", "clear_preset_var1": "L",
                                             "clocked_on": "CLK", "clear": "!RESET_B"})
    flop.pins.insert(3, Pin("SET_B", "input", capacitance=0.0023))
    path = tmp_path / "states.lib"
    write_library(path, "states", SEQUENTIAL_HEADER, "tt", [flop], "agedlib test")
    text = path.read_text()
    assert ('clocked_on : "CLK";\n      next_state : "D";\n      clear : "!RESET_B";\n'
            '      preset : "!SET_B";\n      clear_preset_var1 : L;\n      clear_preset_var2 : H;\n'
            in text)
    assert read_library(path)[0].storage == flop.storage


def broken(case):
    header, flop = SEQUENTIAL_HEADER, flip_flop()
    clock, data, _, output = flop.pins
    setup = data.timing[0]
    if case == "setup index_1":
        setup.rise_constraint = constraint(0.09, data=[0.02, 0.9, 0.3, 2.0])
    elif case == "setup index_2":
        setup.fall_constraint = constraint(0.12, clock=[0.02, 0.3, 0.3, 2.0])
    elif case == "setup row":
        setup.rise_constraint.values[2] = [0.1, 0.2, 0.3]
    elif case == "pulse rows":
        clock.timing[0].rise_constraint.values *= 2
    elif case == "pulse index":
        clock.timing[0].fall_constraint.index_1 = [0.02, 0.3, 0.9]
    elif case == "one-axis delay":
        output.timing[0].cell_rise = Table([0.1, 0.2], None, [[0.1, 0.2]])
    elif case == "no constraint template":
        header = dataclasses.replace(header, constraint_template=None)
    elif case == "no pulse template":
        header = dataclasses.replace(header, mpw_template=None)
    elif case == "storage kind":
        flop.storage.kind = "flop"
    elif case == "storage variables":
        flop.storage.variables = ("IQ",)
    elif case == "storage attribute":
        flop.storage.attributes["enable"] = "CLK"
    elif case == "storage data":
        del flop.storage.attributes["next_state"]
    elif case == "storage state":
        flop.storage.attributes["clear_preset_var1"] = "Q"
    return header, [flop]


@pytest.mark.parametrize("case, message", [
    ("setup index_1", "D setup_rising from CLK rise_constraint: index_1 is empty or not "
                      "increasing"),
    ("setup index_2", "fall_constraint: index_2 is empty or not increasing"),
    ("setup row", "rise_constraint: values are not 4 by 4"),
    ("pulse rows", "CLK min_pulse_width from CLK rise_constraint: values are not one row of 4"),
    ("pulse index", "fall_constraint: values are not one row of 3"),
    ("one-axis delay", "rising_edge from CLK cell_rise: a delay or transition table needs two "
                       "axes"),
    ("no constraint template", "rise_constraint: the header has no constraint template"),
    ("no pulse template", "rise_constraint: the header has no one-axis constraint template"),
    ("storage kind", "neither ff nor latch"),
    ("storage variables", "two state variables"),
    ("storage attribute", "ff has no attribute enable"),
    ("storage data", "ff needs next_state"),
    ("storage state", "clear_preset_var1 'Q' is none of L H N T X"),
])
def test_sequential_writer_errors(tmp_path, case, message):
    header, broken_cells = broken(case)
    with pytest.raises(ValueError, match=re.escape(message)):
        write_library(tmp_path / "broken.lib", "broken", header, "tt", broken_cells, "agedlib test")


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


def test_opensta_reads_sequential_library(sequential_library, tmp_path):
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (clk, rst_n, d, q);\n  input clk, rst_n, d;\n  output q;\n"
                       "  sg13g2_dfrbpq_1 u1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q));\n"
                       "endmodule\n")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {sequential_library}\n"
                      'puts "cells [llength [get_lib_cells */*]]"\n'
                      f"read_verilog {netlist}\n"
                      "link_design top\n"
                      "create_clock -name clk -period 5 [get_ports clk]\n"
                      "set_clock_transition 0.6 [get_clocks clk]\n"
                      "set_input_transition 0.6 [get_ports clk]\n"
                      "set_input_transition 0.5 [get_ports d]\n"
                      "set_input_delay 1 -clock clk [get_ports d]\n"
                      "report_checks -rise_to u1/D -path_delay max -digits 6\n"
                      "report_checks -fall_to u1/D -path_delay max -digits 6\n"
                      "report_check_types -min_pulse_width -verbose -digits 6\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and quiet(output), output
    assert "cells 5" in output

    # setup from the data slew (index_1) and the clock slew (index_2), both off the grid
    setup = flip_flop().pins[1].timing[0]
    found = re.findall(r"^\s*(-?[\d.]+)\s+[\d.]+\s+library setup time", output, re.MULTILINE)
    expected = [setup.rise_constraint.lookup(0.5, 0.6), setup.fall_constraint.lookup(0.5, 0.6)]
    assert [-float(value) for value in found] == pytest.approx(expected, abs=2e-6), output

    # a low clock pulse from the one-axis table
    width = re.search(r"^\s*([\d.]+)\s+required pulse width \(low\)", output, re.MULTILINE)
    assert width, output
    expected = flip_flop().pins[0].timing[0].fall_constraint.lookup(0.6)
    assert float(width[1]) == pytest.approx(expected, abs=2e-6)


def test_yosys_reads_sequential_library(sequential_library):
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {sequential_library}"],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and quiet(output), output
    assert "Imported 5 cell types" in output


def test_yosys_maps_flip_flop(sequential_library):
    script = (f"read_verilog {CASES / 'dff_clear.v'}; synth -top dff_clear; "
              f"dfflibmap -liberty {sequential_library}; abc -liberty {sequential_library}; "
              f"stat -liberty {sequential_library}")
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    # ABC's own notes are left to ABC
    own = [line for line in output.splitlines() if not line.startswith("ABC:")]
    assert quiet("\n".join(own)), output
    assert "mapped 1 $_DFF_PN0_ cells to \\sg13g2_dfrbpq_1 cells" in output
    assert re.search(r"^\s*1\s+[\d.]+\s+sg13g2_dfrbpq_1$", output, re.MULTILINE), output


SAMPLE = Path(__file__).parent.parent / "liberty" / "sg13g2_aged_tt.lib"


def test_tools_read_committed_sample():
    script = f"read_liberty {SAMPLE}\nputs \"cells [llength [get_lib_cells */*]]\"\n"
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "/dev/stdin"], input=script,
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and quiet(output), output
    assert "cells 10" in output

    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {SAMPLE}"],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and quiet(output), output
    assert "Imported 10 cell types" in output
