import os
from pathlib import Path

import numpy as np
import pytest

from cases import generate
from maize import carrier, spectrum
from maize.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
SIGNOFF_NAMES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CHIP_RATE")


def polar(amplitude, degrees):
    return amplitude * np.exp(1j * np.radians(degrees))


def imbalanced(share, degrees, modulated=polar(0.17, 165)):
    common = share * modulated * np.exp(1j * np.radians(degrees))
    return modulated + common, -modulated + common


def measured(plus, minus, chip_rate=500.0, **options):
    time, columns = generate.carrier_record(plus, minus, **options)
    return carrier.measure(time, columns, chip_rate=chip_rate)


def run(arguments, capsys):
    status = carrier.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return status, output.out, output.err


@pytest.fixture
def clean_environment(monkeypatch):
    for name in SIGNOFF_NAMES:
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


# phasors

def test_balanced_modulator():
    figures = measured(polar(0.17, 165), polar(0.17, -15))
    assert figures["feedthrough_pct"] < 0.01
    assert figures["residual_carrier_dbc"] == pytest.approx(-20 * np.log10(1023), abs=0.3)
    assert figures["modulated_mv"] == pytest.approx(170, abs=0.5)
    assert figures["phase_deg"] == pytest.approx(180, abs=0.05)


@pytest.mark.parametrize("share, degrees", [(0.01, 0), (0.02, 0), (0.01, 90), (0.03, 200)])
def test_known_imbalance(share, degrees):
    plus, minus = imbalanced(share, degrees)
    figures = measured(plus, minus)
    assert figures["feedthrough_pct"] == pytest.approx(100 * share, abs=0.01)
    assert figures["residual_carrier_dbc"] == pytest.approx(
        spectrum.residual_carrier_dbc(plus, minus), abs=0.05)
    assert figures["phase_deg"] == pytest.approx(np.degrees(np.angle(minus / plus)) % 360, abs=0.05)


def test_sign_of_the_imbalance_shows():
    # the common part adds to the code +1 line in one case and takes from it in the other
    plus, minus = imbalanced(0.005, 0)
    added = measured(plus, minus)["residual_carrier_dbc"]
    taken = measured(-minus, -plus)["residual_carrier_dbc"]
    assert added == pytest.approx(20 * np.log10(0.005 + 1 / 1023), abs=0.1)
    assert taken == pytest.approx(20 * np.log10(0.005 - 1 / 1023), abs=0.1)


def test_linear_drift_drops_out():
    # a drift of 0.1% a ns puts 0.2% on the feedthrough read from one -1 state alone
    plus, minus = imbalanced(0.005, 30)
    figures = measured(plus, minus, drift=1e6)
    assert figures["feedthrough_pct"] == pytest.approx(0.5, abs=0.01)


def test_modulated_amplitude_unequal_states_both_orders():
    plus, minus = polar(0.18, 165), polar(0.16, -15)
    assert measured(plus, minus)["modulated_mv"] == pytest.approx(170, abs=0.5)
    assert measured(-minus, -plus)["modulated_mv"] == pytest.approx(170, abs=0.5)


def test_inverted_carrier_keeps_the_residual():
    plus, minus = imbalanced(0.01, 45)
    time, columns = generate.carrier_record(plus, minus)
    columns["lop"], columns["lon"] = columns["lon"], columns["lop"]
    figures = carrier.measure(time, columns)
    assert figures["residual_carrier_dbc"] == pytest.approx(
        spectrum.residual_carrier_dbc(plus, minus), abs=0.05)


def test_code_in_the_wrong_order_fails():
    time, columns = generate.carrier_record(polar(0.17, 165), polar(0.17, -15), start_sign=-1)
    with pytest.raises(MeasurementError, match=r"code \+1, -1, \+1, -1 expected, found -1, \+1"):
        carrier.measure(time, columns)


def test_short_states_fail():
    time, columns = generate.carrier_record(polar(0.17, 165), polar(0.17, -15), hold=3.5e-9)
    with pytest.raises(MeasurementError, match="under the 5 carrier periods"):
        carrier.measure(time, columns)


def test_slower_rate_needs_longer_states():
    time, columns = generate.carrier_record(polar(0.17, 165), polar(0.17, -15))
    assert carrier.measure(time, columns, chip_rate=500.0)
    with pytest.raises(MeasurementError, match="under the 5 carrier periods"):
        carrier.measure(time, columns, chip_rate=125.0)


def test_record_stopping_before_the_last_reading_fails():
    time, columns = generate.carrier_record(polar(0.17, 165), polar(0.17, -15))
    keep = time <= time[-1] - 1e-9
    with pytest.raises(MeasurementError, match="before the last -1 reading"):
        carrier.measure(time[keep], {name: value[keep] for name, value in columns.items()})


# run deck

