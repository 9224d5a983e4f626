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

from maize import spectrum  # noqa: E402
from maize.chips import COLUMNS, mean_power_mw  # noqa: E402
from maize.measure import MeasurementError  # noqa: E402
from maize.plot import chip_figure  # noqa: E402
from maize.wavefile import WaveFileError, read  # noqa: E402

DPI = 80
POWER_LIMITS_MW = {500.0: 32.0, 125.0: 17.0}
TABLE_START = "<!-- electrical table: written by `make datasheet` (maize/datasheet.py) -->"
TABLE_END = "<!-- end of electrical table -->"

# datasheet lines: parameter, bench, figure, other parameters of the runs, mismatch samples or the
# nominal run, unit, netlist
MAIN = {"chips": 128.0}
TABLE_LINES = [
    ("Chip errors after reset, 128 chips", "chip", "chip_errors", MAIN, False, "chips", "extracted"),
    ("RF chip errors, 128 chips", "chip", "rf_chip_errors", MAIN, False, "chips", "extracted"),
    ("Buffer transitions crossing zero more than once", "chip", "extra_crossings", MAIN, False,
     "transitions", "extracted"),
    ("Clock-edge spike or reversal at PNP-PNN", "chip", "spike_pct", MAIN, False, "% of swing",
     "extracted"),
    ("Buffer swing, differential peak-to-peak", "chip", "swing_mvppd", MAIN, False, "mV", "extracted"),
    ("Buffer edge, 10 to 90%", "chip", "edge_ps", MAIN, False, "ps", "extracted"),
    ("RF output, weakest chip, differential peak", "chip", "rf_level_mv", MAIN, False, "mV",
     "extracted"),
    ("RF output power into 100 ohm, median chip", "chip", "rf_power_dbm", MAIN, False, "dBm",
     "extracted"),
    ("Power", "chip", "power_mw", MAIN, False, "mW", "extracted"),
    ("Drawn latches' swing against 0.2*VDD, worst", "chip", "latch_swing_error_pct", MAIN, False, "%",
     "extracted"),
    ("Least latch tail Vds", "chip", "tail_vds_min_v", MAIN, False, "V", "extracted"),
    ("Chip errors in 64 chips, mismatch samples", "chip", "chip_errors", {"chips": 64.0}, True,
     "chips", "extracted"),
    ("Carrier phase between code states", "phase", "phase_deg", {}, True, "deg", "schematic"),
    ("Code feedthrough onto the carrier", "phase", "feedthrough_pct", {}, True, "%", "schematic"),
    ("Residual carrier", "carrier", "residual_carrier_dbc", {}, True, "dBc",
     "model, from schematic phasors"),
    ("Phase margin of the replica-bias loop", "loop", "phase_margin_deg", {}, False, "deg",
     "schematic, register extracted"),
    ("Replica swing against 0.2*VDD", "loop", "replica_error_size_pct", {}, False, "%",
     "schematic, register extracted"),
    ("Start-up, supply ramp to latch swing in band", "startup", "settle_us", {}, False, "us",
     "schematic, latches extracted"),
    ("Latch swing settling after a RATE change under RST", "rate", "rate_settle_us", {}, False, "us",
     "schematic, latches extracted"),
    ("Race margin in the register", "race", "race_margin_ps", {}, False, "ps", "extracted"),
    ("Dead time between master and slave read windows", "skew", "dead_time_ps", {}, True, "ps",
     "latches extracted"),
    ("Stages off the start state after reset", "reset", "start_errors", {}, False, "stages",
     "extracted"),
    ("Free-running steps off the code after reset", "reset", "step_errors", {}, False, "steps",
     "extracted"),
    ("Retiming latch's flip point against the CK edge", "reset", "flip_point_ps", {"flip_point": 1.0},
     False, "ps", "extracted"),
    ("Model Vmin against the transistors' Vmin", "model", "vmin_delta_mv", {}, False, "mV",
     "model and extracted"),
]

PARAMETERS = ("chip_rate", "chips", "vdd", "temp", "release_phase", "flip_point", "code")
_FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")
_RUN_NAME = re.compile(r"(?P<corner>[a-z]+(?:_[a-z]+)*?)(?P<parameters>(?:_(?:" + "|".join(PARAMETERS)
                       + r")_-?[0-9.]+)*)(?:_sample_(?P<sample>[0-9]+))?")
LOGS = ("post.log", "command.log", "run.log")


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


def run_name(name):
    """Corner, parameters and sample (or None) of a run folder named as signoff names them."""
    match = _RUN_NAME.fullmatch(name)
    if match is None:
        raise MeasurementError(f"{name}: not a run folder's name")
    parameters = {}
    text = match.group("parameters")
    for parameter in PARAMETERS:
        found = re.search(r"_" + parameter + r"_(-?[0-9.]+)(?=_|$)", text)
        if found:
            parameters[parameter] = float(found.group(1))
    sample = match.group("sample")
    return match.group("corner"), parameters, None if sample is None else int(sample)


def logged_figures(folder):
    """Figures printed as 'name = number' in a run folder's logs, the post's first, by name."""
    figures = {}
    for log in LOGS:
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = _FIGURE_LINE.fullmatch(line)
            if match is None:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            figures.setdefault(match.group(1), value)
    return figures


def read_runs(spec):
    """Every run of a sign-off record's spec folder: (bench, corner, parameters, sample, figures)."""
    spec = Path(spec)
    if not spec.is_dir():
        raise MeasurementError(f"{spec}: no such folder")
    runs = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner, parameters, sample = run_name(folder.name)
            runs.append((bench.name, corner, parameters, sample, logged_figures(folder)))
    if not runs:
        raise MeasurementError(f"{spec}: no runs")
    return runs


