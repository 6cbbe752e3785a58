"""Datasheet from the last signoff run: python3 -m aegsampler.datasheet RUN OUT.md [--macro MACRO_RUN]
[--pair PAIR_RUN]."""

import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import plots, results
from .measure import CLOCK_PERIOD, INPUT_FREQUENCY, MeasurementError, power_spectrum
from .model import SETTLE_PERIODS as MODEL_SETTLE
from .results import (extracted_cells, limit_words, meets, read_values, rows_of, schematic_cells,
                      view_words, worst_of_row)
from .trim import ROOT, code_name
from .trim import SETTLE_PERIODS as TRIM_SETTLE

MACRO_CONFIGS = ("signoff/macro.toml",)
LEF = ROOT / "build" / "layout" / "aegsampler.lef"
CONFIGS = tuple(ROOT / "signoff" / name
                for name in ("aegsampler.limits.toml", "aegsampler.toml", "corners.toml"))
README = ROOT / "README.md"
PLOT_CORNERS = ("typical", "slow", "fast")
TYPICAL = "typical"
MODEL_CORNER = "typical"
RESPONSE = "track_response.dat"
DASH = "–"
SFDR_TOLERANCE_DB = 0.5

TRIM_LINE = re.compile(r"^trim ([01]{4}): feedthrough (\S+) dB at the trim conditions$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
FOLDER = re.compile(r"^(?P<corner>.+?)(?:_temp_(?P<temp>-?\d+(?:\.\d+)?))?"
                    r"(?:_vdd_(?P<vdd>\d+(?:\.\d+)?))?(?:_sample_(?P<sample>\d+))?$")

PARAMETERS = (
    ("gain", "gain", "V/V", 1.0),
    ("track_pole_hz", "track-mode pole", "GHz", 1e-9),
    ("feedthrough", "hold-mode feedthrough", "V/V", 1.0),
    ("droop_v_per_s", "hold droop", "mV/ns", 1e-6),
    ("third_order_per_v2", "third-order coefficient", "1/V^2", 1.0),
)
FIT_NUMBERS = ("thd_transistor_dbc", "thd_model_dbc", "thd_error_db", "sfdr_db", "input_amplitude_v")
FIT_COUNTS = ("code", "sfdr_samples", "sfdr_cycles")


class Place(NamedTuple):
    corner: str
    vdd: float
    temp: float
    sample: int | None


def fmt(value):
    return f"{value:.4g}"


def gain_text(value):
    return f"{value:.3f}"


def as_number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{source}: {text!r} is not a number")
    if not math.isfinite(value):
        raise MeasurementError(f"{source}: {text!r} is not finite")
    return value


# configuration

def load_configs(paths):
    paths = [Path(path) for path in paths]
    for path in paths:
        if not path.is_file():
            raise MeasurementError(f"{path}: no such configuration")
    rows = rows_of(paths, Path("."))
    if not rows:
        raise MeasurementError("the configurations hold no [[spec]] row")
    for row in rows:
        if "name" not in row or "." not in row.get("figure", ""):
            raise MeasurementError(f"a [[spec]] row has no name or no BENCH.NAME figure: {row}")
    corners = {}
    for path in paths:
        with open(path, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                name = corner.get("name")
                if name in corners:
                    raise MeasurementError(f"{path}: corner {name} is defined twice")
                for key in ("vdd", "temp"):
                    if not isinstance(corner.get(key), (int, float)):
                        raise MeasurementError(f"{path}: corner {name} has no number for {key}")
                corners[name] = corner
    for name in PLOT_CORNERS:
        if name not in corners:
            raise MeasurementError(f"the configurations define no {name} corner")
    return rows, corners


def trim_conditions(corners):
    found = set()
    for corner in corners.values():
        params = corner.get("params", {})
        if "trim_vdd" not in params or "trim_temp" not in params:
            raise MeasurementError(f"corner {corner['name']} has no trim_vdd or trim_temp parameter")
        found.add((params["trim_vdd"], params["trim_temp"]))
    if len(found) != 1:
        raise MeasurementError("the corners disagree on the trim conditions")
    return found.pop()


def read_readme(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise MeasurementError(f"{path}: no title line")
    heads = [index for index, line in enumerate(lines) if line.startswith("## ")]
    opening = "\n".join(lines[1:heads[0] if heads else len(lines)]).strip()
    if not opening:
        raise MeasurementError(f"{path}: no opening before the first section")
    if "## Ports" not in lines:
        raise MeasurementError(f"{path}: no Ports section")
    table = []
    for line in lines[lines.index("## Ports") + 1:]:
        if line.startswith("|"):
            table.append(line)
        elif table or line.startswith("#"):
            break
    if len(table) < 3 or not table[0].lower().startswith("| pin |"):
        raise MeasurementError(f"{path}: the Ports section holds no pin table")
    return opening, table


# places: corner, supply, temperature and mismatch sample

def place_of(corners, name, vdd=None, temp=None, sample=None):
    if name not in corners:
        raise MeasurementError(f"{name!r} is not a corner of the configurations")
    corner = corners[name]
    return Place(name, float(corner["vdd"] if vdd is None else vdd),
                 float(corner["temp"] if temp is None else temp), sample)


def parse_where(text, corners):
    tokens = text.split()
    if not tokens:
        raise MeasurementError("an empty where")
    found = {}
    rest = tokens[1:]
    while rest:
        if rest[0] == "sample" and len(rest) > 1 and rest[1].isdigit():
            found["sample"] = int(rest[1])
            rest = rest[2:]
            continue
        key, equals, value = rest[0].partition("=")
        if not equals or key not in ("vdd", "temp"):
            raise MeasurementError(f"where {text!r} is not understood")
        found[key] = as_number(value, f"where {text!r}")
        rest = rest[1:]
    return place_of(corners, tokens[0], **found)


def parse_folder(name, corners):
    match = FOLDER.match(name)
    if not match or match["corner"] not in corners:
        raise MeasurementError(f"run folder {name!r} is not CORNER[_temp_T][_vdd_V][_sample_K]")
    sample = match["sample"]
    return place_of(corners, match["corner"], match["vdd"], match["temp"],
                    None if sample is None else int(sample))


def order(corners):
    names = list(corners)

    def key(place):
        return (names.index(place.corner), -1 if place.sample is None else place.sample,
                place.vdd, place.temp)
    return key


def place_words(place):
    words = [place.corner, f"{fmt(place.vdd)} V", f"{fmt(place.temp)} C"]
    if place.sample is not None:
        words.append(f"sample {place.sample}")
    return ", ".join(words)


def is_nominal(place, corners):
    corner = corners[place.corner]
    return (place.sample is None and place.vdd == float(corner["vdd"])
            and place.temp == float(corner["temp"]))


# specification rows

def check_units(path, rows):
    units = {row["name"]: row.get("unit", "") for row in rows}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if "unit" not in (reader.fieldnames or []):
            raise MeasurementError(f"{path}: no unit column")
        for line, record in enumerate(reader, start=2):
            if record["row"] not in units:
                raise MeasurementError(f"{path}, line {line}: row {record['row']} is in no configuration")
            if record["unit"] != units[record["row"]]:
                raise MeasurementError(f"{path}, line {line}: unit {record['unit']!r} for row "
                                       f"{record['row']}, the configuration says {units[record['row']]!r}")


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        figures = report["figures"]
        verdict = report["verdict"]
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})")
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: no {error} section")
    if not isinstance(figures, dict) or not isinstance(items, list):
        raise MeasurementError(f"{path}: figures or spec items are garbled")
    pending = {item["name"]: item["pending"] for item in items
               if isinstance(item, dict) and item.get("pending") and "name" in item}
    return {"verdict": verdict, "figures": figures, "pending": pending}


def named_corners(row, corners):
    if "corners" in row:
        return list(row["corners"])
    if "samples" in row:
        return [TYPICAL]
    return list(corners)


def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def condition_words(row, corners):
    names = named_corners(row, corners)
    plural = "s" if len(names) > 1 else ""
    if "samples" in row:
        count = row["samples"]
        where = (f"{count} fixed-seed mismatch sample{'s' if count != 1 else ''} "
                 f"at the {listing(names)} corner{plural}")
    elif len(names) == len(corners) and "corners" not in row:
        where = "every corner"
    elif len(names) == 1:
        where = f"{names[0]} corner only"
    else:
        where = f"{listing(names)} corners"

    def values(key):
        found = at[key] if isinstance(at[key], list) else [at[key]]
        return listing(fmt(value) if isinstance(value, (int, float)) else str(value) for value in found)

    at = row.get("at", {})
    if "vdd" in at and "temp" in at:
        when = f"at {values('vdd')} V by {values('temp')} C"
    elif "vdd" in at:
        when = f"at {values('vdd')} V and at its own temperature"
    elif "temp" in at:
        when = f"at its own supply and at {values('temp')} C"
    else:
        when = "at its own supply and temperature"
    others = [f"{key} {values(key)}" for key in at if key not in ("vdd", "temp")]
    return ", ".join([where, when, *others])


def view_of(row, labels, extracted):
    return view_words(row, labels, extracted) if labels else DASH


def summarise(row, found, labels, extracted, pending, corners):
    """found: (place, value) pairs of this row."""
    sense = "max" if "max" in row else "min" if "min" in row else None
    figures = [value for _, value in found]
    nominal = [value for place, value in found if place.corner == TYPICAL and is_nominal(place, corners)]
    if len(nominal) > 1:
        raise MeasurementError(f"row {row['name']} has {len(nominal)} figures at the typical conditions")
    summary = {
        "row": row, "limit": limit_words(row),
        "min": fmt(min(figures)) if figures else DASH,
        "typ": fmt(nominal[0]) if nominal else DASH,
        "max": fmt(max(figures)) if figures else DASH,
        "worst": None, "where": DASH, "cells": {},
        "view": view_of(row, labels, extracted),
        "run": f"signoff run, {row['figure'].split('.')[0]} bench",
    }
    if figures and sense:
        figure = worst_of_row(row, figures)
        summary["worst"] = figure
        summary["where"] = place_words(next(place for place, value in found if value == figure))

    named = named_corners(row, corners)
    for corner in corners:
        values = [value for place, value in found if place.corner == corner]
        if values:
            low, high = min(values), max(values)
            summary["cells"][corner] = fmt(low) if low == high else f"{fmt(low)} to {fmt(high)}"
        else:
            summary["cells"][corner] = "not measured" if corner in named else DASH

    if not figures:
        status = "**not measured**"
    elif sense is None:
        status = "printed"
    elif all(meets(row, value) for value in figures):
        status = "met"
    else:
        status = "**unmet**"
    if row.get("stretch"):
        status += " (stretch)"
    if row["name"] in pending:
        status += f", pending: {pending[row['name']]}"
    summary["status"] = status
    return summary


def specification(run, rows, corners):
    values_path = run / "spec" / "values.csv"
    values, views = read_values(values_path)
    check_units(values_path, rows)
    extracted = extracted_cells(run / "netlists")
    report = read_report(run / "report.json")
    found = {}
    for name, where, value in values:
        try:
            place = parse_where(where, corners)
        except MeasurementError as error:
            raise MeasurementError(f"{values_path}: row {name}: {error}")
        found.setdefault(name, []).append((place, value))
    key = order(corners)
    summaries = []
    for row in rows:
        pairs = sorted(found.get(row["name"], []), key=lambda pair: key(pair[0]))
        summary = summarise(row, pairs, views.get(row["name"], set()), extracted, report["pending"],
                            corners)
        figure = report["figures"].get(f"spec.{row['name']}")
        if summary["worst"] is not None and (
                not isinstance(figure, (int, float))
                or not math.isclose(figure, summary["worst"], rel_tol=1e-4, abs_tol=1e-9)):
            raise MeasurementError(f"row {row['name']}: values.csv gives {fmt(summary['worst'])} as the "
                                   f"worst, report.json {figure}; the two are not from the same run")
        if summary["worst"] is None and ("max" in row or "min" in row) and figure is not None:
            raise MeasurementError(f"row {row['name']}: report.json gives {figure}, values.csv nothing")
        summaries.append(summary)
    return {"summaries": summaries, "extracted": extracted, "schematic": schematic_cells(run / "netlists"),
            "verdict": report["verdict"]}


# bench logs

def read_log(path, needed):
    """The name = number figures and the 16 trim lines of a command bench's log."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures, sweep = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        source = f"{path}, line {number}"
        if not line or line.startswith("note:"):
            continue
        trim = TRIM_LINE.match(line)
        figure = FIGURE_LINE.match(line)
        if trim:
            code = int(trim[1], 2)
            if code in sweep:
                raise MeasurementError(f"{source}: code {trim[1]} is printed twice")
            sweep[code] = as_number(trim[2], source)
        elif figure:
            if figure[1] in figures:
                raise MeasurementError(f"{source}: {figure[1]} is printed twice")
            figures[figure[1]] = as_number(figure[2], source)
        else:
            raise MeasurementError(f"{source}: {line!r} is not understood")
    missing = [name for name in needed if name not in figures]
    if "gain_db" in missing:
        raise MeasurementError(f"{path}: no gain_db line; the log was written before the trimmed bench "
                               "printed it, so signoff must run again")
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)} line")
    if sorted(sweep) != list(range(16)):
        raise MeasurementError(f"{path}: trim lines for {len(sweep)} codes, not the 16")
    code = figures["code"]
    if code != int(code) or not 0 <= code <= 15:
        raise MeasurementError(f"{path}: code = {fmt(code)} is not a trim code")
    figures["code"] = int(code)
    return figures, [sweep[code] for code in range(16)]


def bench_runs(run, bench, needed, corners):
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no {bench} bench folder")
    runs, problems = [], []
    for path in sorted(item for item in folder.iterdir() if item.is_dir()):
        try:
            figures, sweep = read_log(path / "command.log", needed)
            runs.append({"folder": path, "place": parse_folder(path.name, corners),
                         "figures": figures, "sweep": sweep})
        except MeasurementError as error:
            problems.append(str(error))
    if problems:
        raise MeasurementError("\n".join(problems))
    names = {item["folder"].name for item in runs}
    missing = [name for name in PLOT_CORNERS if name not in names]
    if missing:
        raise MeasurementError(f"{folder}: no run folder for {', '.join(missing)}")
    key = order(corners)
    return sorted(runs, key=lambda item: (key(item["place"]), item["folder"].name))


SECOND_DRAW = ROOT / "doc" / "second_draw.csv"
SECOND_HEADER = "# generated by make second-draw (python3 -m aegsampler.datasheet --second-draw RUN OUT.csv)"


def record_second_draw(folder, output, corners):
    """Writes the code, feedthrough and THD of each mismatch sample of a second draw's trimmed runs."""
    trimmed = Path(folder) / "spec" / "trimmed"
    if not trimmed.is_dir():
        raise MeasurementError(f"{trimmed}: no trimmed runs of a second draw")
    lines = [SECOND_HEADER, "sample,code,feedthrough_db,thd_dbc"]
    for path in sorted(item for item in trimmed.iterdir() if item.is_dir()):
        place = parse_folder(path.name, corners)
        nominal = place._replace(sample=None)
        if place.sample is None or place.corner != TYPICAL or not is_nominal(nominal, corners):
            continue
        figures, _ = read_log(path / "command.log", ("code", "feedthrough_db", "thd_dbc", "gain_db"))
        lines.append(f"{place.sample},{int(figures['code'])},{fmt(figures['feedthrough_db'])},"
                     f"{fmt(figures['thd_dbc'])}")
    if len(lines) == 2:
        raise MeasurementError(f"{trimmed}: no mismatch sample at the typical corner among the runs")
    Path(output).write_text("\n".join(lines) + "\n")


def second_draw(path):
    """(sample, code) of each mismatch sample in the recorded second draw."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no record of a second draw (make second-draw writes it)")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or lines[0] != SECOND_HEADER or lines[1] != "sample,code,feedthrough_db,thd_dbc":
        raise MeasurementError(f"{path}: not a record of make second-draw")
    codes = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != 4 or not all(_is_int(field) for field in fields[:2]):
            raise MeasurementError(f"{path}, line {number}: {line!r} is not understood")
        codes.append((int(fields[0]), int(fields[1])))
    return codes


def _is_int(text):
    return text.isdigit()


def read_response(path):
    """Frequency and gain in dB from the track deck's wrdata file, with or without a header."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if not rows and [field.lower() for field in fields] == ["frequency", "gain_db"]:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path}, line {number}: {len(fields)} fields, not frequency and gain")
        rows.append([as_number(field, f"{path}, line {number}") for field in fields])
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than 2 points")
    data = np.array(rows)
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: frequency is not positive and increasing")
    return data[:, 0], data[:, 1]


def distinct(runs, fields):
    seen, kept = set(), []
    for item in runs:
        key = (item["place"], *(item["figures"][field] for field in fields))
        if key not in seen:
            seen.add(key)
            kept.append(item)
    return kept


# model

def read_model(run):
    folder = run / "spec" / "model" / MODEL_CORNER
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no model bench folder; the model bench has not run")
    path = folder / "fit.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        fit = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})")
    if not isinstance(fit, dict) or not isinstance(fit.get("parameters"), dict):
        raise MeasurementError(f"{path}: no parameters")
    if not isinstance(fit.get("corner"), str) or not fit["corner"]:
        raise MeasurementError(f"{path}: no corner")
    if "view" in fit and (not isinstance(fit["view"], str) or not fit["view"]):
        raise MeasurementError(f"{path}: view is not a name")
    for key in FIT_COUNTS:
        if type(fit.get(key)) is not int:
            raise MeasurementError(f"{path}: {key} is missing or not a whole number")
    numbers = [(fit, key) for key in FIT_NUMBERS] + [(fit["parameters"], key) for key, *_ in PARAMETERS]
    for table, key in numbers:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{path}: {key} is missing or not a number")
    if not 0 <= fit["code"] <= 15:
        raise MeasurementError(f"{path}: code {fit['code']} is not a trim code")

    samples_path = folder / f"model_{fit['sfdr_samples']}.txt"
    if not samples_path.is_file():
        raise MeasurementError(f"{samples_path}: no such file")
    samples = []
    for number, line in enumerate(samples_path.read_text().splitlines(), start=1):
        if line.strip():
            samples.append(as_number(line.strip(), f"{samples_path}, line {number}"))
    if len(samples) != fit["sfdr_samples"]:
        raise MeasurementError(f"{samples_path}: {len(samples)} samples, fit.json says {fit['sfdr_samples']}")
    level, spur, sfdr = spectrum_dbc(np.array(samples), fit["sfdr_cycles"], samples_path)
    if abs(sfdr - fit["sfdr_db"]) > SFDR_TOLERANCE_DB:
        raise MeasurementError(f"{samples_path} gives an SFDR of {sfdr:.2f} dB, {path} says "
                               f"{fit['sfdr_db']} dB")
    frequency = np.arange(level.size) / (len(samples) * CLOCK_PERIOD)
    return {"fit": fit, "frequency": frequency, "level": level, "spur": spur}


