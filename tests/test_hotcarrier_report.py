import math
from pathlib import Path

import pytest
from bins import drawn, edge_values
from inverters import inverter_library

from agedlib import cli
from agedlib.family import FamilyError, library_path
from agedlib.report import (POINT_COLUMNS, HotShift, PointStudy, ReportError, charge_ratios,
                            device_gains, extremes, family_changes, family_lines, gain_leaders,
                            grid_extremes, hot_carrier_shifts, hot_shift_lines, hotcarrier_report,
                            operating_point_lines, read_operating_points, run_operating_points)

CASES = Path(__file__).parent / "cases"
AGED = CASES / "hotcarrier_shifts_tt_sp50_a10.csv"
WORKLOAD = CASES / "hotcarrier_shifts_tt_sp50.csv"
POINTS = CASES / "hotcarrier_operating_points.csv"
CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1"]


def edited(tmp_path, source, old, new, name="edited.csv"):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# device shift

def test_hot_carrier_part_by_hand():
    rows = hot_carrier_shifts(AGED, WORKLOAD, CELLS)
    assert [(r.cell, r.device) for r in rows][:3] == [
        ("sg13g2_inv_1", "XN0"), ("sg13g2_inv_1", "XP0"), ("sg13g2_nand2_1", "XP1")]
    inverter = rows[0]
    assert inverter.hot_mv == pytest.approx(38.5217 - 18.5217)
    assert inverter.share == pytest.approx(100 * 20.0 / 38.5217)
    assert inverter.damage == 86.3273 and inverter.traps == 1.92401e11
    text = "\n".join(hot_shift_lines(rows))
    assert "| largest hot-carrier part | 20.00 mV (sg13g2_inv_1 XN0, 51.9 % of its shift) |" in text
    assert "| least hot-carrier part | 2.32 mV (sg13g2_nand2_1 XN1) |" in text
    assert ("| largest shift at tt_sp50_a10 | 49.80 mV (sg13g2_inv_1 XP0, 44.80 mV at "
            "tt_sp50) |") in text


def shift(name, workload, aged):
    return HotShift("c", name, "nMOS", 0.5, 1.0, 1e10, workload, aged)


def test_shift_picks_in_both_orders():
    rows = [shift("XN0", 10.0, 12.0), shift("XN1", 10.0, 15.0), shift("XN2", 20.0, 21.0)]
    for order in (rows, rows[::-1]):
        text = "\n".join(hot_shift_lines(order))
        assert "| largest shift at tt_sp50_a10 | 21.00 mV (c XN2" in text
        assert "| largest hot-carrier part | 5.00 mV (c XN1" in text
        assert "| least hot-carrier part | 1.00 mV (c XN2) |" in text
    for order in ([1.0, 3.0], [3.0, 1.0]):
        assert extremes(order, lambda value: value) == (1.0, 3.0)
    with pytest.raises(ReportError):
        extremes([], lambda value: value)


def test_hot_part_bin_edges():
    parts, bins = edge_values([0, 1, 2, 5, 10, 20, 50])
    rows = [shift(f"XN{k}", 10.0, 10.0 + part) for k, part in enumerate(parts)]
    assert drawn("\n".join(hot_shift_lines(rows)), "Hot-carrier part of the shift") == bins


def test_missing_shift_files_fail_with_their_names(tmp_path):
    with pytest.raises(ReportError, match="nothing.csv: missing"):
        hot_carrier_shifts(tmp_path / "nothing.csv", WORKLOAD, CELLS)
    with pytest.raises(ReportError, match="nothing.csv: missing"):
        hot_carrier_shifts(AGED, tmp_path / "nothing.csv", CELLS)


