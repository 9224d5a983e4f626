import numpy as np
import pytest

from cases import generate
from maize import reference, reset
from maize.measure import MeasurementError

RATE = 500
PERIOD = 1 / (RATE * 1e6)
PERIODS = 28
EDGE_TIME = 30e-12
SUPPLY = 1.62
SWING = 0.32
CLOCK_SWING = 0.25
OUTPUT_DELAY = 0.2
CLOCK_DELAY = 80e-12

INITIAL = (0, 1, 0, 0, 1, 1, 0, 1, 1, 0)
FIRST = 4


def state_before_reset(first=FIRST):
    state = INITIAL
    for _ in range(first):
        state = reference.step(state)
    return state


def _step(time, center):
    return (1 + np.tanh((time - center) / EDGE_TIME)) / 2


def _level(time, values, changes):
    """Waveform that starts at values[0] and moves to values[n + 1] around changes[n]."""
    level = np.full_like(time, float(values[0]))
    for before, after, change in zip(values[:-1], values[1:], changes):
        level += (after - before) * _step(time, change)
    return level


def reset_record(first=FIRST, count=11, initial=INITIAL, flips=(), rate=RATE, periods=PERIODS,
                 swallowed=(), glitches=(), seed=5):
    """Record whose RSP is high at clock edges first..first+count-1, the register following the model.

    flips lists (edge, stage) pairs whose stage is inverted after that edge. The internal clock
    follows the bench clock by CLOCK_DELAY, less the swallowed edges and with a short extra pulse
    in the low half of each period in glitches; the register steps on the edges that are left.
    """
    period = 1 / (rate * 1e6)
    bench = (np.arange(periods) + 0.1) * period - CLOCK_DELAY
    rises = np.delete(bench + CLOCK_DELAY, list(swallowed))
    falls = rises + period / 2
    extra = (np.asarray(list(glitches), dtype=float) + 0.7) * period
    rises, falls = np.concatenate((rises, extra)), np.concatenate((falls, extra + 0.15 * period))
    edges = np.sort(rises)
    time = generate.time_grid(periods * period, edges, seed)

    high = np.zeros(edges.size, dtype=bool)
    high[first:first + count] = True
    states = [initial]
    for index in range(edges.size):
        state = reference.reset_step(states[-1]) if high[index] else reference.step(states[-1])
        states.append(state)
    states = np.array(states)
    for edge, stage in flips:
        states[edge + 1, stage - 1] ^= 1

    changes = edges + OUTPUT_DELAY * period
    high_clock = sum(_step(time, rise) for rise in rises) - sum(_step(time, fall) for fall in falls)
    clock = CLOCK_SWING * (high_clock - 0.5)
    asserted = _level(time, np.append(high, False).astype(float), changes)
    columns = {
        "bclk": 0.3 * np.sin(2 * np.pi * (time - bench[0]) / period),
        "ck": 1.0 + clock,
        "ckb": 1.0 - clock,
        "rsp": SUPPLY - SWING * (1 - asserted),
        "rsn": SUPPLY - SWING * asserted,
    }
    for stage in range(1, reference.STAGES + 1):
        code = 2 * states[:, stage - 1].astype(float) - 1
        columns[f"q{stage}"] = SWING * _level(time, code, changes)
    return time, columns


def measured(rate=RATE, **options):
    return reset.measure(*reset_record(rate=rate, **options), rate)


def run(arguments, capsys):
    status = reset.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return status, output.out, output.err


# known records

@pytest.mark.parametrize("count", [10, 11, 12])
def test_ten_or_more_reset_edges_pass(count):
    figures = measured(count=count)
    assert figures == {"start_errors": 0, "reset_edges": count, "step_errors": 0}


def test_nine_reset_edges_from_q3_low_miss_one_stage():
    assert state_before_reset()[2] == 0
    figures = measured(count=9)
    assert figures == {"start_errors": 1, "reset_edges": 9, "step_errors": 0}


