import csv
import itertools
import json
import math
import statistics
import subprocess
from dataclasses import dataclass
from pathlib import Path

BAR_WIDTH = 40


class ReportError(Exception):
    pass


def histogram(values, edges, unit="%", top=None):
    """Fixed-width text bars, one per bin [edge, next edge).

    With `top` the last bin closes at it, [last edge, top], and a value above it fails.
    Without, the last bin is open.
    """
    if not values:
        raise ReportError("no values to draw")
    if top is not None and top <= edges[-1]:
        raise ReportError(f"top {top} does not lie above the last edge {edges[-1]}")
    counts = [0] * len(edges)
    for value in values:
        if top is not None and value > top:
            raise ReportError(f"value {value} lies above the last bin's top {top}")
        for k in range(len(edges) - 1, -1, -1):
            if value >= edges[k]:
                counts[k] += 1
                break
        else:
            raise ReportError(f"value {value} lies below the first bin {edges[0]}")
    widest = max(counts)
    suffix = f" {unit}" if unit else ""
    labels = []
    for k in range(len(counts)):
        if k + 1 < len(edges):
            labels.append(f"[{edges[k]:g}, {edges[k + 1]:g}){suffix}")
        elif top is not None:
            labels.append(f"[{edges[k]:g}, {top:g}]{suffix}")
        else:
            labels.append(f"[{edges[k]:g}, inf){suffix}")
    width = max(len(label) for label in labels)
    lines = []
    for label, count in zip(labels, counts):
        bar = "#" * round(BAR_WIDTH * count / widest) if count else ""
        lines.append(f"{label:>{width}} | {bar:<{BAR_WIDTH}} {count}")
    return "\n".join(lines)


def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                               text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
        return found.stdout.strip() + (" with uncommitted changes" if dirty else "")
    except OSError as error:
        raise ReportError(f"cannot run git to name the commit: {error}") from None
    except subprocess.CalledProcessError as error:
        raise ReportError(f"git cannot name the commit: {error.stderr.strip()}") from None


RELEASE_FIELDS = ("group", "table", "slew_ns", "table_ps", "resimulated_ps", "error_ps", "bound_ps",
                  "half_supply_ps", "current_fall_ps")
ENABLE_FIELDS = ("state", "slew_ns", "load_pf", "table_ps", "hold_1ns_ps", "hold_20ns_ps",
                 "hold_1us_ps")


def read_rows(path, fields, numeric):
    """Rows of a CSV with every named column present, and those of `numeric` as numbers."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    rows = []
    with path.open() as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not set(fields) <= set(reader.fieldnames):
            raise ReportError(f"{path}: columns {reader.fieldnames} lack {list(fields)}")
        for number, row in enumerate(reader, 2):
            try:
                rows.append({name: float(row[name]) if name in numeric else row[name]
                             for name in fields})
            except (TypeError, ValueError):
                raise ReportError(f"{path}:{number}: unreadable row {row}") from None
    if not rows:
        raise ReportError(f"{path}: no rows")
    return rows


def kit_errors(reference_csv, constraints=False):
    """Entries of the delay and slew tables, or with `constraints` of the constraint tables,
    with their relative error against the kit's."""
    rows = read_rows(reference_csv, ("cell", "arc", "table", "own_ps", "kit_ps"),
                     ("own_ps", "kit_ps"))
    return [(row["cell"], row["arc"], row["table"], row["own_ps"], row["kit_ps"],
             100 * abs(row["own_ps"] - row["kit_ps"]) / max(abs(row["kit_ps"]), 1e-3))
            for row in rows if row["table"].endswith("_constraint") == constraints]


def arc_errors(report_json):
    """Delay and slew items of the sign-off's arcs check, with the table's error in % and ps
    and the reason of the row on the list of unmet figures that keeps a failed item open.

    Where ngspice gives a range over side states, the error is the distance to the range.
    """
    path = Path(report_json)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    report = json.loads(path.read_text())
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReportError(f"{path}: no arcs check") from None
    found = []
    for item in items:
        # names read cell/corner/kind/arc/edge, and only the delay and slew kinds carry figures
        name = item.get("name", "")
        parts = name.split("/")
        if len(parts) < 3:
            raise ReportError(f"{path}: item '{name}' is not named cell/corner/kind")
        if parts[2] not in ("delay", "slew"):
            continue
        if "table_ps" not in item or "ngspice_ps" not in item:
            raise ReportError(f"{path}: {parts[2]} item {name} lacks table_ps or ngspice_ps")
        table, runs = item["table_ps"], item["ngspice_ps"] or []
        if len(runs) != 2:
            raise ReportError(f"{path}: item {name} has no ngspice range")
        low, high = min(runs), max(runs)
        nearest = low if table < low else high if table > high else table
        error = abs(table - nearest)
        found.append((item["name"], item["status"], table, low, high, error,
                      100 * error / max(abs(nearest), 1e-3), item.get("pending")))
    if not found:
        raise ReportError(f"{path}: the arcs check has no delay or slew item")
    return report, found


