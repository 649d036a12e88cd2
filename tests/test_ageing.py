import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from agedlib import logic
from agedlib.ageing import device_duties, write_netlists
from agedlib.arcs import arc_job, arc_tasks, arc_values, characterise_arcs, middle, point_jobs
from agedlib.characterise import cell_setup, freeze, frozen_indices, netlist_setup
from agedlib.cli import ARC_PERCENT, ARC_PICOSECONDS, FAMILIES
from agedlib.family import FamilyError, check_family
from agedlib.kit import Corner, KitError, ageing_state, load_index
from agedlib.liberty import TABLES, read_library, write_library
from agedlib.netlist import read_cell
from agedlib.report import ReportError, ageing_report, change_lines, delay_changes
from agedlib.runner import parse, run_jobs
from agedlib.shift import device_shift, oxide_capacitance
from agedlib.traps import read_traps

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SAMPLE = ROOT / "liberty" / "sg13g2_aged_tt.lib"


@pytest.mark.parametrize("name, state", [("tt", ()), ("tt_p100n100", ("uniform", 1.0, 1.0)),
                                         ("tt_p30n70", ("uniform", 0.3, 0.7)),
                                         ("tt_sp5", ("workload", 0.05)),
                                         ("tt_sp95", ("workload", 0.95))])
def test_ageing_state(kit, name, state):
    assert ageing_state(name) == ("tt", state)
    corner = kit.corner(name)
    assert corner.ageing == state and corner.base == "tt" and (corner.vdd, corner.temp) == (1.2, 25.0)


@pytest.mark.parametrize("name", ["tt_p101n0", "tt_sp", "tt_p10", "tt_x50", "tt_sp200"])
def test_garbled_ageing_state_fails(name):
    with pytest.raises(KitError, match=name):
        ageing_state(name)


def test_unknown_base_corner_fails(kit):
    with pytest.raises(KitError, match="no corner nokit"):
        kit.corner("nokit_p10n10")


def test_families():
    assert len(FAMILIES["uniform"]) == 121 and "tt_p100n100" in FAMILIES["uniform"]
    assert FAMILIES["workload"] == [f"tt_sp{sp}" for sp in
                                    (0, 5, 10, 20, 30, 35, 40, 50, 60, 65, 70, 80, 90, 95, 100)]


def test_uniform_corner_ages_each_type_at_its_own_duty(kit, tmp_path):
    corner = kit.corner("tt_p30n70")
    duties = device_duties(kit, corner, ["sg13g2_nand2_1"], 1, tmp_path)
    cell = read_cell(kit.spice, "sg13g2_nand2_1")
    assert duties["sg13g2_nand2_1"] == {d.name: 0.3 if d.kind == "p" else 0.7 for d in cell.devices}

    paths = write_netlists(kit, corner, ["sg13g2_nand2_1"], 1, tmp_path)
    assert paths["sg13g2_nand2_1"] == tmp_path / "tt_p30n70" / "sg13g2_nand2_1.sp"
    aged = read_cell(paths["sg13g2_nand2_1"], "sg13g2_nand2_1")
    assert {d.model for d in aged.devices} == {"sg13_lv_nmos_aged", "sg13_lv_pmos_aged"}
    traps, oxide = read_traps(ROOT / "stress" / "traps.toml"), oxide_capacitance(kit, "tt")
    shifts = (tmp_path / "tt_p30n70" / "shifts.csv").read_text().splitlines()
    assert shifts[0] == "cell,device,type,duty,hc_damage_c_per_um,hc_traps_cm2,dvt_mv,fuo"
    assert len(shifts) == 1 + len(cell.devices)
    for row in shifts[1:]:
        _, name, kind, duty, damage, hot, dvt, fuo = row.split(",")
        assert float(damage) == float(hot) == 0
        expected = device_shift(traps, oxide, kind[0], float(duty))
        assert float(duty) == (0.3 if kind == "pMOS" else 0.7)
        assert float(dvt) == pytest.approx(expected.dvt * 1000, abs=1e-4)

    # a fresh corner keeps the kit's subcircuit
    fresh = write_netlists(kit, kit.corner("tt"), ["sg13g2_nand2_1"], 1, tmp_path)
    assert "_aged" not in fresh["sg13g2_nand2_1"].read_text()


