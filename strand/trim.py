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
REFINE_DB = 40.0
REFINE_ROUNDS = 3
STEP_BOX = 4
SWEEP = (1.8e9, 6.5e9, 941)
BAND_EDGES_HZ = (3.1e9, 6e9)
GRID_POINTS = 401
OFF = (0, 0, 0)
# Through setting: the outer taps at code 0 leave the centre tap alone, a flat delay, and the low
# range gives it the larger current.
THROUGH = ((0, FULL, 0), 0, 0)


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
    response_file: str = ""


@dataclasses.dataclass(frozen=True)
class Grid:
    count: int
    low_hz: float
    high_hz: float

    def index(self, frequency):
        return round((frequency - self.low_hz) / (self.high_hz - self.low_hz) * (self.count - 1))


@dataclasses.dataclass
class _Search:
    target_hz: float
    range_bit: int
    sign: int
    windows: list
    base: np.ndarray = None
    gains: list = None
    error: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(2, complex))
    codes: tuple = None
    step: int = 0
    notch: dict = None
    response: tuple = None
    label: str = ""

    def window_points(self):
        return {(tap, code): _point(_alone(tap, code), self.sign if tap == 1 else 0, self.range_bit)
                for tap, window in enumerate(self.windows) for code in window}


def range_of(target_hz):
    """The range pin for a target, or an error for a target that neither range holds."""
    for range_bit, (low, high) in enumerate(RANGES_HZ):
        if low - 1.0 <= target_hz <= high + 1.0:
            return range_bit
    ranges = " and ".join(f"{low / 1e9:g} to {high / 1e9:g} GHz" for low, high in RANGES_HZ)
    raise TrimError(f"target {target_hz / 1e9:g} GHz is outside the notch ranges ({ranges})")


def ac_grid(frequencies):
    """The lin AC sweep of fewest points that holds every frequency, taken to the whole hertz."""
    shown = ", ".join(f"{frequency / 1e9:.10g}" for frequency in sorted(set(frequencies)))
    if not all(math.isfinite(frequency) and abs(frequency - round(frequency)) < 1e-3 for frequency in frequencies):
        raise TrimError(f"frequencies {shown} GHz fit no AC grid, since they are not whole hertz")
    hertz = sorted({round(frequency) for frequency in frequencies})
    if len(hertz) < 2:
        raise TrimError(f"frequencies {shown} GHz fit no AC grid, which needs two different frequencies")

    # take the common step of the frequencies
    step = 0
    for value in hertz[1:]:
        step = math.gcd(step, value - hertz[0])
    count = (hertz[-1] - hertz[0]) // step + 1
    if count > GRID_POINTS:
        raise TrimError(f"frequencies {shown} GHz fit no AC grid of at most {GRID_POINTS} points "
                        f"(their common step of {step:g} Hz needs {count})")

    # three points at least, since ngspice returns nothing for ac lin 2
    return Grid(max(count, 3), float(hertz[0]), float(hertz[-1]))


def _point_lines(cond, label, codes, sign, range_bit, grid, frequencies):
    lines = spice.pin_levels(codes, sign, range_bit, cond.vdd)
    lines += [f"ac lin {grid.count} {grid.low_hz} {grid.high_hz}", "let h = v(outp) - v(outn)"]
    printed = []
    for number, frequency in enumerate(frequencies):
        index = grid.index(frequency)
        lines += [f"let at{number} = real(frequency[{index}])",
                  f"let re{number} = real(h[{index}])",
                  f"let im{number} = imag(h[{index}])"]
        printed += [f"$&at{number}", f"$&re{number}", f"$&im{number}"]
    return lines + [f"echo point {label} {' '.join(printed)}", "destroy all"]


