"""Chip bench measurements: chips against the reference, edge quality, swing and power."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from maize import latches, reference
from maize.measure import (MeasurementError, bench_clock, falling_crossings, referred_phasor,
                           whole_periods, window)
from maize.wavefile import WaveFileError, read

COLUMNS = ["bclk", "rst", "ck", "ckb", "pnp", "pnn", "rfp", "rfn", "lop", "lon", "idd", "vdd"]
SAMPLE_DELAY = 0.75
RF_WINDOW = (0.25, 1.0)

# A chip under 50 mV at the RF output is an error whatever its sign. The weakest chip of the
# schematic runs is about 166 mV, while carrier feedthrough alone stays far below 50 mV.
RF_FLOOR = 0.05
RF_LOAD_OHM = 100.0

RATE_VARIABLE = "SIGNOFF_CHIP_RATE"
CHIPS_VARIABLE = "SIGNOFF_CHIPS"


def release_time(time, rst, vdd):
    """Time (s) at which the RST pin falls through half the supply."""
    level = rst - vdd / 2
    falls = falling_crossings(time, level)
    if falls.size == 0:
        raise MeasurementError("RST never falls through VDD/2")
    if np.any((time > falls[0]) & (level >= 0)):
        raise MeasurementError("RST rises again after its release")
    return falls[0]


def chip_edges(time, columns, release, chips, period):
    """Launch times (s) of chips 0..chips-1 on the bench clock.

    The first internal CK edge after the release is mapped to the bench edge that caused it, and
    chip n is launched LATENCY_EDGES + n bench edges later, behind it by the clock's fixed delay.
    """
    edges, internal, delay = bench_clock(time, columns["bclk"], columns["ck"], columns["ckb"], period)
    first = np.searchsorted(internal, release, side="right")
    needed = first + reference.LATENCY_EDGES + chips
    if edges.size < needed:
        raise MeasurementError(f"{edges.size - first} clock edges after the release, "
                               f"{needed - first} needed for {chips} chips")
    launches = edges[needed - chips:needed] + delay
    if launches[-1] + period > time[-1]:
        raise MeasurementError(f"record ends {(launches[-1] + period - time[-1]) * 1e9:.4g} ns "
                               f"before the end of chip {chips - 1}")
    return launches


def sliced(values):
    """Chip decisions (0 or 1) from differential values (V) sliced at zero."""
    return (np.asarray(values) > 0).astype(np.uint8)


def errors(chips, expected):
    """Count of chips that differ from the expected ones."""
    return int(np.count_nonzero(np.asarray(chips) != np.asarray(expected)))


def chip_phasors(time, rf, carrier, launches, period):
    """Complex amplitude (V) of rf per chip, over whole carrier periods, referred to the carrier."""
    phasors = np.empty(launches.size, dtype=complex)
    for index, launch in enumerate(launches):
        # trimmed from the front, where the RF may still carry the previous chip
        span = whole_periods(launch + RF_WINDOW[0] * period, launch + RF_WINDOW[1] * period)
        if span is None:
            raise MeasurementError("a chip window is shorter than one carrier period")
        phasors[index] = referred_phasor(time, rf, carrier, *span)
    return phasors


def code_plus_phase(phasors):
    """Carrier phase (rad) of code +1 from the squared phasors, within 90 degrees of the documented one."""
    phase = np.angle(np.sum(phasors ** 2)) / 2
    documented = np.radians(reference.CODE_PLUS_PHASE_DEG)
    if np.cos(phase - documented) < 0:
        phase += np.pi
    return phase


def demodulated(phasors, phase):
    """Chip decisions (0 or 1) from the sign of each phasor (V) projected on the code +1 phase (rad)."""
    return (np.real(phasors * np.exp(-1j * phase)) > 0).astype(np.uint8)


def rf_errors(phasors, phase, expected, floor=RF_FLOOR):
    """Count of chips demodulated wrong or projected on the code +1 phase (rad) under the floor (V)."""
    weak = np.abs(np.real(phasors * np.exp(-1j * phase))) < floor
    wrong = demodulated(phasors, phase) != np.asarray(expected)
    return int(np.count_nonzero(weak | wrong))


def rf_levels(phasors, phase):
    """Amplitude (V, differential peak) of each chip's phasor projected on the code +1 phase (rad)."""
    return np.abs(np.real(np.asarray(phasors) * np.exp(-1j * phase)))


