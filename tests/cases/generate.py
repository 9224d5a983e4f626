"""Generates the synthetic chip, phase and carrier records and the broken files that the tests read.

Run `python3 -m tests.cases.generate` from the project root to rewrite the broken files kept here.
"""

import io
import sys
from pathlib import Path

import numpy as np

from maize import latches, reference
from maize.measure import CARRIER_HZ

CHIP_COLUMNS = ["bclk", "rst", "ck", "ckb", "rsp", "rsn", "pnp", "pnn", "rfp", "rfn", "lop", "lon",
                "idd", "vdd"]
PHASE_COLUMNS = ["pnp", "pnn", "rfp", "rfn", "lop", "lon"]

# levels (V)
SUPPLY = 1.62
SWING = 0.4
CLOCK_SWING = 0.3
BENCH_CLOCK_AMPLITUDE = 0.3
CLOCK_COMMON = 0.95
RF_AMPLITUDE = 0.3
CARRIER_AMPLITUDE = 0.4

# timing (chip periods)
FIRST_CLOCK_EDGE = 0.3
RELEASE_EDGE = 5.5
LAUNCH_DELAY = 0.15
GLITCH = (0.6, 0.75)

# timing (s)
EDGE_TIME = 45e-12
RF_DELAY = 40e-12
TIME_STEP = 10e-12
CLOCK_DELAY = 120e-12

# 35 degrees off the documented code +1 phase, so the fit has to move
MODULATOR_PHASE_DEG = reference.CODE_PLUS_PHASE_DEG + 35.0

# supply current (A, s)
IDLE_CURRENT = 15e-3
EDGE_CURRENT = 5e-3
EDGE_CURRENT_WIDTH = 50e-12