def point_gains(cond, points, targets, name):
    """Gain at a target and at 4 GHz for every (label, codes, sign, range) point and every target of its
    range, as {label: {target: (gain at target, gain at 4 GHz)}}, all in one ngspice run.

    targets maps each range bit in use to its targets. Every point runs one ac on the grid of its range.
    """
    frequencies = {range_bit: sorted({*group, REFERENCE_HZ}) for range_bit, group in targets.items()}
    grids = {range_bit: ac_grid(wanted) for range_bit, wanted in frequencies.items()}
    points = list(dict.fromkeys(points))
    labels = [label for label, *_ in points]
    if len(set(labels)) < len(labels):
        raise ValueError(f"{name}: two points share a label")

    # run one ac a point and print its gain at the targets of its range and at 4 GHz
    lines = []
    for label, codes, sign, range_bit in points:
        lines += _point_lines(cond, label, codes, sign, range_bit, grids[range_bit], frequencies[range_bit])
    log = spice.run(cond, name, spice.circuit(cond) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    printed = spice.read_printed(log, "point", 3, name)
    wanted = {label: frequencies[range_bit] for label, *_, range_bit in points}
    found = {label: {frequency: complex(*pair) for frequency, pair in values.items()}
             for label, values in spice.pick(printed, wanted, name, "gain").items()}

    # pair each target with 4 GHz
    gains = {}
    for label, *_, range_bit in points:
        gains[label] = {}
        for target_hz in sorted(targets[range_bit]):
            pair = (found[label][target_hz], found[label][REFERENCE_HZ])
            if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in pair):
                raise TrimError(f"target {target_hz / 1e9:g} GHz: gain of {label} is not finite")
            gains[label][target_hz] = pair
    return gains


def tap_gains(cond, points, target_hz, name):
    """Complex gain at the target and at 4 GHz for each (label, codes, sign, range) point, in one ngspice run."""
    targets = {range_bit: (target_hz,) for *_, range_bit in points}
    return {label: pair[target_hz] for label, pair in point_gains(cond, points, targets, name).items()}


