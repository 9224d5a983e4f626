"""Latch record of the chip bench: each watched latch's swing against 0.2*VDD, and the least tail Vds."""

import numpy as np

from maize.measure import MeasurementError, falling_crossings, rising_crossings, window
from maize.wavefile import read

# Masters read while CK is low and close at its rising edge; slaves the other way round.
LATCHES = ["m1", "s1", "m3", "m5", "s5", "s10"]
TAILS = [f"tail_{kind}{stage}" for stage in range(1, 11) for kind in ("m", "s")] + ["tail_x", "tail_r3"]
COLUMNS = ["ck", "ckb", "rst", "vdd"] + LATCHES + TAILS
SWING_SHARE = 0.2
# Swings are sampled a tenth of a period before each edge, at the end of a read or hold phase.
SAMPLE_LEAD = 0.1
SETTLE_PERIODS = 2


def release_time(time, rst, vdd):
    """Time (s) at which the RST pin falls through half the supply."""
    falls = falling_crossings(time, rst - vdd / 2)
    if falls.size == 0:
        raise MeasurementError("RST never falls through VDD/2")
    return falls[0]


def phase_ends(time, ck, ckb, start, period):
    """Sample times (s) that end each half period after start: (before CK rises, before it falls)."""
    clock = ck - ckb
    rising, falling = rising_crossings(time, clock), falling_crossings(time, clock)
    lead = SAMPLE_LEAD * period
    before_rise = rising[rising - lead >= start] - lead
    before_fall = falling[falling - lead >= start] - lead
    if before_rise.size < 2 or before_fall.size < 2:
        raise MeasurementError(f"{before_rise.size} rising and {before_fall.size} falling clock edges "
                               "after the settling time, at least 2 of each needed")
    return before_rise, before_fall


def swing_errors(time, swing, samples, target):
    """Swing error (%) at each sample time (s): |swing| over target (V), less one."""
    return 100 * (np.abs(np.interp(samples, time, swing)) / target - 1)


def worst(values):
    """The value of largest magnitude, as a magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("nothing to pick the worst of")
    return float(np.max(np.abs(values)))


def measure(time, columns, chip_rate):
    """Figures of the latch record by name: read and hold swing errors (%) and the least tail Vds (V)."""
    if chip_rate <= 0:
        raise MeasurementError(f"{chip_rate} Mchip/s cannot be measured")
    period = 1 / (chip_rate * 1e6)
    start = release_time(time, columns["rst"], columns["vdd"]) + SETTLE_PERIODS * period
    if start >= time[-1]:
        raise MeasurementError("the record ends before the register has settled after the release")
    target = SWING_SHARE * float(np.mean(window(time, columns["vdd"], start, time[-1])[1]))
    before_rise, before_fall = phase_ends(time, columns["ck"], columns["ckb"], start, period)

    read_errors, hold_errors = [], []
    for name in LATCHES:
        closing, opening = (before_rise, before_fall) if name[0] == "m" else (before_fall, before_rise)
        read_errors.append(swing_errors(time, columns[name], closing, target))
        hold_errors.append(swing_errors(time, columns[name], opening, target))
    read_errors, hold_errors = np.concatenate(read_errors), np.concatenate(hold_errors)

    release = start - SETTLE_PERIODS * period
    least = min(float(np.min(window(time, columns[name], release, time[-1])[1])) for name in TAILS)
    return {"latch_read_error_pct": worst(read_errors), "latch_hold_error_pct": worst(hold_errors),
            "latch_read_mean_pct": float(np.mean(read_errors)),
            "latch_hold_mean_pct": float(np.mean(hold_errors)),
            "latch_swing_error_pct": max(worst(read_errors), worst(hold_errors)),
            "tail_vds_min_v": least}


def measure_file(path, chip_rate):
    return measure(*read(path, COLUMNS), chip_rate)
