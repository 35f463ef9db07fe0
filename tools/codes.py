#!/usr/bin/env python3
"""Code tables on transistors"""
import csv
import dataclasses
import math
import shutil
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from strand import bench, trim  # noqa: E402
from tools import runs  # noqa: E402
from tools.runs import RunError, list_table, paragraph, run_failure, say  # noqa: E402

LIMITS = ROOT / "signoff" / "strand.limits.toml"
OUT = ROOT / "build" / "codes"
DOC = ROOT / "doc"
GENERATED = ("doc/codes.csv", "doc/codes.rst")
WORKERS = 4
COLUMNS = ("corner", *bench.TABLE_COLUMNS, "status", "reason")
WHOLE = {"c0": trim.FULL, "c1": trim.FULL, "c2": trim.FULL, "s1": 1, "range": 1}
FORMATS = {"notch_ghz": ".5f", "error_mhz": ".2f", "depth_db": ".2f", "gain_4ghz_db": ".2f", "s11_db": ".2f",
           "cancel_db": ".2f", "width_mhz": ".1f"}
REGIONS = (("Low range (range = 0)", *trim.RANGES_HZ[0]),
           ("Inside the passband", trim.RANGES_HZ[0][1] + bench.TABLE_STEP_MHZ * 1e6,
            trim.RANGES_HZ[1][0] - bench.TABLE_STEP_MHZ * 1e6),
           ("High range (range = 1)", *trim.RANGES_HZ[1]))


class CodesError(RunError):
    pass


@dataclasses.dataclass
class Entry:
    corner: str
    target_hz: float
    values: dict = None
    reason: str = ""


def specification():
    """The corners of the limits file, and the notch limits that every entry must meet."""
    limits = tomllib.loads(LIMITS.read_text())
    rows = {row["name"]: row for row in limits.get("spec", [])}
    try:
        bounds = {"error_mhz": rows["notch_frequency"]["max"], "depth_db": rows["notch_depth"]["min"]}
    except KeyError as error:
        raise CodesError(f"{LIMITS.relative_to(ROOT)} has no {error} for the notch rows") from None
    return limits["corner"], bounds


def parse(record):
    values = {}
    for name, text in record.items():
        if name in ("cancel_db", "width_mhz") and text == "":
            value = None
        elif name in WHOLE:
            try:
                value = int(text)
            except ValueError:
                raise ValueError(f"{name} '{text}' is not a whole number") from None
            if not 0 <= value <= WHOLE[name]:
                raise ValueError(f"{name} {value} is outside 0 to {WHOLE[name]}")
        else:
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{name} '{text}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{name} is {text}")
        values[name] = value
    return values


def read_codes(path, targets):
    """{target: values} from a bench's codes.csv, which must hold every target exactly once."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CodesError(f"{path}: cannot read ({error.strerror})") from None
    if not lines:
        raise CodesError(f"{path}: file is empty")
    reader = csv.reader(lines)
    header = next(reader)
    if header != list(bench.TABLE_COLUMNS):
        raise CodesError(f"{path}:1: header '{','.join(header)}', expected '{','.join(bench.TABLE_COLUMNS)}'")

    # read each row and match it to a target
    wanted = {round(target / 1e6): target for target in targets}
    table = {}
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise CodesError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = parse(dict(zip(header, fields)))
        except ValueError as error:
            raise CodesError(f"{path}:{number}: {error}") from None
        target = wanted.get(round(values["target_ghz"] * 1e3))
        if target is None:
            raise CodesError(f"{path}:{number}: target {fields[0]} GHz is not in the table")
        if target in table:
            raise CodesError(f"{path}:{number}: target {fields[0]} GHz appears twice")
        if trim.range_of(target) not in (None, values["range"]):
            raise CodesError(f"{path}:{number}: range {values['range']} does not hold {fields[0]} GHz")
        if values["width_mhz"] is not None and values["cancel_db"] is None:
            raise CodesError(f"{path}:{number}: a width without a cancellation depth at {fields[0]} GHz")
        if trim.in_band(target) != (values["cancel_db"] is not None):
            raise CodesError(f"{path}:{number}: a cancellation depth belongs to the targets inside the passband "
                             f"alone, and {fields[0]} GHz {'is' if trim.in_band(target) else 'is not'} one")
        table[target] = values

    missing = [f"{target / 1e9:.2f}" for target in targets if target not in table]
    if missing:
        raise CodesError(f"{path}: no row for {', '.join(missing)} GHz")
    return table


def judge(values, bounds):
    """Why an entry misses the notch limits, or an empty string. A notch inside the passband is judged
    by its cancellation depth."""
    reasons = []
    if abs(values["error_mhz"]) > bounds["error_mhz"]:
        reasons.append(f"notch {values['error_mhz']:+.1f} MHz from its target, beyond {bounds['error_mhz']:g} MHz")
    if values["cancel_db"] is not None:
        if values["cancel_db"] < bounds["depth_db"]:
            reasons.append(f"cancellation depth {values['cancel_db']:.1f} dB, below {bounds['depth_db']:g} dB")
    elif values["depth_db"] < bounds["depth_db"]:
        reasons.append(f"depth {values['depth_db']:.1f} dB, below {bounds['depth_db']:g} dB")
    return " and ".join(reasons)


def gather(corner, folder, returncode, output, targets, bounds):
    """The entries of one corner's run, each failed with its reason where the run, its table or a limit failed."""
    folder = Path(folder)
    found = sorted(folder.glob("**/codes.csv")) if folder.is_dir() else []
    failure, table = "", {}
    if returncode:
        failure = run_failure(folder, returncode, output)
    elif len(found) != 1:
        failure = f"{folder}: {len(found) or 'no'} codes.csv files, expected one"
    else:
        try:
            table = read_codes(found[0], targets)
        except CodesError as error:
            failure = str(error)

    entries = []
    for target in targets:
        values = table.get(target)
        reason = failure or judge(values, bounds)
        entries.append(Entry(corner, target, values, " ".join(reason.split())))
    return entries


