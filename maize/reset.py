"""Reset bench measurement: the register's state after the last reset edge, against the start state."""

import argparse
import sys
from pathlib import Path

import numpy as np

from maize import post, reference
from maize.measure import MeasurementError, bench_clock
from maize.wavefile import read

STAGE_COLUMNS = [f"q{stage}" for stage in range(1, reference.STAGES + 1)]
COLUMNS = ["bclk", "ck", "ckb", "rsp", "rsn"] + STAGE_COLUMNS
SAMPLE_DELAY = 0.75
RATE_VARIABLE = post.RATE_VARIABLE


def clock_edges(time, columns, period):
    """Clock edges (s): the bench clock's, each with the internal clock's fixed delay added."""
    edges, internal, delay = bench_clock(time, columns["bclk"], columns["ck"], columns["ckb"], period)
    if internal.size < 2:
        raise MeasurementError(f"{internal.size} clock edges, at least 2 needed")
    return edges[:internal.size] + delay


def reset_edges(time, rsp, rsn, edges):
    """The clock edges (s) at which the retimed reset RSP-RSN is high."""
    high = edges[np.interp(edges, time, rsp - rsn) > 0]
    if high.size == 0:
        raise MeasurementError("RSP is high at no clock edge")
    if high[-1] == edges[-1]:
        raise MeasurementError("RSP is still high at the last clock edge of the record")
    return high


def state_after(time, columns, edge, period):
    """Q1..Q10 (0 or 1) sampled SAMPLE_DELAY periods after the edge (s)."""
    sample = edge + SAMPLE_DELAY * period
    return tuple(int(np.interp(sample, time, columns[name]) > 0) for name in STAGE_COLUMNS)


def step_errors(time, columns, edges, last_reset, period):
    """Edges after the last reset edge whose state is not the reference step of the state one edge before."""
    later = edges[(edges > last_reset) & (edges + SAMPLE_DELAY * period <= time[-1])]
    if later.size == 0:
        raise MeasurementError("the record ends before the state after the release can be sampled")
    states = [state_after(time, columns, edge, period) for edge in np.concatenate(([last_reset], later))]
    return sum(reference.step(before) != after for before, after in zip(states[:-1], states[1:]))


def measure(time, columns, chip_rate):
    """Figures of the reset bench by name."""
    if chip_rate <= 0:
        raise MeasurementError(f"{chip_rate} Mchip/s cannot be measured")
    period = 1 / (chip_rate * 1e6)
    edges = clock_edges(time, columns, period)
    high = reset_edges(time, columns["rsp"], columns["rsn"], edges)
    state = state_after(time, columns, high[-1], period)
    errors = sum(bit != expected for bit, expected in zip(state, reference.START_STATE))
    return {"start_errors": errors, "reset_edges": int(high.size),
            "step_errors": step_errors(time, columns, edges, high[-1], period)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maize.reset",
                                     description="Measure a reset bench record (reset.dat).")
    parser.add_argument("--file", type=Path, help="record to read (default: $SIGNOFF_DIR/reset.dat)")
    parser.add_argument("--chip-rate", type=float, help=f"Mchip/s (default: ${post.RATE_VARIABLE})")
    arguments = parser.parse_args(argv)
    found = {"path": arguments.file}

    def compute():
        path, rate = post.settings("reset.dat", arguments.file, arguments.chip_rate, needs_rate=True)
        found["path"] = path
        return measure(*read(path, COLUMNS), rate)

    return post.run("maize.reset", compute, lambda: found["path"])


if __name__ == "__main__":
    sys.exit(main())
