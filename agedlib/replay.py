import json
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import logic
from .netlist import NetlistError, read_cell
from .runner import SOLVER, T_START, SimulationError, number, parse

EDGES = ("rise", "fall")
REPLAY_LIMIT = 0.10
DIFFERENCE_LIMIT = 0.25
TIMEOUT = 600

# ngspice lines that are allowed through, each with the reason
HARMLESS = {
    "Warning: redefinition of .subckt sg13_lv_nmos_aged, ignored":
        "every aged cell netlist carries the same device wrappers, which is checked before the run",
    "Warning: redefinition of .subckt sg13_lv_pmos_aged, ignored":
        "every aged cell netlist carries the same device wrappers, which is checked before the run",
}
ALARM = re.compile(r"\b(error|warning)s?\b", re.IGNORECASE)
WRAPPER = re.compile(r"^\.subckt\s+(sg13_lv_[np]mos_aged)\b.*?^\.ends\b", re.MULTILINE | re.DOTALL
                     | re.IGNORECASE)


class ReplayError(Exception):
    pass


@dataclass
class Point:
    pin: str
    instance: str
    cell: str
    arrival: float                # ns
    slew: float                   # ns
    capacitance: float | None     # pF, on driving pins

    @property
    def port(self):
        return self.pin.rsplit("/", 1)[-1]


@dataclass
class Stage:
    instance: str
    cell: str
    related: str
    pin: str
    slew: float
    load: float
    delay: float
    transition: float
    fanout: Point | None          # the next pin of the path, None at the end


@dataclass
class TimedPath:
    startpoint: str
    endpoint: str
    delay: float
    points: list[Point]

    @property
    def key(self):
        return tuple(point.pin for point in self.points)

    @property
    def label(self):
        return f"{self.startpoint} to {self.endpoint}"

    def stages(self):
        found = []
        inner = self.points[1:-1]
        for k in range(0, len(inner), 2):
            into, out = inner[k], inner[k + 1]
            following = inner[k + 2] if k + 2 < len(inner) else None
            found.append(Stage(into.instance, into.cell, into.port, out.port, into.slew,
                               out.capacitance, out.arrival - into.arrival, out.slew, following))
        return found


# OpenSTA JSON report

