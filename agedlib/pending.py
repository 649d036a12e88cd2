import argparse
import re
import sys
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

ACCURACY_CHECKS = {"arcs", "reference"}
ACCURACY_WORDS = ("median", "unseen", "paths", "replay", "delay", "slew")
TOOL = "tool:"
KEY = re.compile(r"[\w.*/+-]+:\w+(:[\w.*/+@~!&-]+)?")


class PendingError(Exception):
    pass


@dataclass
class Row:
    key: str
    reason: str
    source: str
    line: int

    @property
    def parts(self) -> list[str]:
        return self.key.split(":")

    def __str__(self):
        return f"{self.source}:{self.line}: {self.key}"


def read_rows(path) -> list[Row]:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PendingError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path} cannot be read: {error}") from None

    rows, seen = [], {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if not KEY.fullmatch(fields[0]):
            raise PendingError(f"{path}:{number}: '{fields[0]}' is not a key of the form "
                               "NAME:CHECK or NAME:CHECK:ITEM")
        if len(fields) < 2:
            raise PendingError(f"{path}:{number}: {fields[0]} has no reason")
        if fields[0] in seen:
            raise PendingError(f"{path}:{number}: {fields[0]} is already on line {seen[fields[0]]}")
        seen[fields[0]] = number
        rows.append(Row(fields[0], fields[1].strip(), str(path), number))
    return rows


def accuracy_check(row: Row) -> str | None:
    check = row.parts[1].lower()
    if check in ACCURACY_CHECKS:
        return f"its check is {check}"
    for word in ACCURACY_WORDS:
        if word in row.key.lower():
            return f"it names '{word}'"
    return None


def tool_item(row: Row) -> bool:
    """One item of the sign-off's arcs check that the command itself gets wrong, which stays
    open with a reason that starts with 'tool:' while a check of the project's stands in."""
    return row.reason.startswith(TOOL) and len(row.parts) == 3 and row.parts[1] == "arcs"


def covers(pending: Row, miss: Row) -> bool:
    wanted, given = pending.parts, miss.parts
    if len(wanted) > len(given):
        return False

    # a NAME:CHECK row covers every item of that check, and * stands in NAME and ITEM
    return all(fnmatchcase(item, pattern) for item, pattern in zip(given, wanted))


def problems(rows: list[Row], misses: list[Row], pending_path) -> list[str]:
    errors = [f"{row} names an accuracy check ({reason}), which may never stand on the list"
              for row in rows if (reason := accuracy_check(row)) and not tool_item(row)]
    for miss in misses:
        if reason := accuracy_check(miss):
            errors.append(f"{miss} names an accuracy check ({reason})")
        if not any(covers(row, miss) for row in rows):
            errors.append(f"{miss} is left out of the library but not on {pending_path}")
    return errors


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m agedlib.pending")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("check", help="check the list of unmet figures")
    command.add_argument("pending", type=Path)
    command.add_argument("--misses", type=Path, help="rows of cells and arcs left out of a library")
    arguments = parser.parse_args(argv)

    try:
        rows = read_rows(arguments.pending)
        misses = read_rows(arguments.misses) if arguments.misses else []
    except PendingError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    width = max((len(row.key) for row in rows), default=0)
    for row in rows:
        print(f"{row.key:{width}s}  {row.reason}")

    errors = problems(rows, misses, arguments.pending)
    for error in errors:
        print(f"FAIL {error}", file=sys.stderr)
    if errors:
        return 1
    listed = f", and the {len(misses)} rows of {arguments.misses} are on it" if arguments.misses else ""
    print(f"PASS {len(rows)} rows on {arguments.pending}{listed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
