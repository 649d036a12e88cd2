import itertools
import re

import pytest

from agedlib.kit import Kit
from agedlib.liberty import parse
from agedlib.logic import LogicError, recognise
from agedlib.netlist import read_cell
from agedlib.recognition import (COMMAND, Expression, ExpressionError, compare, kit_pins, main,
                                 recognition_report)


def table(text, names):
    expression = Expression(text)
    return [expression(dict(zip(names, levels))) for levels in itertools.product((0, 1), repeat=len(names))]


@pytest.mark.parametrize("text, names, levels", [
    ("!((A1*A2)+B1)", ["A1", "A2", "B1"], [1, 0, 1, 0, 1, 0, 0, 0]),
    ("(A&B)|(!A&!B)", ["A", "B"], [1, 0, 0, 1]),
    ("A^B", ["A", "B"], [0, 1, 1, 0]),
    ("!(A^B)", ["A", "B"], [1, 0, 0, 1]),
    ("A'", ["A"], [1, 0]),
    ("(A+B)'", ["A", "B"], [1, 0, 0, 0]),
    ("A B", ["A", "B"], [0, 0, 0, 1]),
    ("A !B", ["A", "B"], [0, 0, 1, 0]),
    ("A+B*C", ["A", "B", "C"], [0, 0, 0, 1, 1, 1, 1, 1]),
    ("A|B^C", ["A", "B", "C"], [0, 1, 1, 0, 1, 1, 1, 1]),
    ("!A*B", ["A", "B"], [0, 1, 0, 0]),
    ("(!S*A0)+(S*A1)", ["A0", "A1", "S"], [0, 0, 0, 1, 1, 0, 1, 1]),
    ("1", [], [1]),
    ("0", [], [0]),
    ("A*1", ["A"], [0, 1]),
])
def test_expression(text, names, levels):
    assert table(text, names) == levels


def test_expression_names():
    assert Expression("!((A1*A2)+B1)").names == {"A1", "A2", "B1"}
    assert Expression("1").names == set()


@pytest.mark.parametrize("text", ["", "(A*B", "A*B)", "A*", "A + + B", "A $ B", "!", "2", "A & (B | )"])
def test_garbled_expression(text):
    with pytest.raises(ExpressionError):
        Expression(text)


def test_unknown_name():
    with pytest.raises(ExpressionError, match="names C"):
        Expression("A*C")({"A": 1, "B": 0})


def test_kit_pins():
    pins = kit_pins(Kit().liberty("tt"))
    assert pins["sg13g2_a21oi_1"] == {"Y": {"function": "!((A1*A2)+B1)"}}
    assert pins["sg13g2_ebufn_2"] == {"Z": {"function": "A", "three_state": "TE_B"}}
    assert pins["sg13g2_tiehi"] == {"L_HI": {"function": "1"}}

    # pins of a test_cell group are not the cell's own
    assert pins["sg13g2_sdfbbp_1"] == {"Q": {"function": "IQ"}, "Q_N": {"function": "IQN"}}


def kit_logic(name):
    return recognise(read_cell(Kit().spice, name))


def hand_pins(tmp_path, name, pin):
    path = tmp_path / "hand.lib"
    path.write_text(f"""library (hand) {{
  cell ({name}) {{
    pin (A) {{ direction : "input"; }}
    pin ({pin}) {{
      direction : "output";
      function : "A";
      three_state : "!TE_B";
    }}
  }}
}}
""")
    return kit_pins(path)[name]


def test_three_state_differs(tmp_path):
    mismatches = compare(kit_logic("sg13g2_ebufn_2"), hand_pins(tmp_path, "sg13g2_ebufn_2", "Z"))
    assert [(m.pin, m.attribute, m.text) for m in mismatches] == [("Z", "three_state", "!TE_B")]
    assert mismatches[0].detail == "differs at A TE_B = 00, 01, 10, 11"


def test_three_state_on_an_output_always_driven(tmp_path):
    pins = hand_pins(tmp_path, "sg13g2_buf_1", "X")
    mismatches = compare(kit_logic("sg13g2_buf_1"), pins)
    assert [(m.pin, m.attribute, m.detail) for m in mismatches] == \
        [("X", "three_state", "recognised as always driven")]


def test_three_state_missing_from_the_kit():
    mismatches = compare(kit_logic("sg13g2_ebufn_2"), {"Z": {"function": "A"}})
    assert [(m.attribute, m.detail) for m in mismatches] == \
        [("three_state", "the kit gives no three_state, recognised TE_B")]


def test_three_state_equal():
    assert compare(kit_logic("sg13g2_einvn_2"), {"Z": {"function": "!(A)", "three_state": "TE_B"}}) == []


def kit_combinational():
    path = Kit().liberty("tt")
    library, = parse(path.read_text().splitlines(), str(path))
    names = set()
    for cell in library.children("cell"):
        driven = any(pin.attributes.get("direction") == "output" and "function" in pin.attributes
                     for pin in cell.children("pin"))
        if driven and not any(cell.children(kind) for kind in ("ff", "latch", "statetable")):
            names.add(cell.arguments[0])
    return names


def kit_sequential():
    path = Kit().liberty("tt")
    library, = parse(path.read_text().splitlines(), str(path))
    return {cell.arguments[0] for cell in library.children("cell")
            if any(cell.children(kind) for kind in ("ff", "latch", "statetable"))}


