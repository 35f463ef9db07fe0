#!/usr/bin/env python3
"""Datasheet plots and tables"""
import argparse
import csv
import dataclasses
import datetime
import hashlib
import importlib.util
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from strand import measure, trim  # noqa: E402
from tools.runs import RunError, git  # noqa: E402

CONFIG = ROOT / "signoff" / "strand.toml"
CORE_CONFIG = ROOT / "signoff" / "strand_core.toml"
RUN = ROOT / "build" / "signoff" / "strand"
CORE = ROOT / "build" / "signoff" / "strand_core"
PLOTS = ROOT / "doc" / "datasheet"
TABLES = ROOT / "doc" / "datasheet_tables.rst"
GENERATED = ("doc/datasheet", "doc/datasheet_tables.rst")

TYPICAL = "tt"
# signoff writes "configured" for a models configuration run on the netlists that its cells configure,
# extracted wherever a layout is listed
VIEWS = ("schematic", "layout", "extracted", "configured")
CELL_WORDS = {"strand_core": "core", "strand_dac": "outer DACs", "strand_dac_centre": "centre DAC",
              "strand_bias": "bias", "strand_sign": "sign"}
CONDITION_UNITS = {"temp": "C", "vdd": "V"}

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")
LIMIT = re.compile(r"at (least|most) (\S+)")
SWEEP_COLUMNS = ("range", "sign", "code0", "code1", "code2", "notch_ghz", "depth_db")
AGREEMENT_COLUMNS = ("target_ghz", "range", "sign", "code0", "code1", "code2", "model_ghz", "model_depth_db",
                     "transistor_ghz", "transistor_depth_db", "difference_mhz")
TRIMMED_COLUMNS = ("target_ghz", "code0", "code1", "code2", "sign", "range", "notch_ghz", "depth_db",
                   "gain_4ghz_db", "s11_db", "response")
FULL_CODE = trim.FULL
RANGE_NAMES = ("low range", "high range")
RANGE_COLOURS = ("tab:blue", "tab:red")
CORNER_COLOURS = ("black", "tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange")

TILT_TARGETS_GHZ = (2.4, 5.45)
TILT_EDGES_HZ = trim.BAND_EDGES_HZ
REFERENCE_HZ = trim.REFERENCE_HZ
RESPONSE_SPAN_HZ = trim.SWEEP[:2]
NOISE_COLUMNS = ("setting", "frequency_ghz", "noise_figure_db")
NOISE_SETTINGS = {"through": "through setting", "notch2400": "2.4 GHz codes", "notch5450": "5.45 GHz codes"}
NOISE_SHOWN_GHZ = (3.1, 4.0, 6.0)
THROUGH_COLUMNS = ("code0", "code1", "code2", "sign", "range", "ripple_db", "alone_ripple_db", "gain_4ghz_db",
                   "s11_db", "response")
IN_BAND_COLUMNS = ("target_ghz", "code0", "code1", "code2", "sign", "range", "notch_ghz", "cancel_db", "width_mhz",
                   "s11_db", "response")
TONE_WINDOW_S = (8.5e-9, 14e-9)
AREA_FIGURE = "strand_core.area_um2"
DPI = 100
LARGEST_PNG = 100_000


def bench_module(name):
    loader = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


TONE = bench_module("tone")
MODEL = bench_module("model")


class DatasheetError(RunError):
    pass


@dataclasses.dataclass
class Spec:
    name: str
    figure: str
    about: str
    unit: str
    low: float
    high: float
    samples: int
    stretch: bool
    config: str


@dataclasses.dataclass
class Value:
    row: str
    where: str
    corner: str
    conditions: tuple
    sample: int
    value: str
    unit: str
    netlist: str


@dataclasses.dataclass
class Judged:
    """One line of signoff's spec/table.md, each cell as printed."""
    row: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str
    path: Path
    line: int


@dataclasses.dataclass
class Summary:
    spec: Spec
    typical: str
    worst: str
    worst_at: str
    spread: str
    cells: dict
    netlist: str
    met: bool


def say(text):
    print(f"datasheet: {text}", flush=True)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# Input files

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{shown(path)}: cannot read the {what} ({error.strerror})") from None


def read_csv(path, columns, what):
    """Rows of a csv file as (line number, {column: text}), each with every named column."""
    lines = read_text(path, what).splitlines()
    if not lines:
        raise DatasheetError(f"{shown(path)}: the {what} is empty")
    reader = csv.reader(lines)
    header = next(reader)
    missing = [name for name in columns if name not in header]
    if missing:
        raise DatasheetError(f"{shown(path)}:1: the {what} lacks the column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{shown(path)}:{number}: {len(fields)} fields, the header has {len(header)}")
        rows.append((number, dict(zip(header, fields))))
    if not rows:
        raise DatasheetError(f"{shown(path)}: the {what} has a header and no rows")
    return rows


def number(path, line, column, text):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{shown(path)}:{line}: {column} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{shown(path)}:{line}: {column} is {text}")
    return value


def whole(path, line, column, text, largest):
    value = number(path, line, column, text)
    if value != int(value) or not 0 <= value <= largest:
        raise DatasheetError(f"{shown(path)}:{line}: {column} '{text}' is not a whole number from 0 to {largest}")
    return int(value)


def read_json(path, what):
    try:
        return json.loads(read_text(path, what))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)}: the {what} is not JSON ({error})") from None


# Specification rows

def load_config(path):
    """The configuration's name, corner names and [[spec]] rows, with its included files."""
    data = tomllib.loads(read_text(path, "configuration"))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        extra = tomllib.loads(read_text(ROOT / include, "included limits"))
        for key in ("corner", "spec"):
            data[key] = data.get(key, []) + extra.get(key, [])
    name = data.get("name", Path(path).stem)
    corners = [corner["name"] for corner in data.get("corner", [])]
    if TYPICAL not in corners:
        raise DatasheetError(f"{shown(path)} has no {TYPICAL} corner")

    specs = []
    for row in data.get("spec", []):
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{shown(path)}: row {row['name']} has neither min nor max")
        # signoff's table names a row by its about, or by its name where it has none.
        specs.append(Spec(row["name"], row["figure"], row.get("about") or row["name"], row.get("unit", ""),
                          row.get("min"), row.get("max"), row.get("samples", 0), row.get("stretch", False), name))
    if not specs:
        raise DatasheetError(f"{shown(path)} holds no [[spec]] row")
    return name, corners, specs


def condition(text):
    try:
        return float(text)
    except ValueError:
        return str(text)


def parse_where(path, line, text):
    """The corner, the sorted conditions and the sample number of a place in values.csv or table.md."""
    words = text.split()
    if not words:
        raise DatasheetError(f"{shown(path)}:{line}: the place is empty")
    corner, sample, conditions = words[0], 0, []
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            count = next(rest, "")
            if not count.isdigit() or int(count) < 1:
                raise DatasheetError(f"{shown(path)}:{line}: place '{text}' has no sample number")
            sample = int(count)
        elif "=" in word:
            key, setting = word.split("=", 1)
            conditions.append((key, condition(setting)))
        else:
            raise DatasheetError(f"{shown(path)}:{line}: cannot read the place '{text}'")
    return corner, tuple(sorted(conditions)), sample


