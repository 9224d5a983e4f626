import numpy as np
import pytest
from matplotlib import image

from maize import reference, spectrum

# one period of x^5 + x^2 + 1 from 00001, a(n) = a(n-3) xor a(n-5)
MSEQUENCE_31 = "0000100101100111110001101110101"
CHIP_RATE = 500e6
CARRIER = 2.45e9


def levels(chips):
    return 2 * np.array([int(chip) for chip in chips]) - 1


def polar(amplitude, degrees):
    return amplitude * np.exp(1j * np.radians(degrees))


def test_short_sequence_is_maximal_length():
    code = levels(MSEQUENCE_31)
    assert code.size == 31 and np.count_nonzero(code > 0) == 16
    correlation = [int(np.dot(code, np.roll(code, shift))) for shift in range(1, 31)]
    assert correlation == [-1] * 30


def test_maize_code_is_the_reference():
    code = spectrum.maize_code()
    assert code.size == reference.PERIOD
    assert np.count_nonzero(code > 0) == 512
    assert np.array_equal(code[:40], reference.code(reference.sequence(40)))


# nulls and lines

@pytest.mark.parametrize("chip_rate", [500e6, 125e6])
def test_nulls_at_the_chip_rate(chip_rate):
    code = levels(MSEQUENCE_31)
    frequencies, powers = spectrum.line_spectrum(code, chip_rate, CARRIER)
    below, above = spectrum.first_nulls(frequencies, powers, CARRIER)
    half_line = chip_rate / 31 / 2
    assert below == pytest.approx(CARRIER - chip_rate, abs=half_line)
    assert above == pytest.approx(CARRIER + chip_rate, abs=half_line)


@pytest.mark.parametrize("chip_rate", [500e6, 125e6])
def test_lines_spaced_by_the_chip_rate_over_the_period(chip_rate):
    code = levels(MSEQUENCE_31)
    frequencies, powers = spectrum.line_spectrum(code, chip_rate, CARRIER)
    assert spectrum.line_spacing(frequencies, powers) == pytest.approx(chip_rate / 31, rel=1e-9)


def test_maize_spectrum_at_both_rates():
    for chip_rate in (500e6, 125e6):
        frequencies, powers = spectrum.line_spectrum(spectrum.maize_code(), chip_rate, CARRIER)
        assert spectrum.line_spacing(frequencies, powers) == pytest.approx(chip_rate / 1023,
                                                                           rel=1e-9)
        below, above = spectrum.first_nulls(frequencies, powers, CARRIER)
        assert above - CARRIER == pytest.approx(chip_rate, abs=chip_rate / 1023 / 2)
        assert CARRIER - below == pytest.approx(chip_rate, abs=chip_rate / 1023 / 2)


def test_half_the_chip_rate_is_no_null():
    code = levels(MSEQUENCE_31)
    frequencies, powers = spectrum.line_spectrum(code, CHIP_RATE, CARRIER)
    near_half = np.argmin(np.abs(frequencies - (CARRIER + CHIP_RATE / 2)))
    assert powers[near_half] > powers.max() - 5