def three_state_lines(releases_csv, enables_csv):
    releases = read_rows(releases_csv, RELEASE_FIELDS, RELEASE_FIELDS[2:])
    enables = read_rows(enables_csv, ENABLE_FIELDS, ENABLE_FIELDS[1:])
    missed = [r for r in releases if r["error_ps"] > r["bound_ps"]]
    worst = max(releases, key=lambda r: r["error_ps"] / r["bound_ps"])
    lines = ["## Three-state outputs", "",
             "The enable tables start from the operating point of the disabled driver with the "
             "output held at the other rail. After a bus hand-over the node between the series "
             "output devices is still charged, so the enable is faster the shorter the next "
             "driver held the output. The enable after 1 ns, 20 ns and 1 us of bus hold stands "
             "beside the table at the smallest and the largest slew and the smallest load, as a "
             "figure for hold checks.", "",
             "| state | slew (ns) | load (pF) | table (ps) | 1 ns hold (ps) | 20 ns hold (ps) | "
             "1 us hold (ps) |", "|---|---|---|---|---|---|---|"]
    for row in enables:
        lines.append(f"| {row['state']} | {row['slew_ns']:g} | {row['load_pf']:g} | "
                     f"{row['table_ps']:.2f} | {row['hold_1ns_ps']:.2f} | "
                     f"{row['hold_20ns_ps']:.2f} | {row['hold_1us_ps']:.2f} |")
    lines += ["",
              "The release tables hold the delay from the enable input's threshold to the moment "
              "the driver current falls to 10 % of its value before the edge, with the output "
              "tied to the opposite rail as the next driver holds it, and the transition tables "
              "hold the same delay. Each table is re-simulated in a deck of one instance and one "
              "slew at the smallest and the largest grid slew and at the midpoint of the last "
              "interval. The delay with the output held at half the supply and the fall time of "
              "the driver current from 80 % to 20 % are figures, not checks.", "",
              "| figure | value | limit |", "|---|---|---|",
              f"| release entries re-simulated | {len(releases)} | |",
              f"| entries beyond the bound | {len(missed)} | 0 |",
              f"| worst entry | {worst['error_ps']:.2f} ps against {worst['bound_ps']:.2f} ps "
              f"({worst['group']} {worst['table']} at {worst['slew_ns']:g} ns) | 5 % or 2 ps |", "",
              "| group | table | slew (ns) | table (ps) | re-simulated (ps) | error (ps) | "
              "bound (ps) | half supply (ps) | current fall (ps) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in releases:
        if row["table"].startswith("cell_"):
            lines.append(f"| {row['group']} | {row['table']} | {row['slew_ns']:g} | "
                         f"{row['table_ps']:.2f} | {row['resimulated_ps']:.2f} | "
                         f"{row['error_ps']:.2f} | {row['bound_ps']:.2f} | "
                         f"{row['half_supply_ps']:.2f} | {row['current_fall_ps']:.2f} |")
    lines += ["", "The transition rows equal the delay rows and are left out of the table above.",
              ""]
    return lines


def aged_corner_lines(every):
    """Worst re-simulated entry of each corner other than tt, from the sign-off's items."""
    by_corner = {}
    for entry in every:
        corner = entry[0].split("/")[1]
        if corner != "tt":
            by_corner.setdefault(corner, []).append(entry)
    if not by_corner:
        return []
    lines = ["## Aged corners against ngspice", "",
             "The sign-off re-simulates the aged libraries on the aged netlists in the same way.", "",
             "| corner | items | failed | failed and listed | worst item error |",
             "|---|---|---|---|---|"]
    for corner, entries in sorted(by_corner.items()):
        worst = max(entries, key=lambda entry: entry[6])
        failed = [e for e in entries if e[1] != "pass"]
        lines.append(f"| {corner} | {len(entries)} | {len(failed)} | "
                     f"{sum(1 for e in failed if e[7])} | {worst[6]:.2f} % ({worst[0]}) |")
    return lines + [""]


def fresh_report(report_json, reference_csv, out, command, releases_csv, enables_csv):
    report, every = arc_errors(report_json)
    arcs = [entry for entry in every if entry[0].split("/")[1] == "tt"]
    if not arcs:
        raise ReportError(f"{report_json}: the arcs check has no delay or slew item at tt")
    kit = kit_errors(reference_csv)
    checks = kit_errors(reference_csv, constraints=True)
    three_state = three_state_lines(releases_csv, enables_csv)
    figures = {}
    for key in ("kit_median_error_tt_plain_pct", "kit_median_error_tt_constraints_pct"):
        figures[key] = report.get("figures", {}).get(key)
        if figures[key] is None and (checks or key.endswith("plain_pct")):
            raise ReportError(f"{report_json}: no {key} figure")
    median = figures["kit_median_error_tt_plain_pct"]
    own_median = statistics.median(row[5] for row in kit)
    for key in ("version", "verdict"):
        if key not in report:
            raise ReportError(f"{report_json}: no {key}")

    lines = [f"Written by `{command}` on commit {commit()}, from the sign-off's report.json "
             f"(signoff {report['version']}, verdict {report['verdict']}) "
             "and models/reference.tt.csv of the same run, and from the release and enable "
             "figures of the library build that the sign-off judged.", "",
             "# Fresh tt library against the kit and ngspice", "",
             "The sign-off compares every delay and slew entry of the written `tt` library that "
             "lies inside the kit's own index with the kit's table of the same arc, and "
             "re-simulates one grid point and one point between grid points of every delay and "
             "slew table in ngspice. Both sets are read back here.", "",
             "| figure | value | limit |", "|---|---|---|",
             f"| kit median error, plain netlists | {median:.2f} % | 25 % |",
             f"| entries compared with the kit | {len(kit)} | |",
             *([f"| kit median error of the constraint tables, not judged by the sign-off | "
                f"{figures['kit_median_error_tt_constraints_pct']:.2f} % over {len(checks)} "
                "entries | |"] if checks else []),
             f"| delay and slew items re-simulated | {len(arcs)} | |",
             f"| items failed | {sum(1 for a in arcs if a[1] != 'pass')} | 0 |",
             f"| failed items on the list of unmet figures | "
             f"{sum(1 for a in arcs if a[1] != 'pass' and a[7])} | |",
             f"| worst item error | {max(a[6] for a in arcs):.2f} % ({max(arcs, key=lambda a: a[6])[0]}) | 5 % or 2 ps |",
             ""]
    if abs(own_median - median) > 0.01:
        raise ReportError(f"median of the csv rows {own_median:.3f} % differs from the "
                          f"report's {median:.3f} %")
    if checks:
        own_checks = statistics.median(row[5] for row in checks)
        stated = figures["kit_median_error_tt_constraints_pct"]
        if abs(own_checks - stated) > 0.01:
            raise ReportError(f"median of the csv constraint rows {own_checks:.3f} % differs from "
                              f"the report's {stated:.3f} %")

    lines += ["## Error against the kit's tables", "",
              "Relative difference of each entry from the kit's value, by cell.", "",
              "| cell | entries | median | largest |", "|---|---|---|---|"]
    for cell in sorted({row[0] for row in kit}):
        errors = [row[5] for row in kit if row[0] == cell]
        lines.append(f"| {cell} | {len(errors)} | {statistics.median(errors):.2f} % | "
                     f"{max(errors):.1f} % |")
    lines += ["", "```", histogram([row[5] for row in kit], [0, 1, 2, 5, 10, 25, 50]), "```", ""]

    lines += ["## Error against ngspice", "",
              "Distance of each re-simulated table entry from the ngspice result (from the "
              "range over side states, for a group without `when`).", "",
              "```", histogram([a[6] for a in arcs], [0, 0.5, 1, 2, 3, 4, 5]), "```", "",
              "| item | table | ngspice | error | on the list of unmet figures |",
              "|---|---|---|---|---|"]
    for name, status, table, low, high, error, percent, listed in sorted(arcs,
                                                                         key=lambda a: -a[6])[:10]:
        spread = f"{low:.2f}" if high - low < 0.005 else f"{low:.2f} to {high:.2f}"
        lines.append(f"| {name} | {table:.2f} ps | {spread} ps | {percent:.2f} % | "
                     f"{'yes' if listed else ''} |")
    lines.append("")
    lines += aged_corner_lines(every)
    lines += three_state
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return median


def markdown_table(rows):
    return ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])] + \
        ["| " + " | ".join(str(v) for v in row) + " |" for row in rows[1:]]


