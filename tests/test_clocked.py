import os
import re
from pathlib import Path

import pytest
from own_deck import run_own

from agedlib.arcs import arc_states
from agedlib.characterise import cell_setup
from agedlib.clocked import (BRACKET, EXCURSION, PUSHOUT, ConstraintTable, Entry, Event,
                             SearchError, Worst, arc_instances, bracket, check_written_constraints,
                             clocked_job, clocked_values, constraint_groups, constraints_of,
                             interpolation_miss, passes, probe_job, recognise_cell,
                             reference_offset, search)
from agedlib.liberty import Table
from agedlib.netlist import read_cell
from agedlib.runner import T_START, run_jobs

WORKERS = min(4, len(os.sched_getaffinity(0)))


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


def sequential_setup(kit, corner, conventions, build, name):
    reference = read_cell(kit.spice, "sg13g2_inv_1")
    setup = cell_setup(kit, name, corner, build, conventions, reference)
    setup.storage = recognise_cell(setup.cell).storage
    return setup


@pytest.fixture(scope="module")
def latch(kit, corner, conventions, build):
    return sequential_setup(kit, corner, conventions, build, "sg13g2_dlhq_1")


@pytest.fixture(scope="module")
def flop(kit, corner, conventions, build):
    return sequential_setup(kit, corner, conventions, build, "sg13g2_dfrbpq_1")


def runner(kit, build, name):
    def run(jobs, label):
        return run_jobs(jobs, WORKERS, build / "run" / name, kit, label)
    return run


def one(setup, timing_type, edge):
    return next(c for c in constraints_of(setup.storage, "tt")
                if c.timing_type == timing_type and c.edge == edge)


# pass criteria

def pushout_event(target=1):
    return Event({}, {}, 0, "Q", 1 - target, target, ("CLK", "rise"))


def held_event(level):
    return Event({}, {}, level, "Q", level, level, None)


@pytest.mark.parametrize("delay, expected", [(100e-12 * (1 + PUSHOUT) * 0.999, True),
                                             (100e-12 * (1 + PUSHOUT) * 1.001, False)])
def test_pushout_limit(delay, expected):
    values = {"i": 0.0, "f": 1.2, "hi": 1.2, "lo": 0.0, "d": delay}
    assert passes(pushout_event(), values, 1.2, 100e-12)[0] is expected


def test_pushout_needs_the_new_value_and_a_delay():
    assert passes(pushout_event(), {"f": 1.2 * (1 - EXCURSION) * 0.99, "d": 1e-10}, 1.2)[0] is False
    assert passes(pushout_event(), {"f": 1.2}, 1.2)[0] is False
    assert passes(pushout_event(), {"f": 1.2, "d": 1e-10}, 1.2) == (True, 1e-10)


@pytest.mark.parametrize("level, extreme, expected", [
    (0, 1.2 * EXCURSION * 0.999, True), (0, 1.2 * EXCURSION * 1.001, False),
    (1, 1.2 * (1 - EXCURSION) * 1.001, True), (1, 1.2 * (1 - EXCURSION) * 0.999, False)])
def test_excursion_limit(level, extreme, expected):
    values = {"hi": extreme if level == 0 else 1.2, "lo": extreme if level == 1 else 0.0,
              "f": level * 1.2}
    assert passes(held_event(level), values, 1.2)[0] is expected


# search on a synthetic cell whose pass begins at a chosen offset

def synthetic(crossing, vdd=1.2):
    def run(jobs, label):
        results = {}
        for job in jobs:
            offset = job.key[-1]
            good = offset >= crossing
            results[job.key] = {"i": 0.0, "f": vdd if good else 0.0, "hi": vdd, "lo": 0.0,
                                "d": 100e-12 if good else None}
            if results[job.key]["d"] is None:
                del results[job.key]["d"]
        return results
    return run


def entries_at(setup, constraint):
    low, high = bracket(constraint, setup.conventions, 0.0186)
    return [Entry(setup, constraint, 0.0186, 0.0186, low, high)]


def test_search_finds_a_crossing_within_a_picosecond(flop):
    entries = search(entries_at(flop, one(flop, "setup_rising", "rise")), synthetic(0.3141),
                     log=lambda text: None)
    entry = entries[0]
    assert entry.error is None and entry.runs == 13
    assert 0.3141 <= entry.value <= 0.3141 + 0.001


