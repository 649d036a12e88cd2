import json
import math
from argparse import Namespace
from pathlib import Path
from types import SimpleNamespace

import pytest

from agedlib import flow, mapping
from agedlib.kit import read_header
from agedlib.liberty import CellView, Pin, Table, TimingGroup, read_library, write_library
from agedlib.logic import State
from agedlib.replay import (DIFFERENCE_LIMIT, REPLAY_LIMIT, Plan, Replay, ReplayError,
                            default_group, path_edges, pick_state, plan_path, read_paths,
                            relative_error, within)
from agedlib.report import histogram

CASES = Path(__file__).parent / "cases"
LIBERTY = Path(__file__).parent.parent / "liberty"
FRESH = LIBERTY / "sg13g2_aged_tt.lib"
AGED = LIBERTY / "sg13g2_aged_tt_p100n100.lib"
SP50 = LIBERTY / "sg13g2_aged_tt_sp50.lib"
RUN = CASES / "flow_run.json"
DESIGN_2BIT = CASES / "flow_adder_cmp_2bit.v"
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


# library without the single-state groups

def two_input_cell():
    def group(related, when, delay):
        return TimingGroup(related, "negative_unate", when=when, cell_rise=constant(delay),
                           rise_transition=constant(delay), cell_fall=constant(delay),
                           fall_transition=constant(delay))

    y = Pin("Y", "output", function="!(A&B)", timing=[
        group("A", "B", 0.05), group("A", None, 0.05),
        group("B", "A&C", 0.06), group("B", "A&!C", 0.04), group("B", None, 0.06)])
    return CellView("sg13g2_nand2_1", 7.26, [Pin("A", "input", capacitance=0.003),
                                             Pin("B", "input", capacitance=0.003), y])


def test_library_without_single_state_groups(tmp_path):
    liberty = tmp_path / "sg13g2_aged_tt.lib"
    write_library(liberty, "sg13g2_aged_tt", read_header(FRESH), "tt", [two_input_cell()],
                  "agedlib flow test")
    out = tmp_path / "without" / "sg13g2_aged_tt.lib"
    removed = flow.without_single_state_groups(liberty, out)
    assert removed == ['sg13g2_nand2_1 A to Y when "B"']
    kept = [(group.related_pin, group.when) for pin in read_library(out)[0].pins
            for group in pin.timing]
    assert kept == [("A", None), ("B", "A&C"), ("B", "A&!C"), ("B", None)]
    assert read_header(out).library == "sg13g2_aged_tt"

    with pytest.raises(flow.FlowError, match="nothing to compare"):
        flow.without_single_state_groups(out, tmp_path / "again.lib")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.without_single_state_groups(tmp_path / "missing.lib", tmp_path / "again.lib")


# disabled edges

@pytest.mark.parametrize("disabled, counts, lost", [
    ("", "", None),
    ("_1_ A Y cond_default\n_1_ B Y cond_default\n", "_1_ A Y 2\n_1_ B Y 3\n", None),
    ("_1_ A Y cond_default\n_2_ A1 Y cond_default\n", "_1_ A Y 2\n_2_ A1 Y 1\n",
     "_2_ A1 Y has no edge left"),
    ("_1_ A Y when: B cond_default\n", "_1_ A Y 2\n", "_1_ A Y when: B cond_default"),
    ("_1_ A Y constant\n", "_1_ A Y 2\n", "_1_ A Y constant"),
    ("_1_/Y _2_/A loop\n", "", "_1_/Y _2_/A loop"),
])
def test_disabled_edges(tmp_path, disabled, counts, lost):
    (tmp_path / "disabled.txt").write_text(disabled)
    (tmp_path / "edge_counts.txt").write_text(counts)
    if lost is None:
        flow.check_disabled(tmp_path)
    else:
        with pytest.raises(flow.FlowError, match=f"timing arcs disabled: {lost}"):
            flow.check_disabled(tmp_path)


def test_missing_or_garbled_disabled_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="wrote no"):
        flow.check_disabled(tmp_path)
    (tmp_path / "disabled.txt").write_text("_1_ A Y cond_default\n")
    (tmp_path / "edge_counts.txt").write_text("_1_ A Y two\n")
    with pytest.raises(flow.FlowError, match="not a pin pair"):
        flow.check_disabled(tmp_path)
    (tmp_path / "edge_counts.txt").write_text("_1_ B Y 2\n")
    with pytest.raises(flow.FlowError, match="no edge count for _1_ A Y"):
        flow.check_disabled(tmp_path)


