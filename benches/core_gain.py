#!/usr/bin/env python3
"""Core bench: gain of tap 2 alone at full code, at 4 GHz"""
import dataclasses
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strand import bench, spice, trim  # noqa: E402

# The drawn core is the only cell of its configuration, so the blocks that
# feed it come from their schematics, as in the filter.
FEEDING = ("strand_dac", "strand_dac_centre", "strand_dac_switch", "strand_bias", "strand_sign")
FULL = (0, 0, trim.FULL)


def run():
    cond, began = bench.start("core gain")

    # add the schematic DACs, bias and sign switches to the handed netlist
    netlist = cond.folder / "core_and_feeding.spice"
    netlist.write_text(cond.netlist.read_text() + "\n" + spice.cell_texts(FEEDING))
    cond = dataclasses.replace(cond, netlist=netlist)

    # take tap 2 alone against every tap at code 0, at 4 GHz
    points = [("off", (0, 0, 0), 0, 0), ("tap2", FULL, 0, 0)]
    gains = trim.tap_gains(cond, points, 2.4e9, "core_gain")
    alone = 2 * (gains["tap2"][1] - gains["off"][1])
    bench.say(f"  tap 2 at code {trim.FULL}: {abs(alone):.4f} at {math.degrees(math.atan2(alone.imag, alone.real)):.1f} "
              f"degrees, all taps at code 0: {abs(2 * gains['off'][1]):.4f}")
    bench.figure("tap2_gain_db", 20 * math.log10(abs(alone)))
    bench.finish(began)


if __name__ == "__main__":
    bench.main(run)
