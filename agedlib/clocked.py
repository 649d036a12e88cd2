import itertools
from dataclasses import dataclass, field, replace

from .liberty import Table, TimingGroup
from .logic import Arc, LogicError, State, recognise
from .runner import SOLVER, T_START, Job, fill, instance, number, settle_time
from .sequential import recognise_sequential, settle

CLOCKED = ("rising_edge", "falling_edge", "clear", "preset")
PUSHOUT = 0.10
EXCURSION = 0.10
BRACKET = 1.0
WIDEN = 2.0
HALVINGS = 11
LONG_SETUP = 1.0
CLEAR = 1.0
WRITE_WIDTH = 1.0
GAP = 0.5
PROBE_OPTIONS = "reltol=1e-4 trtol=0.1"
PROBE_STEP = 0.02
INTERPOLATION_PERCENT = 5.0
INTERPOLATION_PICOSECONDS = 2.0


class SearchError(Exception):
    pass


@dataclass
class SequentialLogic:
    """Recognised sequential cell in the shape that characterisation takes from a
    combinational one."""
    cell: object
    storage: object
    functions: dict
    arcs: list
    three_state: dict = field(default_factory=dict)


def recognise_cell(cell):
    try:
        return recognise(cell)
    except LogicError as error:
        if "holds state" not in str(error):
            raise
    storage = recognise_sequential(cell)
    return SequentialLogic(cell, storage, storage.functions, sequential_arcs(storage))


def sequential(recognised):
    return getattr(recognised, "storage", None)


# levels of one instance

def idle_side(storage):
    """Clear and preset at their inactive levels."""
    return [(forcing[0], 1 - forcing[1]) for forcing in (storage.clear, storage.preset)
            if forcing]


def data_settings(storage, pin=None):
    """Levels of the data pins with which the captured value follows `pin`, or any that
    capture each value, as {captured IQ: levels}."""
    pins = storage.data
    found = {}
    for levels in itertools.product((0, 1), repeat=len(pins)):
        setting = dict(zip(pins, levels))
        captured = captured_iq(storage, setting)
        if pin is None:
            found.setdefault(captured, setting)
            continue
        flipped = dict(setting, **{pin: 1 - setting[pin]})
        if captured_iq(storage, flipped) != captured:
            return {captured: setting, 1 - captured: flipped}
    if len(found) < 2 and pin is None:
        raise LogicError(f"{storage.cell.name}: the data pins capture one value only")
    if pin is not None:
        raise LogicError(f"{storage.cell.name}: {pin} never changes the captured value")
    return found


def captured_iq(storage, setting):
    from .recognition import Expression

    key = "next_state" if storage.kind == "ff" else "data_in"
    return Expression(storage.attributes[key])(setting)


def initial_values(storage, vector, iq):
    """Settled node levels of a vector that hold `iq`, the storage nets consistent."""
    cell = storage.cell
    for levels in itertools.product((0, 1), repeat=len(storage.nodes)):
        held = dict(zip(storage.nodes, levels))
        try:
            values = settle(cell, vector, held)
        except LogicError:
            continue
        if storage.iq(values) == iq and all(values[n] == held[n] for n in storage.nodes):
            return values
    raise LogicError(f"{cell.name}: no state holds IQ = {iq} at {vector}")


def output_level(storage, out, vector, iq):
    from .recognition import Expression

    levels = dict(vector, IQ=iq, IQN=1 - iq)
    return Expression(storage.functions[out])(levels)


# arcs

def ordered(cell, pairs):
    return tuple(sorted(pairs, key=lambda pair: cell.inputs.index(pair[0])))


def sequential_arcs(storage):
    cell = storage.cell
    arcs = []
    side = tuple(idle_side(storage))
    edge = "rising_edge" if storage.clock_level else "falling_edge"
    for out in cell.outputs:
        if storage.kind == "latch":
            for pin in storage.data:
                try:
                    settings = data_settings(storage, pin)
                except LogicError:
                    continue
                rest = [(p, v) for p, v in settings[0].items() if p != pin]
                full = ordered(cell, list(side) + [(storage.clock, storage.clock_level)] + rest)
                high = next(setting for setting in settings.values() if setting[pin] == 1)
                rising = output_level(storage, out, dict(full), captured_iq(storage, high))
                arcs.append(Arc(out, pin, "combinational",
                                [State(full, "positive" if rising else "negative")]))
        arcs.append(Arc(out, storage.clock, edge, [State(side, "non")]))
        for forcing, forced_iq in ((storage.clear, 0), (storage.preset, 1)):
            if not forcing:
                continue
            pin, active = forcing
            level = output_level(storage, out, {}, forced_iq)
            sense = "positive" if level == active else "negative"
            others = [p for p in side if p[0] != pin]
            free = [p for p in cell.inputs if p != pin and p not in dict(others)]

            # every state of the clock and the data, whose slowest the table holds
            states = [State(ordered(cell, others + list(zip(free, levels))), sense)
                      for levels in itertools.product((0, 1), repeat=len(free))]
            arcs.append(Arc(out, pin, "preset" if level else "clear", states))
    return arcs


