from pathlib import Path

import numpy as np
import pytest

from cases import generate
from maize import chips, reference
from maize.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
COUNT = 64
FIGURES = ["chip_errors", "rf_chip_errors", "extra_crossings", "spike_pct", "swing_mvppd", "power_mw",
           "rf_level_mv", "rf_power_dbm", "edge_ps"]
LATCH_FIGURES = ["latch_read_error_pct", "latch_hold_error_pct", "latch_read_mean_pct", "latch_hold_mean_pct",
                 "latch_swing_error_pct", "tail_vds_min_v"]
EXPECTED = reference.sequence(COUNT + 2)
STEADY = [index for index in range(COUNT - 1) if EXPECTED[index] == EXPECTED[index + 1]]
CHANGING = [index for index in range(COUNT - 1) if EXPECTED[index] != EXPECTED[index + 1]]


def measured(chip_rate=500, count=COUNT, **options):
    time, columns = generate.chip_record(chip_rate, count, **options)
    figures, problems = chips.measure(time, columns, chip_rate, count)
    assert not problems
    return figures


def run(arguments, capsys):
    status = chips.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return status, output.out, output.err


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def clean():
    return measured()


@pytest.fixture(scope="module")
def clean_125_file(tmp_path_factory):
    time, columns = generate.chip_record(125, 128)
    path = tmp_path_factory.mktemp("chip") / "chip.dat"
    return generate.write(path, time, columns, generate.CHIP_COLUMNS)


# known waveforms

def test_clean_code(clean):
    assert clean["chip_errors"] == 0
    assert clean["rf_chip_errors"] == 0
    assert clean["extra_crossings"] == 0
    assert clean["spike_pct"] < 0.5
    assert clean["swing_mvppd"] == pytest.approx(2e3 * generate.SWING, rel=0.02)
    assert clean["power_mw"] == pytest.approx(generate.expected_power_mw(500), rel=0.005)


def test_clean_code_at_125_from_file(clean_125_file, capsys):
    status, out, err = run(["--file", clean_125_file, "--chip-rate", 125, "--chips", 128], capsys)
    assert status == 0, err
    figures = printed(out)
    assert list(figures) == FIGURES
    assert figures["chip_errors"] == 0
    assert figures["rf_chip_errors"] == 0
    assert figures["extra_crossings"] == 0
    assert figures["spike_pct"] < 0.5
    assert figures["swing_mvppd"] == pytest.approx(800, rel=0.02)
    assert figures["power_mw"] == pytest.approx(generate.expected_power_mw(125), rel=0.005)


def test_power_is_time_weighted(clean):
    # the record is sampled densely where the edge current flows, so a plain mean reads high
    time, columns = generate.chip_record(500, COUNT)
    plain = 1e3 * np.mean(columns["vdd"] * columns["idd"])
    assert plain > 1.01 * generate.expected_power_mw(500)
    assert clean["power_mw"] == pytest.approx(generate.expected_power_mw(500), rel=0.005)


# planted spikes and reversals

