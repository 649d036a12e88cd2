import re
from dataclasses import replace
from pathlib import Path

import pytest

from agedlib import cli
from agedlib.runner import Job, SimulationError, parse, run_jobs
from agedlib.netlist import read_cell, write_netlist
from agedlib.report import stress_report
from agedlib.stress import (Case, CellStress, DeviceStress, Reading, Request, StressError,
                            cell_stress, operating_point_deck, plan, stressed)

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("stress")


@pytest.fixture(scope="module")
def outcomes(kit, corner, build):
    """One operating-point run per cell, which every probability below reuses."""
    names = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_8", "sg13g2_nor3_2", "sg13g2_ebufn_2"]
    plans = [plan(kit, corner, Request(n, half(kit, n)), build) for n in names]
    results = run_jobs([p.job for p in plans], 2, build / "runs", kit, "operating points")
    return {p.job.key: results[p.job.key] for p in plans}


def half(kit, name):
    return {p: 0.5 for p in read_cell(kit.spice, name).inputs}


def stress_of(kit, corner, build, outcomes, name, sp=None, bus=None, joint=None):
    found = plan(kit, corner, Request(name, sp, joint, bus or {}), build)
    return cell_stress(found, outcomes[name], corner.name)


def duty(result, device):
    return next(d for d in result.devices if d.device.name == device)


# hand calculations

def test_inverter(kit, corner, build, outcomes):
    result = stress_of(kit, corner, build, outcomes, "sg13g2_inv_1", {"A": 0.3})
    # nMOS stressed while A is high, pMOS while it is low
    assert duty(result, "XN0").duty == pytest.approx(0.3, abs=1e-12)
    assert duty(result, "XP0").duty == pytest.approx(0.7, abs=1e-12)
    assert not result.disagreements()


def test_nand2_series_nmos(kit, corner, build, outcomes):
    result = stress_of(kit, corner, build, outcomes, "sg13g2_nand2_1", {"A": 0.3, "B": 0.6})
    # XN1 (gate B) has its source on VSS: stressed whenever B is high. XN0 (gate A) sits
    # above it on net1, which is low only while XN1 conducts; with B low, net1 follows Y up
    # to a threshold below the supply and XN0 sees less than half of it
    assert duty(result, "XN1").duty == pytest.approx(0.6, abs=1e-12)
    assert duty(result, "XN0").duty == pytest.approx(0.3 * 0.6, abs=1e-12)
    assert duty(result, "XP0").duty == pytest.approx(0.7, abs=1e-12)
    assert duty(result, "XP1").duty == pytest.approx(0.4, abs=1e-12)


def test_buf_8_output_stage(kit, corner, build, outcomes):
    result = stress_of(kit, corner, build, outcomes, "sg13g2_buf_8", {"A": 0.3})
    # net1 is the inverse of A, and the output stage inverts net1
    assert duty(result, "XN1").duty == pytest.approx(0.7, abs=1e-12)
    assert duty(result, "XP1").duty == pytest.approx(0.3, abs=1e-12)
    assert duty(result, "XN0").duty == pytest.approx(0.3, abs=1e-12)
    assert duty(result, "XP0").duty == pytest.approx(0.7, abs=1e-12)


def test_nor3_middle_pmos(kit, corner, build, outcomes):
    # finding 11: XP1 (gate B) is stressed with B low while A or C leaves its channel on
    # the pull-up side: A=0 (net3 at VDD) in two vectors, and A=1 B=0 C=1, where net2 and
    # net3 lie isolated near the supply, so 3 of 8 vectors; the switch-level rule sees 2
    result = stress_of(kit, corner, build, outcomes, "sg13g2_nor3_2", half(kit, "sg13g2_nor3_2"))
    middle = duty(result, "XP1")
    assert middle.duty == pytest.approx(0.375, abs=1e-12)
    assert middle.switch_duty == pytest.approx(0.25, abs=1e-12)
    [(device, reading)] = result.disagreements()
    assert device.name == "XP1" and reading.case.label == "A=1 B=0 C=1"
    assert reading.stressed and not reading.switch
    assert reading.drain > 1.0 and reading.source > 1.0


