from collections import namedtuple
from dataclasses import dataclass, field

from . import logic
from .clocked import CLOCKED, arc_instances, clocked_job, clocked_values
from .liberty import TABLES, Table, TimingGroup, bilinear
from .runner import (SETTLE_TOLERANCE, SOLVER, T_START, Job, Setup, SimulationError, fill, instance,
                     number, ramp, settle_time, side_sources)
from .three_state import disable_job, enable_job, three_state_values

ROUNDS = 6
TRIGGER = 0.8


@dataclass(frozen=True)
class ArcState:
    cell: str
    pin: str
    related: str
    side: tuple
    sense: str
    timing_type: str = "combinational"
    level: int | None = None
    corner: str = ""

    @property
    def when(self):
        return "&".join(p if v else "!" + p for p, v in self.side) or "always"

    @property
    def label(self):
        label = f"{self.cell}/{self.related}->{self.pin}/{self.when}"
        return label if self.timing_type == "combinational" else f"{label}/{self.timing_type}"

    @property
    def input_edge(self):
        return "rise" if self.sense == "positive" else "fall"

    @property
    def table_edge(self):
        """Edge of the tables that a three-state state fills.

        An enable drives the output to its level, so level 1 is a rise. A release from 1 to Z
        goes in the fall tables and one from 0 to Z in the rise tables.
        """
        if self.timing_type == "three_state_enable":
            return "rise" if self.level else "fall"
        if self.timing_type == "three_state_disable":
            return "fall" if self.level else "rise"
        raise ValueError(f"{self.label} has an edge for each input edge")


def ramp_sources(setup, slew):
    return (ramp("vrise", "rise", slew, setup.conventions),
            ramp("vfall", "fall", slew, setup.conventions))


def arc_job(setup, state, slews, load, solver=SOLVER, settle_scale=1.0, retry=True):
    """One deck for one arc state and one load, with a transient for each slew."""
    if state.timing_type in CLOCKED:
        return clocked_job(setup, state, slews, load, solver, settle_scale, retry)
    if state.timing_type == "three_state_enable":
        return enable_job(setup, state, slews, load, solver, settle_scale, retry)
    if state.timing_type == "three_state_disable":
        return disable_job(setup, state, slews, (load,), solver)
    cell, conventions = setup.cell, setup.conventions
    vdd = conventions.vdd
    settle = settle_time(load, setup.drive, setup.depth) * settle_scale
    sides = side_sources(state, vdd)
    first = "rise" if state.sense == "positive" else "fall"
    second = "fall" if first == "rise" else "rise"
    edges = (("rise", first), ("fall", second))

    lines, external = [], {}
    for in_edge, out_edge in edges:
        pins = {state.related: f"in_{in_edge}", state.pin: f"out_{in_edge}", cell.vdd: "vdd",
                cell.vss: "vss"}
        pins.update({p: f"side_{p}" for p, _ in state.side})
        lines.append(instance(cell, pins, in_edge))
        external[in_edge] = setup.external_load(state.pin, out_edge, load)
        lines.append(f"cload_{in_edge} out_{in_edge} 0 {number(external[in_edge])}p")

    runs, names, checks = [], [], []
    for j, slew in enumerate(slews):
        stop = T_START + conventions.ramp(slew) + settle
        runs += ramp_sources(setup, slew)
        runs.append(f"tran 1p {number(stop)}n 0 {number(solver.max_step(stop))}n")
        for in_edge, out_edge in edges:
            tag = f"{in_edge}_{j}"
            out = f"out_{in_edge}"
            level_in = conventions.input_threshold[in_edge] * vdd
            level_out = conventions.output_threshold[out_edge] * vdd
            low = conventions.slew_lower[out_edge] * vdd
            high = conventions.slew_upper[out_edge] * vdd
            first_level, second_level = (low, high) if out_edge == "rise" else (high, low)
            runs.append(f"meas tran d_{tag} trig v(in_{in_edge}) val={number(level_in)} "
                        f"{in_edge}=1 targ v({out}) val={number(level_out)} {out_edge}=1")
            runs.append(f"meas tran s_{tag} trig v({out}) val={number(first_level)} "
                        f"{out_edge}=1 targ v({out}) val={number(second_level)} {out_edge}=1")
            runs.append(f"meas tran v_{tag} find v({out}) at={number(stop - 0.001)}n")
            names += [f"d_{tag}", f"s_{tag}", f"v_{tag}"]
            checks.append((f"v_{tag}", vdd if out_edge == "rise" else 0.0, SETTLE_TOLERANCE * vdd))
        runs.append("destroy all")

    ramp = conventions.ramp(slews[0])
    deck = fill("arc.sp", cell=cell.name, related=state.related, pin=state.pin,
                when=state.when, load_pf=number(load),
                slews_ns=" ".join(number(s) for s in slews), model_lib=setup.model[0],
                model_section=setup.model[1], netlist=setup.netlist,
                temp=number(conventions.temp), options=solver.options(min(external.values()), vdd),
                vdd=number(vdd), side_sources=sides, t_start=f"{number(T_START)}n",
                t_end=f"{number(T_START + ramp)}n", instances="\n".join(lines),
                runs="\n".join(runs))
    longer = arc_job(setup, state, slews, load, solver, settle_scale * 2, False) if retry else None
    return Job("arc", (state, load, tuple(slews)), deck, names, checks, longer)


