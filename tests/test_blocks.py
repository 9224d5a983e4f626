import math
import re
from pathlib import Path

import numpy as np
import pytest

from cases import generate
from maize import blocks
from maize.measure import MeasurementError
from maize.wavefile import WaveFileError, read

CASES = Path(__file__).parent / "cases"
OFFSETS = ["offset1", "offset2", "offset3", "offset4"]


def flip_flop(tmp_path, **options):
    path = generate.write(tmp_path / "latch.dat", *generate.flip_flop_record(**options),
                          names=list(blocks.LATCH_COLUMNS))
    return blocks.flip_flop_figures(*read(path, blocks.LATCH_COLUMNS))


def fails_at(path, line, names, pattern=""):
    with pytest.raises(WaveFileError) as caught:
        blocks.read_figures(path, names)
    message = str(caught.value)
    where = str(path) if line is None else f"{path}, line {line}:"
    assert message.startswith(where), message
    assert re.search(pattern, message), message


# flip-flop record

def test_known_margins_and_levels(tmp_path):
    figures = flip_flop(tmp_path, margins={"reset_slave": (0.25, 0.18), "master": (0.12, 0.3)})
    assert figures["reset_slave_margin_up_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["reset_slave_margin_down_v"] == pytest.approx(0.18, abs=1e-3)
    assert figures["master_margin_up_v"] == pytest.approx(0.12, abs=1e-3)
    assert figures["master_margin_down_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["slave_margin_up_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["swing_v"] == pytest.approx(generate.SWING, rel=0.01)
    # CK and CKB each carry half of the differential clock swing
    assert figures["clock_high_v"] == pytest.approx(generate.CLOCK_COMMON + generate.CLOCK_SWING / 4,
                                                    abs=1e-3)
    assert figures["clock_low_v"] == pytest.approx(generate.CLOCK_COMMON - generate.CLOCK_SWING / 4,
                                                   abs=1e-3)
    assert figures["input_common_v"] == pytest.approx(generate.FLIP_FLOP_LEVELS["slave_common"])


def test_clock_slope(tmp_path):
    # (1 + tanh(t/tau))/2 rises at 1/(2 tau) through its middle
    slope = generate.CLOCK_SWING / (2 * generate.EDGE_TIME)
    assert flip_flop(tmp_path)["clock_slope_v_per_s"] == pytest.approx(slope, rel=0.05)


def test_margins_swapped_directions(tmp_path):
    figures = flip_flop(tmp_path, margins={"master": (0.3, 0.12)})
    assert figures["master_margin_up_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["master_margin_down_v"] == pytest.approx(0.12, abs=1e-3)


@pytest.mark.parametrize("index", [1, 12], ids=["early", "late"])
def test_weak_closing_first_or_last(tmp_path, index):
    # index 1 is a falling input, 12 a rising one
    figures = flip_flop(tmp_path, planted={("slave", index): 0.05})
    side = "down" if index % 2 else "up"
    other = "up" if index % 2 else "down"
    assert figures[f"slave_margin_{side}_v"] == pytest.approx(0.05, abs=1e-3)
    assert figures[f"slave_margin_{other}_v"] == pytest.approx(0.3, abs=1e-3)


def test_input_on_the_wrong_side(tmp_path):
    figures = flip_flop(tmp_path, planted={("reset_master", 4): -0.02})
    assert figures["reset_master_margin_up_v"] == pytest.approx(-0.02, abs=1e-3)


def test_stuck_latch_gives_a_negative_margin(tmp_path):
    figures = flip_flop(tmp_path, stuck=["reset_master"])
    assert figures["reset_master_margin_up_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["reset_master_margin_down_v"] == pytest.approx(-0.3, abs=1e-3)
    assert figures["master_margin_down_v"] == pytest.approx(0.3, abs=1e-3)


def test_latch_that_never_reads_fails(tmp_path):
    time, columns = generate.flip_flop_record()
    columns["slave_read"] = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="no current on the read side"):
        blocks.flip_flop_figures(time, columns)


def test_few_closings_fail():
    time, columns = generate.flip_flop_record(periods=5)
    with pytest.raises(MeasurementError, match="at least"):
        blocks.flip_flop_figures(time, columns)


def test_slope_at_known_line():
    time = np.linspace(0, 1e-9, 101)
    assert blocks.slope_at(time, 3e8 * time - 0.1, np.array([2e-10, 7e-10])) == pytest.approx(3e8)


def test_garbled_flip_flop_record_names_the_file(tmp_path):
    path = generate.write(tmp_path / "latch.dat", *generate.flip_flop_record(),
                          names=list(blocks.LATCH_COLUMNS))
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e-", "e*", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveFileError, match=re.escape(f"{path}, line 41")):
        read(path, blocks.LATCH_COLUMNS)


def test_missing_flip_flop_record_names_the_file(tmp_path):
    with pytest.raises(WaveFileError, match=re.escape(f"{tmp_path / 'latch.dat'}: file not found")):
        read(tmp_path / "latch.dat", blocks.LATCH_COLUMNS)


# offsets and noise

def test_offset_sigma_known():
    assert blocks.offset_sigma([-0.01, 0.01, -0.01, 0.01]) == pytest.approx(0.01 * math.sqrt(4 / 3))


def test_offset_sigma_needs_two():
    with pytest.raises(MeasurementError):
        blocks.offset_sigma([0.003])


def test_thermal_density_known():
    # 1 kohm at 27 C: 4.07 nV/rtHz
    assert blocks.thermal_density(1e3, 27) == pytest.approx(4.07e-9, rel=0.01)


def test_noise_figures_known():
    resistance = 20e3
    printed = {"resistor_v": resistance * blocks.RESISTOR_CURRENT,
               "resistor_noise_density": blocks.thermal_density(resistance, -40),
               "ck_noise_rms": 2e-3}
    figures = blocks.noise_figures(printed, 2e9, -40)
    assert figures["jitter_s"] == pytest.approx(1e-12)
    assert figures["ck_noise_v"] == pytest.approx(2e-3)


@pytest.mark.parametrize("share", [0.5, 0.0, 2.0])
def test_silent_or_loud_resistor_fails(share):
    printed = {"resistor_v": 0.02, "resistor_noise_density": share * blocks.thermal_density(2e4, 85),
               "ck_noise_rms": 2e-3}
    with pytest.raises(MeasurementError, match="res_high_po"):
        blocks.noise_figures(printed, 2e9, 85)


def test_flat_clock_fails():
    printed = {"resistor_v": 0.02, "resistor_noise_density": blocks.thermal_density(2e4, 27),
               "ck_noise_rms": 2e-3}
    with pytest.raises(MeasurementError, match="slope"):
        blocks.noise_figures(printed, 0.0, 27)


# figure files

def test_reads_printed_figures(tmp_path):
    path = tmp_path / "offset.txt"
    path.write_text("offset1 = -8.41206e-03\noffset2 = 6.036737e-04\n  offset3 = 5.16494E-03  \n"
                    "offset4 = 1\n")
    figures = blocks.read_figures(path, OFFSETS)
    assert figures == {"offset1": -8.41206e-03, "offset2": 6.036737e-04, "offset3": 5.16494e-03,
                       "offset4": 1.0}


@pytest.mark.parametrize("name, line, pattern", [
    ("figures_cut.txt", 4, "no newline"),
    ("figures_garbled.txt", 2, "offset2 is not a number"),
    ("figures_missing.txt", None, "no figure offset3"),
    ("figures_empty.txt", 4, "offset4 is not a number"),
])
def test_broken_figure_files(name, line, pattern):
    fails_at(CASES / name, line, OFFSETS, pattern)


def test_missing_figure_file(tmp_path):
    fails_at(tmp_path / "noise.txt", None, blocks.NOISE_NAMES, "file not found")


def test_figure_printed_twice(tmp_path):
    path = tmp_path / "offset.txt"
    path.write_text("offset1 = 1e-3\noffset1 = 2e-3\n")
    fails_at(path, 2, ["offset1"], "twice")


def test_figure_not_finite(tmp_path):
    path = tmp_path / "offset.txt"
    path.write_text("offset1 = 1e999\n")
    fails_at(path, 1, ["offset1"], "not finite")


def test_line_without_a_figure(tmp_path):
    path = tmp_path / "offset.txt"
    path.write_text("offset1 = 1e-3\nError: measure offset2 failed\n")
    fails_at(path, 2, ["offset1"], "'name = number' expected")


# decks

HEADER = "* ss_cold\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp -40\n.param vdd=1.62\n"


def test_header_supply_and_seed(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    kept = blocks.header_text(path, 1.25)
    assert ".param vdd=1.25\n" in kept and ".option seed=1" in kept and "1.62" not in kept
    assert ".option seed" not in blocks.header_text(path, 1.25, keep_seed=False)


def test_header_without_supply_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace(".param vdd=1.62\n", ""))
    with pytest.raises(blocks.RunError, match=re.escape(str(path))):
        blocks.header_text(path, 1.25)


def test_run_deck_is_written_around_the_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    folder = blocks.write_run(tmp_path / "run", blocks.NOISE_DECK, header, netlist, 1.3)
    lines = (folder / "run.sp").read_text().split("\n")
    assert lines[0].startswith("MAIZE model block")
    assert lines[1] == ".include header.spice"
    assert lines[2] == f".include {(tmp_path / 'cells.spice').resolve()}"
    assert (folder / ".spiceinit").read_text() == "set num_threads=1\n"
    assert ".param vdd=1.3" in (folder / "header.spice").read_text()


def test_offset_lines_are_separate_instances():
    lines, names = blocks.offset_extra(count=3)
    instances = [line for line in lines if line.startswith("xlatch")]
    assert len(instances) == 3 and not any(" m=" in line for line in instances)
    assert names == ["offset1", "offset2", "offset3"]
    assert lines[-1] == ".end"


def test_corner_settings_name_what_is_missing():
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER, SIGNOFF_NETLIST"):
        blocks.corner_settings({"SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40", "SIGNOFF_DIR": "/tmp"})


# operating point of the flip-flop run

def test_latch_deck_prints_every_operating_figure():
    text = blocks.LATCH_DECK.read_text()
    printed = re.findall(r'echo "(\w+) = \$&\w+" >>? latch_op\.txt', text)
    assert sorted(printed) == sorted(blocks.OPERATING_NAMES)


def test_operating_figures_known_and_missing(tmp_path):
    path = tmp_path / "latch_op.txt"
    lines = [f"{name} = {index + 1}.5E-05" for index, name in enumerate(blocks.OPERATING_NAMES)]
    path.write_text("\n".join(lines) + "\n")
    figures = blocks.read_figures(path, blocks.OPERATING_NAMES)
    assert figures["replica_vdsat"] == pytest.approx(1.5e-5)
    assert figures["reset_vdsat"] == pytest.approx(9.5e-5)
    assert figures["level_source_current"] == pytest.approx(10.5e-5)
    path.write_text("\n".join(lines[:-1]) + "\n")
    fails_at(path, None, blocks.OPERATING_NAMES, "no figure level_middle_v")
