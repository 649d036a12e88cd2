import argparse
import json
import math
import re
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import logic, mapping, replay
from .kit import Conventions, Kit, KitError, read_header
from .liberty import LibertyError, read_library, write_library
from .netlist import NetlistError, read_cell
from .replay import DIFFERENCE_LIMIT, REPLAY_LIMIT, ReplayError, relative_error, within
from .report import ReportError, commit, histogram, markdown_table

ROOT = mapping.ROOT
GUARDBAND = ROOT / "flow" / "guardband.tcl"
READSDF = ROOT / "flow" / "readsdf.tcl"
STAGES = ROOT / "flow" / "stages.tcl"
PATH_COUNT = 100
# OpenSTA lists a path once for each conditional arc that it can take, so far more paths are
# enumerated than kept
ENUMERATED = 1000
RANKED = 20
SLEW_POINT = 1
LOAD_POINT = 1
TIMEOUT = 600
PREFIX = "sg13g2_aged_"
CHANGE_BINS = [-math.inf, 0, 4, 8, 9, 10, 11, 12, 13, 14, 16, 20]
STAGE_BINS = [-math.inf, -30, -20, -10, -5, 0, 5, 10, 20, 30]

# value of sta_cond_default_arcs_enabled
SETTINGS = {"default": 1, "conditional": 0}
SETTING_NAMES = {"default": "default groups", "conditional": "conditional groups"}

# the rounding of every cell delay to 0.1 ps in the SDF adds up along the path
SDF_TOLERANCE = 0.002
# OpenSTA's JSON report gives times to four significant digits, its text report to six places
JSON_ROUNDING = 5e-4
TEXT_ROUNDING = 5e-7
ANNOTATED = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$", re.MULTILINE)
DROPPED_DEFAULT = re.compile(r"^(\S+) (\S+) (\S+) cond_default$")
EDGE_HEADER = re.compile(r"^(\S+) -> (\S+) (\S+)$")
EDGE_ARC = re.compile(r"^\s+([v^]) -> ([v^]) (\S+):(\S+)$")
EDGE_MARKS = {"^": "rise", "v": "fall"}


class FlowError(Exception):
    pass


# missing arcs

def arc_tables(arcs):
    """Timing groups that the recognised arcs call for: the default group and one per state."""
    keys = set()
    for arc in arcs:
        keys.add((arc.pin, arc.related_pin, arc.timing_type, None))
        keys.update((arc.pin, arc.related_pin, arc.timing_type, state.when)
                    for state in arc.states if state.when)
    return keys


def library_tables(view):
    found = {}
    for pin in view.pins:
        for group in pin.timing:
            kinds = {kind for kind in ("cell_rise", "cell_fall") if getattr(group, kind)}
            if kinds:
                key = (pin.name, group.related_pin, group.timing_type, group.when)
                found[key] = found.get(key, set()) | kinds
    return found


def describe(cell, key):
    pin, related, timing_type, when = key
    return f"{cell} {related} to {pin} {timing_type} when \"{when or 'default'}\""


def check_arcs(cells, recognised, fresh, aged):
    """Every arc of the used cells must stand in both libraries, with the same delay tables.

    An arc missing from one library only removes the paths through it, and the timing would
    come out short without a warning.
    """
    missing = []
    for name in sorted(cells):
        libraries = {"fresh": fresh.get(name), "aged": aged.get(name)}
        absent = [label for label, view in libraries.items() if view is None]
        missing += [f"{name} is not in the {label} library" for label in absent]
        if absent:
            continue
        tables = {label: library_tables(view) for label, view in libraries.items()}
        expected = arc_tables(recognised[name]) | set(tables["fresh"]) | set(tables["aged"])
        for key in sorted(expected, key=str):
            for label, found in tables.items():
                if key not in found:
                    missing.append(f"{label} library lacks {describe(name, key)}")
            if key in tables["fresh"] and key in tables["aged"]:
                for kind in sorted(tables["fresh"][key] ^ tables["aged"][key]):
                    label = "aged" if kind in tables["fresh"][key] else "fresh"
                    missing.append(f"{label} library lacks {describe(name, key)} {kind}")
    if missing:
        raise FlowError("arcs missing, so the timing would drop paths: " + "; ".join(missing))


def recognised_arcs(kit, cells):
    try:
        return {name: logic.recognise(read_cell(kit.spice, name)).arcs for name in cells}
    except (NetlistError, logic.LogicError) as error:
        raise FlowError(f"recognition: {error}") from None


# library without the single-state groups

def single_state_groups(view):
    """Groups with `when` that stand alone beside their arc's default group."""
    found = []
    for pin in view.pins:
        conditional = Counter((group.related_pin, group.timing_type) for group in pin.timing
                              if group.when is not None)
        found += [(pin, group) for group in pin.timing if group.when is not None
                  and conditional[(group.related_pin, group.timing_type)] == 1]
    return found


