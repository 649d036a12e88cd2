import math
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .agednet import SUFFIX, aged_device_line, wrapper_lines
from .netlist import read_cell
from .runner import fill, number, parse
from .shift import Shift, device_shift, mobility_factor, oxide_capacitance, threshold_shift
from .traps import DUTIES, TYPES, read_traps

VDS = 0.05
STEP = 0.001
WEAK_BELOW = 0.2
THRESHOLD_LIMIT_MV = 1.0
MOBILITY_LIMIT_PCT = 0.5
REFERENCE = "sg13g2_inv_1"
FRESH = Shift(0.0, 1.0)


class SweepError(Exception):
    pass


@dataclass
class Row:
    kind: str
    duty: float
    shift: Shift                  # from the library's own path
    expected_dvt: float           # V, from the trap file for the type placed
    expected_fuo: float
    measured_dvt: float = math.nan
    measured_fuo: float = math.nan

    @property
    def name(self):
        return f"{TYPES[self.kind]}_dc{round(self.duty * 100):03d}"

    @property
    def threshold_error(self):
        """Measured less expected threshold shift, in mV."""
        return 1000 * (self.measured_dvt - self.expected_dvt)

    @property
    def mobility_error(self):
        """Measured less expected mobility factor, in percent of the expected one."""
        return 100 * (self.measured_fuo - self.expected_fuo) / self.expected_fuo

    @property
    def passed(self):
        return (abs(self.threshold_error) <= THRESHOLD_LIMIT_MV
                and abs(self.mobility_error) <= MOBILITY_LIMIT_PCT)

    def figures(self):
        return {f"{self.name}_threshold_error_mv": self.threshold_error,
                f"{self.name}_mobility_error_pct": self.mobility_error}


def expected_rows(traps, oxide):
    """Set shifts of each type and duty cycle, read from the trap rows of that very type, and
    the shift that the library's own path gives the device."""
    found = []
    for kind, name in TYPES.items():
        rows = traps.types[kind]
        for k, duty in enumerate(DUTIES):
            found.append(Row(kind, duty, device_shift(traps, oxide, kind, duty),
                             threshold_shift(oxide[kind], rows.interface[k], rows.oxide[k]),
                             mobility_factor(rows.alpha, rows.interface[k])))
    return found


# extraction

def derivative(x, y):
    return [(y[k + 1] - y[k - 1]) / (x[k + 1] - x[k - 1]) for k in range(1, len(x) - 1)]


def threshold(vgs, current, vds=VDS):
    """Maximum-transconductance extrapolation, Vgs(gm_max) - Id/gm_max - Vds/2.

    The peak of gm is placed by a parabola through the largest sample and its neighbours,
    and the current there by linear interpolation.
    """
    if len(vgs) != len(current) or len(vgs) < 5:
        raise SweepError(f"a sweep of {len(vgs)} gate voltages and {len(current)} currents")
    if any(b <= a for a, b in zip(vgs, vgs[1:])):
        raise SweepError("gate voltages do not rise")
    gm = derivative(vgs, current)
    k = max(range(len(gm)), key=gm.__getitem__)
    if k == 0 or k == len(gm) - 1:
        raise SweepError(f"transconductance peaks at the end of the sweep ({vgs[k + 1]:g} V)")
    g0, g1, g2 = gm[k - 1], gm[k], gm[k + 1]
    step = vgs[k + 2] - vgs[k + 1]
    curvature = g0 - 2 * g1 + g2
    offset = 0.5 * (g0 - g2) / curvature if curvature else 0.0
    peak = g1 - 0.25 * (g0 - g2) * offset
    where = vgs[k + 1] + offset * step
    at = current[k + 1] + (current[k + 2 if offset > 0 else k] - current[k + 1]) * abs(offset)
    return where - at / peak - vds / 2


def current_at(vgs, current, voltage):
    """Drain current at `voltage`, interpolated linearly in its logarithm."""
    for k in range(len(vgs) - 1):
        if vgs[k] <= voltage <= vgs[k + 1]:
            a, b = current[k], current[k + 1]
            if a <= 0 or b <= 0:
                raise SweepError(f"no positive current near {voltage:g} V")
            share = (voltage - vgs[k]) / (vgs[k + 1] - vgs[k])
            return math.exp(math.log(a) + share * (math.log(b) - math.log(a)))
    raise SweepError(f"{voltage:g} V lies outside the sweep")


def measure(rows, curves):
    """Threshold shift with fuo forced to 1 and mobility factor with dvt forced to 0, each
    against the fresh device of its type."""
    for kind in TYPES:
        vgs, by_tag = curves[kind]
        fresh = threshold(vgs, by_tag["fresh"])
        weak = fresh - WEAK_BELOW
        fresh_weak = current_at(vgs, by_tag["fresh"], weak)
        for row in rows:
            if row.kind != kind:
                continue
            row.measured_dvt = threshold(vgs, by_tag[f"t{row.name}"]) - fresh
            row.measured_fuo = current_at(vgs, by_tag[f"m{row.name}"], weak) / fresh_weak
    return rows


# decks

