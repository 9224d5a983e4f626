import re
from pathlib import Path

import numpy as np
import pytest

from cases import generate
from maize.wavefile import WaveFileError, planned_stop, read

CASES = Path(__file__).parent / "cases"
PHASE_COLUMNS = ["pnp", "pnn", "rfp", "rfn", "lop", "lon"]

# as ngspice 45 writes it, trailing blanks included
GOOD = (
    " time            pnp             v(b)            idd            \n"
    " 0.00000000e+00  1.80000000e+00  0.00000000e+00 -0.00000000e+00 \n"
    " 5.00000000e-13  1.79000000e+00  1.25000000e-03 -2.50000000e-05 \n"
    " 1.00000000e-12  1.78000000e+00  2.50000000e-03  7.50000000e-05 \n"
)


def written(tmp_path, text, name="record.dat", stop="tstop = 1.0000000000e-12\n"):
    path = tmp_path / name
    path.write_text(text)
    path.with_suffix(".stop").write_text(stop)
    return path


def fails_at(path, line, names=("pnp",), pattern=""):
    with pytest.raises(WaveFileError) as caught:
        read(path, names)
    message = str(caught.value)
    where = str(path) if line is None else f"{path}, line {line}:"
    assert message.startswith(where), message
    assert re.search(pattern, message), message
    return message


def test_reads_named_columns(tmp_path):
    time, columns = read(written(tmp_path, GOOD), ["idd", "pnp"])
    assert np.array_equal(time, [0, 5e-13, 1e-12])
    assert np.array_equal(columns["pnp"], [1.8, 1.79, 1.78])
    assert np.array_equal(columns["idd"], [0, -2.5e-5, 7.5e-5])
    assert list(columns) == ["idd", "pnp"]


def test_reads_names_with_parentheses(tmp_path):
    _, columns = read(written(tmp_path, GOOD), ["v(b)"])
    assert columns["v(b)"][2] == pytest.approx(2.5e-3)


def test_truncated_file_fails():
    fails_at(CASES / "truncated.dat", 31, PHASE_COLUMNS, "'rfp' is not a number: '1.40000000e\\+'")


def test_cut_inside_the_last_number_fails():
    fails_at(CASES / "cut_in_number.dat", 41, PHASE_COLUMNS, "no newline")


@pytest.mark.parametrize("cut", ["  7.5", "  7.50000000e-05", "  7.50000000e-05 "])
def test_last_row_without_newline_fails(tmp_path, cut):
    text = GOOD[: GOOD.rindex("  7.50000000e-05 \n")] + cut
    fails_at(written(tmp_path, text), 4, pattern="no newline")


def test_garbled_file_fails():
    fails_at(CASES / "garbled.dat", 18, PHASE_COLUMNS, "'time' is not a number")


def test_missing_column_fails():
    fails_at(CASES / "missing_column.dat", 1, PHASE_COLUMNS, "no column 'rfn'")


def test_not_a_number_fails():
    fails_at(CASES / "not_a_number.dat", 13, PHASE_COLUMNS, "'rfp' is not a number: 'nan'")


def test_missing_file_fails(tmp_path):
    fails_at(tmp_path / "absent.dat", None, pattern="not found")


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_empty_file_fails(tmp_path, text):
    fails_at(written(tmp_path, text), 1, pattern="empty")


def test_missing_header_fails(tmp_path):
    fails_at(written(tmp_path, GOOD.split("\n", 1)[1]), 1, pattern="header")


def test_header_not_starting_with_time_fails(tmp_path):
    fails_at(written(tmp_path, GOOD.replace(" time ", " t    ", 1)), 1, pattern="header")


def test_duplicate_column_fails(tmp_path):
    fails_at(written(tmp_path, GOOD.replace("v(b)", "pnp ")), 1, pattern="2 columns named 'pnp'")


def test_short_row_fails(tmp_path):
    text = GOOD.replace(" 1.25000000e-03 -2.50000000e-05 ", " 1.25000000e-03 ")
    fails_at(written(tmp_path, text), 3, pattern="3 fields, the header has 4")


def test_long_row_fails(tmp_path):
    text = GOOD.replace("-2.50000000e-05 ", "-2.50000000e-05  1.00000000e+00 ")
    fails_at(written(tmp_path, text), 3, pattern="5 fields, the header has 4")


