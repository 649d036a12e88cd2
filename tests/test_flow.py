from pathlib import Path
from types import SimpleNamespace

import pytest

from agedlib import flow, mapping
from agedlib.kit import read_header
from agedlib.liberty import Table, TimingGroup, read_library, write_library
from agedlib.logic import State
from agedlib.replay import (DIFFERENCE_LIMIT, REPLAY_LIMIT, ReplayError, default_group, path_edges,
                            pick_state, read_paths, relative_error)

CASES = Path(__file__).parent / "cases"
LIBERTY = Path(__file__).parent.parent / "liberty"
FRESH = LIBERTY / "sg13g2_aged_tt.lib"
AGED = LIBERTY / "sg13g2_aged_tt_p100n100.lib"
SLEW, LOAD = 0.0966, 0.0234


def cells(path):
    return {view.name: view for view in read_library(path)}


# path reader

def test_reads_path_report():
    paths = read_paths(CASES / "flow_path.json")
    assert [path.label for path in paths] == ["a[1] to result[7]", "b[1] to result[7]"]
    critical = paths[0]
    assert critical.delay == pytest.approx(1.203)
    stages = critical.stages()
    assert len(stages) == 16
    assert (stages[0].instance, stages[0].cell, stages[0].related, stages[0].pin) == \
        ("_163_", "sg13g2_xnor2_1", "A", "Y")
    assert stages[0].slew == pytest.approx(SLEW)
    assert stages[0].load == pytest.approx(0.01178)
    assert stages[-1].fanout is None
    assert sum(stage.delay for stage in stages) == pytest.approx(critical.delay, abs=1e-6)


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(ReplayError, match="cannot read"):
        read_paths(tmp_path / "paths.json")
    text = (CASES / "flow_path.json").read_text()
    garbled = tmp_path / "garbled.json"
    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(ReplayError, match="not an OpenSTA JSON"):
        read_paths(garbled)
    garbled.write_text(text.replace('"slew"', '"slope"', 1))
    with pytest.raises(ReplayError, match="slew"):
        read_paths(garbled)
    garbled.write_text('{"checks": []}')
    with pytest.raises(ReplayError, match="no path"):
        read_paths(garbled)


def test_edges_follow_the_timed_path():
    path = read_paths(CASES / "flow_path.json")[0]
    edges = path_edges(path.stages(), cells(FRESH))
    # OpenSTA's own full report of this path
    assert edges == ["fall", "rise"] * 8


# side states

def constant(value):
    return Table([0.01, 1.0], [0.001, 0.3], [[value, value], [value, value]])


def groups(delays):
    found = [TimingGroup("B1", "negative_unate", when=when, cell_rise=constant(delay),
                         cell_fall=constant(delay / 2)) for when, delay in delays.items()]
    return found + [TimingGroup("B1", "negative_unate", cell_rise=constant(max(delays.values())),
                                cell_fall=constant(max(delays.values()) / 2))]


STATES = [State((("A1", 0), ("A2", 0)), "negative"), State((("A1", 0), ("A2", 1)), "negative")]


@pytest.mark.parametrize("delays, slowest", [((0.08, 0.05), 0), ((0.05, 0.08), 1)])
def test_slowest_side_state(delays, slowest):
    timing = groups({state.when: delay for state, delay in zip(STATES, delays)})
    assert pick_state(STATES, timing, "rise", SLEW, LOAD, "fall") == STATES[slowest]
    assert pick_state(STATES[::-1], timing, "rise", SLEW, LOAD) == STATES[slowest]


def test_side_state_keeps_the_input_edge():
    states = [State((("B", 0),), "negative"), State((("B", 1),), "positive")]
    timing = [TimingGroup("A", "negative_unate", when="!B", cell_fall=constant(0.05)),
              TimingGroup("A", "positive_unate", when="B", cell_fall=constant(0.09))]
    assert pick_state(states, timing, "fall", SLEW, LOAD, "rise") == states[0]
    assert pick_state(states, timing, "fall", SLEW, LOAD) == states[1]


# missing arcs

def test_missing_arc_fails(kit, tmp_path):
    used = {"sg13g2_a21oi_1", "sg13g2_nand2_1", "sg13g2_xnor2_1"}
    recognised = flow.recognised_arcs(kit, used)
    fresh, aged = cells(FRESH), cells(AGED)
    flow.check_arcs(used, recognised, fresh, aged)

    views = list(aged.values())
    y = [pin for pin in aged["sg13g2_a21oi_1"].pins if pin.name == "Y"][0]
    y.timing = [group for group in y.timing if group.when != "A1&!A2"]
    path = tmp_path / "sg13g2_aged_tt_p100n100.lib"
    write_library(path, "sg13g2_aged_tt_p100n100", read_header(AGED), "tt_p100n100", views,
                  "agedlib flow test")
    with pytest.raises(flow.FlowError, match=r'aged library lacks sg13g2_a21oi_1 B1 to Y '
                                             r'combinational when "A1&!A2"'):
        flow.check_arcs(used, recognised, fresh, cells(path))


# guardband

def test_guardband_against_library(tmp_path):
    netlist = mapping.map_design(FRESH, mapping.DESIGN, mapping.TOP, tmp_path / "map").netlist
    fresh = flow.time_design("fresh", FRESH, netlist, tmp_path / "fresh", SLEW, LOAD)
    aged = flow.time_design("aged", AGED, netlist, tmp_path / "aged", SLEW, LOAD)
    required, _ = flow.guardbands(fresh, aged, aged)

    critical = fresh.paths[0]
    assert aged.paths[0].key == critical.key
    change = 0.0
    for timing, library, sign in ((fresh, FRESH, -1), (aged, AGED, 1)):
        views = cells(library)
        stages = timing.ranks()[critical.key][1].stages()
        for stage, edge in zip(stages, path_edges(stages, views)):
            table = getattr(default_group(views, stage), f"cell_{edge}")
            change += sign * table.lookup(stage.slew, stage.load)
    assert change > 0.05
    assert required == pytest.approx(change, rel=0.02)


# accuracy gates

def replayed(error):
    return [("fresh", SimpleNamespace(error=error))]


@pytest.mark.parametrize("timed, replay, passes", [(1.0, 1.0999, True), (1.0, 1.1001, False),
                                                   (1.0, 0.9001, True), (1.0, 0.8999, False)])
def test_replay_limit(timed, replay, passes):
    assert REPLAY_LIMIT == 0.10
    assert (flow.misses(replayed(relative_error(replay, timed)), 0.0) == []) == passes


@pytest.mark.parametrize("timed, replay, passes", [(0.152, 0.1899, True), (0.152, 0.1901, False),
                                                   (0.152, 0.1141, True), (0.152, 0.1139, False)])
def test_difference_limit(timed, replay, passes):
    assert DIFFERENCE_LIMIT == 0.25
    assert (flow.misses(replayed(0.0), relative_error(replay, timed)) == []) == passes
