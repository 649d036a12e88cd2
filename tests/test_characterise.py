import math
import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from agedlib import logic
from agedlib.arcs import (ArcState, arc_job, arc_tasks, arc_values, bound, centre_split,
                          characterise_arcs, lattice, middle, misses, slowest, split)
from agedlib.capacitance import capacitance_job, capacitance_values, pin_capacitance
from agedlib.characterise import cell_setup, characterise_library, check_written_releases
from agedlib.kit import Conventions, Corner
from agedlib.liberty import TABLES, CellView, Pin, Table, TimingGroup, write_library
from agedlib.runner import EDGES, SOLVER, T_START, SimulationError, parse, run_deck, run_jobs
from agedlib.cli import ARC_PERCENT, ARC_PICOSECONDS, FIRST_SET
from agedlib.kit import KitError, load_index, read_areas
from agedlib.netlist import read_cell

CASES = Path(__file__).parent / "cases"
OPPOSITE = {"rise": "fall", "fall": "rise"}
MEASURE = re.compile(r"^meas tran (\w+) (.*)$", re.MULTILINE)
ALTER = re.compile(r"^alter @(vrise|vfall)\[pwl\] = \[ ([^\]]*) \]$", re.MULTILINE)


@pytest.fixture(scope="module")
def model(kit):
    return tuple(str(part) for part in kit.model_lib("tt"))


@pytest.fixture(scope="module")
def reference(kit):
    return read_cell(kit.spice, "sg13g2_inv_1")


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="module")
def setups(kit, corner, conventions, reference, build):
    return {name: cell_setup(kit, name, corner, build, conventions, reference)
            for name in FIRST_SET}


