import math
import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from agedlib import logic
from agedlib.arcs import ArcState, arc_job, arc_tasks, arc_values, timing_groups
from agedlib.capacitance import capacitance_job, capacitance_values
from agedlib.characterise import cell_setup, check_written_releases
from agedlib.runner import T_START, SimulationError, instance, run_jobs
from agedlib.three_state import (HANDOVER, RELEASE_PERCENT, CheckError, Release, disable_job,
                                 release_check, release_jobs, second_points, three_state_values,
                                 worst_release)
from agedlib.cli import main
from agedlib.kit import load_index, read_areas
from agedlib.liberty import TABLES, CellView, Pin, Table, TimingGroup, write_library
from agedlib.netlist import read_cell

CASES = Path(__file__).parent / "cases"
MEASURE = re.compile(r"^meas tran (\w+) (.*)$", re.MULTILINE)
BUFFER = "sg13g2_ebufn_2"


@pytest.fixture(scope="module")
def setup(kit, conventions, tmp_path_factory):
    return cell_setup(kit, BUFFER, kit.corner("tt"), tmp_path_factory.mktemp("build"), conventions,
                      read_cell(kit.spice, "sg13g2_inv_1"))


@pytest.fixture(scope="module")
def recognised(setup):
    return logic.recognise(setup.cell)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("runs")


def states(recognised, timing_type):
    arc = next(arc for arc in recognised.arcs if arc.timing_type == timing_type)
    return [ArcState(BUFFER, arc.pin, arc.related_pin, s.side, s.sense, timing_type, s.level)
            for s in arc.states]


def run(kit, jobs, folder):
    results = run_jobs(jobs, len(os.sched_getaffinity(0)), folder, kit, "three-state")
    failed = {key: value for key, value in results.items() if isinstance(value, Exception)}
    assert not failed, failed
    return results


def test_disabled_states(recognised):
    assert recognised.three_state == {"Z": "TE_B"}
    assert logic.disabled_states(recognised, "Z") == [(("A", 0), ("TE_B", 1)),
                                                      (("A", 1), ("TE_B", 1))]


def test_table_edges(recognised):
    enable = {s.level: s for s in states(recognised, "three_state_enable")}
    disable = {s.level: s for s in states(recognised, "three_state_disable")}
    assert (enable[1].table_edge, enable[0].table_edge) == ("rise", "fall")
    assert (disable[1].table_edge, disable[0].table_edge) == ("fall", "rise")
    assert enable[1].input_edge == "fall" and disable[1].input_edge == "rise"
    assert enable[1].label == f"{BUFFER}/TE_B->Z/A/three_state_enable"


# enable

def test_enable_deck(setup, recognised, conventions):
    vdd = conventions.vdd
    edge = HANDOVER["edge"]
    for state in states(recognised, "three_state_enable"):
        job = arc_job(setup, state, [conventions.slews[0], conventions.slews[-1]], 0.001)
        final = vdd if state.level else 0.0
        out_edge = "rise" if state.level else "fall"

        # driving its final level, disabled, the output pulled to the other rail, then enabled
        ramp = conventions.ramp(conventions.slews[-1])
        assert (f"alter @vedge[pwl] = [ 0 0 {T_START:g}n 0 {T_START + conventions.ramp(0.0186):.9g}n "
                f"{vdd:g} {edge:g}n {vdd:g} {edge + ramp:.9g}n 0 ]") in job.deck
        assert f"spull out {'vss' if state.level else 'vdd'} pull 0 handover" in job.deck
        assert (f"vpull pull 0 pwl(0 0 {HANDOVER['pull']:g}n 0 {HANDOVER['pull'] + 0.02:g}n 1 "
                f"{HANDOVER['release']:g}n 1 {HANDOVER['release'] + 0.02:g}n 0)") in job.deck
        assert HANDOVER["pull"] > T_START + conventions.ramp(0.0186)
        assert HANDOVER["release"] < edge
        assert ".ic" not in job.deck
        assert f"vside_A side_A 0 {vdd if state.level else 0}" in job.deck
        assert "xcell out side_A in_edge vdd vss sg13g2_ebufn_2" in job.deck

        # timed from the enabling edge, with the output at the other rail when it comes
        lines = dict(MEASURE.findall(job.deck))
        assert lines["d_1"] == (f"trig v(in_edge) val=0.6 td={edge:g}n fall=1 targ v(out) val=0.6 "
                                f"td={edge:g}n {out_edge}=1")
        assert lines["b_1"] == f"find v(out) at={edge:g}n"
        settle = [(name, target) for name, target, _ in job.settle]
        assert ("b_1", vdd - final) in settle and ("v_1", final) in settle
        assert job.longer is not None and job.key == (state, 0.001, tuple(job.key[2]))


