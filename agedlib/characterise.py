import math
import os
import re
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field, replace
from multiprocessing import Value
from pathlib import Path

from . import logic
from .kit import Corner, KitError
from .liberty import CellView, Pin, Table, TimingGroup, bilinear
from .netlist import read_cell

DECKS = Path(__file__).resolve().parent.parent / "decks"
RESULT = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)")
EDGES = ("rise", "fall")
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ROUNDS = 6
TRIGGER = 0.8
SETTLE_TOLERANCE = 0.02
T_START = 0.05
RELEASE = 0.1
RELEASE_PERCENT = 25.0
LEAST_DRIVE_CURRENT = 1e-6
HANDOVER = {"pull": 0.3, "release": 1.3, "edge": 1.5, "ohms": 100.0}
TRAN = re.compile(r"^(\.?tran\s+\S+\s+\S+\s+\S+\s+)(\S+)n$", re.MULTILINE)


class SimulationError(Exception):
    pass


class ArcMiss(Exception):
    pass


@dataclass
class Conventions:
    vdd: float
    temp: float
    input_threshold: dict
    output_threshold: dict
    slew_lower: dict
    slew_upper: dict
    derate: float
    slews: list
    loads: list

    @classmethod
    def from_header(cls, header, corner):
        for name, stated, nominal, unit in (("voltage", corner.vdd, header.nom_voltage, "V"),
                                            ("temperature", corner.temp, header.nom_temperature, "C")):
            if stated is not None and abs(stated - nominal) > 1e-9 * max(1.0, abs(nominal)):
                raise KitError(f"corner {corner.name} states a {name} of {stated:g} {unit}, but the "
                               f"header of {header.library} gives nom_{name} {nominal:g} {unit}")
        return cls(
            vdd=header.nom_voltage, temp=header.nom_temperature,
            input_threshold={"rise": header.input_threshold_pct_rise / 100,
                             "fall": header.input_threshold_pct_fall / 100},
            output_threshold={"rise": header.output_threshold_pct_rise / 100,
                              "fall": header.output_threshold_pct_fall / 100},
            slew_lower={"rise": header.slew_lower_threshold_pct_rise / 100,
                        "fall": header.slew_lower_threshold_pct_fall / 100},
            slew_upper={"rise": header.slew_upper_threshold_pct_rise / 100,
                        "fall": header.slew_upper_threshold_pct_fall / 100},
            derate=header.slew_derate_from_library,
            slews=list(header.index_1), loads=list(header.index_2))

    def ramp(self, slew, edge="rise"):
        """Full 0 to 100 % time of a straight ramp whose table slew is `slew` (ns).

        Liberty's table slew times slew_derate_from_library is the time between the slew thresholds.
        """
        return slew * self.derate / (self.slew_upper[edge] - self.slew_lower[edge])


@dataclass(frozen=True)
class Solver:
    """Transient accuracy of a deck.

    ngspice's charge tolerance (chgtol, 1e-14 C by default) exceeds the whole swing charge of
    the smallest loads, so the truncation-error control would not see their edges. It is set to
    a share of the load's swing charge, and never above the default.
    """
    trtol: float = 0.01
    reltol: float = 1e-4
    charge_share: float = 0.1
    step_share: float = 0.005

    def options(self, load, vdd):
        chgtol = min(1e-14, self.charge_share * load * 1e-12 * vdd)
        return f"reltol={self.reltol:g} trtol={self.trtol:g} chgtol={chgtol:.3g}"

    def max_step(self, stop):
        return stop * self.step_share

    def tightened(self, factor):
        return replace(self, trtol=self.trtol / factor, charge_share=self.charge_share / factor,
                       step_share=self.step_share / factor)


SOLVER = Solver()


