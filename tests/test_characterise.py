import math
import re
import subprocess
from pathlib import Path

import pytest

from agedlib import logic
from agedlib.characterise import (EDGES, KINDS, ArcState, Conventions, Corner, SimulationError,
                                  arc_job, arc_tasks, arc_values, bound, capacitance_job,
                                  capacitance_values, centre_split, characterise_arcs, lattice,
                                  misses, parse, pin_capacitance, run_deck, slowest, split,
                                  write_netlist)
from agedlib.cli import ARC_PERCENT, ARC_PICOSECONDS
from agedlib.kit import Kit, load_index
from agedlib.netlist import read_cell

CASES = Path(__file__).parent / "cases"
OPPOSITE = {"rise": "fall", "fall": "rise"}
MEASURE = re.compile(r"^\.meas tran (\w+) (.*)$", re.MULTILINE)


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def corner():
    return Corner("tt")


@pytest.fixture(scope="module")
def header(kit):
    return kit.header("tt")


@pytest.fixture(scope="module")
def conventions(header, corner):
    return Conventions.from_header(header, corner)


@pytest.fixture(scope="module")
def model(kit):
    return tuple(str(part) for part in kit.model_lib("tt"))


@pytest.fixture(scope="module")
def inverter(kit):
    return read_cell(kit.spice, "sg13g2_inv_1")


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


def measures(deck):
    return dict(MEASURE.findall(deck))


def inverter_tasks(kit, header, conventions, inverter):
    cells = [(inverter, logic.recognise(inverter), logic.drive(inverter, inverter), str(kit.spice))]
    return arc_tasks(cells, conventions, lambda drive: load_index(header, drive))


def synthetic_runner(conventions, delay, broken=None):
    """Runner that prints ngspice-style results of `delay` (ns) and parses them back.

    The output slew is the delay plus 50 ps, so the worst relative miss is always a delay.
    `broken(job, output)` can hand back other ngspice output for a job.
    """
    def runner(jobs):
        results = {}
        for job in jobs:
            state, slew, loads = job.key
            lines = []
            for k, load in enumerate(loads):
                for in_edge in EDGES:
                    out_edge = in_edge if state.sense == "positive" else OPPOSITE[in_edge]
                    rail = conventions.vdd if out_edge == "rise" else 0.0
                    value = delay(slew, load)
                    lines += [f"d_{in_edge}{k} = {value * 1e-9:.12e}",
                              f"s_{in_edge}{k} = {(value + 0.05) * 1e-9:.12e}",
                              f"v_{in_edge}{k} = {rail + 1e-7:.6e}"]
            output = "\n".join(lines)
            if broken:
                output = broken(job, output)
            try:
                results[job.key] = parse(output, job.names, 0, job.settle)
            except SimulationError as error:
                results[job.key] = error
        return results
    return runner


def refine(tasks, conventions, corner, model, runner):
    log = []
    characterise_arcs(tasks, conventions, corner, model, runner, ARC_PERCENT, ARC_PICOSECONDS,
                      log=log.append)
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


def test_refinement_gives_up_after_six_rounds(kit, header, conventions, corner, model, inverter):
    def plane(slew, load):
        return 0.02 + 0.3 * slew + 4 * load

    def kink(slew, load):
        # the knee sits on the midpoint of 0.039 and 0.0648 pF, so one load split removes it
        return plane(slew, load) + 20 * max(0.0, load - 0.0519)

    def step(slew, load):
        return plane(slew, load) + (0.1 if load > 0.05 else 0.0)

    # smooth
    tasks = inverter_tasks(kit, header, conventions, inverter)
    log = refine(tasks, conventions, corner, model, synthetic_runner(conventions, plane))
    assert len(tasks) == 1
    task = tasks[0]
    assert task.done and task.miss is None and task.rounds == 0
    assert task.index_1 == conventions.slews and task.index_2 == header.index_2
    assert len(log) == 1

    # one split
    task, = inverter_tasks(kit, header, conventions, inverter)
    refine([task], conventions, corner, model, synthetic_runner(conventions, kink))
    assert task.done and task.miss is None and task.rounds == 1
    assert task.index_1 == conventions.slews
    assert task.index_2 == sorted(header.index_2 + [0.0519])

    # step
    task, = inverter_tasks(kit, header, conventions, inverter)
    log = refine([task], conventions, corner, model, synthetic_runner(conventions, step))
    assert task.done and task.rounds == 6 and len(log) == 7
    assert task.index_1 == conventions.slews and len(task.index_2) == 7 + 6
    assert task.miss is not None
    found = re.match(r"interpolation misses after 6 rounds: (cell_rise|cell_fall) at [0-9.]+ ns, "
                     r"([0-9.]+) pF off by ([0-9.]+) ps \(([0-9.]+) %\)$", task.miss)
    assert found, task.miss
    assert abs(float(found.group(2)) - 0.05) < 0.001
    assert float(found.group(3)) == pytest.approx(50.0, abs=0.01)
    assert float(found.group(4)) > ARC_PERCENT