def read_values(path):
    values = []
    for line, row in read_csv(path, VALUE_COLUMNS, "values table"):
        corner, conditions, sample = parse_where(path, line, row["where"])
        if row["netlist"] not in VIEWS:
            raise DatasheetError(f"{shown(path)}:{line}: netlist '{row['netlist']}' is none of {', '.join(VIEWS)}")
        number(path, line, "value", row["value"])
        values.append(Value(row["row"], row["where"], corner, conditions, sample, row["value"], row["unit"],
                            row["netlist"]))
    return values


def table_cells(path, line, text):
    """The cells of one line of a markdown table, with the bars that signoff escaped restored."""
    if not (text.startswith("| ") and text.endswith(" |")):
        raise DatasheetError(f"{shown(path)}:{line}: cannot read the table line '{text}'")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", text[1:-1])]


def read_table(path):
    """{row: Judged} of signoff's spec/table.md, every cell as printed."""
    lines = read_text(path, "specification table").splitlines()
    if not lines:
        raise DatasheetError(f"{shown(path)}: the specification table is empty")
    if table_cells(path, 1, lines[0]) != list(TABLE_COLUMNS):
        raise DatasheetError(f"{shown(path)}:1: the header is not | {' | '.join(TABLE_COLUMNS)} |")
    if len(lines) < 2 or lines[1] != "|---" * len(TABLE_COLUMNS) + "|":
        raise DatasheetError(f"{shown(path)}:2: the line under the header is not {'|---' * len(TABLE_COLUMNS)}|")

    rows = {}
    for line, text in enumerate(lines[2:], start=3):
        cells = table_cells(path, line, text)
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{shown(path)}:{line}: {len(cells)} cells, the header has {len(TABLE_COLUMNS)}")
        found = Judged(*cells, Path(path), line)
        status = STATUS.fullmatch(found.status)
        if not status:
            raise DatasheetError(f"{shown(path)}:{line}: cannot read the status '{found.status}'")
        figures = {"Worst": found.worst, "Where": found.where, "Least": found.least, "Greatest": found.greatest}
        if status[1] == "not measured":
            if any(figures.values()):
                raise DatasheetError(f"{shown(path)}:{line}: a row that is not measured has figures")
        else:
            for column, cell in figures.items():
                if column != "Where":
                    number(path, line, column, cell)
                elif not cell:
                    raise DatasheetError(f"{shown(path)}:{line}: the row is {found.status} and has no place")
        if not found.row:
            raise DatasheetError(f"{shown(path)}:{line}: the row has no name")
        if found.row in rows:
            raise DatasheetError(f"{shown(path)}:{line}: row '{found.row}' appears twice")
        rows[found.row] = found
    if not rows:
        raise DatasheetError(f"{shown(path)}: the specification table has a header and no rows")
    return rows


def read_limits(judged):
    """(min, max) of a Limit cell: 'at least A', 'at most B', both with a comma between, or 'no limit'."""
    bars = {"least": None, "most": None}
    if judged.limit != "no limit":
        for part in judged.limit.split(", "):
            found = LIMIT.fullmatch(part)
            if not found or bars[found[1]] is not None:
                raise DatasheetError(f"{shown(judged.path)}:{judged.line}: cannot read the limit '{judged.limit}'")
            bars[found[1]] = number(judged.path, judged.line, "Limit", found[2])
    return bars["least"], bars["most"]


# Rows as signoff judged them

def conditions_text(conditions):
    parts = []
    for key, setting in conditions:
        if key in CONDITION_UNITS and isinstance(setting, float):
            parts.append(f"{setting:g} {CONDITION_UNITS[key]}")
        else:
            parts.append(f"{key}={setting:g}" if isinstance(setting, float) else f"{key}={setting}")
    return ", ".join(parts)


def place_text(corner, conditions, sample, samples=0):
    parts = [corner]
    if sample:
        parts.append(f"sample {sample} of {samples}" if samples else f"sample {sample}")
    if conditions:
        parts.append(conditions_text(conditions))
    return ", ".join(parts)


def values_text(values, unit=""):
    """Values as values.csv gives them, each with its conditions where it has any."""
    return ", ".join(f"{value.value} {unit}".strip() + (f" ({conditions_text(value.conditions)})"
                                                        if value.conditions else "") for value in values)


def judged_row(table, path, spec):
    """The line of signoff's table that judges one row."""
    found = table.get(spec.about)
    if found is None:
        raise DatasheetError(f"{shown(path)} has no line for row {spec.name} of {spec.config} ('{spec.about}')")
    return found


def summarize(spec, judged, values, corners):
    """One row's worst figure, place, spread and status as signoff's table prints them, and its values."""
    # take the judgement as printed, after checking that it is this row's
    where = f"{shown(judged.path)}:{judged.line}"
    low, high = read_limits(judged)
    for bar, mine in ((low, spec.low), (high, spec.high)):
        if (bar is None) != (mine is None) or bar is not None and not math.isclose(bar, mine, rel_tol=1e-6):
            raise DatasheetError(f"{where}: row {spec.name} is judged '{judged.limit}' in the run, and "
                                 f"{limit_text(spec)} in {spec.config}")
    if judged.unit != spec.unit:
        raise DatasheetError(f"{where}: row {spec.name} is in '{judged.unit}' in the run and in '{spec.unit}' "
                             f"in {spec.config}")
    status = STATUS.fullmatch(judged.status)[1]
    if status not in ("met", "missed"):
        raise DatasheetError(f"{where}: row {spec.name} is {status} in the run, so it has no judged worst figure")
    worst_at = place_text(*parse_where(judged.path, judged.line, judged.where), spec.samples)
    spread = judged.least if judged.least == judged.greatest else f"{judged.least} to {judged.greatest}"

    # copy the row's values at each corner
    mine = [value for value in values if value.row == spec.name]
    if not mine:
        raise DatasheetError(f"row {spec.name} of {spec.config} has no value in the run")
    units = {value.unit for value in mine}
    if units != {spec.unit}:
        raise DatasheetError(f"row {spec.name} is in {', '.join(repr(unit) for unit in sorted(units))} "
                             f"in the run and in '{spec.unit}' in {spec.config}")
    netlists = {value.netlist for value in mine}
    if len(netlists) != 1:
        raise DatasheetError(f"row {spec.name} mixes the netlists {', '.join(sorted(netlists))}")
    strays = sorted({value.corner for value in mine} - set(corners))
    if strays:
        raise DatasheetError(f"row {spec.name} has values at {', '.join(strays)}, which {spec.config} lacks")
    nominal = [value for value in mine if not value.sample]
    sampled = [value for value in mine if value.sample]
    if sampled:
        spread += f" over {len(sampled)} samples"
    at_typical = [value for value in nominal if value.corner == TYPICAL]
    cells = {}
    for corner in corners:
        here = [value for value in nominal if value.corner == corner]
        if here:
            cells[corner] = values_text(here)
        elif any(value.corner == corner for value in sampled):
            cells[corner] = "samples only"
        else:
            cells[corner] = "not judged"

    return Summary(spec, values_text(at_typical, spec.unit) if at_typical else None,
                   f"{judged.worst} {spec.unit}".strip(), worst_at, spread, cells, netlists.pop(), status == "met")


