"""Carrier bench: the modulator's phasor in each code state, and the residual carrier."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from maize import phase, post, spectrum
from maize.measure import CARRIER_HZ, MeasurementError
from maize.wavefile import read

DECK = Path(__file__).resolve().parent.parent / "benches" / "carrier.sp"
RECORD = "carrier.dat"
COLUMNS = phase.COLUMNS
DEFAULT_CHIP_RATE = 500.0
SETTLE_CHIPS = 0.75
GUARD_NS = 0.5
WINDOW_PERIODS = 5


class SimulationError(MeasurementError):
    """A simulation that could not start or that failed."""


def chip_rate_setting(given):
    """Chip rate (Mchip/s) from the option, else from signoff's environment, else the deck's 500."""
    if given is not None:
        return given
    text = os.environ.get(post.RATE_VARIABLE, "").strip()
    if not text:
        return DEFAULT_CHIP_RATE
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{post.RATE_VARIABLE}={text!r} is not a number") from None


def run_settings(bench):
    """Run folder, header and netlist from signoff's environment, naming all that are missing."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError("not set: " + ", ".join(missing) + " (or give --file)")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    for path in (bench, header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path}: file not found")
    if not folder.is_dir():
        raise SimulationError(f"{folder}: run folder not found")
    return folder, header, netlist


def run_deck(bench, header, netlist, chip_rate):
    """Text of the deck that ngspice runs, the bench with signoff's header and cells at chip_rate."""
    title, _, body = bench.read_text().partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", body.rstrip("\n"),
                      f".param chip_rate={chip_rate:g}", ""])


def simulate(bench, header, netlist, folder, chip_rate):
    """Write the run deck into folder and run ngspice on it there."""
    deck = folder / bench.name
    log = deck.with_suffix(".log")
    deck.write_text(run_deck(bench, header, netlist, chip_rate))
    for stale in (folder / RECORD, (folder / RECORD).with_suffix(".stop")):
        stale.unlink(missing_ok=True)
    try:
        with open(log, "w") as output:
            status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    if status != 0:
        raise SimulationError(f"ngspice exited with status {status} (log: {log})")
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if line.lstrip().lower().startswith("error")]
    if errors:
        raise SimulationError(f"ngspice reported {errors[0]!r} (log: {log})")


def state_phasors(time, columns, chip_rate, settle_chips=SETTLE_CHIPS, guard=GUARD_NS * 1e-9,
                  periods=WINDOW_PERIODS):
    """Phasors (V) of the RF output against the carrier with the code +1 and with the code -1.

    The code starts at +1, which is left out while the run settles, and then steps to -1, +1
    and -1. Each reading is the last whole carrier periods of its state, guard ahead of the next
    change, and the last one ends as long after the +1 reading as that one ends after the first
    -1 reading. The mean of the two -1 phasors then drops any drift that is linear in time.
    """
    code = columns["pnp"] - columns["pnn"]
    spans = phase.code_spans(time, code, settle_chips / (chip_rate * 1e6), guard)
    signs = [sign for _, _, sign in spans]
    if signs != [1, -1, 1, -1]:
        found = ", ".join(f"{sign:+d}" for sign in signs)
        raise MeasurementError(f"code +1, -1, +1, -1 expected, found {found}")
    readings = spans[1:]
    ends = [readings[0][1], readings[1][1], 2 * readings[1][1] - readings[0][1]]
    if ends[2] > readings[2][1]:
        raise MeasurementError(f"the record stops at {readings[2][1] * 1e9:.4g} ns, before the "
                               f"last -1 reading ends at {ends[2] * 1e9:.4g} ns")

    rf = columns["rfp"] - columns["rfn"]
    carrier = columns["lop"] - columns["lon"]
    phasors = []
    for (start, _, sign), stop in zip(readings, ends):
        window = (stop - periods / CARRIER_HZ, stop, sign)
        if window[0] < start:
            name = "+1" if sign > 0 else "-1"
            raise MeasurementError(f"code {name} is settled for {(stop - start) * 1e9:.3g} ns "
                                   f"before {stop * 1e9:.4g} ns, under the {periods} carrier "
                                   f"periods read")
        phasors.append(phase.state_phasor(time, rf, carrier, [window], sign))
    return phasors[1], (phasors[0] + phasors[2]) / 2


def measure(time, columns, chip_rate=DEFAULT_CHIP_RATE, **options):
    """Figures of the carrier bench by name."""
    plus, minus = state_phasors(time, columns, chip_rate, **options)
    return {
        "residual_carrier_dbc": spectrum.residual_carrier_dbc(plus, minus),
        "feedthrough_pct": phase.feedthrough_pct(plus, minus),
        "modulated_mv": float(1e3 * abs(plus - minus) / 2),
        "phase_deg": phase.phase_deg(plus, minus),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m maize.carrier",
        description="Run the carrier bench in $SIGNOFF_DIR with signoff's header and cells, and "
                    "print the residual carrier of the 1023-chip code.")
    parser.add_argument("--file", type=Path, help="measure this record, without running ngspice")
    parser.add_argument("--deck", type=Path, default=DECK, help=f"bench deck (default {DECK})")
    parser.add_argument("--chip-rate", type=float,
                        help=f"Mchip/s (default ${post.RATE_VARIABLE}, else {DEFAULT_CHIP_RATE:g})")
    arguments = parser.parse_args(argv)
    found = {"path": arguments.file}

    def compute():
        chip_rate = chip_rate_setting(arguments.chip_rate)
        if arguments.file is None:
            folder, header, netlist = run_settings(arguments.deck)
            found["path"] = folder / arguments.deck.name
            simulate(arguments.deck, header, netlist, folder, chip_rate)
            found["path"] = folder / RECORD
        return measure(*read(found["path"], COLUMNS), chip_rate=chip_rate)

    return post.run("maize.carrier", compute, lambda: found["path"])


if __name__ == "__main__":
    sys.exit(main())