@pytest.fixture
def ngspice(kit, tmp_path, monkeypatch):
    """A run folder with the kit's .spiceinit held to one thread."""
    text = kit.spiceinit.read_text()
    (tmp_path / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")
    for name, value in kit.env().items():
        monkeypatch.setenv(name, value)
    return tmp_path


def only_state(cell):
    arcs = [arc for arc in logic.recognise(cell).arcs if arc.timing_type == "combinational"]
    assert len(arcs) == 1 and len(arcs[0].states) == 1
    arc, state = arcs[0], arcs[0].states[0]
    return ArcState(cell.name, arc.pin, arc.related_pin, state.side, state.sense)


def first_state(cell, related=None):
    arc = next(arc for arc in logic.recognise(cell).arcs if arc.timing_type == "combinational"
               and related in (None, arc.related_pin))
    state = arc.states[0]
    return ArcState(cell.name, arc.pin, arc.related_pin, state.side, state.sense)


THREE_STATE = ("three_state_enable", "three_state_disable")


def three_state(cell, timing_type, level):
    arc = next(arc for arc in logic.recognise(cell).arcs if arc.timing_type == timing_type)
    state = next(state for state in arc.states if state.level == level)
    return ArcState(cell.name, arc.pin, arc.related_pin, state.side, state.sense, timing_type,
                    state.level)


def measures(deck):
    return dict(MEASURE.findall(deck))


def inverter_tasks(setups, header):
    setup = setups["sg13g2_inv_1"]
    return arc_tasks([(setup, logic.recognise(setup.cell))], lambda drive: load_index(header, drive))


def synthetic_runner(conventions, delay, broken=None, decks=None):
    """Runner that prints ngspice-style results of `delay` (ns) and parses them back.

    The output slew is the delay plus 50 ps, so the worst relative miss is always a delay.
    A release deck holds its output, so it gets the delay at no load. Capacitance decks draw
    (k + 1) fF on the rising and (k + 2) fF on the falling ramp in side state k.
    `broken(job, output)` can hand back other ngspice output for a job.
    """
    def runner(jobs, label):
        if decks is not None:
            decks.append((label, len(jobs)))
        results = {}
        for job in jobs:
            lines = []
            if job.kind == "capacitance":
                for k in range(len(job.names) // 2):
                    lines += [f"q_rise{k} = {(k + 1) * 1e-15 * conventions.vdd:.12e}",
                              f"q_fall{k} = {-(k + 2) * 1e-15 * conventions.vdd:.12e}"]
            else:
                if job.kind == "arc":
                    state, load, slews = job.key
                elif job.kind == "enable hold":
                    _, state, load, slews = job.key
                elif job.kind == "release":
                    state, load, slews = job.key[1], None, (job.key[2],)
                else:
                    state, load, slews = job.key[1], None, job.key[2]
                load = 0.0 if isinstance(load, tuple) or load is None else load
                rails = {name: target for name, target, _ in job.settle}
                for name in job.names:
                    j = int(name.rsplit("_", 1)[1]) if "_" in name else 0
                    value = delay(slews[j], load)
                    if name in rails:
                        lines.append(f"{name} = {rails[name] + 1e-7:.6e}")
                    elif name.startswith("d"):
                        lines.append(f"{name} = {value * 1e-9:.12e}")
                    elif name.startswith("s"):
                        lines.append(f"{name} = {(value + 0.05) * 1e-9:.12e}")
                    elif name.startswith("i0"):
                        lines.append(f"{name} = 1.0e-4")
            output = "\n".join(lines)
            if broken:
                output = broken(job, output)
            try:
                results[job.key] = parse(output, job.names, 0, job.settle)
            except SimulationError as error:
                results[job.key] = error
        return results
    return runner


def refine(tasks, runner):
    log = []
    characterise_arcs(tasks, runner, ARC_PERCENT, ARC_PICOSECONDS, log=log.append)
    return log


def test_slowest_pick_both_orders():
    point = (0.0186, 0.001)
    fast = {point: {"cell_rise": 0.10, "rise_transition": 0.20, "cell_fall": 0.30, "fall_transition": 0.40}}
    slow = {point: {"cell_rise": 0.15, "rise_transition": 0.25, "cell_fall": 0.35, "fall_transition": 0.45}}
    assert slowest([fast, slow]) == slowest([slow, fast]) == slow

    # slower delay but sharper edge
    late = {point: {"cell_rise": 0.20, "rise_transition": 0.05, "cell_fall": 0.40, "fall_transition": 0.10}}
    for order in ([late, slow], [slow, late]):
        merged = slowest(order)[point]
        assert merged == {"cell_rise": 0.20, "rise_transition": 0.25,
                          "cell_fall": 0.40, "fall_transition": 0.45}

    # inputs untouched
    assert fast[point]["cell_rise"] == 0.10 and late[point]["rise_transition"] == 0.05


def test_refinement_gives_up_after_six_rounds(setups, header, conventions):
    def plane(slew, load):
        return 0.02 + 0.3 * slew + 4 * load

    def kink(slew, load):
        # the knee sits on the midpoint of 0.039 and 0.0648 pF, so one load split removes it
        return plane(slew, load) + 20 * max(0.0, load - 0.0519)

    def step(slew, load):
        return plane(slew, load) + (0.1 if load > 0.05 else 0.0)

    # smooth: one deck for each lattice load
    tasks = inverter_tasks(setups, header)
    log = refine(tasks, synthetic_runner(conventions, plane))
    assert len(tasks) == 1
    task = tasks[0]
    assert task.done and task.miss is None and task.rounds == 0
    assert task.index_1 == conventions.slews and task.index_2 == header.index_2
    assert log == ["round 0: 1 arcs, 13 decks"]

    # one split: the two new lattice loads at every lattice slew, one deck each
    task, = inverter_tasks(setups, header)
    log = refine([task], synthetic_runner(conventions, kink))
    assert task.done and task.miss is None and task.rounds == 1
    assert task.index_1 == conventions.slews
    assert task.index_2 == sorted(header.index_2 + [0.0519])
    assert log == ["round 0: 1 arcs, 13 decks", "round 1: 1 arcs, 2 decks"]
    assert all(len(points) == 13 * 15 for points in task.cache.values())

    # step
    task, = inverter_tasks(setups, header)
    log = refine([task], synthetic_runner(conventions, step))
    assert task.done and task.rounds == 6 and len(log) == 7
    assert task.index_1 == conventions.slews and len(task.index_2) == 7 + 6
    assert task.miss is not None
    found = re.match(r"interpolation misses after 6 rounds: (cell_rise|cell_fall) at [0-9.]+ ns, "
                     r"([0-9.]+) pF off by ([0-9.]+) ps \(([0-9.]+) %\)$", task.miss)
    assert found, task.miss
    assert abs(float(found.group(2)) - 0.05) < 0.001
    assert float(found.group(3)) == pytest.approx(50.0, abs=0.01)
    assert float(found.group(4)) > ARC_PERCENT


def test_refinement_bound_is_percent_or_picoseconds(setups, header, conventions):
    split_at = middle(header.index_2[2], header.index_2[3])

    def bump(base, extra):
        return lambda slew, load: base + (extra if load == split_at else 0.0)

    # 6 ps on 300 ps is inside 80 % of 5 % but past 80 % of 2 % or 5 ps
    task, = inverter_tasks(setups, header)
    refine([task], synthetic_runner(conventions, bump(0.3, 0.006)))
    assert task.done and task.miss is None and task.rounds == 0
    assert task.index_2 == header.index_2

    # 3 ps on 20 ps is past 80 % of 2 ps but inside 80 % of 5 ps
    task, = inverter_tasks(setups, header)
    refine([task], synthetic_runner(conventions, bump(0.02, 0.003)))
    assert task.done and task.miss is None and task.rounds == 1
    assert task.index_2 == sorted(header.index_2 + [split_at])


def test_failed_run_fails_arc(setups, header, conventions):
    setup = setups["sg13g2_inv_1"]
    state = only_state(setup.cell)
    slew = conventions.slews[0]
    job = arc_job(setup, state, [slew], 0.0648)
    settled = (CASES / "arc_settled.out").read_text()
    values = parse(settled, job.names, 0, job.settle)
    assert values["d_rise_0"] == pytest.approx(1.593750e-10)

    # delays and slews in ns, each slew on the output edge that its input edge gives
    point = arc_values(state, [slew], 0.0648, values, conventions)[(slew, 0.0648)]
    assert point == pytest.approx({"cell_fall": 0.1593750, "fall_transition": 0.1972521,
                                   "cell_rise": 0.1968632, "rise_transition": 0.2656850})

    with pytest.raises(SimulationError, match="exited with 1"):
        parse(settled, job.names, 1, job.settle)
    unknown = (CASES / "arc_unknown_cell.out").read_text()
    with pytest.raises(SimulationError, match="exited with 1: Error: unknown subckt"):
        parse(unknown, job.names, 1, job.settle)
    with pytest.raises(SimulationError, match="Error: unknown subckt"):
        parse(unknown, job.names, 0, job.settle)
    with pytest.raises(SimulationError, match="Error: measure  d_fall_0"):
        parse((CASES / "arc_measure_failed.out").read_text(), job.names, 0, job.settle)
    with pytest.raises(SimulationError, match="not settled: v_rise_0"):
        parse((CASES / "arc_unsettled.out").read_text(), job.names, 0, job.settle)

    # one failed deck
    failed = (CASES / "arc_measure_failed.out").read_text()
    task, = inverter_tasks(setups, header)
    runner = synthetic_runner(conventions, lambda slew, load: 0.1 + slew + load,
                              lambda job, output: failed if job.key[1] == 0.039 else output)
    refine([task], runner)
    assert task.done and task.rounds == 0
    assert task.miss.startswith("simulation failed, sg13g2_inv_1/A->Y/always load 0.039 pF: ")
    assert "out of interval" in task.miss


def test_undefined_measurement_fails_arc(setups, header, conventions):
    setup = setups["sg13g2_inv_1"]
    job = arc_job(setup, only_state(setup.cell), [conventions.slews[0]], 0.0648)
    with pytest.raises(SimulationError, match="undefined measurement s_fall_0"):
        parse((CASES / "arc_missing.out").read_text(), job.names, 0, job.settle)

    # one deck without a measurement
    def drop(job, output):
        if job.key[1] != header.index_2[-1]:
            return output
        return "\n".join(line for line in output.splitlines() if not line.startswith("s_fall_1 "))

    task, = inverter_tasks(setups, header)
    runner = synthetic_runner(conventions, lambda slew, load: 0.1 + slew + load, drop)
    refine([task], runner)
    assert task.done
    assert task.miss.startswith("simulation failed, ")
    assert "undefined measurement s_fall_1" in task.miss


# convergence: every load of the smallest and the largest slew, on one arc state of each cell,
# against the same decks with the truncation-error limits and the maximum step four times tighter
CONVERGENCE_ARCS = {"sg13g2_a21oi_1": "B1"}
TIGHTER = 4


def convergence_limit(reference):
    return max(1e-3 * abs(reference), 0.2e-12)


@pytest.fixture(scope="module")
def convergence(kit, setups, header, conventions, tmp_path_factory):
    cases = {"production": SOLVER, "tightened": SOLVER.tightened(TIGHTER),
             "loosened": replace(SOLVER, trtol=1.0)}
    arcs = [(name, setup, first_state(setup.cell, CONVERGENCE_ARCS.get(name)),
             load_index(header, setup.drive)) for name, setup in setups.items()]
    buffer = setups["sg13g2_ebufn_2"]
    for timing_type in THREE_STATE:
        loads = load_index(header, buffer.drive)
        arcs.append((f"sg13g2_ebufn_2 {timing_type}", buffer,
                     three_state(buffer.cell, timing_type, 1),
                     loads if timing_type == "three_state_enable" else loads[:1]))
    jobs = []
    for name, setup, state, loads in arcs:
        for case, solver in cases.items():
            if case == "loosened" and name != "sg13g2_a21oi_1":
                continue
            for load in loads:
                job = arc_job(setup, state, [conventions.slews[0], conventions.slews[-1]], load,
                              solver)
                job.key = (name, case, load)
                jobs.append(job)
    results = run_jobs(jobs, len(os.sched_getaffinity(0)), tmp_path_factory.mktemp("runs"), kit,
                       "convergence")
    failed = {key: value for key, value in results.items() if isinstance(value, Exception)}
    assert not failed, failed
    return results


def worst_against_tightened(results, name, case):
    found = []
    for (cell, kind, load), values in results.items():
        if cell != name or kind != case:
            continue
        reference = results[(cell, "tightened", load)]
        for measure, value in values.items():
            if measure.startswith(("v_", "b_", "i0_")):
                continue
            ratio = abs(value - reference[measure]) / convergence_limit(reference[measure])
            found.append((ratio, f"{measure} at {load:g} pF: {value * 1e12:.3f} ps "
                                 f"against {reference[measure] * 1e12:.3f} ps"))
    assert found, f"no {case} results for {name}"
    return max(found, key=lambda pair: pair[0])


@pytest.mark.parametrize("name", FIRST_SET + [f"sg13g2_ebufn_2 {t}" for t in THREE_STATE])
def test_convergence(convergence, name):
    ratio, where = worst_against_tightened(convergence, name, "production")
    assert ratio <= 1.0, where


def test_convergence_fails_with_a_loose_truncation_limit(convergence):
    ratio, where = worst_against_tightened(convergence, "sg13g2_a21oi_1", "loosened")
    assert ratio > 1.0, where


def test_convergence_limit_just_past():
    assert convergence_limit(1e-9) == pytest.approx(1e-12)
    assert convergence_limit(100e-12) == pytest.approx(0.2e-12)
    results = {("c", "tightened", 0.01): {"d_rise_0": 1e-9, "s_rise_0": 100e-12},
               ("c", "production", 0.01): {"d_rise_0": 1e-9 + 0.99e-12, "s_rise_0": 100.19e-12}}
    assert worst_against_tightened(results, "c", "production")[0] < 1.0
    results[("c", "production", 0.01)]["s_rise_0"] = 100.21e-12
    assert worst_against_tightened(results, "c", "production")[0] > 1.0
    with pytest.raises(AssertionError, match="no production results"):
        worst_against_tightened(results, "other", "production")

    # a perfect agreement is a ratio of exactly 0, and it passes
    results[("c", "production", 0.01)] = dict(results[("c", "tightened", 0.01)])
    ratio, where = worst_against_tightened(results, "c", "production")
    assert ratio == 0.0 and where.startswith("d_rise_0 at 0.01 pF")


def test_solver_settings():
    assert SOLVER.options(0.001, 1.2) == "reltol=0.0001 trtol=0.01 chgtol=1.2e-16"
    assert SOLVER.options(0.3, 1.2).endswith("chgtol=1e-14")
    tight = SOLVER.tightened(4)
    assert (tight.trtol, tight.charge_share, tight.step_share) == pytest.approx(
        (SOLVER.trtol / 4, SOLVER.charge_share / 4, SOLVER.step_share / 4))
    assert SOLVER.max_step(20.0) == pytest.approx(0.1)


def test_capacitance_against_rc_charging(kit, setups, header, conventions, ngspice):
    setup = setups["sg13g2_inv_1"]
    netlist = setup.netlist
    load = load_index(header, 1.0)[3]
    states = logic.capacitance_states(setup.cell, "A")
    job = capacitance_job(setup, "A", states, conventions.slews[3], load)
    values = run_deck(job.deck, job.names, ngspice, job.settle)
    mean, rise, fall = pin_capacitance(capacitance_values(states, values, conventions.vdd))

    # reference: a step through 20 kOhm charges the pin, and C = t50 / (R ln 2)
    resistance = 20e3
    library, section = kit.model_lib("tt")
    deck = f"""rc charging of sg13g2_inv_1 A
.lib '{library}' {section}
.include '{netlist}'
.temp {conventions.temp}
.options reltol=1e-4

vdd vdd 0 {conventions.vdd}
vss vss 0 0
vstep drive 0 pwl(0 0 0.1n 0 0.101n {conventions.vdd} 5n {conventions.vdd} 5.001n 0)
rdrive drive pin {resistance}
x0 out pin vdd vss sg13g2_inv_1
cload out 0 {load}p

.tran 1p 10n 0 2p

.meas tran t_rise trig v(drive) val={conventions.vdd / 2} rise=1 targ v(pin) val={conventions.vdd / 2} rise=1
.meas tran t_fall trig v(drive) val={conventions.vdd / 2} fall=1 targ v(pin) val={conventions.vdd / 2} fall=1
.end
"""
    (ngspice / "rc.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=ngspice, capture_output=True, text=True)
    times = parse(result.stdout + result.stderr, ["t_rise", "t_fall"], result.returncode)
    charged = {edge: times[f"t_{edge}"] / (resistance * math.log(2)) * 1e12 for edge in EDGES}

    assert 0.001 < charged["rise"] < 0.01 and 0.001 < charged["fall"] < 0.01
    assert rise == pytest.approx(charged["rise"], rel=0.25) and \
        fall == pytest.approx(charged["fall"], rel=0.25), \
        f"charge {rise:.5f}/{fall:.5f} pF, rc {charged['rise']:.5f}/{charged['fall']:.5f} pF"


def test_capacitance_deck_edges(setups, header, conventions):
    setup = setups["sg13g2_a21oi_1"]
    states = logic.capacitance_states(setup.cell, "B1")
    job = capacitance_job(setup, "B1", states, conventions.slews[3], 0.0648)

    # each state and edge on its own instance, behind its own sense source
    instances = re.findall(r"^x(\w+) (.*) sg13g2_a21oi_1$", job.deck, re.MULTILINE)
    assert [name for name, _ in instances] == [f"{edge}{k}" for k in range(4) for edge in EDGES]
    for name, pins in instances:
        assert pins.split()[3] == f"pin_{name}"
        assert re.search(rf"^vsense_{name} in_{name[:4]} pin_{name} 0$", job.deck, re.MULTILINE)
    assert instances[5][1].split()[1:3] == ["vdd", "vss"]

    # both ramps over the same window, the charge taken over it
    ramp = conventions.ramp(conventions.slews[3])
    assert f"vrise in_rise 0 pwl(0 0 {T_START:g}n 0 {T_START + ramp:.9g}n 1.2)" in job.deck
    assert f"vfall in_fall 0 pwl(0 1.2 {T_START:g}n 1.2 {T_START + ramp:.9g}n 0)" in job.deck
    assert f".meas tran q_fall3 integ i(vsense_fall3) from={T_START:g}n to={T_START + ramp:.9g}n" \
        in job.deck
    assert job.names == [f"q_{edge}{k}" for k in range(4) for edge in EDGES]


def test_pin_capacitance_takes_the_largest_state():
    small, large = (("A", 0),), (("A", 1),)
    for order in ([(small, 0.002, 0.004), (large, 0.003, 0.001)],
                  [(large, 0.003, 0.001), (small, 0.002, 0.004)]):
        mean, rise, fall = pin_capacitance(order)
        assert (rise, fall) == (0.003, 0.004)
        assert mean == pytest.approx(0.0035)

    with pytest.raises(Exception, match="no capacitance state"):
        pin_capacitance([])
    with pytest.raises(Exception, match="non-positive"):
        pin_capacitance([(small, 0.002, 0.0)])

    # charge over the swing, the falling ramp drawing charge out of the pin
    values = {"q_rise0": 2.4e-15, "q_fall0": -3.6e-15}
    assert capacitance_values([small], values, 1.2) == [(small, pytest.approx(0.002),
                                                         pytest.approx(0.003))]


def test_arc_deck_edges(kit, corner, reference, build, setups, header, conventions):
    vdd = conventions.vdd
    slews = [conventions.slews[0], conventions.slews[-1]]

    # header numbers
    assert header.slew_derate_from_library == 1.0
    assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise) == (20.0, 80.0)
    assert conventions.ramp(0.0186) == pytest.approx(0.0186 / 0.6)

    # inverter
    setup = setups["sg13g2_inv_1"]
    job = arc_job(setup, only_state(setup.cell), slews, 0.0648)
    lines = measures(job.deck)
    for j in (0, 1):
        assert re.search(r"trig v\(in_rise\) val=0\.6 rise=1 targ v\(out_rise\) val=0\.6 fall=1$", lines[f"d_rise_{j}"])
        assert re.search(r"trig v\(in_fall\) val=0\.6 fall=1 targ v\(out_fall\) val=0\.6 rise=1$", lines[f"d_fall_{j}"])
        assert re.search(r"trig v\(out_rise\) val=0\.96 fall=1 targ v\(out_rise\) val=0\.24 fall=1$", lines[f"s_rise_{j}"])
        assert re.search(r"trig v\(out_fall\) val=0\.24 rise=1 targ v\(out_fall\) val=0\.96 rise=1$", lines[f"s_fall_{j}"])
    assert ("v_rise_0", 0.0) in [(name, target) for name, target, _ in job.settle]
    assert ("v_fall_1", vdd) in [(name, target) for name, target, _ in job.settle]
    assert job.key == (only_state(setup.cell), 0.0648, tuple(slews))

    # one transient for each slew, each ramp from the operating point of the state
    runs = job.deck[job.deck.index(".control"):]
    assert len(re.findall(r"^tran 1p \S+n 0 \S+n$", runs, re.MULTILINE)) == 2
    assert runs.count("destroy all") == 2
    ramps = ALTER.findall(job.deck)
    assert [source for source, _ in ramps] == ["vrise", "vfall"] * 2
    for k, (source, text) in enumerate(ramps):
        words = text.split()
        times = [float(word.rstrip("n")) for word in words[0::2]]
        levels = [float(word) for word in words[1::2]]
        assert levels == ([0, 0, vdd] if source == "vrise" else [vdd, vdd, 0])
        assert times[1] == T_START
        twenty_eighty = (times[2] - times[1]) * (0.8 - 0.2)
        assert twenty_eighty == pytest.approx(slews[k // 2] * header.slew_derate_from_library,
                                              rel=1e-6)

    # buffer
    buffer = cell_setup(kit, "sg13g2_buf_1", corner, build, conventions, reference)
    state = only_state(buffer.cell)
    assert state.sense == "positive"
    lines = measures(arc_job(buffer, state, [slews[0]], 0.001).deck)
    assert re.search(r"trig v\(in_rise\) val=0\.6 rise=1 targ v\(out_rise\) val=0\.6 rise=1$", lines["d_rise_0"])
    assert re.search(r"trig v\(in_fall\) val=0\.6 fall=1 targ v\(out_fall\) val=0\.6 fall=1$", lines["d_fall_0"])
    assert re.search(r"trig v\(out_rise\) val=0\.24 rise=1 targ v\(out_rise\) val=0\.96 rise=1$", lines["s_rise_0"])


def test_centre_split_axis():
    index_1, index_2 = [0.1, 0.3], [0.01, 0.03]

    def table(shape):
        return {(slew, load): {kind: shape(slew, load) for kind in TABLES}
                for slew in lattice(index_1) for load in lattice(index_2)}

    for shape, expected in ((lambda slew, load: 1 + 0.5 * slew + 1000 * load ** 2, (None, 0)),
                            (lambda slew, load: 1 + 10 * slew ** 2 + 5 * load, (0, None))):
        points = table(shape)
        run = points[(0.2, 0.02)]["cell_rise"]
        limit = 0.8 * bound(run, ARC_PERCENT, ARC_PICOSECONDS)
        assert centre_split(index_1, index_2, points, "cell_rise", 0, 0, run, limit) == expected

        found = misses(index_1, index_2, points, ARC_PERCENT, ARC_PICOSECONDS)
        centres = [miss for miss in found if miss.slew == 0.2 and miss.load == 0.02]
        assert len(centres) == len(TABLES)
        assert {miss.centre_split for miss in centres} == {expected}
        if expected == (None, 0):
            assert split(index_1, index_2, found) == (index_1, [0.01, 0.02, 0.03])
        else:
            assert split(index_1, index_2, found) == ([0.1, 0.2, 0.3], index_2)


def test_unsettled_output_gets_one_longer_run(setups, conventions, monkeypatch, tmp_path):
    import agedlib.runner as runner

    setup = setups["sg13g2_inv_1"]
    job = arc_job(setup, only_state(setup.cell), [conventions.slews[0]], 0.3)
    stops = []

    def fake(deck, names, folder, settle, optional=()):
        stops.append(float(re.search(r"^tran \S+ (\S+)n", deck, re.MULTILINE)[1]))
        if len(stops) < limit:
            raise SimulationError("output not settled: v_fall_0 = 1.1 V")
        return {name: 1.0 for name in names}

    monkeypatch.setattr(runner, "run_deck", fake)
    monkeypatch.setattr(runner, "worker_folder", tmp_path)

    limit = 2
    key, values = runner.run_job(job)
    assert key == job.key and not isinstance(values, Exception)
    assert len(stops) == 2 and stops[1] > 1.9 * stops[0]

    limit, stops[:] = 3, []
    key, values = runner.run_job(job)
    assert isinstance(values, SimulationError) and len(stops) == 2


def test_stalled_step_gets_one_shorter_run(monkeypatch):
    import agedlib.runner as runner

    steps = []

    def fake(deck, names, folder, settle, optional=()):
        steps.append([float(step) for step in
                      re.findall(r"^\.?tran \S+ \S+ \S+ (\S+)n$", deck, re.MULTILINE)])
        if len(steps) < limit:
            raise SimulationError("ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.9e-09")
        return {"d_rise_0": 1e-11}

    monkeypatch.setattr(runner, "run_once", fake)
    deck = "title\n.control\ntran 1p 6.4538n 0 0.016n\ntran 1p 9.1n 0 0.04n\n.endc\n.end\n"

    limit = 2
    assert runner.run_deck(deck, ["d_rise_0"], ".") == {"d_rise_0": 1e-11}
    assert steps == [[0.016, 0.04], [pytest.approx(0.012), pytest.approx(0.03)]]

    limit, steps[:] = 3, []
    with pytest.raises(SimulationError, match="too small"):
        runner.run_deck(deck, ["d_rise_0"], ".")
    assert len(steps) == 2

    # no transient line to shorten: fails at once instead of running the same deck again
    limit, steps[:] = 3, []
    with pytest.raises(SimulationError, match="no tran line"):
        runner.run_deck("title\n.op\n.end\n", ["d_rise_0"], ".")
    assert len(steps) == 1


def test_settling_time_covers_the_three_pmos_pull_up(setups, header, conventions, ngspice):
    # at the largest load, every sg13g2_nor3_2 arc settles in the first run, where the
    # estimate without the stack depth leaves the rising output short of the rail
    setup = setups["sg13g2_nor3_2"]
    assert setup.depth == 3
    load = load_index(header, setup.drive)[-1]
    slews = [conventions.slews[0], conventions.slews[-1]]
    for arc in logic.recognise(setup.cell).arcs:
        state = ArcState(setup.cell.name, arc.pin, arc.related_pin, arc.states[0].side,
                         arc.states[0].sense)
        job = arc_job(setup, state, slews, load)
        values = run_deck(job.deck, job.names, ngspice, job.settle)
        assert values["v_fall_0"] == pytest.approx(conventions.vdd, abs=0.02 * conventions.vdd)

    job = arc_job(replace(setup, depth=1), state, slews, load)
    with pytest.raises(SimulationError, match="not settled: v_fall_0"):
        run_deck(job.deck, job.names, ngspice, job.settle)


def test_characterise_library_writes_every_output(kit, header, conventions, tmp_path):
    def plane(slew, load):
        return 0.02 + 0.3 * slew + 4 * load

    decks = []
    names = ["sg13g2_inv_1", "sg13g2_a21oi_1", "sg13g2_ebufn_2"]
    result = characterise_library(kit, kit.corner("tt"), names, 1, tmp_path, ARC_PERCENT,
                                  ARC_PICOSECONDS, log=lambda line: None,
                                  runner=synthetic_runner(conventions, plane, decks=decks))

    # the pin capacitances first; a deck per state and load, but one per release state, which
    # holds its output; the release re-simulation at three slews and its half-supply
    # sensitivity for each state; the enable after each of three bus holds for each state
    assert decks == [("capacitance", 7), ("round 0", 13 * 9 + 2), ("release", 2 * 3 + 2),
                     ("enable holds", 2 * 3)]
    assert result.decks == 13 * 9 + 2 + 8 + 6 + 7
    assert result.left_out == []
    views = {view.name: view for view in result.views}
    assert sorted(views) == ["sg13g2_a21oi_1", "sg13g2_ebufn_2", "sg13g2_inv_1"]

    for name, expected in (("sg13g2_inv_1", {("A", "combinational"): [None]}),
                           ("sg13g2_a21oi_1", {("A1", "combinational"): ["A2&!B1", None],
                                               ("A2", "combinational"): ["A1&!B1", None],
                                               ("B1", "combinational"): ["!A1&!A2", "!A1&A2",
                                                                         "A1&!A2", None]}),
                           ("sg13g2_ebufn_2", {("A", "combinational"): ["!TE_B", None],
                                               ("TE_B", "three_state_enable"): ["!A", "A", None],
                                               ("TE_B", "three_state_disable"): ["!A", "A", None]})):
        pins = {pin.name: pin for pin in views[name].pins}
        output = pins["Y" if "Y" in pins else "Z"]
        assert output.direction == "output"
        found = {}
        for group in output.timing:
            found.setdefault((group.related_pin, group.timing_type), []).append(group.when)
            load = 0.0 if group.timing_type == "three_state_disable" else 0.039
            for kind in TABLES:
                table = getattr(group, kind)
                if table is None:
                    continue
                released = group.timing_type == "three_state_disable"
                value = plane(0.174, load) + (0.05 if "transition" in kind and not released else 0)
                assert table.lookup(0.174, 0.039) == pytest.approx(value)
        assert found == expected

        # side state k draws (k + 1) fF rising and (k + 2) fF falling, so the largest is the last
        cell = read_cell(kit.spice, name)
        for pin in pins.values():
            if pin.direction == "input":
                count = len(logic.capacitance_states(cell, pin.name))
            elif pin.three_state:
                count = len(logic.disabled_states(logic.recognise(cell), pin.name))
            else:
                assert pin.capacitance is None
                continue
            assert (pin.rise_capacitance, pin.fall_capacitance) == pytest.approx(
                (count * 1e-3, (count + 1) * 1e-3))

    # one output edge in each state group, both in the default group
    groups = {(g.timing_type, g.when): g for g in views["sg13g2_ebufn_2"].pins[-1].timing}
    for timing_type in ("three_state_enable", "three_state_disable"):
        rising = "A" if timing_type == "three_state_enable" else "!A"
        falling = "!A" if rising == "A" else "A"
        assert groups[(timing_type, rising)].cell_fall is None
        assert groups[(timing_type, falling)].cell_rise is None
        assert groups[(timing_type, None)].cell_rise and groups[(timing_type, None)].cell_fall
    assert views["sg13g2_ebufn_2"].pins[-1].three_state == "TE_B"

    # Z draws 2 fF rising and 3 fF falling with the driver off, so its drive and enable tables
    # start at 1 fF of external load above the larger, and its release tables at 1 fF
    loads = load_index(header, 2.0)
    for group in views["sg13g2_ebufn_2"].pins[-1].timing:
        table = group.cell_rise or group.cell_fall
        shift = 0.0 if group.timing_type == "three_state_disable" else 0.003
        assert table.index_2 == pytest.approx([load + shift for load in loads])
    assert views["sg13g2_ebufn_2"].pins[-1].max_capacitance == pytest.approx(loads[-1] + 0.003)
    assert views["sg13g2_inv_1"].pins[-1].max_capacitance == pytest.approx(load_index(header, 1.0)[-1])
    assert len(result.releases) == 24 and all(r.error < 1e-6 for r in result.releases)
    assert len(result.holds) == 4


def recorded_releases(jobs, workers, folder, kit, label):
    """Release runs of 30 ps to a rising and 40 ps to a falling table, in place of ngspice."""
    results = {}
    for job in jobs:
        delay = 30e-12 if job.key[1].table_edge == "rise" else 40e-12
        if job.kind == "release":
            results[job.key] = {"i0": 1e-4, "d": delay, "s": 2e-11}
        else:
            results[job.key] = {}
            for j in range(len(job.key[2])):
                results[job.key].update({f"i0_{j}": 1e-4, f"d_{j}": delay})
    return results


def test_written_release_arc_of_one_group(kit, header, conventions, setups, build, tmp_path,
                                          monkeypatch):
    def flat(value):
        slews = list(conventions.slews)
        return Table(slews, [0.001, 0.3], [[value, value]] * len(slews))

    def check(rise, fall):
        group = TimingGroup("TE_B", "positive_unate", "three_state_disable",
                            cell_rise=flat(rise), rise_transition=flat(rise),
                            cell_fall=flat(fall), fall_transition=flat(fall))
        pins = [Pin("A", "input", capacitance=0.003), Pin("TE_B", "input", capacitance=0.006),
                Pin("Z", "output", function="A", three_state="TE_B", capacitance=0.005,
                    timing=[group])]
        library = tmp_path / "sg13g2_aged_tt.lib"
        write_library(library, "sg13g2_aged_tt", header, "tt",
                      [CellView("sg13g2_ebufn_2", read_areas(kit.lef)["sg13g2_ebufn_2"], pins)],
                      "tests")
        return check_written_releases(kit, kit.corner("tt"), library, build, 1, lambda key: False,
                                      ARC_PERCENT, ARC_PICOSECONDS)

    monkeypatch.setattr("agedlib.characterise.run_jobs", recorded_releases)
    found, absent = check(0.030, 0.040)
    assert absent == [] and len(found) == 4 * 3
    assert {(r.kind, round(r.table * 1000, 6), round(r.run * 1000, 6)) for r in found} == {
        ("cell_rise", 30.0, 30.0), ("rise_transition", 30.0, 30.0),
        ("cell_fall", 40.0, 40.0), ("fall_transition", 40.0, 40.0)}
    assert all(release.passed for release in found)

    # the edges swapped miss by 10 ps against a bound of 2 ps
    found, _ = check(0.040, 0.030)
    assert not any(release.passed for release in found)


def test_corner_conditions_come_from_the_header(kit, header):
    corner = kit.corner("tt")
    assert (corner.vdd, corner.temp) == (1.2, 25.0)
    conventions = Conventions.from_header(header, corner)
    assert (conventions.vdd, conventions.temp) == (header.nom_voltage, header.nom_temperature)
    assert Conventions.from_header(header, Corner("tt")).vdd == header.nom_voltage

    with pytest.raises(KitError, match="states a voltage of 1.08 V.*nom_voltage 1.2 V"):
        Conventions.from_header(header, Corner("tt", vdd=1.08))
    with pytest.raises(KitError, match="nom_voltage"):
        Conventions.from_header(header, Corner("tt", vdd=1.2 + 1e-6))
    with pytest.raises(KitError, match="nom_temperature 25 C"):
        Conventions.from_header(header, Corner("tt", temp=125.0))

    # a header whose nominal voltage differs from the corner's
    with pytest.raises(KitError, match="nom_voltage 1.08 V"):
        Conventions.from_header(replace(header, nom_voltage=1.08), corner)


def test_slew_derate_scales_ramp_and_table(conventions, setups):
    halved = replace(conventions, derate=0.5)
    assert halved.ramp(0.3) == pytest.approx(0.3 * 0.5 / (0.8 - 0.2))
    assert conventions.ramp(0.3) == pytest.approx(0.3 / (0.8 - 0.2))

    # a 150 ps threshold-to-threshold output edge is a 300 ps table slew at a derate of 0.5
    state = only_state(setups["sg13g2_inv_1"].cell)
    values = {"d_rise_0": 1e-10, "s_rise_0": 1.5e-10, "d_fall_0": 1e-10, "s_fall_0": 1.5e-10}
    point = arc_values(state, [0.3], 0.01, values, halved)[(0.3, 0.01)]
    assert point["fall_transition"] == pytest.approx(0.3)
    assert point["rise_transition"] == pytest.approx(0.3)


def test_progress_lines(kit, setups, conventions, tmp_path, capsys):
    setup = setups["sg13g2_inv_1"]
    good = capacitance_job(setup, "A", [()], conventions.slews[0], 0.001)
    bad = capacitance_job(setup, "A", [()], conventions.slews[0], 0.001)
    bad.deck = bad.deck.replace(" sg13g2_inv_1\n", " sg13g2_inv_9\n")
    bad.key = ("broken", "A")
    results = run_jobs([good, bad], 2, tmp_path, kit, "round 3", started=0.0)
    assert not isinstance(results[good.key], Exception)
    assert isinstance(results[bad.key], SimulationError)
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 2
    assert re.fullmatch(r"round 3: 1 of 2 decks, [01] failed, \d+ s", lines[0])
    assert re.fullmatch(r"round 3: 2 of 2 decks, 1 failed, \d+ s", lines[1])