def limit_text(spec):
    unit = f" {spec.unit}" if spec.unit else ""
    if spec.low is not None and spec.high is not None:
        text = f"{spec.low:g} to {spec.high:g}{unit}"
    elif spec.low is not None:
        text = f"at least {spec.low:g}{unit}"
    else:
        text = f"at most {spec.high:g}{unit}"
    return f"{text} (stretch)" if spec.stretch else text


# Views

def cell_words(names):
    ordered = [CELL_WORDS[name] for name in CELL_WORDS if name in names]
    ordered += sorted(name for name in names if name not in CELL_WORDS)
    return ordered[0] if len(ordered) == 1 else f"{', '.join(ordered[:-1])} and {ordered[-1]}"


def netlist_kinds(run):
    """Each cell's netlist in the run, extracted or schematic, from the run's netlists folder."""
    folder = Path(run) / "netlists"
    kinds = {}
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            kinds[path.name[:-len(".schematic.spice")]] = "schematic"
        elif "extracted" in read_text(path, "netlist").split("\n", 1)[0]:
            kinds[path.name[:-len(".spice")]] = "extracted"
        else:
            raise DatasheetError(f"{shown(path)}: cannot tell whether this netlist is extracted")
    if not kinds:
        raise DatasheetError(f"{shown(folder)}: no netlists, so the view of the run is unknown")
    return kinds


def base_view(netlist, kinds, run):
    extracted = [name for name, kind in kinds.items() if kind == "extracted"]
    schematic = [name for name, kind in kinds.items() if kind == "schematic"]
    if netlist in ("layout", "extracted", "configured"):
        if schematic:
            raise DatasheetError(f"{shown(run)}: values.csv says {netlist}, but the netlists of "
                                 f"{', '.join(schematic)} are schematics")
        return f"extracted {cell_words(extracted)}"
    if not extracted:
        return "schematic"
    return f"extracted {cell_words(extracted)} with schematic {cell_words(schematic)}"


def stand_ins(run, bench, cells):
    """Copies of a cell in the project's benches folder that the bench's decks include, by their title line."""
    found = {}
    for deck in sorted((Path(run) / "spec" / bench).glob(f"{TYPICAL}/*.sp")):
        for line in read_text(deck, "deck").splitlines():
            words = line.split()
            if len(words) != 2 or words[0].lower() != ".include":
                continue
            path = Path(words[1].strip('"'))
            if path.parent.name != "benches" or path.name in found:
                continue
            text = read_text(ROOT / "benches" / path.name, "bench netlist")
            subcircuits = [entry.split()[1] for entry in text.splitlines() if entry.lower().startswith(".subckt ")]
            if any(subcircuit.startswith(f"{cell}_") for subcircuit in subcircuits for cell in cells):
                found[path.name] = text.split("\n", 1)[0].lstrip("*").strip()
    return [f"the schematic {title} (benches/{name})" for name, title in found.items()]


def view(spec, netlist, kinds, run):
    bench = spec.figure.split(".", 1)[0]
    text = base_view(netlist, kinds, run)
    extra = stand_ins(run, bench, kinds)
    if extra:
        text += ", and " + " and ".join(extra)
    return f"model against {text}" if bench == "model" else text


# Provenance

def changed_inputs(report):
    """Recorded input files whose digest differs from this tree's copy."""
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def provenance(reports, label):
    """The comment that names the runs, and the name given to them in the tables."""
    folders = " and ".join(shown(folder) for folder in reports)
    commit = git("rev-parse", "HEAD")

    # signoff records no commit in a run folder, so take the tree's own at generation time and say so. The
    # outputs of this script are left out, since an earlier generation may have changed them.
    dirty = bool(git("status", "--porcelain", "--", ".", *(f":(exclude){path}" for path in GENERATED)))
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    source = (f"The run folders record no commit, so this is the commit that git gave at generation time, "
              f"{now}: {commit}" + (" with uncommitted changes." if dirty else ", clean."))
    dates = []
    for folder in reports:
        stamp = datetime.datetime.fromtimestamp((Path(folder) / "report.json").stat().st_mtime,
                                                datetime.timezone.utc)
        dates.append(f"{shown(folder)}/report.json is dated {stamp:%Y-%m-%d %H:%M UTC}")
    changed = sorted({name for report in reports.values() for name in changed_inputs(report)})
    inputs = ("Every input file that the runs recorded matches this tree." if not changed else
              f"These input files of the runs differ from this tree or are missing here: {', '.join(changed)}.")
    note = (f"Generated by tools/datasheet.py (make datasheet) from {folders}. {source} "
            f"{' and '.join(dates)}. {inputs}")
    name = label or commit[:7] + (" (uncommitted changes)" if dirty else "")
    return note, name, changed


# Model sweep and agreement

def read_sweep(path):
    """{range: (x, notch_ghz, depth_db, (code0, code2))}, with x the centre code, negative for sign 1."""
    points = {}
    outer = {}
    for line, row in read_csv(path, SWEEP_COLUMNS, "model sweep"):
        range_bit = whole(path, line, "range", row["range"], 1)
        sign = whole(path, line, "sign", row["sign"], 1)
        codes = [whole(path, line, name, row[name], FULL_CODE) for name in ("code0", "code1", "code2")]
        if outer.setdefault(range_bit, (codes[0], codes[2])) != (codes[0], codes[2]):
            raise DatasheetError(f"{shown(path)}:{line}: outer codes {codes[0]}, {codes[2]} differ from "
                                 f"{outer[range_bit][0]}, {outer[range_bit][1]} of the range's first row")
        if bool(row["notch_ghz"]) != bool(row["depth_db"]):
            raise DatasheetError(f"{shown(path)}:{line}: notch_ghz and depth_db must both be given or both empty")
        notch = number(path, line, "notch_ghz", row["notch_ghz"]) if row["notch_ghz"] else math.nan
        depth = number(path, line, "depth_db", row["depth_db"]) if row["depth_db"] else math.nan
        key = (range_bit, sign, codes[1])
        if key in points:
            raise DatasheetError(f"{shown(path)}:{line}: range {range_bit} sign {sign} code {codes[1]} appears twice")
        points[key] = (notch, depth)

    curves = {}
    for range_bit in (0, 1):
        missing = [f"sign {sign} code {code}" for sign in (0, 1) for code in range(FULL_CODE + 1)
                   if (range_bit, sign, code) not in points]
        if missing:
            raise DatasheetError(f"{shown(path)}: range {range_bit} lacks {', '.join(missing[:3])}"
                                 + (f" and {len(missing) - 3} more" if len(missing) > 3 else ""))
        order = [(1, code) for code in range(FULL_CODE, -1, -1)] + [(0, code) for code in range(FULL_CODE + 1)]
        x = np.array([-code if sign else code for sign, code in order], dtype=float)
        notch = np.array([points[range_bit, sign, code][0] for sign, code in order])
        depth = np.array([points[range_bit, sign, code][1] for sign, code in order])
        if not np.any(np.isfinite(notch)):
            raise DatasheetError(f"{shown(path)}: range {range_bit} has no notch at any code")
        curves[range_bit] = (x, notch, depth, outer[range_bit])
    return curves


