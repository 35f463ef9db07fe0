"""Strand trim at one condition"""
import argparse
import sys
from pathlib import Path

import numpy as np

from strand import measure, spice, trim


def write_table(path, frequencies, gain, gamma):
    with open(path, "w") as file:
        file.write("frequency_hz,gain_db,phase_deg,s11_db\n")
        for frequency, value, reflection in zip(frequencies, gain, gamma):
            file.write(f"{frequency:.6e},{20 * np.log10(abs(value)):.4f},"
                       f"{np.angle(value, deg=True):.3f},{20 * np.log10(abs(reflection)):.4f}\n")


def write_plot(path, frequencies, gain, gamma, title, target_hz=None):
    """Gain and S11 against frequency, with the passband shaded."""
    try:
        import matplotlib
    except ImportError:
        raise RuntimeError("matplotlib is not installed (python3 -m pip install -r requirements.txt)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axis = pyplot.subplots(figsize=(7, 4), dpi=100)
    axis.axvspan(trim.BAND_EDGES_HZ[0] / 1e9, trim.BAND_EDGES_HZ[1] / 1e9, color="0.92", label="passband")
    axis.plot(frequencies / 1e9, 20 * np.log10(np.abs(gain)), color="C0", label="gain")
    axis.plot(frequencies / 1e9, 20 * np.log10(np.abs(gamma)), color="C1", linestyle="--", label="S11")
    if target_hz is not None:
        axis.axvline(target_hz / 1e9, color="C3", linewidth=0.8, label="target")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.set_ylim(-60, 15)
    axis.set_title(title)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m strand", description="Trim Strand for one notch target.")
    parser.add_argument("--target", type=float, default=2.4,
                        help="notch target in GHz, 2.2 to 5.9 on the 5 MHz raster (default 2.4)")
    parser.add_argument("--through", action="store_true", help="no notch: the centre tap alone, a flat delay")
    parser.add_argument("--build", default="build", help="output folder (default build)")
    arguments = parser.parse_args()

    target_hz = round(arguments.target * 1e9, 3)
    if not arguments.through:
        try:
            trim.check_target(target_hz)
        except trim.TrimError as error:
            sys.exit(f"trim refused: {error}")

    cond = spice.condition(f"{arguments.build}/run")
    try:
        if arguments.through:
            print(f"through setting at {cond}", flush=True)
            setting = trim.through(cond, "main_through")
            codes, sign, range_bit = setting.codes, setting.sign, setting.range_bit
            frequencies, gain, gamma = setting.response
        else:
            print(f"trimming for {target_hz / 1e9:g} GHz at {cond}", flush=True)
            result = trim.trim(cond, target_hz, name="main")
            codes, sign, range_bit = result.codes, result.sign, result.range_bit
            frequencies, gain, gamma = trim.response(cond, codes, sign, range_bit, "main_response")
        s11 = measure.worst_s11_db(frequencies, gamma)
    except (spice.SimulationError, trim.TrimError, measure.MeasureError) as error:
        sys.exit(f"trim failed: {error}")

    # table and plot of the response
    table = Path(arguments.build) / "response.csv"
    picture = Path(arguments.build) / "response.png"
    write_table(table, frequencies, gain, gamma)
    print(f"codes c0 {codes[0]}  c1 {codes[1]}  c2 {codes[2]}  s1 {sign}  range {range_bit}")
    if arguments.through:
        print(f"ripple {setting.ripple_db:.2f} dB from 3.1 to 6 GHz, gain at 4 GHz {setting.gain_4ghz_db:.2f} dB, "
              f"worst S11 {s11:.1f} dB, output inverted by s1 = 1")
        title = "through setting"
    else:
        notch = result.notch
        if trim.in_band(target_hz):
            width, reason = trim.width(cond, result)
            shown = f"width {width['width_hz'] / 1e6:.0f} MHz" if width else f"no width ({reason})"
            print(f"notch {notch['freq_hz'] / 1e9:.4f} GHz ({notch['freq_error_hz'] / 1e6:+.1f} MHz), "
                  f"cancellation depth {result.cancel_db:.1f} dB, {shown}, worst S11 {s11:.1f} dB")
        else:
            print(f"notch {notch['freq_hz'] / 1e9:.4f} GHz ({notch['freq_error_hz'] / 1e6:+.1f} MHz), "
                  f"depth {notch['depth_db']:.1f} dB, gain at 4 GHz {notch['gain_ref_db']:.2f} dB, "
                  f"worst S11 {s11:.1f} dB")
        title = f"notch trimmed for {target_hz / 1e9:g} GHz"
    try:
        write_plot(picture, frequencies, gain, gamma, f"Strand, {title}, {cond.corner}",
                   None if arguments.through else target_hz)
    except RuntimeError as error:
        sys.exit(f"plot failed: {error}")
    print(f"response written to {table} and {picture}")


if __name__ == "__main__":
    main()
