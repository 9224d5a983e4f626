"""Co-simulation record: maize_ctrl's contract on the pins, and the code after each release."""

import argparse
import sys
from pathlib import Path

import numpy as np

from maize import chips, post, reference
from maize.measure import (CLOCK_TOLERANCE, MeasurementError, bench_clock, falling_crossings,
                           rising_crossings)
from maize.wavefile import read

COLUMNS = ["clk", "rst_n", "bclk", "rst", "rate", "ready", "clock_stable", "ck", "ckb", "pnp", "pnn",
           "vdd"]

# Mchip/s with RATE high and low, and the chips each must show after its release
HIGH_RATE = 500
LOW_RATE = 125
LEAST_CHIPS = {HIGH_RATE: 32, LOW_RATE: 64}

# control cycles
STABLE_CYCLES = 8
STATUS_CYCLES = 250

# Chip periods of record kept ahead of a release, so that the bench clock's edges pair up with
# the internal ones before it, and edges kept clear of the end of a section.
LEAD_PERIODS = 20
END_MARGIN_EDGES = 2


def crossings(time, values, vdd):
    """Rising and falling crossings (s) of a CMOS node through half the supply."""
    level = values - vdd / 2
    return rising_crossings(time, level), falling_crossings(time, level)


def high_at(time, values, vdd, when):
    """Logic level (bool) of a CMOS node at the given times (s), against half the supply."""
    return np.interp(when, time, values - vdd / 2) > 0


def control_period(time, clk, vdd):
    """Period (s) of the control clock, the median of its rising edges' intervals."""
    rises, _ = crossings(time, clk, vdd)
    if rises.size < 2:
        raise MeasurementError(f"{rises.size} control clock edges, at least 2 needed")
    return float(np.median(np.diff(rises)))


def judged_start(time, rst_n, vdd):
    """Time (s) from which the contract is judged: rst_n's first rise."""
    rises, _ = crossings(time, rst_n, vdd)
    if rises.size == 0:
        raise MeasurementError("rst_n never rises, so the controller never leaves its reset")
    return float(rises[0])


def release_violations(time, columns, start, period):
    """RST falls after start that come before clock_stable has been high STABLE_CYCLES control periods."""
    vdd = columns["vdd"]
    _, falls = crossings(time, columns["rst"], vdd)
    stable_rises, stable_falls = crossings(time, columns["clock_stable"], vdd)
    count = 0
    for fall in falls[falls > start]:
        rises = stable_rises[stable_rises < fall]
        lows = stable_falls[stable_falls < fall]
        high = rises.size > 0 and (lows.size == 0 or lows[-1] < rises[-1])
        if not high or fall - rises[-1] < STABLE_CYCLES * period:
            count += 1
    return count


def rate_violations(time, columns, start, period):
    """RATE changes after start during which RST is not high for half a control period either side."""
    vdd = columns["vdd"]
    rises, falls = crossings(time, columns["rate"], vdd)
    count = 0
    for change in np.concatenate((rises, falls)):
        if change <= start:
            continue
        span = (time >= change - period / 2) & (time <= change + period / 2)
        if not np.all(columns["rst"][span] > vdd[span] / 2):
            count += 1
    return count


def mid_cycle_samples(time, columns, start):
    """Falling control clock edges (s) after start, where every output has settled."""
    _, falls = crossings(time, columns["clk"], columns["vdd"])
    return falls[falls > start]


def ready_violations(time, columns, samples):
    """Mid-cycle samples at which ready is high while RST is high too."""
    vdd = columns["vdd"]
    ready = high_at(time, columns["ready"], vdd, samples)
    rst = high_at(time, columns["rst"], vdd, samples)
    return int(np.count_nonzero(ready & rst))


def rate_of(time, columns, when):
    """Chip rate (Mchip/s) that the RATE pin selects at the given times (s)."""
    return np.where(high_at(time, columns["rate"], columns["vdd"], when), HIGH_RATE, LOW_RATE)


def source_violations(time, columns, start, samples, period):
    """Breaches of the clock source's side of the contract.

    Each RATE change after start must bring clock_stable low within STATUS_CYCLES control periods,
    and at every mid-cycle sample after clock_stable last rose with no RATE change since, the bench
    clock's period must be the one that RATE selects.
    """
    vdd = columns["vdd"]
    rate_rises, rate_falls = crossings(time, columns["rate"], vdd)
    changes = np.sort(np.concatenate((rate_rises, rate_falls)))
    changes = changes[changes > start]
    stable_rises, stable_falls = crossings(time, columns["clock_stable"], vdd)
    count = 0

    # clock_stable lowered in time
    for change in changes:
        low_already = not high_at(time, columns["clock_stable"], vdd, change)
        dropped = np.any((stable_falls > change) & (stable_falls <= change + STATUS_CYCLES * period))
        if not (low_already or dropped):
            count += 1

    # frequency while clock_stable is high
    edges = rising_crossings(time, columns["bclk"])
    stable = high_at(time, columns["clock_stable"], vdd, samples)
    expected = 1 / (rate_of(time, columns, samples) * 1e6)
    for sample, high, wanted in zip(samples, stable, expected):
        rises = stable_rises[stable_rises < sample]
        if not high or rises.size == 0 or np.any((changes > rises[-1]) & (changes < sample)):
            continue
        index = np.searchsorted(edges, sample)
        if index == 0 or index == edges.size:
            count += 1
            continue
        interval = edges[index] - edges[index - 1]
        if abs(interval / wanted - 1) > CLOCK_TOLERANCE:
            count += 1
    return count


