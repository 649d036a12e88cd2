from agedlib.liberty import CellView, Pin, Table, TimingGroup, write_library

KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def inverter_library(path, header, slews, loads, value):
    """A library of one sg13g2_inv_1 whose every table holds value(kind, i, j)."""
    tables = {kind: Table(slews, loads, [[value(kind, i, j) for j in range(len(loads))]
                                         for i in range(len(slews))])
              for kind in KINDS}
    cell = CellView("sg13g2_inv_1", 5.4432, [
        Pin("A", "input", capacitance=0.003),
        Pin("Y", "output", function="!A", timing=[TimingGroup("A", "negative_unate", **tables)])])
    path.parent.mkdir(parents=True, exist_ok=True)
    write_library(path, "sg13g2_aged_x", header, "tt", [cell], "tests")
    return path
