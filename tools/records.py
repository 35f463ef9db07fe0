#!/usr/bin/env python3
"""Linearity records on the model"""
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
OUT = ROOT / "build" / "records"
DOC = ROOT / "doc"
GENERATED = ("doc/records.csv", "doc/records.rst")
CORNERS = ("tt", "ff_3v6_m40")
COLUMNS = ("corner", *bench.RECORD_COLUMNS[:-1], "status", "reason")
WHOLE = {"c0": trim.FULL, "c1": trim.FULL, "c2": trim.FULL, "s1": 1, "range": 1}
FIGURES = ("rejection_db", "harmonic_db")
KINDS = ("level", "frequency")


class RecordsError(RunError):
    pass


@dataclasses.dataclass
class Entry:
    corner: str
    kind: str
    tone_v: float
    tone_hz: float
    values: dict = None
    reason: str = ""


def key(kind, tone_v, tone_hz):
    """A record's identity, to the microvolt and the megahertz."""
    return kind, round(tone_v * 1e6), round(tone_hz / 1e6)


def specification():
    """The corners of the records and the rejection that every record must reach."""
    limits = tomllib.loads(LIMITS.read_text())
    rows = {row["name"]: row for row in limits.get("spec", [])}
    try:
        bound = rows["tone_rejection"]["min"]
    except KeyError as error:
        raise RecordsError(f"{LIMITS.relative_to(ROOT)} has no {error} for the tone_rejection row") from None
    found = {corner["name"]: corner for corner in limits.get("corner", [])}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise RecordsError(f"{LIMITS.relative_to(ROOT)} has no corner {', '.join(missing)}")
    return [found[name] for name in CORNERS], bound


def number(name, text, whole):
    try:
        value = int(text) if whole else float(text)
    except ValueError:
        raise ValueError(f"{name} '{text}' is not a {'whole number' if whole else 'number'}") from None
    if whole and not 0 <= value <= WHOLE[name]:
        raise ValueError(f"{name} {value} is outside 0 to {WHOLE[name]}")
    if not whole and not math.isfinite(value):
        raise ValueError(f"{name} is {text}")
    return value


def parse(record):
    """The codes, figures and error of one row. A row without an error must hold every value."""
    kind = record["record"]
    if kind not in KINDS:
        raise ValueError(f"record '{kind}' is neither {' nor '.join(KINDS)}")
    tone_v = number("tone_mv", record["tone_mv"], False) / 1e3
    tone_hz = number("tone_ghz", record["tone_ghz"], False) * 1e9
    values = {"error": " ".join(record["error"].split())}
    for name in (*WHOLE, *FIGURES):
        text = record[name].strip()
        if not text and values["error"]:
            values[name] = None
        elif not text:
            raise ValueError(f"{name} is empty, and the row gives no error")
        else:
            values[name] = number(name, text, name in WHOLE)
    return key(kind, tone_v, tone_hz), values


