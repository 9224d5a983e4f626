"""Block runs behind the model: read-pair offset, flip-flop margins and swing, clock noise."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from maize.measure import MeasurementError, falling_crossings, rising_crossings
from maize.skew import full_read_drop, read_windows
from maize.wavefile import WaveFileError, read

CHIP_RATE = 500
WORKERS = 2

LATCH_DECK = Path("benches/model_latch.sp")
OFFSET_DECK = Path("benches/model_offset.sp")
NOISE_DECK = Path("benches/model_noise.sp")

# latches of the flip-flop run, in data order
KINDS = ("reset_master", "reset_slave", "master", "slave")
LATCH_COLUMNS = (["ck", "ckb", "reset", "slave_common", "slave_tail", "vbn", "vckh", "replica_tail",
                  "ota_out"]
                 + [f"{kind}_{part}" for kind in KINDS for part in ("read", "gate", "out")])
MIN_CLOSINGS = 8
OPERATING_NAMES = ("replica_vdsat", "ota_input_vds", "ota_input_vdsat", "vbn_source_gm", "vbn_source_gds",
                   "vbn_diode_gm", "vbn_diode_gds", "reset_tail_ratio", "reset_vdsat",
                   "level_source_current", "level_source_vds", "level_source_vdsat", "level_mirror_current",
                   "level_diode_vsg", "level_diode_gm", "level_clamp_vgs", "level_clamp_gm", "level_middle_v")

OFFSET_LATCHES = 48
OFFSET_SWEEP_V = (-0.1, 0.1, 1e-3)

NOISE_NAMES = ("resistor_v", "resistor_noise_density", "ck_noise_rms")
RESISTOR_CURRENT = 1e-6
RESISTOR_TOLERANCE = 0.2
BOLTZMANN = 1.380649e-23

_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*")
_ERROR = re.compile(r"^\s*(?:Error|ERROR)\b.*$", re.MULTILINE)


class FigureFileError(WaveFileError):
    """A printed figure file that cannot be trusted, with the file and line at fault."""


class RunError(RuntimeError):
    """An ngspice run that failed, so its records are not to be read."""


# records

def read_figures(path, names):
    """Figures (as printed) from 'name = number' lines, by name; every name given must be there."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise FigureFileError(path, None, "file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FigureFileError(path, None, f"cannot be read ({error})") from None
    if not text.strip():
        raise FigureFileError(path, 1, "empty file")
    if not text.endswith("\n"):
        raise FigureFileError(path, text.count("\n") + 1,
                              "no newline at the end, so the last number may be cut")

    figures = {}
    for number, line in enumerate(text.split("\n")[:-1], start=1):
        if not line.strip():
            continue
        found = _FIGURE.fullmatch(line)
        if found is None:
            raise FigureFileError(path, number,
                                  f"'name = number' expected, found {line.strip()[:60]!r}")
        name, value = found.groups()
        if not _NUMBER.fullmatch(value):
            raise FigureFileError(path, number, f"{name} is not a number: {value[:40]!r}")
        if name in figures:
            raise FigureFileError(path, number, f"{name} printed twice")
        figures[name] = float(value)
        if not math.isfinite(figures[name]):
            raise FigureFileError(path, number, f"{name} is not finite")

    missing = [name for name in names if name not in figures]
    if missing:
        raise FigureFileError(path, None, "no figure " + ", ".join(missing))
    return figures


# measurements of the flip-flop run

def closings(time, read_drop, clock_edges):
    """Times (s) at which a latch's read side falls through half of its full share of the tail."""
    share = read_drop / full_read_drop(time, read_drop, clock_edges)
    return np.array([stop for _, stop in read_windows(time, share)])


def expected_signs(gate_values):
    """Signs (+1 or -1) that a toggling latch's input must take at its closings, from the first one."""
    if gate_values.size == 0 or gate_values[0] == 0:
        raise MeasurementError("no closing with a signed input to start the toggle pattern from")
    return np.sign(gate_values[0]) * (-1.0) ** np.arange(gate_values.size)


