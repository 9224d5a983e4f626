"""Datasheet plots and the electrical table, from recorded runs."""

import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from maize.chips import COLUMNS, mean_power_mw  # noqa: E402
from maize.measure import MeasurementError  # noqa: E402
from maize.plot import chip_figure  # noqa: E402
from maize.wavefile import WaveFileError, read  # noqa: E402

DPI = 80
POWER_LIMITS_MW = {500.0: 32.0, 125.0: 17.0}
TABLE_START = "<!-- electrical table: written by `make datasheet` (maize/datasheet.py) -->"
TABLE_END = "<!-- end of electrical table -->"

# datasheet rows: (row name in the sign-off record, parameter, unit, netlist)
TABLE_ROWS = [
    ("chip_errors", "Chip errors in 128 chips after reset", "chips", "extracted"),
    ("single_crossing", "Buffer transitions crossing zero more than once", "transitions", "extracted"),
    ("spike", "Clock-edge spike or reversal at PNP-PNN", "% of swing", "extracted"),
    ("buffer_swing", "Buffer swing, differential peak-to-peak", "mV", "extracted"),
    ("power_500", "Power at 500 Mchip/s", "mW", "extracted"),
    ("power_125", "Power at 125 Mchip/s", "mW", "extracted"),
    ("mismatch_64", "Chip errors in 64 chips, 1.62 V, mismatch samples", "chips", "extracted"),
    ("carrier_phase", "Carrier phase between code states, 500 Mchip/s", "deg", "schematic"),
    ("carrier_phase_125", "Carrier phase between code states, 125 Mchip/s", "deg", "schematic"),
    ("residual_carrier", "Residual carrier, 500 Mchip/s", "dBc", "model, from schematic phasors"),
    ("loop_stability", "Phase margin of the replica-bias loop", "deg", "schematic"),
    ("startup", "Start-up, supply ramp to latch swing in band", "us", "schematic"),
    ("race_margin", "Race margin in the register", "ps", "extracted"),
    ("skew_dead_time", "Dead time between master and slave read windows", "ps", "schematic"),
    ("model_vmin", "Model Vmin against the transistors' Vmin", "mV", "model and extracted"),
]


def read_values(path):
    """Rows of a sign-off values.csv: name -> list of (where, value)."""
    rows = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"row", "where", "value"} - set(reader.fieldnames or [])
            if missing:
                raise MeasurementError(f"{path}: no column {', '.join(sorted(missing))}")
            for number, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise MeasurementError(f"{path}:{number}: value {record['value']!r} "
                                           "is not a number") from None
                rows.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    return rows


def rate_of(where):
    """Chip rate (Mchip/s) named in a sign-off 'where', or None."""
    match = re.search(r"chip_rate=([0-9.]+)", where)
    return None if match is None else float(match.group(1))


def electrical_table(rows, run):
    """Markdown table of least, typical (median at tt) and greatest value of each row, a line per chip rate."""
    lines = [f"From {run}.", "",
             "| Parameter | Rate (Mchip/s) | Min | Typ | Max | Unit | Netlist |",
             "|---|---|---|---|---|---|---|"]
    for name, parameter, unit, netlist in TABLE_ROWS:
        values = rows.get(name)
        if not values:
            lines.append(f"| {parameter} | | not measured | | | {unit} | {netlist} |")
            continue
        rates = sorted({rate_of(where) for where, _ in values}, key=lambda rate: -(rate or 0))
        for rate in rates:
            numbers = [value for where, value in values if rate_of(where) == rate]
            typical = [value for where, value in values
                       if rate_of(where) == rate and where.startswith("tt")]
            typ = f"{statistics.median(typical):.5g}" if typical else ""
            shown = "" if rate is None else f"{rate:g}"
            lines.append(f"| {parameter} | {shown} | {min(numbers):.5g} | {typ} | {max(numbers):.5g} "
                         f"| {unit} | {netlist} |")
    return "\n".join(lines)


def replace_table(document, table):
    """The datasheet text with its electrical table replaced."""
    pattern = re.compile(re.escape(TABLE_START) + ".*?" + re.escape(TABLE_END), re.S)
    if not pattern.search(document):
        raise MeasurementError("the datasheet has no electrical table markers")
    return pattern.sub(lambda _: f"{TABLE_START}\n{table}\n{TABLE_END}", document)


