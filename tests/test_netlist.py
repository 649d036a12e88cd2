from pathlib import Path

import pytest

from agedlib.kit import Kit
from agedlib.netlist import NetlistError, cell_names, read_cell, value

CASES = Path(__file__).parent / "cases"

# ports, device count, inputs, outputs
CELLS = {
    "sg13g2_a21oi_1": (["Y", "A1", "A2", "B1", "VDD", "VSS"], 6, ["A1", "A2", "B1"], ["Y"]),
    "sg13g2_mux2_1": (["X", "A0", "A1", "S", "VDD", "VSS"], 12, ["A0", "A1", "S"], ["X"]),
    "sg13g2_xnor2_1": (["Y", "A", "B", "VDD", "VSS"], 10, ["A", "B"], ["Y"]),
    "sg13g2_nor3_2": (["Y", "A", "B", "C", "VDD", "VSS"], 6, ["A", "B", "C"], ["Y"]),
    "sg13g2_ebufn_2": (["Z", "A", "TE_B", "VDD", "VSS"], 8, ["A", "TE_B"], ["Z"]),
    "sg13g2_buf_8": (["X", "A", "VDD", "VSS"], 4, ["A"], ["X"]),
    "sg13g2_inv_1": (["Y", "A", "VDD", "VSS"], 2, ["A"], ["Y"]),
    "sg13g2_nand2_1": (["Y", "A", "B", "VDD", "VSS"], 4, ["A", "B"], ["Y"]),
}


@pytest.fixture(scope="module")
def spice():
    return Kit().spice


@pytest.mark.parametrize("name", CELLS)
def test_kit_cell(spice, name):
    ports, count, inputs, outputs = CELLS[name]
    cell = read_cell(spice, name)
    assert cell.name == name
    assert cell.ports == ports
    assert len(cell.devices) == count
    assert (cell.vdd, cell.vss) == ("VDD", "VSS")
    assert cell.inputs == inputs
    assert cell.outputs == outputs
    assert cell.lines[0].lower().startswith(f".subckt {name}")
    assert cell.lines[-1].lower().startswith(".ends")


def test_kit_devices(spice):
    cell = read_cell(spice, "sg13g2_nor3_2")
    device = next(d for d in cell.devices if d.name == "XP2")
    assert (device.kind, device.drain, device.gate, device.source, device.bulk) == \
        ("p", "Y", "C", "net2", "VDD")
    assert device.w == pytest.approx(2.24e-6)
    assert device.l == pytest.approx(130e-9)
    assert (device.ng, device.m) == (2, 1)
    assert {d.kind for d in cell.devices if d.gate == "A"} == {"n", "p"}


def test_cell_names(spice):
    names = cell_names(spice)
    assert set(CELLS) <= set(names)
    assert len(names) == len(set(names))


@pytest.mark.parametrize("text, number", [("740.00n", 740e-9), ("1.12u", 1.12e-6), ("1meg", 1e6),
                                          ("1MEG", 1e6), ("1m", 1e-3), ("0.13U", 130e-9),
                                          ("3", 3.0), ("1e-6", 1e-6),
                                          ("4.5k", 4500.0), ("2f", 2e-15)])
def test_unit_suffixes(text, number):
    assert value(text, "here") == pytest.approx(number)


@pytest.mark.parametrize("text", ["wide", "740.00x", "2.24um", "1mil", "1e", "1megs", "u1"])
def test_garbled_number(text):
    with pytest.raises(NetlistError, match=f"here: cannot read number '{text}'"):
        value(text, "here")


def test_continuation_lines():
    cell = read_cell(CASES / "continued.spice", "continued")
    pmos, nmos = cell.devices
    assert (pmos.w, pmos.l, pmos.ng) == (pytest.approx(1.12e-6), pytest.approx(130e-9), 1)
    assert (nmos.kind, nmos.model) == ("n", "sg13_lv_nmos")
    assert (nmos.w, nmos.l) == (pytest.approx(740e-9), pytest.approx(130e-9))
    assert (nmos.ng, nmos.m) == (2, 3)
    assert len(cell.lines) == 7
    assert (cell.inputs, cell.outputs) == (["A"], ["Y"])


@pytest.mark.parametrize("case, name, message", [
    ("garbled", "short_terminal", r"garbled\.spice:4: device needs four terminals"),
    ("garbled", "bad_width", r"garbled\.spice:9: cannot read number 'wide'"),
    ("garbled", "resistor", r"garbled\.spice:15: unparsed line 'R0 Y VSS 1meg'"),
    ("unknown_model", "unknown_model", r"unknown_model\.spice:4: unknown device model 'sg13_hv_nmos'"),
    ("garbled_unit", "garbled_unit", r"garbled_unit\.spice:4: cannot read number '740\.00x'"),
    ("garbled_count", "half_multiplier", r"garbled_count\.spice:4: m=0\.5 is not a positive whole number"),
    ("garbled_count", "no_fingers", r"garbled_count\.spice:8: ng=0 is not a positive whole number"),
    ("garbled_count", "negative_multiplier", r"garbled_count\.spice:13: m=-1 is not a positive whole number"),
    ("missing_ends", "runs_on", r"missing_ends\.spice:2: subcircuit runs_on has no \.ends"),
    ("floating_gate", "floating_gate", r"floating_gate\.spice:5: gate net open of floating_gate "
                                       r"is driven by nothing"),
])
def test_refused_line(case, name, message):
    with pytest.raises(NetlistError, match=message):
        read_cell(CASES / f"{case}.spice", name)


def test_whole_counts_written_as_floats():
    pmos, _ = read_cell(CASES / "garbled_count.spice", "whole_floats").devices
    assert (pmos.ng, pmos.m) == (2, 1)
    assert isinstance(pmos.ng, int) and isinstance(pmos.m, int)


def test_subcircuit_after_one_without_end():
    cell = read_cell(CASES / "missing_ends.spice", "next_cell")
    assert len(cell.devices) == 2


def test_bytes_that_are_not_text(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"* inverter\n.subckt inv Y A VDD VSS\nXP0 Y A VDD VDD sg13_lv_pmos w=1.12\xb5\n")
    with pytest.raises(NetlistError, match=r"binary\.spice:3: byte 0xb5 is not UTF-8"):
        read_cell(path, "inv")
    with pytest.raises(NetlistError, match=r"binary\.spice:3:"):
        cell_names(path)


def test_missing_subcircuit():
    with pytest.raises(NetlistError, match=r"garbled\.spice: no subcircuit nocell"):
        read_cell(CASES / "garbled.spice", "nocell")


def test_subcircuit_without_end_names_its_line():
    with pytest.raises(NetlistError, match=r"garbled\.spice:18: subcircuit no_end has no \.ends"):
        read_cell(CASES / "garbled.spice", "no_end")


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        read_cell(tmp_path / "absent.spice", "sg13g2_inv_1")
