"""Receiver figure checks"""

import math

import numpy as np
import pytest

from strand.measure import MeasureError
from strand.receiver import (
    compression_point,
    dbm,
    intercept,
    largest_interferer,
    monocycle_gain,
    products,
    pulse_fidelity,
)

SIGMA = 35e-12
STEP = 2e-12


def monocycle(t, start, peak=0.1):
    shifted = (t - start) / SIGMA
    return peak * shifted * np.exp(0.5 - shifted ** 2 / 2)


def train(t, peak=0.1):
    return sum(monocycle(t, start, peak) for start in np.arange(1e-9, t[-1], 4e-9))


# Power

def test_dbm_of_a_sine_into_100_ohm():
    assert dbm(math.sqrt(0.2)) == pytest.approx(0.0, abs=1e-12)
    assert dbm(0.1) == pytest.approx(-13.0103, abs=1e-4)


def test_dbm_refuses_zero():
    with pytest.raises(MeasureError):
        dbm(0.0)


# Input 1 dB compression

def test_compression_point_interpolates_on_log_level():
    found = compression_point([0.1, 0.2, 0.4], [4.5, 4.25, 3.75], 5.0)
    assert found["level_v"] == pytest.approx(math.sqrt(0.08), rel=1e-9)
    assert found["level_dbm"] == pytest.approx(10 * math.log10(0.4), abs=1e-9)


def test_compression_point_takes_the_first_crossing():
    found = compression_point([0.1, 0.2, 0.4, 0.8], [4.5, 3.5, 4.5, 2.0], 5.0)
    assert found["level_v"] == pytest.approx(math.sqrt(0.02), rel=1e-9)


def test_compression_point_moves_with_the_small_signal_gain():
    low = compression_point([0.1, 0.2, 0.4], [4.5, 4.25, 3.75], 5.0)["level_v"]
    high = compression_point([0.1, 0.2, 0.4], [4.5, 4.25, 3.75], 4.75)["level_v"]
    assert high == pytest.approx(0.4, rel=1e-9)
    assert low < high


def test_compression_point_never_reached_raises():
    with pytest.raises(MeasureError, match="never falls"):
        compression_point([0.1, 0.2], [4.9, 4.5], 5.0)


def test_compression_point_past_at_the_first_level_raises():
    with pytest.raises(MeasureError, match="lowest level"):
        compression_point([0.1, 0.2], [3.9, 3.0], 5.0)


@pytest.mark.parametrize("levels, gains", [([0.2, 0.1], [4.5, 3.0]), ([0.1, 0.2], [4.5]),
                                           ([0.1, 0.2], [4.5, float("nan")]), ([0.0, 0.2], [4.5, 3.0]),
                                           ([0.1, 0.2], ["a", 3.0])])
def test_compression_point_garbled_input_raises(levels, gains):
    with pytest.raises(MeasureError):
        compression_point(levels, gains, 5.0)


# Third-order intercept

TONES = (3.9e9, 4.1e9)


def two_tone(amplitude=0.05, stop=7e-9, step=4e-12):
    t = np.arange(0.0, stop + step / 2, step)
    return t, sum(amplitude * np.cos(2 * math.pi * frequency * t) for frequency in TONES)


def test_products_sit_below_and_above_the_tones():
    assert products(*TONES) == pytest.approx((3.7e9, 4.3e9))


def test_intercept_of_a_cubic():
    # y = 2 (x - 0.5 x^3) has an input intercept of sqrt(4 / 1.5) V
    t, incident = two_tone()
    out = 2.0 * (incident - 0.5 * incident ** 3)
    found = intercept(t, incident, out, TONES, (2.0, 2.0), 2e-9, 7e-9)
    expected = dbm(math.sqrt(4 / 1.5))
    assert found["lower_dbm"] == pytest.approx(expected, abs=0.01)
    assert found["upper_dbm"] == pytest.approx(expected, abs=0.01)
    assert found["tone_dbm"] == pytest.approx(dbm(0.05), abs=1e-6)


