#!/usr/bin/env python3
"""Drift bench: trim at 27 C, hold the codes, move the notch over temperature"""
import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strand import bench, measure, trim  # noqa: E402

TRIM_C = 27.0
TEMPERATURES = (-40.0, 0.0, 27.0, 85.0, 125.0)


def run():
    cond, began = bench.start("drift")
    warm = dataclasses.replace(cond, temp=TRIM_C)
    results = bench.trims(warm, name="drift")

    # hold every target's codes and sweep temperature, one run a temperature
    notches = {target: {} for target in results}
    for temp in TEMPERATURES:
        # take the trim's last sweep at 27 C, which ran at the same codes
        if temp == TRIM_C:
            for target, result in results.items():
                data = measure.read_wrdata(warm.folder / result.response_file)
                notches[target][temp] = measure.notch(data["frequency"], data["gain"], target,
                                                      span_hz=400e6)["freq_hz"]
            bench.say(f"  {temp:+.0f} C: {len(results)} responses of the trim read")
            continue

        here = dataclasses.replace(warm, temp=temp)
        settings = {f"drift_{target / 1e6:.0f}_{temp:+.0f}": (result.codes, result.sign, result.range_bit)
                    for target, result in results.items()}
        swept = trim.responses(here, settings, f"drift_{temp:+.0f}")
        for target, (frequencies, gain, _) in zip(results, swept.values()):
            notches[target][temp] = measure.notch(frequencies, gain, target, span_hz=400e6)["freq_hz"]
        bench.say(f"  {temp:+.0f} C: {len(settings)} held responses swept")

    # report the spread of each target
    spread = {}
    for target, result in results.items():
        spread[f"{target / 1e9:g} GHz"] = (max(notches[target].values()) - min(notches[target].values())) / 1e6
        bench.say(f"  {target / 1e9:g} GHz codes {result.codes}: " +
                  ", ".join(f"{temp:+.0f} C {hz / 1e9:.4f}" for temp, hz in notches[target].items()) +
                  f" GHz, spread {spread[f'{target / 1e9:g} GHz']:.1f} MHz")
    worst = measure.worst(spread, "max")
    bench.say(f"  largest spread at {worst[0]}")
    bench.figure("drift_mhz", worst[1])
    bench.finish(began)


if __name__ == "__main__":
    bench.main(run)
