"""Model bench: the model's minimum working supply against the transistors', at signoff's corner."""

import argparse
import csv
import os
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

# block runs above the failure, and the model's supply grid (V)
FIT_SPAN = 0.2
FIT_STEP = 0.025
MODEL_STEP = 0.005
MODEL_DEPTH = 0.8
REFINED_STEP = 0.001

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


def fit_supplies(vdd, span=FIT_SPAN, step=FIT_STEP):
    """Supplies (V) of the block runs, from the corner's supply vdd down by span in steps."""
    count = int(np.floor(span / step + 1e-9)) + 1
    return [round(vdd - index * step, 3) for index in range(count)]


def model_grid(vdd, depth=MODEL_DEPTH, step=MODEL_STEP):
    """Supplies (V) on which the laws are evaluated, from vdd down by depth, highest first."""
    count = int(np.floor(depth / step + 1e-9)) + 1
    return [round(vdd - index * step, 4) for index in range(count)]


def refined(low, high, step=REFINED_STEP):
    """Supplies (V) strictly between low and high (V) on the finer step."""
    count = int(round((high - low) / step))
    return [round(low + index * step, 4) for index in range(1, count)]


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

    def __init__(self, root, header, netlist, workers=blocks.WORKERS):
        self.root = Path(root)
        self.header = header
        self.netlist = netlist
        self.workers = workers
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
        """Whether the chip runs without error at each supply (V), at most workers runs at a time."""
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            found = list(pool.map(self.judge, supplies))
        return {vdd: judged(figures) for vdd, figures in zip(supplies, found)}

    def search(self, start):
        """Highest failing and lowest working supply (V), 10 mV apart, searched from start (V).

        The first pair sits BRACKET either side of start. While both work or both fail, the pair
        steps outward by BRACKET, then twice and four times as far, at most STEPS_OUT times; the
        bracket is then split by runs in parallel.
        """
        low, high = on_grid(start - BRACKET), on_grid(start + BRACKET)
        works = self.works([low, high])
        for step in range(STEPS_OUT):
            if works[low] != works[high]:
                break
            reach = BRACKET * 2 ** step
            if works[low]:
                low, high = on_grid(low - reach), low
                works.update(self.works([low]))
            else:
                low, high = high, on_grid(high + reach)
                works.update(self.works([high]))
        if works[low] == works[high]:
            state = "works" if works[low] else "fails"
            raise MeasurementError(f"the chip {state} at every supply from {min(works):.3f} to "
                                   f"{max(works):.3f} V")
        if works[low]:
            raise MeasurementError(f"the chip works at {low:.3f} V but fails at {high:.3f} V")

        while high - low > RESOLUTION * 1.5:
            tried = self.works(probes(low, high, self.workers))
            works.update(tried)
            for vdd in sorted(tried):
                if tried[vdd]:
                    high = min(high, vdd)
                else:
                    low = max(low, vdd)
            if low >= high:
                raise MeasurementError(f"the chip fails at {low:.3f} V above a working {high:.3f} V")
        return low, high


# the model

def checked_runs(flip_flops):
    """Flip-flop figures by supply (V), once every margin in them is positive.

    The laws are fitted on runs above the failure, so a run with a latch on the wrong side is an
    error that names its supply, never a point of the fit.
    """
    for vdd in sorted(flip_flops):
        for name in model.MARGIN_NAMES:
            if flip_flops[vdd][name] <= 0:
                raise MeasurementError(f"the flip-flop run at {vdd:.3f} V has {name} = "
                                       f"{1e3 * flip_flops[vdd][name]:.1f} mV, so it lies inside "
                                       "the failure and cannot be fitted")
    return flip_flops