def test_nor3_middle_pmos_against_a_single_instance(kit, corner, build, outcomes, tmp_path):
    # case 1 of the second review, in a deck of its own with one instance of the cell
    netlist = write_netlist(kit, "sg13g2_nor3_2", corner, tmp_path)
    model = kit.model_lib("tt")
    deck = (CASES / "nor3_middle_pmos.sp").read_text().format(
        model_lib=model[0], model_section=model[1], netlist=netlist)
    single = run_jobs([Job("op", "single", deck, ["out", "net2", "net3"])], 1, tmp_path, kit)
    values = single["single"]
    assert not isinstance(values, Exception), values
    assert values["out"] < 0.01
    assert values["net2"] > 1.0 and values["net3"] > 1.0
    result = stress_of(kit, corner, build, outcomes, "sg13g2_nor3_2", half(kit, "sg13g2_nor3_2"))
    reading = next(r for r in duty(result, "XP1").readings if r.case.label == "A=1 B=0 C=1")
    assert reading.drain == pytest.approx(values["net2"], abs=1e-3)
    assert reading.source == pytest.approx(values["net3"], abs=1e-3)


def test_ebufn_2_bus_held_low_and_high(kit, corner, build, outcomes):
    # enabled (TE_B=0): A=0 drives Z low through XN2, A=1 high through XP3. Disabled: A=0
    # keeps XN2 on, stressed only with the bus at 0 (at 1 net4 follows Z up); A=1 keeps XP3
    # on, stressed only with the bus at 1
    sp = {"A": 0.5, "TE_B": 0.5}
    for bus, low, high in ((0.0, 0.5, 0.25), (1.0, 0.25, 0.5), (0.5, 0.375, 0.375),
                           (0.2, 0.25 + 0.25 * 0.8, 0.25 + 0.25 * 0.2)):
        result = stress_of(kit, corner, build, outcomes, "sg13g2_ebufn_2", sp, {"Z": bus})
        assert duty(result, "XN2").duty == pytest.approx(low, abs=1e-12), bus
        assert duty(result, "XP3").duty == pytest.approx(high, abs=1e-12), bus
        assert duty(result, "XN1").duty == pytest.approx(0.5, abs=1e-12)
        assert not result.disagreements()


def test_probabilities_zero_and_one(kit, corner, build, outcomes):
    for level in (0.0, 1.0):
        result = stress_of(kit, corner, build, outcomes, "sg13g2_inv_1", {"A": level})
        assert duty(result, "XN0").duty == level
        assert duty(result, "XP0").duty == 1.0 - level
    result = stress_of(kit, corner, build, outcomes, "sg13g2_nor3_2",
                       {"A": 1.0, "B": 0.0, "C": 1.0})
    assert duty(result, "XP1").duty == pytest.approx(1.0, abs=1e-12)
    assert duty(result, "XP1").switch_duty == 0.0
    assert duty(result, "XP1").stressing == ["A=1 B=0 C=1"]


def test_joint_table(kit, corner, build, outcomes):
    result = stress_of(kit, corner, build, outcomes, "sg13g2_nand2_1",
                       joint=CASES / "joint_nand2.txt")
    # P(A=1 B=1) is 0.3 where independent inputs at 0.4 would give 0.16
    assert duty(result, "XN0").duty == pytest.approx(0.3, abs=1e-12)
    assert duty(result, "XN1").duty == pytest.approx(0.4, abs=1e-12)
    assert duty(result, "XP0").duty == pytest.approx(0.6, abs=1e-12)


@pytest.mark.parametrize("name, message", [
    ("joint_nand2_sum.txt", "sum to 0.9, not 1"),
    ("joint_nand2_sum_close.txt", "sum to 1.00000001, not 1"),
    ("joint_nand2_missing.txt", "1 of 4 vectors missing, the first A=1 B=1"),
    ("joint_nand2_garbled.txt", "expected 2 levels of 0 or 1"),
    ("joint_nand2_twice.txt", "A=0 B=1|0 1 given twice"),
    ("joint_nand2_absent.txt", "missing"),
])
def test_bad_joint_table(kit, corner, build, outcomes, name, message):
    with pytest.raises(StressError, match=message):
        stress_of(kit, corner, build, outcomes, "sg13g2_nand2_1", joint=CASES / name)