def edge_of(level):
    return "rise" if level else "fall"


@dataclass(frozen=True)
class Instance:
    """One instance: static levels, the storage state, the output edge it must show."""
    tag: str
    levels: tuple
    iq: int
    out_edge: str
    before: tuple = ()            # data levels until the data edge that precedes the clock


def arc_instances(storage, state):
    """Instances of a clocked arc state: one per output edge."""
    cell = storage.cell
    static = dict(state.side)
    if state.timing_type in ("rising_edge", "falling_edge"):
        found = []
        for captured, setting in sorted(data_settings(storage).items()):
            levels = dict(static, **setting)
            before = output_level(storage, state.pin, levels, 1 - captured)
            after = output_level(storage, state.pin, levels, captured)
            if before != after:
                old = data_settings(storage)[1 - captured]
                changed = tuple(sorted((p, v) for p, v in old.items() if setting[p] != v))
                found.append(Instance(edge_of(after), tuple(sorted(levels.items())),
                                      1 - captured, edge_of(after), changed))
        return found
    forcing = forcing_of(storage, state.related)
    forced = 0 if forcing == storage.clear else 1
    levels = dict(static)
    after = output_level(storage, state.pin, levels, forced)
    return [Instance(edge_of(after), tuple(sorted(levels.items())), 1 - forced, edge_of(after))]


def forcing_of(storage, pin):
    return storage.clear if storage.clear and storage.clear[0] == pin else storage.preset


def opening_idle(storage):
    """Clock level at which the last storage net holds: before the capturing edge of a
    flip-flop, and while a latch is closed."""
    return 1 - storage.clock_level


# sources

def merge_ramps(points):
    """Points in time order, where a ramp that starts before the previous one ends meets it at
    the crossing of the two lines."""
    merged = [points[0]]
    for index in range(1, len(points), 2):
        start, end = points[index], points[index + 1]
        if len(merged) >= 2 and start[0] < merged[-1][0]:
            (a0, a1), (b0, b1) = merged[-2], merged[-1]
            previous_rate = (b1 - a1) / (b0 - a0)
            rate = (end[1] - start[1]) / (end[0] - start[0])
            crossing = (start[1] - a1 + previous_rate * a0 - rate * start[0]) / (previous_rate - rate)
            if crossing <= a0:
                merged.pop()
                continue
            value = a1 + previous_rate * (crossing - a0)
            merged[-1] = (crossing, value)
            merged.append(end)
            continue
        merged.append(start)
        merged.append(end)
    return merged


def nodesets(storage, name, vector, iq):
    values = initial_values(storage, vector, iq)
    vdd_level = {0: "0", 1: "{vdd}"}
    lines = []
    for net in sorted(n for n in storage.cell.nodes
                      if n not in (storage.cell.vdd, storage.cell.vss)
                      and n not in storage.cell.ports and values.get(n) in (0, 1)):
        lines.append(f"v(x{name}.{net})={vdd_level[values[net]]}")
    return lines


def nodeset_lines(entries, vdd):
    if not entries:
        return ""
    text = " ".join(entries).replace("{vdd}", number(vdd))
    return f".nodeset {text}"


# clocked arc decks

