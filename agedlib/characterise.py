import time
from dataclasses import dataclass, field
from pathlib import Path

from . import logic
from .arcs import (ROUNDS, arc_label, arc_states, arc_tasks, characterise_arcs, group_label,
                   timing_groups)
from .capacitance import ArcMiss, capacitance_job, capacitance_values, pin_capacitance
from .clocked import characterise_constraints, constraint_groups, recognise_cell, sequential
from .kit import Conventions
from .liberty import CellView, Pin, Storage, read_library
from .netlist import read_cell, write_netlist
from .runner import Setup, run_jobs
from .three_state import (CheckError, enable_hold_jobs, enable_holds, release_check, release_jobs,
                          release_runs, worst_release)

NET_LOAD_TYPES = ("combinational", "three_state_enable")


def netlist_setup(kit, netlist, name, corner, conventions, reference):
    cell = read_cell(netlist, name)
    model = tuple(str(x) for x in kit.model_lib(corner.name))
    return Setup(cell, str(Path(netlist).resolve()), model, conventions,
                 logic.drive(cell, reference), logic.stack_depth(cell), corner.name)


def cell_setup(kit, name, corner, build, conventions, reference):
    return netlist_setup(kit, write_netlist(kit, name, corner, build), name, corner, conventions,
                         reference)


def frozen_indices(library):
    """Index of every arc of a written library, by cell and arc label, from its default group."""
    found = {}
    for view in read_library(library):
        for pin in view.pins:
            for group in pin.timing:
                table = group.cell_rise or group.cell_fall
                if group.when is None and table is not None:
                    label = group_label(view.name, group.related_pin, pin.name,
                                        group.timing_type)
                    found[label] = (list(table.index_1), list(table.index_2))
    if not found:
        raise CheckError(f"{library} holds no arc to take an index from")
    return found


def freeze(tasks, indices):
    """Put every task on the index of its arc in `indices`. An arc that has none keeps the
    named grid and is refined, and its label is returned."""
    refined = []
    for task in tasks:
        if task.label not in indices:
            refined.append(task.label)
            continue
        task.index_1, task.index_2 = (list(index) for index in indices[task.label])
        task.frozen = True
    return refined


def take_frozen(tasks, library, log=print):
    """Every arc of `tasks` (by corner) on its index in a written library; the arcs that it
    lacks are refined on the corners given together, and their labels returned."""
    indices = frozen_indices(library)
    refined = set()
    for corner_tasks in tasks.values():
        refined.update(freeze(corner_tasks, indices))
    for label in sorted(refined):
        log(f"{label} is not in {library}, so it is refined on {' and '.join(tasks)}")
    return sorted(refined)


def check_releases(tasks, run, percent, picoseconds):
    """Re-simulation of every release arc, which is left out where a table misses, with the
    comparisons of each corner."""
    jobs, owners = [], []
    found = {}
    for task in tasks:
        found.setdefault(task.setup.corner, [])
        if task.arc.timing_type == "three_state_disable" and not task.miss:
            made = release_jobs(task.setup, task.states, task.index_1)
            jobs += made
            owners.append((task, made))
    if not jobs:
        return found
    results = run(jobs, "release")
    for task, made in owners:
        try:
            checked = release_check(timing_groups(task),
                                    release_runs(made, results, task.setup.conventions),
                                    percent, picoseconds)
        except CheckError as error:
            task.miss = f"release re-simulation failed: {error}"
            continue
        found[task.setup.corner] += checked
        worst = worst_release(checked)
        if not worst.passed:
            task.miss = (f"release re-simulation misses: {worst.group} {worst.kind} at "
                         f"{worst.slew:g} ns, {worst.table * 1000:.1f} ps in the table against "
                         f"{worst.run * 1000:.1f} ps re-simulated, {worst.error * 1000:.1f} ps "
                         f"against {worst.bound * 1000:.1f} ps")
    return found


def enable_figures(tasks, run):
    """Enables after each bus hold, at the smallest and the largest slew and the smallest load of
    each enable arc that is written, by corner."""
    jobs, owners = [], []
    found = {}
    for task in tasks:
        found.setdefault(task.setup.corner, [])
        if task.arc.timing_type == "three_state_enable" and not task.miss:
            made = enable_hold_jobs(task.setup, task.states, [task.index_1[0], task.index_1[-1]],
                                    task.index_2[0])
            jobs += made
            owners.append((task, made))
    if not jobs:
        return found
    results = run(jobs, "enable holds")
    for task, made in owners:
        found[task.setup.corner] += enable_holds(made, results, task.cache)
    return found


