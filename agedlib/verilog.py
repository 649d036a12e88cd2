import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .logic import minimal
from .recognition import Expression, ExpressionError, Mismatch

GATES = {"buf", "not", "and", "nand", "or", "nor", "xor", "xnor"}
THREE_STATE = {"bufif0", "bufif1", "notif0", "notif1"}
IGNORED = {"timescale", "celldefine", "endcelldefine", "resetall", "default_nettype"}
BARE = ("endmodule", "specify", "endspecify", "table", "endtable", "endprimitive")
CONSTANTS = {"0": 0, "1": 1, "1'b0": 0, "1'b1": 1}

COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
DIRECTIVE = re.compile(r"\s*`(\w+)\s*(\w*)")
BARE_WORD = re.compile(r"(%s)\b" % "|".join(BARE))
BARE_INSIDE = re.compile(r"\b(%s)\b" % "|".join(BARE))
SPACE = re.compile(r"\s*")
NAME = r"[A-Za-z_]\w*"
HEADER = re.compile(rf"(module|primitive)\s+({NAME})\s*\(([^()]*)\)$")
DECLARATION = re.compile(rf"(input|output|inout|wire|reg)\s+({NAME}(?:\s*,\s*{NAME})*)$")
INSTANCE = re.compile(rf"({NAME})\s*({NAME})?\s*\(([^()]*)\)$")
NET = re.compile(rf"{NAME}|1'[bB][01]|[01]$")
ENTRY = re.compile(r"\s*(\([01xXbB?]{2}\)|[01xXbB?*rRfFpPnN\-])")

LEVELS = {"0": {0}, "1": {1}, "x": {"x"}, "b": {0, 1}, "?": {0, 1, "x"}}
EDGES = {"r": {(0, 1)}, "f": {(1, 0)},
         "p": {(0, 1), (0, "x"), ("x", 1)}, "n": {(1, 0), (1, "x"), ("x", 0)},
         "*": set(itertools.permutations((0, 1, "x"), 2))}


class VerilogError(Exception):
    pass


@dataclass
class Statement:
    text: str
    line: int


@dataclass
class Primitive:
    name: str
    ports: list[str]
    sequential: bool
    rows: list[tuple]             # (input entries, previous entry or None, output entry)
    path: Path
    line: int

    def _match(self, entries, levels, edge):
        for position, (entry, level) in enumerate(zip(entries, levels)):
            if edge and position == edge[0]:
                if entry in LEVELS or not edge_matches(entry, edge[1], level):
                    return False
            elif entry not in LEVELS or level not in LEVELS[entry]:
                return False
        return True

    def output(self, levels, previous=None, edge=None):
        """Next output, after an edge (input position, level before it) if one is given; a row
        of levels alone wins over an edge row, and None means that no row applies."""
        found = None
        for entries, before, after in self.rows:
            if before is not None and previous not in LEVELS[before]:
                continue
            level_row = all(entry in LEVELS for entry in entries)
            if level_row and self._match(entries, levels, None):
                found = after
                break
            if found is None and edge and not level_row and self._match(entries, levels, edge):
                found = after
        if found == "-":
            return previous
        return None if found is None else CONSTANTS.get(found, found)


def edge_matches(entry, before, after):
    if entry.startswith("("):
        return before in LEVELS[entry[1]] and after in LEVELS[entry[2]]
    return (before, after) in EDGES[entry]


@dataclass
class Instance:
    kind: str
    nets: list[str]
    line: int


@dataclass
class Module:
    name: str
    ports: dict                   # name -> input, output or inout, in header order
    instances: list[Instance]
    primitives: dict              # the user-defined primitives that the module instantiates
    path: Path
    line: int

    def outputs(self, instance):
        if instance.kind in ("buf", "not"):
            return instance.nets[:-1]
        return instance.nets[:1]

    def inputs(self, instance):
        if instance.kind in ("buf", "not"):
            return instance.nets[-1:]
        return instance.nets[1:]


@dataclass(frozen=True)
class Role:
    kind: str                     # ff or latch
    clock_level: int              # ff: level after the capturing edge; latch: level that opens it
    clear: tuple | None           # (input, active level)
    preset: tuple | None
    both: int | None              # q while clear and preset are both active


@dataclass
class Storage:
    cell: str
    kind: str
    attributes: dict
    functions: dict


