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
# the outer DACs feed bit 5 to half a of the pair and the other bits to half b
HALVED = (0, 2)
TOP_LEG = 2 ** (spice.BITS - 1)
RANGES = (0, 1)
AC_SWEEP = (11, 1e9, 6e9)
TONE_HZ = 2.4e9
TONE_LEVELS = (0.005, 0.05)
# 104 steps a period of the tone: against 2 ps, the fitted limits moved by less
# than 0.07% at tt and the block runs took 106 s against 151 s
TONE_STEP = 4e-12
TONE_STOP = 1.25e-9
TONE_FIT = 0.42e-9
LINE_NODES = ("gp0", "gn0", "gp1", "gn1", "gp2", "gn2", "dp0", "dn0", "dp1", "dn1", "dp2", "dn2")

# kit capacitors of the lines, which the model filter carries itself
LINE_CAPS = {"gate": "17.82u", "drain": "16.58u", "centre": "15.99u"}


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass
class Law:
    """One tap in one range: gain and delay at each calibration code, and the compression limit of
    the whole tap at full code."""
    gain: dict
    pole: dict
    zero: dict
    limit: float


def x_of(code):
    """Tail current in DAC units, as designed: the binary legs and the trickle."""
    return code + TRICKLE


def halves_of(code, halves=False):
    """Tail current in DAC units of each half of the pair, bit 5 on half a and the other bits on half b,
    each with half the trickle, or of the whole pair alone."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= FULL:
        raise ModelError(f"{code!r} is no code from 0 to {FULL}")
    if not halves:
        return (x_of(code),)
    return ((code & TOP_LEG) + TRICKLE / 2, (code & (TOP_LEG - 1)) + TRICKLE / 2)


def full_of(halves=False):
    """Full x of one half, or of the whole pair."""
    return x_of(FULL) / 2 if halves else x_of(FULL)


def pair_gain(x, gain, knee, full):
    """g = gain x (full + knee) / (full (x + knee)) of a degenerated pair at x units."""
    return gain * x * (full + knee) / (full * (x + knee))


def tap_gain(code, gain, knee, halves=False):
    """Transconductance of the tap at a code, the sum over its halves."""
    return sum(pair_gain(x, gain, knee, full_of(halves)) for x in halves_of(code, halves))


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
    try:
        found = {code: float(values[code]) for code in CALIBRATION}
    except (TypeError, ValueError):
        raise ModelError(f"{what} was given values that are not numbers") from None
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


def fit_knee(gains, halves=False):
    """The knee of the pair law, or of the half law, from the full code and one lower code."""
    gains = _calibrated(gains, "the gain law")
    if min(gains.values()) <= 0:
        raise ModelError("the gain law has a gain that is not positive")
    ratio = gains[FULL] / gains[CALIBRATION[1]]

    def law_ratio(knee):
        return tap_gain(FULL, 1.0, knee, halves) / tap_gain(CALIBRATION[1], 1.0, knee, halves)

    # bisect on the log of the knee, since the ratio rises with it
    low, high = math.log(1e-6), math.log(1e9)
    if not law_ratio(math.exp(low)) < ratio < law_ratio(math.exp(high)):
        raise ModelError(f"gains {gains[FULL]:.4g} S at code {FULL} and {gains[CALIBRATION[1]]:.4g} S at code "
                         f"{CALIBRATION[1]} fit no degenerated {'half pairs' if halves else 'pair'}")
    for _ in range(100):
        middle = (low + high) / 2
        if law_ratio(math.exp(middle)) < ratio:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def fit_gain_law(gains, halves=False):
    """gain and knee of the pair law, or of the half law, whose gain is that at the half's own full x."""
    knee = fit_knee(gains, halves)
    return gains[FULL] / tap_gain(FULL, 1.0, knee, halves), knee


def fit_delay(values):
    """fixed, first and second of tau = fixed + first / x + second / x^2 through the calibration codes.

    x is the whole tap's, also where the pair is in halves, since their sum sets the delay.
    """
    values = _calibrated(values, "the delay law")
    matrix = np.array([[1, 1 / x_of(code), 1 / x_of(code) ** 2] for code in CALIBRATION])
    return tuple(np.linalg.solve(matrix, [values[code] for code in CALIBRATION]))


def tanh_fundamental(amplitude, scale):
    """Fundamental of scale tanh(amplitude sin(theta) / scale) over amplitude."""
    theta = (np.arange(256) + 0.5) * np.pi / 256
    return float(2 * np.mean(scale * np.tanh(amplitude * np.sin(theta) / scale) * np.sin(theta)) / amplitude)