def own_loads(setups, results, states_by_pin):
    """The own capacitance of every three-state output by edge, on its setup. An output whose
    capacitance run failed gets none, and its cell is left out when it is assembled."""
    for corner, pairs in setups.items():
        for setup, recognised in pairs:
            for out in recognised.three_state:
                outcome = results[(setup.cell.name, out, corner)]
                if isinstance(outcome, Exception):
                    continue
                per_state = capacitance_values(states_by_pin[(setup.cell.name, out, corner)],
                                               outcome, setup.conventions.vdd)
                try:
                    _, rise, fall = pin_capacitance(per_state)
                except ArcMiss:
                    continue
                setup.own_load[out] = {"rise": rise, "fall": fall}


def net_load_index(tasks, three_state):
    """Index the drive and enable tables of each three-state output by the net load, which a
    timing tool sums with the output's own capacitance: the named grid is raised by the largest
    own capacitance of the arc over the corners, and every corner's deck places the table load
    less its own. A release holds its output and takes no load."""
    offsets = {}
    for task in tasks:
        if (task.cell.name, task.arc.pin) not in three_state or \
                task.arc.timing_type not in NET_LOAD_TYPES:
            continue
        own = task.setup.own_load.get(task.arc.pin)
        if own is None:
            task.miss = f"{task.arc.pin} has no capacitance, so no table load has a capacitor"
            task.done = True
            continue
        offsets[task.label] = max(offsets.get(task.label, 0.0), *own.values())
    for task in tasks:
        if task.label in offsets and not task.done:
            task.index_2 = [round(load + offsets[task.label], 9) for load in task.index_2]


@dataclass
class Characterisation:
    header: object
    views: list
    tasks: list
    left_out: list
    decks: int
    releases: list = field(default_factory=list)
    holds: list = field(default_factory=list)
    corner: object = None
    constraints: list = field(default_factory=list)


def characterise_library(kit, corner, names, workers, build, percent, picoseconds,
                         rounds=ROUNDS, log=print, runner=None, frozen=None, labels=None):
    return characterise_corners(kit, [corner], names, workers, build, percent, picoseconds,
                                rounds, log, runner, frozen, labels)[0]


def characterise_corners(kit, corners, names, workers, build, percent, picoseconds,
                         rounds=ROUNDS, log=print, runner=None, frozen=None, labels=None):
    """Libraries of several corners of one base, whose arcs refine their index together.

    With `frozen`, a written library, every arc takes that library's index and runs it alone.
    With `labels`, only the arcs so labelled are characterised and written. `names` is a list
    of cells, or a list for each corner by name.
    """
    from .ageing import write_netlists
    from .kit import load_index, read_areas

    started = time.time()
    build = Path(build)
    headers = {corner.name: kit.header(corner.name) for corner in corners}
    reference = read_cell(kit.spice, "sg13g2_inv_1")
    areas = read_areas(kit.lef)
    run_root = build / "run" / corners[0].name
    decks = 0

    def run(jobs, label):
        nonlocal decks
        decks += len(jobs)
        if runner is not None:
            return runner(jobs, label)
        return run_jobs(jobs, workers, run_root, kit, label, started)

    setups = {}
    for corner in corners:
        conventions = Conventions.from_header(headers[corner.name], corner)
        cells = names[corner.name] if isinstance(names, dict) else names
        netlists = write_netlists(kit, corner, cells, workers, build)
        setups[corner.name] = []
        for name in cells:
            setup = netlist_setup(kit, netlists[name], name, corner, conventions, reference)
            recognised = recognise_cell(setup.cell)
            setup.storage = sequential(recognised)
            setups[corner.name].append((setup, recognised))

    # inputs in every side state, three-state outputs in every state that disables them, ahead
    # of the arcs, whose decks take each output's own capacitance from these runs
    capacitance_jobs, capacitance_states_by_pin = [], {}
    for corner in corners:
        header = headers[corner.name]
        for setup, recognised in setups[corner.name]:
            pins = [(pin, logic.capacitance_states(setup.cell, pin)) for pin in setup.cell.inputs]
            pins += [(out, logic.disabled_states(recognised, out)) for out in recognised.three_state]
            for pin, states in pins:
                capacitance_states_by_pin[(setup.cell.name, pin, corner.name)] = states
                capacitance_jobs.append(capacitance_job(setup, pin, states, header.index_1[3],
                                                        load_index(header, setup.drive)[3]))
    capacitance_results = run(capacitance_jobs, "capacitance")
    own_loads(setups, capacitance_results, capacitance_states_by_pin)

    tasks = {corner.name: arc_tasks(setups[corner.name],
                                    lambda drive, c=corner: load_index(headers[c.name], drive))
             for corner in corners}
    net_load_index([task for corner_tasks in tasks.values() for task in corner_tasks],
                   {(setup.cell.name, out) for pairs in setups.values()
                    for setup, recognised in pairs for out in recognised.three_state})
    if labels is not None:
        known = {task.label for corner_tasks in tasks.values() for task in corner_tasks}
        unknown = sorted(set(labels) - known)
        if unknown:
            raise CheckError(f"no recognised arc {', '.join(unknown)} in the cells given")
        tasks = {name: [task for task in corner_tasks if task.label in labels]
                 for name, corner_tasks in tasks.items()}
    if frozen is not None:
        take_frozen(tasks, frozen, log)
    every = [task for corner in corners for task in tasks[corner.name]]
    characterise_arcs(every, run, percent, picoseconds, rounds, log)
    releases = check_releases(every, run, percent, picoseconds)
    holds = enable_figures(every, run)
    constraints = characterise_constraints(setups, headers, run, log)

    return [assemble(corner, headers[corner.name], setups[corner.name], tasks[corner.name],
                     capacitance_results, capacitance_states_by_pin, areas, decks,
                     releases.get(corner.name, []), holds.get(corner.name, []),
                     constraints.get(corner.name, []))
            for corner in corners]


