"""Datasheet reduction checks"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
LOADER = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(datasheet)

CORNERS = ["tt", "ss_3v0_m40", "ff_3v6_m40"]
HEADER = "row,where,value,unit,netlist"


def spec(name="depth", low=None, high=None, unit="dB", corners=CORNERS, samples=0, at=None):
    return datasheet.Spec(name, f"notch.{name}", "Notch depth", unit, low, high, corners, samples, at or {},
                          False, "strand")


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join([HEADER, *lines]) + "\n")
    return datasheet.read_values(path)


# Typical and worst figures

@pytest.mark.parametrize("order", [1, -1])
def test_min_row_takes_the_lowest_in_either_order(tmp_path, order):
    lines = ["depth,tt,40.5,dB,schematic", "depth,ss_3v0_m40,44.8,dB,schematic",
             "depth,ff_3v6_m40,38.2,dB,schematic"]
    summary = datasheet.summarize(spec(low=25), values(tmp_path, lines[::order]), CORNERS)
    assert summary.typical == "40.50 dB"
    assert summary.worst == 38.2
    assert summary.worst_at == ["ff_3v6_m40"]
    assert summary.met
    assert summary.cells == {"tt": "40.50", "ss_3v0_m40": "44.80", "ff_3v6_m40": "38.20"}
    assert summary.mismatch == "no samples"


@pytest.mark.parametrize("order", [1, -1])
def test_max_row_takes_the_highest_in_either_order(tmp_path, order):
    lines = ["error,tt,8.46,MHz,schematic", "error,ss_3v0_m40,9.52,MHz,schematic",
             "error,ff_3v6_m40,2.89,MHz,schematic"]
    summary = datasheet.summarize(spec("error", high=50, unit="MHz"), values(tmp_path, lines[::order]), CORNERS)
    assert summary.typical == "8.46 MHz"
    assert summary.worst == 9.52
    assert summary.worst_at == ["ss_3v0_m40"]


def test_equal_worst_values_name_every_place(tmp_path):
    lines = ["drift,tt,56.6,MHz,schematic", "drift,ss_3v0_m40,77.98,MHz,schematic",
             "drift,ff_3v6_m40,77.98,MHz,schematic"]
    summary = datasheet.summarize(spec("drift", high=100, unit="MHz"), values(tmp_path, lines), CORNERS)
    assert summary.worst_at == ["ss_3v0_m40", "ff_3v6_m40"]


def test_value_outside_the_limit_is_marked(tmp_path):
    lines = ["depth,tt,40.5,dB,schematic", "depth,ss_3v0_m40,24.0,dB,schematic",
             "depth,ff_3v6_m40,38.2,dB,schematic"]
    summary = datasheet.summarize(spec(low=25), values(tmp_path, lines), CORNERS)
    assert not summary.met
    assert "(outside the limit)" in datasheet.characteristics_rows([summary], {"depth": "schematic"},
                                                                    {"strand": "strand x"})[1][4]


def test_conditions_are_named_in_typical_and_worst(tmp_path):
    at = {"vdd": 3.6, "temp": [-40, 125]}
    lines = [f"vce,{corner} temp={temp} vdd=3.6,{value},V,schematic"
             for corner, base in (("tt", 1.1), ("ss_3v0_m40", 1.2), ("ff_3v6_m40", 1.0))
             for temp, value in ((-40, base), (125, base + 0.2))]
    summary = datasheet.summarize(spec("vce", high=1.5, unit="V", at=at), values(tmp_path, lines), CORNERS)
    assert summary.typical == "1.300 V (125 C, 3.6 V)"
    assert summary.worst == pytest.approx(1.4)
    assert summary.worst_at == ["ss_3v0_m40, 125 C, 3.6 V"]
    assert summary.cells["tt"] == "1.100 (-40 C, 3.6 V), 1.300 (125 C, 3.6 V)"


def test_samples_give_the_worst_sample_and_a_mean(tmp_path):
    lines = [f"depth,tt sample {number},{value},dB,schematic" for number, value in ((1, 42.0), (2, 40.0), (3, 41.0))]
    summary = datasheet.summarize(spec(low=25, corners=["tt"], samples=3), values(tmp_path, lines), CORNERS)
    assert summary.typical == "41.00 dB (mean of 3 samples)"
    assert summary.worst_at == ["tt, sample 2 of 3"]
    assert summary.mismatch == "40.00 (tt, sample 2 of 3)"
    assert summary.cells == {"tt": "samples only", "ss_3v0_m40": "not judged", "ff_3v6_m40": "not judged"}


def test_row_judged_at_tt_alone_says_so_elsewhere(tmp_path):
    summary = datasheet.summarize(spec("power", high=110, unit="mW", corners=["tt"]),
                                  values(tmp_path, ["power,tt,88.19,mW,schematic"]), CORNERS)
    assert summary.cells == {"tt": "88.19", "ss_3v0_m40": "not judged", "ff_3v6_m40": "not judged"}


# Missing and garbled values

def test_missing_corner_fails(tmp_path):
    lines = ["depth,tt,40.5,dB,schematic", "depth,ss_3v0_m40,44.8,dB,schematic"]
    with pytest.raises(datasheet.DatasheetError, match="row depth has no value at ff_3v6_m40"):
        datasheet.summarize(spec(low=25), values(tmp_path, lines), CORNERS)


def test_missing_sample_fails(tmp_path):
    lines = ["depth,tt sample 1,42.0,dB,schematic", "depth,tt sample 3,41.0,dB,schematic"]
    with pytest.raises(datasheet.DatasheetError, match="no value at tt, sample 2"):
        datasheet.summarize(spec(low=25, corners=["tt"], samples=3), values(tmp_path, lines), CORNERS)


def test_row_without_values_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="row agreement of strand has no value"):
        datasheet.summarize(spec("agreement", high=40), values(tmp_path, ["depth,tt,40.5,dB,schematic"]), CORNERS)


def test_value_at_an_unjudged_corner_fails(tmp_path):
    lines = ["power,tt,88.19,mW,schematic", "power,ss_3v0_m40,80.0,mW,schematic"]
    with pytest.raises(datasheet.DatasheetError, match="value at 'ss_3v0_m40', where it is not judged"):
        datasheet.summarize(spec("power", high=110, unit="mW", corners=["tt"]), values(tmp_path, lines), CORNERS)


def test_unit_that_differs_from_the_limits_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="is in 'mW' in the run and in 'W'"):
        datasheet.summarize(spec("power", high=0.11, unit="W", corners=["tt"]),
                            values(tmp_path, ["power,tt,88.19,mW,schematic"]), CORNERS)


@pytest.mark.parametrize("line, message", [
    ("depth,tt,n/a,dB,schematic", r"values.csv:2: value 'n/a' is not a number"),
    ("depth,tt,nan,dB,schematic", r"values.csv:2: value is nan"),
    ("depth,tt,,dB,schematic", r"values.csv:2: value '' is not a number"),
    ("depth,tt,40.5,dB", r"values.csv:2: 4 fields, the header has 5"),
    ("depth,tt sample x,40.5,dB,schematic", r"place 'tt sample x' has no sample number"),
    ("depth,tt hot,40.5,dB,schematic", r"cannot read the place 'tt hot'"),
    ("depth,tt,40.5,dB,layout-ish", r"netlist 'layout-ish' is none of"),
])
def test_garbled_values_fail(tmp_path, line, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        values(tmp_path, [line])


def test_missing_values_file_and_column_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match=r"values.csv: cannot read the values table"):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit\ndepth,tt,40.5,dB\n")
    with pytest.raises(datasheet.DatasheetError, match="lacks the column netlist"):
        datasheet.read_values(tmp_path / "values.csv")


# Views and tables

def test_views_name_extracted_and_schematic_cells():
    kinds = {"strand_bias": "schematic", "strand_core": "extracted", "strand_dac": "schematic",
             "strand_sign": "schematic"}
    assert datasheet.base_view("schematic", kinds, "run") == "extracted core with schematic DACs, bias and sign"
    assert datasheet.base_view("layout", {"strand_core": "extracted"}, "run") == "extracted core"
    with pytest.raises(datasheet.DatasheetError, match="values.csv says layout"):
        datasheet.base_view("layout", kinds, "run")


def test_table_refuses_an_empty_cell():
    with pytest.raises(datasheet.DatasheetError, match="empty cell in row 'depth'"):
        datasheet.list_table("Results", [["Row", "tt"], ["depth", " "]], (10, 10))


# Passband tilt

def write_response(folder, name, slope_db_per_ghz, gamma=0.1):
    """A wrdata sweep whose gain in dB is a line through 0 dB at 4 GHz, with a constant S11."""
    frequency = np.linspace(1.8e9, 6.5e9, 941)
    gain = 10 ** (slope_db_per_ghz * (frequency / 1e9 - 4.0) / 20) * np.exp(-1j * frequency / 1e9)
    vin = np.full(frequency.size, 0.5 + 0.1j)
    iin = vin * (1 - gamma) / (1 + gamma) / 100
    lines = ["frequency gain gain vin vin iin iin"]
    for row in zip(frequency, gain, vin, iin):
        lines.append(" ".join([f"{row[0]:.10e}"] + [f"{part:.10e}" for value in row[1:]
                                                       for part in (value.real, value.imag)]))
    (folder / name).write_text("\n".join(lines) + "\n")


def write_trimmed(folder, rows):
    lines = [",".join(datasheet.TRIMMED_COLUMNS)]
    lines += [f"{target},58,55,61,1,0,{target},44.0,{gain},{s11},{name}" for target, gain, s11, name in rows]
    (folder / "trimmed.csv").write_text("\n".join(lines) + "\n")


def test_tilt_from_a_known_response(tmp_path):
    write_response(tmp_path, "low.txt", 4.0)
    write_response(tmp_path, "high.txt", -3.0)
    write_trimmed(tmp_path, [(2.4, "0.000", "-20.00", "low.txt"), (5.45, "0.000", "-20.00", "high.txt")])
    low = datasheet.response(tmp_path, 2.4)
    assert low["edges_db"] == pytest.approx([-3.6, 8.0], abs=1e-9)
    assert low["tilt_db"] == pytest.approx(11.6, abs=1e-9)
    assert low["codes"] == [58, 55, 61] and low["sign"] == 1 and low["range"] == 0
    assert datasheet.response(tmp_path, 5.45)["tilt_db"] == pytest.approx(-8.7, abs=1e-9)
    assert np.all(np.abs(low["s11_db"] + 20) < 1e-9)
    assert low["frequency"][0] == 1.8e9 and math.isclose(low["frequency"][-1], 6.5e9)


def test_response_that_does_not_match_its_row_fails(tmp_path):
    write_response(tmp_path, "low.txt", 4.0)
    write_trimmed(tmp_path, [(2.4, "0.500", "-20.00", "low.txt")])
    with pytest.raises(datasheet.DatasheetError, match=r"gain_4ghz_db is -?0.000 dB, but .* gives 0.5 dB"):
        datasheet.response(tmp_path, 2.4)


def test_missing_response_or_target_fails(tmp_path):
    write_trimmed(tmp_path, [(2.4, "0.000", "-20.00", "gone.txt")])
    with pytest.raises(datasheet.DatasheetError, match=r"gone.txt: cannot read"):
        datasheet.response(tmp_path, 2.4)
    with pytest.raises(datasheet.DatasheetError, match="no rows for the 5.45 GHz target"):
        datasheet.response(tmp_path, 5.45)


def test_response_without_iin_fails(tmp_path):
    frequency = np.linspace(1.8e9, 6.5e9, 941)
    lines = ["frequency gain gain vin vin"] + [f"{value:.6e} 1 0 0.5 0" for value in frequency]
    (tmp_path / "low.txt").write_text("\n".join(lines) + "\n")
    write_trimmed(tmp_path, [(2.4, "0.000", "-20.00", "low.txt")])
    with pytest.raises(datasheet.DatasheetError, match="no iin vector"):
        datasheet.response(tmp_path, 2.4)


# Model sweep

def sweep_lines(skip=None, blank_depth=None):
    lines = [",".join(datasheet.SWEEP_COLUMNS)]
    for range_bit in (0, 1):
        for sign in (0, 1):
            for code in range(datasheet.FULL_CODE + 1):
                if (range_bit, sign, code) == skip:
                    continue
                depth = "" if (range_bit, sign, code) == blank_depth else "30.00"
                lines.append(f"{range_bit},{sign},60,{code},62,{4.8 + (code if sign == 0 else -code) / 100:.5f},"
                             f"{depth}")
    return lines


def test_sweep_puts_sign_one_on_negative_codes(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(sweep_lines()) + "\n")
    x, notch, depth, outer = datasheet.read_sweep(path)[0]
    assert x[0] == -63 and x[-1] == 63 and x.size == 128
    assert notch[0] == pytest.approx(4.17) and notch[-1] == pytest.approx(5.43)
    assert outer == (60, 62)


@pytest.mark.parametrize("skip, blank, message", [
    ((1, 1, 7), None, "range 1 lacks sign 1 code 7"),
    (None, (0, 0, 3), "notch_ghz and depth_db must both be given or both empty"),
])
def test_incomplete_or_garbled_sweep_fails(tmp_path, skip, blank, message):
    path = tmp_path / "sweep.csv"
    path.write_text("\n".join(sweep_lines(skip, blank)) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_sweep(path)