def arc_values(state, slews, load, values, conventions, setup=None):
    """Per (slew, load) point: output-edge keyed delay and slew in ns.

    A release run serves every load, so `load` is then the tuple of loads.
    """
    if state.timing_type in CLOCKED:
        return clocked_values(state, slews, load, values, conventions,
                              arc_instances(setup.storage, state))
    if state.timing_type != "combinational":
        loads = load if isinstance(load, tuple) else (load,)
        return three_state_values(state, slews, loads, values, conventions)
    first = "rise" if state.sense == "positive" else "fall"
    second = "fall" if first == "rise" else "rise"
    points = {}
    for j, slew in enumerate(slews):
        point = {}
        for in_edge, out_edge in (("rise", first), ("fall", second)):
            point[f"cell_{out_edge}"] = values[f"d_{in_edge}_{j}"] * 1e9
            point[f"{out_edge}_transition"] = values[f"s_{in_edge}_{j}"] * 1e9 / conventions.derate
        points[(slew, load)] = point
    return points


# grids and refinement

Miss = namedtuple("Miss", "slew_interval load_interval kind error bound slew load run centre_split",
                  defaults=(None,))


def middle(a, b):
    return round((a + b) / 2, 9)


def midpoints(index):
    return [middle(a, b) for a, b in zip(index, index[1:])]


def lattice(index):
    return sorted(set(index) | set(midpoints(index)))


def slowest(points_by_state):
    """Default group: at each point the largest delay and the largest slew over the states.

    The slew is not taken from the slowest state, because the slowest state can change from
    one point to the next and its slew then jumps, which no index can follow.
    """
    merged = {}
    for state_points in points_by_state:
        for key, point in state_points.items():
            best = merged.setdefault(key, {})
            for kind, value in point.items():
                if kind not in best or value > best[kind]:
                    best[kind] = value
    return merged


def bound(value, percent, picoseconds):
    return max(abs(value) * percent / 100, picoseconds / 1000)


def misses(index_1, index_2, points, percent, picoseconds, trigger=TRIGGER):
    """Lattice points off the index where bilinear interpolation misses the run.

    An interval is None on the axis where the point lies on the index.
    """
    found = []
    for kind in kinds(points):
        table = [[points[(s, l)][kind] for l in index_2] for s in index_1]
        for slew in lattice(index_1):
            for load in lattice(index_2):
                if slew in index_1 and load in index_2:
                    continue
                run = points[(slew, load)][kind]
                error = abs(bilinear(index_1, index_2, table, slew, load) - run)
                limit = trigger * bound(run, percent, picoseconds)
                if error > limit:
                    i = None if slew in index_1 else interval(index_1, slew)
                    j = None if load in index_2 else interval(index_2, load)
                    centre = None
                    if i is not None and j is not None:
                        centre = centre_split(index_1, index_2, points, kind, i, j, run, limit)
                    found.append(Miss(i, j, kind, error, limit / trigger, slew, load, run, centre))
    return found