def test_failed_run_fails_arc(kit, header, conventions, corner, model, inverter):
    state = only_state(inverter)
    job = arc_job(inverter, state, conventions.slews[0], [0.0648], conventions, corner,
                  str(kit.spice), model, 1.0)
    settled = (CASES / "arc_settled.out").read_text()
    values = parse(settled, job.names, 0, job.settle)
    assert values["d_rise0"] == pytest.approx(1.593524e-10)
    assert arc_values(state, [0.0648], values, conventions)[0.0648]["cell_fall"] == pytest.approx(0.1593524)

    with pytest.raises(SimulationError, match="exited with 1"):
        parse(settled, job.names, 1, job.settle)
    unknown = (CASES / "arc_unknown_cell.out").read_text()
    with pytest.raises(SimulationError, match="exited with 1: Error: unknown subckt"):
        parse(unknown, job.names, 1, job.settle)
    with pytest.raises(SimulationError, match="Error: unknown subckt"):
        parse(unknown, job.names, 0, job.settle)
    with pytest.raises(SimulationError, match="Error: measure"):
        parse((CASES / "arc_measure_failed.out").read_text(), job.names, 0, job.settle)
    with pytest.raises(SimulationError, match="not settled: v_rise0"):
        parse((CASES / "arc_unsettled.out").read_text(), job.names, 0, job.settle)

    # one failed deck
    failed = (CASES / "arc_measure_failed.out").read_text()
    task, = inverter_tasks(kit, header, conventions, inverter)
    runner = synthetic_runner(conventions, lambda slew, load: 0.1 + slew + load,
                              lambda job, output: failed if job.key[1] == conventions.slews[2] else output)
    refine([task], conventions, corner, model, runner)
    assert task.done and task.rounds == 0
    assert task.miss.startswith("simulation failed, sg13g2_inv_1/A->Y/always slew 0.174 ns: ")
    assert "out of interval" in task.miss


def test_undefined_measurement_fails_arc(kit, header, conventions, corner, model, inverter):
    state = only_state(inverter)
    job = arc_job(inverter, state, conventions.slews[0], [0.0648], conventions, corner,
                  str(kit.spice), model, 1.0)
    with pytest.raises(SimulationError, match="undefined measurement s_fall0"):
        parse((CASES / "arc_missing.out").read_text(), job.names, 0, job.settle)

    # one deck without a measurement
    def drop(job, output):
        if job.key[1] != conventions.slews[-1]:
            return output
        return "\n".join(line for line in output.splitlines() if not line.startswith("s_fall1 "))

    task, = inverter_tasks(kit, header, conventions, inverter)
    runner = synthetic_runner(conventions, lambda slew, load: 0.1 + slew + load, drop)
    refine([task], conventions, corner, model, runner)
    assert task.done
    assert task.miss.startswith("simulation failed, ")
    assert "undefined measurement s_fall1" in task.miss


