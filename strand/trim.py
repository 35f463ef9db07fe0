"""Strand per-part trim"""
import dataclasses
import itertools
import math
from pathlib import Path

import numpy as np

from strand import measure, spice

FULL = 2 ** spice.BITS - 1
COARSE = (8, 16, 24, 32, 48, FULL)
WINDOW = 3
REFERENCE_HZ = 4e9
RANGES_HZ = ((2.2e9, 2.6e9), (5.0e9, 5.9e9))
REACH_HZ = (2.2e9, 5.9e9)
RASTER_HZ = 5e6
# A range whose centre weight needs more than this share of its full scale leaves the trim no room
# for the codes either side, so the other range is taken where it reaches the target as well.
WEIGHT_ROOM = 0.9
CORRECT_HZ = 10e6
REFINE_DB = 40.0
REFINE_ROUNDS = 3
STEP_BOX = 4
SWEEP = (1.8e9, 6.5e9, 941)
BAND_EDGES_HZ = (3.1e9, 6e9)
GRID_POINTS = 401
LONE_STEP_HZ = 1000000
OFF = (0, 0, 0)
# Through setting: the outer taps at code 0 leave the centre tap alone, a delay, and the low range
# gives it the larger current. Where the line's loss and the taps' roll-off tilt the band, equal outer
# codes against the centre tap's sign lift the top of the band, since |H| = a1 - 2 a0 cos(wt).
THROUGH = ((0, FULL, 0), 1, 0)
THROUGH_PROBE = 16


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
    cancel_db: float = None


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
    magnitudes: list = None

    def window_points(self):
        return {(tap, code): _point(_alone(tap, code), self.sign if tap == 1 else 0, self.range_bit)
                for tap, window in enumerate(self.windows) for code in window}

    def in_band(self):
        return in_band(self.target_hz)

    def magnitude(self, tap, code):
        """The magnitude of one tap alone at the target, interpolated over the codes measured."""
        known = sorted(self.magnitudes[tap].items())
        return float(np.interp(code, [at for at, _ in known], [value for _, value in known]))

    def figure(self, codes, pair):
        """The residual that the search minimises: abs(H) at the target over abs(H) at 4 GHz for a target
        of the specification's ranges, and over the sum of the taps' magnitudes inside the passband."""
        if not self.in_band():
            return abs(pair[0]) / abs(pair[1])
        return abs(pair[0]) / sum(self.magnitude(tap, code) for tap, code in enumerate(codes))

    def depth_name(self):
        return "modelled cancellation depth" if self.in_band() else "depth"

    def depth_db(self):
        """The depth that the refinement judges: against 4 GHz, or the cancellation depth in the passband."""
        if not self.in_band():
            return self.notch["depth_db"]
        frequencies, gain, _ = self.response
        residual = abs(measure.interpolate(frequencies, gain / 2, self.target_hz))
        total = sum(self.magnitude(tap, code) for tap, code in enumerate(self.codes))
        return 20 * math.log10(total / max(residual, 1e-30))


def check_target(target_hz):
    """Refuse a target outside the reach of the notch or off its raster."""
    low, high = REACH_HZ
    if not low - 1.0 <= target_hz <= high + 1.0:
        raise TrimError(f"target {target_hz / 1e9:g} GHz is outside the notch reach "
                        f"({low / 1e9:g} to {high / 1e9:g} GHz)")
    steps = target_hz / RASTER_HZ
    if abs(steps - round(steps)) * RASTER_HZ > 1.0:
        raise TrimError(f"target {target_hz / 1e9:.10g} GHz is off the {RASTER_HZ / 1e6:g} MHz raster")


def range_of(target_hz):
    """The range pin of a target in one of the specification's ranges, or None for a target inside the
    passband, whose range the trim chooses from the weights it needs."""
    check_target(target_hz)
    for range_bit, (low, high) in enumerate(RANGES_HZ):
        if low - 1.0 <= target_hz <= high + 1.0:
            return range_bit
    return None


def in_band(target_hz):
    return range_of(target_hz) is None