@dataclass(frozen=True)
class ArcState:
    cell: str
    pin: str
    related: str
    side: tuple
    sense: str
    timing_type: str = "combinational"
    level: int | None = None

    @property
    def when(self):
        return "&".join(p if v else "!" + p for p, v in self.side) or "always"

    @property
    def label(self):
        label = f"{self.cell}/{self.related}->{self.pin}/{self.when}"
        return label if self.timing_type == "combinational" else f"{label}/{self.timing_type}"

    @property
    def input_edge(self):
        return "rise" if self.sense == "positive" else "fall"

    @property
    def table_edge(self):
        """Edge of the tables that a three-state state fills.

        An enable drives the output to its level, so level 1 is a rise. A release from 1 to Z
        goes in the fall tables and one from 0 to Z in the rise tables.
        """
        if self.timing_type == "three_state_enable":
            return "rise" if self.level else "fall"
        if self.timing_type == "three_state_disable":
            return "fall" if self.level else "rise"
        raise ValueError(f"{self.label} has an edge for each input edge")


@dataclass
class Setup:
    """What every deck of one cell needs besides its points."""
    cell: object
    netlist: str
    model: tuple
    conventions: Conventions
    drive: float
    depth: int


@dataclass
class Job:
    kind: str
    key: tuple
    deck: str
    names: list
    settle: list = field(default_factory=list)
    longer: object = None         # the same job with twice the settling time


# ngspice runs

worker_folder = None


def start_worker(counter, root, kit_env, spiceinit):
    global worker_folder
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    worker_folder = Path(root) / f"worker{number}"
    worker_folder.mkdir(parents=True, exist_ok=True)
    # ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says, unless told here
    text = Path(spiceinit).read_text()
    (worker_folder / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")
    os.environ.update(kit_env)


def run_deck(deck, names, folder, settle=()):
    try:
        return run_once(deck, names, folder, settle)
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise

    # ngspice can stall on a ramp corner at some step sizes, so the run is tried once more
    # with a shorter maximum step before it fails
    shorter, count = TRAN.subn(lambda m: f"{m.group(1)}{number(float(m.group(2)) * 0.75)}n", deck)
    if not count:
        raise SimulationError("timestep too small, and the deck has no tran line to shorten")
    return run_once(shorter, names, folder, settle)


def run_once(deck, names, folder, settle):
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    return parse(output, names, result.returncode, settle)


def parse(output, names, returncode=0, settle=()):
    stalled = [l for l in output.splitlines() if "timestep too small" in l.lower()]
    if stalled:
        raise SimulationError(f"ngspice: {stalled[0].strip()}")
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode}: {last_error(output)}")
    for line in output.splitlines():
        if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE):
            raise SimulationError(f"ngspice: {line.strip()}")
    values, wanted = {}, {n.lower() for n in names}
    for line in output.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            if match.group(1).lower() in wanted:
                raise SimulationError(f"unparsed value in '{line.strip()}'") from None
    missing = [n for n in names if n.lower() not in values]
    if missing:
        raise SimulationError(f"undefined measurement {', '.join(missing[:4])}")
    for name, target, tolerance in settle:
        if abs(values[name.lower()] - target) > tolerance:
            raise SimulationError(f"output not settled: {name} = {values[name.lower()]:.4g} V")
    return {n: values[n.lower()] for n in names}


def last_error(output):
    lines = [l for l in output.splitlines() if l.strip()]
    errors = [l for l in lines if "error" in l.lower()]
    return errors[0].strip() if errors else (lines or ["no output"])[-1].strip()


def run_job(job):
    try:
        return job.key, run_deck(job.deck, job.names, worker_folder, job.settle)
    except SimulationError as error:
        if not job.longer or "not settled" not in str(error):
            return job.key, error

    # the settling time is a low estimate, so an output still moving gets one longer run
    try:
        longer = job.longer
        return job.key, run_deck(longer.deck, longer.names, worker_folder, longer.settle)
    except SimulationError as error:
        return job.key, error


def run_jobs(jobs, workers, run_root, kit, label="decks", started=None):
    if not jobs:
        return {}
    started = time.time() if started is None else started
    counter = Value("i", 0)
    arguments = (counter, str(run_root), kit.env(), str(kit.spiceinit))
    results, failed, shown = {}, 0, 0
    with ProcessPoolExecutor(max_workers=workers, initializer=start_worker,
                             initargs=arguments) as pool:
        futures = [pool.submit(run_job, job) for job in jobs]
        for done, future in enumerate(as_completed(futures), 1):
            key, outcome = future.result()
            results[key] = outcome
            failed += isinstance(outcome, Exception)
            if done * 4 // len(jobs) > shown:
                shown = done * 4 // len(jobs)
                print(f"{label}: {done} of {len(jobs)} decks, {failed} failed, "
                      f"{time.time() - started:.0f} s", file=sys.stderr, flush=True)
    return results