def test_half_step_moves_delay_less_than_0_1_percent(kit, header, conventions, corner, model,
                                                      ngspice):
    netlist = str(write_netlist(kit, "sg13g2_inv_1", corner, ngspice))
    cell = read_cell(netlist, "sg13g2_inv_1")
    state = ArcState(cell.name, "Y", "A", (), "negative")
    loads = [load_index(header, 1.0)[3]]
    runs = []
    for scale in (1.0, 0.5):
        job = arc_job(cell, state, conventions.slews[0], loads, conventions, corner, netlist,
                      model, 1.0, step_scale=scale)
        runs.append((re.search(r"^\.tran .*$", job.deck, re.MULTILINE).group(0),
                     run_deck(job.deck, job.names, ngspice, job.settle)))
    (coarse_tran, coarse), (fine_tran, fine) = runs
    assert coarse_tran != fine_tran
    for name in ("d_rise0", "d_fall0"):
        assert abs(fine[name] - coarse[name]) < 1e-3 * abs(fine[name]), name


def test_capacitance_against_rc_charging(kit, header, conventions, corner, model, ngspice):
    netlist = write_netlist(kit, "sg13g2_inv_1", corner, ngspice)
    cell = read_cell(netlist, "sg13g2_inv_1")
    load = load_index(header, 1.0)[3]
    states = logic.capacitance_states(cell, "A")
    job = capacitance_job(cell, "A", states, conventions.slews[3], load, conventions, corner,
                          str(netlist), model)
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


def test_arc_deck_edges(kit, header, conventions, corner, model, inverter):
    vdd = conventions.vdd
    slew = conventions.slews[0]

    # header numbers
    assert header.slew_derate_from_library == 1.0
    assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise) == (20.0, 80.0)
    assert conventions.ramp(0.0186) == pytest.approx(0.0186 / 0.6)

    # inverter
    job = arc_job(inverter, only_state(inverter), slew, [0.001, 0.0648], conventions, corner,
                  str(kit.spice), model, 1.0)
    lines = measures(job.deck)
    for k in (0, 1):
        assert re.search(rf"trig v\(in_rise\) val=0\.6 rise=1 targ v\(out_rise{k}\) val=0\.6 fall=1$", lines[f"d_rise{k}"])
        assert re.search(rf"trig v\(in_fall\) val=0\.6 fall=1 targ v\(out_fall{k}\) val=0\.6 rise=1$", lines[f"d_fall{k}"])
        assert re.search(rf"trig v\(out_rise{k}\) val=0\.96 fall=1 targ v\(out_rise{k}\) val=0\.24 fall=1$", lines[f"s_rise{k}"])
        assert re.search(rf"trig v\(out_fall{k}\) val=0\.24 rise=1 targ v\(out_fall{k}\) val=0\.96 rise=1$", lines[f"s_fall{k}"])
    assert ("v_rise0", 0.0) in [(name, target) for name, target, _ in job.settle]
    assert ("v_fall1", vdd) in [(name, target) for name, target, _ in job.settle]

    # input ramps, one for each edge, both starting at the operating point
    for name, levels in (("vrise in_rise", [0, 0, vdd]), ("vfall in_fall", [vdd, vdd, 0])):
        source = re.search(rf"^{name} 0 pwl\(([^)]*)\)", job.deck, re.MULTILINE).group(1).split()
        times = [float(word.rstrip("n")) for word in source[0::2]]
        assert [float(word) for word in source[1::2]] == levels
        twenty_eighty = (times[2] - times[1]) * (0.8 - 0.2)
        assert twenty_eighty == pytest.approx(slew * header.slew_derate_from_library, rel=1e-6)

    # buffer
    buffer = read_cell(kit.spice, "sg13g2_buf_1")
    state = only_state(buffer)
    assert state.sense == "positive"
    lines = measures(arc_job(buffer, state, slew, [0.001], conventions, corner, str(kit.spice),
                             model, 1.0).deck)
    assert re.search(r"trig v\(in_rise\) val=0\.6 rise=1 targ v\(out_rise0\) val=0\.6 rise=1$", lines["d_rise0"])
    assert re.search(r"trig v\(in_fall\) val=0\.6 fall=1 targ v\(out_fall0\) val=0\.6 fall=1$", lines["d_fall0"])
    assert re.search(r"trig v\(out_rise0\) val=0\.24 rise=1 targ v\(out_rise0\) val=0\.96 rise=1$", lines["s_rise0"])


