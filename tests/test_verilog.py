import itertools
from pathlib import Path
from types import SimpleNamespace

import pytest

from agedlib.kit import Kit
from agedlib.recognition import Expression
from agedlib.verilog import (VerilogError, blocks, compare_storage, kit_module, kit_storage,
                             read_module, read_primitives, storage_role)

CASES = Path(__file__).parent / "cases"
MODULES = CASES / "verilog_modules.v"


def agrees(text, truth, names):
    """Whether an expression equals a hand-written level function at every assignment."""
    expression = Expression(text)
    for levels in itertools.product((0, 1), repeat=len(names)):
        values = dict(zip(names, levels))
        values["IQN"] = 1 - values["IQ"]
        if expression(values) != truth(values):
            return False
    return True


def check(storage, kind, attributes, functions, names):
    assert storage.kind == kind
    assert set(storage.attributes) == set(attributes)
    assert set(storage.functions) == set(functions)
    for key, truth in attributes.items():
        assert agrees(storage.attributes[key], truth, names), key
    for key, truth in functions.items():
        assert agrees(storage.functions[key], truth, names), key


def test_dfrbpq():
    storage = kit_storage(kit_module(Kit(), "sg13g2_dfrbpq_1"))
    check(storage, "ff",
          {"clocked_on": lambda v: v["CLK"], "next_state": lambda v: v["D"],
           "clear": lambda v: 1 - v["RESET_B"]},
          {"Q": lambda v: v["IQ"]}, ["CLK", "D", "RESET_B", "IQ"])
    assert storage.attributes["clear"] == "!RESET_B"


def test_dlhq():
    storage = kit_storage(kit_module(Kit(), "sg13g2_dlhq_1"))
    check(storage, "latch", {"enable": lambda v: v["GATE"], "data_in": lambda v: v["D"]},
          {"Q": lambda v: v["IQ"]}, ["D", "GATE", "IQ"])


def test_dfrbp_inverted_output():
    storage = kit_storage(kit_module(Kit(), "sg13g2_dfrbp_1"))
    check(storage, "ff",
          {"clocked_on": lambda v: v["CLK"], "next_state": lambda v: v["D"],
           "clear": lambda v: 1 - v["RESET_B"]},
          {"Q": lambda v: v["IQ"], "Q_N": lambda v: 1 - v["IQ"]}, ["CLK", "D", "RESET_B", "IQ"])
    assert storage.functions["Q_N"] == "IQN"


def test_scan_flip_flop():
    storage = kit_storage(kit_module(Kit(), "sg13g2_sdfrbpq_1"))
    check(storage, "ff",
          {"clocked_on": lambda v: v["CLK"],
           "next_state": lambda v: v["SCD"] if v["SCE"] else v["D"],
           "clear": lambda v: 1 - v["RESET_B"]},
          {"Q": lambda v: v["IQ"]}, ["CLK", "D", "RESET_B", "SCD", "SCE", "IQ"])


def test_clock_gate():
    storage = kit_storage(kit_module(Kit(), "sg13g2_lgcp_1"))
    check(storage, "latch", {"enable": lambda v: 1 - v["CLK"], "data_in": lambda v: v["GATE"]},
          {"GCLK": lambda v: v["CLK"] & v["IQ"]}, ["CLK", "GATE", "IQ"])


def test_set_and_reset():
    storage = kit_storage(kit_module(Kit(), "sg13g2_sdfbbp_1"))
    assert storage.attributes["preset"] == "!SET_B"
    assert storage.attributes["clear"] == "!RESET_B"

    # the kit's primitive lets preset win when both are active
    assert storage.attributes["clear_preset_var1"] == "H"
    assert storage.attributes["clear_preset_var2"] == "L"


def test_no_storage():
    kit = Kit()
    assert kit_storage(kit_module(kit, "sg13g2_a21oi_1")) is None
    assert kit_storage(kit_module(kit, "sg13g2_mux4_1")) is None
    assert kit_storage(kit_module(kit, "sg13g2_sighold")) is None