def test_rows_run_together_fail(tmp_path):
    lines = GOOD.split("\n")
    text = "\n".join([lines[0], lines[1] + lines[2], lines[3], ""])
    fails_at(written(tmp_path, text), 2, pattern="8 fields")


def test_blank_row_inside_fails(tmp_path):
    lines = GOOD.split("\n")
    text = "\n".join(lines[:2] + [""] + lines[2:])
    fails_at(written(tmp_path, text), 3, pattern="empty row")


@pytest.mark.parametrize("value", ["inf", "-inf", "NaN", "0x1p-3", "1.0e", "1_000", "--1"])
def test_non_number_fails(tmp_path, value):
    text = GOOD.replace("1.79000000e+00", value)
    fails_at(written(tmp_path, text), 3, pattern="'pnp' is not a number")


def test_overflow_fails(tmp_path):
    text = GOOD.replace("1.79000000e+00", "1.0e999")
    fails_at(written(tmp_path, text), 3, pattern="infinity")


def test_stray_character_fails(tmp_path):
    text = GOOD.replace("1.79000000e+00 ", "1.79000000e+00\v")
    fails_at(written(tmp_path, text), 3, pattern="unexpected character")


def test_non_ascii_fails(tmp_path):
    path = tmp_path / "record.dat"
    path.write_bytes(GOOD.replace("1.79", "1.7\u00b5").encode("utf-8"))
    fails_at(path, 3, pattern="ASCII")


@pytest.mark.parametrize("stamp", ["5.00000000e-13", "2.00000000e-13"])
def test_time_not_increasing_fails(tmp_path, stamp):
    text = GOOD.replace(" 1.00000000e-12 ", f" {stamp} ")
    fails_at(written(tmp_path, text), 4, pattern="does not increase")


def test_single_row_fails(tmp_path):
    text = "\n".join(GOOD.split("\n")[:2]) + "\n"
    fails_at(written(tmp_path, text), 2, pattern="only one data row")


def test_header_only_fails(tmp_path):
    fails_at(written(tmp_path, GOOD.split("\n")[0] + "\n"), 1, pattern="no data rows")


# planned stop time

def test_stop_as_ngspice_prints_it(tmp_path):
    path = tmp_path / "chip.stop"
    path.write_text("tstop = 8.5100000000e-08\n")
    assert planned_stop(path) == pytest.approx(85.1e-9, rel=1e-12)


@pytest.mark.parametrize("stop", ["2.0000000000e-12", "0.5000000000e-12", "1.0000100000e-12"],
                         ids=["short", "past", "short_by_ten_ppm"])
def test_record_off_its_planned_stop_fails(tmp_path, stop):
    fails_at(written(tmp_path, GOOD, stop=f"tstop = {stop}\n"), 4, pattern="planned")


def test_record_within_rounding_of_its_stop_passes(tmp_path):
    time, _ = read(written(tmp_path, GOOD, stop="tstop = 1.0000000001e-12\n"), ["pnp"])
    assert time[-1] == 1e-12


def test_stop_file_named_by_caller(tmp_path):
    path = written(tmp_path, GOOD, stop="tstop = 3e-12\n")
    other = tmp_path / "other.stop"
    other.write_text("tstop = 1e-12\n")
    assert read(path, ["pnp"], other)[0][-1] == 1e-12
    fails_at(path, 4, pattern="planned")


def test_missing_stop_file_fails(tmp_path):
    path = written(tmp_path, GOOD)
    path.with_suffix(".stop").unlink()
    with pytest.raises(WaveFileError, match="record.stop: file not found"):
        read(path, ["pnp"])


@pytest.mark.parametrize("text", [
    "", "\n", "tstop = 1e-12", "tstop = \n", "tstop = 1e-1x\n", "stop = 1e-12\n",
    "tstop = 1e-12\ntstop = 2e-12\n", "tstop = nan\n", "tstop = 0\n", "tstop = -1e-12\n",
    "tstop = 1e999\n", "tstop = 1e-12 s\n",
])
def test_garbled_stop_file_fails(tmp_path, text):
    with pytest.raises(WaveFileError, match="record.stop"):
        read(written(tmp_path, GOOD, stop=text), ["pnp"])


def test_generated_record_reaches_its_stop(tmp_path):
    time, columns = generate.phase_record(0.2, -0.2, hold=1e-9)
    path = generate.write(tmp_path / "phase.dat", time, columns)
    assert read(path, ["rfp"])[0][-1] == pytest.approx(2e-9)
