"""Strand model checks."""

import math
import re

import numpy as np
import pytest

from strand import model, netlist
from strand.model import CALIBRATION, FULL, HELD, RANGES, TAPS, Law, ModelError, x_of

AC_GRID = np.linspace(*model.AC_SWEEP[1:], model.AC_SWEEP[0])
LOW = CALIBRATION[1]


def near(value, rel=1e-9):
    # Compare relative only, because the default absolute 1e-12 of approx would pass any ps or fF value
    return pytest.approx(value, rel=rel, abs=0)


# Tail current

@pytest.mark.parametrize("code, x", [(0, 0.5), (3, 3.5), (16, 16.5), (63, 63.5)])
def test_x_of_adds_trickle(code, x):
    assert x_of(code) == x


@pytest.mark.parametrize("code, halves", [
    (0, (0.25, 0.25)), (3, (0.25, 3.25)), (16, (0.25, 16.25)), (31, (0.25, 31.25)),
    (32, (32.25, 0.25)), (40, (32.25, 8.25)), (63, (32.25, 31.25))])
def test_halves_of_puts_bit_5_on_half_a(code, halves):
    assert model.halves_of(code, halves=True) == halves
    assert model.halves_of(code) == (x_of(code),)


@pytest.mark.parametrize("code", [-1, 64, 3.5, "16", None, True])
def test_halves_of_rejects_what_is_no_code(code):
    with pytest.raises(ModelError, match="no code"):
        model.halves_of(code, halves=True)


# Calibration settings

def test_calibration_settings_cover_every_tap_code_and_range():
    settings = model.calibration_settings()
    assert len(settings) == len(RANGES) * len(TAPS) * len(CALIBRATION)
    assert len({label for label, *_ in settings}) == len(settings)
    assert {(range_bit, tap, codes[tap]) for _, codes, range_bit, tap, _ in settings} == {
        (range_bit, tap, code) for range_bit in RANGES for tap in TAPS for code in CALIBRATION}

    # Check the held taps, the labels and the swept runs
    for label, codes, range_bit, tap, swept in settings:
        assert label == f"r{range_bit}t{tap}c{codes[tap]}"
        assert [code for index, code in enumerate(codes) if index != tap] == [HELD, HELD]
        assert swept == (codes[tap] == FULL)


# Pole-zero fit

G0 = 43.7e-3
TAU_POLE = 4.2e-12
TAU_ZERO = 2.5e-12


def pole_zero(frequencies, gain=G0, pole=TAU_POLE, zero=TAU_ZERO):
    s = 2j * np.pi * np.asarray(frequencies)
    return gain * (1 - s * zero) / (1 + s * pole)


@pytest.mark.parametrize("pole, zero", [(TAU_POLE, TAU_ZERO), (TAU_ZERO, TAU_POLE)])
def test_fit_pole_zero_recovers_known_terms(pole, zero):
    gain, fitted_pole, fitted_zero = model.fit_pole_zero(AC_GRID, pole_zero(AC_GRID, pole=pole, zero=zero))
    assert gain == near(G0, 1e-3)
    assert fitted_pole == near(pole, 1e-3)
    assert fitted_zero == near(zero, 1e-3)


def nan_at(values, index):
    values = np.array(values)
    values[index] = np.nan
    return values


@pytest.mark.parametrize("frequencies, values", [
    (AC_GRID, -pole_zero(AC_GRID)),
    (AC_GRID, nan_at(pole_zero(AC_GRID), 4)),
    (nan_at(AC_GRID, 4), pole_zero(AC_GRID)),
    (AC_GRID, pole_zero(AC_GRID)[:-1]),
    (AC_GRID[:2], pole_zero(AC_GRID[:2])),
    ([], []),
    (None, None),
])
def test_fit_pole_zero_rejects_bad_input(frequencies, values):
    with pytest.raises(ModelError):
        model.fit_pole_zero(frequencies, values)