def test_workload_corner_takes_the_stress_duty(kit, tmp_path):
    duties = device_duties(kit, kit.corner("tt_sp50"), ["sg13g2_nor3_2"], 2, tmp_path)
    # the middle pMOS of the stack, stressed in three of eight vectors (design review case 11)
    assert duties["sg13g2_nor3_2"]["XP1"] == pytest.approx(0.375)


# joint refinement and frozen indices

def two_corner_tasks(setups, header, names=("tt", "tt_p100n100")):
    tasks = []
    for name in names:
        setup = replace(setups["sg13g2_inv_1"], corner=name)
        tasks += arc_tasks([(setup, logic.recognise(setup.cell))],
                           lambda drive: load_index(header, drive))
    return tasks


def runner_by_corner(conventions, delays):
    """Synthetic results whose delay is delays[corner](slew, load); slews are delay + 50 ps."""
    def runner(jobs, label):
        results = {}
        for job in jobs:
            state, load, slews = job.key
            rails = {name: target for name, target, _ in job.settle}
            lines = []
            for name in job.names:
                value = delays[state.corner](slews[int(name.rsplit("_", 1)[1])], load)
                if name in rails:
                    lines.append(f"{name} = {rails[name]:.6e}")
                elif name.startswith("d_"):
                    lines.append(f"{name} = {value * 1e-9:.12e}")
                else:
                    lines.append(f"{name} = {(value + 0.05) * 1e-9:.12e}")
            results[job.key] = parse("\n".join(lines), job.names, 0, job.settle)
        return results
    return runner


def plane(slew, load):
    return 0.02 + 0.3 * slew + 4 * load


def kink(slew, load):
    return plane(slew, load) + 20 * max(0.0, load - 0.0519)


