import os
from pathlib import Path

import pytest

from agedlib.kit import Kit, KitError, load_index, read_areas, read_header

CASES = Path(__file__).parent / "cases"


def test_kit_files(kit):
    assert kit.root == Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    assert kit.spice.name == "sg13g2_stdcell.spice"
    assert kit.lef.name == "sg13g2_stdcell.lef"
    assert kit.verilog.is_file()
    assert kit.spiceinit.is_file()
    assert kit.models_dir.is_dir()
    assert kit.liberty("tt").name == "sg13g2_stdcell_typ_1p20V_25C.lib"

    library, section = kit.model_lib("tt")
    assert library == kit.models_dir / "cornerMOSlv.lib" and library.is_absolute()
    assert section == "mos_tt"

    assert kit.env() == {"PDK_ROOT": os.environ["PDK_ROOT"], "PDK": "ihp-sg13g2",
                         "OMP_NUM_THREADS": "1"}


def test_kit_errors(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")
    with pytest.raises(KitError, match="missing"):
        Kit(root=tmp_path / "missing")
    with pytest.raises(KitError, match="nocorner"):
        Kit().liberty("nocorner")
    with pytest.raises(KitError, match="sg13g2_stdcell.spice"):
        Kit(root=tmp_path).spice


def test_kit_header(kit):
    header = read_header(kit.liberty("tt"))
    assert header.library == "sg13g2_stdcell_typ_1p20V_25C"
    assert (header.time_unit, header.voltage_unit, header.current_unit) == ("1ns", "1V", "1uA")
    assert header.capacitive_load_unit == (1, "pf")
    assert header.index_1 == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert header.index_2 == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert (header.variable_1, header.variable_2) == ("input_net_transition",
                                                      "total_output_net_capacitance")
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50
        assert getattr(header, f"output_threshold_pct_{edge}") == 50
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80
    assert header.slew_derate_from_library == 1
    assert (header.nom_process, header.nom_voltage, header.nom_temperature) == (1, 1.2, 25)
    assert header.default_max_transition == 2.5074

    # constraint templates
    constraint_index = [0.0186, 0.51636, 1.263, 2.5074]
    assert header.constraint_template == "CONSTRAINT_4x4"
    assert (header.constraint_variable_1, header.constraint_variable_2) == (
        "constrained_pin_transition", "related_pin_transition")
    assert header.constraint_index_1 == header.constraint_index_2 == constraint_index
    assert (header.mpw_template, header.mpw_variable_1) == ("mpw_CONSTRAINT_4x4",
                                                            "constrained_pin_transition")
    assert header.mpw_index_1 == constraint_index
    assert kit.header("tt") == header


def test_header_constraint_templates():
    header = read_header(CASES / "header_sequential.lib", sequential=True)
    assert header.constraint_template == "CONSTRAINT_4x4"
    assert header.constraint_index_1 == [0.02, 0.3, 0.9, 2]
    assert header.constraint_index_2 == [0.02, 0.4, 1, 2]
    assert (header.mpw_template, header.mpw_index_1) == ("mpw_CONSTRAINT_4x4", [0.03, 0.3, 0.9, 2])

    # a library written without sequential cells declares neither template
    header = read_header(CASES / "header_missing_constraint.lib")
    assert (header.constraint_template, header.constraint_index_1) == (None, None)
    assert header.mpw_template == "mpw_CONSTRAINT_4x4"
    assert read_header(CASES / "header_small.lib").mpw_template is None


def test_header_stops_at_first_cell():
    header = read_header(CASES / "header_small.lib")
    assert header.library == "header_small"
    assert header.index_2 == [0.001, 0.01, 0.05, 0.2]


@pytest.mark.parametrize("case, attribute", [
    ("header_missing_derate", "slew_derate_from_library"),
    ("header_missing_template", "lu_table_template"),
    ("header_garbled", "index_2"),
    ("header_bad_voltage", "nom_voltage"),
])
def test_header_errors(case, attribute):
    with pytest.raises(KitError, match=f"{case}.lib.*{attribute}"):
        read_header(CASES / f"{case}.lib")


@pytest.mark.parametrize("case, message", [
    ("header_missing_constraint", r"lu_table_template \(CONSTRAINT_4x4\) is missing"),
    ("header_missing_mpw", r"lu_table_template \(mpw_CONSTRAINT_4x4\) is missing"),
    ("header_small", r"lu_table_template \(CONSTRAINT_4x4\) is missing"),
    ("header_garbled_constraint", "index_2 of CONSTRAINT_4x4 '0.02, 0.4, 1 2' is not a list"),
    ("header_constraint_variable", "variable_2 is missing from CONSTRAINT_4x4"),
    ("header_mpw_two_axes", "mpw_CONSTRAINT_4x4 has variable_2 or index_2"),
])
def test_header_constraint_errors(case, message):
    with pytest.raises(KitError, match=f"{case}.lib: {message}"):
        read_header(CASES / f"{case}.lib", sequential=True)

    # a garbled template fails even where the templates are not required
    if "missing" not in message:
        with pytest.raises(KitError, match=f"{case}.lib: {message}"):
            read_header(CASES / f"{case}.lib")


def test_areas(kit):
    areas = read_areas(kit.lef)
    assert areas["sg13g2_a21oi_1"] == pytest.approx(9.072)
    assert "CatenaDesignType" not in areas
    with pytest.raises(KitError, match="unsized_cell"):
        read_areas(CASES / "macro_without_size.lef")


def test_load_index(kit):
    header = kit.header("tt")
    assert load_index(header, 1) == header.index_2
    assert load_index(header, 2) == [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]
    assert load_index(header, 8) == [0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4]
