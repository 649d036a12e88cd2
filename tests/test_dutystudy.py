import math
import re
from pathlib import Path

import pytest
from bins import drawn, edge_values
from inverters import inverter_library

from agedlib.dutystudy import (BASELINES, MODELS, UNSEEN, StudyError, TableStudy, corner_name,
                               duty_cycle_report, load_family, missed_arcs, miss_rows,
                               repeated_defaults, run_study, worst, write_outputs)
from agedlib.family import FamilyError, library_path
from agedlib.liberty import Table, read_library
from agedlib.sigmoid import DUTIES, Check, Comparison, Fit, Sigmoid, TwoTerm, term


SLEWS = [0.02, 0.2, 2.0]
LOADS = [0.001, 0.01, 0.1]


def fresh_value(i, j):
    return 0.02 + 0.05 * i + 0.3 * j + 0.01 * i * j


def shift(duty, i, j):
    """A shift that changes sign across the family, exactly of the two-term form."""
    scale = 1 + 0.5 * i + 0.25 * j
    return scale * (0.004 * term(duty, 0.4) - 0.006 * term(duty, -0.3))


def library(path, header, value):
    return inverter_library(path, header, SLEWS, LOADS,
                            lambda kind, i, j: value(i, j) * (1.5 if "transition" in kind else 1))


@pytest.fixture(scope="module")
def family(tmp_path_factory, header):
    build = tmp_path_factory.mktemp("study")
    fresh = library(build / "fresh.lib", header, fresh_value)
    for duty in DUTIES + UNSEEN:
        library(library_path(build, corner_name(duty)), header,
                lambda i, j, d=duty: fresh_value(i, j) + shift(d, i, j))
    return fresh, build


@pytest.fixture(scope="module")
def studies(family):
    return run_study(*family)


def test_two_term_follows_a_sign_change_that_the_paper_misses(studies):
    assert len(studies) == 4 and {s.label for s in studies} == {"sg13g2_inv_1/A-Y"}
    for study in studies:
        for duty in UNSEEN:
            assert study.errors[("two_term", "sc")][duty].passed
        assert study.fits[("paper", "sc")].sign_changing
    missed = missed_arcs(studies)
    assert set(missed) == {(("paper", "sc"), "sg13g2_inv_1/A-Y"), (("paper", "wc"), "sg13g2_inv_1/A-Y")}
    keys = [key for key, _ in miss_rows(missed)]
    assert keys == ["agedlib:sigmoid:paper_sc/sg13g2_inv_1/A-Y", "agedlib:sigmoid:paper_wc/sg13g2_inv_1/A-Y"]


def test_share_against_the_libraries_read_directly(studies, family):
    fresh, build = family
    direct = read_library(library_path(build, corner_name(0.35)))[0].pins[1].timing[0].cell_rise
    half = read_library(library_path(build, corner_name(0.5)))[0].pins[1].timing[0].cell_rise
    before = read_library(fresh)[0].pins[1].timing[0].cell_rise
    study = next(s for s in studies if s.key[5] == "cell_rise")
    check = study.errors["half"][0.35].checks[1][2]
    expected = abs(half.values[1][2] - direct.values[1][2]) / abs(direct.values[1][2] - before.values[1][2])
    assert check.share == pytest.approx(expected, rel=1e-9)
    assert check.error == pytest.approx(half.values[1][2] - direct.values[1][2], rel=1e-9)


def test_outputs_leave_out_the_arcs_that_miss(studies, tmp_path):
    missed = missed_arcs(studies)
    write_outputs(studies, missed, tmp_path)
    for name in ("paper_sc", "paper_wc"):
        assert len((tmp_path / f"{name}.csv").read_text().splitlines()) == 1
    rows = (tmp_path / "two_term_sc.csv").read_text().splitlines()
    assert len(rows) == 1 + 4 * 9 and "a_up=" in rows[1]
    assert (tmp_path / "misses.txt").read_text().count("agedlib:sigmoid:paper_") == 2


def test_worst_in_both_orders(studies):
    entry = worst(studies, "half")
    assert worst(studies[::-1], "half")[4] == entry[4]


def test_family_that_cannot_be_read_fails(family, tmp_path, header):
    fresh, build = family
    with pytest.raises(FamilyError, match="missing"):
        load_family(fresh, tmp_path)

    # a member that holds one table more than the others
    partial = tmp_path / "partial"
    for duty in DUTIES + UNSEEN:
        target = library_path(partial, corner_name(duty))
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(library_path(build, corner_name(duty)).read_text())
    text = library_path(partial, corner_name(0.3)).read_text()
    library_path(partial, corner_name(0.3)).write_text(
        text.replace('timing_sense : negative_unate;', 'timing_sense : negative_unate;\n        when : "A";', 1))
    with pytest.raises(StudyError, match="differ in table"):
        load_family(fresh, partial)


