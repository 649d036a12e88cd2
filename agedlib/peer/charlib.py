import argparse
import csv
import math
import os
import re
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .. import logic
from ..kit import Conventions, Kit, load_index
from ..liberty import TABLES, CellView, LibertyError, Pin, TimingGroup, read_library
from ..netlist import NetlistError, read_cell
from ..report import commit, histogram

CHARLIB = "charlib==1.0.0"
PYSPICE = "PySpice==1.5"
SPICE_DISTRIBUTIONS = ("PySpice", "c4m-pyspice")
LIBRARY = "charlib_tt"
SLEW_SHARE = 0.6
LIMIT_PCT = 1.0
UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1pF"}
ADAPTER = Path(__file__).resolve().parent / "pyspice"
EDGES = [-math.inf, -25, -10, -5, -2, -1, 0, 1, 2, 5, 10, 25]
VERSIONS = ("import importlib.metadata as m\n"
            "for name in ('charlib',) + {names!r}:\n"
            "    try:\n"
            "        print(name, m.version(name))\n"
            "    except m.PackageNotFoundError:\n"
            "        pass\n")

# PySpice 1.5 reads no .meas result back, so CharLib starts with the adapter installed
STARTER = ("import runpy, pyspice_adapter\n"
           "pyspice_adapter.install()\n"
           "runpy.run_module('charlib.characterizer.run', run_name='__main__', alter_sys=True)\n")

# the arcs that CharLib tests, from its own reading of the configuration and its own test
# vectors, which needs no simulation
LISTING = """
import sys, yaml
from charlib.characterizer.Characterizer import Characterizer
from charlib.characterizer.Harness import CombinationalHarness
config = yaml.safe_load(open(sys.argv[1]))
characterizer = Characterizer(**config["settings"])
for name, properties in config["cells"].items():
    properties = {**characterizer.settings.cell_defaults, **properties}
    characterizer.add_cell(name, properties.pop("inputs"), properties.pop("outputs"),
                           properties.pop("functions"), **properties)
for test in characterizer.tests:
    for out_port in test.out_ports:
        for vector in out_port.function.test_vectors:
            pins = [*out_port.function.operands, out_port.name]
            harness = CombinationalHarness(test, dict(zip(pins, vector)))
            print("arc", test.cell.name, harness.target_in_port.pin.name, out_port.name)
"""


class PeerError(Exception):
    pass


# venv

def make_venv(folder, spice=PYSPICE):
    folder = Path(folder).absolute()
    python = folder / "bin" / "python"
    probe = [str(python), "-c", "import charlib, PySpice"]
    if python.is_file() and subprocess.run(probe, capture_output=True).returncode == 0:
        return python
    subprocess.run([sys.executable, "-m", "venv", str(folder)], check=True)
    subprocess.run([str(python), "-m", "pip", "install", "-q", CHARLIB, spice], check=True)
    return python


def versions(python):
    found = subprocess.run([str(python), "-c", VERSIONS.format(names=SPICE_DISTRIBUTIONS)],
                           capture_output=True, text=True)
    return dict(line.split() for line in found.stdout.splitlines() if line.strip())


# configuration

def charlib_function(pin, function):
    """CharLib evaluates a function as Python with ! turned into `not`, which binds looser than
    & and |, so every negated name is put in parentheses."""
    return f"{pin}=" + re.sub(r"!(\w+)", r"(!\1)", function.replace(" ", ""))


def cell_config(kit, header, name, folder, reference):
    try:
        cell = read_cell(kit.spice, name)
        recognised = logic.recognise(cell)
    except (NetlistError, logic.LogicError) as error:
        raise PeerError(f"{name}: no function for CharLib, {error}") from None
    if recognised.three_state:
        raise PeerError(f"{name}: CharLib has no high-impedance output state for "
                        f"{', '.join(recognised.three_state)}")
    if not cell.inputs:
        raise PeerError(f"{name}: CharLib needs an input to switch")

    # CharLib looks a subcircuit up by its upper-case name
    netlist = folder / f"{name.upper()}.sp"
    lines = list(cell.lines)
    lines[0] = re.sub(rf"\b{name}\b", name.upper(), lines[0])
    netlist.write_text(f"* {name} from {kit.spice}\n" + "\n".join(lines) + "\n")
    return {"netlist": str(netlist),
            "inputs": list(cell.inputs),
            "outputs": list(cell.outputs),
            "functions": [charlib_function(pin, function)
                          for pin, function in recognised.functions.items()],
            "slews": list(header.index_1),
            "loads": load_index(header, logic.drive(cell, reference))}


