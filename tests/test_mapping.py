import subprocess
from pathlib import Path

import pytest

from agedlib.kit import Kit, read_header
from agedlib.liberty import CellView, Pin, Table, TimingGroup, write_library
from agedlib.mapping import (DESIGN, TOP, MappingError, check_log, check_netlist, main,
                             map_design, read_stat)

CASES = Path(__file__).parent / "cases"
CELLS = {"sg13g2_inv_1": (["A"], "!A", 5.4, 1),
         "sg13g2_nand2_1": (["A", "B"], "!(A&B)", 7.3, 1),
         "sg13g2_nor2_1": (["A", "B"], "!(A|B)", 7.3, 1),
         "sg13g2_buf_8": (["A"], "A", 20.0, 8)}


def table(header, base, drive):
    loads = [load * drive for load in header.index_2]
    return Table(header.index_1, loads,
                 [[base + slew / 4 + 3 * load / drive for load in loads] for slew in header.index_1])


def synthetic_cells(header):
    views = []
    for name, (inputs, function, area, drive) in CELLS.items():
        sense = "positive_unate" if function == "A" else "negative_unate"
        timing = [TimingGroup(pin, sense, cell_rise=table(header, 0.03, drive),
                              rise_transition=table(header, 0.02, drive),
                              cell_fall=table(header, 0.025, drive),
                              fall_transition=table(header, 0.015, drive)) for pin in inputs]
        pins = [Pin(pin, "input", capacitance=0.003 * drive) for pin in inputs]
        pins.append(Pin("Y" if name != "sg13g2_buf_8" else "X", "output", function=function,
                        max_capacitance=0.3 * drive, timing=timing))
        views.append(CellView(name, area, pins))
    return views


@pytest.fixture
def library(tmp_path):
    header = read_header(Kit().liberty("tt"))
    path = tmp_path / "lib" / "sg13g2_aged_synthetic.lib"
    write_library(path, "sg13g2_aged_synthetic", header, "tt", synthetic_cells(header),
                  "agedlib mapping test")
    return path


def test_maps_onto_written_library(library, tmp_path):
    result = map_design(library, DESIGN, TOP, tmp_path / "map")
    assert set(result.cells) <= set(CELLS)
    assert 50 < result.count < 400

    # the mapped netlist must do what the design does
    script = (f"read_verilog {DESIGN}; rename {TOP} gold; read_liberty {library}; "
              f"read_verilog {result.netlist}; rename {TOP} gate; "
              "miter -equiv -flatten -make_assert gold gate miter; "
              "sat -verify -prove-asserts miter")
    proof = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                           timeout=300)
    assert proof.returncode == 0, proof.stdout + proof.stderr


def test_maps_with_refined_indices(tmp_path):
    header = read_header(Kit().liberty("tt"))
    views = synthetic_cells(header)
    group = views[0].pins[-1].timing[0]
    slews = sorted(header.index_1 + [0.0576])
    loads = sorted(header.index_2 + [0.0122, 0.0066])
    refined = Table(slews, loads, [[0.03 + slew / 4 + 3 * load for load in loads] for slew in slews])
    group.cell_rise = group.rise_transition = group.cell_fall = group.fall_transition = refined
    path = tmp_path / "refined.lib"
    write_library(path, "sg13g2_aged_refined", header, "tt", views, "agedlib mapping test")
    assert "lu_table_template (TIMING_DELAY_8x9)" in path.read_text()
    assert map_design(path, DESIGN, TOP, tmp_path / "map").count > 50


def test_cli_prints_count(library, tmp_path, capsys):
    assert main([str(library), "--out", str(tmp_path / "map")]) == 0
    output = capsys.readouterr().out
    assert f"{library}: " in output and " cells in " in output


def test_library_without_buffer_fails(tmp_path):
    with pytest.raises(MappingError, match="ABC"):
        map_design(CASES / "cells_without_buffer.lib", DESIGN, TOP, tmp_path)


def test_missing_library_fails(tmp_path, capsys):
    with pytest.raises(MappingError, match="does not exist"):
        map_design(tmp_path / "absent.lib", DESIGN, TOP, tmp_path)
    assert main([str(tmp_path / "absent.lib"), "--out", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().err


def test_garbled_library_fails(library, tmp_path):
    text = library.read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(MappingError):
        map_design(garbled, DESIGN, TOP, tmp_path / "map")


def test_other_top_fails(library, tmp_path):
    with pytest.raises(MappingError, match="not other"):
        map_design(library, DESIGN, "other", tmp_path)


def test_log_check():
    check_log('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").\n'
              "Removed 0 unused cells.\n", "log")
    for line in ("Warning: Replacing memory \\x with list of registers.",
                 "ABC: Warning: The network is combinational.",
                 "ERROR: ABC failed with status B",
                 "Warnings: genlib library reader cannot detect the buffer gate."):
        with pytest.raises(MappingError, match="log"):
            check_log(f"first line\n{line}\n", "log")


MAPPED = """module top(a, b, y);
  input a;
  input b;
  output y;
  wire n;
  sg13g2_nand2_1 _0_ (
    .A(a),
    .B(b),
    .Y(n)
  );
  sg13g2_inv_1 _1_ (
    .A(n),
    .Y(y)
  );
  assign z = y;
endmodule
"""
LIBRARY_CELLS = {"sg13g2_inv_1", "sg13g2_nand2_1"}


def test_netlist_check():
    assert check_netlist(MAPPED, LIBRARY_CELLS, "mapped.v") == {"sg13g2_nand2_1": 1,
                                                                 "sg13g2_inv_1": 1}
    cases = {"assign z = ~(a & b);": "unmapped",
             "\\$_AND_ _2_ (": "internal cell",
             "sg13g2_xor2_1 _2_ (": "not in the library"}
    for line, message in cases.items():
        with pytest.raises(MappingError, match=message):
            check_netlist(MAPPED.replace("assign z = y;", line), LIBRARY_CELLS, "mapped.v")
    renamed = MAPPED.replace("sg13g2_", "other_")
    with pytest.raises(MappingError, match="no sg13g2_ cell"):
        check_netlist(renamed, {"other_inv_1", "other_nand2_1"}, "mapped.v")


def test_stat_must_add_up():
    stat = "      3  20.1 cells\n        2   10.0   sg13g2_inv_1\n        1   10.1   sg13g2_nand2_1\n\n"
    assert read_stat(stat, "stat.txt") == {"sg13g2_inv_1": 2, "sg13g2_nand2_1": 1}
    with pytest.raises(MappingError, match="add up"):
        read_stat(stat.replace("      3 ", "      4 "), "stat.txt")
    with pytest.raises(MappingError, match="no cell count"):
        read_stat("nothing here\n", "stat.txt")
