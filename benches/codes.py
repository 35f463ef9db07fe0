#!/usr/bin/env python3
"""Code tables: trim every 50 MHz from 2.2 to 5.9 GHz"""
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strand import bench, measure, trim  # noqa: E402


def run():
    cond, began = bench.start("codes")
    results = bench.trims(cond, bench.TABLE_TARGETS, name="codes")

    # report each target
    rows = []
    for target, result in sorted(results.items()):
        notch = result.notch
        width, reason = trim.width(cond, result) if result.cancel_db is not None else (None, "")
        if reason:
            bench.say(f"  {target / 1e9:.2f} GHz: no width ({reason})")
        rows.append({"target_ghz": f"{target / 1e9:.2f}", "c0": result.codes[0], "c1": result.codes[1],
                     "c2": result.codes[2], "s1": result.sign, "range": result.range_bit,
                     "notch_ghz": f"{notch['freq_hz'] / 1e9:.5f}",
                     "error_mhz": f"{notch['freq_error_hz'] / 1e6:.2f}",
                     "depth_db": f"{notch['depth_db']:.2f}", "gain_4ghz_db": f"{notch['gain_ref_db']:.2f}",
                     "s11_db": f"{result.s11_db:.2f}",
                     "cancel_db": "" if result.cancel_db is None else f"{result.cancel_db:.2f}",
                     "width_mhz": "" if width is None else f"{width['width_hz'] / 1e6:.1f}"})
        bench.say(f"  {target / 1e9:.2f} GHz: codes {result.codes} sign {result.sign} range {result.range_bit}, "
                  f"notch {notch['freq_hz'] / 1e9:.4f} GHz, depth {notch['depth_db']:.1f} dB, "
                  f"4 GHz gain {notch['gain_ref_db']:.2f} dB, S11 {result.s11_db:.1f} dB" +
                  ("" if result.cancel_db is None else f", cancellation depth {result.cancel_db:.1f} dB"))

    # write the table into the run folder
    path = cond.folder / "codes.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, bench.TABLE_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    bench.say(f"wrote {path}")

    # print the worst of each figure
    worst = bench.worst_notch({target: result for target, result in results.items() if result.cancel_db is None})
    bench.figure("worst_error_mhz", worst["error_mhz"])
    bench.figure("worst_depth_db", worst["depth_db"])
    bench.figure("worst_gain_4ghz_db", worst["gain_4ghz_db"])
    bench.figure("worst_s11_db", worst["s11_db"])
    in_band = {f"{target:g}": result for target, result in results.items() if result.cancel_db is not None}
    if in_band:
        bench.figure("worst_cancel_db", measure.worst({key: result.cancel_db for key, result in in_band.items()},
                                                      "min")[1])
        bench.figure("worst_in_band_error_mhz", measure.worst(
            {key: abs(result.notch["freq_error_hz"]) / 1e6 for key, result in in_band.items()}, "max")[1])
    bench.finish(began)


if __name__ == "__main__":
    bench.main(run)