def ac_grid(frequencies):
    """The lin AC sweep of fewest points that holds every frequency, taken to the whole hertz."""
    shown = ", ".join(f"{frequency / 1e9:.10g}" for frequency in sorted(set(frequencies)))
    if not all(math.isfinite(frequency) and abs(frequency - round(frequency)) < 1e-3 for frequency in frequencies):
        raise TrimError(f"frequencies {shown} GHz fit no AC grid, since they are not whole hertz")
    hertz = sorted({round(frequency) for frequency in frequencies})
    if not hertz:
        raise TrimError("no frequencies given, so they fit no AC grid")
    if len(hertz) == 1:
        return Grid(3, float(hertz[0] - LONE_STEP_HZ), float(hertz[0] + LONE_STEP_HZ))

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


@dataclasses.dataclass
class Through:
    codes: tuple
    sign: int
    range_bit: int
    ripple_db: float
    gain_4ghz_db: float
    s11_db: float
    alone_ripple_db: float
    response: tuple
    response_file: str


def through(cond, name="through", log=print):
    """The through setting with the flattest passband: the centre tap at full code, alone or with equal
    outer codes against it.

    Two sweeps, at outer codes 0 and THROUGH_PROBE, give the outer taps' share, which is linear in the
    code, so the ripple of every outer code follows from them; a third sweep checks the chosen code
    unless it was one of the two.
    """
    codes, sign, range_bit = THROUGH
    probes = {f"{name}_{outer}": ((outer, codes[1], outer), sign, range_bit) for outer in (0, THROUGH_PROBE)}
    found = responses(cond, probes, name)
    frequencies, alone, _ = found[f"{name}_0"]
    step = (found[f"{name}_{THROUGH_PROBE}"][1] - alone) / THROUGH_PROBE
    predicted = {outer: measure.ripple_db(frequencies, alone + outer * step, *BAND_EDGES_HZ)
                 for outer in range(FULL + 1)}
    outer = min(predicted, key=predicted.get)
    log(f"  through: ripple {predicted[0]:.2f} dB alone, {predicted[outer]:.2f} dB modelled at outer code {outer}")

    # sweep the chosen code unless a probe holds it
    label = f"{name}_{outer}"
    setting = ((outer, codes[1], outer), sign, range_bit)
    if label not in found:
        found.update(responses(cond, {label: setting}, f"{name}_chosen"))
    frequencies, gain, gamma = found[label]
    ripple = measure.ripple_db(frequencies, gain, *BAND_EDGES_HZ)
    log(f"  through: outer code {outer}, ripple {ripple:.2f} dB")
    return Through(*setting, ripple, 20 * math.log10(abs(measure.interpolate(frequencies, gain, REFERENCE_HZ))),
                   measure.worst_s11_db(frequencies, gamma), predicted[0], found[label], f"{label}.txt")


