import math
import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from own_deck import run_own

from agedlib import logic
from agedlib.ageing import write_netlists
from agedlib.arcs import (ArcState, arc_job, arc_tasks, arc_values, characterise_arcs,
                          timing_groups)
from agedlib.capacitance import capacitance_job, capacitance_values
from agedlib.characterise import cell_setup, check_written_releases, net_load_index
from agedlib.runner import T_START, SimulationError, instance, run_jobs
from agedlib.three_state import (HANDOVER, HOLDS, CheckError, Release,
                                 disable_job, enable_hold_jobs, enable_holds, enable_job,
                                 release_check, release_job, release_jobs, release_runs,
                                 release_slews, three_state_values, worst_release)
from agedlib.cli import ARC_PERCENT, ARC_PICOSECONDS, main
from agedlib.kit import Conventions, load_index, read_areas
from agedlib.liberty import TABLES, CellView, Pin, Table, TimingGroup, read_library, write_library
from agedlib.netlist import read_cell
from agedlib.replay import REPLAY_LIMIT

CASES = Path(__file__).parent / "cases"
LIBERTY = Path(__file__).parent.parent / "liberty"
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
    edge = T_START
    for state in states(recognised, "three_state_enable"):
        job = arc_job(setup, state, [conventions.slews[0], conventions.slews[-1]], 0.001)
        final = vdd if state.level else 0.0
        out_edge = "rise" if state.level else "fall"

        # disabled from the operating point, the output held there at the other rail, then enabled
        ramp = conventions.ramp(conventions.slews[-1])
        assert (f"alter @vedge[pwl] = [ 0 {vdd:g} {edge:g}n {vdd:g} {edge + ramp:.9g}n 0 ]"
                in job.deck)
        assert f".ic v(out)={vdd - final:g}\n" in job.deck
        assert "vpull" not in job.deck and "spull" not in job.deck
        assert "from the steady disabled driver" in job.deck.splitlines()[0]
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


def test_enable_hold_decks(setup, recognised, conventions):
    vdd, slew = conventions.vdd, conventions.slews[0]
    state = next(s for s in states(recognised, "three_state_enable") if s.level == 1)

    # driving its final level, disabled, the output pulled to the other rail, then enabled
    short = enable_job(setup, state, [slew], 0.001, hold=1.0)
    assert short.kind == "enable hold" and short.key == (1.0, state, 0.001, (slew,))
    assert (f"alter @vedge[pwl] = [ 0 0 {T_START:g}n 0 {T_START + conventions.ramp(0.0186):.9g}n "
            f"{vdd:g} 1.5n {vdd:g} {1.5 + conventions.ramp(slew):.9g}n 0 ]") in short.deck
    assert "spull out vss pull 0 handover" in short.deck
    assert "vpull pull 0 pwl(0 0 0.3n 0 0.32n 1 1.3n 1 1.32n 0)" in short.deck
    assert HANDOVER["pull"] > T_START + conventions.ramp(0.0186)
    assert ".ic" not in short.deck
    lines = dict(MEASURE.findall(short.deck))
    assert lines["b_0"] == "find v(out) at=1.5n"
    assert lines["d_0"] == "trig v(in_edge) val=0.6 td=1.5n fall=1 targ v(out) val=0.6 td=1.5n rise=1"
    assert "after 1 ns of bus hold" in short.deck.splitlines()[0]
    assert short.longer is not None and short.longer.key == short.key

    longer = enable_job(setup, state, [slew], 0.001, hold=20.0)
    assert longer.key == (20.0, state, 0.001, (slew,))
    assert "vpull pull 0 pwl(0 0 0.3n 0 0.32n 1 20.3n 1 20.32n 0)" in longer.deck
    assert dict(MEASURE.findall(longer.deck))["b_0"] == "find v(out) at=20.5n"
    assert "after 20 ns of bus hold" in longer.deck.splitlines()[0]

    jobs = enable_hold_jobs(setup, states(recognised, "three_state_enable"), [slew], 0.001)
    assert sorted(job.key[0] for job in jobs) == sorted(HOLDS * 2)


def test_enable_holds_beside_the_table(setup, recognised):
    state = next(s for s in states(recognised, "three_state_enable") if s.level == 1)
    jobs = enable_hold_jobs(setup, [state], [0.0186], 0.001)
    results = {job.key: {"d_0": (40 + k) * 1e-12} for k, job in enumerate(jobs)}
    tables = {state: {(0.0186, 0.001): {"cell_rise": 0.039}}}
    hold, = enable_holds(jobs, results, tables)
    assert hold.row() == [state.label, "0.0186", "0.001", "39.00", "40.00", "41.00", "42.00"]

    results[jobs[2].key] = SimulationError("output not settled")
    with pytest.raises(CheckError, match="after 1000 ns of bus hold failed"):
        enable_holds(jobs, results, tables)


