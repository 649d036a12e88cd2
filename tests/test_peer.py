import csv
import re
from pathlib import Path

import pytest
import yaml

from agedlib.liberty import read_library
from agedlib.peer.charlib import (PeerError, charlib_arcs, charlib_function, compare, run_charlib,
                                  write_config, write_csv, write_report)

CASES = Path(__file__).parent / "cases"
AGEDLIB = CASES / "charlib_agedlib.lib"
CHARLIB = CASES / "charlib_charlib.lib"


def tables(path, related, kind):
    view, = read_library(path)
    pin = next(pin for pin in view.pins if pin.name == "Y")
    return next(getattr(group, kind) for group in pin.timing
                if group.related_pin == related and group.when is None)


def fake_python(folder, script):
    path = folder / "python"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return path


def test_arc_differences_either_way():
    arcs = compare(AGEDLIB, read_library(CHARLIB)).arcs
    assert "sg13g2_nand2_1 B to Y: related_pin B in agedlib, not in CharLib" in arcs
    assert "sg13g2_nand2_1 C to Y: related_pin C in CharLib, not in agedlib" in arcs
    assert "sg13g2_nand2_1 A to Y: timing_sense negative_unate in agedlib, none in CharLib" in arcs
    assert "sg13g2_nand2_1 A to Y: when B, none in agedlib, none in CharLib" in arcs
    assert len(arcs) == 4


def test_arcs_without_tables(tmp_path):
    python = fake_python(tmp_path, "echo Recognized SG13G2_NAND2_1 pin Y function as NAND2\n"
                                   "echo arc SG13G2_NAND2_1 A Y\necho arc SG13G2_NAND2_1 A Y\n"
                                   "echo arc SG13G2_NAND2_1 B Y\n")
    found = compare(AGEDLIB, charlib_arcs(python, tmp_path))
    assert found.entries == [] and len(found.arcs) == 3
    assert ("sg13g2_nand2_1 B to Y: timing_sense negative_unate in agedlib, none in CharLib"
            in found.arcs)


def test_unequal_values_both_ways():
    entries = {(entry.kind, entry.slew, entry.load): entry
               for entry in compare(AGEDLIB, read_library(CHARLIB)).entries}
    assert len(entries) == 16

    below = entries[("cell_rise", 0.5, 0.01)]
    assert below.same == pytest.approx(0.061 + (0.09 - 0.061) * 2 / 3)
    assert below.same_pct == pytest.approx(100 * (0.06 - below.same) / below.same)
    assert below.scaled_pct == pytest.approx(100 * (0.06 - 0.061) / 0.061)
    above = entries[("cell_rise", 1.0, 0.1)]
    assert above.same_pct == pytest.approx(100 * (0.25 - 0.30) / 0.30)
    assert above.scaled_pct == pytest.approx(100 * (0.25 - 0.24) / 0.24)
    assert below.scaled_pct < 0 < above.scaled_pct
    assert entries[("rise_transition", 0.5, 0.01)].scaled_pct == pytest.approx(0)


def test_report_entry_matches_both_libraries(tmp_path):
    comparison = compare(AGEDLIB, read_library(CHARLIB))
    out = tmp_path / "charlib_peer.md"
    write_report(out, "peer", comparison, {"sg13g2_ebufn_2": "no high-impedance state"},
                 [("CharLib", "sg13g2_nand2_1", 8.0, "16 written")],
                 {"charlib": "1.0.0", "PySpice": "1.5"}, ["sg13g2_nand2_1", "sg13g2_ebufn_2"])
    text = out.read_text()
    assert text.startswith("Written by `peer` on commit ")
    assert "CharLib 1.0.0 and PySpice 1.5" in text and "- sg13g2_ebufn_2: no high-impedance" in text

    row = re.search(r"\| sg13g2_nand2_1 A to Y cell_rise at 1 ns, 0.1 pF \| (\S+) \| (\S+) \| "
                    r"(\S+) %", text)
    charlib, agedlib = tables(CHARLIB, "A", "cell_rise"), tables(AGEDLIB, "A", "cell_rise")
    assert float(row[1]) == pytest.approx(charlib.values[1][1])
    assert float(row[2]) == pytest.approx(agedlib.values[1][1])
    assert float(row[3]) == pytest.approx(100 * (charlib.values[1][1] / agedlib.values[1][1] - 1),
                                          abs=0.01)

    write_csv(comparison.entries, tmp_path / "peer.csv")
    with open(tmp_path / "peer.csv") as stream:
        same = next(r for r in csv.DictReader(stream)
                    if (r["table"], r["slew_ns"], r["load_pf"]) == ("cell_rise", "1", "0.1"))
    assert float(same["agedlib_same"]) == agedlib.values[2][1]


def test_config_follows_the_kit(kit, header, tmp_path):
    assert charlib_function("Y", "!A | (B&!C)") == "Y=(!A)|(B&(!C))"
    config = yaml.safe_load(write_config(kit, ["sg13g2_nand2_1"], tmp_path).read_text())
    cell = config["cells"]["SG13G2_NAND2_1"]
    assert cell["slews"] == header.index_1 and cell["functions"] == ["Y=(!A)|(!B)"]
    assert Path(cell["netlist"]).read_text().splitlines()[1].startswith(
        ".subckt SG13G2_NAND2_1 ")
    assert config["settings"]["named_nodes"]["vdd"]["voltage"] == 1.2
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()
    with pytest.raises(PeerError, match="no high-impedance output"):
        write_config(kit, ["sg13g2_ebufn_2"], tmp_path)


def test_missing_charlib(kit, tmp_path):
    with pytest.raises(PeerError, match="CharLib is not installed, .*nowhere/bin/python"):
        run_charlib(tmp_path / "nowhere" / "bin" / "python", kit, ["sg13g2_inv_1"], tmp_path)


def test_failed_charlib(kit, tmp_path):
    note = r"\033[1;34mNgSpiceShared._send_char\033[0m - \033[1;31mERROR\033[0m - Note: gmin"
    python = fake_python(tmp_path, f"printf '{note}\\n' >&2\n"
                                   "echo 'RuntimeError: ngspice stopped' >&2\nexit 1\n")
    with pytest.raises(PeerError, match="exit code 1: RuntimeError: ngspice stopped, after "
                                        "ngspice wrote 'Note: gmin' to stderr"):
        run_charlib(python, kit, ["sg13g2_inv_1"], tmp_path / "run")


@pytest.mark.parametrize("library, message", [
    ("", "wrote no Liberty"),
    ("library (charlib_tt) {\n}\n", "holds no cell"),
    ("library (charlib_tt) {\n  cell (SG13G2_INV_1) {\n    pin (Y) {\n"
     "      direction : output;\n    }\n  }\n}\n", "holds no timing group")])
def test_empty_charlib_result(kit, tmp_path, library, message):
    write = f"mkdir -p $4/results\nprintf '{library}' > $4/results/charlib_tt.lib\n"
    python = fake_python(tmp_path, (write if library else "") + "exit 0\n")
    with pytest.raises(PeerError, match=message):
        run_charlib(python, kit, ["sg13g2_inv_1"], tmp_path / "run")


def test_a_charlib_without_tables_must_be_listed(tmp_path):
    from agedlib.peer.charlib import PENDING, listed

    pending = tmp_path / "pending"
    pending.write_text(f"{PENDING}  CharLib gives no tables\n")
    assert listed(pending)
    pending.write_text("agedlib:flow:guardband  not built\n")
    assert not listed(pending)
    assert not listed(tmp_path / "none")
