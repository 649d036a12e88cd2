import argparse
import csv
import os
import sys
import time
from pathlib import Path

FIRST_SET = ["sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_xnor2_1", "sg13g2_nor3_2",
             "sg13g2_ebufn_2", "sg13g2_buf_8", "sg13g2_inv_1", "sg13g2_nand2_1"]
SECOND_SET = ["sg13g2_dfrbpq_1", "sg13g2_dfrbp_1", "sg13g2_dlhq_1"]
ARC_PERCENT = 5.0
ARC_PICOSECONDS = 2.0


def recognise_command(arguments):
    from .clocked import recognise_cell, sequential
    from .kit import Kit
    from .logic import drive
    from .netlist import read_cell

    kit = Kit(arguments.kit)
    spice = arguments.netlist or kit.spice
    reference = read_cell(kit.spice, "sg13g2_inv_1")
    for name in arguments.cells:
        cell = read_cell(spice, name)
        result = recognise_cell(cell)
        print(f"cell {cell.name}  inputs {' '.join(cell.inputs)}  outputs {' '.join(cell.outputs)}"
              f"  drive {drive(cell, reference):g}")
        storage = sequential(result)
        if storage:
            print(f"  {storage.kind} (IQ, IQN) on nets {' '.join(storage.nodes)}  "
                  + "  ".join(f'{key} "{value}"' for key, value in storage.attributes.items()))
        for pin, function in result.functions.items():
            print(f"  {pin} function \"{function}\"")
            if pin in result.three_state:
                print(f"  {pin} three_state \"{result.three_state[pin]}\"")
        for arc in result.arcs:
            print(f"  {arc.related_pin} -> {arc.pin}  {arc.timing_type}  {arc.timing_sense}")
            for state in arc.states:
                print(f"      when \"{state.when or ''}\"  {state.sense}")


def corner_cells(corners, cells, sequential, log=print):
    """Cells of each corner: the sequential ones at the fresh and uniform corners only, because
    the stress of a stored state is not built and a workload corner has no operating point for
    them."""
    names = {}
    for corner in corners:
        names[corner.name] = list(cells)
        if not corner.ageing or corner.ageing[0] == "uniform":
            names[corner.name] += sequential
        elif sequential:
            log(f"corner {corner.name}: {' '.join(sequential)} left out, sequential cells are "
                "built at fresh and uniform corners only")
    return names


def library_command(arguments):
    from .characterise import characterise_corners
    from .kit import Kit

    started = time.time()
    kit = Kit(arguments.kit)
    corners = [kit.corner(name) for name in arguments.corner or ["tt"]]
    names = corner_cells(corners, arguments.cells, arguments.sequential)
    results = characterise_corners(kit, corners, names, arguments.jobs,
                                   Path(arguments.build), ARC_PERCENT, ARC_PICOSECONDS,
                                   frozen=arguments.frozen)
    paths = [write_result(kit, result, Path(arguments.build), arguments) for result in results]
    seconds = time.time() - started
    decks = results[0].decks
    print(f"wrote {', '.join(str(path) for path in paths)} in {seconds:.0f} s, {decks} decks, "
          f"{decks / seconds:.2f} decks/s at -j {arguments.jobs}")


def write_result(kit, result, build, arguments, verbose=True):
    from .clocked import check_line
    from .liberty import write_library

    corner = result.corner
    folder = build / "lib" / corner.name
    suffix = getattr(arguments, "suffix", None)
    name = f"sg13g2_aged_{corner.name}" + (f"_{suffix}" if suffix else "")
    path = folder / f"{name}.lib"
    how = f" on the frozen index of {arguments.frozen}" if arguments.frozen else ""
    write_library(path, name, result.header, corner.name, result.views,
                  f"agedlib library --corner {corner.name}{how} from the transistor netlists of "
                  f"{kit.spice.name}")
    (folder / "misses.txt").write_text("".join(f"{key}  {reason}\n"
                                               for key, reason in result.left_out))
    (folder / "releases.txt").write_text("".join(f"{release}\n" for release in result.releases))
    (folder / "constraints.txt").write_text("".join(f"{check_line(c)}\n"
                                                    for c in result.constraints))
    write_csv(folder / "releases.csv", RELEASE_COLUMNS,
              [release_row(release) for release in result.releases])
    write_csv(folder / "enables.csv", ENABLE_COLUMNS, [hold.row() for hold in result.holds])

    if not verbose:
        return path
    print(f"corner {corner.name}")
    for task in result.tasks:
        state = "left out" if task.miss else "written"
        print(f"{task.label:32s} {len(task.index_1)}x{len(task.index_2)}  rounds {task.rounds}  {state}"
              + (f": {task.miss}" if task.miss else ""))
    for release in result.releases:
        print(f"release {release}")
    for constraint in result.constraints:
        print(f"constraint {check_line(constraint)}")
    for hold in result.holds:
        print("enable " + "  ".join(f"{name} {value}" for name, value in zip(ENABLE_COLUMNS,
                                                                             hold.row())))
    for key, reason in result.left_out:
        print(f"left out {key}  {reason}")
    print(f"wrote {path} with {len(result.views)} cells")
    return path


