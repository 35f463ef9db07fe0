"""Strand tap model cards from block runs"""
import dataclasses
import math

import numpy as np

from strand import measure, spice

FIXTURE = spice.ROOT / "benches" / "strand_taps.spice"
FILTER = spice.ROOT / "model" / "strand_model.spice"
FULL = 2 ** spice.BITS - 1
TRICKLE = 0.5
CALIBRATION = (FULL, 16, 3)
HELD = 40
TAPS = (0, 1, 2)
RANGES = (0, 1)
AC_SWEEP = (11, 1e9, 6e9)
DC_STEP = 0.01
DC_SPAN = 0.1
LINE_NODES = ("gp0", "gn0", "gp1", "gn1", "gp2", "gn2", "dp0", "dn0", "dp1", "dn1", "dp2", "dn2")

# kit capacitors of the lines, which the model filter carries itself
LINE_CAPS = {"gate": "17.82u", "drain": "16.58u", "centre": "15.99u"}


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass
class Law:
    """One tap in one range: gain and delay at each calibration code, and the compression limit."""
    gain: dict
    pole: dict
    zero: dict
    limit: float


def x_of(code):
    """Tail current in DAC units, as designed: the binary legs and the trickle."""
    return code + TRICKLE


def _array(values, kind, what):
    try:
        return np.asarray(values, kind)
    except (TypeError, ValueError):
        raise ModelError(f"{what} was given values that are not numbers") from None


def _calibrated(values, what):
    """The values at the calibration codes, finite, or an error that names the missing code."""
    missing = [code for code in CALIBRATION if code not in values]
    if missing:
        raise ModelError(f"{what} has no value at code {missing[0]}")
    found = {code: float(values[code]) for code in CALIBRATION}
    if not all(math.isfinite(value) for value in found.values()):
        raise ModelError(f"{what} has a value that is not finite")
    return found


def _spectrum(frequencies, values, least, what):
    frequencies = _array(frequencies, float, what)
    values = _array(values, complex, what)
    if frequencies.ndim != 1 or frequencies.shape != values.shape or len(frequencies) < least:
        raise ModelError(f"{what} needs {least} or more points of equal length")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise ModelError(f"{what} was given values that are not finite")
    return frequencies, values


def fit_pole_zero(frequencies, values):
    """g0, tau_pole and tau_zero of g0 (1 - s tau_zero) / (1 + s tau_pole), least squares."""
    frequencies, values = _spectrum(frequencies, values, 3, "a pole-zero fit")
    s = 2j * np.pi * frequencies

    # g (1 + s tau_pole) = g0 - s g0 tau_zero, linear in g0, tau_pole and g0 tau_zero
    columns = np.column_stack([np.ones_like(s), -s * values, -s])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([values.real, values.imag])
    (gain, pole, product), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if gain <= 0:
        raise ModelError(f"fitted gain {gain:.4g} S is not positive")
    return gain, pole, product / gain


def fit_knee(gains):
    """The knee k of g = gain x (full + k) / (full (x + k)), from the full code and one lower code."""
    gains = _calibrated(gains, "the gain law")
    if min(gains.values()) <= 0:
        raise ModelError("the gain law has a gain that is not positive")
    full, low = x_of(FULL), x_of(CALIBRATION[1])
    ratio = gains[FULL] / gains[CALIBRATION[1]] * low / full
    if not low / full < ratio < 1:
        raise ModelError(f"gains {gains[FULL]:.4g} S at code {FULL} and {gains[CALIBRATION[1]]:.4g} S at code "
                         f"{CALIBRATION[1]} fit no degenerated pair")
    return (low - ratio * full) / (ratio - 1)


def fit_delay(values):
    """fixed, first and second of tau = fixed + first / x + second / x^2 through the calibration codes."""
    values = _calibrated(values, "the delay law")
    matrix = np.array([[1, 1 / x_of(code), 1 / x_of(code) ** 2] for code in CALIBRATION])
    return tuple(np.linalg.solve(matrix, [values[code] for code in CALIBRATION]))