# stage edges

def edges(name):
    path = CASES / name
    return flow.read_edges(path.read_text(), path)


def test_stage_takes_its_conditional_arc():
    conditional = edges("flow_edges_conditional.txt")
    assert [entry["condition"] for entry in conditional] == [None, "A", "!A"]
    assert conditional[0]["disabled"] == "cond_default"
    assert flow.stage_delay(conditional, "rise", "fall") == pytest.approx(0.069609)
    assert flow.stage_delay(conditional, "fall", "fall") == pytest.approx(0.095094)

    # with default groups the default group's slowest state takes the stage
    assert flow.stage_delay(edges("flow_edges_default.txt"), "rise", "fall") == \
        pytest.approx(0.102902)
    assert flow.stage_delay(edges("flow_edges_lost.txt"), "fall", "rise") is None


@pytest.mark.parametrize("delays", [(0.05, 0.07), (0.07, 0.05)])
def test_stage_takes_the_slowest_parallel_edge(delays):
    text = "".join(f"A -> Y combinational\n  Condition: B{k}\n  ^ -> v 0.01:{delay}\n"
                   for k, delay in enumerate(delays))
    assert flow.stage_delay(flow.read_edges(text, "edges"), "rise", "fall") == 0.07


def test_garbled_edge_report_fails():
    text = (CASES / "flow_edges_conditional.txt").read_text()
    with pytest.raises(flow.FlowError, match="no edge"):
        flow.read_edges("\n", "edges")
    with pytest.raises(flow.FlowError, match="before any edge"):
        flow.read_edges(text.split("\n", 1)[1], "edges")
    with pytest.raises(flow.FlowError, match="not part of an edge report"):
        flow.read_edges(text.replace("0.069609", "0.0696 ps"), "edges")


def test_stages_must_match_the_timed_path():
    path = read_paths(CASES / "flow_path.json")[0]
    result = SimpleNamespace(path=path, plans=[
        SimpleNamespace(stage=stage, incoming="rise", edge="fall") for stage in path.stages()])
    delays = [stage.delay for stage in path.stages()]
    flow.check_agrees(flow.StageTiming("default", delays, path.delay), result, "fresh")

    # the JSON report rounds each arrival to four digits, the edge report to a femtosecond
    points = {point.pin: point.arrival for point in path.points}
    stage = path.stages()[14]
    bound = flow.JSON_ROUNDING * (points[f"{stage.instance}/{stage.related}"]
                                  + points[f"{stage.instance}/{stage.pin}"]) \
        + 2 * flow.TEXT_ROUNDING
    for change, agrees in ((0.99 * bound, True), (1.01 * bound, False),
                           (-0.99 * bound, True), (-1.01 * bound, False)):
        shifted = delays[:14] + [delays[14] + change] + delays[15:]
        timing = flow.StageTiming("default", shifted, path.delay)
        if agrees:
            flow.check_agrees(timing, result, "fresh")
        else:
            with pytest.raises(flow.FlowError, match="_226_ .* on the replayed edges"):
                flow.check_agrees(timing, result, "fresh")

    with pytest.raises(flow.FlowError, match="untimed with conditional groups: _227_"):
        flow.check_timed(flow.StageTiming("conditional", delays[:15] + [None], None),
                         result, "fresh")
    with pytest.raises(flow.FlowError, match="no path a.1. to result.7."):
        flow.check_timed(flow.StageTiming("conditional", delays, None), result, "fresh")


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


# conditional timing

def critical_plans(kit, liberty, netlist, folder):
    timing = flow.time_design("fresh", liberty, netlist, folder, SLEW, LOAD)
    path = timing.paths[0]
    return SimpleNamespace(path=path, plans=plan_path(path, cells(liberty), kit.spice))


def test_conditional_timing_reaches_every_stage(kit, tmp_path):
    netlist = mapping.map_design(FRESH, mapping.DESIGN, mapping.TOP, tmp_path / "map").netlist
    flow.time_design("fresh", FRESH, netlist, tmp_path / "conditional", SLEW, LOAD, "conditional")
    result = critical_plans(kit, FRESH, netlist, tmp_path / "default")

    default = flow.time_stages(FRESH, netlist, tmp_path / "stages_default", SLEW, LOAD,
                               "default", result)
    flow.check_agrees(default, result, "fresh")
    conditional = flow.time_stages(FRESH, netlist, tmp_path / "stages_conditional", SLEW, LOAD,
                                   "conditional", result)
    flow.check_timed(conditional, result, "fresh")
    assert sum(conditional.delays) == pytest.approx(conditional.delay, abs=1e-3)