def clocked_job(setup, state, slews, load, solver=SOLVER, settle_scale=1.0, retry=True):
    """One deck for a clocked arc and one load: an instance per output edge, each with its own
    data levels and stored value, and a transient for each slew of the related pin."""
    storage, conventions = setup.storage, setup.conventions
    cell, vdd = setup.cell, conventions.vdd
    settle = settle_time(load, setup.drive, setup.depth) * settle_scale
    members = arc_instances(storage, state)
    if state.timing_type in ("rising_edge", "falling_edge"):
        start_level = opening_idle(storage)
    else:
        start_level = 1 - forcing_of(storage, state.related)[1]
    in_edge = "rise" if start_level == 0 else "fall"

    # the data of an edge arc change LONG_SETUP before the clock, as they do in use, so that
    # the nets between off devices start from the charge that the change leaves
    data_slew = conventions.slews[0]
    data_time = T_START + conventions.input_threshold["rise"] * conventions.ramp(data_slew)
    clock_time = data_time + LONG_SETUP if any(m.before for m in members) else T_START

    lines, sets, sources = [], [], []
    for member in members:
        levels = dict(member.levels)
        pins = {state.related: "related", state.pin: f"out_{member.tag}", cell.vdd: "vdd",
                cell.vss: "vss"}
        for pin, level in levels.items():
            if pin != state.related:
                pins[pin] = "vdd" if level else "vss"
        for pin, level in member.before:
            node = f"data_{member.tag}_{pin.lower()}"
            pins[pin] = node
            sources.append(f"v{node} {node} 0 pwl({pwl_text(level, [(data_time, data_slew)], conventions)})")
        for out in cell.outputs:
            pins.setdefault(out, f"open_{member.tag}_{out}")
        lines.append(instance(cell, pins, member.tag))
        lines.append(f"cload_{member.tag} out_{member.tag} 0 {number(load)}p")
        vector = dict(levels, **dict(member.before), **{state.related: start_level})
        sets += nodesets(storage, member.tag, vector, member.iq)
    sources.append(f"vrelated related 0 pwl(0 {number(start_level * vdd)})")

    runs, names, checks = [], [], []
    for j, slew in enumerate(slews):
        full = conventions.ramp(slew, in_edge)
        edge_time = max(clock_time, T_START + conventions.input_threshold[in_edge] * full)
        stop = edge_time + (1 - conventions.input_threshold[in_edge]) * full + settle
        runs.append(f"alter @vrelated[pwl] = [ {pwl_text(start_level, [(edge_time, slew)], conventions)} ]")
        runs.append(f"tran 1p {number(stop)}n 0 {number(solver.max_step(stop))}n")
        for member in members:
            out_edge = member.out_edge
            tag = f"{member.tag}_{j}"
            out = f"out_{member.tag}"
            level_in = conventions.input_threshold[in_edge] * vdd
            level_out = conventions.output_threshold[out_edge] * vdd
            low = conventions.slew_lower[out_edge] * vdd
            high = conventions.slew_upper[out_edge] * vdd
            first, second = (low, high) if out_edge == "rise" else (high, low)
            start_out = 0.0 if out_edge == "rise" else vdd
            final = vdd if out_edge == "rise" else 0.0
            runs.append(f"meas tran i_{tag} find v({out}) at={number(T_START * 0.5)}n")
            runs.append(f"meas tran d_{tag} trig v(related) val={number(level_in)} {in_edge}=1 "
                        f"targ v({out}) val={number(level_out)} {out_edge}=1")
            runs.append(f"meas tran s_{tag} trig v({out}) val={number(first)} {out_edge}=1 "
                        f"targ v({out}) val={number(second)} {out_edge}=1")
            runs.append(f"meas tran v_{tag} find v({out}) at={number(stop - 0.001)}n")
            names += [f"i_{tag}", f"d_{tag}", f"s_{tag}", f"v_{tag}"]
            checks.append((f"i_{tag}", start_out, EXCURSION * vdd))
            checks.append((f"v_{tag}", final, 0.02 * vdd))
        runs.append("destroy all")

    deck = fill("clocked.sp", kind=state.timing_type, cell=cell.name, related=state.related,
                pin=state.pin, detail=f"load {number(load)} pF slews "
                                      + " ".join(number(s) for s in slews) + " ns",
                model_lib=setup.model[0], model_section=setup.model[1], netlist=setup.netlist,
                temp=number(conventions.temp), options=solver.options(load, vdd),
                vdd=number(vdd), sources="\n".join(sources), instances="\n".join(lines),
                nodesets=nodeset_lines(sets, vdd), runs="\n".join(runs))
    longer = clocked_job(setup, state, slews, load, solver, settle_scale * 2, False) if retry else None
    return Job("arc", (state, load, tuple(slews)), deck, names, checks, longer)


def pwl_text(level, edges, conventions):
    return " ".join(f"{number(t)}n {number(v * conventions.vdd)}"
                    for t, v in merge_ramps(ramp_points(level, edges, conventions)))


def ramp_points(level, edges, conventions):
    points = [(0.0, level)]
    current = level
    for time, slew in edges:
        edge = "rise" if current == 0 else "fall"
        full = conventions.ramp(slew, edge)
        start = time - conventions.input_threshold[edge] * full
        points.append((start, current))
        points.append((start + full, 1 - current))
        current = 1 - current
    return points


def clocked_values(state, slews, load, values, conventions, members):
    points = {}
    for j, slew in enumerate(slews):
        point = {}
        for member in members:
            tag = f"{member.tag}_{j}"
            point[f"cell_{member.out_edge}"] = values[f"d_{tag}"] * 1e9
            point[f"{member.out_edge}_transition"] = values[f"s_{tag}"] * 1e9 / conventions.derate
        points[(slew, load)] = point
    return points


# constraints

@dataclass(frozen=True)
class Constraint:
    cell: str
    pin: str                      # constrained pin
    related: str                  # clock, or the pin itself for a pulse width
    timing_type: str
    edge: str                     # constrained pin's edge, or the first edge of the pulse
    judge: str                    # pushout or held
    corner: str = ""

    @property
    def table(self):
        return f"{self.edge}_constraint"

    @property
    def label(self):
        return f"{self.cell}/{self.related}-{self.pin}/{self.timing_type}"