# Degeneration knee

def degenerated(gain, knee):
    full = x_of(FULL)
    return {code: gain * x_of(code) * (full + knee) / (full * (x_of(code) + knee))
            for code in CALIBRATION}


@pytest.mark.parametrize("knee", [2.0, 12.0, 150.0])
def test_fit_knee_recovers_known_knee(knee):
    assert model.fit_knee(degenerated(0.05, knee)) == near(knee)


def test_fit_knee_rejects_gain_rising_faster_than_current():
    with pytest.raises(ModelError, match="fit no degenerated pair"):
        model.fit_knee({code: 1e-4 * x_of(code) ** 1.5 for code in CALIBRATION})


def test_fit_knee_rejects_gain_falling_with_code():
    gains = degenerated(0.05, 12.0)
    gains[FULL], gains[LOW] = gains[LOW], gains[FULL]
    with pytest.raises(ModelError, match="fit no degenerated pair"):
        model.fit_knee(gains)


@pytest.mark.parametrize("gains", [
    degenerated(0.05, 12.0) | {LOW: math.nan},
    {code: -gain for code, gain in degenerated(0.05, 12.0).items()},
    {FULL: 0.05, 3: 0.01},
])
def test_fit_knee_rejects_bad_gains(gains):
    with pytest.raises(ModelError):
        model.fit_knee(gains)


# Half law of the outer taps

HALF_FULL = 31.75


def half_pair(gain, knee, x):
    # Written out apart from strand.model so that a slip in either shows
    return gain * x * (HALF_FULL + knee) / (HALF_FULL * (x + knee))


HALF_CURRENTS = {FULL: (32.25, 31.25), 16: (0.25, 16.25), 3: (0.25, 3.25)}


def halved(gain, knee, codes=CALIBRATION):
    return {code: sum(half_pair(gain, knee, x) for x in HALF_CURRENTS[code]) for code in codes}


@pytest.mark.parametrize("code, currents", [(3, (0.25, 3.25)), (16, (0.25, 16.25)), (31, (0.25, 31.25)),
                                            (32, (32.25, 0.25)), (40, (32.25, 8.25)), (63, (32.25, 31.25))])
def test_tap_gain_of_halves_sums_each_half_at_its_own_x(code, currents):
    gain, knee = 0.021, 9.0
    assert model.tap_gain(code, gain, knee, halves=True) == near(sum(half_pair(gain, knee, x) for x in currents))


def test_half_gain_at_full_x_is_half_the_full_code_gain():
    assert model.full_of(halves=True) == HALF_FULL
    assert model.tap_gain(FULL, 0.021, 9.0, halves=True) == near(2 * 0.021, 1e-4)

    # Below code 32 half b runs at twice the density that the whole pair had, half a on its trickle
    assert model.tap_gain(16, 0.021, 9.0, halves=True) == near(half_pair(0.021, 9.0, 16.25) +
                                                              half_pair(0.021, 9.0, 0.25))
    assert model.tap_gain(16, 0.042, 18.0) == near(half_pair(0.021, 9.0, 16.5 / 2) * 2)


@pytest.mark.parametrize("knee", [2.0, 12.0, 150.0])
def test_fit_gain_law_recovers_a_known_half_law(knee):
    gain, fitted_knee = model.fit_gain_law(halved(0.021, knee), halves=True)
    assert gain == near(0.021, 1e-9)
    assert fitted_knee == near(knee, 1e-9)


@pytest.mark.parametrize("knee", [2.0, 12.0, 150.0])
def test_fit_gain_law_of_a_whole_pair_keeps_the_full_code_gain(knee):
    assert model.fit_gain_law(degenerated(0.05, knee)) == near((0.05, knee), 1e-9)


