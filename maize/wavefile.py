"""Strict reader for ngspice wrdata files (wr_singlescale, wr_vecnames) and their planned stop times."""

import re
import warnings
from pathlib import Path

import numpy as np

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_NUMBER_ONLY = re.compile(_NUMBER)
_FOREIGN = re.compile(r"[^0-9eE+\-. \t\r\n]")
_STOP_LINE = re.compile(rf"\s*tstop\s*=\s*({_NUMBER})\s*")

# ngspice prints both the stop time and the record's times to 11 digits
STOP_TOLERANCE = 1e-6


class WaveFileError(ValueError):
    """A waveform file that cannot be trusted, with the file and line at fault."""

    def __init__(self, path, line, problem):
        where = f"{path}" if line is None else f"{path}, line {line}"
        super().__init__(f"{where}: {problem}")
        self.path = path
        self.line = line


def _row_problem(line, header):
    fields = line.split()
    if not fields:
        return "empty row"
    for column, field in zip(header, fields):
        if not _NUMBER_ONLY.fullmatch(field):
            return f"column {column!r} is not a number: {field!r}"
    if len(fields) != len(header):
        return f"{len(fields)} fields, the header has {len(header)}"
    foreign = _FOREIGN.search(line)
    if foreign:
        return f"unexpected character {foreign.group()!r}"
    return None


def _numbers(body, count):
    # numpy warns, and will raise, where it stops short of the end of the text
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            data = np.fromstring(body, dtype=float, sep=" ")
        except ValueError:
            return None
    return data if data.size == count else None


def _text(path):
    try:
        return path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise WaveFileError(path, None, "file not found") from None
    except OSError as error:
        raise WaveFileError(path, None, f"cannot be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        line = path.read_bytes()[: error.start].count(b"\n") + 1
        raise WaveFileError(path, line, "bytes that are not ASCII text") from None


def planned_stop(path):
    """Stop time (s) that a deck printed into its NAME.stop file as 'tstop = <seconds>'."""
    path = Path(path)
    text = _text(path)
    lines = [line for line in text.split("\n") if line.strip()]
    found = _STOP_LINE.fullmatch(lines[0]) if len(lines) == 1 else None
    if found is None:
        raise WaveFileError(path, None, f"one line 'tstop = <seconds>' expected, found {text[:80]!r}")
    if not text.endswith("\n"):
        raise WaveFileError(path, 1, "no newline at the end, so the number may be cut short")
    stop = float(found.group(1))
    if not np.isfinite(stop) or stop <= 0:
        raise WaveFileError(path, 1, f"stop time {found.group(1)} is not a positive time")
    return stop


def read(path, names, stop_path=None):
    """Time and the named columns of a wrdata file, as (time, {name: array}).

    The record must end at the stop time that its deck planned, read from stop_path (by default
    the record's own name with .stop in place of .dat).
    """
    path = Path(path)
    stop_path = path.with_suffix(".stop") if stop_path is None else Path(stop_path)
    names = list(names)
    text = _text(path)

    # split at newlines alone, since splitlines() also breaks at form feeds and would miscount
    lines = text.split("\n")
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WaveFileError(path, 1, "empty file, header line expected")

    # header
    header = lines[0].split()
    if not header or header[0] != "time" or any(_NUMBER_ONLY.fullmatch(name) for name in header):
        raise WaveFileError(path, 1, f"header 'time name ...' expected, found {lines[0].strip()!r}")
    for name in ["time"] + names:
        found = header.count(name)
        if found != 1:
            problem = "no column" if found == 0 else f"{found} columns named"
            raise WaveFileError(path, 1, f"{problem} {name!r} (header: {' '.join(header)})")

    # rows
    width = len(header)
    if len(lines) < 3:
        rows = "no data rows" if len(lines) == 1 else "only one data row"
        raise WaveFileError(path, len(lines), f"{rows}, at least two needed")
    body = "\n".join(lines[1:])
    data = None
    if all(len(line.split()) == width for line in lines[1:]) and not _FOREIGN.search(body):
        data = _numbers(body, (len(lines) - 1) * width)
    if data is None:
        for number, line in enumerate(lines[1:], start=2):
            problem = _row_problem(line, header)
            if problem:
                raise WaveFileError(path, number, problem)
        raise WaveFileError(path, None, "rows could not be converted to numbers")
    data = data.reshape(-1, width)

    # values
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise WaveFileError(path, row + 2, f"column {header[column]!r} overflows to infinity")
    time = data[:, 0]
    step = np.flatnonzero(np.diff(time) <= 0)
    if step.size:
        row = step[0] + 1
        raise WaveFileError(path, row + 2, f"time {time[row]:.9e} does not increase")

    # A row cut inside its last number can still read as a number (7.0 for 0.7), so only the
    # newline that ngspice ends every row with shows that the row is whole.
    if not text.endswith("\n"):
        raise WaveFileError(path, text.count("\n") + 1,
                            "no newline at the end of the row, so the record may be cut inside it")
    stop = planned_stop(stop_path)
    if abs(time[-1] - stop) > STOP_TOLERANCE * stop:
        raise WaveFileError(path, len(lines), f"the record ends at {time[-1] * 1e9:.9g} ns, "
                            f"but its deck planned {stop * 1e9:.9g} ns ({stop_path})")

    return time, {name: data[:, header.index(name)] for name in names}
