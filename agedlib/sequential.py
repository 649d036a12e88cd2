import itertools
from dataclasses import dataclass, field

from .logic import LogicError, minimal, vectors

MOST_NODES = 3


@dataclass
class Sequential:
    cell: object
    kind: str                     # ff or latch
    nodes: tuple                  # storage nets, master before slave
    clock: str
    clock_level: int              # ff: level after the capturing edge; latch: level that opens it
    inverted: bool                # IQ is the complement of the last storage net
    attributes: dict              # Liberty group attributes, as expressions
    functions: dict               # output -> expression over inputs, IQ and IQN
    clear: tuple | None = None    # (pin, active level)
    preset: tuple | None = None
    data: list = field(default_factory=list)

    @property
    def iq_node(self):
        return self.nodes[-1]

    def iq(self, values):
        """IQ from the settled values of a vector."""
        level = values[self.iq_node]
        return 1 - level if self.inverted else level


def settle(cell, vector, state=None, strict=True):
    """Switch-level node values where the storage nets of `state` keep their value while
    nothing drives them.

    With `strict`, a floating gate or a net driven both ways is an error that names the net;
    otherwise the values are returned as they stand, Z and X included.
    """
    state = state or {}
    values = {cell.vdd: 1, cell.vss: 0}
    values.update(vector)
    inner = [n for n in cell.nodes if n not in values]
    for node in inner:
        values[node] = state.get(node, "Z")
    rails = (cell.vdd, cell.vss)
    for _ in range(2 * len(inner) + 2):
        on = [d for d in cell.devices
              if values[d.gate] == (1 if d.kind == "n" else 0) or d.gate in d.channel]
        parent = {node: node for node in inner}

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for d in on:
            if d.drain in parent and d.source in parent:
                parent[root(d.drain)] = root(d.source)
        reach, held = {}, {}
        for d in on:
            for near, far in (d.channel, d.channel[::-1]):
                if near in parent and far in rails:
                    reach.setdefault(root(near), set()).add(values[far])
        for node, level in state.items():
            if node in parent:
                held.setdefault(root(node), set()).add(level)
        new = {}
        for node in inner:
            levels = reach.get(root(node)) or held.get(root(node), set())
            new[node] = "X" if len(levels) == 2 else next(iter(levels)) if levels else "Z"
        if all(new[n] == values[n] for n in inner):
            break
        values.update(new)
    else:
        if strict:
            raise LogicError(f"{cell.name}: no settled state at {vector} with {state}")
        return values
    if strict:
        for d in cell.devices:
            if values[d.gate] in ("X", "Z") and d.gate not in d.channel:
                how = "is driven both ways" if values[d.gate] == "X" else "floats"
                raise LogicError(f"{cell.name}: net {d.gate} {how} at {vector}"
                                 + (f" with {state}" if state else ""))
    return values


def gate_graph(cell):
    """Net to the nets that its gates reach through the channels of the devices it controls."""
    rails = {cell.vdd, cell.vss}
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    for d in cell.devices:
        if d.drain not in rails and d.source not in rails:
            parent[root(d.drain)] = root(d.source)
    groups = {}
    for d in cell.devices:
        for node in d.channel:
            if node not in rails:
                groups.setdefault(root(node), set()).add(node)
    graph = {}
    for d in cell.devices:
        for node in d.channel:
            if node not in rails and d.gate not in d.channel:
                graph.setdefault(d.gate, set()).update(groups[root(node)])
    return graph


def on_loop(graph, node, cut=()):
    seen, pending = set(), list(graph.get(node, ()))
    while pending:
        current = pending.pop()
        if current == node:
            return True
        if current not in seen and current not in cut:
            seen.add(current)
            pending.extend(graph.get(current, ()))
    return False


