import itertools
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

DUTIES = [round(k / 10, 1) for k in range(11)]
HALF = DUTIES.index(0.5)
TANH_ONE = math.tanh(1)

FLOOR = 1e-4                  # ns, no exponent below this shift at 0.5
SIGN_CHANGE = 1e-3            # ns, at both signs
BOUND_SHARE = 0.05
BOUND_FLOOR = 0.002           # ns

# fixed starts and bounds, so every fit is repeatable
ALPHA_STARTS = [(-2.0,), (-0.5,), (0.5,), (2.0,)]
ALPHA_BOUNDS = (-20.0, 20.0)
EXPONENT_STARTS = list(itertools.product((0.3, 1.0, 3.0), repeat=2))
EXPONENT_BOUNDS = (0.01, 20.0)


class SigmoidError(Exception):
    pass


def term(duty, exponent):
    """tanh(x ** exponent) / tanh(1) with x = duty / (1 - duty), taken to its limits at 0 and 1."""
    if not 0 <= duty <= 1:
        raise SigmoidError(f"duty cycle {duty} lies outside 0 to 1")
    if exponent == 0:
        return 1.0
    if duty in (0, 1):
        saturated = (duty == 1) == (exponent > 0)
        return 1 / TANH_ONE if saturated else 0.0
    power = exponent * math.log(duty / (1 - duty))
    return math.tanh(math.exp(min(power, 700.0))) / TANH_ONE


LOG_X = np.log(np.array(DUTIES[1:-1]) / (1 - np.array(DUTIES[1:-1])))


def terms(exponent):
    """term() at every duty cycle of the family at once."""
    if exponent == 0:
        return np.ones(len(DUTIES))
    inner = np.tanh(np.exp(np.minimum(exponent * LOG_X, 700.0))) / TANH_ONE
    low, high = (0.0, 1 / TANH_ONE) if exponent > 0 else (1 / TANH_ONE, 0.0)
    return np.concatenate(([low], inner, [high]))


@dataclass(frozen=True)
class Sigmoid:
    fresh: float
    half: float                   # ns, measured shift at 0.5
    alpha: float | None           # none below FLOOR, predicted unshifted

    def shift(self, duty):
        if self.alpha is None:
            return 0.0
        return self.half * term(duty, self.alpha)


@dataclass(frozen=True)
class TwoTerm:
    fresh: float
    half: float
    up_amplitude: float
    up_exponent: float | None     # none when no member shifts by FLOOR
    down_amplitude: float
    down_exponent: float | None

    def shift(self, duty):
        if self.up_exponent is None:
            return 0.0
        return (self.up_amplitude * term(duty, self.up_exponent)
                + self.down_amplitude * term(duty, -self.down_exponent))


@dataclass(frozen=True)
class Fit:
    index_1: list
    index_2: list
    entries: list                 # rows of Sigmoid or TwoTerm
    worst: tuple | None           # (row, column) whose exponents every entry takes
    sign_changing: list


# family checks

def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_table(table, where):
    for name in ("index_1", "index_2"):
        for value in getattr(table, name):
            if not finite(value):
                raise SigmoidError(f"{where}: {name} holds {value!r}, not a finite number")
    rows, columns = len(table.index_1), len(table.index_2)
    if len(table.values) != rows or any(len(row) != columns for row in table.values):
        raise SigmoidError(f"{where}: values are not {rows} rows of {columns}")
    for row, line in enumerate(table.values):
        for column, value in enumerate(line):
            if not finite(value):
                raise SigmoidError(f"{where}: value [{row}][{column}] is {value!r}, "
                                   "not a finite number")


def check_family(fresh, family):
    check_table(fresh, "fresh table")
    if not all(finite(duty) for duty in family):
        raise SigmoidError(f"duty cycles {list(family)} are not all numbers")
    members = {round(float(duty), 6): table for duty, table in family.items()}
    found = {}
    for duty in DUTIES:
        where = f"member at duty cycle {duty:g}"
        if duty not in members:
            raise SigmoidError(f"no {where}, the fit needs 0 to 1 in steps of 0.1")
        table = members[duty]
        check_table(table, where)
        for name in ("index_1", "index_2"):
            if list(getattr(table, name)) != list(getattr(fresh, name)):
                raise SigmoidError(f"{where}: {name} is {list(getattr(table, name))}, "
                                   f"the fresh table's is {list(getattr(fresh, name))}")
        found[duty] = table
    return found


def entry_shifts(fresh, members):
    return [[[members[duty].values[row][column] - value for duty in DUTIES]
             for column, value in enumerate(line)] for row, line in enumerate(fresh.values)]


def changing(shifts):
    return [(row, column) for row, line in enumerate(shifts) for column, entry in enumerate(line)
            if max(entry) > SIGN_CHANGE and min(entry) < -SIGN_CHANGE]


def sign_changing(fresh, family):
    return changing(entry_shifts(fresh, check_family(fresh, family)))


# fits

def best(residuals, starts, bounds):
    found = None
    for start in starts:
        result = least_squares(residuals, start, bounds=bounds, xtol=1e-10, ftol=1e-10,
                               gtol=1e-10)
        if found is None or result.cost < found.cost:
            found = result
    return [float(value) for value in found.x]