def stress_report(results, out, command):
    from .stress import NEAR, device_table

    if not results:
        raise ReportError("no cell to report")
    first = results[0]
    corner, vdd, temp, limit = first.corner, first.vdd, first.temp, first.limit
    if any(r.corner != corner or r.vdd != vdd or r.temp != temp for r in results):
        raise ReportError("the cells of one report must share a corner")
    devices = [d for r in results for d in r.devices]
    readings = sum(len(d.readings) for d in devices)
    disagreements = [(r, d, g) for r in results for d, g in r.disagreements()]
    near = [(r, d, g) for r in results for d, g in r.near_limit()]
    closest = min(((r, d.device, g) for r in results for d in r.devices for g in d.readings),
                  key=lambda x: abs(x[2].overdrive - limit))

    def reading_row(result, device, reading):
        return (result.cell.name, device.name, f"{device.kind}MOS", reading.case.label,
                f"{reading.gate:.4f}", f"{reading.drain:.4f}", f"{reading.source:.4f}",
                f"{reading.overdrive:.4f}", "stressed" if reading.stressed else "unstressed",
                "stressed" if reading.switch else "unstressed", f"{reading.probability:.4g}")

    reading_head = ("cell", "device", "type", "vector", "gate (V)", "drain (V)", "source (V)",
                    "gate to channel (V)", "operating point", "switch level", "probability")
    lines = [f"Written by `{command}` on commit {commit()}, from the operating-point decks that it "
             f"ran at `{corner}` (under build/stress/{corner}/).", "",
             "# Device stress at signal probability 0.5", "",
             f"Every input of each cell has a signal probability of 0.5, independent of the others, "
             f"and a three-state output that a vector disables is held at 0 and at 1 by a source, "
             f"with a bus-high probability of 0.5. A device is stressed in a vector when its gate "
             f"to channel voltage in its conducting direction, read from the DC operating point at "
             f"`{corner}` ({vdd:g} V, {temp:g} C), exceeds half the supply ({limit:g} V). Its duty cycle is the "
             f"summed probability of the vectors that stress it. The switch-level duty cycle counts "
             f"the vectors where the gate is on and a channel net is at the device's own rail.", "",
             "| figure | value |", "|---|---|",
             f"| supply | {vdd:g} V |",
             f"| temperature | {temp:g} C |",
             f"| stress limit, gate to channel | {limit:g} V |",
             f"| cells | {len(results)} |",
             f"| devices | {len(devices)} ({sum(d.device.kind == 'n' for d in devices)} nMOS, "
             f"{sum(d.device.kind == 'p' for d in devices)} pMOS) |",
             f"| device readings (device, vector and bus value) | {readings} |",
             f"| readings where the switch-level rule disagrees | {len(disagreements)} |",
             f"| readings within {NEAR * vdd:g} V of the limit | {len(near)} |",
             f"| devices whose duty cycle differs from the switch-level one | "
             f"{sum(abs(d.duty - d.switch_duty) > 1e-12 for d in devices)} |", ""]

    lines += ["## Disagreements with the switch-level rule", ""]
    if disagreements:
        lines += markdown_table([reading_head] + [reading_row(*x) for x in disagreements]) + [""]
    else:
        lines += ["None.", ""]

    lines += ["## Readings near the limit", ""]
    if near:
        lines += [f"Readings whose gate to channel voltage lies within {NEAR * vdd:g} V "
                  f"(a tenth of the supply) of the limit:", ""]
        lines += markdown_table([reading_head] + [reading_row(*x) for x in near]) + [""]
    else:
        r, d, g = closest
        lines += [f"No reading lies within {NEAR * vdd:g} V (a tenth of the supply) of the limit. "
                  f"The closest is {d.name} of {r.cell.name} at {g.case.label}, "
                  f"{g.overdrive:.4f} V from gate to channel, a margin of "
                  f"{limit - g.overdrive:.4f} V (limit minus reading).", ""]

    lines += ["## Duty cycles by device type", "",
              "Devices by duty cycle, in bins closed below and open above, the last closed at 1.", ""]
    for kind in ("n", "p"):
        duties = [d.duty for d in devices if d.device.kind == kind]
        if duties:
            lines += [f"{kind}MOS, {len(duties)} devices:", "", "```",
                      histogram(duties, [k / 10 for k in range(10)], unit="", top=1),
                      "```", ""]

    lines += ["## Devices", ""]
    for result in results:
        rows = device_table(result)
        rows[0] = ("device", "type", "gate", "channel", "duty cycle", "switch-level",
                   "stressed in")
        lines += [f"### {result.cell.name}", "", f"Deck `{result.deck.name}`.", ""]
        lines += markdown_table(rows) + [""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))


