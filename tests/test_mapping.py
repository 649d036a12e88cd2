import dataclasses
import subprocess
from pathlib import Path

import pytest
from test_liberty import SEQUENTIAL_HEADER, flip_flop, sequential_cells

from agedlib import mapping
from agedlib.kit import Kit, read_header
from agedlib.liberty import CellView, Pin, Storage, Table, TimingGroup, write_library
from agedlib.mapping import (DESIGN, REGISTERED, REGISTERED_SCRIPT, REGISTERED_TOP, TOP,
                             MappingError, check_log, check_netlist, check_registers,
                             library_cells, main, map_design, read_stat, read_with_opensta)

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


@pytest.fixture
def sequential_library(tmp_path):
    path = tmp_path / "lib" / "sg13g2_aged_sequential.lib"
    write_library(path, "sg13g2_aged_sequential", SEQUENTIAL_HEADER, "tt", sequential_cells(),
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
    assert main([str(library), "--out", str(tmp_path / "map")]) == 1
    captured = capsys.readouterr()
    output = captured.out
    assert f"{library}: OpenSTA reads 4 cells with no warning" in output
    assert f"{library}: {TOP}: " in output and " cells in " in output
    assert f"{library}: {REGISTERED_TOP}: skipped, the library holds no flip-flop" in output
    assert "no library given holds a flip-flop" in captured.err


def test_libraries_of_one_name_fail(library, tmp_path, capsys):
    other = tmp_path / "other" / library.name
    other.parent.mkdir()
    other.write_text(library.read_text())
    with pytest.raises(SystemExit):
        main([str(library), str(other), "--out", str(tmp_path / "map")])
    assert "would share a folder" in capsys.readouterr().err
    assert not (tmp_path / "map").exists()


def test_registered_needs_flip_flop(library, tmp_path):
    with pytest.raises(MappingError, match="holds no flip-flop"):
        map_design(library, REGISTERED, REGISTERED_TOP, tmp_path, REGISTERED_SCRIPT)
    assert not (tmp_path / "mapped.v").exists()


# registered design

def prove_registered(library, netlist):
    script = (f"read_verilog {REGISTERED}; rename {REGISTERED_TOP} gold; read_liberty {library}; "
              f"read_verilog {netlist}; rename {REGISTERED_TOP} gate; proc; hierarchy; flatten; "
              "async2sync; equiv_make gold gate equiv; hierarchy -top equiv; "
              "equiv_simple -seq 2; equiv_induct; equiv_status -assert")
    return subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                          timeout=300)


def test_registered_maps_onto_written_library(sequential_library, tmp_path):
    result = map_design(sequential_library, REGISTERED, REGISTERED_TOP, tmp_path / "map",
                        REGISTERED_SCRIPT)
    assert result.registers == {"sg13g2_dfrbpq_1": 18}
    assert result.cells["sg13g2_dfrbpq_1"] == 18
    assert set(result.cells) <= {view.name for view in sequential_cells()}
    assert "sg13g2_dlhq_1" not in result.cells
    proof = prove_registered(sequential_library, result.netlist)
    assert proof.returncode == 0, proof.stdout + proof.stderr

    # the proof must catch two registers that swap their data
    text = result.netlist.read_text()
    inputs = [line for line in text.splitlines() if line.strip().startswith(".D(")][:2]
    assert len(inputs) == 2 and all(text.count(line) == 1 for line in inputs)
    swapped = tmp_path / "swapped.v"
    swapped.write_text(text.replace(inputs[0], "@").replace(inputs[1], inputs[0])
                       .replace("@", inputs[1]))
    assert prove_registered(sequential_library, swapped).returncode != 0


