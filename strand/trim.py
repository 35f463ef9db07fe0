"""Strand per-part trim"""
import dataclasses
import itertools
import math

import numpy as np

from strand import measure, spice

FULL = 2 ** spice.BITS - 1
COARSE = (8, 16, 24, 32, 48, FULL)
WINDOW = 3
REFERENCE_HZ = 4e9
RANGES_HZ = ((2.2e9, 2.6e9), (5.0e9, 5.9e9))
CORRECT_HZ = 10e6
SWEEP = (1.8e9, 6.5e9, 941)
BAND_EDGES_HZ = (3.1e9, 6e9)


class TrimError(RuntimeError):
    pass


@dataclasses.dataclass
class Trim:
    target_hz: float
    codes: tuple
    sign: int
    range_bit: int
    notch: dict
    s11_db: float
    steps: int
    edges_db: dict


def range_of(target_hz):
    """The range pin for a target, or an error for a target that neither range holds."""
    for range_bit, (low, high) in enumerate(RANGES_HZ):
        if low - 1.0 <= target_hz <= high + 1.0:
            return range_bit
    ranges = " and ".join(f"{low / 1e9:g} to {high / 1e9:g} GHz" for low, high in RANGES_HZ)
    raise TrimError(f"target {target_hz / 1e9:g} GHz is outside the notch ranges ({ranges})")


def _point_lines(cond, codes, sign, range_bit, label, frequencies):
    lines = spice.pin_levels(codes, sign, range_bit, cond.vdd)
    low, high = min(frequencies), max(frequencies)
    # three points, since ngspice returns nothing for ac lin 2
    lines += [f"ac lin 3 {low} {high}", "let h = v(outp) - v(outn)",
              "let ra = real(h[0])", "let ia = imag(h[0])", "let rb = real(h[2])", "let ib = imag(h[2])",
              f"echo point {label} $&ra $&ia $&rb $&ib", "destroy all"]
    return lines


def tap_gains(cond, points, target_hz, name):
    """Complex gain at the target and at 4 GHz for each (label, codes, sign, range) point, in one ngspice run."""
    frequencies = sorted((target_hz, REFERENCE_HZ))
    lines = []
    for label, codes, sign, range_bit in points:
        lines += _point_lines(cond, codes, sign, range_bit, label, frequencies)
    log = spice.run(cond, name, spice.circuit(cond) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["point"] and len(words) == 6:
            values = [float(word) for word in words[2:]]
            pair = {frequencies[0]: complex(values[0], values[1]), frequencies[1]: complex(values[2], values[3])}
            found[words[1]] = (pair[target_hz], pair[REFERENCE_HZ])
    missing = [label for label, *_ in points if label not in found]
    if missing:
        raise spice.SimulationError(f"{name}: no gain printed for {', '.join(missing[:4])}")
    for label, values in found.items():
        if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in values):
            raise TrimError(f"target {target_hz / 1e9:g} GHz: gain of {label} is not finite")
    return found