@pytest.mark.parametrize("source, old, new, message", [
    (AGED, "86.3273", "8x.3273", r"edited.csv:2: unreadable row"),
    (AGED, "86.3273", "nan", r"edited.csv:2: hc_damage_c_per_um is nan"),
    (AGED, "86.3273", "-86.3273", "negative damage"),
    (AGED, "hc_traps_cm2,", "", "lack"),
    (AGED, "sg13g2_inv_1,XP0", "sg13g2_inv_1,XN0", "sg13g2_inv_1 XN0 stands twice"),
    (WORKLOAD, "sg13g2_nand2_1,XN0,nMOS,0.25", "sg13g2_nand2_1,XN0,nMOS,0.5",
     "XN0 is nMOS at duty cycle 0.25 .* and nMOS at 0.5"),
    (WORKLOAD, "sg13g2_nand2_1,XN1", "sg13g2_nand2_1,XN7",
     "sg13g2_nand2_1 XN1 is in .*a10.csv and not"),
    (WORKLOAD, "dvt_mv", "shift_mv", "lack"),
])
def test_garbled_shift_files_fail(tmp_path, source, old, new, message):
    path = edited(tmp_path, source, old, new)
    aged, workload = (path, WORKLOAD) if source == AGED else (AGED, path)
    with pytest.raises(ReportError, match=message):
        hot_carrier_shifts(aged, workload, CELLS)


def test_a_cell_without_devices_fails():
    with pytest.raises(ReportError, match="no device of sg13g2_buf_8"):
        hot_carrier_shifts(AGED, WORKLOAD, CELLS + ["sg13g2_buf_8"])


# family

SLEWS = [0.02, 0.2]
LOADS = [0.001, 0.1]
KEY = ("sg13g2_inv_1", "Y", "A", "combinational", "default", "cell_rise")


def library(path, header, scale):
    return inverter_library(path, header, SLEWS, LOADS,
                            lambda kind, i, j: (0.02 + 0.05 * i + 0.3 * j) * scale(i, j))


@pytest.fixture
def family(tmp_path, header):
    library(library_path(tmp_path, "tt_sp50"), header, lambda i, j: 1.0)
    library(library_path(tmp_path, "tt_sp50_a0"), header, lambda i, j: 1.0)
    library(library_path(tmp_path, "tt_sp50_a10"), header, lambda i, j: 1.01 + 0.02 * i + 0.04 * j)
    return tmp_path


def test_family_change_by_hand(family):
    changes = family_changes(family, "tt_sp50", ["tt_sp50_a10", "tt_sp50_a0"])
    assert [entry[5] for entry in changes["tt_sp50_a0"]] == [0.0] * 8
    assert sorted(round(entry[5], 9) for entry in changes["tt_sp50_a10"]) == \
        [1.0, 1.0, 3.0, 3.0, 5.0, 5.0, 7.0, 7.0]
    text = "\n".join(family_lines(changes, {"tt_sp50_a0": 0.0, "tt_sp50_a10": 0.1}))
    assert "| tt_sp50_a0 | 0 | 8 | 8 | +0.00 % | +0.00 % | +0.00 %" in text
    assert "| tt_sp50_a10 | 0.1 | 8 | 0 | +4.00 % | +1.00 % | +7.00 % (sg13g2_inv_1 A to Y" in text
    assert "0.2 ns, 0.1 pF) |" in text
    assert ("At tt_sp50_a0, toggle rate 0, 8 of 8 entries equal those of tt_sp50 exactly, and the "
            "largest difference is 0 ps.") in text
    assert "At tt_sp50_a10" not in text


def test_a_missing_corner_library_fails_with_its_name(family):
    with pytest.raises(FamilyError, match="sg13g2_aged_tt_sp50_a20.lib: missing"):
        family_changes(family, "tt_sp50", ["tt_sp50_a0", "tt_sp50_a20"])
    library_path(family, "tt_sp50").unlink()
    with pytest.raises(FamilyError, match="sg13g2_aged_tt_sp50.lib: missing"):
        family_changes(family, "tt_sp50", ["tt_sp50_a0"])


def entries(changes):
    return [(KEY, 0.02, 0.001, 0.1, 0.1 * (1 + change / 100), change) for change in changes]


def test_family_largest_change_in_both_orders():
    found = entries([1.0, 9.0, -2.0])
    for order in (found, found[::-1]):
        text = "\n".join(family_lines({"c": order}, {"c": 0.1}))
        assert "| c | 0.1 | 3 | 0 | +1.00 % | -2.00 % | +9.00 % (" in text