def model_curve(laws, vdd, sigma, jitter):
    """Error probability (0..1) by supply (V) from the laws, refined where it crosses a level."""
    probability = {}
    for supply in model_grid(vdd):
        probability[supply] = model.error_probability(laws.figures(supply), sigma, jitter)
        if probability[supply] >= max(model.LEVELS):
            break

    supplies = sorted(probability)
    finer = []
    for low, high in model.brackets(supplies, [probability[supply] for supply in supplies]):
        finer += [supply for supply in refined(low, high) if supply not in probability]
    for supply in finer:
        probability[supply] = model.error_probability(laws.figures(supply), sigma, jitter)
    return probability


def write_runs(path, flip_flops):
    """Write the block runs' figures that the laws are fitted on, by supply, as CSV."""
    names = ["swing_v"] + list(model.LAW_NAMES) + ["clock_high_v", "vbn_v", "ota_out_v"]
    with open(path, "w", newline="") as out:
        table = csv.writer(out)
        table.writerow(["vdd_v"] + names)
        for supply in sorted(flip_flops):
            table.writerow([f"{supply:.3f}"] + [f"{flip_flops[supply][name]:.6g}" for name in names])


def write_curve(path, laws, probability):
    """Write the error probability, least margin and the laws' headroom against supply as CSV."""
    with open(path, "w", newline="") as out:
        table = csv.writer(out)
        table.writerow(["vdd_v", "error_probability", "worst_margin_v", "current_share", "latch_vds_v",
                        "replica_vds_v", "overdrive_v", "overdrive_demand_v", "loop_room_v", "vckh_v",
                        "clock_middle_v", "level_current_a", "level_vds_v"])
        for supply in sorted(probability):
            figures = laws.figures(supply)
            state = laws.headroom(supply)
            worst = min(figures[name] for name in model.MARGIN_NAMES)
            table.writerow([f"{supply:.4f}", f"{probability[supply]:.6g}", f"{worst:.6g}",
                            f"{laws.current_share(supply):.6g}"]
                           + [f"{state[name]:.6g}" for name in ("latch_vds", "replica_vds", "overdrive",
                                                                 "demand", "room", "vckh", "middle",
                                                                 "level_current", "level_vds")])


def measure(vdd, temp_c, folder, header, netlist):
    """Every figure of the model bench, by printed name."""
    block_runs = blocks.Blocks(folder / "blocks", header, netlist, temp_c)
    flip_flops = checked_runs(block_runs.flip_flop(fit_supplies(vdd)))
    flip_flop, sigma, noise = block_runs.at_supply(vdd)
    write_runs(folder / "block_runs.csv", flip_flops)

    laws = model.Laws(flip_flops)
    probability = model_curve(laws, vdd, sigma, noise["jitter_s"])
    write_curve(folder / "error_probability.csv", laws, probability)
    supplies = sorted(probability)
    found = model.vmin(supplies, [probability[supply] for supply in supplies])

    search = ChipSearch(folder / "chip", header, netlist)
    fails, works = search.search(found[0.5])
    transistor = (fails + works) / 2

    bottom = vdd - MODEL_DEPTH
    edges = {"model_level_saturation_v": laws.level_edge(vdd, bottom),
             "model_tail_saturation_v": laws.saturation_edge(vdd, bottom),
             "model_loop_edge_v": laws.loop_edge(vdd, bottom)}
    figures = {
        "vmin_delta_mv": 1e3 * abs(found[0.5] - transistor),
        "vmin_model_v": found[0.5],
        "vmin_transistor_v": transistor,
        "transistor_works_v": works,
        "transistor_fails_v": fails,
        "vmin_model_1pct_v": found[0.01],
        "vmin_model_99pct_v": found[0.99],
        "chip_runs": len(search.records),
        "block_runs": len(flip_flops),
    }
    figures.update({name: value for name, value in edges.items() if value is not None})
    figures.update(blocks.printed(flip_flop, sigma, noise))
    return figures


# mismatch samples

def search_sample(vdd, temp_c, folder, header, netlist, start):
    """Transistors' Vmin of the sample that signoff's header draws, searched from start (V).

    One chip run at a time, since signoff runs several samples side by side.
    """
    search = ChipSearch(folder / "chip", header, netlist, workers=1)
    fails, works = search.search(start)
    return {"vmin_transistor_v": (fails + works) / 2, "transistor_works_v": works,
            "transistor_fails_v": fails, "chip_runs": len(search.records)}


