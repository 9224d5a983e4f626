"""Datasheet table and curve readers."""

import pytest

from maize import datasheet
from maize.measure import MeasurementError


def write(path, text):
    path.write_text(text)
    return path


def test_table_takes_least_typical_and_greatest(tmp_path):
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                   "power_500,tt chip_rate=500.0,31.4,mW,extracted\n"
                   "power_500,ss_cold chip_rate=500.0,24.0,mW,extracted\n"
                   "power_500,ff_cold chip_rate=500.0,42.9,mW,extracted\n")
    table = datasheet.electrical_table(datasheet.read_values(values), "run X")
    line = next(line for line in table.splitlines() if line.startswith("| Power at 500"))
    assert line.split("|")[2:6] == [" 500 ", " 24 ", " 31.4 ", " 42.9 "]
    assert "| Power at 125 Mchip/s | | not measured |" in table


def test_table_splits_rows_by_rate(tmp_path):
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                   "spike,tt chip_rate=500 chips=128,2.23,%,x\n"
                   "spike,tt chip_rate=125 chips=128,1.65,%,x\n"
                   "spike,ss_cold chip_rate=500 chips=128,3.09,%,x\n")
    table = datasheet.electrical_table(datasheet.read_values(values), "run X").splitlines()
    spikes = [line.split("|")[2:6] for line in table if line.startswith("| Clock-edge spike")]
    assert spikes == [[" 500 ", " 2.23 ", " 2.23 ", " 3.09 "], [" 125 ", " 1.65 ", " 1.65 ", " 1.65 "]]


def test_garbled_value_names_file_and_line(tmp_path):
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\npower_500,tt,3x,mW,x\n")
    with pytest.raises(MeasurementError, match=r"values.csv:2"):
        datasheet.read_values(values)


def test_missing_column_fails(tmp_path):
    values = write(tmp_path / "values.csv", "row,where,unit\npower_500,tt,mW\n")
    with pytest.raises(MeasurementError, match="no column value"):
        datasheet.read_values(values)


def test_table_replaced_between_markers_only():
    text = f"intro\n{datasheet.TABLE_START}\nold\n{datasheet.TABLE_END}\ntail\n"
    replaced = datasheet.replace_table(text, "new")
    assert "old" not in replaced and "new" in replaced
    assert replaced.startswith("intro\n") and replaced.endswith("tail\n")
    with pytest.raises(MeasurementError, match="markers"):
        datasheet.replace_table("no markers here", "new")


def test_probability_curve_rejects_garbled_rows(tmp_path):
    curve = write(tmp_path / "error_probability.csv", "vdd_v,error_probability\n1.3,0\n1.2,one\n")
    with pytest.raises(MeasurementError, match=r"error_probability.csv:3"):
        datasheet.probability_curve(curve)
    empty = write(tmp_path / "empty.csv", "vdd_v,error_probability\n")
    with pytest.raises(MeasurementError, match="no rows"):
        datasheet.probability_curve(empty)


def test_printed_figures_reads_only_figure_lines(tmp_path):
    log = write(tmp_path / "command.log", "ngspice chatter\nvmin_model_v = 1.285\nchip_runs = 5\n")
    assert datasheet.printed_figures(log) == {"vmin_model_v": 1.285, "chip_runs": 5.0}
    bad = write(tmp_path / "bad.log", "vmin_model_v = 1.2.8\n")
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.printed_figures(bad)