def device_sweep_report(rows, traps, corner, out, command):
    from .devsweep import MOBILITY_LIMIT_PCT, THRESHOLD_LIMIT_MV, TYPES, VDS, WEAK_BELOW

    if not rows:
        raise ReportError("no device sweep rows to report")
    missed = [row for row in rows if not row.passed]
    worst_threshold = max(rows, key=lambda row: abs(row.threshold_error))
    worst_mobility = max(rows, key=lambda row: abs(row.mobility_error))
    lines = [f"Written by `{command}` on commit {commit()}, from the device sweeps that it ran at "
             f"`{corner}` with the trap table {traps.path}.", "",
             "# Device sweep of the BTI shift", "",
             "Each device type is placed as the reference inverter's own device and aged along the "
             "library's path, its duty cycle and type into the shift and the resulting `dvt` and "
             "`fuo` into the aged device wrapper. Its gate is swept at a drain voltage of "
             f"{VDS * 1000:g} mV twice. The threshold shift is measured by maximum-transconductance "
             "extrapolation with `fuo` forced to 1, and the mobility factor as the ratio of aged to "
             f"fresh drain current {WEAK_BELOW * 1000:g} mV below the fresh threshold with `dvt` "
             "forced to 0. The set values are computed from the trap rows of the type placed, "
             f"q / Cox * (dN_IT + dN_OT) and 1 / (1 + alpha * dN_IT). The trap table is "
             f"illustrative ({traps.source}).", "",
             "| figure | value | limit |", "|---|---|---|",
             f"| rows (type and duty cycle) | {len(rows)} | |",
             f"| rows beyond a limit | {len(missed)} | 0 |",
             f"| worst threshold error | {worst_threshold.threshold_error:+.3f} mV "
             f"({TYPES[worst_threshold.kind]} at {worst_threshold.duty:.1f}) | "
             f"{THRESHOLD_LIMIT_MV:g} mV |",
             f"| worst mobility error | {worst_mobility.mobility_error:+.4f} % "
             f"({TYPES[worst_mobility.kind]} at {worst_mobility.duty:.1f}) | "
             f"{MOBILITY_LIMIT_PCT:g} % |", "",
             "## Threshold error", "",
             "Measured less set threshold shift, both types, in mV.", "",
             "```", histogram([row.threshold_error for row in rows],
                              [-math.inf, -THRESHOLD_LIMIT_MV, -0.5, -0.25, 0, 0.25, 0.5,
                               THRESHOLD_LIMIT_MV], "mV"), "```", "",
             "## Mobility error", "",
             "Measured less set mobility factor, in percent of the set factor.", "",
             "```", histogram([row.mobility_error for row in rows],
                              [-math.inf, -MOBILITY_LIMIT_PCT, -0.25, -0.1, 0, 0.1, 0.25,
                               MOBILITY_LIMIT_PCT], "%"), "```", "",
             "## Rows", "",
             "| type | duty cycle | set shift (mV) | measured (mV) | error (mV) | set mobility | "
             "measured | error (%) |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {TYPES[row.kind]} | {row.duty:.1f} | {row.expected_dvt * 1000:.3f} | "
                     f"{row.measured_dvt * 1000:.3f} | {row.threshold_error:+.3f} | "
                     f"{row.expected_fuo:.5f} | {row.measured_fuo:.5f} | "
                     f"{row.mobility_error:+.4f} |")
    lines.append("")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))


NEAR_ZERO_NS = 0.01


def delay_changes(fresh_tables, aged_tables):
    """Relative change in percent of every delay entry, of the state groups of an arc or of its
    default group where it has none, as (key, slew, load, fresh, aged, change)."""
    stated = {key[:4] for key in fresh_tables if key[4] != "default"}
    found = []
    for key, table in fresh_tables.items():
        if not key[5].startswith("cell_") or (key[4] == "default" and key[:4] in stated):
            continue
        aged = aged_tables[key]
        for i, slew in enumerate(table.index_1):
            for j, load in enumerate(table.index_2):
                before, after = table.values[i][j], aged.values[i][j]
                if before == 0:
                    raise ReportError(f"{'/'.join(key)} has a zero delay at {slew:g} ns and "
                                      f"{load:g} pF, whose change has no share")
                found.append((key, slew, load, before, after, 100 * (after - before) / abs(before)))
    if not found:
        raise ReportError("no delay entry to compare")
    return found


