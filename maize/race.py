"""Race bench measurement: race margin and read-side dip of the register's latches."""

import argparse
import sys
from pathlib import Path

import numpy as np

from maize import post
from maize.measure import MeasurementError, falling_crossings, rising_crossings, window
from maize.wavefile import read

STAGES = 10
CLOSED_SHARE = 0.05
PERIOD_TOLERANCE = 0.05


def latch_names():
    """Latches in data order: m1 s1 m2 s2 ... m10 s10."""
    return [f"{kind}{stage}" for stage in range(1, STAGES + 1) for kind in ("m", "s")]


def columns():
    return ["ck", "ckb"] + [f"{name}_{part}" for name in latch_names() for part in ("read", "gate", "out")]


def clock_edges(time, ck, ckb, period):
    """Rising and falling CK-CKB crossings (s), checked against the chip period (s)."""
    clock = ck - ckb
    rising, falling = rising_crossings(time, clock), falling_crossings(time, clock)
    if rising.size < 3 or falling.size < 3:
        raise MeasurementError(f"{rising.size} rising and {falling.size} falling clock edges, "
                               "at least 3 of each needed")
    for edges in (rising, falling):
        intervals = np.diff(edges)
        if np.any(np.abs(intervals / period - 1) > PERIOD_TOLERANCE):
            raise MeasurementError(f"a clock interval of {intervals.min() * 1e9:.4g} to "
                                   f"{intervals.max() * 1e9:.4g} ns against the chip period "
                                   f"{period * 1e9:.4g} ns")
    return rising, falling


def read_share(time, drop, edges):
    """Read side's share of the tail, from the drop (V) across R_skew over its median per-period peak."""
    peaks = [np.max(window(time, drop, start, stop)[1]) for start, stop in zip(edges[:-1], edges[1:])]
    peak = float(np.median(peaks))
    if peak <= 0:
        raise MeasurementError("no current on the read side")
    return drop / peak


def _interpolated(time, values, index, level):
    """Time (s) at which values pass level between samples index and index + 1."""
    start, stop = time[index], time[index + 1]
    low, high = values[index] - level, values[index + 1] - level
    return start - low * (stop - start) / (high - low)


def margins(time, share, gate, closing, period):
    """Race margins (s) at each closing edge (s) where the latch's gated input changes sign.

    The margin runs from the moment the read share falls under CLOSED_SHARE to the gate's first
    zero crossing from a quarter period before the edge to half a period after it. A latch still
    reading at the crossing gives a negative margin, and so does an input that arrives late,
    crossing in the quarter period before its latch's edge.
    """
    found = []
    for edge in closing:
        stop = edge + period / 2
        if stop > time[-1]:
            break
        span_time, span_gate = window(time, gate, edge - period / 4, stop)
        before = span_gate[0]
        flips = np.flatnonzero(np.sign(span_gate[1:]) != np.sign(span_gate[:-1]))
        if before == 0 or flips.size == 0:
            continue
        crossing = _interpolated(span_time, span_gate, flips[0], 0.0)
        share_time, share_values = window(time, share, edge, stop)
        closed = np.flatnonzero(share_values < CLOSED_SHARE)
        if closed.size == 0:
            closed_at = stop
        elif closed[0] == 0:
            closed_at = edge
        else:
            closed_at = _interpolated(share_time, share_values, closed[0] - 1, CLOSED_SHARE)
        found.append(crossing - closed_at)
    return np.array(found)


def dips(time, out, opening, period):
    """Largest loss of a held level (share of that level) after each opening edge (s) that keeps it.

    Only openings whose output has the same sign a half period before and after are taken,
    so a latch that reads a new value is not counted as a dip.
    """
    worst = []
    for edge in opening:
        if edge - period / 4 < time[0] or edge + period / 2 > time[-1]:
            continue
        held, after = np.interp([edge - period / 4, edge + period / 2], time, out)
        if held == 0 or np.sign(held) != np.sign(after):
            continue
        values = window(time, out, edge - period / 4, edge + period / 2)[1]
        worst.append(1 - np.min(np.sign(held) * values) / abs(held))
    return np.array(worst)


def measure(time, data, chip_rate):
    """Figures of the race bench by name: worst margins (ps) and worst dip (% of the held level)."""
    if chip_rate <= 0:
        raise MeasurementError(f"{chip_rate} Mchip/s cannot be measured")
    period = 1 / (chip_rate * 1e6)
    rising, falling = clock_edges(time, data["ck"], data["ckb"], period)

    # masters read while CK is low, so they close at CK rising and open at CK falling
    worst = {"m": [], "s": []}
    dip_worst = []
    for name in latch_names():
        closing, opening = (rising, falling) if name[0] == "m" else (falling, rising)
        share = read_share(time, data[f"{name}_read"], closing)
        found = margins(time, share, data[f"{name}_gate"], closing, period)
        if found.size == 0:
            raise MeasurementError(f"{name}: its input never changes after a closing edge")
        worst[name[0]].append(found.min())
        held = dips(time, data[f"{name}_out"], opening, period)
        if held.size:
            dip_worst.append(held.max())
    if not dip_worst:
        raise MeasurementError("no latch keeps its level over an opening edge")

    master, slave = min(worst["m"]), min(worst["s"])
    return {"race_margin_ps": 1e12 * min(master, slave), "master_margin_ps": 1e12 * master,
            "slave_margin_ps": 1e12 * slave, "dip_pct": 100 * max(dip_worst)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maize.race",
                                     description="Measure a race bench record (race.dat).")
    parser.add_argument("--file", type=Path, help="record to read (default: $SIGNOFF_DIR/race.dat)")
    parser.add_argument("--chip-rate", type=float, help=f"Mchip/s (default: ${post.RATE_VARIABLE})")
    arguments = parser.parse_args(argv)
    found = {"path": arguments.file}

    def compute():
        path, rate = post.settings("race.dat", arguments.file, arguments.chip_rate, needs_rate=True)
        found["path"] = path
        return measure(*read(path, columns()), rate)

    return post.run("maize.race", compute, lambda: found["path"])


if __name__ == "__main__":
    sys.exit(main())