def test_cli_maps_registered(sequential_library, library, tmp_path, capsys):
    assert main([str(sequential_library), str(library), "--out", str(tmp_path / "map")]) == 0
    output = capsys.readouterr().out
    assert f"{sequential_library}: OpenSTA reads 5 cells with no warning" in output
    assert f"{sequential_library}: {REGISTERED_TOP}: " in output
    assert ", 18 registers in " in output and "sg13g2_dfrbpq_1 18" in output
    assert f"{library}: {REGISTERED_TOP}: skipped" in output
    assert (tmp_path / "map" / sequential_library.stem / REGISTERED_TOP / "mapped.v").is_file()


def without_clear():
    cell = flip_flop()
    pins = [dataclasses.replace(pin, timing=[group for group in pin.timing
                                             if group.related_pin != "RESET_B"
                                             and group.timing_type not in ("recovery_rising",
                                                                           "removal_rising")])
            for pin in cell.pins if pin.name != "RESET_B"]
    return CellView("dff_without_clear", cell.area, pins,
                    storage=Storage("ff", attributes={"clocked_on": "CLK", "next_state": "D"}))


def test_flip_flop_without_clear_fails(tmp_path, capsys):
    views = [view for view in sequential_cells() if view.name != "sg13g2_dfrbpq_1"]
    path = tmp_path / "without_clear.lib"
    write_library(path, "sg13g2_aged_without_clear", SEQUENTIAL_HEADER, "tt",
                  views + [without_clear()], "agedlib mapping test")
    assert library_cells(path)["dff_without_clear"] == "ff"

    # dfflibmap stops in its legalisation rather than leave the registers as $_DFF_PN0_
    with pytest.raises(MappingError, match="cannot be legalized"):
        map_design(path, REGISTERED, REGISTERED_TOP, tmp_path / "map", REGISTERED_SCRIPT)
    assert main([str(path), "--out", str(tmp_path / "cli")]) == 1
    assert f"{path}: {REGISTERED_TOP}: FAIL" in capsys.readouterr().err


REGISTER_LOG = "  mapped 18 $_DFF_PN0_ cells to \\sg13g2_dfrbpq_1 cells.\n"
BEFORE = {"$_AND_": 20, "$_DFF_PN0_": 18}
NETLIST_CELLS = {"sg13g2_dfrbpq_1": 18, "sg13g2_inv_1": 40}
STORAGE = {"sg13g2_dfrbpq_1": "ff", "sg13g2_dlhq_1": "latch", "sg13g2_inv_1": None}


def test_register_check():
    assert check_registers(REGISTER_LOG, BEFORE, NETLIST_CELLS, STORAGE, "log") == {
        "sg13g2_dfrbpq_1": 18}
    split = ("  mapped 10 $_DFF_PN0_ cells to \\sg13g2_dfrbpq_1 cells.\n"
             "  mapped 8 $_DFF_PN1_ cells to \\sg13g2_dfrbpq_1 cells.\n")
    assert check_registers(split, {"$_DFF_PN0_": 10, "$_DFF_PN1_": 8}, NETLIST_CELLS, STORAGE,
                           "log") == {"sg13g2_dfrbpq_1": 18}

    cases = [("no register\n", BEFORE, NETLIST_CELLS, "mapped no register"),
             (REGISTER_LOG.replace("18", "17"), BEFORE, NETLIST_CELLS, "mapped 17 of the 18"),
             (REGISTER_LOG.replace("18", "19"), BEFORE, NETLIST_CELLS, "mapped 19 of the 18"),
             (REGISTER_LOG.replace("dfrbpq", "dlhq"), BEFORE, NETLIST_CELLS, "no ff"),
             (REGISTER_LOG.replace("dfrbpq_1", "inv_1"), BEFORE, NETLIST_CELLS, "no ff"),
             (REGISTER_LOG.replace("dfrbpq_1", "dfrbp_1"), BEFORE, NETLIST_CELLS, "no ff"),
             (REGISTER_LOG.replace("DFF_PN0", "DLATCH_P"), BEFORE, NETLIST_CELLS, "no latch"),
             (REGISTER_LOG, {"$_AND_": 20}, NETLIST_CELLS, "no register ahead"),
             (REGISTER_LOG, BEFORE, {"sg13g2_dfrbpq_1": 17}, "netlist holds"),
             (REGISTER_LOG, BEFORE, {"sg13g2_dfrbpq_1": 18, "sg13g2_dlhq_1": 1},
              "netlist holds")]
    for log, before, cells, message in cases:
        with pytest.raises(MappingError, match=message):
            check_registers(log, before, cells, STORAGE, "log")