def change_lines(found):
    changes = [entry[5] for entry in found]
    lowest, highest = min(found, key=lambda e: e[5]), max(found, key=lambda e: e[5])

    def where(entry):
        key, slew, load = entry[:3]
        return f"{key[0]} {key[2]} to {key[1]} {key[3]} {key[4]} {key[5]} at {slew:g} ns, {load:g} pF"

    absolute = [1000 * (entry[4] - entry[3]) for entry in found]
    near_zero = sum(1 for entry in found if abs(entry[3]) < NEAR_ZERO_NS)
    lines = ["| figure | value |", "|---|---|",
             f"| entries | {len(found)} |",
             f"| median change | {statistics.median(changes):+.2f} % |",
             f"| smallest change | {lowest[5]:+.2f} % ({where(lowest)}) |",
             f"| largest change | {highest[5]:+.2f} % ({where(highest)}) |",
             f"| entries whose fresh delay lies within {NEAR_ZERO_NS * 1000:g} ps of zero, where "
             f"the share means little | {near_zero} |",
             f"| change in ps, median, smallest and largest | {statistics.median(absolute):+.2f}, "
             f"{min(absolute):+.2f}, {max(absolute):+.2f} |",
             f"| entries whose delay improves | {sum(c < 0 for c in changes)} "
             f"({100 * sum(c < 0 for c in changes) / len(changes):.1f} %) |", "",
             "```", histogram(changes, [-math.inf, -10, -5, -2, 0, 2, 5, 10, 20, 50]), "```", ""]
    return lines


def ageing_report(fresh_library, aged_libraries, out, command):
    from .family import check_family, tables_of

    # the second set is not aged at every corner yet, so the family is the cells of every aged
    # library
    cells = set.intersection(*({key[0] for key in tables_of(path)} for path in aged_libraries))
    libraries = check_family([fresh_library, *aged_libraries], cells)
    fresh = libraries[str(fresh_library)]
    lines = [f"Written by `{command}` on commit {commit()}, from the libraries "
             + ", ".join(f"`{path}`" for path in [fresh_library, *aged_libraries])
             + " of the same build.", "",
             "# Ageing impact on the first set", "",
             "Every delay entry of an aged library is set against the same entry of the fresh "
             "library, on the index that both share, as a change relative to the fresh delay. "
             "An arc with `when` states is counted once for each state and its default group is "
             "left out, and a three-state arc counts its one edge in each state. The change over "
             "all 49 or more slew-load points is set beside the change at the one point of the "
             "smallest slew and the smallest load, which is where a single operating point would "
             "be taken.", ""]
    for path in aged_libraries:
        found = delay_changes(fresh, libraries[str(path)])
        corner = Path(path).parent.name
        smallest = [entry for entry in found
                    if entry[1] == fresh[entry[0]].index_1[0] and entry[2] == fresh[entry[0]].index_2[0]]
        lines += [f"## {corner}", "", "All entries:", ""] + change_lines(found)
        lines += ["At the smallest slew and load alone:", ""] + change_lines(smallest)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))


# hot-carrier report

HOT_CORNER = "tt_sp50_a10"
WORKLOAD_CORNER = "tt_sp50"
STUDY_CORNER = "tt"
STUDY_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1")
CHARGE_FLOOR = 0.01           # of the cell's largest charge at the reference point
SHIFT_COLUMNS = ("cell", "device", "type", "duty", "dvt_mv")
HOT_SHIFT_COLUMNS = SHIFT_COLUMNS + ("hc_damage_c_per_um", "hc_traps_cm2", "fuo")
POINT_COLUMNS = ("cell", "device", "type", "event", "slew_ns", "load_pf", "charge_c_per_um",
                 "reference")
HOT_PART_EDGES = [0, 1, 2, 5, 10, 20, 50]                    # mV
FAMILY_CHANGE_EDGES = [-math.inf, -1, 0, 0.5, 1, 2, 5, 10, 20]  # %
RATIO_EDGES = [0, 0.1, 0.2, 0.5, 0.8, 1, 1.25, 2, 5, 10, 20]


def extremes(items, key):
    """Least and largest item by key, the first one met on a tie."""
    items = list(items)
    if not items:
        raise ReportError("nothing to pick the least and largest of")
    return min(items, key=key), max(items, key=key)


def read_shifts(path, columns):
    """Rows of a corner's shifts.csv by cell and device."""
    text = ("cell", "device", "type")
    found = {}
    for number, row in enumerate(read_rows(path, columns, [c for c in columns if c not in text]),
                                 2):
        for column in columns:
            if column not in text and not math.isfinite(row[column]):
                raise ReportError(f"{path}:{number}: {column} is {row[column]}")
        key = (row["cell"], row["device"])
        if key in found:
            raise ReportError(f"{path}:{number}: {key[0]} {key[1]} stands twice")
        found[key] = row
    return found


@dataclass
class HotShift:
    cell: str
    device: str
    kind: str
    duty: float
    damage: float                 # C/um
    traps: float                  # cm^-2
    workload_mv: float
    aged_mv: float

    @property
    def hot_mv(self):
        return self.aged_mv - self.workload_mv

    @property
    def share(self):
        return 100 * self.hot_mv / self.aged_mv if self.aged_mv else 0.0


def hot_carrier_shifts(aged_csv, workload_csv, cells):
    """Every device of the cells at the hot-carrier corner beside the same device at its
    workload corner, which must hold the same devices at the same duty cycles."""
    aged = read_shifts(aged_csv, HOT_SHIFT_COLUMNS)
    workload = read_shifts(workload_csv, SHIFT_COLUMNS)
    rows = []
    for cell in cells:
        devices = [key for key in aged if key[0] == cell]
        if not devices:
            raise ReportError(f"{aged_csv}: no device of {cell}")
        others = {key for key in workload if key[0] == cell}
        for key in sorted(others ^ set(devices)):
            holder, lacking = (aged_csv, workload_csv) if key in aged else (workload_csv, aged_csv)
            raise ReportError(f"{key[0]} {key[1]} is in {holder} and not in {lacking}")
        for key in devices:
            after, before = aged[key], workload[key]
            if after["type"] != before["type"] or abs(after["duty"] - before["duty"]) > 1e-9:
                raise ReportError(f"{key[0]} {key[1]} is {after['type']} at duty cycle "
                                  f"{after['duty']:g} in {aged_csv} and {before['type']} at "
                                  f"{before['duty']:g} in {workload_csv}")
            if after["hc_damage_c_per_um"] < 0 or after["hc_traps_cm2"] < 0:
                raise ReportError(f"{aged_csv}: {key[0]} {key[1]} has a negative damage or trap "
                                  "density")
            rows.append(HotShift(cell, key[1], after["type"], after["duty"],
                                 after["hc_damage_c_per_um"], after["hc_traps_cm2"],
                                 before["dvt_mv"], after["dvt_mv"]))
    return rows


