"""Strand trim checks."""

import cmath
import itertools
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from strand import bench, measure, spice, trim
from strand.spice import SimulationError
from strand.trim import TrimError

CASES = Path(__file__).parent / "cases"
SCALE_STEP = 0.01


def condition(folder):
    return spice.Condition("tt", "tt", 3.3, 27.0, "typ", "typ", "typ", "",
                           folder / "header.spice", folder / "cells.spice", folder)


def centre_weight(target_hz, tau):
    return -2.0 * math.cos(2.0 * math.pi * target_hz * tau)


@pytest.fixture
def no_ngspice(monkeypatch):
    def run(*args, **kwargs):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(spice, "run", run)


def tap_set(target_hz, tau, scales, signs=(1, 1, 1)):
    omega = 2.0 * math.pi * target_hz
    return [sign * scale * cmath.exp(-1j * omega * tap * tau)
            for tap, (scale, sign) in enumerate(zip(scales, signs))]


# Range

@pytest.mark.parametrize("target_hz, range_bit", [(2.2e9, 0), (2.6e9, 0), (5.0e9, 1), (5.9e9, 1), (2.605e9, None),
                                                   (3.5e9, None), (4e9, None), (4.995e9, None)])
def test_range_of_target(target_hz, range_bit):
    assert trim.range_of(target_hz) == range_bit
    assert trim.in_band(target_hz) == (range_bit is None)


@pytest.mark.parametrize("target_hz", [2.195e9, 5.905e9, 1.9e9, 6.3e9, -4e9, float("nan"), float("inf")])
def test_target_outside_reach_fails(target_hz):
    with pytest.raises(TrimError, match=r"outside the notch reach \(2.2 to 5.9 GHz\)"):
        trim.range_of(target_hz)


@pytest.mark.parametrize("target_hz", [2.2e9, 2.205e9, 5.895e9, 5.9e9])
def test_target_inside_reach_passes(target_hz):
    trim.check_target(target_hz)


@pytest.mark.parametrize("target_hz", [2.2025e9, 3.5001e9, 4e9 + 2, 5.8975e9])
def test_target_off_raster_fails(target_hz):
    with pytest.raises(TrimError, match="off the 5 MHz raster"):
        trim.check_target(target_hz)


def test_target_outside_ranges_fails_before_simulation(tmp_path, no_ngspice):
    with pytest.raises(TrimError, match="target 1.9 GHz is outside"):
        trim.trim(condition(tmp_path), 1.9e9)