def test_run_deck_keeps_the_title_first_and_sets_the_rate():
    text = carrier.run_deck(carrier.DECK, Path("/run/header.spice"), Path("/run/cells.spice"), 125)
    lines = text.splitlines()
    assert lines[0] == carrier.DECK.read_text().splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert lines.index(".param chip_rate=500") < lines.index(".param chip_rate=125")
    assert lines[-1] == ".param chip_rate=125"


# command line

def test_command_line(tmp_path, capsys, clean_environment):
    plus, minus = imbalanced(0.01, 60)
    time, columns = generate.carrier_record(plus, minus)
    path = generate.write(tmp_path / "carrier.dat", time, columns, generate.PHASE_COLUMNS)
    status, out, err = run(["--file", path], capsys)
    assert status == 0, err
    lines = out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "residual_carrier_dbc", "feedthrough_pct", "modulated_mv", "phase_deg"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(
        spectrum.residual_carrier_dbc(plus, minus), abs=0.05)


def test_command_line_rate_from_signoff(tmp_path, capsys, clean_environment):
    time, columns = generate.carrier_record(polar(0.17, 165), polar(0.17, -15))
    path = generate.write(tmp_path / "carrier.dat", time, columns, generate.PHASE_COLUMNS)
    clean_environment.setenv("SIGNOFF_CHIP_RATE", "125.0")
    status, out, err = run(["--file", path], capsys)
    assert status == 1 and out == ""
    assert "under the 5 carrier periods" in err
    clean_environment.setenv("SIGNOFF_CHIP_RATE", "fast")
    status, out, err = run(["--file", path], capsys)
    assert status == 1 and "SIGNOFF_CHIP_RATE='fast'" in err


@pytest.mark.parametrize("name, line", [
    ("truncated.dat", 31), ("garbled.dat", 18), ("missing_column.dat", 1), ("not_a_number.dat", 13),
    ("cut_in_number.dat", 41),
])
def test_broken_files_fail(name, line, capsys, clean_environment):
    path = CASES / name
    status, out, err = run(["--file", path], capsys)
    assert status == 1
    assert out == ""
    assert f"{path}, line {line}:" in err


def test_missing_record_fails(tmp_path, capsys, clean_environment):
    status, out, err = run(["--file", tmp_path / "carrier.dat"], capsys)
    assert status == 1 and out == ""
    assert "carrier.dat: file not found" in err


def test_missing_settings_are_named(capsys, clean_environment):
    status, out, err = run([], capsys)
    assert status == 1 and out == ""
    assert "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST" in err


# the command with a stand-in for ngspice

@pytest.fixture
def run_folder(tmp_path, clean_environment):
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* stand-in\n")
    clean_environment.setenv("SIGNOFF_DIR", str(folder))
    clean_environment.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    clean_environment.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    return folder


def stand_in(tmp_path, monkeypatch, script):
    """Puts an ngspice on PATH that runs the given shell lines in the run folder."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


def test_command_runs_the_deck(tmp_path, run_folder, capsys, clean_environment):
    plus, minus = imbalanced(0.01, 0)
    time, columns = generate.carrier_record(plus, minus)
    record = generate.write(tmp_path / "carrier.dat", time, columns, generate.PHASE_COLUMNS)
    stand_in(tmp_path, clean_environment,
             f'test "$2" = carrier.sp || exit 3\ncp {record} {record.with_suffix(".stop")} .\n')
    status, out, err = run([], capsys)
    assert status == 0, err
    assert float(out.splitlines()[1].split(" = ")[1]) == pytest.approx(1.0, abs=0.01)
    deck = (run_folder / "carrier.sp").read_text()
    assert f".include {run_folder / 'header.spice'}" in deck


def test_failing_ngspice_fails(tmp_path, run_folder, capsys, clean_environment):
    stand_in(tmp_path, clean_environment, "echo 'Error: unknown subckt: xbias'\nexit 1\n")
    status, out, err = run([], capsys)
    assert status == 1 and out == ""
    assert "ngspice exited with status 1" in err


def test_error_in_the_log_fails(tmp_path, run_folder, capsys, clean_environment):
    stand_in(tmp_path, clean_environment, "echo 'Error: unknown subckt: xbias'\n")
    status, out, err = run([], capsys)
    assert status == 1 and out == ""
    assert "Error: unknown subckt: xbias" in err


def test_no_record_fails(tmp_path, run_folder, capsys, clean_environment):
    # a record left by an earlier run must not be read in place of a new one
    time, columns = generate.carrier_record(polar(0.17, 165), polar(0.17, -15))
    generate.write(run_folder / "carrier.dat", time, columns, generate.PHASE_COLUMNS)
    stand_in(tmp_path, clean_environment, "exit 0\n")
    status, out, err = run([], capsys)
    assert status == 1 and out == ""
    assert "carrier.dat: file not found" in err


def test_missing_netlist_fails(tmp_path, run_folder, capsys, clean_environment):
    (run_folder / "cells.spice").unlink()
    status, out, err = run([], capsys)
    assert status == 1 and out == ""
    assert "cells.spice: file not found" in err