def centre_split(index_1, index_2, points, kind, i, j, run, limit):
    """Axes to split for a miss at the centre of a square.

    A load split would place the square's load midpoints on the index, so it serves when
    interpolating between them along the slew axis meets the run, and likewise for slew.
    """
    slew, load = middle(index_1[i], index_1[i + 1]), middle(index_2[j], index_2[j + 1])
    along_slew = (points[(index_1[i], load)][kind] + points[(index_1[i + 1], load)][kind]) / 2
    along_load = (points[(slew, index_2[j])][kind] + points[(slew, index_2[j + 1])][kind]) / 2
    load_serves = abs(along_slew - run) <= limit
    slew_serves = abs(along_load - run) <= limit
    if load_serves and slew_serves:
        return (i, None) if abs(along_load - run) < abs(along_slew - run) else (None, j)
    if load_serves:
        return None, j
    if slew_serves:
        return i, None
    return i, j


def interval(index, value):
    for i, (a, b) in enumerate(zip(index, index[1:])):
        if a < value < b:
            return i
    raise ValueError(f"{value} lies in no interval of {index}")


def split(index_1, index_2, found):
    slews = set(index_1)
    loads = set(index_2)
    for miss in found:
        i, j = miss.slew_interval, miss.load_interval
        if i is not None and j is not None:
            i, j = miss.centre_split
        if i is not None:
            slews.add(middle(index_1[i], index_1[i + 1]))
        if j is not None:
            loads.add(middle(index_2[j], index_2[j + 1]))
    return sorted(slews), sorted(loads)


def arc_states(cell_name, arc, corner=""):
    return [ArcState(cell_name, arc.pin, arc.related_pin, s.side, s.sense, arc.timing_type,
                     s.level, corner) for s in arc.states]


def arc_label(cell_name, arc):
    return group_label(cell_name, arc.related_pin, arc.pin, arc.timing_type)


def group_label(cell_name, related_pin, pin, timing_type):
    label = f"{cell_name}/{related_pin}-{pin}"
    return label if timing_type == "combinational" else f"{label}/{timing_type}"


@dataclass
class ArcTask:
    setup: Setup
    arc: object
    states: list
    index_1: list
    index_2: list
    cache: dict = field(default_factory=dict)
    rounds: int = 0
    miss: str | None = None
    done: bool = False
    frozen: bool = False          # runs its index alone, without the lattice or refinement

    @property
    def cell(self):
        return self.setup.cell

    @property
    def label(self):
        return arc_label(self.cell.name, self.arc)


def arc_tasks(setups, kit_loads):
    tasks = []
    for setup, recognised in setups:
        for arc in recognised.arcs:
            states = arc_states(setup.cell.name, arc, setup.corner)
            tasks.append(ArcTask(setup, arc, states, list(setup.conventions.slews),
                                 kit_loads(setup.drive), {state: {} for state in states}))
    return tasks


def point_jobs(task, solver=SOLVER):
    """Decks for the lattice points not run yet, one for each state and load. A frozen task
    runs the points of its index alone."""
    points = (lambda index: list(index)) if task.frozen else lattice
    jobs = []
    for state in task.states:
        if state.timing_type == "three_state_disable":
            loads = points(task.index_2)
            slews = [s for s in points(task.index_1)
                     if any((s, load) not in task.cache[state] for load in loads)]
            if slews:
                jobs.append(disable_job(task.setup, state, slews, loads, solver))
            continue
        slews_by_load = {}
        for load in points(task.index_2):
            slews = [s for s in points(task.index_1) if (s, load) not in task.cache[state]]
            if slews:
                slews_by_load[load] = slews
        jobs += [arc_job(task.setup, state, slews, load, solver)
                 for load, slews in slews_by_load.items()]
    return jobs


