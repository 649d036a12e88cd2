import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from agedlib import logic
from agedlib.ageing import write_netlists
from agedlib.characterise import characterise_library
from agedlib.cli import ARC_PERCENT, ARC_PICOSECONDS
from agedlib.hotcarrier import (BENCH_LOAD, TABLE, HotCarrierError, Law, bench_figures,
                                check_toggles, event_charges, events, hot_subcircuit,
                                plan_events, read_table, reference_point)
from agedlib.kit import KitError, ageing_state
from agedlib.liberty import TABLES
from agedlib.netlist import NetlistError, device, logical_lines, read_cell
from agedlib.runner import SimulationError, parse, run_jobs
from agedlib.shift import CHARGE, device_shift, oxide_capacitance
from agedlib.traps import read_traps

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SAMPLE = ROOT / "liberty" / "sg13g2_aged_tt.lib"
YEAR = 365.25 * 86400


def by_label(plan, charges):
    labels = [event.label for event in plan.events]
    return {entry.device.name: dict(zip(labels, entry.charges)) for entry in charges}


# one deck per cell at its own reference point

@pytest.fixture(scope="module")
def reference_runs(kit, corner, tmp_path_factory):
    build = tmp_path_factory.mktemp("hotcarrier")
    table = read_table()
    mux = read_cell(kit.spice, "sg13g2_mux2_1")
    select = [event for event in events(logic.recognise(mux)) if event.pin == "S"]
    plans = {}
    for name, found in (("sg13g2_inv_1", None), ("sg13g2_buf_8", None), ("sg13g2_mux2_1", select)):
        slew, load = reference_point(kit, corner, read_cell(kit.spice, name), table)
        plans[name] = plan_events(kit, corner, name, build, slew, load, found=found)
    results = run_jobs([plan.job for plan in plans.values()], 2, build / "runs", kit,
                       "hot-carrier events")
    return {name: (plan, by_label(plan, event_charges(plan, results[plan.job.key])))
            for name, plan in plans.items()}


def test_charge_per_micrometre_of_all_fingers(kit, reference_runs):
    wide = {d.name: d for d in read_cell(kit.spice, "sg13g2_buf_8").devices}["XN1"]
    assert (wide.w, wide.ng, wide.m) == (pytest.approx(5.92e-6), 8, 1)
    inverter, inverter_charges = reference_runs["sg13g2_inv_1"]
    buffer, buffer_charges = reference_runs["sg13g2_buf_8"]
    assert (inverter.slew, buffer.slew) == (0.3294, 0.3294)
    assert buffer.load == pytest.approx(8 * inverter.load)

    # conducting events: inv_1 XN0 on A rise, buf_8 XN1 on A fall through net1
    narrow = inverter_charges["XN0"]
    wide = buffer_charges["XN1"]
    assert narrow["A rise"] > 20 * narrow["A fall"]
    assert wide["A fall"] > 20 * wide["A rise"]
    print(f"charge per um: inv_1 XN0 {narrow['A rise'] * 1e15:.2f} fC, "
          f"buf_8 XN1 {wide['A fall'] * 1e15:.2f} fC")
    assert wide["A fall"] / narrow["A rise"] == pytest.approx(1, abs=0.10)


def test_charge_divides_by_w_times_m(kit, corner, tmp_path):
    plan = plan_events(kit, corner, "sg13g2_buf_8", tmp_path, 0.3294, 0.5184)
    outcome = {name: 1e-15 for name in plan.job.names}
    charges = {entry.device.name: entry.charges for entry in event_charges(plan, outcome)}
    assert charges["XN1"] == [pytest.approx(1e-15 / 5.92)] * 2
    assert charges["XN0"] == [pytest.approx(1e-15 / 2.22)] * 2


def test_still_output_stresses_the_select_inverter(kit, reference_runs):
    plan, charges = reference_runs["sg13g2_mux2_1"]
    cell = plan.cell
    gates = {d.gate for d in cell.devices}
    select = {d.kind: d.name for d in cell.devices
              if d.gate == "S" and any(net in gates and net not in cell.ports for net in d.channel)}
    output = [d.name for d in cell.devices if "X" in d.channel]
    assert sorted(select) == ["n", "p"] and len(output) == 2
    full = max(charges[name]["S rise A0=1 A1=0"] for name in output)

    for level in (0, 1):
        for edge, conducting in (("rise", "n"), ("fall", "p")):
            label = f"S {edge} A0={level} A1={level}"
            stage = max(charges[name][label] for name in output)
            inverter = charges[select[conducting]][label]
            print(f"{label}: select inverter {inverter * 1e15:.3f} fC/um, output stage "
                  f"{stage * 1e15:.4f} fC/um")
            assert inverter > 0 and inverter > 10 * stage
            assert stage < 0.01 * full