# net load of the drive and enable tables

def test_deck_capacitor_is_the_net_load_less_the_own_capacitance(setup, recognised):
    own = replace(setup, own_load={"Z": {"rise": 0.005, "fall": 0.004}})
    drive = states(recognised, "combinational")[0]
    job = arc_job(own, drive, [0.0186], 0.0066)
    assert "cload_rise out_rise 0 0.0016p" in job.deck and "cload_fall out_fall 0 0.0026p" in job.deck
    for state in states(recognised, "three_state_enable"):
        job = arc_job(own, state, [0.0186], 0.0066)
        assert f"cload out 0 {0.0016 if state.level else 0.0026:g}p" in job.deck
    assert "cload" not in arc_job(own, states(recognised, "three_state_disable")[0], [0.0186],
                                  0.0066).deck

    # a table load at or below the output's own capacitance has no capacitor
    arc_job(own, drive, [0.0186], 0.00501)
    with pytest.raises(SimulationError, match="does not exceed the pin's own rise capacitance"):
        arc_job(own, drive, [0.0186], 0.005)


def test_net_load_index_over_the_corners(setup, recognised):
    loads = [0.001, 0.01]
    light = replace(setup, own_load={"Z": {"rise": 0.005, "fall": 0.004}}, corner="tt")
    heavy = replace(setup, own_load={"Z": {"rise": 0.0045, "fall": 0.006}}, corner="aged")
    for order in ((light, heavy), (heavy, light)):
        tasks = arc_tasks([(s, recognised) for s in order], lambda drive: list(loads))
        net_load_index(tasks, {(BUFFER, "Z")})
        for task in tasks:
            shift = 0.0 if task.arc.timing_type == "three_state_disable" else 0.006
            assert task.index_2 == pytest.approx([load + shift for load in loads]), task.label
            assert task.miss is None

    # an output without a capacitance has no table load to place, and a frozen index that
    # lies below the own capacitance leaves its arc out
    tasks = arc_tasks([(replace(setup, own_load={}), recognised)], lambda drive: list(loads))
    net_load_index(tasks, {(BUFFER, "Z")})
    assert sorted(t.arc.timing_type for t in tasks if t.miss) == ["combinational",
                                                                  "three_state_enable"]
    tasks = [t for t in arc_tasks([(light, recognised)], lambda drive: list(loads))
             if t.arc.timing_type != "three_state_disable"]
    for task in tasks:
        task.frozen = True
    characterise_arcs(tasks, lambda jobs, label: {}, ARC_PERCENT, ARC_PICOSECONDS,
                      log=lambda line: None)
    assert all("does not exceed the pin's own" in task.miss for task in tasks)


# release

def test_disable_deck(setup, recognised, conventions):
    for state in states(recognised, "three_state_disable"):
        table = disable_job(setup, state, [conventions.slews[0]], (0.001, 0.0468))
        half = disable_job(setup, state, [conventions.slews[0]], (0.001,), held="half")
        rail = "vss" if state.level else "vdd"
        assert f"vhold out {rail} 0\n" in table.deck and "cload" not in table.deck
        assert "vhold out 0 0.6\n" in half.deck
        assert f"alter @vedge[pwl] = [ 0 0 {T_START:g}n 0 " in table.deck
        lines = dict(MEASURE.findall(table.deck))
        assert lines["i0_0"] == f"find i(vhold) at={0.8 * T_START:g}n"
        assert lines["d_0"] == ("trig v(in_edge) val=0.6 rise=1 targ i(vhold) val=$&release_0 "
                                "cross=1")
        assert "let release_0 = 0.1 * i0_0" in table.deck
        assert table.names == ["i0_0", "d_0"]
        assert table.key == (state, (0.001, 0.0468), (conventions.slews[0],))
        assert table.kind == "arc"
        assert half.key == ("half", state, (conventions.slews[0],))
        assert half.kind == "sensitivity"
        with pytest.raises(ValueError, match="held 'floating'"):
            disable_job(setup, state, [conventions.slews[0]], (0.001,), held="floating")


def test_release_deck_has_one_instance_and_one_slew(setup, recognised, conventions):
    state = states(recognised, "three_state_disable")[1]
    slew = 0.3294
    job = release_job(setup, state, slew)
    assert job.kind == "release" and job.key == ("release", state, slew)
    assert job.names == ["i0", "d", "s"]
    assert job.deck.count(" sg13g2_ebufn_2\n") == 1 and "alter" not in job.deck
    assert job.deck.count("tran 1p ") == 1
    end = T_START + conventions.ramp(slew)
    assert f"vedge in_edge 0 pwl(0 0 {T_START:g}n 0 {end:.9g}n 1.2)" in job.deck
    assert "vhold out vss 0\n" in job.deck
    assert "meas tran d trig v(in_edge) val=0.6 rise=1 targ i(vhold) val=$&release cross=1" in job.deck
    assert "let upper = 0.8 * i0" in job.deck and "let lower = 0.2 * i0" in job.deck