def write_config(kit, names, folder):
    folder = Path(folder).absolute()
    folder.mkdir(parents=True, exist_ok=True)
    header = kit.header("tt")
    conventions = Conventions.from_header(header, kit.corner("tt"))
    reference = read_cell(kit.spice, "sg13g2_inv_1")
    model, section = kit.model_lib("tt")
    settings = {
        "lib_name": LIBRARY,
        "simulator": "ngspice-shared",
        "results_dir": str(folder / "results"),
        "units": {"time": "ns", "voltage": "V", "capacitive_load": "pF"},
        "named_nodes": {"vdd": {"name": reference.vdd, "voltage": conventions.vdd},
                        "vss": {"name": reference.vss, "voltage": 0}},
        "logic_thresholds": {"low": conventions.slew_lower["rise"],
                             "high": conventions.slew_upper["rise"],
                             "low_to_high": conventions.input_threshold["rise"],
                             "high_to_low": conventions.input_threshold["fall"]},
        "temperature": conventions.temp,
        "nom_voltage": conventions.vdd,
        "nom_temperature": conventions.temp,
        "cell_defaults": {"models": [f"{model} {section}"]},
    }
    cells = {name.upper(): cell_config(kit, header, name, folder, reference) for name in names}
    path = folder / "charlib.yml"
    path.write_text(yaml.safe_dump({"settings": settings, "cells": cells}, sort_keys=False))

    # ngspice-shared reads .spiceinit from the working folder, which brings in the kit's OSDI
    # models, and would start two threads unless told otherwise
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text().rstrip("\n")
                                       + "\nset num_threads=1\n")
    return path


# run

