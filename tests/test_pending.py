from pathlib import Path

import pytest

from agedlib.pending import ACCURACY_WORDS, PendingError, Row, accuracy_check, main, read_rows

CASES = Path(__file__).parent / "cases"
PROJECT_LIST = Path(__file__).parent.parent / "signoff" / "pending"


def run(capsys, *arguments):
    code = main(["check", *map(str, arguments)])
    output = capsys.readouterr()
    return code, output.out, output.err


def test_clean_list_passes(capsys):
    code, out, err = run(capsys, CASES / "pending_clean")
    assert code == 0, err
    assert "agedlib:sigmoid:study" in out and "PASS 4 rows" in out


def test_project_list_passes(capsys):
    code, out, err = run(capsys, PROJECT_LIST)
    assert code == 0, err
    rows = read_rows(PROJECT_LIST)
    assert rows and all(row.key in out for row in rows)


@pytest.mark.parametrize("case, row", [("pending_arcs", "sg13g2_aged:arcs:sg13g2_inv_1/tt"),
                                       ("pending_unseen", "agedlib:sigmoid:unseen")])
def test_accuracy_check_on_list_fails(capsys, case, row):
    code, _, err = run(capsys, CASES / case)
    assert code == 1
    assert f"{row} names an accuracy check" in err


def test_tool_row_on_one_arcs_item_passes(capsys):
    code, out, err = run(capsys, CASES / "pending_tool")
    assert code == 0, err
    assert "PASS 3 rows" in out


@pytest.mark.parametrize("case, row", [
    ("pending_tool_late", "sg13g2_aged:arcs:sg13g2_inv_1/tt/delay/A-Y~neg/fall"),
    ("pending_tool_whole_check", "sg13g2_aged:arcs"),
    ("pending_tool_reference", "sg13g2_aged:reference:tt"),
    ("pending_tool_own_gate", "agedlib:flow:timed_paths")])
def test_tool_reason_frees_no_other_row(capsys, case, row):
    code, _, err = run(capsys, CASES / case)
    assert code == 1
    assert f"{row} names an accuracy check" in err


def test_tool_reason_frees_no_miss(capsys, tmp_path):
    miss = tmp_path / "misses"
    miss.write_text((CASES / "pending_tool").read_text().splitlines()[1] + "\n")
    code, _, err = run(capsys, CASES / "pending_tool", "--misses", miss)
    assert code == 1
    assert "misses:1: sg13g2_aged:arcs:sg13g2_ebufn_2/tt/delay/TE_B-Z@A/rise/between names an accuracy check" in err


@pytest.mark.parametrize("key", ["sg13g2_aged:reference:tt", "agedlib:flow:path_replay",
                                 "agedlib:flow:timed_paths", *(f"agedlib:part:{word}_x"
                                                               for word in ACCURACY_WORDS)])
def test_every_accuracy_word_is_caught(key):
    assert accuracy_check(Row(key, "reason", "list", 1))


@pytest.mark.parametrize("key", ["sg13g2_aged:liberty:sg13g2_inv_1/tt/present",
                                 "agedlib:sigmoid:study", "agedlib:flow:same_path"])
def test_neighbours_of_the_rule_pass(key):
    assert accuracy_check(Row(key, "reason", "list", 1)) is None


@pytest.mark.parametrize("case, message", [("pending_no_reason", ":2: agedlib:peer:charlib has no reason"),
                                           ("pending_bad_key", ":2: 'agedlib' is not a key"),
                                           ("pending_long_key", ":2: 'agedlib:flow:guardband:tt'"),
                                           ("pending_duplicate", ":3: agedlib:stress:probability is already"),
                                           ("pending_wildcard_check", ":1: 'sg13g2_aged:*:sg13g2_inv_1/tt'")])
def test_garbled_line_fails(capsys, case, message):
    code, _, err = run(capsys, CASES / case)
    assert code == 1 and message in err


def test_missing_file_fails(capsys, tmp_path):
    code, _, err = run(capsys, tmp_path / "pending")
    assert code == 1 and "does not exist" in err
    code, _, err = run(capsys, CASES / "pending_clean", "--misses", tmp_path / "misses.txt")
    assert code == 1 and "does not exist" in err


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"agedlib:peer:charlib  \xff\xfe\n")
    with pytest.raises(PendingError, match="cannot be read"):
        read_rows(path)


def test_miss_not_listed_fails(capsys):
    code, _, err = run(capsys, CASES / "pending_clean", "--misses", CASES / "misses_unlisted")
    assert code == 1
    assert "sg13g2_aged:liberty:sg13g2_xnor2_1/tt/present is left out" in err
    assert "ebufn_2" not in err


def test_listed_miss_passes(capsys):
    code, out, err = run(capsys, CASES / "pending_clean", "--misses", CASES / "misses_listed")
    assert code == 0, err
    assert "the 2 rows of" in out


def test_miss_naming_accuracy_check_fails(capsys):
    code, _, err = run(capsys, CASES / "pending_clean", "--misses", CASES / "misses_accuracy")
    assert code == 1
    assert "misses_accuracy:1: sg13g2_aged:arcs:sg13g2_inv_1/tt names an accuracy check" in err


def test_left_out_arc_row_of_the_library_reads(tmp_path):
    from agedlib.arcs import ArcTask
    from agedlib.runner import Setup
    from agedlib.logic import Arc

    cell = type("Cell", (), {"name": "sg13g2_nor3_2"})()
    setup = Setup(cell, "", ("", ""), None, 2.0, 3)
    task = ArcTask(setup, Arc("Y", "A", "combinational"), [], [], [])
    key = f"agedlib:arc:{task.label}/tt"
    (tmp_path / "misses").write_text(f"{key}  interpolation misses after 6 rounds\n")
    (tmp_path / "pending").write_text(f"{key}  left out, 6.1 % off at 1.5 ns and 0.3 pF\n")
    assert main(["check", str(tmp_path / "pending"), "--misses", str(tmp_path / "misses")]) == 0