def preprocess(path, defines=()):
    """Source lines with comments and inactive `ifdef branches blanked, the line count kept."""
    text = COMMENT.sub(lambda match: "\n" * match.group().count("\n"), Path(path).read_text())
    defined, branches, lines = set(defines), [], []
    for number, line in enumerate(text.split("\n"), 1):
        active = all(taking for taking, _ in branches)
        match = DIRECTIVE.match(line)
        if not match:
            lines.append(line if active else "")
            continue
        word, argument = match.groups()
        lines.append("")
        if word in ("ifdef", "ifndef"):
            taking = (argument in defined) == (word == "ifdef")
            branches.append((taking, taking))
            continue
        if word in ("elsif", "else", "endif"):
            if not branches:
                raise VerilogError(f"{path}:{number}: `{word} without `ifdef")
            _, taken = branches.pop()
            if word == "elsif":
                taking = not taken and argument in defined
                branches.append((taking, taken or taking))
            elif word == "else":
                branches.append((not taken, True))
            continue
        if not active:
            continue
        if word == "define":
            defined.add(argument)
        elif word == "undef":
            defined.discard(argument)
        elif word not in IGNORED:
            raise VerilogError(f"{path}:{number}: cannot read directive `{word}")
    if branches:
        raise VerilogError(f"{path}: `ifdef without `endif")
    return "\n".join(lines)


def statements(path, defines=()):
    text = preprocess(path, defines)
    found, position, line, counted = [], 0, 1, 0
    while True:
        position = SPACE.match(text, position).end()
        if position >= len(text):
            return found
        line += text.count("\n", counted, position)
        counted = position
        word = BARE_WORD.match(text, position)
        if word:
            found.append(Statement(word.group(1), line))
            position = word.end()
            continue
        end = text.find(";", position)
        chunk = text[position:] if end < 0 else text[position:end]
        if end < 0 or BARE_INSIDE.search(chunk):
            raise VerilogError(f"{path}:{line}: statement is not ended by ';': "
                               f"'{' '.join(chunk.split()[:8])}'")
        found.append(Statement(" ".join(chunk.split()), line))
        position = end + 1


def blocks(path, keyword, defines=()):
    """Name -> statements of each module or primitive, header first."""
    found, current = {}, None
    end = "end" + keyword
    for statement in statements(path, defines):
        header = HEADER.match(statement.text)
        if current is None:
            if not header or header.group(1) != keyword:
                raise VerilogError(f"{path}:{statement.line}: cannot read '{statement.text}' "
                                   f"outside a {keyword}")
            current = found.setdefault(header.group(2), [])
            current.append(statement)
        elif statement.text == end:
            current = None
        elif header:
            raise VerilogError(f"{path}:{statement.line}: {keyword} {header.group(2)} begins "
                               f"before the last one ends")
        else:
            current.append(statement)
    if current is not None:
        raise VerilogError(f"{path}: {keyword} {next(reversed(found))} has no {end}")
    return found


def split_names(text):
    return [name.strip() for name in text.split(",") if name.strip()]


def read_primitives(path, defines=()):
    found = {}
    for name, body in blocks(path, "primitive", defines).items():
        where = f"{path}:{body[0].line}"
        ports = split_names(HEADER.match(body[0].text).group(3))
        directions, registers, rows, in_table = {}, set(), [], False
        for statement in body[1:]:
            text, line = statement.text, statement.line
            declaration = DECLARATION.match(text)
            if text in ("table", "endtable"):
                in_table = text == "table"
            elif in_table:
                rows.append(table_row(text, len(ports) - 1, f"{path}:{line}"))
            elif declaration and declaration.group(1) in ("input", "output"):
                for port in split_names(declaration.group(2)):
                    directions[port] = declaration.group(1)
            elif declaration and declaration.group(1) == "reg":
                registers.update(split_names(declaration.group(2)))
            else:
                raise VerilogError(f"{path}:{line}: cannot read '{text}' in primitive {name}")
        expected = ["output"] + ["input"] * (len(ports) - 1)
        if [directions.get(port) for port in ports] != expected:
            raise VerilogError(f"{where}: primitive {name} must have its output first and "
                               "inputs after it")
        sequential = ports[0] in registers
        if any(previous is not None for _, previous, _ in rows) != sequential:
            raise VerilogError(f"{where}: primitive {name} has a table that does not fit "
                               f"{'a reg' if sequential else 'a wire'} output")
        found[name] = Primitive(name, ports, sequential, rows, Path(path), body[0].line)
    return found


