import csv
import re
from pathlib import Path
from types import SimpleNamespace

import pytest
import yaml

from agedlib.liberty import CellView, Pin, read_library
from agedlib.peer.charlib import (Comparison, Direct, Entry, PeerError, Timing, beyond_limit,
                                  charlib_arcs, charlib_function, compare, compare_capacitance,
                                  direct_runs, entries_of, largest, main, placement, run_charlib,
                                  simulated, spread, time_ratios, transients, verdicts,
                                  write_config, write_csv, write_report)
from agedlib.peer.pyspice import pyspice_adapter
from agedlib.peer.pyspice.pyspice_adapter import (MeasurementError, declared, install, is_note,
                                                  measurements)

CASES = Path(__file__).parent / "cases"
AGEDLIB = CASES / "charlib_agedlib.lib"
CHARLIB = CASES / "charlib_charlib.lib"
SAMPLE = Path(__file__).parent.parent / "liberty" / "sg13g2_aged_tt.lib"

# written by the shared ngspice 45 library through PySpice 1.5 with the adapter installed, on
# the decks of the same names: the adapter's transcript of the run command
MEASURED = (CASES / "pyspice_meas.out").read_text()
FAILED = (CASES / "pyspice_meas_failed.out").read_text()
DECK = (CASES / "pyspice_meas.cir").read_text()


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
    assert "sg13g2_nand2_1 pin B: input only in agedlib" in arcs
    assert "sg13g2_nand2_1 pin C: input only in CharLib" in arcs
    assert len(arcs) == 6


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
                 [Timing("CharLib", "sg13g2_nand2_1", 8.0, 8, 16),
                  Timing("agedlib", "sg13g2_nand2_1", 2.0, 20, 24)],
                 {"charlib": "1.0.0", "PySpice": "1.5"}, ["sg13g2_nand2_1", "sg13g2_ebufn_2"])
    text = out.read_text()
    assert text.startswith("Written by `peer` on commit ")
    assert "CharLib 1.0.0 and PySpice 1.5" in text and "- sg13g2_ebufn_2: no high-impedance" in text
    assert "| sg13g2_nand2_1 | A | 0.003000 | 0.003000 | +0.00 % |" in text
    assert "| sg13g2_nand2_1 | 6.00 |" in text

    row = re.search(r"\| sg13g2_nand2_1 A to Y cell_rise at 1 ns, 0.1 pF \| (\S+) \| (\S+) \| "
                    r"(\S+) % \| not run \|", text)
    charlib, agedlib = tables(CHARLIB, "A", "cell_rise"), tables(AGEDLIB, "A", "cell_rise")
    assert float(row[1]) == pytest.approx(charlib.values[1][1])
    assert float(row[2]) == pytest.approx(agedlib.values[1][1])
    assert float(row[3]) == pytest.approx(100 * (charlib.values[1][1] / agedlib.values[1][1] - 1),
                                          abs=0.01)

    # cell_rise at 0.6 of the slew: -1.64, +5.26, 0 and +4.17 %
    spread_row = re.search(r"\| cell_rise \| 4 \| (\S+) % \| (\S+) % at 0.5 ns, 0.1 pF \| "
                           r"(\S+) ps at \S+ ns, 0.1 pF \| (\d) \|", text)
    assert float(spread_row[1]) == pytest.approx(100 * (0.25 / 0.24 - 1) / 2, abs=0.01)
    assert float(spread_row[2]) == pytest.approx(100 * (0.2 / 0.19 - 1), abs=0.01)
    assert float(spread_row[3]) == pytest.approx(10.0, abs=0.1)
    assert spread_row[4] == str(len(beyond_limit(
        [entry for entry in comparison.entries if entry.kind == "cell_rise"])))

    write_csv(comparison.entries, tmp_path / "peer.csv")
    with open(tmp_path / "peer.csv") as stream:
        same = next(r for r in csv.DictReader(stream)
                    if (r["table"], r["slew_ns"], r["load_pf"]) == ("cell_rise", "1", "0.1"))
    assert float(same["agedlib_same"]) == agedlib.values[2][1]


