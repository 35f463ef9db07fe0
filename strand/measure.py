"""Strand bench measurements."""

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


# Input checks

def _finite_array(name, values, dtype=float):
    try:
        array = np.atleast_1d(np.asarray(values, dtype=dtype))
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def _grid(name, values):
    grid = _finite_array(name, values)
    if grid.size > 1 and not np.all(np.diff(grid) > 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return grid


def _same_length(*pairs):
    lengths = {name: len(array) for name, array in pairs}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"length mismatch: {lengths}")


def _covers(grid, low, high, what):
    if low < grid[0] or high > grid[-1]:
        raise MeasureError(
            f"{what} [{low:.6g}, {high:.6g}] is outside the data "
            f"[{grid[0]:.6g}, {grid[-1]:.6g}]")


def _db(magnitude):
    return 20.0 * math.log10(magnitude)


# ngspice wrdata files

def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [(number, line.split()) for number, line in
             enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    # Parse the header of vector names
    _, names = lines[0]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: first line is data, expected a header of names")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header only, no data rows")

    # Convert the rows
    data = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        if not np.all(np.isfinite(data[index])):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")

    # Pair real and imaginary columns
    vectors = {names[0]: data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if name in vectors:
            raise MeasureError(f"{path}: vector {name} appears twice")
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return vectors


# Interpolation

def interpolate(x, y, at):
    x = _grid("x", x)
    y = np.atleast_1d(np.asarray(y))
    _same_length(("x", x), ("y", y))
    at_array = np.asarray(at, dtype=float)
    if not np.all(np.isfinite(at_array)):
        raise MeasureError("interpolation point is not finite")
    if np.any(at_array < x[0]) or np.any(at_array > x[-1]):
        raise MeasureError(
            f"interpolation point {at} is outside the data [{x[0]:.6g}, {x[-1]:.6g}]")

    if np.iscomplexobj(y):
        value = np.interp(at_array, x, y.real) + 1j * np.interp(at_array, x, y.imag)
    else:
        value = np.interp(at_array, x, y.astype(float))
    return value.item() if value.ndim == 0 else value


# Worst-case pick

def worst(values, pick):
    if pick not in ("min", "max"):
        raise MeasureError(f"pick must be 'min' or 'max', got {pick!r}")
    if not values:
        raise MeasureError("no values to pick the worst from")

    worst_key = None
    worst_value = None
    for key, value in values.items():
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"{key}: value {value!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{key}: value {value} is not finite")
        if (worst_value is None
                or (pick == "min" and value < worst_value)
                or (pick == "max" and value > worst_value)):
            worst_key, worst_value = key, value
    return worst_key, worst_value


def _band_values(freqs, values, f_low, f_high):
    """Samples inside [f_low, f_high] plus the interpolated band edges."""
    inside = (freqs >= f_low) & (freqs <= f_high)
    band = dict(zip(freqs[inside].tolist(), values[inside]))
    for edge in (f_low, f_high):
        band.setdefault(float(edge), interpolate(freqs, values, edge))
    return band


# Notch

def _parabola_minimum(freqs, h, index):
    """Frequency of the minimum of a parabola in dB through a sample and its two neighbours."""
    # The magnitude is floored at 1e-30 so that an exact zero stays finite.
    points = [index - 1, index, index + 1]
    x0, x1, x2 = freqs[points]
    y0, y1, y2 = 20.0 * np.log10(np.maximum(np.abs(h[points]), 1e-30))
    denominator = (x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0)
    if denominator == 0.0:
        return float(x1)
    numerator = (x1 - x0) ** 2 * (y1 - y2) - (x1 - x2) ** 2 * (y1 - y0)
    return float(min(max(x1 - 0.5 * numerator / denominator, x0), x2))