def test_conditional_timing_fails_on_a_lost_arc(kit, tmp_path):
    views = cells(FRESH)
    for pin in views["sg13g2_a21oi_1"].pins:
        pin.timing = [group for group in pin.timing
                      if group.related_pin not in ("A1", "A2") or group.when is None]
    liberty = tmp_path / "sg13g2_aged_tt.lib"
    write_library(liberty, "sg13g2_aged_tt", read_header(FRESH), "tt", views.values(),
                  "agedlib flow test")
    netlist = mapping.map_design(liberty, mapping.DESIGN, mapping.TOP, tmp_path / "map").netlist

    with pytest.raises(flow.FlowError, match=r"timing arcs disabled: _\d+_ A1 Y has no edge"):
        flow.time_design("fresh", liberty, netlist, tmp_path / "conditional", SLEW, LOAD,
                         "conditional")
    result = critical_plans(kit, liberty, netlist, tmp_path / "default")
    assert "sg13g2_a21oi_1" in [plan.stage.cell for plan in result.plans]
    conditional = flow.time_stages(liberty, netlist, tmp_path / "stages", SLEW, LOAD,
                                   "conditional", result)
    with pytest.raises(flow.FlowError, match="untimed with conditional groups: .*sg13g2_a21oi_1"):
        flow.check_timed(conditional, result, "fresh")


# accuracy gates

@pytest.mark.parametrize("limit", [REPLAY_LIMIT, DIFFERENCE_LIMIT])
def test_within_exactly_on_the_limit(limit):
    assert (REPLAY_LIMIT, DIFFERENCE_LIMIT) == (0.10, 0.25)
    for sign in (1, -1):
        assert within(sign * limit, limit)
        assert not within(sign * math.nextafter(limit, 1.0), limit)
        assert within(sign * math.nextafter(limit, 0.0), limit)


def checks(timed, replayed, limit):
    return [flow.Check("tt_sp50 fresh replay", "a to b", "default", timed, replayed, limit)]


@pytest.mark.parametrize("timed, replay, passes", [(1.0, 1.0999, True), (1.0, 1.1001, False),
                                                   (1.0, 0.9001, True), (1.0, 0.8999, False)])
def test_replay_limit(timed, replay, passes):
    assert (flow.misses(checks(timed, replay, REPLAY_LIMIT)) == []) == passes


@pytest.mark.parametrize("timed, replay, passes", [(0.152, 0.1899, True), (0.152, 0.1901, False),
                                                   (0.152, 0.1141, True), (0.152, 0.1139, False)])
def test_difference_limit(timed, replay, passes):
    assert (flow.misses(checks(timed, replay, DIFFERENCE_LIMIT)) == []) == passes


# histograms

@pytest.mark.parametrize("bins, labels", [
    (flow.CHANGE_BINS, ["[-inf, 0)", "[0, 4)", "[4, 8)", "[8, 9)", "[9, 10)", "[10, 11)",
                        "[11, 12)", "[12, 13)", "[13, 14)", "[14, 16)", "[16, 20)", "[20, inf)"]),
    (flow.STAGE_BINS, ["[-inf, -30)", "[-30, -20)", "[-20, -10)", "[-10, -5)", "[-5, 0)",
                       "[0, 5)", "[5, 10)", "[10, 20)", "[20, 30)", "[30, inf)"])])
def test_histogram_edges(bins, labels):
    lines = histogram([0.0], bins).splitlines()
    assert [line.split(" %")[0].strip() for line in lines] == labels
    for k, edge in enumerate(bins[1:], 1):
        for value, expected in ((math.nextafter(edge, -math.inf), k - 1), (edge, k)):
            counts = [int(line.rsplit(" ", 1)[1]) for line in
                      histogram([value], bins).splitlines()]
            assert counts.index(1) == expected, f"{value} in bin {counts.index(1)}"


# stage errors

def stage_error(error, replay="fresh"):
    plan = SimpleNamespace(stage=SimpleNamespace(instance="_1_", cell="sg13g2_inv_1",
                                                 related="A", pin="Y"),
                           incoming="rise", edge="fall")
    return flow.StageError(replay, plan, "default", "with", 0.1, 0.1 * (1 + error))