def test_enable_deck_gives_a_delay_at_every_load(kit, setup, recognised, header, conventions,
                                                 runs):
    """Finding 3 of the design review: a deck that enables after a disabling edge finds the
    output already at its level. Each data state must show one output edge at every load."""
    slews = [conventions.slews[0], conventions.slews[-1]]
    jobs = [arc_job(setup, state, slews, load)
            for state in states(recognised, "three_state_enable")
            for load in load_index(header, setup.drive)]
    results = run(kit, jobs, runs / "enable")
    assert len(results) == 14
    for (state, load, _), values in results.items():
        points = arc_values(state, slews, load, values, conventions)
        edge = state.table_edge
        for slew in slews:
            delay = points[(slew, load)][f"cell_{edge}"]
            transition = points[(slew, load)][f"{edge}_transition"]
            assert math.isfinite(delay) and 0 < transition < 10, (state.label, slew, load)
        assert points[(slews[0], load)][f"cell_{edge}"] > 0


# release

def test_disable_deck(setup, recognised, conventions):
    for state in states(recognised, "three_state_disable"):
        half = disable_job(setup, state, [conventions.slews[0]], (0.001, 0.0468))
        opposite = disable_job(setup, state, [conventions.slews[0]], (0.001,), held="opposite")
        assert "vhold out 0 0.6\n" in half.deck and "cload" not in half.deck
        rail = "vss" if state.level else "vdd"
        assert f"vhold out {rail} 0\n" in opposite.deck
        assert f"alter @vedge[pwl] = [ 0 0 {T_START:g}n 0 " in half.deck
        lines = dict(MEASURE.findall(half.deck))
        assert lines["i0_0"] == f"find i(vhold) at={0.8 * T_START:g}n"
        assert lines["d_0"] == ("trig v(in_edge) val=0.6 rise=1 targ i(vhold) val=$&release_0 "
                                "cross=1")
        assert lines["s_0"] == "trig i(vhold) val=$&upper_0 cross=1 targ i(vhold) val=$&lower_0 cross=1"
        assert "let release_0 = 0.1 * i0_0" in half.deck
        assert "let upper_0 = 0.8 * i0_0" in half.deck and "let lower_0 = 0.2 * i0_0" in half.deck
        assert half.key == (state, (0.001, 0.0468), (conventions.slews[0],))
        assert opposite.key == ("opposite", state, (conventions.slews[0],))
        assert opposite.kind == "release"
        with pytest.raises(ValueError, match="held 'floating'"):
            disable_job(setup, state, [conventions.slews[0]], (0.001,), held="floating")