def test_search_widens_once(flop):
    entries = search(entries_at(flop, one(flop, "setup_rising", "rise")), synthetic(1.5),
                     log=lambda text: None)
    assert entries[0].error is None and entries[0].runs == 14
    assert 1.5 <= entries[0].value <= 1.501


@pytest.mark.parametrize("crossing", [BRACKET + 2.5, -BRACKET - 2.5])
def test_search_outside_the_bracket_fails(flop, crossing):
    entries = search(entries_at(flop, one(flop, "setup_rising", "rise")), synthetic(crossing),
                     log=lambda text: None)
    assert entries[0].value is None
    assert "widened once" in entries[0].error and "ns" in entries[0].error


def stepped(steps, vdd=1.2):
    """Runs whose clock-to-output delay steps down with the offset, each step (from, ps), and
    which fail below the last."""
    def run(jobs, label):
        results = {}
        for job in jobs:
            offset = job.key[-1]
            delay = next((ps for start, ps in steps if offset >= start), None)
            results[job.key] = {"i": 0.0, "f": vdd if delay else 0.0, "hi": vdd, "lo": 0.0}
            if delay:
                results[job.key]["d"] = delay * 1e-12
        return results
    return run


def test_reference_run_apart_from_the_bracket(flop):
    constraint = one(flop, "setup_rising", "rise")
    steps = [(2.0, 100), (0.5, 108), (0.3, 115)]
    for far, crossing, runs in ((None, 0.3, 13), (3.1, 0.5, 14)):
        entry = Entry(flop, constraint, 0.0186, 0.0186, -BRACKET, BRACKET, reference_offset=far)
        search([entry], stepped(steps), log=lambda text: None)
        assert entry.error is None and entry.runs == runs
        assert crossing <= entry.value <= crossing + 0.001

    entry = Entry(flop, constraint, 0.0186, 0.0186, -BRACKET, BRACKET, reference_offset=3.1)
    search([entry], stepped([(5.0, 100)]), log=lambda text: None)
    assert "the reference run at 3.1 ns does not pass" in entry.error


def test_reference_clear_of_the_related_ramp(flop, latch, conventions):
    ramp = conventions.ramp
    hold = one(flop, "hold_rising", "rise")
    clear = 0.5 * ramp(0.0186, "rise") + 0.5 * ramp(2.5074, "rise") + 1.0
    assert reference_offset(hold, conventions, 2.5074, 0.0186, BRACKET) == pytest.approx(clear)
    setup = one(latch, "setup_falling", "rise")
    clear = 0.5 * ramp(2.5074, "fall") + 0.5 * ramp(0.0186, "rise") + 1.0
    assert reference_offset(setup, conventions, 0.0186, 2.5074, BRACKET) == pytest.approx(clear)

    # the bracket's passing end serves where it lies as far out, just past or not
    assert reference_offset(setup, conventions, 0.0186, 2.5074, clear - 0.001) is not None
    assert reference_offset(setup, conventions, 0.0186, 2.5074, clear + 0.001) is None
    for constraint in (one(flop, "removal_rising", "rise"), one(latch, "hold_falling", "rise"),
                       one(flop, "min_pulse_width", "rise")):
        assert reference_offset(constraint, conventions, 2.5074, 2.5074, BRACKET) is None


def pwl_points(deck, source):
    line = next(l for l in deck.splitlines() if l.startswith(f"{source} "))
    numbers = re.search(r"pwl\((.*)\)", line)[1].split()
    return [(float(numbers[k].rstrip("n")), float(numbers[k + 1])) for k in range(0, len(numbers), 2)]


