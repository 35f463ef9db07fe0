"""Strand trim checks."""

import cmath
import itertools
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from strand import spice, trim
from strand.spice import SimulationError
from strand.trim import TrimError

CASES = Path(__file__).parent / "cases"
SCALE_STEP = 0.01


def condition(folder):
    return spice.Condition("tt", "tt", 3.3, 27.0, "typ", "typ", "typ", "",
                           folder / "header.spice", folder / "cells.spice", folder)


def centre_weight(target_hz, tau):
    return -2.0 * math.cos(2.0 * math.pi * target_hz * tau)


def tap_set(target_hz, tau, scales, signs=(1, 1, 1)):
    omega = 2.0 * math.pi * target_hz
    return [sign * scale * cmath.exp(-1j * omega * tap * tau)
            for tap, (scale, sign) in enumerate(zip(scales, signs))]


# Range

@pytest.mark.parametrize("target_hz, range_bit", [(2.2e9, 0), (2.6e9, 0), (5.0e9, 1), (5.9e9, 1)])
def test_range_of_target(target_hz, range_bit):
    assert trim.range_of(target_hz) == range_bit


@pytest.mark.parametrize("target_hz", [2.19e9, 2.61e9, 4.99e9, 5.91e9, 1.9e9, 6.3e9, 3.5e9, float("nan")])
def test_target_outside_ranges_fails(target_hz):
    with pytest.raises(TrimError, match=r"outside the notch ranges \(2.2 to 2.6 GHz and 5 to 5.9 GHz\)"):
        trim.range_of(target_hz)


