import numpy as np
import pytest

from cases import generate
from maize import skew
from maize.measure import MeasurementError

PERIOD = 2e-9
PERIODS = 12
EDGE_TIME = 20e-12
CLOCK_SWING = 0.25
MASTER_DROP = 0.146
SLAVE_DROP = 0.095


def _step(time, center):
    return (1 + np.tanh((time - center) / EDGE_TIME)) / 2


def _windows(time, spans, height):
    return height * sum(_step(time, start) - _step(time, stop) for start, stop in spans)


def skew_record(slave_start=20e-12, slave_stop=15e-12, master_start=15e-12, master_stop=20e-12,
                planted=None, seed=4):
    """Record with read windows set back from the clock edges by the given times (s).

    The slave reads while CK is high, from slave_start after the rising edge to slave_stop
    before the falling one, and the master likewise while CKB is high. planted maps a
    period index to (name, start, stop) for one window of its own.
    """
    stop = PERIODS * PERIOD
    rising = np.arange(PERIODS) * PERIOD + PERIOD / 4
    falling = rising + PERIOD / 2
    time = generate.time_grid(stop, np.concatenate((rising, falling)), seed)

    slave = [(edge + slave_start, edge + PERIOD / 2 - slave_stop) for edge in rising]
    master = [(edge + master_start, edge + PERIOD / 2 - master_stop) for edge in falling]
    for index, (name, start, stop_time) in (planted or {}).items():
        spans = slave if name == "slave" else master
        edge = rising[index] if name == "slave" else falling[index]
        spans[index] = (edge + start, edge + PERIOD / 2 - stop_time)

    high_clock = sum(_step(time, edge) - _step(time, edge + PERIOD / 2) for edge in rising)
    clock = CLOCK_SWING * (high_clock - 0.5)
    columns = {
        "ck": 1.0 + clock,
        "ckb": 1.0 - clock,
        "master": _windows(time, master, MASTER_DROP),
        "slave": _windows(time, slave, SLAVE_DROP),
    }
    return time, columns


def run(arguments, capsys):
    status = skew.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return status, output.out, output.err


# known windows

def test_known_gaps():
    figures = skew.measure(*skew_record())
    assert figures["master_to_slave_ps"] == pytest.approx(40, abs=1)
    assert figures["slave_to_master_ps"] == pytest.approx(30, abs=1)
    assert figures["dead_time_ps"] == pytest.approx(30, abs=1)


def test_gaps_swapped():
    figures = skew.measure(*skew_record(slave_start=10e-12, slave_stop=25e-12,
                                        master_start=30e-12, master_stop=12e-12))
    assert figures["master_to_slave_ps"] == pytest.approx(22, abs=1)
    assert figures["slave_to_master_ps"] == pytest.approx(55, abs=1)
    assert figures["dead_time_ps"] == pytest.approx(22, abs=1)


@pytest.mark.parametrize("index", [1, PERIODS - 2], ids=["early", "late"])
def test_worst_period_first_or_last(index):
    figures = skew.measure(*skew_record(planted={index: ("slave", 4e-12, 15e-12)}))
    assert figures["master_to_slave_ps"] == pytest.approx(24, abs=1)
    assert figures["dead_time_ps"] == pytest.approx(24, abs=1)


def test_overlap_is_negative():
    figures = skew.measure(*skew_record(slave_stop=-12e-12, master_start=2e-12))
    assert figures["slave_to_master_ps"] == pytest.approx(-10, abs=1)
    assert figures["dead_time_ps"] == pytest.approx(-10, abs=1)


def test_windows_are_cut_at_half_the_tail():
    time = np.linspace(0, 1e-9, 1001)
    share = np.clip(np.interp(time, [0, 0.2e-9, 0.4e-9, 0.6e-9, 0.8e-9], [0, 0, 1, 1, 0]), 0, 1)
    windows = skew.read_windows(time, share)
    assert len(windows) == 1
    assert windows[0][0] == pytest.approx(0.3e-9, abs=1e-12)
    assert windows[0][1] == pytest.approx(0.7e-9, abs=1e-12)


def test_full_read_drop_ignores_one_spike():
    time, columns = skew_record()
    edges = np.arange(PERIODS) * PERIOD + PERIOD / 4
    spiked = columns["slave"] + 0.05 * np.exp(-0.5 * ((time - edges[3] - 0.1e-9) / 5e-12) ** 2)
    assert skew.full_read_drop(time, spiked, edges) == pytest.approx(SLAVE_DROP, rel=0.01)


# records that cannot be measured

def test_latch_that_never_reads_is_an_error():
    time, columns = skew_record()
    columns["slave"] = np.full_like(time, 0.01)
    columns["slave"][time > 5e-9] = 0.02
    with pytest.raises(MeasurementError, match="slave"):
        skew.measure(time, columns)


def test_missing_window_is_an_error():
    with pytest.raises(MeasurementError, match="in a row"):
        skew.measure(*skew_record(planted={5: ("slave", 0.5e-9, 0.5e-9)}))


def test_too_few_clock_edges_is_an_error():
    time, columns = skew_record()
    columns["ck"] = columns["ckb"] + 0.1
    with pytest.raises(MeasurementError, match="clock edges"):
        skew.measure(time, columns)


# command line

@pytest.fixture
def record_file(tmp_path):
    time, columns = skew_record()
    return generate.write(tmp_path / "skew.dat", time, columns, skew.COLUMNS)


def test_figures_from_signoff_folder(record_file, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(record_file.parent))
    status, out, err = run([], capsys)
    assert status == 0, err
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["dead_time_ps", "master_to_slave_ps", "slave_to_master_ps"]
    assert float(out.splitlines()[0].split(" = ")[1]) == pytest.approx(30, abs=1)


@pytest.mark.parametrize("inside_line", [True, False], ids=["inside_a_line", "at_a_line_end"])
def test_truncated_file_fails(record_file, tmp_path, capsys, inside_line):
    text = record_file.read_text()
    end = len(text) // 2
    if not inside_line:
        end = text.index("\n", end) + 1
    cut = tmp_path / "cut.dat"
    cut.write_text(text[:end])
    cut.with_suffix(".stop").write_text(record_file.with_suffix(".stop").read_text())
    status, out, err = run(["--file", cut], capsys)
    assert status == 1
    assert out == ""
    assert str(cut) in err
    assert ("no newline" if inside_line else "planned") in err


def test_garbled_file_fails(record_file, tmp_path, capsys):
    lines = record_file.read_text().split("\n")
    lines[40] = lines[40].replace("e-", "x-", 1)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines))
    garbled.with_suffix(".stop").write_text(record_file.with_suffix(".stop").read_text())
    status, out, err = run(["--file", garbled], capsys)
    assert status == 1
    assert out == ""
    assert "line 41" in err


def test_missing_column_fails(record_file, tmp_path, capsys):
    broken = tmp_path / "broken.dat"
    broken.write_text(record_file.read_text().replace("slave", "slack", 1))
    broken.with_suffix(".stop").write_text(record_file.with_suffix(".stop").read_text())
    status, out, err = run(["--file", broken], capsys)
    assert status == 1
    assert out == ""
    assert "no column 'slave'" in err


def test_missing_stop_file_fails(record_file, capsys):
    record_file.with_suffix(".stop").unlink()
    status, out, err = run(["--file", record_file], capsys)
    assert status == 1
    assert out == ""
    assert "skew.stop: file not found" in err


def test_missing_folder_is_named(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, out, err = run([], capsys)
    assert status == 1
    assert "SIGNOFF_DIR" in err
