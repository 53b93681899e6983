# ============================================================================
# waveform.py  reader for ngspice wrdata waveform files
# ============================================================================
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def print_report(make_lines):
    """Print the lines that make_lines() returns, or the MeasureError that it
    raises as one error line; return the exit status of a command."""
    try:
        lines = make_lines()
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    print("\n".join(lines))
    return 0


def column_name(label):
    name = label.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_waveform(path, names, scale="time"):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by header name.

    The first column is the scale, which must rise: time for a transient,
    any name (scale None) for a DC sweep.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"waveform file {path} not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path} ({error})") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"waveform file {path} is empty")

    # header
    labels = lines[0].split()
    if all(is_number(label) for label in labels):
        raise MeasureError(f"{path} has no header line of names (wr_vecnames not set)")
    header = [column_name(label) for label in labels]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} "
                           f"(header: {' '.join(labels)})")
    if scale is not None and header[0] != scale:
        raise MeasureError(f"{path} does not start with a {scale} column")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows of data")

    # rows
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape[1] != len(header):
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path} line {number} has {len(fields)} values "
                                   f"for {len(header)} columns")
            if not all(is_number(field) for field in fields):
                raise MeasureError(f"{path} line {number} is not numeric")
        raise MeasureError(f"{path} cannot be parsed as a table of numbers")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} contains NaN or infinite values")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path} has a scale column that runs backwards")

    return {name: table[:, header.index(name)] for name in names}
