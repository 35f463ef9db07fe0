"""Strand measurement checks."""

import math
from pathlib import Path

import numpy as np
import pytest

from strand.tone import repeat, write_columns
from strand.measure import (
    MeasureError,
    bit_errors,
    deepest_notch,
    interpolate,
    kick_decay_db,
    mu_factor,
    mu_min,
    notch,
    notch_width,
    read_wrdata,
    replica_error,
    ripple_db,
    s_parameters,
    sine_fit,
    tone_rejection,
    worst,
    worst_s11_db,
)

CASES = Path(__file__).parent / "cases"


# wrdata reader

def test_read_ac_pairs_complex_columns():
    data = read_wrdata(CASES / "ac_rc.txt")
    assert list(data) == ["frequency", "v(a)", "v(b)"]
    assert np.array_equal(data["frequency"], [1e9, 2e9, 3e9, 4e9])
    assert np.allclose(data["v(a)"], 1.0, atol=1e-12)

    # Compare with the 50 ohm, 1 pF low-pass
    expected = 1.0 / (1.0 + 2j * np.pi * data["frequency"] * 50.0 * 1e-12)
    assert np.iscomplexobj(data["v(b)"])
    assert np.allclose(data["v(b)"], expected, atol=1e-9)


def test_read_transient_keeps_real_columns():
    data = read_wrdata(CASES / "tran_rc.txt")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert not np.iscomplexobj(data["v(a)"])

    # Check the 10 ps input ramp and the RC response at its end
    assert np.allclose(data["v(a)"], data["time"] / 10e-12, atol=1e-9)
    rc = 50e-12
    expected = (10e-12 - rc * (1.0 - math.exp(-10e-12 / rc))) / 10e-12
    assert data["v(b)"][-1] == pytest.approx(expected, abs=1e-3)