def test_release_slews():
    assert release_slews([0.0186, 0.0966, 1.263, 2.5074]) == [0.0186, 1.8852, 2.5074]


def test_release_values_fill_every_load(recognised, conventions):
    state = states(recognised, "three_state_disable")[1]
    values = {"i0_0": 2e-4, "d_0": 25e-12}
    points = three_state_values(state, [0.0186], (0.001, 0.3), values, conventions)
    assert points == {(0.0186, 0.001): {"cell_fall": pytest.approx(0.025),
                                         "fall_transition": pytest.approx(0.025)},
                      (0.0186, 0.3): {"cell_fall": pytest.approx(0.025),
                                       "fall_transition": pytest.approx(0.025)}}

    # a driver that carries nothing has no release to time
    with pytest.raises(SimulationError, match="no release to time"):
        three_state_values(state, [0.0186], (0.001,), {**values, "i0_0": 0.5e-6}, conventions)
    with pytest.raises(SimulationError, match="no release to time"):
        three_state_values(state, [0.0186], (0.001,), {**values, "i0_0": -0.5e-6}, conventions)
    assert three_state_values(state, [0.0186], (0.001,), {**values, "i0_0": -1.5e-6}, conventions)


def release_task(setup, recognised, header):
    task, = [task for task in arc_tasks([(setup, recognised)], lambda d: load_index(header, d))
             if task.arc.timing_type == "three_state_disable"]
    return task


def filled(task, runs, conventions):
    for state, slews, values in runs:
        task.cache[state].update(three_state_values(state, slews, tuple(task.index_2), values,
                                                    conventions))
    return timing_groups(task)


@pytest.fixture(scope="module")
def releases(kit, setup, recognised, header, conventions, runs):
    """Release tables over the grid slews with the output at the opposite rail and at half the
    supply, and the re-simulation of both states."""
    task = release_task(setup, recognised, header)
    half_task = release_task(setup, recognised, header)
    tables = [disable_job(setup, state, task.index_1, tuple(task.index_2)) for state in task.states]
    halves = [disable_job(setup, state, task.index_1, tuple(task.index_2), held="half")
              for state in task.states]
    checks = release_jobs(setup, task.states, task.index_1)
    results = run(kit, tables + halves + checks, runs / "release")
    return (filled(task, [(job.key[0], job.key[2], results[job.key]) for job in tables],
                   conventions),
            filled(half_task, [(job.key[1], job.key[2], results[job.key]) for job in halves],
                   conventions),
            release_runs(checks, results, conventions))


def test_release_resimulation_at_three_slews_and_both_edges(releases, conventions):
    groups, _, runs = releases
    found = release_check(groups, runs, ARC_PERCENT, ARC_PICOSECONDS)
    for release in found:
        print(release)

    # two state groups of one edge each and the default group of both, at three slews
    slews = release_slews(conventions.slews)
    assert len(found) == 8 * len(slews)
    covered = {(r.group.rsplit("/", 1)[1], r.kind, r.slew) for r in found}
    assert covered == ({("!A", kind, s) for kind in ("cell_rise", "rise_transition") for s in slews}
                       | {("A", kind, s) for kind in ("cell_fall", "fall_transition") for s in slews}
                       | {("default", kind, s) for kind in TABLES for s in slews})
    assert all(release.passed for release in found), [str(r) for r in found if not r.passed]

    # the transition tables hold the delay, and the current's fall time is only a figure
    by = {(r.group.rsplit("/", 1)[1], r.kind, r.slew): r for r in found}
    large = conventions.slews[-1]
    assert by[("A", "fall_transition", large)].table == by[("A", "cell_fall", large)].table
    assert by[("A", "cell_fall", large)].current_fall > 5 * by[("A", "cell_fall", large)].run

    # the two releases differ by more than half in this cell, which lets the check see a swap
    small = conventions.slews[0]
    assert by[("default", "cell_rise", small)].run > 1.5 * by[("default", "cell_fall", small)].run


def test_release_tables_held_at_half_the_supply_miss(releases, conventions):
    _, half_groups, runs = releases
    found = release_check(half_groups, runs, ARC_PERCENT, ARC_PICOSECONDS)
    missed = [release for release in found if not release.passed]
    assert missed
    worst = worst_release(found)
    print(worst)
    assert worst.kind in ("cell_fall", "fall_transition") and worst.slew == conventions.slews[-1]
    assert worst.table > 1.2 * worst.run
    assert worst.half == pytest.approx(worst.table, rel=1e-6)


