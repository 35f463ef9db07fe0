#!/usr/bin/env python3
"""DAC bench: each bit against its binary weight at the lowest tail, and the replica against the main legs"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strand import bench, measure, spice  # noqa: E402

# Reference current of each cell against ibias, low range for the centre
# (xp_low over xp_input in cells/strand_bias.spice), where its tails are densest.
REFERENCE = {"strand_dac": 1.0, "strand_dac_centre": 32.95 / 20}
# Centre reference in the high range (xp_high over xp_input), for the cells with a range pin
HIGH_REFERENCE = {"strand_dac_centre": 30 / 20}
FULL = 63
REPLICA_RATIO = 16

# Filter levels at each corner, in V: the outer and the centre tail, vsl (the
# cascode gate) and vrep. The lowest tail comes with the trimmed codes of the
# most current and the highest with those of the least (doc/codes.csv), from
# operating points of the whole filter with these DACs as schematics around
# the extracted core. With the pairs split in halves the extracted filter put
# the lowest tails within 15 mV above these.
LEVELS = {
    "tt": {"lowest": (0.808, 0.807, 2.255, 2.655), "highest": (1.066, 1.157, 2.515, 2.914)},
    "ss_3v0_m40": {"lowest": (0.547, 0.547, 2.137, 2.475), "highest": (0.857, 0.854, 2.410, 2.748)},
    "ss_3v0_125": {"lowest": (0.294, 0.299, 1.512, 2.116), "highest": (0.795, 0.789, 1.945, 2.549)},
    "ff_3v6_m40": {"lowest": (1.298, 1.293, 2.886, 3.164), "highest": (1.443, 1.503, 3.031, 3.309)},
}
TAIL = {"strand_dac": 0, "strand_dac_centre": 1}


def currents(cond, cell, tail, vsl, vrep, codes, high=False):
    """Output current of both halves and replica current at each code, from one operating point each.

    A cell with a range pin runs in the low range unless high is set.
    """
    ratio = (HIGH_REFERENCE if high else REFERENCE)[cell]
    reference = ratio * 100e-6 * (cond.temp + 273.15) / 300.15
    bits = " ".join(f"b{bit}" for bit in range(5, -1, -1))
    sources = "\n".join(f"vb{bit} b{bit} 0 dc 0" for bit in range(6))
    ranged = cell in HIGH_REFERENCE
    if ranged:
        sources += f"\nvrange range 0 dc {cond.vdd if high else 0}"
    lines = []
    for code in codes:
        lines += [f"alter vb{bit} dc={cond.vdd if code >> bit & 1 else 0}" for bit in range(6)]
        lines += ["op", f"echo point {code} $&i(vouta) $&i(voutb) $&i(vrep)"]
    deck = f"""* strand DAC bench
.include "{cond.header}"
.include "{cond.netlist}"
.temp {cond.temp:g}

* supply, reference and the filter's levels
vcc vcc 0 dc {cond.vdd}
iref vcc iref dc {reference:.6g}
vouta outa 0 dc {tail}
voutb outb 0 dc {tail}
vrep rep 0 dc {vrep}
vcas vcas 0 dc {vsl}
{sources}

xdut outa outb rep iref vcas {bits}{" range" if ranged else ""} vcc 0 {cell}
.control
{chr(10).join(lines)}
.endc
.end
"""
    log = spice.run(cond, f"dac_{tail:g}" + ("_high" if high else ""), deck)
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "point":
            found[int(words[1])] = (-float(words[2]) - float(words[3]), -float(words[4]))
    missing = [code for code in codes if code not in found]
    if missing:
        raise spice.SimulationError(f"the DAC bench printed no current at codes {missing}")
    return found


def run():
    cond, began = bench.start("dac")
    cell = sys.argv[1] if len(sys.argv) > 1 else ""
    if cell not in REFERENCE:
        raise ValueError(f"name the DAC cell, one of {', '.join(REFERENCE)}")
    if cond.corner not in LEVELS:
        raise ValueError(f"no filter levels for corner {cond.corner}")
    levels = LEVELS[cond.corner]

    # clear each bit in turn at the lowest tail
    tail, vsl, vrep = levels["lowest"][TAIL[cell]], *levels["lowest"][2:]
    codes = [FULL, 0] + [FULL - 2 ** bit for bit in range(6)]
    found = currents(cond, cell, tail, vsl, vrep, codes)
    errors = measure.bit_errors(found[FULL][0], found[0][0], [found[FULL - 2 ** bit][0] for bit in range(6)])
    for bit, error in errors.items():
        bench.say(f"  bit {bit} at {tail} V: {error:+.4f} LSB off {2 ** bit} LSB")
    replica = {f"tail {tail} V": measure.replica_error(*found[FULL], REPLICA_RATIO)}

    # replica at the highest tail
    tail, vsl, vrep = levels["highest"][TAIL[cell]], *levels["highest"][2:]
    found = currents(cond, cell, tail, vsl, vrep, [FULL])
    replica[f"tail {tail} V"] = measure.replica_error(*found[FULL], REPLICA_RATIO)
    for where, error in replica.items():
        bench.say(f"  replica at code {FULL}, {where}: {100 * error:+.3f}% off 1/{REPLICA_RATIO} of the tail")

    # Check that the replica halves b turn off with their legs in the high range
    if cell in HIGH_REFERENCE:
        for extreme in ("lowest", "highest"):
            tail, vsl, vrep = levels[extreme][TAIL[cell]], *levels[extreme][2:]
            found = currents(cond, cell, tail, vsl, vrep, [FULL], high=True)
            error = measure.replica_error(*found[FULL], REPLICA_RATIO)
            bench.say(f"  replica at code {FULL} in the high range, tail {tail} V: {100 * error:+.3f}% off "
                      f"1/{REPLICA_RATIO} of the tail")

    bench.figure("bit_error_lsb", max(abs(error) for error in errors.values()))
    bench.figure("replica_error_pct", 100 * max(abs(error) for error in replica.values()))
    bench.finish(began)


if __name__ == "__main__":
    bench.main(run)