def without_single_state_groups(liberty, out):
    """A copy of the library without the `when` groups of its single-state arcs."""
    liberty, out = Path(liberty), Path(out)
    try:
        header = read_header(liberty)
        views = read_library(liberty)
    except (OSError, LibertyError, KitError) as error:
        raise FlowError(f"{liberty}: {error}") from None
    removed = []
    for view in views:
        for pin, group in single_state_groups(view):
            pin.timing.remove(group)
            removed.append(f"{view.name} {group.related_pin} to {pin.name} when \"{group.when}\"")
    if not removed:
        raise FlowError(f"{liberty} holds no single-state group with when, so there is nothing "
                        "to compare without them")

    write_library(out, header.library, header, header.library[len(PREFIX):], views,
                  f"agedlib flow from {liberty.name} without the when groups of single-state arcs")
    if read_library(out) != views:
        raise FlowError(f"{out} does not read back as {liberty} less {len(removed)} groups")
    return removed


# timing

@dataclass
class Timing:
    label: str
    liberty: Path
    netlist: Path
    folder: Path
    paths: list
    annotated: int = 0

    @property
    def worst(self):
        return max(path.delay for path in self.paths)

    def ranks(self):
        return {path.key: (rank, path) for rank, path in enumerate(self.paths, 1)}


def run_sta(script, settings, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"set {name} {{{value}}}" for name, value in settings.items()]
    run = folder / f"{Path(script).stem}_run.tcl"
    run.write_text("\n".join(lines + [f"source {{{Path(script).resolve()}}}"]) + "\n")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", run.name], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise FlowError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"sta did not finish within {TIMEOUT} s in {folder}") from None
    output = result.stdout + result.stderr
    log = folder / f"{Path(script).stem}.log"
    log.write_text(output)
    for line in output.splitlines():
        if mapping.ALARM.search(line):
            raise FlowError(f"{log}: {line.strip()}")
    if result.returncode != 0:
        raise FlowError(f"sta exited with {result.returncode}, see {log}")
    return output


def sta_settings(liberty, netlist, folder, slew, load, setting):
    if setting not in SETTINGS:
        raise FlowError(f"no timing setting {setting}")
    return {"liberty": Path(liberty).resolve(), "netlist": Path(netlist).resolve(),
            "top": mapping.TOP, "input_slew": slew, "output_load": load,
            "cond_default_arcs": SETTINGS[setting], "out_dir": Path(folder).resolve()}


def time_design(label, liberty, netlist, folder, slew, load, setting="default"):
    folder = Path(folder)
    settings = {**sta_settings(liberty, netlist, folder, slew, load, setting),
                "path_count": ENUMERATED}
    for name in ("paths.json", "timing.sdf", "annotated.txt", "annotated.json", "disabled.txt",
                 "edge_counts.txt"):
        (folder / name).unlink(missing_ok=True)
    run_sta(GUARDBAND, settings, folder)
    check_disabled(folder)
    paths = distinct(replay.read_paths(folder / "paths.json"))
    timing = Timing(label, Path(liberty), Path(netlist), folder, paths[:PATH_COUNT])
    timing.annotated = read_back(timing, settings)
    return timing


def check_disabled(folder):
    """No timing arc may be disabled.

    The one disabled edge allowed is the group without `when` of a cell that has conditional
    groups, which OpenSTA drops under conditional timing, and only where its pin pair keeps
    an edge of its own.
    """
    listed, counted = Path(folder) / "disabled.txt", Path(folder) / "edge_counts.txt"
    for source in (listed, counted):
        if not source.is_file():
            raise FlowError(f"OpenSTA wrote no {source}")
    dropped, lost = Counter(), []
    for line in listed.read_text().splitlines():
        if not line.strip():
            continue
        match = DROPPED_DEFAULT.match(line.strip())
        if match:
            dropped[match.groups()] += 1
        else:
            lost.append(line.strip())
    edges = {}
    for line in counted.read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or not fields[3].isdigit():
            raise FlowError(f"{counted}: '{line}' is not a pin pair and its edge count")
        edges[tuple(fields[:3])] = int(fields[3])
    for pair, count in sorted(dropped.items()):
        if pair not in edges:
            raise FlowError(f"{counted}: no edge count for {' '.join(pair)}")
        if edges[pair] <= count:
            lost.append(f"{' '.join(pair)} has no edge left")
    if lost:
        raise FlowError(f"{listed}: timing arcs disabled: " + "; ".join(lost))


def distinct(paths):
    """The worst path of each set of pins, in the order of the report."""
    seen, kept = set(), []
    for path in paths:
        if path.key not in seen:
            seen.add(path.key)
            kept.append(path)
    return kept


