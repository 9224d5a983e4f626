"""Line spectrum of a carrier under a periodic biphase code, and the residual carrier."""

import argparse
import sys
from pathlib import Path

import numpy as np

from maize import reference
from maize.measure import CARRIER_HZ

CHIP_RATES_MCHIPS = (500, 125)


def maize_code():
    """One period of the MAIZE code as levels (+1 for a chip of 1, -1 for a chip of 0)."""
    return reference.code(reference.sequence(reference.PERIOD))


def _levels(code):
    code = np.asarray(code, dtype=float)
    if code.ndim != 1 or code.size < 2 or np.any(np.abs(code) != 1):
        raise ValueError("a code must be one period of at least two levels, each +1 or -1")
    return code


def _chip(chip_rate, edge_time):
    chip = 1 / chip_rate
    if not 0 <= edge_time <= chip:
        raise ValueError(f"edge time {edge_time:.4g} s is outside 0 to one chip ({chip:.4g} s)")
    return chip


def pulse_transform(frequency, chip_rate, edge_time=0.0):
    """Fourier transform of one chip pulse at frequency (Hz), relative to its value at 0 Hz.

    The pulse is one chip long with linear edges of edge_time (s) centred on the chip
    boundaries, which is a rectangle of one chip convolved with a box of edge_time.
    """
    chip = _chip(chip_rate, edge_time)
    frequency = np.asarray(frequency, dtype=float)
    return np.sinc(frequency * chip) * np.sinc(frequency * edge_time)


def code_mean_square(code, chip_rate, edge_time=0.0):
    """Time average of the squared code waveform over one period (dimensionless)."""
    code = _levels(code)
    chip = _chip(chip_rate, edge_time)
    # Each change of sign trades edge_time of level 1 for a ramp through zero of mean square 1/3.
    changes = np.count_nonzero(code != np.roll(code, 1))
    return 1 - (2 / 3) * (edge_time / chip) * changes / code.size


def line_spectrum(code, chip_rate, carrier_hz=CARRIER_HZ, edge_time=0.0, plus=1.0, minus=-1.0,
                  span=3.0):
    """Frequencies (Hz) and powers (dBc) of the lines of a carrier modulated by a periodic code.

    The output phasor is plus during a +1 chip and minus during a -1 chip. Writing it as
    C + D c(t), with C = (plus + minus)/2 and D = (plus - minus)/2, line k of the complex
    envelope is

        a_k = C [k = 0] + D (1/N) DFT(code)[k mod N] P(k Rc/N),

    at carrier_hz + k Rc/N, for |k| Rc/N up to span chip rates. Powers are against the total
    power, the mean of |C + D c(t)|^2. Only the lines above zero frequency are kept, so the
    carrier must be well above the span.
    """
    code = _levels(code)
    count = code.size
    last = int(np.floor(span * count))
    harmonics = np.arange(-last, last + 1)
    offsets = harmonics * chip_rate / count
    frequencies = carrier_hz + offsets
    if frequencies[0] <= 0:
        raise ValueError(f"a span of {span} chip rates reaches below zero frequency")

    common = (plus + minus) / 2
    modulated = (plus - minus) / 2
    series = np.fft.fft(code)[harmonics % count] / count
    lines = modulated * series * pulse_transform(offsets, chip_rate, edge_time)
    lines = lines + common * (harmonics == 0)

    mean = np.mean(code)
    total = (abs(common) ** 2 + 2 * np.real(common * np.conj(modulated)) * mean
             + abs(modulated) ** 2 * code_mean_square(code, chip_rate, edge_time))
    with np.errstate(divide="ignore"):
        return frequencies, 10 * np.log10(np.abs(lines) ** 2 / total)


def envelope_dbc(offset, chip_rate, count=reference.PERIOD, edge_time=0.0):
    """Power (dBc) of a line at offset (Hz) from the carrier under a balanced maximal-length code.

    Every line but the carrier has |DFT(code)|^2 = N + 1, so the lines lie on
    (N + 1)/N^2 |P(f)|^2 against the total power.
    """
    transform = pulse_transform(offset, chip_rate, edge_time)
    total = 1 - (2 / 3) * edge_time * chip_rate * (count + 1) / (2 * count)
    with np.errstate(divide="ignore"):
        return 10 * np.log10((count + 1) / count ** 2 * np.abs(transform) ** 2 / total)


def carrier_line(plus, minus, code):
    """Complex amplitude (V) of the carrier line, the mean of the output phasor over one period."""
    code = _levels(code)
    return np.mean(np.where(code > 0, plus, minus))


def mean_square(plus, minus, code):
    """Mean of |phasor|^2 over one period (V^2), twice the output power into one ohm."""
    code = _levels(code)
    return np.mean(np.where(code > 0, abs(plus) ** 2, abs(minus) ** 2))


def residual_carrier_dbc(plus, minus, code=None):
    """Carrier line against the total output power (dBc), for output phasors plus and minus.

    We take the modulator to hold plus for every +1 chip and minus for every -1 chip, with edges
    short against a chip and no memory from one chip to the next. Then

        residual = |mean(phasor)|^2 / mean(|phasor|^2).

    The MAIZE code (the default) has 512 chips of 1, which drive code +1, and 511 of 0.
    """
    code = maize_code() if code is None else code
    total = mean_square(plus, minus, code)
    if total == 0:
        raise ValueError("no output in either code state")
    line = abs(carrier_line(plus, minus, code)) ** 2
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(line / total))