def test_flip_flop_run_starts_from_a_written_state(flop, latch, conventions):
    vdd = conventions.vdd
    hold = one(flop, "hold_rising", "rise")
    job, happening = probe_job(flop, hold, 2.5074, 0.0186, 0.2, ("key",))

    # Q = 1 written with D = 1 by a clock pulse, D falls after it, then the capturing edge
    clock, data = pwl_points(job.deck, "vclk"), pwl_points(job.deck, "vd")
    assert [level for _, level in clock] == [0, 0, vdd, vdd, 0, 0, vdd]
    assert [level for _, level in data] == [vdd, vdd, 0, 0, vdd]
    assert clock[4][0] < data[1][0] and data[2][0] < data[3][0]
    assert happening.start["D"] == 1 and happening.iq == 1
    judged = re.search(r"meas tran d trig v\(in_clk\) val=0.6 td=(\S+)n rise=1", job.deck)
    assert judged and data[2][0] <= float(judged[1]) < data[3][0]
    assert f"hi max v(out) from={judged[1]}n" in job.deck

    # a run with the clear active writes nothing into the data
    job, happening = probe_job(flop, one(flop, "removal_rising", "rise"), 0.0186, 0.0186, 0.2,
                               ("key",))
    assert [level for _, level in pwl_points(job.deck, "vclk")][:5] == [0, 0, vdd, vdd, 0]
    assert "vd " not in job.deck

    # a latch runs from its operating point as before
    job, _ = probe_job(latch, one(latch, "setup_falling", "rise"), 0.0186, 0.0186, 0.2, ("key",))
    assert len(pwl_points(job.deck, "vgate")) == 3


# interpolation check

def test_interpolation_miss_just_past_the_bound():
    table = Table([0.0, 1.0], [0.0, 1.0], [[0.1, 0.2], [0.3, 0.5]])
    check = Entry(None, None, 0.5, 0.5, 0, 0)
    for share, missed in ((0.0501, True), (0.0499, False), (-0.0501, True), (-0.0499, False)):
        check.value = table.lookup(0.5, 0.5) / (1 - share)
        assert (interpolation_miss(table, check) is not None) is missed


# ngspice runs

def test_defined_entries(flop, latch, kit, build):
    wanted = [(latch, one(latch, "setup_falling", "rise")),
              (latch, one(latch, "hold_falling", "fall")),
              (flop, one(flop, "removal_rising", "rise"))]
    entries = []
    for setup, constraint in wanted:
        low, high = bracket(constraint, setup.conventions, 0.51636)
        entries.append(Entry(setup, constraint, 0.51636, 0.51636, low, high))
    search(entries, runner(kit, build, "defined"), log=lambda text: None)
    for entry in entries:
        assert entry.error is None, entry.error
        assert -BRACKET < entry.value < BRACKET


def test_clock_to_output_against_a_long_setup(flop, kit, build, conventions):
    """The rising_edge table entry against the clock-to-output delay of a one-instance setup
    run whose data arrive 1 ns before the clock."""
    arc = next(a for a in recognise_cell(flop.cell).arcs if a.timing_type == "rising_edge")
    state = arc_states(flop.cell.name, arc, "tt")[0]
    slew, load = conventions.slews[3], conventions.loads[0]
    run = runner(kit, build, "clock")
    job = clocked_job(flop, state, [slew], load)
    table = clocked_values(state, [slew], load, run([job], "arc")[job.key], conventions,
                           arc_instances(flop.storage, state))[(slew, load)]
    for edge in ("rise", "fall"):
        constraint = one(flop, "setup_rising", edge)
        job, _ = probe_job(flop, constraint, conventions.slews[0], slew, BRACKET, (edge,))
        delay = run([job], "setup")[(edge,)]["d"]
        assert delay * 1e9 == pytest.approx(table[f"cell_{edge}"], rel=0.01)


def test_written_check_needs_the_netlist(kit, corner, tmp_path):
    sample = tmp_path / "lib" / "tt" / "sg13g2_aged_tt.lib"
    sample.parent.mkdir(parents=True)
    latch_library(kit, sample)
    with pytest.raises(SearchError, match="missing"):
        check_written_constraints(kit, corner, sample, tmp_path, 1, lambda key: True)


@pytest.mark.parametrize("values", [(0.2, 0.3), (0.3, 0.2)])
def test_worst_takes_the_largest_variant(values):
    entries = []
    for value in values:
        entry = Entry(None, None, 0.5, 0.5, 0, 0)
        entry.value = value
        entries.append(entry)
    assert Worst(entries).value == 0.3
    entries[1].value, entries[1].error = None, "failed"
    assert Worst(entries).value is None and Worst(entries).error == "failed"


def latch_library(kit, path):
    from agedlib.liberty import CellView, Storage, write_library

    write_library(path, "sample", kit.header("tt"), "tt",
                  [CellView("sg13g2_dlhq_1", 1.0, [], storage=Storage("latch", ("IQ", "IQN"),
                                                                      {"enable": "GATE",
                                                                       "data_in": "D"}))],
                  "test")