def time_grid(stop, events, seed, step=TIME_STEP):
    """Uneven time points up to stop (s), denser around the event times, as ngspice leaves them."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.4, 1.6, int(1.2 * stop / step) + 10)
    coarse = np.cumsum(steps)
    fine = (np.asarray(events)[:, None] + np.linspace(-100e-12, 100e-12, 21)[None, :]).ravel()
    time = np.concatenate(([0.0], coarse[coarse < stop], fine, [stop]))
    time = np.unique(time[(time >= 0) & (time <= stop)])
    return time[np.concatenate(([True], np.diff(time) > 1e-13))]


def _step(time, center):
    return (1 + np.tanh((time - center) / EDGE_TIME)) / 2


def _pulse(time, center, width):
    return np.exp(-0.5 * ((time - center) / width) ** 2)


def _steps(time, sizes, centers):
    # each edge is evaluated only where it moves, to keep long records quick
    moving = np.zeros_like(time)
    settled = np.zeros(time.size + 1)
    for size, center in zip(sizes, centers):
        low, high = np.searchsorted(time, [center - 20 * EDGE_TIME, center + 20 * EDGE_TIME])
        moving[low:high] += size * _step(time[low:high], center)
        settled[high] += size
    return moving + np.cumsum(settled)[:-1]


def _pulses(time, centers, width):
    total = np.zeros_like(time)
    for center in centers:
        low, high = np.searchsorted(time, [center - 10 * width, center + 10 * width])
        total[low:high] += _pulse(time[low:high], center, width)
    return total


def chip_timing(chip_rate, chips, swallowed=(), glitches=()):
    """Chip period (s), launch edges (s) of the chips, and the rising and falling CK-CKB edges (s).

    swallowed lists rising edges (by index) that the internal clock loses, and glitches lists
    periods in whose low half it gives one extra short pulse. The register steps on the edges
    that are left, so the launches follow them.
    """
    period = 1 / (chip_rate * 1e6)
    first_chip = int(np.ceil(RELEASE_EDGE)) + reference.LATENCY_EDGES
    rising = (FIRST_CLOCK_EDGE + np.arange(first_chip + chips + 2)) * period
    falling = rising + period / 2
    rising, falling = np.delete(rising, list(swallowed)), np.delete(falling, list(swallowed))
    glitches = np.asarray(list(glitches), dtype=float)
    rising = np.sort(np.concatenate((rising, (FIRST_CLOCK_EDGE + glitches + GLITCH[0]) * period)))
    falling = np.sort(np.concatenate((falling, (FIRST_CLOCK_EDGE + glitches + GLITCH[1]) * period)))
    launches = rising[first_chip:first_chip + chips]
    return period, launches, rising, falling


def chip_record(chip_rate=500, chips=64, code=None, levels=None, excursions=None,
                invert_carrier=False, modulator_phase_deg=MODULATOR_PHASE_DEG, rf_scale=1.0,
                clock_delay=CLOCK_DELAY, swallowed=(), glitches=(), seed=1):
    """Chip bench columns: the reference code with finite edges on a modulated 2.45 GHz carrier.

    code overrides the chips carried (0 or 1), levels maps a chip to a scale of its swing, and
    excursions maps a window between sampling points to a planted spike or reversal, as a share
    of the peak-to-peak swing: toward zero when positive, away from it when negative. The
    internal clock follows the bench clock by clock_delay (s), less the swallowed edges and
    plus the glitches of chip_timing.
    """
    carried = chips + 2
    code = reference.sequence(carried) if code is None else np.asarray(code)[:carried]
    scale = np.ones(carried)
    for index, level in (levels or {}).items():
        scale[index] = level
    period, launches, rising, falling = chip_timing(chip_rate, carried, swallowed, glitches)
    clock_edges = chip_timing(chip_rate, carried)[2]
    middles = launches + LAUNCH_DELAY * period
    stop = launches[-1] + period
    time = time_grid(stop, np.concatenate((clock_edges, rising, middles)), seed)

    # code waveform
    values = SWING * scale * reference.code(code)
    steps = np.diff(np.concatenate(([SWING], values)))

    def differential(at):
        wave = SWING + _steps(at, steps, middles)
        for index, share in (excursions or {}).items():
            before, after = np.sign(values[index]), np.sign(values[index + 1])
            if before == after:
                center = launches[index + 1] + 50e-12
            else:
                center = middles[index + 1] + 0.25 * period
            wave = wave - after * share * 2 * SWING * _pulse(at, center, 25e-12)
        return wave

    code_wave = differential(time)
    columns = {
        "pnp": SUPPLY - SWING / 2 + code_wave / 2,
        "pnn": SUPPLY - SWING / 2 - code_wave / 2,
    }

    # clocks and reset
    bench_phase = 2 * np.pi * ((time + clock_delay) / period - FIRST_CLOCK_EDGE)
    columns["bclk"] = BENCH_CLOCK_AMPLITUDE * np.sin(bench_phase)
    edges = np.concatenate((rising, falling))
    sizes = np.concatenate((np.ones(rising.size), -np.ones(falling.size)))
    clock = CLOCK_SWING * (_steps(time, sizes, edges) - 0.5)
    columns["ck"] = CLOCK_COMMON + clock / 2
    columns["ckb"] = CLOCK_COMMON - clock / 2
    release = (FIRST_CLOCK_EDGE + RELEASE_EDGE) * period
    columns["rst"] = SUPPLY * (1 - _step(time, release))
    reset = SWING * (1 - 2 * _step(time, launches[0] - period + 100e-12))
    columns["rsp"] = SUPPLY - SWING / 2 + reset / 2
    columns["rsn"] = SUPPLY - SWING / 2 - reset / 2

    # carrier
    omega = 2 * np.pi * CARRIER_HZ
    carrier = CARRIER_AMPLITUDE * np.cos(omega * time)
    rf = rf_scale * RF_AMPLITUDE * differential(time - RF_DELAY) / SWING * np.cos(
        omega * time + np.radians(modulator_phase_deg))
    columns["rfp"] = 1.4 + rf / 2
    columns["rfn"] = 1.4 - rf / 2
    columns["lop"] = 0.9 + carrier / 2
    columns["lon"] = 0.9 - carrier / 2
    if invert_carrier:
        columns["lop"], columns["lon"] = columns["lon"], columns["lop"]

    # supply
    columns["idd"] = IDLE_CURRENT + EDGE_CURRENT * _pulses(time, clock_edges, EDGE_CURRENT_WIDTH)
    columns["vdd"] = np.full_like(time, SUPPLY)
    return time, columns


# latch record (s, V)
LATCH_PERIOD = 2e-9
LATCH_RELEASE = 3.3 * LATCH_PERIOD


def latch_record(read_scale=None, hold_scale=None, tail_dips=None, periods=14, step=5e-12):
    """A latch record: square clock, each latch at 0.2*SUPPLY times its scale in its read and hold phases.

    The masters read while CK is low. read_scale and hold_scale map a latch to its scale in that
    phase, and tail_dips maps a tail to its least level (V) from the middle of the record on.
    """
    read_scale, hold_scale, tail_dips = read_scale or {}, hold_scale or {}, tail_dips or {}
    time = np.arange(0, periods * LATCH_PERIOD + step / 2, step)
    ck_high = np.mod(time, LATCH_PERIOD) < LATCH_PERIOD / 2
    columns = {"ck": np.where(ck_high, 1.1, 0.8), "ckb": np.where(ck_high, 0.8, 1.1),
               "rst": np.where(time < LATCH_RELEASE, SUPPLY, 0.0), "vdd": np.full_like(time, SUPPLY)}
    for name in latches.LATCHES:
        reading = ~ck_high if name[0] == "m" else ck_high
        scale = np.where(reading, read_scale.get(name, 1.0), hold_scale.get(name, 1.0))
        sign = np.where(np.mod(time, 4 * LATCH_PERIOD) < 2 * LATCH_PERIOD, 1.0, -1.0)
        columns[name] = sign * scale * 0.2 * SUPPLY
    for name in latches.TAILS:
        columns[name] = np.full_like(time, 0.25)
        if name in tail_dips:
            columns[name][time > time[-1] / 2] = tail_dips[name]
    return time, columns


def expected_power_mw(chip_rate):
    """Time average of the supply power (mW) of chip_record over whole chip periods."""
    period = 1 / (chip_rate * 1e6)
    pulse_charge = EDGE_CURRENT * np.sqrt(2 * np.pi) * EDGE_CURRENT_WIDTH
    return 1e3 * SUPPLY * (IDLE_CURRENT + pulse_charge / period)


def phase_record(plus, minus, plus_first=True, hold=10e-9, rf_delay=RF_DELAY, seed=2):
    """Phase bench columns: code +1 then -1 (or the reverse), RF phasors (V) given against the carrier."""
    first, second = (plus, minus) if plus_first else (minus, plus)
    sign = 1 if plus_first else -1
    stop = 2 * hold
    time = time_grid(stop, [hold], seed)

    code_wave = sign * SWING * (1 - 2 * _step(time, hold))
    share = _step(time, hold + rf_delay)
    phasor = first + (second - first) * share
    omega = 2 * np.pi * CARRIER_HZ
    rf = np.real(phasor * np.exp(1j * omega * time))
    carrier = CARRIER_AMPLITUDE * np.cos(omega * time)
    columns = {
        "pnp": SUPPLY - SWING / 2 + code_wave / 2,
        "pnn": SUPPLY - SWING / 2 - code_wave / 2,
        "rfp": 1.4 + rf / 2,
        "rfn": 1.4 - rf / 2,
        "lop": 0.9 + carrier / 2,
        "lon": 0.9 - carrier / 2,
    }
    return time, columns


def carrier_record(plus, minus, first_hold=3e-9, hold=4.5e-9, drift=0.0, rf_delay=RF_DELAY,
                   start_sign=1, seed=3):
    """Carrier bench columns: the code starts at start_sign and changes three times, after
    first_hold (s) and then every hold (s); the RF phasors (V) are given against the carrier and
    scaled by 1 + drift * time (time in s).
    """
    changes = first_hold + hold * np.arange(3)
    stop = first_hold + 3 * hold
    # a 4 ps grid, since the residual of a balanced modulator is 1e-3 of its phasor
    time = time_grid(stop, changes, seed, step=4e-12)
    signs = start_sign * np.array([1, -1, 1, -1])
    code_wave = SWING * (signs[0] + _steps(time, np.diff(signs), changes))

    phasors = np.where(signs > 0, plus, minus).astype(complex)
    moves = np.diff(phasors)
    phasor = phasors[0] + (_steps(time, moves.real, changes + rf_delay)
                           + 1j * _steps(time, moves.imag, changes + rf_delay))
    omega = 2 * np.pi * CARRIER_HZ
    rf = np.real((1 + drift * time) * phasor * np.exp(1j * omega * time))
    carrier = CARRIER_AMPLITUDE * np.cos(omega * time)
    columns = {
        "pnp": SUPPLY - SWING / 2 + code_wave / 2,
        "pnn": SUPPLY - SWING / 2 - code_wave / 2,
        "rfp": 1.4 + rf / 2,
        "rfn": 1.4 - rf / 2,
        "lop": 0.9 + carrier / 2,
        "lon": 0.9 - carrier / 2,
    }
    return time, columns


# flip-flop run of the model's latch deck (levels in V)
FLIP_FLOP_KINDS = ("reset_master", "reset_slave", "master", "slave")
READ_DROP = 0.1
READ_SETBACK = 30e-12
SETUP_SHARE = 0.3
FLIP_FLOP_LEVELS = {"reset": -0.3, "slave_common": 1.45, "slave_tail": 0.17, "vbn": 0.79,
                    "vckh": 1.17, "replica_tail": 0.19, "ota_out": 0.69}


def flip_flop_record(margins=None, stuck=(), planted=None, periods=16, chip_rate=500, seed=5):
    """Flip-flop run columns: every latch toggles, with its input at each closing on the expected side.

    margins maps a latch kind to its (rising, falling) input (V) at the closings, 0.3 V each way
    by default. stuck lists kinds whose input keeps its first sign, and planted maps (kind, closing
    index) to one input (V) of its own, signed as its closing expects. Masters read while CK is low
    and slaves while it is high; each read window ends READ_SETBACK before the clock edge, and the
    input changes SETUP_SHARE of a period before that.
    """
    period = 1 / (chip_rate * 1e6)
    rising = (FIRST_CLOCK_EDGE + np.arange(periods)) * period
    falling = rising + period / 2
    stop = rising[-1] + period
    time = time_grid(stop, np.concatenate((rising, falling)), seed)

    clock = CLOCK_SWING * (_steps(time, np.concatenate((np.ones(periods), -np.ones(periods))),
                                  np.concatenate((rising, falling))) - 0.5)
    columns = {"ck": CLOCK_COMMON + clock / 2, "ckb": CLOCK_COMMON - clock / 2}
    for name, level in FLIP_FLOP_LEVELS.items():
        columns[name] = np.full_like(time, level)

    for kind in FLIP_FLOP_KINDS:
        opens, closes = (falling, rising[1:]) if kind.endswith("master") else (rising, falling)
        opens = opens[:closes.size] + READ_SETBACK
        closes = closes - READ_SETBACK
        columns[f"{kind}_read"] = READ_DROP * sum(_step(time, start) - _step(time, end)
                                                  for start, end in zip(opens, closes))

        rise, fall = (margins or {}).get(kind, (0.3, 0.3))
        signs = (-1.0) ** np.arange(closes.size)
        values = np.where(signs > 0, rise, fall) * signs
        if kind in stuck:
            values = np.abs(values)
        for (planted_kind, index), value in (planted or {}).items():
            if planted_kind == kind:
                values[index] = value * signs[index]
        changes = closes - SETUP_SHARE * period
        columns[f"{kind}_gate"] = values[0] + _steps(time, np.diff(values), changes[1:])
        columns[f"{kind}_out"] = SWING * (signs[0] + _steps(time, np.diff(signs), closes[1:]))
    return time, columns


def figure_text(figures):
    """Figures as ngspice prints them into a file, one 'name = value' line each."""
    return "".join(f"{name} = {value:.6e}\n" for name, value in figures.items())


def wrdata_text(time, columns, names=None):
    """Columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns) if names is None else names
    # ngspice pads names to 16 characters and keeps at least one blank after a longer one
    header = " " + "".join(f"{name:<15} " for name in ["time"] + names)
    rows = np.column_stack([time] + [columns[name] for name in names])
    text = io.StringIO()
    np.savetxt(text, rows, fmt="% .8e", delimiter=" ", newline=" \n", header=header, comments="")
    return text.getvalue()


