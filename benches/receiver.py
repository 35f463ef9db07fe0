#!/usr/bin/env python3
"""Receiver bench: compression, intercept, largest interferer and pulse fidelity"""
import concurrent.futures
import csv
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from strand import bench, measure, receiver, spice, tone, trim  # noqa: E402

# single tone at 4 GHz, fitted over the last 4 ns
COMPRESSION_HZ = 4e9
COMPRESSION_LEVELS_V = (0.05, 0.1, 0.14, 0.2, 0.28, 0.4)
COMPRESSION_STOP = 6e-9
COMPRESSION_STEP = 4e-12

# two tones, fitted over one 5 ns beat
INTERCEPT_TONES_HZ = (3.9e9, 4.1e9)
INTERCEPT_LEVELS_V = (0.025, 0.05)
INTERCEPT_STOP = 7e-9
INTERCEPT_STEP = 4e-12

# the tone test at rising levels, and higher ones where the last still passes
INTERFERER_LEVELS_V = (0.05, 0.1, 0.15, 0.2, 0.3)
INTERFERER_MORE_V = (0.4, 0.6, 0.8)
INTERFERER_BOUND_DB = 25.0

# the second pulse of the train, clear of the start
FIDELITY_STOP = 9e-9
FIDELITY_WINDOW = (4.5e-9, 8.5e-9)
FIDELITY_LAG = 0.5e-9

NOTCH_HZ = tone.TONE_HZ


def setting_name(target_hz):
    return "through" if target_hz is None else f"{target_hz / 1e9:g} GHz"


def deck_key(target_hz):
    return "through" if target_hz is None else f"{target_hz / 1e6:.0f}mhz"


def codes_text(result):
    return " ".join(str(value) for value in (*result.codes, result.sign, result.range_bit))


class Table:
    """Rows of the bench's csv, a failure kept with its reason."""

    def __init__(self):
        self.rows = []

    def add(self, figure, setting, result, level_v, value=None, error=""):
        self.rows.append({"figure": figure, "setting": setting, "codes": codes_text(result),
                          "level_mv": "" if level_v is None else f"{level_v * 1e3:g}",
                          "value": "" if value is None else f"{value:.4f}", "error": " ".join(str(error).split())})

    def failed(self):
        return [row for row in self.rows if row["error"]]

    def write(self, path):
        with path.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, bench.RECEIVER_COLUMNS, lineterminator="\n")
            writer.writeheader()
            writer.writerows(self.rows)
        bench.say(f"wrote {path}")


class Runs:
    """Independent transients on a pool of one ngspice a core, each kept as its data or its failure."""

    def __init__(self, cond):
        self.cond = cond
        self.workers = len(os.sched_getaffinity(0))
        self.pool = concurrent.futures.ThreadPoolExecutor(self.workers)
        self.futures = {}

    def submit(self, name, result, level, monocycle, tone_hz, stop, step):
        def job():
            began = time.monotonic()
            data = tone.transient(self.cond, result, name, level, monocycle, stop=stop, tone_hz=tone_hz, step=step)
            bench.say(f"  {name} done in {time.monotonic() - began:.0f} s")
            return data
        self.futures[name] = self.pool.submit(job)

    def get(self, name):
        """The run's data, or raise its failure as a measurement error."""
        try:
            return self.futures[name].result()
        except (spice.SimulationError, measure.MeasureError) as error:
            raise measure.MeasureError(str(error)) from None

    def close(self):
        self.pool.shutdown()


def small_signal(cond, settings):
    """Gain over incident wave at the tones and products of both runs, by setting and frequency."""
    frequencies = sorted({COMPRESSION_HZ, *INTERCEPT_TONES_HZ, *receiver.products(*INTERCEPT_TONES_HZ)})
    # label the points without spaces, since ngspice prints each on one line of words
    points = [(f"setting{index}", result.codes, result.sign, result.range_bit)
              for index, (_, result) in enumerate(settings)]
    targets = {range_bit: tuple(frequencies) for *_, range_bit in points}
    found = trim.point_gains(cond, points, targets, "receiver_small_signal")
    return {setting_name(target): {frequency: 2 * abs(pair[0]) for frequency, pair in found[label].items()}
            for (target, _), (label, *_) in zip(settings, points)}