def constraints_of(storage, corner=""):
    cell, clock, level = storage.cell.name, storage.clock, storage.clock_level
    found = []
    if storage.kind == "ff":
        suffix = "rising" if level else "falling"
        for pin in storage.data:
            for edge in ("rise", "fall"):
                found.append(Constraint(cell, pin, clock, f"setup_{suffix}", edge, "pushout", corner))
                found.append(Constraint(cell, pin, clock, f"hold_{suffix}", edge, "pushout", corner))
        for forcing in (storage.clear, storage.preset):
            if forcing:
                pin, active = forcing
                release = edge_of(1 - active)
                found.append(Constraint(cell, pin, clock, f"recovery_{suffix}", release, "pushout",
                                        corner))
                found.append(Constraint(cell, pin, clock, f"removal_{suffix}", release, "held",
                                        corner))
        for edge in ("rise", "fall"):
            found.append(Constraint(cell, clock, clock, "min_pulse_width", edge, "pushout", corner))
        for forcing in (storage.clear, storage.preset):
            if forcing:
                pin, active = forcing
                found.append(Constraint(cell, pin, pin, "min_pulse_width", edge_of(active),
                                        "pushout", corner))
        return found
    suffix = "falling" if level else "rising"
    for pin in storage.data:
        for edge in ("rise", "fall"):
            found.append(Constraint(cell, pin, clock, f"setup_{suffix}", edge, "pushout", corner))
            found.append(Constraint(cell, pin, clock, f"hold_{suffix}", edge, "held", corner))
    found.append(Constraint(cell, clock, clock, "min_pulse_width", edge_of(level), "pushout",
                            corner))
    return found


@dataclass
class Event:
    """One run of a constraint: pins with their start level and 50 % edge times, the stored
    value, and what judges it."""
    start: dict                   # pin -> level at the start
    edges: dict                   # pin -> [(time ns, slew ns)]
    iq: int
    out: str
    out_start: int
    target: int                   # output level of a pass
    trigger: tuple | None         # (pin, edge) whose first crossing starts the delay


def variants(storage, constraint):
    """Side settings that a constraint is searched in, the table taking the largest: a clock
    pulse for each captured value, a clear or preset pulse at each clock level."""
    if constraint.timing_type != "min_pulse_width":
        return [()]
    if constraint.pin == storage.clock:
        return [(("new", 0),), (("new", 1),)]
    return [(("clock", 0),), (("clock", 1),)]


def event(storage, constraint, constrained_slew, related_slew, offset, variant=()):
    """The run of `constraint` at `offset` ns, the offset growing toward a pass."""
    clock, level = storage.clock, storage.clock_level
    out = storage.cell.outputs[0]
    base = dict(idle_side(storage))
    kind = constraint.timing_type.split("_")[0]
    pin = constraint.pin

    def level_of(setting, iq):
        return output_level(storage, out, setting, iq)

    if constraint.timing_type == "min_pulse_width":
        edges = {pin: [(0.0, constrained_slew), (offset, constrained_slew)]}
        first = 1 if constraint.edge == "rise" else 0
        chosen = dict(variant)
        if pin == clock:
            settings = data_settings(storage)
            new = chosen.get("new", 1)
            start = dict(base, **settings[new], **{clock: 1 - first})
            if storage.kind == "latch":
                start[clock] = 1 - level
            return Event(start, edges, 1 - new, out, level_of(start, 1 - new),
                         level_of(start, new), (clock, edge_of(level)))
        forcing = forcing_of(storage, pin)
        forced = 0 if forcing == storage.clear else 1
        start = dict(base, **data_settings(storage)[1 - forced])
        start.update({clock: chosen.get("clock", 1 - level), pin: 1 - first})
        return Event(start, edges, 1 - forced, out, level_of(start, 1 - forced),
                     level_of(start, forced), (pin, edge_of(first)))

    if kind in ("recovery", "removal"):
        forcing = forcing_of(storage, pin)
        forced = 0 if forcing == storage.clear else 1
        start = dict(base, **data_settings(storage)[1 - forced])
        start.update({clock: 1 - level, pin: forcing[1]})
        time = -offset if kind == "recovery" else offset
        edges = {clock: [(0.0, related_slew)], pin: [(time, constrained_slew)]}
        held = level_of(start, forced)
        if kind == "recovery":
            return Event(start, edges, forced, out, held, level_of(start, 1 - forced),
                         (clock, edge_of(level)))
        return Event(start, edges, forced, out, held, held, None)

    settings = data_settings(storage, pin)
    v = 1 if constraint.edge == "rise" else 0
    old = next(s for s in settings.values() if s[pin] == 1 - v)
    new = next(s for s in settings.values() if s[pin] == v)
    old_iq, new_iq = captured_iq(storage, old), captured_iq(storage, new)
    time = -offset if kind == "setup" else offset
    if storage.kind == "ff":
        edges = {clock: [(0.0, related_slew)], pin: [(time, constrained_slew)]}
        start = dict(base, **old, **{clock: 1 - level})
        if kind == "setup":
            return Event(start, edges, old_iq, out, level_of(start, old_iq),
                         level_of(start, new_iq), (clock, edge_of(level)))
        return Event(start, edges, 1 - old_iq, out, level_of(start, 1 - old_iq),
                     level_of(start, old_iq), (clock, edge_of(level)))
    edges = {clock: [(0.0, related_slew)], pin: [(time, constrained_slew)]}
    start = dict(base, **old, **{clock: level})
    if kind == "setup":
        return Event(start, edges, old_iq, out, level_of(start, old_iq), level_of(start, new_iq),
                     (pin, constraint.edge))
    held = level_of(start, old_iq)
    return Event(start, edges, old_iq, out, held, held, None)