def storage_nets(cell):
    """Fewest nets on gate loops whose held values let every vector and state settle."""
    graph = gate_graph(cell)
    floating = []
    for vector in vectors(cell.inputs):
        values = settle(cell, vector, strict=False)
        for d in cell.devices:
            net = d.gate
            if values.get(net) == "Z" and net not in floating and net not in cell.inputs:
                floating.append(net)
    if not floating:
        return ()
    looped = [net for net in floating if on_loop(graph, net)]
    if not looped:
        raise LogicError(f"{cell.name}: net {floating[0]} floats but lies on no loop through gates")
    if not cell.inputs:
        raise LogicError(f"{cell.name}: net {looped[0]} holds state, and the cell has no clock "
                         "(no input)")
    last = None
    for size in range(1, min(MOST_NODES, len(looped)) + 1):
        for nets in itertools.combinations(looped, size):
            if any(on_loop(graph, net, nets) for net in looped if net not in nets):
                continue
            try:
                for vector in vectors(cell.inputs):
                    for levels in itertools.product((0, 1), repeat=size):
                        settle(cell, vector, dict(zip(nets, levels)))
            except LogicError as error:
                last = error
                continue
            return nets
    raise LogicError(f"{cell.name}: storage at {', '.join(looped)} is not resolved by "
                     f"{MOST_NODES} held nets or fewer"
                     + (f" ({last})" if last else ", which leave a loop through gates open"))


def transitions(cell, nets):
    """(vector, old levels) -> settled values, over every vector and state."""
    table = {}
    for vector in vectors(cell.inputs):
        for levels in itertools.product((0, 1), repeat=len(nets)):
            key = (tuple(vector[p] for p in cell.inputs), levels)
            table[key] = settle(cell, vector, dict(zip(nets, levels)))
    return table


def forcing_inputs(cell, nets, table, skip=()):
    """Inputs that set every storage net to one level whatever the rest, with that level."""
    found = []
    for position, pin in enumerate(cell.inputs):
        for level in (0, 1):
            forced = {tuple(values[n] for n in nets) for (vector, _), values in table.items()
                      if vector[position] == level
                      and not any(vector[cell.inputs.index(p)] == a for p, a, _ in skip)}
            if len(forced) == 1:
                found.append((pin, level, forced.pop()))
    return found


def recognise_sequential(cell):
    nets = storage_nets(cell)
    if not nets:
        raise LogicError(f"{cell.name}: no net holds state")
    if len(nets) > 2:
        raise LogicError(f"{cell.name}: {len(nets)} storage nets ({', '.join(nets)}), neither a "
                         "latch nor a flip-flop")
    table = transitions(cell, nets)
    forcing = forcing_inputs(cell, nets, table)
    forcing += [f for f in forcing_inputs(cell, nets, table, forcing)
                if f[0] not in {p for p, _, _ in forcing}]
    forcing_pins = {pin for pin, _, _ in forcing}
    free = [p for p in cell.inputs if p not in forcing_pins]

    def idle(vector):
        return all(vector[cell.inputs.index(p)] != a for p, a, _ in forcing)

    for clock in free:
        position = cell.inputs.index(clock)
        for level in (1, 0):
            for order in itertools.permutations(nets):
                if storage_roles(nets, order, table, position, level, idle):
                    return describe(cell, nets, order, table, clock, level, forcing, idle)
    raise LogicError(f"{cell.name}: storage at {', '.join(nets)} follows no input as a clock")


def storage_roles(held, nets, table, position, level, idle):
    """Whether `nets` behave as a latch (one net) or as master and slave (two nets), the last
    opened by the clock at `level` and the master at the other level."""
    for (vector, old), values in table.items():
        if not idle(vector):
            continue
        previous = dict(zip(held, old))
        new = {n: values[n] for n in nets}
        open_level = vector[position] == level
        if len(nets) == 1:
            if not open_level and new[nets[0]] != previous[nets[0]]:
                return False
            continue
        master, slave = nets
        if open_level and new[master] != previous[master]:
            return False
        if not open_level and new[slave] != previous[slave]:
            return False
    if len(nets) == 1:
        return follows(held, table, nets[0], position, level, idle)
    master, slave = nets
    return (follows(held, table, master, position, 1 - level, idle)
            and follows(held, table, slave, position, level, idle))


def follows(held, table, net, position, level, idle):
    """While the clock is at `level`, the net's new level does not depend on its own old one,
    and takes both levels."""
    by_rest = {}
    own = held.index(net)
    for (vector, old), values in table.items():
        if idle(vector) and vector[position] == level:
            rest = (vector, old[:own] + old[own + 1:])
            by_rest.setdefault(rest, set()).add(values[net])
    if not by_rest or any(len(levels) != 1 for levels in by_rest.values()):
        return False
    return len({levels.pop() for levels in by_rest.values()}) == 2


