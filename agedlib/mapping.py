import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .liberty import LibertyError, parse

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "map.ys"
DESIGN = ROOT / "tests" / "cases" / "adder_cmp.v"
TOP = "adder_cmp"
REGISTERED_SCRIPT = ROOT / "flow" / "map_registered.ys"
REGISTERED = ROOT / "tests" / "cases" / "registered.v"
REGISTERED_TOP = "registered"
TIMEOUT = 600

# log lines that are allowed through, each with the reason
HARMLESS = {
    'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").':
        "scorr in the default ABC script looks for register equivalences, and ABC is only "
        "given the logic between registers, so it finds none",
}

ALARM = re.compile(r"\b(error|warning)s?\b", re.IGNORECASE)
INSTANCE = re.compile(r"^\s*(\\?[$\w.]+)\s+(\\?\S+)\s*\(", re.MULTILINE)
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", re.MULTILINE)
STAT_TOTAL = re.compile(r"^\s*(\d+)\s+(?:\S+\s+)?cells$", re.MULTILINE)
STAT_TYPE = re.compile(r"^\s*(\d+)\s+(?:[-\d.Ee+]+\s+)?([$\\]?[\w$.]+)$")
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}
STORAGE = ("ff", "latch")
REGISTER = re.compile(r"^\$_(?:(?:AL|S)?DFF|DLATCH|SR_|FF_)")
DFFLIBMAP = re.compile(r"^\s*mapped (\d+) (\$_\w+) cells to \\?(\S+) cells\.$", re.MULTILINE)
OPENSTA_CELLS = re.compile(r"^cells (\d+)$", re.MULTILINE)


class MappingError(Exception):
    pass


@dataclass
class Mapping:
    liberty: Path
    netlist: Path
    cells: dict[str, int]
    registers: dict[str, int] = field(default_factory=dict)

    @property
    def count(self) -> int:
        return sum(self.cells.values())


def script_top(script=SCRIPT) -> str:
    match = re.search(r"^\s*synth\s+.*-top\s+(\S+)", Path(script).read_text(), re.MULTILINE)
    if not match:
        raise MappingError(f"{script} has no 'synth -top' line")
    return match[1]


def runs_dfflibmap(script) -> bool:
    return bool(re.search(r"^\s*dfflibmap\b", Path(script).read_text(), re.MULTILINE))


def library_cells(liberty) -> dict[str, str | None]:
    """The kind of storage group (ff or latch) of each cell, None for a combinational cell."""
    try:
        groups = parse(Path(liberty).read_text().splitlines(), str(liberty))
    except LibertyError as error:
        raise MappingError(str(error)) from None
    libraries = [group for group in groups if group.kind == "library"]
    if len(libraries) != 1:
        raise MappingError(f"{liberty} holds {len(libraries)} library groups, not one")
    cells = {}
    for cell in libraries[0].children("cell"):
        if not cell.arguments:
            raise MappingError(f"{liberty}:{cell.line}: cell has no name")
        kinds = [group.kind for group in cell.groups if group.kind in STORAGE]
        cells[cell.arguments[0]] = kinds[0] if kinds else None
    if not cells:
        raise MappingError(f"{liberty} defines no cell")
    return cells


def flip_flops(liberty) -> list[str]:
    return sorted(name for name, kind in library_cells(liberty).items() if kind == "ff")


def check_log(text, source) -> None:
    for line in text.splitlines():
        if ALARM.search(line) and line.strip() not in HARMLESS:
            raise MappingError(f"{source}: {line.strip()}")


def read_stat(text, source) -> dict[str, int]:
    total = STAT_TOTAL.search(text)
    if not total:
        raise MappingError(f"{source}: no cell count")
    cells = {}
    for line in text[total.end():].splitlines()[1:]:
        match = STAT_TYPE.match(line)
        if not match:
            break
        cells[match[2]] = int(match[1])
    if sum(cells.values()) != int(total[1]):
        raise MappingError(f"{source}: cell types add up to {sum(cells.values())}, not {total[1]}")
    return cells