def fit_scale(amplitude, ratio):
    """The voltage scale u of u tanh(v / u) whose fundamental at a sine of this amplitude falls to ratio
    of its small-signal value."""
    try:
        amplitude, ratio = float(amplitude), float(ratio)
    except (TypeError, ValueError):
        raise ModelError("a compression fit was given values that are not numbers") from None
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise ModelError(f"a compression fit needs a positive amplitude, not {amplitude}")
    if not (math.isfinite(ratio) and 0.5 < ratio < 0.9999):
        raise ModelError(f"a fundamental ratio of {ratio} shows no compression that a tanh can fit")

    # bisect on the log of the scale, since the ratio rises with it
    low, high = math.log(amplitude / 10), math.log(amplitude * 1e3)
    for _ in range(80):
        middle = (low + high) / 2
        if tanh_fundamental(amplitude, math.exp(middle)) < ratio:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def fit_capacitance(frequencies, values):
    """c of y = s c, least squares on the imaginary part.

    The real part, the follower's negative input conductance of about -40 uS at 5 GHz, is left out.
    Kept as s^2 k it moved no notch by more than 0.6 MHz and gave an unbounded negative conductance
    in transient runs.
    """
    frequencies, values = _spectrum(frequencies, values, 2, "a capacitance fit")
    omega = 2 * np.pi * frequencies
    return float(np.dot(omega, values.imag) / np.dot(omega, omega))


def _read_admittances(path):
    data = measure.read_wrdata(path)
    return data["frequency"], {node: -data[f"i(va{node})"] for node in LINE_NODES}, data


def _block_deck(cond):
    """The includes, supply, bias current and code pins of a block deck, and the pin names."""
    deck = [f".include \"{cond.header}\"", f".include \"{cond.netlist}\"", f".include \"{FIXTURE}\"",
            f".temp {cond.temp:g}", spice.OPERATING,
            "vcc vcc 0 dc {vdd}", "bibias vcc ibias i=100u*(temper+273.15)/300.15"]
    pins = [f"c{tap}_{bit}" for tap in (0, 2, 1) for bit in range(spice.BITS - 1, -1, -1)] + ["s1", "range"]
    return deck + [f"v{pin} {pin} 0 dc 0" for pin in pins], pins


def block_lines(cond, settings):
    """The block deck of the taps with their DACs, bias and sign, and its control lines.

    Each setting is (label, codes, range, tap, swept). The tap's gate pair and then its drain pair
    are driven differentially and the AC currents of every line node are written. Where swept is
    set, the line levels of the operating point are printed for the tone runs.
    """
    deck, pins = _block_deck(cond)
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

        # print the line levels for the tone runs
        if swept:
            control += ["op"] + [f"echo level {label} {node} $&v(xdut.{node})" for node in LINE_NODES]
            control.append("destroy all")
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


def tone_lines(cond, settings, levels):
    """The deck of the blocks alone with every line node held by a source at its operating level,
    and a tone on the gate pair of each swept setting's tap at each of TONE_LEVELS."""
    deck, pins = _block_deck(cond)
    deck += [f"vl{node} {node} 0 dc 0 sin(0 0 {TONE_HZ:g})" for node in LINE_NODES]
    deck.append("xblocks " + " ".join(LINE_NODES) + " " + " ".join(pins) + " ibias vgl vcc 0 strand_blocks")

    control = ["set wr_singlescale", "set wr_vecnames"]
    for label, codes, range_bit, tap, swept in settings:
        if not swept:
            continue
        control += spice.pin_levels(codes, 0, range_bit, cond.vdd)
        for level in TONE_LEVELS:
            name = f"{label}_tone{level * 1e3:g}"
            (cond.folder / f"{name}.txt").unlink(missing_ok=True)
            for node in LINE_NODES:
                swing = {f"gp{tap}": level / 2, f"gn{tap}": -level / 2}.get(node, 0)
                control += [f"alter vl{node} dc={levels[label][node]}",
                            f"alter @vl{node}[sin] = [ {levels[label][node]} {swing:g} {TONE_HZ:g} ]"]
            control += [f"tran {TONE_STEP:g} {TONE_STOP:g} 0 {TONE_STEP:g}",
                        f"wrdata {name}.txt i(vldp{tap}) i(vldn{tap}) v(gp{tap}) v(gn{tap})", "destroy all"]
    return "* strand blocks under a tone\n" + "\n".join(deck) + "\n.control\n" + "\n".join(control) + \
        "\n.endc\n.end\n"