def swapped(group):
    return replace(group, cell_rise=group.cell_fall, cell_fall=group.cell_rise,
                   rise_transition=group.fall_transition, fall_transition=group.rise_transition)


def test_release_resimulation_fails_with_the_edges_swapped(releases):
    groups, _, runs = releases
    default = [swapped(g) for g in groups if g.when is None]
    found = release_check(default, runs, ARC_PERCENT, ARC_PICOSECONDS)
    assert len(found) == 12
    assert not any(release.passed for release in found), [str(r) for r in found if r.passed]

    # a state group whose tables moved to the other edge has no state to answer for them
    with pytest.raises(CheckError, match="which no recognised state drives"):
        release_check([swapped(g) for g in groups if g.when is not None], runs, ARC_PERCENT,
                      ARC_PICOSECONDS)


def flat(value):
    return Table([0.0186, 2.5074], [0.001, 0.3], [[value, value], [value, value]])


def release(table, run):
    return Release("g", "cell_fall", 0.0186, table, run, ARC_PERCENT, ARC_PICOSECONDS)


def test_release_limit_just_past():
    # 5 % of 100 ps
    assert release(0.10499, 0.1).passed and not release(0.10501, 0.1).passed
    assert release(0.09501, 0.1).passed and not release(0.09499, 0.1).passed
    # 2 ps at 20 ps
    assert release(0.02199, 0.02).passed and not release(0.02201, 0.02).passed
    assert release(0.01801, 0.02).passed and not release(0.01799, 0.02).passed
    assert release(0.2, 0.1).error == pytest.approx(0.1)
    assert release(0.2, 0.1).bound == pytest.approx(0.005)
    assert (ARC_PERCENT, ARC_PICOSECONDS) == (5.0, 2.0)


def test_worst_release_both_orders():
    # the larger error in ps is the smaller share of its bound
    good = release(0.1040, 0.1)
    bad = release(0.0219, 0.02)
    assert good.error > bad.error
    assert worst_release([good, bad]) is bad
    assert worst_release([bad, good]) is bad


def test_release_check_reads_each_table_once_per_slew(recognised):
    state_0, state_1 = states(recognised, "three_state_disable")
    groups = [TimingGroup("TE_B", "positive_unate", "three_state_disable", "A", "A == 1'b1",
                          cell_fall=flat(0.031), fall_transition=flat(0.031))]
    runs = {state_1: {0.0186: {"delay": 0.032}}, state_0: {0.0186: {"delay": 0.030}}}
    found = release_check(groups, runs, ARC_PERCENT, ARC_PICOSECONDS)
    assert [(r.kind, r.table, r.run, r.passed) for r in found] == [
        ("cell_fall", pytest.approx(0.031), 0.032, True),
        ("fall_transition", pytest.approx(0.031), 0.032, True)]
    runs[state_1][0.0186]["delay"] = 0.0331
    assert not release_check(groups, runs, ARC_PERCENT, ARC_PICOSECONDS)[0].passed


def good_runs(jobs):
    return {job.key: {"i0": 1e-4, "d": 3e-11, "s": 2e-11} if job.kind == "release"
            else {"i0_0": 1e-4, "d_0": 3e-11, "i0_1": 1e-4, "d_1": 3e-11,
                  "i0_2": 1e-4, "d_2": 3e-11} for job in jobs}


def test_release_check_refuses_what_it_cannot_judge(setup, recognised, conventions):
    state_0, state_1 = states(recognised, "three_state_disable")
    runs = {state_1: {0.0186: {"delay": 0.04}}}
    stray = TimingGroup("TE_B", "positive_unate", "three_state_disable", "!A&B",
                        cell_fall=flat(0.04), fall_transition=flat(0.04))
    with pytest.raises(CheckError, match="matches no recognised state"):
        release_check([stray], runs, ARC_PERCENT, ARC_PICOSECONDS)
    enable = TimingGroup("TE_B", "negative_unate", "three_state_enable",
                         cell_fall=flat(0.04), fall_transition=flat(0.04))
    with pytest.raises(CheckError, match="no release table"):
        release_check([enable], runs, ARC_PERCENT, ARC_PICOSECONDS)

    # a failed re-simulation or sensitivity run is never a pass
    jobs = release_jobs(setup, [state_1], conventions.slews)
    assert release_runs(jobs, good_runs(jobs), conventions)
    for failed in jobs:
        results = good_runs(jobs)
        results[failed.key] = SimulationError("undefined measurement d")
        with pytest.raises(CheckError, match=f"{failed.kind} run of .* failed"):
            release_runs(jobs, results, conventions)

    # every re-simulated slew needs its half-supply release, and the reverse
    for dropped in (jobs[1], jobs[-1]):
        kept = [job for job in jobs if job is not dropped]
        with pytest.raises(CheckError, match="has no (re-simulation|half-supply release) at"):
            release_runs(kept, good_runs(kept), conventions)

    # a driver that carries nothing before the edge
    results = good_runs(jobs)
    results[jobs[0].key] = {"i0": 1e-9, "d": 3e-11, "s": 2e-11}
    with pytest.raises(CheckError, match="no release to time"):
        release_runs(jobs, results, conventions)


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
                          cell_fall=flat(0.050), fall_transition=flat(0.050))
    for order in ((fast, slow), (slow, fast)):
        runs = {state: {0.0186: {"delay": 0.030 if state is fast else 0.050}} for state in order}
        cell_fall, _ = release_check([default], runs, ARC_PERCENT, ARC_PICOSECONDS)
        assert cell_fall.run == 0.050 and cell_fall.passed


