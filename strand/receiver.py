"""Strand receiver figures"""
import math

import numpy as np

from strand.measure import MeasureError, _db, _finite_array, _grid, _same_length, window_grid

# incident waves are referred to the 100 ohm differential port
PORT_OHM = 100.0


def dbm(peak_v, impedance=PORT_OHM):
    """Power of a sine of this peak into the port, in dBm."""
    if not peak_v > 0:
        raise MeasureError(f"peak {peak_v!r} V has no power in dBm")
    return 10.0 * math.log10(peak_v ** 2 / (2.0 * impedance) / 1e-3)


def _uniform(t, signals, t_start, t_stop):
    """Signals resampled onto a uniform grid of the median step over [t_start, t_stop]."""
    t = _grid("time", t)
    arrays = [_finite_array(name, values) for name, values in signals]
    _same_length(("time", t), *zip((name for name, _ in signals), arrays))
    grid = window_grid(t, t_start, t_stop, "window")
    return grid, [np.interp(grid, t, array) for array in arrays]


def _sines(grid, frequencies):
    columns = [np.ones(grid.size)]
    for frequency in frequencies:
        columns += [np.cos(2.0 * math.pi * frequency * grid), np.sin(2.0 * math.pi * frequency * grid)]
    return np.column_stack(columns)


def _fit(basis, samples):
    """Least-squares coefficients and the white-noise amplitude floor of one sine."""
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ solution
    floor = max(3.0 * float(np.sqrt(np.mean(residual ** 2))) * math.sqrt(2.0 / samples.size), 1e-7)
    return solution, floor


def _amplitude(solution, index):
    return float(math.hypot(solution[1 + 2 * index], solution[2 + 2 * index]))


# Input 1 dB compression

def compression_point(levels_v, gains_db, small_signal_db, drop_db=1.0):
    """The incident peak at which the gain first falls drop_db below the small-signal gain,
    interpolated on a log scale of level."""
    levels = _grid("levels", levels_v)
    gains = _finite_array("gains", gains_db)
    _same_length(("levels", levels), ("gains", gains))
    if levels[0] <= 0:
        raise MeasureError(f"levels must be positive, the first is {levels[0]:.4g} V")
    try:
        small = float(small_signal_db)
    except (TypeError, ValueError):
        raise MeasureError(f"small-signal gain {small_signal_db!r} is not a number") from None
    if not math.isfinite(small):
        raise MeasureError("small-signal gain is not finite")

    bound = small - drop_db
    below = np.flatnonzero(gains <= bound)
    if below.size == 0:
        raise MeasureError(f"the gain never falls {drop_db:g} dB below {small:.3f} dB, the last is "
                           f"{gains[-1]:.3f} dB at {levels[-1] * 1e3:.4g} mV")
    first = int(below[0])
    if first == 0:
        raise MeasureError(f"the gain is {gains[0]:.3f} dB at the lowest level {levels[0] * 1e3:.4g} mV, "
                           f"already {small - gains[0]:.3f} dB below {small:.3f} dB")

    # interpolate between the last level above and the first below
    x0, x1 = math.log10(levels[first - 1]), math.log10(levels[first])
    y0, y1 = gains[first - 1], gains[first]
    level = 10 ** (x0 + (y0 - bound) / (y0 - y1) * (x1 - x0))
    return {"level_v": level, "level_dbm": dbm(level), "gain_db": bound}


# Third-order intercept

def products(low_hz, high_hz):
    """The third-order products of two tones, below and above them."""
    return 2.0 * low_hz - high_hz, 2.0 * high_hz - low_hz


def intercept(t, incident, out, tones_hz, product_gains, t_start, t_stop):
    """Input third-order intercept of a two-tone run, from each product referred to the input
    through the small-signal gain at its own frequency (output over incident wave)."""
    low, high = (float(value) for value in tones_hz)
    if not 0 < low < high:
        raise MeasureError(f"tones {low:.6g} and {high:.6g} Hz must be positive and rising")
    gains = _finite_array("product gains", product_gains)
    if gains.size != 2 or np.any(gains <= 0):
        raise MeasureError(f"need two positive product gains, got {product_gains!r}")
    if (t_stop - t_start) * (high - low) < 1.0 - 1e-6:
        raise MeasureError(f"the window of {(t_stop - t_start) * 1e9:.4g} ns is shorter than one beat of "
                           f"the tones ({1e9 / (high - low):.4g} ns)")
    grid, (incident, out) = _uniform(t, (("incident", incident), ("output", out)), t_start, t_stop)

    # fit the tones, the odd products near them and the even products, which would leak in otherwise
    lower, upper = products(low, high)
    near = (low, high, lower, upper, 3 * low - 2 * high, 3 * high - 2 * low)
    even = (high - low, 2 * low, low + high, 2 * high)
    basis = _sines(grid, near + even)
    source, _ = _fit(basis, incident)
    result, floor = _fit(basis, out)

    # refer each product to the input
    tone_low, tone_high = _amplitude(source, 0), _amplitude(source, 1)
    if min(tone_low, tone_high) <= 0.0:
        raise MeasureError("an incident tone is missing")
    found = {}
    for name, index, gain, (major, minor) in (("lower", 2, gains[0], (tone_low, tone_high)),
                                              ("upper", 3, gains[1], (tone_high, tone_low))):
        amplitude = _amplitude(result, index)
        if amplitude <= floor:
            raise MeasureError(f"{name} product {amplitude:.3g} V is below the fit floor {floor:.3g} V")
        found[name] = dbm(math.sqrt(major ** 2 * minor / (amplitude / gain)))
        found[f"{name}_v"] = amplitude
    worse = "lower" if found["lower"] <= found["upper"] else "upper"
    return {"lower_dbm": found["lower"], "upper_dbm": found["upper"], "iip3_dbm": found[worse], "worse": worse,
            "tone_dbm": dbm(math.sqrt(tone_low * tone_high)), "lower_v": found["lower_v"],
            "upper_v": found["upper_v"], "floor_v": floor}


