#!/usr/bin/env python3
"""Notch bench: trim every target, then depth, frequency, 4 GHz gain and S11"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strand import bench  # noqa: E402


def run():
    cond, began = bench.start("notch")
    results = bench.trims(cond)

    # report each target, then the worst of each figure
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
    bench.finish(began)


if __name__ == "__main__":
    bench.main(run)