def test_read_missing_file_names_it(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(MeasureError, match="absent.txt"):
        read_wrdata(path)


GARBLED = {
    "empty": "",
    "blank": "\n  \n",
    "header_only": " time  v(a)\n",
    "no_header": " 0.0  1.0\n 1.0  2.0\n",
    "short_row": " time  v(a)  v(b)\n 0.0  1.0  2.0\n 1.0  2.0\n",
    "long_row": " time  v(a)\n 0.0  1.0\n 1.0  2.0  3.0\n",
    "bad_field": " time  v(a)\n 0.0  1.0\n 1.0  2.0e-0x\n",
    "nan": " time  v(a)\n 0.0  1.0\n 1.0  nan\n",
    "infinite": " time  v(a)\n 0.0  inf\n",
    "duplicate": " frequency  v(a)  v(a)  v(b)  v(a)\n 1e9  1  0  2  3\n",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_read_garbled_file_fails(tmp_path, case):
    path = tmp_path / f"{case}.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(MeasureError, match=f"{case}.txt"):
        read_wrdata(path)


# Interpolation

def test_interpolate_complex_and_real():
    x = np.array([1.0, 2.0, 4.0])
    y = np.array([1 + 1j, 3 - 1j, 7 + 5j])
    assert interpolate(x, y, 1.5) == pytest.approx(2 + 0j)
    assert interpolate(x, y, 3.0) == pytest.approx(5 + 2j)
    assert interpolate(x, y.real, 4.0) == pytest.approx(7.0)
    assert np.allclose(interpolate(x, y, np.array([1.0, 2.0])), y[:2])


@pytest.mark.parametrize("x, y, at", [
    ([1.0, 2.0], [0.0, 1.0], 0.5),
    ([1.0, 2.0], [0.0, 1.0], 2.5),
    ([], [], 1.0),
    ([1.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.5),
    ([2.0, 1.0], [0.0, 1.0], 1.5),
    ([1.0, 2.0], [0.0, 1.0, 2.0], 1.5),
])
def test_interpolate_rejects_bad_input(x, y, at):
    with pytest.raises(MeasureError):
        interpolate(x, y, at)


# Worst pick

@pytest.mark.parametrize("values, pick, expected", [
    ({"tt": 1.0, "ss": -2.0, "ff": 3.0}, "min", ("ss", -2.0)),
    ({"tt": -2.0, "ss": 1.0, "ff": 3.0}, "min", ("tt", -2.0)),
    ({"tt": 1.0, "ss": -2.0, "ff": 3.0}, "max", ("ff", 3.0)),
    ({"tt": 3.0, "ss": -2.0, "ff": 1.0}, "max", ("tt", 3.0)),
])
def test_worst_picks_both_orders(values, pick, expected):
    assert worst(values, pick) == expected


@pytest.mark.parametrize("values, pick", [
    ({}, "min"),
    ({"tt": 1.0, "ss": float("nan")}, "max"),
    ({"tt": float("inf")}, "min"),
    ({"tt": 1.0}, "mean"),
])
def test_worst_rejects_bad_input(values, pick):
    with pytest.raises(MeasureError):
        worst(values, pick)


# Notch

TAU = 50e-12
F_NOTCH = 2.4e9


def three_tap(freqs, a2=1.0, f_notch=F_NOTCH):
    omega = 2.0 * np.pi * np.asarray(freqs)
    a1 = -2.0 * math.cos(2.0 * math.pi * f_notch * TAU)
    return 1.0 + a1 * np.exp(-1j * omega * TAU) + a2 * np.exp(-2j * omega * TAU)


# Offset the grid so no sample lands on the target
NOTCH_GRID = np.arange(1.0e9 + 0.7e6, 6.0e9, 2.5e6)


def test_notch_finds_designed_zero():
    result = notch(NOTCH_GRID, three_tap(NOTCH_GRID), F_NOTCH)
    assert abs(result["freq_hz"] - F_NOTCH) < 1e6
    assert result["freq_error_hz"] == pytest.approx(result["freq_hz"] - F_NOTCH)
    assert result["depth_db"] > 60.0

    # Check the 4 GHz gain against the formula
    gain_ref_db = 20.0 * math.log10(abs(three_tap(4e9)))
    assert result["gain_ref_db"] == pytest.approx(gain_ref_db, abs=0.01)


def test_notch_depth_with_tap_error():
    # With a2 off by 5 % the response at the designed zero is 0.05 exactly
    result = notch(NOTCH_GRID, three_tap(NOTCH_GRID, a2=1.05), F_NOTCH)
    assert abs(three_tap(F_NOTCH, a2=1.05)) == pytest.approx(0.05, rel=1e-9)
    depth_db = 20.0 * math.log10(abs(three_tap(4e9, a2=1.05)) / 0.05)
    assert result["depth_db"] == pytest.approx(depth_db, abs=0.1)
    assert result["depth_db"] < 40.0


def test_notch_refines_between_samples():
    # Find the true minimum of the shallow notch on a 1 kHz grid
    dense = np.arange(2.3e9, 2.6e9, 1e3)
    true_min = dense[np.argmin(np.abs(three_tap(dense, a2=1.05)))]

    # Refine on a 20 MHz grid whose nearest sample is about 10 MHz away
    freqs = np.arange(1.01e9, 6.0e9, 20e6)
    nearest = freqs[np.argmin(np.abs(freqs - true_min))]
    assert abs(nearest - true_min) > 5e6
    result = notch(freqs, three_tap(freqs, a2=1.05), F_NOTCH)
    assert abs(result["freq_hz"] - true_min) < 1e6


@pytest.mark.parametrize("f_notch", [2.25e9, 2.55e9])
def test_notch_off_center_both_sides(f_notch):
    result = notch(NOTCH_GRID, three_tap(NOTCH_GRID, f_notch=f_notch), F_NOTCH)
    assert abs(result["freq_error_hz"] - (f_notch - F_NOTCH)) < 1e6
    depth_db = 20.0 * math.log10(abs(three_tap(4e9, f_notch=f_notch))
                                 / abs(three_tap(F_NOTCH, f_notch=f_notch)))
    assert result["depth_db"] == pytest.approx(depth_db, abs=0.01)


@pytest.mark.parametrize("f_notch, edge", [(2.0e9, "lower"), (2.8e9, "upper")])
def test_notch_at_window_edge_fails(f_notch, edge):
    response = three_tap(NOTCH_GRID, f_notch=f_notch)
    with pytest.raises(MeasureError, match=f"{edge} edge"):
        notch(NOTCH_GRID, response, F_NOTCH)


@pytest.mark.parametrize("low, high", [(2.2e9, 5e9), (1e9, 3.9e9), (1e9, 2.6e9)])
def test_notch_uncovered_grid_fails(low, high):
    freqs = np.arange(low, high, 2.5e6)
    with pytest.raises(MeasureError, match="outside the data"):
        notch(freqs, three_tap(freqs), F_NOTCH)


def test_notch_non_finite_fails():
    response = three_tap(NOTCH_GRID)
    response[100] = complex("nan")
    with pytest.raises(MeasureError, match="NaN"):
        notch(NOTCH_GRID, response, F_NOTCH)


# Deepest notch

# Place 4 GHz on the 30 MHz grid and 2.4 GHz a third of a step above a sample
COARSE_STEP = 30e6
COARSE_GRID = np.arange(1.0e9, 6.01e9, COARSE_STEP)


def shallow_dip(freqs, dip_hz, depth=0.3, width=100e6):
    offset = np.asarray(freqs) - dip_hz
    return (offset + 1j * depth * width) / (offset + 1j * width)


@pytest.mark.parametrize("dip_hz", [1.8e9, 3.0e9])
def test_deepest_notch_passes_shallow_dip(dip_hz):
    response = three_tap(COARSE_GRID) * shallow_dip(COARSE_GRID, dip_hz)
    result = deepest_notch(COARSE_GRID, response, 1.2e9, 3.6e9)
    assert abs(result["freq_hz"] - F_NOTCH) < 0.25 * COARSE_STEP

    # Take the depth from the nearest sample, 2.41 GHz, against 4 GHz
    nearest = abs(three_tap(2.41e9) * shallow_dip(2.41e9, dip_hz))
    depth_db = 20.0 * math.log10(abs(three_tap(4e9) * shallow_dip(4e9, dip_hz)) / nearest)
    assert result["depth_db"] == pytest.approx(depth_db, abs=1e-6)


@pytest.mark.parametrize("dip_hz", [1.8e9, 3.0e9])
def test_deepest_notch_refines_between_samples(dip_hz):
    dense = np.arange(2.3e9, 2.6e9, 1e3)
    true_min = dense[np.argmin(np.abs(three_tap(dense, a2=1.05) * shallow_dip(dense, dip_hz)))]
    response = three_tap(COARSE_GRID, a2=1.05) * shallow_dip(COARSE_GRID, dip_hz)
    result = deepest_notch(COARSE_GRID, response, 1.2e9, 3.6e9)
    assert abs(result["freq_hz"] - true_min) < 0.05 * COARSE_STEP


@pytest.mark.parametrize("low, high", [(2.6e9, 3.0e9), (1.6e9, 2.2e9)])
def test_deepest_notch_at_band_edge_is_none(low, high):
    assert deepest_notch(COARSE_GRID, three_tap(COARSE_GRID), low, high) is None


def test_deepest_notch_agrees_with_notch():
    response = three_tap(NOTCH_GRID, f_notch=2.5e9)
    found = notch(NOTCH_GRID, response, F_NOTCH)
    deepest = deepest_notch(NOTCH_GRID, response, F_NOTCH - 300e6, F_NOTCH + 300e6)
    assert deepest["freq_hz"] == found["freq_hz"]


@pytest.mark.parametrize("low, high, reference", [
    (0.9e9, 3.6e9, 4e9),
    (1.2e9, 6.1e9, 4e9),
    (1.2e9, 3.6e9, 6.5e9),
])
def test_deepest_notch_outside_data_fails(low, high, reference):
    with pytest.raises(MeasureError, match="outside the data"):
        deepest_notch(COARSE_GRID, three_tap(COARSE_GRID), low, high, reference)


def test_deepest_notch_garbled_response_fails():
    response = three_tap(COARSE_GRID)
    response[40] = complex("nan")
    with pytest.raises(MeasureError, match="NaN"):
        deepest_notch(COARSE_GRID, response, 1.2e9, 3.6e9)
    with pytest.raises(MeasureError, match="length mismatch"):
        deepest_notch(COARSE_GRID, three_tap(COARSE_GRID)[:-1], 1.2e9, 3.6e9)
    with pytest.raises(MeasureError, match="not numeric"):
        deepest_notch(COARSE_GRID, ["garbled"] * COARSE_GRID.size, 1.2e9, 3.6e9)
    with pytest.raises(MeasureError, match="samples in the notch search band"):
        deepest_notch(COARSE_GRID, three_tap(COARSE_GRID), 2.4e9, 2.45e9)


# Notch width

WIDTH_GRID = np.linspace(2.5e9, 4.5e9, 801)


def v_notch(f_notch, low_slope=1.0, high_slope=1.0, floor=1e-4):
    # Rise linearly in magnitude to low_slope and high_slope at 300 MHz either side, with a phase twist
    offset = (WIDTH_GRID - f_notch) / 300e6
    magnitude = np.where(offset < 0, -offset * low_slope, offset * high_slope) + floor
    return magnitude * np.exp(1j * np.pi * offset)


@pytest.mark.parametrize("f_notch", [3.3e9, 3.3013e9, 4.0e9])
def test_notch_width_of_even_notch(f_notch):
    found = notch_width(WIDTH_GRID, v_notch(f_notch), f_notch)

    # Cross at 10 dB under 0 dB shoulders, 300 MHz times 10^-0.5 either side
    half = 300e6 * (10 ** -0.5 - 1e-4)
    assert found["shoulder_db"] == pytest.approx(0.0, abs=0.01)
    assert found["low_hz"] == pytest.approx(f_notch - half, abs=0.5e6)
    assert found["high_hz"] == pytest.approx(f_notch + half, abs=0.5e6)
    assert found["width_hz"] == pytest.approx(2 * half, abs=1e6)


@pytest.mark.parametrize("low_slope, high_slope", [(1.0, 0.5), (0.5, 1.0)])
def test_notch_width_against_tilted_shoulders(low_slope, high_slope):
    # Take the level from the mean of the shoulders in dB, never from the higher one
    f_notch = 3.5e9
    found = notch_width(WIDTH_GRID, v_notch(f_notch, low_slope, high_slope), f_notch)
    mean_db = 10 * math.log10(low_slope * high_slope)
    level = 10 ** ((mean_db - 10) / 20)
    assert found["shoulder_db"] == pytest.approx(mean_db, abs=0.01)
    assert found["low_hz"] == pytest.approx(f_notch - 300e6 * (level - 1e-4) / low_slope, abs=0.5e6)
    assert found["high_hz"] == pytest.approx(f_notch + 300e6 * (level - 1e-4) / high_slope, abs=0.5e6)


def test_notch_width_of_shallow_dip_fails():
    f_notch = 3.5e9
    with pytest.raises(MeasureError, match="dB below its shoulders, not 10 dB"):
        notch_width(WIDTH_GRID, v_notch(f_notch, floor=0.5), f_notch)


def test_notch_width_one_low_shoulder_fails():
    # A shoulder 25 dB under the other never reaches their mean less 10 dB
    f_notch = 3.5e9
    with pytest.raises(MeasureError, match="lower side"):
        notch_width(WIDTH_GRID, v_notch(f_notch, 0.05, 1.0), f_notch)


@pytest.mark.parametrize("f_notch", [2.6e9, 4.4e9])
def test_notch_width_shoulder_outside_data_fails(f_notch):
    with pytest.raises(MeasureError, match="notch shoulders"):
        notch_width(WIDTH_GRID, v_notch(f_notch), f_notch)


def test_notch_width_garbled_response_fails():
    h = v_notch(3.5e9)
    h[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        notch_width(WIDTH_GRID, h, 3.5e9)


# Ripple

@pytest.mark.parametrize("sign", [1, -1])
def test_ripple_of_known_tilt(sign):
    # Tilt 2 dB from 3.1 to 6 GHz, with the extreme gains between samples at the band edges
    freqs = np.linspace(3.0e9, 6.1e9, 32) + 1.7e6
    slope = sign * 2.0 / 2.9e9
    h = 10 ** ((freqs - 3.1e9) * slope / 20) * np.exp(-1j * freqs * 1e-10)
    assert ripple_db(freqs, h) == pytest.approx(2.0, abs=0.01)


def test_ripple_uncovered_band_fails():
    freqs = np.linspace(3.2e9, 6.1e9, 30)
    with pytest.raises(MeasureError, match="ripple band"):
        ripple_db(freqs, np.ones(30))


def test_ripple_zero_gain_fails():
    freqs = np.linspace(3.0e9, 6.1e9, 30)
    h = np.ones(30)
    h[5] = 0
    with pytest.raises(MeasureError, match="zero response"):
        ripple_db(freqs, h)


# Input match

S11_GRID = np.arange(30, 62) * 1e8


@pytest.mark.parametrize("bad_freq", [3.1e9, 6.0e9])
def test_worst_s11_both_edges(bad_freq):
    s11 = np.full(S11_GRID.size, 0.1 + 0j)
    s11[[0, -1]] = 0.9
    s11[S11_GRID == bad_freq] = 0.3j
    assert worst_s11_db(S11_GRID, s11) == pytest.approx(20.0 * math.log10(0.3))


def test_worst_s11_uncovered_band_fails():
    with pytest.raises(MeasureError, match="outside the data"):
        worst_s11_db(S11_GRID[S11_GRID <= 5.5e9], np.full(26, 0.1))


# S-parameters and stability

Z0 = 100.0
R_SERIES = 50.0
R_SHUNT = 200.0


def resistor_network_drive(port, source):
    # Series 50 ohm then shunt 200 ohm, driven through z0 and loaded by z0 at the far port
    impedance = np.array([[R_SERIES + R_SHUNT, R_SHUNT], [R_SHUNT, R_SHUNT]])
    sources = np.zeros(2, dtype=complex)
    sources[port - 1] = source
    currents = np.linalg.solve(impedance + Z0 * np.eye(2), sources)
    voltages = impedance @ currents
    ones = np.ones(3)
    return {"v1": voltages[0] * ones, "i1": currents[0] * ones,
            "v2": voltages[1] * ones, "i2": currents[1] * ones}


def test_s_parameters_of_resistor_network():
    # By hand: S = (Z - z0)(Z + z0)^-1 = [[1, 8], [8, -1]] / 13
    s = s_parameters(resistor_network_drive(1, 1.0),
                     resistor_network_drive(2, 0.3 * np.exp(0.7j)), z0=Z0)
    assert np.allclose(s["s11"], 1 / 13, atol=1e-12)
    assert np.allclose(s["s12"], 8 / 13, atol=1e-12)
    assert np.allclose(s["s21"], 8 / 13, atol=1e-12)
    assert np.allclose(s["s22"], -1 / 13, atol=1e-12)

    # By hand: delta = -5/13, mu = (168/169) / (8/169 + 64/169) = 7/3
    mu = mu_factor(s["s11"], s["s12"], s["s21"], s["s22"])
    assert np.allclose(mu, 7 / 3, atol=1e-12)


def attenuator_drive(incident):
    # One-way attenuator with S11 = 0.2, S21 = 0.5, S22 = 0.3 and S12 = 0
    scattering = np.array([[0.2, 0.0], [0.5, 0.3]])
    incident = np.asarray(incident, dtype=complex)
    reflected = scattering @ incident
    root = math.sqrt(Z0)
    voltages = root * (incident + reflected)
    currents = (incident - reflected) / root
    return {"v1": voltages[0], "i1": currents[0], "v2": voltages[1], "i2": currents[1]}


def test_s_parameters_of_attenuator():
    # Use mismatched loads so neither drive has a zero incident wave
    s = s_parameters(attenuator_drive([1.0, 0.1j]), attenuator_drive([-0.2, 0.8]), z0=Z0)
    assert s["s11"] == pytest.approx([0.2])
    assert s["s21"] == pytest.approx([0.5])
    assert s["s22"] == pytest.approx([0.3])
    assert abs(s["s12"][0]) < 1e-12

    # By hand: delta = 0.06, mu = 0.96 / |0.3 - 0.012| = 10/3
    mu = mu_factor(s["s11"], s["s12"], s["s21"], s["s22"])
    assert mu == pytest.approx([10 / 3])


def test_s_parameters_singular_drives_fail():
    drive = attenuator_drive([1.0, 0.0])
    with pytest.raises(MeasureError, match="singular"):
        s_parameters(drive, drive, z0=Z0)


MU_GRID = np.array([0.05e9, 0.1e9, 1e9, 10e9, 40e9, 45e9])


def unilateral(s22):
    # With S12 = 0, mu reduces to 1 / |S22|
    s22 = np.asarray(s22, dtype=complex)
    return {"s11": np.full(s22.size, 0.2 + 0j), "s12": np.zeros(s22.size, dtype=complex),
            "s21": np.full(s22.size, 0.5 + 0j), "s22": s22}


@pytest.mark.parametrize("s22", [
    [0.9, 0.5, 0.3, 0.3, 0.4, 0.9],
    [0.9, 0.4, 0.3, 0.3, 0.5, 0.9],
])
def test_mu_min_both_orders(s22):
    assert mu_min(MU_GRID, unilateral(s22)) == pytest.approx(2.0)


def test_mu_min_fails_on_bad_input():
    s = unilateral([0.3] * 6)
    s["s21"][3] = complex("nan")
    with pytest.raises(MeasureError, match="NaN"):
        mu_min(MU_GRID, s)
    with pytest.raises(MeasureError, match="outside the data"):
        mu_min(MU_GRID[1:4], unilateral([0.3] * 3))


# Kick response

def damped_kick(tau, t_kick=1e-9, baseline=1.2, stop=5e-9):
    t = np.arange(0.0, stop + 0.5e-12, 1e-12)
    since = t - t_kick
    ring = 1e-3 * np.exp(-since / tau) * np.sin(2.0 * np.pi * 5e9 * since)
    return t, baseline + np.where(since >= 0.0, ring, 0.0)


@pytest.mark.parametrize("tau", [1e-9, 0.5e-9])
def test_kick_decay_of_damped_sine(tau):
    # Peaks repeat every half period, so the ratio is exp(-1.5 ns / tau)
    t, v = damped_kick(tau)
    expected = 20.0 * math.log10(math.exp(-1.5e-9 / tau))
    assert kick_decay_db(t, v, 1e-9) == pytest.approx(expected, abs=0.5)


def test_kick_decay_fails_on_bad_record():
    t, v = damped_kick(1e-9, stop=2.9e-9)
    with pytest.raises(MeasureError, match="record ends"):
        kick_decay_db(t, v, 1e-9)

    t, v = damped_kick(1e-9)
    with pytest.raises(MeasureError, match="no response"):
        kick_decay_db(t, np.full(t.size, 1.2), 1e-9)

    v[2500] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        kick_decay_db(t, v, 1e-9)


# Sine fit

F_TONE = 2.4e9


def jittered_time(stop=20e-9, seed=3):
    # Jitter the 1 ps grid to mimic ngspice's own timestep control
    rng = np.random.default_rng(seed)
    t = np.arange(0.0, stop + 0.5e-12, 1e-12)
    t[1:-1] += rng.uniform(-0.3e-12, 0.3e-12, t.size - 2)
    return t


def test_sine_fit_recovers_amplitude_and_phase():
    t = jittered_time()
    rng = np.random.default_rng(7)
    y = 0.05 * np.cos(2 * np.pi * F_TONE * t + 0.8) + 0.3 + rng.normal(0.0, 1e-4, t.size)
    fit = sine_fit(t, y, F_TONE, 4e-9, 20e-9)
    assert fit["amplitude"] == pytest.approx(0.05, rel=1e-3)
    assert abs(fit["phase"] - 0.8) < 0.01
    assert fit["offset"] == pytest.approx(0.3, abs=1e-5)


def test_sine_fit_wrong_frequency_is_small():
    t = jittered_time()
    y = 0.05 * np.sin(2 * np.pi * 3.1e9 * t)
    assert sine_fit(t, y, F_TONE, 4e-9, 20e-9)["amplitude"] < 0.05 * 0.05


def test_sine_fit_floor():
    t = jittered_time()
    clean = sine_fit(t, 0.05 * np.sin(2 * np.pi * F_TONE * t), F_TONE, 4e-9, 20e-9)
    assert clean["floor"] == 1e-7

    # Make the noise term dominate the absolute floor
    noisy = np.random.default_rng(11).normal(0.0, 1e-3, t.size)
    fit = sine_fit(t, noisy, F_TONE, 4e-9, 20e-9)
    count = 16001  # 16 ns at the 1 ps median step
    assert fit["floor"] == pytest.approx(3.0 * fit["residual_rms"] * math.sqrt(2.0 / count),
                                         rel=1e-3)
    assert fit["amplitude"] < fit["floor"]


# Tone rejection

INCIDENT_PEAK = 0.05
GAIN_4GHZ = 0.8


def monocycle(t, center=2e-9, width=60e-12):
    x = (t - center) / width
    return -x * np.exp(-0.5 * x * x)


def products(t, amplitude):
    # Tone-monocycle products every 250 MHz about the tone and its third harmonic
    total = np.zeros_like(t)
    for centre in (F_TONE, 3 * F_TONE):
        for k in range(1, 13):
            for sign in (-1, 1):
                total += amplitude * np.cos(2 * np.pi * (centre + sign * k * 250e6) * t + 0.3 * k)
    return total


def tone_runs(tone=INCIDENT_PEAK, residual=4e-4, tone_in_mono=False, noise=0.0, stop=20e-9, harmonic=0.0,
              product=0.0):
    tone_time = jittered_time(stop, seed=5)
    mono_time = jittered_time(20e-9, seed=6)

    # Ring down slowly after the monocycle so the subtraction matters
    def out_mono(t):
        ring = 0.02 * np.exp(-(t - 2e-9) / 6e-9) * np.sin(2 * np.pi * 4.1e9 * t)
        return 0.4 * monocycle(t, center=2.3e-9) + np.where(t > 2e-9, ring, 0.0)

    def incident_tone(t, amplitude):
        return amplitude * np.sin(2 * np.pi * F_TONE * t + 0.4)

    def residual_tone(t, amplitude):
        return amplitude * np.sin(2 * np.pi * F_TONE * t - 1.1)

    mono_tone = tone if tone_in_mono else 0.0
    mono_residual = residual if tone_in_mono else 0.0
    rng = np.random.default_rng(13)
    return (
        tone_time,
        0.1 * monocycle(tone_time) + incident_tone(tone_time, tone),
        out_mono(tone_time) + residual_tone(tone_time, residual)
        + harmonic * np.sin(2 * np.pi * 3 * F_TONE * tone_time + 0.7) + products(tone_time, product)
        + rng.normal(0.0, noise, tone_time.size),
        mono_time,
        0.1 * monocycle(mono_time) + incident_tone(mono_time, mono_tone),
        out_mono(mono_time) + residual_tone(mono_time, mono_residual),
    )


def test_tone_rejection_known_residual():
    # 50 mV x 0.8 over 0.4 mV is 100, so 40 dB
    result = tone_rejection(*tone_runs(), GAIN_4GHZ)
    assert result["rejection_db"] == pytest.approx(40.0, abs=0.01)
    assert result["incident_amplitude"] == pytest.approx(INCIDENT_PEAK, rel=1e-3)
    assert result["residual_amplitude"] == pytest.approx(4e-4, rel=1e-3)
    assert 1e-7 <= result["residual_floor"] < 0.01 * result["residual_amplitude"]


def test_tone_rejection_beside_strong_harmonic():
    # 0.1 mV of tone beside 5 mV of third harmonic and 48 products of 0.05 mV, 52.04 dB. The white-noise
    # floor of the residual, about 0.12 mV here, would call the tone unresolved.
    result = tone_rejection(*tone_runs(residual=1e-4, harmonic=5e-3, product=5e-5), GAIN_4GHZ)
    assert result["residual_amplitude"] == pytest.approx(1e-4, rel=0.06)
    assert result["rejection_db"] == pytest.approx(52.04, abs=0.6)
    assert result["harmonic_amplitude"] == pytest.approx(5e-3, rel=1e-3)
    assert result["residual_floor"] < 0.3 * result["residual_amplitude"]


def test_tone_rejection_zero_tone_fails():
    with pytest.raises(MeasureError, match="incident tone is"):
        tone_rejection(*tone_runs(tone=0.0), GAIN_4GHZ)


def test_tone_rejection_tone_in_both_runs_fails():
    with pytest.raises(MeasureError, match="incident tone is"):
        tone_rejection(*tone_runs(tone_in_mono=True), GAIN_4GHZ)


def test_tone_rejection_short_run_fails():
    with pytest.raises(MeasureError, match="tone run stopped at 12 ns"):
        tone_rejection(*tone_runs(stop=12e-9), GAIN_4GHZ)

    # Cut the monocycle run instead
    runs = list(tone_runs())
    keep = runs[3] <= 12e-9
    runs[3:] = [values[keep] for values in runs[3:]]
    with pytest.raises(MeasureError, match="monocycle run stopped at 12 ns"):
        tone_rejection(*runs, GAIN_4GHZ)


def test_tone_rejection_noise_residual_fails():
    with pytest.raises(MeasureError, match="below the fit floor"):
        tone_rejection(*tone_runs(residual=0.0, noise=1e-6), GAIN_4GHZ)


@pytest.mark.parametrize("floor_bound", [False, True])
def test_tone_rejection_dead_output_fails(floor_bound):
    runs = list(tone_runs())
    runs[2] = np.zeros_like(runs[2])
    runs[5] = np.zeros_like(runs[5])
    with pytest.raises(MeasureError, match="of the incident monocycle"):
        tone_rejection(*runs, GAIN_4GHZ, floor_bound=floor_bound)

    # An output monocycle at a sixteenth of the incident one times the gain is still refused
    runs = list(tone_runs())
    runs[5] = runs[5] / 80
    with pytest.raises(MeasureError, match="of the incident monocycle"):
        tone_rejection(*runs, GAIN_4GHZ, floor_bound=floor_bound)


def test_tone_rejection_below_the_floor_gives_the_floor_bound():
    result = tone_rejection(*tone_runs(residual=0.0, noise=1e-6), GAIN_4GHZ, floor_bound=True)
    assert result["below_floor"]
    assert result["rejection_db"] == pytest.approx(20 * math.log10(0.05 * 0.8 / result["residual_floor"]))
    assert not tone_rejection(*tone_runs(), GAIN_4GHZ, floor_bound=True)["below_floor"]


@pytest.mark.parametrize("gain", [float("nan"), float("inf"), 0.0, -0.8, None])
def test_tone_rejection_bad_gain_fails(gain):
    with pytest.raises(MeasureError, match="gain at 4 GHz"):
        tone_rejection(*tone_runs(), gain)


def test_tone_rejection_nan_in_run_fails():
    runs = list(tone_runs())
    runs[2] = runs[2].copy()
    runs[2][15000] = np.nan
    with pytest.raises(MeasureError, match="tone run output"):
        tone_rejection(*runs, GAIN_4GHZ)


# Weight DAC

def dac_currents(unit=80e-6, trickle=40e-6, weights=(1, 2, 4, 8, 16, 32)):
    """Full-code, code-0 and one-bit-cleared currents of a DAC whose bit k carries weights[k] units."""
    full = trickle + unit * sum(weights)
    return full, trickle, [full - unit * weight for weight in weights]


def test_bit_errors_of_a_binary_dac_are_zero():
    errors = bit_errors(*dac_currents())
    assert list(errors) == [0, 1, 2, 3, 4, 5]
    assert all(abs(error) < 1e-9 for error in errors.values())


def test_bit_errors_see_two_exchanged_legs():
    errors = bit_errors(*dac_currents(weights=(1, 2, 8, 4, 16, 32)))
    assert errors[2] == pytest.approx(4.0)
    assert errors[3] == pytest.approx(-4.0)
    assert errors[5] == pytest.approx(0.0, abs=1e-9)


def test_bit_errors_see_a_missing_leg_and_a_heavy_lsb():
    errors = bit_errors(*dac_currents(weights=(1, 2, 4, 8, 16, 0)))
    assert errors[5] == pytest.approx(-32.0)
    assert errors[4] == pytest.approx(16 * 63 / 31 - 16)
    full, zero, without = dac_currents(weights=(1.02, 2, 4, 8, 16, 32))
    errors = bit_errors(full, zero, without)
    assert errors[0] == pytest.approx(1.02 * 63 / 63.02 - 1)
    assert errors[5] == pytest.approx(32 * 63 / 63.02 - 32)


@pytest.mark.parametrize("full, zero, without", [
    (float("nan"), 40e-6, [1e-3] * 6),
    (5e-3, 40e-6, []),
    (5e-3, 40e-6, ["a"] * 6),
    (40e-6, 5e-3, [1e-3] * 6),
])
def test_bit_errors_refuse_bad_currents(full, zero, without):
    with pytest.raises(MeasureError):
        bit_errors(full, zero, without)


@pytest.mark.parametrize("main, replica, expected", [(5.08e-3, 5.08e-3 / 16, 0.0), (5.08e-3, 0.33e-3, 0.0394),
                                                     (0.33e-3 * 16, 0.30e-3, -0.0909)])
def test_replica_error_known_answers(main, replica, expected):
    assert replica_error(main, replica, 16) == pytest.approx(expected, abs=1e-4)


def test_replica_error_is_not_symmetric_in_its_arguments():
    assert replica_error(1.0, 1 / 8, 16) == pytest.approx(1.0)
    assert replica_error(1 / 8, 1.0, 16) == pytest.approx(127.0)


@pytest.mark.parametrize("main, replica", [(0.0, 1e-4), (5e-3, -1e-4), (float("inf"), 1e-4), ("x", 1e-4)])
def test_replica_error_refuses_bad_currents(main, replica):
    with pytest.raises(MeasureError):
        replica_error(main, replica, 16)


# Repeated monocycle run

def monocycle_run(stop, settle=0.0):
    # A 4 ns train from 1 ns with a start-up tail of its own
    time = np.arange(0, stop + 1e-15, 2e-12)
    starts = np.arange(1e-9, 20e-9, 4e-9)
    incident = sum(0.1 * np.exp(-((time - start - 0.1e-9) / 35e-12) ** 2) for start in starts)
    out = sum(np.exp(-((time - start - 0.2e-9) / 50e-12) ** 2) for start in starts) + settle * np.exp(-time / 2e-9)
    return {"time": time, "incident": incident, "out": out}


def test_repeat_matches_the_whole_run():
    whole = monocycle_run(20e-9)
    repeated = repeat(monocycle_run(13e-9), 4e-9, 20e-9)
    assert repeated["time"][-1] >= 20e-9 - 1e-15
    assert np.all(np.diff(repeated["time"]) > 0)
    for name in ("incident", "out"):
        assert np.max(np.abs(np.interp(whole["time"], repeated["time"], repeated[name]) - whole[name])) < 1e-9


def test_repeat_of_unsettled_run_fails():
    with pytest.raises(MeasureError, match="out changes by .* so it has not settled"):
        repeat(monocycle_run(13e-9, settle=0.5), 4e-9, 20e-9)


def test_repeat_of_short_run_fails():
    with pytest.raises(MeasureError, match="no two periods"):
        repeat(monocycle_run(7e-9), 4e-9, 20e-9)


def test_repeated_run_reads_back(tmp_path):
    repeated = repeat(monocycle_run(13e-9), 4e-9, 20e-9)
    write_columns(tmp_path / "repeated.txt", repeated)
    found = read_wrdata(tmp_path / "repeated.txt")
    assert list(found) == ["time", "incident", "out"]
    for name in found:
        assert np.allclose(found[name], repeated[name], rtol=1e-11, atol=0)
