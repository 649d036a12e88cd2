import tomllib
from pathlib import Path

import pytest

from agedlib.kit import Kit
from agedlib.logic import (LogicError, State, capacitance_states, drive, recognise, stack_depth,
                           truth_table)
from agedlib.netlist import read_cell
from agedlib.recognition import Expression

CASES = Path(__file__).parent / "cases"
EXPECTED = tomllib.loads((CASES / "truth_tables.toml").read_text())
DRIVES = {"sg13g2_a21oi_1": 1, "sg13g2_mux2_1": 1, "sg13g2_xnor2_1": 1, "sg13g2_nor3_2": 2,
          "sg13g2_ebufn_2": 2, "sg13g2_buf_8": 8, "sg13g2_inv_1": 1, "sg13g2_nand2_1": 1}


@pytest.fixture(scope="module")
def spice():
    return Kit().spice


@pytest.fixture(scope="module")
def logic(spice):
    return {name: recognise(read_cell(spice, name)) for name in EXPECTED}


def expected_table(name):
    entry = EXPECTED[name]
    outputs = [key for key in entry if key != "inputs"]
    vectors = entry[outputs[0]].keys()
    return entry["inputs"], {tuple(int(bit) for bit in vector): {out: entry[out][vector] for out in outputs}
                             for vector in vectors}


def arcs(result, related, timing_type="combinational"):
    found = [arc for arc in result.arcs if arc.related_pin == related and arc.timing_type == timing_type]
    assert len(found) == 1, f"{related} {timing_type}: {found}"
    return found[0]


def whens(arc):
    return [state.when for state in arc.states]


@pytest.mark.parametrize("name", EXPECTED)
def test_truth_table(logic, name):
    inputs, table = expected_table(name)
    assert len(table) == 2 ** len(inputs)
    assert logic[name].cell.inputs == inputs
    assert logic[name].table == table
    assert truth_table(logic[name].cell) == table


@pytest.mark.parametrize("name", EXPECTED)
def test_function_evaluates_to_table(logic, name):
    inputs, table = expected_table(name)
    for out, function in logic[name].functions.items():
        expression = Expression(function)
        for vector, row in table.items():
            if row[out] != "Z":
                assert expression(dict(zip(inputs, vector))) == row[out], (function, vector)


def test_a21oi_arcs(logic):
    result = logic["sg13g2_a21oi_1"]
    assert {(arc.related_pin, arc.pin, arc.timing_type) for arc in result.arcs} == \
        {("A1", "Y", "combinational"), ("A2", "Y", "combinational"), ("B1", "Y", "combinational")}

    b1 = arcs(result, "B1")
    assert whens(b1) == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert {state.sense for state in b1.states} == {"negative"}
    assert b1.timing_sense == "negative_unate"

    assert whens(arcs(result, "A1")) == ["A2&!B1"]
    assert whens(arcs(result, "A2")) == ["A1&!B1"]
    assert arcs(result, "A1").timing_sense == arcs(result, "A2").timing_sense == "negative_unate"

    assert b1.states[1].sdf_cond == "A1 == 1'b0 && A2 == 1'b1"
    assert b1.states[1] == State((("A1", 0), ("A2", 1)), "negative")


def test_mux2_arcs(logic):
    result = logic["sg13g2_mux2_1"]
    select = arcs(result, "S")
    assert select.timing_sense == "non_unate"
    assert [(state.when, state.sense) for state in select.states] == \
        [("!A0&A1", "positive"), ("A0&!A1", "negative")]
    assert select.states[0].sdf_cond == "A0 == 1'b0 && A1 == 1'b1"

    for data, when in (("A0", ["!A1&!S", "A1&!S"]), ("A1", ["!A0&S", "A0&S"])):
        arc = arcs(result, data)
        assert arc.timing_sense == "positive_unate"
        assert whens(arc) == when


def test_xnor2_arcs(logic):
    result = logic["sg13g2_xnor2_1"]
    for related, other in (("A", "B"), ("B", "A")):
        arc = arcs(result, related)
        assert arc.timing_sense == "non_unate"
        assert [(state.when, state.sense) for state in arc.states] == \
            [(f"!{other}", "negative"), (other, "positive")]


