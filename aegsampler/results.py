"""Results tables from a signoff run: python3 -m aegsampler.results VALUES.csv [--readme README.md]
[--macro | --pair], or the pair's grid: python3 -m aegsampler.results --grid RUN."""

import csv
import sys
import tomllib
from pathlib import Path

from .measure import MeasurementError

CORNERS = ("typical", "slow", "fast")
CONFIGS = ("signoff/aegsampler.limits.toml", "signoff/aegsampler.toml")


def rows_of(configs=CONFIGS, root=Path(".")):
    rows = []
    for name in configs:
        with open(root / name, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


# signoff labels a netlist schematic when any block in it is one; a run whose blocks all come from
# their layouts, Magic's extraction or the project's own (configured), is the extracted blocks
VIEWS = {"schematic": "schematic", "extracted": "extracted blocks", "pex": "extracted blocks",
         "configured": "extracted blocks"}


def read_values(path):
    """(row, where, value) records and, for each row, the views its figures came from."""
    views = {}
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: not a signoff values table")
        values = []
        for line, record in enumerate(reader, start=2):
            try:
                values.append((record["row"], record["where"], float(record["value"])))
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}, line {line}: value {record['value']!r} is not a number")
            if not record["netlist"]:
                raise MeasurementError(f"{path}, line {line}: no netlist named for row {record['row']}")
            views.setdefault(record["row"], set()).add(VIEWS.get(record["netlist"], record["netlist"]))
    return values, views


def extracted_cells(netlists):
    """Cells whose netlist in a signoff run's netlists folder is a Magic extraction."""
    netlists = Path(netlists)
    if not netlists.is_dir():
        raise MeasurementError(f"{netlists}: no netlists folder")
    cells = []
    for path in sorted(netlists.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            continue
        with open(path) as handle:
            first = handle.readline()
        if "extracted" in first.lower():
            cells.append(path.name.removesuffix(".spice"))
    return cells


def schematic_cells(netlists):
    """Cells that a signoff run's netlists folder holds as schematics."""
    netlists = Path(netlists)
    if not netlists.is_dir():
        raise MeasurementError(f"{netlists}: no netlists folder")
    return sorted(path.name.removesuffix(".schematic.spice") for path in netlists.glob("*.schematic.spice"))


def worst(values, sense):
    """The worst of the values: the largest against a max, the smallest against a min."""
    if not values:
        return None
    return max(values) if sense == "max" else min(values)


def limit_words(row):
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}"
    if "max" in row:
        return f"at most {row['max']}"
    if "min" in row:
        return f"at least {row['min']}"
    return "printed"


def meets(row, value):
    """Whether a figure meets its row. A negative figure under a lone positive max is held by its
    magnitude, as signoff holds it (model_thd prints model less transistors, signed)."""
    if "min" not in row and row.get("max", 0) > 0 and value < 0:
        return -value <= row["max"]
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def worst_of_row(row, values):
    """The figure that is judged: outside the bounds first, then the one nearest a bound."""
    if not values:
        return None
    if "min" in row and "max" in row:
        middle = 0.5 * (row["min"] + row["max"])
        return max(values, key=lambda value: abs(value - middle))
    if "min" not in row and row.get("max", 0) > 0:
        return max(values, key=abs)
    return worst(values, "min" if "min" in row and "max" not in row else "max")


# figures of the model bench that come from the model itself, or from the model set against the
# transistors; the fitted parameters are transistor figures
MODEL_VIEWS = {"model.sfdr_db": "model", "model.thd_error_db": "model against the {core}"}


def view_words(row, labels, extracted):
    if labels == {MACRO_VIEW}:
        return MACRO_VIEW
    if labels == {PAIR_VIEW}:
        return "model" if row.get("figure") == "pair_model.sfdr_db" else PAIR_VIEW
    if labels == {"schematic"} and extracted:
        core = "extracted core"
    elif "extracted blocks" in labels and not extracted:
        raise MeasurementError("a run labelled extracted holds no extracted netlist")
    else:
        core = ", ".join(sorted(labels))
    if row.get("figure") in MODEL_VIEWS:
        return MODEL_VIEWS[row["figure"]].format(core=core)
    return core


def corner_worsts(row, values):
    """The judged figure of a row at each corner, None where it did not run."""
    return [worst_of_row(row, [value for name, where, value in values
                               if name == row["name"] and where.split()[0] == corner])
            for corner in CORNERS]