@pytest.mark.parametrize("errors, worst", [((-0.32, 0.12), 0), ((0.12, -0.32), 1),
                                           ((0.05, 0.07), 1), ((0.07, 0.05), 0)])
def test_worst_stage(errors, worst):
    entries = [stage_error(error) for error in errors]
    assert flow.worst_stage(entries) is entries[worst]
    with pytest.raises(flow.FlowError):
        flow.worst_stage([])


def test_stages_made_worse():
    plans = [SimpleNamespace(stage=SimpleNamespace(instance=f"_{k}_", cell="sg13g2_a21oi_1",
                                                   related="B1", pin="Y"),
                             incoming="fall", edge="rise") for k in range(4)]
    timed = [(0.0868, 0.0791), (0.0500, 0.0500), (0.0920, None), (0.0710, 0.0700)]
    errors = []
    for plan, (with_groups, without) in zip(plans, timed):
        errors += [flow.StageError("fresh", plan, "conditional", "with", with_groups, 0.0826),
                   flow.StageError("fresh", plan, "conditional", "without", without, 0.0826)]
    worse, untimed = flow.made_worse(errors)
    assert [entry.plan.stage.instance for entry, _ in worse] == ["_0_"]
    assert [entry.plan.stage.instance for entry in untimed] == ["_2_"]


# guardband report

def replay_of(path, stages, sides):
    plans = [Plan(stage, None, State(((side, 1),), "negative"), "rise", "fall", 0.0)
             for stage, side in zip(path.stages(), sides)]
    return Replay(path, plans, sum(stages), stages)


def test_stage_table_takes_the_fresh_path_replayed_aged():
    path = read_paths(CASES / "flow_path.json")[0]
    count = len(path.stages())
    sides = ["B"] * count
    replays = [("fresh", replay_of(path, [0.050] * count, sides)),
               ("aged", replay_of(path, [0.061] * count, sides)),
               ("same path aged", replay_of(path, [0.057] * count, ["A"] + sides[1:]))]
    timed = {"fresh": 0.052, "aged": 0.059, "same path aged": 0.058}
    timings = {(label, setting, variant): flow.StageTiming(setting, [timed[label]] * count,
                                                           timed[label] * count)
               for label, _ in replays for setting in flow.SETTINGS
               for variant in ("with", "without")}
    timing = flow.Timing("fresh", FRESH, Path("mapped.v"), Path("."), [path])
    corner = SimpleNamespace(name="tt_sp50")
    section = flow.Section(corner, SP50, None, {setting: timing for setting in flow.SETTINGS},
                           {setting: timing for setting in flow.SETTINGS}, replays,
                           Path("without.lib"), [], timings)
    result = flow.Flow({setting: timing for setting in flow.SETTINGS}, None, [section], SLEW, LOAD,
                       [])

    lines = flow.section_lines(result, section)
    start = lines.index("Stage delays of the fresh critical path:") + 2
    header = [cell.strip() for cell in lines[start].strip("|").split("|")]
    rows = [[cell.strip() for cell in line.strip("|").split("|")]
            for line in lines[start + 2:start + 2 + count]]
    assert {row[header.index("aged ngspice ps")] for row in rows} == {"57.0"}
    assert {row[header.index("fresh ngspice ps")] for row in rows} == {"50.0"}
    assert {row[header.index("aged STA default ps")] for row in rows} == {"58.0"}
    assert rows[0][header.index("when")] == "B (aged A)"
    assert rows[1][header.index("when")] == "B"

    difference = [line for line in lines if line.startswith("| tt_sp50 same path, aged less")]
    assert [line.split(" | ")[3:5] for line in difference] == [["0.0960", "0.1120"]] * 2


# the flow's wiring on recorded runs