# decks

def fill(template, **fields):
    return (DECKS / template).read_text().format(**fields)


def number(value):
    return f"{value:.9g}"


def expected_transition(load, drive_factor, depth=1):
    """A low estimate of the output slew in ns, from which the settling time is set.

    A stack of `depth` devices in series between the output and a rail drives as one device
    `depth` times weaker.
    """
    return 0.015 + 3.0 * load * depth / drive_factor


def settle_time(load, drive_factor, depth=1):
    return 0.3 + 8 * expected_transition(load, drive_factor, depth)


def instance(cell, pins, name):
    return f"x{name} " + " ".join(pins.get(p, p) for p in cell.ports) + f" {cell.name}"


def ramp(source, edge, slew, conventions):
    end = T_START + conventions.ramp(slew)
    low, high = "0", number(conventions.vdd)
    start, final = (low, high) if edge == "rise" else (high, low)
    return (f"alter @{source}[pwl] = [ 0 {start} {number(T_START)}n {start} {number(end)}n "
            f"{final} ]")


def ramp_sources(setup, slew):
    return (ramp("vrise", "rise", slew, setup.conventions),
            ramp("vfall", "fall", slew, setup.conventions))


def side_sources(state, vdd):
    return "\n".join(f"vside_{p} side_{p} 0 {vdd if level else 0}" for p, level in state.side)


def single_instance(setup, state):
    cell = setup.cell
    pins = {state.related: "in_edge", state.pin: "out", cell.vdd: "vdd", cell.vss: "vss"}
    pins.update({p: f"side_{p}" for p, _ in state.side})
    return instance(cell, pins, "cell")


def arc_job(setup, state, slews, load, solver=SOLVER, settle_scale=1.0, retry=True):
    """One deck for one arc state and one load, with a transient for each slew."""
    if state.timing_type == "three_state_enable":
        return enable_job(setup, state, slews, load, solver, settle_scale, retry)
    if state.timing_type == "three_state_disable":
        return disable_job(setup, state, slews, (load,), solver)
    cell, conventions = setup.cell, setup.conventions
    vdd = conventions.vdd
    settle = settle_time(load, setup.drive, setup.depth) * settle_scale
    sides = side_sources(state, vdd)
    first = "rise" if state.sense == "positive" else "fall"
    second = "fall" if first == "rise" else "rise"
    edges = (("rise", first), ("fall", second))

    lines = []
    for in_edge, _ in edges:
        pins = {state.related: f"in_{in_edge}", state.pin: f"out_{in_edge}", cell.vdd: "vdd",
                cell.vss: "vss"}
        pins.update({p: f"side_{p}" for p, _ in state.side})
        lines.append(instance(cell, pins, in_edge))
        lines.append(f"cload_{in_edge} out_{in_edge} 0 {number(load)}p")

    runs, names, checks = [], [], []
    for j, slew in enumerate(slews):
        stop = T_START + conventions.ramp(slew) + settle
        runs += ramp_sources(setup, slew)
        runs.append(f"tran 1p {number(stop)}n 0 {number(solver.max_step(stop))}n")
        for in_edge, out_edge in edges:
            tag = f"{in_edge}_{j}"
            out = f"out_{in_edge}"
            level_in = conventions.input_threshold[in_edge] * vdd
            level_out = conventions.output_threshold[out_edge] * vdd
            low = conventions.slew_lower[out_edge] * vdd
            high = conventions.slew_upper[out_edge] * vdd
            first_level, second_level = (low, high) if out_edge == "rise" else (high, low)
            runs.append(f"meas tran d_{tag} trig v(in_{in_edge}) val={number(level_in)} "
                        f"{in_edge}=1 targ v({out}) val={number(level_out)} {out_edge}=1")
            runs.append(f"meas tran s_{tag} trig v({out}) val={number(first_level)} "
                        f"{out_edge}=1 targ v({out}) val={number(second_level)} {out_edge}=1")
            runs.append(f"meas tran v_{tag} find v({out}) at={number(stop - 0.001)}n")
            names += [f"d_{tag}", f"s_{tag}", f"v_{tag}"]
            checks.append((f"v_{tag}", vdd if out_edge == "rise" else 0.0, SETTLE_TOLERANCE * vdd))
        runs.append("destroy all")

    ramp = conventions.ramp(slews[0])
    deck = fill("arc.sp", cell=cell.name, related=state.related, pin=state.pin,
                when=state.when, load_pf=number(load),
                slews_ns=" ".join(number(s) for s in slews), model_lib=setup.model[0],
                model_section=setup.model[1], netlist=setup.netlist,
                temp=number(conventions.temp), options=solver.options(load, vdd),
                vdd=number(vdd), side_sources=sides, t_start=f"{number(T_START)}n",
                t_end=f"{number(T_START + ramp)}n", instances="\n".join(lines),
                runs="\n".join(runs))
    longer = arc_job(setup, state, slews, load, solver, settle_scale * 2, False) if retry else None
    return Job("arc", (state, load, tuple(slews)), deck, names, checks, longer)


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