def search_start(environment=os.environ):
    """Supply (V) that a sample's search starts from, given to signoff as --at search_from=VDD."""
    value = environment.get("SIGNOFF_SEARCH_FROM")
    if not value:
        raise MeasurementError("SIGNOFF_SEARCH_FROM is not set (signoff sim ... --at search_from=VDD)")
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_SEARCH_FROM={value!r} is not a number") from None


def printed_log(path, names):
    """Figures that a command printed into its log, by name; every name given must be there."""
    figures = {}
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None
    for line in lines:
        found = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if found and found.group(1) in names:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no figure " + ", ".join(missing))
    return figures


def sample_table(sample_logs, model_log):
    """Markdown table of the samples' Vmin against the model's 1% to 99% range, and the counts."""
    model_figures = printed_log(model_log, ["vmin_model_1pct_v", "vmin_model_v", "vmin_model_99pct_v",
                                            "vmin_transistor_v"])
    low, high = model_figures["vmin_model_99pct_v"], model_figures["vmin_model_1pct_v"]
    rows = []
    for log in sample_logs:
        figures = printed_log(log, ["vmin_transistor_v", "transistor_works_v", "transistor_fails_v"])
        found = re.search(r"sample_(\d+)$", Path(log).parent.name)
        rows.append((int(found.group(1)) if found else Path(log).parent.name, figures))
    rows.sort(key=lambda row: (isinstance(row[0], str), row[0]))
    if not rows:
        raise MeasurementError("no sample runs")
    found = np.array([figures["vmin_transistor_v"] for _, figures in rows])
    inside = int(np.count_nonzero((found >= low) & (found <= high)))
    lines = ["| Sample | Works (V) | Fails (V) | Vmin (V) |", "|---|---|---|---|"]
    lines += [f"| {name} | {figures['transistor_works_v']:.3f} | {figures['transistor_fails_v']:.3f} | "
              f"{figures['vmin_transistor_v']:.3f} |" for name, figures in rows]
    summary = {"samples": len(rows), "sample_vmin_low_v": float(found.min()),
               "sample_vmin_high_v": float(found.max()), "sample_vmin_median_v": float(np.median(found)),
               "model_1pct_v": high, "model_50pct_v": model_figures["vmin_model_v"], "model_99pct_v": low,
               "nominal_v": model_figures["vmin_transistor_v"], "inside_model_range": inside}
    return "\n".join(lines) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maize.vmin",
                                     description="Model and transistor Vmin at signoff's corner.")
    parser.add_argument("--sample", action="store_true",
                        help="search the transistors' Vmin of signoff's sample alone, from the supply "
                             "(V) in SIGNOFF_SEARCH_FROM")
    parser.add_argument("--table", nargs="+", metavar="LOG",
                        help="tabulate the samples' command logs against the model run's, given first")
    arguments = parser.parse_args(argv)
    try:
        if arguments.table:
            text, summary = sample_table(arguments.table[1:], arguments.table[0])
            print("# Vmin of the mismatch samples at ss_cold\n")
            print("Written by `make vmin_samples` (python3 -m maize.vmin --table), which searches the chip "
                  "bench's Vmin\nfor each fixed-seed mismatch sample at ss_cold, 500 Mchip/s and 64 chips, "
                  "on the extracted\nregister, and sets the figures below against the model's 1% to 99% "
                  "range. Do not edit it by hand.\n")
            print(text)
            blocks.print_figures(summary)
            return 0
        if arguments.sample:
            figures = search_sample(*blocks.corner_settings(), search_start())
        else:
            figures = measure(*blocks.corner_settings())
    except (WaveFileError, MeasurementError, RunError) as error:
        print(f"maize.vmin: {error}", file=sys.stderr)
        return 1
    blocks.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