def test_family_change_bin_edges():
    changes, bins = edge_values([-math.inf, -1, 0, 0.5, 1, 2, 5, 10, 20])
    assert drawn("\n".join(family_lines({"c": entries(changes)}, {"c": 0.1})), "### c") == bins


def test_a_changed_corner_at_toggle_rate_zero_fails_after_writing(tmp_path):
    study = flat_study({("XN0", "nMOS", "A rise"): 1.0})
    out = tmp_path / "hotcarrier.md"
    changes = {"tt_sp50_a0": entries([0.0, 0.0, 1e-9]), "tt_sp50_a10": entries([1.0])}
    with pytest.raises(ReportError, match="tt_sp50_a0 is at toggle rate 0, yet 1 of its 3"):
        hotcarrier_report([shift("XN0", 10.0, 12.0)], changes,
                          {"tt_sp50_a0": 0.0, "tt_sp50_a10": 0.1}, [study], "tests", out, "test")
    assert "At tt_sp50_a0, toggle rate 0, 2 of 3 entries equal" in out.read_text()
    changes["tt_sp50_a0"] = entries([0.0, 0.0])
    hotcarrier_report([shift("XN0", 10.0, 12.0)], changes, {"tt_sp50_a0": 0.0, "tt_sp50_a10": 0.1},
                      [study], "tests", out, "test")
    assert out.read_text().startswith("Written by `test` on commit ")


# operating points

def flat_study(references, slews=(0.1, 1.0), loads=(0.01, 0.1), grow=None, reference=(0, 0)):
    """A study whose charges are the reference charge times `grow(key, i, j)`, 1 by default."""
    grow = grow or (lambda key, i, j: 1.0)
    charges = {key: [[value * grow(key, i, j) for j in range(len(loads))]
                     for i in range(len(slews))] for key, value in references.items()}
    return PointStudy("sg13g2_nand2_1", list(slews), list(loads), reference, charges)


def test_recorded_grid():
    studies = read_operating_points(POINTS)
    assert [s.cell for s in studies] == CELLS
    inverter, nand = studies
    assert len(inverter.slews) == len(inverter.loads) == 7
    assert inverter.reference == (3, 3) and nand.reference == (3, 3)
    assert len(inverter.charges) == 4 and len(nand.charges) == 8
    divided, apart = charge_ratios(inverter)
    for grid in divided.values():
        assert grid[3][3] == 1.0
    assert set(apart) == {("XN0", "nMOS", "A fall"), ("XP0", "pMOS", "A rise")}
    # the rows at 0.3294 ns and 0.0648 pF (reference) and 0.3 pF
    assert divided[("XN0", "nMOS", "A rise")][3][6] == pytest.approx(2.45193e-13 / 5.41914e-14)
    slow, heavy = gain_leaders(studies)
    assert heavy[1:4] == ("sg13g2_inv_1", "XN0", "nMOS")


def test_floor_just_past_and_just_inside():
    largest = 2e-15
    study = flat_study({("XN0", "nMOS", "A rise"): largest,
                        ("XP0", "pMOS", "A rise"): largest * 0.01 * 0.999,
                        ("XP1", "pMOS", "A rise"): largest * 0.01 * 1.001,
                        ("XP2", "pMOS", "A rise"): largest * 0.01})
    divided, apart = charge_ratios(study)
    assert set(divided) == {("XN0", "nMOS", "A rise"), ("XP1", "pMOS", "A rise"),
                            ("XP2", "pMOS", "A rise")}
    assert set(apart) == {("XP0", "pMOS", "A rise")}
    text = "\n".join(operating_point_lines([study]))
    assert "| XP0 | pMOS | A rise | 0.01998 | 0.01998 (0.1 ns, 0.01 pF) |" in text