def read_records(path):
    """{record key: values} from a bench's records.csv, which must hold every record exactly once."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordsError(f"{path}: cannot read ({error.strerror})") from None
    if not lines:
        raise RecordsError(f"{path}: file is empty")
    reader = csv.reader(lines)
    header = next(reader)
    if header != list(bench.RECORD_COLUMNS):
        raise RecordsError(f"{path}:1: header '{','.join(header)}', expected '{','.join(bench.RECORD_COLUMNS)}'")

    # read each row and match it to a record
    wanted = {key(*record): record for record in bench.RECORDS}
    table = {}
    for line, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise RecordsError(f"{path}:{line}: {len(fields)} fields, expected {len(header)}")
        try:
            found, values = parse(dict(zip(header, fields)))
        except ValueError as error:
            raise RecordsError(f"{path}:{line}: {error}") from None
        name = f"{fields[0]} {fields[1]} mV at {fields[2]} GHz"
        if found not in wanted:
            raise RecordsError(f"{path}:{line}: {name} is not a record")
        if found in table:
            raise RecordsError(f"{path}:{line}: {name} appears twice")
        if values["range"] is not None and values["range"] != trim.range_of(wanted[found][2]):
            raise RecordsError(f"{path}:{line}: range {values['range']} does not hold {fields[2]} GHz")
        table[found] = values

    missing = [f"{kind} {tone_v * 1e3:g} mV at {tone_hz / 1e9:.2f} GHz" for kind, tone_v, tone_hz in bench.RECORDS
               if key(kind, tone_v, tone_hz) not in table]
    if missing:
        raise RecordsError(f"{path}: no row for {', '.join(missing)}")
    return table


def judge(values, bound):
    """Why a record failed, or an empty string."""
    if values["error"]:
        return values["error"]
    if values["rejection_db"] < bound:
        return f"rejection {values['rejection_db']:.1f} dB, below {bound:g} dB"
    return ""


def gather(corner, folder, returncode, output, bound):
    """The entries of one corner's run, each failed with its reason where the run, its table or the
    rejection failed.

    A run that exits non-zero keeps its table only when the table names the records that failed,
    since a crash elsewhere leaves no figure to trust.
    """
    folder = Path(folder)
    found = sorted(folder.glob("**/records.csv")) if folder.is_dir() else []
    failure, table = "", {}
    if len(found) == 1:
        try:
            table = read_records(found[0])
        except RecordsError as error:
            failure = str(error)
    elif not returncode:
        failure = f"{folder}: {len(found) or 'no'} records.csv files, expected one"
    if returncode and not any(values["error"] for values in table.values()):
        failure, table = run_failure(folder, returncode, output), {}

    entries = []
    for kind, tone_v, tone_hz in bench.RECORDS:
        values = table.get(key(kind, tone_v, tone_hz))
        reason = failure or judge(values, bound)
        entries.append(Entry(corner, kind, tone_v, tone_hz, values, " ".join(reason.split())))
    return entries


def csv_fields(entry):
    fields = [entry.corner, entry.kind, f"{entry.tone_v * 1e3:g}", f"{entry.tone_hz / 1e9:.2f}"]
    for name in (*WHOLE, *FIGURES):
        value = None if entry.values is None else entry.values[name]
        fields.append("" if value is None else f"{value:.2f}" if name in FIGURES else str(value))
    return fields + ["failed" if entry.reason else "passed", entry.reason]


def codes_text(values):
    if values is None or values["c0"] is None:
        return "none"
    return f"{values['c0']}, {values['c1']}, {values['c2']}, {values['s1']}"


def decibels(values, name):
    if values is None or values[name] is None:
        return "failed"
    return f"{values[name]:.1f}"


def verdict(entry):
    if entry.values is None or entry.values["rejection_db"] is None:
        return "failed"
    return "no" if entry.reason else "yes"


def table_rows(entries, corners, kind, bound):
    """Rows of one record's table: corner, tone, codes, rejection, third harmonic and verdict."""
    found = {(entry.corner, key(entry.kind, entry.tone_v, entry.tone_hz)): entry for entry in entries}
    tone = "Tone (mV)" if kind == "level" else "Tone (GHz)"
    rows = [["Corner", tone, "Codes (c0, c1, c2, s1)", "Rejection (dB)", "Third harmonic (dB)",
             f"{bound:g} dB met"]]
    for corner in corners:
        for record in (record for record in bench.RECORDS if record[0] == kind):
            entry = found.get((corner, key(*record)))
            if entry is None:
                raise RecordsError(f"no entry for {corner}, {kind} {record[1] * 1e3:g} mV at "
                                   f"{record[2] / 1e9:.2f} GHz")
            shown = f"{entry.tone_v * 1e3:g}" if kind == "level" else f"{entry.tone_hz / 1e9:.2f}"
            rows.append([corner, shown, codes_text(entry.values), decibels(entry.values, "rejection_db"),
                         decibels(entry.values, "harmonic_db"), verdict(entry)])
    return rows


def series(words):
    return ", ".join(words[:-1]) + f" and {words[-1]}"


def corner_text(corner):
    parts = {corner.get(name, "typical") for name in ("res", "cap", "hbt")}
    devices = f" with {parts.pop()} resistors, capacitors and HBTs" if parts != {"typical"} and len(parts) == 1 else ""
    return f"{corner['name']} ({corner['process']} devices{devices}, {corner['vdd']:.1f} V, {corner['temp']:g} C)"


def measured(entries, kind=None):
    return [entry for entry in entries if entry.values is not None and entry.values["rejection_db"] is not None
            and kind in (None, entry.kind)]


def summary(entries, corners):
    """Sentences on the level sweep at each corner and on the worst record."""
    sentences = []
    low, high = min(bench.RECORD_LEVELS_V), max(bench.RECORD_LEVELS_V)
    for corner in corners:
        ends = {entry.tone_v: entry.values for entry in measured(entries, "level") if entry.corner == corner}
        if low in ends and high in ends:
            sentences.append(
                f"At {corner} the 2.4 GHz tone is rejected by {ends[low]['rejection_db']:.1f} dB at "
                f"{low * 1e3:g} mV and by {ends[high]['rejection_db']:.1f} dB at {high * 1e3:g} mV, while "
                f"its third harmonic goes from {ends[low]['harmonic_db']:.1f} dB to "
                f"{ends[high]['harmonic_db']:.1f} dB.")
    done = measured(entries)
    if done:
        least = min(done, key=lambda entry: entry.values["rejection_db"])
        most = max(done, key=lambda entry: entry.values["harmonic_db"])
        scope = (f"Over both records at {'both corners' if len(corners) == 2 else 'the corners'} recorded"
                 if len(done) == len(entries) else f"Over the {len(done)} of {len(entries)} records that were measured")
        sentences.append(
            f"{scope}, the least rejection is {least.values['rejection_db']:.1f} dB ({least.corner}, "
            f"{least.tone_v * 1e3:g} mV at {least.tone_hz / 1e9:.2f} GHz) and the highest third harmonic is "
            f"{most.values['harmonic_db']:.1f} dB ({most.corner}, {most.tone_v * 1e3:g} mV at "
            f"{most.tone_hz / 1e9:.2f} GHz).")
    return sentences


