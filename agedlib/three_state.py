from dataclasses import dataclass

from .liberty import TABLES
from .runner import (SETTLE_TOLERANCE, SOLVER, T_START, Job, SimulationError, fill, number, ramp,
                     settle_time, side_sources, single_instance)

RELEASE = 0.1
LEAST_DRIVE_CURRENT = 1e-6
HANDOVER = {"pull": 0.3, "gap": 0.2, "ohms": 100.0}
HOLDS = (1.0, 20.0, 1000.0)


class CheckError(Exception):
    pass


# enable

def bus_times(hold):
    """Pull, release and enabling-edge times in ns of a bus that holds the output for `hold`."""
    pull = HANDOVER["pull"]
    return pull, pull + hold, pull + hold + HANDOVER["gap"]


def enable_job(setup, state, slews, load, solver=SOLVER, settle_scale=1.0, retry=True, hold=None):
    """One deck for an enable state and load, with a transient for each slew.

    `hold` None starts from the operating point of the disabled driver with the output held at
    the other rail, which gives the tables. A number is a bus hand-over instead: the driver
    drives the final level, is disabled, and the bus holds the output at the other rail for
    `hold` ns before the enabling edge.
    """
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
    rail = "vss" if out_edge == "rise" else "vdd"
    if hold is None:
        edge = T_START
        bus = f".ic v(out)={number(vdd - final)}"
    else:
        pull, release, edge = bus_times(hold)
        bus = (f"vpull pull 0 pwl(0 0 {number(pull)}n 0 {number(pull + 0.02)}n 1 "
               f"{number(release)}n 1 {number(release + 0.02)}n 0)\n"
               f"spull out {rail} pull 0 handover\n"
               f".model handover sw vt=0.5 vh=0.1 ron={number(HANDOVER['ohms'])} roff=1e12")
    disable_end = T_START + conventions.ramp(conventions.slews[0])

    runs, names, checks = [], [], []
    for j, slew in enumerate(slews):
        end = edge + conventions.ramp(slew)
        stop = end + settle
        if hold is None:
            runs.append(f"alter @vedge[pwl] = [ 0 {number(disabled)} {number(edge)}n "
                        f"{number(disabled)} {number(end)}n {number(enabled)} ]")
        else:
            runs.append(f"alter @vedge[pwl] = [ 0 {number(enabled)} {number(T_START)}n "
                        f"{number(enabled)} {number(disable_end)}n {number(disabled)} "
                        f"{number(edge)}n {number(disabled)} {number(end)}n {number(enabled)} ]")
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

    external = setup.external_load(state.pin, out_edge, load)
    deck = fill("enable.sp", cell=setup.cell.name, related=state.related, pin=state.pin,
                when=state.when, load_pf=number(load), external_pf=number(external),
                slews_ns=" ".join(number(s) for s in slews), start=hold_label(hold),
                model_lib=setup.model[0], model_section=setup.model[1],
                netlist=setup.netlist, temp=number(conventions.temp),
                options=solver.options(external, vdd), vdd=number(vdd),
                side_sources=side_sources(state, vdd), instance=single_instance(setup, state),
                bus=bus, runs="\n".join(runs))
    longer = (enable_job(setup, state, slews, load, solver, settle_scale * 2, False, hold)
              if retry else None)
    if hold is None:
        return Job("arc", (state, load, tuple(slews)), deck, names, checks, longer)
    return Job("enable hold", (hold, state, load, tuple(slews)), deck, names, checks, longer)


def hold_label(hold):
    if hold is None:
        return "from the steady disabled driver"
    return f"after {number(hold)} ns of bus hold"


@dataclass
class EnableHold:
    state: object
    slew: float
    load: float
    table: float
    delays: dict                  # bus hold in ns to delay in ns

    def row(self):
        return [self.state.label, f"{self.slew:g}", f"{self.load:g}", f"{self.table * 1000:.2f}"] + \
            [f"{self.delays[hold] * 1000:.2f}" for hold in HOLDS]


def enable_hold_jobs(setup, states, slews, load, solver=SOLVER):
    return [enable_job(setup, state, slews, load, solver, hold=hold)
            for state in states for hold in HOLDS]


def enable_holds(jobs, results, tables):
    """Enables after a bus hand-over of each hold, beside the table's value.

    `tables` maps each state to its table points by (slew, load).
    """
    delays = {}
    for job in jobs:
        hold, state, load, slews = job.key
        outcome = results[job.key]
        if isinstance(outcome, Exception):
            raise CheckError(f"{state.label} {hold_label(hold)} failed: {outcome}")
        for j, slew in enumerate(slews):
            delays.setdefault((state, slew, load), {})[hold] = outcome[f"d_{j}"] * 1e9
    found = []
    for (state, slew, load), by_hold in delays.items():
        table = tables[state][(slew, load)][f"cell_{state.table_edge}"]
        found.append(EnableHold(state, slew, load, table, by_hold))
    return found