def hot_shift_lines(rows):
    largest = extremes(rows, lambda r: r.aged_mv)[1]
    least_part, largest_part = extremes(rows, lambda r: r.hot_mv)
    lines = ["| figure | value |", "|---|---|",
             f"| devices | {len(rows)} |",
             f"| largest shift at {HOT_CORNER} | {largest.aged_mv:.2f} mV ({largest.cell} "
             f"{largest.device}, {largest.workload_mv:.2f} mV at {WORKLOAD_CORNER}) |",
             f"| largest hot-carrier part | {largest_part.hot_mv:.2f} mV ({largest_part.cell} "
             f"{largest_part.device}, {largest_part.share:.1f} % of its shift) |",
             f"| least hot-carrier part | {least_part.hot_mv:.2f} mV ({least_part.cell} "
             f"{least_part.device}) |"]
    for kind in ("nMOS", "pMOS"):
        parts = [row for row in rows if row.kind == kind]
        if parts:
            lines.append(f"| {kind} hot-carrier part, median | "
                         f"{statistics.median(r.hot_mv for r in parts):.2f} mV "
                         f"({statistics.median(r.share for r in parts):.1f} % of the shift) |")
    lines += ["", "Hot-carrier part of the shift, in mV:", "", "```",
              histogram([row.hot_mv for row in rows], HOT_PART_EDGES, "mV"), "```", "",
              "| cell | device | type | duty cycle | damage (C/um) | hot-carrier traps (cm^-2) | "
              f"shift at {WORKLOAD_CORNER} (mV) | shift at {HOT_CORNER} (mV) | "
              "hot-carrier part (mV) | share |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.cell} | {row.device} | {row.kind} | {row.duty:.4g} | "
                     f"{row.damage:.4g} | {row.traps:.4g} | {row.workload_mv:.2f} | "
                     f"{row.aged_mv:.2f} | {row.hot_mv:.2f} | {row.share:.1f} % |")
    return lines + [""]


def family_changes(build, workload, corners):
    """Delay changes of every corner's library against the workload corner's, on one index."""
    from .family import check_family, library_path

    base = library_path(build, workload)
    paths = {corner: library_path(build, corner) for corner in corners}
    libraries = check_family([base, *paths.values()])
    return {corner: delay_changes(libraries[str(base)], libraries[str(path)])
            for corner, path in paths.items()}


def unchanged(found):
    return sum(1 for entry in found if entry[4] == entry[3])


def family_lines(changes, toggles):
    """Summary and histogram of each corner's delay changes, and the exact-zero figure of the
    corners at toggle rate 0, which must hold the workload corner's tables."""
    def where(entry):
        key, slew, load = entry[:3]
        return f"{key[0]} {key[2]} to {key[1]} {key[4]} {key[5]} at {slew:g} ns, {load:g} pF"

    lines = ["| corner | toggle rate | entries | unchanged | median | smallest | largest |",
             "|---|---|---|---|---|---|---|"]
    for corner, found in changes.items():
        lowest, highest = extremes(found, lambda e: e[5])
        lines.append(f"| {corner} | {toggles[corner]:g} | {len(found)} | {unchanged(found)} | "
                     f"{statistics.median(e[5] for e in found):+.2f} % | {lowest[5]:+.2f} % | "
                     f"{highest[5]:+.2f} % ({where(highest)}) |")
    lines.append("")
    for corner, found in changes.items():
        if toggles[corner] == 0:
            difference = max(abs(entry[4] - entry[3]) for entry in found)
            lines += [f"At {corner}, toggle rate 0, {unchanged(found)} of {len(found)} entries "
                      f"equal those of {WORKLOAD_CORNER} exactly, and the largest difference is "
                      f"{1000 * difference:g} ps.", ""]
    for corner, found in changes.items():
        lines += [f"### {corner}", "", "```",
                  histogram([entry[5] for entry in found], FAMILY_CHANGE_EDGES), "```", ""]
    return lines


@dataclass
class PointStudy:
    cell: str
    slews: list                   # ns
    loads: list                   # pF
    reference: tuple              # (slew position, load position)
    charges: dict                 # (device, type, event) to C/um by slew and load position


def read_operating_points(path):
    """Charges of every device and event of each cell at every grid point, from the
    operating-point study's CSV, by cell. The grid must be complete and hold exactly one
    reference point."""
    rows = read_rows(path, POINT_COLUMNS, ("slew_ns", "load_pf", "charge_c_per_um", "reference"))
    cells = {}
    for number, row in enumerate(rows, 2):
        if not math.isfinite(row["charge_c_per_um"]) or row["charge_c_per_um"] < 0:
            raise ReportError(f"{path}:{number}: charge {row['charge_c_per_um']} is not a "
                              "charge")
        if row["reference"] not in (0, 1):
            raise ReportError(f"{path}:{number}: reference {row['reference']:g} is neither 0 nor 1")
        cells.setdefault(row["cell"], []).append(row)
    studies = []
    for cell, found in cells.items():
        slews = sorted({row["slew_ns"] for row in found})
        loads = sorted({row["load_pf"] for row in found})
        marked = {(row["slew_ns"], row["load_pf"]) for row in found if row["reference"]}
        if len(marked) != 1:
            raise ReportError(f"{path}: {cell} has {len(marked)} reference points, not one")
        [(slew, load)] = marked
        charges = {}
        for row in found:
            key = (row["device"], row["type"], row["event"])
            grid = charges.setdefault(key, [[None] * len(loads) for _ in slews])
            i, j = slews.index(row["slew_ns"]), loads.index(row["load_pf"])
            if grid[i][j] is not None:
                raise ReportError(f"{path}: {cell} {' '.join(key)} stands twice at "
                                  f"{row['slew_ns']:g} ns, {row['load_pf']:g} pF")
            if bool(row["reference"]) != ((row["slew_ns"], row["load_pf"]) == (slew, load)):
                raise ReportError(f"{path}: {cell} {' '.join(key)} at {row['slew_ns']:g} ns, "
                                  f"{row['load_pf']:g} pF disagrees on the reference point")
            grid[i][j] = row["charge_c_per_um"]
        for key, grid in charges.items():
            for i, j in itertools.product(range(len(slews)), range(len(loads))):
                if grid[i][j] is None:
                    raise ReportError(f"{path}: {cell} {' '.join(key)} has no charge at "
                                      f"{slews[i]:g} ns, {loads[j]:g} pF")
        studies.append(PointStudy(cell, slews, loads, (slews.index(slew), loads.index(load)),
                                  charges))
    return studies


