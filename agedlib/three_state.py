import math
from dataclasses import dataclass

from .liberty import TABLES
from .runner import (SETTLE_TOLERANCE, SOLVER, T_START, Job, SimulationError, fill, number, ramp,
                     settle_time, side_sources, single_instance)

RELEASE = 0.1
RELEASE_PERCENT = 25.0
LEAST_DRIVE_CURRENT = 1e-6
HANDOVER = {"pull": 0.3, "release": 1.3, "edge": 1.5, "ohms": 100.0}


class CheckError(Exception):
    pass


def enable_job(setup, state, slews, load, solver=SOLVER, settle_scale=1.0, retry=True):
    conventions = setup.conventions
    vdd = conventions.vdd
    settle = settle_time(load, setup.drive, setup.depth) * settle_scale
    in_edge, out_edge = state.input_edge, state.table_edge
    level_in = conventions.input_threshold[in_edge] * vdd
    level_out = conventions.output_threshold[out_edge] * vdd
    low, high = conventions.slew_lower[out_edge] * vdd, conventions.slew_upper[out_edge] * vdd
    first_level, second_level = (low, high) if out_edge == "rise" else (high, low)
    final = vdd if out_edge == "rise" else 0.0
    enabled, disabled = (vdd, 0.0) if in_edge == "rise" else (0.0, vdd)
    disable_end = T_START + conventions.ramp(conventions.slews[0])
    edge = HANDOVER["edge"]

    runs, names, checks = [], [], []
    for j, slew in enumerate(slews):
        end = edge + conventions.ramp(slew)
        stop = end + settle
        runs.append(f"alter @vedge[pwl] = [ 0 {number(enabled)} {number(T_START)}n {number(enabled)} "
                    f"{number(disable_end)}n {number(disabled)} {number(edge)}n {number(disabled)} "
                    f"{number(end)}n {number(enabled)} ]")
        runs.append(f"tran 1p {number(stop)}n 0 {number(solver.max_step(stop))}n")
        runs.append(f"meas tran b_{j} find v(out) at={number(edge)}n")
        runs.append(f"meas tran d_{j} trig v(in_edge) val={number(level_in)} td={number(edge)}n "
                    f"{in_edge}=1 targ v(out) val={number(level_out)} td={number(edge)}n "
                    f"{out_edge}=1")
        runs.append(f"meas tran s_{j} trig v(out) val={number(first_level)} td={number(edge)}n "
                    f"{out_edge}=1 targ v(out) val={number(second_level)} td={number(edge)}n "
                    f"{out_edge}=1")
        runs.append(f"meas tran v_{j} find v(out) at={number(stop - 0.001)}n")
        runs.append("destroy all")
        names += [f"b_{j}", f"d_{j}", f"s_{j}", f"v_{j}"]
        checks += [(f"b_{j}", vdd - final, SETTLE_TOLERANCE * vdd),
                   (f"v_{j}", final, SETTLE_TOLERANCE * vdd)]

    deck = fill("enable.sp", cell=setup.cell.name, related=state.related, pin=state.pin,
                when=state.when, load_pf=number(load), slews_ns=" ".join(number(s) for s in slews),
                model_lib=setup.model[0], model_section=setup.model[1], netlist=setup.netlist,
                temp=number(conventions.temp), options=solver.options(load, vdd),
                vdd=number(vdd), side_sources=side_sources(state, vdd),
                instance=single_instance(setup, state),
                bus_rail="vss" if out_edge == "rise" else "vdd",
                pull_on=f"{number(HANDOVER['pull'])}n",
                pull_full=f"{number(HANDOVER['pull'] + 0.02)}n",
                pull_off=f"{number(HANDOVER['release'])}n",
                pull_open=f"{number(HANDOVER['release'] + 0.02)}n",
                pull_ohms=number(HANDOVER["ohms"]), runs="\n".join(runs))
    longer = (enable_job(setup, state, slews, load, solver, settle_scale * 2, False)
              if retry else None)
    return Job("arc", (state, load, tuple(slews)), deck, names, checks, longer)