def test_release_values_fill_every_load(recognised, conventions):
    state = states(recognised, "three_state_disable")[1]
    values = {"i0_0": 2e-4, "d_0": 25e-12, "s_0": 20e-12}
    points = three_state_values(state, [0.0186], (0.001, 0.3), values, conventions)
    assert points == {(0.0186, 0.001): {"cell_fall": pytest.approx(0.025),
                                         "fall_transition": pytest.approx(0.02)},
                      (0.0186, 0.3): {"cell_fall": pytest.approx(0.025),
                                       "fall_transition": pytest.approx(0.02)}}

    # a driver that carries nothing has no release to time
    with pytest.raises(SimulationError, match="no release to time"):
        three_state_values(state, [0.0186], (0.001,), {**values, "i0_0": 0.5e-6}, conventions)
    with pytest.raises(SimulationError, match="no release to time"):
        three_state_values(state, [0.0186], (0.001,), {**values, "i0_0": -0.5e-6}, conventions)
    assert three_state_values(state, [0.0186], (0.001,), {**values, "i0_0": -1.5e-6}, conventions)


@pytest.fixture(scope="module")
def releases(kit, setup, recognised, header, conventions, runs):
    """Release tables at the smallest and largest slew, and the second simulation."""
    tasks = [task for task in arc_tasks([(setup, recognised)], lambda d: load_index(header, d))
             if task.arc.timing_type == "three_state_disable"]
    task, = tasks
    loads = load_index(header, setup.drive)
    task.index_1 = [conventions.slews[0], conventions.slews[-1]]
    task.index_2 = [loads[0], loads[-1]]
    tables = [disable_job(setup, state, task.index_1, tuple(task.index_2))
              for state in task.states]
    seconds = release_jobs(setup, task.states, task.index_1, loads[0])
    results = run(kit, tables + seconds, runs / "release")
    for job in tables:
        state, loads_run, slews = job.key
        task.cache[state].update(arc_values(state, slews, loads_run, results[job.key], conventions))
    return timing_groups(task), second_points(seconds, results, conventions)


def test_release_check_at_both_slews_and_edges(releases, conventions):
    groups, seconds = releases
    found = release_check(groups, seconds)
    for release in found:
        print(release)

    # two state groups of one edge each and the default group of both, at two slews
    assert len(found) == 16
    covered = {(r.group.rsplit("/", 1)[1], r.kind, r.slew) for r in found}
    slews = (conventions.slews[0], conventions.slews[-1])
    assert covered == ({("!A", kind, s) for kind in ("cell_rise", "rise_transition") for s in slews}
                       | {("A", kind, s) for kind in ("cell_fall", "fall_transition") for s in slews}
                       | {("default", kind, s) for kind in TABLES for s in slews})

    # the two releases differ by more than half in this cell, which lets the check see a swap
    by = {(r.group.rsplit("/", 1)[1], r.kind, r.slew): r for r in found}
    small = conventions.slews[0]
    assert by[("default", "cell_rise", small)].second > 1.5 * by[("default", "cell_fall", small)].second
    assert all(by[("default", kind, small)].passed for kind in TABLES)


def swapped(group):
    return replace(group, cell_rise=group.cell_fall, cell_fall=group.cell_rise,
                   rise_transition=group.fall_transition, fall_transition=group.rise_transition)


def test_release_check_fails_with_the_edges_swapped(releases):
    groups, seconds = releases
    default = [swapped(g) for g in groups if g.when is None]
    found = release_check(default, seconds)
    assert len(found) == 8
    assert not any(release.passed for release in found), [str(r) for r in found if r.passed]

    # a state group whose tables moved to the other edge has no state to answer for them
    with pytest.raises(CheckError, match="which no recognised state drives"):
        release_check([swapped(g) for g in groups if g.when is not None], seconds)


def flat(value):
    return Table([0.0186, 2.5074], [0.001, 0.3], [[value, value], [value, value]])


def test_release_limit_just_past():
    assert Release("g", "cell_fall", 0.0186, 0.1249, 0.1).passed
    assert not Release("g", "cell_fall", 0.0186, 0.1251, 0.1).passed
    assert Release("g", "cell_fall", 0.0186, 0.0751, 0.1).passed
    assert not Release("g", "cell_fall", 0.0186, 0.0749, 0.1).passed
    assert Release("g", "cell_fall", 0.0186, 0.2, 0.1).error == pytest.approx(100.0)
    assert not Release("g", "cell_fall", 0.0186, 0.001, 0.0).passed
    assert RELEASE_PERCENT == 25.0


