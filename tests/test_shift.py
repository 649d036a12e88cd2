import math
import re
import tomllib
from pathlib import Path

import pytest

from agedlib.agednet import aged_cell_lines, aged_device_line, wrapper, wrapper_lines, write_aged_netlist
from agedlib.netlist import read_cell
from agedlib.shift import (CHARGE, Shift, ShiftError, device_shift, mobility_factor,
                           model_parameters, oxide_capacitance, threshold_shift)
from agedlib.traps import DUTIES, TrapError, default_text, power_law, read_traps

ROOT = Path(__file__).parent.parent
TRAPS = ROOT / "stress" / "traps.toml"


@pytest.fixture(scope="module")
def traps():
    return read_traps(TRAPS)


@pytest.fixture(scope="module")
def oxide(kit):
    return oxide_capacitance(kit, "tt")


def test_default_table_is_its_generator_output():
    assert TRAPS.read_text() == default_text()


@pytest.mark.parametrize("duty, stated", [(0.05, 0.607), (0.019, 0.516)])
def test_shift_below_the_first_row_follows_the_power_law(traps, oxide, duty, stated):
    # the rows at 0.1 and 0.2 extended to zero: duty ** (1/6) of the full shift
    for kind in "np":
        share = device_shift(traps, oxide, kind, duty).dvt / device_shift(traps, oxide, kind, 1.0).dvt
        assert share == pytest.approx(duty ** (1 / 6), rel=2e-5)
        assert abs(share - stated) < 1e-3


def test_power_law_between_rows_and_in_the_last_interval():
    values = [0.0, 2.0, 3.0, 3.5, 4.0, 4.2, 4.5, 5.0, 5.5, 6.0, 7.0]
    for duty, low, high in ((0.15, 1, 2), (0.95, 9, 10), (0.05, 1, 2), (0.33, 3, 4)):
        a, b = values[low], values[high]
        exponent = math.log(b / a) / math.log(DUTIES[high] / DUTIES[low])
        assert power_law(values, duty) == pytest.approx(a * (duty / DUTIES[low]) ** exponent)
    for k, duty in enumerate(DUTIES):
        assert power_law(values, duty) == pytest.approx(values[k])

    # rows that are all zero above zero give no shift
    assert power_law([0.0] * 11, 0.45) == 0.0


def test_oxide_and_threshold_shift_by_hand(oxide, traps):
    # epsroxo 3.9 and toxo 2.2404 nm (nMOS) and 1.9704 nm (pMOS) of the kit's lv models at tt
    nmos = 3.9 * 8.8541878128e-14 / 2.2404e-7
    pmos = 3.9 * 8.8541878128e-14 / 1.9704e-7
    assert oxide["n"] == pytest.approx(nmos, rel=1e-9)
    assert oxide["p"] == pytest.approx(pmos, rel=1e-9)
    assert nmos == pytest.approx(1.5413e-6, rel=1e-4)

    # 1.2e11 + 0.8e11 per cm^2 at a duty cycle of 1 shift the nMOS threshold by 20.79 mV
    assert threshold_shift(nmos, 1.2e11, 0.8e11) == pytest.approx(0.020790, rel=1e-4)
    assert device_shift(traps, oxide, "n", 1.0).dvt == pytest.approx(0.020790, rel=1e-4)
    assert device_shift(traps, oxide, "p", 1.0).dvt == pytest.approx(0.050282, rel=1e-4)
    assert CHARGE * 5.5e11 / pmos == pytest.approx(0.050282, rel=1e-4)

    # mobility: 1 / (1 + 1.6e-13 * 3.3e11) for pMOS at a duty cycle of 1
    assert mobility_factor(1.6e-13, 3.3e11) == pytest.approx(0.949848, rel=1e-6)
    assert device_shift(traps, oxide, "p", 1.0).fuo == pytest.approx(0.949848, rel=1e-6)
    assert device_shift(traps, oxide, "n", 0.0) == Shift(0.0, 1.0)


def test_aged_inverter_carries_the_shift_of_each_type(kit, traps, oxide, tmp_path):
    cell = read_cell(kit.spice, "sg13g2_inv_1")
    duty = 0.3
    shifts = {d.name: device_shift(traps, oxide, d.kind, duty) for d in cell.devices}
    path = write_aged_netlist(kit, "tt", cell, shifts, tmp_path / "sg13g2_inv_1.sp", "duty 0.3")
    text = path.read_text()

    # compared with the trap file read here, row 0.3 of each type
    table = tomllib.loads(TRAPS.read_text())
    for device, name in (("XN0", "nmos"), ("XP0", "pmos")):
        rows = table[name]
        k = rows["duty"].index(duty)
        kind = name[0]
        dvt = CHARGE / oxide[kind] * (rows["interface_cm2"][k] + rows["oxide_cm2"][k])
        fuo = 1 / (1 + rows["alpha_cm2"] * rows["interface_cm2"][k])
        line = next(l for l in text.splitlines() if l.startswith(device + " "))
        assert f" sg13_lv_{name}_aged " in line
        found = dict(re.findall(r"(dvt|fuo)=(\S+)", line))
        assert float(found["dvt"]) == pytest.approx(dvt, rel=1e-5)
        assert float(found["fuo"]) == pytest.approx(fuo, rel=1e-5)
    assert "sg13_lv_nmos_aged w=740.00n" in text and "sg13_lv_pmos_aged w=1.12u" in text