def entry(charlib, scaled, kind="cell_rise", slew=0.1, load=0.01, same=None):
    return Entry("sg13g2_inv_1", "Y", "A", kind, slew, load, charlib, same, scaled)


def test_limit_of_one_percent():
    inside, at, past, below = (entry(100.0, 100.0), entry(101.0, 100.0), entry(101.001, 100.0),
                               entry(98.999, 100.0))
    assert beyond_limit([inside, at, past, below, entry(1.5, None)]) == [past, below]


@pytest.mark.parametrize("order", [1, -1])
def test_median_and_largest_either_order(order):
    entries = [entry(0.97, 1.0, same=1.3), entry(1.02, 1.0, same=0.5), entry(1.001, 1.0),
               entry(0.9, None)][::order]
    count, median, worst = spread(entries, "scaled_pct")
    assert count == 3 and median == pytest.approx(0.1) and worst.scaled_pct == pytest.approx(-3)
    assert largest(entries, "same_ps").same_ps == pytest.approx(1000 * (1.02 - 0.5))
    assert spread([entry(1.0, None)], "scaled_pct") == (0, None, None)


def test_placement_counts():
    entries = [entry(1.1, 1.0, "cell_rise", 0.1, 0.01), entry(1.1, 1.0, "cell_fall", 0.1, 0.02),
               entry(1.1, 1.0, "cell_rise", 0.2, 0.01)]
    slews, loads = placement(entries)
    assert list(slews) == [0.1, 0.2] and slews[0.1]["cell_rise"] == slews[0.1]["cell_fall"] == 1
    assert loads[0.01] == {"cell_rise": 2, "rise_transition": 0, "cell_fall": 0,
                           "fall_transition": 0}


@pytest.mark.parametrize("charlib, scaled, verdict", [
    (101.001, 100.0, "CharLib's"),
    (98.999, 100.0, "CharLib's"),
    (100.0, 101.001, "the interpolation's"),
    (101.0, 99.0, "neither, both within 1 %"),
    (100.999, 99.001, "neither, both within 1 %"),
    (102.0, 98.0, "both")])
def test_direct_run_verdict_just_past_each_limit(charlib, scaled, verdict):
    assert Direct(entry(charlib, scaled), 100.0, "deck").verdict == verdict


def test_verdict_counts():
    found = verdicts([Direct(entry(1.02, 1.0, "cell_fall"), 1.0, ""),
                      Direct(entry(1.0, 1.02, "cell_fall"), 1.0, ""),
                      Direct(entry(1.0, 1.02, "rise_transition"), 1.0, "")])
    assert found["CharLib's"]["cell_fall"] == 1
    assert found["the interpolation's"] == {"cell_rise": 0, "rise_transition": 1, "cell_fall": 1,
                                            "fall_transition": 0}


def test_capacitance_both_ways_and_missing():
    ours = CellView("sg13g2_nand2_1", 0.0, [Pin("A", "input", capacitance=0.003),
                                            Pin("B", "input", capacitance=0.002),
                                            Pin("Y", "output")])
    theirs = CellView("SG13G2_NAND2_1", 0.0, [Pin("A", "input", capacitance=0.0033),
                                              Pin("B", "input", capacitance=0.0018)])
    found = Comparison()
    compare_capacitance(ours, theirs, found)
    assert [round(c.pct, 6) for c in found.capacitances] == [10.0, -10.0]
    assert found.arcs == []

    theirs.pins[0].capacitance = None
    found = Comparison()
    compare_capacitance(ours, theirs, found)
    assert found.arcs == ["sg13g2_nand2_1 pin A: capacitance only in agedlib"]
    assert [c.pin for c in found.capacitances] == ["B"]