FAMILIES = {
    "uniform": [f"tt_p{pmos}n{nmos}" for pmos in range(0, 101, 10) for nmos in range(0, 101, 10)],
    "workload": [f"tt_sp{sp}" for sp in sorted(set(range(0, 101, 10)) | {5, 35, 65, 95})],
    "hotcarrier": [f"tt_sp50_a{toggle}" for toggle in (0, 5, 10, 20, 50, 100)],
}


def family_command(arguments):
    from .characterise import characterise_corners
    from .kit import Kit

    kit = Kit(arguments.kit)
    names = FAMILIES[arguments.family]
    started = time.time()

    # the corners' decks share one pool, so no worker idles at the end of a corner
    results = characterise_corners(kit, [kit.corner(name) for name in names], arguments.cells,
                                   arguments.jobs, Path(arguments.build), ARC_PERCENT,
                                   ARC_PICOSECONDS, log=print, frozen=arguments.frozen,
                                   labels=arguments.arcs)
    for count, result in enumerate(results, 1):
        write_result(kit, result, Path(arguments.build), arguments, verbose=False)
        print(f"corner {count} of {len(names)}: {result.corner.name}, "
              f"{len(result.left_out)} left out", flush=True)
    seconds = time.time() - started
    decks = results[0].decks
    print(f"{arguments.family} family, {len(names)} corners in {seconds:.0f} s, {decks} decks, "
          f"{decks / seconds:.2f} decks/s at -j {arguments.jobs}")


def family_check_command(arguments):
    from .family import check_family

    libraries = check_family(arguments.libraries, arguments.cells)
    count = len(next(iter(libraries.values())))
    print(f"{len(libraries)} libraries hold the same {count} tables on the same index")


def ageing_report_command(arguments):
    from .family import library_path
    from .report import ageing_report

    build = Path(arguments.build)
    ageing_report(library_path(build, "tt"), [library_path(build, name) for name in arguments.aged],
                  arguments.out, "agedlib ageing-report")
    print(f"wrote {arguments.out}")


def hotcarrier_report_command(arguments):
    from .hotcarrier import read_table
    from .kit import Kit, ageing_state
    from .report import (HOT_CORNER, STUDY_CELLS, WORKLOAD_CORNER, family_changes,
                         hot_carrier_shifts, hotcarrier_report, read_operating_points,
                         run_operating_points)

    kit = Kit(arguments.kit)
    build = Path(arguments.build)
    corners = FAMILIES["hotcarrier"]
    aged_csv = build / HOT_CORNER / "shifts.csv"
    workload_csv = build / WORKLOAD_CORNER / "shifts.csv"
    shifts = hot_carrier_shifts(aged_csv, workload_csv, FIRST_SET)
    changes = family_changes(build, WORKLOAD_CORNER, corners)
    toggles = {corner: ageing_state(corner)[1][2] for corner in corners}
    points = run_operating_points(kit, STUDY_CELLS, arguments.jobs, build, read_table())
    sources = (f"{aged_csv} and {workload_csv}, the libraries under {build / 'lib'} of "
               f"{WORKLOAD_CORNER} and the hotcarrier family, and the operating-point decks that "
               f"it ran ({points})")
    hotcarrier_report(shifts, changes, toggles, read_operating_points(points), sources,
                      arguments.out, "agedlib hotcarrier-report")
    print(f"wrote {arguments.out}")


