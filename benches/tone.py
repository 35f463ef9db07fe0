#!/usr/bin/env python3
"""Tone bench: monocycle plus 2.4 GHz tone through the trimmed filter"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strand import bench, measure, trim  # noqa: E402
from strand.tone import (FIT, MONOCYCLE_V, PERIOD, STOP, TONE_HZ, TONE_V, repeat, transient,  # noqa: E402
                         write_columns)

COMPRESSION_STOP = 6e-9
# A single tone needs no finer step than 4 ps, 104 points a period.
COMPRESSION_STEP = 4e-12
# The monocycle alone repeats every period once its start-up has settled, so its run stops after the
# first pulse and two whole periods, and its last period is repeated to the end of the fit window.
MONOCYCLE_STOP = 1e-9 + 3 * PERIOD


def compression(cond, result, tap, small_gain):
    """Gain of one tap alone under the 50 mV tone, against its small-signal gain."""
    codes = [0, 0, 0]
    codes[tap] = result.codes[tap]
    data = transient(cond, result, f"compression_tap{tap}", TONE_V, 0.0, codes, COMPRESSION_STOP,
                     step=COMPRESSION_STEP)
    fit = measure.sine_fit(data["time"], data["out"], TONE_HZ, COMPRESSION_STOP - 4e-9, COMPRESSION_STOP)
    return 20 * math.log10(2 * fit["amplitude"] / (2 * TONE_V) / abs(small_gain))


def run():
    cond, began = bench.start("tone")
    result = bench.trims(cond, (TONE_HZ,), "tone")[TONE_HZ]
    gain = 10 ** (result.notch["gain_ref_db"] / 20)

    # two runs on one grid, tone and monocycle, then monocycle alone
    tone = transient(cond, result, "tone_run", TONE_V, MONOCYCLE_V)
    mono = repeat(transient(cond, result, "monocycle_run", 0.0, MONOCYCLE_V, stop=MONOCYCLE_STOP), PERIOD, STOP)
    write_columns(cond.folder / "monocycle_repeated.txt", mono)
    found = measure.tone_rejection(tone["time"], tone["incident"], tone["out"],
                                   mono["time"], mono["incident"], mono["out"], gain,
                                   freq_hz=TONE_HZ, incident_peak=TONE_V, t_end=STOP, fit_window=FIT)
    bench.say(f"  incident tone {found['incident_amplitude'] * 1e3:.3f} mV, residual "
              f"{found['residual_amplitude'] * 1e6:.2f} uV (floor {found['residual_floor'] * 1e6:.3f} uV), "
              f"third harmonic {found['harmonic_amplitude'] * 1e3:.3f} mV")

    # supply power over the fit window
    window = tone["time"] >= STOP - FIT
    power = cond.vdd * float(np.trapezoid(tone["supply"][window], tone["time"][window])) / \
        float(tone["time"][window][-1] - tone["time"][window][0]) * 1e3

    # compression of each tap alone at its trimmed code (equal I x re)
    small = trim.tap_gains(cond, [(f"t{tap}", tuple(result.codes[k] if k == tap else 0 for k in range(3)),
                                   result.sign, result.range_bit) for tap in range(3)]
                           + [("off", (0, 0, 0), result.sign, result.range_bit)], TONE_HZ, "small_signal")
    shrink = {}
    for tap in range(3):
        shrink[f"tap{tap}"] = compression(cond, result, tap, 2 * small[f"t{tap}"][0])
        bench.say(f"  tap {tap} alone at code {result.codes[tap]}: {shrink[f'tap{tap}']:.3f} dB at 50 mV")
    spread = measure.worst(shrink, "max")[1] - measure.worst(shrink, "min")[1]

    bench.figure("rejection_db", found["rejection_db"])
    bench.figure("power_mw", power)
    bench.figure("harmonic_db", found["harmonic_db"])
    bench.figure("compression_spread_db", spread)
    bench.finish(began)


if __name__ == "__main__":
    bench.main(run)
