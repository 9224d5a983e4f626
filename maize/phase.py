"""Phase bench measurement: carrier phase between the two code states, and feedthrough."""

import argparse
import sys
from pathlib import Path

import numpy as np

from maize import post
from maize.measure import (MeasurementError, falling_crossings, referred_phasor, rising_crossings,
                           whole_periods)
from maize.wavefile import read

COLUMNS = ["pnp", "pnn", "rfp", "rfn", "lop", "lon"]
SETTLE_NS = 2.0
GUARD_NS = 0.5


def code_spans(time, code, settle, guard):
    """Settled spans (start s, stop s, sign) of code, cut at its changes of sign."""
    changes = np.sort(np.concatenate((rising_crossings(time, code), falling_crossings(time, code))))
    bounds = np.concatenate(([time[0]], changes, [time[-1]]))
    spans = []
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        middle = np.interp((start + stop) / 2, time, code)
        # The RF starts to turn before the code crosses zero, so stop a guard time early
        settled_stop = stop if index == len(bounds) - 2 else stop - guard
        spans.append((start + settle, settled_stop, 1 if middle > 0 else -1))
    return spans


def state_phasor(time, rf, carrier, spans, sign):
    """Complex amplitude (V) of rf against the carrier, over whole carrier periods of one code state."""
    total = 0j
    duration = 0.0
    for start, stop, span_sign in spans:
        span = whole_periods(start, stop) if span_sign == sign else None
        if span is None:
            continue
        total += (span[1] - span[0]) * referred_phasor(time, rf, carrier, *span)
        duration += span[1] - span[0]
    if duration == 0:
        name = "+1" if sign > 0 else "-1"
        raise MeasurementError(f"code {name} is not held for a whole carrier period after settling")
    return total / duration


def phase_deg(plus, minus):
    """Carrier phase (deg, 0 to 360) of the -1 state's phasor against the +1 state's."""
    if plus == 0 or minus == 0:
        raise MeasurementError("no carrier at the RF output in one code state")
    return float(np.degrees(np.angle(minus / plus)) % 360)


def feedthrough_pct(plus, minus):
    """Mean of the two states' phasors against half their difference (%)."""
    if plus == minus:
        raise MeasurementError("the two code states carry the same phasor")
    return float(100 * abs(plus + minus) / abs(plus - minus))


def measure(time, columns, settle=SETTLE_NS * 1e-9, guard=GUARD_NS * 1e-9):
    """Figures of the phase bench by name."""
    spans = code_spans(time, columns["pnp"] - columns["pnn"], settle, guard)
    rf = columns["rfp"] - columns["rfn"]
    carrier = columns["lop"] - columns["lon"]
    plus = state_phasor(time, rf, carrier, spans, 1)
    minus = state_phasor(time, rf, carrier, spans, -1)
    return {"phase_deg": phase_deg(plus, minus), "feedthrough_pct": feedthrough_pct(plus, minus)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maize.phase",
                                     description="Measure a phase bench record (phase.dat).")
    parser.add_argument("--file", type=Path, help="record to read (default: $SIGNOFF_DIR/phase.dat)")
    parser.add_argument("--settle", type=float, default=SETTLE_NS,
                        help=f"ns skipped after each change of code (default {SETTLE_NS})")
    parser.add_argument("--guard", type=float, default=GUARD_NS,
                        help=f"ns left out before each change of code (default {GUARD_NS})")
    arguments = parser.parse_args(argv)
    found = {"path": arguments.file}

    def compute():
        path, _ = post.settings("phase.dat", arguments.file)
        found["path"] = path
        return measure(*read(path, COLUMNS), arguments.settle * 1e-9, arguments.guard * 1e-9)

    return post.run("maize.phase", compute, lambda: found["path"])


if __name__ == "__main__":
    sys.exit(main())