def test_wrappers_expose_the_shift(kit):
    lines = wrapper_lines(kit, "tt")
    text = "\n".join(lines)
    for name in ("nmos", "pmos"):
        assert f".subckt sg13_lv_{name}_aged d g s b" in text
    assert text.count("+ dvt=0 fuo=1") == 2
    assert text.count("+ delvto=dvt") == text.count("+ factuo=fuo") == 12
    assert "delvto=0" not in text and "factuo=1\n" not in text
    includes = [l for l in lines if l.startswith(".include")]
    assert len(includes) == 2 and all(Path(l.split()[1]).is_absolute() for l in includes)


def test_wrapper_refuses_a_model_it_cannot_age(tmp_path):
    model = [".subckt sg13_lv_nmos d g s b", "+ w=1u", ".include sg13g2_moslv_parm.lib",
             "N1 d g s b psp", "+ delvto=0", ".ends"]
    with pytest.raises(ShiftError, match="1 parameter includes, 1 delvto = 0 and 0 factuo = 1"):
        wrapper(model, "sg13_lv_nmos", Path("/kit/parm.lib"), Path("mod.lib"))
    with pytest.raises(ShiftError, match="no .subckt sg13_lv_pmos"):
        wrapper(model, "sg13_lv_pmos", Path("/kit/parm.lib"), Path("mod.lib"))
    assert wrapper(model[:5] + ["+ factuo=1", ".ends"], "sg13_lv_nmos", Path("/kit/parm.lib"),
                   Path("mod.lib"))[3] == ".include /kit/parm.lib"


def test_device_lines(kit):
    line = "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1"
    assert aged_device_line(line, Shift(0.021, 0.98)) == (
        "XN0 Y A VSS VSS sg13_lv_nmos_aged w=740.00n l=130.00n ng=1 m=1 dvt=0.021 fuo=0.98")
    with pytest.raises(ShiftError, match="not a device line"):
        aged_device_line("XN0 Y A VSS VSS nfet w=1u", Shift(0.0, 1.0))
    cell = read_cell(kit.spice, "sg13g2_inv_1")
    with pytest.raises(ShiftError, match="no shift for XP0"):
        aged_cell_lines(cell, {"XN0": Shift(0.0, 1.0)})


def test_model_parameters(kit):
    from agedlib.shift import model_files

    _, _, parameters = model_files(kit, "tt")
    card = model_parameters(parameters, "sg13g2_lv_pmos_psp")
    assert card["toxo"] == "1.9704e-09*sg13g2_lv_pmos_toxo" and card["epsroxo"] == "3.9"
    with pytest.raises(ShiftError, match="no .model nokit_psp"):
        model_parameters(parameters, "nokit_psp")


# trap table errors

def edited(tmp_path, old, new, count=1):
    text = default_text()
    assert old in text
    path = tmp_path / "traps.toml"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("lifetime_years = 10\n", "", "no lifetime_years"),
    ("[pmos]", "[pmosx]", r"no table \[pmos\]"),
    ("alpha_cm2 = 1.6e-13\n", "", r"\[nmos\] has no alpha_cm2"),
    ("alpha_cm2 = 1.6e-13", "alpha_cm2 = -1", "alpha_cm2 = -1 is not"),
    ("duty = [0, 0.1,", "duty = [0, 0.15,", "not 0 to 1 in steps of 0.1"),
    ("interface_cm2 = [0, 8.1755e+10,", "interface_cm2 = [0, 9.5e+10,",
     r"\[nmos\] interface_cm2 falls from 9.5e\+10 to 9.17669e\+10 at duty cycle 0.2"),
    ("oxide_cm2 = [0,", "oxide_cm2 = [1,", r"oxide_cm2 is 1 at duty cycle 0, not 0"),
    ("oxide_cm2 = [0, 5.45034e+10,", "oxide_cm2 = [0, -5.45034e+10,",
     r"oxide_cm2 at duty cycle 0.1 is -54503400000.0, not a non-negative number"),
    ("oxide_cm2 = [0, 5.45034e+10,", "oxide_cm2 = [0, 0,", "zero at some duty cycles"),
    ("oxide_cm2 = [0, 5.45034e+10,", "oxide_cm2 = [0, 5.45034e+10, 1,", "does not hold 11"),
    ("oxide_cm2 = [0, 5.45034e+10,", "oxide_cm2 = [0, \"x\",", "is 'x'"),
    ("[nmos]", "[nmos", "cannot be read")])
def test_garbled_trap_table_fails(tmp_path, old, new, message):
    with pytest.raises(TrapError, match=message):
        read_traps(edited(tmp_path, old, new))


def test_missing_trap_table_and_duty_outside(tmp_path, traps):
    with pytest.raises(TrapError, match="missing"):
        read_traps(tmp_path / "none.toml")
    for duty in (-0.01, 1.01):
        with pytest.raises(TrapError, match="outside 0 to 1"):
            traps.types["n"].at(duty)


def test_rows_of_each_type_differ(traps):
    # the planted fault is seen by value only if the two types' rows differ at every duty cycle
    n, p = traps.types["n"], traps.types["p"]
    for k in range(1, len(DUTIES)):
        assert p.interface[k] + p.oxide[k] > 2 * (n.interface[k] + n.oxide[k])
