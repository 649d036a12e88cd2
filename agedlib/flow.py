import argparse
import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import logic, mapping, replay
from .kit import Conventions, Kit, KitError, read_header
from .liberty import LibertyError, read_library
from .netlist import NetlistError, read_cell
from .replay import DIFFERENCE_LIMIT, REPLAY_LIMIT, ReplayError, relative_error, within
from .report import ReportError, commit, histogram, markdown_table

ROOT = mapping.ROOT
GUARDBAND = ROOT / "flow" / "guardband.tcl"
READSDF = ROOT / "flow" / "readsdf.tcl"
PATH_COUNT = 100
# OpenSTA lists a path once for each conditional arc that it can take, so far more paths are
# enumerated than kept
ENUMERATED = 1000
RANKED = 20
SLEW_POINT = 1
LOAD_POINT = 1
TIMEOUT = 600
PREFIX = "sg13g2_aged_"
CHANGE_BINS = [-math.inf, 0, 4, 8, 9, 10, 11, 12, 13, 14, 16, 20]

# the rounding of every cell delay to 0.1 ps in the SDF adds up along the path
SDF_TOLERANCE = 0.002
ANNOTATED = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


# missing arcs

def arc_tables(arcs):
    """Timing groups that the recognised arcs call for: the default group and one per state."""
    keys = set()
    for arc in arcs:
        keys.add((arc.pin, arc.related_pin, arc.timing_type, None))
        if len(arc.states) > 1:
            keys.update((arc.pin, arc.related_pin, arc.timing_type, state.when)
                        for state in arc.states)
    return keys


def library_tables(view):
    found = {}
    for pin in view.pins:
        for group in pin.timing:
            kinds = {kind for kind in ("cell_rise", "cell_fall") if getattr(group, kind)}
            if kinds:
                key = (pin.name, group.related_pin, group.timing_type, group.when)
                found[key] = found.get(key, set()) | kinds
    return found


def describe(cell, key):
    pin, related, timing_type, when = key
    return f"{cell} {related} to {pin} {timing_type} when \"{when or 'default'}\""


def check_arcs(cells, recognised, fresh, aged):
    """Every arc of the used cells must stand in both libraries, with the same delay tables.

    An arc missing from one library only removes the paths through it, and the timing would
    come out short without a warning.
    """
    missing = []
    for name in sorted(cells):
        libraries = {"fresh": fresh.get(name), "aged": aged.get(name)}
        absent = [label for label, view in libraries.items() if view is None]
        missing += [f"{name} is not in the {label} library" for label in absent]
        if absent:
            continue
        tables = {label: library_tables(view) for label, view in libraries.items()}
        expected = arc_tables(recognised[name]) | set(tables["fresh"]) | set(tables["aged"])
        for key in sorted(expected, key=str):
            for label, found in tables.items():
                if key not in found:
                    missing.append(f"{label} library lacks {describe(name, key)}")
            if key in tables["fresh"] and key in tables["aged"]:
                for kind in sorted(tables["fresh"][key] ^ tables["aged"][key]):
                    label = "aged" if kind in tables["fresh"][key] else "fresh"
                    missing.append(f"{label} library lacks {describe(name, key)} {kind}")
    if missing:
        raise FlowError("arcs missing, so the timing would drop paths: " + "; ".join(missing))


def recognised_arcs(kit, cells):
    try:
        return {name: logic.recognise(read_cell(kit.spice, name)).arcs for name in cells}
    except (NetlistError, logic.LogicError) as error:
        raise FlowError(f"recognition: {error}") from None


# timing

@dataclass
class Timing:
    label: str
    liberty: Path
    netlist: Path
    folder: Path
    paths: list
    annotated: int = 0

    @property
    def worst(self):
        return max(path.delay for path in self.paths)

    def ranks(self):
        return {path.key: (rank, path) for rank, path in enumerate(self.paths, 1)}


def run_sta(script, settings, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"set {name} {{{value}}}" for name, value in settings.items()]
    run = folder / f"{Path(script).stem}_run.tcl"
    run.write_text("\n".join(lines + [f"source {{{Path(script).resolve()}}}"]) + "\n")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", run.name], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise FlowError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"sta did not finish within {TIMEOUT} s in {folder}") from None
    output = result.stdout + result.stderr
    log = folder / f"{Path(script).stem}.log"
    log.write_text(output)
    for line in output.splitlines():
        if mapping.ALARM.search(line):
            raise FlowError(f"{log}: {line.strip()}")
    if result.returncode != 0:
        raise FlowError(f"sta exited with {result.returncode}, see {log}")
    return output


