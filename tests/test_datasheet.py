"""Datasheet table and curve readers."""

import pytest

from maize import datasheet
from maize.measure import MeasurementError


def write(path, text):
    path.write_text(text)
    return path


def run_folder(spec, bench, name, text, log="post.log"):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return folder


def test_table_takes_least_typical_and_greatest_with_their_corners(tmp_path):
    spec = tmp_path / "spec"
    for corner, power in (("tt", 31.4), ("ss_cold", 24.0), ("ff_cold", 42.9), ("ss_hot", 23.3)):
        run_folder(spec, "chip", f"{corner}_chip_rate_500.0_chips_128.0", f"power_mw = {power}\n")
    # a crossed-corner run at another supply is not one of the line's runs
    run_folder(spec, "chip", "ff_cold_chip_rate_500.0_chips_128.0_temp_85_vdd_1.62", "power_mw = 99\n")
    found = datasheet.table_line(datasheet.read_runs(spec), "chip", "power_mw", datasheet.MAIN, False)
    assert list(found) == [500.0]
    assert found[500.0] == {"min": "23.3 (ss_hot)", "typ": "31.4", "max": "42.9 (ff_cold)",
                            "corners": ["ff_cold", "ss_cold", "ss_hot", "tt"], "count": 4}


def test_table_names_conditions_and_lines_not_measured(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "loop", "tt_chip_rate_125", "ngspice says hello\nphase_margin_deg = 60\nreplica_error_size_pct = 0.1\n", "run.log")
    run_folder(spec, "loop", "ss_cold_chip_rate_125", "phase_margin_deg = 52.5\nreplica_error_size_pct = 0.2\n", "run.log")
    table = datasheet.electrical_table(datasheet.read_runs(spec), "run X").splitlines()
    loop = next(line for line in table if line.startswith("| Phase margin"))
    assert [cell.strip() for cell in loop.split("|")[2:7]] == [
        "125", "ss_cold, tt, each at its own supply and temperature", "52.5 (ss_cold)", "60", "60 (tt)"]
    assert "| Carrier phase between code states | | not measured | | | | deg | schematic |" in table


def test_table_splits_lines_by_rate_and_keeps_samples_apart(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "phase", "tt_sample_1", "phase_deg = 180.02\n")
    run_folder(spec, "phase", "ss_cold_sample_1", "phase_deg = 179.9\n")
    run_folder(spec, "phase", "tt_chip_rate_125_sample_1", "phase_deg = 180.1\n")
    runs = datasheet.read_runs(spec)
    found = datasheet.table_line(runs, "phase", "phase_deg", {}, True)
    assert found[125.0]["min"] == "180.1 (tt)" and found[125.0]["count"] == 1
    assert found[None]["min"] == "179.9 (ss_cold)" and found[None]["max"] == "180 (tt)"
    assert datasheet.table_line(runs, "phase", "phase_deg", {}, False) == {}


def test_a_run_without_its_figure_fails(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "chip", "tt_chip_rate_500.0_chips_128.0", "chip_errors = 0\n")
    with pytest.raises(MeasurementError, match="no figure"):
        datasheet.electrical_table(datasheet.read_runs(spec), "run X")


def test_a_folder_that_is_not_a_run_fails(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "chip", "Not A Run", "chip_errors = 0\n")
    with pytest.raises(MeasurementError, match="not a run"):
        datasheet.read_runs(spec)
    with pytest.raises(MeasurementError, match="no such folder"):
        datasheet.read_runs(tmp_path / "none")


@pytest.mark.parametrize("first, second", [(-56.7, -68.3), (-68.3, -56.7)])
def test_spectrum_takes_the_worst_residual_and_edge_at_each_rate(tmp_path, first, second):
    spec = tmp_path / "spec"
    run_folder(spec, "carrier", "tt_sample_1", f"residual_carrier_dbc = {first}\n", "command.log")
    run_folder(spec, "carrier", "ss_cold_sample_1", f"residual_carrier_dbc = {second}\n", "command.log")
    run_folder(spec, "carrier", "tt_chip_rate_125_sample_1", "residual_carrier_dbc = -61\n", "command.log")
    run_folder(spec, "chip", "tt_chip_rate_500_chips_128", "edge_ps = 240\n")
    run_folder(spec, "chip", "ss_hot_chip_rate_500_chips_128", "edge_ps = 160\n")
    run_folder(spec, "chip", "ss_hot_chip_rate_125_chips_128", "edge_ps = 800\n")
    # a run at another supply is not a main run, so its slower edge is left out
    run_folder(spec, "chip", "ss_hot_chip_rate_125_chips_128_vdd_1.5", "edge_ps = 1200\n")
    residuals, edges = datasheet.spectrum_inputs(datasheet.read_runs(spec))
    assert residuals == pytest.approx({500.0: -56.7, 125.0: -61.0})
    assert edges == pytest.approx({500.0: 300e-12, 125.0: 1000e-12})


def test_spectrum_without_a_rate_fails(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "carrier", "tt_sample_1", "residual_carrier_dbc = -60\n", "command.log")
    run_folder(spec, "chip", "tt_chip_rate_500_chips_128", "edge_ps = 240\n")
    with pytest.raises(MeasurementError, match="125"):
        datasheet.spectrum_inputs(datasheet.read_runs(spec))
