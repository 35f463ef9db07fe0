#!/usr/bin/env python3
"""Bias block bench: the centre reference of each range and the follower sink reference, against ibias"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strand import bench, spice  # noqa: E402

# Designed ratios against ibias: xp_low and xp_high over xp_input, and ten
# times xp_follower over xp_input for a tap's follower sink
CENTRE = {0: 32.95 / 20, 1: 30 / 20}
FOLLOWER = 10 * 26 / 20

# Voltage of the centre DAC's iref pin at each corner, in V, in the low and
# the high range, with the DAC fed its reference current and the filter
# levels of benches/dac.py. The low range's come from operating points of the
# extracted strand_dac_centre at codes 0, 1 and 63, which moved it by less
# than 0.1 mV, and the high range's from its schematic at code 32, whose
# reference device gives the low range's within 0.1 mV. iref1 is held from
# the lower to the higher of the two in either range.
IREF1 = {
    "tt": (0.7855, 0.7753),
    "ss_3v0_m40": (0.8467, 0.8381),
    "ss_3v0_125": (0.8108, 0.7968),
    "ff_3v6_m40": (0.7478, 0.7396),
}
STEPS = 3

# Drain of the follower sink copy below vcc, in V: the follower emitters sat
# from vcc - 1.90 V (all codes 63, 125 C) to vcc - 1.13 V (all codes 1,
# -40 C) in the bias bench at tt and 3.6 V.
SINK_BELOW_VCC = (1.9, 1.1)


def points(cond):
    """Node voltages of iref1 to hold, from the lower to the higher pin voltage of the corner."""
    low, high = min(IREF1[cond.corner]), max(IREF1[cond.corner])
    return [low + (high - low) * n / (STEPS - 1) for n in range(STEPS)]


def run():
    cond, began = bench.start("bias_block")
    if cond.corner not in IREF1:
        raise ValueError(f"no iref1 levels for corner {cond.corner}")
    ibias = 100e-6 * (cond.temp + 273.15) / 300.15
    held = points(cond)

    # Step the range pin, iref1 and the sink drain through one operating point each
    lines = []
    settings = []
    for range_bit in CENTRE:
        for volts in held:
            for below in SINK_BELOW_VCC:
                settings.append((range_bit, volts, below))
                lines += [f"alter vrange dc={cond.vdd if range_bit else 0}",
                          f"alter viref1 dc={volts:.4f}", f"alter viref0 dc={volts:.4f}",
                          f"alter viref2 dc={volts:.4f}", f"alter vsink dc={cond.vdd - below:.4f}",
                          "op", f"echo point {len(settings) - 1} $&i(viref1) $&i(vsink)"]
    deck = f"""* strand bias block bench
.include "{cond.header}"
.include "{cond.netlist}"
.temp {cond.temp:g}

{spice.OPERATING}

* supply, PTAT reference and the DAC reference pins
vcc vcc 0 dc {cond.vdd}
ibias vcc ibias dc {ibias:.6g}
vrange range 0 dc 0
viref0 iref0 0 dc 0.8
viref1 iref1 0 dc 0.8
viref2 iref2 0 dc 0.8

* copy of a tap's follower sink
vsink sink 0 dc 1.5
xsink sink vef 0 0 sg13_hv_nmos w=20u l=1u ng=1

xdut ibias range vcx vef vrep vsh vsl vgl iref0 iref1 iref2 vcc 0 strand_bias
.control
{chr(10).join(lines)}
.endc
.end
"""
    log = spice.run(cond, "bias_block", deck)
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "point":
            found[int(words[1])] = (float(words[2]), -float(words[3]))
    missing = [n for n in range(len(settings)) if n not in found]
    if missing:
        raise spice.SimulationError(f"the bias block bench printed no current at settings {missing}")

    # Compare each current with its designed ratio
    centre = {0: {}, 1: {}}
    sink = {}
    for n, (range_bit, volts, below) in enumerate(settings):
        reference, copy = found[n]
        centre[range_bit][volts] = reference / ibias / CENTRE[range_bit] - 1
        sink[(range_bit, volts, below)] = copy / ibias / FOLLOWER - 1
    for range_bit, word in ((0, "low"), (1, "high")):
        for volts, error in centre[range_bit].items():
            bench.say(f"  {word} range, iref1 at {volts:.3f} V: {CENTRE[range_bit] * (1 + error):.4f} x ibias, "
                      f"{100 * error:+.3f}% off {CENTRE[range_bit]:.4f}")
    for below in SINK_BELOW_VCC:
        errors = [error for (_, _, drop), error in sink.items() if drop == below]
        worst = max(errors, key=abs)
        bench.say(f"  follower sink at vcc - {below} V: {FOLLOWER * (1 + worst):.3f} x ibias, "
                  f"{100 * worst:+.2f}% off {FOLLOWER:.1f}")

    bench.figure("centre_low_error_pct", 100 * max(abs(error) for error in centre[0].values()))
    bench.figure("centre_high_error_pct", 100 * max(abs(error) for error in centre[1].values()))
    bench.figure("follower_sink_error_pct", 100 * max(abs(error) for error in sink.values()))
    bench.finish(began)


if __name__ == "__main__":
    bench.main(run)