def table(rows, values, views=None, extracted=()):
    """Markdown table of every row; a figure labelled schematic counts as the extracted core
    when the run simulated the cells in extracted as Magic extractions."""
    views = views or {}
    lines = ["| row | limit | unit | typical | slow | fast | view | status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        worsts = corner_worsts(row, values)
        cells = ["" if figure is None else f"{figure:.4g}" for figure in worsts]
        figures = [figure for figure in worsts if figure is not None]
        if not figures:
            status = "not measured"
        elif row.get("stretch"):
            status = "stretch"
        else:
            status = "met" if all(meets(row, figure) for figure in figures) else "**unmet**"
        labels = views.get(row["name"], set())
        view = view_words(row, labels, extracted) if labels else ""
        limit = limit_words(row)
        lines.append(f"| {row['name']} | {limit} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {view} | {status} |")
    return "\n".join(lines)


BEGIN = "<!-- results table: generated by make post, do not edit -->"
END = "<!-- end of results table -->"
MACRO_BEGIN = "<!-- macro table: generated by make post, do not edit -->"
MACRO_END = "<!-- end of macro table -->"
MACRO_CONFIGS = ("signoff/macro.toml",)
MACRO_VIEW = "extracted macro"
PAIR_BEGIN = "<!-- pair table: generated by make post, do not edit -->"
PAIR_END = "<!-- end of pair table -->"
PAIR_CONFIGS = ("signoff/aegsampler_pair.toml",)
PAIR_VIEW = "extracted reused cells, schematic new cells"
PAIR_NEW_CELLS = ("clock_buffer_pair", "gain_trim", "pair_bias", "skew_trim")


def replace_table(text, generated, begin=BEGIN, end=END):
    """The text with the part between the two markers replaced by the generated table."""
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasurementError("the README does not hold the results table markers once, in order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{generated}\n{end}{tail}"


def macro_views(views):
    """The drawn macro is one extraction, so every figure of its run is the extracted macro."""
    for row, labels in views.items():
        if not labels or not labels <= {"extracted blocks", "layout"}:
            raise MeasurementError(f"row {row} of the macro's run comes from {', '.join(sorted(labels))}, "
                                   "not from its extraction")
    return {row: {MACRO_VIEW} for row in views}


def pair_views(views, netlists):
    """The pair's run simulates the reused cells extracted and its new cells as schematics, and
    signoff labels every such figure schematic; anything else is refused."""
    schematic = schematic_cells(netlists)
    if tuple(schematic) != PAIR_NEW_CELLS:
        raise MeasurementError(f"the pair's run holds {', '.join(schematic) or 'no'} cells as schematics, "
                               f"not {', '.join(PAIR_NEW_CELLS)}")
    found = {}
    for row, labels in views.items():
        if labels != {"schematic"}:
            raise MeasurementError(f"row {row} of the pair's run comes from {', '.join(sorted(labels))}")
        found[row] = {PAIR_VIEW}
    return found


def grid_table(values):
    """Every figure of a grid run, one line a row and place, with its row's verdict."""
    rows = {row["name"]: row for row in rows_of(PAIR_CONFIGS)}
    lines = ["| row | place | figure | limit | status |", "|---|---|---|---|---|"]
    for name, where, value in values:
        if name not in rows:
            raise MeasurementError(f"row {name} is not a row of {PAIR_CONFIGS[0]}")
        row = rows[name]
        status = "printed" if row.get("stretch") else ("met" if meets(row, value) else "**unmet**")
        lines.append(f"| {name} | {where} | {value:.4g} {row.get('unit', '')} | {limit_words(row)} | {status} |")
    return "\n".join(lines)


def grid(folder):
    values, _ = read_values(Path(folder) / "spec" / "values.csv")
    if not values:
        raise MeasurementError(f"{folder}: the grid run measured nothing")
    return "\n".join([
        "# Supply and temperature grid of the pair", "",
        "Generated by `make pair-grid` (python3 -m aegsampler.results --grid build/pair_grid) from `signoff sim` "
        "of the pair_trimmed bench at the slow and fast processes, at 2.25 and 2.75 V by -40 and 105 C, the "
        "codes found at 27 C and 2.5 V held, reused cells extracted and new cells schematic. Unmet figures "
        "are kept.", "",
        grid_table(values), ""])


def main(argv):
    arguments = argv[1:]
    if len(arguments) == 2 and arguments[0] == "--grid":
        try:
            print(grid(arguments[1]), end="")
        except (MeasurementError, OSError, tomllib.TOMLDecodeError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    pair = "--pair" in arguments
    if pair:
        arguments.remove("--pair")
    macro = "--macro" in arguments
    if macro:
        arguments.remove("--macro")
    if len(arguments) not in (1, 3) or (len(arguments) == 3 and arguments[1] != "--readme"):
        print("usage: python3 -m aegsampler.results VALUES.csv [--readme README.md] [--macro | --pair]\n"
              "       python3 -m aegsampler.results --grid RUN", file=sys.stderr)
        return 2
    try:
        values, views = read_values(arguments[0])
        if macro:
            generated = table(rows_of(MACRO_CONFIGS), values, macro_views(views), ())
            markers = (MACRO_BEGIN, MACRO_END)
        elif pair:
            netlists = Path(arguments[0]).parent.parent / "netlists"
            generated = table(rows_of(PAIR_CONFIGS), values, pair_views(views, netlists), ())
            markers = (PAIR_BEGIN, PAIR_END)
        else:
            extracted = extracted_cells(Path(arguments[0]).parent.parent / "netlists")
            generated = table(rows_of(), values, views, extracted)
            markers = (BEGIN, END)
        if len(arguments) == 3:
            readme = Path(arguments[2])
            readme.write_text(replace_table(readme.read_text(), generated, *markers))
        else:
            print(generated)
    except (MeasurementError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