def test_time_ratio_per_entry():
    timings = [Timing("CharLib", "sg13g2_inv_1", 10.0, 50, 100),
               Timing("agedlib", "sg13g2_inv_1", 2.0, 40, 50),
               Timing("CharLib", "sg13g2_nand2_1", 5.0, 10, 0),
               Timing("agedlib", "sg13g2_nand2_1", 5.0, 10, 50),
               Timing("CharLib", "sg13g2_nor3_2", 5.0, 10, 20)]
    assert time_ratios(timings) == {"sg13g2_inv_1": pytest.approx(2.5)}


def test_counts_of_entries_and_transients(tmp_path):
    # the case's nand2 holds A and B on 3x2 in default groups and A once more under when B
    assert entries_of(read_library(AGEDLIB), "SG13G2_NAND2_1") == 4 * (6 + 6)
    assert entries_of(read_library(AGEDLIB), "sg13g2_inv_1") == 0
    (tmp_path / "charlib.log").write_text("Running delay A\nRunning input capacitance\n"
                                          "Running delay B\n")
    assert simulated(tmp_path) == 2
    assert simulated(tmp_path / "none") is None


def test_transients_of_a_deck():
    deck = ".tran 1p 2n\n* tran in a comment\n  tran 1p 3n 0 1p\nmeas tran d trig v(a)\nac dec 10\n"
    assert transients(deck) == 2
    assert transients("") == 0


