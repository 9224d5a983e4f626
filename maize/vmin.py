"""Model bench: the model's minimum working supply against the transistors', at signoff's corner."""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from maize import blocks, model
from maize.blocks import FigureFileError, RunError
from maize.measure import MeasurementError
from maize.wavefile import WaveFileError

# model's supply grid (V)
GRID_BOTTOM = 1.0
GRID_STEP = 0.05
GRID_EXTENSIONS = 4
REFINED_STEP = 0.01

# transistor search (V)
CHIP_DECK = Path("benches/chip.sp")
TOP_NETLIST = Path("spice/maize_top.spice")
CHIPS = 64
BRACKET = 0.04
STEPS_OUT = 4
RESOLUTION = 0.01
JUDGED = ("chip_errors", "rf_chip_errors", "extra_crossings")


def on_grid(vdd, step=RESOLUTION):
    """Supply (V) rounded to the step (V)."""
    return round(round(vdd / step) * step, 3)


def supply_grid(vdd, bottom=GRID_BOTTOM, step=GRID_STEP):
    """Supplies (V) from bottom up to the corner's supply vdd in steps, vdd included."""
    count = int(np.floor((vdd - bottom) / step + 1e-9)) + 1
    grid = [round(bottom + index * step, 3) for index in range(count)]
    if vdd - grid[-1] > RESOLUTION / 2:
        grid.append(round(vdd, 3))
    return grid


def refined(low, high, step=REFINED_STEP):
    """Supplies (V) strictly between low and high (V) on the finer step."""
    count = int(round((high - low) / step))
    return [round(low + index * step, 3) for index in range(1, count)]


def probes(low, high, count, step=RESOLUTION):
    """Up to count supplies (V) on the step that split low..high (V) into nearly equal parts."""
    steps = int(round((high - low) / step))
    count = min(count, steps - 1)
    picked = sorted({round(steps * index / (count + 1)) for index in range(1, count + 1)})
    return [round(low + position * step, 3) for position in picked if 0 < position < steps]


# chip runs on the transistors

def chip_body(deck=CHIP_DECK, top=TOP_NETLIST):
    """Lines of the chip deck with maize_top written in and the leaf blocks' includes dropped."""
    title, body = blocks.deck_lines(deck)
    try:
        top_lines = Path(top).read_text().rstrip("\n").split("\n")
    except OSError as error:
        raise RunError(f"{top}: cannot be read ({error.strerror})") from None
    lines = []
    inlined = False
    for line in body:
        found = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if found is None:
            lines.append(line)
        elif Path(found.group(1)) == Path(top):
            lines += top_lines
            inlined = True
    if not inlined:
        raise RunError(f"{deck}: no '.include {top}' to write maize_top in")
    return title, lines


def judged(figures):
    """True when a chip run has no chip error, no RF chip error and no extra crossing."""
    return all(figures[name] == 0 for name in JUDGED)


class ChipSearch:
    """Chip bench runs at 500 Mchip/s and 64 chips, one folder a supply under root."""

    def __init__(self, root, header, netlist):
        self.root = Path(root)
        self.header = header
        self.netlist = netlist
        self.records = {}

    def folder(self, vdd):
        return self.root / f"vdd_{vdd:.3f}"

    def write(self, vdd):
        folder = self.folder(vdd)
        title, body = chip_body()
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "chip.sp"
        deck.write_text("\n".join([title] + body) + "\n")
        return blocks.write_run(folder, deck, self.header, self.netlist, vdd, [("chips", CHIPS)])

    def judge(self, vdd):
        """Run the chip bench at one supply (V) and its post, and return the judged figures."""
        folder = blocks.run_ngspice(self.write(vdd))
        output, errors = folder / "post.log", folder / "post.err"
        with open(output, "w") as out, open(errors, "w") as err:
            subprocess.run([sys.executable, "-m", "maize.chips", "--file", str(folder / "chip.dat"),
                            "--chip-rate", str(blocks.CHIP_RATE), "--chips", str(CHIPS)],
                           stdout=out, stderr=err)
        try:
            figures = blocks.read_figures(output, JUDGED)
        except FigureFileError as error:
            said = errors.read_text().strip().split("\n")[0]
            raise RunError(f"{error} ({said})" if said else str(error)) from None
        self.records[vdd] = figures
        return figures

    def works(self, supplies):
        """Whether the chip runs without error at each supply (V), at most WORKERS runs at a time."""
        with ThreadPoolExecutor(max_workers=blocks.WORKERS) as pool:
            found = list(pool.map(self.judge, supplies))
        return {vdd: judged(figures) for vdd, figures in zip(supplies, found)}

    def search(self, start):
        """Highest failing and lowest working supply (V), 10 mV apart, searched from start (V).

        The first pair sits BRACKET either side of start. While both work or both fail, the pair
        steps BRACKET outward, at most STEPS_OUT times; the bracket is then split by runs in parallel.
        """
        low, high = on_grid(start - BRACKET), on_grid(start + BRACKET)
        works = self.works([low, high])
        for _ in range(STEPS_OUT):
            if works[low] != works[high]:
                break
            if works[low]:
                low, high = on_grid(low - BRACKET), low
                works.update(self.works([low]))
            else:
                low, high = high, on_grid(high + BRACKET)
                works.update(self.works([high]))
        if works[low] == works[high]:
            state = "works" if works[low] else "fails"
            raise MeasurementError(f"the chip {state} at every supply from {min(works):.3f} to "
                                   f"{max(works):.3f} V")
        if works[low]:
            raise MeasurementError(f"the chip works at {low:.3f} V but fails at {high:.3f} V")

        while high - low > RESOLUTION * 1.5:
            tried = self.works(probes(low, high, blocks.WORKERS))
            works.update(tried)
            for vdd in sorted(tried):
                if tried[vdd]:
                    high = min(high, vdd)
                else:
                    low = max(low, vdd)
            if low >= high:
                raise MeasurementError(f"the chip fails at {low:.3f} V above a working {high:.3f} V")
        return low, high


