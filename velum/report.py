import csv
import math
import numbers
import os
import re
import shutil
import tempfile
import textwrap
import tomllib
from pathlib import Path

from . import worst
from .cells import check_design
from .design import DesignError, load_design


class ReportError(ValueError):
    pass


FIXED = ("number", "area_um2", "feasible", "reason", "failure")
PICK_FIELDS = ("value", "corner", "code", "margin")
# the code of a figure printed once a corner, which names its own code
ONE_VALUE = "-"


def code_text(code):
    return ONE_VALUE if code is None else str(code)
FIGURE_INCHES = (6.4, 4.0)
FIGURE_DPI = 100


def _number(value):
    """A number as CSV or TOML text: an int as is, a float by repr, which reads back exactly."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ReportError(f"{value!r} is not a number")
    if isinstance(value, numbers.Integral):
        return str(int(value))
    return repr(float(value))


def _failure(trial):
    # a bench that failed gives every one of its rows the same text, so each text is kept once
    texts = dict.fromkeys(pick.reason for pick in trial.picks.values() if pick.reason)
    return "; ".join(texts)


def _keys(trials):
    keys = sorted({key for trial in trials for key in trial.candidate})
    for trial in trials:
        missing = [key for key in keys if key not in trial.candidate]
        if missing:
            raise ReportError(f"trial {trial.number} has no value of {', '.join(missing)}")
    return keys


def write_csv(trials, settings, path):
    """Every trial on one line: its variables, area, verdict and the worst pick of each row."""
    names = [row["name"] for row in settings.rows]
    keys = _keys(trials)
    header = [*FIXED[:2], *keys, *FIXED[2:]] + [f"{name}_{field}" for name in names for field in PICK_FIELDS]
    lines = []
    for trial in trials:
        line = [str(trial.number), _number(trial.area_um2), *(_number(trial.candidate[key]) for key in keys),
                "yes" if trial.feasible else "no", trial.reason, _failure(trial)]
        for name in names:
            pick = trial.picks.get(name)
            if pick is None:
                line += [""] * len(PICK_FIELDS)
            else:
                line += [_number(pick.value), pick.corner, code_text(pick.code), _number(pick.margin)]
        lines.append(line)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(lines)
    return path


def _float(text, where):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None


def read_csv(path):
    """The trials of a CSV that write_csv wrote, each a dict; anything out of place is refused."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            table = list(csv.reader(stream, strict=True))
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot be read ({error})") from None
    except csv.Error as error:
        raise ReportError(f"{path}: not a CSV file ({error})") from None
    if not table:
        raise ReportError(f"{path}: empty, not even a header")

    header = table[0]
    missing = [name for name in FIXED if name not in header]
    if missing:
        raise ReportError(f"{path}: the header misses {', '.join(missing)}")
    if len(set(header)) != len(header):
        raise ReportError(f"{path}: the header repeats a column")
    keys = [name for name in header if "." in name]
    rows = []
    for name in header:
        if name in FIXED or name in keys:
            continue
        row, _, field = name.rpartition("_")
        if field not in PICK_FIELDS or not row:
            raise ReportError(f"{path}: unknown column {name}")
        if row not in rows:
            rows.append(row)
    for row in rows:
        absent = [f"{row}_{field}" for field in PICK_FIELDS if f"{row}_{field}" not in header]
        if absent:
            raise ReportError(f"{path}: row {row} has no column {', '.join(absent)}")

    trials = []
    for number, cells in enumerate(table[1:], 2):
        where = f"{path}, line {number}"
        if len(cells) != len(header):
            raise ReportError(f"{where}: {len(cells)} fields where the header has {len(header)}")
        record = dict(zip(header, cells))
        try:
            trial = int(record["number"])
        except ValueError:
            raise ReportError(f"{where}: trial number {record['number']!r} is not a whole number") from None
        if trial != len(trials):
            raise ReportError(f"{where}: trial {trial} where trial {len(trials)} was due")
        if record["feasible"] not in ("yes", "no"):
            raise ReportError(f"{where}: feasible is {record['feasible']!r}, not yes or no")
        feasible = record["feasible"] == "yes"
        if feasible == bool(record["reason"]):
            raise ReportError(f"{where}: feasible {record['feasible']} does not agree with the reason "
                              f"{record['reason']!r}")

        picks = {}
        for row in rows:
            found = [record[f"{row}_{field}"] for field in PICK_FIELDS]
            if not any(found):
                picks[row] = None
                continue
            if not all(found):
                raise ReportError(f"{where}: row {row} is only partly filled in")
            try:
                code = None if found[2] == ONE_VALUE else int(found[2])
            except ValueError:
                raise ReportError(f"{where}: code {found[2]!r} of row {row} is not a whole number") from None
            picks[row] = {"value": _float(found[0], where), "corner": found[1], "code": code,
                          "margin": _float(found[3], where)}
        if feasible and not all(picks.values()):
            raise ReportError(f"{where}: a feasible trial without the pick of every row")
        trials.append({"number": trial, "area_um2": _float(record["area_um2"], where), "feasible": feasible,
                       "reason": record["reason"], "failure": record["failure"],
                       "candidate": {key: _float(record[key], where) for key in keys}, "picks": picks})
    return trials