def table_row(text, count, where):
    parts = [part.strip() for part in text.split(":")]
    entries = []
    position = 0
    while position < len(parts[0]):
        match = ENTRY.match(parts[0], position)
        if not match:
            raise VerilogError(f"{where}: cannot read table row '{text}'")
        entries.append(match.group(1).lower())
        position = match.end()
    if len(parts) not in (2, 3) or len(entries) != count \
            or sum(not (entry in LEVELS) for entry in entries) > 1 \
            or any(entry == "-" for entry in entries):
        raise VerilogError(f"{where}: cannot read table row '{text}'")
    previous = parts[1].lower() if len(parts) == 3 else None
    output = parts[-1].lower()
    if (previous is not None and previous not in LEVELS) or output not in ("0", "1", "x", "-") \
            or (output == "-" and previous is None):
        raise VerilogError(f"{where}: cannot read table row '{text}'")
    return tuple(entries), previous, output


def read_module(path, name, primitives, defines=()):
    found = blocks(path, "module", defines)
    if name not in found:
        raise VerilogError(f"{path}: no module {name}")
    body = found[name]
    header = HEADER.match(body[0].text)
    ports = dict.fromkeys(split_names(header.group(3)))
    instances, used, in_specify = [], {}, False
    for statement in body[1:]:
        text, line = statement.text, statement.line
        if text in ("specify", "endspecify"):
            in_specify = text == "specify"
            continue
        if in_specify:
            continue
        declaration = DECLARATION.match(text)
        instance = INSTANCE.match(text)
        if declaration and declaration.group(1) in ("input", "output", "inout"):
            for port in split_names(declaration.group(2)):
                if port not in ports:
                    raise VerilogError(f"{path}:{line}: {port} is declared {declaration.group(1)} "
                                       f"but is not a port of {name}")
                ports[port] = declaration.group(1)
        elif declaration:
            continue
        elif instance and (instance.group(1) in GATES | THREE_STATE
                           or instance.group(1) in primitives):
            kind = instance.group(1)
            nets = split_names(instance.group(3))
            if not nets or not all(NET.fullmatch(net) for net in nets):
                raise VerilogError(f"{path}:{line}: cannot read the nets of '{text}'")
            nets = [str(CONSTANTS[net.lower()]) if net.lower() in CONSTANTS else net
                    for net in nets]
            if kind in primitives:
                used[kind] = primitives[kind]
                wanted = str(len(primitives[kind].ports))
            else:
                wanted = "3" if kind in THREE_STATE else "2 or more"
            if not (len(nets) >= 2 if wanted == "2 or more" else len(nets) == int(wanted)):
                raise VerilogError(f"{path}:{line}: {kind} takes {wanted} nets, '{text}' "
                                   f"gives {len(nets)}")
            instances.append(Instance(kind, nets, line))
        else:
            raise VerilogError(f"{path}:{line}: cannot read '{text}' in module {name}")
    for port, direction in ports.items():
        if direction is None:
            raise VerilogError(f"{path}:{body[0].line}: port {port} of {name} has no direction")

    # the timing checks drive delayed_X from port X
    module = Module(name, ports, instances, used, Path(path), body[0].line)
    driven = {net for instance in instances for net in module.outputs(instance)}
    for instance in instances:
        instance.nets = [net[len("delayed_"):] if net.startswith("delayed_")
                         and net[len("delayed_"):] in ports and net not in driven else net
                         for net in instance.nets]
    return module


def kit_module(kit, name):
    return read_module(kit.verilog, name, read_primitives(kit.udp))