# release

def disable_job(setup, state, slews, loads, solver=SOLVER, held="opposite"):
    """One deck for a three-state release at every slew.

    The output is held by a source, so no load takes part and the run serves every load.
    held "opposite" ties it by a 0 V source to the rail opposite to the released driver, as
    the next driver on the bus holds it, and gives the tables. "half" holds it at half the
    supply, a different event that is printed as a sensitivity.
    """
    conventions = setup.conventions
    vdd = conventions.vdd
    in_edge = state.input_edge
    level_in = conventions.input_threshold[in_edge] * vdd
    if held == "opposite":
        hold = f"vhold out {opposite_rail(state)} 0"
    elif held == "half":
        hold = f"vhold out 0 {number(vdd / 2)}"
    else:
        raise ValueError(f"output held '{held}', not opposite or half")

    runs, names = [], []
    for j, slew in enumerate(slews):
        stop = T_START + conventions.ramp(slew) + settle_time(loads[0], setup.drive, setup.depth)
        runs.append(ramp("vedge", in_edge, slew, conventions))
        runs.append(f"tran 1p {number(stop)}n 0 {number(solver.max_step(stop))}n")
        runs.append(f"meas tran i0_{j} find i(vhold) at={number(0.8 * T_START)}n")
        runs.append(f"let release_{j} = {RELEASE:g} * i0_{j}")
        runs.append(f"meas tran d_{j} trig v(in_edge) val={number(level_in)} {in_edge}=1 "
                    f"targ i(vhold) val=$&release_{j} cross=1")
        runs.append("destroy all")
        names += [f"i0_{j}", f"d_{j}"]

    held_text = {"half": f"held at {number(vdd / 2)} V",
                 "opposite": f"tied to {opposite_rail(state)}"}[held]
    deck = fill("disable.sp", cell=setup.cell.name, related=state.related, pin=state.pin,
                when=state.when, held=held_text, slews_ns=" ".join(number(s) for s in slews),
                model_lib=setup.model[0], model_section=setup.model[1], netlist=setup.netlist,
                temp=number(conventions.temp), options=solver.options(loads[0], vdd),
                vdd=number(vdd), side_sources=side_sources(state, vdd),
                instance=single_instance(setup, state), hold=hold, runs="\n".join(runs))
    if held == "opposite":
        return Job("arc", (state, tuple(loads), tuple(slews)), deck, names)
    return Job("sensitivity", ("half", state, tuple(slews)), deck, names)


def opposite_rail(state):
    return "vss" if state.level else "vdd"


def driver_current(state, values, name):
    current = values[name]
    if abs(current) < LEAST_DRIVE_CURRENT:
        raise SimulationError(f"{state.label}: the driver carries {current:.3g} A before the "
                              "edge, so there is no release to time")
    return current


def three_state_values(state, slews, loads, values, conventions):
    """Table points of a three-state state. A release has no output edge of its own, so its
    transition tables hold the delay, as the kit's libraries do."""
    edge = state.table_edge
    points = {}
    for j, slew in enumerate(slews):
        if state.timing_type == "three_state_disable":
            driver_current(state, values, f"i0_{j}")
            delay = values[f"d_{j}"] * 1e9
            point = {f"cell_{edge}": delay, f"{edge}_transition": delay}
        else:
            point = {f"cell_{edge}": values[f"d_{j}"] * 1e9,
                     f"{edge}_transition": values[f"s_{j}"] * 1e9 / conventions.derate}
        for load in loads:
            points[(slew, load)] = dict(point)
    return points


# release re-simulation

@dataclass
class Release:
    group: str
    kind: str
    slew: float
    table: float
    run: float
    percent: float
    picoseconds: float
    half: float | None = None
    current_fall: float | None = None

    @property
    def error(self):
        return abs(self.table - self.run)

    @property
    def bound(self):
        return max(abs(self.run) * self.percent / 100, self.picoseconds / 1000)

    @property
    def share(self):
        return self.error / self.bound

    @property
    def passed(self):
        return self.error <= self.bound

    def __str__(self):
        text = (f"{self.group:36s} {self.kind:16s} {self.slew:8.4g} ns  table "
                f"{self.table * 1000:8.2f} ps  re-simulated {self.run * 1000:8.2f} ps  error "
                f"{self.error * 1000:6.2f} ps ({100 * self.error / abs(self.run):5.2f} %) against "
                f"{self.bound * 1000:5.2f} ps  {'pass' if self.passed else 'MISS'}")
        if self.half is not None:
            text += f"  held at half the supply {self.half * 1000:8.2f} ps"
        if self.current_fall is not None:
            text += f"  current fall 80 to 20 % {self.current_fall * 1000:8.2f} ps"
        return text