def charge_ratios(study, floor=CHARGE_FLOOR):
    """Charge of every device and event at every grid point over its charge at the reference
    point, and apart those whose reference charge lies below `floor` of the cell's largest."""
    i0, j0 = study.reference
    largest = max(grid[i0][j0] for grid in study.charges.values())
    if largest <= 0:
        raise ReportError(f"{study.cell}: no device carries charge at the reference point")
    divided, apart = {}, {}
    for key, grid in study.charges.items():
        if grid[i0][j0] < floor * largest:
            apart[key] = grid
        else:
            divided[key] = [[value / grid[i0][j0] for value in row] for row in grid]
    return divided, apart


def device_totals(study):
    """Each device's charge summed over its events at every grid point, by device and type."""
    totals = {}
    for (device, kind, _), grid in study.charges.items():
        total = totals.setdefault((device, kind), [[0.0] * len(study.loads) for _ in study.slews])
        for i, row in enumerate(grid):
            for j, value in enumerate(row):
                total[i][j] += value
    return totals


def device_gains(study, floor=CHARGE_FLOOR):
    """Each device's charge summed over its events, at every grid point over that at the
    reference point, the damage gain at equal event rates. A device whose summed reference
    charge lies below `floor` of the cell's largest is left out."""
    totals = {key + ("",): grid for key, grid in device_totals(study).items()}
    ratios, _ = charge_ratios(PointStudy(study.cell, study.slews, study.loads, study.reference,
                                         totals), floor)
    return {key[:2]: grid for key, grid in ratios.items()}


def grid_extremes(study, grid):
    """Least and largest value of a grid, with the slew and load where each lies."""
    points = [(grid[i][j], study.slews[i], study.loads[j])
              for i in range(len(study.slews)) for j in range(len(study.loads))]
    return extremes(points, lambda point: point[0])


def gain_leaders(studies, floor=CHARGE_FLOOR):
    """The device that gains most along the slowest slew and along the largest load through
    the reference point, over all cells, as (ratio, cell, device, type, slew, load, summed
    reference charge, its share of the cell's largest)."""
    slow, heavy = [], []
    for study in studies:
        i0, j0 = study.reference
        totals = device_totals(study)
        largest = max(grid[i0][j0] for grid in totals.values())
        for (device, kind), grid in device_gains(study, floor).items():
            charge = totals[(device, kind)][i0][j0]
            slow.append((grid[-1][j0], study.cell, device, kind, study.slews[-1], study.loads[j0],
                         charge, charge / largest))
            heavy.append((grid[i0][-1], study.cell, device, kind, study.slews[i0],
                          study.loads[-1], charge, charge / largest))
    if not slow:
        raise ReportError("no device above the charge floor")
    return max(slow, key=lambda x: x[0]), max(heavy, key=lambda x: x[0])


def leader_text(leader):
    ratio, cell, device, kind, _, _, charge, share = leader
    return (f"{device} of {cell} ({kind}) gains most, to {ratio:.3g} times its charge at the "
            f"reference point summed over its events, which is {charge * 1e15:.4g} fC/um "
            f"({100 * share:.3g} % of the cell's largest device there)")