def deepest_notch(freqs, h, low_hz, high_hz, f_ref_hz=4e9):
    """The deepest minimum of the response between two frequencies, or None where the lowest sample
    there sits at an edge of the band, so that no notch lies inside it."""
    freqs = _grid("frequency", freqs)
    h = _finite_array("response", h, dtype=complex)
    _same_length(("frequency", freqs), ("response", h))
    _covers(freqs, low_hz, high_hz, "notch search band")
    _covers(freqs, f_ref_hz, f_ref_hz, "reference frequency")
    band = np.flatnonzero((freqs >= low_hz) & (freqs <= high_hz))
    if band.size < 3:
        raise MeasureError(f"only {band.size} samples in the notch search band")
    lowest = int(np.argmin(np.abs(h[band])))
    if lowest in (0, band.size - 1):
        return None
    gain_ref = abs(interpolate(freqs, h, f_ref_hz))
    if gain_ref == 0.0:
        raise MeasureError(f"zero response at the reference {f_ref_hz / 1e9:.4g} GHz")
    return {"freq_hz": _parabola_minimum(freqs, h, band[lowest]),
            "depth_db": _db(gain_ref / max(abs(h[band[lowest]]), 1e-30))}


def notch(freqs, h, target_hz, f_ref_hz=4e9, span_hz=300e6):
    freqs = _grid("frequency", freqs)
    h = _finite_array("response", h, dtype=complex)
    _same_length(("frequency", freqs), ("response", h))
    low, high = target_hz - span_hz, target_hz + span_hz
    _covers(freqs, low, high, "notch search window")
    _covers(freqs, f_ref_hz, f_ref_hz, "reference frequency")

    # Find the lowest sample in the window
    window = np.flatnonzero((freqs >= low) & (freqs <= high))
    if window.size < 3:
        raise MeasureError(f"only {window.size} samples in the notch window")
    magnitude = np.abs(h[window])
    lowest, _ = worst(dict(enumerate(magnitude)), "min")
    if lowest in (0, window.size - 1):
        edge = "lower" if lowest == 0 else "upper"
        raise MeasureError(
            f"no notch between {low / 1e9:.4g} and {high / 1e9:.4g} GHz, "
            f"the minimum sits at the {edge} edge")

    freq_hz = _parabola_minimum(freqs, h, window[lowest])

    # Measure depth at the target
    gain_ref = abs(interpolate(freqs, h, f_ref_hz))
    gain_target = abs(interpolate(freqs, h, target_hz))
    if gain_ref == 0.0:
        raise MeasureError(f"zero response at the reference {f_ref_hz / 1e9:.4g} GHz")
    if gain_target == 0.0:
        raise MeasureError(
            f"exact zero at the target {target_hz / 1e9:.4g} GHz, depth is undefined")
    return {
        "freq_hz": float(freq_hz),
        "depth_db": _db(gain_ref / gain_target),
        "gain_ref_db": _db(gain_ref),
        "freq_error_hz": float(freq_hz - target_hz),
    }