def read_agreement(path):
    points = []
    for line, row in read_csv(path, AGREEMENT_COLUMNS, "model agreement table"):
        range_bit = whole(path, line, "range", row["range"], 1)
        sign = whole(path, line, "sign", row["sign"], 1)
        codes = [whole(path, line, name, row[name], FULL_CODE) for name in ("code0", "code1", "code2")]
        points.append({"target_ghz": number(path, line, "target_ghz", row["target_ghz"]), "range": range_bit,
                       "x": -codes[1] if sign else codes[1], "outer": (codes[0], codes[2]),
                       "transistor_ghz": number(path, line, "transistor_ghz", row["transistor_ghz"]),
                       "difference_mhz": number(path, line, "difference_mhz", row["difference_mhz"])})
    return points


def check_balance(path, curves, points):
    """The sweep's outer codes must be those that the model trim found at each range's balance target."""
    for range_bit, target_hz in MODEL.BALANCE_HZ.items():
        found = [point for point in points if round(point["target_ghz"] * 1e3) == round(target_hz / 1e6)]
        if len(found) != 1:
            raise DatasheetError(f"{shown(path)}: {len(found) or 'no'} rows for the {target_hz / 1e9:g} GHz target, "
                                 "expected one")
        if found[0]["outer"] != curves[range_bit][3]:
            raise DatasheetError(f"{shown(path)}: outer codes {found[0]['outer']} at {target_hz / 1e9:g} GHz differ "
                                 f"from {curves[range_bit][3]} of the sweep beside it")


# Trimmed responses

def trimmed_row(path, rows, target_ghz):
    found = [(line, row) for line, row in rows
             if round(number(path, line, "target_ghz", row["target_ghz"]) * 1e3) == round(target_ghz * 1e3)]
    if len(found) != 1:
        raise DatasheetError(f"{shown(path)}: {len(found) or 'no'} rows for the {target_ghz:g} GHz target, "
                             "expected one")
    return found[0]


def response(folder, target_ghz):
    """The trimmed response at one target, its passband tilt, and its codes."""
    path = Path(folder) / "trimmed.csv"
    line, row = trimmed_row(path, read_csv(path, TRIMMED_COLUMNS, "trimmed-code table"), target_ghz)
    codes = [whole(path, line, name, row[name], FULL_CODE) for name in ("code0", "code1", "code2")]
    sign = whole(path, line, "sign", row["sign"], 1)
    range_bit = whole(path, line, "range", row["range"], 1)
    name = row["response"]

    # read the sweep and check it against the row
    found = sweep(folder, name, path, line)
    frequency, gain, s11 = found["frequency"], found["gain"], found["s11"]
    try:
        edges = [20 * math.log10(abs(measure.interpolate(frequency, gain, edge))) for edge in TILT_EDGES_HZ]
        reference = 20 * math.log10(abs(measure.interpolate(frequency, gain, REFERENCE_HZ)))
        worst_s11 = measure.worst_s11_db(frequency, s11)
    except measure.MeasureError as error:
        raise DatasheetError(f"{shown(Path(folder) / name)}: {error}") from None

    # The csv rounds the 4 GHz gain to 1 mdB and S11 to 10 mdB, so compare within that.
    for column, value, step in (("gain_4ghz_db", reference, 1e-3), ("s11_db", worst_s11, 1e-2)):
        listed = number(path, line, column, row[column])
        if abs(value - listed) > 0.6 * step:
            raise DatasheetError(f"{shown(Path(folder) / name)}: {column} is {value:.3f} dB, but {shown(path)}:{line} "
                                 f"gives {listed:g} dB, so the file is not that row's response")

    span = (frequency >= RESPONSE_SPAN_HZ[0]) & (frequency <= RESPONSE_SPAN_HZ[1])
    return {"target_ghz": target_ghz, "codes": codes, "sign": sign, "range": range_bit,
            "frequency": frequency[span], "s21_db": 20 * np.log10(np.maximum(np.abs(gain[span]), 1e-30)),
            "s11_db": 20 * np.log10(np.maximum(np.abs(s11[span]), 1e-30)),
            "edges_db": edges, "tilt_db": edges[1] - edges[0]}


# Tone test

def tone_waveforms(folder):
    """Incident wave and output with and without the tone, and their difference, over the plot window."""
    runs = {}
    for label, stem in (("tone_run", "tone_run"), ("monocycle_run", "monocycle_repeated")):
        path = Path(folder) / f"{stem}.txt"
        try:
            data = measure.read_wrdata(path)
        except measure.MeasureError as error:
            raise DatasheetError(str(error)) from None
        missing = [vector for vector in ("time", "incident", "out") if vector not in data]
        if missing:
            raise DatasheetError(f"{shown(path)}: no {', '.join(missing)} vector")
        time = data["time"]
        if time[0] > TONE_WINDOW_S[0] or time[-1] < TONE_WINDOW_S[1]:
            raise DatasheetError(f"{shown(path)}: the run spans {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
                                 f"short of {TONE_WINDOW_S[0] * 1e9:g} to {TONE_WINDOW_S[1] * 1e9:g} ns")
        if not np.all(np.diff(time) > 0):
            raise DatasheetError(f"{shown(path)}: time is not strictly increasing")
        runs[label] = data

    # The two runs step their own times, so resample both onto the finer step before subtracting.
    step = min(float(np.median(np.diff(data["time"]))) for data in runs.values())
    grid = np.arange(TONE_WINDOW_S[0], TONE_WINDOW_S[1], step)
    waves = {"time": grid}
    for label, data in runs.items():
        for vector in ("incident", "out"):
            waves[f"{label}_{vector}"] = np.interp(grid, data["time"], data[vector])
    waves["difference"] = waves["tone_run_out"] - waves["monocycle_run_out"]

    # fit the tone and its harmonics over the bench's window, as the bench does
    start = TONE.STOP - TONE.FIT
    if min(data["time"][0] for data in runs.values()) > start or \
            max(data["time"][-1] for data in runs.values()) < TONE.STOP * (1 - 1e-6):
        raise DatasheetError(f"{shown(folder)}: the runs do not span the fit window from {start * 1e9:g} to "
                             f"{TONE.STOP * 1e9:g} ns")
    fit_grid = np.arange(start, TONE.STOP, step)
    difference = np.interp(fit_grid, runs["tone_run"]["time"], runs["tone_run"]["out"]) - \
        np.interp(fit_grid, runs["monocycle_run"]["time"], runs["monocycle_run"]["out"])
    basis = [np.ones(fit_grid.size)]
    for harmonic in (1, 2, 3):
        phase = 2 * math.pi * harmonic * TONE.TONE_HZ * fit_grid
        basis += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(basis), difference, rcond=None)
    phase = 2 * math.pi * TONE.TONE_HZ * grid
    waves["residual"] = solution[1] * np.cos(phase) + solution[2] * np.sin(phase)
    waves["residual_amplitude"] = math.hypot(solution[1], solution[2])
    waves["harmonic_amplitude"] = math.hypot(solution[5], solution[6])
    return waves


