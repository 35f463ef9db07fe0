"""Datasheet input checks"""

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
TABLE_HEADER = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
DEPTH = "| Notch depth | at least 25 | 38.2 | dB | ff_3v6_m40 | 38.2 | 44.8 | met on the schematic |"
POWER = "| Power at 3.3 V | at most 110 | 88.19 | mW | tt | 88.19 | 88.19 | met on the schematic |"


def spec(name="depth", low=None, high=None, unit="dB", about="Notch depth", samples=0):
    return datasheet.Spec(name, f"notch.{name}", about, unit, low, high, samples, False, "strand")


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join([HEADER, *lines]) + "\n")
    return datasheet.read_values(path)


def table(tmp_path, lines, header=TABLE_HEADER):
    path = tmp_path / "table.md"
    path.write_text("\n".join([*header, *lines]) + "\n")
    return datasheet.read_table(path)


def summary(tmp_path, row, lines, value_lines):
    rows = table(tmp_path, lines)
    return datasheet.summarize(row, datasheet.judged_row(rows, tmp_path / "table.md", row),
                               values(tmp_path, value_lines), CORNERS)


DEPTH_VALUES = ["depth,tt,40.5,dB,schematic", "depth,ss_3v0_m40,44.8,dB,schematic",
                "depth,ff_3v6_m40,38.2,dB,schematic"]


# Rows as signoff's table prints them

@pytest.mark.parametrize("order", [1, -1])
def test_rows_are_taken_as_printed_in_either_order(tmp_path, order):
    rows = table(tmp_path, [DEPTH, POWER][::order])
    assert list(rows) == ["Notch depth", "Power at 3.3 V"][::order]
    depth = datasheet.summarize(spec(low=25), rows["Notch depth"], values(tmp_path, DEPTH_VALUES[::order]), CORNERS)
    assert depth.typical == "40.5 dB"
    assert depth.worst == "38.2 dB"
    assert depth.worst_at == "ff_3v6_m40"
    assert depth.spread == "38.2 to 44.8"
    assert depth.met
    assert depth.cells == {"tt": "40.5", "ss_3v0_m40": "44.8", "ff_3v6_m40": "38.2"}
    power = datasheet.summarize(spec("power", high=110, unit="mW", about="Power at 3.3 V"), rows["Power at 3.3 V"],
                                values(tmp_path, ["power,tt,88.19,mW,schematic"]), CORNERS)
    assert power.worst == "88.19 mW" and power.spread == "88.19"
    assert power.cells == {"tt": "88.19", "ss_3v0_m40": "not judged", "ff_3v6_m40": "not judged"}



def test_row_without_a_unit_keeps_its_empty_cell(tmp_path):
    line = "| Least stability factor mu | at least 1 | 1.0063 |  | tt | 1.0063 | 1.0063 | met on the schematic |"
    found = summary(tmp_path, spec("mu", low=1.0, unit="", about="Least stability factor mu"), [line],
                    ["mu,tt,1.0063,,schematic"])
    assert found.worst == "1.0063" and found.typical == "1.0063" and found.met

def test_status_is_taken_as_printed_not_judged_again(tmp_path):
    line = "| Notch depth | at least 25 | 38.2 | dB | ff_3v6_m40 | 38.2 | 44.8 | missed |"
    found = summary(tmp_path, spec(low=25), [line], DEPTH_VALUES)
    assert not found.met
    assert datasheet.characteristics_rows([found], {"depth": "schematic"}, {"strand": "strand x"})[1][4] == \
        "38.2 dB (outside the limit)"


def test_conditions_are_named_in_typical_and_worst(tmp_path):
    row = spec("vce", high=1.5, unit="V", about="Highest Vce | at 3.6 V")
    line = r"| Highest Vce \| at 3.6 V | at most 1.5 | 1.4 | V | ss_3v0_m40 temp=125 vdd=3.6 | 1 | 1.4 | met |"
    lines = [f"vce,{corner} temp={temp} vdd=3.6,{value},V,schematic"
             for corner, low, high in (("tt", 1.1, 1.3), ("ss_3v0_m40", 1.2, 1.4), ("ff_3v6_m40", 1.0, 1.2))
             for temp, value in ((-40, low), (125, high))]
    found = summary(tmp_path, row, [line], lines)
    assert found.typical == "1.1 V (-40 C, 3.6 V), 1.3 V (125 C, 3.6 V)"
    assert found.worst == "1.4 V"
    assert found.worst_at == "ss_3v0_m40, 125 C, 3.6 V"
    assert found.cells["tt"] == "1.1 (-40 C, 3.6 V), 1.3 (125 C, 3.6 V)"