# the check of a written library

def scaled(group, factor):
    def scale(table):
        return table and replace(table, values=[[v * factor for v in row] for row in table.values])
    return replace(group, **{kind: scale(getattr(group, kind)) for kind in TABLES})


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


def written_check(kit, library, setup, listed=lambda key: False, build=None):
    return check_written_releases(kit, kit.corner("tt"), library, build or build_of(setup), 2,
                                  listed, ARC_PERCENT, ARC_PICOSECONDS)


def test_written_release_tables(kit, header, setup, releases, tmp_path):
    groups = releases[0]
    found, absent = written_check(kit, written(kit, header, setup, tmp_path, groups), setup)
    assert absent == [] and len(found) == 24
    assert all(release.passed for release in found), [str(r) for r in found]

    found, _ = written_check(kit, written(kit, header, setup, tmp_path,
                                          [scaled(g, 2.0) for g in groups]), setup)
    assert not any(release.passed for release in found)


def test_written_library_without_its_release_arc(kit, header, setup, tmp_path):
    library = written(kit, header, setup, tmp_path, [])
    key = f"agedlib:arc:{BUFFER}/TE_B-Z/three_state_disable/tt"
    with pytest.raises(CheckError, match=f"{key} is not listed"):
        written_check(kit, library, setup)
    assert written_check(kit, library, setup, lambda wanted: wanted == key) == ([], [key])

    with pytest.raises(CheckError, match="sg13g2_ebufn_2.sp: missing"):
        written_check(kit, library, setup, lambda key: True, tmp_path / "nothing")


def test_enable_from_a_drained_stack_is_slower(kit, setup, recognised, conventions, runs):
    """The operating point of the disabled driver drains the node between P2 and P3, which a
    1 ns bus hand-over leaves charged, and the enable then comes out slower by more than 4 %."""
    slew, load = 0.3294, 0.0038625
    state = next(s for s in states(recognised, "three_state_enable") if s.level == 1)
    job = enable_job(setup, state, [slew], load, hold=1.0)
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


def steady_enable(kit, corner, netlist, level, slew, external, folder):
    """Delay and slew in ns of an enable from the operating point of the disabled driver, the
    output held at the other rail with `external` pF on it, in a deck written apart from the
    library's."""
    conventions = Conventions.from_header(kit.header(corner.base), corner)
    vdd = conventions.vdd
    edge = "rise" if level else "fall"
    model_lib, model_section = kit.model_lib(corner.name)
    end = T_START + conventions.ramp(slew)
    low, high = conventions.slew_lower[edge] * vdd, conventions.slew_upper[edge] * vdd
    deck = (CASES / "enable_steady.sp").read_text().format(
        model_lib=model_lib, model_section=model_section, netlist=netlist,
        temp=f"{conventions.temp:g}", vdd=f"{vdd:g}", a=f"{vdd * level:g}", end=f"{end:.9g}",
        load=f"{external:g}", held=f"{vdd * (1 - level):g}", stop=f"{end + 2:.9g}",
        input_level=f"{conventions.input_threshold['fall'] * vdd:g}",
        output_level=f"{conventions.output_threshold[edge] * vdd:g}", edge=edge,
        first=f"{low if level else high:g}", second=f"{high if level else low:g}")
    values = run_own(kit, deck, folder, ("start", "delay", "slew"))
    assert abs(values["start"] - vdd * (1 - level)) < 0.02 * vdd
    return values["delay"] * 1e9, values["slew"] * 1e9 / conventions.derate