def margins(gate_values, signs):
    """Least input (V) on the expected side at the closings, for a rising and for a falling input.

    A negative margin is an input on the wrong side, as from a latch that stopped toggling.
    """
    rising, falling = signs > 0, signs < 0
    if not rising.any() or not falling.any():
        raise MeasurementError("the toggle pattern needs closings of both signs")
    return float(np.min(gate_values[rising])), float(np.min(-gate_values[falling]))


def slope_at(time, values, instants):
    """Median magnitude of d(values)/dt (V/s) at the instants (s)."""
    return float(np.median(np.abs(np.interp(instants, time, np.gradient(values, time)))))


def period_extremes(time, values, edges):
    """Median over whole periods between edges (s) of the largest and the smallest value (V)."""
    highs, lows = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"fewer than two samples between {start * 1e9:.4g} and "
                                   f"{stop * 1e9:.4g} ns")
        highs.append(np.max(values[inside]))
        lows.append(np.min(values[inside]))
    return float(np.median(highs)), float(np.median(lows))


def flip_flop_figures(time, columns):
    """Margins, data slopes and swing of the flip-flop run, with the clock's levels and slope.

    Margins (V) and slopes (V/s) are given for each latch kind and direction; the swing (V) is half the
    slave's settled peak-to-peak QP - QN.
    """
    clock = columns["ck"] - columns["ckb"]
    edges = rising_crossings(time, clock)
    if edges.size < MIN_CLOSINGS:
        raise MeasurementError(f"{edges.size} rising clock edges, at least {MIN_CLOSINGS} needed")
    figures = {}
    for kind in KINDS:
        closed = closings(time, columns[f"{kind}_read"], edges)
        if closed.size < MIN_CLOSINGS:
            raise MeasurementError(f"{kind}: {closed.size} closings, at least {MIN_CLOSINGS} needed")
        gate = columns[f"{kind}_gate"]
        values = np.interp(closed, time, gate)
        up, down = margins(values, expected_signs(values))
        figures[f"{kind}_margin_up_v"] = up
        figures[f"{kind}_margin_down_v"] = down
        figures[f"{kind}_slope_v_per_s"] = slope_at(time, gate, closed)

    high, low = period_extremes(time, columns["slave_out"], edges)
    figures["swing_v"] = (high - low) / 2

    crossings = np.sort(np.concatenate((edges, falling_crossings(time, clock))))
    figures["clock_slope_v_per_s"] = slope_at(time, clock, crossings)
    figures["clock_high_v"] = period_extremes(time, columns["ck"], edges)[0]
    figures["clock_low_v"] = period_extremes(time, columns["ckb"], edges)[1]
    figures["input_common_v"] = float(np.median(columns["slave_common"]))
    for name in ("vbn", "vckh", "replica_tail", "ota_out"):
        figures[f"{name}_v"] = float(np.mean(columns[name]))
    figures["reset_high_v"] = float(np.max(columns["reset"]))
    figures["latch_tail_min_v"] = float(np.min(columns["slave_tail"]))
    return figures