def test_samples_give_the_printed_worst_sample_and_spread(tmp_path):
    line = "| Notch depth | at least 25 | 40.063 | dB | tt sample 2 | 40.063 | 42 | met |"
    lines = [f"depth,tt sample {number},{value},dB,schematic" for number, value in ((1, 42), (2, 40.063), (3, 41))]
    found = summary(tmp_path, spec(low=25, samples=3), [line], lines)
    assert found.typical is None
    assert found.worst_at == "tt, sample 2 of 3"
    assert found.spread == "40.063 to 42 over 3 samples"
    assert found.cells == {"tt": "samples only", "ss_3v0_m40": "not judged", "ff_3v6_m40": "not judged"}
    assert datasheet.characteristics_rows([found], {"depth": "schematic"}, {"strand": "strand x"})[1][3] == \
        "samples only"


# Missing and garbled tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match=r"table.md: cannot read the specification table"):
        datasheet.read_table(tmp_path / "table.md")


def test_missing_row_fails(tmp_path):
    rows = table(tmp_path, [POWER])
    with pytest.raises(datasheet.DatasheetError, match=r"table.md has no line for row depth of strand"):
        datasheet.judged_row(rows, tmp_path / "table.md", spec(low=25))


@pytest.mark.parametrize("lines, message", [
    ([DEPTH.replace("| met on", "| 3 | met on")], r"table.md:3: 9 cells, the header has 8"),
    ([DEPTH[2:]], r"table.md:3: cannot read the table line"),
    ([DEPTH.replace("| 38.2 | dB", "| n/a | dB")], r"table.md:3: Worst 'n/a' is not a number"),
    ([DEPTH.replace("| 44.8 |", "| inf |")], r"table.md:3: Greatest is inf"),
    ([DEPTH.replace("| ff_3v6_m40 |", "|  |")], r"table.md:3: the row is met on the schematic and has no place"),
    ([DEPTH.replace("met on the schematic", "passed")], r"table.md:3: cannot read the status 'passed'"),
    ([DEPTH.replace("met on the schematic", "not measured")], r"table.md:3: a row that is not measured has figures"),
    ([POWER, DEPTH, DEPTH], r"table.md:5: row 'Notch depth' appears twice"),
    ([POWER, ""], r"table.md:4: cannot read the table line ''"),
    ([], r"table.md: the specification table has a header and no rows"),
])
def test_garbled_table_fails(tmp_path, lines, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        table(tmp_path, lines)


@pytest.mark.parametrize("header, message", [
    ([TABLE_HEADER[0].replace("Least", "Best"), TABLE_HEADER[1]], r"table.md:1: the header is not \| Row"),
    ([TABLE_HEADER[0], "|---|---|"], r"table.md:2: the line under the header is not"),
])
def test_garbled_header_fails(tmp_path, header, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        table(tmp_path, [DEPTH], header)


@pytest.mark.parametrize("line, row, message", [
    (DEPTH.replace("ff_3v6_m40 |", "ff_3v6_m40, mean of 3 samples |"), spec(low=25),
     r"table.md:3: cannot read the place 'ff_3v6_m40, mean of 3 samples'"),
    (DEPTH.replace("at least 25", "at least 20"), spec(low=25),
     r"table.md:3: row depth is judged 'at least 20' in the run, and at least 25 dB in strand"),
    (DEPTH.replace("at least 25", "at least, 25"), spec(low=25), r"table.md:3: cannot read the limit"),
    (DEPTH, spec(low=25, high=60), r"row depth is judged 'at least 25' in the run, and 25 to 60 dB"),
    (DEPTH.replace("| dB |", "| mdB |"), spec(low=25), r"row depth is in 'mdB' in the run and in 'dB'"),
    ("| Notch depth | at least 25 |  | dB |  |  |  | not measured |", spec(low=25),
     r"table.md:3: row depth is not measured in the run"),
])
def test_row_that_cannot_be_taken_fails(tmp_path, line, row, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        summary(tmp_path, row, [line], DEPTH_VALUES)


# Missing and garbled values

def test_row_without_values_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="row depth of strand has no value"):
        summary(tmp_path, spec(low=25), [DEPTH], ["power,tt,88.19,mW,schematic"])


def test_value_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="row depth has values at ss_3v6_m40, which strand lacks"):
        summary(tmp_path, spec(low=25), [DEPTH], [*DEPTH_VALUES, "depth,ss_3v6_m40,39.0,dB,schematic"])


def test_unit_that_differs_from_the_limits_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="is in 'mW' in the run and in 'W'"):
        summary(tmp_path, spec("power", high=110, unit="W", about="Power at 3.3 V"),
                [POWER.replace("| mW |", "| W |")], ["power,tt,88.19,mW,schematic"])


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
    kinds = {"strand_bias": "schematic", "strand_core": "extracted", "strand_dac": "extracted",
             "strand_dac_centre": "extracted", "strand_sign": "schematic"}
    assert datasheet.base_view("schematic", kinds, "run") == \
        "extracted core, outer DACs and centre DAC with schematic bias and sign"
    assert datasheet.base_view("layout", {"strand_core": "extracted"}, "run") == "extracted core"
    with pytest.raises(datasheet.DatasheetError, match="values.csv says layout"):
        datasheet.base_view("layout", kinds, "run")