def recorded_flow(tmp_path, monkeypatch, changed=None):
    """run_flow on OpenSTA runs, mappings and replays recorded from one real run.

    The recording is of the flow on the tt and tt_sp50 libraries, the two-bit test design and
    one enumerated path, and every call must come with the recorded arguments. `changed` maps
    (run, file) to a text that stands in for the recorded output.
    """
    recorded = json.loads(RUN.read_text())
    build = tmp_path / "flow"
    called = []

    def name(value):
        value = Path(value).resolve()
        return f"build/{value.relative_to(build)}" if value.is_relative_to(build) else value.name

    def recorded_sta(script, settings, folder):
        key = f"{name(folder)} {Path(script).stem}"
        assert key in recorded["runs"], f"no recorded OpenSTA run {key}"
        run = recorded["runs"][key]
        assert {field: name(value) if isinstance(value, Path) else str(value)
                for field, value in settings.items()} == run["settings"], key
        called.append(key)
        Path(folder).mkdir(parents=True, exist_ok=True)
        for file, digest in run["files"].items():
            text = (changed or {}).get((key, file), recorded["contents"][digest])
            (Path(folder) / file).write_text(text)
        if Path(script).stem == "guardband":
            # the flow only checks that the SDF is there, OpenSTA's read-back does the rest
            (Path(folder) / "timing.sdf").write_text("")
        return ""

    def recorded_map(liberty, verilog, top, out_dir):
        run = recorded["maps"][name(out_dir)]
        assert (Path(liberty).name, Path(verilog).name, top) == \
            (run["liberty"], run["design"], mapping.TOP)
        Path(out_dir).mkdir(parents=True, exist_ok=True)
        return mapping.Mapping(Path(liberty), Path(out_dir) / "mapped.v", run["cells"])

    def recorded_replay(path, corner, folder, kit, title):
        run = recorded["replays"][name(folder)]
        assert (list(path.key), corner.name) == (run["key"], run["corner"])
        plans = [Plan(stage, None, State(tuple(tuple(side) for side in sides), sense), incoming,
                      edge, 0.0)
                 for stage, (incoming, edge, sides, sense) in zip(path.stages(), run["plans"])]
        return Replay(path, plans, run["delay"], run["stages"])

    monkeypatch.setattr(flow, "run_sta", recorded_sta)
    monkeypatch.setattr(flow, "replay_path", recorded_replay)
    monkeypatch.setattr(mapping, "map_design", recorded_map)
    monkeypatch.setattr(mapping, "DESIGN", DESIGN_2BIT)
    monkeypatch.setattr(flow, "ENUMERATED", recorded["enumerated"])
    for corner in ("tt", "tt_sp50"):
        (tmp_path / "netlists" / corner).mkdir(parents=True)

    arguments = Namespace(fresh=FRESH, aged=[SP50], build=build, netlists=tmp_path / "netlists",
                          report=tmp_path / "guardband.md", slew_point=flow.SLEW_POINT,
                          load_point=flow.LOAD_POINT, kit="ihp-sg13g2")
    result, missed = flow.run_flow(arguments, "python3 -m agedlib.flow", 0.0)
    return recorded, called, arguments.report.read_text(), missed


def test_run_flow_wiring(tmp_path, monkeypatch):
    recorded, called, report, missed = recorded_flow(tmp_path, monkeypatch)
    assert missed == recorded["missed"] == []
    assert sorted(called) == sorted(recorded["runs"])

    guardbands = [line for line in report.splitlines() if line.startswith("| required")]
    assert guardbands == ["| required (fresh-mapped, aged less fresh library) | 50.1 | 50.1 | "
                          "9.67 % | 9.67 % |"]
    assert "| tt_sp50 same path aged replay | a[0] to result[1] | conditional groups | 0.5683 | " \
        "0.5762 | +1.38 % | 10 % |" in report
    assert "Without them these stages are not timed: _41_ (sg13g2_a21oi_1) A2 rise to Y fall " \
        "in the fresh replay with conditional groups" in report


def test_run_flow_fails_on_a_lost_arc(tmp_path, monkeypatch):
    # the stage as OpenSTA times it without the single-state groups
    recorded = json.loads(RUN.read_text())
    without = recorded["runs"]["build/stages/conditional/without/fresh stages"]["files"]
    changed = {("build/stages/conditional/with/fresh stages", "stage_0.txt"):
               recorded["contents"][without["stage_0.txt"]]}
    with pytest.raises(flow.FlowError, match="untimed with conditional groups: _41_ "):
        recorded_flow(tmp_path / "stage", monkeypatch, changed)

    changed = {("build/sta/conditional/tt_sp50/aged_mapped guardband", "disabled.txt"):
               "_41_ A2 Y cond_default\n",
               ("build/sta/conditional/tt_sp50/aged_mapped guardband", "edge_counts.txt"):
               "_41_ A2 Y 1\n"}
    with pytest.raises(flow.FlowError, match="timing arcs disabled: _41_ A2 Y has no edge left"):
        recorded_flow(tmp_path / "disabled", monkeypatch, changed)
