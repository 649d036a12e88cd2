import re
from pathlib import Path

from .netlist import MODELS
from .shift import ShiftError, model_files

SUFFIX = "_aged"
DEVICE_LINE = re.compile(r"^(x\S*(?:\s+\S+){4}\s+)(sg13_lv_[np]mos)(\s|$)", re.IGNORECASE)


def wrapper_lines(kit, corner):
    """The kit's lv MOS subcircuits as sg13_lv_nmos_aged and sg13_lv_pmos_aged.

    The kit pins the PSP instance parameters delvto = 0 and factuo = 1, so the copies take
    them from the subcircuit parameters dvt and fuo, which default to the fresh device. The
    parameter file is included by its absolute path, because the copy lives under build/.
    """
    _, model, parameters = model_files(kit, corner)
    if not model.is_file():
        raise ShiftError(f"{model}: missing")
    lines = model.read_text().splitlines()
    found = []
    for name in MODELS:
        found += wrapper(lines, name, parameters, model)
    return found


def wrapper(lines, name, parameters, model):
    start = next((k for k, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", name]), None)
    if start is None:
        raise ShiftError(f"{model}: no .subckt {name}")
    end = next((k for k in range(start, len(lines)) if lines[k].strip().lower() == ".ends"), None)
    if end is None:
        raise ShiftError(f"{model}: .subckt {name} has no .ends")
    body = lines[start:end + 1]
    body[0] = body[0].replace(name, name + SUFFIX, 1)
    header_end = next(k for k in range(1, len(body)) if not body[k].startswith("+"))
    body.insert(header_end, "+ dvt=0 fuo=1")

    counts = {"include": 0, "delvto": 0, "factuo": 0}
    for k, line in enumerate(body):
        stripped = line.strip()
        if stripped.lower().startswith(".include") and "sg13g2_moslv_parm.lib" in stripped:
            body[k] = f".include {parameters}"
            counts["include"] += 1
        elif re.fullmatch(r"\+\s*delvto\s*=\s*0", stripped):
            body[k] = line.replace(stripped, "+ delvto=dvt")
            counts["delvto"] += 1
        elif re.fullmatch(r"\+\s*factuo\s*=\s*1", stripped):
            body[k] = line.replace(stripped, "+ factuo=fuo")
            counts["factuo"] += 1
    if counts["include"] != 1 or counts["delvto"] == 0 or counts["delvto"] != counts["factuo"]:
        raise ShiftError(f"{model}: .subckt {name} has {counts['include']} parameter includes, "
                         f"{counts['delvto']} delvto = 0 and {counts['factuo']} factuo = 1, where "
                         "one include and a pair for each instance are expected")
    return body


def aged_device_line(line, shift):
    """A device line of the kit on its aged wrapper, with the device's own shift."""
    match = DEVICE_LINE.match(line)
    if not match:
        raise ShiftError(f"'{line}' is not a device line on sg13_lv_nmos or sg13_lv_pmos")
    return (f"{match.group(1)}{match.group(2).lower()}{SUFFIX}{line[match.end(2):]} "
            f"dvt={shift.dvt:.6g} fuo={shift.fuo:.6g}")


def aged_cell_lines(cell, shifts):
    """The cell's subcircuit with every device on its wrapper; `shifts` by device name."""
    missing = [d.name for d in cell.devices if d.name not in shifts]
    if missing:
        raise ShiftError(f"{cell.name}: no shift for {', '.join(missing)}")
    names = {d.name for d in cell.devices}
    lines, placed = [], set()
    for line in cell.lines:
        words = line.split()
        if words and words[0] in names:
            lines.append(aged_device_line(line, shifts[words[0]]))
            placed.add(words[0])
        else:
            lines.append(line)
    if placed != names:
        raise ShiftError(f"{cell.name}: devices {sorted(names - placed)} have no line of their own")
    return lines


def write_aged_netlist(kit, corner, cell, shifts, path, note):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = [f"* {cell.name} aged ({note}), written by agedlib from {kit.spice}",
            *wrapper_lines(kit, corner), "", *aged_cell_lines(cell, shifts)]
    path.write_text("\n".join(text) + "\n")
    return path
