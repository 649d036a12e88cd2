import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import logic
from .kit import Conventions
from .runner import Job, fill, number, run_jobs
from .netlist import read_cell, write_netlist

NEAR = 0.1              # share of the supply either side of the limit within which a reading is named
RAIL_MARGIN = 0.01      # share of the supply that a node may lie beyond a rail
SUM_TOLERANCE = 1e-9
TERMINALS = ("gate", "drain", "source")


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    vector: tuple                 # ((input, level), ...) in port order
    bus: tuple = ()               # ((output, level), ...) for each output the vector disables

    @property
    def label(self):
        levels = " ".join(f"{pin}={level}" for pin, level in self.vector)
        held = " ".join(f"{pin}={level}" for pin, level in self.bus)
        return f"{levels} held {held}" if held else levels


@dataclass
class Reading:
    case: Case
    probability: float
    gate: float
    drain: float
    source: float
    overdrive: float              # gate to channel, in the device's conducting direction
    stressed: bool
    switch: bool                  # the switch-level prediction


@dataclass
class DeviceStress:
    device: object
    readings: list = field(default_factory=list)

    @property
    def duty(self):
        return sum(r.probability for r in self.readings if r.stressed)

    @property
    def switch_duty(self):
        return sum(r.probability for r in self.readings if r.switch)

    @property
    def stressing(self):
        return [r.case.label for r in self.readings if r.stressed and r.probability > 0]


@dataclass
class CellStress:
    cell: object
    corner: str
    vdd: float
    temp: float
    deck: Path
    devices: list

    @property
    def limit(self):
        return self.vdd / 2

    @property
    def duty(self):
        return {d.device.name: d.duty for d in self.devices}

    def disagreements(self):
        return [(d.device, r) for d in self.devices for r in d.readings if r.stressed != r.switch]

    def near_limit(self):
        return [(d.device, r) for d in self.devices for r in d.readings
                if abs(r.overdrive - self.limit) <= NEAR * self.vdd]


# rule

def overdrive(kind, gate, drain, source):
    if kind == "n":
        return gate - min(drain, source)
    if kind == "p":
        return max(drain, source) - gate
    raise StressError(f"device type {kind} is neither n nor p")


def stressed(kind, gate, drain, source, vdd):
    return overdrive(kind, gate, drain, source) > vdd / 2


def switch_stressed(device, values):
    on, rail = (1, 0) if device.kind == "n" else (0, 1)
    return values[device.gate] == on and rail in (values[device.drain], values[device.source])


# probabilities

def parse_levels(text, what):
    found = {}
    for item in text.split(","):
        name, equals, value = item.strip().partition("=")
        if not equals or not name.strip():
            raise StressError(f"{what}: '{item.strip()}' is not NAME=PROBABILITY")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise StressError(f"{what}: '{value.strip()}' for {name.strip()} is not a number") from None
    return found


def check_probability(name, value, what):
    if not 0.0 <= value <= 1.0:
        raise StressError(f"{what}: probability {value:.9g} of {name} lies outside [0, 1]")


def input_probabilities(cell, given):
    unknown = sorted(set(given) - set(cell.inputs))
    if unknown:
        raise StressError(f"{cell.name} has no input {', '.join(unknown)}; its inputs are "
                          f"{', '.join(cell.inputs)}")
    missing = [p for p in cell.inputs if p not in given]
    if missing:
        raise StressError(f"no probability for input {', '.join(missing)} of {cell.name}")
    for name, value in given.items():
        check_probability(name, value, "input")
    return dict(given)


def independent(probabilities):
    def probability(vector):
        return math.prod(probabilities[p] if level else 1.0 - probabilities[p]
                         for p, level in vector)
    return probability