def time_design(label, liberty, netlist, folder, slew, load):
    folder = Path(folder)
    settings = {"liberty": Path(liberty).resolve(), "netlist": Path(netlist).resolve(),
                "top": mapping.TOP, "input_slew": slew, "output_load": load,
                "path_count": ENUMERATED, "out_dir": folder.resolve()}
    for name in ("paths.json", "timing.sdf", "annotated.txt", "annotated.json"):
        (folder / name).unlink(missing_ok=True)
    run_sta(GUARDBAND, settings, folder)
    paths = distinct(replay.read_paths(folder / "paths.json"))
    timing = Timing(label, Path(liberty), Path(netlist), folder, paths[:PATH_COUNT])
    timing.annotated = read_back(timing, settings)
    return timing


def distinct(paths):
    """The worst path of each set of pins, in the order of the report."""
    seen, kept = set(), []
    for path in paths:
        if path.key not in seen:
            seen.add(path.key)
            kept.append(path)
    return kept


def read_back(timing, settings):
    """Arcs annotated from the written SDF, which must be all, with the worst delay kept."""
    folder = timing.folder
    sdf = folder / "timing.sdf"
    if not sdf.is_file():
        raise FlowError(f"OpenSTA wrote no {sdf}")
    run_sta(READSDF, {**settings, "sdf": sdf.resolve()}, folder)
    counts = ANNOTATED.findall((folder / "annotated.txt").read_text())
    if not counts:
        raise FlowError(f"{folder / 'annotated.txt'}: no annotation count")
    total, annotated, left = (int(value) for value in counts[-1])
    if left or not total or annotated != total:
        raise FlowError(f"{sdf}: {left} of {total} arcs are not annotated when read back")
    worst = replay.read_paths(folder / "annotated.json")[0].delay
    if abs(worst - timing.worst) > SDF_TOLERANCE:
        raise FlowError(f"{sdf}: worst path delay {worst:.4f} ns read back, "
                        f"{timing.worst:.4f} ns timed")
    return total


# guardband

def guardbands(fresh, required, contained):
    return required.worst - fresh.worst, contained.worst - fresh.worst


def path_changes(fresh, aged):
    """Change of every fresh path that the aged timing of the same netlist also reports, in %."""
    after = aged.ranks()
    shares = [100 * (after[path.key][1].delay - path.delay) / path.delay
              for path in fresh.paths if path.key in after]
    return shares, len(fresh.paths) - len(shares)


def rank_rows(fresh, aged, count=RANKED):
    after = aged.ranks()
    rows = [("rank", "start", "end", "fresh ns", "aged ns", "rank after ageing")]
    for rank, path in enumerate(fresh.paths[:count], 1):
        if path.key in after:
            aged_rank, aged_path = after[path.key]
            rows.append((rank, path.startpoint, path.endpoint, f"{path.delay:.4f}",
                         f"{aged_path.delay:.4f}", aged_rank))
        else:
            rows.append((rank, path.startpoint, path.endpoint, f"{path.delay:.4f}", "",
                         f"below {len(aged.paths)}"))
    return rows


# replay

@dataclass
class Corner:
    name: str
    cells: dict
    netlists: Path
    model: tuple
    conventions: Conventions


def library_corner(kit, liberty, netlists):
    header = read_header(liberty)
    if not header.library.startswith(PREFIX):
        raise FlowError(f"{liberty}: library {header.library} is not named {PREFIX}CORNER")
    name = header.library[len(PREFIX):]
    folder = Path(netlists) / name
    if not folder.is_dir():
        raise FlowError(f"{folder} holds no cell netlists of corner {name}")
    try:
        cells = {view.name: view for view in read_library(liberty)}
    except (OSError, LibertyError) as error:
        raise FlowError(f"{liberty}: {error}") from None
    return Corner(name, cells, folder, tuple(str(x) for x in kit.model_lib(name)),
                  Conventions.from_header(header, kit.corner(name)))


def replay_path(path, corner, folder, kit, title):
    return replay.replay(path, corner.cells, corner.netlists, corner.model, corner.conventions,
                         folder, kit, title)


def same_path(fresh_replay, aged_replay):
    edges = [(plan.incoming, plan.edge) for plan in fresh_replay.plans]
    if edges != [(plan.incoming, plan.edge) for plan in aged_replay.plans]:
        raise FlowError(f"{fresh_replay.path.label}: OpenSTA times the path with other edges "
                        "after ageing, so the two replays are not one path")
    timed = aged_replay.path.delay - fresh_replay.path.delay
    replayed = aged_replay.delay - fresh_replay.delay
    return timed, replayed, relative_error(replayed, timed)