def test_target_outside_ranges_fails_before_simulation(tmp_path, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(spice, "run", no_run)
    with pytest.raises(TrimError, match="target 1.9 GHz is outside"):
        trim.trim(condition(tmp_path), 1.9e9)


@pytest.mark.parametrize("target", ["1.9", "6.3"])
def test_command_refuses_target_outside_ranges(target, tmp_path):
    done = subprocess.run(["python3", "-m", "strand", "--target", target, "--build", str(tmp_path)],
                          cwd=Path(__file__).parent.parent, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert f"target {target} GHz is outside the notch ranges (2.2 to 2.6 GHz and 5 to 5.9 GHz)" in done.stderr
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

POINTS = [("off", (0, 0, 0), 0, 0), ("t0c8", (8, 0, 0), 0, 0), ("t1c63", (0, 63, 0), 1, 0)]


@pytest.fixture
def gains_log():
    return (CASES / "gains.log").read_text()


def fake_run(log, decks):
    def run(cond, name, text, timeout=1800):
        decks.append((name, text))
        return log
    return run


@pytest.mark.parametrize("target_hz, low_hz, high_hz", [(2.4e9, 2.4e9, 4e9), (5.9e9, 4e9, 5.9e9)])
def test_tap_gains_parses_points(monkeypatch, tmp_path, gains_log, target_hz, low_hz, high_hz):
    decks = []
    monkeypatch.setattr(spice, "run", fake_run(gains_log, decks))
    found = trim.tap_gains(condition(tmp_path), POINTS, target_hz, "coarse")
    assert set(found) == {"off", "t0c8", "t1c63"}

    # Expect the lower frequency first on each line
    printed = {"off": (1e-3 - 2e-3j, 3e-3 + 4e-3j), "t0c8": (1 + 2j, 3 + 4j), "t1c63": (-0.55 + 0.25j, 0.6 - 0.7j)}
    for label, (low, high) in printed.items():
        at = {low_hz: low, high_hz: high}
        assert found[label][0] == pytest.approx(at[target_hz], abs=1e-12)
        assert found[label][1] == pytest.approx(at[trim.REFERENCE_HZ], abs=1e-12)

    # Check the deck of the single run
    ((name, text),) = decks
    assert name == "coarse"
    assert f"ac lin 3 {low_hz} {high_hz}" in text
    assert "echo point t1c63 $&ra $&ia $&rb $&ib" in text
    assert text.count("alter vs1 dc=3.3") == 1


def test_tap_gains_missing_point_fails(monkeypatch, tmp_path, gains_log):
    log = "\n".join(line for line in gains_log.splitlines() if not line.startswith("point t1c63"))
    monkeypatch.setattr(spice, "run", fake_run(log, []))
    with pytest.raises(SimulationError, match="coarse: no gain printed for t1c63"):
        trim.tap_gains(condition(tmp_path), POINTS, 2.4e9, "coarse")


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
@pytest.mark.parametrize("target_hz, name", [(2.4e9, "2.4 GHz"), (5.9e9, "5.9 GHz")])
def test_tap_gains_non_finite_point_fails(monkeypatch, tmp_path, gains_log, value, target_hz, name):
    log = gains_log.replace("point t0c8 1.0 2.0", f"point t0c8 1.0 {value}")
    monkeypatch.setattr(spice, "run", fake_run(log, []))
    with pytest.raises(TrimError, match=f"target {name}: gain of t0c8 is not finite"):
        trim.tap_gains(condition(tmp_path), POINTS, target_hz, "coarse")


# Whole trim on a linear tap model

UNIT_GAINS = (0.010, 0.015, 0.011)
LINE_DELAY = 30e-12


def tap_model(tau, coupling=0.0):
    # Add tap currents linearly with 0.5 code of trickle. The coupling term appears only in the whole response.
    def gain(frequency, codes, sign, whole=False):
        frequency = np.asarray(frequency, float)
        total = coupling * np.exp(-2j * np.pi * frequency * 20e-12) if whole else 0.0
        for tap, code in enumerate(codes):
            polarity = -1 if tap == 1 and sign else 1
            delay = LINE_DELAY + tap * tau
            total = total + polarity * (code + 0.5) * UNIT_GAINS[tap] * np.exp(-2j * np.pi * frequency * delay)
        return total
    return gain


def fake_simulator(monkeypatch, gain):
    def tap_gains(cond, points, target_hz, name):
        return {label: (complex(gain(target_hz, codes, sign)), complex(gain(trim.REFERENCE_HZ, codes, sign)))
                for label, codes, sign, _ in points}

    def response(cond, codes, sign, range_bit, name):
        frequencies = np.linspace(*trim.SWEEP)
        return frequencies, 2 * gain(frequencies, codes, sign, whole=True), np.full(frequencies.size, 0.1 + 0j)

    monkeypatch.setattr(trim, "tap_gains", tap_gains)
    monkeypatch.setattr(trim, "response", response)


def expected_codes(gain, target_hz, tau):
    # Search 3 codes either side of the ideal real weights, largest tap at full code
    weight1 = centre_weight(target_hz, tau)
    share = np.array([1 / UNIT_GAINS[0], abs(weight1) / UNIT_GAINS[1], 1 / UNIT_GAINS[2]])
    ideal = (trim.FULL + 0.5) * share / share.max() - 0.5
    sign = int(weight1 < 0)
    cube = [range(max(0, round(code) - 3), min(trim.FULL, round(code) + 3) + 1) for code in ideal]
    codes = min(itertools.product(*cube),
                key=lambda codes: abs(gain(target_hz, codes, sign, True) / gain(trim.REFERENCE_HZ, codes, sign, True)))
    return codes, sign


@pytest.mark.parametrize("target_hz, tau", [(2.2e9, 50e-12), (2.4e9, 50e-12), (5.0e9, 52e-12), (5.9e9, 52e-12)])
def test_trim_on_linear_taps(monkeypatch, target_hz, tau):
    gain = tap_model(tau)
    fake_simulator(monkeypatch, gain)
    result = trim.trim(None, target_hz, log=lambda text: None)

    codes, sign = expected_codes(gain, target_hz, tau)
    assert result.codes == codes
    assert result.sign == sign
    assert result.range_bit == trim.range_of(target_hz)
    assert result.steps == 1
    assert abs(result.notch["freq_error_hz"]) <= trim.CORRECT_HZ
    assert result.s11_db == pytest.approx(-20.0)

    # Read the band-edge gains off the checked response
    for edge in trim.BAND_EDGES_HZ:
        assert result.edges_db[edge] == pytest.approx(20 * math.log10(abs(2 * gain(edge, codes, sign, True))),
                                                      abs=0.05)


@pytest.mark.parametrize("target_hz, tau", [(2.4e9, 50e-12), (5.9e9, 52e-12)])
@pytest.mark.parametrize("coupling", [0.02, -0.02])
def test_trim_corrects_coupling_seen_in_whole_response(monkeypatch, target_hz, tau, coupling):
    gain = tap_model(tau, coupling)
    fake_simulator(monkeypatch, gain)
    lines = []
    result = trim.trim(None, target_hz, log=lines.append)

    # Miss the tolerance at step 1, then land after the correction
    assert result.steps == 2
    assert "step 1" in lines[1] and "step 2" in lines[2]
    codes, _ = expected_codes(gain, target_hz, tau)
    assert result.codes == codes
    assert abs(result.notch["freq_error_hz"]) <= 2 * trim.CORRECT_HZ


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