@pytest.mark.parametrize("gains", [
    {FULL: 0.01, LOW: 0.02, CALIBRATION[2]: 0.005},
    {code: 1e-4 * x_of(code) ** 1.5 for code in CALIBRATION},
    halved(0.021, 9.0) | {LOW: halved(0.021, 9.0)[FULL]},
])
def test_fit_knee_of_halves_rejects_gains_that_no_half_law_gives(gains):
    # Two halves gain between 1 and 63.5 / 16.5 times from code 16 to 63, and these do not
    with pytest.raises(ModelError, match="fit no degenerated half pairs"):
        model.fit_knee(gains, halves=True)


@pytest.mark.parametrize("gains", [
    halved(0.021, 9.0) | {LOW: math.nan},
    halved(0.021, 9.0, (FULL, 3)),
    {code: "garbled" for code in CALIBRATION},
])
def test_fit_gain_law_of_halves_rejects_bad_gains(gains):
    with pytest.raises(ModelError):
        model.fit_gain_law(gains, halves=True)


# Delay law

FIXED, FIRST, SECOND = 4.2e-12, 21.0e-12, -6.5e-12


def delays(fixed=FIXED, first=FIRST, second=SECOND):
    # Give the codes in rising order, the reverse of CALIBRATION
    return {code: fixed + first / x_of(code) + second / x_of(code) ** 2 for code in sorted(CALIBRATION)}


def test_fit_delay_passes_through_known_law():
    assert model.fit_delay(delays()) == near((FIXED, FIRST, SECOND))

    # Exchange the terms so that a mix-up shows
    assert model.fit_delay(delays(SECOND, FIXED, FIRST)) == near((SECOND, FIXED, FIRST))


@pytest.mark.parametrize("values", [
    delays() | {LOW: math.nan},
    {FULL: FIXED, LOW: FIXED},
])
def test_fit_delay_rejects_bad_delays(values):
    with pytest.raises(ModelError):
        model.fit_delay(values)


def test_half_law_comes_back_from_the_summed_halves_response():
    # Sum the two halves at code 63 behind one delay on the tap's x, then fit as the bench does
    s = 2j * np.pi * AC_GRID
    gain, knee = 0.021, 9.0
    pole = (4.2e-12, 21e-12, -6.5e-12)
    zero = (2e-12, 10e-12, 1e-12)

    def tau(terms, x):
        return terms[0] + terms[1] / x + terms[2] / x ** 2
    gains, poles, zeros = {}, {}, {}
    for code in CALIBRATION:
        delay = (1 - s * tau(zero, x_of(code))) / (1 + s * tau(pole, x_of(code)))
        response = sum(half_pair(gain, knee, x) for x in HALF_CURRENTS[code]) * delay
        gains[code], poles[code], zeros[code] = model.fit_pole_zero(AC_GRID, response)
    assert model.fit_gain_law(gains, halves=True) == near((gain, knee), 1e-6)
    assert model.fit_delay(poles) == near(pole, 1e-6)
    assert model.fit_delay(zeros) == near(zero, 1e-6)


# Compression under a tone

TONE = 0.05


@pytest.mark.parametrize("scale", [0.5, 1.0])
def test_tanh_fundamental_follows_the_cubic_term_at_small_amplitude(scale):
    amplitude = 0.01 * scale
    assert model.tanh_fundamental(amplitude, scale) == near(1 - amplitude ** 2 / (4 * scale ** 2), 1e-6)


def test_tanh_fundamental_limits_to_a_square_wave():
    assert model.tanh_fundamental(1.0, 1e-4) == near(4 * 1e-4 / np.pi, 1e-3)


@pytest.mark.parametrize("scale", [0.06, 0.15, 0.4])
def test_fit_scale_recovers_a_known_scale(scale):
    ratio = model.tanh_fundamental(TONE, scale)
    assert model.fit_scale(TONE, ratio) == near(scale, 1e-6)
    assert model.fit_scale(TONE, model.tanh_fundamental(TONE, 2 * scale)) == near(2 * scale, 1e-6)