def arc_values(state, slews, load, values, conventions):
    """Per (slew, load) point: output-edge keyed delay and slew in ns.

    A release run serves every load, so `load` is then the tuple of loads.
    """
    if state.timing_type != "combinational":
        loads = load if isinstance(load, tuple) else (load,)
        return three_state_values(state, slews, loads, values, conventions)
    first = "rise" if state.sense == "positive" else "fall"
    second = "fall" if first == "rise" else "rise"
    points = {}
    for j, slew in enumerate(slews):
        point = {}
        for in_edge, out_edge in (("rise", first), ("fall", second)):
            point[f"cell_{out_edge}"] = values[f"d_{in_edge}_{j}"] * 1e9
            point[f"{out_edge}_transition"] = values[f"s_{in_edge}_{j}"] * 1e9 / conventions.derate
        points[(slew, load)] = point
    return points


# capacitance

def capacitance_job(setup, pin, states, slew, load, solver=SOLVER):
    cell, conventions = setup.cell, setup.conventions
    vdd = conventions.vdd
    ramp = conventions.ramp(slew)
    stop = T_START + ramp + settle_time(load, setup.drive, setup.depth)
    lines, measures, names = [], [], []
    for k, side in enumerate(states):
        for edge in EDGES:
            tag = f"{edge}{k}"
            pins = {pin: f"pin_{tag}", cell.vdd: "vdd", cell.vss: "vss"}
            for p, level in side:
                pins[p] = "vdd" if level else "vss"
            for out in cell.outputs:
                if out == pin:
                    continue
                pins[out] = f"out_{tag}_{out}"
                lines.append(f"cload_{tag}_{out} out_{tag}_{out} 0 {number(load)}p")
            lines.append(f"vsense_{tag} in_{edge} pin_{tag} 0")
            lines.append(instance(cell, pins, tag))
            measures.append(f".meas tran q_{tag} integ i(vsense_{tag}) from={number(T_START)}n "
                            f"to={number(T_START + ramp)}n")
            names.append(f"q_{tag}")
    deck = fill("capacitance.sp", cell=cell.name, related=pin, slew_ns=number(slew),
                load_pf=number(load), model_lib=setup.model[0], model_section=setup.model[1],
                netlist=setup.netlist, temp=number(conventions.temp),
                options=solver.options(load, vdd), vdd=number(vdd),
                t_start=f"{number(T_START)}n", t_end=f"{number(T_START + ramp)}n",
                instances="\n".join(lines), step="1p", stop=f"{number(stop)}n",
                max_step=f"{number(solver.max_step(stop))}n", measures="\n".join(measures))
    return Job("capacitance", (cell.name, pin), deck, names)


def capacitance_values(states, values, vdd):
    """Charge drawn during the input ramp over the swing, per side state, in pF."""
    result = []
    for k, side in enumerate(states):
        rise = values[f"q_rise{k}"] / vdd * 1e12
        fall = -values[f"q_fall{k}"] / vdd * 1e12
        result.append((side, rise, fall))
    return result


