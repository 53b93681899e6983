# ============================================================================
# spread.py  mean, sigma and worst sample of a mismatch run
# ============================================================================
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from kemscfilter.waveform import MeasureError, print_report

COLUMNS     = ("row", "where", "value", "unit", "netlist")
SAMPLE      = re.compile(r"^(?P<condition>.*\S)\s+sample\s+(?P<number>\d+)$")
SIGMA_SPAN  = 3.75     # abs(mean) + 3.75 sigma against the limit
MIN_SAMPLES = 2


def read_samples(path, row):
    """Values of one row's mismatch samples, grouped by their condition."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise MeasureError(f"{path} has no header {','.join(COLUMNS)}")
        groups = {}
        for number, record in enumerate(reader, start=2):
            if len(record) != len(COLUMNS):
                raise MeasureError(f"{path} line {number} has {len(record)} fields")
            if record[0] != row:
                continue
            match = SAMPLE.match(record[1])
            if not match:
                continue
            try:
                value = float(record[2])
            except ValueError:
                raise MeasureError(f"{path} line {number}: {record[2]!r} is no number") from None
            if not np.isfinite(value):
                raise MeasureError(f"{path} line {number}: the value is not finite")
            samples = groups.setdefault(match["condition"], {})
            samples[int(match["number"])] = value
    if not groups:
        raise MeasureError(f"{path} holds no samples of row {row}")
    return {condition: dict(sorted(samples.items())) for condition, samples in groups.items()}


def spread(samples):
    """Count, mean, sigma, abs(mean) + 3.75 sigma and the sample farthest from zero."""
    numbers = np.array(list(samples), dtype=int)
    values = np.array(list(samples.values()), dtype=float)
    if len(values) < MIN_SAMPLES:
        raise MeasureError(f"only {len(values)} samples, at least {MIN_SAMPLES} are needed")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    worst = int(np.argmax(np.abs(values)))
    return {
        "count":       len(values),
        "mean":        mean,
        "sigma":       sigma,
        "span":        abs(mean) + SIGMA_SPAN * sigma,
        "least":       float(values.min()),
        "greatest":    float(values.max()),
        "worst":       float(values[worst]),
        "worst_sample": int(numbers[worst]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kemscfilter.spread",
                                     description="Print the spread of mismatch samples.")
    parser.add_argument("values", help="values.csv of a signoff run")
    parser.add_argument("rows", nargs="+", help="rows with samples, such as mc_offset")
    parser.add_argument("--each", action="store_true", help="print every sample's value too")
    arguments = parser.parse_args(argv)

    def lines():
        for row in arguments.rows:
            for condition, samples in read_samples(arguments.values, row).items():
                figures = spread(samples)
                if arguments.each:
                    yield from (f"{row} {condition} sample {number}: {value:.6g}"
                                for number, value in samples.items())
                yield (f"{row} {condition}: {figures['count']} samples, "
                       f"mean {figures['mean']:.4g}, sigma {figures['sigma']:.4g}, "
                       f"abs(mean) + 3.75 sigma {figures['span']:.4g}, "
                       f"from {figures['least']:.4g} to {figures['greatest']:.4g}, "
                       f"worst {figures['worst']:.4g} (sample {figures['worst_sample']})")

    return print_report(lambda: list(lines()))

if __name__ == "__main__":
    sys.exit(main())
