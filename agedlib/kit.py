from __future__ import annotations

import os
import re
from dataclasses import MISSING, dataclass, fields
from pathlib import Path

from agedlib.liberty import LibertyError, parse

KITS = ("ihp-sg13g2",)
CELLS = "libs.ref/sg13g2_stdcell"
# corner: kit Liberty file, model section, stated supply (V) and temperature (C)
CORNERS = {"tt": ("sg13g2_stdcell_typ_1p20V_25C.lib", "mos_tt", 1.2, 25.0)}
TEMPLATE = "TIMING_DELAY_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
MPW_TEMPLATE = "mpw_CONSTRAINT_4x4"
UNIT = re.compile(r"[0-9.]+\s*[A-Za-z]+")
CELL_START = re.compile(r"\s*cell\s*\(")


class KitError(Exception):
    pass


@dataclass
class Corner:
    """A corner's own name and conditions; a condition left None is taken from the header.

    An aged corner keeps its base corner's process, supply and temperature and adds an ageing
    state: ("uniform", pMOS duty, nMOS duty), ("workload", input signal probability) or
    ("hotcarrier", input signal probability, input toggle rate).
    """
    name: str
    process: str = "tt"
    vdd: float | None = None
    temp: float | None = None
    ageing: tuple = ()

    @property
    def base(self):
        return self.name.split("_", 1)[0]


def toggle_limit(probability):
    """Highest toggle rate of an input that changes at most once a cycle: it spends a cycle at
    each level between two changes."""
    return 2 * min(probability, 1 - probability)


def ageing_state(name):
    """Base corner and ageing state of a corner name: tt, tt_pLPnLN, tt_spSP or tt_spSP_aAA
    in percent."""
    base, _, state = name.partition("_")
    if not state:
        return base, ()
    uniform = re.fullmatch(r"p(\d{1,3})n(\d{1,3})", state)
    workload = re.fullmatch(r"sp(\d{1,3})", state)
    hot = re.fullmatch(r"sp(\d{1,3})_a(\d{1,3})", state)
    if uniform and all(int(v) <= 100 for v in uniform.groups()):
        return base, ("uniform", int(uniform.group(1)) / 100, int(uniform.group(2)) / 100)
    if workload and int(workload.group(1)) <= 100:
        return base, ("workload", int(workload.group(1)) / 100)
    if hot and int(hot.group(1)) <= 100:
        probability, toggle = int(hot.group(1)) / 100, int(hot.group(2)) / 100
        limit = toggle_limit(probability)
        if toggle > limit + 1e-12:
            raise KitError(f"corner {name}: toggle rate {toggle:g} exceeds {limit:g}, twice the "
                           f"smaller of the signal probabilities {probability:g} and "
                           f"{1 - probability:g}")
        return base, ("hotcarrier", probability, toggle)
    raise KitError(f"corner {name}: '{state}' is none of pLPnLN, spSP and spSP_aAA with "
                   "percentages from 0 to 100")


@dataclass
class Header:
    library: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    default_max_transition: float
    variable_1: str
    variable_2: str
    index_1: list[float]
    index_2: list[float]
    template: str = TEMPLATE
    constraint_template: str | None = None
    constraint_variable_1: str | None = None
    constraint_variable_2: str | None = None
    constraint_index_1: list[float] | None = None
    constraint_index_2: list[float] | None = None
    mpw_template: str | None = None
    mpw_variable_1: str | None = None
    mpw_index_1: list[float] | None = None