@pytest.mark.parametrize("share", [0.04, 0.06])
@pytest.mark.parametrize("direction", [1, -1], ids=["toward_zero", "away_from_zero"])
@pytest.mark.parametrize("windows", [STEADY, CHANGING], ids=["clock_edge_spike", "reversal"])
def test_planted_excursion(share, direction, windows):
    figures = measured(excursions={windows[len(windows) // 2]: direction * share})
    assert figures["spike_pct"] == pytest.approx(100 * share, abs=0.25)
    assert (figures["spike_pct"] > 5) == (share > 0.05)
    assert figures["chip_errors"] == 0
    assert figures["extra_crossings"] == 0


@pytest.mark.parametrize("windows", [STEADY, CHANGING], ids=["between_equal_chips", "after_transition"])
def test_large_spike_away_from_zero(windows):
    figures = measured(excursions={windows[2]: -0.3})
    assert figures["spike_pct"] == pytest.approx(30, abs=0.5)
    assert figures["extra_crossings"] == 0


@pytest.mark.parametrize("first, last", [(0.06, 0.03), (0.03, 0.06), (-0.06, 0.03), (0.03, -0.06),
                                         (0.06, -0.03), (-0.03, 0.06)])
def test_worst_spike_first_or_last(first, last):
    figures = measured(excursions={0: first, COUNT - 2: last})
    assert figures["spike_pct"] == pytest.approx(6, abs=0.25)


@pytest.mark.parametrize("toward, away", [(0.03, 0.06), (0.06, 0.03)])
def test_worst_spike_of_both_directions_in_steady_windows(toward, away):
    figures = measured(excursions={STEADY[1]: toward, STEADY[-2]: -away})
    assert figures["spike_pct"] == pytest.approx(6, abs=0.25)


@pytest.mark.parametrize("first, last", [(0.9, 0.95), (0.95, 0.9)])
def test_worst_swing_first_or_last_one(first, last):
    ones = np.flatnonzero(EXPECTED[:COUNT] == 1)
    figures = measured(levels={ones[0]: first, ones[-1]: last})
    assert figures["swing_mvppd"] == pytest.approx(1e3 * generate.SWING * 1.9, abs=1)


@pytest.mark.parametrize("first, last", [(0.85, 0.95), (0.95, 0.85)])
def test_worst_swing_first_or_last_zero(first, last):
    zeros = np.flatnonzero(EXPECTED[:COUNT] == 0)
    figures = measured(levels={zeros[0]: first, zeros[-1]: last})
    assert figures["swing_mvppd"] == pytest.approx(1e3 * generate.SWING * 1.85, abs=1)


def test_double_crossing_in_steady_window():
    figures = measured(excursions={STEADY[3]: 0.6})
    assert figures["extra_crossings"] == 2
    assert figures["spike_pct"] == pytest.approx(60, abs=1)
    assert figures["chip_errors"] == 0


def test_ring_back_through_zero_after_transition():
    figures = measured(excursions={CHANGING[3]: 0.6, STEADY[5]: 0.6})
    assert figures["extra_crossings"] == 4


# wrong code or carrier

@pytest.mark.parametrize("shifted", [
    reference.sequence(COUNT + 3)[1:],
    np.concatenate(([1], reference.sequence(COUNT + 1))),
], ids=["early", "late"])
def test_one_chip_shift(shifted):
    expected_errors = int(np.count_nonzero(shifted[:COUNT] != EXPECTED[:COUNT]))
    assert expected_errors > COUNT // 4
    figures = measured(code=shifted)
    assert figures["chip_errors"] == expected_errors
    assert figures["rf_chip_errors"] == expected_errors


@pytest.mark.parametrize("amplitude, errors", [(3e-6, COUNT), (0.04, COUNT), (0.06, 0), (0.3, 0)])
def test_rf_amplitude_floor(amplitude, errors):
    figures = measured(rf_scale=amplitude / generate.RF_AMPLITUDE)
    assert figures["rf_chip_errors"] == errors
    assert figures["chip_errors"] == 0


@pytest.mark.parametrize("level, errors", [(0.12, 1), (0.2, 0)])
@pytest.mark.parametrize("position", [0, -1], ids=["first_one", "last_one"])
def test_one_weak_rf_chip(level, errors, position):
    # the chip's own swing is cut too, but stays well clear of zero at the buffer output
    one = np.flatnonzero(EXPECTED[:COUNT] == 1)[position]
    figures = measured(levels={one: level})
    assert figures["rf_chip_errors"] == errors
    assert figures["chip_errors"] == 0


def test_rf_errors_counts_weak_and_wrong_chips():
    phasors = np.array([0.2, -0.2, 0.04, -0.06, 0.2]) * np.exp(0.5j)
    assert chips.rf_errors(phasors, 0.5, [1, 0, 1, 0, 0]) == 2
    assert chips.rf_errors(phasors, 0.5, [1, 0, 1, 0, 1]) == 1
    assert chips.rf_errors(-phasors, 0.5, [1, 0, 1, 0, 1]) == 5


def test_inverted_carrier():
    figures = measured(invert_carrier=True)
    assert figures["chip_errors"] == 0
    assert figures["rf_chip_errors"] == COUNT


@pytest.fixture(params=[None, 150.0, -120.0], ids=["documented", "at_150", "at_minus_120"])
def documented_phase(request, monkeypatch):
    if request.param is not None:
        monkeypatch.setattr(reference, "CODE_PLUS_PHASE_DEG", request.param)
    return reference.CODE_PLUS_PHASE_DEG


@pytest.mark.parametrize("offset, errors", [(-80, 0), (80, 0), (100, COUNT), (-100, COUNT)])
def test_fitted_phase_stays_near_documented_phase(documented_phase, offset, errors):
    assert measured(modulator_phase_deg=documented_phase + offset)["rf_chip_errors"] == errors


def test_inverted_carrier_away_from_zero_phase(documented_phase):
    figures = measured(modulator_phase_deg=documented_phase + 30, invert_carrier=True)
    assert figures["rf_chip_errors"] == COUNT


# internal clock against the bench clock

@pytest.mark.parametrize("delay", [20e-12, 120e-12, 0.9e-9])
def test_any_fixed_clock_delay(delay):
    figures = measured(clock_delay=delay)
    assert figures["chip_errors"] == 0
    assert figures["rf_chip_errors"] == 0
    assert figures["swing_mvppd"] == pytest.approx(2e3 * generate.SWING, rel=0.02)


@pytest.mark.parametrize("edge", [3, 12, 30, 60],
                         ids=["in_reset", "at_chip_4", "at_chip_22", "at_chip_52"])
def test_swallowed_internal_edge_fails(edge):
    time, columns = generate.chip_record(500, COUNT, swallowed=[edge])
    with pytest.raises(MeasurementError, match="no internal clock edge for the bench clock edge"):
        chips.measure(time, columns, 500, COUNT)


@pytest.mark.parametrize("period", [3, 30], ids=["in_reset", "at_chip_22"])
def test_extra_internal_edge_fails(period):
    time, columns = generate.chip_record(500, COUNT, glitches=[period])
    with pytest.raises(MeasurementError, match="two internal clock edges"):
        chips.measure(time, columns, 500, COUNT)


def test_internal_clock_stopping_before_the_end_fails():
    time, columns = generate.chip_record(500, COUNT)
    _, _, rising, _ = generate.chip_timing(500, COUNT + 2)
    low = generate.CLOCK_COMMON - generate.CLOCK_SWING / 2
    stopped = time > rising[-3] - 0.25e-9
    columns["ck"] = np.where(stopped, low, columns["ck"])
    columns["ckb"] = np.where(stopped, 2 * generate.CLOCK_COMMON - low, columns["ckb"])
    with pytest.raises(MeasurementError, match="internal clock edges against"):
        chips.measure(time, columns, 500, COUNT)


def test_internal_clock_drifting_off_its_delay_fails():
    # 1% of a period later each period from 100 ns on, so every interval stays in tolerance
    time, columns = generate.chip_record(500, COUNT)
    drift = 0.01 * np.maximum(time - 100e-9, 0)
    for name in ("ck", "ckb"):
        columns[name] = np.interp(time - drift, time, columns[name])
    with pytest.raises(MeasurementError, match="ps behind its bench edge"):
        chips.measure(time, columns, 500, COUNT)


def test_bench_clock_at_another_rate_fails():
    time, columns = generate.chip_record(500, 16)
    columns["bclk"] = generate.BENCH_CLOCK_AMPLITUDE * np.sin(2 * np.pi * 250e6 * time)
    with pytest.raises(MeasurementError, match="bench clock period"):
        chips.measure(time, columns, 500, 16)


def test_internal_clock_at_half_rate_fails():
    time, columns = generate.chip_record(500, 16)
    clock = np.sign(np.sin(np.pi * 500e6 * (time - 0.5e-9)))
    columns["ck"], columns["ckb"] = 1 + 0.15 * clock, 1 - 0.15 * clock
    with pytest.raises(MeasurementError, match="internal clock"):
        chips.measure(time, columns, 500, 16)


# measurement functions

def test_worst_excursion_both_orders():
    time = np.linspace(0, 3, 301)
    samples = np.array([0.5, 1.5, 2.5])
    dips = [(1.0, 0.1), (2.0, 0.3)]
    for order in (dips, dips[::-1]):
        diff = np.full_like(time, 0.4)
        for (center, _), (_, depth) in zip(dips, order):
            diff -= depth * np.exp(-0.5 * ((time - center) / 0.05) ** 2)
        assert chips.worst_excursion(time, diff, samples) == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("low", [-0.4, 0.4], ids=["low_chips", "high_chips"])
def test_worst_excursion_away_from_zero_both_orders(low):
    time = np.linspace(0, 3, 301)
    samples = np.array([0.5, 1.5, 2.5])
    spikes = [0.1, -0.25]
    for order in (spikes, spikes[::-1]):
        diff = np.full_like(time, low)
        for center, size in zip((1.0, 2.0), order):
            diff -= np.sign(low) * size * np.exp(-0.5 * ((time - center) / 0.05) ** 2)
        assert chips.worst_excursion(time, diff, samples) == pytest.approx(0.25, abs=1e-3)


def test_reversal_on_falling_transition():
    time = np.linspace(0, 1, 1001)
    diff = 0.4 - 0.8 * (time > 0.3) + 0.05 * np.exp(-0.5 * ((time - 0.6) / 0.02) ** 2)
    assert chips.worst_excursion(time, diff, np.array([0.1, 0.9])) == pytest.approx(0.05, abs=1e-3)


def test_eye_both_orders():
    values = np.array([0.40, 0.35, -0.40, -0.30, 0.38])
    bits = np.array([1, 1, 0, 0, 1])
    assert chips.eye_mv(values, bits) == pytest.approx(650)
    assert chips.eye_mv(values[::-1], bits[::-1]) == pytest.approx(650)


def test_eye_needs_both_chip_values():
    with pytest.raises(MeasurementError):
        chips.eye_mv(np.array([0.4, 0.4]), np.array([1, 1]))


def test_extra_crossings_counts_pairs():
    time = np.linspace(0, 4, 4001)
    diff = np.where((time > 0.8) & (time < 1.0), -0.1, 0.4)
    diff = np.where(time > 2.0, -0.4, diff)
    diff = np.where((time > 2.3) & (time < 2.4), 0.1, diff)
    samples = np.array([0.5, 1.5, 2.5, 3.5])
    assert chips.extra_crossings(time, diff, samples) == 4


@pytest.mark.parametrize("angle, expected", [(100, -80), (80, 80), (-100, 80), (-80, -80)])
def test_code_plus_phase_branch(documented_phase, angle, expected):
    phasors = np.array([1, -1, -1, 1]) * np.exp(1j * np.radians(angle + documented_phase))
    phase = np.degrees(chips.code_plus_phase(phasors)) - documented_phase
    assert (phase - expected + 180) % 360 - 180 == pytest.approx(0, abs=1e-9)


def test_mean_power_weights_by_time():
    time = np.concatenate((np.linspace(0, 1, 1001), np.linspace(1.1, 2, 10)))
    idd = np.where(time <= 1, 10e-3, 20e-3)
    power = chips.mean_power_mw(time, np.full_like(time, 1.8), idd, 0, 2)
    assert power == pytest.approx(27, rel=0.03)


# records that cannot be measured

def test_too_few_edges_is_an_error():
    time, columns = generate.chip_record(500, COUNT)
    keep = time < time[-1] / 2
    with pytest.raises(MeasurementError, match="clock edges"):
        chips.measure(time[keep], {name: value[keep] for name, value in columns.items()}, 500, COUNT)


def test_record_ending_inside_last_chip_is_an_error():
    time, columns = generate.chip_record(500, COUNT)
    _, launches, _, _ = generate.chip_timing(500, COUNT)
    keep = time < launches[-1] + 0.5e-9
    with pytest.raises(MeasurementError, match="before the end of chip"):
        chips.measure(time[keep], {name: value[keep] for name, value in columns.items()}, 500, COUNT)


def test_wrong_chip_rate_is_an_error():
    time, columns = generate.chip_record(500, 16)
    with pytest.raises(MeasurementError, match="clock period"):
        chips.measure(time, columns, 125, 16)


def test_reset_never_released_is_an_error():
    time, columns = generate.chip_record(500, 16)
    columns["rst"] = columns["vdd"].copy()
    with pytest.raises(MeasurementError, match="RST"):
        chips.measure(time, columns, 500, 16)


def test_second_reset_is_an_error():
    time, columns = generate.chip_record(500, 16)
    late = (time > 40e-9) & (time < 42e-9)
    columns["rst"] = np.where(late, columns["vdd"], columns["rst"])
    with pytest.raises(MeasurementError, match="rises again"):
        chips.measure(time, columns, 500, 16)


# command line

@pytest.fixture(scope="module")
def short_file(tmp_path_factory):
    time, columns = generate.chip_record(500, 16)
    folder = tmp_path_factory.mktemp("signoff")
    generate.write(folder / "latches.dat", *generate.latch_record())
    return generate.write(folder / "chip.dat", time, columns, generate.CHIP_COLUMNS)


@pytest.mark.parametrize("rate, count", [("500", "16"), ("500.0", "16.0")])
def test_settings_from_environment(short_file, monkeypatch, capsys, rate, count):
    monkeypatch.setenv("SIGNOFF_DIR", str(short_file.parent))
    monkeypatch.setenv(chips.RATE_VARIABLE, rate)
    monkeypatch.setenv(chips.CHIPS_VARIABLE, count)
    status, out, err = run([], capsys)
    assert status == 0, err
    assert list(printed(out)) == FIGURES + LATCH_FIGURES
    assert printed(out)["latch_swing_error_pct"] == pytest.approx(0, abs=1e-6)
    assert printed(out)["chip_errors"] == 0


@pytest.mark.parametrize("count", ["16.5", "-16", "sixteen"])
def test_chip_count_must_be_whole(short_file, monkeypatch, capsys, count):
    monkeypatch.setenv("SIGNOFF_DIR", str(short_file.parent))
    monkeypatch.setenv(chips.RATE_VARIABLE, "500")
    monkeypatch.setenv(chips.CHIPS_VARIABLE, count)
    status, out, err = run([], capsys)
    assert status == 1
    assert out == ""
    assert "whole number" in err


def test_missing_settings_are_named(monkeypatch, capsys):
    for variable in ("SIGNOFF_DIR", chips.RATE_VARIABLE, chips.CHIPS_VARIABLE):
        monkeypatch.delenv(variable, raising=False)
    status, out, err = run([], capsys)
    assert status == 1
    assert out == ""
    for variable in ("SIGNOFF_DIR", chips.RATE_VARIABLE, chips.CHIPS_VARIABLE):
        assert variable in err


def test_short_record_prints_no_figures(short_file, tmp_path, capsys):
    lines = short_file.read_text().split("\n")
    cut = tmp_path / "chip.dat"
    cut.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    cut.with_suffix(".stop").write_text(short_file.with_suffix(".stop").read_text())
    status, out, err = run(["--file", cut, "--chip-rate", 500, "--chips", 16], capsys)
    assert status == 1
    assert out == ""
    assert "planned" in err


def test_record_without_stop_file_fails(short_file, tmp_path, capsys):
    record = tmp_path / "chip.dat"
    record.write_text(short_file.read_text())
    status, out, err = run(["--file", record, "--chip-rate", 500, "--chips", 16], capsys)
    assert status == 1
    assert out == ""
    assert "chip.stop: file not found" in err


def test_record_without_bench_clock_fails(tmp_path, capsys):
    time, columns = generate.chip_record(500, 16)
    names = [name for name in generate.CHIP_COLUMNS if name != "bclk"]
    path = generate.write(tmp_path / "chip.dat", time, columns, names)
    status, out, err = run(["--file", path, "--chip-rate", 500, "--chips", 16], capsys)
    assert status == 1
    assert out == ""
    assert "no column 'bclk'" in err


def test_broken_file_names_file_and_line(capsys):
    path = CASES / "missing_column.dat"
    status, out, err = run(["--file", path, "--chip-rate", 500, "--chips", 16], capsys)
    assert status == 1
    assert out == ""
    assert f"{path}, line 1:" in err


def test_rf_level_and_power_of_a_known_amplitude(clean):
    # 0.3 V differential peak into 100 ohm is 0.45 mW
    assert clean["rf_level_mv"] == pytest.approx(1e3 * generate.RF_AMPLITUDE, rel=0.02)
    assert clean["rf_power_dbm"] == pytest.approx(10 * np.log10(0.45), abs=0.15)


@pytest.mark.parametrize("first, second", [(0.5, 0.8), (0.8, 0.5)])
def test_weakest_rf_chip_in_either_order(first, second):
    figures = measured(levels={10: first, 20: second})
    assert figures["rf_level_mv"] == pytest.approx(0.5e3 * generate.RF_AMPLITUDE, rel=0.03)


def test_edge_time_of_a_known_step(clean):
    # (1 + tanh(t / tau)) / 2 passes 10% and 90% 2 atanh(0.8) tau apart
    assert clean["edge_ps"] == pytest.approx(1e12 * 2 * np.arctanh(0.8) * generate.EDGE_TIME, rel=0.05)


def test_edge_time_of_a_linear_ramp():
    time = np.linspace(0, 4e-9, 4001)
    diff = np.clip((time - 1e-9) / 200e-12, -1, 1) - np.clip((time - 3e-9) / 200e-12, 0, 2)
    found = chips.edge_times(time, diff, np.array([0.5e-9, 2e-9, 3.8e-9]))
    # 400 ps from -1 to +1, so 320 ps from 10% to 90% of the step
    assert found == pytest.approx([320e-12, 320e-12], rel=0.01)