def test_kit_primitives():
    primitives = read_primitives(Kit().udp)
    roles = {name: storage_role(primitives[name])
             for name in ("ihp_latch", "ihp_dff", "ihp_dff_r", "ihp_dff_sr_0", "ihp_latch_s")}
    assert [(role.kind, role.clock_level) for role in roles.values()] == \
        [("latch", 1), ("ff", 1), ("ff", 1), ("ff", 1), ("latch", 1)]
    assert roles["ihp_dff_r"].clear == ("r", 1) and roles["ihp_dff_r"].preset is None
    assert roles["ihp_dff_sr_0"].both == 0
    assert roles["ihp_latch_s"].preset == ("s", 1)

    # the mux4 table follows its port list, not its input declaration
    mux = primitives["ihp_mux4"]
    assert not mux.sequential
    for a, b, c, d, s0, s1 in itertools.product((0, 1), repeat=6):
        assert mux.output([a, b, c, d, s0, s1]) == [a, b, c, d][s0 + 2 * s1]


@pytest.fixture(scope="module")
def primitives():
    return read_primitives(CASES / "verilog_udp.v")


def test_falling_edge_and_low_clear(primitives):
    storage = kit_storage(read_module(MODULES, "negative_ff", primitives))
    check(storage, "ff",
          {"clocked_on": lambda v: 1 - v["CLK"],
           "next_state": lambda v: v["SD"] if v["SE"] else v["D"],
           "clear": lambda v: 1 - v["RN"]},
          {"Q": lambda v: v["IQ"], "Q_N": lambda v: 1 - v["IQ"]},
          ["CLK", "D", "RN", "SE", "SD", "IQ"])


def test_unparsed_line(primitives):
    with pytest.raises(VerilogError, match=r"modules.v:83: cannot read 'assign Q = int_IQ'"):
        read_module(MODULES, "unparsed", primitives)


@pytest.mark.parametrize("name, message", [
    ("two_stores", r":27: two_stores has 2 storage primitives"),
    ("no_direction", r":30: port D of no_direction has no direction"),
    ("never_stores", r"primitive hold: q neither follows d"),
    ("three_state_clock", r":46: gated is driven by bufif1"),
    ("gate_loop", r":54: net first of gate_loop lies on a loop"),
    ("undriven", r"net floating of undriven has no driver"),
    ("short_gate", r":68: neg_dff_rn takes 4 nets"),
    ("missing", r"no module missing"),
])
def test_bad_module(primitives, name, message):
    with pytest.raises(VerilogError, match=message):
        kit_storage(read_module(MODULES, name, primitives))


@pytest.mark.parametrize("case, message", [
    ("verilog_unended.v", r"verilog_unended.v:4: statement is not ended by ';'"),
    ("verilog_unclosed_ifdef.v", r"`ifdef without `endif"),
])
def test_bad_file(case, message):
    with pytest.raises(VerilogError, match=message):
        blocks(CASES / case, "module")


def test_garbled_table():
    with pytest.raises(VerilogError, match=r"verilog_udp_garbled.v:7: cannot read table row"):
        read_primitives(CASES / "verilog_udp_garbled.v")


def recognised(kind="ff", attributes=None, functions=None):
    attributes = attributes or {"clocked_on": "CLK", "next_state": "D"}
    return SimpleNamespace(cell=SimpleNamespace(name="cell", inputs=["CLK", "D"], outputs=["Q"]),
                           kind=kind, attributes=attributes, functions=functions or {"Q": "IQ"})


def expected(kind="ff", attributes=None, functions=None):
    attributes = attributes or {"clocked_on": "CLK", "next_state": "D"}
    return SimpleNamespace(cell="cell", kind=kind, attributes=attributes,
                           functions=functions or {"Q": "IQ"})


def test_compare_equal():
    assert compare_storage(recognised(), expected()) == []
    assert compare_storage(recognised(functions={"Q": "!IQ"}),
                           expected(functions={"Q": "IQN"})) == []
    assert compare_storage(recognised(attributes={"clocked_on": "CLK", "next_state": "(A&B) | A"}),
                           expected(attributes={"clocked_on": "CLK", "next_state": "A"})) == []


