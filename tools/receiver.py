#!/usr/bin/env python3
"""Receiver figures on the extracted IP"""
import csv
import dataclasses
import math
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from strand import bench  # noqa: E402
from tools import runs  # noqa: E402
from tools.records import corner_text, series, specification  # noqa: E402
from tools.runs import RunError, list_table, paragraph, run_failure, say  # noqa: E402

OUT = ROOT / "build" / "receiver"
DOC = ROOT / "doc"
GENERATED = ("doc/receiver.csv", "doc/receiver.rst")
COLUMNS = ("corner", *bench.RECEIVER_COLUMNS[:-1], "status", "reason")
# A corner takes about 25 minutes on three cores shared with the other corner, against 30 allowed by default.
MINUTES = 90
SETTINGS = ("through", "2.4 GHz")
TARGETS = tuple(f"{target / 1e9:g} GHz" for target in sorted(bench.TARGETS + bench.IN_BAND_TARGETS))


class ReceiverError(RunError):
    pass


@dataclasses.dataclass
class Row:
    corner: str
    figure: str
    setting: str
    codes: str
    level_mv: str
    value: float = None
    reason: str = ""


def read_figures(path, corner):
    """The rows of a bench's receiver.csv, each with its value or its reason."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReceiverError(f"{path}: cannot read ({error.strerror})") from None
    if not lines:
        raise ReceiverError(f"{path}: file is empty")
    reader = csv.reader(lines)
    header = next(reader)
    if header != list(bench.RECEIVER_COLUMNS):
        raise ReceiverError(f"{path}:1: header '{','.join(header)}', expected "
                            f"'{','.join(bench.RECEIVER_COLUMNS)}'")

    rows = []
    for line, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise ReceiverError(f"{path}:{line}: {len(fields)} fields, expected {len(header)}")
        record = dict(zip(header, fields))
        reason = " ".join(record["error"].split())
        value = None
        if record["value"].strip():
            try:
                value = float(record["value"])
            except ValueError:
                raise ReceiverError(f"{path}:{line}: value '{record['value']}' is not a number") from None
            if not math.isfinite(value):
                raise ReceiverError(f"{path}:{line}: value is {record['value']}")
        elif not reason:
            raise ReceiverError(f"{path}:{line}: no value, and the row gives no error")
        rows.append(Row(corner, record["figure"], record["setting"], record["codes"], record["level_mv"], value,
                        reason))
    if not rows:
        raise ReceiverError(f"{path}: header only, no figures")
    return rows


def gather(corner, folder, returncode, output):
    """The rows of one corner's run, or one failed row that says why the run left none to trust."""
    folder = Path(folder)
    found = sorted(folder.glob("**/receiver.csv")) if folder.is_dir() else []
    if len(found) != 1:
        reason = (run_failure(folder, returncode, output) if returncode
                  else f"{folder}: {len(found) or 'no'} receiver.csv files, expected one")
        return [Row(corner, "run", "", "", "", None, " ".join(reason.split()))]
    try:
        rows = read_figures(found[0], corner)
    except ReceiverError as error:
        return [Row(corner, "run", "", "", "", None, str(error))]
    if returncode and not any(row.reason for row in rows):
        rows.append(Row(corner, "run", "", "", "", None, " ".join(run_failure(folder, returncode, output).split())))
    return rows


def csv_fields(row):
    return [row.corner, row.figure, row.setting, row.codes, row.level_mv,
            "" if row.value is None else f"{row.value:.4f}", "failed" if row.reason else "passed", row.reason]


class Lookup:
    def __init__(self, rows):
        self.found = {(row.corner, row.figure, row.setting, row.level_mv): row for row in rows}

    def row(self, corner, figure, setting, level=None):
        """The row of a figure at a level, or at whatever level it was given where level is None."""
        if level is not None:
            return self.found.get((corner, figure, setting, level))
        return next((row for key, row in self.found.items() if key[:3] == (corner, figure, setting)), None)

    def text(self, corner, figure, setting, level=None, digits=1):
        row = self.row(corner, figure, setting, level)
        if row is None:
            return "not run"
        return "failed" if row.value is None else f"{row.value:.{digits}f}"

    def levels(self, corner, figure, setting=None):
        """Levels of a figure, at every corner and setting where these are None."""
        return sorted({key[3] for key in self.found if key[3] and key[1] == figure and corner in (None, key[0])
                       and setting in (None, key[2])}, key=float)

    def codes(self, corner, setting):
        for (at, _, name, _), row in self.found.items():
            if (at, name) == (corner, setting) and row.codes:
                return ", ".join(row.codes.split())
        return "none"


