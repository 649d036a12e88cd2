import csv
import statistics
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .arcs import group_label
from .family import library_path, tables_of
from .sigmoid import DUTIES, compare, fit_sigmoid, fit_two_term, held, predict

UNSEEN = [0.05, 0.35, 0.65, 0.95]
MODELS = {("paper", "sc"): (fit_sigmoid, False), ("paper", "wc"): (fit_sigmoid, True),
          ("two_term", "sc"): (fit_two_term, False), ("two_term", "wc"): (fit_two_term, True)}
BASELINES = ("half", "fresh")
PAPER_FIGURES_PS = {"sc": 2.0, "wc": 4.0}


class StudyError(Exception):
    pass


def corner_name(duty):
    return f"tt_sp{round(duty * 100)}"


def load_family(fresh_library, build):
    """Tables of the fresh library and of every workload corner that the study reads, on the
    keys that the family holds."""
    members = {duty: tables_of(library_path(build, corner_name(duty)))
               for duty in DUTIES + UNSEEN}
    keys = set(members[0.5])
    for duty, tables in members.items():
        if set(tables) != keys:
            extra = sorted(set(tables) ^ keys)[0]
            raise StudyError(f"{corner_name(duty)} and {corner_name(0.5)} differ in table "
                             f"{'/'.join(extra)}")
    fresh_tables = tables_of(fresh_library)
    missing = sorted(keys - set(fresh_tables))
    if missing:
        raise StudyError(f"{fresh_library} lacks {'/'.join(missing[0])}")
    keys -= repeated_defaults(keys, [fresh_tables, *members.values()])
    return {key: fresh_tables[key] for key in keys}, members


def repeated_defaults(keys, libraries):
    """Default tables of single-state arcs, which repeat their state's table in every library,
    so that no entry is fitted and counted twice."""
    states = {}
    for key in keys:
        if key[4] != "default":
            states.setdefault(key[:4] + key[5:], []).append(key)
    repeated = set()
    for key in keys:
        if key[4] == "default" and len(states.get(key[:4] + key[5:], [])) == 1:
            state = states[key[:4] + key[5:]][0]
            if all(same_table(tables[key], tables[state]) for tables in libraries):
                repeated.add(key)
    return repeated


def same_table(first, second):
    return (first.index_1 == second.index_1 and first.index_2 == second.index_2
            and first.values == second.values)


@dataclass
class TableStudy:
    key: tuple
    fits: dict                    # (model, form) to Fit
    errors: dict                  # predictor to {duty: Comparison}

    @property
    def label(self):
        cell, pin, related, timing_type = self.key[:4]
        return group_label(cell, related, pin, timing_type)


def study_table(key, fresh, members):
    family = {duty: members[duty][key] for duty in DUTIES}
    fits = {name: fit(fresh, family, worst) for name, (fit, worst) in MODELS.items()}
    predictions = {name: {duty: predict(fitted, duty) for duty in UNSEEN}
                   for name, fitted in fits.items()}
    baselines = held(fresh, family)
    for name in BASELINES:
        predictions[name] = {duty: baselines[name] for duty in UNSEEN}
    errors = {name: {duty: compare(predicted[duty], members[duty][key], fresh)
                     for duty in UNSEEN} for name, predicted in predictions.items()}
    return TableStudy(key, fits, errors)


def run_study(fresh_library, build, workers=1):
    fresh, members = load_family(fresh_library, build)
    keys = sorted(fresh)
    arguments = [(key, fresh[key], {duty: {key: members[duty][key]} for duty in members})
                 for key in keys]
    if workers <= 1:
        return [study_table(*argument) for argument in arguments]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(study_table, *zip(*arguments)))


def entries(studies, predictor):
    """Every (study, duty, row, column, check) of one predictor."""
    for found in studies:
        for duty, comparison in found.errors[predictor].items():
            for row, line in enumerate(comparison.checks):
                for column, check in enumerate(line):
                    yield found, duty, row, column, check


def worst(studies, predictor):
    return max(entries(studies, predictor), key=lambda entry: abs(entry[4].error) / entry[4].bound)


def missed_arcs(studies):
    """Arcs whose model misses at an unseen duty cycle, by model and form, with the worst entry."""
    found = {}
    for name in MODELS:
        for study in studies:
            checks = [e for e in entries([study], name) if not e[4].passed]
            if checks:
                worst_entry = max(checks, key=lambda e: abs(e[4].error) / e[4].bound)
                previous = found.get((name, study.label))
                if previous is None or (abs(worst_entry[4].error) / worst_entry[4].bound
                                        > abs(previous[4].error) / previous[4].bound):
                    found[(name, study.label)] = worst_entry
    return found