def test_ratio_against_a_reference_off_the_diagonal():
    study = flat_study({("XN0", "nMOS", "A rise"): 1.0}, reference=(1, 0),
                       grow=lambda key, i, j: [[1.0, 2.0], [4.0, 8.0]][i][j])
    divided, _ = charge_ratios(study)
    assert divided[("XN0", "nMOS", "A rise")] == [[0.25, 0.5], [1.0, 2.0]]
    assert device_gains(study)[("XN0", "nMOS")] == [[0.25, 0.5], [1.0, 2.0]]
    slow, heavy = gain_leaders([study])
    assert slow == (1.0, "sg13g2_nand2_1", "XN0", "nMOS", 1.0, 0.01, 4.0, 1.0)
    assert heavy == (2.0, "sg13g2_nand2_1", "XN0", "nMOS", 1.0, 0.1, 4.0, 1.0)


def test_no_charge_at_the_reference_point_fails():
    with pytest.raises(ReportError, match="no device carries charge"):
        charge_ratios(flat_study({("XN0", "nMOS", "A rise"): 0.0}))


def test_device_gain_sums_the_events_by_hand():
    def grow(key, i, j):
        return {"A rise": 1 + i, "B rise": 1 + 3 * j}[key[2]]

    study = flat_study({("XN0", "nMOS", "A rise"): 1.0, ("XN0", "nMOS", "B rise"): 3.0}, grow=grow)
    gains = device_gains(study)
    assert gains[("XN0", "nMOS")] == [[1.0, (1 + 12) / 4], [(2 + 3) / 4, (2 + 12) / 4]]


def test_gain_leaders_in_both_orders():
    def grow(key, i, j):
        return {"XN0": 1 + i + 2 * j, "XP0": 1 + 3 * i + j, "XP1": 1}[key[0]]

    references = {("XN0", "nMOS", "A rise"): 1e-15, ("XP0", "pMOS", "A rise"): 2e-15,
                  ("XP1", "pMOS", "A rise"): 4e-15}
    for order in (list(references), list(references)[::-1]):
        study = flat_study({key: references[key] for key in order}, grow=grow)
        slow, heavy = gain_leaders([study])
        assert slow == pytest.approx((4.0, "sg13g2_nand2_1", "XP0", "pMOS", 1.0, 0.01, 2e-15, 0.5))
        assert heavy == pytest.approx((3.0, "sg13g2_nand2_1", "XN0", "nMOS", 0.1, 0.1, 1e-15,
                                       0.25))
        text = "\n".join(operating_point_lines([study]))
        assert ("At the slowest slew (1 ns) and the reference load (0.01 pF), XP0 of "
                "sg13g2_nand2_1 (pMOS) gains most, to 4 times its charge at the reference point "
                "summed over its events, which is 2 fC/um (50 % of the cell's largest device "
                "there).") in text
        assert ("At the largest load (0.1 pF) and the reference slew (0.1 ns), XN0 of "
                "sg13g2_nand2_1 (nMOS) gains most, to 3 times its charge at the reference point "
                "summed over its events, which is 1 fC/um (25 % of the cell's largest device "
                "there).") in text


def test_grid_extremes_in_both_orders():
    study = flat_study({("XN0", "nMOS", "A rise"): 1.0})
    for grid, least, most in (([[2.0, 5.0], [0.5, 1.0]], (0.5, 1.0, 0.01), (5.0, 0.1, 0.1)),
                              ([[0.5, 1.0], [2.0, 5.0]], (0.5, 0.1, 0.01), (5.0, 1.0, 0.1))):
        assert grid_extremes(study, grid) == (least, most)


def test_ratio_bin_edges():
    ratios, bins = edge_values([0, 0.1, 0.2, 0.5, 0.8, 1, 1.25, 2, 5, 10, 20])
    # the reference point is a ratio of exactly 1, the lower edge of its bin
    k = ratios.index(1 + 1e-6)
    ratios[k] = 1.0
    study = PointStudy("sg13g2_inv_1", [0.01 * (n + 1) for n in range(len(ratios))], [0.01],
                       (k, 0), {("XN0", "nMOS", "A rise"): [[value] for value in ratios]})
    assert drawn("\n".join(operating_point_lines([study])), "### Every ratio") == bins


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(ReportError, match="nothing.csv: missing"):
        read_operating_points(tmp_path / "nothing.csv")


def first_row(text, cell="sg13g2_inv_1", reference=None):
    lines = text.splitlines()
    for line in lines[1:]:
        if line.startswith(cell) and (reference is None or line.endswith(f",{reference}")):
            return line
    raise AssertionError("no such row")