def test_single_input_arcs(logic):
    for name, sense in (("sg13g2_inv_1", "negative_unate"), ("sg13g2_buf_8", "positive_unate")):
        arc = arcs(logic[name], "A")
        assert arc.timing_sense == sense
        assert whens(arc) == [None]
        assert arc.states[0].sdf_cond is None


def test_ebufn_three_state(logic):
    result = logic["sg13g2_ebufn_2"]
    assert result.functions == {"Z": "A"}
    assert result.three_state == {"Z": "TE_B"}
    assert {(arc.related_pin, arc.timing_type) for arc in result.arcs} == \
        {("A", "combinational"), ("TE_B", "three_state_enable"), ("TE_B", "three_state_disable")}

    data = arcs(result, "A")
    assert whens(data) == ["!TE_B"]
    assert data.timing_sense == "positive_unate"

    for timing_type in ("three_state_enable", "three_state_disable"):
        arc = arcs(result, "TE_B", timing_type)
        assert arc.pin == "Z"
        assert [(state.when, state.level) for state in arc.states] == [("!A", 0), ("A", 1)]


def test_ebufn_three_state_sense(logic):
    # TE_B is active low, so the output is enabled on its fall and disabled on its rise
    result = logic["sg13g2_ebufn_2"]
    assert arcs(result, "TE_B", "three_state_enable").timing_sense == "negative_unate"
    assert arcs(result, "TE_B", "three_state_disable").timing_sense == "positive_unate"


def test_functions(logic):
    assert logic["sg13g2_inv_1"].functions == {"Y": "!A"}
    assert logic["sg13g2_buf_8"].functions == {"X": "A"}
    assert logic["sg13g2_nor3_2"].functions == {"Y": "!A&!B&!C"}
    for name in EXPECTED:
        if name != "sg13g2_ebufn_2":
            assert logic[name].three_state == {}


def test_drive(spice):
    reference = read_cell(spice, "sg13g2_inv_1")
    found = {name: drive(read_cell(spice, name), reference) for name in DRIVES}
    assert found == DRIVES


def test_stack_depth(spice):
    # series devices of one type between the output and its rail, whichever type is deeper
    depths = {"sg13g2_a21oi_1": 2, "sg13g2_mux2_1": 1, "sg13g2_xnor2_1": 2, "sg13g2_nor3_2": 3,
              "sg13g2_ebufn_2": 2, "sg13g2_buf_8": 1, "sg13g2_inv_1": 1, "sg13g2_nand2_1": 2,
              "sg13g2_nand4_1": 4, "sg13g2_nor2_1": 2}
    assert {name: stack_depth(read_cell(spice, name)) for name in depths} == depths


def test_capacitance_states(spice):
    for name in EXPECTED:
        cell = read_cell(spice, name)
        for pin in cell.inputs:
            states = capacitance_states(cell, pin)
            assert len(states) == 2 ** (len(cell.inputs) - 1)
            assert len(set(states)) == len(states)
            for state in states:
                assert [side for side, _ in state] == [p for p in cell.inputs if p != pin]
    assert capacitance_states(read_cell(spice, "sg13g2_inv_1"), "A") == [()]
    assert capacitance_states(read_cell(spice, "sg13g2_buf_8"), "A") == [()]
    assert len(capacitance_states(read_cell(spice, "sg13g2_a21oi_1"), "B1")) == 4
    assert capacitance_states(read_cell(spice, "sg13g2_ebufn_2"), "TE_B") == [(("A", 0),), (("A", 1),)]


def test_storage_loop_holds_state(spice):
    cell = read_cell(spice, "sg13g2_dlhq_1")
    with pytest.raises(LogicError, match="sg13g2_dlhq_1: .*holds state"):
        recognise(cell)


def test_output_driven_both_ways():
    cell = read_cell(CASES / "contention.spice", "shorted_output")
    with pytest.raises(LogicError, match=r"shorted_output: Y is driven both ways at \{'A': 0, 'B': 1\}"):
        truth_table(cell)


def test_net_driven_both_ways():
    cell = read_cell(CASES / "contention.spice", "shorted_net")
    with pytest.raises(LogicError, match="net1 is driven both ways"):
        truth_table(cell)