def duty_study_command(arguments):
    from .dutystudy import duty_cycle_report, missed_arcs, run_study, summary_lines, write_outputs

    studies = run_study(Path(arguments.fresh), Path(arguments.family), arguments.jobs)
    missed = missed_arcs(studies)
    write_outputs(studies, missed, arguments.outputs)
    for line in summary_lines(studies):
        print(line)
    for (name, label), _ in sorted(missed.items()):
        print(f"left out of the {'_'.join(name)} output: {label}")
    if arguments.report:
        duty_cycle_report(studies, missed, arguments.report, "agedlib duty-study",
                          arguments.fresh, arguments.family)
        print(f"wrote {arguments.report}")


def disable_check_command(arguments):
    from .characterise import check_written_releases
    from .kit import Kit
    from .pending import covers, read_rows, Row
    from .three_state import worst_release

    kit = Kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    build = Path(arguments.build)
    library = build / "lib" / corner.name / f"sg13g2_aged_{corner.name}.lib"
    rows = read_rows(arguments.pending)

    def listed(key):
        return any(covers(row, Row(key, "", "", 0)) for row in rows)

    found, absent = check_written_releases(kit, corner, library, build, arguments.jobs, listed,
                                           ARC_PERCENT, ARC_PICOSECONDS)
    if not found and not absent:
        raise RuntimeError(f"{library} has no cell with a three_state_disable arc to check")
    for release in found:
        print(release)
    for key in absent:
        print(f"left out and listed: {key}")
    missed = [release for release in found if not release.passed]
    print(f"{len(found)} release tables re-simulated, {len(missed)} beyond {ARC_PERCENT:g} % or "
          f"{ARC_PICOSECONDS:g} ps, {len(absent)} arcs left out and listed")
    if found:
        print(f"worst entry: {worst_release(found)}")
    if missed:
        raise RuntimeError(f"{len(missed)} release tables of {library} miss their re-simulation")


def constraint_check_command(arguments):
    from .clocked import check_line, check_written_constraints
    from .kit import Kit
    from .pending import covers, read_rows, Row

    kit = Kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    build = Path(arguments.build)
    library = build / "lib" / corner.name / f"sg13g2_aged_{corner.name}.lib"
    rows = read_rows(arguments.pending)

    def listed(key):
        return any(covers(row, Row(key, "", "", 0)) for row in rows)

    results, absent = check_written_constraints(kit, corner, library, build, arguments.jobs,
                                                listed)
    if not results and not absent:
        raise RuntimeError(f"{library} has no sequential cell with a constraint to check")
    for result in results:
        print(check_line(result))
    for key in absent:
        print(f"left out and listed: {key}")
    missed = [result for result in results if result.miss]
    print(f"{len(results)} constraint tables searched again between grid points, {len(missed)} "
          f"beyond 5 % or 2 ps, {len(absent)} left out and listed")
    if missed:
        raise RuntimeError(f"{len(missed)} constraint tables of {library} miss their search "
                           "between grid points")


RELEASE_COLUMNS = ["group", "table", "slew_ns", "table_ps", "resimulated_ps", "error_ps",
                   "bound_ps", "half_supply_ps", "current_fall_ps"]
ENABLE_COLUMNS = ["state", "slew_ns", "load_pf", "table_ps", "hold_1ns_ps", "hold_20ns_ps",
                  "hold_1us_ps"]


def release_row(release):
    return [release.group, release.kind, f"{release.slew:g}", f"{release.table * 1000:.2f}",
            f"{release.run * 1000:.2f}", f"{release.error * 1000:.2f}",
            f"{release.bound * 1000:.2f}", f"{release.half * 1000:.2f}",
            f"{release.current_fall * 1000:.2f}"]


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        writer.writerows(rows)


def bench_command(arguments):
    from .characterise import characterise_library
    from .kit import Kit

    kit = Kit(arguments.kit)
    corner = kit.corner("tt")
    cores = len(os.sched_getaffinity(0))
    rows = []
    for jobs in sorted({2, cores}):
        started = time.time()
        result = characterise_library(kit, corner, FIRST_SET, jobs,
                                      Path(arguments.build) / f"j{jobs}", ARC_PERCENT,
                                      ARC_PICOSECONDS, log=lambda line: None)
        seconds = time.time() - started
        rows.append((jobs, seconds, result.decks))
        print(f"-j {jobs}: {seconds:.0f} s, {result.decks} decks, "
              f"{result.decks / seconds:.2f} decks/s", flush=True)
    print(f"fresh tt, first set, {cores} cores seen:  "
          + "  ".join(f"-j {jobs} {seconds:.0f} s" for jobs, seconds, _ in rows))


