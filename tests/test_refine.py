import os
import re
from pathlib import Path

import pytest

from agedlib import logic
from agedlib.arcs import arc_tasks, characterise_arcs, lattice, point_jobs
from agedlib.characterise import CheckError, cell_setup, take_frozen
from agedlib.cli import ARC_PERCENT, ARC_PICOSECONDS
from agedlib.kit import load_index
from agedlib.netlist import read_cell
from agedlib.runner import run_jobs
from test_ageing import kink, runner_by_corner

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "liberty" / "sg13g2_aged_tt.lib"


def without_cell(text, name):
    start = text.index(f"cell ({name})")
    depth, end = 0, None
    for k in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            end = k + 1
            break
    return text[:start] + text[end:]


@pytest.fixture(scope="module")
def setups(kit, corner, conventions, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    reference = read_cell(kit.spice, "sg13g2_inv_1")
    found = []
    for name in ("sg13g2_inv_1", "sg13g2_nand2_1"):
        setup = cell_setup(kit, name, corner, build, conventions, reference)
        found.append((setup, logic.recognise(setup.cell)))
    return found


# one round of the lattice on ngspice

def test_one_round_splits_where_interpolation_misses(setups, kit, tmp_path):
    slews, loads = [0.3294, 0.6408, 2.5074], [0.0234, 0.039, 0.3]
    task, = arc_tasks(setups[:1], lambda drive: list(loads))
    task.index_1 = list(slews)
    assert len(point_jobs(task)) == len(lattice(loads))

    lines = []
    runner = lambda jobs, label: run_jobs(jobs, min(2, len(os.sched_getaffinity(0))),
                                          tmp_path / label.replace(" ", "_"), kit, label)
    characterise_arcs([task], runner, ARC_PERCENT, ARC_PICOSECONDS, rounds=1, log=lines.append)

    # the wide upper intervals miss and split, the narrow lower ones hold
    assert lines[0] == "round 0: 1 arcs, 5 decks"
    assert task.rounds == 1
    assert task.index_1 == [0.3294, 0.6408, 1.5741, 2.5074]
    assert task.index_2 == [0.0234, 0.039, 0.1695, 0.3]
    state, = task.states
    assert {(1.5741, 0.1695), (0.4851, 0.0312), (0.3294, 0.0312)} <= set(task.cache[state])


# arcs that the committed sample lacks

def test_cell_missing_from_the_sample_is_refined(setups, header, conventions, tmp_path):
    reduced = tmp_path / "reduced.lib"
    reduced.write_text(without_cell(SAMPLE.read_text(), "sg13g2_inv_1"))
    assert "sg13g2_inv_1" not in reduced.read_text()

    tasks = {"tt": arc_tasks(setups, lambda drive: load_index(header, drive))}
    lines = []
    assert take_frozen(tasks, reduced, lines.append) == ["sg13g2_inv_1/A-Y"]
    assert lines == [f"sg13g2_inv_1/A-Y is not in {reduced}, so it is refined on tt"]
    inverter, *others = tasks["tt"]
    assert not inverter.frozen and all(task.frozen for task in others)

    characterise_arcs(tasks["tt"], runner_by_corner(conventions, {"tt": kink}), ARC_PERCENT,
                      ARC_PICOSECONDS, log=lambda line: None)
    assert all(task.done and task.miss is None for task in tasks["tt"])
    assert inverter.rounds == 1 and 0.0519 in inverter.index_2
    sample = {task.label: task for task in arc_tasks(setups, lambda drive: [])}
    take_frozen({"tt": list(sample.values())}, SAMPLE, lambda line: None)
    for task in others:
        assert task.rounds == 0
        assert (task.index_1, task.index_2) == (sample[task.label].index_1,
                                                sample[task.label].index_2)


def test_library_without_arcs_fails(tmp_path, setups, header):
    empty = tmp_path / "empty.lib"
    text = SAMPLE.read_text()
    for name in re.findall(r"cell \((\w+)\)", text):
        text = without_cell(text, name)
    empty.write_text(text)
    with pytest.raises(CheckError, match="holds no arc"):
        take_frozen({"tt": arc_tasks(setups, lambda drive: [])}, empty)
    with pytest.raises(OSError):
        take_frozen({"tt": arc_tasks(setups, lambda drive: [])}, tmp_path / "absent.lib")