def _cell(value, corners):
    return f"{value:.4g} ({', '.join(sorted(set(corners)))})"


def table_line(runs, bench, figure, others, samples):
    """By chip rate (or None): least and greatest value with their corners, typical, and the corners."""
    found = {}
    for run_bench, corner, parameters, sample, figures in runs:
        rest = {name: value for name, value in parameters.items() if name != "chip_rate"}
        if run_bench != bench or rest != others or (sample is not None) != samples:
            continue
        if figure not in figures:
            raise MeasurementError(f"{bench} at {corner} {parameters}: no figure {figure}")
        found.setdefault(parameters.get("chip_rate"), []).append((corner, figures[figure]))
    lines = {}
    for rate, values in found.items():
        numbers = [value for _, value in values]
        least, greatest = min(numbers), max(numbers)
        typical = [value for corner, value in values if corner == "tt"]
        lines[rate] = {
            "min": _cell(least, [corner for corner, value in values if value == least]),
            "max": _cell(greatest, [corner for corner, value in values if value == greatest]),
            "typ": f"{statistics.median(typical):.4g}" if typical else "",
            "corners": sorted({corner for corner, _ in values}),
            "count": len(values),
        }
    return lines


def electrical_table(runs, run):
    """Markdown table of each line's least, typical (median at tt) and greatest value, a line per chip rate."""
    lines = [f"From {run}.", "",
             "| Parameter | Rate (Mchip/s) | Conditions | Min | Typ | Max | Unit | Netlist |",
             "|---|---|---|---|---|---|---|---|"]
    for parameter, bench, figure, others, samples, unit, netlist in TABLE_LINES:
        found = table_line(runs, bench, figure, others, samples)
        if not found:
            lines.append(f"| {parameter} | | not measured | | | | {unit} | {netlist} |")
            continue
        for rate in sorted(found, key=lambda rate: -(rate or 0)):
            line = found[rate]
            corners = ", ".join(line["corners"])
            conditions = (f"{corners}, {line['count']} mismatch samples in all" if samples
                          else f"{corners}, each at its own supply and temperature")
            shown = "" if rate is None else f"{rate:g}"
            lines.append(f"| {parameter} | {shown} | {conditions} | {line['min']} | {line['typ']} "
                         f"| {line['max']} | {unit} | {netlist} |")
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


def worst_by_rate(runs, bench, figure, others=None, default_rate=500.0):
    """Greatest value of a figure over a bench's runs, by chip rate (Mchip/s).

    A run that names no rate ran at the bench's own default_rate. With others given, only runs
    whose other parameters are exactly those count.
    """
    found = {}
    for run_bench, _, parameters, _, figures in runs:
        rest = {name: value for name, value in parameters.items() if name != "chip_rate"}
        if run_bench != bench or figure not in figures or (others is not None and rest != others):
            continue
        rate = parameters.get("chip_rate", default_rate)
        found[rate] = max(found.get(rate, figures[figure]), figures[figure])
    if not found:
        raise MeasurementError(f"no {bench} run printed {figure}")
    return found


def spectrum_inputs(runs, rates=spectrum.CHIP_RATES_MCHIPS):
    """Worst residual carrier (dBc) and chip edge (s) at each rate of a sign-off record.

    The edges are the buffer's from the chip bench's main runs. The spectrum takes linear edges,
    whose 10 to 90% time is 0.8 of the whole edge.
    """
    residuals = worst_by_rate(runs, "carrier", "residual_carrier_dbc")
    edges = worst_by_rate(runs, "chip", "edge_ps", MAIN)
    missing = [rate for rate in rates if rate not in residuals or rate not in edges]
    if missing:
        raise MeasurementError(f"no residual carrier or edge at {', '.join(f'{rate:g}' for rate in missing)} Mchip/s")
    return ({rate: residuals[rate] for rate in rates},
            {rate: edges[rate] * 1e-12 / 0.8 for rate in rates})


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
    spectrum_plot = commands.add_parser("spectrum", help="the code's spectrum with the record's worst "
                                        "residual carrier and edge")
    spectrum_plot.add_argument("spec", type=Path, help="the record's spec folder")
    spectrum_plot.add_argument("output", type=Path)
    table = commands.add_parser("table", help="electrical table from a sign-off record's run folders")
    table.add_argument("spec", type=Path, help="the record's spec folder (build/signoff/maize/spec)")
    table.add_argument("datasheet", type=Path)
    table.add_argument("--run", required=True, help="the run that made the values, in words")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "power":
            power_figure(power_points(arguments.records)).savefig(arguments.output, dpi=DPI)
        elif arguments.command == "probability":
            probability_figure(arguments.runs).savefig(arguments.output, dpi=DPI)
        elif arguments.command == "spectrum":
            residuals, edges = spectrum_inputs(read_runs(arguments.spec))
            for rate in residuals:
                print(f"{rate:g} Mchip/s: residual carrier {residuals[rate]:.4g} dBc, "
                      f"edge {edges[rate] * 1e12:.4g} ps")
            spectrum.spectrum_figure(edges, residuals).savefig(arguments.output, dpi=DPI)
        elif arguments.command == "waveform":
            waveform_figure(arguments.record, arguments.rate).savefig(arguments.output, dpi=DPI)
        else:
            text = arguments.datasheet.read_text()
            table_text = electrical_table(read_runs(arguments.spec), arguments.run)
            arguments.datasheet.write_text(replace_table(text, table_text))
    except (WaveFileError, MeasurementError) as error:
        print(f"maize.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
