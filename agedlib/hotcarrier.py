import itertools
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import logic
from .kit import Conventions, load_index, toggle_limit
from .netlist import read_cell, write_netlist
from .runner import SOLVER, T_START, Job, fill, number, run_jobs, settle_time
from .shift import CHARGE
from .stress import StressError, node, parse_levels

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "stress" / "hotcarrier.toml"
TYPES = {"n": "nmos", "p": "pmos"}
LAW_KEYS = ("coefficient_cm2", "damage_reference_c_per_um", "exponent")
TOP_KEYS = ("frequency_hz", "lifetime_years", "slew_point", "load_point", "source")
YEAR = 365.25 * 24 * 3600
EDGE_START = 0.1              # ns, after the bus switch has opened
SWITCH_OPEN = (0.04, 0.05)    # ns
STEPS_PER_RAMP = 200
WINDOW_SHARE = 0.5            # of the supply, the drain to source voltage that counts

# illustrative defaults: the shift that sg13g2_inv_1 takes at the reference point from a
# toggle rate of 0.1 on its input at the stated clock over the stated lifetime
DEFAULT_SHIFT_V = {"n": 0.020, "p": 0.005}
DEFAULT_EXPONENT = 0.5
DEFAULT_CONDITIONS = {"frequency_hz": 1e8, "lifetime_years": 10, "slew_point": 4, "load_point": 4}
DEFAULT_TOGGLE = 0.1


class HotCarrierError(Exception):
    pass


# table

@dataclass(frozen=True)
class Law:
    """dN_IT_HC = K * (D / D_ref)^n in cm^-2, with the damage D in C/um."""
    coefficient: float
    reference: float
    exponent: float

    def traps(self, damage):
        if damage < 0:
            raise HotCarrierError(f"damage {damage:g} C/um is negative")
        return self.coefficient * (damage / self.reference) ** self.exponent if damage else 0.0


@dataclass(frozen=True)
class Table:
    path: str
    frequency: float              # Hz
    lifetime_years: float
    slew_point: int               # 1-based position in the slew index
    load_point: int               # 1-based position in the cell's load index
    source: str
    laws: dict                    # "n" and "p" to Law

    @property
    def lifetime(self):
        return self.lifetime_years * YEAR