def compression(runs, table, target, result, small_db):
    label, key = setting_name(target), deck_key(target)
    gains = []
    for level in COMPRESSION_LEVELS_V:
        try:
            data = runs.get(f"compression_{key}_{level * 1e3:g}mv")
            window = (COMPRESSION_STOP - 4e-9, COMPRESSION_STOP)
            out = measure.sine_fit(data["time"], data["out"], COMPRESSION_HZ, *window)
            incident = measure.sine_fit(data["time"], data["incident"], COMPRESSION_HZ, *window)
            gain = 20 * math.log10(out["amplitude"] / incident["amplitude"])
        except measure.MeasureError as error:
            table.add("gain_db", label, result, level, error=error)
            bench.say(f"  {label}, 4 GHz tone of {level * 1e3:g} mV: failed: {error}")
            gains = None
            continue
        table.add("gain_db", label, result, level, gain)
        bench.say(f"  {label}, 4 GHz tone of {level * 1e3:g} mV: gain {gain:.3f} dB, "
                  f"{gain - small_db:+.3f} dB from small signal")
        if gains is not None:
            gains.append(gain)

    table.add("small_signal_db", label, result, None, small_db)
    try:
        if gains is None:
            raise measure.MeasureError("a level of the sweep failed")
        found = receiver.compression_point(COMPRESSION_LEVELS_V, gains, small_db)
    except measure.MeasureError as error:
        table.add("p1db_mv", label, result, None, error=error)
        table.add("p1db_dbm", label, result, None, error=error)
        bench.say(f"  {label}: no compression point: {error}")
        return
    table.add("p1db_mv", label, result, None, found["level_v"] * 1e3)
    table.add("p1db_dbm", label, result, None, found["level_dbm"])
    bench.figure(f"p1db_dbm_{key}", found["level_dbm"])


def intercept(runs, table, target, result, gains):
    label, key = setting_name(target), deck_key(target)
    chosen = None
    product_gains = [gains[frequency] for frequency in receiver.products(*INTERCEPT_TONES_HZ)]
    for level in INTERCEPT_LEVELS_V:
        try:
            data = runs.get(f"intercept_{key}_{level * 1e3:g}mv")
            found = receiver.intercept(data["time"], data["incident"], data["out"], INTERCEPT_TONES_HZ,
                                       product_gains, INTERCEPT_STOP - 5e-9, INTERCEPT_STOP)
        except measure.MeasureError as error:
            table.add("iip3_lower_dbm", label, result, level, error=error)
            table.add("iip3_upper_dbm", label, result, level, error=error)
            bench.say(f"  {label}, two tones of {level * 1e3:g} mV: failed: {error}")
            continue
        table.add("iip3_lower_dbm", label, result, level, found["lower_dbm"])
        table.add("iip3_upper_dbm", label, result, level, found["upper_dbm"])
        bench.say(f"  {label}, two tones of {level * 1e3:g} mV ({found['tone_dbm']:.2f} dBm each): products "
                  f"{found['lower_v'] * 1e6:.2f} and {found['upper_v'] * 1e6:.2f} uV (floor "
                  f"{found['floor_v'] * 1e6:.3f} uV), IIP3 {found['lower_dbm']:.2f} dBm below and "
                  f"{found['upper_dbm']:.2f} dBm above")
        if chosen is None:
            chosen = (level, found)

    if chosen is None:
        table.add("iip3_dbm", label, result, None, error="no level resolved both products")
        return
    level, found = chosen
    table.add("iip3_dbm", label, result, level, found["iip3_dbm"])
    bench.figure(f"iip3_dbm_{key}", found["iip3_dbm"])


