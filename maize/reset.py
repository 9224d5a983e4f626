"""Reset bench measurement: the register's state after the last reset edge, against the start state."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from maize import post, reference
from maize.measure import MeasurementError, bench_clock
from maize.wavefile import read

STAGE_COLUMNS = [f"q{stage}" for stage in range(1, reference.STAGES + 1)]
COLUMNS = ["bclk", "ck", "ckb", "rsp", "rsn"] + STAGE_COLUMNS
SAMPLE_DELAY = 0.75
FREE_EDGES = 10
RATE_VARIABLE = post.RATE_VARIABLE
FLIP_VARIABLE = "SIGNOFF_FLIP_POINT"
SIDES = ("early", "late")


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
    if later.size < FREE_EDGES:
        raise MeasurementError(f"the record ends {later.size} free-running edges after the last reset "
                               f"edge, {FREE_EDGES} needed")
    states = [state_after(time, columns, edge, period) for edge in np.concatenate(([last_reset], later))]
    return sum(reference.step(before) != after for before, after in zip(states[:-1], states[1:]))


def _measured(time, columns, chip_rate):
    """Figures of one record, and the time (s) of its last reset edge."""
    if chip_rate <= 0:
        raise MeasurementError(f"{chip_rate} Mchip/s cannot be measured")
    period = 1 / (chip_rate * 1e6)
    edges = clock_edges(time, columns, period)
    high = reset_edges(time, columns["rsp"], columns["rsn"], edges)
    state = state_after(time, columns, high[-1], period)
    errors = sum(bit != expected for bit, expected in zip(state, reference.START_STATE))
    figures = {"start_errors": errors, "reset_edges": int(high.size),
               "step_errors": step_errors(time, columns, edges, high[-1], period)}
    return figures, high[-1]


def measure(time, columns, chip_rate):
    """Figures of the reset bench by name."""
    return _measured(time, columns, chip_rate)[0]


def measure_flip(early, late, chip_rate):
    """Worst figures of the two runs beside the retimer's flip point, each given as (time, columns).

    The late run must let go exactly one clock edge after the early one, or the two runs do not
    straddle the flip point.
    """
    early_figures, early_release = _measured(*early, chip_rate)
    late_figures, late_release = _measured(*late, chip_rate)
    shift = (late_release - early_release) * chip_rate * 1e6
    if abs(shift - 1) > 0.25:
        raise MeasurementError(f"the late run's last reset edge comes {shift:.3g} periods after the "
                               f"early run's, so the two runs do not straddle the flip point")
    return {"start_errors": max(early_figures["start_errors"], late_figures["start_errors"]),
            "step_errors": max(early_figures["step_errors"], late_figures["step_errors"]),
            "reset_edges_early": early_figures["reset_edges"],
            "reset_edges_late": late_figures["reset_edges"]}


def flip_setting(given):
    """True for a flip-point run: from the options, else from signoff's parameter."""
    if given:
        return True
    text = os.environ.get(FLIP_VARIABLE)
    if text is None:
        return False
    try:
        return float(text) > 0.5
    except ValueError:
        raise MeasurementError(f"{FLIP_VARIABLE}={text!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maize.reset",
                                     description="Measure a reset bench record (reset.dat), or the two "
                                                 "records of a flip-point run.")
    parser.add_argument("--file", type=Path, help="record to read (default: $SIGNOFF_DIR/reset.dat)")
    parser.add_argument("--early", type=Path, help="flip-point run, record of the early side "
                                                   "(default: $SIGNOFF_DIR/reset_early.dat)")
    parser.add_argument("--late", type=Path, help="flip-point run, record of the late side "
                                                  "(default: $SIGNOFF_DIR/reset_late.dat)")
    parser.add_argument("--flip-point", action="store_true",
                        help=f"read a flip-point run (default: ${FLIP_VARIABLE} above 0.5)")
    parser.add_argument("--chip-rate", type=float, help=f"Mchip/s (default: ${post.RATE_VARIABLE})")
    arguments = parser.parse_args(argv)
    found = {"path": arguments.file}

    def compute():
        given = arguments.flip_point or arguments.early is not None or arguments.late is not None
        if not flip_setting(given):
            path, rate = post.settings("reset.dat", arguments.file, arguments.chip_rate, needs_rate=True)
            found["path"] = path
            return measure(*read(path, COLUMNS), rate)

        if arguments.file is not None:
            raise MeasurementError("a flip-point run has two records, given by --early and --late")
        records = []
        for side in SIDES:
            path, rate = post.settings(f"reset_{side}.dat", getattr(arguments, side), arguments.chip_rate,
                                       needs_rate=True)
            found["path"] = path
            records.append(read(path, COLUMNS))
        return measure_flip(*records, rate)

    return post.run("maize.reset", compute, lambda: found["path"])


if __name__ == "__main__":
    sys.exit(main())
