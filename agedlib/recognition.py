import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .kit import Kit, KitError
from .logic import LogicError, recognise
from .netlist import MODELS, NetlistError, cell_names, read_cell
from .report import ReportError, commit

COMMAND = "python3 -m agedlib.recognition"
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(\d+)|([!'&*|+^()]))")
SCAN = re.compile(r'/\*.*?\*/|\b(function|three_state)\s*:\s*"([^"]*)"|"(?:[^"\\]|\\.)*"'
                  r'|(\w+)\s*\(([^()]*)\)\s*\{|(\})', re.S)
QUOTED = re.compile(r"'([^']*)'")


class ExpressionError(ValueError):
    pass


class Expression:
    """A Liberty boolean expression, with ' and ! before ^, ^ before AND and AND before OR."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokenise(text)
        self.position = 0
        if not self.tokens:
            raise ExpressionError(f"empty expression '{text}'")
        self.tree = self._or()
        if self.position < len(self.tokens):
            raise ExpressionError(f"unexpected '{self.tokens[self.position][1]}' in '{text}'")

    @property
    def names(self):
        found, pending = set(), [self.tree]
        while pending:
            node = pending.pop()
            if node[0] == "name":
                found.add(node[1])
            elif node[0] != "constant":
                pending.extend(node[1:])
        return found

    def __call__(self, levels):
        return self._value(self.tree, levels)

    def _value(self, node, levels):
        kind = node[0]
        if kind == "constant":
            return node[1]
        if kind == "name":
            if node[1] not in levels:
                raise ExpressionError(f"'{self.text}' names {node[1]}, which has no level")
            return levels[node[1]]
        values = [self._value(child, levels) for child in node[1:]]
        if kind == "not":
            return 1 - values[0]
        if kind == "and":
            return values[0] & values[1]
        if kind == "xor":
            return values[0] ^ values[1]
        return values[0] | values[1]

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        if token[0] is None:
            raise ExpressionError(f"'{self.text}' ends early")
        self.position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek()[1] in ("|", "+"):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            kind, text = self._peek()
            if text in ("&", "*"):
                self._take()
            elif not (kind in ("name", "constant") or text in ("(", "!")):
                return node

            # two operands side by side are an AND
            node = ("and", node, self._xor())

    def _xor(self):
        node = self._unary()
        while self._peek()[1] == "^":
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        kind, text = self._take()
        if text == "!":
            return ("not", self._unary())
        if kind == "name":
            node = ("name", text)
        elif kind == "constant":
            node = ("constant", int(text))
        elif text == "(":
            node = self._or()
            if self._take()[1] != ")":
                raise ExpressionError(f"unbalanced parentheses in '{self.text}'")
        else:
            raise ExpressionError(f"unexpected '{text}' in '{self.text}'")
        while self._peek()[1] == "'":
            self._take()
            node = ("not", node)
        return node


def tokenise(text):
    tokens, position = [], 0
    while position < len(text.rstrip()):
        match = TOKEN.match(text, position)
        if not match:
            raise ExpressionError(f"cannot read '{text[position:].strip()}' in '{text}'")
        name, number, operator = match.groups()
        if number is not None and number not in ("0", "1"):
            raise ExpressionError(f"constant {number} in '{text}' is neither 0 nor 1")
        if name is not None:
            tokens.append(("name", name))
        elif number is not None:
            tokens.append(("constant", number))
        else:
            tokens.append(("operator", operator))
        position = match.end()
    return tokens


def kit_pins(liberty):
    """Function and three_state by cell and pin, from the pin groups directly inside each cell group."""
    pins, groups = {}, []
    for match in SCAN.finditer(Path(liberty).read_text()):
        attribute, text, kind, argument, close = match.group(1, 2, 3, 4, 5)
        if kind:
            groups.append((kind, argument.strip().strip('"')))
        elif close:
            if groups:
                groups.pop()
        elif attribute is not None and len(groups) >= 2:
            (parent, cell), (child, pin) = groups[-2:]
            if parent == "cell" and child == "pin":
                pins.setdefault(cell, {}).setdefault(pin, {})[attribute] = text
    return pins


def refusal(error):
    """Reason a subcircuit is not recognised, from the error that stopped it."""
    message = str(error)
    if "has no devices" in message:
        return "has no devices (filler)"
    quoted = QUOTED.search(message)
    if "device" in message and quoted:
        words = [word for word in quoted.group(1).split()[1:] if "=" not in word]
        if words and words[-1].lower() not in MODELS:
            return f"device model {words[-1]} is neither {' nor '.join(MODELS)}"
    return message.split(": ", 1)[-1]


@dataclass
class Mismatch:
    cell: str
    pin: str
    attribute: str
    text: str
    detail: str


@dataclass
class Recognition:
    cells: list[str]
    recognised: list[str] = field(default_factory=list)
    equal: list[str] = field(default_factory=list)
    mismatches: list[Mismatch] = field(default_factory=list)
    refused: list[tuple[str, str, str]] = field(default_factory=list)
    holding: list[str] = field(default_factory=list)
    sequential: list[str] = field(default_factory=list)
    sequential_equal: list[str] = field(default_factory=list)

    @property
    def counts(self):
        mismatching = {mismatch.cell for mismatch in self.mismatches}
        return {"cells in the SPICE file": len(self.cells),
                "recognised as combinational": len(self.recognised),
                "equal to the kit's function and three_state": len(self.equal),
                "mismatching the kit's function and three_state":
                    len(mismatching & set(self.recognised)),
                "holding state": len(self.holding),
                "recognised as sequential": len(self.sequential),
                "equal to the kit's Verilog": len(self.sequential_equal),
                "mismatching the kit's Verilog": len(mismatching & set(self.sequential)),
                "not recognised": len(self.refused)}


def differences(logic, pin, attribute, text, expected):
    """Mismatch where the kit's expression differs from expected(row level); None skips the vector."""
    cell = logic.cell
    try:
        expression = Expression(text)
        differing = []
        for vector, row in logic.table.items():
            level = expected(row[pin])
            if level is not None and expression(dict(zip(cell.inputs, vector))) != level:
                differing.append("".join(map(str, vector)))
    except ExpressionError as error:
        return [Mismatch(cell.name, pin, attribute, text, str(error))]
    if differing:
        return [Mismatch(cell.name, pin, attribute, text,
                         f"differs at {' '.join(cell.inputs)} = {', '.join(differing)}")]
    return []


def compare(logic, pins):
    cell, mismatches = logic.cell, []
    for pin in cell.outputs:
        attributes = pins.get(pin, {})
        function, three_state = attributes.get("function"), attributes.get("three_state")
        recognised = logic.three_state.get(pin)
        if function is None:
            mismatches.append(Mismatch(cell.name, pin, "function", "", "the kit gives no function"))
        else:
            mismatches += differences(logic, pin, "function", function,
                                      lambda level: None if level == "Z" else level)
        if three_state is None and recognised is not None:
            mismatches.append(Mismatch(cell.name, pin, "three_state", "",
                                       f"the kit gives no three_state, recognised {recognised}"))
        elif three_state is not None and recognised is None:
            mismatches.append(Mismatch(cell.name, pin, "three_state", three_state,
                                       "recognised as always driven"))
        elif three_state is not None:
            mismatches += differences(logic, pin, "three_state", three_state,
                                      lambda level: int(level == "Z"))
    return mismatches


def recognise_kit(kit):
    from .sequential import recognise_sequential
    from .verilog import VerilogError, compare_storage, kit_storage, read_module, read_primitives

    spice = kit.spice

    def detail(error, name):
        message = str(error).replace(f"{spice}:", "line ", 1)
        return message.removeprefix(f"{name}: ")

    def storage(cell):
        try:
            recognised = recognise_sequential(cell)
        except (NetlistError, LogicError) as error:
            reason = detail(error, cell.name)
            if "no clock" in reason:
                reason = "storage with no clock (keeper)"
            result.refused.append((cell.name, reason, detail(error, cell.name)))
            return
        result.sequential.append(cell.name)
        try:
            expected = kit_storage(read_module(verilog, cell.name, primitives))
        except VerilogError as error:
            message = str(error).replace(f"{verilog}:", "line ", 1)
            mismatches = [Mismatch(cell.name, "", "Verilog", "", message)]
        else:
            mismatches = compare_storage(recognised, expected)
        result.mismatches.extend(mismatches)
        if not mismatches:
            result.sequential_equal.append(cell.name)

    pins = kit_pins(kit.liberty("tt"))
    verilog, primitives = kit.verilog, read_primitives(kit.udp)
    result = Recognition(cell_names(spice))
    for name in result.cells:
        try:
            cell = read_cell(spice, name)
            logic = recognise(cell)
        except (NetlistError, LogicError) as error:
            if isinstance(error, LogicError) and "holds state" in str(error):
                result.holding.append(name)
                storage(cell)
            else:
                result.refused.append((name, refusal(error), detail(error, name)))
            continue
        if not cell.outputs:
            result.refused.append((name, "has no outputs (decoupling capacitor)",
                                   f"ports {' '.join(cell.ports)} are all rails"))
            continue
        result.recognised.append(name)
        mismatches = compare(logic, pins.get(name, {}))
        result.mismatches.extend(mismatches)
        if not mismatches:
            result.equal.append(name)
    return result


def escape(text):
    return text.replace("|", "\\|")


def write_report(result, kit, out, command):
    spice = kit.spice.relative_to(kit.root)
    liberty = kit.liberty("tt").relative_to(kit.root)
    verilog = kit.verilog.relative_to(kit.root)
    udp = kit.udp.relative_to(kit.root)
    lines = [f"Generated by agedlib/recognition.py with `{command}` on commit {commit()}.", "",
             "# Recognition of the kit cells", "",
             f"Every subcircuit of `{spice}` in the `{kit.name}` kit was read and recognised "
             "from its transistors. For each output of a cell recognised as combinational, the "
             f"`function` and `three_state` of that pin in `{liberty}` were evaluated over every "
             "input vector and compared with the recognised truth table. The `function` of a "
             "three-state output is compared only at the vectors where it is driven, and its "
             "`three_state` must be true at exactly the vectors where it floats. An output that "
             "only one side sees as three-state is a mismatch. Only these two attributes were "
             "read from the Liberty file.",
             "",
             "A cell whose evaluation holds state was recognised as a flip-flop or a latch from "
             "its storage nets, and its `ff` or `latch` group and output functions were compared "
             f"with those of its module in `{verilog}`. There, the gate primitives were followed "
             "from the storage primitive back to the ports, and the primitive's table in "
             f"`{udp}` gave the kind, the clock edge or open level, and the active levels of "
             "clear and preset. The kind, each group attribute (`clocked_on` and `next_state`, "
             "or `enable` and `data_in`, then `clear`, `preset` and, where both exist, "
             "`clear_preset_var1` and `clear_preset_var2`) and each output `function` over the "
             "inputs, `IQ` and `IQN` were compared. Both expressions were evaluated over every "
             "assignment of the names that either uses, with `IQN` as the complement of `IQ`. "
             "An attribute or output found on one side only is a mismatch.",
             "",
             "## Counts", "",
             "| cells | count |", "|---|---|"]
    lines += [f"| {label} | {count} |" for label, count in result.counts.items()]

    lines += ["", "## Cells not recognised", ""]
    if result.refused:
        lines += ["| cell | reason | error |", "|---|---|---|"]
        lines += [f"| {name} | {escape(reason)} | {escape(detail)} |"
                  for name, reason, detail in result.refused]
    else:
        lines.append("Every cell was recognised.")

    lines += ["", "## Mismatches", ""]
    if result.mismatches:
        lines += ["| cell | pin | attribute | kit value | difference |", "|---|---|---|---|---|"]
        lines += [f"| {m.cell} | {m.pin} | {m.attribute} | `{escape(m.text)}` | {escape(m.detail)} |"
                  for m in result.mismatches]
    else:
        lines.append("Every recognised cell is equal to the kit's function and three_state, "
                     "and every sequential cell to the kit's Verilog.")

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


def recognition_report(kit, out="reports/recognition.md", command=COMMAND):
    result = recognise_kit(kit)
    write_report(result, kit, out, command)
    return result


def main(argv=None, command=COMMAND) -> int:
    from .verilog import VerilogError

    parser = argparse.ArgumentParser(prog=command,
                                     description="compare recognised functions with the kit's")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--out", type=Path, default=Path("reports/recognition.md"))
    arguments = parser.parse_args(argv)

    try:
        result = recognition_report(Kit(arguments.kit), arguments.out, command)
    except (KitError, ReportError, VerilogError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    for label, count in result.counts.items():
        print(f"{label:48s} {count}")
    for mismatch in result.mismatches:
        print(f"FAIL {mismatch.cell} {mismatch.pin} {mismatch.attribute} {mismatch.detail}",
              file=sys.stderr)
    print(f"wrote {arguments.out}")
    return 1 if result.mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
