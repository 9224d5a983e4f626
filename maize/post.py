"""Command-line frame shared by the bench posts: where the record is, the chip rate, the printout."""

import os
import sys
from pathlib import Path

from maize.measure import MeasurementError
from maize.wavefile import WaveFileError

RATE_VARIABLE = "SIGNOFF_CHIP_RATE"


def settings(record, given_path, given_rate=None, needs_rate=False):
    """Record path and chip rate (Mchip/s) from the options, else from signoff's environment.

    Every missing setting is named in one error, so a bench run without signoff says all it lacks.
    """
    missing = []
    path = given_path
    if path is None:
        if "SIGNOFF_DIR" in os.environ:
            path = Path(os.environ["SIGNOFF_DIR"]) / record
        else:
            missing.append("SIGNOFF_DIR")
    rate = given_rate
    if needs_rate and rate is None:
        text = os.environ.get(RATE_VARIABLE)
        if text is None:
            missing.append(RATE_VARIABLE)
        else:
            try:
                rate = float(text)
            except ValueError:
                raise MeasurementError(f"{RATE_VARIABLE}={text!r} is not a number") from None
    if missing:
        options = "--file, --chip-rate" if needs_rate else "--file"
        raise MeasurementError("not set: " + ", ".join(missing) + f" (or give {options})")
    return path, rate


def run(program, compute, path_of):
    """Print the figures that compute() returns, or the reason there are none; the exit status."""
    try:
        figures = compute()
    except WaveFileError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        path = path_of()
        where = "" if path is None else f"{path}: "
        print(f"{program}: {where}{error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0
