import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
AGED_MODELS = {"sg13_lv_nmos_aged": "n", "sg13_lv_pmos_aged": "p"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$")


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ng: int = 1
    m: int = 1

    @property
    def channel(self):
        return (self.drain, self.source)


@dataclass
class Cell:
    name: str
    ports: list[str]
    devices: list[Device]
    lines: list[str] = field(default_factory=list)
    vdd: str = ""
    vss: str = ""
    inputs: list[str] = field(default_factory=list)
    outputs: list[str] = field(default_factory=list)

    @property
    def nodes(self):
        names = set()
        for device in self.devices:
            names.update((device.drain, device.gate, device.source))
        return sorted(names)


def value(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read number '{text}'")
    number = float(match.group(1))
    return number * SUFFIXES.get(match.group(2), 1.0) if match.group(2) else number


def count(text, key, where):
    number = value(text, where)
    if number <= 0 or number != int(number):
        raise NetlistError(f"{where}: {key}={text} is not a positive whole number")
    return int(number)


def text_lines(path):
    data = Path(path).read_bytes()
    try:
        return data.decode("utf-8").splitlines()
    except UnicodeDecodeError as error:
        number = len((data[:error.start].decode("utf-8") + "x").splitlines())
        raise NetlistError(f"{path}:{number}: byte 0x{data[error.start]:02x} is not UTF-8") from None


def logical_lines(path):
    """Joined continuation lines as (first line number, text, raw lines)."""
    joined = []
    for number, raw in enumerate(text_lines(path), 1):
        text = raw.split("$")[0].rstrip()
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            first, body, raws = joined[-1]
            joined[-1] = (first, body + " " + text[1:].strip(), raws + [raw])
        else:
            joined.append((number, text.strip(), [raw]))
    return joined


def read_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    cell, start = None, 0
    for number, text, raws in logical_lines(path):
        where = f"{path}:{number}"
        lower = text.lower()
        if cell is None:
            words = lower.split()
            if len(words) >= 2 and words[0] == ".subckt" and words[1] == name.lower():
                cell = Cell(text.split()[1], text.split()[2:], [], list(raws))
                start = number
            continue
        cell.lines.extend(raws)
        if not text or text.startswith("*"):
            continue
        if lower.split()[0] == ".subckt":
            break
        if lower.split()[0] == ".ends":
            finish(cell, where)
            return cell
        if lower[0] == "x":
            cell.devices.append(device(text, where))
        else:
            raise NetlistError(f"{where}: unparsed line '{text}'")
    if cell is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    raise NetlistError(f"{path}:{start}: subcircuit {name} has no .ends")


def device(text, where):
    words = text.split()
    nets = [w for w in words[1:] if "=" not in w]
    params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if len(nets) != 5:
        raise NetlistError(f"{where}: device needs four terminals and a model: '{text}'")
    model = nets[4].lower()
    if model not in MODELS and model not in AGED_MODELS:
        raise NetlistError(f"{where}: unknown device model '{nets[4]}'")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: device without {key}: '{text}'")
    return Device(
        name=words[0], kind={**MODELS, **AGED_MODELS}[model], drain=nets[0], gate=nets[1], source=nets[2],
        bulk=nets[3], model=model, w=value(params["w"], where), l=value(params["l"], where),
        ng=count(params.get("ng", "1"), "ng", where), m=count(params.get("m", "1"), "m", where))


def finish(cell, where):
    if not cell.devices:
        raise NetlistError(f"{where}: subcircuit {cell.name} has no devices")
    bulks = {kind: {d.bulk for d in cell.devices if d.kind == kind} for kind in "np"}
    for kind, rail in (("p", "vdd"), ("n", "vss")):
        if len(bulks[kind]) > 1:
            raise NetlistError(f"{where}: {cell.name} has {kind}MOS bulks on {sorted(bulks[kind])}")
        if bulks[kind]:
            setattr(cell, rail, next(iter(bulks[kind])))
    if not cell.vdd or not cell.vss:
        raise NetlistError(f"{where}: {cell.name} lacks a pMOS or an nMOS bulk to name its rails")
    for port in cell.ports:
        if port in (cell.vdd, cell.vss):
            continue
        gates = any(d.gate == port for d in cell.devices)
        channels = any(port in d.channel for d in cell.devices)
        if channels:
            cell.outputs.append(port)
        elif gates:
            cell.inputs.append(port)
        else:
            raise NetlistError(f"{where}: port {port} of {cell.name} reaches no device")
    for node in cell.nodes:
        if node in (cell.vdd, cell.vss) or node in cell.inputs:
            continue
        if not any(node in d.channel for d in cell.devices):
            raise NetlistError(f"{where}: gate net {node} of {cell.name} is driven by nothing")


def cell_names(path):
    names = []
    for _, text, _ in logical_lines(path):
        words = text.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.append(words[1])
    return names


def write_netlist(kit, name, corner, build):
    """The kit's subcircuit of a cell, unchanged, as build/CORNER/CELL.sp."""
    cell = read_cell(kit.spice, name)
    path = Path(build) / corner.name / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {name} from {kit.spice}, unchanged, written by agedlib\n"
                    + "\n".join(cell.lines) + "\n")
    return path