def test_worst_release_both_orders():
    good = Release("g", "cell_rise", 0.0186, 0.101, 0.1)
    bad = Release("g", "cell_fall", 0.0186, 0.14, 0.1)
    assert worst_release([good, bad]) is bad
    assert worst_release([bad, good]) is bad


def test_release_check_reads_each_table_once_per_slew(recognised):
    state_0, state_1 = states(recognised, "three_state_disable")
    groups = [TimingGroup("TE_B", "positive_unate", "three_state_disable", "A", "A == 1'b1",
                          cell_fall=flat(0.031), fall_transition=flat(0.020))]
    seconds = {state_1: {0.0186: {"cell_fall": 0.040, "fall_transition": 0.021}},
               state_0: {0.0186: {"cell_rise": 0.030, "rise_transition": 0.012}}}
    found = release_check(groups, seconds)
    assert [(r.kind, r.table, r.second, r.passed) for r in found] == [
        ("cell_fall", pytest.approx(0.031), 0.040, True),
        ("fall_transition", pytest.approx(0.020), 0.021, True)]
    seconds[state_1][0.0186]["cell_fall"] = 0.042
    assert not release_check(groups, seconds)[0].passed


def test_release_check_refuses_what_it_cannot_judge(setup, recognised, conventions):
    state_0, state_1 = states(recognised, "three_state_disable")
    seconds = {state_1: {0.0186: {"cell_fall": 0.04, "fall_transition": 0.02}}}
    stray = TimingGroup("TE_B", "positive_unate", "three_state_disable", "!A&B",
                        cell_fall=flat(0.04), fall_transition=flat(0.02))
    with pytest.raises(CheckError, match="matches no recognised state"):
        release_check([stray], seconds)
    enable = TimingGroup("TE_B", "negative_unate", "three_state_enable",
                         cell_fall=flat(0.04), fall_transition=flat(0.02))
    with pytest.raises(CheckError, match="no release table"):
        release_check([enable], seconds)

    # a failed second simulation is never a pass
    job, = release_jobs(setup, [state_1], conventions.slews, 0.001)
    with pytest.raises(CheckError, match="second simulation of .* failed"):
        second_points([job], {job.key: SimulationError("undefined measurement d_0")}, conventions)


# output capacitance with the driver off

AC_POINTS = 25
AC_FREQUENCY = 1e6
CAPACITANCE_AGREEMENT = 0.2


