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
PENDING = "agedlib:peer:charlib"
EDGES = [-math.inf, -25, -10, -5, -2, -1, 0, 1, 2, 5, 10, 25]
VERSIONS = ("import importlib.metadata as m\n"
            "for name in ('charlib',) + {names!r}:\n"
            "    try:\n"
            "        print(name, m.version(name))\n"
            "    except m.PackageNotFoundError:\n"
            "        pass\n")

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
    python, folder = Path(python), Path(folder).absolute()
    if not python.is_file():
        raise PeerError(f"CharLib is not installed, {python} does not exist")
    write_config(kit, names, folder)
    result = folder / "results" / f"{LIBRARY}.lib"
    result.unlink(missing_ok=True)

    # CharLib orders a function's operands through a set, so the hash seed is fixed to make
    # a run repeatable
    environment = {**os.environ, **kit.env(), "PYTHONHASHSEED": "0"}
    run = subprocess.run([str(python), "-m", "charlib.characterizer.run", "run", str(folder)],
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


def simulated_entries(folder):
    """One delay and one transition entry from every transient in CharLib's log."""
    log = Path(folder) / "charlib.log"
    return 2 * log.read_text().count("Running delay") if log.is_file() else 0


def charlib_tables(path):
    if not Path(path).is_file():
        raise PeerError(f"CharLib wrote no Liberty, {path} is missing")
    try:
        views = read_library(path)
    except LibertyError as error:
        raise PeerError(f"CharLib's Liberty cannot be read: {error}") from None
    if not views:
        raise PeerError(f"CharLib's Liberty {path} holds no cell")
    if not any(group for view in views for pin in view.pins for group in pin.timing):
        raise PeerError(f"CharLib's Liberty {path} holds no timing group")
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


@dataclass
class Comparison:
    arcs: list = field(default_factory=list)
    entries: list = field(default_factory=list)


def lookup(table, slew, load):
    try:
        return table.lookup(slew, load)
    except ValueError:
        return None


def shown(values):
    return ", ".join(sorted(value or "none" for value in values))


def compare(agedlib_library, charlib_views, names=None):
    """Arc and table differences of CharLib's cells against agedlib's, with names matched
    regardless of case. A CharLib entry is set beside agedlib's table at the same slew and load
    and at SLEW_SHARE of the slew."""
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


def spread_lines(title, text, values):
    if not values:
        return [f"## {title}", "", f"No CharLib entry lies inside agedlib's index {text}.", ""]
    return [f"## {title}", "",
            f"CharLib less agedlib, in percent of agedlib's value {text}.", "",
            "```", histogram(values, EDGES), "```", ""]


def write_report(out, command, comparison, failures, timings, tools, listing):
    """`timings` holds (tool, cell, seconds, entries) of the timed runs, the entries counted
    as written or as simulated."""
    entries = comparison.entries
    cores = sorted(os.sched_getaffinity(0))
    same = [entry.same_pct for entry in entries if entry.same_pct is not None]
    scaled = [entry.scaled_pct for entry in entries if entry.scaled_pct is not None]
    beyond = [entry for entry in entries
              if entry.scaled_pct is not None and abs(entry.scaled_pct) > LIMIT_PCT]
    spice = next((f"{name} {tools[name]}" for name in SPICE_DISTRIBUTIONS if name in tools),
                 "no PySpice")

    def median(values):
        return f"{statistics.median(values):+.2f} %" if values else "none"

    def largest(values):
        return f"{max(values, key=abs):+.2f} %" if values else "none"

    lines = [f"Written by `{command}` on commit {commit()}, with CharLib "
             f"{tools.get('charlib', 'unknown')} and {spice} in CharLib's own venv.", "",
             "# CharLib against agedlib at tt", "",
             "CharLib is told each cell's function as agedlib recognises it and runs the kit's "
             "subcircuit, under its upper-case name, on the kit's tt models at the supply, "
             "temperature, thresholds and grid of agedlib's tt library. Its input ramp runs from "
             f"0 to 100 % over the index slew, so its 20 to 80 % time is {SLEW_SHARE:g} of the "
             "index. Each CharLib entry is therefore set beside agedlib's table at the same slew "
             f"and load and beside agedlib's table read at {SLEW_SHARE:g} of the slew. A CharLib "
             "entry whose slew lies outside agedlib's index is left out of that comparison. "
             "CharLib writes one timing group for every input and output, which is set beside "
             "agedlib's default group of the arc.", "",
             "| figure | value |", "|---|---|",
             f"| cells asked for | {len(listing)} |",
             f"| cells CharLib could not characterise | {len(failures)} |",
             f"| arc differences | {len(comparison.arcs)} |",
             f"| table entries | {len(entries)} |"]
    if entries:
        lines += [f"| median difference at the same index | {median(same)} |",
                  f"| largest difference at the same index | {largest(same)} |",
                  f"| entries at {SLEW_SHARE:g} of the slew inside agedlib's index | "
                  f"{len(scaled)} |",
                  f"| median difference at {SLEW_SHARE:g} of the slew | {median(scaled)} |",
                  f"| largest difference at {SLEW_SHARE:g} of the slew | {largest(scaled)} |",
                  f"| entries beyond {LIMIT_PCT:g} % at {SLEW_SHARE:g} of the slew | "
                  f"{len(beyond)} |", ""]
    else:
        lines += ["", "CharLib gave no table values, so only its arcs are compared, as its "
                  "Liberty would list them from its own test vectors. Its message for each cell "
                  "is given below.", ""]

    lines += ["## Arc differences", ""]
    lines += [f"- {arc}" for arc in comparison.arcs] or ["None."]
    lines += [""]

    if entries:
        lines += spread_lines("Same index", "at the same slew and load", same)
        lines += spread_lines(f"At {SLEW_SHARE:g} of the slew",
                              f"read at {SLEW_SHARE:g} of CharLib's slew and the same load",
                              scaled)
        wide = sum(abs(value) > LIMIT_PCT for value in same)
        lines += [f"## Entries beyond {LIMIT_PCT:g} %", "",
                  f"Entries read at {SLEW_SHARE:g} of the slew. At the same index {wide} of "
                  f"{len(same)} entries lie beyond {LIMIT_PCT:g} %. Every entry with both "
                  "figures is in the CSV beside the run.", ""]
        if beyond:
            lines += ["| entry | CharLib | agedlib | difference |", "|---|---|---|---|"]
            lines += [f"| {entry.name} | {entry.charlib:.5f} | {entry.scaled:.5f} | "
                      f"{entry.scaled_pct:+.2f} % |" for entry in beyond]
        else:
            lines += ["None."]
        lines += [""]

    lines += ["## Cells that CharLib could not characterise", ""]
    lines += [f"- {name}: {message}" for name, message in failures.items()] or ["None."]
    lines += [""]

    lines += ["## Run time", "",
              f"Each tool ran once with one ngspice thread, on {len(cores)} core"
              f"{'s' if len(cores) > 1 else ''} ({', '.join(map(str, cores))}). "
              "agedlib's time covers its "
              "whole characterisation of the cell, with the index refinement and capacitances. "
              "CharLib's covers its capacitances and transients.", "",
              "| tool | cell | seconds | table entries | seconds per entry |",
              "|---|---|---|---|---|"]
    for tool, name, seconds, count in timings:
        number = int(count.split()[0])
        per = f"{seconds / number:.3f}" if number else "none"
        lines.append(f"| {tool} | {name} | {seconds:.1f} | {count} | {per} |")
    lines += [""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))