def misses(replays, difference_error):
    missed = [f"{label} replay {100 * result.error:+.2f} %" for label, result in replays
              if not within(result.error, REPLAY_LIMIT)]
    if not within(difference_error, DIFFERENCE_LIMIT):
        missed.append(f"same-path difference {100 * difference_error:+.2f} %")
    return missed


# report

def replay_rows(replays, same):
    rows = [("replay", "path", "stages", "OpenSTA ns", "ngspice ns", "error", "limit")]
    for label, result in replays:
        rows.append((label, result.path.label, len(result.plans), f"{result.path.delay:.4f}",
                     f"{result.delay:.4f}", f"{100 * result.error:+.2f} %",
                     f"{100 * REPLAY_LIMIT:g} %"))
    timed, replayed, error = same
    rows.append(("same path, aged less fresh", replays[0][1].path.label, "",
                 f"{timed:.4f}", f"{replayed:.4f}", f"{100 * error:+.2f} %",
                 f"{100 * DIFFERENCE_LIMIT:g} %"))
    return rows


def stage_rows(fresh_replay, aged_replay):
    rows = [("instance", "cell", "arc", "edge", "when", "fresh STA ps", "fresh ngspice ps",
             "aged STA ps", "aged ngspice ps")]
    for k, plan in enumerate(fresh_replay.plans):
        aged_plan = aged_replay.plans[k]
        stage = plan.stage
        when = plan.state.when or "always"
        if aged_plan.state.when != plan.state.when:
            when += f" (aged {aged_plan.state.when})"
        rows.append((stage.instance, stage.cell, f"{stage.related} to {stage.pin}",
                     f"{plan.incoming} to {plan.edge}", when, f"{1000 * stage.delay:.1f}",
                     f"{1000 * fresh_replay.stages[k]:.1f}",
                     f"{1000 * aged_plan.stage.delay:.1f}",
                     f"{1000 * aged_replay.stages[k]:.1f}"))
    return rows