def read_paths(report):
    report = Path(report)
    try:
        checks = json.loads(report.read_text())["checks"]
    except OSError as error:
        raise ReplayError(f"{report}: cannot read the path report: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise ReplayError(f"{report}: not an OpenSTA JSON path report") from None
    if not isinstance(checks, list) or not checks:
        raise ReplayError(f"{report}: holds no path")
    return [read_path(check, f"{report} path {count}") for count, check in enumerate(checks, 1)]


def read_path(check, where):
    try:
        points = [Point(entry["pin"], entry["instance"], entry["cell"], entry["arrival"] * 1e9,
                        entry["slew"] * 1e9,
                        entry["capacitance"] * 1e12 if "capacitance" in entry else None)
                  for entry in check["source_path"]]
        path = TimedPath(check["startpoint"], check["endpoint"], check["data_arrival_time"] * 1e9,
                         points)
    except (KeyError, TypeError) as error:
        raise ReplayError(f"{where}: not an OpenSTA path, {error} is missing or garbled") from None

    inner = points[1:-1]
    if len(points) < 4 or points[0].instance or points[-1].instance or len(inner) % 2:
        raise ReplayError(f"{where}: expected a port, pairs of cell pins and a port")
    for into, out in zip(inner[::2], inner[1::2]):
        if not into.instance or into.instance != out.instance or out.capacitance is None:
            raise ReplayError(f"{where}: {into.pin} and {out.pin} are not one stage")
    if abs(points[-1].arrival - path.delay) > 1e-3:
        raise ReplayError(f"{where}: arrival {path.delay:g} ns does not end at {points[-1].pin}")
    return path


# edges and side states

def output_edge(sense, incoming):
    if sense == "positive":
        return incoming
    return "fall" if incoming == "rise" else "rise"


def default_group(cells, stage):
    pins = [pin for pin in cells[stage.cell].pins if pin.name == stage.pin]
    groups = [group for pin in pins for group in pin.timing if group.related_pin == stage.related
              and group.when is None and group.timing_type == "combinational"]
    if not groups:
        raise ReplayError(f"{stage.cell} has no arc from {stage.related} to {stage.pin}")
    return groups[0]


def lookup(group, kind, slew, load, where):
    table = getattr(group, kind)
    if table is None:
        raise ReplayError(f"{where}: no {kind} table")
    try:
        return table.lookup(slew, load)
    except ValueError as error:
        raise ReplayError(f"{where}: {kind} {error}") from None


def path_edges(stages, cells):
    """Output edge of every stage, the sequence that the library tables explain best.

    OpenSTA's JSON report gives no edges, so each stage's delay and output slew are matched to
    the rise and fall tables, with the edges held to the arcs' senses from stage to stage.
    """
    best = {edge: (0.0, []) for edge in EDGES}
    for stage in stages:
        group = default_group(cells, stage)
        where = f"{stage.instance} ({stage.cell}) {stage.related} to {stage.pin}"
        found = {}
        for edge in EDGES:
            delay = lookup(group, f"cell_{edge}", stage.slew, stage.load, where)
            slew = lookup(group, f"{edge}_transition", stage.slew, stage.load, where)
            mismatch = abs(delay - stage.delay) + abs(slew - stage.transition)
            for incoming, (cost, edges) in best.items():
                if group.timing_sense == "non_unate" or \
                        output_edge(group.timing_sense.split("_")[0], incoming) == edge:
                    if edge not in found or cost + mismatch < found[edge][0]:
                        found[edge] = (cost + mismatch, edges + [edge])
        best = found
    return min(best.values())[1]


def pick_state(states, groups, edge, slew, load, incoming=None):
    """The side state with the slowest `edge` delay at this slew and load.

    Only states that turn the `incoming` edge into `edge` are taken, any state when `incoming`
    is None. An arc of one state is held in its default group alone.
    """
    candidates = [state for state in states
                  if incoming is None or output_edge(state.sense, incoming) == edge]
    if not candidates:
        raise ReplayError(f"no side state turns a {incoming} input into a {edge} output")
    by_when = {group.when: group for group in groups}

    def delay(state):
        when = state.when if len(states) > 1 else None
        if when not in by_when:
            raise ReplayError(f"no timing group for when \"{when}\"")
        return lookup(by_when[when], f"cell_{edge}", slew, load, f"when \"{when}\"")

    return max(candidates, key=delay)


# deck

@dataclass
class Plan:
    stage: Stage
    cell: object                  # netlist.Cell of the corner's netlist
    state: logic.State
    incoming: str
    edge: str
    extra: float                  # pF beside the next pin of the path


def plan_path(path, cells, netlists):
    """Edge and side state of every stage, from a folder of CELL.sp netlists or one file of all."""
    netlists = Path(netlists)
    stages = path.stages()
    edges = path_edges(stages, cells)
    plans, incoming = [], None
    for stage, edge in zip(stages, edges):
        where = f"{stage.instance} ({stage.cell})"
        netlist = netlists / f"{stage.cell}.sp" if netlists.is_dir() else netlists
        try:
            cell = read_cell(netlist, stage.cell)
            arcs = [arc for arc in logic.recognise(cell).arcs if arc.related_pin == stage.related
                    and arc.pin == stage.pin and arc.timing_type == "combinational"]
        except (NetlistError, logic.LogicError) as error:
            raise ReplayError(f"{where}: {error}") from None
        if not arcs:
            raise ReplayError(f"{where}: {netlist} has no arc from {stage.related} to {stage.pin}")
        groups = [group for pin in cells[stage.cell].pins if pin.name == stage.pin
                  for group in pin.timing if group.related_pin == stage.related
                  and group.timing_type == "combinational"]
        try:
            state = pick_state(arcs[0].states, groups, edge, stage.slew, stage.load, incoming)
        except ReplayError as error:
            raise ReplayError(f"{where} {stage.related} to {stage.pin}: {error}") from None
        first = incoming or (edge if state.sense == "positive" else output_edge("negative", edge))

        extra = stage.load
        if stage.fanout is not None:
            extra -= pin_capacitance(cells, stage.fanout, edge)
        if extra < -1e-5:
            raise ReplayError(f"{where}: load {stage.load:g} pF is below the next pin's own")
        plans.append(Plan(stage, cell, state, first, edge, max(extra, 0.0)))
        incoming = edge
    return plans


def pin_capacitance(cells, point, edge):
    pins = [pin for pin in cells[point.cell].pins if pin.name == point.port]
    value = getattr(pins[0], f"{edge}_capacitance") if pins else None
    value = pins[0].capacitance if pins and value is None else value
    if value is None:
        raise ReplayError(f"{point.pin}: no capacitance in the library")
    return value


def check_wrappers(netlists):
    """The aged cell netlists must hold the same device wrappers, since ngspice keeps the first."""
    seen = {}
    for netlist in netlists:
        for match in WRAPPER.finditer(Path(netlist).read_text()):
            text = re.sub(r"\s+", " ", match[0])
            if seen.setdefault(match[1].lower(), (text, netlist))[0] != text:
                raise ReplayError(f"{netlist} and {seen[match[1].lower()][1]} hold different "
                                  f"{match[1]} wrappers")


def path_deck(path, plans, netlists, model, conventions, title):
    vdd = conventions.vdd
    files = sorted({str((Path(netlists) / f"{plan.stage.cell}.sp").resolve()) for plan in plans})
    check_wrappers(files)
    first, last = plans[0].incoming, plans[-1].edge
    ramp = conventions.ramp(path.points[0].slew, first)
    stop = T_START + ramp + 2 * path.delay + 0.5
    low, high = ("0", number(vdd)) if first == "rise" else (number(vdd), "0")

    lines = [f"agedlib path replay {title}, {path.label}, {len(plans)} stages",
             f".lib '{model[0]}' {model[1]}"]
    lines += [f".include '{name}'" for name in files]
    lines += [f".temp {number(conventions.temp)}",
              f".options {SOLVER.options(min(plan.stage.load for plan in plans), vdd)}", "",
              f"vdd vdd 0 {number(vdd)}", "vss vss 0 0",
              f"vstart n0 0 pwl(0 {low} {number(T_START)}n {low} {number(T_START + ramp)}n {high})"]
    names = []
    for k, plan in enumerate(plans):
        cell = plan.cell
        nodes = {plan.stage.related: f"n{k}", plan.stage.pin: f"n{k + 1}", cell.vdd: "vdd",
                 cell.vss: "vss"}
        nodes.update({pin: "vdd" if level else "vss" for pin, level in plan.state.side})
        missing = [port for port in cell.ports if port not in nodes]
        if missing:
            raise ReplayError(f"{plan.stage.instance}: no node for {', '.join(missing)}")
        ports = " ".join(nodes[port] for port in cell.ports)
        lines.append(f"* {plan.stage.instance} {plan.stage.related} {plan.incoming} to "
                     f"{plan.stage.pin} {plan.edge}, when {plan.state.when or 'always'}")
        lines.append(f"x{k} {ports} {cell.name}")
        if plan.extra > 0:
            lines.append(f"cfanout{k} n{k + 1} 0 {number(plan.extra)}p")

    lines += ["", f".tran 1p {number(stop)}n 0 {number(SOLVER.max_step(stop))}n"]
    for k, plan in enumerate(plans):
        lines.append(measure(f"stage{k}", f"n{k}", plan.incoming, f"n{k + 1}", plan.edge,
                             conventions))
        names.append(f"stage{k}")
    lines.append(measure("path", "n0", first, f"n{len(plans)}", last, conventions))
    names.append("path")
    lines.append(".end")
    return "\n".join(lines) + "\n", names


def measure(name, start, start_edge, end, end_edge, conventions):
    vdd = conventions.vdd
    trigger = conventions.input_threshold[start_edge] * vdd
    target = conventions.output_threshold[end_edge] * vdd
    return (f".meas tran {name} trig v({start}) val={number(trigger)} {start_edge}=1 "
            f"targ v({end}) val={number(target)} {end_edge}=1")


def run_ngspice(deck, names, folder, kit):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text().rstrip("\n")
                                       + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, env={**os.environ, **kit.env()}, timeout=TIMEOUT)
    except FileNotFoundError:
        raise ReplayError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ReplayError(f"ngspice did not finish within {TIMEOUT} s in {folder}") from None
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    for line in output.splitlines():
        if ALARM.search(line) and line.strip() not in HARMLESS:
            raise ReplayError(f"{folder / 'deck.log'}: {line.strip()}")
    try:
        return parse(output, names, result.returncode)
    except SimulationError as error:
        raise ReplayError(f"{folder / 'deck.log'}: {error}") from None


@dataclass
class Replay:
    path: TimedPath
    plans: list[Plan]
    delay: float                  # ns, replayed from start to end
    stages: list[float]           # ns, replayed stage delays

    @property
    def error(self):
        return relative_error(self.delay, self.path.delay)


def replay(path, cells, netlists, model, conventions, folder, kit, title):
    plans = plan_path(path, cells, netlists)
    deck, names = path_deck(path, plans, netlists, model, conventions, title)
    values = run_ngspice(deck, names, folder, kit)
    return Replay(path, plans, values["path"] * 1e9,
                  [values[f"stage{k}"] * 1e9 for k in range(len(plans))])


# gates

def relative_error(replayed, timed):
    if timed == 0:
        raise ReplayError("OpenSTA's figure is zero, so the error has no share")
    return (replayed - timed) / abs(timed)


def within(error, limit):
    return abs(error) <= limit
