from __future__ import annotations

import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
# storage group attributes in the order written; the clear_preset_var states are not quoted
STORAGE = {"ff": ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1",
                  "clear_preset_var2"),
           "latch": ("enable", "data_in", "clear", "preset", "clear_preset_var1",
                     "clear_preset_var2")}
STATES = ("L", "H", "N", "T", "X")


class LibertyError(ValueError):
    pass


def bilinear(index_1, index_2, values, x, y):
    row, u = _locate(index_1, x, "index_1")
    column, v = _locate(index_2, y, "index_2")
    next_row = min(row + 1, len(index_1) - 1)
    next_column = min(column + 1, len(index_2) - 1)
    return ((1 - u) * (1 - v) * values[row][column]
            + u * (1 - v) * values[next_row][column]
            + (1 - u) * v * values[row][next_column]
            + u * v * values[next_row][next_column])


def _locate(axis, value, name):
    low, high = axis[0], axis[-1]

    # accept rounding noise at the ends, so a point written as %.6g still counts as on the index
    tolerance = 1e-9 * max(abs(low), abs(high), high - low)
    if value < low - tolerance or value > high + tolerance:
        raise ValueError(f"{value:g} is outside {name} [{low:g}, {high:g}]")
    if len(axis) == 1:
        return 0, 0.0

    position = min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)
    fraction = (value - axis[position]) / (axis[position + 1] - axis[position])
    return position, fraction


@dataclass
class Table:
    """A table over index_1 and index_2, or over index_1 alone with index_2 None and the values
    in one row."""
    index_1: list[float]
    index_2: list[float] | None
    values: list[list[float]]

    def lookup(self, slew, load=None) -> float:
        if self.index_2 is None:
            position, fraction = _locate(self.index_1, slew, "index_1")
            row = self.values[0]
            following = min(position + 1, len(row) - 1)
            return (1 - fraction) * row[position] + fraction * row[following]
        if load is None:
            raise ValueError("a table of two axes needs a value on index_2")
        return bilinear(self.index_1, self.index_2, self.values, slew, load)


@dataclass
class TimingGroup:
    related_pin: str
    timing_sense: str | None = None
    timing_type: str = "combinational"
    when: str | None = None
    sdf_cond: str | None = None
    cell_rise: Table | None = None
    rise_transition: Table | None = None
    cell_fall: Table | None = None
    fall_transition: Table | None = None
    rise_constraint: Table | None = None
    fall_constraint: Table | None = None
    sdf_edges: str | None = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    three_state: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None
    max_transition: float | None = None
    timing: list[TimingGroup] = field(default_factory=list)
    clock: bool = False


@dataclass
class Storage:
    kind: str
    variables: tuple[str, str] = ("IQ", "IQN")
    attributes: dict[str, str] = field(default_factory=dict)


@dataclass
class CellView:
    name: str
    area: float
    pins: list[Pin]
    power_pin: str = "VDD"
    ground_pin: str = "VSS"
    storage: Storage | None = None


# writing

def number(value: float) -> str:
    return f"{value:.6g}"


def _row(values) -> str:
    return '"' + ", ".join(number(value) for value in values) + '"'


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append("  " * self.depth + text if text else "")

    def attribute(self, name, value, quoted=False):
        if quoted:
            if '"' in str(value):
                raise ValueError(f"{name} value {value!r} contains a double quote")
            value = f'"{value}"'
        self.line(f"{name} : {value};")

    def open(self, kind, argument=""):
        self.line(f"{kind} ({argument}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")


def _check_table(table: Table, where: str):
    axes = [("index_1", table.index_1)]
    if table.index_2 is not None:
        axes.append(("index_2", table.index_2))
    for name, axis in axes:
        if not axis or any(b <= a for a, b in zip(axis, axis[1:])):
            raise ValueError(f"{where}: {name} is empty or not increasing")
    if table.index_2 is None:
        if len(table.values) != 1 or len(table.values[0]) != len(table.index_1):
            raise ValueError(f"{where}: values are not one row of {len(table.index_1)}")
    elif len(table.values) != len(table.index_1) or any(
            len(row) != len(table.index_2) for row in table.values):
        raise ValueError(f"{where}: values are not {len(table.index_1)} by {len(table.index_2)}")