def driven(kit, corner, netlist, edge, slew, external, folder):
    """Delay and slew in ns of sg13g2_ebufn_2 from A with the driver enabled and `external` pF
    on Z, in a deck written apart from the library's."""
    conventions = Conventions.from_header(kit.header(corner.base), corner)
    vdd = conventions.vdd
    model_lib, model_section = kit.model_lib(corner.name)
    end = T_START + conventions.ramp(slew, edge)
    stop = end + 2 + 10 * external
    low, high = conventions.slew_lower[edge] * vdd, conventions.slew_upper[edge] * vdd
    start, final = (0, vdd) if edge == "rise" else (vdd, 0)
    deck = (CASES / "drive_z.sp").read_text().format(
        model_lib=model_lib, model_section=model_section, netlist=netlist,
        temp=f"{conventions.temp:g}", vdd=f"{vdd:g}", start=f"{start:g}", end=f"{end:.9g}",
        final=f"{final:g}", load=f"{external:g}", stop=f"{stop:.9g}",
        stop_less=f"{stop - 0.001:.9g}", input_level=f"{conventions.input_threshold[edge] * vdd:g}",
        output_level=f"{conventions.output_threshold[edge] * vdd:g}", edge=edge,
        first=f"{low if edge == 'rise' else high:g}", second=f"{high if edge == 'rise' else low:g}")
    values = run_own(kit, deck, folder, ("delay", "slew", "settled"))
    assert abs(values["settled"] - final) < 0.02 * vdd
    return values["delay"] * 1e9, values["slew"] * 1e9 / conventions.derate


def on_lattice(value, index):
    """The grid point or interval midpoint of `index` that a value printed to four digits is."""
    lattice = sorted(set(index) | {(a + b) / 2 for a, b in zip(index, index[1:])})
    nearest = min(lattice, key=lambda point: abs(point - value))
    assert abs(nearest - value) <= 5e-4 * nearest, (value, index)
    return nearest


def z_misses(kit, corner_name, points, folder):
    """Drive (A) and enable (TE_B) entries of sg13g2_ebufn_2 in the committed sample at each
    (related pin, edge, slew, load) against a deck of the tests' own, in every group that
    holds the edge, within 5 % or 2 ps. A load is the net load, which the deck places less the
    own capacitance of Z of the same library, and None is the smallest of the index. An enable
    starts from the steady disabled driver."""
    corner = kit.corner(corner_name)
    netlist = write_netlists(kit, corner, [BUFFER], 1, folder / "build")[BUFFER]
    view = next(v for v in read_library(LIBERTY / f"sg13g2_aged_{corner_name}.lib")
                if v.name == BUFFER)
    output = view.pins[-1]
    assert output.name == "Z"
    own = {"rise": output.rise_capacitance, "fall": output.fall_capacitance}
    assert all(own.values())
    groups = {related: [g for g in output.timing if g.related_pin == related and
                        g.timing_type in ("combinational", "three_state_enable")]
              for related in ("A", "TE_B")}
    assert {g.when for g in groups["A"]} == {None, "!TE_B"}
    assert {g.when for g in groups["TE_B"]} == {None, "A", "!A"}
    misses = []
    for related, edge, slew, load in points:
        index = next(g for g in groups[related] if g.when is None).cell_rise
        slew = on_lattice(slew, index.index_1)
        load = index.index_2[0] if load is None else on_lattice(load, index.index_2)
        where = folder / f"{related}_{edge}_{slew:g}_{load:g}"
        if related == "A":
            found = driven(kit, corner, netlist, edge, slew, load - own[edge], where)
        else:
            found = steady_enable(kit, corner, netlist, 1 if edge == "rise" else 0, slew,
                                  load - own[edge], where)
        for group in groups[related]:
            if group.when not in (None, "!TE_B", "A" if edge == "rise" else "!A"):
                continue
            for kind, run_ns in ((f"cell_{edge}", found[0]), (f"{edge}_transition", found[1])):
                table = getattr(group, kind).lookup(slew, load)
                bound = max(abs(run_ns) * ARC_PERCENT / 100, ARC_PICOSECONDS / 1000)
                line = (f"{corner_name} {related} {group.when or 'default'} {kind} at {slew:g} ns, "
                        f"{load:g} pF: table {table * 1000:.2f} ps, own deck "
                        f"{run_ns * 1000:.2f} ps")
                print(line)
                if abs(table - run_ns) > bound:
                    misses.append(line)
    return misses


@pytest.mark.parametrize("corner_name", ["tt", "tt_sp50_a10"])
def test_enable_tables_start_from_the_steady_disabled_driver(kit, corner_name, tmp_path):
    """The committed enable tables at the smallest load and the two slowest grid slews against
    the enable of a driver that has been disabled for good, the output held at the other rail."""
    points = [("TE_B", edge, slew, None) for edge in ("rise", "fall") for slew in (1.263, 2.5074)]
    misses = z_misses(kit, corner_name, points, tmp_path)
    assert not misses, misses