def test_lines_follow_the_envelope():
    code = levels(MSEQUENCE_31)
    frequencies, powers = spectrum.line_spectrum(code, CHIP_RATE, CARRIER, span=2.5)
    offsets = frequencies - CARRIER
    lines = (np.arange(offsets.size) - offsets.size // 2) % 31 != 0
    envelope = spectrum.envelope_dbc(offsets[lines], CHIP_RATE, count=31)
    assert np.allclose(powers[lines], envelope, atol=1e-9)
    # first line beside the carrier: (N + 1)/N^2 times sinc^2(1/31)
    assert powers[offsets.size // 2 + 1] == pytest.approx(
        10 * np.log10(32 / 31 ** 2 * np.sinc(1 / 31) ** 2), abs=1e-9)


def test_nulls_found_in_either_order():
    code = levels(MSEQUENCE_31)
    frequencies, powers = spectrum.line_spectrum(code, CHIP_RATE, CARRIER)
    assert (spectrum.first_nulls(frequencies[::-1], powers[::-1], CARRIER)
            == spectrum.first_nulls(frequencies, powers, CARRIER))


def test_no_null_in_a_narrow_spectrum_fails():
    code = levels(MSEQUENCE_31)
    frequencies, powers = spectrum.line_spectrum(code, CHIP_RATE, CARRIER, span=0.5)
    with pytest.raises(ValueError, match="no null"):
        spectrum.first_nulls(frequencies, powers, CARRIER)


# finite edges

def test_edge_time_adds_its_own_null():
    # 1/edge_time on line 77, between the second and third sidelobe nulls
    edge_time = 31 / (77 * CHIP_RATE)
    code = levels(MSEQUENCE_31)
    frequencies, sharp = spectrum.line_spectrum(code, CHIP_RATE, CARRIER, span=3)
    _, edged = spectrum.line_spectrum(code, CHIP_RATE, CARRIER, edge_time=edge_time, span=3)
    line = np.argmin(np.abs(frequencies - (CARRIER + 77 * CHIP_RATE / 31)))
    assert sharp[line] > -40
    assert edged[line] < -200


@pytest.mark.parametrize("edge_time", [0.2e-9, 0.8e-9, 2e-9])
def test_line_powers_add_up_to_the_total(edge_time):
    code = levels(MSEQUENCE_31)
    _, powers = spectrum.line_spectrum(code, CHIP_RATE, 1e12, edge_time=edge_time, span=80)
    assert np.sum(10 ** (powers / 10)) == pytest.approx(1, abs=2e-4)


def test_mean_square_of_the_edges():
    code = np.array([1, 1, -1, -1])
    assert spectrum.code_mean_square(code, CHIP_RATE, 0.0) == 1
    # two changes a period, each 0.6 chip of ramp: 1 - (2/3) * 0.6 * 2 / 4
    assert spectrum.code_mean_square(code, CHIP_RATE, 1.2e-9) == pytest.approx(0.8)


def test_edge_longer_than_a_chip_fails():
    with pytest.raises(ValueError, match="edge time"):
        spectrum.pulse_transform(0.0, CHIP_RATE, 2.5e-9)


def test_span_below_zero_frequency_fails():
    with pytest.raises(ValueError, match="below zero"):
        spectrum.line_spectrum(levels(MSEQUENCE_31), CHIP_RATE, CARRIER, span=5)


@pytest.mark.parametrize("code", [[0, 1, 1, 0], [1, -1, 0.5], [1]])
def test_code_not_of_levels_fails(code):
    with pytest.raises(ValueError, match="each \\+1 or -1"):
        spectrum.residual_carrier_dbc(1.0, -1.0, code)


# residual carrier

def test_balanced_modulator_leaves_one_over_n():
    assert spectrum.residual_carrier_dbc(1.0, -1.0) == pytest.approx(-20 * np.log10(1023))
    assert spectrum.balanced_residual_dbc() == pytest.approx(-60.198, abs=1e-3)
    code = levels(MSEQUENCE_31)
    plus = polar(0.17, 165)
    assert spectrum.residual_carrier_dbc(plus, -plus, code) == pytest.approx(-20 * np.log10(31))
    assert spectrum.balanced_residual_dbc(code) == pytest.approx(-20 * np.log10(31))


@pytest.mark.parametrize("angle", [0, 90, 180, 37])
def test_known_imbalance(angle):
    # output D + C for a chip of 1 and -D + C for a chip of 0, with 512 ones and 511 zeros
    modulated, common = polar(0.17, 165), polar(0.0017, 165 + angle)
    line = common + modulated / 1023
    total = (abs(modulated) ** 2 + abs(common) ** 2
             + 2 * np.real(common * np.conj(modulated)) / 1023)
    expected = 10 * np.log10(abs(line) ** 2 / total)
    measured = spectrum.residual_carrier_dbc(modulated + common, -modulated + common)
    assert measured == pytest.approx(expected, abs=1e-9)
    assert -41 < measured < -39


def test_code_ones_drive_code_plus():
    # with the common part in phase with code +1 the two lines add; swapped, they subtract
    common = 0.002
    added = spectrum.residual_carrier_dbc(1 + common, -1 + common)
    swapped = spectrum.residual_carrier_dbc(-1 + common, 1 + common)
    assert added == pytest.approx(20 * np.log10(common + 1 / 1023), abs=0.01)
    assert swapped == pytest.approx(20 * np.log10(common - 1 / 1023), abs=0.01)


def test_carrier_line_of_the_spectrum_is_the_residual():
    plus, minus = polar(0.17, 165) + polar(0.001, 20), -polar(0.17, 165) + polar(0.001, 20)
    frequencies, powers = spectrum.line_spectrum(spectrum.maize_code(), CHIP_RATE, CARRIER,
                                                 plus=plus, minus=minus)
    carrier = powers[np.argmin(np.abs(frequencies - CARRIER))]
    assert carrier == pytest.approx(spectrum.residual_carrier_dbc(plus, minus), abs=1e-9)


def test_no_output_fails():
    with pytest.raises(ValueError, match="no output"):
        spectrum.residual_carrier_dbc(0.0, 0.0)


# datasheet figure

def test_plot_written(tmp_path):
    path = tmp_path / "spectrum.png"
    assert spectrum.main([str(path), "--edge-ps", "100", "--residual-dbc", "-58"]) == 0
    height, width = image.imread(path).shape[:2]
    assert (width, height) == (700, 400)


def test_plot_to_a_missing_folder_fails(tmp_path, capsys):
    path = tmp_path / "missing" / "spectrum.png"
    assert spectrum.main([str(path)]) == 1
    assert str(path) in capsys.readouterr().err