def check_netlist(text, library, source) -> dict[str, int]:
    cells = {}
    for match in INSTANCE.finditer(text):
        kind = match[1]
        if kind in KEYWORDS:
            continue
        if kind.lstrip("\\").startswith("$"):
            raise MappingError(f"{source}: internal cell {kind} {match[2]} is not mapped")
        if kind not in library:
            raise MappingError(f"{source}: cell {kind} {match[2]} is not in the library")
        cells[kind] = cells.get(kind, 0) + 1

    # write_verilog prints internal gates as expressions, so any operator is logic left unmapped
    for match in ASSIGN.finditer(text):
        if re.search(r"[~&|^?+\-<>!*]", match[2]):
            raise MappingError(f"{source}: logic left unmapped: assign {match[1]} = {match[2]}")

    if not any(kind.startswith("sg13g2_") for kind in cells):
        raise MappingError(f"{source}: no sg13g2_ cell in the mapped netlist")
    return cells


def check_registers(log, before, cells, library, source) -> dict[str, int]:
    """The storage cells of the mapped netlist, once every register of the design is one of them.

    `before` is the design's cell count ahead of dfflibmap and `log` the Yosys log that holds
    dfflibmap's own count.
    """
    wanted = sum(count for kind, count in before.items() if REGISTER.match(kind))
    if not wanted:
        raise MappingError(f"{source}: the design holds no register ahead of dfflibmap")

    mapped = Counter()
    for count, internal, cell in DFFLIBMAP.findall(log):
        kind = "latch" if internal.startswith("$_DLATCH") else "ff"
        if library.get(cell) != kind:
            raise MappingError(f"{source}: dfflibmap mapped {internal} to {cell}, "
                               f"which is no {kind} of the library")
        mapped[cell] += int(count)
    if not mapped:
        raise MappingError(f"{source}: dfflibmap mapped no register")
    if sum(mapped.values()) != wanted:
        raise MappingError(f"{source}: dfflibmap mapped {sum(mapped.values())} of the "
                           f"{wanted} registers")

    held = {cell: count for cell, count in cells.items() if library.get(cell)}
    if held != dict(mapped):
        raise MappingError(f"{source}: the netlist holds {held}, dfflibmap mapped {dict(mapped)}")
    return held


def read_with_opensta(liberty, folder) -> int:
    # flow imports this module, so its OpenSTA runner is imported here, at call time
    from .flow import FlowError, run_sta

    liberty, folder = Path(liberty), Path(folder)
    if not liberty.is_file():
        raise MappingError(f"{liberty} does not exist")
    expected = len(library_cells(liberty))
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "opensta.tcl"
    script.write_text('read_liberty $liberty\nputs "cells [llength [get_lib_cells */*]]"\n')
    try:
        output = run_sta(script, {"liberty": liberty.resolve()}, folder)
    except FlowError as error:
        raise MappingError(f"OpenSTA: {error}") from None
    found = OPENSTA_CELLS.search(output)
    if not found or int(found[1]) != expected:
        raise MappingError(f"OpenSTA reads {found[1] if found else 'no'} cells from {liberty}, "
                           f"which defines {expected}")
    return expected