def power_dbm(amplitude, load=RF_LOAD_OHM):
    """Power (dBm) of a sine of differential peak amplitude (V) into the differential load (ohm)."""
    if amplitude <= 0:
        raise MeasurementError("no RF amplitude to give a power for")
    return 10 * np.log10(amplitude ** 2 / (2 * load) / 1e-3)


def edge_times(time, diff, samples, low=0.1, high=0.9):
    """Time (s) that diff takes from low to high of its step, for each change of sign between samples (s)."""
    found = []
    for start, stop in zip(samples[:-1], samples[1:]):
        span_time, values = window(time, diff, start, stop)
        first, last = values[0], values[-1]
        if (first > 0) == (last > 0):
            continue
        rising = (values - first) / (last - first)
        enter = np.flatnonzero(rising >= low)[0]
        leave = np.flatnonzero(rising >= high)[0]
        times = [np.interp(level, rising[index - 1:index + 1], span_time[index - 1:index + 1])
                 if index > 0 else span_time[0] for level, index in ((low, enter), (high, leave))]
        found.append(times[1] - times[0])
    if not found:
        raise MeasurementError("no change of sign to time an edge on")
    return np.array(found)


def _windows(time, diff, samples):
    for start, stop in zip(samples[:-1], samples[1:]):
        yield window(time, diff, start, stop)[1]


def extra_crossings(time, diff, samples):
    """Zero crossings of diff between sampling points (s) beyond one for each change of sign."""
    extra = 0
    for values in _windows(time, diff, samples):
        signs = np.sign(values)
        signs = signs[signs != 0]
        crossings = np.count_nonzero(signs[1:] != signs[:-1])
        extra += crossings - crossings % 2
    return int(extra)


def worst_excursion(time, diff, samples):
    """Largest spike either way or reversal against a transition (V) between sampling points (s)."""
    worst = 0.0
    for values in _windows(time, diff, samples):
        first, last = values[0] > 0, values[-1] > 0
        if first == last:
            held = values if first else -values
            toward = min(held[0], held[-1]) - np.min(held)
            away = np.max(held) - max(held[0], held[-1])
            excursion = max(toward, away)
        else:
            rising = values if last else -values
            excursion = np.max(np.maximum.accumulate(rising) - rising)
        worst = max(worst, excursion)
    return worst


def eye_mv(values, chips):
    """Eye at the sampling points (mV): smallest value at a 1 chip minus the largest at a 0 chip."""
    values = np.asarray(values)
    chips = np.asarray(chips)
    if not np.any(chips == 1) or not np.any(chips == 0):
        raise MeasurementError("the eye needs chips of both values")
    return 1e3 * (np.min(values[chips == 1]) - np.max(values[chips == 0]))


def spike_pct(excursion, eye):
    """Excursion (V) as a percentage of the eye (mV)."""
    if eye <= 0:
        raise MeasurementError("the eye is closed, so a spike has no swing to refer to")
    return 100 * excursion / (eye * 1e-3)


def mean_power_mw(time, vdd, idd, start, stop):
    """Time average of vdd*idd (mW) from start to stop (s)."""
    span_time, power = window(time, vdd * idd, start, stop)
    return 1e3 * np.trapezoid(power, span_time) / (stop - start)