def read_joint(path, cell):
    """A joint table: a line of input names, then one line of levels and probability per vector."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"joint table {path}: missing")
    rows = [(n, line.split()) for n, line in enumerate(path.read_text().splitlines(), 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise StressError(f"joint table {path}: empty")
    names = rows[0][1]
    if sorted(names) != sorted(cell.inputs) or len(set(names)) != len(names):
        raise StressError(f"joint table {path}:{rows[0][0]}: names {' '.join(names)} are not the "
                          f"inputs of {cell.name} ({' '.join(cell.inputs)})")
    table = {}
    for line, fields in rows[1:]:
        where = f"joint table {path}:{line}"
        if len(fields) != len(names) + 1 or any(f not in ("0", "1") for f in fields[:-1]):
            raise StressError(f"{where}: expected {len(names)} levels of 0 or 1 and a probability")
        try:
            value = float(fields[-1])
        except ValueError:
            raise StressError(f"{where}: '{fields[-1]}' is not a number") from None
        check_probability(" ".join(fields[:-1]), value, where)
        levels = dict(zip(names, (int(f) for f in fields[:-1])))
        vector = tuple((p, levels[p]) for p in cell.inputs)
        if vector in table:
            raise StressError(f"{where}: vector {' '.join(fields[:-1])} given twice")
        table[vector] = value
    absent = [v for v in logic.vectors(cell.inputs) if tuple(v.items()) not in table]
    if absent:
        raise StressError(f"joint table {path}: {len(absent)} of {2 ** len(cell.inputs)} vectors "
                          f"missing, the first {' '.join(f'{p}={l}' for p, l in absent[0].items())}")
    total = sum(table.values())
    if abs(total - 1.0) > SUM_TOLERANCE:
        raise StressError(f"joint table {path}: probabilities sum to {total:.9g}, not 1")
    return table.__getitem__


def bus_probabilities(recognised, given):
    outputs = sorted(recognised.three_state)
    unknown = sorted(set(given) - set(outputs))
    if unknown:
        raise StressError(f"{recognised.cell.name} has no three-state output {', '.join(unknown)}"
                          + (f"; it has {', '.join(outputs)}" if outputs else ""))
    for name, value in given.items():
        check_probability(name, value, "bus")
    return {out: given.get(out, 0.5) for out in outputs}


# deck

def cases(recognised):
    found = []
    for vector, row in recognised.table.items():
        levels = tuple(zip(recognised.cell.inputs, vector))
        floating = [out for out in recognised.cell.outputs if row[out] == "Z"]
        for held in itertools.product((0, 1), repeat=len(floating)):
            found.append(Case(levels, tuple(zip(floating, held))))
    return found


def case_probability(case, vector_probability, bus):
    weight = math.prod(bus[out] if level else 1.0 - bus[out] for out, level in case.bus)
    return vector_probability(case.vector) * weight


def node(cell, net, k):
    if net == cell.vdd:
        return "vdd"
    if net == cell.vss:
        return "vss"
    if net in cell.ports:
        return f"n{k}_{net}".lower()
    return f"x{k}.{net}".lower()


def reading_name(k, device, terminal):
    return f"op{k}_{device.name}_{terminal[0]}".lower()


def operating_point_deck(cell, corner, netlist, model, vdd, temp, found):
    instances, lets, names = [], [], []
    for k, case in enumerate(found):
        lines = [f"* {case.label}"]
        for pin, level in case.vector + case.bus:
            lines.append(f"v{k}_{pin} {node(cell, pin, k)} 0 {number(vdd * level)}".lower())
        lines.append(f"x{k} " + " ".join(node(cell, p, k) for p in cell.ports) + f" {cell.name}")
        instances.append("\n".join(lines))
        for device in cell.devices:
            for terminal in TERMINALS:
                name = reading_name(k, device, terminal)
                lets.append(f"let {name} = v({node(cell, getattr(device, terminal), k)})")
                names.append(name)
    deck = fill("operating_point.sp", cell=cell.name, corner=corner, model_lib=model[0],
                model_section=model[1], netlist=netlist, temp=number(temp), vdd=number(vdd),
                instances="\n\n".join(instances), lets="\n".join(lets),
                prints="\n".join(f"print {n}" for n in names))
    return deck, names


def readings(recognised, found, values, vdd, vector_probability, bus):
    cell = recognised.cell
    devices = [DeviceStress(d) for d in cell.devices]
    for k, case in enumerate(found):
        switch = logic.evaluate(cell, dict(case.vector), dict(case.bus))
        probability = case_probability(case, vector_probability, bus)
        for entry in devices:
            d = entry.device
            gate, drain, source = (values[reading_name(k, d, t)] for t in TERMINALS)
            entry.readings.append(Reading(
                case, probability, gate, drain, source, overdrive(d.kind, gate, drain, source),
                stressed(d.kind, gate, drain, source, vdd), switch_stressed(d, switch)))
    return devices


@dataclass
class Request:
    name: str
    probabilities: dict | None = None       # input -> probability, independent
    joint: Path | None = None
    bus: dict = field(default_factory=dict)


@dataclass
class Plan:
    recognised: object
    cases: list
    deck: Path
    job: Job
    probability: object
    bus: dict
    vdd: float
    temp: float


def plan(kit, corner, request, build):
    conventions = Conventions.from_header(kit.header(corner.name), corner)
    model = tuple(str(x) for x in kit.model_lib(corner.name))
    cell = read_cell(kit.spice, request.name)
    recognised = logic.recognise(cell)
    if (request.probabilities is None) == (request.joint is None):
        raise StressError(f"{cell.name}: give input probabilities or a joint table, one of them")
    probability = (read_joint(request.joint, cell) if request.joint
                   else independent(input_probabilities(cell, request.probabilities)))
    bus = bus_probabilities(recognised, request.bus)
    netlist = write_netlist(kit, cell.name, corner, build)
    found = cases(recognised)
    text, names = operating_point_deck(cell, corner.name, str(netlist.resolve()), model,
                                       conventions.vdd, conventions.temp, found)
    deck = Path(build) / "stress" / corner.name / f"{cell.name}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    return Plan(recognised, found, deck, Job("operating point", cell.name, text, names),
                probability, bus, conventions.vdd, conventions.temp)


def cell_stress(plan, outcome, corner):
    """Device stress from the deck's outcome: its values, or the error that stopped it."""
    cell = plan.recognised.cell
    if isinstance(outcome, Exception):
        raise StressError(f"{cell.name}: operating point failed in {plan.deck}: {outcome}")
    margin = RAIL_MARGIN * plan.vdd
    outside = [n for n in plan.job.names if not -margin <= outcome[n] <= plan.vdd + margin]
    if outside:
        raise StressError(f"{cell.name}: operating point in {plan.deck} puts {outside[0]} at "
                          f"{outcome[outside[0]]:g} V, outside the rails")
    devices = readings(plan.recognised, plan.cases, outcome, plan.vdd, plan.probability, plan.bus)
    return CellStress(cell, corner, plan.vdd, plan.temp, plan.deck, devices)