# the model on its supply grid

def model_curve(block_runs, vdd, sigma, jitter):
    """Block figures and error probability (0..1) by supply (V), on a grid refined where it crosses."""
    grid = supply_grid(vdd)
    flip_flops = block_runs.flip_flop(grid)
    probability = {supply: model.error_probability(flip_flops[supply], sigma, jitter)
                   for supply in grid}

    for _ in range(GRID_EXTENSIONS):
        bottom = min(probability)
        if probability[bottom] >= max(model.LEVELS):
            break
        lower = round(bottom - GRID_STEP, 3)
        flip_flops.update(block_runs.flip_flop([lower]))
        probability[lower] = model.error_probability(flip_flops[lower], sigma, jitter)

    supplies = sorted(probability)
    finer = []
    for low, high in model.brackets(supplies, [probability[supply] for supply in supplies]):
        finer += [supply for supply in refined(low, high) if supply not in probability]
    if finer:
        flip_flops.update(block_runs.flip_flop(finer))
        for supply in finer:
            probability[supply] = model.error_probability(flip_flops[supply], sigma, jitter)
    return flip_flops, probability


def write_curve(path, flip_flops, probability):
    """Write the error probability, worst margin and flip-flop levels against supply as CSV."""
    levels = ["swing_v", "clock_high_v", "vckh_v", "replica_tail_v", "ota_out_v", "latch_tail_min_v",
              "reset_high_v"]
    with open(path, "w", newline="") as out:
        table = csv.writer(out)
        table.writerow(["vdd_v", "error_probability", "worst_margin_v"] + levels)
        for supply in sorted(probability):
            figures = flip_flops[supply]
            worst = min(figures[f"{kind}_margin_{side}_v"] for kind in blocks.KINDS
                        for side in ("up", "down"))
            table.writerow([f"{supply:.3f}", f"{probability[supply]:.6g}", f"{worst:.6g}"]
                           + [f"{figures[name]:.6g}" for name in levels])


def measure(vdd, temp_c, folder, header, netlist):
    """Every figure of the model bench, by printed name."""
    block_runs = blocks.Blocks(folder / "blocks", header, netlist, temp_c)
    block_runs.flip_flop(supply_grid(vdd))
    flip_flop, sigma, noise = block_runs.at_supply(vdd)
    flip_flops, probability = model_curve(block_runs, vdd, sigma, noise["jitter_s"])
    write_curve(folder / "error_probability.csv", flip_flops, probability)
    supplies = sorted(probability)
    found = model.vmin(supplies, [probability[supply] for supply in supplies])

    search = ChipSearch(folder / "chip", header, netlist)
    fails, works = search.search(found[0.5])
    transistor = (fails + works) / 2

    figures = {
        "vmin_delta_mv": 1e3 * abs(found[0.5] - transistor),
        "vmin_model_v": found[0.5],
        "vmin_transistor_v": transistor,
        "transistor_works_v": works,
        "transistor_fails_v": fails,
        "vmin_model_1pct_v": found[0.01],
        "vmin_model_99pct_v": found[0.99],
        "chip_runs": len(search.records),
    }
    figures.update(blocks.printed(flip_flop, sigma, noise))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maize.vmin",
                                     description="Model and transistor Vmin at signoff's corner.")
    parser.parse_args(argv)
    try:
        figures = measure(*blocks.corner_settings())
    except (WaveFileError, MeasurementError, RunError) as error:
        print(f"maize.vmin: {error}", file=sys.stderr)
        return 1
    blocks.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