def devsweep_command(arguments):
    from .devsweep import describe, reference_netlist, run_sweep
    from .kit import Kit
    from .report import device_sweep_report

    kit = Kit(arguments.kit)
    if os.environ.get("SIGNOFF_HEADER"):
        corner = os.environ.get("SIGNOFF_CORNER")
        folder = os.environ.get("SIGNOFF_DIR")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not corner or not folder or not netlist:
            raise RuntimeError("SIGNOFF_HEADER is set without SIGNOFF_CORNER, SIGNOFF_DIR and "
                               "SIGNOFF_NETLIST")
        rows, traps = run_sweep(kit, corner, arguments.traps, Path(folder) / "devsweep",
                                header=f".include '{os.environ['SIGNOFF_HEADER']}'",
                                netlist=reference_netlist(netlist))
    else:
        corner = kit.corner(arguments.corner)
        temp = corner.temp if corner.temp is not None else kit.header(corner.name).nom_temperature
        rows, traps = run_sweep(kit, corner.name, arguments.traps,
                                Path(arguments.build) / "devsweep" / corner.name, temp=temp)
    for row in rows:
        print(describe(row))
    for row in rows:
        for name, value in row.figures().items():
            print(f"{name} = {value:.6g}")
    if arguments.report:
        device_sweep_report(rows, traps, corner if isinstance(corner, str) else corner.name,
                            arguments.report, "agedlib devsweep --report")
        print(f"wrote {arguments.report}")


def event_charge_command(arguments):
    from .hotcarrier import BENCH_CELL, BENCH_LOAD, bench_figures, event_charges, plan_events
    from .kit import Kit
    from .runner import run_jobs

    kit = Kit(arguments.kit)
    if os.environ.get("SIGNOFF_HEADER"):
        from .devsweep import reference_netlist

        names = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_NETLIST")
        if not all(os.environ.get(name) for name in names):
            raise RuntimeError("SIGNOFF_HEADER is set without " + ", ".join(names))
        corner = kit.corner(os.environ["SIGNOFF_CORNER"])
        build = Path(os.environ["SIGNOFF_DIR"]) / "event_charge"
        netlist = reference_netlist(os.environ["SIGNOFF_NETLIST"])
        models = f".include '{os.environ['SIGNOFF_HEADER']}'"
    else:
        corner = kit.corner(arguments.corner)
        build, netlist, models = Path(arguments.build) / "event_charge", None, None
    slew = kit.header(corner.base).index_1[0]
    plan = plan_events(kit, corner, BENCH_CELL, build, slew, BENCH_LOAD, netlist=netlist,
                       models=models)
    outcome = run_jobs([plan.job], 1, build / "runs", kit, "event charge")[plan.job.key]
    for name, value in bench_figures(plan, event_charges(plan, outcome)).items():
        print(f"{name} = {value:.6g}")


def stress_command(arguments):
    from .kit import Kit
    from .stress import NEAR, Request, analyse, device_table, parse_levels, reading_line, text_table

    kit = Kit(arguments.kit)
    corner = kit.corner(arguments.corner)
    request = Request(arguments.cell,
                      parse_levels(arguments.sp, "--sp") if arguments.sp is not None else None,
                      Path(arguments.joint) if arguments.joint else None,
                      parse_levels(arguments.bus, "--bus") if arguments.bus else {})
    [result] = analyse(kit, corner, [request], 1, Path(arguments.build))
    print(f"{result.cell.name} at {corner.name}, {len(result.devices[0].readings)} operating "
          f"points in {result.deck}; stressed above {result.limit:g} V from gate to channel")
    print(text_table(device_table(result)))
    for title, found in (("disagree with the switch-level rule", result.disagreements()),
                         (f"lie within {NEAR * result.vdd:g} V of the limit", result.near_limit())):
        print(f"{len(found)} readings {title}")
        for device, reading in found:
            print("  " + reading_line(device, reading, result.limit))
    if arguments.toggle:
        hot_carrier_lines(kit, corner, arguments, request, result)


