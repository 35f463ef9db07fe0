"""Strand trim at one condition"""
import argparse
import sys

import numpy as np

from strand import measure, spice, trim


def main():
    parser = argparse.ArgumentParser(prog="python3 -m strand", description="Trim Strand for one notch target.")
    parser.add_argument("--target", type=float, default=2.4, help="notch target in GHz (default 2.4)")
    parser.add_argument("--build", default="build", help="output folder (default build)")
    arguments = parser.parse_args()

    try:
        trim.range_of(arguments.target * 1e9)
    except trim.TrimError as error:
        sys.exit(f"trim refused: {error}")

    cond = spice.condition(f"{arguments.build}/run")
    print(f"trimming for {arguments.target:g} GHz at {cond}", flush=True)
    try:
        result = trim.trim(cond, arguments.target * 1e9, name="main")
        frequencies, gain, gamma = trim.response(cond, result.codes, result.sign, result.range_bit, "main_response")
    except (spice.SimulationError, trim.TrimError, measure.MeasureError) as error:
        sys.exit(f"trim failed: {error}")

    # table of the trimmed response
    table = f"{arguments.build}/response.csv"
    with open(table, "w") as file:
        file.write("frequency_hz,gain_db,phase_deg,s11_db\n")
        for frequency, value, reflection in zip(frequencies, gain, gamma):
            file.write(f"{frequency:.6e},{20 * np.log10(abs(value)):.4f},"
                       f"{np.angle(value, deg=True):.3f},{20 * np.log10(abs(reflection)):.4f}\n")

    notch = result.notch
    print(f"codes c0 {result.codes[0]}  c1 {result.codes[1]}  c2 {result.codes[2]}  "
          f"s1 {result.sign}  range {result.range_bit}")
    print(f"notch {notch['freq_hz'] / 1e9:.4f} GHz ({notch['freq_error_hz'] / 1e6:+.1f} MHz), "
          f"depth {notch['depth_db']:.1f} dB, gain at 4 GHz {notch['gain_ref_db']:.2f} dB, "
          f"worst S11 {result.s11_db:.1f} dB")
    print(f"response written to {table}")


if __name__ == "__main__":
    main()