def test_three_state_output_capacitance_against_ac(kit, setup, recognised, header, conventions,
                                                   runs):
    """Charge over swing on a ramp against the small-signal capacitance of an AC run,
    averaged over the swing. Each edge of each disabled state must agree within a fifth."""
    cell = setup.cell
    disabled = logic.disabled_states(recognised, "Z")
    job = capacitance_job(setup, "Z", disabled, conventions.slews[3],
                          load_index(header, setup.drive)[3])
    assert "cload" not in job.deck
    transient = capacitance_values(disabled, run(kit, [job], runs / "capacitance")[job.key],
                                   conventions.vdd)

    lines, alters, prints = [], [], []
    for k, side in enumerate(disabled):
        pins = {"Z": f"z{k}", cell.vdd: "vdd", cell.vss: "vss"}
        pins.update({p: "vdd" if level else "vss" for p, level in side})
        lines += [f"vz{k} z{k} 0 dc 0 ac 1", instance(cell, pins, f"c{k}")]
        alters.append(f"alter vz{k} dc = $&bias")
        prints.append(f"let c{k} = -imag(i(vz{k})) / (2 * pi * {AC_FREQUENCY:g})")
        prints.append(f"echo capacitance {k} $&k $&c{k}")
    deck = (CASES / "three_state_ac.sp").read_text().format(
        model_lib=setup.model[0], model_section=setup.model[1], netlist=setup.netlist,
        temp=conventions.temp, vdd=conventions.vdd, instances="\n".join(lines),
        points=AC_POINTS, frequency=f"{AC_FREQUENCY:g}", alters="\n".join(alters),
        prints="\n".join(prints))
    folder = runs / "ac"
    folder.mkdir()
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "ac.sp").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, **kit.env()})
    assert output.returncode == 0, output.stderr[-2000:]
    curves = {}
    for k, point, value in re.findall(r"^capacitance (\d+) (\d+) (\S+)$", output.stdout, re.M):
        curves.setdefault(int(k), []).append(float(value))

    for k, (side, rise, fall) in enumerate(transient):
        curve = curves[k]
        assert len(curve) == AC_POINTS
        average = sum((a + b) / 2 for a, b in zip(curve, curve[1:])) / (AC_POINTS - 1) * 1e12
        print(f"{side}: rise {rise * 1000:.3f} fF, fall {fall * 1000:.3f} fF, "
              f"ac {average * 1000:.3f} fF")
        assert 1 < average * 1000 < 20
        for value in (rise, fall):
            assert abs(value - average) <= CAPACITANCE_AGREEMENT * average


def test_default_release_group_takes_the_slowest_state_both_orders():
    fast = ArcState("c", "Z", "EN", (("A", 1), ("B", 0)), "positive", "three_state_disable", 1)
    slow = ArcState("c", "Z", "EN", (("A", 1), ("B", 1)), "positive", "three_state_disable", 1)
    default = TimingGroup("EN", "positive_unate", "three_state_disable",
                          cell_fall=flat(0.050), fall_transition=flat(0.020))
    for order in ((fast, slow), (slow, fast)):
        seconds = {state: {0.0186: {"cell_fall": 0.030 if state is fast else 0.050,
                                    "fall_transition": 0.020}} for state in order}
        cell_fall, _ = release_check([default], seconds)
        assert cell_fall.second == 0.050 and cell_fall.passed


# the check of a written library

SECONDS_NS = {"cell_rise": (0.0387, 0.2247), "rise_transition": (0.0119, 0.1751),
              "cell_fall": (0.0246, 0.1031), "fall_transition": (0.0196, 1.2145)}


def release_group(scale=1.0):
    tables = {kind: Table([0.0186, 2.5074], [0.001, 0.6],
                          [[small * scale] * 2, [large * scale] * 2])
              for kind, (small, large) in SECONDS_NS.items()}
    return TimingGroup("TE_B", "positive_unate", "three_state_disable", **tables)


def written(kit, header, setup, folder, groups):
    pins = [Pin("A", "input", capacitance=0.003), Pin("TE_B", "input", capacitance=0.006),
            Pin("Z", "output", function="A", three_state="TE_B", capacitance=0.005,
                timing=groups)]
    path = folder / "sg13g2_aged_tt.lib"
    write_library(path, "sg13g2_aged_tt", header, "tt",
                  [CellView(BUFFER, read_areas(kit.lef)[BUFFER], pins)], "tests")
    return path


def build_of(setup):
    return Path(setup.netlist).parent.parent


def test_written_release_tables(kit, header, setup, tmp_path):
    library = written(kit, header, setup, tmp_path, [release_group()])
    found, absent = check_written_releases(kit, kit.corner("tt"), library, build_of(setup), 2,
                                           lambda key: False)
    assert absent == [] and len(found) == 8
    assert all(release.passed for release in found), [str(r) for r in found]

    library = written(kit, header, setup, tmp_path, [release_group(2.0)])
    found, _ = check_written_releases(kit, kit.corner("tt"), library, build_of(setup), 2,
                                      lambda key: False)
    assert not any(release.passed for release in found)