def hot_carrier_lines(kit, corner, arguments, request, result):
    from .hotcarrier import HotCarrierError, cell_traps, parse_toggles, read_table
    from .stress import text_table

    if request.probabilities is None:
        raise HotCarrierError("--toggle needs the signal probabilities of --sp")
    table = read_table(arguments.hotcarrier)
    toggles = parse_toggles(arguments.toggle)
    bus = {out: request.bus.get(out, 0.5) for out in result.cell.outputs}
    [plan], found = cell_traps(kit, corner, [request.name], lambda name: request.probabilities,
                               lambda name: toggles, lambda name: bus, table, 1,
                               Path(arguments.build))
    duty = result.duty
    print(f"hot-carrier events of {request.name} at {plan.slew:g} ns and {plan.load:g} pF in "
          f"{plan.deck}, {table.frequency:g} Hz over {table.lifetime_years:g} years ({table.path})")
    rows = [("device", "type", "duty", "event", "rate /s", "charge fC/um")]
    for entry in found[request.name]:
        device = entry.device
        for event, rate, charge in zip(plan.events, entry.rates, entry.charges):
            rows.append((device.name, device.kind + "MOS", f"{duty[device.name]:.4g}",
                         event.label, f"{rate:.6g}", f"{charge * 1e15:.4f}"))
    print(text_table(rows))
    rows = [("device", "type", "duty", "damage C/um", "hot-carrier traps cm^-2")]
    for entry in found[request.name]:
        device = entry.device
        rows.append((device.name, device.kind + "MOS", f"{duty[device.name]:.4g}",
                     f"{entry.damage:.6g}", f"{entry.traps:.6g}"))
    print(text_table(rows))


def stress_report_command(arguments):
    from .kit import Kit
    from .netlist import read_cell
    from .report import stress_report
    from .stress import Request, analyse

    kit = Kit(arguments.kit)
    corner = kit.corner("tt")
    requests = [Request(name, {p: 0.5 for p in read_cell(kit.spice, name).inputs})
                for name in FIRST_SET]
    results = analyse(kit, corner, requests, arguments.jobs, Path(arguments.build))
    stress_report(results, arguments.out, "agedlib stress-report")
    print(f"wrote {arguments.out}")


def recognition_command(arguments):
    from .recognition import main as recognition_main

    if recognition_main(["--kit", arguments.kit, "--out", arguments.out],
                        "agedlib recognition-report"):
        raise RuntimeError("recognition report failed or found a mismatch")