def ramp_span(conventions, start, edges):
    """Time at which the earliest ramp begins and a time by which every ramp has ended."""
    starts, ends = [], []
    for pin, times in edges.items():
        current = start[pin]
        for time, slew in times:
            edge = edge_of(1 - current)
            full = conventions.ramp(slew, edge)
            starts.append(time - conventions.input_threshold[edge] * full)
            ends.append(time + full)
            current = 1 - current
    return min(starts), max(ends)


def written_first(storage, conventions, happening, pulse_slew):
    """A flip-flop run whose stored value a clock pulse writes ahead of the event, and the time
    from which the run is judged.

    From the operating point with the clock stopped, nets of the clocked feedback stacks float
    to levels that no running clock leaves them at, and a slow data edge then captures
    otherwise. The data take the levels that capture the stored value for the pulse and move
    to the event's levels after it, and a forcing input that is active at the start holds
    the data where they are.
    """
    clock, th = storage.clock, conventions.input_threshold
    start, edges = dict(happening.start), {pin: list(times) for pin, times in happening.edges.items()}
    watch = ramp_span(conventions, start, edges)[0] - GAP
    forced = any(forcing and start[forcing[0]] == forcing[1]
                 for forcing in (storage.clear, storage.preset))
    write = dict(start) if forced else dict(start, **data_settings(storage)[happening.iq])

    end = watch
    fast = conventions.slews[0]
    for pin in storage.data:
        if write[pin] != start[pin]:
            edge = edge_of(start[pin])
            full = conventions.ramp(fast, edge)
            edges[pin] = [(watch - (1 - th[edge]) * full, fast)] + edges.get(pin, [])
            end = min(end, watch - full - GAP)

    level = start[clock]
    back, away = edge_of(level), edge_of(1 - level)
    second = end - (1 - th[back]) * conventions.ramp(pulse_slew, back)
    first = second - conventions.ramp(pulse_slew, away) - WRITE_WIDTH
    edges[clock] = [(first, pulse_slew), (second, pulse_slew)] + edges.get(clock, [])
    return replace(happening, start=write, edges=edges), watch


def probe_job(setup, constraint, constrained_slew, related_slew, offset, key, variant=()):
    storage, conventions = setup.storage, setup.conventions
    cell, vdd = setup.cell, conventions.vdd
    happening = event(storage, constraint, constrained_slew, related_slew, offset, variant)
    watch = None
    if storage.kind == "ff":
        pulse_slew = related_slew if constraint.related == storage.clock else conventions.slews[0]
        happening, watch = written_first(storage, conventions, happening, pulse_slew)

    # shift every edge so that the earliest ramp starts at T_START
    earliest, latest = ramp_span(conventions, happening.start, happening.edges)
    shift = T_START - earliest
    judged = T_START if watch is None else watch + shift
    load = conventions.loads[0]
    stop = latest + shift + settle_time(load, setup.drive, setup.depth)

    sources, pins = [], {cell.vdd: "vdd", cell.vss: "vss"}
    for pin in cell.inputs:
        level = happening.start[pin]
        if pin in happening.edges:
            edges = [(time + shift, slew) for time, slew in happening.edges[pin]]
            sources.append(f"v{pin.lower()} in_{pin.lower()} 0 pwl({pwl_text(level, edges, conventions)})")
            pins[pin] = f"in_{pin.lower()}"
        else:
            pins[pin] = "vdd" if level else "vss"
    for out in cell.outputs:
        pins[out] = "out" if out == happening.out else f"open_{out}"
    lines = [instance(cell, pins, "cell"), f"cload out 0 {number(load)}p"]
    sets = nodesets(storage, "cell", happening.start, happening.iq)

    level_out = {edge: conventions.output_threshold[edge] * vdd for edge in ("rise", "fall")}
    # trtol=0.1 and a 20 ps step keep the clock-to-output delay within 0.01 ps of trtol=0.01
    # at the arc decks' charge tolerance (sg13g2_dfrbpq_1 at 0.3294 ns), at 40 % of the cost
    runs = [f"tran 1p {number(stop)}n 0 {number(PROBE_STEP)}n",
            f"meas tran i find v(out) at={number(T_START * 0.5)}n",
            f"meas tran f find v(out) at={number(stop - 0.001)}n",
            f"meas tran hi max v(out) from={number(judged)}n to={number(stop - 0.001)}n",
            f"meas tran lo min v(out) from={number(judged)}n to={number(stop - 0.001)}n"]
    optional = []
    if happening.trigger:
        pin, edge = happening.trigger
        out_edge = edge_of(happening.target)
        level_in = conventions.input_threshold[edge] * vdd
        runs.append(f"meas tran d trig v(in_{pin.lower()}) val={number(level_in)} "
                    f"td={number(judged)}n {edge}=1 targ v(out) val={number(level_out[out_edge])} "
                    f"td={number(judged)}n {out_edge}=1")
        optional.append("d")
    deck = fill("clocked.sp", kind=constraint.timing_type, cell=cell.name,
                related=constraint.related, pin=constraint.pin,
                detail=(f"{constraint.edge} offset {number(offset)} ns slews "
                        f"{number(constrained_slew)} {number(related_slew)} ns"
                        + "".join(f" {name} {level}" for name, level in variant)),
                model_lib=setup.model[0], model_section=setup.model[1], netlist=setup.netlist,
                temp=number(conventions.temp), options=PROBE_OPTIONS, vdd=number(vdd),
                sources="\n".join(sources), instances="\n".join(lines),
                nodesets=nodeset_lines(sets, vdd), runs="\n".join(runs))
    out_start = output_level(storage, happening.out, happening.start, happening.iq)
    checks = [("i", out_start * vdd, EXCURSION * vdd)]
    job = Job("constraint", key, deck, ["i", "f", "hi", "lo"], checks, None, tuple(optional))
    return job, happening