# Settings beyond the specification

def sweep(folder, name, path, line):
    """Frequency, |S21| and |S11| in dB of a response sweep named in a table row."""
    if not name or Path(name).name != name:
        raise DatasheetError(f"{shown(path)}:{line}: response '{name}' is not a file name in the same folder")
    try:
        data = measure.read_wrdata(Path(folder) / name)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    missing = [vector for vector in ("frequency", "gain", "vin", "iin") if vector not in data]
    if missing:
        raise DatasheetError(f"{shown(Path(folder) / name)}: no {', '.join(missing)} vector")
    frequency, gain = data["frequency"], data["gain"]
    if frequency[0] > RESPONSE_SPAN_HZ[0] or frequency[-1] < RESPONSE_SPAN_HZ[1]:
        raise DatasheetError(f"{shown(Path(folder) / name)}: the sweep spans {frequency[0] / 1e9:g} to "
                             f"{frequency[-1] / 1e9:g} GHz, short of {RESPONSE_SPAN_HZ[0] / 1e9:g} to "
                             f"{RESPONSE_SPAN_HZ[1] / 1e9:g} GHz")
    if not all(np.iscomplexobj(data[vector]) for vector in ("gain", "vin", "iin")):
        raise DatasheetError(f"{shown(Path(folder) / name)}: gain, vin and iin must be complex")
    s11 = (data["vin"] - 100 * data["iin"]) / (data["vin"] + 100 * data["iin"])
    return {"frequency": frequency, "gain": gain, "s11": s11,
            "s21_db": 20 * np.log10(np.maximum(np.abs(gain), 1e-30)),
            "s11_db": 20 * np.log10(np.maximum(np.abs(s11), 1e-30))}


def read_noise(path):
    """{setting: (frequencies in GHz, noise figures in dB)} from a notch run's noise table."""
    found = {}
    for line, row in read_csv(path, NOISE_COLUMNS, "noise-figure table"):
        setting = row["setting"]
        if setting not in NOISE_SETTINGS:
            raise DatasheetError(f"{shown(path)}:{line}: setting '{setting}' is none of {', '.join(NOISE_SETTINGS)}")
        frequency = round(number(path, line, "frequency_ghz", row["frequency_ghz"]), 3)
        if frequency in found.setdefault(setting, {}):
            raise DatasheetError(f"{shown(path)}:{line}: {setting} at {frequency:g} GHz appears twice")
        found[setting][frequency] = number(path, line, "noise_figure_db", row["noise_figure_db"])
    for setting in NOISE_SETTINGS:
        missing = [f"{frequency:g}" for frequency in NOISE_SHOWN_GHZ if frequency not in found.get(setting, {})]
        if missing:
            raise DatasheetError(f"{shown(path)}: no noise figure of the {NOISE_SETTINGS[setting]} at "
                                 f"{', '.join(missing)} GHz")
    return {setting: (np.array(sorted(values)), np.array([values[key] for key in sorted(values)]))
            for setting, values in found.items()}


def read_through(folder):
    """The through setting of a notch run: codes, figures and sweep, the ripple checked against the sweep."""
    path = Path(folder) / "through.csv"
    rows = read_csv(path, THROUGH_COLUMNS, "through-setting table")
    if len(rows) != 1:
        raise DatasheetError(f"{shown(path)}: {len(rows)} rows, expected one")
    line, row = rows[0]
    found = {"codes": [whole(path, line, name, row[name], FULL_CODE) for name in ("code0", "code1", "code2")],
             "sign": whole(path, line, "sign", row["sign"], 1), "range": whole(path, line, "range", row["range"], 1)}
    found.update({name: number(path, line, name, row[name])
                  for name in ("ripple_db", "alone_ripple_db", "gain_4ghz_db", "s11_db")})
    found["sweep"] = sweep(folder, row["response"], path, line)
    try:
        ripple = measure.ripple_db(found["sweep"]["frequency"], found["sweep"]["gain"], *TILT_EDGES_HZ)
    except measure.MeasureError as error:
        raise DatasheetError(f"{shown(Path(folder) / row['response'])}: {error}") from None
    if abs(ripple - found["ripple_db"]) > 1e-3:
        raise DatasheetError(f"{shown(Path(folder) / row['response'])}: ripple {ripple:.4f} dB, but {shown(path)}:"
                             f"{line} gives {found['ripple_db']:g} dB, so the file is not that row's response")
    return found


def read_in_band(folder):
    """The notches inside the passband of a notch run, each with its sweep."""
    path = Path(folder) / "in_band.csv"
    found = []
    for line, row in read_csv(path, IN_BAND_COLUMNS, "in-band notch table"):
        entry = {"target_ghz": number(path, line, "target_ghz", row["target_ghz"]),
                 "codes": [whole(path, line, name, row[name], FULL_CODE) for name in ("code0", "code1", "code2")],
                 "sign": whole(path, line, "sign", row["sign"], 1), "range": whole(path, line, "range", row["range"], 1),
                 "notch_ghz": number(path, line, "notch_ghz", row["notch_ghz"]),
                 "cancel_db": number(path, line, "cancel_db", row["cancel_db"]),
                 "width_mhz": number(path, line, "width_mhz", row["width_mhz"]) if row["width_mhz"] else None,
                 "s11_db": number(path, line, "s11_db", row["s11_db"])}
        entry["sweep"] = sweep(folder, row["response"], path, line)
        found.append(entry)
    return found


# Plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed (python3 -m pip install -r requirements.txt)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(plt, figure, path, caption, source):
    figure.text(0.01, 0.005, caption, fontsize=7, va="bottom", ha="left", wrap=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # Store the plot with a palette of 256 colours to keep dense traces small.
    from PIL import Image, PngImagePlugin
    info = PngImagePlugin.PngInfo()
    for key, text in (("Software", "tools/datasheet.py"), ("Source", source), ("Description", caption)):
        info.add_text(key, text)
    path.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True, pnginfo=info)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise DatasheetError(f"{shown(path)} is {size / 1e3:.0f} kB, over {LARGEST_PNG / 1e3:.0f} kB")
    say(f"wrote {shown(path)} ({size / 1e3:.0f} kB)")


def shade_ranges(axes):
    for index, (low, high) in enumerate(trim.RANGES_HZ):
        axes.axhspan(low / 1e9, high / 1e9, color="0.92", zorder=0, label=None if index else "target ranges")