def tilted(lower_ip3, upper_ip3, gains, amplitude=0.05):
    """A two-tone output whose products are set by their input intercepts and their own gains."""
    t, incident = two_tone(amplitude)
    lower, upper = products(*TONES)
    out = 1.5 * incident
    for frequency, ip3, gain in ((lower, lower_ip3, gains[0]), (upper, upper_ip3, gains[1])):
        out = out + gain * amplitude ** 3 / ip3 ** 2 * np.cos(2 * math.pi * frequency * t + 0.3)
    return t, incident, out


@pytest.mark.parametrize("lower_ip3, upper_ip3, worse", [(1.0, 2.0, "lower"), (2.0, 1.0, "upper")])
def test_intercept_picks_the_worse_product(lower_ip3, upper_ip3, worse):
    t, incident, out = tilted(lower_ip3, upper_ip3, (1.2, 2.4))
    found = intercept(t, incident, out, TONES, (1.2, 2.4), 2e-9, 7e-9)
    assert found["lower_dbm"] == pytest.approx(dbm(lower_ip3), abs=0.01)
    assert found["upper_dbm"] == pytest.approx(dbm(upper_ip3), abs=0.01)
    assert found["worse"] == worse
    assert found["iip3_dbm"] == pytest.approx(dbm(1.0), abs=0.01)


def test_intercept_refers_each_product_through_its_own_gain():
    t, incident, out = tilted(1.0, 1.0, (1.2, 2.4))
    found = intercept(t, incident, out, TONES, (2.4, 1.2), 2e-9, 7e-9)
    assert found["lower_dbm"] == pytest.approx(dbm(1.0) + 3.0103, abs=0.01)
    assert found["upper_dbm"] == pytest.approx(dbm(1.0) - 3.0103, abs=0.01)


def test_intercept_of_a_linear_output_raises():
    t, incident = two_tone()
    with pytest.raises(MeasureError, match="below the fit floor"):
        intercept(t, incident, 1.5 * incident, TONES, (1.5, 1.5), 2e-9, 7e-9)


def test_intercept_short_window_raises():
    t, incident = two_tone()
    with pytest.raises(MeasureError, match="beat"):
        intercept(t, incident, incident ** 3, TONES, (1.0, 1.0), 2e-9, 6e-9)


@pytest.mark.parametrize("tones, gains", [((4.1e9, 3.9e9), (1.0, 1.0)), (TONES, (1.0,)), (TONES, (1.0, 0.0)),
                                          (TONES, (1.0, float("inf")))])
def test_intercept_garbled_settings_raise(tones, gains):
    t, incident = two_tone()
    with pytest.raises(MeasureError):
        intercept(t, incident, incident ** 3, tones, gains, 2e-9, 7e-9)


def test_intercept_missing_data_raises():
    t, incident = two_tone(stop=5e-9)
    with pytest.raises(MeasureError, match="outside the data"):
        intercept(t, incident, incident ** 3, TONES, (1.0, 1.0), 2e-9, 7e-9)
    with pytest.raises(MeasureError, match="length mismatch"):
        intercept(t, incident, incident[:-1], TONES, (1.0, 1.0), 0.0, 5e-9)


# Largest interferer

def test_largest_interferer_stops_at_the_first_miss():
    found = largest_interferer([0.05, 0.1, 0.15, 0.2, 0.3], [40.0, 35.0, 28.0, 22.0, 30.0])
    assert found["level_v"] == pytest.approx(0.15)
    assert found["index"] == 2
    assert found["edge_v"] == pytest.approx(math.sqrt(0.15 * 0.2), rel=1e-9)


def test_largest_interferer_without_a_miss_keeps_the_last_level():
    found = largest_interferer([0.05, 0.1], [40.0, 30.0])
    assert found["level_v"] == pytest.approx(0.1)
    assert found["edge_v"] is None


def test_largest_interferer_failing_at_the_lowest_level_raises():
    with pytest.raises(MeasureError, match="lowest level"):
        largest_interferer([0.05, 0.1], [24.0, 30.0])


@pytest.mark.parametrize("levels, rejections", [([0.1, 0.05], [40.0, 30.0]), ([0.05], [40.0, 30.0]),
                                                ([0.05, 0.1], [40.0, float("nan")]), ([], [])])
def test_largest_interferer_garbled_input_raises(levels, rejections):
    with pytest.raises(MeasureError):
        largest_interferer(levels, rejections)


