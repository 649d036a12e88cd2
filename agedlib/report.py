import csv
import json
import math
import statistics
import subprocess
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
ENABLE_FIELDS = ("state", "slew_ns", "load_pf", "table_ps", "hold_20ns_ps", "hold_1us_ps",
                 "drained_ps")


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


def kit_errors(reference_csv):
    rows = read_rows(reference_csv, ("cell", "arc", "table", "own_ps", "kit_ps"),
                     ("own_ps", "kit_ps"))
    return [(row["cell"], row["arc"], row["table"], row["own_ps"], row["kit_ps"],
             100 * abs(row["own_ps"] - row["kit_ps"]) / max(abs(row["kit_ps"]), 1e-3))
            for row in rows]


def arc_errors(report_json):
    """Delay and slew items of the sign-off's arcs check, with the table's error in % and ps.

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
                      100 * error / max(abs(nearest), 1e-3)))
    if not found:
        raise ReportError(f"{path}: the arcs check has no delay or slew item")
    return report, found


def three_state_lines(releases_csv, enables_csv):
    releases = read_rows(releases_csv, RELEASE_FIELDS, RELEASE_FIELDS[2:])
    enables = read_rows(enables_csv, ENABLE_FIELDS, ENABLE_FIELDS[1:])
    missed = [r for r in releases if r["error_ps"] > r["bound_ps"]]
    worst = max(releases, key=lambda r: r["error_ps"] / r["bound_ps"])
    lines = ["## Three-state outputs", "",
             "The enable tables hold the enable after a bus hand-over in which the next driver "
             "holds the output at the other rail for 1 ns. The node between the series output "
             "devices keeps draining while the bus holds the output, so a longer hold gives a "
             "slower enable. The enable after 20 ns and 1 us of hold, and from the operating "
             "point of the disabled driver (drained), stands beside the table at the smallest and "
             "the largest slew and the smallest load, as the margin that a user may add.", "",
             "| state | slew (ns) | load (pF) | table (ps) | 20 ns hold (ps) | 1 us hold (ps) | "
             "drained (ps) |", "|---|---|---|---|---|---|---|"]
    for row in enables:
        lines.append(f"| {row['state']} | {row['slew_ns']:g} | {row['load_pf']:g} | "
                     f"{row['table_ps']:.2f} | {row['hold_20ns_ps']:.2f} | "
                     f"{row['hold_1us_ps']:.2f} | {row['drained_ps']:.2f} |")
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
             "| corner | items | failed | worst item error |", "|---|---|---|---|"]
    for corner, entries in sorted(by_corner.items()):
        worst = max(entries, key=lambda entry: entry[6])
        lines.append(f"| {corner} | {len(entries)} | {sum(1 for e in entries if e[1] != 'pass')} | "
                     f"{worst[6]:.2f} % ({worst[0]}) |")
    return lines + [""]


def fresh_report(report_json, reference_csv, out, command, releases_csv, enables_csv):
    report, every = arc_errors(report_json)
    arcs = [entry for entry in every if entry[0].split("/")[1] == "tt"]
    if not arcs:
        raise ReportError(f"{report_json}: the arcs check has no delay or slew item at tt")
    kit = kit_errors(reference_csv)
    three_state = three_state_lines(releases_csv, enables_csv)
    median = report.get("figures", {}).get("kit_median_error_tt_plain_pct")
    if median is None:
        raise ReportError(f"{report_json}: no kit_median_error_tt_plain_pct figure")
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
             f"| delay and slew items re-simulated | {len(arcs)} | |",
             f"| items failed | {sum(1 for a in arcs if a[1] != 'pass')} | 0 |",
             f"| worst item error | {max(a[6] for a in arcs):.2f} % ({max(arcs, key=lambda a: a[6])[0]}) | 5 % or 2 ps |",
             ""]
    if abs(own_median - median) > 0.01:
        raise ReportError(f"median of the csv rows {own_median:.3f} % differs from the "
                          f"report's {median:.3f} %")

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
              "| item | table | ngspice | error |", "|---|---|---|---|"]
    for name, status, table, low, high, error, percent in sorted(arcs, key=lambda a: -a[6])[:10]:
        spread = f"{low:.2f}" if high - low < 0.005 else f"{low:.2f} to {high:.2f}"
        lines.append(f"| {name} | {table:.2f} ps | {spread} ps | {percent:.2f} % |")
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
    from .family import check_family

    libraries = check_family([fresh_library, *aged_libraries])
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