def describe(entry):
    study, duty, row, column, check = entry
    table = study.fits[("paper", "sc")]
    return (f"{'/'.join(study.key)} at {table.index_1[row]:g} ns, {table.index_2[column]:g} pF, "
            f"duty {duty:g}: {check.error * 1000:+.2f} ps against {check.bound * 1000:.2f} ps")


def miss_rows(missed):
    return [(f"agedlib:sigmoid:{model}_{form}/{label}",
             f"the {model.replace('_', '-')} model with {'per-point' if form == 'sc' else 'worst-case'}"
             f" exponents misses {describe(entry)}, so the arc is left out of that model's output")
            for ((model, form), label), entry in sorted(missed.items())]


def write_outputs(studies, missed, folder):
    """Each model's fitted parameters for the arcs where it holds, and the rows of the rest."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for (model, form) in MODELS:
        with open(folder / f"{model}_{form}.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["cell", "pin", "related_pin", "timing_type", "when", "table", "slew_ns",
                             "load_pf", "fresh_ns", "shift_at_half_ns", "parameters"])
            for study in studies:
                if ((model, form), study.label) in missed:
                    continue
                fitted = study.fits[(model, form)]
                for row, line in enumerate(fitted.entries):
                    for column, entry in enumerate(line):
                        writer.writerow([*study.key, f"{fitted.index_1[row]:g}",
                                         f"{fitted.index_2[column]:g}", f"{entry.fresh:.6g}",
                                         f"{entry.half:.6g}", parameters(entry)])
    (folder / "misses.txt").write_text("".join(f"{key}  {reason}\n"
                                               for key, reason in miss_rows(missed)))


def parameters(entry):
    if hasattr(entry, "alpha"):
        return "unshifted" if entry.alpha is None else f"alpha={entry.alpha:.6g}"
    if entry.up_exponent is None:
        return "unshifted"
    return (f"a_up={entry.up_exponent:.6g} A_up={entry.up_amplitude:.6g} "
            f"a_down={entry.down_exponent:.6g} A_down={entry.down_amplitude:.6g}")


def predictor_name(name):
    if name in BASELINES:
        return "value at 0.5 held" if name == "half" else "fresh value"
    model, form = name
    return f"{'paper' if model == 'paper' else 'two-term'} {form}"


def summary_lines(studies):
    lines = []
    for name in list(MODELS) + list(BASELINES):
        entry = worst(studies, name)
        passed = all(e[4].passed for e in entries(studies, name))
        lines.append(f"{predictor_name(name):18s} worst {describe(entry)}, "
                     f"{'every entry within bound' if passed else 'misses'}")
    return lines


def median_share(checks):
    shares = [check.share for check in checks if check.share is not None]
    return f"{100 * statistics.median(shares):.1f} %" if shares else "no shift"


def beats(studies, name, duty):
    """Share of the entries at `duty` where a model's error is smaller than the held value's."""
    pairs = [(a[4], b[4]) for a, b in zip(entries(studies, name), entries(studies, "half"))
             if a[1] == duty]
    return sum(abs(model.error) < abs(constant.error) for model, constant in pairs) / len(pairs)


def duty_cycle_report(studies, missed, out, command, fresh_library, build):
    import math

    from .report import commit, histogram

    if not studies:
        raise StudyError("no table to report")
    predictors = list(MODELS) + list(BASELINES)
    lines = [f"Written by `{command}` on commit {commit()}, from the fresh library "
             f"`{fresh_library}` and the workload corners under `{build}/lib/`, characterised on "
             "its frozen index.", "",
             "# Duty-cycle model", "",
             "The shift of each delay and transition entry, aged less fresh, is fitted over the "
             "eleven workload corners from a signal probability of 0 to 1. The paper's model is "
             "`dD(DC) = dD(0.5) * tanh(x^alpha) / tanh(1)` with `x = DC / (1 - DC)`, from Workload "
             "Dependent Reliability Timing Analysis Flow, Section II.A, in the form of "
             "Activity-Aware Prediction of Critical Paths Aging in FDSOI Technologies, Section III.A. "
             "The two-term model adds a falling term, `A_up * tanh(x^a_up) / tanh(1) + A_down * "
             "tanh(x^-a_down) / tanh(1)`. Per-point (sc) exponents are fitted for each entry, and "
             "worst-case (wc) ones are those of the entry with the largest relative shift at 0.5, "
             "applied to its whole table. Each prediction is set against a direct characterisation "
             "at 0.05, 0.35, 0.65 and 0.95, which the fit never saw, and so are two predictions "
             "without a model, the value at 0.5 held at every duty cycle and the fresh value. "
             "The bound is 5 % of the direct value or 2 ps, whichever is larger.", "",
             f"Tables: {len(studies)}, arcs: {len({s.label for s in studies})}, entries at each "
             f"unseen duty cycle: {sum(1 for e in entries(studies, 'half') if e[1] == UNSEEN[0])}.",
             "", "## Worst errors", "",
             "| predictor | worst error | entries beyond the bound | the paper's figure |",
             "|---|---|---|---|"]
    for name in predictors:
        entry = worst(studies, name)
        beyond = sum(1 for e in entries(studies, name) if not e[4].passed)
        paper = f"{PAPER_FIGURES_PS[name[1]]:g} ps" if name in MODELS and name[0] == "paper" else ""
        lines.append(f"| {predictor_name(name)} | {describe(entry)} | {beyond} | {paper} |")
    lines += ["", "## By unseen duty cycle", "",
              "Worst error in ps, median error as a share of the direct shift, and the share of "
              "entries where the model's error is smaller than that of the value at 0.5 held.", "",
              "| duty cycle | " + " | ".join(predictor_name(n) for n in predictors) + " |",
              "|---|" + "---|" * len(predictors)]
    for duty in UNSEEN:
        cells = []
        for name in predictors:
            checks = [e[4] for e in entries(studies, name) if e[1] == duty]
            text = (f"{max(abs(c.error) for c in checks) * 1000:.2f} ps, "
                    f"{median_share(checks)}")
            if name in MODELS:
                text += f", beats held {100 * beats(studies, name, duty):.0f} %"
            cells.append(text)
        lines.append(f"| {duty:g} | " + " | ".join(cells) + " |")

    edges = [-math.inf, -10, -5, -2, -1, 0, 1, 2, 5, 10]
    lines += ["", "## Error histograms", "",
              "Predicted less direct value in ps, over the four unseen duty cycles.", ""]
    for name in predictors:
        lines += [f"{predictor_name(name)}:", "", "```",
                  histogram([e[4].error * 1000 for e in entries(studies, name)], edges, "ps"),
                  "```", ""]
    lines += ["Error as a share of the direct shift, where the direct shift is not zero.", ""]
    for name in predictors:
        shares = [100 * e[4].share for e in entries(studies, name) if e[4].share is not None]
        lines += [f"{predictor_name(name)}:", "", "```",
                  histogram(shares, [0, 5, 10, 25, 50, 100, 200], "%"), "```", ""]

    alphas = [entry.alpha for s in studies for line in s.fits[("paper", "sc")].entries
              for entry in line if entry.alpha is not None]
    ups = [entry.up_exponent for s in studies for line in s.fits[("two_term", "sc")].entries
           for entry in line if entry.up_exponent is not None]
    downs = [entry.down_exponent for s in studies for line in s.fits[("two_term", "sc")].entries
             for entry in line if entry.up_exponent is not None]
    lines += ["## Exponents", "", "Per-point exponents of every entry with a shift.", ""]
    for title, values, bins in (("paper alpha", alphas, [-math.inf, -1, -0.5, -0.2, 0, 0.2, 0.5, 1, 2]),
                                ("two-term a_up", ups, [0, 0.2, 0.5, 1, 2, 5, 10]),
                                ("two-term a_down", downs, [0, 0.2, 0.5, 1, 2, 5, 10])):
        if values:
            lines += [f"{title}, {len(values)} entries:", "", "```",
                      histogram(values, bins, ""), "```", ""]

    changing = [(s, row, column) for s in studies for row, column in
                s.fits[("paper", "sc")].sign_changing]
    lines += ["## Entries whose shift changes sign", "",
              f"{len(changing)} entries shift by more than 1 ps of each sign across the family. "
              "The paper's single term keeps the sign of the shift at 0.5.", ""]
    if changing:
        lines += ["| predictor | worst error on these entries |", "|---|---|"]
        wanted = {(id(s), row, column) for s, row, column in changing}
        for name in predictors:
            subset = [e for e in entries(studies, name) if (id(e[0]), e[2], e[3]) in wanted]
            entry = max(subset, key=lambda e: abs(e[4].error) / e[4].bound)
            lines.append(f"| {predictor_name(name)} | {describe(entry)} |")
        lines.append("")

    lines += ["## Arcs left out of a model's output", ""]
    if missed:
        lines += ["| row | reason |", "|---|---|"]
        lines += [f"| {key} | {reason} |" for key, reason in miss_rows(missed)]
    else:
        lines.append("None.")
    lines.append("")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