def passes(happening, values, vdd, reference=None, pushout=PUSHOUT, excursion=EXCURSION):
    """Whether a run passes, and its delay. The reference delay is None for the run that
    sets it."""
    target = happening.target * vdd
    if happening.trigger is None:
        if happening.target:
            return values["lo"] >= vdd - excursion * vdd, None
        return values["hi"] <= excursion * vdd, None
    delay = values.get("d")
    if abs(values["f"] - target) > excursion * vdd or delay is None:
        return False, delay
    if reference is not None and delay > reference * (1 + pushout):
        return False, delay
    return True, delay


@dataclass
class Entry:
    setup: object
    constraint: Constraint
    constrained_slew: float
    related_slew: float
    low: float
    high: float
    halvings: int = HALVINGS
    variant: tuple = ()
    reference: float | None = None
    reference_offset: float | None = None   # a run apart from the bracket that sets the reference
    step: str = "ends"
    left: int = 0
    value: float | None = None
    error: str | None = None
    runs: int = 0

    @property
    def key(self):
        return (self.constraint, self.constrained_slew, self.related_slew, self.variant)

    @property
    def done(self):
        return self.value is not None or self.error is not None

    def where(self):
        return (f"{self.constraint.label} {self.constraint.table} at "
                f"{self.constrained_slew:g} ns and {self.related_slew:g} ns"
                + "".join(f", {name} {level}" for name, level in self.variant))

    def widened_low(self):
        """A pulse whose width is minus its ramp time leaves no pulse at all, so a pulse width
        widens to that."""
        if self.constraint.timing_type == "min_pulse_width":
            return -self.setup.conventions.ramp(self.constrained_slew)
        return self.low - WIDEN

    def offsets(self):
        if self.step == "ends":
            return [self.low, self.high] + ([self.reference_offset]
                                            if self.reference_offset is not None else [])
        if self.step == "widen high":
            return [self.high + WIDEN]
        if self.step == "widen low":
            return [self.widened_low()]
        return [round((self.low + self.high) / 2, 9)]


def reference_offset(constraint, conventions, constrained_slew, related_slew, high):
    """Offset of the run that sets a push-out reference, with the constrained edge clear of the
    related pin's whole ramp by CLEAR, or None where the bracket's passing end already is.

    A reference taken inside the related ramp is itself pushed out, and at a slow related
    ramp the delay grows so little with the offset that the 10 % point then moves far.
    """
    kind = constraint.timing_type.split("_")[0]
    if constraint.judge != "pushout" or kind not in ("setup", "hold", "recovery"):
        return None
    th = conventions.input_threshold
    related_edge = "rise" if constraint.timing_type.endswith("_rising") else "fall"
    related = conventions.ramp(related_slew, related_edge)
    constrained = conventions.ramp(constrained_slew, constraint.edge)
    if kind == "hold":
        clear = (1 - th[related_edge]) * related + th[constraint.edge] * constrained
    else:
        clear = th[related_edge] * related + (1 - th[constraint.edge]) * constrained
    offset = round(clear + CLEAR, 9)
    return offset if offset > high else None


def bracket(constraint, conventions, constrained_slew):
    if constraint.timing_type == "min_pulse_width":
        full = conventions.ramp(constrained_slew)
        return full - BRACKET, full + BRACKET
    return -BRACKET, BRACKET


def halvings_for(entry):
    """Halvings of a widened bracket: as many as its first, or more for a wider one."""
    first = entry.halvings
    while (entry.high - entry.low) / 2 ** first > BRACKET * 2 / 2 ** entry.halvings + 1e-12:
        first += 1
    return first