def reference_netlist(path):
    """The file that holds the reference cell, from a netlist that includes it."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".include" and len(words) == 2:
            included = Path(words[1].strip("'\""))
            if included.is_file() and any(
                    text.split()[:2] == [".subckt", REFERENCE]
                    for text in included.read_text().splitlines()):
                return included
    raise SweepError(f"{path} includes no netlist of {REFERENCE}")


def device_lines(netlist):
    """The reference cell's nMOS and pMOS lines, the devices that the sweep places."""
    cell = read_cell(netlist, REFERENCE)
    found = {}
    for device in cell.devices:
        line = next(line for line in cell.lines if line.split()[:1] == [device.name])
        found.setdefault(device.kind, (device.name, line))
    if set(found) != set(TYPES):
        raise SweepError(f"{REFERENCE} lacks an nMOS or a pMOS")
    return found


def placed(line, tag, shift):
    """The device of `line` on its own nets, aged by `shift`. A device that an aged corner's
    netlist already put on its wrapper is taken back to the kit's model first."""
    words = [word for word in line.split() if not word.lower().startswith(("dvt=", "fuo="))]
    words[0] = f"x{tag}"
    words[1:5] = [f"d_{tag}", "g", "0", "0"]
    words[5] = words[5].lower().removesuffix(SUFFIX)
    return aged_device_line(" ".join(words), shift)


def sweep_deck(kind, device, rows, header, wrappers, corner, data):
    sign = 1 if kind == "n" else -1
    name, line = device
    cases = [("fresh", FRESH)]
    for row in rows:
        if row.kind == kind:
            cases += [(f"t{row.name}", Shift(row.shift.dvt, 1.0)),
                      (f"m{row.name}", Shift(0.0, row.shift.fuo))]
    instances = []
    for tag, shift in cases:
        instances += [f"vd_{tag} d_{tag} 0 {number(sign * VDS)}", placed(line, tag, shift)]
    text = fill("device_sweep.sp", kind=kind, device=name, corner=corner, vds=number(sign * VDS),
                end=number(sign * 1.2), header=header, wrappers=wrappers,
                options="reltol=1e-6 abstol=1e-15", instances="\n".join(instances),
                step=number(sign * STEP), data=data,
                currents=" ".join(f"vd_{tag}#branch" for tag, _ in cases))
    return text, [tag for tag, _ in cases]


def read_curves(path, tags, sign):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: ngspice wrote no sweep data")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    wanted = [f"vd_{tag}#branch" for tag in tags]
    if names[1:] != wanted:
        raise SweepError(f"{path}: columns {names} are not the sweep and {len(tags)} currents")
    vgs, columns = [], [[] for _ in tags]
    for number_, text in enumerate(lines[1:], 2):
        if not text.strip():
            continue
        try:
            values = [float(word) for word in text.split()]
        except ValueError:
            raise SweepError(f"{path}:{number_}: unparsed line '{text}'") from None
        if len(values) != len(tags) + 1:
            raise SweepError(f"{path}:{number_}: {len(values)} values, not {len(tags) + 1}")
        vgs.append(sign * values[0])
        for column, value in zip(columns, values[1:]):
            column.append(-sign * value)
    return vgs, dict(zip(tags, columns))


def run_sweep(kit, corner, traps_path, folder, header=None, temp=None, netlist=None):
    """Threshold and mobility rows of both types at every duty cycle of the trap table.

    `netlist` holds the reference cell, the kit's SPICE file by default, and `header` the
    models and temperature of the corner, by default the kit's corner section at `temp`.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    traps = read_traps(traps_path)
    oxide = oxide_capacitance(kit, corner)
    rows = expected_rows(traps, oxide)
    wrappers = folder / "wrappers.sp"
    wrappers.write_text("* aged wrappers of the kit's lv MOS devices, written by agedlib\n"
                        + "\n".join(wrapper_lines(kit, corner)) + "\n")
    if header is None:
        model, section = kit.model_lib(corner)
        header = f".lib '{model}' {section}\n.temp {number(temp)}"
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text().rstrip("\n")
                                       + "\nset num_threads=1\n")
    devices = device_lines(netlist or kit.spice)
    curves = {}
    for kind, device in devices.items():
        data = f"sweep_{TYPES[kind]}.txt"
        (folder / data).unlink(missing_ok=True)
        text, tags = sweep_deck(kind, device, rows, header, wrappers.resolve(), corner, data)
        deck = folder / f"sweep_{TYPES[kind]}.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, env={**os.environ, **kit.env()})
        output = result.stdout + result.stderr
        (folder / f"sweep_{TYPES[kind]}.log").write_text(output)
        parse(output, [], result.returncode)
        curves[kind] = read_curves(folder / data, tags, 1 if kind == "n" else -1)
    return measure(rows, curves), traps


def describe(row):
    return (f"{TYPES[row.kind]} duty {row.duty:.1f}: threshold shift {row.measured_dvt * 1000:.3f} mV "
            f"against {row.expected_dvt * 1000:.3f} mV set ({row.threshold_error:+.3f} mV), "
            f"mobility factor {row.measured_fuo:.5f} against {row.expected_fuo:.5f} "
            f"({row.mobility_error:+.3f} %), {'pass' if row.passed else 'MISS'}")