# the written report

def made_study(errors, shares, alphas, ups, held=None):
    """A study whose every predictor has `errors` (ps) and `shares` (%) at each unseen duty
    cycle, and `held` in place of the errors of the value at 0.5 held."""
    def comparison(values):
        return Comparison([[Check(error / 1000, 1.0, True, None if share is None else share / 100)
                            for error, share in zip(values, shares)]], (0, 0), True)

    size = max(len(errors), len(alphas), len(ups))
    paper = Fit([0.02], [0.001 * (k + 1) for k in range(size)],
                [[Sigmoid(0.1, 0.01, alpha) for alpha in alphas]], None, [])
    two_term = Fit([0.02], paper.index_2,
                   [[TwoTerm(0.1, 0.01, 0.01, up, 0.01, up) for up in ups]], None, [])
    fits = {name: paper if name[0] == "paper" else two_term for name in MODELS}
    found = {name: {duty: comparison(held if name == "half" and held else errors)
                    for duty in UNSEEN} for name in list(MODELS) + list(BASELINES)}
    return TableStudy(("sg13g2_inv_1", "Y", "A", "combinational", "default", "cell_rise"), fits,
                      found)


def test_report_bin_edges(tmp_path):
    errors, error_bins = edge_values([-math.inf, -10, -5, -2, -1, 0, 1, 2, 5, 10])
    shares, share_bins = edge_values([0, 5, 10, 25, 50, 100, 200])
    alphas, alpha_bins = edge_values([-math.inf, -1, -0.5, -0.2, 0, 0.2, 0.5, 1, 2])
    ups, up_bins = edge_values([0, 0.2, 0.5, 1, 2, 5, 10])
    shares += [None] * (len(errors) - len(shares))
    out = tmp_path / "report.md"
    duty_cycle_report([made_study(errors, shares, alphas, ups)], {}, out, "test", "fresh.lib",
                      "build")
    text = out.read_text()
    errors_part, shares_part = text.split("## Error histograms")[1].split("Error as a share")
    by_duty = len(UNSEEN)
    for name in ("paper sc", "paper wc", "two-term sc", "two-term wc", "value at 0.5 held",
                 "fresh value"):
        assert drawn(errors_part, f"{name}:") == [(label, count * by_duty)
                                                  for label, count in error_bins]
        assert drawn(shares_part, f"{name}:") == [(label, count * by_duty)
                                                  for label, count in share_bins]
    assert drawn(text, f"paper alpha, {len(alphas)} entries:") == alpha_bins
    assert drawn(text, f"two-term a_up, {len(ups)} entries:") == up_bins
    assert drawn(text, f"two-term a_down, {len(ups)} entries:") == up_bins


def test_report_row_of_each_unseen_duty_cycle(tmp_path):
    out = tmp_path / "report.md"
    duty_cycle_report([made_study([1.0, -3.0], [10.0, 30.0], [0.5], [0.5], held=[2.0, -2.0])], {},
                      out, "test", "fresh.lib", "build")
    rows = [line for line in out.read_text().splitlines()
            if re.match(r"\| (0.05|0.35|0.65|0.95) \|", line)]
    cells = ["3.00 ps, 20.0 %, beats held 50 %"] * 4 + ["2.00 ps, 20.0 %", "3.00 ps, 20.0 %"]
    assert rows == [f"| {duty:g} | " + " | ".join(cells) + " |" for duty in UNSEEN]


# single-state arcs

def test_default_of_a_single_state_arc_is_studied_once():
    def table(offset):
        return Table(SLEWS, LOADS, [[fresh_value(i, j) + offset for j in range(3)]
                                     for i in range(3)])

    arc = ("sg13g2_nand2_1", "Y", "A", "combinational")
    default, state = arc + ("default", "cell_rise"), arc + ("B", "cell_rise")
    other = ("sg13g2_xnor2_1", "Y", "B", "combinational")
    pair = [other + ("default", "cell_rise"), other + ("A", "cell_rise"),
            other + ("!A", "cell_rise")]
    same = {default: table(0.0), state: table(0.0), **{key: table(0.0) for key in pair}}
    keys = set(same)
    assert repeated_defaults(keys, [same, same]) == {default}

    # a default that differs in one library, in either order, is studied on its own
    moved = {**same, default: table(0.001)}
    assert repeated_defaults(keys, [same, moved]) == set()
    assert repeated_defaults(keys, [moved, same]) == set()
