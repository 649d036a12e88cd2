import itertools
from dataclasses import dataclass, field

from sympy import SOPform, Symbol
from sympy.logic.boolalg import And, Not, Or

from .netlist import NetlistError


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class State:
    side: tuple                   # ((pin, level), ...) in port order
    sense: str                    # positive or negative
    level: int | None = None      # three-state arcs: the level driven while enabled

    @property
    def when(self):
        return "&".join(pin if level else "!" + pin for pin, level in self.side) or None

    @property
    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{level}" for pin, level in self.side) or None


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    states: list[State] = field(default_factory=list)

    @property
    def timing_sense(self):
        senses = {state.sense for state in self.states}
        return "non_unate" if len(senses) > 1 else f"{senses.pop()}_unate"


@dataclass
class Logic:
    cell: object
    table: dict                   # vector tuple -> {output: 0, 1 or "Z"}
    functions: dict
    three_state: dict
    arcs: list[Arc]


def evaluate(cell, vector, held=None):
    """Switch-level node values; a `held` output is set from outside and drives like a rail."""
    held = held or {}
    values = {cell.vdd: 1, cell.vss: 0}
    values.update(vector)
    values.update(held)
    inner = [n for n in cell.nodes if n not in values]
    for node in inner:
        values[node] = "Z"
    rails = (cell.vdd, cell.vss, *held)
    for _ in range(len(inner) + 1):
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
        reach = {}
        for d in on:
            for near, far in (d.channel, d.channel[::-1]):
                if near in parent and far in rails:
                    reach.setdefault(root(near), set()).add(values[far])
        new = {}
        for node in inner:
            levels = reach.get(root(node), set())
            new[node] = "X" if len(levels) == 2 else next(iter(levels)) if levels else "Z"
        if all(new[n] == values[n] for n in inner):
            for d in cell.devices:
                if values[d.gate] == "X":
                    raise LogicError(f"{cell.name}: net {d.gate} is driven both ways at {vector}")
                if values[d.gate] == "Z" and d.gate not in d.channel:
                    raise LogicError(f"{cell.name}: gate of {d.name} floats at {vector}, "
                                     "so the cell holds state")
            return values
        values.update(new)
    raise LogicError(f"{cell.name}: no settled state at {vector}; the cell holds state")


def vectors(inputs):
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, levels))


def truth_table(cell):
    table = {}
    for vector in vectors(cell.inputs):
        values = evaluate(cell, vector)
        row = {}
        for out in cell.outputs:
            if values[out] == "X":
                raise LogicError(f"{cell.name}: {out} is driven both ways at {vector}")
            row[out] = values[out]
        table[tuple(vector[i] for i in cell.inputs)] = row
    return table


def liberty_expression(expression):
    if expression is True:
        return "1"
    if expression is False:
        return "0"
    if isinstance(expression, Symbol):
        return expression.name
    if isinstance(expression, Not):
        return "!" + liberty_expression(expression.args[0])
    if isinstance(expression, And):
        return "&".join(sorted(liberty_expression(a) for a in expression.args))
    if isinstance(expression, Or):
        terms = sorted(liberty_expression(a) for a in expression.args)
        return " | ".join(f"({t})" if "&" in t else t for t in terms)
    raise LogicError(f"cannot write {expression}")


def minimal(inputs, ones, dontcares=()):
    if not ones:
        return "0"
    symbols = [Symbol(name) for name in inputs]
    if not inputs:
        return "1"
    return liberty_expression(SOPform(symbols, [list(v) for v in ones], [list(v) for v in dontcares]))


def recognise(cell):
    table = truth_table(cell)
    functions, three_state, arcs = {}, {}, []
    for out in cell.outputs:
        ones = [v for v, row in table.items() if row[out] == 1]
        floating = [v for v, row in table.items() if row[out] == "Z"]
        if len(floating) == len(table):
            raise LogicError(f"{cell.name}: {out} is never driven")
        functions[out] = minimal(cell.inputs, ones, floating)
        if floating:
            three_state[out] = minimal(cell.inputs, floating)
        arcs.extend(find_arcs(cell, table, out))
    return Logic(cell, table, functions, three_state, arcs)


def find_arcs(cell, table, out):
    arcs = []
    for position, related in enumerate(cell.inputs):
        side_pins = [p for p in cell.inputs if p != related]
        found = {}
        for side_levels in itertools.product((0, 1), repeat=len(side_pins)):
            low = list(side_levels)
            low.insert(position, 0)
            high = list(side_levels)
            high.insert(position, 1)
            y0, y1 = table[tuple(low)][out], table[tuple(high)][out]
            side = tuple(zip(side_pins, side_levels))
            if y0 in (0, 1) and y1 in (0, 1) and y0 != y1:
                sense = "positive" if y1 == 1 else "negative"
                found.setdefault("combinational", []).append(State(side, sense))
            elif (y0 == "Z") != (y1 == "Z"):
                driven = y1 if y0 == "Z" else y0
                rising_enables = y0 == "Z"
                enable, disable = ("positive", "negative") if rising_enables else ("negative", "positive")
                found.setdefault("three_state_enable", []).append(State(side, enable, driven))
                found.setdefault("three_state_disable", []).append(State(side, disable, driven))
        for timing_type, states in found.items():
            arcs.append(Arc(out, related, timing_type, states))
    return arcs


def output_nmos_width(cell):
    widths = [d.w * d.m for d in cell.devices
              if d.kind == "n" and any(t in cell.outputs for t in d.channel)]
    if not widths:
        raise NetlistError(f"{cell.name}: no nMOS on an output")
    return max(widths)


def drive(cell, reference):
    return round(output_nmos_width(cell) / output_nmos_width(reference), 3)


def stack_depth(cell):
    """Most devices of one type in series between an output and that type's rail."""
    rails = {"n": cell.vss, "p": cell.vdd}
    stops = set(cell.inputs) | set(cell.outputs) | {cell.vdd, cell.vss}

    def deepest(node, kind, seen):
        best = 0
        for device in cell.devices:
            if device.kind != kind or node not in device.channel:
                continue
            far = device.source if device.drain == node else device.drain
            if far == rails[kind]:
                best = max(best, 1)
            elif far not in stops and far not in seen:
                below = deepest(far, kind, seen | {far})
                if below:
                    best = max(best, below + 1)
        return best

    return max(deepest(out, kind, {out}) for out in cell.outputs for kind in rails)


def capacitance_states(cell, pin):
    side_pins = [p for p in cell.inputs if p != pin]
    return [tuple(zip(side_pins, levels))
            for levels in itertools.product((0, 1), repeat=len(side_pins))]


def disabled_states(recognised, out):
    inputs = recognised.cell.inputs
    return [tuple(zip(inputs, vector)) for vector, row in recognised.table.items()
            if row[out] == "Z"]
