import itertools
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from agedlib.arcs import arc_states
from agedlib.clocked import (arc_instances, constraint_entries, constraints_of, initial_values,
                             merge_ramps, pwl_text, recognise_cell)
from agedlib.logic import LogicError
from agedlib.netlist import read_cell
from agedlib.recognition import Expression
from agedlib.sequential import MOST_NODES, settle, storage_nets

CASES = Path(__file__).parent / "cases"
SLEW = 0.51636

# groups written by hand
TRUTH = {
    "sg13g2_dfrbpq_1": dict(kind="ff", nets=2, clock=("CLK", 1),
                            attributes={"clocked_on": "CLK", "next_state": "D",
                                        "clear": "!RESET_B"},
                            functions={"Q": "IQ"}, clear=("RESET_B", 0), data=["D"]),
    "sg13g2_dfrbp_1": dict(kind="ff", nets=2, clock=("CLK", 1),
                           attributes={"clocked_on": "CLK", "next_state": "D",
                                       "clear": "!RESET_B"},
                           functions={"Q": "IQ", "Q_N": "!IQ"}, clear=("RESET_B", 0),
                           data=["D"]),
    "sg13g2_dlhq_1": dict(kind="latch", nets=1, clock=("GATE", 1),
                          attributes={"enable": "GATE", "data_in": "D"},
                          functions={"Q": "IQ"}, clear=None, data=["D"]),
}


@pytest.fixture(scope="module")
def recognised(kit):
    return {name: recognise_cell(read_cell(kit.spice, name)) for name in TRUTH}


def case(file, name):
    return read_cell(CASES / file, name)


def equivalent(found, truth):
    """Whether two expressions agree on every assignment, IQN taken as the complement of IQ."""
    found, truth = Expression(found), Expression(truth)
    names = sorted((found.names | truth.names | {"IQ"}) - {"IQN"})
    for levels in itertools.product((0, 1), repeat=len(names)):
        assignment = dict(zip(names, levels))
        assignment["IQN"] = 1 - assignment["IQ"]
        if found(assignment) != truth(assignment):
            return False
    return True