def describe(cell, held, nets, table, clock, level, forcing, idle):
    inputs = cell.inputs
    position = inputs.index(clock)
    slave = nets[-1]
    others = [p for p in inputs if p != clock]

    # captured value of the last net for each setting of the other inputs
    captured = {}
    for (vector, old), values in table.items():
        if not idle(vector):
            continue
        if len(nets) == 1:
            if vector[position] == level:
                captured[tuple(v for i, v in enumerate(vector) if i != position)] = values[slave]
            continue
        if vector[position] != level:
            kept = {nets[0]: values[nets[0]], slave: dict(zip(held, old))[slave]}
            after = list(vector)
            after[position] = level
            settled = table[(tuple(after), tuple(kept[n] for n in held))]
            captured[tuple(v for i, v in enumerate(vector) if i != position)] = settled[slave]

    # IQ takes the polarity of the first output that copies the last net
    copied = None
    for out in cell.outputs:
        pairs = {(values[out], values[slave]) for values in table.values()}
        if all(o == s for o, s in pairs):
            copied = False
            break
        if all(o == 1 - s for o, s in pairs if o in (0, 1) and s in (0, 1)):
            copied = True
            break

    # with no output that copies it, IQ takes the polarity that writes the data with fewer
    # inversions
    reached = set(captured)
    dontcares = [list(key) for key in itertools.product((0, 1), repeat=len(others))
                 if key not in reached]
    written = {}
    for flip in (False, True):
        ones = [list(key) for key, value in captured.items() if value != flip]
        written[flip] = minimal(others, ones, dontcares)
    inverted = copied if copied is not None else written[True].count("!") < written[False].count("!")
    data = written[inverted]

    def iq(level_of_slave):
        return 1 - level_of_slave if inverted else level_of_slave
    clock_text = clock if level else "!" + clock
    if len(nets) == 2:
        attributes = {"clocked_on": clock_text, "next_state": data}
    else:
        attributes = {"enable": clock_text, "data_in": data}

    clear = preset = None
    for pin, active, forced in forcing:
        text = pin if active else "!" + pin
        if iq(forced[held.index(slave)]) == 0:
            attributes.setdefault("clear", text)
            clear = clear or (pin, active)
        else:
            attributes.setdefault("preset", text)
            preset = preset or (pin, active)
    if clear and preset:
        both = [values for (vector, _), values in table.items()
                if vector[inputs.index(clear[0])] == clear[1]
                and vector[inputs.index(preset[0])] == preset[1]]
        level_iq = {iq(values[slave]) for values in both}
        if len(level_iq) != 1:
            raise LogicError(f"{cell.name}: net {slave} is not set when clear and preset are "
                             "both active")
        attributes["clear_preset_var1"] = "H" if level_iq.pop() else "L"
        attributes["clear_preset_var2"] = "L" if attributes["clear_preset_var1"] == "H" else "H"

    functions = {}
    names = inputs + ["IQ"]
    for out in cell.outputs:
        rows = {}
        for (vector, _), values in table.items():
            if values[out] not in (0, 1):
                raise LogicError(f"{cell.name}: {out} is {values[out]} at "
                                 f"{dict(zip(inputs, vector))}")
            key = tuple(vector) + (iq(values[slave]),)
            if rows.setdefault(key, values[out]) != values[out]:
                raise LogicError(f"{cell.name}: {out} depends on more than IQ and the inputs")
        ones = [list(key) for key, value in rows.items() if value == 1]
        dontcares = [list(key) for key in itertools.product((0, 1), repeat=len(names))
                     if key not in rows]
        text = minimal(names, ones, dontcares)
        functions[out] = "IQN" if text == "!IQ" else text

    from .recognition import Expression

    named = Expression(data).names if data not in ("0", "1") else set()
    data_pins = [p for p in others if p in named]
    return Sequential(cell, "ff" if len(nets) == 2 else "latch", tuple(nets), clock, level,
                      inverted, attributes, functions, clear, preset, data_pins)