def take(entry, results, vdd):
    """Moves an entry on by the runs of its offsets."""
    outcomes = []
    for offset in entry.offsets():
        happening, outcome = results[offset]
        entry.runs += 1
        if isinstance(outcome, Exception):
            text = str(outcome)
            if "not settled: i" in text:
                text = (f"the operating point does not keep the stored value at net "
                        f"{entry.setup.storage.iq_node} ({text})")
            entry.error = f"{entry.where()}: run at {offset:g} ns failed, {text}"
            return
        outcomes.append((offset, happening, outcome))

    if entry.step == "ends":
        (_, low_event, low_values), (_, high_event, high_values) = outcomes[:2]
        if entry.reference_offset is None:
            high_pass, entry.reference = passes(high_event, high_values, vdd)
        else:
            _, reference_event, reference_values = outcomes[2]
            ok, entry.reference = passes(reference_event, reference_values, vdd)
            if not ok:
                entry.error = (f"{entry.where()}: the reference run at "
                               f"{entry.reference_offset:g} ns does not pass")
                return
            high_pass, _ = passes(high_event, high_values, vdd, entry.reference)
        low_pass, _ = passes(low_event, low_values, vdd, entry.reference)
        if high_pass and not low_pass:
            entry.step, entry.left = "halve", entry.halvings
        elif not high_pass:
            entry.step = "widen high"
        else:
            entry.step = "widen low"
    elif entry.step == "widen high":
        offset, happening, values = outcomes[0]
        if entry.reference_offset is None:
            ok, entry.reference = passes(happening, values, vdd)
        else:
            ok, _ = passes(happening, values, vdd, entry.reference)
        if not ok:
            entry.error = (f"{entry.where()}: no pass in [{entry.low:g}, {offset:g}] ns, "
                           "widened once")
            return
        entry.low, entry.high = entry.high, offset
        entry.step, entry.left = "halve", halvings_for(entry)
    elif entry.step == "widen low":
        offset, happening, values = outcomes[0]
        ok, _ = passes(happening, values, vdd, entry.reference)
        if ok:
            entry.error = (f"{entry.where()}: passes over all of [{offset:g}, {entry.high:g}] ns, "
                           "widened once")
            return
        entry.low, entry.high = offset, entry.low
        entry.step, entry.left = "halve", halvings_for(entry)
    else:
        offset, happening, values = outcomes[0]
        ok, _ = passes(happening, values, vdd, entry.reference)
        if ok:
            entry.high = offset
        else:
            entry.low = offset
        entry.left -= 1
    if entry.step == "halve" and entry.left == 0:
        entry.value = entry.high


def search(entries, run, label="constraints", log=print):
    """Bisection of every entry at once, a round of one run per open offset."""
    for round_number in itertools.count():
        active = [entry for entry in entries if not entry.done]
        if not active:
            return entries
        jobs, owners = [], []
        for entry in active:
            made = {}
            for offset in entry.offsets():
                key = (entry.setup.corner, *entry.key, offset)
                job, happening = probe_job(entry.setup, entry.constraint, entry.constrained_slew,
                                           entry.related_slew, offset, key, entry.variant)
                jobs.append(job)
                made[offset] = (happening, job.key)
            owners.append((entry, made))
        if round_number == 0:
            log(f"{label}: {len(active)} entries")
        results = run(jobs, f"{label} round {round_number}")
        for entry, made in owners:
            take(entry, {offset: (happening, results[key])
                         for offset, (happening, key) in made.items()},
                 entry.setup.conventions.vdd)


@dataclass
class ConstraintTable:
    constraint: Constraint
    table: Table | None = None
    check: object = None          # the entry between grid points
    miss: str | None = None

    def interpolated(self):
        return self.table.lookup(self.check.constrained_slew, self.check.related_slew)


def constraint_grid(header, constraint):
    if constraint.timing_type == "min_pulse_width":
        return list(header.mpw_index_1), None
    return list(header.constraint_index_1), list(header.constraint_index_2)


def between(index):
    return round((index[-2] + index[-1]) / 2, 9)


@dataclass
class Worst:
    """The largest of an entry's variants; an entry fails when any variant does."""
    entries: list

    @property
    def error(self):
        return next((entry.error for entry in self.entries if entry.error), None)

    @property
    def value(self):
        if self.error or any(entry.value is None for entry in self.entries):
            return None
        return max(entry.value for entry in self.entries)

    @property
    def constrained_slew(self):
        return self.entries[0].constrained_slew

    @property
    def related_slew(self):
        return self.entries[0].related_slew


def constraint_entries(setup, header, constraint, halvings=HALVINGS):
    """Grid entries of a constraint table and its entry between grid points, in the middle of
    the last interval of each axis, each with a search for every variant."""
    first, second = constraint_grid(header, constraint)
    points = [(x, y) for x in first for y in (second or [None])]
    check = (between(first), between(second) if second else None)
    found = []
    for x, y in points + [check]:
        low, high = bracket(constraint, setup.conventions, x)
        related = x if y is None else y
        far = reference_offset(constraint, setup.conventions, x, related, high)
        found.append(Worst([Entry(setup, constraint, x, related, low, high, halvings, variant,
                                  reference_offset=far)
                            for variant in variants(setup.storage, constraint)]))
    return found[:-1], found[-1]


def interpolation_miss(table, check, percent=INTERPOLATION_PERCENT,
                       picoseconds=INTERPOLATION_PICOSECONDS):
    """None, or the miss of a table's interpolation against the run between grid points."""
    interpolated = table.lookup(check.constrained_slew, check.related_slew)
    error = interpolated - check.value
    bound = max(abs(check.value) * percent / 100, picoseconds / 1000)
    if abs(error) <= bound:
        return None
    return (f"interpolation misses at {check.constrained_slew:g} ns and {check.related_slew:g} ns: "
            f"{interpolated * 1000:.1f} ps against {check.value * 1000:.1f} ps searched, "
            f"{error * 1000:+.1f} ps against {bound * 1000:.1f} ps")


