"""Strand tone test waveforms"""
import math

import numpy as np

from strand import measure, spice

TONE_HZ = 2.4e9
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