@dataclass
class Conventions:
    vdd: float
    temp: float
    input_threshold: dict
    output_threshold: dict
    slew_lower: dict
    slew_upper: dict
    derate: float
    slews: list
    loads: list

    @classmethod
    def from_header(cls, header, corner):
        for name, stated, nominal, unit in (("voltage", corner.vdd, header.nom_voltage, "V"),
                                            ("temperature", corner.temp, header.nom_temperature, "C")):
            if stated is not None and abs(stated - nominal) > 1e-9 * max(1.0, abs(nominal)):
                raise KitError(f"corner {corner.name} states a {name} of {stated:g} {unit}, but the "
                               f"header of {header.library} gives nom_{name} {nominal:g} {unit}")
        return cls(
            vdd=header.nom_voltage, temp=header.nom_temperature,
            input_threshold={"rise": header.input_threshold_pct_rise / 100,
                             "fall": header.input_threshold_pct_fall / 100},
            output_threshold={"rise": header.output_threshold_pct_rise / 100,
                              "fall": header.output_threshold_pct_fall / 100},
            slew_lower={"rise": header.slew_lower_threshold_pct_rise / 100,
                        "fall": header.slew_lower_threshold_pct_fall / 100},
            slew_upper={"rise": header.slew_upper_threshold_pct_rise / 100,
                        "fall": header.slew_upper_threshold_pct_fall / 100},
            derate=header.slew_derate_from_library,
            slews=list(header.index_1), loads=list(header.index_2))

    def ramp(self, slew, edge="rise"):
        """Full 0 to 100 % time of a straight ramp whose table slew is `slew` (ns).

        Liberty's table slew times slew_derate_from_library is the time between the slew thresholds.
        """
        return slew * self.derate / (self.slew_upper[edge] - self.slew_lower[edge])


class Kit:
    def __init__(self, name="ihp-sg13g2", root=None):
        if name not in KITS:
            raise KitError(f"unknown kit {name}, known kits are {', '.join(KITS)}")
        if root is None:
            base = os.environ.get("PDK_ROOT")
            if not base:
                raise KitError(f"PDK_ROOT is not set and no folder was given for kit {name}")
            root = Path(base) / name
        self.name = name
        self.root = Path(root).absolute()
        if not self.root.is_dir():
            raise KitError(f"kit {name} folder {self.root} does not exist")

    def _file(self, relative) -> Path:
        path = self.root / relative
        if not path.is_file():
            raise KitError(f"kit {self.name} has no file {path}")
        return path

    @property
    def spice(self) -> Path:
        return self._file(f"{CELLS}/spice/sg13g2_stdcell.spice")

    @property
    def lef(self) -> Path:
        return self._file(f"{CELLS}/lef/sg13g2_stdcell.lef")

    @property
    def verilog(self) -> Path:
        return self._file(f"{CELLS}/verilog/sg13g2_stdcell.v")

    @property
    def udp(self) -> Path:
        return self._file(f"{CELLS}/verilog/sg13g2_udp.v")

    @property
    def models_dir(self) -> Path:
        path = self.root / "libs.tech/ngspice/models"
        if not path.is_dir():
            raise KitError(f"kit {self.name} has no folder {path}")
        return path

    @property
    def spiceinit(self) -> Path:
        return self._file("libs.tech/ngspice/.spiceinit")

    def _corner(self, corner):
        base, _ = ageing_state(corner)
        if base not in CORNERS:
            raise KitError(f"kit {self.name} has no corner {base}, known corners are "
                           f"{', '.join(CORNERS)}")
        return CORNERS[base]

    def corner(self, name) -> Corner:
        _, _, vdd, temp = self._corner(name)
        return Corner(name, "tt", vdd, temp, ageing_state(name)[1])

    def liberty(self, corner) -> Path:
        return self._file(f"{CELLS}/lib/{self._corner(corner)[0]}")

    def model_lib(self, corner) -> tuple[Path, str]:
        section = self._corner(corner)[1]
        return self._file("libs.tech/ngspice/models/cornerMOSlv.lib"), section

    def header(self, corner) -> Header:
        return read_header(self.liberty(corner), sequential=True)

    def env(self) -> dict[str, str]:
        # the kit's .spiceinit finds the OSDI models through $PDK_ROOT/$PDK, so the folder must carry the kit name
        if self.root.name != self.name:
            raise KitError(f"kit folder {self.root} must be named {self.name} for ngspice")
        return {"PDK_ROOT": str(self.root.parent), "PDK": self.name, "OMP_NUM_THREADS": "1"}


# header

def _header_lines(handle):
    for line in handle:
        if CELL_START.match(line):
            return
        yield line