# toggle rate 0 against the workload corner

def test_zero_toggle_rate_keeps_the_workload_tables(kit, tmp_path):
    results = {}
    for name in ("tt_sp50", "tt_sp50_a0"):
        results[name] = characterise_library(kit, kit.corner(name), ["sg13g2_inv_1"], 2, tmp_path,
                                             ARC_PERCENT, ARC_PICOSECONDS,
                                             log=lambda line: None, frozen=SAMPLE)
    tables = {}
    for name, result in results.items():
        assert result.left_out == []
        tables[name] = {(view.name, pin.name, group.related_pin, group.when, kind):
                        (getattr(group, kind).index_1, getattr(group, kind).index_2,
                         getattr(group, kind).values)
                        for view in result.views for pin in view.pins for group in pin.timing
                        for kind in TABLES if getattr(group, kind) is not None}
    assert len(tables["tt_sp50"]) == 4
    assert tables["tt_sp50_a0"] == tables["tt_sp50"]
    assert results["tt_sp50_a0"].views == results["tt_sp50"].views

    workload, hot = ((tmp_path / name / "sg13g2_inv_1.sp").read_text().splitlines()
                     for name in ("tt_sp50", "tt_sp50_a0"))
    assert workload[0].startswith("*") and "tt_sp50_a0" in hot[0]
    assert hot[1:] == workload[1:]


def test_hot_traps_join_the_bias_temperature_traps(kit, tmp_path):
    write_netlists(kit, kit.corner("tt_sp50_a10"), ["sg13g2_inv_1"], 1, tmp_path)
    rows = [line.split(",") for line in
            (tmp_path / "tt_sp50_a10" / "shifts.csv").read_text().splitlines()[1:]]
    traps, oxide = read_traps(ROOT / "stress" / "traps.toml"), oxide_capacitance(kit, "tt")
    laws = tomllib.loads(TABLE.read_text())

    # the shipped law is set on this cell and rate, so each device sits at its reference damage
    hot_shift = {"n": 0.020, "p": 0.005}
    assert len(rows) == 2
    for _, name, kind, duty, damage, hot, dvt, fuo in rows:
        law = laws[kind.lower()]
        kind = kind[0]
        assert float(damage) == pytest.approx(law["damage_reference_c_per_um"], rel=1e-4)
        assert float(hot) == pytest.approx(law["coefficient_cm2"], rel=1e-4)
        interface, trapped = traps.types[kind].at(float(duty))
        alpha = traps.types[kind].alpha
        expected = CHARGE / oxide[kind] * (interface + float(hot) + trapped)
        assert float(dvt) == pytest.approx(expected * 1000, abs=1e-4)
        assert float(fuo) == pytest.approx(1 / (1 + alpha * (interface + float(hot))), abs=1e-6)
        shift = device_shift(traps, oxide, kind, float(duty), float(hot))
        assert float(dvt) == pytest.approx(shift.dvt * 1000, abs=1e-4)
        added = float(dvt) / 1000 - device_shift(traps, oxide, kind, float(duty)).dvt
        assert added == pytest.approx(hot_shift[kind], rel=1e-3)


# rate bound

@pytest.mark.parametrize("low, high", [(0.3, 0.7), (0.7, 0.3)])
def test_toggle_rate_bound(kit, low, high):
    cell = read_cell(kit.spice, "sg13g2_nand2_1")
    probabilities = {"A": low, "B": high}
    inside = {"A": 0.6, "B": 0.6}
    assert check_toggles(cell, inside, probabilities) == inside
    assert check_toggles(cell, {"A": 0.0, "B": 0.5999}, probabilities)
    for pin, other in (("A", "B"), ("B", "A")):
        with pytest.raises(HotCarrierError, match=f"input {pin} of sg13g2_nand2_1"):
            check_toggles(cell, {pin: 0.6 * (1 + 1e-6), other: 0.6}, probabilities)
        with pytest.raises(HotCarrierError, match=f"input {pin} of sg13g2_nand2_1"):
            check_toggles(cell, {pin: -1e-9, other: 0.6}, probabilities)
    with pytest.raises(HotCarrierError, match="no toggle rate for input B"):
        check_toggles(cell, {"A": 0.1}, probabilities)
    with pytest.raises(HotCarrierError, match="has no input C"):
        check_toggles(cell, {"A": 0.1, "B": 0.1, "C": 0.1}, probabilities)