def responses(cond, settings, name):
    """The filter's differential gain (twice the output over the source EMF) and its S11 over the sweep
    for each {label: (codes, sign, range)} setting, all in one ngspice run."""
    low, high, count = SWEEP
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for label, (codes, sign, range_bit) in settings.items():
        # Remove an earlier result first, so that a sweep ngspice did not write fails instead of reading stale data.
        (cond.folder / f"{label}.txt").unlink(missing_ok=True)
        lines += spice.pin_levels(codes, sign, range_bit, cond.vdd)
        lines += [f"ac lin {count} {low} {high}",
                  "let gain = 2 * (v(outp) - v(outn))",
                  "let vin = v(inp) - v(inn)",
                  "let iin = ((v(sp) - v(inp)) - (v(sn) - v(inn))) / 100",
                  f"wrdata {label}.txt gain vin iin", "destroy all"]
    spice.run(cond, name, spice.circuit(cond) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")

    found = {}
    for label in settings:
        data = measure.read_wrdata(cond.folder / f"{label}.txt")
        gamma = (data["vin"] - 100 * data["iin"]) / (data["vin"] + 100 * data["iin"])
        found[label] = (data["frequency"], data["gain"], gamma)
    return found


def response(cond, codes, sign, range_bit, name):
    """The filter's differential gain and its S11 over the sweep at one setting."""
    return responses(cond, {name: (codes, sign, range_bit)}, name)[name]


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


def _alone(tap, code):
    codes = [0, 0, 0]
    codes[tap] = code
    return tuple(codes)


def _label(codes, sign, range_bit):
    return f"r{range_bit}s{sign}c{codes[0]}_{codes[1]}_{codes[2]}"


def _point(codes, sign, range_bit):
    return (_label(codes, sign, range_bit), codes, sign, range_bit)


def trim(cond, target_hz, name="trim", log=print):
    """Codes that put the notch on the target at this condition."""
    return trims(cond, (target_hz,), name, log)[target_hz]


def trims(cond, targets, name="trim", log=print, refine=True):
    """Codes that put the notch on each target at this condition, as {target: Trim}.

    The targets share their runs: one for the coarse codes of every range in use, one for the code
    windows of every target, one for the whole checks, one for the correction steps, and one for each
    round of refinement with a last sweep of the sets it moved. refine=False keeps the codes of the
    correction step and runs no refinement.
    """
    ranges = {target_hz: range_of(target_hz) for target_hz in targets}
    groups = {}
    for target_hz, range_bit in ranges.items():
        groups.setdefault(range_bit, []).append(target_hz)

    # measure each tap alone on the coarse codes
    points = []
    for range_bit in groups:
        points.append(_point(OFF, 0, range_bit))
        points += [_point(_alone(tap, code), 0, range_bit) for tap in (0, 1, 2) for code in COARSE]
    coarse = point_gains(cond, points, groups, f"{name}_coarse")

    searches = {}
    for target_hz, range_bit in ranges.items():
        alone = {(tap, code): coarse[_label(_alone(tap, code), 0, range_bit)][target_hz][0]
                 for tap in (0, 1, 2) for code in COARSE}
        base = coarse[_label(OFF, 0, range_bit)][target_hz][0]
        full = [alone[tap, FULL] - base for tap in (0, 1, 2)]

        # solve the notch equation for real weights
        scale, weight1, weight2 = _solve_weights(target_hz, base, full)
        weights = (scale, abs(weight1), weight2)
        sign = int(weight1 < 0)

        # map weights to codes through the measured curves
        centres = []
        for tap in (0, 1, 2):
            curve = {code: ((alone[tap, code] - base) / full[tap]).real for code in COARSE}
            centres.append(_fraction_to_code(target_hz, tap, weights[tap], curve))
        log(f"  {target_hz / 1e9:g} GHz: weights {scale:.3f} {weight1:+.3f} {weight2:.3f}, "
            f"first codes {' '.join(f'{code:.1f}' for code in centres)}")

        windows = []
        for centre in centres:
            low = max(0, min(FULL - 2 * WINDOW, round(centre) - WINDOW))
            windows.append(range(low, low + 2 * WINDOW + 1))
        searches[target_hz] = _Search(target_hz, range_bit, sign, windows)

    # measure the codes around every estimate
    points = []
    for search in searches.values():
        points.append(_point(OFF, 0, search.range_bit))
        points += search.window_points().values()
    near = point_gains(cond, points, groups, f"{name}_near")
    for search in searches.values():
        search.base = np.array(near[_label(OFF, 0, search.range_bit)][search.target_hz])
        window = {key: np.array(near[label][search.target_hz]) - search.base
                  for key, (label, *_) in search.window_points().items()}
        search.gains = [{code: window[tap, code] for code in search.windows[tap]} for tap in (0, 1, 2)]

    # choose the code sets with the deepest modelled notch, then check them whole
    pending = list(searches.values())
    for step in (1, 2):
        for search in pending:
            search.codes = _best_codes(search.windows, search.gains, search.base + search.error)
        settings = {f"{name}_{search.target_hz / 1e6:.0f}_check{step}": (search.codes, search.sign, search.range_bit)
                    for search in pending}
        checked = responses(cond, settings, f"{name}_check{step}")

        missed = []
        for search, (label, (frequencies, gain, gamma)) in zip(pending, checked.items()):
            target_hz = search.target_hz
            search.step, search.response, search.label = step, (frequencies, gain, gamma), label
            search.notch = measure.notch(frequencies, gain, target_hz)
            log(f"  {target_hz / 1e9:g} GHz step {step}: codes {search.codes} sign {search.sign}, notch "
                f"{search.notch['freq_hz'] / 1e9:.4f} GHz, depth {search.notch['depth_db']:.1f} dB")
            if abs(search.notch["freq_error_hz"]) <= CORRECT_HZ or step == 2:
                continue

            # take the modelling error seen whole into one correction step
            modelled = search.base + sum(search.gains[tap][search.codes[tap]] for tap in (0, 1, 2)) + search.error
            seen = np.array([measure.interpolate(frequencies, gain / 2, target_hz),
                             measure.interpolate(frequencies, gain / 2, REFERENCE_HZ)])
            search.error = search.error + seen - modelled
            missed.append(search)
        pending = missed
        if not pending:
            break

    if refine:
        _refine(cond, list(searches.values()), name, log)

    results = {}
    for target_hz, search in searches.items():
        frequencies, gain, gamma = search.response
        s11 = measure.worst_s11_db(frequencies, gamma)
        edges = {edge: 20 * math.log10(abs(measure.interpolate(frequencies, gain, edge))) for edge in BAND_EDGES_HZ}
        results[target_hz] = Trim(target_hz, search.codes, search.sign, search.range_bit, search.notch, s11,
                                  search.step, edges, f"{search.label}.txt")
    return results


def _refine(cond, searches, name, log):
    """Move each shallow notch to a deeper code set found on the whole circuit, then sweep the sets that moved.

    The code windows add up the taps measured alone, which misses how the taps load each other, so the
    deepest whole set can lie several codes from the modelled one, outside its window. Each round
    measures the whole circuit at a set and one code either side on every tap, keeps the deepest set
    measured so far, and fits the step of each tap from the same points to propose the next set.
    """
    best = {search.target_hz: (search.codes, 10 ** (-search.notch["depth_db"] / 20)) for search in searches}
    centre = {search.target_hz: search.codes for search in searches
              if search.notch["depth_db"] < REFINE_DB}
    for attempt in range(1, REFINE_ROUNDS + 1):
        active = [search for search in searches if search.target_hz in centre]
        if not active:
            break

        # measure every set one code from each centre, the centre too
        groups, points, stencils = {}, [], {}
        for search in active:
            groups.setdefault(search.range_bit, []).append(search.target_hz)
            stencils[search.target_hz] = _stencil(centre[search.target_hz])
            points += [_point(codes, search.sign, search.range_bit) for codes in stencils[search.target_hz]]
        whole = point_gains(cond, points, groups, f"{name}_refine{attempt}")

        for search in active:
            target_hz = search.target_hz
            measured = {codes: np.array(whole[_label(codes, search.sign, search.range_bit)][target_hz])
                        for codes in stencils[target_hz]}
            ratios = {codes: abs(pair[0]) / abs(pair[1]) for codes, pair in measured.items()}
            deepest = min(ratios, key=ratios.get)
            if ratios[deepest] < best[target_hz][1]:
                best[target_hz] = (deepest, ratios[deepest])
                log(f"  {target_hz / 1e9:g} GHz refine {attempt}: codes {deepest}, "
                    f"depth {-20 * math.log10(ratios[deepest]):.1f} dB")

            # propose the next centre from the fitted steps, unless it was measured already
            proposal = _proposal(centre[target_hz], measured)
            if best[target_hz][1] < 10 ** (-REFINE_DB / 20) or proposal in measured:
                del centre[target_hz]
            else:
                centre[target_hz] = proposal

    # sweep the sets that moved
    moved = {f"{name}_{search.target_hz / 1e6:.0f}_refined": search for search in searches
             if best[search.target_hz][0] != search.codes}
    if not moved:
        return
    checked = responses(cond, {label: (best[search.target_hz][0], search.sign, search.range_bit)
                               for label, search in moved.items()}, f"{name}_refined")
    for label, search in moved.items():
        search.codes = best[search.target_hz][0]
        search.response, search.label = checked[label], label
        search.notch = measure.notch(search.response[0], search.response[1], search.target_hz)
        search.step += 1
        log(f"  {search.target_hz / 1e9:g} GHz refined: codes {search.codes}, notch "
            f"{search.notch['freq_hz'] / 1e9:.4f} GHz, depth {search.notch['depth_db']:.1f} dB")


def _stencil(codes):
    """A code set and the sets one code from it on each tap, within the DAC range."""
    found = [tuple(codes)]
    for tap in (0, 1, 2):
        for step in (-1, 1):
            moved = list(codes)
            moved[tap] += step
            if 0 <= moved[tap] <= FULL:
                found.append(tuple(moved))
    return found


def _proposal(centre, measured):
    """The set within STEP_BOX codes of the centre with the deepest notch in a model linear in the codes,
    whose step for each tap is fitted from the measured stencil."""
    origin = measured[tuple(centre)]
    steps = []
    for tap in range(3):
        below, above = list(centre), list(centre)
        below[tap] -= 1
        above[tap] += 1
        low, high = measured.get(tuple(below)), measured.get(tuple(above))
        if low is not None and high is not None:
            steps.append((high - low) / 2)
        else:
            steps.append(high - origin if high is not None else origin - low)
    boxes = [range(max(0, code - STEP_BOX), min(FULL, code + STEP_BOX) + 1) for code in centre]
    best, chosen = math.inf, tuple(centre)
    for codes in itertools.product(*boxes):
        total = origin + sum(steps[tap] * (codes[tap] - centre[tap]) for tap in range(3))
        figure = abs(total[0]) / abs(total[1])
        if figure < best:
            best, chosen = figure, codes
    return chosen


def _best_codes(windows, gains, base):
    best, chosen = math.inf, None
    for codes in itertools.product(*windows):
        total = base + sum(gains[tap][code] for tap, code in enumerate(codes))
        figure = abs(total[0]) / abs(total[1])
        if figure < best:
            best, chosen = figure, codes
    return chosen
