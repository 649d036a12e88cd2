import json
import math
import statistics
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest
from bins import drawn, edge_values

from agedlib.devsweep import Row
from agedlib.report import (ReportError, arc_errors, change_lines, commit, device_sweep_report,
                            fresh_report, histogram, kit_errors, stress_report, three_state_lines)
from agedlib.shift import Shift
from agedlib.stress import Case, CellStress, DeviceStress, Reading
from agedlib.traps import read_traps

ROOT = Path(__file__).parent.parent


def test_histogram_bins_at_their_edges():
    text = histogram([0.0, 0.99, 1.0, 4.99, 5.0, 70.0], [0, 1, 5])
    lines = text.splitlines()
    assert lines[0].endswith(" 2") and lines[1].endswith(" 2") and lines[2].endswith(" 2")
    assert [line.split("|")[0].strip() for line in lines] == ["[0, 1) %", "[1, 5) %", "[5, inf) %"]


def test_histogram_closed_at_its_top():
    edges = [k / 10 for k in range(10)]
    lines = histogram([0.0, 0.5, 0.599, 0.6, 1.0, 1.0], edges, unit="", top=1).splitlines()
    assert len(lines) == 10
    labels = [line.split("|")[0].strip() for line in lines]
    assert labels[5] == "[0.5, 0.6)" and labels[-1] == "[0.9, 1]"
    counts = [int(line.rsplit(" ", 1)[1]) for line in lines]
    assert counts[0] == 1 and counts[5] == 2 and counts[6] == 1 and counts[9] == 2
    with pytest.raises(ReportError, match="above the last bin's top 1"):
        histogram([0.5, 1.0001], edges, unit="", top=1)
    with pytest.raises(ReportError, match="does not lie above"):
        histogram([0.5], edges, unit="", top=0.9)


def test_histogram_refuses_nothing_and_values_below():
    with pytest.raises(ReportError):
        histogram([], [0, 1])
    with pytest.raises(ReportError, match="below"):
        histogram([-0.5], [0, 1])


def write_csv(path, rows):
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                    + "".join(f"{cell},A-Y,combinational,cell_rise,0 0,{own},{kit}\n"
                              for cell, own, kit in rows))


RELEASES = ("group,table,slew_ns,table_ps,resimulated_ps,error_ps,bound_ps,half_supply_ps,"
            "current_fall_ps\n"
            "c/EN->Z/A,cell_fall,2.5074,103.05,103.05,0.00,5.15,134.66,1214.50\n"
            "c/EN->Z/A,fall_transition,2.5074,103.05,103.05,0.00,5.15,134.66,1214.50\n"
            "c/EN->Z/!A,cell_rise,1.8852,198.45,201.25,2.80,10.06,202.72,143.93\n")
ENABLES = ("state,slew_ns,load_pf,table_ps,hold_1ns_ps,hold_20ns_ps,hold_1us_ps\n"
           "c/EN->Z/A/three_state_enable,0.0186,0.001,30.84,29.27,29.99,30.73\n")


def three_state_files(folder, releases=RELEASES, enables=ENABLES):
    (folder / "releases.csv").write_text(releases)
    (folder / "enables.csv").write_text(enables)
    return folder / "releases.csv", folder / "enables.csv"


def test_three_state_section(tmp_path):
    lines = three_state_lines(*three_state_files(tmp_path))
    text = "\n".join(lines)
    assert "| c/EN->Z/A/three_state_enable | 0.0186 | 0.001 | 30.84 | 29.27 | 29.99 | 30.73 |" in text
    assert "| release entries re-simulated | 3 | |" in text
    assert "| entries beyond the bound | 0 | 0 |" in text
    assert "2.80 ps against 10.06 ps (c/EN->Z/!A cell_rise at 1.8852 ns)" in text
    assert ("| c/EN->Z/A | cell_fall | 2.5074 | 103.05 | 103.05 | 0.00 | 5.15 | 134.66 | "
            "1214.50 |") in text
    assert "fall_transition | 2.5074" not in text

    # the worst is the largest share of its bound, in either order
    flipped = RELEASES.splitlines()
    flipped = "\n".join([flipped[0]] + flipped[:0:-1]) + "\n"
    assert "2.80 ps against 10.06 ps (c/EN->Z/!A cell_rise at 1.8852 ns)" in "\n".join(
        three_state_lines(*three_state_files(tmp_path, flipped)))
    missed = RELEASES.replace("2.80,10.06", "10.07,10.06")
    assert "| entries beyond the bound | 1 | 0 |" in "\n".join(
        three_state_lines(*three_state_files(tmp_path, missed)))