def fresh_report_command(arguments):
    from .report import fresh_report

    folder = Path(arguments.signoff)
    library = Path(arguments.library)
    median = fresh_report(folder / "report.json", folder / "models" / "reference.tt.csv",
                          arguments.out, "agedlib fresh-report", library / "releases.csv",
                          library / "enables.csv")
    print(f"kit median error {median:.2f} %, wrote {arguments.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="agedlib")
    parser.add_argument("--kit", default="ihp-sg13g2")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("recognise", help="function and arcs of cells from the netlist")
    command.add_argument("cells", nargs="+")
    command.add_argument("--netlist", help="SPICE file, default the kit's")
    command.set_defaults(run=recognise_command)

    command = commands.add_parser("library", help="characterise and write Liberty for corners")
    command.add_argument("--corner", action="append",
                         help="a corner, tt by default; corners given together refine together")
    command.add_argument("--frozen", help="a written library whose index every arc takes")
    command.add_argument("--cells", nargs="*", default=FIRST_SET)
    command.add_argument("--sequential", nargs="*", default=[], metavar="CELL",
                         help="sequential cells, at the fresh and uniform corners given")
    command.add_argument("--suffix", help="libraries named sg13g2_aged_CORNER_SUFFIX, for cells "
                                          "that are built apart from the sample")
    command.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.add_argument("--build", default="build")
    command.set_defaults(run=library_command)

    command = commands.add_parser("family", help="every corner of an ageing family on a frozen index")
    command.add_argument("family", choices=sorted(FAMILIES))
    command.add_argument("--frozen", default="build/lib/tt/sg13g2_aged_tt.lib")
    command.add_argument("--cells", nargs="+", default=FIRST_SET)
    command.add_argument("--arcs", nargs="+", help="only these arcs, as CELL/RELATED-PIN")
    command.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.add_argument("--build", default="build")
    command.set_defaults(run=family_command)

    command = commands.add_parser("family-check",
                                  help="libraries of one family on the same index, table by table")
    command.add_argument("libraries", nargs="+")
    command.add_argument("--cells", nargs="+", help="the cells of the family, default every cell")
    command.set_defaults(run=family_check_command)

    command = commands.add_parser("ageing-report",
                                  help="delay change of aged libraries against the fresh one")
    command.add_argument("--aged", nargs="+", default=["tt_p100n100", "tt_sp50", "tt_sp50_a10"])
    command.add_argument("--build", default="build")
    command.add_argument("--out", default="reports/ageing_impact.md")
    command.set_defaults(run=ageing_report_command)

    command = commands.add_parser("hotcarrier-report",
                                  help="hot-carrier shift, family delay change and operating points")
    command.add_argument("--build", default="build")
    command.add_argument("--out", default="reports/hotcarrier.md")
    command.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.set_defaults(run=hotcarrier_report_command)

    command = commands.add_parser("duty-study",
                                  help="duty-cycle models fitted to the workload family")
    command.add_argument("--fresh", default="build/lib/tt/sg13g2_aged_tt.lib")
    command.add_argument("--family", default="build", help="build folder of the workload corners")
    command.add_argument("--outputs", default="build/sigmoid")
    command.add_argument("--report", help="write the Markdown report here")
    command.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.set_defaults(run=duty_study_command)

    command = commands.add_parser("disable-check",
                                  help="three_state_disable tables against a second simulation")
    command.add_argument("--corner", default="tt")
    command.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.add_argument("--build", default="build")
    command.add_argument("--pending", default="signoff/pending")
    command.set_defaults(run=disable_check_command)

    command = commands.add_parser("constraint-check",
                                  help="constraint tables against a search between grid points")
    command.add_argument("--corner", default="tt")
    command.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.add_argument("--build", default="build")
    command.add_argument("--pending", default="signoff/pending")
    command.set_defaults(run=constraint_check_command)

    command = commands.add_parser("bench", help="time the fresh tt first set at -j 2 and every core")
    command.add_argument("--build", default="build/bench")
    command.set_defaults(run=bench_command)

    command = commands.add_parser("devsweep",
                                  help="threshold and mobility shift of single aged devices")
    command.add_argument("--corner", default="tt")
    command.add_argument("--traps", default="stress/traps.toml")
    command.add_argument("--build", default="build")
    command.add_argument("--report", help="write the Markdown report here")
    command.set_defaults(run=devsweep_command)

    command = commands.add_parser("event-charge",
                                  help="hot-carrier charge of sg13g2_inv_1 into 50 fF, by edge")
    command.add_argument("--corner", default="tt")
    command.add_argument("--build", default="build")
    command.set_defaults(run=event_charge_command)

    command = commands.add_parser("stress", help="device duty cycles of a cell from its operating points")
    command.add_argument("cell")
    command.add_argument("--sp", help="input signal probabilities, A=0.3,B=0.5")
    command.add_argument("--joint", help="joint probability table over the input vectors")
    command.add_argument("--bus", help="bus-high probability of three-state outputs, Z=0.5")
    command.add_argument("--toggle", help="input toggle rates per clock cycle, A=0.1,B=0.2, "
                                          "for the hot-carrier events")
    command.add_argument("--hotcarrier", default="stress/hotcarrier.toml")
    command.add_argument("--corner", default="tt")
    command.add_argument("--build", default="build")
    command.set_defaults(run=stress_command)

    command = commands.add_parser("stress-report",
                                  help="duty cycles of the first set at probability 0.5")
    command.add_argument("--out", default="reports/stress_sp50.md")
    command.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    command.add_argument("--build", default="build")
    command.set_defaults(run=stress_report_command)

    command = commands.add_parser("recognition-report",
                                  help="recognised functions of every kit cell against the kit's")
    command.add_argument("--out", default="reports/recognition.md")
    command.set_defaults(run=recognition_command)

    command = commands.add_parser("fresh-report", help="kit and ngspice errors from the sign-off")
    command.add_argument("--signoff", default="build/signoff/sg13g2_aged")
    command.add_argument("--library", default="build/lib/tt",
                         help="folder of the library build's releases.csv and enables.csv")
    command.add_argument("--out", default="reports/fresh_tt.md")
    command.set_defaults(run=fresh_report_command)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except Exception as error:
        if os.environ.get("AGEDLIB_TRACE"):
            raise
        print(f"agedlib: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
