import csv
from pathlib import Path

from .agednet import write_aged_netlist
from .hotcarrier import TABLE as HOTCARRIER, cell_traps, read_table
from .netlist import read_cell, write_netlist
from .shift import device_shift, oxide_capacitance
from .stress import Request, analyse
from .traps import read_traps

TRAPS = Path(__file__).resolve().parent.parent / "stress" / "traps.toml"


class AgeingError(Exception):
    pass


def device_duties(kit, corner, names, workers, build):
    """Duty cycle of every device of each cell in the corner's ageing state.

    A uniform corner puts every pMOS at its pMOS duty cycle and every nMOS at its nMOS one. A
    workload corner holds every input at its signal probability and reads each device's duty
    cycle from the operating points of the base corner, three-state outputs held at a
    bus-high probability of 0.5. A hot-carrier corner takes the duty cycles of its workload.
    """
    if not corner.ageing:
        raise AgeingError(f"corner {corner.name} has no ageing state")
    if corner.ageing[0] == "uniform":
        _, pmos, nmos = corner.ageing
        return {name: {d.name: pmos if d.kind == "p" else nmos
                       for d in read_cell(kit.spice, name).devices} for name in names}
    if corner.ageing[0] in ("workload", "hotcarrier"):
        probability = corner.ageing[1]
        requests = [Request(name, {pin: probability for pin in read_cell(kit.spice, name).inputs})
                    for name in names]
        results = analyse(kit, kit.corner(corner.base), requests, workers, build)
        return {result.cell.name: result.duty for result in results}
    raise AgeingError(f"corner {corner.name}: unknown ageing state {corner.ageing}")


def hot_carrier_traps(kit, corner, names, workers, build, table=HOTCARRIER):
    """Hot-carrier damage and interface traps of every device at a hot-carrier corner, every
    input at the corner's signal probability and toggle rate, three-state outputs held at a
    bus-high probability of 0.5."""
    if not corner.ageing or corner.ageing[0] != "hotcarrier":
        return {}
    _, probability, toggle = corner.ageing
    cells = {name: read_cell(kit.spice, name) for name in names}
    _, found = cell_traps(kit, corner, names,
                          lambda name: {pin: probability for pin in cells[name].inputs},
                          lambda name: {pin: toggle for pin in cells[name].inputs},
                          lambda name: {out: 0.5 for out in cells[name].outputs},
                          read_table(table), workers, build)
    return {name: {entry.device.name: entry for entry in entries}
            for name, entries in found.items()}


def write_netlists(kit, corner, names, workers, build, traps=TRAPS):
    """The netlist of each cell at the corner as build/CORNER/CELL.sp: the kit's subcircuit
    for a fresh corner, each device on its aged wrapper with its own shift for an aged one.
    An aged corner also gets build/CORNER/shifts.csv with every device's duty, hot-carrier
    damage and traps, and shift."""
    if not corner.ageing:
        return {name: write_netlist(kit, name, corner, build) for name in names}
    table = read_traps(traps)
    oxide = oxide_capacitance(kit, corner.base)
    duties = device_duties(kit, corner, names, workers, build)
    hot = hot_carrier_traps(kit, corner, names, workers, build)
    paths, rows = {}, []
    for name in names:
        cell = read_cell(kit.spice, name)
        shifts = {}
        for device in cell.devices:
            duty = duties[name][device.name]
            entry = hot.get(name, {}).get(device.name)
            damage, traps_hc = (entry.damage, entry.traps) if entry else (0.0, 0.0)
            shifts[device.name] = device_shift(table, oxide, device.kind, duty, traps_hc)
            rows.append([name, device.name, f"{device.kind}MOS", f"{duty:.6g}", f"{damage:.6g}",
                         f"{traps_hc:.6g}", f"{shifts[device.name].dvt * 1000:.4f}",
                         f"{shifts[device.name].fuo:.6f}"])
        paths[name] = write_aged_netlist(kit, corner.base, cell, shifts,
                                         Path(build) / corner.name / f"{name}.sp",
                                         f"corner {corner.name}, trap table {table.path}")
    with open(Path(build) / corner.name / "shifts.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cell", "device", "type", "duty", "hc_damage_c_per_um", "hc_traps_cm2",
                         "dvt_mv", "fuo"])
        writer.writerows(rows)
    return paths
