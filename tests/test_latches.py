import numpy as np
import pytest

from cases import generate
from maize import chips, latches
from maize.measure import MeasurementError

RELEASE = generate.LATCH_RELEASE
PERIOD = generate.LATCH_PERIOD
latch_record = generate.latch_record


def test_exact_swing_reads_zero_error():
    figures = latches.measure(*latch_record(), 500)
    assert figures["latch_swing_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["tail_vds_min_v"] == pytest.approx(0.25)


def test_read_and_hold_errors_are_kept_apart():
    figures = latches.measure(*latch_record(read_scale={"s5": 1.06}, hold_scale={"m3": 0.9}), 500)
    assert figures["latch_read_error_pct"] == pytest.approx(6, abs=0.01)
    assert figures["latch_hold_error_pct"] == pytest.approx(10, abs=0.01)
    assert figures["latch_swing_error_pct"] == pytest.approx(10, abs=0.01)


def test_a_master_read_swing_is_taken_before_ck_rises():
    # a master whose swing is 12% high only while CK is low: a read error, never a hold error
    figures = latches.measure(*latch_record(read_scale={"m1": 1.12}), 500)
    assert figures["latch_read_error_pct"] == pytest.approx(12, abs=0.01)
    assert figures["latch_hold_error_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.03, 0.95), (0.95, 1.03)])
def test_worst_error_in_either_order(first, second):
    figures = latches.measure(*latch_record(read_scale={"m1": first, "s10": second}), 500)
    assert figures["latch_read_error_pct"] == pytest.approx(5, abs=0.01)


@pytest.mark.parametrize("first, second", [("tail_m1", "tail_r3"), ("tail_r3", "tail_m1")])
def test_least_tail_in_either_order(first, second):
    time, columns = latch_record(tail_dips={first: 0.141, second: 0.2})
    assert latches.measure(time, columns, 500)["tail_vds_min_v"] == pytest.approx(0.141)


def test_a_dip_before_the_release_is_not_counted():
    time, columns = latch_record()
    columns["tail_s4"][time < RELEASE - PERIOD] = 0.05
    assert latches.measure(time, columns, 500)["tail_vds_min_v"] == pytest.approx(0.25)


def test_a_record_that_ends_at_the_release_fails():
    time, columns = latch_record(periods=4)
    with pytest.raises(MeasurementError):
        latches.measure(time, columns, 500)


def test_the_wrong_rate_gives_no_samples_or_fails():
    with pytest.raises(MeasurementError):
        latches.measure(*latch_record(), 0)


def test_missing_column_and_file_fail(tmp_path):
    time, columns = latch_record()
    del columns["tail_x"]
    path = generate.write(tmp_path / "latches.dat", time, columns)
    with pytest.raises(Exception):
        latches.measure_file(path, 500)
    with pytest.raises(Exception):
        latches.measure_file(tmp_path / "none.dat", 500)


def test_chip_post_reports_a_missing_latch_record(tmp_path, capsys):
    time, columns = generate.chip_record(500, 16)
    chip = generate.write(tmp_path / "chip.dat", time, columns, generate.CHIP_COLUMNS)
    status = chips.main(["--file", str(chip), "--chip-rate", "500", "--chips", "16",
                         "--latches", str(tmp_path / "latches.dat")])
    assert status == 1
    assert "latches" in capsys.readouterr().err
