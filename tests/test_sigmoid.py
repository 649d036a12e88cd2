import math

import pytest

from agedlib.liberty import Table
from agedlib.sigmoid import (DUTIES, Check, Sigmoid, SigmoidError, TwoTerm, compare, fit_sigmoid,
                             fit_two_term, held, predict, sign_changing, term)

INDEX_1 = [0.0186, 2.5074]
INDEX_2 = [0.001]


def family(fresh, curves):
    table = Table(INDEX_1[:len(fresh)], INDEX_2, [[value] for value in fresh])
    members = {duty: Table(table.index_1, INDEX_2,
                           [[value + curve(duty)] for value, curve in zip(fresh, curves)])
               for duty in DUTIES}
    return table, members


def sigmoid(half, alpha):
    return lambda duty: half * term(duty, alpha)


def two_term(up, up_exponent, down, down_exponent):
    return lambda duty: up * term(duty, up_exponent) + down * term(duty, -down_exponent)


@pytest.mark.parametrize("alpha", [0.7, -1.3])
def test_fit_recovers_alpha(alpha):
    fit = fit_sigmoid(*family([0.1], [sigmoid(0.010, alpha)]))
    assert fit.entries[0][0].alpha == pytest.approx(alpha, rel=1e-6)
    assert fit.entries[0][0].half == pytest.approx(0.010)


def test_fit_recovers_two_terms():
    entry = fit_two_term(*family([0.1], [two_term(0.030, 0.6, -0.020, 1.5)])).entries[0][0]
    assert entry.up_amplitude == pytest.approx(0.030, rel=1e-5)
    assert entry.up_exponent == pytest.approx(0.6, rel=1e-5)
    assert entry.down_amplitude == pytest.approx(-0.020, rel=1e-5)
    assert entry.down_exponent == pytest.approx(1.5, rel=1e-5)


def test_sign_change_needs_two_terms():
    # sg13g2_inv_1 cell_fall at 2.5074 ns and 1 fF: -65.6 ps at 0, -17.3 ps at 0.5, +45.4 ps at 1
    power = math.log(17.3 / 20.2) / math.log(0.5)

    def curve(duty):
        return 0.0454 * duty ** power - 0.0656 * (1 - duty) ** power

    fresh, members = family([0.162], [curve])
    assert members[0.0].values[0][0] - 0.162 == pytest.approx(-0.0656)
    assert members[0.5].values[0][0] - 0.162 == pytest.approx(-0.0173)

    # a dip of 0.9 ps below zero is no sign change
    assert sign_changing(*family([0.162, 0.1], [curve, lambda duty: 0.0454 * duty - 0.0009])) == [
        (0, 0)]

    direct = [[0.162 + curve(0.05)]]
    single = compare(predict(fit_sigmoid(fresh, members), 0.05), direct, fresh)
    double = compare(predict(fit_two_term(fresh, members), 0.05), direct, fresh)
    assert not single.passed and abs(single.checks[0][0].error) > single.checks[0][0].bound
    assert double.passed


def test_limits_at_the_ends():
    assert term(0.0, 0.5) == 0.0 and term(1.0, 0.5) == 1 / math.tanh(1)
    assert term(0.0, -0.5) == 1 / math.tanh(1) and term(1.0, -0.5) == 0.0
    assert term(0.0, 0.0) == term(1.0, 0.0) == term(0.3, 0.0) == 1.0
    assert term(1e-12, 0.5) == pytest.approx(0.0, abs=1e-5)
    assert term(1 - 1e-12, -0.5) == pytest.approx(0.0, abs=1e-5)

    entry = TwoTerm(0.1, 0.005, 0.030, 0.6, -0.025, 1.5)
    assert predict(entry, 0.0) == pytest.approx(0.1 - 0.025 / math.tanh(1))
    assert predict(entry, 1.0) == pytest.approx(0.1 + 0.030 / math.tanh(1))
    assert predict(entry, 0.5) == pytest.approx(0.1 + 0.005)