@pytest.mark.parametrize("releases, enables, message", [
    (RELEASES.replace("half_supply_ps,", ""), ENABLES, "lack"),
    (RELEASES.replace("134.66", "n/a", 1), ENABLES, "unreadable row"),
    (RELEASES.splitlines()[0] + "\n", ENABLES, "no rows"),
    (RELEASES, ENABLES.replace("30.73", ""), "unreadable row")])
def test_three_state_section_garbled(tmp_path, releases, enables, message):
    with pytest.raises(ReportError, match=message):
        three_state_lines(*three_state_files(tmp_path, releases, enables))
    three_state_files(tmp_path)
    (tmp_path / "enables.csv").unlink()
    with pytest.raises(ReportError, match="enables.csv: missing"):
        three_state_lines(tmp_path / "releases.csv", tmp_path / "enables.csv")


def write_report(path, median, items, without=()):
    report = {"version": "test", "verdict": "OPEN",
              "figures": {"kit_median_error_tt_plain_pct": median},
              "checks": {"arcs": {"items": items}}}
    path.write_text(json.dumps({key: value for key, value in report.items() if key not in without}))


def item(name, table, low, high, status="pass", pending=None):
    found = {"name": name, "status": status, "table_ps": table, "ngspice_ps": [low, high]}
    return found if pending is None else {**found, "pending": pending}


def test_kit_error_by_hand(tmp_path):
    write_csv(tmp_path / "reference.csv", [("c", 110, 100), ("c", 45, 50), ("c", 20, 20)])
    errors = [row[5] for row in kit_errors(tmp_path / "reference.csv")]
    assert errors == pytest.approx([10.0, 10.0, 0.0])