def notch_width(freqs, h, notch_hz, span_hz=300e6, below_db=10.0):
    """Width of a notch at below_db under the mean of its shoulders, the largest magnitude within span_hz
    on each side, in dB. The crossings are interpolated in dB between samples."""
    freqs = _grid("frequency", freqs)
    h = _finite_array("response", h, dtype=complex)
    _same_length(("frequency", freqs), ("response", h))
    if not (math.isfinite(span_hz) and span_hz > 0 and math.isfinite(below_db) and below_db > 0):
        raise MeasureError(f"span {span_hz} Hz and level {below_db} dB must be finite and positive")
    _covers(freqs, notch_hz - span_hz, notch_hz + span_hz, "notch shoulders")
    level = 20.0 * np.log10(np.maximum(np.abs(h), 1e-30))
    floor = float(20.0 * np.log10(max(abs(interpolate(freqs, h, notch_hz)), 1e-30)))

    # take each shoulder as the peak on its side
    shoulders = []
    for low, high in ((notch_hz - span_hz, notch_hz), (notch_hz, notch_hz + span_hz)):
        inside = (freqs >= low) & (freqs <= high)
        edges = [float(20.0 * np.log10(max(abs(interpolate(freqs, h, edge)), 1e-30))) for edge in (low, high)]
        shoulders.append(max([*level[inside].tolist(), *edges]))
    reference = (shoulders[0] + shoulders[1]) / 2 - below_db
    if floor >= reference:
        raise MeasureError(f"the notch at {notch_hz / 1e9:.4g} GHz lies {(shoulders[0] + shoulders[1]) / 2 - floor:.1f} "
                           f"dB below its shoulders, not {below_db:g} dB")

    # walk out from the notch to each crossing, the shoulder's edge last
    crossings = []
    for low, high in ((notch_hz - span_hz, notch_hz), (notch_hz, notch_hz + span_hz)):
        inside = np.flatnonzero((freqs > low) & (freqs < high))
        edge = low if low < notch_hz else high
        steps = [(float(freqs[index]), float(level[index])) for index in inside]
        steps = (steps[::-1] if edge < notch_hz else steps) + [
            (edge, float(20.0 * np.log10(max(abs(interpolate(freqs, h, edge)), 1e-30))))]
        previous_hz, previous_db, found = notch_hz, floor, None
        for at_hz, at_db in steps:
            if at_db >= reference:
                found = previous_hz + (reference - previous_db) / (at_db - previous_db) * (at_hz - previous_hz)
                break
            previous_hz, previous_db = at_hz, at_db
        if found is None:
            side = "lower" if edge < notch_hz else "upper"
            raise MeasureError(f"the notch at {notch_hz / 1e9:.4g} GHz does not rise to {reference:.1f} dB on its "
                               f"{side} side within {span_hz / 1e6:g} MHz")
        crossings.append(found)
    return {"width_hz": crossings[1] - crossings[0], "low_hz": crossings[0], "high_hz": crossings[1],
            "shoulder_db": (shoulders[0] + shoulders[1]) / 2, "floor_db": floor}


def _band_magnitudes(freqs, values, f_low, f_high, name, what):
    """{frequency: magnitude} of a checked complex trace over a band, with the band edges interpolated."""
    freqs = _grid("frequency", freqs)
    values = _finite_array(name, values, dtype=complex)
    _same_length(("frequency", freqs), (name, values))
    _covers(freqs, f_low, f_high, what)
    return {freq: abs(value) for freq, value in _band_values(freqs, values, f_low, f_high).items()}


def ripple_db(freqs, h, f_low=3.1e9, f_high=6e9):
    """Peak-to-peak gain over a band, in dB."""
    magnitudes = _band_magnitudes(freqs, h, f_low, f_high, "response", "ripple band")
    lowest = worst(magnitudes, "min")[1]
    if lowest == 0.0:
        raise MeasureError("zero response in the ripple band")
    return _db(worst(magnitudes, "max")[1] / lowest)


# Input match

def worst_s11_db(freqs, s11, f_low=3.1e9, f_high=6e9):
    _, value = worst(_band_magnitudes(freqs, s11, f_low, f_high, "s11", "s11 band"), "max")
    if value == 0.0:
        raise MeasureError("s11 is exactly zero over the band")
    return _db(value)


# S-parameters and stability

def s_parameters(drive1, drive2, z0=100.0):
    scale = 2.0 * math.sqrt(z0)
    incident = []
    reflected = []
    for label, drive in (("drive1", drive1), ("drive2", drive2)):
        missing = {"v1", "i1", "v2", "i2"} - set(drive)
        if missing:
            raise MeasureError(f"{label} lacks {sorted(missing)}")
        port = {key: _finite_array(f"{label} {key}", drive[key], dtype=complex)
                for key in ("v1", "i1", "v2", "i2")}
        _same_length(*port.items())
        incident.append([(port[f"v{n}"] + z0 * port[f"i{n}"]) / scale for n in (1, 2)])
        reflected.append([(port[f"v{n}"] - z0 * port[f"i{n}"]) / scale for n in (1, 2)])
    _same_length(("drive1", incident[0][0]), ("drive2", incident[1][0]))

    # Arrange as (frequency, port, drive)
    incident = np.transpose(np.array(incident), (2, 1, 0))
    reflected = np.transpose(np.array(reflected), (2, 1, 0))

    # Solve S A = B at every frequency
    determinant = np.abs(np.linalg.det(incident))
    magnitude = np.abs(incident).max(axis=(1, 2))
    if np.any(determinant <= 1e-12 * magnitude ** 2):
        raise MeasureError("incident waves are singular, the two drives are not independent")
    s = np.swapaxes(np.linalg.solve(np.swapaxes(incident, 1, 2), np.swapaxes(reflected, 1, 2)),
                    1, 2)
    return {"s11": s[:, 0, 0], "s12": s[:, 0, 1], "s21": s[:, 1, 0], "s22": s[:, 1, 1]}