def offset_sigma(offsets):
    """Sample standard deviation (V) of the latches' input offsets (V)."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2:
        raise MeasurementError(f"{offsets.size} offsets, at least 2 needed for a spread")
    return float(np.std(offsets, ddof=1))


def thermal_density(resistance, temp_c):
    """Thermal noise density (V/sqrt(Hz)) of a resistance (ohm) at a temperature (C)."""
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance)


def noise_figures(figures, clock_slope, temp_c):
    """Clock noise (V rms) and jitter estimate (s rms), once the poly resistor shows its noise."""
    resistance = figures["resistor_v"] / RESISTOR_CURRENT
    if resistance <= 0:
        raise MeasurementError(f"the res_high_po check reads {resistance:.4g} ohm")
    expected = thermal_density(resistance, temp_c)
    density = figures["resistor_noise_density"]
    if abs(density / expected - 1) > RESISTOR_TOLERANCE:
        raise MeasurementError(f"the res_high_po check gives {density:.4g} V/rtHz against "
                               f"{expected:.4g} for {resistance:.5g} ohm, so the resistors' noise "
                               "cannot be trusted")
    if clock_slope <= 0:
        raise MeasurementError("the clock has no slope at its crossing")
    return {"ck_noise_v": figures["ck_noise_rms"], "jitter_s": figures["ck_noise_rms"] / clock_slope}


# decks and runs

def header_text(path, vdd, keep_seed=True):
    """Text (SPICE) of signoff's header with the supply (V) set, and its seed line dropped if asked."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path}: cannot be read ({error.strerror})") from None
    lines = text.split("\n")
    supply = [index for index, line in enumerate(lines)
              if re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    if len(supply) != 1:
        raise RunError(f"{path}: one '.param vdd=' line expected, found {len(supply)}")
    lines[supply[0]] = f".param vdd={vdd:.6g}"
    if not keep_seed:
        lines = [line for line in lines if not re.match(r"\s*\.option\s+seed\s*=", line, re.I)]
    return "\n".join(lines)


def deck_lines(path):
    """Title line and body of a deck, as lines."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise RunError(f"{path}: cannot be read ({error.strerror})") from None
    if not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise RunError(f"{path}: the first line must be the deck's title")
    return lines[0], lines[1:]


def write_run(folder, deck, header, netlist, vdd, parameters=(), extra=(), keep_seed=True):
    """Write folder/run.sp from a deck with signoff's header and netlist, and return the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(header, vdd, keep_seed))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    title, body = deck_lines(deck)
    top = [title, ".include header.spice", f".include {Path(netlist).resolve()}",
           f".param chip_rate={CHIP_RATE}"]
    top += [f".param {name}={value:.6g}" for name, value in parameters]
    (folder / "run.sp").write_text("\n".join(top + body + list(extra)) + "\n")
    return folder


def run_ngspice(folder):
    """Run folder/run.sp in ngspice, single-threaded, and fail on its exit status or an error line."""
    folder = Path(folder)
    log = folder / "run.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise RunError(f"{log}: ngspice exited with {status}")
    error = _ERROR.search(text)
    if error:
        raise RunError(f"{log}: {error.group().strip()[:120]}")
    return folder


def run_all(folders):
    """Run the folders' decks, at most WORKERS at a time, and return them once all have passed."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(run_ngspice, folders))


def offset_extra(count=OFFSET_LATCHES, sweep=OFFSET_SWEEP_V):
    """Lines that instance count latches, sweep the input and print each latch's offset."""
    names = [f"offset{index}" for index in range(1, count + 1)]
    lines = [f"xlatch{index} vdd 0 inp inn ck ckb q{index}p q{index}n vbn rsw rswb model_offset_latch"
             for index in range(1, count + 1)]
    lines += [f".dc vdiff {sweep[0]:.6g} {sweep[1]:.6g} {sweep[2]:.6g}", ".control", "run"]
    for index, name in enumerate(names, start=1):
        lines += [f"let out{index} = v(q{index}p) - v(q{index}n)", f"meas dc {name} when out{index}=0"]
    lines += ["print " + " ".join(names) + " > offset.txt", ".endc", ".end"]
    return lines, names


class Blocks:
    """The block runs of one corner, each in its own folder under root."""

    def __init__(self, root, header, netlist, temp_c):
        self.root = Path(root)
        self.header = header
        self.netlist = netlist
        self.temp_c = temp_c
        self.flip_flops = {}

    def latch_folder(self, vdd):
        return self.root / f"latch_{vdd:.3f}"

    def flip_flop(self, supplies):
        """Flip-flop figures by supply (V), from one run each; a supply already run is not run again."""
        new = [vdd for vdd in dict.fromkeys(supplies) if vdd not in self.flip_flops]
        folders = [write_run(self.latch_folder(vdd), LATCH_DECK, self.header, self.netlist, vdd)
                   for vdd in new]
        run_all(folders)
        for vdd, folder in zip(new, folders):
            path = folder / "latch.dat"
            try:
                figures = flip_flop_figures(*read(path, LATCH_COLUMNS))
            except MeasurementError as error:
                raise MeasurementError(f"{path}: {error}") from None
            figures.update(read_figures(folder / "latch_op.txt", OPERATING_NAMES))
            self.flip_flops[vdd] = figures
        return {vdd: self.flip_flops[vdd] for vdd in supplies}

    def offsets(self, vdd, flip_flop):
        """Input offsets (V) of the separately drawn latches, read-phase clock levels from flip_flop."""
        extra, names = offset_extra()
        parameters = [("clock_high", flip_flop["clock_high_v"]),
                      ("clock_low", flip_flop["clock_low_v"]),
                      ("input_common", flip_flop["input_common_v"])]
        folder = write_run(self.root / f"offset_{vdd:.3f}", OFFSET_DECK, self.header, self.netlist, vdd,
                           parameters, extra, keep_seed=False)
        run_ngspice(folder)
        figures = read_figures(folder / "offset.txt", names)
        return np.array([figures[name] for name in names])

    def noise(self, vdd, flip_flop):
        """Clock noise (V rms) and jitter estimate (s rms) at the supply (V)."""
        folder = write_run(self.root / f"noise_{vdd:.3f}", NOISE_DECK, self.header, self.netlist, vdd)
        run_ngspice(folder)
        path = folder / "noise.txt"
        try:
            return noise_figures(read_figures(path, NOISE_NAMES), flip_flop["clock_slope_v_per_s"],
                                 self.temp_c)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None

    def at_supply(self, vdd):
        """Every block figure at one supply (V): flip-flop, offset spread and clock noise."""
        flip_flop = self.flip_flop([vdd])[vdd]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            offsets = pool.submit(self.offsets, vdd, flip_flop)
            noise = pool.submit(self.noise, vdd, flip_flop)
            return flip_flop, offset_sigma(offsets.result()), noise.result()


def printed(flip_flop, sigma, noise):
    """Block figures by printed name, in the units their names give."""
    worst = min(flip_flop[f"{kind}_margin_{side}_v"] for kind in KINDS for side in ("up", "down"))
    figures = {
        "offset_sigma_mv": 1e3 * sigma,
        "swing_mv": 1e3 * flip_flop["swing_v"],
        "margin_mv": 1e3 * worst,
    }
    for kind in KINDS:
        for side in ("up", "down"):
            figures[f"{kind}_margin_{side}_mv"] = 1e3 * flip_flop[f"{kind}_margin_{side}_v"]
    figures["clock_noise_estimate_mv"] = 1e3 * noise["ck_noise_v"]
    figures["jitter_estimate_ps"] = 1e12 * noise["jitter_s"]
    figures["clock_high_v"] = flip_flop["clock_high_v"]
    figures["vckh_v"] = flip_flop["vckh_v"]
    figures["replica_tail_v"] = flip_flop["replica_tail_v"]
    return figures


def corner_settings(environment=os.environ):
    """Supply (V), temperature (C), run folder, header and netlist that signoff gives the command."""
    names = ["SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise MeasurementError("not set: " + ", ".join(missing))
    values = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            values[name] = float(environment[name])
        except ValueError:
            raise MeasurementError(f"{name}={environment[name]!r} is not a number") from None
    return (values["SIGNOFF_VDD"], values["SIGNOFF_TEMP"], Path(environment["SIGNOFF_DIR"]),
            Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maize.blocks",
                                     description="Run the model's block decks at signoff's corner and "
                                                 "supply, and print the block figures.")
    parser.parse_args(argv)
    try:
        vdd, temp_c, folder, header, netlist = corner_settings()
        blocks = Blocks(folder / "blocks", header, netlist, temp_c)
        figures = printed(*blocks.at_supply(vdd))
    except (WaveFileError, MeasurementError, RunError) as error:
        print(f"maize.blocks: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