@pytest.mark.parametrize("change, message", [
    (lambda row: None, "sg13g2_inv_1 .* has no charge at"),
    (lambda row: row.rsplit(",", 2)[0] + ",-1e-15," + row.rsplit(",", 1)[1], "is not a charge"),
    (lambda row: row.rsplit(",", 2)[0] + ",1x-15," + row.rsplit(",", 1)[1], "unreadable row"),
    (lambda row: row[:-1] + "2", "reference 2 is neither 0 nor 1"),
])
def test_garbled_points_fail(tmp_path, change, message):
    text = POINTS.read_text()
    row = first_row(text, reference=1)
    replaced = change(row)
    path = tmp_path / "points.csv"
    path.write_text(text.replace(row + "\n", "" if replaced is None else replaced + "\n", 1))
    with pytest.raises(ReportError, match=message):
        read_operating_points(path)


def test_points_twice_or_off_the_reference_fail(tmp_path):
    text = POINTS.read_text()
    row = first_row(text, reference=0)
    path = tmp_path / "points.csv"
    path.write_text(text + row + "\n")
    with pytest.raises(ReportError, match="stands twice at"):
        read_operating_points(path)
    path.write_text(text.replace(row + "\n", row[:-1] + "1\n", 1))
    with pytest.raises(ReportError, match="sg13g2_inv_1 has 2 reference points, not one"):
        read_operating_points(path)
    reference = first_row(text, reference=1)
    path.write_text(text.replace(reference + "\n", reference[:-1] + "0\n", 1))
    with pytest.raises(ReportError, match="disagrees on the reference point"):
        read_operating_points(path)
    path.write_text(text.replace("charge_c_per_um", "charge", 1))
    with pytest.raises(ReportError, match="lack"):
        read_operating_points(path)


def test_operating_point_decks_and_rows(tmp_path, kit, monkeypatch):
    """Every grid point of each cell gets its own deck, and the reference point is flagged where
    the hot-carrier table puts it; the runs are replaced by a charge of the deck's position."""
    from agedlib import runner
    from agedlib.hotcarrier import read_table, reference_point
    from agedlib.netlist import read_cell

    def run_jobs(jobs, workers, folder, kit, label):
        assert workers == 2 and folder == tmp_path / "hotcarrier" / "tt" / "operating_points"
        return {job.key: {name: 1e-15 * (len(job.names) + int(job.key[1][2]))
                          for name in job.names} for job in jobs}

    monkeypatch.setattr(runner, "run_jobs", run_jobs)
    path = run_operating_points(kit, CELLS, 2, tmp_path, read_table())
    decks = sorted(p.name for p in (tmp_path / "hotcarrier" / "tt").glob("*.sp"))
    assert len(decks) == 98
    assert "sg13g2_inv_1_s7_l7.sp" in decks and "sg13g2_nand2_1_s1_l1.sp" in decks
    studies = read_operating_points(path)
    inverter, nand = studies
    assert inverter.reference == (3, 3) and nand.reference == (3, 3)
    assert len(inverter.charges) == 2 * 2 and len(nand.charges) == 4 * 8
    for study in studies:
        cell = read_cell(kit.spice, study.cell)
        i, j = study.reference
        assert (study.slews[i], study.loads[j]) == reference_point(kit, kit.corner("tt"), cell,
                                                                   read_table())
    width = 0.74  # um, XN0 of sg13g2_inv_1
    assert inverter.charges[("XN0", "nMOS", "A rise")][0][0] == pytest.approx(1e-15 * 5 / width,
                                                                              rel=1e-5)
    assert POINT_COLUMNS == tuple(path.read_text().splitlines()[0].split(","))


def test_command_fails_on_a_build_without_shifts(tmp_path, capsys):
    assert cli.main(["hotcarrier-report", "--build", str(tmp_path), "--out",
                     str(tmp_path / "out.md"), "-j", "1"]) == 1
    assert f"{tmp_path / 'tt_sp50_a10' / 'shifts.csv'}: missing" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()