def write_report(out, command, timings, maps, slew, load, replays, same, seconds):
    fresh, required_timing, contained_timing = timings
    required, contained = guardbands(fresh, required_timing, contained_timing)
    shares, lost = path_changes(fresh, required_timing)

    lines = [f"Written by `{command}` on commit {commit()} in {seconds:.0f} s.", "",
             "# Guardband of the test design", "",
             f"The test design (`tests/cases/adder_cmp.v`) is mapped by Yosys and ABC onto the "
             f"fresh library and onto the aged library, and OpenSTA times it with a virtual "
             f"clock, zero input delays, an input slew of {slew:g} ns and a load of {load:g} pF "
             f"on every output. Both points lie on the library grid.", "",
             *markdown_table([
                 ("timing", "netlist", "library", "cells", "worst path delay ns",
                  "SDF arcs read back"),
                 *[(timing.label, maps[k].netlist.parent.name, timing.liberty.name,
                    maps[k].count, f"{timing.worst:.4f}", timing.annotated)
                   for k, timing in zip((0, 0, 1), timings)]]), "",
             *markdown_table([
                 ("guardband", "ps", "share of the fresh delay"),
                 ("required (fresh-mapped, aged less fresh library)", f"{1000 * required:.1f}",
                  f"{100 * required / fresh.worst:.2f} %"),
                 ("contained (aged-mapped with the aged library, less fresh)",
                  f"{1000 * contained:.1f}", f"{100 * contained / fresh.worst:.2f} %")]), "",
             "## Path delay change", "",
             f"The top {len(fresh.paths)} paths of the fresh timing, each against the same path "
             f"timed with the aged library on the same netlist, as a share of its fresh delay. "
             f"OpenSTA lists a path once for each conditional arc that it can take, and such "
             f"paths are counted once, at their worst."
             + (f" {lost} of them fall below the aged timing's top {len(required_timing.paths)} "
                "and are left out." if lost else ""), "",
             "```", histogram(shares, CHANGE_BINS), "```", "",
             "## Ranking", "",
             f"The top {RANKED} paths of the fresh timing and their ranks in the aged timing of "
             f"the same netlist.", "",
             *markdown_table(rank_rows(fresh, required_timing)), "",
             "## Replay in ngspice", "",
             "The critical path of the fresh and of the aged timing is replayed in ngspice on the "
             "corner's cell netlists, with each stage's side inputs held at the state that is "
             "slowest at the stage's slew and load and each stage output loaded with the "
             "library capacitance of its other fanout pins. The fresh critical path is replayed "
             "again with the aged netlists, and the difference of the two replays is set against "
             "OpenSTA's difference for that path.", "",
             *markdown_table(replay_rows(replays, same)), "",
             "Stage delays of the fresh critical path:", "",
             *markdown_table(stage_rows(replays[0][1], replays[2][1])), "",
             "The default group of a non-unate arc holds the slowest state of either sense, and "
             "OpenSTA applies it to both input edges, while a replayed stage can only take the "
             "states that turn its own input edge into its output edge. Such a stage replays "
             "faster than it is timed.", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")


# command

def run_flow(arguments, command, started):
    kit = Kit(arguments.kit)
    build = Path(arguments.build)
    header = read_header(arguments.fresh)
    for name, index, point in (("slew", header.index_1, arguments.slew_point),
                               ("load", header.index_2, arguments.load_point)):
        if not 0 <= point < len(index):
            raise FlowError(f"{name} point {point} is not on the grid of {len(index)} points")
    slew, load = header.index_1[arguments.slew_point], header.index_2[arguments.load_point]

    maps = [mapping.map_design(liberty, mapping.DESIGN, mapping.TOP, build / "map" / label)
            for label, liberty in (("fresh", arguments.fresh), ("aged", arguments.aged))]
    fresh_corner = library_corner(kit, arguments.fresh, arguments.netlists)
    aged_corner = library_corner(kit, arguments.aged, arguments.netlists)
    used = set(maps[0].cells) | set(maps[1].cells)
    check_arcs(used, recognised_arcs(kit, used), fresh_corner.cells, aged_corner.cells)

    fresh = time_design("fresh", arguments.fresh, maps[0].netlist, build / "sta" / "fresh",
                        slew, load)
    required = time_design("fresh-mapped, aged", arguments.aged, maps[0].netlist,
                           build / "sta" / "fresh_mapped_aged", slew, load)
    contained = time_design("aged", arguments.aged, maps[1].netlist, build / "sta" / "aged",
                            slew, load)

    critical = fresh.paths[0]
    if critical.key not in required.ranks():
        raise FlowError(f"{critical.label}: the fresh critical path is not in the aged timing")
    replays = [("fresh", replay_path(critical, fresh_corner, build / "replay" / "fresh", kit,
                                     "fresh")),
               ("aged", replay_path(contained.paths[0], aged_corner, build / "replay" / "aged",
                                    kit, "aged")),
               ("same path aged", replay_path(required.ranks()[critical.key][1], aged_corner,
                                              build / "replay" / "same_path_aged", kit,
                                              "fresh critical path, aged"))]
    same = same_path(replays[0][1], replays[2][1])

    write_report(arguments.report, command, (fresh, required, contained), maps, slew, load,
                 replays, same, time.time() - started)
    return (fresh, required, contained), replays, same, misses(replays, same[2])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agedlib.flow",
                                     description="guardband of the test design, with its replay")
    parser.add_argument("--fresh", type=Path, required=True)
    parser.add_argument("--aged", type=Path, required=True)
    parser.add_argument("--build", type=Path, default=Path("build/flow"))
    parser.add_argument("--report", type=Path, default=Path("reports/guardband.md"))
    parser.add_argument("--netlists", type=Path, default=Path("build"),
                        help="folder of the characterised cell netlists, CORNER/CELL.sp")
    parser.add_argument("--slew-point", type=int, default=SLEW_POINT)
    parser.add_argument("--load-point", type=int, default=LOAD_POINT)
    parser.add_argument("--kit", default="ihp-sg13g2")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 -m agedlib.flow", *(sys.argv[1:] if argv is None else argv)])

    started = time.time()
    try:
        timings, replays, same, missed = run_flow(arguments, command, started)
    except (FlowError, ReplayError, mapping.MappingError, KitError, LibertyError, NetlistError,
            ReportError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    fresh, required, contained = timings
    print(f"worst path delay {fresh.worst:.4f} ns fresh, {required.worst:.4f} ns aged, "
          f"{contained.worst:.4f} ns aged-mapped")
    print(f"guardband required {1000 * (required.worst - fresh.worst):.1f} ps, contained "
          f"{1000 * (contained.worst - fresh.worst):.1f} ps")
    for label, result in replays:
        print(f"replay {label}: OpenSTA {result.path.delay:.4f} ns, ngspice {result.delay:.4f} ns, "
              f"{100 * result.error:+.2f} %")
    print(f"same path, aged less fresh: OpenSTA {1000 * same[0]:.1f} ps, ngspice "
          f"{1000 * same[1]:.1f} ps, {100 * same[2]:+.2f} %")
    print(f"wrote {arguments.report} in {time.time() - started:.0f} s")
    if missed:
        print("FAIL accuracy: " + ", ".join(missed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