def characterise_constraints(setups, headers, run, log=print):
    """Constraint tables of every sequential cell, by corner, each with its check between
    grid points."""
    owners, every = [], []
    for corner, members in setups.items():
        for setup, recognised in members:
            if setup.storage is None:
                continue
            for constraint in constraints_of(setup.storage, corner):
                grid, check = constraint_entries(setup, headers[corner], constraint)
                owners.append((corner, constraint, grid, check))
                every += [entry for point in grid + [check] for entry in point.entries]
    if not every:
        return {}
    search(every, run, "constraints", log)
    found = {}
    for corner, constraint, grid, check in owners:
        result = ConstraintTable(constraint, check=check)
        failed = [entry.error for entry in grid + [check] if entry.error]
        if failed:
            result.miss = f"search failed, {failed[0]}"
        else:
            first, second = constraint_grid(headers[corner], constraint)
            if second is None:
                result.table = Table(first, None, [[entry.value for entry in grid]])
            else:
                values = [[grid[i * len(second) + j].value for j in range(len(second))]
                          for i in range(len(first))]
                result.table = Table(first, second, values)
            result.miss = interpolation_miss(result.table, check)
        found.setdefault(corner, []).append(result)
    return found


def constraint_groups(results):
    """Timing groups of a cell's constraint tables by constrained pin; a group whose table
    missed is left out, with its key and reason."""
    groups, left_out = {}, []
    for result in results:
        constraint = result.constraint
        key = (constraint.pin, constraint.related, constraint.timing_type)
        if result.miss:
            left_out.append((f"agedlib:arc:{constraint.label}/{constraint.table}/"
                             f"{constraint.corner}", result.miss))
            groups[key] = None
            continue
        if key in groups and groups[key] is None:
            continue
        group = groups.setdefault(key, TimingGroup(constraint.related, None,
                                                   constraint.timing_type))
        setattr(group, constraint.table, result.table)
    by_pin = {}
    for (pin, _, _), group in groups.items():
        if group is not None:
            by_pin.setdefault(pin, []).append(group)
    return by_pin, left_out


def check_line(result):
    constraint, check = result.constraint, result.check
    where = (f"{constraint.label} {constraint.table} at {check.constrained_slew:g} ns and "
             f"{check.related_slew:g} ns")
    if check.value is None or result.table is None:
        return f"{where}: {result.miss}"
    interpolated = result.interpolated()
    error = interpolated - check.value
    bound = max(abs(check.value) * INTERPOLATION_PERCENT / 100, INTERPOLATION_PICOSECONDS / 1000)
    verdict = "pass" if abs(error) <= bound else "MISS"
    return (f"{where}: table {interpolated * 1000:.1f} ps, searched {check.value * 1000:.1f} ps, "
            f"error {error * 1000:+.1f} ps against {bound * 1000:.1f} ps, {verdict}")


def written_table(view, constraint):
    for pin in view.pins:
        if pin.name != constraint.pin:
            continue
        for group in pin.timing:
            if (group.related_pin == constraint.related
                    and group.timing_type == constraint.timing_type):
                return getattr(group, constraint.table)
    return None


def check_written_constraints(kit, corner, library, build, workers, listed):
    """Every constraint table of a written library searched again between its grid points.

    A recognised constraint that the library lacks must be covered by `listed`, a function
    of its key on the list of unmet figures. Returns the results and the keys left out.
    """
    from pathlib import Path

    from .characterise import netlist_setup
    from .kit import Conventions
    from .liberty import read_library
    from .netlist import read_cell
    from .runner import run_jobs

    build = Path(build)
    header = kit.header(corner.name)
    conventions = Conventions.from_header(header, corner)
    reference = read_cell(kit.spice, "sg13g2_inv_1")
    results, absent, every = [], [], []
    for view in read_library(library):
        if view.storage is None:
            continue
        netlist = build / corner.name / f"{view.name}.sp"
        if not netlist.is_file():
            raise SearchError(f"{netlist}: missing, the netlist of {view.name} in {library}")
        setup = netlist_setup(kit, netlist, view.name, corner, conventions, reference)
        setup.storage = recognise_sequential(setup.cell)
        for constraint in constraints_of(setup.storage, corner.name):
            table = written_table(view, constraint)
            key = f"agedlib:arc:{constraint.label}/{constraint.table}/{corner.name}"
            if table is None:
                if not listed(key):
                    raise SearchError(f"{view.name} has no {constraint.table} of "
                                      f"{constraint.timing_type} from {constraint.related} to "
                                      f"{constraint.pin} in {library} and {key} is not listed")
                absent.append(key)
                continue
            _, check = constraint_entries(setup, header, constraint)
            results.append(ConstraintTable(constraint, table, check))
            every += check.entries
    if not every:
        return results, absent

    def run(jobs, label):
        return run_jobs(jobs, workers, build / "run" / corner.name / "constraints", kit, label)

    search(every, run, "constraint check")
    for result in results:
        result.miss = (f"search failed, {result.check.error}" if result.check.error
                       else interpolation_miss(result.table, result.check))
    return results, absent