def plot_tuning(path, curves, points, limit_db, caption, source):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    shade_ranges(axes)
    for range_bit, (x, notch, depth, outer) in curves.items():
        colour = RANGE_COLOURS[range_bit]
        deep = np.where(depth >= limit_db, notch, np.nan)
        axes.plot(x, notch, color=colour, linewidth=0.8, linestyle=":")
        axes.plot(x, deep, color=colour, linewidth=1.8,
                  label=f"model, {RANGE_NAMES[range_bit]} (c0 {outer[0]}, c2 {outer[1]})")
    for range_bit in (0, 1):
        mine = [point for point in points if point["range"] == range_bit]
        if mine:
            axes.plot([point["x"] for point in mine], [point["transistor_ghz"] for point in mine], "o",
                      color=RANGE_COLOURS[range_bit], markerfacecolor="white", markersize=6,
                      label=f"transistors, {RANGE_NAMES[range_bit]} trimmed codes")
    axes.set_xlim(-FULL_CODE - 3, FULL_CODE + 3)
    axes.set_xlabel("Centre tap code c1 (negative for s1 = 1)")
    axes.set_ylabel("Notch frequency (GHz)")
    axes.set_title(f"Notch tuning at {TYPICAL} (solid: depth at least {limit_db:g} dB, dotted: shallower)",
                   fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(plt, figure, path, caption, source)


def plot_corners(path, corners, limit_db, caption, source):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    shade_ranges(axes)
    for colour, (corner, curves) in zip(CORNER_COLOURS, corners.items()):
        for range_bit, (x, notch, depth, outer) in curves.items():
            deep = np.where(depth >= limit_db, notch, np.nan)
            axes.plot(x, deep, color=colour, linewidth=1.2, linestyle="-" if range_bit else "--",
                      label=f"{corner}, {RANGE_NAMES[range_bit]} (c0 {outer[0]}, c2 {outer[1]})")
    axes.set_xlim(-FULL_CODE - 3, FULL_CODE + 3)
    axes.set_xlabel("Centre tap code c1 (negative for s1 = 1)")
    axes.set_ylabel("Notch frequency (GHz)")
    axes.set_title(f"Model notch tuning at each corner (depth at least {limit_db:g} dB)", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=6.5, loc="upper left", ncol=2)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(plt, figure, path, caption, source)


def plot_response(path, responses, caption, source):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for colour, found in zip(RANGE_COLOURS, responses):
        label = (f"{found['target_ghz']:g} GHz codes {', '.join(map(str, found['codes']))}, "
                 f"s1 {found['sign']}, range {found['range']}")
        frequency = found["frequency"] / 1e9
        top.plot(frequency, found["s21_db"], color=colour, linewidth=1.2, label=label)
        bottom.plot(frequency, found["s11_db"], color=colour, linewidth=1.2, label=label)
    for axes in (top, bottom):
        axes.axvspan(TILT_EDGES_HZ[0] / 1e9, TILT_EDGES_HZ[1] / 1e9, color="0.93", zorder=0)
        axes.grid(True, linewidth=0.4)
    top.legend(fontsize=7, loc="lower left")
    top.set_ylabel("|S21| (dB)")
    bottom.set_ylabel("|S11| (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_xlim(RESPONSE_SPAN_HZ[0] / 1e9, RESPONSE_SPAN_HZ[1] / 1e9)
    top.set_title(f"Trimmed response at {TYPICAL}, 100 ohm differential (passband shaded)", fontsize=9)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(plt, figure, path, caption, source)


def plot_noise(path, noise, caption, source):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for colour, (setting, name) in zip(("black", "tab:blue", "tab:red"), NOISE_SETTINGS.items()):
        frequency, value = noise[TYPICAL][setting]
        axes.plot(frequency, value, color=colour, linewidth=1.6, label=f"{name}, {TYPICAL}")
    for colour, (corner, settings) in zip(CORNER_COLOURS[3:], ((corner, settings) for corner, settings in noise.items()
                                                                if corner != TYPICAL)):
        frequency, value = settings["through"]
        axes.plot(frequency, value, color=colour, linewidth=0.9, linestyle="--", label=f"through setting, {corner}")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_title("Noise figure, 100 ohm differential source at 290 K, noiseless load", fontsize=9)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="upper center", ncol=2)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(plt, figure, path, caption, source)


def plot_settings(path, throughs, in_band, caption, source):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    for colour, (corner, found) in zip(CORNER_COLOURS, throughs.items()):
        codes = ", ".join(map(str, [*found["codes"], found["sign"], found["range"]]))
        top.plot(found["sweep"]["frequency"] / 1e9, found["sweep"]["s21_db"], color=colour, linewidth=1.1,
                 label=f"{corner} ({codes}), ripple {found['ripple_db']:.2f} dB")
    top.set_ylim(-6, 8)
    top.set_title("Through setting at each corner (top) and notches inside the passband at "
                  f"{TYPICAL} (bottom)", fontsize=9)
    for colour, found in zip(("tab:blue", "tab:green", "tab:red"), in_band):
        codes = ", ".join(map(str, [*found["codes"], found["sign"], found["range"]]))
        bottom.plot(found["sweep"]["frequency"] / 1e9, found["sweep"]["s21_db"], color=colour, linewidth=1.1,
                    label=f"{found['target_ghz']:g} GHz ({codes})")
    bottom.set_ylim(-50, 10)
    for axes in (top, bottom):
        axes.axvspan(TILT_EDGES_HZ[0] / 1e9, TILT_EDGES_HZ[1] / 1e9, color="0.93", zorder=0)
        axes.grid(True, linewidth=0.4)
        axes.set_ylabel("|S21| (dB)")
        axes.legend(fontsize=7, loc="lower left" if axes is bottom else "lower center")
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_xlim(RESPONSE_SPAN_HZ[0] / 1e9, RESPONSE_SPAN_HZ[1] / 1e9)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(plt, figure, path, caption, source)


def plot_tone(path, waves, rejection, caption, source):
    plt = pyplot()
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 6.2))
    time = waves["time"] * 1e9
    for panel, vector, name in ((axes[0], "incident", "Incident (mV)"), (axes[1], "out", "Output (mV)")):
        panel.plot(time, waves[f"tone_run_{vector}"] * 1e3, color="tab:red", linewidth=0.9, label="with tone")
        panel.plot(time, waves[f"monocycle_run_{vector}"] * 1e3, color="black", linewidth=0.9,
                   label="monocycles alone")
        panel.set_ylabel(name)
        panel.legend(fontsize=7, loc="upper right")

    # Clip the monocycle products so that the difference between the pulses stays readable. Pulses
    # are taken as 0.3 ns either side of where the output exceeds 1% of its peak.
    loud = np.abs(waves["monocycle_run_out"]) > 0.01 * np.abs(waves["monocycle_run_out"]).max()
    spread = int(0.3e-9 / (waves["time"][1] - waves["time"][0]))
    quiet = np.convolve(loud, np.ones(2 * spread + 1), mode="same") == 0
    reach = 1.5e3 * np.abs(waves["difference"][quiet if quiet.any() else slice(None)]).max()
    axes[2].plot(time, waves["difference"] * 1e3, color="0.6", linewidth=0.7,
                 label=f"with tone minus without, third harmonic {waves['harmonic_amplitude'] * 1e3:.2f} mV")
    axes[2].plot(time, waves["residual"] * 1e3, color="tab:blue", linewidth=1.4,
                 label=f"its 2.4 GHz part, {waves['residual_amplitude'] * 1e6:.0f} uV "
                       f"(fit from {(TONE.STOP - TONE.FIT) * 1e9:g} to {TONE.STOP * 1e9:g} ns)")
    axes[2].set_ylim(-reach, reach)
    axes[2].set_ylabel("Output (mV)")
    axes[2].set_xlabel("Time (ns)")
    axes[2].set_title(f"Residual tone (pulses clipped), rejection {rejection}", fontsize=8)
    axes[2].legend(fontsize=7, loc="upper right")
    for panel in axes:
        panel.grid(True, linewidth=0.4)
    axes[0].set_title(f"2.4 GHz tone of 50 mV with monocycles at {TYPICAL}, 2.4 GHz trimmed codes", fontsize=9)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(plt, figure, path, caption, source)