def tone_runs(gain):
    t = np.arange(0.0, 20e-9 + STEP / 2, STEP)
    alone = train(t)
    tone = 0.01 * np.sin(2 * math.pi * 2.4e9 * t) + 0.002 * np.cos(2 * math.pi * 7.2e9 * t)
    return t, gain * alone + tone + 1e-3, alone


def test_monocycle_gain_under_a_tone():
    t, under, alone = tone_runs(0.9)
    found = monocycle_gain(t, under, t, alone, 2.4e9, 4e-9, 20e-9)
    assert found["gain"] == pytest.approx(0.9, rel=1e-6)
    assert found["loss_db"] == pytest.approx(-20 * math.log10(0.9), abs=1e-4)


def test_monocycle_gain_with_the_runs_exchanged_shows_a_gain():
    t, under, alone = tone_runs(0.9)
    found = monocycle_gain(t, alone, t, under, 2.4e9, 4e-9, 20e-9)
    assert found["loss_db"] < 0


def test_monocycle_gain_of_an_inverted_pulse_raises():
    t, under, alone = tone_runs(-0.9)
    with pytest.raises(MeasureError, match="not positive"):
        monocycle_gain(t, under, t, alone, 2.4e9, 4e-9, 20e-9)


def test_monocycle_gain_without_a_monocycle_raises():
    t, under, alone = tone_runs(0.9)
    with pytest.raises(MeasureError, match="no output"):
        monocycle_gain(t, under, t, 0 * alone, 2.4e9, 4e-9, 20e-9)
    with pytest.raises(MeasureError):
        monocycle_gain(t, under[:-3], t, alone, 2.4e9, 4e-9, 20e-9)


# Pulse fidelity

def pulse_runs(output):
    t = np.arange(0.0, 9e-9 + STEP / 2, STEP)
    return t, train(t), output(t)


def test_fidelity_of_a_delayed_copy_is_one():
    t, incident, out = pulse_runs(lambda t: 0.4 * train(t - 92e-12) + 0.01)
    found = pulse_fidelity(t, incident, out, 4.5e-9, 8.5e-9)
    assert found["fidelity"] == pytest.approx(1.0, abs=1e-9)
    assert found["polarity"] == 1
    assert found["lag_s"] == pytest.approx(92e-12, abs=STEP / 2)


def test_fidelity_of_two_separate_copies():
    t, incident, out = pulse_runs(lambda t: train(t - 100e-12) + train(t - 600e-12))
    found = pulse_fidelity(t, incident, out, 4.5e-9, 8.5e-9)
    assert found["fidelity"] == pytest.approx(1 / math.sqrt(2), abs=1e-3)


def test_fidelity_of_an_inverted_copy_is_one_of_negative_polarity():
    t, incident, out = pulse_runs(lambda t: -0.7 * train(t - 100e-12))
    found = pulse_fidelity(t, incident, out, 4.5e-9, 8.5e-9)
    assert found["fidelity"] == pytest.approx(1.0, abs=1e-9)
    assert found["polarity"] == -1
    assert found["lag_s"] == pytest.approx(100e-12, abs=STEP / 2)


def test_fidelity_with_the_waves_exchanged_is_low():
    t, incident, out = pulse_runs(lambda t: train(t - 300e-12))
    assert pulse_fidelity(t, out, incident, 4.5e-9, 8.5e-9)["fidelity"] < 0.5


def test_fidelity_of_flat_or_missing_waves_raises():
    t, incident, out = pulse_runs(lambda t: train(t - 100e-12))
    with pytest.raises(MeasureError, match="flat"):
        pulse_fidelity(t, incident, 0 * out + 0.3, 4.5e-9, 8.5e-9)
    with pytest.raises(MeasureError, match="flat"):
        pulse_fidelity(t, 0 * incident, out, 4.5e-9, 8.5e-9)
    with pytest.raises(MeasureError, match="outside the data"):
        pulse_fidelity(t, incident, out, 4.5e-9, 8.5e-9, max_lag=1e-9)
    with pytest.raises(MeasureError, match="NaN"):
        pulse_fidelity(t, incident, out * np.nan, 4.5e-9, 8.0e-9)