def last_error(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    errors = [line for line in lines if re.match(r"^\w*(Error|Exception)\b", line)]
    return (errors or lines or ["no output"])[-1]


def run_charlib(python, kit, names, folder):
    python, folder = Path(python).absolute(), Path(folder).absolute()
    if not python.is_file():
        raise PeerError(f"CharLib is not installed, {python} does not exist")
    write_config(kit, names, folder)
    result = folder / "results" / f"{LIBRARY}.lib"
    result.unlink(missing_ok=True)

    # CharLib orders a function's operands through a set, so the hash seed is fixed to make
    # a run repeatable
    environment = {**os.environ, **kit.env(), "PYTHONHASHSEED": "0", "PYTHONPATH": str(ADAPTER)}
    run = subprocess.run([str(python), "-c", STARTER, "run", str(folder)],
                         cwd=folder, capture_output=True, text=True, env=environment)
    log = folder / "charlib.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Traceback" in run.stderr:
        # PySpice takes every line that ngspice writes to stderr as a failure, notes included
        plain = re.sub(r"\x1b\[[0-9;]*m", "", run.stdout + run.stderr)
        notes = re.findall(r"_send_char - ERROR - (.+)", plain)
        written = f", after ngspice wrote '{notes[-1].strip()}' to stderr" if notes else ""
        raise PeerError(f"CharLib failed on {', '.join(names)} with exit code {run.returncode}: "
                        f"{last_error(run.stderr or run.stdout)}{written} "
                        f"(log {os.path.relpath(log)})")
    charlib_tables(result)
    return result


def charlib_arcs(python, folder):
    """Cells as CharLib's Liberty would hold them, without tables: one combinational group for
    every input and output that its test vectors switch, with neither timing_sense nor when."""
    run = subprocess.run([str(python), "-c", LISTING, str(Path(folder) / "charlib.yml")],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise PeerError(f"CharLib cannot list its arcs: {last_error(run.stderr)}")
    views = {}
    # CharLib prints as it reads the functions, so only the listing's own lines are taken
    for line in run.stdout.splitlines():
        if not line.startswith("arc "):
            continue
        name, related, out = line.split()[1:]
        pins = {pin.name: pin for pin in views.setdefault(name, CellView(name, 0.0, [])).pins}
        if out not in pins:
            pins[out] = Pin(out, "output")
            views[name].pins.append(pins[out])
        if all(group.related_pin != related for group in pins[out].timing):
            pins[out].timing.append(TimingGroup(related, ""))
    if not views:
        raise PeerError(f"CharLib lists no arc in {folder}")
    return list(views.values())


def simulated(folder):
    """Transients that CharLib's log announces, one for each delay trial, or None without a
    log."""
    log = Path(folder) / "charlib.log"
    return log.read_text().count("Running delay") if log.is_file() else None


def charlib_tables(path):
    if not Path(path).is_file():
        raise PeerError(f"CharLib wrote no Liberty, {path} is missing")
    text = Path(path).read_text()
    for attribute, unit in UNITS.items():
        if not re.search(rf'^\s*{attribute}\s*:\s*"{unit}"\s*;', text, re.MULTILINE):
            raise PeerError(f"CharLib's Liberty {path} does not give {attribute} \"{unit}\", "
                            "the unit of agedlib's tables")
    try:
        views = read_library(path)
    except LibertyError as error:
        raise PeerError(f"CharLib's Liberty cannot be read: {error}") from None
    if not views:
        raise PeerError(f"CharLib's Liberty {path} holds no cell")
    if not any(getattr(group, kind) for view in views for pin in view.pins
               for group in pin.timing for kind in TABLES):
        raise PeerError(f"CharLib's Liberty {path} holds no timing table")
    return views


# differences

@dataclass
class Entry:
    cell: str
    pin: str
    related_pin: str
    kind: str
    slew: float
    load: float
    charlib: float
    same: float | None
    scaled: float | None

    @property
    def name(self):
        return (f"{self.cell} {self.related_pin} to {self.pin} {self.kind} at {self.slew:g} ns, "
                f"{self.load:g} pF")

    @staticmethod
    def relative(value, reference):
        return None if reference is None else 100 * (value - reference) / abs(reference)

    @property
    def same_pct(self):
        return self.relative(self.charlib, self.same)

    @property
    def scaled_pct(self):
        return self.relative(self.charlib, self.scaled)

    @property
    def same_ps(self):
        return None if self.same is None else 1000 * (self.charlib - self.same)

    @property
    def scaled_ps(self):
        return None if self.scaled is None else 1000 * (self.charlib - self.scaled)


@dataclass
class Capacitance:
    cell: str
    pin: str
    charlib: float
    agedlib: float

    @property
    def pct(self):
        return Entry.relative(self.charlib, self.agedlib)


@dataclass
class Comparison:
    arcs: list = field(default_factory=list)
    entries: list = field(default_factory=list)
    capacitances: list = field(default_factory=list)


def lookup(table, slew, load):
    try:
        return table.lookup(slew, load)
    except ValueError:
        return None


def shown(values):
    return ", ".join(sorted(value or "none" for value in values))


def compare(agedlib_library, charlib_views, names=None):
    """Arc, table and capacitance differences of CharLib's cells against agedlib's, with names
    matched regardless of case. A CharLib entry is set beside agedlib's table at the same slew
    and load and at SLEW_SHARE of the slew. Pin capacitance is compared on a cell that holds a
    table, because an arc listing has no inputs."""
    ours = {view.name.lower(): view for view in read_library(agedlib_library)}
    theirs = {view.name.lower(): view for view in charlib_views}
    found = Comparison()
    for name in sorted(theirs if names is None else [name.lower() for name in names]):
        if name not in theirs:
            found.arcs.append(f"{name} is not in CharLib's Liberty")
            continue
        if name not in ours:
            found.arcs.append(f"{name} is not in agedlib's Liberty")
            continue
        compare_cell(ours[name], theirs[name], found)
        if any(getattr(group, kind) for pin in theirs[name].pins for group in pin.timing
               for kind in TABLES):
            compare_capacitance(ours[name], theirs[name], found)
    return found


def timing_of(view):
    groups = {}
    for pin in view.pins:
        for group in pin.timing:
            groups.setdefault((pin.name.upper(), group.related_pin.upper()), []).append(group)
    return groups


def compare_cell(ours, theirs, found):
    name = ours.name
    agedlib_groups, charlib_groups = timing_of(ours), timing_of(theirs)
    for key in sorted(set(agedlib_groups) | set(charlib_groups)):
        pin, related = key
        arc = f"{name} {related} to {pin}"
        if key not in charlib_groups:
            found.arcs.append(f"{arc}: related_pin {related} in agedlib, not in CharLib")
            continue
        if key not in agedlib_groups:
            found.arcs.append(f"{arc}: related_pin {related} in CharLib, not in agedlib")
            continue
        for attribute in ("timing_type", "timing_sense", "when"):
            mine = {getattr(group, attribute) for group in agedlib_groups[key]}
            other = {getattr(group, attribute) for group in charlib_groups[key]}
            if {value or None for value in mine} != {value or None for value in other}:
                found.arcs.append(f"{arc}: {attribute} {shown(mine)} in agedlib, "
                                  f"{shown(other)} in CharLib")

        # CharLib writes one group for an arc, set here beside agedlib's default group
        defaults = [group for group in agedlib_groups[key] if group.when is None]
        if not defaults:
            continue
        for group in charlib_groups[key]:
            if all(getattr(group, kind) is None for kind in TABLES):
                continue
            for kind in TABLES:
                table, reference = getattr(group, kind), getattr(defaults[0], kind)
                if table is None or reference is None:
                    if (table is None) != (reference is None):
                        holder = "agedlib" if table is None else "CharLib"
                        found.arcs.append(f"{arc}: {kind} only in {holder}")
                    continue
                for i, slew in enumerate(table.index_1):
                    for j, load in enumerate(table.index_2):
                        found.entries.append(Entry(
                            name, pin, related, kind, slew, load, table.values[i][j],
                            lookup(reference, slew, load),
                            lookup(reference, SLEW_SHARE * slew, load)))


def compare_capacitance(ours, theirs, found):
    """CharLib's pin capacitance against agedlib's, on every input of either Liberty."""
    mine = {pin.name.upper(): pin for pin in ours.pins if pin.direction == "input"}
    other = {pin.name.upper(): pin for pin in theirs.pins if pin.direction == "input"}
    for name in sorted(set(mine) | set(other)):
        where = f"{ours.name} pin {name}"
        if name not in other or name not in mine:
            holder = "agedlib" if name in mine else "CharLib"
            found.arcs.append(f"{where}: input only in {holder}")
            continue
        values = (other[name].capacitance, mine[name].capacitance)
        if None in values:
            holder = "agedlib" if values[0] is None else "CharLib"
            found.arcs.append(f"{where}: capacitance only in {holder}")
            continue
        found.capacitances.append(Capacitance(ours.name, name, *values))


def largest(entries, attribute):
    """The entry of largest magnitude of one reading, over the entries that have it."""
    held = [entry for entry in entries if getattr(entry, attribute) is not None]
    return max(held, key=lambda entry: abs(getattr(entry, attribute)), default=None)


def spread(entries, attribute):
    """Count, median and largest entry of one reading (same_pct or scaled_pct)."""
    values = [getattr(entry, attribute) for entry in entries
              if getattr(entry, attribute) is not None]
    if not values:
        return 0, None, None
    return len(values), statistics.median(values), largest(entries, attribute)


def beyond_limit(entries):
    return [entry for entry in entries
            if entry.scaled_pct is not None and abs(entry.scaled_pct) > LIMIT_PCT]


def placement(entries):
    """Counts by table kind at each slew and at each load."""
    slews, loads = {}, {}
    for entry in entries:
        slews.setdefault(entry.slew, dict.fromkeys(TABLES, 0))[entry.kind] += 1
        loads.setdefault(entry.load, dict.fromkeys(TABLES, 0))[entry.kind] += 1
    return dict(sorted(slews.items())), dict(sorted(loads.items()))


# direct runs

@dataclass
class Direct:
    entry: Entry
    value: float
    deck: str

    @property
    def charlib_pct(self):
        return Entry.relative(self.entry.charlib, self.value)

    @property
    def table_pct(self):
        return Entry.relative(self.entry.scaled, self.value)

    @property
    def verdict(self):
        charlib, table = (abs(value) > LIMIT_PCT for value in (self.charlib_pct, self.table_pct))
        if charlib and table:
            return "both"
        if charlib:
            return "CharLib's"
        if table:
            return "the interpolation's"
        return f"neither, both within {LIMIT_PCT:g} %"


def direct_runs(kit, entries, build):
    """Each entry run again in agedlib's own arc deck exactly at its point, with CharLib's full
    ramp as the index slew (SLEW_SHARE of CharLib's slew), every sensitising state run and the
    slowest kept as in agedlib's default group. One deck serves a state and load."""
    from ..arcs import arc_job, arc_states, arc_values, slowest
    from ..characterise import cell_setup
    from ..runner import run_jobs

    build = Path(build).absolute()
    corner = kit.corner("tt")
    conventions = Conventions.from_header(kit.header("tt"), corner)
    reference = read_cell(kit.spice, "sg13g2_inv_1")
    setups, states, slews = {}, {}, {}
    for entry in entries:
        if entry.cell not in setups:
            setups[entry.cell] = cell_setup(kit, entry.cell, corner, build, conventions,
                                            reference)
        arc = (entry.cell, entry.related_pin.upper(), entry.pin.upper())
        if arc not in states:
            found = [candidate for candidate in logic.recognise(setups[entry.cell].cell).arcs
                     if (candidate.related_pin.upper(), candidate.pin.upper(),
                         candidate.timing_type) == (*arc[1:], "combinational")]
            if not found:
                raise PeerError(f"agedlib recognises no arc for {entry.name}")
            states[arc] = arc_states(setups[entry.cell].cell.name, found[0], corner.name)
        for state in states[arc]:
            slews.setdefault((arc, state, entry.load), set()).add(SLEW_SHARE * entry.slew)

    jobs, decks = [], {}
    for number, ((arc, state, load), wanted) in enumerate(slews.items(), 1):
        jobs.append(arc_job(setups[arc[0]], state, sorted(wanted), load))
        decks[jobs[-1].key] = build / f"direct_{number}.sp"
        decks[jobs[-1].key].write_text(jobs[-1].deck)
    results = run_jobs(jobs, 1, build / "run", kit, "direct runs")

    points = {}
    for (arc, state, load), job in zip(slews, jobs):
        outcome = results[job.key]
        if isinstance(outcome, Exception):
            raise PeerError(f"direct run {os.path.relpath(decks[job.key])} failed: {outcome}")
        points.setdefault(arc, {}).setdefault(state, {}).update(
            arc_values(state, job.key[2], load, outcome, conventions))
    merged = {arc: slowest(by_state.values()) for arc, by_state in points.items()}

    found = []
    for entry in entries:
        arc = (entry.cell, entry.related_pin.upper(), entry.pin.upper())
        used = [os.path.relpath(decks[job.key]) for (key, state, load), job in zip(slews, jobs)
                if key == arc and load == entry.load]
        value = merged[arc][(SLEW_SHARE * entry.slew, entry.load)][entry.kind]
        found.append(Direct(entry, value, ", ".join(used)))
    return found


def verdicts(directs):
    """Count of direct runs by table and by verdict."""
    counts = {}
    for direct in directs:
        counts.setdefault(direct.verdict, dict.fromkeys(TABLES, 0))[direct.entry.kind] += 1
    return counts


# report

def write_csv(entries, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cell", "related_pin", "pin", "table", "slew_ns", "load_pf", "charlib",
                         "agedlib_same", "difference_same_pct", "agedlib_scaled",
                         "difference_scaled_pct"])
        for entry in entries:
            writer.writerow([entry.cell, entry.related_pin, entry.pin, entry.kind,
                             f"{entry.slew:g}", f"{entry.load:g}", f"{entry.charlib:.6g}",
                             *(f"{value:.6g}" if value is not None else ""
                               for value in (entry.same, entry.same_pct, entry.scaled,
                                             entry.scaled_pct))])


@dataclass
class Timing:
    tool: str
    cell: str
    seconds: float
    transients: int | None
    entries: int

    @property
    def per_entry(self):
        return self.seconds / self.entries if self.entries else None


def percent(value):
    return "none" if value is None else f"{value:+.2f} %"


def point(entry, attribute):
    if entry is None:
        return "none"
    value = getattr(entry, attribute)
    unit = "ps" if attribute.endswith("_ps") else "%"
    return f"{value:+.{1 if unit == 'ps' else 2}f} {unit} at {entry.slew:g} ns, {entry.load:g} pF"


def spread_rows(entries, reading):
    rows = []
    for title, chosen in [(kind, [entry for entry in entries if entry.kind == kind])
                          for kind in TABLES] + [("all", entries)]:
        count, median, worst = spread(chosen, f"{reading}_pct")
        row = (f"| {title} | {count} | {percent(median)} | {point(worst, f'{reading}_pct')} | "
               f"{point(largest(chosen, f'{reading}_ps'), f'{reading}_ps')} |")
        rows.append(row + (f" {len(beyond_limit(chosen))} |" if reading == "scaled" else ""))
    return rows


def histogram_lines(title, values):
    if not values:
        return [f"### {title}", "", "No entry.", ""]
    return [f"### {title}", "", "```", histogram(values, EDGES), "```", ""]


def placement_lines(beyond):
    slews, loads = placement(beyond)
    lines = []
    for axis, counts, unit in (("slew", slews, "ns"), ("load", loads, "pF")):
        lines += [f"| CharLib {axis} ({unit}) | " + " | ".join(TABLES) + " | all |",
                  "|---" * (len(TABLES) + 2) + "|"]
        lines += [f"| {value:g} | " + " | ".join(str(count[kind]) for kind in TABLES)
                  + f" | {sum(count.values())} |" for value, count in counts.items()]
        lines += [""]
    return lines


def timing_lines(timings):
    lines = ["| tool | cell | seconds | transients | table entries | seconds per entry |",
             "|---|---|---|---|---|---|"]
    for timing in timings:
        per = "none" if timing.per_entry is None else f"{timing.per_entry:.3f}"
        transients = "none" if timing.transients is None else timing.transients
        lines.append(f"| {timing.tool} | {timing.cell} | {timing.seconds:.1f} | "
                     f"{transients} | {timing.entries} | {per} |")
    lines += [""]
    ratios = time_ratios(timings)
    if ratios:
        lines += ["| cell | ratio of seconds per entry |", "|---|---|"]
        lines += [f"| {cell} | {ratio:.2f} |" for cell, ratio in ratios.items()]
        lines += [""]
    return lines


def time_ratios(timings):
    """CharLib's seconds per table entry over agedlib's, for every cell that both wrote."""
    per_entry = {(timing.tool, timing.cell): timing.per_entry for timing in timings}
    ratios = {}
    for timing in timings:
        mine = per_entry.get(("agedlib", timing.cell))
        if timing.tool == "CharLib" and timing.per_entry is not None and mine is not None:
            ratios[timing.cell] = timing.per_entry / mine
    return ratios


def write_report(out, command, comparison, failures, timings, tools, listing, directs=()):
    entries = comparison.entries
    cores = sorted(os.sched_getaffinity(0))
    beyond = beyond_limit(entries)
    spice = next((f"{name} {tools[name]}" for name in SPICE_DISTRIBUTIONS if name in tools),
                 "no PySpice")
    share = f"{SLEW_SHARE:g}"

    lines = [f"Written by `{command}` on commit {commit()}, with CharLib "
             f"{tools.get('charlib', 'unknown')} and {spice} in CharLib's own venv.", "",
             "# CharLib against agedlib at tt", "",
             "CharLib is told each cell's function as agedlib recognises it and runs the kit's "
             "subcircuit, under its upper-case name, on the kit's tt models at the supply, "
             "temperature, thresholds and grid of agedlib's tt library. PySpice 1.5 is patched "
             "at run time by the project's adapter, which stands in for the PySpice fork that "
             "CharLib names and no registry serves. CharLib's input ramp runs from "
             f"0 to 100 % over the index slew, so its 20 to 80 % time is {share} of the "
             "index. Each CharLib entry is therefore set beside agedlib's table at the same slew "
             f"and load and beside agedlib's table read at {share} of the slew. A CharLib "
             "entry whose slew lies outside agedlib's index is left out of that comparison. "
             "CharLib writes one timing group for every input and output, which is set beside "
             "agedlib's default group of the arc. A difference is CharLib less agedlib, in "
             "percent of agedlib's value.", "",
             "| figure | value |", "|---|---|",
             f"| cells asked for | {len(listing)} |",
             f"| cells CharLib could not characterise | {len(failures)} |",
             f"| arc and pin differences | {len(comparison.arcs)} |",
             f"| table entries | {len(entries)} |",
             f"| entries beyond {LIMIT_PCT:g} % at {share} of the slew | {len(beyond)} |", ""]
    if not entries:
        lines += ["CharLib gave no table values, so only its arcs are compared, as its "
                  "Liberty would list them from its own test vectors. Its message for each cell "
                  "is given below.", ""]

    lines += ["## Arc differences", ""]
    lines += [f"- {arc}" for arc in comparison.arcs] or ["None."]
    lines += [""]

    if entries:
        lines += ["## Tables", "",
                  "The worst entry is the one of largest relative difference, and the largest "
                  "one in picoseconds is given beside it, each with its point.", "",
                  "| table | entries at the same index | median | worst | largest |",
                  "|---|---|---|---|---|"]
        lines += spread_rows(entries, "same") + [""]
        lines += [f"| table | entries at {share} of the slew | median | worst | largest | "
                  f"beyond {LIMIT_PCT:g} % |", "|---|---|---|---|---|---|"]
        lines += spread_rows(entries, "scaled") + [""]
        lines += ["## Histograms", ""]
        for kind in TABLES + ("all",):
            chosen = [entry for entry in entries if kind in ("all", entry.kind)]
            for attribute, text in (("same_pct", "at the same index"),
                                    ("scaled_pct", f"at {share} of the slew")):
                values = [getattr(entry, attribute) for entry in chosen
                          if getattr(entry, attribute) is not None]
                lines += histogram_lines(f"{kind} {text}", values)

    lines += ["## Input capacitance", ""]
    if comparison.capacitances:
        lines += ["| cell | pin | CharLib (pF) | agedlib (pF) | difference |",
                  "|---|---|---|---|---|"]
        lines += [f"| {found.cell} | {found.pin} | {found.charlib:.6f} | {found.agedlib:.6f} | "
                  f"{percent(found.pct)} |" for found in comparison.capacitances]
    else:
        lines += ["None compared."]
    lines += [""]

    if entries:
        lines += [f"## Entries beyond {LIMIT_PCT:g} %", ""]
        if beyond:
            lines += [f"Entries read at {share} of the slew, counted by table at each of "
                      "CharLib's slews and at each load.", ""]
            lines += placement_lines(beyond)
        else:
            lines += ["None.", ""]

    if directs:
        counts = verdicts(directs)
        lines += ["## Direct runs", "",
                  f"Every entry beyond {LIMIT_PCT:g} % was run again by this command in agedlib's "
                  "own arc deck exactly at its point. The index slew of the run is "
                  f"{share} of CharLib's slew, so that the ramp is CharLib's, and every "
                  "sensitising state is run and the slowest kept, as in agedlib's default group. "
                  f"A difference of more than {LIMIT_PCT:g} % from the run is CharLib's when "
                  "CharLib's value has it and the interpolation's when agedlib's table read at "
                  "that point has it.", "",
                  "| difference owned by | " + " | ".join(TABLES) + " | all |",
                  "|---" * (len(TABLES) + 2) + "|"]
        lines += [f"| {verdict} | " + " | ".join(str(count[kind]) for kind in TABLES)
                  + f" | {sum(count.values())} |" for verdict, count in sorted(counts.items())]
        lines += [""]

    if beyond:
        runs = {id(direct.entry): direct for direct in directs}
        lines += [f"## Every entry beyond {LIMIT_PCT:g} %", "",
                  f"Read at {share} of the slew. Every entry with both figures is in the CSV "
                  "beside the run.", "",
                  "| entry | CharLib | agedlib | difference | direct run | CharLib against the "
                  "run | table against the run | owned by | deck |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for entry in beyond:
            direct = runs.get(id(entry))
            run = ("not run | | | |" if direct is None else
                   f"{direct.value:.6f} | {percent(direct.charlib_pct)} | "
                   f"{percent(direct.table_pct)} | {direct.verdict} | {direct.deck}")
            lines.append(f"| {entry.name} | {entry.charlib:.6f} | {entry.scaled:.6f} | "
                         f"{entry.scaled_pct:+.2f} % | {run} |")
        lines += [""]

    lines += ["## Cells that CharLib could not characterise", ""]
    lines += [f"- {name}: {message}" for name, message in failures.items()] or ["None."]
    lines += [""]

    lines += ["## Run time", "",
              f"Each tool ran once with one ngspice thread, on {len(cores)} core"
              f"{'s' if len(cores) > 1 else ''} ({', '.join(map(str, cores))}). "
              "agedlib's time covers its whole characterisation of the cell, with the index "
              "refinement and capacitances, and its transients are those of the decks it ran, "
              "one for each slew, retries not counted. Its entries are those of its default "
              "groups. CharLib's time covers its capacitances (one AC run for each input, not "
              "counted as transients) and its transients, each of which gives a delay entry and "
              "its transition entry. The ratio is CharLib's seconds per entry over agedlib's.",
              ""]
    lines += timing_lines(timings)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))