@pytest.mark.parametrize("amplitude, ratio, message", [
    (TONE, 1.0, "no compression"),
    (TONE, 1.02, "no compression"),
    (TONE, 0.3, "no compression"),
    (TONE, math.nan, "no compression"),
    (-TONE, 0.98, "positive amplitude"),
    (0.0, 0.98, "positive amplitude"),
    (math.inf, 0.98, "positive amplitude"),
    ("garbled", 0.98, "not numbers"),
    (TONE, None, "not numbers"),
])
def test_fit_scale_rejects_bad_ratios(amplitude, ratio, message):
    with pytest.raises(ModelError, match=message):
        model.fit_scale(amplitude, ratio)


# Port admittance

CAPACITANCE = 23.4e-15
SQUARE = 3.1e-26


@pytest.mark.parametrize("square", [SQUARE, -SQUARE])
def test_fit_capacitance_recovers_a_known_capacitance(square):
    s = 2j * np.pi * AC_GRID
    assert model.fit_capacitance(AC_GRID, s * CAPACITANCE + s ** 2 * square) == near(CAPACITANCE)
    assert model.fit_capacitance(AC_GRID, s * 2 * CAPACITANCE) == near(2 * CAPACITANCE)


@pytest.mark.parametrize("frequencies, values", [
    (AC_GRID, nan_at(2j * np.pi * AC_GRID * CAPACITANCE, 3)),
    (AC_GRID, 2j * np.pi * AC_GRID[1:] * CAPACITANCE),
    (AC_GRID[:1], 2j * np.pi * AC_GRID[:1] * CAPACITANCE),
    (None, None),
])
def test_fit_capacitance_rejects_bad_input(frequencies, values):
    with pytest.raises(ModelError):
        model.fit_capacitance(frequencies, values)


# Non-numeric input

@pytest.mark.parametrize("fit, volts_or_frequencies, values", [
    (model.fit_pole_zero, AC_GRID, ["garbled"] * AC_GRID.size),
    (model.fit_capacitance, AC_GRID, ["garbled"] * AC_GRID.size),
])
def test_fits_reject_text(fit, volts_or_frequencies, values):
    with pytest.raises(ModelError):
        fit(volts_or_frequencies, values)


# Model cards

OUTER = (0, 2)


def tap_gain_at_full(tap, range_bit):
    # An outer tap's card holds one half's gain at full x, about half of the tap's gain at code 63
    offset = tap + 3 * range_bit
    return (0.020 + 0.001 * offset) if tap in OUTER else (0.040 + 0.002 * offset)


def tap_law(tap, range_bit):
    # Make every term differ between taps and ranges so that a swap shows
    offset = tap + 3 * range_bit
    gain, knee = tap_gain_at_full(tap, range_bit), 8.0 + offset
    return Law(gain=halved(gain, knee) if tap in OUTER else degenerated(gain, knee),
               pole=delays(4e-12 + 0.1e-12 * offset, 20e-12, -5e-12),
               zero=delays(2e-12, 10e-12 + 1e-12 * offset, 1e-12),
               limit=5e-3 + 0.2e-3 * offset)


def tap_admittances(tap, range_bit, code):
    return (20e-15 + 1e-15 * tap + 7e-15 * range_bit,
            80e-15 + 0.2e-15 * (FULL - code) + 2e-15 * tap + 9e-15 * range_bit)


LAWS = {(tap, range_bit): tap_law(tap, range_bit) for tap in TAPS for range_bit in RANGES}
ADMITTANCES = {(tap, range_bit, code): tap_admittances(tap, range_bit, code)
               for tap in TAPS for range_bit in RANGES for code in CALIBRATION}


def parse_cards(text):
    cards = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\.model (\S+) (\S+) (.*)", line)
        assert match, line
        values = dict(pair.split("=") for pair in match.group(3).split())
        cards[match.group(1)] = (match.group(2), {key: float(value) for key, value in values.items()})
    return cards