def read_back(timing, settings):
    """Arcs annotated from the written SDF, which must be all, with the worst delay kept."""
    folder = timing.folder
    sdf = folder / "timing.sdf"
    if not sdf.is_file():
        raise FlowError(f"OpenSTA wrote no {sdf}")
    run_sta(READSDF, {**settings, "sdf": sdf.resolve()}, folder)
    counts = ANNOTATED.findall((folder / "annotated.txt").read_text())
    if not counts:
        raise FlowError(f"{folder / 'annotated.txt'}: no annotation count")
    total, annotated, left = (int(value) for value in counts[-1])
    if left or not total or annotated != total:
        raise FlowError(f"{sdf}: {left} of {total} arcs are not annotated when read back")
    worst = replay.read_paths(folder / "annotated.json")[0].delay
    if abs(worst - timing.worst) > SDF_TOLERANCE:
        raise FlowError(f"{sdf}: worst path delay {worst:.4f} ns read back, "
                        f"{timing.worst:.4f} ns timed")
    return total


# stage delays

@dataclass
class StageTiming:
    setting: str
    delays: list                  # ns per stage, None where no edge carries the stage
    delay: float | None           # ns, the path on its own edges, None when it is not timed


def read_edges(text, source):
    """OpenSTA's edge report: per edge its type, condition, what disables it and its arcs."""
    edges = []
    for line in text.splitlines():
        if not line.strip():
            continue
        header = EDGE_HEADER.match(line)
        arc = EDGE_ARC.match(line)
        if header:
            edges.append({"type": header[3], "condition": None, "disabled": None, "arcs": {}})
        elif not edges:
            raise FlowError(f"{source}: '{line.strip()}' stands before any edge")
        elif line.strip().startswith("Condition: "):
            edges[-1]["condition"] = line.strip()[len("Condition: "):]
        elif line.strip().startswith("Disabled by "):
            edges[-1]["disabled"] = line.strip()[len("Disabled by "):]
        elif arc:
            # min:max, of which the max analysis takes the second
            try:
                delay = float(arc[4])
            except ValueError:
                raise FlowError(f"{source}: '{line.strip()}' holds no delay") from None
            edges[-1]["arcs"][(EDGE_MARKS[arc[1]], EDGE_MARKS[arc[2]])] = delay
        else:
            raise FlowError(f"{source}: '{line.strip()}' is not part of an edge report")
    if not edges:
        raise FlowError(f"{source}: no edge")
    return edges


def stage_delay(edges, incoming, edge):
    """The slowest enabled combinational arc of the stage's edges, None when none is left."""
    delays = [entry["arcs"][(incoming, edge)] for entry in edges
              if entry["type"] == "combinational" and entry["disabled"] is None
              and (incoming, edge) in entry["arcs"]]
    return max(delays) if delays else None


