"""Strand tone test waveforms"""
import math
from pathlib import Path

import numpy as np

from strand import measure, spice

TONE_HZ = 2.4e9
HIGH_TONE_HZ = 5.0e9
TONE_V = 0.05
MONOCYCLE_V = 0.1
SIGMA = 35e-12
PERIOD = 4e-9
STOP = 20e-9
FIT = 16e-9
STEP = 2e-12
OPTIONS = "method=gear reltol=1e-4"


def source(tone, monocycle, tone_hz=TONE_HZ):
    """Differential EMF of twice the incident wave, split over the two sides. tone_hz may be a tuple of
    frequencies, each a tone of the same peak."""
    pulses = " + ".join(
        f"((time-{start:.3e})/{SIGMA})*exp(0.5-((time-{start:.3e})/{SIGMA})^2/2)"
        for start in np.arange(1e-9, STOP, PERIOD))
    frequencies = tone_hz if isinstance(tone_hz, (tuple, list)) else (tone_hz,)
    tones = " + ".join(f"{tone}*sin({2 * math.pi * frequency}*time)" for frequency in frequencies)
    emf = f"2*({monocycle}*({pulses}) + {tones})"
    return f"bsp sp 0 v=0.5*({emf})\nbsn sn 0 v=-0.5*({emf})"


def transient(cond, result, name, tone, monocycle, codes=None, stop=STOP, tone_hz=TONE_HZ, step=STEP,
              options=OPTIONS):
    codes = codes or result.codes
    lines = ["set wr_singlescale", "set wr_vecnames"]
    lines += spice.pin_levels(codes, result.sign, result.range_bit, cond.vdd)
    lines += [f"tran {step} {stop} 0 {step}",
              "let vin = v(inp) - v(inn)",
              "let iin = ((v(sp) - v(inp)) - (v(sn) - v(inn))) / 100",
              "let incident = (vin + 100 * iin) / 2",
              "let out = v(outp) - v(outn)",
              "let supply = -i(vcc)",
              f"wrdata {name}.txt incident out supply"]
    deck = spice.circuit(cond, source(tone, monocycle, tone_hz), extra=f".options {options}")
    spice.run(cond, name, deck + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    return measure.read_wrdata(cond.folder / f"{name}.txt")


def repeat(data, period, stop, tolerance=1e-3):
    """Extend a run of a periodic drive to stop by repeating its last period.

    The run must hold two whole periods after its start-up, and the first of them must match the last
    within tolerance of each trace's peak, since a response that has not settled would repeat its error.
    """
    time = measure._grid("time", data["time"])
    columns = {name: measure._finite_array(name, values) for name, values in data.items() if name != "time"}
    last = float(time[-1])
    if last - 2 * period < time[0]:
        raise measure.MeasureError(f"a run to {last * 1e9:.4g} ns holds no two periods of {period * 1e9:.4g} ns")

    # compare the last two periods on one grid
    step = float(np.median(np.diff(time)))
    grid = np.arange(last - 2 * period, last - period + step / 2, step)
    for name, values in columns.items():
        early, late = np.interp(grid, time, values), np.interp(grid + period, time, values)
        peak = float(np.max(np.abs(late)))
        change = float(np.max(np.abs(late - early)))
        if change > tolerance * max(peak, 1e-12):
            raise measure.MeasureError(f"{name} changes by {change:.3g} between its last two periods, more than "
                                       f"{tolerance:g} of its {peak:.3g} peak, so it has not settled")

    # append copies of the last period until stop
    tail = time > last - period + step / 2
    extended = {"time": [time], **{name: [values] for name, values in columns.items()}}
    shift = period
    while last + shift - period < stop:
        extended["time"].append(time[tail] + shift)
        for name, values in columns.items():
            extended[name].append(values[tail])
        shift += period
    return {name: np.concatenate(parts) for name, parts in extended.items()}


def write_columns(path, data):
    """Write traces in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = list(data)
    rows = zip(*(np.asarray(data[name], float) for name in names))
    Path(path).write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n"
                                                         for row in rows))