def analyse(kit, corner, requests, workers, build):
    plans = [plan(kit, corner, request, build) for request in requests]
    results = run_jobs([p.job for p in plans], workers, Path(build) / "stress" / corner.name / "runs",
                       kit, label="operating points")
    return [cell_stress(p, results[p.job.key], corner.name) for p in plans]


# printing

def device_table(result):
    rows = [("device", "type", "gate", "channel", "duty", "switch-level", "stressed in")]
    for entry in result.devices:
        d = entry.device
        rows.append((d.name, d.kind + "MOS", d.gate, f"{d.drain} {d.source}",
                     f"{entry.duty:.4g}", f"{entry.switch_duty:.4g}",
                     "; ".join(entry.stressing) or "-"))
    return rows


def reading_line(device, reading, limit):
    return (f"{device.name} ({device.kind}MOS) at {reading.case.label}: gate {reading.gate:.4f} V, "
            f"drain {reading.drain:.4f} V, source {reading.source:.4f} V, gate to channel "
            f"{reading.overdrive:.4f} V against {limit:g} V, operating point "
            f"{'stressed' if reading.stressed else 'unstressed'}, switch level "
            f"{'stressed' if reading.switch else 'unstressed'}, probability {reading.probability:.4g}")


def text_table(rows):
    widths = [max(len(str(r[i])) for r in rows) for i in range(len(rows[0]) - 1)]
    return "\n".join("  ".join(f"{str(v):<{w}}" for v, w in zip(r, widths)) + "  " + str(r[-1])
                     for r in rows)