def _check_group(group: TimingGroup, where: str):
    # OpenSTA warns about a delay table without its transition table and the reverse
    for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        if (getattr(group, delay) is None) != (getattr(group, transition) is None):
            raise ValueError(f"{where}: {delay} and {transition} must be given together")
    for kind in TABLES + CONSTRAINTS:
        table = getattr(group, kind)
        if table is None:
            continue
        _check_table(table, f"{where} {kind}")
        if kind in TABLES and table.index_2 is None:
            raise ValueError(f"{where} {kind}: a delay or transition table needs two axes")


def _check_storage(cell: CellView):
    storage = cell.storage
    if storage.kind not in STORAGE:
        raise ValueError(f"{cell.name}: storage kind {storage.kind!r} is neither ff nor latch")
    if len(storage.variables) != 2 or not all(storage.variables):
        raise ValueError(f"{cell.name}: {storage.kind} needs two state variables, "
                         f"not {storage.variables!r}")
    unknown = sorted(set(storage.attributes) - set(STORAGE[storage.kind]))
    if unknown:
        raise ValueError(f"{cell.name}: {storage.kind} has no attribute {', '.join(unknown)}")
    missing = [name for name in STORAGE[storage.kind][:2] if not storage.attributes.get(name)]
    if missing:
        raise ValueError(f"{cell.name}: {storage.kind} needs {' and '.join(missing)}")
    for name in ("clear_preset_var1", "clear_preset_var2"):
        value = storage.attributes.get(name)
        if value is not None and value not in STATES:
            raise ValueError(f"{cell.name}: {name} {value!r} is none of {' '.join(STATES)}")


def _write_table(writer: _Writer, kind: str, template: str, table: Table):
    writer.open(kind, template)
    writer.line(f"index_1 ({_row(table.index_1)});")
    if table.index_2 is None:
        writer.line(f"values ({_row(table.values[0])});")
        writer.close()
        return
    writer.line(f"index_2 ({_row(table.index_2)});")
    writer.line("values ( \\")
    writer.depth += 1
    for count, row in enumerate(table.values):
        ending = ", \\" if count < len(table.values) - 1 else " \\"
        writer.line(_row(row) + ending)
    writer.depth -= 1
    writer.line(");")
    writer.close()


def _write_cell(writer: _Writer, cell: CellView, template):
    writer.open("cell", cell.name)
    writer.attribute("area", number(cell.area))
    for name, kind in ((cell.power_pin, "primary_power"), (cell.ground_pin, "primary_ground")):
        writer.open("pg_pin", name)
        writer.attribute("voltage_name", name)
        writer.attribute("pg_type", kind)
        writer.close()

    order = {"input": 0, "output": 1}
    for pin in sorted(cell.pins, key=lambda pin: order.get(pin.direction, 2)):
        writer.open("pin", pin.name)
        if pin.clock:
            writer.attribute("clock", "true")
        writer.attribute("direction", pin.direction)
        writer.attribute("related_power_pin", cell.power_pin)
        writer.attribute("related_ground_pin", cell.ground_pin)
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = getattr(pin, name)
            if value is not None:
                writer.attribute(name, number(value))
        for name in ("function", "three_state"):
            value = getattr(pin, name)
            if value is not None:
                writer.attribute(name, value, quoted=True)
        for name in ("max_capacitance", "max_transition"):
            value = getattr(pin, name)
            if value is not None:
                writer.attribute(name, number(value))

        for group in pin.timing:
            writer.open("timing")
            writer.attribute("related_pin", group.related_pin, quoted=True)
            if group.timing_sense is not None:
                writer.attribute("timing_sense", group.timing_sense)
            writer.attribute("timing_type", group.timing_type)
            if group.when is not None:
                writer.attribute("when", group.when, quoted=True)
            if group.sdf_cond is not None:
                writer.attribute("sdf_cond", group.sdf_cond, quoted=True)
            if group.sdf_edges is not None:
                writer.attribute("sdf_edges", group.sdf_edges)
            for kind in TABLES + CONSTRAINTS:
                table = getattr(group, kind)
                if table is not None:
                    _write_table(writer, kind, template(kind, table), table)
            writer.close()
        writer.close()

    # storage after the pins
    if cell.storage is not None:
        storage = cell.storage
        writer.open(storage.kind, ",".join(storage.variables))
        for name in STORAGE[storage.kind]:
            if name in storage.attributes:
                writer.attribute(name, storage.attributes[name],
                                 quoted=not name.startswith("clear_preset_var"))
        writer.close()
    writer.close()