# The sign-off places each table load on Z as the external capacitor, where the tables hold the
# net load with the own capacitance of Z, and starts its enables from a floating output pulled
# to the other rail, so its items at these points stand on the list of unmet figures and this
# comparison stands in for them. Each point is the related pin, the edge of Z, and the slew
# (ns) and load (pF) as the sign-off prints them.
SIGN_OFF_POINTS = {
    "tt": [("A", "fall", 0.0966, 0.08366), ("A", "rise", 0.0576, 0.04101),
           ("A", "rise", 0.174, 0.05246), ("TE_B", "fall", 0.0966, 0.006662),
           ("TE_B", "fall", 0.1353, 0.0131), ("TE_B", "fall", 0.1353, 0.0267),
           ("TE_B", "fall", 1.885, 0.02956), ("TE_B", "rise", 0.4851, 0.01811),
           ("TE_B", "rise", 0.4851, 0.02956), ("TE_B", "rise", 1.185, 0.01167),
           ("TE_B", "rise", 1.419, 0.06806)],
    "tt_sp50_a10": [("A", "fall", 0.2517, 0.06806), ("A", "fall", 1.263, 0.006662),
                    ("A", "fall", 1.263, 0.02956), ("A", "rise", 0.4851, 0.1095),
                    ("A", "rise", 1.885, 0.06806), ("TE_B", "fall", 0.174, 0.01525),
                    ("TE_B", "fall", 1.574, 0.006662), ("TE_B", "fall", 2.041, 0.04101),
                    ("TE_B", "rise", 0.0576, 0.05246), ("TE_B", "rise", 0.4851, 0.01525),
                    ("TE_B", "rise", 1.185, 0.0131), ("TE_B", "rise", 1.419, 0.06806)]}


@pytest.mark.parametrize("corner_name", sorted(SIGN_OFF_POINTS))
def test_z_tables_at_the_points_listed_against_the_sign_off(kit, corner_name, tmp_path):
    misses = z_misses(kit, corner_name, SIGN_OFF_POINTS[corner_name], tmp_path)
    assert not misses, misses


def test_disable_check_command(kit, header, conventions, setup, releases, tmp_path, capsys):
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
    assert "0 release tables re-simulated" in capsys.readouterr().out
    assert main(arguments + [str(unlisted)]) == 1
    assert "is not listed" in capsys.readouterr().err

    written(kit, header, setup, folder, [scaled(g, 2.0) for g in releases[0]])
    assert main(arguments + [str(unlisted)]) == 1
    assert "24 release tables of" in capsys.readouterr().err

    written(kit, header, setup, folder, releases[0])
    assert main(arguments + [str(unlisted)]) == 0
    out = capsys.readouterr().out
    assert "24 release tables re-simulated, 0 beyond 5 % or 2 ps" in out
    assert "worst entry: " in out

    # a library with nothing to check is not a pass
    inverter = cell_setup(kit, "sg13g2_inv_1", kit.corner("tt"), build, conventions,
                          read_cell(kit.spice, "sg13g2_inv_1"))
    write_library(folder / "sg13g2_aged_tt.lib", "sg13g2_aged_tt", header, "tt",
                  [CellView(inverter.cell.name, 1.0, [Pin("A", "input", capacitance=0.002),
                                                      Pin("Y", "output", function="!A")])],
                  "tests")
    assert main(arguments + [str(unlisted)]) == 1
    assert "has no cell with a three_state_disable arc" in capsys.readouterr().err


# the release arc in OpenSTA

SAMPLE = LIBERTY / "sg13g2_aged_tt.lib"
DATA_STAGES = re.compile(r"^\s*([-\d.]+)\s+([-\d.]+)\s+[-\d.]+ [v^] (u1/Z|u2/Y) ", re.MULTILINE)


