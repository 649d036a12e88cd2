import itertools

import pytest

from agedlib.kit import Kit
from agedlib.recognition import COMMAND, Expression, ExpressionError, kit_functions, main, recognition_report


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


def test_kit_functions():
    functions = kit_functions(Kit().liberty("tt"))
    assert functions["sg13g2_a21oi_1"] == {"Y": "!((A1*A2)+B1)"}
    assert functions["sg13g2_ebufn_2"] == {"Z": "A"}
    assert functions["sg13g2_tiehi"] == {"L_HI": "1"}

    # pins of a test_cell group are not the cell's own
    assert functions["sg13g2_sdfbbp_1"] == {"Q": "IQ", "Q_N": "IQN"}


def test_report_on_kit(tmp_path):
    out = tmp_path / "recognition.md"
    result = recognition_report(Kit(), out)
    counts = result.counts
    assert counts["cells in the SPICE file"] == len(result.cells)
    assert counts["recognised as combinational"] >= 55
    assert counts["mismatching"] == 0 and result.mismatches == []
    assert counts["equal to the kit's function"] == counts["recognised as combinational"]
    assert counts["recognised as combinational"] + counts["not recognised"] == counts["cells in the SPICE file"]

    reasons = dict((name, reason) for name, reason, _ in result.refused)
    assert "holds state" in reasons["sg13g2_dlhq_1"]
    assert "no devices" in reasons["sg13g2_fill_1"]
    assert "no outputs" in reasons["sg13g2_decap_4"]
    assert "dantenna" in reasons["sg13g2_antennanp"]
    for name in ("sg13g2_a21oi_1", "sg13g2_ebufn_2", "sg13g2_mux4_1", "sg13g2_tielo"):
        assert name in result.equal

    text = out.read_text()
    first = text.splitlines()[0]
    assert "agedlib/recognition.py" in first and COMMAND in first
    assert f"| recognised as combinational | {counts['recognised as combinational']} |" in text
    assert "| sg13g2_dlhq_1 |" in text


def test_main(tmp_path, capsys):
    out = tmp_path / "reports" / "recognition.md"
    assert main(["--out", str(out)]) == 0
    assert out.is_file()
    assert f"wrote {out}" in capsys.readouterr().out


def test_main_wrong_kit(tmp_path, capsys):
    assert main(["--kit", "nokit", "--out", str(tmp_path / "recognition.md")]) == 1
    assert "nokit" in capsys.readouterr().err