@pytest.mark.parametrize("arguments, message", [
    (["sg13g2_inv_1", "--sp", "A=1.2"], "probability 1.2 of A lies outside"),
    (["sg13g2_inv_1", "--sp", "A=-0.1"], "probability -0.1 of A lies outside"),
    (["sg13g2_inv_1", "--sp", "A=1.000001"], "probability 1.000001 of A lies outside"),
    (["sg13g2_inv_1", "--sp", "A=-1e-6"], "probability -1e-06 of A lies outside"),
    (["sg13g2_inv_1", "--sp", "A=nan"], "probability nan of A lies outside"),
    (["sg13g2_nand2_1", "--sp", "A=0.3"], "no probability for input B of sg13g2_nand2_1"),
    (["sg13g2_nand2_1", "--sp", "A=0.3,B=0.5,C=0.5"], "sg13g2_nand2_1 has no input C"),
    (["sg13g2_nand2_1", "--sp", "A=0.3,B"], "'B' is not NAME=PROBABILITY"),
    (["sg13g2_nand2_1", "--sp", "A=0.3,B=half"], "'half' for B is not a number"),
    (["sg13g2_nand2_1"], "give input probabilities or a joint table"),
    (["sg13g2_nand9_1", "--sp", "A=0.3"], "no subcircuit sg13g2_nand9_1"),
    (["sg13g2_inv_1", "--sp", "A=0.3", "--bus", "Y=0.5"], "has no three-state output Y"),
    (["sg13g2_ebufn_2", "--sp", "A=0.3,TE_B=0.5", "--bus", "Z=1.5"],
     "probability 1.5 of Z lies outside"),
])
def test_bad_arguments(arguments, message, tmp_path, capsys):
    assert cli.main(["stress", *arguments, "--build", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert message in error or re.search(message, error), error


def test_command_prints_the_device_table(tmp_path, capsys):
    assert cli.main(["stress", "sg13g2_nor3_2", "--sp", "A=0.5,B=0.5,C=0.5",
                     "--build", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["device", "type", "gate", "channel", "duty", "switch-level",
                                "stressed", "in"]
    row = next(l for l in lines if l.startswith("XP1 "))
    assert row.split()[:7] == ["XP1", "pMOS", "B", "net2", "net3", "0.375", "0.25"]
    assert "1 readings disagree with the switch-level rule" in lines
    assert (tmp_path / "stress" / "tt" / "sg13g2_nor3_2.sp").is_file()


# the half-supply rule

def test_half_supply_rule_either_side_of_the_limit():
    rows = [line.split() for line in (CASES / "stress_limit.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    assert len(rows) == 8
    for kind, gate, drain, source, expected in rows:
        found = stressed(kind, float(gate), float(drain), float(source), 1.2)
        assert found == (expected == "stressed"), (kind, gate, drain, source)


# stored operating points

def stored(kit, corner, tmp_path, name):
    found = plan(kit, corner, Request("sg13g2_inv_1", {"A": 0.3}), tmp_path)
    text = (CASES / name).read_text()
    try:
        outcome = parse(text, found.job.names)
    except SimulationError as error:
        outcome = error
    return found, outcome


def test_stored_operating_point(kit, corner, tmp_path):
    found, outcome = stored(kit, corner, tmp_path, "op_inv_1.out")
    result = cell_stress(found, outcome, "tt")
    assert duty(result, "XN0").duty == pytest.approx(0.3, abs=1e-12)
    assert duty(result, "XP0").duty == pytest.approx(0.7, abs=1e-12)


def test_operating_point_just_within_the_rails(kit, corner, tmp_path):
    found, outcome = stored(kit, corner, tmp_path, "op_inv_1_within_rail.out")
    assert duty(cell_stress(found, outcome, "tt"), "XN0").duty == pytest.approx(0.3, abs=1e-12)


@pytest.mark.parametrize("name, message", [
    ("op_inv_1_garbled.out", "unparsed value in 'op1_xn0_d = 5.43.0444e-08'"),
    ("op_inv_1_missing.out", "undefined measurement op1_xp0_g"),
    ("op_inv_1_outside.out", "puts op0_xn0_d at 2.4 V, outside the rails"),
    ("op_inv_1_past_rail.out", "puts op0_xn0_d at 1.2121 V, outside the rails"),
])
def test_unparsed_operating_point_fails_the_cell(kit, corner, tmp_path, name, message):
    found, outcome = stored(kit, corner, tmp_path, name)
    with pytest.raises(StressError, match=f"sg13g2_inv_1: operating point .*{found.deck}.*"
                                          + message.replace("(", r"\(").replace(".", r"\.")):
        cell_stress(found, outcome, "tt")


def test_failed_operating_point_names_the_deck(kit, corner, tmp_path):
    found = plan(kit, corner, Request("sg13g2_inv_1", {"A": 0.3}), tmp_path)
    broken = replace(found, job=replace(found.job, deck=found.job.deck.replace(
        " sg13g2_inv_1\n", " sg13g2_inv_9\n")))
    results = run_jobs([broken.job], 1, tmp_path / "runs", kit)
    with pytest.raises(StressError, match=f"operating point failed in {found.deck}"):
        cell_stress(broken, results[broken.job.key], "tt")


# finding 14 and the report

def test_near_limit_either_side(kit):
    cell = read_cell(kit.spice, "sg13g2_inv_1")
    device = cell.devices[0]
    case = Case((("A", 1),))
    values = (0.7199, 0.7201, 0.4801, 0.4799)
    entry = DeviceStress(device, [Reading(case, 0.25, v, 0.0, 0.0, v, v > 0.6, True)
                                  for v in values])
    result = CellStress(cell, "tt", 1.2, 25.0, Path("deck.sp"), [entry])
    assert [r.overdrive for _, r in result.near_limit()] == [0.7199, 0.4801]


def floating_output(kit, corner, tmp_path):
    """sg13g2_ebufn_2 disabled with Z left to its own leakage, as the plan first had it."""
    found = plan(kit, corner, Request("sg13g2_ebufn_2", {"A": 0.5, "TE_B": 0.5}), tmp_path)
    netlist = write_netlist(kit, "sg13g2_ebufn_2", corner, tmp_path)
    model = tuple(str(x) for x in kit.model_lib("tt"))
    cases = [Case((("A", 0), ("TE_B", 1))), Case((("A", 1), ("TE_B", 1)))]
    text, names = operating_point_deck(found.recognised.cell, "tt", str(netlist), model, 1.2, 25,
                                       cases)
    floating = replace(found, cases=cases, job=Job("operating point", "floating", text, names))
    results = run_jobs([floating.job], 1, tmp_path / "runs", kit)
    return cell_stress(floating, results["floating"], "tt")


def test_floating_three_state_output_is_named_near_the_limit(kit, corner, tmp_path):
    result = floating_output(kit, corner, tmp_path)
    [(device, reading)] = result.near_limit()
    assert device.name == "XN2" and reading.case.label == "A=0 TE_B=1"
    assert reading.drain == pytest.approx(0.63, abs=0.01)
    assert 0.6 - 0.12 < reading.overdrive < 0.6
    out = tmp_path / "report.md"
    stress_report([result], out, "test")
    text = out.read_text()
    assert "| readings within 0.12 V of the limit | 1 |" in text
    assert "| sg13g2_ebufn_2 | XN2 | nMOS | A=0 TE_B=1 |" in text


def test_report_names_the_closest_reading_in_either_order(kit, corner, build, outcomes, tmp_path):
    results = [stress_of(kit, corner, build, outcomes, n, half(kit, n))
               for n in ("sg13g2_nor3_2", "sg13g2_inv_1")]
    for order in (results, results[::-1]):
        out = tmp_path / "report.md"
        stress_report(order, out, "test")
        text = out.read_text()
        assert "| readings within 0.12 V of the limit | 0 |" in text
        assert ("The closest is XP1 of sg13g2_nor3_2 at A=1 B=0 C=0, 0.2135 V from gate to channel, "
                "a margin of 0.3865 V (limit minus reading)") in text
        assert "| supply | 1.2 V |" in text and "| temperature | 25 C |" in text
        assert "| sg13g2_nor3_2 | XP1 | pMOS | A=1 B=0 C=1 |" in text


def test_report_without_cells_fails(tmp_path):
    with pytest.raises(Exception, match="no cell"):
        stress_report([], tmp_path / "report.md", "test")
