#!/usr/bin/env python3
"""Notch bench: trim every target, then depth, frequency, 4 GHz gain and S11"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strand import bench, measure, noise, trim  # noqa: E402

NOISE_TARGETS = (2.4e9, 5.45e9)
# The three frequencies of the noise figure share a 100 MHz grid, so the whole passband costs nothing more.
NOISE_GRID = tuple(mhz * 1e6 for mhz in range(3100, 6001, 100))


def specification(cond, results):
    """Report the specification's six targets and print their worst figures."""
    for target, result in results.items():
        bench.say(f"  {target / 1e9:g} GHz: codes {result.codes} sign {result.sign} range {result.range_bit}, "
                  f"notch {result.notch['freq_hz'] / 1e9:.4f} GHz, depth {result.notch['depth_db']:.1f} dB, "
                  f"4 GHz gain {result.notch['gain_ref_db']:.2f} dB, S11 {result.s11_db:.1f} dB")
        bench.say(f"  {target / 1e9:g} GHz passband: " +
                  ", ".join(f"{edge / 1e9:g} GHz {value:.2f} dB" for edge, value in result.edges_db.items()))

    # record the trimmed codes and the file of each final sweep
    with open(cond.folder / "trimmed.csv", "w") as handle:
        handle.write("target_ghz,code0,code1,code2,sign,range,notch_ghz,depth_db,gain_4ghz_db,s11_db,response\n")
        for target, result in results.items():
            handle.write(f"{target / 1e9:g},{','.join(str(code) for code in result.codes)},{result.sign},"
                         f"{result.range_bit},{result.notch['freq_hz'] / 1e9:.5f},{result.notch['depth_db']:.2f},"
                         f"{result.notch['gain_ref_db']:.3f},{result.s11_db:.2f},{result.response_file}\n")

    worst = bench.worst_notch(results)
    bench.figure("depth_db", worst["depth_db"])
    bench.figure("freq_error_mhz", worst["error_mhz"])
    bench.figure("gain_4ghz_db", worst["gain_4ghz_db"])
    bench.figure("s11_db", worst["s11_db"])


def in_band(cond, results):
    """Report and record the notches inside the passband and print their worst cancellation depth and
    frequency."""
    with open(cond.folder / "in_band.csv", "w") as handle:
        handle.write("target_ghz,code0,code1,code2,sign,range,notch_ghz,cancel_db,width_mhz,s11_db,response\n")
        for target, result in results.items():
            width, reason = trim.width(cond, result)
            shown = (f"width {width['width_hz'] / 1e6:.0f} MHz at {width['shoulder_db'] - 10:.1f} dB"
                     if width else f"no width ({reason})")
            bench.say(f"  {target / 1e9:g} GHz: codes {result.codes} sign {result.sign} range {result.range_bit}, "
                      f"notch {result.notch['freq_hz'] / 1e9:.4f} GHz, cancellation depth {result.cancel_db:.1f} dB, "
                      f"{shown}, S11 {result.s11_db:.1f} dB")
            handle.write(f"{target / 1e9:g},{','.join(str(code) for code in result.codes)},{result.sign},"
                         f"{result.range_bit},{result.notch['freq_hz'] / 1e9:.5f},{result.cancel_db:.2f},"
                         f"{'' if width is None else format(width['width_hz'] / 1e6, '.1f')},{result.s11_db:.2f},"
                         f"{result.response_file}\n")

    bench.figure("in_band_depth_db", measure.worst({f"{target:g}": result.cancel_db
                                                    for target, result in results.items()}, "min")[1])
    bench.figure("in_band_freq_error_mhz", measure.worst({f"{target:g}": abs(result.notch["freq_error_hz"]) / 1e6
                                                          for target, result in results.items()}, "max")[1])


def through(cond):
    """Set the through setting and print its ripple, 4 GHz gain and S11."""
    setting = trim.through(cond, log=bench.say)
    frequencies, gain, _ = setting.response
    bench.say(f"  through: codes {setting.codes} sign {setting.sign} range {setting.range_bit}, ripple "
              f"{setting.ripple_db:.2f} dB ({setting.alone_ripple_db:.2f} dB with the outer taps at code 0), "
              f"4 GHz gain {setting.gain_4ghz_db:.2f} dB, S11 {setting.s11_db:.1f} dB, " +
              ", ".join(f"{edge / 1e9:g} GHz {20 * math.log10(abs(measure.interpolate(frequencies, gain, edge))):.2f} dB"
                        for edge in trim.BAND_EDGES_HZ))
    with open(cond.folder / "through.csv", "w") as handle:
        handle.write("code0,code1,code2,sign,range,ripple_db,alone_ripple_db,gain_4ghz_db,s11_db,response\n")
        handle.write(f"{','.join(str(code) for code in setting.codes)},{setting.sign},{setting.range_bit},"
                     f"{setting.ripple_db:.3f},{setting.alone_ripple_db:.3f},{setting.gain_4ghz_db:.3f},"
                     f"{setting.s11_db:.2f},{setting.response_file}\n")
    bench.figure("through_ripple_db", setting.ripple_db)
    bench.figure("through_gain_4ghz_db", setting.gain_4ghz_db)
    bench.figure("through_s11_db", setting.s11_db)
    return setting


def noise_figures(cond, results, setting):
    """Print the noise figure of the through setting and of the 2.4 and 5.45 GHz codes at 3.1, 4 and 6 GHz,
    and write each over the passband."""
    settings = {"through": (setting.codes, setting.sign, setting.range_bit)}
    settings.update({f"notch{target / 1e6:.0f}": (results[target].codes, results[target].sign,
                                                  results[target].range_bit) for target in NOISE_TARGETS})
    found = noise.figures(cond, settings, NOISE_GRID, "noise")
    with open(cond.folder / "noise.csv", "w") as handle:
        handle.write("setting,frequency_ghz,noise_figure_db\n")
        for label, figures in found.items():
            handle.writelines(f"{label},{frequency / 1e9:.2f},{value:.3f}\n" for frequency, value in figures.items())
    for label, figures in found.items():
        bench.say(f"  noise figure, {label}: " + ", ".join(f"{frequency / 1e9:g} GHz {figures[frequency]:.2f} dB"
                                                          for frequency in noise.FREQUENCIES))
        for frequency in noise.FREQUENCIES:
            bench.figure(f"nf_{label}_{frequency / 1e6:.0f}mhz_db", figures[frequency])
    bench.figure("nf_through_db", measure.worst({f"{frequency:g}": value
                                                for frequency, value in found["through"].items()}, "max")[1])


def run():
    cond, began = bench.start("notch")

    # A mismatch sample trims the specification's six targets alone, which is all that its row reads. The
    # settings beyond the specification are corner figures.
    corner = not cond.seed
    results = bench.trims(cond, bench.TARGETS + (bench.IN_BAND_TARGETS if corner else ()))
    specification(cond, {target: results[target] for target in bench.TARGETS})
    if corner:
        in_band(cond, {target: results[target] for target in bench.IN_BAND_TARGETS})
        noise_figures(cond, results, through(cond))
    bench.finish(began)


if __name__ == "__main__":
    bench.main(run)