def stop_text(stop):
    """The deck's planned stop time (s) as ngspice prints it into NAME.stop."""
    return f"tstop = {stop:.10e}\n"


def write(path, time, columns, names=None):
    """Write columns as ngspice wrdata does, with the planned stop beside them, and return the path."""
    path = Path(path)
    path.write_text(wrdata_text(time, columns, names))
    path.with_suffix(".stop").write_text(stop_text(time[-1]))
    return path


def write_broken_cases(folder):
    """Rewrite the broken phase records kept in folder, each with the stop time of the whole record."""
    folder = Path(folder)
    time, columns = phase_record(0.2, -0.2, hold=0.1e-9)
    lines = wrdata_text(time[:40], {name: value[:40] for name, value in columns.items()}).split("\n")
    for name in ("truncated", "garbled", "missing_column", "not_a_number", "cut_in_number"):
        (folder / f"{name}.stop").write_text(stop_text(time[39]))

    # row 30 cut inside its rfp field
    truncated = lines[:31]
    truncated[30] = truncated[30][:61]
    (folder / "truncated.dat").write_text("\n".join(truncated))

    # last row cut inside its last field, which still reads as a shorter number
    cut = lines[:41]
    cut[40] = cut[40].rstrip()[:-12]
    (folder / "cut_in_number.dat").write_text("\n".join(cut))

    garbled = list(lines)
    garbled[17] = garbled[17].replace("e-", "O-", 1).replace("0", "O", 1)
    (folder / "garbled.dat").write_text("\n".join(garbled))

    header = lines[0].split()
    missing = [" " + "".join(f"{name:<16}" for name in header if name != "rfn")]
    for line in lines[1:]:
        kept = [field for index, field in enumerate(line.split()) if index != 4]
        missing.append(" " + "  ".join(kept) + " " if kept else "")
    (folder / "missing_column.dat").write_text("\n".join(missing))

    not_a_number = list(lines)
    fields = not_a_number[12].split()
    fields[3] = "nan"
    not_a_number[12] = " " + "  ".join(fields) + " "
    (folder / "not_a_number.dat").write_text("\n".join(not_a_number))


def write_broken_figures(folder):
    """Rewrite the broken figure files kept in folder, each from offsets of four latches."""
    folder = Path(folder)
    lines = figure_text({f"offset{index}": 0.004 * (-1) ** index * index
                         for index in range(1, 5)}).split("\n")

    # last line cut inside its number, without the newline that ngspice ends it with
    (folder / "figures_cut.txt").write_text("\n".join(lines[:3] + [lines[3][:-6]]))

    garbled = list(lines)
    garbled[1] = garbled[1].replace("0", "O", 2)
    (folder / "figures_garbled.txt").write_text("\n".join(garbled))

    (folder / "figures_missing.txt").write_text("\n".join(lines[:2] + lines[3:]))

    # what ngspice's echo leaves when the vector it names does not exist
    (folder / "figures_empty.txt").write_text("\n".join(lines[:3] + ["offset4 = ", ""]))


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent
    write_broken_cases(folder)
    write_broken_figures(folder)
