#!/usr/bin/env python3
"""HBT bias and fT tables"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
PROBE_HZ = 1e9


def deck(nx, temp, vcb, vbe_points, corner):
    lines = ["* npn13G2 unit sweep",
             f".lib {MODELS}/cornerHBT.lib hbt_{corner}",
             f".temp {temp}",
             "vb bias 0 dc 0.8",
             "lchoke bias b 1",
             "vc c 0 dc 1.0",
             "iac 0 b dc 0 ac 1",
             f"xq c b 0 0 npn13G2 Nx={nx}",
             ".control"]
    for vbe in vbe_points:
        # hold VCB while the base moves
        lines += [f"alter vb dc={vbe}", f"alter vc dc={vbe + vcb}", "op",
                  "let ic = -i(vc)", "let ibase = -i(vb)",
                  f"echo dc {vbe} $&ic $&ibase",
                  f"ac lin 1 {PROBE_HZ} {PROBE_HZ}",
                  "let h21 = abs(i(vc))",
                  "echo ac $&h21", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
        Path(folder, ".spiceinit").write_text("\n".join(init) + "\n")
        Path(folder, "sweep.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    rows = []
    for line in done.stdout.splitlines():
        if line.startswith("dc "):
            rows.append(line.split()[1:])
        elif line.startswith("ac ") and rows:
            rows[-1].append(line.split()[1])
    if done.returncode or not rows:
        sys.exit(f"ngspice failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return [[float(value) for value in row] for row in rows]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nx", type=int, default=4)
    parser.add_argument("--vcb", type=float, default=0.15)
    parser.add_argument("--corner", default="typ", choices=["typ", "wcs", "bcs"])
    arguments = parser.parse_args()
    points = [round(0.70 + 0.01 * step, 3) for step in range(30)]

    print(f"npn13G2 Nx={arguments.nx}, VCB={arguments.vcb} V, hbt_{arguments.corner}")
    print(f"{'T (C)':>6} {'Vbe (V)':>8} {'Ic/Nx (mA)':>11} {'beta':>7} {'fT (GHz)':>9} {'gm (mS)':>8}")
    for temp in (-40, 27, 125):
        rows = run(deck(arguments.nx, temp, arguments.vcb, points, arguments.corner))
        for index, (vbe, collector, base, h21) in enumerate(rows):
            if collector < 1e-6 * arguments.nx or collector > 3e-3 * arguments.nx:
                continue
            # take gm from the neighbouring points
            lower = rows[max(index - 1, 0)]
            upper = rows[min(index + 1, len(rows) - 1)]
            gm = (upper[1] - lower[1]) / (upper[0] - lower[0])
            print(f"{temp:>6} {vbe:>8.3f} {collector / arguments.nx * 1e3:>11.3f} {collector / base:>7.0f} "
                  f"{h21 * PROBE_HZ / 1e9:>9.1f} {gm * 1e3:>8.1f}")


if __name__ == "__main__":
    main()