def characterise_arcs(tasks, runner, percent, picoseconds, rounds=ROUNDS, log=print):
    for round_number in range(rounds + 1):
        active = [t for t in tasks if not t.done]
        if not active:
            break
        jobs = []
        for task in active:
            try:
                jobs += point_jobs(task)
            except SimulationError as error:
                task.miss, task.done = f"no deck, {error}", True
        active = [t for t in active if not t.done]
        log(f"round {round_number}: {len(active)} arcs, {len(jobs)} decks")
        results = runner(jobs, f"round {round_number}")
        by_state = {}
        for job in jobs:
            state, load, slews = job.key
            by_state.setdefault(state, []).append((load, slews, results[job.key]))
        for task in active:
            failed = None
            for state in task.states:
                for load, slews, outcome in by_state.get(state, []):
                    where = (f"load {load:g} pF" if not isinstance(load, tuple)
                             else f"loads {load[0]:g} to {load[-1]:g} pF")
                    if not isinstance(outcome, Exception):
                        try:
                            task.cache[state].update(arc_values(state, slews, load, outcome,
                                                                task.setup.conventions,
                                                                task.setup))
                            continue
                        except SimulationError as error:
                            outcome = error
                    failed = failed or f"{state.label} {where}: {outcome}"
            if failed:
                task.miss, task.done = f"simulation failed, {failed}", True
            elif task.frozen:
                task.done = True

        # the corners of one arc share its index, so an interval splits where any of them misses
        joint = {}
        for task in active:
            if not task.done:
                joint.setdefault(task.label, []).append(task)
        for members in joint.values():
            found = {id(task): task_misses(task, percent, picoseconds) for task in members}
            union = [miss for task in members for miss in found[id(task)]]
            for task in members:
                own = found[id(task)]
                if not union:
                    task.done = True
                elif round_number == rounds:
                    task.done = True
                    if own:
                        worst = max(own, key=lambda m: m.error / m.bound)
                        task.miss = (f"interpolation misses after {rounds} rounds: {worst.kind} "
                                     f"at {worst.slew:g} ns, {worst.load:g} pF off by "
                                     f"{worst.error * 1000:.2f} ps "
                                     f"({100 * worst.error / abs(worst.run):.2f} %)")
                else:
                    task.index_1, task.index_2 = split(task.index_1, task.index_2, union)
                    task.rounds += 1
    return tasks


def task_misses(task, percent, picoseconds):
    per_state = [task.cache[state] for state in task.states]
    groups = per_state + ([slowest(per_state)] if len(per_state) > 1 else [])
    found = []
    for points in groups:
        found += misses(task.index_1, task.index_2, points, percent, picoseconds)
    return found


def kinds(points):
    """Table kinds that every point holds: all four for a combinational arc, two for a
    three-state state, which has one output edge."""
    held = [set(point) for point in points.values()]
    return [kind for kind in TABLES if all(kind in h for h in held)]


def tables(index_1, index_2, points):
    return {kind: Table(list(index_1), list(index_2),
                        [[points[(s, l)][kind] for l in index_2] for s in index_1])
            for kind in kinds(points)}


def timing_groups(task):
    per_state = [task.cache[state] for state in task.states]
    groups = []
    if task.arc.timing_type not in CLOCKED and any(state.side for state in task.states):
        for state, points in zip(task.states, per_state):
            side = logic.State(state.side, state.sense)
            groups.append(TimingGroup(task.arc.related_pin, f"{state.sense}_unate",
                                      task.arc.timing_type, side.when, side.sdf_cond,
                                      **tables(task.index_1, task.index_2, points)))
    merged = slowest(per_state) if len(per_state) > 1 else per_state[0]
    groups.append(TimingGroup(task.arc.related_pin, task.arc.timing_sense, task.arc.timing_type,
                              **tables(task.index_1, task.index_2, merged)))
    return groups
