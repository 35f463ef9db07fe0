#!/usr/bin/env python3
"""Tone bench: monocycle plus a 2.4 GHz or a 5.0 GHz tone through the trimmed filter"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strand import bench, measure, trim  # noqa: E402
from strand.tone import (FIT, HIGH_TONE_HZ, MONOCYCLE_V, PERIOD, STOP, TONE_HZ, TONE_V, repeat,  # noqa: E402
                         transient, write_columns)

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


def rejection(cond, result, tone_hz, suffix):
    """The tone's rejection with the monocycle present, and the runs it was taken from."""
    gain = 10 ** (result.notch["gain_ref_db"] / 20)
    tone = transient(cond, result, f"tone_run{suffix}", TONE_V, MONOCYCLE_V, tone_hz=tone_hz)
    mono = repeat(transient(cond, result, f"monocycle_run{suffix}", 0.0, MONOCYCLE_V, stop=MONOCYCLE_STOP,
                            tone_hz=tone_hz), PERIOD, STOP)
    write_columns(cond.folder / f"monocycle_repeated{suffix}.txt", mono)

    # Take the floor's bound where the residual lies under the fit floor. The incident tone, the length of
    # both runs and the monocycle at the output are checked first, so such a tone is rejected by at least
    # that much.
    found = measure.tone_rejection(tone["time"], tone["incident"], tone["out"],
                                   mono["time"], mono["incident"], mono["out"], gain,
                                   freq_hz=tone_hz, incident_peak=TONE_V, t_end=STOP, fit_window=FIT,
                                   floor_bound=True)
    bench.say(f"  {tone_hz / 1e9:g} GHz: codes {result.codes} sign {result.sign} range {result.range_bit}, "
              f"incident tone {found['incident_amplitude'] * 1e3:.3f} mV, residual "
              f"{found['residual_amplitude'] * 1e6:.2f} uV (floor {found['residual_floor'] * 1e6:.3f} uV), "
              f"third harmonic {found['harmonic_amplitude'] * 1e3:.3f} mV, rejection {found['rejection_db']:.2f} dB")
    if found["below_floor"]:
        bench.say(f"  {tone_hz / 1e9:g} GHz: the residual lies below the fit floor, so the rejection is the "
                  f"floor's bound, which the tone under the floor exceeds")
    return found, tone


def spread(cond, result):
    """The largest difference of the taps' compression, each alone at its 2.4 GHz code under the tone."""
    small = trim.tap_gains(cond, [(f"t{tap}", tuple(result.codes[k] if k == tap else 0 for k in range(3)),
                                   result.sign, result.range_bit) for tap in range(3)], TONE_HZ, "small_signal")
    shrink = {}
    for tap in range(3):
        shrink[f"tap{tap}"] = compression(cond, result, tap, 2 * small[f"t{tap}"][0])
        bench.say(f"  tap {tap} alone at code {result.codes[tap]}: {shrink[f'tap{tap}']:.3f} dB at 50 mV")
    return measure.worst(shrink, "max")[1] - measure.worst(shrink, "min")[1]


def run():
    cond, began = bench.start("tone")
    results = bench.trims(cond, (TONE_HZ, HIGH_TONE_HZ), "tone")

    # each tone with its own codes, tone and monocycle, then monocycle alone
    low, tone = rejection(cond, results[TONE_HZ], TONE_HZ, "")
    high, _ = rejection(cond, results[HIGH_TONE_HZ], HIGH_TONE_HZ, f"_{HIGH_TONE_HZ / 1e6:.0f}")

    # supply power over the fit window, 2.4 GHz codes
    window = tone["time"] >= STOP - FIT
    power = cond.vdd * float(np.trapezoid(tone["supply"][window], tone["time"][window])) / \
        float(tone["time"][window][-1] - tone["time"][window][0]) * 1e3

    # compression of each tap alone at its 2.4 GHz code
    compression_spread = spread(cond, results[TONE_HZ])

    bench.figure("rejection_db", low["rejection_db"])
    bench.figure("power_mw", power)
    bench.figure("harmonic_db", low["harmonic_db"])
    bench.figure("compression_spread_db", compression_spread)
    bench.figure("rejection_5ghz_db", high["rejection_db"])
    bench.figure("harmonic_5ghz_db", high["harmonic_db"])
    bench.finish(began)


if __name__ == "__main__":
    bench.main(run)