def test_written_check_of_a_lacking_library(kit, corner, tmp_path):
    from agedlib.netlist import write_netlist

    sample = tmp_path / "lib" / "tt" / "sg13g2_aged_tt.lib"
    sample.parent.mkdir(parents=True)
    latch_library(kit, sample)
    write_netlist(kit, "sg13g2_dlhq_1", corner, tmp_path)
    with pytest.raises(SearchError, match="is not listed"):
        check_written_constraints(kit, corner, sample, tmp_path, 1, lambda key: False)
    results, absent = check_written_constraints(kit, corner, sample, tmp_path, 1, lambda key: True)
    assert results == [] and len(absent) == 5
    assert "agedlib:arc:sg13g2_dlhq_1/GATE-D/setup_falling/rise_constraint/tt" in absent


def test_missed_table_leaves_its_group_out(latch):
    made = constraints_of(latch.storage, "tt")
    table = Table([0.1, 0.2], [0.1, 0.2], [[0.1, 0.2], [0.3, 0.4]])
    results = [ConstraintTable(constraint, table) for constraint in made]
    results[0].miss = "interpolation misses"
    groups, left_out = constraint_groups(results)
    missed = made[0]
    assert left_out == [(f"agedlib:arc:{missed.label}/{missed.table}/tt", "interpolation misses")]
    assert all(group.timing_type != missed.timing_type for group in groups[missed.pin])
    assert sum(len(found) for found in groups.values()) == len({(c.pin, c.timing_type)
                                                                for c in made}) - 1


def test_sequential_cells_at_fresh_and_uniform_corners(kit):
    from agedlib.cli import corner_cells

    lines = []
    corners = [kit.corner(name) for name in ("tt", "tt_p100n100", "tt_sp50", "tt_sp50_a10")]
    names = corner_cells(corners, ["sg13g2_inv_1"], ["sg13g2_dlhq_1"], lines.append)
    assert names == {"tt": ["sg13g2_inv_1", "sg13g2_dlhq_1"],
                     "tt_p100n100": ["sg13g2_inv_1", "sg13g2_dlhq_1"],
                     "tt_sp50": ["sg13g2_inv_1"], "tt_sp50_a10": ["sg13g2_inv_1"]}
    assert len(lines) == 2 and all("sg13g2_dlhq_1 left out" in line for line in lines)


# two entries against searches of the tests' own: the push-out reference clear of the related
# ramp, and a flip-flop's stored value written by a clock pulse

LIBERTY = Path(__file__).parent.parent / "liberty"
CASES = Path(__file__).parent / "cases"
CLEAR = 1.0


def bisect(passing, low, high, resolution=0.001):
    """The passing end in ns after halving [low, high], whose low end fails and high end passes,
    to `resolution`."""
    assert passing(high) and not passing(low)
    while high - low > resolution:
        middle = (low + high) / 2
        if passing(middle):
            high = middle
        else:
            low = middle
    return high


def table_entry(cell, pin, timing_type, kind, constrained, related):
    from agedlib.liberty import read_library

    view = next(v for v in read_library(LIBERTY / "sg13g2_aged_tt.lib") if v.name == cell)
    group = next(g for p in view.pins if p.name == pin for g in p.timing
                 if g.timing_type == timing_type)
    return getattr(group, kind).lookup(constrained, related)


def within_bound(found, table):
    return abs(table - found) <= max(abs(found) * 0.05, 0.002)