def pin_capacitance(per_state):
    if not per_state:
        raise ArcMiss("no capacitance state")
    rise = max(r for _, r, _ in per_state)
    fall = max(f for _, _, f in per_state)
    if rise <= 0 or fall <= 0:
        raise ArcMiss(f"non-positive capacitance rise {rise:.4g} fall {fall:.4g} pF")
    return (rise + fall) / 2, rise, fall


# grids and refinement

Miss = namedtuple("Miss", "slew_interval load_interval kind error bound slew load run centre_split",
                  defaults=(None,))


def middle(a, b):
    return round((a + b) / 2, 9)


def midpoints(index):
    return [middle(a, b) for a, b in zip(index, index[1:])]


def lattice(index):
    return sorted(set(index) | set(midpoints(index)))


def slowest(points_by_state):
    """Default group: at each point the largest delay and the largest slew over the states.

    The slew is not taken from the slowest state, because the slowest state can change from
    one point to the next and its slew then jumps, which no index can follow.
    """
    merged = {}
    for state_points in points_by_state:
        for key, point in state_points.items():
            best = merged.setdefault(key, {})
            for kind, value in point.items():
                if kind not in best or value > best[kind]:
                    best[kind] = value
    return merged


def bound(value, percent, picoseconds):
    return max(abs(value) * percent / 100, picoseconds / 1000)


def misses(index_1, index_2, points, percent, picoseconds, trigger=TRIGGER):
    """Lattice points off the index where bilinear interpolation misses the run.

    An interval is None on the axis where the point lies on the index.
    """
    found = []
    for kind in kinds(points):
        table = [[points[(s, l)][kind] for l in index_2] for s in index_1]
        for slew in lattice(index_1):
            for load in lattice(index_2):
                if slew in index_1 and load in index_2:
                    continue
                run = points[(slew, load)][kind]
                error = abs(bilinear(index_1, index_2, table, slew, load) - run)
                limit = trigger * bound(run, percent, picoseconds)
                if error > limit:
                    i = None if slew in index_1 else interval(index_1, slew)
                    j = None if load in index_2 else interval(index_2, load)
                    centre = None
                    if i is not None and j is not None:
                        centre = centre_split(index_1, index_2, points, kind, i, j, run, limit)
                    found.append(Miss(i, j, kind, error, limit / trigger, slew, load, run, centre))
    return found


def centre_split(index_1, index_2, points, kind, i, j, run, limit):
    """Axes to split for a miss at the centre of a square.

    A load split would place the square's load midpoints on the index, so it serves when
    interpolating between them along the slew axis meets the run, and likewise for slew.
    """
    slew, load = middle(index_1[i], index_1[i + 1]), middle(index_2[j], index_2[j + 1])
    along_slew = (points[(index_1[i], load)][kind] + points[(index_1[i + 1], load)][kind]) / 2
    along_load = (points[(slew, index_2[j])][kind] + points[(slew, index_2[j + 1])][kind]) / 2
    load_serves = abs(along_slew - run) <= limit
    slew_serves = abs(along_load - run) <= limit
    if load_serves and slew_serves:
        return (i, None) if abs(along_load - run) < abs(along_slew - run) else (None, j)
    if load_serves:
        return None, j
    if slew_serves:
        return i, None
    return i, j


def interval(index, value):
    for i, (a, b) in enumerate(zip(index, index[1:])):
        if a < value < b:
            return i
    raise ValueError(f"{value} lies in no interval of {index}")


def split(index_1, index_2, found):
    slews = set(index_1)
    loads = set(index_2)
    for miss in found:
        i, j = miss.slew_interval, miss.load_interval
        if i is not None and j is not None:
            i, j = miss.centre_split
        if i is not None:
            slews.add(middle(index_1[i], index_1[i + 1]))
        if j is not None:
            loads.add(middle(index_2[j], index_2[j + 1]))
    return sorted(slews), sorted(loads)


def arc_states(cell_name, arc):
    return [ArcState(cell_name, arc.pin, arc.related_pin, s.side, s.sense, arc.timing_type,
                     s.level) for s in arc.states]


def arc_label(cell_name, arc):
    label = f"{cell_name}/{arc.related_pin}-{arc.pin}"
    return label if arc.timing_type == "combinational" else f"{label}/{arc.timing_type}"