def csv_fields(entry):
    fields = [entry.corner, f"{entry.target_hz / 1e9:.2f}"]
    for name in bench.TABLE_COLUMNS[1:]:
        if entry.values is None:
            fields.append("")
        elif entry.values[name] is None:
            fields.append("")
        elif name in FORMATS:
            fields.append(format(entry.values[name], FORMATS[name]))
        else:
            fields.append(str(entry.values[name]))
    return fields + ["failed" if entry.reason else "passed", entry.reason]


def cell(entry):
    if entry.values is None:
        return "failed"
    values = entry.values
    text = f"{values['c0']}, {values['c1']}, {values['c2']}, {values['s1']}"
    if trim.in_band(entry.target_hz):
        text += f", {values['range']}"
    return f"{text} (failed)" if entry.reason else text


def table_rows(entries, corners, region):
    """Rows of one region's table: the target, then c0, c1, c2 and s1 (and the range inside the passband)
    at each corner."""
    found = {(entry.corner, entry.target_hz): entry for entry in entries}
    _, low, high = REGIONS[region]
    targets = sorted({entry.target_hz for entry in entries if low - 1.0 <= entry.target_hz <= high + 1.0})
    rows = [["Target (GHz)", *corners]]
    for target in targets:
        row = [f"{target / 1e9:.2f}"]
        for corner in corners:
            if (corner, target) not in found:
                raise CodesError(f"no entry for {corner} at {target / 1e9:.2f} GHz")
            row.append(cell(found[corner, target]))
        rows.append(row)
    return rows


def corner_rows(corners):
    rows = [["Corner", "Process", "Resistors, capacitors and HBTs", "Supply (V)", "Temperature (C)"]]
    for corner in corners:
        parts = {key: corner.get(key, "typical") for key in ("res", "cap", "hbt")}
        passive = parts["res"] if len(set(parts.values())) == 1 else ", ".join(f"{key} {value}"
                                                                              for key, value in parts.items())
        rows.append([corner["name"], corner["process"], passive, f"{corner['vdd']:.1f}", f"{corner['temp']:g}"])
    return rows