def _levels(log, settings):
    """Line levels printed as 'level LABEL NODE VALUE', for every swept setting and line node."""
    levels = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["level"]:
            try:
                levels.setdefault(words[1], {})[words[2]] = float(words[3])
            except (IndexError, ValueError):
                raise ModelError(f"cannot read the line '{line.strip()}'") from None
    for label, *_, swept in settings:
        if swept and set(levels.get(label, {})) != set(LINE_NODES):
            raise ModelError(f"no line levels printed for {label}")
    return levels


def _tone_gain(path, tap):
    """Fundamental of the tap's differential drain current over that of its gate voltage."""
    data = measure.read_wrdata(path)
    current = data[f"i(vldn{tap})"] - data[f"i(vldp{tap})"]
    voltage = data[f"v(gp{tap})"] - data[f"v(gn{tap})"]
    fits = [measure.sine_fit(data["time"], wave, TONE_HZ, TONE_FIT, TONE_STOP) for wave in (current, voltage)]
    return fits[0]["amplitude"] / fits[1]["amplitude"]


def block_runs(cond, name="blocks"):
    """Run the blocks at the calibration codes; the laws of every tap by (tap, range), and the
    admittances by (tap, range, code)."""
    settings = calibration_settings()
    log = spice.run(cond, name, block_lines(cond, settings))
    levels = _levels(log, settings)

    # drive each tap at full code with a small and the specification's tone
    spice.run(cond, f"{name}_tone", tone_lines(cond, settings, levels))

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
        admittances[tap, range_bit, code] = (fit_capacitance(frequencies, inward),
                                             fit_capacitance(frequencies, outward))

        # compression from the fundamental under the tone against the small tone
        if swept:
            small, large = (_tone_gain(cond.folder / f"{label}_tone{level * 1e3:g}.txt", tap)
                            for level in TONE_LEVELS)
            law.limit = fit_scale(TONE_LEVELS[1], large / small) * gain
    return laws, admittances


def cards(laws, admittances):
    """The .model cards of the three taps."""
    lines = []
    for tap in TAPS:
        halves = tap in HALVED
        values = {"steered": 1 if tap == 1 else 0, "halves": int(halves), "trickle": TRICKLE}
        for range_bit, word in zip(RANGES, ("low", "high")):
            law = laws.get((tap, range_bit))
            if law is None:
                raise ModelError(f"tap {tap} has no law in range {range_bit}")
            if not (math.isfinite(law.limit) and law.limit > 0):
                raise ModelError(f"tap {tap} in range {range_bit} has no compression limit")
            gain, knee = fit_gain_law(law.gain, halves)

            # give each half the tanh scale that the whole tap showed at full code
            values[f"gain_{word}"] = gain
            values[f"knee_{word}"] = knee
            values[f"limit_{word}"] = law.limit * gain / law.gain[FULL]
            for kind in ("pole", "zero"):
                fixed, first, second = fit_delay(getattr(law, kind))
                values[f"{kind}_{word}_fixed"] = fixed
                values[f"{kind}_{word}_first"] = first
                values[f"{kind}_{word}_second"] = second

        # admittances of the low range, the output capacitance linear in x
        for code in (FULL, CALIBRATION[1]):
            if (tap, 0, code) not in admittances:
                raise ModelError(f"tap {tap} has no admittances at code {code}")
        cin, cout_full = admittances[tap, 0, FULL]
        cout_low = admittances[tap, 0, CALIBRATION[1]][1]
        values.update(cin=cin, cout_full=cout_full,
                      cout_slope=(cout_low - cout_full) * x_of(FULL) / (x_of(FULL) - x_of(CALIBRATION[1])))
        body = " ".join(f"{key}={value:.6g}" for key, value in values.items())
        lines.append(f".model strand_tap{tap} strand_tap {body}")
    return "\n".join(lines) + "\n"


def condition(cond, cards_path):
    """The condition that simulates the model filter in place of the transistors."""
    return dataclasses.replace(cond, top="strand_model", includes=(FILTER, cards_path))


def fitted(cond, log=print):
    """Fit the tap cards from the block runs at this condition, write them into its folder, and return
    the condition that simulates the model filter with them."""
    laws, admittances = block_runs(cond)
    for (tap, range_bit), law in sorted(laws.items()):
        log(f"  tap {tap} range {range_bit}: " +
            ", ".join(f"code {code} {law.gain[code] * 1e3:.3f} mS" for code in CALIBRATION) +
            f", limit {law.limit * 1e3:.3f} mA")
    path = cond.folder / "strand_tap_cards.spice"
    path.write_text(cards(laws, admittances))
    log(f"  wrote {path}")
    return condition(cond, path)