def width(cond, result):
    """The in-band notch's width at 10 dB under its shoulders, or the reason it has none, from the
    sweep that a trim left in the run folder."""
    data = measure.read_wrdata(Path(cond.folder) / result.response_file)
    try:
        return measure.notch_width(data["frequency"], data["gain"], result.notch["freq_hz"]), ""
    except measure.MeasureError as error:
        return None, str(error)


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
    fixed = {target_hz: range_of(target_hz) for target_hz in targets}
    candidates = {target_hz: (range_bit,) if range_bit is not None else tuple(range(len(RANGES_HZ)))
                  for target_hz, range_bit in fixed.items()}
    measured = {}
    for target_hz, range_bits in candidates.items():
        for range_bit in range_bits:
            measured.setdefault(range_bit, []).append(target_hz)

    # measure each tap alone on the coarse codes
    points = []
    for range_bit in measured:
        points.append(_point(OFF, 0, range_bit))
        points += [_point(_alone(tap, code), 0, range_bit) for tap in (0, 1, 2) for code in COARSE]
    coarse = point_gains(cond, points, measured, f"{name}_coarse")

    searches = {}
    for target_hz, range_bits in candidates.items():
        # solve the notch equation for real weights in each range that may hold the target
        solved, refusal = {}, None
        for range_bit in range_bits:
            alone = {(tap, code): coarse[_label(_alone(tap, code), 0, range_bit)][target_hz][0]
                     for tap in (0, 1, 2) for code in COARSE}
            base = coarse[_label(OFF, 0, range_bit)][target_hz][0]
            full = [alone[tap, FULL] - base for tap in (0, 1, 2)]
            try:
                solved[range_bit] = (_solve_weights(target_hz, base, full), alone, base, full)
            except TrimError as error:
                refusal = error
        if not solved:
            raise refusal
        range_bit = _choose_range({bit: found[0] for bit, found in solved.items()})
        (scale, weight1, weight2), alone, base, full = solved[range_bit]
        weights = (scale, abs(weight1), weight2)
        sign = int(weight1 < 0)

        # map weights to codes through the measured curves
        centres = []
        for tap in (0, 1, 2):
            curve = {code: ((alone[tap, code] - base) / full[tap]).real for code in COARSE}
            centres.append(_fraction_to_code(target_hz, tap, weights[tap], curve))
        log(f"  {target_hz / 1e9:g} GHz: range {range_bit}, weights {scale:.3f} {weight1:+.3f} {weight2:.3f}, "
            f"first codes {' '.join(f'{code:.1f}' for code in centres)}")

        windows = []
        for centre in centres:
            low = max(0, min(FULL - 2 * WINDOW, round(centre) - WINDOW))
            windows.append(range(low, low + 2 * WINDOW + 1))
        search = _Search(target_hz, range_bit, sign, windows)
        search.magnitudes = [{0: abs(base), **{code: abs(alone[tap, code]) for code in COARSE}} for tap in (0, 1, 2)]
        searches[target_hz] = search

    # measure the codes around every estimate
    groups, points = {}, []
    for search in searches.values():
        groups.setdefault(search.range_bit, []).append(search.target_hz)
        points.append(_point(OFF, 0, search.range_bit))
        points += search.window_points().values()
    near = point_gains(cond, points, groups, f"{name}_near")
    for search in searches.values():
        search.base = np.array(near[_label(OFF, 0, search.range_bit)][search.target_hz])
        window = {key: np.array(near[label][search.target_hz]) - search.base
                  for key, (label, *_) in search.window_points().items()}
        search.gains = [{code: window[tap, code] for code in search.windows[tap]} for tap in (0, 1, 2)]
        for (tap, code), gain in window.items():
            search.magnitudes[tap][code] = abs(gain[0] + search.base[0])

    # choose the code sets with the deepest modelled notch, then check them whole
    pending = list(searches.values())
    for step in (1, 2):
        for search in pending:
            search.codes = _best_codes(search.windows, search.gains, search.base + search.error, search.figure)
        settings = {f"{name}_{search.target_hz / 1e6:.0f}_check{step}": (search.codes, search.sign, search.range_bit)
                    for search in pending}
        checked = responses(cond, settings, f"{name}_check{step}")

        missed = []
        for search, (label, (frequencies, gain, gamma)) in zip(pending, checked.items()):
            target_hz = search.target_hz
            search.step, search.response, search.label = step, (frequencies, gain, gamma), label
            search.notch = measure.notch(frequencies, gain, target_hz)
            log(f"  {target_hz / 1e9:g} GHz step {step}: codes {search.codes} sign {search.sign}, notch "
                f"{search.notch['freq_hz'] / 1e9:.4f} GHz, {search.depth_name()} {search.depth_db():.1f} dB")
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
    cancelled = _cancellation(cond, [search for search in searches.values() if search.in_band()], name, log)

    results = {}
    for target_hz, search in searches.items():
        frequencies, gain, gamma = search.response
        s11 = measure.worst_s11_db(frequencies, gamma)
        edges = {edge: 20 * math.log10(abs(measure.interpolate(frequencies, gain, edge))) for edge in BAND_EDGES_HZ}
        results[target_hz] = Trim(target_hz, search.codes, search.sign, search.range_bit, search.notch, s11,
                                  search.step, edges, f"{search.label}.txt", cancelled.get(target_hz))
    return results