def fit_limit(volts, amps):
    """Slope g and voltage scale u of g u tanh(v / u) that fit a swept differential transfer.

    The DC slope differs from the RF gain by the devices' self-heating, so the model keeps only the
    scale u from this fit and takes its slope from the AC runs.
    """
    volts, amps = _array(volts, float, "a compression fit"), _array(amps, float, "a compression fit")
    if volts.ndim != 1 or volts.shape != amps.shape or len(volts) < 5 or not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise ModelError("a compression fit needs five or more finite points of equal length")
    if not np.all(np.diff(volts) > 0) or volts[0] >= 0 or volts[-1] <= 0:
        raise ModelError("a compression fit needs a rising sweep through zero")

    # take out the offset at zero input
    amps = amps - np.interp(0.0, volts, amps)

    # search the scale on a log grid, the slope by least squares at each
    def fitted(scale):
        shape = scale * np.tanh(volts / scale)
        slope = float(np.dot(shape, amps) / np.dot(shape, shape))
        return float(np.sum((slope * shape - amps) ** 2)), slope
    span = np.max(np.abs(volts))
    grid = span * np.logspace(-1.5, 3, 451)
    best = grid[np.argmin([fitted(scale)[0] for scale in grid])]
    if best >= grid[-2]:
        raise ModelError("the swept transfer shows no compression to fit")
    if best <= grid[1]:
        raise ModelError("the swept transfer is limited over the whole sweep")
    fine = best * np.linspace(0.97, 1.03, 121)
    best = fine[np.argmin([fitted(scale)[0] for scale in fine])]
    slope = fitted(best)[1]
    if slope <= 0:
        raise ModelError(f"the swept transfer falls with its input (slope {slope:.4g} S)")
    return slope, best


def fit_admittance(frequencies, values):
    """c and k of y = s c + s^2 k, least squares on the imaginary and the real part."""
    frequencies, values = _spectrum(frequencies, values, 2, "an admittance fit")
    omega = 2 * np.pi * frequencies
    capacitance = float(np.dot(omega, values.imag) / np.dot(omega, omega))
    square = -omega ** 2
    return capacitance, float(np.dot(square, values.real) / np.dot(square, square))


def _read_admittances(path):
    data = measure.read_wrdata(path)
    return data["frequency"], {node: -data[f"i(va{node})"] for node in LINE_NODES}, data


def block_lines(cond, settings):
    """The block deck of the taps with their DACs, bias and sign, and its control lines.

    Each setting is (label, codes, range, tap, swept). The tap's gate pair and then its drain pair
    are driven differentially and the AC currents of every line node are written. Where swept is
    set, the tap's gate is also stepped at DC for its compression.
    """
    deck = [f".include \"{cond.header}\"", f".include \"{cond.netlist}\"", f".include \"{FIXTURE}\"",
            f".temp {cond.temp:g}", ".option noopiter",
            "vcc vcc 0 dc {vdd}", "bibias vcc ibias i=100u*(temper+273.15)/300.15"]
    pins = [f"c{tap}_{bit}" for tap in (0, 2, 1) for bit in range(spice.BITS - 1, -1, -1)] + ["s1", "range"]
    deck += [f"v{pin} {pin} 0 dc 0" for pin in pins]
    deck += [f"va{node} a{node} 0 dc 0 ac 0" for node in LINE_NODES]

    # kit line capacitors alone, to take out of the node admittances
    for kind, size in LINE_CAPS.items():
        deck += [f"xline{kind} aline{kind} 0 cap_cmim w={size} l={size}", f"vline{kind} aline{kind} 0 dc 0 ac 1"]
    deck.append("xdut vcc 0 " + " ".join(f"a{node}" for node in LINE_NODES) + " " + " ".join(pins) +
                " ibias strand_taps")

    count, low, high = AC_SWEEP
    currents = " ".join(f"i(va{node})" for node in LINE_NODES) + " " + " ".join(
        f"i(vline{kind})" for kind in LINE_CAPS)
    control = ["set wr_singlescale", "set wr_vecnames"]
    for label, codes, range_bit, tap, swept in settings:
        control += spice.pin_levels(codes, 0, range_bit, cond.vdd)

        # drive the gate pair, then the drain pair
        for side in ("g", "d"):
            (cond.folder / f"{label}_{side}.txt").unlink(missing_ok=True)
            control += [f"alter @va{side}p{tap}[acmag]=0.5", f"alter @va{side}n{tap}[acmag]=0.5",
                        f"alter @va{side}n{tap}[acphase]=180", f"ac lin {count} {low} {high}",
                        f"wrdata {label}_{side}.txt {currents}", "destroy all",
                        f"alter @va{side}p{tap}[acmag]=0", f"alter @va{side}n{tap}[acmag]=0"]

        # step the gate for the transfer
        if swept:
            (cond.folder / f"{label}_dc.txt").unlink(missing_ok=True)
            control += [f"dc v.xdut.vfgp{tap} {-DC_SPAN} {DC_SPAN} {DC_STEP}",
                        f"wrdata {label}_dc.txt i(v.xdut.vfdp{tap}) i(v.xdut.vfdn{tap})", "destroy all"]
    return "* strand taps\n" + "\n".join(deck) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"