def test_library_cells(sequential_library, tmp_path):
    assert library_cells(sequential_library) == {
        "sg13g2_inv_1": None, "sg13g2_nand2_1": None, "sg13g2_buf_1": None,
        "sg13g2_dfrbpq_1": "ff", "sg13g2_dlhq_1": "latch"}
    nameless = tmp_path / "nameless.lib"
    nameless.write_text("library (x) {\n  cell () {\n    area : 1;\n  }\n}\n")
    with pytest.raises(MappingError, match="no name"):
        library_cells(nameless)
    empty = tmp_path / "empty.lib"
    empty.write_text("library (x) {\n  time_unit : \"1ns\";\n}\n")
    with pytest.raises(MappingError, match="defines no cell"):
        library_cells(empty)
    twice = tmp_path / "twice.lib"
    twice.write_text(empty.read_text() * 2)
    with pytest.raises(MappingError, match="2 library groups"):
        library_cells(twice)


# OpenSTA

def test_opensta_reads_libraries(library, sequential_library, tmp_path):
    assert read_with_opensta(library, tmp_path / "combinational") == 4
    assert read_with_opensta(sequential_library, tmp_path / "sequential") == 5
    assert "cells 5" in (tmp_path / "sequential" / "opensta.log").read_text()


def test_opensta_warning_fails(sequential_library, tmp_path):
    text = sequential_library.read_text()
    assert 'related_pin : "A";' in text
    warned = tmp_path / "warned.lib"
    warned.write_text(text.replace('related_pin : "A";', 'related_pin : "NOPE";', 1))
    with pytest.raises(MappingError, match="NOPE not found"):
        read_with_opensta(warned, tmp_path / "sta")


def test_opensta_cell_count_must_agree(library, tmp_path, monkeypatch):
    cells = library_cells(library)
    monkeypatch.setattr(mapping, "library_cells", lambda liberty: {**cells, "sg13g2_xor2_1": None})
    with pytest.raises(MappingError, match="reads 4 cells .* which defines 5"):
        read_with_opensta(library, tmp_path)


def test_opensta_missing_or_garbled_library_fails(library, tmp_path):
    with pytest.raises(MappingError, match="does not exist"):
        read_with_opensta(tmp_path / "absent.lib", tmp_path)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(library.read_text()[:len(library.read_text()) // 2])
    with pytest.raises(MappingError, match="garbled.lib"):
        read_with_opensta(garbled, tmp_path)
    assert not (tmp_path / "opensta.log").exists()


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


def test_unmapped_register_fails():
    unmapped = MAPPED.replace("assign z = y;", "\\$_DFF_PN0_ _2_ (")
    with pytest.raises(MappingError, match="internal cell"):
        check_netlist(unmapped, LIBRARY_CELLS, "mapped.v")


def test_stat_must_add_up():
    stat = "      3  20.1 cells\n        2   10.0   sg13g2_inv_1\n        1   10.1   sg13g2_nand2_1\n\n"
    assert read_stat(stat, "stat.txt") == {"sg13g2_inv_1": 2, "sg13g2_nand2_1": 1}
    with pytest.raises(MappingError, match="add up"):
        read_stat(stat.replace("      3 ", "      4 "), "stat.txt")
    with pytest.raises(MappingError, match="no cell count"):
        read_stat("nothing here\n", "stat.txt")