def read_stage_path(report, key):
    try:
        checks = json.loads(Path(report).read_text())["checks"]
    except OSError as error:
        raise FlowError(f"{report}: cannot read the path report: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise FlowError(f"{report}: not an OpenSTA JSON path report") from None
    if not checks:
        return None
    path = replay.read_paths(report)[0]
    if path.key != key:
        raise FlowError(f"{report}: OpenSTA reports {path.label} through other pins")
    return path.delay


def time_stages(liberty, netlist, folder, slew, load, setting, result):
    """Each stage of a replayed path timed on the edges that the replay gave it."""
    folder = Path(folder)
    plans = result.plans
    pins = []
    for plan in plans:
        pins += [plan.incoming, f"{plan.stage.instance}/{plan.stage.related}",
                 plan.edge, f"{plan.stage.instance}/{plan.stage.pin}"]
    settings = {**sta_settings(liberty, netlist, folder, slew, load, setting),
                "stages": " ".join(f"{plan.stage.instance} {plan.stage.related} {plan.stage.pin}"
                                   for plan in plans),
                "start": result.path.startpoint, "start_edge": plans[0].incoming,
                "pins": " ".join(pins), "end": result.path.endpoint, "end_edge": plans[-1].edge}
    names = [f"stage_{k}.txt" for k in range(len(plans))] + ["path.json"]
    for name in names:
        (folder / name).unlink(missing_ok=True)
    run_sta(STAGES, settings, folder)
    for name in names:
        if not (folder / name).is_file():
            raise FlowError(f"OpenSTA wrote no {folder / name}")

    delays = []
    for k, plan in enumerate(plans):
        source = folder / f"stage_{k}.txt"
        edges = read_edges(source.read_text(), source)
        delays.append(stage_delay(edges, plan.incoming, plan.edge))
    return StageTiming(setting, delays, read_stage_path(folder / "path.json", result.path.key))


def check_timed(timing, result, label):
    untimed = [f"{plan.stage.instance} ({plan.stage.cell}) {plan.stage.related} {plan.incoming} "
               f"to {plan.stage.pin} {plan.edge}"
               for plan, delay in zip(result.plans, timing.delays) if delay is None]
    if untimed:
        raise FlowError(f"{label}: stages untimed with {SETTING_NAMES[timing.setting]}: "
                        + "; ".join(untimed))
    if timing.delay is None:
        raise FlowError(f"{label}: OpenSTA finds no path {result.path.label} on the replayed "
                        f"edges with {SETTING_NAMES[timing.setting]}")


def check_agrees(timing, result, label):
    """With default groups the stage delays must be those of the timed path.

    The replay takes its edges from the library tables, and a stage on another edge than
    OpenSTA's would show here.
    """
    check_timed(timing, result, label)
    for stage, delay in zip(result.path.stages(), timing.delays):
        bound = JSON_ROUNDING * stage_arrivals(result.path, stage) + 2 * TEXT_ROUNDING
        if abs(delay - stage.delay) > bound:
            raise FlowError(f"{label}: {stage.instance} ({stage.cell}) {stage.related} to "
                            f"{stage.pin} is {1000 * delay:.2f} ps on the replayed edges and "
                            f"{1000 * stage.delay:.2f} ps in the timed path")
    if abs(timing.delay - result.path.delay) > 2 * JSON_ROUNDING * result.path.delay:
        raise FlowError(f"{label}: {result.path.label} is {timing.delay:.4f} ns on the replayed "
                        f"edges and {result.path.delay:.4f} ns timed")


def stage_arrivals(path, stage):
    points = {point.pin: point for point in path.points}
    into = points[f"{stage.instance}/{stage.related}"].arrival
    out = points[f"{stage.instance}/{stage.pin}"].arrival
    return abs(into) + abs(out)


# guardband

def guardbands(fresh, required, contained):
    return required.worst - fresh.worst, contained.worst - fresh.worst


def path_changes(fresh, aged):
    """Change of every fresh path that the aged timing of the same netlist also reports, in %."""
    after = aged.ranks()
    shares = [100 * (after[path.key][1].delay - path.delay) / path.delay
              for path in fresh.paths if path.key in after]
    return shares, len(fresh.paths) - len(shares)


def rank_rows(fresh, aged, count=RANKED):
    after = aged.ranks()
    rows = [("rank", "start", "end", "fresh ns", "aged ns", "rank after ageing")]
    for rank, path in enumerate(fresh.paths[:count], 1):
        if path.key in after:
            aged_rank, aged_path = after[path.key]
            rows.append((rank, path.startpoint, path.endpoint, f"{path.delay:.4f}",
                         f"{aged_path.delay:.4f}", aged_rank))
        else:
            rows.append((rank, path.startpoint, path.endpoint, f"{path.delay:.4f}", "",
                         f"below {len(aged.paths)}"))
    return rows


# replay

@dataclass
class Corner:
    name: str
    cells: dict
    netlists: Path
    model: tuple
    conventions: Conventions


def library_corner(kit, liberty, netlists):
    header = read_header(liberty)
    if not header.library.startswith(PREFIX):
        raise FlowError(f"{liberty}: library {header.library} is not named {PREFIX}CORNER")
    name = header.library[len(PREFIX):]
    folder = Path(netlists) / name
    if not folder.is_dir():
        raise FlowError(f"{folder} holds no cell netlists of corner {name}")
    try:
        cells = {view.name: view for view in read_library(liberty)}
    except (OSError, LibertyError) as error:
        raise FlowError(f"{liberty}: {error}") from None
    return Corner(name, cells, folder, tuple(str(x) for x in kit.model_lib(name)),
                  Conventions.from_header(header, kit.corner(name)))


def replay_path(path, corner, folder, kit, title):
    return replay.replay(path, corner.cells, corner.netlists, corner.model, corner.conventions,
                         folder, kit, title)


def same_path(fresh_replay, aged_replay):
    edges = [(plan.incoming, plan.edge) for plan in fresh_replay.plans]
    if edges != [(plan.incoming, plan.edge) for plan in aged_replay.plans]:
        raise FlowError(f"{fresh_replay.path.label}: OpenSTA times the path with other edges "
                        "after ageing, so the two replays are not one path")


# accuracy

@dataclass
class Check:
    name: str
    path: str
    setting: str
    timed: float                  # ns
    replayed: float               # ns
    limit: float

    @property
    def error(self):
        return relative_error(self.replayed, self.timed)


def misses(checks):
    return [f"{check.name} with {SETTING_NAMES[check.setting]} {100 * check.error:+.2f} %"
            for check in checks if not within(check.error, check.limit)]


@dataclass
class StageError:
    replay: str
    plan: object
    setting: str
    variant: str
    timed: float | None           # ns, None where untimed
    replayed: float               # ns

    @property
    def error(self):
        return None if self.timed is None else relative_error(self.replayed, self.timed)

    @property
    def where(self):
        stage = self.plan.stage
        return (f"{stage.instance} ({stage.cell}) {stage.related} {self.plan.incoming} to "
                f"{stage.pin} {self.plan.edge} in the {self.replay} replay")


def worst_stage(errors):
    timed = [entry for entry in errors if entry.error is not None]
    if not timed:
        raise FlowError("no timed stage to rank")
    return max(timed, key=lambda entry: abs(entry.error))


def variants(errors):
    """Each stage timed with the added groups, paired with the same stage timed without."""
    without = {(entry.replay, id(entry.plan), entry.setting): entry for entry in errors
               if entry.variant == "without"}
    return [(entry, without[(entry.replay, id(entry.plan), entry.setting)])
            for entry in errors if entry.variant == "with"]


def made_worse(errors):
    """Stages whose error grows with the added groups, and those timed only with them."""
    worse, untimed = [], []
    for entry, other in variants(errors):
        if entry.error is None:
            continue
        if other.error is None:
            untimed.append(entry)
        elif abs(entry.error) > abs(other.error):
            worse.append((entry, other))
    return worse, untimed


# flow

@dataclass
class Section:
    corner: Corner
    liberty: Path
    mapping: object
    required: dict                # setting -> Timing
    contained: dict
    replays: list                 # (label, Replay): fresh, aged, same path aged
    without: Path                 # the aged library without its single-state groups
    removed: list                 # the groups left out of it
    stage_timings: dict = field(default_factory=dict)   # (replay, setting, variant) -> timing

    def checks(self):
        found = []
        for setting in SETTINGS:
            for label, result in self.replays:
                timing = self.stage_timings[(label, setting, "with")]
                found.append(Check(f"{self.corner.name} {label} replay", result.path.label,
                                   setting, timing.delay, result.delay, REPLAY_LIMIT))
            fresh = self.stage_timings[("fresh", setting, "with")]
            aged = self.stage_timings[("same path aged", setting, "with")]
            found.append(Check(f"{self.corner.name} same path, aged less fresh",
                               self.replays[0][1].path.label, setting, aged.delay - fresh.delay,
                               self.replays[2][1].delay - self.replays[0][1].delay,
                               DIFFERENCE_LIMIT))
        return found

    def stage_errors(self):
        errors = []
        for label, result in self.replays:
            for setting in SETTINGS:
                for variant in ("with", "without"):
                    timing = self.stage_timings[(label, setting, variant)]
                    errors += [StageError(label, plan, setting, variant, delay, replayed)
                               for plan, delay, replayed in zip(result.plans, timing.delays,
                                                                result.stages)]
        return errors


@dataclass
class Flow:
    fresh: dict                   # setting -> Timing
    fresh_mapping: object
    sections: list
    slew: float
    load: float
    removed: list


def time_replays(section, fresh_liberty, fresh_without, build, slew, load, timed):
    """Stage timings of the section's replays; `timed` keeps those of the shared fresh replay."""
    netlists = {"fresh": section.required["default"].netlist,
                "aged": section.contained["default"].netlist,
                "same path aged": section.required["default"].netlist}
    libraries = {"fresh": {"with": fresh_liberty, "without": fresh_without},
                 "aged": {"with": section.liberty, "without": section.without},
                 "same path aged": {"with": section.liberty, "without": section.without}}
    for label, result in section.replays:
        shared = label == "fresh"
        folder = build / "stages" if shared else build / "stages" / section.corner.name
        for setting in SETTINGS:
            for variant in ("with", "without"):
                key = (label, setting, variant)
                if shared and key in timed:
                    section.stage_timings[key] = timed[key]
                    continue
                timing = time_stages(libraries[label][variant], netlists[label],
                                     folder / setting / variant / label.replace(" ", "_"), slew,
                                     load, setting, result)
                where = f"{section.corner.name} {label} replay"
                if variant == "with" and setting == "default":
                    check_agrees(timing, result, where)
                elif variant == "with":
                    check_timed(timing, result, where)
                section.stage_timings[key] = timing
                if shared:
                    timed[key] = timing


def run_flow(arguments, command, started):
    kit = Kit(arguments.kit)
    build = Path(arguments.build)
    header = read_header(arguments.fresh)
    for name, index, point in (("slew", header.index_1, arguments.slew_point),
                               ("load", header.index_2, arguments.load_point)):
        if not 0 <= point < len(index):
            raise FlowError(f"{name} point {point} is not on the grid of {len(index)} points")
    slew, load = header.index_1[arguments.slew_point], header.index_2[arguments.load_point]

    fresh_corner = library_corner(kit, arguments.fresh, arguments.netlists)
    aged_corners = [library_corner(kit, liberty, arguments.netlists) for liberty in arguments.aged]
    names = [corner.name for corner in [fresh_corner, *aged_corners]]
    if len(set(names)) != len(names):
        raise FlowError(f"each library must be of another corner, not {', '.join(names)}")

    fresh_map = mapping.map_design(arguments.fresh, mapping.DESIGN, mapping.TOP,
                                   build / "map" / "fresh")
    aged_maps = [mapping.map_design(liberty, mapping.DESIGN, mapping.TOP,
                                    build / "map" / corner.name)
                 for liberty, corner in zip(arguments.aged, aged_corners)]
    used = set(fresh_map.cells).union(*(aged_map.cells for aged_map in aged_maps))
    recognised = recognised_arcs(kit, used)
    for aged_map, corner in zip(aged_maps, aged_corners):
        check_arcs(set(fresh_map.cells) | set(aged_map.cells), recognised, fresh_corner.cells,
                   corner.cells)

    fresh = {setting: time_design("fresh", arguments.fresh, fresh_map.netlist,
                                  build / "sta" / setting / "fresh", slew, load, setting)
             for setting in SETTINGS}
    critical = fresh["default"].paths[0]
    fresh_replay = replay_path(critical, fresh_corner, build / "replay" / "fresh", kit, "fresh")
    fresh_without = build / "without" / Path(arguments.fresh).name
    removed = without_single_state_groups(arguments.fresh, fresh_without)

    sections, timed = [], {}
    for liberty, aged_map, corner in zip(arguments.aged, aged_maps, aged_corners):
        sta = build / "sta"
        required = {setting: time_design(f"fresh-mapped, {corner.name}", liberty,
                                         fresh_map.netlist,
                                         sta / setting / corner.name / "fresh_mapped", slew, load,
                                         setting)
                    for setting in SETTINGS}
        contained = {setting: time_design(corner.name, liberty, aged_map.netlist,
                                          sta / setting / corner.name / "aged_mapped", slew,
                                          load, setting)
                     for setting in SETTINGS}

        if critical.key not in required["default"].ranks():
            raise FlowError(f"{critical.label}: the fresh critical path is not in the "
                            f"{corner.name} timing")
        folder = build / "replay" / corner.name
        replays = [("fresh", fresh_replay),
                   ("aged", replay_path(contained["default"].paths[0], corner, folder / "aged",
                                        kit, corner.name)),
                   ("same path aged", replay_path(required["default"].ranks()[critical.key][1],
                                                  corner, folder / "same_path_aged", kit,
                                                  f"fresh critical path, {corner.name}"))]
        same_path(replays[0][1], replays[2][1])

        without = build / "without" / Path(liberty).name
        section = Section(corner, Path(liberty), aged_map, required, contained, replays, without,
                          without_single_state_groups(liberty, without))
        time_replays(section, arguments.fresh, fresh_without, build, slew, load, timed)
        sections.append(section)

    flow = Flow(fresh, fresh_map, sections, slew, load, removed)
    write_report(arguments.report, command, flow, time.time() - started)
    return flow, [miss for section in sections for miss in misses(section.checks())]


# report

def percent(value):
    return "untimed" if value is None else f"{100 * value:+.2f} %"


def picoseconds(value):
    return "untimed" if value is None else f"{1000 * value:.1f}"


def timing_rows(flow):
    rows = [("timing", "setting", "netlist", "library", "cells", "worst path delay ns",
             "SDF arcs read back")]
    entries = [(flow.fresh, flow.fresh_mapping)]
    for section in flow.sections:
        entries += [(section.required, flow.fresh_mapping), (section.contained, section.mapping)]
    for setting in SETTINGS:
        for timings, mapped in entries:
            timing = timings[setting]
            rows.append((timing.label, SETTING_NAMES[setting], mapped.netlist.parent.name,
                         timing.liberty.name, mapped.count, f"{timing.worst:.4f}",
                         timing.annotated))
    return rows


def guardband_rows(flow, section):
    rows = [("guardband", *[f"{SETTING_NAMES[setting]} ps" for setting in SETTINGS],
             *[f"{SETTING_NAMES[setting]} share" for setting in SETTINGS])]
    figures = {setting: guardbands(flow.fresh[setting], section.required[setting],
                                   section.contained[setting]) for setting in SETTINGS}
    for k, label in enumerate(("required (fresh-mapped, aged less fresh library)",
                               "contained (aged-mapped with the aged library, less fresh)")):
        rows.append((label, *[f"{1000 * figures[setting][k]:.1f}" for setting in SETTINGS],
                     *[f"{100 * figures[setting][k] / flow.fresh[setting].worst:.2f} %"
                       for setting in SETTINGS]))
    return rows


def replay_rows(section):
    rows = [("check", "path", "setting", "OpenSTA ns", "ngspice ns", "error", "limit")]
    for check in section.checks():
        rows.append((check.name, check.path, SETTING_NAMES[check.setting], f"{check.timed:.4f}",
                     f"{check.replayed:.4f}", percent(check.error), f"{100 * check.limit:g} %"))
    return rows


def stage_rows(fresh_replay, aged_replay, fresh_timings, aged_timings):
    rows = [("instance", "cell", "arc", "edge", "when",
             *[f"fresh STA {setting} ps" for setting in SETTINGS], "fresh ngspice ps",
             *[f"aged STA {setting} ps" for setting in SETTINGS], "aged ngspice ps")]
    for k, plan in enumerate(fresh_replay.plans):
        aged_plan = aged_replay.plans[k]
        stage = plan.stage
        when = plan.state.when or "always"
        if aged_plan.state.when != plan.state.when:
            when += f" (aged {aged_plan.state.when})"
        rows.append((stage.instance, stage.cell, f"{stage.related} to {stage.pin}",
                     f"{plan.incoming} to {plan.edge}", when,
                     *[picoseconds(fresh_timings[setting].delays[k]) for setting in SETTINGS],
                     f"{1000 * fresh_replay.stages[k]:.1f}",
                     *[picoseconds(aged_timings[setting].delays[k]) for setting in SETTINGS],
                     f"{1000 * aged_replay.stages[k]:.1f}"))
    return rows


def added_group_rows(errors):
    rows = [("replay", "instance", "cell", "arc", "edge", "setting", "STA with ps",
             "STA without ps", "ngspice ps", "error with", "error without")]
    for entry, other in variants(errors):
        if other.timed == entry.timed:
            continue
        stage = entry.plan.stage
        rows.append((entry.replay, stage.instance, stage.cell, f"{stage.related} to {stage.pin}",
                     f"{entry.plan.incoming} to {entry.plan.edge}", SETTING_NAMES[entry.setting],
                     precise(entry.timed), precise(other.timed), f"{1000 * entry.replayed:.1f}",
                     percent(entry.error), percent(other.error)))
    return rows


def precise(value):
    return "untimed" if value is None else f"{1000 * value:.3f}"


def section_lines(flow, section):
    fresh, required = flow.fresh["default"], section.required["default"]
    shares, lost = path_changes(fresh, required)
    replays = section.replays
    errors = section.stage_errors()
    with_groups = [entry for entry in errors if entry.variant == "with"]
    worse, untimed = made_worse(errors)
    name = section.corner.name

    lines = [f"## Aged corner {name}", "",
             f"The aged library is `{section.liberty.name}`.", "",
             *markdown_table(guardband_rows(flow, section)), "",
             "### Path delay change", "",
             f"The top {len(fresh.paths)} paths of the fresh timing with default groups, each "
             f"against the same path timed with the {name} library on the same netlist, as a "
             f"share of its fresh delay. OpenSTA lists a path once for each conditional arc that "
             f"it can take, and such paths are counted once, at their worst."
             + (f" {lost} of them fall below the aged timing's top {len(required.paths)} and "
                "are left out." if lost else ""), "",
             "```", histogram(shares, CHANGE_BINS), "```", "",
             "### Ranking", "",
             f"The top {RANKED} paths of the fresh timing with default groups and their ranks in "
             f"the {name} timing of the same netlist.", "",
             *markdown_table(rank_rows(fresh, required)), "",
             "### Replay in ngspice", "",
             "The critical path of the fresh and of the aged timing with default groups is "
             "replayed in ngspice, and the fresh critical path again with the aged netlists. "
             "Each replayed path is timed under both settings on the edges of its replay.", "",
             *markdown_table(replay_rows(section)), "",
             "Stage delays of the fresh critical path:", "",
             *markdown_table(stage_rows(replays[0][1], replays[2][1],
                                        {setting: section.stage_timings[("fresh", setting, "with")]
                                         for setting in SETTINGS},
                                        {setting: section.stage_timings[("same path aged",
                                                                         setting, "with")]
                                         for setting in SETTINGS})), "",
             "### Stage errors", "",
             f"The ngspice delay of each stage of the {len(replays)} replays is set against "
             f"OpenSTA's delay of the same stage on the same edges, as an error in %.", ""]
    for setting in SETTINGS:
        entries = [entry for entry in with_groups if entry.setting == setting]
        worst = worst_stage(entries)
        lines += [f"With {SETTING_NAMES[setting]} the worst of the {len(entries)} stages is "
                  f"{worst.where}, timed at {1000 * worst.timed:.1f} ps and replayed at "
                  f"{1000 * worst.replayed:.1f} ps ({percent(worst.error)}).", "",
                  "```", histogram([100 * entry.error for entry in entries], STAGE_BINS), "```",
                  ""]

    lines += ["### Single-state groups", "",
              f"The stages are timed again on copies of both libraries without the groups with "
              f"`when` of single-state arcs ({len(flow.removed)} in the fresh library and "
              f"{len(section.removed)} in the {name} library). Stages whose timed delay "
              f"changes:", ""]
    rows = added_group_rows(errors)
    lines += (markdown_table(rows) if len(rows) > 1 else ["None."]) + [""]
    if worse:
        lines += ["The added groups make these stages worse: "
                  + "; ".join(f"{entry.where} with {SETTING_NAMES[entry.setting]}, "
                              f"{precise(entry.timed)} ps timed against {precise(other.timed)} ps "
                              f"without them and {1000 * entry.replayed:.1f} ps replayed"
                              for entry, other in worse) + ".", ""]
    else:
        lines += ["The added groups make no stage worse.", ""]
    if untimed:
        lines += ["Without them these stages are not timed: "
                  + "; ".join(f"{entry.where} with {SETTING_NAMES[entry.setting]}"
                              for entry in untimed) + ".", ""]
    return lines


def design_name():
    design = Path(mapping.DESIGN)
    return design.relative_to(ROOT) if design.is_relative_to(ROOT) else design


def write_report(out, command, flow, seconds):
    replayed = flow.fresh["default"].paths[0]
    conditional = flow.fresh["conditional"].paths[0]
    lines = [f"Written by `{command}` on commit {commit()} in {seconds:.0f} s.", "",
             "# Guardband of the test design", "",
             f"The test design (`{design_name()}`) is mapped by Yosys and ABC onto the "
             f"fresh library and onto each aged library, and OpenSTA times it with a virtual "
             f"clock, zero input delays, an input slew of {flow.slew:g} ns and a load of "
             f"{flow.load:g} pF on every output. Both points lie on the library grid. Every "
             f"netlist is timed twice: with default groups (`sta_cond_default_arcs_enabled` 1), "
             f"where OpenSTA applies the default group of a state-dependent arc to both input "
             f"edges, and with conditional groups (0), where each stage takes the groups with "
             f"`when` of its own edges. The fresh critical path with conditional groups runs "
             + ("through the same pins." if conditional.key == replayed.key else
                f"from {conditional.label} at {conditional.delay:.4f} ns, while the replays "
                f"follow the critical path with default groups."), "",
             *markdown_table(timing_rows(flow)), ""]
    for section in flow.sections:
        lines += section_lines(flow, section)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")


# command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agedlib.flow",
                                     description="guardband of the test design, with its replay")
    parser.add_argument("--fresh", type=Path, required=True)
    parser.add_argument("--aged", type=Path, nargs="+", required=True)
    parser.add_argument("--build", type=Path, default=Path("build/flow"))
    parser.add_argument("--report", type=Path, default=Path("reports/guardband.md"))
    parser.add_argument("--netlists", type=Path, default=Path("build"),
                        help="folder of the characterised cell netlists, CORNER/CELL.sp")
    parser.add_argument("--slew-point", type=int, default=SLEW_POINT)
    parser.add_argument("--load-point", type=int, default=LOAD_POINT)
    parser.add_argument("--kit", default="ihp-sg13g2")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 -m agedlib.flow", *(sys.argv[1:] if argv is None else argv)])

    started = time.time()
    try:
        flow, missed = run_flow(arguments, command, started)
    except (FlowError, ReplayError, mapping.MappingError, KitError, LibertyError, NetlistError,
            ReportError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    for setting in SETTINGS:
        print(f"{SETTING_NAMES[setting]}: fresh worst path {flow.fresh[setting].worst:.4f} ns")
        for section in flow.sections:
            required, contained = guardbands(flow.fresh[setting], section.required[setting],
                                             section.contained[setting])
            print(f"  {section.corner.name}: guardband required {1000 * required:.1f} ps, "
                  f"contained {1000 * contained:.1f} ps")
    for section in flow.sections:
        for check in section.checks():
            print(f"{check.name} with {SETTING_NAMES[check.setting]}: OpenSTA "
                  f"{check.timed:.4f} ns, ngspice {check.replayed:.4f} ns, {percent(check.error)}")
        errors = [entry for entry in section.stage_errors() if entry.variant == "with"]
        for setting in SETTINGS:
            worst = worst_stage([entry for entry in errors if entry.setting == setting])
            print(f"{section.corner.name} worst stage with {SETTING_NAMES[setting]}: "
                  f"{worst.where}, {percent(worst.error)}")
    print(f"wrote {arguments.report} in {time.time() - started:.0f} s")
    if missed:
        print("FAIL accuracy: " + ", ".join(missed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