def _shape(kind, table):
    family = "delay" if kind in TABLES else "constraint"
    if table.index_2 is None:
        return family, len(table.index_1)
    return family, len(table.index_1), len(table.index_2)


def _template(header, kind, table, where):
    if kind in TABLES:
        shape = f"{len(table.index_1)}x{len(table.index_2)}"
        return (f"TIMING_DELAY_{shape}", (header.variable_1, header.variable_2), table.index_1,
                table.index_2)
    if table.index_2 is None:
        if header.mpw_template is None:
            raise ValueError(f"{where} {kind}: the header has no one-axis constraint template")
        if len(table.index_1) == len(header.mpw_index_1):
            return header.mpw_template, (header.mpw_variable_1,), header.mpw_index_1, None
        return (f"mpw_CONSTRAINT_{len(table.index_1)}", (header.mpw_variable_1,), table.index_1,
                None)
    if header.constraint_template is None:
        raise ValueError(f"{where} {kind}: the header has no constraint template")
    variables = (header.constraint_variable_1, header.constraint_variable_2)
    if (len(table.index_1), len(table.index_2)) == (len(header.constraint_index_1),
                                                    len(header.constraint_index_2)):
        return (header.constraint_template, variables, header.constraint_index_1,
                header.constraint_index_2)
    shape = f"{len(table.index_1)}x{len(table.index_2)}"
    return f"CONSTRAINT_{shape}", variables, table.index_1, table.index_2


def write_library(path, name, header, corner, cells: Iterable[CellView], generator):
    writer = _Writer()
    writer.open("library", name)
    writer.attribute("comment", f"written by {generator}", quoted=True)
    writer.attribute("delay_model", "table_lookup")

    # units
    for unit in ("time_unit", "voltage_unit", "current_unit",
                 "leakage_power_unit", "pulling_resistance_unit"):
        writer.attribute(unit, getattr(header, unit), quoted=True)
    scale, unit = header.capacitive_load_unit
    writer.line(f"capacitive_load_unit ({number(scale)}, {unit});")

    # thresholds
    for kind in ("input_threshold_pct", "output_threshold_pct",
                 "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        for edge in ("rise", "fall"):
            writer.attribute(f"{kind}_{edge}", number(getattr(header, f"{kind}_{edge}")))
    writer.attribute("slew_derate_from_library", number(header.slew_derate_from_library))

    # conditions
    writer.attribute("nom_process", number(header.nom_process))
    writer.attribute("nom_voltage", number(header.nom_voltage))
    writer.attribute("nom_temperature", number(header.nom_temperature))
    writer.attribute("default_max_transition", number(header.default_max_transition))
    writer.line(f"voltage_map (VDD, {number(header.nom_voltage)});")
    writer.line("voltage_map (VSS, 0);")
    writer.open("operating_conditions", corner)
    writer.attribute("process", number(header.nom_process))
    writer.attribute("voltage", number(header.nom_voltage))
    writer.attribute("temperature", number(header.nom_temperature))
    writer.close()
    writer.attribute("default_operating_conditions", corner)

    # ABC reads a table only when its index has the length of its template's, so every
    # refined shape gets a template of its own; the delay template is always declared
    cells = list(cells)
    templates = {("delay", len(header.index_1), len(header.index_2)): (
        header.template, (header.variable_1, header.variable_2), header.index_1, header.index_2)}
    for cell in cells:
        if cell.storage is not None:
            _check_storage(cell)
        for pin in cell.pins:
            for group in pin.timing:
                where = f"{cell.name}/{pin.name} {group.timing_type} from {group.related_pin}"
                _check_group(group, where)
                for kind in TABLES + CONSTRAINTS:
                    table = getattr(group, kind)
                    if table is not None and _shape(kind, table) not in templates:
                        templates[_shape(kind, table)] = _template(header, kind, table, where)
    for name, variables, index_1, index_2 in templates.values():
        writer.open("lu_table_template", name)
        for count, variable in enumerate(variables, 1):
            writer.attribute(f"variable_{count}", variable)
        writer.line(f"index_1 ({_row(index_1)});")
        if index_2 is not None:
            writer.line(f"index_2 ({_row(index_2)});")
        writer.close()

    def template(kind, table):
        return templates[_shape(kind, table)][0]

    for cell in cells:
        writer.line()
        _write_cell(writer, cell, template)
    writer.close()

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(writer.lines) + "\n")


