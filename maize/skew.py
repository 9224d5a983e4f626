"""Skew bench measurement: dead time between the master's and the slave's read windows."""

import argparse
import sys
from pathlib import Path

import numpy as np

from maize import post
from maize.measure import MeasurementError, falling_crossings, rising_crossings, window
from maize.wavefile import read

COLUMNS = ["ck", "ckb", "master", "slave"]
READ_SHARE = 0.5
MIN_WINDOWS = 8


def full_read_drop(time, drop, edges):
    """Drop (V) across R_skew with the whole tail on the read side, as the median per-period peak."""
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} clock edges, at least 3 needed")
    peaks = [np.max(window(time, drop, start, stop)[1]) for start, stop in zip(edges[:-1], edges[1:])]
    peak = float(np.median(peaks))
    if peak <= 0:
        raise MeasurementError("no current on the read side")
    return peak


def read_windows(time, share):
    """Spans (start s, stop s) in which share exceeds READ_SHARE, whole ones only."""
    level = share - READ_SHARE
    starts = rising_crossings(time, level)
    stops = falling_crossings(time, level)
    if starts.size:
        stops = stops[stops > starts[0]]
    count = min(starts.size, stops.size)
    return list(zip(starts[:count], stops[:count]))


def gaps(master, slave):
    """Gaps (s) from the end of each read window to the start of the other latch's next one.

    Returned as (master to slave, slave to master). A negative gap is an overlap.
    """
    for name, spans in (("master", master), ("slave", slave)):
        if len(spans) < MIN_WINDOWS:
            raise MeasurementError(f"the {name} has {len(spans)} whole read windows, "
                                   f"at least {MIN_WINDOWS} needed")
    windows = sorted([(start, stop, "master") for start, stop in master]
                     + [(start, stop, "slave") for start, stop in slave])
    gaps_by_latch = {"master": [], "slave": []}
    for before, after in zip(windows[:-1], windows[1:]):
        if before[2] == after[2]:
            raise MeasurementError(f"two {before[2]} read windows in a row, at "
                                   f"{before[0] * 1e9:.4g} ns and {after[0] * 1e9:.4g} ns")
        gaps_by_latch[before[2]].append(after[0] - before[1])
    return np.array(gaps_by_latch["master"]), np.array(gaps_by_latch["slave"])


def measure(time, columns):
    """Figures of the skew bench by name."""
    edges = rising_crossings(time, columns["ck"] - columns["ckb"])
    windows = {}
    for name in ("master", "slave"):
        drop = columns[name]
        windows[name] = read_windows(time, drop / full_read_drop(time, drop, edges))
    master_to_slave, slave_to_master = gaps(windows["master"], windows["slave"])
    worst = {"master_to_slave_ps": 1e12 * np.min(master_to_slave),
             "slave_to_master_ps": 1e12 * np.min(slave_to_master)}
    return {"dead_time_ps": min(worst.values()), **worst}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maize.skew",
                                     description="Measure a skew bench record (skew.dat).")
    parser.add_argument("--file", type=Path, help="record to read (default: $SIGNOFF_DIR/skew.dat)")
    arguments = parser.parse_args(argv)
    found = {"path": arguments.file}

    def compute():
        path, _ = post.settings("skew.dat", arguments.file)
        found["path"] = path
        return measure(*read(path, COLUMNS))

    return post.run("maize.skew", compute, lambda: found["path"])


if __name__ == "__main__":
    sys.exit(main())