def release_slews(index):
    """The smallest and largest grid slew, and the midpoint of the last interval."""
    return [index[0], round((index[-2] + index[-1]) / 2, 9), index[-1]]


def release_job(setup, state, slew, solver=SOLVER):
    """A deck of one instance and one slew, written apart from the table's deck."""
    conventions = setup.conventions
    vdd = conventions.vdd
    in_edge, edge = state.input_edge, state.table_edge
    start, final = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    end = T_START + conventions.ramp(slew)
    stop = end + settle_time(conventions.loads[0], setup.drive, setup.depth)
    deck = fill("release.sp", cell=setup.cell.name, related=state.related, pin=state.pin,
                when=state.when, rail=opposite_rail(state), slew_ns=number(slew),
                model_lib=setup.model[0], model_section=setup.model[1], netlist=setup.netlist,
                temp=number(conventions.temp), options=solver.options(conventions.loads[0], vdd),
                vdd=number(vdd), start=number(start), final=number(final),
                t_start=f"{number(T_START)}n", t_end=f"{number(end)}n",
                side_sources=side_sources(state, vdd), instance=single_instance(setup, state),
                stop=f"{number(stop)}n", max_step=f"{number(solver.max_step(stop))}n",
                before=f"{number(0.8 * T_START)}n", release=f"{RELEASE:g}",
                level_in=number(conventions.input_threshold[in_edge] * vdd), in_edge=in_edge,
                upper=f"{conventions.slew_upper[edge]:g}", lower=f"{conventions.slew_lower[edge]:g}")
    return Job("release", ("release", state, slew), deck, ["i0", "d", "s"])


def release_jobs(setup, states, index, solver=SOLVER):
    """Re-simulation decks of every state at the release slews, and the half-supply
    sensitivity of each state at the same slews."""
    slews = release_slews(index)
    jobs = [release_job(setup, state, slew, solver) for state in states for slew in slews]
    jobs += [disable_job(setup, state, slews, (setup.conventions.loads[0],), solver, held="half")
             for state in states]
    return jobs


def release_runs(jobs, results, conventions):
    """Re-simulated delay, current fall time and half-supply delay by state and slew, in ns."""
    found = {}
    for job in jobs:
        outcome = results[job.key]
        state = job.key[1]
        if isinstance(outcome, Exception):
            raise CheckError(f"{job.kind} run of {state.label} failed: {outcome}")
        try:
            if job.kind == "release":
                slew = job.key[2]
                driver_current(state, outcome, "i0")
                entry = found.setdefault(state, {}).setdefault(slew, {})
                entry["delay"] = outcome["d"] * 1e9
                entry["current_fall"] = outcome["s"] * 1e9 / conventions.derate
            else:
                for j, slew in enumerate(job.key[2]):
                    driver_current(state, outcome, f"i0_{j}")
                    found.setdefault(state, {}).setdefault(slew, {})["half"] = \
                        outcome[f"d_{j}"] * 1e9
        except SimulationError as error:
            raise CheckError(f"{job.kind} run of {state.label}: {error}") from None
    for state, by_slew in found.items():
        for slew, entry in by_slew.items():
            if "delay" not in entry:
                raise CheckError(f"{state.label} has no re-simulation at {slew:g} ns")
            if "half" not in entry:
                raise CheckError(f"{state.label} has no half-supply release at {slew:g} ns")
    return found


def release_check(groups, runs, percent, picoseconds):
    """Every release table of `groups` at each re-simulated slew, delay and transition alike.

    A group with `when` answers for its own state and the default group for the slowest
    state of each edge. The tables hold one value for every load, so the first is read.
    """
    found = []
    for group in groups:
        if group.timing_type != "three_state_disable":
            continue
        states = [s for s in runs if group.when is None or s.when == group.when]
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
            for slew in sorted(runs[chosen[0]]):
                slowest = max(chosen, key=lambda s: runs[s][slew]["delay"])
                entry = runs[slowest][slew]
                found.append(Release(name, kind, slew, table.lookup(slew, table.index_2[0]),
                                     entry["delay"], percent, picoseconds, entry.get("half"),
                                     entry.get("current_fall")))
    if not found:
        raise CheckError("no release table to check")
    return found


def worst_release(found):
    return max(found, key=lambda release: release.share)