def rst_text(entries, corners, note, bound):
    names = [corner["name"] for corner in corners]
    levels = series([f"{level * 1e3:g}" for level in bench.RECORD_LEVELS_V])
    frequencies = series([f"{frequency / 1e9:.2f}" for frequency in bench.RECORD_FREQUENCIES_HZ])
    lines = [f".. {note}", "", "Linearity records", "-----------------", "",
             paragraph("The notch cancels an interferer by adding three tap currents, so it holds only as long "
                       "as the taps stay linear. Where a strong tone compresses the taps unequally, what is left "
                       "of it at the output grows faster than the tone itself. The records below measure this "
                       "with the transient test of the specification, a Gaussian monocycle of 100 mV peak plus "
                       "a tone, at more tone levels and frequencies than CI runs."), "",
             paragraph(f"The figures come from the behavioural model (``model/strand_tap.va``), not from "
                       f"transistors. Its tap cards are fitted at each corner from block runs of the extracted "
                       f"core with its DACs and bias, and the model is trimmed for every tone frequency by the "
                       f"same trim as the transistor filter. The records were run at "
                       f"{' and at '.join(corner_text(corner) for corner in corners)}. The tone_rejection row of the "
                       f"sign-off gives the transistor figure at 2.4 GHz and 50 mV for comparison."), "",
             paragraph(f"Rejection is the incident tone times the 4 GHz gain over the tone left at the output, "
                       f"which is found by a sine fit after the run with the monocycle alone has been "
                       f"subtracted. The third harmonic is the output at three times the tone frequency against "
                       f"the same product. The specification requires at least {bound:g} dB of rejection."), "",
             paragraph(f"The first table sweeps the tone over {levels} mV peak at 2.4 GHz with the 2.4 GHz "
                       f"codes. The second holds the tone at 50 mV and moves it to {frequencies} GHz, each with "
                       f"the codes trimmed for its own frequency. The 50 mV row of the first table is the "
                       f"2.4 GHz point of the second. Each codes cell gives c0, c1, c2 and s1."), ""]
    lines += list_table("Tone level at 2.4 GHz", table_rows(entries, names, "level", bound))
    lines += list_table("Tone frequency at 50 mV", table_rows(entries, names, "frequency", bound))

    sentences = summary(entries, names)
    if sentences:
        lines += [paragraph(" ".join(sentences)), ""]

    failed = [entry for entry in entries if entry.reason]
    if failed:
        lines += ["The following records failed:", ""]
        lines += [f"- {entry.corner}, {entry.tone_v * 1e3:g} mV at {entry.tone_hz / 1e9:.2f} GHz: {entry.reason}"
                  for entry in failed]
        lines.append("")
    lines += [paragraph("Every record is also listed in ``doc/records.csv``. You can repeat the records with "
                        "``make records``, which is not part of CI."), ""]
    return "\n".join(lines)


def publish(entries, corners, note, bound, folder):
    """Write the csv and rst tables, then exit non-zero if any record failed."""
    runs.write_tables(folder, "records", note, COLUMNS, (csv_fields(entry) for entry in entries),
                      rst_text(entries, corners, note, bound))

    failed = [entry for entry in entries if entry.reason]
    if failed:
        sys.exit(f"records.py: {len(failed)} of {len(entries)} records failed\n" +
                 "\n".join(f"{entry.corner} {entry.kind} {entry.tone_v * 1e3:g} mV at {entry.tone_hz / 1e9:.2f} GHz: "
                           f"{entry.reason}" for entry in failed))
    say(f"records.py: all {len(entries)} records reached {bound:g} dB")


def main():
    began = time.monotonic()
    if shutil.which("signoff") is None:
        sys.exit("records.py: signoff is not installed, so the records bench cannot run")
    try:
        corners, bound = specification()
        names = [corner["name"] for corner in corners]
        note = runs.stamp("records", GENERATED, "signoff sim build/records/strand.toml records --corner CORNER "
                          "--samples 0 --out build/records/CORNER", names) + (
            " The figures come from the model (model/strand_tap.va with tap cards fitted at that corner), "
            "not from transistors.")
        OUT.mkdir(parents=True, exist_ok=True)
        path = runs.configured(OUT, "records", "model")
    except RunError as error:
        sys.exit(f"records.py: {error}")

    # run the corners side by side, one ngspice each
    found = runs.simulate_corners(path, "records", names, OUT, len(names))
    say(f"records.py: runs done in {time.monotonic() - began:.0f} s")

    # gather the corners and write the tables
    entries = []
    for corner in names:
        entries += gather(corner, OUT / corner, *found[corner], bound)
    try:
        publish(entries, corners, note, bound, DOC)
    except RecordsError as error:
        sys.exit(f"records.py: {error}")


if __name__ == "__main__":
    main()