def calibration_settings():
    """Each tap at each calibration code with the other taps held at HELD, in both ranges."""
    settings = []
    for range_bit in RANGES:
        for tap in TAPS:
            for code in CALIBRATION:
                codes = [HELD] * 3
                codes[tap] = code
                settings.append((f"r{range_bit}t{tap}c{code}", tuple(codes), range_bit, tap, code == FULL))
    return settings


def block_runs(cond, name="blocks"):
    """Run the blocks at the calibration codes; the laws of every tap by (tap, range), and the
    admittances by (tap, range, code)."""
    settings = calibration_settings()
    spice.run(cond, name, block_lines(cond, settings))

    laws, admittances = {}, {}
    for label, codes, range_bit, tap, swept in settings:
        code = codes[tap]
        frequencies, gate, data = _read_admittances(cond.folder / f"{label}_g.txt")
        _, drain, drain_data = _read_admittances(cond.folder / f"{label}_d.txt")
        gain, pole, zero = fit_pole_zero(frequencies, gate[f"dn{tap}"] - gate[f"dp{tap}"])
        law = laws.setdefault((tap, range_bit), Law({}, {}, {}, math.nan))
        law.gain[code], law.pole[code], law.zero[code] = gain, pole, zero

        # node admittances less the kit line capacitor
        line_gate = -data["i(vlinegate)"]
        line_drain = -drain_data["i(vlinecentre)" if tap == 1 else "i(vlinedrain)"]
        inward = gate[f"gp{tap}"] - gate[f"gn{tap}"] - line_gate
        outward = drain[f"dp{tap}"] - drain[f"dn{tap}"] - line_drain
        admittances[tap, range_bit, code] = (*fit_admittance(frequencies, inward),
                                             *fit_admittance(frequencies, outward))

        # compression from the DC transfer at full code
        if swept:
            data = measure.read_wrdata(cond.folder / f"{label}_dc.txt")
            volts = data[next(iter(data))]
            amps = data[f"i(v.xdut.vfdp{tap})"] - data[f"i(v.xdut.vfdn{tap})"]
            law.limit = fit_limit(volts, amps)[1] * gain
    return laws, admittances


def cards(laws, admittances):
    """The .model cards of the three taps."""
    lines = []
    for tap in TAPS:
        values = {"steered": 1 if tap == 1 else 0, "trickle": TRICKLE}
        for range_bit, word in zip(RANGES, ("low", "high")):
            law = laws.get((tap, range_bit))
            if law is None:
                raise ModelError(f"tap {tap} has no law in range {range_bit}")
            if not (math.isfinite(law.limit) and law.limit > 0):
                raise ModelError(f"tap {tap} in range {range_bit} has no compression limit")
            values[f"gain_{word}"] = law.gain[FULL]
            values[f"knee_{word}"] = fit_knee(law.gain)
            values[f"limit_{word}"] = law.limit
            for kind in ("pole", "zero"):
                fixed, first, second = fit_delay(getattr(law, kind))
                values[f"{kind}_{word}_fixed"] = fixed
                values[f"{kind}_{word}_first"] = first
                values[f"{kind}_{word}_second"] = second

        # admittances of the low range, the output capacitance linear in x
        for code in (FULL, CALIBRATION[1]):
            if (tap, 0, code) not in admittances:
                raise ModelError(f"tap {tap} has no admittances at code {code}")
        cin, kin, cout_full, kout = admittances[tap, 0, FULL]
        cout_low = admittances[tap, 0, CALIBRATION[1]][2]
        values.update(cin=cin, kin=kin, cout_full=cout_full, kout=kout,
                      cout_slope=(cout_low - cout_full) * x_of(FULL) / (x_of(FULL) - x_of(CALIBRATION[1])))
        body = " ".join(f"{key}={value:.6g}" for key, value in values.items())
        lines.append(f".model strand_tap{tap} strand_tap {body}")
    return "\n".join(lines) + "\n"


def condition(cond, cards_path):
    """The condition that simulates the model filter in place of the transistors."""
    return dataclasses.replace(cond, top="strand_model", includes=(FILTER, cards_path))