def test_cards_carry_given_laws_and_admittances():
    text = model.cards(LAWS, ADMITTANCES)
    assert text.endswith("\n")
    cards = parse_cards(text)
    assert list(cards) == ["strand_tap0", "strand_tap1", "strand_tap2"]

    for tap in TAPS:
        kind, values = cards[f"strand_tap{tap}"]
        assert kind == "strand_tap"
        assert values["steered"] == (1 if tap == 1 else 0)
        assert values["halves"] == (1 if tap in OUTER else 0)
        assert values["trickle"] == model.TRICKLE

        # Check the law of each range, each outer half with its share of the tap's limit
        for range_bit, word in zip(RANGES, ("low", "high")):
            offset = tap + 3 * range_bit
            gain, knee, limit = tap_gain_at_full(tap, range_bit), 8.0 + offset, 5e-3 + 0.2e-3 * offset
            if tap in OUTER:
                limit *= gain / (half_pair(gain, knee, 32.25) + half_pair(gain, knee, 31.25))
            assert values[f"gain_{word}"] == near(gain, 1e-5)
            assert values[f"knee_{word}"] == near(knee, 1e-5)
            assert values[f"limit_{word}"] == near(limit, 1e-5)
            assert values[f"pole_{word}_fixed"] == near(4e-12 + 0.1e-12 * offset, 1e-5)
            assert values[f"pole_{word}_first"] == near(20e-12, 1e-5)
            assert values[f"pole_{word}_second"] == near(-5e-12, 1e-5)
            assert values[f"zero_{word}_fixed"] == near(2e-12, 1e-5)
            assert values[f"zero_{word}_first"] == near(10e-12 + 1e-12 * offset, 1e-5)
            assert values[f"zero_{word}_second"] == near(1e-12, 1e-5)

        # Check the low-range admittances, the output capacitance linear in x
        cin, cout_full = tap_admittances(tap, 0, FULL)
        assert values["cin"] == near(cin, 1e-5)
        assert values["cout_full"] == near(cout_full, 1e-5)
        assert "kin" not in values and "kout" not in values
        full, low = x_of(FULL), x_of(LOW)
        cout_low = values["cout_full"] + values["cout_slope"] * (full - low) / full
        assert cout_low == near(tap_admittances(tap, 0, LOW)[1], 1e-5)


def test_cards_without_a_law_fail():
    laws = {key: law for key, law in LAWS.items() if key != (2, 1)}
    with pytest.raises(ModelError):
        model.cards(laws, ADMITTANCES)


def test_cards_without_a_limit_fail():
    laws = dict(LAWS)
    laws[1, 0] = Law(LAWS[1, 0].gain, LAWS[1, 0].pole, LAWS[1, 0].zero, math.nan)
    with pytest.raises(ModelError):
        model.cards(laws, ADMITTANCES)


# Tone runs of the blocks

SWEPT = [setting for setting in model.calibration_settings() if setting[-1]]


def printed_levels(settings=SWEPT, skip=None):
    lines = []
    for label, *_ in settings:
        for number, node in enumerate(model.LINE_NODES):
            if (label, node) != skip:
                lines.append(f"level {label} {node} {2.5 + number * 0.01:.5f}")
    return "\n".join(["Note: gmin stepping", *lines, "done"])


def test_levels_read_every_swept_setting():
    levels = model._levels(printed_levels(), model.calibration_settings())
    assert set(levels) == {label for label, *_ in SWEPT}
    assert levels[SWEPT[0][0]]["dp0"] == near(2.5 + 0.01 * model.LINE_NODES.index("dp0"))


@pytest.mark.parametrize("log", [
    printed_levels(skip=(SWEPT[-1][0], "gn2")),
    printed_levels(SWEPT[:-1]),
    printed_levels() + "\nlevel r0t0c63 dp0 garbled",
    printed_levels() + "\nlevel r0t0c63",
])
def test_levels_fail_on_missing_or_garbled_lines(log):
    with pytest.raises(ModelError):
        model._levels(log, model.calibration_settings())