def read_header(path, sequential=False) -> Header:
    """The constraint templates are required only with `sequential`, because a library that
    agedlib wrote declares them only when some table uses them, and its header is read too."""
    source = str(path)
    try:
        with open(path) as handle:
            groups = parse(_header_lines(handle), source, open_groups=True)
    except OSError as error:
        raise KitError(f"cannot read {source}: {error.strerror}") from None
    except LibertyError as error:
        raise KitError(str(error)) from None

    libraries = [group for group in groups if group.kind == "library"]
    if not libraries or not libraries[0].arguments:
        raise KitError(f"{source}: no library group in the header")
    library = libraries[0]

    def text(group, name, owner="the header"):
        value = group.attributes.get(name)
        if value is None:
            raise KitError(f"{source}: {name} is missing from {owner}")
        return value

    def index(group, template, name):
        given = group.complex_values(name)
        if not given or len(given[-1]) != 1:
            raise KitError(f"{source}: {name} of {template} is missing or not one list")
        try:
            values = [float(value) for value in given[-1][0].split(",")]
        except ValueError:
            raise KitError(f"{source}: {name} of {template} '{given[-1][0]}' is not a list "
                           "of numbers") from None
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise KitError(f"{source}: {name} of {template} is not increasing")
        return values

    def template(name, axes, required=True):
        found = [group for group in library.children("lu_table_template")
                 if group.arguments == [name]]
        if not found:
            if required:
                raise KitError(f"{source}: lu_table_template ({name}) is missing from the header")
            return {}
        group, read = found[0], {}
        for axis in (1, 2):
            variable, axis_index = f"variable_{axis}", f"index_{axis}"
            if axis <= axes:
                read[variable] = text(group, variable, name)
                read[axis_index] = index(group, name, axis_index)
            elif variable in group.attributes or group.complex_values(axis_index):
                raise KitError(f"{source}: {name} has {variable} or {axis_index}, which a "
                               f"template of {axes} axis must not have")
        return read

    def capacitive_load_unit():
        given = library.complex_values("capacitive_load_unit")
        if not given:
            raise KitError(f"{source}: capacitive_load_unit is missing from the header")
        try:
            scale, unit = given[-1]
            return float(scale), unit
        except ValueError:
            raise KitError(f"{source}: capacitive_load_unit ({', '.join(given[-1])}) "
                           "cannot be read") from None

    values = {"library": library.arguments[0],
              "capacitive_load_unit": capacitive_load_unit(),
              **template(TEMPLATE, 2)}

    # constraint templates
    constraint = template(CONSTRAINT_TEMPLATE, 2, sequential)
    if constraint:
        values["constraint_template"] = CONSTRAINT_TEMPLATE
        values.update({f"constraint_{name}": value for name, value in constraint.items()})
    pulse = template(MPW_TEMPLATE, 1, sequential)
    if pulse:
        values["mpw_template"] = MPW_TEMPLATE
        values.update({f"mpw_{name}": value for name, value in pulse.items()})

    for item in fields(Header):
        if item.name in values or item.default is not MISSING:
            continue
        value = text(library, item.name)
        if item.name.endswith("_unit"):
            if not UNIT.fullmatch(value):
                raise KitError(f"{source}: {item.name} '{value}' is not a unit")
            values[item.name] = value
            continue
        try:
            values[item.name] = float(value)
        except ValueError:
            raise KitError(f"{source}: {item.name} '{value}' is not a number") from None
    return Header(**values)


# layout

def read_areas(lef) -> dict[str, float]:
    areas, macro, start, definitions = {}, None, 0, False
    with open(lef) as handle:
        for line_number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if not words:
                continue

            # property definitions declare a MACRO property, which is not a cell
            if words[0] == "PROPERTYDEFINITIONS":
                definitions = True
            elif definitions:
                definitions = words[:2] != ["END", "PROPERTYDEFINITIONS"]
            elif words[0] == "MACRO" and len(words) > 1:
                if macro is not None:
                    raise KitError(f"{lef}:{start}: MACRO {macro} has no END")
                macro, start = words[1], line_number
            elif macro and words[0] == "SIZE":
                if len(words) < 4 or words[2] != "BY":
                    raise KitError(f"{lef}:{line_number}: cannot read SIZE of {macro}")
                try:
                    areas[macro] = round(float(words[1]) * float(words[3]), 6)
                except ValueError:
                    raise KitError(f"{lef}:{line_number}: cannot read SIZE of {macro}") from None
            elif macro and words[:2] == ["END", macro]:
                if macro not in areas:
                    raise KitError(f"{lef}:{start}: MACRO {macro} has no SIZE")
                macro = None
    if macro is not None:
        raise KitError(f"{lef}:{start}: MACRO {macro} has no END")
    return areas


def load_index(header: Header, drive) -> list[float]:
    first, *rest = header.index_2
    return [first] + [float(f"{value * drive:.6g}") for value in rest]