def worst_normalised_margin(trial, rows):
    """The least of margin / scale over the rows, minus infinity when a row has no pick."""
    margins = []
    for row in rows:
        pick = trial["picks"].get(row["name"])
        if pick is None or not math.isfinite(pick["margin"]):
            return -math.inf
        margins.append(pick["margin"] / worst.scale(row))
    return min(margins)


def plot(csv_path, png_path, settings):
    """Area against the worst normalised margin of every trial, written as a PNG; returns the count of each kind."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    trials = read_csv(csv_path)
    if not trials:
        raise ReportError(f"{csv_path}: no trial to plot")
    names = {row for trial in trials for row in trial["picks"]}
    absent = [row["name"] for row in settings.rows if row["name"] not in names]
    if absent:
        raise ReportError(f"{csv_path}: no column of the row {', '.join(absent)}")

    placed = {"feasible": [], "infeasible": [], "unbounded": []}
    unplaced = 0
    for trial in trials:
        margin = worst_normalised_margin(trial, settings.rows)
        if not math.isfinite(trial["area_um2"]):
            unplaced += 1
        elif not math.isfinite(margin):
            placed["unbounded"].append((margin, trial["area_um2"]))
        else:
            placed["feasible" if trial["feasible"] else "infeasible"].append((margin, trial["area_um2"]))

    # a trial without a finite margin is drawn on a line left of every finite one
    finite = [margin for kind in ("feasible", "infeasible") for margin, _ in placed[kind]]
    low, high = min(finite + [0.0]), max(finite + [0.0])
    span = (high - low) or 1.0
    edge = low - 0.1 * span

    figure = Figure(figsize=FIGURE_INCHES, dpi=FIGURE_DPI)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    styles = {"feasible": dict(marker="o", color="tab:green", label="feasible"),
              "infeasible": dict(marker="x", color="tab:red", label="infeasible"),
              "unbounded": dict(marker="<", color="tab:gray", label="no finite margin, drawn at the left edge")}
    counts = {}
    for kind, style in styles.items():
        points = placed[kind]
        label = f"{style['label']} ({len(points)})"
        counts[label] = len(points)
        margins = [edge if kind == "unbounded" else margin for margin, _ in points]
        axes.scatter(margins, [area for _, area in points], s=16, linewidths=1, marker=style["marker"],
                     color=style["color"], label=label)
    if unplaced:
        label = f"no area, not drawn ({unplaced})"
        counts[label] = unplaced
        axes.plot([], [], linestyle="none", label=label)

    best = min((trial for trial in trials if trial["feasible"] and math.isfinite(trial["area_um2"])),
               key=lambda trial: (trial["area_um2"], trial["number"]), default=None)
    if best is not None:
        axes.scatter([worst_normalised_margin(best, settings.rows)], [best["area_um2"]], s=120, marker="*",
                     facecolors="none", edgecolors="black", label=f"least feasible area, trial {best['number']}")

    axes.axvline(0, color="black", linewidth=0.8)
    if placed["unbounded"]:
        axes.axvline(edge, color="tab:gray", linewidth=0.8, linestyle=":")
    axes.set_xlim(edge - 0.05 * span, high + 0.05 * span)
    axes.set_xlabel("worst normalised margin (margin / limit)")
    axes.set_ylabel("area (um2)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()

    png_path = Path(png_path)
    png_path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path, metadata={"Software": None})
    return counts


def _text(value):
    """Plain text for a paragraph or cell of reStructuredText, with inline markup escaped."""
    text = " ".join(str(value).split())
    return re.sub(r"([\\`*_|\[\]<>:])", r"\\\1", text)


def _paragraph(text):
    return textwrap.fill(text, 100, break_long_words=False, break_on_hyphens=False).splitlines() + [""]


def _quantity(value, unit, form=".4g"):
    if not math.isfinite(value):
        return "none"
    return f"{value:{form}} {unit}".strip()


def _table(caption, header, lines):
    text = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for cells in [header, *lines]:
        text += [f"{'     - ' if index else '   * - '}{cell}".rstrip() for index, cell in enumerate(cells)]
    return text + [""]


def write_rst(result, settings, search_path, run_label, path, csv_name, png_name):
    """The search report as a chapter of the manual, beside its CSV of every trial and its plot."""
    trials = result.trials
    feasible = sum(1 for trial in trials if trial.feasible)
    lines = [f".. generated by velum-sizer size from {' '.join(str(search_path).split())}", "",
             "Search report", "=============", ""]
    lines += _paragraph(f"The search of ``{search_path}`` was run as {_text(run_label)}.")
    lines += _table("Run", ["Item", "Value"], [
        ["Engine", f"``{settings.engine}``"],
        ["Seed", settings.seed],
        ["Budget", f"{settings.budget} evaluations"],
        ["Corners", ", ".join(f"``{name}``" for name in settings.corners)],
        ["Trials", len(trials)],
        ["Feasible trials", feasible],
        ["Evaluations to the first feasible trial", result.first_feasible or "none"],
        ["Evaluations to the best trial", result.best_found or "none"],
    ])

    if result.best is not None:
        chosen, status = result.best, "best point"
        lines += ["Best point", "----------", ""]
        lines += _paragraph(f"Trial {chosen.number} meets every row with its guard band at every corner, with "
                            f"{_quantity(chosen.area_um2, 'um2', '.1f')} of device and resistor footprint.")
    else:
        chosen, status = result.least_violating, "infeasible trial"
        if chosen is None:
            raise ReportError("the search holds no trial to report")
        area = f"{chosen.area_um2:.1f} um2" if math.isfinite(chosen.area_um2) else "no area"
        lines += ["Least violating trial (infeasible)", "----------------------------------", ""]
        lines += _paragraph("No trial meets every row with its guard band. The trial that violates its rows least "
                            f"is trial {chosen.number}, with {area}. It is infeasible and is not a result of the "
                            "search.")
        lines += _paragraph(f"It was rejected as {_text(chosen.reason)}.")

    lines += _table(f"Variables of the {status}, trial {chosen.number}", ["Variable", "Value"],
                    [[f"``{key}``", _number(value)] for key, value in sorted(chosen.candidate.items())])

    table = []
    for row in settings.rows:
        name, unit = row["name"], row.get("unit", "")
        pick = chosen.picks.get(name)
        guard = _quantity(settings.guards[name], unit, "g")
        if pick is None:
            table.append([f"``{name}``", "not simulated", "", "", "", guard])
            continue
        value = _quantity(pick.value, unit)
        if pick.reason:
            value += f" ({_text(pick.reason)})"
        margin = _quantity(pick.margin, unit, ".3g") if math.isfinite(pick.margin) else "no margin"
        table.append([f"``{name}``", value, f"``{pick.corner}``", code_text(pick.code), margin, guard])
    lines += _table(f"Worst value of each row over corners and codes, {status}",
                    ["Row", "Worst value", "Corner", "Code", "Margin", "Guard band"], table)

    lines += ["Trials", "------", ""]
    lines += _paragraph("The plot sets the area of each trial against its worst normalised margin, the least over "
                        "the rows of the margin divided by the larger limit of the row. A feasible trial lies at or "
                        "right of zero. A trial without a finite margin is drawn at the left edge, and the legend "
                        "counts every kind.")
    lines += [f".. image:: {png_name}", "   :alt: area against the worst normalised margin of every trial", ""]
    lines += _paragraph("Every trial, with its variables, area, verdict and the worst value, corner, code and margin "
                        f"of each row, is listed in ``{csv_name}``.")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def _split(candidate):
    """The candidate by table, each value checked as a finite number."""
    tables = {}
    for key, value in candidate.items():
        table, dot, name = str(key).partition(".")
        if not dot or not re.fullmatch(r"[A-Za-z0-9_-]+", table) or not re.fullmatch(r"[A-Za-z0-9_-]+", name):
            raise ReportError(f"{key!r} is not table.key")
        text = _number(value)
        if not math.isfinite(float(value)):
            raise ReportError(f"{key} = {text} is not a finite number")
        tables.setdefault(table, {})[name] = text
    return tables


def best_point_toml(candidate, source=None):
    """A small TOML file of the candidate, one table of the design point each."""
    lines = [f"# generated by velum-sizer size from {source}", ""] if source else []
    for table, values in sorted(_split(candidate).items()):
        lines.append(f"[{table}]")
        lines += [f"{name} = {text}" for name, text in sorted(values.items())]
        lines.append("")
    return "\n".join(lines)


TABLE_LINE = re.compile(r"\s*(\[\[?)\s*([A-Za-z0-9_.-]+)\s*\]\]?\s*(#.*)?")
KEY_LINE = re.compile(r"(\s*)([A-Za-z0-9_-]+)(\s*=\s*)([^#\s]+)(\s*(?:#.*)?)")


def adopt(design_path, candidate, out_path=None):
    """Writes the candidate's values into the design point, changing only their own key = value lines."""
    design_path = Path(design_path)
    out_path = Path(out_path) if out_path else design_path
    tables = _split(candidate)
    try:
        text = design_path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{design_path}: cannot be read ({error})") from None

    lines = text.splitlines(keepends=True)
    table, changed = None, set()
    for index, line in enumerate(lines):
        body = line.rstrip("\r\n")
        heading = TABLE_LINE.fullmatch(body)
        if heading:
            # keys under an array of tables are never the design point's
            table = heading.group(2) if heading.group(1) == "[" else None
            continue
        match = KEY_LINE.fullmatch(body)
        if not match or table not in tables or match.group(2) not in tables[table]:
            continue
        indent, name, equals, _, comment = match.groups()
        lines[index] = f"{indent}{name}{equals}{tables[table][name]}{comment}" + line[len(body):]
        changed.add(f"{table}.{name}")
    absent = sorted(set(candidate) - changed)
    if absent:
        raise ReportError(f"{design_path}: no line holds {', '.join(absent)}")

    # the new text is checked before it replaces anything, so a refused candidate leaves every file as it was
    new = "".join(lines)
    try:
        expected = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{design_path}: {error}") from None
    for key, value in candidate.items():
        table, _, name = key.partition(".")
        expected[table][name] = value
    folder = out_path.resolve().parent
    folder.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(prefix=f".{out_path.name}.", dir=folder)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(new)
        shutil.copymode(design_path, scratch)
        try:
            point = load_design(scratch)
            check_design(point)
        except DesignError as error:
            raise ReportError(f"{design_path}: the candidate makes an invalid design point ({error})") from None
        if point != expected:
            raise ReportError(f"{design_path}: the rewritten file does not read back as the candidate")
        os.replace(scratch, out_path)
    except BaseException:
        Path(scratch).unlink(missing_ok=True)
        raise
    return out_path