def interferer_levels(runs, result, gain, mono, levels):
    """Rejection and monocycle loss of each level, or its failure."""
    found = {}
    for level in levels:
        try:
            data = runs.get(f"interferer_{level * 1e3:g}mv")
            if isinstance(mono, Exception):
                raise mono
            rejection = measure.tone_rejection(data["time"], data["incident"], data["out"], mono["time"],
                                               mono["incident"], mono["out"], gain, freq_hz=NOTCH_HZ,
                                               incident_peak=level, t_end=tone.STOP, fit_window=tone.FIT,
                                               floor_bound=True)
            loss = receiver.monocycle_gain(data["time"], data["out"], mono["time"], mono["out"], NOTCH_HZ,
                                           tone.STOP - tone.FIT, tone.STOP)

            # A strong tone raises the fit floor with its products with the monocycle, so a residual below
            # it proves only the rejection that the floor allows, which passes where it reaches the bound.
            if rejection["below_floor"] and rejection["rejection_db"] < INTERFERER_BOUND_DB:
                raise measure.MeasureError(f"output tone is below the fit floor {rejection['residual_floor']:.3g} V, "
                                           f"which proves only {rejection['rejection_db']:.2f} dB")
        except measure.MeasureError as error:
            found[level] = error
            bench.say(f"  2.4 GHz tone of {level * 1e3:g} mV: failed: {error}")
            continue
        found[level] = (rejection["rejection_db"], loss["loss_db"], rejection["below_floor"])
        bound = "at least " if rejection["below_floor"] else ""
        bench.say(f"  2.4 GHz tone of {level * 1e3:g} mV: rejection {bound}{rejection['rejection_db']:.2f} dB, "
                  f"monocycle loss {loss['loss_db']:.3f} dB")
    return found


def interferer(runs, table, result, found):
    label = setting_name(NOTCH_HZ)
    for level, value in found.items():
        if isinstance(value, Exception):
            table.add("rejection_db", label, result, level, error=value)
            table.add("monocycle_loss_db", label, result, level, error=value)
        else:
            table.add("rejection_floor_db" if value[2] else "rejection_db", label, result, level, value[0])
            table.add("monocycle_loss_db", label, result, level, value[1])

    # judge the levels up to the first that failed to run
    measured = []
    for level in sorted(found):
        if isinstance(found[level], Exception):
            break
        measured.append(level)
    try:
        if not measured:
            raise measure.MeasureError("the lowest level failed")
        largest = receiver.largest_interferer(measured, [found[level][0] for level in measured],
                                              INTERFERER_BOUND_DB)
    except measure.MeasureError as error:
        table.add("largest_interferer_mv", label, result, None, error=error)
        return
    level = largest["level_v"]
    table.add("largest_interferer_mv", label, result, None, level * 1e3)
    table.add("largest_interferer_dbm", label, result, None, largest["level_dbm"])
    table.add("largest_interferer_loss_db", label, result, level, found[level][1])
    if largest["edge_v"] is not None:
        table.add("interferer_edge_mv", label, result, None, largest["edge_v"] * 1e3)
        table.add("interferer_edge_dbm", label, result, None, largest["edge_dbm"])
    bench.figure("largest_interferer_mv", level * 1e3)
    bench.figure("largest_interferer_dbm", largest["level_dbm"])
    bench.figure("largest_interferer_loss_db", found[level][1])

    # the tone that takes 1 dB off the monocycle
    try:
        losses = [-found[level][1] for level in measured]
        desensitized = receiver.compression_point(measured, losses, 0.0)
    except measure.MeasureError as error:
        table.add("monocycle_1db_mv", label, result, None, error=error)
        return
    table.add("monocycle_1db_mv", label, result, None, desensitized["level_v"] * 1e3)
    table.add("monocycle_1db_dbm", label, result, None, desensitized["level_dbm"])
    bench.figure("monocycle_1db_dbm", desensitized["level_dbm"])


def fidelity(runs, table, target, result, name):
    label = setting_name(target)
    try:
        data = runs.get(name)
        found = receiver.pulse_fidelity(data["time"], data["incident"], data["out"], *FIDELITY_WINDOW, FIDELITY_LAG)
    except measure.MeasureError as error:
        table.add("fidelity", label, result, None, error=error)
        bench.say(f"  {label}: fidelity failed: {error}")
        return
    table.add("fidelity", label, result, None, found["fidelity"])
    table.add("polarity", label, result, None, found["polarity"])
    bench.say(f"  {label}: fidelity {found['fidelity']:.4f}, polarity {found['polarity']:+d}, at a lag of "
              f"{found['lag_s'] * 1e12:.0f} ps")
    bench.figure(f"fidelity_{deck_key(target)}", found["fidelity"])


