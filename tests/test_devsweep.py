import math
from pathlib import Path

import pytest

from agedlib import cli
from agedlib.devsweep import (MOBILITY_LIMIT_PCT, THRESHOLD_LIMIT_MV, Row, SweepError, current_at,
                              read_curves, reference_netlist, run_sweep, threshold)
from agedlib.report import ReportError, device_sweep_report
from agedlib.shift import Shift
from agedlib.traps import default_text, read_traps

ROOT = Path(__file__).parent.parent
GRID = [k * 0.001 for k in range(1201)]


def device(voltage, shift=0.0):
    """A drain current whose transconductance peaks once, well inside the sweep."""
    x = (voltage - 0.45 - shift) / 0.06
    return 1e-4 * 0.06 * math.log1p(math.exp(x)) * (1 - 0.2 * math.tanh((voltage - shift - 0.7) / 0.4))


def test_threshold_by_hand():
    # a square law up to 0.5 V and a falling transconductance above: gm peaks at 0.5 V at 0.4 A/V
    # with 0.04 A there, so Vth = 0.5 - 0.04 / 0.4 - 0.025
    def current(v):
        if v < 0.3:
            return 0.0
        if v < 0.5:
            return (v - 0.3) ** 2
        return 0.04 + 0.4 * (v - 0.5) - 0.5 * (v - 0.5) ** 2
    assert threshold(GRID, [current(v) for v in GRID]) == pytest.approx(0.375, abs=2e-4)


@pytest.mark.parametrize("shift", [0.0123, 0.0501, -0.0307])
def test_threshold_follows_a_shift_off_the_grid(shift):
    fresh = threshold(GRID, [device(v) for v in GRID])
    moved = threshold(GRID, [device(v, shift) for v in GRID])
    assert moved - fresh == pytest.approx(shift, abs=2e-5)


def test_threshold_refuses_what_it_cannot_read():
    with pytest.raises(SweepError, match="a sweep of 3"):
        threshold([0.0, 0.1, 0.2], [0.0, 1.0, 2.0])
    with pytest.raises(SweepError, match="do not rise"):
        threshold([0.0, 0.2, 0.1, 0.3, 0.4, 0.5], [0.0] * 6)
    with pytest.raises(SweepError, match="peaks at the end"):
        threshold(GRID, [v ** 3 for v in GRID])


def test_current_at_interpolates_in_the_logarithm():
    assert current_at([0.0, 0.1], [1e-9, 1e-7], 0.05) == pytest.approx(1e-8)
    with pytest.raises(SweepError, match="outside the sweep"):
        current_at([0.0, 0.1], [1e-9, 1e-7], 0.2)
    with pytest.raises(SweepError, match="no positive current"):
        current_at([0.0, 0.1], [0.0, 1e-7], 0.05)


def row(threshold_mv, mobility_pct, kind="n"):
    expected_fuo = 0.98
    return Row(kind, 1.0, Shift(0.02, expected_fuo), 0.02, expected_fuo,
               0.02 + threshold_mv / 1000, expected_fuo * (1 + mobility_pct / 100))


def test_limits_just_past():
    assert (THRESHOLD_LIMIT_MV, MOBILITY_LIMIT_PCT) == (1.0, 0.5)
    for sign in (1, -1):
        assert row(sign * 0.999, 0).passed and not row(sign * 1.001, 0).passed
        assert row(0, sign * 0.499).passed and not row(0, sign * 0.501).passed
    assert row(0.25, -0.1).figures() == {"nmos_dc100_threshold_error_mv": pytest.approx(0.25),
                                         "nmos_dc100_mobility_error_pct": pytest.approx(-0.1)}


def test_report_names_the_worst_in_either_order(tmp_path):
    traps = read_traps(ROOT / "stress" / "traps.toml")
    rows = [row(0.3, 0.01, "n"), row(-0.6, -0.02, "p")]
    for order in (rows, rows[::-1]):
        device_sweep_report(order, traps, "tt", tmp_path / "report.md", "test")
        text = (tmp_path / "report.md").read_text()
        assert "| worst threshold error | -0.600 mV (pmos at 1.0) | 1 mV |" in text
        assert "| worst mobility error | -0.0200 % (pmos at 1.0) | 0.5 % |" in text
        assert "| rows beyond a limit | 0 | 0 |" in text

    # a miss far outside every bin is drawn and counted, not refused
    device_sweep_report([row(36.4, 2.0)], traps, "tt", tmp_path / "report.md", "test")
    text = (tmp_path / "report.md").read_text()
    assert "[1, inf) mV" in text and "| rows beyond a limit | 1 | 0 |" in text
    with pytest.raises(ReportError, match="no device sweep rows"):
        device_sweep_report([], traps, "tt", tmp_path / "report.md", "test")


