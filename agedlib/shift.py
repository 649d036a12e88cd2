import re
from dataclasses import dataclass
from pathlib import Path

CHARGE = 1.602176634e-19          # C
VACUUM = 8.8541878128e-14         # F/cm
MODELS = {"n": "sg13g2_lv_nmos_psp", "p": "sg13g2_lv_pmos_psp"}
PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\S+)")


class ShiftError(Exception):
    pass


@dataclass(frozen=True)
class Shift:
    dvt: float                    # V, raises the threshold magnitude of either type
    fuo: float                    # mobility over its fresh value


def model_files(kit, corner):
    """The corner's lv MOS section, and the model and parameter files that it includes."""
    corner_file, section = kit.model_lib(corner)
    lines = section_lines(corner_file, section)
    included = [line.split()[1].strip("'\"") for line in lines
                if line.lower().startswith(".include")]
    if len(included) != 1:
        raise ShiftError(f"{corner_file}: section {section} includes {included}, not one model file")
    model = corner_file.parent / included[0]
    return lines, model, corner_file.parent / "sg13g2_moslv_parm.lib"


def section_lines(path, section):
    path = Path(path)
    if not path.is_file():
        raise ShiftError(f"{path}: missing")
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        words = line.lower().split()
        if words[:2] == [".lib", section.lower()]:
            inside = True
            continue
        if inside and words[:1] == [".endl"]:
            return lines
        if inside and line and not line.startswith("*"):
            lines.append(line)
    raise ShiftError(f"{path}: no section {section}" if not inside else
                     f"{path}: section {section} has no .endl")


def model_parameters(path, model):
    """Parameters of one .model card, joined over its continuation lines."""
    path = Path(path)
    if not path.is_file():
        raise ShiftError(f"{path}: missing")
    text, inside = [], False
    for raw in path.read_text().splitlines():
        words = raw.split()
        if words[:2] == [".model", model]:
            inside = True
            text.append(" ".join(words[3:]))
            continue
        if inside:
            if raw.startswith("+"):
                text.append(raw[1:])
            elif raw.strip() and not raw.startswith("*"):
                break
    if not inside:
        raise ShiftError(f"{path}: no .model {model}")
    return {name.lower(): value.strip("'") for name, value in PARAMETER.findall(" ".join(text))}


def oxide_capacitance(kit, corner):
    """Gate oxide capacitance in F/cm^2 of each lv device type, epsroxo * eps0 / toxo.

    toxo is the model's value times the corner's toxo factor.
    """
    lines, _, parameters = model_files(kit, corner)
    factors = {}
    for line in lines:
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            factors[match.group(1).lower()] = match.group(2)
    found = {}
    for kind, model in MODELS.items():
        card = model_parameters(parameters, model)
        for key in ("toxo", "epsroxo"):
            if key not in card:
                raise ShiftError(f"{parameters}: .model {model} has no {key}")
        match = re.fullmatch(r"([-+0-9.eE]+)\s*\*\s*(\w+)", card["toxo"])
        if not match or match.group(2).lower() not in factors:
            raise ShiftError(f"{parameters}: toxo '{card['toxo']}' of {model} is not a number times "
                             "a parameter of the corner")
        try:
            toxo = float(match.group(1)) * float(factors[match.group(2).lower()])
            relative = float(card["epsroxo"])
        except ValueError:
            raise ShiftError(f"{parameters}: toxo or epsroxo of {model} is not a number") from None
        if toxo <= 0 or relative <= 0:
            raise ShiftError(f"{parameters}: toxo {toxo:g} or epsroxo {relative:g} of {model} is "
                             "not positive")
        found[kind] = relative * VACUUM / (toxo * 100)
    return found


def threshold_shift(oxide, interface, trapped):
    """q / Cox * (dN_IT + dN_OT) in V, densities in cm^-2 and Cox in F/cm^2."""
    return CHARGE / oxide * (interface + trapped)


def mobility_factor(alpha, interface):
    """mu / mu0 = 1 / (1 + alpha * dN_IT)."""
    return 1 / (1 + alpha * interface)


def device_shift(traps, oxide, kind, duty, hot=0.0):
    """Shift from the bias-temperature traps at `duty` and `hot`, the interface traps that
    hot carriers add (cm^-2)."""
    rows = traps.types[kind]
    interface, trapped = rows.at(duty)
    return Shift(threshold_shift(oxide[kind], interface + hot, trapped),
                 mobility_factor(rows.alpha, interface + hot))