@pytest.fixture(scope="module")
def setups(kit, corner, conventions, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return {"sg13g2_inv_1": cell_setup(kit, "sg13g2_inv_1", corner, build, conventions,
                                       read_cell(kit.spice, "sg13g2_inv_1"))}


def test_corners_refine_together(setups, header, conventions):
    for order in (("tt", "tt_p100n100"), ("tt_p100n100", "tt")):
        tasks = two_corner_tasks(setups, header, order)
        characterise_arcs(tasks, runner_by_corner(conventions, {"tt": plane, "tt_p100n100": kink}),
                          ARC_PERCENT, ARC_PICOSECONDS, log=lambda line: None)
        # the smooth corner splits where the kinked one misses, and both end on one index
        assert all(task.done and task.miss is None for task in tasks)
        assert tasks[0].index_2 == tasks[1].index_2 == sorted(header.index_2 + [0.0519])
        assert [task.rounds for task in tasks] == [1, 1]


def test_frozen_arc_runs_its_index_alone(setups, header, conventions):
    tasks = two_corner_tasks(setups, header, ("tt_sp50",))
    index = (list(conventions.slews), sorted(header.index_2 + [0.0519]))
    assert freeze(tasks, {tasks[0].label: index}) == []
    task = tasks[0]
    assert task.frozen and (task.index_1, task.index_2) == index
    jobs = point_jobs(task)
    assert len(jobs) == 8 and all(len(job.key[2]) == 7 for job in jobs)
    characterise_arcs(tasks, runner_by_corner(conventions, {"tt_sp50": kink}), ARC_PERCENT,
                      ARC_PICOSECONDS, log=lambda line: None)
    assert task.done and task.miss is None and task.rounds == 0
    assert len(next(iter(task.cache.values()))) == 7 * 8


def test_frozen_indices_of_the_sample():
    indices = frozen_indices(SAMPLE)
    assert indices["sg13g2_ebufn_2/TE_B-Z/three_state_enable"][0][0] == 0.0186
    assert indices["sg13g2_dfrbpq_1/RESET_B-Q/clear"][1][0] == 0.001
    assert len(indices) == 18 + 4


# family check

def edited_copy(tmp_path, name, old, new):
    text = SAMPLE.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def test_family_with_one_index_moved_fails(tmp_path):
    first = edited_copy(tmp_path, "a.lib", "", "")
    lines = SAMPLE.read_text().splitlines()
    start = next(k for k, l in enumerate(lines) if l.strip().startswith("cell_rise ("))
    line = next(l for l in lines[start:] if l.strip().startswith("index_2 ("))
    numbers = re.findall(r"[\d.]+", line)
    moved = line.replace(numbers[1], str(float(numbers[1]) * 1.01), 1)
    second = edited_copy(tmp_path, "b.lib", line, moved)
    for order in ((first, second), (second, first)):
        with pytest.raises(FamilyError, match="has index_2"):
            check_family(list(order))
    assert len(check_family([first, edited_copy(tmp_path, "c.lib", "", "")])) == 2

    with pytest.raises(FamilyError, match="needs two libraries"):
        check_family([first])
    dropped = edited_copy(tmp_path, "d.lib", 'when : "!A1&!A2";', 'when : "!A2&!A1";')
    with pytest.raises(FamilyError, match="is in .* and not in"):
        check_family([first, dropped])


def test_family_of_named_cells(tmp_path):
    first = edited_copy(tmp_path, "a.lib", "", "")
    dropped = edited_copy(tmp_path, "d.lib", 'when : "!A1&!A2";', 'when : "!A2&!A1";')
    others = {"sg13g2_inv_1", "sg13g2_nand2_1"}
    assert len(check_family([first, dropped], others)) == 2
    with pytest.raises(FamilyError, match="sg13g2_a21oi_1"):
        check_family([first, dropped], others | {"sg13g2_a21oi_1"})


# ageing report

def scaled_library(tmp_path, header, factor_of):
    views = read_library(SAMPLE)
    for view in views:
        for pin in view.pins:
            for group in pin.timing:
                for kind in TABLES:
                    table = getattr(group, kind)
                    if table is not None:
                        table.values = [[value * factor_of(view.name, kind) for value in row]
                                        for row in table.values]
    path = tmp_path / f"aged{len(list(tmp_path.iterdir()))}.lib"
    write_library(path, "sg13g2_aged_x", header, "tt", views, "tests")
    return path


def test_ageing_report_by_hand(tmp_path, header):
    fresh = scaled_library(tmp_path, header, lambda cell, kind: 1.0)
    slower = scaled_library(tmp_path, header,
                            lambda cell, kind: 1.10 if cell == "sg13g2_inv_1" and kind == "cell_rise"
                            else 0.95 if cell == "sg13g2_nand2_1" else 1.0)
    changes = delay_changes(read_tables(fresh), read_tables(slower))
    inverter = [c for c in changes if c[0][0] == "sg13g2_inv_1"]
    assert {round(c[5], 2) for c in inverter if c[0][5] == "cell_rise"} == {10.0}
    assert {round(c[5], 2) for c in inverter if c[0][5] == "cell_fall"} == {0.0}
    assert {round(c[5], 2) for c in changes if c[0][0] == "sg13g2_nand2_1"} == {-5.0}

    out = tmp_path / "report.md"
    ageing_report(fresh, [slower], out, "test")
    text = out.read_text()
    assert "| largest change | +10.00 % (sg13g2_inv_1 A to Y combinational default cell_rise" in text
    assert "| smallest change | -5.00 % (sg13g2_nand2_1" in text

    # state groups stand for their arc, so the default group of an arc with states is not counted
    assert not any(c[0][4] == "default" and c[0][0] == "sg13g2_a21oi_1" and c[0][2] == "B1"
                   for c in changes)


def test_ageing_report_of_the_cells_that_every_aged_library_holds(tmp_path, header):
    fresh = scaled_library(tmp_path, header, lambda cell, kind: 1.0)
    slower = scaled_library(tmp_path, header, lambda cell, kind: {"sg13g2_inv_1": 1.3,
                                                                  "sg13g2_nand2_1": 1.1}.get(cell, 1.05))
    views = [view for view in read_library(slower) if view.name != "sg13g2_inv_1"]
    without = tmp_path / "without.lib"
    write_library(without, "sg13g2_aged_x", header, "tt", views, "tests")
    for aged in ([slower, without], [without, slower]):
        out = tmp_path / "report.md"
        ageing_report(fresh, aged, out, "test")
        text = out.read_text()
        assert "| largest change | +10.00 % (sg13g2_nand2_1" in text and "sg13g2_inv_1" not in text


def read_tables(path):
    from agedlib.family import tables_of
    return tables_of(path)


def test_entries_near_a_zero_delay_either_side():
    key = ("sg13g2_ebufn_2", "Z", "TE_B", "three_state_disable", "A", "cell_fall")
    fresh = [0.0099, -0.0099, 0.001, 0.0101, -0.01]
    found = [(key, 0.0186, 0.001, before, 1.1 * before, 10.0) for before in fresh]
    assert ("| entries whose fresh delay lies within 10 ps of zero, where the share means little "
            "| 3 |") in change_lines(found)


def test_ageing_report_refuses_a_zero_delay(tmp_path, header):
    fresh = scaled_library(tmp_path, header, lambda cell, kind: 0.0 if cell == "sg13g2_inv_1" else 1.0)
    with pytest.raises(ReportError, match="zero delay"):
        delay_changes(read_tables(fresh), read_tables(fresh))


# the delay change against a second simulation

def independent_delays(kit, netlist, folder, slew, load, conventions):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    model, section = kit.model_lib("tt")
    ramp = conventions.ramp(slew)
    (folder / "edges.sp").write_text((CASES / "inverter_edges.sp").read_text().format(
        title="inverter edges of one instance", model_lib=model, model_section=section,
        netlist=netlist, rise_end=f"{0.1 + ramp:.9g}", fall_end=f"{3 + ramp:.9g}", load=load))
    result = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, **kit.env()})
    values = dict(re.findall(r"^(rise_delay|fall_delay)\s*=\s*(\S+)", result.stdout, re.M))
    assert set(values) == {"rise_delay", "fall_delay"}, result.stdout[-2000:]
    return {"cell_rise": float(values["rise_delay"]) * 1e9,
            "cell_fall": float(values["fall_delay"]) * 1e9}