def balanced_residual_dbc(code=None):
    """Residual carrier (dBc) of a balanced modulator, 20 log10 |mean(code)| (-60.2 for MAIZE)."""
    code = _levels(maize_code() if code is None else code)
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(abs(np.mean(code))))


def first_nulls(frequencies, powers, carrier_hz=CARRIER_HZ):
    """Frequencies (Hz) of the first nulls below and above the carrier.

    Walking out from the carrier line, a null is the first line lower than both its neighbours.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    powers = np.asarray(powers, dtype=float)
    order = np.argsort(frequencies)
    frequencies, powers = frequencies[order], powers[order]
    centre = int(np.argmin(np.abs(frequencies - carrier_hz)))
    nulls = []
    for step in (-1, 1):
        index = centre + step
        while 0 < index < frequencies.size - 1:
            if powers[index] < powers[index - 1] and powers[index] < powers[index + 1]:
                nulls.append(frequencies[index])
                break
            index += step
        else:
            side = "below" if step < 0 else "above"
            raise ValueError(f"no null {side} the carrier within the spectrum given")
    return nulls[0], nulls[1]


def line_spacing(frequencies, powers, floor=-200.0):
    """Spacing (Hz) of the lines above floor (dBc), which must sit on one even grid."""
    frequencies = np.sort(np.asarray(frequencies, dtype=float)[np.asarray(powers) > floor])
    if frequencies.size < 2:
        raise ValueError(f"fewer than two lines above {floor} dBc")
    gaps = np.diff(frequencies)
    spacing = gaps.min()
    steps = gaps / spacing
    if np.any(np.abs(steps - np.round(steps)) > 1e-6):
        raise ValueError("the lines are not on an even grid")
    return float(spacing)


# datasheet figure

def spectrum_figure(edge_time=0.0, residual_dbc=None, rates=CHIP_RATES_MCHIPS, zoom_lines=12):
    """MAIZE spectrum at each chip rate (Mchip/s): envelope and nulls, and the lines at the carrier.

    The carrier line is drawn at residual_dbc where a measured residual carrier is given, else at
    the balanced modulator's. edge_time and residual_dbc may also map each rate to its own value.
    """
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    code = maize_code()
    figure, axes = plt.subplots(2, len(rates), figsize=(7, 4), dpi=100)
    axes = np.asarray(axes).reshape(2, len(rates))
    edges = edge_time if isinstance(edge_time, dict) else {rate: edge_time for rate in rates}
    residuals = residual_dbc if isinstance(residual_dbc, dict) else {rate: residual_dbc for rate in rates}
    for column, rate in enumerate(rates):
        chip_rate = rate * 1e6
        edge_time = edges[rate]
        frequencies, powers = line_spectrum(code, chip_rate, edge_time=edge_time, span=2.5)
        offsets = (frequencies - CARRIER_HZ) / 1e6
        carrier = offsets == 0
        if residuals[rate] is not None:
            powers = np.where(carrier, residuals[rate], powers)
        bottom = envelope_dbc(0.0, chip_rate, edge_time=edge_time) - 50

        # envelope
        wide = axes[0, column]
        smooth = np.linspace(offsets[0], offsets[-1], 2001)
        wide.plot(smooth, envelope_dbc(smooth * 1e6, chip_rate, edge_time=edge_time),
                  color="tab:blue", linewidth=0.8)
        for null in first_nulls(frequencies, powers):
            wide.axvline((null - CARRIER_HZ) / 1e6, color="gray", linewidth=0.6, linestyle="--")
        wide.set_ylim(bottom, envelope_dbc(0.0, chip_rate, edge_time=edge_time) + 5)
        wide.set_title(f"{rate} Mchip/s, lines every {chip_rate / code.size / 1e3:.0f} kHz",
                       fontsize=8)
        wide.set_xlabel("offset from 2.45 GHz (MHz)", fontsize=7)
        wide.set_ylabel("line power (dBc)", fontsize=7)

        # lines at the carrier
        near = axes[1, column]
        shown = np.abs(offsets) <= zoom_lines * rate / code.size
        near_offsets = offsets[shown] * 1e3
        near_powers = np.maximum(powers[shown], bottom)
        near.vlines(near_offsets, bottom, near_powers, color="tab:blue", linewidth=1.2)
        near.vlines(near_offsets[carrier[shown]], bottom, near_powers[carrier[shown]],
                    color="tab:red", linewidth=1.6)
        level = float(powers[carrier][0])
        near.annotate(f"carrier {level:.1f} dBc", (0, max(level, bottom)), xytext=(4, 4),
                      textcoords="offset points", fontsize=7, color="tab:red")
        near.set_ylim(bottom, envelope_dbc(0.0, chip_rate, edge_time=edge_time) + 5)
        near.set_xlabel("offset from 2.45 GHz (kHz)", fontsize=7)
        near.set_ylabel("line power (dBc)", fontsize=7)

        for axis in (wide, near):
            axis.grid(alpha=0.3)
            axis.tick_params(labelsize=7)
    figure.tight_layout(pad=0.4)
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maize.spectrum",
                                     description="Plot the MAIZE 1023-chip spectrum at both rates.")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--edge-ps", type=float, default=0.0,
                        help="chip edge time in ps, linear edges (default 0, rectangular chips)")
    parser.add_argument("--residual-dbc", type=float,
                        help="carrier line in dBc, as the carrier bench measured it")
    arguments = parser.parse_args(argv)
    try:
        figure = spectrum_figure(arguments.edge_ps * 1e-12, arguments.residual_dbc)
        figure.savefig(arguments.output)
    except (ValueError, OSError) as error:
        print(f"maize.spectrum: {arguments.output}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