def response(cond, codes, sign, range_bit, name):
    """The filter's differential gain (twice the output over the source EMF) and its S11 over the sweep."""
    low, high, count = SWEEP
    lines = ["set wr_singlescale", "set wr_vecnames"] + spice.pin_levels(codes, sign, range_bit, cond.vdd)
    lines += [f"ac lin {count} {low} {high}",
              "let gain = 2 * (v(outp) - v(outn))",
              "let vin = v(inp) - v(inn)",
              "let iin = ((v(sp) - v(inp)) - (v(sn) - v(inn))) / 100",
              f"wrdata {name}.txt gain vin iin", "destroy all"]
    spice.run(cond, name, spice.circuit(cond) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    data = measure.read_wrdata(cond.folder / f"{name}.txt")
    gamma = (data["vin"] - 100 * data["iin"]) / (data["vin"] + 100 * data["iin"])
    return data["frequency"], data["gain"], gamma


def _solve_weights(target_hz, base, full):
    """Real weights w with base + sum(w_k full_k) = 0, scaled until the first tap reaches full code."""
    matrix = np.array([[full[1].real, full[2].real], [full[1].imag, full[2].imag]])
    if abs(np.linalg.det(matrix)) < 1e-12 * max(abs(full[1]), abs(full[2])) ** 2:
        raise TrimError(f"target {target_hz / 1e9:g} GHz: tap responses are parallel, no notch can be solved")

    # step the scale of tap 0 and keep the largest one that every DAC can reach
    best = None
    for scale in np.linspace(1.0, 0.05, 96):
        rest = -(base + scale * full[0])
        weight1, weight2 = np.linalg.solve(matrix, [rest.real, rest.imag])
        if weight2 > 0 and abs(weight1) <= 1 and weight2 <= 1:
            best = (scale, weight1, weight2)
            break
    if best is None:
        raise TrimError(f"target {target_hz / 1e9:g} GHz is unreachable: no weights within the DAC range "
                        f"put a zero there")
    return best


def _fraction_to_code(target_hz, tap, fraction, coarse):
    """Invert the measured fraction-of-full-code curve of one tap."""
    codes = np.array(sorted(coarse))
    fractions = np.array([coarse[code] for code in codes])
    if not np.all(np.diff(fractions) > 0):
        raise TrimError(f"target {target_hz / 1e9:g} GHz: tap {tap} gain does not rise with code")
    if fraction > fractions[-1] * 1.0001:
        raise TrimError(f"target {target_hz / 1e9:g} GHz: tap {tap} weight {fraction:.3f} is outside the DAC range")
    return float(np.interp(fraction, np.concatenate([[0], fractions]), np.concatenate([[0], codes])))


def trim(cond, target_hz, name="trim", log=print):
    """Codes that put the notch on the target at this condition."""
    range_bit = range_of(target_hz)
    label = f"{name}_{target_hz / 1e6:.0f}"

    # measure each tap alone on the coarse codes
    points = [("off", (0, 0, 0), 0, range_bit)]
    for tap in (0, 1, 2):
        for code in COARSE:
            codes = [0, 0, 0]
            codes[tap] = code
            points.append((f"t{tap}c{code}", tuple(codes), 0, range_bit))
    coarse = tap_gains(cond, points, target_hz, f"{label}_coarse")
    base, base_ref = coarse["off"]
    full = [coarse[f"t{tap}c{FULL}"][0] - base for tap in (0, 1, 2)]

    # solve the notch equation for real weights
    scale, weight1, weight2 = _solve_weights(target_hz, base, full)
    weights = (scale, abs(weight1), weight2)
    sign = int(weight1 < 0)

    # map weights to codes through the measured curves
    centres = []
    for tap in (0, 1, 2):
        curve = {code: ((coarse[f"t{tap}c{code}"][0] - base) / full[tap]).real for code in COARSE}
        centres.append(_fraction_to_code(target_hz, tap, weights[tap], curve))
    log(f"  {target_hz / 1e9:g} GHz: weights {scale:.3f} {weight1:+.3f} {weight2:.3f}, "
        f"first codes {' '.join(f'{code:.1f}' for code in centres)}")

    # measure the codes around each estimate
    windows = []
    points = []
    for tap, centre in enumerate(centres):
        low = max(0, min(FULL - 2 * WINDOW, round(centre) - WINDOW))
        windows.append(range(low, low + 2 * WINDOW + 1))
        for code in windows[-1]:
            codes = [0, 0, 0]
            codes[tap] = code
            points.append((f"t{tap}c{code}", tuple(codes), sign if tap == 1 else 0, range_bit))
    near = tap_gains(cond, [("off", (0, 0, 0), 0, range_bit)] + points, target_hz, f"{label}_near")
    base, base_ref = near["off"]
    gains = [{code: np.array(near[f"t{tap}c{code}"]) - (base, base_ref) for code in windows[tap]}
             for tap in (0, 1, 2)]

    # choose the code set with the deepest modelled notch, then check it whole
    error = np.zeros(2, complex)
    for step in (1, 2):
        codes = _best_codes(windows, gains, np.array((base, base_ref)) + error)
        frequencies, gain, gamma = response(cond, codes, sign, range_bit, f"{label}_check{step}")
        notch = measure.notch(frequencies, gain, target_hz)
        log(f"  {target_hz / 1e9:g} GHz step {step}: codes {codes} sign {sign}, notch "
            f"{notch['freq_hz'] / 1e9:.4f} GHz, depth {notch['depth_db']:.1f} dB")
        if abs(notch["freq_error_hz"]) <= CORRECT_HZ or step == 2:
            break

        # take the modelling error seen whole into one correction step
        modelled = np.array((base, base_ref)) + sum(gains[tap][codes[tap]] for tap in (0, 1, 2)) + error
        seen = np.array([measure.interpolate(frequencies, gain / 2, target_hz),
                         measure.interpolate(frequencies, gain / 2, REFERENCE_HZ)])
        error = error + seen - modelled
    s11 = measure.worst_s11_db(frequencies, gamma)
    edges = {edge: 20 * math.log10(abs(measure.interpolate(frequencies, gain, edge))) for edge in BAND_EDGES_HZ}
    return Trim(target_hz, codes, sign, range_bit, notch, s11, step, edges)


def _best_codes(windows, gains, base):
    best, chosen = math.inf, None
    for codes in itertools.product(*windows):
        total = base + sum(gains[tap][code] for tap, code in enumerate(codes))
        figure = abs(total[0]) / abs(total[1])
        if figure < best:
            best, chosen = figure, codes
    return chosen