def measure(time, columns, chip_rate, chips):
    """Figures of the chip bench by name, and the problems that kept any figure out."""
    if chips < 1 or chip_rate <= 0:
        raise MeasurementError(f"{chips} chips at {chip_rate} Mchip/s cannot be measured")
    period = 1 / (chip_rate * 1e6)
    release = release_time(time, columns["rst"], columns["vdd"])
    launches = chip_edges(time, columns, release, chips, period)
    expected = reference.sequence(chips)

    diff = columns["pnp"] - columns["pnn"]
    samples = launches + SAMPLE_DELAY * period
    at_samples = np.interp(samples, time, diff)
    rf = columns["rfp"] - columns["rfn"]
    carrier = columns["lop"] - columns["lon"]

    found = {}

    def rf_chip_errors():
        phasors = chip_phasors(time, rf, carrier, launches, period)
        found["rf"] = rf_levels(phasors, code_plus_phase(phasors))
        return rf_errors(phasors, code_plus_phase(phasors), expected)

    def rf_levels_found():
        if "rf" not in found:
            raise MeasurementError("no RF phasors, since the RF chips could not be measured")
        return found["rf"]

    # Spikes are referred to the eye as sliced, so that a wrong code still gets a spike figure
    def spike():
        return spike_pct(worst_excursion(time, diff, samples), eye_mv(at_samples, sliced(at_samples)))

    figures = {}
    problems = []
    steps = [
        ("chip_errors", lambda: errors(sliced(at_samples), expected)),
        ("rf_chip_errors", rf_chip_errors),
        ("extra_crossings", lambda: extra_crossings(time, diff, samples)),
        ("spike_pct", spike),
        ("swing_mvppd", lambda: eye_mv(at_samples, expected)),
        ("power_mw", lambda: mean_power_mw(time, columns["vdd"], columns["idd"],
                                           launches[0], launches[-1] + period)),
        ("rf_level_mv", lambda: 1e3 * float(np.min(rf_levels_found()))),
        ("rf_power_dbm", lambda: power_dbm(float(np.median(rf_levels_found())))),
        ("edge_ps", lambda: 1e12 * float(np.median(edge_times(time, diff, samples)))),
    ]
    for name, compute in steps:
        try:
            figures[name] = compute()
        except MeasurementError as error:
            problems.append(f"{name}: {error}")
    return figures, problems


def whole_number(text):
    """A chip count given as 128 or 128.0 (signoff passes parameters as decimals)."""
    value = float(text)
    if not value.is_integer() or value < 0:
        raise ValueError(text)
    return int(value)


def _setting(option, variable, kind, missing):
    if option is not None:
        return option
    text = os.environ.get(variable)
    if text is None:
        missing.append(variable)
        return None
    try:
        return kind(text)
    except ValueError:
        name = "whole number" if kind is whole_number else kind.__name__
        raise MeasurementError(f"{variable}={text!r} is not a {name}") from None


def _print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maize.chips",
                                     description="Measure a chip bench record (chip.dat).")
    parser.add_argument("--file", type=Path, help="record to read (default: $SIGNOFF_DIR/chip.dat)")
    parser.add_argument("--chip-rate", type=float, help=f"Mchip/s (default: ${RATE_VARIABLE})")
    parser.add_argument("--chips", type=int, help=f"chips to compare (default: ${CHIPS_VARIABLE})")
    parser.add_argument("--latches", type=Path,
                        help="latch record to read too (default with no --file: $SIGNOFF_DIR/latches.dat)")
    arguments = parser.parse_args(argv)

    path = arguments.file
    latch_path = arguments.latches
    try:
        missing = []
        if path is None:
            if "SIGNOFF_DIR" in os.environ:
                path = Path(os.environ["SIGNOFF_DIR"]) / "chip.dat"
                latch_path = latch_path or Path(os.environ["SIGNOFF_DIR"]) / "latches.dat"
            else:
                missing.append("SIGNOFF_DIR")
        chip_rate = _setting(arguments.chip_rate, RATE_VARIABLE, float, missing)
        chips = _setting(arguments.chips, CHIPS_VARIABLE, whole_number, missing)
        if missing:
            raise MeasurementError("not set: " + ", ".join(missing)
                                   + " (or give --file, --chip-rate, --chips)")

        time, columns = read(path, COLUMNS)
        figures, problems = measure(time, columns, chip_rate, chips)
    except WaveFileError as error:
        print(f"maize.chips: {error}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        where = "" if path is None else f"{path}: "
        print(f"maize.chips: {where}{error}", file=sys.stderr)
        return 1

    if latch_path is not None:
        try:
            figures.update(latches.measure_file(latch_path, chip_rate))
        except (WaveFileError, MeasurementError) as error:
            problems.append(f"latches: {error}")

    _print_figures(figures)
    for problem in problems:
        print(f"maize.chips: {path}: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