def test_sweep_data_that_cannot_be_read_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    with pytest.raises(SweepError, match="wrote no sweep data"):
        read_curves(path, ["fresh"], 1)
    path.write_text(" v-sweep vd_fresh#branch\n 0.0 -1e-12\n 0.001 -2e-12\n")
    vgs, curves = read_curves(path, ["fresh"], 1)
    assert vgs == [0.0, 0.001] and curves == {"fresh": [1e-12, 2e-12]}
    with pytest.raises(SweepError, match="columns"):
        read_curves(path, ["fresh", "tnmos_dc000"], 1)
    path.write_text(" v-sweep vd_fresh#branch\n 0.0 nan-ish\n")
    with pytest.raises(SweepError, match="unparsed line"):
        read_curves(path, ["fresh"], 1)
    path.write_text(" v-sweep vd_fresh#branch\n 0.0 1 2\n")
    with pytest.raises(SweepError, match="3 values, not 2"):
        read_curves(path, ["fresh"], 1)


def test_reference_netlist(kit, tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{kit.spice}"\n')
    assert reference_netlist(cells) == kit.spice
    cells.write_text("* cells\n")
    with pytest.raises(SweepError, match="includes no netlist of sg13g2_inv_1"):
        reference_netlist(cells)
    with pytest.raises(SweepError, match="missing"):
        reference_netlist(tmp_path / "none.spice")


def test_sweep_with_a_tenth_of_the_mobility_lost(kit, tmp_path):
    """alpha set so that a duty cycle of 1 takes a tenth of the mobility of both types: the
    threshold rows, measured with fuo forced to 1, stay within 1 mV."""
    text = default_text()
    for name, interface in (("nmos", 1.2e11), ("pmos", 3.3e11)):
        alpha = (1 / 0.9 - 1) / interface
        start = text.index(f"[{name}]")
        text = text[:start] + text[start:].replace("alpha_cm2 = 1.6e-13", f"alpha_cm2 = {alpha:.6g}", 1)
    traps = tmp_path / "traps.toml"
    traps.write_text(text)
    rows, _ = run_sweep(kit, "tt", traps, tmp_path / "sweep", temp=25.0)
    full = [r for r in rows if r.duty == 1.0]
    assert [r.shift.fuo for r in full] == [pytest.approx(0.9, rel=1e-5)] * 2
    for r in rows:
        assert abs(r.threshold_error) <= THRESHOLD_LIMIT_MV, r
        assert abs(r.mobility_error) <= MOBILITY_LIMIT_PCT, r
    print(*(f"{r.name} {r.threshold_error:+.3f} mV {r.mobility_error:+.4f} %" for r in full))


def test_sweep_command_prints_every_spec_figure(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert cli.main(["devsweep", "--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = [line for line in out.splitlines() if " = " in line]
    assert len(figures) == 44
    assert "nmos_dc100_threshold_error_mv = " in out and "pmos_dc000_mobility_error_pct = " in out

    # the sign-off hands a header without the rest of its environment
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert cli.main(["devsweep", "--build", str(tmp_path)]) == 1
    assert "without SIGNOFF_CORNER" in capsys.readouterr().err


def test_an_aged_corner_hands_the_sweep_a_fresh_device_again():
    from agedlib.devsweep import placed

    fresh = "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1"
    aged = "XN0 Y A VSS VSS sg13_lv_nmos_aged w=740.00n l=130.00n ng=1 m=1 dvt=0.02 fuo=0.98"
    for line in (fresh, aged):
        assert placed(line, "t1", Shift(0.01, 1.0)) == (
            "xt1 d_t1 g 0 0 sg13_lv_nmos_aged w=740.00n l=130.00n ng=1 m=1 dvt=0.01 fuo=1")