def test_small_shift_is_unshifted():
    fresh, members = family([0.1], [sigmoid(0.00005, 0.8)])
    entry = fit_sigmoid(fresh, members).entries[0][0]
    two = fit_two_term(fresh, members).entries[0][0]
    assert entry.alpha is None and two.up_exponent is None
    for duty in (0.0, 0.05, 0.5, 1.0):
        assert predict(entry, duty) == predict(two, duty) == 0.1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_takes_the_largest_relative_shift(order):
    # 8 % on 0.05 ns against 2 % on 0.5 ns, the larger absolute shift
    fresh = [0.05, 0.5][::order]
    curves = [sigmoid(0.004, 0.5), sigmoid(0.010, -1.0)][::order]
    fit = fit_sigmoid(*family(fresh, curves), worst=True)
    assert fit.worst == ((0, 0) if order == 1 else (1, 0))
    assert [line[0].alpha for line in fit.entries] == pytest.approx([0.5, 0.5], rel=1e-6)
    assert sorted(line[0].half for line in fit.entries) == pytest.approx([0.004, 0.010])

    curves = [two_term(0.004, 0.5, 0.001, 2.0), two_term(0.010, 1.0, -0.003, 0.3)][::order]
    fit = fit_two_term(*family(fresh, curves), worst=True)
    assert fit.worst == ((0, 0) if order == 1 else (1, 0))
    for line in fit.entries:
        assert line[0].up_exponent == pytest.approx(0.5, rel=1e-4)
        assert line[0].down_exponent == pytest.approx(2.0, rel=1e-4)


def test_worst_case_tie_goes_to_the_first_row():
    fit = fit_sigmoid(*family([0.1, 0.2], [sigmoid(0.005, 0.5), sigmoid(0.010, -1.0)]),
                      worst=True)
    assert fit.worst == (0, 0)


def garble(members, duty, value):
    members[duty].values[1][0] = value


def drop(members, duty, value):
    del members[duty]


def regrid(members, duty, value):
    members[duty] = Table(INDEX_1, [value], members[duty].values)


@pytest.mark.parametrize("edit, value, message", [
    (garble, math.nan, r"\[1\]\[0\] is nan, not a finite number"),
    (garble, "0.1", r"\[1\]\[0\] is '0.1', not a finite number"),
    (drop, None, "no member at duty cycle 0.3"),
    (regrid, 0.0038, r"index_2 is \[0.0038\], the fresh table's is \[0.001\]")])
def test_bad_family_fails(edit, value, message):
    fresh, members = family([0.1, 0.2], [sigmoid(0.005, 0.5)] * 2)
    edit(members, 0.3, value)
    for fit in (fit_sigmoid, fit_two_term):
        with pytest.raises(SigmoidError, match=message):
            fit(fresh, members)


def test_prediction_by_hand():
    # 10 ps at 0.5 and alpha 0.5 at a duty cycle of 0.8: x = 4, tanh(2) / tanh(1) = 1.265802
    entry = Sigmoid(0.1, 0.010, 0.5)
    assert predict(entry, 0.8) == pytest.approx(0.1 + 0.0126580, abs=1e-7)

    # alpha -0.5: tanh(0.5) / tanh(1) = 0.606776
    assert predict(Sigmoid(0.1, 0.010, -0.5), 0.8) == pytest.approx(0.1 + 0.0060678, abs=1e-7)


def test_bound_on_both_sides():
    # 5 % of 0.1 ns is 5 ps, and 5 % of 0.02 ns is below the 2 ps floor
    fresh = [[0.09, 0.019]]
    direct = [[0.1, 0.02]]
    inside = compare([[0.1049, 0.0219]], direct, fresh)
    past = compare([[0.1051, 0.0179]], direct, fresh)
    assert [check.passed for check in inside.checks[0]] == [True, True] and inside.passed
    assert [check.passed for check in past.checks[0]] == [False, False] and not past.passed
    assert [check.bound for check in past.checks[0]] == pytest.approx([0.005, 0.002])
    assert past.checks[0][0].share == pytest.approx(0.0051 / 0.01)

    # unshifted direct run
    assert compare([[0.021]], [[0.02]], [[0.02]]).checks[0][0] == Check(
        pytest.approx(0.001), 0.002, True, None)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_of_a_comparison(order):
    predicted = [[0.1030, 0.0215][::order]]
    comparison = compare(predicted, [[0.1, 0.02][::order]], [[0.09, 0.019][::order]])
    assert comparison.worst == ((0, 1) if order == 1 else (0, 0))


def test_held_predictions():
    fresh, members = family([0.1], [sigmoid(0.010, 0.5)])
    assert held(fresh, members) == {"half": [[pytest.approx(0.11)]], "fresh": [[0.1]]}


def test_vector_terms_equal_the_scalar_ones():
    from agedlib.sigmoid import terms
    for exponent in (-3.0, -0.4, 0.0, 0.7, 2.5):
        assert list(terms(exponent)) == pytest.approx([term(duty, exponent) for duty in DUTIES],
                                                      rel=1e-12)