def run():
    cond, began = bench.start("receiver")
    trims = bench.trims(cond, bench.TARGETS + bench.IN_BAND_TARGETS, "receiver_trim")
    through = trim.through(cond, "receiver_through", log=bench.say)
    notch = trims[NOTCH_HZ]
    settings = [(None, through), (NOTCH_HZ, notch)]
    gains = small_signal(cond, settings)
    for label, values in gains.items():
        shown = ", ".join(f"{20 * math.log10(value):.3f} dB at {frequency / 1e9:g} GHz"
                          for frequency, value in sorted(values.items()))
        bench.say(f"  {label}: small-signal gain {shown}")

    # start every transient, the long tone runs first
    runs = Runs(cond)
    bench.say(f"running transients {runs.workers} at a time")
    mono = "interferer_monocycle"
    runs.submit(mono, notch, 0.0, tone.MONOCYCLE_V, NOTCH_HZ, tone.STOP, tone.STEP)
    for level in INTERFERER_LEVELS_V:
        runs.submit(f"interferer_{level * 1e3:g}mv", notch, level, tone.MONOCYCLE_V, NOTCH_HZ, tone.STOP, tone.STEP)
    fidelity_runs = {target: (result, f"fidelity_{deck_key(target)}") for target, result in trims.items()
                     if target != NOTCH_HZ}
    fidelity_runs[None] = (through, "fidelity_through")
    for result, name in fidelity_runs.values():
        runs.submit(name, result, 0.0, tone.MONOCYCLE_V, NOTCH_HZ, FIDELITY_STOP, tone.STEP)
    fidelity_runs[NOTCH_HZ] = (notch, mono)
    for target, result in settings:
        for level in INTERCEPT_LEVELS_V:
            runs.submit(f"intercept_{deck_key(target)}_{level * 1e3:g}mv", result, level, 0.0, INTERCEPT_TONES_HZ,
                        INTERCEPT_STOP, INTERCEPT_STEP)
        for level in COMPRESSION_LEVELS_V:
            runs.submit(f"compression_{deck_key(target)}_{level * 1e3:g}mv", result, level, 0.0, COMPRESSION_HZ,
                        COMPRESSION_STOP, COMPRESSION_STEP)

    table = Table()
    try:
        # largest interferer, with higher levels where the last one still passes
        try:
            mono_data = runs.get(mono)
        except measure.MeasureError as error:
            mono_data = error
        gain = 10 ** (notch.notch["gain_ref_db"] / 20)
        found = interferer_levels(runs, notch, gain, mono_data, INTERFERER_LEVELS_V)
        last = found[max(found)]
        if not isinstance(last, Exception) and last[0] >= INTERFERER_BOUND_DB:
            for level in INTERFERER_MORE_V:
                runs.submit(f"interferer_{level * 1e3:g}mv", notch, level, tone.MONOCYCLE_V, NOTCH_HZ, tone.STOP,
                            tone.STEP)
            found |= interferer_levels(runs, notch, gain, mono_data, INTERFERER_MORE_V)
        interferer(runs, table, notch, found)

        # input 1 dB compression and third-order intercept in both settings
        for target, result in settings:
            label = setting_name(target)
            compression(runs, table, target, result, 20 * math.log10(gains[label][COMPRESSION_HZ]))
            intercept(runs, table, target, result, gains[label])

        # pulse fidelity at each target's codes and in the through setting
        for target, (result, name) in fidelity_runs.items():
            fidelity(runs, table, target, result, name)
    finally:
        runs.close()

    table.write(cond.folder / "receiver.csv")
    bench.finish(began)
    failed = table.failed()
    if failed:
        first = failed[0]
        bench.say(f"bench failed: {len(failed)} of {len(table.rows)} figures failed, the first ({first['figure']}, "
                  f"{first['setting']}) with {first['error']}")
        sys.exit(1)


if __name__ == "__main__":
    bench.main(run)