def test_few_reset_edges_miss_several_stages():
    loaded = reference.reset_state(state_before_reset(), 6)
    expected = sum(a != b for a, b in zip(loaded, reference.START_STATE))
    assert expected > 1
    assert measured(count=6)["start_errors"] == expected


@pytest.mark.parametrize("stage", [1, 3, 10])
def test_planted_bit_error_counts_one(stage):
    figures = measured(flips=[(FIRST + 10, stage)])
    assert figures["start_errors"] == 1
    assert figures["reset_edges"] == 11


def test_error_before_the_last_reset_edge_is_overwritten():
    assert measured(flips=[(FIRST + 9, 5)])["start_errors"] == 0


def test_states_after_the_release_are_not_sampled():
    # the free-running states differ from the start state from the first edge after the release
    assert measured(flips=[(FIRST + 11, 5), (FIRST + 11, 9)])["start_errors"] == 0


@pytest.mark.parametrize("edge, expected", [(FIRST + 11, 2), (PERIODS - 1, 1)], ids=["first", "last"])
def test_planted_state_error_after_the_release(edge, expected):
    # the flip stands for one edge only, so the step out of it is wrong too, unless it is the last
    figures = measured(flips=[(edge, 4)])
    assert figures["start_errors"] == 0
    assert figures["step_errors"] == expected


def test_state_error_at_the_tenth_free_edge_is_counted():
    # the tenth edge after the last reset edge (FIRST + 10), past the six periods once recorded
    assert measured(flips=[(FIRST + 20, 7)])["step_errors"] == 2


def test_wrong_start_state_is_not_a_step_error():
    figures = measured(count=6)
    assert figures["start_errors"] > 0
    assert figures["step_errors"] == 0


def test_at_125():
    assert measured(rate=125) == {"start_errors": 0, "reset_edges": 11, "step_errors": 0}


# records that cannot be measured

def test_reset_never_asserted_is_an_error():
    with pytest.raises(MeasurementError, match="RSP is high at no clock edge"):
        measured(count=0)


def test_reset_held_to_the_end_is_an_error():
    with pytest.raises(MeasurementError, match="still high"):
        measured(first=10, count=PERIODS)


@pytest.mark.parametrize("free, count", [(0, PERIODS - FIRST - 1), (9, PERIODS - FIRST - 10)],
                         ids=["none", "nine"])
def test_record_ending_before_ten_free_states_is_an_error(free, count):
    time, columns = reset_record(count=count)
    keep = time < (PERIODS - 0.5) * PERIOD
    with pytest.raises(MeasurementError, match=f"ends {free} free-running edges after"):
        reset.measure(time[keep], {name: value[keep] for name, value in columns.items()}, RATE)


def test_ten_free_states_are_enough():
    time, columns = reset_record(count=PERIODS - FIRST - 11)
    keep = time < (PERIODS - 0.5) * PERIOD
    figures = reset.measure(time[keep], {name: value[keep] for name, value in columns.items()}, RATE)
    assert figures["step_errors"] == 0


@pytest.mark.parametrize("edge", [FIRST + 3, FIRST + 12], ids=["in_reset", "after_release"])
def test_swallowed_internal_edge_is_an_error(edge):
    with pytest.raises(MeasurementError, match="no internal clock edge for the bench clock edge"):
        measured(swallowed=[edge])


@pytest.mark.parametrize("period", [FIRST + 3, FIRST + 12], ids=["in_reset", "after_release"])
def test_extra_internal_edge_is_an_error(period):
    with pytest.raises(MeasurementError, match="two internal clock edges"):
        measured(glitches=[period])


def test_internal_clock_stopping_before_the_end_is_an_error():
    time, columns = reset_record()
    stopped = time > (PERIODS - 3.4) * PERIOD
    columns["ck"] = np.where(stopped, 1 - CLOCK_SWING / 2, columns["ck"])
    columns["ckb"] = np.where(stopped, 1 + CLOCK_SWING / 2, columns["ckb"])
    with pytest.raises(MeasurementError, match="internal clock edges against"):
        reset.measure(time, columns, RATE)