def storage_role(primitive):
    """Kind, clock level, clear and preset of a storage primitive, from its table.

    An input other than clk and d clears (or presets) q when setting it to one level, from a
    setting of those inputs that forces nothing, forces q to 0 (or 1) whatever clk, d and q are.
    """
    ports = primitive.ports[1:]
    where = f"{primitive.path}:{primitive.line}: primitive {primitive.name}"
    if "clk" not in ports or "d" not in ports:
        raise VerilogError(f"{where}: a storage primitive needs inputs clk and d")
    others = [port for port in ports if port not in ("clk", "d")]
    cases = list(itertools.product((0, 1), repeat=2))

    def level(pins, previous, edge=None):
        levels = [pins[port] for port in ports]
        if edge:
            edge = (ports.index(edge[0]), edge[1])
        return primitive.output(levels, previous, edge)

    def forced(setting):
        results = {level({**setting, "clk": clk, "d": d}, q)
                   for clk, d, q in itertools.product((0, 1), repeat=3)}
        return results.pop() if len(results) == 1 and results <= {0, 1} else None

    settings = [dict(zip(others, levels))
                for levels in itertools.product((0, 1), repeat=len(others))]
    idle = [setting for setting in settings if forced(setting) is None]
    if not idle:
        raise VerilogError(f"{where}: q is forced at every setting of {', '.join(others)}")
    found = {0: set(), 1: set()}
    for setting in idle:
        for pin in others:
            target = forced({**setting, pin: 1 - setting[pin]})
            if target is not None:
                found[target].add((pin, 1 - setting[pin]))
    for target, label in ((0, "clear"), (1, "preset")):
        if len(found[target]) > 1:
            pins = ", ".join(f"{pin}={active}" for pin, active in sorted(found[target]))
            raise VerilogError(f"{where}: more than one {label}, {pins}")
    clear = found[0].pop() if found[0] else None
    preset = found[1].pop() if found[1] else None
    quiet = idle[0]
    both = None
    if clear and preset:
        both = forced({**quiet, clear[0]: clear[1], preset[0]: preset[1]})
        if both is None:
            raise VerilogError(f"{where}: q is not set when clear and preset are both active")

    def holds(pins, q, edge=None):
        return level(pins, q, edge) in (q, None)

    for open_level in (1, 0):
        if all(level({**quiet, "clk": open_level, "d": d}, q) == d for d, q in cases) \
                and all(holds({**quiet, "clk": 1 - open_level, "d": d}, q) for d, q in cases):
            return Role("latch", open_level, clear, preset, both)
    for open_level in (1, 0):
        if all(level({**quiet, "clk": open_level, "d": d}, q, ("clk", 1 - open_level)) == d
               for d, q in cases) \
                and all(holds({**quiet, "clk": 1 - open_level, "d": d}, q, ("clk", open_level))
                        for d, q in cases):
            return Role("ff", open_level, clear, preset, both)
    raise VerilogError(f"{where}: q neither follows d at a level of clk nor takes it at an edge")


class Network:
    """The gate primitives of a module, walked from a net back to its ports and to IQ."""

    def __init__(self, module, state=None):
        self.module, self.state, self.drivers = module, state, {}
        for instance in module.instances:
            if instance.kind in module.primitives and module.primitives[instance.kind].sequential:
                continue
            for net in module.outputs(instance):
                if net in self.drivers:
                    raise VerilogError(f"{module.path}:{instance.line}: net {net} of "
                                       f"{module.name} has a second driver")
                self.drivers[net] = instance

    def _where(self, instance):
        return f"{self.module.path}:{instance.line}"

    def leaves(self, net, path=()):
        if net in CONSTANTS:
            return set()
        if net == self.state:
            return {"IQ"}
        instance = self.drivers.get(net)
        if net in path:
            raise VerilogError(f"{self._where(instance)}: net {net} of {self.module.name} lies "
                               "on a loop of gates")
        if instance is None:
            if self.module.ports.get(net) in ("input", "inout"):
                return {net}
            raise VerilogError(f"{self.module.path}:{self.module.line}: net {net} of "
                               f"{self.module.name} has no driver")
        if instance.kind in THREE_STATE:
            raise VerilogError(f"{self._where(instance)}: {net} is driven by {instance.kind}, "
                               "which has no single level")
        found = set()
        for source in self.module.inputs(instance):
            found |= self.leaves(source, path + (net,))
        return found

    def level(self, net, levels):
        if net in CONSTANTS:
            return CONSTANTS[net]
        if net == self.state:
            return levels["IQ"]
        instance = self.drivers.get(net)
        if instance is None:
            return levels[net]
        values = [self.level(source, levels) for source in self.module.inputs(instance)]
        kind = instance.kind
        if kind in self.module.primitives:
            result = self.module.primitives[kind].output(values)
            if result not in (0, 1):
                raise VerilogError(f"{self._where(instance)}: {kind} gives no level for "
                                   f"{dict(zip(self.module.primitives[kind].ports[1:], values))}")
            return result
        if kind in ("buf", "not"):
            result = values[0]
        elif kind in ("and", "nand"):
            result = int(all(values))
        elif kind in ("or", "nor"):
            result = int(any(values))
        else:
            result = sum(values) % 2
        return 1 - result if kind in ("not", "nand", "nor", "xnor") else result

    def expression(self, net, active=1):
        """Minimal sum of products, over ports and IQ, that is true where net is at active."""
        found = self.leaves(net)
        names = [port for port in self.module.ports if port in found]
        names += ["IQ"] if "IQ" in found else []
        ones = [levels for levels in itertools.product((0, 1), repeat=len(names))
                if self.level(net, dict(zip(names, levels))) == active]
        return minimal(names, ones)