def run_sta(script, folder):
    """OpenSTA's output of a script, which must run with no warning or error."""
    (folder / "run.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(folder / "run.tcl")],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "Warning" not in output and "Error" not in output, output
    return output


def data_path(library, slew, load, folder):
    settings = (f"set library {library}\nset netlist {CASES / 'ebufn_inv.v'}\n"
                f"set slew {slew}\nset load {load}\n")
    output = run_sta(settings + (CASES / "ebufn_inv.tcl").read_text(), folder)
    found = {}
    for path_type, text in re.findall(r"^path (max|min)\n(.*?)(?=^path |\Z)", output,
                                      re.MULTILINE | re.DOTALL):
        stages = {pin: (float(slew), float(delay)) for slew, delay, pin in DATA_STAGES.findall(text)}
        assert set(stages) == {"u1/Z", "u2/Y"}, text
        found[path_type] = {"slew at Z": stages["u1/Z"][0], "inverter delay": stages["u2/Y"][1]}
    assert set(found) == {"max", "min"}, output
    return found


def test_sample_holds_the_release_arc():
    groups = [group for view in read_library(SAMPLE) for pin in view.pins for group in pin.timing
              if group.timing_type == "three_state_disable"]
    assert len(groups) == 3
    for group in groups:
        for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            assert getattr(group, delay) == getattr(group, transition)


@pytest.mark.xfail(strict=True, reason="listed miss agedlib:threestate:release_transition, a "
                   "release transition that holds the delay sets the slew at Z")
def test_release_arc_leaves_the_data_path_alone(kit, header, tmp_path):
    """ebufn_2 driving inv_1, every input at a grid slew and 10 fF on the output: the slew at Z
    from the A arc and the inverter's delay, with and without the release arc."""
    views = read_library(SAMPLE)
    without = [replace(view, pins=[replace(pin, timing=[g for g in pin.timing
                                                        if g.timing_type != "three_state_disable"])
                                   for pin in view.pins]) for view in views]
    paths = {}
    for name, cells in (("with", views), ("without", without)):
        library = tmp_path / f"{name}.lib"
        write_library(library, "sg13g2_aged_tt", header, "tt", cells, "tests")
        folder = tmp_path / name
        folder.mkdir()
        paths[name] = data_path(library, 0.3294, 0.01, folder)
    print(paths)
    assert paths["with"] == paths["without"]


# a path through the enabled driver in OpenSTA

ARRIVAL = re.compile(r"^\s*([-\d.]+)\s+data arrival time", re.MULTILINE)


def timed_path(library, slew, folder):
    """Arrival at y for each edge at a in OpenSTA, in ns."""
    settings = f"set library {library}\nset netlist {CASES / 'inv_ebufn_inv.v'}\nset slew {slew}\n"
    output = run_sta(settings + (CASES / "inv_ebufn_inv.tcl").read_text(), folder)
    found = {}
    for edge, text in re.findall(r"^edge (rise|fall)\n(.*?)(?=^edge |\Z)", output,
                                 re.MULTILINE | re.DOTALL):
        arrivals = ARRIVAL.findall(text)
        assert len(arrivals) == 1, text
        found[edge] = float(arrivals[0])
    assert set(found) == {"rise", "fall"}, output
    return found


def simulated_path(kit, corner, slew, folder):
    """Delay from a to y of the three cells in ngspice, on the corner's netlists, in ns."""
    conventions = Conventions.from_header(kit.header(corner.base), corner)
    vdd = conventions.vdd
    netlists = write_netlists(kit, corner, ["sg13g2_inv_1", BUFFER], 1, folder / "build")
    model_lib, model_section = kit.model_lib(corner.name)
    found = {}
    for edge in ("rise", "fall"):
        start, final = (0, vdd) if edge == "rise" else (vdd, 0)
        end = T_START + conventions.ramp(slew, edge)
        stop = end + 2
        deck = (CASES / "inv_ebufn_inv.sp").read_text().format(
            edge=edge, model_lib=model_lib, model_section=model_section,
            includes="\n".join(f".include '{path}'" for path in netlists.values()),
            temp=f"{conventions.temp:g}", vdd=f"{vdd:g}", start=f"{start:g}", end=f"{end:.9g}",
            final=f"{final:g}", stop=f"{stop:.9g}", stop_less=f"{stop - 0.001:.9g}",
            half=f"{conventions.input_threshold[edge] * vdd:g}")
        values = run_own(kit, deck, folder / edge, ("delay", "settled"))
        assert abs(values["settled"] - final) < 0.02 * vdd
        found[edge] = values["delay"] * 1e9
    return found


@pytest.mark.parametrize("corner_name", ["tt", "tt_sp50_a10"])
def test_path_through_the_driver_into_a_light_load(kit, corner_name, tmp_path):
    """sg13g2_inv_1 driven by a 0.0966 ns ramp, into sg13g2_ebufn_2 A with TE_B low, into one
    sg13g2_inv_1 with no wire load: OpenSTA on the committed sample against ngspice of the three
    cells, within the bound of whole timed paths."""
    slew = 0.0966
    corner = kit.corner(corner_name)
    timed = timed_path(LIBERTY / f"sg13g2_aged_{corner_name}.lib", slew, tmp_path)
    simulated = simulated_path(kit, corner, slew, tmp_path)
    misses = []
    for edge in ("rise", "fall"):
        error = (timed[edge] - simulated[edge]) / simulated[edge]
        line = (f"{corner_name} {edge} at a: OpenSTA {timed[edge] * 1000:.2f} ps, ngspice "
                f"{simulated[edge] * 1000:.2f} ps, {100 * error:+.1f} %")
        print(line)
        if abs(error) > REPLAY_LIMIT:
            misses.append(line)
    assert not misses, misses