def test_configured_view_names_every_extracted_cell():
    kinds = {"strand_bias": "extracted", "strand_core": "extracted", "strand_dac": "extracted",
             "strand_dac_centre": "extracted", "strand_sign": "extracted"}
    assert datasheet.base_view("configured", kinds, "run") == \
        "extracted core, outer DACs, centre DAC, bias and sign"
    with pytest.raises(datasheet.DatasheetError, match="values.csv says configured"):
        datasheet.base_view("configured", kinds | {"strand_sign": "schematic"}, "run")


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


# Settings beyond the specification

def write_noise(folder, rows=None):
    lines = [",".join(datasheet.NOISE_COLUMNS)]
    for setting in rows or datasheet.NOISE_SETTINGS:
        lines += [f"{setting},{mhz / 1e3:.2f},{10 + mhz / 1e3:.3f}" for mhz in range(3100, 6001, 100)]
    (folder / "noise.csv").write_text("\n".join(lines) + "\n")


def test_noise_table_reads_every_setting(tmp_path):
    write_noise(tmp_path)
    found = datasheet.read_noise(tmp_path / "noise.csv")
    assert set(found) == set(datasheet.NOISE_SETTINGS)
    frequency, value = found["notch2400"]
    assert frequency[0] == 3.1 and frequency[-1] == 6.0 and len(frequency) == 30
    assert value[np.flatnonzero(np.isclose(frequency, 4.0))[0]] == pytest.approx(14.0)
    rows = datasheet.noise_rows({"tt": found}, "extracted", "run")
    assert rows[2] == ["tt", "2.4 GHz codes", "13.10 dB", "14.00 dB", "16.00 dB", "extracted", "run"]


@pytest.mark.parametrize("rows, extra, message", [
    (["through", "notch2400"], [], "no noise figure of the 5.45 GHz codes at 3.1, 4, 6 GHz"),
    (None, ["notch5450,4.00,12.0"], "notch5450 at 4 GHz appears twice"),
    (None, ["through,4.55,nan"], "noise_figure_db is nan"),
    (None, ["notch9999,4.05,12.0"], "setting 'notch9999' is none of"),
])
def test_garbled_noise_table_fails(tmp_path, rows, extra, message):
    write_noise(tmp_path, rows)
    with (tmp_path / "noise.csv").open("a") as handle:
        handle.writelines(line + "\n" for line in extra)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_noise(tmp_path / "noise.csv")


def write_through(folder, ripple, name="through_3.txt"):
    write_response(folder, "through_3.txt", 1.0)
    lines = [",".join(datasheet.THROUGH_COLUMNS), f"3,63,3,1,0,{ripple},1.07,0.0,-20.00,{name}"]
    (folder / "through.csv").write_text("\n".join(lines) + "\n")


def test_through_reads_its_sweep(tmp_path):
    # A line of 1 dB/GHz rises 2.9 dB from 3.1 to 6 GHz
    write_through(tmp_path, "2.900")
    found = datasheet.read_through(tmp_path)
    assert found["codes"] == [3, 63, 3] and found["sign"] == 1 and found["range"] == 0
    assert datasheet.through_rows({"tt": found}, "extracted", "run")[1][:4] == ["tt", "3, 63, 3, 1, 0", "2.90 dB",
                                                                                 "1.07 dB"]


@pytest.mark.parametrize("ripple, name, message", [
    ("0.500", "through_3.txt", "ripple 2.9000 dB, but .* gives 0.5 dB"),
    ("2.900", "gone.txt", "gone.txt: cannot read"),
    ("2.900", "../through_3.txt", "is not a file name in the same folder"),
])
def test_through_that_does_not_match_fails(tmp_path, ripple, name, message):
    write_through(tmp_path, ripple, name)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_through(tmp_path)


def test_in_band_reads_widths_and_their_absence(tmp_path):
    write_response(tmp_path, "a.txt", 0.0)
    lines = [",".join(datasheet.IN_BAND_COLUMNS), "2.8,57,37,55,1,0,2.79610,53.20,188.4,-18.30,a.txt",
             "3.5,58,19,52,1,0,3.50010,30.10,,-18.30,a.txt"]
    (tmp_path / "in_band.csv").write_text("\n".join(lines) + "\n")
    found = datasheet.read_in_band(tmp_path)
    assert [entry["width_mhz"] for entry in found] == [188.4, None]
    rows = datasheet.in_band_rows(found, "extracted", "run")
    assert rows[1][3:5] == ["53.2 dB", "188 MHz"] and rows[2][4] == "none"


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