# Tables

def list_table(title, rows, widths):
    for row in rows:
        for text in row:
            if not str(text).strip():
                raise DatasheetError(f"table '{title}' would hold an empty cell in row '{row[0]}'")
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {text}" for text in row[1:]]
    return lines + [""]


def characteristics_rows(summaries, views, names):
    rows = [["Parameter", "Row", "Limit", f"Typical ({TYPICAL})", "Worst", "Worst at", "View", "Run"]]
    for summary in summaries:
        spec = summary.spec
        worst = summary.worst if summary.met else f"{summary.worst} (outside the limit)"
        rows.append([spec.about, f"``{spec.name}``", limit_text(spec), summary.typical or summary.cells[TYPICAL],
                     worst, summary.worst_at, views[spec.name], names[spec.config]])
    return rows


def corner_rows(summaries, corners):
    rows = [["Row", *corners, "Least to greatest"]]
    for summary in summaries:
        unit = f" ({summary.spec.unit})" if summary.spec.unit else ""
        rows.append([f"``{summary.spec.name}``{unit}", *(summary.cells[corner] for corner in corners),
                     summary.spread])
    return rows


def tilt_rows(responses, view_text, name):
    rows = [["Target", "Codes (c0, c1, c2, s1, range)", "Gain at 3.1 GHz", "Gain at 6 GHz", "Tilt", "View", "Run"]]
    for found in responses:
        rows.append([f"{found['target_ghz']:g} GHz",
                     ", ".join(map(str, [*found["codes"], found["sign"], found["range"]])),
                     f"{found['edges_db'][0]:.2f} dB", f"{found['edges_db'][1]:.2f} dB",
                     f"{found['tilt_db']:+.2f} dB", view_text, name])
    return rows


def noise_rows(noise, view_text, name):
    rows = [["Corner", "Setting", *(f"{frequency:g} GHz" for frequency in NOISE_SHOWN_GHZ), "View", "Run"]]
    for corner, settings in noise.items():
        for setting, label in NOISE_SETTINGS.items():
            frequency, value = settings[setting]
            shown_values = [value[np.flatnonzero(np.isclose(frequency, at))[0]] for at in NOISE_SHOWN_GHZ]
            rows.append([corner, label, *(f"{value:.2f} dB" for value in shown_values), view_text, name])
    return rows


def through_rows(throughs, view_text, name):
    rows = [["Corner", "Codes (c0, c1, c2, s1, range)", "Ripple", "Ripple, outer taps at 0", "Gain at 4 GHz",
             "Worst S11", "View", "Run"]]
    for corner, found in throughs.items():
        rows.append([corner, ", ".join(map(str, [*found["codes"], found["sign"], found["range"]])),
                     f"{found['ripple_db']:.2f} dB", f"{found['alone_ripple_db']:.2f} dB",
                     f"{found['gain_4ghz_db']:.2f} dB", f"{found['s11_db']:.1f} dB", view_text, name])
    return rows


def in_band_rows(in_band, view_text, name):
    rows = [["Target", "Codes (c0, c1, c2, s1, range)", "Notch", "Cancellation depth", "Width at 10 dB", "View",
             "Run"]]
    for found in in_band:
        rows.append([f"{found['target_ghz']:g} GHz", ", ".join(map(str, [*found["codes"], found["sign"], found["range"]])),
                     f"{found['notch_ghz']:.4f} GHz", f"{found['cancel_db']:.1f} dB",
                     "none" if found["width_mhz"] is None else f"{found['width_mhz']:.0f} MHz", view_text, name])
    return rows


def core_area(report):
    """The core's area and the check that measured it, or None where the report has no area."""
    value = report.get("figures", {}).get(AREA_FIGURE)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DatasheetError(f"the core run's {AREA_FIGURE} {value!r} is not a positive number")
    checks = [name for name, check in report.get("checks", {}).items() if AREA_FIGURE in check.get("figures", {})]
    return float(value), checks[0] if checks else "sign-off"


def tables_text(note, summaries, views, names, corners, responses, tilt_view, area, core, settings):
    lines = [f".. {note}", ""]
    lines += [".. datasheet: characteristics", ""]
    lines += list_table("Electrical characteristics", characteristics_rows(summaries, views, names),
                        (22, 10, 9, 10, 9, 12, 18, 8))
    lines += [".. datasheet: corners", ""]
    lines += list_table("Results at each corner", corner_rows(summaries, corners),
                        (16, *(12 for _ in corners), 20))
    lines += [".. datasheet: tilt", ""]
    lines += list_table(f"Passband tilt at {TYPICAL} (gain at 6 GHz minus gain at 3.1 GHz)",
                        tilt_rows(responses, tilt_view, names["strand"]), (8, 16, 10, 10, 8, 20, 8))
    noise, throughs, in_band = settings
    lines += [".. datasheet: noise", ""]
    lines += list_table("Noise figure, 100 ohm differential source at 290 K, noiseless load",
                        noise_rows(noise, tilt_view, names["strand"]), (14, 16, 10, 10, 10, 16, 8))
    lines += [".. datasheet: through", ""]
    lines += list_table("Through setting at each corner", through_rows(throughs, tilt_view, names["strand"]),
                        (14, 16, 10, 12, 10, 10, 16, 8))
    lines += [".. datasheet: in-band", ""]
    lines += list_table(f"Notches inside the passband at {TYPICAL}", in_band_rows(in_band, tilt_view, names["strand"]),
                        (8, 16, 10, 12, 10, 16, 8))
    lines += [".. datasheet: area", ""]
    if area is None:
        lines += [f"The core run {shown(core)} records no {AREA_FIGURE}, so no core area is given here.", ""]
    else:
        value, check = area
        lines += list_table("Core area", [["Cell", "Area", "Source", "Run"],
                                          ["``strand_core``", f"{value:.0f} um2", f"drawn layout, {check} check",
                                           names["strand_core"]]], (12, 10, 16, 8))
    return "\n".join(lines)


# Main