def test_wrong_chip_rate_is_an_error():
    with pytest.raises(MeasurementError, match="clock period"):
        reset.measure(*reset_record(), 125)


# command line

@pytest.fixture
def record_file(tmp_path):
    time, columns = reset_record()
    return generate.write(tmp_path / "reset.dat", time, columns, reset.COLUMNS)


def test_figures_from_signoff_folder(record_file, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(record_file.parent))
    monkeypatch.setenv(reset.RATE_VARIABLE, str(RATE))
    status, out, err = run([], capsys)
    assert status == 0, err
    assert out == "start_errors = 0\nreset_edges = 11\nstep_errors = 0\n"


def test_missing_settings_are_named(monkeypatch, capsys):
    for variable in ("SIGNOFF_DIR", reset.RATE_VARIABLE):
        monkeypatch.delenv(variable, raising=False)
    status, out, err = run([], capsys)
    assert status == 1
    assert out == ""
    assert "SIGNOFF_DIR" in err and reset.RATE_VARIABLE in err


def test_truncated_file_fails(record_file, tmp_path, capsys):
    text = record_file.read_text()
    cut = tmp_path / "cut.dat"
    cut.write_text(text[: len(text) // 2 + 7])
    cut.with_suffix(".stop").write_text(record_file.with_suffix(".stop").read_text())
    status, out, err = run(["--file", cut, "--chip-rate", RATE], capsys)
    assert status == 1
    assert out == ""
    assert str(cut) in err


def test_record_cut_at_a_line_end_fails(record_file, tmp_path, capsys):
    text = record_file.read_text()
    cut = tmp_path / "cut.dat"
    cut.write_text(text[: text.index("\n", len(text) // 2) + 1])
    cut.with_suffix(".stop").write_text(record_file.with_suffix(".stop").read_text())
    status, out, err = run(["--file", cut, "--chip-rate", RATE], capsys)
    assert status == 1
    assert out == ""
    assert "planned" in err


def test_record_without_bench_clock_fails(tmp_path, capsys):
    time, columns = reset_record()
    path = generate.write(tmp_path / "reset.dat", time, columns, reset.COLUMNS[1:])
    status, out, err = run(["--file", path, "--chip-rate", RATE], capsys)
    assert status == 1
    assert out == ""
    assert "no column 'bclk'" in err


def test_missing_stop_file_fails(record_file, capsys):
    record_file.with_suffix(".stop").unlink()
    status, out, err = run(["--file", record_file, "--chip-rate", RATE], capsys)
    assert status == 1
    assert out == ""
    assert "reset.stop: file not found" in err


# flip-point runs: the early side lets go one clock edge before the late side

def measured_flip(early=None, late=None, rate=RATE):
    early = {"count": 11, **(early or {})}
    late = {"count": 12, **(late or {})}
    return reset.measure_flip(reset_record(rate=rate, **early), reset_record(rate=rate, **late), rate)


def test_flip_point_runs_pass():
    assert measured_flip() == {"start_errors": 0, "step_errors": 0,
                               "reset_edges_early": 11, "reset_edges_late": 12}


def test_flip_point_runs_at_125():
    assert measured_flip(rate=125)["reset_edges_late"] == 12


@pytest.mark.parametrize("late_count", [11, 13], ids=["same_edge", "two_edges_later"])
def test_flip_point_runs_not_one_edge_apart_are_an_error(late_count):
    with pytest.raises(MeasurementError, match="do not straddle the flip point"):
        measured_flip(late={"count": late_count})


def test_flip_point_runs_in_the_wrong_order_are_an_error():
    with pytest.raises(MeasurementError, match="-1 periods after"):
        measured_flip(early={"count": 12}, late={"count": 11})


@pytest.mark.parametrize("swap", [False, True], ids=["early_worse", "late_worse"])
def test_flip_point_start_errors_take_the_worse_side(swap):
    # stages flipped after each run's own last reset edge: one in one run, two in the other
    early_stages, late_stages = ((3, 8), (3,)) if swap else ((3,), (3, 8))
    early = {"flips": [(FIRST + 10, stage) for stage in early_stages]}
    late = {"flips": [(FIRST + 11, stage) for stage in late_stages]}
    assert measured_flip(early, late)["start_errors"] == 2


@pytest.mark.parametrize("swap", [False, True], ids=["early_worse", "late_worse"])
def test_flip_point_step_errors_take_the_worse_side(swap):
    # a flipped free-running state counts two steps, one on the record's last edge counts one
    two = {"flips": [(FIRST + 14, 6)]}
    one = {"flips": [(PERIODS - 1, 6)]}
    early, late = (one, two) if swap else (two, one)
    figures = measured_flip(early, late)
    assert figures["step_errors"] == 2
    assert figures["start_errors"] == 0


def test_flip_point_late_record_too_short_is_an_error():
    time, columns = reset_record(count=12)
    keep = time < (PERIODS - 2.5) * PERIOD
    late = (time[keep], {name: value[keep] for name, value in columns.items()})
    with pytest.raises(MeasurementError, match="ends 9 free-running edges after"):
        reset.measure_flip(reset_record(count=11), late, RATE)


@pytest.fixture
def flip_folder(tmp_path):
    for side, count in (("early", 11), ("late", 12)):
        time, columns = reset_record(count=count)
        generate.write(tmp_path / f"reset_{side}.dat", time, columns, reset.COLUMNS)
    return tmp_path


def test_flip_point_figures_from_signoff_folder(flip_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(flip_folder))
    monkeypatch.setenv(reset.RATE_VARIABLE, str(RATE))
    monkeypatch.setenv(reset.FLIP_VARIABLE, "1.0")
    status, out, err = run([], capsys)
    assert status == 0, err
    assert out == "start_errors = 0\nstep_errors = 0\nreset_edges_early = 11\nreset_edges_late = 12\n"


def test_flip_point_off_reads_the_single_record(flip_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(flip_folder))
    monkeypatch.setenv(reset.RATE_VARIABLE, str(RATE))
    monkeypatch.setenv(reset.FLIP_VARIABLE, "0")
    status, out, err = run([], capsys)
    assert status == 1
    assert out == ""
    assert "reset.dat: file not found" in err


def test_flip_point_missing_late_record_fails(flip_folder, monkeypatch, capsys):
    (flip_folder / "reset_late.dat").unlink()
    status, out, err = run(["--early", flip_folder / "reset_early.dat", "--late", flip_folder / "reset_late.dat",
                            "--chip-rate", RATE], capsys)
    assert status == 1
    assert out == ""
    assert "reset_late.dat: file not found" in err


def test_flip_point_garbled_setting_fails(flip_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(flip_folder))
    monkeypatch.setenv(reset.RATE_VARIABLE, str(RATE))
    monkeypatch.setenv(reset.FLIP_VARIABLE, "yes")
    status, out, err = run([], capsys)
    assert status == 1
    assert out == ""
    assert f"{reset.FLIP_VARIABLE}='yes' is not a number" in err


def test_flip_point_truncated_record_fails(flip_folder, capsys):
    path = flip_folder / "reset_early.dat"
    text = path.read_text()
    path.write_text(text[: text.index("\n", len(text) // 2) + 1])
    status, out, err = run(["--flip-point", "--early", path, "--late", flip_folder / "reset_late.dat",
                            "--chip-rate", RATE], capsys)
    assert status == 1
    assert out == ""
    assert "planned" in err


def test_flip_point_with_a_single_file_fails(record_file, capsys):
    status, out, err = run(["--flip-point", "--file", record_file, "--chip-rate", RATE], capsys)
    assert status == 1
    assert out == ""
    assert "--early and --late" in err