def run_yosys(script, folder, timeout=TIMEOUT) -> str:
    if not shutil.which("yosys"):
        raise MappingError("yosys is not on PATH")

    # ABC hangs when TMPDIR is a long path and TERM is unset or dumb, so both are set here
    scratch = tempfile.mkdtemp(prefix=f"agedlib-abc-{os.getpid()}-", dir="/tmp")
    environment = dict(os.environ, TMPDIR=scratch, TERM="xterm")
    command = ["yosys", "-q", "-l", "yosys.log", "-s", str(Path(script).resolve())]
    try:
        process = subprocess.Popen(command, cwd=folder, env=environment, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            output, _ = process.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            raise MappingError(f"yosys did not finish within {timeout} s in {folder}") from None
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    if process.returncode != 0:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise MappingError(f"yosys exited with {process.returncode} in {folder}: {last[0]}")
    return output


def map_design(liberty, verilog, top, out_dir, script=SCRIPT) -> Mapping:
    liberty, verilog, out_dir = Path(liberty), Path(verilog), Path(out_dir)
    for path in (liberty, verilog, script):
        if not Path(path).is_file():
            raise MappingError(f"{path} does not exist")
    if script_top(script) != top:
        raise MappingError(f"{script} synthesises {script_top(script)}, not {top}")
    library = library_cells(liberty)
    registered = runs_dfflibmap(script)
    if registered and "ff" not in library.values():
        raise MappingError(f"{liberty} holds no flip-flop for the registers of {top}")

    # the script reads and writes fixed names in the run folder
    out_dir.mkdir(parents=True, exist_ok=True)
    written = ["yosys.log", "stat.txt", "mapped.v"] + (["registers.txt"] if registered else [])
    for name in written:
        (out_dir / name).unlink(missing_ok=True)
    shutil.copyfile(verilog, out_dir / "design.v")
    shutil.copyfile(liberty, out_dir / "cells.lib")

    output = run_yosys(script, out_dir)
    check_log(output, "yosys output")
    for name in written:
        if not (out_dir / name).is_file():
            raise MappingError(f"yosys wrote no {out_dir / name}")
    log = (out_dir / "yosys.log").read_text()
    check_log(log, out_dir / "yosys.log")

    netlist = out_dir / "mapped.v"
    cells = check_netlist(netlist.read_text(), library, netlist)
    counted = read_stat((out_dir / "stat.txt").read_text(), out_dir / "stat.txt")
    if counted != cells:
        raise MappingError(f"{out_dir / 'stat.txt'} counts {counted}, the netlist holds {cells}")

    registers = {}
    if registered:
        before = read_stat((out_dir / "registers.txt").read_text(), out_dir / "registers.txt")
        registers = check_registers(log, before, cells, library, out_dir / "yosys.log")
    return Mapping(liberty, netlist, cells, registers)


def summary(result: Mapping) -> str:
    kinds = "  ".join(f"{name} {count}" for name, count in sorted(result.cells.items()))
    registers = f", {sum(result.registers.values())} registers" if result.registers else ""
    return f"{result.count} cells{registers} in {result.netlist}  ({kinds})"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m agedlib.mapping",
                                     description="read Liberty libraries with OpenSTA and map the "
                                                 "test designs onto them")
    parser.add_argument("libraries", nargs="+", type=Path)
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--out", type=Path, default=Path("build/map"))
    arguments = parser.parse_args(argv)
    stems = Counter(liberty.stem for liberty in arguments.libraries)
    shared = sorted(stem for stem, count in stems.items() if count > 1)
    if shared:
        parser.error(f"libraries named {', '.join(shared)} would share a folder under "
                     f"{arguments.out}")

    failed = registered = 0
    for liberty in arguments.libraries:
        folder = arguments.out / liberty.stem
        if not liberty.is_file():
            print(f"{liberty}: FAIL the library does not exist", file=sys.stderr)
            failed += 1
            continue

        try:
            count = read_with_opensta(liberty, folder)
            print(f"{liberty}: OpenSTA reads {count} cells with no warning")
        except (MappingError, OSError) as error:
            print(f"{liberty}: FAIL {error}", file=sys.stderr)
            failed += 1

        try:
            result = map_design(liberty, arguments.design, arguments.top, folder)
            print(f"{liberty}: {arguments.top}: {summary(result)}")
        except (MappingError, OSError) as error:
            print(f"{liberty}: {arguments.top}: FAIL {error}", file=sys.stderr)
            failed += 1

        try:
            if not flip_flops(liberty):
                print(f"{liberty}: {REGISTERED_TOP}: skipped, the library holds no flip-flop")
                continue
            result = map_design(liberty, REGISTERED, REGISTERED_TOP, folder / REGISTERED_TOP,
                                REGISTERED_SCRIPT)
            print(f"{liberty}: {REGISTERED_TOP}: {summary(result)}")
            registered += 1
        except (MappingError, OSError) as error:
            print(f"{liberty}: {REGISTERED_TOP}: FAIL {error}", file=sys.stderr)
            failed += 1
    if not registered:
        print(f"FAIL {REGISTERED_TOP}: no library given holds a flip-flop, so the registered "
              "design was mapped onto none", file=sys.stderr)
        failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
