#!/usr/bin/env python3
"""Sign switch bench: the drop from vsh and vsl to the quad bases at the largest base current, in both signs"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from dac import LEVELS  # noqa: E402
from strand import bench, spice  # noqa: E402

# The centre tail at full code in the low range (11.1 mA at 125 C) over the
# least beta of the quad devices (240 at ss, wcs, 125 C). Both bases carry
# it at every corner, so the path from vsl is held to the same current.
BASE_CURRENT = 46e-6

# vsh hangs 50 ohm of string below vrep, and the string carries 3.37 times
# the PTAT ibias. The quad and follower base currents in the same resistor
# lower vsh by a few mV more.
SHIFT_OHM = 50.0
STRING_RATIO = 3.37


def levels(cond):
    """vsh and vsl at the lowest and the highest trimmed tail of the corner, from the DAC bench's filter levels."""
    ibias = 100e-6 * (cond.temp + 273.15) / 300.15
    found = {}
    for name, (_, _, vsl, vrep) in LEVELS[cond.corner].items():
        found[name] = (vrep - SHIFT_OHM * STRING_RATIO * ibias, vsl)
    return found


def drops(cond, vsh, vsl, name):
    """Drop from each level to the base that it feeds, in V, for sign 0 and sign 1."""
    # Sign 0 feeds qa from vsh and qb from vsl, sign 1 the other way round
    # Take each drop as a difference inside ngspice, since echo keeps six digits.
    paths = {0: (("vsh", "qa"), ("vsl", "qb")), 1: (("vsl", "qa"), ("vsh", "qb"))}
    lines = [f"alter vvsh dc={vsh:.6g}", f"alter vvsl dc={vsl:.6g}"]
    for sign, pair in paths.items():
        lines += [f"alter vs1 dc={cond.vdd if sign else 0}", "op"]
        for level, base in pair:
            lines += [f"let drop = v({level}) - v({base})", f"echo path {sign} {level} {base} $&drop"]
    deck = f"""* strand sign switch bench
.include "{cond.header}"
.include "{cond.netlist}"
.temp {cond.temp:g}

* supply, levels and sign
vcc vcc 0 dc {cond.vdd}
vvsh vsh 0 dc {vsh:.6g}
vvsl vsl 0 dc {vsl:.6g}
vs1 s1 0 dc 0

* quad base currents
iqa qa 0 dc {BASE_CURRENT:.6g}
iqb qb 0 dc {BASE_CURRENT:.6g}

xdut qa qb vsh vsl s1 vcc 0 strand_sign
.control
{chr(10).join(lines)}
.endc
.end
"""
    log = spice.run(cond, f"sign_{name}", deck)
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "path":
            found[(int(words[1]), words[2], words[3])] = float(words[4])
    missing = [(sign, level, base) for sign, pair in paths.items() for level, base in pair
               if (sign, level, base) not in found]
    if missing:
        raise spice.SimulationError(f"the sign bench printed no drop for {missing}")
    return found


def run():
    cond, began = bench.start("sign")
    if cond.corner not in LEVELS:
        raise ValueError(f"no filter levels for corner {cond.corner}")

    # Take every path at both trimmed extremes of the levels
    worst, difference = 0.0, 0.0
    for name, (vsh, vsl) in levels(cond).items():
        found = drops(cond, vsh, vsl, name)
        bench.say(f"  {name} tail: vsh {vsh:.3f} V, vsl {vsl:.3f} V, {BASE_CURRENT * 1e6:.0f} uA a base")
        for (sign, level, base), drop in found.items():
            bench.say(f"    sign {sign}: {level} to {base} {drop * 1e3:.3f} mV")
        worst = max(worst, *found.values())

        # Compare the straight and the crossed path from each level
        for level, straight, crossed in (("vsh", (0, "vsh", "qa"), (1, "vsh", "qb")),
                                         ("vsl", (0, "vsl", "qb"), (1, "vsl", "qa"))):
            step = found[straight] - found[crossed]
            bench.say(f"    {level}: straight less crossed {step * 1e3:+.4f} mV")
            difference = max(difference, abs(step))

    bench.figure("drop_mv", worst * 1e3)
    bench.figure("path_difference_mv", difference * 1e3)
    bench.finish(began)


if __name__ == "__main__":
    bench.main(run)