def operating_point_lines(studies, floor=CHARGE_FLOOR):
    every = []
    lines = []
    slow, heavy = gain_leaders(studies, floor)
    lines += [f"At the slowest slew ({slow[4]:g} ns) and the reference load ({slow[5]:g} pF), "
              f"{leader_text(slow)}. At the largest load ({heavy[5]:g} pF) and the reference "
              f"slew ({heavy[4]:g} ns), {leader_text(heavy)}.", ""]
    for study in studies:
        i0, j0 = study.reference
        divided, apart = charge_ratios(study, floor)
        gains = device_gains(study, floor)
        lines += [f"### {study.cell}", "",
                  f"Reference point {study.slews[i0]:g} ns and {study.loads[j0]:g} pF, grid "
                  f"{len(study.slews)} by {len(study.loads)} from {study.slews[0]:g} to "
                  f"{study.slews[-1]:g} ns and from {study.loads[0]:g} to {study.loads[-1]:g} pF.",
                  "", "Each device's charge summed over its events, against the reference point:",
                  "", "| device | type | slowest slew | largest load | both largest | least | "
                  "largest |", "|---|---|---|---|---|---|---|"]
        for (device, kind), grid in gains.items():
            least, most = grid_extremes(study, grid)
            lines.append(f"| {device} | {kind} | {grid[-1][j0]:.3g} | {grid[i0][-1]:.3g} | "
                         f"{grid[-1][-1]:.3g} | {least[0]:.3g} ({least[1]:g} ns, {least[2]:g} pF) "
                         f"| {most[0]:.3g} ({most[1]:g} ns, {most[2]:g} pF) |")
        lines += ["", "Each device and event, the ratio at the four corners of the grid (slew "
                  "then load, s for the smallest and L for the largest) and its least and largest "
                  "over the grid:", "",
                  "| device | type | event | reference (fC/um) | s s | s L | L s | L L | least | "
                  "largest |", "|---|---|---|---|---|---|---|---|---|---|"]
        for (device, kind, event), grid in divided.items():
            least, most = grid_extremes(study, grid)
            every += [value for row in grid for value in row]
            lines.append(f"| {device} | {kind} | {event} | "
                         f"{study.charges[(device, kind, event)][i0][j0] * 1e15:.4g} | "
                         f"{grid[0][0]:.3g} | {grid[0][-1]:.3g} | {grid[-1][0]:.3g} | "
                         f"{grid[-1][-1]:.3g} | {least[0]:.3g} ({least[1]:g} ns, {least[2]:g} pF) "
                         f"| {most[0]:.3g} ({most[1]:g} ns, {most[2]:g} pF) |")
        lines.append("")
        if apart:
            lines += [f"Below the floor of {100 * floor:g} % of the cell's largest reference "
                      "charge, and not divided:", "",
                      "| device | type | event | reference (fC/um) | largest over the grid "
                      "(fC/um) |", "|---|---|---|---|---|"]
            for (device, kind, event), grid in apart.items():
                most = grid_extremes(study, grid)[1]
                where = f"{most[1]:g} ns, {most[2]:g} pF" if most[0] else "every point"
                lines.append(f"| {device} | {kind} | {event} | {grid[i0][j0] * 1e15:.4g} | "
                             f"{most[0] * 1e15:.4g} ({where}) |")
            lines.append("")
    return lines + ["### Every ratio", "",
                    f"The ratios of every device and event above the floor, {len(every)} "
                    "in all:", "", "```", histogram(every, RATIO_EDGES, unit=""), "```", ""]


def run_operating_points(kit, names, workers, build, table):
    """Charge of every device and event of each cell at every point of its grid, one deck for
    each cell and point, written to build/hotcarrier/tt/operating_points.csv."""
    from .hotcarrier import event_charges, plan_events, reference_point
    from .kit import load_index
    from .logic import drive
    from .netlist import read_cell
    from .runner import run_jobs

    corner = kit.corner(STUDY_CORNER)
    header = kit.header(corner.base)
    inverter = read_cell(kit.spice, "sg13g2_inv_1")
    plans = []
    for name in names:
        cell = read_cell(kit.spice, name)
        reference = reference_point(kit, corner, cell, table)
        loads = load_index(header, drive(cell, inverter))
        for i, slew in enumerate(header.index_1, 1):
            for j, load in enumerate(loads, 1):
                plan = plan_events(kit, corner, name, build, slew, load, label=f"_s{i}_l{j}")
                plans.append((plan, (slew, load) == reference))
    folder = Path(build) / "hotcarrier" / corner.name
    results = run_jobs([plan.job for plan, _ in plans], workers, folder / "operating_points", kit,
                       "operating points")
    rows = []
    for plan, reference in plans:
        for entry in event_charges(plan, results[plan.job.key]):
            for event, charge in zip(plan.events, entry.charges):
                rows.append([plan.cell.name, entry.device.name, f"{entry.device.kind}MOS",
                             event.label, f"{plan.slew:.9g}", f"{plan.load:.9g}", f"{charge:.6g}",
                             int(reference)])
    path = folder / "operating_points.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(POINT_COLUMNS)
        writer.writerows(rows)
    return path


def hotcarrier_report(shifts, changes, toggles, studies, sources, out, command):
    """Writes the report, then fails if a corner at toggle rate 0 differs from the workload
    corner, so that the figure stands in the report."""
    lines = [f"Written by `{command}` on commit {commit()}, from {sources}.", "",
             "# Hot-carrier stress of the first set", "",
             f"A hot-carrier corner adds to each device's bias-temperature traps the interface "
             f"traps of its hot-carrier damage, the charge that it carries with more than half the "
             f"supply across its channel in every event of its cell, times the event's rate, over "
             f"the lifetime. The shift of every device at {HOT_CORNER} stands beside its shift at "
             f"{WORKLOAD_CORNER}, the same signal probability without switching, so the "
             f"difference is the hot-carrier part. Damage is in C per um of device width, and "
             f"the trap coefficients are the illustrative ones of the hot-carrier table.", "",
             f"## Device shift at {HOT_CORNER}", ""]
    lines += hot_shift_lines(shifts)
    lines += [f"## Delay change against {WORKLOAD_CORNER}", "",
              f"Every delay entry of each library of the hotcarrier family against the same entry "
              f"of {WORKLOAD_CORNER}, as a change relative to the {WORKLOAD_CORNER} delay, on the "
              "index that they share. An arc with `when` states is counted once for each state and "
              "its default group is left out.", ""]
    lines += family_lines(changes, toggles)
    lines += ["## Operating point", "",
              f"The event charges are taken at one reference point of each cell. Here the charge "
              f"of every device in every event of {' and '.join(s.cell for s in studies)} is "
              f"simulated at every point of the cell's own slew-load grid on the fresh cell at "
              f"{STUDY_CORNER}, one deck for each point, and set against its value at the "
              f"reference point. An event whose reference charge lies below "
              f"{100 * CHARGE_FLOOR:g} % of the cell's largest is listed apart and not divided.",
              ""]
    lines += operating_point_lines(studies)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    for corner, found in changes.items():
        if toggles[corner] == 0 and unchanged(found) != len(found):
            raise ReportError(f"{corner} is at toggle rate 0, yet {len(found) - unchanged(found)} "
                              f"of its {len(found)} delay entries differ from {WORKLOAD_CORNER}")