@dataclass
class ArcTask:
    setup: Setup
    arc: object
    states: list
    index_1: list
    index_2: list
    cache: dict = field(default_factory=dict)
    rounds: int = 0
    miss: str | None = None
    done: bool = False

    @property
    def cell(self):
        return self.setup.cell

    @property
    def label(self):
        return arc_label(self.cell.name, self.arc)


def arc_tasks(setups, kit_loads):
    tasks = []
    for setup, recognised in setups:
        for arc in recognised.arcs:
            states = arc_states(setup.cell.name, arc)
            tasks.append(ArcTask(setup, arc, states, list(setup.conventions.slews),
                                 kit_loads(setup.drive), {state: {} for state in states}))
    return tasks


def point_jobs(task, solver=SOLVER):
    """Decks for the lattice points not run yet, one for each state and load."""
    jobs = []
    for state in task.states:
        if state.timing_type == "three_state_disable":
            loads = lattice(task.index_2)
            slews = [s for s in lattice(task.index_1)
                     if any((s, load) not in task.cache[state] for load in loads)]
            if slews:
                jobs.append(disable_job(task.setup, state, slews, loads, solver))
            continue
        slews_by_load = {}
        for load in lattice(task.index_2):
            slews = [s for s in lattice(task.index_1) if (s, load) not in task.cache[state]]
            if slews:
                slews_by_load[load] = slews
        jobs += [arc_job(task.setup, state, slews, load, solver)
                 for load, slews in slews_by_load.items()]
    return jobs


def characterise_arcs(tasks, runner, percent, picoseconds, rounds=ROUNDS, log=print):
    for round_number in range(rounds + 1):
        active = [t for t in tasks if not t.done]
        if not active:
            break
        jobs = [job for task in active for job in point_jobs(task)]
        log(f"round {round_number}: {len(active)} arcs, {len(jobs)} decks")
        results = runner(jobs, f"round {round_number}")
        by_state = {}
        for job in jobs:
            state, load, slews = job.key
            by_state.setdefault(state, []).append((load, slews, results[job.key]))
        for task in active:
            failed = None
            for state in task.states:
                for load, slews, outcome in by_state.get(state, []):
                    where = (f"load {load:g} pF" if not isinstance(load, tuple)
                             else f"loads {load[0]:g} to {load[-1]:g} pF")
                    if not isinstance(outcome, Exception):
                        try:
                            task.cache[state].update(arc_values(state, slews, load, outcome,
                                                                task.setup.conventions))
                            continue
                        except SimulationError as error:
                            outcome = error
                    failed = failed or f"{state.label} {where}: {outcome}"
            if failed:
                task.miss, task.done = f"simulation failed, {failed}", True
                continue
            found = task_misses(task, percent, picoseconds)
            if not found:
                task.done = True
            elif round_number == rounds:
                worst = max(found, key=lambda m: m.error / m.bound)
                task.miss = (f"interpolation misses after {rounds} rounds: {worst.kind} at "
                             f"{worst.slew:g} ns, {worst.load:g} pF off by "
                             f"{worst.error * 1000:.2f} ps ({100 * worst.error / abs(worst.run):.2f} %)")
                task.done = True
            else:
                task.index_1, task.index_2 = split(task.index_1, task.index_2, found)
                task.rounds += 1
    return tasks


def task_misses(task, percent, picoseconds):
    per_state = [task.cache[state] for state in task.states]
    groups = per_state + ([slowest(per_state)] if len(per_state) > 1 else [])
    found = []
    for points in groups:
        found += misses(task.index_1, task.index_2, points, percent, picoseconds)
    return found


def kinds(points):
    """Table kinds that every point holds: all four for a combinational arc, two for a
    three-state state, which has one output edge."""
    held = [set(point) for point in points.values()]
    return [kind for kind in KINDS if all(kind in h for h in held)]


def tables(index_1, index_2, points):
    return {kind: Table(list(index_1), list(index_2),
                        [[points[(s, l)][kind] for l in index_2] for s in index_1])
            for kind in kinds(points)}


