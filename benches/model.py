#!/usr/bin/env python3
"""Model bench: tap cards from block runs, model trim against transistors, code sweep"""
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strand import bench, measure, model, spice, trim  # noqa: E402

SWEEP_BAND_HZ = (1.9e9, 6.4e9)
BALANCE_HZ = {0: 2.4e9, 1: 5.45e9}
# The transistors' notch is sought this far either side of the target, inside the sweep. A model that
# disagrees by more than the trim's 300 MHz window must still give a figure: with the DAC fault and the
# wire loads, the 5.9 GHz codes put the transistors' notch at 6.21 to 6.22 GHz.
AGREEMENT_SPAN_HZ = 500e6


def agreement(cond, trims):
    """Notches of the transistors at the model's codes, against the model's own, by target."""
    settings = {f"transistors_{target / 1e6:.0f}": (result.codes, result.sign, result.range_bit)
                for target, result in trims.items()}
    found = trim.responses(cond, settings, "transistors")
    rows = []
    for (target, result), (frequencies, gain, _) in zip(trims.items(), found.values()):
        span = min(AGREEMENT_SPAN_HZ, target - frequencies[1], frequencies[-2] - target)
        transistor = measure.notch(frequencies, gain, target, span_hz=span)
        difference = (transistor["freq_hz"] - result.notch["freq_hz"]) / 1e6
        bench.say(f"  {target / 1e9:g} GHz: codes {result.codes} sign {result.sign}, model "
                  f"{result.notch['freq_hz'] / 1e9:.4f} GHz ({result.notch['depth_db']:.1f} dB), transistors "
                  f"{transistor['freq_hz'] / 1e9:.4f} GHz ({transistor['depth_db']:.1f} dB), "
                  f"{difference:+.1f} MHz")
        rows.append({"target_ghz": target / 1e9, "range": result.range_bit, "sign": result.sign,
                     "code0": result.codes[0], "code1": result.codes[1], "code2": result.codes[2],
                     "model_ghz": result.notch["freq_hz"] / 1e9, "model_depth_db": result.notch["depth_db"],
                     "transistor_ghz": transistor["freq_hz"] / 1e9, "transistor_depth_db": transistor["depth_db"],
                     "difference_mhz": difference})
    return rows


def sweep(cond, trims):
    """Every centre code with both signs in both ranges, the outer taps at their trimmed balance."""
    outer = {}
    for target, result in trims.items():
        if target == BALANCE_HZ[result.range_bit]:
            outer[result.range_bit] = (result.codes[0], result.codes[2])
    settings = {}
    for range_bit, sign, code in ((r, s, c) for r in (0, 1) for s in (0, 1) for c in range(trim.FULL + 1)):
        first, last = outer[range_bit]
        settings[f"sweep_r{range_bit}s{sign}c{code}"] = ((first, code, last), sign, range_bit)
    found = trim.responses(cond, settings, "sweep")

    rows = []
    for (label, (codes, sign, range_bit)), (frequencies, gain, _) in zip(settings.items(), found.values()):
        notch = measure.deepest_notch(frequencies, gain, *SWEEP_BAND_HZ)
        rows.append({"range": range_bit, "sign": sign, "code0": codes[0], "code1": codes[1], "code2": codes[2],
                     "notch_ghz": "" if notch is None else f"{notch['freq_hz'] / 1e9:.5f}",
                     "depth_db": "" if notch is None else f"{notch['depth_db']:.2f}"})
        (cond.folder / f"{label}.txt").unlink()
    return rows


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def run():
    cond, began = bench.start("model")

    # fit the tap cards from the blocks at the calibration codes
    modelled = model.fitted(cond, bench.say)

    # trim the model, then run the transistors at its codes
    trims = trim.trims(modelled, bench.TARGETS, name="model_trim", log=bench.say)
    rows = agreement(cond, trims)
    write(cond.folder / "agreement.csv", rows)

    # sweep the centre code on the model
    swept = sweep(modelled, trims)
    write(cond.folder / "sweep.csv", swept)
    found = sum(1 for row in swept if row["notch_ghz"])
    bench.say(f"  sweep: {found} of {len(swept)} settings have a notch between "
              f"{SWEEP_BAND_HZ[0] / 1e9:g} and {SWEEP_BAND_HZ[1] / 1e9:g} GHz")

    worst = measure.worst({f"{row['target_ghz']:g}": abs(row["difference_mhz"]) for row in rows}, "max")
    bench.say(f"  largest difference at {worst[0]} GHz")
    bench.figure("agreement_mhz", worst[1])
    bench.finish(began)


if __name__ == "__main__":
    bench.main(run)