def test_report_on_kit(tmp_path):
    out = tmp_path / "recognition.md"
    result = recognition_report(Kit(), out)
    counts = result.counts
    assert counts["cells in the SPICE file"] == len(result.cells)
    combinational = kit_combinational()
    assert len(combinational) == 60
    assert counts["recognised as combinational"] == len(combinational)
    assert set(result.recognised) == combinational
    assert counts["mismatching the kit's function and three_state"] == 0 and result.mismatches == []
    assert sorted(result.equal) == sorted(combinational)
    assert counts["equal to the kit's function and three_state"] == len(combinational)

    # the kit's Liberty gives the clock gates a statetable in place of a latch group
    sequential = kit_sequential()
    assert len(sequential) == 16
    assert set(result.sequential) == sequential
    assert set(result.sequential_equal) == sequential
    assert counts["holding state"] == 17
    assert counts["recognised as sequential"] == counts["equal to the kit's Verilog"] == 16
    assert counts["mismatching the kit's Verilog"] == 0
    assert counts["recognised as combinational"] + counts["recognised as sequential"] \
        + counts["not recognised"] == counts["cells in the SPICE file"]

    reasons = dict((name, reason) for name, reason, _ in result.refused)
    assert reasons["sg13g2_sighold"] == "storage with no clock (keeper)"
    assert "no devices" in reasons["sg13g2_fill_1"]
    assert "no outputs" in reasons["sg13g2_decap_4"]
    assert "dantenna" in reasons["sg13g2_antennanp"]
    details = dict((name, detail) for name, _, detail in result.refused)
    assert re.fullmatch(r"line \d+: device needs four terminals and a model: 'XD1 .*dantenna.*'",
                        details["sg13g2_antennanp"])
    assert "net SH holds state" in details["sg13g2_sighold"]
    for name in ("sg13g2_a21oi_1", "sg13g2_ebufn_2", "sg13g2_mux4_1", "sg13g2_tielo"):
        assert name in result.equal

    text = out.read_text()
    first = text.splitlines()[0]
    assert "agedlib/recognition.py" in first and COMMAND in first
    assert f"| recognised as combinational | {counts['recognised as combinational']} |" in text
    assert "| recognised as sequential | 16 |" in text
    assert "| sg13g2_sighold | storage with no clock (keeper) |" in text
    assert "`three_state`" in text and "`clear_preset_var1`" in text
    assert "Every recognised cell is equal to the kit's function and three_state, and every " \
        "sequential cell to the kit's Verilog." in text


def altered_kit(root):
    """A copy of the kit whose Verilog inverts the output of sg13g2_dlhq_1 and garbles
    sg13g2_dfrbpq_1."""
    kit = Kit()
    folder = root / "ihp-sg13g2"
    for path in (kit.spice, kit.liberty("tt"), kit.udp):
        copy = folder / path.relative_to(kit.root)
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.symlink_to(path)
    text = kit.verilog.read_text()
    latch = "ihp_latch (int_fwire_IQ, notifier, delayed_GATE, delayed_D);\n\tbuf (Q, int_fwire_IQ);"
    register = "module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);\n"
    assert text.count(latch) == 1 and text.count(register) == 1
    text = text.replace(latch, latch.replace("buf (Q", "not (Q"))
    text = text.replace(register, register + "\tassign Q = D;\n")
    (folder / kit.verilog.relative_to(kit.root)).write_text(text)
    return folder


def test_sequential_mismatch(tmp_path, monkeypatch, capsys):
    import agedlib.sequential

    original = agedlib.sequential.recognise_sequential

    def refuse_dlhr(cell):
        if cell.name == "sg13g2_dlhr_1":
            raise LogicError("sg13g2_dlhr_1: storage at a, b is not resolved by 3 held nets "
                             "or fewer")
        return original(cell)

    altered_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(agedlib.sequential, "recognise_sequential", refuse_dlhr)
    out = tmp_path / "recognition.md"
    result = recognition_report(Kit(), out)
    counts = result.counts
    assert counts["recognised as sequential"] == 15
    assert counts["equal to the kit's Verilog"] == 13
    assert counts["mismatching the kit's Verilog"] == 2
    assert counts["mismatching the kit's function and three_state"] == 0

    mismatches = {m.cell: m for m in result.mismatches}
    latch = mismatches["sg13g2_dlhq_1"]
    assert (latch.pin, latch.attribute, latch.text) == ("Q", "function", "IQN")
    assert latch.detail == "recognised `IQ` differs at IQ=0 (recognised 0, Verilog 1)"
    register = mismatches["sg13g2_dfrbpq_1"]
    assert register.attribute == "Verilog"
    assert re.fullmatch(r"line \d+: cannot read 'assign Q = D' in module sg13g2_dfrbpq_1",
                        register.detail)
    reasons = dict((name, reason) for name, reason, _ in result.refused)
    assert reasons["sg13g2_dlhr_1"] == "storage at a, b is not resolved by 3 held nets or fewer"

    text = out.read_text()
    assert "| sg13g2_dlhq_1 | Q | function | `IQN` | recognised `IQ` differs at IQ=0" in text
    assert "| mismatching the kit's Verilog | 2 |" in text

    assert main(["--out", str(out)]) == 1
    assert "FAIL sg13g2_dlhq_1 Q function" in capsys.readouterr().err


def test_main(tmp_path, capsys):
    out = tmp_path / "reports" / "recognition.md"
    assert main(["--out", str(out)]) == 0
    assert out.is_file()
    assert f"wrote {out}" in capsys.readouterr().out


def test_main_wrong_kit(tmp_path, capsys):
    assert main(["--kit", "nokit", "--out", str(tmp_path / "recognition.md")]) == 1
    assert "nokit" in capsys.readouterr().err