def test_latch_setup_at_the_slowest_gate_against_a_clear_reference(kit, latch, conventions,
                                                                   tmp_path):
    """sg13g2_dlhq_1 D rising against GATE falling, D at 0.0186 ns and GATE at 2.5074 ns, the
    reference delay taken with D 1 ns clear of the whole GATE ramp."""
    d_slew, gate_slew, load = 0.0186, 2.5074, conventions.loads[0]
    vdd, half = conventions.vdd, conventions.input_threshold["rise"]
    gate_full, d_full = conventions.ramp(gate_slew, "fall"), conventions.ramp(d_slew, "rise")
    closing = T_START + (1 - half) * gate_full + 5
    model_lib, model_section = kit.model_lib("tt")
    runs = {}

    def run(offset):
        d_start = closing - offset - half * d_full
        deck = (CASES / "latch_setup.sp").read_text().format(
            offset=f"{offset:g}", load=f"{load:g}", model_lib=model_lib,
            model_section=model_section, netlist=latch.netlist, temp=f"{conventions.temp:g}",
            vdd=f"{vdd:g}", gate_start=f"{closing - half * gate_full:.9g}",
            gate_end=f"{closing + (1 - half) * gate_full:.9g}", d_start=f"{d_start:.9g}",
            d_end=f"{d_start + d_full:.9g}", stop=f"{closing + gate_full + 3:.9g}",
            stop_less=f"{closing + gate_full + 2.999:.9g}", half=f"{half * vdd:g}")
        values = run_own(kit, deck, tmp_path / f"run{len(runs)}", ("final",))
        runs[offset] = values
        return values.get("delay"), values["final"]

    reference = half * gate_full + (1 - half) * d_full + CLEAR
    delay, final = run(reference)
    assert delay is not None and final > 0.9 * vdd

    def passing(offset):
        found, level = run(offset)
        return level >= vdd - EXCURSION * vdd and found is not None and \
            found <= delay * (1 + PUSHOUT)

    found = bisect(passing, -BRACKET, reference)
    table = table_entry("sg13g2_dlhq_1", "D", "setup_falling", "rise_constraint", d_slew, gate_slew)
    print(f"latch setup: table {table * 1000:.1f} ps, searched {found * 1000:.1f} ps with the "
          f"reference at {reference:.3f} ns, {len(runs)} runs")
    assert within_bound(found, table)


def test_flop_hold_after_a_clock_pulse(kit, flop, conventions, tmp_path):
    """sg13g2_dfrbpq_1 D rising after the capturing edge, D at 2.5074 ns and CLK at 0.0186 ns:
    Q = 1 written by a clock pulse of 2 ns, the clock low for 5 ns before the edge that
    captures D = 0, and the reference delay taken with D 1 ns clear of the clock ramp."""
    d_slew, clock_slew, load, low = 2.5074, 0.0186, conventions.loads[0], 5.0
    vdd, half = conventions.vdd, conventions.input_threshold["rise"]
    d_full, clock_full = conventions.ramp(d_slew, "rise"), conventions.ramp(clock_slew, "rise")
    fast = conventions.ramp(conventions.slews[0], "fall")
    write = 0.5
    written = write + 2.0
    capture = written + low
    model_lib, model_section = kit.model_lib("tt")
    runs = {}

    def edge(time, full, start, final):
        begin = time - half * full
        return f"{begin:.9g}n {start:g} {begin + full:.9g}n {final:g}"

    def run(offset):
        clock = " ".join(["0 0", edge(write, clock_full, 0, vdd), edge(written, clock_full, vdd, 0),
                          edge(capture, clock_full, 0, vdd)])
        data = " ".join([f"0 {vdd:g}", edge(written + 0.5, fast, vdd, 0),
                         edge(capture + offset, d_full, 0, vdd)])
        stop = capture + offset + d_full + 2
        deck = (CASES / "flop_hold_written.sp").read_text().format(
            low=f"{low:g}", offset=f"{offset:g}", load=f"{load:g}", model_lib=model_lib,
            model_section=model_section, netlist=flop.netlist, temp=f"{conventions.temp:g}",
            vdd=f"{vdd:g}", clk=clock, d=data, stop=f"{stop:.9g}", stop_less=f"{stop - 0.001:.9g}",
            before=f"{capture - half * clock_full - 0.1:.9g}", half=f"{half * vdd:g}")
        values = run_own(kit, deck, tmp_path / f"run{len(runs)}", ("final", "written"))
        assert values["written"] > 0.9 * vdd
        runs[offset] = values
        return values.get("delay"), values["final"]

    reference = (1 - half) * clock_full + half * d_full + CLEAR
    delay, final = run(reference)
    assert delay is not None and final < 0.1 * vdd

    def passing(offset):
        found, level = run(offset)
        return level <= EXCURSION * vdd and found is not None and found <= delay * (1 + PUSHOUT)

    found = bisect(passing, -1.5, reference)
    table = table_entry("sg13g2_dfrbpq_1", "D", "hold_rising", "rise_constraint", d_slew,
                        clock_slew)
    print(f"flop hold: table {table * 1000:.1f} ps, searched {found * 1000:.1f} ps after a clock "
          f"pulse, {len(runs)} runs")
    assert within_bound(found, table)