# reading

@dataclass
class Group:
    kind: str
    arguments: list[str]
    line: int
    attributes: dict[str, str] = field(default_factory=dict)
    complex: list[tuple[str, list[str]]] = field(default_factory=list)
    groups: list[Group] = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def complex_values(self, name):
        return [arguments for kind, arguments in self.complex if kind == name]


ARGUMENTS = r'((?:"[^"]*"|[^)"])*)'
OPEN = re.compile(r"\s*(\w+)\s*\(" + ARGUMENTS + r"\)\s*\{")
COMPLEX = re.compile(r"\s*(\w+)\s*\(" + ARGUMENTS + r"\)\s*;")
SIMPLE = re.compile(r'\s*(\w+)\s*:\s*("[^"]*"|[^;"]+?)\s*;')
CLOSE = re.compile(r"\s*\}\s*;?")


def split_arguments(text: str) -> list[str]:
    arguments, current, quoted = [], "", False
    for character in text:
        if character == '"':
            quoted = not quoted
        elif character == "," and not quoted:
            arguments.append(current.strip())
            current = ""
            continue
        current += character
    if current.strip() or arguments:
        arguments.append(current.strip())
    return [argument.strip('"') for argument in arguments]


def _statements(lines: Iterable[str], source):
    in_comment = False
    pending, start = "", 0
    for line_number, raw in enumerate(lines, 1):
        text, kept, position = raw.rstrip("\n"), [], 0
        while position < len(text):
            if in_comment:
                end = text.find("*/", position)
                if end < 0:
                    break
                in_comment, position = False, end + 2
            else:
                begin = text.find("/*", position)
                if begin < 0:
                    kept.append(text[position:])
                    break
                kept.append(text[position:begin])
                in_comment, position = True, begin + 2
        text = "".join(kept)

        if not pending:
            start = line_number
        if text.rstrip().endswith("\\"):
            pending += text.rstrip()[:-1] + " "
            continue
        pending += text
        if pending.strip():
            yield start, pending
        pending = ""
    if in_comment:
        raise LibertyError(f"{source}: comment is not closed at the end of the file")
    if pending.strip():
        yield start, pending


def parse(lines: Iterable[str], source="<text>", open_groups=False) -> list[Group]:
    root = Group("", [], 0)
    stack = [root]
    for line, text in _statements(lines, source):
        position = 0
        while text[position:].strip():
            if match := OPEN.match(text, position):
                group = Group(match[1], split_arguments(match[2]), line)
                stack[-1].groups.append(group)
                stack.append(group)
            elif match := CLOSE.match(text, position):
                if len(stack) == 1:
                    raise LibertyError(f"{source}:{line}: '}}' closes no group")
                stack.pop()
            elif len(stack) == 1:
                raise LibertyError(f"{source}:{line}: statement outside a group: {text.strip()}")
            elif match := COMPLEX.match(text, position):
                stack[-1].complex.append((match[1], split_arguments(match[2])))
            elif match := SIMPLE.match(text, position):
                stack[-1].attributes[match[1]] = match[2].strip('"')
            else:
                raise LibertyError(f"{source}:{line}: cannot parse: {text[position:].strip()}")
            position = match.end()
    if len(stack) > 1 and not open_groups:
        group = stack[-1]
        raise LibertyError(f"{source}:{group.line}: group {group.kind} ({', '.join(group.arguments)}) "
                           "is not closed by the end of the file")
    return root.groups


def _float(group: Group, name, source):
    value = group.attributes.get(name)
    if value is None:
        return None
    try:
        return float(value)
    except ValueError:
        raise LibertyError(f"{source}:{group.line}: {name} '{value}' is not a number") from None


def _numbers(text, name, source, line):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise LibertyError(f"{source}:{line}: {name} '{text}' is not a list of numbers") from None


