from pathlib import Path

import numpy as np
import pytest

from cases import generate
from maize import phase
from maize.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def polar(amplitude, degrees):
    return amplitude * np.exp(1j * np.radians(degrees))


def measured(plus, minus, **options):
    time, columns = generate.phase_record(plus, minus, **options)
    return phase.measure(time, columns)


def run(arguments, capsys):
    status = phase.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return status, output.out, output.err


@pytest.mark.parametrize("between", [180, 170, 190])
@pytest.mark.parametrize("plus_first", [True, False], ids=["plus_first", "minus_first"])
def test_known_phase(between, plus_first):
    figures = measured(polar(0.3, 35), polar(0.3, 35 + between), plus_first=plus_first)
    assert figures["phase_deg"] == pytest.approx(between, abs=0.5)


@pytest.mark.parametrize("plus_first", [True, False], ids=["plus_first", "minus_first"])
def test_unequal_states_in_both_orders(plus_first):
    figures = measured(polar(0.3, -20), polar(0.18, -20 + 172), plus_first=plus_first)
    assert figures["phase_deg"] == pytest.approx(172, abs=0.5)


def test_clean_states_have_no_feedthrough():
    figures = measured(polar(0.3, 35), polar(0.3, 215))
    assert figures["phase_deg"] == pytest.approx(180, abs=0.5)
    assert figures["feedthrough_pct"] < 0.2


def test_carrier_leading_the_code_crossing_is_left_out():
    figures = measured(polar(0.3, 35), polar(0.3, 215), rf_delay=-150e-12)
    assert figures["phase_deg"] == pytest.approx(180, abs=0.5)
    assert figures["feedthrough_pct"] < 0.2


def test_known_feedthrough():
    modulated, residual = polar(0.3, 35), polar(0.009, 100)
    plus, minus = modulated + residual, -modulated + residual
    figures = measured(plus, minus)
    assert figures["feedthrough_pct"] == pytest.approx(3.0, abs=0.1)
    expected = np.degrees(np.angle(minus / plus)) % 360
    assert abs(expected - 180) > 2
    assert figures["phase_deg"] == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("between", [180, 170])
def test_inverted_carrier(between):
    time, columns = generate.phase_record(polar(0.3, 35), polar(0.3, 35 + between))
    columns["lop"], columns["lon"] = columns["lon"], columns["lop"]
    assert phase.measure(time, columns)["phase_deg"] == pytest.approx(between, abs=0.5)


def test_phasor_functions_both_orders():
    plus, minus = polar(0.3, 10), polar(0.2, 180)
    assert phase.phase_deg(plus, minus) == pytest.approx(170)
    assert phase.phase_deg(minus, plus) == pytest.approx(190)
    assert phase.feedthrough_pct(plus, -plus) == pytest.approx(0)
    assert phase.feedthrough_pct(polar(0.31, 0), polar(0.29, 180)) == pytest.approx(100 * 0.01 / 0.3)


def test_short_state_fails():
    time, columns = generate.phase_record(polar(0.3, 0), polar(0.3, 180), hold=2.2e-9)
    with pytest.raises(MeasurementError, match="whole carrier period"):
        phase.measure(time, columns)


def test_single_state_fails():
    time, columns = generate.phase_record(polar(0.3, 0), polar(0.3, 180))
    columns["pnn"] = columns["pnp"] - 0.4
    with pytest.raises(MeasurementError, match="code -1"):
        phase.measure(time, columns)


# command line

def test_command_line(tmp_path, monkeypatch, capsys):
    time, columns = generate.phase_record(polar(0.3, 35), polar(0.3, 35 + 176))
    generate.write(tmp_path / "phase.dat", time, columns, generate.PHASE_COLUMNS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, out, err = run([], capsys)
    assert status == 0, err
    lines = out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["phase_deg", "feedthrough_pct"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(176, abs=0.5)


def test_command_line_settle_option(tmp_path, capsys):
    time, columns = generate.phase_record(polar(0.3, 0), polar(0.3, 180), hold=4e-9)
    path = generate.write(tmp_path / "phase.dat", time, columns, generate.PHASE_COLUMNS)
    assert run(["--file", path], capsys)[0] == 0
    status, out, err = run(["--file", path, "--settle", 3.8], capsys)
    assert status == 1
    assert out == ""
    assert "whole carrier period" in err


@pytest.mark.parametrize("name, line", [
    ("truncated.dat", 31), ("garbled.dat", 18), ("missing_column.dat", 1), ("not_a_number.dat", 13),
    ("cut_in_number.dat", 41),
])
def test_broken_files_fail(name, line, capsys):
    path = CASES / name
    status, out, err = run(["--file", path], capsys)
    assert status == 1
    assert out == ""
    assert f"{path}, line {line}:" in err


@pytest.mark.parametrize("cut_ns", [19, 29.9])
def test_record_cut_before_its_stop_fails(tmp_path, capsys, cut_ns):
    # what is left still holds both code states for long enough to give a phase
    time, columns = generate.phase_record(polar(0.3, 0), polar(0.3, 180), hold=15e-9)
    path = generate.write(tmp_path / "phase.dat", time, columns, generate.PHASE_COLUMNS)
    assert run(["--file", path], capsys)[0] == 0
    keep = time <= cut_ns * 1e-9
    generate.write(path, time[keep], {name: value[keep] for name, value in columns.items()},
                   generate.PHASE_COLUMNS)
    assert phase.measure(time[keep], {name: value[keep] for name, value in columns.items()})
    path.with_suffix(".stop").write_text(generate.stop_text(30e-9))
    status, out, err = run(["--file", path], capsys)
    assert status == 1
    assert out == ""
    assert "planned 30 ns" in err


def test_missing_stop_file_fails(tmp_path, capsys):
    time, columns = generate.phase_record(polar(0.3, 0), polar(0.3, 180))
    path = generate.write(tmp_path / "phase.dat", time, columns, generate.PHASE_COLUMNS)
    path.with_suffix(".stop").unlink()
    status, out, err = run(["--file", path], capsys)
    assert status == 1
    assert out == ""
    assert "phase.stop: file not found" in err


def test_missing_directory_is_named(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, _, err = run([], capsys)
    assert status == 1
    assert "SIGNOFF_DIR" in err