def compression_rows(lookup, corners):
    levels = lookup.levels(None, "gain_db")
    rows = [["Corner", "Setting", "Small signal (dB)", *(f"{level} mV (dB)" for level in levels), "P1dB (mV)",
             "P1dB (dBm)"]]
    for corner in corners:
        for setting in SETTINGS:
            rows.append([corner, setting, lookup.text(corner, "small_signal_db", setting, digits=2),
                         *(lookup.text(corner, "gain_db", setting, level, 2) for level in levels),
                         lookup.text(corner, "p1db_mv", setting, digits=0),
                         lookup.text(corner, "p1db_dbm", setting)])
    return rows


def intercept_rows(lookup, corners):
    rows = [["Corner", "Setting", "Tones (mV each)", "Lower product (dBm)", "Upper product (dBm)"]]
    for corner in corners:
        for setting in SETTINGS:
            for level in lookup.levels(corner, "iip3_lower_dbm", setting):
                rows.append([corner, setting, level, lookup.text(corner, "iip3_lower_dbm", setting, level),
                             lookup.text(corner, "iip3_upper_dbm", setting, level)])
    return rows


def interferer_rows(lookup, corners, bound):
    rows = [["Corner", "Tone (mV)", "Rejection (dB)", "Monocycle loss (dB)", f"{bound:g} dB met"]]
    for corner in corners:
        for level in sorted({*lookup.levels(corner, "rejection_db", "2.4 GHz"),
                             *lookup.levels(corner, "rejection_floor_db", "2.4 GHz")}, key=float):
            row = lookup.row(corner, "rejection_db", "2.4 GHz", level)
            shown = lookup.text(corner, "rejection_db", "2.4 GHz", level)
            if row is None:
                row = lookup.row(corner, "rejection_floor_db", "2.4 GHz", level)
                shown = f"at least {row.value:.1f}"
            met = "failed" if row.value is None else "yes" if row.value >= bound else "no"
            rows.append([corner, level, shown, lookup.text(corner, "monocycle_loss_db", "2.4 GHz", level, 2), met])
    return rows


def largest_rows(lookup, corners):
    rows = [["Corner", "Largest (mV)", "Largest (dBm)", "Monocycle loss there (dB)", "Edge (mV)",
             "Monocycle 1 dB (mV)", "Monocycle 1 dB (dBm)"]]
    for corner in corners:
        edge = lookup.row(corner, "interferer_edge_mv", "2.4 GHz")
        largest = lookup.row(corner, "largest_interferer_mv", "2.4 GHz")
        above = "not reached" if largest is not None and largest.value is not None else "failed"
        rows.append([corner, lookup.text(corner, "largest_interferer_mv", "2.4 GHz", digits=0),
                     lookup.text(corner, "largest_interferer_dbm", "2.4 GHz"),
                     lookup.text(corner, "largest_interferer_loss_db", "2.4 GHz", digits=2),
                     above if edge is None else lookup.text(corner, "interferer_edge_mv", "2.4 GHz", digits=0),
                     lookup.text(corner, "monocycle_1db_mv", "2.4 GHz", digits=0),
                     lookup.text(corner, "monocycle_1db_dbm", "2.4 GHz")])
    return rows


def fidelity_rows(lookup, corners):
    rows = [["Corner", "Setting", "Codes (c0, c1, c2, s1, range)", "Fidelity", "Polarity"]]
    for corner in corners:
        for setting in ("through", *TARGETS):
            polarity = lookup.row(corner, "polarity", setting)
            shown = ("not run" if polarity is None else "failed" if polarity.value is None
                     else "inverted" if polarity.value < 0 else "kept")
            rows.append([corner, setting, lookup.codes(corner, setting),
                         lookup.text(corner, "fidelity", setting, digits=3), shown])
    return rows


def listed(words):
    return series(words) if len(words) > 1 else words[0] if words else "no"