def _read_table(group: Group, templates, source) -> Table:
    template = templates.get(group.arguments[0] if group.arguments else "", {})
    axes = {}
    for name in ("index_1", "index_2"):
        given = group.complex_values(name)
        if given:
            axes[name] = _numbers(given[-1][0], name, source, group.line)
        elif name in template:
            axes[name] = template[name]
        elif name == "index_2" and template.get("axes", 1) == 1:
            axes[name] = None
        else:
            raise LibertyError(f"{source}:{group.line}: {group.kind} has no {name}")
    values = group.complex_values("values")
    if not values:
        raise LibertyError(f"{source}:{group.line}: {group.kind} has no values")
    rows = [_numbers(row, "values", source, group.line) for row in values[-1]]
    if axes["index_2"] is None:
        if len(rows) != 1 or len(rows[0]) != len(axes["index_1"]):
            raise LibertyError(f"{source}:{group.line}: {group.kind} values are not one row of "
                               f"{len(axes['index_1'])}")
    elif len(rows) != len(axes["index_1"]) or any(len(row) != len(axes["index_2"]) for row in rows):
        raise LibertyError(f"{source}:{group.line}: {group.kind} values are not "
                           f"{len(axes['index_1'])} by {len(axes['index_2'])}")
    return Table(axes["index_1"], axes["index_2"], rows)


def _read_storage(group: Group, source) -> Storage | None:
    found = [storage for storage in group.groups if storage.kind in STORAGE]
    if not found:
        return None
    if len(found) > 1:
        raise LibertyError(f"{source}:{found[1].line}: cell {group.arguments[0]} has more than "
                           "one ff or latch group")
    storage = found[0]
    if len(storage.arguments) != 2 or not all(storage.arguments):
        raise LibertyError(f"{source}:{storage.line}: {storage.kind} needs two state variables")
    return Storage(storage.kind, tuple(storage.arguments), dict(storage.attributes))


def _read_cell(group: Group, templates, source) -> CellView:
    area = _float(group, "area", source)
    cell = CellView(group.arguments[0], area if area is not None else 0.0, [],
                    storage=_read_storage(group, source))
    for pg_pin in group.children("pg_pin"):
        kind = pg_pin.attributes.get("pg_type")
        if kind == "primary_power":
            cell.power_pin = pg_pin.arguments[0]
        elif kind == "primary_ground":
            cell.ground_pin = pg_pin.arguments[0]

    for pin_group in group.children("pin"):
        clock = pin_group.attributes.get("clock", "false")
        if clock not in ("true", "false"):
            raise LibertyError(f"{source}:{pin_group.line}: clock '{clock}' is neither true "
                               "nor false")
        for name in pin_group.arguments:
            pin = Pin(name, pin_group.attributes.get("direction", ""),
                      function=pin_group.attributes.get("function"),
                      three_state=pin_group.attributes.get("three_state"),
                      clock=clock == "true")
            for attribute in ("capacitance", "rise_capacitance", "fall_capacitance",
                              "max_capacitance", "max_transition"):
                setattr(pin, attribute, _float(pin_group, attribute, source))
            for timing in pin_group.children("timing"):
                entry = TimingGroup(timing.attributes.get("related_pin", ""),
                                    timing.attributes.get("timing_sense"),
                                    timing.attributes.get("timing_type", "combinational"),
                                    timing.attributes.get("when"),
                                    timing.attributes.get("sdf_cond"),
                                    sdf_edges=timing.attributes.get("sdf_edges"))
                for kind in TABLES + CONSTRAINTS:
                    tables = timing.children(kind)
                    if tables:
                        setattr(entry, kind, _read_table(tables[-1], templates, source))
                pin.timing.append(entry)
            cell.pins.append(pin)
    return cell


def read_library(path) -> list[CellView]:
    source = str(path)
    with open(path) as handle:
        groups = parse(handle, source)
    libraries = [group for group in groups if group.kind == "library"]
    if len(libraries) != 1 or len(groups) != 1:
        raise LibertyError(f"{source}: expected one library group, found {len(groups)} groups")
    library = libraries[0]

    templates = {}
    for template in library.children("lu_table_template"):
        known = templates.setdefault(template.arguments[0], {})
        known["axes"] = 2 if "variable_2" in template.attributes else 1
        for name in ("index_1", "index_2"):
            given = template.complex_values(name)
            if given:
                known[name] = _numbers(given[-1][0], name, source, template.line)

    return [_read_cell(cell, templates, source) for cell in library.children("cell")]