@pytest.mark.parametrize("name, state", [("tt_sp30_a60", ("hotcarrier", 0.3, 0.6)),
                                         ("tt_sp70_a60", ("hotcarrier", 0.7, 0.6)),
                                         ("tt_sp50_a100", ("hotcarrier", 0.5, 1.0)),
                                         ("tt_sp0_a0", ("hotcarrier", 0.0, 0.0))])
def test_hot_carrier_corner_inside_the_bound(kit, name, state):
    assert ageing_state(name) == ("tt", state)
    assert kit.corner(name).ageing == state


@pytest.mark.parametrize("name", ["tt_sp30_a61", "tt_sp70_a61", "tt_sp50_a101", "tt_sp100_a1"])
def test_hot_carrier_corner_past_the_bound_fails(name):
    with pytest.raises(KitError, match=f"corner {name}: toggle rate"):
        ageing_state(name)


# table

def test_shipped_table(kit, corner):
    table = read_table()
    assert (table.frequency, table.lifetime_years, table.slew_point, table.load_point) == \
        (1e8, 10, 4, 4)
    assert table.lifetime == pytest.approx(10 * YEAR)
    assert read_table(CASES / "hotcarrier_valid.toml").laws == table.laws
    assert reference_point(kit, corner, read_cell(kit.spice, "sg13g2_inv_1"), table) == \
        (0.3294, pytest.approx(0.0648))


@pytest.mark.parametrize("case, message", [
    ("missing_key", "no nmos.exponent"),
    ("negative", r"pmos.damage_reference_c_per_um = -57.4983 is not a positive number"),
    ("not_number", "lifetime_years = 'ten' is not a number"),
    ("unknown_type", "unknown key or device type 'xmos'"),
    ("unknown_key", "unknown key 'nmos.slope'"),
    ("not_toml", r"hotcarrier_not_toml.toml: .*line 7"),
    ("absent", "hotcarrier_absent.toml: missing"),
])
def test_garbled_table_fails(case, message):
    with pytest.raises(HotCarrierError, match=message):
        read_table(CASES / f"hotcarrier_{case}.toml")


@pytest.mark.parametrize("old, new, message", [
    ("exponent = 0.5\n\n", "exponent = 0\n\n", "nmos.exponent = 0 is not a positive"),
    ("slew_point = 4", "slew_point = 4.5", "slew_point = 4.5 is not a positive whole"),
    ("frequency_hz = 1e+08\n", "", "no frequency_hz"),
    ("source = \"test table\"", "source = 1", "source is not text"),
    ("lifetime_years = 10", "lifetime_years = true", "lifetime_years = True is not a number"),
    ("lifetime_years = 10", "lifetime_years = inf", "lifetime_years = inf is not a number"),
])
def test_edited_table_fails(tmp_path, old, new, message):
    text = (CASES / "hotcarrier_valid.toml").read_text()
    assert old in text
    path = tmp_path / "hotcarrier.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(HotCarrierError, match=message):
        read_table(path)


@pytest.mark.parametrize("key", ["slew_point", "load_point"])
def test_reference_point_past_the_grid_fails(kit, corner, tmp_path, key):
    cell = read_cell(kit.spice, "sg13g2_buf_8")
    text = (CASES / "hotcarrier_valid.toml").read_text()
    for point in (7, 8):
        path = tmp_path / f"{key}{point}.toml"
        path.write_text(text.replace(f"{key} = 4", f"{key} = {point}"))
        if point == 7:
            slew, load = reference_point(kit, corner, cell, read_table(path))
            assert (slew, load) == ((2.5074, 0.5184) if key == "slew_point"
                                    else (0.3294, pytest.approx(8 * 0.3)))
        else:
            with pytest.raises(HotCarrierError, match="lies outside the 7 by 7 grid"):
                reference_point(kit, corner, cell, read_table(path))


# damage by hand from the printed tables

def printed_tables(stdout):
    lines = stdout.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("device  type  duty  event"))
    end = next(k for k, line in enumerate(lines) if line.startswith("device  type  duty  damage"))
    rates, charges = {}, {}
    for line in lines[start + 1:end]:
        words = line.split()
        key = (words[0], " ".join(words[3:-2]))
        rates[key], charges[key] = float(words[-2]), float(words[-1]) * 1e-15
    damages, traps = {}, {}
    for line in lines[end + 1:]:
        words = line.split()
        damages[words[0]], traps[words[0]] = float(words[3]), float(words[4])
    return rates, charges, damages, traps