def fit_alpha(shifts):
    half = shifts[HALF]
    if abs(half) < FLOOR:
        return None
    data = np.asarray(shifts) / half

    def residuals(point):
        return terms(point[0]) - data

    return best(residuals, ALPHA_STARTS, ALPHA_BOUNDS)[0]


def design(up_exponent, down_exponent):
    return np.column_stack((terms(up_exponent), terms(-down_exponent)))


def fit_amplitudes(shifts, up_exponent, down_exponent):
    amplitudes = np.linalg.lstsq(design(up_exponent, down_exponent), np.asarray(shifts),
                                 rcond=None)[0]
    return float(amplitudes[0]), float(amplitudes[1])


def fit_exponents(shifts):
    scale = max(abs(shift) for shift in shifts)
    if scale < FLOOR:
        return None
    data = np.asarray(shifts) / scale

    # amplitudes solved linearly inside, so only the exponents are searched
    def residuals(point):
        matrix = design(*point)
        return matrix @ np.linalg.lstsq(matrix, data, rcond=None)[0] - data

    up, down = best(residuals, EXPONENT_STARTS, EXPONENT_BOUNDS)
    return up, down


def relative_shift(half, fresh):
    if fresh == 0:
        return math.inf if half else 0.0
    return abs(half / fresh)


def worst_entry(fresh, shifts, eligible):
    """Position of the largest relative shift at 0.5 among eligible entries.

    A tie goes to the first in row order, so the pick follows the values and not the scan.
    """
    found = None
    for row, line in enumerate(shifts):
        for column, entry in enumerate(line):
            if not eligible(entry):
                continue
            share = relative_shift(entry[HALF], fresh.values[row][column])
            if found is None or share > found[0]:
                found = (share, (row, column))
    return found and found[1]


def fit_sigmoid(fresh, family, worst=False):
    shifts = entry_shifts(fresh, check_family(fresh, family))
    pick = None
    if worst:
        pick = worst_entry(fresh, shifts, lambda entry: abs(entry[HALF]) >= FLOOR)
        alpha = pick and fit_alpha(shifts[pick[0]][pick[1]])
    entries = []
    for row, line in enumerate(shifts):
        entries.append([])
        for column, entry in enumerate(line):
            if abs(entry[HALF]) < FLOOR:
                own = None
            else:
                own = alpha if worst else fit_alpha(entry)
            entries[-1].append(Sigmoid(fresh.values[row][column], entry[HALF], own))
    return Fit(list(fresh.index_1), list(fresh.index_2), entries, pick, changing(shifts))


def fit_two_term(fresh, family, worst=False):
    shifts = entry_shifts(fresh, check_family(fresh, family))
    pick = None
    if worst:
        pick = worst_entry(fresh, shifts, lambda entry: max(map(abs, entry)) >= FLOOR)
        exponents = pick and fit_exponents(shifts[pick[0]][pick[1]])
    entries = []
    for row, line in enumerate(shifts):
        entries.append([])
        for column, entry in enumerate(line):
            fresh_value = fresh.values[row][column]
            if max(map(abs, entry)) < FLOOR:
                entries[-1].append(TwoTerm(fresh_value, entry[HALF], 0.0, None, 0.0, None))
                continue
            own = exponents if worst else fit_exponents(entry)
            up, down = fit_amplitudes(entry, *own)
            entries[-1].append(TwoTerm(fresh_value, entry[HALF], up, own[0], down, own[1]))
    return Fit(list(fresh.index_1), list(fresh.index_2), entries, pick, changing(shifts))


# prediction

def predict(fitted, duty):
    if not 0 <= duty <= 1:
        raise SigmoidError(f"duty cycle {duty} lies outside 0 to 1")
    if isinstance(fitted, Fit):
        return [[entry.fresh + entry.shift(duty) for entry in line] for line in fitted.entries]
    return fitted.fresh + fitted.shift(duty)


def held(fresh, family):
    """Predictions without a model, the same at every duty cycle."""
    members = check_family(fresh, family)
    return {"half": [list(line) for line in members[0.5].values],
            "fresh": [list(line) for line in fresh.values]}


# comparison with direct runs

@dataclass(frozen=True)
class Check:
    error: float                  # ns, predicted minus direct
    bound: float                  # ns
    passed: bool
    share: float | None           # |error| over |direct shift|, none where it is zero


@dataclass(frozen=True)
class Comparison:
    checks: list
    worst: tuple                  # (row, column) of the largest error over bound
    passed: bool


def bound(direct):
    return max(BOUND_SHARE * abs(direct), BOUND_FLOOR)


def compare(predicted, direct, fresh):
    direct, fresh = getattr(direct, "values", direct), getattr(fresh, "values", fresh)
    shape = [len(line) for line in fresh]
    if [len(line) for line in predicted] != shape or [len(line) for line in direct] != shape:
        raise SigmoidError("predicted, direct and fresh tables differ in shape")
    checks, worst, largest = [], None, -1.0
    for row, line in enumerate(fresh):
        checks.append([])
        for column, value in enumerate(line):
            target = direct[row][column]
            error = predicted[row][column] - target
            limit = bound(target)
            moved = target - value
            share = abs(error) / abs(moved) if moved != 0 else None
            checks[-1].append(Check(error, limit, abs(error) <= limit, share))
            if abs(error) / limit > largest:
                worst, largest = (row, column), abs(error) / limit
    return Comparison(checks, worst, all(check.passed for line in checks for check in line))