def power_points(runs):
    """(rate Mchip/s, supply V, power mW) of chip records named like tt_..._chip_rate_R_..._vdd_V."""
    points = []
    for record in runs:
        match_rate = re.search(r"chip_rate_([0-9.]+)", str(record))
        match_vdd = re.search(r"vdd_([0-9.]+)", str(record))
        if not (match_rate and match_vdd):
            raise MeasurementError(f"{record}: no chip rate or supply in its folder name")
        time, columns = read(record, COLUMNS)
        half = time[-1] / 2
        power = mean_power_mw(time, columns["vdd"], columns["idd"], half, time[-1])
        points.append((float(match_rate.group(1)), float(match_vdd.group(1)), power))
    return sorted(points)


def power_figure(points):
    """Power (mW) against supply (V) at each chip rate."""
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for rate in sorted({rate for rate, _, _ in points}):
        supply = [vdd for r, vdd, _ in points if r == rate]
        power = [mw for r, _, mw in points if r == rate]
        line, = axis.plot(supply, power, "o-", label=f"{rate:g} Mchip/s")
        if rate in POWER_LIMITS_MW:
            axis.plot([1.8], [POWER_LIMITS_MW[rate]], "v", color=line.get_color(),
                      label=f"limit at {rate:g} Mchip/s, 1.8 V")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("power (mW)")
    axis.set_title("Power, tt, 27 C (extracted register)")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    return figure


def waveform_figure(record, rate):
    """Buffer output and RF output of one chip record."""
    time, columns = read(record, COLUMNS)
    span = 16 * 1e3 / rate
    return chip_figure(time, columns, f"Buffer and RF output, tt, {rate:g} Mchip/s (extracted register)",
                       span_ns=span)


def printed_figures(path):
    """Figures printed as 'name = number' in a command bench's log, by name."""
    figures = {}
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    for line in lines:
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: {line!r} is not a number") from None
    return figures


def probability_curve(path):
    """Supply (V) and chip-error probability (0..1) of the model's error_probability.csv."""
    supply, probability = [], []
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"vdd_v", "error_probability"} - set(reader.fieldnames or [])
            if missing:
                raise MeasurementError(f"{path}: no column {', '.join(sorted(missing))}")
            for number, record in enumerate(reader, start=2):
                try:
                    supply.append(float(record["vdd_v"]))
                    probability.append(float(record["error_probability"]))
                except (TypeError, ValueError):
                    raise MeasurementError(f"{path}:{number}: not a number") from None
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    if not supply:
        raise MeasurementError(f"{path}: no rows")
    return supply, probability


def probability_figure(runs):
    """Model's chip-error probability of a 64-chip run against supply, transistors' Vmin marked."""
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for run in runs:
        supply, probability = probability_curve(run / "error_probability.csv")
        figures = printed_figures(run / "command.log")
        for name in ("vmin_transistor_v", "vmin_model_v"):
            if name not in figures:
                raise MeasurementError(f"{run / 'command.log'}: no figure {name}")
        line, = axis.plot(supply, probability, ".-", label=f"model, {run.name}")
        axis.axvline(figures["vmin_transistor_v"], color=line.get_color(), linestyle="--",
                     linewidth=0.9, label=f"transistors' Vmin, {run.name}")
    axis.set_xlim(1.1, 1.65)
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("P(chip error in 64 chips)")
    axis.set_title("Chip-error probability, 500 Mchip/s (model; transistors extracted)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maize.datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    power = commands.add_parser("power", help="power against supply from chip records")
    power.add_argument("output", type=Path)
    power.add_argument("records", type=Path, nargs="+")
    wave = commands.add_parser("waveform", help="buffer and RF output of a chip record")
    wave.add_argument("record", type=Path)
    wave.add_argument("rate", type=float)
    wave.add_argument("output", type=Path)
    curve = commands.add_parser("probability", help="model's error probability against supply")
    curve.add_argument("output", type=Path)
    curve.add_argument("runs", type=Path, nargs="+", help="model bench run folders")
    table = commands.add_parser("table", help="electrical table from a sign-off values.csv")
    table.add_argument("values", type=Path)
    table.add_argument("datasheet", type=Path)
    table.add_argument("--run", required=True, help="the run that made the values, in words")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "power":
            power_figure(power_points(arguments.records)).savefig(arguments.output, dpi=DPI)
        elif arguments.command == "probability":
            probability_figure(arguments.runs).savefig(arguments.output, dpi=DPI)
        elif arguments.command == "waveform":
            waveform_figure(arguments.record, arguments.rate).savefig(arguments.output, dpi=DPI)
        else:
            text = arguments.datasheet.read_text()
            table_text = electrical_table(read_values(arguments.values), arguments.run)
            arguments.datasheet.write_text(replace_table(text, table_text))
    except (WaveFileError, MeasurementError) as error:
        print(f"maize.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