def sections(time, columns, start, period):
    """Release (s) and end (s) of the coded run after ready's rise, by chip rate (Mchip/s).

    The release is RST's fall within a control period of ready's rise, and the run ends where RST
    rises again or the record ends. The stimulus asks for exactly one run at each rate.
    """
    vdd = columns["vdd"]
    ready_rises, _ = crossings(time, columns["ready"], vdd)
    ready_rises = ready_rises[ready_rises > start]
    rst_rises, rst_falls = crossings(time, columns["rst"], vdd)
    found = {}
    for rise in ready_rises:
        rate = int(rate_of(time, columns, rise))
        if rate in found:
            raise MeasurementError(f"ready rises again at {rise * 1e6:.6g} us at {rate} Mchip/s, "
                                   f"where the stimulus asks for one run")
        near = rst_falls[np.abs(rst_falls - rise) < period]
        if near.size != 1:
            raise MeasurementError(f"ready rises at {rise * 1e6:.6g} us with {near.size} falls of RST "
                                   f"within a control period, one expected")
        later = rst_rises[rst_rises > near[0]]
        found[rate] = (rise, float(near[0]), float(later[0]) if later.size else float(time[-1]))
    for rate in (HIGH_RATE, LOW_RATE):
        if rate not in found:
            raise MeasurementError(f"ready never rises at {rate} Mchip/s")
    return found


def release_phase(time, columns, release, chip_period):
    """Place of the release between internal clock edges, as a share of a chip period."""
    _, internal, _ = bench_clock(time, columns["bclk"], columns["ck"], columns["ckb"], chip_period)
    before = internal[internal < release]
    if before.size == 0:
        raise MeasurementError(f"no internal clock edge before the release at {release * 1e6:.6g} us")
    return float((release - before[-1]) / chip_period)


def code_errors(time, columns, release, end, chip_rate):
    """Chips compared and chip errors at PNP-PNN from the release (s) to the end of its run (s)."""
    chip_period = 1 / (chip_rate * 1e6)
    keep = (time >= release - LEAD_PERIODS * chip_period) & (time < end)
    window_time = time[keep]
    window = {name: values[keep] for name, values in columns.items()}

    count = int(np.floor((end - release) / chip_period)) - reference.LATENCY_EDGES - END_MARGIN_EDGES
    if count < LEAST_CHIPS[chip_rate]:
        raise MeasurementError(f"{max(count, 0)} chips at {chip_rate} Mchip/s between the release at "
                               f"{release * 1e6:.6g} us and {end * 1e6:.6g} us, "
                               f"{LEAST_CHIPS[chip_rate]} needed")

    released = chips.release_time(window_time, window["rst"], window["vdd"])
    launches = chips.chip_edges(window_time, window, released, count, chip_period)
    samples = launches + chips.SAMPLE_DELAY * chip_period
    values = np.interp(samples, window_time, window["pnp"] - window["pnn"])
    errors = chips.errors(chips.sliced(values), reference.sequence(count))
    return count, errors, release_phase(window_time, window, released, chip_period)


def measure(time, columns):
    """Figures of the co-simulation record by name."""
    vdd = columns["vdd"]
    period = control_period(time, columns["clk"], vdd)
    start = judged_start(time, columns["rst_n"], vdd)
    samples = mid_cycle_samples(time, columns, start)
    runs = sections(time, columns, start, period)

    figures = {}
    for rate in (HIGH_RATE, LOW_RATE):
        ready, release, end = runs[rate]
        count, errors, phase = code_errors(time, columns, release, end, rate)
        figures[f"ready_{rate}_us"] = ready * 1e6
        figures[f"chips_{rate}"] = count
        figures[f"chip_errors_{rate}"] = errors
        figures[f"release_phase_{rate}"] = phase
    figures["release_violations"] = release_violations(time, columns, start, period)
    figures["rate_violations"] = rate_violations(time, columns, start, period)
    figures["ready_violations"] = ready_violations(time, columns, samples)
    figures["source_violations"] = source_violations(time, columns, start, samples, period)
    return figures


def failures(figures):
    """Names of the figures that fail the run: any chip error or breach of the contract."""
    judged = [name for name in figures if name.startswith("chip_errors_") or name.endswith("_violations")]
    return [name for name in judged if figures[name] != 0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maize.cosim",
                                     description="Check a co-simulation record (cosim.dat).")
    parser.add_argument("--file", type=Path, help="record to read (default: $SIGNOFF_DIR/cosim.dat)")
    arguments = parser.parse_args(argv)
    found = {"path": arguments.file, "figures": {}}

    def compute():
        path, _ = post.settings("cosim.dat", arguments.file)
        found["path"] = path
        found["figures"] = measure(*read(path, COLUMNS))
        return found["figures"]

    status = post.run("maize.cosim", compute, lambda: found["path"])
    if status:
        return status
    failed = failures(found["figures"])
    if failed:
        print(f"maize.cosim: {found['path']}: failed on " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