def mu_factor(s11, s12, s21, s22):
    s11, s12, s21, s22 = (np.asarray(value, dtype=complex) for value in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(freqs, s, f_low=0.1e9, f_high=40e9):
    freqs = _grid("frequency", freqs)
    terms = {}
    for key in ("s11", "s12", "s21", "s22"):
        if key not in s:
            raise MeasureError(f"S-parameters lack {key}")
        terms[key] = _finite_array(key, s[key], dtype=complex)
    _same_length(("frequency", freqs), *terms.items())
    _covers(freqs, f_low, f_high, "stability band")

    # Evaluate mu on the samples and at the band edges
    band = {key: _band_values(freqs, value, f_low, f_high) for key, value in terms.items()}
    points = list(band["s11"])
    mu = mu_factor(*(np.array([band[key][freq] for freq in points])
                     for key in ("s11", "s12", "s21", "s22")))
    _, value = worst(dict(zip(points, mu)), "min")
    return value


# Kick response

def kick_decay_db(t, v, t_kick, early=0.5e-9, late_start=1.5e-9, late_stop=2.0e-9):
    t = _grid("time", t)
    v = _finite_array("voltage", v)
    _same_length(("time", t), ("voltage", v))

    # One part in 1e6 of slack is allowed because ngspice rounds the printed times.
    window_end = t_kick + late_stop
    if t[-1] < window_end - 1e-6 * late_stop:
        raise MeasureError(
            f"record ends at {t[-1] * 1e9:.4g} ns, before the late window closes at "
            f"{window_end * 1e9:.4g} ns")
    window_end = min(window_end, t[-1])

    # Take the baseline just before the kick
    before = np.flatnonzero(t < t_kick)
    if before.size == 0:
        raise MeasureError(f"no sample before the kick at {t_kick * 1e9:.4g} ns")
    baseline = v[before[-1]]

    def peak(start, stop):
        inside = (t >= start) & (t <= stop)
        edges = np.abs(interpolate(t, v, np.array([start, stop])) - baseline)
        return max(np.abs(v[inside] - baseline).max(initial=0.0), edges.max())

    early_peak = peak(t_kick, t_kick + early)
    if early_peak < 1e-9:
        raise MeasureError(f"no response to the kick, early peak is {early_peak:.3g} V")

    # The late peak is floored at 1 nV so that an exact return to baseline stays finite.
    late_peak = max(peak(t_kick + late_start, window_end), 1e-9)
    return _db(late_peak / early_peak)


# Sine fit

def window_grid(t, t_start, t_stop, what="fit window"):
    """A uniform grid of the median step of the samples over [t_start, t_stop], clipped to the data."""
    if not t_stop > t_start:
        raise MeasureError(f"empty {what} [{t_start:.6g}, {t_stop:.6g}]")

    # Clip the window to the data, allowing for rounded end times
    slack = 1e-6 * (t_stop - t_start)
    _covers(t, t_start + slack, t_stop - slack, what)
    t_start, t_stop = max(t_start, t[0]), min(t_stop, t[-1])

    # Resample onto a uniform grid of the median step
    inside = t[(t >= t_start) & (t <= t_stop)]
    if inside.size < 2:
        raise MeasureError(f"fewer than two samples in the {what}")
    step = float(np.median(np.diff(inside)))
    count = int(math.floor((t_stop - t_start) / step * (1.0 + 1e-9))) + 1
    grid = t_start + step * np.arange(count)
    grid[-1] = min(grid[-1], t_stop)
    if count < 8:
        raise MeasureError(f"only {count} points in the {what}")
    return grid


def sine_fit(t, y, freq_hz, t_start, t_stop):
    """Fit y = amplitude cos(2 pi f t + phase) + offset, phase referred to t = 0."""
    t = _grid("time", t)
    y = _finite_array("signal", y)
    _same_length(("time", t), ("signal", y))
    grid = window_grid(t, t_start, t_stop)
    count = grid.size
    samples = np.interp(grid, t, y)

    # Solve the least squares on cos, sin and offset
    omega = 2.0 * math.pi * freq_hz
    basis = np.column_stack([np.cos(omega * grid), np.sin(omega * grid), np.ones(count)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ np.array([cosine, sine, offset])
    residual_rms = float(np.sqrt(np.mean(residual ** 2)))

    # The floor never drops below 1e-7 V because ngspice resolves only about 1 uV.
    floor = max(3.0 * residual_rms * math.sqrt(2.0 / count), 1e-7)
    return {
        "amplitude": float(math.hypot(cosine, sine)),
        "phase": float(math.atan2(-sine, cosine)),
        "offset": float(offset),
        "residual_rms": residual_rms,
        "floor": floor,
    }


def _amplitudes(grid, samples, frequencies):
    """Amplitudes of sines at several frequencies, fitted together with an offset on a uniform grid."""
    columns = [np.ones(grid.size)]
    for frequency in frequencies:
        columns += [np.cos(2.0 * math.pi * frequency * grid), np.sin(2.0 * math.pi * frequency * grid)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return [float(math.hypot(solution[1 + 2 * index], solution[2 + 2 * index])) for index in range(len(frequencies))]


# Tone rejection

# Least share of the incident monocycle times the 4 GHz gain that the output must carry. In the tone
# bench's runs at the four corners the output carried 1.2 to 2.3 times it.
MONOCYCLE_SHARE = 0.1


def tone_rejection(t_tone, incident_tone, out_tone, t_mono, incident_mono, out_mono,
                   gain_4ghz, freq_hz=2.4e9, incident_peak=0.05, tolerance=0.02,
                   t_end=20e-9, fit_window=16e-9, background_offsets=(1, 2, 3, 5, 6, 7), floor_bound=False):
    """Rejection of the tone against the incident tone times the 4 GHz gain. An output tone below the fit
    floor is an error, unless floor_bound asks for the rejection that the floor still proves."""
    try:
        gain_4ghz = float(gain_4ghz)
    except (TypeError, ValueError):
        raise MeasureError(f"gain at 4 GHz {gain_4ghz!r} is not a number") from None
    if not math.isfinite(gain_4ghz) or gain_4ghz <= 0.0:
        raise MeasureError(f"gain at 4 GHz must be finite and positive, got {gain_4ghz}")

    # Check that both runs reached the end
    runs = {}
    for label, t, incident, out in (("tone", t_tone, incident_tone, out_tone),
                                    ("monocycle", t_mono, incident_mono, out_mono)):
        t = _grid(f"{label} run time", t)
        incident = _finite_array(f"{label} run incident", incident)
        out = _finite_array(f"{label} run output", out)
        _same_length(("time", t), ("incident", incident), ("output", out))
        if t[-1] < t_end * (1.0 - 1e-6):
            raise MeasureError(
                f"{label} run stopped at {t[-1] * 1e9:.4g} ns, before {t_end * 1e9:.4g} ns")
        runs[label] = (t, incident, out)

    # Check that the monocycle reaches the output, since a dead output leaves no tone either
    passed = float(np.max(np.abs(runs["monocycle"][2]))) / (float(np.max(np.abs(runs["monocycle"][1]))) * gain_4ghz)
    if not passed >= MONOCYCLE_SHARE:
        raise MeasureError(f"the output carries {passed:.3g} of the incident monocycle times the 4 GHz gain, "
                           f"under {MONOCYCLE_SHARE:g}")

    # Resample both runs onto one grid over the last window
    start = t_end - fit_window
    stop = min(t_end, runs["tone"][0][-1], runs["monocycle"][0][-1])
    steps = []
    for t, _, _ in runs.values():
        if start < t[0]:
            raise MeasureError(f"fit window starts at {start * 1e9:.4g} ns, before the data")
        inside = t[(t >= start) & (t <= stop)]
        if inside.size < 2:
            raise MeasureError("fewer than two samples in the fit window")
        steps.append(float(np.median(np.diff(inside))))
    step = min(steps)
    grid = start + step * np.arange(int(math.floor((stop - start) / step)) + 1)

    def resampled(label, column):
        t = runs[label][0]
        return np.interp(grid, t, runs[label][column])

    # Subtract the monocycle run
    incident_difference = resampled("tone", 1) - resampled("monocycle", 1)
    out_difference = resampled("tone", 2) - resampled("monocycle", 2)

    # Check the incident tone
    incident_fit = sine_fit(grid, incident_difference, freq_hz, grid[0], grid[-1])
    incident_amplitude = incident_fit["amplitude"]
    if abs(incident_amplitude - incident_peak) > incident_peak * tolerance:
        raise MeasureError(
            f"incident tone is {incident_amplitude * 1e3:.4g} mV, expected "
            f"{incident_peak * 1e3:.4g} mV within {tolerance * 100:.3g} %")

    # Fit the residual tone at the output together with its second and third harmonics, which would
    # otherwise leak into it
    harmonics = (2.0 * freq_hz, 3.0 * freq_hz)
    residual_amplitude, _, harmonic_amplitude = _amplitudes(grid, out_difference, (freq_hz,) + harmonics)

    # Take the floor from fits at neighbouring frequencies, whole cycles of the window away from the tone.
    # The difference holds strong tone-monocycle products, which the white-noise floor of one fit counts
    # as noise. They fall on every fourth offset, since the monocycle repeats four times in the window,
    # and are orthogonal to the tone fit, so the offsets skip them.
    span = grid[-1] - grid[0]
    background = [_amplitudes(grid, out_difference, (freq_hz + sign * offset / span,) + harmonics)[0]
                  for offset in background_offsets for sign in (-1, 1)]
    floor = max(3.0 * math.sqrt(float(np.mean(np.square(background)))), 1e-7)
    below_floor = residual_amplitude <= floor
    if below_floor and not floor_bound:
        raise MeasureError(
            f"output tone {residual_amplitude:.3g} V is below the fit floor {floor:.3g} V")

    return {
        "rejection_db": _db(incident_peak * gain_4ghz / max(residual_amplitude, floor)),
        "below_floor": below_floor,
        "incident_amplitude": incident_amplitude,
        "residual_amplitude": residual_amplitude,
        "residual_floor": floor,
        "harmonic_amplitude": harmonic_amplitude,
        "harmonic_db": _db(harmonic_amplitude / (incident_peak * gain_4ghz)),
    }


# Weight DAC

def bit_errors(full, zero, without):
    """Each bit's current off its binary weight, in LSBs of the full-code current.

    full is the output current at full code, zero at code 0 and without[k] with bit k alone cleared, so bit k
    carries full - without[k] and should carry 2**k LSBs of (full - zero) / 63.
    """
    full = float(_finite_array("full-code current", [full])[0])
    zero = float(_finite_array("code-0 current", [zero])[0])
    without = _finite_array("currents with one bit cleared", without)
    if without.size < 1:
        raise MeasureError("need the current with at least one bit cleared")
    lsb = (full - zero) / (2 ** without.size - 1)
    if lsb <= 0:
        raise MeasureError(f"full code carries {full:.4g} A and code 0 {zero:.4g} A, no LSB to compare with")
    return {bit: (full - without[bit]) / lsb - 2 ** bit for bit in range(without.size)}


def replica_error(main, replica, ratio):
    """How far the replica current lies off 1/ratio of the main legs, as a fraction."""
    main, replica = _finite_array("main current", [main])[0], _finite_array("replica current", [replica])[0]
    if main <= 0 or replica <= 0:
        raise MeasureError(f"main {main:.4g} A and replica {replica:.4g} A must both be positive")
    return ratio * replica / main - 1.0