def test_arc_error_by_hand_inside_and_outside_the_range(tmp_path):
    write_report(tmp_path / "report.json", 1.0, [
        item("a/tt/delay/A-Y/rise", 103.0, 100.0, 100.0),
        item("b/tt/delay/A-Y/fall", 101.0, 100.0, 102.0),
        item("c/tt/slew/A-Y/rise/between", 95.0, 100.0, 110.0),
        {"name": "d/tt/capacitance/A", "status": "pass", "text": "no table"}])
    _, found = arc_errors(tmp_path / "report.json")
    assert [(name, round(percent, 6)) for name, *_, percent, _ in found] == \
        [("a/tt/delay/A-Y/rise", 3.0), ("b/tt/delay/A-Y/fall", 0.0), ("c/tt/slew/A-Y/rise/between", 5.0)]


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        kit_errors(tmp_path / "absent.csv")
    (tmp_path / "bad.csv").write_text("cell,arc,own_ps\nc,A-Y,1\n")
    with pytest.raises(ReportError, match="lack"):
        kit_errors(tmp_path / "bad.csv")
    write_csv(tmp_path / "text.csv", [("c", "fast", 100)])
    with pytest.raises(ReportError, match="unreadable"):
        kit_errors(tmp_path / "text.csv")
    (tmp_path / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(ReportError, match="no arcs check"):
        arc_errors(tmp_path / "report.json")
    write_report(tmp_path / "one.json", 1.0, [
        {"name": "x/tt/delay/A-Y/rise", "status": "pass", "table_ps": 1.0, "ngspice_ps": [1.0]}])
    with pytest.raises(ReportError, match="no ngspice range"):
        arc_errors(tmp_path / "one.json")


def test_report_median_must_match_the_rows(tmp_path):
    write_csv(tmp_path / "reference.csv", [("c", 110, 100), ("c", 45, 50), ("c", 20, 20)])
    write_report(tmp_path / "report.json", 10.0, [item("a/tt/delay/A-Y/rise", 103.0, 100.0, 100.0)])
    out = tmp_path / "fresh.md"
    assert fresh_report(tmp_path / "report.json", tmp_path / "reference.csv", out, "test",
                        *three_state_files(tmp_path)) == 10.0
    assert "| kit median error, plain netlists | 10.00 % | 25 % |" in out.read_text()

    write_report(tmp_path / "report.json", 5.0, [item("a/tt/delay/A-Y/rise", 103.0, 100.0, 100.0)])
    with pytest.raises(ReportError, match="differs"):
        fresh_report(tmp_path / "report.json", tmp_path / "reference.csv", out, "test",
                        *three_state_files(tmp_path))


@pytest.mark.parametrize("name, missing", [("a/tt/delay/A-Y/rise", "table_ps"),
                                           ("a/tt/slew/A-Y/fall/between", "ngspice_ps")])
def test_delay_or_slew_item_without_figures_fails(tmp_path, name, missing):
    figures = item(name, 103.0, 100.0, 100.0)
    del figures[missing]
    write_report(tmp_path / "report.json", 1.0, [item("b/tt/delay/A-Y/fall", 101.0, 100.0, 102.0),
                                                 figures])
    with pytest.raises(ReportError, match=f"item {name} lacks table_ps or ngspice_ps"):
        arc_errors(tmp_path / "report.json")


def test_unnamed_item_fails(tmp_path):
    write_report(tmp_path / "report.json", 1.0, [{"status": "pass", "table_ps": 1.0}])
    with pytest.raises(ReportError, match="is not named cell/corner/kind"):
        arc_errors(tmp_path / "report.json")


@pytest.mark.parametrize("key", ["version", "verdict"])
def test_report_without_version_or_verdict_fails(tmp_path, key):
    write_csv(tmp_path / "reference.csv", [("c", 110, 100), ("c", 45, 50), ("c", 20, 20)])
    write_report(tmp_path / "report.json", 10.0, [item("a/tt/delay/A-Y/rise", 103.0, 100.0, 100.0)], [key])
    with pytest.raises(ReportError, match=f"report.json: no {key}"):
        fresh_report(tmp_path / "report.json", tmp_path / "reference.csv", tmp_path / "fresh.md", "test",
                     *three_state_files(tmp_path))
    assert not (tmp_path / "fresh.md").exists()


def test_commit_outside_a_repository(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("GIT_DIR", raising=False)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(ReportError, match="git cannot name the commit"):
        commit()


def test_commit_without_git(monkeypatch):
    def missing(*arguments, **options):
        raise FileNotFoundError("git")

    monkeypatch.setattr(subprocess, "run", missing)
    with pytest.raises(ReportError, match="cannot run git"):
        commit()


def fresh_text(tmp_path, items):
    write_report(tmp_path / "report.json", 0.0, items)
    out = tmp_path / "fresh.md"
    fresh_report(tmp_path / "report.json", tmp_path / "reference.csv", out, "test",
                 *three_state_files(tmp_path))
    return out.read_text()


def test_aged_corners_stand_apart_from_tt(tmp_path):
    items = [item("a/tt/delay/A-Y/rise", 101.0, 100.0, 100.0),
             item("a/tt_p100n100/delay/A-Y/rise", 104.0, 100.0, 100.0),
             item("a/tt_p100n100/slew/A-Y/rise", 102.0, 100.0, 100.0),
             item("a/tt_sp50/delay/A-Y/rise", 100.0, 100.0, 100.0, status="fail")]
    write_csv(tmp_path / "reference.csv", [("a", 100, 100)])
    for order in (items, items[::-1]):
        text = fresh_text(tmp_path, order)
        assert "| delay and slew items re-simulated | 1 | |" in text
        assert "| tt_p100n100 | 2 | 0 | 0 | 4.00 % (a/tt_p100n100/delay/A-Y/rise) |" in text
        assert "| tt_sp50 | 1 | 1 | 0 | 0.00 % (a/tt_sp50/delay/A-Y/rise) |" in text

    write_report(tmp_path / "report.json", 0.0, items[1:])
    with pytest.raises(ReportError, match="no delay or slew item at tt"):
        fresh_report(tmp_path / "report.json", tmp_path / "reference.csv", tmp_path / "x.md",
                     "test", *three_state_files(tmp_path))


# bin edges of every histogram that the reports draw

def test_fresh_report_bin_edges(tmp_path):
    kit, kit_bins = edge_values([0, 1, 2, 5, 10, 25, 50])
    ngspice, ngspice_bins = edge_values([0, 0.5, 1, 2, 3, 4, 5])
    write_csv(tmp_path / "reference.csv", [("c", 100 + value, 100) for value in kit])
    write_report(tmp_path / "report.json", statistics.median(kit),
                 [item(f"c/tt/delay/A-Y/rise/{k}", 100 + value, 100.0, 100.0)
                  for k, value in enumerate(ngspice)])
    out = tmp_path / "fresh.md"
    fresh_report(tmp_path / "report.json", tmp_path / "reference.csv", out, "test",
                 *three_state_files(tmp_path))
    text = out.read_text()
    assert drawn(text, "## Error against the kit's tables") == kit_bins
    assert drawn(text, "## Error against ngspice") == ngspice_bins


def test_stress_report_bin_edges(tmp_path):
    duties, bins = edge_values([k / 10 for k in range(10)], top=1)
    devices = [DeviceStress(SimpleNamespace(name=f"X{kind.upper()}{k}", kind=kind, gate="A",
                                            drain="Y", source="VSS"),
                            [Reading(Case((("A", 1),)), duty, 0.9, 0.0, 0.0, 0.9, True, True)])
               for kind in ("n", "p") for k, duty in enumerate(duties)]
    result = CellStress(SimpleNamespace(name="sg13g2_inv_1"), "tt", 1.2, 25.0, Path("deck.sp"),
                        devices)
    stress_report([result], tmp_path / "stress.md", "test")
    text = (tmp_path / "stress.md").read_text()
    assert drawn(text, f"nMOS, {len(duties)} devices:") == bins
    assert drawn(text, f"pMOS, {len(duties)} devices:") == bins


def test_device_sweep_report_bin_edges(tmp_path):
    thresholds, threshold_bins = edge_values([-math.inf, -1, -0.5, -0.25, 0, 0.25, 0.5, 1])
    mobilities, mobility_bins = edge_values([-math.inf, -0.5, -0.25, -0.1, 0, 0.1, 0.25, 0.5])
    rows = [Row("n", 1.0, Shift(0.02, 0.98), 0.02, 0.98, 0.02 + threshold / 1000,
                0.98 * (1 + mobility / 100)) for threshold, mobility in zip(thresholds, mobilities)]
    device_sweep_report(rows, read_traps(ROOT / "stress" / "traps.toml"), "tt",
                        tmp_path / "sweep.md", "test")
    text = (tmp_path / "sweep.md").read_text()
    assert drawn(text, "## Threshold error") == threshold_bins
    assert drawn(text, "## Mobility error") == mobility_bins


def test_delay_change_bin_edges():
    changes, bins = edge_values([-math.inf, -10, -5, -2, 0, 2, 5, 10, 20, 50])
    key = ("sg13g2_inv_1", "Y", "A", "combinational", "default", "cell_rise")
    found = [(key, 0.0186, 0.001, 0.1, 0.1 * (1 + change / 100), change) for change in changes]
    assert drawn("\n".join(change_lines(found)), "| figure | value |") == bins


def test_kit_errors_keep_constraints_apart(tmp_path):
    from agedlib.report import kit_errors

    path = tmp_path / "reference.tt.csv"
    path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                    "c,A-Y,combinational,cell_rise,0 0,11,10\n"
                    "c,A-Y,combinational,rise_transition,0 0,12,10\n"
                    "c,CLK-D,setup_rising,rise_constraint,0 0,150,100\n")
    delays = kit_errors(path)
    checks = kit_errors(path, constraints=True)
    assert [round(row[5], 6) for row in delays] == [10.0, 20.0]
    assert [round(row[5], 6) for row in checks] == [50.0]


def test_failed_items_on_the_list(tmp_path):
    items = [item("a/tt/delay/A-Y/rise", 101.0, 100.0, 100.0),
             item("a/tt/slew/A-Y/rise", 110.0, 100.0, 100.0, "fail", "tool: another start"),
             item("a/tt/delay/A-Y/fall", 107.0, 100.0, 100.0, "fail"),
             item("a/tt_sp50/delay/A-Y/rise", 110.0, 100.0, 100.0, "fail", "tool: another start")]
    write_csv(tmp_path / "reference.csv", [("a", 100, 100)])
    for order in (items, items[::-1]):
        text = fresh_text(tmp_path, order)
        assert "| items failed | 2 | 0 |" in text
        assert "| failed items on the list of unmet figures | 1 | |" in text
        assert "| a/tt/slew/A-Y/rise | 110.00 ps | 100.00 ps | 10.00 % | yes |" in text
        assert "| a/tt/delay/A-Y/fall | 107.00 ps | 100.00 ps | 7.00 % |  |" in text
        assert "| tt_sp50 | 1 | 1 | 1 | 10.00 % (a/tt_sp50/delay/A-Y/rise) |" in text