@pytest.mark.parametrize("ours, theirs, detail", [
    ("D", "D&SCE", "recognised `D` differs at D=1 SCE=0 (recognised 1, Verilog 0)"),
    ("D&SCE", "D", "recognised `D&SCE` differs at D=1 SCE=0 (recognised 0, Verilog 1)"),
])
def test_compare_unequal(ours, theirs, detail):
    mismatches = compare_storage(recognised(attributes={"clocked_on": "CLK", "next_state": ours}),
                                 expected(attributes={"clocked_on": "CLK", "next_state": theirs}))
    assert [(m.cell, m.pin, m.attribute, m.text, m.detail) for m in mismatches] == \
        [("cell", "IQ", "next_state", theirs, detail)]


@pytest.mark.parametrize("ours, theirs, detail", [
    ("IQ", "IQN", "recognised `IQ` differs at IQ=0 (recognised 0, Verilog 1)"),
    ("IQN", "IQ", "recognised `IQN` differs at IQ=0 (recognised 1, Verilog 0)"),
])
def test_compare_output_unequal(ours, theirs, detail):
    mismatches = compare_storage(recognised(functions={"Q": ours}),
                                 expected(functions={"Q": theirs}))
    assert [(m.pin, m.attribute, m.detail) for m in mismatches] == [("Q", "function", detail)]


def test_attribute_on_one_side():
    with_clear = {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
    mismatches = compare_storage(recognised(attributes=with_clear), expected())
    assert [(m.attribute, m.text, m.detail) for m in mismatches] == \
        [("clear", "", "the kit's Verilog gives none, recognised `!RESET_B`")]
    mismatches = compare_storage(recognised(), expected(attributes=with_clear))
    assert [(m.attribute, m.text, m.detail) for m in mismatches] == \
        [("clear", "!RESET_B", "not recognised")]


def test_output_on_one_side():
    mismatches = compare_storage(recognised(), expected(functions={"Q": "IQ", "Q_N": "IQN"}))
    assert [(m.pin, m.detail) for m in mismatches] == [("Q_N", "not recognised")]
    mismatches = compare_storage(recognised(functions={"Q": "IQ", "Q_N": "IQN"}), expected())
    assert [(m.pin, m.detail) for m in mismatches] == \
        [("Q_N", "the kit's Verilog gives none, recognised `IQN`")]


def test_compare_kind():
    latch = {"enable": "CLK", "data_in": "D"}
    mismatches = compare_storage(recognised("latch", latch), expected())
    assert [(m.attribute, m.text, m.detail) for m in mismatches] == \
        [("kind", "ff", "recognised as latch")]
    mismatches = compare_storage(recognised(), expected("latch", latch))
    assert [(m.attribute, m.text, m.detail) for m in mismatches] == \
        [("kind", "latch", "recognised as ff")]
    mismatches = compare_storage(recognised(), None)
    assert [m.detail for m in mismatches] == ["the kit's Verilog holds no state, recognised as ff"]


def test_compare_both_active():
    ours = {"clocked_on": "CLK", "next_state": "D", "clear": "!R", "preset": "!S",
            "clear_preset_var1": "L", "clear_preset_var2": "H"}
    theirs = dict(ours, clear_preset_var1="H", clear_preset_var2="L")
    mismatches = compare_storage(recognised(attributes=ours), expected(attributes=theirs))
    assert [(m.attribute, m.text, m.detail) for m in mismatches] == \
        [("clear_preset_var1", "H", "recognised L"), ("clear_preset_var2", "L", "recognised H")]


def test_compare_garbled():
    mismatches = compare_storage(recognised(attributes={"clocked_on": "CLK", "next_state": "D&"}),
                                 expected())
    assert [(m.attribute, m.text) for m in mismatches] == [("next_state", "D")]
    assert "ends early" in mismatches[0].detail