def test_direct_run_on_the_index_matches_the_table(kit, tmp_path):
    """sg13g2_xnor2_1 A to Y takes its slowest rise with B at 0 and its slowest fall with B
    at 1, so the default group at a point of its index holds both states."""
    view = next(view for view in read_library(SAMPLE) if view.name == "sg13g2_xnor2_1")
    group = next(group for pin in view.pins for group in pin.timing
                 if group.related_pin == "A" and group.when is None)
    slew, load = group.cell_rise.index_1[2], group.cell_rise.index_2[3]
    found = [Entry("sg13g2_xnor2_1", "Y", "A", kind, slew / 0.6, load, 0.0, None,
                   getattr(group, kind).lookup(slew, load))
             for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    for direct in direct_runs(kit, found, tmp_path):
        assert direct.value == pytest.approx(direct.entry.scaled, rel=1e-5)
        assert Path(direct.deck.split(", ")[0]).is_file()

    with pytest.raises(PeerError, match="no arc for sg13g2_inv_1 A to Z"):
        direct_runs(kit, [Entry("sg13g2_inv_1", "Z", "A", "cell_rise", 0.1, 0.01, 0, 0, 0)],
                    tmp_path)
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


UNITS = '  time_unit : "1ns";\n  capacitive_load_unit : "1pF";\n'


@pytest.mark.parametrize("library, message", [
    ("", "wrote no Liberty"),
    ("library (charlib_tt) {\n  time_unit : \"1ps\";\n  capacitive_load_unit : \"1pF\";\n}\n",
     "does not give time_unit"),
    ("library (charlib_tt) {\n  time_unit : \"1ns\";\n}\n", "does not give capacitive_load_unit"),
    (f"library (charlib_tt) {{\n{UNITS}}}\n", "holds no cell"),
    (f"library (charlib_tt) {{\n{UNITS}  cell (SG13G2_INV_1) {{\n    pin (Y) {{\n"
     "      direction : output;\n      timing () {\n        related_pin : \"A\";\n      }\n"
     "    }\n  }\n}\n", "holds no timing table")])
def test_empty_charlib_result(kit, tmp_path, library, message):
    (tmp_path / "charlib_tt.lib").write_text(library)
    write = f"mkdir -p $4/results\ncp {tmp_path / 'charlib_tt.lib'} $4/results/\n"
    python = fake_python(tmp_path, (write if library else "") + "exit 0\n")
    with pytest.raises(PeerError, match=message):
        run_charlib(python, kit, ["sg13g2_inv_1"], tmp_path / "run")


# the command with a stand-in for CharLib's python

def fake_venv(folder, liberty=None):
    """Answers the venv probe, the version query, the arc listing and the CharLib run, which
    copies `liberty` into CharLib's results when the adapter is on its path, or writes
    nothing."""
    run = (f'test -f "$PYTHONPATH/pyspice_adapter.py" && mkdir -p "$4/results" && '
           f'cp {liberty} "$4/results/charlib_tt.lib"') if liberty else ":"
    (folder / "venv" / "bin").mkdir(parents=True)
    fake_python(folder / "venv" / "bin", f'case "$2" in\n  *runpy*) {run} ;;\n'
                "  *Characterizer*) echo arc SG13G2_INV_1 A Y ;;\n"
                "  *metadata*) echo charlib 1.0.0; echo PySpice 1.5 ;;\nesac\n")


def sample_liberty(path, shift):
    """CharLib's form of sg13g2_inv_1 on a grid whose slews are 1/0.6 of the sample's, with
    the sample's values, and every cell_fall entry at 0.16 ns and 0.108 pF moved by `shift`."""
    view = next(view for view in read_library(SAMPLE) if view.name == "sg13g2_inv_1")
    group = next(group for pin in view.pins for group in pin.timing if group.when is None)
    slews, loads = [0.096, 0.29], [0.0234, 0.108]
    tables = ""
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        rows = [[getattr(group, kind).lookup(0.6 * slew, load) for load in loads]
                for slew in slews]
        if kind == "cell_fall":
            rows[1][1] *= 1 + shift
        values = ", ".join('"' + ", ".join(f"{value:.6f}" for value in row) + '"' for row in rows)
        tables += (f"        {kind} (delay_template_2x2) {{\n"
                   f'          index_1 ("0.096, 0.29");\n          index_2 ("0.0234, 0.108");\n'
                   f"          values ({values});\n        }}\n")
    path.write_text(f"library (charlib_tt) {{\n{UNITS}  cell (SG13G2_INV_1) {{\n"
                    "    pin (A) {\n      direction : input;\n      capacitance : 0.002758;\n"
                    "    }\n    pin (Y) {\n      direction : output;\n      timing () {\n"
                    f'        related_pin : "A";\n{tables}      }}\n    }}\n  }}\n}}\n')
    return path


def run_main(folder):
    return main(["--cells", "sg13g2_inv_1", "--library", str(SAMPLE), "--build", str(folder),
                 "--out", str(folder / "peer.md"), "--no-timing"])


def test_command_fails_when_charlib_writes_no_table(kit, tmp_path):
    fake_venv(tmp_path)
    assert run_main(tmp_path) == 1
    text = (tmp_path / "peer.md").read_text()
    assert "- sg13g2_inv_1: CharLib wrote no Liberty" in text
    assert "| table entries | 0 |" in text


def test_command_runs_the_entry_beyond_the_limit(kit, tmp_path):
    fake_venv(tmp_path, sample_liberty(tmp_path / "inv.lib", 0.03))
    assert run_main(tmp_path) == 0
    text = (tmp_path / "peer.md").read_text()
    assert "| table entries | 16 |" in text and "beyond 1 % at 0.6 of the slew | 1 |" in text
    assert "| CharLib's | 0 | 0 | 1 | 0 | 1 |" in text
    row = re.search(r"\| sg13g2_inv_1 A to Y cell_fall at 0.29 ns, 0.108 pF \| \S+ \| \S+ \| "
                    r"\+3.00 % \| \S+ \| \+(\S+) % \| (\S+) % \| CharLib's \|", text)
    assert float(row[1]) == pytest.approx(3.0, abs=0.01) and abs(float(row[2])) < 0.01
    assert re.search(r"\| sg13g2_inv_1 \| A \| 0.002758 \| \S+ \| -\d", text)


# the PySpice adapter, on stand-ins for PySpice 1.5's classes

def test_recorded_measurements():
    assert declared(DECK) == ["delay", "slew"]
    assert measurements(MEASURED, declared(DECK)) == {"delay": 7.344776e-11,
                                                      "slew": 1.444012e-10}
    assert measurements(MEASURED, []) == {}


def test_failed_measurement_raises():
    with pytest.raises(MeasurementError, match="never .* failed"):
        measurements(FAILED, ["delay", "never"])
    with pytest.raises(MeasurementError, match="failed"):
        measurements(MEASURED.replace("7.344776e-11 targ", "failed"), ["delay", "slew"])


@pytest.mark.parametrize("transcript, message", [
    (MEASURED.replace("7.344776e-11", "7.34q776e-11"), "no number in ngspice's line 'delay"),
    ("\n".join(line for line in MEASURED.splitlines() if not line.startswith("stdout slew")),
     "no value for slew"),
    (MEASURED.replace("Measurements for", "Results of"), "no value for delay, slew"),
    ("", "no value for delay, slew")])
def test_garbled_or_missing_measurement_fails(transcript, message):
    with pytest.raises(MeasurementError, match=message):
        measurements(transcript, ["delay", "slew"])


def test_notes_and_errors():
    assert is_note("stderr Note: Starting dynamic gmin stepping")
    assert not is_note("stderr Error: measure  never  trig(TRIG) : out of interval")
    assert not is_note("stdout Note: No compatibility mode selected!")
    assert not is_note("stderr Warning: singular matrix")


@pytest.fixture
def pyspice():
    """Stand-ins for the parts of PySpice 1.5 that the adapter patches, with its rule that every
    standard-error line but a warning fails the command."""

    class Shared:
        def __init__(self):
            self._stdout, self._stderr, self._error_in_stderr = [], [], False

        @staticmethod
        def _send_char(message, ngspice_id, self):
            stream, _, content = message.partition(" ")
            if stream == "stderr":
                self._stderr.append(content)
                self._error_in_stderr |= not content.startswith("Warning:")
            else:
                self._stdout.append(content)
            return 0

        def send_char(self, message, ngspice_id):
            return 0

    class Analysis:
        def _get_item(self, name):
            if name == "vout":
                return [0.0, 1.2]
            raise IndexError(name)

    class Simulator:
        def __init__(self, deck, transcript):
            self.deck, self.transcript, self._ngspice_shared = deck, transcript, Shared()

        def __str__(self):
            return self.deck

        def _run(self, analysis_method, *args, **kwargs):
            for message in self.transcript.splitlines():
                Shared._send_char(message, 0, self._ngspice_shared)
            return Analysis()

    install(SimpleNamespace(NgSpiceShared=Shared, ffi_string_utf8=lambda message: message,
                            ffi=SimpleNamespace(from_handle=lambda handle: handle)),
            SimpleNamespace(NgSpiceSharedCircuitSimulator=Simulator),
            SimpleNamespace(Analysis=Analysis))
    return SimpleNamespace(Shared=Shared, Simulator=Simulator)


def test_note_passes_and_error_fails(pyspice, caplog):
    engine = pyspice.Shared()
    pyspice.Shared._send_char("stderr Note: Starting dynamic gmin stepping", 0, engine)
    assert caplog.messages == ["ngspice: Note: Starting dynamic gmin stepping"]
    assert not engine._error_in_stderr
    assert engine._stderr == ["Note: Starting dynamic gmin stepping"]
    pyspice.Shared._send_char("stderr Warning: singular matrix", 0, engine)
    assert not engine._error_in_stderr
    pyspice.Shared._send_char("stderr Error: measure  never  trig(TRIG) : out of interval", 0,
                              engine)
    assert engine._error_in_stderr and len(engine.transcript) == 3


def test_analysis_falls_back_to_measurements(pyspice):
    analysis = pyspice.Simulator(DECK, MEASURED)._run("transient")
    assert analysis._get_item("delay") == 7.344776e-11 and analysis._get_item("slew") > 0
    assert analysis._get_item("vout") == [0.0, 1.2]
    with pytest.raises(IndexError):
        analysis._get_item("prop_in_out")
    with pytest.raises(MeasurementError, match="failed"):
        pyspice.Simulator((CASES / "pyspice_meas_failed.cir").read_text(), FAILED)._run("tran")


def test_adapter_stands_alone():
    source = Path(pyspice_adapter.__file__).read_text()
    assert not re.search(r"^(from|import) (PySpice|agedlib|\.)", source, re.MULTILINE)
