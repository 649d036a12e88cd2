from pathlib import Path

from .liberty import TABLES, read_library


class FamilyError(Exception):
    pass


def tables_of(path, cells=None):
    """Every table of a library by cell, pin, related pin, timing type, when and kind; with
    `cells`, of those cells only."""
    if not Path(path).is_file():
        raise FamilyError(f"{path}: missing")
    found = {}
    for view in read_library(path):
        if cells is not None and view.name not in cells:
            continue
        for pin in view.pins:
            for group in pin.timing:
                for kind in TABLES:
                    table = getattr(group, kind)
                    if table is not None:
                        key = (view.name, pin.name, group.related_pin, group.timing_type,
                               group.when or "default", kind)
                        found[key] = table
    if not found:
        raise FamilyError(f"{path} holds no timing table")
    return found


def check_family(paths, cells=None):
    """Libraries of one family must hold the same tables on the same index, so that an entry of
    one ageing state pairs with the same entry of every other. Returns the tables by library.
    With `cells`, the family is those cells."""
    if len(paths) < 2:
        raise FamilyError(f"a family check needs two libraries or more, {len(paths)} given")
    libraries = {str(path): tables_of(path, cells) for path in paths}
    first, reference = next(iter(libraries.items()))
    for name, tables in libraries.items():
        for key in sorted(set(reference) ^ set(tables)):
            holder, lacking = (first, name) if key in reference else (name, first)
            raise FamilyError(f"{'/'.join(key)} is in {holder} and not in {lacking}")
        for key, table in tables.items():
            for axis in ("index_1", "index_2"):
                if getattr(table, axis) != getattr(reference[key], axis):
                    raise FamilyError(f"{'/'.join(key)} has {axis} {getattr(table, axis)} in {name} "
                                      f"and {getattr(reference[key], axis)} in {first}")
    return libraries


def library_path(build, corner):
    return Path(build) / "lib" / corner / f"sg13g2_aged_{corner}.lib"