def gather(run, core):
    """Read and check every input before anything is written."""
    run, core = Path(run), Path(core)
    for folder in (run, core):
        if not folder.is_dir():
            raise DatasheetError(f"{shown(folder)} is not a run folder")
    say(f"run {shown(run)}, core run {shown(core)}")

    # rows and their values
    summaries, views, corners = [], {}, []
    for config, folder in ((CONFIG, run), (CORE_CONFIG, core)):
        name, config_corners, specs = load_config(config)
        corners += [corner for corner in config_corners if corner not in corners]
        values = read_values(folder / "spec" / "values.csv")
        unknown = sorted({value.row for value in values} - {spec.name for spec in specs})
        if unknown:
            raise DatasheetError(f"{shown(folder)}/spec/values.csv has rows that {shown(config)} lacks: "
                                 f"{', '.join(unknown)}")
        path = folder / "spec" / "table.md"
        table = read_table(path)
        unknown = sorted(set(table) - {spec.about for spec in specs})
        if unknown:
            raise DatasheetError(f"{shown(path)} has rows that {shown(config)} lacks: "
                                 f"{', '.join(repr(row) for row in unknown)}")
        kinds = netlist_kinds(folder)
        for spec in specs:
            summary = summarize(spec, judged_row(table, path, spec), values, config_corners)
            summaries.append(summary)
            views[spec.name] = view(spec, summary.netlist, kinds, folder)
        say(f"{shown(config)}: {len(specs)} row{'s' if len(specs) != 1 else ''} judged in {shown(path)}, "
            f"{len(values)} values from {shown(folder)}/spec/values.csv")
    reports = {folder: read_json(folder / "report.json", "sign-off report") for folder in (run, core)}

    # model sweep and agreement
    depth = next((summary.spec.low for summary in summaries if summary.spec.name == "notch_depth"), None)
    if depth is None:
        raise DatasheetError(f"{shown(CONFIG)} has no notch_depth row with a min, the depth of a usable notch")
    model = run / "spec" / "model"
    sweeps, agreements = {}, {}
    for corner in corners:
        if corner == TYPICAL or (model / corner).exists():
            sweeps[corner] = read_sweep(model / corner / "sweep.csv")
            agreements[corner] = read_agreement(model / corner / "agreement.csv")
            check_balance(model / corner / "agreement.csv", sweeps[corner], agreements[corner])
    absent = [corner for corner in corners if corner not in sweeps]
    say(f"model sweeps at {', '.join(sweeps)}" + (f", none at {', '.join(absent)}" if absent else ""))
    points = agreements[TYPICAL]
    say(f"{len(points)} transistor notches from {shown(model / TYPICAL / 'agreement.csv')}")

    # trimmed responses and tone waveforms
    responses = [response(run / "spec" / "notch" / TYPICAL, target) for target in TILT_TARGETS_GHZ]
    for found in responses:
        say(f"passband tilt at the {found['target_ghz']:g} GHz codes: {found['tilt_db']:+.2f} dB "
            f"({found['edges_db'][0]:.2f} dB at 3.1 GHz, {found['edges_db'][1]:.2f} dB at 6 GHz)")
    waves = tone_waveforms(run / "spec" / "tone" / TYPICAL)
    say(f"tone at {TYPICAL}: 2.4 GHz residual {waves['residual_amplitude'] * 1e6:.1f} uV, third harmonic "
        f"{waves['harmonic_amplitude'] * 1e3:.3f} mV")
    rejection = next((summary.typical for summary in summaries if summary.spec.figure == "tone.rejection_db"
                      and summary.typical), None)
    if rejection is None:
        raise DatasheetError(f"{shown(CONFIG)} has no tone.rejection_db row with a value at {TYPICAL}")

    # settings beyond the specification
    notch = run / "spec" / "notch"
    noise = {corner: read_noise(notch / corner / "noise.csv") for corner in corners if (notch / corner).is_dir()}
    throughs = {corner: read_through(notch / corner) for corner in noise}
    if TYPICAL not in noise:
        raise DatasheetError(f"{shown(notch)} holds no {TYPICAL} run")
    in_band = read_in_band(notch / TYPICAL)
    say(f"noise figures and through settings at {', '.join(noise)}, {len(in_band)} notches inside the passband")

    area = core_area(reports[core])
    if area is None:
        say(f"note: {shown(core)}/report.json records no {AREA_FIGURE}, so the tables say it is missing")
    return (summaries, views, corners, sweeps, points, responses, waves, rejection, area, reports, depth,
            (noise, throughs, in_band))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and tables from a sign-off run")
    parser.add_argument("--run", type=Path, default=RUN, help="run folder of signoff/strand.toml")
    parser.add_argument("--core", type=Path, default=CORE, help="run folder of signoff/strand_core.toml")
    parser.add_argument("--name", default="", help="name of the run in the tables (default: its commit)")
    options = parser.parse_args(arguments)

    try:
        (summaries, views, corners, sweeps, points, responses, waves, rejection, area, reports,
         depth, settings) = gather(options.run, options.core)
        note, label, changed = provenance(reports, options.name)
        if changed:
            say(f"note: input files of the runs differ from this tree or are missing here: {', '.join(changed)}")
        names = {summary.spec.config: f"{summary.spec.config} {label}" for summary in summaries}
        source = shown(options.run)
        notch = next((summary for summary in summaries if summary.spec.figure.startswith("notch.")), None)
        if notch is None:
            raise DatasheetError(f"{shown(CONFIG)} has no row of the notch bench, whose view the plots name")
        transistors = base_view(notch.netlist, netlist_kinds(options.run), options.run)

        # plots
        balance = " and ".join(f"{target / 1e9:g}" for target in MODEL.BALANCE_HZ.values())
        plot_tuning(PLOTS / "tuning.png", sweeps[TYPICAL], points, depth,
                    f"Curves: Verilog-A tap model, outer taps at the {balance} GHz trimmed codes. Points: "
                    f"{transistors} at the model's trimmed codes. Run {names['strand']}.", source)
        if len(sweeps) > 1:
            plot_corners(PLOTS / "tuning_corners.png", sweeps, depth,
                         f"Verilog-A tap model, outer taps at each corner's {balance} GHz trimmed codes. "
                         f"Run {names['strand']}.", source)
        else:
            (PLOTS / "tuning_corners.png").unlink(missing_ok=True)
            say(f"only the {TYPICAL} model sweep is there, so tuning_corners.png is not drawn")
        plot_response(PLOTS / "response.png", responses,
                      f"Notch bench, {transistors}. Run {names['strand']}.", source)
        plot_tone(PLOTS / "tone.png", waves, rejection,
                  f"Tone bench, {transistors}. Run {names['strand']}.", source)

        plot_noise(PLOTS / "noise.png", settings[0],
                   f"Notch bench, .noise on the {transistors} with the codes of each setting. Run {names['strand']}.",
                   source)
        plot_settings(PLOTS / "settings.png", settings[1], settings[2],
                      f"Notch bench, {transistors}. Run {names['strand']}.", source)

        # tables
        text = tables_text(note, summaries, views, names, corners, responses, transistors, area, options.core,
                           settings)
        TABLES.write_text(text)
        say(f"wrote {shown(TABLES)}")
    except RunError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