def spectrum_dbc(samples, cycles, source):
    """Levels in dBc of a coherent record, the largest spur's bin and the SFDR (DC left out)."""
    count = samples.size
    if not 0 < cycles < count / 2:
        raise MeasurementError(f"{source}: {cycles} cycles in {count} samples")
    power = power_spectrum(samples)
    if int(np.argmax(power[1:])) + 1 != cycles:
        raise MeasurementError(f"{source}: the largest tone is not at bin {cycles}")
    level = 10 * np.log10(np.maximum(power, power[cycles] * 1e-24) / power[cycles])
    spurs = level.copy()
    spurs[[0, cycles]] = -np.inf
    spur = int(np.argmax(spurs))
    return level, spur, float(-level[spur])


# drawn macro

LEF_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)
LEF_PIN = re.compile(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.M | re.S)
LEF_LAYER = re.compile(r"LAYER\s+(\S+)\s*;")
LEF_RECT = re.compile(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;")


def read_lef(path):
    """The macro's size and, for each pin, its layers and the edges that its shapes reach."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text()
    size = LEF_SIZE.search(text)
    if not size:
        raise MeasurementError(f"{path}: no SIZE line")
    width, height = as_number(size.group(1), path), as_number(size.group(2), path)
    pins = {}
    for name, body in LEF_PIN.findall(text):
        layers = sorted(set(LEF_LAYER.findall(body)))
        rects = [[as_number(value, path) for value in rect] for rect in LEF_RECT.findall(body)]
        if not layers or not rects:
            raise MeasurementError(f"{path}: pin {name} has no layer or no shape")
        edges = set()
        for x1, y1, x2, y2 in rects:
            edges |= {edge for edge, reached in (("left", x1 <= 0), ("right", x2 >= width),
                                                  ("bottom", y1 <= 0), ("top", y2 >= height)) if reached}
        pins[name] = {"layers": layers, "edges": sorted(edges)}
    if not pins:
        raise MeasurementError(f"{path}: no pins")
    return {"width": width, "height": height, "pins": pins}


def config_rows(run, configs, check_views):
    """A configuration's rows, worst per corner, and its verdict, from its own signoff run."""
    run = Path(run)
    rows = results.rows_of(configs, ROOT)
    values, views = results.read_values(run / "spec" / "values.csv")
    check_views(views)
    verdict = read_report(run / "report.json")["verdict"]
    table_rows = []
    for row in rows:
        cells = [DASH if figure is None else fmt(figure) for figure in results.corner_worsts(row, values)]
        figures = [value for name, _, value in values if name == row["name"]]
        if not figures:
            raise MeasurementError(f"{run}: row {row['name']} was not measured")
        if row.get("stretch"):
            status = "printed"
        else:
            status = "met" if all(results.meets(row, value) for value in figures) else "unmet"
        table_rows.append([row["name"], results.limit_words(row), *cells, row.get("unit", ""), status])
    return {"verdict": verdict, "rows": table_rows}


def macro_rows(run, configs=MACRO_CONFIGS):
    """The drawn macro's rows from its own signoff run."""
    return config_rows(run, configs, results.macro_views)


def macro_section(sheet):
    macro, lef = sheet["macro"], sheet["lef"]
    pins = [[name, ", ".join(pin["layers"]), ", ".join(pin["edges"]) or "inside"]
            for name, pin in lef["pins"].items()]
    return [
        "## Drawn macro", "",
        f"The macro is {fmt(lef['width'])} um by {fmt(lef['height'])} um. The signal runs left to right "
        "with side p above, the mirror bank sits along the top edge and the clock buffer along the bottom "
        "edge. vcc and gnd enter on TopMetal2 straps along both long edges. The pins of the LEF abstract "
        "(`make layout`, build/layout/aegsampler.lef):", "",
        *table(["pin", "layer", "edges reached"], pins),
        "",
        "The rows below come from one `signoff run` of `signoff/macro.toml`, which ended SIGNOFF "
        f"{macro['verdict']}. They simulate the flat extraction of the whole drawn macro, every wire between "
        "the blocks extracted (capacitance only) and none estimated (extracted macro). The rows whose "
        "names end in _dropped run the slow corner once more with vcc lowered by the supply and ground "
        "drops computed from the drawn straps.", "",
        *table(["row", "limit", *results.CORNERS, "unit", "status"], macro["rows"]),
        "",
    ]


PAIR_CONFIGS = ("signoff/aegsampler_pair.toml",)
PAIR_FIGURES = ("trim_a_code", "trim_b_code", "skew_code", "gain_a_code", "gain_b_code", "search_records",
                "image_dbc", "image_untrimmed_dbc", "skew_ps", "gain_ratio_db")
PAIR_SKIPPED = ("cclk trim channel ", "search record ", "codes: ", "note:")


def read_pair_log(path):
    """The figures of one pair_trimmed run's log; its trim and search lines are read past."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith(PAIR_SKIPPED):
            continue
        figure = FIGURE_LINE.match(line)
        if not figure:
            raise MeasurementError(f"{path}, line {number}: {line!r} is not understood")
        if figure[1] in figures:
            raise MeasurementError(f"{path}, line {number}: {figure[1]} is printed twice")
        figures[figure[1]] = as_number(figure[2], f"{path}, line {number}")
    missing = [name for name in PAIR_FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)} line")
    return figures


def pair_rows(run, configs=PAIR_CONFIGS):
    """The pair's rows, worst per corner, and each trimmed run's codes, from its own signoff run."""
    run = Path(run)
    found = config_rows(run, configs, lambda views: results.pair_views(views, run / "netlists"))
    folder = run / "spec" / "pair_trimmed"
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no pair_trimmed bench folder")
    runs = [(path.name, read_pair_log(path / "command.log"))
            for path in sorted(folder.iterdir()) if path.is_dir()]
    if not runs:
        raise MeasurementError(f"{folder}: no runs")
    sim = run / "spec" / "pair_sim" / TYPICAL / "pair_sim.dat"
    if not sim.is_file():
        raise MeasurementError(f"{sim}: no such file")
    return {**found, "runs": runs, "sim": sim}


def pair_section(sheet, plot_link="plots"):
    pair = sheet["pair"]
    codes = []
    for name, figures in pair["runs"]:
        codes.append([name.replace("_", " "),
                      code_name(int(figures["trim_a_code"])), code_name(int(figures["trim_b_code"])),
                      format(int(figures["skew_code"]), "05b"), code_name(int(figures["gain_a_code"])),
                      code_name(int(figures["gain_b_code"])), fmt(figures["image_untrimmed_dbc"]),
                      fmt(figures["image_dbc"]), fmt(figures["skew_ps"]), fmt(figures["gain_ratio_db"]),
                      str(int(figures["search_records"]))])
    return [
        "## Interleaved pair", "",
        "aegsampler_pair samples one input with two channels of the macro's cells on the two edges of the "
        "clock, 40 GS/s in all; channel a holds while clkp < clkn and channel b while clkp > clkn. Its "
        "codes are each channel's Cclk code (trim_a, trim_b), the skew (skew[4:0], offset binary, 10000 is "
        "zero) and each channel's gain (gain_a, gain_b, offset binary, 1000 is zero).", "",
        "The rows below come from one `signoff run` of `signoff/aegsampler_pair.toml`, which ended SIGNOFF "
        f"{pair['verdict']}. The reused cells are simulated from their extraction and the pair's four new "
        "cells as schematics, with the wires between the blocks estimated (extracted reused cells, "
        "schematic new cells). The image is read at fs/2 - fin from 128 interleaved mid-hold samples of a "
        "19.0625 GHz input; sfdr comes from the model.", "",
        *table(["row", "limit", *results.CORNERS, "unit", "status"], pair["rows"]),
        "",
        "The codes that the pair's trim found in each run, at 27 C and 2.5 V, with the image before the "
        "skew and gain trims (skew 10000, gains 1000) and after, at the run's own supply and temperature, "
        "the skew and gain ratio left after trim, and the number of records that the search read:", "",
        *table(["run", "trim_a", "trim_b", "skew", "gain_a", "gain_b", "untrimmed (dBc)", "image (dBc)",
                "skew (ps)", "gain ratio (dB)", "records"], codes),
        "",
        f"![pair samples]({plot_link}/pair_samples.png)", "",
        "The pair at typical with every code at mid-scale: 64 holds of each channel at 4.0625 GHz, "
        "interleaved, and the spectrum of the 128 samples (pair_sim bench of the same run).", "",
    ]


# collection

def collect(run, configs=CONFIGS, readme=README, second=SECOND_DRAW, macro=None, lef=LEF, pair=None):
    """Everything the datasheet shows; every problem found is reported at once."""
    run = Path(run)
    if not run.is_dir():
        raise MeasurementError(f"{run}: no signoff run folder")
    rows, corners = load_configs(configs)
    sheet = {"rows": rows, "corners": corners}
    problems = []

    def section(name, reader):
        try:
            sheet[name] = reader()
        except MeasurementError as error:
            problems.append(str(error))

    section("readme", lambda: read_readme(readme))
    section("trim", lambda: trim_conditions(corners))
    section("spec", lambda: specification(run, rows, corners))
    section("trimmed", lambda: bench_runs(run, "trimmed", ("code", "thd_dbc", "feedthrough_db", "gain_db"),
                                          corners))
    section("track", lambda: bench_runs(run, "track", ("code", "gain_lf_db"), corners))
    section("responses", lambda: {name: read_response(run / "spec" / "track" / name / RESPONSE)
                                  for name in PLOT_CORNERS})
    section("model", lambda: read_model(run))
    section("second", lambda: second_draw(second))
    if macro is not None:
        section("macro", lambda: macro_rows(macro))
        section("lef", lambda: read_lef(lef))
    if pair is not None:
        section("pair", lambda: pair_rows(pair))
    sim = run / "spec" / "sim" / TYPICAL / "sim.dat"
    if not sim.is_file():
        problems.append(f"{sim}: no such file")
    sheet["sim"] = sim
    if problems:
        raise MeasurementError("\n".join(problems))
    return sheet


# document

def core_view(sheet):
    if not sheet["spec"]["extracted"]:
        return "schematic"
    return "extracted core" if sheet["spec"]["schematic"] else "extracted blocks"


def fitted_view(sheet):
    """The model bench fits to the run's own netlists unless fit.json names a view."""
    return sheet["model"]["fit"].get("view") or core_view(sheet)


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def conditions_section(sheet):
    corners = sheet["corners"].values()
    vdd = [float(corner["vdd"]) for corner in corners]
    temp = [float(corner["temp"]) for corner in corners]
    vddl = [float(corner["params"]["vddl"]) for corner in corners if "vddl" in corner.get("params", {})]
    trim_vdd, trim_temp = sheet["trim"]
    trim_levels = f"0 or vddl ({fmt(min(vddl))} to {fmt(max(vddl))} V)" if vddl else "0 or vddl"
    lines = [
        "## Operating conditions", "",
        "The specification holds over the conditions below. Input, clock and load are those of the "
        "testbenches.", "",
        *table(["condition", "value"], [
            ["supply vcc", f"{fmt(min(vdd))} to {fmt(max(vdd))} V"],
            ["temperature", f"{fmt(min(temp))} to {fmt(max(temp))} C"],
            ["bias iref", "100 uA into the pin, from a source of at least 100 kohm"],
            ["input", f"200 mVpp differential at {INPUT_FREQUENCY / 1e9:.6g} GHz from 2 x 50 ohm, "
                      "AC-coupled"],
            ["clock", f"{fmt(1e-9 / CLOCK_PERIOD)} GHz differential sine, 400 mVpp at the pins"],
            ["load", "50 ohm to vcc plus 50 fF on each output"],
            ["trim[3:0]", trim_levels],
            ["production trim", f"{fmt(trim_temp)} C and {fmt(trim_vdd)} V at the part's own process"],
        ]), "",
        "The corners of the specification:", "",
    ]
    rows = []
    for corner in sheet["corners"].values():
        models = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
        params = corner.get("params", {})
        rows.append([corner["name"], corner.get("process", DASH), fmt(corner["vdd"]), fmt(corner["temp"]),
                     fmt(params["vddl"]) if "vddl" in params else DASH, models or "typical"])
    lines += table(["corner", "process", "vcc (V)", "temperature (C)", "vddl (V)", "passive and HBT models"],
                   rows)
    lines += [
        "", "### Power-up", "",
        "vcc must take at least 1 us to rise from 0 V to its final value, and at least as long to fall. "
        "A faster ramp overstresses the mirror bank's Widlar cascode (Vce) and the Cclk bank's switches "
        "(lv terminal voltage) while the bias comes up: iref alone charges its pin and the gates of the "
        "hv cascodes that it drives, so vbn and vbp come up late, the cascode's collector follows vcc "
        "while its emitter is still near 0 V, and the Cclk leakers are still off. The stress rows are "
        "measured on a rise from 0 V over 1 us with every signal still and iref switched on as vcc "
        "passes 1.5 V; no signoff bench runs the fall.", "",
        "iref must be at its full value whenever vcc is above 1.5 V, on the rising and on the falling "
        "ramp, because the mirror bank biases every tail and the hold cascodes from it. The trim pins "
        "are driven from vddl and may come up with it. The clock and the input may start together with "
        "the supply.", "",
        "### Trim", "",
        f"trim[3:0] sets the Cclk bank that cancels hold-mode feedthrough. The production trim runs the "
        f"16 codes at {fmt(trim_temp)} C and {fmt(trim_vdd)} V and keeps the code with the least "
        "feedthrough, which is then held at every supply and temperature. Each mismatch sample is "
        "trimmed on its own. Mid-scale 1000 is the design centre.", "",
    ]
    return lines


def specification_section(sheet):
    spec = sheet["spec"]
    corners = list(sheet["corners"])
    cells = ", ".join(spec["extracted"]) if spec["extracted"] else "none"
    lines = [
        "## Specification", "",
        f"Every row comes from one `signoff run` of `signoff/aegsampler.toml`, which ended "
        f"SIGNOFF {spec['verdict']}. The view is extracted blocks when the run simulated every "
        f"block from its layout's extraction ({cells}) with only the wires between the blocks "
        "estimated, extracted core when some blocks were schematics, and model for "
        "rows of the behavioural model. Rows are taken after the production trim unless their "
        "definition says otherwise. A stretch row is printed and gates nothing.", "",
        *table(["row", "definition", "conditions"],
               [[summary["row"]["name"] + (" (stretch)" if summary["row"].get("stretch") else ""),
                 summary["row"].get("about", DASH), condition_words(summary["row"], sheet["corners"])]
                for summary in spec["summaries"]]),
        "",
        "Min and max are taken over every corner, supply, temperature and mismatch sample that the row "
        "ran. Typ is the figure at the typical corner's own supply and temperature without mismatch, "
        f"and a dash means that the row was not run there. Worst at names the place of the figure "
        "that is judged against the limit.", "",
        *table(["row", "limit", "min", "typ", "max", "unit", "worst at", "status"],
               [[summary["row"]["name"], summary["limit"], summary["min"], summary["typ"], summary["max"],
                 summary["row"].get("unit", ""), summary["where"], summary["status"]]
                for summary in spec["summaries"]]),
        "",
        "Each corner's cell gives its figure, or the least and greatest figure where the row ran "
        "several supplies, temperatures or samples there. A dash marks a corner that the row does not "
        "name.", "",
        *table(["row", *corners, "unit", "view", "run"],
               [[summary["row"]["name"], *(summary["cells"][corner] for corner in corners),
                 summary["row"].get("unit", ""), summary["view"], summary["run"]]
                for summary in spec["summaries"]]),
        "",
    ]
    return lines


def gain_section(sheet):
    view = core_view(sheet)
    held = distinct(sheet["trimmed"], ("code", "gain_db"))
    gains = [item["figures"]["gain_db"] for item in held]
    low = min(held, key=lambda item: item["figures"]["gain_db"])
    high = max(held, key=lambda item: item["figures"]["gain_db"])
    track = distinct(sheet["track"], ("code", "gain_lf_db"))

    def sample(place):
        return DASH if place.sample is None else str(place.sample)

    lines = [
        "## Gain", "",
        "The held-sample gain is the gain of the mid-hold samples from the input at the pins to the "
        f"output, at the production code and at the run's own supply and temperature ({view}, "
        "signoff run, trimmed bench).", "",
        *table(["corner", "vcc (V)", "temperature (C)", "mismatch sample", "code", "gain (dB)"],
               [[item["place"].corner, fmt(item["place"].vdd), fmt(item["place"].temp),
                 sample(item["place"]), code_name(item["figures"]["code"]), gain_text(item["figures"]["gain_db"])]
                for item in held]),
        "",
        f"The gain spreads over {gain_text(max(gains) - min(gains))} dB, from "
        f"{gain_text(low['figures']['gain_db'])} dB ({place_words(low['place'])}) to "
        f"{gain_text(high['figures']['gain_db'])} dB ({place_words(high['place'])}).", "",
        "The track bench gives the track-mode gain at 1 GHz at the trimmed code. It is referred to the "
        "source voltage ahead of the 2 x 50 ohm source resistors, so the matched input makes it read "
        f"about 6 dB below a gain referred to the pins ({view}, signoff run, track bench).", "",
        *table(["corner", "vcc (V)", "temperature (C)", "code", "track gain (dB)"],
               [[item["place"].corner, fmt(item["place"].vdd), fmt(item["place"].temp),
                 code_name(item["figures"]["code"]), gain_text(item["figures"]["gain_lf_db"])]
                for item in track]),
        "",
    ]
    return lines


def code_section(sheet):
    groups = {}
    for item in sheet["trimmed"]:
        place = item["place"]
        groups.setdefault((place.corner, place.sample), []).append(item["figures"]["code"])
    rows = [[corner, DASH if sample is None else str(sample), str(len(codes)),
             ", ".join(code_name(code) for code in sorted(set(codes)))]
            for (corner, sample), codes in groups.items()]
    lines = [
        "## Trim codes", "",
        f"The production code found by the trimmed bench at each corner and mismatch sample "
        f"({core_view(sheet)}, signoff run, trimmed bench). Runs counts the bench's runs at that "
        "corner or sample, each of which trims again.", "",
        *table(["corner", "mismatch sample", "runs", "code"], rows),
        "",
    ]
    if sheet["second"]:
        first = [codes[0] for (corner, sample), codes in groups.items() if corner == TYPICAL and sample]
        second = [code for _, code in sheet["second"]]
        every = first + second
        lines += [
            f"A second draw of {len(second)} mismatch samples at the typical corner, of another seed "
            f"(`make second-draw`, recorded in doc/second_draw.csv, {core_view(sheet)}, trimmed bench), "
            "trims to "
            f"{', '.join(code_name(code) for code in second)}. Over the {len(every)} samples of both "
            f"draws the code runs from {code_name(min(every))} to {code_name(max(every))}.", "",
        ]
    return lines


def model_section(sheet):
    fit = sheet["model"]["fit"]
    parameters = [[label, fmt(fit["parameters"][key] * scale), unit] for key, label, unit, scale in PARAMETERS]
    return [
        "## Behavioural model", "",
        f"The model is fitted to the {fitted_view(sheet)} at the {fit['corner']} corner with code "
        f"{code_name(fit['code'])} (signoff run, model bench).", "",
        *table(["parameter", "value", "unit"], parameters),
        "",
        "THD is compared on the same stimulus and code. The model bench starts its 64 holds "
        f"{MODEL_SETTLE} clock periods into the transient, after the input's coupling capacitors "
        "have settled, so the transistors' THD here sits below the thd row's figure, whose holds "
        f"start {TRIM_SETTLE} periods in. "
        f"SFDR is taken over {fit['sfdr_samples']} "
        f"coherent model samples holding {fit['sfdr_cycles']} input cycles, at an input amplitude of "
        f"{fmt(fit['input_amplitude_v'])} V.", "",
        *table(["figure", "value", "unit", "view"], [
            ["THD, transistors", fmt(fit["thd_transistor_dbc"]), "dBc", fitted_view(sheet)],
            ["THD, model", fmt(fit["thd_model_dbc"]), "dBc", "model"],
            ["THD error", fmt(fit["thd_error_db"]), "dB", "model"],
            ["SFDR", fmt(fit["sfdr_db"]), "dB", "model"],
        ]),
        "",
    ]


def plot_titles(sheet):
    view = core_view(sheet)
    trim_vdd, trim_temp = sheet["trim"]
    fit = sheet["model"]["fit"]
    return {
        "held_samples.png": f"held samples, typical corner, {view}, mid-scale trim (signoff run, sim bench)",
        "track_response.png": f"track-mode response at the trimmed code, {view} (signoff run, track bench)",
        "trim_feedthrough.png": f"feedthrough at {fmt(trim_temp)} C and {fmt(trim_vdd)} V against trim "
                                f"code, {view} (signoff run, trimmed bench)",
        "model_spectrum.png": f"model spectrum, {fit['sfdr_samples']} samples, fitted to the {fitted_view(sheet)} "
                              "(signoff run, model bench)",
    }


def plots_section(sheet, plot_link):
    view = core_view(sheet)
    trim_vdd, trim_temp = sheet["trim"]
    fit = sheet["model"]["fit"]
    captions = [
        ("held_samples.png", "Held samples",
         f"Output and mid-hold samples at the typical corner with the mid-scale code ({view}, signoff "
         "run, sim bench)."),
        ("track_response.png", "Track-mode response",
         f"Track-mode gain from the source at the trimmed code, typical, slow and fast corners ({view}, "
         "signoff run, track bench)."),
        ("trim_feedthrough.png", "Trim sweep",
         f"Feedthrough of every code at {fmt(trim_temp)} C and {fmt(trim_vdd)} V at the typical, slow and "
         f"fast processes, with the chosen code boxed ({view}, signoff run, trimmed bench)."),
        ("model_spectrum.png", "Model spectrum",
         f"Spectrum of {fit['sfdr_samples']} model samples with the largest spur marked (model fitted to "
         f"the {fitted_view(sheet)}, signoff run, model bench)."),
        ("layout.png", "Layout",
         "The drawn macro with its seven blocks, straps and pins (layout, from build/layout/aegsampler.gds "
         "of `make layout`, drawn by `$PYTHON_EXE -m aegsampler.layout_plot`)."),
    ]
    lines = ["## Plots", ""]
    for name, alt, caption in captions:
        lines += [f"![{alt}]({plot_link}/{name})", "", caption, ""]
    return lines


def render(sheet, plot_link="plots"):
    opening, ports = sheet["readme"]
    lines = [
        "# aegsampler datasheet", "",
        "This file is generated by `make datasheet` from the last `signoff run` of "
        "`signoff/aegsampler.toml` and its model bench"
        + (" and of `signoff/macro.toml`" if "macro" in sheet else "")
        + (" and of `signoff/aegsampler_pair.toml`" if "pair" in sheet else "")
        + ", and must not be edited. It is rebuilt and committed with its generator after each sign-off "
        "run.", "",
        opening, "",
        "## Pins", "",
        *ports, "",
        *conditions_section(sheet),
        *specification_section(sheet),
        *gain_section(sheet),
        *code_section(sheet),
        *model_section(sheet),
        *(macro_section(sheet) if "macro" in sheet else []),
        *(pair_section(sheet, plot_link) if "pair" in sheet else []),
        *plots_section(sheet, plot_link),
    ]
    return "\n".join(lines).rstrip("\n") + "\n"


def draw(sheet, folder):
    folder = Path(folder)
    titles = plot_titles(sheet)
    plots.held_samples(sheet["sim"], folder / "held_samples.png", titles["held_samples.png"])
    plots.track_response(sheet["responses"], folder / "track_response.png", titles["track_response.png"])
    sweeps = {item["folder"].name: (item["sweep"], item["figures"]["code"]) for item in sheet["trimmed"]
              if item["folder"].name in PLOT_CORNERS}
    plots.trim_feedthrough({name: sweeps[name] for name in PLOT_CORNERS}, folder / "trim_feedthrough.png",
                           titles["trim_feedthrough.png"])
    model = sheet["model"]
    plots.model_spectrum(model["frequency"], model["level"], model["spur"], folder / "model_spectrum.png",
                         titles["model_spectrum.png"])
    if "pair" in sheet:
        plots.pair_samples(sheet["pair"]["sim"], folder / "pair_samples.png")


def build(run, output, configs=CONFIGS, readme=README, second=SECOND_DRAW, macro=None, lef=LEF, pair=None):
    output = Path(output)
    folder = output.parent / "plots"
    sheet = collect(run, configs, readme, second, macro, lef, pair)
    layout = folder / "layout.png"
    if not layout.is_file() or not layout.read_bytes().startswith(b"\x89PNG"):
        raise MeasurementError(f"{layout}: no layout plot (python3 -m aegsampler.layout_plot makes it)")
    text = render(sheet, os.path.relpath(folder, output.parent))
    draw(sheet, folder)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    os.replace(partial, output)
    return text


def main(argv):
    if len(argv) == 4 and argv[1] == "--second-draw":
        try:
            record_second_draw(argv[2], argv[3], load_configs(CONFIGS)[1])
        except (MeasurementError, OSError, tomllib.TOMLDecodeError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    options = {}
    while len(argv) >= 5 and argv[-2] in ("--macro", "--pair") and argv[-2][2:] not in options:
        options[argv[-2][2:]] = argv[-1]
        argv = argv[:-2]
    if len(argv) != 3:
        print("usage: python3 -m aegsampler.datasheet RUN OUT.md [--macro MACRO_RUN] [--pair PAIR_RUN]\n"
              "       python3 -m aegsampler.datasheet --second-draw RUN OUT.csv", file=sys.stderr)
        return 2
    try:
        build(argv[1], argv[2], macro=options.get("macro"), pair=options.get("pair"))
    except (MeasurementError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