def _cancellation(cond, searches, name, log):
    """The cancellation depth of each notch inside the passband at its final codes, as {target: dB}: the
    sum of the three taps' magnitudes at the target, each alone at its code, over abs(H) there.

    abs(H) comes from the final sweep, whose 5 MHz grid holds every target of the raster, and each tap
    alone from the code windows, run at the final sign; a code outside its window is measured, all such
    codes in one run.
    """
    wanted = {}
    for search in searches:
        for tap, code in enumerate(search.codes):
            if code not in search.windows[tap]:
                wanted[search.target_hz, tap] = _point(_alone(tap, code), search.sign if tap == 1 else 0,
                                                       search.range_bit)
    measured = {}
    if wanted:
        groups = {}
        for (target_hz, _), (*_, range_bit) in wanted.items():
            groups.setdefault(range_bit, []).append(target_hz)
        gains = point_gains(cond, list(wanted.values()), groups, f"{name}_cancellation")
        measured = {key: abs(gains[point[0]][key[0]][0]) for key, point in wanted.items()}

    found = {}
    for search in searches:
        frequencies, gain, _ = search.response
        whole = abs(measure.interpolate(frequencies, gain / 2, search.target_hz))
        if whole == 0.0:
            raise TrimError(f"target {search.target_hz / 1e9:g} GHz: exact zero, cancellation depth undefined")
        taps = sum(measured[search.target_hz, tap] if (search.target_hz, tap) in measured
                   else abs(search.gains[tap][code][0] + search.base[0]) for tap, code in enumerate(search.codes))
        found[search.target_hz] = 20 * math.log10(taps / whole)
        log(f"  {search.target_hz / 1e9:g} GHz: cancellation depth {found[search.target_hz]:.1f} dB")
    return found


def _refine(cond, searches, name, log):
    """Move each shallow notch to a deeper code set found on the whole circuit, then sweep the sets that moved.

    The code windows add up the taps measured alone, which misses how the taps load each other, so the
    deepest whole set can lie several codes from the modelled one, outside its window. Each round
    measures the whole circuit at a set and one code either side on every tap, keeps the deepest set
    measured so far, and fits the step of each tap from the same points to propose the next set.
    """
    best = {search.target_hz: (search.codes, 10 ** (-search.depth_db() / 20)) for search in searches}
    centre = {search.target_hz: search.codes for search in searches
              if search.depth_db() < REFINE_DB}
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
            ratios = {codes: search.figure(codes, pair) for codes, pair in measured.items()}
            deepest = min(ratios, key=ratios.get)
            if ratios[deepest] < best[target_hz][1]:
                best[target_hz] = (deepest, ratios[deepest])
                log(f"  {target_hz / 1e9:g} GHz refine {attempt}: codes {deepest}, "
                    f"{search.depth_name()} {-20 * math.log10(ratios[deepest]):.1f} dB")

            # propose the next centre from the fitted steps, unless it was measured already
            proposal = _proposal(centre[target_hz], measured, search.figure)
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
            f"{search.notch['freq_hz'] / 1e9:.4f} GHz, {search.depth_name()} {search.depth_db():.1f} dB")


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


def _proposal(centre, measured, figure=None):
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
    figure = figure or _ratio
    boxes = [range(max(0, code - STEP_BOX), min(FULL, code + STEP_BOX) + 1) for code in centre]
    best, chosen = math.inf, tuple(centre)
    for codes in itertools.product(*boxes):
        total = origin + sum(steps[tap] * (codes[tap] - centre[tap]) for tap in range(3))
        value = figure(codes, total)
        if value < best:
            best, chosen = value, codes
    return chosen


def _ratio(codes, pair):
    return abs(pair[0]) / abs(pair[1])


def _best_codes(windows, gains, base, figure=None):
    figure = figure or _ratio
    best, chosen = math.inf, None
    for codes in itertools.product(*windows):
        total = base + sum(gains[tap][code] for tap, code in enumerate(codes))
        value = figure(codes, total)
        if value < best:
            best, chosen = value, codes
    return chosen


def _choose_range(solved):
    """The range whose weights put the outer taps highest, then the one whose centre weight fills the
    most of its full scale with room to spare, from {range: (scale, weight1, weight2)}."""
    return max(solved, key=lambda bit: (round(solved[bit][0], 6), abs(solved[bit][1]) <= WEIGHT_ROOM,
                                        abs(solved[bit][1]) if abs(solved[bit][1]) <= WEIGHT_ROOM
                                        else -abs(solved[bit][1])))
