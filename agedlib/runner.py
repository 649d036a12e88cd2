import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field, replace
from multiprocessing import Value
from pathlib import Path

from .kit import Conventions

DECKS = Path(__file__).resolve().parent.parent / "decks"
MEASURE_FAILED = re.compile(r"^\s*error:\s*measure\s+(\w+)\s", re.IGNORECASE)
RESULT = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)")
TRAN = re.compile(r"^(\.?tran\s+\S+\s+\S+\s+\S+\s+)(\S+)n$", re.MULTILINE)
EDGES = ("rise", "fall")
SETTLE_TOLERANCE = 0.02
T_START = 0.05


class SimulationError(Exception):
    pass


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


@dataclass
class Setup:
    """What every deck of one cell needs besides its points."""
    cell: object
    netlist: str
    model: tuple
    conventions: Conventions
    drive: float
    depth: int
    corner: str = ""
    storage: object = None        # a sequential cell's recognised storage
    own_load: dict = field(default_factory=dict)   # output pin to its own capacitance by edge, pF

    def external_load(self, pin, edge, load):
        """The capacitor that a deck places on `pin` for a table load, which for a three-state
        output is the net load less the pin's own capacitance, as a timing tool sums it."""
        external = load - self.own_load.get(pin, {}).get(edge, 0.0)
        if external <= 0:
            raise SimulationError(f"{self.cell.name} {pin}: the load {load:g} pF does not exceed "
                                  f"the pin's own {edge} capacitance {load - external:g} pF")
        return external


@dataclass
class Job:
    kind: str
    key: tuple
    deck: str
    names: list
    settle: list = field(default_factory=list)
    longer: object = None         # the same job with twice the settling time
    optional: tuple = ()          # measurements that may find no crossing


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


def run_deck(deck, names, folder, settle=(), optional=()):
    try:
        return run_once(deck, names, folder, settle, optional)
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise

    # ngspice can stall on a ramp corner at some step sizes, so the run is tried once more
    # with a shorter maximum step before it fails
    shorter, count = TRAN.subn(lambda m: f"{m.group(1)}{number(float(m.group(2)) * 0.75)}n", deck)
    if not count:
        raise SimulationError("timestep too small, and the deck has no tran line to shorten")
    return run_once(shorter, names, folder, settle, optional)


def run_once(deck, names, folder, settle, optional=()):
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    output = result.stdout + result.stderr
    (folder / "deck.log").write_text(output)
    return parse(output, names, result.returncode, settle, optional)


def parse(output, names, returncode=0, settle=(), optional=()):
    stalled = [l for l in output.splitlines() if "timestep too small" in l.lower()]
    if stalled:
        raise SimulationError(f"ngspice: {stalled[0].strip()}")
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode}: {last_error(output)}")
    allowed = {n.lower() for n in optional}
    for line in output.splitlines():
        failed = MEASURE_FAILED.match(line)
        if failed and failed.group(1).lower() in allowed:
            continue
        if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE):
            raise SimulationError(f"ngspice: {line.strip()}")
    values, wanted = {}, {n.lower() for n in [*names, *optional]}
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
    found = {n: values[n.lower()] for n in names}
    found.update({n: values[n.lower()] for n in optional if n.lower() in values})
    return found


def last_error(output):
    lines = [l for l in output.splitlines() if l.strip()]
    errors = [l for l in lines if "error" in l.lower()]
    return errors[0].strip() if errors else (lines or ["no output"])[-1].strip()


def run_job(job):
    try:
        return job.key, run_deck(job.deck, job.names, worker_folder, job.settle, job.optional)
    except SimulationError as error:
        if not job.longer or "not settled" not in str(error):
            return job.key, error

    # the settling time is a low estimate, so an output still moving gets one longer run
    try:
        longer = job.longer
        return job.key, run_deck(longer.deck, longer.names, worker_folder, longer.settle,
                                 longer.optional)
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


def expected_transition(load, drive_factor, depth):
    """A low estimate of the output slew in ns, from which the settling time is set.

    A stack of `depth` devices in series between the output and a rail drives as one device
    `depth` times weaker.
    """
    return 0.015 + 3.0 * load * depth / drive_factor


def settle_time(load, drive_factor, depth):
    return 0.3 + 8 * expected_transition(load, drive_factor, depth)


def instance(cell, pins, name):
    return f"x{name} " + " ".join(pins.get(p, p) for p in cell.ports) + f" {cell.name}"


def ramp(source, edge, slew, conventions):
    end = T_START + conventions.ramp(slew)
    low, high = "0", number(conventions.vdd)
    start, final = (low, high) if edge == "rise" else (high, low)
    return (f"alter @{source}[pwl] = [ 0 {start} {number(T_START)}n {start} {number(end)}n "
            f"{final} ]")


def side_sources(state, vdd):
    return "\n".join(f"vside_{p} side_{p} 0 {vdd if level else 0}" for p, level in state.side)


def single_instance(setup, state):
    cell = setup.cell
    pins = {state.related: "in_edge", state.pin: "out", cell.vdd: "vdd", cell.vss: "vss"}
    pins.update({p: f"side_{p}" for p, _ in state.side})
    return instance(cell, pins, "cell")