# Largest interferer

def monocycle_gain(t_tone, out_tone, t_mono, out_mono, freq_hz, t_start, t_stop):
    """The monocycle's gain under a tone against its gain alone, from a fit of the tone run's output
    to the monocycle run's output plus the tone and its second and third harmonics."""
    tone_grid, (tone_out,) = _uniform(t_tone, (("tone run output", out_tone),), t_start, t_stop)
    mono_grid, (mono_out,) = _uniform(t_mono, (("monocycle run output", out_mono),), t_start, t_stop)
    step = min(tone_grid[1] - tone_grid[0], mono_grid[1] - mono_grid[0])
    grid = t_start + step * np.arange(int(math.floor((t_stop - t_start) / step * (1.0 + 1e-9))) + 1)
    grid = grid[grid <= min(tone_grid[-1], mono_grid[-1])]
    tone_out, mono_out = np.interp(grid, tone_grid, tone_out), np.interp(grid, mono_grid, mono_out)
    if np.sqrt(np.mean(mono_out ** 2)) < 1e-6:
        raise MeasureError("the monocycle run has no output in the window")

    basis = np.column_stack([mono_out, _sines(grid, (freq_hz, 2 * freq_hz, 3 * freq_hz))])
    solution, *_ = np.linalg.lstsq(basis, tone_out, rcond=None)
    gain = float(solution[0])
    if gain <= 0.0:
        raise MeasureError(f"the monocycle's gain under the tone is {gain:.3g}, not positive")
    return {"gain": gain, "loss_db": -_db(gain)}


def largest_interferer(levels_v, rejections_db, bound_db=25.0):
    """The largest tone level below the first one whose rejection misses the bound, and the edge
    interpolated on a log scale of level where the sweep finds one."""
    levels = _grid("levels", levels_v)
    rejections = _finite_array("rejections", rejections_db)
    _same_length(("levels", levels), ("rejections", rejections))
    if levels[0] <= 0:
        raise MeasureError(f"levels must be positive, the first is {levels[0]:.4g} V")
    missed = np.flatnonzero(rejections < bound_db)
    if missed.size and missed[0] == 0:
        raise MeasureError(f"the lowest level {levels[0] * 1e3:.4g} mV is rejected by only "
                           f"{rejections[0]:.2f} dB, below {bound_db:g} dB")
    if not missed.size:
        return {"level_v": float(levels[-1]), "level_dbm": dbm(levels[-1]), "index": levels.size - 1,
                "edge_v": None, "edge_dbm": None}

    # interpolate the crossing between the last passing level and the first failing one
    first = int(missed[0])
    x0, x1 = math.log10(levels[first - 1]), math.log10(levels[first])
    y0, y1 = rejections[first - 1], rejections[first]
    edge = 10 ** (x0 + (y0 - bound_db) / (y0 - y1) * (x1 - x0))
    return {"level_v": float(levels[first - 1]), "level_dbm": dbm(levels[first - 1]), "index": first - 1,
            "edge_v": edge, "edge_dbm": dbm(edge)}


# Pulse fidelity

def pulse_fidelity(t, incident, out, t_start, t_stop, max_lag=0.5e-9):
    """The peak magnitude, over output lags from 0 to max_lag, of the normalised cross-correlation of the
    output with the incident wave in [t_start, t_stop], with its sign as the polarity and its lag.

    A setting whose centre tap carries s1 = 1 can invert the whole pulse, which a correlator takes up
    with its template's sign, so the magnitude is the fidelity and the sign is reported beside it."""
    if not max_lag > 0:
        raise MeasureError(f"max_lag {max_lag!r} must be positive")
    grid, (source, result) = _uniform(t, (("incident", incident), ("output", out)), t_start, t_stop + max_lag)
    step = grid[1] - grid[0]
    count = int(math.floor((t_stop - t_start) / step * (1.0 + 1e-9))) + 1
    lags = grid.size - count + 1
    source = source[:count] - np.mean(source[:count])
    energy = float(np.sum(source ** 2))
    if energy <= 0.0:
        raise MeasureError("the incident wave is flat in the window")

    # correlate the input window with every shifted output window
    cross = np.correlate(result, source, mode="valid")[:lags]
    squares = np.concatenate([[0.0], np.cumsum(result ** 2)])
    sums = np.concatenate([[0.0], np.cumsum(result)])
    shifted = (squares[count:count + lags] - squares[:lags]) - \
        (sums[count:count + lags] - sums[:lags]) ** 2 / count
    # Take a window whose spread is a part in 1e12 of the output's energy as flat, since the running
    # sums leave rounding there.
    if np.any(shifted <= 1e-12 * max(float(squares[-1]), 1e-30)):
        raise MeasureError("the output is flat in the window")
    correlation = cross / np.sqrt(energy * shifted)
    best = int(np.argmax(np.abs(correlation)))
    return {"fidelity": float(abs(correlation[best])), "polarity": 1 if correlation[best] > 0 else -1,
            "lag_s": float(best * step)}