# command

def entries_of(views, name):
    return sum(len(table.index_1) * len(table.index_2)
               for view in views if view.name.lower() == name.lower()
               for pin in view.pins for group in pin.timing
               for table in (getattr(group, kind) for kind in TABLES) if table is not None)


def time_agedlib(kit, name, build):
    from ..characterise import characterise_library

    started = time.time()
    result = characterise_library(kit, kit.corner("tt"), [name], 1, build, 5.0, 2.0,
                                  log=lambda *_: None)
    return time.time() - started, f"{entries_of(result.views, name)} written"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agedlib.peer.charlib")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--library", default="build/lib/tt/sg13g2_aged_tt.lib")
    parser.add_argument("--out", default="reports/charlib_peer.md")
    parser.add_argument("--build", default="build/peer")
    parser.add_argument("--spice", default=PYSPICE, help="the PySpice package for CharLib")
    parser.add_argument("--no-timing", action="store_true",
                        help="leave out agedlib's own run that times it against CharLib")
    parser.add_argument("--pending", default="signoff/pending",
                        help="list of unmet figures that must name a CharLib that gives no tables")
    arguments = parser.parse_args(argv)
    command = "python3 -m agedlib.peer.charlib " + " ".join(sys.argv[1:] if argv is None else argv)

    kit = Kit()
    build = Path(arguments.build).absolute()
    python = make_venv(build / "venv", arguments.spice)
    comparison, failures, timings = Comparison(), {}, []
    for name in arguments.cells:
        folder = build / "charlib" / name
        started = time.time()
        try:
            views = charlib_tables(run_charlib(python, kit, [name], folder))
            count = f"{entries_of(views, name)} written"
        except PeerError as error:
            failures[name], views = str(error), None
            count = f"{simulated_entries(folder)} simulated, none written"
        timings.append(("CharLib", name, time.time() - started, count))
        if views is None:
            try:
                views = charlib_arcs(python, folder)
            except PeerError as error:
                failures[name] += f"; {error}"
                views = []
        if not arguments.no_timing:
            timings.append(("agedlib", name, *time_agedlib(kit, name, build / "agedlib")))
        found = compare(arguments.library, views, [name] if views else [])
        comparison.arcs += found.arcs
        comparison.entries += found.entries

    write_csv(comparison.entries, build / "charlib_peer.csv")
    write_report(arguments.out, command, comparison, failures, timings, versions(python),
                 arguments.cells)
    print(f"wrote {arguments.out} and {build / 'charlib_peer.csv'}")
    for name, message in failures.items():
        print(f"CharLib gave no tables for {name}: {message}")
    if failures and not listed(arguments.pending):
        print(f"{PENDING} is not on {arguments.pending}, so a CharLib that gives no tables is a "
              "failure", file=sys.stderr)
        return 1
    return 0


def listed(pending):
    from ..pending import PendingError, read_rows

    try:
        return any(row.key == PENDING for row in read_rows(pending))
    except PendingError:
        return False


if __name__ == "__main__":
    sys.exit(main())
