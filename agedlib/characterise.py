import time
from dataclasses import dataclass, field
from pathlib import Path

from . import logic
from .arcs import ROUNDS, arc_label, arc_states, arc_tasks, characterise_arcs, timing_groups
from .capacitance import ArcMiss, capacitance_job, capacitance_values, pin_capacitance
from .kit import Conventions
from .liberty import CellView, Pin
from .netlist import read_cell
from .runner import Setup, run_jobs
from .three_state import (CheckError, enable_hold_jobs, enable_holds, release_check, release_jobs,
                          release_runs, worst_release)


def write_netlist(kit, name, corner, build):
    cell = read_cell(kit.spice, name)
    path = Path(build) / corner.name / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {name} from {kit.spice}, unchanged, written by agedlib\n"
                    + "\n".join(cell.lines) + "\n")
    return path


def netlist_setup(kit, netlist, name, corner, conventions, reference):
    cell = read_cell(netlist, name)
    model = tuple(str(x) for x in kit.model_lib(corner.name))
    return Setup(cell, str(Path(netlist).resolve()), model, conventions,
                 logic.drive(cell, reference), logic.stack_depth(cell))


def cell_setup(kit, name, corner, build, conventions, reference):
    return netlist_setup(kit, write_netlist(kit, name, corner, build), name, corner, conventions,
                         reference)


def check_releases(tasks, run, percent, picoseconds):
    """Re-simulation of every release arc, which is left out where a table misses."""
    jobs, owners = [], []
    for task in tasks:
        if task.arc.timing_type == "three_state_disable" and not task.miss:
            made = release_jobs(task.setup, task.states, task.index_1)
            jobs += made
            owners.append((task, made))
    if not jobs:
        return []
    results = run(jobs, "release")
    found = []
    for task, made in owners:
        try:
            checked = release_check(timing_groups(task),
                                    release_runs(made, results, task.setup.conventions),
                                    percent, picoseconds)
        except CheckError as error:
            task.miss = f"release re-simulation failed: {error}"
            continue
        found += checked
        worst = worst_release(checked)
        if not worst.passed:
            task.miss = (f"release re-simulation misses: {worst.group} {worst.kind} at "
                         f"{worst.slew:g} ns, {worst.table * 1000:.1f} ps in the table against "
                         f"{worst.run * 1000:.1f} ps re-simulated, {worst.error * 1000:.1f} ps "
                         f"against {worst.bound * 1000:.1f} ps")
    return found


def enable_figures(tasks, run):
    """Enables after the longer bus holds and from the drained start, at the smallest and the
    largest slew and the smallest load of each enable arc that is written."""
    jobs, owners = [], []
    for task in tasks:
        if task.arc.timing_type == "three_state_enable" and not task.miss:
            made = enable_hold_jobs(task.setup, task.states, [task.index_1[0], task.index_1[-1]],
                                    task.index_2[0])
            jobs += made
            owners.append((task, made))
    if not jobs:
        return []
    results = run(jobs, "enable holds")
    found = []
    for task, made in owners:
        found += enable_holds(made, results, task.cache)
    return found


@dataclass
class Characterisation:
    header: object
    views: list
    tasks: list
    left_out: list
    decks: int
    releases: list = field(default_factory=list)
    holds: list = field(default_factory=list)