# command

def entries_of(views, name):
    """Table entries of the groups without `when`, in every cell of that name."""
    return sum(len(table.index_1) * len(table.index_2)
               for view in views if view.name.lower() == name.lower()
               for pin in view.pins for group in pin.timing if group.when is None
               for table in (getattr(group, kind) for kind in TABLES) if table is not None)


TRAN = re.compile(r"^\s*\.?tran\s", re.IGNORECASE | re.MULTILINE)


def transients(deck):
    return len(TRAN.findall(deck))


def time_agedlib(kit, name, build):
    from ..characterise import characterise_library
    from ..runner import run_jobs

    build = Path(build)
    count = 0

    def runner(jobs, label):
        nonlocal count
        count += sum(transients(job.deck) for job in jobs)
        return run_jobs(jobs, 1, build / "run" / "tt", kit, label)

    started = time.time()
    result = characterise_library(kit, kit.corner("tt"), [name], 1, build, 5.0, 2.0,
                                  log=lambda *_: None, runner=runner)
    return Timing("agedlib", name, time.time() - started, count, entries_of(result.views, name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agedlib.peer.charlib")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--library", default="build/lib/tt/sg13g2_aged_tt.lib")
    parser.add_argument("--out", default="reports/charlib_peer.md")
    parser.add_argument("--build", default="build/peer")
    parser.add_argument("--no-timing", action="store_true",
                        help="leave out agedlib's own run that times it against CharLib")
    arguments = parser.parse_args(argv)
    command = "python3 -m agedlib.peer.charlib " + " ".join(sys.argv[1:] if argv is None else argv)

    kit = Kit()
    build = Path(arguments.build).absolute()
    python = make_venv(build / "venv")
    comparison, failures, timings = Comparison(), {}, []
    for name in arguments.cells:
        folder = build / "charlib" / name
        started = time.time()
        try:
            views = charlib_tables(run_charlib(python, kit, [name], folder))
        except PeerError as error:
            failures[name], views = str(error), None
        timings.append(Timing("CharLib", name, time.time() - started, simulated(folder),
                              entries_of(views or [], name)))
        if views is None:
            try:
                views = charlib_arcs(python, folder)
            except PeerError as error:
                failures[name] += f"; {error}"
                views = []
        if not arguments.no_timing:
            timings.append(time_agedlib(kit, name, build / "agedlib"))
        found = compare(arguments.library, views, [name] if views else [])
        comparison.arcs += found.arcs
        comparison.entries += found.entries
        comparison.capacitances += found.capacitances

    directs = direct_runs(kit, beyond_limit(comparison.entries), build / "direct")
    write_csv(comparison.entries, build / "charlib_peer.csv")
    write_report(arguments.out, command, comparison, failures, timings, versions(python),
                 arguments.cells, directs)
    print(f"wrote {arguments.out} and {build / 'charlib_peer.csv'}")
    for name, message in failures.items():
        print(f"CharLib gave no tables for {name}: {message}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