@pytest.mark.parametrize("target", ["1.9", "2.195", "5.905", "6.3"])
def test_command_refuses_target_outside_reach(target, tmp_path):
    done = subprocess.run(["python3", "-m", "strand", "--target", target, "--build", str(tmp_path)],
                          cwd=Path(__file__).parent.parent, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert f"target {target} GHz is outside the notch reach (2.2 to 5.9 GHz)" in done.stderr
    assert not list(tmp_path.rglob("*.log"))


# Weight solve

@pytest.mark.parametrize("target_hz, tau, scales, limiting", [
    (2.4e9, 50e-12, (1.0, 1.6, 0.925), 2),
    (2.4e9, 50e-12, (0.8, 1.6, 1.2), 0),
    (2.4e9, 50e-12, (1.0, 1.0, 1.0), 1),
    (5.9e9, 52e-12, (1.0, 1.6, 0.925), 2),
    (5.9e9, 52e-12, (1.0, 0.5, 0.9), 1),
])
def test_solve_weights_of_three_tap_set(target_hz, tau, scales, limiting):
    full = tap_set(target_hz, tau, scales)
    scale, weight1, weight2 = trim._solve_weights(target_hz, 0.0, full)

    # Check the zero and the tap ratios of the transversal filter
    residual = scale * full[0] + weight1 * full[1] + weight2 * full[2]
    assert abs(residual) < 1e-9 * abs(full[0])
    assert weight1 * scales[1] / (scale * scales[0]) == pytest.approx(centre_weight(target_hz, tau), rel=1e-9)
    assert weight2 * scales[2] / (scale * scales[0]) == pytest.approx(1.0, rel=1e-9)

    # Check that the limiting tap is at full range within one scale step
    reach = [scale, abs(weight1), weight2]
    top = max(reach)
    assert reach.index(top) == limiting
    assert top <= 1.0
    if limiting == 0:
        assert scale == 1.0
    else:
        assert top * (scale + SCALE_STEP) / scale > 1.0


@pytest.mark.parametrize("target_hz, tau, negative", [(2.4e9, 50e-12, True), (5.9e9, 52e-12, False)])
def test_solve_weights_centre_sign(target_hz, tau, negative):
    _, weight1, weight2 = trim._solve_weights(target_hz, 0.0, tap_set(target_hz, tau, (1.0, 1.6, 0.925)))
    assert (weight1 < 0) == negative
    assert weight2 > 0


def test_solve_weights_with_base():
    full = tap_set(2.4e9, 50e-12, (1.0, 1.6, 0.925))
    base = 0.2 * cmath.exp(0.4j)
    scale, weight1, weight2 = trim._solve_weights(2.4e9, base, full)
    assert abs(base + scale * full[0] + weight1 * full[1] + weight2 * full[2]) < 1e-9
    assert 0 < scale <= 1 and abs(weight1) <= 1 and 0 < weight2 <= 1


@pytest.mark.parametrize("target_hz, name", [(2.4e9, "2.4 GHz"), (5.9e9, "5.9 GHz")])
def test_solve_weights_outer_taps_of_opposite_sign_fails(target_hz, name):
    full = tap_set(target_hz, 50e-12, (1.0, 1.6, 0.9), signs=(1, 1, -1))
    with pytest.raises(TrimError, match=f"target {name} is unreachable"):
        trim._solve_weights(target_hz, 0.0, full)


@pytest.mark.parametrize("target_hz, name", [(2.4e9, "2.4 GHz"), (5.9e9, "5.9 GHz")])
@pytest.mark.parametrize("factor", [2.0, -0.5])
def test_solve_weights_parallel_taps_fail(target_hz, name, factor):
    full = tap_set(target_hz, 50e-12, (1.0, 1.6, 0.9))
    full[2] = factor * full[1]
    with pytest.raises(TrimError, match=f"target {name}: tap responses are parallel"):
        trim._solve_weights(target_hz, 0.0, full)


# Fraction to code

LINEAR = {code: code / trim.FULL for code in trim.COARSE}
COMPRESSIVE = {code: math.sqrt(code / trim.FULL) for code in trim.COARSE}


@pytest.mark.parametrize("curve, fraction, code", [
    (LINEAR, 0.0, 0.0),
    (LINEAR, 4 / 63, 4.0),
    (LINEAR, 8 / 63, 8.0),
    (LINEAR, 0.5, 31.5),
    (LINEAR, 1.0, 63.0),
    (COMPRESSIVE, COMPRESSIVE[8] / 2, 4.0),
    (COMPRESSIVE, (COMPRESSIVE[16] + COMPRESSIVE[24]) / 2, 20.0),
    (COMPRESSIVE, COMPRESSIVE[32], 32.0),
    (COMPRESSIVE, 0.25 * COMPRESSIVE[48] + 0.75 * COMPRESSIVE[63], 59.25),
    (COMPRESSIVE, 1.0, 63.0),
])
def test_fraction_to_code_inverts_curve(curve, fraction, code):
    assert trim._fraction_to_code(2.4e9, 0, fraction, curve) == pytest.approx(code, abs=1e-9)

    # Give the curve in falling order of codes
    shuffled = dict(sorted(curve.items(), reverse=True))
    assert trim._fraction_to_code(2.4e9, 0, fraction, shuffled) == pytest.approx(code, abs=1e-9)


def test_fraction_to_code_top_of_range():
    # Allow rounding just above the top, reject a real excess
    assert trim._fraction_to_code(5.9e9, 2, 1.00005, LINEAR) == 63.0
    with pytest.raises(TrimError, match=r"target 5\.9 GHz: tap 2 weight 1\.010"):
        trim._fraction_to_code(5.9e9, 2, 1.01, LINEAR)

    # Scale the curve down so its top is 0.8
    low = {code: 0.8 * fraction for code, fraction in COMPRESSIVE.items()}
    with pytest.raises(TrimError, match=r"target 2\.4 GHz: tap 1 .* outside the DAC range"):
        trim._fraction_to_code(2.4e9, 1, 0.85, low)


@pytest.mark.parametrize("change", [{32: 0.30}, {32: LINEAR[24]}, {63: 0.7}])
def test_fraction_to_code_curve_not_rising_fails(change):
    curve = LINEAR | change
    with pytest.raises(TrimError, match=r"target 2\.4 GHz: tap 0 gain does not rise"):
        trim._fraction_to_code(2.4e9, 0, 0.3, curve)


# Best codes

TAU = 50e-12
TARGET_HZ = 2.4e9
UNITS = (0.010, -0.016, 0.009)
KNOWN = (31, 45, 28)
WINDOWS = [range(28, 35), range(42, 49), range(25, 32)]


def linear_gains(windows):
    # Gain per code of each tap at the target and at 4 GHz
    gains = []
    for tap, window in enumerate(windows):
        rotation = np.exp(-2j * np.pi * np.array([TARGET_HZ, trim.REFERENCE_HZ]) * tap * TAU)
        gains.append({code: code * UNITS[tap] * rotation for code in window})
    return gains


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_best_codes_finds_known_zero(order):
    gains = linear_gains(WINDOWS)
    known = sum(gains[tap][code] for tap, code in enumerate(KNOWN))
    base = np.array([-known[0], 0.4 - 0.1j])
    assert abs(base[1] + known[1]) > 0.1

    # Present the window codes in another order
    windows = {
        "rising": WINDOWS,
        "falling": [list(reversed(window)) for window in WINDOWS],
        "shuffled": [list(np.random.default_rng(tap).permutation(list(window))) for tap, window in enumerate(WINDOWS)],
    }[order]
    assert tuple(trim._best_codes(windows, gains, base)) == KNOWN


def test_best_codes_judges_depth_against_4ghz():
    # Give centre code 10 the smaller gain at the target but the shallower notch
    windows = [[5], [10, 11], [3]]
    gains = [{5: np.zeros(2, complex)},
             {10: np.array([0.010, 0.5]), 11: np.array([0.012j, 1.0])},
             {3: np.zeros(2, complex)}]
    base = np.zeros(2, complex)
    assert min(gains[1], key=lambda code: abs(gains[1][code][0])) == 10
    assert tuple(trim._best_codes(windows, gains, base)) == (5, 11, 3)


# Tap gains from the ngspice log

CAPACITANCES = {"r0s0c0_0_0": 1e-12, "r0s0c8_0_0": 1.5e-12, "r0s1c0_63_0": 2e-12,
                "r1s0c0_0_0": 0.5e-12, "r1s0c0_0_48": 0.8e-12, "r1s1c0_63_0": 1.2e-12}
POINTS = [("r0s0c0_0_0", (0, 0, 0), 0, 0), ("r0s0c8_0_0", (8, 0, 0), 0, 0), ("r0s1c0_63_0", (0, 63, 0), 1, 0),
          ("r1s0c0_0_0", (0, 0, 0), 0, 1), ("r1s0c0_0_48", (0, 0, 48), 0, 1), ("r1s1c0_63_0", (0, 63, 0), 1, 1)]
TARGETS = {0: (2.2e9, 2.4e9), 1: (5.9e9,)}


@pytest.fixture
def gains_log():
    return (CASES / "gains.log").read_text()


def fake_run(log, decks):
    def run(cond, name, text, timeout=1800):
        decks.append((name, text))
        return log
    return run


def low_pass(label, frequency):
    # Take the response of the stand-in low pass of tests/cases/gains.sp
    return 1 / (1 + 2j * math.pi * frequency * 50 * CAPACITANCES[label])


def control_lines(text, keep=lambda line: not line.startswith("alter")):
    return [line for line in text.split(".control\n", 1)[1].split(".endc", 1)[0].splitlines() if keep(line)]


def test_point_gains_reads_batched_log(monkeypatch, tmp_path, gains_log):
    decks = []
    monkeypatch.setattr(spice, "run", fake_run(gains_log, decks))
    found = trim.point_gains(condition(tmp_path), POINTS, TARGETS, "coarse")

    # Pair every target of a point's range with 4 GHz
    assert set(found) == set(CAPACITANCES)
    for label, codes, sign, range_bit in POINTS:
        assert set(found[label]) == set(TARGETS[range_bit])
        for target_hz, (at_target, at_reference) in found[label].items():
            assert at_target == pytest.approx(low_pass(label, target_hz), abs=2e-6)
            assert at_reference == pytest.approx(low_pass(label, trim.REFERENCE_HZ), abs=2e-6)

    # Write one deck whose lines are those of the case deck
    ((name, text),) = decks
    assert name == "coarse"
    assert control_lines(text) == control_lines((CASES / "gains.sp").read_text())
    assert text.count("ac lin 10 2200000000.0 4000000000.0") == 3
    assert text.count("ac lin 3 4000000000.0 5900000000.0") == 3
    assert text.count("alter vs1 dc=3.3") == 2


@pytest.mark.parametrize("target_hz, range_bit, low_hz, high_hz", [(2.4e9, 0, 2.4e9, 4e9), (5.9e9, 1, 4e9, 5.9e9)])
def test_tap_gains_parses_points(monkeypatch, tmp_path, gains_log, target_hz, range_bit, low_hz, high_hz):
    decks = []
    monkeypatch.setattr(spice, "run", fake_run(gains_log, decks))
    points = [point for point in POINTS if point[3] == range_bit]
    found = trim.tap_gains(condition(tmp_path), points, target_hz, "coarse")
    assert set(found) == {label for label, *_ in points}

    # Read the target and 4 GHz off lines that hold more frequencies
    for label, (at_target, at_reference) in found.items():
        assert at_target == pytest.approx(low_pass(label, target_hz), abs=2e-6)
        assert at_reference == pytest.approx(low_pass(label, trim.REFERENCE_HZ), abs=2e-6)

    # Check the deck of the single run
    ((name, text),) = decks
    assert name == "coarse"
    assert text.count(f"ac lin 3 {low_hz} {high_hz}") == 3
    assert "let re1 = real(h[2])" in text
    assert f"echo point r{range_bit}s1c0_63_0 $&at0 $&re0 $&im0 $&at1 $&re1 $&im1" in text
    assert text.count("alter vs1 dc=3.3") == 1


@pytest.mark.parametrize("label", ["r0s1c0_63_0", "r1s0c0_0_0"])
def test_point_gains_missing_point_fails(monkeypatch, tmp_path, gains_log, label):
    log = "\n".join(line for line in gains_log.splitlines() if not line.startswith(f"point {label} "))
    monkeypatch.setattr(spice, "run", fake_run(log, []))
    with pytest.raises(SimulationError, match=f"coarse: no gain printed for {label}$"):
        trim.point_gains(condition(tmp_path), POINTS, TARGETS, "coarse")


def test_tap_gains_missing_point_fails(monkeypatch, tmp_path, gains_log):
    log = "\n".join(line for line in gains_log.splitlines() if not line.startswith("point r0s1c0_63_0 "))
    monkeypatch.setattr(spice, "run", fake_run(log, []))
    with pytest.raises(SimulationError, match="coarse: no gain printed for r0s1c0_63_0"):
        trim.tap_gains(condition(tmp_path), POINTS[:3], 2.4e9, "coarse")


def test_point_gains_missing_frequency_fails(monkeypatch, tmp_path, gains_log):
    log = gains_log.replace(" 2.4E+09 0.43877 -0.496237", "")
    assert log != gains_log
    monkeypatch.setattr(spice, "run", fake_run(log, []))
    with pytest.raises(SimulationError, match="coarse: no gain printed for r0s0c8_0_0 at 2.4 GHz"):
        trim.point_gains(condition(tmp_path), POINTS, TARGETS, "coarse")


@pytest.mark.parametrize("printed, damaged", [
    (" -0.496237 4E+09", " 4E+09"),
    (" 0.219633 -0.413998", ""),
    ("0.481974", "0.48x"),
    ("point r0s0c8_0_0 2.2E+09 0.481974 -0.499675 2.4E+09 0.43877 -0.496237 4E+09 0.219633 -0.413998",
     "point r0s0c8_0_0"),
])
def test_point_gains_unreadable_line_fails(monkeypatch, tmp_path, gains_log, printed, damaged):
    log = gains_log.replace(printed, damaged)
    assert log != gains_log
    monkeypatch.setattr(spice, "run", fake_run(log, []))
    with pytest.raises(SimulationError, match="coarse: cannot read the line 'point r0s0c8_0_0"):
        trim.point_gains(condition(tmp_path), POINTS, TARGETS, "coarse")


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
@pytest.mark.parametrize("printed, target_hz, name", [
    ("2.4E+09 0.43877 -0.496237", 2.4e9, "2.4 GHz"),
    ("5.9E+09 0.312618 -0.46356", 5.9e9, "5.9 GHz"),
    ("4E+09 0.497352 -0.499993", 5.9e9, "5.9 GHz"),
])
def test_tap_gains_non_finite_point_fails(monkeypatch, tmp_path, gains_log, value, printed, target_hz, name):
    frequency, real, _ = printed.split()
    log = gains_log.replace(printed, f"{frequency} {real} {value}")
    assert log != gains_log
    monkeypatch.setattr(spice, "run", fake_run(log, []))
    range_bit = trim.range_of(target_hz)
    points = [point for point in POINTS if point[3] == range_bit]
    label = "r0s0c8_0_0" if range_bit == 0 else "r1s0c0_0_48"
    with pytest.raises(TrimError, match=f"target {name}: gain of {label} is not finite"):
        trim.tap_gains(condition(tmp_path), points, target_hz, "coarse")


@pytest.mark.parametrize("value", ["nan", "inf"])
@pytest.mark.parametrize("printed, name", [
    ("2.4E+09 0.43877 -0.496237", "2.4 GHz"),
    ("2.2E+09 0.481974 -0.499675", "2.2 GHz"),
    ("4E+09 0.219633 -0.413998", "2.2 GHz"),
])
def test_point_gains_non_finite_point_fails(monkeypatch, tmp_path, gains_log, value, printed, name):
    # A non-finite 4 GHz gain stops the first target of the range
    frequency, real, _ = printed.split()
    log = gains_log.replace(printed, f"{frequency} {value} 0")
    assert log != gains_log
    monkeypatch.setattr(spice, "run", fake_run(log, []))
    with pytest.raises(TrimError, match=f"target {name}: gain of r0s0c8_0_0 is not finite"):
        trim.point_gains(condition(tmp_path), POINTS, TARGETS, "coarse")


# AC grid

@pytest.mark.parametrize("frequencies, count, low_hz, high_hz", [
    ((2.2e9, 2.4e9, 2.6e9, 4e9), 10, 2.2e9, 4e9),
    ((5.0e9, 5.45e9, 5.9e9, 4e9), 39, 4e9, 5.9e9),
    ((2.2e9, 2.6e9, 4e9), 10, 2.2e9, 4e9),
    ((5.0e9, 5.9e9, 4e9), 20, 4e9, 5.9e9),
    ((2.4e9, 4e9), 3, 2.4e9, 4e9),
    ((4e9, 5.9e9), 3, 4e9, 5.9e9),
    ((2.21e9, 2.6e9, 4e9), 180, 2.21e9, 4e9),
    ((5.005e9, 5.9e9, 4e9), 381, 4e9, 5.9e9),
])
def test_ac_grid_holds_every_frequency(frequencies, count, low_hz, high_hz):
    grid = trim.ac_grid(frequencies)
    assert grid == trim.Grid(count, low_hz, high_hz)
    assert grid.count <= trim.GRID_POINTS

    # Land every frequency exactly on a point of the lin sweep
    points = np.linspace(grid.low_hz, grid.high_hz, grid.count)
    for frequency in frequencies:
        index = grid.index(frequency)
        assert points[index] == pytest.approx(frequency, abs=1e-3)


@pytest.mark.parametrize("frequencies, reason", [
    ((2.2e9, 2.2e9 + 1e3, 4e9), "at most 401 points"),
    ((5.0e9, 5.9e9 + 1.5e6, 4e9), "at most 401 points"),
    ((2.4e9 + 0.5, 4e9), "not whole hertz"),
    ((float("nan"), 4e9), "not whole hertz"),
    ((), "given"),
])
def test_ac_grid_refuses_frequencies_that_fit_no_grid(frequencies, reason):
    with pytest.raises(TrimError, match=f"{reason}.*fit no AC grid|fit no AC grid.*{reason}"):
        trim.ac_grid(frequencies)


def test_targets_off_raster_fail_before_simulation(tmp_path, no_ngspice):
    with pytest.raises(TrimError, match=r"target 2\.2000001 GHz is off the 5 MHz raster"):
        trim.trims(condition(tmp_path), (2.2e9, 2.2000001e9))


def test_ac_grid_of_one_frequency_centres_it():
    # A 4 GHz target meets the 4 GHz reference, so the grid holds one frequency
    grid = trim.ac_grid((4e9, 4e9))
    assert grid.count == 3
    points = np.linspace(grid.low_hz, grid.high_hz, grid.count)
    assert points[grid.index(4e9)] == pytest.approx(4e9, abs=1e-3)


# Whole trim on a linear tap model

UNIT_GAINS = (0.010, 0.015, 0.011)
LINE_DELAY = 30e-12
TAUS = (50e-12, 52e-12)
REFLECTION = 0.1
SIX = (2.2e9, 2.4e9, 2.6e9, 5.0e9, 5.45e9, 5.9e9)


def tap_model(coupling=0.0):
    # Add tap currents linearly with 0.5 code of trickle, over a tap delay of each range. The coupling term
    # appears only in the whole response.
    def gain(frequency, codes, sign, range_bit, whole=False):
        frequency = np.asarray(frequency, float)
        total = coupling * np.exp(-2j * np.pi * frequency * 20e-12) if whole else 0.0
        for tap, code in enumerate(codes):
            polarity = -1 if tap == 1 and sign else 1
            delay = LINE_DELAY + tap * TAUS[range_bit]
            total = total + polarity * (code + 0.5) * UNIT_GAINS[tap] * np.exp(-2j * np.pi * frequency * delay)
        return total
    return gain


class FakeNgspice:
    """Runs the trim's decks on a tap model, one line at a time."""

    PART = re.compile(r"(real|imag)\((\w+)\[(\d+)\]\)")

    def __init__(self, gain):
        self.gain = gain
        self.decks = []

    def __call__(self, cond, name, text, timeout=1800):
        self.decks.append((name, text))
        cond.folder.mkdir(parents=True, exist_ok=True)
        pins, vectors, log = {}, {}, []
        for line in control_lines(text, keep=bool):
            words = line.split()
            if words[0] == "alter":
                pins[words[1][1:]] = float(words[2].removeprefix("dc=")) > 0
            elif words[:2] == ["ac", "lin"]:
                frequencies = np.linspace(float(words[3]), float(words[4]), int(words[2]))
                codes = tuple(sum(pins[f"c{tap}_{bit}"] << bit for bit in range(spice.BITS)) for tap in (0, 1, 2))
                # Count a point with two taps or more on as the whole filter, where the taps load each other
                whole = sum(code > 0 for code in codes) > 1
                output = self.gain(frequencies, codes, int(pins["s1"]), int(pins["range"]), whole)
                vectors = {"frequency": frequencies + 0j, "output": output}
            elif words[0] == "let":
                vectors[words[1]] = self.evaluate(" ".join(words[3:]), vectors)
            elif words[0] == "echo":
                log.append(" ".join(repr(vectors[word[2:]]) if word.startswith("$&") else word for word in words[1:]))
            elif words[0] == "wrdata":
                self.write(cond.folder / words[1], vectors, words[2:])
            elif line not in ("destroy all", "set wr_singlescale", "set wr_vecnames"):
                raise AssertionError(f"the fake ngspice cannot run '{line}'")
        return "\n".join(log) + "\n"

    def evaluate(self, expression, vectors):
        # Drive vin of 1 with the iin of a constant reflection
        fixed = {"v(outp) - v(outn)": lambda: vectors["output"],
                 "2 * (v(outp) - v(outn))": lambda: 2 * vectors["output"],
                 "v(inp) - v(inn)": lambda: np.ones_like(vectors["output"]),
                 "((v(sp) - v(inp)) - (v(sn) - v(inn))) / 100":
                     lambda: np.full_like(vectors["output"], (1 - REFLECTION) / (1 + REFLECTION) / 100)}
        if expression in fixed:
            return fixed[expression]()
        part, vector, index = self.PART.fullmatch(expression).groups()
        value = vectors[vector][int(index)]
        return float(value.real if part == "real" else value.imag)

    def write(self, path, vectors, names):
        columns = [vectors["frequency"].real]
        for name in names:
            columns += [vectors[name].real, vectors[name].imag]
        header = " ".join(["frequency"] + [name for name in names for _ in (0, 1)])
        rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
        path.write_text("\n".join([header] + rows) + "\n")

    def names(self):
        return [name for name, _ in self.decks]


def fake_simulator(monkeypatch, gain):
    ngspice = FakeNgspice(gain)
    monkeypatch.setattr(spice, "run", ngspice)
    return ngspice


def expected_codes(gain, target_hz):
    # Search 3 codes either side of the ideal real weights, largest tap at full code
    range_bit = trim.range_of(target_hz)
    weight1 = centre_weight(target_hz, TAUS[range_bit])
    share = np.array([1 / UNIT_GAINS[0], abs(weight1) / UNIT_GAINS[1], 1 / UNIT_GAINS[2]])
    ideal = (trim.FULL + 0.5) * share / share.max() - 0.5
    sign = int(weight1 < 0)
    cube = [range(max(0, round(code) - 3), min(trim.FULL, round(code) + 3) + 1) for code in ideal]
    codes = min(itertools.product(*cube),
                key=lambda codes: abs(gain(target_hz, codes, sign, range_bit, True)
                                      / gain(trim.REFERENCE_HZ, codes, sign, range_bit, True)))
    return codes, sign


@pytest.mark.parametrize("target_hz", [2.2e9, 2.4e9, 5.0e9, 5.9e9])
def test_trim_on_linear_taps(monkeypatch, tmp_path, target_hz):
    gain = tap_model()
    fake_simulator(monkeypatch, gain)
    result = trim.trim(condition(tmp_path), target_hz, log=lambda text: None)

    codes, sign = expected_codes(gain, target_hz)
    assert result.codes == codes
    assert result.sign == sign
    assert result.range_bit == trim.range_of(target_hz)
    assert result.steps == 1
    assert abs(result.notch["freq_error_hz"]) <= trim.CORRECT_HZ
    assert result.s11_db == pytest.approx(20 * math.log10(REFLECTION))

    # Read the band-edge gains off the checked response
    for edge in trim.BAND_EDGES_HZ:
        whole = gain(edge, codes, sign, result.range_bit, True)
        assert result.edges_db[edge] == pytest.approx(20 * math.log10(abs(2 * whole)), abs=0.05)


@pytest.mark.parametrize("target_hz", [2.4e9, 5.9e9])
@pytest.mark.parametrize("coupling", [0.02, -0.02])
def test_trim_corrects_coupling_seen_in_whole_response(monkeypatch, tmp_path, target_hz, coupling):
    gain = tap_model(coupling)
    ngspice = fake_simulator(monkeypatch, gain)
    lines = []
    result = trim.trim(condition(tmp_path), target_hz, log=lines.append)

    # Miss the tolerance at step 1, then land after the correction
    assert result.steps == 2
    assert "step 1" in lines[1] and "step 2" in lines[2]
    codes, _ = expected_codes(gain, target_hz)
    assert result.codes == codes
    assert abs(result.notch["freq_error_hz"]) <= 2 * trim.CORRECT_HZ
    assert ngspice.names() == ["trim_coarse", "trim_near", "trim_check1", "trim_check2"]


# Batched trim of several targets

@pytest.mark.parametrize("coupling", [0.0, 0.006, -0.006, 0.02, -0.02])
def test_trims_give_the_codes_of_each_target_alone(monkeypatch, tmp_path, coupling):
    gain = tap_model(coupling)
    fake_simulator(monkeypatch, gain)
    print(f"trimming {len(SIX)} targets together, coupling {coupling}")
    together = trim.trims(condition(tmp_path / "together"), SIX, log=lambda text: None)
    assert list(together) == list(SIX)

    # Trim each target alone on the same model
    for target_hz in SIX:
        print(f"trimming {target_hz / 1e9:g} GHz alone")
        alone = trim.trim(condition(tmp_path / f"{target_hz:.0f}"), target_hz, log=lambda text: None)
        result = together[target_hz]
        assert result.target_hz == target_hz
        assert (result.codes, result.sign, result.range_bit, result.steps) == \
            (alone.codes, alone.sign, alone.range_bit, alone.steps)
        assert result.notch == pytest.approx(alone.notch, abs=1e-6)
        assert result.s11_db == pytest.approx(alone.s11_db)
        assert result.edges_db == pytest.approx(alone.edges_db)
        if coupling == 0.0:
            assert result.codes == expected_codes(gain, target_hz)[0]


def test_trims_run_each_stage_once_for_six_targets(monkeypatch, tmp_path):
    ngspice = fake_simulator(monkeypatch, tap_model())
    lines = []
    trim.trims(condition(tmp_path), SIX, log=lines.append)
    assert ngspice.names() == ["trim_coarse", "trim_near", "trim_check1"]
    decks = dict(ngspice.decks)

    # Run the 19 coarse points of each range on that range's grid
    coarse = decks["trim_coarse"]
    assert coarse.count("ac lin ") == 2 * (1 + 3 * len(trim.COARSE))
    assert coarse.count("ac lin 10 2200000000.0 4000000000.0") == 1 + 3 * len(trim.COARSE)
    assert coarse.count("ac lin 39 4000000000.0 5900000000.0") == 1 + 3 * len(trim.COARSE)

    # Run every window point once, fewer than the targets would alone
    near = decks["trim_near"]
    labels = [line.split()[2] for line in near.splitlines() if line.startswith("echo point ")]
    assert len(labels) == len(set(labels)) == near.count("ac lin ")
    assert len(labels) < len(SIX) * (1 + 3 * (2 * trim.WINDOW + 1))
    assert {label[:2] for label in labels} == {"r0", "r1"}

    # Check every target whole in one run, and log each
    assert decks["trim_check1"].count(f"ac lin {trim.SWEEP[2]} ") == len(SIX)
    assert sum("step 1" in line for line in lines) == len(SIX)


# Notches inside the passband

IN_BAND = (2.8e9, 3.5e9, 4e9, 4.5e9)


def cancellation_figure(gain, target_hz, codes, sign, range_bit):
    # Take abs(H) over the sum of the taps' magnitudes, each alone at its code as the trim measures it
    whole = abs(gain(target_hz, codes, sign, range_bit, sum(code > 0 for code in codes) > 1))
    taps = sum(abs(gain(target_hz, trim._alone(tap, code), sign if tap == 1 else 0, range_bit))
               for tap, code in enumerate(codes))
    return whole / taps


@pytest.mark.parametrize("target_hz", IN_BAND)
def test_trim_inside_passband_finds_deepest_cancellation(monkeypatch, tmp_path, target_hz):
    gain = tap_model()
    fake_simulator(monkeypatch, gain)
    print(f"trimming {target_hz / 1e9:g} GHz on the linear taps")
    result = trim.trim(condition(tmp_path), target_hz, log=lambda text: None)
    assert abs(result.notch["freq_error_hz"]) <= trim.CORRECT_HZ

    # No code set within 3 codes of the result cancels deeper
    cube = [range(max(0, code - 3), min(trim.FULL, code + 3) + 1) for code in result.codes]
    deepest = min(itertools.product(*cube),
                  key=lambda codes: cancellation_figure(gain, target_hz, codes, result.sign, result.range_bit))
    assert result.codes == deepest
    figure = cancellation_figure(gain, target_hz, result.codes, result.sign, result.range_bit)
    assert result.cancel_db == pytest.approx(-20 * math.log10(figure), abs=1e-6)
    assert result.cancel_db > 40


def test_trim_of_4ghz_target_runs_and_does_not_judge_against_4ghz(monkeypatch, tmp_path):
    # Trim exactly 4 GHz, where the target meets the reference of the specification's depth
    ngspice = fake_simulator(monkeypatch, tap_model())
    result = trim.trim(condition(tmp_path), 4e9, log=lambda text: None)
    assert result.notch["depth_db"] == pytest.approx(0.0, abs=1e-9)
    assert result.cancel_db > 40
    assert "ac lin 3 3999000000.0 4001000000.0" in dict(ngspice.decks)["trim_near"]


def test_trims_of_specification_targets_measure_no_cancellation(monkeypatch, tmp_path):
    ngspice = fake_simulator(monkeypatch, tap_model())
    results = trim.trims(condition(tmp_path), SIX, log=lambda text: None)
    assert all(result.cancel_db is None for result in results.values())
    assert "trim_cancellation" not in ngspice.names()


def test_trims_inside_passband_measure_both_ranges_once(monkeypatch, tmp_path):
    ngspice = fake_simulator(monkeypatch, tap_model())
    results = trim.trims(condition(tmp_path), (2.4e9, 3.5e9, 5.45e9), log=lambda text: None)
    coarse = dict(ngspice.decks)["trim_coarse"]
    assert coarse.count("ac lin ") == 2 * (1 + 3 * len(trim.COARSE))
    assert "trim_cancellation" not in ngspice.names()
    assert results[3.5e9].cancel_db is not None and results[2.4e9].cancel_db is None


def test_cancellation_measures_codes_outside_their_windows(monkeypatch, tmp_path):
    # Move the centre code of a trimmed search out of its window, as a refinement may
    gain = tap_model()
    ngspice = fake_simulator(monkeypatch, gain)
    target_hz, sign, range_bit = 3.5e9, 1, 0
    search = trim._Search(target_hz, range_bit, sign, [range(57, 64), range(10, 17), range(50, 57)])
    search.codes = (60, 20, 53)
    search.base = np.array([gain(target_hz, (0, 0, 0), 0, range_bit), 1.0])
    search.gains = [{code: np.array([gain(target_hz, trim._alone(tap, code), sign if tap == 1 else 0, range_bit), 1.0])
                     - search.base for code in window} for tap, window in enumerate(search.windows)]
    frequencies = np.linspace(3.4e9, 3.6e9, 41)
    search.response = (frequencies, 2 * gain(frequencies, search.codes, sign, range_bit, True), None)
    found = trim._cancellation(condition(tmp_path), [search], "trim", lambda text: None)

    assert ngspice.names() == ["trim_cancellation"]
    deck = dict(ngspice.decks)["trim_cancellation"]
    assert deck.count("ac lin ") == 1 and "echo point r0s1c0_20_0 " in deck
    figure = cancellation_figure(gain, target_hz, search.codes, sign, range_bit)
    assert found[target_hz] == pytest.approx(-20 * math.log10(figure), abs=1e-6)


@pytest.mark.parametrize("solved, chosen", [
    ({0: (1.0, -0.30, 0.9), 1: (1.0, -0.80, 0.9)}, 1),
    ({0: (1.0, -0.50, 0.9), 1: (1.0, 0.95, 0.9)}, 0),
    ({0: (1.0, -0.95, 0.9), 1: (1.0, 0.97, 0.9)}, 0),
    ({0: (1.0, -0.90, 0.8), 1: (0.7, 0.20, 0.9)}, 0),
    ({1: (1.0, 0.40, 0.9)}, 1),
])
def test_choose_range_in_both_orders(solved, chosen):
    assert trim._choose_range(solved) == chosen
    assert trim._choose_range(dict(reversed(list(solved.items())))) == chosen


def test_best_codes_inside_passband_judge_cancellation():
    # Let the taps' magnitudes decide between two centre codes of nearly equal residual
    search = trim._Search(3.5e9, 0, 1, [[5], [10, 11], [3]])
    search.magnitudes = [{5: 1.0}, {10: 0.2, 11: 0.9}, {3: 1.0}]
    gains = [{5: np.zeros(2, complex)},
             {10: np.array([0.010, 1.0]), 11: np.array([0.009j, 1.0])},
             {3: np.zeros(2, complex)}]
    base = np.zeros(2, complex)
    assert tuple(trim._best_codes(search.windows, gains, base)) == (5, 11, 3)
    assert tuple(trim._best_codes(search.windows, gains, base, search.figure)) == (5, 11, 3)
    search.magnitudes[1] = {10: 0.9, 11: 0.2}
    assert tuple(trim._best_codes(search.windows, gains, base, search.figure)) == (5, 10, 3)


@pytest.mark.parametrize("coupling", [0.006, -0.006])
def test_trims_correct_only_the_targets_that_miss(monkeypatch, tmp_path, coupling):
    ngspice = fake_simulator(monkeypatch, tap_model(coupling))
    lines = []
    trim.trims(condition(tmp_path), SIX, log=lines.append)
    assert ngspice.names()[:4] == ["trim_coarse", "trim_near", "trim_check1", "trim_check2"]
    assert set(ngspice.names()[4:]) <= {f"trim_refine{attempt}" for attempt in range(1, trim.REFINE_ROUNDS + 1)} | \
        {"trim_refined"}

    # Check again only the targets whose first check missed by more than 10 MHz
    missed = []
    for line in lines:
        match = re.match(r"\s+([\d.]+) GHz step 1: .* notch ([\d.]+) GHz", line)
        if match and abs(float(match[2]) - float(match[1])) * 1e9 > trim.CORRECT_HZ:
            missed.append(float(match[1]) * 1e9)
    assert 0 < len(missed) < len(SIX)
    check = dict(ngspice.decks)["trim_check2"]
    assert check.count("ac lin ") == len(missed)
    assert [line.split()[1] for line in check.splitlines() if line.startswith("wrdata ")] == \
        [f"trim_{target_hz / 1e6:.0f}_check2.txt" for target_hz in missed]


def loaded_model(share, tap):
    # Give one tap a share more gain, with 15 ps more delay, whenever other taps are on too
    linear = tap_model()

    def gain(frequency, codes, sign, range_bit, whole=False):
        total = linear(frequency, codes, sign, range_bit, whole)
        if whole:
            delay = LINE_DELAY + tap * TAUS[range_bit] + 15e-12
            total = total + share * (codes[tap] + 0.5) * UNIT_GAINS[tap] * np.exp(-2j * np.pi * frequency * delay)
        return total
    return gain


def whole_ratio(gain, target_hz, codes, sign, range_bit):
    return abs(gain(target_hz, codes, sign, range_bit, True) / gain(trim.REFERENCE_HZ, codes, sign, range_bit, True))


def stencil(codes):
    found = {tuple(codes)}
    for tap in range(3):
        for step in (-1, 1):
            moved = list(codes)
            moved[tap] += step
            if 0 <= moved[tap] <= trim.FULL:
                found.add(tuple(moved))
    return found


def unrefined(monkeypatch, tmp_path, gain):
    print("trimming without the refinement")
    monkeypatch.setattr(trim, "REFINE_DB", -math.inf)
    fake_simulator(monkeypatch, gain)
    before = trim.trims(condition(tmp_path / "before"), SIX, log=lambda text: None)
    monkeypatch.setattr(trim, "REFINE_DB", 40.0)
    return before


@pytest.mark.parametrize("model, moves", [(tap_model(0.006), None), (tap_model(-0.006), None),
                                          (tap_model(0.01), None), (loaded_model(0.02, 0), True),
                                          (loaded_model(-0.02, 0), True)])
def test_refine_round_keeps_the_deepest_set_of_its_stencil(monkeypatch, tmp_path, model, moves):
    gain = model
    before = unrefined(monkeypatch, tmp_path, gain)
    shallow = [target_hz for target_hz, result in before.items() if result.notch["depth_db"] < 40.0]
    assert shallow

    print("trimming with one round of refinement")
    monkeypatch.setattr(trim, "REFINE_ROUNDS", 1)
    ngspice = fake_simulator(monkeypatch, gain)
    after = trim.trims(condition(tmp_path / "after"), SIX, log=lambda text: None)

    # Measure the set and one code either side of every tap, for the shallow targets only
    refine = dict(ngspice.decks)["trim_refine1"]
    assert refine.count("ac lin ") == len({(before[target_hz].range_bit, before[target_hz].sign, codes)
                                           for target_hz in shallow for codes in stencil(before[target_hz].codes)})
    for target_hz, result in after.items():
        old = before[target_hz]
        if target_hz not in shallow:
            assert (result.codes, result.steps) == (old.codes, old.steps)
            continue

        # Keep the deepest whole set of the stencil, which holds the old codes
        best = min(stencil(old.codes), key=lambda codes: whole_ratio(gain, target_hz, codes, old.sign, old.range_bit))
        assert result.codes == best
        if best != old.codes:
            assert result.steps == old.steps + 1
            assert result.notch["depth_db"] > old.notch["depth_db"]

    # Deepen at least one target where the taps load each other
    if moves:
        assert any(after[target_hz].codes != before[target_hz].codes for target_hz in shallow)


@pytest.mark.parametrize("share, tap", [(0.02, 0), (-0.02, 0), (0.04, 2), (0.03, 1)])
def test_refine_rounds_reach_the_deepest_set_of_a_linear_circuit(monkeypatch, tmp_path, share, tap):
    # The loaded model is linear in the codes, so the steps fitted on one stencil are exact
    gain = loaded_model(share, tap)
    before = unrefined(monkeypatch, tmp_path, gain)
    ngspice = fake_simulator(monkeypatch, gain)
    lines = []
    after = trim.trims(condition(tmp_path / "after"), SIX, log=lines.append)

    for target_hz, result in after.items():
        old = before[target_hz]
        if old.notch["depth_db"] >= 40.0:
            assert result.codes == old.codes
            continue
        box = itertools.product(*(range(max(0, code - trim.STEP_BOX), min(trim.FULL, code + trim.STEP_BOX) + 1)
                                  for code in old.codes))
        best = min(box, key=lambda codes: whole_ratio(gain, target_hz, codes, old.sign, old.range_bit))
        depth = -20 * math.log10(whole_ratio(gain, target_hz, best, old.sign, old.range_bit))
        print(f"{target_hz / 1e9:g} GHz: {old.codes} {old.notch['depth_db']:.1f} dB to {result.codes} "
              f"{result.notch['depth_db']:.1f} dB, deepest of the box {best} {depth:.1f} dB")
        if depth < 40.0:
            assert result.codes == best
        assert result.notch["depth_db"] >= min(depth, 40.0) - 1e-6

    # Number the rounds from 1, stop within the limit, and sweep once, only the targets that moved
    attempts = [name for name in ngspice.names() if re.fullmatch(r"trim_refine\d", name)]
    assert attempts == [f"trim_refine{attempt}" for attempt in range(1, len(attempts) + 1)]
    assert 0 < len(attempts) <= trim.REFINE_ROUNDS
    moved = [target_hz for target_hz in SIX if after[target_hz].codes != before[target_hz].codes]
    assert ngspice.names().count("trim_refined") == (1 if moved else 0)
    if moved:
        assert dict(ngspice.decks)["trim_refined"].count("ac lin ") == len(moved)


def test_refine_skips_deep_notches(monkeypatch, tmp_path):
    ngspice = fake_simulator(monkeypatch, tap_model())
    results = trim.trims(condition(tmp_path), (2.4e9,), log=lambda text: None)
    assert results[2.4e9].notch["depth_db"] >= trim.REFINE_DB
    assert not any(name.startswith("trim_refine") for name in ngspice.names())


def test_trims_without_refinement_keep_the_corrected_codes(monkeypatch, tmp_path):
    gain = loaded_model(0.02, 0)
    before = unrefined(monkeypatch, tmp_path, gain)
    assert any(result.notch["depth_db"] < trim.REFINE_DB for result in before.values())

    print("trimming with refine=False")
    ngspice = fake_simulator(monkeypatch, gain)
    after = trim.trims(condition(tmp_path / "after"), SIX, log=lambda text: None, refine=False)
    assert not any(name.startswith("trim_refine") for name in ngspice.names())
    for target_hz, result in after.items():
        old = before[target_hz]
        assert (result.codes, result.sign, result.steps) == (old.codes, old.sign, old.steps)


def test_trims_of_one_range_leave_the_other_out(monkeypatch, tmp_path):
    ngspice = fake_simulator(monkeypatch, tap_model())
    trim.trims(condition(tmp_path), (5.0e9, 5.9e9), log=lambda text: None)
    coarse = dict(ngspice.decks)["trim_coarse"]
    assert coarse.count("ac lin ") == coarse.count("ac lin 20 4000000000.0 5900000000.0") == 19
    assert "alter vrange dc=0" not in coarse


def test_trims_outside_ranges_fail_before_simulation(tmp_path, no_ngspice):
    with pytest.raises(TrimError, match="target 6.3 GHz is outside"):
        trim.trims(condition(tmp_path), (2.4e9, 5.9e9, 6.3e9))


# Pin levels

def levels(lines):
    found = {}
    for line in lines:
        keyword, source, setting = line.split()
        assert keyword == "alter" and setting.startswith("dc=")
        assert source not in found
        found[source] = float(setting[3:])
    return found


@pytest.mark.parametrize("sign, range_bit, vdd", [(1, 0, 3.3), (0, 1, 1.2)])
def test_pin_levels(sign, range_bit, vdd):
    found = levels(spice.pin_levels((5, 0, 63), sign, range_bit, vdd))
    expected = {}
    for bit in range(spice.BITS):
        expected[f"vc0_{bit}"] = vdd if bit in (0, 2) else 0.0
        expected[f"vc1_{bit}"] = 0.0
        expected[f"vc2_{bit}"] = vdd
    expected["vs1"] = vdd if sign else 0.0
    expected["vrange"] = vdd if range_bit else 0.0
    assert found == expected


def test_pin_levels_drive_bench_sources(tmp_path):
    bench = spice.circuit(condition(tmp_path)).splitlines()
    for source in levels(spice.pin_levels((1, 2, 3), 1, 1, 3.3)):
        pin = source[1:]
        assert f"{source} {pin} 0 dc 0" in bench


@pytest.mark.parametrize("codes", [(64, 0, 0), (0, 64, 0), (0, 0, 64), (-1, 0, 0), (0, -1, 0), (0, 0, -1)])
def test_pin_levels_code_out_of_range(codes):
    with pytest.raises(ValueError, match=r"outside 0 to 63"):
        spice.pin_levels(codes, 0, 0, 3.3)


# ngspice run

CLEAN_LOG = (CASES / "gains.log").read_text()


@pytest.fixture
def run_folder(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path


def fake_ngspice(monkeypatch, stdout="", stderr="", returncode=0, calls=None):
    def run(arguments, cwd, capture_output, text, timeout):
        if calls is not None:
            calls.append((arguments, Path(cwd), timeout))
        return subprocess.CompletedProcess(arguments, returncode, stdout, stderr)
    monkeypatch.setattr(subprocess, "run", run)


def test_run_clean_log(monkeypatch, run_folder):
    calls = []
    fake_ngspice(monkeypatch, stdout=CLEAN_LOG, calls=calls)
    log = spice.run(condition(run_folder), "check", "* deck\n.end\n")
    assert log == CLEAN_LOG
    assert calls == [(["ngspice", "-b", "check.sp"], run_folder, 1800)]
    assert (run_folder / "check.sp").read_text() == "* deck\n.end\n"
    assert (run_folder / "check.log").read_text() == CLEAN_LOG


@pytest.mark.parametrize("stream, line", [
    ("stdout", "Error: no such vector h"),
    ("stdout", "Error on line 12 : xdut vcc 0 inp inn strand"),
    ("stderr", "Error: unknown subckt: strand"),
    ("stdout", "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-19"),
    ("stdout", "tran simulation(s) aborted"),
    ("stderr", "ac simulation(s) aborted"),
])
def test_run_error_in_log_fails(monkeypatch, run_folder, stream, line):
    output = {"stdout": CLEAN_LOG, "stderr": ""}
    output[stream] += line + "\n"
    fake_ngspice(monkeypatch, **output)
    with pytest.raises(SimulationError, match="check: ngspice failed"):
        spice.run(condition(run_folder), "check", "* deck\n.end\n")
    assert line in (run_folder / "check.log").read_text()


def test_run_exit_code_fails(monkeypatch, run_folder):
    fake_ngspice(monkeypatch, stdout=CLEAN_LOG, returncode=1)
    with pytest.raises(SimulationError, match=r"check: ngspice failed \(exit 1\)"):
        spice.run(condition(run_folder), "check", "* deck\n.end\n")


def test_run_timeout_fails(monkeypatch, run_folder):
    def run(arguments, cwd, capture_output, text, timeout):
        raise subprocess.TimeoutExpired(arguments, timeout)
    monkeypatch.setattr(subprocess, "run", run)
    with pytest.raises(SimulationError, match="check: ngspice ran past 60 s"):
        spice.run(condition(run_folder), "check", "* deck\n.end\n", timeout=60)


def test_run_recovered_operating_point_passes(monkeypatch, run_folder):
    recovered = ("Note: Starting dynamic gmin stepping\n"
                 "Warning: Dynamic gmin stepping failed\n"
                 "Note: Starting true gmin stepping\n"
                 "Warning: True gmin stepping failed\n"
                 "Note: Starting source stepping\n"
                 "Note: Source stepping completed\n")
    fake_ngspice(monkeypatch, stdout=recovered + CLEAN_LOG)
    assert spice.run(condition(run_folder), "check", "* deck\n.end\n").endswith(CLEAN_LOG)


def test_local_condition_paths_are_absolute(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    cond = spice.local_condition("build/run")
    for path in (cond.header, cond.netlist, cond.folder):
        assert path.is_absolute()
    assert sum(line.startswith(".lib ") for line in cond.header.read_text().splitlines()) == 6
    assert "strand_tap" in cond.netlist.read_text()


def _trimmed(target_hz, depth, error_hz, gain, s11):
    notch = {"freq_hz": target_hz + error_hz, "depth_db": depth, "gain_ref_db": gain, "freq_error_hz": error_hz}
    return trim.Trim(target_hz, (60, 50, 61), 1, trim.range_of(target_hz), notch, s11, 1, {})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_notch_picks_each_figure_from_its_own_target(order):
    results = dict(list({2.4e9: _trimmed(2.4e9, 44.0, -12e6, -0.2, -19.0),
                         5.45e9: _trimmed(5.45e9, 41.0, 3e6, -2.5, -16.5)}.items())[::order])
    assert bench.worst_notch(results) == {"depth_db": 41.0, "error_mhz": 12.0, "gain_4ghz_db": -2.5,
                                          "s11_db": -16.5}


# Through setting

def tilted_taps(droop):
    # Let the centre tap droop linearly in magnitude across the band, against the outer taps' flat share
    def gain(frequency, codes, sign, range_bit, whole=False):
        frequency = np.asarray(frequency, float)
        shape = 1 - droop * (frequency - 3.1e9) / 2.9e9
        total = (-1 if sign else 1) * (codes[1] + 0.5) * 0.015 * shape * \
            np.exp(-2j * np.pi * frequency * (LINE_DELAY + TAUS[range_bit]))
        for tap in (0, 2):
            total = total + (codes[tap] + 0.5) * 0.010 * np.exp(-2j * np.pi * frequency *
                                                                 (LINE_DELAY + tap * TAUS[range_bit]))
        return total
    return gain


@pytest.mark.parametrize("droop", [0.0, 0.08, 0.2])
def test_through_takes_the_flattest_outer_code(monkeypatch, tmp_path, droop):
    gain = tilted_taps(droop)
    ngspice = fake_simulator(monkeypatch, gain)
    result = trim.through(condition(tmp_path), log=lambda text: None)

    # Find the flattest equal outer code by sweeping every one on the model
    frequencies = np.linspace(trim.SWEEP[0], trim.SWEEP[1], trim.SWEEP[2])
    ripples = {outer: measure.ripple_db(frequencies, gain(frequencies, (outer, 63, outer), 1, 0),
                                        *trim.BAND_EDGES_HZ) for outer in range(trim.FULL + 1)}
    flattest = min(ripples, key=ripples.get)
    assert (result.codes, result.sign, result.range_bit) == ((flattest, 63, flattest), 1, 0)
    assert result.ripple_db == pytest.approx(ripples[flattest], abs=1e-6)
    assert result.alone_ripple_db == pytest.approx(ripples[0], abs=1e-6)
    assert result.gain_4ghz_db == pytest.approx(
        20 * math.log10(abs(2 * gain(trim.REFERENCE_HZ, result.codes, 1, 0))), abs=0.01)
    assert result.response_file == f"through_{flattest}.txt"
    expected = ["through"] if flattest in (0, trim.THROUGH_PROBE) else ["through", "through_chosen"]
    assert ngspice.names() == expected
    if droop:
        assert result.ripple_db < result.alone_ripple_db