def assemble(corner, header, setups, tasks, capacitance_results, capacitance_states_by_pin, areas,
             decks, releases, holds, constraints=()):
    from .kit import load_index

    conventions = setups[0][0].conventions
    left_out = []

    def capacitance(cell, pin):
        outcome = capacitance_results[(cell.name, pin, corner.name)]
        if isinstance(outcome, Exception):
            left_out.append((f"agedlib:capacitance:{cell.name}/{pin}/{corner.name}",
                             f"simulation failed, {outcome}"))
            return None
        per_state = capacitance_values(capacitance_states_by_pin[(cell.name, pin, corner.name)],
                                       outcome, conventions.vdd)
        try:
            return pin_capacitance(per_state)
        except ArcMiss as error:
            left_out.append((f"agedlib:capacitance:{cell.name}/{pin}/{corner.name}", str(error)))
            return None

    views = []
    for setup, recognised in setups:
        cell = setup.cell
        storage = setup.storage
        checks, missed = constraint_groups([c for c in constraints
                                            if c.constraint.cell == cell.name])
        left_out += missed
        pins = []
        for pin in cell.inputs:
            found = capacitance(cell, pin)
            if found:
                mean, rise, fall = found
                pins.append(Pin(pin, "input", capacitance=mean, rise_capacitance=rise,
                                fall_capacitance=fall, max_transition=conventions.slews[-1],
                                clock=storage is not None and pin == storage.clock,
                                timing=checks.get(pin, [])))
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
            largest = max([load_index(header, setup.drive)[-1]]
                          + [t.index_2[-1] for t in tasks
                             if t.cell is cell and t.arc.pin == out and not t.miss])
            pins.append(Pin(out, "output", function=recognised.functions[out],
                            three_state=recognised.three_state.get(out), capacitance=mean,
                            rise_capacitance=rise, fall_capacitance=fall,
                            max_capacitance=largest, timing=groups))
        held = Storage(storage.kind, ("IQ", "IQN"), dict(storage.attributes)) if storage else None
        views.append(CellView(cell.name, areas[cell.name], pins, storage=held))
    return Characterisation(header, views, tasks, left_out, decks, releases, holds, corner,
                            [c for c in constraints])


def check_written_releases(kit, corner, library, build, workers, listed, percent, picoseconds):
    """Release tables of a written library against their re-simulation.

    A recognised release arc that the library lacks must be covered by `listed`, a function
    of its key on the list of unmet figures. Returns the comparisons and the arcs left out.
    """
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
        recognised = recognise_cell(setup.cell)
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