def summary(lookup, corners, bound):
    """Sentences on the figures at each corner."""
    sentences = []
    for corner in corners:
        parts = []
        for setting in SETTINGS:
            p1db = lookup.row(corner, "p1db_dbm", setting)
            iip3 = lookup.row(corner, "iip3_dbm", setting)
            where = "in the through setting" if setting == "through" else "with the 2.4 GHz codes"
            if p1db and p1db.value is not None and iip3 and iip3.value is not None:
                parts.append(f"{p1db.value:.1f} dBm and {iip3.value:.1f} dBm {where}")
        if parts:
            sentences.append(f"At {corner} the input 1 dB compression point and IIP3 are {' and '.join(parts)}.")
        largest = lookup.row(corner, "largest_interferer_mv", "2.4 GHz")
        loss = lookup.row(corner, "largest_interferer_loss_db", "2.4 GHz")
        dbm = lookup.row(corner, "largest_interferer_dbm", "2.4 GHz")
        edge = lookup.row(corner, "interferer_edge_mv", "2.4 GHz")
        if largest and largest.value is not None and loss and dbm:
            text = (f"The largest 2.4 GHz tone rejected by {bound:g} dB is {largest.value:.0f} mV "
                    f"({dbm.value:.1f} dBm), under which the monocycle loses {loss.value:.2f} dB")
            if edge and edge.value is not None:
                text += f", and the rejection crosses {bound:g} dB at about {edge.value:.0f} mV."
            else:
                text += f". No level measured up to it missed {bound:g} dB, so the edge lies above it."
            sentences.append(text)
        desensitized = lookup.row(corner, "monocycle_1db_mv", "2.4 GHz")
        if desensitized and desensitized.value is not None:
            sentences.append(f"The monocycle has lost 1 dB under a tone of {desensitized.value:.0f} mV.")
    return sentences


