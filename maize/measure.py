"""Crossings, windows and carrier phasors shared by the bench measurements."""

import numpy as np

CARRIER_HZ = 2.45e9
POINTS_PER_CARRIER_PERIOD = 64
CLOCK_TOLERANCE = 0.05


class MeasurementError(ValueError):
    """A record that does not hold what the measurement needs."""


def rising_crossings(time, value):
    """Times (s) at which value rises through zero, linearly interpolated."""
    below = value < 0
    index = np.flatnonzero(below[:-1] & ~below[1:])
    return _interpolated_zero(time, value, index)


def falling_crossings(time, value):
    """Times (s) at which value falls through zero, linearly interpolated."""
    below = value < 0
    index = np.flatnonzero(~below[:-1] & below[1:])
    return _interpolated_zero(time, value, index)


def _interpolated_zero(time, value, index):
    start, stop = time[index], time[index + 1]
    low, high = value[index], value[index + 1]
    return start - low * (stop - start) / (high - low)


def bench_clock(time, bench, ck, ckb, period, tolerance=CLOCK_TOLERANCE):
    """Rising bench clock edges (s), the internal CK-CKB edges (s) after them, and the delay (s) between.

    Every internal rising edge after the first bench edge must follow its own bench edge, one to
    one and within tolerance (of the period) of the same delay, so that a swallowed or extra edge
    fails here rather than moving the chips along with it.
    """
    edges = rising_crossings(time, bench)
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} bench clock edges, at least 2 needed")
    intervals = np.diff(edges)
    worst = intervals[np.argmax(np.abs(intervals - period))]
    if abs(worst / period - 1) > tolerance:
        raise MeasurementError(f"bench clock period {worst * 1e9:.4g} ns does not match "
                               f"the chip period {period * 1e9:.4g} ns")

    # The internal clock starts from its crossing, so edges before the first bench edge are left out
    internal = rising_crossings(time, ck - ckb)
    internal = internal[internal > edges[0]]
    if internal.size == 0:
        raise MeasurementError(f"no internal clock edge after the bench clock edge at "
                               f"{edges[0] * 1e9:.4g} ns")

    # pairs
    owner = np.searchsorted(edges, internal, side="right") - 1
    step = np.diff(np.concatenate(([-1], owner)))
    if np.any(step != 1):
        index = np.flatnonzero(step != 1)[0]
        if step[index] == 0:
            raise MeasurementError(f"two internal clock edges, at {internal[index - 1] * 1e9:.4g} ns "
                                   f"and {internal[index] * 1e9:.4g} ns, after one bench clock edge")
        missing = edges[owner[index] - step[index] + 1]
        raise MeasurementError(f"no internal clock edge for the bench clock edge at "
                               f"{missing * 1e9:.4g} ns")

    # intervals and delays
    intervals = np.diff(internal)
    outside = np.flatnonzero(np.abs(intervals / period - 1) > tolerance)
    if outside.size:
        index = outside[0]
        raise MeasurementError(f"internal clock interval {intervals[index] * 1e9:.4g} ns from "
                               f"{internal[index] * 1e9:.4g} ns is off the chip period "
                               f"{period * 1e9:.4g} ns")
    delays = internal - edges[owner]
    delay = float(np.median(delays))
    outside = np.flatnonzero(np.abs(delays - delay) > tolerance * period)
    if outside.size:
        index = outside[0]
        raise MeasurementError(f"internal clock edge at {internal[index] * 1e9:.4g} ns is "
                               f"{delays[index] * 1e12:.4g} ps behind its bench edge, against "
                               f"{delay * 1e12:.4g} ps for the others")

    # counts
    due = np.count_nonzero(edges + delay + tolerance * period <= time[-1])
    if internal.size < due:
        raise MeasurementError(f"{internal.size} internal clock edges against {due} bench clock edges "
                               f"in the record, the last at {internal[-1] * 1e9:.4g} ns")
    return edges, internal, delay


def _around(time, value, start, stop):
    # np.interp copies whole arrays, so hand it only the samples that bracket the span
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = np.searchsorted(time, stop, side="left") + 1
    return time[first:last], value[first:last]


def window(time, value, start, stop):
    """Samples of value from start to stop (s), with both ends interpolated."""
    time, value = _around(time, value, start, stop)
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], value[inside], [ends[1]])))


def whole_periods(start, stop, frequency=CARRIER_HZ):
    """Latest span (s, s) of whole carrier periods ending at stop, or None if none fits."""
    periods = np.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        return None
    return stop - periods / frequency, stop


def phasor(time, value, start, stop, frequency=CARRIER_HZ):
    """Complex amplitude (V) of value at frequency over start..stop, by resampled DFT."""
    periods = round((stop - start) * frequency)
    count = max(periods, 1) * POINTS_PER_CARRIER_PERIOD
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, *_around(time, value, start, stop))
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def referred_phasor(time, signal, carrier, start, stop, frequency=CARRIER_HZ):
    """Complex amplitude (V) of signal with the phase of carrier over the same span removed."""
    signal_phasor = phasor(time, signal, start, stop, frequency)
    carrier_phasor = phasor(time, carrier, start, stop, frequency)
    if carrier_phasor == 0:
        raise MeasurementError(f"no carrier between {start:.4e} s and {stop:.4e} s")
    return signal_phasor * np.conj(carrier_phasor) / abs(carrier_phasor)