def characterise_library(kit, corner, names, workers, build, percent, picoseconds,
                         rounds=ROUNDS, log=print, runner=None):
    from .kit import load_index, read_areas

    started = time.time()
    build = Path(build)
    header = kit.header(corner.name)
    conventions = Conventions.from_header(header, corner)
    reference = read_cell(kit.spice, "sg13g2_inv_1")
    areas = read_areas(kit.lef)
    run_root = build / "run" / corner.name
    decks = 0

    def run(jobs, label):
        nonlocal decks
        decks += len(jobs)
        if runner is not None:
            return runner(jobs, label)
        return run_jobs(jobs, workers, run_root, kit, label, started)

    setups = []
    for name in names:
        setup = cell_setup(kit, name, corner, build, conventions, reference)
        setups.append((setup, logic.recognise(setup.cell)))

    tasks = arc_tasks(setups, lambda drive: load_index(header, drive))
    characterise_arcs(tasks, run, percent, picoseconds, rounds, log)
    releases = check_releases(tasks, run, percent, picoseconds)
    holds = enable_figures(tasks, run)

    # inputs in every side state, three-state outputs in every state that disables them
    capacitance_jobs, capacitance_states_by_pin = [], {}
    for setup, recognised in setups:
        pins = [(pin, logic.capacitance_states(setup.cell, pin)) for pin in setup.cell.inputs]
        pins += [(out, logic.disabled_states(recognised, out)) for out in recognised.three_state]
        for pin, states in pins:
            capacitance_states_by_pin[(setup.cell.name, pin)] = states
            capacitance_jobs.append(capacitance_job(setup, pin, states, conventions.slews[3],
                                                    load_index(header, setup.drive)[3]))
    capacitance_results = run(capacitance_jobs, "capacitance")

    left_out = []

    def capacitance(cell, pin):
        outcome = capacitance_results[(cell.name, pin)]
        if isinstance(outcome, Exception):
            left_out.append((f"agedlib:capacitance:{cell.name}/{pin}/{corner.name}",
                             f"simulation failed, {outcome}"))
            return None
        per_state = capacitance_values(capacitance_states_by_pin[(cell.name, pin)], outcome,
                                       conventions.vdd)
        try:
            return pin_capacitance(per_state)
        except ArcMiss as error:
            left_out.append((f"agedlib:capacitance:{cell.name}/{pin}/{corner.name}", str(error)))
            return None

    views = []
    for setup, recognised in setups:
        cell = setup.cell
        pins = []
        for pin in cell.inputs:
            found = capacitance(cell, pin)
            if found:
                mean, rise, fall = found
                pins.append(Pin(pin, "input", capacitance=mean, rise_capacitance=rise,
                                fall_capacitance=fall, max_transition=conventions.slews[-1]))
        outputs = {out: capacitance(cell, out) if out in recognised.three_state else ()
                   for out in cell.outputs}
        if len(pins) < len(cell.inputs) or None in outputs.values():
            left_out.append((f"sg13g2_aged:liberty:{cell.name}/{corner.name}/present",
                             "a pin has no capacitance"))
            continue
        for out, found in outputs.items():
            groups = []
            for task in tasks:
                if task.cell is not cell or task.arc.pin != out:
                    continue
                if task.miss:
                    left_out.append((f"agedlib:arc:{task.label}/{corner.name}", task.miss))
                    continue
                groups += timing_groups(task)
            mean, rise, fall = found or (None, None, None)
            pins.append(Pin(out, "output", function=recognised.functions[out],
                            three_state=recognised.three_state.get(out), capacitance=mean,
                            rise_capacitance=rise, fall_capacitance=fall,
                            max_capacitance=load_index(header, setup.drive)[-1], timing=groups))
        views.append(CellView(cell.name, areas[cell.name], pins))
    return Characterisation(header, views, tasks, left_out, decks, releases, holds)


def check_written_releases(kit, corner, library, build, workers, listed, percent, picoseconds):
    """Release tables of a written library against their re-simulation.

    A recognised release arc that the library lacks must be covered by `listed`, a function
    of its key on the list of unmet figures. Returns the comparisons and the arcs left out.
    """
    from .liberty import read_library

    build = Path(build)
    header = kit.header(corner.name)
    conventions = Conventions.from_header(header, corner)
    reference = read_cell(kit.spice, "sg13g2_inv_1")
    jobs, owners, absent = [], [], []
    for view in read_library(library):
        netlist = build / corner.name / f"{view.name}.sp"
        if not netlist.is_file():
            raise CheckError(f"{netlist}: missing, the netlist of {view.name} in {library}")
        setup = netlist_setup(kit, netlist, view.name, corner, conventions, reference)
        recognised = logic.recognise(setup.cell)
        pins = {pin.name: pin for pin in view.pins}
        for arc in recognised.arcs:
            if arc.timing_type != "three_state_disable":
                continue
            groups = [g for g in pins[arc.pin].timing
                      if g.timing_type == arc.timing_type and g.related_pin == arc.related_pin]
            key = f"agedlib:arc:{arc_label(view.name, arc)}/{corner.name}"
            if not groups:
                if not listed(key):
                    raise CheckError(f"{view.name} {arc.related_pin} to {arc.pin} has no "
                                     f"{arc.timing_type} group in {library} and {key} is not listed")
                absent.append(key)
                continue
            states = arc_states(view.name, arc)
            index = groups[-1].cell_rise or groups[-1].cell_fall
            made = release_jobs(setup, states, index.index_1)
            jobs += made
            owners.append((groups, made))
    if not jobs:
        return [], absent
    results = run_jobs(jobs, workers, build / "run" / corner.name / "release", kit, "release")
    found = []
    for groups, made in owners:
        found += release_check(groups, release_runs(made, results, conventions), percent,
                               picoseconds)
    return found, absent
