#!/usr/bin/env python3
"""Records bench: tone level and frequency on the model"""
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strand import bench, measure, model, spice, tone  # noqa: E402

# Run at a quarter of the tone bench's step. On the model at tt with a 1 mV tone, 2 ps read a 5.45 GHz
# notch of 42.0 dB (AC) as 47.3 dB and 0.5 ps as 42.4 dB.
STEP = 0.5e-12


def rejection(cond, result, tone_v, tone_hz, mono):
    """Rejection and third harmonic of one tone, against the monocycle alone at the same codes."""
    name = f"tone_{tone_hz / 1e6:.0f}mhz_{tone_v * 1e3:.0f}mv"
    data = tone.transient(cond, result, name, tone_v, tone.MONOCYCLE_V, tone_hz=tone_hz, step=STEP)
    gain = 10 ** (result.notch["gain_ref_db"] / 20)
    return measure.tone_rejection(data["time"], data["incident"], data["out"],
                                  mono["time"], mono["incident"], mono["out"], gain,
                                  freq_hz=tone_hz, incident_peak=tone_v, t_end=tone.STOP, fit_window=tone.FIT)


def run():
    cond, began = bench.start("records")

    # fit the cards, then trim the model for every tone frequency
    cond = model.fitted(cond, bench.say)
    frequencies = sorted({tone_hz for _, _, tone_hz in bench.RECORDS})
    trims = bench.trims(cond, frequencies, "records_trim")

    # run each record, keeping a failure in its row
    monocycles, rows, figures = {}, [], {}
    for kind, tone_v, tone_hz in bench.RECORDS:
        result = trims[tone_hz]
        label = f"{kind} {tone_v * 1e3:g} mV at {tone_hz / 1e9:.2f} GHz"
        row = {"record": kind, "tone_mv": f"{tone_v * 1e3:g}", "tone_ghz": f"{tone_hz / 1e9:.2f}",
               "c0": result.codes[0], "c1": result.codes[1], "c2": result.codes[2], "s1": result.sign,
               "range": result.range_bit, "rejection_db": "", "harmonic_db": "", "error": ""}
        try:
            if tone_hz not in monocycles:
                monocycles[tone_hz] = tone.transient(cond, result, f"monocycle_{tone_hz / 1e6:.0f}mhz", 0.0,
                                                     tone.MONOCYCLE_V, tone_hz=tone_hz, step=STEP)
            found = rejection(cond, result, tone_v, tone_hz, monocycles[tone_hz])
        except (spice.SimulationError, measure.MeasureError) as error:
            row["error"] = " ".join(str(error).split())
            bench.say(f"  {label}: codes {result.codes} sign {result.sign}, failed: {row['error']}")
            rows.append(row)
            continue
        row["rejection_db"] = f"{found['rejection_db']:.3f}"
        row["harmonic_db"] = f"{found['harmonic_db']:.3f}"
        figures[label] = found
        bench.say(f"  {label}: codes {result.codes} sign {result.sign}, rejection {found['rejection_db']:.2f} dB, "
                  f"third harmonic {found['harmonic_db']:.2f} dB (residual {found['residual_amplitude'] * 1e6:.2f} uV, "
                  f"floor {found['residual_floor'] * 1e6:.3f} uV)")
        rows.append(row)

    # write the records into the run folder
    path = cond.folder / "records.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, bench.RECORD_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    bench.say(f"wrote {path}")

    # print the worst of the measured records
    if figures:
        worst = measure.worst({label: found["rejection_db"] for label, found in figures.items()}, "min")
        bench.say(f"  least rejection at {worst[0]}")
        bench.figure("worst_rejection_db", worst[1])
        bench.figure("worst_harmonic_db",
                     measure.worst({label: found["harmonic_db"] for label, found in figures.items()}, "max")[1])
    bench.finish(began)

    failed = [row for row in rows if row["error"]]
    if failed:
        bench.say(f"bench failed: {len(failed)} of {len(rows)} records failed, the first "
                  f"({failed[0]['record']} {failed[0]['tone_mv']} mV at {failed[0]['tone_ghz']} GHz) with "
                  f"{failed[0]['error']}")
        sys.exit(1)


if __name__ == "__main__":
    bench.main(run)