def timing_groups(task):
    per_state = [task.cache[state] for state in task.states]
    groups = []
    if len(task.states) > 1:
        for state, points in zip(task.states, per_state):
            side = logic.State(state.side, state.sense)
            groups.append(TimingGroup(task.arc.related_pin, f"{state.sense}_unate",
                                      task.arc.timing_type, side.when, side.sdf_cond,
                                      **tables(task.index_1, task.index_2, points)))
    merged = slowest(per_state) if len(per_state) > 1 else per_state[0]
    groups.append(TimingGroup(task.arc.related_pin, task.arc.timing_sense, task.arc.timing_type,
                              **tables(task.index_1, task.index_2, merged)))
    return groups


def write_netlist(kit, name, corner, build):
    cell = read_cell(kit.spice, name)
    path = Path(build) / corner.name / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {name} from {kit.spice}, unchanged, written by agedlib\n"
                    + "\n".join(cell.lines) + "\n")
    return path


def netlist_setup(kit, netlist, name, corner, conventions, reference):
    cell = read_cell(netlist, name)
    model = tuple(str(x) for x in kit.model_lib(corner.name))
    return Setup(cell, str(Path(netlist).resolve()), model, conventions,
                 logic.drive(cell, reference), logic.stack_depth(cell))


def cell_setup(kit, name, corner, build, conventions, reference):
    return netlist_setup(kit, write_netlist(kit, name, corner, build), name, corner, conventions,
                         reference)


# three-state release check

class CheckError(Exception):
    pass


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
        for kind in KINDS:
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


def check_releases(tasks, run, conventions):
    """Second simulation of every release arc, which is left out where a table misses."""
    jobs, owners = [], []
    for task in tasks:
        if task.arc.timing_type == "three_state_disable" and not task.miss:
            made = release_jobs(task.setup, task.states, task.index_1, task.index_2[0])
            jobs += made
            owners.append((task, made))
    if not jobs:
        return []
    results = run(jobs, "release")
    found = []
    for task, made in owners:
        try:
            checked = release_check(timing_groups(task),
                                    second_points(made, results, task.setup.conventions))
        except CheckError as error:
            task.miss = f"release check failed: {error}"
            continue
        found += checked
        worst = worst_release(checked)
        if not worst.passed:
            task.miss = (f"release check misses: {worst.group} {worst.kind} at {worst.slew:g} ns, "
                         f"{worst.table * 1000:.1f} ps in the table against "
                         f"{worst.second * 1000:.1f} ps with the output at the opposite rail "
                         f"({worst.error:.1f} % against {RELEASE_PERCENT:g} %)")
    return found


@dataclass
class Characterisation:
    header: object
    views: list
    tasks: list
    left_out: list
    decks: int
    releases: list = field(default_factory=list)