def positive(value, key, where, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HotCarrierError(f"{where}: {key} = {value!r} is not a number")
    if value <= 0 or (whole and value != int(value)):
        raise HotCarrierError(f"{where}: {key} = {value!r} is not a positive "
                              f"{'whole number' if whole else 'number'}")
    return int(value) if whole else float(value)


def read_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise HotCarrierError(f"hot-carrier table {path}: missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise HotCarrierError(f"hot-carrier table {path}: {error}") from None
    where = f"hot-carrier table {path}"
    known = set(TOP_KEYS) | set(TYPES.values())
    for key in data:
        if key not in known:
            raise HotCarrierError(f"{where}: unknown key or device type '{key}'")
    for key in TOP_KEYS + tuple(TYPES.values()):
        if key not in data:
            raise HotCarrierError(f"{where}: no {key}")
    laws = {}
    for kind, name in TYPES.items():
        section = data[name]
        if not isinstance(section, dict):
            raise HotCarrierError(f"{where}: {name} is not a table")
        for key in section:
            if key not in LAW_KEYS:
                raise HotCarrierError(f"{where}: unknown key '{name}.{key}'")
        for key in LAW_KEYS:
            if key not in section:
                raise HotCarrierError(f"{where}: no {name}.{key}")
        laws[kind] = Law(*(positive(section[key], f"{name}.{key}", where) for key in LAW_KEYS))
    if not isinstance(data["source"], str):
        raise HotCarrierError(f"{where}: source is not text")
    return Table(str(path), positive(data["frequency_hz"], "frequency_hz", where),
                 positive(data["lifetime_years"], "lifetime_years", where),
                 positive(data["slew_point"], "slew_point", where, whole=True),
                 positive(data["load_point"], "load_point", where, whole=True),
                 data["source"], laws)


# toggle rates

def check_toggles(cell, toggles, probabilities):
    """Toggle rate of every input, at most twice the smaller of its probabilities of 1 and 0."""
    unknown = sorted(set(toggles) - set(cell.inputs))
    if unknown:
        raise HotCarrierError(f"{cell.name} has no input {', '.join(unknown)}; its inputs are "
                              f"{', '.join(cell.inputs)}")
    missing = [pin for pin in cell.inputs if pin not in toggles]
    if missing:
        raise HotCarrierError(f"no toggle rate for input {', '.join(missing)} of {cell.name}")
    for pin in cell.inputs:
        rate, probability = toggles[pin], probabilities[pin]
        limit = toggle_limit(probability)
        if not 0 <= rate <= limit + 1e-12:
            raise HotCarrierError(f"toggle rate {rate:g} of input {pin} of {cell.name} lies outside "
                                  f"0 to {limit:g}, twice the smaller of its probabilities of 1 "
                                  f"({probability:g}) and 0")
    return dict(toggles)


def parse_toggles(text):
    try:
        return parse_levels(text, "--toggle")
    except StressError as error:
        raise HotCarrierError(str(error)) from None


# events

@dataclass(frozen=True)
class Event:
    pin: str
    edge: str                     # rise or fall
    side: tuple                   # ((input, level), ...) of the other inputs
    bus: tuple = ()               # ((output, level), ...) held before the edge
    held: bool = False            # the bus holds the output through the edge

    @property
    def label(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.side)
        text = f"{self.pin} {self.edge}" + (f" {side}" if side else "")
        if self.bus:
            text += " bus " + " ".join(f"{pin}={level}" for pin, level in self.bus)
            text += " held" if self.held else " released"
        return text

    def weight(self, probabilities, bus_high):
        side = math.prod(probabilities[p] if level else 1 - probabilities[p]
                         for p, level in self.side)
        return side * math.prod(bus_high[out] if level else 1 - bus_high[out]
                                for out, level in self.bus)


def events(recognised):
    """Every edge of every input in every state of the others, outputs that stay still
    included. An output that is Z before the edge is held by the bus at each value in turn,
    through the edge if it stays Z and released just before it if the edge enables it."""
    cell = recognised.cell
    found = []
    for pin in cell.inputs:
        others = [p for p in cell.inputs if p != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            for edge in ("rise", "fall"):
                before = dict(side, **{pin: 0 if edge == "rise" else 1})
                after = dict(side, **{pin: 1 if edge == "rise" else 0})
                rows = [recognised.table[tuple(vector[p] for p in cell.inputs)]
                        for vector in (before, after)]
                floating = [out for out in cell.outputs if rows[0][out] == "Z"]
                held = all(rows[1][out] == "Z" for out in floating)
                for bus in itertools.product((0, 1), repeat=len(floating)):
                    found.append(Event(pin, edge, side, tuple(zip(floating, bus)),
                                       held and bool(floating)))
    return found


# deck

def hot_subcircuit(cell):
    """The cell's subcircuit as `CELL_hc`, each device's drain behind a 0 V source."""
    names = {device.name: device for device in cell.devices}
    joined = []
    for raw in cell.lines:
        line = raw.split("$")[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    lines = []
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            lines.append(" ".join([words[0], f"{cell.name}_hc", *words[2:]]))
        elif words[0] in names:
            device = names[words[0]]
            lines.append(" ".join([words[0], f"{device.name}_hcd", *words[2:]]))
            lines.append(f"vhc_{device.name} {device.drain} {device.name}_hcd 0")
        else:
            lines.append(line.strip())
    return "\n".join(lines)


def charge_name(k, device):
    return f"q{k}_{device.name}".lower()


def event_lines(cell, k, event, ramp, vdd, load):
    lines = [f"* {event.label}"]
    start, final = (0, vdd) if event.edge == "rise" else (vdd, 0)
    edge_end = EDGE_START + ramp
    lines.append(f"v{k}_{event.pin} {node(cell, event.pin, k)} 0 pwl(0 {number(start)} "
                 f"{number(EDGE_START)}n {number(start)} {number(edge_end)}n {number(final)})")
    for pin, level in event.side:
        lines.append(f"v{k}_{pin} {node(cell, pin, k)} 0 {number(vdd * level)}")
    for out in cell.outputs:
        lines.append(f"c{k}_{out} {node(cell, out, k)} 0 {number(load)}p")
    for out, level in event.bus:
        opened = "1 1" if event.held else f"{number(SWITCH_OPEN[0])}n 1 {number(SWITCH_OPEN[1])}n 0"
        lines.append(f"vbus{k}_{out} bus{k}_{out} 0 {number(vdd * level)}")
        lines.append(f"vhold{k}_{out} hold{k}_{out} 0 pwl(0 1 {opened})")
        lines.append(f"s{k}_{out} {node(cell, out, k)} bus{k}_{out} hold{k}_{out} 0 bushold")
    lines.append(f"x{k} " + " ".join(node(cell, p, k) for p in cell.ports) + f" {cell.name}_hc")
    return [line.lower() if not line.startswith("*") else line for line in lines]


def measure_lines(cell, k, vdd):
    lines = []
    for device in cell.devices:
        name = charge_name(k, device)
        current = f"abs(i(v.x{k}.vhc_{device.name}))".lower()
        drain, source = node(cell, device.drain, k), node(cell, device.source, k)
        window = f"(abs(v({drain}) - v({source})) gt {number(WINDOW_SHARE * vdd)})"
        lines += [f"let w{name} = {current} * {window}",
                  f"let i{name} = integ(w{name})",
                  f"let {name} = i{name}[length(i{name}) - 1]",
                  f"print {name}"]
    return lines


@dataclass
class Plan:
    cell: object
    recognised: object
    events: list
    deck: Path
    job: Job
    slew: float
    load: float
    vdd: float


def reference_point(kit, corner, cell, table):
    header = kit.header(corner.base)
    reference = read_cell(kit.spice, "sg13g2_inv_1")
    loads = load_index(header, logic.drive(cell, reference))
    if table.slew_point > len(header.index_1) or table.load_point > len(loads):
        raise HotCarrierError(f"{table.path}: reference point {table.slew_point}, "
                              f"{table.load_point} lies outside the {len(header.index_1)} by "
                              f"{len(loads)} grid of {cell.name}")
    return header.index_1[table.slew_point - 1], loads[table.load_point - 1]


def plan_events(kit, corner, name, build, slew, load, found=None, label="", netlist=None,
                models=None):
    """One deck of one instance for every event of a cell at one slew and load, on the fresh
    cell of the kit unless `netlist` names the file that holds it, and on the base corner's
    models unless `models` gives the lines that bring them in."""
    base = kit.corner(corner.base) if corner.ageing else corner
    conventions = Conventions.from_header(kit.header(base.name), base)
    vdd = conventions.vdd
    if netlist is None:
        netlist = write_netlist(kit, name, base, build)
    cell = read_cell(netlist, name)
    if models is None:
        model = kit.model_lib(base.name)
        models = f".lib '{model[0]}' {model[1]}\n.temp {number(conventions.temp)}"
    recognised = logic.recognise(cell)
    found = events(recognised) if found is None else found
    ramp = conventions.ramp(slew)
    reference = read_cell(kit.spice, "sg13g2_inv_1")
    stop = EDGE_START + ramp + settle_time(load, logic.drive(cell, reference),
                                           logic.stack_depth(cell))
    instances = ["\n".join(event_lines(cell, k, event, ramp, vdd, load))
                 for k, event in enumerate(found)]
    measures = [line for k in range(len(found)) for line in measure_lines(cell, k, vdd)]
    text = fill("hotcarrier.sp", cell=cell.name, corner=corner.name, slew_ns=number(slew),
                load_pf=number(load), models=models, options=SOLVER.options(load, vdd),
                netlist=Path(netlist).resolve(), subcircuit=hot_subcircuit(cell),
                vdd=number(vdd), instances="\n\n".join(instances),
                stop_ns=number(stop), max_step_ns=number(min(ramp, stop) / STEPS_PER_RAMP),
                measures="\n".join(measures))
    deck = Path(build) / "hotcarrier" / corner.name / f"{cell.name}{label}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    names = [charge_name(k, device) for k in range(len(found)) for device in cell.devices]
    return Plan(cell, recognised, found, deck, Job("hotcarrier", (cell.name, label), text, names),
                slew, load, vdd)


# charge, damage and traps

@dataclass
class DeviceCharge:
    device: object
    charges: list                 # C/um for each event, in the order of the plan's events
    rates: list = field(default_factory=list)     # events per second
    damage: float = 0.0           # C/um over the lifetime
    traps: float = 0.0            # cm^-2


def width_um(device):
    return device.w * 1e6 * device.m


def event_charges(plan, outcome):
    """Charge of every device in every event, in C/um of its width."""
    cell = plan.cell
    if isinstance(outcome, Exception):
        raise HotCarrierError(f"{cell.name}: hot-carrier deck {plan.deck} failed: {outcome}")
    found = []
    for device in cell.devices:
        charges = []
        for k in range(len(plan.events)):
            value = outcome.get(charge_name(k, device))
            if value is None or not math.isfinite(value) or value < 0:
                raise HotCarrierError(f"{cell.name}: charge {value!r} of {device.name} in event "
                                      f"{plan.events[k].label} ({plan.deck})")
            charges.append(value / width_um(device))
        found.append(DeviceCharge(device, charges))
    return found


def damage(plan, charges, table, probabilities, toggles, bus_high):
    """Damage and interface traps of every device over the lifetime: each event at half its
    input's toggle rate times the clock, times the probability of its state."""
    check_toggles(plan.cell, toggles, probabilities)
    for entry in charges:
        entry.rates = [toggles[event.pin] * table.frequency / 2
                       * event.weight(probabilities, bus_high) for event in plan.events]
        entry.damage = table.lifetime * sum(rate * charge
                                           for rate, charge in zip(entry.rates, entry.charges))
        entry.traps = table.laws[entry.device.kind].traps(entry.damage)
    return charges


def cell_traps(kit, corner, names, probabilities_of, toggles_of, bus_of, table, workers, build):
    """Hot-carrier traps of every device of each cell, by cell and device name."""
    plans = []
    for name in names:
        cell = read_cell(kit.spice, name)
        slew, load = reference_point(kit, corner, cell, table)
        plans.append(plan_events(kit, corner, name, build, slew, load))
    folder = Path(build) / "hotcarrier" / plans[0].deck.parent.name / "runs"
    results = run_jobs([plan.job for plan in plans], workers, folder, kit, "hot-carrier events")
    found = {}
    for plan in plans:
        name = plan.cell.name
        charges = event_charges(plan, results[plan.job.key])
        found[name] = damage(plan, charges, table, probabilities_of(name), toggles_of(name),
                             bus_of(name))
    return plans, found


# generator

def default_table(kit, build):
    """The illustrative table: the law's reference damage is that of sg13g2_inv_1's own
    devices at the reference point, and its coefficient gives the stated shift there."""
    from .shift import oxide_capacitance

    corner = kit.corner("tt")
    placeholder = Table("defaults", DEFAULT_CONDITIONS["frequency_hz"],
                        DEFAULT_CONDITIONS["lifetime_years"], DEFAULT_CONDITIONS["slew_point"],
                        DEFAULT_CONDITIONS["load_point"], "",
                        {kind: Law(1.0, 1.0, DEFAULT_EXPONENT) for kind in TYPES})
    cell = read_cell(kit.spice, "sg13g2_inv_1")
    slew, load = reference_point(kit, corner, cell, placeholder)
    plan = plan_events(kit, corner, cell.name, build, slew, load)
    outcome = run_jobs([plan.job], 1, Path(build) / "hotcarrier" / "defaults", kit,
                       "hot-carrier defaults")[plan.job.key]
    charges = damage(plan, event_charges(plan, outcome), placeholder, {"A": 0.5},
                     {"A": DEFAULT_TOGGLE}, {})
    oxide = oxide_capacitance(kit, "tt")
    laws = {}
    for entry in charges:
        kind = entry.device.kind
        laws[kind] = Law(DEFAULT_SHIFT_V[kind] * oxide[kind] / CHARGE, entry.damage,
                         DEFAULT_EXPONENT)
    return placeholder, laws, slew, load


def table_text(placeholder, laws, slew, load):
    lines = ["# Generated by python3 -m agedlib.hotcarrier, which writes these illustrative defaults.",
             "# The coefficients are not measured data. The reference damage of each type is that",
             f"# of the device of sg13g2_inv_1 at a toggle rate of {DEFAULT_TOGGLE:g} on A at the reference",
             f"# point ({slew:g} ns, {load:g} pF), and the coefficient gives it a threshold shift of",
             f"# {DEFAULT_SHIFT_V['n'] * 1000:g} mV (nMOS) and {DEFAULT_SHIFT_V['p'] * 1000:g} mV "
             "(pMOS) there, with the kit's lv oxide at tt. Replace them",
             "# with the coefficients of a hot-carrier model for the clock and lifetime below.",
             f"frequency_hz = {placeholder.frequency:g}",
             f"lifetime_years = {placeholder.lifetime_years:g}",
             f"slew_point = {placeholder.slew_point}",
             f"load_point = {placeholder.load_point}",
             'source = "illustrative defaults of agedlib, calibrated on sg13g2_inv_1"']
    for kind, name in TYPES.items():
        law = laws[kind]
        lines += ["", f"[{name}]", f"coefficient_cm2 = {law.coefficient:.6g}",
                  f"damage_reference_c_per_um = {law.reference:.6g}",
                  f"exponent = {law.exponent:g}"]
    return "\n".join(lines) + "\n"


def main():
    from .kit import Kit

    placeholder, laws, slew, load = default_table(Kit(), ROOT / "build")
    sys.stdout.write(table_text(placeholder, laws, slew, load))
    return 0


if __name__ == "__main__":
    sys.exit(main())


# event-charge bench

BENCH_CELL = "sg13g2_inv_1"
BENCH_LOAD = 0.05             # pF
BENCH_LIMIT_PCT = 10.0
BENCH_OTHER_SHARE = 0.1
BENCH_EDGES = {"A rise": ("fall", "n", "p"), "A fall": ("rise", "p", "n")}


def bench_figures(plan, charges):
    """For each output edge of the inverter: the conducting device's charge against the
    load's charge to half the supply, in percent, and the other device's share of it."""
    expected = BENCH_LOAD * 1e-12 * plan.vdd / 2
    by_kind = {entry.device.kind: entry for entry in charges}
    if sorted(by_kind) != ["n", "p"] or len(charges) != 2:
        raise HotCarrierError(f"{plan.cell.name} is not an inverter of one nMOS and one pMOS")
    labels = [event.label for event in plan.events]
    figures = {}
    for label, (edge, conducting, other) in BENCH_EDGES.items():
        if label not in labels:
            raise HotCarrierError(f"{plan.cell.name} has no event {label}")
        k = labels.index(label)
        on = by_kind[conducting].charges[k] * width_um(by_kind[conducting].device)
        off = by_kind[other].charges[k] * width_um(by_kind[other].device)
        figures[f"{edge}_conducting_charge_fc"] = on * 1e15
        figures[f"{edge}_other_charge_fc"] = off * 1e15
        figures[f"{edge}_conducting_error_pct"] = 100 * (on - expected) / expected
        figures[f"{edge}_other_share"] = off / expected
    return figures
