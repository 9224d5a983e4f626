"""Operating-point table of the chip bench, from the .meas lines of its runs."""

import argparse
import re
import sys
from pathlib import Path

QUANTITIES = [
    ("tail_vds_min_v", "Tail Vds, least of the register's 22 tails"),
    ("op_latch_tail_min_v", "Latch tail Vds, least (stage 5 slave)"),
    ("op_latch_tail_max_v", "Latch tail Vds, greatest (stage 5 slave)"),
    ("op_replica_tail_v", "Replica tail Vds, mean"),
    ("op_xor_tail_min_v", "XOR tail Vds, least"),
    ("op_ck_high_v", "CK high"),
    ("op_ck_low_v", "CK low"),
    ("op_ota_out_v", "OTA output, mean"),
    ("op_ota_source_v", "OTA common source, mean"),
    ("op_mod_tail_min_v", "Modulator tail Vds, least"),
    ("op_vbn_v", "VBN, mean"),
]

LINE = re.compile(r"^(op_\w+|tail_vds_min_v)\s*=\s*(\S+)")
CASE = re.compile(r"^(?P<corner>[a-z]+(?:_[a-z]+)?)_chip_rate_(?P<rate>[\d.]+)")


class TableError(Exception):
    """A run folder that does not hold one finished chip run with every quantity."""


def read_run(folder):
    """Corner, chip rate and the op_ figures (V) of the one chip run under a signoff --out folder.

    The least tail Vds of the whole register comes from the post's printout (post.log), the rest from
    the deck's own measurements (run.log).
    """
    logs = sorted(Path(folder).glob("spec/chip/*/run.log"))
    if len(logs) != 1:
        raise TableError(f"{folder}: expected one chip run, found {len(logs)}")
    case = CASE.match(logs[0].parent.name)
    if case is None:
        raise TableError(f"{logs[0].parent}: folder name gives no corner and chip rate")
    figures = {}
    logs = [logs[0], logs[0].with_name("post.log")]
    for log in logs:
        if not log.is_file():
            raise TableError(f"{log}: file not found")
        for number, line in enumerate(log.read_text().splitlines(), 1):
            found = LINE.match(line)
            if found and found.group(1) not in figures:
                try:
                    figures[found.group(1)] = float(found.group(2))
                except ValueError:
                    raise TableError(f"{log}, line {number}: {line!r}") from None
    missing = [name for name, _ in QUANTITIES if name not in figures]
    if missing:
        raise TableError(f"{logs[0].parent}: no value for {', '.join(missing)}")
    return case.group("corner"), float(case.group("rate")), figures


def table(runs):
    """Markdown table, one column a run."""
    header = "| Node | " + " | ".join(f"{corner}, {rate:g} Mchip/s" for corner, rate, _ in runs) + " |"
    rule = "|---|" + "---|" * len(runs)
    rows = [f"| {label} (V) | " + " | ".join(f"{figures[name]:.3f}" for _, _, figures in runs) + " |"
            for name, label in QUANTITIES]
    return "\n".join([header, rule] + rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maize.optable")
    parser.add_argument("output", type=Path)
    parser.add_argument("runs", nargs="+", type=Path, help="signoff sim --out folders of chip runs")
    arguments = parser.parse_args(argv)
    try:
        runs = [read_run(folder) for folder in arguments.runs]
    except TableError as error:
        print(f"maize.optable: {error}", file=sys.stderr)
        return 1
    text = arguments.output.read_text() if arguments.output.exists() else ""
    start, end = "<!-- table from make oppoints -->", "<!-- end of table -->"
    if start not in text or end not in text:
        print(f"maize.optable: {arguments.output} has no table markers", file=sys.stderr)
        return 1
    before, rest = text.split(start, 1)
    after = rest.split(end, 1)[1]
    arguments.output.write_text(before + start + "\n" + table(runs) + "\n" + end + after)
    return 0


if __name__ == "__main__":
    sys.exit(main())