def rst_text(entries, corners, note):
    names = [corner["name"] for corner in corners]
    lines = [f".. {note}", "", "Trim codes", "----------", "",
             paragraph("The trim sets the tap codes (c0, c1, c2) and the centre tap's sign (s1) from the tap "
                       "responses that it measures at the operating condition. The tables below give the codes "
                       "that it found on the extracted IP without mismatch for every "
                       f"{bench.TABLE_STEP_MHZ} MHz from 2.2 to 5.9 GHz, at each sign-off corner. The codes move "
                       "with process, supply and temperature, so every part must be trimmed at its operating "
                       "condition. Each cell gives c0, c1, c2 and s1, and inside the passband also the range "
                       "that the trim chose."), ""]
    lines += list_table("Corners", corner_rows(corners))

    # write one table per region
    for region, (name, low, high) in enumerate(REGIONS):
        rows = table_rows(entries, names, region)
        if len(rows) > 1:
            lines += list_table(f"{name}, {low / 1e9:.2f} to {high / 1e9:.2f} GHz", rows)

    # state the worst figures of the entries that have codes
    measured = [entry.values for entry in entries if entry.values is not None]
    ranges = [values for values in measured if values["cancel_db"] is None]
    in_band = [values for values in measured if values["cancel_db"] is not None]
    if measured:
        scope = ("Over every target and corner" if len(measured) == len(entries)
                 else f"Over the {len(measured)} of {len(entries)} entries that have codes")
        error = max(abs(values["error_mhz"]) for values in measured)
        text = f"{scope}, the notch lies within {error:.1f} MHz of its target."
        if ranges:
            depth = min(values["depth_db"] for values in ranges)
            gain = min(values["gain_4ghz_db"] for values in ranges)
            text += (f" In the two ranges it lies at least {depth:.1f} dB below the 4 GHz gain, which is never "
                     f"lower than {gain:.2f} dB.")
        if in_band:
            cancel = min(values["cancel_db"] for values in in_band)
            text += (f" Inside the passband its cancellation depth, the sum of the three taps' magnitudes at "
                     f"the target over the filter's, is at least {cancel:.1f} dB.")
            widths = [values["width_mhz"] for values in in_band if values["width_mhz"] is not None]
            if widths:
                spread = (f"{min(widths):.0f} MHz" if round(min(widths)) == round(max(widths))
                          else f"{min(widths):.0f} to {max(widths):.0f} MHz")
                text += (f" There the notch is {spread} wide at 10 dB under the mean of its shoulders, the largest "
                         f"gain within 300 MHz on each side.")
            if len(widths) < len(in_band):
                text += (f" Of the entries inside the passband, {len(in_band) - len(widths)} of {len(in_band)} do "
                         f"not fall 10 dB under their shoulders, so they have no width.")
        lines += [paragraph(text + " The notch frequency, depth, 4 GHz gain, cancellation depth and width of "
                            "every entry are listed in ``doc/codes.csv``."), ""]

    failed = [entry for entry in entries if entry.reason]
    if failed:
        lines += ["The following entries failed:", ""]
        lines += [f"- {entry.corner}, {entry.target_hz / 1e9:.2f} GHz: {entry.reason}" for entry in failed]
        lines.append("")
    return "\n".join(lines)


def publish(entries, corners, note, folder):
    """Write the csv and rst tables, then exit non-zero if any entry failed."""
    runs.write_tables(folder, "codes", note, COLUMNS, (csv_fields(entry) for entry in entries),
                      rst_text(entries, corners, note))

    failed = [entry for entry in entries if entry.reason]
    if failed:
        sys.exit(f"codes.py: {len(failed)} of {len(entries)} entries failed\n" +
                 "\n".join(f"{entry.corner} {entry.target_hz / 1e9:.2f} GHz: {entry.reason}" for entry in failed))
    say(f"codes.py: all {len(entries)} entries met the notch limits")


def main():
    began = time.monotonic()
    if shutil.which("signoff") is None:
        sys.exit("codes.py: signoff is not installed, so the codes bench cannot run")
    try:
        corners, bounds = specification()
        names = [corner["name"] for corner in corners]
        note = runs.stamp("codes", GENERATED, "signoff sim build/codes/strand.toml codes --corner CORNER "
                          "--samples 0 --out build/codes/CORNER", names)
        OUT.mkdir(parents=True, exist_ok=True)
        path = runs.configured(OUT, "codes", "notch")
    except RunError as error:
        sys.exit(f"codes.py: {error}")

    # run the corners four at a time
    found = runs.simulate_corners(path, "codes", names, OUT, WORKERS)
    say(f"codes.py: runs done in {time.monotonic() - began:.0f} s")

    # gather the corners and write the tables
    entries = []
    for corner in names:
        entries += gather(corner, OUT / corner, *found[corner], bench.TABLE_TARGETS, bounds)
    publish(entries, corners, note, DOC)


if __name__ == "__main__":
    main()