def test_written_library_without_its_release_arc(kit, header, setup, tmp_path):
    library = written(kit, header, setup, tmp_path, [])
    key = f"agedlib:arc:{BUFFER}/TE_B-Z/three_state_disable/tt"
    with pytest.raises(CheckError, match=f"{key} is not listed"):
        check_written_releases(kit, kit.corner("tt"), library, build_of(setup), 2,
                               lambda key: False)
    assert check_written_releases(kit, kit.corner("tt"), library, build_of(setup), 2,
                                  lambda wanted: wanted == key) == ([], [key])

    with pytest.raises(CheckError, match="sg13g2_ebufn_2.sp: missing"):
        check_written_releases(kit, kit.corner("tt"), library, tmp_path / "nothing", 2,
                               lambda key: True)


def test_enable_from_a_drained_stack_is_slower(kit, setup, recognised, conventions, runs):
    """The operating point of the disabled driver drains the node between P2 and P3, which a
    bus hand-over leaves charged, and the enable then comes out slower by more than 4 %."""
    slew, load = 0.3294, 0.0038625
    state = next(s for s in states(recognised, "three_state_enable") if s.level == 1)
    job = arc_job(setup, state, [slew], load)
    handover = run(kit, [job], runs / "handover")[job.key]["d_0"]

    folder = runs / "drained"
    folder.mkdir()
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    deck = (CASES / "enable_drained.sp").read_text().format(
        model_lib=setup.model[0], model_section=setup.model[1], netlist=setup.netlist,
        end=f"{T_START + conventions.ramp(slew):.9g}", load=load)
    (folder / "drained.sp").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "drained.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, **kit.env()})
    values = dict(re.findall(r"^(stack|delay)\s*=\s*(\S+)", output.stdout, re.M))
    assert set(values) == {"stack", "delay"}, output.stdout[-2000:]
    print(f"stack node {float(values['stack']):.3f} V, delay {float(values['delay']) * 1e12:.2f} ps "
          f"drained against {handover * 1e12:.2f} ps after a hand-over")
    assert float(values["stack"]) < 0.25
    assert float(values["delay"]) > 1.04 * handover


def test_disable_check_command(kit, header, conventions, setup, tmp_path, capsys):
    build = tmp_path / "build"
    (build / "tt").mkdir(parents=True)
    (build / "tt" / f"{BUFFER}.sp").write_text(Path(setup.netlist).read_text())
    folder = build / "lib" / "tt"
    folder.mkdir(parents=True)
    listed = tmp_path / "listed"
    listed.write_text(f"agedlib:arc:{BUFFER}/TE_B-Z/three_state_disable/tt  left out\n")
    unlisted = tmp_path / "unlisted"
    unlisted.write_text("agedlib:sequential:cells  later work\n")
    arguments = ["disable-check", "--build", str(build), "-j", "2", "--pending"]

    written(kit, header, setup, folder, [])
    assert main(arguments + [str(listed)]) == 0
    assert "0 release tables checked" in capsys.readouterr().out
    assert main(arguments + [str(unlisted)]) == 1
    assert "is not listed" in capsys.readouterr().err

    written(kit, header, setup, folder, [release_group(2.0)])
    assert main(arguments + [str(unlisted)]) == 1
    assert "8 release tables of" in capsys.readouterr().err

    # a library with nothing to check is not a pass
    inverter = cell_setup(kit, "sg13g2_inv_1", kit.corner("tt"), build, conventions,
                          read_cell(kit.spice, "sg13g2_inv_1"))
    write_library(folder / "sg13g2_aged_tt.lib", "sg13g2_aged_tt", header, "tt",
                  [CellView(inverter.cell.name, 1.0, [Pin("A", "input", capacitance=0.002),
                                                      Pin("Y", "output", function="!A")])],
                  "tests")
    assert main(arguments + [str(unlisted)]) == 1
    assert "has no cell with a three_state_disable arc" in capsys.readouterr().err