def kit_storage(module):
    storage = [instance for instance in module.instances if instance.kind in module.primitives
               and module.primitives[instance.kind].sequential]
    if not storage:
        return None
    if len(storage) > 1:
        raise VerilogError(f"{module.path}:{storage[1].line}: {module.name} has "
                           f"{len(storage)} storage primitives, "
                           f"{', '.join(instance.kind for instance in storage)}")
    instance, = storage
    primitive = module.primitives[instance.kind]
    role = storage_role(primitive)
    nets = dict(zip(primitive.ports[1:], instance.nets[1:]))
    network = Network(module, instance.nets[0])

    attributes = {}
    clock = network.expression(nets["clk"], role.clock_level)
    data = network.expression(nets["d"])
    if role.kind == "ff":
        attributes.update(clocked_on=clock, next_state=data)
    else:
        attributes.update(enable=clock, data_in=data)
    if role.clear:
        attributes["clear"] = network.expression(nets[role.clear[0]], role.clear[1])
    if role.preset:
        attributes["preset"] = network.expression(nets[role.preset[0]], role.preset[1])
    if role.both is not None:
        attributes["clear_preset_var1"] = "H" if role.both else "L"
        attributes["clear_preset_var2"] = "L" if role.both else "H"

    functions = {}
    for port, direction in module.ports.items():
        if direction == "output":
            functions[port] = re.sub(r"!IQ\b", "IQN", network.expression(port))
    return Storage(module.name, role.kind, attributes, functions)


def assignment(levels):
    return " ".join(f"{name}={level}" for name, level in levels.items())


def first_difference(recognised, expected):
    """First assignment, over the names of both, where two expressions differ; IQN is !IQ."""
    left, right = Expression(recognised), Expression(expected)
    used = left.names | right.names
    names = sorted(used - {"IQ", "IQN"}) + (["IQ"] if used & {"IQ", "IQN"} else [])
    for levels in itertools.product((0, 1), repeat=len(names)):
        values = dict(zip(names, levels))
        full = {**values, "IQN": 1 - values["IQ"]} if "IQ" in values else values
        if left(full) != right(full):
            return values, left(full), right(full)
    return None


def compare_text(cell, pin, attribute, recognised, expected):
    if attribute.startswith("clear_preset_var"):
        if recognised == expected:
            return []
        return [Mismatch(cell, pin, attribute, expected, f"recognised {recognised}")]
    try:
        found = first_difference(recognised, expected)
    except ExpressionError as error:
        return [Mismatch(cell, pin, attribute, expected, f"recognised `{recognised}`: {error}")]
    if found is None:
        return []
    levels, left, right = found
    at = f" at {assignment(levels)}" if levels else ""
    return [Mismatch(cell, pin, attribute, expected,
                     f"recognised `{recognised}` differs{at} (recognised {left}, Verilog {right})")]


def compare_storage(recognised, expected):
    cell = recognised.cell.name
    if expected is None:
        return [Mismatch(cell, "IQ", "kind", "", f"the kit's Verilog holds no state, recognised "
                                                 f"as {recognised.kind}")]
    if recognised.kind != expected.kind:
        return [Mismatch(cell, "IQ", "kind", expected.kind, f"recognised as {recognised.kind}")]

    mismatches = []
    for group in ("attributes", "functions"):
        ours, theirs = getattr(recognised, group), getattr(expected, group)
        for key in list(theirs) + [key for key in ours if key not in theirs]:
            pin, attribute = (key, "function") if group == "functions" else ("IQ", key)
            if key not in ours:
                mismatches.append(Mismatch(cell, pin, attribute, theirs[key], "not recognised"))
            elif key not in theirs:
                mismatches.append(Mismatch(cell, pin, attribute, "",
                                           f"the kit's Verilog gives none, recognised "
                                           f"`{ours[key]}`"))
            else:
                mismatches += compare_text(cell, pin, attribute, ours[key], theirs[key])
    return mismatches