def test_nand2_damage_by_hand(tmp_path):
    result = subprocess.run([sys.executable, "-m", "agedlib.cli", "stress", "sg13g2_nand2_1",
                             "--sp", "A=0.3,B=0.6", "--toggle", "A=0.2,B=0.4",
                             "--hotcarrier", str(TABLE), "--build", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    rates, charges, damages, traps = printed_tables(result.stdout)
    assert len(rates) == 4 * 8 and sorted(damages) == ["XN0", "XN1", "XP0", "XP1"]

    data = tomllib.loads(TABLE.read_text())
    frequency, lifetime = data["frequency_hz"], data["lifetime_years"] * 365.25 * 86400
    assert rates[("XN0", "A rise B=0")] == pytest.approx(0.2 * 1e8 / 2 * 0.4, rel=1e-5)
    assert rates[("XN0", "B fall A=0")] == pytest.approx(0.4 * 1e8 / 2 * 0.7, rel=1e-5)

    # XN0 by hand, each edge at its own pin's rate and the other pin's level
    toggle = {"A": 0.2, "B": 0.4}
    one = {"A": 0.3, "B": 0.6}
    total = 0.0
    for pin, other in (("A", "B"), ("B", "A")):
        for level in (0, 1):
            side = one[other] if level else 1 - one[other]
            for edge in ("rise", "fall"):
                charge = charges[("XN0", f"{pin} {edge} {other}={level}")]
                total += toggle[pin] * frequency / 2 * side * charge
    assert charges[("XN0", "A rise B=1")] > 10e-15
    assert damages["XN0"] == pytest.approx(lifetime * total, rel=1e-4)

    law = data["nmos"]
    expected = law["coefficient_cm2"] * (damages["XN0"] / law["damage_reference_c_per_um"]) \
        ** law["exponent"]
    assert traps["XN0"] == pytest.approx(expected, rel=1e-5)

    # every device from the printed rates
    for name, damage in damages.items():
        total = sum(rate * charges[key] for key, rate in rates.items() if key[0] == name)
        assert damage == pytest.approx(lifetime * total, rel=1e-4)


# bench figures

@pytest.fixture(scope="module")
def bench_plan(kit, corner, header, tmp_path_factory):
    build = tmp_path_factory.mktemp("bench")
    return plan_events(kit, corner, "sg13g2_inv_1", build, header.index_1[0], BENCH_LOAD)


@pytest.fixture(scope="module")
def recorded(bench_plan):
    return parse((CASES / "hotcarrier_bench_inv_1.out").read_text(), bench_plan.job.names)


def test_bench_figures_from_a_recorded_run(bench_plan, recorded):
    assert [event.label for event in bench_plan.events] == ["A rise", "A fall"]
    charges = event_charges(bench_plan, recorded)
    figures = bench_figures(bench_plan, charges)
    assert bench_figures(bench_plan, charges[::-1]) == figures
    half_swing = 50 * 1.2 / 2
    expected = {"fall_conducting_charge_fc": 31.82239, "fall_other_charge_fc": 0.4690074,
                "rise_conducting_charge_fc": 31.62425, "rise_other_charge_fc": 0.3863459,
                "fall_conducting_error_pct": 100 * (31.82239 - half_swing) / half_swing,
                "fall_other_share": 0.4690074 / half_swing,
                "rise_conducting_error_pct": 100 * (31.62425 - half_swing) / half_swing,
                "rise_other_share": 0.3863459 / half_swing}
    assert figures == pytest.approx(expected, rel=1e-6)


def test_bench_without_an_event_fails(kit, corner, header, tmp_path, recorded):
    cell = read_cell(kit.spice, "sg13g2_inv_1")
    rise = [event for event in events(logic.recognise(cell)) if event.label == "A rise"]
    plan = plan_events(kit, corner, cell.name, tmp_path, header.index_1[0], BENCH_LOAD, found=rise)
    charges = event_charges(plan, {name: recorded[name] for name in plan.job.names})
    with pytest.raises(HotCarrierError, match="has no event A fall"):
        bench_figures(plan, charges)


def test_bench_on_a_cell_that_is_not_an_inverter_fails(kit, corner, header, tmp_path):
    plan = plan_events(kit, corner, "sg13g2_buf_8", tmp_path, header.index_1[0], BENCH_LOAD)
    assert [event.label for event in plan.events] == ["A rise", "A fall"]
    charges = event_charges(plan, {name: 1e-15 for name in plan.job.names})
    with pytest.raises(HotCarrierError, match="sg13g2_buf_8 is not an inverter"):
        bench_figures(plan, charges)


# charges

@pytest.mark.parametrize("name, value, message", [
    ("q0_xn0", -1e-21, "charge -1e-21 of XN0 in event A rise"),
    ("q1_xp0", math.nan, "charge nan of XP0 in event A fall"),
    ("q1_xp0", None, "charge None of XP0 in event A fall"),
])
def test_bad_charge_fails(bench_plan, recorded, name, value, message):
    outcome = dict(recorded)
    if value is None:
        del outcome[name]
    else:
        outcome[name] = value
    with pytest.raises(HotCarrierError, match=message):
        event_charges(bench_plan, outcome)


def test_failed_run_fails(bench_plan):
    with pytest.raises(HotCarrierError, match="hot-carrier deck .* failed: ngspice: error"):
        event_charges(bench_plan, SimulationError("ngspice: error on line 7"))


def test_trap_law():
    law = Law(3e10, 50.0, 0.5)
    assert law.traps(0.0) == 0.0
    assert law.traps(50.0) == pytest.approx(3e10)
    assert law.traps(200.0) == pytest.approx(6e10)
    assert Law(3e10, 50.0, 1.0).traps(200.0) == pytest.approx(12e10)
    for damage in (-1e-30, -50.0):
        with pytest.raises(HotCarrierError, match="is negative"):
            law.traps(damage)


# events and the deck's subcircuit

def test_three_state_events(kit):
    found = events(logic.recognise(read_cell(kit.spice, "sg13g2_ebufn_2")))
    assert len(found) == 12
    labels = [event.label for event in found]
    assert len(set(labels)) == 12
    for level in (0, 1):
        released = [e for e in found if e.pin == "TE_B" and e.edge == "fall"
                    and e.side == (("A", level),)]
        assert [e.bus for e in released] == [(("Z", 0),), (("Z", 1),)]
        assert not any(e.held for e in released)
        for edge in ("rise", "fall"):
            held = [e for e in found if e.pin == "A" and e.edge == edge
                    and e.side == (("TE_B", 1),)]
            assert [e.bus for e in held] == [(("Z", 0),), (("Z", 1),)]
            assert all(e.held for e in held)
    driven = [e for e in found if not e.bus]
    assert sorted(e.label for e in driven) == ["A fall TE_B=0", "A rise TE_B=0", "TE_B rise A=0",
                                               "TE_B rise A=1"]
    assert not any(e.held for e in driven)

    probabilities = {"A": 0.3, "TE_B": 0.8}
    groups = {}
    for event in found:
        groups.setdefault((event.pin, event.edge, event.side), []).append(event)
    assert len(groups) == 8
    for high in (0.25, 0.75):
        for (_, _, side), group in groups.items():
            (other, level), = side
            weight = probabilities[other] if level else 1 - probabilities[other]
            total = sum(e.weight(probabilities, {"Z": high}) for e in group)
            assert total == pytest.approx(weight)
            for event in group:
                if event.bus:
                    share = high if event.bus == (("Z", 1),) else 1 - high
                    assert event.weight(probabilities, {"Z": high}) == pytest.approx(weight * share)


def check_hot_subcircuit(cell, tmp_path):
    path = tmp_path / "hot.spice"
    path.write_text(hot_subcircuit(cell) + "\n")
    lines = [text.split() for _, text, _ in logical_lines(path)]
    assert [lines[0][0].lower(), *lines[0][1:]] == [".subckt", f"{cell.name}_hc", *cell.ports]
    assert lines[-1][0].lower() == ".ends"
    body = lines[1:-1]
    assert len(body) == 2 * len(cell.devices)
    sources = {words[0]: words[1:] for words in body if words[0].startswith("vhc_")}
    for original in cell.devices:
        assert sources[f"vhc_{original.name}"] == [original.drain, f"{original.name}_hcd", "0"]
    devices = {words[0]: device(" ".join(words), str(path)) for words in body
               if not words[0].startswith("vhc_")}
    for original in cell.devices:
        moved = devices[original.name]
        assert moved.drain == f"{original.name}_hcd"
        assert (moved.gate, moved.source, moved.bulk, moved.model, moved.w, moved.l, moved.ng,
                moved.m) == (original.gate, original.source, original.bulk, original.model,
                             original.w, original.l, original.ng, original.m)


def test_hot_subcircuit(kit, tmp_path):
    check_hot_subcircuit(read_cell(kit.spice, "sg13g2_ebufn_2"), tmp_path)


def test_hot_subcircuit_of_continued_lines(tmp_path):
    check_hot_subcircuit(read_cell(CASES / "continued.spice", "continued"), tmp_path)