def names_net(message, nets):
    return any(re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", message) for net in nets)


def clocked_state(recognised, name, pin, related, timing_type):
    arc = next(arc for arc in recognised[name].arcs
               if (arc.pin, arc.related_pin, arc.timing_type) == (pin, related, timing_type))
    states = arc_states(name, arc)
    assert len(states) == 1
    return states[0]


# recognised groups

@pytest.mark.parametrize("name", TRUTH)
def test_group(recognised, name):
    truth = TRUTH[name]
    storage = recognised[name].storage
    assert storage.kind == truth["kind"]
    assert len(storage.nodes) == truth["nets"]
    assert (storage.clock, storage.clock_level) == truth["clock"]
    assert set(storage.attributes) == set(truth["attributes"])
    for key, expression in truth["attributes"].items():
        assert equivalent(storage.attributes[key], expression), (key, storage.attributes[key])
    assert set(storage.functions) == set(truth["functions"])
    for out, expression in truth["functions"].items():
        assert equivalent(storage.functions[out], expression), (out, storage.functions[out])
    assert storage.clear == truth["clear"]
    assert storage.preset is None
    assert storage.data == truth["data"]


def test_complement_output_written_as_iqn(recognised):
    # Liberty reads IQN as the state's complement, so the text itself matters here
    assert recognised["sg13g2_dfrbp_1"].functions == {"Q": "IQ", "Q_N": "IQN"}


# refused storage

@pytest.mark.parametrize("path, name, loop", [
    (CASES / "keeper.spice", "keeper", {"hold", "hold_b"}),
    (CASES / "keeper_noinput.spice", "keeper_noinput", {"hold", "SH"}),
    (None, "sg13g2_sighold", {"net1", "SH"}),
])
def test_storage_without_clock(kit, path, name, loop):
    cell = read_cell(path or kit.spice, name)
    with pytest.raises(LogicError) as caught:
        recognise_cell(cell)
    assert names_net(str(caught.value), loop), caught.value


def test_three_held_nets_found():
    nets = storage_nets(case("keepers.spice", "keepers_three"))
    assert len(nets) == MOST_NODES == 3
    assert {net.removesuffix("_b") for net in nets} == {"hold1", "hold2", "hold3"}


def test_three_held_nets_refused():
    with pytest.raises(LogicError, match="neither a latch nor a flip-flop") as caught:
        recognise_cell(case("keepers.spice", "keepers_three"))
    assert names_net(str(caught.value), {"hold1", "hold1_b"}), caught.value


def test_four_held_nets_refused():
    with pytest.raises(LogicError, match=f"not resolved by {MOST_NODES} held nets") as caught:
        recognise_cell(case("keepers.spice", "keepers_four"))
    assert names_net(str(caught.value), {"hold4", "hold4_b"}), caught.value


def test_oscillating_loop_refused():
    with pytest.raises(LogicError, match="not resolved") as caught:
        recognise_cell(case("ring.spice", "ring"))
    assert names_net(str(caught.value), {"ring1", "ring2", "ring3"}), caught.value


# settling with a held net

def test_closed_latch_keeps_held_value():
    cell = case("latch.spice", "latch")
    for data, held in itertools.product((0, 1), repeat=2):
        values = settle(cell, {"D": data, "G": 0}, {"mem": held})
        assert (values["mem"], values["Q"]) == (held, 1 - held), (data, held)


def test_open_latch_follows_data():
    cell = case("latch.spice", "latch")
    for data, held in itertools.product((0, 1), repeat=2):
        values = settle(cell, {"D": data, "G": 1}, {"mem": held})
        assert (values["mem"], values["Q"]) == (1 - data, data), (data, held)


def test_closed_latch_without_held_value_floats():
    with pytest.raises(LogicError, match=r"net mem(_b)? floats"):
        settle(case("latch.spice", "latch"), {"D": 0, "G": 0})


def test_own_latch_recognised():
    storage = recognise_cell(case("latch.spice", "latch")).storage
    assert (storage.kind, storage.nodes, storage.clock, storage.clock_level) == \
        ("latch", ("mem",), "G", 1)
    assert equivalent(storage.attributes["data_in"], "D")
    assert equivalent(storage.functions["Q"], "IQ")


def test_fight_on_gate_net():
    cell = case("latch.spice", "latch_fight")
    values = settle(cell, {"D": 1, "G": 0}, {"mem": 0})
    assert (values["fight"], values["Y"]) == (0, 1)
    with pytest.raises(LogicError, match=r"net fight is driven both ways"):
        settle(cell, {"D": 1, "G": 0}, {"mem": 1})
    assert settle(cell, {"D": 1, "G": 0}, {"mem": 1}, strict=False)["fight"] == "X"


# arcs

def arc_summary(result):
    return {(arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense) for arc in result.arcs}


def test_flip_flop_arcs(recognised):
    assert arc_summary(recognised["sg13g2_dfrbpq_1"]) == {
        ("CLK", "Q", "rising_edge", "non_unate"),
        ("RESET_B", "Q", "clear", "positive_unate")}
    edge = clocked_state(recognised, "sg13g2_dfrbpq_1", "Q", "CLK", "rising_edge")
    assert edge.side == (("RESET_B", 1),)


def test_complement_flip_flop_arcs(recognised):
    assert arc_summary(recognised["sg13g2_dfrbp_1"]) == {
        ("CLK", "Q", "rising_edge", "non_unate"),
        ("RESET_B", "Q", "clear", "positive_unate"),
        ("CLK", "Q_N", "rising_edge", "non_unate"),
        ("RESET_B", "Q_N", "preset", "negative_unate")}


def test_latch_arcs(recognised):
    result = recognised["sg13g2_dlhq_1"]
    assert arc_summary(result) == {("D", "Q", "combinational", "positive_unate"),
                                   ("GATE", "Q", "rising_edge", "non_unate")}
    data = next(arc for arc in result.arcs if arc.related_pin == "D")
    assert [(state.when, state.sense) for state in data.states] == [("GATE", "positive")]


# instances of a clocked arc

def test_clock_instances(recognised):
    storage = recognised["sg13g2_dfrbpq_1"].storage
    members = arc_instances(storage, clocked_state(recognised, "sg13g2_dfrbpq_1", "Q", "CLK",
                                                "rising_edge"))
    assert sorted(member.out_edge for member in members) == ["fall", "rise"]
    for member in members:
        levels = dict(member.levels)
        assert levels["RESET_B"] == 1
        assert member.iq == 1 - levels["D"]
        assert member.out_edge == ("rise" if levels["D"] else "fall")


def test_initial_values_before_edge(recognised):
    storage = recognised["sg13g2_dfrbpq_1"].storage
    state = clocked_state(recognised, "sg13g2_dfrbpq_1", "Q", "CLK", "rising_edge")
    for member in arc_instances(storage, state):
        vector = dict(member.levels, CLK=0)
        values = initial_values(storage, vector, member.iq)
        assert values["Q"] == 1 - vector["D"]
        assert all(values[net] in (0, 1) for net in storage.nodes)


def test_initial_values_unreachable(recognised):
    storage = recognised["sg13g2_dfrbpq_1"].storage
    with pytest.raises(LogicError, match="no state holds IQ = 1"):
        initial_values(storage, {"CLK": 0, "D": 1, "RESET_B": 0}, 1)


# constraints

def constraint_summary(storage):
    return sorted((c.pin, c.related, c.timing_type, c.edge) for c in constraints_of(storage))


def entry_count(storage, header, conventions):
    setup = SimpleNamespace(conventions=conventions, storage=storage)
    return sum(len(constraint_entries(setup, header, constraint)[0])
               for constraint in constraints_of(storage))


def search_count(storage, header, conventions):
    """Searches of the grid entries: each pulse width in both of its variants."""
    setup = SimpleNamespace(conventions=conventions, storage=storage)
    return sum(len(point.entries) for constraint in constraints_of(storage)
               for point in constraint_entries(setup, header, constraint)[0])


def test_flip_flop_constraints(recognised, header, conventions):
    storage = recognised["sg13g2_dfrbpq_1"].storage
    assert constraint_summary(storage) == sorted([
        ("D", "CLK", "setup_rising", "rise"), ("D", "CLK", "setup_rising", "fall"),
        ("D", "CLK", "hold_rising", "rise"), ("D", "CLK", "hold_rising", "fall"),
        ("RESET_B", "CLK", "recovery_rising", "rise"), ("RESET_B", "CLK", "removal_rising", "rise"),
        ("CLK", "CLK", "min_pulse_width", "rise"), ("CLK", "CLK", "min_pulse_width", "fall"),
        ("RESET_B", "RESET_B", "min_pulse_width", "fall")])
    grid = len(header.constraint_index_1) * len(header.constraint_index_2)
    assert (grid, len(header.mpw_index_1)) == (16, 4)
    assert entry_count(storage, header, conventions) == 6 * grid + 3 * len(header.mpw_index_1) \
        == 108
    assert search_count(storage, header, conventions) == 6 * grid + 6 * len(header.mpw_index_1)


def test_latch_constraints(recognised, header, conventions):
    storage = recognised["sg13g2_dlhq_1"].storage
    assert constraint_summary(storage) == sorted([
        ("D", "GATE", "setup_falling", "rise"), ("D", "GATE", "setup_falling", "fall"),
        ("D", "GATE", "hold_falling", "rise"), ("D", "GATE", "hold_falling", "fall"),
        ("GATE", "GATE", "min_pulse_width", "rise")])
    assert entry_count(storage, header, conventions) == 68
    assert search_count(storage, header, conventions) == 72


# input sources

def pwl_points(text):
    words = text.split()
    return [(float(time.removesuffix("n")), float(value))
            for time, value in zip(words[::2], words[1::2])]


def crossings(points, level):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def pulse(conventions, level, width):
    return pwl_points(pwl_text(level, [(1.0, SLEW), (1.0 + width, SLEW)], conventions))


@pytest.mark.parametrize("level", (0, 1))
def test_single_edge(conventions, level):
    half = conventions.vdd / 2
    points = pwl_points(pwl_text(level, [(1.0, SLEW)], conventions))
    assert crossings(points, half) == pytest.approx([1.0])
    assert points[-1][1] == (1 - level) * conventions.vdd


@pytest.mark.parametrize("level", (0, 1))
def test_long_pulse(conventions, level):
    vdd, full = conventions.vdd, conventions.ramp(SLEW)
    width = full + 0.3
    points = pulse(conventions, level, width)
    assert crossings(points, vdd / 2) == pytest.approx([1.0, 1.0 + width])
    assert (1 - level) * vdd in [value for _, value in points]
    assert points[-1][1] == level * vdd


@pytest.mark.parametrize("level", (0, 1))
def test_short_pulse(conventions, level):
    vdd, full = conventions.vdd, conventions.ramp(SLEW)
    width = full / 2

    # the ramps meet halfway between the two 50 % points, at (width + full) / (2 full)
    # of the swing
    peak = (width + full) / (2 * full)
    expected = [(0.0, 0), (1.0 - full / 2, 0), (1.0 + width / 2, peak), (1.0 + width + full / 2, 0)]
    if level:
        expected = [(time, 1 - value) for time, value in expected]
    points = pulse(conventions, level, width)
    assert points == [pytest.approx((time, value * vdd)) for time, value in expected]
    assert max(abs(value - level * vdd) for _, value in points) < vdd

    assert crossings(points, vdd / 2) == pytest.approx([1.0, 1.0 + width])
    swing = peak * vdd / 2
    assert crossings(points, swing if level == 0 else vdd - swing) == \
        pytest.approx([1.0 - full / 8, 1.0 + width + full / 8])


@pytest.mark.parametrize("level", (0, 1))
def test_negative_pulse_beyond_ramp(conventions, level):
    full = conventions.ramp(SLEW)
    assert pulse(conventions, level, -full * 1.001) == \
        [(0.0, level * conventions.vdd), (pytest.approx(1.0 - full / 2), level * conventions.vdd)]


def test_negative_pulse_within_ramp(conventions):
    vdd, full = conventions.vdd, conventions.ramp(SLEW)
    points = pulse(conventions, 0, -full * 0.999)
    assert 0 < max(value for _, value in points) < 0.01 * vdd
    assert crossings(points, vdd / 2) == []


def test_pulse_of_no_width_peaks_at_the_threshold(conventions):
    """Both 50 % points of a pulse of no width fall together, so a pulse-width search widens
    to minus the ramp, where no pulse is left."""
    assert max(value for _, value in pulse(conventions, 0, 0.0)) == pytest.approx(conventions.vdd / 2)


def test_widened_pulse_width_has_no_pulse(conventions):
    from agedlib.clocked import Constraint, Entry

    constraint = Constraint("cell", "CLK", "CLK", "min_pulse_width", "rise", "pushout")
    setup = type("Setup", (), {"conventions": conventions})()
    entry = Entry(setup, constraint, 0.51636, 0.51636, 0.0, 1.0)
    width = entry.widened_low()
    assert width == pytest.approx(-conventions.ramp(0.51636))
    assert max(value for _, value in pulse(conventions, 0, width)) == pytest.approx(0, abs=1e-9)


def test_merge_chained_overlaps():
    # rise from 1 to 3, fall from 2 to 4, rise from 3 to 5: the first two lines meet at 2.5,
    # the fall and the last rise at 3.5
    points = [(0, 0), (1, 0), (3, 1), (2, 1), (4, 0), (3, 0), (5, 1)]
    assert merge_ramps(points) == [(0, 0), (1, 0), pytest.approx((2.5, 0.75)),
                                   pytest.approx((3.5, 0.25)), (5, 1)]