def test_delay_change_against_a_single_instance_run(kit, conventions, header, tmp_path):
    reference = read_cell(kit.spice, "sg13g2_inv_1")
    slew, load = conventions.slews[3], load_index(header, 1.0)[3]
    delays, independent = {}, {}
    for name in ("tt", "tt_p100n100"):
        corner = kit.corner(name)
        netlist = write_netlists(kit, corner, ["sg13g2_inv_1"], 1, tmp_path)["sg13g2_inv_1"]
        setup = netlist_setup(kit, netlist, "sg13g2_inv_1", corner, conventions, reference)
        arc, = logic.recognise(setup.cell).arcs
        from agedlib.arcs import arc_states
        state, = arc_states("sg13g2_inv_1", arc, name)
        job = arc_job(setup, state, [slew], load)
        outcome = run_jobs([job], 1, tmp_path / "runs" / name, kit)[job.key]
        delays[name] = arc_values(state, [slew], load, outcome, conventions)[(slew, load)]
        independent[name] = independent_delays(kit, netlist, tmp_path / "edges" / name, slew, load,
                                               conventions)
    for kind in ("cell_rise", "cell_fall"):
        change = delays["tt_p100n100"][kind] - delays["tt"][kind]
        second = independent["tt_p100n100"][kind] - independent["tt"][kind]
        print(f"{kind}: {change * 1000:.3f} ps in the library decks, {second * 1000:.3f} ps in a "
              "single instance")
        assert change == pytest.approx(second, rel=0.2, abs=0.0002)
    # the two edges age by different amounts, so a swap of edges would miss the bound
    rise = delays["tt_p100n100"]["cell_rise"] - delays["tt"]["cell_rise"]
    fall = delays["tt_p100n100"]["cell_fall"] - delays["tt"]["cell_fall"]
    assert abs(rise - fall) > 0.25 * max(abs(rise), abs(fall))