def test_centre_split_axis():
    index_1, index_2 = [0.1, 0.3], [0.01, 0.03]

    def table(shape):
        return {(slew, load): {kind: shape(slew, load) for kind in KINDS}
                for slew in lattice(index_1) for load in lattice(index_2)}

    for shape, expected in ((lambda slew, load: 1 + 0.5 * slew + 1000 * load ** 2, (None, 0)),
                            (lambda slew, load: 1 + 10 * slew ** 2 + 5 * load, (0, None))):
        points = table(shape)
        run = points[(0.2, 0.02)]["cell_rise"]
        limit = 0.8 * bound(run, ARC_PERCENT, ARC_PICOSECONDS)
        assert centre_split(index_1, index_2, points, "cell_rise", 0, 0, run, limit) == expected

        found = misses(index_1, index_2, points, ARC_PERCENT, ARC_PICOSECONDS)
        centres = [miss for miss in found if miss.slew == 0.2 and miss.load == 0.02]
        assert len(centres) == len(KINDS)
        assert {miss.centre_split for miss in centres} == {expected}
        if expected == (None, 0):
            assert split(index_1, index_2, found) == (index_1, [0.01, 0.02, 0.03])
        else:
            assert split(index_1, index_2, found) == ([0.1, 0.2, 0.3], index_2)


def test_unsettled_output_gets_one_longer_run(kit, conventions, corner, model, inverter,
                                              monkeypatch, tmp_path):
    import agedlib.characterise as characterise

    state = only_state(inverter)
    job = arc_job(inverter, state, conventions.slews[0], [0.3], conventions, corner,
                  str(kit.spice), model, 1.0)
    stops = []

    def fake(deck, names, folder, settle):
        stops.append(float(re.search(r"^\.tran \S+ (\S+)n", deck, re.MULTILINE)[1]))
        if len(stops) < limit:
            raise SimulationError("output not settled: v_fall0 = 1.1 V")
        return {name: 1.0 for name in names}

    monkeypatch.setattr(characterise, "run_deck", fake)
    monkeypatch.setattr(characterise, "worker_folder", tmp_path)

    limit = 2
    key, values = characterise.run_job(job)
    assert key == job.key and not isinstance(values, Exception)
    assert len(stops) == 2 and stops[1] > 1.9 * stops[0]

    limit, stops[:] = 3, []
    key, values = characterise.run_job(job)
    assert isinstance(values, SimulationError) and len(stops) == 2


def test_stalled_step_gets_one_shorter_run(monkeypatch):
    import agedlib.characterise as characterise

    steps = []

    def fake(deck, names, folder, settle):
        steps.append(float(re.search(r"^\.tran \S+ \S+ \S+ (\S+)n$", deck, re.MULTILINE)[1]))
        if len(steps) < limit:
            raise SimulationError("ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.9e-09")
        return {"d_rise0": 1e-11}

    monkeypatch.setattr(characterise, "run_once", fake)
    deck = "title\n.tran 1p 6.4538n 0 0.016n\n.end\n"

    limit = 2
    assert characterise.run_deck(deck, ["d_rise0"], ".") == {"d_rise0": 1e-11}
    assert steps == [0.016, pytest.approx(0.012)]

    limit, steps[:] = 3, []
    with pytest.raises(SimulationError, match="too small"):
        characterise.run_deck(deck, ["d_rise0"], ".")
    assert len(steps) == 2


def test_nor3_middle_pmos_channel_near_supply(kit, corner, model, ngspice):
    # the case of agedlib:stress:nor3_middle_pmos: the on middle device lies between two off ones
    netlist = write_netlist(kit, "sg13g2_nor3_2", corner, ngspice)
    deck = (CASES / "nor3_middle_pmos.sp").read_text().format(
        model_lib=model[0], model_section=model[1], netlist=netlist)
    (ngspice / "op.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=ngspice, capture_output=True,
                            text=True, timeout=60)
    values = {name: float(value) for name, value in
              re.findall(r"^v\(([\w.]+)\) = (\S+)$", result.stdout, re.MULTILINE)}
    assert result.returncode == 0 and len(values) == 3, result.stdout + result.stderr
    assert values["y"] < 0.01
    assert values["x1.net3"] > 1.0 and values["x1.net2"] > 1.0