def disable_job(setup, state, slews, loads, solver=SOLVER, held="half"):
    """One deck for a three-state release at every slew.

    The output is held by a source, so no load takes part and the run serves every load.
    held "half" holds it at half the supply for the tables, and "opposite" ties it by a 0 V
    source to the rail opposite to the released driver, for the second simulation.
    """
    conventions = setup.conventions
    vdd = conventions.vdd
    in_edge, edge = state.input_edge, state.table_edge
    level_in = conventions.input_threshold[in_edge] * vdd
    if held == "half":
        hold = f"vhold out 0 {number(vdd / 2)}"
    elif held == "opposite":
        hold = f"vhold out {'vss' if state.level else 'vdd'} 0"
    else:
        raise ValueError(f"output held '{held}', not half or opposite")

    runs, names = [], []
    for j, slew in enumerate(slews):
        stop = T_START + conventions.ramp(slew) + settle_time(loads[0], setup.drive, setup.depth)
        runs.append(ramp("vedge", in_edge, slew, conventions))
        runs.append(f"tran 1p {number(stop)}n 0 {number(solver.max_step(stop))}n")
        runs.append(f"meas tran i0_{j} find i(vhold) at={number(0.8 * T_START)}n")
        runs.append(f"let release_{j} = {RELEASE:g} * i0_{j}")
        runs.append(f"let upper_{j} = {conventions.slew_upper[edge]:g} * i0_{j}")
        runs.append(f"let lower_{j} = {conventions.slew_lower[edge]:g} * i0_{j}")
        runs.append(f"meas tran d_{j} trig v(in_edge) val={number(level_in)} {in_edge}=1 "
                    f"targ i(vhold) val=$&release_{j} cross=1")
        runs.append(f"meas tran s_{j} trig i(vhold) val=$&upper_{j} cross=1 "
                    f"targ i(vhold) val=$&lower_{j} cross=1")
        runs.append("destroy all")
        names += [f"i0_{j}", f"d_{j}", f"s_{j}"]

    held_text = {"half": f"held at {number(vdd / 2)} V",
                 "opposite": f"tied to {'vss' if state.level else 'vdd'}"}[held]
    deck = fill("disable.sp", cell=setup.cell.name, related=state.related, pin=state.pin,
                when=state.when, held=held_text, slews_ns=" ".join(number(s) for s in slews),
                model_lib=setup.model[0], model_section=setup.model[1], netlist=setup.netlist,
                temp=number(conventions.temp), options=solver.options(loads[0], vdd),
                vdd=number(vdd), side_sources=side_sources(state, vdd),
                instance=single_instance(setup, state), hold=hold, runs="\n".join(runs))
    key = (state, tuple(loads), tuple(slews)) if held == "half" else (held, state, tuple(slews))
    return Job("arc" if held == "half" else "release", key, deck, names)


def three_state_values(state, slews, loads, values, conventions):
    edge = state.table_edge
    points = {}
    for j, slew in enumerate(slews):
        if state.timing_type == "three_state_disable" and abs(values[f"i0_{j}"]) < LEAST_DRIVE_CURRENT:
            raise SimulationError(f"{state.label}: the driver carries {values[f'i0_{j}']:.3g} A "
                                  "before the edge, so there is no release to time")
        point = {f"cell_{edge}": values[f"d_{j}"] * 1e9,
                 f"{edge}_transition": values[f"s_{j}"] * 1e9 / conventions.derate}
        for load in loads:
            points[(slew, load)] = dict(point)
    return points


# release check

@dataclass
class Release:
    group: str
    kind: str
    slew: float
    table: float
    second: float

    @property
    def error(self):
        """Percent of the second simulation's value."""
        if self.second == 0:
            return 0.0 if self.table == 0 else math.inf
        return 100 * abs(self.table - self.second) / abs(self.second)

    @property
    def passed(self):
        return self.error <= RELEASE_PERCENT

    def __str__(self):
        return (f"{self.group:36s} {self.kind:16s} {self.slew:8.4g} ns  table "
                f"{self.table * 1000:8.2f} ps  second {self.second * 1000:8.2f} ps  "
                f"{self.error:6.1f} %  {'pass' if self.passed else 'MISS'}")


def release_slews(slews):
    return [slews[0], slews[-1]]


def release_jobs(setup, states, slews, load, solver=SOLVER):
    return [disable_job(setup, state, release_slews(slews), (load,), solver, held="opposite")
            for state in states]


def second_points(jobs, results, conventions):
    """Second-simulation values by state and slew, from release decks that ran."""
    found = {}
    for job in jobs:
        _, state, slews = job.key
        outcome = results[job.key]
        if isinstance(outcome, Exception):
            raise CheckError(f"second simulation of {state.label} failed: {outcome}")
        points = three_state_values(state, slews, ("held",), outcome, conventions)
        found[state] = {slew: points[(slew, "held")] for slew in slews}
    return found


def release_check(groups, seconds):
    """Every release table of `groups` at each slew of `seconds` against the second simulation.

    A group with `when` answers for its own state and the default group for the slowest
    state of each edge. The tables hold one value for every load, so the first is read.
    """
    found = []
    for group in groups:
        if group.timing_type != "three_state_disable":
            continue
        states = [s for s in seconds if group.when is None or s.when == group.when]
        if not states:
            raise CheckError(f"{group.related_pin} release group when '{group.when}' matches no "
                             "recognised state")
        for kind in TABLES:
            table = getattr(group, kind)
            if table is None:
                continue
            edge = "rise" if kind in ("cell_rise", "rise_transition") else "fall"
            chosen = [s for s in states if s.table_edge == edge]
            if not chosen:
                raise CheckError(f"{group.related_pin} release group when '{group.when}' has "
                                 f"{kind}, which no recognised state drives")
            name = f"{chosen[0].cell}/{group.related_pin}->{chosen[0].pin}/{group.when or 'default'}"
            for slew in sorted(seconds[chosen[0]]):
                second = max(seconds[s][slew][kind] for s in chosen)
                found.append(Release(name, kind, slew, table.lookup(slew, table.index_2[0]),
                                     second))
    if not found:
        raise CheckError("no release table to check")
    return found


def worst_release(found):
    return max(found, key=lambda release: release.error)