@pytest.mark.parametrize("tap, ratio", [(0, 0.0437), (2, 0.0215)])
def test_tone_gain_is_current_over_voltage_fundamental(tmp_path, tap, ratio):
    # ngspice ends the record at the stop time, whether or not the step divides it
    time = np.linspace(0, model.TONE_STOP, math.ceil(model.TONE_STOP / model.TONE_STEP) + 1)
    wave = np.sin(2 * np.pi * model.TONE_HZ * time)
    harmonic = 0.01 * np.sin(6 * np.pi * model.TONE_HZ * time)
    columns = {"time": time, f"i(vldp{tap})": -0.5 * ratio * 0.05 * (wave + harmonic),
               f"i(vldn{tap})": 0.5 * ratio * 0.05 * (wave + harmonic),
               f"v(gp{tap})": 1.2 + 0.025 * wave, f"v(gn{tap})": 1.2 - 0.025 * wave}
    path = tmp_path / "tone.txt"
    path.write_text(" ".join(columns) + "\n" + "\n".join(
        " ".join(f"{columns[name][row]:.12e}" for name in columns) for row in range(len(time))) + "\n")
    assert model._tone_gain(path, tap) == near(ratio, 1e-6)


# Lines of the behavioural filter

def line_cards(path):
    """Cards of the input wires, DC blocks, coils and lead capacitors, from the DC blocks' title to the terminations."""
    text = path.read_text()
    start = text.index("* input wires and DC blocks")
    end = text.index("terminations", start)
    return netlist._cards(text[start:end])


def test_model_lines_are_the_filter_lines():
    filter_lines = line_cards(model.spice.ROOT / "cells" / "strand.spice")
    assert len(filter_lines) == 40
    assert line_cards(model.FILTER) == filter_lines


def section_losses():
    """Series loss of each line section of cells/strand.spice, by coil name."""
    losses = {}
    for card in netlist._cards((model.spice.ROOT / "cells" / "strand.spice").read_text()):
        words = card.split()
        if "strand_coil" not in words:
            continue
        values = dict(word.split("=") for word in words[-3:])
        length, wire = (float(values[key].rstrip("np")) * (1e-9 if values[key].endswith("n") else 1e-12)
                        for key in ("l", "wire"))
        losses[words[0]] = 2 * math.pi * 4e9 * (length - wire) / 10 + float(values["lead"])
    return losses


def test_block_fixture_holds_the_filter_blocks():
    cards = netlist._cards(model.FIXTURE.read_text())
    blocks = cards[cards.index(next(card for card in cards if card.startswith(".subckt strand_blocks"))) + 1:-1]
    filter_cards = netlist._cards((model.spice.ROOT / "cells" / "strand.spice").read_text())
    assert blocks == filter_cards[filter_cards.index(next(card for card in filter_cards
                                                         if card.startswith("xcore"))):-1]


@pytest.mark.parametrize("resistor, coil", [
    ("rfgp2", "xlgp3"), ("rfgp1", "xlgp2"), ("rfgp0", "xlgp1"), ("rfgn2", "xlgn3"), ("rfgn1", "xlgn2"),
    ("rfgn0", "xlgn1"), ("rfdp2", "xldp3"), ("rfdp1", "xldp2"), ("rfdp0", "xldp1"), ("rfoutp", "xldp0"),
    ("rfdn2", "xldn3"), ("rfdn1", "xldn2"), ("rfdn0", "xldn1"), ("rfoutn", "xldn0")])
def test_block_fixture_dc_path_is_the_section_loss(resistor, coil):
    cards = {card.split()[0]: card.split() for card in netlist._cards(model.FIXTURE.read_text())}
    assert float(cards[resistor][3]) == pytest.approx(section_losses()[coil], abs=1e-3)