def rst_text(rows, corners, note, bound):
    names = [corner["name"] for corner in corners]
    lookup = Lookup(rows)
    compression_levels = listed(lookup.levels(None, "gain_db"))
    intercept_levels = listed(lookup.levels(None, "iip3_lower_dbm"))
    lines = [f".. {note}", "", "Receiver figures", "----------------", "",
             paragraph("Strand sits behind the LNA, so its compression, its intercept and the largest "
                       "interferer that it still removes enter the receiver's budget directly. The figures "
                       "below are measured on the extracted IP (every active block drawn and extracted) at "
                       f"{' and at '.join(corner_text(corner) for corner in corners)}, each corner trimmed "
                       "by the same trim as in sign-off. Levels are incident peaks from the 100 ohm "
                       "differential source, and dBm is the power of that sine into 100 ohm."), "",
             paragraph("The through setting (centre tap at code 63 in the low range with s1 = 1, both outer "
                       "taps at the one code that flattens the passband, as the trim sets it) has no notch. The "
                       "2.4 GHz setting holds the codes trimmed for a 2.4 GHz notch. The codes of every setting "
                       "are given as c0, c1, c2, s1 and range."), "",
             "Compression", "~~~~~~~~~~~", "",
             paragraph(f"A single 4 GHz tone is run at {compression_levels} mV, and its gain is fitted over the "
                       "last 4 ns of a 6 ns run. The small-signal gain comes from an AC run at the same codes. "
                       "P1dB is the level where the gain falls 1 dB below it, interpolated on a log scale of "
                       "level."), ""]
    lines += list_table("Gain under a 4 GHz tone and input 1 dB compression", compression_rows(lookup, names))
    lines += ["Intercept", "~~~~~~~~~", "",
              paragraph(f"Two tones of equal level at 3.9 and 4.1 GHz are run at {intercept_levels} mV each "
                        "and fitted over one 5 ns beat. Each third-order product (3.7 and 4.3 GHz) is referred "
                        "to the input through the small-signal gain at its own frequency, because the passband "
                        "tilts. The IIP3 of a setting is the worse product at the lowest level where both "
                        "products stand above the fit floor."), ""]
    lines += list_table("Input third-order intercept", intercept_rows(lookup, names))
    lines += ["Largest interferer", "~~~~~~~~~~~~~~~~~~", "",
              paragraph("The tone test of the specification (a 100 mV monocycle train plus a 2.4 GHz tone, "
                        "against a run of the monocycle alone) is repeated at rising tone levels with the "
                        "2.4 GHz codes, and higher levels are run where the last one still passes. Rejection "
                        "is judged against the small-signal gain at 4 GHz. The tone also compresses the "
                        "taps, so the monocycle's loss of gain under each tone is given beside it. It is "
                        "fitted from the tone run's output as a multiple of the monocycle run's output plus "
                        "the tone and its harmonics. At high levels the tone's products with the monocycle "
                        "raise the fit floor, and where the output tone lies below it the table gives the "
                        "rejection that the floor proves (at least)."), "",
              paragraph("The largest interferer is the highest level below the first one that misses "
                        f"{bound:g} dB, and the edge is where the rejection crosses {bound:g} dB, interpolated "
                        "on a log scale of level. The monocycle 1 dB level is the tone at which the monocycle "
                        "has lost 1 dB, interpolated the same way. In a compressed filter the tone at the "
                        "output is held down along with the monocycle, so the rejection alone overstates the "
                        "interferer that the receiver can take."), ""]
    lines += list_table("Tone test at rising levels, 2.4 GHz codes", interferer_rows(lookup, names, bound))
    lines += list_table("Largest interferer", largest_rows(lookup, names))
    lines += ["Pulse fidelity", "~~~~~~~~~~~~~~", "",
              paragraph("Pulse fidelity is the peak magnitude, over output delays from 0 to 0.5 ns, of the "
                        "normalised cross-correlation of the output with the incident monocycle, taken over the "
                        "second pulse of the train (4.5 to 8.5 ns). A flat delay gives 1. A notch removes part "
                        "of the monocycle's spectrum, which lowers the figure. The sign of that peak is the "
                        "polarity: the through setting and some notch settings invert the pulse, which the "
                        "correlator's template must follow."), ""]
    lines += list_table("Pulse fidelity of the monocycle alone", fidelity_rows(lookup, names))

    sentences = summary(lookup, names, bound)
    if sentences:
        lines += [paragraph(" ".join(sentences)), ""]
    failed = [row for row in rows if row.reason]
    if failed:
        lines += ["The following figures failed:", ""]
        lines += [f"- {row.corner}, {row.figure} {row.setting}{' at ' + row.level_mv + ' mV' if row.level_mv else ''}: "
                  f"{row.reason}" for row in failed]
        lines.append("")
    lines += [paragraph("Every figure is also listed in ``doc/receiver.csv``. You can repeat the runs with "
                        "``make receiver``, which is not part of CI."), ""]
    return "\n".join(lines)


def main():
    began = time.monotonic()
    if shutil.which("signoff") is None:
        sys.exit("receiver.py: signoff is not installed, so the receiver bench cannot run")
    try:
        corners, bound = specification()
        names = [corner["name"] for corner in corners]
        note = runs.stamp("receiver", GENERATED, "signoff sim build/receiver/strand.toml receiver --corner CORNER "
                          "--samples 0 --out build/receiver/CORNER", names)
        OUT.mkdir(parents=True, exist_ok=True)
        path = runs.configured(OUT, "receiver", "tone", MINUTES)
    except RunError as error:
        sys.exit(f"receiver.py: {error}")

    # run the corners side by side
    found = runs.simulate_corners(path, "receiver", names, OUT, len(names))
    say(f"receiver.py: runs done in {time.monotonic() - began:.0f} s")

    # gather the corners and write the tables
    rows = []
    for corner in names:
        rows += gather(corner, OUT / corner, *found[corner])
    try:
        runs.write_tables(DOC, "receiver", note, COLUMNS, (csv_fields(row) for row in rows),
                          rst_text(rows, corners, note, bound))
    except ReceiverError as error:
        sys.exit(f"receiver.py: {error}")
    for row in rows:
        shown = "failed: " + row.reason if row.reason else f"{row.value:.4f}"
        say(f"{row.corner} {row.figure} {row.setting} {row.level_mv + ' mV ' if row.level_mv else ''}{shown}")

    failed = [row for row in rows if row.reason]
    if failed:
        sys.exit(f"receiver.py: {len(failed)} of {len(rows)} figures failed")
    say(f"receiver.py: all {len(rows)} figures measured in {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    main()