def characterise_library(kit, corner, names, workers, build, percent, picoseconds,
                         rounds=ROUNDS, log=print, runner=None):
    from .kit import load_index, read_areas

    started = time.time()
    build = Path(build)
    header = kit.header(corner.name)
    conventions = Conventions.from_header(header, corner)
    reference = read_cell(kit.spice, "sg13g2_inv_1")
    areas = read_areas(kit.lef)
    run_root = build / "run" / corner.name
    decks = 0

    def run(jobs, label):
        nonlocal decks
        decks += len(jobs)
        if runner is not None:
            return runner(jobs, label)
        return run_jobs(jobs, workers, run_root, kit, label, started)

    setups = []
    for name in names:
        setup = cell_setup(kit, name, corner, build, conventions, reference)
        setups.append((setup, logic.recognise(setup.cell)))

    tasks = arc_tasks(setups, lambda drive: load_index(header, drive))
    characterise_arcs(tasks, run, percent, picoseconds, rounds, log)
    releases = check_releases(tasks, run, conventions)

    # inputs in every side state, three-state outputs in every state that disables them
    capacitance_jobs, capacitance_states_by_pin = [], {}
    for setup, recognised in setups:
        pins = [(pin, logic.capacitance_states(setup.cell, pin)) for pin in setup.cell.inputs]
        pins += [(out, logic.disabled_states(recognised, out)) for out in recognised.three_state]
        for pin, states in pins:
            capacitance_states_by_pin[(setup.cell.name, pin)] = states
            capacitance_jobs.append(capacitance_job(setup, pin, states, conventions.slews[3],
                                                    load_index(header, setup.drive)[3]))
    capacitance_results = run(capacitance_jobs, "capacitance")

    left_out = []

    def capacitance(cell, pin):
        outcome = capacitance_results[(cell.name, pin)]
        if isinstance(outcome, Exception):
            left_out.append((f"agedlib:capacitance:{cell.name}/{pin}/{corner.name}",
                             f"simulation failed, {outcome}"))
            return None
        per_state = capacitance_values(capacitance_states_by_pin[(cell.name, pin)], outcome,
                                       conventions.vdd)
        try:
            return pin_capacitance(per_state)
        except ArcMiss as error:
            left_out.append((f"agedlib:capacitance:{cell.name}/{pin}/{corner.name}", str(error)))
            return None

    views = []
    for setup, recognised in setups:
        cell = setup.cell
        pins = []
        for pin in cell.inputs:
            found = capacitance(cell, pin)
            if found:
                mean, rise, fall = found
                pins.append(Pin(pin, "input", capacitance=mean, rise_capacitance=rise,
                                fall_capacitance=fall, max_transition=conventions.slews[-1]))
        outputs = {out: capacitance(cell, out) if out in recognised.three_state else ()
                   for out in cell.outputs}
        if len(pins) < len(cell.inputs) or None in outputs.values():
            left_out.append((f"sg13g2_aged:liberty:{cell.name}/{corner.name}/present",
                             "a pin has no capacitance"))
            continue
        for out, found in outputs.items():
            groups = []
            for task in tasks:
                if task.cell is not cell or task.arc.pin != out:
                    continue
                if task.miss:
                    left_out.append((f"agedlib:arc:{task.label}/{corner.name}", task.miss))
                    continue
                groups += timing_groups(task)
            mean, rise, fall = found or (None, None, None)
            pins.append(Pin(out, "output", function=recognised.functions[out],
                            three_state=recognised.three_state.get(out), capacitance=mean,
                            rise_capacitance=rise, fall_capacitance=fall,
                            max_capacitance=load_index(header, setup.drive)[-1], timing=groups))
        views.append(CellView(cell.name, areas[cell.name], pins))
    return Characterisation(header, views, tasks, left_out, decks, releases)


def check_written_releases(kit, corner, library, build, workers, listed):
    """Release tables of a written library against the second simulation.

    A recognised release arc that the library lacks must be covered by `listed`, a function
    of its key on the list of unmet figures. Returns the comparisons and the arcs left out.
    """
    from .liberty import read_library

    build = Path(build)
    header = kit.header(corner.name)
    conventions = Conventions.from_header(header, corner)
    reference = read_cell(kit.spice, "sg13g2_inv_1")
    jobs, owners, absent = [], [], []
    for view in read_library(library):
        netlist = build / corner.name / f"{view.name}.sp"
        if not netlist.is_file():
            raise CheckError(f"{netlist}: missing, the netlist of {view.name} in {library}")
        setup = netlist_setup(kit, netlist, view.name, corner, conventions, reference)
        recognised = logic.recognise(setup.cell)
        pins = {pin.name: pin for pin in view.pins}
        for arc in recognised.arcs:
            if arc.timing_type != "three_state_disable":
                continue
            groups = [g for g in pins[arc.pin].timing
                      if g.timing_type == arc.timing_type and g.related_pin == arc.related_pin]
            key = f"agedlib:arc:{arc_label(view.name, arc)}/{corner.name}"
            if not groups:
                if not listed(key):
                    raise CheckError(f"{view.name} {arc.related_pin} to {arc.pin} has no "
                                     f"{arc.timing_type} group in {library} and {key} is not listed")
                absent.append(key)
                continue
            states = arc_states(view.name, arc)
            index = groups[-1].cell_rise or groups[-1].cell_fall
            made = release_jobs(setup, states, index.index_1, index.index_2[0])
            jobs += made
            owners.append((groups, made, conventions))
    if not jobs:
        return [], absent
    results = run_jobs(jobs, workers, build / "run" / corner.name / "release", kit, "release")
    found = []
    for groups, made, conventions in owners:
        found += release_check(groups, second_points(made, results, conventions))
    return found, absent
