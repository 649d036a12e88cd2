import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "map.ys"
DESIGN = ROOT / "tests" / "cases" / "adder_cmp.v"
TOP = "adder_cmp"
TIMEOUT = 600

# log lines that are allowed through, each with the reason
HARMLESS = {
    'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").':
        "scorr in the default ABC script looks for register equivalences and finds "
        "none in a combinational design",
}

ALARM = re.compile(r"\b(error|warning)s?\b", re.IGNORECASE)
INSTANCE = re.compile(r"^\s*(\\?[$\w.]+)\s+(\\?\S+)\s*\(", re.MULTILINE)
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", re.MULTILINE)
LIBERTY_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", re.MULTILINE)
STAT_TOTAL = re.compile(r"^\s*(\d+)\s+(?:\S+\s+)?cells$", re.MULTILINE)
STAT_TYPE = re.compile(r"^\s*(\d+)\s+(?:[-\d.Ee+]+\s+)?([$\\]?[\w$.]+)$")
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}


class MappingError(Exception):
    pass


@dataclass
class Mapping:
    liberty: Path
    netlist: Path
    cells: dict[str, int]

    @property
    def count(self) -> int:
        return sum(self.cells.values())


def script_top(script=SCRIPT) -> str:
    match = re.search(r"^\s*synth\s+.*-top\s+(\S+)", Path(script).read_text(), re.MULTILINE)
    if not match:
        raise MappingError(f"{script} has no 'synth -top' line")
    return match[1]


def liberty_cells(liberty) -> set[str]:
    names = set(LIBERTY_CELL.findall(Path(liberty).read_text()))
    if not names:
        raise MappingError(f"{liberty} defines no cell")
    return names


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


def check_netlist(text, library_cells, source) -> dict[str, int]:
    cells = {}
    for match in INSTANCE.finditer(text):
        kind = match[1]
        if kind in KEYWORDS:
            continue
        if kind.lstrip("\\").startswith("$"):
            raise MappingError(f"{source}: internal cell {kind} {match[2]} is not mapped")
        if kind not in library_cells:
            raise MappingError(f"{source}: cell {kind} {match[2]} is not in the library")
        cells[kind] = cells.get(kind, 0) + 1

    # write_verilog prints internal gates as expressions, so any operator is logic left unmapped
    for match in ASSIGN.finditer(text):
        if re.search(r"[~&|^?+\-<>!*]", match[2]):
            raise MappingError(f"{source}: logic left unmapped: assign {match[1]} = {match[2]}")

    if not any(kind.startswith("sg13g2_") for kind in cells):
        raise MappingError(f"{source}: no sg13g2_ cell in the mapped netlist")
    return cells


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
    library_cells = liberty_cells(liberty)

    # the script reads and writes fixed names in the run folder
    out_dir.mkdir(parents=True, exist_ok=True)
    for name in ("mapped.v", "stat.txt", "yosys.log"):
        (out_dir / name).unlink(missing_ok=True)
    shutil.copyfile(verilog, out_dir / "design.v")
    shutil.copyfile(liberty, out_dir / "cells.lib")

    output = run_yosys(script, out_dir)
    check_log(output, "yosys output")
    for name in ("yosys.log", "stat.txt", "mapped.v"):
        if not (out_dir / name).is_file():
            raise MappingError(f"yosys wrote no {out_dir / name}")
    check_log((out_dir / "yosys.log").read_text(), out_dir / "yosys.log")

    netlist = out_dir / "mapped.v"
    cells = check_netlist(netlist.read_text(), library_cells, netlist)
    counted = read_stat((out_dir / "stat.txt").read_text(), out_dir / "stat.txt")
    if counted != cells:
        raise MappingError(f"{out_dir / 'stat.txt'} counts {counted}, the netlist holds {cells}")
    return Mapping(liberty, netlist, cells)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m agedlib.mapping",
                                     description="map the test design onto Liberty libraries")
    parser.add_argument("libraries", nargs="+", type=Path)
    parser.add_argument("--design", type=Path, default=DESIGN)
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--out", type=Path, default=Path("build/map"))
    arguments = parser.parse_args(argv)

    failed = 0
    for liberty in arguments.libraries:
        folder = arguments.out / liberty.stem
        try:
            result = map_design(liberty, arguments.design, arguments.top, folder)
        except (MappingError, OSError) as error:
            print(f"{liberty}: FAIL {error}", file=sys.stderr)
            failed += 1
            continue
        kinds = "  ".join(f"{name} {count}" for name, count in sorted(result.cells.items()))
        print(f"{liberty}: {result.count} cells in {result.netlist}  ({kinds})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
